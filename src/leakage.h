#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "context.h"
#include "fit.h"
#include "ngspice/session.h"

namespace opgate {

inline constexpr int training_steps = 36;             // 37 points from 0 to vdd
inline constexpr int seeded_point_count = 8;
inline constexpr std::uint64_t unseen_seed = 130180;  // fixed

std::vector<double> training_grid(double vdd);
std::vector<double> midpoints(double vdd);
// Uniform in (0, vdd) from a fixed seed, none within vdd/1e6 of a training point.
std::vector<double> seeded_points(double vdd, std::uint64_t seed = unseen_seed, int count = seeded_point_count);
std::vector<double> unseen_points(double vdd);  // midpoints, then seeded points

// Rail currents of one state, both drawn from the virtual rail.
struct Curve {
  std::vector<double> volts, vpwr, vpb;
  std::vector<double> total() const;
};

struct StateSweep {
  std::string when;
  Curve training;
  Curve unseen;  // midpoints, then seeded points
};

struct Sweep {
  std::string options;
  std::string key;
  bool from_cache = false;
  ngspice::Outcome outcome;  // without vectors
  std::vector<StateSweep> states;
};

// Instances of every state on one rail, each with its own VPWR and VPB ammeters.
// Inputs at 1 are tied to the instance's own VPWR node and inputs at 0 to ground.
// saves receives the .save list of their ammeters.
std::string state_instances(const Context& context, const Cell& cell, const std::vector<State>& states, std::string& saves);

std::string sweep_deck(const Context& context, const Cell& cell, const std::string& options);
Sweep run_sweep(const Context& context, const Cell& cell, const std::string& options);

// Current vector of a voltage source, under either name ngspice may give it.
const std::vector<double>& source_current(const ngspice::Analysis& analysis, const std::string& source);

}  // namespace opgate
