#include <algorithm>
#include <chrono>
#include <csignal>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>

#include <CLI/CLI.hpp>
#include <nlohmann/json.hpp>

#include "leakage/characterise.h"
#include "cluster/bench.h"
#include "cluster/summary.h"
#include "wakeup/switch_bench.h"
#include "wakeup/wakeup_bench.h"
#include "paths/bench.h"
#include "context.h"
#include "extract/extract.h"
#include "files.h"
#include "leakage/leakage.h"
#include "leakage/library.h"
#include "ngspice/session.h"
#include "leakage/replay.h"
#include "wakeup/switches.h"
#include "timing/nldm.h"

namespace fs = std::filesystem;

namespace {

// The options each bench takes besides --corner and --view, and why it refuses the others. A
// reason keyed "" stands for every option the bench does not take and has no reason of its own.
struct BenchOptions {
  std::string bench;
  std::vector<std::string> takes;
  std::map<std::string, std::string> reasons;
};

const std::vector<BenchOptions> bench_options = {
    {"leakage", {"--header"}, {{"", "it judges the written library alone"}}},
    {"cluster",
     {"--netlist", "--top", "--vector", "--volts", "--scope", "--jobs"},
     {{"--header", "its direct runs load the product's model section"}, {"--pairs", "its vectors are given by --vector"}}},
    {"switches",
     {"--netlist", "--top", "--vector", "--scope", "--jobs"},
     {{"--header", "its decks load the product's model section"},
      {"--volts", "the rail is solved and simulated, not swept"},
      {"--pairs", "its vectors are given by --vector"}}},
    {"wakeup",
     {"--netlist", "--top", "--vector", "--scope", "--jobs"},
     {{"--header", "its decks load the product's model section"},
      {"--volts", "the rail is solved and simulated, not swept"},
      {"--pairs", "its vectors are given by --vector"}}},
    {"paths",
     {"--netlist", "--top", "--pairs", "--jobs"},
     {{"--header", "its transients load the product's model section"},
      {"--vector", "its vectors are the pairs file's"},
      {"--volts", "its transients run at Vdd"},
      {"--scope", "the paths have one scope"}}},
};

const BenchOptions& options_of(const std::string& bench) {
  for (const auto& row : bench_options)
    if (row.bench == bench) return row;
  throw std::logic_error("bench " + bench + " has no row in the option table");
}

// Throws for the first given option that the bench does not take
void check_bench_options(const std::string& bench, const std::vector<const CLI::Option*>& options) {
  const auto& row = options_of(bench);
  for (const auto* option : options) {
    const std::string name = option->get_name();
    if (!option->count() || std::find(row.takes.begin(), row.takes.end(), name) != row.takes.end()) continue;
    auto reason = row.reasons.find(name);
    if (reason == row.reasons.end()) reason = row.reasons.find("");
    throw std::runtime_error("bench " + bench + " takes no " + name + (reason == row.reasons.end() ? "" : "; " + reason->second));
  }
}

std::string bench_help() {
  std::string text = "Options of each bench besides --corner and --view:\n";
  for (const auto& row : bench_options) {
    text += "  " + row.bench + std::string(9 - row.bench.size(), ' ');
    for (const auto& option : row.takes) text += " " + option;
    text += "\n";
  }
  return text;
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"opgate: leakage characterisation and wakeup bench for power-gated sky130 logic"};
  app.require_subcommand(1);
  std::string kit = "sky130hd", root = ".", options = opgate::baseline_options;
  app.add_option("--kit", kit, "process kit")->capture_default_str();
  app.add_option("--root", root, "project root")->capture_default_str();
  app.add_option("--options", options, "ngspice option string")->capture_default_str();

  std::string corner = "tt", cell_name, header_file, made_by = "made by opgate liberty", view = "plain";
  std::vector<std::string> cells;
  auto add_view = [&view](CLI::App* command) {
    command->add_option("--view", view, "netlist view: plain (the kit's SPICE) or extracted (build/extract/CELL.spice)")->capture_default_str();
  };

  auto* characterise = app.add_subcommand("characterise", "leakage sweeps, fits and pin capacitance of one cell");
  characterise->add_option("corner", corner)->required();
  characterise->add_option("cell", cell_name)->required();
  add_view(characterise);

  auto* timing = app.add_subcommand("timing", "NLDM delay and slew tables of one cell that the leakage rules keep");
  timing->add_option("corner", corner)->required();
  timing->add_option("cell", cell_name)->required();
  add_view(timing);
  int jobs = 1;
  timing->add_option("--jobs", jobs, "ngspice workers at once")->capture_default_str()->check(CLI::Range(1, 64));

  auto* liberty = app.add_subcommand("liberty", "merged Liberty of the characterised cells that pass, with its fragments, as one set");
  liberty->add_option("corner", corner)->required();
  liberty->add_option("cells", cells)->required();
  liberty->add_option("--made-by", made_by, "first line of the merged file");
  add_view(liberty);

  std::string netlist_file, top, volts_text;
  std::vector<std::string> vectors;

  auto* bench = app.add_subcommand("bench", "figures for signoff's [[spec]] rows, as name = value");
  std::string bench_name;
  std::vector<std::string> bench_names;
  for (const auto& row : bench_options) bench_names.push_back(row.bench);
  bench->add_option("name", bench_name)->required()->check(CLI::IsMember(bench_names));
  bench->add_option("--corner", corner)->capture_default_str();
  add_view(bench);
  auto* bench_header_option = bench->add_option("--header", header_file, "model header to use in fresh runs (signoff's $SIGNOFF_HEADER)");
  std::string scope = "ci";
  auto* bench_scope_option = bench->add_option("--scope", scope, "ci or release (signoff's $scope)")
                          ->capture_default_str()
                          ->check(CLI::IsMember({"ci", "release"}));
  int bench_jobs = 1;
  auto* bench_jobs_option =
      bench->add_option("--jobs", bench_jobs, "ngspice workers at once")->capture_default_str()->check(CLI::Range(1, 64));
  auto* bench_netlist = bench->add_option("--netlist", netlist_file, "Yosys JSON of make map (default build/mult8/mult8.json)");
  auto* bench_top = bench->add_option("--top", top, "top module of the netlist (default mult8)");
  auto* bench_vectors = bench->add_option("--vector", vectors,
                                          "input values, e.g. a=0xA5,b=0x3C; may be repeated (default the three fixed vectors, "
                                          "or a=0xA5,b=0x3C for switches and wakeup at scope ci)");
  auto* bench_volts = bench->add_option("--volts", volts_text, "rail voltages in place of the 44 unseen points, e.g. 0.9,1.35");
  std::string pairs_file;
  auto* bench_pairs = bench->add_option("--pairs", pairs_file, "vector pairs file (default designs/mult8/paths.toml)");
  bench->footer(bench_help());

  auto* check = app.add_subcommand("check-leakage", "every Liberty leakage_power value against a fresh operating point");
  check->add_option("corner", corner)->required();
  check->add_option("--header", header_file, "model header to use in fresh runs");
  add_view(check);

  auto* cluster = app.add_subcommand("cluster", "state census, load capacitance and summed leakage of a mapped netlist");
  cluster->add_option("corner", corner)->required();
  cluster->add_option("--netlist", netlist_file, "Yosys JSON of make map, e.g. build/mult8/mult8.json")->required();
  cluster->add_option("--top", top, "top module")->required();
  add_view(cluster);
  cluster->add_option("--vector", vectors, "input values, e.g. a=0xA5,b=0x3C; may be repeated")->required();
  auto* cluster_volts = cluster->add_option("--volts", volts_text, "rail voltages of the summed profile, e.g. 0.9,1.35,1.8 (default vdd)");

  auto* switches = app.add_subcommand("switches", "on and off IV curves, Rlin and Ioff of the header switches of designs/switches.toml");
  switches->add_option("corner", corner)->required();
  std::string switch_scope = "release";
  switches->add_option("--scope", switch_scope, "ci (the two switches of [scope.ci]) or release (every switch)")
      ->capture_default_str()
      ->check(CLI::IsMember({"ci", "release"}));
  int switch_jobs = 1;
  switches->add_option("--jobs", switch_jobs, "ngspice workers at once, one per device type")->capture_default_str()->check(CLI::Range(1, 64));

  auto* extract = app.add_subcommand("extract", "extracted netlist of kit cells from their layout, checked against the kit netlist");
  std::vector<std::string> extract_cells;
  std::string magic = "magic";
  extract->add_option("cells", extract_cells)->required();
  extract->add_option("--magic", magic, "magic program")->capture_default_str();

  CLI11_PARSE(app, argc, argv);
  opgate::ngspice::forward_signals();

  try {
    opgate::ngspice::check_worker_limit();
    if (*bench)
      check_bench_options(bench_name, {bench_header_option, bench_scope_option, bench_jobs_option, bench_netlist, bench_top, bench_vectors,
                                       bench_volts, bench_pairs});

    // needs only the kit, so it runs before the catalog and corner are read
    if (*extract) {
      const auto kit_files = opgate::kit_by_name(kit);
      int failed = 0;
      for (const auto& name : extract_cells) {
        try {
          auto inputs = opgate::extract::kit_inputs(kit_files, name, root);
          inputs.magic = magic;
          const auto folder = fs::path(root) / "build" / "extract";
          const auto result = opgate::extract::extract_cell(inputs, folder / inputs.cell, folder / (inputs.cell + ".spice"));
          char said[160];
          std::snprintf(said, sizeof said, "extract %s: %zu devices, %zu capacitors, done in %.2f s", inputs.cell.c_str(),
                        result.body.fets.size(), result.body.capacitors.size(), result.seconds);
          opgate::ngspice::progress(said);
        } catch (const std::exception& error) {
          opgate::ngspice::progress(std::string("extract failed: ") + error.what());
          ++failed;
        }
      }
      return failed ? 1 : 0;
    }

    auto context = opgate::make_context(root, kit, corner, options, view);

    if (*characterise) {
      const auto& cell = context.cell(cell_name);
      const auto start = std::chrono::steady_clock::now();
      const std::string label = "characterise " + corner + " " + view + " " + cell.name;
      opgate::ngspice::progress(label + ": started");
      auto result = opgate::characterise(context, cell);
      opgate::ngspice::check_interrupted();
      opgate::write_results(context.characterised(cell.name), result);
      for (const auto& failure : result["failures"]) opgate::ngspice::progress(failure.get<std::string>());
      char said[80];
      std::snprintf(said, sizeof said, ": done in %.1f s", std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
      opgate::ngspice::progress(label + said);
      return 0;
    }

    if (*timing) {
      const auto& cell = context.cell(cell_name);
      const auto start = std::chrono::steady_clock::now();
      const std::string label = "timing " + corner + " " + view + " " + cell.name;
      nlohmann::json result;
      const std::string verdict = opgate::leakage_verdict(context, cell, opgate::read_results(context.characterised(cell.name)),
                                                          opgate::kit_liberty(context.kit, context.corner));
      if (!verdict.empty()) {
        result = {{"cell", cell.name},
                  {"corner", corner},
                  {"view", view},
                  {"options", context.options},
                  {"skipped", "left out by the leakage rules: " + verdict}};
        opgate::ngspice::progress(label + ": not run, " + result["skipped"].get<std::string>());
      } else {
        opgate::ngspice::progress(label + ": started");
        result = opgate::timing::characterise_timing(context, cell, jobs);
      }
      opgate::ngspice::check_interrupted();
      opgate::write_results(context.timed(cell.name), result);
      char said[80];
      std::snprintf(said, sizeof said, ": done in %.1f s", std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
      opgate::ngspice::progress(label + said);
      return 0;
    }

    if (*liberty) {
      auto build = opgate::write_library(context, cells, made_by);
      for (const auto& name : build.written) std::cout << "written: " << name << "\n";
      for (const auto& left : build.left_out) std::cout << "left out: " << left.cell << " (" << left.reason << ")\n";
      std::cout << "library: " << context.merged_library().lexically_normal().string() << "\n";
      return 0;
    }

    // a bench's netlist: --netlist with --top, or mult8 as make map writes it
    auto bench_netlist_file = [&](const std::string& said) {
      if (bench_netlist->count() != bench_top->count()) throw std::runtime_error(said + " takes --netlist and --top together");
      if (bench_netlist->count()) return fs::path(netlist_file);
      top = "mult8";
      const auto mapped = context.root / "build" / "mult8" / "mult8.json";
      const std::string remedy =
          std::string("; run make map, or give ") + (bench_name == "paths" ? "--netlist, --top and --pairs" : "--netlist and --top");
      if (!fs::is_regular_file(mapped)) throw std::runtime_error("cannot read mapped netlist " + mapped.string() + remedy);

      // OpenSTA reads the mapped Verilog that make map writes beside the JSON
      auto verilog = mapped;
      verilog.replace_extension(".v");
      if (bench_name == "paths" && !fs::is_regular_file(verilog))
        throw std::runtime_error("cannot read mapped Verilog " + verilog.string() + remedy);
      return mapped;
    };

    if (*bench && bench_name == "cluster") {
      const fs::path netlist = bench_netlist_file("bench cluster");
      if (bench_netlist->count() && vectors.empty()) throw std::runtime_error("bench cluster --netlist " + netlist_file + " needs at least one --vector");

      // mult8 and its fixed vectors at the unseen points unless told otherwise
      const bool given = bench_volts->count() > 0;
      const auto rails = given ? opgate::cluster::parse_volts(volts_text, context.corner.vdd) : opgate::unseen_points(context.corner.vdd);
      if (vectors.empty()) vectors = opgate::cluster::fixed_vectors;

      auto result = opgate::cluster::cluster_leakage(context, netlist, top, vectors, rails, bench_jobs);
      result["scope"] = scope;
      result["rails"] = given ? "given" : "unseen";
      opgate::write_results(context.cluster_folder() / (top + "_leakage.json"), result);
      const auto& worst = result["worst"];
      std::cerr << "opgate: cluster.leakage_error_pct worst at " << worst["vector"].get<std::string>() << ", "
                << worst["volts"].get<double>() << " V\n";
      for (const auto& point : result["outside_domain"])
        std::cerr << "opgate: outside the method's domain: " << point["vector"].get<std::string>() << " at " << point["volts"].get<double>()
                  << " V, error " << point["error_pct"].get<double>() << "%\n";
      std::printf("leakage_error_pct = %.6g\n", worst["error_pct"].get<double>());
      return 0;
    }


    if (*bench && bench_name == "paths") {
      const fs::path netlist = bench_netlist_file("bench paths");
      if (bench_netlist->count() && !bench_pairs->count()) throw std::runtime_error("bench paths --netlist " + netlist_file + " needs --pairs");
      const fs::path pairs = bench_pairs->count() ? fs::path(pairs_file) : context.root / "designs" / "mult8" / "paths.toml";

      const auto result = opgate::paths::paths_bench(context, pairs, netlist, top, bench_jobs);
      opgate::write_results(context.cluster_folder() / (top + "_paths.json"), result);
      for (const auto& pair : result["pairs"]) {
        if (!pair.contains("edges")) continue;
        for (const auto& edge : pair["edges"]) {
          char line[240];
          std::snprintf(line, sizeof line, "pair %s, %s edge: %zu stages, OpenSTA %.4g ns, transient %.4g ns, error %.3g%%",
                        pair["name"].get<std::string>().c_str(), edge["edge"].get<std::string>().c_str(), pair["stages"].size(),
                        1e9 * edge["sta"].get<double>(), 1e9 * edge["spice"].get<double>(), edge["error_pct"].get<double>());
          opgate::ngspice::progress(line);
        }
      }
      for (const auto& failure : result["failed"]) opgate::ngspice::progress("failed pair: " + failure.get<std::string>());
      if (!result["failed"].empty()) throw std::runtime_error("bench paths: " + std::to_string(result["failed"].size()) + " failed pairs, listed above");
      std::cerr << "opgate: paths.worst_error_pct at " << result["worst"]["label"].get<std::string>() << "; worst stage "
                << result["worst_stage"]["label"].get<std::string>() << ", " << result["worst_stage"]["error_pct"].get<double>() << "%\n";
      std::printf("worst_error_pct = %.6g\n", result["worst"]["error_pct"].get<double>());
      return 0;
    }

    if (*bench && (bench_name == "switches" || bench_name == "wakeup")) {
      const std::string said = "bench " + bench_name;
      const fs::path netlist = bench_netlist_file(said);
      if (bench_netlist->count() && vectors.empty()) throw std::runtime_error(said + " --netlist " + netlist_file + " needs at least one --vector");
      if (vectors.empty()) vectors = opgate::cluster::switch_vectors(scope);

      const fs::path switch_list = context.root / "designs" / "switches.toml";
      const auto result = bench_name == "switches"
                              ? opgate::cluster::switch_bench(context, switch_list, netlist, top, scope, vectors, bench_jobs)
                              : opgate::cluster::wakeup_bench(context, switch_list, netlist, top, scope, vectors, bench_jobs);
      opgate::write_results(context.cluster_folder() / (top + "_" + bench_name + ".json"), result);
      for (const auto& failure : result["failed"]) opgate::ngspice::progress("failed point: " + failure.get<std::string>());
      if (!result["failed"].empty()) throw std::runtime_error(said + ": " + std::to_string(result["failed"].size()) + " failed points, listed above");

      if (bench_name == "switches") {
        for (const auto& row : result["points"]) {
          char line[240];
          std::snprintf(line, sizeof line, "%s, %s: r1 model %.9f V, direct %.9f V; drop model %.5g uV, direct %.5g uV",
                        row["switch"].get<std::string>().c_str(), row["vector"].get<std::string>().c_str(), row["model_r1"].get<double>(),
                        row["direct_r1"].get<double>(), 1e6 * row["model_drop"].get<double>(), 1e6 * row["direct_drop"].get<double>());
          opgate::ngspice::progress(line);
        }
        std::cerr << "opgate: cluster.r1_error_pct worst at " << result["worst_r1"]["label"].get<std::string>() << "\n";
        std::cerr << "opgate: cluster.drop_error_pct worst at " << result["worst_drop"]["label"].get<std::string>() << "\n";
        std::printf("r1_error_pct = %.6g\n", result["worst_r1"]["error_pct"].get<double>());
        std::printf("drop_error_pct = %.6g\n", result["worst_drop"]["error_pct"].get<double>());
      } else {
        for (const auto& row : result["points"]) {
          char line[240];
          std::snprintf(line, sizeof line, "%s, %s: Twu model %.4g ns, transient %.4g ns; Ewu model %.4g pJ, transient %.4g pJ; inrush %.4g mA",
                        row["switch"].get<std::string>().c_str(), row["vector"].get<std::string>().c_str(), 1e9 * row["model_twu"].get<double>(),
                        1e9 * row["twu"].get<double>(), 1e12 * row["model_ewu"].get<double>(), 1e12 * row["ewu"].get<double>(),
                        1e3 * row["inrush_peak"].get<double>());
          opgate::ngspice::progress(line);
        }
        for (const char* figure : {"twu", "ewu"})
          for (const auto& entry : result[figure]["entries"])
            if (entry["miss"].get<bool>())
              opgate::ngspice::progress(std::string("miss: ") + figure + " of " + entry["label"].get<std::string>() + " is " +
                                        std::to_string(entry["error_pct"].get<double>()) + "% off, past the paper's average");
        std::cerr << "opgate: cluster.r1_error_pct of the transients' r1 worst at " << result["worst_r1"]["label"].get<std::string>() << "\n";
        std::printf("r1_error_pct = %.6g\n", result["worst_r1"]["error_pct"].get<double>());
        std::printf("twu_mean_error_pct = %.6g\n", result["twu"]["mean_error_pct"].get<double>());
        std::printf("ewu_mean_error_pct = %.6g\n", result["ewu"]["mean_error_pct"].get<double>());
      }
      return 0;
    }

    if (*bench) {
      auto figures = opgate::leakage_figures(context, context.merged_library(), header_file);
      for (const auto& [name, value] : figures) std::printf("%s = %.6g\n", name.c_str(), value);
      return 0;
    }

    if (*check) {
      auto rows = opgate::replay_leakage(context, context.merged_library(), header_file);
      int bad = 0;
      std::printf("%-10s %-16s %12s %12s %9s\n", "cell", "when", "liberty_pW", "fresh_pW", "error_%");
      for (const auto& row : rows) {
        bool miss = row.error_pct > opgate::replay_limit_pct;
        bad += miss;
        std::printf("%-10s %-16s %12.5g %12.5g %9.3f%s\n", row.cell.c_str(), row.when.c_str(), row.liberty * 1e12,
                    row.fresh * 1e12, row.error_pct, miss ? "  MISS" : "");
      }
      std::printf("check-leakage: %d of %zu states beyond %g%%\n", bad, rows.size(), opgate::replay_limit_pct);
      return bad ? 1 : 0;
    }

    if (*switches) {
      namespace sw = opgate::switches;
      const auto start = std::chrono::steady_clock::now();
      // every listed switch is checked, whatever the scope, as the benches check them
      const auto listed = sw::read_switches(context.root / "designs" / "switches.toml");
      sw::check_bins(context, listed.all);
      const auto characterised = sw::characterise(context, sw::in_scope(listed, switch_scope), switch_jobs);
      opgate::ngspice::check_interrupted();
      opgate::write_results(sw::results_file(context), sw::to_results(context, switch_scope, characterised));
      for (const auto& entry : characterised)
        std::printf("%-24s Rlin %10.5g ohm   Ioff %10.4g A\n", entry.sw.label().c_str(), entry.rlin, entry.ioff);
      char said[80];
      std::snprintf(said, sizeof said, "switches %s: %zu switches done in %.1f s", corner.c_str(), characterised.size(),
                    std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
      opgate::ngspice::progress(said);
      return 0;
    }

    if (*cluster) {
      const auto rails = cluster_volts->count() ? opgate::cluster::parse_volts(volts_text, context.corner.vdd) : std::vector<double>{};
      opgate::cluster::print_summary(context, netlist_file, top, vectors, rails, std::cout);
      return 0;
    }
  } catch (const opgate::ngspice::Interrupted& stop) {
    opgate::ngspice::progress(stop.what());
    std::signal(stop.signal_number, SIG_DFL);
    std::raise(stop.signal_number);
    return 128 + stop.signal_number;
  } catch (const std::exception& error) {
    opgate::ngspice::progress(error.what());
    return 1;
  }
  return 0;
}
