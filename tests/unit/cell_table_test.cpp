// Table decks and grids
#include "cell/characterize.h"
#include "cell/truth.h"
#include "common/error.h"
#include "liberty/header.h"
#include "liberty/library.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <set>
#include <unistd.h>

namespace {

using namespace apex;
using namespace apex::cell;

const std::string inv_4 = "sky130_fd_sc_hd__inv_4";

}  // namespace

TEST(CellTable, RetryScaleLeavesNumbersAlone) {
    std::printf("inv_4 on a 2x2 grid at stop scale 1 and 4: equal within 0.1 %% or 0.05 ps\n");
    Settings settings;
    auto header = liberty::read_kit_header(settings.kit_liberty(), {inv_4});
    auto path = settings.netlist(inv_4);

    CellRecord record;
    record.netlist = read_netlist(path, inv_4);
    record.netlist_path = path;
    spice::RunnerOptions options;
    options.use_cache = false;
    spice::Runner runner(options);
    auto truth = read_truth(record.netlist, runner.run({truth_job(settings, record.netlist, path)})[0], settings.vdd);
    record.truth = truth.table;
    record.output_resistance = truth.output_resistance;
    auto group = arc_groups(record.truth).at(0);

    Grid grid{"del_1_7_7", {0.0531329, 0.282311}, {0.00520193, 0.0541202}};
    auto normal = table_job(settings, header, record, grid_points(grid), group, group.side_states.at(0), "retry_scale.1");
    auto stretched = normal;
    stretched.name = "retry_scale.4";
    stretched.fields["STOP_SCALE"] = "4";
    auto results = runner.run({normal, stretched});

    for (const auto& [name, value] : results[0].measures) {
        if (name.rfind("charge", 0) == 0)
            continue;
        double other = results[1].at(name);
        std::printf("  %-16s %.4f ps and %.4f ps\n", name.c_str(), value * 1e12, other * 1e12);
        EXPECT_LE(std::fabs(value - other), std::max(1e-3 * std::fabs(value), 0.05e-12)) << name;
    }
}

TEST(CellTable, GridFileMustExistNameItsCellAndRise) {
    std::printf("grid file: one point or a falling axis is refused, two rising points are read\n");
    Settings settings;
    auto header = liberty::read_kit_header(settings.kit_liberty(), {inv_4});
    auto folder = std::filesystem::temp_directory_path() / ("apex-drift-grid-" + std::to_string(::getpid()));
    std::filesystem::create_directories(folder);
    auto file = folder / (inv_4 + ".toml");

    std::string named = "cell = \"" + inv_4 + "\"\n";
    std::ofstream(file) << named << "input_transition_ns = [0.01]\noutput_load_pf = [0.001, 0.01]\n";
    EXPECT_THROW(cell_grid(header, inv_4, folder), InputError);
    std::ofstream(file) << named << "input_transition_ns = [0.01, 0.005]\noutput_load_pf = [0.001, 0.01]\n";
    EXPECT_THROW(cell_grid(header, inv_4, folder), InputError);
    std::ofstream(file) << named << "input_transition_ns = [0.01, 0.02]\noutput_load_pf = [0.001, 0.01]\n";
    auto grid = cell_grid(header, inv_4, folder);
    EXPECT_EQ(grid.slews_ns, (std::vector<double>{0.01, 0.02}));
    EXPECT_EQ(grid.loads_pf, (std::vector<double>{0.001, 0.01}));

    std::printf("a grid file of another cell is refused\n");
    std::ofstream(file) << "cell = \"sky130_fd_sc_hd__nor3_1\"\ninput_transition_ns = [0.01, 0.02]\n"
                        << "output_load_pf = [0.001, 0.01]\n";
    EXPECT_THROW(cell_grid(header, inv_4, folder), InputError);

    std::printf("no grid file is refused; an empty folder name asks for the kit's seven points\n");
    std::filesystem::remove(file);
    EXPECT_THROW(cell_grid(header, inv_4, folder), InputError);
    EXPECT_EQ(cell_grid(header, inv_4, "").slews_ns.size(), 7u);
    std::filesystem::remove_all(folder);
}

TEST(CellTable, RefinedGridsGetTemplatesOfTheirSize) {
    std::printf("template names of refined sizes, and ABC reading the sample library with them\n");
    EXPECT_EQ(sized_template_name("del_1_7_7", 13, 15), "del_1_13_15");
    EXPECT_EQ(sized_template_name("delay", 13, 15), "delay_13_15");
    EXPECT_EQ(sized_template_name("del_x_7", 9, 8), "del_x_7_9_8");

    // ABC asserts on a table whose index length differs from its template's
    std::string command = "yosys-abc -c 'read_lib -w lib/tt_025C_1v80.lib' 2>&1";
    FILE* pipe = ::popen(command.c_str(), "r");
    ASSERT_NE(pipe, nullptr);
    std::string output;
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    int status = ::pclose(pipe);
    EXPECT_EQ(status, 0) << output;
    auto cells = liberty::read_library_arcs("lib/tt_025C_1v80.lib").size();
    EXPECT_NE(output.find("has " + std::to_string(cells) + " cells (0 skipped"), std::string::npos) << output;
}

class SampleArcGroups : public ::testing::TestWithParam<std::string> {};

TEST_P(SampleArcGroups, HoldsExactlyTheGroupsOfTheTruthDeck) {
    const std::string name = GetParam();
    std::printf("the committed sample holds exactly the arc groups that the truth deck of %s finds\n", name.c_str());
    auto cells = liberty::read_library_arcs("lib/tt_025C_1v80.lib");
    auto written = std::find_if(cells.begin(), cells.end(), [&](const auto& cell) { return cell.name == name; });

    // A cell left out of the library must stand pending by name
    if (written == cells.end()) {
        std::ifstream pending("signoff/pending");
        std::string line, key = "apex-drift:liberty:" + name + "/tt/present";
        bool listed = false;
        while (std::getline(pending, line))
            listed |= line.rfind(key + " ", 0) == 0;
        EXPECT_TRUE(listed) << name << " is neither in the sample nor pending as " << key;
        return;
    }

    Settings settings;
    spice::Runner runner;
    auto records = prepare_cells(settings, {name}, runner);
    std::set<std::string> truth, groups, conditional;
    std::multiset<std::string> written_conditional;
    std::size_t defaults = 0;
    for (const auto& timing : timing_groups(records[0].groups)) {
        std::string group = timing_group_name(records[0].groups, timing);
        (timing.state < 0 ? truth : conditional).insert(group);
    }
    for (const auto& arc : written->arcs) {
        std::string group = arc.related_pin + " " + arc.timing_sense;
        if (arc.when.empty()) {
            groups.insert(group);
            ++defaults;
        } else {
            written_conditional.insert(group + " when " + arc.when);
        }
    }
    std::string list;
    for (const auto& group : truth)
        list += " [" + group + "]";
    for (const auto& group : conditional)
        list += " [" + group + "]";
    std::printf("  truth deck:%s\n", list.c_str());
    EXPECT_EQ(groups, truth);
    EXPECT_EQ(defaults, truth.size()) << "a default group is written twice";

    // Each conditional group is written once, or stands pending by name after a miss
    std::ifstream pending("signoff/pending");
    std::string rows((std::istreambuf_iterator<char>(pending)), std::istreambuf_iterator<char>());
    for (const auto& group : conditional) {
        auto count = written_conditional.count(group);
        std::string pin = group.substr(0, group.find(' '));
        std::string rest = group.substr(group.find(' ') + 1);
        std::string sense = rest.substr(0, rest.find(' '));
        std::string when = rest.substr(rest.rfind(' ') + 1);
        std::string key = "arc:" + name + "/tt/" + pin + "/" + sense + "/" + when;
        bool listed = rows.find("\n" + key + " ") != std::string::npos || rows.rfind(key + " ", 0) == 0;
        EXPECT_TRUE(count == 1 || (count == 0 && listed)) << group << " is written " << count << " times"
                                                           << (listed ? " and pending" : "");
    }
    for (const auto& group : written_conditional)
        EXPECT_TRUE(conditional.count(group)) << group << " is no side state that the truth deck finds";
}

INSTANTIATE_TEST_SUITE_P(FiveCells, SampleArcGroups, ::testing::ValuesIn(known_cells()),
                         [](const auto& info) { return info.param.substr(info.param.find("__") + 2); });

TEST(CellTable, XorSensesEachDriveTheirOwnSideState) {
    std::printf("xor2_1: each sense of each pin is characterized with the other input at its own level\n");
    Settings settings;
    const std::string xor2 = "sky130_fd_sc_hd__xor2_1";
    auto header = liberty::read_kit_header(settings.kit_liberty(), {xor2});
    spice::Runner runner;
    auto records = prepare_cells(settings, {xor2}, runner);
    ASSERT_EQ(records[0].groups.size(), 4u);
    for (const auto& group : records[0].groups) {
        ASSERT_EQ(group.side_states.size(), 1u);
        std::string other = group.related_pin == "A" ? "B" : "A";
        auto job = table_job(settings, header, records[0], {{0.1, 0.01}}, group, group.side_states[0], "xor_deck");

        // Rising A raises X with B low and lowers it with B high
        std::string level = group.sense == Sense::positive_unate ? "0" : spice::number(settings.vdd);
        std::string expected = "Vside_" + node_of(other) + " " + node_of(other) + " 0 " + level + "\n";
        std::printf("  %s %s: %s", group.related_pin.c_str(), sense_name(group.sense),
                    job.fields.at("SIDE_SOURCES").c_str());
        EXPECT_EQ(job.fields.at("SIDE_SOURCES"), expected);
        EXPECT_EQ(job.fields.at("EDGE1"), group.sense == Sense::positive_unate ? "rise" : "fall");
    }
}
