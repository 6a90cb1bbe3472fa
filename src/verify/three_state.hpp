#pragma once

#include "cell/cell.hpp"
#include "measure/simulator.hpp"
#include "verify/direct.hpp"

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace urrail::verify {

// a three-state output's written capacitance against the charge over swing of a slow step on it
inline constexpr double three_state_bound = 0.10;

// one step on the output: it holds its first level to start, ramps to the other rail in ramp and holds again for
// settle, and the source's charge is taken from start to the end
struct StepLimits {
  double start = 0.2e-9;
  double ramp = 2e-9;
  double settle = 1e-9;
  double step = 20e-12;
  // every source's charge sums to zero within this share of the largest
  double balance = 0.01;
  // the output's current before the step, carried over the whole step, stays under this share of the step's charge
  double off_fraction = 0.01;
};

// the error over 10% of the transient figure; throws where either figure is not a positive number
ThreeStateCheck judge_three_state(const std::string& corner, const std::string& pin, double written,
                                  const std::vector<StepCapacitance>& states);

const ThreeStateCheck* worst(const std::vector<ThreeStateCheck>& checks);

// the capacitance of one step from the currents into the cell, each source's from start to the end, or what failed
std::string step_capacitance(const std::vector<double>& time, const std::map<std::string, std::vector<double>>& current,
                             const std::string& output_source, double start, double swing, const StepLimits& limits,
                             double& farads);

// a pin's figures at a temperature and voltage: each state that turns it off, stepped both ways
using StepMeasure =
    std::function<std::vector<StepCapacitance>(const std::string& pin, double temperature, double vdd)>;

// each three-state output of the cell, as the kit describes it, in each candidate file at that file's own corner
void judge_three_state_outputs(const cell::Cell& cell, const std::vector<CandidateLibrary>& libraries,
                               const StepMeasure& run_steps, std::vector<ThreeStateCheck>& checks,
                               std::vector<std::string>& failures);

// the steps in one loaded circuit, which takes each state, direction and corner by alterparam and reset
class ThreeStateBench {
 public:
  ThreeStateBench(const cell::Cell& cell, const std::string& netlist, std::string models, std::string section,
                  std::string deck_template, measure::Simulator& simulator, StepLimits limits = {});

  std::string deck(const std::string& pin, const cell::State& state, bool rise, double temperature,
                   double vdd) const;

  // throws where a step fails or no state turns the pin off
  std::vector<StepCapacitance> measure(const std::string& pin, double temperature, double vdd);

  int simulated() const { return simulated_; }

 private:
  double step(const std::string& pin, const cell::State& state, bool rise, double temperature, double vdd);

  const cell::Cell& cell_;
  std::string models_;
  std::string section_;
  std::string template_;
  std::string template_text_;
  measure::CircuitText circuit_;
  measure::Simulator& simulator_;
  StepLimits limits_;
  int simulated_ = 0;
};

// the same with the steps run on the fresh extraction, in a session of their own; returns the transients run
int three_state_checks(const cell::Cell& cell, const std::vector<CandidateLibrary>& libraries, const BenchSetup& setup,
                       std::vector<ThreeStateCheck>& checks, std::vector<std::string>& failures);

}
