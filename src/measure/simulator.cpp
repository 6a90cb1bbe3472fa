#include "measure/simulator.hpp"

#include "liberty/liberty.hpp"
#include "spice/deck.hpp"
#include "spice/models.hpp"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <sstream>

namespace urrail::measure {

namespace {

std::string number(double value) { return liberty::format_number(value); }

}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string source_name(const std::string& pin) { return "V_" + pin; }

std::string level_failure(const cell::Cell& cell, const cell::State& state, cell::Mode mode, double vdd,
                          const std::map<std::string, double>& voltage, double output_fraction) {
  for (const auto& name : cell.outputs()) {
    const cell::Pin* pin = cell.pin(name);
    auto expected = cell.expected(*pin, state);
    if (!expected) continue;
    auto found = voltage.find(name);
    if (found == voltage.end()) return "output " + name + " not read";
    double rail = cell.pg_voltage(pin->related_power_pin, mode, vdd);
    double margin = output_fraction * rail;
    bool right = *expected ? found->second >= rail - margin : found->second <= margin;
    if (!right || rail <= 0.0)
      return "output " + name + " at " + number(found->second) + " V where " + (*expected ? "1" : "0") +
             " is expected on a " + number(rail) + " V rail";
  }
  return "";
}

Simulator::Simulator() = default;
Simulator::~Simulator() = default;

std::string topology(const std::string& deck) {
  std::string out;
  std::istringstream text(deck);
  for (std::string line; std::getline(text, line);) {
    if (lower(line).rfind(".control", 0) == 0) break;
    if (line.empty() || line[0] == '*' || line[0] == '+' || line[0] == '.') continue;
    std::istringstream words(line);
    std::vector<std::string> kept;
    for (std::string word; words >> word;) kept.push_back(word);
    size_t count = std::toupper(static_cast<unsigned char>(line[0])) == 'X' ? kept.size() : std::min<size_t>(3, kept.size());
    for (size_t i = 0; i < count; ++i) out += kept[i] + (i + 1 < count ? " " : "\n");
  }
  return out;
}

spice::Session& Simulator::circuit(const std::string& name, const std::string& deck) {
  if (session_ && loaded_ == name) {
    // a value may change by alter or reset, an element or a connection never
    if (topology(deck) != topology_)
      throw spice::SpiceError("a deck whose elements differ from those of the loaded circuit " + name);
    return *session_;
  }
  clocked_.clear();
  if (!session_) session_ = std::make_unique<spice::Session>();
  std::vector<std::string> lines;
  std::istringstream text(deck);
  std::string line;
  while (std::getline(text, line)) {
    if (lower(line).rfind(".control", 0) == 0) break;
    lines.push_back(line);
  }
  lines.push_back(".end");
  session_->load(lines);
  loaded_ = name;
  topology_ = topology(deck);
  return *session_;
}

std::string Simulator::clock(const cell::Cell& cell, const cell::State& state, cell::Mode mode, double vdd,
                             const std::string& deck, const std::string& source, double output_fraction) {
  if (!session_ || loaded_.rfind(clocked_circuit, 0) != 0)
    throw spice::SpiceError("no clocked circuit is loaded for " + source);
  std::string key = clocking_key(deck);
  if (key == clocked_) return "";
  clocked_.clear();
  spice::Session& ngspice = *session_;

  // the deck's parameters, since the loaded circuit may hold another state's
  std::istringstream text(deck);
  for (std::string line; std::getline(text, line);) {
    if (line.rfind(".param ", 0) != 0) continue;
    std::istringstream words(line.substr(7));
    for (std::string word; words >> word;) {
      size_t equals = word.find('=');
      if (equals == std::string::npos) throw spice::SpiceError(source + ": a .param without a value: " + word);
      ngspice.command("alterparam " + word.substr(0, equals) + " = " + word.substr(equals + 1));
    }
  }
  ngspice.command("reset");
  replay_options(ngspice, deck, source);

  // a reset drops the options given since the load, so they are given again after each
  for (const auto& line : control_lines(deck)) {
    ngspice.command(line);
    if (line == "reset") {
      replay_options(ngspice, deck, source);
      break;
    }
    if (line.rfind("tran ", 0) != 0) continue;
    std::map<std::string, double> last;
    for (const auto& output : cell.outputs()) last[output] = ngspice.real_vector(lower(output)).back();
    std::string failure = level_failure(cell, state, mode, vdd, last, output_fraction);
    if (!failure.empty()) return "at the end of the clocking transient: " + failure;
  }
  clocked_ = key;
  return "";
}

std::string clocking_key(const std::string& deck) {
  size_t start = deck.find("\n.option ");
  size_t end = deck.find("\nreset\n", deck.find("\n.control\n"));
  if (start == std::string::npos || end == std::string::npos || end < start)
    throw spice::SpiceError("a clocked deck without its option line or its reset");
  return deck.substr(start, end - start);
}

std::map<std::string, std::string> clocked_deck_fields(const cell::Cell& cell, const CircuitText& circuit,
                                                       const std::string& models, const std::string& section,
                                                       const cell::State& state, const std::string& label,
                                                       cell::Mode mode, double temperature, double vdd,
                                                       const Attempt& attempt, const ClockTiming& timing,
                                                       const std::string& analysis) {
  cell::Clocking clocking = cell.clocking(state);
  auto levels = cell.sources(state, mode, vdd);
  std::string parameters;
  auto parameter = [&](const std::string& name, double volts) {
    parameters += (parameters.empty() ? "" : " ") + lower(name) + "=" + number(volts);
    return "{" + lower(name) + "}";
  };

  // each waveform starts at the state's levels, which the operating point before the transient takes
  std::string sources;
  for (const auto& pg : cell.pg_pins)
    sources += source_name(pg.name) + " " + pg.name + " 0 dc " + parameter("supply_" + pg.name, levels.at(pg.name)) + "\n";
  for (const auto& [input, level] : state.inputs) {
    double rail = cell.pg_voltage(cell.pin(input)->related_power_pin, mode, vdd);
    std::string final_level = parameter("final_" + input, levels.at(input));
    std::string wave = "pwl(0 " + final_level + " " + number(timing.load) + " " + final_level + " " +
                       number(timing.load + timing.edge) + " ";
    if (input == clocking.clock) {
      std::string high = parameter("high_" + input, rail);
      wave += "0 " + number(timing.rise) + " 0 " + number(timing.rise + timing.edge) + " " + high + " " +
              number(timing.fall) + " " + high + " " + number(timing.fall + timing.edge) + " " + final_level + ")";
    } else {
      std::string load = parameter("load_" + input, clocking.load.at(input) ? rail : 0.0);
      wave += load + " " + number(timing.move) + " " + load + " " + number(timing.move + timing.edge) + " " +
              final_level + ")";
    }
    sources += source_name(input) + " " + input + " 0 dc " + final_level + " " + wave + "\n";
  }
  sources.pop_back();

  if (circuit.nodes.empty()) throw cell::CellError(cell.name + ": a sequential cell without internal nodes to seed");
  std::string seeds, nodesets, seeding;
  for (size_t i = 0; i < circuit.nodes.size(); ++i) {
    std::string seed = "seed" + std::to_string(i + 1);
    std::string node = "xdut." + lower(circuit.nodes[i]);
    seeds += (i ? " " : "") + seed + "=0";
    nodesets += (i ? " " : "") + std::string("v(") + node + ")={" + seed + "}";
    seeding += "let node" + std::to_string(i + 1) + " = v(" + node + ")[last]\nalterparam " + seed + " = $&node" +
               std::to_string(i + 1) + "\n";
  }
  seeding.pop_back();
  std::string outputs_last;
  for (const auto& output : cell.outputs()) outputs_last += " v(" + lower(output) + ")[last]";

  auto fields = plain_deck_fields(cell, circuit, models, section, label, mode, temperature, vdd, attempt, sources,
                                  analysis);
  fields.insert({{"levels", parameters},
                 {"seeds", seeds},
                 {"nodesets", nodesets},
                 {"step", number(timing.step)},
                 {"stop", number(timing.move + timing.hold)},
                 {"outputs_last", outputs_last},
                 {"seeding", seeding}});
  return fields;
}

std::map<std::string, std::string> plain_deck_fields(const cell::Cell& cell, const CircuitText& circuit,
                                                     const std::string& models, const std::string& section,
                                                     const std::string& label, cell::Mode mode, double temperature,
                                                     double vdd, const Attempt& attempt, const std::string& sources,
                                                     const std::string& analysis) {
  return {{"cell", cell.name},
          {"mode", cell::mode_name(mode)},
          {"state", label},
          {"temperature", number(temperature)},
          {"vdd", number(vdd)},
          {"models", models},
          {"section", section},
          {"model_hashes", circuit.model_hashes},
          {"netlist", circuit.netlist},
          {"itl1", std::to_string(attempt.itl1)},
          {"gminsteps", std::to_string(attempt.gminsteps)},
          {"srcsteps", std::to_string(attempt.srcsteps)},
          {"ports", circuit.ports},
          {"sources", sources},
          {"analysis", analysis}};
}

std::string source_lines(const std::map<std::string, double>& sources) {
  std::string lines;
  for (const auto& [pin, volts] : sources) lines += source_name(pin) + " " + pin + " 0 dc " + number(volts) + "\n";
  if (!lines.empty()) lines.pop_back();
  return lines;
}

CircuitText circuit_text(const cell::Cell& cell, const std::string& netlist, const std::string& models,
                         const std::string& section) {
  CircuitText text;
  text.netlist = spice::read_text_file(netlist);
  while (!text.netlist.empty() && text.netlist.back() == '\n') text.netlist.pop_back();
  text.model_hashes = spice::model_hash_lines(spice::model_files(models, section));
  if (!text.model_hashes.empty() && text.model_hashes.back() == '\n') text.model_hashes.pop_back();
  for (const auto& port : cell.ports) text.ports += (text.ports.empty() ? "" : " ") + port;
  if (cell.sequential()) text.nodes = cell::internal_nodes(netlist, cell.name);
  return text;
}

void replay_options(spice::Session& session, const std::string& deck, const std::string& source) {
  size_t option_line = deck.find("\n.option ");
  if (option_line == std::string::npos) throw spice::SpiceError(source + " has no .option line");
  std::istringstream options(deck.substr(option_line + 9, deck.find('\n', option_line + 1) - option_line - 9));
  for (std::string option; options >> option;) session.command("option " + option);
}

void take_parameters(spice::Session& session, const std::string& deck, const std::string& source) {
  size_t found = deck.find("\n.param ");
  if (found == std::string::npos) throw spice::SpiceError(source + ": a deck without its .param line");
  std::istringstream words(deck.substr(found + 8, deck.find('\n', found + 1) - found - 8));
  for (std::string word; words >> word;) {
    size_t equals = word.find('=');
    if (equals == std::string::npos) throw spice::SpiceError(source + ": a .param without a value: " + word);
    session.command("alterparam " + word.substr(0, equals) + " = " + word.substr(equals + 1));
  }
  session.command("reset");
  replay_options(session, deck, source);
}

namespace {

// a value of a deck's element line as ngspice takes it from an alter command, every digit of the double kept
std::string exact(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.17g", value);
  return text;
}

// a plain number or a brace expression
double element_value(const std::string& word, const std::map<std::string, double>& parameters,
                     const std::string& where) {
  if (word.size() > 1 && word.front() == '{' && word.back() == '}')
    return spice::evaluate(word.substr(1, word.size() - 2), parameters);
  const char* start = word.c_str();
  char* end = nullptr;
  double value = std::strtod(start, &end);
  if (word.empty() || *end != '\0') throw spice::SpiceError(where + ": '" + word + "' is no number");
  return value;
}

// the words of a line, a brace expression one word whatever spaces it holds
std::vector<std::string> deck_words(const std::string& text, const std::string& where) {
  std::vector<std::string> words;
  std::string word;
  int depth = 0;
  for (char c : text) {
    if (c == '{') ++depth;
    if (c == '}' && --depth < 0) throw spice::SpiceError(where + ": a '}' without its '{'");
    if (depth == 0 && std::isspace(static_cast<unsigned char>(c))) {
      if (!word.empty()) words.push_back(word);
      word.clear();
    } else {
      word += c;
    }
  }
  if (depth != 0) throw spice::SpiceError(where + ": a '{' without its '}'");
  if (!word.empty()) words.push_back(word);
  return words;
}

}

std::vector<std::string> alter_commands(const std::string& deck, const std::string& source) {
  std::map<std::string, double> parameters;
  std::vector<std::string> commands;
  std::istringstream text(deck);
  bool in_control = false;
  for (std::string line; std::getline(text, line);) {
    std::string head = lower(line.substr(0, line.find(' ')));
    if (head == ".control") in_control = true;
    if (head == ".endc") in_control = false;
    if (in_control || line.empty() || line[0] == '*') continue;
    if (head == ".param") {
      for (const auto& word : deck_words(line.substr(7), source)) {
        size_t equals = word.find('=');
        if (equals == std::string::npos || equals == 0)
          throw spice::SpiceError(source + ": a .param without a value: " + word);
        parameters[word.substr(0, equals)] = element_value(word.substr(equals + 1), parameters, source);
      }
      continue;
    }
    if (line.find('{') == std::string::npos || head[0] == '.') continue;

    std::string where = source + ": " + line;
    std::string name = head;
    size_t pwl = lower(line).find(" pwl(");
    if ((name[0] == 'v' || name[0] == 'i') && pwl != std::string::npos) {
      size_t close = line.rfind(')');
      if (close == std::string::npos || close < pwl) throw spice::SpiceError(where + ": a pwl without its ')'");
      std::string points;
      for (const auto& word : deck_words(line.substr(pwl + 5, close - pwl - 5), where))
        points += " " + exact(element_value(word, parameters, where));
      commands.push_back("alter @" + name + "[pwl] = [" + points + " ]");
    } else if ((name[0] == 'v' || name[0] == 'i')) {
      auto words = deck_words(line, where);
      if (words.size() != 5 || lower(words[3]) != "dc") throw spice::SpiceError(where + ": a source that alter cannot take");
      commands.push_back("alter @" + name + "[dc] = " + exact(element_value(words[4], parameters, where)));
    } else if (name[0] == 'c' || name[0] == 'r') {
      auto words = deck_words(line, where);
      if (words.size() != 4) throw spice::SpiceError(where + ": an element that alter cannot take");
      commands.push_back("alter " + name + " = " + exact(element_value(words[3], parameters, where)));
    } else {
      throw spice::SpiceError(where + ": an element whose parameter alter cannot give");
    }
  }
  if (parameters.empty()) throw spice::SpiceError(source + ": a deck without its .param line");
  return commands;
}

std::vector<std::string> control_lines(const std::string& deck) {
  size_t start = deck.find(".control\n");
  size_t end = deck.find(".endc");
  if (start == std::string::npos || end == std::string::npos || end < start)
    throw spice::SpiceError("a deck without a control block");
  std::istringstream text(deck.substr(start + 9, end - start - 9));
  std::vector<std::string> lines;
  for (std::string line; std::getline(text, line);)
    if (!line.empty()) lines.push_back(line);
  return lines;
}

std::vector<std::string> analysis_lines(const std::string& deck, bool clocked) {
  auto lines = control_lines(deck);
  if (!clocked) return lines;
  auto reset = std::find(lines.begin(), lines.end(), "reset");
  if (reset == lines.end()) throw spice::SpiceError("a clocked deck without the reset after its transient");
  return {reset + 1, lines.end()};
}

}
