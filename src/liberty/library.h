// Timing tables of a written library, read back for checks
#pragma once

#include "liberty/table.h"

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace apex::liberty {

// One timing group of an output pin: its four tables by Liberty name, each with its own index, and its LVF sigma
// tables, each of which must have sigma_type early_and_late. A conditional group carries its `when` and
// `sdf_cond`; a default group has neither.
struct LibraryArc {
    std::string output, related_pin, timing_sense;
    std::map<std::string, Table2> tables;
    std::string when, sdf_cond;
    int line = 0;
    std::map<std::string, Table2> sigma;  // ocv_sigma_cell_rise and so on, where the group holds them
};

// An input pin's capacitance (pF); an attribute that the pin lacks reads as 0
struct InputCapacitance {
    double capacitance = 0, rise = 0, fall = 0;
};

struct LibraryCell {
    std::string name;
    std::vector<LibraryArc> arcs;
    std::vector<std::string> inputs;                 // input pins in the library's order
    std::map<std::string, std::string> functions;   // output pin to its function
    std::map<std::string, InputCapacitance> capacitance;  // input pin to its capacitance
};

// Every cell's timing groups. A missing file, a table that is missing, empty, misshapen or holds a value that is
// not a finite number is an InputError naming the file and line. So is a `when` or `sdf_cond` that does not parse,
// names a pin that is not an input of the cell, depends on its own related pin or never holds, an `sdf_cond`
// without a `when` or unlike it, and two groups of one output and related pin whose conditions share a vector.
std::vector<LibraryCell> read_library_arcs(const std::filesystem::path& path);

// The named cells alone, in the library's order, as from a kit's library; a named cell that it lacks is an
// InputError
std::vector<LibraryCell> read_library_arcs(const std::filesystem::path& path, const std::set<std::string>& cells);

}  // namespace apex::liberty
