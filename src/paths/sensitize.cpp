// Input vectors that sensitize a timed path
#include "paths/sensitize.h"

#include "common/error.h"

#include <algorithm>
#include <functional>

namespace apex::paths {

Logic logic_of(const std::vector<liberty::LibraryCell>& cells) {
    Logic logic;
    for (const auto& cell : cells) {
        if (cell.functions.size() != 1)
            throw InputError("cell " + cell.name + " has " + std::to_string(cell.functions.size()) +
                             " outputs with a function; path sensitization takes one");
        if (cell.inputs.empty() || cell.inputs.size() > 8)
            throw InputError("cell " + cell.name + " has " + std::to_string(cell.inputs.size()) +
                             " inputs; path sensitization takes 1 to 8");
        cell::TruthTable table;
        table.inputs = cell.inputs;
        table.output = cell.functions.begin()->first;
        const std::string& function = cell.functions.begin()->second;
        for (unsigned vector = 0; vector < (1u << table.inputs.size()); ++vector) {
            std::map<std::string, int> levels;
            for (std::size_t k = 0; k < table.inputs.size(); ++k)
                levels[table.inputs[k]] = (vector >> k) & 1u;
            try {
                table.values.push_back(cell::evaluate(function, levels) ? 1 : 0);
            } catch (const std::exception& error) {
                throw InputError("function '" + function + "' of " + cell.name + ": " + error.what());
            }
        }
        logic[cell.name] = table;
    }
    return logic;
}

Evaluator::Evaluator(const Design& design, const Logic& logic) {
    auto id = [&](const std::string& net) {
        auto found = ids_.find(net);
        if (found != ids_.end())
            return found->second;
        int next = static_cast<int>(names_.size());
        ids_[net] = next;
        names_.push_back(net);
        return next;
    };
    int low = id(constant_low), high = id(constant_high);

    // Drivers of every net
    std::vector<int> driver_of;
    auto drive = [&](int net, int gate, const std::string& by) {
        if (static_cast<int>(driver_of.size()) <= net)
            driver_of.resize(net + 1, -2);
        if (driver_of[net] != -2)
            throw InputError("net " + names_[net] + " has two drivers, the second " + by);
        driver_of[net] = gate;
    };
    drive(low, -1, "0");
    drive(high, -1, "1");
    for (const auto& input : design.inputs) {
        input_ids_.push_back(id(input));
        drive(input_ids_.back(), -1, "input " + input);
    }
    std::vector<Gate> placed;
    for (const auto& instance : design.instances) {
        auto found = logic.find(instance.cell);
        if (found == logic.end())
            throw InputError("instance " + instance.name + " is of cell " + instance.cell +
                             ", which the library lacks");
        const cell::TruthTable& table = found->second;
        for (const auto& [pin, net] : instance.pins)
            if (pin != table.output && std::find(table.inputs.begin(), table.inputs.end(), pin) == table.inputs.end())
                throw InputError("instance " + instance.name + " connects pin " + pin + ", which " + instance.cell +
                                 " lacks");
        Gate gate{&table, {}, -1};
        for (const auto& pin : table.inputs) {
            auto net = instance.pins.find(pin);
            if (net == instance.pins.end())
                throw InputError("input " + pin + " of instance " + instance.name + " is left open");
            gate.inputs.push_back(id(net->second));
        }
        auto output = instance.pins.find(table.output);
        if (output == instance.pins.end())
            throw InputError("output " + table.output + " of instance " + instance.name + " is left open");
        gate.output = id(output->second);
        drive(gate.output, static_cast<int>(placed.size()), "instance " + instance.name);
        placed.push_back(gate);
    }
    driver_of.resize(names_.size(), -2);
    for (std::size_t net = 0; net < names_.size(); ++net)
        if (driver_of[net] == -2)
            throw InputError("net " + names_[net] + " has no driver");

    // Place each gate after the gates that drive its inputs
    std::vector<int> state(placed.size(), 0);
    std::function<void(int)> visit = [&](int gate) {
        if (state[gate] == 2)
            return;
        if (state[gate] == 1)
            throw InputError("the netlist has a loop through the net " + names_[placed[gate].output]);
        state[gate] = 1;
        for (int net : placed[gate].inputs)
            if (driver_of[net] >= 0)
                visit(driver_of[net]);
        state[gate] = 2;
        gates_.push_back(placed[gate]);
    };
    for (std::size_t gate = 0; gate < placed.size(); ++gate)
        visit(static_cast<int>(gate));
}

std::map<std::string, int> Evaluator::values(unsigned vector) const {
    std::vector<int> level(names_.size(), 0);
    level[ids_.at(constant_high)] = 1;
    for (std::size_t k = 0; k < input_ids_.size(); ++k)
        level[input_ids_[k]] = (vector >> k) & 1u;
    for (const auto& gate : gates_) {
        unsigned row = 0;
        for (std::size_t k = 0; k < gate.inputs.size(); ++k)
            row |= static_cast<unsigned>(level[gate.inputs[k]]) << k;
        level[gate.output] = gate.table->at(row);
    }
    std::map<std::string, int> out;
    for (std::size_t net = 0; net < names_.size(); ++net)
        out[names_[net]] = level[net];
    return out;
}

std::vector<std::string> path_nets(const Design& design, const StaPath& path) {
    if (std::find(design.inputs.begin(), design.inputs.end(), path.startpoint) == design.inputs.end())
        throw InputError("path start " + path.startpoint + " is not an input of " + design.name);
    if (std::find(design.outputs.begin(), design.outputs.end(), path.endpoint) == design.outputs.end())
        throw InputError("path end " + path.endpoint + " is not an output of " + design.name);
    if (path.stages.empty())
        throw InputError("path from " + path.startpoint + " to " + path.endpoint + " passes no cell");
    std::vector<std::string> nets = {path.startpoint};
    for (const auto& stage : path.stages) {
        const Instance* instance = design.find(stage.instance);
        if (!instance)
            throw InputError("path from " + path.startpoint + " to " + path.endpoint + " passes " + stage.instance +
                             ", which " + design.name + " lacks");
        if (instance->cell != stage.cell)
            throw InputError("instance " + stage.instance + " is a " + instance->cell + " in the netlist and a " +
                             stage.cell + " in the STA report");
        auto in = instance->pins.find(stage.input_pin);
        auto out = instance->pins.find(stage.output_pin);
        if (in == instance->pins.end() || out == instance->pins.end())
            throw InputError("instance " + stage.instance + " has no pin " +
                             (in == instance->pins.end() ? stage.input_pin : stage.output_pin));
        if (in->second != nets.back())
            throw InputError("pin " + stage.instance + "/" + stage.input_pin + " is on net " + in->second +
                             ", not on " + nets.back() + " as the STA report has it");
        nets.push_back(out->second);
    }
    if (nets.back() != path.endpoint)
        throw InputError("the last cell of the path to " + path.endpoint + " drives " + nets.back());
    return nets;
}

std::vector<std::string> tied_pins(const Design& design, const StaStage& stage) {
    const Instance* instance = design.find(stage.instance);
    if (!instance)
        throw InputError("the netlist has no instance " + stage.instance);
    const std::string& net = instance->pins.at(stage.input_pin);
    std::vector<std::string> tied;
    for (const auto& [pin, other] : instance->pins)
        if (pin != stage.input_pin && pin != stage.output_pin && other == net)
            tied.push_back(pin);
    return tied;
}

std::map<std::string, int> constant_pins(const Design& design, const StaStage& stage) {
    const Instance* instance = design.find(stage.instance);
    if (!instance)
        throw InputError("the netlist has no instance " + stage.instance);
    std::map<std::string, int> constants;
    for (const auto& [pin, net] : instance->pins)
        if (net == constant_low || net == constant_high)
            constants[pin] = net == constant_high ? 1 : 0;
    return constants;
}

const char* rule_name(Rule rule) {
    switch (rule) {
    case Rule::every_stage:
        return "every stage in its table's side state";
    case Rule::most_stages:
        return "most stages in their table's side state";
    case Rule::false_path:
        return "false path";
    }
    return "";
}

VectorChoice choose_vector(const Design& design, const Logic& logic, const StaPath& path,
                           const std::vector<cell::SideState>& table_states) {
    auto nets = path_nets(design, path);
    if (table_states.size() != path.stages.size())
        throw InputError("path to " + path.endpoint + " has " + std::to_string(path.stages.size()) +
                         " stages and " + std::to_string(table_states.size()) + " table side states");
    if (design.inputs.size() > 16)
        throw InputError(design.name + " has " + std::to_string(design.inputs.size()) +
                         " inputs; the vector search takes at most 16");
    Evaluator evaluator(design, logic);
    std::size_t start = std::find(design.inputs.begin(), design.inputs.end(), path.startpoint) -
                        design.inputs.begin();
    unsigned start_bit = 1u << start;

    // Side inputs of each stage, and the table's level of each where the table names one
    struct Side {
        std::string net;
        int table_level;   // -1: the table's state leaves it free
    };
    std::vector<std::vector<Side>> sides(path.stages.size());
    for (std::size_t k = 0; k < path.stages.size(); ++k) {
        const StaStage& stage = path.stages[k];
        const Instance& instance = *design.find(stage.instance);
        auto tied = tied_pins(design, stage);
        for (const auto& [pin, level] : table_states[k])
            if (!instance.pins.count(pin))
                throw InputError("table side state of " + stage.instance + " names pin " + pin + ", which it lacks");
        for (const auto& [pin, net] : instance.pins) {
            if (pin == stage.input_pin || pin == stage.output_pin ||
                std::find(tied.begin(), tied.end(), pin) != tied.end())
                continue;
            auto level = table_states[k].find(pin);
            sides[k].push_back({net, level == table_states[k].end() ? -1 : level->second});
        }
    }

    VectorChoice choice;
    bool found = false;
    int initial = path.start_edge == Edge::rise ? 0 : 1;
    for (unsigned vector = 0; vector < (1u << design.inputs.size()); ++vector) {
        if (static_cast<int>((vector & start_bit) != 0) != initial)
            continue;
        auto before = evaluator.values(vector);
        auto after = evaluator.values(vector ^ start_bit);

        // every path net switches with its edge
        bool switches = true;
        for (std::size_t k = 0; k < path.stages.size() && switches; ++k) {
            int from = path.stages[k].output_edge == Edge::rise ? 0 : 1;
            switches = before.at(nets[k + 1]) == from && after.at(nets[k + 1]) == 1 - from;
        }
        if (!switches)
            continue;

        // side inputs hold, and match the table's state or not
        bool holds = true;
        std::size_t matching = 0;
        for (std::size_t k = 0; k < path.stages.size() && holds; ++k) {
            bool match = true;
            for (const auto& side : sides[k]) {
                holds &= before.at(side.net) == after.at(side.net);
                if (side.table_level >= 0 && before.at(side.net) != side.table_level)
                    match = false;
            }
            matching += match ? 1 : 0;
        }
        if (!holds)
            continue;
        ++choice.sensitizing;
        if (!found || matching > choice.matching) {
            found = true;
            choice.vector = vector;
            choice.matching = matching;
        }
    }
    if (!found)
        return choice;
    choice.rule = choice.matching == path.stages.size() ? Rule::every_stage : Rule::most_stages;
    return choice;
}

}  // namespace apex::paths
