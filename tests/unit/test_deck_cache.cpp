#include <gtest/gtest.h>

#include "support.h"

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>

#include "cache.h"
#include "deck.h"
#include "simulate.h"

namespace fs = std::filesystem;
using namespace opgate;

using opgate::test::error_of;

namespace {

void write(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  std::ofstream(path) << text;
}

// A fresh folder per test under the system's temporary folder
class DeckFiles : public ::testing::Test {
 protected:
  void SetUp() override {
    const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
    folder = fs::temp_directory_path() /
             ("opgate_" + std::string(test->test_suite_name()) + "_" + test->name() + "_" + std::to_string(::getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
  }
  void TearDown() override { fs::remove_all(folder); }

  std::vector<fs::path> files_named(const std::string& ending) const {
    std::vector<fs::path> out;
    for (const auto& entry : fs::recursive_directory_iterator(folder)) {
      const auto name = entry.path().filename().string();
      if (entry.is_regular_file() && name.size() >= ending.size() && name.compare(name.size() - ending.size(), ending.size(), ending) == 0)
        out.push_back(entry.path());
    }
    return out;
  }

  fs::path folder;
};

const std::string key_a(64, 'a');

}  // namespace

// Templates

TEST(DeckRender, EveryFieldFilled) {
  EXPECT_EQ(render("* {cell} at {corner}\n.temp {temp}\n.option {options}\n",
                   {{"cell", "fa_1"}, {"corner", "tt"}, {"temp", "25"}, {"options", "gmin=1e-17"}}),
            "* fa_1 at tt\n.temp 25\n.option gmin=1e-17\n");
  EXPECT_EQ(render("{a}{a}{b}", {{"a", "x"}, {"b", ""}}), "xx");
  EXPECT_EQ(render("no fields", {}), "no fields");
}

TEST(DeckRender, DoubledBracesAreLiteral) {
  EXPECT_EQ(render("b{{vdd}} {{ {x} }}", {{"x", "1"}}), "b{vdd} { 1 }");
  EXPECT_EQ(render("{{}}", {}), "{}");
}

TEST(DeckRender, MissingValueThrows) {
  std::string error = error_of([] { render("{cell} {corner}", {{"cell", "fa_1"}}); });
  EXPECT_NE(error.find("{corner}"), std::string::npos) << error;
  EXPECT_THROW(render("{cell} {corner}", {{"cell", "fa_1"}}), DeckError);
  EXPECT_THROW(render("{CELL}", {{"cell", "fa_1"}}), DeckError);
}

TEST(DeckRender, UnusedValueThrows) {
  std::string error = error_of([] { render("{cell}", {{"cell", "fa_1"}, {"corner", "tt"}}); });
  EXPECT_NE(error.find("{corner}"), std::string::npos) << error;
  EXPECT_THROW(render("{cell}", {{"cell", "fa_1"}, {"corner", "tt"}}), DeckError);
}

TEST(DeckRender, StrayOrOpenBraceThrows) {
  EXPECT_THROW(render("v1 a 0 }", {}), DeckError);
  EXPECT_THROW(render("{cell}}", {{"cell", "fa_1"}}), DeckError);
  EXPECT_THROW(render("v1 a 0 {vdd", {{"vdd", "1.8"}}), DeckError);
  EXPECT_THROW(render_file("/nonexistent/opgate/deck.sp", {}), DeckError);
}

// Includes

TEST_F(DeckFiles, IncludeExpandedInPlace) {
  write(folder / "models" / "res.spice", "r1 a 0 1k\n");
  const std::string text = "* title\n.include models/res.spice\nv1 a 0 1\n.end\n";
  const std::string expanded = expand_includes(text, folder);

  std::istringstream lines(expanded);
  for (std::string line; std::getline(lines, line);) EXPECT_NE(line.rfind(".include", 0), 0u) << expanded;
  const auto title = expanded.find("* title");
  const auto body = expanded.find("r1 a 0 1k");
  const auto source = expanded.find("v1 a 0 1");
  ASSERT_NE(body, std::string::npos) << expanded;
  EXPECT_LT(title, body);
  EXPECT_LT(body, source);

  const std::string absolute = expand_includes("* title\n.include \"" + (folder / "models" / "res.spice").string() + "\"\n.end\n", "/");
  EXPECT_NE(absolute.find("r1 a 0 1k"), std::string::npos) << absolute;
}

TEST_F(DeckFiles, LibSectionOnly) {
  write(folder / "all.lib",
        "* corners\n"
        ".lib tt\n"
        "r1 a 0 1k\n"
        ".endl\n"
        ".lib ss\n"
        "r1 a 0 2k\n"
        ".endl\n");
  const std::string expanded = expand_includes("* title\n.lib all.lib ss\n.end\n", folder);
  EXPECT_NE(expanded.find("r1 a 0 2k"), std::string::npos) << expanded;
  EXPECT_EQ(expanded.find("r1 a 0 1k"), std::string::npos) << expanded;
  EXPECT_EQ(expanded.find("* corners"), std::string::npos) << expanded;
  EXPECT_THROW(expand_includes("* title\n.lib all.lib ff\n.end\n", folder), DeckError);
}

TEST_F(DeckFiles, NestedIncludesRelativeToTheirFile) {
  write(folder / "kit" / "top.spice", ".include parts/inner.spice\n");
  write(folder / "kit" / "parts" / "inner.spice", ".lib ../corners.lib tt\n");
  write(folder / "kit" / "corners.lib", ".lib tt\n.param vth=0.4\n.endl\n");
  write(folder / "deck" / "placeholder", "");
  const std::string expanded = expand_includes("* title\n.include ../kit/top.spice\n.end\n", folder / "deck");
  EXPECT_NE(expanded.find(".param vth=0.4"), std::string::npos) << expanded;
}

// A quoted path with a space must be expanded or refused, never kept out of the key
TEST_F(DeckFiles, QuotedPathWithSpace) {
  write(folder / "two words" / "res.spice", "r1 a 0 1k\n");
  std::string expanded;
  try {
    expanded = expand_includes("* title\n.include \"two words/res.spice\"\n.end\n", folder);
  } catch (const DeckError&) {
    return;
  }
  EXPECT_NE(expanded.find("r1 a 0 1k"), std::string::npos) << expanded;
}

TEST_F(DeckFiles, MissingIncludeThrows) {
  std::string error = error_of([&] { expand_includes("* title\n.include nothing.spice\n.end\n", folder); });
  EXPECT_NE(error.find("nothing.spice"), std::string::npos) << error;
  EXPECT_THROW(expand_includes("* title\n.lib nothing.lib tt\n.end\n", folder), DeckError);
}

TEST_F(DeckFiles, SelfIncludeThrows) {
  write(folder / "loop.spice", ".include loop.spice\n");
  EXPECT_THROW(expand_includes(".include loop.spice\n", folder), DeckError);
}

// Cache key

TEST_F(DeckFiles, KeyFollowsIncludedText) {
  const std::string deck = "* title\n.include model.spice\n.end\n";
  write(folder / "model.spice", ".param vth0=0.4\n");
  const std::string before = cache_key(expand_includes(deck, folder), "ngspice-45");
  EXPECT_EQ(before.size(), 64u);
  EXPECT_EQ(before, cache_key(expand_includes(deck, folder), "ngspice-45"));

  write(folder / "model.spice", ".param vth0=0.5\n");
  const std::string edited = cache_key(expand_includes(deck, folder), "ngspice-45");
  EXPECT_NE(before, edited);

  EXPECT_NE(edited, cache_key(expand_includes(deck, folder), "ngspice-44"));
}

TEST(DeckKey, Sha256OfKnownText) {
  EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

// Cache entries

TEST_F(DeckFiles, FindAndStore) {
  Cache cache(folder);
  EXPECT_FALSE(cache.find(key_a, "deck").has_value());

  cache.store(key_a, "deck", {{"value", 1.5}});
  auto found = cache.find(key_a, "deck");
  ASSERT_TRUE(found.has_value());
  EXPECT_EQ(found->at("value"), 1.5);
  EXPECT_TRUE(fs::exists(folder / "aa" / (key_a + ".json")));
  EXPECT_TRUE(files_named(".tmp." + std::to_string(::getpid())).empty());
  for (const auto& entry : fs::recursive_directory_iterator(folder))
    EXPECT_EQ(entry.path().string().find(".tmp"), std::string::npos) << entry.path();
}

TEST_F(DeckFiles, OtherDeckUnderSameKeyThrows) {
  Cache cache(folder);
  cache.store(key_a, "deck one", {{"value", 1}});
  EXPECT_THROW(cache.find(key_a, "deck two"), CacheError);
  EXPECT_THROW(cache.find(key_a, "deck one\n"), CacheError);
}

TEST_F(DeckFiles, MalformedKeyThrows) {
  Cache cache(folder);
  EXPECT_THROW(cache.find(std::string(63, 'a'), "deck"), CacheError);
  EXPECT_THROW(cache.find(std::string(65, 'a'), "deck"), CacheError);
  EXPECT_THROW(cache.find(std::string(64, 'A'), "deck"), CacheError);
  EXPECT_THROW(cache.find("../" + std::string(61, 'a'), "deck"), CacheError);
  EXPECT_THROW(cache.store("", "deck", {}), CacheError);
}

TEST_F(DeckFiles, GarbledEntryThrows) {
  Cache cache(folder);
  write(folder / "aa" / (key_a + ".json"), "{\"deck\": \"deck\", \"res");
  EXPECT_THROW(cache.find(key_a, "deck"), CacheError);
  write(folder / "aa" / (key_a + ".json"), "{\"deck\": \"deck\"}");
  EXPECT_THROW(cache.find(key_a, "deck"), CacheError);
}

// Runs through the cache

namespace {

const std::string divider =
    "* divider\n"
    "v1 in 0 dc 3\n"
    "r1 in out 1k\n"
    "r2 out 0 2k\n"
    ".save v(out)\n"
    ".control\n"
    "op\n"
    ".endc\n"
    ".end\n";

}  // namespace

TEST_F(DeckFiles, SimulateRunsOnceThenFinds) {
  Cache cache(folder / "cache");
  auto first = simulate(divider, cache, folder);
  EXPECT_FALSE(first.from_cache);
  EXPECT_NEAR(first.outcome.analysis("op").vectors.at("out").at(0), 2.0, 1e-9);

  auto second = simulate(divider, cache, folder);
  EXPECT_TRUE(second.from_cache);
  EXPECT_EQ(second.key, first.key);
  EXPECT_NEAR(second.outcome.analysis("op").vectors.at("out").at(0), 2.0, 1e-9);

  auto permissive = simulate(divider, cache, folder, true);
  EXPECT_FALSE(permissive.from_cache);
  EXPECT_NE(permissive.key, first.key);
  EXPECT_EQ(files_named(".json").size(), 2u);
}

TEST_F(DeckFiles, FailedRunLeavesNoEntry) {
  Cache cache(folder / "cache");
  const std::string deck = "* bogus\nv1 in 0 dc 1\nr1 in 0 1k\n.control\nop\nbogus_command_xyz\n.endc\n.end\n";
  EXPECT_THROW(simulate(deck, cache, folder), ngspice::SimulationError);
  EXPECT_TRUE(files_named(".json").empty());
  EXPECT_THROW(simulate(deck, cache, folder), ngspice::SimulationError);
}
