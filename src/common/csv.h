// CSV files of numbers
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace apex {

// Comment lines (# ...) as written, then one header line, then a fixed count of numbers a line
struct NumberRows {
    std::vector<std::string> comments;
    std::vector<std::vector<double>> rows;
    std::vector<int> lines;  // file line of each row

    std::vector<double> column(std::size_t index) const;
};

// A missing file, another header, a row that is not the header's count of finite numbers, or a file with no row
// is an InputError naming the file and line
NumberRows read_number_rows(const std::filesystem::path& path, const std::string& header);

}  // namespace apex
