#include "paths/bench.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "cluster/direct.h"
#include "cluster/netlist.h"
#include "wakeup/switched.h"
#include "kit.h"
#include "parallel.h"
#include "paths/sensitise.h"
#include "paths/sta.h"
#include "paths/transient.h"
#include "timing/nldm.h"

namespace fs = std::filesystem;

namespace opgate::paths {

using nlohmann::json;

double PathError::error() const {
  if (!(spice > 0)) return std::numeric_limits<double>::infinity();
  return std::abs(sta - spice) / spice;
}

std::size_t worst_error(const std::vector<PathError>& entries) {
  if (entries.empty()) throw std::invalid_argument("no path delay to pick the worst of");
  std::size_t worst = 0;
  for (std::size_t k = 1; k < entries.size(); ++k)
    if (entries[k].error() > entries[worst].error()) worst = k;
  return worst;
}

double input_ramp(const fs::path& liberty) {
  const auto thresholds = timing::header_thresholds(read_liberty_header(liberty));
  if (thresholds.input != 0.5 || thresholds.output != 0.5)
    throw std::runtime_error(liberty.string() + ": the delay thresholds are not 50%, which the transient measures");
  return input_slew / (thresholds.slew_high - thresholds.slew_low);
}

double transient_window(const std::map<std::string, StaPath>& edges) {
  return path_window(std::max(edges.at(edge_names[0]).delay, edges.at(edge_names[1]).delay));
}

json paths_bench(const Context& context, const fs::path& pairs_file, const fs::path& netlist_file, const std::string& top, int jobs) {
  const auto pairs = read_pairs(pairs_file);
  const auto netlist = cluster::read_mapped(netlist_file, top, context.catalog, context.kit.cell_prefix);
  std::vector<Sensitised> paths;
  for (const auto& pair : pairs) paths.push_back(sensitise(netlist, context.catalog, pair));
  auto verilog = netlist_file;
  verilog.replace_extension(".v");
  if (!fs::is_regular_file(verilog)) throw std::runtime_error("no mapped Verilog " + verilog.string() + " beside " + netlist_file.string());
  const auto liberty = context.merged_library();
  if (!fs::is_regular_file(liberty)) throw std::runtime_error("no merged Liberty " + liberty.string() + "; run make lib");
  const double ramp = input_ramp(liberty);

  // every pair timed by OpenSTA before any transient
  std::vector<std::map<std::string, StaPath>> timed;
  const auto sta_folder = context.cluster_folder() / (top + "_paths");
  for (const auto& path : paths) {
    const auto reports = run_sta(context.root, liberty, verilog, top, path, input_slew, output_load, sta_folder);
    std::map<std::string, StaPath> edges;
    for (int e = 0; e < 2; ++e) edges[edge_names[e]] = sta_path(reports.at(edge_names[e]), path, e == 1);
    timed.push_back(edges);
  }

  std::vector<PathRun> runs(paths.size());
  std::vector<std::string> failures(paths.size());
  in_parallel(paths.size(), jobs, [&](std::size_t k) {
    try {
      runs[k] = run_path(context, netlist, paths[k], ramp, output_load, transient_window(timed[k]));
    } catch (const std::runtime_error& error) {
      failures[k] = cluster::one_line(error.what());
    }
  });

  std::vector<PathError> delays, stages;
  json rows = json::array(), failed = json::array();
  for (std::size_t k = 0; k < paths.size(); ++k) {
    const auto& path = paths[k];
    json stage_rows = json::array();
    for (const auto& stage : path.stages)
      stage_rows.push_back({{"instance", stage.name}, {"cell", stage.cell}, {"input", stage.input}, {"output", stage.output},
                            {"when", stage.when}, {"sense", stage.positive ? "positive_unate" : "negative_unate"}, {"rises_first_edge", stage.rises}});
    json row{{"name", path.pair.name},
             {"about", path.pair.about},
             {"first", cluster::vector_text(path.first)},
             {"second", cluster::vector_text(path.second)},
             {"toggle", path.pair.toggle.text()},
             {"output", path.pair.output.text()},
             {"input_rises", path.input_rises},
             {"still_nets", path.still.size()},
             {"toggling_nets", path.toggling.size()},
             {"other_outputs", path.other_outputs},
             {"stages", stage_rows}};
    if (!failures[k].empty()) {
      row["failed"] = failures[k];
      failed.push_back("pair " + path.pair.name + ": " + failures[k]);
      rows.push_back(row);
      continue;
    }
    const auto& run = runs[k];
    json edges = json::array();
    for (int e = 0; e < 2; ++e) {
      const auto& sta = timed[k].at(edge_names[e]);
      const auto& spice = run.edges[e];
      const std::string label = path.pair.name + ", " + edge_names[e] + " edge (" + path.pair.toggle.text() +
                                ((path.input_rises != (e == 1)) ? " rising" : " falling") + ")";
      delays.push_back({label, sta.delay, spice.delay});
      json stage_edges = json::array();
      for (std::size_t s = 0; s < path.stages.size(); ++s) {
        const auto& stage = path.stages[s];
        stages.push_back({label + ", stage " + std::to_string(s + 1) + " " + stage.name + " " + stage.input + " to " + stage.output,
                          sta.stages[s].delay, spice.stages[s]});
        stage_edges.push_back({{"sta", sta.stages[s].delay},
                               {"spice", spice.stages[s]},
                               {"error_pct", 100 * stages.back().error()},
                               {"input_slew", sta.stages[s].slew},
                               {"load", sta.stages[s].load},
                               {"output_slew", sta.stages[s].output_slew},
                               {"spice_crossing", spice.crossings[s + 1]}});
      }
      edges.push_back({{"edge", edge_names[e]},
                       {"input_rises", path.input_rises != (e == 1)},
                       {"sta", sta.delay},
                       {"spice", spice.delay},
                       {"error_pct", 100 * delays.back().error()},
                       {"side_excursion", {{"volts", spice.side.volts}, {"pin", spice.side.net}}},
                       {"stages", stage_edges}});
    }
    row.update({{"edges", edges},
                {"transient", {{"key", run.key}, {"from_cache", run.from_cache}, {"load_seconds", run.outcome.load_seconds},
                               {"run_seconds", run.outcome.run_seconds}, {"step", run.step}, {"stop", run.stop}}}});
    rows.push_back(row);
  }

  json out{{"top", top},
           {"netlist", netlist_file.string()},
           {"verilog", verilog.string()},
           {"liberty", liberty.string()},
           {"pairs_file", pairs_file.string()},
           {"corner", context.corner.name},
           {"view", context.view},
           {"vdd", context.corner.vdd},
           {"temp", context.corner.temp},
           {"options", context.options},
           {"input_slew", input_slew},
           {"ramp", ramp},
           {"load", output_load},
           {"pairs", rows},
           {"failed", failed}};
  if (!delays.empty()) {
    const auto worst = worst_error(delays);
    const auto stage = worst_error(stages);
    out["worst"] = {{"label", delays[worst].label}, {"sta", delays[worst].sta}, {"spice", delays[worst].spice},
                    {"error_pct", 100 * delays[worst].error()}};
    out["worst_stage"] = {{"label", stages[stage].label}, {"sta", stages[stage].sta}, {"spice", stages[stage].spice},
                          {"error_pct", 100 * stages[stage].error()}};
  }
  return out;
}

}  // namespace opgate::paths
