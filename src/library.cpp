#include "library.h"

#include <unistd.h>

#include <fstream>
#include <iostream>
#include <optional>
#include <set>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "figures.h"
#include "liberty/parser.h"
#include "liberty/writer.h"
#include "ngspice/session.h"
#include "replay.h"
#include "timing/centres.h"
#include "timing/kit_timing.h"

namespace opgate {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

json read_json_file(const fs::path& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path.string() + "; make lib writes it");
  try {
    return json::parse(in);
  } catch (const std::exception& error) {
    throw std::runtime_error("unreadable results " + path.string() + ": " + error.what());
  }
}

void write_text(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  std::ofstream out(path);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + path.string());
}

// Staged files move into place by rename, so no fragment is ever seen half written.
void publish(const fs::path& staging, const fs::path& folder) {
  const std::string id = std::to_string(::getpid());
  const auto retired = folder / (".retired." + id);
  fs::remove_all(retired);
  if (fs::exists(folder / "cells")) fs::rename(folder / "cells", retired);
  fs::rename(staging / "cells", folder / "cells");
  fs::remove_all(retired);
  for (const auto& entry : fs::directory_iterator(staging)) fs::rename(entry.path(), folder / entry.path().filename());
  fs::remove_all(staging);
}

// The kit's leakage is the specification's reference at tt only
bool compared_with_kit(const Corner& corner) { return corner.name == "tt"; }

}  // namespace

json read_results(const fs::path& path) { return read_json_file(path); }

std::string leakage_verdict(const Context& context, const Cell& cell, const json& results, const fs::path& kit_liberty_file,
                            CellComparison* comparison) {
  std::string reason;
  for (const auto& failure : results.at("failures")) reason += (reason.empty() ? "" : "; ") + failure.get<std::string>();
  if (compared_with_kit(context.corner)) {
    auto compared = compare_with_kit(cell, results, read_kit_leakage(kit_liberty_file, context.kit_cell(cell.name)));
    if (!compared.kept())
      reason += (reason.empty() ? "" : "; ") + std::string("kit leakage median ") + format_number(compared.median_abs_error_pct) +
                "% is above " + format_number(kit_median_limit_pct) + "%";
    if (comparison) *comparison = compared;
  }
  return reason;
}

LibraryBuild write_library(const Context& context, const std::vector<std::string>& cells, const std::string& made_by) {
  // Every argument and input is read before any output is touched.
  std::vector<const Cell*> chosen;
  for (const auto& name : cells) chosen.push_back(&context.cell(name));
  const auto kit_liberty_file = kit_liberty(context.kit, context.corner);
  const auto header = read_liberty_header(kit_liberty_file);

  LibraryBuild build;
  std::map<std::string, std::string> fragments;
  std::set<std::pair<size_t, size_t>> table_sizes;
  json left = json::array(), compared = json::array(), kit_timing = json::array();
  std::optional<liberty::Group> parsed_kit;
  auto kit_library = [&]() -> const liberty::Group& {
    if (!parsed_kit) parsed_kit = liberty::parse_file(kit_liberty_file);
    return *parsed_kit;
  };
  for (const Cell* cell : chosen) {
    const std::string& name = cell->name;
    const json results = read_json_file(context.characterised(name));
    if (results.at("options") != context.options)
      throw std::runtime_error(name + " was characterised with options '" + results.at("options").get<std::string>() + "'");

    CellComparison comparison;
    std::string reason = leakage_verdict(context, *cell, results, kit_liberty_file, &comparison);
    if (compared_with_kit(context.corner)) {
      json rows = json::array();
      for (const auto& row : comparison.states)
        rows.push_back({{"when", row.when}, {"ours_w", row.ours}, {"kit_w", row.kit}, {"error_pct", row.error_pct}});
      compared.push_back({{"cell", name}, {"median_abs_error_pct", comparison.median_abs_error_pct}, {"states", rows}});
      build.comparisons.push_back(comparison);
    }

    if (!reason.empty()) {
      build.left_out.push_back({name, reason});
      left.push_back({{"cell", name}, {"reason", reason}});
      continue;
    }
    const json timing = read_json_file(context.timed(name));
    if (timing.at("options") != context.options)
      throw std::runtime_error(name + " was timed with options '" + timing.at("options").get<std::string>() + "'");
    if (timing.at("cell") != name || timing.at("corner") != context.corner.name)
      throw std::runtime_error(context.timed(name).string() + " holds " + timing.at("cell").get<std::string>() + " at " +
                               timing.at("corner").get<std::string>());
    if (timing.contains("skipped"))
      throw std::runtime_error(name + " passes the leakage rules but its timing was not run: " + timing.at("skipped").get<std::string>());
    if (compared_with_kit(context.corner)) {
      const auto against = timing::compare_timing_with_kit(timing, timing::read_kit_timing(kit_library(), kit_liberty_file.string(), context.kit_cell(name)));
      json tables = json::object();
      for (const auto& point : against.points) {
        const std::string key = point.related + " to " + point.output + (point.when.empty() ? "" : " when " + point.when) + " " + point.table;
        tables[key].push_back(point.error_pct);
      }
      json medians = json::object();
      for (const auto& [key, errors] : tables.items()) {
        std::vector<double> magnitudes;
        for (const auto& error : errors) magnitudes.push_back(std::abs(error.get<double>()));
        medians[key] = median(magnitudes);
      }
      kit_timing.push_back({{"cell", name}, {"median_abs_error_pct", against.median_abs_error_pct}, {"points", against.points.size()},
                            {"table_medians_abs_pct", medians}});
      if (against.median_abs_error_pct > kit_timing_median_limit_pct)
        reason = "kit delay and slew median " + format_number(against.median_abs_error_pct) + "% is above " +
                 format_number(kit_timing_median_limit_pct) + "%";
    }
    const std::string between = timing::centre_verdict(timing);
    if (!between.empty()) reason += (reason.empty() ? "" : "; ") + between;
    if (!reason.empty()) {
      build.left_out.push_back({name, reason});
      left.push_back({{"cell", name}, {"reason", reason}});
      continue;
    }
    for (const auto& arc : timing.at("arcs")) table_sizes.insert({arc.at("cell_rise").size(), arc.at("cell_rise").at(0).size()});
    fragments[name] = liberty::cell(*cell, results, lef_area(context.kit.lef, context.kit_cell(name)), header, &timing);
    build.written.push_back(name);
  }
  if (build.written.empty()) throw std::runtime_error("every cell was left out; no library is written");

  // Staged, then moved into place
  const fs::path folder = context.root / "build" / "lib" / context.corner.name;
  const fs::path staging = folder / (".staging." + std::to_string(::getpid()));
  fs::remove_all(staging);
  try {
    fs::create_directories(staging / "cells");
    for (const auto& [name, text] : fragments) write_text(staging / "cells" / (name + ".lib"), text);
    write_text(staging / "header.lib", liberty::header("opgate_" + context.corner.name, header, context.corner, made_by, table_sizes));
    write_text(staging / "footer.lib", liberty::footer());
    write_text(staging / "left_out.json", left.dump(1) + "\n");
    write_text(staging / "kit_leakage.json", compared.dump(1) + "\n");
    write_text(staging / "kit_timing.json", kit_timing.dump(1) + "\n");
    ngspice::check_interrupted();
    publish(staging, folder);
  } catch (...) {
    fs::remove_all(staging);
    throw;
  }
  return build;
}

std::map<std::string, double> leakage_figures(const Context& context, const fs::path& liberty_file, const fs::path& header_file) {
  const auto library = liberty::parse_file(liberty_file);
  std::vector<Named> fit_bound, fit_pct, gmin;
  std::vector<double> kit_errors;
  const auto kit_liberty_file = kit_liberty(context.kit, context.corner);

  for (const auto* group : library.children("cell")) {
    const std::string name = group->args.at(0).substr(context.kit.cell_prefix.size());
    const Cell& cell = context.cell(name);
    const json results = read_json_file(context.characterised(name));
    if (!results.at("failures").empty()) throw std::runtime_error(name + " is in the library with failed states");
    for (const auto& state : results.at("states")) {
      const std::string label = name + " " + state.at("when").get<std::string>();
      fit_bound.push_back({label, state.at("unseen_error_over_bound").get<double>()});
      if (!state.at("unseen_error_pct_above_1pa").is_null()) fit_pct.push_back({label, state.at("unseen_error_pct_above_1pa").get<double>()});
      gmin.push_back({label, state.at("gmin_change_pct").get<double>()});
    }
    if (compared_with_kit(context.corner))
      for (const auto& row : compare_with_kit(cell, results, read_kit_leakage(kit_liberty_file, context.kit_cell(name))).states)
        kit_errors.push_back(std::abs(row.error_pct));
  }
  if (fit_bound.empty()) throw std::runtime_error(liberty_file.string() + " holds no cell");

  std::vector<Named> replay;
  for (const auto& row : replay_leakage(context, liberty_file, header_file)) replay.push_back({row.cell + " " + row.when, row.error_pct});

  std::map<std::string, double> figures;
  auto note = [&](const std::string& figure, const Named& worst_item) {
    figures[figure] = worst_item.value;
    std::cerr << "opgate: " << figure << " worst at " << worst_item.name << "\n";
  };
  note("fit_error_over_bound", worst(fit_bound));
  if (fit_pct.empty()) throw std::runtime_error("no unseen point draws more than 1 pA");
  note("fit_error_pct_above_1pa", worst(fit_pct));
  note("gmin_error_pct", worst(gmin));
  note("replay_error_pct", worst(replay));
  if (compared_with_kit(context.corner)) figures["kit_median_error_pct"] = median(kit_errors);
  return figures;
}

}  // namespace opgate
