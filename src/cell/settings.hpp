#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace urrail::cell {

struct SettingsError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Settings {
  std::string path;
  std::string kit;
  std::string library;
  std::string process;
  std::string reference;
  std::vector<std::string> compare;
  double temperature = 0;
  std::vector<double> ladder;
  int refine_depth = 0;
  std::vector<std::string> cells;
  std::vector<std::string> decap_cells;
  // the cells whose arcs CI's run characterises
  std::vector<std::string> arc_sample;
  std::string build;

  // the logic cells, then the decap list
  std::vector<std::string> all_cells() const;
};

Settings read_settings(const std::string& path);

bool temperature_qualified(double celsius);

}
