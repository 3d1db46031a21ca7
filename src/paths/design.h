// Mapped gate-level netlists
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace apex::paths {

// Nets that a constant connection takes
inline const std::string constant_low = "1'b0";
inline const std::string constant_high = "1'b1";

struct Instance {
    std::string name, cell;
    std::map<std::string, std::string> pins;  // pin to net, nets named after assign aliases are resolved
    int line = 0;
};

// One module as Yosys's write_verilog prints it: bit-level port names (a[0]), cell instances with named pins
// and assign statements that alias one net to another
struct Design {
    std::string name;
    std::vector<std::string> inputs, outputs;   // bits in declaration order, low index first
    std::vector<Instance> instances;

    const Instance* find(const std::string& instance) const;
};

// Read the module top of a structural Verilog file. Any statement other than port, wire and assign
// declarations and named-pin instances is an InputError naming the file and line.
Design parse_design(const std::string& text, const std::string& top, const std::string& file);
Design read_design(const std::filesystem::path& path, const std::string& top);

}  // namespace apex::paths
