#include <gtest/gtest.h>

#include "support.h"

#include <cstdio>
#include <functional>
#include <string>

#include <nlohmann/json.hpp>

#include "ngspice/session.h"
#include "simulate.h"
#include "stepping_decks.h"

using namespace opgate;
using ngspice::SimulationError;

using opgate::test::error_of;

namespace {

std::string names(const ngspice::Analysis& analysis) {
  std::string out;
  for (const auto& [name, values] : analysis.vectors) out += name + " ";
  return out;
}

using test::divider;

}  // namespace

// Deck splitting

TEST(SessionSplit, ControlBlockGivesCommands) {
  auto split = ngspice::split_deck(
      "* title\n"
      "r1 a 0 1k\n"
      ".CONTROL\n"
      "  op\n"
      "\n"
      "* a comment\n"
      "\tdc v1 0 1 0.5\n"
      ".endc\n"
      ".end\n");
  ASSERT_EQ(split.circuit.size(), 3u);
  EXPECT_EQ(split.circuit[0], "* title");
  EXPECT_EQ(split.circuit[1], "r1 a 0 1k");
  EXPECT_EQ(split.circuit[2], ".end");
  ASSERT_EQ(split.commands.size(), 2u);
  EXPECT_EQ(split.commands[0], "op");
  EXPECT_EQ(split.commands[1], "dc v1 0 1 0.5");
}

TEST(SessionSplit, DeckWithoutControlBlock) {
  auto split = ngspice::split_deck("* title\nr1 a 0 1k\n.end\n");
  EXPECT_EQ(split.circuit.size(), 3u);
  EXPECT_TRUE(split.commands.empty());
}

TEST(SessionSplit, BrokenDecksThrow) {
  EXPECT_THROW(ngspice::split_deck("* title\nr1 a 0 1k\n.control\nop\n.endc\n"), SimulationError);
  EXPECT_THROW(ngspice::split_deck("* title\n.control\nop\n.control\nop\n.endc\n.endc\n.end\n"), SimulationError);
  EXPECT_THROW(ngspice::split_deck("* title\nr1 a 0 1k\n.control\nop\n.end\n"), SimulationError);
  EXPECT_THROW(ngspice::split_deck("* title\nr1 a 0 1k\n.endc\n.end\n"), SimulationError);
  EXPECT_THROW(ngspice::split_deck(""), SimulationError);
}

// A deck whose last line closes a subcircuit has no .end
TEST(SessionSplit, EndsIsNotEnd) {
  EXPECT_THROW(ngspice::split_deck("* title\n.subckt pair a b\nr1 a b 1k\n.ends\n"), SimulationError);
}

// Running decks

TEST(SessionRun, DividerOperatingPoint) {
  auto outcome = ngspice::run(divider);
  const auto& op = outcome.analysis("op");
  EXPECT_EQ(op.command, "op");

  const std::vector<double>* out = nullptr;
  for (const char* name : {"out", "v(out)", "V(out)"})
    if (op.vectors.count(name)) out = &op.vectors.at(name);
  ASSERT_NE(out, nullptr) << names(op);
  ASSERT_EQ(out->size(), 1u);
  EXPECT_NEAR(out->at(0), 2.0, 1e-9);

  // Branch current flows into the + terminal from the circuit, so a source that
  // drives 1 mA into the divider reads -1 mA.
  const auto& current = source_current(op, "v1");
  ASSERT_EQ(current.size(), 1u) << names(op);
  EXPECT_NEAR(current[0], -3.0 / 3000.0, 1e-12);
  EXPECT_GT(outcome.load_seconds, 0);
}

TEST(SessionRun, BogusCommandIsNamed) {
  const std::string deck = "* bogus\nv1 in 0 dc 1\nr1 in 0 1k\n.control\nop\nbogus_command_xyz\n.endc\n.end\n";
  std::string error = error_of([&] { ngspice::run(deck); });
  EXPECT_NE(error.find("bogus_command_xyz"), std::string::npos) << error;
  EXPECT_THROW(ngspice::run(deck), SimulationError);
}

TEST(SessionRun, MissingModelThrows) {
  const std::string deck = "* missing model\nv1 in 0 dc 1\nr1 in a 1k\nd1 a 0 no_such_diode\n.control\nop\n.endc\n.end\n";
  EXPECT_THROW(ngspice::run(deck), SimulationError);
}

TEST(SessionRun, DeckWithoutEndThrows) {
  EXPECT_THROW(ngspice::run("* no end\nv1 in 0 dc 1\nr1 in 0 1k\n.control\nop\n.endc\n"), SimulationError);
}

// Text that this process has printed but not yet flushed must come out once. The
// session forks, so the child holds a copy of the parent's stdio buffer.
namespace {

size_t printed_copies(const std::string& deck) {
  testing::internal::CaptureStdout();
  std::printf("pending figure = 1.5");
  try {
    ngspice::run(deck);
  } catch (const SimulationError&) {
  }
  std::fflush(stdout);
  const std::string captured = testing::internal::GetCapturedStdout();
  size_t count = 0;
  for (size_t at = captured.find("pending figure"); at != std::string::npos; at = captured.find("pending figure", at + 1)) ++count;
  return count;
}

}  // namespace

TEST(SessionRun, PendingOutputOnceAfterGoodDeck) { EXPECT_EQ(printed_copies(divider), 1u); }

TEST(SessionRun, PendingOutputOnceAfterFailedLoad) {
  EXPECT_EQ(printed_copies("* missing model\nv1 in 0 dc 1\nr1 in a 1k\nd1 a 0 no_such_diode\n.control\nop\n.endc\n.end\n"), 1u);
}

TEST(SessionRun, LibraryVersion) {
  const std::string& version = ngspice::library_version();
  EXPECT_NE(version.find("ngspice-45"), std::string::npos) << version;
  EXPECT_EQ(&version, &ngspice::library_version());
}

// Stepping

// A cold start reaches each op by completed gmin stepping: the run gives Newton's figures,
// within vntol, and names both points, the second by its alter.
TEST(SessionStepping, CompletedGminSteppingGivesFigureAndPoint) {
  const auto newton = ngspice::run(test::two_diodes(false));
  EXPECT_TRUE(newton.gmin_stepped.empty());

  const auto stepped = ngspice::run(test::two_diodes(true));
  EXPECT_EQ(stepped.gmin_stepped, (std::vector<std::string>{"op", "alter v1 dc=4; op"}));
  for (int point : {0, 1}) {
    const double expected = newton.analysis("op", point).vectors.at("a").at(0);
    EXPECT_NEAR(stepped.analysis("op", point).vectors.at("a").at(0), expected, 1e-6) << point;
  }
  EXPECT_NEAR(stepped.analysis("op").vectors.at("a").at(0), 1.376830, 1e-6);
  EXPECT_NEAR(stepped.analysis("op", 1).vectors.at("a").at(0), 1.360445, 1e-6);
}

// In a DC sweep each stepped point is named by its place in the sweep, and the sweep's values
// are Newton's.
TEST(SessionStepping, SweepNamesSteppedPoint) {
  const auto swept = ngspice::run(test::two_diodes_sweep);
  EXPECT_EQ(swept.gmin_stepped, (std::vector<std::string>{"dc v1 4 5 1; sweep point 1", "dc v1 4 5 1; sweep point 2"}));
  const auto& a = swept.analysis("dc").vectors.at("a");
  ASSERT_EQ(a.size(), 2u);
  EXPECT_NEAR(a[0], 1.360445, 1e-6);
  EXPECT_NEAR(a[1], 1.376830, 1e-6);
}

// Gmin stepping fails on the cusp, source stepping after it fails too, and the transient op
// ends "successfully". The run must throw and name the failed stepping.
TEST(SessionStepping, FailedGminSteppingGivesNoFigure) {
  const std::string error = error_of([] { ngspice::run(test::cusp); });
  EXPECT_NE(error.find("op: Warning: Dynamic gmin stepping failed"), std::string::npos) << error;
  EXPECT_NE(error.find("Starting source stepping"), std::string::npos) << error;
  EXPECT_NE(error.find("Transient op"), std::string::npos) << error;
  EXPECT_THROW(ngspice::run(test::cusp), SimulationError);
}

// Picking an analysis

TEST(SessionOutcome, AnalysisByPrefixAndOccurrence) {
  ngspice::Outcome outcome;
  for (const char* command : {"op", "dc v1 0 1 0.1", "op", "tran 1n 10n"}) {
    ngspice::Analysis analysis;
    analysis.command = command;
    analysis.plot = std::string(command).substr(0, 2);
    outcome.analyses.push_back(analysis);
  }
  EXPECT_EQ(&outcome.analysis("op"), &outcome.analyses[0]);
  EXPECT_EQ(&outcome.analysis("op", 1), &outcome.analyses[2]);
  EXPECT_EQ(&outcome.analysis("dc"), &outcome.analyses[1]);
  EXPECT_EQ(&outcome.analysis("tran"), &outcome.analyses[3]);
  EXPECT_THROW(outcome.analysis("op", 2), SimulationError);
  EXPECT_THROW(outcome.analysis("ac"), SimulationError);
  EXPECT_THROW(outcome.analysis("dc", 1), SimulationError);
  EXPECT_THROW(ngspice::Outcome().analysis("op"), SimulationError);
}

TEST(SessionOutcome, JsonRoundTrip) {
  ngspice::Outcome outcome;
  outcome.analyses.push_back({"op", "op1", {{"out", {2.0}}, {"i(v1)", {-1e-3}}}});
  outcome.load_seconds = 0.25;
  outcome.gmin_stepped = {"alter vrail dc=0.225; op"};
  nlohmann::json text = outcome;
  auto back = text.get<ngspice::Outcome>();
  ASSERT_EQ(back.analyses.size(), 1u);
  EXPECT_EQ(back.analyses[0].vectors.at("i(v1)").at(0), -1e-3);
  EXPECT_EQ(back.gmin_stepped, std::vector<std::string>{"alter vrail dc=0.225; op"});
  EXPECT_THROW(nlohmann::json::parse(R"({"analyses": []})").get<ngspice::Outcome>(), nlohmann::json::exception);
}
