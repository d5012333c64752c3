#pragma once

#include <vector>

namespace opgate::timing {

// Shares of the swing from the library header (input_threshold_pct_*, output_threshold_pct_*,
// slew_lower_threshold_pct_*, slew_upper_threshold_pct_*)
struct Thresholds {
  double input = 0.5;
  double output = 0.5;
  double slew_low = 0.2;
  double slew_high = 0.8;
};

struct Edge {
  double delay = 0;       // s, input threshold to output threshold
  double transition = 0;  // s, slew_low to slew_high of the output
};

// Times at which values cross level in one direction, linear between points, within [from, to].
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values, double level, bool rising,
                              double from, double to);

// The output edge in [from, to] after an input crossed its threshold at input_at. The output
// must cross its delay threshold exactly once in that window, in the given direction.
Edge measure_edge(const std::vector<double>& time, const std::vector<double>& output, double vdd, bool rising, double input_at,
                  double from, double to, const Thresholds& thresholds);

// Value at a time, linear between points; throws outside the data.
double value_at(const std::vector<double>& time, const std::vector<double>& values, double at);

}  // namespace opgate::timing
