// Two-column CSV files of numbers
#include "common/csv.h"

#include "common/error.h"
#include "common/files.h"

#include <cmath>
#include <cstdlib>
#include <sstream>

namespace apex {

TwoColumns read_two_columns(const std::filesystem::path& path, const std::string& header) {
    if (!std::filesystem::exists(path))
        throw InputError(path.string() + " is missing");
    std::istringstream in(read_file(path));
    TwoColumns out;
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
        auto comma = line.find(',');
        if (comma == std::string::npos || line.find(',', comma + 1) != std::string::npos)
            throw InputError(where + ": expected two numbers separated by a comma");
        std::string fields[2] = {line.substr(0, comma), line.substr(comma + 1)};
        double values[2];
        for (int f = 0; f < 2; ++f) {
            char* end = nullptr;
            values[f] = std::strtod(fields[f].c_str(), &end);
            if (fields[f].empty() || end != fields[f].c_str() + fields[f].size() || !std::isfinite(values[f]))
                throw InputError(where + ": cannot read '" + fields[f] + "' as a number");
        }
        out.first.push_back(values[0]);
        out.second.push_back(values[1]);
        out.lines.push_back(number);
    }
    if (!seen_header)
        throw InputError(path.string() + ": no header " + header);
    if (out.first.empty())
        throw InputError(path.string() + ": no row under the header");
    return out;
}

}  // namespace apex
