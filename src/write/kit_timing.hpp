#pragma once

#include "liberty/liberty.hpp"

#include <map>
#include <string>
#include <vector>

namespace urrail::write {

// signoff's bound on the median error of a cell's delays and transitions against the kit's tables, from
// netlists with parasitics
inline constexpr double kit_timing_bound = 0.10;

struct KitTiming {
  std::string cell;
  double median = 0;
  size_t entries = 0;
  // by table: cell_rise, cell_fall, rise_transition, fall_transition
  std::map<std::string, double> tables;
};

double median(std::vector<double> values);

// each cell's median relative error over the rows of signoff's models/reference.CORNER.csv
std::map<std::string, KitTiming> read_kit_timing(const std::string& path);

// where the kit indexes a three-state output's tables by the load with that output's own capacitance, in the
// library's capacitive unit
struct IndexOffset {
  std::string pin;
  double first_load = 0;
  double own = 0;
};

// the three-state outputs of the cell whose delay tables start at the pin's own capacitance or above
std::vector<IndexOffset> three_state_offsets(const liberty::Group& kit, const std::string& cell);

}
