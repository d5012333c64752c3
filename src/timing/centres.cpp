#include "timing/centres.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <stdexcept>

#include "timing/table.h"

namespace opgate::timing {

using nlohmann::json;

namespace {

std::string picoseconds(double seconds) {
  char text[40];
  std::snprintf(text, sizeof text, "%.2f ps", seconds * 1e12);
  return text;
}

std::string describe(const Point& point) {
  char text[80];
  std::snprintf(text, sizeof text, "slew %.1f ps", point.slew * 1e12);
  std::string out = text;
  for (const auto& [output, load] : point.column) {
    std::snprintf(text, sizeof text, ", %s %.3f fF", output.c_str(), load * 1e15);
    out += text;
  }
  return out;
}

Table table_of(const Grid& grid, const Measured& known, size_t table, const std::string& output) {
  return {grid.slews, grid.loads(output), table_values(grid, known, table)};
}

json error_json(const CentreError& error) {
  return {{"slew", error.slew},           {"load", error.load},   {"table_value", error.table_value},
          {"ngspice", error.measured},    {"error", error.error()}, {"bound", centre_bound(error.measured)},
          {"over_bound", error.over_bound()}};
}

// Worst error of each table, in the order of the tables
std::vector<CentreError> worst_per_table(const std::vector<CentreError>& errors, const std::vector<TableName>& tables) {
  std::vector<CentreError> worst;
  for (const auto& table : tables) {
    std::vector<CentreError> own;
    for (const auto& error : errors)
      if (error.table == table.name) own.push_back(error);
    worst.push_back(worst_miss(own));
  }
  return worst;
}

// Runs the points not yet known and checks that every one came back whole
void run_missing(const std::vector<Point>& wanted, size_t tables, Measured& known, const Measure& measure,
                 const std::string& purpose, int round) {
  std::vector<Point> missing;
  std::set<Point> seen;
  for (const auto& point : wanted)
    if (!known.count(point) && seen.insert(point).second) missing.push_back(point);
  if (missing.empty()) return;

  const Measured got = measure(missing, purpose, round);
  for (const auto& point : missing) {
    auto found = got.find(point);
    if (found == got.end()) throw std::runtime_error(purpose + " run of round " + std::to_string(round) + " has no result at " + describe(point));
    if (found->second.size() != tables)
      throw std::runtime_error(purpose + " run at " + describe(point) + " gave " + std::to_string(found->second.size()) + " values for " +
                               std::to_string(tables) + " tables");
    for (double value : found->second)
      if (!std::isfinite(value)) throw std::runtime_error(purpose + " run at " + describe(point) + " gave a value that is not finite");
    known.emplace(point, found->second);
  }
}

}  // namespace

double centre_bound(double measured) { return std::max(centre_share * std::abs(measured), centre_floor); }

bool centre_misses(double table, double measured) { return std::abs(table - measured) > centre_bound(measured); }

double CentreError::over_bound() const { return std::abs(error()) / centre_bound(measured); }

bool Point::operator<(const Point& other) const {
  if (slew != other.slew) return slew < other.slew;
  return column < other.column;
}

bool Point::operator==(const Point& other) const { return slew == other.slew && column == other.column; }

std::vector<double> Grid::loads(const std::string& output) const {
  std::vector<double> out;
  for (const auto& column : columns) {
    auto found = column.find(output);
    if (found == column.end()) throw std::runtime_error("grid has no load of output " + output);
    out.push_back(found->second);
  }
  return out;
}

double midpoint(double low, double high) { return (low + high) / 2; }

Column midpoint(const Column& low, const Column& high) {
  Column out;
  for (const auto& [output, load] : low) {
    auto found = high.find(output);
    if (found == high.end()) throw std::runtime_error("grid columns differ in their outputs");
    out[output] = midpoint(load, found->second);
  }
  if (out.size() != high.size()) throw std::runtime_error("grid columns differ in their outputs");
  return out;
}

Point centre(const Grid& grid, size_t row, size_t column) {
  if (row + 1 >= grid.slews.size() || column + 1 >= grid.columns.size()) throw std::out_of_range("no grid cell there");
  return {midpoint(grid.slews[row], grid.slews[row + 1]), midpoint(grid.columns[column], grid.columns[column + 1])};
}

const CentreError& worst_miss(const std::vector<CentreError>& errors) {
  if (errors.empty()) throw std::runtime_error("no centre error to pick from");
  const CentreError* worst = &errors.front();
  for (const auto& error : errors)
    if (error.over_bound() > worst->over_bound()) worst = &error;
  return *worst;
}

std::vector<std::vector<double>> table_values(const Grid& grid, const Measured& known, size_t table) {
  std::vector<std::vector<double>> values;
  for (double slew : grid.slews) {
    values.emplace_back();
    for (const auto& column : grid.columns) {
      auto found = known.find({slew, column});
      if (found == known.end()) throw std::runtime_error("grid point " + describe({slew, column}) + " was not run");
      values.back().push_back(found->second.at(table));
    }
  }
  return values;
}

std::vector<CentreError> centre_errors(const Grid& grid, const std::vector<TableName>& tables, const Measured& known) {
  std::vector<CentreError> errors;
  for (size_t t = 0; t < tables.size(); ++t) {
    const Table table = table_of(grid, known, t, tables[t].output);
    for (size_t row = 0; row + 1 < grid.slews.size(); ++row)
      for (size_t column = 0; column + 1 < grid.columns.size(); ++column) {
        const Point point = centre(grid, row, column);
        auto found = known.find(point);
        if (found == known.end()) throw std::runtime_error("no ngspice result at the centre " + describe(point));
        const double load = point.column.at(tables[t].output);
        errors.push_back({tables[t].name, point.slew, load, table.at(point.slew, load), found->second.at(t)});
      }
  }
  return errors;
}

std::pair<bool, bool> axes_to_split(double slew_edge_over_bound, double load_edge_over_bound) {
  const bool both = slew_edge_over_bound > 1 && load_edge_over_bound > 1;
  return {both || slew_edge_over_bound >= load_edge_over_bound, both || load_edge_over_bound > slew_edge_over_bound};
}

CheckOutcome check_between_points(const Grid& grid, const std::vector<TableName>& tables, Measured known, const Measure& measure,
                                  int rounds) {
  CheckOutcome outcome;
  outcome.grid = grid;
  if (grid.slews.size() < 2 || grid.columns.size() < 2) throw std::runtime_error("a grid needs two slews and two loads");
  if (tables.empty()) throw std::runtime_error("no table to check between grid points");
  table_values(grid, known, 0);

  for (int round = 1;; ++round) {
    Grid& now = outcome.grid;

    // centres of every cell not run before
    std::vector<Point> centres;
    for (size_t row = 0; row + 1 < now.slews.size(); ++row)
      for (size_t column = 0; column + 1 < now.columns.size(); ++column) centres.push_back(centre(now, row, column));
    const size_t before_run = known.size();
    run_missing(centres, tables.size(), known, measure, "centre", round);

    const auto errors = centre_errors(now, tables, known);
    std::map<std::pair<size_t, size_t>, std::vector<size_t>> missed;  // cell -> tables
    std::map<std::pair<size_t, size_t>, CentreError> worst_in_cell;
    const size_t cells = (now.slews.size() - 1) * (now.columns.size() - 1);
    for (size_t e = 0; e < errors.size(); ++e) {
      if (!centre_misses(errors[e].table_value, errors[e].measured)) continue;
      const std::pair<size_t, size_t> cell{(e % cells) / (now.columns.size() - 1), (e % cells) % (now.columns.size() - 1)};
      missed[cell].push_back(e / cells);
      auto held = worst_in_cell.find(cell);
      if (held == worst_in_cell.end() || errors[e].over_bound() > held->second.over_bound()) worst_in_cell[cell] = errors[e];
    }
    if (round == 1) outcome.before = worst_per_table(errors, tables);
    outcome.after = worst_per_table(errors, tables);
    size_t table_misses = 0;
    for (const auto& [cell, missing] : missed) table_misses += missing.size();
    outcome.rounds.push_back({{"round", round},
                              {"slews", now.slews.size()},
                              {"loads", now.columns.size()},
                              {"centres", centres.size()},
                              {"centres_run", known.size() - before_run},
                              {"cells_missed", missed.size()},
                              {"table_misses", table_misses}});
    if (missed.empty()) break;
    if (round > rounds) {
      for (const auto& worst : outcome.after)
        if (centre_misses(worst.table_value, worst.measured)) outcome.failed.push_back(worst);
      break;
    }

    // midpoints of the edges of each missed cell
    std::vector<Point> edges;
    for (const auto& [cell, missing] : missed) {
      const auto [row, column] = cell;
      const double slew = midpoint(now.slews[row], now.slews[row + 1]);
      const Column load = midpoint(now.columns[column], now.columns[column + 1]);
      edges.insert(edges.end(), {{slew, now.columns[column]}, {slew, now.columns[column + 1]}, {now.slews[row], load}, {now.slews[row + 1], load}});
    }
    run_missing(edges, tables.size(), known, measure, "edge", round);

    // Each interval split is listed once, under the worst missed cell that asked for it.
    std::map<size_t, json> slew_splits, load_splits;
    for (const auto& [cell, missing] : missed) {
      const auto [row, column] = cell;
      const Point middle = centre(now, row, column);
      double slew_edge = 0, load_edge = 0;
      for (size_t t : missing) {
        const Table table = table_of(now, known, t, tables[t].output);
        auto over = [&](const Point& point) {
          const double load = point.column.at(tables[t].output);
          return CentreError{tables[t].name, point.slew, load, table.at(point.slew, load), known.at(point).at(t)}.over_bound();
        };
        slew_edge = std::max({slew_edge, over({middle.slew, now.columns[column]}), over({middle.slew, now.columns[column + 1]})});
        load_edge = std::max({load_edge, over({now.slews[row], middle.column}), over({now.slews[row + 1], middle.column})});
      }
      const auto [split_slew, split_load] = axes_to_split(slew_edge, load_edge);
      const CentreError& worst = worst_in_cell.at(cell);
      json because{{"table", worst.table}, {"centre", error_json(worst)}, {"slew_edge_over_bound", slew_edge}, {"load_edge_over_bound", load_edge}};
      auto keep = [&](std::map<size_t, json>& splits, size_t at) {
        auto held = splits.find(at);
        if (held == splits.end() || held->second["centre"]["over_bound"].get<double>() < worst.over_bound()) splits[at] = because;
      };
      if (split_slew) keep(slew_splits, row);
      if (split_load) keep(load_splits, column);
    }

    Grid next;
    for (size_t row = 0; row < now.slews.size(); ++row) {
      next.slews.push_back(now.slews[row]);
      if (slew_splits.count(row)) {
        const double added = midpoint(now.slews[row], now.slews[row + 1]);
        next.slews.push_back(added);
        json entry{{"round", round}, {"axis", "slew"}, {"slew", added}, {"between", {now.slews[row], now.slews[row + 1]}}};
        entry.update(slew_splits[row]);
        outcome.added.push_back(entry);
      }
    }
    for (size_t column = 0; column < now.columns.size(); ++column) {
      next.columns.push_back(now.columns[column]);
      if (load_splits.count(column)) {
        const Column added = midpoint(now.columns[column], now.columns[column + 1]);
        next.columns.push_back(added);
        json entry{{"round", round}, {"axis", "load"}, {"loads", added}, {"between", {now.columns[column], now.columns[column + 1]}}};
        entry.update(load_splits[column]);
        outcome.added.push_back(entry);
      }
    }

    std::vector<Point> grid_points;
    for (double slew : next.slews)
      for (const auto& column : next.columns) grid_points.push_back({slew, column});
    run_missing(grid_points, tables.size(), known, measure, "grid", round);
    now = next;
  }

  outcome.known = std::move(known);
  return outcome;
}

json CheckOutcome::record(const std::vector<TableName>& tables) const {
  json per_table = json::array();
  for (size_t t = 0; t < tables.size(); ++t)
    per_table.push_back({{"table", tables[t].name}, {"output", tables[t].output}, {"before", error_json(before.at(t))},
                         {"after", error_json(after.at(t))}});
  json missing = json::array();
  for (const auto& worst : failed) {
    json entry = error_json(worst);
    entry["table"] = worst.table;
    missing.push_back(entry);
  }
  return {{"midpoint", "arithmetic"},
          {"share", centre_share},
          {"floor", centre_floor},
          {"refinement_rounds", refinement_rounds},
          {"rounds", rounds},
          {"added", added},
          {"tables", per_table},
          {"failed", missing},
          {"passed", failed.empty()}};
}

std::string centre_verdict(const json& timing) {
  const std::string cell = timing.value("cell", "the cell");
  auto garbled = [&](const std::string& what) {
    return std::runtime_error("timing results of " + cell + ": " + what + "; run opgate timing again");
  };
  if (!timing.contains("between_points")) throw garbled("no check between grid points");
  const json& check = timing.at("between_points");
  try {
    const bool passed = check.at("passed").get<bool>();
    const json& failed = check.at("failed");
    if (!failed.is_array() || passed != failed.empty()) throw garbled("the check between grid points contradicts itself");
    if (check.at("tables").empty() || check.at("rounds").empty()) throw garbled("the check between grid points is empty");
    if (passed) return "";

    std::vector<CentreError> errors;
    for (const auto& entry : failed)
      errors.push_back({entry.at("table").get<std::string>(), entry.at("slew").get<double>(), entry.at("load").get<double>(),
                        entry.at("table_value").get<double>(), entry.at("ngspice").get<double>()});
    const CentreError& worst = worst_miss(errors);
    char where[120];
    std::snprintf(where, sizeof where, " at slew %.1f ps and %.3f fF (%.2f times the bound)", worst.slew * 1e12, worst.load * 1e15,
                  worst.over_bound());
    std::string reason = "between grid points after " + std::to_string(check.at("refinement_rounds").get<int>()) +
                         " rounds of added points, " + worst.table + " reads " + picoseconds(worst.table_value) + " where ngspice gives " +
                         picoseconds(worst.measured) + where;
    if (errors.size() > 1) reason += ", and " + std::to_string(errors.size() - 1) + " more table(s) miss";
    return reason;
  } catch (const json::exception& error) {
    throw garbled(std::string("the check between grid points is garbled: ") + error.what());
  }
}

}  // namespace opgate::timing
