// Unseen-point check: the written tables against direct runs at points that no step of the build simulated
#include "cell/unseen.h"

#include "cell/grid.h"
#include "common/error.h"
#include "liberty/condition.h"
#include "liberty/library.h"

#include "common/text.h"
#include "common/toml_file.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

namespace apex::cell {

namespace {

// SplitMix64: the same stream on every platform
struct Stream {
    std::uint64_t state;

    std::uint64_t next() {
        std::uint64_t z = (state += 0x9e3779b97f4a7c15ULL);
        z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
        z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
        return z ^ (z >> 31);
    }

    // Uniform in [0, 1)
    double uniform() { return static_cast<double>(next() >> 11) * 0x1.0p-53; }
};

bool same(double a, double b) {
    return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b));
}

}  // namespace

double error_over_bound(double table_ns, double direct_ns, const UnseenLimits& limits) {
    if (!std::isfinite(table_ns) || !std::isfinite(direct_ns))
        throw RunError("a table value or a direct value is not a finite number");
    return std::fabs(table_ns - direct_ns) / std::max(limits.fraction * std::fabs(direct_ns), limits.floor_ns);
}

double table_at(const liberty::Table2& table, const Point& point) {
    return table.lookup(point.slew_ns, point.load_pf);
}

const UnseenEntry& worst_entry(const std::vector<UnseenEntry>& entries) {
    if (entries.empty())
        throw RunError("the unseen-point check compared nothing");
    const UnseenEntry* worst = &entries.front();
    for (const auto& entry : entries)
        if (entry.ratio > worst->ratio)
            worst = &entry;
    return *worst;
}

std::uint64_t arc_seed(std::uint64_t base, const std::string& cell, const std::string& pin,
                       const std::string& sense) {
    // FNV-1a of the arc's name, mixed with the base
    std::uint64_t hash = 0xcbf29ce484222325ULL;
    for (char c : cell + "/" + pin + "/" + sense) {
        hash ^= static_cast<unsigned char>(c);
        hash *= 0x100000001b3ULL;
    }
    return base ^ hash;
}

std::vector<Point> unseen_points(const std::vector<double>& slews_ns, const std::vector<double>& loads_pf,
                                 std::size_t count, std::uint64_t seed, const std::vector<Point>& avoid) {
    if (slews_ns.size() < 2 || loads_pf.size() < 2)
        throw RunError("unseen points need two points on each axis");
    if (!(slews_ns.front() > 0) || !(loads_pf.front() > 0))
        throw RunError("unseen points are drawn in log transition and log load, which need positive axes");
    auto on_axis = [](double value, const std::vector<double>& axis) {
        return std::any_of(axis.begin(), axis.end(), [&](double a) { return same(a, value); });
    };
    auto usable = [&](const Point& p) {
        if (on_axis(p.slew_ns, slews_ns) || on_axis(p.load_pf, loads_pf))
            return false;
        return std::none_of(avoid.begin(), avoid.end(),
                            [&](const Point& q) { return same(q.slew_ns, p.slew_ns) && same(q.load_pf, p.load_pf); });
    };

    // Latin hypercube in log transition and log load: each axis's range cut into count strata, one point each
    Stream stream{seed};
    auto permutation = [&]() {
        std::vector<std::size_t> order(count);
        for (std::size_t k = 0; k < count; ++k)
            order[k] = k;
        for (std::size_t k = count; k > 1; --k)
            std::swap(order[k - 1], order[stream.next() % k]);
        return order;
    };
    auto slew_strata = permutation();
    auto load_strata = permutation();
    auto draw = [&](double low, double high, std::size_t stratum, std::size_t strata) {
        double share = (static_cast<double>(stratum) + stream.uniform()) / static_cast<double>(strata);
        return std::exp(std::log(low) + share * (std::log(high) - std::log(low)));
    };

    std::vector<Point> points;
    std::size_t last_slew = slews_ns.size() - 1, last_load = loads_pf.size() - 1;
    for (std::size_t k = 0; k <= count; ++k) {
        bool last_interval = k == count;
        Point p;
        int draws = 0;
        do {
            if (++draws > 1000)
                throw RunError("unseen points: 1000 draws found no point off the grid and the tested points");
            if (last_interval) {
                p.slew_ns = draw(slews_ns[last_slew - 1], slews_ns[last_slew], 0, 1);
                p.load_pf = draw(loads_pf[last_load - 1], loads_pf[last_load], 0, 1);
            } else {
                p.slew_ns = draw(slews_ns.front(), slews_ns.back(), slew_strata[k], count);
                p.load_pf = draw(loads_pf.front(), loads_pf.back(), load_strata[k], count);
            }
        } while (!usable(p));
        points.push_back(p);
    }
    return points;
}

std::vector<std::size_t> allowed_states(const ArcGroup& group, const std::string& when) {
    std::vector<std::size_t> states;
    for (std::size_t s = 0; s < group.side_states.size(); ++s) {
        SideState levels = group.side_states[s];
        levels[group.related_pin] = 0;
        if (liberty::evaluate_function(when, levels))
            states.push_back(s);
    }
    if (states.empty())
        throw RunError("when \"" + when + "\" of " + group.related_pin + " " + sense_name(group.sense) +
                       " allows none of the side states that the truth deck finds");
    return states;
}

std::string conditional_key(const std::string& cell, const std::string& corner, const std::string& pin,
                            const std::string& sense, const std::string& when) {
    return "arc:" + cell + "/" + corner + "/" + pin + "/" + sense + "/" + when;
}

std::vector<MissingGroup> unlisted_groups(const std::vector<MissingGroup>& missing, const std::string& rows,
                                          const std::string& corner) {
    std::set<std::string> keys;
    std::istringstream lines(rows);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string key;
        if (words >> key)
            keys.insert(key);
    }
    std::vector<MissingGroup> unlisted;
    for (const auto& group : missing)
        if (!keys.count(conditional_key(group.cell, corner, group.related_pin, group.sense, group.when)))
            unlisted.push_back(group);
    return unlisted;
}

std::vector<Point> probe_points(const std::string& cell, const std::filesystem::path& folder) {
    std::filesystem::path file = folder / (cell + ".toml");
    if (!std::filesystem::exists(file))
        return {};
    auto points = points_of(
        read_positive_pairs(parse_toml_file(file), "points", file.string(), "[transition_ns, load_pf]"));
    if (points.empty())
        throw InputError(file.string() + ": 'points' must be a list of [transition_ns, load_pf] pairs");
    return points;
}

UnseenResult check_unseen(const Settings& settings, const liberty::KitHeader& header,
                          const std::filesystem::path& library, spice::Runner& runner, const UnseenLimits& limits,
                          const std::filesystem::path& grids, const std::filesystem::path& probes) {
    auto cells = liberty::read_library_arcs(library);
    std::vector<std::string> names;
    for (const auto& cell : cells)
        names.push_back(cell.name);
    auto records = prepare_cells(settings, names, runner);

    // Points of every arc group, matched to the truth deck's groups
    struct Planned {
        std::size_t cell, arc;
        int group;
    };
    std::vector<PointRequest> requests;
    std::vector<Planned> planned;
    UnseenResult result;
    for (std::size_t c = 0; c < cells.size(); ++c) {
        const auto& cell = cells[c];
        const CellRecord& record = records[c];
        GridRecord grid = read_grid_record(cell.name, grids);
        auto extra = probe_points(cell.name, probes);
        std::vector<bool> found(record.groups.size(), false);
        for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
            const auto& arc = cell.arcs[a];
            int group = -1;
            for (std::size_t g = 0; g < record.groups.size(); ++g)
                if (record.groups[g].related_pin == arc.related_pin &&
                    arc.timing_sense == sense_name(record.groups[g].sense))
                    group = static_cast<int>(g);
            std::string name = arc.related_pin + " " + arc.timing_sense;
            if (!arc.when.empty())
                name += " when " + arc.when;
            if (group < 0)
                throw RunError("library arc " + name + " of " + cell.name +
                               " is not an arc group that the truth deck finds");
            const ArcGroup& truth_group = record.groups[static_cast<std::size_t>(group)];

            // The side states that the group's condition allows, every one for a default group
            std::vector<std::size_t> states;
            if (arc.when.empty()) {
                if (found[group])
                    throw RunError("library holds arc " + name + " of " + cell.name + " twice");
                found[group] = true;
            } else {
                states = allowed_states(truth_group, arc.when);
            }

            // A refined cell's tables must sit on its grid file's axes, or the file's records do not apply
            if (grid.refined) {
                auto same_axis = [](const std::vector<double>& a, const std::vector<double>& b) {
                    if (a.size() != b.size())
                        return false;
                    for (std::size_t k = 0; k < a.size(); ++k)
                        if (!same(a[k], b[k]))
                            return false;
                    return true;
                };
                for (const auto& [name, table] : arc.tables)
                    if (!same_axis(table.index_1, grid.slews_ns) || !same_axis(table.index_2, grid.loads_pf))
                        throw RunError("library table " + name + " of " + cell.name + " arc " + arc.related_pin +
                                       " is not on the axes of its grid file; characterize it again");
            }

            const liberty::Table2& axes = arc.tables.at("cell_rise");
            std::string stream = arc.when.empty() ? arc.timing_sense : arc.timing_sense + " when " + arc.when;
            auto points = unseen_points(axes.index_1, axes.index_2, limits.count,
                                        arc_seed(limits.seed, cell.name, arc.related_pin, stream), grid.tested);
            for (const auto& probe : extra) {
                bool on_grid = std::any_of(axes.index_1.begin(), axes.index_1.end(),
                                           [&](double v) { return same(v, probe.slew_ns); }) ||
                               std::any_of(axes.index_2.begin(), axes.index_2.end(),
                                           [&](double v) { return same(v, probe.load_pf); });
                bool tested = std::any_of(grid.tested.begin(), grid.tested.end(), [&](const Point& q) {
                    return same(q.slew_ns, probe.slew_ns) && same(q.load_pf, probe.load_pf);
                });
                if (on_grid || tested)
                    throw RunError("probe point " + formatted("%g", probe.slew_ns) + " ns, " +
                                   formatted("%g", probe.load_pf) + " pF of " + cell.name +
                                   " lies on the grid or on a point that the refinement simulated");
                points.push_back(probe);
            }
            requests.push_back({c, points, group, states});
            planned.push_back({c, a, group});

            UnseenGroup summary;
            summary.cell = cell.name;
            summary.arc = name;
            summary.when = arc.when;
            summary.slews = axes.index_1.size();
            summary.loads = axes.index_2.size();
            summary.points = points.size();
            summary.rounds = grid.refined ? grid.rounds : 0;
            result.groups.push_back(summary);
            std::size_t simulated = states.empty() ? truth_group.side_states.size() : states.size();
            result.transients += static_cast<int>(2 * points.size() * simulated);
        }
        for (std::size_t g = 0; g < record.groups.size(); ++g)
            if (!found[g])
                throw RunError("library lacks arc " + record.groups[g].related_pin + " " +
                               sense_name(record.groups[g].sense) + " of " + cell.name +
                               ", which the truth deck finds");

        // Conditional groups of the truth deck that the library lacks, for the caller to hold against its list
        for (const auto& timing : timing_groups(record.groups)) {
            if (timing.state < 0)
                continue;
            const ArcGroup& group = record.groups[timing.group];
            std::string when = when_text(group.side_states[static_cast<std::size_t>(timing.state)]);
            bool held = std::any_of(cell.arcs.begin(), cell.arcs.end(), [&](const liberty::LibraryArc& arc) {
                return !arc.when.empty() && arc.related_pin == group.related_pin &&
                       arc.timing_sense == sense_name(group.sense) &&
                       allowed_states(group, arc.when) == std::vector<std::size_t>{std::size_t(timing.state)};
            });
            if (!held)
                result.missing.push_back({cell.name, group.related_pin, sense_name(group.sense), when});
        }
    }

    // Direct runs with the table deck, slowest side state per point
    auto measured = run_points(settings, header, records, requests, runner, limits.chunk, "unseen");
    for (std::size_t r = 0; r < requests.size(); ++r) {
        const auto& cell = cells[planned[r].cell];
        const auto& arc = cell.arcs[planned[r].arc];
        const GroupPoints& values = measured[r][planned[r].group];

        // The default group of a conditional one, whose tables it shares where its state is the slowest
        const liberty::LibraryArc* fallback = nullptr;
        if (!arc.when.empty())
            for (const auto& other : cell.arcs)
                if (other.when.empty() && other.output == arc.output && other.related_pin == arc.related_pin &&
                    other.timing_sense == arc.timing_sense)
                    fallback = &other;
        std::vector<UnseenEntry> group_entries;
        for (std::size_t p = 0; p < requests[r].points.size(); ++p) {
            for (const auto& name : table_names()) {
                UnseenEntry entry;
                entry.cell = cell.name;
                entry.arc = result.groups[r].arc;
                entry.when = arc.when;
                entry.table = name;
                entry.point = requests[r].points[p];
                entry.table_ns = table_at(arc.tables.at(name), entry.point);
                entry.direct_ns = table_value(values.slowest[p], name);
                entry.ratio = error_over_bound(entry.table_ns, entry.direct_ns, limits);
                if (fallback) {
                    double shared = table_at(fallback->tables.at(name), entry.point);
                    entry.default_table = std::fabs(shared - entry.table_ns) <= 1e-9 * std::fabs(shared);
                }
                group_entries.push_back(entry);
            }
        }
        result.groups[r].worst = worst_entry(group_entries);
        result.entries.insert(result.entries.end(), group_entries.begin(), group_entries.end());
    }
    result.worst = worst_entry(result.entries);
    return result;
}

std::string unseen_section(const UnseenResult& result, const std::string& command) {
    std::ostringstream out;
    out << "## Unseen points\n\n"
        << "Written by `" << command << "`: the written tables against direct runs of the table deck at points "
        << "that neither the grid nor its refinement simulated, drawn in log transition and log load with one "
        << "point in the last interval of both axes. Error is |table - direct| over 5 % of direct or 2 ps, "
        << "whichever is larger; the specification holds it to at most 1. " << result.transients
        << " transients.\n\n"
        << "| Cell | Arc | Grid | Refinement rounds | Points | Worst error over bound | Table | Transition (ns) "
           "| Load (pF) | Table (ps) | Direct (ps) |\n"
        << "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
    for (const auto& group : result.groups) {
        const UnseenEntry& w = group.worst;
        out << "| " << group.cell << " | " << group.arc << " | " << group.slews << " x " << group.loads << " | "
            << (group.rounds > 0 ? std::to_string(group.rounds) : std::string("kit axes")) << " | "
            << group.points << " | " << formatted("%.3f", w.ratio) << " | " << w.table << " | "
            << formatted("%.4g", w.point.slew_ns) << " | " << formatted("%.4g", w.point.load_pf) << " | "
            << formatted("%.2f", w.table_ns * 1e3) << " | " << formatted("%.2f", w.direct_ns * 1e3) << " |\n";
    }
    return out.str();
}

std::string unseen_csv(const UnseenResult& result, const std::string& command) {
    std::ostringstream out;
    out << "# Generated by `" << command << "`; every comparison of the unseen-point check\n"
        << "cell,arc,table,transition_ns,load_pf,table_ns,direct_ns,error_over_bound\n";
    for (const auto& e : result.entries)
        out << e.cell << "," << e.arc << "," << e.table << "," << formatted("%.9g", e.point.slew_ns) << ","
            << formatted("%.9g", e.point.load_pf) << "," << formatted("%.9g", e.table_ns) << ","
            << formatted("%.9g", e.direct_ns) << "," << formatted("%.6g", e.ratio) << "\n";
    return out.str();
}

}  // namespace apex::cell
