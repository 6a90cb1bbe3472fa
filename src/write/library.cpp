#include "write/library.hpp"

#include "cell/settings.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

namespace urrail::write {

std::string extrapolation_note(double temperature) {
  if (cell::temperature_qualified(temperature)) return "";
  std::ostringstream note;
  note << "extrapolated: " << temperature
       << " C lies outside the -40 to 125 C over which the device models are qualified";
  return note.str();
}

namespace {

const char* header_simple[] = {"delay_model",
                               "bus_naming_style",
                               "time_unit",
                               "voltage_unit",
                               "leakage_power_unit",
                               "current_unit",
                               "pulling_resistance_unit",
                               "in_place_swap_mode",
                               "input_threshold_pct_fall",
                               "input_threshold_pct_rise",
                               "output_threshold_pct_fall",
                               "output_threshold_pct_rise",
                               "slew_lower_threshold_pct_fall",
                               "slew_lower_threshold_pct_rise",
                               "slew_upper_threshold_pct_fall",
                               "slew_upper_threshold_pct_rise",
                               "slew_derate_from_library"};

void copy_simple(const liberty::Group& from, liberty::Group& to, const std::string& name) {
  const liberty::Attribute* attribute = from.attribute(name);
  if (!attribute || attribute->complex || attribute->values.size() != 1)
    throw cell::KitError("kit Liberty header has no simple attribute " + name);
  to.set(name, attribute->values[0].text, attribute->values[0].quoted);
}

void copy_complex(const liberty::Group& from, liberty::Group& to, const std::string& name) {
  const liberty::Attribute* attribute = from.attribute(name);
  if (!attribute || !attribute->complex) throw cell::KitError("kit Liberty header has no " + name);
  to.add_complex(name, attribute->values);
}

struct Scales {
  double power = 1;
  double capacitance = 1;
  double time = 1;
  // the voltage unit times the capacitive load unit
  double energy = 1;
};

std::string joined(const std::vector<double>& values, double scale) {
  std::string text;
  for (double value : values) text += (text.empty() ? "" : ", ") + liberty::format_number(value / scale);
  return text;
}

// one template a set of indices, named by its place and size as the kit names its own
std::string template_name(const liberty::Group& library, const measure::ArcResult& arc, const Scales& scales) {
  std::string index_1 = joined(arc.index_1, scales.time), index_2 = joined(arc.index_2, scales.capacitance);
  int count = 0;
  for (const liberty::Group* group : library.children("lu_table_template")) {
    ++count;
    const liberty::Attribute* first = group->attribute("index_1");
    const liberty::Attribute* second = group->attribute("index_2");
    if (first && second && first->values.at(0).text == index_1 && second->values.at(0).text == index_2)
      return group->names.at(0);
  }
  return "delay_" + std::to_string(count + 1) + "_" + std::to_string(arc.index_1.size()) + "_" +
         std::to_string(arc.index_2.size());
}

void add_template(liberty::Group& library, const measure::ArcResult& arc, const Scales& scales) {
  std::string name = template_name(library, arc, scales);
  if (library.child("lu_table_template", name)) return;
  liberty::Group group;
  group.type = "lu_table_template";
  group.names = {name};
  group.set("variable_1", "input_net_transition", false);
  group.set("variable_2", "total_output_net_capacitance", false);
  group.add_complex("index_1", {{joined(arc.index_1, scales.time), true}});
  group.add_complex("index_2", {{joined(arc.index_2, scales.capacitance), true}});
  // templates stand before the first cell
  auto first_cell = std::find_if(library.groups.begin(), library.groups.end(),
                                 [](const liberty::Group& entry) { return entry.type == "cell"; });
  library.groups.insert(first_cell, group);
}

// one power template a set of indices, an input's own edges on index_1 alone
std::string power_template_name(const liberty::Group& library, const measure::ArcResult& arc, const Scales& scales) {
  bool one = arc.arc.still();
  std::string index_1 = joined(arc.index_1, scales.time), index_2 = joined(arc.index_2, scales.capacitance);
  int count = 0;
  for (const liberty::Group* group : library.children("power_lut_template")) {
    ++count;
    const liberty::Attribute* first = group->attribute("index_1");
    const liberty::Attribute* second = group->attribute("index_2");
    if (first && first->values.at(0).text == index_1 && (one ? !second : second && second->values.at(0).text == index_2))
      return group->names.at(0);
  }
  return (one ? "power_inputs_" : "power_outputs_") + std::to_string(count + 1) + "_" +
         std::to_string(arc.index_1.size()) + (one ? "" : "_" + std::to_string(arc.index_2.size()));
}

void add_power_template(liberty::Group& library, const measure::ArcResult& arc, const Scales& scales) {
  std::string name = power_template_name(library, arc, scales);
  if (library.child("power_lut_template", name)) return;
  liberty::Group group;
  group.type = "power_lut_template";
  group.names = {name};
  group.set("variable_1", "input_transition_time", false);
  if (!arc.arc.still()) group.set("variable_2", "total_output_net_capacitance", false);
  group.add_complex("index_1", {{joined(arc.index_1, scales.time), true}});
  if (!arc.arc.still()) group.add_complex("index_2", {{joined(arc.index_2, scales.capacitance), true}});
  auto first_cell = std::find_if(library.groups.begin(), library.groups.end(),
                                 [](const liberty::Group& entry) { return entry.type == "cell"; });
  library.groups.insert(first_cell, group);
}

// the arcs that share one internal_power group: an output's arcs of one related pin and when, as the kit splits a
// non-unate pin into two timing groups; a disable arc has no internal energy
std::vector<std::vector<const measure::ArcResult*>> power_arcs(const measure::ArcCorner& corner,
                                                               const std::string& output) {
  std::vector<std::vector<const measure::ArcResult*>> groups;
  std::map<std::pair<std::string, std::string>, size_t> index;
  for (const auto& arc : corner.arcs) {
    if (arc.arc.pin != output || arc.arc.disable()) continue;
    auto [found, added] = index.emplace(std::make_pair(arc.arc.related_pin, arc.arc.when), groups.size());
    if (added) groups.emplace_back();
    groups[found->second].push_back(&arc);
  }
  return groups;
}

// the mean energy of one output edge in a power pin's group over the edges of every arc of the group, on the first
// arc's grid, each other arc interpolated there from its own
std::vector<std::vector<double>> energy_table(const cell::Cell& cell, const std::vector<const measure::ArcResult*>& arcs,
                                              bool rise, double vdd, const std::string& power_pin) {
  const measure::ArcResult& first = *arcs.front();
  std::vector<std::vector<double>> sum(first.index_1.size(), std::vector<double>(first.index_2.size(), 0.0));
  int total = 0;
  for (const auto* arc : arcs) {
    int count = 0;
    for (const auto& edge : arc->edges)
      if ((arc->arc.still() ? edge.input_rise : edge.output_rise) == rise) ++count;
    if (!count) continue;
    std::vector<std::vector<double>> own;
    for (double transition : arc->index_1) {
      own.emplace_back();
      for (double load : arc->index_2) {
        const measure::ArcPoint* point = arc->point(transition, load);
        if (!point) throw std::runtime_error(arc->arc.label() + ": no point of its grid");
        own.back().push_back(measure::mean_energy(cell, *arc, *point, rise, vdd, power_pin));
      }
    }
    for (size_t i = 0; i < first.index_1.size(); ++i)
      for (size_t j = 0; j < first.index_2.size(); ++j) {
        double value = arc == &first || arc->index_2.size() < 2
                           ? own.at(i).at(j)
                           : measure::interpolate(arc->index_1, arc->index_2, own, first.index_1[i], first.index_2[j]);
        sum[i][j] += count * value;
      }
    total += count;
  }
  if (!total) throw std::runtime_error(cell.name + " " + first.arc.label() + ": no edge for an energy table");
  for (auto& row : sum)
    for (auto& value : row) value /= total;
  return sum;
}

void power_tables(liberty::Group& power, const cell::Cell& cell, const std::vector<const measure::ArcResult*>& arcs,
                  double vdd, const std::string& power_pin, const Scales& scales, const liberty::Group& library) {
  const measure::ArcResult& first = *arcs.front();
  std::string name = power_template_name(library, first, scales);
  for (bool rise : {true, false}) {
    bool has = false;
    for (const auto* arc : arcs)
      for (const auto& edge : arc->edges) has = has || (arc->arc.still() ? edge.input_rise : edge.output_rise) == rise;
    if (!has) continue;
    auto values = energy_table(cell, arcs, rise, vdd, power_pin);
    liberty::Group& table = power.add_group(rise ? "rise_power" : "fall_power", {name});
    table.add_complex("index_1", {{joined(first.index_1, scales.time), true}});
    std::vector<liberty::Value> rows;
    if (first.arc.still()) {
      std::vector<double> line;
      for (const auto& row : values) line.push_back(row.at(0));
      rows.push_back({joined(line, scales.energy), true});
    } else {
      table.add_complex("index_2", {{joined(first.index_2, scales.capacitance), true}});
      for (const auto& row : values) rows.push_back({joined(row, scales.energy), true});
    }
    table.add_complex("values", rows);
  }
}

// the internal_power groups of an output, one for each power pin and each related pin and when of its arcs
void output_power_groups(liberty::Group& pin, const cell::Cell& cell, const measure::ArcCorner& corner,
                         const std::string& output, const Scales& scales, const liberty::Group& library) {
  for (const auto& arcs : power_arcs(corner, output))
    for (const auto& group : cell.groups) {
      if (cell.pg_voltage(group.pin, cell::Mode::powered, corner.vdd) == 0.0) continue;
      liberty::Group& power = pin.add_group("internal_power");
      power.set("related_pg_pin", group.pin, true);
      power.set("related_pin", arcs.front()->arc.related_pin, true);
      if (!arcs.front()->arc.when.empty()) power.set("when", arcs.front()->arc.when, true);
      power_tables(power, cell, arcs, corner.vdd, group.pin, scales, library);
    }
}

}

std::string states_when(const std::vector<cell::ArcEdge>& edges) {
  // each state as a term of the side inputs' levels, merged where two terms differ in one level alone
  if (edges.empty()) throw std::invalid_argument("no states to write a when of");
  std::vector<std::string> pins;
  for (const auto& [pin, level] : edges.front().side) pins.push_back(pin);
  std::set<std::string> minterms;
  for (const auto& edge : edges) {
    if (edge.side.size() != pins.size()) throw std::invalid_argument("states of unequal side inputs");
    std::string term;
    for (size_t i = 0; i < pins.size(); ++i) {
      if (edge.side[i].first != pins[i]) throw std::invalid_argument("states of unequal side inputs");
      term += edge.side[i].second ? '1' : '0';
    }
    minterms.insert(term);
  }
  std::set<std::string> terms = minterms, primes;
  while (!terms.empty()) {
    std::set<std::string> merged, used;
    for (auto a = terms.begin(); a != terms.end(); ++a)
      for (auto b = std::next(a); b != terms.end(); ++b) {
        size_t differ = 0, at = 0;
        for (size_t i = 0; i < a->size(); ++i)
          if ((*a)[i] != (*b)[i]) ++differ, at = i;
        if (differ != 1 || (*a)[at] == '-' || (*b)[at] == '-') continue;
        std::string joined_term = *a;
        joined_term[at] = '-';
        merged.insert(joined_term);
        used.insert(*a);
        used.insert(*b);
      }
    for (const auto& term : terms)
      if (!used.count(term)) primes.insert(term);
    terms = merged;
  }

  // the primes that cover the most states still open, in order
  auto covers = [](const std::string& prime, const std::string& minterm) {
    for (size_t i = 0; i < prime.size(); ++i)
      if (prime[i] != '-' && prime[i] != minterm[i]) return false;
    return true;
  };
  std::set<std::string> open = minterms;
  std::vector<std::string> chosen;
  while (!open.empty()) {
    std::string best;
    size_t best_count = 0;
    for (const auto& prime : primes) {
      size_t count = 0;
      for (const auto& minterm : open) count += covers(prime, minterm);
      if (count > best_count) best = prime, best_count = count;
    }
    chosen.push_back(best);
    for (auto it = open.begin(); it != open.end();) it = covers(best, *it) ? open.erase(it) : std::next(it);
  }

  // terms in the pins' order, a fixed level before a free one
  auto rank = [](const std::string& term) {
    std::string out = term;
    for (auto& c : out) c = c == '-' ? '2' : c;
    return out;
  };
  std::sort(chosen.begin(), chosen.end(), [&](const std::string& a, const std::string& b) { return rank(a) < rank(b); });
  std::vector<std::string> texts;
  for (const auto& term : chosen) {
    std::string text;
    for (size_t i = 0; i < term.size(); ++i)
      if (term[i] != '-') text += (text.empty() ? "" : "&") + std::string(term[i] == '0' ? "!" : "") + pins[i];
    if (text.empty()) return "";
    texts.push_back(text);
  }
  std::string when;
  for (const auto& text : texts)
    when += (when.empty() ? "" : "|") + (texts.size() > 1 && text.find('&') != std::string::npos ? "(" + text + ")" : text);
  return when;
}

namespace {

// an input's own internal_power, one group for each power pin, under the states in which it moves no output
void input_power_groups(liberty::Group& pin, const cell::Cell& cell, const measure::ArcCorner& corner,
                        const std::string& input, const Scales& scales, const liberty::Group& library) {
  for (const auto& arc : corner.still) {
    if (arc.arc.related_pin != input) continue;
    std::string when = states_when(arc.edges);
    for (const auto& group : cell.groups) {
      if (cell.pg_voltage(group.pin, cell::Mode::powered, corner.vdd) == 0.0) continue;
      liberty::Group& power = pin.add_group("internal_power");
      power.set("related_pg_pin", group.pin, true);
      if (!when.empty()) power.set("when", when, true);
      power_tables(power, cell, {&arc}, corner.vdd, group.pin, scales, library);
    }
  }
}

void timing_groups(liberty::Group& pin, const measure::ArcCorner& corner, const std::string& output,
                   const Scales& scales, const liberty::Group& library) {
  for (const auto& arc : corner.arcs) {
    if (arc.arc.pin != output) continue;
    liberty::Group& timing = pin.add_group("timing");
    timing.set("related_pin", arc.arc.related_pin, true);
    timing.set("timing_sense", arc.arc.sense, true);
    timing.set("timing_type", arc.arc.type, true);
    if (!arc.arc.when.empty()) timing.set("when", arc.arc.when, true);
    std::string name = template_name(library, arc, scales);
    for (bool rise : {true, false}) {
      if (!arc.has(rise)) continue;
      measure::ArcTable table = measure::arc_table(arc, rise);
      auto add_table = [&](const std::string& type, const std::vector<std::vector<double>>& values) {
        liberty::Group& group = timing.add_group(type, {name});
        group.add_complex("index_1", {{joined(arc.index_1, scales.time), true}});
        group.add_complex("index_2", {{joined(arc.index_2, scales.capacitance), true}});
        std::vector<liberty::Value> rows;
        for (const auto& row : values) rows.push_back({joined(row, scales.time), true});
        group.add_complex("values", rows);
      };
      add_table(rise ? "cell_rise" : "cell_fall", table.delay);
      add_table(rise ? "rise_transition" : "fall_transition", table.transition);
    }
  }
}

void cell_group(liberty::Group& library, const CellPoint& entry, const Scales& scales) {
  double power_scale = scales.power, capacitance_scale = scales.capacitance;
  const cell::Cell& described = *entry.cell;
  const measure::PointResult& point = *entry.point;

  // the comparison corners carry leakage alone, but for the reference corner's capacitance and timing
  bool with_capacitance = point.role != "compare" || !point.capacitance.empty();
  std::map<std::string, double> capacitance;
  if (with_capacitance) capacitance = measure::mean_capacitance(point.capacitance);
  liberty::Group& group = library.add_group("cell", {described.name});

  group.set("area", described.area);
  if (!described.footprint.empty()) group.set("cell_footprint", described.footprint, true);
  if (described.always_on) group.set("always_on", "true", true);

  // one group for every state and every power pin at a non-zero voltage, its n-well folded in
  if (point.states.size() != described.states.size()) throw cell::CellError(described.name + ": state count differs");
  if (described.groups.empty()) throw cell::CellError(described.name + ": no leakage_power groups");
  double total = 0;
  for (size_t i = 0; i < described.states.size(); ++i) {
    const measure::StateResult& state = point.states[i];
    if (!state.ok || state.when != described.states[i].when)
      throw cell::CellError(described.name + ": no result for state " + described.states[i].when);
    for (const auto& folded : described.groups) {
      double volts = point.supplies.at(folded.pin);
      if (volts == 0.0) continue;
      double power = volts * measure::group_current(folded, state.current) / power_scale;
      total += power;
      liberty::Group& leakage = group.add_group("leakage_power");
      leakage.set("related_pg_pin", folded.pin, true);
      if (!state.when.empty()) leakage.set("when", state.when, true);
      leakage.set("value", power);
    }
  }
  group.set("cell_leakage_power", total / described.states.size());

  auto flip_flop = [](liberty::Group& parent, const cell::FlipFlop& ff) {
    liberty::Group& group = parent.add_group("ff", {ff.state, ff.inverted});
    group.set("clocked_on", ff.clocked_on, true);
    group.set("next_state", ff.next_state.text(), true);
  };
  if (described.ff) flip_flop(group, *described.ff);

  for (const auto& pg : described.pg_pins) {
    liberty::Group& pin = group.add_group("pg_pin", {pg.name});
    pin.set("pg_type", pg.type, true);
    if (!pg.physical_connection.empty()) pin.set("physical_connection", pg.physical_connection, true);
    if (!pg.related_bias_pin.empty()) pin.set("related_bias_pin", pg.related_bias_pin, true);
    pin.set("voltage_name", pg.voltage_name, true);
  }

  for (const auto& described_pin : described.pins) {
    liberty::Group& pin = group.add_group("pin", {described_pin.name});
    pin.set("direction", described_pin.direction, false);
    if (described_pin.direction == "input") pin.set("clock", described_pin.clock ? "true" : "false", true);
    // an input of a timed arc takes the charge of its own edges, as a load in timing does, and any other pin the AC
    // sweep's. A three-state output keeps its capacitance with the driver off, timed or not, although OpenSTA adds
    // it to the load at which it reads the driver's own tables, which are indexed by the load outside the cell.
    auto switching = entry.timing && described_pin.direction == "input"
                         ? measure::switching_capacitance(described, *entry.timing, described_pin.name)
                         : std::nullopt;
    if (switching) {
      pin.set("capacitance", (switching->rise + switching->fall) / 2 / capacitance_scale);
      pin.set("fall_capacitance", switching->fall / capacitance_scale);
      pin.set("rise_capacitance", switching->rise / capacitance_scale);
    } else if (with_capacitance &&
               (described_pin.direction == "input" || described_pin.three_state)) {
      auto found = capacitance.find(described_pin.name);
      if (found == capacitance.end())
        throw cell::CellError(described.name + ": no capacitance for pin " + described_pin.name + " at " +
                              liberty::format_number(point.vdd) + " V");
      pin.set("capacitance", found->second / capacitance_scale);
    }
    if (entry.timing && described_pin.direction == "input")
      input_power_groups(pin, described, *entry.timing, described_pin.name, scales, library);
    if (described_pin.function) pin.set("function", described_pin.function->text(), true);
    if (!described_pin.nextstate_type.empty()) pin.set("nextstate_type", described_pin.nextstate_type, true);
    if (described_pin.three_state) pin.set("three_state", described_pin.three_state->text(), true);
    if (!described_pin.power_down_function.empty())
      pin.set("power_down_function", described_pin.power_down_function, true);
    pin.set("related_ground_pin", described_pin.related_ground_pin, true);
    pin.set("related_power_pin", described_pin.related_power_pin, true);
    if (entry.timing && described_pin.direction == "output") {
      double largest_load = 0, largest_transition = 0;
      for (const auto& arc : entry.timing->arcs) {
        if (arc.arc.pin != described_pin.name) continue;
        largest_load = std::max(largest_load, arc.index_2.back());
        largest_transition = std::max(largest_transition, arc.index_1.back());
      }
      if (!(largest_load > 0))
        throw cell::CellError(described.name + ": no arc of output " + described_pin.name + " at " +
                              entry.timing->corner);
      pin.set("max_capacitance", largest_load / capacitance_scale);
      pin.set("max_transition", largest_transition / scales.time);
      output_power_groups(pin, described, *entry.timing, described_pin.name, scales, library);
      timing_groups(pin, *entry.timing, described_pin.name, scales, library);
    }
  }

  if (described.test_cell) {
    liberty::Group& test = group.add_group("test_cell");
    flip_flop(test, described.test_cell->ff);
    for (const auto& described_pin : described.test_cell->pins) {
      liberty::Group& pin = test.add_group("pin", {described_pin.name});
      pin.set("direction", described_pin.direction, false);
      if (!described_pin.function.empty()) pin.set("function", described_pin.function, true);
      if (!described_pin.signal_type.empty()) pin.set("signal_type", described_pin.signal_type, true);
    }
  }
}

}

liberty::Group library_group(const cell::Kit& kit, const std::string& library_name, const cell::Corner& corner,
                             const std::vector<CellPoint>& cells) {
  const liberty::Group& reference = kit.reference();
  liberty::Group library;
  library.type = "library";
  library.names = {library_name};

  copy_complex(reference, library, "technology");
  for (const char* name : header_simple) copy_simple(reference, library, name);
  copy_complex(reference, library, "capacitive_load_unit");

  for (const auto& voltage : kit.voltage_names())
    library.add_complex("voltage_map", {{voltage.name, true}, {liberty::format_number(voltage.supply ? corner.voltage : 0.0), false}});

  const liberty::Group* kit_conditions = reference.children("operating_conditions").empty()
                                             ? nullptr
                                             : reference.children("operating_conditions").front();
  if (!kit_conditions) throw cell::KitError("kit Liberty has no operating_conditions");
  std::string process = kit_conditions->simple("process").value_or("");
  std::string tree = kit_conditions->simple("tree_type").value_or("");
  if (process.empty() || tree.empty()) throw cell::KitError("kit operating_conditions lack process or tree_type");

  library.set("nom_process", process, false);
  library.set("nom_temperature", corner.temperature);
  library.set("nom_voltage", corner.voltage);
  liberty::Group& conditions = library.add_group("operating_conditions", {corner.name});
  conditions.set("process", process, false);
  conditions.set("temperature", corner.temperature);
  conditions.set("tree_type", tree, true);
  conditions.set("voltage", corner.voltage);
  library.set("default_operating_conditions", corner.name, true);

  Scales scales;
  scales.power = liberty::unit_scale(reference.simple("leakage_power_unit").value_or(""), 'W');
  scales.capacitance = liberty::capacitance_unit(library);
  scales.time = liberty::unit_scale(reference.simple("time_unit").value_or(""), 's');
  scales.energy = liberty::unit_scale(reference.simple("voltage_unit").value_or(""), 'V') * scales.capacitance;
  bool timed = false;
  for (const auto& entry : cells)
    if (entry.timing) {
      timed = true;
      for (const auto& arc : entry.timing->arcs) add_template(library, arc, scales);
      for (const auto& output : entry.cell->outputs())
        for (const auto& arcs : power_arcs(*entry.timing, output)) add_power_template(library, *arcs.front(), scales);
      for (const auto& arc : entry.timing->still) add_power_template(library, arc, scales);
    }
  if (timed) copy_simple(reference, library, "default_max_transition");
  for (const auto& entry : cells) cell_group(library, entry, scales);
  return library;
}

std::string library_text(const liberty::Group& library, const cell::Corner& corner, const std::string& role,
                         const std::string& provenance) {
  std::ostringstream comment;
  comment << "Written by urrail (" << provenance << "), " << role << " library at " << corner.name << ".\n";
  comment << "Leakage, timing and internal power from urrail's own ngspice runs on Magic extractions of the kit's layouts.";
  std::string note = extrapolation_note(corner.temperature);
  if (!note.empty()) comment << "\n" << note << ".";
  return liberty::print(library, comment.str());
}

}
