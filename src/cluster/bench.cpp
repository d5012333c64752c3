#include "cluster/bench.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "cluster/census.h"
#include "cluster/direct.h"
#include "cluster/netlist.h"
#include "kit.h"
#include "parallel.h"

namespace opgate::cluster {

using nlohmann::json;

namespace {

json compared_json(const Compared& point) {
  return json{{"vector", point.vector}, {"volts", point.volts}, {"model", point.model}, {"direct", point.direct},
              {"error_pct", 100 * point.error()}};
}

std::string trimmed(const std::string& text) {
  const auto begin = text.find_first_not_of(" \t");
  if (begin == std::string::npos) return "";
  return text.substr(begin, text.find_last_not_of(" \t") - begin + 1);
}

}  // namespace

std::vector<double> parse_volts(const std::string& text, double vdd) {
  const std::string quoted = "--volts \"" + text + "\"";
  if (trimmed(text).empty()) throw std::runtime_error("--volts is empty; give rail voltages in volts, such as 0.9,1.35");

  std::vector<double> out;
  std::istringstream items(text + ",");
  for (std::string item; std::getline(items, item, ',');) {
    item = trimmed(item);
    if (item.empty()) throw std::runtime_error(quoted + " has an empty item");
    char* end = nullptr;
    errno = 0;
    const double volts = std::strtod(item.c_str(), &end);
    if (end != item.c_str() + item.size() || errno != 0 || !std::isfinite(volts))
      throw std::runtime_error(quoted + ": '" + item + "' is not a voltage in volts");
    if (!(volts > 0 && volts <= vdd))
      throw std::runtime_error(quoted + ": " + item + " V lies outside (0, " + format_number(vdd) + "] V");
    if (std::find(out.begin(), out.end(), volts) != out.end()) throw std::runtime_error(quoted + " gives " + item + " V twice");
    out.push_back(volts);
  }
  return out;
}

json cluster_leakage(const Context& context, const std::filesystem::path& netlist_file, const std::string& top,
                     const std::vector<std::string>& vectors, const std::vector<double>& volts, int jobs) {
  const double vdd = context.corner.vdd;
  const Netlist netlist = read_mapped(netlist_file, top, context.catalog, context.kit.cell_prefix);
  std::vector<std::map<std::string, std::uint64_t>> parsed;
  for (const auto& text : vectors) parsed.push_back(parse_vector(text, netlist));
  const auto results = read_cell_results(context.results_folder(), netlist);
  const double tolerance = level_tolerance(context.corner.temp);

  // load capacitance, ours and the kit's
  const auto load = cluster_load(context, netlist, results);
  json pins = json::array();
  for (const auto& pin : load.pins)
    pins.push_back({{"cell", pin.cell}, {"pin", pin.pin}, {"instances", pin.instances}, {"ours", pin.ours}, {"kit", pin.kit}});

  json out{{"top", top},
           {"netlist", netlist_file.string()},
           {"corner", context.corner.name},
           {"view", context.view},
           {"vdd", vdd},
           {"temp", context.corner.temp},
           {"options", context.options},
           {"instances", netlist.instances.size()},
           {"level_tolerance", tolerance},
           {"load_capacitance", {{"ours", load.ours}, {"kit", load.kit}, {"pins", pins}}},
           {"vectors", json::array()}};

  // direct and replay decks
  std::vector<Evaluation> evaluations(parsed.size());
  std::vector<DirectRun> runs(parsed.size());
  for (size_t v = 0; v < parsed.size(); ++v) {
    evaluations[v] = evaluate(netlist, context.catalog, parsed[v]);
  }
  // Each vector's points run as two decks of alternate points, so that three vectors spread
  // evenly over two workers. A single point makes a single deck.
  if (volts.empty()) throw std::invalid_argument("the cluster bench needs at least one rail voltage");
  const size_t parts = std::min<size_t>(2, volts.size());
  std::vector<std::vector<double>> part_volts(parts);
  for (size_t k = 0; k < volts.size(); ++k) part_volts[k % parts].push_back(volts[k]);
  std::vector<DirectRun> part_runs(parsed.size() * parts);
  in_parallel(part_runs.size(), jobs, [&](size_t task) {
    const size_t v = task / parts;
    part_runs[task] = run_direct(context, netlist, evaluations[v], parsed[v], part_volts[task % parts]);
  });
  for (size_t v = 0; v < parsed.size(); ++v)
    runs[v] = join_runs({part_runs.begin() + v * parts, part_runs.begin() + (v + 1) * parts}, volts);

  std::vector<Compared> inside;
  std::vector<Compared> outside;
  for (size_t v = 0; v < parsed.size(); ++v) {
    const auto rows = census(netlist, evaluations[v], context.catalog);
    const auto& run = runs[v];
    const auto floor = domain_floor(run.points, tolerance);

    std::vector<Compared> compared;
    json points = json::array();
    for (const auto& point : run.points) {
      Compared entry{run.vector, point.rail, summed_current(rows, results, point.rail, vdd), point.current};
      compared.push_back(entry);
      double offset = 0;
      std::string farthest;
      for (const auto& net : point.nets) {
        const double away = std::abs(net.volts - (net.level ? point.rail : 0.0));
        if (away > offset) {
          offset = away;
          farthest = net.node;
        }
      }
      auto row = compared_json(entry);
      row["in_domain"] = floor && point.rail >= *floor;
      row["largest_net_offset"] = offset;
      row["farthest_net"] = farthest;
      row["ground_current"] = point.ground_current;
      row["rail_current"] = point.rail_current;
      points.push_back(row);
    }
    const auto worst = worst_point(compared, floor);
    if (worst.worst) inside.push_back(*worst.worst);
    outside.insert(outside.end(), worst.outside.begin(), worst.outside.end());

    json census_rows = json::array();
    for (const auto& row : rows) census_rows.push_back({{"cell", row.cell}, {"when", row.when}, {"count", row.count}});
    json ports = json::object();
    for (const auto& [port, bits] : netlist.outputs) ports[port] = port_value(netlist, evaluations[v], port);
    out["vectors"].push_back({{"vector", run.vector},
                              {"outputs", ports},
                              {"census", census_rows},
                              {"domain_floor", floor ? json(*floor) : json(nullptr)},
                              {"worst", worst.worst ? compared_json(*worst.worst) : json(nullptr)},
                              {"points", points},
                              {"run", {{"key", run.key},
                                       {"from_cache", run.from_cache},
                                       {"gmin_stepped", run.outcome.gmin_stepped},
                                       {"replay_key", run.replay_key},
                                       {"replay_gmin_stepped", run.replay.gmin_stepped},
                                       {"replay_load_seconds", run.replay.load_seconds},
                                       {"replay_run_seconds", run.replay.run_seconds},
                                       {"load_seconds", run.outcome.load_seconds},
                                       {"run_seconds", run.outcome.run_seconds}}}});
  }

  if (inside.empty()) throw std::runtime_error(top + ": no unseen point of any vector lies inside the method's domain");
  const auto overall = worst_point(inside, 0.0);
  out["worst"] = compared_json(*overall.worst);
  json listed = json::array();
  for (const auto& point : outside) listed.push_back(compared_json(point));
  out["outside_domain"] = listed;
  return out;
}

}  // namespace opgate::cluster
