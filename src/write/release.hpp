#pragma once

#include "cell/kit.hpp"
#include "cell/settings.hpp"

#include <string>

namespace urrail::write {

// copies the cells that passed every check into build/lib and build/rail
void release(const cell::Settings& settings, const cell::Kit& kit, const std::string& provenance);

}
