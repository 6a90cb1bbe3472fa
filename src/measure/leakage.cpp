#include "measure/leakage.hpp"

#include "liberty/liberty.hpp"
#include "spice/deck.hpp"
#include "spice/models.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace urrail::measure {

namespace {

std::string number(double value) { return liberty::format_number(value); }

double bound(double reference, double relative, double floor) {
  return std::max(relative * std::fabs(reference), floor);
}

}

double group_current(const cell::LeakageGroup& group, const std::map<std::string, double>& current) {
  double sum = 0;
  for (const auto& pin : group.pins) {
    auto found = current.find(pin);
    if (found == current.end()) throw cell::CellError("no current for pg_pin " + pin + " of group " + group.pin);
    sum += found->second;
  }
  return sum;
}

std::string extrapolate(const std::vector<Solve>& solves, const LeakageLimits& limits,
                        std::map<std::string, double>& current) {
  if (solves.size() != 3) return "three gmin solves are needed";
  const Solve& high = solves[0];
  const Solve& middle = solves[1];
  const Solve& low = solves[2];
  if (!(high.gmin > middle.gmin && middle.gmin > low.gmin && low.gmin > 0)) return "gmin values must fall";

  current.clear();
  if (high.current.size() != middle.current.size() || high.current.size() != low.current.size())
    return "the solves read different pins";
  for (const auto& [pin, high_current] : high.current) {
    auto low_found = low.current.find(pin);
    auto middle_found = middle.current.find(pin);
    if (low_found == low.current.end() || middle_found == middle.current.end()) return "pin " + pin + " missing";
    if (!std::isfinite(high_current) || !std::isfinite(low_found->second) || !std::isfinite(middle_found->second))
      return "pin " + pin + " has a current that is not a number";
    double slope = (high_current - low_found->second) / (high.gmin - low.gmin);
    double zero = low_found->second - slope * low.gmin;
    double on_line = zero + slope * middle.gmin;
    double miss = std::fabs(middle_found->second - on_line);
    if (!(miss <= bound(on_line, limits.line_relative, limits.line_floor)))
      return "pin " + pin + " at gmin " + number(middle.gmin) + " is " + number(miss) + " A off the gmin line";
    current[pin] = zero;
  }
  return "";
}

std::string sum_failure(const std::map<std::string, double>& current, const LeakageLimits& limits) {
  double sum = 0, largest = 0;
  for (const auto& [pin, value] : current) {
    sum += value;
    largest = std::max(largest, std::fabs(value));
  }
  if (!(std::fabs(sum) <= bound(largest, limits.sum_relative, limits.sum_floor)))
    return "source currents sum to " + number(sum) + " A";
  return "";
}

std::string output_failure(const cell::Cell& cell, const cell::State& state, cell::Mode mode, double vdd,
                           const std::map<std::string, double>& voltage, const LeakageLimits& limits) {
  return level_failure(cell, state, mode, vdd, voltage, limits.output_fraction);
}

LeakageBench::LeakageBench(const cell::Cell& cell, std::string netlist, std::string models, std::string section,
                           std::string deck_template, const spice::Cache* cache, LeakageLimits limits,
                           Simulator* simulator)
    : cell_(cell),
      models_(std::move(models)),
      section_(std::move(section)),
      template_(std::move(deck_template)),
      cache_(cache),
      limits_(std::move(limits)),
      own_simulator_(simulator ? nullptr : std::make_unique<Simulator>()),
      simulator_(simulator ? simulator : own_simulator_.get()) {
  template_text_ = spice::read_text_file(template_);
  circuit_ = circuit_text(cell_, netlist, models_, section_);
}

LeakageBench::~LeakageBench() = default;

std::string LeakageBench::deck(const cell::State& state, cell::Mode mode, double temperature, double vdd,
                               int attempt) const {
  std::string sources = source_lines(cell_.sources(state, mode, vdd));

  std::string reads;
  for (const auto& [pin, volts] : cell_.sources(state, mode, vdd)) reads += " i(" + lower(source_name(pin)) + ")";
  for (const auto& output : cell_.outputs()) reads += " v(" + lower(output) + ")";

  std::string analysis;
  for (double gmin : limits_.gmin) analysis += "option gmin=" + number(gmin) + "\nop\nprint" + reads + "\n";
  analysis.pop_back();

  const Attempt& settings = limits_.attempts.at(attempt);

  if (cell_.sequential())
    return spice::render(template_text_,
                         clocked_deck_fields(cell_, circuit_, models_, section_, state, state.when, mode, temperature,
                                             vdd, settings, limits_.timing, analysis),
                         template_);

  return spice::render(template_text_,
                       plain_deck_fields(cell_, circuit_, models_, section_, state.when, mode, temperature, vdd,
                                         settings, sources, analysis),
                       template_);
}

StateResult LeakageBench::attempt(const cell::State& state, cell::Mode mode, double temperature, double vdd,
                                  int attempt_number) {
  std::string text = deck(state, mode, temperature, vdd, attempt_number);
  StateResult result;
  result.when = state.when;
  result.attempt = attempt_number;

  auto sources = cell_.sources(state, mode, vdd);
  std::vector<Solve> solves;
  spice::Session& ngspice = simulator_->circuit(cell_.sequential() ? clocked_circuit : input_circuit, text);
  try {
    if (cell_.sequential()) {
      std::string failure = simulator_->clock(cell_, state, mode, vdd, text, template_, limits_.output_fraction);
      if (!failure.empty()) {
        ngspice.command("destroy all");
        result.failure = failure;
        return result;
      }
    } else {
      if (attempt_number > 0) ngspice.command("reset");

      // the rendered deck's own .option line, since the loaded circuit may hold another state's
      replay_options(ngspice, text, template_);
      for (const auto& [pin, volts] : sources)
        ngspice.command("alter " + lower(source_name(pin)) + " dc = " + number(volts));
    }

    // the control lines of the rendered deck, as a standalone run would take them
    double gmin = 0;
    for (const auto& line : analysis_lines(text, cell_.sequential())) {
      ngspice.command(line);
      if (line.rfind("option gmin=", 0) == 0) gmin = std::stod(line.substr(12));
      if (line == "op") {
        Solve solve;
        solve.gmin = gmin;
        for (const auto& [pin, volts] : sources)
          solve.current[pin] = -ngspice.value(lower(source_name(pin)) + "#branch");
        for (const auto& output : cell_.outputs()) solve.voltage[output] = ngspice.value(lower(output));
        solves.push_back(solve);
      }
    }
    ngspice.command("destroy all");
  } catch (const spice::SpiceError& error) {
    result.failure = error.what();
    return result;
  }
  ++simulated_;

  std::string failure = extrapolate(solves, limits_, result.current);
  for (const auto& solve : solves) {
    if (!failure.empty()) break;
    failure = sum_failure(solve.current, limits_);
    if (failure.empty()) failure = output_failure(cell_, state, mode, vdd, solve.voltage, limits_);
    if (!failure.empty()) failure = "at gmin " + number(solve.gmin) + ": " + failure;
  }
  if (failure.empty()) failure = sum_failure(result.current, limits_);
  if (!solves.empty()) result.voltage = solves.back().voltage;
  result.failure = failure;
  result.ok = failure.empty();
  return result;
}

StateResult LeakageBench::run(const cell::State& state, cell::Mode mode, double temperature, double vdd) {
  std::string key;
  if (cache_) {
    key = spice::Cache::key(deck(state, mode, temperature, vdd, 0));
    if (auto hit = cache_->get(key)) {
      ++cached_;
      StateResult result = state_from_json(*hit);
      if (result.when != state.when || !result.ok)
        throw spice::CacheError("garbled cache entry " + cache_->path(key) + ": not the state " + state.when);
      return result;
    }
  }

  StateResult result;
  std::string failures;
  for (size_t attempt_number = 0; attempt_number < limits_.attempts.size(); ++attempt_number) {
    result = attempt(state, mode, temperature, vdd, static_cast<int>(attempt_number));
    if (result.ok) break;
    failures += "\n  attempt " + std::to_string(attempt_number) + ": " + result.failure;
  }
  if (!result.ok) {
    result.failure = "state " + state.when + " (" + cell::mode_name(mode) + ", " + number(temperature) + " C, " +
                     number(vdd) + " V) failed every attempt:" + failures;
    return result;
  }
  if (cache_) cache_->put(key, to_json(result));
  return result;
}

std::vector<StateResult> LeakageBench::measure(cell::Mode mode, double temperature, double vdd) {
  std::vector<StateResult> results;
  for (const auto& state : cell_.states) results.push_back(run(state, mode, temperature, vdd));
  return results;
}

nlohmann::json to_json(const StateResult& result) {
  nlohmann::json entry = {{"when", result.when}, {"ok", result.ok}, {"attempt", result.attempt},
                          {"current", result.current}, {"voltage", result.voltage}};
  if (!result.ok) entry["failure"] = result.failure;
  return entry;
}

StateResult state_from_json(const nlohmann::json& entry) {
  StateResult result;
  try {
    result.when = entry.at("when").get<std::string>();
    result.ok = entry.at("ok").get<bool>();
    result.attempt = entry.at("attempt").get<int>();
    result.current = entry.at("current").get<std::map<std::string, double>>();
    result.voltage = entry.at("voltage").get<std::map<std::string, double>>();
    if (entry.contains("failure")) result.failure = entry.at("failure").get<std::string>();
  } catch (const nlohmann::json::exception& error) {
    throw spice::CacheError(std::string("garbled state result: ") + error.what());
  }
  return result;
}

}
