#include <gtest/gtest.h>

#include "support.h"

#include <filesystem>
#include <string>

#include "leakage/mechanism.h"

namespace fs = std::filesystem;
using namespace opgate;

using opgate::test::error_of;

namespace {

const fs::path kDevices = fs::path(OPGATE_TEST_CASES) / "kit" / "devices.spice";

// Every current different, so a term taken twice or with the wrong terminal shows
DeviceValues sample(double vds) {
  DeviceValues v;
  v.id = 1.1e-13;
  v.isub = 2.3e-17;
  v.igidl = 1.5e-12;
  v.igisl = 0.7e-12;
  v.ibd = -1.0e-14;
  v.ibs = -3.1e-15;
  v.igs = 4.0e-18;
  v.igd = 5.0e-18;
  v.igb = 6.0e-18;
  v.igcs = 7.0e-18;
  v.igcd = 8.0e-18;
  v.vds = vds;
  return v;
}

Mechanisms device_sum(bool pfet, const DeviceValues& values) {
  Mechanisms sum;
  for (char terminal : {'d', 'g', 's', 'b'}) sum += terminal_parts(terminal, pfet, values);
  return sum;
}

}  // namespace

TEST(MechanismTerminals, DeviceCurrentsAddToZero) {
  for (bool pfet : {false, true})
    for (double vds : {1.8, -1.8, 0.0}) {
      const auto sum = device_sum(pfet, sample(vds));
      EXPECT_NEAR(sum.channel, 0, 1e-30);
      EXPECT_NEAR(sum.gidl, 0, 1e-30);
      EXPECT_NEAR(sum.junction, 0, 1e-30);
      EXPECT_NEAR(sum.other, 0, 1e-30);
    }
}

// An off pfet with its drain low: current leaves the drain by GIDL, drawn in at the bulk
TEST(MechanismTerminals, PfetDrainLowDrawsGidlFromBulk) {
  const auto values = sample(1.8);
  const auto bulk = terminal_parts('b', true, values);
  EXPECT_DOUBLE_EQ(bulk.gidl, 1.5e-12 + 0.7e-12);
  EXPECT_DOUBLE_EQ(bulk.junction, -(-1.0e-14 - 3.1e-15));
  const auto source = terminal_parts('s', true, values);
  EXPECT_DOUBLE_EQ(source.channel, 1.1e-13);
  EXPECT_DOUBLE_EQ(source.gidl, -0.7e-12);
  const auto drain = terminal_parts('d', true, values);
  EXPECT_DOUBLE_EQ(drain.channel, -1.1e-13);
  EXPECT_DOUBLE_EQ(drain.gidl, -1.5e-12);
}

// In reverse mode the channel current runs the other way between the netlist terminals
TEST(MechanismTerminals, ReverseModeSwapsChannel) {
  EXPECT_DOUBLE_EQ(terminal_parts('d', false, sample(1.0)).channel, 1.1e-13);
  EXPECT_DOUBLE_EQ(terminal_parts('d', false, sample(-1.0)).channel, -1.1e-13);
  EXPECT_DOUBLE_EQ(terminal_parts('s', false, sample(-1.0)).channel, 1.1e-13);
  EXPECT_DOUBLE_EQ(terminal_parts('d', false, sample(-1.0)).gidl, 1.5e-12);
  EXPECT_THROW(terminal_parts('x', false, sample(1.0)), std::invalid_argument);
}

TEST(MechanismCheck, JustInsideAndPastFivePercent) {
  Mechanisms parts;
  parts.gidl = 1.0499e-12;
  EXPECT_TRUE(adds_up(parts, 1e-12));
  parts.gidl = 1.0501e-12;
  EXPECT_FALSE(adds_up(parts, 1e-12));
  parts.gidl = 0.9501e-12;
  EXPECT_TRUE(adds_up(parts, 1e-12));
  parts.gidl = 0.9499e-12;
  EXPECT_FALSE(adds_up(parts, 1e-12));
  EXPECT_NEAR(mismatch_pct(parts, 1e-12), 5.01, 1e-9);
  EXPECT_THROW(mismatch_pct(parts, 0), std::invalid_argument);
}

TEST(MechanismDevices, ReadFromNetlist) {
  const auto plain = read_subckt_devices(kDevices, "plain");
  ASSERT_EQ(plain.size(), 2u);
  EXPECT_EQ(plain[0].name, "X0");
  EXPECT_EQ(plain[0].drain, "Y");
  EXPECT_EQ(plain[0].gate, "A");
  EXPECT_EQ(plain[0].source, "VGND");
  EXPECT_EQ(plain[0].bulk, "VNB");
  EXPECT_FALSE(plain[0].pfet());
  EXPECT_TRUE(plain[1].pfet());

  const auto continued = read_subckt_devices(kDevices, "continued");
  ASSERT_EQ(continued.size(), 1u);
  EXPECT_EQ(continued[0].bulk, "VNB");
  EXPECT_EQ(continued[0].model, "sky130_fd_pr__nfet_01v8");
}

TEST(MechanismDevices, OtherDevicesAndCellsFail) {
  EXPECT_NE(error_of([] { read_subckt_devices(kDevices, "tied"); }).find("XR0"), std::string::npos);
  EXPECT_NE(error_of([] { read_subckt_devices(kDevices, "nested"); }).find("not a sky130_fd_pr FET"), std::string::npos);
  EXPECT_NE(error_of([] { read_subckt_devices(kDevices, "absent"); }).find("no .subckt absent"), std::string::npos);
  EXPECT_THROW(read_subckt_devices("/nonexistent/opgate/cells.spice", "plain"), std::runtime_error);
}
