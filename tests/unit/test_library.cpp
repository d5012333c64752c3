#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <map>
#include <set>

#include <nlohmann/json.hpp>

#include "files.h"
#include "kit.h"
#include "leakage/library.h"
#include "support.h"

namespace fs = std::filesystem;
using nlohmann::json;
using opgate::test::error_of;
using opgate::test::read_text;

namespace {

// A project root in a temporary folder with the catalog and the results and timing of make lib
fs::path copy_of_results(const std::string& name) {
  const fs::path source = OPGATE_SOURCE_DIR;
  const fs::path root = fs::path(::testing::TempDir()) / name;
  fs::remove_all(root);
  fs::create_directories(root / "cells");
  fs::create_directories(root / "build" / "char" / "plain" / "tt");
  fs::copy_file(source / "cells" / "catalog.toml", root / "cells" / "catalog.toml");
  for (const auto* cell : {"fa_1", "mux2i_2"})
    for (const auto* suffix : {".json", ".timing.json"}) {
      const std::string file = std::string(cell) + suffix;
      const auto results = source / "build" / "char" / "plain" / "tt" / file;
      if (!fs::exists(results)) throw std::runtime_error(results.string() + " is missing; make lib runs before the tests");
      fs::copy_file(results, root / "build" / "char" / "plain" / "tt" / file);
    }
  return root;
}

}  // namespace

// A state that moves with gmin fails its whole cell; the other states are never written alone.
TEST(Library, CellWithOneFailedStateIsLeftOut) {
  const auto root = copy_of_results("library_gmin");
  const auto path = root / "build" / "char" / "plain" / "tt" / "fa_1.json";
  json results = opgate::read_results(path);
  results["failures"].push_back("fa_1 !A&!B&!CIN: moves 3.1% between gmin 1e-15 and 1e-17");
  opgate::write_results(path, results);

  auto context = opgate::make_context(root, "sky130hd", "tt");
  auto build = opgate::write_library(context, {"fa_1", "mux2i_2"}, "test");
  ASSERT_EQ(build.written, std::vector<std::string>{"mux2i_2"});
  ASSERT_EQ(build.left_out.size(), 1u);
  EXPECT_EQ(build.left_out[0].cell, "fa_1");
  EXPECT_NE(build.left_out[0].reason.find("moves 3.1%"), std::string::npos);
  EXPECT_EQ(build.left_out[0].rule, "failed states");
  EXPECT_FALSE(fs::exists(root / "build" / "lib" / "tt" / "cells" / "fa_1.lib"));
  EXPECT_TRUE(fs::exists(root / "build" / "lib" / "tt" / "cells" / "mux2i_2.lib"));
}

TEST(Library, EveryCellLeftOutWritesNothing) {
  const auto root = copy_of_results("library_none");
  for (const auto* cell : {"fa_1", "mux2i_2"}) {
    const auto path = root / "build" / "char" / "plain" / "tt" / (std::string(cell) + ".json");
    json results = opgate::read_results(path);
    results["failures"].push_back("made-up failure");
    opgate::write_results(path, results);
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
  fs::remove(root / "build" / "char" / "plain" / "tt" / "mux2i_2.json");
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
  const auto path = root / "build" / "char" / "plain" / "tt" / "fa_1.timing.json";
  json timing = opgate::read_results(path);
  for (auto& arc : timing["arcs"])
    for (const auto* table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
      for (auto& row : arc[table])
        for (auto& value : row) value = 2 * value.get<double>();
  opgate::write_results(path, timing);

  auto context = opgate::make_context(root, "sky130hd", "tt");
  auto build = opgate::write_library(context, {"fa_1", "mux2i_2"}, "test");
  EXPECT_EQ(build.written, std::vector<std::string>{"mux2i_2"});
  ASSERT_EQ(build.left_out.size(), 1u);
  EXPECT_EQ(build.left_out[0].cell, "fa_1");
  EXPECT_NE(build.left_out[0].reason.find("kit delay and slew median"), std::string::npos) << build.left_out[0].reason;
  EXPECT_EQ(build.left_out[0].rule, "kit timing median above 25%");
  EXPECT_FALSE(fs::exists(root / "build" / "lib" / "tt" / "cells" / "fa_1.lib"));

  const json kit_timing = opgate::read_results(root / "build" / "lib" / "tt" / "kit_timing.json").at("cells");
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
  const auto path = root / "build" / "char" / "plain" / "tt" / "fa_1.timing.json";
  json timing = opgate::read_results(path);
  auto& check = timing.at("between_points");
  check["passed"] = false;
  check["failed"] = json::array({{{"table", "A to COUT when B&!CIN cell_fall"}, {"slew", 1.0754e-9}, {"load", 0.89e-15},
                                  {"table_value", 30e-12}, {"ngspice", 36e-12}}});
  opgate::write_results(path, timing);

  auto context = opgate::make_context(root, "sky130hd", "tt");
  auto build = opgate::write_library(context, {"fa_1", "mux2i_2"}, "test");
  EXPECT_EQ(build.written, std::vector<std::string>{"mux2i_2"});
  ASSERT_EQ(build.left_out.size(), 1u);
  EXPECT_EQ(build.left_out[0].cell, "fa_1");
  const std::string& reason = build.left_out[0].reason;
  EXPECT_NE(reason.find("between grid points"), std::string::npos) << reason;
  EXPECT_NE(reason.find("A to COUT when B&!CIN cell_fall reads 30.00 ps where ngspice gives 36.00 ps"), std::string::npos) << reason;
  EXPECT_FALSE(fs::exists(root / "build" / "lib" / "tt" / "cells" / "fa_1.lib"));

  const json left = opgate::read_results(root / "build" / "lib" / "tt" / "left_out.json").at("left_out");
  ASSERT_EQ(left.size(), 1u);
  EXPECT_EQ(left[0].at("reason"), reason);
  EXPECT_EQ(left[0].at("rule"), "a table missing between grid points");
}

// Timing results from before the check, or with the check garbled, write nothing.
TEST(Library, TimingWithoutTheCheckFails) {
  const auto root = copy_of_results("library_no_check");
  const auto path = root / "build" / "char" / "plain" / "tt" / "mux2i_2.timing.json";
  json timing = opgate::read_results(path);
  timing.erase("between_points");
  opgate::write_results(path, timing);

  auto context = opgate::make_context(root, "sky130hd", "tt");
  EXPECT_THROW(opgate::write_library(context, {"fa_1", "mux2i_2"}, "test"), std::runtime_error);
  EXPECT_FALSE(fs::exists(root / "build" / "lib"));

  timing = opgate::read_results(root / "build" / "char" / "plain" / "tt" / "fa_1.timing.json");
  timing["between_points"]["failed"] = "none";
  opgate::write_results(root / "build" / "char" / "plain" / "tt" / "fa_1.timing.json", timing);
  fs::copy_file(fs::path(OPGATE_SOURCE_DIR) / "build" / "char" / "plain" / "tt" / "mux2i_2.timing.json", path, fs::copy_options::overwrite_existing);
  EXPECT_THROW(opgate::write_library(context, {"fa_1", "mux2i_2"}, "test"), std::runtime_error);
  EXPECT_FALSE(fs::exists(root / "build" / "lib"));
}

namespace {

// Every file under a folder, by its path inside it, with its text
std::map<std::string, std::string> files_under(const fs::path& folder) {
  std::map<std::string, std::string> files;
  for (const auto& entry : fs::recursive_directory_iterator(folder))
    if (entry.is_regular_file()) files[fs::relative(entry.path(), folder).string()] = read_text(entry.path().string());
  return files;
}

// The names under build/lib: the link and the sets beside it
std::set<std::string> lib_entries(const fs::path& root) {
  std::set<std::string> names;
  for (const auto& entry : fs::directory_iterator(root / "build" / "lib")) names.insert(entry.path().filename().string());
  return names;
}

}  // namespace

// fa_1's A to COUT delay when !B&CIN times ten, with the checksum left as it was: opgate liberty
// refuses the file by name with the remedy, writes nothing, and moves the file aside so that
// make lib makes it again.
TEST(Library, EditedTimingIsRefused) {
  const auto root = copy_of_results("library_edited");
  const auto path = root / "build" / "char" / "plain" / "tt" / "fa_1.timing.json";
  std::string text = read_text(path.string());
  const size_t at = text.find("7.745717999489972e-11");
  ASSERT_NE(at, std::string::npos) << "the first cell_rise value of fa_1 A to COUT when !B&CIN has changed";
  text.replace(at, 21, "7.745717999489972e-10");
  std::ofstream(path) << text;

  auto context = opgate::make_context(root, "sky130hd", "tt");
  const std::string error = error_of([&] { opgate::write_library(context, {"fa_1", "mux2i_2"}, "test"); });
  EXPECT_NE(error.find("refused results " + path.string() + ": it fails its checksum"), std::string::npos) << error;
  EXPECT_NE(error.find("run make lib to make it again"), std::string::npos) << error;
  EXPECT_FALSE(fs::exists(path));
  EXPECT_TRUE(fs::exists(path.string() + ".refused"));
  EXPECT_FALSE(fs::exists(root / "build" / "lib"));
}

TEST(Library, CutResultsAreRefused) {
  const auto root = copy_of_results("library_cut");
  const auto path = root / "build" / "char" / "plain" / "tt" / "fa_1.timing.json";
  const std::string text = read_text(path.string());
  std::ofstream(path) << text.substr(0, text.size() / 2);

  auto context = opgate::make_context(root, "sky130hd", "tt");
  const std::string error = error_of([&] { opgate::write_library(context, {"fa_1", "mux2i_2"}, "test"); });
  EXPECT_NE(error.find("refused results " + path.string()), std::string::npos) << error;
  EXPECT_NE(error.find("run make lib to make it again"), std::string::npos) << error;
  EXPECT_FALSE(fs::exists(path));
}

// The merged library is written with its fragments, so a run by hand changes it too.
TEST(Library, MergedLibraryMatchesItsFragments) {
  const auto root = copy_of_results("library_merged");
  auto context = opgate::make_context(root, "sky130hd", "tt");
  opgate::write_library(context, {"fa_1", "mux2i_2"}, "made by the first run");
  const auto folder = root / "build" / "lib" / "tt";
  ASSERT_TRUE(fs::is_symlink(folder));
  EXPECT_TRUE(fs::read_symlink(folder).is_relative());

  opgate::write_library(context, {"fa_1", "mux2i_2"}, "made by the second run");
  const std::string merged = read_text((folder / "opgate_tt.lib").string());
  EXPECT_EQ(merged.rfind("/* made by the second run */", 0), 0u) << merged.substr(0, 80);
  EXPECT_EQ(merged, read_text((folder / "header.lib").string()) + read_text((folder / "cells" / "fa_1.lib").string()) +
                        read_text((folder / "cells" / "mux2i_2.lib").string()) + read_text((folder / "footer.lib").string()));

  const json listed = opgate::read_results(folder / "left_out.json");
  EXPECT_EQ(listed.at("written"), json({"fa_1", "mux2i_2"}));
  EXPECT_EQ(listed.at("left_out"), json::array());
  EXPECT_EQ(listed.at("library"), "opgate_tt.lib");
  EXPECT_EQ(lib_entries(root).size(), 2u) << "the previous set was not removed";

  // A copy of the build folder, as signoff makes for a fault, reads its own set.
  const auto copy = root / "copy";
  fs::copy(root / "build", copy, fs::copy_options::recursive | fs::copy_options::copy_symlinks);
  EXPECT_EQ(read_text((copy / "lib" / "tt" / "opgate_tt.lib").string()), merged);
}

// A publish that fails midway leaves the previous set whole and linked, and nothing of the new one.
TEST(Library, FailedPublishLeavesPreviousSet) {
  const auto root = copy_of_results("library_publish");
  auto context = opgate::make_context(root, "sky130hd", "tt");
  opgate::write_library(context, {"fa_1", "mux2i_2"}, "made by the first run");
  const auto folder = root / "build" / "lib" / "tt";
  const auto before = files_under(folder);
  const auto entries = lib_entries(root);

  opgate::LibrarySet files = {{"cells/fa_1.lib", "new fa_1"}, {"cells/mux2i_2.lib", "new mux2i_2"}, {"opgate_tt.lib", "new"}};
  int written = 0;
  auto fail_at_second = [&](const std::string&) {
    if (++written == 2) throw std::runtime_error("disk full");
  };
  EXPECT_EQ(error_of([&] { opgate::publish_set(root / "build" / "lib", "tt", files, fail_at_second); }), "disk full");
  EXPECT_EQ(files_under(folder), before);
  EXPECT_EQ(lib_entries(root), entries);
}

// The folder of the earlier layout, with the fragments and a merged file of its own, is replaced whole.
TEST(Library, EarlierLayoutIsReplaced) {
  const auto root = copy_of_results("library_earlier");
  const auto folder = root / "build" / "lib" / "tt";
  fs::create_directories(folder / "cells");
  std::ofstream(folder / "cells" / "xnor2_1.lib") << "old fragment";
  std::ofstream(folder / "opgate_tt.lib") << "old library";

  auto context = opgate::make_context(root, "sky130hd", "tt");
  opgate::write_library(context, {"fa_1", "mux2i_2"}, "test");
  ASSERT_TRUE(fs::is_symlink(folder));
  EXPECT_FALSE(fs::exists(folder / "cells" / "xnor2_1.lib"));
  EXPECT_EQ(read_text((folder / "opgate_tt.lib").string()).rfind("/* test */", 0), 0u);
  EXPECT_EQ(lib_entries(root).size(), 2u);
}
