#pragma once

#include "cell/cell.hpp"
#include "liberty/liberty.hpp"
#include "verify/railread.hpp"

#include <nlohmann/json.hpp>

#include <cmath>

#include <string>
#include <vector>

namespace urrail::verify {

struct PinCheck {
  std::string where;
  std::string state;
  std::string pin;
  double direct = 0;
  double table = 0;
  double ratio = 0;
};

struct CandidateLibrary {
  std::string path;
  liberty::Group library;
};

// Y at every frequency of the band, and C and ESR at its centre
inline constexpr double playback_bound = 0.05;

// the rail table's RC of one arc at one unseen voltage, played back, against the fresh extraction's states
struct PlaybackCheck {
  std::string mode;
  std::string arc;
  double vdd = 0;
  double admittance_error = 0;
  double admittance_frequency = 0;
  double decap_table = 0;
  double decap_direct = 0;
  double esr_table = 0;
  double esr_direct = 0;
  // the worst of the three errors over the bound
  double ratio = 0;
};

// a delay of the table at one point against a direct run there
struct TimingCheck {
  std::string corner;
  std::string arc;
  std::string table;
  std::string where;
  double transition = 0;
  double load = 0;
  double written = 0;
  double direct = 0;
  double ratio = 0;
};

// one state that turns a three-state output off: the charge over swing of a rising and of a falling step
struct StepCapacitance {
  std::string state;
  double rise = 0;
  double fall = 0;
};

// a three-state output's written capacitance in one file against the mean of its steps' figures
struct ThreeStateCheck {
  std::string corner;
  std::string pin;
  double written = 0;
  double transient = 0;
  // relative to the transient figure, and its magnitude over the bound
  double error = 0;
  double ratio = 0;
  std::vector<StepCapacitance> states;
};

// the supply energy of one output rise against C_load V^2 and the written energy there
struct HandEnergy {
  std::string corner;
  std::string arc;
  double transition = 0;
  double own_capacitance = 0;
  double load = 0;
  // from every supply over the window, less the operating point's power over it
  double supply = 0;
  double load_energy = 0;
  double written = 0;
  // (supply - load_energy - written) / supply, and the sources' charges' sum over the largest
  double error = 0;
  double imbalance = 0;
  // the worse of the two over its bound
  double ratio = 0;
};

struct DirectResult {
  std::string cell;
  std::vector<std::pair<std::string, std::vector<double>>> unseen_voltages;
  std::vector<PinCheck> unseen;
  std::vector<PinCheck> liberty;
  std::vector<std::string> unseen_failures;
  std::vector<std::string> liberty_failures;
  std::vector<std::string> always_on_failures;
  std::vector<PlaybackCheck> playback;
  std::vector<std::string> playback_failures;
  std::vector<TimingCheck> disable;
  std::vector<std::string> disable_failures;
  std::vector<ThreeStateCheck> three_state;
  std::vector<std::string> three_state_failures;
  std::vector<TimingCheck> energy;
  std::vector<HandEnergy> hand_energy;
  std::vector<std::string> energy_failures;
  bool always_on = false;
  int simulated = 0;
};

struct BenchSetup {
  std::string netlist;
  std::string models;
  std::string section;
  std::string deck;
};

// the rail table and each candidate Liberty file against fresh runs that no fit used
DirectResult direct_checks(const cell::Cell& cell, const RailTable& rail, const std::vector<CandidateLibrary>& libraries,
                           const BenchSetup& setup);

// the check with the largest ratio, where a ratio that is not a number is the worst of all
template <typename Check>
const Check* worst_of(const std::vector<Check>& checks) {
  const Check* found = nullptr;
  for (const auto& check : checks)
    if (!found || std::isnan(check.ratio) || (!std::isnan(found->ratio) && check.ratio > found->ratio)) found = &check;
  return found;
}

const PinCheck* worst(const std::vector<PinCheck>& checks);

nlohmann::json to_json(const DirectResult& result);
DirectResult direct_from_json(const nlohmann::json& entry);

// the always-on limit on the primary rail's current with that rail off
inline constexpr double off_rail_limit = 1e-12;

}
