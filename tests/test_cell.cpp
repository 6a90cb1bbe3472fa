#include "cell/cell.hpp"
#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "measure/characterise.hpp"

#include <gtest/gtest.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <optional>

namespace fs = std::filesystem;
using namespace urrail::cell;

namespace {

const std::string settings_file = URRAIL_TESTS "/../urrail.toml";
const std::string cases = URRAIL_TESTS "/cases/unit";
const std::vector<std::string> inv_ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
const std::vector<std::string> kapwr_ports = {"A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"};

const Kit& sky130() {
  static const Kit kit(read_settings(settings_file));
  return kit;
}

template <typename Error>
std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const Error& error) {
    return error.what();
  }
  return "no error";
}

void expect_settings_error(const std::string& name, const std::string& words) {
  std::string path = cases + "/settings/" + name;
  std::string message = error_of<SettingsError>([&] { read_settings(path); });
  EXPECT_NE(message.find(path), std::string::npos) << message;
  EXPECT_NE(message.find(words), std::string::npos) << message;
}

// A Kit reads PDK_ROOT only when made; put the variable back at once so later tests see the real kit.
struct PdkRoot {
  std::optional<std::string> saved;
  explicit PdkRoot(const std::string& path) {
    if (const char* value = std::getenv("PDK_ROOT")) saved = value;
    setenv("PDK_ROOT", path.c_str(), 1);
  }
  ~PdkRoot() {
    if (saved)
      setenv("PDK_ROOT", saved->c_str(), 1);
    else
      unsetenv("PDK_ROOT");
  }
};

Kit kit_under(const std::string& pdk_root, const Settings& settings) {
  PdkRoot root(pdk_root);
  return Kit(settings);
}
}

TEST(ReadSettings, ProjectFile) {
  Settings settings = read_settings(settings_file);
  EXPECT_EQ(settings.path, settings_file);
  EXPECT_EQ(settings.kit, "sky130A");
  EXPECT_EQ(settings.library, "sky130_fd_sc_hd");
  EXPECT_EQ(settings.process, "tt");
  EXPECT_EQ(settings.reference, "tt_025C_1v80");
  EXPECT_EQ(settings.compare, (std::vector<std::string>{"tt_025C_1v80", "tt_100C_1v80"}));
  EXPECT_DOUBLE_EQ(settings.temperature, 85.0);
  EXPECT_EQ(settings.ladder, (std::vector<double>{0.8, 0.9, 1.0, 1.1}));
  EXPECT_EQ(settings.refine_depth, 3);
  ASSERT_EQ(settings.cells.size(), 12u);
  EXPECT_EQ(settings.cells[2], "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(settings.decap_cells, std::vector<std::string>{"sky130_fd_sc_hd__decap_8"});
  auto all = settings.all_cells();
  ASSERT_EQ(all.size(), 13u);
  EXPECT_EQ(all.front(), settings.cells.front());
  EXPECT_EQ(all.back(), "sky130_fd_sc_hd__decap_8");
  EXPECT_EQ(settings.build, "build");
}

TEST(ReadSettings, GarbledTomlThrows) { expect_settings_error("garbled.toml", ""); }

TEST(ReadSettings, MissingKeyThrows) { expect_settings_error("missing_key.toml", "'process'"); }

TEST(ReadSettings, UnknownKeyThrows) { expect_settings_error("unknown_key.toml", "'refine'"); }

TEST(ReadSettings, FallingLadderThrows) {
  expect_settings_error("falling_ladder.toml", "'ladder'");
  expect_settings_error("repeated_ladder.toml", "'ladder'");
}

TEST(ReadSettings, DuplicateCellThrows) { expect_settings_error("duplicate_cell.toml", "sky130_fd_sc_hd__inv_1"); }

TEST(ReadSettings, DecapCellThatIsAlsoACellThrows) {
  expect_settings_error("decap_also_a_cell.toml", "sky130_fd_sc_hd__decap_8");
}

TEST(ReadSettings, RefineDepthLimit) {
  EXPECT_EQ(read_settings(cases + "/settings/depth_six.toml").refine_depth, 6);
  expect_settings_error("depth_seven.toml", "'refine_depth'");
}

TEST(ReadSettings, NotANumberTemperatureThrows) { expect_settings_error("nan_temperature.toml", "'temperature'"); }

TEST(ReadSettings, MissingFileThrows) { expect_settings_error("absent.toml", ""); }

TEST(Kit, UnknownKitThrows) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  Settings settings = read_settings(settings_file);
  settings.kit = "nokit";
  std::string message = error_of<KitError>([&] { Kit kit(settings); });
  EXPECT_NE(message.find("nokit"), std::string::npos) << message;
}

TEST(Kit, ReferenceCorner) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const Kit& kit = sky130();
  EXPECT_DOUBLE_EQ(kit.nominal_voltage(), 1.8);
  Corner corner = kit.corner(kit.reference());
  EXPECT_EQ(corner.name, "tt_025C_1v80");
  EXPECT_DOUBLE_EQ(corner.temperature, 25.0);
  EXPECT_DOUBLE_EQ(corner.voltage, 1.8);
  EXPECT_NEAR(kit.area("sky130_fd_sc_hd__inv_1"), 3.7536, 1e-9);
}

TEST(Kit, CellTheKitLacksThrows) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  std::string message = error_of<KitError>([] { sky130().cell_group("sky130_fd_sc_hd__nocell"); });
  EXPECT_NE(message.find("sky130_fd_sc_hd__nocell"), std::string::npos) << message;
  EXPECT_THROW(sky130().area("sky130_fd_sc_hd__nocell"), KitError);
}

TEST(Kit, MissingCornerThrows) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  EXPECT_THROW(sky130().read_liberty("nocorner"), KitError);
}

TEST(Kit, GarbledLibertyThrows) {
  // the project's kit tree with the kit's Liberty cut short
  std::string root = "build/tests/garbled_kit";
  fs::remove_all(root);
  fs::create_directories(root);
  fs::copy(cases + "/kit", root, fs::copy_options::recursive);
  fs::copy_file(URRAIL_TESTS "/fixtures/kit/sky130_fd_sc_hd__tt_025C_1v80.cut.lib",
                root + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
                fs::copy_options::overwrite_existing);
  Kit kit = kit_under(root, read_settings(settings_file));
  std::string message = error_of<KitError>([&] { kit.reference(); });
  EXPECT_NE(message.find("garbled"), std::string::npos) << message;
  EXPECT_NE(message.find(kit.liberty_path("tt_025C_1v80")), std::string::npos) << message;
  EXPECT_THROW(kit.cell_group("sky130_fd_sc_hd__inv_1"), KitError);
}

TEST(CompareCorners, KitFileMustNameItsOwnCorner) {
  Settings settings = read_settings(settings_file);
  Kit kit = kit_under(cases + "/kit", settings);

  settings.compare = {"tt_025C_1v80", "tt_100C_1v80"};
  auto corners = urrail::measure::compare_corners(settings, kit);
  ASSERT_EQ(corners.size(), 2u);
  EXPECT_EQ(corners[1].name, "tt_100C_1v80");
  EXPECT_DOUBLE_EQ(corners[1].temperature, 100.0);
  EXPECT_DOUBLE_EQ(corners[1].voltage, 1.8);

  // the file of tt_100C_1v60 names its operating conditions tt_100C_1v80
  for (const auto& order : {std::vector<std::string>{"tt_025C_1v80", "tt_100C_1v60"},
                            std::vector<std::string>{"tt_100C_1v60", "tt_025C_1v80"}}) {
    settings.compare = order;
    std::string message = error_of<KitError>([&] { urrail::measure::compare_corners(settings, kit); });
    EXPECT_NE(message.find("tt_100C_1v60"), std::string::npos) << message;
    EXPECT_NE(message.find("names its corner tt_100C_1v80"), std::string::npos) << message;
  }

  settings.compare = {"tt_025C_1v80", "tt_150C_1v80"};
  EXPECT_THROW(urrail::measure::compare_corners(settings, kit), KitError);
}

TEST(CornerName, KitStyle) {
  EXPECT_EQ(corner_name("tt", 85, 1.44), "tt_085C_1v44");
  EXPECT_EQ(corner_name("tt", 25, 1.8), "tt_025C_1v80");
  EXPECT_EQ(corner_name("ss", -40, 1.6), "ss_n40C_1v60");
  EXPECT_EQ(corner_name("tt", 150, 1.98), "tt_150C_1v98");
  EXPECT_EQ(corner_name("tt", 85, 1.62), "tt_085C_1v62");
}

TEST(CornerName, OffTheKitGridThrows) {
  EXPECT_THROW(corner_name("tt", 85, 1.445), KitError);
  EXPECT_THROW(corner_name("tt", 85.5, 1.8), KitError);
}

TEST(TemperatureQualified, JustPastEachLimit) {
  EXPECT_TRUE(temperature_qualified(-40.0));
  EXPECT_FALSE(temperature_qualified(-40.01));
  EXPECT_TRUE(temperature_qualified(125.0));
  EXPECT_FALSE(temperature_qualified(125.01));
  EXPECT_TRUE(temperature_qualified(85.0));
  EXPECT_FALSE(temperature_qualified(150.0));
}

TEST(InputStates, OrderAndWhen) {
  auto states = input_states({"A", "B"});
  ASSERT_EQ(states.size(), 4u);
  EXPECT_EQ(states[0].when, "!A&!B");
  EXPECT_EQ(states[1].when, "!A&B");
  EXPECT_EQ(states[2].when, "A&!B");
  EXPECT_EQ(states[3].when, "A&B");
  EXPECT_EQ(states[2].inputs, (std::vector<std::pair<std::string, bool>>{{"A", true}, {"B", false}}));
  EXPECT_EQ(states[1].values(), (std::map<std::string, bool>{{"A", false}, {"B", true}}));
  EXPECT_EQ(input_states({"A0", "A1", "S"})[5].when, "A0&!A1&S");
}

TEST(InputStates, NoInputsIsOneState) {
  auto states = input_states({});
  ASSERT_EQ(states.size(), 1u);
  EXPECT_EQ(states[0].when, "");
}

TEST(Modes, Names) {
  EXPECT_EQ(mode_name(Mode::powered), "powered");
  EXPECT_EQ(mode_from_name("primary_off"), Mode::primary_off);
  EXPECT_THROW(mode_from_name("standby"), CellError);
}

TEST(SubcktPorts, HandNetlist) {
  EXPECT_EQ(subckt_ports(cases + "/sky130_fd_sc_hd__inv_1.spice", "sky130_fd_sc_hd__inv_1"), inv_ports);
  EXPECT_THROW(subckt_ports(cases + "/sky130_fd_sc_hd__inv_1.spice", "sky130_fd_sc_hd__nand2_1"), CellError);
  EXPECT_THROW(subckt_ports(cases + "/absent.spice", "sky130_fd_sc_hd__inv_1"), CellError);
}

TEST(Describe, AlwaysOnBuffer) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  Cell cell = describe(sky130(), "sky130_fd_sc_hd__lpflow_clkbufkapwr_1", kapwr_ports);
  EXPECT_EQ(cell.backup_power(), "KAPWR");
  EXPECT_EQ(cell.modes(), (std::vector<Mode>{Mode::powered, Mode::primary_off}));
  EXPECT_TRUE(cell.always_on);
  EXPECT_EQ(cell.inputs(), std::vector<std::string>{"A"});
  EXPECT_EQ(cell.outputs(), std::vector<std::string>{"X"});
  ASSERT_EQ(cell.states.size(), 2u);

  const State& high = cell.states[1];
  ASSERT_EQ(high.when, "A");
  auto off = cell.sources(high, Mode::primary_off, 1.62);
  EXPECT_DOUBLE_EQ(off.at("VPWR"), 0.0);
  EXPECT_DOUBLE_EQ(off.at("KAPWR"), 1.62);
  EXPECT_DOUBLE_EQ(off.at("VPB"), 1.62);
  EXPECT_DOUBLE_EQ(off.at("VGND"), 0.0);
  EXPECT_DOUBLE_EQ(off.at("VNB"), 0.0);
  EXPECT_DOUBLE_EQ(off.at("A"), 1.62);
  EXPECT_EQ(off.count("X"), 0u);

  auto powered = cell.sources(high, Mode::powered, 1.62);
  EXPECT_DOUBLE_EQ(powered.at("VPWR"), 1.62);
  EXPECT_DOUBLE_EQ(powered.at("KAPWR"), 1.62);
}

TEST(Describe, PortListMustMatchPins) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  std::vector<std::string> extra = inv_ports;
  extra.push_back("KAPWR");
  std::vector<std::string> missing(inv_ports.begin(), inv_ports.end() - 1);
  EXPECT_THROW(describe(sky130(), "sky130_fd_sc_hd__inv_1", extra), CellError);
  EXPECT_THROW(describe(sky130(), "sky130_fd_sc_hd__inv_1", missing), CellError);
  EXPECT_THROW(describe(sky130(), "sky130_fd_sc_hd__lpflow_clkbufkapwr_1", inv_ports), CellError);
}

TEST(Describe, RepeatedPortThrows) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  std::vector<std::string> repeated = {"A", "A", "VGND", "VNB", "VPB", "VPWR", "Y"};
  EXPECT_THROW(describe(sky130(), "sky130_fd_sc_hd__inv_1", repeated), CellError);
}

TEST(Expected, Inverter) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  Cell cell = describe(sky130(), "sky130_fd_sc_hd__inv_1", inv_ports);
  EXPECT_EQ(cell.modes(), std::vector<Mode>{Mode::powered});
  EXPECT_EQ(cell.backup_power(), "");
  ASSERT_EQ(cell.states.size(), 2u);
  const Pin* y = cell.pin("Y");
  ASSERT_NE(y, nullptr);
  EXPECT_EQ(cell.states[0].when, "!A");
  EXPECT_EQ(cell.expected(*y, cell.states[0]), std::optional<bool>(true));
  EXPECT_EQ(cell.states[1].when, "A");
  EXPECT_EQ(cell.expected(*y, cell.states[1]), std::optional<bool>(false));
}

namespace {

PgPin pg(const std::string& name, const std::string& type, const std::string& bias = "") {
  return {name, type, name, bias, ""};
}

std::vector<std::string> pins_of(const std::vector<LeakageGroup>& groups, const std::string& pin) {
  for (const auto& group : groups)
    if (group.pin == pin) return group.pins;
  return {"no group"};
}

}

TEST(LeakageGroups, NwellGoesToThePowerPinNamingIt) {
  auto groups = leakage_groups("single", {pg("VGND", "primary_ground", "VNB"), pg("VNB", "pwell"), pg("VPB", "nwell"),
                                          pg("VPWR", "primary_power", "VPB")});
  ASSERT_EQ(groups.size(), 1u);
  EXPECT_EQ(groups[0].pin, "VPWR");
  EXPECT_EQ(groups[0].pins, (std::vector<std::string>{"VPWR", "VPB"}));
}

TEST(LeakageGroups, BackupPowerTakesTheNwell) {
  auto groups = leakage_groups("always_on", {pg("KAPWR", "backup_power"), pg("VGND", "primary_ground", "VNB"),
                                             pg("VNB", "pwell"), pg("VPB", "nwell"), pg("VPWR", "primary_power", "VPB")});
  ASSERT_EQ(groups.size(), 2u);
  EXPECT_EQ(pins_of(groups, "KAPWR"), (std::vector<std::string>{"KAPWR", "VPB"}));
  EXPECT_EQ(pins_of(groups, "VPWR"), std::vector<std::string>{"VPWR"});
}

TEST(LeakageGroups, NwellThatNoPowerPinNamesThrows) {
  std::string message = error_of<CellError>([] {
    leakage_groups("orphan", {pg("VGND", "primary_ground"), pg("VPB", "nwell"), pg("VPWR", "primary_power")});
  });
  EXPECT_NE(message.find("orphan"), std::string::npos) << message;
  EXPECT_NE(message.find("VPB"), std::string::npos) << message;
}

TEST(LeakageGroups, NwellNamedByTwoPowerPinsThrows) {
  for (const auto& order : {std::vector<PgPin>{pg("LOWLVPWR", "primary_power", "VPB"), pg("VPB", "nwell"),
                                               pg("VPWR", "primary_power", "VPB")},
                            std::vector<PgPin>{pg("VPWR", "primary_power", "VPB"), pg("VPB", "nwell"),
                                               pg("LOWLVPWR", "primary_power", "VPB")}}) {
    std::string message = error_of<CellError>([&] { leakage_groups("shared", order); });
    EXPECT_NE(message.find("LOWLVPWR"), std::string::npos) << message;
    EXPECT_NE(message.find("VPWR"), std::string::npos) << message;
  }
}

TEST(LeakageGroups, UnhandledPowerTypeOrNoPowerPinThrows) {
  EXPECT_THROW(leakage_groups("internal", {pg("VGND", "primary_ground"), pg("VPWRIN", "internal_power"),
                                           pg("VPWR", "primary_power")}),
               CellError);
  EXPECT_THROW(leakage_groups("grounds", {pg("VGND", "primary_ground"), pg("VNB", "pwell")}), CellError);
  EXPECT_THROW(leakage_groups("two_backups", {pg("KAPWR", "backup_power"), pg("KAPWR2", "backup_power"),
                                              pg("VPWR", "primary_power")}),
               CellError);
}

TEST(LeakageGroups, KitCellsFoldTheirWells) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  Cell inverter = describe(sky130(), "sky130_fd_sc_hd__inv_1", inv_ports);
  ASSERT_EQ(inverter.groups.size(), 1u);
  EXPECT_EQ(inverter.groups[0].pins, (std::vector<std::string>{"VPWR", "VPB"}));
  Cell always_on = describe(sky130(), "sky130_fd_sc_hd__lpflow_clkbufkapwr_1", kapwr_ports);
  EXPECT_EQ(pins_of(always_on.groups, "KAPWR"), (std::vector<std::string>{"KAPWR", "VPB"}));
  EXPECT_EQ(pins_of(always_on.groups, "VPWR"), std::vector<std::string>{"VPWR"});
}

namespace {

const std::string sequential = cases + "/sequential";
const std::vector<std::string> scan_ports = {"CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"};
const std::vector<std::string> flop_ports = {"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"};

// the project's kit tree with the sequential test cells in its Liberty and LEF
const Kit& sequential_kit() {
  static const Kit kit = [] {
    // one tree a process, since ctest runs the tests that share it side by side
    std::string root = "build/tests/sequential_kit_" + std::to_string(getpid());
    fs::remove_all(root);
    fs::create_directories(root);
    fs::copy(cases + "/kit", root, fs::copy_options::recursive);
    std::string library = root + "/sky130A/libs.ref/sky130_fd_sc_hd";
    fs::copy_file(sequential + "/sky130_fd_sc_hd__tt_025C_1v80.lib", library + "/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
                  fs::copy_options::overwrite_existing);
    fs::copy_file(sequential + "/sky130_fd_sc_hd.lef", library + "/lef/sky130_fd_sc_hd.lef",
                  fs::copy_options::overwrite_existing);
    return kit_under(root, read_settings(settings_file));
  }();
  return kit;
}

Cell scan_flop() {
  Cell cell;
  cell.name = "scan";
  cell.ff = FlipFlop{"IQ", "IQ_N", "CLK", Function::parse("(D&!SCE) | (SCD&SCE)")};
  cell.stored_pin = "Q";
  cell.states = stored_states({"CLK", "D", "SCD", "SCE"}, *cell.ff, "Q");
  return cell;
}

const State& state_of(const Cell& cell, const std::string& when) {
  for (const auto& state : cell.states)
    if (state.when == when) return state;
  throw std::runtime_error("no state " + when);
}

std::string describe_error(const std::string& cell, const std::vector<std::string>& ports) {
  return error_of<CellError>([&] { describe(sequential_kit(), cell, ports); });
}

}

TEST(StoredStates, BitLastAndNamedByItsOutput) {
  FlipFlop ff{"IQ", "IQ_N", "CLK", Function::parse("D")};
  auto states = stored_states({"CLK", "D"}, ff, "Q");
  ASSERT_EQ(states.size(), 8u);
  EXPECT_EQ(states[0].when, "!CLK&!D&!Q");
  EXPECT_EQ(states[5].when, "CLK&!D&Q");
  EXPECT_EQ(states[5].inputs, (std::vector<std::pair<std::string, bool>>{{"CLK", true}, {"D", false}}));
  EXPECT_EQ(states[5].stored_bit(), std::optional<bool>(true));
  EXPECT_EQ(states[5].values(),
            (std::map<std::string, bool>{{"CLK", true}, {"D", false}, {"IQ", true}, {"IQ_N", false}}));
  EXPECT_EQ(states[4].stored_bit(), std::optional<bool>(false));
  EXPECT_EQ(input_states({"A"})[0].stored_bit(), std::nullopt);
}

TEST(Clocking, DataOnDOrOnScdWithSceHigh) {
  Cell cell = scan_flop();

  // nothing to change
  auto held = cell.clocking(state_of(cell, "CLK&D&!SCD&!SCE&Q"));
  EXPECT_EQ(held.clock, "CLK");
  EXPECT_EQ(held.load, (std::map<std::string, bool>{{"D", true}, {"SCD", false}, {"SCE", false}}));

  // D and SCE would each store the bit; D comes first
  auto on_d = cell.clocking(state_of(cell, "!CLK&!D&SCD&!SCE&Q"));
  EXPECT_EQ(on_d.load, (std::map<std::string, bool>{{"D", true}, {"SCD", true}, {"SCE", false}}));

  // with SCE high, SCD or SCE would each store it; SCD comes first
  auto on_scd = cell.clocking(state_of(cell, "!CLK&D&!SCD&SCE&Q"));
  EXPECT_EQ(on_scd.load, (std::map<std::string, bool>{{"D", true}, {"SCD", true}, {"SCE", true}}));

  // with SCE high and D the other level, SCD alone stores it
  auto only_scd = cell.clocking(state_of(cell, "CLK&D&SCD&SCE&!Q"));
  EXPECT_EQ(only_scd.load, (std::map<std::string, bool>{{"D", true}, {"SCD", false}, {"SCE", true}}));

  // every combination reaches its bit, and the clock is never a load level
  for (const auto& state : cell.states) {
    auto clocking = cell.clocking(state);
    auto values = state.values();
    for (const auto& [pin, level] : clocking.load) values[pin] = level;
    EXPECT_EQ(cell.ff->next_state.eval(values), *state.stored_bit()) << state.when;
    EXPECT_EQ(clocking.load.count("CLK"), 0u) << state.when;
  }
}

TEST(Clocking, TwoChangesWhereOneDoesNotStoreTheBit) {
  Cell cell;
  cell.name = "and_flop";
  cell.ff = FlipFlop{"IQ", "IQ_N", "CLK", Function::parse("A&B")};
  cell.states = stored_states({"A", "B", "CLK"}, *cell.ff, "Q");
  auto both = cell.clocking(state_of(cell, "!A&!B&CLK&Q"));
  EXPECT_EQ(both.load, (std::map<std::string, bool>{{"A", true}, {"B", true}}));
  auto none = cell.clocking(state_of(cell, "!A&!B&CLK&!Q"));
  EXPECT_EQ(none.load, (std::map<std::string, bool>{{"A", false}, {"B", false}}));
}

TEST(Clocking, BitThatNoDataStoresThrows) {
  Cell cell;
  cell.name = "stuck";
  cell.ff = FlipFlop{"IQ", "IQ_N", "CLK", Function::parse("D&!D")};
  cell.states = stored_states({"CLK", "D"}, *cell.ff, "Q");
  std::string message = error_of<CellError>([&] { cell.clocking(state_of(cell, "CLK&D&Q")); });
  EXPECT_NE(message.find("stuck"), std::string::npos) << message;
  EXPECT_NO_THROW(cell.clocking(state_of(cell, "CLK&D&!Q")));
  EXPECT_THROW(Cell{}.clocking(state_of(cell, "CLK&D&Q")), CellError);
  EXPECT_THROW(cell.clocking(input_states({"CLK", "D"})[0]), CellError);
}

TEST(Describe, ScanFlipFlop) {
  Cell cell = describe(sequential_kit(), "seq_scan", scan_ports);
  ASSERT_TRUE(cell.sequential());
  EXPECT_EQ(cell.ff->clocked_on, "CLK");
  EXPECT_EQ(cell.ff->state, "IQ");
  EXPECT_EQ(cell.ff->inverted, "IQ_N");
  EXPECT_EQ(cell.ff->next_state.text(), "(D&!SCE) | (SCD&SCE)");
  EXPECT_EQ(cell.stored_pin, "Q");
  EXPECT_TRUE(cell.pin("CLK")->clock);
  EXPECT_EQ(cell.pin("SCD")->nextstate_type, "scan_in");
  ASSERT_EQ(cell.states.size(), 32u);
  EXPECT_EQ(cell.states[0].when, "!CLK&!D&!SCD&!SCE&!Q");
  EXPECT_EQ(cell.states[31].when, "CLK&D&SCD&SCE&Q");

  const Pin* q = cell.pin("Q");
  EXPECT_EQ(cell.expected(*q, state_of(cell, "CLK&!D&!SCD&!SCE&Q")), std::optional<bool>(true));
  EXPECT_EQ(cell.expected(*q, state_of(cell, "!CLK&D&SCD&SCE&!Q")), std::optional<bool>(false));

  ASSERT_TRUE(cell.test_cell);
  EXPECT_EQ(cell.test_cell->ff.next_state.text(), "D");
  ASSERT_EQ(cell.test_cell->pins.size(), 5u);
  EXPECT_EQ(cell.test_cell->pins[2].name, "Q");
  EXPECT_EQ(cell.test_cell->pins[2].function, "IQ");
  EXPECT_EQ(cell.test_cell->pins[2].signal_type, "test_scan_out");
  EXPECT_EQ(cell.test_cell->pins[4].signal_type, "test_scan_enable");
}

TEST(Describe, SequentialGroupsThatAreNotHandledThrow) {
  std::vector<std::string> clear_ports = flop_ports;
  clear_ports.push_back("RESET_B");
  EXPECT_NE(describe_error("seq_clear", clear_ports).find("clear"), std::string::npos);
  EXPECT_NE(describe_error("seq_falling", flop_ports).find("rising edge"), std::string::npos);
  EXPECT_NE(describe_error("seq_latch", {"D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"}).find("ff group"),
            std::string::npos);
  EXPECT_NE(describe_error("seq_hidden", {"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q_N"}).find("no output shows"),
            std::string::npos);
  EXPECT_NE(describe_error("seq_feedback", flop_ports).find("next_state names Q"), std::string::npos);
  EXPECT_NE(describe_error("seq_clock_data", flop_ports).find("next_state names CLK"), std::string::npos);
  EXPECT_NE(describe_error("seq_undeclared", {"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "X"}).find("function names EN"),
            std::string::npos);
}

TEST(PgArcs, EachPowerPinWithItsWellsAgainstTheGround) {
  std::vector<PgPin> single = {{"VGND", "primary_ground", "VGND", "VNB", ""},
                               {"VNB", "pwell", "VNB", "", "device_layer"},
                               {"VPB", "nwell", "VPB", "", "device_layer"},
                               {"VPWR", "primary_power", "VPWR", "VPB", ""}};
  auto arcs = pg_arcs("single", single, leakage_groups("single", single));
  ASSERT_EQ(arcs.size(), 1u);
  EXPECT_EQ(arcs[0].power, "VPWR");
  EXPECT_EQ(arcs[0].ground, "VGND");
  EXPECT_EQ(arcs[0].moved, (std::vector<std::string>{"VPWR", "VPB"}));

  // the keep-alive rail moves the well, and the primary rail moves alone
  std::vector<PgPin> always_on = single;
  always_on.push_back({"KAPWR", "backup_power", "KAPWR", "", ""});
  arcs = pg_arcs("always_on", always_on, leakage_groups("always_on", always_on));
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[0].moved, std::vector<std::string>{"VPWR"});
  EXPECT_EQ(arcs[1].power, "KAPWR");
  EXPECT_EQ(arcs[1].moved, (std::vector<std::string>{"KAPWR", "VPB"}));

  std::vector<PgPin> no_ground(single.begin() + 1, single.end());
  EXPECT_NE(error_of<CellError>([&] { pg_arcs("no_ground", no_ground, leakage_groups("no_ground", no_ground)); })
                .find("no primary_ground"),
            std::string::npos);
  std::vector<PgPin> two_grounds = single;
  two_grounds.push_back({"VGND2", "primary_ground", "VGND", "VNB", ""});
  EXPECT_NE(error_of<CellError>([&] { pg_arcs("two", two_grounds, leakage_groups("two", two_grounds)); })
                .find("two primary_ground"),
            std::string::npos);
}

TEST(Describe, DecapCellHasOneStateAndOneArc) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  Cell cell = describe(sky130(), "sky130_fd_sc_hd__decap_8", {"VGND", "VNB", "VPB", "VPWR"});
  EXPECT_TRUE(cell.inputs().empty());
  ASSERT_EQ(cell.states.size(), 1u);
  EXPECT_EQ(cell.states[0].when, "");
  ASSERT_EQ(cell.arcs.size(), 1u);
  EXPECT_EQ(cell.arcs[0].moved, (std::vector<std::string>{"VPWR", "VPB"}));
}

TEST(InternalNodes, HandNetlist) {
  std::string netlist = sequential + "/latch_cell.spice";
  EXPECT_EQ(internal_nodes(netlist, "seq_cell"), (std::vector<std::string>{"net_a", "net_b", "net_c"}));
  std::string message = error_of<CellError>([&] { internal_nodes(netlist, "seq_unknown"); });
  EXPECT_NE(message.find("unknown kind"), std::string::npos) << message;
  EXPECT_NE(error_of<CellError>([&] { internal_nodes(netlist, "seq_bare"); }).find("without nodes"), std::string::npos);
  EXPECT_THROW(internal_nodes(netlist, "seq_absent"), CellError);
  EXPECT_THROW(internal_nodes(sequential + "/absent.spice", "seq_cell"), CellError);
}

TEST(Describe, KitFlipFlop) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  Cell cell = describe(sky130(), "sky130_fd_sc_hd__dfxtp_1", flop_ports);
  EXPECT_TRUE(cell.sequential());
  EXPECT_EQ(cell.states.size(), 8u);
  EXPECT_EQ(cell.states[2].when, "!CLK&D&!Q");
  EXPECT_EQ(cell.ff->next_state.text(), "D");
}
