// Written tables against the kit's, and which cells the library keeps
#pragma once

#include "cell/unseen.h"
#include "liberty/library.h"

#include <filesystem>
#include <string>
#include <vector>

namespace apex::cell {

// Median error of delays and slews against the kit's tables, for netlists with parasitics
constexpr double kit_median_bound_pct = 10.0;

struct KitEntry {
    std::string cell, arc, table;  // arc: related pin and sense, as "A positive_unate", and " when " its condition
    std::size_t row = 0, column = 0;
    double slew_ns = 0, load_pf = 0, own_ns = 0, kit_ns = 0, error_pct = 0;
};

// |own - kit| / |kit| at every point of the cell's own tables, the kit's table of the same related pin, sense, name
// and condition interpolated there, or of its default group where the kit has no such condition. An own arc that
// the kit lacks is an InputError.
std::vector<KitEntry> kit_entries(const liberty::LibraryCell& own, const liberty::LibraryCell& kit);

// Middle value, the mean of the two middle ones for an even count; no value is a RunError
double median(std::vector<double> values);

// A conditional timing group's worst unseen-point entry; one over the bound is left out of the library
struct GroupVerdict {
    std::string related_pin, sense, when;
    UnseenEntry worst;
    std::size_t unseen_points = 0;
    bool written = true;
};

struct CellVerdict {
    std::string cell;
    double kit_median_pct = 0, unseen_worst = 0;
    std::size_t kit_points = 0, unseen_points = 0;
    bool kit_judged = true;
    bool written = true;
    std::vector<GroupVerdict> conditional;
};

// Each own cell's kit median over every timing group, and the worst unseen-point ratio of its default tables (the
// default groups' entries, and a conditional group's where the default's table gives the same value). A
// cell over the unseen-point bound, or over the kit median bound where kit_bound is set, is not written; a corner
// unlike the kit (aged) reports its median unjudged. Each conditional group is judged at its own unseen points,
// and one over the bound is not written while its cell and default group are. A cell that the kit or the unseen
// check lacks is an InputError.
std::vector<CellVerdict> judge_cells(const std::vector<liberty::LibraryCell>& own,
                                     const std::vector<liberty::LibraryCell>& kit, const UnseenResult& unseen,
                                     bool kit_bound = true);

// The records of the cells written, in order, without the conditional groups left out; a verdict list that does
// not name the records in order is a RunError
std::vector<CellRecord> written_records(const std::vector<CellRecord>& records,
                                        const std::vector<CellVerdict>& verdicts);

// Pending rows of the cells left out, "apex-drift:liberty:CELL/CORNER/present" with the measured errors, and of the
// conditional groups left out of written cells, "arc:CELL/CORNER/PIN/SENSE/WHEN" with the worst unseen point
std::string left_out_rows(const std::vector<CellVerdict>& verdicts, const std::string& corner);

// Report section: every cell's figures and whether it is written
std::string verdict_section(const std::vector<CellVerdict>& verdicts);

// One entry of signoff's reference CSV (cell,arc,timing_type,table,index,own_ps,kit_ps), with the sense of its
// timing group and its point, found from the written library
struct ReferenceEntry {
    std::string cell, related_pin, output, timing_type, table, sense, when;
    std::size_t row = 0, column = 0;
    double own_ps = 0, kit_ps = 0, slew_ns = 0, load_pf = 0;

    double error_pct() const;         // |own - kit| / |kit|
    double signed_error_pct() const;  // (own - kit) / |kit|
};

// Read the CSV against the written library. The arc is RELATED-OUTPUT, with @WHEN after it for a conditional
// group. The n-th entry of a cell, arc, table and index is the n-th timing group of that pin pair and condition
// in the library, and its own value must be that table's value within 0.01 ps. A missing
// or garbled file, another header, or an entry that the library does not hold is an InputError naming the line.
std::vector<ReferenceEntry> read_reference_csv(const std::filesystem::path& csv,
                                               const std::vector<liberty::LibraryCell>& library);

struct ClassError {
    std::string cell, arc, table;  // arc: related pin and sense, and " when " its condition
    std::size_t count = 0;
    double median_pct = 0, signed_median_pct = 0;
    ReferenceEntry worst;           // largest |error|, the first of equals
    double quadrant_pct[2][2] = {}; // signed median by lower or upper half of the transition and load axes
};

struct CellError {
    std::string cell;
    std::size_t count = 0;
    double median_pct = 0;
    ReferenceEntry worst;
};

// Per arc class (cell, related pin, sense, table) and per cell, in the order met
std::vector<ClassError> class_errors(const std::vector<ReferenceEntry>& entries);
std::vector<CellError> cell_errors(const std::vector<ReferenceEntry>& entries);

// Cells whose median is over the kit bound, in order
std::vector<CellError> cells_over_bound(const std::vector<CellError>& cells);

// The kit-error report of a corner
std::string kit_error_report(const std::vector<ReferenceEntry>& entries, const std::string& csv,
                             const std::string& library, const std::string& command);

}  // namespace apex::cell
