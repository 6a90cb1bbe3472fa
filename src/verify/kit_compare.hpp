#pragma once

#include "liberty/liberty.hpp"
#include "verify/railread.hpp"

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace urrail::verify {

inline const std::string nwell_tag = "n-well";
inline const std::string channel_tag = "channel";

// a state whose summed supply current lies under the gmin line's 10 fA floor carries no current to tag
inline const std::string floor_tag = "floor";
inline constexpr double floor_current = 10e-15;

struct StateError {
  std::string when;
  // watts
  double ours = 0;
  double kit = 0;
  double percent = 0;
  // empty where no split was read
  std::string mechanism;
  double well_share = 0;
};

struct CellComparison {
  std::string cell;
  std::vector<StateError> states;
  double median = 0;
  std::map<std::string, double> mechanism_median;
  std::string failure;
};

struct Comparison {
  std::string corner;
  std::vector<CellComparison> cells;
  double library = 0;
  double pooled = 0;
  // the median of the cells' medians of each tag, each cell with states of that tag once
  std::map<std::string, double> mechanism_library;
  std::map<std::string, double> mechanism_pooled;
  std::string failure;
};

struct SupplySplit {
  double supply = 0;
  double well = 0;
};

// n-well when the wells carry more than half of the summed supply current, channel otherwise
std::string mechanism(double well, double supply);

// each state's current summed over every leakage_power group's pins, and the share of the wells folded in,
// at the one point of a comparison corner's rail table
std::map<std::string, SupplySplit> supply_split(const RailTable& table);

// leakage_power groups summed over related_pg_pin, by when, in the file's leakage_power_unit
std::map<std::string, double> leakage_by_state(const liberty::Group& cell);

// a cell's rail table at the compared corner; without one the states are not tagged
using SplitReader = std::function<RailTable(const std::string& cell)>;

CellComparison compare_cell(const liberty::Group& ours, const liberty::Group& kit, const std::string& cell,
                            const SplitReader& split = {});

// every cell counts once in the library figure, and the pooled median is over every state
Comparison compare_library(const liberty::Group& ours, const liberty::Group& kit, const std::vector<std::string>& cells,
                           const std::string& corner, const SplitReader& split = {});

std::string comparison_report(const std::vector<Comparison>& comparisons, const std::string& gated_corner,
                              double gate_percent, const std::string& provenance, const std::string& note);

}
