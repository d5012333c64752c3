#include <gtest/gtest.h>

#include "support.h"

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "catalog.h"
#include "timing/arcs.h"

using namespace opgate;
using opgate::timing::TimingArc;
using opgate::timing::timing_arcs;

namespace {

// "A to COUT when B&!CIN positive_unate", one line per arc in the order built
std::vector<std::string> listed(const std::vector<TimingArc>& arcs) {
  std::vector<std::string> lines;
  for (const auto& arc : arcs)
    lines.push_back(arc.related + " to " + arc.output + " when " + arc.when + " " + arc.sense());
  return lines;
}

std::vector<std::string> listed(const std::string& cell) { return listed(timing_arcs(test::catalog_cell(cell))); }

}  // namespace

TEST(TimingArcs, FullAdder) {
  const std::vector<std::string> expected = {
      "A to COUT when !B&CIN positive_unate",      "A to COUT when B&!CIN positive_unate",
      "B to COUT when !A&CIN positive_unate",      "B to COUT when A&!CIN positive_unate",
      "CIN to COUT when !A&B positive_unate",      "CIN to COUT when A&!B positive_unate",
      "A to SUM when !B&!CIN positive_unate",      "A to SUM when !B&CIN negative_unate",
      "A to SUM when B&!CIN negative_unate",       "A to SUM when B&CIN positive_unate",
      "B to SUM when !A&!CIN positive_unate",      "B to SUM when !A&CIN negative_unate",
      "B to SUM when A&!CIN negative_unate",       "B to SUM when A&CIN positive_unate",
      "CIN to SUM when !A&!B positive_unate",      "CIN to SUM when !A&B negative_unate",
      "CIN to SUM when A&!B negative_unate",       "CIN to SUM when A&B positive_unate"};
  EXPECT_EQ(listed("fa_1"), expected);
}

// The side map holds the other inputs only, at the levels the when string names
TEST(TimingArcs, SideLevelsMatchWhen) {
  const auto arcs = timing_arcs(test::catalog_cell("fa_1"));
  ASSERT_EQ(arcs.size(), 18u);
  const auto& arc = arcs[1];
  EXPECT_EQ(arc.when, "B&!CIN");
  EXPECT_EQ(arc.side, (std::map<std::string, bool>{{"B", true}, {"CIN", false}}));
  EXPECT_TRUE(arc.positive);

  const auto& sum = arcs[8];
  EXPECT_EQ(sum.when, "B&!CIN");
  EXPECT_EQ(sum.side, (std::map<std::string, bool>{{"B", true}, {"CIN", false}}));
  EXPECT_FALSE(sum.positive);
}

// Y = !A0&!S | !A1&S. A0 only steers Y with S low, A1 only with S high. With A0 low and A1
// high, S rising takes Y from 1 to 0, so that arc is negative and the other one positive.
TEST(TimingArcs, InvertingMux) {
  const std::vector<std::string> expected = {
      "A0 to Y when !A1&!S negative_unate", "A0 to Y when A1&!S negative_unate",
      "A1 to Y when !A0&S negative_unate",  "A1 to Y when A0&S negative_unate",
      "S to Y when !A0&A1 negative_unate",  "S to Y when A0&!A1 positive_unate"};
  EXPECT_EQ(listed("mux2i_2"), expected);
}

TEST(TimingArcs, Xnor) {
  const std::vector<std::string> expected = {"A to Y when !B negative_unate", "A to Y when B positive_unate",
                                             "B to Y when !A negative_unate", "B to Y when A positive_unate"};
  EXPECT_EQ(listed("xnor2_1"), expected);
}

// Y = !A&!B&C_N: one side state per input
TEST(TimingArcs, NorWithInvertedInput) {
  const std::vector<std::string> expected = {"A to Y when !B&C_N negative_unate", "B to Y when !A&C_N negative_unate",
                                             "C_N to Y when !A&!B positive_unate"};
  EXPECT_EQ(listed("nor3b_4"), expected);
}

TEST(TimingArcs, ThreeStateOutputThrows) {
  EXPECT_THROW(timing_arcs(test::catalog_cell("ebufn_4")), std::runtime_error);
}

TEST(TimingArcs, SingleInputHasNoWhen) {
  Cell inverter;
  inverter.name = "inv_1";
  inverter.pins = {{"A", "input", "", ""},
                   {"VGND", "ground", "", ""},
                   {"VPWR", "power", "", ""},
                   {"Y", "output", "!A", ""}};
  const auto arcs = timing_arcs(inverter);
  ASSERT_EQ(arcs.size(), 1u);
  EXPECT_EQ(arcs[0].output, "Y");
  EXPECT_EQ(arcs[0].related, "A");
  EXPECT_EQ(arcs[0].when, "");
  EXPECT_TRUE(arcs[0].side.empty());
  EXPECT_EQ(arcs[0].sense(), "negative_unate");
}
