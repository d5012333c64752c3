#include <gtest/gtest.h>

#include <filesystem>
#include <set>

#include "liberty/parser.h"

namespace {

// The library that make lib wrote, read back as a tool would read it
const opgate::liberty::Group& written() {
  static const opgate::liberty::Group library =
      opgate::liberty::parse_file(std::string(OPGATE_SOURCE_DIR) + "/build/lib/tt/opgate_tt.lib");
  return library;
}

}  // namespace

TEST(WrittenLibrary, PowerPinsAndLeakageGroups) {
  const auto cells = written().children("cell");
  ASSERT_FALSE(cells.empty());
  EXPECT_EQ(written().simple("leakage_power_unit").value_or(""), "1nW");

  for (const auto* cell : cells) {
    SCOPED_TRACE(cell->args.at(0));
    std::set<std::string> supplies;
    for (const auto* pin : cell->children("pg_pin")) supplies.insert(pin->args.at(0) + ":" + pin->simple("pg_type").value_or(""));
    EXPECT_EQ(supplies, (std::set<std::string>{"VGND:primary_ground", "VNB:pwell", "VPB:nwell", "VPWR:primary_power"}));

    const auto states = cell->children("leakage_power");
    EXPECT_EQ(states.size(), 8u);
    double sum = 0;
    std::set<std::string> whens;
    for (const auto* state : states) {
      EXPECT_EQ(state->simple("related_pg_pin").value_or(""), "VPWR");
      whens.insert(state->simple("when").value_or(""));
      sum += state->number("value").value_or(0);
    }
    EXPECT_EQ(whens.size(), states.size());
    EXPECT_NEAR(cell->number("cell_leakage_power").value_or(0) / (sum / states.size()), 1.0, 1e-5);

    for (const auto* pin : cell->children("pin")) {
      EXPECT_EQ(pin->simple("related_power_pin").value_or(""), "VPWR");
      EXPECT_EQ(pin->simple("related_ground_pin").value_or(""), "VGND");
      if (pin->simple("direction").value_or("") == "input") {
        EXPECT_GT(pin->number("rise_capacitance").value_or(0), 0);
        EXPECT_GT(pin->number("fall_capacitance").value_or(0), 0);
      } else {
        EXPECT_FALSE(pin->simple("function").value_or("").empty());
      }
    }
  }
}
