// Cell characterization
#pragma once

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

struct CellRecord;

// The kit's axes, or the refined grid of FOLDER/CELL.toml where it exists
Grid cell_grid(const liberty::KitHeader& header, const std::string& cell,
               const std::filesystem::path& folder = "tests/cases/grids");

// Table deck of one arc group in one side state
spice::Job table_job(const Settings& settings, const liberty::KitHeader& header, const CellRecord& record,
                     const std::filesystem::path& netlist, const Grid& grid, const ArcGroup& group,
                     const SideState& state, const std::string& name);

// One output edge's delay and transition tables
struct EdgeTables {
    liberty::Table2 delay, transition;
};

// Per point, the side state with the larger delay, with its own transition
EdgeTables slowest(const std::vector<EdgeTables>& states);

// Pin capacitance in pF from the charge (C) of each side state over the rising and the falling swing
struct PinCapacitance {
    double rise = 0, fall = 0, mean = 0;
};
PinCapacitance pin_capacitance(const std::vector<std::pair<double, double>>& charges, double swing);

// Settling allowance of a table point: base + per_farad * load, from the larger output resistance of the
// side state's two vectors
struct Settle {
    double base = 0, per_farad = 0;
};
Settle settle_allowance(double output_resistance);

// Everything measured on one cell
struct CellRecord {
    CellNetlist netlist;
    TruthTable truth;
    std::vector<double> leakage_nw;
    std::vector<double> output_resistance;
    std::string function;
    std::vector<ArcGroup> groups;
    liberty::CellModel model;
    int decks = 0;
};

struct CharacterizeStats {
    int simulations = 0, cache_hits = 0, retries = 0;
};

// Characterize cells at the settings' corner; netlists come from build/netlist/CORNER/
std::vector<CellRecord> characterize(const Settings& settings, const liberty::KitHeader& header,
                                     const std::vector<std::string>& cells, spice::Runner& runner);

}  // namespace apex::cell
