#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "cluster/netlist.h"
#include "wakeup/wakeup.h"
#include "context.h"
#include "ngspice/session.h"
#include "wakeup/switches.h"

namespace opgate::cluster {

// The wakeup transient's stimulus and limits
inline constexpr double sleep_edge_start = 1e-9;   // s, SLEEP starts to fall
inline constexpr double sleep_edge = 20e-12;       // s, 0 to 100% of its fall
inline constexpr double steps_per_tau = 50;        // step limit tau/50 of the modelled Rwu CL
inline constexpr double stop_twu_multiple = 10;    // stop at 10 times the modelled Twu after the edge
inline constexpr double settled_fraction = 0.995;  // or once the rail is within 0.5% of the direct r1
inline constexpr double wake_fraction = 0.99;      // Twu ends at 0.99 r1

// What the transient gives for one switch and vector
struct WakeupRun {
  switches::Switch sw;
  std::string vector;
  std::string key;
  bool from_cache = false;
  ngspice::Outcome outcome;  // without vectors
  double step = 0;           // s, the step limit
  double t50 = 0;            // s, SLEEP's 50% point
  double t99 = 0;            // s, the rail at 0.99 of the direct r1
  double twu = 0;            // s
  double ewu = 0;            // J, from the true supply between t50 and t99
  Peak inrush;               // A drawn from the true supply, after the edge starts
  double end_time = 0;       // s
  double end_rail = 0;       // V
  Waveform rail;             // at most about 400 samples, for the report's plot
};

// The whole cluster behind one switch, every node at 0 V, SLEEP falling at 1 ns. The step limit
// is the modelled tau divided by steps_per_tau and then by step_divisor.
std::string wakeup_deck(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                        const std::map<std::string, std::uint64_t>& vector, const switches::Switch& sw, double direct_r1,
                        const ClosedForm& form, double step_divisor = 1);

// Runs the deck through the cache and measures it. Throws naming the switch and vector for a run
// that fails or ends without the rail reaching 0.99 of the direct r1.
WakeupRun run_wakeup(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                     const std::map<std::string, std::uint64_t>& vector, const switches::Switch& sw, double direct_r1,
                     const ClosedForm& form, double step_divisor = 1);

}  // namespace opgate::cluster
