// Grid refinement: test points, comparison, splits and the round limit
#include "cell/grid.h"
#include "cell/truth.h"
#include "common/error.h"
#include "liberty/header.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <unistd.h>

namespace {

using namespace apex;
using namespace apex::cell;

const std::string inv_4 = "sky130_fd_sc_hd__inv_4";

// One arc group's values at grid and test points from a function of transition and load
struct Synthetic {
    std::vector<std::vector<ArcValues>> at_grid, at_tests;
};

Synthetic synthetic(const Grid& grid, const std::vector<TestPoint>& tests,
                    const std::function<double(double, double)>& delay) {
    auto values = [&](const Point& p) {
        ArcValues v;
        v.rise = {delay(p.slew_ns, p.load_pf), 0.02};
        v.fall = {0.05, 0.03};
        return v;
    };
    Synthetic out{{{}}, {{}}};
    for (const auto& p : grid_points(grid))
        out.at_grid[0].push_back(values(p));
    for (const auto& t : tests)
        out.at_tests[0].push_back(values(t.point));
    return out;
}

std::string temporary_folder(const std::string& name) {
    auto folder = std::filesystem::temp_directory_path() / ("apex-drift-" + name + "-" + std::to_string(::getpid()));
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder.string();
}

}  // namespace

TEST(GridRefine, BoundJustPastAndJustInside) {
    std::printf("refinement bound 2.5 %% or 1 ps: 1.01 of it misses, 0.99 does not, above and below\n");
    // 2.5 % of 0.1 ns is 2.5 ps, above the floor
    EXPECT_NEAR(error_over(0.1 + 1.01 * 0.0025, 0.1, 0.025, 0.001), 1.01, 1e-9);
    EXPECT_NEAR(error_over(0.1 - 0.99 * 0.0025, 0.1, 0.025, 0.001), 0.99, 1e-9);
    // 2.5 % of 0.02 ns is 0.5 ps, so the 1 ps floor governs
    EXPECT_NEAR(error_over(0.02 + 0.00101, 0.02, 0.025, 0.001), 1.01, 1e-9);
    EXPECT_NEAR(error_over(0.02 - 0.00099, 0.02, 0.025, 0.001), 0.99, 1e-9);
    EXPECT_THROW(error_over(std::nan(""), 0.02, 0.025, 0.001), RunError);
    EXPECT_THROW(error_over(0.02, INFINITY, 0.025, 0.001), RunError);
}

TEST(GridRefine, MidpointsRoundInsideTheInterval) {
    std::printf("midpoints: four significant digits, strictly inside their interval\n");
    EXPECT_DOUBLE_EQ(midpoint(0.282311, 0.650743), 0.4665);
    EXPECT_DOUBLE_EQ(midpoint(0.0005, 0.0012), 0.00085);
    // 1.00005 rounds to 1.000, the low end, so the midpoint keeps its digits
    EXPECT_DOUBLE_EQ(midpoint(1.0, 1.0001), 1.00005);
}

TEST(GridRefine, TestPointsOfEveryKind) {
    std::printf("a 3 x 2 grid has 4 slew midpoints, 3 load midpoints and 2 centres\n");
    Grid grid{"t", {0.01, 0.1, 1.0}, {0.001, 0.01}};
    auto tests = test_points(grid);
    ASSERT_EQ(tests.size(), 9u);
    int kinds[3] = {0, 0, 0};
    for (const auto& t : tests)
        ++kinds[t.kind];
    EXPECT_EQ(kinds[TestPoint::slew_midpoint], 4);
    EXPECT_EQ(kinds[TestPoint::load_midpoint], 3);
    EXPECT_EQ(kinds[TestPoint::centre], 2);
    EXPECT_DOUBLE_EQ(tests.back().point.slew_ns, 0.55);
    EXPECT_DOUBLE_EQ(tests.back().point.load_pf, 0.0055);
}

TEST(GridRefine, CurvedAxisIsTheOneSplit) {
    std::printf("a delay curved in load alone splits load intervals, one curved in transition alone slew ones\n");
    Grid grid{"t", {0.01, 0.1, 1.0}, {0.001, 0.01, 0.1}};
    auto tests = test_points(grid);
    RefineLimits limits;

    for (int order = 0; order < 2; ++order) {
        auto curved = [&](double slew, double load) {
            double x = order == 0 ? load / 0.1 : slew / 1.0;
            return 0.01 + 0.5 * x * x;
        };
        auto values = synthetic(grid, tests, curved);
        std::vector<double> worst;
        auto misses = compare_tests(grid, values.at_grid, tests, values.at_tests, limits, worst);
        ASSERT_FALSE(misses.empty()) << "order " << order;
        for (std::size_t k = 1; k < misses.size(); ++k)
            EXPECT_GE(misses[k - 1].ratio, misses[k].ratio) << "misses come worst first";
        for (const auto& miss : misses) {
            EXPECT_EQ(miss.table, "cell_rise");
            EXPECT_NE(miss.at.kind, order == 0 ? TestPoint::slew_midpoint : TestPoint::load_midpoint);
        }
        auto splits = choose_splits(grid, tests, worst);
        if (order == 0) {
            EXPECT_TRUE(splits.slew_intervals.empty());
            EXPECT_EQ(splits.load_intervals, (std::vector<std::size_t>{0, 1}));
        } else {
            EXPECT_EQ(splits.slew_intervals, (std::vector<std::size_t>{0, 1}));
            EXPECT_TRUE(splits.load_intervals.empty());
        }
    }

    std::printf("a plane misses nowhere\n");
    auto plane = synthetic(grid, tests, [](double slew, double load) { return 0.01 + 0.3 * slew + 2 * load; });
    std::vector<double> worst;
    EXPECT_TRUE(compare_tests(grid, plane.at_grid, tests, plane.at_tests, limits, worst).empty());
}

TEST(GridRefine, CentreMissSplitsTheWorseAxisInBothOrders) {
    std::printf("a centre miss alone splits the axis whose neighbouring midpoints miss by more\n");
    Grid grid{"t", {0.01, 0.1}, {0.001, 0.01}};
    auto tests = test_points(grid);
    ASSERT_EQ(tests.size(), 5u);  // 2 slew midpoints, 2 load midpoints, 1 centre
    for (int order = 0; order < 3; ++order) {
        double slew_side = order == 0 ? 0.8 : order == 1 ? 0.5 : 0.7;
        double load_side = order == 0 ? 0.5 : order == 1 ? 0.8 : 0.7;
        std::vector<double> errors;
        for (const auto& t : tests)
            errors.push_back(t.kind == TestPoint::centre          ? 1.2
                             : t.kind == TestPoint::slew_midpoint ? slew_side
                                                                  : load_side);
        auto splits = choose_splits(grid, tests, errors);
        bool slew = order != 1;  // a tie splits the slew axis
        EXPECT_EQ(splits.slew_intervals.size(), slew ? 1u : 0u) << "order " << order;
        EXPECT_EQ(splits.load_intervals.size(), slew ? 0u : 1u) << "order " << order;
    }
    EXPECT_THROW(choose_splits(grid, tests, {1.0}), RunError);
}

TEST(GridRefine, GridRecordNeedsRoundsAndTestedPoints) {
    std::printf("grid file: rounds and tested points are read; a missing or garbled entry is refused\n");
    auto folder = temporary_folder("grid-record");
    auto file = std::filesystem::path(folder) / (inv_4 + ".toml");
    EXPECT_FALSE(read_grid_record(inv_4, folder).refined);

    std::string head = "cell = \"" + inv_4 + "\"\ninput_transition_ns = [0.01, 0.1]\noutput_load_pf = [0.001, 0.01]\n";
    std::ofstream(file) << head << "rounds = 2\ntested = [[0.05, 0.002], [0.1, 0.004]]\n";
    auto record = read_grid_record(inv_4, folder);
    EXPECT_TRUE(record.refined);
    EXPECT_EQ(record.rounds, 2);
    ASSERT_EQ(record.tested.size(), 2u);
    EXPECT_DOUBLE_EQ(record.tested[1].load_pf, 0.004);
    EXPECT_EQ(record.loads_pf, (std::vector<double>{0.001, 0.01}));

    std::ofstream(file) << head << "rounds = 2\n";
    EXPECT_THROW(read_grid_record(inv_4, folder), InputError);
    std::ofstream(file) << head << "rounds = 2\ntested = [[0.05]]\n";
    EXPECT_THROW(read_grid_record(inv_4, folder), InputError);
    std::ofstream(file) << head << "rounds = 2\ntested = [[0.05, \"x\"]]\n";
    EXPECT_THROW(read_grid_record(inv_4, folder), InputError);
    std::ofstream(file) << head << "rounds = 0\ntested = []\n";
    EXPECT_THROW(read_grid_record(inv_4, folder), InputError);
    std::ofstream(file) << "rounds = 2\ntested = []\n";
    EXPECT_THROW(read_grid_record(inv_4, folder), InputError);
    std::ofstream(file) << "rounds = = 2\n";
    EXPECT_THROW(read_grid_record(inv_4, folder), InputError);
    std::filesystem::remove_all(folder);
}

TEST(GridRefine, RoundLimitWithAMissIsAnError) {
    std::printf("inv_4 refined with one round: the kit's 7 x 7 axes miss, and the error names cell, table, point\n");
    Settings settings;
    auto header = liberty::read_kit_header(settings.kit_liberty(), {inv_4});
    spice::Runner runner;
    auto records = prepare_cells(settings, {inv_4}, runner);
    RefineLimits limits;
    limits.rounds = 1;
    try {
        refine_grid(settings, header, records, 0, runner, limits);
        ADD_FAILURE() << "no RunError";
    } catch (const RunError& error) {
        std::string message = error.what();
        std::printf("  %s\n", message.c_str());
        for (const char* part : {"sky130_fd_sc_hd__inv_4", "after 1 rounds", "table ", "transition ", "load "})
            EXPECT_NE(message.find(part), std::string::npos) << message;
    }

    std::printf("the same with a cap of 8 points an axis\n");
    limits.rounds = 6;
    limits.points_per_axis = 8;
    try {
        refine_grid(settings, header, records, 0, runner, limits);
        ADD_FAILURE() << "no RunError";
    } catch (const RunError& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("more than 8 points"), std::string::npos) << message;
        EXPECT_NE(message.find("table "), std::string::npos) << message;
    }
}
