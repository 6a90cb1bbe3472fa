#include "measure/rail.hpp"

#include "liberty/liberty.hpp"
#include "spice/deck.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace urrail::measure {

namespace {

std::string number(double value) { return liberty::format_number(value); }

std::string state_label(const cell::State& state) { return state.when.empty() ? "its one state" : state.when; }

std::string sweep(const RailLimits& limits) {
  return "ac dec " + std::to_string(limits.points_per_decade) + " " + number(limits.start) + " " +
         number(limits.stop);
}

}

std::vector<cell::PgArc> live_arcs(const cell::Cell& cell, cell::Mode mode) {
  std::vector<cell::PgArc> arcs;
  for (const auto& arc : cell.arcs)
    if (cell.pg_voltage(arc.power, mode, 1.0) > 0) arcs.push_back(arc);
  return arcs;
}

std::vector<std::string> device_paths(const std::string& netlist, const std::string& cell) {
  std::vector<std::string> paths;
  for (const auto& line : cell::subckt_body(netlist, cell)) {
    std::istringstream words(line);
    std::vector<std::string> tokens;
    for (std::string token; words >> token;) tokens.push_back(token);
    char kind = std::tolower(tokens[0][0]);
    if (kind == 'r' || kind == 'c') continue;
    if (kind != 'x' || tokens.size() < 6)
      throw cell::CellError(netlist + ": " + cell + " holds a device that is no MOSFET instance: " + line);
    const std::string& model = tokens[5];
    if (model.rfind("sky130_fd_pr__", 0) != 0 || model.find("fet_") == std::string::npos)
      throw cell::CellError(netlist + ": " + cell + " holds " + tokens[0] + " of model " + model +
                            ", whose AC charging cannot be set");
    paths.push_back("m.xdut." + lower(tokens[0]) + ".m" + lower(model));
  }
  if (paths.empty()) throw cell::CellError(netlist + ": " + cell + " holds no MOSFET");
  return paths;
}

RailArc combine(const cell::PgArc& arc, const std::vector<RailState>& states) {
  if (states.empty()) throw cell::CellError("pg arc " + arc.power + " has no state");
  RailArc out;
  out.power = arc.power;
  out.ground = arc.ground;
  out.moved = arc.moved;
  out.states = static_cast<int>(states.size());
  out.frequencies = states.front().frequencies;

  std::vector<std::vector<std::complex<double>>> sweeps;
  double conductance = 0;
  for (const auto& state : states) {
    if (!state.ok) throw cell::CellError("pg arc " + arc.power + ": " + state.failure);
    if (state.arc != arc.power) throw cell::CellError("a state of arc " + state.arc + " given to arc " + arc.power);
    if (state.frequencies != out.frequencies)
      throw cell::CellError("pg arc " + arc.power + ": state " + state.when + " was swept at other frequencies");
    sweeps.push_back(state.admittance);
    conductance += state.conductance;
  }
  out.admittance = fit::mean_admittance(sweeps);
  out.conductance = conductance / states.size();

  // a negative DC slope is fitted as none, since the model holds no negative conductance; it is reported as measured
  fit::RailFit fit = fit::fit_rail(out.frequencies, out.admittance, std::max(out.conductance, 0.0));
  out.resistance = fit.resistance;
  out.capacitance = fit.capacitance;
  out.worst_relative = fit.worst_relative;

  for (size_t i = 0; i < states.size(); ++i) {
    double farads =
        fit::fit_rail(out.frequencies, states[i].admittance, std::max(states[i].conductance, 0.0)).capacitance;
    if (i == 0 || farads < out.capacitance_min) {
      out.capacitance_min = farads;
      out.state_min = states[i].when;
    }
    if (i == 0 || farads > out.capacitance_max) {
      out.capacitance_max = farads;
      out.state_max = states[i].when;
    }
  }
  return out;
}

RailBench::RailBench(const cell::Cell& cell, std::string netlist, std::string models, std::string section,
                     std::string deck_template, const spice::Cache* cache, Simulator& simulator, RailLimits limits)
    : cell_(cell),
      models_(std::move(models)),
      section_(std::move(section)),
      template_(std::move(deck_template)),
      cache_(cache),
      simulator_(simulator),
      limits_(std::move(limits)) {
  template_text_ = spice::read_text_file(template_);
  circuit_ = circuit_text(cell_, netlist, models_, section_);
  devices_ = device_paths(netlist, cell_.name);
}

std::string RailBench::deck(const cell::PgArc& arc, const cell::State& state, cell::Mode mode, double temperature,
                            double vdd, int attempt_number) const {
  auto levels = cell_.sources(state, mode, vdd);
  std::string reads;
  for (const auto& output : cell_.outputs()) reads += " v(" + lower(output) + ")";
  if (reads.empty()) reads = " v(" + lower(arc.power) + ")";
  auto magnitude = [&](int value) {
    std::string lines;
    for (const auto& pin : arc.moved)
      lines += "alter @" + lower(source_name(pin)) + "[acmag]=" + std::to_string(value) + "\n";
    return lines;
  };

  // channel charging in AC, which the models leave off
  std::string analysis;
  for (const auto& device : devices_) analysis += "alter @" + device + "[acnqsmod]=1\n";

  // the state's own operating point, then the slope at each gmin and the band at the last
  std::string currents;
  for (const auto& pin : arc.moved) currents += " i(" + lower(source_name(pin)) + ")";
  analysis += "option gmin=" + number(limits_.leakage.gmin.front()) + "\nop\nprint" + reads + "\n" + magnitude(1);
  for (double gmin : limits_.leakage.gmin)
    analysis += "option gmin=" + number(gmin) + "\nac lin 1 " + number(limits_.slope_frequency) + " " +
                number(limits_.slope_frequency) + "\nprint" + currents + "\n";
  analysis += sweep(limits_) + "\nprint" + currents + "\n" + magnitude(0);
  analysis.pop_back();

  const Attempt& settings = limits_.leakage.attempts.at(attempt_number);
  if (cell_.sequential())
    return spice::render(template_text_,
                         clocked_deck_fields(cell_, circuit_, models_, section_, state,
                                             state.when + ", rail " + arc.power + " to " + arc.ground, mode,
                                             temperature, vdd, settings, limits_.leakage.timing, analysis),
                         template_);

  auto fields = plain_deck_fields(cell_, circuit_, models_, section_, state_label(state), mode, temperature, vdd,
                                  settings, source_lines(levels), analysis);
  fields["arc"] = arc.power + " to " + arc.ground;
  return spice::render(template_text_, fields, template_);
}

RailState RailBench::attempt(const cell::PgArc& arc, const cell::State& state, cell::Mode mode, double temperature,
                             double vdd, int attempt_number) {
  std::string text = deck(arc, state, mode, temperature, vdd, attempt_number);
  RailState result;
  result.arc = arc.power;
  result.when = state.when;
  result.attempt = attempt_number;

  auto levels = cell_.sources(state, mode, vdd);
  std::map<std::string, double> voltage;
  std::vector<Solve> slopes;
  std::vector<std::complex<double>> sweep_admittance;
  bool clocked = cell_.sequential();
  spice::Session& ngspice = simulator_.circuit(clocked ? rail_clocked_circuit : rail_circuit, text);

  // the current into the cell is the negative of the sources' branch currents
  auto admittance = [&]() {
    std::vector<std::complex<double>> sum;
    for (const auto& pin : arc.moved) {
      auto branch = ngspice.complex_vector(lower(source_name(pin)) + "#branch");
      if (sum.empty()) sum.assign(branch.size(), 0.0);
      if (branch.size() != sum.size()) throw spice::SpiceError("branch currents of unequal length");
      for (size_t i = 0; i < branch.size(); ++i) sum[i] -= branch[i];
    }
    return sum;
  };

  try {
    // a stored state is clocked in, and the sweep's operating point takes the nodesets that the clocking left
    if (clocked) {
      std::string failure = simulator_.clock(cell_, state, mode, vdd, text, template_, limits_.leakage.output_fraction);
      if (!failure.empty()) throw spice::SpiceError(failure);
      replay_options(ngspice, text, template_);
      for (const auto& [pin, volts] : levels) ngspice.command("alter @" + lower(source_name(pin)) + "[acmag]=0");
    } else {
      if (attempt_number > 0) ngspice.command("reset");
      replay_options(ngspice, text, template_);
      for (const auto& [pin, volts] : levels) {
        ngspice.command("alter " + lower(source_name(pin)) + " dc = " + number(volts));
        ngspice.command("alter @" + lower(source_name(pin)) + "[acmag]=0");
      }
    }

    double gmin = 0;
    for (const auto& line : analysis_lines(text, clocked)) {
      ngspice.command(line);
      if (line.rfind("option gmin=", 0) == 0) gmin = std::stod(line.substr(12));
      if (line == "op")
        for (const auto& output : cell_.outputs()) voltage[output] = ngspice.value(lower(output));
      if (line.rfind("ac lin ", 0) == 0) {
        auto value = admittance();
        if (value.size() != 1) throw spice::SpiceError("the slope's sweep gave " + std::to_string(value.size()) + " points");
        slopes.push_back({gmin, {{"conductance", value.front().real()}}, {}});
      }
      if (line.rfind("ac dec ", 0) == 0) {
        sweep_admittance = admittance();
        for (const auto& value : ngspice.complex_vector("frequency")) result.frequencies.push_back(value.real());
      }
    }
    ngspice.command("destroy all");
  } catch (const spice::SpiceError& error) {
    result.failure = error.what();
    return result;
  }
  ++simulated_;

  std::string failure = output_failure(cell_, state, mode, vdd, voltage, limits_.leakage);
  if (!failure.empty()) {
    result.failure = "in the operating point: " + failure;
    return result;
  }

  // the slope at zero gmin, on the leakage bench's line
  LeakageLimits line = limits_.leakage;
  line.line_relative = limits_.line_relative;
  line.line_floor = limits_.line_floor;
  std::map<std::string, double> slope;
  failure = extrapolate(slopes, line, slope);
  if (!failure.empty()) {
    result.failure = "the DC slope: " + failure;
    return result;
  }
  result.conductance = slope.at("conductance");

  // the band was swept at the last gmin, whose share of the real part the slope gives
  if (sweep_admittance.empty() || sweep_admittance.size() != result.frequencies.size()) {
    result.failure = "the sweep left no admittance";
    return result;
  }
  double share = slopes.back().current.at("conductance") - result.conductance;
  for (auto& value : sweep_admittance) value -= share;
  result.admittance = sweep_admittance;
  result.ok = true;
  return result;
}

RailState RailBench::run(const cell::PgArc& arc, const cell::State& state, cell::Mode mode, double temperature,
                         double vdd) {
  std::string key;
  if (cache_) {
    key = spice::Cache::key(deck(arc, state, mode, temperature, vdd, 0));
    if (auto hit = cache_->get(key)) {
      ++cached_;
      RailState result = rail_state_from_json(*hit);
      if (result.arc != arc.power || result.when != state.when || !result.ok)
        throw spice::CacheError("garbled cache entry " + cache_->path(key) + ": not arc " + arc.power + " in " +
                                state_label(state));
      return result;
    }
  }

  RailState result;
  std::string failures;
  for (size_t number_of = 0; number_of < limits_.leakage.attempts.size(); ++number_of) {
    result = attempt(arc, state, mode, temperature, vdd, static_cast<int>(number_of));
    if (result.ok) break;
    failures += "\n  attempt " + std::to_string(number_of) + ": " + result.failure;
  }
  if (!result.ok) {
    result.failure = "arc " + arc.power + " to " + arc.ground + " in " + state_label(state) + " (" +
                     cell::mode_name(mode) + ", " + number(temperature) + " C, " + number(vdd) +
                     " V) failed every attempt:" + failures;
    return result;
  }
  if (cache_) cache_->put(key, to_json(result));
  return result;
}

std::vector<RailState> RailBench::states(const cell::PgArc& arc, cell::Mode mode, double temperature, double vdd) {
  std::vector<RailState> results;
  for (const auto& state : cell_.states) results.push_back(run(arc, state, mode, temperature, vdd));
  return results;
}

std::vector<RailArc> RailBench::measure(cell::Mode mode, double temperature, double vdd) {
  std::vector<RailArc> arcs;
  for (const auto& arc : live_arcs(cell_, mode)) {
    auto measured = states(arc, mode, temperature, vdd);
    try {
      arcs.push_back(combine(arc, measured));
    } catch (const std::exception& error) {
      throw cell::CellError(cell_.name + " (" + cell::mode_name(mode) + ", " + number(temperature) + " C, " +
                            number(vdd) + " V): " + error.what());
    }
  }
  return arcs;
}

namespace {

nlohmann::json complex_json(const std::vector<std::complex<double>>& values) {
  nlohmann::json real = nlohmann::json::array(), imaginary = nlohmann::json::array();
  for (const auto& value : values) {
    real.push_back(value.real());
    imaginary.push_back(value.imag());
  }
  return {{"real", real}, {"imaginary", imaginary}};
}

std::vector<std::complex<double>> complex_from(const nlohmann::json& entry) {
  auto real = entry.at("real").get<std::vector<double>>();
  auto imaginary = entry.at("imaginary").get<std::vector<double>>();
  if (real.size() != imaginary.size()) throw nlohmann::json::other_error::create(501, "unequal parts", nullptr);
  std::vector<std::complex<double>> values;
  for (size_t i = 0; i < real.size(); ++i) values.emplace_back(real[i], imaginary[i]);
  return values;
}

}

nlohmann::json to_json(const RailState& result) {
  nlohmann::json entry = {{"arc", result.arc},
                          {"when", result.when},
                          {"ok", result.ok},
                          {"attempt", result.attempt},
                          {"conductance", result.conductance},
                          {"frequencies", result.frequencies},
                          {"admittance", complex_json(result.admittance)}};
  if (!result.ok) entry["failure"] = result.failure;
  return entry;
}

RailState rail_state_from_json(const nlohmann::json& entry) {
  RailState result;
  try {
    result.arc = entry.at("arc").get<std::string>();
    result.when = entry.at("when").get<std::string>();
    result.ok = entry.at("ok").get<bool>();
    result.attempt = entry.at("attempt").get<int>();
    result.conductance = entry.at("conductance").get<double>();
    result.frequencies = entry.at("frequencies").get<std::vector<double>>();
    result.admittance = complex_from(entry.at("admittance"));
    if (entry.contains("failure")) result.failure = entry.at("failure").get<std::string>();
  } catch (const nlohmann::json::exception& error) {
    throw spice::CacheError(std::string("garbled rail state: ") + error.what());
  }
  if (result.frequencies.size() != result.admittance.size())
    throw spice::CacheError("garbled rail state: " + std::to_string(result.frequencies.size()) + " frequencies and " +
                            std::to_string(result.admittance.size()) + " admittances");
  return result;
}

nlohmann::json to_json(const RailArc& result) {
  return {{"power", result.power},
          {"ground", result.ground},
          {"moved", result.moved},
          {"states", result.states},
          {"conductance", result.conductance},
          {"resistance", result.resistance},
          {"capacitance", result.capacitance},
          {"worst_relative", result.worst_relative},
          {"capacitance_min", result.capacitance_min},
          {"capacitance_max", result.capacitance_max},
          {"state_min", result.state_min},
          {"state_max", result.state_max},
          {"frequencies", result.frequencies},
          {"admittance", complex_json(result.admittance)}};
}

RailArc rail_arc_from_json(const nlohmann::json& entry) {
  RailArc result;
  try {
    result.power = entry.at("power").get<std::string>();
    result.ground = entry.at("ground").get<std::string>();
    result.moved = entry.at("moved").get<std::vector<std::string>>();
    result.states = entry.at("states").get<int>();
    result.conductance = entry.at("conductance").get<double>();
    result.resistance = entry.at("resistance").get<double>();
    result.capacitance = entry.at("capacitance").get<double>();
    result.worst_relative = entry.at("worst_relative").get<double>();
    result.capacitance_min = entry.at("capacitance_min").get<double>();
    result.capacitance_max = entry.at("capacitance_max").get<double>();
    result.state_min = entry.at("state_min").get<std::string>();
    result.state_max = entry.at("state_max").get<std::string>();
    result.frequencies = entry.at("frequencies").get<std::vector<double>>();
    result.admittance = complex_from(entry.at("admittance"));
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error(std::string("garbled rail arc: ") + error.what());
  }
  return result;
}

}
