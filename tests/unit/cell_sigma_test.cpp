// Aged sigma: symmetry groups, vectors, stored files, sigma tables and their validation
#include "cell/sigma.h"

#include "cell/unseen.h"
#include "common/error.h"
#include "common/files.h"
#include "device/devices.h"
#include "liberty/header.h"
#include "spice/deck.h"
#include "spice/fields.h"
#include "spice/runner.h"

#include "liberty_support.h"

#include "aged_support.h"

#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <unistd.h>

namespace {

using namespace apex;
using namespace apex::cell;
namespace fs = std::filesystem;
using liberty::testing::CommandResult;
using liberty::testing::run_command;

const std::string inv_4 = "sky130_fd_sc_hd__inv_4";

using apex::cell::testing::hand_law;
using apex::cell::testing::input_error;
using apex::cell::testing::pair_laws;

fs::path fresh_folder(const std::string& name) {
    return apex::cell::testing::fresh_folder("sigma", name);
}

// A side state of one point and two groups, X1 alone and X2 with X3, with per-member sensitivities in ns per V
StateSensitivity one_point_state(double first, double second) {
    StateSensitivity state;
    state.cell = "made_up";
    state.related_pin = "A";
    state.sense = "negative_unate";
    state.when = "!B";
    state.slews_ns = {0.1, 0.2};
    state.loads_pf = {0.01, 0.02};
    SymmetryGroup one, two;
    one.members = {"X1"};
    two.members = {"X2", "X3"};
    state.groups = {one, two};
    state.in_tables = {true, true};
    for (std::size_t t = 0; t < 4; ++t) {
        state.base[t] = {0.1, 0.11, 0.12, 0.13};
        state.per_member[t].assign(4, {first, second});
    }
    return state;
}

ShiftVectors three_vectors() {
    ShiftVectors vectors;
    vectors.cell = "made_up";
    vectors.transistors = {"X1", "X2", "X3"};
    vectors.means = {0.01, 0.02, 0.03};
    vectors.sigmas = {0.001, 0.002, 0.003};
    vectors.shifts = {{0.012, 0.020, 0.030}, {0.010, 0.025, 0.031}, {0.007, 0.019, 0.026}};
    return vectors;
}

// Synthetic vectors of many samples, from the bench's own draw on made-up transistors of area ratio s
ShiftVectors drawn_vectors(std::size_t count, double scale = 1, std::uint64_t seed = 7) {
    std::vector<AgedTransistor> transistors;
    for (const char* name : {"X1", "X2", "X3"}) {
        AgedTransistor transistor;
        transistor.name = name;
        transistor.model = "sky130_fd_pr__nfet_01v8";
        transistor.area_ratio = scale;
        auto shift = defect::transistor_shift(hand_law(), 10, scale);
        transistor.mean_v = shift.mean;
        transistor.sigma_v = std::sqrt(shift.variance);
        transistors.push_back(transistor);
    }
    auto vectors = draw_vectors("made_up", transistors, pair_laws(10), count, seed);
    return vectors;
}

}  // namespace

TEST(CellSigma, SampleSigmaOfThreeVectorsByHand) {
    std::printf("sample sigma of 1, 2 and 4: sqrt(7/3) by hand\n");
    EXPECT_NEAR(sample_sigma({1, 2, 4}), 1.5275252316519468, 1e-12);
    EXPECT_THROW(sample_sigma({1}), RunError);

    std::printf("three vectors through sensitivities of 2 ns/V (X1) and 3 ns/V (X2, X3)\n");
    // Deviations (V): sample 0: 0.002, 0, 0; sample 1: 0, 0.005, 0.001; sample 2: -0.003, -0.001, -0.004
    // Values (ns): 0.004; 0.018; -0.006 - 0.015 = -0.021; mean 1/3000; sigma by hand below
    double mean = (0.004 + 0.018 - 0.021) / 3;
    double hand = std::sqrt((std::pow(0.004 - mean, 2) + std::pow(0.018 - mean, 2) + std::pow(-0.021 - mean, 2)) / 2);
    auto state = one_point_state(2, 3);
    EXPECT_NEAR(linear_sigma(state, 0, 0, three_vectors(), 3), hand, 1e-12);
    std::printf("  %.6f ns by hand, %.6f ns by the bench\n", hand, linear_sigma(state, 0, 0, three_vectors(), 3));

    std::printf("more vectors than stored is refused\n");
    EXPECT_THROW(linear_sigma(state, 0, 0, three_vectors(), 4), RunError);
}

TEST(CellSigma, LawSigmaByHandAndAgainstALargeDraw) {
    std::printf("sensitivities 2 and 3 ns/V on X1 and on X2 + X3, law sigmas 1, 2 and 3 mV: "
                "sqrt(2^2 1 + 3^2 (4 + 9)) = 11 ps\n");
    auto state = one_point_state(2, 3);
    EXPECT_NEAR(linear_sigma(state, 0, 0, three_vectors(), law_samples), 0.011, 1e-12);
    std::printf("a group left out counts only when every group is asked for\n");
    state.in_tables = {true, false};
    EXPECT_NEAR(linear_sigma(state, 0, 0, three_vectors(), law_samples), 0.002, 1e-12);
    EXPECT_NEAR(linear_sigma(state, 0, 0, three_vectors(), law_samples, true), 0.011, 1e-12);
    std::printf("vectors without a law sigma of every transistor are refused\n");
    auto bare = three_vectors();
    bare.sigmas.pop_back();
    EXPECT_THROW(linear_sigma(state, 0, 0, bare, law_samples), RunError);

    std::printf("at s = 1 and s = 2, the closed form against 20,000 vectors of the bench's own draw, within 3 %%; a "
                "closed form without the 1 / s would miss at s = 2 by 41 %%\n");
    state = one_point_state(2, 3);
    for (double scale : {1.0, 2.0}) {
        auto vectors = drawn_vectors(20000, scale, 13);
        double law = linear_sigma(state, 0, 0, vectors, law_samples);
        double drawn = linear_sigma(state, 0, 0, vectors, 20000);
        std::printf("  s = %g: closed form %.4f ps, draw %.4f ps\n", scale, law * 1e3, drawn * 1e3);
        EXPECT_NEAR(law, drawn, 0.03 * drawn);
    }
}

TEST(CellSigma, AFreshDrawMustComeFromTheStoredLaws) {
    std::printf("a fresh draw of the same laws passes; a sigma or mean 1e-6 off, another transistor or a missing "
                "sigma fails\n");
    auto stored = drawn_vectors(5);
    auto fresh = drawn_vectors(50, 1, 99);
    EXPECT_NO_THROW(check_same_laws(stored, fresh, "test"));
    auto off = fresh;
    off.sigmas[1] *= 1 + 1e-6;
    EXPECT_NE(input_error([&] { check_same_laws(stored, off, "test"); }).find("X2 has another mean or sigma"),
              std::string::npos);
    off = fresh;
    off.means[2] *= 1 - 1e-6;
    EXPECT_THROW(check_same_laws(stored, off, "test"), InputError);
    off = fresh;
    off.transistors[0] = "X9";
    EXPECT_THROW(check_same_laws(stored, off, "test"), InputError);
    off = fresh;
    off.sigmas.pop_back();
    EXPECT_THROW(check_same_laws(stored, off, "test"), InputError);
}

TEST(CellSigma, PopulationWorstInBothOrders) {
    std::printf("the worst node against the fresh draw is the largest error, whichever order the nodes come in, "
                "and no node is refused\n");
    PopulationEntry low, high, middle;
    low.error_over_bound = 0.2;
    low.table = "cell_fall";
    high.error_over_bound = 1.0001;
    high.table = "cell_rise";
    middle.error_over_bound = 0.9999;
    middle.table = "rise_transition";
    EXPECT_EQ(worst_population_entry({low, high, middle}).table, "cell_rise");
    EXPECT_EQ(worst_population_entry({middle, high, low}).table, "cell_rise");
    EXPECT_EQ(worst_population_entry({middle, low}).table, "rise_transition");
    EXPECT_THROW(worst_population_entry({}), RunError);
}

TEST(CellSigma, SymmetryGroupsAndTheGroupsThatConduct) {
    std::printf("a21oi_2: eight groups of one model, size, gate net and pair of channel nets\n");
    auto netlist = read_netlist("build/netlist/tt/sky130_fd_sc_hd__a21oi_2.spice", "sky130_fd_sc_hd__a21oi_2");
    auto groups = symmetry_groups(netlist);
    std::vector<std::string> names;
    for (const auto& group : groups)
        names.push_back(group.name());
    for (const auto& name : names)
        std::printf("  %s\n", name.c_str());
    EXPECT_EQ(groups.size(), 8u);
    EXPECT_NE(std::find(names.begin(), names.end(), "X1+X11"), names.end());
    EXPECT_NE(std::find(names.begin(), names.end(), "X4+X6"), names.end());
    EXPECT_NE(std::find(names.begin(), names.end(), "X7+X8"), names.end());
    EXPECT_NE(std::find(names.begin(), names.end(), "X0"), names.end());
    EXPECT_NE(std::find(names.begin(), names.end(), "X3"), names.end());

    std::printf("groups of the other cells: inv_4 2, nor3_1 6, mux2i_1 10, xor2_1 10\n");
    for (auto [cell, count] : {std::pair{"sky130_fd_sc_hd__inv_4", 2u}, std::pair{"sky130_fd_sc_hd__nor3_1", 6u},
                               std::pair{"sky130_fd_sc_hd__mux2i_1", 10u}, std::pair{"sky130_fd_sc_hd__xor2_1", 10u}})
        EXPECT_EQ(symmetry_groups(read_netlist(std::string("build/netlist/tt/") + cell + ".spice", cell)).size(), count)
            << cell;

    std::printf("B1 with A1 = A2 = 0: the A1 and A2 nfets are off, their pfets on, every B1 transistor steps\n");
    SideState low{{"A1", 0}, {"A2", 0}};
    SideState high{{"A1", 1}, {"A2", 1}};
    for (const auto& group : groups) {
        bool on_b1 = group.gate == "B1";
        if (on_b1) {
            EXPECT_TRUE(conducts(group, low)) << group.name();
            EXPECT_TRUE(conducts(group, high)) << group.name();
        } else {
            EXPECT_EQ(conducts(group, low), group.pmos) << group.name();
            EXPECT_EQ(conducts(group, high), !group.pmos) << group.name();
        }
    }
}

TEST(CellSigma, VectorsFollowTheCountAndShiftLaws) {
    std::printf("20,000 draws of one transistor of N0 2 at s = 0.5, 1 and 2: mean N0 E[dVth], variance N0 E[dVth^2] / s, "
                "and no defect e^-2s of the time, which no Gaussian gives\n");
    for (double scale : {0.5, 1.0, 2.0}) {
        AgedTransistor transistor;
        transistor.name = "X1";
        transistor.model = "sky130_fd_pr__pfet_01v8_hvt";
        transistor.area_ratio = scale;
        auto law = defect::transistor_shift(hand_law(), 2, scale);
        transistor.mean_v = law.mean;
        auto vectors = draw_vectors("made_up", {transistor}, pair_laws(2), 20000, 11);
        double sum = 0, square = 0;
        std::size_t zeros = 0;
        for (const auto& sample : vectors.shifts) {
            sum += sample[0];
            square += sample[0] * sample[0];
            zeros += sample[0] == 0 ? 1 : 0;
        }
        double mean = sum / 20000, variance = square / 20000 - mean * mean;
        std::printf("  s = %g: mean %.4f mV against %.4f, variance %.4g against %.4g V^2, no defect %.4f against "
                    "%.4f\n",
                    scale, mean * 1e3, law.mean * 1e3, variance, law.variance, zeros / 20000.0, std::exp(-2 * scale));
        EXPECT_NEAR(mean, law.mean, 0.03 * law.mean);
        EXPECT_NEAR(variance, law.variance, 0.06 * law.variance);
        EXPECT_NEAR(zeros / 20000.0, std::exp(-2 * scale), 0.01);
    }

    std::printf("the same seed draws the same vectors; the first vectors of a longer draw are the same\n");
    auto first = drawn_vectors(20);
    auto second = drawn_vectors(40);
    for (std::size_t sample = 0; sample < 20; ++sample)
        EXPECT_EQ(first.shifts[sample], second.shifts[sample]);
}

TEST(CellSigma, StoredFilesRoundTripAndBadOnesFail) {
    auto folder = fresh_folder("files");
    std::printf("vectors and sensitivities read back as written\n");
    auto vectors = drawn_vectors(5);
    write_atomic(folder / "vectors.csv", vectors_csv({vectors}, "unit test"));
    auto read = read_vectors_csv(folder / "vectors.csv");
    ASSERT_EQ(read.size(), 1u);
    EXPECT_EQ(read[0].transistors, vectors.transistors);
    ASSERT_EQ(read[0].shifts.size(), 5u);
    for (std::size_t sample = 0; sample < 5; ++sample)
        for (std::size_t k = 0; k < 3; ++k)
            EXPECT_NEAR(read[0].shifts[sample][k], vectors.shifts[sample][k], 1e-12);
    ASSERT_EQ(read[0].sigmas.size(), 3u);
    for (std::size_t k = 0; k < 3; ++k)
        EXPECT_NEAR(read[0].sigmas[k], vectors.sigmas[k], 1e-12 * vectors.sigmas[k]);

    auto state = one_point_state(2, 3);
    state.in_tables = {true, false};
    state.per_member[1][2] = {-0.5, 4.25};
    write_atomic(folder / "sensitivities.csv", sensitivities_csv({state}, "unit test"));
    auto states = read_sensitivities_csv(folder / "sensitivities.csv");
    ASSERT_EQ(states.size(), 1u);
    EXPECT_EQ(states[0].when, "!B");
    EXPECT_EQ(states[0].in_tables, state.in_tables);
    EXPECT_EQ(states[0].slews_ns, state.slews_ns);
    EXPECT_EQ(states[0].per_member[1][2], state.per_member[1][2]);
    EXPECT_EQ(states[0].groups[1].members, state.groups[1].members);

    std::printf("a missing, garbled or short file fails and names where\n");
    EXPECT_NE(input_error([&] { read_vectors_csv(folder / "none.csv"); }).find("is missing"), std::string::npos);
    EXPECT_NE(input_error([&] { read_sensitivities_csv(folder / "none.csv"); }).find("is missing"),
              std::string::npos);
    std::string text = read_file(folder / "vectors.csv");
    auto garbled = text;
    garbled.replace(garbled.rfind(",") + 1, 3, "x.y");
    write_atomic(folder / "garbled.csv", garbled);
    EXPECT_NE(input_error([&] { read_vectors_csv(folder / "garbled.csv"); }).find("garbled.csv:"), std::string::npos);
    auto short_text = text.substr(0, text.rfind("made_up,4,X3"));
    write_atomic(folder / "short.csv", short_text);
    EXPECT_NE(input_error([&] { read_vectors_csv(folder / "short.csv"); }).find("lacks X3"), std::string::npos);
    std::printf("a sigma below 0, or one that changes between samples, fails\n");
    std::string sigma = spice::number(vectors.sigmas[2]);
    std::string last = "made_up,4,X3," + spice::number(vectors.means[2]) + "," + sigma + ",";
    ASSERT_NE(text.find(last), std::string::npos);
    auto negative = text;
    negative.replace(negative.find(last), last.size(),
                     "made_up,4,X3," + spice::number(vectors.means[2]) + ",-" + sigma + ",");
    write_atomic(folder / "negative.csv", negative);
    EXPECT_NE(input_error([&] { read_vectors_csv(folder / "negative.csv"); }).find("below 0"), std::string::npos);
    auto changed = text;
    changed.replace(changed.find(last), last.size(),
                    "made_up,4,X3," + spice::number(vectors.means[2]) + "," + spice::number(2 * vectors.sigmas[2]) +
                        ",");
    write_atomic(folder / "changed.csv", changed);
    EXPECT_NE(input_error([&] { read_vectors_csv(folder / "changed.csv"); }).find("another mean or sigma"),
              std::string::npos);

    text = read_file(folder / "sensitivities.csv");
    garbled = text;
    garbled.replace(garbled.find("cell_fall"), 9, "cell_fail");
    write_atomic(folder / "garbled.csv", garbled);
    EXPECT_NE(input_error([&] { read_sensitivities_csv(folder / "garbled.csv"); }).find("cell_fail"),
              std::string::npos);
    short_text = text.substr(0, text.rfind("\nmade_up")) + "\n";
    write_atomic(folder / "short.csv", short_text);
    EXPECT_NE(input_error([&] { read_sensitivities_csv(folder / "short.csv"); }).find("lacks"), std::string::npos);
    fs::remove_all(folder);
}

TEST(CellSigma, RowsJustPastTheirBoundsAndTheWorstInBothOrders) {
    SigmaLimits limits;
    std::printf("direct 100 ps: the bound is 5 ps, so 105.01 ps misses and 104.99 ps passes\n");
    EXPECT_GT(sigma_error_over_bound(0.10501, 0.1, limits), 1);
    EXPECT_LT(sigma_error_over_bound(0.10499, 0.1, limits), 1);
    std::printf("direct 1 ps: the 2 ps floor passes 2.99 ps, and the ratio row misses it from 1.1001 ps\n");
    EXPECT_LT(sigma_error_over_bound(0.00299, 0.001, limits), 1);
    EXPECT_GT(sigma_ratio_error(0.0011001, 0.001), limits.ratio_bound);
    EXPECT_LT(sigma_ratio_error(0.0010999, 0.001), limits.ratio_bound);
    EXPECT_GT(sigma_ratio_error(0.0008999, 0.001), limits.ratio_bound);
    EXPECT_THROW(sigma_ratio_error(0.001, 0), RunError);

    SigmaEntry pass, ratio_miss, bound_miss;
    pass.error_over_bound = 0.5;
    pass.ratio_error = 0.0999;
    ratio_miss.error_over_bound = 0.2;
    ratio_miss.ratio_error = 0.1001;
    bound_miss.error_over_bound = 1.0001;
    bound_miss.ratio_error = std::nan("");
    bound_miss.table = "cell_rise";
    ratio_miss.table = "cell_fall";
    auto misses = sigma_misses({pass, ratio_miss, bound_miss}, limits);
    ASSERT_EQ(misses.size(), 2u);
    EXPECT_EQ(misses[0].table, "cell_fall");
    EXPECT_EQ(misses[1].table, "cell_rise");
    EXPECT_EQ(worst_sigma_entry({pass, ratio_miss, bound_miss}).table, "cell_rise");
    EXPECT_EQ(worst_sigma_entry({bound_miss, ratio_miss, pass}).table, "cell_rise");
    EXPECT_EQ(worst_ratio_entry({pass, ratio_miss, bound_miss}).table, "cell_fall");
    EXPECT_EQ(worst_ratio_entry({bound_miss, ratio_miss, pass}).table, "cell_fall");
    std::printf("a transition entry past the ratio bound is printed but judged by the error row alone\n");
    SigmaEntry transition = ratio_miss;
    transition.table = "fall_transition";
    transition.ratio_error = 0.5;
    EXPECT_FALSE(ratio_judged(transition));
    EXPECT_TRUE(sigma_misses({transition}, limits).empty());
    transition.error_over_bound = 1.0001;
    EXPECT_EQ(sigma_misses({transition}, limits).size(), 1u);
    EXPECT_THROW(worst_sigma_entry({}), RunError);
    EXPECT_THROW(worst_ratio_entry({bound_miss}), RunError);
}

TEST(CellSigma, SameVectorsCarryNoSamplingNoise) {
    std::printf("a linear cell simulated with the first 50 vectors: the law's table scaled by sigma_50 / sigma_law "
                "matches it exactly, and other vectors or a swapped table do not\n");
    auto vectors = drawn_vectors(200);
    auto state = one_point_state(2, 3);
    for (std::size_t p = 0; p < 4; ++p)
        state.per_member[1][p] = {0.4, 0.9};
    auto tables = sigma_tables({&state}, -1, vectors, law_samples);
    auto first = sigma_tables({&state}, -1, vectors, 50);
    Point point{0.1, 0.01};

    // Direct values of the first 50 vectors, and of the next 50
    auto direct = [&](std::size_t table, std::size_t from) {
        std::vector<double> values;
        for (std::size_t sample = from; sample < from + 50; ++sample) {
            double value = 0;
            for (std::size_t k = 0; k < 3; ++k)
                value += state.per_member[table][0][k == 0 ? 0 : 1] * (vectors.shifts[sample][k] - vectors.means[k]);
            values.push_back(value);
        }
        return sample_sigma(values);
    };
    for (std::size_t table : {0u, 1u}) {
        double scaled = table_at(tables[table], point) * table_at(first[table], point) / table_at(tables[table], point);
        double same = sigma_ratio_error(scaled, direct(table, 0));
        double other = sigma_ratio_error(scaled, direct(table, 50));
        std::printf("  %s: ratio error %.2e with the same vectors, %.4f with the next 50\n",
                    table_names()[table].c_str(), same, other);
        EXPECT_LT(same, 1e-9);
        EXPECT_GT(other, 0.01);
    }
    double swapped = table_at(tables[1], point) * table_at(first[0], point) / table_at(tables[0], point);
    std::printf("  cell_rise read from the cell_fall table: ratio error %.3f\n",
                sigma_ratio_error(swapped, direct(0, 0)));
    EXPECT_GT(sigma_ratio_error(swapped, direct(0, 0)), 0.1);
}

TEST(CellSigma, DefaultGroupTakesTheSlowestStateOfEachEdge) {
    std::printf("two states whose delays cross between points: each point and edge takes its slower state\n");
    auto vectors = drawn_vectors(200);
    auto slow_rise = one_point_state(2, 3);
    auto slow_fall = one_point_state(5, 1);
    slow_fall.when = "B";
    for (std::size_t p = 0; p < 4; ++p) {
        slow_rise.base[0][p] = 0.2;
        slow_fall.base[0][p] = p == 3 ? 0.3 : 0.1;
        slow_rise.base[1][p] = 0.1;
        slow_fall.base[1][p] = 0.2;
    }
    for (auto order : {std::vector<const StateSensitivity*>{&slow_rise, &slow_fall},
                       std::vector<const StateSensitivity*>{&slow_fall, &slow_rise}}) {
        auto tables = sigma_tables(order, -1, vectors, 200);
        EXPECT_DOUBLE_EQ(tables[0].values[0][0], linear_sigma(slow_rise, 0, 0, vectors, 200));
        EXPECT_DOUBLE_EQ(tables[0].values[1][1], linear_sigma(slow_fall, 0, 3, vectors, 200));
        EXPECT_DOUBLE_EQ(tables[2].values[1][1], linear_sigma(slow_fall, 2, 3, vectors, 200));
        EXPECT_DOUBLE_EQ(tables[1].values[0][1], linear_sigma(slow_fall, 1, 1, vectors, 200));
        EXPECT_DOUBLE_EQ(tables[3].values[0][1], linear_sigma(slow_fall, 3, 1, vectors, 200));
    }
    std::printf("a conditional group takes its own state\n");
    auto own = sigma_tables({&slow_rise, &slow_fall}, 0, vectors, 200);
    EXPECT_DOUBLE_EQ(own[1].values[0][1], linear_sigma(slow_rise, 1, 1, vectors, 200));
}

TEST(CellSigma, LeftOutGroupsChangeSigmaOnlyAsMuchAsTheyMove) {
    auto vectors = drawn_vectors(200);
    auto state = one_point_state(2, 0);
    state.in_tables = {true, false};
    std::printf("a left-out group of no sensitivity changes nothing; one of half the counted one's changes sigma\n");
    EXPECT_DOUBLE_EQ(left_out_change(state, vectors, 200, 0.0002), 0);
    for (std::size_t t = 0; t < 4; ++t)
        for (auto& point : state.per_member[t])
            point[1] = 1;
    double change = left_out_change(state, vectors, 200, 0.0002);
    std::printf("  %.4f\n", change);
    EXPECT_GT(change, 0.1);
    std::printf("points whose full sigma lies under the floor are not counted\n");
    EXPECT_DOUBLE_EQ(left_out_change(state, vectors, 200, 1.0), 0);
}

TEST(CellSigma, PositiveNfetShiftSlowsTheFallingOutput) {
    std::printf("inv_4 aged by the hand law, stepped on the corners of its kit axes\n");
    Settings settings;
    auto header = liberty::read_kit_header(settings.kit_liberty(), {inv_4});
    auto& axes = header.cells.at(0);
    axes.index_1 = {axes.index_1.front(), axes.index_1.back()};
    axes.index_2 = {axes.index_2.front(), axes.index_2.back()};
    auto folder = fresh_folder("sign");
    spice::Runner runner;
    auto records = prepare_cells(settings, {inv_4}, runner);
    auto laws = pair_laws(10);
    auto fresh = read_file(settings.netlist(inv_4));
    auto aged = aged_netlist(fresh, inv_4, laws, "unit test");
    write_atomic(folder / (inv_4 + ".spice"), aged_netlist(fresh, inv_4, laws, "unit test", true).text);
    auto vectors = draw_vectors(inv_4, aged.transistors, laws, 10, 3);
    auto states = run_sensitivities(settings, header, records, {vectors}, folder, runner, {},
                                    {{inv_4, cell_grid(header, inv_4, "")}});
    ASSERT_EQ(states.size(), 1u);
    const auto& state = states[0];
    ASSERT_EQ(state.groups.size(), 2u);
    for (std::size_t g = 0; g < 2; ++g) {
        bool nfet = !state.groups[g].pmos && state.groups[g].model.find("nfet") != std::string::npos;
        std::size_t slowed = nfet ? 1 : 0;  // cell_fall for the nfets, cell_rise for the pfets
        for (std::size_t p = 0; p < state.points(); ++p) {
            std::printf("  %s at point %zu: %s %+.3f ps per mV of one member\n", state.groups[g].name().c_str(), p,
                        table_names()[slowed].c_str(), state.per_member[slowed][p][g]);
            EXPECT_GT(state.per_member[slowed][p][g], 0);
        }
    }
    fs::remove_all(folder);
}

TEST(CellSigma, DirectSigmaOfTenSamplesBySecondDeck) {
    std::printf("inv_4 at one point in the last interval: 10 sample decks against plain decks of one .tran each, "
                "with the same shifts written as literal sources and both edges in one transient\n");
    Settings settings;
    auto header = liberty::read_kit_header(settings.kit_liberty(), {inv_4});
    auto folder = fresh_folder("second");
    spice::Runner runner;
    auto records = prepare_cells(settings, {inv_4}, runner);
    auto laws = pair_laws(10);
    auto fresh = read_file(settings.netlist(inv_4));
    auto aged = aged_netlist(fresh, inv_4, laws, "unit test");
    auto parametric = aged_netlist(fresh, inv_4, laws, "unit test", true).text;
    write_atomic(folder / (inv_4 + ".spice"), parametric);
    auto vectors = draw_vectors(inv_4, aged.transistors, laws, 10, 5);
    Point point{1.1, 0.3};
    std::vector<std::vector<Point>> points = {{point}};
    std::vector<SampleRun> runs = {{0, 0, 0}};

    // The bench's own decks, one a sample
    std::vector<spice::Job> jobs;
    for (int sample = 0; sample < 10; ++sample)
        jobs.push_back(sample_job(settings, header, records[0], runs, points, vectors, sample, folder / (inv_4 + ".spice")));
    auto results = runner.run(jobs);

    // Plain decks: the input rises at 20 ps and falls 6 ns later, each edge settling well within its 6 ns
    write_atomic(folder / ".spiceinit", runner.spiceinit_text());
    double tramp = point.slew_ns * 1e-9 / 0.6, fall_at = 20e-12 + tramp + 6e-9;
    double tstop = fall_at + tramp + 6e-9, tmax = tstop / 4000;
    std::vector<std::array<double, 4>> second(10);
    for (std::size_t sample = 0; sample < 10; ++sample) {
        std::string text = parametric;
        for (std::size_t k = 0; k < vectors.transistors.size(); ++k) {
            std::string name = shift_parameter(vectors.transistors[k]);
            for (const std::string& sign : {std::string(""), std::string("-")}) {
                std::string key = "{" + sign + name + "}";
                auto at = text.find(key);
                if (at != std::string::npos)
                    text.replace(at, key.size(), spice::number((sign.empty() ? 1 : -1) * vectors.shifts[sample][k]));
            }
        }
        ASSERT_EQ(text.find("{"), std::string::npos);
        std::string name = "literal" + std::to_string(sample);
        write_atomic(folder / (name + ".spice"), text);
        std::ostringstream deck;
        deck << "* inv_4 shift sample " << sample << " by a plain transient\n"
             << ".lib \"" << spice::corner_section(settings).string() << "\" tt\n"
             << ".include \"" << name << ".spice\"\n.temp 25\n.option reltol=1e-4 gmin=1e-15 method=trap\n"
             << "Vvpwr vpwr 0 1.8\nVvpb vpb 0 1.8\nVvgnd vgnd 0 0\nVvnb vnb 0 0\n"
             << "Vin a 0 pwl(0 0 20p 0 " << spice::number(20e-12 + tramp) << " 1.8 " << spice::number(fall_at) << " 1.8 "
             << spice::number(fall_at + tramp) << " 0)\nCload y 0 " << spice::number(point.load_pf * 1e-12) << "\n"
             << "Xdut a vgnd vnb vpb vpwr y " << inv_4 << "\n"
             << ".tran " << spice::number(tmax) << " " << spice::number(tstop) << " 0 " << spice::number(tmax) << "\n"
             << ".meas tran cell_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n"
             << ".meas tran cell_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1\n"
             << ".meas tran fall_transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1\n"
             << ".meas tran rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1\n"
             << ".end\n";
        write_atomic(folder / (name + ".sp"), deck.str());
        CommandResult run = run_command("cd '" + folder.string() + "' && ngspice -b " + name + ".sp");
        ASSERT_EQ(run.status, 0) << run.output;
        for (std::size_t table = 0; table < 4; ++table) {
            auto at = run.output.find(table_names()[table] + " ");
            ASSERT_NE(at, std::string::npos) << run.output;
            auto equals = run.output.find("=", at);
            second[sample][table] = std::stod(run.output.substr(equals + 1)) * 1e9;
        }
    }

    for (std::size_t table = 0; table < 4; ++table) {
        std::vector<double> own, other;
        for (std::size_t sample = 0; sample < 10; ++sample) {
            own.push_back(table_value(sample_run_values(results[sample], 0, records[0].groups[0].sense),
                                      table_names()[table]));
            other.push_back(second[sample][table]);
        }
        double a = sample_sigma(own), b = sample_sigma(other);
        std::printf("  %s: %.4f ps by the sample decks, %.4f ps by the plain decks\n", table_names()[table].c_str(),
                    a * 1e3, b * 1e3);
        if (b >= 0.0002) {
            EXPECT_NEAR(a, b, 0.01 * b);
        }
    }
    fs::remove_all(folder);
}

TEST(CellSigma, SigmaGridRuleJustPastItsBoundsAndItsFile) {
    SigmaRefineLimits refine;
    std::printf("delay sigma: 6 %% of 10 ps or 0.15 ps; transition sigma: 3 %% of 100 ps or 1.5 ps\n");
    EXPECT_GT(sigma_grid_error(0.010601, 0.01, 0, refine), 1);
    EXPECT_LT(sigma_grid_error(0.010599, 0.01, 1, refine), 1);
    EXPECT_GT(sigma_grid_error(0.00115001, 0.001, 1, refine), 1);
    EXPECT_LT(sigma_grid_error(0.00114999, 0.001, 0, refine), 1);
    EXPECT_GT(sigma_grid_error(0.10301, 0.1, 2, refine), 1);
    EXPECT_LT(sigma_grid_error(0.10299, 0.1, 3, refine), 1);
    EXPECT_GT(sigma_grid_error(0.0025001, 0.001, 3, refine), 1);
    EXPECT_LT(sigma_grid_error(0.0024999, 0.001, 2, refine), 1);
    EXPECT_THROW(sigma_grid_error(std::nan(""), 0.001, 0, refine), RunError);

    std::printf("a cell with no sigma grid file takes the kit's axes; a file gives its own, and a garbled one fails\n");
    Settings settings;
    auto header = liberty::read_kit_header(settings.kit_liberty(), {inv_4});
    auto folder = fresh_folder("sigma-grid");
    auto kit = sigma_grid(header, inv_4, folder);
    EXPECT_EQ(kit.slews_ns, header.cells.at(0).index_1);
    write_atomic(folder / (inv_4 + ".toml"), "cell = \"" + inv_4 +
                                                 "\"\ninput_transition_ns = [0.01, 0.5, 1.5]\n"
                                                 "output_load_pf = [0.0005, 0.1, 0.3, 0.563059]\n");
    auto own = sigma_grid(header, inv_4, folder);
    EXPECT_EQ(own.slews_ns, (std::vector<double>{0.01, 0.5, 1.5}));
    EXPECT_EQ(own.loads_pf.size(), 4u);
    write_atomic(folder / (inv_4 + ".toml"), "cell = \"" + inv_4 + "\"\ninput_transition_ns = [0.5, 0.01]\n"
                                                                   "output_load_pf = [0.0005, 0.1]\n");
    EXPECT_THROW(sigma_grid(header, inv_4, folder), InputError);
    fs::remove_all(folder);
}
