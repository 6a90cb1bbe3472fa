#pragma once

#include "cell/cell.hpp"
#include "cell/settings.hpp"
#include "measure/results.hpp"

#include <string>

namespace urrail::write {

std::string rail_text(const cell::Cell& cell, const measure::CellResult& result, const cell::Settings& settings,
                      double nominal, const std::string& provenance);

}
