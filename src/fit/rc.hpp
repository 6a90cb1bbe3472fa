#pragma once

#include "fit/pwl.hpp"

#include <complex>
#include <cstddef>
#include <vector>

namespace urrail::fit {

// shunt conductance in parallel with a series R and C
std::complex<double> rail_admittance(double conductance, double resistance, double capacitance, double frequency);

struct Pointwise {
  double resistance = 0;
  double capacitance = 0;
};

Pointwise pointwise(std::complex<double> admittance, double conductance, double frequency);

// the point nearest the geometric centre of the band in log distance
size_t band_centre(const std::vector<double>& frequencies);

double worst_relative_error(const std::vector<double>& frequencies,
                            const std::vector<std::complex<double>>& admittance, double conductance,
                            double resistance, double capacitance);

struct RailFit {
  double conductance = 0;
  double resistance = 0;
  double capacitance = 0;
  double worst_relative = 0;
  int iterations = 0;
};

struct RailFitLimits {
  int iterations = 100;
  double step = 1e-7;
};

RailFit fit_rail(const std::vector<double>& frequencies, const std::vector<std::complex<double>>& admittance,
                 double conductance, const RailFitLimits& limits = {});

std::vector<std::complex<double>> mean_admittance(const std::vector<std::vector<std::complex<double>>>& states);

}
