#include "timing/waveform.h"

#include <algorithm>
#include <functional>
#include <stdexcept>
#include <string>

namespace opgate::timing {

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values, double level, bool rising,
                              double from, double to) {
  if (time.size() != values.size() || time.size() < 2) throw std::invalid_argument("a waveform needs two or more matching points");
  std::vector<double> found;
  for (size_t k = 1; k < time.size(); ++k) {
    if (!(time[k] > time[k - 1])) throw std::invalid_argument("waveform times are not increasing");
    if (time[k] < from || time[k - 1] > to) continue;
    const double before = values[k - 1], after = values[k];
    const bool crosses = rising ? (before < level && after >= level) : (before > level && after <= level);
    if (!crosses) continue;
    const double at = time[k - 1] + (level - before) * (time[k] - time[k - 1]) / (after - before);
    if (at >= from && at <= to) found.push_back(at);
  }
  return found;
}

double value_at(const std::vector<double>& time, const std::vector<double>& values, double at) {
  if (time.size() != values.size() || time.empty() || at < time.front() || at > time.back())
    throw std::invalid_argument("time outside the waveform");
  if (std::adjacent_find(time.begin(), time.end(), std::greater_equal<double>()) != time.end())
    throw std::invalid_argument("waveform times are not increasing");
  auto upper = std::upper_bound(time.begin(), time.end(), at);
  if (upper == time.end()) return values.back();
  const size_t k = static_cast<size_t>(upper - time.begin());
  if (k == 0) return values.front();
  return values[k - 1] + (at - time[k - 1]) * (values[k] - values[k - 1]) / (time[k] - time[k - 1]);
}

Edge measure_edge(const std::vector<double>& time, const std::vector<double>& output, double vdd, bool rising, double input_at,
                  double from, double to, const Thresholds& thresholds) {
  const double middle = thresholds.output * vdd;
  const auto forward = crossings(time, output, middle, rising, from, to);
  const auto back = crossings(time, output, middle, !rising, from, to);
  if (forward.size() != 1 || !back.empty())
    throw std::runtime_error(std::string("output ") + (rising ? "rise" : "fall") + " crosses its delay threshold " +
                             std::to_string(forward.size()) + " times forward and " + std::to_string(back.size()) + " back");
  const double at = forward.front();

  // last crossing of the first slew level before the delay threshold, first of the second after it
  const double first = (rising ? thresholds.slew_low : thresholds.slew_high) * vdd;
  const double second = (rising ? thresholds.slew_high : thresholds.slew_low) * vdd;
  const auto starts = crossings(time, output, first, rising, from, at);
  const auto ends = crossings(time, output, second, rising, at, to);
  if (starts.empty() || ends.empty())
    throw std::runtime_error(std::string("output ") + (rising ? "rise" : "fall") + " does not reach both slew thresholds");
  return {at - input_at, ends.front() - starts.back()};
}

}  // namespace opgate::timing
