#pragma once

#include "cell/cell.hpp"
#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "measure/results.hpp"
#include "spice/cache.hpp"

#include <string>
#include <vector>

namespace urrail::measure {

std::vector<double> ladder_voltages(const cell::Settings& settings, const cell::Kit& kit);
std::vector<cell::Corner> compare_corners(const cell::Settings& settings, const cell::Kit& kit);

struct Decks {
  std::string leakage = "decks/leakage.sp";
  std::string pin_cap = "decks/pin_cap.sp";
  std::string clocked_state = "decks/clocked_state.sp";
  std::string rail_ac = "decks/rail_ac.sp";

  // a sequential cell takes the clocked deck on every bench
  const std::string& leakage_for(const cell::Cell& cell) const { return cell.sequential() ? clocked_state : leakage; }
  const std::string& pin_cap_for(const cell::Cell& cell) const { return cell.sequential() ? clocked_state : pin_cap; }
  const std::string& rail_for(const cell::Cell& cell) const { return cell.sequential() ? clocked_state : rail_ac; }
};

// leakage at the compared corners and on the ladder in every mode, pin capacitance at each ladder voltage, and the
// rail sweeps on the netlist with resistance at every knot
CellResult characterise(const cell::Cell& cell, const cell::Kit& kit, const cell::Settings& settings,
                        const std::string& netlist, const std::string& rc_netlist, const Decks& decks,
                        const spice::Cache* cache);

// the knots that a result's own points give, by the same halvings as characterisation: the leakage's and the
// rail's, joined
std::vector<double> knots_from(const cell::Cell& cell, const ModeResult& mode, const std::vector<double>& ladder,
                               int depth);

}
