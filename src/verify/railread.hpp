#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace urrail::verify {

struct RailError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// a pg arc's rail columns: each quantity, one value per knot
struct RailArcTable {
  std::string power;
  std::string ground;
  std::vector<std::string> moved;
  std::map<std::string, std::vector<double>> values;
};

struct RailMode {
  std::string mode;
  std::map<std::string, std::string> supplies;
  std::vector<double> knots;
  std::vector<std::string> pins;
  // state, then pin, then one value per knot
  std::map<std::string, std::map<std::string, std::vector<double>>> leakage;
  std::vector<std::string> rail_columns;
  std::vector<RailArcTable> arcs;

  const RailArcTable* arc(const std::string& power) const;
};

struct RailGroup {
  std::string pin;
  std::vector<std::string> pins;
};

struct RailTable {
  std::string cell;
  double temperature = 0;
  std::string range;
  std::vector<RailGroup> groups;
  std::vector<RailMode> modes;

  const RailMode* mode(const std::string& name) const;
};

RailTable read_rail(const std::string& path);
RailTable parse_rail(const std::string& text, const std::string& source);

// one state's current on one pg_pin, interpolated at vdd
double table_current(const RailMode& mode, const std::string& state, const std::string& pin, double vdd);

// one rail column of one pg arc, such as decap or esr, interpolated at vdd
double table_rail(const RailMode& mode, const std::string& power, const std::string& quantity, double vdd);

}
