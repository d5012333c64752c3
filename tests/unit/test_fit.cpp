#include "leakage/fit.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <stdexcept>
#include <vector>

using opgate::ChebyshevFit;
using opgate::fit_degree;
using opgate::fit_leakage;
using opgate::FitRule;
using opgate::within_training_tolerance;

namespace {

constexpr double vdd = 1.8;
constexpr int steps = 36;

std::vector<double> training_grid() {
  std::vector<double> volts;
  for (int i = 0; i <= steps; ++i) volts.push_back(vdd * i / steps);
  return volts;
}

std::vector<double> sample(const std::vector<double>& volts, const std::function<double(double)>& curve) {
  std::vector<double> amps;
  for (double v : volts) amps.push_back(curve(v));
  return amps;
}

const std::vector<double> cubic_terms = {2e-12, 1.5e-12, -0.4e-12, 0.3e-12};

double cubic(double v) { return cubic_terms[0] + v * (cubic_terms[1] + v * (cubic_terms[2] + v * cubic_terms[3])); }
double cubic_slope(double v) { return cubic_terms[1] + v * (2 * cubic_terms[2] + v * 3 * cubic_terms[3]); }

double exponential(double v) { return 1e-12 * (std::exp(v / 0.3) - 1); }

struct Worst {
  double ratio = 0;  // residual over its tolerance
  std::size_t index = 0;
  bool peak_bound = false;
};

// Worst training residual against the rule's tolerance, at a fixed degree.
Worst worst_residual(const std::vector<double>& volts, const std::vector<double>& amps, int degree) {
  const ChebyshevFit fit = fit_degree(volts, amps, vdd, degree);
  double peak = 0;
  for (double a : amps) peak = std::max(peak, std::abs(a));

  Worst worst;
  for (std::size_t i = 0; i < volts.size(); ++i) {
    const double point = 0.005 * std::abs(amps[i]);
    const double floor = 0.001 * peak;
    const double ratio = std::abs(fit(volts[i]) - amps[i]) / std::max(point, floor);
    if (ratio > worst.ratio) worst = {ratio, i, floor > point};
  }
  return worst;
}

// Bump size at which the degree-2 fit's worst residual sits exactly on its tolerance.
double threshold_bump(const std::function<std::vector<double>(double)>& bumped, double start) {
  double bump = start;
  for (int pass = 0; pass < 30; ++pass) bump /= worst_residual(training_grid(), bumped(bump), 2).ratio;
  return bump;
}

}  // namespace

// exact recovery

TEST(FitExact, CubicAtDegreeThree) {
  const auto volts = training_grid();
  const ChebyshevFit fit = fit_degree(volts, sample(volts, cubic), vdd, 3);
  ASSERT_EQ(fit.degree(), 3);
  for (double v : {0.0, 0.37, 0.9, 1.234, 1.8}) EXPECT_NEAR(fit(v), cubic(v), 1e-12 * cubic(v));

  const auto terms = fit.monomial();
  ASSERT_EQ(terms.size(), 4u);
  for (std::size_t k = 0; k < terms.size(); ++k) EXPECT_NEAR(terms[k], cubic_terms[k], 1e-9 * 1e-12);
}

TEST(FitExact, RuleChoosesThreeForCubic) {
  // The cubic term leaves about 1% of the point at degree 2, above the 0.5% tolerance.
  const auto volts = training_grid();
  const auto fit = fit_leakage(volts, sample(volts, cubic), vdd);
  ASSERT_TRUE(fit.has_value());
  EXPECT_EQ(fit->degree(), 3);
}

TEST(FitExact, SlopeOfCubic) {
  const auto volts = training_grid();
  const ChebyshevFit fit = fit_degree(volts, sample(volts, cubic), vdd, 3);
  for (double v : {0.0, 0.41, 1.1, 1.8}) EXPECT_NEAR(fit.slope(v), cubic_slope(v), 1e-9 * cubic_slope(v));
}

// degree rule at the tolerance

TEST(FitRuleLimit, PointBoundBump) {
  const auto volts = training_grid();
  const std::size_t bumped_index = 18;
  auto bumped = [&](double fraction) {
    auto amps = sample(volts, [](double v) { return 1e-12 * (1 + 2 * v + 3 * v * v); });
    amps[bumped_index] *= 1 + fraction;
    return amps;
  };
  const double threshold = threshold_bump(bumped, 0.005);
  const Worst at = worst_residual(volts, bumped(threshold), 2);
  ASSERT_NEAR(at.ratio, 1.0, 1e-9);
  ASSERT_EQ(at.index, bumped_index);
  ASSERT_FALSE(at.peak_bound);

  const auto inside = fit_leakage(volts, bumped(0.99 * threshold), vdd);
  ASSERT_TRUE(inside.has_value());
  EXPECT_EQ(inside->degree(), 2);

  // A cubic takes more of the bump at the midpoint and brings it back within the 0.5%.
  const auto past = fit_leakage(volts, bumped(1.01 * threshold), vdd);
  ASSERT_TRUE(past.has_value());
  EXPECT_EQ(past->degree(), 3);
}

TEST(FitRuleLimit, PeakBoundBump) {
  const auto volts = training_grid();
  const std::size_t bumped_index = 10;
  auto bumped = [&](double amps_added) {
    auto amps = sample(volts, [](double v) { return 1e-12 * v * (1 + 3 * v); });
    amps[bumped_index] += amps_added;
    return amps;
  };
  const double threshold = threshold_bump(bumped, 1e-14);
  const Worst at = worst_residual(volts, bumped(threshold), 2);
  ASSERT_NEAR(at.ratio, 1.0, 1e-9);
  ASSERT_EQ(at.index, bumped_index);
  ASSERT_TRUE(at.peak_bound);

  const auto inside = fit_leakage(volts, bumped(0.99 * threshold), vdd);
  ASSERT_TRUE(inside.has_value());
  EXPECT_EQ(inside->degree(), 2);

  // As above, the cubic follows enough of the bump to sit under 0.1% of Imax.
  const auto past = fit_leakage(volts, bumped(1.01 * threshold), vdd);
  ASSERT_TRUE(past.has_value());
  EXPECT_EQ(past->degree(), 3);
}

TEST(FitRuleLimit, BumpOfOwnFractionIsPartlyFollowed) {
  // The degree-2 fit takes about 4% of a single-point bump, so 0.51% of the point leaves
  // under 0.5% there and degree 2 still qualifies. The tolerance applies to the residual.
  const auto volts = training_grid();
  for (double fraction : {0.0049, 0.0051}) {
    auto amps = sample(volts, [](double v) { return 1e-12 * (1 + 2 * v + 3 * v * v); });
    amps[18] *= 1 + fraction;
    const auto fit = fit_leakage(volts, amps, vdd);
    ASSERT_TRUE(fit.has_value());
    EXPECT_EQ(fit->degree(), 2) << fraction;
  }
}

TEST(FitRuleLimit, MaxDegree) {
  const auto volts = training_grid();
  const auto amps = sample(volts, cubic);
  FitRule rule;
  rule.max_degree = 3;
  const auto at_limit = fit_leakage(volts, amps, vdd, rule);
  ASSERT_TRUE(at_limit.has_value());
  EXPECT_EQ(at_limit->degree(), 3);

  rule.max_degree = 2;
  EXPECT_FALSE(fit_leakage(volts, amps, vdd, rule).has_value());
}

TEST(FitRuleLimit, DegreeCappedByPointCount) {
  // Three points interpolate at degree 2, which is then the highest tried.
  const std::vector<double> volts = {0.0, 0.9, 1.8};
  const auto fit = fit_leakage(volts, {1e-12, 3e-12, 1e-12}, vdd);
  ASSERT_TRUE(fit.has_value());
  EXPECT_EQ(fit->degree(), 2);

  const auto line = fit_leakage({0.0, 1.8}, {1e-12, 3e-12}, vdd);
  ASSERT_TRUE(line.has_value());
  EXPECT_EQ(line->degree(), 1);
}

TEST(FitRuleLimit, NoDegreeFitsAlternatingSign) {
  const auto volts = training_grid();
  std::vector<double> amps;
  for (int i = 0; i <= steps; ++i) amps.push_back(i % 2 == 0 ? 1e-12 : -1e-12);
  EXPECT_FALSE(fit_leakage(volts, amps, vdd).has_value());
}

// tolerance limits

TEST(FitTolerance, PointFraction) {
  // bound is 0.5% of 1 pA = 5 fA, above 0.1% of a 1 pA peak
  EXPECT_TRUE(within_training_tolerance(1e-12 + 4.99e-15, 1e-12, 1e-12));
  EXPECT_FALSE(within_training_tolerance(1e-12 + 5.01e-15, 1e-12, 1e-12));
  EXPECT_TRUE(within_training_tolerance(1e-12 - 4.99e-15, 1e-12, 1e-12));
  EXPECT_FALSE(within_training_tolerance(1e-12 - 5.01e-15, 1e-12, 1e-12));
}

TEST(FitTolerance, PeakFraction) {
  // bound is 0.1% of a 100 pA peak = 0.1 pA, above 0.5% of 0.1 pA
  EXPECT_TRUE(within_training_tolerance(1e-13 + 0.999e-13, 1e-13, 1e-10));
  EXPECT_FALSE(within_training_tolerance(1e-13 + 1.001e-13, 1e-13, 1e-10));
  EXPECT_TRUE(within_training_tolerance(1e-13 - 0.999e-13, 1e-13, 1e-10));
  EXPECT_FALSE(within_training_tolerance(1e-13 - 1.001e-13, 1e-13, 1e-10));
}

TEST(FitTolerance, GarbledThrows) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(within_training_tolerance(nan, 1e-12, 1e-12), std::invalid_argument);
  EXPECT_THROW(within_training_tolerance(1e-12, nan, 1e-12), std::invalid_argument);
  EXPECT_THROW(within_training_tolerance(1e-12, 1e-12, nan), std::invalid_argument);
  EXPECT_THROW(within_training_tolerance(1e-12, 1e-12, -1e-12), std::invalid_argument);
}

// unseen points and slope

TEST(FitUnseen, ExponentialMidpoints) {
  const auto volts = training_grid();
  const auto fit = fit_leakage(volts, sample(volts, exponential), vdd);
  ASSERT_TRUE(fit.has_value());
  for (int i = 1; i < steps; ++i) {
    const double v = vdd * (i + 0.5) / steps;
    EXPECT_NEAR((*fit)(v), exponential(v), 0.005 * exponential(v)) << v;
  }
}

TEST(FitUnseen, SlopeAgainstFiniteDifference) {
  const auto volts = training_grid();
  const auto fit = fit_leakage(volts, sample(volts, exponential), vdd);
  ASSERT_TRUE(fit.has_value());
  const double step = 1e-4;
  for (double v : {0.2, 0.77, 1.3, 1.7}) {
    const double difference = ((*fit)(v + step) - (*fit)(v - step)) / (2 * step);
    EXPECT_NEAR(fit->slope(v), difference, 1e-6 * std::abs(difference)) << v;
  }
}

// garbled input

TEST(FitInput, GarbledThrows) {
  const auto volts = training_grid();
  const auto amps = sample(volts, exponential);
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double inf = std::numeric_limits<double>::infinity();

  EXPECT_THROW(fit_leakage({}, {}, vdd), std::invalid_argument);
  EXPECT_THROW(fit_leakage(volts, std::vector<double>(amps.begin(), amps.end() - 1), vdd), std::invalid_argument);
  EXPECT_THROW(fit_leakage(volts, amps, 0.0), std::invalid_argument);
  EXPECT_THROW(fit_leakage(volts, amps, -1.8), std::invalid_argument);
  EXPECT_THROW(fit_leakage(volts, amps, nan), std::invalid_argument);
  EXPECT_THROW(fit_leakage({0.9}, {1e-12}, vdd), std::invalid_argument);
  EXPECT_THROW(fit_leakage(volts, std::vector<double>(volts.size(), 0.0), vdd), std::invalid_argument);

  auto bad_volts = volts;
  bad_volts[5] = nan;
  EXPECT_THROW(fit_leakage(bad_volts, amps, vdd), std::invalid_argument);
  auto bad_amps = amps;
  bad_amps[7] = inf;
  EXPECT_THROW(fit_leakage(volts, bad_amps, vdd), std::invalid_argument);
  bad_amps[7] = nan;
  EXPECT_THROW(fit_degree(volts, bad_amps, vdd, 3), std::invalid_argument);
}

TEST(FitInput, VoltageRange) {
  auto volts = training_grid();
  const auto amps = sample(volts, exponential);
  EXPECT_NO_THROW(fit_degree(volts, amps, vdd, 3));

  volts.front() = -1e-9;
  EXPECT_THROW(fit_degree(volts, amps, vdd, 3), std::invalid_argument);
  volts.front() = 0;
  volts.back() = vdd + 1e-9;
  EXPECT_THROW(fit_degree(volts, amps, vdd, 3), std::invalid_argument);
}

TEST(FitInput, DegreeRange) {
  const auto volts = training_grid();
  const auto amps = sample(volts, exponential);
  EXPECT_EQ(fit_degree(volts, amps, vdd, steps).degree(), steps);
  EXPECT_THROW(fit_degree(volts, amps, vdd, steps + 1), std::invalid_argument);
  EXPECT_THROW(fit_degree(volts, amps, vdd, -1), std::invalid_argument);
}

TEST(FitInput, BadRuleThrows) {
  const auto volts = training_grid();
  const auto amps = sample(volts, exponential);
  FitRule rule;
  rule.weight_floor = 0;
  EXPECT_THROW(fit_leakage(volts, amps, vdd, rule), std::invalid_argument);
  rule = FitRule{};
  rule.max_degree = 0;
  EXPECT_THROW(fit_leakage(volts, amps, vdd, rule), std::invalid_argument);
  rule = FitRule{};
  rule.point_fraction = -0.005;
  EXPECT_THROW(fit_leakage(volts, amps, vdd, rule), std::invalid_argument);
}

TEST(FitInput, EmptySeriesThrows) {
  ChebyshevFit empty;
  EXPECT_THROW(empty(0.5), std::invalid_argument);
  EXPECT_THROW(empty.slope(0.5), std::invalid_argument);
  EXPECT_THROW(empty.monomial(), std::invalid_argument);

  ChebyshevFit no_supply;
  no_supply.coefficients = {1e-12, 2e-12};
  EXPECT_THROW(no_supply(0.5), std::invalid_argument);

  const auto volts = training_grid();
  const ChebyshevFit fit = fit_degree(volts, sample(volts, cubic), vdd, 3);
  EXPECT_THROW(fit(std::numeric_limits<double>::quiet_NaN()), std::invalid_argument);
}
