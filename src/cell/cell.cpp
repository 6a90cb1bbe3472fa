#include "cell/cell.hpp"

#include <algorithm>
#include <fstream>
#include <set>
#include <sstream>

namespace urrail::cell {

bool PgPin::power() const {
  return type == "primary_power" || type == "backup_power" || type == "internal_power" || type == "nwell" ||
         type == "deepnwell";
}

bool PgPin::ground() const { return !power(); }

bool PgPin::well() const { return type == "nwell" || type == "pwell" || type == "deepnwell" || type == "deeppwell"; }

std::map<std::string, bool> State::values() const {
  std::map<std::string, bool> out;
  for (const auto& [name, level] : inputs) out[name] = level;
  return out;
}

std::string mode_name(Mode mode) { return mode == Mode::powered ? "powered" : "primary_off"; }

Mode mode_from_name(const std::string& name) {
  if (name == "powered") return Mode::powered;
  if (name == "primary_off") return Mode::primary_off;
  throw CellError("unknown mode " + name);
}

std::vector<std::string> Cell::inputs() const {
  std::vector<std::string> out;
  for (const auto& pin : pins)
    if (pin.direction == "input") out.push_back(pin.name);
  return out;
}

std::vector<std::string> Cell::outputs() const {
  std::vector<std::string> out;
  for (const auto& pin : pins)
    if (pin.direction == "output" || pin.direction == "inout") out.push_back(pin.name);
  return out;
}

const PgPin* Cell::pg_pin(const std::string& pin_name) const {
  for (const auto& pin : pg_pins)
    if (pin.name == pin_name) return &pin;
  return nullptr;
}

const Pin* Cell::pin(const std::string& pin_name) const {
  for (const auto& pin : pins)
    if (pin.name == pin_name) return &pin;
  return nullptr;
}

std::string Cell::backup_power() const {
  for (const auto& pin : pg_pins)
    if (pin.type == "backup_power") return pin.name;
  return "";
}

std::vector<Mode> Cell::modes() const {
  if (backup_power().empty()) return {Mode::powered};
  return {Mode::powered, Mode::primary_off};
}

double Cell::pg_voltage(const std::string& pg_name, Mode mode, double vdd) const {
  const PgPin* pin = pg_pin(pg_name);
  if (!pin) throw CellError(name + " has no pg_pin " + pg_name);
  if (!pin->power()) return 0.0;
  if (mode == Mode::primary_off && pin->type == "primary_power") return 0.0;
  return vdd;
}

std::map<std::string, double> Cell::sources(const State& state, Mode mode, double vdd) const {
  std::map<std::string, double> out;
  for (const auto& pin : pg_pins) out[pin.name] = pg_voltage(pin.name, mode, vdd);
  for (const auto& [input, level] : state.inputs) {
    const Pin* description = pin(input);
    double rail = pg_voltage(description->related_power_pin, mode, vdd);
    out[input] = level ? rail : 0.0;
  }
  return out;
}

std::optional<bool> Cell::expected(const Pin& output, const State& state) const {
  auto values = state.values();
  if (output.three_state && output.three_state->eval(values)) return std::nullopt;
  if (!output.function) return std::nullopt;
  return output.function->eval(values);
}

std::vector<LeakageGroup> leakage_groups(const std::string& cell, const std::vector<PgPin>& pg_pins) {
  std::vector<LeakageGroup> groups;
  std::string backup;
  for (const auto& pin : pg_pins) {
    if (pin.type == "primary_power" || pin.type == "backup_power") {
      groups.push_back({pin.name, {pin.name}});
    } else if (pin.power() && !pin.well()) {
      throw CellError(cell + ": pg_pin " + pin.name + " of pg_type " + pin.type + " has no leakage_power group");
    }
    if (pin.type == "backup_power") {
      if (!backup.empty()) throw CellError(cell + ": two backup_power pins, " + backup + " and " + pin.name);
      backup = pin.name;
    }
  }

  // the n-well's current is supplied by the rail that it is tied to
  for (const auto& well : pg_pins) {
    if (!well.power() || !well.well()) continue;
    std::vector<LeakageGroup*> owners;
    for (auto& group : groups) {
      const PgPin* power = nullptr;
      for (const auto& pin : pg_pins)
        if (pin.name == group.pin) power = &pin;
      bool owner = backup.empty() ? power->related_bias_pin == well.name : group.pin == backup;
      if (owner) owners.push_back(&group);
    }
    if (owners.empty())
      throw CellError(cell + ": well pin " + well.name + " is the related_bias_pin of no power pin");
    if (owners.size() > 1)
      throw CellError(cell + ": well pin " + well.name + " is the related_bias_pin of " + owners[0]->pin + " and " +
                      owners[1]->pin);
    owners[0]->pins.push_back(well.name);
  }
  if (groups.empty()) throw CellError(cell + ": no primary_power or backup_power pin");
  return groups;
}

std::vector<State> input_states(const std::vector<std::string>& inputs) {
  std::vector<State> states;
  size_t count = size_t(1) << inputs.size();
  for (size_t code = 0; code < count; ++code) {
    State state;
    for (size_t i = 0; i < inputs.size(); ++i) {
      bool level = (code >> (inputs.size() - 1 - i)) & 1;
      state.inputs.emplace_back(inputs[i], level);
      if (!state.when.empty()) state.when += "&";
      state.when += (level ? "" : "!") + inputs[i];
    }
    states.push_back(state);
  }
  return states;
}

std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell) {
  std::ifstream in(netlist);
  if (!in) throw CellError("cannot read netlist " + netlist);
  std::string line, text;
  bool inside = false;
  while (std::getline(in, line)) {
    if (!inside) {
      std::istringstream words(line);
      std::string keyword, name;
      words >> keyword >> name;
      std::transform(keyword.begin(), keyword.end(), keyword.begin(), ::tolower);
      if (keyword == ".subckt" && name == cell) {
        inside = true;
        std::string rest;
        std::getline(words, rest);
        text = rest;
      }
    } else if (!line.empty() && line[0] == '+') {
      text += " " + line.substr(1);
    } else {
      break;
    }
  }
  if (!inside) throw CellError(netlist + " has no .subckt " + cell);
  std::istringstream words(text);
  std::vector<std::string> ports;
  std::string port;
  while (words >> port)
    if (port.find('=') == std::string::npos) ports.push_back(port);
  if (ports.empty()) throw CellError(netlist + ": .subckt " + cell + " has no ports");
  return ports;
}

namespace {

std::string attribute(const liberty::Group& group, const std::string& name) {
  return group.simple(name).value_or("");
}

std::optional<Function> function_of(const liberty::Group& group, const std::string& name, const std::string& where) {
  auto text = group.simple(name);
  if (!text) return std::nullopt;
  try {
    return Function::parse(*text);
  } catch (const FunctionError& error) {
    throw CellError(where + ": " + error.what());
  }
}

}

Cell describe(const Kit& kit, const std::string& cell_name, const std::vector<std::string>& ports) {
  const liberty::Group& group = kit.cell_group(cell_name);
  Cell cell;
  cell.name = cell_name;
  cell.area = kit.area(cell_name);
  cell.footprint = attribute(group, "cell_footprint");
  cell.always_on = attribute(group, "always_on") == "true";
  cell.ports = ports;

  for (const liberty::Group* pg : group.children("pg_pin")) {
    if (pg->names.size() != 1) throw CellError(cell_name + ": pg_pin without one name");
    PgPin pin{pg->names[0], attribute(*pg, "pg_type"), attribute(*pg, "voltage_name"),
              attribute(*pg, "related_bias_pin"), attribute(*pg, "physical_connection")};
    if (pin.type.empty()) throw CellError(cell_name + ": pg_pin " + pin.name + " has no pg_type");
    cell.pg_pins.push_back(pin);
  }
  for (const auto& pg : cell.pg_pins)
    if (!pg.related_bias_pin.empty() && !cell.pg_pin(pg.related_bias_pin))
      throw CellError(cell_name + ": pg_pin " + pg.name + " names a missing bias pin " + pg.related_bias_pin);
  cell.groups = leakage_groups(cell_name, cell.pg_pins);

  for (const liberty::Group* group_pin : group.children("pin")) {
    if (group_pin->names.size() != 1) throw CellError(cell_name + ": pin without one name");
    Pin pin;
    pin.name = group_pin->names[0];
    std::string where = cell_name + " pin " + pin.name;
    pin.direction = attribute(*group_pin, "direction");
    pin.function = function_of(*group_pin, "function", where);
    pin.three_state = function_of(*group_pin, "three_state", where);
    pin.related_power_pin = attribute(*group_pin, "related_power_pin");
    pin.related_ground_pin = attribute(*group_pin, "related_ground_pin");
    pin.power_down_function = attribute(*group_pin, "power_down_function");
    pin.clock = attribute(*group_pin, "clock") == "true";
    if (pin.direction != "input" && pin.direction != "output" && pin.direction != "inout")
      throw CellError(where + ": direction '" + pin.direction + "'");
    if (!cell.pg_pin(pin.related_power_pin) || !cell.pg_pin(pin.related_ground_pin))
      throw CellError(where + ": related_power_pin or related_ground_pin is not a pg_pin of the cell");
    cell.pins.push_back(pin);
  }

  // ports and Liberty pins must be the same set
  std::set<std::string> named;
  for (const auto& pin : cell.pg_pins) named.insert(pin.name);
  for (const auto& pin : cell.pins) named.insert(pin.name);
  std::set<std::string> port_set(ports.begin(), ports.end());
  if (port_set.size() != ports.size()) throw CellError(cell_name + ": the netlist names a port twice");
  for (const auto& name : named)
    if (!port_set.count(name)) throw CellError(cell_name + ": Liberty pin " + name + " is not a netlist port");
  for (const auto& port : ports)
    if (!named.count(port)) throw CellError(cell_name + ": netlist port " + port + " is not a Liberty pin");

  auto inputs = cell.inputs();
  std::sort(inputs.begin(), inputs.end());
  cell.states = input_states(inputs);

  for (const auto& output : cell.outputs()) {
    const Pin* pin = cell.pin(output);
    for (const auto& variable : pin->function ? pin->function->variables() : std::set<std::string>{})
      if (!cell.pin(variable) || cell.pin(variable)->direction != "input")
        throw CellError(cell_name + " pin " + output + ": function names " + variable + ", which is not an input");
  }
  return cell;
}

}
