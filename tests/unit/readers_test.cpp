// Bad input to the stage readers: settings, TOML lists, CSV, case files, fit inputs, Id-Vg tables, LEF, Liberty
#include "cell/characterize.h"
#include "cell/grid.h"
#include "cell/netlist.h"
#include "cell/unseen.h"
#include "common/csv.h"
#include "common/error.h"
#include "common/files.h"
#include "common/settings.h"
#include "common/toml_file.h"
#include "defect/cases.h"
#include "defect/fit.h"
#include "defect/laws.h"
#include "defect/traces.h"
#include "device/devices.h"
#include "device/idvg.h"
#include "liberty/header.h"
#include "liberty/lef.h"
#include "liberty/library.h"
#include "spice/expand.h"
#include "spice/runner.h"
#include "idvg_support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <string>
#include <unistd.h>

namespace {

using namespace apex;

std::filesystem::path scratch(const std::string& name) {
    auto folder = std::filesystem::temp_directory_path() / ("apex-readers-" + name + "-" + std::to_string(::getpid()));
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

// The call must throw an InputError that holds part
void refused(const std::function<void()>& call, const std::string& part) {
    try {
        call();
        ADD_FAILURE() << "no InputError holding '" << part << "'";
    } catch (const InputError& error) {
        std::printf("  refused: %s\n", error.what());
        EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    }
}

void write(const std::filesystem::path& path, const std::string& text) {
    std::ofstream(path, std::ios::trunc) << text;
}

using device::testing::synthetic_table;

}  // namespace

TEST(Readers, SettingsRefuseEachBadValueJustPastItsLimit) {
    std::printf("settings: a wrong type, an unknown name, and each bound just inside and just past\n");
    auto folder = scratch("settings");
    auto file = folder / "settings.toml";
    auto reads = [&](const std::string& text) {
        write(file, text);
        return load_settings(file);
    };
    refused([&] { reads("kit = 3\n"); }, "settings.toml:1: 'kit' must be a string");
    refused([&] { reads("temp = \"hot\"\n"); }, "settings.toml:1: 'temp' must be a number");
    refused([&] { reads("model_entry = \"compact\"\n"); }, "unknown model entry 'compact'");
    refused([&] { reads("method = \"euler\"\n"); }, "unknown method 'euler'");
    EXPECT_DOUBLE_EQ(reads("reltol = 0.0999\n").reltol, 0.0999);
    refused([&] { reads("reltol = 0.1\n"); }, "reltol must lie between 0 and 0.1");
    refused([&] { reads("reltol = 0\n"); }, "reltol must lie between 0 and 0.1");
    EXPECT_DOUBLE_EQ(reads("gmin = 9.9e-7\n").gmin, 9.9e-7);
    refused([&] { reads("gmin = 1e-6\n"); }, "gmin must lie between 0 and 1e-6");
    EXPECT_DOUBLE_EQ(reads("vdd = 5.5\n").vdd, 5.5);
    refused([&] { reads("vdd = 5.51\n"); }, "vdd must lie between 0 and 5.5 V");
    refused([&] { reads("vdd = 0\n"); }, "vdd must lie between 0 and 5.5 V");
    EXPECT_EQ(reads("jobs = 0\n").jobs, 0);
    refused([&] { reads("jobs = -1\n"); }, "jobs must not be negative");

    std::printf("a kit folder without the Liberty file or the LEF\n");
    const char* saved = std::getenv("PDK_ROOT");
    std::string old = saved ? saved : "";
    ::setenv("PDK_ROOT", folder.c_str(), 1);
    Settings settings;
    refused([&] { settings.kit_liberty(); }, "kit Liberty " + folder.string());
    refused([&] { settings.kit_lef(); }, "kit LEF " + folder.string());
    if (saved)
        ::setenv("PDK_ROOT", old.c_str(), 1);
    else
        ::unsetenv("PDK_ROOT");
    std::filesystem::remove_all(folder);
}

TEST(Readers, ListsPairsAndCsvNeedTheirShape) {
    std::printf("TOML lists and pairs, probe files and CSV tables of the wrong shape\n");
    auto folder = scratch("lists");
    auto file = folder / "list.toml";
    write(file, "rising = [0.1, \"x\"]\npoints = 3\n");
    auto table = parse_toml_file(file);
    refused([&] { read_rising_list(table, "rising", file.string()); }, "list.toml:1: 'rising' holds a value that is "
                                                                       "not a number");
    refused([&] { read_positive_pairs(table, "points", file.string(), "[a, b]"); },
            "'points' must be a list of [a, b] pairs");

    write(folder / "cell_x.toml", "points = []\n");
    refused([&] { cell::probe_points("cell_x", folder); },
            "'points' must be a list of [transition_ns, load_pf] pairs");

    auto csv = folder / "rows.csv";
    write(csv, "# only a comment\n");
    refused([&] { read_number_rows(csv, "a,b"); }, "rows.csv: no header a,b");
    write(csv, "a,b\n");
    refused([&] { read_number_rows(csv, "a,b"); }, "rows.csv: no row under the header");
    write(csv, "a,b\n1,2\n");
    EXPECT_EQ(read_number_rows(csv, "a,b").rows.size(), 1u);
    std::filesystem::remove_all(folder);
}

TEST(Readers, CaseFileRefusesEachMissingOrOutOfRangeEntry) {
    std::printf("case file: every top-level value and every case field just past its limit\n");
    auto folder = scratch("cases");
    auto file = folder / "cases.toml";
    std::string head = "devices = 5\nwindows_s = [0.01, 0.1]\nsampling_s = 0.001\nseed = 1\n";
    std::string entry = "[[case]]\ndevice = \"sky130_fd_pr__pfet_01v8\"\nbias = \"nominal\"\nK = 0.8\nmu_l = -2.8\n"
                        "sigma_l = 0.1\nmu_u = -2.1\nsigma_u = 0.25\nN0 = 10\nmu_N = 0.78\nsigma_N = 1.84\n"
                        "noise_share = 0.2\n";
    auto with = [&](const std::string& from, const std::string& to) {
        std::string text = head + entry;
        text.replace(text.find(from), from.size(), to);
        return text;
    };
    auto reads = [&](const std::string& text) {
        write(file, text);
        return defect::read_mcf_cases(file);
    };
    EXPECT_EQ(reads(with("noise_share = 0.2", "noise_share = 0")).cases.size(), 1u);
    refused([&] { reads(with("devices = 5\n", "")); }, "cases.toml: 'devices' is missing");
    refused([&] { reads(with("devices = 5", "devices = \"five\"")); }, "cases.toml:1: 'devices' must be a number");
    refused([&] { reads(with("devices = 5", "devices = 0")); }, "'devices' must be a whole number of at least 1");
    refused([&] { reads(with("devices = 5", "devices = 2.5")); }, "'devices' must be a whole number of at least 1");
    refused([&] { reads(with("sampling_s = 0.001", "sampling_s = 0")); }, "'sampling_s' must be above 0");
    refused([&] { reads(with("seed = 1", "seed = -1")); }, "'seed' must be a whole number of 0 or more");
    refused([&] { reads(with("windows_s = [0.01, 0.1]", "windows_s = []")); },
            "'windows_s' must be a list of window lengths in seconds");
    refused([&] { reads(head); }, "cases.toml: no [[case]] entry");
    refused([&] { reads(head + "case = [1]\n"); }, "a case must be a table");
    refused([&] { reads(with("bias = \"nominal\"\n", "")); }, "a case needs 'device' and 'bias'");
    refused([&] { reads(with("noise_share = 0.2", "noise_share = -0.01")); }, "'noise_share' must not be negative");
    refused([&] { reads(with("mu_l = -2.8", "mu_l = nan")); }, "'mu_l' must be a number");
    std::filesystem::remove_all(folder);
}

TEST(Readers, FitInputRefusesMissingAndGarbledFiles) {
    std::printf("fit input: missing files, a negative MCF, counts that disagree, and an unknown sensing bias\n");
    auto settings = defect::read_mcf_cases("tests/cases/mcf/default.toml");
    settings.devices = 2;
    settings.windows_s = {0.1, 1};
    defect::McfCase entry = settings.cases.at(0);
    auto table = synthetic_table(entry.device, 1.8);
    auto folder = scratch("fit-input");
    std::string stem = (folder / (entry.device + "." + entry.bias)).string();
    std::string good = "instance,window_s,mcf_a,active,step_sum_a\n0,0.1,1e-8,1,0\n1,0.1,2e-8,1,0\n0,1,3e-8,1,0\n"
                       "1,1,4e-8,1,0\n";
    std::string traces = "instance,noise_a,two_level_step_a\n0,1e-9,0\n1,1e-9,0\n";
    auto reads = [&](const std::string& samples, const std::string& readings) {
        std::filesystem::remove(stem + ".csv");
        std::filesystem::remove(stem + ".traces.csv");
        if (!samples.empty())
            write(stem + ".csv", samples);
        if (!readings.empty())
            write(stem + ".traces.csv", readings);
        return defect::read_fit_input(folder, settings, entry, table);
    };
    EXPECT_EQ(reads(good, traces).noise_a.size(), 2u);
    refused([&] { reads("", traces); }, ".csv is missing; `apex-drift mcf` writes it");
    refused([&] { reads(good, ""); }, ".traces.csv is missing; `apex-drift mcf` writes it");
    std::string negative = good;
    negative.replace(negative.find("2e-8"), 4, "-2e-8");
    refused([&] { reads(negative, traces); }, ".csv:3: an MCF below 0");
    refused([&] { reads(good.substr(0, good.rfind("1,1,4e-8")), traces); }, "1 samples of window 1.000000 s where "
                                                                           "the case file has 2 devices");
    refused([&] { reads(good, "instance,noise_a,two_level_step_a\n0,1e-9,0\n"); }, "hold 1 devices, not 2");
    refused([&] { reads(good, "instance,noise_a,two_level_step_a\n0,1e-9,0\n0,1e-9,0\n"); },
            ".traces.csv:3: expected device");

    std::printf("the fit's own input: too few windows or samples, no noise, an unknown bias\n");
    defect::FitInput input = defect::fit_input_frame(settings, entry, table);
    for (auto& window : input.mcf_a)
        window.assign(10, 1e-8);
    input.noise_a = {1e-9};
    defect::FitInput fewer = input;
    fewer.mcf_a.pop_back();
    refused([&] { defect::fit_case(fewer); }, "the fit needs MCF samples for every window");
    defect::FitInput short_window = input;
    short_window.mcf_a[1].pop_back();
    refused([&] { defect::fit_case(short_window); }, "a window holds fewer than 10 MCF samples");
    defect::FitInput silent = input;
    silent.noise_a.clear();
    refused([&] { defect::fit_case(silent); }, "no noise estimate");
    defect::FitInput sideways = input;
    sideways.bias = "sideways";
    refused([&] { defect::fit_case(sideways); }, "no sensing bias named sideways");
    defect::McfCase unknown = entry;
    unknown.bias = "sideways";
    refused([&] { defect::run_case(settings, unknown, table); }, "no sensing bias named sideways");
    std::filesystem::remove_all(folder);
}

TEST(Readers, IdvgTableRefusesPointsOffTheSweep) {
    std::printf("Id-Vg table file: a negative current and a gate voltage off the 1 mV sweep are refused\n");
    Settings settings;
    const auto& device = device::find_device("sky130_fd_pr__nfet_01v8");
    auto table = synthetic_table(device.name, device.nominal_vgs);
    auto folder = scratch("idvg");
    auto file = folder / "table.csv";
    std::string text = device::idvg_csv(table, "unit test", device::idvg_conditions(settings, device));
    write(file, text);
    EXPECT_EQ(device::read_idvg_csv(file, device, settings).vg.size(), table.vg.size());

    auto changed = [&](std::size_t point, double vg, double id) {
        device::IdvgTable copy = table;
        copy.vg[point] = vg;
        copy.id[point] = id;
        write(file, device::idvg_csv(copy, "unit test", device::idvg_conditions(settings, device)));
        return device::read_idvg_csv(file, device, settings);
    };
    refused([&] { changed(5, table.vg[5], -1e-12); }, "table.csv: point 5 is not a finite voltage and current");
    refused([&] { changed(5, table.vg[5] + 0.4e-3, table.id[5]); }, "table.csv: point 5 is not at 0.005 V");
    std::filesystem::remove_all(folder);
}

TEST(Readers, LefSizeMustBeTwoPositiveDimensions) {
    std::printf("LEF: a SIZE without BY, a dimension that is not a number, and a macro without SIZE\n");
    auto folder = scratch("lef");
    auto file = folder / "cells.lef";
    auto area = [&](const std::string& macro) {
        write(file, "VERSION 5.7 ;\nMACRO cell_a\n  CLASS CORE ;\n" + macro + "END cell_a\nEND LIBRARY\n");
        return liberty::lef_area(file, "cell_a");
    };
    EXPECT_DOUBLE_EQ(area("  SIZE 1.38 BY 2.72 ;\n"), 1.38 * 2.72);
    refused([&] { area("  SIZE 1.38 2.72 ;\n"); }, "cells.lef:4: SIZE of cell_a is not 'SIZE W BY H ;'");
    refused([&] { area("  SIZE 1.3x8 BY 2.72 ;\n"); }, "SIZE of cell_a has a bad dimension '1.3x8'");
    refused([&] { area("  SIZE 1.38 BY 0 ;\n"); }, "SIZE of cell_a has a bad dimension '0'");
    refused([&] { area(""); }, "cells.lef:2: MACRO cell_a has no SIZE line");
    std::filesystem::remove_all(folder);
}

TEST(Readers, LibraryTablesNeedIndexesAndFiniteValues) {
    std::printf("written Liberty read back: a table without its index, a value that is not finite, a timing group "
                "without its pin, and a cell that is not there\n");
    auto folder = scratch("library");
    auto file = folder / "cells.lib";
    std::string table;
    for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
        table += std::string(name) + " (t) { index_1 (\"0.1, 0.2\"); index_2 (\"0.01, 0.02\"); values (\"1, 2\", "
                 "\"3, 4\"); }\n";
    auto library = [&](const std::string& timing) {
        return "library (x) {\n  cell (cell_a) {\n    pin (A) { direction : input; capacitance : 0.002; }\n"
               "    pin (Y) {\n      direction : output;\n      function : \"!A\";\n      timing () {\n" +
               timing + "\n      }\n    }\n  }\n}\n";
    };
    auto reads = [&](const std::string& timing) {
        write(file, library(timing));
        return liberty::read_library_arcs(file);
    };
    std::string complete = "related_pin : \"A\"; timing_sense : negative_unate; " + table;
    EXPECT_EQ(reads(complete).at(0).arcs.size(), 1u);
    std::string no_index = complete;
    no_index.replace(no_index.find("index_1 (\"0.1, 0.2\"); "), 23, "");
    refused([&] { reads(no_index); }, "cell_rise needs its own index_1, index_2 and values");
    std::string infinite = complete;
    infinite.replace(infinite.find("\"3, 4\""), 6, "\"3, nan\"");
    refused([&] { reads(infinite); }, "cells.lib:8: cell_rise holds a value that is not a finite number");
    refused([&] { reads("timing_sense : negative_unate; " + table); }, "timing group needs related_pin and "
                                                                       "timing_sense");
    write(file, library(complete));
    refused([&] { liberty::read_library_arcs(file, {"cell_a", "cell_b"}); }, "cells.lib: the library has no cell "
                                                                                 "cell_b");
    std::filesystem::remove_all(folder);
}

TEST(Readers, GridOfACellTheKitLacksOrOfOnePoint) {
    std::printf("cell grid: a cell that the kit header lacks, and kit axes of one point\n");
    Settings settings;
    auto header = liberty::read_kit_header(settings.kit_liberty(), {"sky130_fd_sc_hd__inv_4"});
    refused([&] { cell::cell_grid(header, "sky130_fd_sc_hd__nor3_1", ""); },
            "kit header has no axes for sky130_fd_sc_hd__nor3_1");
    cell::CellRecord record;
    record.netlist.name = "sky130_fd_sc_hd__nor3_1";
    spice::Runner runner;
    refused([&] { cell::refine_grid(settings, header, {record}, 0, runner); },
            "kit header has no axes for sky130_fd_sc_hd__nor3_1");
    liberty::KitHeader narrow = header;
    narrow.cells.at(0).index_1.resize(1);
    refused([&] { cell::cell_grid(narrow, "sky130_fd_sc_hd__inv_4", ""); },
            "kit axes of sky130_fd_sc_hd__inv_4 hold fewer than two points");
}

TEST(Readers, KitHeaderRefusesEachGarbledPart) {
    std::printf("Liberty header: each unit, the load unit, a template, the cell's first cell_rise, the operating "
                "conditions, the voltage map and the templates, on edited copies of the committed sample\n");
    const std::string sample = read_file("lib/tt_025C_1v80.lib");
    const std::string inv_4 = "sky130_fd_sc_hd__inv_4";
    auto folder = scratch("header");
    auto file = folder / "edited.lib";
    auto reads = [&](const std::string& text) {
        write(file, text);
        return liberty::read_kit_header(file, {inv_4});
    };
    auto edited = [&](const std::string& from, const std::string& to) {
        std::string text = sample;
        auto at = text.find(from);
        EXPECT_NE(at, std::string::npos) << from;
        if (at != std::string::npos)
            text.replace(at, from.size(), to);
        return text;
    };
    auto everywhere = [&](std::string text, const std::string& from, const std::string& to) {
        for (auto at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
            text.replace(at, from.size(), to);
        return text;
    };
    EXPECT_EQ(reads(sample).cells.at(0).cell, inv_4);
    refused([&] { reads(edited("time_unit : \"1ns\"", "time_unit : \"ns\"")); },
            "edited.lib:4: time_unit \"ns\" is not a number followed by a unit");
    refused([&] { reads(edited("capacitive_load_unit (1, \"pf\")", "capacitive_load_unit (1)")); },
            "edited.lib:9: capacitive_load_unit needs a scale and a unit");
    refused([&] { reads(edited("        variable_1 : \"related_pin_transition\";\n", "")); },
            "lu_table_template 'constraint_3_0_1' has no variable_1");
    refused([&] { reads(edited("default_operating_conditions : \"tt_025C_1v80\"",
                               "default_operating_conditions : \"ss_100C_1v60\"")); },
            "no operating_conditions group named 'ss_100C_1v60'");
    refused([&] { reads(edited("voltage_map (\"VSS\", 0)", "voltage_map (\"VSS\")")); },
            "edited.lib:22: voltage_map needs a name and a voltage");
    refused([&] { reads(edited("voltage_map (\"VSS\", 0)", "voltage_map (\"VSS\", \"0, 1\")")); },
            "edited.lib:22: voltage_map needs one voltage");
    std::string no_map = sample;
    for (auto at = no_map.find("    voltage_map ("); at != std::string::npos; at = no_map.find("    voltage_map ("))
        no_map.erase(at, no_map.find('\n', at) - at + 1);
    refused([&] { reads(no_map); }, "edited.lib: library has no voltage_map attribute");
    refused([&] { reads(everywhere(everywhere(sample, "lu_table_template (", "table_template ("),
                                   "power_lut_template (", "power_template (")); },
            "edited.lib: library has no lu_table_template group");
    refused([&] { reads("cell (cell_a) {\n}\n"); }, "edited.lib:1: expected a library group, found 'cell'");

    std::printf("the cell's first cell_rise: missing, on an unknown template, and with no index_1 anywhere\n");
    auto cell_start = sample.find("cell (\"" + inv_4 + "\")");
    ASSERT_NE(cell_start, std::string::npos);
    auto in_cell = [&](const std::string& from, const std::string& to) {
        return sample.substr(0, cell_start) + everywhere(sample.substr(cell_start), from, to);
    };
    refused([&] { reads(in_cell("cell_rise (", "cell_ryse (")); }, "cell " + inv_4 + " has no cell_rise table on an "
                                                                   "output pin");
    refused([&] { reads(in_cell("cell_rise (\"del_1_13_15\")", "cell_rise (\"del_9_9_9\")")); },
            "uses template 'del_9_9_9', which the library does not define");
    refused([&] { reads(everywhere(sample, "index_1 (", "index_7 (")); }, "cell_rise of " + inv_4 + " has no index_1");
    std::filesystem::remove_all(folder);
}

TEST(Readers, ExtractedNetlistNeedsItsSubcircuitAndTransistors) {
    std::printf("extracted netlist: missing file, missing subcircuit, short line, bad size, no transistor, two "
                "outputs\n");
    auto folder = scratch("netlist");
    auto file = folder / "cell.spice";
    auto reads = [&](const std::string& text) {
        write(file, text);
        return cell::read_netlist(file, "cell_a");
    };
    std::string good = ".subckt cell_a A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                       "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n";
    EXPECT_EQ(reads(good).outputs, (std::vector<std::string>{"Y"}));
    refused([&] { cell::read_netlist(folder / "none.spice", "cell_a"); }, "none.spice is missing");
    refused([&] { reads(".subckt cell_b A Y\n.ends\n"); }, "has no subcircuit cell_a");
    refused([&] { reads(".subckt cell_a A VGND VNB VPB VPWR Y\nX0 Y A VGND\n.ends\n"); },
            "cell.spice:2: transistor line is short");
    refused([&] { reads(".subckt cell_a A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet w=0.6q l=0.15\n.ends\n"); },
            "cannot read size w=0.6q");
    refused([&] { reads(".subckt cell_a A VGND VNB VPB VPWR Y\nC0 Y VGND 1f\n.ends\n"); }, "has no transistor in "
                                                                                           "cell_a");
    refused([&] { reads(".subckt cell_a A VGND VNB VPB VPWR Y Z\nX0 Y A VGND VNB nfet w=0.65 l=0.15\n"
                        "X1 Z A VPWR VPB pfet w=1 l=0.15\n.ends\n"); },
            "cell cell_a has 2 outputs");
    std::filesystem::remove_all(folder);
}

TEST(Readers, LawsRefuseANonFiniteMode) {
    std::printf("a shift law whose mode is not finite is refused, as a case file cannot write it\n");
    defect::ShiftLaw law{0.8, -2.8, 0.1, -2.1, 0.25};
    law.validate("law");
    law.mu_lower = std::nan("");
    refused([&] { law.validate("law"); }, "law: mu_l must be a finite number");
}

TEST(Readers, TomlFileThatCannotBeReadNamesIt) {
    std::printf("a TOML path that is a folder, or no file at all, is refused with its name\n");
    auto folder = scratch("toml-folder");
    refused([&] { parse_toml_file(folder); }, folder.string() + " is not a file");
    refused([&] { load_settings(folder); }, folder.string() + " is not a file");
    refused([&] { parse_toml_file(folder / "none.toml"); }, (folder / "none.toml").string());
    std::filesystem::remove_all(folder);
}

TEST(Readers, DeckExpansionNamesWhatItCannotLoad) {
    std::printf("cache key: a missing include, an include without a file and a missing .lib section are refused\n");
    auto folder = scratch("expand");
    write(folder / "models.lib", ".lib tt\n.model n nmos\n.endl\n");
    EXPECT_NE(spice::expand_for_key("* deck\n.lib \"models.lib\" tt\n", folder).find("* lib "), std::string::npos);
    refused([&] { spice::expand_for_key("* deck\n.include \"parts.inc\"\n", folder); },
            "model or netlist file parts.inc is missing");
    refused([&] { spice::expand_for_key("* deck\n.include\n", folder); }, "an .include without a file: .include");
    refused([&] { spice::expand_for_key("* deck\n.lib models.lib ff\n", folder); },
            "section ff is missing from " + (folder / "models.lib").string());
    std::filesystem::remove_all(folder);
}
