#include <gtest/gtest.h>

#include "support.h"

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "catalog.h"
#include "leakage/kit_compare.h"

using namespace opgate;
using nlohmann::json;

namespace {

const Cell& fa_1() { return opgate::test::catalog_cell("fa_1"); }

// Our states in catalog order, the kit's in another literal order, both in W
struct Row {
  const char* ours_when;
  const char* kit_when;
  double kit;
};

const std::vector<Row> rows = {
    {"!A&!B&!CIN", "!CIN&!B&!A", 2e-9}, {"!A&!B&CIN", "CIN&!A&!B", 4e-9}, {"!A&B&!CIN", "B&!CIN&!A", 5e-9},
    {"!A&B&CIN", "CIN&B&!A", 8e-9},     {"A&!B&!CIN", "!CIN&A&!B", 10e-9}, {"A&!B&CIN", "!B&CIN&A", 1e-9},
    {"A&B&!CIN", "!CIN & B & A", 2.5e-9}, {"A&B&CIN", "CIN&B&A", 4e-9},
};

std::map<std::string, double> kit_map() {
  std::map<std::string, double> kit{{"1", 4.5e-9}};
  for (const auto& row : rows) kit[row.kit_when] = row.kit;
  return kit;
}

// Ours as kit times (1 + error/100), one error per state in catalog order
json results(const std::vector<double>& errors_pct) {
  json states = json::array();
  for (size_t k = 0; k < rows.size(); ++k)
    states.push_back({{"when", rows[k].ours_when}, {"power_w", rows[k].kit * (1 + errors_pct[k] / 100)}});
  return {{"states", states}};
}

const std::vector<double> mixed = {-50, 20, -10, 0, 10, 30, 60, 100};

}  // namespace

// |errors| sorted: 0 10 10 20 30 50 60 100, so the median of eight is (20 + 30) / 2 = 25%.
// State A&!B&CIN: ours 1.3 nW against the kit's 1 nW, (1.3 - 1) / 1 = +30%.
TEST(KitCompareErrors, MatchArithmetic) {
  auto comparison = compare_with_kit(fa_1(), results(mixed), kit_map());
  EXPECT_EQ(comparison.cell, "fa_1");
  ASSERT_EQ(comparison.states.size(), 8u);
  for (size_t k = 0; k < rows.size(); ++k) {
    EXPECT_EQ(comparison.states[k].when, rows[k].ours_when);
    EXPECT_DOUBLE_EQ(comparison.states[k].kit, rows[k].kit);
    EXPECT_NEAR(comparison.states[k].error_pct, mixed[k], 1e-9) << rows[k].ours_when;
  }
  EXPECT_NEAR(comparison.states[5].ours, 1.3e-9, 1e-21);
  EXPECT_NEAR(comparison.median_abs_error_pct, 25, 1e-9);
  EXPECT_TRUE(comparison.kept());
}

TEST(KitCompareErrors, MedianIgnoresStateOrder) {
  std::vector<double> reversed(mixed.rbegin(), mixed.rend());
  EXPECT_NEAR(compare_with_kit(fa_1(), results(reversed), kit_map()).median_abs_error_pct, 25, 1e-9);

  // |errors| 5 5 5 5 45 45 45 45 in both orders give (5 + 45) / 2 = 25%, kept
  const std::vector<double> low_first = {5, -5, 5, -5, 45, -45, 45, -45};
  const std::vector<double> high_first = {45, -45, 45, -45, 5, -5, 5, -5};
  EXPECT_NEAR(compare_with_kit(fa_1(), results(low_first), kit_map()).median_abs_error_pct, 25, 1e-9);
  EXPECT_NEAR(compare_with_kit(fa_1(), results(high_first), kit_map()).median_abs_error_pct, 25, 1e-9);
}

TEST(KitCompareLimit, JustInsideAndPast) {
  auto inside = compare_with_kit(fa_1(), results(std::vector<double>(8, 39.99)), kit_map());
  EXPECT_NEAR(inside.median_abs_error_pct, 39.99, 1e-9);
  EXPECT_TRUE(inside.kept());

  auto past = compare_with_kit(fa_1(), results(std::vector<double>(8, 40.01)), kit_map());
  EXPECT_NEAR(past.median_abs_error_pct, 40.01, 1e-9);
  EXPECT_FALSE(past.kept());

  auto below = compare_with_kit(fa_1(), results(std::vector<double>(8, -40.01)), kit_map());
  EXPECT_FALSE(below.kept());

  // Four states at 10% and four at 70%: median 40%, on the limit and kept
  auto split = compare_with_kit(fa_1(), results({10, 70, 10, 70, 10, 70, 10, 70}), kit_map());
  EXPECT_NEAR(split.median_abs_error_pct, 40, 1e-9);

  CellComparison exact;
  exact.median_abs_error_pct = 40;
  EXPECT_TRUE(exact.kept());
}

TEST(KitCompareInput, KitLacksState) {
  auto kit = kit_map();
  kit.erase("CIN&B&!A");
  EXPECT_THROW(compare_with_kit(fa_1(), results(mixed), kit), std::runtime_error);
}

TEST(KitCompareInput, KitGivesStateTwice) {
  auto kit = kit_map();
  kit["A&B&CIN"] = 4e-9;
  EXPECT_THROW(compare_with_kit(fa_1(), results(mixed), kit), std::runtime_error);
}

TEST(KitCompareInput, ZeroKitValue) {
  auto kit = kit_map();
  kit["CIN&B&A"] = 0;
  EXPECT_THROW(compare_with_kit(fa_1(), results(mixed), kit), std::runtime_error);
}

TEST(KitCompareInput, GarbledInputs) {
  auto kit = kit_map();
  kit["A&B&D"] = 1e-9;
  EXPECT_THROW(compare_with_kit(fa_1(), results(mixed), kit), std::runtime_error);

  EXPECT_THROW(compare_with_kit(fa_1(), json{{"cells", json::array()}}, kit_map()), std::exception);

  json short_results = results(mixed);
  short_results["states"].erase(short_results["states"].begin());
  EXPECT_THROW(compare_with_kit(fa_1(), short_results, kit_map()), std::runtime_error);

  json missing_power = results(mixed);
  missing_power["states"][2].erase("power_w");
  EXPECT_THROW(compare_with_kit(fa_1(), missing_power, kit_map()), std::exception);
}

// Eight result states, one given twice and !A&!B&!CIN absent
TEST(KitCompareInput, ResultsWithStateTwice) {
  json twice = results(mixed);
  twice["states"][0] = twice["states"][7];
  EXPECT_THROW(compare_with_kit(fa_1(), twice, kit_map()), std::runtime_error);
}
