#include <gtest/gtest.h>

#include <stdexcept>
#include <vector>

#include "timing/waveform.h"

using namespace opgate::timing;

namespace {

constexpr double ps = 1e-12;
constexpr double vdd = 1.8;

// 0 V until 1 ns, 1.8 V from 2 ns
const std::vector<double> ramp_time = {0, 1e-9, 2e-9, 3e-9};
const std::vector<double> ramp_values = {0, 0, 1.8, 1.8};

// Output rise with two slopes: 20% at 150 ps, 50% at 220 ps, 80% at 280 ps
const std::vector<double> rise_time = {0, 100 * ps, 200 * ps, 300 * ps, 400 * ps, 600 * ps};
const std::vector<double> rise_values = {0, 0, 0.72, 1.62, 1.8, 1.8};

// Output fall: 80% at 125 ps, 50% at 170 ps, 20% at 230 ps
const std::vector<double> fall_time = {0, 100 * ps, 150 * ps, 250 * ps, 350 * ps, 600 * ps};
const std::vector<double> fall_values = {1.8, 1.8, 1.08, 0.18, 0, 0};

}  // namespace

TEST(Crossings, LinearRamp) {
  const auto middle = crossings(ramp_time, ramp_values, 0.9, true, 0, 3e-9);
  ASSERT_EQ(middle.size(), 1u);
  EXPECT_DOUBLE_EQ(middle[0], 1.5e-9);

  const auto low = crossings(ramp_time, ramp_values, 0.36, true, 0, 3e-9);
  ASSERT_EQ(low.size(), 1u);
  EXPECT_DOUBLE_EQ(low[0], 1.2e-9);

  EXPECT_TRUE(crossings(ramp_time, ramp_values, 0.9, false, 0, 3e-9).empty());
}

TEST(Crossings, BothWaysOnATriangle) {
  const std::vector<double> time = {0, 1e-9, 2e-9, 3e-9};
  const std::vector<double> values = {0, 1.8, 0, 1.8};
  const auto up = crossings(time, values, 0.45, true, 0, 3e-9);
  ASSERT_EQ(up.size(), 2u);
  EXPECT_DOUBLE_EQ(up[0], 0.25e-9);
  EXPECT_DOUBLE_EQ(up[1], 2.25e-9);

  const auto down = crossings(time, values, 0.45, false, 0, 3e-9);
  ASSERT_EQ(down.size(), 1u);
  EXPECT_DOUBLE_EQ(down[0], 1.75e-9);
}

// The crossing at 1.5 ns is kept by a window edge 1 fs beyond it and dropped by one 1 fs short
TEST(Crossings, WindowEdges) {
  const double at = 1.5e-9, fs = 1e-15;
  EXPECT_EQ(crossings(ramp_time, ramp_values, 0.9, true, at - fs, 3e-9).size(), 1u);
  EXPECT_EQ(crossings(ramp_time, ramp_values, 0.9, true, at + fs, 3e-9).size(), 0u);
  EXPECT_EQ(crossings(ramp_time, ramp_values, 0.9, true, 0, at + fs).size(), 1u);
  EXPECT_EQ(crossings(ramp_time, ramp_values, 0.9, true, 0, at - fs).size(), 0u);
}

TEST(Crossings, BadTimesThrow) {
  EXPECT_THROW(crossings({0, 1e-9, 1e-9, 2e-9}, {0, 0.5, 1, 1.8}, 0.9, true, 0, 2e-9), std::invalid_argument);
  EXPECT_THROW(crossings({0, 2e-9, 1e-9, 3e-9}, {0, 0.5, 1, 1.8}, 0.9, true, 0, 3e-9), std::invalid_argument);
  EXPECT_THROW(crossings({0, 1e-9, 2e-9}, {0, 1.8}, 0.9, true, 0, 2e-9), std::invalid_argument);
  EXPECT_THROW(crossings({0}, {0}, 0.9, true, 0, 2e-9), std::invalid_argument);
}

// Input crosses 50% at 60 ps
TEST(MeasureEdge, Rise) {
  const Edge edge = measure_edge(rise_time, rise_values, vdd, true, 60 * ps, 0, 600 * ps, Thresholds{});
  EXPECT_NEAR(edge.delay, 160 * ps, 1e-3 * ps);
  EXPECT_NEAR(edge.transition, 130 * ps, 1e-3 * ps);
}

TEST(MeasureEdge, Fall) {
  const Edge edge = measure_edge(fall_time, fall_values, vdd, false, 60 * ps, 0, 600 * ps, Thresholds{});
  EXPECT_NEAR(edge.delay, 110 * ps, 1e-3 * ps);
  EXPECT_NEAR(edge.transition, 105 * ps, 1e-3 * ps);
}

// 10% to 90% on the same rise: 0.18 V at 125 ps, 1.62 V at 300 ps; delay at 40% (0.72 V) is 200 ps
TEST(MeasureEdge, ThresholdsFromTheHeader) {
  const Thresholds wide{0.5, 0.4, 0.1, 0.9};
  const Edge edge = measure_edge(rise_time, rise_values, vdd, true, 60 * ps, 0, 600 * ps, wide);
  EXPECT_NEAR(edge.delay, 140 * ps, 1e-3 * ps);
  EXPECT_NEAR(edge.transition, 175 * ps, 1e-3 * ps);
}

// A bump to 40% before the edge and a dip below 80% after it: the slew runs from the last 20%
// crossing before 50% (175 ps) to the first 80% crossing after it (280 ps).
TEST(MeasureEdge, SlewCrossingsNearestTheEdge) {
  const std::vector<double> time = {0, 100 * ps, 125 * ps, 150 * ps, 200 * ps, 300 * ps, 350 * ps, 400 * ps, 500 * ps};
  const std::vector<double> values = {0, 0, 0.72, 0, 0.72, 1.62, 1.26, 1.8, 1.8};
  const Edge edge = measure_edge(time, values, vdd, true, 60 * ps, 0, 500 * ps, Thresholds{});
  EXPECT_NEAR(edge.delay, 160 * ps, 1e-3 * ps);
  EXPECT_NEAR(edge.transition, 105 * ps, 1e-3 * ps);
}

TEST(MeasureEdge, WrongDirectionThrows) {
  EXPECT_THROW(measure_edge(rise_time, rise_values, vdd, false, 60 * ps, 0, 600 * ps, Thresholds{}), std::runtime_error);
  EXPECT_THROW(measure_edge(fall_time, fall_values, vdd, true, 60 * ps, 0, 600 * ps, Thresholds{}), std::runtime_error);
}

// Up past 50%, back below it, then up for good
TEST(MeasureEdge, GlitchThrows) {
  const std::vector<double> time = {0, 100 * ps, 150 * ps, 200 * ps, 300 * ps, 400 * ps};
  const std::vector<double> values = {0, 0, 1.1, 0.6, 1.8, 1.8};
  EXPECT_THROW(measure_edge(time, values, vdd, true, 60 * ps, 0, 400 * ps, Thresholds{}), std::runtime_error);
}

// Stops at 1.3 V, 72% of the swing
TEST(MeasureEdge, ShortOfEightyPercentThrows) {
  const std::vector<double> time = {0, 100 * ps, 300 * ps, 600 * ps};
  const std::vector<double> values = {0, 0, 1.3, 1.3};
  EXPECT_THROW(measure_edge(time, values, vdd, true, 60 * ps, 0, 600 * ps, Thresholds{}), std::runtime_error);
}

// The 80% crossing at 280 ps must lie inside the window
TEST(MeasureEdge, WindowEdge) {
  const double fs = 1e-15;
  EXPECT_NO_THROW(measure_edge(rise_time, rise_values, vdd, true, 60 * ps, 0, 280 * ps + fs, Thresholds{}));
  EXPECT_THROW(measure_edge(rise_time, rise_values, vdd, true, 60 * ps, 0, 280 * ps - fs, Thresholds{}), std::runtime_error);
  EXPECT_NO_THROW(measure_edge(rise_time, rise_values, vdd, true, 60 * ps, 150 * ps - fs, 600 * ps, Thresholds{}));
  EXPECT_THROW(measure_edge(rise_time, rise_values, vdd, true, 60 * ps, 150 * ps + fs, 600 * ps, Thresholds{}), std::runtime_error);
}

TEST(ValueAt, InsideAndAtEnds) {
  EXPECT_DOUBLE_EQ(value_at(ramp_time, ramp_values, 1.25e-9), 0.45);
  EXPECT_DOUBLE_EQ(value_at(ramp_time, ramp_values, 0), 0);
  EXPECT_DOUBLE_EQ(value_at(ramp_time, ramp_values, 2e-9), 1.8);
  EXPECT_DOUBLE_EQ(value_at(ramp_time, ramp_values, 3e-9), 1.8);
}

TEST(ValueAt, OutsideThrows) {
  EXPECT_THROW(value_at(ramp_time, ramp_values, -1e-15), std::invalid_argument);
  EXPECT_THROW(value_at(ramp_time, ramp_values, 3e-9 + 1e-15), std::invalid_argument);
  EXPECT_THROW(value_at({}, {}, 0), std::invalid_argument);
}
