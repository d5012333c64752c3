#include <gtest/gtest.h>

#include "cluster_support.h"
#include "support.h"

#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "cluster/census.h"
#include "cluster/netlist.h"
#include "files.h"
#include "kit.h"

using namespace opgate;
using namespace opgate::cluster;
namespace fs = std::filesystem;
using nlohmann::json;

namespace {

const fs::path& cases = test::cluster_cases;
const std::string& prefix = test::kit_prefix;
using test::catalog;
using test::mult8;
constexpr double vdd = 1.8;

const std::map<std::string, json>& results() {
  static const std::map<std::string, json> results = {
      {"fa_1", read_results(cases / "fa_1.json")}, {"mux2i_2", read_results(cases / "mux2i_2.json")}};
  return results;
}

const json& state_entry(const std::string& cell, const std::string& when) {
  for (const auto& state : results().at(cell).at("states"))
    if (state.at("when") == when) return state;
  throw std::runtime_error("fixture has no state " + when + " of " + cell);
}

// c_0 T_0(x) + c_1 T_1(x) + ... by the three-term recurrence, x = 2 v / vdd - 1
double chebyshev_sum(const std::vector<double>& coefficients, double volts) {
  const double x = 2 * volts / vdd - 1;
  double previous = 1, current = x, sum = coefficients[0];
  for (std::size_t k = 1; k < coefficients.size(); ++k) {
    sum += coefficients[k] * current;
    const double next = 2 * x * current - previous;
    previous = current;
    current = next;
  }
  return sum;
}

double fixture_capacitance(const std::string& cell, const std::string& pin) {
  for (const auto& entry : results().at(cell).at("pins"))
    if (entry.at("pin") == pin) return entry.at("capacitance").get<double>();
  throw std::runtime_error("fixture has no pin " + pin + " of " + cell);
}

}  // namespace

TEST(ClusterCensus, SumsToInstanceCount) {
  const Cell& fa_1 = catalog().cell("fa_1");
  const auto states = fa_1.states();
  for (const char* text : {"a=0x00,b=0x00", "a=0xFF,b=0xFF", "a=0xA5,b=0x3C", "a=0x7F,b=0x81"}) {
    const auto rows = census(mult8(), evaluate(mult8(), catalog(), parse_vector(text, mult8())), catalog());
    int total = 0;
    std::size_t order = 0;
    for (const auto& row : rows) {
      EXPECT_EQ(row.cell, "fa_1") << text;
      EXPECT_GT(row.count, 0) << text << " " << row.when;
      total += row.count;

      // rows follow Cell::states order
      std::size_t index = order;
      while (index < states.size() && fa_1.when(states[index]) != row.when) ++index;
      ASSERT_LT(index, states.size()) << text << ": " << row.when << " out of order";
      order = index + 1;
    }
    EXPECT_EQ(total, 120) << text;
  }
}

// every adder sees only zeros and ties to 0 when both operands are zero
TEST(ClusterCensus, ZeroVectorHasOneState) {
  const auto rows = census(mult8(), evaluate(mult8(), catalog(), {{"a", 0}, {"b", 0}}), catalog());
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_EQ(rows[0].when, "!A&!B&!CIN");
  EXPECT_EQ(rows[0].count, 120);
}

TEST(ClusterCensus, SummedProfileAgainstHandSum) {
  const std::vector<CensusRow> rows = {{"fa_1", "!A&B&!CIN", 3}, {"fa_1", "A&B&CIN", 2}};
  for (double volts : {0.0, 0.63, 1.8}) {
    const double hand = 3 * chebyshev_sum(state_entry("fa_1", "!A&B&!CIN").at("fit").at("chebyshev"), volts) +
                        2 * chebyshev_sum(state_entry("fa_1", "A&B&CIN").at("fit").at("chebyshev"), volts);
    EXPECT_NEAR(summed_current(rows, results(), volts, vdd), hand, 1e-9 * std::abs(hand)) << volts << " V";
  }

  // the fits hold the measured current at vdd to within their training tolerance
  const double measured = 3 * state_entry("fa_1", "!A&B&!CIN").at("current_at_vdd").get<double>() +
                          2 * state_entry("fa_1", "A&B&CIN").at("current_at_vdd").get<double>();
  EXPECT_NEAR(summed_current(rows, results(), vdd, vdd), measured, 0.01 * measured);
}

TEST(ClusterCensus, LoadCapacitanceOfTwoCells) {
  const Netlist netlist = read_mapped(cases / "two_cells.json", "two_cells", catalog(), prefix);
  const std::map<std::string, std::map<std::string, double>> kit = {
      {"fa_1", {{"A", 1e-15}, {"B", 2e-15}, {"CIN", 4e-15}}}, {"mux2i_2", {{"A0", 8e-15}, {"A1", 16e-15}, {"S", 32e-15}}}};
  const LoadCapacitance load = load_capacitance(netlist, catalog(), results(), kit);

  // the tied A1 of the mux counts like any other input
  const double hand = fixture_capacitance("fa_1", "A") + fixture_capacitance("fa_1", "B") + fixture_capacitance("fa_1", "CIN") +
                      fixture_capacitance("mux2i_2", "A0") + fixture_capacitance("mux2i_2", "A1") +
                      fixture_capacitance("mux2i_2", "S");
  EXPECT_NEAR(load.ours, hand, 1e-12 * hand);
  EXPECT_NEAR(load.kit, 63e-15, 1e-27);
  ASSERT_EQ(load.pins.size(), 6u);
  EXPECT_EQ(load.pins[0].cell + " " + load.pins[0].pin, "fa_1 A");
  EXPECT_EQ(load.pins[5].cell + " " + load.pins[5].pin, "mux2i_2 S");
  EXPECT_EQ(load.pins[5].instances, 1);
}

TEST(ClusterCensus, LoadCapacitanceOfMult8) {
  const auto kit = read_kit_pin_capacitance(kit_liberty(test::sky130hd(), corner_by_name("tt")), {"fa_1"}, catalog(), prefix);
  EXPECT_NEAR(kit.at("fa_1").at("A"), 6.729e-15, 1e-20);
  EXPECT_NEAR(kit.at("fa_1").at("B"), 6.026e-15, 1e-20);
  EXPECT_NEAR(kit.at("fa_1").at("CIN"), 4.523e-15, 1e-20);

  const LoadCapacitance load = load_capacitance(mult8(), catalog(), results(), kit);
  const double ours = 120 * (fixture_capacitance("fa_1", "A") + fixture_capacitance("fa_1", "B") + fixture_capacitance("fa_1", "CIN"));
  EXPECT_NEAR(load.ours, ours, 1e-12 * ours);
  EXPECT_NEAR(load.kit, 120 * (6.729e-15 + 6.026e-15 + 4.523e-15), 1e-18);
}

TEST(ClusterCensus, MissingFitFails) {
  auto edited = results();
  for (auto& state : edited.at("fa_1").at("states"))
    if (state.at("when") == "A&B&CIN") state["fit"] = nullptr;
  const std::vector<CensusRow> rows = {{"fa_1", "!A&B&!CIN", 3}, {"fa_1", "A&B&CIN", 2}};
  const std::string error = test::error_of([&] { summed_current(rows, edited, 0.9, vdd); });
  EXPECT_NE(error.find("state A&B&CIN of fa_1 has no fit"), std::string::npos) << error;

  // an unoccupied state without a fit does not matter
  EXPECT_GT(summed_current({{"fa_1", "!A&B&!CIN", 3}}, edited, 0.9, vdd), 0);
}

TEST(ClusterCensus, MissingResultsFail) {
  const std::map<std::string, json> only_mux = {{"mux2i_2", results().at("mux2i_2")}};
  const std::string error = test::error_of([&] { summed_current({{"fa_1", "A&B&CIN", 1}}, only_mux, 0.9, vdd); });
  EXPECT_NE(error.find("no characterisation results for cell fa_1"), std::string::npos) << error;

  const std::string state = test::error_of([&] { summed_current({{"fa_1", "A&B", 1}}, results(), 0.9, vdd); });
  EXPECT_NE(state.find("results of fa_1 have no state A&B of fa_1"), std::string::npos) << state;

  const std::string other_vdd = test::error_of([&] { summed_current({{"fa_1", "A&B&CIN", 1}}, results(), 0.9, 1.2); });
  EXPECT_NE(other_vdd.find("were made at vdd 1.8"), std::string::npos) << other_vdd;

  const std::string outside = test::error_of([&] { summed_current({{"fa_1", "A&B&CIN", 1}}, results(), 1.9, vdd); });
  EXPECT_NE(outside.find("outside the fitted range"), std::string::npos) << outside;

  const std::string no_kit = test::error_of([&] { load_capacitance(mult8(), catalog(), results(), {}); });
  EXPECT_NE(no_kit.find("no kit pin capacitance for cell fa_1"), std::string::npos) << no_kit;
}
