#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <set>
#include <string>

#include <nlohmann/json.hpp>

#include "context.h"
#include "deck.h"
#include "files.h"
#include "leakage/leakage.h"
#include "leakage/mechanism.h"
#include "ngspice/session.h"
#include "support.h"

namespace fs = std::filesystem;
using opgate::test::error_of;

namespace {

// A scratch root that shares the project's decks, catalog and extracted netlists and has a
// cache of its own, so every deck here is simulated afresh
class Views : public ::testing::Test {
 protected:
  void SetUp() override {
    const fs::path source = OPGATE_SOURCE_DIR;
    ASSERT_TRUE(fs::exists(source / "build" / "extract" / "xnor2_1.spice")) << "run make extract first";
    root_ = fs::path(::testing::TempDir()) / ("opgate_views_" + std::to_string(::getpid()));
    fs::remove_all(root_);
    fs::create_directories(root_ / "build");
    fs::create_directory_symlink(source / "decks", root_ / "decks");
    fs::create_directory_symlink(source / "cells", root_ / "cells");
    fs::create_directory_symlink(source / "build" / "extract", root_ / "build" / "extract");
  }
  void TearDown() override { fs::remove_all(root_); }

  opgate::Context context(const std::string& view) const { return opgate::make_context(root_, "sky130hd", "tt", opgate::baseline_options, view); }

  fs::path root_;
};

}  // namespace

TEST_F(Views, SameDeckTwoKeysTwoResults) {
  const auto plain = context("plain");
  const auto extracted = context("extracted");
  const auto& cell = plain.cell("xnor2_1");

  const std::string plain_deck = opgate::sweep_deck(plain, cell, plain.options);
  const std::string extracted_deck = opgate::sweep_deck(extracted, cell, extracted.options);
  EXPECT_EQ(plain_deck.find("* view"), std::string::npos);
  EXPECT_NE(plain_deck.find(".include " + plain.kit.netlist.string()), std::string::npos);
  EXPECT_NE(extracted_deck.find("* view extracted\n"), std::string::npos);
  EXPECT_EQ(extracted_deck.find(plain.kit.netlist.string()), std::string::npos);
  EXPECT_NE(extracted_deck.find("ad=0.06825"), std::string::npos) << "the extracted devices are not in the deck";

  const auto version = opgate::ngspice::library_version();
  EXPECT_NE(opgate::cache_key(opgate::expand_deck(plain_deck, root_).text, version),
            opgate::cache_key(opgate::expand_deck(extracted_deck, root_).text, version));

  // One operating point per view, both simulated, each under its own key
  const auto plain_run = opgate::measure_mechanisms(plain, cell);
  const auto extracted_run = opgate::measure_mechanisms(extracted, cell);
  EXPECT_FALSE(plain_run.from_cache);
  EXPECT_FALSE(extracted_run.from_cache);
  EXPECT_NE(plain_run.key, extracted_run.key);
  EXPECT_TRUE(fs::exists(plain.cache.entry(plain_run.key)));
  EXPECT_TRUE(fs::exists(extracted.cache.entry(extracted_run.key)));
  EXPECT_TRUE(extracted_run.failures.empty()) << extracted_run.failures.front();

  // The diffusion areas move every state's current
  ASSERT_EQ(plain_run.states.size(), extracted_run.states.size());
  for (size_t s = 0; s < plain_run.states.size(); ++s)
    EXPECT_NE(plain_run.states[s].at("measured").get<double>(), extracted_run.states[s].at("measured").get<double>())
        << plain_run.states[s].at("when");

  std::set<fs::path> files;
  for (const auto* run : {&plain, &extracted}) {
    opgate::write_results(run->characterised(cell.name), {{"view", run->view}});
    files.insert(run->characterised(cell.name));
  }
  ASSERT_EQ(files.size(), 2u);
  EXPECT_EQ(opgate::read_results(plain.characterised(cell.name)).at("view"), "plain");
  EXPECT_EQ(opgate::read_results(extracted.characterised(cell.name)).at("view"), "extracted");
}

TEST_F(Views, PathsCarryTheView) {
  const auto plain = context("plain");
  const auto extracted = context("extracted");
  EXPECT_EQ(plain.characterised("fa_1"), root_ / "build/char/plain/tt/fa_1.json");
  EXPECT_EQ(extracted.timed("fa_1"), root_ / "build/char/extracted/tt/fa_1.timing.json");
  EXPECT_EQ(plain.merged_library(), root_ / "build/lib/tt/opgate_tt.lib");
  EXPECT_EQ(extracted.merged_library(), root_ / "build/lib/tt_extracted/opgate_tt_extracted.lib");
  EXPECT_EQ(extracted.cluster_folder(), root_ / "build/cluster/extracted/tt");
  EXPECT_EQ(extracted.cell_netlist("fa_1"), root_ / "build/extract/fa_1.spice");
  EXPECT_EQ(plain.cell_netlist("fa_1"), plain.kit.netlist);
}

TEST_F(Views, UnknownViewIsNamed) {
  const std::string said = error_of([&] { context("nokit"); });
  EXPECT_NE(said.find("view nokit"), std::string::npos) << said;
  EXPECT_NE(said.find("plain or extracted"), std::string::npos) << said;
}

TEST_F(Views, MissingExtractionNamesMakeExtract) {
  auto extracted = context("extracted");
  fs::remove(root_ / "build" / "extract");
  const std::string said = error_of([&] { opgate::netlist_lines(extracted, {"fa_1"}); });
  EXPECT_NE(said.find("build/extract/fa_1.spice"), std::string::npos) << said;
  EXPECT_NE(said.find("make extract"), std::string::npos) << said;
}
