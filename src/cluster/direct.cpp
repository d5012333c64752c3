#include "cluster/direct.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <limits>
#include <set>
#include <stdexcept>

#include "deck.h"
#include "logic.h"
#include "simulate.h"

namespace opgate::cluster {

namespace {

std::string lower(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// Levels of the primary input bits as the vector sets them
std::map<int, bool> input_levels(const Netlist& netlist, const std::map<std::string, std::uint64_t>& vector) {
  std::map<int, bool> out;
  for (const auto& [port, bits] : netlist.inputs) {
    auto value = vector.find(port);
    if (value == vector.end()) throw std::invalid_argument("the vector gives no value for input " + port);
    for (size_t k = 0; k < bits.size(); ++k)
      if (!bits[k].constant()) out[bits[k].bit] = (value->second >> k) & 1;
  }
  return out;
}

bool level_of(const Net& net, const std::map<int, bool>& inputs, const Evaluation& evaluation) {
  if (net.constant()) return net.value;
  if (auto found = inputs.find(net.bit); found != inputs.end()) return found->second;
  auto found = evaluation.nets.find(net.bit);
  if (found == evaluation.nets.end()) throw std::invalid_argument("the evaluation has no value for net " + std::to_string(net.bit));
  return found->second;
}

// Every pin of an instance as a deck node, in the catalog's order, which is the kit's
struct Wiring {
  std::vector<std::string> nodes;
  std::vector<Node> open;  // outputs left unconnected
};

Wiring wire(const Context& context, const Instance& instance, size_t index, const std::map<int, bool>& inputs,
            const Evaluation& evaluation, const std::set<int>& driven = {}) {
  const Cell& cell = context.cell(instance.cell);
  std::map<std::string, bool> input_values;
  Wiring wiring;
  for (const auto& pin : cell.pins) {
    auto connected = instance.pins.find(pin.name);
    if (pin.direction == "power" || pin.direction == "nwell") {
      wiring.nodes.push_back("rail");
    } else if (pin.direction == "ground" || pin.direction == "pwell") {
      wiring.nodes.push_back("vss");
    } else if (pin.direction == "input") {
      if (connected == instance.pins.end()) throw std::invalid_argument("instance " + instance.name + " leaves input " + pin.name + " open");
      const Net& net = connected->second;
      const bool level = level_of(net, inputs, evaluation);
      input_values[pin.name] = level;
      // Constants and primary inputs are tied to the rail or ground, so their gate and
      // junction currents are drawn from the rail source as in the cell decks.
      if (net.constant() || (inputs.count(net.bit) && !driven.count(net.bit)))
        wiring.nodes.push_back(level ? "rail" : "vss");
      else
        wiring.nodes.push_back(net_node(net.bit));
    } else {
      if (!pin.three_state.empty()) throw std::invalid_argument("cell " + cell.name + " has a three-state output, which a cluster deck cannot set");
      if (connected != instance.pins.end()) {
        if (connected->second.constant()) throw std::invalid_argument("instance " + instance.name + " drives a constant from " + pin.name);
        wiring.nodes.push_back(net_node(connected->second.bit));
      } else {
        const std::string node = "x" + std::to_string(index) + "_" + lower(pin.name);
        wiring.nodes.push_back(node);
        wiring.open.push_back({node, false});
      }
    }
  }
  // An open output still has a level, which the domain check needs
  size_t open = 0;
  for (const auto& pin : cell.pins)
    if (pin.direction == "output" && !instance.pins.count(pin.name)) wiring.open[open++].level = opgate::evaluate(pin.function, input_values);
  return wiring;
}

DirectPoint read_point(const ngspice::Analysis& analysis, double rail, const std::vector<Node>& nodes) {
  auto value = [&](const std::vector<double>& values, const std::string& what) {
    if (values.size() != 1) throw ngspice::SimulationError("analysis '" + analysis.command + "' has no single value of " + what);
    return values[0];
  };
  DirectPoint point;
  point.rail = rail;
  point.ground_current = value(source_current(analysis, "vgnd"), "i(vgnd)");
  point.rail_current = -value(source_current(analysis, "vrail"), "i(vrail)");
  for (const auto& node : nodes) {
    const std::vector<double>* values = nullptr;
    for (const auto& name : {node.name, "v(" + node.name + ")"})
      if (auto found = analysis.vectors.find(name); found != analysis.vectors.end()) values = &found->second;
    if (!values) throw ngspice::SimulationError("analysis '" + analysis.command + "' has no voltage of " + node.name);
    point.nets.push_back({node.name, node.level, value(*values, node.name)});
  }

  return point;
}

// A pin of the replay held by its own source, the replay node it holds, and the cluster node
// whose voltage it takes
struct ReplayPin {
  std::string source;
  std::string pin_node;
  std::string node;
};

std::vector<ReplayPin> replay_pins(const Context& context, const Netlist& netlist, const std::map<int, bool>& inputs,
                                   const Evaluation& evaluation, std::string* instances) {
  std::vector<ReplayPin> out;
  for (size_t k = 0; k < netlist.instances.size(); ++k) {
    const auto& instance = netlist.instances[k];
    const Cell& cell = context.cell(instance.cell);
    const auto wiring = wire(context, instance, k, inputs, evaluation);
    std::string line = "x" + std::to_string(k);
    for (size_t p = 0; p < cell.pins.size(); ++p) {
      if (wiring.nodes[p] == "vss") {
        line += " 0";
        continue;
      }
      const std::string node = "r" + std::to_string(k) + "_" + lower(cell.pins[p].name);
      out.push_back({"b" + node, node, wiring.nodes[p]});
      line += " " + node;
    }
    if (instances) *instances += line + " " + context.kit_cell(cell.name) + "\n";
  }
  return out;
}

double node_volts(const DirectPoint& point, const std::string& node) {
  if (node == "rail") return point.rail;
  for (const auto& net : point.nets)
    if (net.node == node) return net.volts;
  throw std::invalid_argument("the direct run has no voltage of node " + node);
}

}  // namespace

namespace {

// Points in rising rail order, ties in their given order
std::vector<size_t> sweep_order(const std::vector<DirectPoint>& points) {
  std::vector<size_t> order(points.size());
  for (size_t k = 0; k < order.size(); ++k) order[k] = k;
  std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return points[a].rail < points[b].rail; });
  return order;
}

}  // namespace

void name_sweep_points(std::vector<std::string>& stepped, const std::vector<DirectPoint>& points) {
  const std::string marker = "; sweep point ";
  const auto order = sweep_order(points);
  for (auto& where : stepped) {
    const auto at = where.rfind(marker);
    if (at == std::string::npos) continue;
    const std::string digits = where.substr(at + marker.size());
    if (digits.empty() || digits.find_first_not_of("0123456789") != std::string::npos)
      throw ngspice::SimulationError("replay names a sweep point it cannot read: '" + where + "'");
    const size_t step = std::stoul(digits);
    if (step < 1 || step > order.size())
      throw ngspice::SimulationError("replay names sweep point " + digits + " of " + std::to_string(order.size()));
    where += " (rail " + format_number(points[order[step - 1]].rail) + " V)";
  }
}

std::string net_node(int bit) { return "n" + std::to_string(bit); }

std::string vector_text(const std::map<std::string, std::uint64_t>& vector) {
  std::string out;
  for (const auto& [port, value] : vector) {
    char hex[24];
    std::snprintf(hex, sizeof hex, "%llX", static_cast<unsigned long long>(value));
    out += (out.empty() ? "" : ",") + port + "=0x" + hex;
  }
  return out;
}

std::vector<Node> cluster_nodes(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                                const std::map<std::string, std::uint64_t>& vector) {
  const auto inputs = input_levels(netlist, vector);
  std::set<int> driven;
  std::vector<Node> open;
  for (size_t k = 0; k < netlist.instances.size(); ++k) {
    const auto& instance = netlist.instances[k];
    const Cell& cell = context.cell(instance.cell);
    for (const auto& pin : cell.pins)
      if (pin.direction == "output") {
        auto connected = instance.pins.find(pin.name);
        if (connected != instance.pins.end() && !connected->second.constant()) driven.insert(connected->second.bit);
      }
    for (const auto& node : wire(context, instance, k, inputs, evaluation).open) open.push_back(node);
  }

  std::vector<Node> out;
  for (int bit : driven) {
    if (inputs.count(bit)) throw std::invalid_argument("net " + std::to_string(bit) + " is a primary input and is driven by a cell");
    out.push_back({net_node(bit), level_of(Net{bit, false}, inputs, evaluation)});
  }
  out.insert(out.end(), open.begin(), open.end());
  return out;
}

std::string instance_lines(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                           const std::map<std::string, std::uint64_t>& vector, const std::set<int>& driven) {
  const auto inputs = input_levels(netlist, vector);
  std::string instances;
  for (size_t k = 0; k < netlist.instances.size(); ++k) {
    const auto& instance = netlist.instances[k];
    instances += "x" + std::to_string(k);
    for (const auto& node : wire(context, instance, k, inputs, evaluation, driven).nodes) instances += " " + node;
    instances += " " + context.kit_cell(context.cell(instance.cell).name) + "\n";
  }
  return instances;
}

std::vector<std::string> netlist_cells(const Context& context, const Netlist& netlist) {
  std::set<std::string> names;
  for (const auto& instance : netlist.instances) names.insert(context.cell(instance.cell).name);
  return {names.begin(), names.end()};
}

std::string direct_deck(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                        const std::map<std::string, std::uint64_t>& vector, const std::vector<double>& volts) {
  const std::string instances = instance_lines(context, netlist, evaluation, vector);

  std::string saves = ".save i(vrail) i(vgnd)";
  const auto nodes = cluster_nodes(context, netlist, evaluation, vector);
  for (size_t k = 0; k < nodes.size(); ++k) saves += (k % 10 == 0 ? "\n.save" : "") + (" v(" + nodes[k].name + ")");

  // One operating point per voltage, so a point that needed gmin stepping is named by its alter
  std::string points;
  for (double rail : volts) points += "alter vrail dc=" + format_number(rail) + "\nop\n";
  points.pop_back();

  auto fields = deck_fields(context, netlist.top, context.options, netlist_cells(context, netlist));
  fields.erase("cell");
  fields.insert({{"top", netlist.top},
                 {"vector", vector_text(vector)},
                 {"instances", instances},
                 {"saves", saves},
                 {"points", points}});
  return render_file(context.deck("cluster_leakage.sp"), fields);
}

namespace {

// The replay's pins and instance lines, built once for its deck and for reading its currents
struct Replay {
  std::vector<ReplayPin> pins;
  std::string instances;
};

Replay replay_of(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                 const std::map<std::string, std::uint64_t>& vector) {
  Replay replay;
  replay.pins = replay_pins(context, netlist, input_levels(netlist, vector), evaluation, &replay.instances);
  return replay;
}

std::string render_replay(const Context& context, const Netlist& netlist, const std::map<std::string, std::uint64_t>& vector,
                          const Replay& replay, const std::vector<DirectPoint>& points) {
  const auto& pins = replay.pins;
  std::string saves;
  for (size_t k = 0; k < pins.size(); ++k) saves += (k % 10 == 0 ? (k ? "\n.save" : ".save") : "") + (" i(" + pins[k].source + ")");

  // Each pin source steps through the points in rising rail order as vstep goes from 1 to N,
  // with the first value repeated at 0 so that one point still makes a table of two.
  if (points.empty()) throw std::invalid_argument("a replay needs at least one point");
  const auto order = sweep_order(points);
  std::string sources;
  for (const auto& pin : pins) {
    sources += pin.source + " " + pin.pin_node + " 0 V=pwl(v(step), 0, " + format_number(node_volts(points[order[0]], pin.node));
    for (size_t k = 0; k < order.size(); ++k)
      sources += ", " + std::to_string(k + 1) + ", " + format_number(node_volts(points[order[k]], pin.node));
    sources += ")\n";
  }

  auto fields = deck_fields(context, netlist.top, context.options, netlist_cells(context, netlist));
  fields.erase("cell");
  fields.erase("vdd");
  fields.insert({{"top", netlist.top},
                 {"vector", vector_text(vector)},
                 {"sources", sources},
                 {"instances", replay.instances},
                 {"saves", saves},
                 {"steps", std::to_string(order.size())}});
  return render_file(context.deck("cluster_replay.sp"), fields);
}

}  // namespace

std::string replay_deck(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                        const std::map<std::string, std::uint64_t>& vector, const std::vector<DirectPoint>& points) {
  return render_replay(context, netlist, vector, replay_of(context, netlist, evaluation, vector), points);
}

double high_side_current(const std::vector<PinCurrent>& pins, double rail) {
  if (!(rail > 0)) throw std::invalid_argument("high-side current at a rail of " + std::to_string(rail) + " V");
  double sum = 0;
  for (const auto& pin : pins)
    if (pin.volts > rail / 2) sum += pin.into;
  return sum;
}

DirectRun run_direct(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                     const std::map<std::string, std::uint64_t>& vector, const std::vector<double>& volts) {
  DirectRun run;
  run.vector = vector_text(vector);
  // Newton alone failed at one low rail voltage or another, depending even on the order of
  // the instances. Those points are reached by gmin stepping and listed.
  if (volts.empty()) throw std::invalid_argument("a direct run needs at least one rail voltage");
  auto simulated = simulate(direct_deck(context, netlist, evaluation, vector, volts), context.cache, context.root,
                            netlist.top + " direct leakage " + run.vector);
  run.key = simulated.key;
  run.from_cache = simulated.from_cache;
  run.outcome = simulated.outcome.without_vectors();

  const auto nodes = cluster_nodes(context, netlist, evaluation, vector);
  for (size_t k = 0; k < volts.size(); ++k)
    run.points.push_back(read_point(simulated.outcome.analysis("op", static_cast<int>(k)), volts[k], nodes));

  // the leakage, instance by instance at the voltages the cluster solved
  const auto replay = replay_of(context, netlist, evaluation, vector);
  auto replayed = simulate(render_replay(context, netlist, vector, replay, run.points), context.cache, context.root,
                           netlist.top + " replay " + run.vector);
  run.replay_key = replayed.key;
  run.replay = replayed.outcome.without_vectors();
  const auto& analysis = replayed.outcome.analysis("dc");
  const auto order = sweep_order(run.points);

  name_sweep_points(run.replay.gmin_stepped, run.points);
  for (size_t step = 0; step < order.size(); ++step) {
    auto& point = run.points[order[step]];
    std::vector<PinCurrent> currents;
    for (const auto& pin : replay.pins) {
      const auto& values = source_current(analysis, pin.source);
      if (values.size() != order.size())
        throw ngspice::SimulationError("replay sweep has " + std::to_string(values.size()) + " currents of " + pin.source + " for " +
                                       std::to_string(order.size()) + " points");
      currents.push_back({node_volts(point, pin.node), -values[step]});
    }
    point.current = high_side_current(currents, point.rail);
  }
  return run;
}

DirectRun join_runs(const std::vector<DirectRun>& parts, const std::vector<double>& volts) {
  if (parts.empty()) throw std::invalid_argument("no direct run to join");
  DirectRun out;
  out.vector = parts.front().vector;
  out.from_cache = true;
  std::map<double, const DirectPoint*> by_rail;
  for (const auto& part : parts) {
    if (part.vector != out.vector) throw std::invalid_argument("direct runs of " + out.vector + " and " + part.vector + " cannot be joined");
    out.key += (out.key.empty() ? "" : " ") + part.key;
    out.replay_key += (out.replay_key.empty() ? "" : " ") + part.replay_key;
    out.from_cache = out.from_cache && part.from_cache;
    using Sum = std::pair<ngspice::Outcome*, const ngspice::Outcome*>;
    for (const auto& [into, from] : {Sum{&out.outcome, &part.outcome}, Sum{&out.replay, &part.replay}}) {
      into->load_seconds += from->load_seconds;
      into->run_seconds += from->run_seconds;
      into->gmin_stepped.insert(into->gmin_stepped.end(), from->gmin_stepped.begin(), from->gmin_stepped.end());
    }
    for (const auto& point : part.points)
      if (!by_rail.emplace(point.rail, &point).second) throw std::invalid_argument(out.vector + " has two points at " + format_number(point.rail) + " V");
  }
  for (double rail : volts) {
    auto found = by_rail.find(rail);
    if (found == by_rail.end()) throw std::invalid_argument(out.vector + " has no point at " + format_number(rail) + " V");
    out.points.push_back(*found->second);
  }
  if (out.points.size() != by_rail.size()) throw std::invalid_argument(out.vector + " has points at voltages that were not asked for");
  return out;
}

double level_tolerance(double temp_celsius, double ideality) {
  constexpr double boltzmann = 1.380649e-23, charge = 1.602176634e-19;
  return ideality * boltzmann * (temp_celsius + 273.15) / charge * std::log(1.05);
}

bool settled(const DirectPoint& point, double tolerance) {
  for (const auto& net : point.nets)
    if (std::abs(net.volts - (net.level ? point.rail : 0.0)) > tolerance) return false;
  return true;
}

std::optional<double> domain_floor(const std::vector<DirectPoint>& points, double tolerance) {
  std::vector<const DirectPoint*> order;
  for (const auto& point : points) order.push_back(&point);
  std::stable_sort(order.begin(), order.end(), [](const DirectPoint* a, const DirectPoint* b) { return a->rail > b->rail; });

  std::optional<double> floor;
  for (size_t k = 0; k < order.size();) {
    // every point at one rail voltage, then the next voltage down
    size_t end = k;
    bool passed = true;
    for (; end < order.size() && order[end]->rail == order[k]->rail; ++end) passed = passed && settled(*order[end], tolerance);
    if (!passed) break;
    floor = order[k]->rail;
    k = end;
  }
  return floor;
}

double Compared::error() const {
  if (direct == 0) return model == 0 ? 0 : std::numeric_limits<double>::infinity();
  return std::abs(model - direct) / std::abs(direct);
}

WorstPoint worst_point(const std::vector<Compared>& points, std::optional<double> floor) {
  WorstPoint out;
  for (const auto& point : points) {
    if (!floor || point.volts < *floor) {
      out.outside.push_back(point);
    } else if (!out.worst || point.error() > out.error) {
      out.worst = point;
      out.error = point.error();
    }
  }
  std::stable_sort(out.outside.begin(), out.outside.end(), [](const Compared& a, const Compared& b) {
    return a.vector != b.vector ? a.vector < b.vector : a.volts < b.volts;
  });
  return out;
}

}  // namespace opgate::cluster
