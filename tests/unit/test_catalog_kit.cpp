#include <gtest/gtest.h>

#include "support.h"

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <random>
#include <string>
#include <vector>

#include "catalog.h"
#include "context.h"
#include "kit.h"
#include "leakage/replay.h"

namespace fs = std::filesystem;
using namespace opgate;

using opgate::test::error_of;
using opgate::test::sky130hd;

namespace {

const fs::path kCatalogs = fs::path(OPGATE_TEST_CASES) / "catalog";


bool names(const std::string& message, const std::vector<std::string>& words) {
  for (const auto& word : words)
    if (message.find(word) == std::string::npos) return false;
  return true;
}

}  // namespace

// Functions

TEST(CatalogFunction, Variables) {
  EXPECT_EQ(function_variables("(A&!B) | (!A_N&CIN1)"), (std::vector<std::string>{"A", "B", "A_N", "CIN1"}));
  EXPECT_EQ(function_variables("A'+B*C ^ 1"), (std::vector<std::string>{"A", "B", "C"}));
  EXPECT_TRUE(function_variables("").empty());
  EXPECT_THROW(function_variables("A&B;"), std::runtime_error);
}

TEST(CatalogFunction, UndeclaredPinIsNamed) {
  const std::string error = error_of([] { read_catalog(kCatalogs / "function_names_undeclared_pin.toml"); });
  EXPECT_TRUE(names(error, {"xnor2_1", "Y", "X"})) << error;
}

TEST(CatalogFunction, ThreeStateNamingAnOutputIsRefused) {
  const std::string error = error_of([] { read_catalog(kCatalogs / "three_state_names_output.toml"); });
  EXPECT_TRUE(names(error, {"ebufn_4", "three_state", "Z"})) << error;
}

// Ports against the kit

TEST(KitSubckt, ContinuationLinesAndParameters) {
  const auto ports = read_subckt_ports(fs::path(OPGATE_TEST_CASES) / "kit" / "subckt.spice");
  ASSERT_EQ(ports.size(), 2u);
  EXPECT_EQ(ports.at("first"), (std::vector<std::string>{"A", "B", "VGND", "VPWR", "Y"}));
  EXPECT_EQ(ports.at("second"), (std::vector<std::string>{"A1", "A2", "VGND", "VPWR", "Y"}));
  EXPECT_THROW(read_subckt_ports("/nonexistent/opgate/cells.spice"), std::runtime_error);
}

TEST(CatalogAgainstKit, ProjectCatalogMatches) {
  const auto catalog = read_catalog(fs::path(OPGATE_SOURCE_DIR) / "cells" / "catalog.toml");
  EXPECT_NO_THROW(check_catalog_against_kit(catalog, sky130hd()));
}

TEST(CatalogAgainstKit, MissingPinIsNamed) {
  const auto catalog = read_catalog(kCatalogs / "fa_1_without_b.toml");
  const std::string error = error_of([&] { check_catalog_against_kit(catalog, sky130hd()); });
  EXPECT_TRUE(names(error, {"fa_1", "lacks pin B"})) << error;
}

TEST(CatalogAgainstKit, ExtraPinIsNamed) {
  const auto catalog = read_catalog(kCatalogs / "fa_1_extra_pin.toml");
  const std::string error = error_of([&] { check_catalog_against_kit(catalog, sky130hd()); });
  EXPECT_TRUE(names(error, {"fa_1", "pin D"})) << error;
}

TEST(CatalogAgainstKit, OrderIsChecked) {
  const auto catalog = read_catalog(kCatalogs / "fa_1_pins_swapped.toml");
  const std::string error = error_of([&] { check_catalog_against_kit(catalog, sky130hd()); });
  EXPECT_TRUE(names(error, {"fa_1", "pin B", "position 1"})) << error;
}

TEST(CatalogAgainstKit, CellMissingFromKit) {
  const auto catalog = read_catalog(kCatalogs / "not_in_kit.toml");
  const std::string error = error_of([&] { check_catalog_against_kit(catalog, sky130hd()); });
  EXPECT_TRUE(names(error, {"nokit_1", ".subckt"})) << error;
}

// Cell names

TEST(ContextCell, ShortOrFullName) {
  const auto context = make_context(OPGATE_SOURCE_DIR, "sky130hd", "tt");
  EXPECT_EQ(&context.cell("fa_1"), &context.cell("sky130_fd_sc_hd__fa_1"));
  const std::string error = error_of([&] { context.cell("nokit_1"); });
  EXPECT_TRUE(names(error, {"nokit_1", "a2111oi_1", "ebufn_4", "fa_1", "mux2i_2", "nor3b_4", "xnor2_1"})) << error;
  EXPECT_THROW(context.cell("sky130_fd_sc_hd__nokit_1"), std::runtime_error);
  EXPECT_THROW(context.cell("sky130_fd_sc_hd__"), std::runtime_error);
}

// Model header given on the command line

TEST(HeaderFile, RandomBytesAreNamed) {
  const fs::path path = fs::temp_directory_path() / ("opgate_random_header_" + std::to_string(::getpid()) + ".spice");
  {
    std::mt19937 generator(1);
    std::ofstream out(path, std::ios::binary);
    for (int k = 0; k < 4096; ++k) out.put(static_cast<char>(generator() & 0xff));
  }
  const std::string error = error_of([&] { check_header_file(path); });
  fs::remove(path);
  EXPECT_TRUE(names(error, {path.string(), "not SPICE text"})) << error;
}

TEST(HeaderFile, MissingOrEmptyFails) {
  EXPECT_THROW(check_header_file("/nonexistent/opgate/header.spice"), std::runtime_error);
  const fs::path path = fs::temp_directory_path() / ("opgate_empty_header_" + std::to_string(::getpid()) + ".spice");
  std::ofstream(path).close();
  EXPECT_THROW(check_header_file(path), std::runtime_error);
  std::ofstream(path) << "* models\n.include /x/y.spice\n.option\tgmin=1e-17\r\n";
  EXPECT_NO_THROW(check_header_file(path));
  fs::remove(path);
}
