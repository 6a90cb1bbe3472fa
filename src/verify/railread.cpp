#include "verify/railread.hpp"

#include "fit/pwl.hpp"
#include "liberty/liberty.hpp"
#include "spice/deck.hpp"
#include "measure/leakage.hpp"
#include "measure/rail.hpp"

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

// a segment gives its rows to this share of their value, or to its quantity's floor
constexpr double segment_relative = 1e-6;

bool same_volts(double a, double b) { return std::fabs(a - b) <= 1e-9; }

double number(const std::string& text, const std::string& where) {
  try {
    return liberty::number(text, where);
  } catch (const liberty::ParseError& error) {
    throw RailError(error.what());
  }
}

std::string number_text(double value) { return liberty::format_number(value); }

const std::string floor_token = "floor";

// each quantity's unit, and the gmin line's floor under which it is written floor
struct Quantity {
  std::string name;
  std::string unit;
  double floor = 0;
};

const Quantity& current() {
  static const Quantity quantity{"current", "A", measure::LeakageLimits{}.line_floor};
  return quantity;
}

const Quantity* find_quantity(const std::string& name) {
  static const std::vector<Quantity> rail = {{"decap", "F", 0},
                                             {"esr", "ohm", 0},
                                             {"g_leak", "S", measure::RailLimits{}.line_floor},
                                             {"decap_min", "F", 0},
                                             {"decap_max", "F", 0}};
  if (name == current().name) return &current();
  for (const auto& quantity : rail)
    if (quantity.name == name) return &quantity;
  return nullptr;
}

std::string column_text(const RailColumn& column) {
  return column.owner + ":" + column.quantity + "[" + column.unit + "]";
}

std::string state_text(const std::string& state) { return state.empty() ? "-" : state; }

RailArcTable* arc_of(RailMode& mode, const std::string& owner) {
  for (auto& arc : mode.arcs)
    if (arc.power + "/" + arc.ground == owner) return &arc;
  return nullptr;
}

std::pair<std::string, std::string> split_unit(const std::string& token, const std::string& where) {
  size_t open = token.find('[');
  if (open == std::string::npos || open == 0 || token.size() < open + 3 || token.back() != ']' ||
      token.find_first_of("[]", open + 1) != token.size() - 1)
    throw RailError(where + ": column " + token + " gives no unit in brackets");
  return {token.substr(0, open), token.substr(open + 1, token.size() - open - 2)};
}

void expect_unit(const std::string& token, const std::string& name, const std::string& unit,
                 const std::string& where) {
  auto [found, found_unit] = split_unit(token, where);
  if (found != name) throw RailError(where + ": column " + token + " where " + name + " belongs");
  if (found_unit != unit)
    throw RailError(where + ": column " + token + " is in " + found_unit + " where " + name + " is in " + unit);
}

RailColumn parse_column(const std::string& token, const std::string& where) {
  auto [name, unit] = split_unit(token, where);
  size_t colon = name.find(':');
  if (colon == std::string::npos || colon == 0 || colon + 1 == name.size())
    throw RailError(where + ": column " + token + " names no pg_pin or pg arc and quantity");
  RailColumn column{name.substr(0, colon), name.substr(colon + 1), unit};
  const Quantity* quantity = find_quantity(column.quantity);
  if (!quantity) throw RailError(where + ": unknown column " + token);
  if (unit != quantity->unit)
    throw RailError(where + ": column " + token + " is in " + unit + " where " + quantity->name + " is in " +
                    quantity->unit);
  return column;
}

double value(const std::string& text, const RailColumn& column, const std::string& where) {
  if (text == floor_token) {
    if (find_quantity(column.quantity)->floor > 0) return 0.0;
    throw RailError(where + ": " + column_text(column) + " is never written " + floor_token);
  }
  return number(text, where);
}

void expect_segment_columns(const std::vector<std::string>& fields, size_t first, const std::string& unit,
                            const std::string& where) {
  std::vector<std::string> expected = {"start[V]", "end[V]", "slope[" + unit + "/V]", "at_start[" + unit + "]"};
  if (fields.size() != first + expected.size() || !std::equal(expected.begin(), expected.end(), fields.begin() + first))
    throw RailError(where + ": segment columns are not start[V] end[V] slope[" + unit + "/V] at_start[" + unit + "]");
}

// a segment as read, with the rows it must give back
struct Written {
  RailSegment segment;
  std::string key;
  size_t interval = 0;
  std::string where;
};

Written read_segment(const std::vector<std::string>& fields, size_t first, const RailColumn& column,
                     const std::vector<double>& knots, const std::string& key, const std::string& where) {
  Written written;
  written.segment.column = column;
  written.segment.start = number(fields[first], where);
  written.segment.end = number(fields[first + 1], where);
  written.segment.slope = number(fields[first + 2], where);
  written.segment.at_start = value(fields[first + 3], column, where);
  written.key = key;
  written.where = where;
  for (written.interval = 0; written.interval + 1 < knots.size(); ++written.interval)
    if (same_volts(knots[written.interval], written.segment.start) &&
        same_volts(knots[written.interval + 1], written.segment.end))
      return written;
  throw RailError(where + ": segment from " + fields[first] + " to " + fields[first + 1] +
                  " V does not join two neighbouring knots");
}

// each segment against its column's rows, and one segment in every interval of every column
void check_segments(const std::vector<double>& knots, const std::vector<Written>& written,
                    const std::map<std::string, const std::vector<double>*>& columns, const std::string& where) {
  std::map<std::string, std::vector<int>> counts;
  for (const auto& [key, values] : columns) counts[key].assign(knots.size() - 1, 0);
  for (const auto& entry : written) {
    const RailSegment& segment = entry.segment;
    const std::vector<double>& rows = *columns.at(entry.key);
    if (++counts[entry.key][entry.interval] > 1)
      throw RailError(entry.where + ": a second segment of " + entry.key + " from " + number_text(segment.start) +
                      " V");
    double floor = find_quantity(segment.column.quantity)->floor;
    auto misses = [&](double given, double row) {
      return std::fabs(given - row) > std::max(segment_relative * std::fabs(row), floor);
    };
    double at_end = segment.at_start + segment.slope * (segment.end - segment.start);
    if (misses(segment.at_start, rows[entry.interval]) || misses(at_end, rows[entry.interval + 1]))
      throw RailError(entry.where + ": segment of " + entry.key + " gives " + number_text(segment.at_start) +
                      " and " + number_text(at_end) + " where its rows give " + number_text(rows[entry.interval]) +
                      " and " + number_text(rows[entry.interval + 1]));
  }
  for (const auto& [key, count] : counts)
    for (size_t interval = 0; interval < count.size(); ++interval)
      if (count[interval] == 0)
        throw RailError(where + ": " + key + " has no segment from " + number_text(knots[interval]) + " to " +
                        number_text(knots[interval + 1]) + " V");
}

// the lines of a mode, in the order that they must come
enum class Section { start, leakage, segments, arcs, rail, rail_segments };

}

RailTable parse_rail(const std::string& text, const std::string& source) {
  RailTable table;
  RailMode* mode = nullptr;
  Section section = Section::start;
  std::vector<Written> segments, rail_segments;
  size_t rail_rows = 0;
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
    } else if (keyword == "corners" && !fields.empty() && !mode) {
      table.corners = fields;
    } else if (keyword == "process" || keyword == "netlist" || keyword == "netlist_rc" || keyword == "models" ||
               keyword == "method") {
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
      section = Section::start;
      segments.clear();
      rail_segments.clear();
      rail_rows = 0;
    } else if (!mode) {
      throw RailError(where + ": unexpected line '" + line + "'");
    } else if (keyword == "supply" && fields.size() == 2) {
      mode->supplies[fields[0]] = fields[1];
    } else if (keyword == "knots" && !fields.empty() && mode->knots.empty()) {
      for (const auto& field : fields) {
        mode->knots.push_back(number(field, where));
        if (mode->knots.size() > 1 && !(mode->knots.back() > mode->knots[mode->knots.size() - 2]))
          throw RailError(where + ": knots must rise");
      }
    } else if (keyword == "columns" && fields.size() >= 3 && fields[1] == "state" && section == Section::start) {
      expect_unit(fields[0], "vdd", "V", where);
      for (auto field = fields.begin() + 2; field != fields.end(); ++field) {
        RailColumn column = parse_column(*field, where);
        if (column.quantity != current().name)
          throw RailError(where + ": column " + *field + " is not a pg_pin's current");
        if (std::find(mode->pins.begin(), mode->pins.end(), column.owner) != mode->pins.end())
          throw RailError(where + ": column " + *field + " twice");
        mode->pins.push_back(column.owner);
        mode->columns.push_back(column);
      }
      section = Section::leakage;
    } else if (keyword == "leakage" && section == Section::leakage && fields.size() == mode->columns.size() + 2) {
      double vdd = number(fields[0], where);
      // a cell without inputs has one state, whose when string is empty
      auto& state = mode->leakage[fields[1] == "-" ? "" : fields[1]];
      size_t knot = state.empty() ? 0 : state.begin()->second.size();
      if (knot >= mode->knots.size() || !same_volts(mode->knots[knot], vdd))
        throw RailError(where + ": row at " + fields[0] + " V is not the next knot of state " + fields[1]);
      for (size_t column = 0; column < mode->columns.size(); ++column)
        state[mode->pins[column]].push_back(value(fields[column + 2], mode->columns[column], where));
    } else if (keyword == "columns" && !fields.empty() && fields[0] == "state" && section == Section::leakage) {
      if (fields.size() < 2 || fields[1] != "column")
        throw RailError(where + ": segment columns do not begin with state column");
      expect_segment_columns(fields, 2, current().unit, where);
      section = Section::segments;
    } else if (keyword == "segment" && section == Section::segments && fields.size() == 6) {
      std::string state = fields[0] == "-" ? "" : fields[0];
      if (!mode->leakage.count(state)) throw RailError(where + ": segment of unknown state " + fields[0]);
      RailColumn column = parse_column(fields[1], where);
      if (std::find(mode->pins.begin(), mode->pins.end(), column.owner) == mode->pins.end() ||
          column.quantity != current().name)
        throw RailError(where + ": segment of unknown column " + fields[1]);
      segments.push_back(
          read_segment(fields, 2, column, mode->knots, state_text(state) + " " + column_text(column), where));
      segments.back().segment.state = state;
    } else if (keyword == "arc" && fields.size() >= 3 && fields[1] == "moves" &&
               (section == Section::leakage || section == Section::segments || section == Section::arcs)) {
      size_t slash = fields[0].find('/');
      if (slash == std::string::npos || slash == 0 || slash + 1 == fields[0].size())
        throw RailError(where + ": arc " + fields[0] + " is not POWER/GROUND");
      std::string power = fields[0].substr(0, slash);
      if (mode->arc(power)) throw RailError(where + ": arc " + fields[0] + " twice");
      if (fields[2] != power) throw RailError(where + ": arc " + fields[0] + " does not move its own pin first");
      mode->arcs.push_back({power, fields[0].substr(slash + 1), {fields.begin() + 2, fields.end()}, {}});
      section = Section::arcs;
    } else if (keyword == "columns" && fields.size() >= 2 && fields[0].rfind("vdd", 0) == 0 && fields[1] != "state" &&
               mode->arcs.empty()) {
      throw RailError(where + ": rail columns before any arc");
    } else if (keyword == "columns" && fields.size() >= 2 && section == Section::arcs) {
      expect_unit(fields[0], "vdd", "V", where);
      for (auto field = fields.begin() + 1; field != fields.end(); ++field) {
        RailColumn column = parse_column(*field, where);
        if (column.quantity == current().name)
          throw RailError(where + ": column " + *field + " is not a pg arc's");
        RailArcTable* arc = arc_of(*mode, column.owner);
        if (!arc) throw RailError(where + ": column " + *field + " names an unknown arc");
        for (const auto& known : mode->rail_columns)
          if (known.owner == column.owner && known.quantity == column.quantity)
            throw RailError(where + ": column " + *field + " twice");
        mode->rail_columns.push_back(column);
        arc->values.emplace(column.quantity, std::vector<double>{});
      }
      section = Section::rail;
    } else if (keyword == "rail" && section == Section::rail && fields.size() == mode->rail_columns.size() + 1) {
      double vdd = number(fields[0], where);
      if (rail_rows >= mode->knots.size() || !same_volts(mode->knots[rail_rows], vdd))
        throw RailError(where + ": rail row at " + fields[0] + " V is not the next knot");
      for (size_t index = 0; index < mode->rail_columns.size(); ++index) {
        const RailColumn& column = mode->rail_columns[index];
        arc_of(*mode, column.owner)->values[column.quantity].push_back(value(fields[index + 1], column, where));
      }
      ++rail_rows;
    } else if (keyword == "columns" && !fields.empty() && fields[0] == "column" && section == Section::rail) {
      expect_segment_columns(fields, 1, "unit", where);
      section = Section::rail_segments;
    } else if (keyword == "rail_segment" && section == Section::rail_segments && fields.size() == 5) {
      RailColumn column = parse_column(fields[0], where);
      auto known = std::find_if(mode->rail_columns.begin(), mode->rail_columns.end(), [&](const RailColumn& entry) {
        return entry.owner == column.owner && entry.quantity == column.quantity;
      });
      if (known == mode->rail_columns.end()) throw RailError(where + ": segment of unknown column " + fields[0]);
      rail_segments.push_back(read_segment(fields, 1, column, mode->knots, column_text(column), where));
    } else if (keyword == "end" && fields.size() == 1 && fields[0] == "mode") {
      for (const auto& [state, pins] : mode->leakage)
        for (const auto& [pin, values] : pins)
          if (values.size() != mode->knots.size())
            throw RailError(where + ": state " + state + " lacks rows at some knots");
      if (mode->leakage.empty() || mode->knots.empty()) throw RailError(where + ": mode without a table");
      for (const auto& arc : mode->arcs) {
        if (arc.values.empty()) throw RailError(where + ": arc " + arc.power + " has no rail columns");
        for (const auto& [quantity, values] : arc.values)
          if (values.size() != mode->knots.size())
            throw RailError(where + ": arc " + arc.power + " lacks rail rows at some knots");
      }
      for (const auto& group : table.groups)
        for (const auto& pin : group.pins)
          if (std::find(mode->pins.begin(), mode->pins.end(), pin) == mode->pins.end())
            throw RailError(where + ": group " + group.pin + " names " + pin + ", which has no column");

      // segments, which a single knot does without
      if (mode->knots.size() > 1) {
        std::map<std::string, const std::vector<double>*> columns;
        for (const auto& [state, pins] : mode->leakage)
          for (size_t column = 0; column < mode->columns.size(); ++column)
            columns[state_text(state) + " " + column_text(mode->columns[column])] = &pins.at(mode->pins[column]);
        check_segments(mode->knots, segments, columns, where);
        columns.clear();
        for (const auto& column : mode->rail_columns)
          columns[column_text(column)] = &arc_of(*mode, column.owner)->values.at(column.quantity);
        check_segments(mode->knots, rail_segments, columns, where);
      }
      for (const auto& entry : segments) mode->segments.push_back(entry.segment);
      for (const auto& entry : rail_segments) mode->rail_segments.push_back(entry.segment);
      mode = nullptr;
    } else {
      throw RailError(where + ": unexpected line '" + line + "'");
    }
  }
  if (mode) throw RailError(source + ": mode " + mode->mode + " has no end");
  if (table.cell.empty() || !has_temperature || table.corners.empty() || table.modes.empty() || table.groups.empty())
    throw RailError(source + ": cell, temperature, corners, groups or modes missing");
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
