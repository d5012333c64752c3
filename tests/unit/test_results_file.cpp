#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <sstream>

#include <nlohmann/json.hpp>

#include "files.h"
#include "support.h"

namespace fs = std::filesystem;
using nlohmann::json;
using opgate::test::error_of;
using opgate::test::read_text;

namespace {

fs::path scratch(const std::string& name) {
  const fs::path folder = fs::path(::testing::TempDir()) / ("results_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

const json sample = {{"cell", "fa_1"}, {"corner", "tt"}, {"delays", {7.745717999489972e-11, 8.620501962815776e-11}}};

}  // namespace

TEST(ResultsFile, RoundTrip) {
  const auto path = scratch("round_trip") / "fa_1.json";
  opgate::write_results(path, sample);
  EXPECT_NE(read_text(path.string()).find("\"content_sha256\": \""), std::string::npos);
  EXPECT_EQ(opgate::read_results(path), sample);
  EXPECT_TRUE(fs::exists(path));
}

// One delay times ten is refused, names the file and the remedy, and is moved aside.
TEST(ResultsFile, EditedDigitIsRefusedAndMovedAside) {
  const auto path = scratch("edited") / "fa_1.timing.json";
  opgate::write_results(path, sample);
  std::string text = read_text(path.string());
  const size_t at = text.find("7.745717999489972e-11");
  ASSERT_NE(at, std::string::npos);
  text.replace(at, 21, "7.745717999489972e-10");
  std::ofstream(path) << text;

  const std::string error = error_of([&] { opgate::read_results(path); });
  EXPECT_EQ(error, "refused results " + path.string() +
                       ": it fails its checksum (edited or cut short). It was moved to fa_1.timing.json.refused; run make lib to make it again");
  EXPECT_FALSE(fs::exists(path));
  EXPECT_EQ(read_text(path.string() + ".refused"), text);
}

TEST(ResultsFile, CutInHalfIsRefused) {
  const auto path = scratch("cut") / "fa_1.json";
  opgate::write_results(path, sample);
  const std::string text = read_text(path.string());
  std::ofstream(path) << text.substr(0, text.size() / 2);
  const std::string error = error_of([&] { opgate::read_results(path); });
  EXPECT_EQ(error.rfind("refused results " + path.string() + ": it ", 0), 0u) << error;
  EXPECT_NE(error.find("run make lib to make it again"), std::string::npos) << error;
  EXPECT_FALSE(fs::exists(path));
}

TEST(ResultsFile, FileWithoutChecksumIsRefused) {
  const auto folder = scratch("plain");
  std::ofstream(folder / "plain.json") << sample.dump(1);
  EXPECT_NE(error_of([&] { opgate::read_results(folder / "plain.json"); }).find("has no content_sha256"), std::string::npos);

  std::ofstream(folder / "list.json") << "[1, 2]";
  EXPECT_NE(error_of([&] { opgate::read_results(folder / "list.json"); }).find("is not a JSON object"), std::string::npos);

  std::ofstream(folder / "twice.json") << opgate::stamped_results(sample) << opgate::stamped_results(sample);
  EXPECT_NE(error_of([&] { opgate::read_results(folder / "twice.json", "make cluster"); }).find("run make cluster to make it again"),
            std::string::npos);
}

TEST(ResultsFile, MissingFileNamesTheCommand) {
  const auto path = scratch("missing") / "mult8_leakage.json";
  EXPECT_EQ(error_of([&] { opgate::read_results(path, "make cluster"); }), "cannot read " + path.string() + "; make cluster writes it");
}

// A checksum member inside the results could be taken for the file's own.
TEST(ResultsFile, NestedChecksumIsNotWritten) {
  EXPECT_THROW(opgate::stamped_results({{"inner", {{"content_sha256", "x"}}}}), std::invalid_argument);
  EXPECT_THROW(opgate::stamped_results(json::array()), std::invalid_argument);
}

// A file that cannot be written is named with the system's reason, and the old one stays.
TEST(ResultsFile, UnwritableNamesTheReason) {
  const auto folder = scratch("unwritable");
  const auto path = folder / "mult8_wakeup.json";
  opgate::write_results(path, sample);
  const std::string old = read_text(path.string());

  const auto temporary = folder / ("mult8_wakeup.json.tmp." + std::to_string(::getpid()));
  fs::create_directories(temporary);
  EXPECT_EQ(error_of([&] { opgate::write_results(path, {{"cell", "mux2i_2"}}); }), "cannot write " + temporary.string() + ": Is a directory");
  EXPECT_EQ(read_text(path.string()), old);
  fs::remove(temporary);

  // the target a folder: the rename fails, and the temporary is removed
  fs::create_directories(folder / "taken.json" / "inside");
  EXPECT_EQ(error_of([&] { opgate::write_results(folder / "taken.json", sample); }),
            "cannot rename " + (folder / "taken.json.tmp.").string() + std::to_string(::getpid()) + " to taken.json: Is a directory");
  EXPECT_FALSE(fs::exists(folder / ("taken.json.tmp." + std::to_string(::getpid()))));

  // a file in place of the folder
  std::ofstream(folder / "plain") << "text";
  EXPECT_EQ(error_of([&] { opgate::write_results(folder / "plain" / "tt" / "fa_1.json", sample); }),
            "cannot make folder " + (folder / "plain" / "tt").string() + ": Not a directory");
}
