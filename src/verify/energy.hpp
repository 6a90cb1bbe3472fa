#pragma once

#include "cell/cell.hpp"
#include "measure/arcs.hpp"
#include "verify/direct.hpp"

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace urrail::verify {

// a written energy against a direct transient: within 5% of the transient's figure or 1 fJ
inline constexpr double energy_relative = 0.05;
inline constexpr double energy_floor = 1e-15;

// the hand calculation: an output rise into ten times the output's own capacitance, whose supply energy must come
// within 5% of C_load V^2 plus the written internal energy, with every source's charge balanced within 1%
inline constexpr double hand_load_factor = 10;
inline constexpr double hand_bound = 0.05;
inline constexpr double hand_balance = 0.01;

// the error over 5% of the direct value or 1 fJ, whichever is larger; a value that is not a number is past any bound
double energy_ratio(double written, double direct);

// one run's internal energy in each power pin's group, from the transient's own samples: each supply's level times
// its current, integrated from start to end by the trapezoidal rule, less its power at the last sample before start
// over the window, and less C_load V^2 in the group of the output's power pin where the output rises
std::map<std::string, double> own_energy(const cell::Cell& cell, const cell::TimingArc& arc,
                                         const cell::ArcEdge& edge, const measure::Transient& transient, double start,
                                         double end, double vdd, double load);

// every source's charge over the window from the transient's samples, and their sum over the largest
double charge_imbalance(const measure::Transient& transient, double start, double end);

HandEnergy judge_hand(HandEnergy hand);

// one edge's internal energy in each power pin's group at a point, from a direct transient
using EnergyMeasure = std::function<std::map<std::string, double>(
    const measure::Thresholds& thresholds, const cell::TimingArc& arc, const cell::ArcEdge& edge, double temperature,
    double vdd, double transition, double load)>;

// each internal_power group of the cell in each candidate file that times it, at the centre of its middle grid cell,
// against the mean over the group's edges of the measured energies; a timed cell's arc, or input with edges that
// move no output, without its group on every power pin fails, as does a table that cannot be read
void judge_energy(const cell::Cell& cell, const std::vector<CandidateLibrary>& libraries,
                  const EnergyMeasure& measure_edge, std::vector<TimingCheck>& checks,
                  std::vector<std::string>& failures);

// judge_energy on direct transients of the fresh extraction, integrated by own_energy, and in the middle file of the
// ladder the hand calculation on the first combinational arc's first output rise
void energy_checks(const cell::Cell& cell, const std::vector<CandidateLibrary>& libraries, const BenchSetup& setup,
                   std::vector<TimingCheck>& checks, std::vector<HandEnergy>& hand, std::vector<std::string>& failures);

}
