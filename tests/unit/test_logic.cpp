#include <gtest/gtest.h>

#include "support.h"

#include <map>
#include <string>

#include "logic.h"

using namespace opgate;

namespace {

bool at(const std::string& function, std::map<std::string, bool> values) { return evaluate(function, values); }

}  // namespace

TEST(LogicEvaluate, Operators) {
  EXPECT_TRUE(at("A&B", {{"A", true}, {"B", true}}));
  EXPECT_FALSE(at("A&B", {{"A", true}, {"B", false}}));
  EXPECT_TRUE(at("A|B", {{"A", false}, {"B", true}}));
  EXPECT_TRUE(at("A+B", {{"A", false}, {"B", true}}));
  EXPECT_TRUE(at("A*B", {{"A", true}, {"B", true}}));
  EXPECT_TRUE(at("A^B", {{"A", false}, {"B", true}}));
  EXPECT_FALSE(at("A^B", {{"A", true}, {"B", true}}));
  EXPECT_TRUE(at("!A", {{"A", false}}));
  EXPECT_TRUE(at("A'", {{"A", false}}));
  EXPECT_TRUE(at("A''", {{"A", true}}));
  EXPECT_TRUE(at("1", {}));
  EXPECT_FALSE(at("0 | !1", {}));
}

// & binds tighter than ^, which binds tighter than |
TEST(LogicEvaluate, Binding) {
  EXPECT_TRUE(at("A | B & C", {{"A", true}, {"B", false}, {"C", false}}));
  EXPECT_FALSE(at("(A | B) & C", {{"A", true}, {"B", false}, {"C", false}}));
  EXPECT_TRUE(at("A ^ B & C", {{"A", true}, {"B", true}, {"C", false}}));
  EXPECT_TRUE(at("A | B ^ C", {{"A", true}, {"B", true}, {"C", true}}));
  EXPECT_FALSE(at("!(A | B)", {{"A", false}, {"B", true}}));
}

TEST(LogicEvaluate, CatalogFunctions) {
  const Cell& fa_1 = test::catalog_cell("fa_1");
  const Cell& mux = test::catalog_cell("mux2i_2");
  for (const auto& state : fa_1.states()) {
    const auto values = levels(fa_1, state);
    const int ones = values.at("A") + values.at("B") + values.at("CIN");
    EXPECT_EQ(evaluate(fa_1.pin("SUM").function, values), ones % 2 == 1) << fa_1.when(state);
    EXPECT_EQ(evaluate(fa_1.pin("COUT").function, values), ones >= 2) << fa_1.when(state);
  }
  for (const auto& state : mux.states()) {
    const auto values = levels(mux, state);
    EXPECT_EQ(evaluate(mux.pin("Y").function, values), !(values.at("S") ? values.at("A1") : values.at("A0"))) << mux.when(state);
  }
}

TEST(LogicEvaluate, GarbledFails) {
  EXPECT_THROW(at("A&", {{"A", true}}), LogicError);
  EXPECT_THROW(at("(A|B", {{"A", true}, {"B", true}}), LogicError);
  EXPECT_THROW(at("A B", {{"A", true}, {"B", true}}), LogicError);
  EXPECT_THROW(at("A&C", {{"A", true}}), LogicError);
  EXPECT_THROW(at("", {}), LogicError);
  EXPECT_THROW(at("A#B", {{"A", true}, {"B", true}}), LogicError);
}

TEST(LogicDisabled, ThreeStateOutput) {
  const Cell& ebufn = test::catalog_cell("ebufn_4");
  const Pin& z = ebufn.pin("Z");
  for (const auto& state : ebufn.states()) EXPECT_EQ(disabled(z, ebufn, state), levels(ebufn, state).at("TE_B")) << ebufn.when(state);
  const Cell& fa_1 = test::catalog_cell("fa_1");
  EXPECT_FALSE(disabled(fa_1.pin("SUM"), fa_1, fa_1.states()[7]));
}
