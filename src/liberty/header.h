// Kit library header
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace apex::liberty {

// A unit as the kit writes it, for example "1ns" or capacitive_load_unit (1, pf)
struct UnitValue {
    double scale = 1.0;
    std::string unit;
};

struct Units {
    UnitValue time, voltage, current, leakage_power, pulling_resistance, capacitive_load;
};

struct Thresholds {
    double input_rise = 0, input_fall = 0;
    double output_rise = 0, output_fall = 0;
    double slew_lower_rise = 0, slew_lower_fall = 0;
    double slew_upper_rise = 0, slew_upper_fall = 0;
    double slew_derate = 1;
};

struct OperatingConditions {
    std::string name;
    double process = 0, temperature = 0, voltage = 0;
    std::string tree_type;
};

struct VoltageMapEntry {
    std::string name;
    double voltage = 0;
};

// lu_table_template or power_lut_template with its placeholder indexes
struct TableTemplate {
    std::string kind;
    std::string name;
    std::vector<std::string> variables;      // variable_1, variable_2, ...
    std::vector<std::vector<double>> indexes;  // index_1, index_2, ...
};

// Axes of a cell's delay tables, from its first cell_rise table
struct CellAxes {
    std::string cell;
    std::string template_name;
    std::vector<double> index_1, index_2;
};

struct KitHeader {
    std::filesystem::path source;
    std::string library_name;
    std::string delay_model;
    Units units;
    Thresholds thresholds;
    double nom_process = 0, nom_temperature = 0, nom_voltage = 0;
    std::string default_operating_conditions;
    OperatingConditions operating_conditions;
    std::vector<VoltageMapEntry> voltage_map;
    std::vector<TableTemplate> templates;
    std::vector<CellAxes> cells;  // in the order they were requested

    const TableTemplate* find_template(const std::string& name) const;
    const CellAxes* find_cell(const std::string& name) const;
};

// Read the header and the delay axes of the requested cells without reading any table value
KitHeader read_kit_header(const std::filesystem::path& lib, const std::vector<std::string>& cells);

}  // namespace apex::liberty
