#pragma once

#include <functional>
#include <stdexcept>
#include <vector>

namespace urrail::fit {

struct FitError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// the larger of a share of the reference and a floor
struct Bound {
  double relative = 0;
  double floor = 0;
  double operator()(double reference) const;
};

// leakage per state and pg_pin: 5% or 1 pA
inline const Bound leakage_bound{0.05, 1e-12};

// decap and ESR of each pg arc: 5%, the playback's bound
inline const Bound rail_bound{0.05, 0};

struct Segment {
  double start = 0;
  double end = 0;
  double slope = 0;
  // the value at the start voltage
  double at_start = 0;
};

double interpolate(const std::vector<double>& knots, const std::vector<double>& values, double at);
std::vector<Segment> segments(const std::vector<double>& knots, const std::vector<double>& values);

using Sampler = std::function<std::vector<double>(double)>;

// midpoints whose chord misses any curve by more than half the bound become knots, to the given depth
std::vector<double> refine_knots(const std::vector<double>& ladder, int depth, const Sampler& sample,
                                 const Bound& bound);

// one third and two thirds into every interval, which the halving never reaches
std::vector<double> unseen_points(const std::vector<double>& knots);

}
