// Unseen-point check: the written tables against direct runs at points that no step of the build simulated
#pragma once

#include "cell/characterize.h"
#include "liberty/table.h"

#include <cstdint>
#include <filesystem>
#include <string>
#include <vector>

namespace apex::cell {

// The specification's bound, 5 % or 2 ps whichever is larger, and the fixed draw
struct UnseenLimits {
    std::size_t count = 48;        // drawn points an arc group, besides the one in the last interval
    std::uint64_t seed = 2026;     // base of every arc group's stream
    double fraction = 0.05;
    double floor_ns = 0.002;
    std::size_t chunk = 16;        // points in one deck
};

// |table - direct| / max(5 % of |direct|, 2 ps), both in ns
double error_over_bound(double table_ns, double direct_ns, const UnseenLimits& limits = {});

// The value that a table gives at a point: bilinear inside, the end interval carried on outside
double table_at(const liberty::Table2& table, const Point& point);

// arc: related pin and sense, with " when CONDITION" for a conditional group
struct UnseenEntry {
    std::string cell, arc, table, when;
    Point point;
    double table_ns = 0, direct_ns = 0, ratio = 0;
    bool default_table = false;  // a conditional group's entry where the default group's table gives the same value
};

// The entry with the largest ratio, the first of equals; no entry is a RunError
const UnseenEntry& worst_entry(const std::vector<UnseenEntry>& entries);

// count points over the whole axes as a Latin hypercube in log transition and log load, then one in the last
// interval of both. None lies on an axis value of either axis (within 1e-9 relative) or on an avoided point.
std::vector<Point> unseen_points(const std::vector<double>& slews_ns, const std::vector<double>& loads_pf,
                                 std::size_t count, std::uint64_t seed, const std::vector<Point>& avoid);

// Stream seed of one arc group from the base seed and its cell, related pin and sense
std::uint64_t arc_seed(std::uint64_t base, const std::string& cell, const std::string& pin,
                       const std::string& sense);

// The side states of an arc group that a `when` allows; a `when` that allows none is a RunError
std::vector<std::size_t> allowed_states(const ArcGroup& group, const std::string& when);

// Fixed extra points of a cell from FOLDER/CELL.toml (points = [[transition_ns, load_pf], ...]), if it exists
std::vector<Point> probe_points(const std::string& cell, const std::filesystem::path& folder = "tests/cases/unseen");

// Per arc group: its grid, refinement rounds, point count and worst entry
struct UnseenGroup {
    std::string cell, arc, when;
    std::size_t slews = 0, loads = 0, points = 0;
    int rounds = 0;  // 0: the kit's axes, not refined
    UnseenEntry worst;
};

// A conditional group that the truth deck finds and the library lacks
struct MissingGroup {
    std::string cell, related_pin, sense, when;
};

// Pending key of a conditional group left out of a library, "arc:CELL/CORNER/PIN/SENSE/WHEN"
std::string conditional_key(const std::string& cell, const std::string& corner, const std::string& pin,
                            const std::string& sense, const std::string& when);

// The missing groups whose key starts no row of a library's list of groups left out
std::vector<MissingGroup> unlisted_groups(const std::vector<MissingGroup>& missing, const std::string& rows,
                                          const std::string& corner);

struct UnseenResult {
    std::vector<UnseenEntry> entries;
    std::vector<UnseenGroup> groups;
    std::vector<MissingGroup> missing;
    UnseenEntry worst;
    int transients = 0;
};

// Check every cell and timing group of the library at the settings' corner. A default group is judged against the
// slowest side state, a conditional group against the slowest of the side states that its `when` allows, each
// with its own draw. A default group of the library that the truth deck does not find, one that it finds and the
// library lacks, and a `when` that allows none of its arc group's side states are RunErrors.
// Refinement records come from grids, fixed extra points from probes.
UnseenResult check_unseen(const Settings& settings, const liberty::KitHeader& header,
                          const std::filesystem::path& library, spice::Runner& runner,
                          const UnseenLimits& limits = {},
                          const std::filesystem::path& grids = "tests/cases/grids",
                          const std::filesystem::path& probes = "tests/cases/unseen");

// The report section and the per-entry CSV
std::string unseen_section(const UnseenResult& result, const std::string& command);
std::string unseen_csv(const UnseenResult& result, const std::string& command);

}  // namespace apex::cell
