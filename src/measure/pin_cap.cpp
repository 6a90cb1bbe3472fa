#include "measure/pin_cap.hpp"

#include "liberty/liberty.hpp"
#include "spice/deck.hpp"

#include <algorithm>
#include <cmath>

namespace urrail::measure {

namespace {

std::string number(double value) { return liberty::format_number(value); }

std::string sweep(const PinCapLimits& limits) {
  return "ac dec 1 " + number(limits.frequencies.front()) + " " + number(limits.frequencies.back());
}

}

std::string capacitance_from(const std::vector<double>& frequencies, const std::vector<std::complex<double>>& current,
                             const PinCapLimits& limits, double& farads) {
  if (frequencies.empty() || frequencies.size() != current.size())
    return "the sweep gave " + std::to_string(current.size()) + " points at " + std::to_string(frequencies.size()) +
           " frequencies";
  std::vector<double> capacitance;
  for (size_t i = 0; i < frequencies.size(); ++i) {
    // the current into the cell is the negative of the source's branch current
    double value = -current[i].imag() / (2 * M_PI * frequencies[i]);
    if (!std::isfinite(value) || !(frequencies[i] > 0)) return "a capacitance that is not a number";
    capacitance.push_back(value);
  }
  double middle = capacitance[capacitance.size() / 2];
  if (!(middle > 0)) return "capacitance " + number(middle) + " F is not positive";
  for (size_t i = 0; i < capacitance.size(); ++i)
    if (!(std::fabs(capacitance[i] - middle) <= limits.flat_relative * middle))
      return "capacitance " + number(capacitance[i]) + " F at " + number(frequencies[i]) + " Hz is not within " +
             number(limits.flat_relative * 100) + "% of " + number(middle) + " F";
  farads = middle;
  return "";
}

PinCapBench::PinCapBench(const cell::Cell& cell, std::string netlist, std::string models, std::string section,
                         std::string deck_template, const spice::Cache* cache, Simulator& simulator,
                         PinCapLimits limits)
    : cell_(cell),
      models_(std::move(models)),
      section_(std::move(section)),
      template_(std::move(deck_template)),
      cache_(cache),
      simulator_(simulator),
      limits_(std::move(limits)) {
  template_text_ = spice::read_text_file(template_);
  circuit_ = circuit_text(cell_, netlist, models_, section_);
}

std::map<std::string, double> PinCapBench::sources(const std::string& pin, const cell::State& state, double level,
                                                   double vdd) const {
  auto out = cell_.sources(state, cell::Mode::powered, vdd);
  if (out.count(pin)) return out;
  const cell::Pin* output = cell_.pin(pin);
  if (!output || !output->three_state) throw cell::CellError(cell_.name + ": " + pin + " is no input or three-state output");
  for (const auto& name : cell_.outputs())
    if (cell_.pin(name)->three_state) out[name] = name == pin ? level : 0.0;
  return out;
}

std::string PinCapBench::deck(const std::string& pin, const cell::State& state, double level, double temperature,
                              double vdd) const {
  std::string source = lower(source_name(pin));
  std::string analysis = "alter @" + source + "[acmag]=1\n" + sweep(limits_) + "\nprint i(" + source + ")\nalter @" +
                         source + "[acmag]=0";

  // a stored state is clocked in and held by the operating point's nodeset, which the sweep's own solve takes
  if (cell_.sequential()) {
    if (!cell_.pin(pin) || cell_.pin(pin)->direction != "input")
      throw cell::CellError(cell_.name + ": " + pin + " of a sequential cell is not an input");
    std::string reads;
    for (const auto& output : cell_.outputs()) reads += " v(" + lower(output) + ")";
    std::string clocked = "option gmin=" + number(limits_.gmin) + "\nop\nprint" + reads + "\n" + analysis;
    return spice::render(template_text_,
                         clocked_deck_fields(cell_, circuit_, models_, section_, state,
                                             state.when + ", capacitance of " + pin, cell::Mode::powered, temperature,
                                             vdd, limits_.clocking.attempts.front(), limits_.clocking.timing, clocked),
                         template_);
  }

  return spice::render(template_text_,
                       {{"cell", cell_.name},
                        {"pin", pin},
                        {"state", state.when + " with " + pin + " at " + number(level) + " V"},
                        {"temperature", number(temperature)},
                        {"vdd", number(vdd)},
                        {"models", models_},
                        {"section", section_},
                        {"model_hashes", circuit_.model_hashes},
                        {"netlist", circuit_.netlist},
                        {"ports", circuit_.ports},
                        {"sources", source_lines(sources(pin, state, level, vdd))},
                        {"analysis", analysis}},
                       template_);
}

PinCapacitance PinCapBench::run(const std::string& pin, const cell::State& state, double level, double temperature,
                                double vdd) {
  std::string text = deck(pin, state, level, temperature, vdd);
  std::string key;
  if (cache_) {
    key = spice::Cache::key(text);
    if (auto hit = cache_->get(key)) {
      ++cached_;
      PinCapacitance result = pin_cap_from_json(*hit);
      if (result.pin != pin || result.when != state.when || !result.ok)
        throw spice::CacheError("garbled cache entry " + cache_->path(key) + ": not pin " + pin + " in " + state.when);
      return result;
    }
  }

  PinCapacitance result{pin, state.when, level, false, "", 0};
  const cell::Pin* described = cell_.pin(pin);
  bool input = described && described->direction == "input";
  try {
    bool clocked = cell_.sequential();
    spice::Session& ngspice = simulator_.circuit(clocked ? clocked_circuit : input ? input_circuit : output_circuit, text);
    if (clocked) {
      std::string failure =
          simulator_.clock(cell_, state, cell::Mode::powered, vdd, text, template_, limits_.clocking.output_fraction);
      if (!failure.empty()) throw spice::SpiceError(failure);
      replay_options(ngspice, text, template_);
    } else {
      replay_options(ngspice, text, template_);
      for (const auto& [name, volts] : sources(pin, state, level, vdd)) {
        ngspice.command("alter " + lower(source_name(name)) + " dc = " + number(volts));
        ngspice.command("alter @" + lower(source_name(name)) + "[acmag]=0");
      }
    }
    std::vector<std::complex<double>> current, frequency;
    for (const auto& line : analysis_lines(text, clocked)) {
      ngspice.command(line);
      if (line == "op") {
        std::map<std::string, double> levels;
        for (const auto& output : cell_.outputs()) levels[output] = ngspice.value(lower(output));
        std::string failure =
            output_failure(cell_, state, cell::Mode::powered, vdd, levels, limits_.clocking);
        if (!failure.empty()) throw spice::SpiceError("in the operating point before the sweep: " + failure);
      }
      if (line.rfind("ac ", 0) == 0) {
        current = ngspice.complex_vector(lower(source_name(pin)) + "#branch");
        frequency = ngspice.complex_vector("frequency");
      }
    }
    ngspice.command("destroy all");
    ++simulated_;

    std::vector<double> hertz;
    for (const auto& value : frequency) hertz.push_back(value.real());
    for (size_t i = 0; i < hertz.size() && i < limits_.frequencies.size(); ++i)
      if (std::fabs(hertz[i] - limits_.frequencies[i]) > 1e-6 * limits_.frequencies[i])
        throw spice::SpiceError("the sweep ran at " + number(hertz[i]) + " Hz, not " + number(limits_.frequencies[i]));
    if (hertz.size() != limits_.frequencies.size()) throw spice::SpiceError("the sweep gave another count of points");
    result.failure = capacitance_from(hertz, current, limits_, result.farads);
  } catch (const spice::SpiceError& error) {
    result.failure = error.what();
  }
  result.ok = result.failure.empty();
  if (!result.ok) {
    result.failure = "pin " + pin + " in " + state.when + " (" + number(temperature) + " C, " + number(vdd) +
                     " V): " + result.failure;
    return result;
  }
  if (cache_) cache_->put(key, to_json(result));
  return result;
}

std::vector<PinCapacitance> PinCapBench::inputs(double temperature, double vdd) {
  std::vector<PinCapacitance> results;

  // state by state, so that a stored state is clocked in once for all its inputs
  for (const auto& state : cell_.states)
    for (const auto& pin : cell_.inputs()) {
      double rail = cell_.pg_voltage(cell_.pin(pin)->related_power_pin, cell::Mode::powered, vdd);
      results.push_back(run(pin, state, state.values().at(pin) ? rail : 0.0, temperature, vdd));
    }
  return results;
}

std::vector<PinCapacitance> PinCapBench::outputs(double temperature, double vdd) {
  std::vector<PinCapacitance> results;
  for (const auto& name : cell_.outputs()) {
    const cell::Pin* output = cell_.pin(name);
    if (!output->three_state) continue;
    if (cell_.sequential()) throw cell::CellError(cell_.name + ": a three-state output of a sequential cell is not handled");
    double rail = cell_.pg_voltage(output->related_power_pin, cell::Mode::powered, vdd);
    for (const auto& state : cell_.states) {
      if (!output->three_state->eval(state.values())) continue;
      for (double level : {0.0, rail}) results.push_back(run(name, state, level, temperature, vdd));
    }
  }
  return results;
}

std::map<std::string, double> mean_capacitance(const std::vector<PinCapacitance>& measured) {
  std::map<std::string, std::pair<double, int>> sums;
  for (const auto& result : measured) {
    if (!result.ok) throw cell::CellError("no capacitance for " + result.failure);
    sums[result.pin].first += result.farads;
    ++sums[result.pin].second;
  }
  std::map<std::string, double> out;
  for (const auto& [pin, sum] : sums) out[pin] = sum.first / sum.second;
  return out;
}

nlohmann::json to_json(const PinCapacitance& result) {
  nlohmann::json entry = {{"pin", result.pin}, {"when", result.when}, {"level", result.level},
                          {"ok", result.ok},   {"farads", result.farads}};
  if (!result.ok) entry["failure"] = result.failure;
  return entry;
}

PinCapacitance pin_cap_from_json(const nlohmann::json& entry) {
  PinCapacitance result;
  try {
    result.pin = entry.at("pin").get<std::string>();
    result.when = entry.at("when").get<std::string>();
    result.level = entry.at("level").get<double>();
    result.ok = entry.at("ok").get<bool>();
    result.farads = entry.at("farads").get<double>();
    if (entry.contains("failure")) result.failure = entry.at("failure").get<std::string>();
  } catch (const nlohmann::json::exception& error) {
    throw spice::CacheError(std::string("garbled pin capacitance: ") + error.what());
  }
  return result;
}

}
