#include <gtest/gtest.h>

#include <string>

#include "ngspice/scan.h"

using opgate::ngspice::completed_gmin_stepping;
using opgate::ngspice::failure_reason;

TEST(ScanFailure, OrdinaryLinesPass) {
  EXPECT_EQ(failure_reason("stdout Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"), "");
  EXPECT_EQ(failure_reason("stdout Doing analysis at TEMP = 25"), "");
  EXPECT_EQ(failure_reason("stdout"), "");
  EXPECT_EQ(failure_reason("stderr"), "");
  EXPECT_EQ(failure_reason("stdout \tNo. of Data Rows : 37"), "");
}

TEST(ScanFailure, FailureLinesFail) {
  for (const char* line : {"stderr Error: unknown subckt: x1 a b nosub", "stdout Warning: singular matrix:  check node out",
                           "stdout doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-20",
                           "stdout op: no convergence in transient", "stdout simulation(s) aborted",
                           "stderr bogus: no such command available in ngspice", "stdout ERROR: upper case too"})
    EXPECT_NE(failure_reason(line), "") << line;
}

TEST(ScanFailure, ReasonIsTheLineBody) {
  EXPECT_EQ(failure_reason("stderr Error: unknown subckt"), "Error: unknown subckt");
}

TEST(ScanGmin, CompletedGminSteppingPasses) {
  const std::string start = "stdout Note: Starting dynamic gmin stepping";
  const std::string done = "stdout Note: Dynamic gmin stepping completed";
  EXPECT_EQ(failure_reason(start), "");
  EXPECT_EQ(failure_reason(done), "");
  EXPECT_EQ(failure_reason("stderr Note: Dynamic gmin stepping completed"), "");
  EXPECT_TRUE(completed_gmin_stepping(start));
  EXPECT_TRUE(completed_gmin_stepping(done));
}

// What batch ngspice 45 prints after dynamic gmin stepping fails, in order
TEST(ScanGmin, FailedSteppingFails) {
  for (const char* line : {"stdout Warning: Dynamic gmin stepping failed", "stdout Note: Starting true gmin stepping",
                           "stdout Warning: True gmin stepping failed",
                           "stdout Note: Starting source stepping", "stdout Warning: source stepping failed",
                           "stdout Note: Transient op started", "stdout Note: Transient op finished successfully"}) {
    EXPECT_NE(failure_reason(line), "") << line;
    EXPECT_FALSE(completed_gmin_stepping(line)) << line;
  }
}

TEST(ScanGmin, OnlyTheExactLinesCount) {
  EXPECT_FALSE(completed_gmin_stepping("Note: Starting dynamic gmin stepping"));
  EXPECT_FALSE(completed_gmin_stepping("stdout Note: Starting dynamic gmin stepping now"));
  EXPECT_TRUE(completed_gmin_stepping("stdout Note: Starting dynamic gmin stepping  \n"));
}

TEST(ScanGarbled, LineWithoutPrefixFails) {
  EXPECT_NE(failure_reason("Doing analysis at TEMP = 25"), "");
  EXPECT_NE(failure_reason("stdoutDoing analysis at TEMP = 25"), "");
  EXPECT_NE(failure_reason("Note: Starting dynamic gmin stepping"), "");
  EXPECT_NE(failure_reason(""), "");
}

TEST(ScanGarbled, ControlCharacterFails) {
  EXPECT_NE(failure_reason(std::string("stdout Doing analysis\x01 at TEMP = 25")), "");
  EXPECT_NE(failure_reason(std::string("stdout Doing analysis\x1f at TEMP = 25")), "");
  EXPECT_NE(failure_reason(std::string("stdout Doing analysis\r")), "");
  EXPECT_NE(failure_reason(std::string("stdout Doing\0analysis", 21)), "");
  EXPECT_EQ(failure_reason(std::string("stdout Doing analysis\t at TEMP = 25")), "");
}

// DEL (0x7f) is a control character as much as 0x1f is
TEST(ScanGarbled, DeleteCharacterFails) {
  EXPECT_NE(failure_reason(std::string("stdout Doing analysis\x7f at TEMP = 25")), "");
}
