#include "leakage/leakage.h"

#include <cmath>
#include <random>
#include <stdexcept>

#include "deck.h"
#include "logic.h"
#include "simulate.h"

namespace opgate {

std::vector<double> training_grid(double vdd) {
  std::vector<double> out;
  // The last point is Vdd itself: 1.95 * 36 / 36 rounds above 1.95 and leaves the fit's range.
  for (int k = 0; k <= training_steps; ++k) out.push_back(k == training_steps ? vdd : vdd * k / training_steps);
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
                            std::vector<StateProbes>& probes, std::string& saves) {
  std::string text;
  probes.clear();
  for (size_t s = 0; s < states.size(); ++s) {
    StateProbes state{states[s], cell.when(states[s]), {}};
    const Pin* held = nullptr;
    for (const auto* output : cell.outputs())
      if (disabled(*output, cell, states[s])) held = output;
    if (held)
      state.probes = {{std::to_string(s), "VGND"}, {std::to_string(s) + "h", "VPWR"}};
    else
      state.probes = {{std::to_string(s), ""}};

    text += "* " + state.when + "\n";
    for (const auto& probe : state.probes) {
      const std::string& id = probe.id;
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

      // The source that holds the output hangs on the rail ahead of the ammeters, so its current is not the cell's leakage.
      if (held) {
        const std::string node = "o" + id + "_" + held->name;
        text += probe.hold == "VGND" ? "vz" + id + " " + node + " 0 0\n" : "vz" + id + " rail " + node + " 0\n";
        saves += " i(vz" + id + ")";
      }
    }
    probes.push_back(state);
  }
  return text;
}

size_t larger_leakage(const std::vector<double>& rail_currents) {
  if (rail_currents.empty()) throw std::invalid_argument("no held instance to choose from");
  size_t kept = 0;
  for (size_t k = 1; k < rail_currents.size(); ++k)
    if (rail_currents[k] > rail_currents[kept]) kept = k;
  return kept;
}

std::string sweep_deck(const Context& context, const Cell& cell, const std::string& options) {
  const double vdd = context.corner.vdd;
  std::string saves;
  std::vector<StateProbes> probes;
  std::string instances = state_instances(context, cell, cell.states(), probes, saves);
  // Unseen points are single operating points, off the training sweep's path.
  std::string unseen;
  for (double volts : unseen_points(vdd)) unseen += "alter vrail dc=" + format_number(volts) + "\nop\n";
  unseen.pop_back();

  auto fields = deck_fields(context, cell.name, options);
  fields.insert({{"instances", instances},
                 {"saves", saves},
                 {"step", format_exact(vdd / training_steps)},
                 {"unseen_points", unseen}});
  return render_file(context.deck("leakage_sweep.sp"), fields);
}

Reading read_probe(const ngspice::Analysis& analysis, const Probe& probe, size_t point) {
  auto at = [&](const std::string& source) {
    const auto& values = source_current(analysis, source);
    if (point >= values.size()) throw ngspice::SimulationError("analysis '" + analysis.command + "' has no point " + std::to_string(point));
    return values[point];
  };
  Reading reading;
  reading.vpwr = at("vp" + probe.id);
  reading.vpb = at("vb" + probe.id);
  // Into the output pin: the VGND source's branch current runs out of it, the VPWR source's into it.
  if (probe.hold == "VGND") reading.z = -at("vz" + probe.id);
  if (probe.hold == "VPWR") reading.z = at("vz" + probe.id);
  return reading;
}

namespace {

void check_points(const std::vector<double>& got, const std::vector<double>& wanted, const std::string& what) {
  if (got.size() != wanted.size())
    throw ngspice::SimulationError(what + " gave " + std::to_string(got.size()) + " points, not " + std::to_string(wanted.size()));
  for (size_t k = 0; k < got.size(); ++k)
    if (std::abs(got[k] - wanted[k]) > 1e-9) throw ngspice::SimulationError(what + " point " + std::to_string(k) + " is off its voltage");
}

}  // namespace

Sweep run_sweep(const Context& context, const Cell& cell, const std::string& options, const Sweep* kept_holds) {
  const double vdd = context.corner.vdd;
  // Newton from a cold start fails at a few low rail voltages in fa_1 (stack nodes between
  // two off devices), and which points fail changes with any option. Those points are
  // reached by completed gmin stepping, which the outcome lists.
  auto simulated = simulate(sweep_deck(context, cell, options), context.cache, context.root,
                            cell.name + " leakage sweep, gmin=" + option_value(options, "gmin"));
  const auto& outcome = simulated.outcome;

  Sweep sweep;
  sweep.options = options;
  sweep.key = simulated.key;
  sweep.from_cache = simulated.from_cache;
  sweep.outcome = outcome.without_vectors();

  const auto& training = outcome.analysis("dc", 0);
  check_points(training.vectors.at("v-sweep"), training_grid(vdd), "training sweep");
  const auto grid = training_grid(vdd);
  const auto unseen = unseen_points(vdd);

  std::vector<StateProbes> probes;
  std::string saves;
  state_instances(context, cell, cell.states(), probes, saves);
  if (kept_holds && kept_holds->states.size() != probes.size()) throw std::invalid_argument("sweeps of " + cell.name + " differ in states");

  for (size_t s = 0; s < probes.size(); ++s) {
    const auto& state_probes = probes[s];
    StateSweep state;
    state.when = state_probes.when;

    std::vector<double> at_vdd;
    for (const auto& probe : state_probes.probes) at_vdd.push_back(read_probe(training, probe, grid.size() - 1).rail());
    size_t kept = larger_leakage(at_vdd);
    if (kept_holds) {
      kept = state_probes.probes.size();
      for (size_t k = 0; k < state_probes.probes.size(); ++k)
        if (state_probes.probes[k].hold == kept_holds->states[s].hold) kept = k;
      if (kept == state_probes.probes.size()) throw std::invalid_argument("no instance of " + state.when + " holds " + kept_holds->states[s].hold);
    }
    const Probe& probe = state_probes.probes[kept];
    state.hold = probe.hold;
    if (!probe.hold.empty())
      for (const auto& other : state_probes.probes) {
        const auto reading = read_probe(training, other, grid.size() - 1);
        state.holds.push_back({other.hold, reading.rail(), reading.z});
      }

    for (size_t k = 0; k < grid.size(); ++k) {
      const auto reading = read_probe(training, probe, k);
      state.training.volts.push_back(grid[k]);
      state.training.vpwr.push_back(reading.vpwr);
      state.training.vpb.push_back(reading.vpb);
      if (!probe.hold.empty()) state.training.z.push_back(reading.z);
    }
    for (size_t k = 0; k < unseen.size(); ++k) {
      const auto& point = outcome.analysis("op", static_cast<int>(k));
      if (source_current(point, "vp" + probe.id).size() != 1) throw ngspice::SimulationError("operating point without one value");
      const auto reading = read_probe(point, probe);
      state.unseen.volts.push_back(unseen[k]);
      state.unseen.vpwr.push_back(reading.vpwr);
      state.unseen.vpb.push_back(reading.vpb);
      if (!probe.hold.empty()) state.unseen.z.push_back(reading.z);
    }
    sweep.states.push_back(state);
  }
  return sweep;
}

}  // namespace opgate
