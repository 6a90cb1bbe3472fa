#pragma once

#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "liberty/liberty.hpp"

#include <map>
#include <optional>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace urrail::verify {

struct MappingError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// cycles compared after reset in every simulation
inline constexpr int mapping_vectors = 500;

struct MappingInputs {
  // the run's part of its key, and the script's choice of steps
  std::string run;
  std::string script = "map/map.tcl";
  std::string top;
  std::string design;
  std::string testbench;
  bool needs_flip_flop = false;
  bool needs_buffer = false;
  // the kit's functional models, read in place
  std::vector<std::string> models;
  int vectors = mapping_vectors;
};

struct LibraryCells {
  std::set<std::string> cells;
  // cells with an ff group of their own
  std::set<std::string> flip_flops;
  // usable cells whose one output is their one input, which abc's default script needs
  std::set<std::string> buffers;
};

struct MappedNetlist {
  std::string module;
  std::map<std::string, int> instances;
};

struct SimulationVerdict {
  int vectors = 0;
  int mismatches = 0;
  std::string first_mismatch;
};

struct MappingResult {
  std::string corner;
  std::string run;
  std::string library;
  std::string run_folder;
  std::map<std::string, int> cells;
  std::optional<SimulationVerdict> verdict;
  std::vector<std::string> commands;
  std::vector<std::string> failures;

  bool pass() const { return failures.empty(); }
};

struct MappingOptions {
  std::string pending = "signoff/pending";
  std::string provenance;
};

// small.v's registers by dfflibmap and the classic map
MappingInputs register_inputs(const cell::Settings& settings, const cell::Kit& kit);

// logic.v by abc's default script
MappingInputs logic_inputs(const cell::Settings& settings, const cell::Kit& kit);

LibraryCells library_cells(const liberty::Group& library);

// a netlist as write_verilog -noattr prints it, in which any other line is an error
MappedNetlist parse_mapped_netlist(const std::string& text, const std::string& source);

// the failures of a mapped netlist against its library
std::vector<std::string> judge_cells(const MappedNetlist& netlist, const LibraryCells& library,
                                     const std::string& library_path, bool needs_flip_flop);

// the simulation's output, which holds one verdict line, at most one first mismatch and the $finish note
SimulationVerdict parse_simulation(const std::string& text, const std::string& source);

std::vector<std::string> judge_verdict(const SimulationVerdict& verdict, int vectors);

MappingResult map_library(const std::string& library, const std::string& run_folder, const MappingInputs& inputs);

std::string mapping_key(const std::string& run, const std::string& corner);

int run_mapping(const cell::Settings& settings, const cell::Kit& kit, const MappingOptions& options);

}
