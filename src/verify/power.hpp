#pragma once

#include "cell/cell.hpp"
#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "verify/paths.hpp"

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace urrail::verify {

struct PowerError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// the largest miss of OpenSTA's internal and switching energy over a period, as a fraction of ngspice's energy
inline constexpr double power_bound = 0.10;

// one [[design]] table of the cases, in seconds and farads: the input toggles once each way in a period, and each
// output port has its load
struct PowerCase {
  std::string name;
  std::string netlist;
  std::string input;
  double transition = 0;
  double period = 0;
  std::map<std::string, double> loads;
};

std::vector<PowerCase> read_power_cases(const std::string& path);

// each net's level with the input low, then with it high, from the cells' functions under the ties; a design with
// another input port, a sequential cell, or a net that no cell drives or that keeps its level fails
std::pair<std::map<std::string, bool>, std::map<std::string, bool>> design_levels(
    const Netlist& netlist, const std::string& input, const std::map<std::string, cell::Cell>& cells);

// the energy that a supply at the voltage gives over the period from start: its current integrated by the
// trapezoidal rule, less its current at the last sample before start held over the period
double supply_energy(const std::vector<double>& time, const std::vector<double>& current, double voltage,
                     double start, double period);

// OpenSTA's power in watts, and the units it took the script's figures in
struct StaPower {
  double time_unit = 0;
  double capacitance_unit = 0;
  double internal = 0;
  double switching = 0;
  double leakage = 0;
  double total = 0;
};

// the script's output: its time and capacitance units, then report_power's table, of which the Total row is kept;
// any other line, or a Total row that is missing or does not add up, is an error naming it
StaPower parse_power_report(const std::string& text, const std::string& source);

// one design at one corner, in joules over the period
struct PowerRun {
  std::string design;
  std::string corner;
  double period = 0;
  double spice_energy = 0;
  double internal = 0;
  double switching = 0;
  std::string failure;

  // OpenSTA's internal and switching energy less ngspice's, over ngspice's; not a number where the run failed
  double error() const;
  // the error's size, infinite where the run failed
  double miss() const;
  bool pass() const;
};

// the run with the larger miss, a failed run above every other
const PowerRun& worse(const PowerRun& a, const PowerRun& b);

std::string power_key();

struct PowerOptions {
  std::string pending = "signoff/pending";
  std::string provenance;
  std::string cases = "tests/cases/power/power.toml";
  std::string script = "src/verify/power.tcl";
  std::string deck = "decks/power_tran.sp";
  // the build's released libraries, reports and runs folders when empty
  std::string libraries;
  std::string report;
  std::string verdict;
  std::string runs;
  // every corner of the ladder when empty
  std::vector<std::string> corners;
};

std::string power_report_text(const std::vector<PowerRun>& runs, const std::vector<PowerCase>& cases,
                              const std::vector<std::string>& refused, const PowerOptions& options,
                              const std::string& libraries, const std::string& runs_folder);

int run_power(const cell::Settings& settings, const cell::Kit& kit, const PowerOptions& options);

}
