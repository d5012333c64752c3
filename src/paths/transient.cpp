#include "paths/transient.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>

#include "cluster/direct.h"
#include "deck.h"
#include "simulate.h"
#include "timing/nldm.h"

namespace opgate::paths {

namespace {

const std::vector<double>& voltage(const ngspice::Analysis& analysis, const std::string& node, const std::string& label) {
  for (const auto& name : {node, "v(" + node + ")", "V(" + node + ")"})
    if (auto found = analysis.vectors.find(name); found != analysis.vectors.end()) return found->second;
  throw ngspice::SimulationError(label + ": the transient has no voltage of " + node);
}

// a side input on a net of the deck, with its level and the stage pin it reaches
struct SideNet {
  int bit;
  bool level;
  std::string pin;
};

// primary inputs are tied to rail or vss, so only nets driven by cells are side nets
std::vector<SideNet> side_nets(const cluster::Netlist& netlist, const Sensitised& path) {
  std::set<int> tied;
  for (const auto& [port, nets] : netlist.inputs)
    for (const auto& net : nets)
      if (!net.constant()) tied.insert(net.bit);
  std::vector<SideNet> out;
  for (const auto& stage : path.stages)
    for (const auto& [pin, level] : stage.side) {
      const auto& net = netlist.instances[stage.instance].pins.at(pin);
      if (!net.constant() && !tied.count(net.bit)) out.push_back({net.bit, level, stage.name + "/" + pin});
    }
  return out;
}

}  // namespace

double path_window(double sta_delay) {
  if (!(sta_delay > 0)) throw std::invalid_argument("OpenSTA's path delay " + format_any(sta_delay) + " s is not positive");
  return std::max(path_floor, window_multiple * sta_delay);
}

std::string path_deck(const Context& context, const cluster::Netlist& netlist, const Sensitised& path, double ramp, double load,
                      double window, double step_divisor) {
  if (!(step_divisor >= 1)) throw std::invalid_argument("a path step divisor below 1 would loosen the step limit");
  if (!(ramp > 0) || !(load >= 0) || !(window > 0))
    throw std::invalid_argument("pair " + path.pair.name + ": ramp, load or window is not positive");
  const double vdd = context.corner.vdd;
  const auto evaluation = cluster::evaluate(netlist, context.catalog, path.first);

  // The still inputs are tied to rail or vss as in the cluster decks. A source of their own would
  // add a branch current that must converge to abstol, and in the extracted view the capacitive
  // current of a static input's source stopped the transient at the ramp's end.
  const std::string sources =
      "vin " + cluster::net_node(path.input) + " 0 pwl(" + timing::ramp_points(vdd, ramp_start, ramp, path.input_rises) + ")";

  // the input, each stage's output and every side input
  std::vector<int> saved{path.input};
  for (const auto& stage : path.stages) saved.push_back(stage.to);
  for (const auto& side : side_nets(netlist, path)) saved.push_back(side.bit);
  std::set<int> once;
  std::string saves;
  int count = 0;
  for (int bit : saved)
    if (once.insert(bit).second) saves += (count++ % 10 == 0 ? std::string(count > 1 ? "\n" : "") + ".save" : "") + " v(" + cluster::net_node(bit) + ")";

  const double step = path_step / step_divisor;
  auto fields = deck_fields(context, netlist.top, context.options, cluster::netlist_cells(context, netlist));
  fields.erase("cell");
  fields.insert({{"pair", path.pair.name},
                 {"top", netlist.top},
                 {"toggle", path.pair.toggle.text()},
                 {"output", path.pair.output.text()},
                 {"vector", path.pair.first},
                 {"chgtol", format_number(timing::transient_chgtol)},
                 {"sources", sources},
                 {"instances", cluster::instance_lines(context, netlist, evaluation, path.first, {path.input})},
                 {"output_node", cluster::net_node(path.output)},
                 {"load", format_number(load)},
                 {"saves", saves},
                 {"step", format_number(step)},
                 {"stop", format_number(ramp_start + ramp + window)},
                 {"back_points", timing::ramp_points(vdd, ramp_start, ramp, !path.input_rises)}});
  return render_file(context.deck("path.sp"), fields);
}

void check_settled(const std::vector<double>& time, const std::vector<double>& wave, bool high, double vdd, double at) {
  const double value = timing::value_at(time, wave, std::min(at, time.back()));
  if (std::abs(value - (high ? vdd : 0)) > settled_share * vdd)
    throw std::runtime_error("is at " + format_number(value) + " V at " + format_number(at) + " s, not settled " + (high ? "high" : "low"));
}

std::vector<double> half_rail_crossings(const std::vector<double>& time, const std::vector<std::vector<double>>& waves,
                                        const std::vector<bool>& rises, double vdd, double from, double to) {
  if (waves.size() != rises.size() || waves.empty()) throw std::invalid_argument("one direction per waveform is needed");
  std::vector<double> out;
  for (std::size_t k = 0; k < waves.size(); ++k) {
    const std::string what = k == 0 ? "the input" : "stage " + std::to_string(k);
    const auto forward = timing::crossings(time, waves[k], vdd / 2, rises[k], from, to);
    const auto back = timing::crossings(time, waves[k], vdd / 2, !rises[k], from, to);
    if (forward.size() != 1 || !back.empty())
      throw std::runtime_error(what + (rises[k] ? " rising" : " falling") + " crosses half the rail " + std::to_string(forward.size()) +
                               " times forward and " + std::to_string(back.size()) + " back");
    if (!out.empty() && !(forward.front() > out.back()))
      throw std::runtime_error(what + " crosses half the rail no later than the stage that drives it");
    out.push_back(forward.front());
  }
  return out;
}

PathRun run_path(const Context& context, const cluster::Netlist& netlist, const Sensitised& path, double ramp, double load,
                 double window, double step_divisor) {
  const std::string label = netlist.top + " path " + path.pair.name;
  const double vdd = context.corner.vdd;
  PathRun run;
  run.ramp = ramp;
  run.stop = ramp_start + ramp + window;
  run.step = path_step / step_divisor;
  auto simulated = simulate(path_deck(context, netlist, path, ramp, load, window, step_divisor), context.cache, context.root, label);
  run.key = simulated.key;
  run.from_cache = simulated.from_cache;
  run.outcome = simulated.outcome.without_vectors();

  const auto sides = side_nets(netlist, path);
  for (int e = 0; e < 2; ++e) {
    const bool second = e == 1;
    const std::string where = label + ", " + edge_names[e] + " edge";
    const auto& analysis = simulated.outcome.analysis("tran", e);
    const auto& time = voltage(analysis, "time", where);
    if (time.empty() || std::abs(time.back() - run.stop) > 1e-3 * run.stop)
      throw ngspice::SimulationError(where + ": the transient did not reach its stop time");

    std::vector<std::vector<double>> waves{voltage(analysis, cluster::net_node(path.input), where)};
    std::vector<bool> rises{path.input_rises != second};
    for (const auto& stage : path.stages) {
      waves.push_back(voltage(analysis, cluster::net_node(stage.to), where));
      rises.push_back(stage.rises != second);
    }
    // each path net at its level before the ramp and at the end
    for (std::size_t k = 0; k < waves.size(); ++k) {
      const std::string net = k == 0 ? std::string("the input") : path.stages[k - 1].name + "/" + path.stages[k - 1].output;
      try {
        check_settled(time, waves[k], !rises[k], vdd, ramp_start);
        check_settled(time, waves[k], rises[k], vdd, run.stop);
      } catch (const std::runtime_error& error) {
        throw ngspice::SimulationError(where + ": " + net + " " + error.what());
      }
    }
    EdgeRun edge;
    try {
      edge.crossings = half_rail_crossings(time, waves, rises, vdd, ramp_start, run.stop);
    } catch (const std::runtime_error& error) {
      throw ngspice::SimulationError(where + ": " + error.what());
    }
    for (std::size_t k = 1; k < edge.crossings.size(); ++k) edge.stages.push_back(edge.crossings[k] - edge.crossings[k - 1]);
    edge.delay = edge.crossings.back() - edge.crossings.front();
    for (const auto& side : sides) {
      const auto& wave = voltage(analysis, cluster::net_node(side.bit), where);
      for (double value : wave) {
        const double offset = std::abs(value - (side.level ? vdd : 0));
        if (offset > edge.side.volts) edge.side = {offset, side.pin};
      }
    }
    run.edges.push_back(edge);
  }
  return run;
}

}  // namespace opgate::paths
