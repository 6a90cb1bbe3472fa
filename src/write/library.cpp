#include "write/library.hpp"

#include "cell/settings.hpp"

#include <algorithm>
#include <cmath>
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
  bool timed = false;
  for (const auto& entry : cells)
    if (entry.timing) {
      timed = true;
      for (const auto& arc : entry.timing->arcs) add_template(library, arc, scales);
    }
  if (timed) copy_simple(reference, library, "default_max_transition");
  for (const auto& entry : cells) cell_group(library, entry, scales);
  return library;
}

std::string library_text(const liberty::Group& library, const cell::Corner& corner, const std::string& role,
                         const std::string& provenance) {
  std::ostringstream comment;
  comment << "Written by urrail (" << provenance << "), " << role << " library at " << corner.name << ".\n";
  comment << "Leakage and timing from urrail's own ngspice runs on Magic extractions of the kit's layouts.";
  std::string note = extrapolation_note(corner.temperature);
  if (!note.empty()) comment << "\n" << note << ".";
  return liberty::print(library, comment.str());
}

}
