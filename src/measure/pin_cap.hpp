#pragma once

#include "cell/cell.hpp"
#include "measure/leakage.hpp"
#include "spice/cache.hpp"

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace urrail::measure {

struct PinCapLimits {
  // the sweep, and the middle point is the figure
  std::vector<double> frequencies = {1e6, 1e7, 1e8};
  // every point of the sweep within this share of the middle one, or the pin is not a plain capacitance
  double flat_relative = 0.01;
  // a sequential cell's stored state: its clocking, and the output levels that it must show
  LeakageLimits clocking;
  double gmin = 1e-12;
};

struct PinCapacitance {
  std::string pin;
  std::string when;
  // the pin's own DC level in the state
  double level = 0;
  bool ok = false;
  std::string failure;
  double farads = 0;
};

// the capacitance of each sweep point from the complex current into the pin's source, or the failure
std::string capacitance_from(const std::vector<double>& frequencies, const std::vector<std::complex<double>>& current,
                             const PinCapLimits& limits, double& farads);

// the circuit of the three-state outputs' bench: sources on the inputs, the pg_pins and every three-state output
inline const std::string output_circuit = "outputs";

class PinCapBench {
 public:
  PinCapBench(const cell::Cell& cell, std::string netlist, std::string models, std::string section,
              std::string deck_template, const spice::Cache* cache, Simulator& simulator, PinCapLimits limits = {});

  // every input in every state
  std::vector<PinCapacitance> inputs(double temperature, double vdd);

  // every three-state output at either rail in every state that turns it off, on a circuit of its own
  std::vector<PinCapacitance> outputs(double temperature, double vdd);

  std::string deck(const std::string& pin, const cell::State& state, double level, double temperature,
                   double vdd) const;

  int simulated() const { return simulated_; }
  int cached() const { return cached_; }

 private:
  PinCapacitance run(const std::string& pin, const cell::State& state, double level, double temperature, double vdd);
  std::map<std::string, double> sources(const std::string& pin, const cell::State& state, double level,
                                        double vdd) const;

  const cell::Cell& cell_;
  std::string models_;
  std::string section_;
  std::string template_;
  std::string template_text_;
  CircuitText circuit_;
  const spice::Cache* cache_;
  Simulator& simulator_;
  PinCapLimits limits_;
  int simulated_ = 0;
  int cached_ = 0;
};

// each pin's mean over its states and levels
std::map<std::string, double> mean_capacitance(const std::vector<PinCapacitance>& measured);

nlohmann::json to_json(const PinCapacitance& result);
PinCapacitance pin_cap_from_json(const nlohmann::json& entry);

}
