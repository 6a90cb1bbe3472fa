#pragma once

#include "cell/function.hpp"
#include "cell/kit.hpp"

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace urrail::cell {

struct CellError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct PgPin {
  std::string name;
  std::string type;
  std::string voltage_name;
  std::string related_bias_pin;
  std::string physical_connection;

  bool power() const;
  bool ground() const;
  bool well() const;
};

// a power pin's leakage_power group, and the pins whose currents it holds, the power pin first
struct LeakageGroup {
  std::string pin;
  std::vector<std::string> pins;
};

// a supply pair of the rail sweeps: the power pin with every pin that moves with it, against the ground pin
struct PgArc {
  std::string power;
  std::string ground;
  std::vector<std::string> moved;
};

struct Pin {
  std::string name;
  std::string direction;
  std::optional<Function> function;
  std::optional<Function> three_state;
  std::string related_power_pin;
  std::string related_ground_pin;
  std::string power_down_function;
  std::string nextstate_type;
  bool clock = false;
};

// an ff group: the stored bit and its complement, taken on the rising edge of clocked_on
struct FlipFlop {
  std::string state;
  std::string inverted;
  std::string clocked_on;
  Function next_state;
};

struct TestPin {
  std::string name;
  std::string direction;
  std::string function;
  std::string signal_type;
};

// the test_cell group: the cell's function with its scan path left out, for test insertion
struct TestCell {
  FlipFlop ff;
  std::vector<TestPin> pins;
};

struct State {
  std::vector<std::pair<std::string, bool>> inputs;
  // the ff's variables in a stored state, the stored bit first
  std::vector<std::pair<std::string, bool>> stored;
  std::string when;

  std::map<std::string, bool> values() const;
  std::optional<bool> stored_bit() const;
};

// how a stored state is reached: the inputs' levels before the clock's rising edge, which stores the bit
struct Clocking {
  std::string clock;
  std::map<std::string, bool> load;
};

// a timing group of the kit's Liberty, by its structure alone: no value of it is read
struct TimingArc {
  std::string pin;
  std::string related_pin;
  std::string sense;
  std::string type;
  std::string when;

  bool combinational() const { return type == "combinational"; }
  bool enable() const { return type == "three_state_enable"; }
  bool disable() const { return type == "three_state_disable"; }
  // an input's own edges, under which no output moves, on the circuit of its pin's arcs
  bool still() const { return type == "still"; }
  // the group's name in reports: Y<A, with its when where it has one
  std::string label() const;
};

// one simulated edge of an arc: the other inputs held, the related pin's edge and the output's. A disable arc's
// output rises when it leaves 0 for Z; an enable arc's output starts at the rail it leaves.
struct ArcEdge {
  std::vector<std::pair<std::string, bool>> side;
  std::string side_label;
  bool input_rise = false;
  bool output_rise = false;
  // an input's own edge under which the circuit's output is off, and floats at a level that is not judged
  bool floating = false;
};

// powered: every power pin at the corner voltage; primary_off: primary power at 0 V, the backup rail kept
enum class Mode { powered, primary_off };

std::string mode_name(Mode mode);
Mode mode_from_name(const std::string& name);

struct Cell {
  std::string name;
  double area = 0;
  std::string footprint;
  bool always_on = false;
  std::vector<PgPin> pg_pins;
  std::vector<Pin> pins;
  std::vector<std::string> ports;
  std::vector<State> states;
  std::vector<LeakageGroup> groups;
  std::vector<PgArc> arcs;
  std::vector<TimingArc> timing;
  std::optional<FlipFlop> ff;
  std::optional<TestCell> test_cell;
  // the output whose function is the stored bit, named in the when strings
  std::string stored_pin;

  bool sequential() const { return ff.has_value(); }

  std::vector<std::string> inputs() const;
  std::vector<std::string> outputs() const;
  const PgPin* pg_pin(const std::string& name) const;
  const Pin* pin(const std::string& name) const;
  std::string backup_power() const;
  std::vector<Mode> modes() const;

  double pg_voltage(const std::string& pg_pin, Mode mode, double vdd) const;
  std::map<std::string, double> sources(const State& state, Mode mode, double vdd) const;

  // an output's expected level in a state, or nothing where a three-state output is off
  std::optional<bool> expected(const Pin& output, const State& state) const;

  // the data levels that store the state's bit, changing as few of the state's inputs as can be, the first in
  // alphabetical order before the later ones
  Clocking clocking(const State& state) const;
};

// every edge under which an arc is simulated: each assignment of the other inputs that the group's when allows and
// under which the output follows the related pin (the Boolean difference), with the output enabled on both sides of
// a combinational edge; a three-state arc takes its enabling or disabling edge in every allowed assignment
std::vector<ArcEdge> arc_edges(const Cell& cell, const TimingArc& arc);

// the edges of an input under which no output moves: each assignment of the other inputs under which every output
// keeps its level, or stays off, across both of the input's levels; floating where the first output, on whose
// circuit the edges run, stays off
std::vector<ArcEdge> still_edges(const Cell& cell, const std::string& input);

// one arc for each leakage group, whose pins move together, against the cell's one primary ground
std::vector<PgArc> pg_arcs(const std::string& cell, const std::vector<PgPin>& pg_pins,
                           const std::vector<LeakageGroup>& groups);

// one group for each primary or backup power pin, holding the n-well that the kit names as its related_bias_pin,
// or, in a cell with a backup power pin, every n-well
std::vector<LeakageGroup> leakage_groups(const std::string& cell, const std::vector<PgPin>& pg_pins);

Cell describe(const Kit& kit, const std::string& cell, const std::vector<std::string>& ports);

std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell);

std::vector<State> input_states(const std::vector<std::string>& inputs);

// every combination of the inputs and the stored bit, the bit last and named by the output that shows it
std::vector<State> stored_states(const std::vector<std::string>& inputs, const FlipFlop& ff, const std::string& pin);

// the element lines of a netlist's subcircuit, continuation lines joined
std::vector<std::string> subckt_body(const std::string& netlist, const std::string& cell);

// the nodes of a netlist's subcircuit that are not its ports, in alphabetical order
std::vector<std::string> internal_nodes(const std::string& netlist, const std::string& cell);

}
