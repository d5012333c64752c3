#include <gtest/gtest.h>

#include <fstream>
#include <stdexcept>
#include <vector>

#include <nlohmann/json.hpp>

#include "files.h"
#include "leakage/fit.h"
#include "support.h"

using opgate::test::batch_output;
using opgate::test::printed;

namespace {

nlohmann::json results(const std::string& cell) {
  return opgate::read_results(std::string(OPGATE_SOURCE_DIR) + "/build/char/plain/tt/" + cell + ".json");
}

const nlohmann::json& state(const nlohmann::json& characterised, const std::string& when) {
  for (const auto& entry : characterised.at("states"))
    if (entry.at("when") == when) return entry;
  throw std::runtime_error("no state " + when);
}


// The rail currents a batch deck prints
std::vector<double> batch_currents(const std::string& deck_name) {
  const std::string output = batch_output(deck_name);
  std::vector<double> currents;
  const std::regex line(R"(-i\(vrail\) = ([-+0-9.eE]+))");
  for (auto it = std::sregex_iterator(output.begin(), output.end(), line); it != std::sregex_iterator(); ++it)
    currents.push_back(std::stod((*it)[1]));
  return currents;
}

}  // namespace

// The fitted current of fa_1 A&B&CIN at 1.2345 V (between training points 1.2 and 1.25)
// against a batch ngspice run of one instance on one rail source. The neighbouring state
// A&B&!CIN draws about half as much, so a swapped state or a factor of 2 shows.
TEST(SecondSimulation, FittedCurrentOffGrid) {
  const auto characterised = results("fa_1");
  opgate::ChebyshevFit fit;
  fit.vdd = characterised.at("vdd").get<double>();
  fit.coefficients = state(characterised, "A&B&CIN").at("fit").at("chebyshev").get<std::vector<double>>();
  const double fitted = fit(1.2345);

  const auto batch = batch_currents("fa_1_abc.sp");
  ASSERT_EQ(batch.size(), 1u);
  ASSERT_GT(batch[0], 1e-13);
  EXPECT_NEAR(fitted / batch[0], 1.0, 0.02) << "fitted " << fitted << " A, batch " << batch[0] << " A";
}

// The gmin figure of mux2i_2 !A0&!A1&!S (the largest of the run) against the same change
// in a batch run of one instance, close enough to show a factor of 2.
TEST(SecondSimulation, GminChange) {
  const auto characterised = results("mux2i_2");
  const double reported = state(characterised, "!A0&!A1&!S").at("gmin_change_pct").get<double>();

  const auto batch = batch_currents("mux2i_2_gmin.sp");
  ASSERT_EQ(batch.size(), 2u);
  const double change = std::abs(batch[0] - batch[1]) / std::abs(batch[1]) * 100;
  EXPECT_NEAR(reported / change, 1.0, 0.25) << "reported " << reported << "%, batch " << change << "%";
  EXPECT_NEAR(characterised.at("vdd").get<double>() * batch[0] / state(characterised, "!A0&!A1&!S").at("power_w").get<double>(), 1.0, 0.01);
}

// Pin capacitance of fa_1 B with A and CIN high, against .meas integ of a batch run with a
// 1 ps step. Rise and fall differ by about 4% here, so a swapped edge shows.
TEST(SecondSimulation, PinCapacitance) {
  const auto characterised = results("fa_1");
  const nlohmann::json* side = nullptr;
  for (const auto& pin : characterised.at("pins"))
    if (pin.at("pin") == "B")
      for (const auto& entry : pin.at("sides"))
        if (entry.at("side") == "A&CIN") side = &entry;
  ASSERT_NE(side, nullptr);

  const std::string output = batch_output("fa_1_pin_b.sp");
  const double rise = -printed(output, "q_rise") / 1.8;
  const double fall = printed(output, "q_fall") / 1.8;
  EXPECT_NEAR(side->at("rise").get<double>() / rise, 1.0, 0.015) << "batch rise " << rise << " F";
  EXPECT_NEAR(side->at("fall").get<double>() / fall, 1.0, 0.015) << "batch fall " << fall << " F";
}

// ebufn_4 with A low and TE_B high, Z held at ground and at the rail, against a batch run of
// the two instances. The two holds differ by a factor of 4.7, so a swapped hold shows, and the
// current of the hold source is checked with its sign.
TEST(SecondSimulation, HeldThreeStateOutput) {
  const auto characterised = results("ebufn_4");
  const auto& entry = state(characterised, "!A&TE_B");
  ASSERT_EQ(entry.at("hold"), "VGND");
  const nlohmann::json* low = nullptr;
  const nlohmann::json* high = nullptr;
  for (const auto& held : entry.at("holds")) (held.at("hold") == "VGND" ? low : high) = &held;
  ASSERT_TRUE(low && high);

  const std::string output = batch_output("ebufn_4_held.sp");
  EXPECT_NEAR(low->at("current_at_vdd").get<double>() / printed(output, "rail_low"), 1.0, 0.01);
  EXPECT_NEAR(low->at("z_current_at_vdd").get<double>() / printed(output, "z_into_low"), 1.0, 0.01);
  EXPECT_NEAR(high->at("current_at_vdd").get<double>() / printed(output, "rail_high"), 1.0, 0.01);
  EXPECT_NEAR(high->at("z_current_at_vdd").get<double>() / printed(output, "z_into_high"), 1.0, 0.01);
  EXPECT_NEAR(entry.at("current_at_vdd").get<double>() / printed(output, "rail_low"), 1.0, 0.01);
}

// Capacitance of the disabled output Z with A high, against .meas integ of a batch run.
// Rise and fall differ by 6% here.
TEST(SecondSimulation, ThreeStateOutputCapacitance) {
  const auto characterised = results("ebufn_4");
  const nlohmann::json* side = nullptr;
  for (const auto& pin : characterised.at("pins"))
    if (pin.at("pin") == "Z")
      for (const auto& entry : pin.at("sides"))
        if (entry.at("side") == "A&TE_B") side = &entry;
  ASSERT_NE(side, nullptr);

  const std::string output = batch_output("ebufn_4_pin_z.sp");
  const double rise = -printed(output, "q_rise") / 1.8;
  const double fall = printed(output, "q_fall") / 1.8;
  EXPECT_NEAR(side->at("rise").get<double>() / rise, 1.0, 0.015) << "batch rise " << rise << " F";
  EXPECT_NEAR(side->at("fall").get<double>() / fall, 1.0, 0.015) << "batch fall " << fall << " F";
}

// Mechanism split of xnor2_1 A&B against a batch run of the same state. Read off the netlist, the
// GIDL drawn from the rail is that of every pfet terminal not on the rail (the junctions between a low node
// and VPB), and the VPWR current is all channel current. GIDL is 96% of this state, so a part put
// in the wrong mechanism shows.
TEST(SecondSimulation, MechanismSplit) {
  const auto characterised = results("xnor2_1");
  const nlohmann::json* split = nullptr;
  for (const auto& entry : characterised.at("mechanisms"))
    if (entry.at("when") == "A&B") split = &entry;
  ASSERT_NE(split, nullptr);

  const std::string output = batch_output("xnor2_1_gidl.sp");
  EXPECT_NEAR(split->at("total").at("gidl").get<double>() / printed(output, "gidl_current"), 1.0, 0.01);
  EXPECT_NEAR(split->at("total").at("channel").get<double>() / printed(output, "vpwr_current"), 1.0, 0.01);
  EXPECT_NEAR(split->at("measured").get<double>() / printed(output, "rail_current"), 1.0, 0.01);
}
