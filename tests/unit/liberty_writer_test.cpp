// Liberty writer tests
#include "liberty/header.h"
#include "liberty/library.h"
#include "liberty/parser.h"
#include "liberty/writer.h"
#include "liberty_support.h"

#include "common/error.h"
#include "common/files.h"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

using namespace apex::liberty;
using namespace apex::liberty::testing;

namespace {

// Synthetic 8x7 table, curved in both axes so that the interval used matters
Table2 synthetic(double offset, double slope) {
    Table2 table;
    table.index_1 = {0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5};
    table.index_2 = {0.0005, 0.002, 0.005, 0.02, 0.05, 0.2, 0.5};
    for (size_t i = 0; i < table.index_1.size(); ++i) {
        table.values.emplace_back();
        for (size_t j = 0; j < table.index_2.size(); ++j)
            table.values[i].push_back(offset + slope * std::sqrt(table.index_1[i]) + 1.7 * table.index_2[j] +
                                      0.9 * table.index_2[j] * table.index_2[j] +
                                      0.3 * table.index_1[i] * table.index_2[j] + 1.234567891e-6 * (7 * i + j));
    }
    return table;
}

LibraryModel one_cell_library(const KitHeader& header) {
    LibraryModel library;
    library.header = header;
    library.generator = "apex-drift liberty writer test";
    library.name = "apex_writer_test";

    CellModel cell;
    cell.name = "apex_test_inv";
    cell.area = 6.256;
    cell.cell_leakage_power = 0.00446;
    cell.leakage_power = {{0.0074, "A"}, {0.0015, "!A"}};
    cell.pg_pins = sky130_hd_pg_pins();

    InputPin input;
    input.name = "A";
    input.capacitance = 0.009;
    input.rise_capacitance = 0.0094;
    input.fall_capacitance = 0.0086;
    input.max_transition = 1.5;
    cell.inputs.push_back(input);

    OutputPin output;
    output.name = "Y";
    output.function = "(!A)";
    output.max_capacitance = 0.5;
    TimingArc arc;
    arc.related_pin = "A";
    arc.timing_sense = "negative_unate";
    arc.cell_rise = TimingTable{"del_1_7_7", synthetic(0.021, 0.61)};
    arc.cell_fall = TimingTable{"del_1_7_7", synthetic(0.013, 0.37)};
    arc.rise_transition = TimingTable{"del_1_7_7", synthetic(0.011, 0.83)};
    arc.fall_transition = TimingTable{"del_1_7_7", synthetic(0.007, 0.52)};
    output.timing.push_back(arc);
    cell.outputs.push_back(output);

    library.cells.push_back(cell);
    return library;
}

std::vector<std::string> lines_with(const std::string& text, const std::string& word) {
    std::vector<std::string> found;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        if (line.find(word) != std::string::npos)
            found.push_back(line);
    return found;
}

// First "Table value = X" after the arc heading in report_dcalc output
double table_value_after(const std::string& output, const std::string& heading) {
    size_t at = output.find(heading);
    if (at == std::string::npos)
        return NAN;
    const std::string key = "Table value = ";
    at = output.find(key, at);
    if (at == std::string::npos)
        return NAN;
    return std::stod(output.substr(at + key.size()));
}

void expect_close(double actual, double expected, double relative, const std::string& what) {
    EXPECT_LE(std::fabs(actual - expected), relative * std::fabs(expected)) << what << ": " << actual << " vs " << expected;
}

}  // namespace

TEST(LibertyWriter, EightBySevenTablesReadByOpenStaAndYosys) {
    std::filesystem::path kit = kit_liberty();
    ASSERT_FALSE(kit.empty()) << "PDK_ROOT is not set";
    ASSERT_TRUE(on_path("sta")) << "sta is not on PATH";
    ASSERT_TRUE(on_path("yosys")) << "yosys is not on PATH";

    report("build a one-cell library with 8x7 tables under the 7x7 template del_1_7_7");
    KitHeader header = read_kit_header(kit, {"sky130_fd_sc_hd__inv_4"});
    LibraryModel library = one_cell_library(header);
    const Table2& rise = library.cells[0].outputs[0].timing[0].cell_rise->table;
    std::set<double> distinct;
    for (const auto& row : rise.values)
        distinct.insert(row.begin(), row.end());
    ASSERT_EQ(distinct.size(), 56u);

    ScratchFolder scratch("writer");
    std::filesystem::path lib = scratch.path / "apex_writer_test.lib";
    write_liberty_file(lib, library);
    std::string text = apex::read_file(lib);
    ASSERT_EQ(text.rfind("/* apex-drift liberty writer test */", 0), 0u);
    EXPECT_TRUE(lines_with(text, "normalized_driver_waveform").empty());
    EXPECT_TRUE(lines_with(text, "wire_load").empty());

    report("OpenSTA reads the library and reports the cell_rise lookup at (0.07 ns, 0.03 pF)");
    apex::write_atomic(scratch.path / "top.v",
                       "module top (in, out);\n  input in;\n  output out;\n"
                       "  apex_test_inv u1 (.A(in), .Y(out));\nendmodule\n");
    apex::write_atomic(scratch.path / "check.tcl",
                       "read_liberty apex_writer_test.lib\n"
                       "read_verilog top.v\n"
                       "link_design top\n"
                       "set_input_transition 0.07 [get_ports in]\n"
                       "set_load 0.03 [get_ports out]\n"
                       "report_dcalc -from u1/A -to u1/Y -digits 8\n");
    CommandResult sta = run_command("cd '" + scratch.path.string() + "' && sta -no_init -no_splash -exit check.tcl");
    EXPECT_EQ(sta.status, 0) << sta.output;
    EXPECT_TRUE(lines_with(sta.output, "Warning").empty()) << sta.output;
    EXPECT_TRUE(lines_with(sta.output, "Error").empty()) << sta.output;

    // A falling input gives the rising output, so that arc reads cell_rise
    double sta_rise = table_value_after(sta.output, "A v -> Y ^");
    double sta_fall = table_value_after(sta.output, "A ^ -> Y v");
    ASSERT_FALSE(std::isnan(sta_rise)) << sta.output;
    ASSERT_FALSE(std::isnan(sta_fall)) << sta.output;
    const Table2& fall = library.cells[0].outputs[0].timing[0].cell_fall->table;
    report("OpenSTA cell_rise " + std::to_string(sta_rise) + ", own lookup " + std::to_string(rise.lookup(0.07, 0.03)));
    expect_close(sta_rise, rise.lookup(0.07, 0.03), 1e-5, "cell_rise");
    expect_close(sta_fall, fall.lookup(0.07, 0.03), 1e-5, "cell_fall");

    report("Yosys reads the library with read_liberty -lib");
    CommandResult yosys = run_command("yosys -q -p 'read_liberty -lib " + lib.string() + "'");
    EXPECT_EQ(yosys.status, 0) << yosys.output;
    EXPECT_TRUE(lines_with(yosys.output, "ERROR").empty()) << yosys.output;

    report("own parser reads the tables back within 1e-9 relative");
    ParseOptions keep_values;
    keep_values.skip_arguments.clear();
    Group parsed = parse_liberty(text, lib.string(), keep_values);
    const Group* cell = parsed.group("cell", "apex_test_inv");
    ASSERT_NE(cell, nullptr);
    const Group* pin = cell->group("pin", "Y");
    ASSERT_NE(pin, nullptr);
    ASSERT_EQ(pin->groups_named("timing").size(), 1u);
    const Group* table = pin->groups_named("timing").front()->group("cell_rise", "del_1_7_7");
    ASSERT_NE(table, nullptr);
    std::vector<double> index_1 = parse_number_list(table->attribute("index_1")->text(), "index_1");
    std::vector<double> index_2 = parse_number_list(table->attribute("index_2")->text(), "index_2");
    EXPECT_EQ(index_1, rise.index_1);
    EXPECT_EQ(index_2, rise.index_2);
    const Attribute* values = table->attribute("values");
    ASSERT_NE(values, nullptr);
    ASSERT_EQ(values->values.size(), 8u);
    for (size_t i = 0; i < 8; ++i) {
        std::vector<double> row = parse_number_list(values->values[i].text, "values");
        ASSERT_EQ(row.size(), 7u);
        for (size_t j = 0; j < 7; ++j)
            expect_close(row[j], rise.values[i][j], 1e-9, "values[" + std::to_string(i) + "][" + std::to_string(j) + "]");
    }
}

TEST(LibertyWriter, TableThatDoesNotFitIsRefused) {
    report("a table with a short row or an unknown template is a RunError");
    KitHeader header;
    header.templates.push_back({"lu_table_template", "del_1_7_7", {"input_net_transition", "total_output_net_capacitance"}, {}});
    LibraryModel library = one_cell_library(header);
    library.cells[0].outputs[0].timing[0].cell_rise->table.values[3].pop_back();
    EXPECT_THROW(write_liberty(library), apex::RunError);

    library = one_cell_library(header);
    library.cells[0].outputs[0].timing[0].cell_fall->template_name = "del_9_9_9";
    EXPECT_THROW(write_liberty(library), apex::RunError);
}

TEST(LibertyWriter, NumbersRoundTrip) {
    report("format_number keeps 1e-9 relative");
    for (double value : {0.0, 1.0, -0.0537422, 1.234567891234e-7, 0.5630590000001, 12345.6789012345}) {
        double back = std::stod(format_number(value));
        EXPECT_LE(std::fabs(back - value), 1e-9 * std::fabs(value)) << format_number(value);
    }
}

TEST(LibertyWriter, SigmaTablesReadByOpenStaAndBackInTheirSlots) {
    std::filesystem::path kit = kit_liberty();
    ASSERT_FALSE(kit.empty()) << "PDK_ROOT is not set";
    ASSERT_TRUE(on_path("sta")) << "sta is not on PATH";

    report("write the one-cell library with four unequal ocv_sigma tables on a template of their own");
    KitHeader header = read_kit_header(kit, {"sky130_fd_sc_hd__inv_4"});
    const TableTemplate* base = header.find_template("del_1_7_7");
    ASSERT_NE(base, nullptr);
    TableTemplate sigma_shape = *base;
    sigma_shape.name = "sigma_1_8_7";
    sigma_shape.indexes = {{1, 2, 3, 4, 5, 6, 7, 8}, {1, 2, 3, 4, 5, 6, 7}};
    header.templates.push_back(sigma_shape);
    LibraryModel library = one_cell_library(header);
    TimingArc& arc = library.cells[0].outputs[0].timing[0];
    arc.sigma_cell_rise = TimingTable{"sigma_1_8_7", synthetic(0.0031, 0.011)};
    arc.sigma_cell_fall = TimingTable{"sigma_1_8_7", synthetic(0.0012, 0.004)};
    arc.sigma_rise_transition = TimingTable{"sigma_1_8_7", synthetic(0.0027, 0.009)};
    arc.sigma_fall_transition = TimingTable{"sigma_1_8_7", synthetic(0.0009, 0.003)};

    ScratchFolder scratch("writer-sigma");
    std::filesystem::path lib = scratch.path / "apex_sigma_test.lib";
    write_liberty_file(lib, library);
    std::string text = apex::read_file(lib);
    EXPECT_EQ(lines_with(text, "sigma_type : \"early_and_late\";").size(), 4u);

    report("OpenSTA reads it with no warning");
    apex::write_atomic(scratch.path / "read.tcl", "read_liberty apex_sigma_test.lib\n");
    CommandResult sta = run_command("cd '" + scratch.path.string() + "' && sta -no_init -no_splash -exit read.tcl");
    EXPECT_EQ(sta.status, 0) << sta.output;
    EXPECT_TRUE(lines_with(sta.output, "Warning").empty()) << sta.output;
    EXPECT_TRUE(lines_with(sta.output, "Error").empty()) << sta.output;

    report("OpenSTA's POCV arrival sigma and 3-sigma slews at (0.07 ns, 0.03 pF) are the written tables' lookups");
    apex::write_atomic(scratch.path / "top.v",
                       "module top (in, out);\n  input in;\n  output out;\n"
                       "  apex_test_inv u1 (.A(in), .Y(out));\nendmodule\n");
    apex::write_atomic(scratch.path / "pocv.tcl",
                       "read_liberty apex_sigma_test.lib\nread_verilog top.v\nlink_design top\n"
                       "create_clock -name clock -period 10\nset_input_delay 0 -clock clock [get_ports in]\n"
                       "set_output_delay 0 -clock clock [get_ports out]\nset_input_transition 0.07 [get_ports in]\n"
                       "set_load 0.03 [get_ports out]\nsta::set_pocv_mode normal\nsta::set_pocv_quantile 3.0\n"
                       "report_arrival -report_variance -digits 8 out\n"
                       "report_checks -fields {slew} -digits 8 -rise_to [get_ports out]\n"
                       "report_checks -fields {slew} -digits 8 -fall_to [get_ports out]\n");
    CommandResult pocv = run_command("cd '" + scratch.path.string() + "' && sta -no_init -no_splash -exit pocv.tcl");
    EXPECT_EQ(pocv.status, 0) << pocv.output;
    std::smatch arrival;
    ASSERT_TRUE(std::regex_search(pocv.output, arrival,
                                  std::regex(R"(r ([0-9.]+)\[([0-9.]+)\]:[0-9.\[\]]+ f ([0-9.]+)\[([0-9.]+)\])")))
        << pocv.output;
    expect_close(std::stod(arrival[1]), arc.cell_rise->table.lookup(0.07, 0.03), 1e-6, "rise arrival");
    expect_close(std::stod(arrival[2]), arc.sigma_cell_rise->table.lookup(0.07, 0.03), 1e-6, "rise arrival sigma");
    expect_close(std::stod(arrival[3]), arc.cell_fall->table.lookup(0.07, 0.03), 1e-6, "fall arrival");
    expect_close(std::stod(arrival[4]), arc.sigma_cell_fall->table.lookup(0.07, 0.03), 1e-6, "fall arrival sigma");
    std::smatch slews;
    std::string text_after = pocv.output;
    std::vector<double> out_slews;
    for (std::regex pattern(R"(\n\s+([0-9.]+)\s+[0-9.]+\s+[0-9.]+ [v^] u1/Y)");
         std::regex_search(text_after, slews, pattern); text_after = slews.suffix())
        out_slews.push_back(std::stod(slews[1]));
    ASSERT_EQ(out_slews.size(), 2u) << pocv.output;
    expect_close(out_slews[0], arc.rise_transition->table.lookup(0.07, 0.03) +
                                   3 * arc.sigma_rise_transition->table.lookup(0.07, 0.03), 1e-6, "rise slew");
    expect_close(out_slews[1], arc.fall_transition->table.lookup(0.07, 0.03) +
                                   3 * arc.sigma_fall_transition->table.lookup(0.07, 0.03), 1e-6, "fall slew");

    report("the reader puts each table back in its own slot, off the grid and in the last interval alike");
    auto cells = read_library_arcs(lib);
    ASSERT_EQ(cells.size(), 1u);
    const auto& read = cells[0].arcs.at(0);
    ASSERT_EQ(read.sigma.size(), 4u);
    for (const auto& [name, table] : {std::pair{"ocv_sigma_cell_rise", &arc.sigma_cell_rise},
                                      std::pair{"ocv_sigma_cell_fall", &arc.sigma_cell_fall},
                                      std::pair{"ocv_sigma_rise_transition", &arc.sigma_rise_transition},
                                      std::pair{"ocv_sigma_fall_transition", &arc.sigma_fall_transition}})
        for (auto [x1, x2] : {std::pair{0.07, 0.03}, std::pair{1.2, 0.4}})
            expect_close(read.sigma.at(name).lookup(x1, x2), (*table)->table.lookup(x1, x2), 1e-9, name);
    EXPECT_EQ(read.tables.size(), 4u);

    report("an ocv_sigma table without sigma_type is refused with its line");
    std::string garbled = text;
    auto at = garbled.find("sigma_type : \"early_and_late\";");
    garbled.erase(at, std::string("sigma_type : \"early_and_late\";").size());
    apex::write_atomic(scratch.path / "garbled.lib", garbled);
    try {
        read_library_arcs(scratch.path / "garbled.lib");
        ADD_FAILURE() << "a sigma table without sigma_type was read";
    } catch (const apex::InputError& error) {
        EXPECT_NE(std::string(error.what()).find("garbled.lib:"), std::string::npos) << error.what();
        EXPECT_NE(std::string(error.what()).find("sigma_type"), std::string::npos) << error.what();
    }
}
