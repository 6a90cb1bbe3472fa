#include "fit/rc.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>

namespace urrail::fit {

namespace {

const double two_pi = 2 * M_PI;
const int halvings = 30;

std::string number(double value) {
  std::ostringstream out;
  out.precision(6);
  out << value;
  return out.str();
}

void check_conductance(double conductance) {
  if (!(std::isfinite(conductance) && conductance >= 0))
    throw FitError("shunt conductance " + number(conductance) + " S is not a finite number of 0 or more");
}

void check_frequencies(const std::vector<double>& frequencies) {
  for (size_t i = 0; i < frequencies.size(); ++i) {
    if (!(std::isfinite(frequencies[i]) && frequencies[i] > 0))
      throw FitError("frequency " + number(frequencies[i]) + " Hz is not a finite positive number");
    if (i > 0 && !(frequencies[i] > frequencies[i - 1]))
      throw FitError("frequency " + number(frequencies[i]) + " Hz does not rise from " + number(frequencies[i - 1]) +
                     " Hz");
  }
}

void check_sweep(const std::vector<double>& frequencies, const std::vector<std::complex<double>>& admittance,
                 double conductance) {
  if (frequencies.size() != admittance.size())
    throw FitError("the sweep has " + std::to_string(frequencies.size()) + " frequencies and " +
                   std::to_string(admittance.size()) + " admittances");
  if (frequencies.size() < 3)
    throw FitError("a rail fit needs 3 points or more, not " + std::to_string(frequencies.size()));
  check_frequencies(frequencies);
  for (size_t i = 0; i < frequencies.size(); ++i) {
    if (!(std::isfinite(admittance[i].real()) && std::isfinite(admittance[i].imag())))
      throw FitError("admittance at " + number(frequencies[i]) + " Hz is not finite");
    if (admittance[i] == 0.0) throw FitError("admittance at " + number(frequencies[i]) + " Hz is zero");
  }
  check_conductance(conductance);
}

Pointwise series(std::complex<double> admittance, double conductance, double frequency) {
  std::complex<double> impedance = 1.0 / (admittance - conductance);
  return {impedance.real(), -1.0 / (two_pi * frequency * impedance.imag())};
}

double worst(const std::vector<double>& frequencies, const std::vector<std::complex<double>>& admittance,
             double conductance, double resistance, double capacitance) {
  double largest = 0;
  for (size_t i = 0; i < frequencies.size(); ++i) {
    std::complex<double> model = rail_admittance(conductance, resistance, capacitance, frequencies[i]);
    largest = std::max(largest, std::abs(model - admittance[i]) / std::abs(admittance[i]));
  }
  return largest;
}

struct Linearised {
  Eigen::VectorXd residuals;
  Eigen::MatrixXd jacobian;
};

// residuals and their slopes in log R and log C
Linearised linearise(const std::vector<double>& frequencies, const std::vector<std::complex<double>>& admittance,
                     double conductance, double resistance, double capacitance) {
  size_t count = frequencies.size();
  Linearised out{Eigen::VectorXd(2 * count), Eigen::MatrixXd(2 * count, 2)};
  for (size_t i = 0; i < count; ++i) {
    std::complex<double> branch(0, two_pi * frequencies[i] * capacitance);
    std::complex<double> pole = 1.0 + branch * resistance;
    double scale = std::abs(admittance[i]);
    std::complex<double> error = (conductance + branch / pole - admittance[i]) / scale;
    std::complex<double> by_resistance = -branch * (branch * resistance) / (pole * pole) / scale;
    std::complex<double> by_capacitance = branch / (pole * pole) / scale;
    out.residuals(2 * i) = error.real();
    out.residuals(2 * i + 1) = error.imag();
    out.jacobian(2 * i, 0) = by_resistance.real();
    out.jacobian(2 * i + 1, 0) = by_resistance.imag();
    out.jacobian(2 * i, 1) = by_capacitance.real();
    out.jacobian(2 * i + 1, 1) = by_capacitance.imag();
  }
  return out;
}

double sum_of_squares(const std::vector<double>& frequencies, const std::vector<std::complex<double>>& admittance,
                      double conductance, double resistance, double capacitance) {
  double sum = 0;
  for (size_t i = 0; i < frequencies.size(); ++i) {
    std::complex<double> model = rail_admittance(conductance, resistance, capacitance, frequencies[i]);
    sum += std::norm((model - admittance[i]) / std::abs(admittance[i]));
  }
  return sum;
}

}

std::complex<double> rail_admittance(double conductance, double resistance, double capacitance, double frequency) {
  std::complex<double> branch(0, two_pi * frequency * capacitance);
  return conductance + branch / (1.0 + branch * resistance);
}

Pointwise pointwise(std::complex<double> admittance, double conductance, double frequency) {
  if (!(std::isfinite(frequency) && frequency > 0))
    throw FitError("frequency " + number(frequency) + " Hz is not a finite positive number");
  check_conductance(conductance);
  Pointwise out = series(admittance, conductance, frequency);
  if (!(std::isfinite(out.resistance) && std::isfinite(out.capacitance) && out.capacitance > 0))
    throw FitError("admittance at " + number(frequency) + " Hz gives R " + number(out.resistance) + " ohm and C " +
                   number(out.capacitance) + " F, not a series RC");
  return out;
}

size_t band_centre(const std::vector<double>& frequencies) {
  if (frequencies.empty()) throw FitError("a band needs one frequency or more");
  check_frequencies(frequencies);
  double centre = 0.5 * (std::log(frequencies.front()) + std::log(frequencies.back()));
  size_t nearest = 0;
  for (size_t i = 1; i < frequencies.size(); ++i)
    if (std::fabs(std::log(frequencies[i]) - centre) < std::fabs(std::log(frequencies[nearest]) - centre)) nearest = i;
  return nearest;
}

double worst_relative_error(const std::vector<double>& frequencies,
                            const std::vector<std::complex<double>>& admittance, double conductance,
                            double resistance, double capacitance) {
  check_sweep(frequencies, admittance, conductance);
  if (!(std::isfinite(resistance) && resistance > 0 && std::isfinite(capacitance) && capacitance > 0))
    throw FitError("R " + number(resistance) + " ohm and C " + number(capacitance) + " F are not both positive");
  return worst(frequencies, admittance, conductance, resistance, capacitance);
}

RailFit fit_rail(const std::vector<double>& frequencies, const std::vector<std::complex<double>>& admittance,
                 double conductance, const RailFitLimits& limits) {
  check_sweep(frequencies, admittance, conductance);
  if (limits.iterations < 1) throw FitError("a rail fit needs 1 iteration or more");
  if (!(std::isfinite(limits.step) && limits.step > 0)) throw FitError("the step limit is not a positive number");

  // start at the band centre
  size_t centre = band_centre(frequencies);
  Pointwise start = series(admittance[centre], conductance, frequencies[centre]);
  if (!(std::isfinite(start.resistance) && start.resistance > 0 && std::isfinite(start.capacitance) &&
        start.capacitance > 0))
    throw FitError("start R0 " + number(start.resistance) + " ohm and C0 " + number(start.capacitance) + " F at " +
                   number(frequencies[centre]) + " Hz are not both positive, so the rail is not a series RC");

  Eigen::Vector2d parameters(std::log(start.resistance), std::log(start.capacitance));
  double resistance = start.resistance;
  double capacitance = start.capacitance;
  double sum = sum_of_squares(frequencies, admittance, conductance, resistance, capacitance);
  for (int iteration = 1; iteration <= limits.iterations; ++iteration) {
    Linearised system = linearise(frequencies, admittance, conductance, resistance, capacitance);
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> solver(system.jacobian);
    if (solver.rank() < 2)
      throw FitError("R " + number(resistance) + " ohm and C " + number(capacitance) +
                     " F no longer set the admittance apart");
    Eigen::Vector2d step = solver.solve(-system.residuals);
    if (!step.allFinite()) throw FitError("a Gauss-Newton step is not finite");
    double change = std::max(std::fabs(std::expm1(step(0))), std::fabs(std::expm1(step(1))));

    // A step already under the limit is taken whole, since at the noise floor it may not lower the sum.
    Eigen::Vector2d trial = parameters + step;
    double trial_sum = sum_of_squares(frequencies, admittance, conductance, std::exp(trial(0)), std::exp(trial(1)));
    int halved = 0;
    while (!(trial_sum <= sum) && change >= limits.step) {
      if (++halved > halvings)
        throw FitError("no step from R " + number(resistance) + " ohm and C " + number(capacitance) +
                       " F lowers the sum of squares");
      // near the optimum the sum stops falling within rounding, and a halved step under the limit ends the fit
      step *= 0.5;
      change = std::max(std::fabs(std::expm1(step(0))), std::fabs(std::expm1(step(1))));
      trial = parameters + step;
      trial_sum = sum_of_squares(frequencies, admittance, conductance, std::exp(trial(0)), std::exp(trial(1)));
    }

    parameters = trial;
    resistance = std::exp(parameters(0));
    capacitance = std::exp(parameters(1));
    if (!(std::isfinite(resistance) && resistance > 0 && std::isfinite(capacitance) && capacitance > 0 &&
          std::isfinite(trial_sum)))
      throw FitError("the fit diverged to R " + number(resistance) + " ohm and C " + number(capacitance) + " F");
    sum = trial_sum;

    if (change < limits.step) {
      RailFit fit;
      fit.conductance = conductance;
      fit.resistance = resistance;
      fit.capacitance = capacitance;
      fit.worst_relative = worst(frequencies, admittance, conductance, resistance, capacitance);
      fit.iterations = iteration;
      return fit;
    }
  }
  throw FitError("the rail fit took " + std::to_string(limits.iterations) + " iterations without a step under " +
                 number(limits.step) + ", at R " + number(resistance) + " ohm and C " + number(capacitance) + " F");
}

std::vector<std::complex<double>> mean_admittance(const std::vector<std::vector<std::complex<double>>>& states) {
  if (states.empty()) throw FitError("a mean admittance needs one state or more");
  size_t count = states.front().size();
  if (count == 0) throw FitError("a state has an empty sweep");
  std::vector<std::complex<double>> mean(count, 0.0);
  for (size_t state = 0; state < states.size(); ++state) {
    if (states[state].size() != count)
      throw FitError("state " + std::to_string(state) + " has " + std::to_string(states[state].size()) +
                     " points, not " + std::to_string(count));
    for (size_t i = 0; i < count; ++i) {
      if (!(std::isfinite(states[state][i].real()) && std::isfinite(states[state][i].imag())))
        throw FitError("state " + std::to_string(state) + " has an admittance that is not finite");
      mean[i] += states[state][i];
    }
  }
  for (auto& value : mean) value /= static_cast<double>(states.size());
  return mean;
}

}
