#include "verify/power.hpp"

#include "liberty/liberty.hpp"
#include "measure/arcs.hpp"
#include "measure/characterise.hpp"
#include "measure/simulator.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "verify/pending.hpp"

#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <limits>
#include <memory>
#include <regex>
#include <set>
#include <sstream>

namespace fs = std::filesystem;

namespace urrail::verify {

namespace {

// the transient
constexpr double rise_start = 20e-12;
constexpr double step_fraction = 0.1;
constexpr double largest_step = 5e-12;

// the Total row's parts add up to its total within this fraction, report_power printing eight digits
constexpr double sum_tolerance = 1e-6;

const double infinite = std::numeric_limits<double>::infinity();

std::string number(double value) { return liberty::format_number(value); }

std::string femtojoules(double joules) {
  char text[32];
  std::snprintf(text, sizeof text, "%.2f", joules * 1e15);
  return text;
}

bool contains(const std::vector<std::string>& list, const std::string& item) {
  return std::find(list.begin(), list.end(), item) != list.end();
}

// the ngspice side of one design: every instance of its netlist as an X line of its extracted subcircuit
class PowerBench {
 public:
  PowerBench(const PowerCase& design, const Netlist& netlist, const std::map<std::string, cell::Cell>& cells,
             DesignCircuit circuit, std::map<std::string, bool> low, std::map<std::string, bool> high,
             const std::string& deck_template, const measure::Thresholds& thresholds, measure::Simulator& simulator)
      : design_(design),
        circuit_(std::move(circuit)),
        low_(std::move(low)),
        high_(std::move(high)),
        template_(deck_template),
        thresholds_(thresholds),
        simulator_(simulator) {
    template_text_ = spice::read_text_file(deck_template);
    for (const auto& instance : netlist.instances)
      for (const auto& connection : instance.connections)
        if (!input_cell_ && !connection.tie && connection.net == design.input) {
          input_cell_ = &cells.at(instance.cell);
          input_rail_ = input_cell_->pin(connection.pin)->related_power_pin;
        }
    if (!input_cell_) throw PowerError("the input " + design.input + " feeds no cell");
  }

  std::string deck(const cell::Corner& corner, double period, double step) const {
    std::vector<std::pair<std::string, double>> parameters;
    std::string sources = circuit_.sources(corner.voltage, parameters);
    parameters.emplace_back("input_high", input_cell_->pg_voltage(input_rail_, cell::Mode::powered, corner.voltage));
    parameters.emplace_back("start", rise_start);
    parameters.emplace_back("rise_ramp", ramp_duration(design_.transition, thresholds_, true));
    parameters.emplace_back("fall_ramp", ramp_duration(design_.transition, thresholds_, false));
    parameters.emplace_back("half", period / 2);
    std::string loads;
    for (const auto& [port, load] : design_.loads) {
      parameters.emplace_back("load_" + measure::lower(port), load);
      loads += (loads.empty() ? "" : "\n") + std::string("C_LOAD_") + port + " " + port + " 0 {load_" +
               measure::lower(port) + "}";
    }
    sources += "V_INPUT " + design_.input + " 0 pwl(0 0 {start} 0 {start+rise_ramp} {input_high} {start+half} " +
               "{input_high} {start+half+fall_ramp} 0)";
    std::string parameter_line = ".param";
    for (const auto& [name, value] : parameters) parameter_line += " " + name + "=" + number(value);

    // the measurement's definition, so that a change to it shows in the deck
    std::string measurement =
        "energy over the period from the input's rise: each supply's level times its current, integrated by the "
        "trapezoidal rule, less its current at the last sample before the rise held over the period; every node "
        "within " +
        number(settle_fraction) + " of the supply from its level at the end of each half";
    auto fields = circuit_.fields();
    fields.insert({{"design", design_.name},
                   {"temperature", number(corner.temperature)},
                   {"vdd", number(corner.voltage)},
                   {"transition", number(design_.transition)},
                   {"period", number(period)},
                   {"measurement", measurement},
                   {"parameters", parameter_line},
                   {"sources", sources},
                   {"loads", loads},
                   {"analysis", "tran " + number(step) + " " + number(rise_start + period) + " 0 " + number(step)}});
    return spice::render(template_text_, fields, template_);
  }

  // the circuit is loaded once for the design, and each corner given to it by alterparam and reset; the period
  // doubles until every node settles in each half, and the run's period is set to the one that settled
  double run(const cell::Corner& corner, const std::string& deck_path, double& period) {
    double step = step_fraction * std::min(design_.transition, largest_step);
    period = design_.period;
    for (int attempt = 1;; ++attempt) {
      std::string text = deck(corner, period, step);
      spice::write_atomic(deck_path, text);
      spice::Session& ngspice = simulator_.circuit("power_" + design_.name, text);
      measure::take_parameters(ngspice, text, template_);
      for (const auto& line : measure::control_lines(text)) ngspice.command(line);

      std::vector<double> time = ngspice.real_vector("time");
      std::map<std::string, std::vector<double>> voltage;
      for (const auto& [net, level] : low_) voltage[net] = ngspice.real_vector(measure::lower(net));
      std::map<std::string, std::vector<double>> current;
      for (const auto& [rail, power] : circuit_.rails) {
        if (!power) continue;
        // the current into the circuit is the negative of the source's branch current
        auto branch = ngspice.real_vector(measure::lower(measure::source_name(rail)) + "#branch");
        for (auto& value : branch) value = -value;
        current[rail] = branch;
      }
      ngspice.command("destroy all");

      if (settled(time, voltage, high_, rise_start + period / 2, corner.voltage) &&
          settled(time, voltage, low_, rise_start + period, corner.voltage)) {
        double energy = 0;
        for (const auto& [rail, flow] : current)
          energy += supply_energy(time, flow, corner.voltage, rise_start, period);
        return energy;
      }
      if (attempt == window_attempts)
        throw PowerError("the design has not settled within " + number(settle_fraction) + " of the supply in each "
                         "half of a period of " + number(period) + " s");
      period *= 2;
    }
  }

 private:
  // each net at its level at the last sample up to the time, within the settling fraction of the supply
  static bool settled(const std::vector<double>& time, const std::map<std::string, std::vector<double>>& voltage,
                      const std::map<std::string, bool>& levels, double at, double vdd) {
    auto last = std::upper_bound(time.begin(), time.end(), at * (1 + 1e-12));
    if (last == time.begin()) return false;
    size_t k = static_cast<size_t>(last - time.begin()) - 1;
    for (const auto& [net, level] : levels) {
      auto found = voltage.find(net);
      if (found == voltage.end() || found->second.size() != time.size()) return false;
      if (std::fabs(found->second[k] - (level ? vdd : 0.0)) > settle_fraction * vdd) return false;
    }
    return true;
  }

  const PowerCase& design_;
  DesignCircuit circuit_;
  // each net's level with the input low, then high
  std::map<std::string, bool> low_;
  std::map<std::string, bool> high_;
  std::string template_;
  std::string template_text_;
  measure::Thresholds thresholds_;
  measure::Simulator& simulator_;
  const cell::Cell* input_cell_ = nullptr;
  std::string input_rail_;
};

std::string run_line(const PowerRun& run) {
  std::string line = run.design + " " + run.corner + ": ";
  if (!run.failure.empty()) return line + "FAILED " + run.failure;
  return line + "ngspice " + femtojoules(run.spice_energy) + " fJ, OpenSTA internal " + femtojoules(run.internal) +
         " fJ and switching " + femtojoules(run.switching) + " fJ, sum " +
         femtojoules(run.internal + run.switching) + " fJ, error " + percent(run.error()) + ", " +
         (run.pass() ? "pass" : "miss");
}

}

std::vector<PowerCase> read_power_cases(const std::string& path) {
  std::vector<PowerCase> cases;
  for (const auto& entry : read_cases(path, "design", {{"input"}, {"transition_ps", "period_ns"}, {"load_ff"}})) {
    PowerCase design{entry.name, entry.netlist, entry.strings.at("input"), entry.numbers.at("transition_ps") * 1e-12,
                     entry.numbers.at("period_ns") * 1e-9, {}};
    for (const auto& [port, load] : entry.tables.at("load_ff")) design.loads[port] = load * 1e-15;
    cases.push_back(design);
  }
  return cases;
}

std::pair<std::map<std::string, bool>, std::map<std::string, bool>> design_levels(
    const Netlist& netlist, const std::string& input, const std::map<std::string, cell::Cell>& cells) {
  if (!contains(netlist.inputs, input))
    throw PowerError(input + " is not an input port of module " + netlist.module);
  for (const auto& port : netlist.inputs)
    if (port != input)
      throw PowerError("module " + netlist.module + " has the input port " + port + " besides " + input +
                       ", and the check drives no other");
  check_pins(netlist, cells);
  for (const auto& instance : netlist.instances)
    if (cells.at(instance.cell).sequential())
      throw PowerError(instance.name + " is a " + instance.cell + ", which stores a state that the input never sets");

  // each cell's outputs once every input of it is known, until no cell is left
  auto levels = [&](bool input_level) {
    std::map<std::string, bool> level = {{input, input_level}};
    std::vector<bool> done(netlist.instances.size(), false);
    for (bool progress = true; progress;) {
      progress = false;
      for (size_t i = 0; i < netlist.instances.size(); ++i) {
        if (done[i]) continue;
        const Instance& instance = netlist.instances[i];
        const cell::Cell& cell = cells.at(instance.cell);
        cell::State state;
        for (const auto& name : cell.inputs()) {
          const Connection* connection = instance.connection(name);
          if (connection->tie) state.inputs.emplace_back(name, *connection->tie);
          else if (level.count(connection->net)) state.inputs.emplace_back(name, level.at(connection->net));
        }
        if (state.inputs.size() != cell.inputs().size()) continue;
        for (const auto& name : cell.outputs()) {
          auto value = cell.expected(*cell.pin(name), state);
          if (!value) throw PowerError(instance.name + " holds its output " + name + " off under its ties");
          const std::string& net = instance.connection(name)->net;
          if (!level.emplace(net, *value).second) throw PowerError("net " + net + " has more than one driver");
        }
        done[i] = progress = true;
      }
    }
    for (const auto* list : {&netlist.outputs, &netlist.wires})
      for (const auto& net : *list)
        if (!level.count(net)) throw PowerError("net " + net + " is driven by no cell that the input reaches");
    return level;
  };
  auto low = levels(false);
  auto high = levels(true);
  for (const auto* list : {&netlist.outputs, &netlist.wires})
    for (const auto& net : *list)
      if (low.at(net) == high.at(net)) throw PowerError("net " + net + " keeps its level whatever the input's");
  return {low, high};
}

double supply_energy(const std::vector<double>& time, const std::vector<double>& current, double voltage,
                     double start, double period) {
  if (time.size() != current.size() || time.size() < 2) throw PowerError("a current and time of unequal lengths");
  auto before = std::lower_bound(time.begin(), time.end(), start);
  if (before == time.begin()) throw PowerError("no sample before the input's rise");
  double quiescent = current[static_cast<size_t>(before - time.begin()) - 1];
  double charge = measure::integral(time, current, start + period) - measure::integral(time, current, start);
  return voltage * (charge - quiescent * period);
}

StaPower parse_power_report(const std::string& text, const std::string& source) {
  const std::regex time_line(R"(time_unit (\S+))");
  const std::regex capacitance_line(R"(capacitance_unit (\S+))");
  const std::regex title_line(R"(\s*Group\s+Internal\s+Switching\s+Leakage\s+Total\s*)");
  const std::regex unit_line(R"(\s*Power\s+Power\s+Power\s+Power \(Watts\)\s*)");
  const std::regex rule_line(R"(-+)");
  const std::regex group_line(
      R"((Sequential|Combinational|Clock|Macro|Pad)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*)");
  const std::regex total_line(R"(Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*)");
  const std::regex share_line(R"(\s*\S+%\s+\S+%\s+\S+%\s*)");

  // the lines in their order: units, title, rule, groups, rule, Total, shares
  enum class Next { time, capacitance, title, unit, rule, group, total, share, end };
  Next next = Next::time;
  StaPower power;
  std::set<std::string> groups;
  std::istringstream in(text);
  int number = 0;
  for (std::string line; std::getline(in, line);) {
    ++number;
    std::string where = source + ":" + std::to_string(number) + ": ";
    std::smatch match;
    auto value = [&](int index, const std::string& what) {
      try {
        return liberty::number(match[index], what);
      } catch (const liberty::ParseError& error) {
        throw PowerError(where + error.what() + " in: " + line);
      }
    };
    if (next == Next::time && std::regex_match(line, match, time_line)) {
      power.time_unit = value(1, "the time unit");
      if (!(power.time_unit > 0)) throw PowerError(where + "a time unit that is not positive");
      next = Next::capacitance;
    } else if (next == Next::capacitance && std::regex_match(line, match, capacitance_line)) {
      power.capacitance_unit = value(1, "the capacitance unit");
      if (!(power.capacitance_unit > 0)) throw PowerError(where + "a capacitance unit that is not positive");
      next = Next::title;
    } else if (next == Next::title && std::regex_match(line, title_line)) {
      next = Next::unit;
    } else if (next == Next::unit && std::regex_match(line, unit_line)) {
      next = Next::rule;
    } else if (next == Next::rule && std::regex_match(line, rule_line)) {
      next = Next::group;
    } else if (next == Next::group && std::regex_match(line, match, group_line)) {
      if (!groups.insert(match[1]).second) throw PowerError(where + "a second " + std::string(match[1]) + " row");
      for (int index = 2; index <= 5; ++index) value(index, "a power");
    } else if (next == Next::group && std::regex_match(line, rule_line)) {
      next = Next::total;
    } else if (next == Next::total && std::regex_match(line, match, total_line)) {
      power.internal = value(1, "the internal power");
      power.switching = value(2, "the switching power");
      power.leakage = value(3, "the leakage power");
      power.total = value(4, "the total power");
      double sum = power.internal + power.switching + power.leakage;
      if (std::fabs(sum - power.total) > sum_tolerance * std::fabs(power.total))
        throw PowerError(where + "a Total row whose parts do not add up to its total: " + line);
      next = Next::share;
    } else if (next == Next::share && std::regex_match(line, share_line)) {
      next = Next::end;
    } else {
      throw PowerError(where + "unparsed line: " + line);
    }
  }
  if (next == Next::time) throw PowerError(source + ": no time_unit line");
  if (next == Next::capacitance) throw PowerError(source + ": no capacitance_unit line");
  if (next != Next::share && next != Next::end) throw PowerError(source + ": no Total row of report_power");
  if (next != Next::end) throw PowerError(source + ": no shares line after the Total row");
  return power;
}

double PowerRun::error() const {
  if (!failure.empty() || !(spice_energy > 0)) return std::nan("");
  return (internal + switching - spice_energy) / spice_energy;
}

double PowerRun::miss() const {
  double value = error();
  return std::isnan(value) ? infinite : std::fabs(value);
}

bool PowerRun::pass() const { return miss() <= power_bound; }

const PowerRun& worse(const PowerRun& a, const PowerRun& b) { return b.miss() > a.miss() ? b : a; }

std::string power_key() { return accuracy_key("power", ""); }

std::string power_report_text(const std::vector<PowerRun>& runs, const std::vector<PowerCase>& cases,
                              const std::vector<std::string>& refused, const PowerOptions& options,
                              const std::string& libraries, const std::string& runs_folder) {
  std::ostringstream out;
  out << "# Power\n\nWritten by `" << options.provenance << "`. OpenSTA's `report_power` gives the internal and "
      << "switching power of each design of `" << options.cases << "` on the released library of each corner in `"
      << libraries << "`, with `set_power_activity` toggling the design's input twice a clock period. ngspice "
      << "simulates the same design of extracted netlists over one period, in which the input rises and falls half a "
      << "period later, each with the design's input transition. ngspice's energy is each supply's level times its "
      << "current integrated over the period, less the current at the last sample before the rise held over the "
      << "period. OpenSTA's energy is its internal and switching power times the period. The error is OpenSTA's "
      << "energy less ngspice's over ngspice's, and a run passes when it is within " << number(power_bound * 100)
      << "%. The period doubles until every node settles in each half, and OpenSTA is given the period that ngspice "
      << "took. A pin tied to a constant is given no activity at its level, since OpenSTA would give it the default "
      << "activity of an input. OpenSTA's output and the deck of each run are kept in `" << runs_folder
      << "/DESIGN/CORNER`.\n\n";
  out << "| design | corner | period (ns) | ngspice (fJ) | OpenSTA internal (fJ) | OpenSTA switching (fJ) | "
         "OpenSTA sum (fJ) | error | verdict |\n|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& run : runs) {
    bool measured = run.failure.empty();
    auto figure = [&](double joules) { return measured ? femtojoules(joules) : std::string("none"); };
    out << "| " << run.design << " | " << run.corner << " | " << (measured ? number(run.period * 1e9) : "none")
        << " | " << figure(run.spice_energy) << " | " << figure(run.internal) << " | " << figure(run.switching)
        << " | " << figure(run.internal + run.switching) << " | " << percent(run.error()) << " | "
        << (run.pass() ? "pass" : measured ? "miss" : "failed") << " |\n";
  }

  out << "\n";
  for (const auto& design : cases) {
    out << "Design `" << design.name << "` is `" << design.netlist << "` with input " << design.input
        << ", input transition " << number(design.transition * 1e12) << " ps and period "
        << number(design.period * 1e9) << " ns, and its outputs are loaded with";
    size_t count = 0;
    for (const auto& [port, load] : design.loads)
      out << (count++ == 0 ? " " : count == design.loads.size() ? " and " : ", ") << number(load * 1e15) << " fF on "
          << port;
    out << ".\n";
  }
  bool listed = false;
  for (const auto& run : runs) {
    if (run.failure.empty()) continue;
    out << (listed ? "" : "\n") << "- " << run.design << " at " << run.corner << ": failed, " << run.failure << "\n";
    listed = true;
  }
  if (!refused.empty()) {
    out << "\n";
    for (const auto& row : refused) out << "- refused: " << row << "\n";
  }
  return out.str();
}

int run_power(const cell::Settings& settings, const cell::Kit& kit, const PowerOptions& options) {
  std::string report = options.report.empty() ? settings.build + "/reports/power.md" : options.report;
  std::string verdict_path = options.verdict.empty() ? settings.build + "/reports/power.json" : options.verdict;
  std::string libraries_folder = options.libraries.empty() ? settings.build + "/lib" : options.libraries;
  std::string runs_folder = options.runs.empty() ? settings.build + "/runs/power" : options.runs;

  // an earlier report must not stand for a run that stops short of its own
  fs::remove(report);
  fs::remove(verdict_path);

  auto rows = read_pending(options.pending);
  for (const auto& path : {options.script, options.deck})
    if (!fs::is_regular_file(path)) throw PowerError("missing file " + path);
  std::string script = fs::absolute(options.script).string();
  auto cases = read_power_cases(options.cases);

  measure::Thresholds thresholds = measure::thresholds(kit.reference());
  auto libraries = ladder_libraries(settings, kit, libraries_folder, options.corners, thresholds, "released library");

  measure::Simulator simulator;
  std::vector<PowerRun> runs;
  for (const auto& design : cases) {
    // the netlist, its cells and their levels, the same at every corner
    std::string design_failure;
    Netlist netlist;
    std::map<std::string, cell::Cell> cells;
    std::unique_ptr<PowerBench> bench;
    try {
      if (!fs::is_regular_file(design.netlist)) throw PowerError("missing file " + design.netlist);
      netlist = parse_verilog(spice::read_text_file(design.netlist), design.netlist);
    } catch (const std::exception& error) {
      design_failure = error.what();
    }
    std::string bench_failure;
    if (design_failure.empty()) {
      try {
        for (const auto& port : netlist.outputs)
          if (!design.loads.count(port)) throw PowerError("output " + port + " has no load in " + options.cases);
        for (const auto& [port, load] : design.loads)
          if (!contains(netlist.outputs, port))
            throw PowerError(options.cases + " gives a load to " + port + ", which is no output of " + netlist.module);
        std::string folder = settings.build + "/netlists";
        cells = extracted_cells(netlist, kit, folder);
        auto [low, high] = design_levels(netlist, design.input, cells);
        bench = std::make_unique<PowerBench>(
            design, netlist, cells,
            design_circuit(netlist, cells, folder, kit.models(), settings.process, design.netlist), low, high,
            options.deck, thresholds, simulator);
      } catch (const std::exception& error) {
        bench_failure = design.netlist + ": " + error.what();
      }
    }

    for (const auto& library : libraries) {
      PowerRun run{design.name, library.corner.name, design.period, 0, 0, 0, ""};
      auto missing = design_failure.empty() ? missing_cells(netlist, library.cells, library.path)
                                            : std::vector<std::string>{};
      run.failure = !design_failure.empty()  ? design_failure
                    : !library.failure.empty() ? library.failure
                    : !missing.empty()         ? design.netlist + ": " + missing.front()
                                               : bench_failure;
      if (!run.failure.empty()) {
        runs.push_back(run);
        continue;
      }
      std::string folder = runs_folder + "/" + design.name + "/" + library.corner.name;
      fs::remove_all(folder);
      fs::create_directories(folder);

      // ngspice on the extracted netlists, which sets the period
      try {
        run.spice_energy = bench->run(library.corner, folder + "/power.sp", run.period);
      } catch (const std::exception& error) {
        run.failure = std::string("ngspice: ") + error.what();
        runs.push_back(run);
        continue;
      }

      // OpenSTA on the released library over the same period
      std::string loads;
      for (const auto& [port, load] : design.loads)
        loads += (loads.empty() ? "" : " ") + port + " " + number(load / library.capacitance_unit);
      std::string ties;
      for (const auto& instance : netlist.instances)
        for (const auto& connection : instance.connections)
          if (connection.tie)
            ties += (ties.empty() ? "" : " ") + instance.name + "/" + connection.pin + (*connection.tie ? " 1" : " 0");
      StaRun sta = run_sta(folder,
                           {{"URRAIL_LIBERTY", fs::absolute(library.path).string()},
                            {"URRAIL_NETLIST", fs::absolute(design.netlist).string()},
                            {"URRAIL_TOP", netlist.module},
                            {"URRAIL_INPUT", design.input},
                            {"URRAIL_PERIOD", number(run.period / library.time_unit)},
                            {"URRAIL_TRANSITION", number(design.transition / library.time_unit)},
                            {"URRAIL_LOADS", loads},
                            {"URRAIL_TIES", ties}},
                           script);
      StaPower power;
      std::string sta_failure;
      try {
        power = parse_power_report(sta.text, sta.log);
      } catch (const PowerError& error) {
        sta_failure = error.what();
      }
      sta_failure = sta_run_failure(sta, sta_failure, power.time_unit, library);
      if (sta_failure.empty() && std::fabs(power.capacitance_unit / library.capacitance_unit - 1) > unit_tolerance)
        sta_failure = sta.log + ": OpenSTA's capacitance unit " + number(power.capacitance_unit) +
                      " F is not the library's " + number(library.capacitance_unit) + " F";
      if (sta_failure.empty()) {
        run.internal = power.internal * run.period;
        run.switching = power.switching * run.period;
      } else {
        run.failure = "OpenSTA: " + sta_failure;
      }
      runs.push_back(run);
    }
  }

  // the list may not excuse the check
  std::vector<std::string> refused;
  for (const auto& row : rows)
    if (glob_match(row.key, power_key()))
      refused.push_back(options.pending + ":" + std::to_string(row.line) + ": row " + row.key +
                        " covers an accuracy check, which never stands on the list");

  int misses = 0;
  nlohmann::json verdict = {
      {"provenance", options.provenance}, {"bound", power_bound}, {"runs", nlohmann::json::array()}};
  for (const auto& run : runs) {
    std::cout << run_line(run) << "\n";
    if (!run.pass()) ++misses;
    nlohmann::json entry = {{"design", run.design}, {"corner", run.corner}, {"pass", run.pass()},
                            {"failure", run.failure}};
    if (run.failure.empty()) {
      entry["period"] = run.period;
      entry["ngspice_energy"] = run.spice_energy;
      entry["internal_energy"] = run.internal;
      entry["switching_energy"] = run.switching;
      if (std::isfinite(run.error())) entry["error"] = run.error();
    }
    verdict["runs"].push_back(entry);
  }
  for (const auto& line : refused) std::cout << line << "\n";

  std::string text = power_report_text(runs, cases, refused, options, libraries_folder, runs_folder);
  std::string json = verdict.dump(1) + "\n";
  spice::write_atomic(report, text);
  spice::write_atomic(verdict_path, json);

  std::string summary = "power: " + std::to_string(misses) + " of " + std::to_string(runs.size()) + " runs miss";
  if (!runs.empty()) {
    const PowerRun* worst = &runs.front();
    for (const auto& run : runs) worst = &worse(*worst, run);
    if (worst->failure.empty())
      summary += ", worst error " + percent(worst->error()) + " (" + worst->design + " " + worst->corner + ")";
  }
  std::cout << summary << ", " << refused.size() << " pending rows refused\n";
  return misses == 0 && refused.empty() && !runs.empty() ? 0 : 1;
}

}
