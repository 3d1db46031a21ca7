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

// The kit's axes, or the refined grid of tests/cases/grids/CELL.toml where it exists
Grid cell_grid(const liberty::KitHeader& header, const std::string& cell);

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

// Everything measured on one cell
struct CellRecord {
    CellNetlist netlist;
    TruthTable truth;
    std::vector<double> leakage_nw;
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
