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

struct Pin {
  std::string name;
  std::string direction;
  std::optional<Function> function;
  std::optional<Function> three_state;
  std::string related_power_pin;
  std::string related_ground_pin;
  std::string power_down_function;
  bool clock = false;
};

struct State {
  std::vector<std::pair<std::string, bool>> inputs;
  std::string when;

  std::map<std::string, bool> values() const;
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
};

// one group for each primary or backup power pin, holding the n-well that the kit names as its related_bias_pin,
// or, in a cell with a backup power pin, every n-well
std::vector<LeakageGroup> leakage_groups(const std::string& cell, const std::vector<PgPin>& pg_pins);

Cell describe(const Kit& kit, const std::string& cell, const std::vector<std::string>& ports);

std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell);

std::vector<State> input_states(const std::vector<std::string>& inputs);

}
