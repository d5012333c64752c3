#include "wakeup/wakeup.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "context.h"

namespace opgate::cluster {

namespace {

void check(const Waveform& wave) {
  if (wave.time.size() != wave.values.size())
    throw std::invalid_argument(wave.name + ": " + std::to_string(wave.time.size()) + " times against " +
                                std::to_string(wave.values.size()) + " values");
  if (wave.time.size() < 2) throw std::invalid_argument(wave.name + ": " + std::to_string(wave.time.size()) + " samples, fewer than 2");
  for (size_t k = 0; k < wave.time.size(); ++k) {
    if (!std::isfinite(wave.time[k]) || !std::isfinite(wave.values[k]))
      throw std::invalid_argument(wave.name + ": sample " + std::to_string(k) + " is not finite (" + format_any(wave.time[k]) + " s, " +
                                  format_any(wave.values[k]) + " " + wave.unit + ")");
    if (k > 0 && !(wave.time[k] > wave.time[k - 1]))
      throw std::invalid_argument(wave.name + ": time does not ascend at sample " + std::to_string(k) + " (" + format_any(wave.time[k - 1]) +
                                  " s, then " + format_any(wave.time[k]) + " s)");
  }
}

// Linear between the samples around at, which must lie inside the waveform
double value_at(const Waveform& wave, double at) {
  const auto upper = std::upper_bound(wave.time.begin(), wave.time.end(), at);
  const size_t k = std::clamp<size_t>(static_cast<size_t>(upper - wave.time.begin()), 1, wave.time.size() - 1);
  if (wave.time[k - 1] == at) return wave.values[k - 1];
  if (wave.time[k] == at) return wave.values[k];
  return wave.values[k - 1] + (at - wave.time[k - 1]) * (wave.values[k] - wave.values[k - 1]) / (wave.time[k] - wave.time[k - 1]);
}

// sense is +1 for a rising crossing and -1 for a falling one
double crossing(const Waveform& wave, double level, double after, double sense) {
  check(wave);
  if (!std::isfinite(level)) throw std::invalid_argument(wave.name + ": the level " + format_any(level) + " is not finite");
  const std::string target = format_any(level) + " " + wave.unit;
  const std::string since = std::isfinite(after) ? " after " + format_any(after) + " s" : "";
  if (after > wave.time.back() || std::isnan(after))
    throw std::invalid_argument(wave.name + ": no samples after " + format_any(after) + " s, where it ends at " + format_any(wave.time.back()) + " s");

  // the start, at `after` or the first sample
  size_t next = static_cast<size_t>(std::lower_bound(wave.time.begin(), wave.time.end(), after) - wave.time.begin());
  const bool between = next > 0 && wave.time[next] > after;
  double last_time = between ? after : wave.time[next];
  double last_value = between ? value_at(wave, after) : wave.values[next];
  if (!between) ++next;
  if (sense * last_value >= sense * level)
    throw std::runtime_error(wave.name + " is already at " + format_any(last_value) + " " + wave.unit + " at " + format_any(last_time) +
                             " s, at or past the level " + target);

  for (size_t k = next; k < wave.time.size(); ++k) {
    const double value = wave.values[k];
    if (value == level) return wave.time[k];
    if (sense * value > sense * level) return last_time + (level - last_value) * (wave.time[k] - last_time) / (value - last_value);
    last_time = wave.time[k];
    last_value = value;
  }
  throw std::runtime_error(wave.name + " never " + (sense > 0 ? "rises" : "falls") + " to " + target + since + ", ending at " +
                           format_any(wave.values.back()) + " " + wave.unit + " at " + format_any(wave.time.back()) + " s");
}

}  // namespace

ClosedForm closed_form(double rwu, double cl, double r1, double vsleep, double vdd) {
  if (!(rwu > 0) || !std::isfinite(rwu)) throw std::invalid_argument("wakeup: Rwu " + format_any(rwu) + " ohm is not positive");
  if (!(cl > 0) || !std::isfinite(cl)) throw std::invalid_argument("wakeup: CL " + format_any(cl) + " F is not positive");
  if (!(vsleep >= 0)) throw std::invalid_argument("wakeup: Vsleep " + format_any(vsleep) + " V is below 0");
  if (!(r1 > vsleep && r1 < vdd) || !std::isfinite(vdd))
    throw std::invalid_argument("wakeup: r1 " + format_any(r1) + " V is not in (Vsleep, Vdd) = (" + format_any(vsleep) + ", " + format_any(vdd) + ") V");

  // the log is not positive once Vsleep reaches 0.99 r1, and Twu would be zero or negative
  const double level = 0.99 * r1;
  if (!(vsleep < level))
    throw std::invalid_argument("wakeup: Vsleep " + format_any(vsleep) + " V is at or above 0.99 r1 = " + format_any(level) +
                                " V, so the rail starts already awake");

  const double tau = rwu * cl;
  const double decades = std::log((r1 - vsleep) / (0.01 * r1));
  ClosedForm form;
  form.tau = tau;
  form.twu = tau * decades;
  form.ewu = vdd * cl * ((vdd - r1) * decades + level - vsleep);
  form.r1 = r1;
  form.vsleep = vsleep;
  return form;
}

double modelled_rail(const ClosedForm& form, double t) {
  if (!(t >= 0)) throw std::invalid_argument("wakeup: the modelled rail starts at the wake edge, not at " + format_any(t) + " s");
  return form.r1 + (form.vsleep - form.r1) * std::exp(-t / form.tau);
}

double rising_crossing(const Waveform& wave, double level, double after) { return crossing(wave, level, after, +1); }

double falling_crossing(const Waveform& wave, double level, double after) { return crossing(wave, level, after, -1); }

double energy(const Waveform& current, double vdd, double from, double to) {
  check(current);
  if (!std::isfinite(vdd)) throw std::invalid_argument(current.name + ": Vdd " + format_any(vdd) + " V is not finite");
  if (!(to > from))
    throw std::invalid_argument(current.name + ": the energy interval [" + format_any(from) + ", " + format_any(to) + "] s is empty or reversed");
  if (from < current.time.front() || to > current.time.back())
    throw std::invalid_argument(current.name + ": the energy interval [" + format_any(from) + ", " + format_any(to) + "] s is outside the samples [" +
                                format_any(current.time.front()) + ", " + format_any(current.time.back()) + "] s");

  // the ends, then every sample strictly between them
  double last_time = from, last_value = value_at(current, from);
  double charge = 0;
  for (size_t k = 0; k < current.time.size(); ++k) {
    if (current.time[k] <= from || current.time[k] >= to) continue;
    charge += 0.5 * (last_value + current.values[k]) * (current.time[k] - last_time);
    last_time = current.time[k];
    last_value = current.values[k];
  }
  charge += 0.5 * (last_value + value_at(current, to)) * (to - last_time);
  return vdd * charge;
}

Peak peak(const Waveform& wave, double from, double to) {
  check(wave);
  if (!(to >= from)) throw std::invalid_argument(wave.name + ": the peak interval [" + format_any(from) + ", " + format_any(to) + "] s is reversed");
  bool found = false;
  Peak best;
  for (size_t k = 0; k < wave.time.size(); ++k) {
    if (wave.time[k] < from || wave.time[k] > to) continue;
    if (!found || wave.values[k] > best.value) best = {wave.values[k], wave.time[k]};
    found = true;
  }
  if (!found) throw std::invalid_argument(wave.name + ": no sample in [" + format_any(from) + ", " + format_any(to) + "] s to take the peak of");
  return best;
}

double ErrorEntry::error() const { return std::abs(model - measured) / measured; }

double mean_error(const std::vector<ErrorEntry>& entries) {
  if (entries.empty()) throw std::invalid_argument("no entries to take the mean error of");
  double sum = 0;
  for (const auto& entry : entries) {
    if (!(entry.measured > 0) || !std::isfinite(entry.measured))
      throw std::invalid_argument(entry.label + ": the measured value " + format_any(entry.measured) + " is not positive");
    if (!std::isfinite(entry.model)) throw std::invalid_argument(entry.label + ": the model value " + format_any(entry.model) + " is not finite");
    sum += entry.error();
  }
  return sum / entries.size();
}

}  // namespace opgate::cluster
