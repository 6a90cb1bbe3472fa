#include "verify/railread.hpp"

#include "fit/pwl.hpp"
#include "liberty/liberty.hpp"
#include "spice/deck.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace urrail::verify {

const RailMode* RailTable::mode(const std::string& name) const {
  for (const auto& entry : modes)
    if (entry.mode == name) return &entry;
  return nullptr;
}

const RailArcTable* RailMode::arc(const std::string& power) const {
  for (const auto& entry : arcs)
    if (entry.power == power) return &entry;
  return nullptr;
}

namespace {

double number(const std::string& text, const std::string& where) {
  try {
    return liberty::number(text, where);
  } catch (const liberty::ParseError& error) {
    throw RailError(error.what());
  }
}

}

RailTable parse_rail(const std::string& text, const std::string& source) {
  RailTable table;
  RailMode* mode = nullptr;
  bool leakage_columns = false;
  std::istringstream lines(text);
  std::string line;
  int number_of_line = 0;
  bool has_temperature = false;

  while (std::getline(lines, line)) {
    ++number_of_line;
    std::string where = source + ":" + std::to_string(number_of_line);
    std::istringstream words(line);
    std::string keyword;
    if (!(words >> keyword) || keyword[0] == '#') continue;
    std::vector<std::string> fields;
    for (std::string field; words >> field;) fields.push_back(field);

    if (keyword == "cell" && fields.size() == 1) {
      table.cell = fields[0];
    } else if (keyword == "temperature" && fields.size() == 1) {
      table.temperature = number(fields[0], where);
      has_temperature = true;
    } else if (keyword == "range" && !fields.empty()) {
      table.range = line.substr(line.find("range") + 6);
    } else if (keyword == "process" || keyword == "netlist" || keyword == "netlist_rc" || keyword == "models" ||
               keyword == "units" || keyword == "method") {
      continue;
    } else if (keyword == "group" && fields.size() >= 2 && !mode) {
      if (fields[1] != fields[0]) throw RailError(where + ": group " + fields[0] + " does not hold its own pin first");
      for (const auto& group : table.groups)
        if (group.pin == fields[0]) throw RailError(where + ": group " + fields[0] + " twice");
      table.groups.push_back({fields[0], {fields.begin() + 1, fields.end()}});
    } else if (keyword == "mode" && fields.size() == 1) {
      if (mode) throw RailError(where + ": mode " + fields[0] + " opens before the last one ends");
      table.modes.push_back(RailMode{});
      mode = &table.modes.back();
      mode->mode = fields[0];
      leakage_columns = false;
    } else if (!mode) {
      throw RailError(where + ": unexpected line '" + line + "'");
    } else if (keyword == "supply" && fields.size() == 2) {
      mode->supplies[fields[0]] = fields[1];
    } else if (keyword == "knots" && !fields.empty()) {
      for (const auto& field : fields) {
        mode->knots.push_back(number(field, where));
        if (mode->knots.size() > 1 && !(mode->knots.back() > mode->knots[mode->knots.size() - 2]))
          throw RailError(where + ": knots must rise");
      }
    } else if (keyword == "columns" && fields.size() >= 3 && fields[0] == "vdd" && fields[1] == "state") {
      mode->pins.assign(fields.begin() + 2, fields.end());
      leakage_columns = true;
    } else if (keyword == "columns" && fields.size() >= 1 && fields[0] == "state") {
      leakage_columns = false;
    } else if (keyword == "arc" && fields.size() >= 3 && mode->rail_columns.empty()) {
      if (mode->arc(fields[0])) throw RailError(where + ": arc " + fields[0] + " twice");
      if (fields[2] != fields[0]) throw RailError(where + ": arc " + fields[0] + " does not move its own pin first");
      mode->arcs.push_back({fields[0], fields[1], {fields.begin() + 2, fields.end()}, {}});
    } else if (keyword == "columns" && fields.size() >= 3 && fields[0] == "vdd" && fields[1] == "arc") {
      if (mode->arcs.empty()) throw RailError(where + ": rail columns before any arc");
      mode->rail_columns.assign(fields.begin() + 2, fields.end());
      leakage_columns = false;
    } else if (keyword == "columns" && fields.size() >= 2 && fields[0] == "arc" && fields[1] == "quantity") {
      continue;
    } else if (keyword == "rail" && !mode->rail_columns.empty() && fields.size() == mode->rail_columns.size() + 2) {
      double vdd = number(fields[0], where);
      auto found = std::find_if(mode->arcs.begin(), mode->arcs.end(),
                                [&](const RailArcTable& arc) { return arc.power == fields[1]; });
      if (found == mode->arcs.end()) throw RailError(where + ": rail row of arc " + fields[1] + ", which has no arc line");
      size_t knot = found->values.empty() ? 0 : found->values.begin()->second.size();
      if (knot >= mode->knots.size() || std::fabs(mode->knots[knot] - vdd) > 1e-9)
        throw RailError(where + ": row at " + fields[0] + " V is not the next knot of arc " + fields[1]);
      for (size_t column = 0; column < mode->rail_columns.size(); ++column)
        found->values[mode->rail_columns[column]].push_back(number(fields[column + 2], where));
    } else if (keyword == "rail_segment") {
      continue;
    } else if (keyword == "leakage" && leakage_columns && fields.size() == mode->pins.size() + 2) {
      double vdd = number(fields[0], where);
      // a cell without inputs has one state, whose when string is empty
      auto& state = mode->leakage[fields[1] == "-" ? "" : fields[1]];
      size_t knot = state.empty() ? 0 : state.begin()->second.size();
      if (knot >= mode->knots.size() || std::fabs(mode->knots[knot] - vdd) > 1e-9)
        throw RailError(where + ": row at " + fields[0] + " V is not the next knot of state " + fields[1]);
      for (size_t pin = 0; pin < mode->pins.size(); ++pin)
        state[mode->pins[pin]].push_back(number(fields[pin + 2], where));
    } else if (keyword == "segment") {
      continue;
    } else if (keyword == "end" && fields.size() == 1 && fields[0] == "mode") {
      for (const auto& [state, pins] : mode->leakage)
        for (const auto& [pin, values] : pins)
          if (values.size() != mode->knots.size())
            throw RailError(where + ": state " + state + " lacks rows at some knots");
      if (mode->leakage.empty() || mode->knots.empty()) throw RailError(where + ": mode without a table");
      for (const auto& arc : mode->arcs) {
        if (arc.values.empty()) throw RailError(where + ": arc " + arc.power + " has no rail rows");
        for (const auto& [quantity, values] : arc.values)
          if (values.size() != mode->knots.size())
            throw RailError(where + ": arc " + arc.power + " lacks rail rows at some knots");
      }
      for (const auto& group : table.groups)
        for (const auto& pin : group.pins)
          if (std::find(mode->pins.begin(), mode->pins.end(), pin) == mode->pins.end())
            throw RailError(where + ": group " + group.pin + " names " + pin + ", which has no column");
      mode = nullptr;
    } else {
      throw RailError(where + ": unexpected line '" + line + "'");
    }
  }
  if (mode) throw RailError(source + ": mode " + mode->mode + " has no end");
  if (table.cell.empty() || !has_temperature || table.modes.empty() || table.groups.empty())
    throw RailError(source + ": cell, temperature, groups or modes missing");
  return table;
}

double table_current(const RailMode& mode, const std::string& state, const std::string& pin, double vdd) {
  auto found_state = mode.leakage.find(state);
  if (found_state == mode.leakage.end()) throw RailError("the rail table has no state " + state);
  auto found_pin = found_state->second.find(pin);
  if (found_pin == found_state->second.end())
    throw RailError("the rail table has no pin " + pin + " in state " + state);
  try {
    return fit::interpolate(mode.knots, found_pin->second, vdd);
  } catch (const fit::FitError& error) {
    throw RailError(std::string("the rail table of ") + mode.mode + ": " + error.what());
  }
}

double table_rail(const RailMode& mode, const std::string& power, const std::string& quantity, double vdd) {
  const RailArcTable* arc = mode.arc(power);
  if (!arc) throw RailError("the rail table of " + mode.mode + " has no arc " + power);
  auto found = arc->values.find(quantity);
  if (found == arc->values.end()) throw RailError("the rail table has no " + quantity + " column for arc " + power);
  try {
    return fit::interpolate(mode.knots, found->second, vdd);
  } catch (const fit::FitError& error) {
    throw RailError(std::string("the rail table of ") + mode.mode + ": " + error.what());
  }
}

RailTable read_rail(const std::string& path) {
  std::string text;
  try {
    text = spice::read_text_file(path);
  } catch (const std::exception&) {
    throw RailError("cannot read rail table " + path);
  }
  return parse_rail(text, path);
}

}
