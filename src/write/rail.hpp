#pragma once

#include "cell/cell.hpp"
#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "measure/results.hpp"

#include <string>
#include <vector>

namespace urrail::write {

// a magnitude under the floor is written as the floor token and read as zero
struct RailQuantity {
  std::string name;
  std::string unit;
  double floor = 0;
};

inline const std::string floor_token = "floor";

const RailQuantity& current_quantity();

// each pg arc's columns, in the order of a rail row
const std::vector<RailQuantity>& rail_quantities();
const RailQuantity& rail_quantity(const std::string& name);

std::string arc_name(const std::string& power, const std::string& ground);

// the pg_pin or pg arc, the quantity and its unit, as in VPWR/VGND:esr[ohm]
std::string column_name(const std::string& owner, const RailQuantity& quantity);

std::string rail_text(const cell::Cell& cell, const measure::CellResult& result, const cell::Settings& settings,
                      const cell::Kit& kit, const std::string& provenance);

// the one point of a kit corner, with every pg_pin apart, from which verify reads the split of the comparison
std::string compare_rail_text(const cell::Cell& cell, const measure::CellResult& result,
                              const measure::PointResult& point, const std::string& provenance);

}
