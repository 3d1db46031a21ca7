// Kit library header
#include "liberty/header.h"

#include "common/error.h"
#include "liberty/parser.h"

#include <cerrno>
#include <cstdlib>
#include <set>

namespace apex::liberty {

namespace {

class HeaderReader {
public:
    HeaderReader(const Group& library, const std::string& file) : library_(library), file_(file) {}

    const Attribute& require(const Group& group, const std::string& name) const {
        const Attribute* attribute = group.attribute(name);
        if (!attribute || attribute->values.empty())
            throw InputError(file_ + ": " + describe(group) + " has no " + name + " attribute");
        return *attribute;
    }

    std::string text(const Group& group, const std::string& name) const { return require(group, name).text(); }

    double number(const Group& group, const std::string& name) const { return require(group, name).number(file_); }

    UnitValue unit(const std::string& name) const {
        const Attribute& attribute = require(library_, name);
        const std::string& value = attribute.text();
        char* end = nullptr;
        errno = 0;
        double scale = std::strtod(value.c_str(), &end);
        UnitValue result{scale, std::string(end)};
        if (end == value.c_str() || result.unit.empty() || errno == ERANGE)
            throw InputError(file_ + ":" + std::to_string(attribute.line) + ": " + name + " \"" + value +
                             "\" is not a number followed by a unit");
        return result;
    }

    // Read capacitive_load_unit (1.0, "pf"), a complex attribute
    UnitValue load_unit() const {
        const Attribute& attribute = require(library_, "capacitive_load_unit");
        if (attribute.values.size() != 2)
            throw InputError(file_ + ":" + std::to_string(attribute.line) +
                             ": capacitive_load_unit needs a scale and a unit");
        UnitValue result;
        result.scale = attribute.number(file_);
        result.unit = attribute.values[1].text;
        return result;
    }

    std::string where(int line) const { return file_ + ":" + std::to_string(line); }

private:
    static std::string describe(const Group& group) {
        std::string name = group.name;
        if (!group.arguments.empty())
            name += " '" + group.argument() + "'";
        return name + " (line " + std::to_string(group.line) + ")";
    }

    const Group& library_;
    std::string file_;
};

std::string join(const std::vector<std::string>& names) {
    std::string out;
    for (const std::string& name : names)
        out += (out.empty() ? "" : ", ") + name;
    return out;
}

TableTemplate read_template(const Group& group, const HeaderReader& reader) {
    TableTemplate result;
    result.kind = group.name;
    result.name = group.argument();
    for (int axis = 1;; ++axis) {
        const Attribute* variable = group.attribute("variable_" + std::to_string(axis));
        if (!variable)
            break;
        result.variables.push_back(variable->text());
    }
    for (int axis = 1;; ++axis) {
        const Attribute* index = group.attribute("index_" + std::to_string(axis));
        if (!index)
            break;
        result.indexes.push_back(parse_number_list(index->text(), reader.where(index->line)));
    }
    if (result.variables.empty())
        throw InputError(reader.where(group.line) + ": " + result.kind + " '" + result.name + "' has no variable_1");
    return result;
}

// Find the first cell_rise table under an output pin
const Group* first_cell_rise(const Group& cell) {
    for (const Group* pin : cell.groups_named("pin")) {
        const Attribute* direction = pin->attribute("direction");
        if (!direction || direction->text() != "output")
            continue;
        for (const Group* timing : pin->groups_named("timing")) {
            std::vector<const Group*> tables = timing->groups_named("cell_rise");
            if (!tables.empty())
                return tables.front();
        }
    }
    return nullptr;
}

CellAxes read_cell_axes(const Group& cell, const KitHeader& header, const HeaderReader& reader) {
    CellAxes axes;
    axes.cell = cell.argument();
    const Group* table = first_cell_rise(cell);
    if (!table)
        throw InputError(reader.where(cell.line) + ": cell " + axes.cell + " has no cell_rise table on an output pin");
    axes.template_name = table->argument();

    const TableTemplate* shape = header.find_template(axes.template_name);
    if (!shape)
        throw InputError(reader.where(table->line) + ": cell_rise of " + axes.cell + " uses template '" +
                         axes.template_name + "', which the library does not define");

    // A table without its own index takes the template's
    auto axis = [&](int number, std::vector<double>& target) {
        const Attribute* index = table->attribute("index_" + std::to_string(number));
        if (index)
            target = parse_number_list(index->text(), reader.where(index->line));
        else if (shape->indexes.size() >= static_cast<size_t>(number))
            target = shape->indexes[number - 1];
        if (target.empty())
            throw InputError(reader.where(table->line) + ": cell_rise of " + axes.cell + " has no index_" +
                             std::to_string(number));
    };
    axis(1, axes.index_1);
    axis(2, axes.index_2);
    return axes;
}

}  // namespace

const TableTemplate* KitHeader::find_template(const std::string& name) const {
    for (const TableTemplate& item : templates)
        if (item.name == name)
            return &item;
    return nullptr;
}

const CellAxes* KitHeader::find_cell(const std::string& name) const {
    for (const CellAxes& item : cells)
        if (item.cell == name)
            return &item;
    return nullptr;
}

KitHeader read_kit_header(const std::filesystem::path& lib, const std::vector<std::string>& cells) {
    const std::string file = lib.string();
    std::set<std::string> wanted(cells.begin(), cells.end());

    // Parse, keeping only the requested cells and no table values
    ParseOptions options;
    options.keep_group = [&wanted](const Group& parent, const Group& header) {
        return !(parent.name == "library" && header.name == "cell" && !wanted.count(header.argument()));
    };
    Group library = parse_liberty_file(lib, options);
    if (library.name != "library")
        throw InputError(file + ":" + std::to_string(library.line) + ": expected a library group, found '" +
                         library.name + "'");
    HeaderReader reader(library, file);

    KitHeader header;
    header.source = lib;
    header.library_name = library.argument();
    header.delay_model = reader.text(library, "delay_model");

    // Read units
    header.units.time = reader.unit("time_unit");
    header.units.voltage = reader.unit("voltage_unit");
    header.units.current = reader.unit("current_unit");
    header.units.leakage_power = reader.unit("leakage_power_unit");
    header.units.pulling_resistance = reader.unit("pulling_resistance_unit");
    header.units.capacitive_load = reader.load_unit();

    // Read thresholds
    Thresholds& thresholds = header.thresholds;
    thresholds.input_rise = reader.number(library, "input_threshold_pct_rise");
    thresholds.input_fall = reader.number(library, "input_threshold_pct_fall");
    thresholds.output_rise = reader.number(library, "output_threshold_pct_rise");
    thresholds.output_fall = reader.number(library, "output_threshold_pct_fall");
    thresholds.slew_lower_rise = reader.number(library, "slew_lower_threshold_pct_rise");
    thresholds.slew_lower_fall = reader.number(library, "slew_lower_threshold_pct_fall");
    thresholds.slew_upper_rise = reader.number(library, "slew_upper_threshold_pct_rise");
    thresholds.slew_upper_fall = reader.number(library, "slew_upper_threshold_pct_fall");
    thresholds.slew_derate = reader.number(library, "slew_derate_from_library");

    // Read nominal and operating conditions
    header.nom_process = reader.number(library, "nom_process");
    header.nom_temperature = reader.number(library, "nom_temperature");
    header.nom_voltage = reader.number(library, "nom_voltage");
    header.default_operating_conditions = reader.text(library, "default_operating_conditions");
    const Group* conditions = library.group("operating_conditions", header.default_operating_conditions);
    if (!conditions)
        throw InputError(file + ": no operating_conditions group named '" + header.default_operating_conditions +
                         "', which default_operating_conditions names");
    header.operating_conditions.name = conditions->argument();
    header.operating_conditions.process = reader.number(*conditions, "process");
    header.operating_conditions.temperature = reader.number(*conditions, "temperature");
    header.operating_conditions.voltage = reader.number(*conditions, "voltage");
    header.operating_conditions.tree_type = reader.text(*conditions, "tree_type");

    // Collect the voltage map
    for (const Attribute& attribute : library.attributes) {
        if (attribute.name != "voltage_map")
            continue;
        if (attribute.values.size() != 2)
            throw InputError(reader.where(attribute.line) + ": voltage_map needs a name and a voltage");
        std::vector<double> voltage = parse_number_list(attribute.values[1].text, reader.where(attribute.line));
        if (voltage.size() != 1)
            throw InputError(reader.where(attribute.line) + ": voltage_map needs one voltage");
        header.voltage_map.push_back({attribute.text(), voltage.front()});
    }
    if (header.voltage_map.empty())
        throw InputError(file + ": library has no voltage_map attribute");

    // Collect templates
    for (const Group& group : library.groups)
        if (group.name == "lu_table_template" || group.name == "power_lut_template")
            header.templates.push_back(read_template(group, reader));
    if (header.templates.empty())
        throw InputError(file + ": library has no lu_table_template group");

    // Read the requested cells
    std::vector<std::string> missing;
    for (const std::string& name : cells) {
        const Group* cell = library.group("cell", name);
        if (!cell)
            missing.push_back(name);
        else
            header.cells.push_back(read_cell_axes(*cell, header, reader));
    }
    if (!missing.empty())
        throw InputError(file + " has no cell " + join(missing) + " (cells requested: " + join(cells) + ")");
    return header;
}

}  // namespace apex::liberty
