#pragma once

#include "cell/cell.hpp"
#include "spice/session.hpp"

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace urrail::measure {

// gminsteps of 1 is ngspice's dynamic stepping, and any larger count its fixed spice3 ladder
struct Attempt {
  int itl1 = 100;
  int gminsteps = 1;
  int srcsteps = 1;
};

// the clocking transient of a stored state. It starts from the operating point at the state's own levels, takes
// the load levels with the clock low, gives the rising edge, lets the clock fall where the state has it low, moves
// the inputs back to the state and holds them before the operating point that follows.
struct ClockTiming {
  double edge = 100e-12;
  double load = 1e-9;
  double rise = 10e-9;
  double fall = 15e-9;
  double move = 20e-9;
  double hold = 200e-9;
  double step = 1e-9;
};

// a name as ngspice gives its vectors and devices
std::string lower(std::string text);

std::string source_name(const std::string& pin);

// a deck's voltage sources, one line each
std::string source_lines(const std::map<std::string, double>& sources);

// what every deck of a cell holds alike: the extracted netlist, the model files' digests and the port list
struct CircuitText {
  std::string netlist;
  std::string model_hashes;
  std::string ports;
  // a sequential cell's internal nodes, each seeded by .nodeset from the clocking transient
  std::vector<std::string> nodes;
};

CircuitText circuit_text(const cell::Cell& cell, const std::string& netlist, const std::string& models,
                         const std::string& section);

// a rendered deck's .option line given to a loaded circuit as option commands
void replay_options(spice::Session& session, const std::string& deck, const std::string& source);

// every value of the deck's .param line given to a loaded circuit by alterparam, a reset that takes them in, and the
// deck's options, which the reset drops
void take_parameters(spice::Session& session, const std::string& deck, const std::string& source);

// the alter commands that give a loaded circuit every value that the deck's .param line sets: each source's dc level
// or pwl points, and each capacitor's or resistor's value, so that a loaded circuit takes a deck without a reset
std::vector<std::string> alter_commands(const std::string& deck, const std::string& source);

// the control lines of a rendered deck, between .control and .endc
std::vector<std::string> control_lines(const std::string& deck);

// the control lines after a clocked deck's reset, or all of a plain deck's
std::vector<std::string> analysis_lines(const std::string& deck, bool clocked);

// an output that misses the rail that the cell's function gives for the state by more than the fraction of it
std::string level_failure(const cell::Cell& cell, const cell::State& state, cell::Mode mode, double vdd,
                          const std::map<std::string, double>& voltage, double output_fraction);

// every field of a plain deck: the circuit, the corner, the solver's attempt, the sources and the analysis
std::map<std::string, std::string> plain_deck_fields(const cell::Cell& cell, const CircuitText& circuit,
                                                     const std::string& models, const std::string& section,
                                                     const std::string& label, cell::Mode mode, double temperature,
                                                     double vdd, const Attempt& attempt, const std::string& sources,
                                                     const std::string& analysis);

// every field of a clocked deck for one stored state. Each source level and seed is a parameter, so that a loaded
// circuit takes another state by alterparam and reset.
std::map<std::string, std::string> clocked_deck_fields(const cell::Cell& cell, const CircuitText& circuit,
                                                       const std::string& models, const std::string& section,
                                                       const cell::State& state, const std::string& label,
                                                       cell::Mode mode, double temperature, double vdd,
                                                       const Attempt& attempt, const ClockTiming& timing,
                                                       const std::string& analysis);

// the deck's text from its option line up to the analysis: the circuit and clocking that a stored state needs
std::string clocking_key(const std::string& deck);

// a deck's elements by name and connection, without their values
std::string topology(const std::string& deck);

// the process's one libngspice session, opened on the first deck that the cache misses; a bench names the circuit
// it needs, and a deck of another circuit loads that one in its place
class Simulator {
 public:
  Simulator();
  ~Simulator();

  spice::Session& circuit(const std::string& name, const std::string& deck);
  bool open() const { return session_ != nullptr; }

  // puts the loaded clocked circuit into the deck's stored state, or leaves it where the last clocking was the
  // same; returns what failed, or an empty string
  std::string clock(const cell::Cell& cell, const cell::State& state, cell::Mode mode, double vdd,
                    const std::string& deck, const std::string& source, double output_fraction);

 private:
  std::unique_ptr<spice::Session> session_;
  std::string loaded_;
  std::string topology_;
  std::string clocked_;
};

// the circuit of the leakage and input benches: sources on the inputs and pg_pins only
inline const std::string input_circuit = "inputs";

// the same for a sequential cell, whose sources clock the stored bit in; every clocked circuit's name starts so
inline const std::string clocked_circuit = "clocked";

}
