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
  // the signoff configuration that signs this run's release, whose pending rows list a cell left out; set by the
  // command line, urrail under make test and library under the main job
  std::string signoff = "urrail";

  // the logic cells, then the decap list
  std::vector<std::string> all_cells() const;
};

// the pending key of a cell absent from a released corner, under the configuration that signs the release
std::string present_key(const std::string& signoff, const std::string& cell, const std::string& corner);

Settings read_settings(const std::string& path);

bool temperature_qualified(double celsius);

}
