#include "capacitance.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "deck.h"
#include "leakage.h"
#include "simulate.h"

namespace opgate {

double integrate(const std::vector<double>& x, const std::vector<double>& y, double from, double to) {
  if (x.size() != y.size() || x.size() < 2) throw std::invalid_argument("integrate needs two or more matching points");
  for (size_t k = 1; k < x.size(); ++k)
    if (!(x[k] > x[k - 1])) throw std::invalid_argument("integration points are not in increasing order");
  if (!(from < to) || from < x.front() || to > x.back()) throw std::invalid_argument("integration window outside the data");
  auto at = [&](double where) {
    auto upper = std::upper_bound(x.begin(), x.end(), where);
    if (upper == x.end()) return y.back();
    size_t k = static_cast<size_t>(upper - x.begin());
    if (k == 0) return y.front();
    double share = (where - x[k - 1]) / (x[k] - x[k - 1]);
    return y[k - 1] + share * (y[k] - y[k - 1]);
  };
  double sum = 0, last_x = from, last_y = at(from);
  for (size_t k = 0; k < x.size(); ++k) {
    if (x[k] <= from) continue;
    if (x[k] >= to) break;
    sum += 0.5 * (y[k] + last_y) * (x[k] - last_x);
    last_x = x[k];
    last_y = y[k];
  }
  sum += 0.5 * (at(to) + last_y) * (to - last_x);
  return sum;
}

CapacitanceRun measure_capacitance(const Context& context, const Cell& cell, const CapacitanceTiming& timing) {
  const double vdd = context.corner.vdd;
  const auto inputs = cell.inputs();

  struct Probe {
    std::string pin, side, source;
  };
  std::vector<Probe> probes;
  std::string instances, saves;

  // One instance per pin and side state
  for (size_t driven = 0; driven < inputs.size(); ++driven) {
    for (const auto& state : cell.states()) {
      if (state.level[driven]) continue;
      const std::string id = std::to_string(probes.size());
      Probe probe{inputs[driven]->name, "", "vin" + id};
      for (size_t k = 0; k < inputs.size(); ++k)
        if (k != driven) probe.side += (probe.side.empty() ? "" : "&") + std::string(state.level[k] ? "" : "!") + inputs[k]->name;

      instances += "* " + probe.pin + " with " + (probe.side.empty() ? "no side inputs" : probe.side) + "\n";
      instances += probe.source + " in" + id + " 0 pwl(0 0 " + format_number(timing.rise_at) + " 0 " +
                   format_number(timing.rise_at + timing.ramp) + " " + format_number(vdd) + " " +
                   format_number(timing.fall_at) + " " + format_number(vdd) + " " +
                   format_number(timing.fall_at + timing.ramp) + " 0)\n";
      instances += "x" + id;
      size_t input = 0;
      for (const auto& pin : cell.pins) {
        if (pin.direction == "input") {
          instances += input == driven ? " in" + id : state.level[input] ? " rail" : " 0";
          ++input;
        } else if (pin.direction == "power" || pin.direction == "nwell") {
          instances += " rail";
        } else if (pin.direction == "ground" || pin.direction == "pwell") {
          instances += " 0";
        } else {
          instances += " o" + id + "_" + pin.name;
        }
      }
      instances += " " + context.kit_cell(cell.name) + "\n";
      saves += (saves.empty() ? "" : " ") + std::string("i(") + probe.source + ")";
      probes.push_back(probe);
    }
  }

  auto fields = deck_fields(context, cell.name, context.options);
  fields.insert({{"instances", instances}, {"saves", saves}, {"step", format_number(timing.step)}, {"stop", format_number(timing.stop)}});
  std::string deck = render_file(context.deck("pin_capacitance.sp"), fields);
  auto simulated = simulate(deck, context.cache, context.root, false, cell.name + " pin capacitance");
  const auto& transient = simulated.outcome.analysis("tran");
  const auto& time = transient.vectors.at("time");

  CapacitanceRun run;
  run.key = simulated.key;
  run.from_cache = simulated.from_cache;
  run.outcome = simulated.outcome.without_vectors();
  for (const auto* input : inputs) {
    PinCapacitance pin{input->name, {}, 0, 0};
    for (const auto& probe : probes) {
      if (probe.pin != input->name) continue;
      // The source's branch current flows out of the pin, so the charge into the pin is its negative.
      const auto& current = source_current(transient, probe.source);
      double rise = -integrate(time, current, timing.rise_at - 0.5e-9, timing.window_split) / vdd;
      double fall = integrate(time, current, timing.window_split, timing.stop) / vdd;
      if (!(rise > 0) || !(fall > 0))
        throw std::runtime_error("pin " + probe.pin + " of " + cell.name + " with " + probe.side + " took no charge");
      pin.sides.push_back({probe.side, rise, fall});
      pin.rise = std::max(pin.rise, rise);
      pin.fall = std::max(pin.fall, fall);
    }
    run.pins.push_back(pin);
  }
  return run;
}

}  // namespace opgate
