// Extracted cell netlists
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace apex::cell {

struct Transistor {
    std::string name, drain, gate, source, bulk, model;
    double width = 0, length = 0;   // um
};

struct CellNetlist {
    std::string name;
    std::vector<std::string> ports;     // subcircuit order
    std::vector<std::string> inputs;    // ports that reach only gates, in port order
    std::vector<std::string> outputs;   // ports that reach a drain or source
    std::vector<Transistor> transistors;

    bool is_supply(const std::string& port) const;
};

// Read the flat subcircuit that signoff extract writes
CellNetlist read_netlist(const std::filesystem::path& path, const std::string& cell);

// A size parameter (key=value) of a transistor line in um: a bare number is in um at the kit's scale, a suffixed
// one in metres. A line without the key gives 0; a value that cannot be read is an InputError naming it.
double size_um(const std::vector<std::string>& words, const std::string& key);

// Node that a testbench ties to a port
std::string node_of(const std::string& port);

}  // namespace apex::cell
