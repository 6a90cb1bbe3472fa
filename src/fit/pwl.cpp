#include "fit/pwl.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace urrail::fit {

double Bound::operator()(double reference) const { return std::max(relative * std::fabs(reference), floor); }

namespace {

void check_table(const std::vector<double>& knots, const std::vector<double>& values) {
  if (knots.size() < 2) throw FitError("a piecewise-linear table needs two knots or more");
  if (knots.size() != values.size()) throw FitError("knots and values differ in count");
  for (size_t i = 1; i < knots.size(); ++i)
    if (!(knots[i] > knots[i - 1])) throw FitError("knots must rise");
}

}

double interpolate(const std::vector<double>& knots, const std::vector<double>& values, double at) {
  check_table(knots, values);
  if (!(at >= knots.front() && at <= knots.back()))
    throw FitError("voltage " + std::to_string(at) + " lies outside the knots");
  size_t upper = std::upper_bound(knots.begin(), knots.end(), at) - knots.begin();
  if (upper == knots.size()) upper = knots.size() - 1;
  size_t lower = upper - 1;
  double share = (at - knots[lower]) / (knots[upper] - knots[lower]);
  return values[lower] + share * (values[upper] - values[lower]);
}

std::vector<Segment> segments(const std::vector<double>& knots, const std::vector<double>& values) {
  check_table(knots, values);
  std::vector<Segment> out;
  for (size_t i = 1; i < knots.size(); ++i) {
    Segment segment;
    segment.start = knots[i - 1];
    segment.end = knots[i];
    segment.slope = (values[i] - values[i - 1]) / (knots[i] - knots[i - 1]);
    segment.at_start = values[i - 1];
    out.push_back(segment);
  }
  return out;
}

namespace {

void refine(double low, double high, const std::vector<double>& low_values, const std::vector<double>& high_values,
            int depth, const Sampler& sample, const Bound& bound, std::vector<double>& knots) {
  if (depth <= 0) return;
  double middle = 0.5 * (low + high);
  std::vector<double> middle_values = sample(middle);
  if (middle_values.size() != low_values.size()) throw FitError("a sample changed its curve count");
  bool misses = false;
  for (size_t curve = 0; curve < middle_values.size(); ++curve) {
    if (!std::isfinite(middle_values[curve])) throw FitError("a sample is not a finite number");
    double chord = 0.5 * (low_values[curve] + high_values[curve]);
    if (std::fabs(chord - middle_values[curve]) > 0.5 * bound(middle_values[curve])) misses = true;
  }
  if (!misses) return;
  knots.push_back(middle);
  refine(low, middle, low_values, middle_values, depth - 1, sample, bound, knots);
  refine(middle, high, middle_values, high_values, depth - 1, sample, bound, knots);
}

}

std::vector<double> refine_knots(const std::vector<double>& ladder, int depth, const Sampler& sample,
                                 const Bound& bound) {
  if (ladder.size() < 2) throw FitError("a ladder needs two points or more");
  std::vector<std::vector<double>> values;
  for (double point : ladder) {
    values.push_back(sample(point));
    for (double value : values.back())
      if (!std::isfinite(value)) throw FitError("a sample is not a finite number");
  }
  std::vector<double> knots = ladder;
  for (size_t i = 1; i < ladder.size(); ++i)
    refine(ladder[i - 1], ladder[i], values[i - 1], values[i], depth, sample, bound, knots);
  std::sort(knots.begin(), knots.end());
  return knots;
}

std::vector<double> unseen_points(const std::vector<double>& knots) {
  std::vector<double> points;
  for (size_t i = 1; i < knots.size(); ++i) {
    double width = knots[i] - knots[i - 1];
    points.push_back(knots[i - 1] + width / 3.0);
    points.push_back(knots[i - 1] + 2.0 * width / 3.0);
  }
  return points;
}

}
