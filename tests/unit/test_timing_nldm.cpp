#include <gtest/gtest.h>

#include "support.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "files.h"
#include "kit.h"
#include "timing/nldm.h"

using namespace opgate::timing;
using opgate::LibertyHeader;
using opgate::test::batch_output;
using opgate::test::printed;

namespace {

const LibertyHeader& tt_header() {
  static const LibertyHeader header =
      opgate::read_liberty_header(opgate::kit_liberty(opgate::test::sky130hd(), opgate::corner_by_name("tt")));
  return header;
}

// The kit header with one attribute rewritten
LibertyHeader header_with(const std::string& name, const std::string& value) {
  LibertyHeader header = tt_header();
  bool found = false;
  for (auto& [key, text] : header.simple)
    if (key == name) {
      text = value;
      found = true;
    }
  if (!found) throw std::runtime_error("the kit header has no " + name);
  return header;
}

Edge edge(double delay, double transition) { return {delay, transition}; }


}  // namespace

// The kit's own slew index of every sky130_fd_sc_hd table, in ns
TEST(NldmGrid, GeometricMatchesKitIndex) {
  const std::vector<double> kit = {0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5};
  const auto slews = geometric(0.01e-9, 1.5e-9, 7);
  ASSERT_EQ(slews.size(), kit.size());
  for (size_t k = 0; k < kit.size(); ++k) EXPECT_NEAR(slews[k] / 1e-9, kit[k], 1e-6 * kit[k]) << k;
  EXPECT_EQ(slews.back(), 1.5e-9);
}

TEST(NldmGrid, GeometricRefusesBadEnds) {
  EXPECT_THROW(geometric(0, 1e-9, 7), std::invalid_argument);
  EXPECT_THROW(geometric(1e-9, 1e-9, 7), std::invalid_argument);
  EXPECT_THROW(geometric(1e-11, 1e-9, 1), std::invalid_argument);
}

// 0.3 ns at 2 fF and 0.7 ns at 6 fF reach 1.5 ns at 14 fF
TEST(NldmLoadSearch, LoadForTransitionEitherOrder) {
  const double forward = load_for_transition(2e-15, 0.3e-9, 6e-15, 0.7e-9, 1.5e-9);
  const double backward = load_for_transition(6e-15, 0.7e-9, 2e-15, 0.3e-9, 1.5e-9);
  EXPECT_NEAR(forward, 14e-15, 1e-9 * 14e-15);
  EXPECT_NEAR(backward, 14e-15, 1e-9 * 14e-15);
}

TEST(NldmLoadSearch, FlatOrFallingLineThrows) {
  EXPECT_THROW(load_for_transition(2e-15, 0.5e-9, 6e-15, 0.5e-9, 1.5e-9), std::runtime_error);
  EXPECT_THROW(load_for_transition(2e-15, 0.7e-9, 6e-15, 0.3e-9, 1.5e-9), std::runtime_error);
  EXPECT_THROW(load_for_transition(6e-15, 0.3e-9, 2e-15, 0.7e-9, 1.5e-9), std::runtime_error);
  EXPECT_THROW(load_for_transition(4e-15, 0.3e-9, 4e-15, 0.7e-9, 1.5e-9), std::runtime_error);
}

// Transition, not delay, decides; the slow edge is found first and last in the list
TEST(NldmLoadSearch, SlowestTransition) {
  EXPECT_DOUBLE_EQ(slowest_transition({edge(0.9e-9, 0.2e-9), edge(0.1e-9, 0.6e-9), edge(0.3e-9, 0.4e-9)}), 0.6e-9);
  EXPECT_DOUBLE_EQ(slowest_transition({edge(0.1e-9, 0.6e-9), edge(0.9e-9, 0.2e-9)}), 0.6e-9);
  EXPECT_DOUBLE_EQ(slowest_transition({edge(0.9e-9, 0.2e-9), edge(0.1e-9, 0.6e-9)}), 0.6e-9);
  EXPECT_EQ(slowest_transition({}), 0);
}

// A positive arc's input rise gives the output rise, a negative arc's gives the output fall
TEST(NldmTables, OutputEdgesBySense) {
  const Edge input_rise = edge(0.12e-9, 0.05e-9), input_fall = edge(0.27e-9, 0.08e-9);

  const auto positive = output_edges(true, input_rise, input_fall);
  EXPECT_EQ(positive.rise.delay, 0.12e-9);
  EXPECT_EQ(positive.rise.transition, 0.05e-9);
  EXPECT_EQ(positive.fall.delay, 0.27e-9);
  EXPECT_EQ(positive.fall.transition, 0.08e-9);

  const auto negative = output_edges(false, input_rise, input_fall);
  EXPECT_EQ(negative.rise.delay, 0.27e-9);
  EXPECT_EQ(negative.rise.transition, 0.08e-9);
  EXPECT_EQ(negative.fall.delay, 0.12e-9);
  EXPECT_EQ(negative.fall.transition, 0.05e-9);
}

TEST(NldmHeader, KitThresholds) {
  const Thresholds thresholds = header_thresholds(tt_header());
  EXPECT_DOUBLE_EQ(thresholds.input, 0.5);
  EXPECT_DOUBLE_EQ(thresholds.output, 0.5);
  EXPECT_DOUBLE_EQ(thresholds.slew_low, 0.2);
  EXPECT_DOUBLE_EQ(thresholds.slew_high, 0.8);
}

TEST(NldmHeader, UnhandledHeadersThrow) {
  EXPECT_THROW(header_thresholds(header_with("slew_derate_from_library", "0.5")), std::runtime_error);
  EXPECT_THROW(header_thresholds(header_with("input_threshold_pct_rise", "40")), std::runtime_error);
  EXPECT_THROW(header_thresholds(header_with("slew_upper_threshold_pct_fall", "70")), std::runtime_error);
  EXPECT_THROW(header_thresholds(header_with("output_threshold_pct_fall", "fifty")), std::runtime_error);

  // rise and fall agree but 20% to 80% no longer brackets 90%
  LibertyHeader high = header_with("output_threshold_pct_rise", "90");
  for (auto& [key, text] : high.simple)
    if (key == "output_threshold_pct_fall") text = "90";
  EXPECT_THROW(header_thresholds(high), std::runtime_error);
}

TEST(NldmDeck, RampPoints) {
  EXPECT_EQ(ramp_points(1.8, 5e-11, 1e-10, true), "0 0 5e-11 0 1.5e-10 1.8");
  EXPECT_EQ(ramp_points(1.8, 5e-11, 1e-10, false), "0 1.8 5e-11 1.8 1.5e-10 0");
}

// fa_1 A to COUT when B&!CIN at the third slew and the fourth COUT load, against
// tests/cases/second_simulation/fa_1_delay.sp with a 0.5 ps step. Here cell_fall is about
// 0.30 ns and cell_rise 0.16 ns, and fall_transition is 22% below rise_transition, so a
// swapped edge or a factor of 2 shows at 2%.
TEST(SecondSimulation, FullAdderDelayAtOneGridPoint) {
  const auto timing = opgate::read_results(std::string(OPGATE_SOURCE_DIR) + "/build/char/plain/tt/fa_1.timing.json");

  // The deck's ramp is written for the third slew of the base grid, and the load is the fourth
  // of COUT's base axis. Points added between them move their indices.
  const auto slews = timing.at("slews").get<std::vector<double>>();
  const auto row = std::find_if(slews.begin(), slews.end(), [](double slew) { return std::abs(slew / 0.0531329e-9 - 1) < 1e-6; });
  ASSERT_NE(row, slews.end());
  const size_t i = static_cast<size_t>(row - slews.begin());
  double load = 0;
  size_t k = 0;
  for (const auto& output : timing.at("outputs"))
    if (output.at("pin") == "COUT") {
      const auto loads = output.at("loads").get<std::vector<double>>();
      load = geometric(first_load, output.at("max_capacitance").get<double>(), grid_points).at(3);
      const auto column = std::find_if(loads.begin(), loads.end(), [&](double value) { return std::abs(value / load - 1) < 1e-9; });
      ASSERT_NE(column, loads.end());
      k = static_cast<size_t>(column - loads.begin());
    }
  ASSERT_GT(load, 0);
  const nlohmann::json* arc = nullptr;
  for (const auto& entry : timing.at("arcs"))
    if (entry.at("output") == "COUT" && entry.at("related") == "A" && entry.at("when") == "B&!CIN") arc = &entry;
  ASSERT_NE(arc, nullptr);
  ASSERT_EQ(arc->at("sense"), "positive_unate");

  const double cell_rise = arc->at("cell_rise")[i][k].get<double>(), cell_fall = arc->at("cell_fall")[i][k].get<double>();
  ASSERT_GT(std::abs(cell_fall - cell_rise), 0.2 * cell_rise);

  char load_text[40];
  std::snprintf(load_text, sizeof load_text, "%.9g", load);
  const std::string output = batch_output("fa_1_delay.sp", {{"LOAD", load_text}});
  EXPECT_NEAR(cell_rise / printed(output, "delay_rise"), 1.0, 0.02) << "batch " << printed(output, "delay_rise") << " s";
  EXPECT_NEAR(cell_fall / printed(output, "delay_fall"), 1.0, 0.02) << "batch " << printed(output, "delay_fall") << " s";
  EXPECT_NEAR(arc->at("rise_transition")[i][k].get<double>() / printed(output, "transition_rise"), 1.0, 0.02);
  EXPECT_NEAR(arc->at("fall_transition")[i][k].get<double>() / printed(output, "transition_fall"), 1.0, 0.02);
}

TEST(NldmLoadSearch, StopsWithinOnePercentEitherSide) {
  EXPECT_TRUE(near_max_transition(1.5e-9 * 1.0099, 1.5e-9));
  EXPECT_TRUE(near_max_transition(1.5e-9 * 0.9901, 1.5e-9));
  EXPECT_FALSE(near_max_transition(1.5e-9 * 1.0101, 1.5e-9));
  EXPECT_FALSE(near_max_transition(1.5e-9 * 0.9899, 1.5e-9));
}
