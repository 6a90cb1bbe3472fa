#pragma once

#include "cell/cell.hpp"
#include "liberty/liberty.hpp"
#include "verify/direct.hpp"

#include <string>
#include <vector>

namespace urrail::verify {

inline constexpr double timing_relative = 0.05;
inline constexpr double timing_floor = 2e-12;

// the error over 5% of the direct value or 2 ps, whichever is larger; a value that is not a number is past any bound
double timing_ratio(double written, double direct);

const TimingCheck* worst(const std::vector<TimingCheck>& checks);

// a table in seconds on indices in seconds and farads
struct TimingTable {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<std::vector<double>> values;
};

TimingTable read_table(const liberty::Group& table, double time_scale, double capacitance_scale,
                       const std::string& where);
// the same with values in a unit of their own, and a table on index_1 alone where one_axis is set
TimingTable read_table(const liberty::Group& table, double time_scale, double capacitance_scale, double value_scale,
                       bool one_axis, const std::string& where);

// each three-state disable arc of the cell in each candidate file, at the middle grid point and the centre of the
// grid cell below it, against direct runs of the arc bench's own definition on the fresh extraction
void disable_checks(const cell::Cell& cell, const std::vector<CandidateLibrary>& libraries, const BenchSetup& setup,
                    std::vector<TimingCheck>& checks, std::vector<std::string>& failures);

}
