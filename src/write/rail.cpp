#include "write/rail.hpp"

#include "fit/pwl.hpp"
#include "liberty/liberty.hpp"
#include "measure/leakage.hpp"
#include "write/library.hpp"

#include <sstream>

namespace urrail::write {

namespace {

std::string number(double value) { return liberty::format_number(value); }

std::string supply_text(double volts, double vdd) {
  if (volts == 0.0) return "0";
  if (volts == vdd) return "vdd";
  return number(volts);
}

}

std::string rail_text(const cell::Cell& cell, const measure::CellResult& result, const cell::Settings& settings,
                      double nominal, const std::string& provenance) {
  if (!result.ok()) throw cell::CellError(cell.name + " failed characterisation and has no rail table");
  measure::LeakageLimits limits;
  std::ostringstream out;
  out << "# rail table written by urrail (" << provenance << ")\n";
  out << "cell " << cell.name << "\n";
  out << "process " << result.process << "\n";
  out << "temperature " << number(settings.temperature) << "\n";
  std::string note = extrapolation_note(settings.temperature);
  out << "range " << (note.empty() ? "qualified" : note) << "\n";
  out << "netlist " << result.netlist << " sha256 " << result.netlist_sha256 << "\n";
  out << "models " << result.models << " " << result.section << "\n";
  out << "units V A\n";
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
  out << "method knots ladder";
  for (double fraction : settings.ladder) out << " " << number(fraction);
  out << " of " << number(nominal) << " V, a midpoint becomes a knot where a chord misses it by more than half of "
      << number(fit::leakage_bound.relative * 100) << "% or " << number(fit::leakage_bound.floor)
      << " A, to a depth of " << settings.refine_depth << " halvings\n";
  out << "method bias inputs at 0 V or at their related power pin, pg_pins as each mode's supply lines give\n";
  out << "method sign current is positive into the cell, and a pg_pin's leakage power is its voltage times its "
         "current\n";

  for (const auto& mode : result.modes) {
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
    for (double knot : mode.knots) {
      const measure::PointResult* point = mode.at(knot);
      if (!point) throw cell::CellError(cell.name + ": no result at knot " + number(knot));
      table.push_back(measure::curves(cell, *point));
      size_t column = 0;
      for (const auto& state : cell.states) {
        out << "leakage " << number(knot) << " " << state.when;
        for (size_t pin = 0; pin < cell.pg_pins.size(); ++pin) out << " " << number(table.back()[column++]);
        out << "\n";
      }
    }

    out << "columns state pin start end slope intercept\n";
    size_t column = 0;
    for (const auto& state : cell.states)
      for (const auto& pg : cell.pg_pins) {
        std::vector<double> values;
        for (const auto& row : table) values.push_back(row[column]);
        for (const auto& segment : fit::segments(mode.knots, values))
          out << "segment " << state.when << " " << pg.name << " " << number(segment.start) << " "
              << number(segment.end) << " " << number(segment.slope) << " " << number(segment.intercept) << "\n";
        ++column;
      }
    out << "end mode\n";
  }
  return out.str();
}

}
