#include <gtest/gtest.h>

#include "support.h"

#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>

#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>

#include <nlohmann/json.hpp>

#include "cache.h"
#include "deck.h"
#include "simulate.h"
#include "stepping_decks.h"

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

// Stored text

TEST_F(DeckFiles, StoredTextNamesEachInclude) {
  write(folder / "models" / "res.spice", "r1 a 0 1k\n");
  write(folder / "all.lib", ".lib tt\nr2 a 0 1k\n.endl\n.lib ss\nr2 a 0 2k\n.endl\n");
  const std::string text = "* title\n.include models/res.spice\n.lib all.lib ss\nv1 a 0 1\n.end\n";
  const auto deck = expand_deck(text, folder);

  EXPECT_EQ(deck.text, expand_includes(text, folder));
  EXPECT_EQ(deck.stored, "* title\n"
                         "* include " + (folder / "models" / "res.spice").string() + " sha256 " + sha256_hex("r1 a 0 1k\n") + "\n"
                         "* include " + (folder / "all.lib").string() + " section ss sha256 " + sha256_hex("r2 a 0 2k\n") + "\n"
                         "v1 a 0 1\n"
                         ".end\n");
}

// The digest covers a nested include's expansion, and only the .lib section taken
TEST_F(DeckFiles, NestedEditChangesKeyAndStoredText) {
  write(folder / "kit" / "top.spice", ".include parts/inner.spice\n");
  write(folder / "kit" / "parts" / "inner.spice", ".lib ../corners.lib tt\n");
  write(folder / "kit" / "corners.lib", ".lib tt\n.param vth=0.4\n.endl\n.lib ss\n.param vth=0.5\n.endl\n");
  const std::string text = "* title\n.include kit/top.spice\n.end\n";
  const auto before = expand_deck(text, folder);

  write(folder / "kit" / "corners.lib", ".lib tt\n.param vth=0.4\n.endl\n.lib ss\n.param vth=0.6\n.endl\n");
  const auto other_section = expand_deck(text, folder);
  EXPECT_EQ(cache_key(other_section.text, "ngspice-45"), cache_key(before.text, "ngspice-45"));
  EXPECT_EQ(other_section.stored, before.stored);

  write(folder / "kit" / "corners.lib", ".lib tt\n.param vth=0.41\n.endl\n.lib ss\n.param vth=0.6\n.endl\n");
  const auto edited = expand_deck(text, folder);
  EXPECT_NE(cache_key(edited.text, "ngspice-45"), cache_key(before.text, "ngspice-45"));
  EXPECT_NE(edited.stored, before.stored);
  EXPECT_EQ(first_difference(before.stored, edited.stored).rfind("line 2 ", 0), 0u) << first_difference(before.stored, edited.stored);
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
  write(folder / "aa" / (key_a + ".json"), "{\"stored_deck\": \"deck\", \"res");
  EXPECT_THROW(cache.find(key_a, "deck"), CacheError);
  write(folder / "aa" / (key_a + ".json"), "{\"stored_deck\": \"deck\"}");
  EXPECT_THROW(cache.find(key_a, "deck"), CacheError);
}

// An entry of the earlier format holds the expanded deck under "deck"
TEST_F(DeckFiles, EarlierFormatIsRefused) {
  Cache cache(folder);
  cache.store(key_a, "deck", {{"current", 1e-14}});
  const auto path = folder / "aa" / (key_a + ".json");
  auto entry = nlohmann::json::parse(std::ifstream(path));
  entry["deck"] = entry["stored_deck"];
  entry.erase("stored_deck");
  write(path, entry.dump());

  const std::string error = error_of([&] { cache.find(key_a, "deck"); });
  EXPECT_NE(error.find(key_a), std::string::npos) << error;
  EXPECT_NE(error.find("earlier format"), std::string::npos) << error;
  EXPECT_NE(error.find("remove " + folder.string() + " and"), std::string::npos) << error;
  EXPECT_THROW(cache.find(key_a, "deck"), CacheError);
}

namespace {

std::string read_all(const fs::path& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

}  // namespace

TEST_F(DeckFiles, EditedDigitIsRefused) {
  Cache cache(folder);
  cache.store(key_a, "deck", {{"current", 2.0003e-14}});
  const auto path = folder / "aa" / (key_a + ".json");
  std::string text = read_all(path);
  const auto at = text.find("2.0003e-14");
  ASSERT_NE(at, std::string::npos) << text;
  text[at + 2] = '1';
  write(path, text);

  const std::string error = error_of([&] { cache.find(key_a, "deck"); });
  EXPECT_THROW(cache.find(key_a, "deck"), CacheError);
  EXPECT_NE(error.find(key_a), std::string::npos) << error;
  EXPECT_NE(error.find("checksum"), std::string::npos) << error;
  EXPECT_NE(error.find("remove"), std::string::npos) << error;
  EXPECT_LT(error.size(), 300u) << error;
}

TEST_F(DeckFiles, EntryWithoutChecksumIsRefused) {
  Cache cache(folder);
  write(folder / "aa" / (key_a + ".json"), R"({"stored_deck": "deck", "result": {"current": 1e-14}})");
  const std::string error = error_of([&] { cache.find(key_a, "deck"); });
  EXPECT_NE(error.find(key_a), std::string::npos) << error;
  EXPECT_THROW(cache.find(key_a, "deck"), CacheError);
}

TEST_F(DeckFiles, TruncatedEntryGivesOneShortLine) {
  Cache cache(folder);
  const std::string deck = "* long deck\n" + std::string(200000, 'x') + "\n.end\n";
  cache.store(key_a, deck, {{"current", 1e-14}});
  const auto path = folder / "aa" / (key_a + ".json");
  const std::string text = read_all(path);
  write(path, text.substr(0, text.size() / 2));

  const std::string error = error_of([&] { cache.find(key_a, deck); });
  EXPECT_THROW(cache.find(key_a, deck), CacheError);
  EXPECT_NE(error.find(key_a), std::string::npos) << error.substr(0, 400);
  EXPECT_NE(error.find("remove"), std::string::npos) << error.substr(0, 400);
  EXPECT_LT(error.size(), 300u) << error.substr(0, 400);
  EXPECT_EQ(error.find('\n'), std::string::npos);
}

TEST_F(DeckFiles, OtherDeckTextNamesFirstDifferingLine) {
  Cache cache(folder);
  const std::string filler(100000, 'x');
  const std::string stored = "* title\nr1 a 0 1k\n" + filler + "\nv1 a 0 1.8\n.end\n";
  const std::string current = "* title\nr1 a 0 1k\n" + filler + "\nv1 a 0 1.6\n.end\n";
  cache.store(key_a, stored, {{"current", 1e-14}});

  const std::string error = error_of([&] { cache.find(key_a, current); });
  EXPECT_NE(error.find(key_a), std::string::npos) << error.substr(0, 400);
  EXPECT_NE(error.find("line 4"), std::string::npos) << error.substr(0, 400);
  EXPECT_NE(error.find("v1 a 0 1.8"), std::string::npos) << error.substr(0, 400);
  EXPECT_NE(error.find("v1 a 0 1.6"), std::string::npos) << error.substr(0, 400);
  EXPECT_LT(error.size(), 300u) << error.substr(0, 400);
}

TEST(CacheDifference, FirstLineInBothOrders) {
  EXPECT_EQ(first_difference("a\nb\nc\n", "a\nb\nd\n"), "line 3 (stored \"c\", now \"d\")");
  EXPECT_EQ(first_difference("a\nb\nd\n", "a\nb\nc\n"), "line 3 (stored \"d\", now \"c\")");
  EXPECT_EQ(first_difference("a\n", "a\nb\n"), "line 2 (stored \"<end>\", now \"b\")");
  EXPECT_EQ(first_difference("a\nb\n", "a\n"), "line 2 (stored \"b\", now \"<end>\")");
  EXPECT_EQ(first_difference("a\n", "a"), "a line ending");
  const std::string cut = first_difference(std::string(100, 'y') + "\n", std::string(100, 'z') + "\n");
  EXPECT_LT(cut.size(), 100u) << cut;
}

// Both sides of a long line are shown from just before their first difference
TEST(CacheDifference, LongLineShowsTheChange) {
  const std::string path = "* include /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice section tt sha256 ";
  const std::string said = first_difference(path + "0123abcd\n", path + "0123ef01\n");
  EXPECT_NE(said.find("0123abcd\""), std::string::npos) << said;
  EXPECT_NE(said.find("0123ef01\""), std::string::npos) << said;
  EXPECT_LT(said.size(), 120u) << said;
}

// Runs through the cache

namespace {

using test::divider;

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

  EXPECT_EQ(first.key, cache_key(expand_includes(divider, folder), ngspice::library_version()));
  EXPECT_EQ(files_named(".json").size(), 1u);
}

// Entries without model text

namespace {

// A model file with a marker line and 100 kB of comment, and a diode deck that includes it
std::string diode_deck(const fs::path& models) {
  write(models, "* marker 5e1f model text\n" + std::string(100000, '*') + "\n.model dmod d is=1e-14\n");
  return "* diode\n.include " + models.string() + "\nv1 in 0 dc 5\nr1 in a 1k\nd1 a 0 dmod\n.save v(a)\n.control\nop\n.endc\n.end\n";
}

}  // namespace

TEST_F(DeckFiles, EntryHoldsNoIncludedText) {
  Cache cache(folder / "cache");
  const auto models = folder / "models" / "diode.spice";
  const std::string deck = diode_deck(models);
  const auto run = simulate(deck, cache, folder);
  ASSERT_FALSE(run.from_cache);

  const std::string entry = read_all(cache.entry(run.key));
  EXPECT_EQ(entry.find("marker 5e1f"), std::string::npos);
  EXPECT_NE(entry.find(models.string()), std::string::npos) << entry;
  EXPECT_NE(entry.find("sha256 " + sha256_hex(read_all(models))), std::string::npos) << entry;
  EXPECT_LT(entry.size(), 4000u);
  EXPECT_TRUE(simulate(deck, cache, folder).from_cache);
}

TEST_F(DeckFiles, EditedIncludeChangesKeyOfRun) {
  Cache cache(folder / "cache");
  const auto models = folder / "models" / "diode.spice";
  const std::string deck = diode_deck(models);
  const auto first = simulate(deck, cache, folder);

  write(models, read_all(models) + ".param unused=1\n");
  const auto edited = simulate(deck, cache, folder);
  EXPECT_FALSE(edited.from_cache);
  EXPECT_NE(edited.key, first.key);
}

// An entry whose stored text names another digest under the same key is refused, naming
// the entry and the include line.
TEST_F(DeckFiles, StoredTextDifferenceIsRefused) {
  Cache cache(folder / "cache");
  const auto models = folder / "models" / "diode.spice";
  const std::string deck = diode_deck(models);
  const auto run = simulate(deck, cache, folder);

  const std::string digest = sha256_hex(read_all(models));
  auto entry = nlohmann::json::parse(read_all(cache.entry(run.key)));
  std::string stored = entry.at("stored_deck");
  ASSERT_NE(stored.find(digest), std::string::npos) << stored;
  stored.replace(stored.find(digest), 64, std::string(64, digest[0] == '0' ? '1' : '0'));
  entry["stored_deck"] = stored;
  write(cache.entry(run.key), entry.dump());

  const std::string error = error_of([&] { simulate(deck, cache, folder); });
  EXPECT_NE(error.find(run.key), std::string::npos) << error;
  EXPECT_NE(error.find("line 2"), std::string::npos) << error;
  EXPECT_NE(error.find(digest.substr(0, 16)), std::string::npos) << error;
  EXPECT_THROW(simulate(deck, cache, folder), CacheError);
}

// One stepping rule for every deck

TEST_F(DeckFiles, GminSteppedRunIsCachedWithItsPoints) {
  Cache cache(folder / "cache");
  const auto first = simulate(test::two_diodes(true), cache, folder);
  const std::vector<std::string> points{"op", "alter v1 dc=4; op"};
  EXPECT_EQ(first.outcome.gmin_stepped, points);
  EXPECT_NEAR(first.outcome.analysis("op").vectors.at("a").at(0), 1.376830, 1e-6);

  const auto second = simulate(test::two_diodes(true), cache, folder);
  EXPECT_TRUE(second.from_cache);
  EXPECT_EQ(second.outcome.gmin_stepped, points);
}

TEST_F(DeckFiles, FailedGminSteppingIsNeverCached) {
  Cache cache(folder / "cache");
  EXPECT_THROW(simulate(test::cusp, cache, folder), ngspice::SimulationError);
  EXPECT_TRUE(files_named(".json").empty());
  EXPECT_TRUE(files_named(".sp").empty());
}

TEST_F(DeckFiles, FailedRunLeavesNoEntry) {
  Cache cache(folder / "cache");
  const std::string deck = "* bogus\nv1 in 0 dc 1\nr1 in 0 1k\n.control\nop\nbogus_command_xyz\n.endc\n.end\n";
  EXPECT_THROW(simulate(deck, cache, folder), ngspice::SimulationError);
  EXPECT_TRUE(files_named(".json").empty());
  EXPECT_TRUE(files_named(".sp").empty());
  EXPECT_THROW(simulate(deck, cache, folder), ngspice::SimulationError);
}

TEST_F(DeckFiles, FinishedRunKeepsItsDeck) {
  Cache cache(folder / "cache");
  auto run = simulate(divider, cache, folder);
  EXPECT_EQ(read_all(folder / "cache" / "decks" / (run.key + ".sp")), divider);
}

// Two processes ask for one key at once. The deck runs a transient long enough (about
// a second) that both are inside simulate() together; one must wait and read the entry.
TEST_F(DeckFiles, TwoProcessesOneSimulation) {
  const std::string slow =
      "* slow rc\n"
      "v1 in 0 pulse(0 1 0 1n 1n 5n 10n)\n"
      "r1 in out 1k\n"
      "c1 out 0 1p\n"
      ".save v(out)\n"
      ".control\n"
      "tran 10p 2u\n"
      ".endc\n"
      ".end\n";
  Cache cache(folder / "cache");
  ngspice::library_version();

  int start[2], report[2];
  ASSERT_EQ(::pipe(start), 0);
  ASSERT_EQ(::pipe(report), 0);
  std::vector<pid_t> children;
  for (int k = 0; k < 2; ++k) {
    pid_t pid = ::fork();
    ASSERT_GE(pid, 0);
    if (pid == 0) {
      char go;
      if (::read(start[0], &go, 1) != 1) _exit(2);
      char said = 'e';
      try {
        said = simulate(slow, cache, folder).from_cache ? 'c' : 's';
      } catch (...) {
      }
      if (::write(report[1], &said, 1) != 1) _exit(3);
      _exit(0);
    }
    children.push_back(pid);
  }
  ASSERT_EQ(::write(start[1], "gg", 2), 2);
  std::string said;
  for (int k = 0; k < 2; ++k) {
    char c = 0;
    ASSERT_EQ(::read(report[0], &c, 1), 1);
    said += c;
  }
  for (pid_t pid : children) ::waitpid(pid, nullptr, 0);
  std::sort(said.begin(), said.end());
  EXPECT_EQ(said, "cs") << "s: simulated, c: from cache, e: error";
}

TEST(SpiceNumber, Suffixes) {
  EXPECT_DOUBLE_EQ(spice_number("650000u"), 0.65);
  EXPECT_DOUBLE_EQ(spice_number("1e+06u"), 1.0);
  EXPECT_DOUBLE_EQ(spice_number("0.00188f"), 1.88e-18);
  EXPECT_DOUBLE_EQ(spice_number("2MEG"), 2e6);
  EXPECT_DOUBLE_EQ(spice_number("3m"), 3e-3);
  EXPECT_THROW(spice_number("0.15x"), std::runtime_error);
  EXPECT_THROW(spice_number(""), std::runtime_error);
  EXPECT_THROW(spice_number("inf"), std::runtime_error);
}
