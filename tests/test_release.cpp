#include "cell/cell.hpp"
#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "liberty/liberty.hpp"
#include "measure/characterise.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "spice/sha256.hpp"
#include "write/kit_timing.hpp"
#include "write/release.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <filesystem>
#include <functional>
#include <set>

namespace fs = std::filesystem;
using namespace urrail;

namespace {

const std::string passing = "sky130_fd_sc_hd__inv_1";
const std::string failing = "sky130_fd_sc_hd__nor2_1";

struct Candidates {
  cell::Settings settings;
  cell::Kit kit;
  std::vector<std::string> corners;

  explicit Candidates(const std::string& folder)
      : settings(with_build(folder)), kit(settings) {
    fs::remove_all(folder);
    for (double vdd : measure::ladder_voltages(settings, kit))
      corners.push_back(cell::corner_name(settings.process, settings.temperature, vdd));
    for (const auto& corner : corners) {
      std::string text = "library (\"" + settings.library + "__" + corner + "\") {\n  leakage_power_unit : \"1nW\" ;\n";
      for (const auto& name : settings.all_cells())
        text += "  cell (\"" + name + "\") {\n    cell_leakage_power : 0.004 ;\n  }\n";
      spice::write_atomic(candidate(corner), text + "}\n");
    }
    for (const auto& name : settings.all_cells()) spice::write_atomic(rail(name), "cell " + name + "\n");
    write_compare({});
    write_paths({});
  }

  // urrail paths on the candidates as they now stand: one passing run, and a run of each entry given
  void write_paths(const std::vector<nlohmann::json>& runs) const {
    nlohmann::json verdict = {{"runs", nlohmann::json::array()}};
    for (const auto& corner : corners)
      verdict["candidates"][candidate(corner)] = spice::sha256_hex(liberty::print(liberty::read_file(candidate(corner))));
    verdict["runs"].push_back({{"path", "chain"}, {"corner", corners.front()}, {"input", "rise"}, {"pass", true},
                               {"failure", ""}, {"drivers", nlohmann::json::array()}, {"error", 0.01}});
    for (const auto& run : runs) verdict["runs"].push_back(run);
    spice::write_atomic(settings.build + "/reports/paths.json", verdict.dump(1) + "\n");
  }

  // every corner's candidate file again, a cell given its own pins where named
  void write_candidates(const std::map<std::string, std::string>& pins) const {
    for (const auto& corner : corners) {
      std::string text = "library (\"" + settings.library + "__" + corner + "\") {\n  leakage_power_unit : \"1nW\" ;\n";
      for (const auto& name : settings.all_cells()) {
        auto found = pins.find(name);
        text += "  cell (\"" + name + "\") {\n    cell_leakage_power : 0.004 ;\n" +
                (found == pins.end() ? "" : found->second) + "  }\n";
      }
      spice::write_atomic(candidate(corner), text + "}\n");
    }
    write_paths({});
  }

  // the reference corner's comparison library, timing the cells named
  void write_compare(const std::set<std::string>& timed) const {
    std::string text = "library (\"" + settings.library + "__" + settings.reference + "\") {\n";
    for (const auto& name : settings.all_cells()) {
      text += "  cell (\"" + name + "\") {\n    cell_leakage_power : 0.004 ;\n";
      if (timed.count(name)) text += "    pin (\"Y\") {\n      direction : output ;\n      timing () {\n        related_pin : \"A\" ;\n      }\n    }\n";
      text += "  }\n";
    }
    spice::write_atomic(compare(), text + "}\n");
  }

  std::string compare() const { return settings.build + "/compare/" + settings.library + "__" + settings.reference + ".lib"; }
  std::string report_path() const { return settings.build + "/signoff/compare/report.json"; }

  // signoff's run on the comparison library as it now stands, with one entry a cell at each relative error
  void write_kit_timing(const std::map<std::string, std::vector<double>>& errors) const {
    nlohmann::json report = {{"verdict", "PASS"}};
    report["inputs"][compare()] = spice::sha256_file(compare());
    spice::write_atomic(report_path(), report.dump(1) + "\n");
    std::string csv = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";
    for (const auto& [name, values] : errors)
      for (size_t i = 0; i < values.size(); ++i)
        csv += name + ",A-Y,combinational,cell_rise,0 " + std::to_string(i) + "," +
               std::to_string(100.0 * (1 + values[i])) + ",100\n";
    spice::write_atomic(write::kit_timing_path(settings), csv);
  }

  static cell::Settings with_build(const std::string& folder) {
    cell::Settings settings = cell::read_settings(URRAIL_TESTS "/../urrail.toml");
    settings.build = folder;
    return settings;
  }

  std::string candidate(const std::string& corner) const {
    return settings.build + "/candidate/" + settings.library + "__" + corner + ".lib";
  }
  std::string rail(const std::string& name) const { return settings.build + "/candidate/rail/" + name + ".rail"; }
  std::string verdict_path() const { return settings.build + "/reports/verify.json"; }

  // every cell passes but the failing one
  nlohmann::json verdict() const {
    nlohmann::json verdict = {{"full", true}};
    for (const auto& corner : corners) verdict["candidates"][candidate(corner)] = spice::sha256_file(candidate(corner));
    for (const auto& name : settings.all_cells()) {
      verdict["cells"][name] = name != failing;
      verdict["rail"][name] = spice::sha256_file(rail(name));
    }
    return verdict;
  }

  void write_verdict(const nlohmann::json& verdict) const {
    spice::write_atomic(verdict_path(), verdict.dump(1) + "\n");
  }

  std::vector<std::string> released_cells(const std::string& corner) const {
    std::vector<std::string> names;
    liberty::Group library =
        liberty::read_file(settings.build + "/lib/" + settings.library + "__" + corner + ".lib");
    for (const auto* group : library.children("cell")) names.push_back(group->names.at(0));
    return names;
  }
};

const std::function<bool(const std::string&)> nothing_listed = [](const std::string&) { return false; };

}

TEST(Release, OnlyThePassingCellIsCopied) {
  Candidates build(fs::temp_directory_path() / "urrail_release_one_passes");
  nlohmann::json verdict = build.verdict();
  for (const auto& name : build.settings.all_cells()) verdict["cells"][name] = name == passing;
  build.write_verdict(verdict);

  write::release(build.settings, build.kit, "unit test", nothing_listed);
  for (const auto& corner : build.corners)
    EXPECT_EQ(build.released_cells(corner), std::vector<std::string>{passing}) << corner;
  EXPECT_TRUE(fs::exists(build.settings.build + "/rail/" + passing + ".rail"));
  EXPECT_FALSE(fs::exists(build.settings.build + "/rail/" + failing + ".rail"));
  EXPECT_EQ(std::distance(fs::directory_iterator(build.settings.build + "/rail"), fs::directory_iterator{}), 1);
}

TEST(Release, EveryCellButTheFailingOneIsCopied) {
  Candidates build(fs::temp_directory_path() / "urrail_release_one_fails");
  build.write_verdict(build.verdict());

  write::release(build.settings, build.kit, "unit test", nothing_listed);
  std::vector<std::string> expected;
  for (const auto& name : build.settings.all_cells())
    if (name != failing) expected.push_back(name);
  for (const auto& corner : build.corners) EXPECT_EQ(build.released_cells(corner), expected) << corner;
  EXPECT_FALSE(fs::exists(build.settings.build + "/rail/" + failing + ".rail"));
}

TEST(Release, GarbledOrPartialVerdictFailsAndWritesNothing) {
  Candidates build(fs::temp_directory_path() / "urrail_release_garbled");
  std::vector<std::string> verdicts;
  verdicts.push_back("{\"full\": true, \"cells\": {");
  nlohmann::json not_a_bool = build.verdict();
  not_a_bool["cells"][passing] = "yes";
  verdicts.push_back(not_a_bool.dump());
  nlohmann::json one_cell = build.verdict();
  one_cell["full"] = false;
  verdicts.push_back(one_cell.dump());
  nlohmann::json lacks_a_cell = build.verdict();
  lacks_a_cell["cells"].erase(failing);
  verdicts.push_back(lacks_a_cell.dump());
  nlohmann::json stale_rail = build.verdict();
  stale_rail["rail"][passing] = std::string(64, '0');
  verdicts.push_back(stale_rail.dump());
  nlohmann::json stale_candidate = build.verdict();
  stale_candidate["candidates"][build.candidate(build.corners.back())] = std::string(64, '0');
  verdicts.push_back(stale_candidate.dump());

  for (const auto& text : verdicts) {
    spice::write_atomic(build.verdict_path(), text);
    EXPECT_ANY_THROW(write::release(build.settings, build.kit, "unit test", nothing_listed)) << text;
    EXPECT_FALSE(fs::exists(build.settings.build + "/lib")) << text;
    EXPECT_FALSE(fs::exists(build.settings.build + "/rail")) << text;
  }

  fs::remove(build.verdict_path());
  EXPECT_ANY_THROW(write::release(build.settings, build.kit, "unit test", nothing_listed));
}

TEST(KitTiming, MedianOfOddAndEvenCounts) {
  EXPECT_DOUBLE_EQ(write::median({3, 1, 2}), 2);
  EXPECT_DOUBLE_EQ(write::median({4, 1, 3, 2}), 2.5);
  EXPECT_ANY_THROW(write::median({}));
}

TEST(KitTiming, EachCellsMedianAndTablesFromTheRows) {
  std::string path = fs::temp_directory_path() / "urrail_kit_timing.csv";
  spice::write_atomic(path,
                      "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                      "first,A-Y,combinational,cell_rise,0 0,110,100\n"
                      "first,A-Y,combinational,cell_rise,0 1,80,100\n"
                      "first,A-Y,combinational,cell_fall,0 0,101,100\n"
                      "second,A-Y,combinational,rise_transition,0 0,50,40\n");
  auto medians = write::read_kit_timing(path);
  ASSERT_EQ(medians.size(), 2u);
  EXPECT_NEAR(medians.at("first").median, 0.10, 1e-12);
  EXPECT_EQ(medians.at("first").entries, 3u);
  EXPECT_NEAR(medians.at("first").tables.at("cell_rise"), 0.15, 1e-12);
  EXPECT_NEAR(medians.at("first").tables.at("cell_fall"), 0.01, 1e-12);
  EXPECT_NEAR(medians.at("second").median, 0.25, 1e-12);

  spice::write_atomic(path, "cell,arc,timing_type,table,index,own_ps,kit_ps\r\nfirst,A-Y,combinational,cell_rise,0 0,110,100\r\n");
  EXPECT_NEAR(write::read_kit_timing(path).at("first").median, 0.10, 1e-12);
}

TEST(KitTiming, MissingOrGarbledFileFails) {
  std::string path = fs::temp_directory_path() / "urrail_kit_timing_garbled.csv";
  fs::remove(path);
  EXPECT_ANY_THROW(write::read_kit_timing(path));
  std::string header = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";
  for (const std::string& text :
       {std::string(""), std::string("cell,arc,table,index,own_ps\n"), header + "first,A-Y,combinational,cell_rise,0 0,1x0,100\n",
        header + "first,A-Y,combinational,cell_rise,0 0,110\n", header + "first,A-Y,combinational,cell_rise,0 0,110,0\n",
        header + "first,A-Y,combinational,cell_rise,0 0,110,100,7\n", header + "first,A-Y,combinational,cell_rise,0 0,nan,100\n",
        header + "\nfirst,A-Y,combinational,cell_rise,0 0,110,100\n"}) {
    spice::write_atomic(path, text);
    EXPECT_ANY_THROW(write::read_kit_timing(path)) << text;
  }
}

TEST(Release, TimedCellJustPastTheKitBoundIsLeftOutOnlyWhenListed) {
  Candidates build(fs::temp_directory_path() / "urrail_release_kit_timing");
  build.write_verdict(build.verdict());
  build.write_compare({passing, failing});
  // both orders of the two cells' errors, the passing cell just past the bound
  for (bool swapped : {false, true}) {
    double past = write::kit_timing_bound + 1e-4, within = write::kit_timing_bound - 1e-4;
    build.write_kit_timing({{passing, {swapped ? within : past}}, {failing, {swapped ? past : within}}});
    fs::remove_all(build.settings.build + "/lib");
    EXPECT_ANY_THROW(write::release(build.settings, build.kit, "unit test", nothing_listed));
    EXPECT_FALSE(fs::exists(build.settings.build + "/lib"));

    std::string missed = swapped ? failing : passing;
    auto listed = [&](const std::string& key) { return key.rfind("urrail:liberty:" + missed + "/", 0) == 0; };
    write::release(build.settings, build.kit, "unit test", listed);
    for (const auto& corner : build.corners) {
      auto released = build.released_cells(corner);
      EXPECT_EQ(std::count(released.begin(), released.end(), passing), swapped ? 1 : 0) << corner;
      EXPECT_EQ(std::count(released.begin(), released.end(), failing), 0) << corner;
      EXPECT_EQ(released.size(), build.settings.all_cells().size() - 2 + (swapped ? 1 : 0)) << corner;
    }
    std::string report = spice::read_text_file(build.settings.build + "/reports/kit_timing.md");
    EXPECT_NE(report.find("| " + passing + " | 1 | " + (swapped ? "9.99%" : "10.01%")), std::string::npos) << report;
  }
}

TEST(Release, KitTimingThatCannotBeReadFailsAndWritesNothing) {
  Candidates build(fs::temp_directory_path() / "urrail_release_kit_timing_unread");
  build.write_verdict(build.verdict());
  build.write_compare({passing});
  auto attempt = [&](const std::string& what) {
    fs::remove_all(build.settings.build + "/lib");
    EXPECT_ANY_THROW(write::release(build.settings, build.kit, "unit test", nothing_listed)) << what;
    EXPECT_FALSE(fs::exists(build.settings.build + "/lib")) << what;
  };

  build.write_kit_timing({{passing, {0.01}}});
  fs::remove(write::kit_timing_path(build.settings));
  attempt("no CSV");

  build.write_kit_timing({{passing, {0.01}}});
  spice::write_atomic(write::kit_timing_path(build.settings), "cell,arc,timing_type,table,index,own_ps,kit_ps\n" + passing + ",A-Y\n");
  attempt("garbled CSV");

  build.write_kit_timing({{failing, {0.01}}});
  attempt("no row of the timed cell");

  build.write_kit_timing({{passing, {0.01}}});
  build.write_compare({passing, failing});
  attempt("a report of another comparison library");

  fs::remove(build.report_path());
  attempt("no report");

  build.write_kit_timing({{passing, {0.01}}, {failing, {0.01}}});
  write::release(build.settings, build.kit, "unit test", nothing_listed);
  EXPECT_TRUE(fs::exists(build.settings.build + "/lib"));
}

TEST(Release, LogicCellWithoutArcsIsLeftOutOfATimedFile) {
  Candidates build(fs::temp_directory_path() / "urrail_release_untimed");
  const std::string untimed = "sky130_fd_sc_hd__fa_1", decap = "sky130_fd_sc_hd__decap_8";
  std::string timed_pin = "    pin (\"Y\") {\n      direction : output ;\n      function : \"!A\" ;\n"
                          "      timing () {\n        related_pin : \"A\" ;\n      }\n    }\n";
  std::string untimed_pin = "    pin (\"SUM\") {\n      direction : output ;\n      function : \"A^B\" ;\n    }\n";

  // no file times a cell, so the cell without arcs stays
  build.write_candidates({{passing, untimed_pin}, {untimed, untimed_pin}});
  nlohmann::json verdict = build.verdict();
  verdict["cells"][failing] = true;
  build.write_verdict(verdict);
  write::release(build.settings, build.kit, "unit test", nothing_listed);
  for (const auto& corner : build.corners) {
    auto released = build.released_cells(corner);
    EXPECT_EQ(std::count(released.begin(), released.end(), untimed), 1) << corner;
  }

  // once one cell is timed, the logic cell without arcs is left out and named, and a cell without logic stays
  build.write_candidates({{passing, timed_pin}, {untimed, untimed_pin}});
  build.write_compare({passing});
  build.write_kit_timing({{passing, {0.01}}});
  verdict = build.verdict();
  verdict["cells"][failing] = true;
  build.write_verdict(verdict);
  write::release(build.settings, build.kit, "unit test", nothing_listed);
  for (const auto& corner : build.corners) {
    auto released = build.released_cells(corner);
    EXPECT_EQ(std::count(released.begin(), released.end(), untimed), 0) << corner;
    EXPECT_EQ(std::count(released.begin(), released.end(), passing), 1) << corner;
    EXPECT_EQ(std::count(released.begin(), released.end(), decap), 1) << corner;
    EXPECT_EQ(released.size(), build.settings.all_cells().size() - 1) << corner;
  }
  EXPECT_FALSE(fs::exists(build.settings.build + "/rail/" + untimed + ".rail"));
  std::string report = spice::read_text_file(build.settings.build + "/reports/release.md");
  EXPECT_NE(report.find("| " + untimed + " | no | a logic cell without timing groups"), std::string::npos) << report;
  EXPECT_NE(report.find("| " + passing + " | yes |"), std::string::npos) << report;
}

TEST(KitTiming, ThreeStateOutputIndexedFromItsOwnCapacitance) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Kit kit(cell::read_settings(URRAIL_TESTS "/../urrail.toml"));
  auto offsets = write::three_state_offsets(kit.reference(), "sky130_fd_sc_hd__ebufn_4");
  ASSERT_EQ(offsets.size(), 1u);
  EXPECT_EQ(offsets[0].pin, "Z");
  EXPECT_DOUBLE_EQ(offsets[0].first_load, 0.0057039);
  EXPECT_DOUBLE_EQ(offsets[0].own, 0.005204);
  EXPECT_TRUE(write::three_state_offsets(kit.reference(), "sky130_fd_sc_hd__inv_1").empty());
  EXPECT_ANY_THROW(write::three_state_offsets(kit.reference(), "nokit__inv_1"));

  // a first index just under the pin's own capacitance is no offset, and a garbled one fails
  liberty::Group library = liberty::read_text(
      "library (x) { cell (b) { pin (Z) { direction : output ; three_state : \"TE\" ; capacitance : 0.005 ;\n"
      "  timing () { cell_rise (t) { index_1 (\"0.01, 0.02\") ; index_2 (\"0.0049, 0.01\") ; } } } }\n"
      "  cell (c) { pin (Z) { direction : output ; three_state : \"TE\" ; capacitance : 0.005 ;\n"
      "  timing () { cell_rise (t) { index_1 (\"0.01, 0.02\") ; index_2 (\"0.005x, 0.01\") ; } } } } }\n",
      "test");
  EXPECT_TRUE(write::three_state_offsets(library, "b").empty());
  EXPECT_ANY_THROW(write::three_state_offsets(library, "c"));
}

TEST(Release, ThreeStateDriverOfAMissedPathIsLeftOutOnlyWhenListed) {
  Candidates build(fs::temp_directory_path() / "urrail_release_paths");
  build.write_verdict(build.verdict());
  const std::string driver = "sky130_fd_sc_hd__ebufn_4";
  auto run = [&](const std::string& path, double error, const std::vector<std::string>& drivers,
                 const std::string& failure) {
    nlohmann::json entry = {{"path", path}, {"corner", build.corners.back()}, {"input", "fall"}, {"pass", false},
                            {"failure", failure}, {"drivers", drivers}};
    if (failure.empty()) entry["error"] = error;
    return entry;
  };
  auto fails = [&](const std::string& what) {
    fs::remove_all(build.settings.build + "/lib");
    EXPECT_ANY_THROW(write::release(build.settings, build.kit, "unit test", nothing_listed)) << what;
    EXPECT_FALSE(fs::exists(build.settings.build + "/lib")) << what;
  };

  // just past the bound through the driver: left out when its rows stand, else refused
  build.write_paths({run("through_driver", 0.1001, {driver}, "")});
  fails("a driver that is not listed");
  auto listed = [&](const std::string& key) { return key.rfind("urrail:liberty:" + driver + "/", 0) == 0; };
  write::release(build.settings, build.kit, "unit test", listed);
  for (const auto& corner : build.corners) {
    auto released = build.released_cells(corner);
    EXPECT_EQ(std::count(released.begin(), released.end(), driver), 0) << corner;
    EXPECT_EQ(released.size(), build.settings.all_cells().size() - 2) << corner;
  }
  std::string report = spice::read_text_file(build.settings.build + "/reports/release.md");
  EXPECT_NE(report.find("| " + driver + " | no | timed path through_driver at " + build.corners.back() +
                        " from a fall at its input misses by 10.01%"),
            std::string::npos)
      << report;

  // a miss that no three-state driver explains, a run that failed, and a verdict that cannot be read
  build.write_paths({run("no_driver", 0.1001, {}, "")});
  fails("a chain without a three-state driver");
  build.write_paths({run("failed", 0, {driver}, "ngspice: no convergence")});
  fails("a run that failed");
  build.write_paths({});
  spice::write_atomic(build.settings.build + "/reports/paths.json", "{\"runs\": [");
  fails("a garbled verdict");
  build.write_paths({});
  nlohmann::json stale = nlohmann::json::parse(spice::read_text_file(build.settings.build + "/reports/paths.json"));
  stale["candidates"][build.candidate(build.corners.front())] = std::string(64, '0');
  spice::write_atomic(build.settings.build + "/reports/paths.json", stale.dump());
  fails("a verdict of other candidates");
  fs::remove(build.settings.build + "/reports/paths.json");
  fails("no verdict");
}

TEST(Release, LeftOutCellMustStandUnderTheConfigurationThatSignsTheRelease) {
  Candidates build(fs::temp_directory_path() / "urrail_release_signoff_name");
  build.write_verdict(build.verdict());
  build.write_compare({passing});
  build.write_kit_timing({{passing, {write::kit_timing_bound + 1e-4}}});
  auto listed_under = [&](const std::string& name) {
    return [=](const std::string& key) { return key.rfind(name + ":liberty:" + passing + "/", 0) == 0; };
  };
  build.settings.signoff = "library";
  EXPECT_ANY_THROW(write::release(build.settings, build.kit, "unit test", listed_under("urrail")));
  EXPECT_FALSE(fs::exists(build.settings.build + "/lib"));
  write::release(build.settings, build.kit, "unit test", listed_under("library"));
  for (const auto& corner : build.corners) {
    auto released = build.released_cells(corner);
    EXPECT_EQ(std::count(released.begin(), released.end(), passing), 0) << corner;
  }
}
