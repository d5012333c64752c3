#include <gtest/gtest.h>

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "catalog.h"

namespace fs = std::filesystem;
using namespace opgate;

namespace {

const fs::path kCases = fs::path(OPGATE_TEST_CASES) / "catalog";

const Catalog& project_catalog() {
  static const Catalog catalog = read_catalog(fs::path(OPGATE_SOURCE_DIR) / "cells" / "catalog.toml");
  return catalog;
}

const Cell& fa_1() { return project_catalog().cell("fa_1"); }

std::vector<bool> levels(const State& state) { return state.level; }

}  // namespace

TEST(CatalogProject, SixCells) {
  const auto& cells = project_catalog().cells;
  ASSERT_EQ(cells.size(), 6u);
  std::vector<std::string> names;
  for (const auto& cell : cells) names.push_back(cell.name);
  EXPECT_EQ(names, (std::vector<std::string>{"a2111oi_1", "ebufn_4", "fa_1", "mux2i_2", "nor3b_4", "xnor2_1"}));
  EXPECT_THROW(project_catalog().cell("inv_1"), std::runtime_error);
}

TEST(CatalogProject, FullAdderPins) {
  const Cell& cell = fa_1();
  ASSERT_EQ(cell.inputs().size(), 3u);
  EXPECT_EQ(cell.inputs()[0]->name, "A");
  EXPECT_EQ(cell.inputs()[2]->name, "CIN");
  ASSERT_EQ(cell.outputs().size(), 2u);
  EXPECT_EQ(cell.outputs()[0]->name, "COUT");
  EXPECT_EQ(cell.pin("COUT").function, "(A&B) | (A&CIN) | (B&CIN)");
  EXPECT_EQ(cell.pin("VPB").direction, "nwell");
  EXPECT_THROW(cell.pin("D"), std::runtime_error);
  EXPECT_EQ(project_catalog().cell("ebufn_4").pin("Z").three_state, "TE_B");
}

TEST(CatalogStates, FullAdderOrder) {
  const Cell& cell = fa_1();
  const auto states = cell.states();
  ASSERT_EQ(states.size(), 8u);
  const std::vector<std::string> expected = {"!A&!B&!CIN", "!A&!B&CIN", "!A&B&!CIN", "!A&B&CIN",
                                             "A&!B&!CIN",  "A&!B&CIN",  "A&B&!CIN",  "A&B&CIN"};
  for (size_t k = 0; k < states.size(); ++k) EXPECT_EQ(cell.when(states[k]), expected[k]) << k;
  EXPECT_EQ(levels(states[1]), (std::vector<bool>{false, false, true}));
  EXPECT_EQ(project_catalog().cell("a2111oi_1").states().size(), 32u);
  EXPECT_EQ(project_catalog().cell("xnor2_1").states().size(), 4u);
}

TEST(CatalogStates, WhenNeedsEveryInput) {
  EXPECT_THROW(fa_1().when(State{{true, false}}), std::runtime_error);
  EXPECT_THROW(fa_1().when(State{{true, false, true, true}}), std::runtime_error);
}

TEST(CatalogWhen, AnyOrderAndSpaces) {
  const Cell& cell = fa_1();
  EXPECT_EQ(levels(cell.parse_when("A&!B&CIN")), (std::vector<bool>{true, false, true}));
  EXPECT_EQ(levels(cell.parse_when("CIN & !A & B")), (std::vector<bool>{false, true, true}));
  EXPECT_EQ(levels(cell.parse_when(" !CIN&!B&!A ")), (std::vector<bool>{false, false, false}));
  for (const auto& state : cell.states()) EXPECT_EQ(levels(cell.parse_when(cell.when(state))), levels(state));
}

TEST(CatalogWhen, BadProductsThrow) {
  const Cell& cell = fa_1();
  EXPECT_THROW(cell.parse_when("A&B&D"), std::runtime_error);
  EXPECT_THROW(cell.parse_when("A&B&VPWR"), std::runtime_error);
  EXPECT_THROW(cell.parse_when("A&B&COUT"), std::runtime_error);
  EXPECT_THROW(cell.parse_when("A&!A&B"), std::runtime_error);
  EXPECT_THROW(cell.parse_when("A&B&CIN&A"), std::runtime_error);
  EXPECT_THROW(cell.parse_when("A&B"), std::runtime_error);
  EXPECT_THROW(cell.parse_when(""), std::runtime_error);
  EXPECT_THROW(cell.parse_when("a&b&cin"), std::runtime_error);
  EXPECT_THROW(cell.parse_when("A&&B&CIN"), std::runtime_error);
  EXPECT_THROW(cell.parse_when("&A&B&CIN"), std::runtime_error);
  EXPECT_THROW(cell.parse_when("!!A&B&CIN"), std::runtime_error);
  EXPECT_THROW(cell.parse_when("A|B|CIN"), std::runtime_error);
}

TEST(CatalogWhen, TrailingAndThrows) {
  EXPECT_THROW(fa_1().parse_when("A&B&CIN&"), std::runtime_error);
}

TEST(CatalogFile, MissingFileThrows) {
  EXPECT_THROW(read_catalog(kCases / "absent.toml"), std::runtime_error);
}

TEST(CatalogFile, GarbledFilesThrow) {
  for (const char* name : {"bad_syntax.toml", "no_cells.toml", "unknown_direction.toml", "output_without_function.toml",
                           "cell_without_name.toml", "cell_without_pins.toml"})
    EXPECT_THROW(read_catalog(kCases / name), std::runtime_error) << name;
}

TEST(CatalogFile, RepeatedPinThrows) {
  EXPECT_THROW(read_catalog(kCases / "repeated_pin.toml"), std::runtime_error);
}

TEST(CatalogFile, RepeatedCellThrows) {
  EXPECT_THROW(read_catalog(kCases / "repeated_cell.toml"), std::runtime_error);
}
