#include "verify/verify.hpp"

#include "cell/cell.hpp"
#include "fit/pwl.hpp"
#include "measure/characterise.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "spice/sha256.hpp"
#include "verify/direct.hpp"
#include "verify/disable.hpp"
#include "verify/energy.hpp"
#include "verify/kit_compare.hpp"
#include "verify/pending.hpp"
#include "verify/playback.hpp"
#include "verify/railread.hpp"
#include "verify/three_state.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <optional>
#include <sstream>

namespace fs = std::filesystem;

namespace urrail::verify {

namespace {

std::string ratio_text(double ratio) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.2f", ratio);
  return buffer;
}

std::string quote(const std::string& text) {
  std::string out = "'";
  for (char c : text) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return out + "'";
}

std::string worst_text(const std::vector<PinCheck>& checks) {
  const PinCheck* found = worst(checks);
  if (!found) return "none";
  std::ostringstream out;
  // a cell without inputs has one state, whose when string is empty
  out << ratio_text(found->ratio) << " of the bound (" << found->where << ", "
      << (found->state.empty() ? "-" : found->state) << ", " << found->pin
      << ": direct " << found->direct << " A, written " << found->table << " A)";
  return out.str();
}


std::string playback_text(const std::vector<PlaybackCheck>& checks) {
  const PlaybackCheck* found = worst(checks);
  if (!found) return "none";
  char buffer[320];
  std::snprintf(buffer, sizeof buffer,
                "%s of the bound (%s %s at %.4g V: Y %.2f%% at %.4g MHz, C %.4g fF against %.4g fF, ESR %.5g ohm "
                "against %.5g ohm)",
                ratio_text(found->ratio).c_str(), found->mode.c_str(), found->arc.c_str(), found->vdd,
                found->admittance_error * 100, found->admittance_frequency / 1e6, found->decap_table * 1e15,
                found->decap_direct * 1e15, found->esr_table, found->esr_direct);
  return buffer;
}

std::string three_state_text(const ThreeStateCheck& check) {
  char text[300];
  std::snprintf(text, sizeof text, "worst ratio %.2f at %s %s (written %.4g fF, transient %.4g fF)", check.ratio,
                check.corner.c_str(), check.pin.c_str(), check.written * 1e15, check.transient * 1e15);
  return text;
}

DirectResult direct_in_process(const cell::Settings& settings, const cell::Kit& kit, const std::string& name,
                               const std::vector<CandidateLibrary>& candidates) {
  std::string build = settings.build;
  std::string rail_path = build + "/candidate/rail/" + name + ".rail";
  std::string netlist = build + "/verify/netlists/" + name + ".spice";
  DirectResult direct;
  direct.cell = name;
  try {
    RailTable rail = read_rail(rail_path);
    if (rail.cell != name) throw std::runtime_error(rail_path + " names cell " + rail.cell);
    std::string rc_netlist = build + "/verify/netlists/rc/" + name + ".spice";
    extract_cell(kit, name, build + "/verify/runs/" + name, netlist, rc_netlist);
    cell::Cell described = cell::describe(kit, name, cell::subckt_ports(netlist, name));
    measure::Decks decks;
    direct = direct_checks(described, rail, candidates,
                           {netlist, kit.models(), settings.process, decks.leakage_for(described)});
    try {
      playback_checks(described, rail, {rc_netlist, kit.models(), settings.process, decks.rail_for(described)},
                      "decks/playback_rc.sp", direct);
    } catch (const std::exception& error) {
      direct.playback_failures.push_back(std::string("playback failed: ") + error.what());
    }
    disable_checks(described, candidates, {netlist, kit.models(), settings.process, "decks/arc_tran.sp"},
                   direct.disable, direct.disable_failures);
    energy_checks(described, candidates, {netlist, kit.models(), settings.process, "decks/arc_tran.sp"},
                  direct.energy, direct.hand_energy, direct.energy_failures);
    direct.simulated +=
        three_state_checks(described, candidates, {netlist, kit.models(), settings.process, "decks/three_state_tran.sp"},
                           direct.three_state, direct.three_state_failures);
  } catch (const std::exception& error) {
    direct.unseen_failures.push_back(std::string("verification failed: ") + error.what());
  }
  nlohmann::json record = {{"inputs", inputs_of(name, rail_path, candidates)}, {"result", to_json(direct)}};
  spice::write_atomic(build + "/verify/" + name + ".json", record.dump(1) + "\n");
  return direct;
}

}

std::string cell_digest(const liberty::Group& library, const std::string& cell) {
  liberty::Group kept = library;
  kept.groups.clear();
  for (const auto& group : library.groups)
    if (group.type == "cell" && !group.names.empty() && group.names[0] == cell) kept.groups.push_back(group);

  // the direct checks read a timing group only where it is a disable arc's
  for (auto& group : kept.groups)
    for (auto& pin : group.groups) {
      if (pin.type != "pin") continue;
      std::vector<liberty::Group> read;
      for (auto& child : pin.groups)
        if (child.type != "timing" || child.simple("timing_type").value_or("") == "three_state_disable")
          read.push_back(child);
      pin.groups = read;
    }
  return spice::sha256_hex(liberty::print(kept));
}

std::string rail_digest(const std::string& rail_path) {
  std::istringstream text(spice::read_text_file(rail_path));
  std::string kept;
  for (std::string line; std::getline(text, line);)
    if (line.rfind("#", 0) != 0) kept += line + "\n";
  return spice::sha256_hex(kept);
}

nlohmann::json inputs_of(const std::string& cell, const std::string& rail_path,
                         const std::vector<CandidateLibrary>& candidates) {
  nlohmann::json inputs;
  // the checks that a record holds, so that a record made before a check was added is run again
  inputs["checks"] = accuracy_checks();
  // the comment lines name the command that wrote the table, which a fault's copy runs under another name
  inputs["rail"] = fs::exists(rail_path) ? rail_digest(rail_path) : "";
  for (const auto& candidate : candidates) inputs["candidates"][candidate.path] = cell_digest(candidate.library, cell);
  return inputs;
}

std::optional<DirectResult> stored_direct(const std::string& build, const std::string& name,
                                          const std::vector<CandidateLibrary>& candidates) {
  std::string path = build + "/verify/" + name + ".json";
  if (!fs::exists(path)) return std::nullopt;
  nlohmann::json record;
  try {
    record = nlohmann::json::parse(spice::read_text_file(path));
    if (record.at("inputs") != inputs_of(name, build + "/candidate/rail/" + name + ".rail", candidates))
      return std::nullopt;
    return direct_from_json(record.at("result"));
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error("garbled verification record " + path + ": " + error.what());
  }
}

std::vector<std::string> present_keys(const std::string& cell, const std::vector<std::string>& corners,
                                      const std::string& signoff) {
  std::vector<std::string> keys;
  for (const auto& corner : corners) keys.push_back(cell::present_key(signoff, cell, corner));
  return keys;
}

bool excused(const std::string& miss_key, const std::string& cell, const std::vector<PendingRow>& rows,
             const std::vector<std::string>& corners, const std::string& signoff) {
  if (cell.empty() || corners.empty() || miss_key != accuracy_key("kit", cell)) return false;
  for (const auto& key : present_keys(cell, corners, signoff))
    if (!listed(rows, key)) return false;
  return true;
}

std::vector<Miss> kit_misses(const Comparison& gated, double gate_percent) {
  std::vector<Miss> misses;
  bool cell_failed = false;
  for (const auto& result : gated.cells) {
    if (!result.failure.empty()) {
      cell_failed = true;
      misses.push_back({accuracy_key("kit", result.cell), result.cell, "kit comparison failed: " + result.failure});
    } else if (!(result.median <= gate_percent)) {
      misses.push_back({accuracy_key("kit", result.cell), result.cell,
                        "median error " + ratio_text(result.median) + "% against the kit exceeds G of " +
                            ratio_text(gate_percent) + "%"});
    }
  }
  if (!gated.failure.empty() && !cell_failed)
    misses.push_back({accuracy_key("kit", ""), "", "kit comparison at " + gated.corner + ": " + gated.failure});
  return misses;
}

std::optional<Miss> three_state_miss(const DirectResult& direct) {
  const ThreeStateCheck* found = worst(direct.three_state);
  if (direct.three_state_failures.empty() && direct.three_state.empty()) return std::nullopt;
  if (direct.three_state_failures.empty() && found->ratio <= 1.0) return std::nullopt;
  return Miss{accuracy_key("three_state", direct.cell), direct.cell,
              "three-state capacitance: " +
                  (direct.three_state_failures.empty() ? three_state_text(*found) : direct.three_state_failures.front())};
}

int judge_misses(std::vector<Miss>& misses, const std::vector<PendingRow>& rows,
                 const std::vector<std::string>& corners, const std::string& signoff) {
  int unexcused = 0;
  for (auto& miss : misses) {
    // a cell's present rows excuse only its kit miss
    miss.excused = excused(miss.key, miss.cell, rows, corners, signoff);
    if (!miss.excused) ++unexcused;
  }
  return unexcused;
}

std::string extract_cell(const cell::Kit& kit, const std::string& cell, const std::string& run_folder,
                         const std::string& netlist, const std::string& rc_netlist) {
  fs::create_directories(run_folder);
  std::string log = run_folder + "/magic.log";
  std::string command = "URRAIL_CELL=" + quote(cell) +
                        " URRAIL_LAYOUTS=" + quote(fs::path(kit.layout(cell)).parent_path().string()) +
                        " URRAIL_RUN=" + quote(run_folder) + " URRAIL_NETLIST=" + quote(netlist) +
                        (rc_netlist.empty() ? "" : " URRAIL_RC_NETLIST=" + quote(rc_netlist)) +
                        " magic -dnull -noconsole -rcfile " + quote(kit.magicrc()) + " extract/extract.tcl > " +
                        quote(log) + " 2>&1 < /dev/null";
  fs::remove(netlist);
  if (!rc_netlist.empty()) fs::remove(rc_netlist);
  int status = std::system(command.c_str());
  if (status != 0 || !fs::exists(netlist) || (!rc_netlist.empty() && !fs::exists(rc_netlist)))
    throw std::runtime_error("extraction of " + cell + " failed, see " + log);
  return netlist;
}

int run_verify(const cell::Settings& settings, const cell::Kit& kit, const VerifyOptions& options) {
  std::vector<std::string> cells = settings.all_cells();
  if (!options.cell.empty()) {
    if (std::find(cells.begin(), cells.end(), options.cell) == cells.end())
      throw std::runtime_error(options.cell + " is not a cell of " + settings.path);
    cells = {options.cell};
  }
  std::string build = settings.build;
  std::string reports = options.cell.empty() ? build + "/reports" : build + "/reports/" + options.cell;
  std::vector<Miss> misses;

  // the list may not hold an accuracy check
  auto rows = read_pending(options.pending);
  for (const auto& row : rows_covering_accuracy(rows, settings.all_cells()))
    misses.push_back({row.key, "", options.pending + ":" + std::to_string(row.line) + ": row " + row.key +
                                       " covers an accuracy check, which never stands on the list"});

  // candidate files
  std::vector<std::string> corner_names;
  std::vector<CandidateLibrary> candidates;
  for (double vdd : measure::ladder_voltages(settings, kit)) {
    std::string corner = cell::corner_name(settings.process, settings.temperature, vdd);
    corner_names.push_back(corner);
    std::string path = build + "/candidate/" + settings.library + "__" + corner + ".lib";
    candidates.push_back({path, liberty::read_file(path)});
  }

  // kit comparison
  std::vector<Comparison> comparisons;
  for (const auto& corner : measure::compare_corners(settings, kit)) {
    std::string path = build + "/compare/" + settings.library + "__" + corner.name + ".lib";
    liberty::Group ours = liberty::read_file(path);
    liberty::Group theirs = corner.name == settings.reference ? kit.reference() : kit.read_liberty(corner.name);
    std::string rails = build + "/compare/rail/" + corner.name + "/";
    comparisons.push_back(compare_library(ours, theirs, cells, corner.name,
                                          [&](const std::string& cell) { return read_rail(rails + cell + ".rail"); }));
  }
  for (const auto& miss : kit_misses(comparisons.front(), kit_gate_percent)) misses.push_back(miss);

  std::string range = cell::temperature_qualified(settings.temperature)
                          ? ""
                          : "Temperature " + liberty::format_number(settings.temperature) +
                                " C is extrapolated: it lies outside the -40 to 125 C over which the device models "
                                "are qualified.";
  spice::write_atomic(reports + "/kit_leakage.md",
                      comparison_report(comparisons, settings.reference, kit_gate_percent, options.provenance, range));

  // direct runs on a fresh extraction, one process a cell
  std::vector<DirectResult> directs;
  for (const auto& name : cells) {
    if (!options.cell.empty()) {
      directs.push_back(direct_in_process(settings, kit, name, candidates));
      continue;
    }
    auto stored = stored_direct(build, name, candidates);
    if (!stored) {
      std::string command = options.one_cell_command + " --cell " + quote(name) + " > " +
                            quote(build + "/verify/" + name + ".out") + " 2>&1";
      fs::create_directories(build + "/verify");
      std::system(command.c_str());
      stored = stored_direct(build, name, candidates);
    }
    if (!stored) {
      DirectResult missing;
      missing.cell = name;
      missing.unseen_failures.push_back("no verification record for " + name + ", see " + build + "/verify/" +
                                        name + ".out");
      directs.push_back(missing);
    } else {
      directs.push_back(*stored);
    }
  }

  std::ostringstream unseen_report, liberty_report, always_on_report, playback_report, disable_report, three_state_report,
      energy_report;
  energy_report << "# Internal energy\n\nWritten by `" << options.provenance
                << "`. Each internal_power table of each candidate file at the centre of its middle grid cell, off "
                   "the grid in both axes, against the mean over the group's edges of direct transients of the arc "
                   "bench's definition on a fresh extraction, integrated by verification's own code: each supply's "
                   "level times its current over the window, less its power at the operating point over the window, "
                   "less C_load V^2 on an output rise. Bound: "
                << energy_relative * 100 << "% or " << energy_floor * 1e15
                << " fJ, whichever is larger. A ratio is the error over the bound. The hand calculation drives the "
                   "first combinational output rise into "
                << hand_load_factor
                << " times the output's own capacitance (from an AC sweep on the output at 100 MHz with the driver "
                   "on) and holds the supplies' energy, less the operating point's power, to C_load V^2 plus the "
                   "written energy within "
                << hand_bound * 100 << "%, and the sum of every source's charge to " << hand_balance * 100
                << "% of the largest.\n";
  three_state_report << "# Three-state output capacitance\n\nWritten by `" << options.provenance
                     << "`. The written capacitance of each three-state output in each candidate file, against the "
                        "charge over swing of a step on that output with the driver off, in a transient on a fresh "
                        "extraction at that file's own temperature and voltage. A source on the output ramps it "
                        "from one rail to the other in "
                     << liberty::format_number(StepLimits{}.ramp * 1e9)
                     << " ns, rising and falling, in every state that turns the output off, and its charge from the "
                        "ramp's start to "
                     << liberty::format_number(StepLimits{}.settle * 1e9)
                     << " ns after its end is divided by the swing. The transient figure is the mean over those "
                        "states and both directions, as the written figure is the mean of an AC sweep over the same "
                        "states and both rails. Bound: "
                     << three_state_bound * 100
                     << "% of the transient figure. A ratio is the error over the bound. Each state's figure is "
                        "given rising / falling.\n";
  disable_report << "# Three-state disable arcs\n\nWritten by `" << options.provenance
                 << "`. Each disable arc's cell_rise and cell_fall at the middle grid point and at the centre of the "
                    "grid cell below it, against direct runs of the arc bench's definition on a fresh extraction. "
                    "Bound: "
                 << timing_relative * 100 << "% or " << timing_floor * 1e12
                 << " ps, whichever is larger. A ratio is the error over the bound.\n";
  unseen_report << "# Unseen voltages\n\nWritten by `" << options.provenance
                << "`. Direct ngspice runs on a fresh extraction at one third and two thirds into every knot "
                   "interval, against the rail table's interpolation. Bound: "
                << fit::leakage_bound.relative * 100 << "% or " << fit::leakage_bound.floor
                << " A per state and pg_pin. A ratio is the error over the bound.\n";
  liberty_report << "# Candidate Liberty against direct runs\n\nWritten by `" << options.provenance
                 << "`. Every leakage_power group of each candidate file, as current, against a direct run at "
                    "that file's own corner on a fresh extraction, to the same bound.\n";
  always_on_report << "# Always-on buffers with the primary rail off\n\nWritten by `" << options.provenance << "`.\n";
  playback_report << "# Rail playback\n\nWritten by `" << options.provenance
                  << "`. Each pg arc's decap, ESR and g_leak, interpolated from the rail table at one third and two "
                     "thirds into every knot interval, played back in ngspice as a shunt conductance beside a series "
                     "R and C, against the mean admittance of every state of a fresh extraction with resistance. "
                     "Bound: "
                  << playback_bound * 100
                  << "% on Y at every frequency of the band, and on C and ESR against the full netlist's pointwise "
                     "values at the band's centre. A ratio is the worst of the three errors over the bound.\n";
  if (!range.empty())
    for (auto* report : {&unseen_report, &liberty_report, &always_on_report, &playback_report})
      *report << "\n" << range << "\n";

  for (const auto& direct : directs) {
    const std::string& name = direct.cell;
    unseen_report << "\n## " << name << "\n\n";
    for (const auto& [mode, voltages] : direct.unseen_voltages) {
      unseen_report << "- " << mode << ":";
      for (double vdd : voltages) unseen_report << " " << liberty::format_number(vdd);
      unseen_report << " V\n";
    }
    unseen_report << "- worst: " << worst_text(direct.unseen) << "\n";
    for (const auto& failure : direct.unseen_failures) unseen_report << "- failed: " << failure << "\n";
    liberty_report << "\n## " << name << "\n\n- worst: " << worst_text(direct.liberty) << "\n";
    for (const auto& failure : direct.liberty_failures) liberty_report << "- failed: " << failure << "\n";

    const PinCheck* unseen_worst = worst(direct.unseen);
    if (!direct.unseen_failures.empty() || !unseen_worst || !(unseen_worst->ratio <= 1.0))
      misses.push_back({accuracy_key("unseen", name), name,
                        direct.unseen_failures.empty() ? "unseen voltages: worst " + worst_text(direct.unseen)
                                                       : "unseen voltages: " + direct.unseen_failures.front()});
    const PinCheck* liberty_worst = worst(direct.liberty);
    if (!direct.liberty_failures.empty() || !liberty_worst || !(liberty_worst->ratio <= 1.0))
      misses.push_back({accuracy_key("liberty", name), name,
                        direct.liberty_failures.empty() ? "candidate Liberty: worst " + worst_text(direct.liberty)
                                                        : "candidate Liberty: " + direct.liberty_failures.front()});
    if (direct.always_on) {
      always_on_report << "\n## " << name << "\n\n";
      if (direct.always_on_failures.empty())
        always_on_report << "With the primary rail off, every state's output follows its input and the primary "
                         << "rail carries under " << off_rail_limit << " A at every unseen voltage.\n";
      for (const auto& failure : direct.always_on_failures) always_on_report << "- failed: " << failure << "\n";
      if (!direct.always_on_failures.empty())
        misses.push_back({accuracy_key("always_on", name), name, "always-on: " + direct.always_on_failures.front()});
    }
    playback_report << "\n## " << name << "\n\n";
    if (!direct.playback.empty()) {
      playback_report << "| mode | arc | V | Y error | at MHz | C table (fF) | C direct (fF) | ESR table (ohm) | "
                         "ESR direct (ohm) | ratio |\n|---|---|---|---|---|---|---|---|---|---|\n";
      for (const auto& check : direct.playback) {
        char row[320];
        std::snprintf(row, sizeof row,
                      "| %s | %s | %.4g | %.2f%% | %.4g | %.4g | %.4g | %.5g | %.5g | %.2f |\n", check.mode.c_str(),
                      check.arc.c_str(), check.vdd, check.admittance_error * 100, check.admittance_frequency / 1e6,
                      check.decap_table * 1e15, check.decap_direct * 1e15, check.esr_table, check.esr_direct,
                      check.ratio);
        playback_report << row;
      }
    }
    for (const auto& failure : direct.playback_failures) playback_report << "- failed: " << failure << "\n";
    const PlaybackCheck* playback_worst = worst(direct.playback);
    if (!direct.playback_failures.empty() || !playback_worst || !(playback_worst->ratio <= 1.0))
      misses.push_back({accuracy_key("playback", name), name,
                        direct.playback_failures.empty()
                            ? "rail playback: worst " + playback_text(direct.playback)
                            : "rail playback: " + direct.playback_failures.front()});
    if (!direct.disable.empty() || !direct.disable_failures.empty()) {
      disable_report << "\n## " << name << "\n\n| corner | arc | table | point | transition (ps) | load (fF) | "
                        "written (ps) | direct (ps) | ratio |\n|---|---|---|---|---|---|---|---|---|\n";
      for (const auto& check : direct.disable) {
        char row[400];
        std::snprintf(row, sizeof row, "| %s | %s | %s | %s | %.4g | %.4g | %.4g | %.4g | %.2f |\n",
                      check.corner.c_str(), check.arc.c_str(), check.table.c_str(), check.where.c_str(),
                      check.transition * 1e12, check.load * 1e15, check.written * 1e12, check.direct * 1e12,
                      check.ratio);
        disable_report << row;
      }
      for (const auto& failure : direct.disable_failures) disable_report << "- failed: " << failure << "\n";
      const TimingCheck* disable_worst = worst(direct.disable);
      if (!direct.disable_failures.empty() || !disable_worst || !(disable_worst->ratio <= 1.0))
        misses.push_back({accuracy_key("disable", name), name,
                          direct.disable_failures.empty()
                              ? "disable arcs: worst ratio " + ratio_text(disable_worst->ratio) + " at " +
                                    disable_worst->corner + " " + disable_worst->table + " " + disable_worst->where
                              : "disable arcs: " + direct.disable_failures.front()});
      if (disable_worst)
        std::cout << name << ": disable arcs worst ratio " << ratio_text(disable_worst->ratio) << " ("
                  << disable_worst->corner << " " << disable_worst->table << " " << disable_worst->where << ")\n";
    }
    if (!direct.energy.empty() || !direct.energy_failures.empty() || !direct.hand_energy.empty()) {
      energy_report << "\n## " << name << "\n\n| corner | group | table | transition (ps) | load (fF) | written (fJ) | "
                       "direct (fJ) | ratio |\n|---|---|---|---|---|---|---|---|\n";
      for (const auto& check : direct.energy) {
        char row[400];
        std::snprintf(row, sizeof row, "| %s | %s | %s | %.4g | %.4g | %.5g | %.5g | %.2f |\n", check.corner.c_str(),
                      check.arc.c_str(), check.table.c_str(), check.transition * 1e12, check.load * 1e15,
                      check.written * 1e15, check.direct * 1e15, check.ratio);
        energy_report << row;
      }
      if (!direct.hand_energy.empty())
        energy_report << "\n| corner | hand calculation | transition (ps) | own C (fF) | load (fF) | supply (fJ) | "
                         "C_load V^2 (fJ) | written (fJ) | error | charge sum | ratio |\n"
                         "|---|---|---|---|---|---|---|---|---|---|---|\n";
      for (const auto& hand : direct.hand_energy) {
        char row[500];
        std::snprintf(row, sizeof row, "| %s | %s | %.4g | %.4g | %.4g | %.5g | %.5g | %.5g | %+.2f%% | %.2e | %.2f |\n",
                      hand.corner.c_str(), hand.arc.c_str(), hand.transition * 1e12, hand.own_capacitance * 1e15,
                      hand.load * 1e15, hand.supply * 1e15, hand.load_energy * 1e15, hand.written * 1e15,
                      hand.error * 100, hand.imbalance, hand.ratio);
        energy_report << row;
      }
      for (const auto& failure : direct.energy_failures) energy_report << "- failed: " << failure << "\n";
      const TimingCheck* energy_worst = worst(direct.energy);
      const HandEnergy* hand_worst = worst_of(direct.hand_energy);
      std::string text;
      if (!direct.energy_failures.empty()) text = "internal energy: " + direct.energy_failures.front();
      else if (!energy_worst) text = "internal energy: no table was checked";
      else if (!(energy_worst->ratio <= 1.0))
        text = "internal energy: worst ratio " + ratio_text(energy_worst->ratio) + " at " + energy_worst->corner + " " +
               energy_worst->arc + " " + energy_worst->table;
      else if (hand_worst && !(hand_worst->ratio <= 1.0))
        text = "internal energy: hand calculation ratio " + ratio_text(hand_worst->ratio) + " at " + hand_worst->corner;
      if (!text.empty()) misses.push_back({accuracy_key("energy", name), name, text});
      if (energy_worst)
        std::cout << name << ": internal energy worst ratio " << ratio_text(energy_worst->ratio) << " ("
                  << energy_worst->corner << " " << energy_worst->arc << " " << energy_worst->table << ")\n";
      if (hand_worst)
        std::cout << name << ": energy hand calculation worst ratio " << ratio_text(hand_worst->ratio) << " ("
                  << hand_worst->corner << ", error " << ratio_text(hand_worst->error * 100) << "%)\n";
    }
    if (!direct.three_state.empty() || !direct.three_state_failures.empty()) {
      three_state_report << "\n## " << name << "\n\n| corner | cell | pin | written (fF) | transient (fF) | error | "
                            "ratio | states (fF) |\n|---|---|---|---|---|---|---|---|\n";
      for (const auto& check : direct.three_state) {
        std::string states;
        for (const auto& state : check.states) {
          char figure[160];
          std::snprintf(figure, sizeof figure, "%s%s: %.4g / %.4g", states.empty() ? "" : ", ", state.state.c_str(),
                        state.rise * 1e15, state.fall * 1e15);
          states += figure;
        }
        char row[400];
        std::snprintf(row, sizeof row, "| %s | %s | %s | %.4g | %.4g | %+.2f%% | %.2f | ", check.corner.c_str(),
                      name.c_str(), check.pin.c_str(), check.written * 1e15, check.transient * 1e15,
                      check.error * 100, check.ratio);
        three_state_report << row << states << " |\n";
      }
      for (const auto& failure : direct.three_state_failures) three_state_report << "- failed: " << failure << "\n";
      if (const ThreeStateCheck* found = worst(direct.three_state))
        std::cout << name << ": three-state capacitance " << three_state_text(*found) << "\n";
      if (auto miss = three_state_miss(direct)) misses.push_back(*miss);
    }
    std::cout << name << ": rail playback worst " << playback_text(direct.playback) << "\n";
    std::cout << name << ": unseen voltages worst " << worst_text(direct.unseen) << "\n";
    std::cout << name << ": candidate Liberty worst " << worst_text(direct.liberty) << "\n";
  }

  int unexcused = judge_misses(misses, rows, corner_names, settings.signoff);

  for (const auto& comparison : comparisons) {
    for (const auto& result : comparison.cells) {
      if (!result.failure.empty()) continue;
      std::cout << result.cell << ": median error against the kit at " << comparison.corner << " "
                << ratio_text(result.median) << "%";
      for (const auto& [tag, median] : result.mechanism_median) std::cout << ", " << tag << " " << ratio_text(median) << "%";
      std::cout << "\n";
    }
    if (comparison.failure.empty()) {
      std::cout << "library figure at " << comparison.corner << " " << ratio_text(comparison.library) << "%, pooled "
                << ratio_text(comparison.pooled) << "%";
      for (const auto& [tag, median] : comparison.mechanism_library)
        std::cout << ", " << tag << " " << ratio_text(median) << "%";
      std::cout << "\n";
    }
  }

  std::ostringstream listing;
  for (const auto& miss : misses) listing << (miss.excused ? "listed " : "miss ") << miss.key << " " << miss.text << "\n";

  nlohmann::json verdict = {{"provenance", options.provenance}, {"full", options.cell.empty()}, {"unexcused", unexcused}};
  for (const auto& candidate : candidates) verdict["candidates"][candidate.path] = spice::sha256_file(candidate.path);
  for (const auto& name : cells) {
    std::string rail_path = build + "/candidate/rail/" + name + ".rail";
    verdict["rail"][name] = fs::exists(rail_path) ? spice::sha256_file(rail_path) : "";
    bool pass = true;
    for (const auto& miss : misses)
      if (miss.cell == name) pass = false;
    verdict["cells"][name] = pass;
  }

  spice::write_atomic(reports + "/unseen_voltages.md", unseen_report.str());
  spice::write_atomic(reports + "/liberty_corners.md", liberty_report.str());
  spice::write_atomic(reports + "/always_on.md", always_on_report.str());
  spice::write_atomic(reports + "/playback.md", playback_report.str());
  spice::write_atomic(reports + "/disable_arcs.md", disable_report.str());
  spice::write_atomic(reports + "/three_state_capacitance.md", three_state_report.str());
  spice::write_atomic(reports + "/energy.md", energy_report.str());
  spice::write_atomic(reports + "/misses.txt", listing.str());
  spice::write_atomic(reports + "/verify.json", verdict.dump(1) + "\n");

  std::cout << listing.str();
  std::cout << "verify: " << misses.size() << " misses, " << unexcused << " not listed\n";
  return unexcused == 0 ? 0 : 1;
}

}
