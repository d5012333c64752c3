#include "wakeup/wake_run.h"

#include <stdexcept>

#include "cluster/direct.h"
#include "deck.h"
#include "simulate.h"

namespace opgate::cluster {

namespace {

const std::vector<double>& vector_of(const ngspice::Analysis& analysis, const std::vector<std::string>& names, const std::string& label) {
  for (const auto& name : names)
    if (auto found = analysis.vectors.find(name); found != analysis.vectors.end()) return found->second;
  throw ngspice::SimulationError(label + ": the transient has no vector " + names.front());
}

// every k-th sample and the last, so that the report's plot stays small
Waveform thinned(const Waveform& wave, size_t most) {
  Waveform out;
  out.name = wave.name;
  out.unit = wave.unit;
  const size_t every = wave.time.size() / most + 1;
  for (size_t k = 0; k < wave.time.size(); k += every) {
    out.time.push_back(wave.time[k]);
    out.values.push_back(wave.values[k]);
  }
  if (out.time.back() != wave.time.back()) {
    out.time.push_back(wave.time.back());
    out.values.push_back(wave.values.back());
  }
  return out;
}

}  // namespace

std::string wakeup_deck(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                        const std::map<std::string, std::uint64_t>& vector, const switches::Switch& sw, double direct_r1,
                        const ClosedForm& form, double step_divisor) {
  if (!(step_divisor >= 1)) throw std::invalid_argument("a wakeup step divisor below 1 would loosen the step limit");
  if (!(direct_r1 > 0 && direct_r1 < context.corner.vdd))
    throw std::invalid_argument(sw.label() + ": direct r1 " + format_number(direct_r1) + " V is not inside (0, Vdd)");
  const double step = form.tau / steps_per_tau / step_divisor;
  const double stop = sleep_edge_start + sleep_edge + stop_twu_multiple * form.twu;

  auto fields = deck_fields(context, netlist.top, context.options, netlist_cells(context, netlist));
  fields.erase("cell");
  fields.insert({{"top", netlist.top},
                 {"device", sw.device},
                 {"width", format_number(sw.width)},
                 {"length", format_number(sw.length)},
                 {"vector", vector_text(vector)},
                 {"edge_start", format_number(sleep_edge_start)},
                 {"edge_end", format_number(sleep_edge_start + sleep_edge)},
                 {"settled", format_number(settled_fraction * direct_r1)},
                 {"step", format_number(step)},
                 {"stop", format_number(stop)},
                 {"instances", instance_lines(context, netlist, evaluation, vector)}});
  return render_file(context.deck("wakeup.sp"), fields);
}

WakeupRun run_wakeup(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                     const std::map<std::string, std::uint64_t>& vector, const switches::Switch& sw, double direct_r1,
                     const ClosedForm& form, double step_divisor) {
  WakeupRun run;
  run.sw = sw;
  run.vector = vector_text(vector);
  const std::string label = sw.label() + ", " + run.vector;
  const double vdd = context.corner.vdd;
  run.step = form.tau / steps_per_tau / step_divisor;

  auto simulated = simulate(wakeup_deck(context, netlist, evaluation, vector, sw, direct_r1, form, step_divisor), context.cache,
                            context.root, netlist.top + " wakeup " + label);
  run.key = simulated.key;
  run.from_cache = simulated.from_cache;
  run.outcome = simulated.outcome.without_vectors();

  const auto& analysis = simulated.outcome.analysis("tran");
  const auto& time = vector_of(analysis, {"time"}, label);
  Waveform rail{time, vector_of(analysis, {"rail", "v(rail)"}, label), "v(rail)", "V"};
  Waveform sleep{time, vector_of(analysis, {"sleep", "v(sleep)"}, label), "v(sleep)", "V"};
  Waveform drawn{time, source_current(analysis, "vdd"), "current from vdd", "A"};
  for (auto& value : drawn.values) value = -value;  // a source that delivers reads negative

  try {
    run.t50 = falling_crossing(sleep, vdd / 2);
    run.t99 = rising_crossing(rail, wake_fraction * direct_r1, run.t50);
    run.twu = run.t99 - run.t50;
    run.ewu = energy(drawn, vdd, run.t50, run.t99);
    run.inrush = peak(drawn, sleep_edge_start, time.back());
  } catch (const std::exception& error) {
    throw ngspice::SimulationError(label + ": " + error.what());
  }
  run.end_time = time.back();
  run.end_rail = rail.values.back();
  run.rail = thinned(rail, 400);
  return run;
}

}  // namespace opgate::cluster
