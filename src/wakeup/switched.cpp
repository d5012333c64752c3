#include "wakeup/switched.h"

#include <stdexcept>

#include "cluster/direct.h"
#include "deck.h"
#include "parallel.h"
#include "simulate.h"

namespace opgate::cluster {

namespace {

// The tolerances of the r1 operating point. Behind the switch, dynamic gmin stepping of the
// cluster failed at reltol 1e-9 and at 1e-6 and completed at 1e-4 and 1e-5 (doc/switches.md).
constexpr const char* looser_reltol = "1e-4";
constexpr const char* looser_vntol = "1e-12";
constexpr const char* tighter_reltol = "1e-5";
constexpr const char* tighter_vntol = "1e-13";

std::string option_command(const std::string& reltol, const std::string& vntol) { return "option reltol=" + reltol + " vntol=" + vntol; }

}  // namespace

R1Tolerance r1_tolerance(const std::string& options) {
  return {with_option(with_option(options, "reltol", looser_reltol), "vntol", looser_vntol),
          with_option(with_option(options, "reltol", tighter_reltol), "vntol", tighter_vntol)};
}

std::string switched_deck(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                          const std::map<std::string, std::uint64_t>& vector, const std::vector<switches::Switch>& switches) {
  if (switches.empty()) throw std::invalid_argument("an r1 deck needs at least one switch");
  const auto& first = switches.front();

  // The deck loads with the first width; each later one is set by alterparam and reset, which
  // reloads the cluster. Each op sets its tolerance first.
  std::string points;
  for (const auto& sw : switches) {
    if (sw.device != first.device || sw.length != first.length)
      throw std::invalid_argument("one r1 deck holds one device and length: " + sw.label() + " is not " + first.type());
    if (&sw != &first) points += "alterparam wsw=" + format_number(sw.width) + "\nreset\n";
    points += option_command(looser_reltol, looser_vntol) + "\nop\n";
    points += option_command(tighter_reltol, tighter_vntol) + "\nop\n";
  }
  points.pop_back();

  const double vdd = context.corner.vdd;
  auto fields = deck_fields(context, netlist.top, r1_tolerance(context.options).looser, netlist_cells(context, netlist));
  fields.erase("cell");
  fields.insert({{"top", netlist.top},
                 {"device", first.device},
                 {"vector", vector_text(vector)},
                 {"width", format_number(first.width)},
                 {"length", format_number(first.length)},
                 {"clamp", format_number(clamp_siemens)},
                 {"knee", format_number(vdd - clamp_below_vdd)},
                 {"instances", instance_lines(context, netlist, evaluation, vector)},
                 {"points", points}});
  return render_file(context.deck("cluster_r1.sp"), fields);
}

SwitchedRun run_switched(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                         const std::map<std::string, std::uint64_t>& vector, const std::vector<switches::Switch>& switches) {
  SwitchedRun run;
  run.device = switches.empty() ? "" : switches.front().device;
  run.vector = vector_text(vector);
  auto simulated = simulate(switched_deck(context, netlist, evaluation, vector, switches), context.cache, context.root,
                            netlist.top + " r1 " + switches.front().type() + " " + run.vector);
  run.key = simulated.key;
  run.from_cache = simulated.from_cache;
  run.outcome = simulated.outcome.without_vectors();

  const double vdd = context.corner.vdd;
  const double knee = vdd - clamp_below_vdd;
  auto rail = [&](int occurrence, const switches::Switch& sw) {
    const auto& analysis = simulated.outcome.analysis("op", occurrence);
    const std::vector<double>* values = nullptr;
    for (const auto& name : {"rail", "v(rail)"})
      if (auto found = analysis.vectors.find(name); found != analysis.vectors.end()) values = &found->second;
    if (!values || values->size() != 1)
      throw ngspice::SimulationError(sw.label() + ", " + run.vector + ": op " + std::to_string(occurrence) + " has no single value of v(rail)");
    const double volts = (*values)[0];
    if (!(volts > knee))
      throw ngspice::SimulationError(sw.label() + ", " + run.vector + ": the virtual rail solved at " + format_number(volts) +
                                     " V, not above the clamp's knee at " + format_number(knee) + " V, so the clamp may carry current");
    return volts;
  };

  for (size_t k = 0; k < switches.size(); ++k) {
    SwitchedPoint point;
    point.sw = switches[k];
    point.looser_r1 = rail(static_cast<int>(2 * k), switches[k]);
    point.tighter_r1 = rail(static_cast<int>(2 * k + 1), switches[k]);
    try {
      point.move = tolerance_move(vdd - point.looser_r1, vdd - point.tighter_r1);
    } catch (const std::exception& error) {
      throw ngspice::SimulationError(switches[k].label() + ", " + run.vector + ": " + error.what());
    }
    run.points.push_back(point);
  }
  return run;
}

std::string one_line(std::string text) {
  for (size_t at = text.find('\n'); at != std::string::npos; at = text.find('\n', at)) text.replace(at, 1, "; ");
  return text;
}

std::vector<std::vector<switches::Switch>> by_device(const std::vector<switches::Switch>& switches) {
  std::vector<std::vector<switches::Switch>> groups;
  for (const auto& sw : switches) {
    auto group = groups.begin();
    for (; group != groups.end(); ++group)
      if (group->front().device == sw.device && group->front().length == sw.length) break;
    if (group == groups.end())
      groups.push_back({sw});
    else
      group->push_back(sw);
  }
  return groups;
}

std::vector<VectorCase> vector_cases(const Context& context, const Netlist& netlist, const std::vector<std::string>& vectors) {
  std::vector<VectorCase> out;
  for (const auto& text : vectors) {
    VectorCase entry;
    entry.vector = parse_vector(text, netlist);
    entry.evaluation = evaluate(netlist, context.catalog, entry.vector);
    entry.census = census(netlist, entry.evaluation, context.catalog);
    out.push_back(std::move(entry));
  }
  return out;
}

OperatingPoints operating_points(const Context& context, const Netlist& netlist, const std::vector<VectorCase>& cases,
                                 const std::vector<switches::Switch>& switches, int jobs) {
  OperatingPoints out;
  out.groups = by_device(switches);
  out.runs.resize(out.groups.size() * cases.size());
  out.failures.resize(out.runs.size());
  in_parallel(out.runs.size(), jobs, [&](size_t task) {
    const auto& entry = cases[task % cases.size()];
    try {
      out.runs[task] = run_switched(context, netlist, entry.evaluation, entry.vector, out.groups[task / cases.size()]);
    } catch (const ngspice::SimulationError& error) {
      out.failures[task] = one_line(error.what());
    }
  });
  return out;
}

}  // namespace opgate::cluster
