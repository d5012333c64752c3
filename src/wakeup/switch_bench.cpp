#include "wakeup/switch_bench.h"

#include <stdexcept>

#include <nlohmann/json.hpp>

#include "cluster/bench.h"
#include "cluster/census.h"
#include "cluster/direct.h"
#include "wakeup/r1.h"
#include "wakeup/switched.h"
#include "files.h"
#include "parallel.h"
#include "wakeup/switches.h"

namespace opgate::cluster {

using nlohmann::json;


json bench_header(const Context& context, const std::filesystem::path& netlist_file, const std::string& top, const std::string& scope) {
  return {{"top", top},
          {"netlist", netlist_file.string()},
          {"corner", context.corner.name},
          {"view", context.view},
          {"scope", scope},
          {"vdd", context.corner.vdd},
          {"temp", context.corner.temp},
          {"vsleep", 0.0},
          {"options", context.options}};
}

std::vector<std::string> switch_vectors(const std::string& scope) {
  if (scope == "ci") return {"a=0xA5,b=0x3C"};
  if (scope == "release") return fixed_vectors;
  throw std::invalid_argument("unknown scope '" + scope + "' (known: ci, release)");
}

BenchInputs read_bench_inputs(const Context& context, const std::filesystem::path& switch_list, const std::filesystem::path& netlist_file,
                              const std::string& top, const std::string& scope, const std::vector<std::string>& vectors) {
  BenchInputs in;
  in.list = switches::read_switches(switch_list);
  in.chosen = switches::in_scope(in.list, scope);
  switches::check_bins(context, in.list.all);
  in.netlist = read_mapped(netlist_file, top, context.catalog, context.kit.cell_prefix);
  in.results = read_cell_results(context.results_folder(), in.netlist);
  in.cases = vector_cases(context, in.netlist, vectors);
  return in;
}

json switch_bench(const Context& context, const std::filesystem::path& switch_list, const std::filesystem::path& netlist_file,
                  const std::string& top, const std::string& scope, const std::vector<std::string>& vectors, int jobs) {
  const double vdd = context.corner.vdd;
  const auto inputs = read_bench_inputs(context, switch_list, netlist_file, top, scope, vectors);
  const auto& list = inputs.list;
  const auto& chosen = inputs.chosen;
  const auto& netlist = inputs.netlist;
  const auto& results = inputs.results;
  const auto& cases = inputs.cases;

  // the switch table, which is cheap, for every listed switch, then one deck per device type and vector
  const auto table = switches::characterise(context, list.all, jobs);
  const auto operating = operating_points(context, netlist, cases, chosen, jobs);

  // model against the operating point
  std::vector<R1Point> compared;
  json points = json::array(), failed = json::array(), decks = json::array();
  for (size_t task = 0; task < operating.runs.size(); ++task) {
    const auto& run = operating.runs[task];
    const auto& entry = cases[task % cases.size()];
    auto profile = [&](double volts) { return summed_current(entry.census, results, volts, vdd); };
    if (!operating.failures[task].empty()) {
      for (const auto& sw : operating.groups[task / cases.size()]) {
        const auto model = steady_state(profile, switches::find(table, sw).rlin, vdd);
        const std::string label = sw.label() + ", " + vector_text(entry.vector);
        failed.push_back(label + ": the operating point deck of its device type failed: " + operating.failures[task]);
        points.push_back({{"switch", sw.label()},
                          {"device", sw.device},
                          {"width", sw.width},
                          {"length", sw.length},
                          {"vector", vector_text(entry.vector)},
                          {"rlin", switches::find(table, sw).rlin},
                          {"profile_at_vdd", profile(vdd)},
                          {"model_r1", model.r1},
                          {"model_drop", model.drop},
                          {"failed", true},
                          {"failure", operating.failures[task]}});
      }
      continue;
    }
    decks.push_back({{"device", run.device},
                     {"vector", run.vector},
                     {"key", run.key},
                     {"from_cache", run.from_cache},
                     {"widths", run.points.size()},
                     {"load_seconds", run.outcome.load_seconds},
                     {"run_seconds", run.outcome.run_seconds},
                     {"gmin_stepped", run.outcome.gmin_stepped}});
    for (const auto& point : run.points) {
      const auto& characterised = switches::find(table, point.sw);
      const auto model = steady_state(profile, characterised.rlin, vdd);
      const std::string label = point.sw.label() + ", " + run.vector;
      json row{{"switch", point.sw.label()},
               {"device", point.sw.device},
               {"width", point.sw.width},
               {"length", point.sw.length},
               {"vector", run.vector},
               {"rlin", characterised.rlin},
               {"profile_at_vdd", profile(vdd)},
               {"model_r1", model.r1},
               {"model_drop", model.drop},
               {"looser_r1", point.looser_r1},
               {"direct_r1", point.tighter_r1},
               {"looser_drop", vdd - point.looser_r1},
               {"direct_drop", point.move.drop},
               {"move_pct", 100 * point.move.move},
               {"key", run.key}};
      if (!point.move.held()) {
        failed.push_back(label + ": the drop moved by " + std::to_string(100 * point.move.move) + "% between the two tolerances");
        row["failed"] = true;
        points.push_back(row);
        continue;
      }
      R1Point entry{label, model.r1, point.tighter_r1, model.drop, point.move.drop};
      row["r1_error_pct"] = 100 * entry.r1_error();
      row["drop_error_pct"] = 100 * entry.drop_error();
      compared.push_back(entry);
      points.push_back(row);
    }
  }

  // the table goes out once every deck has run, so a run stopped on the way leaves the old one
  write_results(switches::results_file(context), switches::to_results(context, "release", table));

  json out = bench_header(context, netlist_file, top, scope);
  out.update({{"tolerances", {{"looser", r1_tolerance(context.options).looser}, {"tighter", r1_tolerance(context.options).tighter}}},
           {"tolerance_move_limit_pct", 100 * tolerance_move_limit},
           {"points", points},
           {"decks", decks},
           {"failed", failed}});
  if (!compared.empty()) {
    const auto r1 = worst_of(compared, &R1Point::r1_error);
    const auto drop = worst_of(compared, &R1Point::drop_error);
    out["worst_r1"] = {{"label", compared[r1.index].label}, {"error_pct", 100 * r1.error}};
    out["worst_drop"] = {{"label", compared[drop.index].label}, {"error_pct", 100 * drop.error}};
  }
  return out;
}

}  // namespace opgate::cluster
