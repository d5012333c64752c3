#include <gtest/gtest.h>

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
