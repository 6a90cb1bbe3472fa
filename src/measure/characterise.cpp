#include "measure/characterise.hpp"

#include "fit/pwl.hpp"
#include "measure/pin_cap.hpp"
#include "spice/sha256.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>

namespace urrail::measure {

namespace {

struct StateFailed : std::runtime_error {
  using std::runtime_error::runtime_error;
};

PointResult point(const cell::Cell& cell, cell::Mode mode, const std::string& role, double temperature, double vdd,
                  std::vector<StateResult> states) {
  PointResult result;
  result.role = role;
  result.temperature = temperature;
  result.vdd = vdd;
  for (const auto& pg : cell.pg_pins) result.supplies[pg.name] = cell.pg_voltage(pg.name, mode, vdd);
  result.states = std::move(states);
  for (const auto& state : result.states)
    if (!state.ok) throw StateFailed(cell.name + ": " + state.failure);
  return result;
}

std::vector<StateResult> checked(const cell::Cell& cell, std::vector<StateResult> states) {
  for (const auto& state : states)
    if (!state.ok) throw StateFailed(cell.name + ": " + state.failure);
  return states;
}

std::vector<double> joined(const std::vector<double>& first, const std::vector<double>& second) {
  std::vector<double> knots = first;
  for (double knot : second) {
    bool known = false;
    for (double other : knots) known = known || same_voltage(knot, other);
    if (!known) knots.push_back(knot);
  }
  std::sort(knots.begin(), knots.end());
  return knots;
}

bool on_ladder(double vdd, const std::vector<double>& ladder) {
  for (double point : ladder)
    if (same_voltage(point, vdd)) return true;
  return false;
}

}

std::vector<double> ladder_voltages(const cell::Settings& settings, const cell::Kit& kit) {
  std::vector<double> voltages;
  double nominal = kit.nominal_voltage();
  // the ladder is rounded to 10 mV, as the kit names its corners
  for (double fraction : settings.ladder) voltages.push_back(std::round(fraction * nominal * 100.0) / 100.0);
  return voltages;
}

std::vector<cell::Corner> compare_corners(const cell::Settings& settings, const cell::Kit& kit) {
  std::vector<cell::Corner> corners;
  for (const auto& name : settings.compare) {
    cell::Corner corner =
        name == settings.reference ? kit.corner(kit.reference()) : kit.corner(kit.read_liberty(name));
    if (corner.name != name) throw cell::KitError("kit file for " + name + " names its corner " + corner.name);
    corners.push_back(corner);
  }
  return corners;
}

CellResult characterise(const cell::Cell& cell, const cell::Kit& kit, const cell::Settings& settings,
                        const std::string& netlist, const std::string& rc_netlist, const Decks& decks,
                        const spice::Cache* cache) {
  CellResult result;
  result.cell = cell.name;
  result.process = settings.process;
  result.netlist = netlist;
  result.netlist_sha256 = spice::sha256_file(netlist);
  result.rc_netlist = rc_netlist;
  result.rc_netlist_sha256 = spice::sha256_file(rc_netlist);
  result.models = kit.models();
  result.section = settings.process;

  Simulator simulator;
  LeakageBench bench(cell, netlist, kit.models(), settings.process, decks.leakage_for(cell), cache, {}, &simulator);
  PinCapBench pins(cell, netlist, kit.models(), settings.process, decks.pin_cap_for(cell), cache, simulator);
  RailBench rail(cell, rc_netlist, kit.models(), settings.process, decks.rail_for(cell), cache, simulator);
  std::vector<double> ladder = ladder_voltages(settings, kit);

  try {
    for (const auto& corner : compare_corners(settings, kit)) {
      PointResult compared = point(cell, cell::Mode::powered, "compare", corner.temperature, corner.voltage,
                                   bench.measure(cell::Mode::powered, corner.temperature, corner.voltage));
      compared.corner = corner.name;
      result.compare.push_back(compared);
    }

    for (cell::Mode mode : cell.modes()) {
      ModeResult mode_result;
      mode_result.mode = mode;
      mode_result.temperature = settings.temperature;
      auto sample = [&](double vdd) {
        if (const PointResult* known = mode_result.at(vdd)) return curves(cell, *known);
        std::string role = on_ladder(vdd, ladder) ? "ladder" : "midpoint";
        mode_result.points.push_back(point(cell, mode, role, settings.temperature, vdd,
                                           bench.measure(mode, settings.temperature, vdd)));
        return curves(cell, mode_result.points.back());
      };
      mode_result.knots = fit::refine_knots(ladder, settings.refine_depth, sample, fit::leakage_bound);
      result.modes.push_back(mode_result);
    }

    // pin capacitance at each corner that is written: the inputs on the leakage circuit, then the three-state
    // outputs on a circuit of their own, so that the models load at most twice
    for (bool outputs : {false, true}) {
      // and at the reference corner, whose comparison library carries timing
      for (auto& compared : result.compare) {
        if (compared.corner != settings.reference) continue;
        auto measured = outputs ? pins.outputs(compared.temperature, compared.vdd)
                                : pins.inputs(compared.temperature, compared.vdd);
        for (const auto& pin : measured)
          if (!pin.ok) throw StateFailed(cell.name + ": " + pin.failure);
        compared.capacitance.insert(compared.capacitance.end(), measured.begin(), measured.end());
      }
      for (auto& mode : result.modes) {
        if (mode.mode != cell::Mode::powered) continue;
        for (auto& point : mode.points) {
          if (!on_ladder(point.vdd, ladder)) continue;
          auto measured = outputs ? pins.outputs(settings.temperature, point.vdd)
                                  : pins.inputs(settings.temperature, point.vdd);
          for (const auto& pin : measured)
            if (!pin.ok) throw StateFailed(cell.name + ": " + pin.failure);
          point.capacitance.insert(point.capacitance.end(), measured.begin(), measured.end());
        }
      }
    }

    // the rail sweeps at every leakage knot and at their own halving's points
    for (auto& mode : result.modes) {
      auto sample = [&](double vdd) {
        PointResult* known = nullptr;
        for (auto& point : mode.points)
          if (same_voltage(point.vdd, vdd)) known = &point;
        if (!known) {
          mode.points.push_back({});
          known = &mode.points.back();
          known->role = "rail";
          known->temperature = settings.temperature;
          known->vdd = vdd;
          for (const auto& pg : cell.pg_pins) known->supplies[pg.name] = cell.pg_voltage(pg.name, mode.mode, vdd);
        }
        if (known->rail.empty()) known->rail = rail.measure(mode.mode, settings.temperature, vdd);
        return rail_curves(cell, mode.mode, *known);
      };
      std::vector<double> knots = fit::refine_knots(ladder, settings.refine_depth, sample, fit::rail_bound);
      for (double knot : mode.knots) sample(knot);
      mode.knots = joined(mode.knots, knots);
    }

    // leakage where only the rail's halving went
    for (auto& mode : result.modes)
      for (auto& point : mode.points)
        if (!point.has_leakage())
          point.states = checked(cell, bench.measure(mode.mode, settings.temperature, point.vdd));
  } catch (const StateFailed& failure) {
    result.failures.push_back(failure.what());
  } catch (const cell::CellError& failure) {
    result.failures.push_back(failure.what());
  } catch (const fit::FitError& failure) {
    result.failures.push_back(cell.name + ": " + failure.what());
  }

  std::cerr << cell.name << ": " << bench.simulated() << " states simulated, " << bench.cached()
            << " from the cache; " << pins.simulated() << " pin sweeps simulated, " << pins.cached()
            << " from the cache; " << rail.simulated() << " rail sweeps simulated, " << rail.cached()
            << " from the cache\n";
  return result;
}

std::vector<double> knots_from(const cell::Cell& cell, const ModeResult& mode, const std::vector<double>& ladder,
                               int depth) {
  auto stored = [&](double vdd) {
    const PointResult* known = mode.at(vdd);
    if (!known)
      throw fit::FitError(cell.name + " " + cell::mode_name(mode.mode) + ": no result at " + std::to_string(vdd) +
                          " V, which the halving needs");
    return known;
  };
  auto leakage = fit::refine_knots(ladder, depth, [&](double vdd) { return curves(cell, *stored(vdd)); },
                                   fit::leakage_bound);
  auto rail = fit::refine_knots(
      ladder, depth, [&](double vdd) { return rail_curves(cell, mode.mode, *stored(vdd)); }, fit::rail_bound);
  return joined(leakage, rail);
}

}
