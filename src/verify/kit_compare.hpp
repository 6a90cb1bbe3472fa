#pragma once

#include "liberty/liberty.hpp"

#include <map>
#include <string>
#include <vector>

namespace urrail::verify {

struct StateError {
  std::string when;
  double ours = 0;
  double kit = 0;
  double percent = 0;
};

struct CellComparison {
  std::string cell;
  std::vector<StateError> states;
  double median = 0;
  std::string failure;
};

struct Comparison {
  std::string corner;
  std::vector<CellComparison> cells;
  double library = 0;
  double pooled = 0;
  std::string failure;
};

// leakage_power groups summed over related_pg_pin, by when
std::map<std::string, double> leakage_by_state(const liberty::Group& cell);

CellComparison compare_cell(const liberty::Group& ours, const liberty::Group& kit, const std::string& cell);

// every cell counts once in the library figure, and the pooled median is over every state
Comparison compare_library(const liberty::Group& ours, const liberty::Group& kit, const std::vector<std::string>& cells,
                           const std::string& corner);

std::string comparison_report(const std::vector<Comparison>& comparisons, const std::string& gated_corner,
                              double gate_percent, const std::string& provenance, const std::string& note);

}
