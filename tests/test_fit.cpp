#include "fit/pwl.hpp"
#include "fit/stats.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>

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
    expect_close(pieces[i].slope * ladder[i] + pieces[i].intercept, leakage[i]);
    expect_close(pieces[i].slope * ladder[i + 1] + pieces[i].intercept, leakage[i + 1]);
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
