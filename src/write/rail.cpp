#include "write/rail.hpp"

#include "fit/pwl.hpp"
#include "liberty/liberty.hpp"
#include "measure/characterise.hpp"
#include "measure/leakage.hpp"
#include "measure/rail.hpp"
#include "write/library.hpp"

#include <cmath>
#include <sstream>

namespace urrail::write {

namespace {

// a magnitude under the floor is written as the floor token and read as zero
struct RailQuantity {
  std::string name;
  std::string unit;
  double floor = 0;
};

const std::string floor_token = "floor";

const RailQuantity& current_quantity() {
  static const RailQuantity current{"current", "A", measure::LeakageLimits{}.line_floor};
  return current;
}

const std::vector<RailQuantity>& rail_quantities() {
  static const std::vector<RailQuantity> quantities = {{"decap", "F", 0},
                                                       {"esr", "ohm", 0},
                                                       {"g_leak", "S", measure::RailLimits{}.line_floor},
                                                       {"decap_min", "F", 0},
                                                       {"decap_max", "F", 0}};
  return quantities;
}

const RailQuantity& rail_quantity(const std::string& name) {
  for (const auto& quantity : rail_quantities())
    if (quantity.name == name) return quantity;
  throw cell::CellError("the rail table has no quantity " + name);
}

std::string arc_name(const std::string& power, const std::string& ground) { return power + "/" + ground; }

std::string column_name(const std::string& owner, const RailQuantity& quantity) {
  return owner + ":" + quantity.name + "[" + quantity.unit + "]";
}

std::string number(double value) { return liberty::format_number(value); }

// a cell without inputs has one state, whose when string is empty
std::string state_token(const std::string& when) { return when.empty() ? "-" : when; }

std::string supply_text(double volts, double vdd) {
  if (volts == 0.0) return "0";
  if (volts == vdd) return "vdd";
  return number(volts);
}

bool under_floor(double value, const RailQuantity& quantity) { return std::fabs(value) < quantity.floor; }

std::string written_text(double value, const RailQuantity& quantity) {
  return under_floor(value, quantity) ? floor_token : number(value);
}

// the value that the reader takes back from the text, so that segments run through the rows as written
double written_value(double value, const RailQuantity& quantity) {
  return under_floor(value, quantity) ? 0.0 : liberty::number(number(value), "rail table value");
}

// one column's values at every knot, as written
struct Column {
  std::string name;
  const RailQuantity* quantity = nullptr;
  std::vector<double> values;
};

std::string segment_text(const fit::Segment& segment, const RailQuantity& quantity) {
  return number(segment.start) + " " + number(segment.end) + " " + number(segment.slope) + " " +
         written_text(segment.at_start, quantity);
}

struct Block {
  cell::Mode mode = cell::Mode::powered;
  std::vector<double> knots;
  std::vector<const measure::PointResult*> points;
  bool rail = false;
};

std::vector<double> rail_values(const measure::RailArc& arc) {
  return {arc.capacitance, arc.resistance, arc.conductance, arc.capacitance_min, arc.capacitance_max};
}

void header(std::ostringstream& out, const cell::Cell& cell, const measure::CellResult& result, double temperature,
            const std::vector<std::string>& corners, const std::string& provenance) {
  if (!result.ok()) throw cell::CellError(cell.name + " failed characterisation and has no rail table");
  measure::LeakageLimits limits;
  out << "# rail table written by urrail (" << provenance << ")\n";
  out << "cell " << cell.name << "\n";
  out << "process " << result.process << "\n";
  out << "temperature " << number(temperature) << "\n";
  std::string note = extrapolation_note(temperature);
  out << "range " << (note.empty() ? "qualified" : note) << "\n";
  out << "corners";
  for (const auto& corner : corners) out << " " << corner;
  out << "\n";
  out << "netlist " << result.netlist << " sha256 " << result.netlist_sha256 << "\n";
  out << "netlist_rc " << result.rc_netlist << " sha256 " << result.rc_netlist_sha256 << "\n";
  out << "models " << result.models << " " << result.section << "\n";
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
  out << "method rail analysis AC sweep of 1 V on every pin that a pg arc's line lists after moves, its power pin "
         "first, ac dec "
      << limits.points_per_decade << " from " << number(limits.start / 1e6) << " to " << number(limits.stop / 1e6)
      << " MHz, on the netlist with resistance, with every other pin held at its DC level, in every state\n";
  out << "method rail admittance Y is the summed current of the moved pins over the power pin's voltage, averaged "
         "over the states\n";
  out << "method rail g_leak the small-signal conductance at " << number(limits.slope_frequency)
      << " Hz, solved at gmin";
  for (double gmin : limits.leakage.gmin) out << " " << number(gmin);
  out << " and extrapolated to zero; the band is swept at the last gmin and its share of the real part taken off\n";
  out << "method rail slope g_leak is the small-signal slope dI/dV of the moved pins' current at the knot, with every "
         "other pin, the inputs too, held at its DC level; it is neither the leakage over the voltage I/V nor the "
         "slope of the current columns, whose high inputs move with their rail, and the current that the cell draws "
         "is in the current columns\n";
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
  out << "method segments a segment runs from its start to its end voltage; at_start is its value at the start "
         "voltage and its slope is in its column's unit per volt, so at v it gives at_start + slope x (v - start)\n";
}

void tail(std::ostringstream& out) {
  out << "method bias inputs at 0 V or at their related power pin, pg_pins as each mode's supply lines give\n";
  out << "method sign current is positive into the cell, and a pg_pin's leakage power is its voltage times its "
         "current\n";
  out << "method liberty each group line names a power pin's leakage_power group and the pg_pins whose currents "
         "it holds, times the power pin's voltage\n";
  out << "method columns a column names its pg_pin, or its pg arc as POWER/GROUND, then its quantity and its unit "
         "in brackets\n";
  out << "method floor a current under " << number(current_quantity().floor) << " A or a g_leak under "
      << number(rail_quantity("g_leak").floor)
      << " S in magnitude, the gmin line's floor, is written floor and read as zero; segments run through the "
         "values as written\n";
}

std::string segment_columns(const std::string& unit) {
  return "start[V] end[V] slope[" + unit + "/V] at_start[" + unit + "]";
}

void block(std::ostringstream& out, const cell::Cell& cell, const Block& mode) {
  out << "\n";
  out << "mode " << cell::mode_name(mode.mode) << "\n";
  for (const auto& pg : cell.pg_pins)
    out << "supply " << pg.name << " " << supply_text(cell.pg_voltage(pg.name, mode.mode, 1.0), 1.0) << "\n";
  out << "knots";
  for (double knot : mode.knots) out << " " << number(knot);
  out << "\n";

  const RailQuantity& current = current_quantity();
  std::vector<std::string> pins;
  for (const auto& pg : cell.pg_pins) pins.push_back(column_name(pg.name, current));
  out << "columns vdd[V] state";
  for (const auto& pin : pins) out << " " << pin;
  out << "\n";

  // state, then pin
  std::vector<std::vector<Column>> leakage(cell.states.size());
  for (auto& state : leakage)
    for (const auto& pin : pins) state.push_back({pin, &current, {}});
  for (size_t knot = 0; knot < mode.knots.size(); ++knot) {
    const measure::PointResult* point = mode.points[knot];
    if (!point) throw cell::CellError(cell.name + ": no result at knot " + number(mode.knots[knot]));
    std::vector<double> currents = measure::curves(cell, *point);
    size_t column = 0;
    for (size_t state = 0; state < cell.states.size(); ++state) {
      out << "leakage " << number(mode.knots[knot]) << " " << state_token(cell.states[state].when);
      for (auto& pin : leakage[state]) {
        out << " " << written_text(currents[column], current);
        pin.values.push_back(written_value(currents[column++], current));
      }
      out << "\n";
    }
  }

  // a single point has no segments
  if (mode.knots.size() > 1) {
    out << "columns state column " << segment_columns(current.unit) << "\n";
    for (size_t state = 0; state < cell.states.size(); ++state)
      for (const auto& pin : leakage[state])
        for (const auto& segment : fit::segments(mode.knots, pin.values))
          out << "segment " << state_token(cell.states[state].when) << " " << pin.name << " "
              << segment_text(segment, current) << "\n";
  }

  if (mode.rail) {
    auto arcs = measure::live_arcs(cell, mode.mode);
    std::vector<Column> columns;
    for (const auto& arc : arcs) {
      out << "arc " << arc_name(arc.power, arc.ground) << " moves";
      for (const auto& pin : arc.moved) out << " " << pin;
      out << "\n";
      for (const auto& quantity : rail_quantities())
        columns.push_back({column_name(arc_name(arc.power, arc.ground), quantity), &quantity, {}});
    }
    out << "columns vdd[V]";
    for (const auto& column : columns) out << " " << column.name;
    out << "\n";

    for (size_t knot = 0; knot < mode.knots.size(); ++knot) {
      out << "rail " << number(mode.knots[knot]);
      size_t column = 0;
      for (const auto& arc : arcs) {
        const measure::RailArc* found = measure::rail_arc(*mode.points[knot], arc.power);
        if (!found)
          throw cell::CellError(cell.name + ": no rail sweep of " + arc.power + " at knot " +
                                number(mode.knots[knot]));
        for (double value : rail_values(*found)) {
          Column& entry = columns[column++];
          out << " " << written_text(value, *entry.quantity);
          entry.values.push_back(written_value(value, *entry.quantity));
        }
      }
      out << "\n";
    }

    if (mode.knots.size() > 1) {
      out << "columns column " << segment_columns("unit") << "\n";
      for (const auto& column : columns)
        for (const auto& segment : fit::segments(mode.knots, column.values))
          out << "rail_segment " << column.name << " " << segment_text(segment, *column.quantity) << "\n";
    }
  }
  out << "end mode\n";
}

}

std::string rail_text(const cell::Cell& cell, const measure::CellResult& result, const cell::Settings& settings,
                      const cell::Kit& kit, const std::string& provenance) {
  std::vector<std::string> corners;
  for (double vdd : measure::ladder_voltages(settings, kit))
    corners.push_back(cell::corner_name(settings.process, settings.temperature, vdd));

  std::ostringstream out;
  header(out, cell, result, settings.temperature, corners, provenance);
  out << "method knots ladder";
  for (double fraction : settings.ladder) out << " " << number(fraction);
  out << " of " << number(kit.nominal_voltage())
      << " V, a midpoint becomes a knot where a chord misses it by more than half of "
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
  header(out, cell, result, point.temperature, {point.corner}, provenance);
  out << "method knots the kit corner " << point.corner << " alone, for the comparison with the kit, never released\n";
  tail(out);
  block(out, cell, {cell::Mode::powered, {point.vdd}, {&point}, false});
  return out.str();
}

}
