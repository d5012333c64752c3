#include "wakeup/wakeup_bench.h"

#include <algorithm>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "cluster/census.h"
#include "cluster/direct.h"
#include "wakeup/r1.h"
#include "wakeup/switch_bench.h"
#include "wakeup/switched.h"
#include "wakeup/wake_run.h"
#include "wakeup/wakeup.h"
#include "files.h"
#include "kit.h"
#include "parallel.h"
#include "wakeup/switches.h"

namespace opgate::cluster {

using nlohmann::json;


namespace {

json entry_json(const ErrorEntry& entry, double paper_pct) {
  return {{"label", entry.label}, {"model", entry.model}, {"measured", entry.measured}, {"error_pct", 100 * entry.error()},
          {"miss", 100 * entry.error() > paper_pct}};
}

}  // namespace

json wakeup_bench(const Context& context, const std::filesystem::path& switch_list, const std::filesystem::path& netlist_file,
                  const std::string& top, const std::string& scope, const std::vector<std::string>& vectors, int jobs) {
  const double vdd = context.corner.vdd;
  const double vsleep = 0;

  // every input is read and checked before any deck runs
  const auto inputs = read_bench_inputs(context, switch_list, netlist_file, top, scope, vectors);
  const auto& list = inputs.list;
  const auto& chosen = inputs.chosen;
  const auto& netlist = inputs.netlist;
  const auto& results = inputs.results;
  const auto& vector_runs = inputs.cases;
  const auto load = cluster_load(context, netlist, results);

  // the whole list, as the switch bench runs it, so that its decks come from the cache
  const auto table = switches::characterise(context, list.all, jobs);

  // the direct r1 of each switch and vector, one deck per device type as the switch bench runs it
  const auto operating = operating_points(context, netlist, vector_runs, chosen, jobs);

  // the closed form of each switch and vector
  struct Case {
    switches::Switch sw;
    size_t vector = 0;
    double rlin = 0;
    double direct_r1 = 0;
    SteadyState model;
    ClosedForm form;
  };
  std::vector<Case> cases;
  json failed = json::array(), points = json::array();
  for (size_t task = 0; task < operating.runs.size(); ++task) {
    const size_t v = task % vector_runs.size();
    auto profile = [&](double volts) { return summed_current(vector_runs[v].census, results, volts, vdd); };
    // without a direct r1 there is no level to time the wakeup to
    auto without_r1 = [&](const switches::Switch& sw, const std::string& message) {
      const double rlin = switches::find(table, sw).rlin;
      const auto model = steady_state(profile, rlin, vdd, vsleep);
      const auto form = closed_form(rlin, load.ours, model.r1, vsleep, vdd);
      failed.push_back(message);
      points.push_back({{"switch", sw.label()}, {"device", sw.device}, {"width", sw.width}, {"length", sw.length},
                        {"vector", vector_text(vector_runs[v].vector)}, {"rlin", rlin}, {"cl", load.ours}, {"model_r1", model.r1},
                        {"tau", form.tau}, {"model_twu", form.twu}, {"model_ewu", form.ewu}, {"failed", message}});
    };
    if (!operating.failures[task].empty()) {
      for (const auto& sw : operating.groups[task / vector_runs.size()])
        without_r1(sw, sw.label() + ", " + vector_text(vector_runs[v].vector) + ": no direct r1, because the operating point deck failed: " +
                           operating.failures[task]);
      continue;
    }
    for (const auto& point : operating.runs[task].points) {
      if (!point.move.held()) {
        without_r1(point.sw, point.sw.label() + ", " + vector_text(vector_runs[v].vector) + ": no direct r1, because its drop moved by " +
                                 std::to_string(100 * point.move.move) + "% between the two tolerances");
        continue;
      }
      Case entry;
      entry.sw = point.sw;
      entry.vector = v;
      entry.rlin = switches::find(table, point.sw).rlin;
      entry.direct_r1 = point.tighter_r1;
      entry.model = steady_state(profile, entry.rlin, vdd, vsleep);
      entry.form = closed_form(entry.rlin, load.ours, entry.model.r1, vsleep, vdd);
      cases.push_back(entry);
    }
  }

  // the transients; a failed one is named and gives no figure
  std::vector<WakeupRun> runs(cases.size());
  std::vector<std::string> failures(cases.size());
  in_parallel(cases.size(), jobs, [&](size_t k) {
    const auto& entry = cases[k];
    try {
      runs[k] = run_wakeup(context, netlist, vector_runs[entry.vector].evaluation, vector_runs[entry.vector].vector, entry.sw, entry.direct_r1,
                           entry.form);
    } catch (const ngspice::SimulationError& error) {
      failures[k] = one_line(error.what());
    }
  });

  std::vector<ErrorEntry> twu, ewu;
  std::vector<R1Point> r1;
  for (size_t k = 0; k < cases.size(); ++k) {
    const auto& entry = cases[k];
    const std::string label = entry.sw.label() + ", " + vector_text(vector_runs[entry.vector].vector);
    json row{{"switch", entry.sw.label()},
             {"device", entry.sw.device},
             {"width", entry.sw.width},
             {"length", entry.sw.length},
             {"vector", vector_text(vector_runs[entry.vector].vector)},
             {"rlin", entry.rlin},
             {"cl", load.ours},
             {"model_r1", entry.model.r1},
             {"direct_r1", entry.direct_r1},
             {"tau", entry.form.tau},
             {"model_twu", entry.form.twu},
             {"model_ewu", entry.form.ewu}};
    if (!failures[k].empty()) {
      failed.push_back(failures[k]);
      row["failed"] = failures[k];
      points.push_back(row);
      continue;
    }
    const auto& run = runs[k];
    r1.push_back({label, entry.model.r1, entry.direct_r1, vdd - entry.model.r1, vdd - entry.direct_r1});
    twu.push_back({label, entry.form.twu, run.twu});
    ewu.push_back({label, entry.form.ewu, run.ewu});
    row.update({{"twu", run.twu},
                {"ewu", run.ewu},
                {"twu_error_pct", 100 * twu.back().error()},
                {"ewu_error_pct", 100 * ewu.back().error()},
                {"t50", run.t50},
                {"t99", run.t99},
                {"inrush_peak", run.inrush.value},
                {"inrush_time", run.inrush.time},
                {"end_time", run.end_time},
                {"end_rail", run.end_rail},
                {"step", run.step},
                {"key", run.key},
                {"from_cache", run.from_cache},
                {"load_seconds", run.outcome.load_seconds},
                {"run_seconds", run.outcome.run_seconds},
                {"rail", {{"time", run.rail.time}, {"volts", run.rail.values}}}});
    points.push_back(row);
  }

  json out = bench_header(context, netlist_file, top, scope);
  out.update({{"cl", {{"ours", load.ours}, {"kit", load.kit}}},
           {"sleep_edge", {{"start", sleep_edge_start}, {"fall", sleep_edge}}},
           {"steps_per_tau", steps_per_tau},
           {"paper_twu_error_pct", paper_twu_error_pct},
           {"paper_ewu_error_pct", paper_ewu_error_pct},
           {"points", points},
           {"failed", failed}});
  if (!twu.empty()) {
    json twu_rows = json::array(), ewu_rows = json::array();
    for (const auto& entry : twu) twu_rows.push_back(entry_json(entry, paper_twu_error_pct));
    for (const auto& entry : ewu) ewu_rows.push_back(entry_json(entry, paper_ewu_error_pct));
    const auto worst = worst_of(r1, &R1Point::r1_error);
    out["worst_r1"] = {{"label", r1[worst.index].label}, {"error_pct", 100 * worst.error}};
    out["twu"] = {{"mean_error_pct", 100 * mean_error(twu)}, {"entries", twu_rows}};
    out["ewu"] = {{"mean_error_pct", 100 * mean_error(ewu)}, {"entries", ewu_rows}};
  }
  return out;
}

}  // namespace opgate::cluster
