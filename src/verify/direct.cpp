#include "verify/direct.hpp"

#include "fit/pwl.hpp"
#include "measure/leakage.hpp"

#include <cmath>
#include <cstdio>

namespace urrail::verify {

namespace {

std::string volts_text(double volts) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.4g V", volts);
  return buffer;
}

double attribute_number(const liberty::Group& group, const std::string& name, const std::string& where) {
  auto text = group.simple(name);
  if (!text) throw std::runtime_error(where + ": no " + name);
  return liberty::number(*text, where + " " + name);
}

PinCheck judge(const std::string& where, const std::string& state, const std::string& pin, double direct, double table) {
  return {where, state, pin, direct, table, std::fabs(direct - table) / fit::leakage_bound(direct)};
}

void unseen_checks(const cell::Cell& cell, const RailTable& rail, measure::LeakageBench& bench, DirectResult& result) {
  for (const auto& mode : rail.modes) {
    cell::Mode measured_mode = cell::mode_from_name(mode.mode);
    if (mode.knots.size() < 2) {
      result.unseen_failures.push_back(mode.mode + ": the rail table has fewer than two knots");
      continue;
    }
    auto voltages = fit::unseen_points(mode.knots);
    result.unseen_voltages.emplace_back(mode.mode, voltages);
    for (double vdd : voltages) {
      auto states = bench.measure(measured_mode, rail.temperature, vdd);
      std::string where = mode.mode + " " + volts_text(vdd);
      for (size_t i = 0; i < states.size(); ++i) {
        const auto& state = states[i];
        if (!state.ok) {
          std::string failure = where + ": " + state.failure;
          (measured_mode == cell::Mode::primary_off ? result.always_on_failures : result.unseen_failures)
              .push_back(failure);
          continue;
        }
        for (const auto& pg : cell.pg_pins) {
          try {
            double table = table_current(mode, state.when, pg.name, vdd);
            result.unseen.push_back(judge(where, state.when, pg.name, state.current.at(pg.name), table));
          } catch (const RailError& error) {
            result.unseen_failures.push_back(where + ": " + error.what());
          }
        }

        // the always-on buffer with its primary rail off
        if (measured_mode == cell::Mode::primary_off)
          for (const auto& pg : cell.pg_pins)
            if (pg.type == "primary_power" && std::fabs(state.current.at(pg.name)) >= off_rail_limit)
              result.always_on_failures.push_back(where + " " + state.when + ": " + pg.name + " carries " +
                                                  std::to_string(state.current.at(pg.name)) + " A while off");
      }
    }
  }
}

void liberty_checks(const cell::Cell& cell, const std::vector<CandidateLibrary>& libraries,
                    measure::LeakageBench& bench, DirectResult& result) {
  for (const auto& candidate : libraries) {
    std::string where = candidate.path;
    const liberty::Group* group = candidate.library.child("cell", cell.name);
    if (!group) {
      result.liberty_failures.push_back(where + ": no cell " + cell.name);
      continue;
    }
    try {
      auto conditions_name = candidate.library.simple("default_operating_conditions");
      const liberty::Group* conditions =
          conditions_name ? candidate.library.child("operating_conditions", *conditions_name) : nullptr;
      if (!conditions) throw std::runtime_error(where + ": no default operating conditions");
      double temperature = attribute_number(*conditions, "temperature", where);
      double vdd = attribute_number(*conditions, "voltage", where);
      double scale = liberty::unit_scale(candidate.library.simple("leakage_power_unit").value_or(""), 'W');

      std::map<std::string, double> voltage_map;
      for (const auto& attribute : candidate.library.attributes)
        if (attribute.name == "voltage_map" && attribute.values.size() == 2)
          voltage_map[attribute.values[0].text] = liberty::number(attribute.values[1].text, where + " voltage_map");

      std::map<std::pair<std::string, std::string>, double> groups;
      for (const liberty::Group* leakage : group->children("leakage_power")) {
        // a group without when is the one state of a cell without inputs
        auto when = leakage->simple("when");
        auto pin = leakage->simple("related_pg_pin");
        if ((!when && !cell.inputs().empty()) || !pin)
          throw std::runtime_error(where + ": a leakage_power group lacks when or related_pg_pin");
        auto key = std::make_pair(when.value_or(""), *pin);
        if (groups.count(key)) throw std::runtime_error(where + ": two groups for " + key.first + " on " + *pin);
        groups[key] = attribute_number(*leakage, "value", where);
      }

      auto states = bench.measure(cell::Mode::powered, temperature, vdd);
      size_t expected = 0;
      for (const auto& state : states) {
        if (!state.ok) {
          result.liberty_failures.push_back(where + ": " + state.failure);
          continue;
        }
        // each power pin's group against its own current and that of the wells folded into it
        for (const auto& folded : cell.groups) {
          const liberty::Group* pg_group = group->child("pg_pin", folded.pin);
          if (!pg_group) throw std::runtime_error(where + ": no pg_pin " + folded.pin);
          auto name = pg_group->simple("voltage_name");
          if (!name || !voltage_map.count(*name))
            throw std::runtime_error(where + ": pg_pin " + folded.pin + " has no voltage");
          double volts = voltage_map[*name];
          if (volts == 0.0) continue;
          ++expected;
          auto found = groups.find({state.when, folded.pin});
          if (found == groups.end()) {
            result.liberty_failures.push_back(where + ": no leakage_power for " + state.when + " on " + folded.pin);
            continue;
          }
          double current = found->second * scale / volts;
          result.liberty.push_back(
              judge(where, state.when, folded.pin, measure::group_current(folded, state.current), current));
        }
      }
      if (groups.size() != expected)
        result.liberty_failures.push_back(where + ": " + std::to_string(groups.size()) +
                                          " leakage_power groups where " + std::to_string(expected) + " are expected");
    } catch (const std::exception& error) {
      result.liberty_failures.push_back(error.what());
    }
  }
}

}

const PinCheck* worst(const std::vector<PinCheck>& checks) { return worst_of(checks); }

DirectResult direct_checks(const cell::Cell& cell, const RailTable& rail, const std::vector<CandidateLibrary>& libraries,
                           const BenchSetup& setup) {
  DirectResult result;
  result.cell = cell.name;
  measure::LeakageBench bench(cell, setup.netlist, setup.models, setup.section, setup.deck, nullptr);
  unseen_checks(cell, rail, bench, result);
  liberty_checks(cell, libraries, bench, result);
  result.always_on = !cell.backup_power().empty();
  if (result.always_on && !rail.mode("primary_off"))
    result.always_on_failures.push_back("the rail table has no primary_off mode");
  result.simulated = bench.simulated();
  return result;
}

nlohmann::json to_json(const DirectResult& result) {
  auto checks = [](const std::vector<PinCheck>& list) {
    nlohmann::json out = nlohmann::json::array();
    for (const auto& check : list)
      out.push_back({{"where", check.where}, {"state", check.state}, {"pin", check.pin}, {"direct", check.direct},
                     {"table", check.table}, {"ratio", check.ratio}});
    return out;
  };
  nlohmann::json voltages = nlohmann::json::array();
  for (const auto& [mode, list] : result.unseen_voltages) voltages.push_back({{"mode", mode}, {"voltages", list}});
  nlohmann::json playback = nlohmann::json::array();
  for (const auto& check : result.playback)
    playback.push_back({{"mode", check.mode},
                        {"arc", check.arc},
                        {"vdd", check.vdd},
                        {"admittance_error", check.admittance_error},
                        {"admittance_frequency", check.admittance_frequency},
                        {"decap_table", check.decap_table},
                        {"decap_direct", check.decap_direct},
                        {"esr_table", check.esr_table},
                        {"esr_direct", check.esr_direct},
                        {"ratio", check.ratio}});
  auto timing = [](const std::vector<TimingCheck>& list) {
    nlohmann::json out = nlohmann::json::array();
    for (const auto& check : list)
      out.push_back({{"corner", check.corner}, {"arc", check.arc}, {"table", check.table}, {"where", check.where},
                     {"transition", check.transition}, {"load", check.load}, {"written", check.written},
                     {"direct", check.direct}, {"ratio", check.ratio}});
    return out;
  };
  nlohmann::json disable = timing(result.disable);
  nlohmann::json hand = nlohmann::json::array();
  for (const auto& entry : result.hand_energy)
    hand.push_back({{"corner", entry.corner}, {"arc", entry.arc}, {"transition", entry.transition},
                    {"own_capacitance", entry.own_capacitance}, {"load", entry.load}, {"supply", entry.supply},
                    {"load_energy", entry.load_energy}, {"written", entry.written}, {"error", entry.error},
                    {"imbalance", entry.imbalance}, {"ratio", entry.ratio}});
  nlohmann::json three_state = nlohmann::json::array();
  for (const auto& check : result.three_state) {
    nlohmann::json states = nlohmann::json::array();
    for (const auto& state : check.states)
      states.push_back({{"state", state.state}, {"rise", state.rise}, {"fall", state.fall}});
    three_state.push_back({{"corner", check.corner}, {"pin", check.pin}, {"written", check.written},
                           {"transient", check.transient}, {"error", check.error}, {"ratio", check.ratio},
                           {"states", states}});
  }
  return {{"cell", result.cell},
          {"disable", disable},
          {"disable_failures", result.disable_failures},
          {"three_state", three_state},
          {"three_state_failures", result.three_state_failures},
          {"energy", timing(result.energy)},
          {"hand_energy", hand},
          {"energy_failures", result.energy_failures},
          {"unseen_voltages", voltages},
          {"unseen", checks(result.unseen)},
          {"liberty", checks(result.liberty)},
          {"unseen_failures", result.unseen_failures},
          {"liberty_failures", result.liberty_failures},
          {"always_on_failures", result.always_on_failures},
          {"playback", playback},
          {"playback_failures", result.playback_failures},
          {"always_on", result.always_on},
          {"simulated", result.simulated}};
}

DirectResult direct_from_json(const nlohmann::json& entry) {
  auto checks = [](const nlohmann::json& list) {
    std::vector<PinCheck> out;
    for (const auto& check : list)
      out.push_back({check.at("where").get<std::string>(), check.at("state").get<std::string>(),
                     check.at("pin").get<std::string>(), check.at("direct").get<double>(),
                     check.at("table").get<double>(), check.at("ratio").get<double>()});
    return out;
  };
  DirectResult result;
  result.cell = entry.at("cell").get<std::string>();
  for (const auto& item : entry.at("unseen_voltages"))
    result.unseen_voltages.emplace_back(item.at("mode").get<std::string>(),
                                        item.at("voltages").get<std::vector<double>>());
  result.unseen = checks(entry.at("unseen"));
  result.liberty = checks(entry.at("liberty"));
  result.unseen_failures = entry.at("unseen_failures").get<std::vector<std::string>>();
  result.liberty_failures = entry.at("liberty_failures").get<std::vector<std::string>>();
  result.always_on_failures = entry.at("always_on_failures").get<std::vector<std::string>>();
  for (const auto& check : entry.at("playback"))
    result.playback.push_back({check.at("mode").get<std::string>(), check.at("arc").get<std::string>(),
                               check.at("vdd").get<double>(), check.at("admittance_error").get<double>(),
                               check.at("admittance_frequency").get<double>(), check.at("decap_table").get<double>(),
                               check.at("decap_direct").get<double>(), check.at("esr_table").get<double>(),
                               check.at("esr_direct").get<double>(), check.at("ratio").get<double>()});
  result.playback_failures = entry.at("playback_failures").get<std::vector<std::string>>();
  auto timing = [](const nlohmann::json& list) {
    std::vector<TimingCheck> out;
    for (const auto& check : list)
      out.push_back({check.at("corner").get<std::string>(), check.at("arc").get<std::string>(),
                     check.at("table").get<std::string>(), check.at("where").get<std::string>(),
                     check.at("transition").get<double>(), check.at("load").get<double>(),
                     check.at("written").get<double>(), check.at("direct").get<double>(),
                     check.at("ratio").get<double>()});
    return out;
  };
  result.disable = timing(entry.at("disable"));
  result.energy = timing(entry.at("energy"));
  for (const auto& item : entry.at("hand_energy"))
    result.hand_energy.push_back({item.at("corner").get<std::string>(), item.at("arc").get<std::string>(),
                                  item.at("transition").get<double>(), item.at("own_capacitance").get<double>(),
                                  item.at("load").get<double>(), item.at("supply").get<double>(),
                                  item.at("load_energy").get<double>(), item.at("written").get<double>(),
                                  item.at("error").get<double>(), item.at("imbalance").get<double>(),
                                  item.at("ratio").get<double>()});
  result.energy_failures = entry.at("energy_failures").get<std::vector<std::string>>();
  result.disable_failures = entry.at("disable_failures").get<std::vector<std::string>>();
  for (const auto& check : entry.at("three_state")) {
    ThreeStateCheck read{check.at("corner").get<std::string>(), check.at("pin").get<std::string>(),
                         check.at("written").get<double>(),     check.at("transient").get<double>(),
                         check.at("error").get<double>(),       check.at("ratio").get<double>(),
                         {}};
    for (const auto& state : check.at("states"))
      read.states.push_back({state.at("state").get<std::string>(), state.at("rise").get<double>(),
                             state.at("fall").get<double>()});
    result.three_state.push_back(read);
  }
  result.three_state_failures = entry.at("three_state_failures").get<std::vector<std::string>>();
  result.always_on = entry.at("always_on").get<bool>();
  result.simulated = entry.at("simulated").get<int>();
  return result;
}

}
