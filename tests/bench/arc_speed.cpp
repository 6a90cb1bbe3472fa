#include "cell/cell.hpp"
#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "measure/arcs.hpp"
#include "spice/cache.hpp"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>

namespace fs = std::filesystem;
using namespace urrail;

// the same transients of one cell at 85 C and 1.80 V, either in one libngspice session that loads the models once,
// or as one ngspice process a transient: each edge of each arc at the first COUNT points of a 7 x 7 grid from 10 ps
// and 0.5 fF to default_max_transition and 50 fF, each at its first pass's deck
int main(int argc, char** argv) {
  if (argc != 4 || (std::string(argv[2]) != "session" && std::string(argv[2]) != "processes")) {
    std::cerr << "usage: arc_speed CELL session|processes COUNT\n";
    return 2;
  }
  std::string name = argv[1], mode = argv[2];
  int count = std::atoi(argv[3]);
  cell::Settings settings = cell::read_settings("urrail.toml");
  cell::Kit kit(settings);
  std::string netlist = settings.build + "/netlists/" + name + ".spice";
  cell::Cell described = cell::describe(kit, name, cell::subckt_ports(netlist, name));
  measure::Thresholds thresholds = measure::thresholds(kit.reference());
  measure::ArcLimits limits;
  auto transitions = measure::geometric(limits.first_transition, thresholds.max_transition, 7);
  auto loads = measure::geometric(limits.first_load, 50e-15, 7);
  measure::Simulator simulator;
  measure::ArcBench bench(described, netlist, kit.models(), settings.process, "decks/arc_tran.sp", thresholds,
                          nullptr, simulator);

  std::string folder = settings.build + "/runs/arc_speed/" + name;
  fs::create_directories(folder);
  int transients = 0, point = 0;
  for (double transition : transitions)
    for (double load : loads) {
      if (point++ >= count) break;
      for (const auto& arc : described.timing) {
        if (!arc.combinational()) continue;
        for (const auto& edge : cell::arc_edges(described, arc)) {
          if (mode == "session") {
            bench.run(arc, edge, 85, 1.8, transition, load);
            continue;
          }
          double ramp_end = limits.start + bench.ramp(transition, edge.input_rise);
          std::string deck = folder + "/deck.sp";
          std::ofstream(deck) << bench.deck(arc, edge, 85, 1.8, transition, load, ramp_end + limits.first_stop,
                                            ramp_end, ramp_end + limits.first_stop);
          std::string command = "ngspice -b " + deck + " > " + folder + "/ngspice.log 2>&1";
          if (std::system(command.c_str()) != 0) {
            std::cerr << "ngspice failed on " << deck << "\n";
            return 1;
          }
          ++transients;
        }
      }
    }
  if (mode == "session") transients = bench.simulated();
  std::cout << name << " " << mode << ": " << transients << " transients\n";
  return 0;
}
