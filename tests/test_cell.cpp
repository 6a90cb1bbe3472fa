#include "cell/cell.hpp"
#include "cell/kit.hpp"
#include "cell/settings.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <functional>
#include <optional>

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
  ASSERT_EQ(settings.cells.size(), 5u);
  EXPECT_EQ(settings.cells[2], "sky130_fd_sc_hd__inv_1");
  EXPECT_TRUE(settings.decap_cells.empty());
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
  // kit tree with a cut Liberty
  Kit kit = kit_under(cases + "/pdk", read_settings(settings_file));
  std::string message = error_of<KitError>([&] { kit.reference(); });
  EXPECT_NE(message.find("garbled"), std::string::npos) << message;
  EXPECT_NE(message.find(kit.liberty_path("tt_025C_1v80")), std::string::npos) << message;
  EXPECT_THROW(kit.cell_group("sky130_fd_sc_hd__inv_1"), KitError);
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
