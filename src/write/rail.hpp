#pragma once

#include "cell/cell.hpp"
#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "measure/results.hpp"

#include <string>

namespace urrail::write {

std::string rail_text(const cell::Cell& cell, const measure::CellResult& result, const cell::Settings& settings,
                      const cell::Kit& kit, const std::string& provenance);

// the one point of a kit corner, with every pg_pin apart, from which verify reads the split of the comparison
std::string compare_rail_text(const cell::Cell& cell, const measure::CellResult& result,
                              const measure::PointResult& point, const std::string& provenance);

}
