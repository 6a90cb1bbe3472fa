#include "cell/cell.hpp"
#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "liberty/liberty.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "verify/paths.hpp"
#include "verify/power.hpp"

#include "helpers.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <unistd.h>

#include <cmath>
#include <filesystem>

namespace fs = std::filesystem;
using namespace urrail;
using namespace urrail::verify;
using namespace urrail::test;

namespace {

const std::string power_cases = URRAIL_TESTS "/cases/power";

PowerRun energy_run(double sta, double spice, const std::string& corner = "tt_085C_1v80") {
  PowerRun run;
  run.design = "small";
  run.corner = corner;
  run.period = 10e-9;
  run.spice_energy = spice;
  run.internal = 0.4 * sta;
  run.switching = 0.6 * sta;
  return run;
}

const std::string good_report =
    "time_unit 1e-09\n"
    "capacitance_unit 1e-12\n"
    "Group                      Internal      Switching        Leakage          Total\n"
    "                              Power          Power          Power          Power (Watts)\n"
    "--------------------------------------------------------------------------------\n"
    "Sequential           0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00   0.0%\n"
    "Combinational        3.42634507e-06 4.62991511e-06 2.19406507e-11 8.05628224e-06 100.0%\n"
    "Clock                0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00   0.0%\n"
    "Macro                0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00   0.0%\n"
    "Pad                  0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00   0.0%\n"
    "--------------------------------------------------------------------------------\n"
    "Total                3.42634507e-06 4.62991511e-06 2.19406507e-11 8.05628224e-06 100.0%\n"
    "                              42.5%          57.5%           0.0%\n";

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  size_t found = text.find(from);
  if (found != std::string::npos) text.replace(found, from.size(), to);
  return text;
}

std::string temporary_folder(const std::string& name) {
  std::string folder = fs::temp_directory_path() / ("urrail_power_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

// the project's design at the nominal corner, against the libraries of a folder of its own, and its reports there
class PowerLibraries : public ::testing::Test {
 protected:
  PowerLibraries()
      : settings(cell::read_settings("urrail.toml")),
        kit(settings),
        corner(cell::corner_name(settings.process, settings.temperature, kit.nominal_voltage())),
        folder(temporary_folder(::testing::UnitTest::GetInstance()->current_test_info()->name())) {
    options.provenance = "test_power";
    options.libraries = folder + "/lib";
    options.report = folder + "/power.md";
    options.verdict = folder + "/power.json";
    options.runs = folder + "/runs";
    options.corners = {corner};
  }
  ~PowerLibraries() override { fs::remove_all(folder); }

  cell::Settings settings;
  cell::Kit kit;
  std::string corner;
  std::string folder;
  PowerOptions options;
};

}

TEST(PowerBound, JustInsideTenPercentPassesEitherWay) {
  for (double sta : {109.99e-15, 90.01e-15}) EXPECT_TRUE(energy_run(sta, 100e-15).pass()) << sta;
}

TEST(PowerBound, JustPastTenPercentFailsEitherWay) {
  for (double sta : {110.01e-15, 89.99e-15}) EXPECT_FALSE(energy_run(sta, 100e-15).pass()) << sta;
}

TEST(PowerBound, ErrorIsOpenStasSumLessNgspicesOverNgspices) {
  EXPECT_NEAR(energy_run(105e-15, 100e-15).error(), 0.05, 1e-12);
  EXPECT_NEAR(energy_run(80e-15, 100e-15).error(), -0.2, 1e-12);
}

TEST(PowerBound, FailedRunOrNoNgspiceEnergyNeverPasses) {
  PowerRun failed = energy_run(100e-15, 100e-15);
  failed.failure = "OpenSTA: unparsed line";
  EXPECT_FALSE(failed.pass());
  EXPECT_TRUE(std::isnan(failed.error()));
  EXPECT_FALSE(energy_run(0, 0).pass());
  EXPECT_FALSE(energy_run(-1e-15, -1e-15).pass());
}

TEST(PowerWorst, LargerMissAndFailedRunInEitherOrder) {
  // each pair's second run is the worse
  PowerRun failed = energy_run(100e-15, 100e-15, "tt_085C_1v62");
  failed.failure = "ngspice: no convergence";
  std::vector<std::pair<PowerRun, PowerRun>> pairs = {
      {energy_run(103e-15, 100e-15, "tt_085C_1v44"), energy_run(92e-15, 100e-15, "tt_085C_1v98")},
      {energy_run(97e-15, 100e-15, "tt_085C_1v44"), energy_run(108e-15, 100e-15, "tt_085C_1v98")},
      {energy_run(150e-15, 100e-15, "tt_085C_1v44"), failed}};
  for (const auto& [better, worst] : pairs) {
    EXPECT_EQ(worse(better, worst).corner, worst.corner) << better.corner;
    EXPECT_EQ(worse(worst, better).corner, worst.corner) << better.corner;
  }
}

TEST(PowerStaOutput, TotalRowReadInWatts) {
  StaPower power = parse_power_report(good_report, "sta.log");
  EXPECT_DOUBLE_EQ(power.time_unit, 1e-9);
  EXPECT_DOUBLE_EQ(power.capacitance_unit, 1e-12);
  EXPECT_DOUBLE_EQ(power.internal, 3.42634507e-06);
  EXPECT_DOUBLE_EQ(power.switching, 4.62991511e-06);
  EXPECT_DOUBLE_EQ(power.leakage, 2.19406507e-11);
  EXPECT_DOUBLE_EQ(power.total, 8.05628224e-06);
}

TEST(PowerStaOutput, GarbledOrMissingLinesThrowNamingTheirLine) {
  std::vector<std::pair<std::string, std::string>> garbled = {
      {replaced(good_report, "Total                3.42634507e-06", "Total                3.426345x7e-06"),
       "sta.log:12:"},
      {replaced(good_report, "Total                3.42634507e-06", "Total                nan"), "sta.log:12:"},
      {replaced(good_report, "Total                3.42634507e-06", "Total                4.42634507e-06"),
       "sta.log:12: a Total row whose parts"},
      {replaced(good_report, "Combinational        3.42634507e-06", "Combinational        3.4263x507e-06"),
       "sta.log:7:"},
      {replaced(good_report, "time_unit 1e-09\n", "Warning: small.v line 7, module nand2_1 not found.\n"),
       "sta.log:1: unparsed line: Warning"},
      {good_report + "Error: extra\n", "sta.log:14: unparsed line: Error: extra"},
      {replaced(good_report, "Pad ", "Pad\n "), "sta.log:10:"},
      {replaced(good_report, "Pad                  0.00000000e+00", "Combinational        0.00000000e+00"),
       "sta.log:10: a second Combinational row"},
      {good_report.substr(0, good_report.find("Total ")), "sta.log: no Total row"},
      {good_report.substr(0, good_report.find("                              42.5%")), "sta.log: no shares line"},
      {replaced(good_report, "capacitance_unit 1e-12\n", ""), "sta.log:2: unparsed line: Group"},
      {"", "sta.log: no time_unit line"},
  };
  for (const auto& [text, where] : garbled) {
    std::string message = error_of([&] { parse_power_report(text, "sta.log"); });
    EXPECT_EQ(message.find(where), 0u) << message << "\nfor\n" << text;
  }
}

TEST(PowerEnergy, IntegralLessTheCurrentBeforeTheRise) {
  // 2 uA of leakage throughout, a triangle of 50 uA peak and 100 ps base at the rise and one of 30 uA at the fall
  double vdd = 1.8, period = 10e-9, leakage = 2e-6;
  double start = 40 * 0.5e-12;
  std::vector<double> time, current;
  for (int k = 0; k <= 20100; ++k) {
    double t = k * 0.5e-12;
    auto triangle = [&](double from, double peak) {
      double x = (t - from) / 50e-12;
      return x <= 0 || x >= 2 ? 0.0 : peak * (x < 1 ? x : 2 - x);
    };
    time.push_back(t);
    current.push_back(leakage + triangle(start, 50e-6) + triangle(start + period / 2, 30e-6));
  }
  double charge = 0.5 * 100e-12 * 50e-6 + 0.5 * 100e-12 * 30e-6;
  EXPECT_NEAR(supply_energy(time, current, vdd, start, period), vdd * charge, 1e-6 * vdd * charge);

  // the current at the last sample before the rise is the one taken off
  current[39] = 3e-6;
  EXPECT_NEAR(supply_energy(time, current, vdd, start, period), vdd * (charge - 1e-6 * period), 1e-6 * vdd * charge);
}

TEST(PowerEnergy, WindowOutsideTheTransientFails) {
  std::vector<double> time = {0, 1e-9, 2e-9}, current = {1e-6, 1e-6, 1e-6};
  EXPECT_NE(error_of([&] { supply_energy(time, current, 1.8, 0, 1e-9); }).find("no sample before"),
            std::string::npos);
  EXPECT_NE(error_of([&] { supply_energy(time, current, 1.8, 0.5e-9, 2e-9); }), "no error");
  EXPECT_NE(error_of([&] { supply_energy(time, {1e-6, 1e-6}, 1.8, 0.5e-9, 1e-9); }), "no error");
}

TEST(PowerCases, ProjectCasesRead) {
  auto cases = read_power_cases(power_cases + "/power.toml");
  ASSERT_EQ(cases.size(), 1u);
  const PowerCase& design = cases.front();
  EXPECT_TRUE(fs::is_regular_file(design.netlist)) << design.netlist;
  EXPECT_NEAR(design.transition, 100e-12, 1e-21);
  EXPECT_NEAR(design.period, 10e-9, 1e-18);
  Netlist netlist = parse_verilog(spice::read_text_file(design.netlist), design.netlist);
  ASSERT_EQ(design.loads.size(), netlist.outputs.size());
  for (const auto& port : netlist.outputs) EXPECT_TRUE(design.loads.count(port)) << port;
}

TEST(PowerCases, MissingOrGarbledFileThrows) {
  std::string folder = temporary_folder("cases");
  std::string head = "[[design]]\nname = \"small\"\nnetlist = \"small.v\"\ninput = \"in1\"\ntransition_ps = 100\n";
  std::vector<std::pair<std::string, std::string>> garbled = {
      {head + "period_ns = 10\n", "'load_ff' must be a table"},
      {head + "period_ns = 0\nload_ff = { out1 = 5 }\n", "'period_ns' must be a positive number"},
      {head + "period_ns = 10\nload_ff = { out1 = \"5\" }\n", "'load_ff.out1' must be a positive number"},
      {head + "period_ns = 10\nload_ff = { out1 = 5 }\nload_pf = 1\n", "unknown key 'load_pf'"},
      {"[[design]\n", folder + "/power.toml"},
  };
  for (const auto& [text, expected] : garbled) {
    spice::write_atomic(folder + "/power.toml", text);
    std::string message = error_of([&] { read_power_cases(folder + "/power.toml"); });
    EXPECT_NE(message.find(expected), std::string::npos) << message << "\nfor\n" << text;
  }
  std::string message = error_of([&] { read_power_cases(folder + "/missing.toml"); });
  EXPECT_NE(message.find("missing.toml"), std::string::npos) << message;
  fs::remove_all(folder);
}

TEST(PowerLevels, EveryNetOfTheProjectDesignToggles) {
  auto design = read_power_cases(power_cases + "/power.toml").front();
  Netlist netlist = parse_verilog(spice::read_text_file(design.netlist), design.netlist);
  auto [low, high] = design_levels(netlist, design.input, chain_cells());
  EXPECT_EQ(low, (std::map<std::string, bool>{
                     {"in1", false}, {"n1", true}, {"n2", false}, {"n3", true}, {"out1", true}, {"out2", false}}));
  for (const auto& [net, level] : low) EXPECT_NE(high.at(net), level) << net;
}

TEST(PowerLevels, DesignThatTheInputCannotDriveFails) {
  auto design = [](const std::string& body) {
    return parse_verilog("module d (a, y);\n  input a;\n  output y;\n  wire n1;\n" + body + "endmodule\n", "d.v");
  };
  std::vector<std::pair<Netlist, std::string>> failing = {
      {design("  sky130_fd_sc_hd__nand2_1 u1 (.A(a), .B(1'b0), .Y(n1));\n"
              "  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y));\n"),
       "net y keeps its level whatever the input's"},
      {parse_verilog("module d (a, b, y);\n  input a, b;\n  output y;\n"
                     "  sky130_fd_sc_hd__nand2_1 u1 (.A(a), .B(b), .Y(y));\nendmodule\n",
                     "d.v"),
       "input port b besides a"},
      {design("  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));\n"), "net n1 is driven by no cell"},
      {design("  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));\n"
              "  sky130_fd_sc_hd__inv_1 u2 (.A(a), .Y(n1));\n"
              "  sky130_fd_sc_hd__inv_1 u3 (.A(n1), .Y(y));\n"),
       "net n1 has more than one driver"},
      {design("  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));\n"
              "  sky130_fd_sc_hd__ebufn_4 u2 (.A(n1), .TE_B(1'b1), .Z(y));\n"),
       "u2 holds its output Z off"},
      {design("  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));\n"
              "  sky130_fd_sc_hd__nokit_1 u2 (.A(n1), .Y(y));\n"),
       "no description of cell sky130_fd_sc_hd__nokit_1"},
  };
  for (const auto& [netlist, expected] : failing) {
    std::string message = error_of([&] { design_levels(netlist, "a", chain_cells()); });
    EXPECT_NE(message.find(expected), std::string::npos) << message;
  }
  std::string message = error_of([&] { design_levels(failing.front().first, "y", chain_cells()); });
  EXPECT_NE(message.find("y is not an input port"), std::string::npos) << message;
}

TEST_F(PowerLibraries, MissingReleasedLibraryFails) {
  EXPECT_EQ(run_power(settings, kit, options), 1);
  std::string report = spice::read_text_file(options.report);
  EXPECT_NE(report.find("| small | " + corner + " | none | none | none | none | none | none | failed |"),
            std::string::npos)
      << report;
  EXPECT_NE(report.find("missing released library " + options.libraries), std::string::npos) << report;
  auto verdict = nlohmann::json::parse(spice::read_text_file(options.verdict));
  ASSERT_EQ(verdict.at("runs").size(), 1u);
  EXPECT_FALSE(verdict.at("runs")[0].at("pass").get<bool>());
}

TEST_F(PowerLibraries, MissingFilesFail) {
  spice::write_atomic(folder + "/power.toml", "[[design]]\nname = \"small\"\nnetlist = \"missing.v\"\ninput = \"in1\"\n"
                                              "transition_ps = 100\nperiod_ns = 10\nload_ff = { out1 = 10 }\n");
  options.cases = folder + "/power.toml";
  EXPECT_EQ(run_power(settings, kit, options), 1);
  std::string report = spice::read_text_file(options.report);
  EXPECT_NE(report.find("failed, missing file " + folder + "/missing.v"), std::string::npos) << report;

  for (auto file : {&PowerOptions::script, &PowerOptions::deck, &PowerOptions::cases}) {
    PowerOptions missing = options;
    missing.*file = folder + "/missing";
    std::string message = error_of([&] { run_power(settings, kit, missing); });
    EXPECT_NE(message.find(folder + "/missing"), std::string::npos) << message;
  }
}

TEST_F(PowerLibraries, CellTheLibraryLacksFails) {
  // the kit's header and its inv_1 alone, at the corner
  liberty::Group library = kit.reference();
  std::vector<liberty::Group> kept;
  for (const auto& group : library.groups)
    if (group.type != "cell" || group.names.front() == "sky130_fd_sc_hd__inv_1") kept.push_back(group);
  library.groups = kept;
  library.set("nom_temperature", settings.temperature);
  library.set("nom_voltage", kit.nominal_voltage());
  fs::create_directories(options.libraries);
  spice::write_atomic(options.libraries + "/" + settings.library + "__" + corner + ".lib", liberty::print(library));

  EXPECT_EQ(run_power(settings, kit, options), 1);
  std::string report = spice::read_text_file(options.report);
  EXPECT_NE(report.find("instance u2 is a sky130_fd_sc_hd__nand2_1, which is not a cell of"), std::string::npos)
      << report;
  EXPECT_NE(report.find("| failed |"), std::string::npos) << report;
}

TEST(PowerFlow, OneCornerAgainstTheReleasedFiles) {
  cell::Settings settings = cell::read_settings("urrail.toml");
  cell::Kit kit(settings);
  std::string corner = cell::corner_name(settings.process, settings.temperature, kit.nominal_voltage());
  std::string folder = settings.build + "/tests/power";
  fs::remove_all(folder);
  PowerOptions options;
  options.provenance = "test_power PowerFlow.OneCornerAgainstTheReleasedFiles";
  options.report = folder + "/power.md";
  options.verdict = folder + "/power.json";
  options.runs = folder + "/runs";
  options.corners = {corner};
  ASSERT_TRUE(fs::exists(settings.build + "/lib/" + settings.library + "__" + corner + ".lib")) << "run the flow first";

  EXPECT_EQ(run_power(settings, kit, options), 0);
  std::string report = spice::read_text_file(options.report);
  EXPECT_NE(report.find("| small | " + corner + " | 10 |"), std::string::npos) << report;
  EXPECT_TRUE(fs::exists(options.runs + "/small/" + corner + "/sta.log"));
  EXPECT_TRUE(fs::exists(options.runs + "/small/" + corner + "/power.sp"));
  auto verdict = nlohmann::json::parse(spice::read_text_file(options.verdict));
  ASSERT_EQ(verdict.at("runs").size(), 1u);
  EXPECT_TRUE(verdict.at("runs")[0].at("pass").get<bool>());
}
