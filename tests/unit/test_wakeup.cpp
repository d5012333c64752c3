#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "wakeup/wakeup.h"
#include "support.h"

using opgate::cluster::closed_form;
using opgate::cluster::energy;
using opgate::cluster::ErrorEntry;
using opgate::cluster::falling_crossing;
using opgate::cluster::mean_error;
using opgate::cluster::modelled_rail;
using opgate::cluster::peak;
using opgate::cluster::rising_crossing;
using opgate::cluster::Waveform;
using opgate::test::error_of;

namespace {

bool names(const std::string& message, const std::string& part) { return message.find(part) != std::string::npos; }

const double not_a_number = std::numeric_limits<double>::quiet_NaN();

}  // namespace

// Hand values: tau = 907.44 * 1.25e-12 = 1.1343e-9 s, and the logs from a calculator

TEST(WakeupClosedForm, HandCalculationFromZero) {
  // ln((1.7999996 - 0) / (0.01 * 1.7999996)) = ln(100) = 4.605170186
  const auto form = closed_form(907.44, 1.25e-12, 1.7999996, 0, 1.8);
  EXPECT_NEAR(form.tau / 1.1343e-9, 1.0, 1e-12);
  EXPECT_NEAR(form.twu / 5.223644542e-9, 1.0, 1e-9);

  // (1.8 - 1.7999996) * 4.605170186 = 1.842068074e-6, 0.99 * 1.7999996 = 1.781999604,
  // bracket 1.782001446068, times 1.8 * 1.25e-12 = 2.25e-12
  EXPECT_NEAR(form.ewu / 4.009503254e-12, 1.0, 1e-9);
  EXPECT_DOUBLE_EQ(form.r1, 1.7999996);
  EXPECT_DOUBLE_EQ(form.vsleep, 0);
}

TEST(WakeupClosedForm, HandCalculationFromVsleep) {
  // ln((1.75 - 0.3) / 0.0175) = ln(82.85714286) = 4.417117954
  const auto form = closed_form(907.44, 1.25e-12, 1.75, 0.3, 1.8);
  EXPECT_NEAR(form.twu / 5.010336895e-9, 1.0, 1e-9);

  // (1.8 - 1.75) * 4.417117954 = 0.2208558977, 0.99 * 1.75 - 0.3 = 1.4325,
  // bracket 1.6533558977, times 2.25e-12
  EXPECT_NEAR(form.ewu / 3.720050770e-12, 1.0, 1e-9);
}

TEST(WakeupClosedForm, RailMeetsTheLevelAtTwu) {
  const auto form = closed_form(907.44, 1.25e-12, 1.75, 0.3, 1.8);
  EXPECT_DOUBLE_EQ(modelled_rail(form, 0), 0.3);
  EXPECT_NEAR(modelled_rail(form, form.twu), 0.99 * 1.75, 1e-12);
  EXPECT_NEAR(modelled_rail(form, form.tau), 1.75 - 1.45 * std::exp(-1.0), 1e-12);
  EXPECT_TRUE(names(error_of([&] { modelled_rail(form, -1e-15); }), "wake edge"));
}

TEST(WakeupClosedForm, EwuIsTheEnergyOfTheModelledCurrent) {
  // Vdd times the switch current (Vdd - VV)/Rwu on the modelled rail, from the edge to Twu
  const double rwu = 907.44, vdd = 1.8;
  const auto form = closed_form(rwu, 1.25e-12, 1.75, 0.3, vdd);
  Waveform current{{}, {}, "i(vdd)", "A"};
  const int steps = 20000;
  for (int k = 0; k <= steps; ++k) {
    const double t = form.twu * k / steps;
    current.time.push_back(t);
    current.values.push_back((vdd - modelled_rail(form, t)) / rwu);
  }
  EXPECT_NEAR(energy(current, vdd, 0, form.twu) / form.ewu, 1.0, 1e-7);
}

TEST(WakeupClosedForm, ArgumentsPastTheirLimitsFail) {
  EXPECT_TRUE(names(error_of([] { closed_form(0, 1e-12, 1.7, 0, 1.8); }), "Rwu 0 ohm is not positive"));
  EXPECT_TRUE(names(error_of([] { closed_form(not_a_number, 1e-12, 1.7, 0, 1.8); }), "Rwu nan ohm"));
  EXPECT_TRUE(names(error_of([] { closed_form(1e3, -1e-12, 1.7, 0, 1.8); }), "CL -1e-12 F is not positive"));
  EXPECT_TRUE(names(error_of([] { closed_form(1e3, 1e-12, 1.7, -0.001, 1.8); }), "below 0"));
  EXPECT_TRUE(names(error_of([] { closed_form(1e3, 1e-12, 1.8, 0, 1.8); }), "not in (Vsleep, Vdd)"));
  EXPECT_TRUE(names(error_of([] { closed_form(1e3, 1e-12, 0.3, 0.3, 1.8); }), "not in (Vsleep, Vdd)"));

  // Vsleep just under and just over 0.99 r1 = 1.683 V
  EXPECT_GT(closed_form(1e3, 1e-12, 1.7, 1.682, 1.8).twu, 0);
  EXPECT_TRUE(names(error_of([] { closed_form(1e3, 1e-12, 1.7, 1.684, 1.8); }), "at or above 0.99 r1"));
}

TEST(WakeupCrossing, RisingBetweenSamples) {
  const Waveform rail{{0, 1e-9, 2e-9, 3e-9}, {0, 0.4, 1.2, 1.8}, "v(vv)"};
  EXPECT_NEAR(rising_crossing(rail, 1.0), 1.75e-9, 1e-21);
}

TEST(WakeupCrossing, SampleExactlyAtTheLevel) {
  const Waveform rail{{0, 1e-9, 2e-9, 3e-9}, {0, 0.5, 1.0, 1.5}, "v(vv)"};
  EXPECT_EQ(rising_crossing(rail, 1.0), 2e-9);

  // and as the last sample
  EXPECT_EQ(rising_crossing({{0, 1e-9, 2e-9}, {0, 0.5, 1.0}}, 1.0), 2e-9);
}

TEST(WakeupCrossing, OnlyAfterTheGivenTime) {
  // up through 1 V, back down, and up again
  const Waveform rail{{0, 1e-9, 2e-9, 3e-9, 4e-9}, {0, 1.2, 0.2, 0.6, 1.4}, "v(vv)"};
  EXPECT_NEAR(rising_crossing(rail, 1.0), 1e-9 * 1.0 / 1.2, 1e-21);
  EXPECT_NEAR(rising_crossing(rail, 1.0, 1.5e-9), 3.5e-9, 1e-21);

  // starting between samples, at 0.6 V on the way down
  EXPECT_TRUE(names(error_of([&] { rising_crossing(rail, 0.5, 1.6e-9); }), "already at 0.6 V at 1.6e-09 s"));
  EXPECT_NEAR(rising_crossing(rail, 0.7, 1.6e-9), 3.125e-9, 1e-21);
}

TEST(WakeupCrossing, FallingForSleep) {
  // SLEEP with a glitch to 0.5 V before the edge at 1 ns
  const Waveform sleep{{0, 0.2e-9, 0.4e-9, 1e-9, 1.1e-9, 5e-9}, {1.8, 0.5, 1.8, 1.8, 0, 0}, "v(sleep)"};
  EXPECT_NEAR(falling_crossing(sleep, 0.9), 0.2e-9 * 0.9 / 1.3, 1e-21);
  EXPECT_NEAR(falling_crossing(sleep, 0.9, 0.5e-9), 1.05e-9, 1e-21);
  EXPECT_TRUE(names(error_of([&] { falling_crossing(sleep, 0.9, 2e-9); }), "already at 0 V"));
}

TEST(WakeupCrossing, NeverReachingTheLevelFails) {
  const Waveform rail{{0, 1e-9, 2e-9}, {0, 1.5, 1.7819}, "v(vv)"};
  const auto message = error_of([&] { rising_crossing(rail, 1.782); });
  EXPECT_TRUE(names(message, "v(vv) never rises to 1.782 V")) << message;
  EXPECT_TRUE(names(error_of([&] { rising_crossing(rail, 1.782, 0.5e-9); }), "never rises to 1.782 V after 5e-10 s"));
  EXPECT_TRUE(names(error_of([&] { falling_crossing(rail, -0.1); }), "never falls to -0.1 V"));
  EXPECT_TRUE(names(error_of([&] { rising_crossing(rail, 1.0, 3e-9); }), "no samples after 3e-09 s"));
}

TEST(WakeupCrossing, BadWaveformsFail) {
  EXPECT_TRUE(names(error_of([] { rising_crossing({{0, 2e-9, 1e-9}, {0, 1, 2}}, 0.5); }), "does not ascend at sample 2"));
  EXPECT_TRUE(names(error_of([] { rising_crossing({{0, 1e-9, 1e-9}, {0, 1, 2}}, 0.5); }), "does not ascend"));
  EXPECT_TRUE(names(error_of([] { rising_crossing({{0, 1e-9}, {0, 1, 2}}, 0.5); }), "2 times against 3 values"));
  EXPECT_TRUE(names(error_of([] { rising_crossing({{0}, {0}}, 0.5); }), "fewer than 2"));
  EXPECT_TRUE(names(error_of([] { rising_crossing({{0, 1e-9, 2e-9}, {0, not_a_number, 2}}, 0.5); }), "sample 1 is not finite"));
  EXPECT_TRUE(names(error_of([] { falling_crossing({{0, 1e-9}, {2, 0}}, not_a_number); }), "level nan"));
}

TEST(WakeupEnergy, ConstantCurrent) {
  // 2 mA on samples 0 to 10 ns, from 1 ns to 6.5 ns: 1.8 * 2e-3 * 5.5e-9
  Waveform current{{}, {}, "i(vdd)", "A"};
  for (int k = 0; k <= 10; ++k) {
    current.time.push_back(k * 1e-9);
    current.values.push_back(2e-3);
  }
  EXPECT_NEAR(energy(current, 1.8, 1e-9, 6.5e-9) / 1.98e-11, 1.0, 1e-12);
  EXPECT_NEAR(energy(current, 1.8, 0, 10e-9) / 3.6e-11, 1.0, 1e-12);
}

TEST(WakeupEnergy, EndsInterpolatedBetweenSamples) {
  // 1 mA per ns on samples 0, 2 and 4 ns; from 1 to 3 ns the charge is (9 - 1)/2 * 1e-12 C
  const Waveform current{{0, 2e-9, 4e-9}, {0, 2e-3, 4e-3}, "i(vdd)", "A"};
  EXPECT_NEAR(energy(current, 1.8, 1e-9, 3e-9) / 7.2e-12, 1.0, 1e-12);
}

TEST(WakeupEnergy, BadIntervalsFail) {
  const Waveform current{{0, 1e-9, 10e-9}, {2e-3, 2e-3, 2e-3}, "i(vdd)", "A"};
  EXPECT_TRUE(names(error_of([&] { energy(current, 1.8, 6.5e-9, 1e-9); }), "empty or reversed"));
  EXPECT_TRUE(names(error_of([&] { energy(current, 1.8, 1e-9, 1e-9); }), "empty or reversed"));
  EXPECT_TRUE(names(error_of([&] { energy(current, 1.8, 1e-9, 10.5e-9); }), "outside the samples"));
  EXPECT_TRUE(names(error_of([&] { energy(current, 1.8, -0.5e-9, 1e-9); }), "outside the samples"));
  EXPECT_TRUE(names(error_of([&] { energy(current, not_a_number, 0, 1e-9); }), "Vdd nan V"));
  EXPECT_TRUE(names(error_of([] { energy({{0, 1e-9}, {0, not_a_number}, "i(vdd)", "A"}, 1.8, 0, 1e-9); }), "nan A"));
}

TEST(WakeupPeak, GreatestInBothOrders) {
  EXPECT_DOUBLE_EQ(peak({{0, 1e-9, 2e-9}, {1e-3, 2e-3, 5e-3}}, 0, 2e-9).value, 5e-3);
  EXPECT_DOUBLE_EQ(peak({{0, 1e-9, 2e-9}, {5e-3, 2e-3, 1e-3}}, 0, 2e-9).value, 5e-3);
  EXPECT_DOUBLE_EQ(peak({{0, 1e-9, 2e-9}, {5e-3, 2e-3, 1e-3}}, 0, 2e-9).time, 0);
}

TEST(WakeupPeak, FirstOfEqualMaxima) {
  const auto found = peak({{0, 1e-9, 2e-9, 3e-9, 4e-9}, {0, 3e-3, 1e-3, 3e-3, 2e-3}}, 0, 4e-9);
  EXPECT_EQ(found.time, 1e-9);
  EXPECT_EQ(found.value, 3e-3);
}

TEST(WakeupPeak, OnlyInsideTheInterval) {
  const Waveform current{{0, 1e-9, 2e-9, 3e-9}, {9e-3, 1e-3, 2e-3, 8e-3}, "i(vdd)", "A"};
  EXPECT_EQ(peak(current, 0.5e-9, 2.5e-9).time, 2e-9);
  EXPECT_EQ(peak(current, 1e-9, 3e-9).time, 3e-9);
  EXPECT_TRUE(names(error_of([&] { peak(current, 1.2e-9, 1.8e-9); }), "no sample in"));
  EXPECT_TRUE(names(error_of([&] { peak(current, 2e-9, 1e-9); }), "reversed"));
}

TEST(WakeupMeanError, UnequalErrorsInBothOrders) {
  const ErrorEntry ten{"pfet_01v8 W=4, a=b=0x00", 1.1e-9, 1e-9};
  const ErrorEntry thirty{"pfet_01v8 W=12, a=b=0xFF", 1.4e-12, 2e-12};
  EXPECT_NEAR(ten.error(), 0.1, 1e-12);
  EXPECT_NEAR(thirty.error(), 0.3, 1e-12);
  EXPECT_NEAR(mean_error({ten, thirty}), 0.2, 1e-12);
  EXPECT_NEAR(mean_error({thirty, ten}), 0.2, 1e-12);

  const ErrorEntry fifty{"pfet_01v8_hvt W=4, a=0xA5,b=0x3C", 3e-9, 2e-9};
  EXPECT_NEAR(mean_error({fifty, ten, thirty}), 0.3, 1e-12);
}

TEST(WakeupMeanError, EmptyOrUnmeasuredFails) {
  EXPECT_TRUE(names(error_of([] { mean_error({}); }), "no entries"));
  EXPECT_TRUE(names(error_of([] { mean_error({{"ok", 1, 1}, {"pfet_01v8 W=4", 1e-9, 0}}); }), "pfet_01v8 W=4: the measured value 0"));
  EXPECT_TRUE(names(error_of([] { mean_error({{"pfet_01v8 W=4", 1e-9, -1e-9}}); }), "not positive"));
  EXPECT_TRUE(names(error_of([] { mean_error({{"pfet_01v8 W=4", not_a_number, 1e-9}}); }), "model value nan"));
}
