// Run results and log parsing
#pragma once

#include <map>
#include <string>
#include <vector>

namespace apex::spice {

// Columns that wrdata wrote, with the names of its header line
struct Sweep {
    std::vector<std::string> names;
    std::vector<std::vector<double>> rows;

    std::vector<double> column(const std::string& name) const;
};

struct Result {
    std::map<std::string, double> measures;
    std::map<std::string, Sweep> sweeps;
    bool from_cache = false;
    int retries = 0;

    double at(const std::string& measure) const;
};

// What a log says about the run
struct LogReport {
    std::map<std::string, double> measures;
    std::vector<std::string> errors;         // ngspice error lines other than a missed crossing
    std::vector<std::string> no_crossing;    // measures that found no crossing
    std::vector<std::string> empty;          // names printed with no value
    std::map<std::string, std::string> unparsed;  // names printed with a value that is not a number, and the line
};

// Read the "name = value" lines that .measure and echo print, and the error lines
LogReport parse_log(const std::string& log);

// Read a wrdata file written with wr_vecnames and wr_singlescale
Sweep parse_wrdata(const std::string& text, const std::string& source);

}  // namespace apex::spice
