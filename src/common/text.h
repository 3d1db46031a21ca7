// Small text helpers
#pragma once

#include <string>
#include <vector>

namespace apex {

// One number through a printf pattern such as "%.3g"
std::string formatted(const char* pattern, double value);

// Fields of a line between separators, empty ones kept
std::vector<std::string> split_fields(const std::string& line, char separator = ',');

}  // namespace apex
