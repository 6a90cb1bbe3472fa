#include "cell/cell.hpp"
#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "fit/rc.hpp"
#include "measure/characterise.hpp"
#include "measure/leakage.hpp"
#include "measure/rail.hpp"
#include "spice/deck.hpp"
#include "spice/models.hpp"
#include "verify/verify.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <complex>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;
using namespace urrail;

namespace {

const double temperature = 85;
const double vdd = 1.8;

struct Fixture {
  cell::Settings settings = cell::read_settings("urrail.toml");
  cell::Kit kit{settings};
  std::string name;
  std::string folder;
  std::string netlist;
  std::string rc_netlist;
  cell::Cell described;

  explicit Fixture(const std::string& cell, const std::string& test) : name(cell) {
    folder = "build/tests/rail/" + test;
    fs::remove_all(folder);
    netlist = folder + "/" + name + ".spice";
    rc_netlist = folder + "/" + name + ".rc.spice";
    verify::extract_cell(kit, name, folder + "/extract", netlist, rc_netlist);
    described = cell::describe(kit, name, cell::subckt_ports(netlist, name));
  }

  const cell::State& state(const std::string& when) const {
    for (const auto& candidate : described.states)
      if (candidate.when == when) return candidate;
    throw std::runtime_error("no state " + when);
  }

  const cell::PgArc& arc(const std::string& power) const {
    for (const auto& candidate : described.arcs)
      if (candidate.power == power) return candidate;
    throw std::runtime_error("no pg arc " + power);
  }

  measure::RailBench bench(measure::Simulator& simulator) const {
    return measure::RailBench(described, rc_netlist, kit.models(), "tt", "decks/rail_ac.sp", nullptr, simulator);
  }
};

bool close(double a, double b, double relative, double floor) {
  return std::fabs(a - b) <= std::max(relative * std::fabs(b), floor);
}

std::string lower(std::string text) {
  for (auto& c : text) c = std::tolower(static_cast<unsigned char>(c));
  return text;
}

std::vector<std::string> words(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> tokens;
  for (std::string token; in >> token;) tokens.push_back(token);
  return tokens;
}

// runs a deck in the ngspice program, away from the session, in a folder of its own
void standalone(const std::string& folder, const std::string& deck) {
  fs::create_directories(folder);
  std::ofstream(folder + "/.spiceinit") << "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";
  std::ofstream(folder + "/deck.sp") << deck;
  std::string command = "cd " + folder + " && OMP_NUM_THREADS=1 ngspice -b deck.sp > out.txt 2>&1";
  if (std::system(command.c_str()) != 0) throw std::runtime_error("ngspice failed in " + folder);
  std::ifstream in(folder + "/out.txt");
  for (std::string line; std::getline(in, line);)
    if (line.find("Error") != std::string::npos || line.find("stepping failed") != std::string::npos)
      throw std::runtime_error("ngspice: " + line);
}

// the values of a run's meas lines
std::map<std::string, double> measures(const std::string& folder) {
  std::ifstream in(folder + "/out.txt");
  std::regex value(R"(^([a-z_0-9]+)\s+=\s+([-+0-9.eE]+)(\s.*)?$)");
  std::smatch match;
  std::map<std::string, double> found;
  for (std::string line; std::getline(in, line);)
    if (std::regex_match(line, match, value)) found[match[1]] = std::stod(match[2]);
  return found;
}

struct Sweep {
  std::vector<double> frequencies;
  std::vector<std::complex<double>> admittance;
};

// a wrdata file of one scale and the real and imaginary parts
Sweep read_sweep(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("no file " + path);
  Sweep sweep;
  for (double frequency, real, imaginary; in >> frequency >> real >> imaginary;) {
    sweep.frequencies.push_back(frequency);
    sweep.admittance.emplace_back(real, imaginary);
  }
  if (sweep.frequencies.empty()) throw std::runtime_error("no admittance in " + path);
  return sweep;
}

std::string source_lines(const std::map<std::string, double>& levels, const std::vector<std::string>& moved,
                         const std::string& movement) {
  std::string lines;
  char buffer[128];
  for (const auto& [pin, volts] : levels) {
    bool moving = std::find(moved.begin(), moved.end(), pin) != moved.end();
    std::snprintf(buffer, sizeof buffer, "V_%s %s 0 dc %g", pin.c_str(), pin.c_str(), volts);
    lines += buffer + (moving ? " " + movement : "") + "\n";
  }
  return lines;
}

// a deck of the test's own on a netlist: its title, the models, the cell and a source on every pin
std::string own_deck(const Fixture& fixture, const std::string& title, const std::string& netlist,
                     const std::string& sources, const std::string& control) {
  std::string ports;
  for (const auto& port : cell::subckt_ports(netlist, fixture.name)) ports += port + " ";
  char option[96];
  std::snprintf(option, sizeof option, ".option temp=%g abstol=1e-15 reltol=1e-6\n", temperature);
  return "* " + title + "\n.lib \"" + fixture.kit.models() + "\" tt\n.include \"" +
         fs::absolute(netlist).string() + "\"\n" + option + "Xdut " + ports + fixture.name + "\n" + sources +
         ".control\n" + control + ".endc\n.end\n";
}

// The step of 10 mV rises in 10 ps at 1 ns, and its charge is counted until 5 ns, some 50 times the rail's RC.
const double step = 0.01;
const double start = 0.9e-9;
const double stop = 5e-9;

// the charge into the cell through each moved pin over a 10 mV step of them all
std::map<std::string, double> step_charge(const Fixture& fixture, const std::string& folder,
                                          const std::map<std::string, double>& levels,
                                          const std::vector<std::string>& moved) {
  char movement[96];
  std::snprintf(movement, sizeof movement, "pwl(0 %g 1n %g 1.01n %g)", vdd, vdd, vdd + step);

  // The models' acnqsmod is left at 0, since it acts in AC alone, and the charge after settling does not
  // depend on how fast the channel takes it up.
  std::string control = "tran 0.1p 5n 0 1p\n";
  char line[160];
  for (const auto& pin : moved) {
    std::string current = "i(v_" + lower(pin) + ")";
    std::snprintf(line, sizeof line, "meas tran before_%s find %s at=%g\n", lower(pin).c_str(), current.c_str(), start);
    control += line;
    std::snprintf(line, sizeof line, "meas tran after_%s find %s at=%g\n", lower(pin).c_str(), current.c_str(), stop);
    control += line;
    std::snprintf(line, sizeof line, "meas tran charge_%s integ %s from=%g to=%g\n", lower(pin).c_str(),
                  current.c_str(), start, stop);
    control += line;
  }
  standalone(folder, own_deck(fixture, fixture.name + " rail step of 10 mV", fixture.rc_netlist,
                              source_lines(levels, moved, movement), control));

  // the DC current at either level, taken off as their mean
  auto found = measures(folder);
  std::map<std::string, double> charge;
  for (const auto& pin : moved) {
    std::string key = lower(pin);
    for (const auto& name : {"before_" + key, "after_" + key, "charge_" + key})
      if (!found.count(name)) throw std::runtime_error("no " + name + " in " + folder + "/out.txt");
    double direct = 0.5 * (found["before_" + key] + found["after_" + key]);
    charge[pin] = -(found["charge_" + key] - direct * (stop - start));
  }
  return charge;
}

struct Device {
  std::string model;
  double width = 0;
  double length = 0;
};

// the MOSFETs of a netlist's subcircuit, their sizes in metres under the models' scale of 1 um
std::vector<Device> devices(const std::string& netlist, const std::string& cell) {
  std::vector<Device> found;
  for (const auto& line : cell::subckt_body(netlist, cell)) {
    auto tokens = words(line);
    if (std::tolower(tokens[0][0]) != 'x') continue;
    Device device{tokens.at(5)};
    for (const auto& token : tokens) {
      if (token.rfind("w=", 0) == 0) device.width = std::stod(token.substr(2)) * 1e-6;
      if (token.rfind("l=", 0) == 0) device.length = std::stod(token.substr(2)) * 1e-6;
    }
    found.push_back(device);
  }
  return found;
}

struct Oxide {
  std::string bin;
  double thickness = 0;
  double permittivity = 0;
};

// toxe and epsrox of the bin that a device of the section's subcircuit takes at its length and width
Oxide oxide(const std::string& models, const std::string& section, const Device& device) {
  std::vector<std::pair<std::string, std::map<std::string, std::string>>> bins;
  for (const auto& file : spice::model_files(models, section)) {
    std::ifstream in(file.path);
    bool inside = false;
    for (std::string line; std::getline(in, line);) {
      auto tokens = words(std::regex_replace(line, std::regex("="), " = "));
      if (tokens.empty()) continue;
      std::string keyword = lower(tokens[0]);
      if (!inside) {
        inside = keyword == ".subckt" && tokens.size() > 1 && tokens[1] == device.model;
        continue;
      }
      if (keyword == ".ends") break;
      if (keyword == ".model") {
        bins.push_back({tokens.at(1), {}});
        continue;
      }
      if (keyword != "+" || bins.empty()) continue;
      for (size_t i = 1; i + 2 < tokens.size(); ++i)
        if (tokens[i + 1] == "=") bins.back().second[lower(tokens[i])] = tokens[i + 2];
    }
    if (!bins.empty()) break;
  }

  // a bin holds its lower limits and not its upper ones
  auto within = [](double value, const std::string& low, const std::string& high) {
    return value >= std::stod(low) * (1 - 1e-9) && value < std::stod(high) * (1 - 1e-9);
  };
  std::vector<Oxide> matched;
  for (auto& [bin, parameters] : bins)
    if (within(device.length, parameters.at("lmin"), parameters.at("lmax")) &&
        within(device.width, parameters.at("wmin"), parameters.at("wmax")))
      matched.push_back({bin, std::stod(parameters.at("toxe")), std::stod(parameters.at("epsrox"))});
  if (matched.size() != 1)
    throw std::runtime_error(device.model + " has " + std::to_string(matched.size()) + " bins for its size in " +
                             models + " section " + section);
  return matched.front();
}

// the netlist with each MOSFET split into segments in series along its channel. The inner nodes have no
// diffusion, so the end segments keep the device's own areas and squares and the inner sides take none.
std::string segmented(const std::string& netlist, const std::string& cell, int segments) {
  std::ifstream in(netlist);
  std::string text;
  bool inside = false;
  for (std::string line; std::getline(in, line);) {
    auto tokens = words(line);
    if (!tokens.empty() && lower(tokens[0]) == ".subckt") inside = tokens.size() > 1 && tokens[1] == cell;
    if (!tokens.empty() && lower(tokens[0]) == ".ends") inside = false;
    if (!inside || tokens.empty() || std::tolower(tokens[0][0]) != 'x') {
      text += line + "\n";
      continue;
    }
    if (tokens.size() < 6 || tokens[5].find("fet_") == std::string::npos)
      throw std::runtime_error(netlist + ": no MOSFET line: " + line);

    const std::string& name = tokens[0];
    std::map<std::string, std::string> parameters;
    for (size_t i = 6; i < tokens.size(); ++i)
      parameters[tokens[i].substr(0, tokens[i].find('='))] = tokens[i].substr(tokens[i].find('=') + 1);
    std::vector<std::string> nodes = {tokens[1]};
    for (int i = 1; i < segments; ++i) nodes.push_back(name + "_" + std::to_string(i));
    nodes.push_back(tokens[3]);
    char length[32];
    std::snprintf(length, sizeof length, "%.6g", std::stod(parameters.at("l")) / segments);

    for (int i = 0; i < segments; ++i) {
      bool first = i == 0, last = i == segments - 1;
      text += name + "_" + std::to_string(i) + " " + nodes[i] + " " + tokens[2] + " " + nodes[i + 1] + " " +
              tokens[4] + " " + tokens[5] + " w=" + parameters.at("w") + " l=" + length;
      text += first ? " ad=" + parameters.at("ad") + " pd=" + parameters.at("pd") : " ad=0 pd=0 nrd=0";
      text += last ? " as=" + parameters.at("as") + " ps=" + parameters.at("ps") : " as=0 ps=0 nrs=0";
      text += "\n";
    }
  }
  return text;
}

}

TEST(RailSimulation, DecapAgainstTheChargeOfARailStep) {
  Fixture fixture("sky130_fd_sc_hd__decap_8", "decap_step");
  measure::Simulator simulator;
  auto arcs = fixture.bench(simulator).measure(cell::Mode::powered, temperature, vdd);
  ASSERT_EQ(arcs.size(), 1u);
  ASSERT_EQ(arcs[0].moved, (std::vector<std::string>{"VPWR", "VPB"}));

  auto charge = step_charge(fixture, fixture.folder + "/step", {{"VGND", 0}, {"VNB", 0}, {"VPB", vdd}, {"VPWR", vdd}},
                            {"VPWR", "VPB"});
  double stepped = (charge["VPWR"] + charge["VPB"]) / step;
  std::printf("decap_8 C: rail bench %.4f fF, charge of the step %.4f fF (VPWR %.4f fF, VPB %.4f fF)\n",
              arcs[0].capacitance * 1e15, stepped * 1e15, charge["VPWR"] / step * 1e15, charge["VPB"] / step * 1e15);

  // The bound is 2%, since the slope at 1.80 V and the chord to 1.81 V of a settled step differ by far less.
  EXPECT_TRUE(close(arcs[0].capacitance, stepped, 0.02, 0.0))
      << "rail bench " << arcs[0].capacitance << " F, step " << stepped << " F";
}

TEST(RailSimulation, DecapAgainstTheGateOxide) {
  Fixture fixture("sky130_fd_sc_hd__decap_8", "gate_oxide");
  measure::Simulator simulator;
  auto arcs = fixture.bench(simulator).measure(cell::Mode::powered, temperature, vdd);
  ASSERT_EQ(arcs.size(), 1u);

  // eps_ox W L / t_ox over the devices, each at its bin's toxe and epsrox
  const double vacuum = 8.8541878128e-12;
  double gate = 0;
  auto found = devices(fixture.rc_netlist, fixture.name);
  ASSERT_EQ(found.size(), 2u);
  for (const auto& device : found) {
    Oxide layer = oxide(fixture.kit.models(), "tt", device);
    double farads = layer.permittivity * vacuum * device.width * device.length / layer.thickness;
    std::printf("%s W %.3g um L %.3g um: bin %s, toxe %.4g nm, epsrox %.3g, %.4f fF\n", device.model.c_str(),
                device.width * 1e6, device.length * 1e6, layer.bin.c_str(), layer.thickness * 1e9, layer.permittivity,
                farads * 1e15);
    gate += farads;
  }
  std::printf("decap_8 C: rail bench %.4f fF, gate oxide %.4f fF\n", arcs[0].capacitance * 1e15, gate * 1e15);

  // The bound is 20%, since both channels are inverted and the oxide leaves out overlap, fringe and wiring.
  EXPECT_TRUE(close(arcs[0].capacitance, gate, 0.20, 0.0))
      << "rail bench " << arcs[0].capacitance << " F, oxide " << gate << " F";
}

TEST(RailSimulation, LogicCellChargeCountsTheWell) {
  Fixture fixture("sky130_fd_sc_hd__inv_1", "well_charge");
  measure::Simulator simulator;
  auto bench = fixture.bench(simulator);
  auto states = bench.states(fixture.arc("VPWR"), cell::Mode::powered, temperature, vdd);
  ASSERT_EQ(states.size(), 2u);
  const measure::RailState& high = states.at(1);
  ASSERT_EQ(high.when, "A");
  ASSERT_TRUE(high.ok) << high.failure;
  double product = fit::fit_rail(high.frequencies, high.admittance, std::max(high.conductance, 0.0)).capacitance;

  // A high, the pfet off and Y at VGND
  auto charge = step_charge(fixture, fixture.folder + "/step",
                            {{"A", vdd}, {"VGND", 0}, {"VNB", 0}, {"VPB", vdd}, {"VPWR", vdd}}, {"VPWR", "VPB"});
  double stepped = (charge["VPWR"] + charge["VPB"]) / step;
  double supply_only = charge["VPWR"] / step;
  std::printf("inv_1 in A, C: rail bench %.4f fF, charge of the step %.4f fF, through VPWR alone %.4f fF\n",
              product * 1e15, stepped * 1e15, supply_only * 1e15);

  // The decap's bound holds, and VPWR alone misses the charge that the pfet drain and the well take through VPB.
  EXPECT_TRUE(close(product, stepped, 0.02, 0.0)) << "rail bench " << product << " F, step " << stepped << " F";
  EXPECT_FALSE(close(product, supply_only, 0.02, 0.0))
      << "rail bench " << product << " F, VPWR alone " << supply_only << " F";
}

TEST(RailSimulation, ChannelAsSeriesSegments) {
  Fixture fixture("sky130_fd_sc_hd__decap_8", "segments");
  measure::Simulator simulator;
  auto arcs = fixture.bench(simulator).measure(cell::Mode::powered, temperature, vdd);
  ASSERT_EQ(arcs.size(), 1u);

  // eight segments of 0.361 um, inside the bins from 0.25 um to 0.5 um, at the models' own acnqsmod of 0
  std::string netlist = fixture.folder + "/segments/" + fixture.name + ".spice";
  fs::create_directories(fixture.folder + "/segments");
  std::ofstream(netlist) << segmented(fixture.rc_netlist, fixture.name, 8);
  std::string control = "set wr_singlescale\nac lin 1 1 1\nlet admittance = -(i(v_vpwr)+i(v_vpb))\n"
                        "wrdata slope.txt real(admittance) imag(admittance)\nac dec 10 1e7 3e8\n"
                        "let admittance = -(i(v_vpwr)+i(v_vpb))\nwrdata sweep.txt real(admittance) imag(admittance)\n";
  standalone(fixture.folder + "/segments",
             own_deck(fixture, fixture.name + " rail admittance with each channel in 8 segments", netlist,
                      source_lines({{"VGND", 0}, {"VNB", 0}, {"VPB", vdd}, {"VPWR", vdd}}, {"VPWR", "VPB"}, "ac 1"),
                      control));
  Sweep slope = read_sweep(fixture.folder + "/segments/slope.txt");
  Sweep sweep = read_sweep(fixture.folder + "/segments/sweep.txt");
  size_t centre = fit::band_centre(sweep.frequencies);
  double conductance = std::max(slope.admittance.at(0).real(), 0.0);
  fit::Pointwise split = fit::pointwise(sweep.admittance[centre], conductance, sweep.frequencies[centre]);
  std::printf("decap_8 at %.4g MHz: rail bench ESR %.1f ohm C %.4f fF, 8 segments R %.1f ohm C %.4f fF\n",
              sweep.frequencies[centre] * 1e-6, arcs[0].resistance, arcs[0].capacitance * 1e15, split.resistance,
              split.capacitance * 1e15);

  // The bound is 25%, since segments take the bins of a shorter device and add overlap and fringe at each joint.
  EXPECT_TRUE(close(arcs[0].resistance, split.resistance, 0.25, 0.0))
      << "rail bench " << arcs[0].resistance << " ohm, segments " << split.resistance << " ohm";
  EXPECT_TRUE(close(arcs[0].capacitance, split.capacitance, 0.25, 0.0))
      << "rail bench " << arcs[0].capacitance << " F, segments " << split.capacitance << " F";
}

TEST(RailSimulation, StandaloneDeckEqualsTheSession) {
  Fixture fixture("sky130_fd_sc_hd__inv_1", "standalone");
  measure::Simulator simulator;
  auto bench = fixture.bench(simulator);
  const cell::PgArc& arc = fixture.arc("VPWR");
  auto states = bench.states(arc, cell::Mode::powered, temperature, vdd);
  ASSERT_EQ(states.size(), 2u);
  const measure::RailState& session = states.at(1);
  ASSERT_EQ(session.when, "A");
  ASSERT_TRUE(session.ok) << session.failure;

  // the very deck, with each AC result written out after its analysis
  std::string deck = bench.deck(arc, fixture.state("A"), cell::Mode::powered, temperature, vdd, 0);
  size_t begin = deck.find(".control\n") + 9;
  size_t end = deck.find(".endc");
  std::istringstream lines(deck.substr(begin, end - begin));
  std::string control = "set wr_singlescale\n";
  int analyses = 0;
  for (std::string line; std::getline(lines, line);) {
    control += line + "\n";
    if (line.rfind("ac ", 0) != 0) continue;
    control += "let admittance = -(i(v_vpwr)+i(v_vpb))\nwrdata analysis" + std::to_string(analyses++) +
               ".txt real(admittance) imag(admittance)\n";
  }
  ASSERT_EQ(analyses, 4);
  standalone(fixture.folder + "/deck", deck.substr(0, begin) + control + deck.substr(end));

  // the slope at zero gmin on the line through the three, and the band less the last gmin's share
  measure::RailLimits limits;
  std::vector<measure::Solve> slopes;
  for (int i = 0; i < 3; ++i) {
    Sweep point = read_sweep(fixture.folder + "/deck/analysis" + std::to_string(i) + ".txt");
    slopes.push_back({limits.leakage.gmin.at(i), {{"conductance", point.admittance.at(0).real()}}, {}});
  }
  measure::LeakageLimits line = limits.leakage;
  line.line_relative = limits.line_relative;
  line.line_floor = limits.line_floor;
  std::map<std::string, double> extrapolated;
  ASSERT_EQ(measure::extrapolate(slopes, line, extrapolated), "");
  double share = slopes.back().current.at("conductance") - extrapolated.at("conductance");
  Sweep band = read_sweep(fixture.folder + "/deck/analysis3.txt");
  ASSERT_EQ(band.frequencies.size(), session.frequencies.size());

  double worst = 0;
  for (size_t i = 0; i < band.frequencies.size(); ++i) {
    EXPECT_TRUE(close(band.frequencies[i], session.frequencies[i], 1e-6, 0.0)) << band.frequencies[i];
    std::complex<double> direct = band.admittance[i] - share;
    double relative = std::abs(direct - session.admittance[i]) / std::abs(session.admittance[i]);
    worst = std::max(worst, relative);
    EXPECT_LE(relative, 0.001) << band.frequencies[i] << " Hz: session " << session.admittance[i] << " S, deck "
                               << direct << " S";
  }
  std::printf("inv_1 in A: conductance session %.6g S, deck %.6g S; admittance worst relative difference %.3g\n",
              session.conductance, extrapolated.at("conductance"), worst);
  EXPECT_TRUE(close(session.conductance, extrapolated.at("conductance"), 0.001, 1e-15))
      << "session " << session.conductance << " S, deck " << extrapolated.at("conductance") << " S";
}

// review case: an AC sweep of a flip-flop solves its own operating point, which need not hold the stored bit
TEST(RailSimulation, EveryStoredStateOfTheFlipFlopThroughItsClock) {
  Fixture fixture("sky130_fd_sc_hd__dfxtp_1", "flip_flop");
  measure::Simulator simulator;
  measure::RailBench bench(fixture.described, fixture.rc_netlist, fixture.kit.models(), "tt",
                           measure::Decks{}.rail_for(fixture.described), nullptr, simulator);
  auto states = bench.states(fixture.arc("VPWR"), cell::Mode::powered, temperature, vdd);
  ASSERT_EQ(states.size(), 8u);
  std::map<std::string, double> capacitance;
  for (const auto& state : states) {
    ASSERT_TRUE(state.ok) << state.failure;
    capacitance[state.when] =
        fit::fit_rail(state.frequencies, state.admittance, std::max(state.conductance, 0.0)).capacitance;
  }

  // the stored bit moves the rail's decap with the inputs held
  for (const std::string inputs : {"!CLK&!D", "!CLK&D", "CLK&!D", "CLK&D"}) {
    double low = capacitance.at(inputs + "&!Q"), high = capacitance.at(inputs + "&Q");
    std::printf("dfxtp_1 %s: decap %.5g fF with Q low, %.5g fF with Q high\n", inputs.c_str(), low * 1e15,
                high * 1e15);
  }
  EXPECT_FALSE(close(capacitance.at("!CLK&!D&!Q"), capacitance.at("!CLK&!D&Q"), 0.005, 0.0));
  auto arc = measure::combine(fixture.arc("VPWR"), states);
  EXPECT_GT(arc.capacitance_max, arc.capacitance_min);
}

TEST(RailSimulation, FlipFlopSweepWithoutTheSeedsLosesTheStoredBit) {
  Fixture fixture("sky130_fd_sc_hd__dfxtp_1", "flip_flop_no_seeds");

  // the clocked deck with its .nodeset line left a comment
  std::string text = spice::read_text_file(measure::Decks{}.clocked_state);
  size_t at = text.find(".nodeset {nodesets}");
  ASSERT_NE(at, std::string::npos);
  text.replace(at, 1, "* ");
  std::string unseeded = fixture.folder + "/unseeded.sp";
  std::ofstream(unseeded) << text;

  measure::RailLimits limits;
  limits.leakage.attempts.resize(1);
  measure::Simulator simulator;
  measure::RailBench bench(fixture.described, fixture.rc_netlist, fixture.kit.models(), "tt", unseeded, nullptr,
                           simulator, limits);
  auto states = bench.states(fixture.arc("VPWR"), cell::Mode::powered, temperature, vdd);
  bool held = true;
  for (const auto& state : states) {
    if (state.ok) continue;
    EXPECT_NE(state.failure.find("output Q"), std::string::npos) << state.failure;
    EXPECT_EQ(state.failure.find("clocking transient"), std::string::npos) << state.failure;
    if (state.when == "!CLK&D&Q") held = false;
  }
  EXPECT_FALSE(held);
}
