#include "timing/nldm.h"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <exception>
#include <functional>
#include <iterator>
#include <mutex>
#include <stdexcept>
#include <thread>

#include <nlohmann/json.hpp>

#include "deck.h"
#include "kit.h"
#include "logic.h"
#include "parallel.h"
#include "simulate.h"
#include "timing/centres.h"

namespace opgate::timing {

using nlohmann::json;

namespace {

// The input's first ramp starts here, after the operating point at t = 0
constexpr double rise_at = 0.05e-9;
// An output must sit within this share of the swing of its rail before each edge and at the end
constexpr double settled_share = 0.01;

double header_number(const LibertyHeader& header, const std::string& name) {
  const std::string text = header.value(name);
  try {
    size_t used = 0;
    double value = std::stod(text, &used);
    if (used != text.size()) throw std::invalid_argument(text);
    return value;
  } catch (const std::exception&) {
    throw std::runtime_error("header attribute " + name + " is not a number: " + text);
  }
}

double same_both_ways(const LibertyHeader& header, const std::string& stem) {
  const double rise = header_number(header, stem + "_rise"), fall = header_number(header, stem + "_fall");
  if (rise != fall) throw std::runtime_error(stem + "_rise and _fall differ in the kit header; one threshold each is handled");
  return rise / 100;
}

const std::vector<double>& node_voltage(const ngspice::Analysis& analysis, const std::string& node) {
  for (const auto& name : {node, "v(" + node + ")", "V(" + node + ")"}) {
    auto found = analysis.vectors.find(name);
    if (found != analysis.vectors.end()) return found->second;
  }
  throw ngspice::SimulationError("analysis '" + analysis.command + "' has no voltage of " + node);
}

// One deck: every arc at one input slew, one transient per set of loads
struct Transient {
  std::map<std::string, double> loads;  // output pin -> F
  double settle = 0;                    // s after each ramp ends
};

struct ArcEdges {
  Edge input_rise, input_fall;
};

struct BenchRun {
  std::string key;
  bool from_cache = false;
  ngspice::Outcome outcome;  // without vectors
  std::vector<std::vector<ArcEdges>> edges;  // [transient][arc]
};

BenchRun run_bench(const Context& context, const Cell& cell, const std::vector<TimingArc>& arcs, double slew,
                   const std::vector<Transient>& transients, const Thresholds& thresholds, const std::string& label) {
  const double vdd = context.corner.vdd;
  const double ramp = slew / (thresholds.slew_high - thresholds.slew_low);

  // one instance per arc, its output loaded and every other output open
  std::string instances, saves;
  for (size_t n = 0; n < arcs.size(); ++n) {
    const auto& arc = arcs[n];
    const std::string id = std::to_string(n);
    instances += "* " + arc.related + " to " + arc.output + (arc.when.empty() ? "" : " when " + arc.when) + "\n";
    instances += "x" + id;
    for (const auto& pin : cell.pins) {
      if (pin.name == arc.related)
        instances += " in";
      else if (pin.direction == "input")
        instances += arc.side.at(pin.name) ? " rail" : " 0";
      else if (pin.direction == "power" || pin.direction == "nwell")
        instances += " rail";
      else if (pin.direction == "ground" || pin.direction == "pwell")
        instances += " 0";
      else if (pin.name == arc.output)
        instances += " o" + id;
      else
        instances += " o" + id + "_" + pin.name;
    }
    instances += " " + context.kit_cell(cell.name) + "\n";
    instances += "c" + id + " o" + id + " 0 " + format_number(transients.front().loads.at(arc.output)) + "\n";
    saves += (saves.empty() ? "" : " ") + std::string("v(o") + id + ")";
  }

  // Each edge starts from the operating point of its initial input level, so no cell node
  // carries charge from an earlier edge (fa_1 B to SUM fell 14 ps sooner after a rise 1.9 ns earlier).
  std::vector<double> stop;
  std::string commands;
  for (const auto& transient : transients) {
    stop.push_back(rise_at + ramp + transient.settle);
    for (size_t n = 0; n < arcs.size(); ++n)
      commands += "alter c" + std::to_string(n) + " = " + format_number(transient.loads.at(arcs[n].output)) + "\n";
    for (bool rising : {true, false}) {
      commands += "alter @vin[pwl] = [ " + ramp_points(vdd, rise_at, ramp, rising) + " ]\n";
      commands += "tran " + format_number(stop.back() / 100) + " " + format_number(stop.back()) + "\n";
    }
  }

  auto fields = deck_fields(context, cell.name, context.options);
  fields.insert({{"slew", format_number(slew)},
                 {"chgtol", format_number(transient_chgtol)},
                 {"ramp_points", ramp_points(vdd, rise_at, ramp, true)},
                 {"instances", instances},
                 {"saves", saves},
                 {"transients", commands}});
  const std::string deck = render_file(context.deck("nldm.sp"), fields);
  auto simulated = simulate(deck, context.cache, context.root, label);

  BenchRun run;
  run.key = simulated.key;
  run.from_cache = simulated.from_cache;
  run.outcome = simulated.outcome.without_vectors();
  for (size_t t = 0; t < transients.size(); ++t) {
    std::vector<ArcEdges> row(arcs.size());
    for (bool rising : {true, false}) {
      const auto& analysis = simulated.outcome.analysis("tran", static_cast<int>(2 * t + (rising ? 0 : 1)));
      const auto& time = analysis.vectors.at("time");
      if (time.empty() || std::abs(time.back() - stop[t]) > 1e-3 * stop[t])
        throw ngspice::SimulationError(label + ": transient " + std::to_string(t) + " did not reach its stop time");
      const double input_at = rise_at + (rising ? thresholds.input : 1 - thresholds.input) * ramp;

      for (size_t n = 0; n < arcs.size(); ++n) {
        const auto& arc = arcs[n];
        const auto& output = node_voltage(analysis, "o" + std::to_string(n));
        auto where = [&](const std::string& what) {
          return label + ", " + arc.related + (rising ? " rising" : " falling") + " to " + arc.output +
                 (arc.when.empty() ? "" : " when " + arc.when) + ", load " + format_number(transients[t].loads.at(arc.output)) + " F: " + what;
        };
        const bool output_rises = arc.positive == rising;
        const double start = output_rises ? 0 : vdd, end = vdd - start;
        for (const auto& [at, level] : {std::pair{rise_at, start}, std::pair{stop[t], end}}) {
          const double value = value_at(time, output, std::min(at, time.back()));
          if (std::abs(value - level) > settled_share * vdd)
            throw std::runtime_error(where("output is at " + format_number(value) + " V, not settled at " + format_number(level) +
                                           " V, at " + format_number(at) + " s"));
        }
        try {
          (rising ? row[n].input_rise : row[n].input_fall) =
              measure_edge(time, output, vdd, output_rises, input_at, rise_at, stop[t], thresholds);
        } catch (const std::runtime_error& error) {
          throw std::runtime_error(where(error.what()));
        }
      }
    }
    run.edges.push_back(row);
  }
  return run;
}

// The order of an arc's tables among the values at one point
constexpr const char* table_kinds[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

json run_json(const std::string& kind, double slew, const BenchRun& run, size_t transients) {
  return json{{"kind", kind},
              {"slew", slew},
              {"key", run.key},
              {"from_cache", run.from_cache},
              {"transients", transients},
              {"load_seconds", run.outcome.load_seconds},
              {"run_seconds", run.outcome.run_seconds},
              {"gmin_stepped", run.outcome.gmin_stepped}};
}

}  // namespace

Thresholds header_thresholds(const LibertyHeader& header) {
  if (header_number(header, "slew_derate_from_library") != 1)
    throw std::runtime_error("slew_derate_from_library is not 1 in the kit header; table slews would need derating");
  Thresholds thresholds;
  thresholds.input = same_both_ways(header, "input_threshold_pct");
  thresholds.output = same_both_ways(header, "output_threshold_pct");
  thresholds.slew_low = same_both_ways(header, "slew_lower_threshold_pct");
  thresholds.slew_high = same_both_ways(header, "slew_upper_threshold_pct");
  if (!(thresholds.slew_low < thresholds.output && thresholds.output < thresholds.slew_high))
    throw std::runtime_error("kit header thresholds are out of order");
  return thresholds;
}

std::vector<double> geometric(double first, double last, int count) {
  if (!(first > 0) || !(last > first) || count < 2) throw std::invalid_argument("a geometric grid needs 0 < first < last and two points");
  std::vector<double> points;
  for (int k = 0; k < count; ++k) points.push_back(first * std::pow(last / first, static_cast<double>(k) / (count - 1)));
  points.back() = last;
  return points;
}

double load_for_transition(double load_a, double transition_a, double load_b, double transition_b, double target) {
  const double slope = (transition_b - transition_a) / (load_b - load_a);
  if (!(slope > 0) || !std::isfinite(slope)) throw std::runtime_error("output transition does not grow with load");
  return load_a + (target - transition_a) / slope;
}

std::string ramp_points(double vdd, double start, double ramp, bool rising) {
  const std::string from = rising ? "0" : format_number(vdd), to = rising ? format_number(vdd) : "0";
  return "0 " + from + " " + format_number(start) + " " + from + " " + format_number(start + ramp) + " " + to;
}

bool near_max_transition(double transition, double max_transition) {
  return std::abs(transition - max_transition) <= search_tolerance * max_transition;
}

double slowest_transition(const std::vector<Edge>& edges) {
  double slowest = 0;
  for (const auto& edge : edges) slowest = std::max(slowest, edge.transition);
  return slowest;
}

OutputEdges output_edges(bool positive, const Edge& input_rise, const Edge& input_fall) {
  if (positive) return {input_rise, input_fall};
  return {input_fall, input_rise};
}

json characterise_timing(const Context& context, const Cell& cell, int jobs) {
  const auto header = read_liberty_header(kit_liberty(context.kit, context.corner));
  const Thresholds thresholds = header_thresholds(header);
  const double max_transition = header.default_max_transition * header.time_unit_seconds();
  if (!(max_transition > first_slew)) throw std::runtime_error("default_max_transition of the kit header is below the first slew");
  const auto arcs = timing_arcs(cell);
  if (arcs.empty()) throw std::runtime_error(cell.name + " has no sensitised arc");
  const std::string label = "timing " + context.corner.name + " " + cell.name;

  std::vector<std::string> outputs;
  for (const auto* pin : cell.outputs()) outputs.push_back(pin->name);

  json out{{"cell", cell.name},
           {"kit_cell", context.kit_cell(cell.name)},
           {"corner", context.corner.name},
           {"view", context.view},
           {"vdd", context.corner.vdd},
           {"options", context.options},
           {"chgtol", transient_chgtol},
           {"thresholds", {{"input", thresholds.input}, {"output", thresholds.output},
                           {"slew_low", thresholds.slew_low}, {"slew_high", thresholds.slew_high}}},
           {"max_transition", max_transition},
           {"outputs", json::array()},
           {"arcs", json::array()},
           {"runs", json::array()}};

  // max_capacitance search at the largest slew: the slowest output edge of each output, at two
  // loads, then secant steps until it lies within search_tolerance of the largest slew
  auto slowest_of = [&](const BenchRun& run, size_t t, const std::string& name) {
    std::vector<Edge> edges;
    for (size_t n = 0; n < arcs.size(); ++n)
      if (arcs[n].output == name) edges.insert(edges.end(), {run.edges[t][n].input_rise, run.edges[t][n].input_fall});
    return slowest_transition(edges);
  };
  std::vector<Transient> search;
  for (double load : search_loads) {
    Transient transient;
    for (const auto& name : outputs) transient.loads[name] = load;
    // an output that reaches the largest slew at the first search load still settles
    transient.settle = 0.3e-9 + 6 * max_transition * load / search_loads.front();
    search.push_back(transient);
  }
  const auto searched = run_bench(context, cell, arcs, max_transition, search, thresholds, label + " load search");
  out["runs"].push_back(run_json("load_search", max_transition, searched, search.size()));
  std::map<std::string, std::vector<std::pair<double, double>>> points;  // (load, slowest transition)
  for (const auto& name : outputs)
    for (size_t t = 0; t < search.size(); ++t) points[name].push_back({search_loads[t], slowest_of(searched, t, name)});

  for (int step = 1;; ++step) {
    bool settled = true;
    Transient next;
    next.settle = 0.3e-9 + 6 * max_transition;
    for (const auto& name : outputs) {
      const auto& known = points[name];
      settled &= known.size() > search_loads.size() && near_max_transition(known.back().second, max_transition);
      const auto& [load_a, transition_a] = known[known.size() - 2];
      const auto& [load_b, transition_b] = known.back();
      next.loads[name] = load_for_transition(load_a, transition_a, load_b, transition_b, max_transition);
      if (!(next.loads[name] > 10 * first_load)) throw std::runtime_error(label + ": output " + name + " reaches the largest slew below 5 fF");
    }
    if (settled) break;
    if (step > search_steps)
      throw std::runtime_error(label + ": the max_capacitance search did not come within " + format_number(100 * search_tolerance) +
                               "% of the largest slew in " + std::to_string(search_steps) + " steps");
    const auto refined = run_bench(context, cell, arcs, max_transition, {next}, thresholds, label + " load search step " + std::to_string(step));
    out["runs"].push_back(run_json("load_search", max_transition, refined, 1));
    for (const auto& name : outputs) points[name].push_back({next.loads.at(name), slowest_of(refined, 0, name)});
  }

  std::map<std::string, std::vector<double>> loads;
  std::map<std::string, double> max_capacitance;
  for (const auto& name : outputs) {
    const double found = points[name].back().first;
    max_capacitance[name] = found;
    loads[name] = geometric(first_load, found, grid_points);
    json searched_points = json::array();
    for (const auto& [load, transition] : points[name]) searched_points.push_back({{"load", load}, {"slowest_transition", transition}});
    out["outputs"].push_back({{"pin", name}, {"loads", loads[name]}, {"max_capacitance", found}, {"search", searched_points}});
  }

  // Every arc's four tables, in the order of their values at a point
  std::vector<TableName> tables;
  for (const auto& arc : arcs)
    for (const char* kind : table_kinds)
      tables.push_back({arc.related + " to " + arc.output + (arc.when.empty() ? "" : " when " + arc.when) + " " + kind, arc.output});

  // An output at max_capacitance takes about 4 of its 20% to 80% times to settle within 1%,
  // and SUM of fa_1 took more than 0.3 ns at the lightest load.
  auto transient_at = [&](const Column& column) {
    Transient transient;
    double share = 0;
    for (const auto& [name, load] : column) {
      transient.loads[name] = load;
      share = std::max(share, load / max_capacitance.at(name));
    }
    transient.settle = 1e-9 + 6 * max_transition * share;
    return transient;
  };

  // one deck per slew, every column of it one rising and one falling transient
  Measure measure = [&](const std::vector<Point>& points, const std::string& purpose, int round) {
    std::map<double, std::vector<Column>> decks;
    for (const auto& point : points) decks[point.slew].push_back(point.column);
    std::vector<std::pair<double, std::vector<Column>>> order(decks.begin(), decks.end());
    for (auto& [slew, columns] : order) std::sort(columns.begin(), columns.end());

    std::vector<BenchRun> runs(order.size());
    const std::string stage = purpose == "grid" && round == 0 ? "" : " " + purpose + " round " + std::to_string(round);
    in_parallel(order.size(), jobs, [&](size_t i) {
      std::vector<Transient> transients;
      for (const auto& column : order[i].second) transients.push_back(transient_at(column));
      runs[i] = run_bench(context, cell, arcs, order[i].first, transients, thresholds,
                          label + stage + " slew " + std::to_string(i + 1) + " of " + std::to_string(order.size()));
    });

    Measured measured;
    for (size_t i = 0; i < order.size(); ++i) {
      const auto& [slew, columns] = order[i];
      json run = run_json(purpose, slew, runs[i], columns.size());
      run["round"] = round;
      out["runs"].push_back(run);
      for (size_t k = 0; k < columns.size(); ++k) {
        Values values;
        for (size_t n = 0; n < arcs.size(); ++n) {
          const auto [rise, fall] = output_edges(arcs[n].positive, runs[i].edges[k][n].input_rise, runs[i].edges[k][n].input_fall);
          values.insert(values.end(), {rise.delay, fall.delay, rise.transition, fall.transition});
        }
        measured[{slew, columns[k]}] = values;
      }
    }
    return measured;
  };

  // the base grid, then the check between its points, which may add points
  Grid grid;
  grid.slews = geometric(first_slew, max_transition, grid_points);
  for (int k = 0; k < grid_points; ++k) {
    grid.columns.emplace_back();
    for (const auto& name : outputs) grid.columns.back()[name] = loads[name][k];
  }
  std::vector<Point> base_points;
  for (double slew : grid.slews)
    for (const auto& column : grid.columns) base_points.push_back({slew, column});
  auto started = std::chrono::steady_clock::now();
  Measured known = measure(base_points, "grid", 0);
  const double grid_wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

  started = std::chrono::steady_clock::now();
  const auto checked = check_between_points(grid, tables, std::move(known), measure);
  json record = checked.record(tables);
  record["wall_seconds"] = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  record["grid_wall_seconds"] = grid_wall;
  out["between_points"] = record;

  out["slews"] = checked.grid.slews;
  for (auto& output : out["outputs"]) output["loads"] = checked.grid.loads(output["pin"].get<std::string>());
  for (size_t n = 0; n < arcs.size(); ++n) {
    json arc{{"output", arcs[n].output}, {"related", arcs[n].related}, {"when", arcs[n].when}, {"sense", arcs[n].sense()}};
    for (size_t kind = 0; kind < std::size(table_kinds); ++kind)
      arc[table_kinds[kind]] = table_values(checked.grid, checked.known, std::size(table_kinds) * n + kind);
    out["arcs"].push_back(arc);
  }
  for (auto& output : out["outputs"]) {
    double slowest = 0;
    for (const auto& arc : out["arcs"])
      if (arc["output"] == output["pin"])
        for (const char* name : {"rise_transition", "fall_transition"}) slowest = std::max(slowest, arc[name].back().back().get<double>());
    output["transition_at_max_capacitance"] = slowest;
  }
  return out;
}

}  // namespace opgate::timing
