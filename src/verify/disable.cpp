#include "verify/disable.hpp"

#include "measure/arcs.hpp"

#include <cmath>
#include <limits>
#include <sstream>

namespace urrail::verify {

namespace {

std::vector<double> numbers(const std::string& text, double scale, const std::string& where) {
  std::vector<double> out;
  std::istringstream items(text);
  for (std::string item; std::getline(items, item, ',');) {
    size_t first = item.find_first_not_of(" \t\\\n");
    size_t last = item.find_last_not_of(" \t\\\n");
    if (first == std::string::npos) throw std::runtime_error(where + ": an empty entry");
    out.push_back(liberty::number(item.substr(first, last - first + 1), where) * scale);
  }
  return out;
}

const liberty::Group* cell_of(const liberty::Group& library, const std::string& name) {
  for (const auto& group : library.groups)
    if (group.type == "cell" && !group.names.empty() && group.names[0] == name) return &group;
  return nullptr;
}

std::string text_of(const liberty::Group& group, const std::string& name) {
  return group.simple(name).value_or("");
}

}

double timing_ratio(double written, double direct) {
  double ratio = std::fabs(written - direct) / std::max(timing_relative * std::fabs(direct), timing_floor);
  return std::isfinite(ratio) ? ratio : std::numeric_limits<double>::infinity();
}

const TimingCheck* worst(const std::vector<TimingCheck>& checks) { return worst_of(checks); }

TimingTable read_table(const liberty::Group& table, double time_scale, double capacitance_scale,
                       const std::string& where) {
  return read_table(table, time_scale, capacitance_scale, time_scale, false, where);
}

TimingTable read_table(const liberty::Group& table, double time_scale, double capacitance_scale, double value_scale,
                       bool one_axis, const std::string& where) {
  TimingTable out;
  const liberty::Attribute* index_1 = table.attribute("index_1");
  const liberty::Attribute* index_2 = table.attribute("index_2");
  const liberty::Attribute* values = table.attribute("values");
  if (one_axis) {
    if (!index_1 || index_2 || !values || index_1->values.size() != 1 || values->values.size() != 1)
      throw std::runtime_error(where + ": a table on index_1 alone without index_1 and one row of values");
    out.index_1 = numbers(index_1->values[0].text, time_scale, where + " index_1");
    for (double value : numbers(values->values[0].text, value_scale, where + " values")) out.values.push_back({value});
    if (out.index_1.size() < 2 || out.values.size() != out.index_1.size())
      throw std::runtime_error(where + ": a table whose values do not match index_1");
    for (size_t i = 1; i < out.index_1.size(); ++i)
      if (!(out.index_1[i] > out.index_1[i - 1])) throw std::runtime_error(where + ": an index that does not rise");
    return out;
  }
  if (!index_1 || !index_2 || !values || index_1->values.size() != 1 || index_2->values.size() != 1)
    throw std::runtime_error(where + ": a table without index_1, index_2 and values");
  out.index_1 = numbers(index_1->values[0].text, time_scale, where + " index_1");
  out.index_2 = numbers(index_2->values[0].text, capacitance_scale, where + " index_2");
  for (const auto& row : values->values) out.values.push_back(numbers(row.text, value_scale, where + " values"));
  if (out.index_1.size() < 2 || out.index_2.size() < 2 || out.values.size() != out.index_1.size())
    throw std::runtime_error(where + ": a table whose rows do not match index_1");
  for (const auto& row : out.values)
    if (row.size() != out.index_2.size()) throw std::runtime_error(where + ": a row that does not match index_2");
  for (const auto* index : {&out.index_1, &out.index_2})
    for (size_t i = 1; i < index->size(); ++i)
      if (!((*index)[i] > (*index)[i - 1])) throw std::runtime_error(where + ": an index that does not rise");
  return out;
}

void disable_checks(const cell::Cell& cell, const std::vector<CandidateLibrary>& libraries, const BenchSetup& setup,
                    std::vector<TimingCheck>& checks, std::vector<std::string>& failures) {
  // one loaded circuit for every corner, each point given to it by alter
  measure::Simulator simulator;
  for (const auto& candidate : libraries) {
    const liberty::Group* group = cell_of(candidate.library, cell.name);
    if (!group) continue;
    std::string corner = candidate.library.children("operating_conditions").empty()
                             ? candidate.path
                             : candidate.library.children("operating_conditions").front()->names.at(0);
    try {
      std::vector<std::pair<const liberty::Group*, const liberty::Group*>> disables;
      for (const liberty::Group* pin : group->children("pin"))
        for (const liberty::Group* timing : pin->children("timing"))
          if (text_of(*timing, "timing_type") == "three_state_disable") disables.emplace_back(pin, timing);
      if (disables.empty()) continue;

      double time_scale = liberty::unit_scale(text_of(candidate.library, "time_unit"), 's');
      double capacitance_scale = liberty::capacitance_unit(candidate.library);
      measure::Thresholds thresholds = measure::thresholds(candidate.library);
      double temperature = liberty::number(text_of(candidate.library, "nom_temperature"), "nom_temperature");
      double vdd = liberty::number(text_of(candidate.library, "nom_voltage"), "nom_voltage");
      measure::ArcBench bench(cell, setup.netlist, setup.models, setup.section, setup.deck, thresholds, nullptr,
                              simulator);

      for (const auto& [pin, timing] : disables) {
        std::string output = pin->names.at(0);
        cell::TimingArc arc{output, text_of(*timing, "related_pin"), text_of(*timing, "timing_sense"),
                            "three_state_disable", text_of(*timing, "when")};
        std::string where = corner + " " + cell.name + " " + arc.label();

        auto edges = cell::arc_edges(cell, arc);
        for (bool rise : {true, false}) {
          std::string delay_type = rise ? "cell_rise" : "cell_fall";
          std::string transition_type = rise ? "rise_transition" : "fall_transition";
          const liberty::Group* delay_group = nullptr;
          const liberty::Group* transition_group = nullptr;
          for (const liberty::Group* child : timing->children(delay_type)) delay_group = child;
          for (const liberty::Group* child : timing->children(transition_type)) transition_group = child;
          bool has = false;
          for (const auto& edge : edges) has = has || edge.output_rise == rise;
          if (!delay_group && !transition_group && !has) continue;
          if (!delay_group || !transition_group)
            throw std::runtime_error(where + ": no " + delay_type + " or " + transition_type +
                                     " for an edge that the arc has");
          if (!has) throw std::runtime_error(where + ": a " + delay_type + " for an edge that the arc does not have");
          TimingTable delays = read_table(*delay_group, time_scale, capacitance_scale, where + " " + delay_type);
          TimingTable transitions =
              read_table(*transition_group, time_scale, capacitance_scale, where + " " + transition_type);
          if (transitions.index_1 != delays.index_1 || transitions.index_2 != delays.index_2)
            throw std::runtime_error(where + ": " + transition_type + " is not on the indices of " + delay_type);

          // the middle grid point, and the centre of the grid cell below it
          size_t i = delays.index_1.size() / 2, j = delays.index_2.size() / 2;
          double x = 0.5 * (delays.index_1[i - 1] + delays.index_1[i]);
          double y = 0.5 * (delays.index_2[j - 1] + delays.index_2[j]);
          std::vector<std::tuple<std::string, double, double>> points = {
              {"grid", delays.index_1[i], delays.index_2[j]}, {"centre", x, y}};
          for (const auto& [kind, transition, load] : points) {
            measure::EdgeRun slowest;
            slowest.delay = -std::numeric_limits<double>::infinity();
            for (const auto& edge : edges) {
              if (edge.output_rise != rise) continue;
              auto run = bench.run(arc, edge, temperature, vdd, transition, load);
              if (run.delay > slowest.delay) slowest = run;
            }
            double written_delay = measure::interpolate(delays.index_1, delays.index_2, delays.values, transition, load);
            double written_transition =
                measure::interpolate(transitions.index_1, transitions.index_2, transitions.values, transition, load);
            checks.push_back({corner, arc.label(), delay_type, kind, transition, load, written_delay, slowest.delay,
                              timing_ratio(written_delay, slowest.delay)});
            checks.push_back({corner, arc.label(), transition_type, kind, transition, load, written_transition,
                              slowest.transition, timing_ratio(written_transition, slowest.transition)});
          }
        }
      }
    } catch (const std::exception& error) {
      failures.push_back(corner + ": " + error.what());
    }
  }
}

}
