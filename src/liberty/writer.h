// Liberty writer
#pragma once

#include "liberty/header.h"
#include "liberty/table.h"

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace apex::liberty {

struct TimingTable {
    std::string template_name;
    Table2 table;
};

struct TimingArc {
    std::string related_pin;
    std::string timing_sense;  // positive_unate, negative_unate or non_unate
    std::string timing_type = "combinational";
    std::string when, sdf_cond;  // empty in a default group
    std::optional<TimingTable> cell_rise, cell_fall, rise_transition, fall_transition;

    // LVF tables, written as ocv_sigma_cell_rise and so on with sigma_type early_and_late
    std::optional<TimingTable> sigma_cell_rise, sigma_cell_fall, sigma_rise_transition, sigma_fall_transition;
};

struct LeakagePower {
    double value = 0;
    std::string when;
};

// Either related_bias_pin or physical_connection is set, as the kit writes them
struct PgPin {
    std::string name, pg_type, voltage_name;
    std::string related_bias_pin, physical_connection;
};

struct InputPin {
    std::string name;
    double capacitance = 0, rise_capacitance = 0, fall_capacitance = 0;
    std::optional<double> max_transition;
    std::string related_power_pin = "VPWR", related_ground_pin = "VGND";
};

struct OutputPin {
    std::string name;
    std::string function;
    std::string related_power_pin = "VPWR", related_ground_pin = "VGND";
    std::optional<double> max_capacitance;
    std::vector<TimingArc> timing;
};

struct CellModel {
    std::string name;
    double area = 0;
    double cell_leakage_power = 0;
    std::vector<LeakagePower> leakage_power;
    std::vector<PgPin> pg_pins;
    std::vector<InputPin> inputs;
    std::vector<OutputPin> outputs;
};

struct LibraryModel {
    KitHeader header;
    std::string generator;  // command that wrote the file, put in the top comment
    std::string name;
    std::vector<CellModel> cells;
};

// VGND, VNB, VPB and VPWR as sky130_fd_sc_hd cells declare them
std::vector<PgPin> sky130_hd_pg_pins();

// Format a number that reads back within 1e-9 relative
std::string format_number(double value);

// Write Liberty text. A table that does not fit its template is a RunError.
std::string write_liberty(const LibraryModel& library);
void write_liberty_file(const std::filesystem::path& path, const LibraryModel& library);

}  // namespace apex::liberty
