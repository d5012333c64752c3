#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <regex>
#include <string>

#include "cluster/netlist.h"
#include "cluster_support.h"
#include "context.h"
#include "paths/bench.h"
#include "paths/sensitise.h"
#include "paths/sta.h"
#include "paths/transient.h"
#include "program.h"
#include "support.h"
#include "timing/kit_timing.h"

using namespace opgate;
using namespace opgate::paths;

namespace fs = std::filesystem;

namespace {

const fs::path cases = fs::path(OPGATE_TEST_CASES) / "paths";

const cluster::Netlist& two_cells() {
  static const cluster::Netlist netlist =
      cluster::read_mapped(test::cluster_cases / "two_cells.json", "two_cells", test::catalog(), test::kit_prefix);
  return netlist;
}

PathPair pair(const std::string& name, const std::string& first, const std::string& toggle, const std::string& output) {
  return {name, "", first, parse_port_bit(toggle), parse_port_bit(output)};
}

// the pairs of designs/mult8/paths.toml on the committed mapping
const Sensitised& long_path() {
  static const Sensitised path = sensitise(test::mult8(), test::catalog(), pair("long", "a=0x03,b=0xAA", "b[0]", "p[9]"));
  return path;
}

const Sensitised& mid_path() {
  static const Sensitised path = sensitise(test::mult8(), test::catalog(), pair("mid", "a=0x80,b=0x6C", "b[1]", "p[8]"));
  return path;
}

const Sensitised& short_path() {
  static const Sensitised path = sensitise(test::mult8(), test::catalog(), pair("short", "a=0x01,b=0x00", "b[0]", "p[0]"));
  return path;
}

const fs::path tt_liberty = fs::path(OPGATE_SOURCE_DIR) / "build" / "lib" / "tt" / "opgate_tt.lib";

std::string write_temp(const std::string& name, const std::string& text) {
  const auto path = fs::path(::testing::TempDir()) / name;
  std::ofstream(path) << text;
  return path.string();
}

}  // namespace

// two_cells: the adder's SUM is x[0]^x[1]^x[2]; y[1] = !(s ? 1 : SUM). From x = 0, s = 0, x[0]
// toggles SUM and y[1]; x[1], x[2] and s hold still, and the adder's COUT is left open.
TEST(Sensitise, CaseListAgainstWorkedLogic) {
  const auto path = sensitise(two_cells(), test::catalog(), pair("p", "x=0,s=0", "x[0]", "y[1]"));
  std::vector<std::string> still;
  for (const auto& net : path.still) still.push_back(std::string(net.port ? "port " : "pin ") + net.driver + " " + (net.level ? "1" : "0"));
  EXPECT_EQ(still, (std::vector<std::string>{"port x[1] 0", "port x[2] 0", "port s 0"}));
  ASSERT_EQ(path.stages.size(), 2u);
  EXPECT_EQ(path.stages[0].name, "adder");
  EXPECT_EQ(path.stages[0].input, "A");
  EXPECT_EQ(path.stages[0].output, "SUM");
  EXPECT_EQ(path.stages[0].when, "!B&!CIN");
  EXPECT_TRUE(path.stages[0].rises);
  EXPECT_TRUE(path.stages[0].positive);
  EXPECT_EQ(path.stages[1].name, "mux");
  EXPECT_EQ(path.stages[1].input, "A0");
  EXPECT_FALSE(path.stages[1].rises);
  EXPECT_FALSE(path.stages[1].positive);
  EXPECT_EQ(path.stages[1].when, "A1&!S");
  EXPECT_TRUE(path.input_rises);
  EXPECT_EQ(path.other_outputs, std::vector<std::string>{"y[0]"});  // y[0] is SUM itself

  // the pair file that sta/path.tcl reads
  const std::string file = pair_file(path, 0.1e-9, 5e-15);
  EXPECT_NE(file.find("\nslew 0.1\nload 0.005\nfrom x[0] rise\nthrough adder/SUM rise\nthrough mux/Y fall\nto y[1]\n"), std::string::npos) << file;
  EXPECT_NE(file.find("case port s 0\n"), std::string::npos);
}

TEST(Sensitise, InputThatDoesNotReachFails) {
  // s = 1 holds y[1] at 0
  const auto error = test::error_of([] { sensitise(two_cells(), test::catalog(), pair("p", "x=0,s=1", "x[0]", "y[1]")); });
  EXPECT_NE(error.find("pair p: toggling x[0] does not reach y[1]; the outputs that toggle are y[0]"), std::string::npos) << error;
}

TEST(Sensitise, ReconvergentPathsFail) {
  // a = 7, b = 2: b[0] reaches p[3] through two partial products
  const auto error = test::error_of([] { sensitise(test::mult8(), test::catalog(), pair("r", "a=0x07,b=0x02", "b[0]", "p[3]")); });
  EXPECT_NE(error.find("reaches p[3] by more than one path"), std::string::npos) << error;
}

TEST(Sensitise, WrongPortBitsFail) {
  EXPECT_NE(test::error_of([] { sensitise(test::mult8(), test::catalog(), pair("w", "a=0,b=0", "b[8]", "p[0]")); }).find("has 8 bits, not b[8]"),
            std::string::npos);
  EXPECT_NE(test::error_of([] { sensitise(test::mult8(), test::catalog(), pair("w", "a=0,b=0", "c[0]", "p[0]")); }).find("no input port c"),
            std::string::npos);
  EXPECT_NE(test::error_of([] { sensitise(two_cells(), test::catalog(), pair("w", "x=0,s=0", "s[0]", "y[1]")); }).find("named s, not s[0]"),
            std::string::npos);
  EXPECT_NE(test::error_of([] { parse_port_bit("b[x]"); }).find("is not a port bit"), std::string::npos);
}

// The longest path of the exhaustive search, 20 stages, has a side input whose driver's inputs toggle and cancel
TEST(Sensitise, SideInputThatMayGlitchFails) {
  const auto error = test::error_of([] { sensitise(test::mult8(), test::catalog(), pair("g", "a=0x56,b=0xBE", "b[0]", "p[14]")); });
  EXPECT_NE(error.find("holds still in logic but may glitch, through"), std::string::npos) << error;
  EXPECT_NE(error.find("toggling inputs)"), std::string::npos) << error;
}

TEST(Sensitise, LongPairIsSixteenStages) {
  const auto& path = long_path();
  EXPECT_EQ(path.stages.size(), 16u);
  EXPECT_EQ(path.stages.front().input, "B");
  EXPECT_EQ(path.stages.back().output, "SUM");
  // every net is either still or toggling
  EXPECT_EQ(path.still.size() + path.toggling.size(), test::mult8().bits().size());
}

TEST(PairsFile, ReadsAndRefuses) {
  const auto pairs = read_pairs(fs::path(OPGATE_SOURCE_DIR) / "designs" / "mult8" / "paths.toml");
  ASSERT_EQ(pairs.size(), 3u);
  EXPECT_EQ(pairs[2].name, "long");
  EXPECT_EQ(pairs[2].toggle.text(), "b[0]");
  EXPECT_NE(test::error_of([] { read_pairs(cases / "nokit_missing.toml"); }).find("cannot read path list"), std::string::npos);
  const auto no_output = write_temp("no_output.toml", "[[pair]]\nname = \"x\"\nfirst = \"a=0,b=0\"\ntoggle = \"b[0]\"\n");
  EXPECT_NE(test::error_of([&] { read_pairs(no_output); }).find("has no output"), std::string::npos);
  const auto twice = write_temp("twice.toml", "[[pair]]\nname = \"x\"\nfirst = \"a=0\"\ntoggle = \"b[0]\"\noutput = \"p[0]\"\n"
                                              "[[pair]]\nname = \"x\"\nfirst = \"a=0\"\ntoggle = \"b[0]\"\noutput = \"p[0]\"\n");
  EXPECT_NE(test::error_of([&] { read_pairs(twice); }).find("names pair x twice"), std::string::npos);
  const auto garbled = write_temp("garbled.toml", "[[pair]\nname = \"x\"\n");
  EXPECT_NE(test::error_of([&] { read_pairs(garbled); }).find("cannot read path list"), std::string::npos);
}

// tests/cases/paths/long_report.txt: sta/path.tcl's output for the long pair on the tt library
TEST(StaReport, ReadsCommittedReport) {
  const auto text = test::read_text((cases / "long_report.txt").string());
  const auto reports = parse_sta_report(text, "long_report.txt");
  ASSERT_EQ(reports.size(), 2u);
  const auto& first = reports.at("first");
  // external delay, input port, 16 stages of two pins, output port
  ASSERT_EQ(first.rows.size(), 35u);
  EXPECT_EQ(first.rows[1].pin, "b[0]");
  EXPECT_EQ(first.rows[1].kind, "in");
  EXPECT_TRUE(first.rows[1].has_cap);
  EXPECT_EQ(first.rows[2].kind, "sky130_fd_sc_hd__fa_1");
  EXPECT_FALSE(first.rows[2].has_cap);
  EXPECT_EQ(first.rows.back().kind, "out");
  EXPECT_NEAR(first.arrival, first.rows.back().time, 1e-15);

  const auto sta = sta_path(first, long_path(), false);
  ASSERT_EQ(sta.stages.size(), 16u);
  double sum = 0;
  for (const auto& stage : sta.stages) sum += stage.delay;
  EXPECT_NEAR(sum, sta.delay, 1e-15);
  EXPECT_NEAR(sta.stages.back().load, 5e-15, 1e-18) << "p[9] drives only the 5 fF load";
  // the first report's edges are not the second edge's
  EXPECT_NE(test::error_of([&] { sta_path(first, long_path(), true); }).find("OpenSTA row 1 is input external delay ^"), std::string::npos);
}

TEST(StaReport, GarbledLineFails) {
  auto text = test::read_text((cases / "long_report.txt").string());
  const auto at = text.find("g17/COUT");
  ASSERT_NE(at, std::string::npos);
  const auto line = text.rfind('\n', at) + 1;
  text.replace(line, 10, "   0.0x28 ");
  const auto error = test::error_of([&] { parse_sta_report(text, "garbled"); });
  EXPECT_NE(error.find("not a row of a report_checks path"), std::string::npos) << error;
}

TEST(StaReport, NoPathFails) {
  const std::string text = "opgate path edge first\nNo paths found.\nopgate path edge second\nNo paths found.\nopgate path end\n";
  EXPECT_NE(test::error_of([&] { parse_sta_report(text, "none"); }).find("no path for the first edge"), std::string::npos);
  auto cut = test::read_text((cases / "long_report.txt").string());
  cut = cut.substr(0, cut.find("opgate path edge second"));
  EXPECT_NE(test::error_of([&] { parse_sta_report(cut, "cut"); }).find("ends before its end line"), std::string::npos);
  EXPECT_NE(test::error_of([&] { parse_sta_report("", "empty"); }).find("ends before its end line"), std::string::npos);
}

// Hand waveforms on 0 to 1 ns: the input rises through 0.9 V at 0.2 ns, the first stage falls
// through it at 0.35 ns and the second rises through it at 0.6 ns.
TEST(StageDelays, HandWaveformsRisingAndFalling) {
  const std::vector<double> time{0, 0.1e-9, 0.3e-9, 0.4e-9, 0.5e-9, 0.7e-9, 1e-9};
  const std::vector<double> input{0, 0, 1.8, 1.8, 1.8, 1.8, 1.8};
  const std::vector<double> first{1.8, 1.8, 1.8, 0, 0, 0, 0};
  const std::vector<double> second{0, 0, 0, 0, 0, 1.8, 1.8};
  const auto at = half_rail_crossings(time, {input, first, second}, {true, false, true}, 1.8, 0, 1e-9);
  ASSERT_EQ(at.size(), 3u);
  EXPECT_NEAR(at[0], 0.2e-9, 1e-15);
  EXPECT_NEAR(at[1], 0.35e-9, 1e-15);
  EXPECT_NEAR(at[2], 0.6e-9, 1e-15);
  // the second stage read as falling crosses 0 times forward and once back
  EXPECT_NE(test::error_of([&] { half_rail_crossings(time, {input, first, second}, {true, false, false}, 1.8, 0, 1e-9); })
                .find("stage 2 falling crosses half the rail 0 times forward and 1 back"),
            std::string::npos);
}

TEST(StageDelays, StageThatNeverCrossesFails) {
  const std::vector<double> time{0, 0.1e-9, 0.3e-9, 1e-9};
  const std::vector<double> input{0, 0, 1.8, 1.8};
  const std::vector<double> stuck{1.8, 1.8, 1.0, 1.0};  // droops, never reaches 0.9 V
  const auto error = test::error_of([&] { half_rail_crossings(time, {input, stuck}, {true, false}, 1.8, 0, 1e-9); });
  EXPECT_NE(error.find("stage 1 falling crosses half the rail 0 times forward"), std::string::npos) << error;
  // a glitch that crosses and comes back
  const std::vector<double> glitch{1.8, 1.8, 0.5, 1.8};
  EXPECT_NE(test::error_of([&] { half_rail_crossings(time, {input, glitch}, {true, false}, 1.8, 0, 1e-9); }).find("1 back"),
            std::string::npos);
  // a stage that crosses before its driver
  const std::vector<double> early{1.8, 0, 0, 0};
  EXPECT_NE(test::error_of([&] { half_rail_crossings(time, {input, early}, {true, false}, 1.8, 0, 1e-9); }).find("no later than the stage that drives it"),
            std::string::npos);
  // a stage that crosses at the very time of its driver would give a zero delay
  const std::vector<double> same{1.8, 1.8, 0, 0};
  EXPECT_NE(test::error_of([&] { half_rail_crossings(time, {input, same}, {true, false}, 1.8, 0, 1e-9); }).find("no later than"),
            std::string::npos);
}

TEST(WorstError, BothOrders) {
  const PathError small{"small", 1.05e-9, 1e-9}, large{"large", 0.8e-9, 1e-9};
  EXPECT_NEAR(small.error(), 0.05, 1e-12);
  EXPECT_NEAR(large.error(), 0.2, 1e-12);
  EXPECT_EQ(worst_error({small, large}), 1u);
  EXPECT_EQ(worst_error({large, small}), 0u);
  // ties go to the first
  EXPECT_EQ(worst_error({small, PathError{"same", 0.95e-9, 1e-9}}), 0u);
  EXPECT_TRUE(std::isinf(PathError{"zero", 1e-9, 0}.error()));
  EXPECT_NE(test::error_of([] { worst_error({}); }).find("no path delay"), std::string::npos);
}

// One stage of the mid path as OpenSTA times it, against the Liberty table of its arc (related
// pin, when and edge) at the stage's slew and load, and against report_dcalc's value of that arc
TEST(StaStage, AgainstLibertyTableAndReportDcalc) {
  const auto& mid = mid_path();
  const auto folder = fs::path(::testing::TempDir()) / "paths_dcalc";
  const auto reports = run_sta(OPGATE_SOURCE_DIR, tt_liberty, test::cluster_cases / "mult8.v", "mult8", mid, input_slew, output_load, folder);
  const auto arcs = timing::read_kit_timing(tt_liberty, "sky130_fd_sc_hd__fa_1");
  const std::size_t s = 1;  // the first SUM stage
  const auto& stage = mid.stages[s];
  ASSERT_EQ(stage.output, "SUM");

  std::string tcl = "read_liberty " + tt_liberty.string() + "\nread_verilog " + (test::cluster_cases / "mult8.v").string() +
                    "\nlink_design mult8\nset_cmd_units -time ns -capacitance pF\n";
  for (const auto& net : mid.still)
    tcl += "set_case_analysis " + std::string(net.level ? "1" : "0") + (net.port ? " [get_ports " : " [get_pins ") + net.driver + "]\n";
  tcl += "set_input_transition 0.1 [get_ports " + mid.pair.toggle.text() + "]\nset_load 0.005 [get_ports " + mid.pair.output.text() + "]\n";
  tcl += "report_dcalc -from [get_pins " + stage.name + "/" + stage.input + "] -to [get_pins " + stage.name + "/" + stage.output + "] -digits 5\n";
  const auto script = write_temp("dcalc.tcl", tcl);
  const auto log = fs::path(::testing::TempDir()) / "dcalc.log";
  ASSERT_EQ(run_program({find_program("sta").string(), "-no_init", "-no_splash", "-exit", script}, ::testing::TempDir(), log), 0);
  const auto dcalc = test::read_text(log.string());

  for (int e = 0; e < 2; ++e) {
    const bool second = e == 1;
    const auto sta = sta_path(reports.at(edge_names[e]), mid, second);
    const bool rises = stage.rises != second;
    const bool input_rises = (stage.positive == rises);
    const timing::KitArc* arc = nullptr;
    for (const auto& candidate : arcs)
      if (candidate.output == stage.output && candidate.related == stage.input && candidate.when == stage.when) arc = &candidate;
    ASSERT_NE(arc, nullptr) << stage.when;
    const double table = arc->tables.at(rises ? "cell_rise" : "cell_fall").at(sta.stages[s].slew, sta.stages[s].load);
    EXPECT_NEAR(sta.stages[s].delay / table, 1.0, 0.001) << edge_names[e] << " edge: OpenSTA " << sta.stages[s].delay << " s, table " << table << " s";

    // report_dcalc prints every arc of the pin pair; one with these edges gives the path's delay
    const std::string edges = stage.input + (input_rises ? " \\^" : " v") + " -> " + stage.output + (rises ? " \\^" : " v");
    std::regex block(edges + R"(\n(?:.*\n)*?Delay = ([0-9.]+))");
    bool found = false;
    for (auto it = std::sregex_iterator(dcalc.begin(), dcalc.end(), block); it != std::sregex_iterator(); ++it)
      found = found || std::abs(std::stod((*it)[1].str()) * 1e-9 - sta.stages[s].delay) < 0.6e-14;
    EXPECT_TRUE(found) << edges << " with delay " << sta.stages[s].delay << " not in report_dcalc:\n" << dcalc;
  }
}

// The short path is one fa_1 stage driving only the 5 fF load, so a single fa_1 in batch ngspice
// with the same ramp, side levels and load gives the same delay, each edge from its operating point.
TEST(SecondSimulation, ShortPathAgainstSingleCell) {
  const auto& path = short_path();
  ASSERT_EQ(path.stages.size(), 1u);
  const auto& stage = path.stages[0];
  const Context& context = test::tt_context();
  const double ramp = input_ramp(tt_liberty);
  // OpenSTA gives 268 ps for the slower edge, so the bench's window is the 2 ns floor
  const auto run = run_path(context, test::mult8(), path, ramp, output_load, path_window(0.268e-9));

  for (int e = 0; e < 2; ++e) {
    const bool rises = path.input_rises != (e == 1);
    std::string pins;
    for (const auto& pin : context.cell(stage.cell).pins) {
      if (pin.name == stage.input) pins += " in";
      else if (pin.direction == "input") pins += stage.side.at(pin.name) ? " rail" : " 0";
      else if (pin.direction == "power" || pin.direction == "nwell") pins += " rail";
      else if (pin.direction == "ground" || pin.direction == "pwell") pins += " 0";
      else pins += pin.name == stage.output ? " out" : " open";
    }
    const std::string from = rises ? "0" : "1.8", to = rises ? "1.8" : "0";
    const std::string deck = "* fa_1 alone\n" + model_lines(context) + "\n" + netlist_lines(context, {stage.cell}) + "\n" +
                             ".option reltol=1e-4 abstol=1e-15 gmin=1e-17 chgtol=1e-17\n.temp 25\nvrail rail 0 1.8\n"
                             "vin in 0 pwl(0 " + from + " 50p " + from + " " + format_number(50e-12 + ramp) + " " + to + ")\n"
                             "x1" + pins + " " + context.kit_cell(stage.cell) + "\ncload out 0 5f\n.tran 1p 1.5n\n"
                             ".meas tran delay trig v(in) val=0.9 " + (rises ? "rise" : "fall") + "=1 targ v(out) val=0.9 " +
                             (stage.rises != (e == 1) ? "rise" : "fall") + "=1\n.end\n";
    const double batch = test::printed(test::batch_text_output(deck, "short_path.sp"), "delay");
    EXPECT_NEAR(run.edges[e].delay / batch, 1.0, 0.005) << edge_names[e] << " edge: bench " << run.edges[e].delay << " s, single cell " << batch << " s";
  }
}

// a Verilog whose instance names differ from the JSON's, as a mapping written before the rename gave
TEST(StaRun, PinMissingFromVerilogFails) {
  const auto& mid = mid_path();
  auto verilog = test::read_text((test::cluster_cases / "mult8.v").string());
  const std::string name = " " + mid.stages[1].name + " (";
  const auto at = verilog.find(name);
  ASSERT_NE(at, std::string::npos);
  verilog.replace(at, name.size(), " renamed (");
  const auto file = write_temp("renamed.v", verilog);
  const auto error = test::error_of([&] {
    run_sta(OPGATE_SOURCE_DIR, tt_liberty, file, "mult8", mid, input_slew, output_load, fs::path(::testing::TempDir()) / "paths_renamed");
  });
  EXPECT_NE(error.find("mult8 has no pin " + mid.stages[1].name + "/"), std::string::npos) << error;
}

TEST(PathWindow, TwiceOpenStaAndTheFloor) {
  EXPECT_DOUBLE_EQ(path_window(0.268e-9), path_floor);
  EXPECT_DOUBLE_EQ(path_window(4.45e-9), 8.9e-9);
  EXPECT_NE(test::error_of([] { path_window(0); }).find("is not positive"), std::string::npos);
}

// 1% of 1.8 V is 18 mV
TEST(StageDelays, SettledWithinOnePercent) {
  const std::vector<double> time{0, 1e-9};
  EXPECT_EQ(test::error_of([&] { check_settled(time, {0.0179, 0.0179}, false, 1.8, 0.5e-9); }), "no error");
  EXPECT_NE(test::error_of([&] { check_settled(time, {0.0181, 0.0181}, false, 1.8, 0.5e-9); }).find("not settled low"), std::string::npos);
  EXPECT_EQ(test::error_of([&] { check_settled(time, {1.7821, 1.7821}, true, 1.8, 0.5e-9); }), "no error");
  EXPECT_NE(test::error_of([&] { check_settled(time, {1.7819, 1.7819}, true, 1.8, 0.5e-9); }).find("not settled high"), std::string::npos);
  // past the last point, the last value stands
  EXPECT_NE(test::error_of([&] { check_settled(time, {1.8, 0.5}, true, 1.8, 2e-9); }).find("at 2e-09 s"), std::string::npos);
}

// A pair at the bench's step limit and at half of it, with the bench's window from OpenSTA
void expect_step_halving_holds(const Sensitised& path) {
  const auto reports = run_sta(OPGATE_SOURCE_DIR, tt_liberty, test::cluster_cases / "mult8.v", "mult8", path, input_slew, output_load,
                               fs::path(::testing::TempDir()) / "paths_halved");
  const double window = transient_window({{"first", sta_path(reports.at("first"), path, false)}, {"second", sta_path(reports.at("second"), path, true)}});
  const double ramp = input_ramp(tt_liberty);
  const auto run = run_path(test::tt_context(), test::mult8(), path, ramp, output_load, window);
  const auto halved = run_path(test::tt_context(), test::mult8(), path, ramp, output_load, window, 2);
  EXPECT_NEAR(halved.step / run.step, 0.5, 1e-12);
  for (int e = 0; e < 2; ++e) {
    EXPECT_LT(std::abs(halved.edges[e].delay / run.edges[e].delay - 1), 0.005)
        << edge_names[e] << " edge: " << run.edges[e].delay << " s, halved step " << halved.edges[e].delay << " s";
    for (std::size_t s = 0; s < path.stages.size(); ++s)
      EXPECT_LT(std::abs(halved.edges[e].stages[s] - run.edges[e].stages[s]), 1e-12)
          << edge_names[e] << " edge, stage " << s + 1 << ": " << run.edges[e].stages[s] << " s, halved step " << halved.edges[e].stages[s] << " s";
  }
}

// CI holds the step limit on the short pair, whose transient at the bench's step the paths bench
// and SecondSimulation.ShortPathAgainstSingleCell share through the cache.
TEST(PathDeck, HalvedStepLimit) { expect_step_halving_holds(short_path()); }

// The mid pair, 8 stages, at both steps took 319 s of the unit tests in the CI run at eee3068, so
// make release-check runs it and CI does not.
TEST(ReleasePathDeck, HalvedStepLimitMidPair) { expect_step_halving_holds(mid_path()); }
