#pragma once

#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "verify/direct.hpp"
#include "verify/kit_compare.hpp"
#include "verify/pending.hpp"

#include <nlohmann/json.hpp>

#include <optional>

#include <string>

namespace urrail::verify {

// gate G on each cell's median error against the kit; the library figure is reported beside it
inline constexpr double kit_gate_percent = 50.0;

struct Miss {
  std::string key;
  std::string cell;
  std::string text;
  bool excused = false;
};

struct VerifyOptions {
  std::string cell;
  std::string pending = "signoff/pending";
  std::string provenance;
  // the command that verifies one cell in a process of its own
  std::string one_cell_command;
};

int run_verify(const cell::Settings& settings, const cell::Kit& kit, const VerifyOptions& options);

// the rows that would excuse a cell's kit miss: its present row at every candidate corner, under the
// configuration that signs the release
std::vector<std::string> present_keys(const std::string& cell, const std::vector<std::string>& corners,
                                      const std::string& signoff);

// a cell's present rows excuse its kit miss and nothing else
bool excused(const std::string& miss_key, const std::string& cell, const std::vector<PendingRow>& rows,
             const std::vector<std::string>& corners, const std::string& signoff);

// a miss for each cell past G or whose comparison failed, and for a comparison that could not be made
std::vector<Miss> kit_misses(const Comparison& gated, double gate_percent);

// a failed three-state check, or an output past its bound; a cell without a three-state output has no figure and
// no miss
std::optional<Miss> three_state_miss(const DirectResult& direct);

// marks the misses that the list excuses and counts the rest
int judge_misses(std::vector<Miss>& misses, const std::vector<PendingRow>& rows,
                 const std::vector<std::string>& corners, const std::string& signoff);

// the digest of a library's own attributes and one cell's group without the timing groups of arcs other than its
// disable arcs: what that cell's direct checks read of the file
std::string cell_digest(const liberty::Group& library, const std::string& cell);

// the digest of a rail table's lines without its comments
std::string rail_digest(const std::string& rail_path);

// what a cell's direct record was made from, so that a stale record is never read; a change to another cell's
// group leaves it fresh
nlohmann::json inputs_of(const std::string& cell, const std::string& rail_path,
                         const std::vector<CandidateLibrary>& candidates);

// a cell's stored direct record, or nothing where its inputs differ from the files now written
std::optional<DirectResult> stored_direct(const std::string& build, const std::string& name,
                                          const std::vector<CandidateLibrary>& candidates);

std::string extract_cell(const cell::Kit& kit, const std::string& cell, const std::string& run_folder,
                         const std::string& netlist, const std::string& rc_netlist);

}
