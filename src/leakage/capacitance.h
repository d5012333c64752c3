#pragma once

#include <map>
#include <string>
#include <vector>

#include "context.h"
#include "ngspice/session.h"

namespace opgate {

struct SideCharge {
  std::string side;  // side state, e.g. "B&!CIN"
  double rise = 0;   // F, charge over swing
  double fall = 0;
};

struct PinCapacitance {
  std::string pin;
  std::vector<SideCharge> sides;
  double rise = 0;  // largest over side states
  double fall = 0;
  double mean() const { return 0.5 * (rise + fall); }
};

struct CapacitanceRun {
  std::string key;
  bool from_cache = false;
  ngspice::Outcome outcome;  // without vectors
  std::vector<PinCapacitance> pins;
};

// Input ramp times of the pin-capacitance transient, seconds.
struct CapacitanceTiming {
  double rise_at = 1e-9, fall_at = 4e-9, ramp = 0.1e-9, window_split = 3.9e-9, stop = 8e-9, step = 2e-12;
};

CapacitanceRun measure_capacitance(const Context& context, const Cell& cell, const CapacitanceTiming& timing = {});

// Trapezoidal integral of y over x between from and to, interpolating at both ends.
double integrate(const std::vector<double>& x, const std::vector<double>& y, double from, double to);

}  // namespace opgate
