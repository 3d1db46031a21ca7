// Kit header reader tests
#include "liberty/header.h"
#include "liberty_support.h"

#include "common/error.h"
#include "common/files.h"

#include <gtest/gtest.h>

using namespace apex::liberty;
using namespace apex::liberty::testing;

TEST(LibertyHeader, ReadsTheKitHeaderAndInv4Axes) {
    std::filesystem::path lib = kit_liberty();
    ASSERT_FALSE(lib.empty()) << "PDK_ROOT is not set";
    ASSERT_TRUE(std::filesystem::exists(lib)) << lib;
    report("read header of " + lib.string());
    KitHeader header = read_kit_header(lib, {"sky130_fd_sc_hd__inv_4"});

    report("library name, delay model and units");
    EXPECT_EQ(header.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_EQ(header.delay_model, "table_lookup");
    EXPECT_DOUBLE_EQ(header.units.time.scale, 1.0);
    EXPECT_EQ(header.units.time.unit, "ns");
    EXPECT_DOUBLE_EQ(header.units.capacitive_load.scale, 1.0);
    EXPECT_EQ(header.units.capacitive_load.unit, "pf");
    EXPECT_EQ(header.units.voltage.unit, "V");
    EXPECT_EQ(header.units.current.unit, "mA");
    EXPECT_EQ(header.units.leakage_power.unit, "nW");
    EXPECT_EQ(header.units.pulling_resistance.unit, "kohm");

    report("thresholds 50/50/20/80");
    EXPECT_DOUBLE_EQ(header.thresholds.input_rise, 50);
    EXPECT_DOUBLE_EQ(header.thresholds.input_fall, 50);
    EXPECT_DOUBLE_EQ(header.thresholds.output_rise, 50);
    EXPECT_DOUBLE_EQ(header.thresholds.output_fall, 50);
    EXPECT_DOUBLE_EQ(header.thresholds.slew_lower_rise, 20);
    EXPECT_DOUBLE_EQ(header.thresholds.slew_lower_fall, 20);
    EXPECT_DOUBLE_EQ(header.thresholds.slew_upper_rise, 80);
    EXPECT_DOUBLE_EQ(header.thresholds.slew_upper_fall, 80);
    EXPECT_DOUBLE_EQ(header.thresholds.slew_derate, 1);

    report("operating conditions tt_025C_1v80 at 1.8 V and 25 C");
    EXPECT_EQ(header.default_operating_conditions, "tt_025C_1v80");
    EXPECT_EQ(header.operating_conditions.name, "tt_025C_1v80");
    EXPECT_DOUBLE_EQ(header.operating_conditions.voltage, 1.8);
    EXPECT_DOUBLE_EQ(header.operating_conditions.temperature, 25);
    EXPECT_DOUBLE_EQ(header.operating_conditions.process, 1);
    EXPECT_EQ(header.operating_conditions.tree_type, "balanced_tree");
    EXPECT_DOUBLE_EQ(header.nom_voltage, 1.8);
    EXPECT_DOUBLE_EQ(header.nom_temperature, 25);
    EXPECT_DOUBLE_EQ(header.nom_process, 1);
    EXPECT_FALSE(header.voltage_map.empty());

    report("template del_1_7_7 with its variables and placeholder indexes");
    const TableTemplate* shape = header.find_template("del_1_7_7");
    ASSERT_NE(shape, nullptr);
    EXPECT_EQ(shape->kind, "lu_table_template");
    EXPECT_EQ(shape->variables, (std::vector<std::string>{"input_net_transition", "total_output_net_capacitance"}));
    ASSERT_EQ(shape->indexes.size(), 2u);
    EXPECT_EQ(shape->indexes[0], (std::vector<double>{1, 2, 3, 4, 5, 6, 7}));
    ASSERT_NE(header.find_template("power_outputs_1"), nullptr);
    EXPECT_EQ(header.find_template("power_outputs_1")->kind, "power_lut_template");

    report("inv_4 delay axes: index_1 0.01..1.5 in 7 points, index_2 7 points ending 0.563059");
    const CellAxes* inv = header.find_cell("sky130_fd_sc_hd__inv_4");
    ASSERT_NE(inv, nullptr);
    EXPECT_EQ(inv->template_name, "del_1_7_7");
    ASSERT_EQ(inv->index_1.size(), 7u);
    EXPECT_DOUBLE_EQ(inv->index_1.front(), 0.01);
    EXPECT_DOUBLE_EQ(inv->index_1.back(), 1.5);
    ASSERT_EQ(inv->index_2.size(), 7u);
    EXPECT_DOUBLE_EQ(inv->index_2.back(), 0.563059);
}

TEST(LibertyHeader, MissingFileNamesIt) {
    report("a missing library file is an InputError naming it");
    std::filesystem::path missing = "/nonexistent/apex-liberty/missing.lib";
    try {
        read_kit_header(missing, {"sky130_fd_sc_hd__inv_4"});
        FAIL() << "no InputError for " << missing;
    } catch (const apex::InputError& error) {
        EXPECT_NE(std::string(error.what()).find(missing.string()), std::string::npos) << error.what();
    }
}

TEST(LibertyHeader, UnknownCellListsTheRequest) {
    std::filesystem::path lib = kit_liberty();
    ASSERT_FALSE(lib.empty()) << "PDK_ROOT is not set";
    report("a requested cell that the kit lacks is an InputError listing the request");
    try {
        read_kit_header(lib, {"sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__no_such_cell"});
        FAIL() << "no InputError for an unknown cell";
    } catch (const apex::InputError& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("sky130_fd_sc_hd__no_such_cell"), std::string::npos) << message;
        EXPECT_NE(message.find("sky130_fd_sc_hd__inv_4"), std::string::npos) << message;
    }
}

TEST(LibertyHeader, MissingAttributeIsNamed) {
    ScratchFolder scratch("header");
    std::filesystem::path lib = scratch.path / "short.lib";
    apex::write_atomic(lib, "library (short) {\n  delay_model : table_lookup;\n}\n");
    report("a library without time_unit is an InputError naming the attribute and the file");
    try {
        read_kit_header(lib, {});
        FAIL() << "no InputError for a header without units";
    } catch (const apex::InputError& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("time_unit"), std::string::npos) << message;
        EXPECT_NE(message.find(lib.string()), std::string::npos) << message;
    }
}
