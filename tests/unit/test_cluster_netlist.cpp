#include <gtest/gtest.h>

#include "cluster_support.h"
#include "support.h"

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "cluster/netlist.h"
#include "kit.h"

using namespace opgate;
using namespace opgate::cluster;
namespace fs = std::filesystem;

namespace {

const fs::path& cases = test::cluster_cases;
const std::string& prefix = test::kit_prefix;
using test::catalog;
using test::mult8;

fs::path scratch(const std::string& name, const std::string& text) {
  const fs::path path = fs::path(::testing::TempDir()) / name;
  std::ofstream(path) << text;
  return path;
}

// two_cells.json with one piece of text replaced
fs::path edited(const std::string& name, const std::string& from, const std::string& to) {
  std::string text = test::read_text((cases / "two_cells.json").string());
  const auto at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("two_cells.json holds no '" + from + "'");
  return scratch(name, text.replace(at, from.size(), to));
}

std::string read_error(const fs::path& path, const std::string& top = "two_cells") {
  return test::error_of([&] { read_mapped(path, top, catalog(), prefix); });
}

std::uint64_t product(std::uint64_t a, std::uint64_t b) {
  const auto vector = parse_vector("a=" + std::to_string(a) + ",b=" + std::to_string(b), mult8());
  return port_value(mult8(), evaluate(mult8(), catalog(), vector), "p");
}

// p as Yosys prints it (most significant bit first), from its own evaluation of the mapped
// Verilog with the cell functions of the kit Liberty
std::vector<std::string> yosys_products(const std::vector<std::pair<std::uint64_t, std::uint64_t>>& vectors) {
  const fs::path result = fs::path(::testing::TempDir()) / "mult8_eval.txt";
  fs::remove(result);
  std::string script = "read_verilog " + (cases / "mult8.v").string() + "\n" + "read_liberty -ignore_miss_func " +
                       kit_liberty(test::sky130hd(), corner_by_name("tt")).string() + "\n" +
                       "hierarchy -check -top mult8\nflatten\n";
  for (const auto& [a, b] : vectors)
    script += "tee -q -a " + result.string() + " eval -set a " + std::to_string(a) + " -set b " + std::to_string(b) + " -show p\n";
  const fs::path script_file = scratch("mult8_eval.ys", script);

  const std::string command = "yosys -q -s " + script_file.string() + " 2>&1";
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) throw std::runtime_error("cannot start yosys");
  std::string output;
  char buffer[4096];
  while (fgets(buffer, sizeof buffer, pipe)) output += buffer;
  if (pclose(pipe) != 0) throw std::runtime_error("yosys failed:\n" + output);

  const std::string text = test::read_text(result.string());
  std::vector<std::string> products;
  const std::regex line(R"(Eval result: \\p = 16'([01]{16})\.)");
  for (auto match = std::sregex_iterator(text.begin(), text.end(), line); match != std::sregex_iterator(); ++match)
    products.push_back((*match)[1]);
  return products;
}

}  // namespace

TEST(ClusterNetlist, ReadsMult8) {
  const Netlist& netlist = mult8();
  EXPECT_EQ(netlist.top, "mult8");
  ASSERT_EQ(netlist.instances.size(), 120u);
  ASSERT_EQ(netlist.inputs.size(), 2u);
  EXPECT_EQ(netlist.inputs.at("a").size(), 8u);
  EXPECT_EQ(netlist.inputs.at("b").size(), 8u);
  EXPECT_EQ(netlist.outputs.at("p").size(), 16u);

  int ties = 0;
  for (const auto& instance : netlist.instances) {
    EXPECT_EQ(instance.cell, "fa_1") << instance.name;
    for (const char* pin : {"A", "B", "CIN"}) ASSERT_TRUE(instance.pins.count(pin)) << instance.name << " " << pin;
    for (const auto& [pin, net] : instance.pins) ties += net.constant();
  }
  EXPECT_GT(ties, 0);

  const auto bits = netlist.bits();
  EXPECT_TRUE(std::is_sorted(bits.begin(), bits.end()));
  EXPECT_EQ(std::adjacent_find(bits.begin(), bits.end()), bits.end());
  EXPECT_EQ(bits.front(), 2);
  EXPECT_EQ(netlist.names.at(netlist.inputs.at("a")[3].bit), "a[3]");
}

// every bit of p against Yosys's own evaluation of the mapped netlist
TEST(ClusterNetlist, MatchesYosysEvaluation) {
  const std::vector<std::pair<std::uint64_t, std::uint64_t>> vectors = {{0x00, 0x00}, {0xFF, 0xFF}, {0xA5, 0x3C}};
  const auto expected = yosys_products(vectors);
  ASSERT_EQ(expected.size(), vectors.size());
  for (std::size_t v = 0; v < vectors.size(); ++v) {
    const auto [a, b] = vectors[v];
    const auto evaluation = evaluate(mult8(), catalog(), {{"a", a}, {"b", b}});
    const auto& p = mult8().outputs.at("p");
    for (std::size_t k = 0; k < p.size(); ++k)
      EXPECT_EQ(evaluation.nets.at(p[k].bit), expected[v][15 - k] == '1') << "a=" << a << " b=" << b << " p[" << k << "]";
    EXPECT_EQ(port_value(mult8(), evaluation, "p"), a * b);
  }
}

TEST(ClusterNetlist, ProductOfMoreVectors) {
  const std::vector<std::pair<std::uint64_t, std::uint64_t>> vectors = {
      {0x00, 0x00}, {0xFF, 0xFF}, {0xA5, 0x3C}, {0x01, 0xFF}, {0xFF, 0x01}, {0x80, 0x80},
      {0x7F, 0x81}, {0x55, 0xAA}, {0x0F, 0xF0}, {0xFF, 0x00}, {0x12, 0x34}, {0xC3, 0x9E}};
  for (const auto& [a, b] : vectors) EXPECT_EQ(product(a, b), a * b) << "a=" << a << " b=" << b;
}

TEST(ClusterNetlist, EvaluationGivesEveryNetAndState) {
  const auto evaluation = evaluate(mult8(), catalog(), parse_vector("a=0xA5,b=0x3C", mult8()));
  EXPECT_EQ(evaluation.nets.size(), mult8().bits().size());
  ASSERT_EQ(evaluation.states.size(), 120u);
  ASSERT_EQ(evaluation.whens.size(), 120u);
  const Cell& fa_1 = catalog().cell("fa_1");
  for (std::size_t i = 0; i < 120; ++i) EXPECT_EQ(fa_1.when(evaluation.states[i]), evaluation.whens[i]);
}

// y = {0, !(s ? 1 : sum), sum} with sum the parity of x
TEST(ClusterNetlist, TwoCellsEveryInput) {
  const Netlist netlist = read_mapped(cases / "two_cells.json", "two_cells", catalog(), prefix);
  ASSERT_EQ(netlist.instances.size(), 2u);
  EXPECT_FALSE(netlist.instances[0].pins.count("COUT"));
  for (std::uint64_t x = 0; x < 8; ++x)
    for (std::uint64_t s = 0; s < 2; ++s) {
      const auto evaluation = evaluate(netlist, catalog(), parse_vector("x=" + std::to_string(x) + ",s=" + std::to_string(s), netlist));
      const std::uint64_t sum = __builtin_popcountll(x) & 1;
      const std::uint64_t y = sum | (std::uint64_t{!(s ? 1 : sum)} << 1);
      EXPECT_EQ(port_value(netlist, evaluation, "y"), y) << "x=" << x << " s=" << s;
      EXPECT_EQ(evaluation.whens[1], std::string(sum ? "" : "!") + "A0&A1&" + (s ? "" : "!") + "S");
    }
}

TEST(ClusterNetlist, VectorForms) {
  const auto vector = parse_vector(" a = 0xa5 , b=60", mult8());
  EXPECT_EQ(vector.at("a"), 0xA5u);
  EXPECT_EQ(vector.at("b"), 60u);
  EXPECT_EQ(parse_vector("b=0XFF,a=255", mult8()).at("b"), 255u);
}

TEST(ClusterNetlist, VectorErrors) {
  auto error = [](const std::string& text) { return test::error_of([&] { parse_vector(text, mult8()); }); };
  EXPECT_NE(error("a=1,b=2,c=3").find("c, which is not an input of mult8"), std::string::npos) << error("a=1,b=2,c=3");
  EXPECT_NE(error("p=1,a=1,b=2").find("p, which is not an input"), std::string::npos) << error("p=1,a=1,b=2");
  EXPECT_NE(error("a=0xA5").find("no value for input b"), std::string::npos) << error("a=0xA5");
  EXPECT_NE(error("").find("no value for input a"), std::string::npos) << error("");
  EXPECT_NE(error("a=0x100,b=1").find("256 (0x100) of a does not fit its 8 bits"), std::string::npos) << error("a=0x100,b=1");
  EXPECT_NE(error("a=256,b=1").find("does not fit its 8 bits"), std::string::npos) << error("a=256,b=1");
  EXPECT_NE(error("a=0x1ffffffffffffffff,b=1").find("does not fit 64 bits"), std::string::npos);
  EXPECT_NE(error("a=0xZ1,b=1").find("not a decimal or 0x hex number"), std::string::npos) << error("a=0xZ1,b=1");
  EXPECT_NE(error("a=-1,b=1").find("not a decimal or 0x hex number"), std::string::npos) << error("a=-1,b=1");
  EXPECT_NE(error("a1,b=1").find("'a1' is not PORT=VALUE"), std::string::npos) << error("a1,b=1");
  EXPECT_NE(error("a=1,b=2,a=3").find("gives a twice"), std::string::npos) << error("a=1,b=2,a=3");
  EXPECT_NE(test::error_of([] { evaluate(mult8(), catalog(), {{"a", 1}}); }).find("no value for input b"), std::string::npos);
}

TEST(ClusterNetlist, GarbledNetlistFails) {
  const std::string text = test::read_text((cases / "mult8.json").string());
  const fs::path cut = scratch("mult8_cut.json", text.substr(0, text.size() / 2));
  const std::string error = read_error(cut, "mult8");
  EXPECT_NE(error.find("mapped netlist " + cut.string() + " is not valid JSON"), std::string::npos) << error;

  const std::string missing = read_error(cases / "no_such.json");
  EXPECT_NE(missing.find("cannot read mapped netlist"), std::string::npos) << missing;

  const std::string top = read_error(cases / "two_cells.json", "mult8");
  EXPECT_NE(top.find("no module mult8 (modules: two_cells)"), std::string::npos) << top;
}

TEST(ClusterNetlist, UnknownCellFails) {
  const std::string error = read_error(edited("unknown_cell.json", "sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__nand2_1"));
  EXPECT_NE(error.find("instance mux: cell 'nand2_1' is not in the catalog"), std::string::npos) << error;

  const std::string foreign = read_error(edited("foreign_cell.json", "sky130_fd_sc_hd__mux2i_2", "$_MUX_"));
  EXPECT_NE(foreign.find("instance mux is a $_MUX_, not a sky130_fd_sc_hd__ cell"), std::string::npos) << foreign;
}

TEST(ClusterNetlist, UnconnectedInputFails) {
  const std::string error = read_error(edited("open_input.json", "\"A1\": [ \"1\" ],", ""));
  EXPECT_NE(error.find("instance mux (mux2i_2) leaves input A1 unconnected"), std::string::npos) << error;

  const std::string wide = read_error(edited("wide_pin.json", "\"S\": [ 5 ]", "\"S\": [ 5, 2 ]"));
  EXPECT_NE(wide.find("instance mux pin S carries 2 bits"), std::string::npos) << wide;

  const std::string power = read_error(edited("power_pin.json", "\"S\": [ 5 ]", "\"S\": [ 5 ], \"VPWR\": [ \"1\" ]"));
  EXPECT_NE(power.find("connects VPWR, which is not a signal pin"), std::string::npos) << power;
}

TEST(ClusterNetlist, LoopAndUndrivenNetFail) {
  const Netlist loop = read_mapped(edited("loop.json", "\"CIN\": [ 4 ]", "\"CIN\": [ 7 ]"), "two_cells", catalog(), prefix);
  const std::string looped = test::error_of([&] { evaluate(loop, catalog(), {{"x", 0}, {"s", 0}}); });
  EXPECT_NE(looped.find("combinational loop in two_cells: 2 instances"), std::string::npos) << looped;

  const Netlist open = read_mapped(edited("undriven.json", "\"CIN\": [ 4 ]", "\"CIN\": [ 9 ]"), "two_cells", catalog(), prefix);
  const std::string undriven = test::error_of([&] { evaluate(open, catalog(), {{"x", 0}, {"s", 0}}); });
  EXPECT_NE(undriven.find("bit 9 has no driver, but instance adder pin CIN reads it"), std::string::npos) << undriven;

  const Netlist twice = read_mapped(edited("two_drivers.json", "\"Y\": [ 7 ]", "\"Y\": [ 6 ]"), "two_cells", catalog(), prefix);
  const std::string drivers = test::error_of([&] { evaluate(twice, catalog(), {{"x", 0}, {"s", 0}}); });
  EXPECT_NE(drivers.find("has two drivers"), std::string::npos) << drivers;
}
