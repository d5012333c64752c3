#include "leakage/library.h"

#include <signal.h>
#include <unistd.h>

#include <cerrno>
#include <fstream>
#include <iostream>
#include <optional>
#include <set>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "figures.h"
#include "files.h"
#include "liberty/parser.h"
#include "liberty/writer.h"
#include "ngspice/session.h"
#include "leakage/replay.h"
#include "timing/centres.h"
#include "timing/kit_timing.h"

namespace opgate {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

void write_text(const fs::path& path, const std::string& text) { replace_file(path, text); }

bool process_alive(pid_t pid) { return ::kill(pid, 0) == 0 || errno == EPERM; }

// The pid in a set's name (.tt.4711, .tt.4711.link), or 0
pid_t set_owner(const std::string& name, const std::string& prefix) {
  if (name.compare(0, prefix.size(), prefix) != 0) return 0;
  const std::string rest = name.substr(prefix.size(), name.find('.', prefix.size()) - prefix.size());
  if (rest.empty() || rest.size() > 9 || rest.find_first_not_of("0123456789") != std::string::npos) return 0;
  return static_cast<pid_t>(std::stol(rest));
}

// Sets and links left by runs that were killed before they could clean up
void remove_stale_sets(const fs::path& parent, const std::string& prefix, const fs::path& current) {
  std::error_code error;
  for (const auto& entry : fs::directory_iterator(parent, error)) {
    const std::string name = entry.path().filename().string();
    const pid_t owner = set_owner(name, prefix);
    if (owner == 0 || owner == ::getpid() || entry.path() == current || process_alive(owner)) continue;
    std::error_code removed;
    fs::remove_all(entry.path(), removed);
    if (removed) ngspice::progress("cannot remove the stale library set " + entry.path().string() + ": " + removed.message());
  }
}

// The kit's leakage is the specification's reference at tt only
bool compared_with_kit(const Corner& corner) { return corner.name == "tt"; }

double timing_limit_pct(const Context& context) {
  return context.view == "plain" ? kit_timing_median_limit_pct : kit_timing_median_limit_extracted_pct;
}

// Results of another view or options are never mixed into a library.
void check_made_like(const Context& context, const std::string& name, const json& results, const std::string& what) {
  if (results.at("options") != context.options)
    throw std::runtime_error(name + " was " + what + " with options '" + results.at("options").get<std::string>() + "'");
  const std::string view = results.value("view", "");
  if (view != context.view)
    throw std::runtime_error(name + " was " + what + " in the " + (view.empty() ? "(unnamed)" : view) + " view, not the " + context.view +
                             " view");
}

}  // namespace

void publish_set(const fs::path& parent, const std::string& corner, const LibrarySet& files,
                 const std::function<void(const std::string&)>& after_write) {
  const fs::path link = parent / corner;
  const std::string prefix = "." + corner + ".";
  fs::create_directories(parent);
  const fs::path current = fs::is_symlink(link) ? parent / fs::read_symlink(link) : fs::path();
  remove_stale_sets(parent, prefix, current);

  // A set left by an earlier process of the same pid may still be the current one.
  std::string own = prefix + std::to_string(::getpid());
  for (int suffix = 1; parent / own == current; ++suffix) own = prefix + std::to_string(::getpid()) + "." + std::to_string(suffix);
  const fs::path fresh = parent / own;
  const fs::path new_link = parent / (own + ".link");

  // Whole set in a fresh folder
  fs::remove_all(fresh);
  fs::remove(new_link);
  try {
    fs::create_directory(fresh);
    for (const auto& [name, text] : files) {
      write_text(fresh / name, text);
      if (after_write) after_write(name);
    }
    ngspice::check_interrupted();
    fs::create_directory_symlink(own, new_link);
  } catch (...) {
    std::error_code ignored;
    fs::remove_all(fresh, ignored);
    fs::remove(new_link, ignored);
    throw;
  }

  // One rename swaps the link. A folder of the earlier layout is moved aside first and put
  // back if the swap fails.
  fs::path previous = current;
  if (!fs::is_symlink(link) && fs::exists(link)) {
    previous = parent / (own + ".previous");
    fs::rename(link, previous);
  }
  try {
    fs::rename(new_link, link);
  } catch (...) {
    std::error_code ignored;
    if (previous.filename() == own + ".previous") fs::rename(previous, link, ignored);
    fs::remove_all(fresh, ignored);
    fs::remove(new_link, ignored);
    throw;
  }

  // The previous set goes only if it is one of ours. One that cannot be removed stays, unlinked.
  if (!previous.empty() && previous.parent_path() == parent && set_owner(previous.filename().string(), prefix) != 0 &&
      previous != fresh) {
    std::error_code error;
    fs::remove_all(previous, error);
    if (error) ngspice::progress("the new library set is in place, but the previous one " + previous.string() + " could not be removed: " +
                                 error.message());
  }
}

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
    const json results = read_results(context.characterised(name));
    check_made_like(context, name, results, "characterised");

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
      std::string rule = results.at("failures").empty() ? "" : "failed states";
      if (compared_with_kit(context.corner) && !comparison.kept())
        rule += (rule.empty() ? "" : " and ") + std::string("kit leakage median above ") + format_number(kit_median_limit_pct) + "%";
      build.left_out.push_back({name, reason, rule});
      left.push_back({{"cell", name}, {"rule", rule}, {"reason", reason}});
      continue;
    }
    const json timing = read_results(context.timed(name));
    check_made_like(context, name, timing, "timed");
    if (timing.at("cell") != name || timing.at("corner") != context.corner.name)
      throw std::runtime_error(context.timed(name).string() + " holds " + timing.at("cell").get<std::string>() + " at " +
                               timing.at("corner").get<std::string>());
    if (timing.contains("skipped"))
      throw std::runtime_error(name + " passes the leakage rules but its timing was not run: " + timing.at("skipped").get<std::string>());
    std::string why, rule;
    if (compared_with_kit(context.corner)) {
      const auto against = timing::compare_timing_with_kit(timing, timing::read_kit_timing(kit_library(), kit_liberty_file.string(), context.kit_cell(name)));
      json tables = json::object(), points = json::object();
      for (const auto& point : against.points) {
        const std::string key = point.related + " to " + point.output + (point.when.empty() ? "" : " when " + point.when) + " " + point.table;
        tables[key].push_back(point.error_pct);
        points[key].push_back({point.slew, point.load, point.error_pct});
      }
      json medians = json::object();
      for (const auto& [key, errors] : tables.items()) {
        std::vector<double> magnitudes;
        for (const auto& error : errors) magnitudes.push_back(std::abs(error.get<double>()));
        medians[key] = median(magnitudes);
      }
      kit_timing.push_back({{"cell", name}, {"median_abs_error_pct", against.median_abs_error_pct}, {"points", against.points.size()},
                            {"table_medians_abs_pct", medians}, {"table_points", points}});
      const double limit = timing_limit_pct(context);
      if (against.median_abs_error_pct > limit) {
        why = "kit delay and slew median " + format_number(against.median_abs_error_pct) + "% is above " + format_number(limit) + "%";
        rule = "kit timing median above " + format_number(limit) + "%";
      }
    }
    const std::string between = timing::centre_verdict(timing);
    if (!between.empty()) {
      why += (why.empty() ? "" : "; ") + between;
      rule += (rule.empty() ? "" : " and ") + std::string("a table missing between grid points");
    }
    if (!why.empty()) {
      build.left_out.push_back({name, why, rule});
      left.push_back({{"cell", name}, {"rule", rule}, {"reason", why}});
      continue;
    }
    for (const auto& arc : timing.at("arcs")) table_sizes.insert({arc.at("cell_rise").size(), arc.at("cell_rise").at(0).size()});
    fragments[name] = liberty::cell(*cell, results, lef_area(context.kit.lef, context.kit_cell(name)), header, &timing);
    build.written.push_back(name);
  }
  if (build.written.empty()) throw std::runtime_error("every cell was left out; no library is written");

  // The whole set, merged library included
  const std::string library_name = "opgate_" + context.library_set();
  const std::string header_text = liberty::header(library_name, header, context.corner, made_by, table_sizes);
  const std::string footer_text = liberty::footer();
  LibrarySet files;
  std::string merged = header_text;
  for (const auto& [name, text] : fragments) {
    files["cells/" + name + ".lib"] = text;
    merged += text;
  }
  merged += footer_text;
  files["header.lib"] = header_text;
  files["footer.lib"] = footer_text;
  files[library_name + ".lib"] = merged;
  files["left_out.json"] = stamped_results({{"corner", context.corner.name}, {"view", context.view}, {"library", library_name + ".lib"},
                                            {"written", build.written}, {"left_out", left}});
  files["kit_leakage.json"] = stamped_results({{"corner", context.corner.name}, {"view", context.view}, {"cells", compared}});
  files["kit_timing.json"] = stamped_results({{"corner", context.corner.name}, {"view", context.view},
                                              {"limit_pct", compared_with_kit(context.corner) ? json(timing_limit_pct(context)) : json()},
                                              {"cells", kit_timing}});
  publish_set(context.root / "build" / "lib", context.library_set(), files);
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
    const json results = read_results(context.characterised(name));
    check_made_like(context, name, results, "characterised");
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
