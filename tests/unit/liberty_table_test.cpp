// Table lookup tests
#include "liberty/table.h"
#include "liberty_support.h"

#include <gtest/gtest.h>

using namespace apex::liberty;
using namespace apex::liberty::testing;

namespace {

// Corners all differ and the grid is not one bilinear surface, so a wrong interval shows
Table2 sample() {
    Table2 table;
    table.index_1 = {1, 2, 4};
    table.index_2 = {10, 20, 50};
    table.values = {{1, 3, 8}, {2, 7, 9}, {5, 4, 11}};
    return table;
}

}  // namespace

TEST(LibertyTable, OnGridPointsReturnStoredValues) {
    report("on-grid points return the stored values");
    Table2 table = sample();
    for (size_t i = 0; i < 3; ++i)
        for (size_t j = 0; j < 3; ++j)
            EXPECT_DOUBLE_EQ(table.lookup(table.index_1[i], table.index_2[j]), table.values[i][j]) << i << "," << j;
}

TEST(LibertyTable, InteriorPointsAreBilinear) {
    Table2 table = sample();

    // x1 = 1.5 gives d1 = 0.5, x2 = 14 gives d2 = 0.4 in the first cell (corners 1, 2, 3, 7)
    report("first cell at (1.5, 14): 0.3*1 + 0.3*2 + 0.2*7 + 0.2*3 = 2.9");
    EXPECT_NEAR(table.lookup(1.5, 14), 2.9, 1e-12);

    // x1 = 3 gives d1 = 0.5, x2 = 35 gives d2 = 0.5 in the last cell (corners 7, 4, 9, 11)
    report("last cell at (3, 35): (7 + 4 + 9 + 11) / 4 = 7.75");
    EXPECT_NEAR(table.lookup(3, 35), 7.75, 1e-12);

    // x1 = 1.25 gives d1 = 0.25, x2 = 40 gives d2 = 2/3 in the cell with corners 3, 7, 8, 9
    report("mixed cell at (1.25, 40): 0.75 + 7/12 + 1.5 + 4 = 41/6");
    EXPECT_NEAR(table.lookup(1.25, 40), 41.0 / 6, 1e-12);
}

TEST(LibertyTable, OutsidePointsExtendTheEndInterval) {
    Table2 table = sample();

    // x1 = 6 gives d1 = 2, x2 = 80 gives d2 = 2 from the last cell (corners 7, 4, 9, 11)
    report("beyond the last index at (6, 80): 7 - 8 + 44 - 18 = 25");
    EXPECT_NEAR(table.lookup(6, 80), 25, 1e-12);

    // x1 = 0 gives d1 = -1, x2 = 5 gives d2 = -0.5 from the first cell (corners 1, 2, 3, 7)
    report("below the first index at (0, 5): 3 - 3 + 3.5 - 3 = 0.5");
    EXPECT_NEAR(table.lookup(0, 5), 0.5, 1e-12);
}

TEST(LibertyTable, SinglePointAxis) {
    report("an axis of one point is constant along it");
    Table2 row;
    row.index_1 = {1};
    row.index_2 = {10, 20, 50};
    row.values = {{1, 3, 8}};
    EXPECT_NEAR(row.lookup(99, 15), 2, 1e-12);
    EXPECT_NEAR(row.lookup(-5, 60), 3 + 5 * 40.0 / 30, 1e-12);

    Table2 column;
    column.index_1 = {1, 2, 4};
    column.index_2 = {10};
    column.values = {{1}, {2}, {5}};
    EXPECT_NEAR(column.lookup(3, 0), 3.5, 1e-12);

    Table2 single;
    single.index_1 = {1};
    single.index_2 = {10};
    single.values = {{4.25}};
    EXPECT_DOUBLE_EQ(single.lookup(7, 7), 4.25);
}

TEST(LibertyTable, ProblemReportsBadShapes) {
    report("a row of the wrong length is reported");
    Table2 table = sample();
    EXPECT_TRUE(table.problem().empty());
    table.values[1].pop_back();
    EXPECT_FALSE(table.problem().empty());
}
