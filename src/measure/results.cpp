#include "measure/results.hpp"

#include "spice/cache.hpp"
#include "spice/deck.hpp"

#include <cmath>
#include <stdexcept>

namespace urrail::measure {

bool same_voltage(double a, double b) { return std::fabs(a - b) < 1e-9; }

const PointResult* ModeResult::at(double vdd) const {
  for (const auto& point : points)
    if (same_voltage(point.vdd, vdd)) return &point;
  return nullptr;
}

const ModeResult* CellResult::mode(cell::Mode wanted) const {
  for (const auto& result : modes)
    if (result.mode == wanted) return &result;
  return nullptr;
}

std::vector<double> curves(const cell::Cell& cell, const PointResult& point) {
  std::vector<double> values;
  if (point.states.size() != cell.states.size()) throw std::runtime_error(cell.name + ": state count differs");
  for (size_t i = 0; i < cell.states.size(); ++i) {
    const StateResult& state = point.states[i];
    if (state.when != cell.states[i].when || !state.ok)
      throw std::runtime_error(cell.name + ": no result for state " + cell.states[i].when);
    for (const auto& pg : cell.pg_pins) values.push_back(state.current.at(pg.name));
  }
  return values;
}

std::vector<double> rail_curves(const cell::Cell& cell, cell::Mode mode, const PointResult& point) {
  std::vector<double> values;
  for (const auto& arc : live_arcs(cell, mode)) {
    const RailArc* found = rail_arc(point, arc.power);
    if (!found) throw std::runtime_error(cell.name + ": no rail sweep of " + arc.power + " at " + std::to_string(point.vdd) + " V");
    values.push_back(found->capacitance);
    values.push_back(found->resistance);
  }
  return values;
}

const RailArc* rail_arc(const PointResult& point, const std::string& power) {
  for (const auto& arc : point.rail)
    if (arc.power == power) return &arc;
  return nullptr;
}

namespace {

nlohmann::json point_json(const PointResult& point) {
  nlohmann::json states = nlohmann::json::array();
  for (const auto& state : point.states) states.push_back(to_json(state));
  nlohmann::json entry = {{"role", point.role},         {"temperature", point.temperature}, {"vdd", point.vdd},
                          {"supplies", point.supplies}, {"states", states}};
  if (!point.corner.empty()) entry["corner"] = point.corner;
  if (!point.capacitance.empty()) {
    nlohmann::json capacitance = nlohmann::json::array();
    for (const auto& pin : point.capacitance) capacitance.push_back(to_json(pin));
    entry["capacitance"] = capacitance;
  }
  if (!point.rail.empty()) {
    nlohmann::json rail = nlohmann::json::array();
    for (const auto& arc : point.rail) rail.push_back(to_json(arc));
    entry["rail"] = rail;
  }
  return entry;
}

PointResult point_from(const nlohmann::json& entry) {
  PointResult point;
  point.role = entry.at("role").get<std::string>();
  point.corner = entry.value("corner", "");
  point.temperature = entry.at("temperature").get<double>();
  point.vdd = entry.at("vdd").get<double>();
  point.supplies = entry.at("supplies").get<std::map<std::string, double>>();
  for (const auto& state : entry.at("states")) point.states.push_back(state_from_json(state));
  if (entry.contains("capacitance"))
    for (const auto& pin : entry.at("capacitance")) point.capacitance.push_back(pin_cap_from_json(pin));
  if (entry.contains("rail"))
    for (const auto& arc : entry.at("rail")) point.rail.push_back(rail_arc_from_json(arc));
  return point;
}

}

nlohmann::json to_json(const CellResult& result) {
  nlohmann::json modes = nlohmann::json::array();
  for (const auto& mode : result.modes) {
    nlohmann::json points = nlohmann::json::array();
    for (const auto& point : mode.points) points.push_back(point_json(point));
    modes.push_back({{"mode", cell::mode_name(mode.mode)},
                     {"temperature", mode.temperature},
                     {"knots", mode.knots},
                     {"points", points}});
  }
  nlohmann::json compare = nlohmann::json::array();
  for (const auto& point : result.compare) compare.push_back(point_json(point));
  return {{"cell", result.cell},       {"process", result.process}, {"netlist", result.netlist},
          {"netlist_sha256", result.netlist_sha256}, {"rc_netlist", result.rc_netlist},
          {"rc_netlist_sha256", result.rc_netlist_sha256}, {"models", result.models},   {"section", result.section},
          {"modes", modes},            {"compare", compare},        {"failures", result.failures}};
}

CellResult read_result(const std::string& path) {
  CellResult result;
  try {
    nlohmann::json entry = nlohmann::json::parse(spice::read_text_file(path));
    result.cell = entry.at("cell").get<std::string>();
    result.process = entry.at("process").get<std::string>();
    result.netlist = entry.at("netlist").get<std::string>();
    result.netlist_sha256 = entry.at("netlist_sha256").get<std::string>();
    result.rc_netlist = entry.at("rc_netlist").get<std::string>();
    result.rc_netlist_sha256 = entry.at("rc_netlist_sha256").get<std::string>();
    result.models = entry.at("models").get<std::string>();
    result.section = entry.at("section").get<std::string>();
    result.failures = entry.at("failures").get<std::vector<std::string>>();
    for (const auto& mode_entry : entry.at("modes")) {
      ModeResult mode;
      mode.mode = cell::mode_from_name(mode_entry.at("mode").get<std::string>());
      mode.temperature = mode_entry.at("temperature").get<double>();
      mode.knots = mode_entry.at("knots").get<std::vector<double>>();
      for (const auto& point : mode_entry.at("points")) mode.points.push_back(point_from(point));
      result.modes.push_back(mode);
    }
    for (const auto& point : entry.at("compare")) result.compare.push_back(point_from(point));
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error("garbled results " + path + ": " + error.what());
  } catch (const std::runtime_error& error) {
    throw std::runtime_error("garbled results " + path + ": " + error.what());
  }
  return result;
}

void write_result(const std::string& path, const CellResult& result) {
  spice::write_atomic(path, to_json(result).dump(1) + "\n");
}

}
