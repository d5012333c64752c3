#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "cluster/census.h"
#include "cluster/netlist.h"
#include "wakeup/r1.h"
#include "context.h"
#include "ngspice/session.h"
#include "wakeup/switches.h"

namespace opgate::cluster {

// The two tolerances of the r1 operating point, the second ten times tighter
struct R1Tolerance {
  std::string looser;   // option string
  std::string tighter;
};
R1Tolerance r1_tolerance(const std::string& options);

// The clamp that holds the virtual rail up while gmin stepping runs
inline constexpr double clamp_siemens = 1e3;
inline constexpr double clamp_below_vdd = 0.01;  // V; the knee sits this far below Vdd

// The switch's operating point at both tolerances
struct SwitchedPoint {
  switches::Switch sw;
  double looser_r1 = 0;   // V
  double tighter_r1 = 0;  // V
  ToleranceMove move;     // of the drop Vdd - r1
};

struct SwitchedRun {
  std::string device;
  std::string vector;  // a=0xA5,b=0x3C
  std::string key;
  bool from_cache = false;
  ngspice::Outcome outcome;  // without vectors
  std::vector<SwitchedPoint> points;  // in the order of the switches given
};

// The whole cluster behind one device type, SLEEP low, one width after another by alterparam
// and reset, an operating point at each tolerance for each width. The switches must share one
// device and length.
std::string switched_deck(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                          const std::map<std::string, std::uint64_t>& vector, const std::vector<switches::Switch>& switches);

// Runs the deck through the cache. Throws for a failed run, a rail at or below the clamp's knee,
// or a drop that is not positive. A drop that moves by 1% or more between the tolerances is
// returned as it is, for the caller to name.
SwitchedRun run_switched(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                         const std::map<std::string, std::uint64_t>& vector, const std::vector<switches::Switch>& switches);

// A message of several ngspice lines on one line, the lines joined by "; "
std::string one_line(std::string text);

// The switches grouped by device type and length, each group in the order of its first switch
std::vector<std::vector<switches::Switch>> by_device(const std::vector<switches::Switch>& switches);

// One input vector of a mapped netlist with its logic evaluation and census
struct VectorCase {
  std::map<std::string, std::uint64_t> vector;
  Evaluation evaluation;
  std::vector<CensusRow> census;
};
std::vector<VectorCase> vector_cases(const Context& context, const Netlist& netlist, const std::vector<std::string>& vectors);

// The operating points of every device group behind every vector, run k being group k / cases
// and vector k % cases. A deck that fails leaves its message, on one line, in failures[k] and
// the others still run.
struct OperatingPoints {
  std::vector<std::vector<switches::Switch>> groups;
  std::vector<SwitchedRun> runs;
  std::vector<std::string> failures;
};
OperatingPoints operating_points(const Context& context, const Netlist& netlist, const std::vector<VectorCase>& cases,
                                 const std::vector<switches::Switch>& switches, int jobs);

}  // namespace opgate::cluster
