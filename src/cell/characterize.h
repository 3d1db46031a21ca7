// Cell characterization
#pragma once

#include "cell/capacitance.h"
#include "cell/logic.h"
#include "cell/netlist.h"
#include "common/settings.h"
#include "liberty/header.h"
#include "liberty/writer.h"
#include "spice/runner.h"

#include <string>
#include <vector>

namespace apex::cell {

// Input transition (ns) and output load (pF) axes of one cell's tables
struct Grid {
    std::string template_name;
    std::vector<double> slews_ns;
    std::vector<double> loads_pf;
};

// One table point: input transition (ns) and output load (pF)
struct Point {
    double slew_ns = 0, load_pf = 0;
};

// The grid's points, row by row: point i * loads + j is slews[i] and loads[j]
std::vector<Point> grid_points(const Grid& grid);

struct CellRecord;

// The refined grid of FOLDER/CELL.toml, which must exist, or the kit's axes where folder is empty
Grid cell_grid(const liberty::KitHeader& header, const std::string& cell,
               const std::filesystem::path& folder = "tests/cases/grids");

// Template name of a refined grid's size, in the kit's style (del_1_7_7 to del_1_13_15)
std::string sized_template_name(const std::string& base, std::size_t rows, std::size_t columns);

// Add to the header a template for every refined grid size of the records, the kit's own with placeholder indexes
void add_sized_templates(liberty::KitHeader& header, const std::vector<CellRecord>& records);

// Table deck of one arc group in one side state at a list of points
spice::Job table_job(const Settings& settings, const liberty::KitHeader& header, const CellRecord& record,
                     const std::vector<Point>& points, const ArcGroup& group, const SideState& state,
                     const std::string& name);

// One output edge's delay and transition at one point (ns)
struct Edge {
    double delay = 0, transition = 0;
};

// The side state with the larger delay, with its own transition
Edge slowest(const std::vector<Edge>& states);

// The four tables of an arc group at one point (ns), each edge from its slowest side state
struct ArcValues {
    Edge rise, fall;
};

// Liberty's names of the four tables, and the value of each at a point
const std::vector<std::string>& table_names();
double table_value(const ArcValues& values, const std::string& table);

// What one side state's deck measured at one point, edges in the deck's order (SI units)
struct StateValues {
    double delay1 = 0, delay2 = 0, transition1 = 0, transition2 = 0, charge1 = 0, charge2 = 0;
    double window1 = 0, window2 = 0;  // charge from the ramp's start to the input's 50 % point
};

// Output edges of a side state's measurement: edge 1 follows the input's rise, so it is the output's rise
// for a positive-unate group and its fall for a negative-unate one
ArcValues output_edges(const StateValues& values, Sense sense);

// One arc group at a list of points; a side state that the request left out has no values
struct GroupPoints {
    std::vector<std::vector<StateValues>> states;  // [side state][point]
    std::vector<ArcValues> slowest;                 // [point], over the side states simulated
};

// Points at which to simulate every arc group and side state of one cell
struct PointRequest {
    std::size_t cell = 0;  // index into the records
    std::vector<Point> points;
    int group = -1;        // one arc group of the cell, or -1 for every one
    std::vector<std::size_t> states = {};  // side states of that one group, or every one where empty
};

// A timing group of an arc group: its default (state -1), which holds the slowest side state at every point, or
// the group of one side state under `when`, which an arc group that more than one side state sensitizes also gets
struct TimingGroup {
    std::size_t group = 0;
    int state = -1;
};

// Every timing group of a cell, each default followed by its side states' own groups
std::vector<TimingGroup> timing_groups(const std::vector<ArcGroup>& groups);

// "B1 negative_unate", or "B1 negative_unate when !A1&!A2"
std::string timing_group_name(const std::vector<ArcGroup>& groups, const TimingGroup& timing);

// A timing group's four tables at point p of its arc group's values
ArcValues timing_values(const GroupPoints& values, const ArcGroup& group, int state, std::size_t p);

// Refuse a cell whose default group has a cell_rise or cell_fall below one of its conditional groups' at any
// point, or a conditional group with no default group of the same related pin and sense
void check_default_groups(const liberty::CellModel& cell);

// Simulate each request's points, in decks of at most chunk points a side state (0: one deck a side state).
// Deck names start with the cell's name and carry tag. Result: [request][arc group]; a group
// that a request leaves out has no values.
std::vector<std::vector<GroupPoints>> run_points(const Settings& settings, const liberty::KitHeader& header,
                                                 const std::vector<CellRecord>& records,
                                                 const std::vector<PointRequest>& requests, spice::Runner& runner,
                                                 std::size_t chunk, const std::string& tag);

// Settling allowance of a table point: base + per_farad * load, from the larger output resistance of the
// side state's two vectors
struct Settle {
    double base = 0, per_farad = 0;
};
Settle settle_allowance(double output_resistance);

// Everything measured on one cell
struct CellRecord {
    CellNetlist netlist;
    std::filesystem::path netlist_path;
    TruthTable truth;
    std::vector<double> leakage_nw;
    std::vector<double> output_resistance;
    std::string function;
    std::vector<ArcGroup> groups;
    liberty::CellModel model;
    Grid grid;
    int decks = 0;
    std::vector<PinMethods> pins;   // input pins in netlist order
    std::vector<CheckRow> checks;
};

struct CharacterizeStats {
    int simulations = 0, cache_hits = 0, retries = 0;
};

// Read each cell's netlist and run its truth deck: function, arc groups, leakage and output resistance
std::vector<CellRecord> prepare_cells(const Settings& settings, const std::vector<std::string>& cells,
                                      spice::Runner& runner);

// Report section: every conditional group with its side state, and the spread between the states' delays at the
// kit's middle point (the middle index of each of the kit's axes), from the characterized tables
std::string conditional_section(const std::vector<CellRecord>& records, const liberty::KitHeader& header);

// Characterize cells at the settings' corner on their refined grids from grids, or on the kit's axes where grids
// is empty; netlists come from build/netlist/CORNER/
std::vector<CellRecord> characterize(const Settings& settings, const liberty::KitHeader& header,
                                     const std::vector<std::string>& cells, spice::Runner& runner,
                                     const std::filesystem::path& grids = "tests/cases/grids");

}  // namespace apex::cell
