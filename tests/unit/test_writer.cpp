#include <gtest/gtest.h>

#include "support.h"

#include <cmath>
#include <filesystem>
#include <map>
#include <string>

#include <nlohmann/json.hpp>

#include "catalog.h"
#include "kit.h"
#include "liberty/parser.h"
#include "liberty/writer.h"

using namespace opgate;
using nlohmann::json;

namespace {

const Cell& fa_1() { return opgate::test::catalog_cell("fa_1"); }

const LibertyHeader& tt_header() {
  static const LibertyHeader header = read_liberty_header(kit_liberty(kit_by_name("sky130hd"), corner_by_name("tt")));
  return header;
}

// State k draws (k + 1) * 1.25 pW plus a little, so no two are equal
json results() {
  json states = json::array();
  for (const auto& state : fa_1().states()) {
    const double k = static_cast<double>(states.size());
    states.push_back({{"when", fa_1().when(state)}, {"power_w", (k + 1) * 1.25e-12 + k * k * 1e-14}});
  }
  json pins = json::array();
  pins.push_back({{"pin", "A"}, {"capacitance", 2.4e-15}, {"rise_capacitance", 2.5e-15}, {"fall_capacitance", 2.3e-15}});
  pins.push_back({{"pin", "B"}, {"capacitance", 3.1e-15}, {"rise_capacitance", 3.0e-15}, {"fall_capacitance", 3.2e-15}});
  pins.push_back({{"pin", "CIN"}, {"capacitance", 1.8e-15}, {"rise_capacitance", 1.9e-15}, {"fall_capacitance", 1.7e-15}});
  return {{"kit_cell", "sky130_fd_sc_hd__fa_1"}, {"states", states}, {"pins", pins}};
}

std::string library_text(const json& characterised) {
  return liberty::header("opgate_tt", tt_header(), corner_by_name("tt"), "opgate liberty tt") +
         liberty::cell(fa_1(), characterised, 20.0192, tt_header()) + liberty::footer();
}

void expect_close(std::optional<double> got, double wanted, const std::string& what) {
  ASSERT_TRUE(got.has_value()) << what;
  EXPECT_NEAR(*got, wanted, 1e-5 * std::abs(wanted)) << what;
}

class WrittenCell : public ::testing::Test {
 protected:
  void SetUp() override {
    library = liberty::parse(library_text(results()), "fa_1 fragment");
    auto cells = library.children("cell");
    ASSERT_EQ(cells.size(), 1u);
    cell = cells[0];
  }

  liberty::Group library;
  const liberty::Group* cell = nullptr;
};

}  // namespace

TEST_F(WrittenCell, HeaderFromKit) {
  ASSERT_FALSE(library.args.empty());
  EXPECT_EQ(library.args[0], "opgate_tt");
  EXPECT_EQ(library.simple("leakage_power_unit"), "1nW");
  EXPECT_EQ(library.simple("default_operating_conditions"), "tt_025C_1v80");
  expect_close(library.number("nom_voltage"), 1.8, "nom_voltage");
  expect_close(library.number("nom_temperature"), 25, "nom_temperature");
  ASSERT_NE(library.attribute("capacitive_load_unit"), nullptr);
  EXPECT_EQ(library.attribute("capacitive_load_unit")->values.at(1), "pf");
  ASSERT_NE(library.child("operating_conditions", "tt_025C_1v80"), nullptr);
  expect_close(library.child("operating_conditions", "tt_025C_1v80")->number("voltage"), 1.8, "voltage");
}

TEST_F(WrittenCell, SupplyPins) {
  EXPECT_EQ(cell->args.at(0), "sky130_fd_sc_hd__fa_1");
  const std::map<std::string, std::string> types = {
      {"VPWR", "primary_power"}, {"VGND", "primary_ground"}, {"VPB", "nwell"}, {"VNB", "pwell"}};
  EXPECT_EQ(cell->children("pg_pin").size(), 4u);
  for (const auto& [name, type] : types) {
    const auto* pin = cell->child("pg_pin", name);
    ASSERT_NE(pin, nullptr) << name;
    EXPECT_EQ(pin->simple("pg_type"), type) << name;
    EXPECT_EQ(pin->simple("voltage_name"), name) << name;
  }
}

TEST_F(WrittenCell, SignalPins) {
  const auto pins = cell->children("pin");
  ASSERT_EQ(pins.size(), 5u);
  for (const auto* pin : pins) {
    EXPECT_EQ(pin->simple("related_power_pin"), "VPWR") << pin->args.at(0);
    EXPECT_EQ(pin->simple("related_ground_pin"), "VGND") << pin->args.at(0);
  }

  // Farads in the results, pF in the file
  const auto* a = cell->child("pin", "A");
  ASSERT_NE(a, nullptr);
  EXPECT_EQ(a->simple("direction"), "input");
  expect_close(a->number("capacitance"), 0.0024, "A capacitance");
  expect_close(a->number("rise_capacitance"), 0.0025, "A rise_capacitance");
  expect_close(a->number("fall_capacitance"), 0.0023, "A fall_capacitance");
  expect_close(cell->child("pin", "B")->number("fall_capacitance"), 0.0032, "B fall_capacitance");
  expect_close(cell->child("pin", "CIN")->number("capacitance"), 0.0018, "CIN capacitance");

  const auto* cout = cell->child("pin", "COUT");
  const auto* sum = cell->child("pin", "SUM");
  ASSERT_NE(cout, nullptr);
  ASSERT_NE(sum, nullptr);
  EXPECT_EQ(cout->simple("direction"), "output");
  EXPECT_EQ(cout->simple("function"), "(A&B) | (A&CIN) | (B&CIN)");
  EXPECT_EQ(sum->simple("function"), "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)");
  EXPECT_EQ(cout->attribute("capacitance"), nullptr);
  EXPECT_EQ(sum->attribute("three_state"), nullptr);
}

TEST_F(WrittenCell, LeakageGroups) {
  const json characterised = results();
  std::map<std::string, double> nanowatts;
  double mean = 0;
  for (const auto& state : characterised.at("states")) {
    nanowatts[state.at("when")] = state.at("power_w").get<double>() / 1e-9;
    mean += state.at("power_w").get<double>() / 1e-9 / 8;
  }

  const auto groups = cell->children("leakage_power");
  ASSERT_EQ(groups.size(), 8u);
  std::map<std::string, int> seen;
  for (const auto* group : groups) {
    auto when = group->simple("when");
    ASSERT_TRUE(when.has_value());
    ASSERT_TRUE(nanowatts.count(*when)) << *when;
    ++seen[*when];
    EXPECT_EQ(group->simple("related_pg_pin"), "VPWR") << *when;
    expect_close(group->number("value"), nanowatts.at(*when), *when);
  }
  EXPECT_EQ(seen.size(), 8u);
  expect_close(cell->number("cell_leakage_power"), mean, "cell_leakage_power");
  expect_close(cell->number("area"), 20.0192, "area");
}

TEST(WriterInput, StateCountMustMatch) {
  json seven = results();
  seven["states"].erase(seven["states"].begin() + 3);
  EXPECT_THROW(liberty::cell(fa_1(), seven, 20, tt_header()), std::runtime_error);

  json nine = results();
  nine["states"].push_back(nine["states"][0]);
  EXPECT_THROW(liberty::cell(fa_1(), nine, 20, tt_header()), std::runtime_error);
}

TEST(WriterInput, MissingCapacitanceThrows) {
  json no_cin = results();
  no_cin["pins"].erase(no_cin["pins"].begin() + 2);
  EXPECT_THROW(liberty::cell(fa_1(), no_cin, 20, tt_header()), std::runtime_error);

  json no_rise = results();
  no_rise["pins"][1].erase("rise_capacitance");
  EXPECT_THROW(liberty::cell(fa_1(), no_rise, 20, tt_header()), std::exception);

  json no_kit_cell = results();
  no_kit_cell.erase("kit_cell");
  EXPECT_THROW(liberty::cell(fa_1(), no_kit_cell, 20, tt_header()), std::exception);

  json no_power = results();
  no_power["states"][4].erase("power_w");
  EXPECT_THROW(liberty::cell(fa_1(), no_power, 20, tt_header()), std::exception);
}

// Eight states, but A&B&CIN twice and !A&!B&!CIN absent
TEST(WriterInput, StateTwiceThrows) {
  json twice = results();
  twice["states"][0] = twice["states"][7];
  EXPECT_THROW(liberty::cell(fa_1(), twice, 20, tt_header()), std::runtime_error);
}

// A three-state output carries its three_state condition and the capacitance measured with
// its driver off; a missing Z measurement fails.
TEST(WriterThreeState, EbufnOutput) {
  const Cell& ebufn = opgate::test::catalog_cell("ebufn_4");
  json states = json::array();
  for (const auto& state : ebufn.states()) states.push_back({{"when", ebufn.when(state)}, {"power_w", 5e-12 + 1e-12 * states.size()}});
  json pins = json::array();
  pins.push_back({{"pin", "A"}, {"capacitance", 2.1e-15}, {"rise_capacitance", 2.1e-15}, {"fall_capacitance", 2.1e-15}});
  pins.push_back({{"pin", "TE_B"}, {"capacitance", 5.8e-15}, {"rise_capacitance", 5.8e-15}, {"fall_capacitance", 5.8e-15}});
  pins.push_back({{"pin", "Z"}, {"capacitance", 6.3e-15}, {"rise_capacitance", 6.4e-15}, {"fall_capacitance", 6.1e-15}});
  json characterised{{"kit_cell", "sky130_fd_sc_hd__ebufn_4"}, {"states", states}, {"pins", pins}};

  const auto text = liberty::header("opgate_tt", tt_header(), corner_by_name("tt"), "test") +
                    liberty::cell(ebufn, characterised, 11.2612, tt_header()) + liberty::footer();
  const auto library = liberty::parse(text, "ebufn_4 fragment");
  const auto* z = library.children("cell").at(0)->child("pin", "Z");
  ASSERT_NE(z, nullptr);
  EXPECT_EQ(z->simple("three_state").value_or(""), "TE_B");
  EXPECT_EQ(z->simple("function").value_or(""), "A");
  expect_close(z->number("capacitance"), 6.3e-3, "Z capacitance in pF");
  expect_close(z->number("rise_capacitance"), 6.4e-3, "Z rise_capacitance in pF");

  characterised["pins"].erase(2);
  EXPECT_THROW(liberty::cell(ebufn, characterised, 11.2612, tt_header()), std::runtime_error);
}
