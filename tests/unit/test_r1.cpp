#include <gtest/gtest.h>

#include <cmath>

#include "wakeup/r1.h"
#include "support.h"

using opgate::cluster::R1Point;
using opgate::cluster::steady_state;
using opgate::cluster::tolerance_move;
using opgate::cluster::worst_of;
using opgate::test::error_of;

namespace {

// a profile that rises steeply near the top, 1 nA at 1.8 V
double profile(double volts) { return 1e-9 * std::pow(volts / 1.8, 3) + 2e-11 * volts; }

// Bisection written out here, on VV itself
double hand_root(double rlin) {
  double low = 0, high = 1.8;
  for (int k = 0; k < 200; ++k) {
    const double middle = 0.5 * (low + high);
    ((1.8 - middle) / rlin - profile(middle) > 0 ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

}  // namespace

TEST(R1, RootAgainstHandBisection) {
  // a resistance so large that the drop is tens of millivolts and VV keeps its digits
  const double rlin = 2e7;
  const auto solved = steady_state(profile, rlin, 1.8);
  const double hand = hand_root(rlin);
  EXPECT_NEAR(solved.r1, hand, 1e-12);
  EXPECT_NEAR(solved.drop, 1.8 - hand, 1e-12);
  EXPECT_GT(solved.drop, 0.01);
}

TEST(R1, DropOfALowResistanceKeepsItsDigits) {
  // 907 ohm and 1.04 nA: about 0.94 uV, where 1.8 - VV would keep only ten digits
  const double rlin = 907.44;
  const auto solved = steady_state(profile, rlin, 1.8);
  double expected = 0;
  for (int k = 0; k < 10; ++k) expected = rlin * profile(1.8 - expected);
  EXPECT_NEAR(solved.drop / expected, 1.0, 1e-9);
  // the hand value Rlin I(Vdd) is 1.5 ppm off, from the profile's slope over the drop
  EXPECT_NEAR(solved.drop / (rlin * profile(1.8)), 1.0, 1e-5);
  EXPECT_DOUBLE_EQ(solved.r1, 1.8 - solved.drop);
}

TEST(R1, RootMeetsTheFirstCrossingFromVsleep) {
  // current above the switch line between 0.6 and 1.2 V and below it elsewhere: the rail stops at 0.6 V
  auto humped = [](double volts) { return volts > 0.6 && volts < 1.2 ? 2e-3 : 1e-9; };
  const auto solved = steady_state(humped, 1e3, 1.8);
  EXPECT_NEAR(solved.r1, 0.6, 1e-9);
}

TEST(R1, NoRootFails) {
  // more current than the switch can carry at any VV
  auto heavy = [](double) { return 1.0; };
  EXPECT_NE(error_of([&] { steady_state(heavy, 1e3, 1.8); }).find("no root of the r1 equation in (0, 1.8) V"), std::string::npos);
  // a profile that draws nothing at Vdd: the root is Vdd itself
  auto none = [](double) { return 0.0; };
  EXPECT_NE(error_of([&] { steady_state(none, 1e3, 1.8); }).find("no root"), std::string::npos);
  // negative current at Vdd
  auto negative = [](double) { return -1e-9; };
  EXPECT_NE(error_of([&] { steady_state(negative, 1e3, 1.8); }).find("no root"), std::string::npos);
}

TEST(R1, BadArgumentsFail) {
  EXPECT_NE(error_of([&] { steady_state(profile, 0, 1.8); }).find("not a positive number"), std::string::npos);
  EXPECT_NE(error_of([&] { steady_state(profile, -5, 1.8); }).find("not a positive number"), std::string::npos);
  EXPECT_NE(error_of([&] { steady_state(profile, std::nan(""), 1.8); }).find("not a positive number"), std::string::npos);
  EXPECT_NE(error_of([&] { steady_state(profile, 1e3, 1.8, 1.8); }).find("not below Vdd"), std::string::npos);
}

TEST(R1, ToleranceRuleAtOnePercent) {
  // just inside and just past 1% of the tighter drop
  EXPECT_TRUE(tolerance_move(1.0099e-6, 1e-6).held());
  EXPECT_FALSE(tolerance_move(1.0101e-6, 1e-6).held());
  EXPECT_TRUE(tolerance_move(0.9901e-6, 1e-6).held());
  EXPECT_FALSE(tolerance_move(0.9899e-6, 1e-6).held());
  EXPECT_DOUBLE_EQ(tolerance_move(1.0101e-6, 1e-6).drop, 1e-6);
  EXPECT_NE(error_of([] { tolerance_move(0, 1e-6); }).find("not positive"), std::string::npos);
  EXPECT_NE(error_of([] { tolerance_move(1e-6, -1e-9); }).find("not positive"), std::string::npos);
}

TEST(R1, WorstInBothOrders) {
  const R1Point small{"small", 1.7999990, 1.7999991, 1.0e-6, 0.9e-6};  // drop 11.1%
  const R1Point large{"large", 1.7999980, 1.7999991, 2.0e-6, 0.9e-6};  // drop 122%
  for (const auto& order : {std::vector<R1Point>{small, large}, std::vector<R1Point>{large, small}}) {
    const auto worst = worst_of(order, &R1Point::drop_error);
    EXPECT_EQ(order[worst.index].label, "large");
    EXPECT_NEAR(worst.error, 1.1e-6 / 0.9e-6, 1e-9);
    EXPECT_EQ(order[worst_of(order, &R1Point::r1_error).index].label, "large");
  }
  EXPECT_NE(error_of([] { worst_of({}, &R1Point::r1_error); }).find("no switch configuration"), std::string::npos);
}
