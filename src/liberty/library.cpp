// Timing tables of a written library, read back for checks
#include "liberty/library.h"

#include "common/error.h"
#include "liberty/condition.h"
#include "liberty/parser.h"

#include <algorithm>
#include <cmath>

namespace apex::liberty {

namespace {

const char* table_kinds[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
const char* sigma_kinds[] = {"ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "ocv_sigma_rise_transition",
                             "ocv_sigma_fall_transition"};

std::vector<double> numbers_of(const Attribute& attribute, const std::string& file) {
    std::vector<double> numbers;
    for (const auto& value : attribute.values)
        for (double number : parse_number_list(value.text, file + ":" + std::to_string(value.line)))
            numbers.push_back(number);
    return numbers;
}

Table2 read_table(const Group& group, const std::string& file) {
    std::string where = file + ":" + std::to_string(group.line);
    const Attribute* index_1 = group.attribute("index_1");
    const Attribute* index_2 = group.attribute("index_2");
    const Attribute* values = group.attribute("values");
    if (!index_1 || !index_2 || !values)
        throw InputError(where + ": " + group.name + " needs its own index_1, index_2 and values");

    Table2 table;
    table.index_1 = numbers_of(*index_1, file);
    table.index_2 = numbers_of(*index_2, file);
    for (const auto& row : values->values)
        table.values.push_back(parse_number_list(row.text, file + ":" + std::to_string(row.line)));
    std::string problem = table.problem();
    if (!problem.empty())
        throw InputError(where + ": " + group.name + ": " + problem);
    for (const auto& row : table.values)
        for (double value : row)
            if (!std::isfinite(value))
                throw InputError(where + ": " + group.name + " holds a value that is not a finite number");
    return table;
}

// Conditions met so far in a cell, by output and related pin
using Conditions = std::map<std::string, std::vector<std::pair<std::vector<bool>, int>>>;

// Check a timing group's conditions against the cell's inputs, and refuse one that shares a vector with a condition
// already met for the same output and related pin, because OpenSTA would then take the larger of the two groups
void check_conditions(const LibraryArc& arc, const std::vector<std::string>& inputs, const std::string& where,
                      Conditions& seen) {
    if (arc.when.empty()) {
        if (!arc.sdf_cond.empty())
            throw InputError(where + ": sdf_cond \"" + arc.sdf_cond + "\" without a when");
        return;
    }

    std::vector<bool> holds;
    try {
        holds = function_vectors(arc.when, inputs);
    } catch (const InputError& error) {
        throw InputError(where + ": when: " + error.what());
    }
    if (std::find(holds.begin(), holds.end(), true) == holds.end())
        throw InputError(where + ": when \"" + arc.when + "\" holds for no input vector");
    auto related = std::find(inputs.begin(), inputs.end(), arc.related_pin);
    if (related == inputs.end())
        throw InputError(where + ": related_pin " + arc.related_pin + " is not an input of the cell");
    std::size_t bit = std::size_t{1} << (related - inputs.begin());
    for (std::size_t vector = 0; vector < holds.size(); ++vector)
        if (holds[vector] != holds[vector ^ bit])
            throw InputError(where + ": when \"" + arc.when + "\" depends on its related pin " + arc.related_pin);

    if (!arc.sdf_cond.empty()) {
        std::vector<bool> sdf;
        try {
            sdf = sdf_condition_vectors(arc.sdf_cond, inputs);
        } catch (const InputError& error) {
            throw InputError(where + ": " + error.what());
        }
        if (sdf != holds)
            throw InputError(where + ": sdf_cond \"" + arc.sdf_cond + "\" is not the condition of when \"" +
                             arc.when + "\"");
    }

    // Refuse the same condition however it is spelt, and any overlap
    auto& met = seen[arc.output + "|" + arc.related_pin];
    for (const auto& [other, line] : met) {
        bool same = other == holds;
        for (std::size_t vector = 0; vector < holds.size(); ++vector)
            if (holds[vector] && other[vector])
                throw InputError(where + ": when \"" + arc.when + "\" of " + arc.related_pin + " to " + arc.output +
                                 (same ? " is the condition" : " overlaps the condition") +
                                 " of the timing group on line " + std::to_string(line));
    }
    met.emplace_back(holds, arc.line);
}

std::vector<LibraryCell> read_arcs(const std::filesystem::path& path, const std::set<std::string>* wanted) {
    if (!std::filesystem::exists(path))
        throw InputError("library " + path.string() + " does not exist");
    ParseOptions options;
    options.skip_arguments.clear();
    if (wanted)
        options.keep_group = [wanted](const Group& parent, const Group& header) {
            return !(parent.name == "library" && header.name == "cell" && !wanted->count(header.argument()));
        };
    Group library = parse_liberty_file(path, options);
    std::string file = path.string();

    std::vector<LibraryCell> cells;
    for (const Group* cell : library.groups_named("cell")) {
        LibraryCell read;
        read.name = cell->argument();
        for (const Group* pin : cell->groups_named("pin")) {
            const Attribute* direction = pin->attribute("direction");
            if (direction && direction->text() == "input")
                read.inputs.push_back(pin->argument());
        }
        Conditions conditions;
        for (const Group* pin : cell->groups_named("pin")) {
            const Attribute* direction = pin->attribute("direction");
            const Attribute* function = pin->attribute("function");
            if (direction && direction->text() == "input") {
                InputCapacitance& capacitance = read.capacitance[pin->argument()];
                for (auto [name, value] : {std::pair{"capacitance", &capacitance.capacitance},
                                           std::pair{"rise_capacitance", &capacitance.rise},
                                           std::pair{"fall_capacitance", &capacitance.fall}})
                    if (const Attribute* attribute = pin->attribute(name))
                        *value = attribute->number(file);
            }
            if (direction && direction->text() == "output" && function)
                read.functions[pin->argument()] = function->text();
            for (const Group* timing : pin->groups_named("timing")) {
                LibraryArc arc;
                arc.output = pin->argument();
                const Attribute* related = timing->attribute("related_pin");
                const Attribute* sense = timing->attribute("timing_sense");
                if (!related || !sense)
                    throw InputError(file + ":" + std::to_string(timing->line) +
                                     ": timing group needs related_pin and timing_sense");
                arc.related_pin = related->text();
                arc.timing_sense = sense->text();
                arc.line = timing->line;
                if (const Attribute* when = timing->attribute("when"))
                    arc.when = when->text();
                if (const Attribute* sdf_cond = timing->attribute("sdf_cond"))
                    arc.sdf_cond = sdf_cond->text();
                check_conditions(arc, read.inputs, file + ":" + std::to_string(timing->line), conditions);
                for (const char* kind : table_kinds) {
                    auto groups = timing->groups_named(kind);
                    if (groups.size() != 1)
                        throw InputError(file + ":" + std::to_string(timing->line) + ": timing group of " +
                                         read.name + " pin " + arc.output + " from " + arc.related_pin + " has " +
                                         std::to_string(groups.size()) + " " + kind + " tables");
                    arc.tables[kind] = read_table(*groups.front(), file);
                }
                for (const char* kind : sigma_kinds) {
                    auto groups = timing->groups_named(kind);
                    if (groups.empty())
                        continue;
                    std::string where = file + ":" + std::to_string(groups.front()->line);
                    if (groups.size() != 1)
                        throw InputError(where + ": timing group of " + read.name + " pin " + arc.output + " from " +
                                         arc.related_pin + " has " + std::to_string(groups.size()) + " " + kind +
                                         " tables");
                    const Attribute* type = groups.front()->attribute("sigma_type");
                    if (!type || type->text() != "early_and_late")
                        throw InputError(where + ": " + kind + " needs sigma_type : \"early_and_late\"");
                    arc.sigma[kind] = read_table(*groups.front(), file);
                }
                read.arcs.push_back(arc);
            }
        }
        cells.push_back(read);
    }
    if (cells.empty())
        throw InputError(file + ": the library holds no cell");
    if (wanted)
        for (const auto& name : *wanted)
            if (std::none_of(cells.begin(), cells.end(), [&](const LibraryCell& cell) { return cell.name == name; }))
                throw InputError(file + ": the library has no cell " + name);
    return cells;
}

}  // namespace

std::vector<LibraryCell> read_library_arcs(const std::filesystem::path& path) {
    return read_arcs(path, nullptr);
}

std::vector<LibraryCell> read_library_arcs(const std::filesystem::path& path, const std::set<std::string>& cells) {
    return read_arcs(path, &cells);
}

}  // namespace apex::liberty
