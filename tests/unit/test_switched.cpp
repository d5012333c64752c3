#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>
#include <string>

#include <nlohmann/json.hpp>

#include "cluster/census.h"
#include "wakeup/r1.h"
#include "wakeup/switched.h"
#include "cluster_support.h"
#include "context.h"
#include "support.h"
#include "wakeup/switches.h"

using namespace opgate;
using namespace opgate::cluster;

namespace {

const Context& tt() { return test::tt_context(); }

const std::string ci_vector = "a=0xA5,b=0x3C";
const switches::Switch pfet_w4{"sky130_fd_pr__pfet_01v8", 0.15, 4};

struct Mult8 {
  std::map<std::string, std::uint64_t> vector;
  Evaluation evaluation;
};

Mult8 mult8_at(const std::string& text) {
  Mult8 out;
  out.vector = parse_vector(text, test::mult8());
  out.evaluation = evaluate(test::mult8(), test::catalog(), out.vector);
  return out;
}

std::map<std::string, nlohmann::json> cell_results() {
  return read_cell_results(std::filesystem::path(OPGATE_SOURCE_DIR) / "build" / "char" / "plain" / "tt", test::mult8());
}

}  // namespace

// Rlin times the census-weighted measured state currents at Vdd, each read from the results
// file as it was simulated, against the drop that the product solves from the fitted profile
TEST(SwitchedR1, DropAgainstHandRlinTimesLeakage) {
  const auto at = mult8_at(ci_vector);
  const auto results = cell_results();
  const auto rows = census(test::mult8(), at.evaluation, test::catalog());
  const double rlin = switches::characterise(tt(), {pfet_w4}).front().rlin;

  double leakage = 0;
  for (const auto& row : rows)
    for (const auto& state : results.at(row.cell).at("states"))
      if (state.at("when") == row.when) leakage += row.count * state.at("current_at_vdd").get<double>();
  ASSERT_GT(leakage, 1e-10);

  auto profile = [&](double volts) { return summed_current(rows, results, volts, 1.8); };
  const auto model = steady_state(profile, rlin, 1.8);
  EXPECT_NEAR(model.drop / (rlin * leakage), 1.0, 0.01) << "model " << model.drop << " V, hand " << rlin * leakage << " V";
}

TEST(SwitchedR1, DeckHoldsTheSwitchAndItsSteps) {
  const auto at = mult8_at(ci_vector);
  const switches::Switch wide{"sky130_fd_pr__pfet_01v8", 0.15, 12};
  const auto deck = switched_deck(tt(), test::mult8(), at.evaluation, at.vector, {pfet_w4, wide});

  EXPECT_NE(deck.find("\n.param wsw=4\n"), std::string::npos);
  EXPECT_NE(deck.find("\nxsw rail sleep vdd vdd sky130_fd_pr__pfet_01v8 w={wsw} l=0.15\n"), std::string::npos);
  EXPECT_NE(deck.find("\nvsleep sleep 0 0\n"), std::string::npos);
  EXPECT_NE(deck.find("bclamp vdd rail i = 1000 * ((1.79 - v(rail)) > 1e-3 ? (1.79 - v(rail)) - 0.5e-3 : "), std::string::npos);
  // the first width is loaded with the deck; only the second one reloads
  EXPECT_EQ(deck.find("alterparam wsw=4"), std::string::npos);
  EXPECT_NE(deck.find("alterparam wsw=12\nreset\n"), std::string::npos);
  const std::regex ops("option reltol=1e-4 vntol=1e-12\nop\noption reltol=1e-5 vntol=1e-13\nop");
  EXPECT_EQ(std::distance(std::sregex_iterator(deck.begin(), deck.end(), ops), std::sregex_iterator()), 2);
  // power pins of the cells sit on the virtual rail, which no source drives
  EXPECT_EQ(deck.find("\nvrail "), std::string::npos);
  EXPECT_NE(deck.find(" rail rail "), std::string::npos);
}

TEST(SwitchedR1, DeckRefusesMixedDevicesAndNoSwitch) {
  const auto at = mult8_at(ci_vector);
  const switches::Switch hvt{"sky130_fd_pr__pfet_01v8_hvt", 0.15, 1.5};
  EXPECT_NE(test::error_of([&] { switched_deck(tt(), test::mult8(), at.evaluation, at.vector, {pfet_w4, hvt}); }).find("one device"),
            std::string::npos);
  EXPECT_NE(test::error_of([&] { switched_deck(tt(), test::mult8(), at.evaluation, at.vector, {}); }).find("at least one switch"),
            std::string::npos);
}

// The product's r1 operating point of pfet_01v8 W=4 against batch ngspice on the same deck text,
// its control lines replaced by one op at the looser tolerance. The drop is about 0.4 uV.
TEST(SecondSimulation, SwitchedDropAgainstBatch) {
  const auto at = mult8_at(ci_vector);
  const auto run = run_switched(tt(), test::mult8(), at.evaluation, at.vector, {pfet_w4});
  ASSERT_EQ(run.points.size(), 1u);
  const double product = 1.8 - run.points[0].looser_r1;
  ASSERT_GT(product, 1e-8);

  std::string deck = switched_deck(tt(), test::mult8(), at.evaluation, at.vector, {pfet_w4});
  deck = deck.substr(0, deck.find(".control")) + ".control\nop\nlet drop = 1.8 - v(rail)\nprint drop\n.endc\n.end\n";
  const double batch = test::printed(test::batch_text_output(deck, "switched_r1.sp"), "drop");
  EXPECT_NEAR(batch / product, 1.0, 0.02) << "batch " << batch << " V, product " << product << " V";
}
