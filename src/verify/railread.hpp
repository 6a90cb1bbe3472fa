#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace urrail::verify {

struct RailError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// a column as its header names it: the pg_pin, or the pg arc as POWER/GROUND, its quantity and its unit
struct RailColumn {
  std::string owner;
  std::string quantity;
  std::string unit;
};

// a segment as written; a rail segment has no state
struct RailSegment {
  std::string state;
  RailColumn column;
  double start = 0;
  double end = 0;
  double slope = 0;
  double at_start = 0;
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
  std::vector<RailColumn> columns;
  // state, then pin, then one value per knot
  std::map<std::string, std::map<std::string, std::vector<double>>> leakage;
  std::vector<RailSegment> segments;
  std::vector<RailColumn> rail_columns;
  std::vector<RailArcTable> arcs;
  std::vector<RailSegment> rail_segments;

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
  std::vector<std::string> corners;
  std::vector<RailGroup> groups;
  std::vector<RailMode> modes;

  const RailMode* mode(const std::string& name) const;
};

// a value written as floor reads as zero
RailTable read_rail(const std::string& path);
RailTable parse_rail(const std::string& text, const std::string& source);

// one state's current on one pg_pin, interpolated at vdd
double table_current(const RailMode& mode, const std::string& state, const std::string& pin, double vdd);

// one rail column of one pg arc, such as decap or esr, interpolated at vdd
double table_rail(const RailMode& mode, const std::string& power, const std::string& quantity, double vdd);

}
