#include <gtest/gtest.h>

#include "support.h"

#include <stdexcept>
#include <string>

#include "timing/table.h"

using opgate::test::error_of;
using opgate::timing::Table;

namespace {

// x1 * x2 plus a different offset at every point, so no two cells share a plane:
//            x2 = 10   20   50
//   x1 = 1       11   24   52
//   x1 = 2       26   43  108
//   x1 = 4       45   89  207
Table grid() { return {{1, 2, 4}, {10, 20, 50}, {{11, 24, 52}, {26, 43, 108}, {45, 89, 207}}}; }

}  // namespace

TEST(TimingTable, GridPointsExactly) {
  Table table = grid();
  EXPECT_DOUBLE_EQ(table.at(1, 10), 11);
  EXPECT_DOUBLE_EQ(table.at(2, 20), 43);
  EXPECT_DOUBLE_EQ(table.at(4, 50), 207);
  EXPECT_DOUBLE_EQ(table.at(4, 10), 45);
  EXPECT_DOUBLE_EQ(table.at(1, 50), 52);
}

// x1 = 1.5 is halfway along 1..2 and x2 = 12 a fifth along 10..20.
// Row 1: 11 + 0.2 (24 - 11) = 13.6, row 2: 26 + 0.2 (43 - 26) = 29.4, halfway 21.5.
TEST(TimingTable, FirstIntervals) { EXPECT_NEAR(grid().at(1.5, 12), 21.5, 1e-12); }

// x1 = 3 is halfway along 2..4 and x2 = 35 halfway along 20..50, so the value is the
// mean of 43, 108, 89 and 207, which is 111.75.
TEST(TimingTable, LastIntervalOfEachAxis) { EXPECT_NEAR(grid().at(3, 35), 111.75, 1e-12); }

// Off the centre of the last cell of both axes: x1 = 2.5 is a quarter along 2..4 and x2 = 26 a
// fifth along 20..50. Row 2: 43 + 0.2 (108 - 43) = 56, row 4: 89 + 0.2 (207 - 89) = 112.6,
// and a quarter of the way between them 70.15. A swap of the axes or of a corner moves it.
TEST(TimingTable, LastIntervalOffCentre) { EXPECT_NEAR(grid().at(2.5, 26), 70.15, 1e-12); }

// x2 = 65 is 1.5 intervals along 20..50 on the row x1 = 4: 89 + 1.5 (207 - 89) = 266.
// x1 = 6 is 2 intervals along 2..4 on the column x2 = 10: 26 + 2 (45 - 26) = 64.
TEST(TimingTable, BeyondTheLastPoint) {
  Table table = grid();
  EXPECT_NEAR(table.at(4, 65), 266, 1e-12);
  EXPECT_NEAR(table.at(6, 10), 64, 1e-12);
}

// Above both axes: t = (6 - 2) / 2 = 2 and u = (80 - 20) / 30 = 2 on the corner cell
// 43, 108, 89, 207, so 43 - 2 * 108 - 2 * 89 + 4 * 207 = 477.
// Below both axes: t = u = -0.5 on 11, 24, 26, 43, so 2.25 * 11 - 0.75 * 24 - 0.75 * 26 + 0.25 * 43 = -2.
// Mixed: x1 = 6 (t = 2) and x2 = 15 halfway in the first column interval,
// 34.5 + 2 (67 - 34.5) = 99.5.
TEST(TimingTable, OffTheGridInBothAxes) {
  Table table = grid();
  EXPECT_NEAR(table.at(6, 80), 477, 1e-12);
  EXPECT_NEAR(table.at(0.5, 5), -2, 1e-12);
  EXPECT_NEAR(table.at(6, 15), 99.5, 1e-12);
}

TEST(TimingTable, GarbledTablesThrow) {
  Table flat_index = grid();
  flat_index.index_1 = {1, 2, 2};
  EXPECT_NE(error_of([&] { flat_index.check(); }).find("index_1 does not increase"), std::string::npos);

  Table falling_index = grid();
  falling_index.index_2 = {10, 50, 20};
  EXPECT_NE(error_of([&] { falling_index.at(2, 20); }).find("index_2 does not increase"), std::string::npos);

  Table short_row = grid();
  short_row.values[1].pop_back();
  EXPECT_NE(error_of([&] { short_row.check(); }).find("values row 1 has 2 entries"), std::string::npos);

  Table missing_row = grid();
  missing_row.values.pop_back();
  EXPECT_NE(error_of([&] { missing_row.check(); }).find("values has 2 rows"), std::string::npos);

  Table one_row{{0.1}, {1, 2, 3}, {{1, 2, 3}}};
  EXPECT_NE(error_of([&] { one_row.check(); }).find("index_1 has 1 point"), std::string::npos);

  Table one_column{{0.1, 0.2}, {1}, {{1}, {2}}};
  EXPECT_NE(error_of([&] { one_column.at(0.1, 1); }).find("index_2 has 1 point"), std::string::npos);

  EXPECT_THROW(Table{}.check(), std::invalid_argument);
  EXPECT_NO_THROW(grid().check());
}
