#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace urrail::verify {

struct RailError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct RailMode {
  std::string mode;
  std::map<std::string, std::string> supplies;
  std::vector<double> knots;
  std::vector<std::string> pins;
  // state, then pin, then one value per knot
  std::map<std::string, std::map<std::string, std::vector<double>>> leakage;
};

struct RailTable {
  std::string cell;
  double temperature = 0;
  std::string range;
  std::vector<RailMode> modes;

  const RailMode* mode(const std::string& name) const;
};

RailTable read_rail(const std::string& path);
RailTable parse_rail(const std::string& text, const std::string& source);

}
