// Small text helpers
#pragma once

#include <string>
#include <vector>

namespace apex {

// One number through a printf pattern such as "%.3g"
std::string formatted(const char* pattern, double value);

// Fields of a line between separators, empty ones kept
std::vector<std::string> split_fields(const std::string& line, char separator = ',');

// Words of a line between runs of white space
std::vector<std::string> words_of(const std::string& line);

// The text in lower case
std::string lowercase(std::string text);

}  // namespace apex
