#pragma once

#include <string>
#include <vector>

#include "cluster/netlist.h"
#include "context.h"
#include "ngspice/session.h"
#include "paths/sensitise.h"
#include "timing/waveform.h"

namespace opgate::paths {

// The input's ramp starts here, after the operating point at t = 0
inline constexpr double ramp_start = 0.05e-9;  // s
// the step limit of the path transients
inline constexpr double path_step = 10e-12;  // s
// After the ramp each edge runs for twice OpenSTA's slower edge, and at least path_floor. A
// transient more than twice as slow as OpenSTA then fails as not settled instead of giving a delay.
inline constexpr double window_multiple = 2;
inline constexpr double path_floor = 2e-9;  // s

// The time each transient runs after the ramp ends, from OpenSTA's slower edge
double path_window(double sta_delay);
// a path net must sit within this share of the swing of its level at the ramp's start and at the end
inline constexpr double settled_share = 0.01;

// The whole cluster at a fixed rail, every primary input from an ideal source at the first
// vector, the toggling input ramping to the second vector in the first transient and back in
// the second, the named output loaded. ramp is 0 to 100%. step_divisor tightens the step limit.
std::string path_deck(const Context& context, const cluster::Netlist& netlist, const Sensitised& path, double ramp, double load,
                      double step_divisor = 1);

// The stop time of both transients
double path_stop(const Sensitised& path, double ramp);

// Throws when the wave at time at (or its last point, if earlier) is more than settled_share of
// the rail from vdd (high) or 0 V
void check_settled(const std::vector<double>& time, const std::vector<double>& wave, bool high, double vdd, double at);

// Times at which the input and each stage's output cross half the rail on one edge. waves holds
// the input first, then each stage's output in path order; rises the direction of each on this
// edge. Each must cross exactly once in its direction and never back within [from, to], and each
// stage after the one it follows, so that every delay is positive. Throws naming the stage (0 for
// the input) otherwise.
std::vector<double> half_rail_crossings(const std::vector<double>& time, const std::vector<std::vector<double>>& waves,
                                        const std::vector<bool>& rises, double vdd, double from, double to);

// The largest offset of any side input of the path from its still level during an edge
struct SideExcursion {
  double volts = 0;
  std::string net;  // g12/CIN, the stage pin it reaches; empty without side nets
};

struct EdgeRun {
  std::vector<double> crossings;  // s, the input then each stage's output
  std::vector<double> stages;     // s, stage delays
  double delay = 0;               // s, input to output
  SideExcursion side;
};

struct PathRun {
  std::string key;
  bool from_cache = false;
  ngspice::Outcome outcome;  // without vectors
  double ramp = 0;           // s, 0 to 100%
  double stop = 0;           // s
  double step = 0;           // s
  std::vector<EdgeRun> edges;  // first, second
};

// Runs the deck through the cache and measures both edges. Throws ngspice::SimulationError
// naming the pair for a failed run, a transient cut short, or a path net that does not settle
// or does not cross as the evaluation says.
PathRun run_path(const Context& context, const cluster::Netlist& netlist, const Sensitised& path, double ramp, double load,
                 double window, double step_divisor = 1);

}  // namespace opgate::paths
