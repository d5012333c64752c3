#include "figures.h"

#include <gtest/gtest.h>

#include <limits>
#include <stdexcept>
#include <vector>

using opgate::least;
using opgate::median;
using opgate::Named;
using opgate::relative_error_pct;
using opgate::unseen_error_over_bound;
using opgate::worst;

namespace {
const double nan = std::numeric_limits<double>::quiet_NaN();
}

TEST(FiguresPick, WorstEitherOrder) {
  EXPECT_EQ(worst({{"a", 1}, {"b", 2}}).name, "b");
  EXPECT_EQ(worst({{"b", 2}, {"a", 1}}).name, "b");
  EXPECT_DOUBLE_EQ(worst({{"a", 1}, {"b", 2}}).value, 2);
  EXPECT_EQ(worst({{"a", -3}, {"b", -1}, {"c", -2}}).name, "b");
}

TEST(FiguresPick, LeastEitherOrder) {
  EXPECT_EQ(least({{"a", 1}, {"b", 2}}).name, "a");
  EXPECT_EQ(least({{"b", 2}, {"a", 1}}).name, "a");
  EXPECT_DOUBLE_EQ(least({{"b", 2}, {"a", 1}}).value, 1);
  EXPECT_EQ(least({{"a", 3}, {"b", 5}, {"c", -4}}).name, "c");
}

TEST(FiguresPick, SingleItem) {
  EXPECT_EQ(worst({{"only", 7}}).name, "only");
  EXPECT_EQ(least({{"only", 7}}).name, "only");
}

TEST(FiguresPick, EmptyOrNaNThrows) {
  EXPECT_THROW(worst({}), std::invalid_argument);
  EXPECT_THROW(least({}), std::invalid_argument);
  EXPECT_THROW(worst({{"a", 1}, {"b", nan}}), std::invalid_argument);
  EXPECT_THROW(least({{"a", nan}, {"b", 1}}), std::invalid_argument);
}

TEST(FiguresMedian, OddEvenUnsorted) {
  EXPECT_DOUBLE_EQ(median({3, 1, 2}), 2);
  EXPECT_DOUBLE_EQ(median({4, 1, 3, 2}), 2.5);
  EXPECT_DOUBLE_EQ(median({5}), 5);
  EXPECT_DOUBLE_EQ(median({0.9, 0.1}), 0.5);
}

TEST(FiguresMedian, EmptyOrNaNThrows) {
  EXPECT_THROW(median({}), std::invalid_argument);
  EXPECT_THROW(median({1, nan, 2}), std::invalid_argument);
}

TEST(FiguresUnseen, FivePercentBound) {
  // 5% of 1 nA is 50 pA, above the 10 pA floor
  EXPECT_LT(unseen_error_over_bound(1.0499e-9, 1e-9), 1);
  EXPECT_GT(unseen_error_over_bound(1.0501e-9, 1e-9), 1);
  EXPECT_LT(unseen_error_over_bound(0.9501e-9, 1e-9), 1);
  EXPECT_GT(unseen_error_over_bound(0.9499e-9, 1e-9), 1);
  EXPECT_NEAR(unseen_error_over_bound(1.025e-9, 1e-9), 0.5, 1e-9);
}

TEST(FiguresUnseen, TenPicoampBound) {
  // 5% of 50 pA is 2.5 pA, so the 10 pA bound applies
  EXPECT_LT(unseen_error_over_bound(59.99e-12, 50e-12), 1);
  EXPECT_GT(unseen_error_over_bound(60.01e-12, 50e-12), 1);
  EXPECT_LT(unseen_error_over_bound(40.01e-12, 50e-12), 1);
  EXPECT_GT(unseen_error_over_bound(39.99e-12, 50e-12), 1);
  EXPECT_NEAR(unseen_error_over_bound(-5e-12, 0), 0.5, 1e-9);
}

TEST(FiguresUnseen, NonFiniteThrows) {
  EXPECT_THROW(unseen_error_over_bound(nan, 1e-12), std::invalid_argument);
  EXPECT_THROW(unseen_error_over_bound(1e-12, nan), std::invalid_argument);
  EXPECT_THROW(unseen_error_over_bound(std::numeric_limits<double>::infinity(), 1e-12), std::invalid_argument);
}

TEST(FiguresRelative, Percent) {
  EXPECT_NEAR(relative_error_pct(110, 100), 10, 1e-12);
  EXPECT_NEAR(relative_error_pct(90, 100), 10, 1e-12);
  EXPECT_NEAR(relative_error_pct(-1.5, -1), 50, 1e-12);
}

TEST(FiguresRelative, ZeroOrNonFiniteThrows) {
  EXPECT_THROW(relative_error_pct(1, 0), std::invalid_argument);
  EXPECT_THROW(relative_error_pct(nan, 1), std::invalid_argument);
  EXPECT_THROW(relative_error_pct(1, nan), std::invalid_argument);
}
