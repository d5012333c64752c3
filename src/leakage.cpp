#include "leakage.h"

#include <cmath>
#include <random>
#include <stdexcept>

#include "deck.h"
#include "simulate.h"

namespace opgate {

std::vector<double> training_grid(double vdd) {
  std::vector<double> out;
  for (int k = 0; k <= training_steps; ++k) out.push_back(vdd * k / training_steps);
  return out;
}

std::vector<double> midpoints(double vdd) {
  std::vector<double> out;
  for (int k = 0; k < training_steps; ++k) out.push_back(vdd * (k + 0.5) / training_steps);
  return out;
}

std::vector<double> seeded_points(double vdd, std::uint64_t seed, int count) {
  std::mt19937_64 generator(seed);
  std::vector<double> out;
  while (static_cast<int>(out.size()) < count) {
    // 53 random bits, so the points are the same with any standard library
    double unit = static_cast<double>(generator() >> 11) * 0x1.0p-53;
    double volts = unit * vdd;
    double nearest = std::round(volts / vdd * training_steps) * vdd / training_steps;
    if (volts > 0 && volts < vdd && std::abs(volts - nearest) > vdd * 1e-6) out.push_back(volts);
  }
  return out;
}

std::vector<double> unseen_points(double vdd) {
  auto out = midpoints(vdd);
  for (double volts : seeded_points(vdd)) out.push_back(volts);
  return out;
}

std::vector<double> Curve::total() const {
  std::vector<double> out;
  for (size_t k = 0; k < vpwr.size(); ++k) out.push_back(vpwr[k] + vpb[k]);
  return out;
}

std::string state_instances(const Context& context, const Cell& cell, const std::vector<State>& states,
                            std::string& saves) {
  std::string text;
  for (size_t s = 0; s < states.size(); ++s) {
    const std::string id = std::to_string(s);
    text += "* " + cell.when(states[s]) + "\n";
    text += "vp" + id + " rail p" + id + " 0\n";
    text += "vb" + id + " rail b" + id + " 0\n";
    text += "x" + id;
    size_t input = 0;
    for (const auto& pin : cell.pins) {
      if (pin.direction == "input")
        text += states[s].level[input++] ? " p" + id : " 0";
      else if (pin.direction == "power")
        text += " p" + id;
      else if (pin.direction == "nwell")
        text += " b" + id;
      else if (pin.direction == "ground" || pin.direction == "pwell")
        text += " 0";
      else
        text += " o" + id + "_" + pin.name;
    }
    text += " " + context.kit_cell(cell.name) + "\n";
    saves += (saves.empty() ? "" : " ") + ("i(vp" + id + ") i(vb" + id + ")");
  }
  return text;
}

std::string sweep_deck(const Context& context, const Cell& cell, const std::string& options) {
  const double vdd = context.corner.vdd;
  std::string saves;
  std::string instances = state_instances(context, cell, cell.states(), saves);
  // Unseen points are single operating points, off the training sweep's path.
  std::string unseen;
  for (double volts : unseen_points(vdd)) unseen += "alter vrail dc=" + format_number(volts) + "\nop\n";
  unseen.pop_back();

  auto fields = deck_fields(context, cell.name, options);
  fields.insert({{"instances", instances},
                 {"saves", saves},
                 {"step", format_number(vdd / training_steps)},
                 {"unseen_points", unseen}});
  return render_file(context.deck("leakage_sweep.sp"), fields);
}

const std::vector<double>& source_current(const ngspice::Analysis& analysis, const std::string& source) {
  for (const auto& name : {"i(" + source + ")", source + "#branch"}) {
    auto found = analysis.vectors.find(name);
    if (found != analysis.vectors.end()) return found->second;
  }
  throw ngspice::SimulationError("analysis '" + analysis.command + "' has no current of " + source);
}

namespace {

void check_points(const std::vector<double>& got, const std::vector<double>& wanted, const std::string& what) {
  if (got.size() != wanted.size())
    throw ngspice::SimulationError(what + " gave " + std::to_string(got.size()) + " points, not " + std::to_string(wanted.size()));
  for (size_t k = 0; k < got.size(); ++k)
    if (std::abs(got[k] - wanted[k]) > 1e-9) throw ngspice::SimulationError(what + " point " + std::to_string(k) + " is off its voltage");
}

}  // namespace

Sweep run_sweep(const Context& context, const Cell& cell, const std::string& options) {
  const double vdd = context.corner.vdd;
  // Newton from a cold start fails at a few low rail voltages in fa_1 (stack nodes between
  // two off devices), and which points fail changes with any option, so leakage decks
  // accept dynamic gmin stepping that completes and record how often it ran.
  auto simulated = simulate(sweep_deck(context, cell, options), context.cache, context.root, true,
                            cell.name + " leakage sweep, gmin=" + option_value(options, "gmin"));
  const auto& outcome = simulated.outcome;

  Sweep sweep;
  sweep.options = options;
  sweep.key = simulated.key;
  sweep.from_cache = simulated.from_cache;
  sweep.outcome = outcome.without_vectors();

  const auto& training = outcome.analysis("dc", 0);
  check_points(training.vectors.at("v-sweep"), training_grid(vdd), "training sweep");
  const auto unseen = unseen_points(vdd);

  auto states = cell.states();
  for (size_t s = 0; s < states.size(); ++s) {
    const std::string id = std::to_string(s);
    StateSweep state;
    state.when = cell.when(states[s]);
    state.training.volts = training_grid(vdd);
    state.training.vpwr = source_current(training, "vp" + id);
    state.training.vpb = source_current(training, "vb" + id);
    for (size_t k = 0; k < unseen.size(); ++k) {
      const auto& point = outcome.analysis("op", static_cast<int>(k));
      const auto& vpwr = source_current(point, "vp" + id);
      const auto& vpb = source_current(point, "vb" + id);
      if (vpwr.size() != 1 || vpb.size() != 1) throw ngspice::SimulationError("operating point without one value");
      state.unseen.volts.push_back(unseen[k]);
      state.unseen.vpwr.push_back(vpwr[0]);
      state.unseen.vpb.push_back(vpb[0]);
    }
    sweep.states.push_back(state);
  }
  return sweep;
}

}  // namespace opgate
