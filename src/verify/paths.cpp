#include "verify/paths.hpp"

#include "liberty/liberty.hpp"
#include "measure/characterise.hpp"
#include "measure/simulator.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "spice/sha256.hpp"
#include "verify/mapping.hpp"
#include "verify/pending.hpp"

#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include <sys/wait.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <limits>
#include <memory>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;

namespace urrail::verify {

namespace {

// the transient
constexpr double ramp_start = 20e-12;
constexpr double step_fraction = 0.1;
constexpr double largest_step = 5e-12;

// the window after the ramp, doubled until the chain settles
constexpr double first_window = 1e-9;

const double infinite = std::numeric_limits<double>::infinity();

std::string number(double value) { return liberty::format_number(value); }

std::string edge_name(bool rise) { return rise ? "rise" : "fall"; }

std::string quote(const std::string& text) {
  std::string out = "'";
  for (char c : text) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return out + "'";
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  return lines;
}

bool contains(const std::vector<std::string>& list, const std::string& item) {
  return std::find(list.begin(), list.end(), item) != list.end();
}

// verilog tokens
struct Token {
  std::string text;
  int line = 0;
};

bool name_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }

bool name_part(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$'; }

std::vector<Token> tokens_of(const std::string& text, const std::string& source) {
  std::vector<Token> tokens;
  int line = 1;
  size_t i = 0;
  while (i < text.size()) {
    char c = text[i];
    std::string where = source + ":" + std::to_string(line) + ": ";
    if (c == '\n') {
      ++line;
      ++i;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      ++i;
    } else if (text.compare(i, 2, "//") == 0) {
      while (i < text.size() && text[i] != '\n') ++i;
    } else if (text.compare(i, 2, "/*") == 0) {
      size_t end = text.find("*/", i + 2);
      if (end == std::string::npos) throw PathsError(where + "a comment without its end");
      line += static_cast<int>(std::count(text.begin() + i, text.begin() + end, '\n'));
      i = end + 2;
    } else if (name_start(c)) {
      size_t start = i;
      while (i < text.size() && name_part(text[i])) ++i;
      tokens.push_back({text.substr(start, i - start), line});
    } else if (text.compare(i, 4, "1'b0") == 0 || text.compare(i, 4, "1'b1") == 0) {
      if (i + 4 < text.size() && name_part(text[i + 4])) throw PathsError(where + "a constant other than 1'b0 or 1'b1");
      tokens.push_back({text.substr(i, 4), line});
      i += 4;
    } else if (std::string("(),;.").find(c) != std::string::npos) {
      tokens.push_back({std::string(1, c), line});
      ++i;
    } else {
      throw PathsError(where + "unexpected character '" + std::string(1, c) + "'");
    }
  }
  return tokens;
}

const std::set<std::string> keywords = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "reg"};

class TokenReader {
 public:
  TokenReader(std::vector<Token> tokens, std::string source) : tokens_(std::move(tokens)), source_(std::move(source)) {}

  bool done() const { return position_ >= tokens_.size(); }
  const std::string& peek() const {
    static const std::string end;
    return done() ? end : tokens_[position_].text;
  }
  int line() const { return done() ? (tokens_.empty() ? 1 : tokens_.back().line) : tokens_[position_].line; }

  [[noreturn]] void fail(const std::string& what) const {
    throw PathsError(source_ + ":" + std::to_string(line()) + ": " + what +
                     (done() ? " at the end of the file" : ", not '" + peek() + "'"));
  }

  void expect(const std::string& text) {
    if (peek() != text) fail("'" + text + "' expected");
    ++position_;
  }

  std::string name(const std::string& what) {
    const std::string& text = peek();
    if (done() || !name_start(text[0]) || keywords.count(text)) fail(what + " expected");
    return tokens_[position_++].text;
  }

  // a net or a constant
  std::string value(const std::string& what) {
    if (peek() == "1'b0" || peek() == "1'b1") return tokens_[position_++].text;
    return name(what);
  }

 private:
  std::vector<Token> tokens_;
  std::string source_;
  size_t position_ = 0;
};

std::string status_text(int status) {
  if (status == -1) return "could not be started";
  if (WIFSIGNALED(status)) return "was killed by signal " + std::to_string(WTERMSIG(status));
  return "exited with status " + std::to_string(WEXITSTATUS(status));
}

// the ngspice side of one path: every instance of its netlist as an X line of its extracted subcircuit
class PathBench {
 public:
  PathBench(const PathCase& path, const std::vector<Stage>& stages, const std::map<std::string, cell::Cell>& cells,
            DesignCircuit circuit, const std::string& deck_template, const measure::Thresholds& thresholds,
            measure::Simulator& simulator)
      : path_(path),
        template_(deck_template),
        thresholds_(thresholds),
        simulator_(simulator),
        circuit_(std::move(circuit)) {
    template_text_ = spice::read_text_file(deck_template);
    const cell::Cell& first = cells.at(stages.front().cell);
    input_rail_ = first.pin(stages.front().input_pin)->related_power_pin;
    input_cell_ = &first;
  }

  std::string deck(const cell::Corner& corner, bool input_rise, double stop, double step) const {
    std::vector<std::pair<std::string, double>> parameters;
    std::string sources = circuit_.sources(corner.voltage, parameters);
    double high = input_cell_->pg_voltage(input_rail_, cell::Mode::powered, corner.voltage);
    parameters.emplace_back("from", input_rise ? 0.0 : high);
    parameters.emplace_back("to", input_rise ? high : 0.0);
    parameters.emplace_back("start", ramp_start);
    parameters.emplace_back("duration", ramp_duration(path_.transition, thresholds_, input_rise));
    parameters.emplace_back("load", path_.load);
    sources += "V_INPUT " + path_.input + " 0 pwl(0 {from} {start} {from} {start+duration} {to})";
    std::string parameter_line = ".param";
    for (const auto& [name, value] : parameters) parameter_line += " " + name + "=" + number(value);

    // the measurement's definition, so that a change to it shows in the deck
    std::string measurement = "arrival at " + number(thresholds_.output(true)) + " of the supply rising and " +
                              number(thresholds_.output(false)) + " falling, from the input's crossing at " +
                              number(thresholds_.input(input_rise)) + "; slew from " +
                              number(thresholds_.lower(true)) + " to " + number(thresholds_.upper(true)) +
                              " derated by " + number(thresholds_.derate);
    auto fields = circuit_.fields();
    fields.insert({{"path", path_.name},
                   {"input_edge", edge_name(input_rise)},
                   {"temperature", number(corner.temperature)},
                   {"vdd", number(corner.voltage)},
                   {"transition", number(path_.transition)},
                   {"capacitance", number(path_.load)},
                   {"measurement", measurement},
                   {"parameters", parameter_line},
                   {"sources", sources},
                   {"load", "C_LOAD " + path_.output + " 0 {load}"},
                   {"analysis", "tran " + number(step) + " " + number(stop) + " 0 " + number(step)}});
    return spice::render(template_text_, fields, template_);
  }

  // the circuit is loaded once for the path, and each corner and edge given to it by alterparam and reset
  std::vector<SimulatedPoint> run(const cell::Corner& corner, bool input_rise, const std::vector<Point>& points,
                                  const std::string& deck_path) {
    double duration = ramp_duration(path_.transition, thresholds_, input_rise);
    double step = step_fraction * std::min(path_.transition, largest_step);
    double window = first_window;
    for (int attempt = 1;; ++attempt) {
      double stop = ramp_start + duration + window;
      std::string text = deck(corner, input_rise, stop, step);
      spice::Session& ngspice = simulator_.circuit("path_" + path_.name, text);
      measure::take_parameters(ngspice, text, template_);
      for (const auto& line : measure::control_lines(text)) ngspice.command(line);

      Waveforms waveforms;
      waveforms.time = ngspice.real_vector("time");
      for (const auto& point : points) {
        std::string node = measure::lower(point.net);
        if (!waveforms.voltage.count(node)) waveforms.voltage[node] = ngspice.real_vector(node);
      }
      ngspice.command("destroy all");

      if (settled(waveforms, points, corner.voltage, settle_fraction)) {
        spice::write_atomic(deck_path, text);
        return measure_points(waveforms, points, corner.voltage, thresholds_);
      }
      if (attempt == window_attempts)
        throw PathsError("the chain has not settled within " + number(settle_fraction) + " of the supply " +
                         number(stop) + " s into the transient");
      window *= 2;
    }
  }

 private:
  const PathCase& path_;
  std::string template_;
  std::string template_text_;
  measure::Thresholds thresholds_;
  measure::Simulator& simulator_;
  DesignCircuit circuit_;
  std::string input_rail_;
  const cell::Cell* input_cell_ = nullptr;
};

double header_number(const liberty::Group& library, const std::string& name, const std::string& path) {
  auto value = library.simple(name);
  if (!value) throw PathsError(path + " has no " + name);
  return liberty::number(*value, path + " " + name);
}

bool same_thresholds(const measure::Thresholds& a, const measure::Thresholds& b) {
  for (bool rise : {true, false})
    if (a.input(rise) != b.input(rise) || a.output(rise) != b.output(rise) || a.lower(rise) != b.lower(rise) ||
        a.upper(rise) != b.upper(rise))
      return false;
  return a.derate == b.derate;
}

std::string picoseconds(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.1f", seconds * 1e12);
  return text;
}

std::string run_line(const PathRun& run) {
  std::string line = run.path + " " + run.corner + " " + edge_name(run.input_rise) + ": ";
  if (!run.failure.empty()) return line + "FAILED " + run.failure;
  const auto& end = run.points.back();
  return line + "OpenSTA " + picoseconds(end.sta_arrival) + " ps, ngspice " + picoseconds(end.spice_arrival) +
         " ps, error " + percent(signed_error(end.sta_arrival, end.spice_arrival)) + ", " +
         (run.pass() ? "pass" : "miss");
}

// the largest error at a cell's output or the chain's end, signed, with where it stood
struct StageWorst {
  double error = 0;
  std::string where;
};

StageWorst worst_stage(const std::vector<PathRun>& runs) {
  StageWorst worst;
  for (const auto& run : runs) {
    if (!run.failure.empty()) continue;
    for (const auto& point : run.points) {
      if (!point.driven) continue;
      double error = signed_error(point.sta_arrival, point.spice_arrival);
      if (worst.where.empty() || !(std::fabs(error) <= std::fabs(worst.error))) {
        worst.error = error;
        worst.where = run.path + " " + run.corner + " " + edge_name(run.input_rise) + " at " + point.pin;
      }
    }
  }
  return worst;
}

}

StaRun run_sta(const std::string& folder, const std::vector<std::pair<std::string, std::string>>& environment,
               const std::string& script) {
  StaRun run;
  run.log = folder + "/sta.log";
  run.command = "cd " + quote(fs::absolute(folder).string()) + " &&";
  for (const auto& [name, value] : environment) run.command += " " + name + "=" + quote(value);
  run.command += " sta -no_init -no_splash -exit " + quote(script) + " 2>&1 < /dev/null";
  FILE* pipe = popen(run.command.c_str(), "r");
  if (!pipe) {
    run.status = -1;
    return run;
  }
  char buffer[4096];
  size_t count;
  while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0) run.text.append(buffer, count);
  run.status = pclose(pipe);
  spice::write_atomic(run.log, run.text);
  return run;
}

std::string sta_run_failure(const StaRun& run, const std::string& failure, double time_unit, const Library& library) {
  if (run.status != 0)
    return failure + (failure.empty() ? "" : ", and ") + "sta " + status_text(run.status) + ", see " + run.log;
  if (failure.empty() && std::fabs(time_unit / library.time_unit - 1) > unit_tolerance)
    return run.log + ": OpenSTA's time unit " + number(time_unit) + " s is not the library's " +
           number(library.time_unit) + " s";
  return failure;
}

Library read_library(const std::string& path, const cell::Corner& expected, const measure::Thresholds& thresholds,
                     const std::string& kind) {
  Library library;
  library.path = path;
  library.corner = expected;
  if (!fs::is_regular_file(path)) {
    library.failure = "missing " + kind + " " + path;
    return library;
  }
  try {
    liberty::Group group = liberty::read_file(path);
    double temperature = header_number(group, "nom_temperature", path);
    double voltage = header_number(group, "nom_voltage", path);
    if (std::fabs(temperature - expected.temperature) > 1e-9 || std::fabs(voltage - expected.voltage) > 1e-9)
      throw PathsError(path + " gives nom_temperature " + number(temperature) + " and nom_voltage " +
                       number(voltage) + " where corner " + expected.name + " is at " +
                       number(expected.temperature) + " C and " + number(expected.voltage) + " V");
    if (!same_thresholds(measure::thresholds(group), thresholds))
      throw PathsError(path + " gives other delay or slew thresholds than the kit's reference library");
    auto time_unit = group.simple("time_unit");
    if (!time_unit) throw PathsError(path + " has no time_unit");
    library.time_unit = liberty::unit_scale(*time_unit, 's');
    library.capacitance_unit = liberty::capacitance_unit(group);
    library.cells = library_cells(group).cells;
  } catch (const std::exception& error) {
    library.failure = std::string("cannot use ") + path + ": " + error.what();
  }
  return library;
}

std::vector<Library> ladder_libraries(const cell::Settings& settings, const cell::Kit& kit, const std::string& folder,
                                      const std::vector<std::string>& corners, const measure::Thresholds& thresholds,
                                      const std::string& kind) {
  std::vector<Library> libraries;
  for (double vdd : measure::ladder_voltages(settings, kit)) {
    cell::Corner corner{cell::corner_name(settings.process, settings.temperature, vdd), settings.temperature, vdd};
    if (!corners.empty() && !contains(corners, corner.name)) continue;
    libraries.push_back(
        read_library(folder + "/" + settings.library + "__" + corner.name + ".lib", corner, thresholds, kind));
  }
  for (const auto& name : corners) {
    bool found = false;
    for (const auto& library : libraries) found = found || library.corner.name == name;
    if (!found) throw PathsError("no corner " + name + " in " + settings.path);
  }
  return libraries;
}

std::string percent(double fraction) {
  if (!std::isfinite(fraction)) return "none";
  char text[32];
  std::snprintf(text, sizeof text, "%+.1f%%", fraction * 100);
  return text;
}

double signed_error(double sta, double spice) { return spice != 0 ? (sta - spice) / std::fabs(spice) : infinite; }

std::string report_text(const std::vector<PathRun>& runs, const std::vector<PathCase>& cases,
                        const std::vector<std::string>& refused, const PathsOptions& options,
                        const std::string& runs_folder) {
  std::ostringstream out;
  out << "# Timed paths\n\nWritten by `" << options.provenance << "`. OpenSTA times each chain of `" << options.cases
      << "` on the candidate Liberty file of each corner before release, and ngspice simulates the same chain of "
         "extracted netlists with the same input transition and load. A point's arrival is taken from the input's crossing, and its "
         "error is OpenSTA's arrival less ngspice's over ngspice's. A run passes when the error at the chain's end is "
         "within "
      << number(path_bound * 100) << "%. OpenSTA's output and the deck of each run are kept in `" << runs_folder
      << "/PATH/CORNER`.\n\n";
  out << "| path | corner | input | OpenSTA (ps) | ngspice (ps) | error | verdict |\n|---|---|---|---|---|---|---|\n";
  for (const auto& run : runs) {
    bool timed = run.failure.empty();
    out << "| " << run.path << " | " << run.corner << " | " << edge_name(run.input_rise) << " | "
        << (timed ? picoseconds(run.points.back().sta_arrival) : "none") << " | "
        << (timed ? picoseconds(run.points.back().spice_arrival) : "none") << " | "
        << (timed ? percent(signed_error(run.points.back().sta_arrival, run.points.back().spice_arrival)) : "none")
        << " | " << (run.pass() ? "pass" : timed ? "miss" : "failed") << " |\n";
  }
  if (!refused.empty()) {
    out << "\n";
    for (const auto& row : refused) out << "- refused: " << row << "\n";
  }

  for (size_t i = 0; i < runs.size();) {
    const PathRun& first = runs[i];
    size_t end = i;
    while (end < runs.size() && runs[end].path == first.path && runs[end].corner == first.corner) ++end;
    const PathCase* path = nullptr;
    for (const auto& entry : cases)
      if (entry.name == first.path) path = &entry;
    out << "\n## " << first.path << " at " << first.corner << "\n\n";
    if (path)
      out << "Netlist `" << path->netlist << "`, input transition " << number(path->transition * 1e12)
          << " ps, load " << number(path->load * 1e15) << " fF.\n";
    bool table = false;
    for (size_t k = i; k < end; ++k) {
      if (!runs[k].failure.empty()) continue;
      if (!table) {
        out << "\n| input | pin | edge | OpenSTA (ps) | ngspice (ps) | error | OpenSTA slew (ps) | ngspice slew (ps) "
               "|\n|---|---|---|---|---|---|---|---|\n";
        table = true;
      }
      for (const auto& point : runs[k].points)
        out << "| " << edge_name(runs[k].input_rise) << " | " << point.pin << " | " << edge_name(point.rise) << " | "
            << picoseconds(point.sta_arrival) << " | " << picoseconds(point.spice_arrival) << " | "
            << (point.spice_arrival > 0 ? percent(signed_error(point.sta_arrival, point.spice_arrival)) : "none")
            << " | " << picoseconds(point.sta_slew) << " | " << picoseconds(point.spice_slew) << " |\n";
    }
    out << "\n";
    for (size_t k = i; k < end; ++k) {
      const PathRun& run = runs[k];
      if (!run.failure.empty()) {
        out << "- " << edge_name(run.input_rise) << " at the input: failed, " << run.failure << "\n";
        continue;
      }
      out << "- " << edge_name(run.input_rise) << " at the input: chain-end error "
          << percent(signed_error(run.points.back().sta_arrival, run.points.back().spice_arrival))
          << " against the bound of " << number(path_bound * 100) << "%, " << (run.pass() ? "pass" : "miss")
          << "\n";
    }
    i = end;
  }
  return out.str();
}

std::vector<CaseEntry> read_cases(const std::string& path, const std::string& array, const CaseKeys& keys) {
  toml::table table;
  try {
    table = toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    throw PathsError(path + ": " + std::string(error.description()));
  }
  for (const auto& [key, value] : table)
    if (key.str() != array) throw PathsError(path + ": unknown key '" + std::string(key.str()) + "'");
  const toml::array* entries = table[array].as_array();
  if (!entries || entries->empty()) throw PathsError(path + ": no [[" + array + "]] table");

  std::string folder = fs::path(path).parent_path().string();
  std::set<std::string> known = {"name", "netlist"};
  for (const auto* list : {&keys.strings, &keys.numbers, &keys.tables}) known.insert(list->begin(), list->end());
  std::vector<CaseEntry> cases;
  for (size_t i = 0; i < entries->size(); ++i) {
    const toml::table* entry = (*entries)[i].as_table();
    std::string where = path + ": " + array + " " + std::to_string(i + 1);
    if (!entry) throw PathsError(where + " is not a table");
    for (const auto& [key, value] : *entry)
      if (!known.count(std::string(key.str()))) throw PathsError(where + ": unknown key '" + std::string(key.str()) + "'");
    auto text = [&](const std::string& key) {
      auto value = (*entry)[key].value<std::string>();
      if (!value || value->empty()) throw PathsError(where + ": '" + key + "' must be a non-empty string");
      return *value;
    };
    auto positive = [&](const toml::node* node, const std::string& key) {
      auto value = node ? node->value<double>() : std::nullopt;
      if (!value || !std::isfinite(*value) || *value <= 0) throw PathsError(where + ": '" + key + "' must be a positive number");
      return *value;
    };
    CaseEntry entry_case;
    entry_case.name = text("name");
    entry_case.netlist = folder.empty() ? text("netlist") : folder + "/" + text("netlist");
    for (const auto& key : keys.strings) entry_case.strings[key] = text(key);
    for (const auto& key : keys.numbers) entry_case.numbers[key] = positive(entry->get(key), key);
    for (const auto& key : keys.tables) {
      const toml::table* values = (*entry)[key].as_table();
      if (!values || values->empty()) throw PathsError(where + ": '" + key + "' must be a table of positive numbers");
      for (const auto& [name, value] : *values)
        entry_case.tables[key][std::string(name.str())] = positive(&value, key + "." + std::string(name.str()));
    }
    // a name is the item of the check's pending key
    for (char c : entry_case.name)
      if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
        throw PathsError(where + ": the name " + entry_case.name + " holds other than letters, digits and underscores");
    for (const auto& earlier : cases)
      if (earlier.name == entry_case.name) throw PathsError(where + ": the name " + entry_case.name + " is taken");
    cases.push_back(entry_case);
  }
  return cases;
}

std::vector<PathCase> read_path_cases(const std::string& path) {
  std::vector<PathCase> cases;
  for (const auto& entry : read_cases(path, "path", {{"input", "output"}, {"transition_ps", "load_ff"}, {}}))
    cases.push_back({entry.name, entry.netlist, entry.strings.at("input"), entry.strings.at("output"),
                     entry.numbers.at("transition_ps") * 1e-12, entry.numbers.at("load_ff") * 1e-15});
  return cases;
}

const Connection* Instance::connection(const std::string& pin) const {
  for (const auto& entry : connections)
    if (entry.pin == pin) return &entry;
  return nullptr;
}

Netlist parse_verilog(const std::string& text, const std::string& source) {
  TokenReader reader(tokens_of(text, source), source);
  Netlist netlist;

  // header
  reader.expect("module");
  netlist.module = reader.name("a module name");
  std::vector<std::string> header;
  reader.expect("(");
  if (reader.peek() != ")") {
    header.push_back(reader.name("a port name"));
    while (reader.peek() == ",") {
      reader.expect(",");
      header.push_back(reader.name("a port name"));
    }
  }
  reader.expect(")");
  reader.expect(";");

  // declarations and instances
  std::set<std::string> declared;
  std::set<std::string> instance_names;
  while (reader.peek() != "endmodule") {
    if (reader.done()) reader.fail("'endmodule' expected");
    const std::string& word = reader.peek();
    if (word == "input" || word == "output" || word == "wire") {
      std::string kind = word;
      reader.expect(kind);
      auto& list = kind == "input" ? netlist.inputs : kind == "output" ? netlist.outputs : netlist.wires;
      do {
        if (reader.peek() == ",") reader.expect(",");
        int line = reader.line();
        std::string net = reader.name("a net name");
        if (!declared.insert(net).second)
          throw PathsError(source + ":" + std::to_string(line) + ": " + net + " is declared twice");
        list.push_back(net);
      } while (reader.peek() == ",");
      reader.expect(";");
      continue;
    }
    Instance instance;
    instance.line = reader.line();
    instance.cell = reader.name("a cell name");
    instance.name = reader.name("an instance name");
    if (!instance_names.insert(instance.name).second)
      throw PathsError(source + ":" + std::to_string(instance.line) + ": instance " + instance.name + " is named twice");
    reader.expect("(");
    do {
      if (reader.peek() == ",") reader.expect(",");
      reader.expect(".");
      Connection connection;
      int line = reader.line();
      connection.pin = reader.name("a pin name");
      reader.expect("(");
      std::string value = reader.value("a net or 1'b0 or 1'b1");
      reader.expect(")");
      if (value == "1'b0" || value == "1'b1") connection.tie = value == "1'b1";
      else connection.net = value;
      if (instance.connection(connection.pin))
        throw PathsError(source + ":" + std::to_string(line) + ": " + instance.name + " connects " + connection.pin +
                         " twice");
      instance.connections.push_back(connection);
    } while (reader.peek() == ",");
    reader.expect(")");
    reader.expect(";");
    netlist.instances.push_back(instance);
  }
  reader.expect("endmodule");
  if (!reader.done()) reader.fail("the end of the file expected after endmodule");

  // every port declared, and every net used
  for (const auto& port : header)
    if (!contains(netlist.inputs, port) && !contains(netlist.outputs, port))
      throw PathsError(source + ": port " + port + " of module " + netlist.module + " is declared neither input nor output");
  for (const auto* list : {&netlist.inputs, &netlist.outputs})
    for (const auto& net : *list)
      if (!contains(header, net)) throw PathsError(source + ": " + net + " is declared a port but is not in the module's list");
  for (const auto& instance : netlist.instances)
    for (const auto& connection : instance.connections)
      if (!connection.tie && !declared.count(connection.net))
        throw PathsError(source + ":" + std::to_string(instance.line) + ": net " + connection.net + " of " +
                         instance.name + " is not declared");
  if (netlist.instances.empty()) throw PathsError(source + ": module " + netlist.module + " holds no instance");
  return netlist;
}

std::vector<std::string> missing_cells(const Netlist& netlist, const std::set<std::string>& library_cells,
                                       const std::string& library_path) {
  std::vector<std::string> failures;
  std::set<std::string> named;
  for (const auto& instance : netlist.instances)
    if (!library_cells.count(instance.cell) && named.insert(instance.cell).second)
      failures.push_back("instance " + instance.name + " is a " + instance.cell + ", which is not a cell of " +
                         library_path);
  return failures;
}

void check_pins(const Netlist& netlist, const std::map<std::string, cell::Cell>& cells) {
  for (const auto& instance : netlist.instances) {
    auto found = cells.find(instance.cell);
    if (found == cells.end()) throw PathsError("no description of cell " + instance.cell);
    const cell::Cell& cell = found->second;
    for (const auto& connection : instance.connections)
      if (!cell.pin(connection.pin))
        throw PathsError(instance.name + " connects " + connection.pin + ", which is no pin of " + cell.name);
    for (const auto& pin : cell.pins) {
      const Connection* connection = instance.connection(pin.name);
      if (!connection) throw PathsError(instance.name + " leaves pin " + pin.name + " of " + cell.name + " unconnected");
      if (pin.direction != "input" && connection->tie)
        throw PathsError(instance.name + " ties its output " + pin.name + " to a constant");
    }
  }
}

std::vector<Stage> trace_chain(const Netlist& netlist, const std::string& input, const std::string& output,
                               const std::map<std::string, cell::Cell>& cells) {
  if (!contains(netlist.inputs, input))
    throw PathsError(input + " is not an input port of module " + netlist.module);
  if (!contains(netlist.outputs, output))
    throw PathsError(output + " is not an output port of module " + netlist.module);

  check_pins(netlist, cells);

  std::vector<Stage> stages;
  std::set<std::string> passed;
  std::string net = input;
  while (net != output) {
    std::vector<std::pair<const Instance*, std::string>> loads;
    for (const auto& instance : netlist.instances)
      for (const auto& connection : instance.connections)
        if (!connection.tie && connection.net == net &&
            cells.at(instance.cell).pin(connection.pin)->direction == "input")
          loads.emplace_back(&instance, connection.pin);
    if (loads.size() != 1)
      throw PathsError("net " + net + " feeds " + std::to_string(loads.size()) +
                       " cell inputs, where each net of a chain feeds one");
    const Instance& instance = *loads.front().first;
    const cell::Cell& cell = cells.at(instance.cell);
    if (!passed.insert(instance.name).second) throw PathsError("the chain passes " + instance.name + " twice");

    Stage stage;
    stage.instance = instance.name;
    stage.cell = instance.cell;
    stage.input_pin = loads.front().second;
    stage.input_net = net;

    // side inputs
    cell::State state;
    for (const auto& name : cell.inputs()) {
      if (name == stage.input_pin) continue;
      const Connection* side = instance.connection(name);
      if (!side->tie)
        throw PathsError(instance.name + " has its side input " + name + " on net " + side->net +
                         ", where a chain's side inputs are tied");
      state.inputs.emplace_back(name, *side->tie);
    }
    std::vector<std::string> outputs = cell.outputs();
    if (outputs.size() != 1) throw PathsError(instance.name + " is a " + cell.name + ", which has more than one output");
    stage.output_pin = outputs.front();
    stage.output_net = instance.connection(stage.output_pin)->net;

    // the stage's sense under its ties
    cell::State low = state, high = state;
    low.inputs.emplace_back(stage.input_pin, false);
    high.inputs.emplace_back(stage.input_pin, true);
    const cell::Pin& pin = *cell.pin(stage.output_pin);
    auto at_low = cell.expected(pin, low), at_high = cell.expected(pin, high);
    if (!at_low || !at_high) throw PathsError(instance.name + " holds its output " + pin.name + " off under its ties");
    if (*at_low == *at_high)
      throw PathsError(instance.name + " does not pass " + stage.input_pin + " to " + pin.name + " under its ties");
    stage.inverting = *at_low;
    stages.push_back(stage);
    net = stage.output_net;
  }
  if (stages.empty()) throw PathsError("no stage lies between " + input + " and " + output);
  for (const auto& instance : netlist.instances)
    if (!passed.count(instance.name)) throw PathsError("instance " + instance.name + " is off the chain");
  return stages;
}

std::vector<Point> chain_points(const std::vector<Stage>& stages, const std::string& input, const std::string& output,
                                bool input_rise) {
  std::vector<Point> points;
  bool rise = input_rise;
  points.push_back({input, input, rise, false});
  for (const auto& stage : stages) {
    points.push_back({stage.instance + "/" + stage.input_pin, stage.input_net, rise, false});
    rise = stage.inverting ? !rise : rise;
    points.push_back({stage.instance + "/" + stage.output_pin, stage.output_net, rise, true});
  }
  points.push_back({output, output, rise, true});
  return points;
}

TimedPaths parse_sta_output(const std::string& text, const std::string& source) {
  const std::regex unit_line(R"(time_unit (\S+))");
  const std::regex path_line(R"(path (rise|fall))");
  const std::regex point_line(R"(point (\S+) (rise|fall) (\S+) (\S+))");

  TimedPaths paths;
  bool unit = false, rise = false, fall = false;
  std::vector<TimedPoint>* current = nullptr;
  int number = 0;
  for (const auto& line : lines_of(text)) {
    ++number;
    std::string where = source + ":" + std::to_string(number) + ": ";
    std::smatch match;
    try {
      if (std::regex_match(line, match, unit_line) && !unit && !current) {
        paths.time_unit = liberty::number(match[1], "the time unit");
        if (!(paths.time_unit > 0)) throw PathsError(where + "a time unit that is not positive");
        unit = true;
      } else if (std::regex_match(line, match, path_line) && unit) {
        bool is_rise = match[1] == "rise";
        bool& seen = is_rise ? rise : fall;
        if (seen) throw PathsError(where + "a second path from a " + std::string(match[1]));
        seen = true;
        current = is_rise ? &paths.rise : &paths.fall;
      } else if (std::regex_match(line, match, point_line) && current) {
        TimedPoint point;
        point.pin = match[1];
        point.rise = match[2] == "rise";
        point.arrival = liberty::number(match[3], "an arrival") * paths.time_unit;
        point.slew = liberty::number(match[4], "a slew") * paths.time_unit;
        current->push_back(point);
      } else {
        throw PathsError(where + "unparsed line: " + line);
      }
    } catch (const liberty::ParseError& error) {
      throw PathsError(where + error.what() + " in: " + line);
    }
  }
  if (!unit) throw PathsError(source + ": no time_unit line");
  if (paths.rise.size() < 2) throw PathsError(source + ": no whole path from a rise at the input");
  if (paths.fall.size() < 2) throw PathsError(source + ": no whole path from a fall at the input");
  return paths;
}

std::string point_mismatch(const std::vector<Point>& expected, const std::vector<TimedPoint>& timed) {
  for (size_t i = 0; i < std::max(expected.size(), timed.size()); ++i) {
    if (i >= timed.size())
      return "OpenSTA's path ends before point " + expected[i].pin + " " + edge_name(expected[i].rise);
    if (i >= expected.size()) return "OpenSTA's path goes on past the chain's end to " + timed[i].pin;
    if (timed[i].pin != expected[i].pin || timed[i].rise != expected[i].rise)
      return "OpenSTA's point " + std::to_string(i + 1) + " is " + timed[i].pin + " " + edge_name(timed[i].rise) +
             " where the chain has " + expected[i].pin + " " + edge_name(expected[i].rise);
  }
  return "";
}

double ramp_duration(double transition, const measure::Thresholds& thresholds, bool rise) {
  return transition * thresholds.derate / (thresholds.upper(rise) - thresholds.lower(rise));
}

std::vector<SimulatedPoint> measure_points(const Waveforms& waveforms, const std::vector<Point>& points, double vdd,
                                           const measure::Thresholds& thresholds) {
  if (points.empty()) throw PathsError("a path without points");
  auto wave = [&](const Point& point) -> const std::vector<double>& {
    auto found = waveforms.voltage.find(measure::lower(point.net));
    if (found == waveforms.voltage.end()) throw PathsError("no waveform of node " + point.net);
    if (found->second.size() != waveforms.time.size())
      throw PathsError("the waveform of node " + point.net + " does not match the time vector");
    return found->second;
  };
  const auto& time = waveforms.time;
  const Point& input = points.front();
  auto input_at = measure::first_crossing(time, wave(input), thresholds.input(input.rise) * vdd, input.rise);
  if (!input_at) throw PathsError("the input " + input.net + " never crosses its threshold");

  std::vector<SimulatedPoint> simulated;
  for (const auto& point : points) {
    const auto& value = wave(point);
    double fraction = point.driven ? thresholds.output(point.rise) : thresholds.input(point.rise);
    auto at = measure::last_crossing(time, value, fraction * vdd, point.rise);
    auto lower = measure::last_crossing(time, value, thresholds.lower(point.rise) * vdd, point.rise);
    auto upper = measure::last_crossing(time, value, thresholds.upper(point.rise) * vdd, point.rise);
    if (!at || !lower || !upper)
      throw PathsError("node " + point.net + " of " + point.pin + " never " + (point.rise ? "rises" : "falls") +
                       " through its thresholds");
    simulated.push_back({*at - *input_at, std::fabs(*upper - *lower) / thresholds.derate});
  }
  return simulated;
}

bool settled(const Waveforms& waveforms, const std::vector<Point>& points, double vdd, double fraction) {
  for (const auto& point : points) {
    auto found = waveforms.voltage.find(measure::lower(point.net));
    if (found == waveforms.voltage.end() || found->second.empty()) return false;
    double last = found->second.back();
    if (point.rise ? last < (1 - fraction) * vdd : last > fraction * vdd) return false;
  }
  return true;
}

std::string instance_line(const Instance& instance, const cell::Cell& cell) {
  for (const auto& connection : instance.connections)
    if (!contains(cell.ports, connection.pin))
      throw PathsError(instance.name + " connects " + connection.pin + ", which is no port of " + cell.name);
  std::string line = "X" + instance.name;
  for (const auto& port : cell.ports) {
    if (cell.pg_pin(port)) {
      line += " " + port;
      continue;
    }
    const cell::Pin* pin = cell.pin(port);
    if (!pin) throw PathsError(cell.name + ": port " + port + " is neither a pin nor a pg_pin");
    const Connection* connection = instance.connection(port);
    if (!connection) throw PathsError(instance.name + " leaves pin " + port + " of " + cell.name + " unconnected");
    if (!connection->tie) {
      line += " " + connection->net;
      continue;
    }
    const std::string& rail = *connection->tie ? pin->related_power_pin : pin->related_ground_pin;
    if (!cell.pg_pin(rail))
      throw PathsError(instance.name + " ties " + port + ", whose related pg_pin '" + rail + "' is no pg_pin of " +
                       cell.name);
    line += " " + rail;
  }
  return line + " " + cell.name;
}

std::map<std::string, cell::Cell> extracted_cells(const Netlist& netlist, const cell::Kit& kit,
                                                  const std::string& folder) {
  std::map<std::string, cell::Cell> cells;
  for (const auto& instance : netlist.instances) {
    if (cells.count(instance.cell)) continue;
    std::string file = folder + "/" + instance.cell + ".spice";
    if (!fs::is_regular_file(file)) throw PathsError("missing extracted netlist " + file);
    cells.emplace(instance.cell, cell::describe(kit, instance.cell, cell::subckt_ports(file, instance.cell)));
  }
  return cells;
}

DesignCircuit design_circuit(const Netlist& netlist, const std::map<std::string, cell::Cell>& cells,
                             const std::string& folder, const std::string& models, const std::string& section,
                             const std::string& source) {
  DesignCircuit circuit;
  circuit.models = models;
  circuit.section = section;
  for (const auto& [name, described] : cells) {
    auto text = measure::circuit_text(described, folder + "/" + name + ".spice", models, section);
    circuit.netlists += (circuit.netlists.empty() ? "" : "\n") + text.netlist;
    circuit.model_hashes = text.model_hashes;
    for (const auto& pg : described.pg_pins) {
      bool power = described.pg_voltage(pg.name, cell::Mode::powered, 1.0) > 0;
      auto [found, added] = circuit.rails.emplace(pg.name, power);
      if (!added && found->second != power)
        throw PathsError(source + ": pg_pin " + pg.name + " is a supply in one cell and a ground in another");
    }
  }
  for (const auto& instance : netlist.instances) {
    auto found = cells.find(instance.cell);
    if (found == cells.end()) throw PathsError(source + ": no description of cell " + instance.cell);
    circuit.instances += (circuit.instances.empty() ? "" : "\n") + instance_line(instance, found->second);
  }

  // ngspice folds case and takes 0 and gnd for ground, so no two nodes may meet there
  std::map<std::string, std::string> nodes;
  auto claim = [&](const std::string& node) {
    std::string folded = measure::lower(node);
    if (folded == "0" || folded == "gnd" || folded == "time")
      throw PathsError(source + ": net " + node + " has a name that ngspice keeps for itself");
    auto [found, added] = nodes.emplace(folded, node);
    if (!added && found->second != node)
      throw PathsError(source + ": nodes " + found->second + " and " + node + " are one node to ngspice");
  };
  for (const auto& [rail, power] : circuit.rails) claim(rail);
  for (const auto* list : {&netlist.inputs, &netlist.outputs, &netlist.wires})
    for (const auto& net : *list) claim(net);
  return circuit;
}

std::string DesignCircuit::sources(double vdd, std::vector<std::pair<std::string, double>>& parameters) const {
  std::string lines;
  for (const auto& [rail, power] : rails) {
    parameters.emplace_back("level_" + measure::lower(rail), power ? vdd : 0.0);
    lines += measure::source_name(rail) + " " + rail + " 0 dc {level_" + measure::lower(rail) + "}\n";
  }
  return lines;
}

std::map<std::string, std::string> DesignCircuit::fields() const {
  return {{"models", models},
          {"section", section},
          {"model_hashes", model_hashes},
          {"netlists", netlists},
          {"instances", instances}};
}

double PathRun::error() const {
  if (!failure.empty() || points.empty()) return infinite;
  return relative_error(points.back().sta_arrival, points.back().spice_arrival);
}

bool PathRun::pass() const { return failure.empty() && within_bound(error()); }

double relative_error(double sta, double spice) {
  if (!(spice != 0)) return infinite;
  return std::fabs(sta - spice) / std::fabs(spice);
}

bool within_bound(double error) { return error <= path_bound; }

const PathRun& worse(const PathRun& a, const PathRun& b) {
  auto severity = [](const PathRun& run) {
    double error = run.error();
    return std::isnan(error) ? infinite : error;
  };
  return severity(b) > severity(a) ? b : a;
}

std::string paths_key(const std::string& path) { return accuracy_key("paths", path); }

std::vector<std::string> three_state_drivers(const std::vector<Stage>& stages,
                                             const std::map<std::string, cell::Cell>& cells) {
  std::vector<std::string> drivers;
  for (const auto& stage : stages) {
    auto found = cells.find(stage.cell);
    if (found == cells.end()) throw PathsError("no description of " + stage.cell);
    const cell::Pin* output = found->second.pin(stage.output_pin);
    if (output && output->three_state && !contains(drivers, stage.cell)) drivers.push_back(stage.cell);
  }
  return drivers;
}

bool excused_by_drivers(const PathRun& run, const std::vector<std::string>& drivers,
                        const std::function<bool(const std::string&)>& listed, const std::vector<std::string>& corners,
                        const std::string& signoff) {
  if (run.pass() || !run.failure.empty() || run.points.empty() || drivers.empty() || corners.empty()) return false;
  for (const auto& driver : drivers)
    for (const auto& corner : corners)
      if (!listed(cell::present_key(signoff, driver, corner))) return false;
  return true;
}

int run_paths(const cell::Settings& settings, const cell::Kit& kit, const PathsOptions& options) {
  std::string report = options.report.empty() ? settings.build + "/reports/timed_paths.md" : options.report;
  std::string runs_folder = options.runs.empty() ? settings.build + "/runs/paths" : options.runs;

  // an earlier report must not stand for a run that stops short of its own
  fs::remove(report);
  fs::remove(options.verdict.empty() ? settings.build + "/reports/paths.json" : options.verdict);

  auto rows = read_pending(options.pending);
  for (const auto& path : {options.script, options.deck})
    if (!fs::is_regular_file(path)) throw PathsError("missing file " + path);
  std::string script = fs::absolute(options.script).string();

  std::vector<PathCase> cases;
  for (const auto& entry : read_path_cases(options.cases))
    if (options.paths.empty() || contains(options.paths, entry.name)) cases.push_back(entry);
  for (const auto& name : options.paths) {
    bool found = false;
    for (const auto& entry : cases) found = found || entry.name == name;
    if (!found) throw PathsError(options.cases + " has no path " + name);
  }

  measure::Thresholds thresholds = measure::thresholds(kit.reference());
  auto libraries =
      ladder_libraries(settings, kit, settings.build + "/candidate", options.corners, thresholds, "candidate file");

  measure::Simulator simulator;
  std::vector<PathRun> runs;
  std::map<std::string, std::vector<std::string>> drivers;
  for (const auto& path : cases) {
    // the netlist, its cells and its chain, the same at every corner
    std::string path_failure;
    Netlist netlist;
    std::vector<Stage> stages;
    std::map<std::string, cell::Cell> cells;
    std::unique_ptr<PathBench> bench;
    try {
      if (!fs::is_regular_file(path.netlist)) throw PathsError("missing file " + path.netlist);
      netlist = parse_verilog(spice::read_text_file(path.netlist), path.netlist);
    } catch (const std::exception& error) {
      path_failure = error.what();
    }
    std::string chain_failure;
    if (path_failure.empty()) {
      try {
        std::string folder = settings.build + "/netlists";
        cells = extracted_cells(netlist, kit, folder);
        stages = trace_chain(netlist, path.input, path.output, cells);
        drivers[path.name] = three_state_drivers(stages, cells);
        bench = std::make_unique<PathBench>(
            path, stages, cells, design_circuit(netlist, cells, folder, kit.models(), settings.process, path.netlist),
            options.deck, thresholds, simulator);
      } catch (const std::exception& error) {
        chain_failure = path.netlist + ": " + error.what();
      }
    }

    for (const auto& library : libraries) {
      PathRun rise_run{path.name, library.corner.name, true, {}, ""};
      PathRun fall_run{path.name, library.corner.name, false, {}, ""};
      auto fail_both = [&](const std::string& failure) {
        rise_run.failure = fall_run.failure = failure;
        runs.push_back(rise_run);
        runs.push_back(fall_run);
      };
      if (!path_failure.empty()) {
        fail_both(path_failure);
        continue;
      }
      if (!library.failure.empty()) {
        fail_both(library.failure);
        continue;
      }
      auto missing = missing_cells(netlist, library.cells, library.path);
      if (!missing.empty()) {
        fail_both(path.netlist + ": " + missing.front());
        continue;
      }
      if (!chain_failure.empty()) {
        fail_both(chain_failure);
        continue;
      }

      // OpenSTA on the candidate library
      std::string folder = runs_folder + "/" + path.name + "/" + library.corner.name;
      fs::remove_all(folder);
      fs::create_directories(folder);
      StaRun sta = run_sta(folder,
                           {{"URRAIL_LIBERTY", fs::absolute(library.path).string()},
                            {"URRAIL_NETLIST", fs::absolute(path.netlist).string()},
                            {"URRAIL_TOP", netlist.module},
                            {"URRAIL_INPUT", path.input},
                            {"URRAIL_OUTPUT", path.output},
                            {"URRAIL_TRANSITION", number(path.transition / library.time_unit)},
                            {"URRAIL_LOAD", number(path.load / library.capacitance_unit)}},
                           script);
      TimedPaths timed;
      std::string sta_failure;
      try {
        timed = parse_sta_output(sta.text, sta.log);
      } catch (const PathsError& error) {
        sta_failure = error.what();
      }
      sta_failure = sta_run_failure(sta, sta_failure, timed.time_unit, library);
      if (!sta_failure.empty()) {
        fail_both("OpenSTA: " + sta_failure);
        continue;
      }

      // ngspice on the same chain
      for (PathRun* run : {&rise_run, &fall_run}) {
        auto points = chain_points(stages, path.input, path.output, run->input_rise);
        const auto& timed_points = run->input_rise ? timed.rise : timed.fall;
        std::string mismatch = point_mismatch(points, timed_points);
        if (!mismatch.empty()) {
          run->failure = "OpenSTA: " + mismatch + ", see " + sta.log;
          continue;
        }
        try {
          auto simulated = bench->run(library.corner, run->input_rise, points,
                                      folder + "/" + edge_name(run->input_rise) + ".sp");
          for (size_t i = 0; i < points.size(); ++i)
            run->points.push_back({points[i].pin, points[i].rise, points[i].driven, timed_points[i].arrival,
                                   timed_points[i].slew, simulated[i].arrival, simulated[i].slew});
        } catch (const std::exception& error) {
          run->failure = std::string("ngspice: ") + error.what();
        }
      }
      runs.push_back(rise_run);
      runs.push_back(fall_run);
    }
  }

  // the list may not excuse a path
  std::vector<std::string> refused;
  for (const auto& row : rows)
    if (covers_any_item(row.key, "paths"))
      refused.push_back(options.pending + ":" + std::to_string(row.line) + ": row " + row.key +
                        " covers an accuracy check, which never stands on the list");

  // a miss through a three-state driver that is left out of every released corner and listed there
  std::vector<std::string> released_corners;
  for (double vdd : measure::ladder_voltages(settings, kit))
    released_corners.push_back(cell::corner_name(settings.process, settings.temperature, vdd));
  auto listed_key = [&](const std::string& key) { return listed(rows, key); };
  auto drivers_of = [&](const std::string& path) {
    auto found = drivers.find(path);
    return found == drivers.end() ? std::vector<std::string>{} : found->second;
  };

  int misses = 0;
  nlohmann::json verdict = {{"provenance", options.provenance}, {"runs", nlohmann::json::array()}};
  // each file's groups without its comment, which names the command that wrote it and differs in a fault's copy
  for (const auto& library : libraries)
    verdict["candidates"][library.path] =
        fs::exists(library.path) ? spice::sha256_hex(liberty::print(liberty::read_file(library.path))) : "";
  for (const auto& run : runs) {
    std::cout << run_line(run) << "\n";
    bool excused = excused_by_drivers(run, drivers_of(run.path), listed_key, released_corners, settings.signoff);
    if (!run.pass() && !excused) ++misses;
    nlohmann::json entry = {{"path", run.path}, {"corner", run.corner}, {"input", edge_name(run.input_rise)},
                            {"pass", run.pass()}, {"failure", run.failure}, {"drivers", drivers_of(run.path)}};
    if (run.failure.empty() && !run.points.empty())
      entry["error"] = signed_error(run.points.back().sta_arrival, run.points.back().spice_arrival);
    verdict["runs"].push_back(entry);
  }
  for (const auto& run : runs)
    if (!run.pass())
      std::cout << (excused_by_drivers(run, drivers_of(run.path), listed_key, released_corners, settings.signoff)
                        ? "listed "
                        : "miss ")
                << paths_key(run.path) << " " << run.corner << " " << edge_name(run.input_rise) << ": "
                << (run.failure.empty() ? "chain-end error " + percent(signed_error(run.points.back().sta_arrival,
                                                                                     run.points.back().spice_arrival)) +
                                              " past the bound of " + number(path_bound * 100) + "%"
                                        : run.failure)
                << "\n";
  for (const auto& line : refused) std::cout << line << "\n";

  spice::write_atomic(report, report_text(runs, cases, refused, options, runs_folder));
  spice::write_atomic(options.verdict.empty() ? settings.build + "/reports/paths.json" : options.verdict,
                      verdict.dump(1) + "\n");

  std::string summary = "paths: " + std::to_string(misses) + " of " + std::to_string(runs.size()) + " runs miss";
  if (!runs.empty()) {
    const PathRun* worst = &runs.front();
    for (const auto& run : runs) worst = &worse(*worst, run);
    if (worst->failure.empty()) {
      summary += ", worst chain-end error " +
                 percent(signed_error(worst->points.back().sta_arrival, worst->points.back().spice_arrival)) + " (" +
                 worst->path + " " + worst->corner + " " + edge_name(worst->input_rise) + ")";
      StageWorst stage = worst_stage(runs);
      if (!stage.where.empty()) summary += ", worst stage error " + percent(stage.error) + " (" + stage.where + ")";
    }
  }
  std::cout << summary << ", " << refused.size() << " pending rows refused\n";
  return misses == 0 && refused.empty() && !runs.empty() ? 0 : 1;
}

}
