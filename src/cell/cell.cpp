#include "cell/cell.hpp"

#include <algorithm>
#include <fstream>
#include <set>
#include <sstream>
#include <tuple>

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
  for (const auto& [name, level] : stored) out[name] = level;
  return out;
}

std::optional<bool> State::stored_bit() const {
  if (stored.empty()) return std::nullopt;
  return stored.front().second;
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

Clocking Cell::clocking(const State& state) const {
  if (!ff) throw CellError(name + " stores no state");
  auto bit = state.stored_bit();
  if (!bit) throw CellError(name + ": state " + state.when + " names no stored bit");
  auto variables = ff->next_state.variables();
  std::vector<std::string> data(variables.begin(), variables.end());
  size_t masks = size_t(1) << data.size();

  // fewest changes first, and among those the alphabetically first pin changed first
  for (size_t changes = 0; changes <= data.size(); ++changes)
    for (size_t mask = 0; mask < masks; ++mask) {
      if (size_t(__builtin_popcountll(mask)) != changes) continue;
      auto values = state.values();
      for (size_t i = 0; i < data.size(); ++i)
        if ((mask >> i) & 1) values[data[i]] = !values.at(data[i]);
      if (ff->next_state.eval(values) != *bit) continue;
      Clocking clocking{ff->clocked_on, {}};
      for (const auto& [input, level] : state.inputs)
        if (input != ff->clocked_on) clocking.load[input] = values.at(input);
      return clocking;
    }
  throw CellError(name + ": no data levels store " + (*bit ? "1" : "0") + " through " + ff->next_state.text());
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

std::vector<PgArc> pg_arcs(const std::string& cell, const std::vector<PgPin>& pg_pins,
                           const std::vector<LeakageGroup>& groups) {
  std::string ground;
  for (const auto& pin : pg_pins) {
    if (pin.type != "primary_ground") continue;
    if (!ground.empty()) throw CellError(cell + ": two primary_ground pins, " + ground + " and " + pin.name);
    ground = pin.name;
  }
  if (ground.empty()) throw CellError(cell + ": no primary_ground pin for the pg arcs");
  std::vector<PgArc> arcs;
  for (const auto& group : groups) arcs.push_back({group.pin, ground, group.pins});
  return arcs;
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

std::vector<State> stored_states(const std::vector<std::string>& inputs, const FlipFlop& ff, const std::string& pin) {
  auto named = inputs;
  named.push_back(pin);
  auto states = input_states(named);
  for (auto& state : states) {
    bool bit = state.inputs.back().second;
    state.inputs.pop_back();
    state.stored = {{ff.state, bit}, {ff.inverted, !bit}};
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

std::vector<std::string> subckt_body(const std::string& netlist, const std::string& cell) {
  std::ifstream in(netlist);
  if (!in) throw CellError("cannot read netlist " + netlist);

  // joined device lines of the subcircuit
  std::vector<std::string> devices;
  bool inside = false;
  for (std::string line; std::getline(in, line);) {
    std::istringstream words(line);
    std::string first, second;
    words >> first >> second;
    std::string keyword = first;
    std::transform(keyword.begin(), keyword.end(), keyword.begin(), ::tolower);
    if (!inside) {
      inside = keyword == ".subckt" && second == cell;
      continue;
    }
    if (keyword == ".ends") break;
    if (first.empty() || first[0] == '*') continue;
    if (first[0] == '+') {
      if (devices.empty()) throw CellError(netlist + ": a continuation line before any device of " + cell);
      devices.back() += " " + line.substr(line.find('+') + 1);
      continue;
    }
    if (first[0] == '.') throw CellError(netlist + ": " + cell + " holds a control line: " + line);
    devices.push_back(line);
  }
  if (!inside) throw CellError(netlist + " has no .subckt " + cell);
  return devices;
}

std::vector<std::string> internal_nodes(const std::string& netlist, const std::string& cell) {
  auto ports = subckt_ports(netlist, cell);
  std::set<std::string> port_set(ports.begin(), ports.end());
  std::vector<std::string> devices = subckt_body(netlist, cell);

  std::set<std::string> nodes;
  for (const auto& device : devices) {
    std::istringstream words(device);
    std::vector<std::string> tokens;
    for (std::string token; words >> token;) tokens.push_back(token);
    char kind = std::tolower(tokens[0][0]);
    size_t count = 0;
    if (kind == 'c' || kind == 'r' || kind == 'd') {
      count = 2;
    } else if (kind == 'm') {
      count = 4;
    } else if (kind == 'x') {
      // nodes run up to the subcircuit's name, which is followed by parameters or the end of the line
      size_t end = 1;
      while (end < tokens.size() && tokens[end].find('=') == std::string::npos) ++end;
      if (end < 3) throw CellError(netlist + ": a subcircuit instance without nodes: " + device);
      count = end - 2;
    } else {
      throw CellError(netlist + ": " + cell + " holds a device of unknown kind: " + device);
    }
    if (tokens.size() < count + 2) throw CellError(netlist + ": a device line too short: " + device);
    for (size_t i = 1; i <= count; ++i)
      if (!port_set.count(tokens[i])) nodes.insert(tokens[i]);
  }
  return {nodes.begin(), nodes.end()};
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

const liberty::Group* first_child(const liberty::Group& group, const std::string& type) {
  auto found = group.children(type);
  return found.empty() ? nullptr : found.front();
}

FlipFlop flip_flop(const liberty::Group& group, const std::string& where) {
  if (group.names.size() != 2) throw CellError(where + ": an ff group without its two variable names");
  for (const char* name : {"clear", "preset", "clear_preset_var1", "clear_preset_var2"})
    if (group.simple(name)) throw CellError(where + ": an ff with " + name + " is not handled");
  auto clocked_on = function_of(group, "clocked_on", where);
  auto next_state = function_of(group, "next_state", where);
  if (!clocked_on || !next_state) throw CellError(where + ": an ff group needs clocked_on and next_state");
  auto clock = clocked_on->variables();
  if (clock.size() != 1 || clocked_on->text() != *clock.begin())
    throw CellError(where + ": clocked_on \"" + clocked_on->text() + "\" is not one pin's rising edge");
  return {group.names[0], group.names[1], *clock.begin(), *next_state};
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
  cell.arcs = pg_arcs(cell_name, cell.pg_pins, cell.groups);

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
    pin.nextstate_type = attribute(*group_pin, "nextstate_type");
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

  // the stored state
  if (!group.children("latch").empty() || !group.children("statetable").empty() || group.children("ff").size() > 1)
    throw CellError(cell_name + ": only a single ff group is handled among the sequential groups");
  std::set<std::string> stored;
  if (const liberty::Group* ff = first_child(group, "ff")) {
    cell.ff = flip_flop(*ff, cell_name + " ff");
    const Pin* clock = cell.pin(cell.ff->clocked_on);
    if (!clock || clock->direction != "input")
      throw CellError(cell_name + ": the ff is clocked on " + cell.ff->clocked_on + ", which is not an input");
    for (const auto& variable : cell.ff->next_state.variables())
      if (variable == cell.ff->clocked_on || !cell.pin(variable) || cell.pin(variable)->direction != "input")
        throw CellError(cell_name + ": next_state names " + variable + ", which is not a data input");
    stored = {cell.ff->state, cell.ff->inverted};
    for (const auto& pin : cell.pins)
      if (pin.function && pin.function->text() == cell.ff->state) cell.stored_pin = pin.name;
    if (cell.stored_pin.empty()) throw CellError(cell_name + ": no output shows the stored bit " + cell.ff->state);
  }
  if (const liberty::Group* test = first_child(group, "test_cell")) {
    const liberty::Group* ff = first_child(*test, "ff");
    if (!ff) throw CellError(cell_name + ": a test_cell without an ff group");
    TestCell test_cell{flip_flop(*ff, cell_name + " test_cell ff"), {}};
    for (const liberty::Group* test_pin : test->children("pin")) {
      if (test_pin->names.size() != 1) throw CellError(cell_name + ": test_cell pin without one name");
      if (!cell.pin(test_pin->names[0]))
        throw CellError(cell_name + ": test_cell pin " + test_pin->names[0] + " is not a pin of the cell");
      test_cell.pins.push_back({test_pin->names[0], attribute(*test_pin, "direction"),
                                attribute(*test_pin, "function"), attribute(*test_pin, "signal_type")});
    }
    cell.test_cell = test_cell;
  }

  for (const auto& output : cell.outputs()) {
    const liberty::Group* group_pin = group.child("pin", output);
    for (const liberty::Group* timing : group_pin->children("timing")) {
      TimingArc arc{output, attribute(*timing, "related_pin"), attribute(*timing, "timing_sense"),
                    attribute(*timing, "timing_type"), attribute(*timing, "when")};
      if (arc.type.empty()) arc.type = "combinational";
      const Pin* related = cell.pin(arc.related_pin);
      if (!related || related->direction != "input")
        throw CellError(cell_name + " pin " + output + ": a timing group related to " + arc.related_pin +
                        ", which is not an input");
      cell.timing.push_back(arc);
    }
  }

  auto inputs = cell.inputs();
  std::sort(inputs.begin(), inputs.end());
  cell.states = cell.ff ? stored_states(inputs, *cell.ff, cell.stored_pin) : input_states(inputs);

  for (const auto& output : cell.outputs()) {
    const Pin* pin = cell.pin(output);
    for (const auto& variable : pin->function ? pin->function->variables() : std::set<std::string>{})
      if (!stored.count(variable) && (!cell.pin(variable) || cell.pin(variable)->direction != "input"))
        throw CellError(cell_name + " pin " + output + ": function names " + variable +
                        ", which is neither an input nor the stored bit");
  }
  return cell;
}

std::string TimingArc::label() const {
  if (still()) return related_pin + " alone";
  return pin + "<" + related_pin + " " + sense + (type == "combinational" ? "" : " " + type) +
         (when.empty() ? "" : " when " + when);
}

namespace {

// every level of the other inputs, in the order of a binary count with the first input the most significant, as an
// edge's side and the levels of every input with the given one low and high
std::vector<std::tuple<ArcEdge, std::map<std::string, bool>, std::map<std::string, bool>>> side_states(
    const Cell& cell, const std::string& input) {
  std::vector<std::string> others;
  for (const auto& pin : cell.inputs())
    if (pin != input) others.push_back(pin);
  std::vector<std::tuple<ArcEdge, std::map<std::string, bool>, std::map<std::string, bool>>> states;
  for (size_t code = 0; code < (size_t{1} << others.size()); ++code) {
    ArcEdge edge;
    std::map<std::string, bool> low, high;
    for (size_t i = 0; i < others.size(); ++i) {
      bool level = (code >> (others.size() - 1 - i)) & 1;
      edge.side.emplace_back(others[i], level);
      edge.side_label += (edge.side_label.empty() ? "" : "&") + std::string(level ? "" : "!") + others[i];
      low[others[i]] = high[others[i]] = level;
    }
    low[input] = false;
    high[input] = true;
    states.emplace_back(edge, low, high);
  }
  return states;
}

}

std::vector<ArcEdge> still_edges(const Cell& cell, const std::string& input) {
  if (!cell.pin(input) || cell.pin(input)->direction != "input") throw CellError(cell.name + " has no input " + input);
  if (cell.sequential()) throw CellError(cell.name + ": the own edges of a sequential cell's inputs are not built yet");
  std::vector<ArcEdge> edges;
  for (const auto& [edge, low, high] : side_states(cell, input)) {
    bool moves = false, floating = false;
    for (const auto& name : cell.outputs()) {
      const Pin* output = cell.pin(name);
      if (!output->function) throw CellError(cell.name + ": output " + name + " has no function");
      bool off_low = output->three_state && output->three_state->eval(low);
      bool off_high = output->three_state && output->three_state->eval(high);
      if (off_low != off_high || (!off_low && output->function->eval(low) != output->function->eval(high)))
        moves = true;
      if (name == cell.outputs().front()) floating = off_low && off_high;
    }
    if (moves) continue;
    edges.push_back({edge.side, edge.side_label, true, false, floating});
    edges.push_back({edge.side, edge.side_label, false, false, floating});
  }
  return edges;
}

std::vector<ArcEdge> arc_edges(const Cell& cell, const TimingArc& arc) {
  const Pin* output = cell.pin(arc.pin);
  if (!output || !output->function) throw CellError(cell.name + ": arc " + arc.label() + " has no output function");
  if (cell.sequential() || !(arc.combinational() || arc.enable() || arc.disable()))
    throw CellError(cell.name + ": arc " + arc.label() + " is sequential, which the arc bench does not take yet");
  if (!arc.combinational() && !output->three_state)
    throw CellError(cell.name + ": arc " + arc.label() + " is a three-state arc of an output with no three_state");
  std::optional<Function> when;
  if (!arc.when.empty()) when = Function::parse(arc.when);

  std::vector<ArcEdge> edges;
  for (const auto& [edge, low, high] : side_states(cell, arc.related_pin)) {
    if (when && !(when->eval(low) || when->eval(high))) continue;
    bool off_low = output->three_state && output->three_state->eval(low);
    bool off_high = output->three_state && output->three_state->eval(high);
    if (arc.combinational()) {
      bool before = output->function->eval(low), after = output->function->eval(high);
      if (off_low || off_high || before == after) continue;
      edges.push_back({edge.side, edge.side_label, true, after});
      edges.push_back({edge.side, edge.side_label, false, before});
      continue;
    }
    if (off_low == off_high) continue;
    // the enabling edge leaves the level at which the output is off
    bool enabling_rise = off_low;
    bool level = output->function->eval(off_low ? high : low);
    if (arc.enable()) edges.push_back({edge.side, edge.side_label, enabling_rise, level});
    else edges.push_back({edge.side, edge.side_label, !enabling_rise, !level});
  }
  if (edges.empty()) throw CellError(cell.name + ": arc " + arc.label() + " has no edge under which it is seen");

  // a unate group of a combinational arc holds the edges of its sense, as the kit splits a non-unate pin in two; a
  // three-state group's sense must hold for its one edge
  if (arc.sense != "positive_unate" && arc.sense != "negative_unate" && arc.sense != "non_unate")
    throw CellError(cell.name + ": arc " + arc.label() + " has timing_sense '" + arc.sense + "'");
  std::vector<ArcEdge> kept;
  for (const auto& edge : edges) {
    bool follows = arc.combinational() ? edge.input_rise == edge.output_rise : edge.input_rise;
    bool against = (arc.sense == "positive_unate" && !follows) || (arc.sense == "negative_unate" && follows);
    if (against && !arc.combinational())
      throw CellError(cell.name + ": arc " + arc.label() + " is " + arc.sense + " in the kit, but the function " +
                      "gives an edge against it under " + edge.side_label);
    if (!against) kept.push_back(edge);
  }
  if (kept.empty())
    throw CellError(cell.name + ": arc " + arc.label() + " has no edge of its sense under which it is seen");
  return kept;
}

}
