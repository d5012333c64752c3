#pragma once

#include <cstddef>
#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

namespace opgate::timing {

// signoff's arcs bound: 5% of ngspice or 2 ps, whichever is larger
inline constexpr double centre_share = 0.05;
inline constexpr double centre_floor = 2e-12;  // s
inline constexpr int refinement_rounds = 3;

double centre_bound(double measured);
bool centre_misses(double table, double measured);

// Each output's load in one column of the grid; every output has its own load axis, but all
// of them have the same number of points.
using Column = std::map<std::string, double>;

struct Point {
  double slew = 0;
  Column column;
  bool operator<(const Point& other) const;
  bool operator==(const Point& other) const;
};

struct Grid {
  std::vector<double> slews;
  std::vector<Column> columns;
  std::vector<double> loads(const std::string& output) const;
};

// Arithmetic midpoint of two index values, per output for a column
double midpoint(double low, double high);
Column midpoint(const Column& low, const Column& high);

// The centre of grid cell (row, column): slew and every load at their interval midpoints
Point centre(const Grid& grid, size_t row, size_t column);

// One table of the cell, "A0 to Y when A1&!S cell_fall", and the output whose loads it uses
struct TableName {
  std::string name;
  std::string output;
};

// Every table's value at one point, in the order of the table names
using Values = std::vector<double>;
using Measured = std::map<Point, Values>;

// Runs ngspice at every point and returns their values. purpose ("grid", "centre", "edge")
// and round only label the runs.
using Measure = std::function<Measured(const std::vector<Point>& points, const std::string& purpose, int round)>;

struct CentreError {
  std::string table;
  double slew = 0;        // s
  double load = 0;        // F, of the table's output
  double table_value = 0;  // s, bilinear in our table
  double measured = 0;     // s, ngspice
  double error() const { return table_value - measured; }
  double over_bound() const;  // |error| / bound
};

// The error furthest past its bound; the first of equals. Throws for an empty list.
const CentreError& worst_miss(const std::vector<CentreError>& errors);

// Table t over the grid from the measured grid points; throws naming a missing point
std::vector<std::vector<double>> table_values(const Grid& grid, const Measured& known, size_t table);

// Every table at the centre of every grid cell, against the measured centres
std::vector<CentreError> centre_errors(const Grid& grid, const std::vector<TableName>& tables, const Measured& known);

// Which axes gain a point in a missed cell, from the worst error over bound at the midpoints
// of its slew edges and of its load edges: the larger one, and both when both miss.
std::pair<bool, bool> axes_to_split(double slew_edge_over_bound, double load_edge_over_bound);

struct CheckOutcome {
  Grid grid;         // with every added point
  Measured known;    // every point run, grid points among them
  std::vector<CentreError> before, after;  // worst per table on the first grid and on the last
  std::vector<CentreError> failed;         // worst per table that still misses
  nlohmann::json rounds = nlohmann::json::array(), added = nlohmann::json::array();
  nlohmann::json record(const std::vector<TableName>& tables) const;  // as the timing results hold it
};

// Checks every table at the centre of every grid cell and adds interval midpoints where one
// misses, up to rounds times. known must hold every point of grid. A point that measure
// leaves out or returns garbled throws.
CheckOutcome check_between_points(const Grid& grid, const std::vector<TableName>& tables, Measured known,
                                  const Measure& measure, int rounds = refinement_rounds);

// Why the cell must be left out by its timing results' check between grid points, empty
// when it passed. Throws when the check is missing from the results or garbled.
std::string centre_verdict(const nlohmann::json& timing);

}  // namespace opgate::timing
