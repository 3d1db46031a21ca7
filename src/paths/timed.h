// Timed paths: OpenSTA against ngspice runs of the whole mapped netlist
#pragma once

#include "cell/characterize.h"
#include "common/settings.h"
#include "liberty/header.h"
#include "paths/design.h"
#include "paths/sensitize.h"
#include "paths/sta_report.h"
#include "spice/runner.h"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace apex::paths {

// The design's timing constraints, which STA and the decks share
struct Constraints {
    std::string top;
    std::filesystem::path netlist;            // the mapped netlist
    double input_transition = 0;              // ns, 20 % to 80 %, every input
    double output_load = 0;                   // pF, every output not in port_loads
    std::size_t min_paths = 8;                // paths that STA must report
    std::map<std::string, double> port_loads{};  // pF, outputs with a load of their own
    std::string name{};                       // the design's name in folders and reports; the top when empty
};

// A missing or garbled file, or a value out of range, is an InputError naming the file. The name is the file's stem.
Constraints read_constraints(const std::filesystem::path& path);

// The load on one output (pF)
double load_of(const Constraints& constraints, const std::string& output);

// The design's name in folders and reports
std::string design_name(const Constraints& constraints);

// The designs whose timed paths the bench judges, as constraints files named from the repository root
inline const std::filesystem::path bench_designs = "tests/cases/paths/bench.toml";

// A missing or garbled file, an empty list, an entry that is no file name or names a design twice, or an unknown
// key is an InputError naming the file
std::vector<std::filesystem::path> read_bench(const std::filesystem::path& path);

// Run OpenSTA on script with the library, netlist and constraints, writing report. A tool that is missing,
// exits non-zero or prints a warning or error is a RunError naming log.
void run_sta(const std::filesystem::path& script, const std::filesystem::path& library, const Constraints& constraints,
             const std::filesystem::path& report, const std::filesystem::path& log);

// Path error in percent: |STA - ngspice| / ngspice
double path_error_pct(double sta_ns, double spice_ns);

// The specification's bound on a timed path
constexpr double path_error_limit_pct = 10.0;
bool within_path_bound(double error_pct);

// Cells of the path decks: each cell's extracted netlist and its file
struct CellView {
    cell::CellNetlist netlist;
    std::filesystem::path path;
};

// Deck of one path: every instance of the design at transistor level, the inputs held at vector's levels
// but the start, which ramps with the constraints' transition, and every output loaded
spice::Job path_job(const Settings& settings, const liberty::Thresholds& thresholds, const Design& design,
                    const std::map<std::string, CellView>& cells, const StaPath& path, unsigned vector,
                    const Constraints& constraints, const std::string& name);

// Delays from a path deck's result (ns): the whole path, each stage from the net before it, and the slew of each
// stage's output
struct PathDelays {
    double path = 0;
    std::vector<double> stages, slews;
};

// A path net that starts or ends away from its level by more than 2 % of the supply, or an endpoint that crosses
// before the start, is a RunError
PathDelays path_delays(const spice::Result& result, const StaPath& path, double vdd, const std::string& deck);

// The side state that each stage's table holds at the stage's point and output edge, from the table decks of
// characterization run at that point in every side state of the stage's arc group
std::vector<std::vector<cell::SideState>> table_side_states(const Settings& settings,
                                                            const liberty::KitHeader& header,
                                                            const std::vector<cell::CellRecord>& records,
                                                            const std::vector<StaPath>& paths,
                                                            spice::Runner& runner);

struct TimedPath {
    StaPath path;
    VectorChoice choice;
    std::vector<cell::SideState> table_states;
    bool timed = false;
    double sta = 0, spice = 0, error_pct = 0;  // ns, ns, %
    std::vector<double> spice_stages, spice_slews;
    std::string deck;
};

// The timed path with the largest error, the first of equals; no timed path is a RunError
const TimedPath& worst_path(const std::vector<TimedPath>& paths);

// Every step of the timed paths: STA into out/sta_paths.txt, the vector search and one deck a sensitized path
struct PathsRun {
    Design design;
    std::vector<TimedPath> paths;
    std::vector<StaPath> false_paths;  // longer than the timed path of their endpoint and edge
    std::size_t repeated = 0;          // reports of a path already seen, through another timing group
};
// Paths that OpenSTA reports to each output and edge at the most; reaching it is a RunError
constexpr std::size_t sta_path_count = 5000;

PathsRun time_paths(const Settings& settings, const liberty::KitHeader& header, const std::filesystem::path& library,
                    const Constraints& constraints, const std::filesystem::path& script,
                    const std::filesystem::path& out, spice::Runner& runner);

// Report section and per-path CSV
std::string paths_section(const PathsRun& run, const Constraints& constraints, const std::string& command,
                          const std::string& commit, const std::string& heading = "## Timed paths against ngspice");
std::string paths_csv(const std::vector<TimedPath>& paths, const Design& design, const std::string& command);

}  // namespace apex::paths
