// Two-column CSV files of numbers
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace apex {

// Comment lines (# ...) as written, then one header line, then two numbers a line
struct TwoColumns {
    std::vector<std::string> comments;
    std::vector<double> first, second;
    std::vector<int> lines;  // file line of each row
};

// A missing file, another header, a row that is not two finite numbers or a file with no row is an InputError
// naming the file and line
TwoColumns read_two_columns(const std::filesystem::path& path, const std::string& header);

}  // namespace apex
