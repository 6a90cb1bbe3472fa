#include "fit/pwl.hpp"
#include "fit/rc.hpp"
#include "fit/stats.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <sstream>
#include <complex>
#include <iostream>
#include <limits>
#include <string>

using namespace urrail::fit;

namespace {

const std::vector<double> ladder = {1.44, 1.53, 1.62, 1.8, 1.98};
const std::vector<double> leakage = {2.0e-12, 3.5e-12, 6.0e-12, 13.0e-12, 31.0e-12};
const double not_a_number = std::numeric_limits<double>::quiet_NaN();

void expect_close(double actual, double expected) {
  EXPECT_NEAR(actual, expected, 1e-9 * std::fabs(expected)) << "expected " << expected;
}

// interval 1 V to 2 V
Sampler bump(double low_value, double high_value, double middle, std::vector<double>& asked) {
  return [=, &asked](double vdd) {
    asked.push_back(vdd);
    if (vdd == 1.0) return std::vector<double>{low_value};
    if (vdd == 2.0) return std::vector<double>{high_value};
    return std::vector<double>{middle};
  };
}

// chord off the middle
std::pair<double, double> ends_for(double middle, double share) {
  double chord = middle + share * 0.5 * leakage_bound(middle);
  return {chord - 0.4e-9, chord + 0.4e-9};
}

// Every chord of this curve misses by more than the bound, down to an eighth of a 90 mV interval,
// so halving always runs to its full depth.
std::vector<double> steep(double vdd) { return {1e-30 * std::exp(40 * vdd)}; }

bool near_any(double point, const std::vector<double>& voltages) {
  for (double voltage : voltages)
    if (std::fabs(point - voltage) < 1e-6) return true;
  return false;
}

}

TEST(Interpolate, InsideEveryInterval) {
  expect_close(interpolate(ladder, leakage, 1.47), 2.5e-12);
  expect_close(interpolate(ladder, leakage, 1.575), 4.75e-12);
  expect_close(interpolate(ladder, leakage, 1.665), 7.75e-12);
  expect_close(interpolate(ladder, leakage, 1.89), 22.0e-12);
  expect_close(interpolate(ladder, leakage, 1.935), 26.5e-12);
}

TEST(Interpolate, AtKnots) {
  for (size_t i = 0; i < ladder.size(); ++i) expect_close(interpolate(ladder, leakage, ladder[i]), leakage[i]);
}

TEST(Interpolate, OutsideKnotsThrows) {
  EXPECT_THROW(interpolate(ladder, leakage, 1.4399), FitError);
  EXPECT_THROW(interpolate(ladder, leakage, 1.9801), FitError);
}

TEST(Interpolate, NotANumberThrows) {
  EXPECT_THROW(interpolate(ladder, leakage, not_a_number), FitError);
}

TEST(Interpolate, KnotsThatDoNotRiseThrow) {
  EXPECT_THROW(interpolate({1.44, 1.53, 1.53, 1.8, 1.98}, leakage, 1.6), FitError);
  EXPECT_THROW(interpolate({1.44, 1.62, 1.53, 1.8, 1.98}, leakage, 1.6), FitError);
  EXPECT_THROW(interpolate({1.44, 1.53, 1.62, 1.8}, leakage, 1.6), FitError);
  EXPECT_THROW(interpolate({1.44}, {2.0e-12}, 1.44), FitError);
}

TEST(Segments, ReproduceValues) {
  auto pieces = segments(ladder, leakage);
  ASSERT_EQ(pieces.size(), ladder.size() - 1);
  for (size_t i = 0; i < pieces.size(); ++i) {
    EXPECT_DOUBLE_EQ(pieces[i].start, ladder[i]);
    EXPECT_DOUBLE_EQ(pieces[i].end, ladder[i + 1]);
    expect_close(pieces[i].at_start, leakage[i]);
    expect_close(pieces[i].at_start + pieces[i].slope * (ladder[i + 1] - ladder[i]), leakage[i + 1]);
  }
  expect_close(pieces[3].slope, 18.0e-12 / 0.18);
}

TEST(Segments, KnotsThatDoNotRiseThrow) {
  EXPECT_THROW(segments({1.44, 1.44}, {1e-12, 2e-12}), FitError);
}

TEST(RefineKnots, MiddleJustInsideHalfBoundAddsNoKnot) {
  for (double share : {0.99, -0.99}) {
    std::vector<double> asked;
    auto [low, high] = ends_for(1e-9, share);
    auto knots = refine_knots({1.0, 2.0}, 1, bump(low, high, 1e-9, asked), leakage_bound);
    EXPECT_EQ(knots, (std::vector<double>{1.0, 2.0})) << share;
    EXPECT_EQ(asked, (std::vector<double>{1.0, 2.0, 1.5})) << share;
  }
}

TEST(RefineKnots, MiddleJustPastHalfBoundAddsKnot) {
  for (double share : {1.01, -1.01}) {
    std::vector<double> asked;
    auto [low, high] = ends_for(1e-9, share);
    auto knots = refine_knots({1.0, 2.0}, 1, bump(low, high, 1e-9, asked), leakage_bound);
    EXPECT_EQ(knots, (std::vector<double>{1.0, 1.5, 2.0})) << share;
  }
}

TEST(RefineKnots, FloorOfOnePicoampere) {
  // Flat ends at zero make the middle itself the miss, so the 1 pA floor sets the bound.
  for (auto [middle, added] : {std::pair{0.99 * 0.5e-12, false}, std::pair{1.01 * 0.5e-12, true}}) {
    std::vector<double> asked;
    auto knots = refine_knots({1.0, 2.0}, 1, bump(0.0, 0.0, middle, asked), leakage_bound);
    EXPECT_EQ(knots.size(), added ? 3u : 2u) << middle;
  }
}

TEST(RefineKnots, DepthZeroAddsNone) {
  std::vector<double> asked;
  auto knots = refine_knots(ladder, 0, [&](double vdd) {
    asked.push_back(vdd);
    return steep(vdd);
  }, leakage_bound);
  EXPECT_EQ(knots, ladder);
  EXPECT_EQ(asked, ladder);
}

TEST(RefineKnots, RecursionStopsAtDepth) {
  EXPECT_EQ(refine_knots({1.0, 2.0}, 1, steep, leakage_bound), (std::vector<double>{1.0, 1.5, 2.0}));
  EXPECT_EQ(refine_knots({1.0, 2.0}, 2, steep, leakage_bound), (std::vector<double>{1.0, 1.25, 1.5, 1.75, 2.0}));
  EXPECT_EQ(refine_knots({1.0, 2.0}, 3, steep, leakage_bound).size(), 9u);
}

TEST(RefineKnots, RecursionFollowsTheMiss) {
  // kink at 1.5 V
  Sampler kinked = [](double vdd) { return std::vector<double>{vdd < 1.5 ? 1e-9 * std::pow(1.5 - vdd, 2) * 40 : 0.0}; };
  auto knots = refine_knots({1.0, 2.0}, 3, kinked, leakage_bound);
  EXPECT_EQ(knots, (std::vector<double>{1.0, 1.125, 1.25, 1.375, 1.5, 2.0}));
}

TEST(RefineKnots, GarbledSamplesThrow) {
  int calls = 0;
  Sampler changing = [&](double) { return std::vector<double>(++calls > 2 ? 1 : 2, 1e-9); };
  EXPECT_THROW(refine_knots({1.0, 2.0}, 1, changing, leakage_bound), FitError);
  EXPECT_THROW(refine_knots({1.0}, 1, changing, leakage_bound), FitError);
}

TEST(RefineKnots, NotANumberSampleThrows) {
  Sampler broken = [](double vdd) { return std::vector<double>{vdd == 1.5 ? not_a_number : 1e-9}; };
  EXPECT_THROW(refine_knots({1.0, 2.0}, 1, broken, leakage_bound), FitError);
}

TEST(UnseenPoints, ThirdsOfEveryInterval) {
  auto points = unseen_points({1.44, 1.53, 1.8});
  ASSERT_EQ(points.size(), 4u);
  expect_close(points[0], 1.47);
  expect_close(points[1], 1.50);
  expect_close(points[2], 1.62);
  expect_close(points[3], 1.71);
}

TEST(UnseenPoints, NeverASimulatedVoltage) {
  std::vector<double> simulated;
  Sampler recorded = [&](double vdd) {
    simulated.push_back(vdd);
    return steep(vdd);
  };
  auto knots = refine_knots(ladder, 3, recorded, leakage_bound);
  ASSERT_EQ(knots.size(), 8 * (ladder.size() - 1) + 1);

  // dyadic points to depth 3
  std::vector<double> dyadic;
  for (size_t i = 1; i < ladder.size(); ++i)
    for (int eighth = 0; eighth <= 8; ++eighth) dyadic.push_back(ladder[i - 1] + eighth * (ladder[i] - ladder[i - 1]) / 8);

  auto points = unseen_points(knots);
  ASSERT_EQ(points.size(), 2 * (knots.size() - 1));
  for (size_t i = 0; i < points.size(); ++i) {
    EXPECT_FALSE(near_any(points[i], knots)) << points[i];
    EXPECT_FALSE(near_any(points[i], simulated)) << points[i];
    EXPECT_FALSE(near_any(points[i], dyadic)) << points[i];
    EXPECT_GT(points[i], knots[i / 2]);
    EXPECT_LT(points[i], knots[i / 2 + 1]);
  }
}

TEST(UnseenPoints, NeverARejectedMidpoint) {
  std::vector<double> simulated;
  Sampler straight = [&](double vdd) {
    simulated.push_back(vdd);
    return std::vector<double>{1e-9 * vdd};
  };
  auto knots = refine_knots(ladder, 3, straight, leakage_bound);
  ASSERT_EQ(knots, ladder);
  ASSERT_EQ(simulated.size(), 2 * ladder.size() - 1);
  for (double point : unseen_points(knots)) EXPECT_FALSE(near_any(point, simulated)) << point;
}

TEST(Median, OddCount) {
  EXPECT_DOUBLE_EQ(median({3.0, 1.0, 2.0}), 2.0);
  EXPECT_DOUBLE_EQ(median({7.5}), 7.5);
}

TEST(Median, EvenCount) {
  EXPECT_DOUBLE_EQ(median({4.0, 1.0, 3.0, 2.0}), 2.5);
  EXPECT_DOUBLE_EQ(median({1.0, 5.0}), 3.0);
}

TEST(Median, UnequalValuesInBothOrders) {
  EXPECT_DOUBLE_EQ(median({1.0, 2.0, 9.0}), 2.0);
  EXPECT_DOUBLE_EQ(median({9.0, 2.0, 1.0}), 2.0);
  EXPECT_DOUBLE_EQ(median({1.0, 5.0}), median({5.0, 1.0}));
  EXPECT_DOUBLE_EQ(median({10.0, 200.0, 30.0, 4.0}), 20.0);
  EXPECT_DOUBLE_EQ(median({4.0, 30.0, 200.0, 10.0}), 20.0);
}

TEST(Median, EmptyThrows) {
  EXPECT_THROW(median({}), FitError);
}

TEST(Median, NotFiniteThrows) {
  EXPECT_THROW(median({1.0, not_a_number, 3.0}), FitError);
  EXPECT_THROW(median({1.0, std::numeric_limits<double>::infinity()}), FitError);
}

TEST(Histogram, Bins) {
  auto bins = histogram({0.0, 9.99, 10.0, 99.9, 100.0, 199.0, 200.0, 499.0, 500.0, 1e6});
  ASSERT_EQ(bins.size(), 13u);
  EXPECT_EQ(bins[0].count, 2);
  EXPECT_EQ(bins[1].count, 1);
  EXPECT_EQ(bins[9].count, 1);
  EXPECT_EQ(bins[10].count, 2);
  EXPECT_EQ(bins[11].count, 2);
  EXPECT_EQ(bins[12].count, 2);
  EXPECT_DOUBLE_EQ(bins[10].low, 100.0);
  EXPECT_DOUBLE_EQ(bins[11].high, 500.0);
  EXPECT_TRUE(std::isinf(bins[12].high));
  int total = 0;
  for (const auto& bin : bins) total += bin.count;
  EXPECT_EQ(total, 10);
}

TEST(Histogram, NegativeOrNotANumberThrows) {
  EXPECT_THROW(histogram({5.0, -0.001}), FitError);
  EXPECT_THROW(histogram({not_a_number}), FitError);
}

TEST(LeakageBound, FivePercentAboveTwentyPicoamperes) {
  EXPECT_DOUBLE_EQ(leakage_bound(1e-9), 5e-11);
  EXPECT_DOUBLE_EQ(leakage_bound(-1e-9), 5e-11);
  EXPECT_GT(1.01 * 5e-11, leakage_bound(1e-9));
  EXPECT_LT(0.99 * 5e-11, leakage_bound(1e-9));
  EXPECT_DOUBLE_EQ(leakage_bound(2.02e-11), 0.05 * 2.02e-11);
}

TEST(LeakageBound, OnePicoampereFloor) {
  EXPECT_DOUBLE_EQ(leakage_bound(0.0), 1e-12);
  EXPECT_DOUBLE_EQ(leakage_bound(1.98e-11), 1e-12);
  EXPECT_DOUBLE_EQ(leakage_bound(-1.98e-11), 1e-12);
  EXPECT_GT(1.01e-12, leakage_bound(1e-13));
  EXPECT_LT(0.99e-12, leakage_bound(1e-13));
}

namespace {

using Sweep = std::vector<std::complex<double>>;

// ac dec 10 1e7 3e8 as ngspice spreads it
std::vector<double> rail_sweep() {
  std::vector<double> frequencies;
  for (int i = 0; i < 15; ++i) frequencies.push_back(1e7 * std::pow(30.0, i / 14.0));
  return frequencies;
}

Sweep series_rc(double conductance, double resistance, double capacitance) {
  Sweep admittance;
  for (double frequency : rail_sweep())
    admittance.push_back(rail_admittance(conductance, resistance, capacitance, frequency));
  return admittance;
}

// 100 ohm with 10 fF beside 2000 ohm with 5 fF
Sweep two_branches() {
  Sweep admittance;
  for (double frequency : rail_sweep())
    admittance.push_back(rail_admittance(1e-12, 100, 10e-15, frequency) + rail_admittance(0, 2000, 5e-15, frequency));
  return admittance;
}

template <typename Call>
void expect_fit_error(Call call, const std::string& words) {
  try {
    call();
    ADD_FAILURE() << "no FitError, expected one naming " << words;
  } catch (const FitError& error) {
    EXPECT_NE(std::string(error.what()).find(words), std::string::npos) << error.what();
  }
}

}

TEST(RailFit, SyntheticSeriesRcWithShunt) {
  struct Case {
    double conductance, resistance, capacitance;
  };
  for (auto [conductance, resistance, capacitance] : {Case{1e-12, 164, 15e-15}, Case{3e-11, 1900, 40e-15}}) {
    auto fit = fit_rail(rail_sweep(), series_rc(conductance, resistance, capacitance), conductance);
    double resistance_error = std::fabs(fit.resistance / resistance - 1);
    double capacitance_error = std::fabs(fit.capacitance / capacitance - 1);
    EXPECT_LT(resistance_error, 1e-3) << resistance;
    EXPECT_LT(capacitance_error, 1e-3) << capacitance;
    EXPECT_LT(fit.worst_relative, 1e-9) << resistance;
    EXPECT_EQ(fit.conductance, conductance);
    std::cout << "R " << resistance << " ohm, C " << capacitance << " F, G " << conductance << " S: R off by "
              << resistance_error << ", C off by " << capacitance_error << ", worst relative " << fit.worst_relative
              << ", " << fit.iterations << " iterations\n";
  }
}

TEST(RailFit, TwoBranchesMoveTheFitFromItsStart) {
  auto frequencies = rail_sweep();
  auto admittance = two_branches();
  size_t centre = band_centre(frequencies);
  auto start = pointwise(admittance[centre], 1e-12, frequencies[centre]);
  auto fit = fit_rail(frequencies, admittance, 1e-12);
  auto again = fit_rail(frequencies, admittance, 1e-12);
  auto single = fit_rail(frequencies, series_rc(1e-12, 164, 15e-15), 1e-12);

  EXPECT_GT(fit.iterations, 1);
  EXPECT_EQ(fit.resistance, again.resistance);
  EXPECT_EQ(fit.capacitance, again.capacitance);
  EXPECT_EQ(fit.worst_relative, again.worst_relative);
  EXPECT_EQ(fit.iterations, again.iterations);
  EXPECT_GT(std::fabs(start.resistance / fit.resistance - 1), 1e-6);
  EXPECT_GT(fit.worst_relative, 0);
  EXPECT_GT(fit.worst_relative, single.worst_relative);
  EXPECT_LT(fit.worst_relative, worst_relative_error(frequencies, admittance, 1e-12, start.resistance,
                                                     start.capacitance));
  EXPECT_DOUBLE_EQ(fit.worst_relative,
                   worst_relative_error(frequencies, admittance, 1e-12, fit.resistance, fit.capacitance));
  std::cout << "start R " << start.resistance << " ohm, C " << start.capacitance << " F; fit R " << fit.resistance
            << " ohm, C " << fit.capacitance << " F, worst relative " << fit.worst_relative << " against "
            << single.worst_relative << " for one RC, " << fit.iterations << " iterations\n";
}

TEST(RailFit, WorstRelativeErrorInBothOrders) {
  auto frequencies = rail_sweep();
  for (auto [first, last] : {std::pair{0.03, 0.01}, std::pair{0.01, 0.03}}) {
    auto admittance = series_rc(1e-12, 164, 15e-15);
    admittance.front() *= 1 + first;
    admittance.back() *= std::complex<double>(1, last);
    expect_close(worst_relative_error(frequencies, admittance, 1e-12, 164, 15e-15),
                 std::max(first / (1 + first), last / std::hypot(1, last)));
  }
}

TEST(RailFit, WorstRelativeErrorOfGarbledInputThrows) {
  auto frequencies = rail_sweep();
  auto admittance = series_rc(1e-12, 164, 15e-15);
  EXPECT_THROW(worst_relative_error(frequencies, admittance, 1e-12, 0, 15e-15), FitError);
  EXPECT_THROW(worst_relative_error(frequencies, admittance, 1e-12, 164, not_a_number), FitError);
  admittance.pop_back();
  EXPECT_THROW(worst_relative_error(frequencies, admittance, 1e-12, 164, 15e-15), FitError);
}

TEST(RailFit, IterationLimitJustPast) {
  auto frequencies = rail_sweep();
  auto admittance = two_branches();
  int needed = fit_rail(frequencies, admittance, 1e-12).iterations;
  ASSERT_GT(needed, 1);
  EXPECT_EQ(fit_rail(frequencies, admittance, 1e-12, {needed, RailFitLimits{}.step}).iterations, needed);
  expect_fit_error([&] { fit_rail(frequencies, admittance, 1e-12, {needed - 1, RailFitLimits{}.step}); }, "iterations");
  expect_fit_error([&] { fit_rail(frequencies, admittance, 1e-12, {0, RailFitLimits{}.step}); }, "iteration");
  expect_fit_error([&] { fit_rail(frequencies, admittance, 1e-12, {50, 0}); }, "step limit");
  std::cout << "two branches need " << needed << " iterations\n";
}

TEST(RailFit, MismatchedSizesThrow) {
  auto admittance = series_rc(1e-12, 164, 15e-15);
  admittance.pop_back();
  expect_fit_error([&] { fit_rail(rail_sweep(), admittance, 1e-12); }, "15 frequencies and 14 admittances");
}

TEST(RailFit, TwoPointsThrow) {
  std::vector<double> frequencies = {1e7, 1e8};
  Sweep admittance = {rail_admittance(0, 164, 15e-15, 1e7), rail_admittance(0, 164, 15e-15, 1e8)};
  expect_fit_error([&] { fit_rail(frequencies, admittance, 0); }, "3 points");
}

TEST(RailFit, FrequenciesThatDoNotRiseThrow) {
  auto admittance = series_rc(1e-12, 164, 15e-15);
  auto falling = rail_sweep();
  std::swap(falling[4], falling[5]);
  EXPECT_THROW(fit_rail(falling, admittance, 1e-12), FitError);
  auto repeated = rail_sweep();
  repeated[5] = repeated[4];
  EXPECT_THROW(fit_rail(repeated, admittance, 1e-12), FitError);
  auto negative = rail_sweep();
  negative[0] = -1e7;
  EXPECT_THROW(fit_rail(negative, admittance, 1e-12), FitError);
}

TEST(RailFit, NotANumberOrZeroAdmittanceThrows) {
  auto admittance = series_rc(1e-12, 164, 15e-15);
  admittance[3] = {not_a_number, 1e-6};
  expect_fit_error([&] { fit_rail(rail_sweep(), admittance, 1e-12); }, "not finite");
  admittance[3] = 0.0;
  expect_fit_error([&] { fit_rail(rail_sweep(), admittance, 1e-12); }, "zero");
}

TEST(RailFit, NegativeOrNotFiniteConductanceThrows) {
  auto admittance = series_rc(0, 164, 15e-15);
  for (double conductance : {-1e-15, not_a_number, std::numeric_limits<double>::infinity()})
    expect_fit_error([&] { fit_rail(rail_sweep(), admittance, conductance); }, "shunt conductance");
  EXPECT_NO_THROW(fit_rail(rail_sweep(), admittance, 0));
}

TEST(RailFit, PureCapacitanceThrows) {
  expect_fit_error([] { fit_rail(rail_sweep(), series_rc(1e-12, 0, 15e-15), 1e-12); }, "start R0 0 ohm");
}

TEST(RailFit, NegativeResistanceAtStartThrows) {
  auto admittance = series_rc(0, 164, 15e-15);
  for (auto& value : admittance) value = {-value.real(), value.imag()};
  expect_fit_error([&] { fit_rail(rail_sweep(), admittance, 0); }, "start R0 -");
}

TEST(Pointwise, SyntheticPointExactly) {
  for (double frequency : {1e7, 5.477226e7, 3e8}) {
    auto point = pointwise(rail_admittance(3e-11, 1900, 40e-15, frequency), 3e-11, frequency);
    expect_close(point.resistance, 1900);
    expect_close(point.capacitance, 40e-15);
  }
}

TEST(Pointwise, ConductanceAloneThrows) {
  EXPECT_THROW(pointwise({1e-12, 0}, 1e-12, 5e7), FitError);
  EXPECT_THROW(pointwise({1e-6, 0}, 1e-12, 5e7), FitError);
  EXPECT_THROW(pointwise({1e-9, -1e-6}, 0, 5e7), FitError);
  EXPECT_THROW(pointwise(rail_admittance(0, 164, 15e-15, 5e7), 0, 0), FitError);
}

TEST(BandCentre, FifteenPointSweep) {
  EXPECT_EQ(band_centre(rail_sweep()), 7u);
  EXPECT_NEAR(rail_sweep()[7], 5.477226e7, 1e1);
}

TEST(BandCentre, ThreePoints) {
  EXPECT_EQ(band_centre({1e7, 2e7, 3e8}), 1u);
}

TEST(BandCentre, UnequalSpacingByLogDistance) {
  // the geometric centre is 10 here, and the arithmetic one would pick the other point
  EXPECT_EQ(band_centre({1, 4, 22, 100}), 2u);
  EXPECT_EQ(band_centre({1, 100.0 / 22, 25, 100}), 1u);
}

TEST(BandCentre, GarbledFrequenciesThrow) {
  EXPECT_THROW(band_centre({}), FitError);
  EXPECT_THROW(band_centre({1e7, 1e8, 5e7}), FitError);
  EXPECT_THROW(band_centre({0, 1e8, 3e8}), FitError);
}

TEST(MeanAdmittance, TwoStates) {
  auto mean = mean_admittance({{{1e-9, 2e-6}, {3e-9, 4e-6}}, {{3e-9, 4e-6}, {5e-9, 8e-6}}});
  ASSERT_EQ(mean.size(), 2u);
  expect_close(mean[0].real(), 2e-9);
  expect_close(mean[0].imag(), 3e-6);
  expect_close(mean[1].real(), 4e-9);
  expect_close(mean[1].imag(), 6e-6);
}

TEST(MeanAdmittance, UnequalLengthsThrow) {
  expect_fit_error([] { mean_admittance({{{1e-9, 2e-6}, {3e-9, 4e-6}}, {{3e-9, 4e-6}}}); }, "state 1 has 1 points");
  expect_fit_error([] { mean_admittance({{{1e-9, 2e-6}}, {{3e-9, 4e-6}, {5e-9, 8e-6}}}); }, "state 1 has 2 points");
}

TEST(MeanAdmittance, EmptyThrows) {
  EXPECT_THROW(mean_admittance({}), FitError);
  EXPECT_THROW(mean_admittance({{}, {}}), FitError);
}

TEST(MeanAdmittance, NotFiniteThrows) {
  EXPECT_THROW(mean_admittance({{{1e-9, 2e-6}}, {{not_a_number, 4e-6}}}), FitError);
}

// a rail of wiring alone, whose R sets Y to a few parts in a million, so that the sum stops falling within rounding
TEST(RailFit, SumAtItsRoundingFloorEndsTheFit) {
  std::ifstream in(URRAIL_TESTS "/cases/unit/rail/kapwr_vpwr_1v56.txt");
  ASSERT_TRUE(in.good());
  std::vector<Sweep> states;
  std::vector<double> frequencies, conductances;
  for (std::string line; std::getline(in, line);) {
    if (line.rfind("VPWR ", 0) == 0) {
      states.emplace_back();
      frequencies.clear();
      conductances.push_back(std::stod(line.substr(line.find(" G ") + 3)));
      continue;
    }
    std::istringstream words(line);
    double frequency = 0, real = 0, imaginary = 0;
    if (line[0] != '#' && words >> frequency >> real >> imaginary) {
      frequencies.push_back(frequency);
      states.back().emplace_back(real, imaginary);
    }
  }
  ASSERT_EQ(states.size(), 2u);
  ASSERT_EQ(frequencies.size(), 15u);
  RailFit fit = fit_rail(frequencies, mean_admittance(states), 0.5 * (conductances[0] + conductances[1]));
  EXPECT_NEAR(fit.resistance, 50.605, 0.01);
  EXPECT_NEAR(fit.capacitance, 4.48560e-16, 1e-21);
  EXPECT_LE(fit.iterations, 5);
}
