#pragma once

#include "cell/cell.hpp"
#include "measure/leakage.hpp"
#include "measure/pin_cap.hpp"
#include "measure/rail.hpp"

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace urrail::measure {

struct PointResult {
  std::string role;
  std::string corner;
  double temperature = 0;
  double vdd = 0;
  std::map<std::string, double> supplies;
  std::vector<StateResult> states;
  // at the ladder voltages of the powered mode
  std::vector<PinCapacitance> capacitance;
  // every live pg arc, where the rail sweeps were run
  std::vector<RailArc> rail;
  // a point that only the rail's halving asked for holds no states until the leakage bench is run there
  bool has_leakage() const { return !states.empty(); }
};

struct ModeResult {
  cell::Mode mode = cell::Mode::powered;
  double temperature = 0;
  std::vector<double> knots;
  std::vector<PointResult> points;

  const PointResult* at(double vdd) const;
};

struct CellResult {
  std::string cell;
  std::string process;
  std::string netlist;
  std::string netlist_sha256;
  std::string rc_netlist;
  std::string rc_netlist_sha256;
  std::string models;
  std::string section;
  std::vector<ModeResult> modes;
  std::vector<PointResult> compare;
  std::vector<std::string> failures;

  bool ok() const { return failures.empty(); }
  const ModeResult* mode(cell::Mode mode) const;
};

// current of every state and pg_pin in the order of the cell's states and pg_pins
std::vector<double> curves(const cell::Cell& cell, const PointResult& point);

// C and R of every live arc in the order of the cell's arcs
std::vector<double> rail_curves(const cell::Cell& cell, cell::Mode mode, const PointResult& point);

// a point's arc by its power pin
const RailArc* rail_arc(const PointResult& point, const std::string& power);

nlohmann::json to_json(const CellResult& result);
CellResult read_result(const std::string& path);
void write_result(const std::string& path, const CellResult& result);

bool same_voltage(double a, double b);

}
