#pragma once

#include "cell/cell.hpp"
#include "cell/function.hpp"

#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace urrail::test {

inline std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "no error";
}

// a cell as the kit describes it, with the extracted netlist's port order
inline cell::Cell logic_cell(const std::string& name, const std::vector<std::string>& inputs,
                             const std::string& output, const std::string& function,
                             const std::string& three_state = "") {
  cell::Cell described;
  described.name = name;
  for (const auto& [pg, type] : std::vector<std::pair<std::string, std::string>>{
           {"VGND", "primary_ground"}, {"VNB", "pwell"}, {"VPB", "nwell"}, {"VPWR", "primary_power"}}) {
    cell::PgPin pin;
    pin.name = pg;
    pin.type = type;
    pin.voltage_name = pg;
    described.pg_pins.push_back(pin);
  }
  for (const auto& input : inputs) {
    cell::Pin pin;
    pin.name = input;
    pin.direction = "input";
    pin.related_power_pin = "VPWR";
    pin.related_ground_pin = "VGND";
    described.pins.push_back(pin);
    described.ports.push_back(input);
  }
  cell::Pin pin;
  pin.name = output;
  pin.direction = "output";
  pin.function = cell::Function::parse(function);
  if (!three_state.empty()) pin.three_state = cell::Function::parse(three_state);
  pin.related_power_pin = "VPWR";
  pin.related_ground_pin = "VGND";
  described.pins.push_back(pin);
  for (const auto& pg : {"VGND", "VNB", "VPB", "VPWR"}) described.ports.push_back(pg);
  described.ports.push_back(output);
  return described;
}

// the kit's functions of the cells that the paths and power cases use
inline std::map<std::string, cell::Cell> chain_cells() {
  std::map<std::string, cell::Cell> cells;
  cells.emplace("sky130_fd_sc_hd__inv_1", logic_cell("sky130_fd_sc_hd__inv_1", {"A"}, "Y", "(!A)"));
  cells.emplace("sky130_fd_sc_hd__nand2_1", logic_cell("sky130_fd_sc_hd__nand2_1", {"A", "B"}, "Y", "(!A) | (!B)"));
  cells.emplace("sky130_fd_sc_hd__mux2i_2",
                logic_cell("sky130_fd_sc_hd__mux2i_2", {"A0", "A1", "S"}, "Y", "(!A0&!S) | (!A1&S)"));
  cells.emplace("sky130_fd_sc_hd__ebufn_4", logic_cell("sky130_fd_sc_hd__ebufn_4", {"A", "TE_B"}, "Z", "(A)", "(TE_B)"));
  cells.emplace("sky130_fd_sc_hd__buf_2", logic_cell("sky130_fd_sc_hd__buf_2", {"A"}, "X", "(A)"));
  return cells;
}

}
