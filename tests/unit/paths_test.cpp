// Timed paths: STA report, netlist, vector search, bound, worst path and the two figures checked by hand
#include "cell/characterize.h"
#include "cell/netlist.h"
#include "common/error.h"
#include "common/files.h"
#include "common/settings.h"
#include "common/text.h"
#include "liberty/header.h"
#include "liberty/library.h"
#include "paths/timed.h"
#include "spice/deck.h"
#include "spice/fields.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <sstream>
#include <unistd.h>

namespace {

using namespace apex;
using namespace apex::paths;

const std::string sample = "lib/tt_025C_1v80.lib";
const std::string inv_4 = "sky130_fd_sc_hd__inv_4";

std::filesystem::path scratch(const std::string& name) {
    auto folder = std::filesystem::temp_directory_path() / ("apex-paths-" + name + "-" + std::to_string(::getpid()));
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

// STA's report of three_gates on the committed sample, made once
const std::filesystem::path& three_gates_report() {
    static std::filesystem::path report;
    if (report.empty()) {
        auto folder = scratch("three-gates");
        auto constraints = read_constraints("tests/cases/paths/three_gates.toml");
        run_sta("sta/paths.tcl", sample, constraints, folder / "report.txt", folder / "sta.log");
        report = folder / "report.txt";
    }
    return report;
}

// One a21oi_2 with A2 high and B1 low, an inverter from A1
Design constants_design() {
    return parse_design("module constants (a, y);\n  input a;\n  output y;\n"
                        "  sky130_fd_sc_hd__a21oi_2 u1 (.A1(a), .A2(1'h1), .B1(1'h0), .Y(y));\nendmodule\n",
                        "constants", "constants.v");
}

Design three_gates() {
    return read_design("tests/cases/paths/three_gates.v", "three_gates");
}

Logic sample_logic() {
    return logic_of(liberty::read_library_arcs(sample));
}

// Run work and print the InputError that it throws; true when it threw one
template <class Work>
bool refused(Work work) {
    try {
        work();
    } catch (const InputError& error) {
        std::printf("  %s\n", error.what());
        return true;
    }
    return false;
}

// A path through one instance u1 from input start to output end, with times left at zero but the arrival
StaPath single_stage(const std::string& cell, const std::string& input_pin, const std::string& start, Edge input,
                     Edge output, double arrival = 0) {
    StaPath path;
    path.startpoint = start;
    path.endpoint = "y";
    path.start_edge = input;
    path.end_edge = output;
    path.arrival = arrival;
    StaStage stage;
    stage.instance = "u1";
    stage.cell = cell;
    stage.input_pin = input_pin;
    stage.output_pin = cell == "sky130_fd_sc_hd__xor2_1" ? "X" : "Y";
    stage.input_edge = input;
    stage.output_edge = output;
    path.stages = {stage};
    return path;
}

// One inv_4 between ports a and y at 0.3 ns and 50 fF, with what its path and table decks need
struct OneStageBench {
    Settings settings;
    liberty::KitHeader header = liberty::read_kit_header(settings.kit_liberty(), {inv_4});
    spice::Runner runner;
    std::vector<cell::CellRecord> records = cell::prepare_cells(settings, {inv_4}, runner);
    Design design = read_design("tests/cases/paths/one_stage.v", "one_stage");
    Constraints constraints{"one_stage", "tests/cases/paths/one_stage.v", 0.3, 0.05, 1};
    std::map<std::string, CellView> views = {{inv_4, {records[0].netlist, records[0].netlist_path}}};
};

TimedPath timed(const std::string& endpoint, double error_pct, bool was_timed = true) {
    TimedPath path;
    path.path.startpoint = "a";
    path.path.endpoint = endpoint;
    path.timed = was_timed;
    path.error_pct = error_pct;
    return path;
}

}  // namespace

TEST(PathsBound, TenPercentPassesAndJustOverFails) {
    std::printf("the bound is at most 10 %%: 10.00 passes, 10.01 fails\n");
    EXPECT_TRUE(within_path_bound(10.00));
    EXPECT_FALSE(within_path_bound(10.01));
    EXPECT_TRUE(within_path_bound(0.0));

    std::printf("the error is |STA - ngspice| / ngspice, slow or fast alike\n");
    EXPECT_NEAR(path_error_pct(1.1, 1.0), 10.0, 1e-9);
    EXPECT_NEAR(path_error_pct(0.9, 1.0), 10.0, 1e-9);
    EXPECT_TRUE(within_path_bound(path_error_pct(1.1, 1.0)));
    EXPECT_FALSE(within_path_bound(path_error_pct(1.1001, 1.0)));
    EXPECT_FALSE(within_path_bound(path_error_pct(0.8999, 1.0)));
    EXPECT_THROW(path_error_pct(1.0, 0.0), RunError);
    EXPECT_THROW(path_error_pct(1.0, -0.5), RunError);
    EXPECT_THROW(path_error_pct(std::nan(""), 1.0), RunError);
}

TEST(PathsWorst, SameWhicheverOrderTheErrorsComeIn) {
    std::printf("unequal errors in both orders give the same worst path; a false path never counts\n");
    std::vector<TimedPath> forward = {timed("y", 3.0), timed("z", 5.5), timed("w", 40.0, false), timed("v", 1.0)};
    std::vector<TimedPath> backward(forward.rbegin(), forward.rend());
    EXPECT_EQ(worst_path(forward).path.endpoint, "z");
    EXPECT_EQ(worst_path(backward).path.endpoint, "z");
    EXPECT_DOUBLE_EQ(worst_path(backward).error_pct, 5.5);

    std::printf("equal errors: the first is kept\n");
    std::vector<TimedPath> equal = {timed("y", 2.0), timed("z", 2.0)};
    EXPECT_EQ(worst_path(equal).path.endpoint, "y");

    std::printf("no timed path is an error, not a pass\n");
    EXPECT_THROW(worst_path({timed("y", 0.0, false)}), RunError);
    EXPECT_THROW(worst_path({}), RunError);
}

TEST(StaReport, ReadsEveryPathOfThreeGates) {
    std::printf("OpenSTA on three_gates with the committed sample: paths, stages, edges and loads\n");
    auto paths = read_sta_report(three_gates_report());
    ASSERT_EQ(paths.size(), 14u);
    const StaPath& first = paths[0];
    EXPECT_EQ(first.startpoint, "a");
    EXPECT_EQ(first.endpoint, "y");
    EXPECT_EQ(first.start_edge, Edge::fall);
    EXPECT_EQ(first.end_edge, Edge::rise);
    EXPECT_DOUBLE_EQ(first.input_slew, 0.1);
    ASSERT_EQ(first.stages.size(), 2u);
    EXPECT_EQ(first.stages[0].instance, "u1");
    EXPECT_EQ(first.stages[0].input_pin, "A");
    EXPECT_EQ(first.stages[0].output_pin, "Y");
    EXPECT_EQ(first.stages[0].output_edge, Edge::rise);
    EXPECT_EQ(first.stages[1].cell, "sky130_fd_sc_hd__xor2_1");
    EXPECT_DOUBLE_EQ(first.stages[1].load, 0.005);
    EXPECT_DOUBLE_EQ(first.stages[1].input_slew, first.stages[0].output_slew);
    EXPECT_NEAR(first.stages[0].delay + first.stages[1].delay, first.arrival, 2e-5);
}

TEST(StaReport, MissingEmptyOrGarbledReportFails) {
    auto folder = scratch("garbled");
    std::string text = read_file(three_gates_report());

    std::printf("a missing and an empty report\n");
    EXPECT_THROW(read_sta_report(folder / "none.txt"), InputError);
    write_atomic(folder / "empty.txt", "\n  \n");
    EXPECT_THROW(read_sta_report(folder / "empty.txt"), InputError);

    // Replace the first line that holds what, and expect the file and line in the message
    auto garbled = [&](const std::string& what, const std::string& by) {
        auto at = text.find(what);
        EXPECT_NE(at, std::string::npos) << what;
        std::string copy = text;
        copy.replace(at, what.size(), by);
        return refused([&] {
            try {
                parse_sta_report(copy, "garbled.txt");
            } catch (const InputError& error) {
                EXPECT_NE(std::string(error.what()).find("garbled.txt:"), std::string::npos);
                throw;
            }
        });
    };
    std::printf("lines that the reader does not know, or that do not add up\n");
    EXPECT_TRUE(garbled("u2/X (sky130_fd_sc_hd__xor2_1)", "u2 X sky130_fd_sc_hd__xor2_1"));
    EXPECT_TRUE(garbled("Path Type: max", "Path Type: min"));
    EXPECT_TRUE(garbled("data arrival time", "data arrival tme"));

    // The arrival at u1/Y moved by 1 ps, so that the path no longer adds up
    auto mark = text.find(" ^ u1/Y");
    ASSERT_NE(mark, std::string::npos);
    auto begin = text.find_last_of(" \t", mark - 1) + 1;
    std::string arrival = text.substr(begin, mark - begin);
    char moved[32];
    std::snprintf(moved, sizeof moved, "%.6f", std::stod(arrival) + 0.001);
    EXPECT_TRUE(garbled(arrival + " ^ u1/Y", std::string(moved) + " ^ u1/Y"));
    EXPECT_TRUE(garbled("^ u1/Y", "u1/Y"));
    EXPECT_TRUE(garbled("v u1/A", "^ u1/A"));
    EXPECT_TRUE(garbled("a (in)", "b (in)"));
    EXPECT_TRUE(garbled("Startpoint: a (input port", "Startpoint: a (register"));
    EXPECT_TRUE(garbled("slack (MET)", "slack (UNKNOWN)"));

    std::printf("a report cut inside a path\n");
    std::string cut = text.substr(0, text.find("data arrival time"));
    EXPECT_THROW(parse_sta_report(cut, "cut.txt"), InputError);
    EXPECT_THROW(parse_sta_report("Warning: no paths\n", "warning.txt"), InputError);
}

TEST(PathsDesign, ReadsPortsInstancesAndAliases) {
    std::printf("buses low bit first, assign aliases resolved to the port, constants kept\n");
    std::string text = "module top (a, y, z);\n"
                       "  input [1:0] a;\n  output y;\n  output z;\n  wire [1:0] inner;\n  wire n;\n"
                       "  sky130_fd_sc_hd__inv_4 u1 (.A(a[1]), .Y(n));\n"
                       "  sky130_fd_sc_hd__nor3_1 u2 (.A(inner[0]), .B(1'h0), .C(n), .Y(y));\n"
                       "  sky130_fd_sc_hd__inv_4 u3 (.A(a[0]), .Y(z));\n"
                       "  assign { inner[1], inner[0] } = { n, a[0] };\n"
                       "endmodule\n";
    Design design = parse_design(text, "top", "top.v");
    EXPECT_EQ(design.inputs, (std::vector<std::string>{"a[0]", "a[1]"}));
    EXPECT_EQ(design.outputs, (std::vector<std::string>{"y", "z"}));
    ASSERT_EQ(design.instances.size(), 3u);
    EXPECT_EQ(design.instances[1].pins.at("A"), "a[0]");
    EXPECT_EQ(design.instances[1].pins.at("B"), constant_low);

    std::printf("garbled statements, unknown nets and wrong widths fail with the line\n");
    auto fails = [&](const std::string& from, const std::string& to) {
        std::string copy = text;
        copy.replace(copy.find(from), from.size(), to);
        return refused([&] { parse_design(copy, "top", "top.v"); });
    };
    EXPECT_TRUE(fails(".A(a[1])", ".A(a[2])"));
    EXPECT_TRUE(fails(".A(a[1])", ".A(a)"));
    EXPECT_TRUE(fails(".A(a[1])", ".A(missing)"));
    EXPECT_TRUE(fails("  wire n;\n", "  always @(*) n = 1;\n"));
    EXPECT_TRUE(fails("{ n, a[0] }", "{ n }"));
    EXPECT_TRUE(fails("endmodule\n", ""));
    EXPECT_TRUE(fails(".C(n)", ".C(n), .C(n)"));
    EXPECT_THROW(parse_design(text, "other", "top.v"), InputError);
    EXPECT_THROW(read_design("tests/cases/paths/none.v", "top"), InputError);
}

TEST(PathsDesign, StageThatTheNetlistLacksFails) {
    std::printf("a path through an instance, pin or net that the netlist does not hold is refused\n");
    auto paths = read_sta_report(three_gates_report());
    Design design = three_gates();
    EXPECT_EQ(path_nets(design, paths[0]), (std::vector<std::string>{"a", "n1", "y"}));

    auto changed = [&](auto edit) {
        StaPath path = paths[0];
        edit(path);
        return refused([&] { path_nets(design, path); });
    };
    EXPECT_TRUE(changed([](StaPath& p) { p.stages[1].instance = "u9"; }));
    EXPECT_TRUE(changed([](StaPath& p) { p.stages[1].input_pin = "B"; }));
    EXPECT_TRUE(changed([](StaPath& p) { p.stages[0].output_pin = "Q"; }));
    EXPECT_TRUE(changed([](StaPath& p) { p.stages[0].cell = "sky130_fd_sc_hd__nor3_1"; }));
    EXPECT_TRUE(changed([](StaPath& p) { p.endpoint = "z"; }));
    EXPECT_TRUE(changed([](StaPath& p) { p.startpoint = "b"; }));
}

TEST(PathsSensitize, ThreeGatesByHand) {
    auto paths = read_sta_report(three_gates_report());
    Design design = three_gates();
    Logic logic = sample_logic();

    // a falls, u1 raises n1, and u2 passes it with B low: b = 0 and c free, so vectors (a, b, c) = 1 0 0 and
    // 1 0 1 sensitize, and the lower is vector 1
    std::printf("a fall to y rise: b low, c free; the lower of the two vectors is taken\n");
    const StaPath& to_y = paths[0];
    ASSERT_EQ(to_y.endpoint, "y");
    std::vector<cell::SideState> states = {{}, {{"B", 0}}};
    VectorChoice choice = choose_vector(design, logic, to_y, states);
    EXPECT_EQ(choice.rule, Rule::every_stage);
    EXPECT_EQ(choice.vector, 1u);
    EXPECT_EQ(choice.sensitizing, 2u);
    EXPECT_EQ(choice.matching, 2u);

    std::printf("a table state that no sensitizing vector meets: the most stages, ties to the lowest vector\n");
    choice = choose_vector(design, logic, to_y, {{}, {{"B", 1}}});
    EXPECT_EQ(choice.rule, Rule::most_stages);
    EXPECT_EQ(choice.vector, 1u);
    EXPECT_EQ(choice.matching, 1u);

    std::printf("z is !(a | !a | c), always low, so every path to it is false\n");
    std::size_t false_paths = 0;
    for (const auto& path : paths) {
        if (path.endpoint != "z")
            continue;
        std::vector<cell::SideState> free(path.stages.size());
        EXPECT_EQ(choose_vector(design, logic, path, free).rule, Rule::false_path);
        ++false_paths;
    }
    EXPECT_EQ(false_paths, 6u);

    std::printf("the evaluation itself: n1 = !a, y = n1 ^ b, z = 0 for all eight vectors\n");
    Evaluator evaluator(design, logic);
    for (unsigned vector = 0; vector < 8; ++vector) {
        auto values = evaluator.values(vector);
        int a = vector & 1u, b = (vector >> 1) & 1u;
        EXPECT_EQ(values.at("n1"), 1 - a);
        EXPECT_EQ(values.at("y"), (1 - a) ^ b);
        EXPECT_EQ(values.at("z"), 0);
    }
}

TEST(PathsSensitize, TableStateDecidesBetweenVectors) {
    std::printf("two sensitizing vectors: the one in the table's side state wins, in either order of the inputs\n");
    // Y = !(S ? A1 : A0) entered by A0 needs S low and leaves A1 free
    std::string text = "module pick (a, p, s, y);\n  input a;\n  input p;\n  input s;\n  output y;\n"
                       "  sky130_fd_sc_hd__mux2i_1 u1 (.A0(a), .A1(p), .S(s), .Y(y));\nendmodule\n";
    Design design = parse_design(text, "pick", "pick.v");
    Logic logic = sample_logic();
    StaPath path = single_stage("sky130_fd_sc_hd__mux2i_1", "A0", "a", Edge::rise, Edge::fall);

    // vectors (a, p, s): a low, s low, p free: 0 and 2
    VectorChoice low = choose_vector(design, logic, path, {{{"A1", 0}, {"S", 0}}});
    VectorChoice high = choose_vector(design, logic, path, {{{"A1", 1}, {"S", 0}}});
    EXPECT_EQ(low.sensitizing, 2u);
    EXPECT_EQ(low.vector, 0u);
    EXPECT_EQ(high.vector, 2u);
    EXPECT_EQ(high.rule, Rule::every_stage);

    std::string swapped = "module pick (p, a, s, y);\n  input p;\n  input a;\n  input s;\n  output y;\n"
                          "  sky130_fd_sc_hd__mux2i_1 u1 (.A0(a), .A1(p), .S(s), .Y(y));\nendmodule\n";
    Design reordered = parse_design(swapped, "pick", "pick.v");
    EXPECT_EQ(choose_vector(reordered, logic, path, {{{"A1", 0}, {"S", 0}}}).vector, 0u);
    EXPECT_EQ(choose_vector(reordered, logic, path, {{{"A1", 1}, {"S", 0}}}).vector, 1u);
}

TEST(PathsSensitize, TiedPinSwitchesWithThePath) {
    std::printf("nor3_1 with C tied to B: C is no side input, and the path through B is sensitized\n");
    std::string text = "module tied (a, b, y);\n  input a;\n  input b;\n  output y;\n"
                       "  sky130_fd_sc_hd__nor3_1 u1 (.A(a), .B(b), .C(b), .Y(y));\nendmodule\n";
    Design design = parse_design(text, "tied", "tied.v");
    StaPath path = single_stage("sky130_fd_sc_hd__nor3_1", "B", "b", Edge::rise, Edge::fall);
    EXPECT_EQ(tied_pins(design, path.stages[0]), std::vector<std::string>{"C"});
    VectorChoice choice = choose_vector(design, sample_logic(), path, {{{"A", 0}, {"C", 0}}});
    EXPECT_EQ(choice.rule, Rule::every_stage);
    EXPECT_EQ(choice.vector, 0u);
    EXPECT_EQ(choice.sensitizing, 1u);
}

TEST(PathsSensitize, ConstantPinsHoldTheirLevels) {
    std::printf("a21oi_2 with A2 high and B1 low is an inverter from A1, and its constants are no side inputs\n");
    Design design = constants_design();
    StaPath path = single_stage("sky130_fd_sc_hd__a21oi_2", "A1", "a", Edge::rise, Edge::fall);
    EXPECT_EQ(constant_pins(design, path.stages[0]), (std::map<std::string, int>{{"A2", 1}, {"B1", 0}}));
    EXPECT_TRUE(tied_pins(design, path.stages[0]).empty());
    VectorChoice choice = choose_vector(design, sample_logic(), path, {{{"A2", 1}, {"B1", 0}}});
    EXPECT_EQ(choice.rule, Rule::every_stage);
    EXPECT_EQ(choice.sensitizing, 1u);

    std::printf("a stage whose instance the netlist lacks fails\n");
    path.stages[0].instance = "u9";
    EXPECT_TRUE(refused([&] { constant_pins(design, path.stages[0]); }));
}

TEST(PathsSta, ArrivalRecomputedFromTheWrittenTables) {
    std::printf("the STA arrival of a to y, stage by stage from the sample's tables at the report's slews and loads\n");
    auto paths = read_sta_report(three_gates_report());
    auto cells = liberty::read_library_arcs(sample);
    const StaPath& path = paths[0];

    // Sum the delay tables of each stage's arc; with swapped tables the sum must miss by more than 1 %
    auto arrival = [&](bool swap_edges) {
        double total = 0;
        for (const auto& stage : path.stages) {
            std::string sense = stage.input_edge == stage.output_edge ? "positive_unate" : "negative_unate";
            const liberty::LibraryArc* found = nullptr;
            for (const auto& cell : cells)
                if (cell.name == stage.cell)
                    for (const auto& arc : cell.arcs)
                        if (arc.related_pin == stage.input_pin && arc.timing_sense == sense && arc.when.empty())
                            found = &arc;
            EXPECT_NE(found, nullptr) << stage.cell << " " << stage.input_pin << " " << sense;
            bool rise = (stage.output_edge == Edge::rise) != swap_edges;
            double delay = found->tables.at(rise ? "cell_rise" : "cell_fall").lookup(stage.input_slew, stage.load);
            double slew = found->tables.at(rise ? "rise_transition" : "fall_transition")
                              .lookup(stage.input_slew, stage.load);
            // STA carries the worst slew of every arc into a pin, so the path's own arc can only be faster,
            // to the report's 1e-5 ns
            if (!swap_edges) {
                std::printf("  %s/%s: %.5f ns (STA %.5f), slew of this arc %.5f ns (STA's worst at the pin %.5f)\n",
                            stage.instance.c_str(), stage.output_pin.c_str(), delay, stage.delay, slew,
                            stage.output_slew);
                EXPECT_LE(slew, stage.output_slew + 1e-5);
            }
            total += delay;
        }
        return total;
    };
    double hand = arrival(false);
    std::printf("  sum %.5f ns against STA's %.5f ns\n", hand, path.arrival);
    EXPECT_NEAR(hand, path.arrival, 0.01 * path.arrival);
    double swapped = arrival(true);
    std::printf("  with rise and fall tables swapped: %.5f ns\n", swapped);
    EXPECT_GT(std::fabs(swapped - path.arrival), 0.01 * path.arrival);
    EXPECT_GT(std::fabs(2 * hand - path.arrival), 0.01 * path.arrival);
}

TEST(PathsSpice, OneStagePathAgainstTheTableDeck) {
    std::printf("one inv_4 timed by a path deck and by the characterization's table deck at the same point\n");
    OneStageBench bench;
    auto& [settings, header, runner, records, design, constraints, views] = bench;

    // Both edges of the input through the path deck
    std::vector<spice::Job> jobs;
    std::vector<StaPath> paths;
    for (Edge input : {Edge::rise, Edge::fall}) {
        StaPath path = single_stage(inv_4, "A", "a", input, input == Edge::rise ? Edge::fall : Edge::rise, 0.3);
        unsigned vector = input == Edge::rise ? 0u : 1u;
        jobs.push_back(path_job(settings, header.thresholds, design, views, path, vector, constraints,
                                std::string("one_stage.") + edge_name(input)));
        paths.push_back(path);
    }
    const cell::ArcGroup& group = records[0].groups.at(0);
    jobs.push_back(cell::table_job(settings, header, records[0], {{0.3, 0.05}}, group, group.side_states.at(0),
                                   "one_stage.table"));
    auto results = runner.run(jobs);
    double fall = path_delays(results[0], paths[0], settings.vdd, "one_stage.rise").path;
    double rise = path_delays(results[1], paths[1], settings.vdd, "one_stage.fall").path;

    // Edge 1 of the table deck follows the input's rise, which lowers the inverter's output
    double table_fall = results[2].at("delay1_0") * 1e9;
    double table_rise = results[2].at("delay2_0") * 1e9;
    std::printf("  output fall: path deck %.5f ns, table deck %.5f ns\n", fall, table_fall);
    std::printf("  output rise: path deck %.5f ns, table deck %.5f ns\n", rise, table_rise);
    EXPECT_NEAR(fall, table_fall, 0.01 * table_fall);
    EXPECT_NEAR(rise, table_rise, 0.01 * table_rise);

    std::printf("  a swapped edge or a factor of 2 misses by more than 1 %%\n");
    EXPECT_GT(std::fabs(fall - table_rise), 0.01 * table_rise);
    EXPECT_GT(std::fabs(rise - table_fall), 0.01 * table_fall);
    EXPECT_GT(std::fabs(2 * fall - table_fall), 0.01 * table_fall);
}

TEST(PathsSpice, ConstantPinsTieToTheRails) {
    std::printf("a21oi_2 with A2 = 1'h1 and B1 = 1'h0: the path deck ties A2 to vpwr and B1 to vgnd\n");
    const std::string a21oi_2 = "sky130_fd_sc_hd__a21oi_2";
    Settings settings;
    auto header = liberty::read_kit_header(settings.kit_liberty(), {a21oi_2});
    auto netlist = settings.netlist(a21oi_2);
    std::map<std::string, CellView> views = {{a21oi_2, {cell::read_netlist(netlist, a21oi_2), netlist}}};
    Design design = constants_design();
    Constraints constraints{"constants", "constants.v", 0.1, 0.005, 1};
    StaPath path = single_stage(a21oi_2, "A1", "a", Edge::rise, Edge::fall, 0.1);
    auto job = path_job(settings, header.thresholds, design, views, path, 0, constraints, "constants.rise");
    std::string deck = spice::fill_template(spice::load_template(job.template_name), job.fields, job.name);

    // Ports in the subcircuit's order: A1 A2 B1 VGND VNB VPB VPWR Y
    std::string line, row;
    std::istringstream rows(deck);
    while (std::getline(rows, row))
        if (row.rfind("Xu1 ", 0) == 0)
            line = row;
    std::printf("  %s\n", line.c_str());
    EXPECT_EQ(line, "Xu1 n_a vpwr vgnd vgnd vnb vpb vpwr n_y " + a21oi_2);
    EXPECT_EQ(deck.find("1'b"), std::string::npos);

    std::printf("the deck runs, and y falls from the supply to ground as an inverter's output\n");
    spice::Runner runner;
    auto result = runner.run({job})[0];
    PathDelays delays = path_delays(result, path, settings.vdd, job.name);
    std::printf("  A1 rise to Y fall: %.4f ns\n", delays.path);
    EXPECT_GT(delays.path, 0.0);
}

TEST(PathsConstraints, MissingOrOutOfRangeValuesFail) {
    auto folder = scratch("constraints");
    auto constraints = read_constraints("tests/cases/paths/adder4_parity.toml");
    EXPECT_EQ(constraints.top, "adder4_parity");
    EXPECT_GE(constraints.min_paths, 8u);

    std::printf("the ends of the ranges pass\n");
    write_atomic(folder / "ends.toml", "top = \"t\"\nnetlist = \"t.v\"\ninput_transition_ns = 10\n"
                                       "output_load_pf = 1\nmin_paths = 1\n");
    EXPECT_NO_THROW(read_constraints(folder / "ends.toml"));
    write_atomic(folder / "own.toml", "top = \"t\"\nnetlist = \"t.v\"\ninput_transition_ns = 0.1\n"
                                      "output_load_pf = 0.005\nmin_paths = 1\n[port_loads_pf]\ny = 0\nz = 1\n");
    auto own = read_constraints(folder / "own.toml");
    EXPECT_EQ(own.name, "own");
    EXPECT_DOUBLE_EQ(load_of(own, "y"), 0.0);
    EXPECT_DOUBLE_EQ(load_of(own, "z"), 1.0);
    EXPECT_DOUBLE_EQ(load_of(own, "w"), 0.005);

    std::printf("a missing file, a missing key, a value out of range and an unknown key fail\n");
    EXPECT_THROW(read_constraints(folder / "none.toml"), InputError);
    std::string good = "top = \"t\"\nnetlist = \"t.v\"\ninput_transition_ns = 0.1\noutput_load_pf = 0.005\n"
                       "min_paths = 8\n";
    for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
             {"top = \"t\"\n", ""},
             {"input_transition_ns = 0.1", "input_transition_ns = 0"},
             {"input_transition_ns = 0.1", "input_transition_ns = \"fast\""},
             {"input_transition_ns = 0.1", "input_transition_ns = 10.001"},
             {"output_load_pf = 0.005", "output_load_pf = -0.005"},
             {"output_load_pf = 0.005", "output_load_pf = 1.001"},
             {"min_paths = 8", "min_paths = 0"},
             {"min_paths = 8\n", "min_paths = 8\nmax_paths = 9\n"},
             {"min_paths = 8\n", "min_paths = 8\n[port_loads_pf]\n"},
             {"min_paths = 8\n", "min_paths = 8\n[port_loads_pf]\ny = -0.001\n"},
             {"min_paths = 8\n", "min_paths = 8\n[port_loads_pf]\ny = 1.001\n"},
             {"min_paths = 8\n", "min_paths = 8\n[port_loads_pf]\ny = \"heavy\"\n"},
             {"min_paths = 8\n", "min_paths = 8\nport_loads_pf = 0.1\n"},
             {"netlist = \"t.v\"", "netlist = \"t.v"}}) {
        std::string text = good;
        text.replace(text.find(from), from.size(), to);
        write_atomic(folder / "bad.toml", text);
        EXPECT_TRUE(refused([&] { read_constraints(folder / "bad.toml"); })) << "accepted: " << text;
    }
}

TEST(PathsBench, ListsEveryDesignOnceAndRefusesABadList) {
    std::printf("the bench lists the adder and the five designs of loaded nets, each a constraints file that reads, "
                "under names of their own\n");
    auto designs = read_bench(bench_designs);
    const std::vector<std::string> names = {"adder4_parity", "loaded_nets", "loaded_receivers", "heavy_receivers",
                                            "max_receivers", "heavy_fanout"};
    ASSERT_EQ(designs.size(), names.size());
    for (std::size_t d = 0; d < names.size(); ++d) {
        EXPECT_EQ(designs[d], "tests/cases/paths/" + names[d] + ".toml");
        auto constraints = read_constraints(designs[d]);
        EXPECT_EQ(design_name(constraints), names[d]);
        if (d > 0) {
            EXPECT_TRUE(std::filesystem::exists(constraints.netlist)) << constraints.netlist;
        }
    }

    std::printf("the receivers' outputs of heavy_receivers carry 0.4 pF and those of max_receivers 0.56 pF, under "
                "inv_4's max_capacitance, and y 5 fF, under nor3_1's\n");
    auto heavy = read_constraints("tests/cases/paths/heavy_receivers.toml");
    EXPECT_DOUBLE_EQ(load_of(heavy, "r_a1_0"), 0.4);
    EXPECT_DOUBLE_EQ(load_of(heavy, "y"), 0.005);
    auto most = read_constraints("tests/cases/paths/max_receivers.toml");
    EXPECT_DOUBLE_EQ(load_of(most, "r_a3_2"), 0.56);
    EXPECT_LT(load_of(most, "r_a3_2"), 0.563059);

    std::printf("a missing file, no list, an empty list, an entry that is no name, a design named twice and an "
                "unknown key fail\n");
    auto folder = scratch("bench");
    EXPECT_THROW(read_bench(folder / "none.toml"), InputError);
    for (const std::string text : {"", "designs = []\n", "designs = \"a.toml\"\n", "designs = [\"a.toml\", 3]\n",
                                   "designs = [\"\"]\n", "designs = [\"a.toml\", \"a.toml\"]\n",
                                   "designs = [\"a.toml\"]\nextra = 1\n", "designs = [\"a.toml\"\n"}) {
        write_atomic(folder / "bad.toml", text);
        EXPECT_TRUE(refused([&] { read_bench(folder / "bad.toml"); })) << "accepted: " << text;
    }
    write_atomic(folder / "good.toml", "designs = [\"a.toml\", \"b.toml\"]\n");
    EXPECT_EQ(read_bench(folder / "good.toml").size(), 2u);
}

TEST(PathsSpice, StopTooShortIsRetriedOrFails) {
    std::printf("a path deck stopped before its endpoint settles is run again four times as long, or fails\n");
    OneStageBench bench;
    auto& [settings, header, runner, records, design, constraints, views] = bench;
    StaPath path = single_stage(inv_4, "A", "a", Edge::rise, Edge::fall, 0.3);
    auto normal = path_job(settings, header.thresholds, design, views, path, 0, constraints, "stop.normal");

    // 0.5 ns ends within the ramp, and 2 ns after the retry is long enough
    auto retried = normal;
    retried.name = "stop.retried";
    retried.fields["STOP_BASE"] = "0.5e-9";
    auto cut = normal;
    cut.name = "stop.cut";
    cut.fields["STOP_BASE"] = "0.05e-9";
    auto results = runner.run({normal, retried});
    double expected = path_delays(results[0], path, settings.vdd, "stop.normal").path;
    double again = path_delays(results[1], path, settings.vdd, "stop.retried").path;
    std::printf("  %.5f ns in full, %.5f ns after the retry\n", expected, again);
    EXPECT_EQ(results[1].retries, 1);
    EXPECT_NEAR(again, expected, 0.01 * expected);
    EXPECT_THROW(runner.run({cut}), RunError);

    std::printf("a path of three_gates whose two nets move apart: both, n1 and the endpoint y, must reach 2 %% of "
                "their own rails before the deck stops, or the run takes its retry\n");
    auto reported = read_sta_report(three_gates_report());
    auto differs = std::find_if(reported.begin(), reported.end(), [](const StaPath& path) {
        return path.stages.size() == 2 && path.stages[0].output_edge != path.stages[1].output_edge;
    });
    ASSERT_NE(differs, reported.end()) << "three_gates has no two-stage path whose nets move apart";
    const StaPath& two = *differs;
    Design gates = three_gates();
    std::map<std::string, CellView> cells;
    for (const auto& instance : gates.instances) {
        auto netlist = settings.netlist(instance.cell);
        cells[instance.cell] = {cell::read_netlist(netlist, instance.cell), netlist};
    }
    Constraints three{"three_gates", "tests/cases/paths/three_gates.v", 0.1, 0.005, 2};
    unsigned start = two.start_edge == Edge::rise ? 0 : 1;  // a is the vector's first bit, before its edge
    auto job = path_job(settings, header.thresholds, gates, cells, two, start, three, "stop.two");
    std::string settles;
    for (std::size_t k = 0; k < two.stages.size(); ++k) {
        bool rise = two.stages[k].output_edge == Edge::rise;
        std::string net = k == 0 ? "n_n1" : "n_y";
        settles += "meas tran settled_" + std::to_string(k + 1) + " when v(" + net + ")=" +
                   spice::number((rise ? 0.98 : 0.02) * settings.vdd) + " " + edge_name(two.stages[k].output_edge) +
                   "=last\n";
        EXPECT_NE(std::find(job.measures.begin(), job.measures.end(), "settled_" + std::to_string(k + 1)),
                  job.measures.end());
    }
    std::printf("%s", job.fields.at("SETTLES").c_str());
    EXPECT_EQ(job.fields.at("SETTLES"), settles);
}

TEST(PathsSpice, TiedNorPathStandsPendingWhenItMisses) {
    std::printf("nor3_1 with C tied to B: STA times B alone, ngspice switches B and C together\n");
    auto folder = scratch("tied");
    auto constraints = read_constraints("tests/cases/paths/tied_nor.toml");
    run_sta("sta/paths.tcl", sample, constraints, folder / "report.txt", folder / "sta.log");
    auto paths = read_sta_report(folder / "report.txt");
    Design design = read_design(constraints.netlist, constraints.top);

    Settings settings;
    const std::string nor3 = "sky130_fd_sc_hd__nor3_1";
    auto header = liberty::read_kit_header(settings.kit_liberty(), {nor3});
    spice::Runner runner;
    auto records = cell::prepare_cells(settings, {nor3}, runner);
    std::map<std::string, CellView> views = {{nor3, {records[0].netlist, records[0].netlist_path}}};

    // Every path from b, through whichever tied pin STA took
    std::vector<spice::Job> jobs;
    std::vector<StaPath> from_b;
    for (const auto& path : paths) {
        if (path.startpoint != "b")
            continue;
        ASSERT_EQ(tied_pins(design, path.stages[0]).size(), 1u);
        auto choice = choose_vector(design, sample_logic(), path, {{{"A", 0}}});
        ASSERT_NE(choice.rule, Rule::false_path);
        jobs.push_back(path_job(settings, header.thresholds, design, views, path, choice.vector, constraints,
                                "tied." + std::to_string(from_b.size())));
        from_b.push_back(path);
    }
    ASSERT_FALSE(from_b.empty());
    auto results = runner.run(jobs);
    double worst = 0;
    for (std::size_t k = 0; k < from_b.size(); ++k) {
        double spice = path_delays(results[k], from_b[k], settings.vdd, jobs[k].name).path;
        double error = path_error_pct(from_b[k].arrival, spice);
        std::printf("  b %s through %s to y %s: STA %.5f ns, ngspice %.5f ns, error %.1f %%\n",
                    edge_name(from_b[k].start_edge), from_b[k].stages[0].input_pin.c_str(),
                    edge_name(from_b[k].end_edge), from_b[k].arrival, spice, error);
        worst = std::max(worst, error);
    }

    // A miss must stand in the pending list by name with its figure
    if (!within_path_bound(worst)) {
        std::string pending = read_file("signoff/pending");
        std::string figure = formatted("(%.1f %%)", worst);
        auto row = pending.find("\npaths:tied_nor ");
        ASSERT_NE(row, std::string::npos) << "a path through tied pins misses by " << worst
                                          << " % and signoff/pending has no row paths:tied_nor";
        std::string line = pending.substr(row + 1, pending.find('\n', row + 1) - row - 1);
        EXPECT_NE(line.find(figure), std::string::npos) << "the row does not give the figure " << figure;
    }
}

TEST(PathsConstraints, PortLoadsReachStaAndTheDeck) {
    std::printf("one_stage with 5 fF on every output but y on 50 fF: STA and the deck load y with 50 fF, as with 50 "
                "fF on every output\n");
    OneStageBench bench;
    auto folder = scratch("port-loads");
    Constraints every = bench.constraints;
    Constraints own = bench.constraints;
    own.output_load = 0.005;
    own.port_loads = {{"y", 0.05}};
    own.name = "one_stage_own_loads";
    EXPECT_DOUBLE_EQ(load_of(own, "y"), 0.05);
    EXPECT_DOUBLE_EQ(load_of(own, "z"), 0.005);
    EXPECT_EQ(design_name(every), "one_stage");
    EXPECT_EQ(design_name(own), "one_stage_own_loads");
    run_sta("sta/paths.tcl", sample, every, folder / "every.txt", folder / "every.log");
    run_sta("sta/paths.tcl", sample, own, folder / "own.txt", folder / "own.log");
    auto by_every = read_sta_report(folder / "every.txt");
    auto by_own = read_sta_report(folder / "own.txt");
    ASSERT_EQ(by_every.size(), by_own.size());
    ASSERT_FALSE(by_own.empty());
    for (std::size_t p = 0; p < by_own.size(); ++p) {
        std::printf("  %s: load %.4f pF, arrival %.4f ns\n", edge_name(by_own[p].end_edge),
                    by_own[p].stages.back().load, by_own[p].arrival);
        EXPECT_NEAR(by_own[p].stages.back().load, 0.05, 1e-6);
        EXPECT_DOUBLE_EQ(by_own[p].arrival, by_every[p].arrival);
    }
    unsigned vector = by_own[0].start_edge == Edge::rise ? 0 : 1;
    auto job = path_job(bench.settings, bench.header.thresholds, bench.design, bench.views, by_own[0], vector, own,
                        "one_stage.own");
    EXPECT_EQ(job.fields.at("LOADS"), "Cload_n_y n_y 0 " + spice::number(0.05e-12) + "\n");

    std::printf("the report names y's own load and every other output's\n");
    PathsRun run;
    run.design = bench.design;
    EXPECT_NE(paths_section(run, own, "c", "x").find("0.05 pF on y, 0.005 pF on every other output"),
              std::string::npos);

    std::printf("a load on a port that is no output of the design fails before STA runs\n");
    for (const std::string port : {"a", "q"}) {
        own.port_loads = {{port, 0.05}};
        EXPECT_THROW(time_paths(bench.settings, bench.header, sample, own, "sta/paths.tcl", folder, bench.runner),
                     InputError)
            << port;
    }
}

TEST(PathsRun, DesignsOutsideTheBenchStandPendingWhileTheyMiss) {
    std::printf("nor3_1 into xor2_1 B pins on the committed sample: a design over the bound must stand in "
                "signoff/pending by name with its worst error, and one within it must not; the rising path of "
                "xor_fanout_ten runs past the first stop, because nor3_1's output creeps up its last 2 %% into ten B "
                "pins\n");
    Settings settings;
    auto header = liberty::read_kit_header(settings.kit_liberty(), known_cells());
    spice::Runner runner;
    std::string pending = read_file("signoff/pending");
    for (const std::string design : {"xor_fanout", "xor_fanout_ten", "xor_endpoint_low", "xor_endpoint_high"}) {
        auto folder = scratch(design);
        auto constraints = read_constraints("tests/cases/paths/" + design + ".toml");
        auto run = time_paths(settings, header, sample, constraints, "sta/paths.tcl", folder, runner);
        const TimedPath& worst = worst_path(run.paths);
        std::printf("  %s: worst %s %s to %s %s, STA %.4f ns, ngspice %.4f ns, %.2f %%\n", design.c_str(),
                    worst.path.startpoint.c_str(), edge_name(worst.path.start_edge), worst.path.endpoint.c_str(),
                    edge_name(worst.path.end_edge), worst.sta, worst.spice, worst.error_pct);
        auto row = pending.find("\npaths:" + design + " ");
        if (within_path_bound(worst.error_pct)) {
            EXPECT_EQ(row, std::string::npos) << design << " meets the bound and its row must go";
            continue;
        }
        ASSERT_NE(row, std::string::npos) << design << " misses by " << worst.error_pct
                                          << " % and signoff/pending has no row paths:" << design;
        std::string line = pending.substr(row + 1, pending.find('\n', row + 1) - row - 1);
        std::string figure = formatted("(%.2f %%", worst.error_pct);
        EXPECT_NE(line.find(figure), std::string::npos) << "the row does not give the figure " << figure;
    }
}

TEST(PathsRun, ThreeGatesEndToEnd) {
    std::printf("three_gates on the committed sample: both edges at y timed, every path to z false\n");
    Settings settings;
    auto header = liberty::read_kit_header(settings.kit_liberty(), known_cells());
    spice::Runner runner;
    auto folder = scratch("run");
    auto constraints = read_constraints("tests/cases/paths/three_gates.toml");
    auto run = time_paths(settings, header, sample, constraints, "sta/paths.tcl", folder, runner);
    ASSERT_EQ(run.paths.size(), 2u);
    for (const auto& timed : run.paths) {
        std::printf("  %s %s to y %s: STA %.4f ns, ngspice %.4f ns, %.2f %%\n", timed.path.startpoint.c_str(),
                    edge_name(timed.path.start_edge), edge_name(timed.path.end_edge), timed.sta, timed.spice,
                    timed.error_pct);
        EXPECT_EQ(timed.path.endpoint, "y");
        EXPECT_TRUE(timed.timed);
        EXPECT_TRUE(within_path_bound(timed.error_pct));
    }
    EXPECT_NE(run.paths[0].path.end_edge, run.paths[1].path.end_edge);
    EXPECT_EQ(run.false_paths.size(), 6u);

    std::printf("one path more than a vector sensitizes is asked for: the run fails\n");
    constraints.min_paths = 3;
    EXPECT_THROW(time_paths(settings, header, sample, constraints, "sta/paths.tcl", folder, runner), RunError);

    std::printf("a library function that the cell's netlist does not compute fails the run\n");
    constraints.min_paths = 2;
    std::string text = read_file(sample);
    const std::string function = "function : \"(!A)\";";
    ASSERT_NE(text.find(function), std::string::npos);
    text.replace(text.find(function), function.size(), "function : \"(A)\";");
    write_atomic(folder / "wrong_function.lib", text);
    EXPECT_THROW(time_paths(settings, header, folder / "wrong_function.lib", constraints, "sta/paths.tcl", folder,
                            runner),
                 RunError);
}

TEST(PathsReport, CountsStagesWithConstantAndTiedPins) {
    std::printf("a constant pin and a tied pin counted over the timed stages only, against a count by hand\n");
    std::string text = "module mixed (a, b, y, z);\n  input a;\n  input b;\n  output y;\n  output z;\n  wire n1;\n"
                       "  sky130_fd_sc_hd__nor3_1 u1 (.A(a), .B(b), .C(1'h0), .Y(n1));\n"
                       "  sky130_fd_sc_hd__inv_4 u2 (.A(n1), .Y(y));\n"
                       "  sky130_fd_sc_hd__nor3_1 u3 (.A(a), .B(b), .C(b), .Y(z));\nendmodule\n";
    PathsRun run;
    run.design = parse_design(text, "mixed", "mixed.v");

    // a rise through u1 and u2, b rise through u3, and an untimed a fall through u1 and u2
    auto stage = [](const std::string& instance, const std::string& cell, const std::string& in, Edge input,
                    Edge output) {
        StaStage made = single_stage(cell, in, "a", input, output).stages[0];
        made.instance = instance;
        return made;
    };
    const std::string nor3_1 = "sky130_fd_sc_hd__nor3_1";
    auto through_u1 = [&](Edge start, bool was_timed) {
        TimedPath timed = ::timed("y", 2.0, was_timed);
        Edge middle = start == Edge::rise ? Edge::fall : Edge::rise;
        timed.path.start_edge = start;
        timed.path.end_edge = start;
        timed.path.stages = {stage("u1", nor3_1, "A", start, middle), stage("u2", inv_4, "A", middle, start)};
        return timed;
    };
    TimedPath through_u3 = timed("z", 1.0);
    through_u3.path.startpoint = "b";
    through_u3.path.stages = {stage("u3", nor3_1, "B", Edge::rise, Edge::fall)};
    run.paths = {through_u1(Edge::rise, true), through_u3, through_u1(Edge::fall, false)};
    for (auto& timed : run.paths) {
        std::size_t stages = timed.path.stages.size();
        timed.table_states.assign(stages, {});
        timed.spice_stages.assign(stages, 0.05);
        timed.spice_slews.assign(stages, 0.05);
    }

    Constraints constraints{"mixed", "mixed.v", 0.1, 0.005, 1};
    std::string report = paths_section(run, constraints, "hand", "none");
    EXPECT_NE(report.find("1 of the 3 timed stages are cells with an input tied to a constant, and 1 are entered "
                          "through a pin tied to another input of their cell."),
              std::string::npos)
        << report;
    EXPECT_NE(report.find("| u1 | " + nor3_1 + " | A to Y, C=0 |"), std::string::npos) << report;
    EXPECT_NE(report.find("| u3 | " + nor3_1 + " | B=C to Y |"), std::string::npos) << report;
}

TEST(PathsSpice, DelaysFromTheMeasures) {
    std::printf("delays and slews from a deck's measures by hand, and nets off their levels refused\n");
    StaPath path = single_stage(inv_4, "A", "a", Edge::rise, Edge::fall);
    spice::Result result;
    result.measures = {{"t_0", 0.1e-9}, {"t_1", 0.35e-9}, {"lo_1", 0.42e-9}, {"hi_1", 0.30e-9},
                       {"u_1", 1.79}, {"v_1", 0.01}};
    PathDelays delays = path_delays(result, path, 1.8, "hand");
    EXPECT_NEAR(delays.path, 0.25, 1e-12);
    EXPECT_NEAR(delays.stages.at(0), 0.25, 1e-12);
    EXPECT_NEAR(delays.slews.at(0), 0.12, 1e-12);

    for (const auto& [name, value] : std::vector<std::pair<std::string, double>>{
             {"u_1", 1.75}, {"v_1", 0.04}, {"t_1", 0.05e-9}}) {
        spice::Result changed = result;
        changed.measures[name] = value;
        EXPECT_THROW(path_delays(changed, path, 1.8, "hand"), RunError) << name << " = " << value;
    }
    spice::Result missing = result;
    missing.measures.erase("v_1");
    EXPECT_ANY_THROW(path_delays(missing, path, 1.8, "hand"));
}

TEST(PathsSta, RepeatsThroughAnotherTimingGroupAreSetAside) {
    std::printf("a path reported again through another timing group of a stage is set aside, the first kept\n");
    auto paths = read_sta_report(three_gates_report());
    ASSERT_GE(paths.size(), 2u);
    StaPath slower = paths[0];
    StaPath repeat = paths[0];
    repeat.arrival -= 0.01;
    repeat.stages.back().delay -= 0.01;
    StaPath other_edge = paths[0];
    other_edge.start_edge = other_edge.start_edge == Edge::rise ? Edge::fall : Edge::rise;
    auto distinct = distinct_paths({slower, repeat, other_edge, paths[1]});
    ASSERT_EQ(distinct.size(), 3u);
    EXPECT_DOUBLE_EQ(distinct[0].arrival, slower.arrival);
    EXPECT_EQ(distinct[1].start_edge, other_edge.start_edge);

    std::printf("the same pins through another instance are a path of their own\n");
    StaPath moved = paths[0];
    moved.stages.front().instance += "_b";
    EXPECT_EQ(distinct_paths({paths[0], moved}).size(), 2u);
    EXPECT_TRUE(distinct_paths({}).empty());
}

TEST(PathsSta, QueryThatReachesTheCountIsNamed) {
    std::printf("paths to one endpoint and edge one short of the count pass, at the count they are named\n");
    auto paths = read_sta_report(three_gates_report());
    ASSERT_FALSE(paths.empty());
    std::vector<StaPath> many(4, paths[0]);
    EXPECT_EQ(capped_end(many, 5), "");
    many.push_back(paths[0]);
    EXPECT_EQ(capped_end(many, 5), paths[0].endpoint + " " + edge_name(paths[0].end_edge));
    many.back().end_edge = many.back().end_edge == Edge::rise ? Edge::fall : Edge::rise;
    EXPECT_EQ(capped_end(many, 5), "");
}
