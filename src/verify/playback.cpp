#include "verify/playback.hpp"

#include "fit/pwl.hpp"
#include "fit/rc.hpp"
#include "liberty/liberty.hpp"
#include "measure/leakage.hpp"
#include "spice/deck.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace urrail::verify {

namespace {

std::string number(double value) { return liberty::format_number(value); }

std::string volts_text(double volts) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.4g V", volts);
  return buffer;
}

double relative(double value, double reference) { return std::fabs(value - reference) / std::fabs(reference); }

struct Reference {
  std::string mode;
  cell::Mode measured_mode = cell::Mode::powered;
  std::string arc;
  double vdd = 0;
  measure::RailArc mean;
};

}

std::pair<double, double> worst_admittance_error(const std::vector<double>& frequencies,
                                                 const std::vector<std::complex<double>>& played,
                                                 const std::vector<std::complex<double>>& reference) {
  if (frequencies.empty() || played.size() != frequencies.size() || reference.size() != frequencies.size())
    throw std::runtime_error("the played-back sweep has " + std::to_string(played.size()) + " points and the reference " +
                             std::to_string(reference.size()) + " at " + std::to_string(frequencies.size()) +
                             " frequencies");
  double largest = -1, at = 0;
  for (size_t i = 0; i < frequencies.size(); ++i) {
    double error = std::abs(played[i] - reference[i]) / std::abs(reference[i]);
    // an error that is not a number is the worst of all
    if (std::isnan(error)) return {error, frequencies[i]};
    if (error > largest) {
      largest = error;
      at = frequencies[i];
    }
  }
  return {largest, at};
}

PlaybackCheck judge_playback(const std::string& mode, const std::string& arc, double vdd, double decap, double esr,
                             const std::vector<std::complex<double>>& played, const measure::RailArc& reference) {
  PlaybackCheck check;
  check.mode = mode;
  check.arc = arc;
  check.vdd = vdd;
  auto [error, frequency] = worst_admittance_error(reference.frequencies, played, reference.admittance);
  check.admittance_error = error;
  check.admittance_frequency = frequency;

  // the full netlist's pointwise values at the band's centre, a negative slope counted as none as in the fit
  size_t centre = fit::band_centre(reference.frequencies);
  fit::Pointwise direct = fit::pointwise(reference.admittance[centre], std::max(reference.conductance, 0.0),
                                         reference.frequencies[centre]);
  check.decap_table = decap;
  check.decap_direct = direct.capacitance;
  check.esr_table = esr;
  check.esr_direct = direct.resistance;
  double worst = std::max({error, relative(decap, direct.capacitance), relative(esr, direct.resistance)});
  check.ratio = std::isnan(worst) ? worst : worst / playback_bound;
  return check;
}

std::string playback_deck(const std::string& template_text, const std::string& source, const std::string& cell,
                          const std::string& mode, const std::string& arc, double temperature, double vdd,
                          double conductance, double resistance, double capacitance,
                          const measure::RailLimits& limits) {
  std::string analysis = "alter @v_rail[acmag]=1\nac dec " + std::to_string(limits.points_per_decade) + " " +
                         number(limits.start) + " " + number(limits.stop) + "\nprint i(v_rail)";
  return spice::render(template_text,
                       {{"cell", cell},
                        {"mode", mode},
                        {"arc", arc},
                        {"temperature", number(temperature)},
                        {"vdd", number(vdd)},
                        {"g_leak", number(conductance)},
                        {"esr", number(resistance)},
                        {"decap", number(capacitance)},
                        {"analysis", analysis}},
                       source);
}

const PlaybackCheck* worst(const std::vector<PlaybackCheck>& checks) { return worst_of(checks); }

void playback_checks(const cell::Cell& cell, const RailTable& rail, const BenchSetup& setup,
                     const std::string& playback_template, DirectResult& result) {
  measure::RailLimits limits;
  measure::Simulator simulator;
  measure::RailBench bench(cell, setup.netlist, setup.models, setup.section, setup.deck, nullptr, simulator);

  // every reference sweep first, since the played-back circuits load in place of the extraction
  std::vector<Reference> references;
  for (const auto& mode : rail.modes) {
    cell::Mode measured_mode = cell::mode_from_name(mode.mode);
    auto arcs = measure::live_arcs(cell, measured_mode);
    if (mode.knots.size() < 2) {
      result.playback_failures.push_back(mode.mode + ": the rail table has fewer than two knots");
      continue;
    }
    for (const auto& arc : arcs) {
      if (!mode.arc(arc.power)) {
        result.playback_failures.push_back(mode.mode + ": the rail table has no arc " + arc.power);
        continue;
      }
      for (double vdd : fit::unseen_points(mode.knots)) {
        std::string where = mode.mode + " " + arc.power + " " + volts_text(vdd);
        auto states = bench.states(arc, measured_mode, rail.temperature, vdd);
        try {
          references.push_back({mode.mode, measured_mode, arc.power, vdd, measure::combine(arc, states)});
        } catch (const std::exception& error) {
          result.playback_failures.push_back(where + ": " + error.what());
        }
      }
    }
  }
  result.simulated += bench.simulated();

  std::string template_text = spice::read_text_file(playback_template);
  for (const auto& reference : references) {
    std::string where = reference.mode + " " + reference.arc + " " + volts_text(reference.vdd);
    try {
      const RailMode* mode = rail.mode(reference.mode);
      double decap = table_rail(*mode, reference.arc, "decap", reference.vdd);
      double esr = table_rail(*mode, reference.arc, "esr", reference.vdd);
      double conductance = table_rail(*mode, reference.arc, "g_leak", reference.vdd);
      std::string deck = playback_deck(template_text, playback_template, cell.name, reference.mode, reference.arc,
                                       rail.temperature, reference.vdd, conductance, esr, decap, limits);
      spice::Session& ngspice = simulator.circuit(deck, deck);
      std::vector<std::complex<double>> played, frequency;
      for (const auto& line : measure::control_lines(deck)) {
        ngspice.command(line);
        if (line.rfind("ac ", 0) == 0) {
          // the current into the model is the negative of the source's branch current
          for (const auto& value : ngspice.complex_vector("v_rail#branch")) played.push_back(-value);
          frequency = ngspice.complex_vector("frequency");
        }
      }
      ngspice.command("destroy all");
      if (frequency.size() != reference.mean.frequencies.size())
        throw std::runtime_error("the playback swept " + std::to_string(frequency.size()) + " points");
      for (size_t i = 0; i < frequency.size(); ++i)
        if (std::fabs(frequency[i].real() - reference.mean.frequencies[i]) > 1e-6 * reference.mean.frequencies[i])
          throw std::runtime_error("the playback swept " + number(frequency[i].real()) + " Hz, the extraction " +
                                   number(reference.mean.frequencies[i]) + " Hz");
      result.playback.push_back(
          judge_playback(reference.mode, reference.arc, reference.vdd, decap, esr, played, reference.mean));
    } catch (const std::exception& error) {
      result.playback_failures.push_back(where + ": " + error.what());
    }
  }
}

}
