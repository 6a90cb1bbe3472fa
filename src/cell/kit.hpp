#pragma once

#include "cell/settings.hpp"
#include "liberty/liberty.hpp"

#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace urrail::cell {

struct KitError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct VoltageName {
  std::string name;
  bool supply = false;
};

struct Corner {
  std::string name;
  double temperature = 0;
  double voltage = 0;
};

class Kit {
 public:
  explicit Kit(const Settings& settings);

  const std::string& root() const { return root_; }
  std::string liberty_path(const std::string& corner) const;
  std::string lef_path() const;
  std::string magicrc() const;
  std::string models() const;
  std::string layout(const std::string& cell) const;

  // the reference corner's Liberty, read once
  const liberty::Group& reference() const;
  liberty::Group read_liberty(const std::string& corner) const;
  const liberty::Group& cell_group(const std::string& cell) const;

  double nominal_voltage() const;
  std::vector<VoltageName> voltage_names() const;
  Corner corner(const liberty::Group& library) const;
  double area(const std::string& cell) const;

 private:
  Settings settings_;
  std::string root_;
  mutable std::unique_ptr<liberty::Group> reference_;
};

std::string corner_name(const std::string& process, double temperature, double voltage);

}
