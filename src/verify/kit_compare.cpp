#include "verify/kit_compare.hpp"

#include "fit/stats.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>

namespace urrail::verify {

namespace {

std::string percent(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.1f%%", value);
  return buffer;
}

}

std::map<std::string, double> leakage_by_state(const liberty::Group& cell) {
  std::map<std::string, double> sums;
  std::string name = cell.names.empty() ? "?" : cell.names[0];
  for (const liberty::Group* group : cell.children("leakage_power")) {
    auto when = group->simple("when");
    auto value = group->simple("value");
    if (!when || !value) throw std::runtime_error(name + ": leakage_power without when or value");
    sums[*when] += liberty::number(*value, name + " leakage_power " + *when);
  }
  return sums;
}

CellComparison compare_cell(const liberty::Group& ours, const liberty::Group& kit, const std::string& cell) {
  CellComparison result;
  result.cell = cell;
  try {
    const liberty::Group* our_cell = ours.child("cell", cell);
    const liberty::Group* kit_cell = kit.child("cell", cell);
    if (!our_cell) throw std::runtime_error("our library has no cell " + cell);
    if (!kit_cell) throw std::runtime_error("the kit's library has no cell " + cell);
    auto our_states = leakage_by_state(*our_cell);
    auto kit_states = leakage_by_state(*kit_cell);
    for (const auto& [when, value] : our_states)
      if (!kit_states.count(when)) throw std::runtime_error("the kit has no state " + when + " of " + cell);
    for (const auto& [when, kit_value] : kit_states) {
      auto found = our_states.find(when);
      if (found == our_states.end()) throw std::runtime_error("our library has no state " + when + " of " + cell);
      if (kit_value <= 0) throw std::runtime_error("the kit's state " + when + " of " + cell + " is not positive");
      result.states.push_back({when, found->second, kit_value, 100.0 * std::fabs(found->second - kit_value) / kit_value});
    }
    std::vector<double> errors;
    for (const auto& state : result.states) errors.push_back(state.percent);
    result.median = fit::median(errors);
  } catch (const std::exception& error) {
    result.failure = error.what();
  }
  return result;
}

Comparison compare_library(const liberty::Group& ours, const liberty::Group& kit, const std::vector<std::string>& cells,
                           const std::string& corner) {
  Comparison comparison;
  comparison.corner = corner;
  std::vector<double> medians, pooled;
  for (const auto& cell : cells) {
    comparison.cells.push_back(compare_cell(ours, kit, cell));
    const CellComparison& result = comparison.cells.back();
    if (!result.failure.empty()) {
      comparison.failure = result.failure;
      continue;
    }
    medians.push_back(result.median);
    for (const auto& state : result.states) pooled.push_back(state.percent);
  }
  if (comparison.failure.empty() && !medians.empty()) {
    comparison.library = fit::median(medians);
    comparison.pooled = fit::median(pooled);
  } else if (comparison.failure.empty()) {
    comparison.failure = "no cell to compare";
  }
  return comparison;
}

std::string comparison_report(const std::vector<Comparison>& comparisons, const std::string& gated_corner,
                              double gate_percent, const std::string& provenance, const std::string& note) {
  std::ostringstream out;
  out << "Written by `" << provenance << "`.\n\n";
  out << "# Leakage against the kit's tables\n\n";
  out << "Each state's leakage is the sum of our `leakage_power` groups "
      << "over every pg_pin, against the kit's single value for that `when`. The relative error is "
      << "|ours - kit| / kit.\n\n";
  if (!note.empty()) out << note << "\n\n";
  for (const auto& comparison : comparisons) {
    bool gated = comparison.corner == gated_corner;
    out << "## " << comparison.corner << (gated ? "" : " (reported, not gated)") << "\n\n";
    if (gated) out << "Gate G is " << percent(gate_percent) << " on each cell's median and on the library figure.\n\n";
    out << "| cell | states | median error | least | greatest |" << (gated ? " gate |" : "") << "\n";
    out << "|---|---|---|---|---|" << (gated ? "---|" : "") << "\n";
    std::vector<double> all;
    for (const auto& cell : comparison.cells) {
      if (!cell.failure.empty()) {
        out << "| " << cell.cell << " | failed: " << cell.failure << " | | | |" << (gated ? " miss |" : "") << "\n";
        continue;
      }
      double least = 1e300, greatest = 0;
      for (const auto& state : cell.states) {
        least = std::min(least, state.percent);
        greatest = std::max(greatest, state.percent);
        all.push_back(state.percent);
      }
      out << "| " << cell.cell << " | " << cell.states.size() << " | " << percent(cell.median) << " | "
          << percent(least) << " | " << percent(greatest) << " |"
          << (gated ? (cell.median <= gate_percent ? " pass |" : " miss |") : "") << "\n";
    }
    out << "\n";
    if (comparison.failure.empty()) {
      out << "Library figure (median of the cells' medians, each cell once): " << percent(comparison.library);
      if (gated) out << (comparison.library <= gate_percent ? ", pass" : ", miss");
      out << ". Median pooled over every state: " << percent(comparison.pooled) << ".\n\n";
    } else {
      out << "Library figure not computed: " << comparison.failure << ".\n\n";
    }

    out << "Error histogram, states per bin:\n\n";
    out << "| bin |";
    for (const auto& cell : comparison.cells) out << " " << cell.cell.substr(cell.cell.rfind("__") + 2) << " |";
    out << " library |\n|---|";
    for (size_t i = 0; i <= comparison.cells.size(); ++i) out << "---|";
    out << "\n";
    auto library_bins = fit::histogram(all);
    std::vector<std::vector<fit::Bin>> cell_bins;
    for (const auto& cell : comparison.cells) {
      std::vector<double> errors;
      for (const auto& state : cell.states) errors.push_back(state.percent);
      cell_bins.push_back(fit::histogram(errors));
    }
    for (size_t bin = 0; bin < library_bins.size(); ++bin) {
      const auto& range = library_bins[bin];
      out << "| " << range.low << "% to " << (std::isinf(range.high) ? std::string("up") : std::to_string(int(range.high)) + "%")
          << " |";
      for (const auto& bins : cell_bins) out << " " << bins[bin].count << " |";
      out << " " << range.count << " |\n";
    }
    out << "\n";
  }
  return out.str();
}

}
