#include "liberty/liberty.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <utility>

using namespace urrail::liberty;

namespace {

// line numbers are left out, a printed tree has its own
bool same_tree(const Group& a, const Group& b) {
  if (a.type != b.type || a.names != b.names || a.attributes.size() != b.attributes.size() ||
      a.groups.size() != b.groups.size())
    return false;
  for (size_t i = 0; i < a.attributes.size(); ++i) {
    const Attribute& x = a.attributes[i];
    const Attribute& y = b.attributes[i];
    if (x.name != y.name || x.complex != y.complex || x.values.size() != y.values.size()) return false;
    for (size_t j = 0; j < x.values.size(); ++j)
      if (x.values[j].text != y.values[j].text || x.values[j].quoted != y.values[j].quoted) return false;
  }
  for (size_t i = 0; i < a.groups.size(); ++i)
    if (!same_tree(a.groups[i], b.groups[i])) return false;
  return true;
}

std::string error_of(const std::string& text) {
  try {
    read_text(text, "case.lib");
  } catch (const ParseError& error) {
    return error.what();
  }
  return "no error";
}

}

TEST(Liberty, RoundTrip) {
  Group library = read_file(URRAIL_TESTS "/fixtures/liberty/inv_1.lib");
  std::string printed = print(library, "cut from the tt corner\nfor the round trip");
  Group again = read_text(printed, "printed");
  EXPECT_TRUE(same_tree(library, again));
  EXPECT_EQ(print(again), print(library));
  EXPECT_EQ(printed.substr(0, 52), "/* cut from the tt corner\n * for the round trip\n */\n");
  EXPECT_EQ(printed.back(), '\n');
}

TEST(Liberty, CutDownKitFile) {
  Group library = read_file(URRAIL_TESTS "/fixtures/liberty/inv_1.lib");
  EXPECT_EQ(library.type, "library");
  EXPECT_EQ(library.line, 1);
  EXPECT_EQ(library.simple("default_wire_load_mode"), "top");
  EXPECT_EQ(library.children("wire_load").size(), 4u);

  const Attribute* technology = library.attribute("technology");
  ASSERT_NE(technology, nullptr);
  EXPECT_TRUE(technology->complex);
  EXPECT_EQ(technology->values.at(0).text, "cmos");

  const Group* waveform = library.child("normalized_driver_waveform", "driver_waveform_template");
  ASSERT_NE(waveform, nullptr);
  EXPECT_EQ(waveform->attribute("values")->values.size(), 8u);

  const Group* inv = library.child("cell", "sky130_fd_sc_hd__inv_1");
  ASSERT_NE(inv, nullptr);
  EXPECT_EQ(inv->line, 163);
}

TEST(Liberty, KitFile) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) GTEST_SKIP() << "PDK_ROOT is not set";
  Group library = read_file(std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");

  const Group* inv = library.child("cell", "sky130_fd_sc_hd__inv_1");
  ASSERT_NE(inv, nullptr);
  EXPECT_DOUBLE_EQ(std::stod(inv->simple("area").value()), 3.7536);
  EXPECT_EQ(inv->children("leakage_power").size(), 2u);
  const Group* y = inv->child("pin", "Y");
  ASSERT_NE(y, nullptr);
  EXPECT_EQ(y->simple("function"), "(!A)");

  int maps = 0;
  for (const auto& attribute : library.attributes)
    if (attribute.name == "voltage_map" && attribute.complex) ++maps;
  EXPECT_EQ(maps, 8);
  const Attribute* first = library.attribute("voltage_map");
  ASSERT_NE(first, nullptr);
  ASSERT_EQ(first->values.size(), 2u);
  EXPECT_EQ(first->values[0].text, "VSS");
  EXPECT_TRUE(first->values[0].quoted);
  EXPECT_EQ(first->values[1].text, "0.0000000000");
  EXPECT_FALSE(first->values[1].quoted);
}

TEST(Liberty, LooseSyntax) {
  Group library = read_text(
      "library (x) {\n"
      "  /* two\n     lines */ area : 1.0\n"
      "  offset : -0.5;\n"
      "  define(a, cell, float);\n"
      "  values (\"1, \\\n2\", 3) ;\n"
      "  cell (\"b\", c) { }\n"
      "  bus (d[3:0]) { }\n"
      "}\n",
      "loose.lib");
  EXPECT_EQ(library.simple("area"), "1.0");
  EXPECT_EQ(library.simple("offset"), "-0.5");
  EXPECT_EQ(library.attribute("define")->values.size(), 3u);
  EXPECT_EQ(library.attribute("values")->values[0].text, "1, 2");
  ASSERT_EQ(library.groups.size(), 2u);
  EXPECT_EQ(library.groups[0].names, (std::vector<std::string>{"b", "c"}));
  EXPECT_EQ(library.groups[0].line, 8);
  EXPECT_EQ(library.groups[1].names.at(0), "d[3:0]");
}

TEST(Liberty, SyntaxErrorsGiveLine) {
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"library (a) {\n  cell (b) {\n  }\n", "case.lib:4:"},
      {"library (a) {\n}\n}\n", "case.lib:3:"},
      {"library (a) {\n  x : \"abc ;\n}\n", "case.lib:2:"},
      {"library (a) {\n  /* open\n}\n", "case.lib:2:"},
      {"library (a) {\n  values (\"1\",\n", "case.lib:3:"},
      {"library (a) {\n  pin A {\n  }\n}\n", "case.lib:2:"},
      {"library (a) {\n  area 1 ;\n}\n", "case.lib:2:"},
      {"library (a) {\n  area : 1 2 ;\n}\n", "case.lib:2:"},
      {"library (a) {\n  cell (b) area : 1 ;\n}\n", "case.lib:2:"},
      {"library (a) {\n  area : ;\n}\n", "case.lib:2:"},
      {"area : 1 ;\n", "case.lib:1:"},
      {"library (a) {\n}\nlibrary (b) {\n}\n", "case.lib:3:"},
      {"", "case.lib:1:"},
      {"\n/* nothing */\n", "case.lib:3:"},
  };
  for (const auto& [text, where] : cases) {
    EXPECT_THROW(read_text(text, "case.lib"), ParseError) << text;
    EXPECT_NE(error_of(text).find(where), std::string::npos) << error_of(text);
  }
}

TEST(Liberty, MissingFile) {
  try {
    read_file("/nonexistent/missing.lib");
    FAIL() << "no error";
  } catch (const ParseError& error) {
    EXPECT_NE(std::string(error.what()).find("/nonexistent/missing.lib"), std::string::npos);
  }
}

TEST(Liberty, Edit) {
  Group cell;
  cell.type = "cell";
  cell.names = {"x"};
  cell.set("area", 3.7536);
  cell.set("area", 4.5);
  cell.set("cell_footprint", "inv", true);
  cell.add_complex("voltage_map", {{"VPWR", true}, {"1.8", false}});
  Group& leakage = cell.add_group("leakage_power");
  leakage.set("value", 1e-5);
  leakage.set("when", "!A", true);

  ASSERT_EQ(cell.attributes.size(), 3u);
  EXPECT_EQ(cell.simple("area"), "4.5");
  EXPECT_EQ(print(cell),
            "cell (\"x\") {\n"
            "    area : 4.5 ;\n"
            "    cell_footprint : \"inv\" ;\n"
            "    voltage_map (\"VPWR\", 1.8) ;\n"
            "    leakage_power () {\n"
            "        value : 1e-05 ;\n"
            "        when : \"!A\" ;\n"
            "    }\n"
            "}\n");
}

TEST(Liberty, FormatNumber) {
  EXPECT_EQ(format_number(1e-5), "1e-05");
  EXPECT_EQ(format_number(0.0023), "0.0023");
  EXPECT_EQ(format_number(3.7536), "3.7536");
  EXPECT_EQ(format_number(-0.5), "-0.5");
  EXPECT_EQ(format_number(1800000), "1800000");
  EXPECT_EQ(format_number(0.0), "0");
  EXPECT_EQ(format_number(1.0 / 3.0), "0.3333333333");
}

TEST(CapacitanceUnit, FactorAndUnit) {
  EXPECT_DOUBLE_EQ(capacitance_unit(read_text("library (x) {\n  capacitive_load_unit (1.0000000000, \"pf\") ;\n}\n", "pf")), 1e-12);
  EXPECT_DOUBLE_EQ(capacitance_unit(read_text("library (x) {\n  capacitive_load_unit (10, \"ff\") ;\n}\n", "ff")), 1e-14);
}

TEST(CapacitanceUnit, MissingOrGarbledThrows) {
  EXPECT_THROW(capacitance_unit(read_text("library (x) {\n}\n", "none")), ParseError);
  EXPECT_THROW(capacitance_unit(read_text("library (x) {\n  capacitive_load_unit : 1pf ;\n}\n", "simple")), ParseError);
  EXPECT_THROW(capacitance_unit(read_text("library (x) {\n  capacitive_load_unit (1, \"pw\") ;\n}\n", "pw")), ParseError);
  EXPECT_THROW(capacitance_unit(read_text("library (x) {\n  capacitive_load_unit (one, \"pf\") ;\n}\n", "one")), ParseError);
}
