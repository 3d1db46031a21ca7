// Truth tables, Liberty functions and arc groups
#pragma once

#include <map>
#include <string>
#include <vector>

namespace apex::cell {

// Output value for every input vector; bit k of a vector's index is inputs[k]
struct TruthTable {
    std::vector<std::string> inputs;
    std::string output;
    std::vector<int> values;

    int at(unsigned vector) const { return values.at(vector); }
};

enum class Sense { positive_unate, negative_unate };

const char* sense_name(Sense sense);

// Values of the inputs other than the related pin
using SideState = std::map<std::string, int>;

// A related pin with one timing sense, and the side states in which it switches the output
struct ArcGroup {
    std::string related_pin;
    Sense sense;
    std::vector<SideState> side_states;
};

// Minimal sum of products in Liberty syntax, "(A&!B) | (!A&B)"
std::string liberty_function(const TruthTable& table);

// Evaluate a Liberty function (! ' & * space | + ^ parentheses 0 1)
bool evaluate(const std::string& function, const std::map<std::string, int>& values);

// Arc groups in pin order, positive before negative
std::vector<ArcGroup> arc_groups(const TruthTable& table);

// Liberty `when` text of a side state, "!A1&B1"
std::string when_text(const SideState& state);

// SDF condition of a side state in the same pin order, "A1 == 1'b0 && B1 == 1'b1"
std::string sdf_cond_text(const SideState& state);

// Input vector of a side state with the related pin at level
unsigned vector_of(const TruthTable& table, const SideState& state, const std::string& pin, int level);

}  // namespace apex::cell
