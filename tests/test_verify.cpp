#include "fit/rc.hpp"
#include "liberty/liberty.hpp"
#include "spice/deck.hpp"
#include "verify/direct.hpp"
#include "verify/disable.hpp"
#include "verify/kit_compare.hpp"
#include "verify/pending.hpp"
#include "verify/playback.hpp"
#include "verify/railread.hpp"
#include "verify/three_state.hpp"
#include "verify/verify.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>

namespace fs = std::filesystem;
using namespace urrail;
using namespace urrail::verify;

namespace {

const std::string pending_cases = URRAIL_TESTS "/cases/unit/pending";
const std::string inv = "sky130_fd_sc_hd__inv_1";

std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "no error";
}

const std::string rail =
    "# rail table written for the test\n"
    "cell sky130_fd_sc_hd__inv_1\n"
    "process tt\n"
    "temperature 85\n"
    "range qualified\n"
    "corners tt_085C_1v44 tt_085C_1v62 tt_085C_1v80\n"
    "group VPWR VPWR\n"
    "\n"
    "mode powered\n"
    "supply VGND 0\n"
    "supply VPWR vdd\n"
    "knots 1.44 1.62 1.8\n"
    "columns vdd[V] state VGND:current[A] VPWR:current[A]\n"
    "leakage 1.44 !A -1.1e-12 1.2e-12\n"
    "leakage 1.44 A -2.1e-12 2.2e-12\n"
    "leakage 1.62 !A -1.3e-12 1.4e-12\n"
    "leakage 1.62 A -2.3e-12 2.4e-12\n"
    "leakage 1.8 !A -1.5e-12 1.6e-12\n"
    "leakage 1.8 A -2.5e-12 2.6e-12\n"
    "columns state column start[V] end[V] slope[A/V] at_start[A]\n"
    "segment !A VGND:current[A] 1.44 1.62 -1.111111111e-12 -1.1e-12\n"
    "segment !A VGND:current[A] 1.62 1.8 -1.111111111e-12 -1.3e-12\n"
    "segment !A VPWR:current[A] 1.44 1.62 1.111111111e-12 1.2e-12\n"
    "segment !A VPWR:current[A] 1.62 1.8 1.111111111e-12 1.4e-12\n"
    "segment A VGND:current[A] 1.44 1.62 -1.111111111e-12 -2.1e-12\n"
    "segment A VGND:current[A] 1.62 1.8 -1.111111111e-12 -2.3e-12\n"
    "segment A VPWR:current[A] 1.44 1.62 1.111111111e-12 2.2e-12\n"
    "segment A VPWR:current[A] 1.62 1.8 1.111111111e-12 2.4e-12\n"
    "end mode\n";

std::string edited(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

std::string edited_everywhere(std::string text, const std::string& from, const std::string& to) {
  EXPECT_NE(text.find(from), std::string::npos) << from;
  for (size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
    text.replace(at, from.size(), to);
  return text;
}

std::string rail_error(const std::string& text) {
  try {
    parse_rail(text, "case.rail");
  } catch (const RailError& error) {
    return error.what();
  }
  return "no error";
}

void expect_rail_error(const std::string& text, const std::string& words) {
  std::string message = rail_error(text);
  EXPECT_NE(message.find("case.rail"), std::string::npos) << message;
  EXPECT_NE(message.find(words), std::string::npos) << message;
}

// the error names the file and the first line that holds the fragment
void expect_error_at(const std::string& text, const std::string& fragment, const std::string& words) {
  size_t at = text.find(fragment);
  ASSERT_NE(at, std::string::npos) << fragment;
  std::string line = std::to_string(std::count(text.begin(), text.begin() + at, '\n') + 1);
  std::string message = rail_error(text);
  EXPECT_NE(message.find("case.rail:" + line + ":"), std::string::npos) << message;
  EXPECT_NE(message.find(words), std::string::npos) << message;
}

PinCheck check(double ratio) { return {"powered 1.5 V", "!A", "VPWR", 1e-12, 1e-12, ratio}; }

struct Row {
  std::string when;
  std::string pin;
  double value;
};

std::string cell_text(const std::string& cell, const std::vector<Row>& rows) {
  std::string text = "  cell (\"" + cell + "\") {\n";
  for (const auto& row : rows) {
    text += "    leakage_power () {\n";
    if (!row.pin.empty()) text += "      related_pg_pin : \"" + row.pin + "\" ;\n";
    text += "      when : \"" + row.when + "\" ;\n";
    text += "      value : " + liberty::format_number(row.value) + " ;\n    }\n";
  }
  return text + "  }\n";
}

liberty::Group library(const std::string& cells, const std::string& unit = "1nW") {
  return liberty::read_text("library (\"case\") {\n  leakage_power_unit : \"" + unit + "\" ;\n" + cells + "}\n",
                            "case.lib");
}

// cell missing the kit by percent
std::pair<std::string, std::string> cell_pair(const std::string& cell, const std::vector<double>& percent) {
  std::vector<Row> ours, kit;
  for (size_t i = 0; i < percent.size(); ++i) {
    std::string when = "S" + std::to_string(i);
    double kit_value = 0.5 + i;
    double our_value = kit_value * (1 + (i % 2 ? -1 : 1) * percent[i] / 100);
    kit.push_back({when, "", kit_value});
    ours.push_back({when, "VPWR", 0.75 * our_value});
    ours.push_back({when, "VPB", 0.25 * our_value});
  }
  return {cell_text(cell, ours), cell_text(cell, kit)};
}

Comparison compare(const std::vector<std::pair<std::string, std::vector<double>>>& cells,
                   const std::string& corner = "tt_025C_1v80", const SplitReader& split = {}) {
  std::string ours, kit;
  std::vector<std::string> names;
  for (const auto& [name, percent] : cells) {
    auto [our_text, kit_text] = cell_pair(name, percent);
    ours += our_text;
    kit += kit_text;
    names.push_back(name);
  }
  return compare_library(library(ours), library(kit), names, corner, split);
}

}

TEST(ReadPending, SkipsCommentsAndBlankLines) {
  auto rows = read_pending(pending_cases + "/rows");
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].key, "urrail:liberty:sky130_fd_sc_hd__inv_1/*/present");
  EXPECT_EQ(rows[0].reason, "kit median error past G at tt_025C_1v80");
  EXPECT_EQ(rows[0].line, 3);
  EXPECT_EQ(rows[1].key, "unbuilt:cell/sky130_fd_sc_hd__nor2_1");
  EXPECT_EQ(rows[1].reason, "mapping cell");
  EXPECT_EQ(rows[1].line, 6);
}

TEST(ReadPending, RowWithoutReasonThrows) {
  std::string message = error_of([] { read_pending(pending_cases + "/no_reason"); });
  EXPECT_NE(message.find(pending_cases + "/no_reason:2:"), std::string::npos) << message;
}

TEST(ReadPending, RowWithoutColonThrows) {
  std::string message = error_of([] { read_pending(pending_cases + "/no_colon"); });
  EXPECT_NE(message.find(pending_cases + "/no_colon:1:"), std::string::npos) << message;
}

TEST(ReadPending, MissingFileThrows) {
  EXPECT_THROW(read_pending(pending_cases + "/absent"), std::runtime_error);
}

TEST(GlobMatch, Patterns) {
  EXPECT_TRUE(glob_match("*", ""));
  EXPECT_TRUE(glob_match("*", "urrail:verify:kit/x"));
  EXPECT_TRUE(glob_match("urrail:*", "urrail:verify:kit/x"));
  EXPECT_TRUE(glob_match("a*c", "ac"));
  EXPECT_TRUE(glob_match("a*c", "abbc"));
  EXPECT_TRUE(glob_match("a*b*c", "aXbYbZc"));
  EXPECT_TRUE(glob_match("exact", "exact"));
  EXPECT_FALSE(glob_match("a*c", "abcd"));
  EXPECT_FALSE(glob_match("a*c", "ab"));
  EXPECT_FALSE(glob_match("exact", "exac"));
  EXPECT_FALSE(glob_match("exac", "exact"));
  EXPECT_FALSE(glob_match("", "x"));
  EXPECT_TRUE(glob_match("urrail:liberty:" + inv + "/*/present", "urrail:liberty:" + inv + "/tt_085C_1v44/present"));
  EXPECT_FALSE(glob_match("urrail:liberty:" + inv + "/*/present", "urrail:liberty:" + inv + "/tt_085C_1v44/area"));
}

TEST(RowsCoveringAccuracy, CatchesRowsThatExcuseAccuracy) {
  std::vector<std::string> keys = {"urrail:verify:unseen/*",   "urrail:*", "*", "urrail:verify:kit",
                                   "urrail:verify:*/" + inv,   "urrail:verify:kit/" + inv,
                                   "urrail:verify:always_on/*", "urrail:verify:three_state/" + inv,
                                   "urrail:verify:three*",      "urrail:verify:power",
                                   "urrail:verify:pow*"};
  for (const auto& key : keys) {
    std::vector<PendingRow> rows = {{key, "reason", 1}};
    EXPECT_EQ(rows_covering_accuracy(rows, {inv}).size(), 1u) << key;
  }
}

TEST(RowsCoveringAccuracy, CatchesRowsThatExcuseAPath) {
  // a path's name is no cell, so these rows are caught whatever cells are given
  std::vector<std::string> keys = {"urrail:verify:paths/mux_select", "urrail:verify:paths/*", "urrail:verify:pa*",
                                   "urrail:verify:paths*select",     "urrail:*:paths/nand_b_mux_a1",
                                   "*/nand_a_mux_a0",                 "urrail:verify:*_a0"};
  for (const auto& key : keys) {
    std::vector<PendingRow> rows = {{key, "reason", 1}};
    EXPECT_EQ(rows_covering_accuracy(rows, {}).size(), 1u) << key;
    EXPECT_EQ(rows_covering_accuracy(rows, {inv}).size(), 1u) << key;
  }
}

TEST(RowsCoveringAccuracy, LeavesRowsThatNoPathKeyMatches) {
  std::vector<std::string> keys = {"unbuilt:check/timed_paths", "urrail:verify:paths", "urrail:verify:paths/",
                                   "urrail:verify:paths/a/b",   "urrail:*/tt_085C_1v44/present",
                                   "mapping:registers/*"};
  for (const auto& key : keys) {
    std::vector<PendingRow> rows = {{key, "reason", 1}};
    EXPECT_TRUE(rows_covering_accuracy(rows, {}).empty()) << key;
  }
}

TEST(RowsCoveringAccuracy, LeavesOtherRows) {
  std::vector<std::string> keys = {"urrail:liberty:" + inv + "/*/present", "urrail:liberty:*/tt_085C_1v44/present",
                                   "unbuilt:cell/sky130_fd_sc_hd__nor2_1", "unbuilt:*",
                                   "urrail:verify:unseen/sky130_fd_sc_hd__nand2_1"};
  for (const auto& key : keys) {
    std::vector<PendingRow> rows = {{key, "reason", 1}};
    EXPECT_TRUE(rows_covering_accuracy(rows, {inv}).empty()) << key;
  }
}

TEST(PresentKeys, EveryCorner) {
  EXPECT_EQ(present_keys(inv, {"tt_085C_1v44", "tt_085C_1v62"}, "urrail"),
            (std::vector<std::string>{"urrail:liberty:" + inv + "/tt_085C_1v44/present",
                                      "urrail:liberty:" + inv + "/tt_085C_1v62/present"}));
  EXPECT_TRUE(present_keys(inv, {}, "urrail").empty());
}

TEST(ParseRail, HandTable) {
  RailTable table = parse_rail(rail, "case.rail");
  EXPECT_EQ(table.cell, inv);
  EXPECT_DOUBLE_EQ(table.temperature, 85.0);
  EXPECT_EQ(table.range, "qualified");
  EXPECT_EQ(table.corners, (std::vector<std::string>{"tt_085C_1v44", "tt_085C_1v62", "tt_085C_1v80"}));
  ASSERT_EQ(table.modes.size(), 1u);
  ASSERT_NE(table.mode("powered"), nullptr);
  EXPECT_EQ(table.mode("primary_off"), nullptr);
  const RailMode& mode = table.modes[0];
  EXPECT_EQ(mode.knots, (std::vector<double>{1.44, 1.62, 1.8}));
  EXPECT_EQ(mode.pins, (std::vector<std::string>{"VGND", "VPWR"}));
  ASSERT_EQ(mode.columns.size(), 2u);
  EXPECT_EQ(mode.columns[1].owner, "VPWR");
  EXPECT_EQ(mode.columns[1].quantity, "current");
  EXPECT_EQ(mode.columns[1].unit, "A");
  ASSERT_EQ(mode.segments.size(), 8u);
  EXPECT_EQ(mode.segments[1].state, "!A");
  EXPECT_EQ(mode.segments[1].column.owner, "VGND");
  EXPECT_DOUBLE_EQ(mode.segments[1].start, 1.62);
  EXPECT_DOUBLE_EQ(mode.segments[1].end, 1.8);
  EXPECT_DOUBLE_EQ(mode.segments[1].slope, -1.111111111e-12);
  EXPECT_DOUBLE_EQ(mode.segments[1].at_start, -1.3e-12);
  EXPECT_EQ(mode.supplies.at("VPWR"), "vdd");
  EXPECT_EQ(mode.leakage.at("A").at("VPWR"), (std::vector<double>{2.2e-12, 2.4e-12, 2.6e-12}));
  EXPECT_EQ(mode.leakage.at("!A").at("VGND"), (std::vector<double>{-1.1e-12, -1.3e-12, -1.5e-12}));
}

TEST(ParseRail, GarbledNumberThrows) {
  expect_rail_error(edited(rail, "leakage 1.62 !A -1.3e-12", "leakage 1.62 !A -1.3e-1x2"), "-1.3e-1x2");
  expect_rail_error(edited(rail, "temperature 85", "temperature hot"), "hot");
  expect_rail_error(edited(rail, "knots 1.44 1.62 1.8", "knots 1.44 1.62 inf"), "inf");
}

TEST(ParseRail, RowOutOfKnotOrderThrows) {
  std::string swapped = edited(rail,
                               "leakage 1.62 !A -1.3e-12 1.4e-12\n"
                               "leakage 1.62 A -2.3e-12 2.4e-12\n"
                               "leakage 1.8 !A -1.5e-12 1.6e-12\n",
                               "leakage 1.8 !A -1.5e-12 1.6e-12\n"
                               "leakage 1.62 A -2.3e-12 2.4e-12\n"
                               "leakage 1.62 !A -1.3e-12 1.4e-12\n");
  expect_rail_error(swapped, "not the next knot");
  expect_rail_error(edited(rail, "leakage 1.8 A -2.5e-12 2.6e-12\n", ""), "lacks rows");
}

TEST(ParseRail, KnotsThatDoNotRiseThrow) {
  std::string falling = edited(rail, "knots 1.44 1.62 1.8", "knots 1.8 1.62 1.44");
  falling = edited(falling, "leakage 1.44 !A", "leakage 1.8 !A");
  falling = edited(falling, "leakage 1.44 A", "leakage 1.8 A");
  falling = edited(falling, "leakage 1.8 !A -1.5e-12", "leakage 1.44 !A -1.5e-12");
  falling = edited(falling, "leakage 1.8 A -2.5e-12", "leakage 1.44 A -2.5e-12");
  expect_rail_error(falling, "");
}

TEST(ParseRail, ModeWithoutEndThrows) {
  expect_rail_error(edited(rail, "end mode\n", ""), "powered");
  expect_rail_error(edited(rail, "end mode\n", "mode primary_off\nend mode\n"), "primary_off");
}

TEST(ParseRail, UnknownLineThrows) {
  expect_rail_error(edited(rail, "range qualified\n", "range qualified\ncorner tt_085C_1v44\n"), "corner tt_085C_1v44");
  expect_rail_error(edited(rail, "range qualified\n", "range qualified\nunits V A\n"), "units V A");
  expect_rail_error(edited(rail, "leakage 1.44 A -2.1e-12 2.2e-12\n", "leakage 1.44 A -2.1e-12\n"), "leakage 1.44 A");
}

TEST(ParseRail, MissingCellThrows) {
  expect_rail_error(edited(rail, "cell sky130_fd_sc_hd__inv_1\n", ""), "cell");
  expect_rail_error(edited(rail, "temperature 85\n", ""), "temperature");
  expect_rail_error(edited(rail, "corners tt_085C_1v44 tt_085C_1v62 tt_085C_1v80\n", ""), "corners");
  expect_rail_error("cell " + inv + "\ntemperature 85\n", "modes");
}

TEST(Worst, GreatestRatioInEitherOrder) {
  std::vector<PinCheck> rising = {check(0.5), check(1.0), check(2.0)};
  std::vector<PinCheck> falling = {check(2.0), check(1.0), check(0.5)};
  std::vector<PinCheck> middle = {check(0.5), check(2.0), check(1.0)};
  EXPECT_DOUBLE_EQ(worst(rising)->ratio, 2.0);
  EXPECT_DOUBLE_EQ(worst(falling)->ratio, 2.0);
  EXPECT_DOUBLE_EQ(worst(middle)->ratio, 2.0);
  EXPECT_EQ(worst(middle), &middle[1]);
  EXPECT_EQ(worst(std::vector<PinCheck>{}), nullptr);
}

TEST(Worst, NotANumberRatioIsNotHidden) {
  double not_a_number = std::numeric_limits<double>::quiet_NaN();
  for (const auto& checks : {std::vector<PinCheck>{check(0.5), check(not_a_number)},
                             std::vector<PinCheck>{check(not_a_number), check(0.5)}}) {
    const PinCheck* found = nullptr;
    try {
      found = worst(checks);
    } catch (const std::exception&) {
      continue;
    }
    ASSERT_NE(found, nullptr);
    EXPECT_TRUE(std::isnan(found->ratio)) << "worst ratio " << found->ratio;
  }
}

TEST(CompareCell, RelativeErrorPerStateAndMedian) {
  auto [ours, kit] = cell_pair(inv, {10, 40, 25, 70});
  CellComparison result = compare_cell(library(ours), library(kit), inv);
  ASSERT_EQ(result.failure, "");
  ASSERT_EQ(result.states.size(), 4u);
  std::vector<double> expected = {10, 40, 25, 70};
  for (size_t i = 0; i < 4; ++i) {
    EXPECT_EQ(result.states[i].when, "S" + std::to_string(i));
    EXPECT_NEAR(result.states[i].percent, expected[i], 1e-6);
    EXPECT_NEAR(result.states[i].kit, (0.5 + i) * 1e-9, 1e-21);
  }
  EXPECT_NEAR(result.median, 32.5, 1e-6);

  auto [reversed_ours, reversed_kit] = cell_pair(inv, {70, 25, 40, 10});
  EXPECT_NEAR(compare_cell(library(reversed_ours), library(reversed_kit), inv).median, 32.5, 1e-6);
  auto [odd_ours, odd_kit] = cell_pair(inv, {30, 5, 12});
  EXPECT_NEAR(compare_cell(library(odd_ours), library(odd_kit), inv).median, 12, 1e-6);
}

TEST(CompareCell, StateMissingOnEitherSideFails) {
  std::string ours = cell_text(inv, {{"!A", "VPWR", 1.0}, {"A", "VPWR", 2.0}});
  std::string kit = cell_text(inv, {{"!A", "", 1.0}, {"A", "", 2.0}});
  std::string our_short = cell_text(inv, {{"!A", "VPWR", 1.0}});
  std::string kit_short = cell_text(inv, {{"A", "", 2.0}});
  EXPECT_EQ(compare_cell(library(ours), library(kit), inv).failure, "");
  EXPECT_NE(compare_cell(library(our_short), library(kit), inv).failure, "");
  EXPECT_NE(compare_cell(library(ours), library(kit_short), inv).failure, "");
  EXPECT_NE(compare_cell(library(ours), library(""), inv).failure, "");
  EXPECT_NE(compare_cell(library(""), library(kit), inv).failure, "");
}

TEST(CompareCell, KitValueNotPositiveFails) {
  std::string ours = cell_text(inv, {{"!A", "VPWR", 1.0}, {"A", "VPWR", 2.0}});
  EXPECT_NE(compare_cell(library(ours), library(cell_text(inv, {{"!A", "", 1.0}, {"A", "", 0.0}})), inv).failure, "");
  EXPECT_NE(compare_cell(library(ours), library(cell_text(inv, {{"!A", "", 1.0}, {"A", "", -1e-9}})), inv).failure,
            "");
  EXPECT_EQ(compare_cell(library(ours), library(cell_text(inv, {{"!A", "", 1.0}, {"A", "", 1e-9}})), inv).failure,
            "");
}

TEST(CompareCell, GarbledValueFails) {
  std::string kit = cell_text(inv, {{"!A", "", 1.0}, {"A", "", 2.0}});
  std::string ours = "  cell (\"" + inv + "\") {\n    leakage_power () {\n      when : \"!A\" ;\n      value : 1.0x ;\n    }\n  }\n";
  EXPECT_NE(compare_cell(library(ours), library(kit), inv).failure, "");
}

TEST(CompareLibrary, EachCellCountsOnce) {
  // two cells inside G, a third past it with many states
  std::vector<double> many = {200, 220, 240, 260, 280, 300, 320, 340};
  std::vector<std::pair<std::string, std::vector<double>>> cells = {
      {"sky130_fd_sc_hd__inv_1", {5, 15}},
      {"sky130_fd_sc_hd__fa_1", many},
      {"sky130_fd_sc_hd__nand2_1", {30, 10}},
  };
  Comparison comparison = compare(cells);
  ASSERT_EQ(comparison.failure, "");
  ASSERT_EQ(comparison.cells.size(), 3u);
  EXPECT_NEAR(comparison.cells[0].median, 10, 1e-6);
  EXPECT_NEAR(comparison.cells[1].median, 270, 1e-6);
  EXPECT_NEAR(comparison.cells[2].median, 20, 1e-6);
  EXPECT_NEAR(comparison.library, 20, 1e-6);
  EXPECT_LE(comparison.library, kit_gate_percent);
  EXPECT_NEAR(comparison.pooled, 230, 1e-6);
  EXPECT_GT(comparison.pooled, kit_gate_percent);

  std::swap(cells[0], cells[1]);
  std::swap(cells[1], cells[2]);
  Comparison reordered = compare(cells);
  EXPECT_NEAR(reordered.library, 20, 1e-6);
  EXPECT_NEAR(reordered.pooled, 230, 1e-6);
}

// the library figure was a gate; it is now reported beside the pooled figure, and release is decided cell by cell
TEST(KitVerdict, LibraryFigurePastGIsReportedAndNoMiss) {
  Comparison comparison = compare({{"sky130_fd_sc_hd__inv_1", {5, 15}},
                                   {"sky130_fd_sc_hd__fa_1", {300, 310, 290}},
                                   {"sky130_fd_sc_hd__nand2_1", {60, 100}}});
  ASSERT_EQ(comparison.failure, "");
  EXPECT_NEAR(comparison.library, 80, 1e-6);
  EXPECT_GT(comparison.library, kit_gate_percent);
  EXPECT_NEAR(comparison.pooled, 100, 1e-6);

  std::vector<Miss> misses = kit_misses(comparison, kit_gate_percent);
  ASSERT_EQ(misses.size(), 2u);
  EXPECT_EQ(misses[0].key, accuracy_key("kit", "sky130_fd_sc_hd__fa_1"));
  EXPECT_EQ(misses[1].key, accuracy_key("kit", "sky130_fd_sc_hd__nand2_1"));
}

TEST(KitVerdict, MostCellsMissEachListedPassesAndOneUnlistedFails) {
  std::vector<std::string> corners = {"tt_085C_1v44", "tt_085C_1v98"};
  std::string inv_1 = "sky130_fd_sc_hd__inv_1", fa_1 = "sky130_fd_sc_hd__fa_1", nor2_1 = "sky130_fd_sc_hd__nor2_1",
              nand2_1 = "sky130_fd_sc_hd__nand2_1";
  Comparison comparison =
      compare({{inv_1, {5, 15}}, {fa_1, {300, 310, 290}}, {nor2_1, {70, 90}}, {nand2_1, {60, 100}}});
  ASSERT_EQ(comparison.failure, "");
  std::vector<PendingRow> rows;
  for (const auto& cell : {fa_1, nor2_1, nand2_1})
    rows.push_back({"urrail:liberty:" + cell + "/*/present", "kit median past G", 1});

  std::vector<Miss> misses = kit_misses(comparison, kit_gate_percent);
  ASSERT_EQ(misses.size(), 3u);
  EXPECT_EQ(judge_misses(misses, rows, corners, "urrail"), 0);
  for (const auto& miss : misses) EXPECT_TRUE(miss.excused) << miss.key;

  rows.erase(rows.begin() + 1);
  misses = kit_misses(comparison, kit_gate_percent);
  EXPECT_EQ(judge_misses(misses, rows, corners, "urrail"), 1);
  EXPECT_FALSE(misses[1].excused);
  EXPECT_EQ(misses[1].cell, nor2_1);
}

TEST(KitVerdict, MedianJustPastGIsAMissAndJustInsideIsNot) {
  Comparison at = compare({{"sky130_fd_sc_hd__inv_1", {49.99, 49.99}}});
  ASSERT_EQ(at.failure, "");
  EXPECT_TRUE(kit_misses(at, kit_gate_percent).empty());
  Comparison past = compare({{"sky130_fd_sc_hd__inv_1", {50.01, 50.01}}});
  EXPECT_EQ(kit_misses(past, kit_gate_percent).size(), 1u);
}

TEST(KitVerdict, ComparisonThatCannotBeMadeIsAMiss) {
  auto [ours, kit] = cell_pair(inv, {10, 20});
  Comparison garbled = compare_library(library(ours), library(kit), {inv, "sky130_fd_sc_hd__nand2_1"}, "tt_025C_1v80");
  std::vector<Miss> misses = kit_misses(garbled, kit_gate_percent);
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_EQ(misses[0].cell, "sky130_fd_sc_hd__nand2_1");

  Comparison empty = compare_library(library(ours), library(kit), {}, "tt_025C_1v80");
  misses = kit_misses(empty, kit_gate_percent);
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_EQ(misses[0].key, accuracy_key("kit", ""));
  EXPECT_EQ(judge_misses(misses, {{"urrail:liberty:*/*/present", "reason", 1}}, {"tt_085C_1v44"}, "urrail"), 1);
}

TEST(CompareLibrary, FailedCellFailsLibrary) {
  auto [ours, kit] = cell_pair(inv, {10, 20});
  Comparison comparison =
      compare_library(library(ours), library(kit), {inv, "sky130_fd_sc_hd__nand2_1"}, "tt_025C_1v80");
  EXPECT_NE(comparison.failure, "");
  EXPECT_EQ(comparison.cells[0].failure, "");
  EXPECT_NE(comparison.cells[1].failure, "");
  EXPECT_NE(compare_library(library(ours), library(kit), {}, "tt_025C_1v80").failure, "");
}

TEST(Excused, PresentRowsExcuseOnlyTheKitMiss) {
  using namespace urrail::verify;
  std::string cell = "sky130_fd_sc_hd__a222oi_1";
  std::vector<std::string> corners = {"tt_085C_1v44", "tt_085C_1v98"};
  std::vector<PendingRow> all = {{"urrail:liberty:" + cell + "/*/present", "kit median 75%", 1}};
  EXPECT_TRUE(excused(accuracy_key("kit", cell), cell, all, corners, "urrail"));
  EXPECT_FALSE(excused(accuracy_key("kit", cell), cell, all, corners, "library"));
  EXPECT_FALSE(excused(accuracy_key("unseen", cell), cell, all, corners, "urrail"));
  EXPECT_FALSE(excused(accuracy_key("liberty", cell), cell, all, corners, "urrail"));
  EXPECT_FALSE(excused(accuracy_key("kit", ""), "", all, corners, "urrail"));
  EXPECT_FALSE(excused(accuracy_key("kit", "sky130_fd_sc_hd__inv_1"), "sky130_fd_sc_hd__inv_1", all, corners, "urrail"));

  // one corner's row alone is not enough
  std::vector<PendingRow> one = {{"urrail:liberty:" + cell + "/tt_085C_1v44/present", "kit median 75%", 1}};
  EXPECT_FALSE(excused(accuracy_key("kit", cell), cell, one, corners, "urrail"));
  EXPECT_FALSE(excused(accuracy_key("kit", cell), cell, {}, corners, "urrail"));
}

namespace {

const std::string compared =
    "cell sky130_fd_sc_hd__lpflow_clkbufkapwr_1\n"
    "temperature 25\n"
    "corners tt_025C_1v80\n"
    "group KAPWR KAPWR VPB\n"
    "group VPWR VPWR\n"
    "mode powered\n"
    "knots 1.8\n"
    "columns vdd[V] state KAPWR:current[A] VGND:current[A] VNB:current[A] VPB:current[A] VPWR:current[A]\n"
    "leakage 1.8 !A 1e-12 -3.4e-12 -0.1e-12 2e-12 0.5e-12\n"
    "leakage 1.8 A 3e-12 -4.1e-12 -0.2e-12 1e-12 0.3e-12\n"
    "end mode\n";

Comparison tagged(const std::string& corner, double scale) {
  // S0 and S2 carry most of their current in the n-well
  auto split = [&](const std::string& cell) {
    std::string text = "cell " + cell + "\ntemperature 25\ncorners " + corner +
                       "\ngroup VPWR VPWR VPB\nmode powered\nknots 1.8\ncolumns vdd[V] state VPB:current[A] "
                       "VPWR:current[A]\n";
    for (int i = 0; i < (cell == inv ? 2 : 4); ++i)
      text += "leakage 1.8 S" + std::to_string(i) + (i % 2 ? " 1e-12 3e-12\n" : " 3e-12 1e-12\n");
    return parse_rail(text + "end mode\n", cell + ".rail");
  };
  Comparison comparison = compare({{inv, {10, 40}}, {"sky130_fd_sc_hd__nand2_1", {30, 5, 60, 20}}}, corner, split);
  for (auto& cell : comparison.cells)
    for (auto& state : cell.states) state.ours *= scale;
  return comparison;
}

// cells of a Markdown table row
size_t row_cells(const std::string& line) { return std::count(line.begin(), line.end(), '|') - 1; }

}

TEST(Mechanism, MoreThanHalfInTheWellsIsNwell) {
  EXPECT_EQ(mechanism(1.0, 2.0), channel_tag);
  EXPECT_EQ(mechanism(1.000001, 2.000001), nwell_tag);
  EXPECT_EQ(mechanism(1.0, 2.000001), channel_tag);
  EXPECT_EQ(mechanism(0.0, 1e-12), channel_tag);
  EXPECT_EQ(mechanism(1e-12, 1e-12), nwell_tag);
}

TEST(Mechanism, SupplyNotPositiveOrNotANumberThrows) {
  double not_a_number = std::numeric_limits<double>::quiet_NaN();
  EXPECT_EQ(mechanism(0.0, 0.0), floor_tag);
  EXPECT_EQ(mechanism(-1.6e-17, -1.6e-17), floor_tag);
  EXPECT_EQ(mechanism(0.0, 9.9e-15), floor_tag);
  EXPECT_EQ(mechanism(0.0, -9.9e-15), floor_tag);
  EXPECT_EQ(mechanism(0.0, 10.1e-15), channel_tag);
  EXPECT_THROW(mechanism(0.0, -10.1e-15), std::runtime_error);
  EXPECT_THROW(mechanism(-1e-12, -2e-12), std::runtime_error);
  EXPECT_THROW(mechanism(not_a_number, 1e-12), std::runtime_error);
  EXPECT_THROW(mechanism(1e-12, not_a_number), std::runtime_error);
}

TEST(SupplySplit, WellsFoldedIntoEachGroup) {
  auto split = supply_split(parse_rail(compared, "compared.rail"));
  ASSERT_EQ(split.size(), 2u);
  EXPECT_NEAR(split.at("!A").supply, 3.5e-12, 1e-24);
  EXPECT_NEAR(split.at("!A").well, 2e-12, 1e-24);
  EXPECT_NEAR(split.at("A").supply, 4.3e-12, 1e-24);
  EXPECT_NEAR(split.at("A").well, 1e-12, 1e-24);
  EXPECT_EQ(mechanism(split.at("!A").well, split.at("!A").supply), nwell_tag);
  EXPECT_EQ(mechanism(split.at("A").well, split.at("A").supply), channel_tag);
}

TEST(SupplySplit, TableThatIsNotOnePointThrows) {
  EXPECT_THROW(supply_split(parse_rail(rail, "case.rail")), RailError);
  expect_rail_error(edited(compared, "group VPWR VPWR\n", "group VPWR VPWR VNW\n"), "VNW");
  expect_rail_error(edited(compared, "group VPWR VPWR\n", "group VPWR VPB VPWR\n"), "own pin first");
  expect_rail_error(edited(edited(compared, "group VPWR VPWR\n", ""), "group KAPWR KAPWR VPB\n", ""), "groups");
}

TEST(CompareCell, StatesTaggedByTheirSplitInEitherOrder) {
  Comparison comparison = tagged("tt_025C_1v80", 1.0);
  ASSERT_EQ(comparison.failure, "");
  const CellComparison& nand = comparison.cells[1];
  ASSERT_EQ(nand.states.size(), 4u);
  EXPECT_EQ(nand.states[0].mechanism, nwell_tag);
  EXPECT_EQ(nand.states[1].mechanism, channel_tag);
  EXPECT_NEAR(nand.states[0].well_share, 0.75, 1e-12);
  EXPECT_NEAR(nand.states[1].well_share, 0.25, 1e-12);
  EXPECT_NEAR(nand.mechanism_median.at(nwell_tag), 45, 1e-6);
  EXPECT_NEAR(nand.mechanism_median.at(channel_tag), 12.5, 1e-6);
  EXPECT_NEAR(comparison.mechanism_library.at(nwell_tag), 27.5, 1e-6);
  EXPECT_NEAR(comparison.mechanism_library.at(channel_tag), 26.25, 1e-6);
  EXPECT_NEAR(comparison.mechanism_pooled.at(channel_tag), 20, 1e-6);
}

TEST(CompareCell, SplitThatCannotBeReadFails) {
  auto [ours, kit] = cell_pair(inv, {10, 20});
  auto missing = [](const std::string& cell) { return read_rail("build/tests/absent/" + cell + ".rail"); };
  EXPECT_NE(compare_cell(library(ours), library(kit), inv, missing).failure.find("absent"), std::string::npos);
  auto other = [](const std::string&) { return parse_rail(compared, "compared.rail"); };
  EXPECT_NE(compare_cell(library(ours), library(kit), inv, other).failure, "");
}

TEST(CompareCell, LeakageUnitsOfBothFiles) {
  auto [ours, kit] = cell_pair(inv, {10, 20});
  CellComparison same = compare_cell(library(ours), library(kit), inv);
  ASSERT_EQ(same.failure, "");
  EXPECT_NEAR(same.median, 15, 1e-6);
  // our values read in pW are a thousandth of the kit's in nW
  CellComparison small = compare_cell(library(ours, "1pW"), library(kit), inv);
  EXPECT_NEAR(small.median, 99.905, 1e-6);
  EXPECT_NE(compare_cell(library(ours, ""), library(kit), inv).failure, "");
}

TEST(ComparisonReport, EveryRowHasItsHeadersCells) {
  std::vector<Comparison> comparisons = {tagged("tt_025C_1v80", 1.0), tagged("tt_100C_1v80", 8.0)};
  CellComparison failed;
  failed.cell = "sky130_fd_sc_hd__fa_1";
  failed.failure = "the kit has no state X of sky130_fd_sc_hd__fa_1";
  comparisons[0].cells.push_back(failed);
  std::string report = comparison_report(comparisons, "tt_025C_1v80", 50, "unit test", "");

  std::istringstream lines(report);
  std::string line;
  size_t header = 0, tables = 0, rows = 0;
  bool after_rule = false;
  while (std::getline(lines, line)) {
    if (line.empty() || line[0] != '|') {
      header = 0;
      continue;
    }
    if (header == 0) {
      header = row_cells(line);
      after_rule = false;
      ++tables;
      continue;
    }
    EXPECT_EQ(row_cells(line), header) << line;
    if (!after_rule) {
      EXPECT_EQ(line.find_first_not_of("|-"), std::string::npos) << "no rule under the header: " << line;
      after_rule = true;
    } else {
      ++rows;
    }
  }
  EXPECT_EQ(tables, 8u);
  EXPECT_GT(rows, 30u);
  EXPECT_NE(report.find("| nand2_1 | S0 | n-well |"), std::string::npos) << report;
  EXPECT_NE(report.find("| 8 | 1 |"), std::string::npos) << report;
  EXPECT_NE(report.find("failed: the kit has no state X"), std::string::npos);
  EXPECT_NE(report.find("| n-well | 3 | 30.0% | 30.0% | 8 to 8 | 1 to 1 |"), std::string::npos) << report;
}

TEST(TableCurrent, EachPinItsOwnColumn) {
  const RailTable table = parse_rail(rail, "case.rail");
  const RailMode& mode = table.modes[0];
  EXPECT_NEAR(table_current(mode, "A", "VPWR", 1.53), 2.3e-12, 1e-24);
  EXPECT_NEAR(table_current(mode, "A", "VGND", 1.53), -2.2e-12, 1e-24);
  EXPECT_NEAR(table_current(mode, "!A", "VPWR", 1.71), 1.5e-12, 1e-24);
  EXPECT_NEAR(table_current(mode, "!A", "VGND", 1.8), -1.5e-12, 1e-24);
}

TEST(TableCurrent, MissingStatePinOrVoltageThrows) {
  const RailMode mode = parse_rail(rail, "case.rail").modes[0];
  EXPECT_NE(error_of([&] { table_current(mode, "A", "VPB", 1.53); }).find("VPB"), std::string::npos);
  EXPECT_NE(error_of([&] { table_current(mode, "B", "VPWR", 1.53); }).find("state B"), std::string::npos);
  EXPECT_THROW(table_current(mode, "A", "VPWR", 1.9), RailError);
}

TEST(StoredDirect, StaleRecordIsRunAgainAndEqualOneRead) {
  std::string build = "build/tests/stored_direct";
  fs::remove_all(build);
  fs::create_directories(build + "/candidate/rail");
  fs::create_directories(build + "/verify");
  std::string rail_path = build + "/candidate/rail/" + inv + ".rail";
  std::string candidate_path = build + "/candidate/case.lib";
  std::ofstream(rail_path) << rail;
  std::string candidate_text = "library (\"case\") {\n  cell (\"" + inv + "\") {\n    area : 1;\n"
                               "    pin (\"Y\") {\n      timing () {\n        timing_type : combinational;\n"
                               "        cell_rise (t) {\n          values (\"1\");\n        }\n      }\n"
                               "      timing () {\n        timing_type : three_state_disable;\n"
                               "        cell_fall (t) {\n          values (\"2\");\n        }\n      }\n    }\n  }\n"
                               "  cell (\"other\") {\n    area : 2;\n  }\n}\n";
  std::ofstream(candidate_path) << candidate_text;
  std::vector<CandidateLibrary> candidates = {{candidate_path, liberty::read_file(candidate_path)}};

  DirectResult direct;
  direct.cell = inv;
  direct.unseen.push_back(check(0.25));
  nlohmann::json record = {{"inputs", inputs_of(inv, rail_path, candidates)}, {"result", to_json(direct)}};
  std::ofstream(build + "/verify/" + inv + ".json") << record.dump();

  auto equal = stored_direct(build, inv, candidates);
  ASSERT_TRUE(equal.has_value());
  ASSERT_EQ(equal->unseen.size(), 1u);
  EXPECT_DOUBLE_EQ(equal->unseen[0].ratio, 0.25);

  // a changed rail table, cell group or library attribute makes the record stale, another cell's group does not
  std::ofstream(rail_path, std::ios::app) << "# written by another command\n";
  EXPECT_TRUE(stored_direct(build, inv, candidates).has_value());
  std::ofstream(rail_path, std::ios::app) << "floor_note changed\n";
  EXPECT_FALSE(stored_direct(build, inv, candidates).has_value());
  std::ofstream(rail_path) << rail;
  ASSERT_TRUE(stored_direct(build, inv, candidates).has_value());
  auto with = [&](const std::string& from, const std::string& to) {
    std::string text = candidate_text;
    text.replace(text.find(from), from.size(), to);
    return std::vector<CandidateLibrary>{{candidate_path, liberty::read_text(text, "case.lib")}};
  };
  EXPECT_FALSE(stored_direct(build, inv, with("area : 1", "area : 1.5")).has_value());
  EXPECT_FALSE(stored_direct(build, inv, with("library (\"case\") {\n", "library (\"case\") {\n  time_unit : \"1ps\";\n")).has_value());
  EXPECT_TRUE(stored_direct(build, inv, with("area : 2", "area : 3")).has_value());

  // a combinational arc's table is read by no direct check, a disable arc's by the disable check
  EXPECT_TRUE(stored_direct(build, inv, with("values (\"1\")", "values (\"1.5\")")).has_value());
  EXPECT_FALSE(stored_direct(build, inv, with("values (\"2\")", "values (\"2.5\")")).has_value());

  EXPECT_FALSE(stored_direct(build, "sky130_fd_sc_hd__nand2_1", candidates).has_value());
  std::ofstream(build + "/verify/" + inv + ".json") << "{\"inputs\": ";
  EXPECT_THROW(stored_direct(build, inv, candidates), std::runtime_error);
}

namespace {

const double not_a_number = std::numeric_limits<double>::quiet_NaN();

std::vector<double> rail_band() {
  std::vector<double> frequencies;
  for (int point = 0; point < 15; ++point) frequencies.push_back(1e7 * std::pow(30.0, point / 14.0));
  return frequencies;
}

std::vector<std::complex<double>> rail_sweep(double conductance, double resistance, double capacitance) {
  std::vector<std::complex<double>> sweep;
  for (double frequency : rail_band()) sweep.push_back(fit::rail_admittance(conductance, resistance, capacitance, frequency));
  return sweep;
}

measure::RailArc reference_arc(double conductance, double resistance, double capacitance) {
  measure::RailArc arc;
  arc.power = "VPWR";
  arc.ground = "VGND";
  arc.moved = {"VPWR", "VPB"};
  arc.frequencies = rail_band();
  arc.admittance = rail_sweep(conductance, resistance, capacitance);
  arc.conductance = conductance;
  return arc;
}

PlaybackCheck played_back(double decap, double esr) {
  return judge_playback("powered", "VPWR", 1.5, decap, esr, rail_sweep(1e-11, esr, decap),
                        reference_arc(1e-11, 1000, 2e-15));
}

}

TEST(Playback, WorstAdmittanceErrorInBothOrders) {
  std::vector<double> frequencies = {1e7, 5e7, 3e8};
  std::vector<std::complex<double>> reference = {{1, 2}, {2, 3}, {3, 4}};
  std::vector<std::complex<double>> played = {reference[0] * 1.01, reference[1], reference[2] * 1.03};
  auto [error, at] = worst_admittance_error(frequencies, played, reference);
  EXPECT_NEAR(error, 0.03, 1e-12);
  EXPECT_EQ(at, 3e8);
  played = {reference[0] * 1.03, reference[1], reference[2] * 1.01};
  std::tie(error, at) = worst_admittance_error(frequencies, played, reference);
  EXPECT_NEAR(error, 0.03, 1e-12);
  EXPECT_EQ(at, 1e7);

  // a point that is not a number is the worst of all
  played[1] = {not_a_number, 0};
  EXPECT_TRUE(std::isnan(worst_admittance_error(frequencies, played, reference).first));
  played.pop_back();
  EXPECT_THROW(worst_admittance_error(frequencies, played, reference), std::runtime_error);
  EXPECT_THROW(worst_admittance_error({}, {}, {}), std::runtime_error);
}

TEST(Playback, DecapJustPastTheBound) {
  PlaybackCheck inside = played_back(2e-15 * 1.049, 1000);
  EXPECT_NEAR(inside.decap_direct, 2e-15, 2e-21);
  EXPECT_NEAR(inside.esr_direct, 1000, 1e-6);
  EXPECT_LT(inside.ratio, 1.0);
  EXPECT_GT(inside.ratio, 0.95);
  EXPECT_GT(played_back(2e-15 * 1.051, 1000).ratio, 1.0);
  EXPECT_GT(played_back(2e-15 * 0.949, 1000).ratio, 1.0);
  EXPECT_LT(played_back(2e-15, 1000).ratio, 1e-9);
}

TEST(Playback, EsrJustPastTheBoundThoughYHardlyMoves) {
  PlaybackCheck inside = played_back(2e-15, 1049);
  EXPECT_LT(inside.admittance_error, 0.001);
  EXPECT_LT(inside.ratio, 1.0);
  EXPECT_GT(inside.ratio, 0.95);
  PlaybackCheck outside = played_back(2e-15, 1051);
  EXPECT_LT(outside.admittance_error, 0.001);
  EXPECT_GT(outside.ratio, 1.0);
  EXPECT_GT(played_back(2e-15, 949).ratio, 1.0);
}

TEST(Playback, NegativeSlopeCountsAsNoneAndGarbledReferenceFails) {
  measure::RailArc negative = reference_arc(0, 1000, 2e-15);
  negative.conductance = -7e-15;
  PlaybackCheck check = judge_playback("powered", "VPWR", 1.5, 2e-15, 1000, rail_sweep(0, 1000, 2e-15), negative);
  EXPECT_NEAR(check.esr_direct, 1000, 1e-6);

  measure::RailArc short_sweep = reference_arc(1e-11, 1000, 2e-15);
  short_sweep.admittance.pop_back();
  EXPECT_THROW(judge_playback("powered", "VPWR", 1.5, 2e-15, 1000, rail_sweep(1e-11, 1000, 2e-15), short_sweep),
               std::runtime_error);
}

TEST(Playback, WorstCheckInBothOrders) {
  PlaybackCheck low = played_back(2e-15 * 1.01, 1000), high = played_back(2e-15 * 1.04, 1000);
  ASSERT_LT(low.ratio, high.ratio);
  EXPECT_EQ(worst({low, high})->ratio, high.ratio);
  EXPECT_EQ(worst({high, low})->ratio, high.ratio);
  PlaybackCheck broken = low;
  broken.ratio = not_a_number;
  EXPECT_TRUE(std::isnan(worst({high, broken})->ratio));
  EXPECT_EQ(worst(std::vector<PlaybackCheck>{}), nullptr);
}

TEST(Playback, DeckHoldsTheTablesValues) {
  std::string deck = playback_deck(spice::read_text_file(URRAIL_TESTS "/../decks/playback_rc.sp"), "playback_rc.sp",
                                   "sky130_fd_sc_hd__inv_1", "powered", "VPWR", 85, 1.5, 1.5e-11, 1380.6, 2.2e-15, {});
  EXPECT_EQ(deck.rfind("* urrail playback sky130_fd_sc_hd__inv_1 powered VPWR at 85 C and 1.5 V", 0), 0u);
  EXPECT_NE(deck.find("G_LEAK rail 0 rail 0 1.5e-11\n"), std::string::npos);
  EXPECT_NE(deck.find("R_ESR rail decap 1380.6\n"), std::string::npos);
  EXPECT_NE(deck.find("C_DECAP decap 0 2.2e-15\n"), std::string::npos);
  EXPECT_NE(deck.find("\nac dec 10 "), std::string::npos);
}

namespace {

const std::string rail_columns =
    "arc VPWR/VGND moves VPWR\n"
    "columns vdd[V] VPWR/VGND:decap[F] VPWR/VGND:esr[ohm] VPWR/VGND:g_leak[S] VPWR/VGND:decap_min[F] "
    "VPWR/VGND:decap_max[F]\n"
    "rail 1.44 2.2e-15 1400 1e-11 1.7e-15 2.7e-15\n"
    "rail 1.62 2.1e-15 1200 2e-11 1.6e-15 2.6e-15\n"
    "rail 1.8 2.05e-15 1100 3e-11 1.5e-15 2.5e-15\n"
    "columns column start[V] end[V] slope[unit/V] at_start[unit]\n"
    "rail_segment VPWR/VGND:decap[F] 1.44 1.62 -5.555555556e-16 2.2e-15\n"
    "rail_segment VPWR/VGND:decap[F] 1.62 1.8 -2.777777778e-16 2.1e-15\n"
    "rail_segment VPWR/VGND:esr[ohm] 1.44 1.62 -1111.111111 1400\n"
    "rail_segment VPWR/VGND:esr[ohm] 1.62 1.8 -555.5555556 1200\n"
    "rail_segment VPWR/VGND:g_leak[S] 1.44 1.62 5.555555556e-11 1e-11\n"
    "rail_segment VPWR/VGND:g_leak[S] 1.62 1.8 5.555555556e-11 2e-11\n"
    "rail_segment VPWR/VGND:decap_min[F] 1.44 1.62 -5.555555556e-16 1.7e-15\n"
    "rail_segment VPWR/VGND:decap_min[F] 1.62 1.8 -5.555555556e-16 1.6e-15\n"
    "rail_segment VPWR/VGND:decap_max[F] 1.44 1.62 -5.555555556e-16 2.7e-15\n"
    "rail_segment VPWR/VGND:decap_max[F] 1.62 1.8 -5.555555556e-16 2.6e-15\n"
    "end mode\n";

std::string with_rail(const std::string& columns) { return edited(rail, "end mode\n", columns); }

}

TEST(ParseRail, RailColumnsOfEachArc) {
  RailTable table = parse_rail(with_rail(rail_columns), "case.rail");
  const RailMode& mode = table.modes[0];
  ASSERT_EQ(mode.arcs.size(), 1u);
  EXPECT_EQ(mode.arcs[0].power, "VPWR");
  EXPECT_EQ(mode.arcs[0].ground, "VGND");
  EXPECT_EQ(mode.arcs[0].moved, std::vector<std::string>{"VPWR"});
  EXPECT_EQ(mode.arcs[0].values.at("esr"), (std::vector<double>{1400, 1200, 1100}));
  EXPECT_NEAR(table_rail(mode, "VPWR", "esr", 1.71), 1150, 1e-9);
  EXPECT_NEAR(table_rail(mode, "VPWR", "decap", 1.5), 2.2e-15 - 0.1e-15 / 3, 1e-27);
  ASSERT_EQ(mode.rail_columns.size(), 5u);
  EXPECT_EQ(mode.rail_columns[1].owner, "VPWR/VGND");
  EXPECT_EQ(mode.rail_columns[1].quantity, "esr");
  EXPECT_EQ(mode.rail_columns[1].unit, "ohm");
  EXPECT_EQ(mode.rail_segments.size(), 10u);

  // a cell without inputs writes its one state as a dash
  std::string one_state = edited_everywhere(rail, " !A ", " - ");
  EXPECT_EQ(parse_rail(one_state, "case.rail").modes[0].leakage.count(""), 1u);
  EXPECT_EQ(parse_rail(one_state, "case.rail").modes[0].segments[0].state, "");
}

TEST(ParseRail, GarbledRailColumnsThrow) {
  expect_rail_error(with_rail(edited(rail_columns, "arc VPWR/VGND moves VPWR", "arc VPWR/VGND moves VPB")),
                    "own pin first");
  expect_rail_error(with_rail(edited(rail_columns, "arc VPWR/VGND moves", "arc VPWR moves")), "POWER/GROUND");
  expect_rail_error(with_rail(edited(rail_columns, " VPWR/VGND:esr[ohm]", " KAPWR/VGND:esr[ohm]")), "unknown arc");
  expect_rail_error(with_rail(edited(rail_columns, " VPWR/VGND:esr[ohm]", " VPWR/VGND:resistance[ohm]")),
                    "unknown column");
  expect_rail_error(with_rail(edited(rail_columns, " VPWR/VGND:esr[ohm]", " VPWR/VGND:decap[F]")), "twice");
  expect_rail_error(with_rail(edited(rail_columns, "rail 1.62 ", "rail 1.8 ")), "next knot");
  expect_rail_error(with_rail(edited(rail_columns, "rail 1.8 2.05e-15 1100 3e-11 1.5e-15 2.5e-15\n", "")),
                    "lacks rail rows");
  expect_rail_error(with_rail(edited(rail_columns, "rail 1.44 2.2e-15 1400", "rail 1.44 2.2e-15 many")), "many");
  expect_rail_error(with_rail(edited(rail_columns, "arc VPWR/VGND moves VPWR\n", "")), "before any arc");
  expect_rail_error(with_rail("arc VPWR/VGND moves VPWR\n" + rail_columns), "twice");
}

TEST(ParseRail, ColumnWithWrongUnitThrowsAtItsLine) {
  expect_error_at(edited(rail, "VPWR:current[A]\n", "VPWR:current[mA]\n"), "columns vdd[V] state", "current is in A");
  expect_error_at(edited(rail, "columns vdd[V] state", "columns vdd[mV] state"), "columns vdd[mV]", "vdd is in V");
  expect_error_at(edited(rail, "state VGND:current[A]", "state VGND:current"), "columns vdd[V] state", "no unit");
  expect_error_at(edited(rail, "state VGND:current[A]", "state VGND:decap[F]"), "columns vdd[V] state",
                  "VGND:decap[F]");
  expect_error_at(edited(rail, "slope[A/V]", "slope[A]"), "columns state column", "slope[A/V]");
  expect_error_at(edited(rail, "segment A VPWR:current[A] 1.62", "segment A VPWR:current[V] 1.62"),
                  "segment A VPWR:current[V]", "current is in A");

  std::string arc_columns = "columns vdd[V] VPWR/VGND";
  expect_error_at(with_rail(edited(rail_columns, "VPWR/VGND:g_leak[S]", "VPWR/VGND:g_leak[A]")), arc_columns,
                  "g_leak is in S");
  expect_error_at(with_rail(edited(rail_columns, "VPWR/VGND:esr[ohm] ", "VPWR/VGND:esr[kohm] ")), arc_columns,
                  "esr is in ohm");
  expect_error_at(with_rail(edited(rail_columns, "VPWR/VGND:decap[F]", "VPWR/VGND:decap[pF]")), arc_columns,
                  "decap is in F");
  expect_error_at(with_rail(edited(rail_columns, "VPWR/VGND:decap_min[F]", "VPWR/VGND:decap_min[S]")), arc_columns,
                  "decap_min is in F");
  expect_error_at(with_rail(edited(rail_columns, "VPWR/VGND:decap_max[F]", "VPWR/VGND:decap_max[]")), arc_columns,
                  "no unit");
  expect_error_at(with_rail(edited(rail_columns, "slope[unit/V]", "slope[F/V]")), "columns column", "slope[unit/V]");
}

TEST(ParseRail, SegmentThatMissesItsKnotsThrowsAtItsLine) {
  // at its start, at its end through its slope, and in a rail column
  expect_error_at(edited(rail, "1.62 1.8 -1.111111111e-12 -1.3e-12", "1.62 1.8 -1.111111111e-12 -1.35e-12"),
                  "-1.35e-12", "segment of !A VGND:current[A]");
  expect_error_at(edited(rail, "1.44 1.62 1.111111111e-12 2.2e-12", "1.44 1.62 2e-12 2.2e-12"), "1.44 1.62 2e-12",
                  "segment of A VPWR:current[A]");
  expect_error_at(with_rail(edited(rail_columns, "-555.5555556 1200", "-555.5 1200")), "-555.5 1200",
                  "segment of VPWR/VGND:esr[ohm]");

  // one segment in every interval of every column, none across a knot and none in a table of one knot
  expect_error_at(edited(rail, "segment A VGND:current[A] 1.62 1.8 -1.111111111e-12 -2.3e-12\n", ""), "end mode",
                  "A VGND:current[A] has no segment from 1.62 to 1.8 V");
  expect_error_at(with_rail(edited(rail_columns, "rail_segment VPWR/VGND:g_leak[S] 1.44 1.62 5.555555556e-11 1e-11\n",
                                   "")),
                  "end mode", "VPWR/VGND:g_leak[S] has no segment from 1.44 to 1.62 V");
  expect_error_at(edited(rail, "segment A VGND:current[A] 1.62 1.8 -1.111111111e-12 -2.3e-12\n",
                         "segment A VGND:current[A] 1.62 1.8 -1.111111111e-12 -2.3e-12\n"
                         "segment A VGND:current[A] 1.62 1.80 -1.111111111e-12 -2.3e-12\n"),
                  "1.62 1.80", "a second segment");
  expect_error_at(edited(rail, "segment !A VPWR:current[A] 1.62 1.8 1.111111111e-12 1.4e-12",
                         "segment !A VPWR:current[A] 1.44 1.8 1.111111111e-12 1.2e-12"),
                  "1.44 1.8", "does not join two neighbouring knots");
  expect_error_at(edited(compared, "end mode\n",
                         "columns state column start[V] end[V] slope[A/V] at_start[A]\n"
                         "segment !A VPWR:current[A] 1.8 1.98 1e-12 5e-13\nend mode\n"),
                  "segment !A", "does not join two neighbouring knots");
  expect_error_at(edited(rail, "segment A VPWR:current[A] 1.44", "segment B VPWR:current[A] 1.44"), "segment B",
                  "unknown state B");
  expect_error_at(edited(rail, "segment A VPWR:current[A] 1.44", "segment A VPB:current[A] 1.44"), "segment A VPB",
                  "unknown column VPB:current[A]");
}

TEST(ParseRail, SegmentJustPastItsToleranceThrows) {
  // a current segment may miss its rows by the 10 fA floor, a rail segment by a part in a million
  EXPECT_NO_THROW(parse_rail(edited(rail, "1.62 1.8 -1.111111111e-12 -1.3e-12", "1.62 1.8 -1.111111111e-12 -1.309e-12"),
                             "case.rail"));
  expect_error_at(edited(rail, "1.62 1.8 -1.111111111e-12 -1.3e-12", "1.62 1.8 -1.111111111e-12 -1.311e-12"),
                  "-1.311e-12", "segment of !A VGND:current[A]");
  EXPECT_NO_THROW(parse_rail(with_rail(edited(rail_columns, "-555.5555556 1200", "-555.5555556 1200.0010")),
                             "case.rail"));
  expect_error_at(with_rail(edited(rail_columns, "-555.5555556 1200", "-555.5555556 1200.0013")), "1200.0013",
                  "segment of VPWR/VGND:esr[ohm]");
}

TEST(ParseRail, GarbledFloorThrowsAtItsLine) {
  expect_error_at(edited(rail, "leakage 1.62 A -2.3e-12", "leakage 1.62 A flor"), "leakage 1.62 A flor",
                  "'flor' is not a number");
  expect_error_at(edited(rail, "1.44 1.62 -1.111111111e-12 -1.1e-12", "1.44 1.62 -1.111111111e-12 Floor"),
                  "1.44 1.62 -1.111111111e-12 Floor", "'Floor' is not a number");

  // floor stands for a current or a g_leak, never for a slope, a voltage, a decap or an ESR
  expect_error_at(edited(rail, "1.44 1.62 -1.111111111e-12 -1.1e-12", "1.44 1.62 floor -1.1e-12"),
                  "1.44 1.62 floor", "'floor' is not a number");
  expect_error_at(edited(rail, "leakage 1.62 A", "leakage floor A"), "leakage floor A", "'floor' is not a number");
  expect_error_at(with_rail(edited(rail_columns, "rail 1.62 2.1e-15 1200", "rail 1.62 2.1e-15 floor")),
                  "rail 1.62 2.1e-15 floor", "VPWR/VGND:esr[ohm] is never written floor");
}

TEST(ParseRail, FloorReadsAsZero) {
  std::string text = edited(rail, "leakage 1.44 !A -1.1e-12", "leakage 1.44 !A floor");
  text = edited(text, "1.44 1.62 -1.111111111e-12 -1.1e-12", "1.44 1.62 -7.222222222e-12 floor");
  text = edited(text, "end mode\n", rail_columns);
  text = edited(text, "rail 1.44 2.2e-15 1400 1e-11", "rail 1.44 2.2e-15 1400 floor");
  text = edited(text, "1.44 1.62 5.555555556e-11 1e-11", "1.44 1.62 1.111111111e-10 floor");
  const RailMode mode = parse_rail(text, "case.rail").modes[0];
  EXPECT_EQ(mode.leakage.at("!A").at("VGND"), (std::vector<double>{0.0, -1.3e-12, -1.5e-12}));
  EXPECT_EQ(mode.segments[0].at_start, 0.0);
  EXPECT_NEAR(table_current(mode, "!A", "VGND", 1.53), -0.65e-12, 1e-24);
  EXPECT_EQ(mode.arcs[0].values.at("g_leak"), (std::vector<double>{0.0, 2e-11, 3e-11}));
  EXPECT_NEAR(table_rail(mode, "VPWR", "g_leak", 1.53), 1e-11, 1e-22);
}

TEST(LeakageByState, CellWithoutInputs) {
  auto read = [](const std::string& body) {
    return liberty::read_text("cell (\"decap\") {\n" + body + "}\n", "case.lib");
  };
  auto one = leakage_by_state(read("  leakage_power () {\n    related_pg_pin : \"VPWR\" ;\n    value : 0.25 ;\n  }\n"));
  ASSERT_EQ(one.size(), 1u);
  EXPECT_DOUBLE_EQ(one.at(""), 0.25);

  // the kit's decap cells give cell_leakage_power alone
  auto total = leakage_by_state(read("  cell_leakage_power : 0.0032400690 ;\n"));
  ASSERT_EQ(total.size(), 1u);
  EXPECT_DOUBLE_EQ(total.at(""), 0.0032400690);

  EXPECT_TRUE(leakage_by_state(read("  area : 10 ;\n")).empty());
  EXPECT_NE(error_of([&] {
              leakage_by_state(read("  leakage_power () {\n    value : 0.25 ;\n  }\n"
                                    "  leakage_power () {\n    when : \"A\" ;\n    value : 0.5 ;\n  }\n"));
            }).find("with and without when"),
            std::string::npos);
}

TEST(DisableCheck, JustPastFivePercentOrTwoPicosecondsFails) {
  EXPECT_LE(timing_ratio(104.9e-12, 100e-12), 1.0);
  EXPECT_GT(timing_ratio(105.1e-12, 100e-12), 1.0);
  EXPECT_LE(timing_ratio(94.9e-12 + 0.2e-12, 100e-12), 1.0);
  EXPECT_GT(timing_ratio(94.9e-12, 100e-12), 1.0);
  EXPECT_LE(timing_ratio(11.9e-12, 10e-12), 1.0);
  EXPECT_GT(timing_ratio(12.1e-12, 10e-12), 1.0);
  EXPECT_GT(timing_ratio(std::numeric_limits<double>::quiet_NaN(), 10e-12), 1.0);
}

TEST(DisableCheck, WorstIsPickedInBothOrders) {
  TimingCheck small{"c", "Z<TE_B", "cell_rise", "grid", 0, 0, 0, 0, 0.4};
  TimingCheck large{"c", "Z<TE_B", "cell_fall", "centre", 0, 0, 0, 0, 1.2};
  EXPECT_EQ(worst({small, large})->table, "cell_fall");
  EXPECT_EQ(worst({large, small})->table, "cell_fall");
  TimingCheck broken = small;
  broken.ratio = std::numeric_limits<double>::quiet_NaN();
  EXPECT_TRUE(std::isnan(worst({large, broken})->ratio));
  EXPECT_TRUE(std::isnan(worst({broken, large})->ratio));
  EXPECT_EQ(worst(std::vector<TimingCheck>{}), nullptr);
}

TEST(DisableCheck, TableIsReadInSecondsAndFarads) {
  auto library = liberty::read_text(
      "library (x) { cell_rise (t) { index_1 (\"0.01, 0.1\") ; index_2 (\"0.001, 0.01\") ; "
      "values (\"0.02, 0.03\", \"0.04, 0.05\") ; } }",
      "case.lib");
  TimingTable table = read_table(library.groups.at(0), 1e-9, 1e-12, "case");
  EXPECT_DOUBLE_EQ(table.index_1[1], 0.1e-9);
  EXPECT_DOUBLE_EQ(table.index_2[0], 0.001e-12);
  EXPECT_DOUBLE_EQ(table.values[1][0], 0.04e-9);
}

TEST(DisableCheck, GarbledTableThrows) {
  auto read = [](const std::string& body) {
    auto library = liberty::read_text("library (x) { cell_rise (t) { " + body + " } }", "case.lib");
    return read_table(library.groups.at(0), 1e-9, 1e-12, "case");
  };
  EXPECT_THROW(read("index_1 (\"0.01, 0.1\") ; values (\"0.02, 0.03\", \"0.04, 0.05\") ;"), std::runtime_error);
  EXPECT_THROW(read("index_1 (\"0.01, 0.1\") ; index_2 (\"0.001, 0.01\") ; values (\"0.02, 0.03\") ;"),
               std::runtime_error);
  EXPECT_THROW(read("index_1 (\"0.01, 0.1\") ; index_2 (\"0.001, 0.01\") ; values (\"0.02\", \"0.04, 0.05\") ;"),
               std::runtime_error);
  EXPECT_THROW(read("index_1 (\"0.01, x\") ; index_2 (\"0.001, 0.01\") ; values (\"0.02, 0.03\", \"0.04, 0.05\") ;"),
               std::exception);
  EXPECT_THROW(read("index_1 (\"0.1, 0.01\") ; index_2 (\"0.001, 0.01\") ; values (\"0.02, 0.03\", \"0.04, 0.05\") ;"),
               std::runtime_error);
}

namespace {

const std::string ebufn = "sky130_fd_sc_hd__ebufn_4";

cell::Cell three_state_cell(const std::string& name, const std::string& three_state) {
  cell::Cell described;
  described.name = name;
  for (const auto& input : {"A", "TE_B"}) {
    cell::Pin pin;
    pin.name = input;
    pin.direction = "input";
    pin.related_power_pin = "VPWR";
    described.pins.push_back(pin);
  }
  cell::Pin output;
  output.name = "Z";
  output.direction = "output";
  output.function = cell::Function::parse("A");
  if (!three_state.empty()) output.three_state = cell::Function::parse(three_state);
  output.related_power_pin = "VPWR";
  described.pins.push_back(output);
  return described;
}

// a candidate file at one corner holding the cell's pins as given
CandidateLibrary candidate(const std::string& corner, double vdd, const std::string& pins,
                           const std::string& cell = ebufn) {
  std::string text = "library (\"case\") {\n  capacitive_load_unit (1, \"pf\") ;\n"
                     "  default_operating_conditions : \"" + corner + "\" ;\n"
                     "  operating_conditions (\"" + corner + "\") {\n    temperature : 85 ;\n    voltage : " +
                     liberty::format_number(vdd) + " ;\n  }\n  cell (\"" + cell + "\") {\n" + pins + "  }\n}\n";
  return {corner + ".lib", liberty::read_text(text, corner + ".lib")};
}

std::string z_pin(const std::string& capacitance) {
  return "    pin (\"Z\") {\n      direction : output ;\n" +
         (capacitance.empty() ? std::string() : "      capacitance : " + capacitance + " ;\n") +
         "      three_state : \"TE_B\" ;\n    }\n";
}

// 9 fF over the two off states and both directions, no two figures alike
std::vector<StepCapacitance> steps() { return {{"!A&TE_B", 8.8e-15, 9.3e-15}, {"A&TE_B", 8.7e-15, 9.2e-15}}; }

struct Judged {
  std::vector<ThreeStateCheck> checks;
  std::vector<std::string> failures;
  std::vector<std::string> calls;
};

Judged judge_outputs(const cell::Cell& described, const std::vector<CandidateLibrary>& libraries,
                     const StepMeasure& measure = {}) {
  Judged judged;
  auto recorded = [&](const std::string& pin, double temperature, double vdd) {
    judged.calls.push_back(pin + " " + liberty::format_number(temperature) + " " + liberty::format_number(vdd));
    return measure ? measure(pin, temperature, vdd) : steps();
  };
  judge_three_state_outputs(described, libraries, recorded, judged.checks, judged.failures);
  return judged;
}

}

TEST(ThreeStateCapacitance, JustPastTenPercentEitherWayFails) {
  EXPECT_DOUBLE_EQ(judge_three_state("c", "Z", 9e-15, steps()).transient, 9e-15);
  EXPECT_LE(judge_three_state("c", "Z", 9.89e-15, steps()).ratio, 1.0);
  EXPECT_GT(judge_three_state("c", "Z", 9.91e-15, steps()).ratio, 1.0);
  EXPECT_LE(judge_three_state("c", "Z", 8.11e-15, steps()).ratio, 1.0);
  EXPECT_GT(judge_three_state("c", "Z", 8.09e-15, steps()).ratio, 1.0);
  EXPECT_NEAR(judge_three_state("c", "Z", 9.9e-15, steps()).error, 0.1, 1e-12);
  EXPECT_NEAR(judge_three_state("c", "Z", 8.1e-15, steps()).error, -0.1, 1e-12);
  EXPECT_GT(judge_three_state("c", "Z", 18e-15, steps()).ratio, 1.0);
}

TEST(ThreeStateCapacitance, FigureThatIsNotAPositiveNumberThrows) {
  EXPECT_THROW(judge_three_state("c", "Z", 9e-15, {}), std::runtime_error);
  EXPECT_THROW(judge_three_state("c", "Z", 9e-15, {{"TE_B", -9e-15, -9e-15}}), std::runtime_error);
  EXPECT_THROW(judge_three_state("c", "Z", 9e-15, {{"TE_B", not_a_number, 9e-15}}), std::runtime_error);
  EXPECT_THROW(judge_three_state("c", "Z", 0, steps()), std::runtime_error);
}

TEST(ThreeStateCapacitance, EachFileAtItsOwnCornerInItsOwnUnit) {
  auto judged = judge_outputs(three_state_cell(ebufn, "TE_B"),
                              {candidate("tt_085C_1v44", 1.44, z_pin("0.0091")), candidate("tt_085C_1v80", 1.8, z_pin("0.0089"))});
  ASSERT_TRUE(judged.failures.empty()) << judged.failures.front();
  EXPECT_EQ(judged.calls, (std::vector<std::string>{"Z 85 1.44", "Z 85 1.8"}));
  ASSERT_EQ(judged.checks.size(), 2u);
  EXPECT_EQ(judged.checks[0].corner, "tt_085C_1v44");
  EXPECT_NEAR(judged.checks[0].written, 9.1e-15, 1e-24);
  EXPECT_NEAR(judged.checks[1].written, 8.9e-15, 1e-24);
  EXPECT_EQ(judged.checks[1].states.size(), 2u);
}

TEST(ThreeStateCapacitance, WorstCornerAndPinInBothOrders) {
  auto low = candidate("tt_085C_1v44", 1.44, z_pin("0.0095"));
  auto high = candidate("tt_085C_1v98", 1.98, z_pin("0.0102"));
  for (const auto& order : {std::vector<CandidateLibrary>{low, high}, std::vector<CandidateLibrary>{high, low}}) {
    auto judged = judge_outputs(three_state_cell(ebufn, "TE_B"), order);
    ASSERT_EQ(judged.checks.size(), 2u);
    EXPECT_EQ(worst(judged.checks)->corner, "tt_085C_1v98");
    DirectResult direct;
    direct.cell = ebufn;
    direct.three_state = judged.checks;
    auto miss = three_state_miss(direct);
    ASSERT_TRUE(miss.has_value());
    EXPECT_EQ(miss->key, "urrail:verify:three_state/" + ebufn);
    EXPECT_NE(miss->text.find("tt_085C_1v98"), std::string::npos) << miss->text;
  }

  // the worst over pins
  ThreeStateCheck first = judge_three_state("c", "Z", 9.5e-15, steps());
  ThreeStateCheck second = judge_three_state("c", "Z2", 8.2e-15, steps());
  EXPECT_EQ(worst({first, second})->pin, "Z2");
  EXPECT_EQ(worst({second, first})->pin, "Z2");
  DirectResult direct;
  direct.cell = ebufn;
  direct.three_state = {first};
  EXPECT_FALSE(three_state_miss(direct).has_value());
  direct.three_state = {first, second};
  EXPECT_FALSE(three_state_miss(direct).has_value());
  direct.three_state.push_back(judge_three_state("c", "Z3", 9.91e-15, steps()));
  EXPECT_TRUE(three_state_miss(direct).has_value());
}

TEST(ThreeStateCapacitance, GarbledCapacitanceFails) {
  auto judged = judge_outputs(three_state_cell(ebufn, "TE_B"), {candidate("tt_085C_1v80", 1.8, z_pin("9x"))});
  EXPECT_TRUE(judged.checks.empty());
  ASSERT_EQ(judged.failures.size(), 1u);
  EXPECT_NE(judged.failures[0].find("tt_085C_1v80 Z"), std::string::npos) << judged.failures[0];
  EXPECT_TRUE(judged.calls.empty());
  DirectResult direct;
  direct.cell = ebufn;
  direct.three_state_failures = judged.failures;
  ASSERT_TRUE(three_state_miss(direct).has_value());
  EXPECT_NE(three_state_miss(direct)->text.find("9x"), std::string::npos) << three_state_miss(direct)->text;
}

TEST(ThreeStateCapacitance, MissingCapacitancePinOrCellFails) {
  cell::Cell described = three_state_cell(ebufn, "TE_B");
  auto good = candidate("tt_085C_1v80", 1.8, z_pin("0.009"));
  std::vector<std::pair<CandidateLibrary, std::string>> cases = {
      {candidate("tt_085C_1v44", 1.44, z_pin("")), "has no capacitance"},
      {candidate("tt_085C_1v44", 1.44, "    pin (\"A\") {\n      direction : input ;\n    }\n"), "no pin Z"},
      {candidate("tt_085C_1v44", 1.44, z_pin("0.009"), inv), "no cell " + ebufn}};
  for (const auto& [broken, words] : cases) {
    auto judged = judge_outputs(described, {good, broken});
    EXPECT_EQ(judged.checks.size(), 1u);
    ASSERT_EQ(judged.failures.size(), 1u) << words;
    EXPECT_NE(judged.failures[0].find(words), std::string::npos) << judged.failures[0];
    EXPECT_NE(judged.failures[0].find("tt_085C_1v44"), std::string::npos) << judged.failures[0];
  }

  auto without_conditions = liberty::read_text("library (\"case\") {\n  capacitive_load_unit (1, \"pf\") ;\n  cell (\"" +
                                                   ebufn + "\") {\n" + z_pin("0.009") + "  }\n}\n",
                                               "bare.lib");
  auto judged = judge_outputs(described, {{"bare.lib", without_conditions}});
  EXPECT_TRUE(judged.checks.empty());
  EXPECT_EQ(judged.failures.size(), 1u);
  EXPECT_FALSE(judge_outputs(described, {}).failures.empty());
}

TEST(ThreeStateCapacitance, CheckThatCannotRunFails) {
  cell::Cell described = three_state_cell(ebufn, "TE_B");
  auto file = candidate("tt_085C_1v80", 1.8, z_pin("0.009"));
  auto judged = judge_outputs(described, {file}, [](const std::string&, double, double) -> std::vector<StepCapacitance> {
    throw std::runtime_error("ngspice stopped");
  });
  EXPECT_TRUE(judged.checks.empty());
  ASSERT_EQ(judged.failures.size(), 1u);
  EXPECT_NE(judged.failures[0].find("ngspice stopped"), std::string::npos);
  judged = judge_outputs(described, {file}, [](const std::string&, double, double) { return std::vector<StepCapacitance>{}; });
  EXPECT_TRUE(judged.checks.empty());
  EXPECT_EQ(judged.failures.size(), 1u);
}

TEST(ThreeStateCapacitance, CellWithoutThreeStateOutputGetsNoRows) {
  auto judged = judge_outputs(three_state_cell(inv, ""), {candidate("tt_085C_1v80", 1.8, z_pin("9x"), inv)});
  EXPECT_TRUE(judged.checks.empty());
  EXPECT_TRUE(judged.failures.empty());
  EXPECT_TRUE(judged.calls.empty());
  DirectResult direct;
  direct.cell = inv;
  EXPECT_FALSE(three_state_miss(direct).has_value());
}

namespace {

// a capacitor on the output, stepped by the source, its charge returned through the ground
struct StepWave {
  std::vector<double> time;
  std::map<std::string, std::vector<double>> current;
};

StepWave capacitor_step(double farads, double swing, double held) {
  StepWave wave;
  // steps of 10 ps, the ramp from the 21st to the 221st, and half the current at each of its ends, where the
  // trapezoidal rule meets the jump
  for (int k = 0; k <= 320; ++k) {
    double charging = k > 21 && k < 221 ? farads * swing / 2e-9 : k == 21 || k == 221 ? farads * swing / 4e-9 : 0.0;
    wave.time.push_back(10e-12 * k);
    wave.current["V_Z"].push_back(charging + held);
    wave.current["V_VGND"].push_back(-charging - held);
  }
  return wave;
}

}

TEST(StepCapacitance, ChargeOverSwingOfEitherDirection) {
  for (double swing : {1.8, -1.8}) {
    StepWave wave = capacitor_step(9e-15, swing, 1e-12);
    double farads = 0;
    EXPECT_EQ(step_capacitance(wave.time, wave.current, "V_Z", 0.2e-9, swing, {}, farads), "");
    EXPECT_NEAR(farads, 9e-15, 9e-15 * 1e-3) << swing;
  }
}

TEST(StepCapacitance, JustPastTheBalanceOrTheHeldCurrentFails) {
  double farads = 0;
  for (double scale : {0.991, 0.989}) {
    StepWave wave = capacitor_step(9e-15, 1.8, 0);
    for (auto& value : wave.current["V_VGND"]) value *= scale;
    EXPECT_EQ(step_capacitance(wave.time, wave.current, "V_Z", 0.2e-9, 1.8, {}, farads).empty(), scale > 0.99) << scale;
  }

  // the held current over the 3 ns from the step's start against a hundredth of the step's charge, which holds it too
  double limit = 0.01 * 9e-15 * 1.8 / (0.99 * 3e-9);
  for (double held : {0.99 * limit, 1.01 * limit}) {
    StepWave wave = capacitor_step(9e-15, 1.8, held);
    EXPECT_EQ(step_capacitance(wave.time, wave.current, "V_Z", 0.2e-9, 1.8, {}, farads).empty(), held < limit) << held;
  }
}

TEST(StepCapacitance, UnbalancedDriverOnOrWrongSenseFails) {
  double farads = 0;
  StepWave wave = capacitor_step(9e-15, 1.8, 0);
  for (auto& value : wave.current["V_VGND"]) value *= 0.9;
  EXPECT_NE(step_capacitance(wave.time, wave.current, "V_Z", 0.2e-9, 1.8, {}, farads).find("sum to"),
            std::string::npos);

  // a driver that is on holds the output's current through the step
  wave = capacitor_step(9e-15, 1.8, 1e-6);
  EXPECT_NE(step_capacitance(wave.time, wave.current, "V_Z", 0.2e-9, 1.8, {}, farads).find("not off"),
            std::string::npos);

  wave = capacitor_step(9e-15, 1.8, 0);
  EXPECT_NE(step_capacitance(wave.time, wave.current, "V_Z", 0.2e-9, -1.8, {}, farads), "");
  EXPECT_NE(step_capacitance(wave.time, wave.current, "V_A", 0.2e-9, 1.8, {}, farads), "");
  EXPECT_NE(step_capacitance(wave.time, wave.current, "V_Z", 5e-9, 1.8, {}, farads), "");
  wave.current["V_Z"].pop_back();
  EXPECT_NE(step_capacitance(wave.time, wave.current, "V_Z", 0.2e-9, 1.8, {}, farads), "");
}

TEST(StoredDirect, ThreeStateFiguresAndFailuresAreKept) {
  DirectResult direct;
  direct.cell = ebufn;
  direct.three_state.push_back(judge_three_state("tt_085C_1v80", "Z", 9.5e-15, steps()));
  direct.three_state_failures.push_back("tt_085C_1v44 Z: pin Z has no capacitance");
  DirectResult read = direct_from_json(nlohmann::json::parse(to_json(direct).dump()));
  ASSERT_EQ(read.three_state.size(), 1u);
  EXPECT_EQ(read.three_state[0].corner, "tt_085C_1v80");
  EXPECT_DOUBLE_EQ(read.three_state[0].written, 9.5e-15);
  EXPECT_DOUBLE_EQ(read.three_state[0].transient, 9e-15);
  EXPECT_DOUBLE_EQ(read.three_state[0].ratio, direct.three_state[0].ratio);
  ASSERT_EQ(read.three_state[0].states.size(), 2u);
  EXPECT_EQ(read.three_state[0].states[1].state, "A&TE_B");
  EXPECT_DOUBLE_EQ(read.three_state[0].states[1].fall, 9.2e-15);
  EXPECT_EQ(read.three_state_failures, direct.three_state_failures);
  EXPECT_TRUE(three_state_miss(read).has_value());

  // a record without the three-state results is garbled
  nlohmann::json old = to_json(direct);
  old.erase("three_state");
  EXPECT_THROW(direct_from_json(old), nlohmann::json::exception);
}
