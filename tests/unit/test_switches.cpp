#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "context.h"
#include "files.h"
#include "support.h"
#include "wakeup/switches.h"

using namespace opgate;
using namespace opgate::switches;
using opgate::test::error_of;

namespace fs = std::filesystem;

namespace {

const std::string cases = std::string(OPGATE_TEST_CASES) + "/switches/";

const SwitchList& design_list() {
  static const SwitchList list = read_switches(fs::path(OPGATE_SOURCE_DIR) / "designs" / "switches.toml");
  return list;
}

// The tt context with its cache in a folder of its own that nothing has made yet
Context fresh_context(const std::string& name) {
  Context context = make_context(OPGATE_SOURCE_DIR, "sky130hd", "tt");
  const fs::path folder = fs::path(::testing::TempDir()) / (name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  context.cache = Cache(folder);
  return context;
}

// A straight line of 1 kohm through the origin from 0 to vdd in steps of vdd/100
Curve line_curve(double vdd) {
  Curve curve;
  for (int k = 0; k <= 100; ++k) {
    curve.vsd.push_back(k == 100 ? vdd : vdd * k / 100);
    curve.isd.push_back(curve.vsd.back() / 1000);
  }
  return curve;
}

double hand_rlin(const std::vector<double>& vsd, const std::vector<double>& isd) {
  double products = 0, squares = 0;
  for (size_t k = 0; k < vsd.size(); ++k) {
    products += vsd[k] * isd[k];
    squares += vsd[k] * vsd[k];
  }
  return squares / products;
}

}  // namespace

// Switch list

TEST(SwitchList, DesignFile) {
  const auto& list = design_list();
  ASSERT_EQ(list.all.size(), 16u);
  EXPECT_EQ(list.all[2].device, "sky130_fd_pr__pfet_01v8");
  EXPECT_EQ(list.all[2].label(), "pfet_01v8 W=4");
  EXPECT_DOUBLE_EQ(list.all[2].length, 0.15);
  EXPECT_EQ(list.all[8].type(), "pfet_01v8_lvt");
  EXPECT_DOUBLE_EQ(list.all[8].length, 0.35);
  EXPECT_DOUBLE_EQ(list.all[15].length, 0.5);
  EXPECT_DOUBLE_EQ(list.all[15].width, 12);

  ASSERT_EQ(list.ci.size(), 2u);
  EXPECT_EQ(list.ci[0].label(), "pfet_01v8 W=4");
  EXPECT_EQ(list.ci[1].label(), "pfet_01v8_hvt W=1.5");
  EXPECT_EQ(in_scope(list, "release").size(), 16u);
  EXPECT_EQ(in_scope(list, "ci").size(), 2u);
  EXPECT_NE(error_of([&] { in_scope(list, "nightly"); }).find("nightly"), std::string::npos);
}

TEST(SwitchList, ValidCaseReads) {
  const auto list = read_switches(cases + "valid.toml");
  EXPECT_EQ(list.all.size(), 2u);
  EXPECT_EQ(list.ci.size(), 1u);
}

TEST(SwitchList, RefusesBadFiles) {
  const std::vector<std::pair<std::string, std::string>> refused = {
      {"missing.toml", "cannot read"},
      {"garbled.toml", "cannot read"},
      {"zero_width.toml", "width is 0 um"},
      {"nan_width.toml", "not a positive size"},
      {"negative_length.toml", "length is -0.15 um"},
      {"width_twice.toml", "pfet_01v8 W=4 twice"},
      {"unknown_key.toml", "unknown key 'width'"},
      {"ci_not_listed.toml", "does not hold"},
      {"width_text.toml", "not a number"},
  };
  for (const auto& [file, message] : refused) {
    const std::string error = error_of([&] { read_switches(cases + file); });
    EXPECT_NE(error.find(message), std::string::npos) << file << ": " << error;
  }
}

// Bins

TEST(SwitchBins, DesignSizesAndDoubledLengthsFit) {
  const Context context = fresh_context("switch_bins");
  EXPECT_EQ(error_of([&] { check_bins(context, design_list().all); }), "no error");
  EXPECT_FALSE(fs::exists(context.cache.folder())) << "check_bins made a cache folder";
}

TEST(SwitchBins, RefusedByName) {
  const Context context = fresh_context("switch_bins_refused");
  const std::vector<std::pair<Switch, std::string>> refused = {
      {{"sky130_fd_pr__nokit", 0.15, 4}, "switch nokit W=4 L=0.15: "},
      // pfet_01v8_lvt bins start at L 0.35
      {{"sky130_fd_pr__pfet_01v8_lvt", 0.15, 4}, "no bin of plowvt_model holds L=0.15 um W=4 um"},
      // the doubled length, 30 um, is past the last bin at 20.2 um
      {{"sky130_fd_pr__pfet_01v8", 15, 4}, "holds L=30 um W=4 um (its length doubled)"},
      {{"sky130_fd_pr__pfet_01v8", 0.15, 2000}, "W=2000 um"},
      {{"sky130_fd_pr__pfet_01v8", 0.15, 0.3}, "W=0.3 um"},
      {{"sky130_fd_pr__pfet_01v8", 0.15, 0}, "must be positive"},
      {{"sky130_fd_pr__pfet_01v8", std::nan(""), 4}, "L=nan: W and L must be positive"},
      // 1.5 nm below the narrowest bin's 0.42 um, past ngspice's 1 nm
      {{"sky130_fd_pr__pfet_01v8", 0.15, 0.4185}, "W=0.4185 um"},
  };
  for (const auto& [sw, message] : refused) {
    const std::string error = error_of([&] { check_bins(context, {design_list().all[0], sw}); });
    EXPECT_NE(error.find(message), std::string::npos) << sw.label() << ": " << error;
  }
  EXPECT_FALSE(fs::exists(context.cache.folder())) << "check_bins made a cache folder";
}

TEST(SwitchBins, EdgeOfTheNarrowestBin) {
  const Context context = fresh_context("switch_bins_edge");
  // on the limit, and 0.5 nm inside ngspice's 1 nm
  EXPECT_EQ(error_of([&] { check_bins(context, {{"sky130_fd_pr__pfet_01v8", 0.15, 0.42}}); }), "no error");
  EXPECT_EQ(error_of([&] { check_bins(context, {{"sky130_fd_pr__pfet_01v8", 0.15, 0.4195}}); }), "no error");
}

// Rlin

// Points above 0.1 vdd are 5 times off the line, so a fit that took them in would be far off.
TEST(SwitchRlin, HandLeastSquares) {
  const double vdd = 1.8;
  Curve curve;
  std::vector<double> fitted_vsd, fitted_isd;
  for (int k = 0; k <= 100; ++k) {
    const double vsd = k == 100 ? vdd : vdd * k / 100;
    const double isd = k <= 10 ? vsd / 900 * (1 + 0.02 * std::sin(k)) : vsd / 180;
    curve.vsd.push_back(vsd);
    curve.isd.push_back(isd);
    if (k <= 10) {
      fitted_vsd.push_back(vsd);
      fitted_isd.push_back(isd);
    }
  }
  const double expected = hand_rlin(fitted_vsd, fitted_isd);
  EXPECT_NEAR(rlin(curve, vdd), expected, expected * 1e-12);
  EXPECT_EQ(rlin_points(curve, vdd), 11u);
}

// One point just inside 0.1 vdd and one just past it, both far off the line
TEST(SwitchRlin, PointsAtTheBound) {
  const double vdd = 1.8;
  const Curve curve{{0, 0.06, 0.12, 0.18 * (1 - 1e-6), 0.18 * (1 + 1e-6), 1.0, vdd}, {0, 6e-5, 1.2e-4, 5e-4, 5e-3, 1e-3, 1.8e-3}};
  const double expected = hand_rlin({0, 0.06, 0.12, 0.18 * (1 - 1e-6)}, {0, 6e-5, 1.2e-4, 5e-4});
  EXPECT_NEAR(rlin(curve, vdd), expected, expected * 1e-12);
  EXPECT_EQ(rlin_points(curve, vdd), 4u);
}

TEST(SwitchRlin, RefusesBadCurves) {
  const double vdd = 1.8;
  const Curve good = line_curve(vdd);
  ASSERT_NEAR(rlin(good, vdd), 1000, 1e-9);

  auto refused = [&](Curve curve, const std::string& message, const std::string& name) {
    const std::string error = error_of([&] { rlin(curve, vdd); });
    EXPECT_NE(error.find(message), std::string::npos) << name << ": " << error;
  };

  Curve negative = good;
  for (auto& vsd : negative.vsd) vsd = -vsd;
  negative.vsd.front() = 0;
  refused(negative, "negative VSD", "negative vsd");

  Curve descending = good;
  std::reverse(descending.vsd.begin(), descending.vsd.end());
  std::reverse(descending.isd.begin(), descending.isd.end());
  refused(descending, "does not start at VSD = 0", "descending");
  descending.vsd.insert(descending.vsd.begin(), 0);
  descending.isd.insert(descending.isd.begin(), 0);
  refused(descending, "does not ascend", "descending from 0");

  Curve swapped = good;
  for (auto& isd : swapped.isd) isd = -isd;
  refused(swapped, "conducts from source to drain", "swapped source and drain");

  Curve one_zero = good;
  one_zero.isd[5] = 0;
  refused(one_zero, "ISD is 0 A", "no current at one point");

  Curve late_start = good;
  late_start.vsd.erase(late_start.vsd.begin());
  late_start.isd.erase(late_start.isd.begin());
  refused(late_start, "does not start at VSD = 0", "missing 0");

  refused({{0, 0.18, 1.0, vdd}, {0, 1.8e-4, 1e-3, 1.8e-3}}, "fewer than 3", "two points");
  refused({{0, 0.01, 0.02, 1.7}, {0, 1e-5, 2e-5, 1.7e-3}}, "short of vdd", "ends short");
  refused({{0, 0.01, 0.02}, {0, 1e-5}}, "voltages and", "lengths differ");
}

// Product run

namespace {

// The four pfet_01v8 widths of designs/switches.toml, run by the product into a cache of its own.
// W = 4 um is the third width, so its deck has stepped the width twice before it.
const std::vector<Characterised>& pfet_01v8() {
  static const std::vector<Characterised> run = [] {
    const Context context = fresh_context("switch_run");
    std::vector<Switch> widths;
    for (const auto& sw : design_list().all)
      if (sw.type() == "pfet_01v8") widths.push_back(sw);
    auto result = characterise(context, widths);
    fs::remove_all(context.cache.folder());
    return result;
  }();
  return run;
}

}  // namespace

// Rlin of pfet_01v8 W=4 against a batch deck in tests/cases/second_simulation that holds the
// drain by a source to ground and reads the drain current, with the other sign convention.
// The widths differ by 2.7 times or more, so a wrong width shows as well as a factor of 2.
TEST(SwitchSecondSimulation, RlinOfPfet01v8W4) {
  const auto& run = pfet_01v8();
  ASSERT_EQ(run.size(), 4u);
  const auto& sw = find(run, {"sky130_fd_pr__pfet_01v8", 0.15, 4});
  const double batch = test::printed(test::batch_output("pfet_01v8_rlin.sp"), "rlin");
  EXPECT_NEAR(sw.rlin / batch, 1.0, 0.01) << "product " << sw.rlin << " ohm, batch " << batch << " ohm";
}

TEST(SwitchRun, CurvesRunFromSourceToDrain) {
  for (const auto& sw : pfet_01v8()) {
    ASSERT_EQ(sw.on.vsd.size(), 101u) << sw.sw.label();
    EXPECT_EQ(sw.on.vsd.front(), 0);
    EXPECT_EQ(sw.on.vsd.back(), 1.8);
    EXPECT_EQ(sw.off.vsd, sw.on.vsd);
    for (size_t k = 1; k < sw.on.vsd.size(); ++k) {
      EXPECT_GT(sw.on.isd[k], sw.on.isd[k - 1]) << sw.sw.label() << " at " << sw.on.vsd[k] << " V";
      EXPECT_GT(sw.off.isd[k], 0) << sw.sw.label() << " off at " << sw.off.vsd[k] << " V";
    }
    EXPECT_EQ(sw.ioff, sw.off.isd.back());
    EXPECT_LT(sw.ioff, sw.on.isd.back() * 1e-3) << sw.sw.label();
    EXPECT_EQ(sw.key.size(), 64u);
  }
}

TEST(SwitchRun, ResultsFileRoundTrip) {
  const Context context = fresh_context("switch_file");
  const fs::path file = fs::path(::testing::TempDir()) / ("switches_" + std::to_string(::getpid()) + ".json");
  EXPECT_NE(error_of([&] { read_characterised(file); }).find("make switches"), std::string::npos);

  write_results(file, to_results(context, "release", pfet_01v8()));
  EXPECT_EQ(read_results(file).at("scope"), "release");
  const auto back = read_characterised(file);
  fs::remove(file);
  ASSERT_EQ(back.size(), 4u);
  const auto& sw = find(back, {"sky130_fd_pr__pfet_01v8", 0.15, 4});
  EXPECT_EQ(sw.rlin, find(pfet_01v8(), sw.sw).rlin);
  EXPECT_EQ(sw.on.isd, find(pfet_01v8(), sw.sw).on.isd);
  EXPECT_NE(error_of([&] { find(back, {"sky130_fd_pr__pfet_01v8_hvt", 0.15, 4}); }).find("pfet_01v8_hvt W=4"), std::string::npos);
}

// The table says which switches it holds; a scope other than ci or release is refused.
TEST(SwitchRun, ResultsFileRecordsItsScope) {
  const Context context = fresh_context("switch_scope");
  EXPECT_EQ(to_results(context, "ci", {}).at("scope"), "ci");
  EXPECT_EQ(to_results(context, "release", {}).at("scope"), "release");
  for (const std::string scope : {"nokit", "", "CI"})
    EXPECT_NE(error_of([&] { to_results(context, scope, {}); }).find("neither ci nor release"), std::string::npos) << scope;
}
