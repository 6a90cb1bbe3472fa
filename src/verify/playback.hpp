#pragma once

#include "cell/cell.hpp"
#include "measure/rail.hpp"
#include "verify/direct.hpp"
#include "verify/railread.hpp"

#include <complex>
#include <string>
#include <vector>

namespace urrail::verify {

// the worst relative error of a played-back sweep against the reference, and its frequency
std::pair<double, double> worst_admittance_error(const std::vector<double>& frequencies,
                                                 const std::vector<std::complex<double>>& played,
                                                 const std::vector<std::complex<double>>& reference);

// one check from the table's values at vdd, the played-back sweep and the fresh extraction's mean
PlaybackCheck judge_playback(const std::string& mode, const std::string& arc, double vdd, double decap, double esr,
                             const std::vector<std::complex<double>>& played, const measure::RailArc& reference);

// the deck that plays one arc's RC back
std::string playback_deck(const std::string& template_text, const std::string& source, const std::string& cell,
                          const std::string& mode, const std::string& arc, double temperature, double vdd,
                          double conductance, double resistance, double capacitance,
                          const measure::RailLimits& limits);

// every pg arc of every mode of the table at each unseen voltage
void playback_checks(const cell::Cell& cell, const RailTable& rail, const BenchSetup& setup,
                     const std::string& playback_template, DirectResult& result);

const PlaybackCheck* worst(const std::vector<PlaybackCheck>& checks);

}
