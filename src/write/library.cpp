#include "write/library.hpp"

#include "cell/settings.hpp"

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

void cell_group(liberty::Group& library, const CellPoint& entry, double power_scale, double capacitance_scale) {
  const cell::Cell& described = *entry.cell;
  const measure::PointResult& point = *entry.point;

  // the comparison corners carry leakage alone
  bool with_capacitance = point.role != "compare";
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
    if (with_capacitance && (described_pin.direction == "input" || described_pin.three_state)) {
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

  double power_scale = liberty::unit_scale(reference.simple("leakage_power_unit").value_or(""), 'W');
  double capacitance_scale = liberty::capacitance_unit(library);
  for (const auto& entry : cells) cell_group(library, entry, power_scale, capacitance_scale);
  return library;
}

std::string library_text(const liberty::Group& library, const cell::Corner& corner, const std::string& role,
                         const std::string& provenance) {
  std::ostringstream comment;
  comment << "Written by urrail (" << provenance << "), " << role << " library at " << corner.name << ".\n";
  comment << "Leakage from urrail's own ngspice runs on Magic extractions of the kit's layouts.";
  std::string note = extrapolation_note(corner.temperature);
  if (!note.empty()) comment << "\n" << note << ".";
  return liberty::print(library, comment.str());
}

}
