#pragma once

#include "cell/kit.hpp"
#include "cell/settings.hpp"

#include "write/kit_timing.hpp"

#include <functional>
#include <map>
#include <string>

namespace urrail::write {

std::string kit_timing_path(const cell::Settings& settings);

// the kit timing of every cell that the reference corner's comparison library times, from signoff's run of
// signoff/compare.toml on that very file
std::map<std::string, KitTiming> judged_kit_timing(const cell::Settings& settings);

// copies into build/lib and build/rail the cells that passed every check and whose kit timing median is within
// the bound; a cell left out by its timing must be listed
void release(const cell::Settings& settings, const cell::Kit& kit, const std::string& provenance,
             const std::function<bool(const std::string&)>& listed);

}
