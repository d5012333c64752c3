#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "context.h"
#include "leakage/fit.h"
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

// Rail currents of one state, both drawn from the virtual rail. z is the current into a
// held three-state output from its source, empty where no output is held.
struct Curve {
  std::vector<double> volts, vpwr, vpb, z;
  std::vector<double> total() const;
};

// One instance of a state. A state whose three-state output is off has two, with that
// output held by an ideal source at VGND and at VPWR.
struct Probe {
  std::string id;    // suffix of the instance's sources: vp<id>, vb<id>, vz<id>
  std::string hold;  // "", "VGND" or "VPWR"
};

struct StateProbes {
  State state;
  std::string when;
  std::vector<Probe> probes;
};

// A held state's other instance, at Vdd
struct HoldReading {
  std::string hold;
  double rail = 0;  // A, VPWR plus VPB
  double z = 0;     // A, into the output from its source
};

struct StateSweep {
  std::string when;
  std::string hold;  // the hold kept, the one with the larger leakage at Vdd; "" for a driven output
  std::vector<HoldReading> holds;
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
// probes receives the instances of each state and saves the .save list of their sources.
std::string state_instances(const Context& context, const Cell& cell, const std::vector<State>& states,
                            std::vector<StateProbes>& probes, std::string& saves);

// Index of the larger of the held instances' rail currents; the first on a tie.
size_t larger_leakage(const std::vector<double>& rail_currents);

std::string sweep_deck(const Context& context, const Cell& cell, const std::string& options);

// kept_holds: a sweep whose kept holds this one takes, so the gmin comparison sees the same instance
Sweep run_sweep(const Context& context, const Cell& cell, const std::string& options, const Sweep* kept_holds = nullptr);

// VPWR, VPB and held-output currents of one instance at one point of an analysis
struct Reading {
  double vpwr = 0, vpb = 0, z = 0;
  double rail() const { return vpwr + vpb; }
};
Reading read_probe(const ngspice::Analysis& analysis, const Probe& probe, size_t point = 0);

}  // namespace opgate
