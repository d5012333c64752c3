#include "leakage/capacitance.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "deck.h"
#include "leakage/leakage.h"
#include "logic.h"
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

  const std::string ramp = " pwl(0 0 " + format_number(timing.rise_at) + " 0 " + format_number(timing.rise_at + timing.ramp) + " " +
                           format_number(vdd) + " " + format_number(timing.fall_at) + " " + format_number(vdd) + " " +
                           format_number(timing.fall_at + timing.ramp) + " 0)\n";
  const Pin* three_state = nullptr;
  for (const auto* output : cell.outputs())
    if (!output->three_state.empty()) three_state = output;

  // One instance per pin and side state. driven is the pin on the ramp; its level in state is ignored.
  auto add = [&](const std::string& driven, const State& state, const std::string& side) {
    const std::string id = std::to_string(probes.size());
    Probe probe{driven, side, "vin" + id};
    const auto values = levels(cell, state);
    instances += "* " + driven + " with " + (side.empty() ? "no side inputs" : side) + "\n";
    instances += probe.source + " in" + id + " 0" + ramp;
    instances += "x" + id;
    for (const auto& pin : cell.pins) {
      if (pin.name == driven)
        instances += " in" + id;
      else if (pin.direction == "input")
        instances += values.at(pin.name) ? " rail" : " 0";
      else if (pin.direction == "power" || pin.direction == "nwell")
        instances += " rail";
      else if (pin.direction == "ground" || pin.direction == "pwell")
        instances += " 0";
      else
        instances += " o" + id + "_" + pin.name;
    }
    instances += " " + context.kit_cell(cell.name) + "\n";

    // The enable pin of a three-state output is ramped with the output held at the level it
    // drives, so the output stage does not swing and its charge stays out of the pin's.
    if (three_state && driven != three_state->name) {
      const auto names = function_variables(three_state->three_state);
      if (std::find(names.begin(), names.end(), driven) != names.end()) {
        const bool level = evaluate(three_state->function, values);
        const std::string node = "o" + id + "_" + three_state->name;
        instances += level ? "vh" + id + " rail " + node + " 0\n" : "vh" + id + " " + node + " 0 0\n";
      }
    }
    saves += (saves.empty() ? "" : " ") + std::string("i(") + probe.source + ")";
    probes.push_back(probe);
  };

  for (size_t driven = 0; driven < inputs.size(); ++driven) {
    for (const auto& state : cell.states()) {
      if (state.level[driven]) continue;
      std::string side;
      for (size_t k = 0; k < inputs.size(); ++k)
        if (k != driven) side += (side.empty() ? "" : "&") + std::string(state.level[k] ? "" : "!") + inputs[k]->name;
      add(inputs[driven]->name, state, side);
    }
  }

  // A three-state output is ramped from outside in every state that turns its driver off.
  if (three_state)
    for (const auto& state : cell.states())
      if (disabled(*three_state, cell, state)) add(three_state->name, state, cell.when(state));

  auto fields = deck_fields(context, cell.name, context.options);
  fields.insert({{"instances", instances}, {"saves", saves}, {"step", format_number(timing.step)}, {"stop", format_number(timing.stop)}});
  std::string deck = render_file(context.deck("pin_capacitance.sp"), fields);
  auto simulated = simulate(deck, context.cache, context.root, cell.name + " pin capacitance");
  const auto& transient = simulated.outcome.analysis("tran");
  const auto& time = transient.vectors.at("time");

  CapacitanceRun run;
  run.key = simulated.key;
  run.from_cache = simulated.from_cache;
  run.outcome = simulated.outcome.without_vectors();
  std::vector<std::string> measured;
  for (const auto* input : inputs) measured.push_back(input->name);
  if (three_state) measured.push_back(three_state->name);
  for (const auto& name : measured) {
    PinCapacitance pin{name, {}, 0, 0};
    for (const auto& probe : probes) {
      if (probe.pin != name) continue;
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
