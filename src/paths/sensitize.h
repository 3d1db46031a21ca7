// Input vectors that sensitize a timed path
#pragma once

#include "cell/logic.h"
#include "liberty/library.h"
#include "paths/design.h"
#include "paths/sta_report.h"

#include <map>
#include <string>
#include <vector>

namespace apex::paths {

// A cell's one output as a truth table of its inputs, from its Liberty function
using Logic = std::map<std::string, cell::TruthTable>;

Logic logic_of(const std::vector<liberty::LibraryCell>& cells);

// Levelized evaluation of a design over its input vectors (bit k of a vector is design.inputs[k])
class Evaluator {
public:
    // An instance of a cell that logic lacks, a pin the cell lacks, an input pin left open, a net with two
    // drivers or a loop is an InputError
    Evaluator(const Design& design, const Logic& logic);

    // Value of every net under vector
    std::map<std::string, int> values(unsigned vector) const;

private:
    struct Gate {
        const cell::TruthTable* table;
        std::vector<int> inputs;  // net ids in the table's input order
        int output;
    };
    std::map<std::string, int> ids_;
    std::vector<std::string> names_;
    std::vector<int> input_ids_;
    std::vector<Gate> gates_;      // in evaluation order
};

// The nets of a path, start port first, checked against the design: every stage's instance, cell and pins must
// be there and each stage must be entered from the net the previous one drives
std::vector<std::string> path_nets(const Design& design, const StaPath& path);

// Inputs of a stage's cell that share the net of the pin the path enters by
std::vector<std::string> tied_pins(const Design& design, const StaStage& stage);

// Inputs of a stage's cell tied to a constant, with the level of each
std::map<std::string, int> constant_pins(const Design& design, const StaStage& stage);

enum class Rule { every_stage, most_stages, false_path };

const char* rule_name(Rule rule);

struct VectorChoice {
    Rule rule = Rule::false_path;
    unsigned vector = 0;          // the inputs before the start input switches
    std::size_t sensitizing = 0;  // vectors that sensitize the path
    std::size_t matching = 0;     // stages of the chosen vector in their table's side state
};

// Search every vector. A vector sensitizes the path when the start input switches with the path's start edge,
// every net of the path switches with its stage's edge, and every other input of a path cell holds, tied pins
// apart. The vector with every stage in its table's side state is preferred, then the one with the most; ties
// go to the lowest vector. table_states[k] is the side state that stage k's table holds.
VectorChoice choose_vector(const Design& design, const Logic& logic, const StaPath& path,
                           const std::vector<cell::SideState>& table_states);

}  // namespace apex::paths
