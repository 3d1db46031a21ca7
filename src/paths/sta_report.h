// OpenSTA path reports
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace apex::paths {

enum class Edge { rise, fall };

const char* edge_name(Edge edge);

// One cell on a path: the pin it enters by and the pin it leaves by (times in ns, load in pF)
struct StaStage {
    std::string instance, cell, input_pin, output_pin;
    Edge input_edge = Edge::rise, output_edge = Edge::rise;
    double input_slew = 0, output_slew = 0, load = 0, delay = 0, arrival = 0;
    int fanout = 0;
    int line = 0;
};

struct StaPath {
    std::string startpoint, endpoint;
    Edge start_edge = Edge::rise, end_edge = Edge::rise;
    double input_slew = 0, start_load = 0, arrival = 0;
    std::vector<StaStage> stages;
    int line = 0;
};

// Paths of `report_checks -fields {slew cap input_pins fanout}` from input ports to output ports. A line of
// any other form, a path cut short, or times that do not add up is an InputError naming the file and line.
// "No paths found." is read as a query with no path.
std::vector<StaPath> parse_sta_report(const std::string& text, const std::string& file);
std::vector<StaPath> read_sta_report(const std::filesystem::path& path);

// The paths in order without a repeat of an earlier path's start, pins and edges. OpenSTA reports a path once for
// each timing group of a stage that it may take, so a cell with conditional groups repeats its paths, the first
// and longest through the default group.
std::vector<StaPath> distinct_paths(const std::vector<StaPath>& paths);

// The first endpoint and edge, as "y rise", to which count paths or more are reported, or empty
std::string capped_end(const std::vector<StaPath>& paths, std::size_t count);

}  // namespace apex::paths
