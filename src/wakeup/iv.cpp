#include <cmath>
#include <stdexcept>

#include "deck.h"
#include "parallel.h"
#include "simulate.h"
#include "wakeup/switches.h"

namespace opgate::switches {

namespace {

// 100 steps put 11 points from 0 to 0.1 vdd, the span of Rlin
constexpr int iv_steps = 100;

std::string alter_line(const Switch& sw) { return "alterparam wsw=" + format_number(sw.width); }

// The inner sweep is VSD from 0 to vdd, the outer one the gate at 0 (on) and at vdd (off).
// One analysis per width keeps the width's alterparam as the last alter before it, so a point
// that needed gmin stepping is named by its width.
std::string sweep_command(double vdd) {
  return "dc vsd 0 " + format_number(vdd) + " " + format_exact(vdd / iv_steps) + " vsleep 0 " + format_number(vdd) + " " + format_number(vdd);
}

const std::vector<double>& vector_of(const ngspice::Analysis& analysis, const std::vector<std::string>& names) {
  for (const auto& name : names) {
    auto found = analysis.vectors.find(name);
    if (found != analysis.vectors.end()) return found->second;
  }
  throw ngspice::SimulationError("analysis '" + analysis.command + "' has no vector " + names.front());
}

Characterised read_sweep(const ngspice::Analysis& analysis, const Switch& sw, double vdd) {
  const auto& sweep = vector_of(analysis, {"v-sweep"});
  const auto& gate = vector_of(analysis, {"v(sleep)", "sleep"});
  const auto& current = source_current(analysis, "vsd");
  const size_t count = 2 * (iv_steps + 1);
  if (sweep.size() != count || gate.size() != count || current.size() != count)
    throw ngspice::SimulationError(sw.label() + ": the sweep gave " + std::to_string(sweep.size()) + " points, not " + std::to_string(count));

  Characterised out;
  out.sw = sw;
  for (int half = 0; half < 2; ++half) {
    Curve& curve = half == 0 ? out.on : out.off;
    const double gate_volts = half == 0 ? 0 : vdd;
    for (int k = 0; k <= iv_steps; ++k) {
      const size_t point = static_cast<size_t>(half * (iv_steps + 1) + k);
      const double vsd = k == iv_steps ? vdd : vdd * k / iv_steps;
      if (std::abs(sweep[point] - vsd) > 1e-9 || std::abs(gate[point] - gate_volts) > 1e-9)
        throw ngspice::SimulationError(sw.label() + ": sweep point " + std::to_string(point) + " is off its VSD or gate voltage");
      if (!std::isfinite(current[point])) throw ngspice::SimulationError(sw.label() + ": a current of the sweep is not finite");
      // vsd's branch current runs from vdd through the source to vv, against the switch's own
      curve.vsd.push_back(vsd);
      curve.isd.push_back(-current[point]);
    }
  }
  out.rlin = rlin(out.on, vdd);
  out.ioff = out.off.isd.back();
  return out;
}

}  // namespace

std::string iv_deck(const Context& context, const std::vector<Switch>& switches) {
  if (switches.empty()) throw std::invalid_argument("a switch deck needs at least one width");
  const Switch& first = switches.front();
  std::string sweeps;
  for (const auto& sw : switches) {
    if (sw.device != first.device || sw.length != first.length)
      throw std::invalid_argument("one switch deck holds one device and length: " + sw.label() + " is not " + first.type());
    sweeps += alter_line(sw) + "\nreset\n" + sweep_command(context.corner.vdd) + "\n";
  }
  sweeps.pop_back();

  return render_file(context.deck("switch_iv.sp"), {{"device", first.device},
                                                    {"corner", context.corner.name},
                                                    {"options", context.options},
                                                    {"models", model_lines(context)},
                                                    {"temp", format_number(context.corner.temp)},
                                                    {"vdd", format_number(context.corner.vdd)},
                                                    {"width", format_number(first.width)},
                                                    {"length", format_number(first.length)},
                                                    {"sweeps", sweeps}});
}

std::vector<Characterised> characterise(const Context& context, const std::vector<Switch>& switches, int jobs) {
  // widths grouped by device and length, in their first order
  std::vector<std::vector<Switch>> decks;
  for (const auto& sw : switches) {
    auto group = decks.begin();
    while (group != decks.end() && (group->front().device != sw.device || group->front().length != sw.length)) ++group;
    if (group == decks.end())
      decks.push_back({sw});
    else
      group->push_back(sw);
  }

  std::vector<std::vector<Characterised>> results(decks.size());
  in_parallel(decks.size(), jobs, [&](size_t index) {
    const auto& group = decks[index];
    const auto simulated = simulate(iv_deck(context, group), context.cache, context.root,
                                    "switches " + group.front().type() + " at " + context.corner.name);
    const auto& outcome = simulated.outcome;
    if (outcome.analyses.size() != group.size())
      throw ngspice::SimulationError(group.front().type() + ": " + std::to_string(outcome.analyses.size()) + " analyses for " +
                                     std::to_string(group.size()) + " widths");
    for (size_t k = 0; k < group.size(); ++k) {
      results[index].push_back(read_sweep(outcome.analysis("dc", static_cast<int>(k)), group[k], context.corner.vdd));
      results[index].back().key = simulated.key;
    }
    for (const auto& stepped : outcome.gmin_stepped) {
      bool placed = false;
      for (auto& entry : results[index])
        if (stepped.rfind(alter_line(entry.sw) + ";", 0) == 0) {
          entry.gmin_stepped.push_back(stepped);
          placed = true;
        }
      if (!placed) throw ngspice::SimulationError(group.front().type() + ": gmin stepping at '" + stepped + "' names no width of the deck");
    }
  });

  std::vector<Characterised> out;
  for (const auto& sw : switches)
    for (const auto& group : results)
      for (const auto& entry : group)
        if (entry.sw.device == sw.device && entry.sw.length == sw.length && entry.sw.width == sw.width) out.push_back(entry);
  return out;
}

}  // namespace opgate::switches
