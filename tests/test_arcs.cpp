#include "cell/cell.hpp"
#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "measure/arcs.hpp"
#include "measure/simulator.hpp"
#include "verify/energy.hpp"
#include "verify/verify.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <set>
#include <unistd.h>

namespace fs = std::filesystem;
using namespace urrail;
using namespace urrail::measure;

namespace {

const double not_a_number = std::numeric_limits<double>::quiet_NaN();

const cell::Kit& sky130() {
  static const cell::Kit kit(cell::read_settings(URRAIL_TESTS "/../urrail.toml"));
  return kit;
}

cell::Cell described(const std::string& name, const std::vector<std::string>& ports) {
  return cell::describe(sky130(), "sky130_fd_sc_hd__" + name, ports);
}

const cell::TimingArc& timing(const cell::Cell& cell, const std::string& related_pin, const std::string& type) {
  for (const auto& arc : cell.timing)
    if (arc.related_pin == related_pin && arc.type == type) return arc;
  throw std::runtime_error(cell.name + " has no " + type + " arc from " + related_pin);
}

const cell::ArcEdge* find_edge(const std::vector<cell::ArcEdge>& edges, const std::string& side_label,
                               bool input_rise) {
  for (const auto& edge : edges)
    if (edge.side_label == side_label && edge.input_rise == input_rise) return &edge;
  return nullptr;
}

struct ScratchFolder {
  fs::path path = fs::temp_directory_path() / ("urrail_arcs_" + std::to_string(getpid()));
  ScratchFolder() {
    fs::remove_all(path);
    fs::create_directories(path);
  }
  ~ScratchFolder() { fs::remove_all(path); }
};

// synthetic transients of an inverter's falling output
const double vdd = 1.8;
const double transition = 10e-12;
const double ramp_start = ArcLimits{}.start;
const double ramp_duration = transition / 0.6;
const double fall_start = 40e-12;
const double fall_duration = 50e-12;

double ramp(double time, double start, double duration, double from, double to) {
  if (time <= start) return from;
  if (time >= start + duration) return to;
  return from + (to - from) * (time - start) / duration;
}

double triangle(double time, double start, double width, double height) {
  double middle = start + 0.5 * width;
  if (time <= start || time >= start + width) return 0;
  return height * (time <= middle ? (time - start) : (start + width - time)) / (0.5 * width);
}

// a sample every half picosecond to 1 ns, and every span_stride of them from 50 to 80 ps
std::vector<double> samples(int span_stride = 1) {
  std::vector<double> time;
  for (int k = 0; k <= 2000; k += (k >= 100 && k < 160) ? span_stride : 1) time.push_back(k * 0.5e-12);
  return time;
}

Transient falling(const std::vector<double>& time, double output_floor = 0, double ground_scale = 1) {
  Transient transient;
  transient.time = time;
  for (auto& name : {"V_A", "V_VGND", "V_VNB", "V_VPB", "V_VPWR", "V_LOAD"}) transient.current[name] = {};
  for (double t : time) {
    transient.input.push_back(ramp(t, ramp_start, ramp_duration, 0, vdd));
    transient.output.push_back(ramp(t, fall_start, fall_duration, vdd, output_floor));
    double input = triangle(t, ramp_start, ramp_duration, 5e-6);
    double crowbar = triangle(t, 30e-12, 30e-12, 3e-6);
    double load = triangle(t, fall_start, fall_duration, 20e-6);
    transient.current["V_A"].push_back(input);
    transient.current["V_VPWR"].push_back(crowbar);
    transient.current["V_LOAD"].push_back(load);
    transient.current["V_VGND"].push_back(-ground_scale * (input + crowbar + load));
    transient.current["V_VPB"].push_back(0);
    transient.current["V_VNB"].push_back(0);
  }
  transient.supply = {"V_VPB", "V_VPWR"};
  return transient;
}

// the same inverter's rising output, the input falling
Transient rising(const std::vector<double>& time) {
  Transient transient;
  transient.time = time;
  for (auto& name : {"V_A", "V_VGND", "V_VNB", "V_VPB", "V_VPWR", "V_LOAD"}) transient.current[name] = {};
  for (double t : time) {
    transient.input.push_back(ramp(t, ramp_start, ramp_duration, vdd, 0));
    transient.output.push_back(ramp(t, fall_start, fall_duration, 0, vdd));
    double input = -triangle(t, ramp_start, ramp_duration, 5e-6);
    double crowbar = triangle(t, 30e-12, 30e-12, 3e-6);
    double load = triangle(t, fall_start, fall_duration, 20e-6);
    transient.current["V_A"].push_back(input);
    transient.current["V_VPWR"].push_back(crowbar + load);
    transient.current["V_LOAD"].push_back(-load);
    transient.current["V_VGND"].push_back(-(input + crowbar));
    transient.current["V_VPB"].push_back(0);
    transient.current["V_VNB"].push_back(0);
  }
  transient.supply = {"V_VPB", "V_VPWR"};
  return transient;
}

const cell::TimingArc inverting{"Y", "A", "negative_unate", "combinational", ""};
const cell::ArcEdge input_rise{{}, "", true, false};
const cell::ArcEdge input_fall{{}, "", false, true};

Measured measured_fall(const Transient& transient, const Thresholds& thresholds = {}) {
  return measure_transient(transient, inverting, input_rise, thresholds, vdd, transition, transient.time.back(),
                           ArcLimits{});
}

ArcsResult small_result() {
  ArcsResult result;
  result.cell = "sky130_fd_sc_hd__nand2_1";
  result.netlist = "build/netlists/sky130_fd_sc_hd__nand2_1.spice";
  result.netlist_sha256 = "3f1c9a0e5b7d2c4e6f8a1b3c5d7e9f0a2b4c6d8e0f1a3b5c7d9e1f2a4b6c8d0e";
  result.models = "/opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice";
  result.section = "tt";
  result.thresholds.input_rise = 0.45;
  result.thresholds.output_fall = 0.55;
  result.thresholds.lower_rise = 0.1;
  result.thresholds.upper_rise = 0.9;
  result.thresholds.derate = 0.6;
  result.thresholds.max_transition = 1.5e-9;

  ArcResult arc;
  arc.arc = {"Y", "A", "negative_unate", "combinational", ""};
  arc.edges = {{{{"B", true}}, "B", true, false}, {{{"B", true}}, "B", false, true}};
  arc.index_1 = {10e-12, 0.755e-9, 1.5e-9};
  arc.index_2 = {0.5e-15, 17.25e-15};
  arc.splits_1 = 1;
  arc.centre_ratio = 0.83;
  arc.centre_where = "3.825e-10 s, 8.875e-15 F";

  EdgeRun fall;
  fall.ok = true;
  fall.delay = 21.7e-12;
  fall.transition = 18.4e-12;
  fall.edge = 28.3e-12;
  fall.start = 20e-12;
  fall.window = 0.213e-9;
  fall.peak = 41.2e-6;
  fall.passes = 1;
  fall.charge = {{"V_A", 3.41e-15}, {"V_VGND", -3.25e-15}, {"V_VPWR", -0.16e-15}};
  fall.leakage = {{"V_A", 0}, {"V_VGND", -1.3e-12}, {"V_VPWR", 1.1e-12}};
  EdgeRun rise = fall;
  rise.delay = 27.9e-12;
  rise.transition = 35.2e-12;
  rise.passes = 2;
  rise.charge = {{"V_A", -0.72e-15}, {"V_LOAD", -0.5e-15}, {"V_VGND", 0.04e-15}, {"V_VPWR", 1.18e-15}};
  arc.points = {{10e-12, 0.5e-15, {fall, rise}}, {1.5e-9, 17.25e-15, {fall, rise}}};

  ArcResult alone;
  alone.arc = {"Y", "A", "", "still", ""};
  alone.edges = {{{{"B", false}}, "!B", true, false}, {{{"B", false}}, "!B", false, false}};
  alone.index_1 = {10e-12, 1.5e-9};
  alone.index_2 = {0.5e-15};
  alone.points = {{10e-12, 0.5e-15, {fall, rise}}, {1.5e-9, 0.5e-15, {fall, rise}}};

  result.corners = {{"tt_085C_1v44", 85, 1.44, 17.25e-15, {arc}, {alone}}};
  return result;
}

}

TEST(ArcBalance, InputChargeClosesTheSupplyAgainstGround) {
  // inv_1 at 85 C and 1.44 V, A rising into 0.5 fF
  std::map<std::string, double> charge = {{"V_VPWR", -0.16e-15}, {"V_VGND", -3.25e-15}, {"V_A", 3.41e-15}};
  EXPECT_EQ(balance_failure(charge, ArcLimits{}.balance), "");

  charge.erase("V_A");
  EXPECT_NE(balance_failure(charge, ArcLimits{}.balance), "");
}

TEST(ArcBalance, JustInsideOnePercentPasses) {
  for (double sign : {1.0, -1.0}) {
    std::map<std::string, double> first = {{"V_A", sign * 1e-15}, {"V_VGND", sign * -0.6e-15},
                                           {"V_VPWR", sign * (-0.4e-15 + 0.0099e-15)}};
    std::map<std::string, double> last = {{"V_A", sign * (-0.4e-15 + 0.0099e-15)}, {"V_VGND", sign * -0.6e-15},
                                          {"V_VPWR", sign * 1e-15}};
    EXPECT_EQ(balance_failure(first, 0.01), "") << sign;
    EXPECT_EQ(balance_failure(last, 0.01), "") << sign;
  }
}

TEST(ArcBalance, JustPastOnePercentFails) {
  for (double sign : {1.0, -1.0}) {
    std::map<std::string, double> first = {{"V_A", sign * 1e-15}, {"V_VGND", sign * -0.6e-15},
                                           {"V_VPWR", sign * (-0.4e-15 + 0.0101e-15)}};
    std::map<std::string, double> last = {{"V_A", sign * (-0.4e-15 + 0.0101e-15)}, {"V_VGND", sign * -0.6e-15},
                                          {"V_VPWR", sign * 1e-15}};
    EXPECT_NE(balance_failure(first, 0.01), "") << sign;
    EXPECT_NE(balance_failure(last, 0.01), "") << sign;
  }
}

TEST(ArcBalance, NotANumberFails) {
  std::map<std::string, double> charge = {{"V_VPWR", -0.16e-15}, {"V_VGND", -3.25e-15}, {"V_A", 3.41e-15}};
  for (const auto& entry : charge) {
    auto broken = charge;
    broken[entry.first] = not_a_number;
    EXPECT_NE(balance_failure(broken, 0.01).find(entry.first), std::string::npos) << entry.first;
  }
}

TEST(ArcBalance, EmptyMapFails) { EXPECT_NE(balance_failure({}, 0.01), ""); }

TEST(ArcCrossing, FirstAndLastInEachDirection) {
  std::vector<double> time = {0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12, 7e-12};
  std::vector<double> value = {0, 0.4, 1.0, 0.2, 0, 0.8, 1.0, 0.3};

  auto first_rise = first_crossing(time, value, 0.5, true);
  auto last_rise = last_crossing(time, value, 0.5, true);
  auto first_fall = first_crossing(time, value, 0.5, false);
  auto last_fall = last_crossing(time, value, 0.5, false);
  ASSERT_TRUE(first_rise && last_rise && first_fall && last_fall);
  EXPECT_NEAR(*first_rise, (1 + 0.1 / 0.6) * 1e-12, 1e-24);
  EXPECT_NEAR(*last_rise, (4 + 0.5 / 0.8) * 1e-12, 1e-24);
  EXPECT_NEAR(*first_fall, (2 + 0.5 / 0.8) * 1e-12, 1e-24);
  EXPECT_NEAR(*last_fall, (6 + 0.5 / 0.7) * 1e-12, 1e-24);
}

TEST(ArcCrossing, NoneWhereTheLevelIsNeverCrossed) {
  std::vector<double> time = {0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12, 7e-12};
  std::vector<double> value = {0, 0.4, 1.0, 0.2, 0, 0.8, 1.0, 0.3};
  for (double level : {1.5, -0.1})
    for (bool rising : {true, false}) {
      EXPECT_FALSE(first_crossing(time, value, level, rising)) << level << " " << rising;
      EXPECT_FALSE(last_crossing(time, value, level, rising)) << level << " " << rising;
    }
}

TEST(ArcIntegral, TrapezoidsOverARamp) {
  // one microampere a picosecond, on uneven steps
  std::vector<double> time = {0, 1e-12, 2e-12, 4e-12};
  std::vector<double> value = {0, 1e-6, 2e-6, 4e-6};
  EXPECT_NEAR(integral(time, value, 4e-12), 8e-18, 1e-30);
  EXPECT_NEAR(integral(time, value, 2e-12), 2e-18, 1e-30);
}

TEST(ArcIntegral, EndInsideAnIntervalIsInterpolated) {
  std::vector<double> time = {0, 1e-12, 2e-12, 4e-12};
  std::vector<double> value = {0, 1e-6, 2e-6, 4e-6};
  EXPECT_NEAR(integral(time, value, 3e-12), 4.5e-18, 1e-30);
  EXPECT_NEAR(integral(time, value, 0.5e-12), 0.125e-18, 1e-30);
}

TEST(ArcIntegral, EndPastTheLastTimeThrows) {
  std::vector<double> time = {0, 1e-12, 2e-12, 4e-12};
  std::vector<double> value = {0, 1e-6, 2e-6, 4e-6};
  EXPECT_THROW(integral(time, value, 4.1e-12), std::invalid_argument);
}

TEST(LargestStep, StepEndingAtTheSpansStartIsNotCounted) {
  std::vector<double> time = {0, 10e-12, 11e-12, 12e-12, 13e-12, 20e-12};
  EXPECT_NEAR(largest_step(time, 10e-12, 13e-12), 1e-12, 1e-24);
}

TEST(LargestStep, StepInsideTheSpanIsCounted) {
  std::vector<double> time = {0, 10e-12, 11e-12, 12.5e-12, 13e-12, 20e-12};
  EXPECT_NEAR(largest_step(time, 10e-12, 13e-12), 1.5e-12, 1e-24);
}

TEST(QuietTime, SumOfTheSuppliesEndsWhenItsStepMeanFallsUnderTheFraction) {
  Transient transient;
  for (int k = 0; k <= 10; ++k) transient.time.push_back(k * 1e-12);
  std::vector<double> early = {0, 1e-3, 5e-4, 2e-5, 5e-6, 0, 0, 0, 0, 0, 0};
  std::vector<double> late = {0, 2e-4, 1e-4, 5e-5, 3e-5, 2e-5, 1.5e-5, 1.1e-5, 5e-6, 0, 0};
  std::vector<double> ground = {0, -1.2e-3, -6e-4, -7e-5, -3.5e-5, -2e-5, -1.5e-5, -1.1e-5, -5e-6, 0, 0};
  std::vector<double> input = {0, 0, 0, 0, 0, 0, 0, 0, 0, 5e-4, 5e-4};

  // the step means of the sum peak at 9e-4 and are 1.3e-5 over the step to 7 ps and 8e-6 over the next; the
  // ground's and the input's currents are no supply's
  transient.current = {{"V_VPWR", early}, {"V_VPB", late}, {"V_VGND", ground}, {"V_A", input}};
  transient.supply = {"V_VPWR", "V_VPB"};
  EXPECT_DOUBLE_EQ(quiet_time(transient, 0.01), transient.time[7]);
  transient.supply = {"V_VPB", "V_VPWR"};
  EXPECT_DOUBLE_EQ(quiet_time(transient, 0.01), transient.time[7]);
}

TEST(QuietTime, RingingFromStepToStepIsAveragedAway) {
  Transient transient;
  for (int k = 0; k <= 8; ++k) transient.time.push_back(k * 1e-12);
  transient.current = {{"V_VPWR", {0, 1e-3, 1e-3, 0, 4e-5, -4e-5, 4e-5, -4e-5, 4e-5}}};
  transient.supply = {"V_VPWR"};
  EXPECT_DOUBLE_EQ(quiet_time(transient, 0.01), transient.time[4]);
}

TEST(QuietTime, MissingSupplyThrows) {
  Transient transient;
  for (int k = 0; k <= 3; ++k) transient.time.push_back(k * 1e-12);
  transient.current = {{"V_VPWR", {0, 1e-3, 0, 0}}, {"V_VGND", {0, -1e-3, 0, 0}}};
  transient.supply = {"V_VPWR", "V_VPB"};
  EXPECT_THROW(quiet_time(transient, 0.01), std::invalid_argument);
}

TEST(ArcInterpolate, BilinearOffTheGrid) {
  std::vector<double> index_1 = {1, 2, 4}, index_2 = {10, 20, 50};
  std::vector<std::vector<double>> values = {{1, 2, 4}, {3, 7, 5}, {6, 11, 17}};

  for (size_t i = 0; i < 3; ++i)
    for (size_t j = 0; j < 3; ++j)
      EXPECT_DOUBLE_EQ(interpolate(index_1, index_2, values, index_1[i], index_2[j]), values[i][j]) << i << " " << j;
  EXPECT_NEAR(interpolate(index_1, index_2, values, 1.5, 30), 4.5, 1e-12);
  EXPECT_NEAR(interpolate(index_1, index_2, values, 1.25, 18), 2.9, 1e-12);
}

TEST(CurvatureMiss, ParabolaAgainstItsChordInTheFirstAndLastInterval) {
  std::vector<double> index = {0, 1, 3, 4};
  std::vector<double> square = {0, 1, 9, 16};
  EXPECT_NEAR(curvature_miss(index, square, 0), 0.25, 1e-12);
  EXPECT_NEAR(curvature_miss(index, square, 1), 1.0, 1e-12);
  EXPECT_NEAR(curvature_miss(index, square, 2), 0.25, 1e-12);
  EXPECT_NEAR(curvature_miss(index, {2, 4, 8, 10}, 1), 0.0, 1e-12);
}

TEST(CurvatureMiss, ShortLineOrIntervalPastItsEndThrows) {
  EXPECT_THROW(curvature_miss({0, 1}, {0, 1}, 0), std::invalid_argument);
  EXPECT_THROW(curvature_miss({0, 1, 2}, {0, 1}, 0), std::invalid_argument);
  EXPECT_THROW(curvature_miss({0, 1, 2}, {0, 1, 4}, 2), std::invalid_argument);
}

TEST(ArcInterpolate, LastInterval) {
  std::vector<double> index_1 = {1, 2, 4}, index_2 = {10, 20, 50};
  std::vector<std::vector<double>> values = {{1, 2, 4}, {3, 7, 5}, {6, 11, 17}};
  EXPECT_NEAR(interpolate(index_1, index_2, values, 2.5, 26), 8.0, 1e-12);
}

TEST(ArcInterpolate, CellCentreIsTheMeanOfItsCorners) {
  std::vector<double> index_1 = {1, 2, 4}, index_2 = {10, 20, 50};
  std::vector<std::vector<double>> values = {{1, 2, 4}, {3, 7, 5}, {6, 11, 17}};
  EXPECT_NEAR(interpolate(index_1, index_2, values, 1.5, 15), (1 + 3 + 2 + 7) / 4.0, 1e-12);
  EXPECT_NEAR(interpolate(index_1, index_2, values, 3, 35), (7 + 11 + 5 + 17) / 4.0, 1e-12);
  EXPECT_NEAR(interpolate(index_1, index_2, values, 3, 15), (3 + 6 + 7 + 11) / 4.0, 1e-12);
}

TEST(ArcIndex, GeometricStepsInEqualRatios) {
  auto index = geometric(10e-12, 1.5e-9, 7);
  ASSERT_EQ(index.size(), 7u);
  EXPECT_EQ(index.front(), 10e-12);
  EXPECT_EQ(index.back(), 1.5e-9);
  double ratio = std::pow(150.0, 1.0 / 6);
  for (size_t i = 1; i < index.size(); ++i) EXPECT_NEAR(index[i] / index[i - 1], ratio, 1e-12 * ratio) << i;

  // the kit's own index_1 for these ends, which it cuts to six figures
  std::vector<double> kit = {0.01e-9, 0.0230506e-9, 0.0531329e-9, 0.122474e-9, 0.282311e-9, 0.650743e-9, 1.5e-9};
  for (size_t i = 0; i < kit.size(); ++i) EXPECT_NEAR(index[i], kit[i], 1e-5 * kit[i]) << i;
}

TEST(ArcIndex, BadGeometricInputThrows) {
  EXPECT_THROW(geometric(0, 1.5e-9, 7), std::invalid_argument);
  EXPECT_THROW(geometric(-10e-12, 1.5e-9, 7), std::invalid_argument);
  EXPECT_THROW(geometric(1.5e-9, 10e-12, 7), std::invalid_argument);
  EXPECT_THROW(geometric(10e-12, 10e-12, 7), std::invalid_argument);
  EXPECT_THROW(geometric(10e-12, 1.5e-9, 1), std::invalid_argument);
  EXPECT_THROW(geometric(not_a_number, 1.5e-9, 7), std::invalid_argument);
  EXPECT_THROW(geometric(10e-12, not_a_number, 7), std::invalid_argument);
}

TEST(MeasureTransient, DelayAndTransitionAsConstructed) {
  Measured measured = measured_fall(falling(samples()));
  const EdgeRun& run = measured.run;
  ASSERT_TRUE(run.ok) << run.failure;
  double edge = ramp_start + 0.5 * ramp_duration;
  EXPECT_NEAR(run.edge, edge, 1e-16);
  EXPECT_NEAR(run.delay, fall_start + 0.5 * fall_duration - edge, 1e-16);
  EXPECT_NEAR(run.transition, 0.6 * fall_duration, 1e-16);
  EXPECT_NEAR(run.window, fall_start + 0.8 * fall_duration + 5 * 0.6 * fall_duration, 1e-16);
  EXPECT_FALSE(measured.steps_long);
  EXPECT_FALSE(measured.window_short);

  double sum = 0;
  for (const auto& [source, charge] : run.charge) sum += charge;
  EXPECT_EQ(run.charge.size(), 6u);
  EXPECT_EQ(run.leakage.size(), 6u);
  EXPECT_NEAR(sum, 0, 1e-6 * run.charge.at("V_LOAD"));
  EXPECT_NEAR(run.charge.at("V_LOAD"), 0.5 * 20e-6 * fall_duration, 1e-6 * 0.5 * 20e-6 * fall_duration);
  EXPECT_NEAR(run.peak, 3e-6, 1e-12);
}

TEST(MeasureTransient, DisableEndsWhenTheHeldOutputsCurrentFallsUnderATenthOfItsHeldValue) {
  const cell::TimingArc disable{"Z", "TE_B", "positive_unate", "three_state_disable", ""};
  const cell::ArcEdge high_to_off{{{"A", true}}, "A", true, false};
  Transient transient;
  transient.time = samples();
  transient.supply = {"V_VPWR"};
  for (double t : transient.time) {
    transient.input.push_back(ramp(t, ramp_start, ramp_duration, 0, vdd));
    transient.output.push_back(vdd);
    // 40 uA held, a bump of 60 uA from 30 to 60 ps after the edge, then a fall to zero from 60 to 100 ps
    double held = t < 60e-12 ? 40e-6 : (t < 100e-12 ? 40e-6 * (100e-12 - t) / 40e-12 : 0.0);
    double bump = triangle(t, 30e-12, 30e-12, 60e-6);
    transient.current["V_VPWR"].push_back(held + bump);
    transient.current["V_HOLD"].push_back(-(held + bump));
  }
  auto measured = measure_transient(transient, disable, high_to_off, Thresholds{}, vdd, transition,
                                    transient.time.back(), ArcLimits{});
  ASSERT_TRUE(measured.run.ok) << measured.run.failure;
  // a tenth of the 40 uA held at the operating point is reached at 96 ps, where a tenth of the bump's 100 uA would be
  // at 90 ps
  double edge = ramp_start + 0.5 * ramp_duration;
  EXPECT_NEAR(measured.run.delay, 96e-12 - edge, 1e-15);
  // the turn-off from 36 uA at 64 ps to 4 uA at 96 ps
  EXPECT_NEAR(measured.run.transition, 32e-12, 1e-15);

  transient.current.erase("V_HOLD");
  EXPECT_FALSE(measure_transient(transient, disable, high_to_off, Thresholds{}, vdd, transition,
                                 transient.time.back(), ArcLimits{}).run.ok);
}

TEST(MeasureTransient, DisableWindowEndsSettleTransitionsAfterTheTurnOff) {
  const cell::TimingArc disable{"Z", "TE_B", "positive_unate", "three_state_disable", ""};
  const cell::ArcEdge high_to_off{{{"A", true}}, "A", true, false};
  Transient transient;
  transient.time = samples();
  transient.edge_start = ramp_start;
  transient.supply = {"V_VPWR"};
  for (double t : transient.time) {
    transient.input.push_back(ramp(t, ramp_start, ramp_duration, 0, vdd));
    transient.output.push_back(vdd);
    // 40 uA held until 60 ps and off at 100 ps; TE_B takes its ramp's charge, then 2 uA peaking at 120 ps as the
    // driver's gate moves, both returned through VGND
    double held = t < 60e-12 ? 40e-6 : (t < 100e-12 ? 40e-6 * (100e-12 - t) / 40e-12 : 0.0);
    double enable = triangle(t, ramp_start, ramp_duration, 5e-6) + triangle(t, 90e-12, 60e-12, 2e-6);
    transient.current["V_VPWR"].push_back(held);
    transient.current["V_HOLD"].push_back(-held);
    transient.current["V_TE_B"].push_back(enable);
    transient.current["V_VGND"].push_back(-enable);
  }

  // off at 96 ps after a turn-off of 32 ps, so that the window ends five turn-offs later, at 256 ps, long after the
  // supply is quiet
  ArcLimits limits;
  double end = 96e-12 + limits.settle_transitions * 32e-12;
  auto measured = measure_transient(transient, disable, high_to_off, Thresholds{}, vdd, transition, end + 1e-15,
                                    limits);
  ASSERT_TRUE(measured.run.ok) << measured.run.failure;
  const EdgeRun& run = measured.run;
  EXPECT_NEAR(run.edge + run.delay, 96e-12, 1e-15);
  EXPECT_NEAR(run.transition, 32e-12, 1e-15);
  EXPECT_NEAR(run.window, end, 1e-15);
  double enable_charge = 0.5 * 5e-6 * ramp_duration + 0.5 * 2e-6 * 60e-12;
  EXPECT_NEAR(run.charge.at("V_TE_B"), enable_charge, 1e-3 * enable_charge);
  EXPECT_NEAR(run.charge.at("V_VGND"), -enable_charge, 1e-3 * enable_charge);
  EXPECT_NEAR(run.charge.at("V_VPWR"), 40e-6 * (60e-12 - ramp_start) + 0.5 * 40e-6 * 40e-12, 1e-21);

  // a transient that stops just before that end is short
  auto short_stop = measure_transient(transient, disable, high_to_off, Thresholds{}, vdd, transition, end - 1e-15,
                                      limits);
  EXPECT_FALSE(short_stop.run.ok);
  EXPECT_TRUE(short_stop.window_short);
}

TEST(MeasureTransient, TransitionOfEachOutputEdgeBetweenItsOwnThresholds) {
  // rise 10% to 90% and fall 30% to 70%, then the other way round
  for (bool swapped : {false, true}) {
    Thresholds thresholds;
    thresholds.lower_rise = swapped ? 0.3 : 0.1;
    thresholds.upper_rise = swapped ? 0.7 : 0.9;
    thresholds.lower_fall = swapped ? 0.1 : 0.3;
    thresholds.upper_fall = swapped ? 0.9 : 0.7;

    Measured fall = measured_fall(falling(samples()), thresholds);
    ASSERT_TRUE(fall.run.ok) << fall.run.failure;
    EXPECT_NEAR(fall.run.transition, (swapped ? 0.8 : 0.4) * fall_duration, 1e-16) << swapped;
    EXPECT_NEAR(fall.interval_start, fall_start + (swapped ? 0.1 : 0.3) * fall_duration, 1e-16) << swapped;

    Transient transient = rising(samples());
    Measured rise = measure_transient(transient, inverting, input_fall, thresholds, vdd, transition,
                                      transient.time.back(), ArcLimits{});
    ASSERT_TRUE(rise.run.ok) << rise.run.failure;
    double edge = ramp_start + 0.5 * ramp_duration;
    EXPECT_NEAR(rise.run.edge, edge, 1e-16) << swapped;
    EXPECT_NEAR(rise.run.delay, fall_start + 0.5 * fall_duration - edge, 1e-16) << swapped;
    EXPECT_NEAR(rise.run.transition, (swapped ? 0.4 : 0.8) * fall_duration, 1e-16) << swapped;
    EXPECT_NEAR(rise.interval_start, fall_start + (swapped ? 0.3 : 0.1) * fall_duration, 1e-16) << swapped;
  }
}

TEST(MeasureTransient, OutputThatNeverCrossesFails) {
  // still at its rail at the end, as behind a slow stage, which asks for a longer window
  Measured flat = measured_fall(falling(samples(), vdd));
  EXPECT_FALSE(flat.run.ok);
  EXPECT_NE(flat.run.failure, "");
  EXPECT_TRUE(flat.window_short);

  // ending away from where it goes by just over a tenth of the swing, which no longer window helps
  Measured away = measured_fall(falling(samples(), 1.101 * vdd));
  EXPECT_FALSE(away.run.ok);
  EXPECT_FALSE(away.window_short);
  Measured near = measured_fall(falling(samples(), 1.099 * vdd));
  EXPECT_TRUE(near.window_short);

  // still on its way down at the end, which asks for a longer window
  Measured halfway = measured_fall(falling(samples(), 0.6 * vdd));
  EXPECT_FALSE(halfway.run.ok);
  EXPECT_NE(halfway.run.failure, "");
  EXPECT_TRUE(halfway.window_short);
}

TEST(MeasureTransient, DelayThresholdAtTwentyPercent) {
  double edge = ramp_start + 0.5 * ramp_duration;
  double early_edge = ramp_start + 0.2 * ramp_duration;

  Thresholds output;
  output.output_fall = 0.2;
  Measured measured = measured_fall(falling(samples()), output);
  ASSERT_TRUE(measured.run.ok) << measured.run.failure;
  EXPECT_NEAR(measured.run.delay, fall_start + 0.8 * fall_duration - edge, 1e-16);
  EXPECT_NEAR(measured.run.transition, 0.6 * fall_duration, 1e-16);

  // the rising output's threshold leaves a falling output alone
  Thresholds other;
  other.output_rise = 0.2;
  measured = measured_fall(falling(samples()), other);
  ASSERT_TRUE(measured.run.ok) << measured.run.failure;
  EXPECT_NEAR(measured.run.delay, fall_start + 0.5 * fall_duration - edge, 1e-16);

  Thresholds input;
  input.input_rise = 0.2;
  measured = measured_fall(falling(samples()), input);
  ASSERT_TRUE(measured.run.ok) << measured.run.failure;
  EXPECT_NEAR(measured.run.edge, early_edge, 1e-16);
  EXPECT_NEAR(measured.run.delay, fall_start + 0.5 * fall_duration - early_edge, 1e-16);

  Thresholds both = output;
  both.input_rise = 0.2;
  measured = measured_fall(falling(samples()), both);
  ASSERT_TRUE(measured.run.ok) << measured.run.failure;
  EXPECT_NEAR(measured.run.delay, fall_start + 0.8 * fall_duration - early_edge, 1e-16);
}

TEST(MeasureTransient, SourcesThatDoNotBalanceFail) {
  Measured measured = measured_fall(falling(samples(), 0, 0.9));
  EXPECT_FALSE(measured.run.ok);
  EXPECT_NE(measured.run.failure.find("sum"), std::string::npos) << measured.run.failure;
  EXPECT_FALSE(measured.steps_long);
}

TEST(MeasureTransient, StepPastATenthOfTheOutputSpanIsLong) {
  // the output's span is 30 ps, from 50 to 80 ps
  Measured fine = measured_fall(falling(samples(5)));
  EXPECT_TRUE(fine.run.ok) << fine.run.failure;
  EXPECT_FALSE(fine.steps_long);

  Measured coarse = measured_fall(falling(samples(10)));
  EXPECT_FALSE(coarse.run.ok);
  EXPECT_TRUE(coarse.steps_long);
  EXPECT_NEAR(coarse.interval_start, fall_start + 0.2 * fall_duration, 1e-16);
  EXPECT_NEAR(coarse.interval_end, fall_start + 0.8 * fall_duration, 1e-16);
}

TEST(ArcCircuit, EachKindOfArcLoadsACircuitOfItsOwn) {
  // the simulator keeps a loaded circuit while the name stays, and an enable deck has sources that the others lack
  const cell::TimingArc combinational{"Z", "A", "positive_unate", "combinational", ""};
  const cell::TimingArc enable{"Z", "TE_B", "negative_unate", "three_state_enable", ""};
  const cell::TimingArc disable{"Z", "TE_B", "positive_unate", "three_state_disable", ""};
  std::set<std::string> names = {circuit_name(combinational), circuit_name(enable), circuit_name(disable),
                                 input_circuit};
  EXPECT_EQ(names.size(), 4u);
  for (const auto& name : names) EXPECT_FALSE(name.empty());
  for (const auto* arc : {&combinational, &enable, &disable})
    EXPECT_NE(circuit_name(*arc).rfind(clocked_circuit, 0), 0u) << arc->type;

  // the same name for every arc of one kind into one output, and another for another output, whose load differs
  EXPECT_EQ(circuit_name(enable), circuit_name({"Z", "A", "positive_unate", "three_state_enable", "B"}));
  EXPECT_NE(circuit_name(enable), circuit_name({"Y", "TE_B", "negative_unate", "three_state_enable", ""}));
  EXPECT_EQ(circuit_name({"Y", "B", "negative_unate", "combinational", ""}), circuit_name(inverting));
  EXPECT_NE(circuit_name({"SUM", "A", "positive_unate", "combinational", ""}),
            circuit_name({"COUT", "A", "positive_unate", "combinational", ""}));
}

TEST(ArcCircuit, ArcsOfEachCircuitTogetherInTheOrderOfTheirFirst) {
  // fa_1's arcs alternate between its outputs, and a circuit loaded again for each run took seconds a transient
  const cell::TimingArc cout_a{"COUT", "A", "positive_unate", "combinational", ""};
  const cell::TimingArc sum_a{"SUM", "A", "positive_unate", "combinational", ""};
  const cell::TimingArc cout_b{"COUT", "B", "positive_unate", "combinational", ""};
  const cell::TimingArc sum_b{"SUM", "B", "negative_unate", "combinational", ""};
  auto groups = arcs_by_circuit({cout_a, sum_a, cout_b, sum_b});
  ASSERT_EQ(groups.size(), 2u);
  ASSERT_EQ(groups[0].size(), 2u);
  ASSERT_EQ(groups[1].size(), 2u);
  EXPECT_EQ(groups[0][0].label(), cout_a.label());
  EXPECT_EQ(groups[0][1].label(), cout_b.label());
  EXPECT_EQ(groups[1][0].label(), sum_a.label());
  EXPECT_EQ(groups[1][1].label(), sum_b.label());

  // the other order gives the other output first, and one output gives one group in its own order
  auto swapped = arcs_by_circuit({sum_b, cout_a, sum_a});
  ASSERT_EQ(swapped.size(), 2u);
  EXPECT_EQ(swapped[0][0].label(), sum_b.label());
  EXPECT_EQ(swapped[0][1].label(), sum_a.label());
  EXPECT_EQ(swapped[1][0].label(), cout_a.label());
  auto one = arcs_by_circuit({sum_b, sum_a});
  ASSERT_EQ(one.size(), 1u);
  EXPECT_EQ(one[0][0].label(), sum_b.label());
  EXPECT_TRUE(arcs_by_circuit({}).empty());
}

TEST(CircuitTopology, ValuesMayDifferElementsAndConnectionsMayNot) {
  std::string deck = "* case\n.param load=1e-15\nXdut A Y cell\nC_LOAD Y load_return {load}\nV_A A 0 pwl(0 0 1e-9 1.8)\n"
                     ".control\ntran 1e-12 1e-9\n.endc\n";
  std::string other_values = "* other\n.param load=2e-15\nXdut A Y cell\nC_LOAD Y load_return 3e-15\n"
                             "V_A A 0 pwl(0 1.8 2e-9 0 3e-9 0)\n.control\nop\n.endc\n";
  std::string other_output = "* case\n.param load=1e-15\nXdut A Y cell\nC_LOAD Z load_return {load}\n"
                             "V_A A 0 pwl(0 0 1e-9 1.8)\n.control\ntran 1e-12 1e-9\n.endc\n";
  std::string other_element = "* case\n.param load=1e-15\nXdut A Y cell\nC_LOAD Y load_return {load}\n"
                              "V_A A 0 pwl(0 0 1e-9 1.8)\nV_HOLD Y 0 dc 0\n.control\ntran 1e-12 1e-9\n.endc\n";
  EXPECT_EQ(topology(deck), topology(other_values));
  EXPECT_NE(topology(deck), topology(other_output));
  EXPECT_NE(topology(deck), topology(other_element));
}

TEST(ArcEdges, InverterRiseGivesFall) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Cell inv = described("inv_1", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
  auto edges = cell::arc_edges(inv, timing(inv, "A", "combinational"));
  ASSERT_EQ(edges.size(), 2u);
  for (const auto& edge : edges) {
    EXPECT_TRUE(edge.side.empty());
    EXPECT_EQ(edge.side_label, "");
    EXPECT_NE(edge.input_rise, edge.output_rise);
  }
  EXPECT_NE(edges[0].input_rise, edges[1].input_rise);
}

TEST(ArcEdges, NandTakesTheOtherInputHigh) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Cell nand = described("nand2_1", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"});
  auto edges = cell::arc_edges(nand, timing(nand, "A", "combinational"));
  ASSERT_EQ(edges.size(), 2u);
  for (const auto& edge : edges) {
    EXPECT_EQ(edge.side, (std::vector<std::pair<std::string, bool>>{{"B", true}}));
    EXPECT_EQ(edge.side_label, "B");
    EXPECT_NE(edge.input_rise, edge.output_rise);
  }
  EXPECT_NE(edges[0].input_rise, edges[1].input_rise);
}

TEST(ArcEdges, MuxSelectUnderBothSideStates) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Cell mux = described("mux2i_2", {"A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"});

  // the edges of every S arc of the kit, which are seen only where A0 and A1 differ
  std::vector<cell::ArcEdge> edges;
  for (const auto& arc : mux.timing) {
    if (arc.related_pin != "S") continue;
    try {
      auto found = cell::arc_edges(mux, arc);
      edges.insert(edges.end(), found.begin(), found.end());
    } catch (const cell::CellError& error) {
      ADD_FAILURE() << arc.sense << " arc " << arc.label() << ": " << error.what();
    }
  }
  std::set<std::string> sides;
  for (const auto& edge : edges) {
    sides.insert(edge.side_label);
    ASSERT_EQ(edge.side.size(), 2u);
    EXPECT_NE(edge.side[0].second, edge.side[1].second) << edge.side_label;
  }
  EXPECT_EQ(sides, (std::set<std::string>{"!A0&A1", "A0&!A1"}));

  // S rising lets Y follow A1 in place of A0
  const cell::ArcEdge* falls = find_edge(edges, "!A0&A1", true);
  const cell::ArcEdge* rises = find_edge(edges, "A0&!A1", true);
  ASSERT_TRUE(falls && rises);
  EXPECT_FALSE(falls->output_rise);
  EXPECT_TRUE(rises->output_rise);
  ASSERT_TRUE(find_edge(edges, "!A0&A1", false) && find_edge(edges, "A0&!A1", false));
  EXPECT_TRUE(find_edge(edges, "!A0&A1", false)->output_rise);
  EXPECT_FALSE(find_edge(edges, "A0&!A1", false)->output_rise);
}

TEST(ArcEdges, ThreeStateEnableAndDisable) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Cell ebufn = described("ebufn_4", {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"});

  auto enabling = cell::arc_edges(ebufn, timing(ebufn, "TE_B", "three_state_enable"));
  ASSERT_EQ(enabling.size(), 2u);
  const cell::ArcEdge* enable_low = find_edge(enabling, "!A", false);
  const cell::ArcEdge* enable_high = find_edge(enabling, "A", false);
  ASSERT_TRUE(enable_low && enable_high);
  EXPECT_FALSE(enable_low->output_rise);
  EXPECT_TRUE(enable_high->output_rise);

  // a disable arc's output rises when it leaves 0 for Z
  auto disabling = cell::arc_edges(ebufn, timing(ebufn, "TE_B", "three_state_disable"));
  ASSERT_EQ(disabling.size(), 2u);
  const cell::ArcEdge* disable_low = find_edge(disabling, "!A", true);
  const cell::ArcEdge* disable_high = find_edge(disabling, "A", true);
  ASSERT_TRUE(disable_low && disable_high);
  EXPECT_TRUE(disable_low->output_rise);
  EXPECT_FALSE(disable_high->output_rise);
}

TEST(StillEdges, EachInputAloneWhereNoOutputMoves) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Cell inv = described("inv_1", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
  EXPECT_TRUE(cell::still_edges(inv, "A").empty());

  cell::Cell nand = described("nand2_1", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"});
  auto edges = cell::still_edges(nand, "A");
  ASSERT_EQ(edges.size(), 2u);
  for (const auto& edge : edges) {
    EXPECT_EQ(edge.side_label, "!B");
    EXPECT_FALSE(edge.floating);
  }
  EXPECT_NE(edges[0].input_rise, edges[1].input_rise);

  // a mux's select moves nothing where its data inputs agree, and a data input nothing where it is not selected
  cell::Cell mux = described("mux2i_2", {"A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"});
  std::set<std::string> sides;
  for (const auto& edge : cell::still_edges(mux, "S")) sides.insert(edge.side_label);
  EXPECT_EQ(sides, (std::set<std::string>{"!A0&!A1", "A0&A1"}));
  sides.clear();
  for (const auto& edge : cell::still_edges(mux, "A0")) sides.insert(edge.side_label);
  EXPECT_EQ(sides, (std::set<std::string>{"!A1&S", "A1&S"}));

  // a three-state driver's data input moves nothing while the driver is off, and its enable always moves Z
  cell::Cell ebufn = described("ebufn_4", {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"});
  sides.clear();
  for (const auto& edge : cell::still_edges(ebufn, "A")) {
    sides.insert(edge.side_label);
    EXPECT_TRUE(edge.floating);
  }
  EXPECT_EQ(sides, (std::set<std::string>{"TE_B"}));
  EXPECT_TRUE(cell::still_edges(ebufn, "TE_B").empty());
  EXPECT_THROW(cell::still_edges(ebufn, "Z"), cell::CellError);
  EXPECT_THROW(cell::still_edges(ebufn, "C"), cell::CellError);
}

TEST(InternalEnergy, SuppliesLessLeakageOverTheWindowLessCV2OnARise) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Cell inv = described("inv_1", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
  cell::TimingArc arc = timing(inv, "A", "combinational");
  EdgeRun run;
  run.ok = true;
  run.start = 20e-12;
  run.window = 520e-12;
  run.charge = {{"V_A", -1e-15}, {"V_VPWR", 30e-15}, {"V_VPB", 0.5e-15}, {"V_VGND", -2e-15}, {"V_VNB", 0.0}};
  run.leakage = {{"V_A", 0.0}, {"V_VPWR", 2e-9}, {"V_VPB", 1e-9}, {"V_VGND", -3e-9}, {"V_VNB", 0.0}};
  cell::ArcEdge rise{{}, "", false, true}, fall{{}, "", true, false};
  double base = 1.8 * (30e-15 - 2e-9 * 500e-12 + 0.5e-15 - 1e-9 * 500e-12);
  auto rising = internal_energy(inv, arc, rise, run, 1.8, 10e-15);
  auto falling = internal_energy(inv, arc, fall, run, 1.8, 10e-15);
  ASSERT_EQ(rising.size(), 1u);
  EXPECT_NEAR(rising.at("VPWR"), base - 10e-15 * 1.8 * 1.8, 1e-24);
  EXPECT_NEAR(falling.at("VPWR"), base, 1e-24);

  // an input alone charges no load
  cell::TimingArc alone{"Y", "A", "", "still", ""};
  EXPECT_NEAR(internal_energy(inv, alone, rise, run, 1.8, 10e-15).at("VPWR"), base, 1e-24);

  cell::TimingArc disable = arc;
  disable.type = "three_state_disable";
  EXPECT_THROW(internal_energy(inv, disable, fall, run, 1.8, 10e-15), std::invalid_argument);
  EdgeRun failed = run;
  failed.ok = false;
  EXPECT_THROW(internal_energy(inv, arc, fall, failed, 1.8, 10e-15), std::invalid_argument);
  EdgeRun windowless = run;
  windowless.window = windowless.start;
  EXPECT_THROW(internal_energy(inv, arc, fall, windowless, 1.8, 10e-15), std::invalid_argument);
  EdgeRun wellless = run;
  wellless.charge.erase("V_VPB");
  EXPECT_THROW(internal_energy(inv, arc, fall, wellless, 1.8, 10e-15), std::runtime_error);
}

TEST(InternalEnergy, MeanOverTheEdgesOfOneOutputEdge) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Cell nand = described("nand2_1", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"});
  ArcResult arc;
  arc.arc = {"Y", "A", "negative_unate", "combinational", ""};
  arc.edges = {{{{"B", true}}, "B", false, true}, {{{"B", true}}, "B", true, false}, {{{"B", true}}, "B", false, true}};
  ArcPoint point{10e-12, 1e-15, {}};
  for (double charge : {10e-15, 2e-15, 20e-15}) {
    EdgeRun run;
    run.ok = true;
    run.start = 0;
    run.window = 1e-9;
    run.charge = {{"V_VPWR", charge}, {"V_VPB", 0.0}};
    run.leakage = {{"V_VPWR", 0.0}, {"V_VPB", 0.0}};
    point.runs.push_back(run);
  }
  EXPECT_NEAR(mean_energy(nand, arc, point, true, 1.8, "VPWR"), 1.8 * 15e-15 - 1e-15 * 1.8 * 1.8, 1e-24);
  EXPECT_NEAR(mean_energy(nand, arc, point, false, 1.8, "VPWR"), 1.8 * 2e-15, 1e-24);
  EXPECT_ANY_THROW(mean_energy(nand, arc, point, true, 1.8, "KAPWR"));
  point.runs.pop_back();
  EXPECT_ANY_THROW(mean_energy(nand, arc, point, true, 1.8, "VPWR"));
}

TEST(MeasureTransient, InputAloneKeepsItsOutputAndEndsFiveTransitionsAfterItsRamp) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Cell nand = described("nand2_1", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"});
  cell::TimingArc alone{"Y", "A", "", "still", ""};
  cell::ArcEdge edge{{{"B", false}}, "!B", true, false};
  Thresholds thresholds;
  ArcLimits limits;
  double transition = 60e-12, ramp = transition / 0.6;
  Transient transient;
  transient.edge_start = 20e-12;
  transient.supply = {"V_VPWR"};
  for (int k = 0; k <= 400; ++k) {
    double t = k * 2e-12;
    transient.time.push_back(t);
    transient.input.push_back(t <= 20e-12 ? 0.0 : t >= 20e-12 + ramp ? 1.8 : 1.8 * (t - 20e-12) / ramp);
    transient.output.push_back(1.8);
    // a pulse of supply current over the ramp, returned by the input
    double pulse = t > 20e-12 && t < 20e-12 + ramp ? 1e-5 : 0.0;
    transient.current["V_VPWR"].push_back(pulse);
    transient.current["V_A"].push_back(-pulse);
  }
  Measured measured = measure_transient(transient, alone, edge, thresholds, 1.8, transition, 0.8e-9, limits);
  ASSERT_TRUE(measured.run.ok) << measured.run.failure;
  EXPECT_NEAR(measured.run.window, 20e-12 + ramp + 5 * transition, 1e-15);
  EXPECT_EQ(measured.run.start, 20e-12);

  // the edge's coupling may move the output short of the middle of the swing, but it must end within a tenth of
  // the swing of its level
  Transient moved = transient;
  moved.output[40] = 0.901;
  EXPECT_TRUE(measure_transient(moved, alone, edge, thresholds, 1.8, transition, 0.8e-9, limits).run.ok);
  moved.output[40] = 0.899;
  EXPECT_FALSE(measure_transient(moved, alone, edge, thresholds, 1.8, transition, 0.8e-9, limits).run.ok);
  Transient ending = transient;
  ending.output.back() = 1.8 - 0.179;
  EXPECT_TRUE(measure_transient(ending, alone, edge, thresholds, 1.8, transition, 0.8e-9, limits).run.ok);
  ending.output.back() = 1.8 - 0.181;
  EXPECT_FALSE(measure_transient(ending, alone, edge, thresholds, 1.8, transition, 0.8e-9, limits).run.ok);

  // an output that is off floats where the edge's coupling leaves it
  cell::ArcEdge floating = edge;
  floating.floating = true;
  moved.output.back() = 0.5;
  EXPECT_TRUE(measure_transient(moved, alone, floating, thresholds, 1.8, transition, 0.8e-9, limits).run.ok);
}

TEST(ArcEdges, SenseAgainstTheFunctionThrows) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Cell inv = described("inv_1", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
  cell::TimingArc arc = timing(inv, "A", "combinational");
  arc.sense = "positive_unate";
  EXPECT_THROW(cell::arc_edges(inv, arc), cell::CellError);
}

TEST(ArcsJson, ReadBackEqualsWritten) {
  ArcsResult result = small_result();
  ArcsResult back = arcs_from_json(nlohmann::json::parse(to_json(result).dump(1)));
  EXPECT_EQ(to_json(back), to_json(result));

  EXPECT_EQ(back.cell, result.cell);
  EXPECT_EQ(back.thresholds.input_rise, 0.45);
  EXPECT_EQ(back.thresholds.derate, 0.6);
  ASSERT_EQ(back.corners.size(), 1u);
  EXPECT_EQ(back.corners[0].max_load, 17.25e-15);
  ASSERT_EQ(back.corners[0].arcs.size(), 1u);
  const ArcResult& arc = back.corners[0].arcs[0];
  EXPECT_EQ(arc.arc.label(), result.corners[0].arcs[0].arc.label());
  EXPECT_EQ(arc.arc.sense, "negative_unate");
  EXPECT_EQ(arc.arc.type, "combinational");
  EXPECT_EQ(arc.index_1, result.corners[0].arcs[0].index_1);
  ASSERT_EQ(arc.edges.size(), 2u);
  EXPECT_EQ(arc.edges[1].side, (std::vector<std::pair<std::string, bool>>{{"B", true}}));
  EXPECT_TRUE(arc.edges[1].output_rise);
  ASSERT_EQ(arc.points.size(), 2u);
  EXPECT_EQ(arc.points[1].runs[1].charge, result.corners[0].arcs[0].points[1].runs[1].charge);
  EXPECT_EQ(arc.points[0].runs[0].leakage.at("V_VGND"), -1.3e-12);

  ScratchFolder scratch;
  std::string path = (scratch.path / "arcs.json").string();
  write_arcs(path, result);
  EXPECT_EQ(to_json(read_arcs(path)), to_json(result));
}

TEST(ArcsJson, InputsOwnEdgesAndEachRunsStartReadBack) {
  ArcsResult result = small_result();
  ArcsResult back = arcs_from_json(nlohmann::json::parse(to_json(result).dump(1)));
  ASSERT_EQ(back.corners[0].still.size(), 1u);
  EXPECT_TRUE(back.corners[0].still[0].arc.still());
  EXPECT_EQ(back.corners[0].still[0].arc.label(), "A alone");
  EXPECT_EQ(back.corners[0].still[0].index_2, std::vector<double>{0.5e-15});
  EXPECT_EQ(back.corners[0].arcs[0].points[0].runs[0].start, 20e-12);

  nlohmann::json entry = to_json(result);
  entry["corners"][0].erase("still");
  EXPECT_ANY_THROW(arcs_from_json(entry));
  nlohmann::json startless = to_json(result);
  startless["corners"][0]["arcs"][0]["points"][0]["runs"][0].erase("start");
  EXPECT_ANY_THROW(arcs_from_json(startless));
}

TEST(ArcsJson, PointWithFewerRunsThanEdgesThrows) {
  nlohmann::json entry = to_json(small_result());
  entry["corners"][0]["arcs"][0]["points"][1]["runs"].erase(1);
  EXPECT_THROW(arcs_from_json(entry), std::runtime_error);
}

TEST(ArcsJson, GarbledFileThrows) {
  ScratchFolder scratch;
  std::string cut = (scratch.path / "cut.json").string();
  std::string dump = to_json(small_result()).dump(1);
  std::ofstream(cut) << dump.substr(0, dump.size() / 2);
  EXPECT_THROW(read_arcs(cut), std::runtime_error);

  std::string keyless = (scratch.path / "keyless.json").string();
  std::ofstream(keyless) << "{\"cell\": \"sky130_fd_sc_hd__nand2_1\"}\n";
  EXPECT_THROW(read_arcs(keyless), std::runtime_error);
}

TEST(Simulation, ArcWindowDoesNotWaitForTheFloatingStackNode) {
  cell::Settings settings = cell::read_settings("urrail.toml");
  cell::Kit kit{settings};
  std::string name = "sky130_fd_sc_hd__a222oi_1";
  std::string folder = "build/tests/arc_stack_node";
  fs::remove_all(folder);
  std::string netlist = folder + "/" + name + ".spice";
  verify::extract_cell(kit, name, folder + "/extract", netlist, "");
  cell::Cell a222oi = cell::describe(kit, name, cell::subckt_ports(netlist, name));

  // A1 rising with A2, B2 and C2 high: the node between B1 and B2, and that between C1 and C2, float
  const cell::TimingArc& arc = timing(a222oi, "A1", "combinational");
  auto edges = cell::arc_edges(a222oi, arc);
  const cell::ArcEdge* edge = find_edge(edges, "A2&!B1&B2&!C1&C2", true);
  ASSERT_TRUE(edge);
  EXPECT_FALSE(edge->output_rise);

  Simulator simulator;
  ArcLimits limits;
  ArcBench bench(a222oi, netlist, kit.models(), "tt", "decks/arc_tran.sp", thresholds(kit.reference()), nullptr,
                 simulator, limits);
  auto start = std::chrono::steady_clock::now();
  EdgeRun run;
  try {
    run = bench.run(arc, *edge, 85, 1.44, limits.first_transition, limits.first_load);
  } catch (const std::exception& error) {
    FAIL() << error.what();
  }
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::cout << name << " " << arc.label() << " under " << edge->side_label << ": " << seconds << " s, "
            << run.passes << " passes, window " << run.window << " s, delay " << run.delay << " s, transition "
            << run.transition << " s\n";

  ASSERT_TRUE(run.ok) << run.failure;
  EXPECT_GT(run.window, run.edge);
  EXPECT_LE(run.window, 20e-9);

  // the operating point before the edge, of every source, far below the edge's own current
  std::set<std::string> sources = {"V_LOAD"};
  for (const auto& pg : a222oi.pg_pins) sources.insert(source_name(pg.name));
  for (const auto& input : a222oi.inputs()) sources.insert(source_name(input));
  for (const auto& source : sources) {
    ASSERT_TRUE(run.leakage.count(source)) << source;
    EXPECT_TRUE(std::isfinite(run.leakage.at(source))) << source;
    EXPECT_LT(std::fabs(run.leakage.at(source)), 0.01 * run.peak) << source;
  }
  for (const auto& [source, charge] : run.charge) EXPECT_TRUE(run.leakage.count(source)) << source;
  EXPECT_EQ(run.leakage.size(), run.charge.size());
  EXPECT_EQ(balance_failure(run.charge, limits.balance), "");
}

namespace {

// one arc of nand2_1's A at 1.44 V whose rise and fall edges take the charges given, one point each
ArcResult charged_arc(const std::string& related, const std::vector<double>& rise, const std::vector<double>& fall) {
  ArcResult arc;
  arc.arc = {"Y", related, "negative_unate", "combinational", ""};
  std::string side = related == "A" ? "B" : "A";
  arc.edges = {{{{side, true}}, side, true, false}, {{{side, true}}, side, false, true}};
  for (size_t i = 0; i < rise.size(); ++i) {
    EdgeRun up, down;
    up.ok = down.ok = true;
    up.charge = {{"V_" + related, rise[i]}};
    down.charge = {{"V_" + related, fall[i]}};
    arc.points.push_back({10e-12 * (i + 1), 0.5e-15, {up, down}});
  }
  return arc;
}

}

TEST(SwitchingCapacitance, MedianOverPointsOfEachEdgeOverTheSwing) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Cell nand = described("nand2_1", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"});
  ArcCorner corner{"tt_085C_1v44", 85, 1.44, 17e-15, {charged_arc("A", {2.88e-15, 3.6e-15, 2.16e-15}, {-1.44e-15, -2.88e-15, -4.32e-15})}, {}};
  auto capacitance = switching_capacitance(nand, corner, "A");
  ASSERT_TRUE(capacitance);
  EXPECT_NEAR(capacitance->rise, 2e-15, 1e-21);
  EXPECT_NEAR(capacitance->fall, 2e-15, 1e-21);
  EXPECT_FALSE(switching_capacitance(nand, corner, "B"));
}

TEST(SwitchingCapacitance, LargestOverArcsInBothOrders) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Cell nand = described("nand2_1", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"});
  ArcResult small = charged_arc("A", {1.44e-15}, {-2.88e-15});
  ArcResult large = charged_arc("A", {2.88e-15}, {-1.44e-15});
  for (bool swapped : {false, true}) {
    ArcCorner corner{"tt_085C_1v44", 85, 1.44, 17e-15, {swapped ? large : small, swapped ? small : large}, {}};
    auto capacitance = switching_capacitance(nand, corner, "A");
    ASSERT_TRUE(capacitance);
    EXPECT_NEAR(capacitance->rise, 2e-15, 1e-21) << swapped;
    EXPECT_NEAR(capacitance->fall, 2e-15, 1e-21) << swapped;
  }
}

TEST(SwitchingCapacitance, MissingChargeOrEdgeThrows) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Cell nand = described("nand2_1", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"});
  ArcResult arc = charged_arc("A", {2.88e-15}, {-2.88e-15});
  arc.points[0].runs[1].charge.clear();
  EXPECT_ANY_THROW(switching_capacitance(nand, {"tt_085C_1v44", 85, 1.44, 17e-15, {arc}, {}}, "A"));

  ArcResult one_edge = charged_arc("A", {2.88e-15}, {-2.88e-15});
  one_edge.edges.pop_back();
  for (auto& point : one_edge.points) point.runs.pop_back();
  EXPECT_ANY_THROW(switching_capacitance(nand, {"tt_085C_1v44", 85, 1.44, 17e-15, {one_edge}, {}}, "A"));
  EXPECT_ANY_THROW(switching_capacitance(nand, {"tt_085C_1v44", 85, 1.44, 17e-15, {arc}, {}}, "C"));
}

TEST(AlterCommands, EverySourceAndLoadThatAParameterSets) {
  std::string deck = "* urrail arc case\n.option temp=85\n.param start=2e-11 duration=1e-10 load=5e-15 from_a=0 "
                     "to_a=1.8 level=1.8\nXdut A VGND VPWR Y cell\nV_VPWR VPWR 0 dc {level}\nV_VGND VGND 0 dc 0\n"
                     "V_A A 0 pwl(0 {from_a} {start+0*duration/2} {from_a+(to_a-from_a)*0/2} {start+1*duration/2} "
                     "{from_a+(to_a-from_a)*1/2} {start+2*duration/2} {from_a+(to_a-from_a)*2/2})\n"
                     "C_LOAD Y load_return {load}\nV_LOAD load_return 0 dc 0\nB_PULL Y 0 i=v(Y)*0\n.control\n"
                     "tran 1e-12 1e-9\n.endc\n.end\n";
  auto commands = alter_commands(deck, "case.sp");
  ASSERT_EQ(commands.size(), 3u);
  EXPECT_EQ(commands[0], "alter @v_vpwr[dc] = 1.8");
  EXPECT_EQ(commands[1], "alter @v_a[pwl] = [ 0 0 1.9999999999999999e-11 0 7.0000000000000004e-11 0.90000000000000002 "
                         "1.2e-10 1.8 ]");
  EXPECT_EQ(commands[2], "alter c_load = 5e-15");
}

TEST(AlterCommands, ElementAlterCannotTakeOrGarbledDeckThrows) {
  std::string head = "* case\n.param load=5e-15\n";
  for (std::string line : {"R_PULL Y 0 {load} tc1=1", "B_PULL Y 0 i={load}*v(Y)", "V_A A 0 sin(0 {load} 1e9)",
                                  "C_LOAD Y 0 {load", "C_LOAD Y 0 {other}", "V_A A 0 pwl(0 {load}"})
    EXPECT_ANY_THROW(alter_commands(head + line + "\n.end\n", "case.sp")) << line;
  EXPECT_ANY_THROW(alter_commands("* case\nC_LOAD Y 0 {load}\n.end\n", "case.sp"));
}

// the related pin's pwl that the bench gives by alter is the ramp that it then holds the input to
TEST(AlterCommands, ArcDeckRampAsTheBenchChecksIt) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  ScratchFolder scratch;
  cell::Cell nand = described("nand2_1", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"});
  std::string netlist = (scratch.path / "nand2_1.spice").string();
  std::ofstream(netlist) << ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n";
  Simulator simulator;
  Thresholds library = thresholds(sky130().reference());
  ArcBench bench(nand, netlist, sky130().models(), "tt", "decks/arc_tran.sp", library, nullptr, simulator);
  const cell::TimingArc& arc = timing(nand, "A", "combinational");
  auto edges = cell::arc_edges(nand, arc);
  const cell::ArcEdge* falling = find_edge(edges, "B", false);
  ASSERT_NE(falling, nullptr);
  double transition = 120e-12, vdd = 1.62;
  std::string deck = bench.deck(arc, *falling, 85, vdd, transition, 3e-15, 1e-9, 0.2e-9, 0.8e-9);

  std::vector<double> ramp_points, side_points;
  for (const auto& command : alter_commands(deck, "arc deck")) {
    std::istringstream words(command.substr(command.find('[', command.find('=')) + 1));
    std::vector<double>& points = command.rfind("alter @v_a[pwl]", 0) == 0   ? ramp_points
                                  : command.rfind("alter @v_b[pwl]", 0) == 0 ? side_points
                                                                              : ramp_points;
    if (command.rfind("alter @v_a[pwl]", 0) != 0 && command.rfind("alter @v_b[pwl]", 0) != 0) continue;
    for (std::string word; words >> word && word != "]";) points.push_back(std::stod(word));
  }
  ASSERT_GE(ramp_points.size(), 4u);
  ASSERT_EQ(ramp_points.size(), side_points.size());
  double start = ArcLimits{}.start, duration = bench.ramp(transition, false);
  EXPECT_EQ(ramp_points[0], 0);
  EXPECT_EQ(ramp_points[1], vdd);
  for (size_t k = 2; k + 1 < ramp_points.size(); k += 2) {
    double expected = vdd - vdd * (ramp_points[k] - start) / duration;
    EXPECT_NEAR(ramp_points[k + 1], expected, 1e-12) << "point " << k / 2;
    EXPECT_NEAR(side_points[k + 1], vdd, 1e-12) << "point " << k / 2;
  }
  EXPECT_NEAR(ramp_points[2], start, 1e-24);
  EXPECT_NEAR(ramp_points[ramp_points.size() - 2], start + duration, 1e-21);
  EXPECT_EQ(ramp_points.back(), 0);
}

TEST(SideInput, HeldLevelWithinAMillionthOfTheRail) {
  std::vector<double> time = {0, 0.1e-9, 0.2e-9, 0.3e-9, 1e-9, 2e-9, 3e-9};
  std::vector<double> held(time.size(), 1.8);
  EXPECT_EQ(side_input_failure(time, held, 1.8, 1.8, 0.2e-9, 2e-9, 1.8), "");
  auto past = held, inside = held;
  past[5] = 1.8 - 1.81e-6;
  inside[5] = 1.8 - 1.79e-6;
  EXPECT_NE(side_input_failure(time, past, 1.8, 1.8, 0.2e-9, 2e-9, 1.8), "");
  EXPECT_EQ(side_input_failure(time, inside, 1.8, 1.8, 0.2e-9, 2e-9, 1.8), "");
  auto spoiled = held;
  spoiled.back() = 2.93;
  EXPECT_NE(side_input_failure(time, spoiled, 1.8, 1.8, 0.2e-9, 2e-9, 1.8).find("2.93 V"), std::string::npos);
  auto nan = held;
  nan[1] = not_a_number;
  EXPECT_NE(side_input_failure(time, nan, 1.8, 1.8, 0.2e-9, 2e-9, 1.8), "");
  held.pop_back();
  EXPECT_NE(side_input_failure(time, held, 1.8, 1.8, 0.2e-9, 2e-9, 1.8), "");
}

TEST(SideInput, EnableHistoryFromTheOtherLevelIsFreeOnlyWhileItMoves) {
  std::vector<double> time = {0, 0.1e-9, 0.2e-9, 0.3e-9, 1e-9, 2e-9, 3e-9};
  std::vector<double> moving = {0, 0, 0, 1.8, 1.8, 1.8, 1.8};
  EXPECT_EQ(side_input_failure(time, moving, 0, 1.8, 0.2e-9, 2e-9, 1.8), "");
  auto early = moving;
  early[2] = 0.9;
  EXPECT_NE(side_input_failure(time, early, 0, 1.8, 0.2e-9, 2e-9, 1.8), "");
  auto late = moving;
  late[5] = 0.9;
  EXPECT_NE(side_input_failure(time, late, 0, 1.8, 0.2e-9, 2e-9, 1.8), "");
  auto between = moving;
  between[4] = 0.9;
  EXPECT_EQ(side_input_failure(time, between, 0, 1.8, 0.2e-9, 2e-9, 1.8), "");
}

namespace {

// a candidate file at 85 C and 1.8 V, with the kit's thresholds, holding the cell's pins as given
verify::CandidateLibrary energy_library(const std::string& cell, const std::string& pins) {
  std::string text =
      "library (\"case\") {\n  time_unit : \"1ns\" ;\n  voltage_unit : \"1V\" ;\n  capacitive_load_unit (1, \"pf\") ;\n"
      "  input_threshold_pct_rise : 50 ;\n  input_threshold_pct_fall : 50 ;\n  output_threshold_pct_rise : 50 ;\n"
      "  output_threshold_pct_fall : 50 ;\n  slew_lower_threshold_pct_rise : 20 ;\n  slew_upper_threshold_pct_rise : 80 ;\n"
      "  slew_lower_threshold_pct_fall : 20 ;\n  slew_upper_threshold_pct_fall : 80 ;\n  slew_derate_from_library : 1 ;\n"
      "  default_max_transition : 1.5 ;\n  nom_temperature : 85 ;\n  nom_voltage : 1.8 ;\n"
      "  operating_conditions (\"tt_085C_1v80\") {\n    temperature : 85 ;\n    voltage : 1.8 ;\n  }\n"
      "  cell (\"" + cell + "\") {\n" + pins + "  }\n}\n";
  return {"tt_085C_1v80.lib", liberty::read_text(text, "tt_085C_1v80.lib")};
}

std::string energy_table(const std::string& type, const std::string& value) {
  return "        " + type + " (\"power_outputs_1_3_3\") {\n          index_1 (\"0.01, 0.1, 1\") ;\n"
         "          index_2 (\"0.001, 0.01, 0.1\") ;\n          values (\"" + value + ", " + value + ", " + value +
         "\", \"" + value + ", " + value + ", " + value + "\", \"" + value + ", " + value + ", " + value + "\") ;\n        }\n";
}

// inv_1's output with its one internal_power group, whose tables hold the values given
std::string inverter_pins(const std::string& power) {
  return "    pin (\"A\") {\n      direction : input ;\n    }\n    pin (\"Y\") {\n      direction : output ;\n" + power +
         "      timing () {\n        related_pin : \"A\" ;\n        timing_type : combinational ;\n      }\n    }\n";
}

std::string inverter_power(const std::string& rise, const std::string& fall, const std::string& pg = "VPWR") {
  return "      internal_power () {\n        related_pg_pin : \"" + pg + "\" ;\n        related_pin : \"A\" ;\n" +
         (rise.empty() ? "" : energy_table("rise_power", rise)) + (fall.empty() ? "" : energy_table("fall_power", fall)) +
         "      }\n";
}

struct EnergyJudged {
  std::vector<verify::TimingCheck> checks;
  std::vector<std::string> failures;
  std::vector<std::string> calls;
};

// every output rise draws rise joules and every fall fall joules on VPWR
EnergyJudged judge_inverter(const std::string& pins, double rise, double fall) {
  cell::Cell inv = described("inv_1", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
  EnergyJudged judged;
  auto measure_edge = [&](const Thresholds&, const cell::TimingArc& arc, const cell::ArcEdge& edge, double temperature,
                          double vdd, double transition, double load) {
    judged.calls.push_back(arc.label() + " " + liberty::format_number(temperature) + " " + liberty::format_number(vdd) +
                           " " + liberty::format_number(transition) + " " + liberty::format_number(load));
    return std::map<std::string, double>{{"VPWR", edge.output_rise ? rise : fall}};
  };
  verify::judge_energy(inv, {energy_library(inv.name, pins)}, measure_edge, judged.checks, judged.failures);
  return judged;
}

}

TEST(EnergyCheck, JustPastFivePercentOrOneFemtojouleFails) {
  EXPECT_LE(verify::energy_ratio(104.9e-15, 100e-15), 1.0);
  EXPECT_GT(verify::energy_ratio(105.1e-15, 100e-15), 1.0);
  EXPECT_LE(verify::energy_ratio(95.1e-15, 100e-15), 1.0);
  EXPECT_GT(verify::energy_ratio(94.9e-15, 100e-15), 1.0);
  EXPECT_LE(verify::energy_ratio(2.99e-15, 2e-15), 1.0);
  EXPECT_GT(verify::energy_ratio(3.01e-15, 2e-15), 1.0);
  EXPECT_GT(verify::energy_ratio(not_a_number, 2e-15), 1.0);
}

TEST(EnergyCheck, EachTableAtTheCentreOfItsMiddleCellInItsOwnUnit) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  // 0.1 pJ written, 95.3 fJ and 95.2 fJ measured on the two edges: just inside and just past 5%
  auto judged = judge_inverter(inverter_pins(inverter_power("0.1", "0.1")), 95.3e-15, 95.2e-15);
  EXPECT_TRUE(judged.failures.empty()) << judged.failures.front();
  ASSERT_EQ(judged.checks.size(), 2u);
  EXPECT_EQ(judged.checks[0].table, "rise_power VPWR");
  EXPECT_NEAR(judged.checks[0].written, 100e-15, 1e-27);
  EXPECT_NEAR(judged.checks[0].transition, 0.055e-9, 1e-21);
  EXPECT_NEAR(judged.checks[0].load, 0.0055e-12, 1e-27);
  EXPECT_LE(judged.checks[0].ratio, 1.0);
  EXPECT_GT(judged.checks[1].ratio, 1.0);
  ASSERT_EQ(judged.calls.size(), 2u);
  EXPECT_EQ(judged.calls[0], "Y<A negative_unate 85 1.8 5.5e-11 5.5e-15");
}

TEST(EnergyCheck, WorstIsPickedInBothOrders) {
  verify::TimingCheck small{"c", "Y<A", "rise_power VPWR", "centre", 0, 0, 0, 0, 0.4};
  verify::TimingCheck large{"c", "Y<A", "fall_power VPWR", "centre", 0, 0, 0, 0, 1.2};
  EXPECT_EQ(verify::worst_of(std::vector<verify::TimingCheck>{small, large})->table, "fall_power VPWR");
  EXPECT_EQ(verify::worst_of(std::vector<verify::TimingCheck>{large, small})->table, "fall_power VPWR");
  verify::HandEnergy near{"a", "", 0, 0, 0, 0, 0, 0, 0, 0, 0.3}, far{"b", "", 0, 0, 0, 0, 0, 0, 0, 0, 0.9};
  EXPECT_EQ(verify::worst_of(std::vector<verify::HandEnergy>{near, far})->corner, "b");
  EXPECT_EQ(verify::worst_of(std::vector<verify::HandEnergy>{far, near})->corner, "b");
}

TEST(EnergyCheck, GarbledMissingOrExtraTableFails) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  auto garbled = judge_inverter(inverter_pins(inverter_power("0.01", "x")), 10e-15, 10e-15);
  ASSERT_EQ(garbled.failures.size(), 1u);
  EXPECT_NE(garbled.failures[0].find("fall_power"), std::string::npos) << garbled.failures[0];

  auto one_edge = judge_inverter(inverter_pins(inverter_power("0.01", "")), 10e-15, 10e-15);
  ASSERT_EQ(one_edge.failures.size(), 1u);
  EXPECT_NE(one_edge.failures[0].find("no fall_power"), std::string::npos) << one_edge.failures[0];
}

TEST(EnergyCheck, ArcWithoutItsGroupOnEveryPowerPinFails) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  auto missing = judge_inverter(inverter_pins(""), 10e-15, 10e-15);
  ASSERT_EQ(missing.failures.size(), 1u);
  EXPECT_NE(missing.failures[0].find("Y<A negative_unate on VPWR: no internal_power group"), std::string::npos)
      << missing.failures[0];
  EXPECT_TRUE(missing.calls.empty());

  auto other_rail = judge_inverter(inverter_pins(inverter_power("0.01", "0.01", "VGND")), 10e-15, 10e-15);
  ASSERT_EQ(other_rail.failures.size(), 1u);

  // an untimed cell holds none and is not judged
  auto untimed = judge_inverter("    pin (\"Y\") {\n      direction : output ;\n    }\n", 10e-15, 10e-15);
  EXPECT_TRUE(untimed.failures.empty());
  EXPECT_TRUE(untimed.checks.empty());
}

TEST(EnergyCheck, OwnIntegralLessTheOperatingPointsPowerAndTheLoad) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Cell inv = described("inv_1", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
  cell::TimingArc arc = timing(inv, "A", "combinational");
  Transient transient;
  // 1 nA of leakage, and 100 uA for 100 ps from 0.1 ns
  for (int k = 0; k <= 100; ++k) {
    double t = k * 10e-12;
    transient.time.push_back(t);
    double pulse = t > 100e-12 && t <= 200e-12 ? 100e-6 : 0.0;
    transient.current["V_VPWR"].push_back(1e-9 + pulse);
    transient.current["V_VPB"].push_back(0.0);
  }
  // the trapezoids ramp the pulse up over 10 ps and down over 10 ps
  double pulse = 1.8 * 100e-6 * 100e-12;
  cell::ArcEdge rise{{}, "", false, true}, fall{{}, "", true, false};
  EXPECT_NEAR(verify::own_energy(inv, arc, fall, transient, 50e-12, 800e-12, 1.8, 5e-15).at("VPWR"), pulse, 1e-20);
  EXPECT_NEAR(verify::own_energy(inv, arc, rise, transient, 50e-12, 800e-12, 1.8, 5e-15).at("VPWR"),
              pulse - 5e-15 * 1.8 * 1.8, 1e-20);
  EXPECT_THROW(verify::own_energy(inv, arc, fall, transient, 50e-12, 2e-9, 1.8, 5e-15), std::runtime_error);
  EXPECT_THROW(verify::own_energy(inv, arc, fall, transient, 50e-12, 50e-12, 1.8, 5e-15), std::runtime_error);
  transient.current.erase("V_VPB");
  EXPECT_THROW(verify::own_energy(inv, arc, fall, transient, 50e-12, 800e-12, 1.8, 5e-15), std::runtime_error);
}

TEST(EnergyCheck, HandCalculationJustPastFivePercentOrAnUnbalancedChargeFails) {
  verify::HandEnergy hand;
  hand.supply = 100e-15;
  hand.load_energy = 80e-15;
  hand.written = 15.1e-15;
  EXPECT_LE(verify::judge_hand(hand).ratio, 1.0);
  hand.written = 14.9e-15;
  EXPECT_GT(verify::judge_hand(hand).ratio, 1.0);
  hand.written = 24.9e-15;
  EXPECT_LE(verify::judge_hand(hand).ratio, 1.0);
  hand.written = 25.1e-15;
  EXPECT_GT(verify::judge_hand(hand).ratio, 1.0);
  hand.written = 20e-15;
  hand.imbalance = 0.0099;
  EXPECT_LE(verify::judge_hand(hand).ratio, 1.0);
  hand.imbalance = 0.0101;
  EXPECT_GT(verify::judge_hand(hand).ratio, 1.0);
  hand.imbalance = 0;
  hand.supply = 0;
  EXPECT_GT(verify::judge_hand(hand).ratio, 1.0);
  hand.supply = 100e-15;
  hand.written = not_a_number;
  EXPECT_GT(verify::judge_hand(hand).ratio, 1.0);
}
