#include "measure/arcs.hpp"

#include "spice/deck.hpp"
#include "spice/sha256.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <limits>
#include <sstream>
#include <tuple>

namespace urrail::measure {

namespace {

std::string number(double value) { return liberty::format_number(value); }

double header_fraction(const liberty::Group& library, const std::string& name) {
  auto value = library.simple(name);
  if (!value) throw liberty::ParseError("the library header has no " + name);
  return liberty::number(*value, name) / 100.0;
}

std::string edge_name(bool rise) { return rise ? "rise" : "fall"; }

// the value of a straight ramp from start to start + duration between two levels, held outside it
double ramp_value(double time, double start, double duration, double from, double to) {
  if (time <= start) return from;
  if (time >= start + duration) return to;
  return from + (to - from) * (time - start) / duration;
}

}

std::string circuit_name(const cell::TimingArc& arc) {
  std::string kind = arc.enable() ? "arc_enable" : arc.disable() ? "arc_disable" : "arc";
  return kind + "/" + arc.pin;
}

std::vector<std::vector<cell::TimingArc>> arcs_by_circuit(const std::vector<cell::TimingArc>& arcs) {
  std::vector<std::vector<cell::TimingArc>> groups;
  std::map<std::string, size_t> index;
  for (const auto& arc : arcs) {
    auto [found, added] = index.emplace(circuit_name(arc), groups.size());
    if (added) groups.emplace_back();
    groups[found->second].push_back(arc);
  }
  return groups;
}

Thresholds thresholds(const liberty::Group& library) {
  Thresholds out;
  out.input_rise = header_fraction(library, "input_threshold_pct_rise");
  out.input_fall = header_fraction(library, "input_threshold_pct_fall");
  out.output_rise = header_fraction(library, "output_threshold_pct_rise");
  out.output_fall = header_fraction(library, "output_threshold_pct_fall");
  out.lower_rise = header_fraction(library, "slew_lower_threshold_pct_rise");
  out.upper_rise = header_fraction(library, "slew_upper_threshold_pct_rise");
  out.lower_fall = header_fraction(library, "slew_lower_threshold_pct_fall");
  out.upper_fall = header_fraction(library, "slew_upper_threshold_pct_fall");
  auto derate = library.simple("slew_derate_from_library");
  out.derate = derate ? liberty::number(*derate, "slew_derate_from_library") : 1.0;
  auto max_transition = library.simple("default_max_transition");
  if (!max_transition) throw liberty::ParseError("the library header has no default_max_transition");
  auto time_unit = library.simple("time_unit");
  if (!time_unit) throw liberty::ParseError("the library header has no time_unit");
  out.max_transition = liberty::number(*max_transition, "default_max_transition") * liberty::unit_scale(*time_unit, 's');
  for (bool rise : {true, false})
    if (!(out.lower(rise) > 0 && out.lower(rise) < out.upper(rise) && out.upper(rise) < 1))
      throw liberty::ParseError("the library's slew thresholds do not lie in order between 0 and 100%");
  if (!(out.derate > 0) || !(out.max_transition > 0))
    throw liberty::ParseError("the library's slew derate and default_max_transition must be positive");
  return out;
}

const ArcPoint* ArcResult::point(double transition, double load) const {
  for (const auto& entry : points)
    if (entry.transition == transition && entry.load == load) return &entry;
  return nullptr;
}

bool ArcResult::has(bool output_rise) const {
  for (const auto& edge : edges)
    if (edge.output_rise == output_rise) return true;
  return false;
}

const ArcCorner* ArcsResult::corner(const std::string& name) const {
  for (const auto& entry : corners)
    if (entry.corner == name) return &entry;
  return nullptr;
}

std::optional<size_t> slowest(const ArcResult& arc, const ArcPoint& point, bool output_rise) {
  std::optional<size_t> found;
  for (size_t i = 0; i < arc.edges.size(); ++i) {
    if (arc.edges[i].output_rise != output_rise) continue;
    if (i >= point.runs.size() || !point.runs[i].ok)
      throw std::runtime_error(arc.arc.label() + ": a point without its run of " + arc.edges[i].side_label);
    if (!found || point.runs[i].delay > point.runs[*found].delay) found = i;
  }
  return found;
}

ArcTable arc_table(const ArcResult& arc, bool output_rise) {
  ArcTable table;
  for (double transition : arc.index_1) {
    table.delay.emplace_back();
    table.transition.emplace_back();
    table.side.emplace_back();
    for (double load : arc.index_2) {
      const ArcPoint* point = arc.point(transition, load);
      if (!point)
        throw std::runtime_error(arc.arc.label() + ": no point at " + number(transition) + " s and " + number(load) +
                                 " F");
      auto index = slowest(arc, *point, output_rise);
      if (!index) throw std::runtime_error(arc.arc.label() + " has no " + edge_name(output_rise) + " edge");
      table.delay.back().push_back(point->runs[*index].delay);
      table.transition.back().push_back(point->runs[*index].transition);
      table.side.back().push_back(arc.edges[*index].side_label);
    }
  }
  return table;
}

std::optional<SwitchingCapacitance> switching_capacitance(const cell::Cell& cell, const ArcCorner& corner,
                                                          const std::string& pin) {
  const cell::Pin* input = cell.pin(pin);
  if (!input) throw std::runtime_error(cell.name + " has no pin " + pin);
  double swing = cell.pg_voltage(input->related_power_pin, cell::Mode::powered, corner.vdd);
  if (!(swing > 0)) throw std::runtime_error(cell.name + ": pin " + pin + " has no swing at " + corner.corner);

  std::optional<double> rise, fall;
  std::string source = source_name(pin);
  for (const auto& arc : corner.arcs) {
    if (arc.arc.related_pin != pin) continue;
    for (size_t e = 0; e < arc.edges.size(); ++e) {
      bool input_rise = arc.edges[e].input_rise;
      std::vector<double> values;
      for (const auto& point : arc.points) {
        if (e >= point.runs.size()) throw std::runtime_error(arc.arc.label() + ": a point without its edges");
        auto found = point.runs[e].charge.find(source);
        if (found == point.runs[e].charge.end())
          throw std::runtime_error(arc.arc.label() + ": a run without the charge of " + source);
        values.push_back((input_rise ? 1 : -1) * found->second / swing);
      }
      if (values.empty()) throw std::runtime_error(arc.arc.label() + ": no points");
      std::sort(values.begin(), values.end());
      size_t middle = values.size() / 2;
      double median = values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
      std::optional<double>& edge = input_rise ? rise : fall;
      edge = std::max(edge.value_or(median), median);
    }
  }
  if (!rise && !fall) return std::nullopt;
  if (!rise || !fall) throw std::runtime_error(cell.name + ": pin " + pin + " has arcs of one input edge only");
  return SwitchingCapacitance{*rise, *fall};
}

std::map<std::string, double> internal_energy(const cell::Cell& cell, const cell::TimingArc& arc,
                                              const cell::ArcEdge& edge, const EdgeRun& run, double vdd, double load) {
  if (arc.disable()) throw std::invalid_argument(cell.name + ": a disable edge has no internal energy");
  if (!run.ok) throw std::invalid_argument(cell.name + " " + arc.label() + ": internal energy of a failed run");
  double window = run.window - run.start;
  if (!(window > 0)) throw std::invalid_argument(cell.name + " " + arc.label() + ": a run without its window");
  const cell::Pin* output = cell.pin(arc.pin);
  if (!output) throw cell::CellError(cell.name + " has no pin " + arc.pin);
  std::map<std::string, double> energy;
  for (const auto& group : cell.groups) {
    double volts = cell.pg_voltage(group.pin, cell::Mode::powered, vdd);
    if (volts == 0.0) continue;
    double sum = 0;
    for (const auto& pin : group.pins) {
      std::string source = source_name(pin);
      auto charge = run.charge.find(source);
      auto leakage = run.leakage.find(source);
      if (charge == run.charge.end() || leakage == run.leakage.end())
        throw std::runtime_error(cell.name + " " + arc.label() + ": a run without the charge of " + source);
      sum += cell.pg_voltage(pin, cell::Mode::powered, vdd) * (charge->second - leakage->second * window);
    }
    // the supply that charges the load gives it C V^2, half of it stored and half lost on the way
    if (!arc.still() && edge.output_rise && group.pin == output->related_power_pin) {
      double rail = cell.pg_voltage(output->related_power_pin, cell::Mode::powered, vdd);
      sum -= load * rail * rail;
    }
    energy[group.pin] = sum;
  }
  return energy;
}

double mean_energy(const cell::Cell& cell, const ArcResult& arc, const ArcPoint& point, bool rise, double vdd,
                   const std::string& power_pin) {
  double sum = 0;
  int count = 0;
  for (size_t e = 0; e < arc.edges.size(); ++e) {
    bool edge_rise = arc.arc.still() ? arc.edges[e].input_rise : arc.edges[e].output_rise;
    if (edge_rise != rise) continue;
    if (e >= point.runs.size()) throw std::runtime_error(arc.arc.label() + ": a point without its run of every edge");
    auto energy = internal_energy(cell, arc.arc, arc.edges[e], point.runs[e], vdd, point.load);
    auto found = energy.find(power_pin);
    if (found == energy.end()) throw std::runtime_error(cell.name + ": no power pin " + power_pin + " at a voltage");
    sum += found->second;
    ++count;
  }
  if (!count)
    throw std::runtime_error(cell.name + " " + arc.arc.label() + " has no " + edge_name(rise) + " edge to take energy from");
  return sum / count;
}

std::vector<double> geometric(double first, double last, int count) {
  if (!(first > 0) || !(last > first) || count < 2)
    throw std::invalid_argument("a geometric index needs 0 < first < last and two steps");
  std::vector<double> values;
  for (int i = 0; i < count; ++i) values.push_back(first * std::pow(last / first, double(i) / (count - 1)));
  values.back() = last;
  return values;
}

double interpolate(const std::vector<double>& index_1, const std::vector<double>& index_2,
                   const std::vector<std::vector<double>>& values, double x, double y) {
  if (index_1.size() < 2 || index_2.size() < 2 || values.size() != index_1.size())
    throw std::invalid_argument("a table to interpolate needs two points in each index and a row for each");
  auto interval = [](const std::vector<double>& index, double at) {
    size_t i = 0;
    while (i + 2 < index.size() && at > index[i + 1]) ++i;
    return i;
  };
  size_t i = interval(index_1, x), j = interval(index_2, y);
  for (const auto& row : values)
    if (row.size() != index_2.size()) throw std::invalid_argument("a table row of the wrong length");
  double u = (x - index_1[i]) / (index_1[i + 1] - index_1[i]);
  double v = (y - index_2[j]) / (index_2[j + 1] - index_2[j]);
  return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1] +
         u * v * values[i + 1][j + 1];
}

double curvature_miss(const std::vector<double>& index, const std::vector<double>& line, size_t k) {
  if (index.size() < 3 || line.size() != index.size() || k + 1 >= index.size())
    throw std::invalid_argument("a line of three points or more, and an interval inside it, are needed");
  size_t first = k > 0 ? k - 1 : 0;
  if (first + 2 >= index.size()) first = index.size() - 3;
  double mid = 0.5 * (index[k] + index[k + 1]);
  double parabola = 0;
  for (size_t a = first; a < first + 3; ++a) {
    double weight = 1;
    for (size_t b = first; b < first + 3; ++b)
      if (b != a) weight *= (mid - index[b]) / (index[a] - index[b]);
    parabola += weight * line[a];
  }
  return std::fabs(parabola - 0.5 * (line[k] + line[k + 1]));
}

std::optional<double> last_crossing(const std::vector<double>& time, const std::vector<double>& value, double level,
                                    bool rising) {
  for (size_t k = value.size(); k-- > 1;) {
    double a = value[k - 1], b = value[k];
    bool crosses = rising ? (a < level && b >= level) : (a > level && b <= level);
    if (crosses) return time[k - 1] + (level - a) / (b - a) * (time[k] - time[k - 1]);
  }
  return std::nullopt;
}

std::optional<double> first_crossing(const std::vector<double>& time, const std::vector<double>& value, double level,
                                     bool rising) {
  for (size_t k = 1; k < value.size(); ++k) {
    double a = value[k - 1], b = value[k];
    bool crosses = rising ? (a < level && b >= level) : (a > level && b <= level);
    if (crosses) return time[k - 1] + (level - a) / (b - a) * (time[k] - time[k - 1]);
  }
  return std::nullopt;
}

double integral(const std::vector<double>& time, const std::vector<double>& value, double end) {
  if (time.size() != value.size() || time.size() < 2) throw std::invalid_argument("a waveform of unequal vectors");
  if (end > time.back() * (1 + 1e-12)) throw std::invalid_argument("a window past the end of its transient");
  double sum = 0;
  for (size_t k = 1; k < time.size() && time[k - 1] < end; ++k) {
    double t1 = std::min(time[k], end);
    double v1 = value[k - 1] + (value[k] - value[k - 1]) * (t1 - time[k - 1]) / (time[k] - time[k - 1]);
    sum += 0.5 * (value[k - 1] + v1) * (t1 - time[k - 1]);
  }
  return sum;
}

double largest_step(const std::vector<double>& time, double from, double to) {
  // a step that only touches the span at its end, as the one that lands on a breakpoint does, is not in it
  double touch = 1e-6 * (to - from);
  double largest = 0;
  for (size_t k = 1; k < time.size(); ++k)
    if (time[k] > from + touch && time[k - 1] < to - touch) largest = std::max(largest, time[k] - time[k - 1]);
  return largest;
}

std::vector<double> supply_current(const Transient& transient) {
  std::vector<double> sum(transient.time.size(), 0.0);
  for (const auto& pin : transient.supply) {
    auto found = transient.current.find(pin);
    if (found == transient.current.end() || found->second.size() != sum.size())
      throw std::invalid_argument("no current of supply " + pin);
    for (size_t k = 0; k < sum.size(); ++k) sum[k] += found->second[k];
  }
  return sum;
}

double quiet_time(const Transient& transient, double fraction) {
  // each step's mean, since the trapezoidal rule rings on a capacitor's current from one step to the next
  auto sum = supply_current(transient);
  std::vector<double> mean;
  for (size_t k = 1; k < sum.size(); ++k) mean.push_back(std::fabs(0.5 * (sum[k - 1] + sum[k])));
  double peak = mean.empty() ? 0 : *std::max_element(mean.begin(), mean.end());
  for (size_t k = mean.size(); k-- > 0;)
    if (mean[k] > fraction * peak) return transient.time[k + 1];
  return transient.time.empty() ? 0 : transient.time.front();
}

std::string side_input_failure(const std::vector<double>& time, const std::vector<double>& wave, double from,
                               double to, double moved, double start, double rail) {
  if (wave.size() != time.size())
    return "has " + std::to_string(wave.size()) + " samples against " + std::to_string(time.size());
  for (size_t k = 0; k < time.size(); ++k) {
    if (time[k] > moved && time[k] < start) continue;
    double expected = time[k] >= start ? to : from;
    if (!(std::fabs(wave[k] - expected) <= 1e-6 * rail))
      return "left its level: " + number(wave[k]) + " V at " + number(time[k]) + " s where " + number(expected) +
             " V was given";
  }
  return "";
}

std::string balance_failure(const std::map<std::string, double>& charge, double fraction) {
  double sum = 0, largest = 0;
  for (const auto& [source, value] : charge) {
    if (!std::isfinite(value)) return "the charge of " + source + " is not a number";
    sum += value;
    largest = std::max(largest, std::fabs(value));
  }
  if (charge.empty() || !(largest > 0)) return "no charge was drawn from any source";
  if (!(std::fabs(sum) <= fraction * largest))
    return "the sources' charges sum to " + number(sum) + " C against a largest of " + number(largest) + " C";
  return "";
}

Measured measure_transient(const Transient& transient, const cell::TimingArc& arc, const cell::ArcEdge& edge,
                           const Thresholds& thresholds, double vdd, double transition, double stop,
                           const ArcLimits& limits) {
  Measured measured;
  EdgeRun& run = measured.run;
  const auto& time = transient.time;
  if (time.size() < 3 || transient.input.size() != time.size() || transient.output.size() != time.size()) {
    run.failure = "a transient without its time, input and output";
    return measured;
  }
  for (const auto& [source, current] : transient.current)
    if (current.size() != time.size()) {
      run.failure = "a transient whose current of " + source + " is not as long as its time";
      return measured;
    }

  auto input_at = first_crossing(time, transient.input, thresholds.input(edge.input_rise) * vdd, edge.input_rise);
  if (!input_at) {
    run.failure = "the input never crosses its threshold";
    return measured;
  }
  run.edge = *input_at;
  bool rise = edge.output_rise;

  // an enabled output must start at the rail that it leaves
  if (arc.enable()) {
    size_t before = 0;
    while (before + 1 < time.size() && time[before + 1] <= transient.edge_start) ++before;
    double level = transient.output[before];
    if (rise ? level > limits.level_fraction * vdd : level < (1 - limits.level_fraction) * vdd) {
      run.failure = "the output stands at " + number(level) + " V before the enabling edge, off the rail that it leaves";
      return measured;
    }
  }
  double end = 0;

  if (arc.still()) {
    // an input's own edge: the output may take the edge's coupling, but never crosses the middle of the swing and
    // ends at its level
    size_t before = 0;
    while (before + 1 < time.size() && time[before + 1] <= transient.edge_start) ++before;
    double level = transient.output[before];
    for (size_t k = 0; k < time.size() && !edge.floating; ++k)
      if ((level > 0.5 * vdd) != (transient.output[k] > 0.5 * vdd)) {
        run.failure = "the output crosses the middle of the swing from " + number(level) + " V to " +
                      number(transient.output[k]) + " V at " + number(time[k]) + " s on an edge that moves no output";
        return measured;
      }
    if (!edge.floating && std::fabs(transient.output.back() - level) > limits.level_fraction * vdd) {
      run.failure = "the output ends at " + number(transient.output.back()) + " V, away from its level of " +
                    number(level) + " V, on an edge that moves no output";
      return measured;
    }
    double ramp = transition * thresholds.derate / (thresholds.upper(edge.input_rise) - thresholds.lower(edge.input_rise));
    measured.interval_start = transient.edge_start;
    measured.interval_end = transient.edge_start + ramp;
    end = measured.interval_end + limits.settle_transitions * transition * thresholds.derate;
  } else if (arc.disable()) {
    // the driver's current is the current into the held output
    auto found = transient.current.find("V_HOLD");
    if (found == transient.current.end()) {
      run.failure = "no current of the source that holds the output";
      return measured;
    }
    // taken in the held current's own direction, since the edge couples a current of the other sign into the
    // output once the driver is off
    std::vector<double> driven;
    double direction = found->second.front() < 0 ? -1.0 : 1.0;
    for (double value : found->second) driven.push_back(direction * value);
    // the held current is that of the operating point; the delay may be negative where a slow input turns the
    // driver off before its own 50% crossing, as a combinational delay may
    double peak = driven.front();
    auto off = last_crossing(time, driven, limits.disable_fraction * peak, false);
    if (!(peak > 0) || !off || driven.back() > limits.disable_fraction * peak) {
      measured.window_short = peak > 0 && driven.back() > limits.disable_fraction * peak;
      run.failure = "the driver's current never falls below " + number(limits.disable_fraction * 100) +
                    "% of its current at the operating point";
      if (!measured.window_short) return measured;
      measured.interval_start = run.edge;
      measured.interval_end = time.back();
      return measured;
    }
    // the driver's turn-off runs from 90% to 10% of its held current, and stands for the output's transition
    auto turning = last_crossing(time, driven, (1 - limits.disable_fraction) * peak, false);
    if (!turning || *turning > *off) {
      run.failure = "the driver's current does not fall through " + number((1 - limits.disable_fraction) * 100) +
                    "% of its current at the operating point before it falls under " +
                    number(limits.disable_fraction * 100) + "%";
      return measured;
    }
    run.delay = *off - run.edge;
    run.transition = *off - *turning;
    measured.interval_start = *turning;
    measured.interval_end = *off;
    end = *off + limits.settle_transitions * (*off - *turning);
  } else {
    double low = thresholds.lower(rise) * vdd, high = thresholds.upper(rise) * vdd;
    auto at_delay = last_crossing(time, transient.output, thresholds.output(rise) * vdd, rise);
    auto at_low = last_crossing(time, transient.output, low, rise);
    auto at_high = last_crossing(time, transient.output, high, rise);
    double final_level = transient.output.back();
    bool settled = rise ? final_level >= (1 - limits.level_fraction) * vdd : final_level <= limits.level_fraction * vdd;
    if (!at_delay || !at_low || !at_high || !settled) {
      // an output still on its way at the end, or that has not left its rail yet behind a slow stage, asks for a
      // longer window; one that ends away from where it goes by a tenth of the swing has failed
      double away = rise ? transient.output.front() - final_level : final_level - transient.output.front();
      measured.window_short = away <= limits.level_fraction * vdd;
      run.failure = "the output does not cross its thresholds to the " + std::string(rise ? "high" : "low") +
                    " rail (at " + number(final_level) + " V at the end)";
      if (measured.window_short) {
        measured.interval_start = run.edge;
        measured.interval_end = time.back();
      }
      return measured;
    }
    run.delay = *at_delay - run.edge;
    run.transition = std::fabs(*at_high - *at_low) / thresholds.derate;
    measured.interval_start = std::min(*at_low, *at_high);
    measured.interval_end = std::max({*at_low, *at_high, *at_delay});
    end = measured.interval_end + limits.settle_transitions * run.transition * thresholds.derate;
  }

  run.window = std::max(end, quiet_time(transient, limits.quiet_fraction));
  if (run.window > stop) {
    measured.window_short = true;
    run.failure = "the window ends at " + number(run.window) + " s, past the transient's end at " + number(stop) + " s";
    return measured;
  }

  // the step bound over the ramp and the output's own span
  double ramp_start = transient.edge_start;
  double ramp = transition * thresholds.derate / (thresholds.upper(edge.input_rise) - thresholds.lower(edge.input_rise));
  double ramp_step = largest_step(time, ramp_start, ramp_start + ramp);
  double span = measured.interval_end - measured.interval_start;
  double span_step = largest_step(time, measured.interval_start, measured.interval_end);
  if (ramp_step > limits.step_fraction * transition * thresholds.derate * (1 + 1e-9) ||
      span_step > limits.step_fraction * span) {
    measured.steps_long = true;
    run.failure = "a time step of " + number(std::max(ramp_step, span_step)) + " s passes a tenth of the ramp or of the output's span of " + number(span) + " s";
    return measured;
  }

  // the charges from the ramp's start, and the currents of the last sample before it
  size_t before = 0;
  while (before + 1 < time.size() && time[before + 1] <= transient.edge_start) ++before;
  run.start = time[before];
  for (const auto& [source, current] : transient.current) {
    run.charge[source] = integral(time, current, run.window) - integral(time, current, time[before]);
    run.leakage[source] = current[before];
  }
  for (double value : supply_current(transient)) run.peak = std::max(run.peak, std::fabs(value));
  std::string failure = balance_failure(run.charge, limits.balance);
  if (!failure.empty()) {
    run.failure = failure;
    return measured;
  }
  run.span_start = measured.interval_start;
  run.span_end = measured.interval_end;
  run.ok = true;
  return measured;
}

ArcBench::ArcBench(const cell::Cell& cell, std::string netlist, std::string models, std::string section,
                   std::string deck_template, Thresholds thresholds, const spice::Cache* cache, Simulator& simulator,
                   ArcLimits limits)
    : cell_(cell),
      models_(std::move(models)),
      section_(std::move(section)),
      template_(std::move(deck_template)),
      thresholds_(thresholds),
      cache_(cache),
      simulator_(simulator),
      limits_(limits) {
  template_text_ = spice::read_text_file(template_);
  circuit_ = circuit_text(cell_, netlist, models_, section_);
}

double ArcBench::start_of(const cell::TimingArc& arc) const {
  return arc.enable() ? limits_.enable_start : limits_.start;
}

double ArcBench::first_stop(const cell::TimingArc& arc, const cell::ArcEdge& edge, double transition) const {
  // an input alone's window runs its settling transitions past the ramp, which is known before its first pass
  double settle = arc.still() ? limits_.settle_transitions * transition * thresholds_.derate : 0.0;
  return start_of(arc) + ramp(transition, edge.input_rise) + limits_.first_stop + settle;
}

double ArcBench::ramp(double transition, bool rise) const {
  return transition * thresholds_.derate / (thresholds_.upper(rise) - thresholds_.lower(rise));
}

std::string ArcBench::deck(const cell::TimingArc& arc, const cell::ArcEdge& edge, double temperature, double vdd,
                           double transition, double load, double stop, double window_start,
                           double window_end) const {
  const cell::Pin* output = cell_.pin(arc.pin);
  double out_rail = cell_.pg_voltage(output->related_power_pin, cell::Mode::powered, vdd);

  // the ramp in segments of a tenth of the transition, and a source of breakpoints over the output's span, which
  // hold the step bound; every value is a parameter, so that the loaded circuit takes each point by alter
  double duration = ramp(transition, edge.input_rise);
  int segments = static_cast<int>(std::ceil(1.0 / (limits_.step_fraction * (thresholds_.upper(edge.input_rise) -
                                                                             thresholds_.lower(edge.input_rise)))));
  // every input is a ramp of the same breakpoints, a side input's from one level to the same, so that one loaded
  // circuit serves every arc of its kind
  auto wave = [&](const std::string& pin) {
    std::string from = "{from_" + lower(pin) + "}", to = "{to_" + lower(pin) + "}";
    std::string text = "0 " + from;
    for (int k = 0; k <= segments; ++k)
      text += " {start+" + std::to_string(k) + "*duration/" + std::to_string(segments) + "} {" + from.substr(1, from.size() - 2) +
              "+(" + to.substr(1, to.size() - 2) + "-" + from.substr(1, from.size() - 2) + ")*" + std::to_string(k) + "/" +
              std::to_string(segments) + "}";
    return text;
  };
  std::string steps;
  for (int k = 0; k < limits_.window_points; ++k)
    steps += (k ? " " : "") + std::string("{window_start+") + number((k + 0.5) / limits_.window_points) +
             "*(window_end-window_start)} 0";

  if (!(window_end > window_start))
    throw std::invalid_argument(cell_.name + ": a window of breakpoints from " + number(window_start) + " to " +
                                number(window_end) + " s");
  std::vector<std::pair<std::string, double>> parameters;
  std::string sources;
  for (const auto& pg : cell_.pg_pins) {
    parameters.emplace_back("level_" + lower(pg.name), cell_.pg_voltage(pg.name, cell::Mode::powered, vdd));
    sources += source_name(pg.name) + " " + pg.name + " 0 dc {level_" + lower(pg.name) + "}\n";
  }
  std::map<std::string, bool> side(edge.side.begin(), edge.side.end());
  for (const auto& input : cell_.inputs()) {
    double high = cell_.pg_voltage(cell_.pin(input)->related_power_pin, cell::Mode::powered, vdd);
    double from = 0, to = 0;
    if (input == arc.related_pin) {
      from = edge.input_rise ? 0.0 : high;
      to = edge.input_rise ? high : 0.0;
    } else {
      auto level = side.find(input);
      if (level == side.end()) throw cell::CellError(cell_.name + ": no side level for " + input);
      from = to = level->second ? high : 0.0;
      // before an enable edge a side input comes from its other level with the driver off
      if (arc.enable()) from = level->second ? 0.0 : high;
    }
    parameters.emplace_back("from_" + lower(input), from);
    parameters.emplace_back("to_" + lower(input), to);
    std::string shape = input != arc.related_pin && arc.enable()
                            ? "0 {from_" + lower(input) + "} {side_move} {from_" + lower(input) + "} {side_move+" +
                                  number(limits_.history_edge) + "} {to_" + lower(input) + "}"
                            : wave(input);
    sources += source_name(input) + " " + input + " 0 pwl(" + shape + ")\n";
  }
  sources += "V_STEPS steps 0 pwl(" + steps + ")";
  parameters.emplace_back("start", start_of(arc));
  parameters.emplace_back("duration", duration);
  parameters.emplace_back("window_start", window_start);
  parameters.emplace_back("window_end", window_end);
  parameters.emplace_back("load", load);

  std::string load_lines = "C_LOAD " + arc.pin + " load_return {load}\nV_LOAD load_return 0 dc 0";
  if (arc.disable()) {
    // the level at which a pull to the other rail through ten times the driver's on-resistance would hold the
    // output, held by a source so that the cell's own output capacitance carries no current as the driver turns off
    load_lines += "\nV_HOLD " + arc.pin + " 0 dc {hold}";
    double share = 1 / (limits_.pull_factor + 1);
    parameters.emplace_back("hold", edge.output_rise ? share * out_rail : (1 - share) * out_rail);
  }
  if (arc.enable()) {
    // the output pulled to the rail that it leaves while the driver is off, and let go before the edge, so that
    // the cell's floating nodes hold what its own switching left in them
    load_lines += "\nV_PULL pull_rail 0 dc {pull_level}\nV_PULL_GATE pull_gate 0 pwl(0 0 {pull_on} 0 {pull_on+" +
                  number(limits_.history_edge) + "} {pull_conductance} {pull_off} {pull_conductance} {pull_off+" +
                  number(limits_.history_edge) + "} 0)\nB_PULL " + arc.pin + " pull_rail i=v(pull_gate)*(v(" +
                  arc.pin + ")-v(pull_rail))";
    parameters.emplace_back("side_move", limits_.side_move);
    parameters.emplace_back("pull_level", edge.output_rise ? 0.0 : out_rail);
    parameters.emplace_back("pull_on", limits_.pull_on);
    parameters.emplace_back("pull_off", limits_.pull_off);
    parameters.emplace_back("pull_conductance", limits_.pull_conductance);
  }
  std::string parameter_line = ".param";
  for (const auto& [name, value] : parameters) parameter_line += " " + name + "=" + number(value);

  std::string analysis = "tran " + number(stop / 100) + " " + number(stop);
  // the measurement's definition, so that the deck that keys the cache changes with it
  std::string measurement =
      arc.still()
          ? std::string("an input edge that moves no output, a driven output never past the middle of the swing "
                        "and ending within ") +
                number(limits_.level_fraction) + " of the swing of its level, the last crossing the ramp's end"
      : arc.disable()
          ? "delay to " + number(limits_.disable_fraction) + " of the held output's current at the operating " +
                "point in its own direction, its fall from " + number(1 - limits_.disable_fraction) + " to " +
                number(limits_.disable_fraction) + " as the output's transition"
          : "delay at " + number(thresholds_.output(edge.output_rise)) + " of the swing, transition from " +
                number(thresholds_.lower(edge.output_rise)) + " to " + number(thresholds_.upper(edge.output_rise)) +
                " derated by " + number(thresholds_.derate);
  measurement += "; the window ends " + number(limits_.settle_transitions) +
                 " transitions after the last crossing or where the supplies' current stays under " +
                 number(limits_.quiet_fraction) + " of its peak; each source's charge from the ramp's start to the "
                 "window's end, with the start kept; each value given by alter, without a reset, to a circuit loaded for the arc's kind and output";
  return spice::render(template_text_,
                       {{"cell", cell_.name},
                        {"arc", arc.label()},
                        {"side", edge.side_label.empty() ? "alone" : edge.side_label},
                        {"input_edge", edge_name(edge.input_rise)},
                        {"temperature", number(temperature)},
                        {"vdd", number(vdd)},
                        {"transition", number(transition)},
                        {"capacitance", number(load)},
                        {"models", models_},
                        {"section", section_},
                        {"model_hashes", circuit_.model_hashes},
                        {"netlist", circuit_.netlist},
                        {"measurement", measurement},
                        {"ports", circuit_.ports},
                        {"parameters", parameter_line},
                        {"sources", sources},
                        {"load", load_lines},
                        {"analysis", analysis}},
                       template_);
}

EdgeRun ArcBench::simulate(const cell::TimingArc& arc, const cell::ArcEdge& edge, double temperature, double vdd,
                           double transition, double load) {
  double duration = ramp(transition, edge.input_rise);
  double ramp_end = start_of(arc) + duration;
  // the last run of this edge at another load sets the first pass's end and breakpoints, each scaled by the ratio of
  // the loads and taken from the input's own crossing; a guess moves only the number of passes, never the result
  std::string hint_key = hint_name(arc, edge);
  double crossing = start_of(arc) + duration * (edge.input_rise ? thresholds_.input(true) : 1 - thresholds_.input(false));
  double stop = first_stop(arc, edge, transition);
  double window_start = ramp_end, window_end = stop;
  auto hint = hints_.find(hint_key);
  if (hint != hints_.end()) {
    double scale = std::clamp(load / hint->second.load, 0.25, 4.0);
    stop = std::max(stop, crossing + 1.2 * hint->second.window * std::max(1.0, scale));
    double start = crossing + hint->second.interval_start * scale, end = crossing + hint->second.interval_end * scale;
    if (end > start) {
      window_start = std::max(0.0, start - (end - start));
      window_end = std::min(stop, end + (end - start));
    }
  }
  int window_attempts = 0, step_attempts = 0;
  Measured measured;
  std::string failures;
  for (int pass = 1;; ++pass) {
    std::string text = deck(arc, edge, temperature, vdd, transition, load, stop, window_start, window_end);
    spice::Session& ngspice = simulator_.circuit(circuit_name(arc), text);

    // the deck's own values given to the loaded circuit's elements, which take them without a reset; a reset
    // parses the circuit and its models again and cost more than the transient itself
    Transient transient;
    std::map<std::string, std::vector<double>> sides;
    try {
      for (const auto& line : alter_commands(text, template_)) ngspice.command(line);
      replay_options(ngspice, text, template_);
      for (const auto& line : control_lines(text)) ngspice.command(line);

      transient.time = ngspice.real_vector("time");
      transient.input = ngspice.real_vector(lower(arc.related_pin));
      for (const auto& [pin, level] : edge.side) sides[pin] = ngspice.real_vector(lower(pin));
      transient.output = ngspice.real_vector(lower(arc.pin));
      std::istringstream sources(text);
      for (std::string line; std::getline(sources, line);) {
        if (line.rfind("V_", 0) != 0) continue;
        std::string name = line.substr(0, line.find(' '));
        auto branch = ngspice.real_vector(lower(name) + "#branch");
        for (auto& value : branch) value = -value;
        transient.current[name] = branch;
      }
      ngspice.command("destroy all");
    } catch (const spice::SpiceError& error) {
      EdgeRun failed;
      failed.failure = error.what();
      return failed;
    }
    double rail = cell_.pg_voltage(cell_.pin(arc.related_pin)->related_power_pin, cell::Mode::powered, vdd);
    for (size_t k = 0; k < transient.time.size(); ++k) {
      double expected = ramp_value(transient.time[k], start_of(arc), duration, edge.input_rise ? 0.0 : rail,
                                   edge.input_rise ? rail : 0.0);
      if (std::fabs(transient.input[k] - expected) > 1e-6 * rail) {
        EdgeRun failed;
        failed.failure = "the input left its ramp: " + number(transient.input[k]) + " V at " +
                         number(transient.time[k]) + " s where " + number(expected) + " V was given";
        return failed;
      }
    }

    // every side input at its level from the ramp's start, and from its other level before an enable edge's history,
    // since a source's pwl vector given by alter is the bench's own and not checked by ngspice
    for (const auto& [pin, level] : edge.side) {
      double high = cell_.pg_voltage(cell_.pin(pin)->related_power_pin, cell::Mode::powered, vdd);
      double to = level ? high : 0.0;
      std::string failure = side_input_failure(transient.time, sides.at(pin), arc.enable() ? high - to : to, to,
                                               limits_.side_move, start_of(arc), high);
      if (!failure.empty()) {
        EdgeRun failed;
        failed.failure = "side input " + pin + " " + failure;
        return failed;
      }
    }
    for (const auto& pg : cell_.pg_pins)
      if (cell_.pg_voltage(pg.name, cell::Mode::powered, vdd) != 0.0) transient.supply.push_back(source_name(pg.name));
    transient.edge_start = start_of(arc);
    ++simulated_;

    measured = measure_transient(transient, arc, edge, thresholds_, vdd, transition, stop, limits_);
    measured.run.passes = pass;
    if (measured.run.ok) {
      if (keep_) last_ = transient;
      remember(arc, edge, load, measured.run);
      return measured.run;
    }
    failures += "\n  pass " + std::to_string(pass) + ": " + measured.run.failure;
    if (measured.window_short && ++window_attempts <= limits_.window_attempts) {
      stop = ramp_end + 2 * (stop - ramp_end);
      if (measured.interval_end > measured.interval_start) {
        window_start = measured.interval_start;
        window_end = std::min(stop, measured.interval_end);
      }
      continue;
    }
    if (measured.steps_long && ++step_attempts <= limits_.step_attempts) {
      double span = std::max(measured.interval_end - measured.interval_start, limits_.refine_floor);
      window_start = std::max(0.0, measured.interval_start - span);
      window_end = measured.interval_end + span;
      stop = std::max(stop, std::max(window_end, measured.run.window) * 1.1);
      continue;
    }
    measured.run.failure = failures.substr(3);
    return measured.run;
  }
}

std::string ArcBench::hint_name(const cell::TimingArc& arc, const cell::ArcEdge& edge) {
  return arc.label() + "/" + edge.side_label + "/" + edge_name(edge.input_rise);
}

// a result read from the cache leaves the guesses where its simulation left them, so that the runs after it are
// the same whatever the cache held
void ArcBench::remember(const cell::TimingArc& arc, const cell::ArcEdge& edge, double load, const EdgeRun& run) {
  hints_[hint_name(arc, edge)] = {load, run.window - run.edge, run.span_start - run.edge, run.span_end - run.edge};
}

EdgeRun ArcBench::run(const cell::TimingArc& arc, const cell::ArcEdge& edge, double temperature, double vdd,
                      double transition, double load) {
  // the first pass's deck names the point; every later pass follows from it
  double ramp_end = start_of(arc) + ramp(transition, edge.input_rise);
  std::string key;
  if (cache_) {
    key = spice::Cache::key(deck(arc, edge, temperature, vdd, transition, load, first_stop(arc, edge, transition),
                                 ramp_end, first_stop(arc, edge, transition)));
    if (auto hit = cache_->get(key)) {
      ++cached_;
      EdgeRun cached = edge_run_from_json(*hit);
      if (!cached.ok) throw spice::CacheError("garbled cache entry " + cache_->path(key) + ": a failed run");
      remember(arc, edge, load, cached);
      return cached;
    }
  }
  EdgeRun result = simulate(arc, edge, temperature, vdd, transition, load);
  if (!result.ok)
    throw std::runtime_error(cell_.name + " arc " + arc.label() + " under " +
                             (edge.side_label.empty() ? std::string("no side input") : edge.side_label) + ", input " +
                             edge_name(edge.input_rise) + ", at " + number(temperature) + " C and " + number(vdd) +
                             " V, " + number(transition) + " s into " + number(load) + " F: " + result.failure);
  if (cache_) cache_->put(key, to_json(result));
  return result;
}

ArcPoint ArcBench::point(const cell::TimingArc& arc, const std::vector<cell::ArcEdge>& edges, double temperature,
                         double vdd, double transition, double load) {
  ArcPoint point{transition, load, {}};
  for (const auto& edge : edges)
    point.runs.push_back(run(arc, edge, temperature, vdd, transition, load));
  return point;
}

double ArcBench::max_load(double temperature, double vdd, const std::vector<cell::TimingArc>& arcs) {
  double transition = thresholds_.max_transition;
  auto slowest_transition = [&](double load) {
    double largest = 0;
    for (const auto& arc : arcs)
      for (const auto& edge : cell::arc_edges(cell_, arc))
        largest = std::max(largest, run(arc, edge, temperature, vdd, transition, load).transition);
    return largest;
  };
  double low = limits_.first_load;
  if (slowest_transition(low) >= thresholds_.max_transition)
    throw std::runtime_error(cell_.name + ": the output transition passes default_max_transition at the first load");
  double high = low;
  int count = 0;
  do {
    low = high;
    high *= 4;
    if (++count > limits_.bisections) throw std::runtime_error(cell_.name + ": no load reaches default_max_transition");
  } while (slowest_transition(high) < thresholds_.max_transition);
  while (high / low > limits_.load_ratio) {
    if (++count > limits_.bisections) throw std::runtime_error(cell_.name + ": the largest load's bisection did not end");
    double middle = std::sqrt(low * high);
    (slowest_transition(middle) < thresholds_.max_transition ? low : high) = middle;
  }
  return low;
}

ArcResult ArcBench::still_grid(const std::string& input, double temperature, double vdd,
                               const std::vector<double>& index_1) {
  auto outputs = cell_.outputs();
  if (outputs.empty()) throw cell::CellError(cell_.name + " has no output for the circuit of its inputs' own edges");
  ArcResult result;
  result.arc = {outputs.front(), input, "", "still", ""};
  result.edges = cell::still_edges(cell_, input);
  if (result.edges.empty()) throw cell::CellError(cell_.name + ": input " + input + " moves an output in every state");
  result.index_1 = index_1;
  result.index_2.assign(1, limits_.first_load);
  for (double transition : index_1)
    result.points.push_back(point(result.arc, result.edges, temperature, vdd, transition, limits_.first_load));
  return result;
}

ArcResult ArcBench::grid(const cell::TimingArc& arc, double temperature, double vdd, std::vector<double> index_1,
                         std::vector<double> index_2) {
  ArcResult result;
  result.arc = arc;
  result.edges = cell::arc_edges(cell_, arc);
  auto simulate_at = [&](double transition, double load) -> const ArcPoint& {
    if (const ArcPoint* known = result.point(transition, load)) return *known;
    result.points.push_back(point(arc, result.edges, temperature, vdd, transition, load));
    return result.points.back();
  };

  std::vector<bool> edges_present;
  for (bool rise : {true, false}) edges_present.push_back(result.has(rise));
  while (true) {
    result.index_1 = index_1;
    result.index_2 = index_2;
    for (double transition : index_1)
      for (double load : index_2) simulate_at(transition, load);

    // each cell's centre against the interpolation of its corners
    struct Miss {
      double worst;
      size_t i;
      size_t j;
      bool split_1;
      bool split_2;
    };
    std::vector<Miss> misses;
    result.centre_ratio = 0;
    std::vector<ArcTable> tables;
    for (bool rise : {true, false})
      if (result.has(rise)) tables.push_back(arc_table(result, rise));
    for (size_t i = 0; i + 1 < index_1.size(); ++i)
      for (size_t j = 0; j + 1 < index_2.size(); ++j) {
        double x = 0.5 * (index_1[i] + index_1[i + 1]), y = 0.5 * (index_2[j] + index_2[j + 1]);
        ArcPoint centre = simulate_at(x, y);
        double worst = 0, along_1 = 0, along_2 = 0;
        size_t table_number = 0;
        for (bool rise : {true, false}) {
          if (!result.has(rise)) continue;
          const ArcTable& table = tables[table_number++];
          auto index = slowest(result, centre, rise);
          const EdgeRun& run = centre.runs[*index];
          std::vector<std::pair<const std::vector<std::vector<double>>*, double>> compared = {{&table.delay, run.delay}};
          compared.push_back({&table.transition, run.transition});
          for (const auto& [values, simulated] : compared) {
            double miss = std::fabs(interpolate(index_1, index_2, *values, x, y) - simulated);
            double bound = std::max(limits_.refine_relative * std::fabs(simulated), limits_.refine_floor);
            worst = std::max(worst, miss / bound);

            // each axis's share, from the curvature of the grid's own lines through the cell
            for (size_t line : {j, j + 1}) {
              std::vector<double> column;
              for (const auto& row : *values) column.push_back(row[line]);
              along_1 = std::max(along_1, curvature_miss(index_1, column, i) / bound);
            }
            for (size_t line : {i, i + 1}) along_2 = std::max(along_2, curvature_miss(index_2, (*values)[line], j) / bound);
          }
        }
        if (worst > result.centre_ratio) {
          result.centre_ratio = worst;
          result.centre_where = number(x) + " s, " + number(y) + " F";
        }
        // the axis whose curvature gives the larger share is split, and the other where its own share passes
        if (worst > 1) misses.push_back({worst, i, j, along_1 >= along_2 || along_1 > 1, along_2 > along_1 || along_2 > 1});
      }
    if (misses.empty()) break;

    // rows and columns through the worst centres first, within the allowance of each axis
    std::sort(misses.begin(), misses.end(), [](const Miss& a, const Miss& b) { return a.worst > b.worst; });
    std::vector<size_t> split_1, split_2;
    for (const auto& miss : misses) {
      if (miss.split_1 && result.splits_1 + static_cast<int>(split_1.size()) < limits_.refinements &&
          std::find(split_1.begin(), split_1.end(), miss.i) == split_1.end())
        split_1.push_back(miss.i);
      if (miss.split_2 && result.splits_2 + static_cast<int>(split_2.size()) < limits_.refinements &&
          std::find(split_2.begin(), split_2.end(), miss.j) == split_2.end())
        split_2.push_back(miss.j);
    }
    if (split_1.empty() && split_2.empty()) break;
    std::vector<double> centres_1, centres_2;
    for (size_t i : split_1) centres_1.push_back(0.5 * (index_1[i] + index_1[i + 1]));
    for (size_t j : split_2) centres_2.push_back(0.5 * (index_2[j] + index_2[j + 1]));
    index_1.insert(index_1.end(), centres_1.begin(), centres_1.end());
    index_2.insert(index_2.end(), centres_2.begin(), centres_2.end());
    std::sort(index_1.begin(), index_1.end());
    std::sort(index_2.begin(), index_2.end());
    result.splits_1 += static_cast<int>(split_1.size());
    result.splits_2 += static_cast<int>(split_2.size());
  }
  return result;
}

ArcsResult characterise_arcs(const cell::Cell& cell, const Thresholds& thresholds,
                             const std::vector<std::tuple<std::string, double, double>>& corners,
                             const std::string& netlist, const std::string& models, const std::string& section,
                             const std::string& deck_template, const spice::Cache* cache, ArcLimits limits) {
  ArcsResult result;
  result.cell = cell.name;
  result.netlist = netlist;
  result.netlist_sha256 = spice::sha256_file(netlist);
  result.models = models;
  result.section = section;
  result.thresholds = thresholds;
  Simulator simulator;
  ArcBench bench(cell, netlist, models, section, deck_template, thresholds, cache, simulator, limits);

  std::vector<cell::TimingArc> combinational, enable, disable;
  for (const auto& arc : cell.timing)
    (arc.combinational() ? combinational : arc.enable() ? enable : disable).push_back(arc);
  const auto& sizing = combinational.empty() ? enable : combinational;
  if (sizing.empty()) throw std::runtime_error(cell.name + " has no combinational or enable arc to size its loads");

  try {
    // the largest load of a corner is the least over the circuits of the load at which their arcs' slowest
    // transition reaches the limit, since the transition grows with the load; each circuit is taken over every
    // corner, and each kind of arc circuit by circuit over every corner, so that each circuit loads once
    std::vector<double> max_loads(corners.size(), std::numeric_limits<double>::infinity());
    for (const auto& group : arcs_by_circuit(sizing))
      for (size_t c = 0; c < corners.size(); ++c) {
        const auto& [name, temperature, vdd] = corners[c];
        max_loads[c] = std::min(max_loads[c], bench.max_load(temperature, vdd, group));
      }
    for (size_t c = 0; c < corners.size(); ++c) {
      const auto& [name, temperature, vdd] = corners[c];
      result.corners.push_back({name, temperature, vdd, max_loads[c], {}, {}});
    }
    std::map<std::pair<size_t, std::string>, ArcResult> done;
    for (const auto* kind : {&combinational, &enable, &disable})
      for (const auto& group : arcs_by_circuit(*kind))
        for (size_t c = 0; c < result.corners.size(); ++c) {
          const ArcCorner& corner = result.corners[c];
          auto index_1 = geometric(limits.first_transition, thresholds.max_transition, limits.steps);
          auto index_2 = geometric(limits.first_load, corner.max_load, limits.steps);
          for (const auto& arc : group)
            done[{c, arc.label()}] = bench.grid(arc, corner.temperature, corner.vdd, index_1, index_2);
        }
    for (size_t c = 0; c < result.corners.size(); ++c)
      for (const auto& arc : cell.timing) result.corners[c].arcs.push_back(done.at({c, arc.label()}));

    // each input's own edges, on the circuit of the first output, over every corner
    for (const auto& input : cell.inputs()) {
      if (cell::still_edges(cell, input).empty()) continue;
      for (auto& corner : result.corners)
        corner.still.push_back(bench.still_grid(
            input, corner.temperature, corner.vdd,
            geometric(limits.first_transition, thresholds.max_transition, limits.still_steps)));
    }
  } catch (const std::exception& error) {
    result.failures.push_back(error.what());
  }
  std::cout << cell.name << ": " << bench.simulated() << " transients simulated, " << bench.cached()
            << " edges from the cache\n";
  return result;
}

nlohmann::json to_json(const EdgeRun& run) {
  nlohmann::json entry = {{"ok", run.ok},
                          {"delay", run.delay},
                          {"transition", run.transition},
                          {"edge", run.edge},
                          {"span", {run.span_start, run.span_end}},
                          {"start", run.start},
                          {"window", run.window},
                          {"peak", run.peak},
                          {"passes", run.passes},
                          {"charge", run.charge},
                          {"leakage", run.leakage}};
  if (!run.ok) entry["failure"] = run.failure;
  return entry;
}

EdgeRun edge_run_from_json(const nlohmann::json& entry) {
  EdgeRun run;
  try {
    run.ok = entry.at("ok").get<bool>();
    run.delay = entry.at("delay").get<double>();
    run.transition = entry.at("transition").get<double>();
    run.edge = entry.at("edge").get<double>();
    run.span_start = entry.at("span").at(0).get<double>();
    run.span_end = entry.at("span").at(1).get<double>();
    run.start = entry.at("start").get<double>();
    run.window = entry.at("window").get<double>();
    run.peak = entry.at("peak").get<double>();
    run.passes = entry.at("passes").get<int>();
    run.charge = entry.at("charge").get<std::map<std::string, double>>();
    run.leakage = entry.at("leakage").get<std::map<std::string, double>>();
    if (entry.contains("failure")) run.failure = entry.at("failure").get<std::string>();
  } catch (const nlohmann::json::exception& error) {
    throw spice::CacheError(std::string("garbled edge result: ") + error.what());
  }
  return run;
}

nlohmann::json to_json(const ArcsResult& result) {
  const Thresholds& t = result.thresholds;
  nlohmann::json out = {{"cell", result.cell},
                        {"netlist", result.netlist},
                        {"netlist_sha256", result.netlist_sha256},
                        {"models", result.models},
                        {"section", result.section},
                        {"thresholds",
                         {{"input_rise", t.input_rise}, {"input_fall", t.input_fall}, {"output_rise", t.output_rise},
                          {"output_fall", t.output_fall}, {"lower_rise", t.lower_rise}, {"upper_rise", t.upper_rise},
                          {"lower_fall", t.lower_fall}, {"upper_fall", t.upper_fall}, {"derate", t.derate},
                          {"max_transition", t.max_transition}}},
                        {"failures", result.failures},
                        {"corners", nlohmann::json::array()}};
  for (const auto& corner : result.corners) {
    nlohmann::json entry = {{"corner", corner.corner}, {"temperature", corner.temperature}, {"vdd", corner.vdd},
                            {"max_load", corner.max_load}, {"arcs", nlohmann::json::array()}};
    auto arc_json = [](const ArcResult& arc) {
      nlohmann::json arc_entry = {{"pin", arc.arc.pin},
                                  {"related_pin", arc.arc.related_pin},
                                  {"timing_sense", arc.arc.sense},
                                  {"timing_type", arc.arc.type},
                                  {"when", arc.arc.when},
                                  {"index_1", arc.index_1},
                                  {"index_2", arc.index_2},
                                  {"splits", {arc.splits_1, arc.splits_2}},
                                  {"centre_ratio", arc.centre_ratio},
                                  {"centre_where", arc.centre_where},
                                  {"edges", nlohmann::json::array()},
                                  {"points", nlohmann::json::array()}};
      for (const auto& edge : arc.edges) {
        nlohmann::json side = nlohmann::json::array();
        for (const auto& [pin, level] : edge.side) side.push_back({pin, level});
        arc_entry["edges"].push_back({{"side", side},
                                      {"side_label", edge.side_label},
                                      {"input_rise", edge.input_rise},
                                      {"output_rise", edge.output_rise},
                                      {"floating", edge.floating}});
      }
      for (const auto& point : arc.points) {
        nlohmann::json runs = nlohmann::json::array();
        for (const auto& run : point.runs) runs.push_back(to_json(run));
        arc_entry["points"].push_back({{"transition", point.transition}, {"load", point.load}, {"runs", runs}});
      }
      return arc_entry;
    };
    for (const auto& arc : corner.arcs) entry["arcs"].push_back(arc_json(arc));
    entry["still"] = nlohmann::json::array();
    for (const auto& arc : corner.still) entry["still"].push_back(arc_json(arc));
    out["corners"].push_back(entry);
  }
  return out;
}

ArcsResult arcs_from_json(const nlohmann::json& entry) {
  ArcsResult result;
  const auto& t = entry.at("thresholds");
  result.cell = entry.at("cell").get<std::string>();
  result.netlist = entry.at("netlist").get<std::string>();
  result.netlist_sha256 = entry.at("netlist_sha256").get<std::string>();
  result.models = entry.at("models").get<std::string>();
  result.section = entry.at("section").get<std::string>();
  result.thresholds = {t.at("input_rise").get<double>(),  t.at("input_fall").get<double>(),
                       t.at("output_rise").get<double>(), t.at("output_fall").get<double>(),
                       t.at("lower_rise").get<double>(),  t.at("upper_rise").get<double>(),
                       t.at("lower_fall").get<double>(),  t.at("upper_fall").get<double>(),
                       t.at("derate").get<double>(),      t.at("max_transition").get<double>()};
  result.failures = entry.at("failures").get<std::vector<std::string>>();
  for (const auto& corner_entry : entry.at("corners")) {
    ArcCorner corner{corner_entry.at("corner").get<std::string>(), corner_entry.at("temperature").get<double>(),
                     corner_entry.at("vdd").get<double>(), corner_entry.at("max_load").get<double>(), {}, {}};
    auto arc_of = [](const nlohmann::json& arc_entry) {
      ArcResult arc;
      arc.arc = {arc_entry.at("pin").get<std::string>(), arc_entry.at("related_pin").get<std::string>(),
                 arc_entry.at("timing_sense").get<std::string>(), arc_entry.at("timing_type").get<std::string>(),
                 arc_entry.at("when").get<std::string>()};
      arc.index_1 = arc_entry.at("index_1").get<std::vector<double>>();
      arc.index_2 = arc_entry.at("index_2").get<std::vector<double>>();
      arc.splits_1 = arc_entry.at("splits").at(0).get<int>();
      arc.splits_2 = arc_entry.at("splits").at(1).get<int>();
      arc.centre_ratio = arc_entry.at("centre_ratio").get<double>();
      arc.centre_where = arc_entry.at("centre_where").get<std::string>();
      for (const auto& edge_entry : arc_entry.at("edges")) {
        cell::ArcEdge edge;
        for (const auto& side : edge_entry.at("side"))
          edge.side.emplace_back(side.at(0).get<std::string>(), side.at(1).get<bool>());
        edge.side_label = edge_entry.at("side_label").get<std::string>();
        edge.input_rise = edge_entry.at("input_rise").get<bool>();
        edge.output_rise = edge_entry.at("output_rise").get<bool>();
        edge.floating = edge_entry.at("floating").get<bool>();
        arc.edges.push_back(edge);
      }
      for (const auto& point_entry : arc_entry.at("points")) {
        ArcPoint point{point_entry.at("transition").get<double>(), point_entry.at("load").get<double>(), {}};
        for (const auto& run : point_entry.at("runs")) point.runs.push_back(edge_run_from_json(run));
        if (point.runs.size() != arc.edges.size())
          throw std::runtime_error("a point of " + arc.arc.label() + " without a run of every edge");
        arc.points.push_back(point);
      }
      return arc;
    };
    for (const auto& arc_entry : corner_entry.at("arcs")) corner.arcs.push_back(arc_of(arc_entry));
    for (const auto& arc_entry : corner_entry.at("still")) corner.still.push_back(arc_of(arc_entry));
    result.corners.push_back(corner);
  }
  return result;
}

ArcsResult read_arcs(const std::string& path) {
  try {
    return arcs_from_json(nlohmann::json::parse(spice::read_text_file(path)));
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error("garbled arc results " + path + ": " + error.what());
  }
}

void write_arcs(const std::string& path, const ArcsResult& result) {
  spice::write_atomic(path, to_json(result).dump(1) + "\n");
}

}
