// Liberty functions and SDF conditions
#pragma once

#include <map>
#include <string>
#include <vector>

namespace apex::liberty {

// Evaluate a Liberty function or `when` (! ' & * space | + ^ parentheses 0 1); an unknown pin or bad syntax is
// an InputError
bool evaluate_function(const std::string& function, const std::map<std::string, int>& values);

// Evaluate an SDF condition as sdf_cond writes it (== != ! ~ && || & | ^ parentheses, 1'b0 1'b1 0 1)
bool evaluate_sdf_condition(const std::string& condition, const std::map<std::string, int>& values);

// The input vectors over pins (bit k is pins[k]) for which a condition holds
std::vector<bool> function_vectors(const std::string& function, const std::vector<std::string>& pins);
std::vector<bool> sdf_condition_vectors(const std::string& condition, const std::vector<std::string>& pins);

}  // namespace apex::liberty
