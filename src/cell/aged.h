// Aged netlists: gate-series sources of each transistor's mean threshold shift
#pragma once

#include "cell/unseen.h"
#include "defect/fitted.h"
#include "defect/laws.h"
#include "device/idvg.h"

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace apex::cell {

// Law that a device type takes: its fitted shift law and count N0 at the nominal bias, and the fitted device's size
struct DeviceLaw {
    std::string device;
    defect::ShiftLaw shift;
    double n0 = 0;
    double width_um = 0, length_um = 0;
    bool pmos = false;
};

// The recovered law of each named device at the nominal bias; a device without one is an InputError naming source
std::map<std::string, DeviceLaw> device_laws(const std::vector<defect::FittedLaw>& laws,
                                             const std::set<std::string>& devices,
                                             const std::filesystem::path& source);

// One transistor of an aged netlist: its area over the fitted device's, and its mean and sigma of shift (V)
struct AgedTransistor {
    std::string name, model;
    double area_ratio = 1, mean_v = 0, sigma_v = 0;
};

struct AgedNetlist {
    std::string text;
    std::vector<AgedTransistor> transistors;
};

// Name of the parameter that holds a transistor's threshold shift in a parametric aged netlist
std::string shift_parameter(const std::string& transistor);

// The aged netlist of an extracted one. Each transistor's gate moves to an inner node behind a source of its mean
// shift, so that V(gate) = V(net) - m for an nfet and V(net) + m for a pfet. Comments, subcircuit lines and
// capacitors are kept. A transistor of a device without a law, or any line that cannot be placed, is an
// InputError naming where and the line number. A parametric netlist takes each source's shift from the parameter
// that shift_parameter names (positive lowers the drive for either type), which every deck that includes it sets.
AgedNetlist aged_netlist(const std::string& text, const std::string& where,
                         const std::map<std::string, DeviceLaw>& laws, const std::string& generator,
                         bool parametric = false);

// Shift that each transistor's gate-series source applies, read back from an aged netlist against the extracted
// netlist that it was written from (V, positive lowers the drive for either type). A transistor reads 0, with the
// reason, when the aged netlist lacks it or changes its drain, source, bulk, model or sizes, or when its gate is not
// on a node of its own that exactly one source drives from the extracted gate net. A transistor that only the aged
// netlist holds reads 0 too. A garbled line or a missing file is an InputError.
struct AppliedShift {
    std::string transistor, model;
    double shift_v = 0;
    std::string problem;
};
std::vector<AppliedShift> read_applied_shifts(const std::filesystem::path& aged, const std::filesystem::path& fresh);

// Note for an aged library's header naming the SHA-256 of each netlist that it was characterized from, and the
// check that a library's note matches the netlists of folder now. A library without the note, or a netlist that is
// missing or differs, is an InputError that names it.
std::string aged_sources_note(const std::vector<std::filesystem::path>& netlists);
void check_aged_sources(const std::filesystem::path& library, const std::filesystem::path& folder);

// The applied shift furthest from its expected value, by |ln(applied / expected)|, as a ratio; the first of equals.
// An expected value of 0 or less, or no entry, is a RunError. An applied shift of 0 or less gives a ratio of 0.
struct ShiftRatio {
    std::string what;
    double applied_v = 0, expected_v = 0;
    double ratio() const;
};
const ShiftRatio& furthest_ratio(const std::vector<ShiftRatio>& ratios);

}  // namespace apex::cell

namespace apex::liberty {
struct LibraryCell;
}

namespace apex::cell {

// Change from fresh to aged of one arc class (cell, related pin, timing sense, output edge) over every point of its
// tables. The median is in % of the fresh value over every point. The worst is the change of largest magnitude,
// signed: in ps over every point, and in % over the points whose fresh value is at least 40 ps, where 5 % of it
// reaches the 2 ps floor of the bound (NaN where no point is).
struct ArcChange {
    std::string cell, related_pin, sense, when, edge;
    double delay_median_pct = 0, delay_worst_pct = 0, delay_worst_ps = 0;
    double slew_median_pct = 0, slew_worst_pct = 0, slew_worst_ps = 0;
    std::size_t points = 0;
};

// Every arc class that both libraries hold, matched by output, related pin, timing sense, condition and order.
// Tables of one arc on other axes, a fresh value of 0 or a default group that the aged cell lacks are a RunError; a
// cell that the aged library lacks, or a conditional group that it lacks, is left out.
std::vector<ArcChange> arc_changes(const std::vector<liberty::LibraryCell>& fresh,
                                   const std::vector<liberty::LibraryCell>& aged);

// Conditional groups of the cells in both libraries that only one library holds, as "CELL PIN SENSE when WHEN
// (fresh only)" or "(aged only)"
std::vector<std::string> one_sided_groups(const std::vector<liberty::LibraryCell>& fresh,
                                          const std::vector<liberty::LibraryCell>& aged);

// Change of the aged tables against the change of the direct runs from fresh to aged, at the unseen points that both
// checks drew (same cell, arc, table and point), where the direct change is at least floor_ns: one list a table
// name. A check whose points the other lacks, or no point over the floor, is a RunError.
std::map<std::string, std::vector<double>> change_ratios(const UnseenResult& fresh, const UnseenResult& aged,
                                                        double floor_ns);

// The second document's gap at one sensing bias: the mean shift applied by a gate-series source, and the shift
// inferred from the current step as dId/gm at the sensing bias and at Vdd (each step and gm at its own bias)
struct GapRow {
    std::string device, bias;
    double vs = 0, applied_v = 0;
    double delta_id = 0, gm = 0;        // A, S at vs
    double inferred_vs = 0, inferred_vdd = 0;
};

// Rows of one device from its guard points with gm at every bias; the point at vdd gives the second inference. A
// device without a point at vdd, or a gm of zero or less, is a RunError.
std::vector<GapRow> gap_rows(const std::vector<device::GuardPoint>& points, double applied_v, double vdd);

// The signed value of largest magnitude, the first of equals; an empty list is a RunError
double largest_change(const std::vector<double>& changes);

}  // namespace apex::cell
