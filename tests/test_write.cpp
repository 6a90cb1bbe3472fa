#include "cell/cell.hpp"
#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "liberty/liberty.hpp"
#include "measure/results.hpp"
#include "verify/kit_compare.hpp"
#include "verify/railread.hpp"
#include "write/library.hpp"
#include "write/rail.hpp"

#include <gtest/gtest.h>

#include <sstream>

#include <cmath>
#include <cstdlib>

using namespace urrail;

namespace {

const std::string settings_file = URRAIL_TESTS "/../urrail.toml";
const std::vector<std::string> inv_ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};

const cell::Kit& sky130() {
  static const cell::Kit kit(cell::read_settings(settings_file));
  return kit;
}

const cell::Cell& inverter() {
  static const cell::Cell cell = cell::describe(sky130(), "sky130_fd_sc_hd__inv_1", inv_ports);
  return cell;
}

// distinct currents
double current(const std::string& when, const std::string& pin, double vdd) {
  static const std::map<std::string, double> pins = {
      {"VPWR", 3.1e-12}, {"VPB", 0.7e-12}, {"VGND", -3.3e-12}, {"VNB", -0.5e-12}};
  return pins.at(pin) * (when == "A" ? 7.0 : 1.0) * vdd * vdd;
}

// distinct rail values, none of them linear in vdd
measure::RailArc rail_arc(const cell::PgArc& arc, double vdd) {
  measure::RailArc out;
  out.power = arc.power;
  out.ground = arc.ground;
  out.moved = arc.moved;
  out.states = 2;
  out.capacitance = 2.2e-15 + 0.1e-15 * vdd * vdd;
  out.resistance = 1400 - 150 * vdd * vdd;
  out.conductance = 1e-11 * vdd * vdd * vdd;
  out.capacitance_min = 1.7e-15 + 0.02e-15 * vdd * vdd;
  out.capacitance_max = 2.7e-15 + 0.3e-15 / vdd;
  return out;
}

double rail_value(const std::string& quantity, double vdd) {
  measure::RailArc arc = rail_arc({"VPWR", "VGND", {"VPWR", "VPB"}}, vdd);
  std::map<std::string, double> values = {{"decap", arc.capacitance},
                                          {"esr", arc.resistance},
                                          {"g_leak", arc.conductance},
                                          {"decap_min", arc.capacitance_min},
                                          {"decap_max", arc.capacitance_max}};
  return values.at(quantity);
}

measure::PointResult point(const cell::Cell& cell, cell::Mode mode, double vdd) {
  measure::PointResult result;
  result.role = "ladder";
  result.temperature = 85;
  result.vdd = vdd;
  for (const auto& pg : cell.pg_pins) result.supplies[pg.name] = cell.pg_voltage(pg.name, mode, vdd);
  for (const auto& state : cell.states) {
    measure::StateResult measured;
    measured.when = state.when;
    measured.ok = true;
    for (const auto& pg : cell.pg_pins) measured.current[pg.name] = current(state.when, pg.name, vdd);
    measured.voltage["Y"] = state.when == "A" ? 0.0 : vdd;
    result.states.push_back(measured);
  }
  // 2.2 fF with A low and 1.9 fF with A high
  result.capacitance = {{"A", "!A", 0.0, true, "", 2.2e-15}, {"A", "A", vdd, true, "", 1.9e-15}};
  for (const auto& arc : measure::live_arcs(cell, mode)) result.rail.push_back(rail_arc(arc, vdd));
  return result;
}

double number(const liberty::Group& group, const std::string& name) {
  auto text = group.simple(name);
  EXPECT_TRUE(text.has_value()) << name;
  return text ? std::stod(*text) : std::nan("");
}

measure::CellResult inverter_result() {
  measure::CellResult result;
  result.cell = inverter().name;
  result.process = "tt";
  result.netlist = "build/netlists/sky130_fd_sc_hd__inv_1.spice";
  result.netlist_sha256 = std::string(64, '0');
  result.models = sky130().models();
  result.section = "tt";
  return result;
}

void expect_close(double actual, double expected) {
  EXPECT_NEAR(actual, expected, 1e-9 * std::fabs(expected)) << "expected " << expected;
}

measure::CellResult inverter_at(const std::vector<double>& knots) {
  measure::CellResult result = inverter_result();
  measure::ModeResult mode;
  mode.mode = cell::Mode::powered;
  mode.temperature = 85;
  mode.knots = knots;
  for (double knot : knots) mode.points.push_back(point(inverter(), cell::Mode::powered, knot));
  result.modes.push_back(mode);
  return result;
}

const verify::RailSegment* segment_of(const std::vector<verify::RailSegment>& segments, const std::string& state,
                                      const std::string& owner, const std::string& quantity) {
  for (const auto& segment : segments)
    if (segment.state == state && segment.column.owner == owner && segment.column.quantity == quantity)
      return &segment;
  return nullptr;
}

}

TEST(LibraryGroup, OneGroupPerStateAndPowerPinWithItsWell) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const cell::Cell& cell = inverter();
  cell::Corner corner{"tt_085C_1v44", 85, 1.44};
  measure::PointResult measured = point(cell, cell::Mode::powered, 1.44);
  liberty::Group library = write::library_group(sky130(), "sky130_fd_sc_hd__tt_085C_1v44", corner, {{&cell, &measured}});

  const liberty::Group* group = library.child("cell", "sky130_fd_sc_hd__inv_1");
  ASSERT_NE(group, nullptr);
  auto leakage = group->children("leakage_power");
  ASSERT_EQ(leakage.size(), 2u);

  // VPWR's group holds the n-well's current too, and no group stands on VPB, VGND or VNB
  std::map<std::string, double> summed;
  for (const liberty::Group* entry : leakage) {
    auto when = entry->simple("when");
    auto pin = entry->simple("related_pg_pin");
    ASSERT_TRUE(when && pin);
    EXPECT_EQ(*pin, "VPWR");
    double expected = 1.44 * (current(*when, "VPWR", 1.44) + current(*when, "VPB", 1.44)) / 1e-9;
    expect_close(number(*entry, "value"), expected);
    summed[*when] += expected;
  }
  ASSERT_EQ(summed.size(), 2u);

  expect_close(number(*group, "cell_leakage_power"), 0.5 * (summed["!A"] + summed["A"]));
  EXPECT_NEAR(number(*group, "area"), 3.7536, 1e-9);
  EXPECT_EQ(group->children("pg_pin").size(), 4u);
  const liberty::Group* y = group->child("pin", "Y");
  ASSERT_NE(y, nullptr);
  EXPECT_EQ(y->simple("function"), "(!A)");
  EXPECT_FALSE(y->simple("capacitance").has_value());
}

TEST(LibraryGroup, InputCapacitanceInTheLibrarysUnit) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const cell::Cell& cell = inverter();
  cell::Corner corner{"tt_085C_1v80", 85, 1.8};
  measure::PointResult measured = point(cell, cell::Mode::powered, 1.8);
  liberty::Group library = write::library_group(sky130(), "x", corner, {{&cell, &measured}});
  const liberty::Group* a = library.child("cell", cell.name)->child("pin", "A");
  ASSERT_NE(a, nullptr);

  // the mean of the two states, in pF, and no rise or fall figure that the rails alone cannot give
  expect_close(number(*a, "capacitance"), 0.00205);
  EXPECT_FALSE(a->simple("rise_capacitance").has_value());
  EXPECT_FALSE(a->simple("fall_capacitance").has_value());

  // a written corner without the pin's capacitance is refused, a compared one needs none
  measured.capacitance.clear();
  EXPECT_THROW(write::library_group(sky130(), "x", corner, {{&cell, &measured}}), cell::CellError);
  measured.role = "compare";
  EXPECT_NO_THROW(write::library_group(sky130(), "x", corner, {{&cell, &measured}}));
}

TEST(LibraryGroup, AlwaysOnBufferFoldsTheWellIntoItsBackupRail) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const cell::Cell cell = cell::describe(sky130(), "sky130_fd_sc_hd__lpflow_clkbufkapwr_1",
                                         {"A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"});
  cell::Corner corner{"tt_085C_1v80", 85, 1.8};
  measure::PointResult measured;
  measured.vdd = 1.8;
  for (const auto& pg : cell.pg_pins) measured.supplies[pg.name] = cell.pg_voltage(pg.name, cell::Mode::powered, 1.8);
  std::map<std::string, double> pins = {{"KAPWR", 1.1e-12}, {"VPB", 2.3e-12}, {"VPWR", 0.05e-12},
                                        {"VGND", -3.0e-12}, {"VNB", -0.45e-12}};
  for (const auto& state : cell.states) {
    measure::StateResult result;
    result.when = state.when;
    result.ok = true;
    result.current = pins;
    measured.states.push_back(result);
  }
  measured.capacitance = {{"A", "!A", 0.0, true, "", 2e-15}, {"A", "A", 1.8, true, "", 2e-15}};
  liberty::Group library = write::library_group(sky130(), "x", corner, {{&cell, &measured}});
  const liberty::Group* group = library.child("cell", cell.name);
  ASSERT_NE(group, nullptr);
  std::map<std::string, int> count;
  for (const liberty::Group* entry : group->children("leakage_power")) {
    std::string pin = entry->simple("related_pg_pin").value_or("");
    ++count[pin];
    if (pin == "KAPWR") expect_close(number(*entry, "value"), 1.8 * 3.4e-12 / 1e-9);
    else if (pin == "VPWR") expect_close(number(*entry, "value"), 1.8 * 0.05e-12 / 1e-9);
    else ADD_FAILURE() << "group on " << pin;
  }
  EXPECT_EQ(count["KAPWR"], 2);
  EXPECT_EQ(count["VPWR"], 2);
}

TEST(LibraryGroup, HeaderFromKitAtCornerVoltage) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const cell::Cell& cell = inverter();
  cell::Corner corner{"tt_085C_1v44", 85, 1.44};
  measure::PointResult measured = point(cell, cell::Mode::powered, 1.44);
  liberty::Group library = write::library_group(sky130(), "sky130_fd_sc_hd__tt_085C_1v44", corner, {{&cell, &measured}});
  const liberty::Group& reference = sky130().reference();

  EXPECT_EQ(library.names, std::vector<std::string>{"sky130_fd_sc_hd__tt_085C_1v44"});
  for (const char* unit : {"time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit"})
    EXPECT_EQ(library.simple(unit), reference.simple(unit)) << unit;
  EXPECT_EQ(library.simple("leakage_power_unit"), "1nW");
  ASSERT_NE(library.attribute("capacitive_load_unit"), nullptr);
  EXPECT_EQ(library.attribute("capacitive_load_unit")->values.at(1).text, "pf");

  std::vector<std::pair<std::string, std::string>> maps;
  for (const auto& attribute : library.attributes)
    if (attribute.name == "voltage_map") maps.emplace_back(attribute.values.at(0).text, attribute.values.at(1).text);
  auto names = sky130().voltage_names();
  ASSERT_EQ(maps.size(), names.size());
  for (size_t i = 0; i < names.size(); ++i) {
    EXPECT_EQ(maps[i].first, names[i].name);
    EXPECT_EQ(maps[i].second, names[i].supply ? "1.44" : "0") << names[i].name;
  }

  EXPECT_EQ(library.simple("default_operating_conditions"), "tt_085C_1v44");
  const liberty::Group* conditions = library.child("operating_conditions", "tt_085C_1v44");
  ASSERT_NE(conditions, nullptr);
  EXPECT_EQ(conditions->simple("voltage"), "1.44");
  EXPECT_EQ(conditions->simple("temperature"), "85");
  EXPECT_EQ(library.simple("nom_voltage"), "1.44");
}

TEST(LibraryGroup, StateThatFailedThrows) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const cell::Cell& cell = inverter();
  cell::Corner corner{"tt_085C_1v44", 85, 1.44};
  measure::PointResult failed = point(cell, cell::Mode::powered, 1.44);
  failed.states[1].ok = false;
  EXPECT_THROW(write::library_group(sky130(), "x", corner, {{&cell, &failed}}), cell::CellError);
  measure::PointResult swapped = point(cell, cell::Mode::powered, 1.44);
  std::swap(swapped.states[0], swapped.states[1]);
  EXPECT_THROW(write::library_group(sky130(), "x", corner, {{&cell, &swapped}}), cell::CellError);
  measure::PointResult short_of_states = point(cell, cell::Mode::powered, 1.44);
  short_of_states.states.pop_back();
  EXPECT_THROW(write::library_group(sky130(), "x", corner, {{&cell, &short_of_states}}), cell::CellError);
}

TEST(ExtrapolationNote, OutsideQualifiedRange) {
  std::string note = write::extrapolation_note(150);
  EXPECT_FALSE(note.empty());
  EXPECT_NE(note.find("150"), std::string::npos) << note;
  EXPECT_NE(note.find("-40 to 125 C"), std::string::npos) << note;
  EXPECT_FALSE(write::extrapolation_note(125.01).empty());
  EXPECT_FALSE(write::extrapolation_note(-40.01).empty());
}

TEST(ExtrapolationNote, InsideQualifiedRangeIsEmpty) {
  EXPECT_EQ(write::extrapolation_note(125), "");
  EXPECT_EQ(write::extrapolation_note(-40), "");
  EXPECT_EQ(write::extrapolation_note(85), "");
}

TEST(RailText, ReadsBackTheSameTable) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const cell::Cell& cell = inverter();
  cell::Settings settings = cell::read_settings(settings_file);

  measure::CellResult result = inverter_result();
  measure::ModeResult mode;
  mode.mode = cell::Mode::powered;
  mode.temperature = 85;
  mode.knots = {1.44, 1.53, 1.62, 1.8, 1.98};
  for (double knot : mode.knots) mode.points.push_back(point(cell, cell::Mode::powered, knot));
  result.modes.push_back(mode);

  std::string text = write::rail_text(cell, result, settings, sky130(), "unit test");
  verify::RailTable table = verify::parse_rail(text, "inv_1.rail");

  EXPECT_EQ(table.cell, "sky130_fd_sc_hd__inv_1");
  EXPECT_DOUBLE_EQ(table.temperature, 85.0);
  EXPECT_EQ(table.range, "qualified");
  ASSERT_EQ(table.groups.size(), 1u);
  EXPECT_EQ(table.groups[0].pin, "VPWR");
  EXPECT_EQ(table.groups[0].pins, (std::vector<std::string>{"VPWR", "VPB"}));
  ASSERT_EQ(table.modes.size(), 1u);
  const verify::RailMode& read = table.modes[0];
  EXPECT_EQ(read.mode, "powered");
  EXPECT_EQ(read.knots, mode.knots);
  EXPECT_EQ(read.pins, (std::vector<std::string>{"VGND", "VNB", "VPB", "VPWR"}));
  EXPECT_EQ(read.supplies.at("VPWR"), "vdd");
  EXPECT_EQ(read.supplies.at("VGND"), "0");
  ASSERT_EQ(read.leakage.size(), 2u);
  for (const auto& state : cell.states)
    for (const auto& pg : cell.pg_pins) {
      const auto& values = read.leakage.at(state.when).at(pg.name);
      ASSERT_EQ(values.size(), mode.knots.size());
      for (size_t i = 0; i < values.size(); ++i) expect_close(values[i], current(state.when, pg.name, mode.knots[i]));
    }

  // the rail columns at every knot, and between them in every interval, the last one too
  ASSERT_EQ(read.arcs.size(), 1u);
  EXPECT_EQ(read.arcs[0].power, "VPWR");
  EXPECT_EQ(read.arcs[0].ground, "VGND");
  EXPECT_EQ(read.arcs[0].moved, (std::vector<std::string>{"VPWR", "VPB"}));
  for (const std::string quantity : {"decap", "esr", "g_leak", "decap_min", "decap_max"}) {
    const auto& values = read.arcs[0].values.at(quantity);
    ASSERT_EQ(values.size(), mode.knots.size());
    for (size_t i = 0; i < values.size(); ++i) expect_close(values[i], rail_value(quantity, mode.knots[i]));
    for (size_t i = 1; i < mode.knots.size(); ++i) {
      double at = mode.knots[i - 1] + 0.3 * (mode.knots[i] - mode.knots[i - 1]);
      double expected =
          0.7 * rail_value(quantity, mode.knots[i - 1]) + 0.3 * rail_value(quantity, mode.knots[i]);
      expect_close(verify::table_rail(read, "VPWR", quantity, at), expected);
    }
  }
  EXPECT_THROW(verify::table_rail(read, "KAPWR", "decap", 1.5), verify::RailError);
  EXPECT_THROW(verify::table_rail(read, "VPWR", "capacitance", 1.5), verify::RailError);
  EXPECT_THROW(verify::table_rail(read, "VPWR", "decap", 2.0), verify::RailError);

  // each rail column's segments, as the leakage columns give theirs
  EXPECT_NE(text.find("rail_segment VPWR/VGND:esr[ohm] 1.44 1.53 "), std::string::npos);
  EXPECT_EQ(read.rail_segments.size(), 5 * (mode.knots.size() - 1));
  EXPECT_EQ(read.segments.size(), 2 * 4 * (mode.knots.size() - 1));
  EXPECT_NE(text.find("method rail models "), std::string::npos);
}

TEST(RailText, PointWithoutItsRailSweepThrows) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const cell::Cell& cell = inverter();
  cell::Settings settings = cell::read_settings(settings_file);
  measure::CellResult result = inverter_result();
  measure::ModeResult mode;
  mode.knots = {1.44, 1.62};
  for (double knot : mode.knots) mode.points.push_back(point(cell, cell::Mode::powered, knot));
  mode.points[1].rail.clear();
  result.modes.push_back(mode);
  EXPECT_THROW(write::rail_text(cell, result, settings, sky130(), "unit test"), cell::CellError);
}

TEST(LibraryGroup, CellWithoutInputsHasOneGroupWithoutWhen) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Cell decap = cell::describe(sky130(), "sky130_fd_sc_hd__decap_8", {"VGND", "VNB", "VPB", "VPWR"});
  ASSERT_EQ(decap.states.size(), 1u);
  EXPECT_EQ(decap.states[0].when, "");
  measure::PointResult at = point(decap, cell::Mode::powered, 1.8);
  ASSERT_EQ(at.states.size(), 1u);
  cell::Corner corner{"tt_085C_1v80", 85, 1.8};
  liberty::Group library = write::library_group(sky130(), "sky130_fd_sc_hd__tt_085C_1v80", corner, {{&decap, &at}});
  const liberty::Group* found = library.child("cell", decap.name);
  ASSERT_NE(found, nullptr);
  const liberty::Group& group = *found;
  auto groups = group.children("leakage_power");
  ASSERT_EQ(groups.size(), 1u);
  EXPECT_FALSE(groups[0]->simple("when").has_value());
  EXPECT_EQ(groups[0]->simple("related_pg_pin").value_or(""), "VPWR");

  // read back as the one state, with the kit's cell_leakage_power standing for a cell without groups
  EXPECT_EQ(verify::leakage_by_state(group).count(""), 1u);
}

TEST(RailText, FailedCellOrMissingKnotThrows) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const cell::Cell& cell = inverter();
  cell::Settings settings = cell::read_settings(settings_file);
  measure::CellResult result;
  result.cell = cell.name;
  measure::ModeResult mode;
  mode.knots = {1.44, 1.62};
  mode.points.push_back(point(cell, cell::Mode::powered, 1.44));
  result.modes.push_back(mode);
  EXPECT_THROW(write::rail_text(cell, result, settings, sky130(), "unit test"), cell::CellError);

  result.failures.push_back("state A failed every attempt");
  result.modes[0].points.push_back(point(cell, cell::Mode::powered, 1.62));
  EXPECT_THROW(write::rail_text(cell, result, settings, sky130(), "unit test"), cell::CellError);
}

TEST(RailText, ComparedCornerIsOnePointWithItsSplit) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const cell::Cell& cell = inverter();
  measure::CellResult result = inverter_result();
  measure::PointResult compared = point(cell, cell::Mode::powered, 1.8);
  compared.role = "compare";
  compared.corner = "tt_025C_1v80";
  compared.temperature = 25;

  std::string text = write::compare_rail_text(cell, result, compared, "unit test");
  EXPECT_EQ(text.find("segment "), std::string::npos);
  verify::RailTable table = verify::parse_rail(text, "compare.rail");
  EXPECT_DOUBLE_EQ(table.temperature, 25.0);
  EXPECT_EQ(table.corners, std::vector<std::string>{"tt_025C_1v80"});
  ASSERT_EQ(table.modes.size(), 1u);
  EXPECT_EQ(table.modes[0].knots, std::vector<double>{1.8});

  // the split that the kit comparison reads: VPB is the well folded into VPWR's group
  auto split = verify::supply_split(table);
  ASSERT_EQ(split.size(), 2u);
  for (const std::string when : {"!A", "A"}) {
    expect_close(split.at(when).supply, current(when, "VPWR", 1.8) + current(when, "VPB", 1.8));
    expect_close(split.at(when).well, current(when, "VPB", 1.8));
  }
}

TEST(RailText, HeaderAndOneSegmentByHand) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Settings settings = cell::read_settings(settings_file);
  std::string text = write::rail_text(inverter(), inverter_at({1.44, 1.8}), settings, sky130(), "unit test");
  verify::RailTable table = verify::parse_rail(text, "inv_1.rail");

  EXPECT_EQ(table.cell, "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(table.corners,
            (std::vector<std::string>{"tt_085C_1v44", "tt_085C_1v62", "tt_085C_1v80", "tt_085C_1v98"}));
  EXPECT_NE(text.find("\ncorners tt_085C_1v44 tt_085C_1v62 tt_085C_1v80 tt_085C_1v98\n"), std::string::npos);
  EXPECT_EQ(text.find("\nunits "), std::string::npos);
  ASSERT_EQ(table.modes.size(), 1u);
  const verify::RailMode& read = table.modes[0];

  // each column's pg_pin or arc and its unit
  EXPECT_NE(text.find("\ncolumns vdd[V] state VGND:current[A] VNB:current[A] VPB:current[A] VPWR:current[A]\n"),
            std::string::npos);
  std::vector<std::string> pins = {"VGND", "VNB", "VPB", "VPWR"};
  ASSERT_EQ(read.columns.size(), pins.size());
  for (size_t i = 0; i < pins.size(); ++i) {
    EXPECT_EQ(read.columns[i].owner, pins[i]);
    EXPECT_EQ(read.columns[i].quantity, "current");
    EXPECT_EQ(read.columns[i].unit, "A");
  }
  EXPECT_NE(text.find("\narc VPWR/VGND moves VPWR VPB\n"), std::string::npos);
  std::vector<std::pair<std::string, std::string>> units = {
      {"decap", "F"}, {"esr", "ohm"}, {"g_leak", "S"}, {"decap_min", "F"}, {"decap_max", "F"}};
  ASSERT_EQ(read.rail_columns.size(), units.size());
  for (size_t i = 0; i < units.size(); ++i) {
    EXPECT_EQ(read.rail_columns[i].owner, "VPWR/VGND");
    EXPECT_EQ(read.rail_columns[i].quantity, units[i].first);
    EXPECT_EQ(read.rail_columns[i].unit, units[i].second);
  }

  // A on VPB: 4.9 pA times vdd squared is 10.16064 pA at 1.44 V and 15.876 pA at 1.8 V, 5.71536 pA up in 0.36 V
  const verify::RailSegment* leakage = segment_of(read.segments, "A", "VPB", "current");
  ASSERT_NE(leakage, nullptr);
  EXPECT_DOUBLE_EQ(leakage->start, 1.44);
  EXPECT_DOUBLE_EQ(leakage->end, 1.8);
  expect_close(leakage->slope, 15.876e-12);
  expect_close(leakage->at_start, 10.16064e-12);
  EXPECT_NE(text.find("\nsegment A VPB:current[A] 1.44 1.8 1.5876e-11 1.016064e-11\n"), std::string::npos);

  // esr: 1400 ohm less 150 times vdd squared is 1088.96 ohm at 1.44 V and 914 ohm at 1.8 V, 174.96 ohm down in 0.36 V
  const verify::RailSegment* esr = segment_of(read.rail_segments, "", "VPWR/VGND", "esr");
  ASSERT_NE(esr, nullptr);
  expect_close(esr->slope, -486);
  expect_close(esr->at_start, 1088.96);
  EXPECT_NE(text.find("\nrail_segment VPWR/VGND:esr[ohm] 1.44 1.8 -486 1088.96\n"), std::string::npos);
}

TEST(RailText, UnderTheFloorIsWrittenFloorAndReadAsZero) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Settings settings = cell::read_settings(settings_file);
  measure::CellResult result = inverter_at({1.44, 1.8});

  // just under the gmin line's 10 fA floor with A low, just over it with A high, of both signs
  measure::PointResult& low = result.modes[0].points[0];
  for (auto& state : low.states) {
    bool under = state.when == "!A";
    state.current["VNB"] = under ? -0.999e-14 : -1.001e-14;
    state.current["VPB"] = under ? 0.999e-14 : 1.001e-14;
  }
  low.rail[0].conductance = 0.999e-14;
  result.modes[0].points[1].rail[0].conductance = -1.001e-14;
  std::string text = write::rail_text(inverter(), result, settings, sky130(), "unit test");

  auto written = [](double value) { return liberty::format_number(value); };
  EXPECT_NE(text.find("\nleakage 1.44 !A " + written(current("!A", "VGND", 1.44)) + " floor floor " +
                      written(current("!A", "VPWR", 1.44)) + "\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("\nleakage 1.44 A " + written(current("A", "VGND", 1.44)) + " -1.001e-14 1.001e-14 " +
                      written(current("A", "VPWR", 1.44)) + "\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("\nrail 1.44 " + written(rail_value("decap", 1.44)) + " " + written(rail_value("esr", 1.44)) +
                      " floor "),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("\nrail 1.8 " + written(rail_value("decap", 1.8)) + " " + written(rail_value("esr", 1.8)) +
                      " -1.001e-14 "),
            std::string::npos)
      << text;

  // floor reads as zero, and the segment from it runs through zero
  verify::RailTable table = verify::parse_rail(text, "inv_1.rail");
  const verify::RailMode& read = table.modes[0];
  EXPECT_EQ(read.leakage.at("!A").at("VNB")[0], 0.0);
  EXPECT_EQ(read.leakage.at("!A").at("VPB")[0], 0.0);
  EXPECT_EQ(read.leakage.at("A").at("VNB")[0], -1.001e-14);
  EXPECT_EQ(read.leakage.at("A").at("VPB")[0], 1.001e-14);
  EXPECT_EQ(read.arcs[0].values.at("g_leak"), (std::vector<double>{0.0, -1.001e-14}));
  const verify::RailSegment* from_floor = segment_of(read.segments, "!A", "VPB", "current");
  ASSERT_NE(from_floor, nullptr);
  EXPECT_EQ(from_floor->at_start, 0.0);
  expect_close(from_floor->slope, current("!A", "VPB", 1.8) / 0.36);
  EXPECT_NE(text.find("\nsegment !A VPB:current[A] 1.44 1.8 " + written(from_floor->slope) + " floor\n"),
            std::string::npos);
}

TEST(LibraryGroup, FlipFlopAsTheKitDescribesIt) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  cell::Cell cell = cell::describe(sky130(), "sky130_fd_sc_hd__sdfxtp_1",
                                   {"CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"});
  cell::Corner corner{"tt_085C_1v80", 85, 1.8};
  measure::PointResult measured = point(cell, cell::Mode::powered, 1.8);
  measured.capacitance.clear();
  for (const auto& input : cell.inputs()) measured.capacitance.push_back({input, "", 0.0, true, "", 1.5e-15});

  // read back from the printed text, as a reader would take it
  liberty::Group library = liberty::read_text(
      liberty::print(write::library_group(sky130(), "x", corner, {{&cell, &measured}})), "written");
  const liberty::Group* group = library.child("cell", cell.name);
  ASSERT_NE(group, nullptr);
  EXPECT_EQ(group->children("leakage_power").size(), 32u);
  EXPECT_EQ(group->children("leakage_power").front()->simple("when"), "!CLK&!D&!SCD&!SCE&!Q");

  const liberty::Group* ff = group->child("ff", "IQ");
  ASSERT_NE(ff, nullptr);
  EXPECT_EQ(ff->names, (std::vector<std::string>{"IQ", "IQ_N"}));
  EXPECT_EQ(ff->simple("clocked_on"), "CLK");
  EXPECT_EQ(ff->simple("next_state"), "(D&!SCE) | (SCD&SCE)");
  EXPECT_EQ(group->child("pin", "CLK")->simple("clock"), "true");
  EXPECT_EQ(group->child("pin", "D")->simple("clock"), "false");
  EXPECT_EQ(group->child("pin", "D")->simple("nextstate_type"), "data");
  EXPECT_EQ(group->child("pin", "SCE")->simple("nextstate_type"), "scan_enable");
  EXPECT_EQ(group->child("pin", "Q")->simple("function"), "IQ");
  EXPECT_FALSE(group->child("pin", "Q")->simple("capacitance").has_value());

  auto tests = group->children("test_cell");
  ASSERT_EQ(tests.size(), 1u);
  EXPECT_EQ(tests[0]->child("ff", "IQ")->simple("next_state"), "D");
  EXPECT_EQ(tests[0]->child("pin", "Q")->simple("signal_type"), "test_scan_out");
  EXPECT_EQ(tests[0]->child("pin", "SCD")->simple("signal_type"), "test_scan_in");
  EXPECT_EQ(tests[0]->child("pin", "CLK")->simple("direction"), "input");
}

namespace {

// an arc on a 2 x 2 grid whose every point gives its two edges the input charges given
measure::ArcResult charged_arc(const cell::TimingArc& timing, const std::vector<cell::ArcEdge>& edges,
                               const std::string& input, double first_charge, double second_charge) {
  measure::ArcResult arc;
  arc.arc = timing;
  arc.edges = edges;
  arc.index_1 = {10e-12, 20e-12};
  arc.index_2 = {1e-15, 2e-15};
  for (double transition : arc.index_1)
    for (double load : arc.index_2) {
      measure::EdgeRun first, second;
      first.ok = second.ok = true;
      first.delay = second.delay = 20e-12;
      first.transition = second.transition = 30e-12;
      first.start = second.start = 20e-12;
      first.window = second.window = 220e-12;
      // the supplies' charges, which give each edge its internal energy
      first.charge = {{"V_" + input, first_charge}, {"V_VPWR", 1e-15}, {"V_VPB", 0.0}};
      second.charge = {{"V_" + input, second_charge}, {"V_VPWR", 1e-15}, {"V_VPB", 0.0}};
      first.leakage = second.leakage = {{"V_" + input, 0.0}, {"V_VPWR", 0.0}, {"V_VPB", 0.0}};
      arc.points.push_back({transition, load, {first, second}});
    }
  return arc;
}

}

TEST(LibraryGroup, TimedInputTakesTheChargeOfItsEdges) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const cell::Cell& cell = inverter();
  cell::Corner corner{"tt_085C_1v80", 85, 1.8};
  measure::PointResult measured = point(cell, cell::Mode::powered, 1.8);

  // every point of A's arc takes 4.5 fC on its rise and gives back 4.14 fC on its fall
  measure::ArcResult arc = charged_arc({"Y", "A", "negative_unate", "combinational", ""},
                                       {{{}, "", true, false}, {{}, "", false, true}}, "A", 4.5e-15, -4.14e-15);
  measure::ArcCorner timing{corner.name, 85, 1.8, 2e-15, {arc}, {}};
  liberty::Group library = write::library_group(sky130(), "x", corner, {{&cell, &measured, &timing}});
  const liberty::Group* a = library.child("cell", cell.name)->child("pin", "A");
  ASSERT_NE(a, nullptr);
  expect_close(number(*a, "rise_capacitance"), 0.0025);
  expect_close(number(*a, "fall_capacitance"), 0.0023);
  expect_close(number(*a, "capacitance"), 0.0024);
}

namespace {

// ebufn_4 at 1.8 V with 1 pA in each state, and its pins' capacitance
measure::PointResult three_state_point(const cell::Cell& cell) {
  measure::PointResult measured;
  measured.role = "ladder";
  measured.vdd = 1.8;
  for (const auto& pg : cell.pg_pins) measured.supplies[pg.name] = cell.pg_voltage(pg.name, cell::Mode::powered, 1.8);
  for (const auto& state : cell.states) {
    measure::StateResult result;
    result.when = state.when;
    result.ok = true;
    result.current = {{"VPWR", 1e-12}, {"VPB", 1e-12}, {"VGND", -2e-12}, {"VNB", 0.0}};
    measured.states.push_back(result);
  }
  measured.capacitance = {{"A", "!A&!TE_B", 0.0, true, "", 2e-15}, {"TE_B", "!A&!TE_B", 0.0, true, "", 3e-15},
                          {"Z", "TE_B", 0.0, true, "", 9e-15}};
  return measured;
}

}

TEST(LibraryGroup, ThreeStateOutputCarriesItsCapacitanceTimedOrNot) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const cell::Cell cell = cell::describe(sky130(), "sky130_fd_sc_hd__ebufn_4", {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"});
  cell::Corner corner{"tt_085C_1v80", 85, 1.8};
  measure::PointResult measured = three_state_point(cell);

  // untimed, Z keeps its capacitance with the driver off
  liberty::Group untimed = write::library_group(sky130(), "x", corner, {{&cell, &measured}});
  const liberty::Group* z = untimed.child("cell", cell.name)->child("pin", "Z");
  ASSERT_NE(z, nullptr);
  expect_close(number(*z, "capacitance"), 0.009);

  // timed, the same, beside its timing groups
  measure::ArcResult arc = charged_arc({"Z", "A", "positive_unate", "combinational", ""},
                                       {{{{"TE_B", false}}, "!TE_B", true, true}, {{{"TE_B", false}}, "!TE_B", false, false}},
                                       "A", 3.6e-15, -3.6e-15);
  measure::ArcResult enable = charged_arc({"Z", "TE_B", "negative_unate", "three_state_enable", ""},
                                          {{{{"A", true}}, "A", false, true}, {{{"A", false}}, "!A", false, false}},
                                          "TE_B", -5.4e-15, -5.4e-15);
  measure::ArcResult disable = charged_arc({"Z", "TE_B", "negative_unate", "three_state_disable", ""},
                                           {{{{"A", true}}, "A", true, true}, {{{"A", false}}, "!A", true, false}},
                                           "TE_B", 5.4e-15, 5.4e-15);
  measure::ArcCorner timing{corner.name, 85, 1.8, 2e-15, {arc, enable, disable}, {}};
  liberty::Group timed = write::library_group(sky130(), "x", corner, {{&cell, &measured, &timing}});
  z = timed.child("cell", cell.name)->child("pin", "Z");
  ASSERT_NE(z, nullptr);
  expect_close(number(*z, "capacitance"), 0.009);
  EXPECT_FALSE(z->children("timing").empty());
  expect_close(number(*timed.child("cell", cell.name)->child("pin", "TE_B"), "rise_capacitance"), 0.003);
  expect_close(number(*timed.child("cell", cell.name)->child("pin", "A"), "fall_capacitance"), 0.002);
}

namespace {

// an arc on a 2 x 2 grid whose edges draw the VPWR charges given, with a leakage current of 1 nA over a window of
// 200 ps, the same at every point
measure::ArcResult energy_arc(const cell::TimingArc& timing, const std::vector<cell::ArcEdge>& edges,
                              const std::vector<double>& charges) {
  measure::ArcResult arc;
  arc.arc = timing;
  arc.edges = edges;
  arc.index_1 = {10e-12, 20e-12};
  arc.index_2 = timing.still() ? std::vector<double>{0.5e-15} : std::vector<double>{1e-15, 2e-15};
  for (double transition : arc.index_1)
    for (double load : arc.index_2) {
      measure::ArcPoint point{transition, load, {}};
      for (double charge : charges) {
        measure::EdgeRun run;
        run.ok = true;
        run.delay = 20e-12;
        run.transition = 30e-12;
        run.start = 20e-12;
        run.window = 220e-12;
        run.charge = {{"V_" + timing.related_pin, 1e-15}, {"V_VPWR", charge}, {"V_VPB", 0.1e-15}};
        run.leakage = {{"V_" + timing.related_pin, 0.0}, {"V_VPWR", 1e-9}, {"V_VPB", 0.0}};
        point.runs.push_back(run);
      }
      arc.points.push_back(point);
    }
  return arc;
}

std::vector<double> values_of(const liberty::Group& table) {
  std::vector<double> out;
  for (const auto& row : table.attribute("values")->values) {
    std::istringstream items(row.text);
    for (std::string item; std::getline(items, item, ',');) out.push_back(std::stod(item));
  }
  return out;
}

}

TEST(LibraryGroup, InternalPowerOfEachArcOnItsPowerPinLessLeakageAndTheLoadsCV2) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const cell::Cell& cell = inverter();
  cell::Corner corner{"tt_085C_1v80", 85, 1.8};
  measure::PointResult measured = point(cell, cell::Mode::powered, 1.8);

  // the output falls on A's rise and draws 2 fC, and rises on A's fall and draws 40 fC
  measure::ArcResult arc = energy_arc({"Y", "A", "negative_unate", "combinational", ""},
                                      {{{}, "", true, false}, {{}, "", false, true}}, {2e-15, 40e-15});
  measure::ArcCorner timing{corner.name, 85, 1.8, 2e-15, {arc}, {}};
  liberty::Group library = write::library_group(sky130(), "x", corner, {{&cell, &measured, &timing}});
  const liberty::Group* y = library.child("cell", cell.name)->child("pin", "Y");
  ASSERT_NE(y, nullptr);
  auto groups = y->children("internal_power");
  ASSERT_EQ(groups.size(), 1u);
  EXPECT_EQ(groups[0]->simple("related_pg_pin"), "VPWR");
  EXPECT_EQ(groups[0]->simple("related_pin"), "A");
  EXPECT_FALSE(groups[0]->simple("when"));

  // in pJ: 1.8 V x (charge - 1 nA x 200 ps) with VPB's 0.1 fC folded in, less C_load 1.8^2 on the rise
  auto rise = values_of(*groups[0]->children("rise_power").at(0));
  auto fall = values_of(*groups[0]->children("fall_power").at(0));
  ASSERT_EQ(rise.size(), 4u);
  ASSERT_EQ(fall.size(), 4u);
  double base_rise = 1.8 * (40e-15 - 0.2e-18 + 0.1e-15), base_fall = 1.8 * (2e-15 - 0.2e-18 + 0.1e-15);
  std::vector<double> loads = {1e-15, 2e-15, 1e-15, 2e-15};
  for (size_t k = 0; k < 4; ++k) {
    EXPECT_NEAR(rise[k], (base_rise - loads[k] * 1.8 * 1.8) * 1e12, 1e-9) << k;
    EXPECT_NEAR(fall[k], base_fall * 1e12, 1e-9) << k;
  }
  std::string name = groups[0]->children("rise_power").at(0)->names.at(0);
  const liberty::Group* power_template = library.child("power_lut_template", name);
  ASSERT_NE(power_template, nullptr);
  EXPECT_EQ(power_template->simple("variable_1"), "input_transition_time");
  EXPECT_EQ(power_template->simple("variable_2"), "total_output_net_capacitance");
}

TEST(LibraryGroup, ThreeStateEnableAndInputAloneHaveInternalPowerAndDisableHasNone) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const cell::Cell cell = cell::describe(sky130(), "sky130_fd_sc_hd__ebufn_4", {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"});
  cell::Corner corner{"tt_085C_1v80", 85, 1.8};
  measure::PointResult measured = three_state_point(cell);
  measure::ArcResult arc = energy_arc({"Z", "A", "positive_unate", "combinational", ""},
                                      {{{{"TE_B", false}}, "!TE_B", true, true}, {{{"TE_B", false}}, "!TE_B", false, false}},
                                      {30e-15, 3e-15});
  measure::ArcResult enable = energy_arc({"Z", "TE_B", "negative_unate", "three_state_enable", ""},
                                         {{{{"A", true}}, "A", false, true}, {{{"A", false}}, "!A", false, false}},
                                         {30e-15, 3e-15});
  measure::ArcResult disable = energy_arc({"Z", "TE_B", "negative_unate", "three_state_disable", ""},
                                          {{{{"A", true}}, "A", true, true}, {{{"A", false}}, "!A", true, false}},
                                          {3e-15, 3e-15});
  measure::ArcResult alone = energy_arc({"Z", "A", "", "still", ""},
                                        {{{{"TE_B", true}}, "TE_B", true, false}, {{{"TE_B", true}}, "TE_B", false, false}},
                                        {0.5e-15, 0.7e-15});
  measure::ArcCorner timing{corner.name, 85, 1.8, 2e-15, {arc, enable, disable}, {alone}};
  liberty::Group library = write::library_group(sky130(), "x", corner, {{&cell, &measured, &timing}});
  const liberty::Group* written = library.child("cell", cell.name);

  // Z: one group from A and one from TE_B's enable; the disable arc's held output gives no internal energy
  auto z = written->child("pin", "Z")->children("internal_power");
  ASSERT_EQ(z.size(), 2u);
  EXPECT_EQ(z[0]->simple("related_pin"), "A");
  EXPECT_EQ(z[1]->simple("related_pin"), "TE_B");
  EXPECT_EQ(z[1]->children("rise_power").size(), 1u);
  EXPECT_EQ(z[1]->children("fall_power").size(), 1u);

  // A alone, under TE_B high, on index_1 alone
  auto a = written->child("pin", "A")->children("internal_power");
  ASSERT_EQ(a.size(), 1u);
  EXPECT_EQ(a[0]->simple("when"), "TE_B");
  EXPECT_EQ(a[0]->simple("related_pg_pin"), "VPWR");
  EXPECT_FALSE(a[0]->simple("related_pin"));
  const liberty::Group* rise = a[0]->children("rise_power").at(0);
  EXPECT_EQ(rise->attribute("index_2"), nullptr);
  auto values = values_of(*rise);
  ASSERT_EQ(values.size(), 2u);
  EXPECT_NEAR(values[0], 1.8 * (0.5e-15 - 0.2e-18 + 0.1e-15) * 1e12, 1e-9);
  const liberty::Group* power_template = library.child("power_lut_template", rise->names.at(0));
  ASSERT_NE(power_template, nullptr);
  EXPECT_FALSE(power_template->simple("variable_2"));
  EXPECT_TRUE(written->child("pin", "TE_B")->children("internal_power").empty());
}

TEST(StatesWhen, ShortestSumOfTheStates) {
  auto edges = [](const std::vector<std::vector<std::pair<std::string, bool>>>& states) {
    std::vector<cell::ArcEdge> out;
    for (const auto& side : states) out.push_back({side, "", true, false});
    return out;
  };
  EXPECT_EQ(write::states_when(edges({{{"B", false}}})), "!B");
  EXPECT_EQ(write::states_when(edges({{{"A1", false}, {"S", true}}, {{"A1", true}, {"S", true}}})), "S");
  EXPECT_EQ(write::states_when(edges({{{"A0", false}, {"A1", false}}, {{"A0", true}, {"A1", true}}})),
            "(!A0&!A1)|(A0&A1)");
  EXPECT_EQ(write::states_when(edges({{{"A", false}, {"B", true}}, {{"A", true}, {"B", false}}, {{"A", true}, {"B", true}}})),
            "A|B");
  EXPECT_EQ(write::states_when(edges({{{"B", false}}, {{"B", true}}})), "");
  EXPECT_THROW(write::states_when({}), std::invalid_argument);
  EXPECT_THROW(write::states_when(edges({{{"A", false}}, {{"B", false}}})), std::invalid_argument);
}
