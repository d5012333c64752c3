#include <unistd.h>

#include "extract/extract.h"
#include "support.h"

namespace opgate::test {
namespace {

namespace fs = std::filesystem;
using extract::Fet;

fs::path scratch_folder() {
  std::string pattern = (fs::temp_directory_path() / "opgate_extract.XXXXXX").string();
  if (!::mkdtemp(pattern.data())) throw std::runtime_error("cannot make a scratch folder");
  return pattern;
}

extract::Inputs xnor2_inputs() { return extract::kit_inputs(sky130hd(), "xnor2_1", OPGATE_SOURCE_DIR); }

// One extraction of xnor2_1 shared by the tests that read it
const extract::Result& xnor2_extracted() {
  static const extract::Result result = [] {
    const auto folder = scratch_folder();
    return extract::extract_cell(xnor2_inputs(), folder / "xnor2_1", folder / "xnor2_1.spice");
  }();
  return result;
}

const Fet& fet_with(const std::vector<Fet>& fets, const std::string& gate, const std::string& net) {
  for (const auto& fet : fets)
    if (fet.gate == gate && (fet.drain == net || fet.source == net)) return fet;
  throw std::runtime_error("no device with gate " + gate + " on " + net);
}

TEST(ExtractDevices, KitAgainstItselfMatches) {
  const auto kit = extract::kit_fets(sky130hd().netlist, "sky130_fd_sc_hd__xnor2_1");
  ASSERT_EQ(kit.size(), 10u);
  EXPECT_TRUE(extract::device_mismatches(kit, kit).empty());
  EXPECT_TRUE(extract::device_mismatches(kit, xnor2_extracted().body.fets).empty());
}

TEST(ExtractDevices, MissingDeviceIsNamed) {
  const auto kit = extract::kit_fets(sky130hd().netlist, "sky130_fd_sc_hd__xnor2_1");
  auto extracted = xnor2_extracted().body.fets;
  const auto gone = fet_with(extracted, "B", "a_129_47#");
  extracted.erase(std::find_if(extracted.begin(), extracted.end(), [&](const Fet& fet) { return fet.name == gone.name; }));

  const auto misses = extract::device_mismatches(kit, extracted);
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_NE(misses[0].find("kit device X5 a_47_47# B a_129_47# VNB sky130_fd_pr__nfet_01v8"), std::string::npos) << misses[0];
}

TEST(ExtractDevices, ChangedWidthIsNamed) {
  const auto kit = extract::kit_fets(sky130hd().netlist, "sky130_fd_sc_hd__xnor2_1");
  auto extracted = xnor2_extracted().body.fets;
  auto& changed = const_cast<Fet&>(fet_with(extracted, "A", "a_377_297#"));
  changed.parameters["w"] = 1.05;

  const auto misses = extract::device_mismatches(kit, extracted);
  ASSERT_EQ(misses.size(), 2u);
  EXPECT_NE(misses[0].find("kit device X0 VPWR A a_377_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1"), std::string::npos) << misses[0];
  EXPECT_NE(misses[1].find("extracted device " + changed.name), std::string::npos) << misses[1];
  EXPECT_NE(misses[1].find("w=1.05"), std::string::npos) << misses[1];
}

TEST(ExtractCell, UnknownCellFails) {
  const auto said = error_of([] { extract::kit_inputs(sky130hd(), "nokit", OPGATE_SOURCE_DIR); });
  EXPECT_NE(said.find("nokit: the kit has no cell sky130_fd_sc_hd__nokit"), std::string::npos) << said;
}

TEST(ExtractCell, GarbledLayoutFailsAndWritesNothing) {
  auto inputs = xnor2_inputs();
  inputs.mag = fs::path(OPGATE_TEST_CASES) / "extract" / "garbled" / "sky130_fd_sc_hd__xnor2_1.mag";
  const auto folder = scratch_folder();
  const auto said = error_of([&] { extract::extract_cell(inputs, folder / "xnor2_1", folder / "xnor2_1.spice"); });
  EXPECT_EQ(said.rfind("xnor2_1: magic", 0), 0u) << said;
  EXPECT_NE(said.find("format error"), std::string::npos) << said;
  EXPECT_FALSE(fs::exists(folder / "xnor2_1.spice"));
}

TEST(ExtractCell, MissingMagicFails) {
  auto inputs = xnor2_inputs();
  inputs.magic = "/nonexistent/opgate/magic";
  const auto folder = scratch_folder();
  const auto said = error_of([&] { extract::extract_cell(inputs, folder / "xnor2_1", folder / "xnor2_1.spice"); });
  EXPECT_EQ(said, "xnor2_1: magic not found (looked for '/nonexistent/opgate/magic')");
  EXPECT_FALSE(fs::exists(folder / "xnor2_1.spice"));
}

TEST(ExtractCell, EmptyBodyFails) {
  const auto said = error_of([] { extract::read_body("* NGSPICE file created from x.ext\n\n", "xnor2_1"); });
  EXPECT_EQ(said, "xnor2_1: the extracted body has no device");
}

TEST(ExtractCell, WrittenNetlistNamesMagicAndLayout) {
  const auto& result = xnor2_extracted();
  std::ifstream in(result.netlist);
  std::string first, second, third, fourth;
  std::getline(in, first);
  std::getline(in, second);
  std::getline(in, third);
  std::getline(in, fourth);
  EXPECT_EQ(second.rfind("* magic 8.3.629,", 0), 0u) << second;
  EXPECT_EQ(result.mag_sha256.size(), 64u);
  EXPECT_NE(third.find("sky130_fd_sc_hd__xnor2_1.mag sha256 " + result.mag_sha256), std::string::npos) << third;
  EXPECT_EQ(fourth, ".subckt sky130_fd_sc_hd__xnor2_1 A B VGND VNB VPB VPWR Y");
}

TEST(ExtractCell, CapacitorsInFixedOrder) {
  const std::string one = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC0 B A 0.1f\nC1 Y VGND 0.2f\n";
  const std::string two = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC0 VGND Y 0.2f\nC1 A B 0.1f\n";
  EXPECT_EQ(extract::in_fixed_order(one), extract::in_fixed_order(two));
  EXPECT_EQ(extract::in_fixed_order(one), "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC0 A B 0.1f\nC1 VGND Y 0.2f\n");
}

// magic writes the capacitors in another order on each run; the written netlist must not change.
TEST(ExtractCell, SecondRunWritesTheSameText) {
  const auto& first = xnor2_extracted();
  const auto folder = scratch_folder();
  const auto second = extract::extract_cell(xnor2_inputs(), folder / "xnor2_1", folder / "xnor2_1.spice");
  EXPECT_EQ(read_text(first.netlist.string()), read_text(second.netlist.string()));
}

// The nfet with gate B between a_129_47# and a_47_47# (kit X5). In the .mag, net a_129_47# is
// the single ndiff rectangle "rect 129 47 171 177" between the A gate (x 99 to 129) and the B
// gate (x 171 to 201), with no contact. At magscale 1 2 a unit is 0.005 um, so it is 0.21 um by
// 0.65 um: area 0.1365 um^2 and perimeter 1.72 um, gate edges included. magic shares both
// equally between the two devices on the node, so each gets 0.06825 um^2 and 0.86 um. The
// kit's w=650000u and the extracted w=0.65 are both in units of the models' scale of 1e-6.
TEST(ExtractGeometry, DrainAreaAndPerimeterFromTheRectangle) {
  const auto& fet = fet_with(xnor2_extracted().body.fets, "B", "a_129_47#");
  const bool drain = fet.drain == "a_129_47#";
  EXPECT_NEAR(fet.parameter("w"), 0.65, 1e-9);
  EXPECT_NEAR(fet.parameter(drain ? "ad" : "as"), 0.21 * 0.65 / 2, 1e-6);
  EXPECT_NEAR(fet.parameter(drain ? "pd" : "ps"), 2 * (0.21 + 0.65) / 2, 1e-6);
}

// Pin B's capacitance to the substrate (VNB) against its poly drawn over the field, below the
// nwell edge at y 261, in 0.005 um units: the strap 171..377 by 199..261 (206 by 62, contacts
// included), the two stems 171..201 and 255..285 from 177 to 199 (30 by 22 each) and the two end
// caps below the nfets (30 by 26 each). Area 15652 units^2 = 0.3913 um^2 at 106.13 aF/um^2 gives
// 41.5 aF. Perimeter 146 + 2*62 + 4*22 + 2*82 = 522 units = 2.61 um at 55.27 aF/um gives
// 144.3 aF (both values from the ngspice() style of sky130A.tech). Estimate 185.8 aF. B's li is
// left out of the estimate.
TEST(ExtractGeometry, PinCapacitanceToGroundNearHandEstimate) {
  const double estimate = 41.5e-18 + 144.3e-18;
  const double extracted = extract::capacitance_between(xnor2_extracted().body, "B", "VNB");
  ASSERT_GT(extracted, 0);
  EXPECT_LT(std::max(extracted / estimate, estimate / extracted), 1.5) << "B to VNB " << extracted * 1e18 << " aF";
}

TEST(ExtractBody, OtherLineRefused) {
  EXPECT_THROW(extract::read_body("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR0 a b 5\n", "xnor2_1"), std::runtime_error);
}

}  // namespace
}  // namespace opgate::test
