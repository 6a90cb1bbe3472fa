#include "cell/cell.hpp"
#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "measure/leakage.hpp"
#include "measure/pin_cap.hpp"
#include "measure/rail.hpp"
#include "measure/results.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <limits>
#include <set>
#include <sstream>

using namespace urrail;
using namespace urrail::measure;

namespace {

const std::string cases = URRAIL_TESTS "/cases/unit";
const std::vector<std::string> inv_ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
const double not_a_number = std::numeric_limits<double>::quiet_NaN();

const cell::Kit& sky130() {
  static const cell::Kit kit(cell::read_settings(URRAIL_TESTS "/../urrail.toml"));
  return kit;
}

const cell::Cell& inverter() {
  static const cell::Cell cell = cell::describe(sky130(), "sky130_fd_sc_hd__inv_1", inv_ports);
  return cell;
}

// currents on a gmin line
std::vector<Solve> solves(const std::map<std::string, std::pair<double, double>>& lines,
                          const std::map<std::string, double>& middle_offset = {}) {
  std::vector<Solve> out;
  for (double gmin : LeakageLimits{}.gmin) {
    Solve solve;
    solve.gmin = gmin;
    for (const auto& [pin, line] : lines) solve.current[pin] = line.first + line.second * gmin;
    out.push_back(solve);
  }
  for (const auto& [pin, offset] : middle_offset) out[1].current[pin] += offset;
  return out;
}

double on_line(double zero, double slope) { return zero + slope * LeakageLimits{}.gmin[1]; }

}

TEST(Extrapolate, ZeroGminInterceptOfLine) {
  std::map<std::string, double> current;
  EXPECT_EQ(extrapolate(solves({{"VPWR", {2.5e-12, 40.0}}, {"VGND", {-2.5e-12, -40.0}}}), {}, current), "");
  ASSERT_EQ(current.size(), 2u);
  EXPECT_NEAR(current.at("VPWR"), 2.5e-12, 1e-12 * 2.5e-12);
  EXPECT_NEAR(current.at("VGND"), -2.5e-12, 1e-12 * 2.5e-12);
}

TEST(Extrapolate, MiddleJustInsideOnePercent) {
  double line = on_line(1e-9, 1000.0);
  for (double sign : {1.0, -1.0}) {
    std::map<std::string, double> current;
    auto three = solves({{"VPWR", {1e-9, 1000.0}}, {"VGND", {-1e-9, -1000.0}}}, {{"VPWR", sign * 0.0099 * line}});
    EXPECT_EQ(extrapolate(three, {}, current), "") << sign;
    three = solves({{"VPWR", {1e-9, 1000.0}}, {"VGND", {-1e-9, -1000.0}}}, {{"VGND", sign * 0.0099 * line}});
    EXPECT_EQ(extrapolate(three, {}, current), "") << sign;
  }
}

TEST(Extrapolate, MiddleJustPastOnePercentFails) {
  double line = on_line(1e-9, 1000.0);
  for (double sign : {1.0, -1.0}) {
    std::map<std::string, double> current;
    auto three = solves({{"VPWR", {1e-9, 1000.0}}, {"VGND", {-1e-9, -1000.0}}}, {{"VPWR", sign * 0.0101 * line}});
    EXPECT_NE(extrapolate(three, {}, current).find("VPWR"), std::string::npos) << sign;
    three = solves({{"VPWR", {1e-9, 1000.0}}, {"VGND", {-1e-9, -1000.0}}}, {{"VGND", sign * 0.0101 * line}});
    EXPECT_NE(extrapolate(three, {}, current).find("VGND"), std::string::npos) << sign;
  }
}

TEST(Extrapolate, TenFemtoampereFloor) {
  for (double sign : {1.0, -1.0}) {
    std::map<std::string, double> current;
    EXPECT_EQ(extrapolate(solves({{"VPB", {1e-13, 0.0}}}, {{"VPB", sign * 0.99e-14}}), {}, current), "") << sign;
    EXPECT_NE(extrapolate(solves({{"VPB", {1e-13, 0.0}}}, {{"VPB", sign * 1.01e-14}}), {}, current), "") << sign;
  }
}

TEST(Extrapolate, WrongSolveCountFails) {
  std::map<std::string, double> current;
  auto three = solves({{"VPWR", {1e-9, 1000.0}}});
  EXPECT_NE(extrapolate({three[0], three[2]}, {}, current), "");
  EXPECT_NE(extrapolate({three[0], three[1], three[1], three[2]}, {}, current), "");
  EXPECT_NE(extrapolate({}, {}, current), "");
}

TEST(Extrapolate, GminThatDoesNotFallFails) {
  std::map<std::string, double> current;
  auto three = solves({{"VPWR", {1e-9, 1000.0}}});
  EXPECT_NE(extrapolate({three[2], three[1], three[0]}, {}, current), "");
  EXPECT_NE(extrapolate({three[0], three[2], three[1]}, {}, current), "");
  EXPECT_NE(extrapolate({three[0], three[1], three[1]}, {}, current), "");
  three[2].gmin = 0;
  EXPECT_NE(extrapolate(three, {}, current), "");
}

TEST(Extrapolate, PinMissingFromAnySolveFails) {
  for (size_t missing = 0; missing < 3; ++missing) {
    std::map<std::string, double> current;
    auto three = solves({{"VPWR", {1e-9, 1000.0}}, {"VPB", {2e-12, 10.0}}});
    three[missing].current.erase("VPB");
    EXPECT_NE(extrapolate(three, {}, current), "") << "VPB missing from solve " << missing;
  }
}

TEST(Extrapolate, NotANumberCurrentFails) {
  for (size_t broken = 0; broken < 3; ++broken) {
    std::map<std::string, double> current;
    auto three = solves({{"VPWR", {1e-9, 1000.0}}});
    three[broken].current["VPWR"] = not_a_number;
    EXPECT_NE(extrapolate(three, {}, current), "") << "not a number in solve " << broken;
  }
}

TEST(SumFailure, JustInsideOnePercentOfLargest) {
  // largest first, then last
  EXPECT_EQ(sum_failure({{"VGND", -1e-9}, {"VPB", 0.4e-9}, {"VPWR", 0.6e-9 + 0.99e-11}}, {}), "");
  EXPECT_EQ(sum_failure({{"VGND", -0.6e-9}, {"VNB", -0.4e-9 - 0.99e-11}, {"VPWR", 1e-9}}, {}), "");
}

TEST(SumFailure, JustPastOnePercentOfLargestFails) {
  EXPECT_NE(sum_failure({{"VGND", -1e-9}, {"VPB", 0.4e-9}, {"VPWR", 0.6e-9 + 1.01e-11}}, {}), "");
  EXPECT_NE(sum_failure({{"VGND", -0.6e-9}, {"VNB", -0.4e-9 - 1.01e-11}, {"VPWR", 1e-9}}, {}), "");
}

TEST(SumFailure, TenFemtoampereFloor) {
  EXPECT_EQ(sum_failure({{"VGND", -1e-13}, {"VPWR", 1e-13 + 0.99e-14}}, {}), "");
  EXPECT_EQ(sum_failure({{"VGND", -1e-13 - 0.99e-14}, {"VPWR", 1e-13}}, {}), "");
  EXPECT_NE(sum_failure({{"VGND", -1e-13}, {"VPWR", 1e-13 + 1.01e-14}}, {}), "");
  EXPECT_NE(sum_failure({{"VGND", -1e-13 - 1.01e-14}, {"VPWR", 1e-13}}, {}), "");
}

TEST(SumFailure, NotANumberFails) {
  EXPECT_NE(sum_failure({{"VGND", -1e-9}, {"VPWR", not_a_number}}, {}), "");
}

TEST(OutputFailure, JustInsideTenPercent) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const cell::Cell& cell = inverter();
  double vdd = 1.62;
  EXPECT_EQ(output_failure(cell, cell.states[0], cell::Mode::powered, vdd, {{"Y", vdd - 0.099 * vdd}}, {}), "");
  EXPECT_EQ(output_failure(cell, cell.states[1], cell::Mode::powered, vdd, {{"Y", 0.099 * vdd}}, {}), "");
}

TEST(OutputFailure, JustPastTenPercentFails) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const cell::Cell& cell = inverter();
  double vdd = 1.62;
  EXPECT_NE(output_failure(cell, cell.states[0], cell::Mode::powered, vdd, {{"Y", vdd - 0.101 * vdd}}, {}), "");
  EXPECT_NE(output_failure(cell, cell.states[1], cell::Mode::powered, vdd, {{"Y", 0.101 * vdd}}, {}), "");
}

TEST(OutputFailure, MissingOrGarbledOutputFails) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const cell::Cell& cell = inverter();
  EXPECT_NE(output_failure(cell, cell.states[0], cell::Mode::powered, 1.8, {}, {}), "");
  EXPECT_NE(output_failure(cell, cell.states[0], cell::Mode::powered, 1.8, {{"A", 1.8}}, {}), "");
  EXPECT_NE(output_failure(cell, cell.states[0], cell::Mode::powered, 1.8, {{"Y", not_a_number}}, {}), "");
  EXPECT_NE(output_failure(cell, cell.states[1], cell::Mode::powered, 1.8, {{"Y", not_a_number}}, {}), "");
}

TEST(LeakageBench, SourcesOnInputsAndPgPinsOnly) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const cell::Cell& cell = inverter();
  LeakageBench bench(cell, cases + "/sky130_fd_sc_hd__inv_1.spice", sky130().models(), "tt",
                     URRAIL_TESTS "/../decks/leakage.sp", nullptr);
  const std::set<std::string> driven = {"A", "VGND", "VNB", "VPB", "VPWR"};

  for (const auto& state : cell.states) {
    std::string deck = bench.deck(state, cell::Mode::powered, 85, 1.62, 0);
    std::istringstream lines(deck);
    std::string line;
    std::set<std::string> nodes;
    bool instance = false;
    while (std::getline(lines, line)) {
      if (line.rfind("Xdut ", 0) == 0) {
        EXPECT_EQ(line, "Xdut A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1");
        instance = true;
      }
      if (line.empty() || (line[0] != 'V' && line[0] != 'v')) continue;
      std::istringstream words(line);
      std::string name, node, ground;
      words >> name >> node >> ground;
      EXPECT_EQ(name, "V_" + node) << line;
      EXPECT_EQ(ground, "0") << line;
      EXPECT_TRUE(driven.count(node)) << line;
      nodes.insert(node);
    }
    EXPECT_TRUE(instance) << deck;
    EXPECT_EQ(nodes, driven) << state.when;
    EXPECT_EQ(deck.find("V_Y"), std::string::npos);
    EXPECT_EQ(deck.rfind("* urrail leakage sky130_fd_sc_hd__inv_1 powered " + state.when + " at 85 C and 1.62 V\n", 0),
              0u);
  }
}

TEST(StateFromJson, RoundTrip) {
  StateResult result;
  result.when = "!A&B";
  result.ok = true;
  result.attempt = 2;
  result.current = {{"VPWR", 1.5e-12}, {"VGND", -1.5e-12}};
  result.voltage = {{"Y", 1.8}};
  StateResult back = state_from_json(to_json(result));
  EXPECT_EQ(back.when, result.when);
  EXPECT_TRUE(back.ok);
  EXPECT_EQ(back.attempt, 2);
  EXPECT_EQ(back.current, result.current);
  EXPECT_EQ(back.voltage, result.voltage);
}

TEST(StateFromJson, GarbledThrows) {
  EXPECT_THROW(state_from_json(nlohmann::json::parse("[1, 2]")), spice::CacheError);
  EXPECT_THROW(state_from_json({{"when", "A"}, {"ok", true}}), spice::CacheError);
  EXPECT_THROW(state_from_json({{"when", 3}, {"ok", true}, {"attempt", 0}, {"current", {}}, {"voltage", {}}}),
               spice::CacheError);
  EXPECT_THROW(state_from_json({{"when", "A"}, {"ok", "yes"}, {"attempt", 0}, {"current", {}}, {"voltage", {}}}),
               spice::CacheError);
}

TEST(ReadResult, GarbledFileThrows) {
  EXPECT_THROW(read_result(cases + "/results/truncated.json"), std::runtime_error);
  EXPECT_THROW(read_result(cases + "/results/missing_field.json"), std::runtime_error);
  EXPECT_THROW(read_result(cases + "/results/absent.json"), std::runtime_error);
}

TEST(SameVoltage, Nanovolt) {
  EXPECT_TRUE(same_voltage(1.62, 1.62 + 0.9e-9));
  EXPECT_FALSE(same_voltage(1.62, 1.62 + 1.1e-9));
}

namespace {

// the source's branch current of a capacitor of the given farads, and of a conductance beside it
std::vector<std::complex<double>> branch(const std::vector<double>& farads, double siemens = 0) {
  std::vector<double> frequencies = PinCapLimits{}.frequencies;
  std::vector<std::complex<double>> out;
  for (size_t i = 0; i < farads.size(); ++i)
    out.emplace_back(-siemens, -2 * M_PI * frequencies[i] * farads[i]);
  return out;
}

PinCapacitance pin(const std::string& name, const std::string& when, double level, double farads) {
  return {name, when, level, true, "", farads};
}

}

TEST(CapacitanceFrom, MiddlePointOfAFlatSweep) {
  double farads = 0;
  EXPECT_EQ(capacitance_from(PinCapLimits{}.frequencies, branch({2e-15, 2e-15, 2e-15}, 1e-12), {}, farads), "");
  EXPECT_NEAR(farads, 2e-15, 1e-27);
}

TEST(CapacitanceFrom, JustInsideAndJustPastOnePercent) {
  double farads = 0;
  auto frequencies = PinCapLimits{}.frequencies;
  EXPECT_EQ(capacitance_from(frequencies, branch({2.0199e-15, 2e-15, 1.9801e-15}), {}, farads), "");
  EXPECT_NE(capacitance_from(frequencies, branch({2.0201e-15, 2e-15, 2e-15}), {}, farads), "");
  EXPECT_NE(capacitance_from(frequencies, branch({2e-15, 2e-15, 1.9799e-15}), {}, farads), "");
}

TEST(CapacitanceFrom, MissingNegativeOrNotANumberFails) {
  double farads = 7;
  auto frequencies = PinCapLimits{}.frequencies;
  EXPECT_NE(capacitance_from(frequencies, branch({2e-15, 2e-15}), {}, farads), "");
  EXPECT_NE(capacitance_from({}, {}, {}, farads), "");
  EXPECT_NE(capacitance_from(frequencies, branch({-2e-15, -2e-15, -2e-15}), {}, farads), "");
  EXPECT_NE(capacitance_from(frequencies, branch({2e-15, not_a_number, 2e-15}), {}, farads), "");
  EXPECT_DOUBLE_EQ(farads, 7);
}

TEST(MeanCapacitance, EachPinOverItsStatesAndLevels) {
  auto mean = mean_capacitance({pin("A", "!A&!B", 0, 2e-15), pin("A", "!A&B", 0, 2.2e-15), pin("A", "A&!B", 1.8, 1.8e-15),
                                pin("A", "A&B", 1.8, 1.6e-15), pin("B", "!A&!B", 0, 1e-15), pin("B", "!A&B", 1.8, 1.2e-15)});
  ASSERT_EQ(mean.size(), 2u);
  EXPECT_NEAR(mean.at("A"), 1.9e-15, 1e-27);
  EXPECT_NEAR(mean.at("B"), 1.1e-15, 1e-27);
}

TEST(MeanCapacitance, FailedMeasurementThrows) {
  PinCapacitance failed = pin("A", "A", 1.8, 0);
  failed.ok = false;
  failed.failure = "pin A in A: no convergence";
  EXPECT_THROW(mean_capacitance({pin("A", "!A", 0, 2e-15), failed}), cell::CellError);
  EXPECT_THROW(mean_capacitance({failed, pin("A", "!A", 0, 2e-15)}), cell::CellError);
}

TEST(PinCapFromJson, RoundTripAndGarbled) {
  PinCapacitance read = pin_cap_from_json(to_json(pin("TE_B", "A&TE_B", 1.8, 3.5e-15)));
  EXPECT_EQ(read.pin, "TE_B");
  EXPECT_EQ(read.when, "A&TE_B");
  EXPECT_DOUBLE_EQ(read.level, 1.8);
  EXPECT_DOUBLE_EQ(read.farads, 3.5e-15);
  EXPECT_TRUE(read.ok);
  EXPECT_THROW(pin_cap_from_json(nlohmann::json{{"pin", "A"}, {"when", "A"}}), spice::CacheError);
}

namespace {

const std::vector<double> band = {1e7, 2e7, 5e7, 1e8, 3e8};

RailState rail_state(const std::string& when, double conductance, double resistance, double capacitance) {
  RailState state;
  state.arc = "VPWR";
  state.when = when;
  state.ok = true;
  state.conductance = conductance;
  state.frequencies = band;
  for (double frequency : band) state.admittance.push_back(fit::rail_admittance(conductance, resistance, capacitance, frequency));
  return state;
}

const cell::PgArc vpwr_arc{"VPWR", "VGND", {"VPWR", "VPB"}};

}

TEST(RailCombine, MeanOfTheStatesAndTheirLeastAndGreatestC) {
  std::vector<RailState> states = {rail_state("!A", 2e-12, 1200, 2.6e-15), rail_state("A", 4e-11, 400, 1.7e-15)};
  for (bool swapped : {false, true}) {
    if (swapped) std::swap(states[0], states[1]);
    RailArc arc = combine(vpwr_arc, states);
    EXPECT_EQ(arc.power, "VPWR");
    EXPECT_EQ(arc.ground, "VGND");
    EXPECT_EQ(arc.moved, vpwr_arc.moved);
    EXPECT_EQ(arc.states, 2);
    EXPECT_NEAR(arc.conductance, 2.1e-11, 1e-24);
    for (size_t i = 0; i < band.size(); ++i)
      EXPECT_NEAR(std::abs(arc.admittance[i] - 0.5 * (states[0].admittance[i] + states[1].admittance[i])), 0.0,
                  1e-12 * std::abs(arc.admittance[i]));

    // each state's own fit gives its C back, and the mean lies between them
    EXPECT_NEAR(arc.capacitance_min, 1.7e-15, 1.7e-21);
    EXPECT_EQ(arc.state_min, "A");
    EXPECT_NEAR(arc.capacitance_max, 2.6e-15, 2.6e-21);
    EXPECT_EQ(arc.state_max, "!A");
    EXPECT_GT(arc.capacitance, 1.7e-15);
    EXPECT_LT(arc.capacitance, 2.6e-15);
  }
}

TEST(RailCombine, OneStateGivesItsOwnFit) {
  RailArc arc = combine(vpwr_arc, {rail_state("", 0.0, 2100, 34.6e-15)});
  EXPECT_NEAR(arc.resistance, 2100, 2100e-6);
  EXPECT_NEAR(arc.capacitance, 34.6e-15, 34.6e-21);
  EXPECT_LT(arc.worst_relative, 1e-9);
}

TEST(RailCombine, FailedOrUnlikeStatesThrow) {
  EXPECT_THROW(combine(vpwr_arc, {}), cell::CellError);
  RailState failed = rail_state("A", 1e-12, 400, 1.7e-15);
  failed.ok = false;
  failed.failure = "at gmin 1e-13: output Y at 1.8 V where 0 is expected";
  EXPECT_THROW(combine(vpwr_arc, {rail_state("!A", 1e-12, 400, 1.7e-15), failed}), cell::CellError);
  RailState other_band = rail_state("A", 1e-12, 400, 1.7e-15);
  other_band.frequencies[2] = 6e7;
  EXPECT_THROW(combine(vpwr_arc, {rail_state("!A", 1e-12, 400, 1.7e-15), other_band}), cell::CellError);
  RailState other_arc = rail_state("A", 1e-12, 400, 1.7e-15);
  other_arc.arc = "KAPWR";
  EXPECT_THROW(combine(vpwr_arc, {other_arc}), cell::CellError);

  // a rail that is no series RC
  RailState pure = rail_state("A", 0.0, 400, 1.7e-15);
  for (size_t i = 0; i < band.size(); ++i) pure.admittance[i] = {0.0, 2 * M_PI * band[i] * 1.7e-15};
  EXPECT_THROW(combine(vpwr_arc, {pure}), fit::FitError);
}

TEST(RailState, JsonRoundTripAndGarbled) {
  RailState state = rail_state("!A&B", 3e-12, 900, 2.2e-15);
  state.attempt = 2;
  RailState back = rail_state_from_json(to_json(state));
  EXPECT_EQ(back.arc, state.arc);
  EXPECT_EQ(back.when, state.when);
  EXPECT_EQ(back.attempt, 2);
  EXPECT_EQ(back.conductance, state.conductance);
  EXPECT_EQ(back.frequencies, state.frequencies);
  EXPECT_EQ(back.admittance, state.admittance);

  auto entry = to_json(state);
  entry["admittance"]["real"].erase(0);
  EXPECT_THROW(rail_state_from_json(entry), spice::CacheError);
  entry = to_json(state);
  entry["frequencies"].erase(0);
  EXPECT_THROW(rail_state_from_json(entry), spice::CacheError);
  entry = to_json(state);
  entry.erase("conductance");
  EXPECT_THROW(rail_state_from_json(entry), spice::CacheError);
}

TEST(RailArc, JsonRoundTripAndGarbled) {
  RailArc arc = combine(vpwr_arc, {rail_state("!A", 2e-12, 1200, 2.6e-15), rail_state("A", 4e-11, 400, 1.7e-15)});
  RailArc back = rail_arc_from_json(to_json(arc));
  EXPECT_EQ(back.moved, arc.moved);
  EXPECT_EQ(back.resistance, arc.resistance);
  EXPECT_EQ(back.capacitance_max, arc.capacitance_max);
  EXPECT_EQ(back.state_min, arc.state_min);
  EXPECT_EQ(back.admittance, arc.admittance);
  auto entry = to_json(arc);
  entry.erase("resistance");
  EXPECT_THROW(rail_arc_from_json(entry), std::runtime_error);
}

TEST(DevicePaths, EveryMosfetUnderTheBenchInstance) {
  std::string netlist = cases + "/rail/hand.spice";
  EXPECT_EQ(device_paths(netlist, "rail_cell"),
            (std::vector<std::string>{"m.xdut.x0.msky130_fd_pr__nfet_01v8", "m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt"}));
  EXPECT_THROW(device_paths(netlist, "rail_diode"), cell::CellError);
  EXPECT_THROW(device_paths(netlist, "rail_resistor"), cell::CellError);
  EXPECT_THROW(device_paths(netlist, "rail_empty"), cell::CellError);
  EXPECT_THROW(device_paths(netlist, "rail_absent"), cell::CellError);
}

TEST(LiveArcs, PrimaryOffLeavesTheKeepAliveRail) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Cell buffer = cell::describe(sky130(), "sky130_fd_sc_hd__lpflow_clkbufkapwr_1",
                                     {"A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"});
  EXPECT_EQ(live_arcs(buffer, cell::Mode::powered).size(), 2u);
  auto off = live_arcs(buffer, cell::Mode::primary_off);
  ASSERT_EQ(off.size(), 1u);
  EXPECT_EQ(off[0].power, "KAPWR");
  EXPECT_EQ(off[0].moved, (std::vector<std::string>{"KAPWR", "VPB"}));
}
