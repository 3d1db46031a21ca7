// Truth tables, functions, arc groups and table assembly
#include "cell/characterize.h"
#include "cell/logic.h"
#include "cell/truth.h"
#include "common/error.h"
#include "common/settings.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <map>

namespace {

using namespace apex;
using namespace apex::cell;

TruthTable table_of(const std::vector<std::string>& inputs, const std::string& function) {
    TruthTable table{inputs, "Y", {}};
    for (unsigned vector = 0; vector < (1u << inputs.size()); ++vector) {
        std::map<std::string, int> values;
        for (std::size_t k = 0; k < inputs.size(); ++k)
            values[inputs[k]] = (vector >> k) & 1u;
        table.values.push_back(evaluate(function, values));
    }
    return table;
}

std::string groups_text(const std::vector<ArcGroup>& groups) {
    std::string out;
    for (const auto& group : groups) {
        out += group.related_pin + (group.sense == Sense::positive_unate ? "+" : "-");
        for (const auto& state : group.side_states)
            out += "[" + when_text(state) + "]";
        out += " ";
    }
    return out;
}

}  // namespace

TEST(CellLogic, EvaluateLibertySyntax) {
    std::printf("function syntax: ! ' & * space | + ^ and parentheses\n");
    std::map<std::string, int> values = {{"A", 1}, {"B", 0}, {"C", 1}};
    EXPECT_TRUE(evaluate("A&!B", values));
    EXPECT_TRUE(evaluate("A B'", values));
    EXPECT_TRUE(evaluate("A*C", values));
    EXPECT_FALSE(evaluate("!(A|B)", values));
    EXPECT_TRUE(evaluate("A^B", values));
    EXPECT_FALSE(evaluate("A^C", values));
    EXPECT_TRUE(evaluate("B+C", values));
    EXPECT_TRUE(evaluate("1", values));
    EXPECT_THROW(evaluate("A&", values), InputError);
    EXPECT_THROW(evaluate("A&D", values), InputError);
    EXPECT_THROW(evaluate("(A", values), InputError);
}

TEST(CellLogic, ImplicitAndBeforeAParenthesisOrANegation) {
    std::printf("Liberty's implicit AND before '(' and '!' equals the explicit '&' on every input vector\n");
    const std::vector<std::pair<std::string, std::string>> forms = {
        {"A (B+C)", "A&(B+C)"}, {"A !B", "A&!B"}, {"(A+B) (B+C)", "(A+B)&(B+C)"}, {"!A !(B C)", "!A&!(B&C)"}};
    for (const auto& [implicit, explicit_form] : forms) {
        int differ = 0, true_rows = 0;
        for (unsigned vector = 0; vector < 8; ++vector) {
            std::map<std::string, int> values;
            for (int k = 0; k < 3; ++k)
                values[std::string(1, static_cast<char>('A' + k))] = static_cast<int>((vector >> k) & 1u);
            bool value = evaluate(implicit, values);
            differ += value != evaluate(explicit_form, values);
            true_rows += value;
        }
        std::printf("  %-12s against %-12s: %d of 8 vectors differ, %d true\n", implicit.c_str(),
                    explicit_form.c_str(), differ, true_rows);
        EXPECT_EQ(differ, 0) << implicit;
        EXPECT_GT(true_rows, 0) << implicit;
        EXPECT_LT(true_rows, 8) << implicit;
    }
}

TEST(CellLogic, FunctionIsMinimalAndEquivalent) {
    std::printf("sum of products from truth tables\n");
    EXPECT_EQ(liberty_function(table_of({"A"}, "!A")), "(!A)");
    EXPECT_EQ(liberty_function(table_of({"A", "B"}, "A^B")), "(!A&B) | (A&!B)");
    EXPECT_EQ(liberty_function(table_of({"A", "B", "C"}, "!(A|B|C)")), "(!A&!B&!C)");
    EXPECT_EQ(liberty_function(table_of({"A"}, "0")), "0");
    EXPECT_EQ(liberty_function(table_of({"A"}, "1")), "1");
    TruthTable short_table{{"A", "B"}, "Y", {0, 1, 1}};
    EXPECT_THROW(liberty_function(short_table), InputError);
}

TEST(CellLogic, ArcGroupsAndSideStates) {
    std::printf("arc groups of a mux and an and-or-invert from their functions\n");
    EXPECT_EQ(groups_text(arc_groups(table_of({"A0", "A1", "S"}, "!((A0&!S)|(A1&S))"))),
              "A0-[!A1&!S][A1&!S] A1-[!A0&S][A0&S] S+[A0&!A1] S-[!A0&A1] ");
    EXPECT_EQ(groups_text(arc_groups(table_of({"A1", "A2", "B1"}, "!((A1&A2)|B1)"))),
              "A1-[A2&!B1] A2-[A1&!B1] B1-[!A1&!A2][A1&!A2][!A1&A2] ");
}

TEST(CellLogic, SlowestSideStateInBothOrders) {
    std::printf("slowest side state by delay, with its own transition, in every order of three states\n");
    // the slowest state has the smallest transition, so a mix-up of the two shows
    std::vector<Edge> states = {{0.050, 0.030}, {0.062, 0.021}, {0.041, 0.044}};
    std::vector<std::size_t> order = {0, 1, 2};
    do {
        std::vector<Edge> arranged;
        for (std::size_t k : order)
            arranged.push_back(states[k]);
        Edge kept = slowest(arranged);
        EXPECT_DOUBLE_EQ(kept.delay, 0.062);
        EXPECT_DOUBLE_EQ(kept.transition, 0.021);
    } while (std::next_permutation(order.begin(), order.end()));

    std::printf("equal delays keep the first state\n");
    EXPECT_DOUBLE_EQ(slowest({{0.05, 0.03}, {0.05, 0.04}}).transition, 0.03);
    EXPECT_THROW(slowest(std::vector<Edge>{}), RunError);
}

TEST(CellLogic, PinCapacitanceIsTheLargestOverStatesInBothOrders) {
    std::printf("charge over swing: 17.28 fC over 1.8 V is 9.6 fF, and each edge keeps its own largest state\n");
    EdgePair first = charge_capacitance(17.28e-15, -16.2e-15, 1.8);
    EdgePair second = charge_capacitance(-16.2e-15, 18.0e-15, 1.8);
    EXPECT_NEAR(first.rise, 0.0096, 1e-12);
    EXPECT_NEAR(second.fall, 0.0100, 1e-12);
    std::vector<EdgePair> states = {first, second};
    for (int order = 0; order < 2; ++order) {
        if (order == 1)
            std::swap(states[0], states[1]);
        auto capacitance = largest_over_states(states);
        EXPECT_NEAR(capacitance.rise, 0.0096, 1e-12);
        EXPECT_NEAR(capacitance.fall, 0.0100, 1e-12);
        EXPECT_NEAR(capacitance.mean, 0.0098, 1e-12);
    }
    EXPECT_THROW(largest_over_states({}), RunError);
    EXPECT_THROW(largest_over_states({{0.002, 0.0}}), RunError);
    EXPECT_THROW(charge_capacitance(1e-15, 1e-15, 0.0), RunError);
}

TEST(CellTruth, FiveCellsMatchTheirFunctions) {
    struct Expected {
        std::string cell, function, groups;
    };
    const std::vector<Expected> cells = {
        {"sky130_fd_sc_hd__inv_4", "!A", "A-[] "},
        {"sky130_fd_sc_hd__nor3_1", "!(A|B|C)", "A-[!B&!C] B-[!A&!C] C-[!A&!B] "},
        {"sky130_fd_sc_hd__a21oi_2", "!((A1&A2)|B1)", "A1-[A2&!B1] A2-[A1&!B1] B1-[!A1&!A2][A1&!A2][!A1&A2] "},
        {"sky130_fd_sc_hd__mux2i_1", "!((A0&!S)|(A1&S))",
         "A0-[!A1&!S][A1&!S] A1-[!A0&S][A0&S] S+[A0&!A1] S-[!A0&A1] "},
        {"sky130_fd_sc_hd__xor2_1", "A^B", "A+[!B] A-[B] B+[!A] B-[A] "},
    };

    Settings settings;
    std::vector<spice::Job> jobs;
    std::vector<CellNetlist> netlists;
    for (const auto& expected : cells) {
        auto path = settings.netlist(expected.cell);
        netlists.push_back(read_netlist(path, expected.cell));
        jobs.push_back(truth_job(settings, netlists.back(), path));
    }
    spice::RunnerOptions options;
    spice::Runner runner(options);
    auto results = runner.run(jobs);

    for (std::size_t c = 0; c < cells.size(); ++c) {
        auto truth = read_truth(netlists[c], results[c], settings.vdd);
        std::string function = liberty_function(truth.table);
        std::printf("  %s: %s = %s\n", cells[c].cell.c_str(), truth.table.output.c_str(), function.c_str());

        // Every vector against the function written here and the one derived
        for (unsigned vector = 0; vector < truth.table.values.size(); ++vector) {
            std::map<std::string, int> values;
            for (std::size_t k = 0; k < truth.table.inputs.size(); ++k)
                values[truth.table.inputs[k]] = (vector >> k) & 1u;
            EXPECT_EQ(truth.table.at(vector), evaluate(cells[c].function, values)) << cells[c].cell << " " << vector;
            EXPECT_EQ(evaluate(function, values), evaluate(cells[c].function, values)) << cells[c].cell;
        }
        EXPECT_EQ(groups_text(arc_groups(truth.table)), cells[c].groups) << cells[c].cell;
        EXPECT_EQ(truth.leakage_nw.size(), truth.table.values.size());
    }
}

TEST(CellTruth, LevelsJustInsideAndPastTheRailLimits) {
    std::printf("output levels: within 10 %% of a rail read as 0 or 1, just past it fail\n");
    CellNetlist netlist;
    netlist.name = "test_cell";
    netlist.inputs = {"A"};
    netlist.outputs = {"Y"};
    auto result_with = [](double low, double high, double shift = 1e-3) {
        spice::Result result;
        result.measures = {{"level_0", low},  {"supply_0", 1e-12}, {"shift_0", 2e-3},
                           {"level_1", high}, {"supply_1", 2e-12}, {"shift_1", shift}};
        return result;
    };
    auto truth = read_truth(netlist, result_with(0.179, 1.621), 1.8);
    EXPECT_EQ(truth.table.values, (std::vector<int>{0, 1}));
    EXPECT_NEAR(truth.leakage_nw[1], 2e-12 * 1.8 * 1e9, 1e-15);

    // 2 mV under 1 uA is 2 kohm
    EXPECT_NEAR(truth.output_resistance[0], 2000.0, 1e-9);
    EXPECT_NEAR(truth.output_resistance[1], 1000.0, 1e-9);
    EXPECT_THROW(read_truth(netlist, result_with(0.181, 1.7), 1.8), RunError);
    EXPECT_THROW(read_truth(netlist, result_with(0.1, 1.619), 1.8), RunError);
    EXPECT_THROW(read_truth(netlist, result_with(0.1, 1.7, 0.0), 1.8), RunError);
    spice::Result missing;
    missing.measures = {{"level_0", 0.0}, {"supply_0", 0.0}};
    EXPECT_THROW(read_truth(netlist, missing, 1.8), RunError);
}

TEST(CellTruth, SettleAllowanceFromOutputResistance) {
    std::printf("settling allowance: 24 time constants of the output resistance\n");
    auto settle = settle_allowance(1000.0);
    EXPECT_NEAR(settle.per_farad, 24e3, 1e-9);
    EXPECT_NEAR(settle.base, 100e-12 + 24 * 1000.0 * 5e-15, 1e-24);
    EXPECT_THROW(settle_allowance(0.0), RunError);
}

TEST(CellSettings, TemperatureLimitsAreLegal) {
    std::printf("temperatures -40 C and 125 C are legal, -40.1 C and 125.1 C are not\n");
    Settings settings;
    settings.temp = -40;
    EXPECT_NO_THROW(validate(settings));
    settings.temp = 125;
    EXPECT_NO_THROW(validate(settings));
    settings.temp = -40.1;
    EXPECT_THROW(validate(settings), InputError);
    settings.temp = 125.1;
    EXPECT_THROW(validate(settings), InputError);
    settings.temp = 25;
    settings.corner = "nocorner";
    EXPECT_THROW(validate(settings), InputError);
}

TEST(CellLogic, SideStatesOfThreeCellsFromHandTruthTables) {
    // Rows in vector order, bit k of the row number is input k
    std::printf("a21oi_2 Y = !((A1&A2)|B1): B1 is sensitized with A1&A2 low, three side states\n");
    TruthTable a21oi{{"A1", "A2", "B1"}, "Y", {1, 1, 1, 0, 0, 0, 0, 0}};
    std::printf("nor3_1 Y = !(A|B|C): A is sensitized with B and C low alone\n");
    TruthTable nor3{{"A", "B", "C"}, "Y", {1, 0, 0, 0, 0, 0, 0, 0}};
    std::printf("xor2_1 X = A^B: A positive with B low alone\n");
    TruthTable xor2{{"A", "B"}, "X", {0, 1, 1, 0}};

    auto states_of = [](const TruthTable& table, const std::string& pin, Sense sense) {
        for (const auto& group : arc_groups(table))
            if (group.related_pin == pin && group.sense == sense)
                return group.side_states.size();
        return std::size_t{0};
    };
    EXPECT_EQ(states_of(a21oi, "B1", Sense::negative_unate), 3u);
    EXPECT_EQ(states_of(nor3, "A", Sense::negative_unate), 1u);
    EXPECT_EQ(states_of(xor2, "A", Sense::positive_unate), 1u);

    std::printf("conditional groups only where more than one state sensitizes the arc\n");
    auto conditional = [](const TruthTable& table) {
        std::string out;
        auto groups = arc_groups(table);
        for (const auto& timing : timing_groups(groups))
            if (timing.state >= 0)
                out += "[" + timing_group_name(groups, timing) + "]";
        return out;
    };
    EXPECT_EQ(conditional(a21oi), "[B1 negative_unate when !A1&!A2][B1 negative_unate when A1&!A2]"
                                  "[B1 negative_unate when !A1&A2]");
    EXPECT_EQ(conditional(nor3), "");
    EXPECT_EQ(conditional(xor2), "");
    EXPECT_EQ(timing_groups(arc_groups(a21oi)).size(), 6u);
    EXPECT_EQ(timing_groups(arc_groups(xor2)).size(), 4u);
}

TEST(CellLogic, WhenAndSdfCondOfEachStateByHand) {
    std::printf("a21oi_2 B1 and mux2i_1 A0: when and sdf_cond of each side state\n");
    auto b1 = arc_groups(table_of({"A1", "A2", "B1"}, "!((A1&A2)|B1)"))[2];
    ASSERT_EQ(b1.related_pin, "B1");
    ASSERT_EQ(b1.side_states.size(), 3u);
    EXPECT_EQ(when_text(b1.side_states[0]), "!A1&!A2");
    EXPECT_EQ(sdf_cond_text(b1.side_states[0]), "A1 == 1'b0 && A2 == 1'b0");
    EXPECT_EQ(when_text(b1.side_states[1]), "A1&!A2");
    EXPECT_EQ(sdf_cond_text(b1.side_states[1]), "A1 == 1'b1 && A2 == 1'b0");
    EXPECT_EQ(when_text(b1.side_states[2]), "!A1&A2");
    EXPECT_EQ(sdf_cond_text(b1.side_states[2]), "A1 == 1'b0 && A2 == 1'b1");

    auto a0 = arc_groups(table_of({"A0", "A1", "S"}, "!((A0&!S)|(A1&S))"))[0];
    ASSERT_EQ(a0.related_pin, "A0");
    ASSERT_EQ(a0.side_states.size(), 2u);
    EXPECT_EQ(when_text(a0.side_states[0]), "!A1&!S");
    EXPECT_EQ(sdf_cond_text(a0.side_states[0]), "A1 == 1'b0 && S == 1'b0");
    EXPECT_EQ(when_text(a0.side_states[1]), "A1&!S");
    EXPECT_EQ(sdf_cond_text(a0.side_states[1]), "A1 == 1'b1 && S == 1'b0");
}

namespace {

// One output pin with a default group of B1 and one conditional group, each table a constant but one point
liberty::CellModel two_groups(double default_value, double conditional_value, const std::string& table) {
    liberty::Table2 flat{{0.01, 0.1}, {0.001, 0.01}, {{0.05, 0.06}, {0.07, 0.08}}};
    auto arc = [&](const std::string& when, double value) {
        liberty::TimingArc timing;
        timing.related_pin = "B1";
        timing.timing_sense = "negative_unate";
        timing.when = when;
        for (auto* kept : {&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition})
            *kept = liberty::TimingTable{"del_1_7_7", flat};
        auto& changed = table == "cell_rise" ? timing.cell_rise : timing.cell_fall;
        changed->table.values[1][0] = value;
        return timing;
    };
    liberty::CellModel cell;
    cell.name = "sky130_fd_sc_hd__a21oi_2";
    liberty::OutputPin pin;
    pin.name = "Y";
    pin.timing = {arc("", default_value), arc("A1&!A2", conditional_value)};
    cell.outputs.push_back(pin);
    return cell;
}

}  // namespace

TEST(CellLogic, DefaultGroupAtLeastEveryConditionalGroupInBothOrders) {
    for (const std::string table : {"cell_rise", "cell_fall"}) {
        std::printf("%s: the default group above, equal to and below a conditional group at one point\n",
                    table.c_str());
        EXPECT_NO_THROW(check_default_groups(two_groups(0.090, 0.075, table)));
        EXPECT_NO_THROW(check_default_groups(two_groups(0.075, 0.075, table)));
        EXPECT_THROW(check_default_groups(two_groups(0.075, 0.090, table)), RunError);
        EXPECT_THROW(check_default_groups(two_groups(0.0749999, 0.075, table)), RunError);
    }

    std::printf("a conditional group without its default group is refused\n");
    auto alone = two_groups(0.09, 0.075, "cell_rise");
    alone.outputs[0].timing.erase(alone.outputs[0].timing.begin());
    EXPECT_THROW(check_default_groups(alone), RunError);

    std::printf("transitions are not compared, because the default keeps the slowest state's own transition\n");
    auto slow_edge = two_groups(0.09, 0.075, "cell_rise");
    slow_edge.outputs[0].timing[1].rise_transition->table.values[0][0] = 0.5;
    EXPECT_NO_THROW(check_default_groups(slow_edge));
}

TEST(CellLogic, TimingGroupValuesFromTheSameRunsInBothOrders) {
    std::printf("a negative-unate group of two states: the default takes the slower state of each edge, each "
                "conditional group its own\n");
    ArcGroup group{"B1", Sense::negative_unate, {{{"A1", 0}}, {{"A1", 1}}}};
    StateValues fast, slow;
    fast.delay1 = 20e-12;     // input rise, output fall
    fast.transition1 = 31e-12;
    fast.delay2 = 45e-12;     // input fall, output rise
    fast.transition2 = 52e-12;
    slow = fast;
    slow.delay1 = 26e-12;
    slow.transition1 = 29e-12;
    slow.delay2 = 41e-12;
    slow.transition2 = 57e-12;
    for (int order = 0; order < 2; ++order) {
        GroupPoints values;
        values.states = order == 0 ? std::vector<std::vector<StateValues>>{{fast}, {slow}}
                                   : std::vector<std::vector<StateValues>>{{slow}, {fast}};
        values.slowest = {{slowest({output_edges(values.states[0][0], group.sense).rise,
                                    output_edges(values.states[1][0], group.sense).rise}),
                           slowest({output_edges(values.states[0][0], group.sense).fall,
                                    output_edges(values.states[1][0], group.sense).fall})}};
        ArcValues kept = timing_values(values, group, -1, 0);
        EXPECT_NEAR(kept.fall.delay, 0.026, 1e-12);
        EXPECT_NEAR(kept.fall.transition, 0.029, 1e-12);
        EXPECT_NEAR(kept.rise.delay, 0.045, 1e-12);
        EXPECT_NEAR(kept.rise.transition, 0.052, 1e-12);
        int fast_state = order == 0 ? 0 : 1;
        ArcValues own = timing_values(values, group, fast_state, 0);
        EXPECT_NEAR(own.fall.delay, 0.020, 1e-12);
        EXPECT_NEAR(own.rise.delay, 0.045, 1e-12);
        ArcValues other = timing_values(values, group, 1 - fast_state, 0);
        EXPECT_NEAR(other.fall.delay, 0.026, 1e-12);
        EXPECT_NEAR(other.rise.delay, 0.041, 1e-12);
    }

    std::printf("a state that was not simulated has no values\n");
    GroupPoints partial;
    partial.states = {{fast}, {}};
    EXPECT_THROW(timing_values(partial, group, 1, 0), RunError);
}
