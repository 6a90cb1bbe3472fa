#include "write/rail.hpp"

#include "fit/pwl.hpp"
#include "liberty/liberty.hpp"
#include "measure/leakage.hpp"
#include "measure/rail.hpp"
#include "write/library.hpp"

#include <sstream>

namespace urrail::write {

namespace {

std::string number(double value) { return liberty::format_number(value); }

// a cell without inputs has one state, whose when string is empty
std::string state_token(const std::string& when) { return when.empty() ? "-" : when; }

std::string supply_text(double volts, double vdd) {
  if (volts == 0.0) return "0";
  if (volts == vdd) return "vdd";
  return number(volts);
}

struct Block {
  cell::Mode mode = cell::Mode::powered;
  std::vector<double> knots;
  std::vector<const measure::PointResult*> points;
  bool rail = false;
};

const std::vector<std::string> rail_quantities = {"decap", "esr", "g_leak", "decap_min", "decap_max"};

std::vector<double> rail_values(const measure::RailArc& arc) {
  return {arc.capacitance, arc.resistance, arc.conductance, arc.capacitance_min, arc.capacitance_max};
}

void header(std::ostringstream& out, const cell::Cell& cell, const measure::CellResult& result, double temperature,
            const std::string& provenance) {
  if (!result.ok()) throw cell::CellError(cell.name + " failed characterisation and has no rail table");
  measure::LeakageLimits limits;
  out << "# rail table written by urrail (" << provenance << ")\n";
  out << "cell " << cell.name << "\n";
  out << "process " << result.process << "\n";
  out << "temperature " << number(temperature) << "\n";
  std::string note = extrapolation_note(temperature);
  out << "range " << (note.empty() ? "qualified" : note) << "\n";
  out << "netlist " << result.netlist << " sha256 " << result.netlist_sha256 << "\n";
  out << "netlist_rc " << result.rc_netlist << " sha256 " << result.rc_netlist_sha256 << "\n";
  out << "models " << result.models << " " << result.section << "\n";
  out << "units V A F ohm S\n";
  for (const auto& group : cell.groups) {
    out << "group " << group.pin;
    for (const auto& pin : group.pins) out << " " << pin;
    out << "\n";
  }
  out << "\n";

  out << "method analysis DC operating point of every input state, with voltage sources on the inputs and "
         "pg_pins only and every output open\n";
  out << "method gmin solved at";
  for (double gmin : limits.gmin) out << " " << number(gmin);
  out << ", extrapolated to zero along the outer two, the middle on that line within "
      << number(limits.line_relative * 100) << "% or " << number(limits.line_floor) << " A\n";
  out << "method checks sources sum to zero within " << number(limits.sum_relative * 100) << "% or "
      << number(limits.sum_floor) << " A, outputs within " << number(limits.output_fraction * 100)
      << "% of the rail that the function gives\n";
}

void rail_method(std::ostringstream& out) {
  measure::RailLimits limits;
  fit::RailFitLimits fit_limits;
  out << "method rail analysis AC sweep of 1 V on each pg arc's power pin and on every pin listed after its ground "
         "on the arc line, ac dec "
      << limits.points_per_decade << " from " << number(limits.start / 1e6) << " to " << number(limits.stop / 1e6)
      << " MHz, on the netlist with resistance, with every other pin held at its DC level, in every state\n";
  out << "method rail admittance Y is the summed current of the moved pins over the power pin's voltage, averaged "
         "over the states\n";
  out << "method rail g_leak the small-signal conductance at " << number(limits.slope_frequency)
      << " Hz, solved at gmin";
  for (double gmin : limits.leakage.gmin) out << " " << number(gmin);
  out << " and extrapolated to zero; the band is swept at the last gmin and its share of the real part taken off\n";
  out << "method rail fit Y = g_leak + jwC/(1 + jwRC), R and C by Gauss-Newton on the relative error of Y over the "
         "band, started from Z = 1/(Y - g_leak) at the sweep point nearest the band's geometric centre, to a step "
         "under "
      << number(fit_limits.step) << " within " << fit_limits.iterations << " iterations\n";
  out << "method rail states decap_min and decap_max are the least and greatest C of the states' own fits\n";
  out << "method rail models the kit's device models set acnqsmod = 0, which leaves the channel's charging "
         "resistance out of AC; the sweeps set acnqsmod = 1 on every device, so the ESR holds the channel as well as "
         "the extracted wiring, contacts and diffusion\n";
  out << "method rail knots a midpoint becomes a knot where a chord misses its decap or ESR by more than half of "
      << number(fit::rail_bound.relative * 100) << "%\n";
}

void tail(std::ostringstream& out) {
  out << "method bias inputs at 0 V or at their related power pin, pg_pins as each mode's supply lines give\n";
  out << "method sign current is positive into the cell, and a pg_pin's leakage power is its voltage times its "
         "current\n";
  out << "method liberty each group line names a power pin's leakage_power group and the pg_pins whose currents "
         "it holds, times the power pin's voltage\n";
}

void block(std::ostringstream& out, const cell::Cell& cell, const Block& mode) {
  out << "\n";
  out << "mode " << cell::mode_name(mode.mode) << "\n";
  for (const auto& pg : cell.pg_pins)
    out << "supply " << pg.name << " " << supply_text(cell.pg_voltage(pg.name, mode.mode, 1.0), 1.0) << "\n";
  out << "knots";
  for (double knot : mode.knots) out << " " << number(knot);
  out << "\n";
  out << "columns vdd state";
  for (const auto& pg : cell.pg_pins) out << " " << pg.name;
  out << "\n";

  std::vector<std::vector<double>> table;
  for (size_t knot = 0; knot < mode.knots.size(); ++knot) {
    const measure::PointResult* point = mode.points[knot];
    if (!point) throw cell::CellError(cell.name + ": no result at knot " + number(mode.knots[knot]));
    table.push_back(measure::curves(cell, *point));
    size_t column = 0;
    for (const auto& state : cell.states) {
      out << "leakage " << number(mode.knots[knot]) << " " << state_token(state.when);
      for (size_t pin = 0; pin < cell.pg_pins.size(); ++pin) out << " " << number(table.back()[column++]);
      out << "\n";
    }
  }

  // a single point has no segments
  if (mode.knots.size() > 1) {
    out << "columns state pin start end slope intercept\n";
    size_t column = 0;
    for (const auto& state : cell.states)
      for (const auto& pg : cell.pg_pins) {
        std::vector<double> values;
        for (const auto& row : table) values.push_back(row[column]);
        for (const auto& segment : fit::segments(mode.knots, values))
          out << "segment " << state_token(state.when) << " " << pg.name << " " << number(segment.start) << " "
              << number(segment.end) << " " << number(segment.slope) << " " << number(segment.intercept) << "\n";
        ++column;
      }
  }

  if (mode.rail) {
    auto arcs = measure::live_arcs(cell, mode.mode);
    for (const auto& arc : arcs) {
      out << "arc " << arc.power << " " << arc.ground;
      for (const auto& pin : arc.moved) out << " " << pin;
      out << "\n";
    }
    out << "columns vdd arc";
    for (const auto& quantity : rail_quantities) out << " " << quantity;
    out << "\n";
    std::vector<std::vector<std::vector<double>>> values(arcs.size());
    for (size_t knot = 0; knot < mode.knots.size(); ++knot)
      for (size_t index = 0; index < arcs.size(); ++index) {
        const measure::RailArc* found = measure::rail_arc(*mode.points[knot], arcs[index].power);
        if (!found)
          throw cell::CellError(cell.name + ": no rail sweep of " + arcs[index].power + " at knot " +
                                number(mode.knots[knot]));
        values[index].push_back(rail_values(*found));
        out << "rail " << number(mode.knots[knot]) << " " << arcs[index].power;
        for (double value : values[index].back()) out << " " << number(value);
        out << "\n";
      }
    if (mode.knots.size() > 1) {
      out << "columns arc quantity start end slope intercept\n";
      for (size_t index = 0; index < arcs.size(); ++index)
        for (size_t quantity = 0; quantity < rail_quantities.size(); ++quantity) {
          std::vector<double> curve;
          for (const auto& row : values[index]) curve.push_back(row[quantity]);
          for (const auto& segment : fit::segments(mode.knots, curve))
            out << "rail_segment " << arcs[index].power << " " << rail_quantities[quantity] << " "
                << number(segment.start) << " " << number(segment.end) << " " << number(segment.slope) << " "
                << number(segment.intercept) << "\n";
        }
    }
  }
  out << "end mode\n";
}

}

std::string rail_text(const cell::Cell& cell, const measure::CellResult& result, const cell::Settings& settings,
                      double nominal, const std::string& provenance) {
  std::ostringstream out;
  header(out, cell, result, settings.temperature, provenance);
  out << "method knots ladder";
  for (double fraction : settings.ladder) out << " " << number(fraction);
  out << " of " << number(nominal) << " V, a midpoint becomes a knot where a chord misses it by more than half of "
      << number(fit::leakage_bound.relative * 100) << "% or " << number(fit::leakage_bound.floor)
      << " A, to a depth of " << settings.refine_depth << " halvings\n";
  rail_method(out);
  tail(out);

  for (const auto& mode : result.modes) {
    Block entry{mode.mode, mode.knots, {}, true};
    for (double knot : mode.knots) entry.points.push_back(mode.at(knot));
    block(out, cell, entry);
  }
  return out.str();
}

std::string compare_rail_text(const cell::Cell& cell, const measure::CellResult& result,
                              const measure::PointResult& point, const std::string& provenance) {
  std::ostringstream out;
  header(out, cell, result, point.temperature, provenance);
  out << "method knots the kit corner " << point.corner << " alone, for the comparison with the kit, never released\n";
  tail(out);
  block(out, cell, {cell::Mode::powered, {point.vdd}, {&point}, false});
  return out.str();
}

}
