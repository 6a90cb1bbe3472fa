#include "cell/cell.hpp"
#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "measure/leakage.hpp"
#include "measure/pin_cap.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "spice/session.hpp"
#include "spice/sha256.hpp"
#include "verify/direct.hpp"
#include "verify/three_state.hpp"
#include "verify/verify.hpp"
#include "write/library.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;
using namespace urrail;

namespace {

struct Fixture {
  cell::Settings settings = cell::read_settings("urrail.toml");
  cell::Kit kit{settings};
  std::string folder;
  std::string netlist;
  cell::Cell described;

  explicit Fixture(const std::string& name, const std::string& test) {
    folder = "build/tests/" + test;
    fs::remove_all(folder);
    netlist = folder + "/" + name + ".spice";
    verify::extract_cell(kit, name, folder + "/extract", netlist, "");
    described = cell::describe(kit, name, cell::subckt_ports(netlist, name));
  }

  const cell::State& state(const std::string& when) const {
    for (const auto& candidate : described.states)
      if (candidate.when == when) return candidate;
    throw std::runtime_error("no state " + when);
  }
};

// runs a deck in the ngspice program, away from the session, and reads its print lines
std::vector<std::map<std::string, double>> standalone(const std::string& folder, const std::string& deck) {
  fs::create_directories(folder);
  std::ofstream(folder + "/.spiceinit") << "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";
  std::ofstream(folder + "/deck.sp") << deck;
  std::string command = "cd " + folder + " && OMP_NUM_THREADS=1 ngspice -b deck.sp > out.txt 2>&1";
  if (std::system(command.c_str()) != 0) throw std::runtime_error("ngspice failed in " + folder);
  std::ifstream in(folder + "/out.txt");
  std::vector<std::map<std::string, double>> solves;
  std::regex value(R"(^([iv]\([a-z_0-9]+\)) = ([-+0-9.eE]+)\s*$)");
  std::string line;
  std::smatch match;
  while (std::getline(in, line)) {
    if (line.find("Error") != std::string::npos || line.find("stepping failed") != std::string::npos)
      throw std::runtime_error("ngspice: " + line);
    if (!std::regex_match(line, match, value)) continue;
    std::string name = match[1];
    if (solves.empty() || solves.back().count(name)) solves.emplace_back();
    solves.back()[name] = std::stod(match[2]);
  }
  return solves;
}

std::string with_gmin(std::string deck, double gmin) {
  size_t start = deck.find(".control\n") + 9;
  size_t end = deck.find(".endc");
  std::string control = deck.substr(start, end - start);
  std::string prints = control.substr(control.find("print"));
  prints = prints.substr(0, prints.find('\n'));
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "option gmin=%g\nop\n", gmin);
  return deck.substr(0, start) + buffer + prints + "\n" + deck.substr(end);
}

double pin_current(const std::map<std::string, double>& solve, const std::string& pin) {
  std::string name = "i(v_" + pin + ")";
  for (auto& c : name) c = std::tolower(c);
  return -solve.at(name);
}

bool close(double a, double b, double relative, double floor) {
  return std::fabs(a - b) <= std::max(relative * std::fabs(b), floor);
}

}

TEST(Simulation, GminExtrapolationMatchesSolveAtOneFemtoSiemens) {
  Fixture fixture("sky130_fd_sc_hd__fa_1", "gmin");
  measure::LeakageBench bench(fixture.described, fixture.netlist, fixture.kit.models(), "tt", "decks/leakage.sp", nullptr);
  auto states = bench.measure(cell::Mode::powered, 25, 1.8);

  // every state converges through the three solves, the all-high one too, which fails at 1e-15
  for (const auto& state : states) EXPECT_TRUE(state.ok) << state.failure;
  const measure::StateResult* result = &states.front();
  ASSERT_EQ(result->when, "!A&!B&!CIN");

  // the gmin line of the standalone deck, carried down to a direct solve at 1e-15
  std::string deck = bench.deck(fixture.state("!A&!B&!CIN"), cell::Mode::powered, 25, 1.8, 0);
  auto three = standalone(fixture.folder + "/line", deck);
  auto direct = standalone(fixture.folder + "/direct", with_gmin(deck, 1e-15));
  ASSERT_EQ(three.size(), 3u);
  ASSERT_EQ(direct.size(), 1u);
  measure::LeakageLimits limits;
  for (const auto& pg : fixture.described.pg_pins) {
    double high = pin_current(three[0], pg.name), low = pin_current(three[2], pg.name);
    double slope = (high - low) / (limits.gmin[0] - limits.gmin[2]);
    double zero = low - slope * limits.gmin[2];
    EXPECT_TRUE(close(result->current.at(pg.name), zero, 0.001, 0.0)) << pg.name;
    EXPECT_TRUE(close(zero + slope * 1e-15, pin_current(direct[0], pg.name), 0.01, 10e-15))
        << pg.name << " line " << zero + slope * 1e-15 << " A, solve at 1e-15 " << pin_current(direct[0], pg.name)
        << " A, at zero gmin " << zero << " A";
  }
}

TEST(Simulation, PgPinSplitMatchesStandaloneDeck) {
  Fixture fixture("sky130_fd_sc_hd__inv_1", "split");
  measure::LeakageBench bench(fixture.described, fixture.netlist, fixture.kit.models(), "tt", "decks/leakage.sp", nullptr);
  auto states = bench.measure(cell::Mode::powered, 85, 1.8);
  const measure::StateResult& high = states.at(1);
  ASSERT_EQ(high.when, "A");
  ASSERT_TRUE(high.ok) << high.failure;

  // the n-well carries a share of the supply current that a group on VPWR alone would drop
  EXPECT_GT(high.current.at("VPB"), 0.3 * (high.current.at("VPB") + high.current.at("VPWR")));

  auto solves = standalone(fixture.folder + "/direct", with_gmin(bench.deck(fixture.state("A"), cell::Mode::powered, 85, 1.8, 0), 1e-15));
  ASSERT_EQ(solves.size(), 1u);
  double supplied = 0, returned = 0;
  for (const auto& pg : fixture.described.pg_pins) {
    double direct = pin_current(solves[0], pg.name);
    EXPECT_TRUE(close(high.current.at(pg.name), direct, 0.01, 10e-15)) << pg.name;
    (pg.power() ? supplied : returned) += direct;
  }
  supplied += pin_current(solves[0], "A");
  EXPECT_TRUE(close(supplied, -returned, 0.01, 10e-15)) << supplied << " A in, " << returned << " A back";
}

TEST(Simulation, OptionTempMatchesFreshLoad) {
  Fixture fixture("sky130_fd_sc_hd__nand2_1", "temperature");
  measure::LeakageBench bench(fixture.described, fixture.netlist, fixture.kit.models(), "tt", "decks/leakage.sp", nullptr);
  bench.measure(cell::Mode::powered, 25, 1.8);
  auto hot = bench.measure(cell::Mode::powered, 85, 1.8);

  // a fresh ngspice load at 85 C, through the same three solves and extrapolation
  const cell::State& state = fixture.state("A&B");
  auto solves = standalone(fixture.folder + "/fresh", bench.deck(state, cell::Mode::powered, 85, 1.8, 0));
  ASSERT_EQ(solves.size(), 3u);
  std::vector<measure::Solve> fresh;
  measure::LeakageLimits limits;
  for (size_t i = 0; i < 3; ++i) {
    measure::Solve solve;
    solve.gmin = limits.gmin[i];
    for (const auto& pg : fixture.described.pg_pins) solve.current[pg.name] = pin_current(solves[i], pg.name);
    fresh.push_back(solve);
  }
  std::map<std::string, double> extrapolated;
  ASSERT_EQ(measure::extrapolate(fresh, limits, extrapolated), "");
  const measure::StateResult& session = hot.at(3);
  ASSERT_EQ(session.when, "A&B");
  for (const auto& pg : fixture.described.pg_pins)
    EXPECT_TRUE(close(session.current.at(pg.name), extrapolated.at(pg.name), 0.001, 0.0)) << pg.name;
}

TEST(Simulation, SupplyCarriesTheAllLowLeakage) {
  Fixture fixture("sky130_fd_sc_hd__nand2_1", "all_low");
  measure::LeakageBench bench(fixture.described, fixture.netlist, fixture.kit.models(), "tt", "decks/leakage.sp", nullptr);
  auto states = bench.measure(cell::Mode::powered, 85, 1.8);
  const measure::StateResult& low = states.at(0);
  ASSERT_EQ(low.when, "!A&!B");
  ASSERT_TRUE(low.ok) << low.failure;

  // with the output open, the leakage through the off nfets shows in the supplies
  double back = -(low.current.at("VGND") + low.current.at("VNB"));
  EXPECT_GT(back, 0.5e-12);
  EXPECT_TRUE(close(low.current.at("VPWR") + low.current.at("VPB"), back, 0.01, 10e-15));
  EXPECT_GT(low.current.at("VPWR"), 0.1 * back);
}

TEST(Simulation, CacheHitOpensNoSession) {
  Fixture fixture("sky130_fd_sc_hd__inv_1", "cache");
  spice::Cache cache(fixture.folder + "/cache");
  {
    measure::LeakageBench bench(fixture.described, fixture.netlist, fixture.kit.models(), "tt", "decks/leakage.sp", &cache);
    bench.measure(cell::Mode::powered, 85, 1.44);
    EXPECT_EQ(bench.simulated(), 2);
  }
  measure::LeakageBench again(fixture.described, fixture.netlist, fixture.kit.models(), "tt", "decks/leakage.sp", &cache);
  again.measure(cell::Mode::powered, 85, 1.44);
  EXPECT_EQ(again.simulated(), 0);
  EXPECT_EQ(again.cached(), 2);
}

TEST(Simulation, CacheHitAfterASecondExtraction) {
  Fixture first("sky130_fd_sc_hd__inv_1", "cache_first");
  spice::Cache cache(first.folder + "/cache");
  {
    measure::LeakageBench bench(first.described, first.netlist, first.kit.models(), "tt", "decks/leakage.sp", &cache);
    bench.measure(cell::Mode::powered, 85, 1.44);
    EXPECT_EQ(bench.simulated(), 2);
  }

  // a fresh extraction writes the same netlist, so its decks find the entries of the first
  Fixture second("sky130_fd_sc_hd__inv_1", "cache_second");
  EXPECT_EQ(spice::sha256_file(first.netlist), spice::sha256_file(second.netlist));
  measure::LeakageBench again(second.described, second.netlist, second.kit.models(), "tt", "decks/leakage.sp", &cache);
  again.measure(cell::Mode::powered, 85, 1.44);
  EXPECT_EQ(again.simulated(), 0);
  EXPECT_EQ(again.cached(), 2);
}

TEST(Simulation, FailedRunIsNotCached) {
  Fixture fixture("sky130_fd_sc_hd__inv_1", "failed");

  // limits that no solve can meet
  measure::LeakageLimits impossible;
  impossible.sum_relative = 0;
  impossible.sum_floor = 0;
  spice::Cache empty(fixture.folder + "/empty");
  measure::LeakageBench failing(fixture.described, fixture.netlist, fixture.kit.models(), "tt", "decks/leakage.sp", &empty,
                                impossible);
  auto states = failing.measure(cell::Mode::powered, 85, 1.44);
  for (const auto& state : states) EXPECT_FALSE(state.ok);
  EXPECT_FALSE(fs::exists(fixture.folder + "/empty") && !fs::is_empty(fixture.folder + "/empty"));
}

TEST(Simulation, SessionFailsOnErrorLines) {
  spice::Session session;
  EXPECT_THROW(session.command("no_such_command_here"), spice::SpiceError);
  EXPECT_THROW(session.load({"* broken", "M1 a a a a no_such_model", ".end"}), spice::SpiceError);
  session.load({"* divider", "V1 a 0 1", "R1 a b 1k", "R2 b 0 1k", ".end"});
  session.command("op");
  EXPECT_NEAR(session.value("b"), 0.5, 1e-9);
  EXPECT_THROW(session.value("no_such_node"), spice::SpiceError);
}

TEST(Simulation, CandidateLibraryFaultsAreCaught) {
  Fixture fixture("sky130_fd_sc_hd__nand2_1", "candidate");
  std::vector<measure::StateResult> states;
  std::vector<measure::PinCapacitance> capacitance;
  {
    measure::Simulator simulator;
    measure::LeakageBench bench(fixture.described, fixture.netlist, fixture.kit.models(), "tt", "decks/leakage.sp", nullptr,
                                {}, &simulator);
    states = bench.measure(cell::Mode::powered, 85, 1.8);
    measure::PinCapBench pins(fixture.described, fixture.netlist, fixture.kit.models(), "tt", "decks/pin_cap.sp", nullptr,
                              simulator);
    capacitance = pins.inputs(85, 1.8);
  }
  measure::PointResult point;
  point.role = "ladder";
  point.temperature = 85;
  point.vdd = 1.8;
  for (const auto& pg : fixture.described.pg_pins) point.supplies[pg.name] = fixture.described.pg_voltage(pg.name, cell::Mode::powered, 1.8);
  point.states = states;
  point.capacitance = capacitance;
  cell::Corner corner{"tt_085C_1v80", 85, 1.8};
  std::string text = write::library_text(
      write::library_group(fixture.kit, "sky130_fd_sc_hd__tt_085C_1v80", corner, {{&fixture.described, &point}}), corner,
      "candidate", "test");

  // two states that differ by more than the bound exchanged in the when strings, and the power unit off by 1000
  std::string exchanged = std::regex_replace(text, std::regex("when : \"!A&!B\""), "when : \"SWAP\"");
  exchanged = std::regex_replace(exchanged, std::regex("when : \"A&B\""), "when : \"!A&!B\"");
  exchanged = std::regex_replace(exchanged, std::regex("when : \"SWAP\""), "when : \"A&B\"");
  std::string unit = std::regex_replace(text, std::regex("leakage_power_unit : \"1nW\""), "leakage_power_unit : \"1pW\"");

  std::vector<verify::CandidateLibrary> libraries = {{"clean", liberty::read_text(text, "clean")},
                                                     {"exchanged", liberty::read_text(exchanged, "exchanged")},
                                                     {"unit", liberty::read_text(unit, "unit")}};
  verify::RailTable no_rail;
  auto result = verify::direct_checks(fixture.described, no_rail, libraries,
                                      {fixture.netlist, fixture.kit.models(), "tt", "decks/leakage.sp"});
  EXPECT_TRUE(result.liberty_failures.empty());
  std::map<std::string, double> worst;
  for (const auto& check : result.liberty) worst[check.where] = std::max(worst[check.where], check.ratio);
  EXPECT_LE(worst["clean"], 0.01);
  EXPECT_GT(worst["exchanged"], 1.0);
  EXPECT_GT(worst["unit"], 1.0);
}

namespace {

// a pin_cap deck run by the ngspice program, its capacitance at the middle of the sweep
double standalone_capacitance(const std::string& folder, std::string deck, const std::string& source) {
  std::string print = "print i(" + source + ")";
  size_t at = deck.find(print);
  if (at == std::string::npos) throw std::runtime_error("no " + print + " in the deck");
  deck.replace(at, print.size(), "let farads = -imag(i(" + source + "))/(2*pi*real(frequency))\nprint farads[1]");
  fs::create_directories(folder);
  std::ofstream(folder + "/.spiceinit") << "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";
  std::ofstream(folder + "/deck.sp") << deck;
  std::string command = "cd " + folder + " && OMP_NUM_THREADS=1 ngspice -b deck.sp > out.txt 2>&1";
  if (std::system(command.c_str()) != 0) throw std::runtime_error("ngspice failed in " + folder);
  std::ifstream in(folder + "/out.txt");
  std::regex value(R"(^farads\[1\] = ([-+0-9.eE]+)\s*$)");
  std::smatch match;
  for (std::string line; std::getline(in, line);)
    if (std::regex_match(line, match, value)) return std::stod(match[1]);
  throw std::runtime_error("no capacitance printed in " + folder + "/out.txt");
}

}

TEST(Simulation, PinCapacitanceMatchesStandaloneDecks) {
  Fixture fixture("sky130_fd_sc_hd__ebufn_4", "pin_cap");
  measure::Simulator simulator;
  measure::PinCapBench bench(fixture.described, fixture.netlist, fixture.kit.models(), "tt", "decks/pin_cap.sp", nullptr,
                             simulator);
  auto inputs = bench.inputs(85, 1.8);
  auto outputs = bench.outputs(85, 1.8);

  // every input in each of the four states, and Z at either rail in the two states with TE_B high
  ASSERT_EQ(inputs.size(), 8u);
  ASSERT_EQ(outputs.size(), 4u);
  for (const auto& result : inputs) EXPECT_TRUE(result.ok) << result.failure;
  for (const auto& result : outputs) {
    EXPECT_TRUE(result.ok) << result.failure;
    EXPECT_EQ(result.pin, "Z");
    EXPECT_NE(result.when.find("TE_B"), std::string::npos);
    EXPECT_EQ(result.when.find("!TE_B"), std::string::npos);
  }

  // the session's figure against a fresh run of the very deck, on each circuit
  // state by state, each state's inputs in pin order
  const measure::PinCapacitance& te_b = inputs.at(3);
  ASSERT_EQ(te_b.pin, "TE_B");
  ASSERT_EQ(te_b.when, "!A&TE_B");
  double direct = standalone_capacitance(fixture.folder + "/te_b",
                                         bench.deck("TE_B", fixture.state("!A&TE_B"), 1.8, 85, 1.8), "v_te_b");
  EXPECT_TRUE(close(te_b.farads, direct, 0.001, 0.0)) << "session " << te_b.farads << " F, deck " << direct << " F";

  const measure::PinCapacitance& z = outputs.at(0);
  ASSERT_EQ(z.when, "!A&TE_B");
  ASSERT_EQ(z.level, 0.0);
  direct = standalone_capacitance(fixture.folder + "/z", bench.deck("Z", fixture.state("!A&TE_B"), 0.0, 85, 1.8), "v_z");
  EXPECT_TRUE(close(z.farads, direct, 0.001, 0.0)) << "session " << z.farads << " F, deck " << direct << " F";
}

TEST(Simulation, ThreeStateOutputCapacitanceAgainstItsCharge) {
  Fixture fixture("sky130_fd_sc_hd__ebufn_4", "output_charge");
  measure::Simulator simulator;
  measure::PinCapBench bench(fixture.described, fixture.netlist, fixture.kit.models(), "tt", "decks/pin_cap.sp", nullptr,
                             simulator);
  auto outputs = bench.outputs(85, 1.8);
  ASSERT_EQ(outputs.size(), 4u);
  ASSERT_EQ(outputs[0].when, "!A&TE_B");
  ASSERT_EQ(outputs[1].when, "!A&TE_B");
  double small_signal = 0.5 * (outputs[0].farads + outputs[1].farads);

  // the same deck with Z ramped from rail to rail in 20 ns, and the charge that its source delivers
  std::string deck = bench.deck("Z", fixture.state("!A&TE_B"), 0.0, 85, 1.8);
  std::string source = "V_Z Z 0 dc 0";
  ASSERT_NE(deck.find(source), std::string::npos);
  deck.replace(deck.find(source), source.size(), "V_Z Z 0 pwl(0 0 5n 0 25n 1.8 40n 1.8)");
  size_t start = deck.find(".control\n") + 9;
  deck.replace(start, deck.find(".endc") - start, "tran 10p 40n\nmeas tran charge integ i(v_z) from=5n to=25n\n");
  fs::create_directories(fixture.folder + "/ramp");
  std::ofstream(fixture.folder + "/ramp/.spiceinit") << "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";
  std::ofstream(fixture.folder + "/ramp/deck.sp") << deck;
  ASSERT_EQ(std::system(("cd " + fixture.folder + "/ramp && OMP_NUM_THREADS=1 ngspice -b deck.sp > out.txt 2>&1").c_str()), 0);
  std::ifstream in(fixture.folder + "/ramp/out.txt");
  std::regex value(R"(^charge\s*=\s*([-+0-9.eE]+) from=.*$)");
  std::smatch match;
  double charge = std::nan("");
  for (std::string line; std::getline(in, line);)
    if (std::regex_match(line, match, value)) charge = std::stod(match[1]);
  ASSERT_TRUE(std::isfinite(charge)) << "no charge in " << fixture.folder << "/ramp/out.txt";

  // the mean of the two rails against the charge over the swing
  double over_swing = -charge / 1.8;
  EXPECT_TRUE(close(small_signal, over_swing, 0.10, 0.0)) << "small signal " << small_signal << " F, charge over swing "
                                                          << over_swing << " F";
}

TEST(Simulation, ThreeStateStepsAgainstTheWrittenFigureWithEveryChargeBalanced) {
  Fixture fixture("sky130_fd_sc_hd__ebufn_4", "three_state_steps");
  measure::Simulator simulator;
  measure::PinCapBench sweep(fixture.described, fixture.netlist, fixture.kit.models(), "tt", "decks/pin_cap.sp", nullptr,
                             simulator);
  double written = measure::mean_capacitance(sweep.outputs(85, 1.8)).at("Z");
  verify::ThreeStateBench bench(fixture.described, fixture.netlist, fixture.kit.models(), "tt",
                                "decks/three_state_tran.sp", simulator);
  auto states = bench.measure("Z", 85, 1.8);
  ASSERT_EQ(states.size(), 2u);
  EXPECT_EQ(states[0].state, "!A&TE_B");
  EXPECT_EQ(states[1].state, "A&TE_B");
  EXPECT_EQ(bench.simulated(), 4);
  verify::ThreeStateCheck check = verify::judge_three_state("tt_085C_1v80", "Z", written, states);
  EXPECT_LE(check.ratio, 1.0) << "AC " << written << " F, transient " << check.transient << " F";
  for (const auto& state : states)
    std::cout << state.state << ": rising " << state.rise << " F, falling " << state.fall << " F; AC " << written
              << " F\n";

  // the falling step of one state by the ngspice program, each source's charge by its own integral
  verify::StepLimits limits;
  std::string deck = bench.deck("Z", fixture.state("A&TE_B"), false, 85, 1.8);
  std::vector<std::string> sources;
  std::istringstream lines(deck);
  for (std::string line; std::getline(lines, line);)
    if (line.rfind("V_", 0) == 0) sources.push_back(measure::lower(line.substr(0, line.find(' '))));
  ASSERT_EQ(sources.size(), 7u);
  char span[80];
  std::snprintf(span, sizeof span, " from=%g to=%g\n", limits.start, limits.start + limits.ramp + limits.settle);
  std::string control = measure::control_lines(deck).front() + "\n";
  for (const auto& source : sources) control += "meas tran q_" + source + " integ i(" + source + ")" + span;
  size_t start = deck.find(".control\n") + 9;
  deck.replace(start, deck.find(".endc") - start, control);
  fs::create_directories(fixture.folder + "/standalone");
  std::ofstream(fixture.folder + "/standalone/.spiceinit") << "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";
  std::ofstream(fixture.folder + "/standalone/deck.sp") << deck;
  ASSERT_EQ(std::system(("cd " + fixture.folder +
                         "/standalone && OMP_NUM_THREADS=1 ngspice -b deck.sp > out.txt 2>&1").c_str()), 0);
  std::ifstream in(fixture.folder + "/standalone/out.txt");
  std::regex value(R"(^q_(v_[a-z_]+)\s*=\s*([-+0-9.eE]+) from=.*$)");
  std::smatch match;
  std::map<std::string, double> charge;
  for (std::string line; std::getline(in, line);)
    if (std::regex_match(line, match, value)) charge[match[1].str()] = -std::stod(match[2].str());
  ASSERT_EQ(charge.size(), sources.size()) << "see " << fixture.folder << "/standalone/out.txt";
  double sum = 0, largest = 0;
  for (const auto& [source, value] : charge) {
    sum += value;
    largest = std::max(largest, std::fabs(value));
  }
  EXPECT_LE(std::fabs(sum), 0.01 * largest) << "sum " << sum << " C, largest " << largest << " C";
  EXPECT_DOUBLE_EQ(largest, std::fabs(charge.at("v_z")));
  EXPECT_TRUE(close(charge.at("v_z") / -1.8, states[1].fall, 0.01, 0.0))
      << "deck " << charge.at("v_z") / -1.8 << " F, session " << states[1].fall << " F";
}

namespace {

const std::string clocked_deck = "decks/clocked_state.sp";

bool state_ok(const std::vector<measure::StateResult>& states, const std::string& when) {
  for (const auto& state : states)
    if (state.when == when) return state.ok;
  throw std::runtime_error("no state " + when);
}

double stored_level(const cell::State& state, double vdd) { return *state.stored_bit() ? vdd : 0.0; }

}

TEST(Simulation, EveryStoredStateThroughTheFlipFlopsOwnClock) {
  Fixture fixture("sky130_fd_sc_hd__dfxtp_1", "clocked");
  ASSERT_TRUE(fixture.described.sequential());
  measure::Simulator simulator;
  measure::LeakageBench bench(fixture.described, fixture.netlist, fixture.kit.models(), "tt", clocked_deck, nullptr,
                              {}, &simulator);
  auto states = bench.measure(cell::Mode::powered, 85, 1.8);
  ASSERT_EQ(states.size(), 8u);
  for (size_t i = 0; i < states.size(); ++i) {
    EXPECT_TRUE(states[i].ok) << states[i].failure;
    EXPECT_EQ(states[i].attempt, 0) << states[i].when;
    EXPECT_NEAR(states[i].voltage.at("Q"), stored_level(fixture.described.states[i], 1.8), 0.01) << states[i].when;
  }

  // the stored state of one deck, Q in the transient and in the operating point, run by the ngspice program
  const cell::State& state = fixture.state("!CLK&D&Q");
  std::string deck = bench.deck(state, cell::Mode::powered, 85, 1.8, 0);
  auto solves = standalone(fixture.folder + "/standalone", deck);
  ASSERT_EQ(solves.size(), 3u);
  std::ifstream out(fixture.folder + "/standalone/out.txt");
  std::string line, transient;
  while (std::getline(out, line))
    if (line.rfind("v(q)[last] = ", 0) == 0) transient = line.substr(13);
  ASSERT_FALSE(transient.empty());
  EXPECT_NEAR(std::stod(transient), 1.8, 0.01);

  std::vector<measure::Solve> direct;
  for (size_t i = 0; i < solves.size(); ++i) {
    EXPECT_NEAR(solves[i].at("v(q)"), 1.8, 0.01);
    measure::Solve solve;
    solve.gmin = measure::LeakageLimits{}.gmin[i];
    for (const auto& pg : fixture.described.pg_pins) solve.current[pg.name] = pin_current(solves[i], pg.name);
    for (const auto& input : fixture.described.inputs()) solve.current[input] = pin_current(solves[i], input);
    direct.push_back(solve);
  }
  std::map<std::string, double> extrapolated;
  ASSERT_EQ(measure::extrapolate(direct, measure::LeakageLimits{}, extrapolated), "");
  const auto& session = states[&state - &fixture.described.states[0]];
  for (const auto& [pin, value] : extrapolated)
    EXPECT_TRUE(close(session.current.at(pin), value, 1e-3, 1e-16)) << pin << " " << session.current.at(pin) << " " << value;

  // input capacitance in the same session, each stored state clocked in once for both inputs
  measure::PinCapBench pins(fixture.described, fixture.netlist, fixture.kit.models(), "tt", clocked_deck, nullptr,
                            simulator);
  auto capacitance = pins.inputs(85, 1.8);
  ASSERT_EQ(capacitance.size(), 16u);
  for (const auto& pin : capacitance) {
    EXPECT_TRUE(pin.ok) << pin.failure;
    EXPECT_GT(pin.farads, 0.5e-15) << pin.pin << " " << pin.when;
    EXPECT_LT(pin.farads, 5e-15) << pin.pin << " " << pin.when;
  }
  const cell::State& stored = fixture.state("CLK&!D&Q");
  double swept = standalone_capacitance(fixture.folder + "/d", pins.deck("D", stored, 0.0, 85, 1.8), "v_d");
  double in_session = 0;
  for (const auto& pin : capacitance)
    if (pin.pin == "D" && pin.when == stored.when) in_session = pin.farads;
  EXPECT_TRUE(close(in_session, swept, 1e-3, 0)) << in_session << " " << swept;
}

TEST(Simulation, StoredBitThatTheClockNeverTakesFails) {
  Fixture fixture("sky130_fd_sc_hd__dfxtp_1", "clock_late");
  measure::LeakageLimits limits;
  limits.attempts.resize(1);

  // the rising edge after the transient's end
  limits.timing.rise = 300e-9;
  limits.timing.fall = 305e-9;
  measure::LeakageBench bench(fixture.described, fixture.netlist, fixture.kit.models(), "tt", clocked_deck, nullptr,
                              limits);
  int in_transient = 0;
  for (const auto& state : bench.measure(cell::Mode::powered, 85, 1.8)) {
    if (state.ok) {
      EXPECT_NEAR(state.voltage.at("Q"), stored_level(fixture.state(state.when), 1.8), 0.01) << state.when;
      continue;
    }
    EXPECT_NE(state.failure.find("output Q"), std::string::npos) << state.failure;
    if (state.failure.find("clocking transient: output Q") != std::string::npos) ++in_transient;
  }
  EXPECT_GE(in_transient, 1);
}

TEST(Simulation, OperatingPointWithoutTheSeedsLosesTheStoredBit) {
  Fixture fixture("sky130_fd_sc_hd__dfxtp_1", "no_seeds");

  // the clocked deck with its .nodeset line left a comment
  std::string text = spice::read_text_file(clocked_deck);
  size_t at = text.find(".nodeset {nodesets}");
  ASSERT_NE(at, std::string::npos);
  text.replace(at, 1, "* ");
  std::string unseeded = fixture.folder + "/unseeded.sp";
  std::ofstream(unseeded) << text;

  measure::LeakageLimits limits;
  limits.attempts.resize(1);
  measure::LeakageBench bench(fixture.described, fixture.netlist, fixture.kit.models(), "tt", unseeded, nullptr, limits);
  auto states = bench.measure(cell::Mode::powered, 85, 1.8);
  int failed = 0;
  for (const auto& state : states)
    if (!state.ok) {
      ++failed;
      EXPECT_NE(state.failure.find("output Q"), std::string::npos) << state.failure;
      EXPECT_EQ(state.failure.find("clocking transient"), std::string::npos) << state.failure;
    }
  EXPECT_GE(failed, 1);
  EXPECT_FALSE(state_ok(states, "!CLK&D&Q"));
}

