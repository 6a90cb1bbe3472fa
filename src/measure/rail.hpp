#pragma once

#include "cell/cell.hpp"
#include "fit/rc.hpp"
#include "measure/leakage.hpp"
#include "spice/cache.hpp"

#include <nlohmann/json.hpp>

#include <complex>
#include <string>
#include <vector>

namespace urrail::measure {

struct RailLimits {
  // the band, as ngspice's ac dec sweep gives it
  int points_per_decade = 10;
  double start = 1e7;
  double stop = 3e8;
  // the DC slope is the small-signal conductance at this frequency, at each gmin of the leakage bench
  double slope_frequency = 1;
  // the middle gmin's conductance on the line through the outer two within this share, or 10 fA per volt
  double line_relative = 0.01;
  double line_floor = 1e-14;
  LeakageLimits leakage;
};

// one state of one pg arc: the DC slope of the rail current and the sweep of its admittance
struct RailState {
  std::string arc;
  std::string when;
  bool ok = false;
  std::string failure;
  int attempt = 0;
  double conductance = 0;
  std::vector<double> frequencies;
  std::vector<std::complex<double>> admittance;
};

// one pg arc at one point: the states' mean admittance and its fit, with the least and greatest C over states
struct RailArc {
  std::string power;
  std::string ground;
  std::vector<std::string> moved;
  int states = 0;
  std::vector<double> frequencies;
  std::vector<std::complex<double>> admittance;
  double conductance = 0;
  double resistance = 0;
  double capacitance = 0;
  double worst_relative = 0;
  double capacitance_min = 0;
  double capacitance_max = 0;
  std::string state_min;
  std::string state_max;
};

// the arcs that a mode drives: those whose power pin is not at 0 V
std::vector<cell::PgArc> live_arcs(const cell::Cell& cell, cell::Mode mode);

// the mean over states and its fit; throws on a failed state, a sweep unlike the others or a fit that fails
RailArc combine(const cell::PgArc& arc, const std::vector<RailState>& states);

// the instance path of every MOSFET of the cell's subcircuit, as ngspice names it under Xdut
std::vector<std::string> device_paths(const std::string& netlist, const std::string& cell);

// the circuit of the rail benches, on the netlist with resistance, and a sequential cell's clocked one
inline const std::string rail_circuit = "rail";
inline const std::string rail_clocked_circuit = clocked_circuit + " rail";

class RailBench {
 public:
  // a sequential cell takes the clocked deck, whose transient stores each state's bit before the sweep
  RailBench(const cell::Cell& cell, std::string netlist, std::string models, std::string section,
            std::string deck_template, const spice::Cache* cache, Simulator& simulator, RailLimits limits = {});

  // every live arc in every state, averaged and fitted
  std::vector<RailArc> measure(cell::Mode mode, double temperature, double vdd);

  std::vector<RailState> states(const cell::PgArc& arc, cell::Mode mode, double temperature, double vdd);

  std::string deck(const cell::PgArc& arc, const cell::State& state, cell::Mode mode, double temperature, double vdd,
                   int attempt) const;

  int simulated() const { return simulated_; }
  int cached() const { return cached_; }

 private:
  RailState run(const cell::PgArc& arc, const cell::State& state, cell::Mode mode, double temperature, double vdd);
  RailState attempt(const cell::PgArc& arc, const cell::State& state, cell::Mode mode, double temperature,
                    double vdd, int attempt);

  const cell::Cell& cell_;
  std::string models_;
  std::string section_;
  std::string template_;
  std::string template_text_;
  CircuitText circuit_;
  std::vector<std::string> devices_;
  const spice::Cache* cache_;
  Simulator& simulator_;
  RailLimits limits_;
  int simulated_ = 0;
  int cached_ = 0;
};

nlohmann::json to_json(const RailState& result);
RailState rail_state_from_json(const nlohmann::json& entry);

nlohmann::json to_json(const RailArc& result);
RailArc rail_arc_from_json(const nlohmann::json& entry);

}
