#include <gtest/gtest.h>

#include "support.h"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <string>

#include "kit.h"

namespace fs = std::filesystem;
using namespace opgate;

using opgate::test::error_of;
using opgate::test::sky130hd;

namespace {

const fs::path kCases = fs::path(OPGATE_TEST_CASES) / "liberty";


fs::path tt_liberty() { return kit_liberty(sky130hd(), corner_by_name("tt")); }

// The kit's full Liberty is parsed once here for the whole file.
const std::map<std::string, double>& fa_1_leakage() {
  static const std::map<std::string, double> leakage = read_kit_leakage(tt_liberty(), "sky130_fd_sc_hd__fa_1");
  return leakage;
}

}  // namespace

TEST(KitCorner, ByName) {
  Corner tt = corner_by_name("tt");
  EXPECT_EQ(tt.process, "tt");
  EXPECT_DOUBLE_EQ(tt.vdd, 1.8);
  EXPECT_DOUBLE_EQ(tt.temp, 25);
  EXPECT_EQ(tt.kit_library, "tt_025C_1v80");

  Corner ff = corner_by_name("ff");
  EXPECT_DOUBLE_EQ(ff.vdd, 1.95);
  EXPECT_DOUBLE_EQ(ff.temp, -40);
  EXPECT_EQ(ff.kit_library, "ff_n40C_1v95");

  Corner sf = corner_by_name("sf");
  EXPECT_EQ(sf.process, "sf");
  EXPECT_EQ(sf.kit_library, "tt_025C_1v80");

  EXPECT_EQ(error_of([] { corner_by_name("tf"); }), "unknown corner 'tf' (known: tt, ss, ff, sf, fs)");
  EXPECT_EQ(error_of([] { corner_by_name("nokit"); }), "unknown corner 'nokit' (known: tt, ss, ff, sf, fs)");
  EXPECT_THROW(corner_by_name("TT"), std::runtime_error);
}

TEST(KitPaths, Sky130hd) {
  const Kit& kit = sky130hd();
  EXPECT_EQ(kit.cell_prefix, "sky130_fd_sc_hd__");
  EXPECT_TRUE(fs::is_regular_file(kit.models));
  EXPECT_EQ(tt_liberty().filename(), "sky130_fd_sc_hd__tt_025C_1v80.lib");
  EXPECT_EQ(kit_liberty(kit, corner_by_name("fs")).filename(), "sky130_fd_sc_hd__tt_025C_1v80.lib");
}

TEST(KitPaths, UnknownKitNamed) {
  EXPECT_EQ(error_of([] { kit_by_name("nokit"); }), "unknown kit 'nokit' (known: sky130hd)");
}

TEST(KitPaths, MissingFileNamed) {
  const char* saved = std::getenv("PDK_ROOT");
  std::optional<std::string> previous = saved ? std::optional<std::string>(saved) : std::nullopt;
  fs::path empty_root = fs::path(OPGATE_TEST_CASES) / "liberty" / "no_pdk_here";
  setenv("PDK_ROOT", empty_root.c_str(), 1);
  std::string error = error_of([] { kit_by_name("sky130hd"); });
  if (previous)
    setenv("PDK_ROOT", previous->c_str(), 1);
  else
    unsetenv("PDK_ROOT");
  EXPECT_NE(error.find((empty_root / "sky130A").string()), std::string::npos) << error;
  EXPECT_NE(error.find("missing"), std::string::npos) << error;
}

TEST(KitHeader, KitTypical) {
  LibertyHeader header = read_liberty_header(tt_liberty());
  EXPECT_EQ(header.library, "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_EQ(header.value("leakage_power_unit"), "1nW");
  EXPECT_DOUBLE_EQ(header.leakage_power_unit_watts(), 1e-9);
  EXPECT_DOUBLE_EQ(header.time_unit_seconds(), 1e-9);
  EXPECT_DOUBLE_EQ(header.capacitive_load_unit.first, 1.0);
  EXPECT_EQ(header.capacitive_load_unit.second, "pf");
  EXPECT_DOUBLE_EQ(header.capacitance_unit_farads(), 1e-12);
  EXPECT_DOUBLE_EQ(std::stod(header.value("nom_voltage")), 1.8);
  EXPECT_DOUBLE_EQ(header.default_max_transition, 1.5);
  EXPECT_EQ(header.simple.size(), 20u);
  EXPECT_EQ(header.simple.front().first, "time_unit");
  EXPECT_EQ(header.simple.back().first, "default_operating_conditions");

  EXPECT_EQ(header.default_operating_conditions, "tt_025C_1v80");
  EXPECT_EQ(header.operating_conditions_name, "tt_025C_1v80");
  ASSERT_EQ(header.operating_conditions.size(), 4u);
  EXPECT_EQ(header.operating_conditions[0].first, "voltage");
  EXPECT_DOUBLE_EQ(std::stod(header.operating_conditions[0].second), 1.8);
  EXPECT_EQ(header.operating_conditions[2].first, "temperature");
  EXPECT_DOUBLE_EQ(std::stod(header.operating_conditions[2].second), 25);
  EXPECT_EQ(header.operating_conditions[3].second, "balanced_tree");

  bool vpwr = false;
  for (const auto& [pin, volts] : header.voltage_map) {
    if (pin == "VPWR") vpwr = std::abs(volts - 1.8) < 1e-12;
  }
  EXPECT_TRUE(vpwr);
  EXPECT_THROW(header.value("nokit_attribute"), std::runtime_error);
}

TEST(KitHeader, SmallFileAndItsOwnConditions) {
  LibertyHeader header = read_liberty_header(kCases / "header_good.lib");
  EXPECT_EQ(header.library, "demo_tt");
  EXPECT_DOUBLE_EQ(header.leakage_power_unit_watts(), 1e-12);
  EXPECT_DOUBLE_EQ(header.time_unit_seconds(), 1e-12);
  EXPECT_DOUBLE_EQ(header.capacitance_unit_farads(), 1e-15);
  EXPECT_DOUBLE_EQ(header.default_max_transition, 2.0);
  EXPECT_EQ(header.operating_conditions[0].second, "1.5");
  EXPECT_EQ(header.voltage_map.size(), 2u);
}

TEST(KitHeader, BrokenHeadersThrow) {
  EXPECT_NE(error_of([] { read_liberty_header(kCases / "nokit.lib"); }).find("nokit.lib"), std::string::npos);

  std::string error = error_of([] { read_liberty_header(kCases / "header_unbalanced.lib"); });
  EXPECT_NE(error.find("header_unbalanced.lib"), std::string::npos) << error;
  EXPECT_NE(error.find("not closed"), std::string::npos) << error;

  error = error_of([] { read_liberty_header(kCases / "header_no_leakage_unit.lib"); });
  EXPECT_NE(error.find("lacks leakage_power_unit"), std::string::npos) << error;

  error = error_of([] { read_liberty_header(kCases / "header_no_conditions.lib"); });
  EXPECT_NE(error.find("missing_op"), std::string::npos) << error;

  error = error_of([] { read_liberty_header(kCases / "header_garbled_number.lib"); });
  EXPECT_NE(error.find("nom_voltage"), std::string::npos) << error;

  error = error_of([] { read_liberty_header(kCases / "header_bad_unit.lib"); });
  EXPECT_NE(error.find("10pW"), std::string::npos) << error;
}

TEST(KitHeader, UnitsOutsideTheListThrow) {
  LibertyHeader header;
  header.simple = {{"leakage_power_unit", "1fW"}, {"time_unit", "1us"}};
  header.capacitive_load_unit = {1.0, "nf"};
  EXPECT_THROW(header.leakage_power_unit_watts(), std::runtime_error);
  EXPECT_THROW(header.time_unit_seconds(), std::runtime_error);
  EXPECT_THROW(header.capacitance_unit_farads(), std::runtime_error);

  header.capacitive_load_unit = {2.0, "pf"};
  EXPECT_THROW(header.capacitance_unit_farads(), std::runtime_error);
  header.capacitive_load_unit = {1.0, "ff"};
  EXPECT_DOUBLE_EQ(header.capacitance_unit_farads(), 1e-15);

  header.simple = {{"leakage_power_unit", "1uW"}, {"time_unit", "1ps"}};
  EXPECT_DOUBLE_EQ(header.leakage_power_unit_watts(), 1e-6);
  EXPECT_DOUBLE_EQ(header.time_unit_seconds(), 1e-12);
}

TEST(KitLeakage, FullAdderStatesInWatts) {
  const auto& leakage = fa_1_leakage();
  EXPECT_EQ(leakage.size(), 8u);
  ASSERT_EQ(leakage.count("!A&!B&!CIN"), 1u);
  for (const auto& [when, watts] : leakage) {
    EXPECT_GT(watts, 1e-13) << when;
    EXPECT_LT(watts, 1e-9) << when;
  }
}

TEST(KitLeakage, MissingCellThrows) {
  std::string error = error_of([] { read_kit_leakage(tt_liberty(), "sky130_fd_sc_hd__nokit_1"); });
  EXPECT_NE(error.find("no cell sky130_fd_sc_hd__nokit_1"), std::string::npos) << error;
}

TEST(KitLeakage, SmallFile) {
  auto leakage = read_kit_leakage(kCases / "header_good.lib", "demo_inv");
  ASSERT_EQ(leakage.size(), 3u);
  EXPECT_DOUBLE_EQ(leakage.at("A"), 2.5e-12);
  EXPECT_DOUBLE_EQ(leakage.at("!A"), 4e-12);
  EXPECT_DOUBLE_EQ(leakage.at("1"), 3e-12);

  fs::path small = kCases / "header_good.lib";
  EXPECT_NE(error_of([&] { read_kit_leakage(small, "demo_no_value"); }).find("has no value"), std::string::npos);
  EXPECT_NE(error_of([&] { read_kit_leakage(small, "demo_garbled_value"); }).find("3x"), std::string::npos);
  EXPECT_NE(error_of([&] { read_kit_leakage(small, "demo_no_leakage"); }).find("no leakage_power"),
            std::string::npos);
  EXPECT_NE(error_of([] { read_kit_leakage(kCases / "nokit.lib", "demo_inv"); }).find("nokit.lib"),
            std::string::npos);
  EXPECT_THROW(read_kit_leakage(kCases / "header_no_leakage_unit.lib", "demo_inv"), std::runtime_error);
}

TEST(KitLef, FullAdderArea) {
  double area = lef_area(sky130hd().lef, "sky130_fd_sc_hd__fa_1");
  EXPECT_NEAR(area, 7.36 * 2.72, 7.36 * 2.72 * 1e-9);
  EXPECT_THROW(lef_area(sky130hd().lef, "sky130_fd_sc_hd__nokit_1"), std::runtime_error);
  EXPECT_THROW(lef_area(kCases / "nokit.lef", "sky130_fd_sc_hd__fa_1"), std::runtime_error);
}

TEST(KitLef, SmallFile) {
  fs::path lef = fs::path(OPGATE_TEST_CASES) / "kit" / "demo.lef";
  EXPECT_DOUBLE_EQ(lef_area(lef, "demo_inv"), 1.5 * 2.0);
  EXPECT_NE(error_of([&] { lef_area(lef, "demo_no_size"); }).find("has no SIZE"), std::string::npos);
  EXPECT_NE(error_of([&] { lef_area(lef, "demo_garbled_size"); }).find("garbled SIZE"), std::string::npos);
  EXPECT_NE(error_of([&] { lef_area(lef, "demo"); }).find("no MACRO demo"), std::string::npos);
}
