#pragma once

#include "cell/cell.hpp"
#include "liberty/liberty.hpp"
#include "measure/simulator.hpp"
#include "spice/cache.hpp"

#include <nlohmann/json.hpp>

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace urrail::measure {

// the library's thresholds as fractions of the swing, and its default_max_transition in seconds
struct Thresholds {
  double input_rise = 0.5;
  double input_fall = 0.5;
  double output_rise = 0.5;
  double output_fall = 0.5;
  double lower_rise = 0.2;
  double upper_rise = 0.8;
  double lower_fall = 0.2;
  double upper_fall = 0.8;
  double derate = 1.0;
  double max_transition = 1.5e-9;

  double lower(bool rise) const { return rise ? lower_rise : lower_fall; }
  double upper(bool rise) const { return rise ? upper_rise : upper_fall; }
  double input(bool rise) const { return rise ? input_rise : input_fall; }
  double output(bool rise) const { return rise ? output_rise : output_fall; }
};

Thresholds thresholds(const liberty::Group& library);

struct ArcLimits {
  double first_transition = 10e-12;
  double first_load = 0.5e-15;
  int steps = 7;
  // a centre that bilinear interpolation misses by more than this adds a row or column through it
  double refine_relative = 0.025;
  double refine_floor = 1e-12;
  int refinements = 3;
  double balance = 0.01;
  double step_fraction = 0.1;
  int window_points = 36;
  double settle_transitions = 5;
  double quiet_fraction = 0.01;
  double disable_fraction = 0.1;
  // a disable edge holds its output where a pull to the other rail through this many times the driver's
  // on-resistance would
  double pull_factor = 10;
  double level_fraction = 0.1;
  double start = 20e-12;
  // an enable edge's history: its side inputs move, its output is pulled to the rail that it leaves and let go,
  // and its ramp starts late enough for the pull to be gone
  double enable_start = 2e-9;
  double side_move = 0.2e-9;
  double pull_on = 0.4e-9;
  double pull_off = 1.4e-9;
  double pull_conductance = 1e-2;
  double history_edge = 20e-12;
  double first_stop = 0.5e-9;
  int window_attempts = 6;
  int step_attempts = 3;
  double load_ratio = 1.02;
  int bisections = 40;
  // an input's own edges, on a grid of input transition alone, into the smallest load
  int still_steps = 4;
};

// the loaded circuit of each kind of arc and output pin, since the kinds differ in their sources and the load
// stands on the arc's own output
std::string circuit_name(const cell::TimingArc& arc);

// the arcs of each circuit together, the circuits in the order of their first arcs, so that a bench that takes
// them group by group loads each circuit once
std::vector<std::vector<cell::TimingArc>> arcs_by_circuit(const std::vector<cell::TimingArc>& arcs);

// one transient: an edge of an arc at one input transition and load
struct EdgeRun {
  bool ok = false;
  std::string failure;
  double delay = 0;
  // on a disable edge, the driver's turn-off from 90% to 10% of its held current
  double transition = 0;
  double edge = 0;
  // the output's span between its transition thresholds, or a disable edge's turn-off
  double span_start = 0;
  double span_end = 0;
  // the window from the ramp's start, the sample from which the charges are taken, to its end
  double start = 0;
  double window = 0;
  // the largest summed supply current
  double peak = 0;
  int passes = 0;
  // into the cell from each source over the window, and at the operating point before the edge
  std::map<std::string, double> charge;
  std::map<std::string, double> leakage;
};

struct ArcPoint {
  double transition = 0;
  double load = 0;
  // in the order of the arc's edges
  std::vector<EdgeRun> runs;
};

struct ArcResult {
  cell::TimingArc arc;
  std::vector<cell::ArcEdge> edges;
  std::vector<double> index_1;
  std::vector<double> index_2;
  int splits_1 = 0;
  int splits_2 = 0;
  // the largest miss of a centre over its bound that the refinement left, and where
  double centre_ratio = 0;
  std::string centre_where;
  std::vector<ArcPoint> points;

  const ArcPoint* point(double transition, double load) const;
  bool has(bool output_rise) const;
};

struct ArcCorner {
  std::string corner;
  double temperature = 0;
  double vdd = 0;
  double max_load = 0;
  std::vector<ArcResult> arcs;
  // each input's own edges under which no output moves, on index_1 alone
  std::vector<ArcResult> still;
};

struct ArcsResult {
  std::string cell;
  std::string netlist;
  std::string netlist_sha256;
  std::string models;
  std::string section;
  Thresholds thresholds;
  std::vector<ArcCorner> corners;
  std::vector<std::string> failures;

  bool ok() const { return failures.empty(); }
  const ArcCorner* corner(const std::string& name) const;
};

// a table of one output edge: the slowest edge's delay at each grid point, with that edge's transition
struct ArcTable {
  std::vector<std::vector<double>> delay;
  std::vector<std::vector<double>> transition;
  std::vector<std::vector<std::string>> side;
};

ArcTable arc_table(const ArcResult& arc, bool output_rise);

// the charge that an input takes over its rising and its falling edges, over its swing: the median over an arc's
// points, and the largest over the arcs and side states of which it is the related pin
struct SwitchingCapacitance {
  double rise = 0;
  double fall = 0;
};
std::optional<SwitchingCapacitance> switching_capacitance(const cell::Cell& cell, const ArcCorner& corner,
                                                          const std::string& pin);

// the slowest run of one output edge at a point, or none where the arc has no such edge
std::optional<size_t> slowest(const ArcResult& arc, const ArcPoint& point, bool output_rise);

// the internal energy of one run in each power pin's leakage group: the energy that the group's pins draw over the
// window, less their power at the run's operating point over the window, and less C_load V^2 in the group of the
// output's power pin on an output rise, where that supply charges the load. A disable edge has none, since its
// output is held by a source whose current through the driver is no internal energy.
std::map<std::string, double> internal_energy(const cell::Cell& cell, const cell::TimingArc& arc,
                                              const cell::ArcEdge& edge, const EdgeRun& run, double vdd, double load);

// the mean internal energy of a power pin's group over an arc's edges of one output edge at a point, or over an
// input's own edges of one input edge
double mean_energy(const cell::Cell& cell, const ArcResult& arc, const ArcPoint& point, bool rise, double vdd,
                   const std::string& power_pin);

// steps between the first and last value, in equal ratios
std::vector<double> geometric(double first, double last, int count);

// bilinear interpolation on a table's own indices, extrapolating linearly past its ends
double interpolate(const std::vector<double>& index_1, const std::vector<double>& index_2,
                   const std::vector<std::vector<double>>& values, double x, double y);

// how far the parabola through three neighbouring points of a line, those around the interval from index k to
// k + 1, lies from the chord at the interval's middle
double curvature_miss(const std::vector<double>& index, const std::vector<double>& line, size_t k);

// the measurement of one transient, apart from the simulator
struct Transient {
  std::vector<double> time;
  std::vector<double> input;
  std::vector<double> output;
  // the start of the related pin's ramp
  double edge_start = 0;
  // into the cell from each source, the supplies among them (the pg_pins at a voltage above 0) named in supply
  std::map<std::string, std::vector<double>> current;
  std::vector<std::string> supply;
};

// the time at which the value last crosses the level in the direction given
std::optional<double> last_crossing(const std::vector<double>& time, const std::vector<double>& value, double level,
                                    bool rising);
std::optional<double> first_crossing(const std::vector<double>& time, const std::vector<double>& value, double level,
                                     bool rising);
double integral(const std::vector<double>& time, const std::vector<double>& value, double end);
double largest_step(const std::vector<double>& time, double from, double to);
// the sum of the supplies' currents
std::vector<double> supply_current(const Transient& transient);

// the end of the last step whose mean summed supply current is above the fraction of the largest such mean
double quiet_time(const Transient& transient, double fraction);

// empty when a side input stands at its from level up to the time it moves and at its to level from the ramp's
// start, within a millionth of the rail, else what failed
std::string side_input_failure(const std::vector<double>& time, const std::vector<double>& wave, double from,
                               double to, double moved, double start, double rail);

// empty when every source's charge sums to zero within the fraction of the largest, else what failed
std::string balance_failure(const std::map<std::string, double>& charge, double fraction);

// what one transient gives, or what failed: the edge's measurement, the window, the charges and the step bound.
// interval is the span that the next pass must bound, set even when the run fails on its steps or window.
struct Measured {
  EdgeRun run;
  double interval_start = 0;
  double interval_end = 0;
  bool window_short = false;
  bool steps_long = false;
};
Measured measure_transient(const Transient& transient, const cell::TimingArc& arc, const cell::ArcEdge& edge,
                           const Thresholds& thresholds, double vdd, double transition, double stop,
                           const ArcLimits& limits);

class ArcBench {
 public:
  ArcBench(const cell::Cell& cell, std::string netlist, std::string models, std::string section,
           std::string deck_template, Thresholds thresholds, const spice::Cache* cache, Simulator& simulator,
           ArcLimits limits = {});

  // the deck of one pass: the window's breakpoints span window_start to window_end
  std::string deck(const cell::TimingArc& arc, const cell::ArcEdge& edge, double temperature, double vdd,
                   double transition, double load, double stop, double window_start, double window_end) const;

  EdgeRun run(const cell::TimingArc& arc, const cell::ArcEdge& edge, double temperature, double vdd,
              double transition, double load);

  // the largest load at which no edge's transition passes default_max_transition at that input transition
  double max_load(double temperature, double vdd, const std::vector<cell::TimingArc>& arcs);

  // an input's own edges under which no output moves, at each input transition into the smallest load, on the
  // circuit of the cell's first output
  ArcResult still_grid(const std::string& input, double temperature, double vdd, const std::vector<double>& index_1);

  // one arc on a grid, refined
  ArcResult grid(const cell::TimingArc& arc, double temperature, double vdd, std::vector<double> index_1,
                 std::vector<double> index_2);

  // keeps the transient of each simulated run's last pass, which verification integrates with its own code
  void keep_transients(bool keep) { keep_ = keep; }
  const Transient& last_transient() const { return last_; }

  double ramp(double transition, bool rise) const;
  // the first pass's end, from which a result's cache key is taken
  double first_stop(const cell::TimingArc& arc, const cell::ArcEdge& edge, double transition) const;
  double start_of(const cell::TimingArc& arc) const;
  int simulated() const { return simulated_; }
  int cached() const { return cached_; }

 private:
  EdgeRun simulate(const cell::TimingArc& arc, const cell::ArcEdge& edge, double temperature, double vdd,
                   double transition, double load);
  static std::string hint_name(const cell::TimingArc& arc, const cell::ArcEdge& edge);
  void remember(const cell::TimingArc& arc, const cell::ArcEdge& edge, double load, const EdgeRun& run);
  ArcPoint point(const cell::TimingArc& arc, const std::vector<cell::ArcEdge>& edges, double temperature,
                 double vdd, double transition, double load);

  const cell::Cell& cell_;
  std::string models_;
  std::string section_;
  std::string template_;
  std::string template_text_;
  CircuitText circuit_;
  Thresholds thresholds_;
  const spice::Cache* cache_;
  Simulator& simulator_;
  ArcLimits limits_;
  int simulated_ = 0;
  int cached_ = 0;
  bool keep_ = false;
  Transient last_;
  // by edge: the load of its last run, and its window and measured span from the input's crossing
  struct Hint {
    double load = 0;
    double window = 0;
    double interval_start = 0;
    double interval_end = 0;
  };
  std::map<std::string, Hint> hints_;
};

// every arc of the cell at every corner of the ladder, each kind of circuit loaded once
ArcsResult characterise_arcs(const cell::Cell& cell, const Thresholds& thresholds,
                             const std::vector<std::tuple<std::string, double, double>>& corners,
                             const std::string& netlist, const std::string& models, const std::string& section,
                             const std::string& deck_template, const spice::Cache* cache, ArcLimits limits = {});

nlohmann::json to_json(const EdgeRun& run);
EdgeRun edge_run_from_json(const nlohmann::json& entry);
nlohmann::json to_json(const ArcsResult& result);
ArcsResult arcs_from_json(const nlohmann::json& entry);
ArcsResult read_arcs(const std::string& path);
void write_arcs(const std::string& path, const ArcsResult& result);

}
