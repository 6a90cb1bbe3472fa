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
  double pull_factor = 10;
  double level_fraction = 0.1;
  double start = 20e-12;
  double first_stop = 0.5e-9;
  int window_attempts = 6;
  int step_attempts = 3;
  double load_ratio = 1.02;
  int bisections = 40;
};

// one transient: an edge of an arc at one input transition and load
struct EdgeRun {
  bool ok = false;
  std::string failure;
  double delay = 0;
  // zero on a disable edge, whose output has no transition of its own
  double transition = 0;
  double edge = 0;
  double window = 0;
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
  // a disable arc's pull-down and pull-up resistance, from the enable arc of the same output
  double pull_rise = 0;
  double pull_fall = 0;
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

// the slowest run of one output edge at a point, or none where the arc has no such edge
std::optional<size_t> slowest(const ArcResult& arc, const ArcPoint& point, bool output_rise);

// steps between the first and last value, in equal ratios
std::vector<double> geometric(double first, double last, int count);

// bilinear interpolation on a table's own indices, extrapolating linearly past its ends
double interpolate(const std::vector<double>& index_1, const std::vector<double>& index_2,
                   const std::vector<std::vector<double>>& values, double x, double y);

// the measurement of one transient, apart from the simulator
struct Transient {
  std::vector<double> time;
  std::vector<double> input;
  std::vector<double> output;
  // into the cell from each source, the pg_pins among them named in pg
  std::map<std::string, std::vector<double>> current;
  std::vector<std::string> pg;
  // the load's return sources, whose sum is the driver's current on a disable edge
  std::vector<std::string> load_sources;
};

// the time at which the value last crosses the level in the direction given
std::optional<double> last_crossing(const std::vector<double>& time, const std::vector<double>& value, double level,
                                    bool rising);
std::optional<double> first_crossing(const std::vector<double>& time, const std::vector<double>& value, double level,
                                     bool rising);
double integral(const std::vector<double>& time, const std::vector<double>& value, double end);
double largest_step(const std::vector<double>& time, double from, double to);
// the last time at which a pg_pin's current is above the fraction of the largest pg_pin current
double quiet_time(const Transient& transient, double fraction);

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
                   double transition, double load, double pull, double stop, double window_start,
                   double window_end) const;

  EdgeRun run(const cell::TimingArc& arc, const cell::ArcEdge& edge, double temperature, double vdd,
              double transition, double load, double pull);

  // the largest load at which no edge's transition passes default_max_transition at that input transition
  double max_load(double temperature, double vdd, const std::vector<cell::TimingArc>& arcs);

  // one arc on a grid, refined
  ArcResult grid(const cell::TimingArc& arc, double temperature, double vdd, std::vector<double> index_1,
                 std::vector<double> index_2, double pull_rise, double pull_fall);

  double ramp(double transition, bool rise) const;
  int simulated() const { return simulated_; }
  int cached() const { return cached_; }

 private:
  EdgeRun simulate(const cell::TimingArc& arc, const cell::ArcEdge& edge, double temperature, double vdd,
                   double transition, double load, double pull);
  ArcPoint point(const cell::TimingArc& arc, const std::vector<cell::ArcEdge>& edges, double temperature,
                 double vdd, double transition, double load, double pull_rise, double pull_fall);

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
  // by edge: the load of its last run and the window that it needed after the ramp
  std::map<std::string, std::pair<double, double>> hints_;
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
