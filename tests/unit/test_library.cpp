#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include <nlohmann/json.hpp>

#include "kit.h"
#include "library.h"

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

// A project root in a temporary folder with the catalog and the results and timing of make lib
fs::path copy_of_results(const std::string& name) {
  const fs::path source = OPGATE_SOURCE_DIR;
  const fs::path root = fs::path(::testing::TempDir()) / name;
  fs::remove_all(root);
  fs::create_directories(root / "cells");
  fs::create_directories(root / "build" / "char" / "tt");
  fs::copy_file(source / "cells" / "catalog.toml", root / "cells" / "catalog.toml");
  for (const auto* cell : {"fa_1", "mux2i_2"})
    for (const auto* suffix : {".json", ".timing.json"}) {
      const std::string file = std::string(cell) + suffix;
      const auto results = source / "build" / "char" / "tt" / file;
      if (!fs::exists(results)) throw std::runtime_error(results.string() + " is missing; make lib runs before the tests");
      fs::copy_file(results, root / "build" / "char" / "tt" / file);
    }
  return root;
}

}  // namespace

// A state that moves with gmin fails its whole cell; the other states are never written alone.
TEST(Library, CellWithOneFailedStateIsLeftOut) {
  const auto root = copy_of_results("library_gmin");
  const auto path = root / "build" / "char" / "tt" / "fa_1.json";
  json results = json::parse(std::ifstream(path));
  results["failures"].push_back("fa_1 !A&!B&!CIN: moves 3.1% between gmin 1e-15 and 1e-17");
  std::ofstream(path) << results.dump();

  auto context = opgate::make_context(root, "sky130hd", "tt");
  auto build = opgate::write_library(context, {"fa_1", "mux2i_2"}, "test");
  ASSERT_EQ(build.written, std::vector<std::string>{"mux2i_2"});
  ASSERT_EQ(build.left_out.size(), 1u);
  EXPECT_EQ(build.left_out[0].cell, "fa_1");
  EXPECT_NE(build.left_out[0].reason.find("moves 3.1%"), std::string::npos);
  EXPECT_FALSE(fs::exists(root / "build" / "lib" / "tt" / "cells" / "fa_1.lib"));
  EXPECT_TRUE(fs::exists(root / "build" / "lib" / "tt" / "cells" / "mux2i_2.lib"));
}

TEST(Library, EveryCellLeftOutWritesNothing) {
  const auto root = copy_of_results("library_none");
  for (const auto* cell : {"fa_1", "mux2i_2"}) {
    const auto path = root / "build" / "char" / "tt" / (std::string(cell) + ".json");
    json results = json::parse(std::ifstream(path));
    results["failures"].push_back("made-up failure");
    std::ofstream(path) << results.dump();
  }
  auto context = opgate::make_context(root, "sky130hd", "tt");
  EXPECT_THROW(opgate::write_library(context, {"fa_1", "mux2i_2"}, "test"), std::runtime_error);
}

TEST(Library, ResultsOfOtherOptionsAreRefused) {
  const auto root = copy_of_results("library_options");
  auto context = opgate::make_context(root, "sky130hd", "tt", "reltol=1e-3 abstol=1e-15 gmin=1e-17 itl1=1000 itl2=1000 method=trap");
  EXPECT_THROW(opgate::write_library(context, {"fa_1"}, "test"), std::runtime_error);
}

TEST(Library, MissingResultsFail) {
  const auto root = copy_of_results("library_missing");
  fs::remove(root / "build" / "char" / "tt" / "mux2i_2.json");
  auto context = opgate::make_context(root, "sky130hd", "tt");
  EXPECT_THROW(opgate::write_library(context, {"fa_1", "mux2i_2"}, "test"), std::runtime_error);
}

// The kit comparison is part of writing a library at tt, so a kit Liberty that is missing or
// cut short fails the command, and no library is written without it.
TEST(Library, MissingKitLibertyFails) {
  const auto root = copy_of_results("library_no_kit");
  auto context = opgate::make_context(root, "sky130hd", "tt");
  context.kit.liberty_dir = root / "no_liberty_here";
  EXPECT_THROW(opgate::write_library(context, {"fa_1", "mux2i_2"}, "test"), std::runtime_error);
  EXPECT_FALSE(fs::exists(root / "build" / "lib"));
}

TEST(Library, GarbledKitLibertyFails) {
  const auto root = copy_of_results("library_garbled_kit");
  auto context = opgate::make_context(root, "sky130hd", "tt");
  const auto kit_file = opgate::kit_liberty(context.kit, context.corner);
  const auto folder = root / "garbled_liberty";
  fs::create_directories(folder);

  // The header and the first cells, cut inside the cell groups
  std::ifstream in(kit_file);
  std::string text(400000, '\0');
  in.read(text.data(), static_cast<std::streamsize>(text.size()));
  text.resize(static_cast<size_t>(in.gcount()));
  std::ofstream(folder / kit_file.filename()) << text;

  context.kit.liberty_dir = folder;
  EXPECT_THROW(opgate::write_library(context, {"fa_1", "mux2i_2"}, "test"), std::runtime_error);
  EXPECT_FALSE(fs::exists(root / "build" / "lib"));
}

// fa_1 with every delay and slew doubled is far off the kit, so it is left out at tt with the
// timing rule's reason while mux2i_2 stays in.
TEST(Library, CellFarFromKitTimingIsLeftOut) {
  const auto root = copy_of_results("library_kit_timing");
  const auto path = root / "build" / "char" / "tt" / "fa_1.timing.json";
  json timing = json::parse(std::ifstream(path));
  for (auto& arc : timing["arcs"])
    for (const auto* table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
      for (auto& row : arc[table])
        for (auto& value : row) value = 2 * value.get<double>();
  std::ofstream(path) << timing.dump();

  auto context = opgate::make_context(root, "sky130hd", "tt");
  auto build = opgate::write_library(context, {"fa_1", "mux2i_2"}, "test");
  EXPECT_EQ(build.written, std::vector<std::string>{"mux2i_2"});
  ASSERT_EQ(build.left_out.size(), 1u);
  EXPECT_EQ(build.left_out[0].cell, "fa_1");
  EXPECT_NE(build.left_out[0].reason.find("kit delay and slew median"), std::string::npos) << build.left_out[0].reason;
  EXPECT_FALSE(fs::exists(root / "build" / "lib" / "tt" / "cells" / "fa_1.lib"));

  const json kit_timing = json::parse(std::ifstream(root / "build" / "lib" / "tt" / "kit_timing.json"));
  ASSERT_EQ(kit_timing.size(), 2u);
  for (const auto& entry : kit_timing) {
    const double median = entry.at("median_abs_error_pct").get<double>();
    if (entry.at("cell") == "fa_1")
      EXPECT_GT(median, opgate::kit_timing_median_limit_pct);
    else
      EXPECT_LT(median, opgate::kit_timing_median_limit_pct);
  }
}

// A table that still misses between grid points leaves its cell out, named with its worst miss.
TEST(Library, CellMissingBetweenGridPointsIsLeftOut) {
  const auto root = copy_of_results("library_between_points");
  const auto path = root / "build" / "char" / "tt" / "fa_1.timing.json";
  json timing = json::parse(std::ifstream(path));
  auto& check = timing.at("between_points");
  check["passed"] = false;
  check["failed"] = json::array({{{"table", "A to COUT when B&!CIN cell_fall"}, {"slew", 1.0754e-9}, {"load", 0.89e-15},
                                  {"table_value", 30e-12}, {"ngspice", 36e-12}}});
  std::ofstream(path) << timing.dump();

  auto context = opgate::make_context(root, "sky130hd", "tt");
  auto build = opgate::write_library(context, {"fa_1", "mux2i_2"}, "test");
  EXPECT_EQ(build.written, std::vector<std::string>{"mux2i_2"});
  ASSERT_EQ(build.left_out.size(), 1u);
  EXPECT_EQ(build.left_out[0].cell, "fa_1");
  const std::string& reason = build.left_out[0].reason;
  EXPECT_NE(reason.find("between grid points"), std::string::npos) << reason;
  EXPECT_NE(reason.find("A to COUT when B&!CIN cell_fall reads 30.00 ps where ngspice gives 36.00 ps"), std::string::npos) << reason;
  EXPECT_FALSE(fs::exists(root / "build" / "lib" / "tt" / "cells" / "fa_1.lib"));

  const json left = json::parse(std::ifstream(root / "build" / "lib" / "tt" / "left_out.json"));
  ASSERT_EQ(left.size(), 1u);
  EXPECT_EQ(left[0].at("reason"), reason);
}

// Timing results from before the check, or with the check garbled, write nothing.
TEST(Library, TimingWithoutTheCheckFails) {
  const auto root = copy_of_results("library_no_check");
  const auto path = root / "build" / "char" / "tt" / "mux2i_2.timing.json";
  json timing = json::parse(std::ifstream(path));
  timing.erase("between_points");
  std::ofstream(path) << timing.dump();

  auto context = opgate::make_context(root, "sky130hd", "tt");
  EXPECT_THROW(opgate::write_library(context, {"fa_1", "mux2i_2"}, "test"), std::runtime_error);
  EXPECT_FALSE(fs::exists(root / "build" / "lib"));

  timing = json::parse(std::ifstream(root / "build" / "char" / "tt" / "fa_1.timing.json"));
  timing["between_points"]["failed"] = "none";
  std::ofstream(root / "build" / "char" / "tt" / "fa_1.timing.json") << timing.dump();
  std::ofstream(path) << json::parse(std::ifstream(OPGATE_SOURCE_DIR "/build/char/tt/mux2i_2.timing.json")).dump();
  EXPECT_THROW(opgate::write_library(context, {"fa_1", "mux2i_2"}, "test"), std::runtime_error);
  EXPECT_FALSE(fs::exists(root / "build" / "lib"));
}
