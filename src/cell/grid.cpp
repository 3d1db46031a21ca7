// Grid refinement: add table points where bilinear interpolation misses simulated off-grid points
#include "cell/grid.h"

#include "common/error.h"
#include "liberty/table.h"

#include "common/text.h"
#include "common/toml_file.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <tuple>

namespace apex::cell {

namespace {

// Four tables of one arc group from its values at the grid's points, row by row
std::map<std::string, liberty::Table2> tables_of(const Grid& grid, const std::vector<ArcValues>& values) {
    std::size_t rows = grid.slews_ns.size(), columns = grid.loads_pf.size();
    if (values.size() != rows * columns)
        throw RunError("an arc group has " + std::to_string(values.size()) + " grid values for a " +
                       std::to_string(rows) + " by " + std::to_string(columns) + " grid");
    std::map<std::string, liberty::Table2> tables;
    for (const auto& name : table_names()) {
        liberty::Table2 table{grid.slews_ns, grid.loads_pf,
                              std::vector<std::vector<double>>(rows, std::vector<double>(columns))};
        for (std::size_t i = 0; i < rows; ++i)
            for (std::size_t j = 0; j < columns; ++j)
                table.values[i][j] = table_value(values[i * columns + j], name);
        tables[name] = table;
    }
    return tables;
}

}  // namespace

std::vector<Point> points_of(const std::vector<std::pair<double, double>>& pairs) {
    std::vector<Point> points;
    for (const auto& [slew, load] : pairs)
        points.push_back({slew, load});
    return points;
}

double error_over(double interpolated, double simulated, double fraction, double floor_ns) {
    if (!std::isfinite(interpolated) || !std::isfinite(simulated))
        throw RunError("a table value or a simulated value is not a finite number");
    if (!(fraction > 0) || !(floor_ns > 0))
        throw RunError("a bound needs a positive fraction and floor");
    return std::fabs(interpolated - simulated) / std::max(fraction * std::fabs(simulated), floor_ns);
}

double midpoint(double low, double high) {
    double middle = 0.5 * (low + high);
    if (!(middle > 0))
        return middle;
    double scale = std::pow(10.0, std::floor(std::log10(middle)) - 3);
    double rounded = std::round(middle / scale) * scale;
    // Keep the shorter spelling only where it parses back to itself and stays inside the interval
    double parsed = std::strtod(formatted("%.4g", rounded).c_str(), nullptr);
    return parsed > low && parsed < high ? parsed : middle;
}

std::vector<TestPoint> test_points(const Grid& grid) {
    const auto& slews = grid.slews_ns;
    const auto& loads = grid.loads_pf;
    std::vector<TestPoint> tests;
    for (std::size_t i = 0; i + 1 < slews.size(); ++i)
        for (std::size_t j = 0; j < loads.size(); ++j)
            tests.push_back({TestPoint::slew_midpoint, i, j, {midpoint(slews[i], slews[i + 1]), loads[j]}});
    for (std::size_t i = 0; i < slews.size(); ++i)
        for (std::size_t j = 0; j + 1 < loads.size(); ++j)
            tests.push_back({TestPoint::load_midpoint, i, j, {slews[i], midpoint(loads[j], loads[j + 1])}});
    for (std::size_t i = 0; i + 1 < slews.size(); ++i)
        for (std::size_t j = 0; j + 1 < loads.size(); ++j)
            tests.push_back({TestPoint::centre,
                             i,
                             j,
                             {midpoint(slews[i], slews[i + 1]), midpoint(loads[j], loads[j + 1])}});
    return tests;
}

Splits choose_splits(const Grid& grid, const std::vector<TestPoint>& tests, const std::vector<double>& errors) {
    if (errors.size() != tests.size())
        throw RunError("refinement has " + std::to_string(errors.size()) + " errors for " +
                       std::to_string(tests.size()) + " test points");
    std::map<std::tuple<int, std::size_t, std::size_t>, double> error_at;
    for (std::size_t t = 0; t < tests.size(); ++t)
        error_at[{tests[t].kind, tests[t].i, tests[t].j}] = errors[t];
    auto error_of = [&](TestPoint::Kind kind, std::size_t i, std::size_t j) {
        auto found = error_at.find({kind, i, j});
        return found == error_at.end() ? 0.0 : found->second;
    };

    std::vector<bool> split_slew(grid.slews_ns.size(), false), split_load(grid.loads_pf.size(), false);
    for (std::size_t t = 0; t < tests.size(); ++t) {
        if (!(errors[t] > 1))
            continue;
        if (tests[t].kind == TestPoint::slew_midpoint)
            split_slew.at(tests[t].i) = true;
        else if (tests[t].kind == TestPoint::load_midpoint)
            split_load.at(tests[t].j) = true;
    }
    for (std::size_t t = 0; t < tests.size(); ++t) {
        const TestPoint& test = tests[t];
        if (test.kind != TestPoint::centre || !(errors[t] > 1) || split_slew.at(test.i) || split_load.at(test.j))
            continue;
        double along_slew = std::max(error_of(TestPoint::slew_midpoint, test.i, test.j),
                                     error_of(TestPoint::slew_midpoint, test.i, test.j + 1));
        double along_load = std::max(error_of(TestPoint::load_midpoint, test.i, test.j),
                                     error_of(TestPoint::load_midpoint, test.i + 1, test.j));
        if (along_slew >= along_load)
            split_slew[test.i] = true;
        else
            split_load[test.j] = true;
    }

    Splits splits;
    for (std::size_t i = 0; i < split_slew.size(); ++i)
        if (split_slew[i])
            splits.slew_intervals.push_back(i);
    for (std::size_t j = 0; j < split_load.size(); ++j)
        if (split_load[j])
            splits.load_intervals.push_back(j);
    return splits;
}

std::vector<Miss> compare_tests(const Grid& grid, const std::vector<std::vector<ArcValues>>& at_grid,
                                const std::vector<TestPoint>& tests,
                                const std::vector<std::vector<ArcValues>>& at_tests, const RefineLimits& limits,
                                std::vector<double>& worst_per_test) {
    if (at_grid.size() != at_tests.size())
        throw RunError("refinement has grid values and test values of different arc groups");
    worst_per_test.assign(tests.size(), 0.0);
    std::vector<Miss> misses;
    for (std::size_t g = 0; g < at_grid.size(); ++g) {
        auto tables = tables_of(grid, at_grid[g]);
        if (at_tests[g].size() != tests.size())
            throw RunError("an arc group has " + std::to_string(at_tests[g].size()) + " test values for " +
                           std::to_string(tests.size()) + " test points");
        for (std::size_t t = 0; t < tests.size(); ++t) {
            for (const auto& name : table_names()) {
                double interpolated = tables.at(name).lookup(tests[t].point.slew_ns, tests[t].point.load_pf);
                double simulated = table_value(at_tests[g][t], name);
                double ratio = error_over(interpolated, simulated, limits.fraction, limits.floor_ns);
                worst_per_test[t] = std::max(worst_per_test[t], ratio);
                if (ratio > 1)
                    misses.push_back({tests[t], g, -1, name, interpolated, simulated, ratio});
            }
        }
    }
    std::stable_sort(misses.begin(), misses.end(), [](const Miss& a, const Miss& b) { return a.ratio > b.ratio; });
    return misses;
}

namespace {

// Values of every arc group at each simulated point, kept across rounds
using KnownValues = std::map<std::pair<double, double>, std::vector<ArcValues>>;

std::pair<double, double> point_key(const Point& p) {
    return std::make_pair(p.slew_ns, p.load_pf);
}

// One round on a grid: simulate its points and test points not known yet, then compare the test points with
// bilinear interpolation
struct RoundResult {
    std::vector<TestPoint> tests;
    std::vector<Miss> misses;
    std::vector<double> worst_per_test;
    RefineRound summary;
    int transients = 0;
};

RoundResult evaluate_round(const Settings& settings, const liberty::KitHeader& header,
                           const std::vector<CellRecord>& records, std::size_t cell, const Grid& grid,
                           KnownValues& known, spice::Runner& runner, const RefineLimits& limits,
                           const std::string& tag) {
    const CellRecord& record = records.at(cell);
    auto timings = timing_groups(record.groups);
    std::size_t groups = timings.size();
    std::size_t states = 0;
    for (const auto& group : record.groups)
        states += group.side_states.size();

    RoundResult result;
    auto on_grid = grid_points(grid);
    result.tests = test_points(grid);

    // Simulate the points not known yet
    std::vector<Point> wanted;
    for (const auto& p : on_grid)
        if (!known.count(point_key(p)))
            wanted.push_back(p);
    for (const auto& test : result.tests)
        if (!known.count(point_key(test.point)))
            wanted.push_back(test.point);
    std::sort(wanted.begin(), wanted.end(),
              [&](const Point& a, const Point& b) { return point_key(a) < point_key(b); });
    wanted.erase(std::unique(wanted.begin(), wanted.end(),
                             [&](const Point& a, const Point& b) { return point_key(a) == point_key(b); }),
                 wanted.end());
    if (!wanted.empty()) {
        auto measured = run_points(settings, header, records, {{cell, wanted}}, runner, limits.chunk, tag);
        for (std::size_t p = 0; p < wanted.size(); ++p) {
            std::vector<ArcValues> values;
            for (const auto& timing : timings)
                values.push_back(
                    timing_values(measured[0][timing.group], record.groups[timing.group], timing.state, p));
            known[point_key(wanted[p])] = values;
        }
        result.transients = static_cast<int>(2 * wanted.size() * states);
    }

    std::vector<std::vector<ArcValues>> at_grid(groups), at_tests(groups);
    for (const auto& p : on_grid)
        for (std::size_t g = 0; g < groups; ++g)
            at_grid[g].push_back(known.at(point_key(p))[g]);
    for (const auto& test : result.tests)
        for (std::size_t g = 0; g < groups; ++g)
            at_tests[g].push_back(known.at(point_key(test.point))[g]);

    result.misses = compare_tests(grid, at_grid, result.tests, at_tests, limits, result.worst_per_test);
    for (auto& miss : result.misses) {
        miss.state = timings.at(miss.group).state;
        miss.group = timings.at(miss.group).group;
    }
    result.summary.slews = grid.slews_ns.size();
    result.summary.loads = grid.loads_pf.size();
    result.summary.tests = result.tests.size();
    result.summary.misses = result.misses.size();
    result.summary.simulated = wanted.size();
    for (double error : result.worst_per_test)
        result.summary.worst = std::max(result.summary.worst, error);
    return result;
}

}  // namespace

std::string describe_miss(const CellRecord& record, const Miss& miss, const RefineLimits& limits) {
    return "arc " + timing_group_name(record.groups, {miss.group, miss.state}) + ", table " + miss.table +
           ", transition " + formatted("%.6g", miss.at.point.slew_ns) + " ns, load " +
           formatted("%.6g", miss.at.point.load_pf) +
           " pF: interpolated " + formatted("%.6g", miss.interpolated) + " ns, simulated " +
           formatted("%.6g", miss.simulated) + " ns, " + formatted("%.3g", miss.ratio) + " times the bound of " +
           formatted("%g", limits.fraction * 100) + " % or " + formatted("%g", limits.floor_ns * 1000) + " ps";
}

RefinedGrid refine_grid(const Settings& settings, const liberty::KitHeader& header,
                        const std::vector<CellRecord>& records, std::size_t cell, spice::Runner& runner,
                        const RefineLimits& limits) {
    const CellRecord& record = records.at(cell);
    const std::string& name = record.netlist.name;
    const liberty::CellAxes* axes = header.find_cell(name);
    if (axes == nullptr)
        throw InputError("kit header has no axes for " + name);

    RefinedGrid refined;
    refined.grid = Grid{axes->template_name, axes->index_1, axes->index_2};
    KnownValues known;
    auto describe = [&](const Miss& miss, const std::string& what) {
        return "grid refinement of " + name + " " + what + ": " + describe_miss(record, miss, limits);
    };

    for (int round = 1; round <= limits.rounds; ++round) {
        const Grid& grid = refined.grid;
        auto result = evaluate_round(settings, header, records, cell, grid, known, runner, limits,
                                     "grid" + std::to_string(round));
        for (const auto& test : result.tests)
            refined.tested.push_back(test.point);
        refined.transients += result.transients;
        refined.rounds.push_back(result.summary);
        const auto& misses = result.misses;
        if (misses.empty())
            break;
        if (round == limits.rounds)
            throw RunError(describe(misses.front(), "still misses after " + std::to_string(round) + " rounds"));

        // Split the missed intervals
        auto splits = choose_splits(grid, result.tests, result.worst_per_test);
        Grid next = grid;
        for (std::size_t i : splits.slew_intervals)
            next.slews_ns.push_back(midpoint(grid.slews_ns[i], grid.slews_ns[i + 1]));
        for (std::size_t j : splits.load_intervals)
            next.loads_pf.push_back(midpoint(grid.loads_pf[j], grid.loads_pf[j + 1]));
        std::sort(next.slews_ns.begin(), next.slews_ns.end());
        std::sort(next.loads_pf.begin(), next.loads_pf.end());
        if (next.slews_ns.size() > limits.points_per_axis || next.loads_pf.size() > limits.points_per_axis)
            throw RunError(describe(misses.front(), "would need more than " +
                                                        std::to_string(limits.points_per_axis) +
                                                        " points on an axis"));
        refined.grid = next;
    }

    // Off-grid points only: a tested midpoint that became a grid point is no longer off the grid
    std::vector<Point> off_grid;
    for (const auto& p : refined.tested) {
        bool on_slew = std::count(refined.grid.slews_ns.begin(), refined.grid.slews_ns.end(), p.slew_ns) > 0;
        bool on_load = std::count(refined.grid.loads_pf.begin(), refined.grid.loads_pf.end(), p.load_pf) > 0;
        bool seen = std::any_of(off_grid.begin(), off_grid.end(),
                                [&](const Point& q) { return point_key(q) == point_key(p); });
        if (!(on_slew && on_load) && !seen)
            off_grid.push_back(p);
    }
    refined.tested = off_grid;
    return refined;
}

GridCheck check_grid(const Settings& settings, const liberty::KitHeader& header,
                     const std::vector<CellRecord>& records, std::size_t cell, const Grid& grid,
                     spice::Runner& runner, const RefineLimits& limits) {
    KnownValues known;
    auto result = evaluate_round(settings, header, records, cell, grid, known, runner, limits, "grid-check");
    return {result.summary, result.misses, result.transients};
}

std::string axis_line(const std::string& key, const std::vector<double>& values) {
    std::string line = key + " = [";
    for (std::size_t k = 0; k < values.size(); ++k)
        line += (k ? ", " : "") + formatted("%.12g", values[k]);
    return line + "]\n";
}

std::string grid_file_text(const std::string& cell, const RefinedGrid& refined, const std::string& command,
                           const std::string& conditions) {
    std::ostringstream out;
    out << "# Generated by `" << command << "` (src/cell/grid.cpp); do not edit.\n"
        << "# Grid refinement from the kit's tt axes: bilinear interpolation of all four tables of every arc group\n"
        << "# came within 2.5 % or 1 ps, whichever is larger, of every simulated off-grid point of the last round.\n"
        << "# " << conditions << "\n";
    for (std::size_t r = 0; r < refined.rounds.size(); ++r) {
        const RefineRound& round = refined.rounds[r];
        out << "# round " << r + 1 << ": " << round.slews << " x " << round.loads << " grid, " << round.tests
            << " test points, " << round.simulated << " points simulated, " << round.misses
            << " misses, worst error " << formatted("%.3g", round.worst) << " times the refinement's bound\n";
    }
    out << "cell = \"" << cell << "\"\n"
        << "rounds = " << refined.rounds.size() << "\n"
        << "transients = " << refined.transients << "\n";
    out << axis_line("input_transition_ns", refined.grid.slews_ns)
        << axis_line("output_load_pf", refined.grid.loads_pf);
    out << "\n# Off-grid points that the refinement simulated, [transition_ns, load_pf]; the unseen-point check\n"
        << "# keeps away from them\ntested = [\n";
    for (const auto& p : refined.tested)
        out << "  [" << formatted("%.12g", p.slew_ns) << ", " << formatted("%.12g", p.load_pf) << "],\n";
    out << "]\n";
    return out.str();
}

GridRecord read_grid_record(const std::string& cell, const std::filesystem::path& folder) {
    GridRecord record;
    std::filesystem::path file = folder / (cell + ".toml");
    if (!std::filesystem::exists(file))
        return record;
    toml::table table = parse_toml_file(file);
    auto named = table["cell"].value<std::string>();
    if (!named || *named != cell)
        throw InputError(file.string() + ": 'cell' must name " + cell);
    auto rounds = table["rounds"].value<int64_t>();
    if (!rounds || *rounds < 1)
        throw InputError(file.string() + ": 'rounds' must be a whole number of at least 1");
    if (!table["tested"])
        throw InputError(file.string() + ": 'tested' is missing");
    record.refined = true;
    record.rounds = static_cast<int>(*rounds);
    record.tested = points_of(read_positive_pairs(table, "tested", file.string(), "[transition_ns, load_pf]"));
    record.slews_ns = read_rising_list(table, "input_transition_ns", file.string());
    record.loads_pf = read_rising_list(table, "output_load_pf", file.string());
    return record;
}

}  // namespace apex::cell
