#include "write/release.hpp"

#include "liberty/liberty.hpp"
#include "write/kit_timing.hpp"
#include "measure/characterise.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "spice/sha256.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <filesystem>
#include <cstdio>
#include <iostream>
#include <sstream>

namespace fs = std::filesystem;

namespace urrail::write {

namespace {

bool has_timing(const liberty::Group& group) {
  if (group.type == "timing") return true;
  for (const auto& child : group.groups)
    if (has_timing(child)) return true;
  return false;
}

// a cell with an output or a stored state, which OpenSTA cannot time through without timing groups
bool logic_cell(const liberty::Group& cell) {
  if (!cell.children("ff").empty() || !cell.children("latch").empty()) return true;
  for (const liberty::Group* pin : cell.children("pin"))
    if (pin->simple("direction").value_or("") == "output" || pin->simple("function")) return true;
  return false;
}

std::string percent(double fraction) {
  char text[32];
  std::snprintf(text, sizeof text, "%.2f%%", 100 * fraction);
  return text;
}

}

std::string kit_timing_path(const cell::Settings& settings) {
  return settings.build + "/signoff/compare/models/reference." + settings.reference + ".csv";
}

std::map<std::string, KitTiming> judged_kit_timing(const cell::Settings& settings) {
  std::string library = settings.build + "/compare/" + settings.library + "__" + settings.reference + ".lib";
  std::vector<std::string> timed;
  for (const auto& group : liberty::read_file(library).groups)
    if (group.type == "cell" && has_timing(group)) timed.push_back(group.names.at(0));
  if (timed.empty()) return {};

  // signoff's run must have judged this very comparison library
  std::string report_path = settings.build + "/signoff/compare/report.json";
  nlohmann::json report;
  try {
    report = nlohmann::json::parse(spice::read_text_file(report_path));
  } catch (const std::exception& error) {
    throw std::runtime_error("release needs signoff run signoff/compare.toml first: " + report_path + ": " +
                             error.what());
  }
  if (!report.contains("inputs") || !report["inputs"].contains(library) ||
      report["inputs"][library] != spice::sha256_file(library))
    throw std::runtime_error(report_path + " judged another " + library + "; run signoff run signoff/compare.toml again");

  auto medians = read_kit_timing(kit_timing_path(settings));
  std::map<std::string, KitTiming> judged;
  for (const auto& name : timed) {
    auto found = medians.find(name);
    if (found == medians.end())
      throw std::runtime_error(kit_timing_path(settings) + " compares no table of " + name +
                               ", whose comparison library holds timing");
    judged[name] = found->second;
  }
  return judged;
}

std::string paths_verdict_path(const cell::Settings& settings) { return settings.build + "/reports/paths.json"; }

std::map<std::string, std::string> path_misses(const cell::Settings& settings, const std::vector<std::string>& candidates) {
  std::string path = paths_verdict_path(settings);
  nlohmann::json verdict;
  try {
    verdict = nlohmann::json::parse(spice::read_text_file(path));
  } catch (const std::exception& error) {
    throw std::runtime_error("release needs urrail paths on the candidate files first: " + path + ": " + error.what());
  }
  std::map<std::string, std::string> misses;
  try {
    for (const auto& candidate : candidates)
      if (verdict.at("candidates").at(candidate).get<std::string>() !=
          spice::sha256_hex(liberty::print(liberty::read_file(candidate))))
        throw std::runtime_error(path + " judged another " + candidate + "; run urrail paths again");
    if (verdict.at("runs").empty()) throw std::runtime_error(path + " holds no run");
    for (const auto& run : verdict.at("runs")) {
      if (run.at("pass").get<bool>()) continue;
      std::string where = run.at("path").get<std::string>() + " at " + run.at("corner").get<std::string>() +
                          " from a " + run.at("input").get<std::string>() + " at its input";
      auto drivers = run.at("drivers").get<std::vector<std::string>>();
      if (!run.at("failure").get<std::string>().empty() || !run.contains("error") || drivers.empty())
        throw std::runtime_error("timed path " + where + " misses, and no three-state driver in it explains the miss");
      for (const auto& driver : drivers)
        if (!misses.count(driver))
          misses[driver] = "timed path " + where + " misses by " + percent(run.at("error").get<double>()) +
                           ", since OpenSTA reads " + driver + " at its own output capacitance more than its tables' load";
    }
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error("garbled " + path + ": " + error.what());
  }
  return misses;
}

std::string kit_timing_report(const cell::Settings& settings, const liberty::Group& kit,
                              const std::map<std::string, KitTiming>& judged, const std::string& provenance) {
  std::ostringstream report;
  report << "# Kit timing\n\nWritten by `" << provenance << "` from signoff's `" << kit_timing_path(settings)
         << "`. Each cell's median relative error of its delays and transitions against the kit's tables at "
         << settings.reference << ", over every entry that signoff compared, and by table. A cell over "
         << percent(kit_timing_bound) << " is left out of every released corner, and `release.md` gives each cell's "
         << "release with every other reason.\n\n"
         << "| cell | entries | median | cell_rise | cell_fall | rise_transition | fall_transition | within |\n"
         << "|---|---|---|---|---|---|---|---|\n";
  for (const auto& [name, entry] : judged) {
    report << "| " << name << " | " << entry.entries << " | " << percent(entry.median);
    for (const char* table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
      auto found = entry.tables.find(table);
      report << " | " << (found == entry.tables.end() ? "none" : percent(found->second));
    }
    report << " | " << (entry.median <= kit_timing_bound ? "yes" : "no") << " |\n";
  }
  double femtofarads = liberty::capacitance_unit(kit) * 1e15;
  for (const auto& [name, entry] : judged)
    for (const auto& offset : three_state_offsets(kit, name))
      report << "\nThe kit indexes the tables of " << name << "'s " << offset.pin << " by the total load, from "
             << liberty::format_number(offset.first_load * femtofarads) << " fF with " << offset.pin << "'s own "
             << liberty::format_number(offset.own * femtofarads) << " fF in it, where ours hold the load outside the "
             << "cell, so " << name << "'s median carries that offset, which can only raise it.\n";
  return report.str();
}

namespace {

std::string release_report(const cell::Settings& settings, const std::vector<std::string>& released,
                           const std::map<std::string, std::string>& left_out, const std::string& provenance) {
  std::ostringstream report;
  report << "# Release\n\nWritten by `" << provenance << "`. Each cell of the list, whether it is in the released "
         << "files of every corner, and why a cell was left out.\n\n| cell | released | reason |\n|---|---|---|\n";
  for (const auto& name : settings.all_cells()) {
    bool kept = std::find(released.begin(), released.end(), name) != released.end();
    auto reason = left_out.find(name);
    report << "| " << name << " | " << (kept ? "yes" : "no") << " | "
           << (kept || reason == left_out.end() ? "" : reason->second) << " |\n";
  }
  return report.str();
}

}

void release(const cell::Settings& settings, const cell::Kit& kit, const std::string& provenance,
             const std::function<bool(const std::string&)>& listed) {
  std::string build = settings.build;
  std::string verdict_path = build + "/reports/verify.json";
  nlohmann::json verdict;
  try {
    verdict = nlohmann::json::parse(spice::read_text_file(verdict_path));
  } catch (const std::exception& error) {
    throw std::runtime_error("release needs a whole verify run first: " + verdict_path + ": " + error.what());
  }
  if (!verdict.value("full", false)) throw std::runtime_error(verdict_path + " is from a one-cell verify");

  // the verdict must be of these very candidates
  std::vector<std::string> released;
  for (const auto& name : settings.all_cells()) {
    if (!verdict["cells"].contains(name)) throw std::runtime_error(verdict_path + " does not judge " + name);
    if (!verdict["cells"][name].get<bool>()) continue;
    std::string rail = build + "/candidate/rail/" + name + ".rail";
    if (verdict["rail"].value(name, "") != spice::sha256_file(rail))
      throw std::runtime_error(rail + " changed after verify; run urrail verify again");
    released.push_back(name);
  }

  // a cell whose timing misses the kit's is left out, and must stand on the pending list
  auto judged = judged_kit_timing(settings);
  std::vector<std::string> unlisted;
  std::vector<std::string> corners;
  for (double vdd : measure::ladder_voltages(settings, kit))
    corners.push_back(cell::corner_name(settings.process, settings.temperature, vdd));
  for (const auto& [name, entry] : judged) {
    if (entry.median <= kit_timing_bound) continue;
    released.erase(std::remove(released.begin(), released.end(), name), released.end());
    for (const auto& corner : corners)
      if (!listed(cell::present_key(settings.signoff, name, corner))) {
        unlisted.push_back(name + " (kit timing median " + percent(entry.median) + " at " + settings.reference + ")");
        break;
      }
  }
  if (!unlisted.empty()) {
    std::string names;
    for (const auto& item : unlisted) names += (names.empty() ? "" : ", ") + item;
    throw std::runtime_error("left out by the kit timing gate and not listed in signoff/pending: " + names);
  }

  // a three-state driver whose timed path misses, which must stand on the pending list too
  std::vector<std::string> candidate_paths;
  for (const auto& corner : corners)
    candidate_paths.push_back(build + "/candidate/" + settings.library + "__" + corner + ".lib");
  auto drivers = path_misses(settings, candidate_paths);
  for (const auto& [name, reason] : drivers) {
    released.erase(std::remove(released.begin(), released.end(), name), released.end());
    for (const auto& corner : corners)
      if (!listed(cell::present_key(settings.signoff, name, corner))) {
        unlisted.push_back(name + " (" + reason + ")");
        break;
      }
  }
  if (!unlisted.empty()) {
    std::string names;
    for (const auto& item : unlisted) names += (names.empty() ? "" : ", ") + item;
    throw std::runtime_error("left out by its timed paths and not listed in signoff/pending: " + names);
  }

  // a file that times any cell times every logic cell in it, since OpenSTA drops each path through an untimed one
  std::map<std::string, std::string> left_out;
  for (const auto& name : settings.all_cells())
    if (!verdict["cells"][name].get<bool>()) left_out[name] = "misses a check of urrail verify (build/reports/misses.txt)";
  for (const auto& [name, entry] : judged)
    if (entry.median > kit_timing_bound)
      left_out[name] = "kit timing median " + percent(entry.median) + " at " + settings.reference;
  for (const auto& [name, reason] : drivers)
    if (!left_out.count(name)) left_out[name] = reason;
  std::vector<std::string> untimed;
  bool timed = false;
  for (double vdd : measure::ladder_voltages(settings, kit)) {
    std::string corner = cell::corner_name(settings.process, settings.temperature, vdd);
    liberty::Group library = liberty::read_file(build + "/candidate/" + settings.library + "__" + corner + ".lib");
    for (const auto& group : library.groups) {
      if (group.type != "cell") continue;
      const std::string& name = group.names.at(0);
      if (std::find(released.begin(), released.end(), name) == released.end()) continue;
      if (has_timing(group)) timed = true;
      else if (logic_cell(group) && std::find(untimed.begin(), untimed.end(), name) == untimed.end())
        untimed.push_back(name);
    }
  }
  if (timed)
    for (const auto& name : untimed) {
      released.erase(std::remove(released.begin(), released.end(), name), released.end());
      left_out[name] = "a logic cell without timing groups, outside the arcs of this run, in a library that times "
                       "its other cells";
    }

  std::vector<std::pair<std::string, std::string>> outputs;
  for (double vdd : measure::ladder_voltages(settings, kit)) {
    std::string corner = cell::corner_name(settings.process, settings.temperature, vdd);
    std::string candidate = build + "/candidate/" + settings.library + "__" + corner + ".lib";
    if (verdict["candidates"].value(candidate, "") != spice::sha256_file(candidate))
      throw std::runtime_error(candidate + " changed after verify; run urrail verify again");
    liberty::Group library = liberty::read_file(candidate);
    std::vector<liberty::Group> kept;
    for (auto& group : library.groups)
      if (group.type != "cell" ||
          std::find(released.begin(), released.end(), group.names.at(0)) != released.end())
        kept.push_back(group);
    library.groups = kept;
    bool holds_timing = false;
    for (const auto& group : library.groups) holds_timing = holds_timing || (group.type == "cell" && has_timing(group));
    if (holds_timing)
      for (const auto& group : library.groups)
        if (group.type == "cell" && logic_cell(group) && !has_timing(group))
          throw std::runtime_error(candidate + ": " + group.names.at(0) + " would be released without timing beside "
                                   "timed cells");
    std::string comment = "Released by urrail (" + provenance + ") from " + candidate +
                          ": the cells that passed every check of urrail verify and the timed paths, and whose kit timing "
                          "median at " + settings.reference + " is within " + percent(kit_timing_bound) + ".";
    if (!cell::temperature_qualified(settings.temperature))
      comment += "\nextrapolated: the temperature lies outside the -40 to 125 C over which the device models are qualified.";
    outputs.emplace_back(build + "/lib/" + settings.library + "__" + corner + ".lib", liberty::print(library, comment));
  }
  if (!judged.empty()) outputs.emplace_back(build + "/reports/kit_timing.md", kit_timing_report(settings, kit.reference(), judged, provenance));
  outputs.emplace_back(build + "/reports/release.md", release_report(settings, released, left_out, provenance));
  for (const auto& name : released)
    outputs.emplace_back(build + "/rail/" + name + ".rail",
                         spice::read_text_file(build + "/candidate/rail/" + name + ".rail"));

  // nothing is written until every output is ready
  for (const auto& folder : {build + "/lib", build + "/rail"}) fs::remove_all(folder);
  for (const auto& [path, text] : outputs) spice::write_atomic(path, text);
  std::cout << "released " << released.size() << " of " << settings.all_cells().size() << " cells:";
  for (const auto& name : released) std::cout << " " << name;
  std::cout << "\n";
  for (const auto& [name, reason] : left_out)
    if (std::find(released.begin(), released.end(), name) == released.end())
      std::cout << name << ": left out, " << reason << "\n";
  for (const auto& [name, entry] : judged)
    std::cout << name << ": kit timing median " << percent(entry.median) << " over " << entry.entries
              << " entries at " << settings.reference << (entry.median <= kit_timing_bound ? "" : ", left out") << "\n";
}

}
