// CMAXC, CMINC and MCF of a sampled current trace
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace apex::defect {

struct Extremes {
    double cmaxc = 0, cminc = 0, mcf = 0;
};

// Cumulative maximum and minimum over samples 0 to each end (inclusive, rising) and their difference, as
// equations 1 to 3 of the first document define them; an empty trace or an end past it is a RunError
std::vector<Extremes> mcf_at(const std::vector<double>& trace, const std::vector<std::size_t>& ends);

// A hand trace file: comment lines, a header t_s,i_na, then one sample a line at rising times
struct HandTrace {
    std::vector<double> t_s, i_na;
};
HandTrace read_hand_trace(const std::filesystem::path& path);

}  // namespace apex::defect
