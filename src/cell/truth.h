// Truth table and leakage from one DC deck
#pragma once

#include "cell/logic.h"
#include "cell/netlist.h"
#include "common/settings.h"
#include "spice/runner.h"

namespace apex::cell {

struct TruthResult {
    TruthTable table;
    std::vector<double> leakage_nw;          // supply power per input vector
    std::vector<double> output_resistance;   // small-signal, ohm, per input vector
};

// Test current for the output resistance, A
constexpr double test_current = 1e-6;

spice::Job truth_job(const Settings& settings, const CellNetlist& netlist, const std::filesystem::path& path);

// Levels within 10 % of a rail give 0 or 1; anything between, or a resistance that is not positive, is an
// error naming the vector
TruthResult read_truth(const CellNetlist& netlist, const spice::Result& result, double vdd);

}  // namespace apex::cell
