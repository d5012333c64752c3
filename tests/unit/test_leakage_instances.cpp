#include <gtest/gtest.h>

#include "support.h"

#include <sstream>
#include <string>
#include <vector>

#include "context.h"
#include "leakage/leakage.h"

using namespace opgate;

namespace {

// The instance text of every state of a catalog cell, with its probes and saves
struct Instances {
  std::vector<StateProbes> probes;
  std::string saves, text;
};

Instances instances_of(const std::string& name) {
  static const auto context = make_context(OPGATE_SOURCE_DIR, "sky130hd", "tt");
  const Cell& cell = context.cell(name);
  Instances out;
  out.text = state_instances(context, cell, cell.states(), out.probes, out.saves);
  return out;
}

}  // namespace

TEST(LeakageHold, LargerInEitherOrder) {
  EXPECT_EQ(larger_leakage({7.7e-12, 1.6e-12}), 0u);
  EXPECT_EQ(larger_leakage({1.6e-12, 7.7e-12}), 1u);
  EXPECT_EQ(larger_leakage({3.0e-12}), 0u);
  EXPECT_EQ(larger_leakage({2e-12, 2e-12}), 0u);
  EXPECT_THROW(larger_leakage({}), std::invalid_argument);
}

// Two instances for each state with TE_B high, the output held at ground and at the rail
// by a source that sits ahead of the VPWR and VPB ammeters.
TEST(LeakageHold, EbufnInstances) {
  const auto [probes, saves, text] = instances_of("ebufn_4");

  ASSERT_EQ(probes.size(), 4u);
  EXPECT_EQ(probes[0].when, "!A&!TE_B");
  EXPECT_EQ(probes[0].probes.size(), 1u);
  EXPECT_EQ(probes[0].probes[0].hold, "");
  ASSERT_EQ(probes[1].probes.size(), 2u);
  EXPECT_EQ(probes[1].when, "!A&TE_B");
  EXPECT_EQ(probes[1].probes[0].hold, "VGND");
  EXPECT_EQ(probes[1].probes[1].hold, "VPWR");
  EXPECT_EQ(probes[2].probes.size(), 1u);
  EXPECT_EQ(probes[3].probes.size(), 2u);

  EXPECT_NE(text.find("vz1 o1_Z 0 0\n"), std::string::npos) << text;
  EXPECT_NE(text.find("vz1h rail o1h_Z 0\n"), std::string::npos) << text;
  EXPECT_NE(text.find("x1h 0 p1h 0 0 b1h p1h o1h_Z sky130_fd_sc_hd__ebufn_4\n"), std::string::npos) << text;
  EXPECT_EQ(text.find("vz0"), std::string::npos) << text;
  EXPECT_NE(saves.find("i(vz3h)"), std::string::npos) << saves;
}

TEST(LeakageHold, DrivenCellsHaveOneInstanceEach) {
  const auto [probes, saves, text] = instances_of("fa_1");
  ASSERT_EQ(probes.size(), 8u);
  for (const auto& state : probes) EXPECT_EQ(state.probes.size(), 1u);
  EXPECT_EQ(text.find("vz"), std::string::npos);
  EXPECT_NE(text.find("x7 p7 p7 p7 0 0 b7 p7 o7_COUT o7_SUM sky130_fd_sc_hd__fa_1\n"), std::string::npos) << text;
}

// Sign of the hold source's current: into the pin
TEST(LeakageHold, ReadingSigns) {
  ngspice::Analysis point;
  point.command = "op";
  point.vectors["i(vp1)"] = {2e-12};
  point.vectors["i(vb1)"] = {5e-12};
  point.vectors["i(vz1)"] = {6e-12};
  point.vectors["vp1h#branch"] = {1e-12};
  point.vectors["vb1h#branch"] = {0.5e-12};
  point.vectors["i(vz1h)"] = {0.4e-12};
  const auto low = read_probe(point, {"1", "VGND"});
  EXPECT_DOUBLE_EQ(low.rail(), 7e-12);
  EXPECT_DOUBLE_EQ(low.z, -6e-12);
  const auto high = read_probe(point, {"1h", "VPWR"});
  EXPECT_DOUBLE_EQ(high.rail(), 1.5e-12);
  EXPECT_DOUBLE_EQ(high.z, 0.4e-12);
  EXPECT_THROW(read_probe(point, {"1", "VGND"}, 1), ngspice::SimulationError);
  EXPECT_THROW(read_probe(point, {"2", ""}), ngspice::SimulationError);
}

// The sweep step at each corner's Vdd, read back as ngspice adds it: 37 points, each on its
// grid voltage. Nine digits put ss point 23 1e-9 V off and ff's last point past Vdd.
TEST(LeakageSweep, StepKeepsEveryPointOnItsGrid) {
  for (const char* corner : {"tt", "ss", "ff"}) {
    const auto context = make_context(OPGATE_SOURCE_DIR, "sky130hd", corner);
    const std::string deck = sweep_deck(context, context.cell("fa_1"), context.options);
    const auto at = deck.find("\ndc vrail 0 ");
    ASSERT_NE(at, std::string::npos) << corner;
    std::istringstream line(deck.substr(at + 12));
    double stop = 0, step = 0;
    line >> stop >> step;
    ASSERT_EQ(stop, context.corner.vdd) << corner;
    double volts = 0;
    int points = 1;
    for (; volts + step <= stop + 1e-12; ++points) volts += step;
    EXPECT_EQ(points, 37) << corner;
    EXPECT_NEAR(volts, stop, 1e-12) << corner;
    double at_23 = 0;
    for (int k = 0; k < 23; ++k) at_23 += step;
    EXPECT_NEAR(at_23, 23 * context.corner.vdd / 36, 1e-12) << corner;
    EXPECT_EQ(training_grid(context.corner.vdd).back(), context.corner.vdd) << corner;
  }
  EXPECT_EQ(format_exact(1.8 / 36), "0.05");
  EXPECT_EQ(format_exact(1.6 / 36), "0.044444444444444446");
  EXPECT_EQ(format_exact(0.1), "0.1");
}
