// TOML input files
#pragma once

#include <toml++/toml.h>

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace apex {

// Parse a TOML file; a file that can't be read or parsed is an InputError naming the file and line
toml::table parse_toml_file(const std::filesystem::path& path);

// A list of at least two strictly rising numbers under key
std::vector<double> read_rising_list(const toml::table& table, const char* key, const std::string& file);

// A list of [a, b] pairs of positive numbers under key, each described as what (for messages); a missing key
// gives no pair
std::vector<std::pair<double, double>> read_positive_pairs(const toml::table& table, const char* key,
                                                           const std::string& file, const std::string& what);

}  // namespace apex
