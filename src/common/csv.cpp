// CSV files of numbers
#include "common/csv.h"

#include "common/error.h"
#include "common/files.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <sstream>

namespace apex {

std::vector<double> NumberRows::column(std::size_t index) const {
    std::vector<double> out;
    for (const auto& row : rows)
        out.push_back(row.at(index));
    return out;
}

NumberRows read_number_rows(const std::filesystem::path& path, const std::string& header) {
    if (!std::filesystem::exists(path))
        throw InputError(path.string() + " is missing");
    std::size_t count = static_cast<std::size_t>(std::count(header.begin(), header.end(), ',')) + 1;
    std::istringstream in(read_file(path));
    NumberRows out;
    std::string line;
    int number = 0;
    bool seen_header = false;
    while (std::getline(in, line)) {
        ++number;
        std::string where = path.string() + ":" + std::to_string(number);
        if (!line.empty() && line[0] == '#') {
            out.comments.push_back(line);
            continue;
        }
        if (line.empty())
            continue;
        if (!seen_header) {
            if (line != header)
                throw InputError(where + ": expected the header " + header);
            seen_header = true;
            continue;
        }

        // Every field a finite number, and as many as the header names
        std::vector<double> row;
        std::istringstream fields(line);
        for (std::string field; std::getline(fields, field, ',');) {
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (field.empty() || end != field.c_str() + field.size() || !std::isfinite(value))
                throw InputError(where + ": cannot read '" + field + "' as a number");
            row.push_back(value);
        }
        if (row.size() != count || line.back() == ',')
            throw InputError(where + ": expected " + std::to_string(count) + " numbers separated by commas");
        out.rows.push_back(std::move(row));
        out.lines.push_back(number);
    }
    if (!seen_header)
        throw InputError(path.string() + ": no header " + header);
    if (out.rows.empty())
        throw InputError(path.string() + ": no row under the header");
    return out;
}

}  // namespace apex
