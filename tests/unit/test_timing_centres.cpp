#include <gtest/gtest.h>

#include "support.h"

#include <cmath>
#include <limits>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "timing/centres.h"

using namespace opgate::timing;
using nlohmann::json;
using opgate::test::error_of;

namespace {

constexpr double ps = 1e-12, fF = 1e-15;

// slews 10, 20, 30, 40 ps by loads 1, 2, 3, 4 fF of output Y
Grid four_by_four() {
  Grid grid;
  grid.slews = {10 * ps, 20 * ps, 30 * ps, 40 * ps};
  for (double load : {1.0, 2.0, 3.0, 4.0}) grid.columns.push_back({{"Y", load * fF}});
  return grid;
}

const std::vector<TableName> two_tables = {{"A to Y cell_rise", "Y"}, {"A to Y cell_fall", "Y"}};

// cell_rise is bilinear and so exact everywhere. cell_fall has a bump over the last slew
// interval, zero at 30 and 40 ps and 12.5 ps at 35 ps, against a value near 150 ps there.
Values truth(const Point& point) {
  const double slew = point.slew / ps, load = point.column.at("Y") / fF;
  const double plane = 100 + slew + 5 * load + 0.2 * slew * load;
  const double bump = slew > 30 ? 0.5 * (slew - 30) * (40 - slew) : 0;
  return {plane * ps, (plane + bump) * ps};
}

struct Runs {
  std::map<std::string, int> calls;
  std::vector<Point> points;
};

Measure measuring(Runs& runs, const std::function<Values(const Point&, const std::string&)>& value) {
  return [&runs, value](const std::vector<Point>& points, const std::string& purpose, int) {
    ++runs.calls[purpose];
    Measured out;
    for (const auto& point : points) {
      runs.points.push_back(point);
      out[point] = value(point, purpose);
    }
    return out;
  };
}

Measured grid_of(const Grid& grid) {
  Measured known;
  for (double slew : grid.slews)
    for (const auto& column : grid.columns) known[{slew, column}] = truth({slew, column});
  return known;
}

CentreError error_at(const std::string& table, double table_value, double measured) {
  return {table, 100 * ps, 2 * fF, table_value, measured};
}

}  // namespace

// Two outputs with their own loads; the last cell of both axes has its centre at 35 ps,
// 6.5 fF on Y and 9 fF on Z.
TEST(CentreCheck, CentreOfEachCell) {
  Grid grid;
  grid.slews = {10 * ps, 20 * ps, 50 * ps};
  grid.columns = {{{"Y", 1 * fF}, {"Z", 2 * fF}}, {{"Y", 3 * fF}, {"Z", 4 * fF}}, {{"Y", 10 * fF}, {"Z", 14 * fF}}};

  const Point first = centre(grid, 0, 0);
  EXPECT_DOUBLE_EQ(first.slew, 15 * ps);
  EXPECT_DOUBLE_EQ(first.column.at("Y"), 2 * fF);
  EXPECT_DOUBLE_EQ(first.column.at("Z"), 3 * fF);

  const Point last = centre(grid, 1, 1);
  EXPECT_DOUBLE_EQ(last.slew, 35 * ps);
  EXPECT_DOUBLE_EQ(last.column.at("Y"), 6.5 * fF);
  EXPECT_DOUBLE_EQ(last.column.at("Z"), 9 * fF);

  const Point mixed = centre(grid, 1, 0);
  EXPECT_DOUBLE_EQ(mixed.slew, 35 * ps);
  EXPECT_DOUBLE_EQ(mixed.column.at("Y"), 2 * fF);

  EXPECT_THROW(centre(grid, 2, 0), std::out_of_range);
  EXPECT_THROW(centre(grid, 0, 2), std::out_of_range);
}

// Above 40 ps the bound is 5% of ngspice, below it 2 ps; a miss on either side counts.
TEST(CentreCheck, MissRuleInBothRegimes) {
  EXPECT_DOUBLE_EQ(centre_bound(100 * ps), 5 * ps);
  EXPECT_FALSE(centre_misses(104.99 * ps, 100 * ps));
  EXPECT_TRUE(centre_misses(105.01 * ps, 100 * ps));
  EXPECT_FALSE(centre_misses(95.01 * ps, 100 * ps));
  EXPECT_TRUE(centre_misses(94.99 * ps, 100 * ps));

  EXPECT_DOUBLE_EQ(centre_bound(20 * ps), 2 * ps);
  EXPECT_FALSE(centre_misses(21.99 * ps, 20 * ps));
  EXPECT_TRUE(centre_misses(22.01 * ps, 20 * ps));
  EXPECT_FALSE(centre_misses(18.01 * ps, 20 * ps));
  EXPECT_TRUE(centre_misses(17.99 * ps, 20 * ps));

  EXPECT_DOUBLE_EQ(centre_bound(-60 * ps), 3 * ps);
  EXPECT_TRUE(centre_misses(-56.9 * ps, -60 * ps));
}

// The picker goes by the share of the bound, not by the error in seconds.
TEST(CentreCheck, WorstMissEitherOrder) {
  const CentreError small_delay = error_at("A to Y cell_rise", 23 * ps, 20 * ps);      // 3 ps of 2 ps
  const CentreError large_delay = error_at("A to Y cell_fall", 206 * ps, 200 * ps);    // 6 ps of 10 ps
  EXPECT_EQ(worst_miss({small_delay, large_delay}).table, "A to Y cell_rise");
  EXPECT_EQ(worst_miss({large_delay, small_delay}).table, "A to Y cell_rise");

  const CentreError lower = error_at("B to Y cell_rise", 101 * ps, 100 * ps);
  const CentreError higher = error_at("B to Y cell_fall", 93 * ps, 100 * ps);
  EXPECT_EQ(worst_miss({lower, higher}).table, "B to Y cell_fall");
  EXPECT_EQ(worst_miss({higher, lower}).table, "B to Y cell_fall");
  EXPECT_DOUBLE_EQ(worst_miss({higher, lower}).over_bound(), 7.0 / 5);

  EXPECT_THROW(worst_miss({}), std::runtime_error);
}

TEST(CentreCheck, AxisOfTheLargerEdge) {
  EXPECT_EQ(axes_to_split(1.5, 0.6), std::make_pair(true, false));
  EXPECT_EQ(axes_to_split(0.6, 0.7), std::make_pair(false, true));
  EXPECT_EQ(axes_to_split(1.2, 1.1), std::make_pair(true, true));
  EXPECT_EQ(axes_to_split(0.5, 0.5), std::make_pair(true, false));
}

// Only the last slew interval bends, so only its midpoint is added, and one round mends it.
TEST(CentreCheck, AddsTheMidpointWhereATableMisses) {
  Runs runs;
  const auto outcome = check_between_points(four_by_four(), two_tables, grid_of(four_by_four()),
                                            measuring(runs, [](const Point& point, const std::string&) { return truth(point); }));

  EXPECT_TRUE(outcome.failed.empty());
  ASSERT_EQ(outcome.added.size(), 1u) << outcome.added.dump();
  EXPECT_EQ(outcome.added[0]["axis"], "slew");
  EXPECT_EQ(outcome.added[0]["table"], "A to Y cell_fall");
  EXPECT_DOUBLE_EQ(outcome.added[0]["slew"].get<double>(), 35 * ps);
  EXPECT_EQ(outcome.grid.slews, (std::vector<double>{10 * ps, 20 * ps, 30 * ps, midpoint(30 * ps, 40 * ps), 40 * ps}));
  EXPECT_EQ(outcome.grid.columns, four_by_four().columns);
  ASSERT_EQ(outcome.rounds.size(), 2u);
  EXPECT_EQ(outcome.rounds[0]["cells_missed"], 3);
  EXPECT_EQ(outcome.rounds[1]["cells_missed"], 0);

  // 12.5 ps at 35 ps and 1.5 fF is 1.5 times its bound before, 3.125 ps at 32.5 and 37.5 ps after
  ASSERT_EQ(outcome.before.size(), 2u);
  EXPECT_NEAR(outcome.before[0].over_bound(), 0, 1e-9);
  EXPECT_NEAR(outcome.before[1].error(), -12.5 * ps, 1e-6 * ps);
  EXPECT_NEAR(outcome.after[1].error(), -3.125 * ps, 1e-6 * ps);

  // The slew edges of the three missed cells already cover the new row at 35 ps, so no
  // grid point is left to run.
  for (double slew : outcome.grid.slews)
    for (const auto& column : outcome.grid.columns) EXPECT_TRUE(outcome.known.count({slew, column}));
  EXPECT_EQ(runs.calls["centre"], 2);
  EXPECT_EQ(runs.calls["edge"], 1);
  EXPECT_EQ(runs.calls["grid"], 0);
  EXPECT_EQ(centre_verdict({{"cell", "demo_1"}, {"between_points", outcome.record(two_tables)}}), "");
}

// A bump inside the last cell only, zero on all its edges: every point added lies within that
// cell's intervals, and the new row needs grid points that no edge run gave.
TEST(CentreCheck, PointsStayInTheMissedCell) {
  Runs runs;
  auto corner_bump = [](const Point& point, const std::string&) {
    Values values = truth(point);
    const double slew = point.slew / ps, load = point.column.at("Y") / fF;
    values[1] = values[0] + (slew > 30 && load > 3 ? 2 * (slew - 30) * (40 - slew) * (load - 3) * (4 - load) * ps : 0);
    return values;
  };
  Measured known;
  for (double slew : four_by_four().slews)
    for (const auto& column : four_by_four().columns) known[{slew, column}] = corner_bump({slew, column}, "grid");
  const auto outcome = check_between_points(four_by_four(), two_tables, known, measuring(runs, corner_bump));

  ASSERT_FALSE(outcome.added.empty());
  EXPECT_EQ(outcome.rounds[0]["cells_missed"], 1);
  for (const auto& entry : outcome.added) {
    if (entry["axis"] == "slew")
      EXPECT_GT(entry["slew"].get<double>(), 30 * ps) << entry.dump();
    else
      EXPECT_GT(entry["loads"]["Y"].get<double>(), 3 * fF) << entry.dump();
  }
  EXPECT_GE(runs.calls["grid"], 1);
  EXPECT_EQ(outcome.grid.slews[2], 30 * ps);
  EXPECT_EQ(outcome.grid.columns[2].at("Y"), 3 * fF);
}

TEST(CentreCheck, NothingAddedWhenEveryCentreHolds) {
  Runs runs;
  const std::vector<TableName> plane = {two_tables[0]};
  const auto outcome = check_between_points(four_by_four(), plane, grid_of(four_by_four()),
                                            measuring(runs, [](const Point& point, const std::string&) { return Values{truth(point)[0]}; }));
  EXPECT_TRUE(outcome.added.empty());
  EXPECT_EQ(outcome.rounds.size(), 1u);
  EXPECT_EQ(runs.calls.size(), 1u);
  EXPECT_EQ(outcome.grid.slews, four_by_four().slews);
}

// ngspice reads 20% above the table at every centre, however fine the grid, so the check
// gives up after three rounds of added points and the cell is left out by its table's name.
TEST(CentreCheck, StillMissingAfterThreeRounds) {
  Runs runs;
  const auto outcome = check_between_points(four_by_four(), two_tables, grid_of(four_by_four()),
                                            measuring(runs, [](const Point& point, const std::string& purpose) {
                                              Values values = truth(point);
                                              if (purpose == "centre") values[1] *= 1.2;
                                              return values;
                                            }));
  // every slew interval is split in each round: 4, 7, 13 and 25 slews
  ASSERT_EQ(outcome.rounds.size(), static_cast<size_t>(refinement_rounds + 1));
  EXPECT_EQ(outcome.rounds.back()["slews"], 25);
  EXPECT_EQ(runs.calls["edge"], refinement_rounds);
  ASSERT_EQ(outcome.failed.size(), 1u);
  EXPECT_EQ(outcome.failed[0].table, "A to Y cell_fall");

  const json record = outcome.record(two_tables);
  EXPECT_FALSE(record["passed"].get<bool>());
  const std::string verdict = centre_verdict({{"cell", "demo_1"}, {"between_points", record}});
  EXPECT_NE(verdict.find("A to Y cell_fall"), std::string::npos) << verdict;
  EXPECT_NE(verdict.find("after 3 rounds"), std::string::npos) << verdict;
  EXPECT_EQ(verdict.find("cell_rise"), std::string::npos) << verdict;
}

TEST(CentreCheck, MissingOrGarbledCentresThrow) {
  Runs runs;
  auto leave_out_centres = [&](const std::vector<Point>& points, const std::string& purpose, int round) {
    Measured out = measuring(runs, [](const Point& point, const std::string&) { return truth(point); })(points, purpose, round);
    if (purpose == "centre") out.erase(out.begin());
    return out;
  };
  EXPECT_NE(error_of([&] { check_between_points(four_by_four(), two_tables, grid_of(four_by_four()), leave_out_centres); })
                .find("centre run of round 1 has no result"),
            std::string::npos);

  const auto not_a_number = measuring(runs, [](const Point& point, const std::string& purpose) {
    Values values = truth(point);
    if (purpose == "centre") values[0] = std::numeric_limits<double>::quiet_NaN();
    return values;
  });
  EXPECT_NE(error_of([&] { check_between_points(four_by_four(), two_tables, grid_of(four_by_four()), not_a_number); }).find("not finite"),
            std::string::npos);

  const auto one_short = measuring(runs, [](const Point& point, const std::string&) { return Values{truth(point)[0]}; });
  EXPECT_NE(error_of([&] { check_between_points(four_by_four(), two_tables, grid_of(four_by_four()), one_short); }).find("1 values for 2 tables"),
            std::string::npos);

  Measured holed = grid_of(four_by_four());
  holed.erase(holed.begin());
  EXPECT_NE(error_of([&] { check_between_points(four_by_four(), two_tables, holed, measuring(runs, [](const Point& point, const std::string&) {
                         return truth(point);
                       })); })
                .find("was not run"),
            std::string::npos);
}

// Results without the check, or with one that contradicts itself, never pass.
TEST(CentreCheck, VerdictRefusesMissingOrGarbledRecords) {
  Runs runs;
  const auto outcome = check_between_points(four_by_four(), two_tables, grid_of(four_by_four()),
                                            measuring(runs, [](const Point& point, const std::string&) { return truth(point); }));
  const json good = outcome.record(two_tables);

  EXPECT_NE(error_of([] { centre_verdict({{"cell", "demo_1"}}); }).find("no check between grid points"), std::string::npos);

  json passed_with_failures = good;
  passed_with_failures["failed"].push_back({{"table", "A to Y cell_fall"}});
  EXPECT_THROW(centre_verdict({{"cell", "demo_1"}, {"between_points", passed_with_failures}}), std::runtime_error);

  json failed_without_tables = good;
  failed_without_tables["passed"] = false;
  EXPECT_THROW(centre_verdict({{"cell", "demo_1"}, {"between_points", failed_without_tables}}), std::runtime_error);

  json no_rounds = good;
  no_rounds["rounds"] = json::array();
  EXPECT_THROW(centre_verdict({{"cell", "demo_1"}, {"between_points", no_rounds}}), std::runtime_error);

  json cut_entry = good;
  cut_entry["passed"] = false;
  cut_entry["failed"].push_back({{"table", "A to Y cell_fall"}, {"slew", 35 * ps}});
  EXPECT_NE(error_of([&] { centre_verdict({{"cell", "demo_1"}, {"between_points", cut_entry}}); }).find("garbled"), std::string::npos);

  json not_boolean = good;
  not_boolean["passed"] = "yes";
  EXPECT_THROW(centre_verdict({{"cell", "demo_1"}, {"between_points", not_boolean}}), std::runtime_error);
}
