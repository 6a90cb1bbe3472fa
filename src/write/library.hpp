#pragma once

#include "cell/cell.hpp"
#include "cell/kit.hpp"
#include "liberty/liberty.hpp"
#include "measure/arcs.hpp"
#include "measure/results.hpp"

#include <string>
#include <vector>

namespace urrail::write {

struct CellPoint {
  const cell::Cell* cell = nullptr;
  const measure::PointResult* point = nullptr;
  // the cell's arcs at the corner, where its arc bench was run
  const measure::ArcCorner* timing = nullptr;
};

// the when of a set of states of the side inputs, as a short sum of products in the states' pin order: empty where
// the states are every state
std::string states_when(const std::vector<cell::ArcEdge>& edges);

liberty::Group library_group(const cell::Kit& kit, const std::string& library_name, const cell::Corner& corner,
                             const std::vector<CellPoint>& cells);

std::string library_text(const liberty::Group& library, const cell::Corner& corner, const std::string& role,
                         const std::string& provenance);

std::string extrapolation_note(double temperature);

}
