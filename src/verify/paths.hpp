#pragma once

#include "cell/cell.hpp"
#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "measure/arcs.hpp"

#include <functional>
#include <map>
#include <optional>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace urrail::verify {

struct PathsError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// the largest miss of OpenSTA's arrival at a chain's end, as a fraction of ngspice's
inline constexpr double path_bound = 0.10;

// a transient's window doubles until every node ends within settle_fraction of the supply from its rail, at most
// window_attempts times
inline constexpr int window_attempts = 6;
inline constexpr double settle_fraction = 0.01;

// one [[path]] table of the cases, in seconds and farads
struct PathCase {
  std::string name;
  std::string netlist;
  std::string input;
  std::string output;
  double transition = 0;
  double load = 0;
};

std::vector<PathCase> read_path_cases(const std::string& path);

// the keys that a kind of case takes besides its name and netlist: strings, positive numbers and tables of them
struct CaseKeys {
  std::vector<std::string> strings;
  std::vector<std::string> numbers;
  std::vector<std::string> tables;
};

// one table of a cases file's array of tables, its netlist beside the file
struct CaseEntry {
  std::string name;
  std::string netlist;
  std::map<std::string, std::string> strings;
  std::map<std::string, double> numbers;
  std::map<std::string, std::map<std::string, double>> tables;
};

// every table of the array, each with its name, its netlist and each of the keys and no other; a name is a word of
// letters, digits and underscores that no other table takes
std::vector<CaseEntry> read_cases(const std::string& path, const std::string& array, const CaseKeys& keys);

struct Connection {
  std::string pin;
  std::string net;
  // a pin tied to a constant names no net
  std::optional<bool> tie;
};

struct Instance {
  std::string cell;
  std::string name;
  std::vector<Connection> connections;
  int line = 0;

  const Connection* connection(const std::string& pin) const;
};

struct Netlist {
  std::string module;
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::vector<std::string> wires;
  std::vector<Instance> instances;
};

// one structural module of scalar nets, named connections and the constants 1'b0 and 1'b1; anything else is an
// error naming its line
Netlist parse_verilog(const std::string& text, const std::string& source);

// a failure for each cell of the netlist that the library lacks
std::vector<std::string> missing_cells(const Netlist& netlist, const std::set<std::string>& library_cells,
                                       const std::string& library_path);

// each instance's connections against its cell's pins: every pin connected, no output tied and nothing else named
void check_pins(const Netlist& netlist, const std::map<std::string, cell::Cell>& cells);

struct Stage {
  std::string instance;
  std::string cell;
  std::string input_pin;
  std::string output_pin;
  std::string input_net;
  std::string output_net;
  bool inverting = false;
};

// the chain from the input port to the output port: each net on it feeds one cell input, every other input is tied,
// and each cell passes its path input to its output under the ties
std::vector<Stage> trace_chain(const Netlist& netlist, const std::string& input, const std::string& output,
                               const std::map<std::string, cell::Cell>& cells);

// a point of a timed path as OpenSTA names it; driven is set on a cell's output and on the output port
struct Point {
  std::string pin;
  std::string net;
  bool rise = false;
  bool driven = false;
};

// the input port, each stage's input and output pin, and the output port, with their edges
std::vector<Point> chain_points(const std::vector<Stage>& stages, const std::string& input, const std::string& output,
                                bool input_rise);

// OpenSTA's points, in seconds
struct TimedPoint {
  std::string pin;
  bool rise = false;
  double arrival = 0;
  double slew = 0;
};

struct TimedPaths {
  double time_unit = 0;
  std::vector<TimedPoint> rise;
  std::vector<TimedPoint> fall;
};

// the script's output: its time unit, then each input edge's path and its points; any other line is an error
TimedPaths parse_sta_output(const std::string& text, const std::string& source);

// where OpenSTA's points leave the chain's, or an empty string
std::string point_mismatch(const std::vector<Point>& expected, const std::vector<TimedPoint>& timed);

// the input's full ramp, whose span between the slew thresholds over the derate is the transition
double ramp_duration(double transition, const measure::Thresholds& thresholds, bool rise);

// the transient's node voltages, by ngspice's lower-case node names
struct Waveforms {
  std::vector<double> time;
  std::map<std::string, std::vector<double>> voltage;
};

struct SimulatedPoint {
  double arrival = 0;
  double slew = 0;
};

// each point's last crossing in its own direction, less the input's first crossing, and its slew
std::vector<SimulatedPoint> measure_points(const Waveforms& waveforms, const std::vector<Point>& points, double vdd,
                                           const measure::Thresholds& thresholds);

// whether every point's node ends within the fraction of the supply of the rail that its edge goes to
bool settled(const Waveforms& waveforms, const std::vector<Point>& points, double vdd, double fraction);

// the X line of an instance: the subcircuit's ports in order, pg_pins on rails of their own names and tied inputs
// on the rails of their related pg_pins
std::string instance_line(const Instance& instance, const cell::Cell& cell);

// each cell of the netlist as the kit describes it, with the port order of its extracted netlist in the folder
std::map<std::string, cell::Cell> extracted_cells(const Netlist& netlist, const cell::Kit& kit,
                                                  const std::string& folder);

// what every deck of a netlist holds alike: the model library, its cells' extracted subcircuits, their model files'
// digests, an X line for each instance, and each pg_pin's rail, true for a supply
struct DesignCircuit {
  std::string models;
  std::string section;
  std::string netlists;
  std::string model_hashes;
  std::string instances;
  std::map<std::string, bool> rails;

  // a dc source on each rail at a parameter added to the list, a supply's at the voltage and a ground's at 0 V
  std::string sources(double vdd, std::vector<std::pair<std::string, double>>& parameters) const;
  // the deck fields models, section, model_hashes, netlists and instances
  std::map<std::string, std::string> fields() const;
};

// the circuit of the netlist, whose nodes must stay apart under ngspice's names; errors name the source
DesignCircuit design_circuit(const Netlist& netlist, const std::map<std::string, cell::Cell>& cells,
                             const std::string& folder, const std::string& models, const std::string& section,
                             const std::string& source);

// one released or candidate library, read once for every design
struct Library {
  std::string path;
  cell::Corner corner;
  std::set<std::string> cells;
  double time_unit = 0;
  double capacitance_unit = 0;
  std::string failure;
};

// the library at the corner. A missing file, another corner's header or other thresholds than the kit's give the
// failure, which names the file as the kind given.
Library read_library(const std::string& path, const cell::Corner& expected, const measure::Thresholds& thresholds,
                     const std::string& kind);

// the library in the folder of each corner of the ladder, or of the corners named, each of which must be one
std::vector<Library> ladder_libraries(const cell::Settings& settings, const cell::Kit& kit, const std::string& folder,
                                      const std::vector<std::string>& corners, const measure::Thresholds& thresholds,
                                      const std::string& kind);

struct StaRun {
  std::string command;
  std::string log;
  std::string text;
  int status = 0;
};

// OpenSTA on a script in the folder, with the environment given; its output is kept in the folder's sta.log
StaRun run_sta(const std::string& folder, const std::vector<std::pair<std::string, std::string>>& environment,
               const std::string& script);

// OpenSTA's units against the library's, which it prints to nine digits
inline constexpr double unit_tolerance = 1e-6;

// the failure of a run whose output was parsed with the failure given, and its exit status and time unit against
// the library's
std::string sta_run_failure(const StaRun& run, const std::string& failure, double time_unit, const Library& library);

struct PointTiming {
  std::string pin;
  bool rise = false;
  bool driven = false;
  double sta_arrival = 0;
  double sta_slew = 0;
  double spice_arrival = 0;
  double spice_slew = 0;
};

// one path at one corner from one edge at its input
struct PathRun {
  std::string path;
  std::string corner;
  bool input_rise = false;
  std::vector<PointTiming> points;
  std::string failure;

  // the chain end's relative error, infinite where the run failed
  double error() const;
  bool pass() const;
};

double relative_error(double sta, double spice);
bool within_bound(double error);

// the error over ngspice's figure with its sign, infinite where ngspice gives none
double signed_error(double sta, double spice);
std::string percent(double fraction);

// the run with the larger chain-end error, a failed run above every other
const PathRun& worse(const PathRun& a, const PathRun& b);

std::string paths_key(const std::string& path);

// the cells of a chain's stages with a three-state output, which OpenSTA reads at their own output capacitance
// more than their tables' load
std::vector<std::string> three_state_drivers(const std::vector<Stage>& stages,
                                             const std::map<std::string, cell::Cell>& cells);

// a run that misses on its chain end alone, through three-state drivers that are each left out of every released
// corner and listed there, is excused; a run that failed, or a chain without such a driver, never is
bool excused_by_drivers(const PathRun& run, const std::vector<std::string>& drivers,
                        const std::function<bool(const std::string&)>& listed, const std::vector<std::string>& corners,
                        const std::string& signoff);

struct PathsOptions {
  std::string pending = "signoff/pending";
  std::string provenance;
  std::string cases = "tests/cases/paths/paths.toml";
  std::string script = "src/verify/paths.tcl";
  std::string deck = "decks/path_tran.sp";
  // the build's reports and runs folders when empty
  std::string report;
  std::string runs;
  // the runs' verdicts that release reads, build/reports/paths.json when empty
  std::string verdict;
  // every path and corner when empty
  std::vector<std::string> paths;
  std::vector<std::string> corners;
};

// the text of the timed paths report
std::string report_text(const std::vector<PathRun>& runs, const std::vector<PathCase>& cases,
                        const std::vector<std::string>& refused, const PathsOptions& options,
                        const std::string& runs_folder);

int run_paths(const cell::Settings& settings, const cell::Kit& kit, const PathsOptions& options);

}
