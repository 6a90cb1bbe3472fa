#include "cell/kit.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace fs = std::filesystem;

namespace urrail::cell {

namespace {

double number(const std::string& text, const std::string& what) {
  try {
    return liberty::number(text, what);
  } catch (const liberty::ParseError& error) {
    throw KitError(error.what());
  }
}

}

Kit::Kit(const Settings& settings) : settings_(settings) {
  const char* pdk_root = std::getenv("PDK_ROOT");
  if (!pdk_root || !*pdk_root) throw KitError("PDK_ROOT is not set");
  root_ = std::string(pdk_root) + "/" + settings.kit;
  if (!fs::is_directory(root_)) throw KitError("kit " + settings.kit + ": no folder " + root_);
  std::string libs = root_ + "/libs.ref/" + settings.library;
  if (!fs::is_directory(libs)) throw KitError("kit " + settings.kit + ": no library folder " + libs);
  for (const auto& path : {liberty_path(settings.reference), lef_path(), magicrc(), models()})
    if (!fs::is_regular_file(path)) throw KitError("kit " + settings.kit + ": no file " + path);
}

std::string Kit::liberty_path(const std::string& corner) const {
  return root_ + "/libs.ref/" + settings_.library + "/lib/" + settings_.library + "__" + corner + ".lib";
}

std::string Kit::lef_path() const { return root_ + "/libs.ref/" + settings_.library + "/lef/" + settings_.library + ".lef"; }

std::string Kit::magicrc() const { return root_ + "/libs.tech/magic/" + settings_.kit + ".magicrc"; }

std::string Kit::models() const { return root_ + "/libs.tech/combined/sky130.lib.spice"; }

std::string Kit::layout(const std::string& cell) const {
  return root_ + "/libs.ref/" + settings_.library + "/mag/" + cell + ".mag";
}

const liberty::Group& Kit::reference() const {
  if (!reference_) reference_ = std::make_unique<liberty::Group>(read_liberty(settings_.reference));
  return *reference_;
}

liberty::Group Kit::read_liberty(const std::string& corner) const {
  std::string path = liberty_path(corner);
  if (!fs::is_regular_file(path)) throw KitError("kit " + settings_.kit + ": no Liberty file " + path);
  liberty::Group library;
  try {
    library = liberty::read_file(path);
  } catch (const liberty::ParseError& error) {
    throw KitError(std::string("kit Liberty garbled: ") + error.what());
  }
  if (library.type != "library") throw KitError(path + ": top group is not a library");
  return library;
}

const liberty::Group& Kit::cell_group(const std::string& cell) const {
  const liberty::Group* group = reference().child("cell", cell);
  if (!group) throw KitError("kit Liberty " + liberty_path(settings_.reference) + " has no cell " + cell);
  return *group;
}

double Kit::nominal_voltage() const {
  auto text = reference().simple("nom_voltage");
  if (!text) throw KitError(liberty_path(settings_.reference) + ": no nom_voltage");
  return number(*text, liberty_path(settings_.reference) + " nom_voltage");
}

std::vector<VoltageName> Kit::voltage_names() const {
  std::vector<VoltageName> names;
  for (const auto& attribute : reference().attributes) {
    if (attribute.name != "voltage_map") continue;
    if (attribute.values.size() != 2) throw KitError(liberty_path(settings_.reference) + ": garbled voltage_map");
    double volts = number(attribute.values[1].text, "voltage_map " + attribute.values[0].text);
    names.push_back({attribute.values[0].text, volts != 0.0});
  }
  if (names.empty()) throw KitError(liberty_path(settings_.reference) + ": no voltage_map");
  return names;
}

Corner Kit::corner(const liberty::Group& library) const {
  auto name = library.simple("default_operating_conditions");
  if (!name) throw KitError("library " + (library.names.empty() ? "" : library.names[0]) + ": no default_operating_conditions");
  const liberty::Group* conditions = library.child("operating_conditions", *name);
  if (!conditions) throw KitError("library: no operating_conditions " + *name);
  Corner corner;
  corner.name = *name;
  auto temperature = conditions->simple("temperature");
  auto voltage = conditions->simple("voltage");
  if (!temperature || !voltage) throw KitError("operating_conditions " + *name + ": no temperature or voltage");
  corner.temperature = number(*temperature, *name + " temperature");
  corner.voltage = number(*voltage, *name + " voltage");
  return corner;
}

double Kit::area(const std::string& cell) const {
  std::ifstream in(lef_path());
  if (!in) throw KitError("cannot read " + lef_path());
  std::string line;
  bool inside = false;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string keyword, name;
    words >> keyword >> name;
    if (keyword == "MACRO") inside = name == cell;
    if (inside && keyword == "END" && name == cell) break;
    if (inside && keyword == "SIZE") {
      std::string by, height;
      words >> by >> height;
      if (by != "BY") throw KitError(lef_path() + ": garbled SIZE of " + cell);
      return number(name, cell + " SIZE") * number(height, cell + " SIZE");
    }
  }
  throw KitError(lef_path() + " has no SIZE for " + cell);
}

std::string corner_name(const std::string& process, double temperature, double voltage) {
  char buffer[64];
  long celsius = std::lround(temperature);
  long millivolts = std::lround(voltage * 100.0);
  if (std::fabs(temperature - celsius) > 1e-9 || std::fabs(voltage * 100.0 - millivolts) > 1e-6)
    throw KitError("corner at " + std::to_string(temperature) + " C and " + std::to_string(voltage) +
                   " V has no kit-style name");
  // the kit writes -40 C as n40C and 25 C as 025C
  if (celsius < 0)
    std::snprintf(buffer, sizeof buffer, "%s_n%02ldC_%ldv%02ld", process.c_str(), -celsius, millivolts / 100,
                  millivolts % 100);
  else
    std::snprintf(buffer, sizeof buffer, "%s_%03ldC_%ldv%02ld", process.c_str(), celsius, millivolts / 100,
                  millivolts % 100);
  return buffer;
}

}
