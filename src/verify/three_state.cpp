#include "verify/three_state.hpp"

#include "liberty/liberty.hpp"
#include "measure/arcs.hpp"
#include "spice/deck.hpp"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <sstream>

namespace urrail::verify {

namespace {

std::string number(double value) { return liberty::format_number(value); }

const std::string circuit_name = "three_state";

double condition(const liberty::Group& conditions, const std::string& name, const std::string& where) {
  auto text = conditions.simple(name);
  if (!text) throw std::runtime_error(where + ": the default operating conditions have no " + name);
  return liberty::number(*text, where + " " + name);
}

}

ThreeStateCheck judge_three_state(const std::string& corner, const std::string& pin, double written,
                                  const std::vector<StepCapacitance>& states) {
  if (states.empty()) throw std::runtime_error(pin + ": no state turns the output off");
  double sum = 0;
  for (const auto& state : states) sum += 0.5 * (state.rise + state.fall);
  double transient = sum / states.size();
  if (!std::isfinite(transient) || !(transient > 0))
    throw std::runtime_error(pin + ": a transient figure of " + number(transient) + " F");
  if (!std::isfinite(written) || !(written > 0))
    throw std::runtime_error(pin + ": a written capacitance of " + number(written) + " F");
  double error = (written - transient) / transient;
  return {corner, pin, written, transient, error, std::fabs(error) / three_state_bound, states};
}

const ThreeStateCheck* worst(const std::vector<ThreeStateCheck>& checks) { return worst_of(checks); }

std::string step_capacitance(const std::vector<double>& time, const std::map<std::string, std::vector<double>>& current,
                             const std::string& output_source, double start, double swing, const StepLimits& limits,
                             double& farads) {
  if (time.size() < 3 || !(time.front() < start && start < time.back()))
    return "a transient that does not span the step's start";
  auto output = current.find(output_source);
  if (output == current.end()) return "no current of " + output_source;
  std::map<std::string, double> charge;
  for (const auto& [source, values] : current) {
    if (values.size() != time.size()) return "the current of " + source + " is not as long as the time";
    charge[source] = measure::integral(time, values, time.back()) - measure::integral(time, values, start);
  }
  std::string failure = measure::balance_failure(charge, limits.balance);
  if (!failure.empty()) return failure;

  // a driver that is on carries a current of its own before the step
  double step_charge = charge.at(output_source);
  double held = output->second.front() * (time.back() - start);
  if (!(std::fabs(held) <= limits.off_fraction * std::fabs(step_charge)))
    return output_source + " carries " + number(output->second.front()) + " A before the step, " + number(held) +
           " C over it against the step's " + number(step_charge) + " C: the driver is not off";
  double value = step_charge / swing;
  if (!std::isfinite(value) || !(value > 0))
    return "a step of " + number(swing) + " V that draws " + number(step_charge) + " C";
  farads = value;
  return "";
}

void judge_three_state_outputs(const cell::Cell& cell, const std::vector<CandidateLibrary>& libraries,
                               const StepMeasure& run_steps, std::vector<ThreeStateCheck>& checks,
                               std::vector<std::string>& failures) {
  std::vector<std::string> pins;
  for (const auto& pin : cell.pins)
    if (pin.direction == "output" && pin.three_state) pins.push_back(pin.name);
  if (pins.empty()) return;
  if (libraries.empty()) failures.push_back(cell.name + ": no candidate file to check");

  for (const auto& candidate : libraries) {
    std::string corner = candidate.path;
    try {
      auto conditions_name = candidate.library.simple("default_operating_conditions");
      const liberty::Group* conditions =
          conditions_name ? candidate.library.child("operating_conditions", *conditions_name) : nullptr;
      if (!conditions) throw std::runtime_error("no default operating conditions");
      corner = *conditions_name;
      double temperature = condition(*conditions, "temperature", candidate.path);
      double vdd = condition(*conditions, "voltage", candidate.path);
      double scale = liberty::capacitance_unit(candidate.library);
      const liberty::Group* group = candidate.library.child("cell", cell.name);
      if (!group) throw std::runtime_error("no cell " + cell.name);

      for (const auto& name : pins) {
        try {
          const liberty::Group* pin = group->child("pin", name);
          if (!pin) throw std::runtime_error("no pin " + name);
          auto text = pin->simple("capacitance");
          if (!text) throw std::runtime_error("pin " + name + " has no capacitance");
          double written = liberty::number(*text, candidate.path + " pin " + name + " capacitance") * scale;
          checks.push_back(judge_three_state(corner, name, written, run_steps(name, temperature, vdd)));
        } catch (const std::exception& error) {
          failures.push_back(corner + " " + name + ": " + error.what());
        }
      }
    } catch (const std::exception& error) {
      failures.push_back(corner + ": " + error.what());
    }
  }
}

ThreeStateBench::ThreeStateBench(const cell::Cell& cell, const std::string& netlist, std::string models,
                                 std::string section, std::string deck_template, measure::Simulator& simulator,
                                 StepLimits limits)
    : cell_(cell),
      models_(std::move(models)),
      section_(std::move(section)),
      template_(std::move(deck_template)),
      simulator_(simulator),
      limits_(limits) {
  template_text_ = spice::read_text_file(template_);
  circuit_ = measure::circuit_text(cell_, netlist, models_, section_);
}

std::string ThreeStateBench::deck(const std::string& pin, const cell::State& state, bool rise, double temperature,
                                  double vdd) const {
  using measure::lower;
  using measure::source_name;
  const cell::Pin* output = cell_.pin(pin);
  if (!output || !output->three_state) throw cell::CellError(cell_.name + ": " + pin + " is no three-state output");
  double rail = cell_.pg_voltage(output->related_power_pin, cell::Mode::powered, vdd);
  double from = rise ? 0.0 : rail, to = rise ? rail : 0.0;

  // every level is a parameter, so that the loaded circuit takes each state, direction and corner
  std::vector<std::pair<std::string, double>> parameters;
  std::string sources;
  auto levels = cell_.sources(state, cell::Mode::powered, vdd);
  for (const auto& name : cell_.outputs())
    if (name != pin && cell_.pin(name)->three_state) levels[name] = 0.0;
  for (const auto& [name, volts] : levels) {
    parameters.emplace_back("level_" + lower(name), volts);
    sources += source_name(name) + " " + name + " 0 dc {level_" + lower(name) + "}\n";
  }
  std::string first = "{from_" + lower(pin) + "}", last = "{to_" + lower(pin) + "}";
  sources += source_name(pin) + " " + pin + " 0 pwl(0 " + first + " {start} " + first + " {start+ramp} " + last + ")";
  parameters.emplace_back("from_" + lower(pin), from);
  parameters.emplace_back("to_" + lower(pin), to);
  parameters.emplace_back("start", limits_.start);
  parameters.emplace_back("ramp", limits_.ramp);
  std::string parameter_line = ".param";
  for (const auto& [name, value] : parameters) parameter_line += " " + name + "=" + number(value);

  double stop = limits_.start + limits_.ramp + limits_.settle;
  std::string analysis = "tran " + number(limits_.step) + " " + number(stop) + " 0 " + number(limits_.step);
  std::string measurement = "the charge of " + source_name(pin) + " from the ramp's start to the end over the swing; "
                            "every source's charge sums to zero within " + number(limits_.balance) +
                            " of the largest, and the output's current before the step carries under " +
                            number(limits_.off_fraction) + " of the step's charge over it";
  return spice::render(template_text_,
                       {{"cell", cell_.name},
                        {"pin", pin},
                        {"state", state.when},
                        {"temperature", number(temperature)},
                        {"vdd", number(vdd)},
                        {"from", number(from)},
                        {"to", number(to)},
                        {"ramp", number(limits_.ramp)},
                        {"models", models_},
                        {"section", section_},
                        {"model_hashes", circuit_.model_hashes},
                        {"netlist", circuit_.netlist},
                        {"measurement", measurement},
                        {"parameters", parameter_line},
                        {"ports", circuit_.ports},
                        {"sources", sources},
                        {"analysis", analysis}},
                       template_);
}

double ThreeStateBench::step(const std::string& pin, const cell::State& state, bool rise, double temperature,
                             double vdd) {
  std::string text = deck(pin, state, rise, temperature, vdd);
  spice::Session& ngspice = simulator_.circuit(circuit_name, text);

  measure::take_parameters(ngspice, text, template_);
  for (const auto& line : measure::control_lines(text)) ngspice.command(line);

  // the current into the cell is the negative of each source's branch current
  std::vector<double> time = ngspice.real_vector("time");
  std::map<std::string, std::vector<double>> current;
  std::istringstream lines(text);
  for (std::string line; std::getline(lines, line);) {
    if (line.rfind("V_", 0) != 0) continue;
    std::string name = line.substr(0, line.find(' '));
    auto branch = ngspice.real_vector(measure::lower(name) + "#branch");
    for (auto& value : branch) value = -value;
    current[name] = branch;
  }
  ngspice.command("destroy all");
  ++simulated_;

  double rail = cell_.pg_voltage(cell_.pin(pin)->related_power_pin, cell::Mode::powered, vdd);
  double farads = 0;
  std::string failure = step_capacitance(time, current, measure::source_name(pin), limits_.start,
                                         rise ? rail : -rail, limits_, farads);
  if (!failure.empty())
    throw std::runtime_error(pin + " " + (rise ? "rising" : "falling") + " in " + state.when + " at " +
                             number(temperature) + " C and " + number(vdd) + " V: " + failure);
  return farads;
}

std::vector<StepCapacitance> ThreeStateBench::measure(const std::string& pin, double temperature, double vdd) {
  const cell::Pin* output = cell_.pin(pin);
  if (!output || !output->three_state) throw cell::CellError(cell_.name + ": " + pin + " is no three-state output");
  if (cell_.sequential()) throw cell::CellError(cell_.name + ": a three-state output of a sequential cell is not handled");
  std::vector<StepCapacitance> states;
  for (const auto& state : cell_.states) {
    if (!output->three_state->eval(state.values())) continue;
    double rise = step(pin, state, true, temperature, vdd);
    double fall = step(pin, state, false, temperature, vdd);
    states.push_back({state.when, rise, fall});
  }
  if (states.empty()) throw cell::CellError(cell_.name + ": no state turns " + pin + " off");
  return states;
}

int three_state_checks(const cell::Cell& cell, const std::vector<CandidateLibrary>& libraries, const BenchSetup& setup,
                       std::vector<ThreeStateCheck>& checks, std::vector<std::string>& failures) {
  bool any = false;
  for (const auto& pin : cell.pins) any = any || (pin.direction == "output" && pin.three_state);
  if (!any) return 0;
  try {
    measure::Simulator simulator;
    ThreeStateBench bench(cell, setup.netlist, setup.models, setup.section, setup.deck, simulator);
    auto timed = [&](const std::string& pin, double temperature, double vdd) {
      auto begun = std::chrono::steady_clock::now();
      int before = bench.simulated();
      auto states = bench.measure(pin, temperature, vdd);
      std::chrono::duration<double> spent = std::chrono::steady_clock::now() - begun;
      char line[200];
      std::snprintf(line, sizeof line, "%s: three-state capacitance of %s at %s C and %s V, %d transients in %.2f s\n",
                    cell.name.c_str(), pin.c_str(), number(temperature).c_str(), number(vdd).c_str(),
                    bench.simulated() - before, spent.count());
      std::cout << line;
      return states;
    };
    judge_three_state_outputs(cell, libraries, timed, checks, failures);
    return bench.simulated();
  } catch (const std::exception& error) {
    failures.push_back(std::string("three-state check failed: ") + error.what());
    return 0;
  }
}

}
