// Two-axis lookup table
#include "liberty/table.h"

#include "common/error.h"

#include <string>

namespace apex::liberty {

namespace {

// Find the interval that holds value, clamped to the first and last interval
size_t interval(const std::vector<double>& axis, double value) {
    size_t last = axis.size() - 1;
    if (last == 0 || value <= axis.front())
        return 0;
    if (value >= axis.back())
        return last - 1;
    size_t lower = 0;
    size_t upper = last;
    while (upper - lower > 1) {
        size_t middle = (lower + upper) / 2;
        if (value >= axis[middle])
            lower = middle;
        else
            upper = middle;
    }
    return lower;
}

double fraction(const std::vector<double>& axis, size_t lower, double value) {
    return (value - axis[lower]) / (axis[lower + 1] - axis[lower]);
}

}  // namespace

double Table2::lookup(double x1, double x2) const {
    if (index_1.empty() || index_2.empty())
        throw RunError("lookup in an empty table");

    // Skip interpolation along an axis of one point
    size_t i = interval(index_1, x1);
    size_t j = interval(index_2, x2);
    bool along_1 = index_1.size() > 1;
    bool along_2 = index_2.size() > 1;
    double d1 = along_1 ? fraction(index_1, i, x1) : 0.0;
    double d2 = along_2 ? fraction(index_2, j, x2) : 0.0;

    double y00 = values[i][j];
    double y10 = along_1 ? values[i + 1][j] : 0.0;
    double y01 = along_2 ? values[i][j + 1] : 0.0;
    double y11 = along_1 && along_2 ? values[i + 1][j + 1] : 0.0;
    return (1 - d1) * (1 - d2) * y00 + d1 * (1 - d2) * y10 + d1 * d2 * y11 + (1 - d1) * d2 * y01;
}

std::string Table2::problem() const {
    if (index_1.empty() || index_2.empty())
        return "table has an empty index";
    if (values.size() != index_1.size())
        return "table has " + std::to_string(values.size()) + " rows for " + std::to_string(index_1.size()) +
               " index_1 points";
    for (const auto& row : values)
        if (row.size() != index_2.size())
            return "table row has " + std::to_string(row.size()) + " values for " + std::to_string(index_2.size()) +
                   " index_2 points";
    for (size_t k = 1; k < index_1.size(); ++k)
        if (!(index_1[k] > index_1[k - 1]))
            return "index_1 is not increasing";
    for (size_t k = 1; k < index_2.size(); ++k)
        if (!(index_2[k] > index_2[k - 1]))
            return "index_2 is not increasing";
    return "";
}

}  // namespace apex::liberty
