#include <gtest/gtest.h>

#include <stdexcept>
#include <vector>

#include "leakage/capacitance.h"

using opgate::integrate;

namespace {

// Uneven steps from 0 to 2
const std::vector<double> x = {0, 0.1, 0.35, 0.4, 0.72, 1.0, 1.13, 1.7, 1.81, 2.0};

std::vector<double> sampled(double (*f)(double)) {
  std::vector<double> y;
  for (double at : x) y.push_back(f(at));
  return y;
}

double line(double at) { return 3 * at - 1; }
double line_area(double from, double to) { return 1.5 * (to * to - from * from) - (to - from); }

double parabola(double at) { return at * at; }
double parabola_area(double from, double to) { return (to * to * to - from * from * from) / 3; }

// The chord over a step h lies above x^2 by (x - a)(b - x), whose integral is h^3/6,
// and a part step gives less, so the sum over steps bounds the error from above.
double chord_bound(const std::vector<double>& samples) {
  double bound = 0;
  for (size_t k = 1; k < samples.size(); ++k) {
    const double step = samples[k] - samples[k - 1];
    bound += step * step * step / 6;
  }
  return bound;
}

}  // namespace

TEST(IntegrateLine, ExactBetweenSamples) {
  const auto y = sampled(line);
  EXPECT_NEAR(integrate(x, y, 0.05, 1.93), line_area(0.05, 1.93), 1e-12);
  EXPECT_NEAR(integrate(x, y, 0.36, 0.39), line_area(0.36, 0.39), 1e-12);
  EXPECT_NEAR(integrate(x, y, 0.35, 1.13), line_area(0.35, 1.13), 1e-12);
  EXPECT_NEAR(integrate(x, y, 0, 2), line_area(0, 2), 1e-12);
  EXPECT_NEAR(integrate(x, y, 0.2, 1.0), line_area(0.2, 1.0), 1e-12);
}

TEST(IntegrateParabola, WithinChordBound) {
  const auto y = sampled(parabola);
  const double bound = chord_bound(x) + 1e-12;
  for (auto [from, to] : {std::pair{0.05, 1.93}, std::pair{0.37, 1.75}, std::pair{0.0, 2.0}, std::pair{1.2, 1.6}}) {
    const double got = integrate(x, y, from, to);
    const double exact = parabola_area(from, to);
    EXPECT_GE(got, exact) << from << " to " << to;
    EXPECT_LE(got - exact, bound) << from << " to " << to;
  }

  // Window inside one step [1.13, 1.7]: trapezoid of the chord values at both ends
  const double chord_at_12 = 1.13 * 1.13 + (1.2 - 1.13) / (1.7 - 1.13) * (1.7 * 1.7 - 1.13 * 1.13);
  const double chord_at_16 = 1.13 * 1.13 + (1.6 - 1.13) / (1.7 - 1.13) * (1.7 * 1.7 - 1.13 * 1.13);
  EXPECT_NEAR(integrate(x, y, 1.2, 1.6), 0.5 * (chord_at_12 + chord_at_16) * 0.4, 1e-12);
}

TEST(IntegrateParabola, FineSamplesConverge) {
  std::vector<double> fine_x, fine_y;
  for (int k = 0; k <= 400; ++k) {
    const double at = 2.0 * k / 400 + (k % 2 && k < 400 ? 0.002 : 0);
    fine_x.push_back(at);
    fine_y.push_back(at * at);
  }
  const double error = integrate(fine_x, fine_y, 0.123, 1.987) - parabola_area(0.123, 1.987);
  EXPECT_GE(error, 0);
  EXPECT_LE(error, chord_bound(fine_x));
  EXPECT_LT(error, 2e-5);
}

TEST(IntegrateWindow, OutsideDataThrows) {
  const auto y = sampled(line);
  EXPECT_THROW(integrate(x, y, -1e-9, 1), std::invalid_argument);
  EXPECT_THROW(integrate(x, y, 1, 2 + 1e-9), std::invalid_argument);
  EXPECT_THROW(integrate(x, y, 2.5, 3), std::invalid_argument);
  EXPECT_THROW(integrate(x, y, 1, 1), std::invalid_argument);
  EXPECT_THROW(integrate(x, y, 1.5, 0.5), std::invalid_argument);
}

TEST(IntegrateInput, MismatchedSizesThrow) {
  auto y = sampled(line);
  y.pop_back();
  EXPECT_THROW(integrate(x, y, 0.5, 1), std::invalid_argument);
  EXPECT_THROW(integrate({0.0}, {1.0}, 0, 0), std::invalid_argument);
  EXPECT_THROW(integrate({}, {}, 0, 1), std::invalid_argument);
}

// Time points out of order cannot be integrated and must be refused
TEST(IntegrateInput, UnorderedSamplesThrow) {
  const std::vector<double> unordered = {0, 0.5, 0.3, 1.0};
  EXPECT_THROW(integrate(unordered, {0, 1, 2, 3}, 0.1, 0.9), std::invalid_argument);
}
