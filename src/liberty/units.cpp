#include "liberty/liberty.hpp"

#include <cctype>
#include <cmath>
#include <map>

namespace urrail::liberty {

double number(const std::string& text, const std::string& where) {
  size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (text.empty() || used != text.size() || !std::isfinite(value))
    throw ParseError(where + ": '" + text + "' is not a number");
  return value;
}

double unit_scale(const std::string& unit, char base) {
  size_t digits = 0;
  while (digits < unit.size() && (std::isdigit(static_cast<unsigned char>(unit[digits])) || unit[digits] == '.'))
    ++digits;
  if (digits == 0 || unit.size() < digits + 1 || unit.back() != base)
    throw ParseError("unit '" + unit + "' is not a number and a " + std::string(1, base) + " unit");
  double factor = std::stod(unit.substr(0, digits));
  std::string prefix = unit.substr(digits, unit.size() - digits - 1);
  static const std::map<std::string, double> prefixes = {{"", 1},     {"m", 1e-3},  {"u", 1e-6},
                                                         {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
  auto found = prefixes.find(prefix);
  if (found == prefixes.end()) throw ParseError("unit '" + unit + "' has an unknown prefix");
  return factor * found->second;
}

double capacitance_unit(const Group& library) {
  const Attribute* attribute = library.attribute("capacitive_load_unit");
  if (!attribute || !attribute->complex || attribute->values.size() != 2)
    throw ParseError("library has no capacitive_load_unit (factor, unit)");
  double factor = number(attribute->values[0].text, "capacitive_load_unit");
  std::string unit = attribute->values[1].text;
  for (auto& c : unit) c = std::tolower(static_cast<unsigned char>(c));
  return factor * unit_scale("1" + unit, 'f');
}

}
