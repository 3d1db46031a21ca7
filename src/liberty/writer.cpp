// Liberty writer
#include "liberty/writer.h"

#include "common/error.h"
#include "common/files.h"

#include <cmath>
#include <cstdio>

namespace apex::liberty {

namespace {

class Out {
public:
    void line(int depth, const std::string& text) {
        text_.append(4 * depth, ' ');
        text_ += text;
        text_ += '\n';
    }

    void simple(int depth, const std::string& name, const std::string& value) {
        line(depth, name + " : " + value + ";");
    }

    void quoted(int depth, const std::string& name, const std::string& value) {
        simple(depth, name, quote(value));
    }

    void number(int depth, const std::string& name, double value) { simple(depth, name, format_number(value)); }

    void open(int depth, const std::string& name, const std::string& argument) {
        line(depth, name + " (" + (argument.empty() ? "" : quote(argument)) + ") {");
    }

    void close(int depth) { line(depth, "}"); }

    static std::string quote(const std::string& value) {
        if (value.find('"') != std::string::npos || value.find('\n') != std::string::npos)
            throw RunError("cannot write \"" + value + "\" as a Liberty string");
        return "\"" + value + "\"";
    }

    std::string& text() { return text_; }

private:
    std::string text_;
};

std::string number_list(const std::vector<double>& values) {
    std::string out;
    for (size_t k = 0; k < values.size(); ++k) {
        if (k)
            out += ", ";
        out += format_number(values[k]);
    }
    return out;
}

std::string unit_text(const UnitValue& unit) {
    return format_number(unit.scale) + unit.unit;
}

void write_header(Out& out, const KitHeader& header) {
    // Write units
    out.quoted(1, "delay_model", header.delay_model);
    out.quoted(1, "time_unit", unit_text(header.units.time));
    out.quoted(1, "voltage_unit", unit_text(header.units.voltage));
    out.quoted(1, "current_unit", unit_text(header.units.current));
    out.quoted(1, "leakage_power_unit", unit_text(header.units.leakage_power));
    out.quoted(1, "pulling_resistance_unit", unit_text(header.units.pulling_resistance));
    out.line(1, "capacitive_load_unit (" + format_number(header.units.capacitive_load.scale) + ", " +
                    Out::quote(header.units.capacitive_load.unit) + ");");

    // Write thresholds
    const Thresholds& thresholds = header.thresholds;
    out.number(1, "input_threshold_pct_rise", thresholds.input_rise);
    out.number(1, "input_threshold_pct_fall", thresholds.input_fall);
    out.number(1, "output_threshold_pct_rise", thresholds.output_rise);
    out.number(1, "output_threshold_pct_fall", thresholds.output_fall);
    out.number(1, "slew_lower_threshold_pct_rise", thresholds.slew_lower_rise);
    out.number(1, "slew_lower_threshold_pct_fall", thresholds.slew_lower_fall);
    out.number(1, "slew_upper_threshold_pct_rise", thresholds.slew_upper_rise);
    out.number(1, "slew_upper_threshold_pct_fall", thresholds.slew_upper_fall);
    out.number(1, "slew_derate_from_library", thresholds.slew_derate);

    // Write nominal and operating conditions
    out.number(1, "nom_process", header.nom_process);
    out.number(1, "nom_temperature", header.nom_temperature);
    out.number(1, "nom_voltage", header.nom_voltage);
    for (const VoltageMapEntry& entry : header.voltage_map)
        out.line(1, "voltage_map (" + Out::quote(entry.name) + ", " + format_number(entry.voltage) + ");");
    out.quoted(1, "default_operating_conditions", header.default_operating_conditions);
    const OperatingConditions& conditions = header.operating_conditions;
    out.open(1, "operating_conditions", conditions.name);
    out.number(2, "process", conditions.process);
    out.number(2, "temperature", conditions.temperature);
    out.number(2, "voltage", conditions.voltage);
    out.quoted(2, "tree_type", conditions.tree_type);
    out.close(1);

    // Write templates
    for (const TableTemplate& shape : header.templates) {
        out.open(1, shape.kind, shape.name);
        for (size_t k = 0; k < shape.variables.size(); ++k)
            out.quoted(2, "variable_" + std::to_string(k + 1), shape.variables[k]);
        for (size_t k = 0; k < shape.indexes.size(); ++k)
            out.line(2, "index_" + std::to_string(k + 1) + " (" + Out::quote(number_list(shape.indexes[k])) + ");");
        out.close(1);
    }
}

void write_table(Out& out, int depth, const std::string& kind, const TimingTable& timing, const KitHeader& header,
                 const std::string& where, const std::string& sigma_type = "") {
    const TableTemplate* shape = header.find_template(timing.template_name);
    if (!shape)
        throw RunError(where + " " + kind + ": template '" + timing.template_name + "' is not in the header");
    if (shape->variables.size() != 2)
        throw RunError(where + " " + kind + ": template '" + timing.template_name + "' does not have two variables");
    std::string problem = timing.table.problem();
    if (!problem.empty())
        throw RunError(where + " " + kind + ": " + problem);

    const Table2& table = timing.table;
    out.open(depth, kind, timing.template_name);
    if (!sigma_type.empty())
        out.quoted(depth + 1, "sigma_type", sigma_type);
    out.line(depth + 1, "index_1 (" + Out::quote(number_list(table.index_1)) + ");");
    out.line(depth + 1, "index_2 (" + Out::quote(number_list(table.index_2)) + ");");
    for (size_t i = 0; i < table.values.size(); ++i) {
        std::string row = Out::quote(number_list(table.values[i]));
        bool first = i == 0;
        bool last = i + 1 == table.values.size();
        std::string text = (first ? "values (" : "    ") + row + (last ? ");" : ", \\");
        out.line(depth + 1, text);
    }
    out.close(depth);
}

void write_cell(Out& out, const CellModel& cell, const KitHeader& header) {
    out.open(1, "cell", cell.name);
    out.number(2, "area", cell.area);
    out.number(2, "cell_leakage_power", cell.cell_leakage_power);
    for (const LeakagePower& leakage : cell.leakage_power) {
        out.open(2, "leakage_power", "");
        out.number(3, "value", leakage.value);
        if (!leakage.when.empty())
            out.quoted(3, "when", leakage.when);
        out.close(2);
    }

    // Write power pins
    for (const PgPin& pin : cell.pg_pins) {
        out.open(2, "pg_pin", pin.name);
        out.quoted(3, "pg_type", pin.pg_type);
        if (!pin.physical_connection.empty())
            out.quoted(3, "physical_connection", pin.physical_connection);
        if (!pin.related_bias_pin.empty())
            out.quoted(3, "related_bias_pin", pin.related_bias_pin);
        out.quoted(3, "voltage_name", pin.voltage_name);
        out.close(2);
    }

    // Write inputs
    for (const InputPin& pin : cell.inputs) {
        out.open(2, "pin", pin.name);
        out.quoted(3, "direction", "input");
        out.number(3, "capacitance", pin.capacitance);
        out.number(3, "rise_capacitance", pin.rise_capacitance);
        out.number(3, "fall_capacitance", pin.fall_capacitance);
        if (pin.max_transition)
            out.number(3, "max_transition", *pin.max_transition);
        out.quoted(3, "related_power_pin", pin.related_power_pin);
        out.quoted(3, "related_ground_pin", pin.related_ground_pin);
        out.close(2);
    }

    // Write outputs and their arcs
    for (const OutputPin& pin : cell.outputs) {
        out.open(2, "pin", pin.name);
        out.quoted(3, "direction", "output");
        out.quoted(3, "function", pin.function);
        out.quoted(3, "related_power_pin", pin.related_power_pin);
        out.quoted(3, "related_ground_pin", pin.related_ground_pin);
        if (pin.max_capacitance)
            out.number(3, "max_capacitance", *pin.max_capacitance);
        for (const TimingArc& arc : pin.timing) {
            std::string where = cell.name + "/" + pin.name + " from " + arc.related_pin +
                                (arc.when.empty() ? "" : " when " + arc.when);
            out.open(3, "timing", "");
            out.quoted(4, "related_pin", arc.related_pin);
            out.quoted(4, "timing_sense", arc.timing_sense);
            out.quoted(4, "timing_type", arc.timing_type);
            if (!arc.when.empty())
                out.quoted(4, "when", arc.when);
            if (!arc.sdf_cond.empty())
                out.quoted(4, "sdf_cond", arc.sdf_cond);
            if (arc.cell_rise)
                write_table(out, 4, "cell_rise", *arc.cell_rise, header, where);
            if (arc.cell_fall)
                write_table(out, 4, "cell_fall", *arc.cell_fall, header, where);
            if (arc.rise_transition)
                write_table(out, 4, "rise_transition", *arc.rise_transition, header, where);
            if (arc.fall_transition)
                write_table(out, 4, "fall_transition", *arc.fall_transition, header, where);

            // LVF sigma of the same edges
            for (const auto& [kind, table] :
                 {std::pair{"ocv_sigma_cell_rise", &arc.sigma_cell_rise},
                  std::pair{"ocv_sigma_cell_fall", &arc.sigma_cell_fall},
                  std::pair{"ocv_sigma_rise_transition", &arc.sigma_rise_transition},
                  std::pair{"ocv_sigma_fall_transition", &arc.sigma_fall_transition}})
                if (*table)
                    write_table(out, 4, kind, **table, header, where, "early_and_late");
            out.close(3);
        }
        out.close(2);
    }
    out.close(1);
}

}  // namespace

std::vector<PgPin> sky130_hd_pg_pins() {
    return {
        {"VGND", "primary_ground", "VGND", "VNB", ""},
        {"VNB", "pwell", "VNB", "", "device_layer"},
        {"VPB", "nwell", "VPB", "", "device_layer"},
        {"VPWR", "primary_power", "VPWR", "VPB", ""},
    };
}

std::string format_number(double value) {
    if (!std::isfinite(value))
        throw RunError("cannot write a non-finite number to Liberty");
    if (value == 0)
        return "0";
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    return buffer;
}

std::string write_liberty(const LibraryModel& library) {
    Out out;

    // Keep the generator text from closing the comment early
    std::string generator = library.generator;
    for (size_t at = generator.find("*/"); at != std::string::npos; at = generator.find("*/", at))
        generator.replace(at, 2, "* /");
    out.line(0, "/* " + generator + " */");

    out.open(0, "library", library.name);
    write_header(out, library.header);
    for (const CellModel& cell : library.cells)
        write_cell(out, cell, library.header);
    out.close(0);
    return std::move(out.text());
}

void write_liberty_file(const std::filesystem::path& path, const LibraryModel& library) {
    write_atomic(path, write_liberty(library));
}

}  // namespace apex::liberty
