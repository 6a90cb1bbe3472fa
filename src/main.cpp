#include "cell/cell.hpp"
#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "fit/pwl.hpp"
#include "liberty/liberty.hpp"
#include "measure/arcs.hpp"
#include "measure/characterise.hpp"
#include "measure/results.hpp"
#include "spice/cache.hpp"
#include "verify/mapping.hpp"
#include "verify/paths.hpp"
#include "verify/pending.hpp"
#include "verify/power.hpp"
#include "verify/verify.hpp"
#include "write/library.hpp"
#include "write/rail.hpp"
#include "write/release.hpp"

#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>

namespace fs = std::filesystem;
using namespace urrail;

namespace {

const char* usage =
    "usage: urrail [--config FILE] [--arcs all|sample] [--signoff NAME] COMMAND [--cell CELL]\n"
    "commands: cells, arc-cells, clocked-cells, characterise --cell CELL [--bench arcs], fit --cell CELL, write,\n"
    "  verify [--cell CELL], release, map, paths, power, pending\n";

struct Arguments {
  std::string config = "urrail.toml";
  std::string command;
  std::string cell;
  std::string bench;
  std::string arcs = "all";
  std::string signoff = "urrail";
  std::string line;
};

Arguments parse(int argc, char** argv) {
  Arguments arguments;
  arguments.line = "urrail";
  for (int i = 1; i < argc; ++i) {
    std::string word = argv[i];
    arguments.line += " " + word;
    if ((word == "--config" || word == "--cell" || word == "--bench" || word == "--arcs" || word == "--signoff") &&
        i + 1 < argc) {
      std::string value = argv[++i];
      arguments.line += " " + value;
      (word == "--config"   ? arguments.config
       : word == "--cell"   ? arguments.cell
       : word == "--bench"  ? arguments.bench
       : word == "--signoff" ? arguments.signoff
                            : arguments.arcs) = value;
    } else if (arguments.command.empty() && word.rfind("--", 0) != 0) {
      arguments.command = word;
    } else {
      throw std::invalid_argument("unexpected argument '" + word + "'");
    }
  }
  if (arguments.command.empty()) throw std::invalid_argument("no command");
  if (arguments.arcs != "all" && arguments.arcs != "sample")
    throw std::invalid_argument("--arcs takes all or sample, not '" + arguments.arcs + "'");
  if (arguments.signoff.empty() || arguments.signoff.find_first_of(":*/ ") != std::string::npos)
    throw std::invalid_argument("--signoff takes the name of a signoff configuration, not '" + arguments.signoff + "'");
  return arguments;
}

std::string run_text(const std::string& command) {
  std::string out;
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) return out;
  char buffer[256];
  while (fgets(buffer, sizeof buffer, pipe)) out += buffer;
  pclose(pipe);
  while (!out.empty() && (out.back() == '\n' || out.back() == ' ')) out.pop_back();
  return out;
}

std::string provenance(const Arguments& arguments) {
  std::string commit = run_text("git rev-parse --short=12 HEAD 2>/dev/null");
  if (commit.empty()) commit = "no commit";
  if (!run_text("git status --porcelain --untracked-files=no 2>/dev/null").empty()) commit += " with local changes";
  return arguments.line + " at commit " + commit;
}

std::string netlist_path(const cell::Settings& settings, const std::string& name) {
  return settings.build + "/netlists/" + name + ".spice";
}

std::string rc_netlist_path(const cell::Settings& settings, const std::string& name) {
  return settings.build + "/netlists/rc/" + name + ".spice";
}

std::string result_path(const cell::Settings& settings, const std::string& name) {
  return settings.build + "/results/" + name + "/" + settings.process + ".json";
}

cell::Cell describe(const cell::Kit& kit, const cell::Settings& settings, const std::string& name) {
  return cell::describe(kit, name, cell::subckt_ports(netlist_path(settings, name), name));
}

void need_cell(const cell::Settings& settings, const std::string& name) {
  if (name.empty()) throw std::invalid_argument("--cell is needed");
  if (std::find(settings.all_cells().begin(), settings.all_cells().end(), name) == settings.all_cells().end())
    throw std::invalid_argument(name + " is not a cell of " + settings.path);
}

int characterise(const cell::Settings& settings, const cell::Kit& kit, const std::string& name) {
  cell::Cell described = describe(kit, settings, name);
  spice::Cache cache(settings.build + "/cache");
  auto result = measure::characterise(described, kit, settings, netlist_path(settings, name),
                                      rc_netlist_path(settings, name), {}, &cache);
  measure::write_result(result_path(settings, name), result);
  for (const auto& failure : result.failures) std::cerr << "FAILED " << failure << "\n";
  for (const auto& mode : result.modes) {
    std::cout << name << " " << cell::mode_name(mode.mode) << " knots:";
    for (double knot : mode.knots) std::cout << " " << liberty::format_number(knot);
    std::cout << "\n";
  }
  return 0;
}

std::string arcs_path(const cell::Settings& settings, const std::string& name) {
  return settings.build + "/results/" + name + "/arcs.json";
}

std::vector<std::tuple<std::string, double, double>> arc_corners(const cell::Settings& settings, const cell::Kit& kit) {
  std::vector<std::tuple<std::string, double, double>> corners;
  for (double vdd : measure::ladder_voltages(settings, kit))
    corners.emplace_back(cell::corner_name(settings.process, settings.temperature, vdd), settings.temperature, vdd);
  // last, so that the ladder's passes keep their window guesses
  cell::Corner reference = kit.corner(kit.reference());
  corners.emplace_back(reference.name, reference.temperature, reference.voltage);
  return corners;
}

// every combinational cell of the list, or CI's sample; the flip-flops' sequential arcs are not built yet
std::vector<std::string> arc_cells(const cell::Settings& settings, const cell::Kit& kit, const std::string& set) {
  if (set == "sample") return settings.arc_sample;
  std::vector<std::string> names;
  for (const auto& name : settings.cells) {
    cell::Cell described = describe(kit, settings, name);
    if (!described.timing.empty() && !described.sequential()) names.push_back(name);
  }
  return names;
}

int characterise_arcs(const cell::Settings& settings, const cell::Kit& kit, const std::string& name) {
  cell::Cell described = describe(kit, settings, name);
  if (described.timing.empty()) throw std::invalid_argument(name + " has no timing group in the kit's Liberty");
  spice::Cache cache(settings.build + "/cache");
  auto result = measure::characterise_arcs(described, measure::thresholds(kit.reference()), arc_corners(settings, kit),
                                           netlist_path(settings, name), kit.models(), settings.process,
                                           "decks/arc_tran.sp", &cache);
  measure::write_arcs(arcs_path(settings, name), result);
  for (const auto& failure : result.failures) std::cerr << "FAILED " << failure << "\n";
  for (const auto& corner : result.corners)
    for (const auto& arc : corner.arcs)
      std::cout << name << " " << corner.corner << " " << arc.arc.label() << ": " << arc.index_1.size() << " x "
                << arc.index_2.size() << ", largest load " << liberty::format_number(corner.max_load * 1e15)
                << " fF, worst centre " << liberty::format_number(arc.centre_ratio) << " of half the bound\n";
  return 0;
}

// the knots that the stored points give must be those stored
std::vector<measure::ModeResult> fitted(const cell::Cell& described, const measure::CellResult& result,
                                        const cell::Settings& settings, const cell::Kit& kit) {
  auto ladder = measure::ladder_voltages(settings, kit);
  for (const auto& mode : result.modes) {
    auto knots = measure::knots_from(described, mode, ladder, settings.refine_depth);
    if (knots.size() != mode.knots.size())
      throw fit::FitError(described.name + ": the stored knots are not those that the points give");
    for (size_t i = 0; i < knots.size(); ++i)
      if (!measure::same_voltage(knots[i], mode.knots[i]))
        throw fit::FitError(described.name + ": the stored knots are not those that the points give");
  }
  return result.modes;
}

int fit_command(const cell::Settings& settings, const cell::Kit& kit, const std::string& name) {
  cell::Cell described = describe(kit, settings, name);
  auto result = measure::read_result(result_path(settings, name));
  if (!result.ok()) throw std::runtime_error(name + " failed characterisation: " + result.failures.front());
  for (const auto& mode : fitted(described, result, settings, kit)) {
    std::cout << cell::mode_name(mode.mode) << " knots:";
    for (double knot : mode.knots) std::cout << " " << liberty::format_number(knot);
    std::cout << "\n";
  }
  return 0;
}

// each arc's grid at each corner, as the bench left it
std::string arcs_report(const std::map<std::string, measure::ArcsResult>& arcs, const std::string& line) {
  std::ostringstream report;
  report << "# Arc grids\n\nWritten by `" << line
         << "`. For each arc and corner: the grid's rows and columns, the rows and columns that the refinement "
            "added, the largest load, the worst centre's miss over half of 5% or 2 ps after the refinement, and "
            "the transients of the grid's points.\n";
  for (const auto& [name, result] : arcs) {
    report << "\n## " << name << "\n\n| corner | arc | grid | added | largest load (fF) | worst centre | "
              "transients |\n|---|---|---|---|---|---|---|\n";
    for (const auto& corner : result.corners)
      for (const auto& arc : corner.arcs) {
        int transients = 0;
        for (const auto& point : arc.points)
          for (const auto& run : point.runs) transients += run.passes;
        char row[400];
        std::snprintf(row, sizeof row, "| %s | %s | %zu x %zu | %d, %d | %.4g | %.2f | %d |\n",
                      corner.corner.c_str(), arc.arc.label().c_str(), arc.index_1.size(), arc.index_2.size(),
                      arc.splits_1, arc.splits_2, corner.max_load * 1e15, arc.centre_ratio, transients);
        report << row;
      }
  }
  return report.str();
}

int write_command(const cell::Settings& settings, const cell::Kit& kit, const std::string& line,
                  const std::vector<std::string>& timed) {
  std::vector<cell::Cell> cells;
  std::vector<measure::CellResult> results;
  std::map<std::string, measure::ArcsResult> arcs;
  int failed = 0;
  for (const auto& name : settings.all_cells()) {
    cell::Cell described = describe(kit, settings, name);
    auto result = measure::read_result(result_path(settings, name));
    if (!result.ok()) {
      std::cerr << "FAILED " << name << " is left out of every written file: " << result.failures.front() << "\n";
      ++failed;
      continue;
    }
    if (std::find(timed.begin(), timed.end(), name) != timed.end()) {
      auto arc_result = measure::read_arcs(arcs_path(settings, name));
      if (!arc_result.ok() || arc_result.cell != name) {
        std::cerr << "FAILED " << name << " is left out of every written file: its arcs failed: "
                  << (arc_result.failures.empty() ? "another cell's results" : arc_result.failures.front()) << "\n";
        ++failed;
        continue;
      }
      arcs[name] = arc_result;
    }
    fitted(described, result, settings, kit);
    cells.push_back(described);
    results.push_back(result);
  }

  std::map<std::string, std::string> outputs;
  for (double vdd : measure::ladder_voltages(settings, kit)) {
    cell::Corner corner{cell::corner_name(settings.process, settings.temperature, vdd), settings.temperature, vdd};
    std::vector<write::CellPoint> points;
    for (size_t i = 0; i < cells.size(); ++i) {
      const measure::ModeResult* powered = results[i].mode(cell::Mode::powered);
      const measure::PointResult* point = powered ? powered->at(vdd) : nullptr;
      if (!point) throw std::runtime_error(cells[i].name + ": no result at " + corner.name);
      const measure::ArcCorner* timing = nullptr;
      auto found = arcs.find(cells[i].name);
      if (found != arcs.end()) {
        timing = found->second.corner(corner.name);
        if (!timing) throw std::runtime_error(cells[i].name + ": no arcs at " + corner.name);
      }
      points.push_back({&cells[i], point, timing});
    }
    std::string library_name = settings.library + "__" + corner.name;
    outputs[settings.build + "/candidate/" + library_name + ".lib"] =
        write::library_text(write::library_group(kit, library_name, corner, points), corner, "candidate", line);
  }
  for (const auto& corner : measure::compare_corners(settings, kit)) {
    std::vector<write::CellPoint> points;
    for (size_t i = 0; i < cells.size(); ++i) {
      const measure::PointResult* point = nullptr;
      for (const auto& compared : results[i].compare)
        if (compared.corner == corner.name) point = &compared;
      if (!point) throw std::runtime_error(cells[i].name + ": no result at " + corner.name);
      const measure::ArcCorner* timing = nullptr;
      auto found = arcs.find(cells[i].name);
      if (found != arcs.end() && corner.name == settings.reference) {
        timing = found->second.corner(corner.name);
        if (!timing) throw std::runtime_error(cells[i].name + ": no arcs at " + corner.name);
      }
      points.push_back({&cells[i], point, timing});
    }
    std::string library_name = settings.library + "__" + corner.name;
    outputs[settings.build + "/compare/" + library_name + ".lib"] =
        write::library_text(write::library_group(kit, library_name, corner, points), corner, "comparison", line);
    for (size_t i = 0; i < cells.size(); ++i)
      outputs[settings.build + "/compare/rail/" + corner.name + "/" + cells[i].name + ".rail"] =
          write::compare_rail_text(cells[i], results[i], *points[i].point, line);
  }
  for (size_t i = 0; i < cells.size(); ++i)
    outputs[settings.build + "/candidate/rail/" + cells[i].name + ".rail"] =
        write::rail_text(cells[i], results[i], settings, kit, line);

  if (!arcs.empty()) outputs[settings.build + "/reports/arcs.md"] = arcs_report(arcs, line);

  // every text is made before the first file is written
  for (const auto& [path, text] : outputs) spice::write_atomic(path, text);
  std::cout << "wrote " << outputs.size() << " files for " << cells.size() << " cells\n";
  return failed == 0 ? 0 : 1;
}

int pending_command(const cell::Settings& settings) {
  auto rows = verify::read_pending("signoff/pending");
  auto covering = verify::rows_covering_accuracy(rows, settings.all_cells());
  for (const auto& row : covering)
    std::cout << "signoff/pending:" << row.line << ": " << row.key << " covers an accuracy check\n";
  std::cout << rows.size() << " pending rows, " << covering.size() << " covering an accuracy check\n";
  return covering.empty() ? 0 : 1;
}

}

int main(int argc, char** argv) {
  Arguments arguments;
  try {
    arguments = parse(argc, argv);
  } catch (const std::exception& error) {
    std::cerr << "urrail: " << error.what() << "\n" << usage;
    return 2;
  }

  try {
    cell::Settings settings = cell::read_settings(arguments.config);
    settings.signoff = arguments.signoff;
    const std::string& command = arguments.command;
    if (command == "cells") {
      for (const auto& name : settings.all_cells()) std::cout << name << "\n";
      return 0;
    }
    if (command == "pending") return pending_command(settings);

    cell::Kit kit(settings);
    std::string line = provenance(arguments);
    if (command == "characterise") {
      need_cell(settings, arguments.cell);
      if (arguments.bench == "arcs") return characterise_arcs(settings, kit, arguments.cell);
      if (!arguments.bench.empty()) throw std::invalid_argument("no bench '" + arguments.bench + "'; the one bench is arcs");
      return characterise(settings, kit, arguments.cell);
    }
    if (command == "fit") {
      need_cell(settings, arguments.cell);
      return fit_command(settings, kit, arguments.cell);
    }
    if (command == "write") return write_command(settings, kit, line, arc_cells(settings, kit, arguments.arcs));
    if (command == "arc-cells") {
      for (const auto& name : arc_cells(settings, kit, arguments.arcs)) std::cout << name << "\n";
      return 0;
    }
    if (command == "clocked-cells") {
      for (const auto& name : settings.cells)
        if (describe(kit, settings, name).sequential()) std::cout << name << "\n";
      return 0;
    }
    if (command == "verify") {
      if (!arguments.cell.empty()) need_cell(settings, arguments.cell);
      std::string self = fs::canonical("/proc/self/exe").string();
      return verify::run_verify(settings, kit,
                                {arguments.cell, "signoff/pending", line, self + " --config " + arguments.config + " --arcs " + arguments.arcs + " --signoff " + arguments.signoff +
                                    " verify"});
    }
    if (command == "release") {
      auto rows = verify::read_pending("signoff/pending");
      write::release(settings, kit, line, [&](const std::string& key) { return verify::listed(rows, key); });
      return 0;
    }
    if (command == "map") return verify::run_mapping(settings, kit, {"signoff/pending", line});
    if (command == "paths") {
      verify::PathsOptions options;
      options.provenance = line;
      return verify::run_paths(settings, kit, options);
    }
    if (command == "power") {
      verify::PowerOptions options;
      options.provenance = line;
      return verify::run_power(settings, kit, options);
    }
    std::cerr << "urrail: unknown command '" << command << "'\n" << usage;
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "urrail: " << error.what() << "\n";
    return 1;
  }
}
