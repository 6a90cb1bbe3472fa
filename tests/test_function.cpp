#include "cell/function.hpp"

#include <gtest/gtest.h>

#include <functional>
#include <vector>

using urrail::cell::Function;
using urrail::cell::FunctionError;

namespace {

using Values = std::map<std::string, bool>;

void expect_table(const std::string& text, const std::function<bool(const Values&)>& reference) {
  Function function = Function::parse(text);
  std::set<std::string> variables = function.variables();
  std::vector<std::string> names(variables.begin(), variables.end());
  for (unsigned row = 0; row < (1u << names.size()); ++row) {
    Values values;
    for (size_t i = 0; i < names.size(); ++i) values[names[i]] = (row >> i) & 1;
    EXPECT_EQ(function.eval(values), reference(values)) << text << " row " << row;
  }
}

}

TEST(Function, KitExamples) {
  expect_table("(!A)", [](const Values& v) { return !v.at("A"); });
  expect_table("(!A0&!S) | (!A1&S)",
               [](const Values& v) { return v.at("S") ? !v.at("A1") : !v.at("A0"); });
  expect_table("(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)",
               [](const Values& v) { return v.at("A") ^ v.at("B") ^ v.at("CIN"); });
  expect_table("!((A1&A2) | B1)", [](const Values& v) { return !((v.at("A1") && v.at("A2")) || v.at("B1")); });
  expect_table("A'", [](const Values& v) { return !v.at("A"); });
  expect_table("A B", [](const Values& v) { return v.at("A") && v.at("B"); });
  expect_table("A*B+C", [](const Values& v) { return (v.at("A") && v.at("B")) || v.at("C"); });
  expect_table("A^B", [](const Values& v) { return v.at("A") != v.at("B"); });
  expect_table("(A_N) | (!TE_B)", [](const Values& v) { return v.at("A_N") || !v.at("TE_B"); });
  expect_table("0", [](const Values&) { return false; });
  expect_table("1", [](const Values&) { return true; });
}

TEST(Function, Precedence) {
  expect_table("A|B&C", [](const Values& v) { return v.at("A") || (v.at("B") && v.at("C")); });
  expect_table("!A&B", [](const Values& v) { return !v.at("A") && v.at("B"); });
  expect_table("A^B|C", [](const Values& v) { return (v.at("A") != v.at("B")) || v.at("C"); });
  expect_table("A'B", [](const Values& v) { return !v.at("A") && v.at("B"); });
  expect_table("!A'", [](const Values& v) { return v.at("A"); });
}

TEST(Function, Variables) {
  EXPECT_EQ(Function::parse("(A_N&TE_B) | CIN | 1").variables(), (std::set<std::string>{"A_N", "CIN", "TE_B"}));
  EXPECT_TRUE(Function::parse("0").variables().empty());
  EXPECT_EQ(Function::parse(" (!A) ").text(), " (!A) ");
}

TEST(Function, GarbledThrows) {
  for (const std::string text : {"", "  ", "(A&B", "A&B)", "A&", "|A", "A&&B", "A # B", "!", "()", "2A"}) {
    try {
      Function::parse(text);
      ADD_FAILURE() << "no error for \"" << text << "\"";
    } catch (const FunctionError& error) {
      std::string message = error.what();
      EXPECT_NE(message.find("\"" + text + "\""), std::string::npos) << message;
      EXPECT_NE(message.find("position"), std::string::npos) << message;
    }
  }
}

TEST(Function, MissingVariableThrows) {
  Function function = Function::parse("A&B");
  try {
    function.eval({{"A", false}});
    FAIL() << "no error";
  } catch (const FunctionError& error) {
    EXPECT_NE(std::string(error.what()).find("'B'"), std::string::npos) << error.what();
  }
}
