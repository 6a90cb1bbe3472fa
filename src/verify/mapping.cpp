#include "verify/mapping.hpp"

#include "cell/function.hpp"
#include "measure/characterise.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "verify/pending.hpp"

#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;

namespace urrail::verify {

namespace {

std::string quote(const std::string& text) {
  std::string out = "'";
  for (char c : text) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return out + "'";
}

std::string status_text(int status) {
  if (status == -1) return "could not be started";
  if (WIFSIGNALED(status)) return "was killed by signal " + std::to_string(WTERMSIG(status));
  return "exited with status " + std::to_string(WEXITSTATUS(status));
}

int run(const std::string& command, const std::string& folder, const std::string& log) {
  std::string line = "cd " + quote(folder) + " && " + command + " > " + quote(log) + " 2>&1 < /dev/null";
  return std::system(line.c_str());
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) lines.push_back(line);
  return lines;
}

std::string first_error(const std::string& log) {
  if (!fs::exists(log)) return "";
  for (const auto& line : lines_of(spice::read_text_file(log)))
    if (line.rfind("ERROR:", 0) == 0) return " (" + line + ")";
  return "";
}

std::string cell_list(const std::map<std::string, int>& cells) {
  std::string text;
  for (const auto& [name, count] : cells) text += (text.empty() ? "" : ", ") + name + " " + std::to_string(count);
  return text.empty() ? "none" : text;
}

std::string verdict_text(const MappingResult& result) {
  if (!result.verdict) return "no verdict";
  return "vectors " + std::to_string(result.verdict->vectors) + " mismatches " +
         std::to_string(result.verdict->mismatches);
}

bool is_buffer(const liberty::Group& cell) {
  if (cell.simple("dont_use") == "true") return false;
  std::vector<std::string> inputs;
  std::vector<const liberty::Group*> outputs;
  for (const auto* pin : cell.children("pin")) {
    auto direction = pin->simple("direction");
    for (size_t i = 0; i < pin->names.size(); ++i) {
      if (direction == "input") inputs.push_back(pin->names[i]);
      else outputs.push_back(pin);
    }
  }
  if (inputs.size() != 1 || outputs.size() != 1 || !cell.children("bus").empty()) return false;
  auto text = outputs.front()->simple("function");
  if (!text) return false;
  auto function = cell::Function::parse(*text);
  const std::string& input = inputs.front();
  return function.variables() == std::set<std::string>{input} && !function.eval({{input, false}}) &&
         function.eval({{input, true}});
}

void simulate(MappingResult& result, const std::string& folder, const std::string& netlist,
              const MappingInputs& inputs) {
  std::string testbench_top = inputs.top + "_tb";
  std::string program = folder + "/" + testbench_top + ".vvp";
  std::string compile_log = folder + "/iverilog.log";
  std::string compile = "iverilog -g2005 -DFUNCTIONAL '-DUNIT_DELAY=#1' -s " + testbench_top + " -o " + quote(program);
  for (const auto& model : inputs.models) compile += " " + quote(fs::absolute(model).string());
  for (const auto& source : {inputs.design, netlist, inputs.testbench})
    compile += " " + quote(fs::absolute(source).string());
  result.commands.push_back(compile);
  int status = run(compile, folder, compile_log);
  if (status != 0) {
    result.failures.push_back("iverilog " + status_text(status) + ", see " + compile_log);
    return;
  }

  // a clean compile prints nothing, so any line is a warning that nobody has judged
  std::string compile_text = spice::read_text_file(compile_log);
  if (!compile_text.empty()) {
    result.failures.push_back("iverilog printed " + lines_of(compile_text).front() + ", see " + compile_log);
    return;
  }

  std::string simulation_log = folder + "/simulation.log";
  std::string simulation = "vvp -n " + quote(program) + " +vectors=" + std::to_string(inputs.vectors);
  result.commands.push_back(simulation);
  status = run(simulation, folder, simulation_log);
  if (status != 0) {
    result.failures.push_back("vvp " + status_text(status) + ", see " + simulation_log);
    return;
  }
  try {
    result.verdict = parse_simulation(spice::read_text_file(simulation_log), simulation_log);
  } catch (const MappingError& error) {
    result.failures.push_back(error.what());
    return;
  }
  for (const auto& failure : judge_verdict(*result.verdict, inputs.vectors)) result.failures.push_back(failure);
}

void map_into(MappingResult& result, const std::string& library, const std::string& run_folder,
              const MappingInputs& inputs) {
  // inputs
  std::vector<std::string> needed = {library, inputs.script, inputs.design, inputs.testbench};
  needed.insert(needed.end(), inputs.models.begin(), inputs.models.end());
  if (inputs.models.empty()) result.failures.push_back("no functional models of the kit's cells were given");
  for (const auto& path : needed)
    if (!fs::is_regular_file(path)) result.failures.push_back("missing file " + path);
  if (!result.failures.empty()) return;

  LibraryCells cells;
  try {
    cells = library_cells(liberty::read_file(library));
  } catch (const std::exception& error) {
    result.failures.push_back("cannot read " + library + ": " + error.what());
    return;
  }
  if (inputs.needs_flip_flop && cells.flip_flops.empty())
    result.failures.push_back(library + " holds no flip-flop: none of its cells has an ff group of its own");
  if (inputs.needs_buffer && cells.buffers.empty())
    result.failures.push_back(library + " holds no buffer, a usable cell whose one output is its one input, and abc's "
                              "default script crashes in its &nf mapper without one");

  // a fresh run folder, so that no earlier output is judged
  fs::remove_all(run_folder);
  fs::create_directories(run_folder);
  std::string folder = fs::absolute(run_folder).string();
  std::string netlist = folder + "/mapped.v";

  // synthesis and mapping
  std::string yosys_log = folder + "/yosys.log";
  std::string yosys = "TMPDIR=/tmp TERM=dumb URRAIL_RUN=" + quote(inputs.run) +
                      " URRAIL_LIBERTY=" + quote(fs::absolute(library).string()) +
                      " URRAIL_DESIGN=" + quote(fs::absolute(inputs.design).string()) +
                      " URRAIL_TOP=" + quote(inputs.top) + " URRAIL_NETLIST=" + quote(netlist) + " yosys -c " +
                      quote(fs::absolute(inputs.script).string());
  result.commands.push_back(yosys);
  int status = run(yosys, folder, yosys_log);
  if (status != 0) {
    result.failures.push_back("yosys " + status_text(status) + first_error(yosys_log) + ", see " + yosys_log);
    return;
  }
  if (!fs::exists(netlist)) {
    result.failures.push_back("yosys wrote no netlist " + netlist + ", see " + yosys_log);
    return;
  }

  MappedNetlist mapped;
  try {
    mapped = parse_mapped_netlist(spice::read_text_file(netlist), netlist);
  } catch (const MappingError& error) {
    result.failures.push_back(error.what());
    return;
  }
  result.cells = mapped.instances;
  std::string mapped_module = inputs.top + "_mapped";
  if (mapped.module != mapped_module)
    result.failures.push_back(netlist + " holds module " + mapped.module + " where " + mapped_module + " is expected");
  for (const auto& failure : judge_cells(mapped, cells, library, inputs.needs_flip_flop))
    result.failures.push_back(failure);

  simulate(result, folder, netlist, inputs);
}

std::string report_text(const std::vector<MappingResult>& results, const std::vector<bool>& listed_misses,
                        const std::string& provenance, int vectors) {
  std::ostringstream out;
  out << "# Mapping\n\nWritten by `" << provenance << "`. Yosys maps two designs onto each released library, and "
      << "Icarus Verilog simulates each mapped netlist on the kit's functional models beside its RTL. The registers "
      << "run maps `tests/cases/map/small.v` with `dfflibmap` and `abc` ending in the classic `map`, and needs at least "
      << "one flip-flop in the netlist. The logic run maps the combinational `tests/cases/map/logic.v` with `abc "
      << "-liberty` and abc's default script, which needs a buffer in the library. A run passes when every cell of its "
      << "netlist is a cell of its library and all " << vectors << " vectors give equal outputs.\n\n";
  out << "| corner | run | library | vectors | mismatches | verdict |\n|---|---|---|---|---|---|\n";
  for (size_t i = 0; i < results.size(); ++i) {
    const auto& result = results[i];
    out << "| " << result.corner << " | " << result.run << " | `" << result.library << "` | "
        << (result.verdict ? std::to_string(result.verdict->vectors) : "none") << " | "
        << (result.verdict ? std::to_string(result.verdict->mismatches) : "none") << " | "
        << (result.pass() ? "pass" : listed_misses[i] ? "miss, listed" : "miss") << " |\n";
  }
  std::string corner;
  for (const auto& result : results) {
    if (result.corner != corner) {
      corner = result.corner;
      out << "\n## " << corner << "\n\nLibrary `" << result.library << "`.\n";
    }
    out << "\n### " << result.run << "\n\nRun folder `" << result.run_folder << "`.\n";
    if (!result.cells.empty()) {
      out << "\n| cell | count |\n|---|---|\n";
      for (const auto& [name, count] : result.cells) out << "| " << name << " | " << count << " |\n";
    }
    if (result.verdict && !result.verdict->first_mismatch.empty())
      out << "\nThe " << result.verdict->first_mismatch << ".\n";
    if (!result.failures.empty()) {
      out << "\n";
      for (const auto& failure : result.failures) out << "- failed: " << failure << "\n";
    }
    if (!result.commands.empty()) {
      out << "\n```\n";
      for (const auto& command : result.commands) out << command << "\n";
      out << "```\n";
    }
  }
  return out.str();
}

}

MappingInputs register_inputs(const cell::Settings& settings, const cell::Kit& kit) {
  MappingInputs inputs;
  inputs.run = "registers";
  inputs.top = "small";
  inputs.design = "tests/cases/map/small.v";
  inputs.testbench = "tests/cases/map/small_tb.v";
  inputs.needs_flip_flop = true;
  std::string models = kit.root() + "/libs.ref/" + settings.library + "/verilog/";
  inputs.models = {models + "primitives.v", models + settings.library + ".v"};
  return inputs;
}

MappingInputs logic_inputs(const cell::Settings& settings, const cell::Kit& kit) {
  MappingInputs inputs = register_inputs(settings, kit);
  inputs.run = "logic";
  inputs.top = "logic";
  inputs.design = "tests/cases/map/logic.v";
  inputs.testbench = "tests/cases/map/logic_tb.v";
  inputs.needs_flip_flop = false;
  inputs.needs_buffer = true;
  return inputs;
}

LibraryCells library_cells(const liberty::Group& library) {
  LibraryCells cells;
  for (const auto* cell : library.children("cell")) {
    if (cell->names.empty()) continue;
    cells.cells.insert(cell->names.front());
    if (!cell->children("ff").empty()) cells.flip_flops.insert(cell->names.front());
    if (is_buffer(*cell)) cells.buffers.insert(cell->names.front());
  }
  return cells;
}

MappedNetlist parse_mapped_netlist(const std::string& text, const std::string& source) {
  const std::string name = R"((?:\\\S+ ?|[A-Za-z_][A-Za-z0-9_$]*))";
  const std::regex comment(R"(\s*/\*.*\*/\s*)");
  const std::regex module_line(R"(module\s+([A-Za-z_][A-Za-z0-9_$]*)\s*\([^;]*\);\s*)");
  const std::regex declaration(R"(\s*(input|output|inout|wire)\s+(\[\d+:\d+\]\s+)?)" + name + R"(\s*;\s*)");
  const std::regex assignment(R"(\s*assign\s+[^=;]+=[^;]+;\s*)");
  const std::regex instance_start(R"(\s*()" + name + R"()\s+)" + name + R"(\s*\(\s*)");
  const std::regex connection(R"(\s*\.[A-Za-z_][A-Za-z0-9_$]*\s*\([^;]*\)\s*,?\s*)");
  const std::regex instance_end(R"(\s*\);\s*)");
  const std::regex module_end(R"(\s*endmodule\s*)");

  enum class Place { outside, module, instance, after };
  Place place = Place::outside;
  MappedNetlist netlist;
  std::string type;
  int number = 0;
  for (const auto& line : lines_of(text)) {
    ++number;
    std::smatch match;
    bool blank = line.find_first_not_of(" \t\r") == std::string::npos;
    bool parsed = false;
    if (blank || std::regex_match(line, comment)) {
      parsed = place != Place::instance;
    } else if (place == Place::outside && std::regex_match(line, match, module_line)) {
      netlist.module = match[1];
      place = Place::module;
      parsed = true;
    } else if (place == Place::module) {
      if (std::regex_match(line, module_end)) {
        place = Place::after;
        parsed = true;
      } else if (std::regex_match(line, declaration) || std::regex_match(line, assignment)) {
        parsed = true;
      } else if (std::regex_match(line, match, instance_start)) {
        type = match[1];
        while (!type.empty() && type.back() == ' ') type.pop_back();
        place = Place::instance;
        parsed = true;
      }
    } else if (place == Place::instance) {
      if (std::regex_match(line, connection)) {
        parsed = true;
      } else if (std::regex_match(line, instance_end)) {
        ++netlist.instances[type];
        place = Place::module;
        parsed = true;
      }
    }
    if (!parsed) throw MappingError(source + ":" + std::to_string(number) + ": unparsed line: " + line);
  }
  if (place != Place::after) throw MappingError(source + ": no whole module");
  return netlist;
}

std::vector<std::string> judge_cells(const MappedNetlist& netlist, const LibraryCells& library,
                                     const std::string& library_path, bool needs_flip_flop) {
  std::vector<std::string> failures;
  int flip_flops = 0;
  for (const auto& [type, count] : netlist.instances) {
    if (!library.cells.count(type))
      failures.push_back(type + " (" + std::to_string(count) + " instances) is not a cell of " + library_path);
    if (library.flip_flops.count(type)) flip_flops += count;
  }
  if (netlist.instances.empty()) failures.push_back("the mapped netlist holds no cell");
  if (needs_flip_flop && flip_flops == 0)
    failures.push_back("the mapped netlist holds no flip-flop: none of its cells has an ff group in " + library_path);
  return failures;
}

SimulationVerdict parse_simulation(const std::string& text, const std::string& source) {
  const std::regex verdict_line(R"(vectors (\d{1,9}) mismatches (\d{1,9}))");
  const std::regex mismatch_line(R"(first mismatch at cycle \d+: .*)");
  const std::regex finish_line(R"(\S+:\d+: \$finish called at \d+ \(\d+[a-z]+\))");

  SimulationVerdict verdict;
  int verdicts = 0;
  int number = 0;
  for (const auto& line : lines_of(text)) {
    ++number;
    std::smatch match;
    std::string where = source + ":" + std::to_string(number) + ": ";
    if (std::regex_match(line, match, verdict_line)) {
      if (++verdicts > 1) throw MappingError(where + "a second verdict line");
      verdict.vectors = std::stoi(match[1]);
      verdict.mismatches = std::stoi(match[2]);
    } else if (std::regex_match(line, mismatch_line)) {
      if (!verdict.first_mismatch.empty()) throw MappingError(where + "a second first mismatch");
      verdict.first_mismatch = line;
    } else if (!std::regex_match(line, finish_line)) {
      throw MappingError(where + "unparsed line: " + line);
    }
  }
  if (verdicts == 0) throw MappingError(source + ": no verdict line");
  if ((verdict.mismatches == 0) != verdict.first_mismatch.empty())
    throw MappingError(source + ": the verdict line and the first mismatch disagree");
  return verdict;
}

std::vector<std::string> judge_verdict(const SimulationVerdict& verdict, int vectors) {
  std::vector<std::string> failures;
  if (verdict.vectors != vectors)
    failures.push_back(std::to_string(verdict.vectors) + " vectors compared where " + std::to_string(vectors) +
                       " are expected");
  if (verdict.mismatches != 0)
    failures.push_back(std::to_string(verdict.mismatches) + " of " + std::to_string(verdict.vectors) +
                       " vectors mismatch the RTL, the " + verdict.first_mismatch);
  return failures;
}

MappingResult map_library(const std::string& library, const std::string& run_folder, const MappingInputs& inputs) {
  MappingResult result;
  result.run = inputs.run;
  result.library = library;
  result.run_folder = run_folder;
  try {
    map_into(result, library, run_folder, inputs);
  } catch (const std::exception& error) {
    result.failures.push_back(std::string("mapping failed: ") + error.what());
  }
  return result;
}

std::string mapping_key(const std::string& run, const std::string& corner) {
  return "mapping:" + run + "/" + corner;
}

int run_mapping(const cell::Settings& settings, const cell::Kit& kit, const MappingOptions& options) {
  auto rows = read_pending(options.pending);
  std::vector<MappingInputs> runs = {register_inputs(settings, kit), logic_inputs(settings, kit)};

  std::vector<MappingResult> results;
  for (double vdd : measure::ladder_voltages(settings, kit)) {
    std::string corner = cell::corner_name(settings.process, settings.temperature, vdd);
    std::string library = settings.build + "/lib/" + settings.library + "__" + corner + ".lib";
    for (const auto& inputs : runs) {
      MappingResult result = map_library(library, settings.build + "/runs/map/" + inputs.run + "/" + corner, inputs);
      result.corner = corner;
      results.push_back(result);
    }
  }

  std::vector<bool> listed_misses;
  std::ostringstream listing;
  int misses = 0, unexcused = 0;
  for (const auto& result : results) {
    std::string key = mapping_key(result.run, result.corner);
    std::cout << result.corner << " " << result.run << ": cells " << cell_list(result.cells) << ", "
              << verdict_text(result) << "\n";
    bool excused = !result.pass() && listed(rows, key);
    listed_misses.push_back(excused);
    if (result.pass()) continue;
    ++misses;
    if (!excused) ++unexcused;
    for (const auto& failure : result.failures) listing << (excused ? "listed " : "miss ") << key << " " << failure << "\n";
  }

  spice::write_atomic(settings.build + "/reports/mapping.md",
                      report_text(results, listed_misses, options.provenance, mapping_vectors));
  std::cout << listing.str();
  std::cout << "map: " << misses << " of " << results.size() << " runs miss, " << unexcused << " not listed\n";
  return unexcused == 0 ? 0 : 1;
}

}
