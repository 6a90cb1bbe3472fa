#include "verify/kit_compare.hpp"

#include "fit/stats.hpp"

#include <algorithm>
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

std::string picowatts(double watts) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.4g", watts * 1e12);
  return buffer;
}

std::string ratio(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.3g", value);
  return buffer;
}

std::string row(const std::vector<std::string>& cells) {
  std::string text = "|";
  for (const auto& cell : cells) text += " " + cell + " |";
  return text + "\n";
}

std::string rule(size_t columns) {
  std::string text = "|";
  for (size_t i = 0; i < columns; ++i) text += "---|";
  return text + "\n";
}

std::string table_head(const std::vector<std::string>& columns) { return row(columns) + rule(columns.size()); }

std::string short_name(const std::string& cell) {
  size_t at = cell.rfind("__");
  return at == std::string::npos ? cell : cell.substr(at + 2);
}

double leakage_scale(const liberty::Group& library, const std::string& which) {
  auto unit = library.simple("leakage_power_unit");
  if (!unit) throw std::runtime_error(which + " library has no leakage_power_unit");
  return liberty::unit_scale(*unit, 'W');
}

const StateError* find_state(const std::vector<Comparison>& comparisons, size_t index, const std::string& cell,
                             const std::string& when) {
  for (const auto& result : comparisons[index].cells)
    if (result.cell == cell && result.failure.empty())
      for (const auto& state : result.states)
        if (state.when == when) return &state;
  return nullptr;
}

}

std::string mechanism(double well, double supply) {
  if (std::isfinite(well) && std::isfinite(supply) && std::fabs(supply) < floor_current) return floor_tag;
  if (!std::isfinite(well) || !std::isfinite(supply) || !(supply > 0))
    throw std::runtime_error("a summed supply current of " + liberty::format_number(supply) + " A with " +
                             liberty::format_number(well) + " A in the wells has no mechanism");
  return well > 0.5 * supply ? nwell_tag : channel_tag;
}

std::map<std::string, SupplySplit> supply_split(const RailTable& table) {
  const RailMode* powered = table.mode("powered");
  if (!powered) throw RailError("rail table of " + table.cell + " has no powered mode");
  if (powered->knots.size() != 1)
    throw RailError("rail table of " + table.cell + " is not one compared point: it has " +
                    std::to_string(powered->knots.size()) + " knots");
  std::map<std::string, SupplySplit> splits;
  for (const auto& [when, pins] : powered->leakage) {
    SupplySplit split;
    for (const auto& group : table.groups)
      for (size_t i = 0; i < group.pins.size(); ++i) {
        auto found = pins.find(group.pins[i]);
        if (found == pins.end()) throw RailError("rail table of " + table.cell + " has no pin " + group.pins[i]);
        split.supply += found->second.front();
        if (i > 0) split.well += found->second.front();
      }
    splits[when] = split;
  }
  return splits;
}

std::map<std::string, double> leakage_by_state(const liberty::Group& cell) {
  std::map<std::string, double> sums;
  std::string name = cell.names.empty() ? "?" : cell.names[0];
  auto groups = cell.children("leakage_power");
  size_t without_when = 0;
  for (const liberty::Group* group : groups) {
    // a group without when is the one state of a cell without inputs
    std::string when = group->simple("when").value_or("");
    auto value = group->simple("value");
    if (!value) throw std::runtime_error(name + ": leakage_power without value");
    if (when.empty()) ++without_when;
    sums[when] += liberty::number(*value, name + " leakage_power " + when);
  }
  if (without_when > 0 && without_when < groups.size())
    throw std::runtime_error(name + ": leakage_power groups with and without when");

  // a cell without groups gives its one state's leakage as cell_leakage_power alone
  if (groups.empty())
    if (auto total = cell.simple("cell_leakage_power")) sums[""] = liberty::number(*total, name + " cell_leakage_power");
  return sums;
}

CellComparison compare_cell(const liberty::Group& ours, const liberty::Group& kit, const std::string& cell,
                            const SplitReader& split) {
  CellComparison result;
  result.cell = cell;
  try {
    double our_scale = leakage_scale(ours, "our");
    double kit_scale = leakage_scale(kit, "the kit's");
    const liberty::Group* our_cell = ours.child("cell", cell);
    const liberty::Group* kit_cell = kit.child("cell", cell);
    if (!our_cell) throw std::runtime_error("our library has no cell " + cell);
    if (!kit_cell) throw std::runtime_error("the kit's library has no cell " + cell);
    auto our_states = leakage_by_state(*our_cell);
    auto kit_states = leakage_by_state(*kit_cell);
    for (const auto& [when, value] : our_states)
      if (!kit_states.count(when)) throw std::runtime_error("the kit has no state " + when + " of " + cell);

    std::map<std::string, SupplySplit> splits;
    if (split) {
      RailTable table = split(cell);
      if (table.cell != cell) throw std::runtime_error("the rail table for " + cell + " names " + table.cell);
      splits = supply_split(table);
    }

    for (const auto& [when, kit_value] : kit_states) {
      auto found = our_states.find(when);
      if (found == our_states.end()) throw std::runtime_error("our library has no state " + when + " of " + cell);
      if (kit_value <= 0) throw std::runtime_error("the kit's state " + when + " of " + cell + " is not positive");
      StateError state{when, found->second * our_scale, kit_value * kit_scale, 0, "", 0};
      state.percent = 100.0 * std::fabs(state.ours - state.kit) / state.kit;
      if (split) {
        auto share = splits.find(when);
        if (share == splits.end()) throw std::runtime_error("the rail table of " + cell + " has no state " + when);
        state.mechanism = mechanism(share->second.well, share->second.supply);
        state.well_share = share->second.well / share->second.supply;
      }
      result.states.push_back(state);
    }

    std::vector<double> errors;
    std::map<std::string, std::vector<double>> tagged;
    for (const auto& state : result.states) {
      errors.push_back(state.percent);
      if (!state.mechanism.empty()) tagged[state.mechanism].push_back(state.percent);
    }
    result.median = fit::median(errors);
    for (const auto& [tag, values] : tagged) result.mechanism_median[tag] = fit::median(values);
  } catch (const std::exception& error) {
    result.failure = error.what();
  }
  return result;
}

Comparison compare_library(const liberty::Group& ours, const liberty::Group& kit, const std::vector<std::string>& cells,
                           const std::string& corner, const SplitReader& split) {
  Comparison comparison;
  comparison.corner = corner;
  std::vector<double> medians, pooled;
  std::map<std::string, std::vector<double>> tag_medians, tag_pooled;
  for (const auto& cell : cells) {
    comparison.cells.push_back(compare_cell(ours, kit, cell, split));
    const CellComparison& result = comparison.cells.back();
    if (!result.failure.empty()) {
      comparison.failure = result.failure;
      continue;
    }
    medians.push_back(result.median);
    for (const auto& state : result.states) {
      pooled.push_back(state.percent);
      if (!state.mechanism.empty()) tag_pooled[state.mechanism].push_back(state.percent);
    }
    for (const auto& [tag, median] : result.mechanism_median) tag_medians[tag].push_back(median);
  }
  if (comparison.failure.empty() && !medians.empty()) {
    comparison.library = fit::median(medians);
    comparison.pooled = fit::median(pooled);
    for (const auto& [tag, values] : tag_medians) comparison.mechanism_library[tag] = fit::median(values);
    for (const auto& [tag, values] : tag_pooled) comparison.mechanism_pooled[tag] = fit::median(values);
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
  out << "Each state's leakage is the sum of our `leakage_power` groups over every power pin, against the kit's "
      << "single value for that `when`. The relative error is |ours - kit| / kit. A state is tagged " << nwell_tag
      << " when the wells folded into the power pins' groups carry more than half of its summed supply current, "
      << "as the rail table of the compared corner gives it, " << floor_tag << " when that current lies under "
      << liberty::format_number(floor_current) << " A, the floor of the gmin line, and " << channel_tag
      << " otherwise.\n\n";
  if (!note.empty()) out << note << "\n\n";
  const std::vector<std::string> tags = {nwell_tag, channel_tag, floor_tag};

  for (const auto& comparison : comparisons) {
    bool gated = comparison.corner == gated_corner;
    out << "## " << comparison.corner << (gated ? "" : " (reported, not gated)") << "\n\n";
    if (gated)
      out << "Gate G is " << percent(gate_percent) << " on each cell's median. A cell past it is left out of every "
          << "released file and listed by name with its error. The library and pooled figures are reported, not gated.\n\n";

    std::vector<std::string> columns = {"cell", "states", "median error", "least", "greatest"};
    for (const auto& tag : tags) {
      columns.push_back(tag + " states");
      columns.push_back(tag + " median");
    }
    if (gated) columns.push_back("gate");
    out << table_head(columns);
    std::vector<double> all;
    for (const auto& cell : comparison.cells) {
      std::vector<std::string> cells = {cell.cell};
      if (!cell.failure.empty()) {
        cells.push_back("failed: " + cell.failure);
        while (cells.size() < columns.size()) cells.push_back(gated && cells.size() + 1 == columns.size() ? "miss" : "");
        out << row(cells);
        continue;
      }
      double least = 1e300, greatest = 0;
      std::map<std::string, int> counts;
      for (const auto& state : cell.states) {
        least = std::min(least, state.percent);
        greatest = std::max(greatest, state.percent);
        all.push_back(state.percent);
        if (!state.mechanism.empty()) ++counts[state.mechanism];
      }
      cells.insert(cells.end(), {std::to_string(cell.states.size()), percent(cell.median), percent(least),
                                 percent(greatest)});
      for (const auto& tag : tags) {
        auto median = cell.mechanism_median.find(tag);
        cells.push_back(std::to_string(counts[tag]));
        cells.push_back(median == cell.mechanism_median.end() ? "none" : percent(median->second));
      }
      if (gated) cells.push_back(cell.median <= gate_percent ? "pass" : "miss");
      out << row(cells);
    }
    out << "\n";
    if (comparison.failure.empty()) {
      out << "Library figure (median of the cells' medians, each cell once, released or not): "
          << percent(comparison.library) << ". Median pooled over every state: " << percent(comparison.pooled) << ".\n\n";
      out << "By mechanism, the median of the cells' medians, each cell with states of that tag once, and the "
          << "median pooled over the states of that tag:\n\n";
      out << table_head({"mechanism", "cells", "library figure", "states", "pooled"});
      for (const auto& tag : tags) {
        int cells = 0, states = 0;
        for (const auto& cell : comparison.cells) {
          if (cell.mechanism_median.count(tag)) ++cells;
          for (const auto& state : cell.states) states += state.mechanism == tag;
        }
        auto library = comparison.mechanism_library.find(tag);
        auto pooled = comparison.mechanism_pooled.find(tag);
        out << row({tag, std::to_string(cells),
                    library == comparison.mechanism_library.end() ? "none" : percent(library->second),
                    std::to_string(states), pooled == comparison.mechanism_pooled.end() ? "none" : percent(pooled->second)});
      }
      out << "\n";
    } else {
      out << "Library figure not computed: " << comparison.failure << ".\n\n";
    }

    out << "Error histogram, states per bin:\n\n";
    std::vector<std::string> bin_columns = {"bin"};
    for (const auto& cell : comparison.cells) bin_columns.push_back(short_name(cell.cell));
    bin_columns.push_back("library");
    out << table_head(bin_columns);
    auto library_bins = fit::histogram(all);
    std::vector<std::vector<fit::Bin>> cell_bins;
    for (const auto& cell : comparison.cells) {
      std::vector<double> errors;
      for (const auto& state : cell.states) errors.push_back(state.percent);
      cell_bins.push_back(fit::histogram(errors));
    }
    for (size_t bin = 0; bin < library_bins.size(); ++bin) {
      const auto& range = library_bins[bin];
      std::vector<std::string> cells = {std::to_string(int(range.low)) + "% to " +
                                        (std::isinf(range.high) ? std::string("up")
                                                                : std::to_string(int(range.high)) + "%")};
      for (const auto& bins : cell_bins) cells.push_back(std::to_string(bins[bin].count));
      cells.push_back(std::to_string(range.count));
      out << row(cells);
    }
    out << "\n";
  }

  // every state at every corner, and its growth from the gated corner
  size_t base = comparisons.size();
  for (size_t i = 0; i < comparisons.size(); ++i)
    if (comparisons[i].corner == gated_corner) base = i;
  if (base == comparisons.size()) return out.str();
  out << "## States\n\n";
  out << "Leakage in pW, summed over the groups. Each ratio is a state's value at the named corner over its value "
      << "at " << gated_corner << ", ours beside the kit's.\n\n";
  std::vector<std::string> columns = {"cell", "state"};
  for (const auto& comparison : comparisons)
    for (const char* what : {"mechanism", "ours", "kit", "error"}) columns.push_back(std::string(what) + " " + comparison.corner);
  for (size_t i = 0; i < comparisons.size(); ++i)
    if (i != base)
      for (const char* whose : {"ours", "kit"})
        columns.push_back(std::string(whose) + " " + comparisons[i].corner + " / " + gated_corner);
  out << table_head(columns);
  for (const auto& cell : comparisons[base].cells)
    for (const auto& state : cell.states) {
      std::vector<std::string> cells = {short_name(cell.cell), state.when.empty() ? "-" : state.when};
      for (size_t i = 0; i < comparisons.size(); ++i) {
        const StateError* found = find_state(comparisons, i, cell.cell, state.when);
        if (!found) {
          cells.insert(cells.end(), {"none", "none", "none", "none"});
          continue;
        }
        cells.insert(cells.end(), {found->mechanism.empty() ? "none" : found->mechanism, picowatts(found->ours),
                                   picowatts(found->kit), percent(found->percent)});
      }
      for (size_t i = 0; i < comparisons.size(); ++i) {
        if (i == base) continue;
        const StateError* found = find_state(comparisons, i, cell.cell, state.when);
        if (!found) {
          cells.insert(cells.end(), {"none", "none"});
          continue;
        }
        cells.push_back(ratio(found->ours / state.ours));
        cells.push_back(ratio(found->kit / state.kit));
      }
      out << row(cells);
    }
  out << "\n";

  // the states grouped by their mechanism at the gated corner, at every corner
  out << "By the mechanism at " << gated_corner << ":\n\n";
  std::vector<std::string> summary = {"mechanism at " + gated_corner, "states"};
  for (const auto& comparison : comparisons) summary.push_back("median error " + comparison.corner);
  for (size_t i = 0; i < comparisons.size(); ++i)
    if (i != base)
      for (const char* whose : {"ours", "kit"})
        summary.push_back(std::string(whose) + " " + comparisons[i].corner + " / " + gated_corner + ", least to greatest");
  out << table_head(summary);
  for (const auto& tag : tags) {
    std::vector<const StateError*> members;
    std::vector<std::string> owners;
    for (const auto& cell : comparisons[base].cells)
      for (const auto& state : cell.states)
        if (state.mechanism == tag) {
          members.push_back(&state);
          owners.push_back(cell.cell);
        }
    std::vector<std::string> cells = {tag, std::to_string(members.size())};
    for (size_t i = 0; i < comparisons.size(); ++i) {
      std::vector<double> errors;
      for (size_t m = 0; m < members.size(); ++m)
        if (const StateError* found = find_state(comparisons, i, owners[m], members[m]->when))
          errors.push_back(found->percent);
      cells.push_back(errors.size() == members.size() && !errors.empty() ? percent(fit::median(errors)) : "none");
    }
    for (size_t i = 0; i < comparisons.size(); ++i) {
      if (i == base) continue;
      std::vector<double> ours, kit;
      for (size_t m = 0; m < members.size(); ++m)
        if (const StateError* found = find_state(comparisons, i, owners[m], members[m]->when)) {
          ours.push_back(found->ours / members[m]->ours);
          kit.push_back(found->kit / members[m]->kit);
        }
      for (const auto* values : {&ours, &kit}) {
        if (values->size() != members.size() || values->empty()) {
          cells.push_back("none");
          continue;
        }
        auto [least, greatest] = std::minmax_element(values->begin(), values->end());
        cells.push_back(ratio(*least) + " to " + ratio(*greatest));
      }
    }
    out << row(cells);
  }
  out << "\n";
  return out.str();
}

}
