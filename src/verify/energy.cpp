#include "verify/energy.hpp"

#include "spice/deck.hpp"
#include "verify/disable.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <limits>
#include <memory>
#include <optional>
#include <set>
#include <sstream>

namespace urrail::verify {

namespace {

std::string number(double value) { return liberty::format_number(value); }

std::string text_of(const liberty::Group& group, const std::string& name) { return group.simple(name).value_or(""); }

const liberty::Group* cell_of(const liberty::Group& library, const std::string& name) {
  for (const auto& group : library.groups)
    if (group.type == "cell" && !group.names.empty() && group.names[0] == name) return &group;
  return nullptr;
}

bool has_timing(const liberty::Group& cell) {
  for (const liberty::Group* pin : cell.children("pin"))
    if (!pin->children("timing").empty()) return true;
  return false;
}

// the last sample at or before the time
size_t sample_before(const std::vector<double>& time, double at) {
  size_t k = 0;
  while (k + 1 < time.size() && time[k + 1] <= at) ++k;
  return k;
}

// the area under samples from start to end, the last interval cut at end
double area(const std::vector<double>& time, const std::vector<double>& value, double start, double end) {
  double sum = 0;
  for (size_t k = sample_before(time, start); k + 1 < time.size() && time[k] < end; ++k) {
    double t0 = std::max(time[k], start), t1 = std::min(time[k + 1], end);
    if (!(t1 > t0)) continue;
    double slope = (value[k + 1] - value[k]) / (time[k + 1] - time[k]);
    double v0 = value[k] + slope * (t0 - time[k]), v1 = value[k] + slope * (t1 - time[k]);
    sum += 0.5 * (v0 + v1) * (t1 - t0);
  }
  return sum;
}

const std::vector<double>& current_of(const measure::Transient& transient, const std::string& source) {
  auto found = transient.current.find(source);
  if (found == transient.current.end() || found->second.size() != transient.time.size())
    throw std::runtime_error("a transient without the current of " + source);
  return found->second;
}

// the output's own capacitance with the driver on, from an AC sweep at one frequency on a source that holds the
// output at its level in the state after the edge
double own_capacitance(const cell::Cell& cell, const cell::TimingArc& arc, const cell::ArcEdge& edge,
                       const BenchSetup& setup, double temperature, double vdd, measure::Simulator& simulator,
                       const std::string& name) {
  const double frequency = 1e8;
  std::map<std::string, double> levels;
  for (const auto& pg : cell.pg_pins) levels[pg.name] = cell.pg_voltage(pg.name, cell::Mode::powered, vdd);
  auto high = [&](const std::string& pin) {
    return cell.pg_voltage(cell.pin(pin)->related_power_pin, cell::Mode::powered, vdd);
  };
  for (const auto& [pin, level] : edge.side) levels[pin] = level ? high(pin) : 0.0;
  levels[arc.related_pin] = edge.input_rise ? high(arc.related_pin) : 0.0;
  std::string sources;
  for (const auto& [pin, volts] : levels) sources += measure::source_name(pin) + " " + pin + " 0 dc " + number(volts) + "\n";
  double level = edge.output_rise ? high(arc.pin) : 0.0;
  sources += "V_OWN " + arc.pin + " 0 dc " + number(level) + " ac 1";
  auto circuit = measure::circuit_text(cell, setup.netlist, setup.models, setup.section);
  std::string text = spice::render(spice::read_text_file("decks/pin_cap.sp"),
                                   {{"cell", cell.name},
                                    {"pin", arc.pin},
                                    {"state", edge.side_label + " after " + arc.related_pin + " " +
                                                  (edge.input_rise ? "rises" : "falls")},
                                    {"temperature", number(temperature)},
                                    {"vdd", number(vdd)},
                                    {"models", setup.models},
                                    {"section", setup.section},
                                    {"model_hashes", circuit.model_hashes},
                                    {"netlist", circuit.netlist},
                                    {"ports", circuit.ports},
                                    {"sources", sources},
                                    {"analysis", "ac lin 1 " + number(frequency) + " " + number(frequency)}},
                                   "decks/pin_cap.sp");
  spice::Session& ngspice = simulator.circuit(name, text);
  for (const auto& line : measure::control_lines(text)) ngspice.command(line);
  auto branch = ngspice.complex_vector("v_own#branch");
  ngspice.command("destroy all");
  if (branch.size() != 1) throw std::runtime_error(cell.name + ": the output's AC sweep gave no single point");
  double farads = -branch[0].imag() / (2 * std::acos(-1.0) * frequency);
  if (!(farads > 0)) throw std::runtime_error(cell.name + ": the output's own capacitance is not positive");
  return farads;
}

std::string corner_of(const CandidateLibrary& candidate) {
  return candidate.library.children("operating_conditions").empty()
             ? candidate.path
             : candidate.library.children("operating_conditions").front()->names.at(0);
}

// a file's units, thresholds and corner
struct FileCorner {
  double time_scale = 0;
  double capacitance_scale = 0;
  // the voltage unit times the capacitive load unit
  double energy_scale = 0;
  measure::Thresholds thresholds;
  double temperature = 0;
  double vdd = 0;
};

FileCorner file_corner(const CandidateLibrary& candidate) {
  FileCorner out;
  out.time_scale = liberty::unit_scale(text_of(candidate.library, "time_unit"), 's');
  out.capacitance_scale = liberty::capacitance_unit(candidate.library);
  out.energy_scale = liberty::unit_scale(text_of(candidate.library, "voltage_unit"), 'V') * out.capacitance_scale;
  out.thresholds = measure::thresholds(candidate.library);
  out.temperature = liberty::number(text_of(candidate.library, "nom_temperature"), "nom_temperature");
  out.vdd = liberty::number(text_of(candidate.library, "nom_voltage"), "nom_voltage");
  return out;
}

struct Expected {
  std::string pin;
  std::string related_pin;
  std::string when;
  // the arcs whose edges the group holds, or an input's own edges
  std::vector<cell::TimingArc> arcs;
};

}

double energy_ratio(double written, double direct) {
  double ratio = std::fabs(written - direct) / std::max(energy_relative * std::fabs(direct), energy_floor);
  return std::isfinite(ratio) ? ratio : std::numeric_limits<double>::infinity();
}

std::map<std::string, double> own_energy(const cell::Cell& cell, const cell::TimingArc& arc,
                                         const cell::ArcEdge& edge, const measure::Transient& transient, double start,
                                         double end, double vdd, double load) {
  if (!(end > start)) throw std::runtime_error(cell.name + ": an energy window that does not open");
  const auto& time = transient.time;
  if (time.size() < 2 || !(time.back() >= end * (1 - 1e-12)))
    throw std::runtime_error(cell.name + ": a transient that ends before its energy window");
  size_t before = sample_before(time, start);
  std::map<std::string, double> energy;
  for (const auto& group : cell.groups) {
    double rail = cell.pg_voltage(group.pin, cell::Mode::powered, vdd);
    if (rail == 0.0) continue;
    double sum = 0;
    for (const auto& pin : group.pins) {
      double volts = cell.pg_voltage(pin, cell::Mode::powered, vdd);
      const auto& current = current_of(transient, measure::source_name(pin));
      std::vector<double> power;
      for (double value : current) power.push_back(volts * value);
      sum += area(time, power, time[before], end) - power[before] * (end - time[before]);
    }
    const cell::Pin* output = cell.pin(arc.pin);
    if (!arc.still() && edge.output_rise && output && group.pin == output->related_power_pin) {
      double out = cell.pg_voltage(output->related_power_pin, cell::Mode::powered, vdd);
      sum -= load * out * out;
    }
    energy[group.pin] = sum;
  }
  return energy;
}

double charge_imbalance(const measure::Transient& transient, double start, double end) {
  double sum = 0, largest = 0;
  for (const auto& [source, current] : transient.current) {
    double charge = area(transient.time, current, transient.time[sample_before(transient.time, start)], end);
    sum += charge;
    largest = std::max(largest, std::fabs(charge));
  }
  if (!(largest > 0)) return std::numeric_limits<double>::infinity();
  return std::fabs(sum) / largest;
}

HandEnergy judge_hand(HandEnergy hand) {
  if (!(hand.supply > 0) || !std::isfinite(hand.written) || !std::isfinite(hand.imbalance)) {
    hand.ratio = std::numeric_limits<double>::infinity();
    return hand;
  }
  hand.error = (hand.supply - hand.load_energy - hand.written) / hand.supply;
  hand.ratio = std::max(std::fabs(hand.error) / hand_bound, hand.imbalance / hand_balance);
  if (!std::isfinite(hand.ratio)) hand.ratio = std::numeric_limits<double>::infinity();
  return hand;
}

namespace {

struct Request {
  measure::Thresholds thresholds;
  cell::TimingArc arc;
  cell::ArcEdge edge;
  double temperature = 0;
  double vdd = 0;
  double transition = 0;
  double load = 0;
};

std::string request_key(const cell::TimingArc& arc, const cell::ArcEdge& edge, double temperature, double vdd,
                        double transition, double load) {
  return arc.label() + "/" + edge.side_label + "/" + (edge.input_rise ? "rise" : "fall") + "/" + number(temperature) +
         "/" + number(vdd) + "/" + number(transition) + "/" + number(load);
}

// one pass over the files: with a plan, each edge's energy is asked for and a stand-in returned; without, it is
// read from the measured ones
void judge_pass(const cell::Cell& cell, const std::vector<CandidateLibrary>& libraries,
                std::map<std::string, Request>* plan, const std::map<std::string, std::map<std::string, double>>& measured,
                std::vector<TimingCheck>& checks, std::vector<std::string>& failures) {
  for (const auto& candidate : libraries) {
    const liberty::Group* group = cell_of(candidate.library, cell.name);
    if (!group || !has_timing(*group)) continue;
    std::string corner = corner_of(candidate);
    try {
      const FileCorner file = file_corner(candidate);
      const measure::Thresholds& thresholds = file.thresholds;
      double temperature = file.temperature, vdd = file.vdd;
      measure::ArcLimits limits;

      // what the file must hold: a group for each output's related pin and when of its arcs, a disable arc aside,
      // and for each input with edges that move no output, on every power pin at a voltage
      std::vector<Expected> expected;
      for (const auto& arc : cell.timing) {
        if (arc.disable()) continue;
        auto found = std::find_if(expected.begin(), expected.end(), [&](const Expected& entry) {
          return entry.pin == arc.pin && entry.related_pin == arc.related_pin && entry.when == arc.when;
        });
        if (found == expected.end()) expected.push_back({arc.pin, arc.related_pin, arc.when, {arc}});
        else found->arcs.push_back(arc);
      }
      auto outputs = cell.outputs();
      for (const auto& input : cell.inputs())
        if (!outputs.empty() && !cell::still_edges(cell, input).empty())
          expected.push_back({input, "", "", {{outputs.front(), input, "", "still", ""}}});
      std::vector<std::string> powers;
      for (const auto& entry : cell.groups)
        if (cell.pg_voltage(entry.pin, cell::Mode::powered, vdd) != 0.0) powers.push_back(entry.pin);

      auto edge_energy = [&](const cell::TimingArc& arc, const cell::ArcEdge& edge, double transition, double load) {
        std::string key = request_key(arc, edge, temperature, vdd, transition, load);
        if (plan) {
          plan->emplace(key, Request{thresholds, arc, edge, temperature, vdd, transition, load});
          std::map<std::string, double> stand_in;
          for (const auto& power_pin : powers) stand_in[power_pin] = 0;
          return stand_in;
        }
        auto found = measured.find(key);
        if (found == measured.end()) throw std::runtime_error("no direct run of " + key);
        return found->second;
      };

      for (const auto& entry : expected) {
        const liberty::Group* pin = nullptr;
        for (const liberty::Group* child : group->children("pin"))
          if (!child->names.empty() && child->names[0] == entry.pin) pin = child;
        bool still = entry.arcs.front().still();
        std::string label = still ? entry.pin + " alone" : entry.arcs.front().label();
        for (const auto& power_pin : powers) {
          std::string where = corner + " " + cell.name + " " + label + " on " + power_pin;
          const liberty::Group* power = nullptr;
          if (pin)
            for (const liberty::Group* child : pin->children("internal_power"))
              if (text_of(*child, "related_pg_pin") == power_pin && text_of(*child, "related_pin") == entry.related_pin &&
                  (still || text_of(*child, "when") == entry.when))
                power = child;
          if (!power) {
            failures.push_back(where + ": no internal_power group");
            continue;
          }
          try {
            for (bool rise : {true, false}) {
              std::vector<std::pair<cell::TimingArc, cell::ArcEdge>> edges;
              for (const auto& arc : entry.arcs)
                for (const auto& edge : still ? cell::still_edges(cell, arc.related_pin) : cell::arc_edges(cell, arc))
                  if ((still ? edge.input_rise : edge.output_rise) == rise) edges.emplace_back(arc, edge);
              std::string type = rise ? "rise_power" : "fall_power";
              auto tables = power->children(type);
              if (edges.empty() && tables.empty()) continue;
              if (tables.empty()) throw std::runtime_error("no " + type + " for an edge that it has");
              if (edges.empty()) throw std::runtime_error("a " + type + " for an edge that it does not have");
              TimingTable table = read_table(*tables.front(), file.time_scale, file.capacitance_scale,
                                             file.energy_scale, still, where + " " + type);

              // the centre of the middle grid cell, off the grid in both axes
              size_t i = table.index_1.size() / 2;
              double x = 0.5 * (table.index_1[i - 1] + table.index_1[i]);
              double y = limits.first_load, written = 0;
              if (still) {
                written = table.values[i - 1][0] + (table.values[i][0] - table.values[i - 1][0]) *
                                                       (x - table.index_1[i - 1]) /
                                                       (table.index_1[i] - table.index_1[i - 1]);
              } else {
                size_t j = table.index_2.size() / 2;
                y = 0.5 * (table.index_2[j - 1] + table.index_2[j]);
                written = measure::interpolate(table.index_1, table.index_2, table.values, x, y);
              }
              double sum = 0;
              for (const auto& [arc, edge] : edges) {
                auto energy = edge_energy(arc, edge, x, y);
                auto found = energy.find(power_pin);
                if (found == energy.end()) throw std::runtime_error("a run without the energy of " + power_pin);
                sum += found->second;
              }
              double direct = sum / edges.size();
              checks.push_back({corner, label, type + " " + power_pin, "centre", x, y, written, direct,
                                energy_ratio(written, direct)});
            }
          } catch (const std::exception& error) {
            failures.push_back(where + ": " + error.what());
          }
        }
      }
    } catch (const std::exception& error) {
      failures.push_back(corner + ": " + error.what());
    }
  }
}

}

void judge_energy(const cell::Cell& cell, const std::vector<CandidateLibrary>& libraries,
                  const EnergyMeasure& measure_edge, std::vector<TimingCheck>& checks,
                  std::vector<std::string>& failures) {
  // every edge that the files ask for, measured circuit by circuit so that each circuit loads once
  std::map<std::string, Request> plan;
  std::vector<TimingCheck> planned_checks;
  std::vector<std::string> planned_failures;
  judge_pass(cell, libraries, &plan, {}, planned_checks, planned_failures);
  std::vector<std::pair<std::string, const Request*>> order;
  for (const auto& [key, request] : plan) order.emplace_back(measure::circuit_name(request.arc) + "/" + key, &request);
  std::sort(order.begin(), order.end(), [](const auto& a, const auto& b) { return a.first < b.first; });
  std::map<std::string, std::map<std::string, double>> measured;
  for (const auto& [name, request] : order) {
    std::string key = request_key(request->arc, request->edge, request->temperature, request->vdd,
                                  request->transition, request->load);
    try {
      measured[key] = measure_edge(request->thresholds, request->arc, request->edge, request->temperature,
                                   request->vdd, request->transition, request->load);
    } catch (const std::exception& error) {
      failures.push_back(cell.name + " " + request->arc.label() + " under " + request->edge.side_label + ": " +
                         error.what());
    }
  }
  judge_pass(cell, libraries, nullptr, measured, checks, failures);
}

void energy_checks(const cell::Cell& cell, const std::vector<CandidateLibrary>& libraries, const BenchSetup& setup,
                   std::vector<TimingCheck>& checks, std::vector<HandEnergy>& hand, std::vector<std::string>& failures) {
  measure::Simulator simulator;
  std::unique_ptr<measure::ArcBench> bench;
  auto bench_for = [&](const measure::Thresholds& thresholds) -> measure::ArcBench& {
    if (!bench) {
      bench = std::make_unique<measure::ArcBench>(cell, setup.netlist, setup.models, setup.section, setup.deck,
                                                  thresholds, nullptr, simulator);
      bench->keep_transients(true);
    }
    return *bench;
  };

  // the hand calculation first, in the middle file of the ladder, so that its arc's circuit is the one loaded when
  // the energy check starts
  std::vector<const CandidateLibrary*> timed;
  for (const auto& candidate : libraries) {
    const liberty::Group* group = cell_of(candidate.library, cell.name);
    if (group && has_timing(*group)) timed.push_back(&candidate);
  }
  if (!timed.empty()) {
    const CandidateLibrary& candidate = *timed[timed.size() / 2];
    const liberty::Group* group = cell_of(candidate.library, cell.name);
    std::string corner = corner_of(candidate);
    try {
      const FileCorner file = file_corner(candidate);
      const measure::Thresholds& thresholds = file.thresholds;
      double temperature = file.temperature, vdd = file.vdd;
      for (const auto& arc : cell.timing) {
        if (!arc.combinational()) continue;
        std::optional<cell::ArcEdge> rising;
        for (const auto& edge : cell::arc_edges(cell, arc))
          if (edge.output_rise && !rising) rising = edge;
        if (!rising) continue;
        const cell::Pin* output = cell.pin(arc.pin);
        std::string power_pin = output->related_power_pin;
        const liberty::Group* power = nullptr;
        for (const liberty::Group* pin : group->children("pin"))
          if (!pin->names.empty() && pin->names[0] == arc.pin)
            for (const liberty::Group* child : pin->children("internal_power"))
              if (text_of(*child, "related_pg_pin") == power_pin && text_of(*child, "related_pin") == arc.related_pin &&
                  text_of(*child, "when") == arc.when)
                power = child;
        if (!power || power->children("rise_power").empty())
          throw std::runtime_error(cell.name + " " + arc.label() + ": no rise_power on " + power_pin + " to hold");
        TimingTable table = read_table(*power->children("rise_power").front(), file.time_scale,
                                       file.capacitance_scale, file.energy_scale, false,
                                       corner + " " + arc.label() + " rise_power");
        HandEnergy entry;
        entry.corner = corner;
        entry.arc = arc.label() + " under " + (rising->side_label.empty() ? "no side input" : rising->side_label);
        entry.transition = table.index_1[table.index_1.size() / 2];
        entry.own_capacitance = own_capacitance(cell, arc, *rising, setup, temperature, vdd, simulator, "own output");
        entry.load = hand_load_factor * entry.own_capacitance;
        measure::ArcBench& runs = bench_for(thresholds);
        auto run = runs.run(arc, *rising, temperature, vdd, entry.transition, entry.load);
        const measure::Transient& transient = runs.last_transient();
        // the supplies' whole energy less the operating point's power, with nothing taken off for the load
        cell::ArcEdge plain = *rising;
        plain.output_rise = false;
        for (const auto& [pin, energy] : own_energy(cell, arc, plain, transient, run.start, run.window, vdd, 0))
          entry.supply += energy;
        double rail = cell.pg_voltage(power_pin, cell::Mode::powered, vdd);
        entry.load_energy = entry.load * rail * rail;
        entry.written = measure::interpolate(table.index_1, table.index_2, table.values, entry.transition, entry.load);
        entry.imbalance = charge_imbalance(transient, run.start, run.window);
        hand.push_back(judge_hand(entry));
        break;
      }
    } catch (const std::exception& error) {
      failures.push_back(corner + " hand calculation: " + error.what());
    }
  }

  judge_energy(
      cell, libraries,
      [&](const measure::Thresholds& thresholds, const cell::TimingArc& arc, const cell::ArcEdge& edge,
          double temperature, double vdd, double transition, double load) {
        measure::ArcBench& runs = bench_for(thresholds);
        auto run = runs.run(arc, edge, temperature, vdd, transition, load);
        return own_energy(cell, arc, edge, runs.last_transient(), run.start, run.window, vdd, load);
      },
      checks, failures);
}

}
