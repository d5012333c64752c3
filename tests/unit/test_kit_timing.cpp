#include <gtest/gtest.h>

#include "support.h"

#include <algorithm>
#include <filesystem>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "kit.h"
#include "liberty/parser.h"
#include "timing/kit_timing.h"

namespace fs = std::filesystem;
using namespace opgate::timing;
using nlohmann::json;
using opgate::test::error_of;

namespace {

const fs::path kSmall = fs::path(OPGATE_TEST_CASES) / "kit_timing" / "small.lib";

fs::path tt_liberty() { return opgate::kit_liberty(opgate::test::sky130hd(), opgate::corner_by_name("tt")); }

// The kit's full Liberty is parsed once here for the whole file.
const opgate::liberty::Group& tt_library() {
  static const opgate::liberty::Group library = opgate::liberty::parse_file(tt_liberty());
  return library;
}

std::vector<KitArc> kit_cell(const std::string& cell) {
  return read_kit_timing(tt_library(), tt_liberty().string(), "sky130_fd_sc_hd__" + cell);
}

const KitArc& find_arc(const std::vector<KitArc>& arcs, const std::string& output, const std::string& related,
                       const std::string& sense) {
  auto found = std::find_if(arcs.begin(), arcs.end(), [&](const KitArc& arc) {
    return arc.output == output && arc.related == related && arc.sense == sense;
  });
  if (found == arcs.end()) throw std::runtime_error("test lookup found no arc " + related + " -> " + output);
  return *found;
}

void expect_near_all(const std::vector<double>& actual, const std::vector<double>& expected, double tolerance) {
  ASSERT_EQ(actual.size(), expected.size());
  for (size_t k = 0; k < actual.size(); ++k) EXPECT_NEAR(actual[k], expected[k], tolerance) << k;
}

bool mentions(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// Kit table in SI, slews 10, 20, 40 ps by loads 1, 2, 4 fF, values in ps:
//             1 fF  2 fF  4 fF
//    10 ps    100   110   130
//    20 ps    120   135   160
//    40 ps    150   170   210
Table kit_grid() {
  return {{10e-12, 20e-12, 40e-12},
          {1e-15, 2e-15, 4e-15},
          {{100e-12, 110e-12, 130e-12}, {120e-12, 135e-12, 160e-12}, {150e-12, 170e-12, 210e-12}}};
}

KitArc kit_arc(const std::string& output, const std::string& related, const std::string& when,
               const std::string& sense, const Table& table) {
  return {output, related, when, sense, {{"cell_rise", table}}};
}

// Our side on a grid of kit points, each value the kit's times (1 + error / 100)
json ours_on_grid(const std::vector<double>& slews, const std::vector<double>& loads,
                  const std::vector<double>& errors_pct) {
  Table kit = kit_grid();
  json matrix = json::array();
  size_t next = 0;
  for (double slew : slews) {
    json row = json::array();
    for (double load : loads) row.push_back(kit.at(slew, load) * (1 + errors_pct.at(next++) / 100));
    matrix.push_back(row);
  }
  return {{"cell", "demo"},
          {"slews", slews},
          {"outputs", {{{"pin", "Y"}, {"loads", loads}, {"max_capacitance", 4e-15}}}},
          {"arcs", {{{"output", "Y"}, {"related", "A"}, {"when", ""}, {"sense", "positive_unate"}, {"cell_rise", matrix}}}}};
}

double median_of(const std::vector<double>& slews, const std::vector<double>& loads,
                 const std::vector<double>& errors_pct) {
  std::vector<KitArc> kit = {kit_arc("Y", "A", "", "positive_unate", kit_grid())};
  return compare_timing_with_kit(ours_on_grid(slews, loads, errors_pct), kit).median_abs_error_pct;
}

// One value everywhere, so the lookup shows which kit group was taken
Table flat(double seconds) { return {{1e-11, 2e-11}, {1e-15, 2e-15}, {{seconds, seconds}, {seconds, seconds}}}; }

json ours_one_point(const std::string& related, const std::string& when, const std::string& sense) {
  return {{"cell", "demo"},
          {"slews", {1.5e-11}},
          {"outputs", {{{"pin", "Y"}, {"loads", {1.5e-15}}}}},
          {"arcs",
           {{{"output", "Y"}, {"related", related}, {"when", when}, {"sense", sense}, {"cell_rise", {{1e-10}}}}}}};
}

}  // namespace

// Values are the kit's own: fa_1 COUT from A cell_rise 0.1233580 and 1.4043513 ns at the grid
// corners, loads up to 0.1565650 pF, and mux2i_2 Y from A0 cell_fall 0.0367435 ns.
TEST(KitTiming, FullAdderGroups) {
  std::vector<KitArc> arcs = kit_cell("fa_1");
  ASSERT_EQ(arcs.size(), 9u);
  EXPECT_EQ(std::count_if(arcs.begin(), arcs.end(), [](const KitArc& arc) { return arc.output == "COUT"; }), 3);
  for (const KitArc& arc : arcs) {
    EXPECT_EQ(arc.when, "");
    EXPECT_EQ(arc.tables.size(), 4u) << arc.related << " -> " << arc.output;
  }

  const Table& rise = find_arc(arcs, "COUT", "A", "positive_unate").tables.at("cell_rise");
  ASSERT_EQ(rise.index_1.size(), 7u);
  ASSERT_EQ(rise.index_2.size(), 7u);
  EXPECT_NEAR(rise.values[0][0], 0.1233580e-9, 1e-18);
  EXPECT_NEAR(rise.values[6][6], 1.4043513e-9, 1e-18);
  EXPECT_NEAR(rise.index_1.front(), 0.01e-9, 1e-20);
  EXPECT_NEAR(rise.index_2.back(), 0.1565650e-12, 1e-22);
  EXPECT_NEAR(rise.at(rise.index_1.front(), rise.index_2.front()), 0.1233580e-9, 1e-18);

  EXPECT_NO_THROW(find_arc(arcs, "SUM", "CIN", "positive_unate"));
  EXPECT_NO_THROW(find_arc(arcs, "SUM", "CIN", "negative_unate"));
}

TEST(KitTiming, MuxGroups) {
  std::vector<KitArc> arcs = kit_cell("mux2i_2");
  ASSERT_EQ(arcs.size(), 4u);
  const KitArc& from_a0 = find_arc(arcs, "Y", "A0", "negative_unate");
  EXPECT_NEAR(from_a0.tables.at("cell_fall").values[0][0], 0.0367435e-9, 1e-18);
  EXPECT_NEAR(from_a0.tables.at("cell_fall").index_2.back(), 0.1080420e-12, 1e-22);
  EXPECT_NO_THROW(find_arc(arcs, "Y", "S", "positive_unate"));
  EXPECT_NO_THROW(find_arc(arcs, "Y", "S", "negative_unate"));
}

// SUM from A has a positive and a negative group and no when; our sense picks the one
// whose values we copied, so every error is zero.
TEST(KitTiming, SenseSelectsBetweenTheKitSumGroups) {
  std::vector<KitArc> arcs = kit_cell("fa_1");
  const Table& negative = find_arc(arcs, "SUM", "A", "negative_unate").tables.at("cell_fall");
  json ours = {{"cell", "fa_1"},
               {"slews", negative.index_1},
               {"outputs", {{{"pin", "SUM"}, {"loads", negative.index_2}, {"max_capacitance", 1.5e-13}}}},
               {"arcs",
                {{{"output", "SUM"}, {"related", "A"}, {"when", "B&!CIN"}, {"sense", "negative_unate"},
                  {"cell_fall", negative.values}}}}};
  TimingComparison comparison = compare_timing_with_kit(ours, arcs);
  EXPECT_EQ(comparison.points.size(), 49u);
  EXPECT_NEAR(comparison.median_abs_error_pct, 0, 1e-9);

  ours["arcs"][0]["sense"] = "non_unate";
  EXPECT_TRUE(mentions(error_of([&] { compare_timing_with_kit(ours, arcs); }), "2 timing groups for fa_1 A -> SUM"));
}

TEST(KitTiming, SmallFileInSeconds) {
  std::vector<KitArc> arcs = read_kit_timing(kSmall, "demo_buf");
  ASSERT_EQ(arcs.size(), 2u);

  const KitArc& from_a = arcs[0];
  EXPECT_EQ(from_a.output, "X");
  EXPECT_EQ(from_a.related, "A");
  EXPECT_EQ(from_a.when, "");
  EXPECT_EQ(from_a.sense, "positive_unate");
  ASSERT_EQ(from_a.tables.size(), 2u);

  // cell_rise takes its index from the template, cell_fall has its own
  const Table& rise = from_a.tables.at("cell_rise");
  expect_near_all(rise.index_1, {0.01e-9, 0.1e-9}, 1e-20);
  expect_near_all(rise.index_2, {1e-15, 2e-15, 4e-15}, 1e-24);
  EXPECT_DOUBLE_EQ(rise.values[1][2], 0.12e-9);
  const Table& fall = from_a.tables.at("cell_fall");
  expect_near_all(fall.index_1, {0.02e-9, 0.2e-9}, 1e-20);
  expect_near_all(fall.index_2, {0.5e-15, 1.5e-15, 3e-15}, 1e-24);
  EXPECT_DOUBLE_EQ(fall.values[0][1], 0.05e-9);

  EXPECT_EQ(arcs[1].related, "EN");
  EXPECT_EQ(arcs[1].when, "A");
}

TEST(KitTiming, ReadErrorsNameFileAndCell) {
  std::string error = error_of([] { read_kit_timing(fs::path(OPGATE_TEST_CASES) / "kit_timing" / "nokit.lib", "demo_buf"); });
  EXPECT_TRUE(mentions(error, "nokit.lib")) << error;
  EXPECT_TRUE(mentions(error, "demo_buf")) << error;

  error = error_of([] { read_kit_timing(kSmall, "nokit"); });
  EXPECT_TRUE(mentions(error, "small.lib: no cell nokit")) << error;

  error = error_of([] { read_kit_timing(kSmall, "demo_garbled"); });
  EXPECT_TRUE(mentions(error, "small.lib: cell demo_garbled pin X")) << error;
  EXPECT_TRUE(mentions(error, "'0.0g9' is not a number")) << error;

  error = error_of([] { read_kit_timing(kSmall, "demo_short"); });
  EXPECT_TRUE(mentions(error, "cell demo_short")) << error;
  EXPECT_TRUE(mentions(error, "rise_transition: values has 1 rows, index_1 has 2 points")) << error;

  error = error_of([] { read_kit_timing(kSmall, "demo_swapped"); });
  EXPECT_TRUE(mentions(error, "swapped_2_2 has variables (total_output_net_capacitance")) << error;
}

// Kit values at our points (see kit_grid):
//   15 ps, 2 fF  rows 10 and 20 ps halfway on the 2 fF column: (110 + 135) / 2 = 122.5
//   15 ps, 5 fF  1.5 intervals along 2..4 fF: 110 + 1.5 * 20 = 140 and 135 + 1.5 * 25 = 172.5, halfway 156.25
//   40 ps, 2 fF  grid point 170
//   40 ps, 5 fF  170 + 1.5 * 40 = 230
// Ours 134.75, 150, 170 and 276 give +10, -4, 0 and +20 %, so the median of |error| is (4 + 10) / 2 = 7 %.
TEST(KitTiming, CompareWorkedByHand) {
  std::vector<KitArc> kit = {kit_arc("Y", "A", "", "positive_unate", kit_grid())};
  json ours = {{"cell", "demo"},
               {"slews", {15e-12, 40e-12}},
               {"outputs", {{{"pin", "Y"}, {"loads", {2e-15, 5e-15}}, {"max_capacitance", 5e-15}}}},
               {"arcs",
                {{{"output", "Y"}, {"related", "A"}, {"when", "B"}, {"sense", "positive_unate"},
                  {"cell_rise", {{134.75e-12, 150e-12}, {170e-12, 276e-12}}}}}}};

  TimingComparison comparison = compare_timing_with_kit(ours, kit);
  EXPECT_EQ(comparison.cell, "demo");
  ASSERT_EQ(comparison.points.size(), 4u);
  const double kit_values[] = {122.5e-12, 156.25e-12, 170e-12, 230e-12};
  const double errors[] = {10, -4, 0, 20};
  for (size_t k = 0; k < 4; ++k) {
    const PointError& point = comparison.points[k];
    EXPECT_EQ(point.table, "cell_rise");
    EXPECT_EQ(point.when, "B");
    EXPECT_NEAR(point.kit, kit_values[k], 1e-21) << k;
    EXPECT_NEAR(point.error_pct, errors[k], 1e-9) << k;
  }
  EXPECT_DOUBLE_EQ(comparison.points[1].slew, 15e-12);
  EXPECT_DOUBLE_EQ(comparison.points[1].load, 5e-15);
  EXPECT_NEAR(comparison.median_abs_error_pct, 7, 1e-9);

  ours["arcs"][0]["cell_rise"][1] = {170e-12};
  EXPECT_TRUE(mentions(error_of([&] { compare_timing_with_kit(ours, kit); }), "row 1 has 1 entries for 2 loads"));
}

// Odd: |error| sorted 1 3 5 7 12 25 40 60 80, median 12. Even: 4 10 30 50, median 20.
TEST(KitTiming, MedianDoesNotDependOnOrder) {
  const std::vector<double> slews = {10e-12, 20e-12, 40e-12};
  const std::vector<double> loads = {1e-15, 2e-15, 4e-15};
  std::vector<double> odd = {-40, 5, 12, -3, 80, 7, -25, 1, 60};
  EXPECT_NEAR(median_of(slews, loads, odd), 12, 1e-9);
  std::reverse(odd.begin(), odd.end());
  EXPECT_NEAR(median_of(slews, loads, odd), 12, 1e-9);

  const std::vector<double> corners_slew = {10e-12, 40e-12};
  const std::vector<double> corners_load = {1e-15, 4e-15};
  EXPECT_NEAR(median_of(corners_slew, corners_load, {-30, 10, 4, -50}), 20, 1e-9);
  EXPECT_NEAR(median_of(corners_slew, corners_load, {4, -50, -30, 10}), 20, 1e-9);
}

TEST(KitTiming, MatchByWhenThenSense) {
  std::vector<KitArc> kit = {kit_arc("Y", "A", "", "negative_unate", flat(1e-10)),
                             kit_arc("Y", "S", "", "positive_unate", flat(2e-10)),
                             kit_arc("Y", "S", "", "negative_unate", flat(3e-10)),
                             kit_arc("Y", "B", "A", "positive_unate", flat(4e-10)),
                             kit_arc("Y", "B", "!A", "positive_unate", flat(5e-10))};
  auto kit_value = [&](const std::string& related, const std::string& when, const std::string& sense) {
    return compare_timing_with_kit(ours_one_point(related, when, sense), kit).points.at(0).kit;
  };

  EXPECT_DOUBLE_EQ(kit_value("A", "S&!B", "negative_unate"), 1e-10);
  EXPECT_DOUBLE_EQ(kit_value("S", "A&!B", "negative_unate"), 3e-10);
  EXPECT_DOUBLE_EQ(kit_value("S", "!A&B", "positive_unate"), 2e-10);
  EXPECT_DOUBLE_EQ(kit_value("B", "!A", "positive_unate"), 5e-10);

  std::string error = error_of([&] { kit_value("C", "", "positive_unate"); });
  EXPECT_TRUE(mentions(error, "no timing group for demo C -> Y")) << error;
  error = error_of([&] { kit_value("B", "A&S", "positive_unate"); });
  EXPECT_TRUE(mentions(error, "no timing group for demo B -> Y when A&S")) << error;
  error = error_of([&] { kit_value("S", "A&!B", "non_unate"); });
  EXPECT_TRUE(mentions(error, "2 timing groups for demo S -> Y when A&!B")) << error;
}
