// Timing tables of a written library, read back for checks
#pragma once

#include "liberty/table.h"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace apex::liberty {

// One timing group of an output pin: its four tables by Liberty name, each with its own index
struct LibraryArc {
    std::string output, related_pin, timing_sense;
    std::map<std::string, Table2> tables;
};

struct LibraryCell {
    std::string name;
    std::vector<LibraryArc> arcs;
};

// Every cell's timing groups. A missing file, a table that is missing, empty, misshapen or holds a value that is
// not a finite number is an InputError naming the file and line.
std::vector<LibraryCell> read_library_arcs(const std::filesystem::path& path);

}  // namespace apex::liberty
