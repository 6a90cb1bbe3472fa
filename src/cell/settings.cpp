#include "cell/settings.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <set>

namespace urrail::cell {

namespace {

const std::set<std::string> known_keys = {"kit",    "library", "process", "reference",    "compare",
                                          "temperature", "ladder",  "refine_depth", "cells", "decap_cells",
                                          "arc_sample", "build"};

std::string need_string(const toml::table& table, const std::string& key, const std::string& path) {
  auto value = table[key].value<std::string>();
  if (!value || value->empty()) throw SettingsError(path + ": '" + key + "' must be a non-empty string");
  return *value;
}

std::vector<std::string> string_list(const toml::table& table, const std::string& key, const std::string& path,
                                     bool required) {
  std::vector<std::string> out;
  const toml::node* node = table.get(key);
  if (!node) {
    if (required) throw SettingsError(path + ": '" + key + "' is missing");
    return out;
  }
  const toml::array* array = node->as_array();
  if (!array) throw SettingsError(path + ": '" + key + "' must be a list of strings");
  for (const auto& item : *array) {
    auto text = item.value<std::string>();
    if (!text || text->empty()) throw SettingsError(path + ": '" + key + "' must be a list of strings");
    if (std::find(out.begin(), out.end(), *text) != out.end())
      throw SettingsError(path + ": '" + key + "' names " + *text + " twice");
    out.push_back(*text);
  }
  return out;
}

}

std::vector<std::string> Settings::all_cells() const {
  std::vector<std::string> out = cells;
  out.insert(out.end(), decap_cells.begin(), decap_cells.end());
  return out;
}

std::string present_key(const std::string& signoff, const std::string& cell, const std::string& corner) {
  return signoff + ":liberty:" + cell + "/" + corner + "/present";
}

bool temperature_qualified(double celsius) { return celsius >= -40.0 && celsius <= 125.0; }

Settings read_settings(const std::string& path) {
  toml::table table;
  try {
    table = toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    throw SettingsError(path + ": " + std::string(error.description()));
  }

  for (const auto& [key, value] : table)
    if (!known_keys.count(std::string(key.str()))) throw SettingsError(path + ": unknown key '" + std::string(key.str()) + "'");

  Settings settings;
  settings.path = path;
  settings.kit = need_string(table, "kit", path);
  settings.library = need_string(table, "library", path);
  settings.process = need_string(table, "process", path);
  settings.reference = need_string(table, "reference", path);
  settings.compare = string_list(table, "compare", path, true);
  settings.cells = string_list(table, "cells", path, true);
  settings.decap_cells = string_list(table, "decap_cells", path, false);
  settings.arc_sample = string_list(table, "arc_sample", path, false);
  settings.build = table["build"].value_or(std::string("build"));
  if (settings.cells.empty()) throw SettingsError(path + ": 'cells' is empty");
  auto all = settings.all_cells();
  for (size_t i = 0; i < all.size(); ++i)
    if (std::find(all.begin(), all.begin() + i, all[i]) != all.begin() + i)
      throw SettingsError(path + ": " + all[i] + " is named twice in 'cells' and 'decap_cells'");
  for (const auto& name : settings.arc_sample)
    if (std::find(settings.cells.begin(), settings.cells.end(), name) == settings.cells.end())
      throw SettingsError(path + ": 'arc_sample' names " + name + ", which is not in 'cells'");
  if (settings.compare.empty() || settings.compare.front() != settings.reference)
    throw SettingsError(path + ": 'compare' must start with the reference corner " + settings.reference);

  auto temperature = table["temperature"].value<double>();
  if (!temperature || !std::isfinite(*temperature)) throw SettingsError(path + ": 'temperature' must be a number");
  settings.temperature = *temperature;

  const toml::array* ladder = table["ladder"].as_array();
  if (!ladder || ladder->empty()) throw SettingsError(path + ": 'ladder' must be a list of fractions");
  for (const auto& item : *ladder) {
    auto fraction = item.value<double>();
    if (!fraction || !std::isfinite(*fraction) || *fraction <= 0.0) throw SettingsError(path + ": 'ladder' must hold positive fractions");
    if (!settings.ladder.empty() && *fraction <= settings.ladder.back())
      throw SettingsError(path + ": 'ladder' must rise");
    settings.ladder.push_back(*fraction);
  }
  if (settings.ladder.size() < 2) throw SettingsError(path + ": 'ladder' needs two points or more");

  auto depth = table["refine_depth"].value<int64_t>();
  if (!depth || *depth < 0 || *depth > 6) throw SettingsError(path + ": 'refine_depth' must be 0 to 6");
  settings.refine_depth = static_cast<int>(*depth);
  return settings;
}

}
