#pragma once

#include "cell/cell.hpp"
#include "spice/cache.hpp"
#include "measure/simulator.hpp"

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace urrail::measure {

struct LeakageLimits {
  std::vector<double> gmin = {1e-13, 3e-14, 1e-14};
  double line_relative = 0.01;
  double line_floor = 10e-15;
  double sum_relative = 0.01;
  double sum_floor = 10e-15;
  double output_fraction = 0.10;
  // ngspice's defaults first, then three retries from a fresh reset
  std::vector<Attempt> attempts = {{100, 1, 1}, {1000, 100, 100}, {1000, 300, 300}, {1000, 1000, 1000}};
  ClockTiming timing;
};

struct Solve {
  double gmin = 0;
  std::map<std::string, double> current;
  std::map<std::string, double> voltage;
};

struct StateResult {
  std::string when;
  bool ok = false;
  std::string failure;
  int attempt = 0;
  // current into the cell at each source's pin, extrapolated to zero gmin
  std::map<std::string, double> current;
  std::map<std::string, double> voltage;
};

// each returns an empty string when the check passes, else what failed
std::string extrapolate(const std::vector<Solve>& solves, const LeakageLimits& limits,
                        std::map<std::string, double>& current);
std::string sum_failure(const std::map<std::string, double>& current, const LeakageLimits& limits);
std::string output_failure(const cell::Cell& cell, const cell::State& state, cell::Mode mode, double vdd,
                           const std::map<std::string, double>& voltage, const LeakageLimits& limits);

// the current of a leakage_power group: its power pin's and that of every well folded into it
double group_current(const cell::LeakageGroup& group, const std::map<std::string, double>& current);

class LeakageBench {
 public:
  LeakageBench(const cell::Cell& cell, std::string netlist, std::string models, std::string section,
               std::string deck_template, const spice::Cache* cache, LeakageLimits limits = {},
               Simulator* simulator = nullptr);
  ~LeakageBench();

  std::vector<StateResult> measure(cell::Mode mode, double temperature, double vdd);

  std::string deck(const cell::State& state, cell::Mode mode, double temperature, double vdd, int attempt) const;

  int simulated() const { return simulated_; }
  int cached() const { return cached_; }

 private:
  StateResult run(const cell::State& state, cell::Mode mode, double temperature, double vdd);
  StateResult attempt(const cell::State& state, cell::Mode mode, double temperature, double vdd, int attempt);

  const cell::Cell& cell_;
  std::string models_;
  std::string section_;
  std::string template_;
  std::string template_text_;
  CircuitText circuit_;
  const spice::Cache* cache_;
  LeakageLimits limits_;
  std::unique_ptr<Simulator> own_simulator_;
  Simulator* simulator_;
  int simulated_ = 0;
  int cached_ = 0;
};

nlohmann::json to_json(const StateResult& result);
StateResult state_from_json(const nlohmann::json& entry);

}
