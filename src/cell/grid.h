// Grid refinement: add table points where bilinear interpolation misses simulated off-grid points
#pragma once

#include "cell/characterize.h"

#include <filesystem>
#include <string>
#include <vector>

namespace apex::cell {

// Fixed counts and the refinement's own bound, half the specification's 5 % or 2 ps
struct RefineLimits {
    int rounds = 6;                     // simulate-and-insert rounds
    std::size_t points_per_axis = 16;   // most points an axis may reach
    double fraction = 0.025;            // relative part of the bound
    double floor_ns = 0.001;            // absolute floor of the bound
    std::size_t chunk = 24;             // points in one deck
};

// |interpolated - simulated| over max(fraction * |simulated|, floor); a value that is not finite is a RunError
double error_over(double interpolated, double simulated, double fraction, double floor_ns);

// An off-grid point that the refinement simulates, and where it lies: the midpoint of slew interval i at
// load j, the midpoint of load interval j at slew i, or the centre of grid cell (i, j)
struct TestPoint {
    enum Kind { slew_midpoint, load_midpoint, centre };
    Kind kind;
    std::size_t i = 0, j = 0;
    Point point;
};

// Midpoint of an interval, rounded to four significant digits and kept strictly inside it
double midpoint(double low, double high);

// Every cell centre and every interval midpoint of both axes at each value of the other axis
std::vector<TestPoint> test_points(const Grid& grid);

// One comparison that misses the refinement's bound, in an arc group's default (state -1) or conditional group
struct Miss {
    TestPoint at;
    std::size_t group = 0;
    int state = -1;
    std::string table;
    double interpolated = 0, simulated = 0, ratio = 0;
};

// Intervals to split: from misses at the grid's test points. A midpoint miss splits its own interval. A centre
// miss whose intervals are not split already splits the interval of the axis whose neighbouring midpoints miss
// by more, the slew axis on a tie. errors[t] is the worst ratio of test point t over all tables.
struct Splits {
    std::vector<std::size_t> slew_intervals, load_intervals;
};
Splits choose_splits(const Grid& grid, const std::vector<TestPoint>& tests, const std::vector<double>& errors);

// Values of each timing group at every grid point, row by row, and at every test point; compare the test points
// with bilinear interpolation of all four tables. Result: misses, worst first, whose group is the index into the
// values.
std::vector<Miss> compare_tests(const Grid& grid, const std::vector<std::vector<ArcValues>>& at_grid,
                                const std::vector<TestPoint>& tests,
                                const std::vector<std::vector<ArcValues>>& at_tests, const RefineLimits& limits,
                                std::vector<double>& worst_per_test);

struct RefineRound {
    std::size_t slews = 0, loads = 0, tests = 0, misses = 0, simulated = 0;
    double worst = 0;  // worst error over the refinement's bound at this round's test points
};

struct RefinedGrid {
    Grid grid;
    std::vector<RefineRound> rounds;
    std::vector<Point> tested;  // off-grid points simulated in any round, in order
    int transients = 0;
};

// Refine one prepared cell's grid from the kit's axes. Reaching a count with a miss standing is a RunError that
// names the cell, the arc group, the table and the point.
RefinedGrid refine_grid(const Settings& settings, const liberty::KitHeader& header,
                        const std::vector<CellRecord>& records, std::size_t cell, spice::Runner& runner,
                        const RefineLimits& limits = {});

// One round of the refinement's comparison on a fixed grid, with no refinement: its points and test points
// simulated at the settings' corner and netlists, misses worst first
struct GridCheck {
    RefineRound round;
    std::vector<Miss> misses;
    int transients = 0;
};
GridCheck check_grid(const Settings& settings, const liberty::KitHeader& header,
                     const std::vector<CellRecord>& records, std::size_t cell, const Grid& grid,
                     spice::Runner& runner, const RefineLimits& limits = {});

// A miss in words: arc, table, point, values and ratio to the bound
std::string describe_miss(const CellRecord& record, const Miss& miss, const RefineLimits& limits);

// One axis of a grid file, "key = [v1, v2, ...]" with 12 digits
std::string axis_line(const std::string& key, const std::vector<double>& values);

// Grid file text: generated, its first lines naming the generator and command
std::string grid_file_text(const std::string& cell, const RefinedGrid& refined, const std::string& command,
                           const std::string& conditions);

// Points from [transition_ns, load_pf] pairs
std::vector<Point> points_of(const std::vector<std::pair<double, double>>& pairs);

// Refinement facts that a grid file records beside its axes
struct GridRecord {
    bool refined = false;  // false: no grid file, the kit's axes
    int rounds = 0;
    std::vector<double> slews_ns, loads_pf;
    std::vector<Point> tested;
};
GridRecord read_grid_record(const std::string& cell, const std::filesystem::path& folder = "tests/cases/grids");

}  // namespace apex::cell
