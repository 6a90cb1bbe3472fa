#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "liberty/liberty.hpp"
#include "measure/characterise.hpp"
#include "measure/results.hpp"
#include "spice/deck.hpp"
#include "write/library.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

namespace fs = std::filesystem;
using namespace urrail;

namespace {

struct Reading {
  std::map<std::string, double> leakage;
  std::string failure;
};

std::string power_type(const liberty::Group& cell, const std::string& pin) {
  const liberty::Group* group = cell.child("pg_pin", pin);
  return group ? group->simple("pg_type").value_or("") : "";
}

bool is_power(const std::string& type) { return type == "primary_power" || type == "backup_power"; }

// OpenSTA's leakage of one instance of the cell in every state of its leakage_power groups
Reading read_with_opensta(const std::string& folder, const std::string& liberty_path, const liberty::Group& cell,
                          const std::vector<std::string>& states) {
  Reading reading;
  fs::create_directories(folder);
  std::string name = cell.names.at(0);

  std::vector<std::string> ports;
  std::string declarations, connections;
  for (const liberty::Group* pin : cell.children("pin")) {
    std::string port = pin->names.at(0);
    ports.push_back(port);
    declarations += "  " + pin->simple("direction").value_or("input") + " " + port + ";\n";
    connections += std::string(connections.empty() ? "" : ", ") + "." + port + "(" + port + ")";
  }
  std::ofstream verilog(folder + "/top.v");
  verilog << "module top (";
  for (size_t i = 0; i < ports.size(); ++i) verilog << (i ? ", " : "") << ports[i];
  verilog << ");\n" << declarations << "  " << name << " dut (" << connections << ");\nendmodule\n";
  verilog.close();

  std::ofstream script(folder + "/run.tcl");
  script << "set liberty {" << fs::absolute(liberty_path).string() << "}\n";
  script << "set verilog top.v\n";
  script << "set states {\n";
  for (const auto& when : states) {
    script << "  {{" << when << "} {";
    std::istringstream terms(when);
    for (std::string term; std::getline(terms, term, '&');)
      script << " " << (term[0] == '!' ? term.substr(1) + " 0" : term + " 1");
    script << " }}\n";
  }
  script << "}\n";
  script << "source {" << fs::absolute(URRAIL_TESTS "/sta/leakage.tcl").string() << "}\n";
  script.close();

  std::string command = "cd '" + folder + "' && sta -no_init -exit run.tcl > sta.log 2>&1";
  if (std::system(command.c_str()) != 0) {
    reading.failure = "sta failed, see " + folder + "/sta.log";
    return reading;
  }
  std::ifstream log(folder + "/sta.log");
  for (std::string line; std::getline(log, line);) {
    if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
      reading.failure = folder + "/sta.log: " + line;
    std::istringstream words(line);
    std::string keyword, when, value;
    if (words >> keyword >> when >> value && keyword == "leakage")
      reading.leakage[when] = liberty::number(value, folder + "/sta.log");
  }
  if (reading.leakage.size() != states.size() && reading.failure.empty())
    reading.failure = folder + "/sta.log reads " + std::to_string(reading.leakage.size()) + " of " +
                      std::to_string(states.size()) + " states";
  return reading;
}

}

TEST(OpenSta, ReportPowerEqualsTheWrittenGroups) {
  cell::Settings settings = cell::read_settings("urrail.toml");
  cell::Kit kit(settings);
  std::string folder = settings.build + "/tests/readers";
  fs::remove_all(folder);
  fs::create_directories(folder);
  std::ofstream record(folder + "/opensta_leakage.txt");
  record << "# corner cell file state opensta_W groups_W primary_power_groups_W\n";

  int compared = 0;
  for (double vdd : measure::ladder_voltages(settings, kit)) {
    std::string corner = cell::corner_name(settings.process, settings.temperature, vdd);
    std::string released_path = settings.build + "/lib/" + settings.library + "__" + corner + ".lib";
    std::string candidate_path = settings.build + "/candidate/" + settings.library + "__" + corner + ".lib";
    ASSERT_TRUE(fs::exists(released_path)) << released_path << ": run the flow first";
    liberty::Group released = liberty::read_file(released_path);
    liberty::Group candidate = liberty::read_file(candidate_path);

    for (const auto& name : settings.cells) {
      bool is_released = released.child("cell", name) != nullptr;
      const liberty::Group& library = is_released ? released : candidate;
      const std::string& path = is_released ? released_path : candidate_path;
      const liberty::Group* cell = library.child("cell", name);
      ASSERT_NE(cell, nullptr) << path << " has no cell " << name;
      double scale = liberty::unit_scale(library.simple("leakage_power_unit").value_or(""), 'W');

      std::vector<std::string> states;
      std::map<std::string, double> written, primary;
      for (const liberty::Group* group : cell->children("leakage_power")) {
        std::string when = group->simple("when").value_or("");
        std::string pin = group->simple("related_pg_pin").value_or("");
        ASSERT_TRUE(is_power(power_type(*cell, pin))) << name << ": a group on " << pin;
        if (!written.count(when)) states.push_back(when);
        double watts = liberty::number(group->simple("value").value_or(""), name) * scale;
        written[when] += watts;
        if (power_type(*cell, pin) == "primary_power") primary[when] += watts;
      }
      int power_pins = 0;
      for (const liberty::Group* pg : cell->children("pg_pin"))
        power_pins += is_power(pg->simple("pg_type").value_or(""));

      Reading reading = read_with_opensta(folder + "/" + corner + "/" + name, path, *cell, states);
      ASSERT_EQ(reading.failure, "") << name << " at " << corner;
      for (const auto& when : states) {
        double read = reading.leakage.at(when);
        record << corner << " " << name << " " << (is_released ? "released" : "candidate") << " " << when << " "
               << read << " " << written[when] << " " << primary[when] << "\n";
        // a cell with a backup rail shows only its primary_power groups, which OpenSTA alone counts
        double expected = power_pins == 1 ? written[when] : primary[when];
        EXPECT_NEAR(read, expected, 1e-3 * std::fabs(expected))
            << name << " " << when << " at " << corner << ": OpenSTA " << read << " W, groups " << written[when]
            << " W, primary_power groups " << primary[when] << " W";
        ++compared;
      }
    }
  }
  EXPECT_GT(compared, 0);
}

TEST(OpenSta, StoredBitReachesTheWhenStrings) {
  cell::Settings settings = cell::read_settings("urrail.toml");
  cell::Kit kit(settings);
  std::string folder = settings.build + "/tests/readers_stored";
  fs::remove_all(folder);
  fs::create_directories(folder);

  // the kit's flip-flops with a current of their own in every state, so that a state read for another shows
  std::vector<cell::Cell> cells = {
      cell::describe(kit, "sky130_fd_sc_hd__dfxtp_1", {"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"}),
      cell::describe(kit, "sky130_fd_sc_hd__sdfxtp_1", {"CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"})};
  std::vector<measure::PointResult> points(cells.size());
  std::vector<write::CellPoint> entries;
  for (size_t c = 0; c < cells.size(); ++c) {
    measure::PointResult& point = points[c];
    point.role = "ladder";
    point.temperature = 85;
    point.vdd = 1.8;
    for (const auto& pg : cells[c].pg_pins) point.supplies[pg.name] = cells[c].pg_voltage(pg.name, cell::Mode::powered, 1.8);
    for (size_t i = 0; i < cells[c].states.size(); ++i) {
      measure::StateResult state;
      state.when = cells[c].states[i].when;
      state.ok = true;
      state.current = {{"VPWR", (3.0 + i) * 1e-12}, {"VPB", 0.5e-12}, {"VGND", -(3.5 + i) * 1e-12}, {"VNB", 0.0}};
      point.states.push_back(state);
    }
    for (const auto& input : cells[c].inputs()) point.capacitance.push_back({input, "", 0.0, true, "", 1.5e-15});
    entries.push_back({&cells[c], &point});
  }
  cell::Corner corner{"tt_085C_1v80", 85, 1.8};
  std::string path = folder + "/stored.lib";
  std::ofstream(path) << write::library_text(write::library_group(kit, "stored", corner, entries), corner, "test", "test");

  liberty::Group library = liberty::read_file(path);
  for (const auto& described : cells) {
    const liberty::Group* cell = library.child("cell", described.name);
    ASSERT_NE(cell, nullptr);
    std::vector<std::string> states;
    std::map<std::string, double> written;
    for (const liberty::Group* group : cell->children("leakage_power")) {
      std::string when = group->simple("when").value_or("");
      states.push_back(when);
      written[when] = liberty::number(group->simple("value").value_or(""), when) *
                      liberty::unit_scale(library.simple("leakage_power_unit").value_or(""), 'W');
    }
    Reading reading = read_with_opensta(folder + "/" + described.name, path, *cell, states);
    ASSERT_EQ(reading.failure, "") << described.name;
    for (const auto& when : states)
      EXPECT_NEAR(reading.leakage.at(when), written[when], 1e-3 * written[when]) << described.name << " " << when;
  }
}

// logic.v mapped onto each released library by urrail map: a cell without timing would leave its outputs with none
TEST(OpenSta, MappedDesignHasAnArrivalAtEveryOutput) {
  cell::Settings settings = cell::read_settings("urrail.toml");
  cell::Kit kit(settings);
  std::string folder = settings.build + "/tests/readers_arrivals";
  fs::remove_all(folder);
  fs::create_directories(folder);

  // y[1:0], parity, equal, equal_copy and select_copy
  const int outputs = 6;
  for (double vdd : measure::ladder_voltages(settings, kit)) {
    std::string corner = cell::corner_name(settings.process, settings.temperature, vdd);
    std::string library = fs::absolute(settings.build + "/lib/" + settings.library + "__" + corner + ".lib").string();
    std::string netlist = fs::absolute(settings.build + "/runs/map/logic/" + corner + "/mapped.v").string();
    ASSERT_TRUE(fs::exists(netlist)) << netlist << ": run urrail map first";
    std::string log = folder + "/" + corner + ".log";
    std::string command = "URRAIL_LIBERTY='" + library + "' URRAIL_NETLIST='" + netlist +
                          "' URRAIL_TOP=logic_mapped sta -no_init -exit " +
                          fs::absolute(URRAIL_TESTS "/sta/arrivals.tcl").string() + " > '" + log + "' 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0) << "sta failed, see " << log;

    int count = -1, arrivals = 0, through_cells = 0;
    std::ifstream in(log);
    for (std::string line; std::getline(in, line);) {
      EXPECT_EQ(line.find("Warning"), std::string::npos) << log << ": " << line;
      EXPECT_EQ(line.find("Error"), std::string::npos) << log << ": " << line;
      std::istringstream words(line);
      std::string keyword, port, value;
      int points = 0;
      words >> keyword;
      if (keyword == "outputs") words >> count;
      if (keyword != "arrival") continue;
      ASSERT_TRUE(words >> port >> value) << log << ": " << line;
      EXPECT_NE(value, "none") << port << " at " << corner << " has no arrival";
      if (value == "none") continue;
      ASSERT_TRUE(words >> points) << log << ": " << line;
      double arrival = liberty::number(value, log);
      EXPECT_GE(arrival, 0) << port << " at " << corner;
      ++arrivals;
      // a port fed straight from an input has two points, and every other output passes a timed cell
      if (points > 2) {
        EXPECT_GT(arrival, 0) << port << " at " << corner;
        ++through_cells;
      }
    }
    EXPECT_EQ(count, outputs) << log;
    EXPECT_EQ(arrivals, outputs) << log;
    EXPECT_GE(through_cells, outputs - 1) << log;
  }
}

namespace {

struct Measured {
  double delay = 0;
  double transition = 0;
  double written_delay = 0;
  double written_transition = 0;
  // the related pin's charge over its edge, and its written rise_capacitance or fall_capacitance times the swing
  double input_charge = 0;
  double written_charge = 0;
  std::string failure;
};

const liberty::Group* timing_group(const liberty::Group& cell, const std::string& output, const std::string& related,
                                   const std::string& type) {
  const liberty::Group* pin = cell.child("pin", output);
  if (!pin) return nullptr;
  for (const liberty::Group* timing : pin->children("timing"))
    if (timing->simple("related_pin").value_or("") == related && timing->simple("timing_type").value_or("") == type)
      return timing;
  return nullptr;
}

std::vector<double> table_numbers(const liberty::Attribute& attribute, size_t row) {
  std::vector<double> out;
  std::istringstream items(attribute.values.at(row).text);
  for (std::string item; std::getline(items, item, ',');) out.push_back(liberty::number(item, attribute.name));
  return out;
}

// tests/cases/arcs/second.sp, a deck of its own with ngspice's measure and a fixed step of a two-hundredth of the
// smaller transition, at the grid point (3, 3) of one arc's candidate tables at tt_085C_1v80, which a released cell
// carries unchanged
Measured second_simulation(const std::string& folder, const std::string& cell_name, const std::string& output,
                           const std::string& related, const std::string& type, bool output_rise,
                           const std::map<std::string, bool>& side, bool enable) {
  Measured measured;
  const double vdd = 1.8, temperature = 85;
  cell::Settings settings = cell::read_settings("urrail.toml");
  cell::Kit kit(settings);
  std::string library_path = "build/candidate/sky130_fd_sc_hd__tt_085C_1v80.lib";
  liberty::Group library = liberty::read_file(library_path);
  const liberty::Group* cell = library.child("cell", cell_name);
  const liberty::Group* timing = cell ? timing_group(*cell, output, related, type) : nullptr;
  if (!timing) {
    measured.failure = library_path + " has no " + type + " arc " + output + "<" + related + " of " + cell_name;
    return measured;
  }
  auto table = [&](const std::string& name) -> const liberty::Group* {
    auto found = timing->children(name);
    return found.empty() ? nullptr : found.front();
  };
  const liberty::Group* delays = table(output_rise ? "cell_rise" : "cell_fall");
  const liberty::Group* transitions = table(output_rise ? "rise_transition" : "fall_transition");
  if (!delays || !transitions) {
    measured.failure = "the arc has no delay or transition table of that edge";
    return measured;
  }
  double transition = table_numbers(*delays->attribute("index_1"), 0).at(3) * 1e-9;
  double load = table_numbers(*delays->attribute("index_2"), 0).at(3) * 1e-12;
  measured.written_delay = table_numbers(*delays->attribute("values"), 3).at(3) * 1e-9;
  measured.written_transition = table_numbers(*transitions->attribute("values"), 3).at(3) * 1e-9;

  // a straight ramp through 20% and 80% in the transition, starting at 100 ps
  bool input_rise = enable ? false : (type == "combinational" && timing->simple("timing_sense") == "negative_unate"
                                          ? !output_rise
                                          : output_rise);
  double ramp = transition / 0.6, start = enable ? 2e-9 : 100e-12;
  const liberty::Group* related_pin = cell->child("pin", related);
  auto written_capacitance = related_pin ? related_pin->simple(input_rise ? "rise_capacitance" : "fall_capacitance")
                                         : std::nullopt;
  if (!written_capacitance) {
    measured.failure = library_path + " gives " + related + " of " + cell_name + " no edge capacitance";
    return measured;
  }
  measured.written_charge = (input_rise ? 1 : -1) * liberty::number(*written_capacitance, "capacitance") * 1e-12 * vdd;
  std::string netlist = fs::absolute("build/netlists/" + cell_name + ".spice").string();
  std::string ports;
  for (const auto& port : cell::subckt_ports(netlist, cell_name)) ports += (ports.empty() ? "" : " ") + port;
  std::ostringstream sources;
  for (const char* pg : {"VPWR", "VPB"}) sources << "V_" << pg << " " << pg << " 0 " << vdd << "\n";
  for (const char* pg : {"VGND", "VNB"}) sources << "V_" << pg << " " << pg << " 0 0\n";
  // before an enable edge the side input comes from its other level and the output is pulled to the rail that it
  // leaves, as the bench does
  for (const auto& [pin, level] : side) {
    double to = level ? vdd : 0.0, from = enable ? vdd - to : to;
    sources << "V_" << pin << " " << pin << " 0 pwl(0 " << from << " 2e-10 " << from << " 2.2e-10 " << to << ")\n";
  }
  if (enable)
    sources << "V_PULL pull_rail 0 " << (output_rise ? 0.0 : vdd) << "\nV_PULL_GATE pull_gate 0 pwl(0 0 4e-10 0 "
            << "4.2e-10 0.01 1.4e-9 0.01 1.42e-9 0)\nB_PULL " << output << " pull_rail i=v(pull_gate)*(v(" << output
            << ")-v(pull_rail))\n";
  sources << "V_" << related << " " << related << " 0 pwl(0 " << (input_rise ? 0.0 : vdd) << " " << start << " "
          << (input_rise ? 0.0 : vdd) << " " << start + ramp << " " << (input_rise ? vdd : 0.0) << ")";
  double step = std::min(transition, measured.written_transition) / 200;
  double stop = start + ramp + 3 * std::fabs(measured.written_delay) + 8 * measured.written_transition;
  std::string edge_of_output = output_rise ? "rise" : "fall";
  auto text = [](double value) { return liberty::format_number(value); };
  std::string deck = spice::render(spice::read_text_file(URRAIL_TESTS "/cases/arcs/second.sp"),
                                   {{"cell", cell_name},
                                    {"arc", output + "<" + related + " " + type},
                                    {"vdd", text(vdd)},
                                    {"transition", text(transition)},
                                    {"load", text(load)},
                                    {"models", kit.models()},
                                    {"netlist", netlist},
                                    {"temperature", text(temperature)},
                                    {"ports", ports},
                                    {"sources", sources.str()},
                                    {"output", output},

                                    {"step", text(step)},
                                    {"stop", text(stop)},
                                    {"input", related},
                                    {"input_level", text(0.5 * vdd)},
                                    {"input_edge", input_rise ? "rise" : "fall"},
                                    {"output_level", text(0.5 * vdd)},
                                    {"output_edge", edge_of_output},
                                    {"lower_level", text(0.2 * vdd)},
                                    {"upper_level", text(0.8 * vdd)}},
                                   "second.sp");
  fs::create_directories(folder);
  std::ofstream(folder + "/second.sp") << deck;
  std::string command = "cd '" + folder + "' && ngspice -b second.sp > ngspice.log 2>&1";
  if (std::system(command.c_str()) != 0) {
    measured.failure = "ngspice failed, see " + folder + "/ngspice.log";
    return measured;
  }
  std::ifstream log(folder + "/ngspice.log");
  bool delay_read = false, transition_read = false, charge_read = false;
  for (std::string line; std::getline(log, line);) {
    std::istringstream words(line);
    std::string name, equals, value;
    if (!(words >> name >> equals >> value) || equals != "=") continue;
    if (name == "delay") measured.delay = liberty::number(value, "delay"), delay_read = true;
    if (name == "transition") measured.transition = liberty::number(value, "transition"), transition_read = true;
    if (name == "input_charge") measured.input_charge = liberty::number(value, "input_charge"), charge_read = true;
  }
  if (!delay_read || !transition_read || !charge_read)
    measured.failure = folder + "/ngspice.log gives no delay, transition and input charge";
  return measured;
}

}

TEST(SecondSimulation, InverterFallAtOneGridPointWithinOnePercent) {
  Measured measured = second_simulation("build/tests/second_inv_1", "sky130_fd_sc_hd__inv_1", "Y", "A",
                                        "combinational", false, {}, false);
  ASSERT_EQ(measured.failure, "");
  EXPECT_NEAR(measured.written_delay, measured.delay, 0.01 * measured.delay);
  EXPECT_NEAR(measured.written_transition, measured.transition, 0.01 * measured.transition);
  EXPECT_NEAR(measured.written_charge, measured.input_charge, 0.01 * std::fabs(measured.input_charge));
}

TEST(SecondSimulation, EnableRiseOfTheThreeStateBufferAtOneGridPointWithinOnePercent) {
  Measured measured = second_simulation("build/tests/second_ebufn_4", "sky130_fd_sc_hd__ebufn_4", "Z", "TE_B",
                                        "three_state_enable", true, {{"A", true}}, true);
  ASSERT_EQ(measured.failure, "");
  EXPECT_NEAR(measured.written_delay, measured.delay, 0.01 * measured.delay);
  EXPECT_NEAR(measured.written_transition, measured.transition, 0.01 * measured.transition);
}
