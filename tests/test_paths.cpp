#include "cell/cell.hpp"
#include "cell/function.hpp"
#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "liberty/liberty.hpp"
#include "measure/arcs.hpp"
#include "spice/deck.hpp"
#include "verify/mapping.hpp"
#include "verify/paths.hpp"

#include "helpers.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>

namespace fs = std::filesystem;
using namespace urrail;
using namespace urrail::verify;
using namespace urrail::test;

namespace {

const std::string path_cases = URRAIL_TESTS "/cases/paths";

std::string chain(const std::string& body) {
  return "module chain (a, y);\n  input a;\n  output y;\n  wire n1, n2;\n" + body + "endmodule\n";
}

const std::string three_stages =
    "  sky130_fd_sc_hd__nand2_1 u1 (.A(1'b1), .B(a), .Y(n1));\n"
    "  sky130_fd_sc_hd__mux2i_2 u2 (.A0(1'b1), .A1(1'b0), .S(n1), .Y(n2));\n"
    "  sky130_fd_sc_hd__ebufn_4 u3 (.A(n2), .TE_B(1'b0), .Z(y));\n";

PathRun end_run(double sta, double spice, const std::string& name = "chain") {
  PathRun run;
  run.path = name;
  run.corner = "tt_085C_1v80";
  run.input_rise = true;
  run.points.push_back({"a", true, false, 0, 30e-12, 0, 30e-12});
  run.points.push_back({"y", true, true, sta, 50e-12, spice, 50e-12});
  return run;
}

measure::Thresholds library_thresholds() {
  measure::Thresholds thresholds;
  thresholds.lower_rise = thresholds.lower_fall = 0.2;
  thresholds.upper_rise = thresholds.upper_fall = 0.8;
  thresholds.derate = 1.0;
  return thresholds;
}

// a straight ramp between the rails, held before and after
std::vector<double> ramp(const std::vector<double>& time, double start, double duration, double vdd, bool rise) {
  std::vector<double> value;
  for (double t : time) {
    double fraction = std::clamp((t - start) / duration, 0.0, 1.0);
    value.push_back(rise ? fraction * vdd : (1 - fraction) * vdd);
  }
  return value;
}

}

TEST(PathBound, JustPastTenPercentFails) {
  EXPECT_FALSE(end_run(110.01e-12, 100e-12).pass());
  EXPECT_FALSE(end_run(89.99e-12, 100e-12).pass());
}

TEST(PathBound, JustInsideTenPercentPasses) {
  EXPECT_TRUE(end_run(109.99e-12, 100e-12).pass());
  EXPECT_TRUE(end_run(90.01e-12, 100e-12).pass());
}

TEST(PathBound, FailedRunOrZeroArrivalNeverPasses) {
  PathRun failed = end_run(100e-12, 100e-12);
  failed.failure = "ngspice: no convergence";
  EXPECT_FALSE(failed.pass());
  EXPECT_FALSE(end_run(0, 0).pass());
  EXPECT_FALSE(within_bound(std::nan("")));
}

TEST(PathDrivers, ThreeStateCellsOfTheChainOnly) {
  Netlist netlist = parse_verilog(chain(three_stages), "chain.v");
  auto cells = chain_cells();
  auto stages = trace_chain(netlist, "a", "y", cells);
  EXPECT_EQ(three_state_drivers(stages, cells), std::vector<std::string>{"sky130_fd_sc_hd__ebufn_4"});
  stages.pop_back();
  EXPECT_TRUE(three_state_drivers(stages, cells).empty());
  cells.erase("sky130_fd_sc_hd__mux2i_2");
  EXPECT_THROW(three_state_drivers(stages, cells), PathsError);
}

TEST(PathDrivers, MissThroughADriverListedAtEveryCornerIsExcused) {
  const std::string driver = "sky130_fd_sc_hd__ebufn_4";
  std::vector<std::string> corners = {"tt_085C_1v44", "tt_085C_1v80"};
  auto listed_at = [&](const std::vector<std::string>& where) {
    return [=](const std::string& key) {
      for (const auto& corner : where)
        if (key == "urrail:liberty:" + driver + "/" + corner + "/present") return true;
      return false;
    };
  };
  PathRun past = end_run(110.01e-12, 100e-12);
  EXPECT_TRUE(excused_by_drivers(past, {driver}, listed_at(corners), corners, "urrail"));
  EXPECT_FALSE(excused_by_drivers(past, {driver}, listed_at({"tt_085C_1v44"}), corners, "urrail"));
  EXPECT_FALSE(excused_by_drivers(past, {}, listed_at(corners), corners, "urrail"));
  EXPECT_FALSE(excused_by_drivers(end_run(109.99e-12, 100e-12), {driver}, listed_at(corners), corners, "urrail"));
  PathRun failed = past;
  failed.failure = "ngspice: no convergence";
  EXPECT_FALSE(excused_by_drivers(failed, {driver}, listed_at(corners), corners, "urrail"));
  EXPECT_FALSE(excused_by_drivers(past, {driver}, listed_at(corners), {}, "urrail"));
}

TEST(PathWorst, LargerErrorInEitherOrder) {
  PathRun small = end_run(103e-12, 100e-12, "small");
  PathRun large = end_run(92e-12, 100e-12, "large");
  EXPECT_EQ(worse(small, large).path, "large");
  EXPECT_EQ(worse(large, small).path, "large");
}

TEST(PathWorst, FailedRunAboveEveryErrorInEitherOrder) {
  PathRun large = end_run(150e-12, 100e-12, "large");
  PathRun failed = end_run(100e-12, 100e-12, "failed");
  failed.failure = "OpenSTA: unparsed line";
  EXPECT_EQ(worse(large, failed).path, "failed");
  EXPECT_EQ(worse(failed, large).path, "failed");
}

namespace {

// a chain of one stage whose output and end miss ngspice by the figures given
PathRun stage_run(bool input_rise, double stage_sta, double stage_spice, double end_sta, double end_spice) {
  PathRun run;
  run.path = "chain";
  run.corner = "tt_085C_1v80";
  run.input_rise = input_rise;
  run.points.push_back({"a", input_rise, false, 0, 30e-12, 0, 30e-12});
  run.points.push_back({"u1/Y", !input_rise, true, stage_sta, 40e-12, stage_spice, 42e-12});
  run.points.push_back({"y", !input_rise, true, end_sta, 50e-12, end_spice, 55e-12});
  return run;
}

std::string report_of(const std::vector<PathRun>& runs) {
  PathsOptions options;
  options.provenance = "test_paths";
  return report_text(runs, {}, {}, options, "runs");
}

bool has_line(const std::string& text, const std::string& line) {
  return text.find("\n" + line + "\n") != std::string::npos;
}

}

TEST(PathReport, ErrorsSignedOverNgspicesArrival) {
  std::string report = report_of({stage_run(true, 110e-12, 100e-12, 205e-12, 200e-12),
                                  stage_run(false, 90e-12, 100e-12, 176e-12, 200e-12)});
  for (const auto& line : std::vector<std::string>{
           "| chain | tt_085C_1v80 | rise | 205.0 | 200.0 | +2.5% | pass |",
           "| chain | tt_085C_1v80 | fall | 176.0 | 200.0 | -12.0% | miss |",
           "| rise | a | rise | 0.0 | 0.0 | none | 30.0 | 30.0 |",
           "| rise | u1/Y | fall | 110.0 | 100.0 | +10.0% | 40.0 | 42.0 |",
           "| rise | y | fall | 205.0 | 200.0 | +2.5% | 50.0 | 55.0 |",
           "| fall | u1/Y | rise | 90.0 | 100.0 | -10.0% | 40.0 | 42.0 |",
           "| fall | y | rise | 176.0 | 200.0 | -12.0% | 50.0 | 55.0 |",
           "- rise at the input: chain-end error +2.5% against the bound of 10%, pass",
           "- fall at the input: chain-end error -12.0% against the bound of 10%, miss"})
    EXPECT_TRUE(has_line(report, line)) << line << "\nnot in\n" << report;
}

TEST(PathReport, ChainEndJustEitherSideOfTheBound) {
  std::string report = report_of({stage_run(true, 100e-12, 100e-12, 220.2e-12, 200e-12),
                                   stage_run(false, 100e-12, 100e-12, 179.8e-12, 200e-12)});
  EXPECT_TRUE(has_line(report, "- rise at the input: chain-end error +10.1% against the bound of 10%, miss")) << report;
  EXPECT_TRUE(has_line(report, "- fall at the input: chain-end error -10.1% against the bound of 10%, miss")) << report;

  report = report_of({stage_run(true, 100e-12, 100e-12, 219.8e-12, 200e-12),
                      stage_run(false, 100e-12, 100e-12, 180.2e-12, 200e-12)});
  EXPECT_TRUE(has_line(report, "- rise at the input: chain-end error +9.9% against the bound of 10%, pass")) << report;
  EXPECT_TRUE(has_line(report, "- fall at the input: chain-end error -9.9% against the bound of 10%, pass")) << report;
}

TEST(PathReport, NoneOnlyWhereNgspiceGivesNoArrival) {
  PathRun zero = stage_run(true, 110e-12, 100e-12, 205e-12, 0);
  PathRun failed = stage_run(false, 90e-12, 100e-12, 176e-12, 200e-12);
  failed.failure = "ngspice: no convergence";
  std::string report = report_of({zero, failed});
  for (const auto& line : std::vector<std::string>{
           "| chain | tt_085C_1v80 | rise | 205.0 | 0.0 | none | miss |",
           "| chain | tt_085C_1v80 | fall | none | none | none | failed |",
           "| rise | u1/Y | fall | 110.0 | 100.0 | +10.0% | 40.0 | 42.0 |",
           "| rise | y | fall | 205.0 | 0.0 | none | 50.0 | 55.0 |",
           "- rise at the input: chain-end error none against the bound of 10%, miss",
           "- fall at the input: failed, ngspice: no convergence"})
    EXPECT_TRUE(has_line(report, line)) << line << "\nnot in\n" << report;
  EXPECT_EQ(report.find("| fall | u1/Y |"), std::string::npos) << report;
}

TEST(PathCases, ProjectCasesRead) {
  auto cases = read_path_cases(path_cases + "/paths.toml");
  ASSERT_GE(cases.size(), 2u);
  for (const auto& entry : cases) {
    EXPECT_TRUE(fs::is_regular_file(entry.netlist)) << entry.netlist;
    EXPECT_GT(entry.transition, 1e-12);
    EXPECT_LT(entry.transition, 1e-9);
    EXPECT_GT(entry.load, 1e-16);
    EXPECT_LT(entry.load, 50e-15);
  }
}

TEST(PathCases, EveryProjectChainTracesOnTheKitFunctions) {
  auto cells = chain_cells();
  for (const auto& entry : read_path_cases(path_cases + "/paths.toml")) {
    Netlist netlist = parse_verilog(spice::read_text_file(entry.netlist), entry.netlist);
    auto stages = trace_chain(netlist, entry.input, entry.output, cells);
    EXPECT_GE(stages.size(), 5u) << entry.name;
    EXPECT_LE(stages.size(), 7u) << entry.name;
  }
}

TEST(PathCases, NameOutsideAKeysItemThrows) {
  std::string folder = fs::temp_directory_path() / ("urrail_paths_" + std::to_string(::getpid()));
  fs::create_directories(folder);
  spice::write_atomic(folder + "/paths.toml", "[[path]]\nname = \"a/b\"\nnetlist = \"a.v\"\ninput = \"a\"\n"
                                              "output = \"y\"\ntransition_ps = 30\nload_ff = 3\n");
  std::string message = error_of([&] { read_path_cases(folder + "/paths.toml"); });
  fs::remove_all(folder);
  EXPECT_NE(message.find("letters, digits and underscores"), std::string::npos) << message;
}

TEST(PathVerilog, ChainParsed) {
  Netlist netlist = parse_verilog(chain(three_stages), "chain.v");
  EXPECT_EQ(netlist.module, "chain");
  ASSERT_EQ(netlist.instances.size(), 3u);
  EXPECT_EQ(netlist.instances[0].cell, "sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(netlist.instances[1].line, 6);
  const Connection* tie = netlist.instances[0].connection("A");
  ASSERT_NE(tie, nullptr);
  EXPECT_TRUE(tie->tie && *tie->tie);
  EXPECT_EQ(netlist.instances[0].connection("B")->net, "a");
}

TEST(PathVerilog, GarbledFileThrowsNamingItsLine) {
  std::vector<std::pair<std::string, std::string>> garbled = {
      {chain("  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y))\n"), "chain.v:6:"},
      {chain("  assign y = a;\n"), "chain.v:5:"},
      {chain("  sky130_fd_sc_hd__inv_1 u1 (.A(a[0]), .Y(y));\n"), "chain.v:5:"},
      {chain("  sky130_fd_sc_hd__inv_1 u1 (.A(nowhere), .Y(y));\n"), "chain.v:5:"},
      {chain("  sky130_fd_sc_hd__inv_1 u1 (.A(2'b01), .Y(y));\n"), "chain.v:5:"},
      {"module chain (a, y);\n  input a;\n  output y;\n  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));\n", "chain.v:4:"},
      {"module chain (a, y;\n", "chain.v:1:"},
      {"\x01\x02garbage", "chain.v:1:"},
  };
  for (const auto& [text, where] : garbled) {
    std::string message = error_of([&] { parse_verilog(text, "chain.v"); });
    EXPECT_EQ(message.find(where), 0u) << message << "\nfor\n" << text;
  }
}

TEST(PathVerilog, CellTheLibraryLacksFails) {
  Netlist netlist = parse_verilog(chain("  sky130_fd_sc_hd__nokit_1 u1 (.A(a), .Y(n1));\n"
                                        "  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y));\n"),
                                  "chain.v");
  auto library = library_cells(liberty::read_file(URRAIL_TESTS "/cases/map/good.lib"));
  auto failures = missing_cells(netlist, library.cells, "good.lib");
  ASSERT_EQ(failures.size(), 1u);
  EXPECT_NE(failures[0].find("sky130_fd_sc_hd__nokit_1"), std::string::npos) << failures[0];
  EXPECT_NE(failures[0].find("good.lib"), std::string::npos) << failures[0];
  EXPECT_TRUE(missing_cells(parse_verilog(chain("  sky130_fd_sc_hd__inv_1 u2 (.A(a), .Y(y));\n"), "chain.v"),
                            library.cells, "good.lib")
                  .empty());
}

TEST(PathChain, EdgesFollowEachStagesSenseUnderItsTies) {
  Netlist netlist = parse_verilog(chain(three_stages), "chain.v");
  auto stages = trace_chain(netlist, "a", "y", chain_cells());
  ASSERT_EQ(stages.size(), 3u);
  EXPECT_EQ(stages[0].input_pin, "B");
  EXPECT_TRUE(stages[0].inverting);
  EXPECT_EQ(stages[1].input_pin, "S");
  EXPECT_FALSE(stages[1].inverting);
  EXPECT_FALSE(stages[2].inverting);

  auto points = chain_points(stages, "a", "y", true);
  std::vector<std::string> pins;
  for (const auto& point : points) pins.push_back(point.pin + (point.rise ? " rise" : " fall"));
  EXPECT_EQ(pins, (std::vector<std::string>{"a rise", "u1/B rise", "u1/Y fall", "u2/S fall", "u2/Y fall",
                                            "u3/A fall", "u3/Z fall", "y fall"}));
  EXPECT_EQ(points[2].net, "n1");
  EXPECT_TRUE(points[2].driven);
  EXPECT_FALSE(points[3].driven);
}

TEST(PathChain, SelectWithEqualDataFails) {
  std::string body = "  sky130_fd_sc_hd__nand2_1 u1 (.A(1'b1), .B(a), .Y(n1));\n"
                     "  sky130_fd_sc_hd__mux2i_2 u2 (.A0(1'b1), .A1(1'b1), .S(n1), .Y(n2));\n"
                     "  sky130_fd_sc_hd__ebufn_4 u3 (.A(n2), .TE_B(1'b0), .Z(y));\n";
  std::string message = error_of([&] { trace_chain(parse_verilog(chain(body), "chain.v"), "a", "y", chain_cells()); });
  EXPECT_NE(message.find("u2 does not pass S to Y"), std::string::npos) << message;
}

TEST(PathChain, DisabledDriverFails) {
  std::string body = "  sky130_fd_sc_hd__nand2_1 u1 (.A(1'b1), .B(a), .Y(n1));\n"
                     "  sky130_fd_sc_hd__mux2i_2 u2 (.A0(1'b1), .A1(1'b0), .S(n1), .Y(n2));\n"
                     "  sky130_fd_sc_hd__ebufn_4 u3 (.A(n2), .TE_B(1'b1), .Z(y));\n";
  std::string message = error_of([&] { trace_chain(parse_verilog(chain(body), "chain.v"), "a", "y", chain_cells()); });
  EXPECT_NE(message.find("u3 holds its output Z off"), std::string::npos) << message;
}

TEST(PathChain, SideInputOnANetFails) {
  std::string body = "  sky130_fd_sc_hd__nand2_1 u1 (.A(a), .B(a), .Y(n1));\n"
                     "  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y));\n";
  std::string message = error_of([&] { trace_chain(parse_verilog(chain(body), "chain.v"), "a", "y", chain_cells()); });
  EXPECT_NE(message.find("feeds 2 cell inputs"), std::string::npos) << message;
}

TEST(PathChain, InstanceOffTheChainFails) {
  std::string body = "  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));\n"
                     "  sky130_fd_sc_hd__inv_1 u2 (.A(1'b0), .Y(n2));\n";
  std::string message = error_of([&] { trace_chain(parse_verilog(chain(body), "chain.v"), "a", "y", chain_cells()); });
  EXPECT_NE(message.find("u2 is off the chain"), std::string::npos) << message;
}

TEST(PathDeck, InstanceLineTakesTheSubcircuitsPortOrderAndTiesOnTheRails) {
  Netlist netlist = parse_verilog(chain(three_stages), "chain.v");
  auto cells = chain_cells();
  EXPECT_EQ(instance_line(netlist.instances[0], cells.at("sky130_fd_sc_hd__nand2_1")),
            "Xu1 VPWR a VGND VNB VPB VPWR n1 sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(instance_line(netlist.instances[1], cells.at("sky130_fd_sc_hd__mux2i_2")),
            "Xu2 VPWR VGND n1 VGND VNB VPB VPWR n2 sky130_fd_sc_hd__mux2i_2");
  EXPECT_EQ(instance_line(netlist.instances[2], cells.at("sky130_fd_sc_hd__ebufn_4")),
            "Xu3 n2 VGND VGND VNB VPB VPWR y sky130_fd_sc_hd__ebufn_4");
}

TEST(PathStaOutput, PointsReadInTheirUnit) {
  std::string text =
      "time_unit 1e-09\n"
      "path rise\n"
      "point a rise 0 0.03\n"
      "point y fall 0.125 0.05\n"
      "path fall\n"
      "point a fall 0 0.03\n"
      "point y rise 0.25 0.0625\n";
  TimedPaths paths = parse_sta_output(text, "sta.log");
  ASSERT_EQ(paths.rise.size(), 2u);
  ASSERT_EQ(paths.fall.size(), 2u);
  EXPECT_EQ(paths.rise[1].pin, "y");
  EXPECT_FALSE(paths.rise[1].rise);
  EXPECT_NEAR(paths.rise[1].arrival, 125e-12, 1e-18);
  EXPECT_NEAR(paths.fall[1].slew, 62.5e-12, 1e-18);
}

TEST(PathStaOutput, UnparsedOutputThrowsNamingItsLine) {
  std::string head = "time_unit 1e-09\npath rise\npoint a rise 0 0.03\npoint y fall 0.125 0.05\n";
  std::string fall = "path fall\npoint a fall 0 0.03\npoint y rise 0.25 0.0625\n";
  std::vector<std::pair<std::string, std::string>> unparsed = {
      {"Warning 198: chain.v line 5, module sky130_fd_sc_hd__nokit_1 not found.\n" + head + fall, "sta.log:1:"},
      {head + "error: 0 paths from a fall at a to y\n", "sta.log:5:"},
      {head + "path fall\npoint a fall 0 0.03\npoint y rise 0.25\n", "sta.log:7:"},
      {head + "path fall\npoint a fall 0 0.03\npoint y rise 0.25 nan\n", "sta.log:7:"},
      {head + fall + "path rise\n", "sta.log:8:"},
      {"path rise\npoint a rise 0 0.03\n", "sta.log:1:"},
      {head, "sta.log: no whole path from a fall"},
      {"", "sta.log: no time_unit"},
  };
  for (const auto& [text, where] : unparsed) {
    std::string message = error_of([&] { parse_sta_output(text, "sta.log"); });
    EXPECT_EQ(message.find(where), 0u) << message << "\nfor\n" << text;
  }
}

TEST(PathStaOutput, PointsOffTheChainAreNamed) {
  Netlist netlist = parse_verilog(chain(three_stages), "chain.v");
  auto points = chain_points(trace_chain(netlist, "a", "y", chain_cells()), "a", "y", true);
  std::vector<TimedPoint> timed;
  for (const auto& point : points) timed.push_back({point.pin, point.rise, 0, 0});
  EXPECT_EQ(point_mismatch(points, timed), "");

  auto flipped = timed;
  flipped[4].rise = !flipped[4].rise;
  EXPECT_NE(point_mismatch(points, flipped).find("point 5 is u2/Y rise where the chain has u2/Y fall"),
            std::string::npos);
  auto short_path = timed;
  short_path.pop_back();
  EXPECT_NE(point_mismatch(points, short_path).find("ends before point y"), std::string::npos);
}

TEST(PathRamp, FullRampFromTheTransitionAndDerate) {
  measure::Thresholds thresholds = library_thresholds();
  EXPECT_NEAR(ramp_duration(120e-12, thresholds, true), 200e-12, 1e-21);
  thresholds.lower_fall = 0.1;
  thresholds.upper_fall = 0.9;
  thresholds.derate = 0.5;
  EXPECT_NEAR(ramp_duration(120e-12, thresholds, false), 75e-12, 1e-21);
}

TEST(PathCrossing, ArrivalAndSlewOfSyntheticRamps) {
  measure::Thresholds thresholds = library_thresholds();
  double vdd = 1.8, transition = 60e-12, start = 20e-12;
  double input_ramp = ramp_duration(transition, thresholds, true);
  std::vector<double> time;
  for (int k = 0; k <= 2000; ++k) time.push_back(k * 0.5e-12);

  // the input's ramp crosses half the supply 50 ps after it starts; n1 falls over 150 ps from 60 ps after the input
  // starts, and y rises over 300 ps from 200 ps after it
  Waveforms waveforms;
  waveforms.time = time;
  waveforms.voltage["a"] = ramp(time, start, input_ramp, vdd, true);
  waveforms.voltage["n1"] = ramp(time, start + 60e-12, 150e-12, vdd, false);
  waveforms.voltage["y"] = ramp(time, start + 200e-12, 300e-12, vdd, true);
  std::vector<Point> points = {{"a", "a", true, false}, {"u1/Y", "n1", false, true}, {"y", "y", true, true}};

  auto simulated = measure_points(waveforms, points, vdd, thresholds);
  ASSERT_EQ(simulated.size(), 3u);
  EXPECT_NEAR(input_ramp, 100e-12, 1e-21);
  EXPECT_NEAR(simulated[0].arrival, 0, 1e-15);
  EXPECT_NEAR(simulated[0].slew, transition, 1e-15);
  EXPECT_NEAR(simulated[1].arrival, 85e-12, 1e-15);
  EXPECT_NEAR(simulated[1].slew, 0.6 * 150e-12, 1e-15);
  EXPECT_NEAR(simulated[2].arrival, 300e-12, 1e-15);
  EXPECT_NEAR(simulated[2].slew, 0.6 * 300e-12, 1e-15);
  EXPECT_TRUE(settled(waveforms, points, vdd, 0.01));
}

TEST(PathCrossing, NodeThatNeverCrossesFails) {
  measure::Thresholds thresholds = library_thresholds();
  std::vector<double> time = {0, 1e-10, 2e-10, 3e-10};
  Waveforms waveforms;
  waveforms.time = time;
  waveforms.voltage["a"] = {0, 0.9, 1.8, 1.8};
  waveforms.voltage["y"] = {1.8, 1.5, 1.2, 1.1};
  std::vector<Point> points = {{"a", "a", true, false}, {"y", "y", false, true}};
  std::string message = error_of([&] { measure_points(waveforms, points, 1.8, thresholds); });
  EXPECT_NE(message.find("node y of y never falls"), std::string::npos) << message;
  EXPECT_FALSE(settled(waveforms, points, 1.8, 0.01));
}

TEST(PathCrossing, NodeWithoutAWaveformFails) {
  Waveforms waveforms;
  waveforms.time = {0, 1e-10};
  waveforms.voltage["a"] = {0, 1.8};
  std::vector<Point> points = {{"a", "a", true, false}, {"u1/Y", "n1", false, true}};
  std::string message = error_of([&] { measure_points(waveforms, points, 1.8, library_thresholds()); });
  EXPECT_NE(message.find("no waveform of node n1"), std::string::npos) << message;
}

TEST(PathsFlow, OnePathAtOneCornerAgainstTheCandidateFiles) {
  cell::Settings settings = cell::read_settings("urrail.toml");
  cell::Kit kit(settings);
  std::string folder = settings.build + "/tests/paths";
  fs::remove_all(folder);
  PathsOptions options;
  options.provenance = "test_paths PathsFlow.OnePathAtOneCornerAgainstTheCandidateFiles";
  options.report = folder + "/timed_paths.md";
  options.runs = folder + "/runs";
  options.verdict = folder + "/paths.json";
  options.paths = {"no_driver_cap"};
  std::string corner = cell::corner_name(settings.process, settings.temperature, kit.nominal_voltage());
  options.corners = {corner};
  ASSERT_TRUE(fs::exists(settings.build + "/candidate/" + settings.library + "__" + corner + ".lib")) << "run the flow first";

  EXPECT_EQ(run_paths(settings, kit, options), 0);
  std::string report = spice::read_text_file(options.report);
  EXPECT_NE(report.find("| no_driver_cap | " + corner + " | rise |"), std::string::npos) << report;
  EXPECT_NE(report.find("| no_driver_cap | " + corner + " | fall |"), std::string::npos) << report;
  EXPECT_TRUE(fs::exists(options.runs + "/no_driver_cap/" + corner + "/sta.log"));
  EXPECT_TRUE(fs::exists(options.runs + "/no_driver_cap/" + corner + "/rise.sp"));
  auto verdict = nlohmann::json::parse(spice::read_text_file(options.verdict));
  EXPECT_EQ(verdict.at("runs").size(), 2u);
}
