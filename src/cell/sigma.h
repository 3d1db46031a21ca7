// Aged delay sigma
#pragma once

#include "cell/aged.h"
#include "cell/characterize.h"
#include "cell/grid.h"
#include "liberty/library.h"

#include <array>
#include <cstdint>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace apex::cell {

// Threshold step of a sensitivity run, and the fixed draws of the stage
struct SigmaLimits {
    double step_v = 0.005;
    std::size_t vectors = 200;
    std::uint64_t vector_seed = 20211;
    std::uint64_t point_seed = 2027;
    std::size_t population_vectors = 10000;  // the fresh draw that the written tables are held to
    std::uint64_t population_seed = 4127;
    double fraction = 0.05, floor_ns = 0.002;  // the aged table bound, max(5 % of direct, 2 ps)
    double ratio_bound = 0.1, ratio_floor_ns = 0.0002;
    double left_out_bound = 0.01;  // change of sigma when every group is stepped
};

// Transistors of a cell with one model, size, gate net and pair of channel nets
struct SymmetryGroup {
    std::string model, gate, channel_low, channel_high;  // channel nets in sorted order
    double width = 0, length = 0;
    bool pmos = false;
    std::vector<std::string> members;

    std::string name() const;  // members joined by '+'
};

// Symmetry groups of an extracted netlist, in the order of their first members
std::vector<SymmetryGroup> symmetry_groups(const CellNetlist& netlist);

// A group conducts in a side state unless its gate is a side input held at the level that turns it off
bool conducts(const SymmetryGroup& group, const SideState& state);

// Monte Carlo shift vectors of one cell: each transistor's threshold shift (V) in every sample
struct ShiftVectors {
    std::string cell;
    std::vector<std::string> transistors;
    std::vector<double> means;                  // the aged netlist's shift of each transistor
    std::vector<std::vector<double>> shifts;    // [sample][transistor]
    std::vector<double> sigmas;                 // the law's sigma of each transistor, sqrt(N0 E[dVth^2] / s)

    std::size_t index(const std::string& transistor) const;  // a name that it lacks is a RunError
};

// Draw count vectors: each transistor's shift is a Poisson count of mean N0 s of the law's shifts, each over s,
// from a stream of the seed, the cell, the transistor and the sample
ShiftVectors draw_vectors(const std::string& cell, const std::vector<AgedTransistor>& transistors,
                          const std::map<std::string, DeviceLaw>& laws, std::size_t count, std::uint64_t seed);

// Two draws of one cell must hold the same transistors with the same means and law sigmas, to 1e-9 relative, or it is
// an InputError naming where
void check_same_laws(const ShiftVectors& stored, const ShiftVectors& fresh, const std::string& where);

// The vectors' file and its reader. A missing file, a garbled line, a sigma below 0, or a cell whose samples or
// transistors are incomplete is an InputError naming the file and line.
std::string vectors_csv(const std::vector<ShiftVectors>& vectors, const std::string& generator);
std::vector<ShiftVectors> read_vectors_csv(const std::filesystem::path& path);
const ShiftVectors& cell_vectors(const std::vector<ShiftVectors>& vectors, const std::string& cell);

// One side state of an arc group at its cell's sigma grid points: its values with every shift at its mean, and the
// change of each value per volt of one member's shift for each stepped group. Points run row by row, i * loads + j.
struct StateSensitivity {
    std::string cell, related_pin, sense, when;
    std::vector<double> slews_ns, loads_pf;
    std::vector<SymmetryGroup> groups;
    std::vector<bool> in_tables;                                 // false: stepped only to show that it is small
    std::array<std::vector<double>, 4> base;                     // [table][point], ns
    std::array<std::vector<std::vector<double>>, 4> per_member;  // [table][point][group], ns per V

    std::size_t points() const { return slews_ns.size() * loads_pf.size(); }
};

// The sensitivities' file and its reader, with the same rules as the vectors'
std::string sensitivities_csv(const std::vector<StateSensitivity>& states, const std::string& generator);
std::vector<StateSensitivity> read_sensitivities_csv(const std::filesystem::path& path);

// Sample standard deviation (n - 1); fewer than two values is a RunError
double sample_sigma(const std::vector<double>& values);

// Sigma over the first samples vectors of one table at one point, from the groups counted in the tables, or from
// every stepped group. With law_samples it is the fitted law's sigma in closed form instead: the square root of the
// sum over groups of the squared sensitivity times each member's law variance.
constexpr std::size_t law_samples = 0;
double linear_sigma(const StateSensitivity& state, std::size_t table, std::size_t point, const ShiftVectors& vectors,
                    std::size_t samples, bool every_group = false);

// The four sigma tables (ns, in table_names() order) of a timing group on its states' grid. A conditional group takes
// its own state; the default group (state -1) takes at each point the state whose delay of that edge is largest
// at the means, for the edge's delay and transition alike, as its delay tables do.
std::array<liberty::Table2, 4> sigma_tables(const std::vector<const StateSensitivity*>& states, int state,
                                            const ShiftVectors& vectors, std::size_t samples);

// Largest relative change of sigma over every point and table when every stepped group counts, against the groups
// counted in the tables, over the points where the full sigma is at least floor_ns
double left_out_change(const StateSensitivity& state, const ShiftVectors& vectors, std::size_t samples,
                       double floor_ns);

// The sigma grid of a cell: FOLDER/CELL.toml where apex-drift sigma-grid wrote one, else the kit's axes
Grid sigma_grid(const liberty::KitHeader& header, const std::string& cell,
                const std::filesystem::path& folder = "tests/cases/grids/sigma");

// Run the sensitivity decks of every arc group and side state of the records at their cell's grid points, then at
// its extra points, one deck a cell and step, on each cell's parametric aged netlist folder/CELL.spice. A state's
// values run over the grid row by row and then over the extra points. The state with the most groups left out in
// each cell steps every group.
std::vector<StateSensitivity> run_sensitivities(const Settings& settings, const liberty::KitHeader& header,
                                                const std::vector<CellRecord>& records,
                                                const std::vector<ShiftVectors>& vectors,
                                                const std::filesystem::path& folder, spice::Runner& runner,
                                                const SigmaLimits& limits,
                                                const std::map<std::string, Grid>& grids,
                                                const std::map<std::string, std::vector<Point>>& extra = {});

// Sigma of a timing group at one point index of its states' values, by the rule of sigma_tables
double group_sigma(const std::vector<const StateSensitivity*>& states, int state, const ShiftVectors& vectors,
                   std::size_t samples, std::size_t table, std::size_t point);

// Add the sigma tables to every timing group of the records' models, on a template of the sigma grid's size, each
// value the fitted law's sigma in closed form through the sensitivities
void add_sigma_tables(std::vector<CellRecord>& records, liberty::KitHeader& header,
                      const std::vector<StateSensitivity>& states, const std::vector<ShiftVectors>& vectors);

// The grid rule on sigma, tighter than each row's bound as the table grids' 3 % or 1.5 ps is tighter than 5 % or
// 2 ps: delay sigma within 6 % or 0.15 ps, transition sigma within 3 % or 1.5 ps, of the sigma simulated at every
// interval midpoint and cell centre
struct SigmaRefineLimits {
    int rounds = 6;
    std::size_t points_per_axis = 16;
    double delay_fraction = 0.06, delay_floor_ns = 0.00015;
    double transition_fraction = 0.03, transition_floor_ns = 0.0015;
};

// Error of an interpolated sigma over the rule's bound for one table
double sigma_grid_error(double interpolated, double simulated, std::size_t table, const SigmaRefineLimits& refine);

struct SigmaGridResult {
    Grid grid;
    std::vector<RefineRound> rounds;
    std::vector<std::string> worst;  // the worst test point of each round, in words
    int transients = 0;
};

// Refine one prepared cell's sigma grid from grid by the rule, or with check_only compare grid alone. Refinement
// stops at the round count or where an axis would pass its point count, and its last round's misses then stand.
SigmaGridResult refine_sigma_grid(const Settings& settings, const liberty::KitHeader& header, const CellRecord& record,
                                  const std::vector<ShiftVectors>& vectors, const std::filesystem::path& folder,
                                  spice::Runner& runner, Grid grid, bool check_only,
                                  const SigmaRefineLimits& refine = {}, const SigmaLimits& limits = {});

// Sigma grid file text, its first lines naming the generator and command
std::string sigma_grid_text(const std::string& cell, const SigmaGridResult& result, const std::string& command,
                            const std::string& conditions);

// One validation run: a side state of an arc group at one of the group's points
struct SampleRun {
    std::size_t group = 0, state = 0, point = 0;
};

// Time steps of a run's span: the table decks take 500, which moves a 5 mV step of a transition by up to half of
// it; the sensitivities take 1000 and the direct Monte Carlo runs, which judge them, 2000
constexpr int sensitivity_steps_per_span = 1000;
constexpr int direct_steps_per_span = 2000;

// Deck of a cell's parametric aged netlist with the given threshold shift of each transistor, at every run, with
// points[group][point]. Each run ends once the output settles.
spice::Job shift_job(const Settings& settings, const liberty::KitHeader& header, const CellRecord& record,
                     const std::vector<SampleRun>& runs, const std::vector<std::vector<Point>>& points,
                     const std::vector<std::string>& transistors, const std::vector<double>& shifts_v,
                     const std::filesystem::path& netlist, const std::string& name, const std::string& title,
                     int steps_per_span);

// Deck of one sample of a cell, or of the means where sample is -1
spice::Job sample_job(const Settings& settings, const liberty::KitHeader& header, const CellRecord& record,
                      const std::vector<SampleRun>& runs, const std::vector<std::vector<Point>>& points,
                      const ShiftVectors& vectors, int sample, const std::filesystem::path& netlist);

// Output edges of one run of a sample deck's result (ns)
ArcValues sample_run_values(const spice::Result& result, std::size_t run, Sense sense);

// One figure of the validation: a timing group's table at one point
struct SigmaEntry {
    std::string cell, related_pin, sense, when, table;
    Point point;
    double table_ns = 0;          // read back from the library at the point, times sigma_S / sigma_law
                                  // (the fresh draw's sample sigma where one is given, else the closed form)
    double read_ns = 0, sigma_samples_ns = 0, sigma_law_ns = 0;
    double direct_ns = 0;         // over the S sampled runs
    double mean_ns = 0, aged_ns = 0;  // mean of the runs, and the aged table at the point
    double error_over_bound = 0;
    double ratio_error = 0;       // NaN where direct_ns is under the ratio floor
};

// |table - direct| / max(fraction of direct, floor), and |table / direct - 1|
double sigma_error_over_bound(double table_ns, double direct_ns, const SigmaLimits& limits = {});
double sigma_ratio_error(double table_ns, double direct_ns);

// One node of a written sigma table against the sigma of a fresh draw of the law through the same sensitivities
struct PopulationEntry {
    std::string cell, related_pin, sense, when, table;
    Point point;
    double written_ns = 0, drawn_ns = 0;
    double error_over_bound = 0;  // |written - drawn| over the aged table bound of drawn
};

// The entry of largest error, the first of equals; no entry is a RunError
const PopulationEntry& worst_population_entry(const std::vector<PopulationEntry>& entries);

struct SigmaResult {
    std::vector<SigmaEntry> entries;
    std::vector<PopulationEntry> population;  // empty when no fresh draw was given
    std::vector<std::string> loose_classes;  // cell, related pin and edge whose direct sigma stays under 2 ps
    std::vector<std::string> written_mismatches;  // written tables unlike the sigma of the stored files
    std::size_t samples = 0;
    int transients = 0;
};

// Validate the library's sigma tables: two points of every arc group (one in the last interval of both axes),
// one deck per sample and cell with that sample's shifts, and one at the means. Every written value is also
// compared with the sigma of the stored files, to 1e-6 relative, and, where a fresh draw of the law is given, every
// node of every written table with its sigma over the whole draw.
SigmaResult check_sigma(const Settings& settings, const liberty::KitHeader& header,
                        const std::filesystem::path& library, const std::vector<StateSensitivity>& states,
                        const std::vector<ShiftVectors>& vectors, const std::filesystem::path& folder,
                        std::size_t samples, spice::Runner& runner, const SigmaLimits& limits = {},
                        const std::vector<ShiftVectors>& drawn = {});

// Whether the ratio row judges an entry: a delay table whose direct sigma reaches the ratio floor
bool ratio_judged(const SigmaEntry& entry);

// The entries past either bound
std::vector<SigmaEntry> sigma_misses(const std::vector<SigmaEntry>& entries, const SigmaLimits& limits = {});

// The entry of largest error over the bound, and the judged entry of largest ratio error, the first of equals; none
// is a RunError
const SigmaEntry& worst_sigma_entry(const std::vector<SigmaEntry>& entries);
const SigmaEntry& worst_ratio_entry(const std::vector<SigmaEntry>& entries);

// Report of the validation, with no heading
std::string sigma_report(const SigmaResult& result, const std::string& command);

}  // namespace apex::cell
