// Two-axis lookup table
#pragma once

#include <string>
#include <vector>

namespace apex::liberty {

struct Table2 {
    std::vector<double> index_1, index_2;
    std::vector<std::vector<double>> values;  // values[i][j] at index_1[i], index_2[j]

    // Interpolate bilinearly, extending the end interval beyond the grid
    double lookup(double x1, double x2) const;

    // Describe what is wrong with the shape or the axes, or return empty
    std::string problem() const;
};

}  // namespace apex::liberty
