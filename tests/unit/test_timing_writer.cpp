#include <gtest/gtest.h>

#include "support.h"

#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "kit.h"
#include "liberty/parser.h"
#include "liberty/writer.h"

using namespace opgate;
using nlohmann::json;

namespace {

const Cell& xnor2_1() { return test::catalog_cell("xnor2_1"); }

const LibertyHeader& tt_header() {
  static const LibertyHeader header = read_liberty_header(kit_liberty(test::sky130hd(), corner_by_name("tt")));
  return header;
}

json characterised() {
  json states = json::array();
  for (const auto& state : xnor2_1().states())
    states.push_back({{"when", xnor2_1().when(state)}, {"power_w", 3e-12 + 1e-12 * states.size()}});
  json pins = json::array();
  pins.push_back({{"pin", "A"}, {"capacitance", 2.3e-15}, {"rise_capacitance", 2.2e-15}, {"fall_capacitance", 2.4e-15}});
  pins.push_back({{"pin", "B"}, {"capacitance", 2.6e-15}, {"rise_capacitance", 2.5e-15}, {"fall_capacitance", 2.7e-15}});
  return {{"kit_cell", "sky130_fd_sc_hd__xnor2_1"}, {"states", states}, {"pins", pins}};
}

// Slews 20 and 200 ps by loads 2 and 10 fF, every value its own
json timing() {
  json arc{{"output", "Y"},
           {"related", "A"},
           {"when", "B"},
           {"sense", "positive_unate"},
           {"cell_rise", {{31e-12, 47e-12}, {58e-12, 93e-12}}},
           {"rise_transition", {{21e-12, 64e-12}, {35e-12, 78e-12}}},
           {"cell_fall", {{27e-12, 41e-12}, {52e-12, 86e-12}}},
           {"fall_transition", {{18e-12, 55e-12}, {30e-12, 69e-12}}}};
  return {{"cell", "xnor2_1"},
          {"slews", {20e-12, 200e-12}},
          {"outputs", {{{"pin", "Y"}, {"loads", {2e-15, 10e-15}}, {"max_capacitance", 75e-15}}}},
          {"arcs", {arc}}};
}

std::vector<double> numbers(const std::string& text) {
  std::vector<double> out;
  std::stringstream in(text);
  std::string item;
  while (std::getline(in, item, ',')) out.push_back(std::stod(item));
  return out;
}

}  // namespace

TEST(TimingWriter, OneArcGroup) {
  const json results = timing();
  const std::string text = liberty::cell(xnor2_1(), characterised(), 8.7584, tt_header(), &results);
  const auto library = liberty::parse("library (\"wrap\") {\n" + text + "}\n", "xnor2_1 fragment");
  const auto* cell = library.child("cell", "sky130_fd_sc_hd__xnor2_1");
  ASSERT_NE(cell, nullptr);
  const auto* y = cell->child("pin", "Y");
  ASSERT_NE(y, nullptr);
  EXPECT_NEAR(y->number("max_capacitance").value_or(0), 0.075, 1e-9);
  EXPECT_EQ(cell->child("pin", "A")->attribute("max_capacitance"), nullptr);

  const auto groups = y->children("timing");
  ASSERT_EQ(groups.size(), 1u);
  const auto* group = groups[0];
  EXPECT_EQ(group->simple("related_pin").value_or(""), "A");
  EXPECT_EQ(group->simple("timing_sense").value_or(""), "positive_unate");
  EXPECT_EQ(group->simple("timing_type").value_or(""), "combinational");
  EXPECT_EQ(group->simple("when").value_or(""), "B");

  // ns and pF; rows follow slew, columns load
  const std::vector<std::pair<std::string, std::vector<double>>> tables = {{"cell_rise", {0.031, 0.047, 0.058, 0.093}},
                                                                           {"rise_transition", {0.021, 0.064, 0.035, 0.078}},
                                                                           {"cell_fall", {0.027, 0.041, 0.052, 0.086}},
                                                                           {"fall_transition", {0.018, 0.055, 0.030, 0.069}}};
  for (const auto& [name, values] : tables) {
    const auto found = group->children(name);
    ASSERT_EQ(found.size(), 1u) << name;
    const auto* table = found[0];
    EXPECT_EQ(table->args, std::vector<std::string>{"opgate_nldm_2x2"}) << name;
    ASSERT_NE(table->attribute("index_1"), nullptr) << name;
    ASSERT_NE(table->attribute("index_2"), nullptr) << name;
    EXPECT_EQ(numbers(table->attribute("index_1")->values.at(0)), (std::vector<double>{0.02, 0.2})) << name;
    EXPECT_EQ(numbers(table->attribute("index_2")->values.at(0)), (std::vector<double>{0.002, 0.01})) << name;

    const auto* rows = table->attribute("values");
    ASSERT_NE(rows, nullptr) << name;
    ASSERT_EQ(rows->values.size(), 2u) << name;
    const auto first = numbers(rows->values[0]), second = numbers(rows->values[1]);
    ASSERT_EQ(first.size(), 2u) << name;
    ASSERT_EQ(second.size(), 2u) << name;
    EXPECT_EQ((std::vector<double>{first[0], first[1], second[0], second[1]}), values) << name;
  }
}

TEST(TimingWriter, MissingOutputThrows) {
  json renamed = timing();
  renamed["outputs"][0]["pin"] = "Z";
  EXPECT_THROW(liberty::cell(xnor2_1(), characterised(), 8.7584, tt_header(), &renamed), std::runtime_error);

  json no_arc = timing();
  no_arc["arcs"][0]["output"] = "Z";
  EXPECT_THROW(liberty::cell(xnor2_1(), characterised(), 8.7584, tt_header(), &no_arc), std::runtime_error);
}

TEST(TimingWriter, TableShapeMustMatchGrid) {
  json short_rows = timing();
  short_rows["arcs"][0]["cell_fall"].erase(1);
  EXPECT_THROW(liberty::cell(xnor2_1(), characterised(), 8.7584, tt_header(), &short_rows), std::runtime_error);

  json short_row = timing();
  short_row["arcs"][0]["fall_transition"][1].erase(0);
  EXPECT_THROW(liberty::cell(xnor2_1(), characterised(), 8.7584, tt_header(), &short_row), std::runtime_error);
}

TEST(TimingWriter, TableTemplateInHeader) {
  const std::string text =
      liberty::header("opgate_tt", tt_header(), corner_by_name("tt"), "test", {{2, 2}}) + liberty::footer();
  const auto library = liberty::parse(text, "header");
  EXPECT_EQ(library.children("lu_table_template").size(), 1u);
  const auto* lookup = library.child("lu_table_template", "opgate_nldm_2x2");
  ASSERT_NE(lookup, nullptr);
  EXPECT_EQ(lookup->simple("variable_1").value_or(""), "input_net_transition");
  EXPECT_EQ(lookup->simple("variable_2").value_or(""), "total_output_net_capacitance");
}
