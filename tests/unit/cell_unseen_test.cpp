// Unseen-point check: bound, worst point, interpolation, draws, library reading and the miss on the kit's axes
#include "cell/unseen.h"
#include "common/error.h"
#include "liberty/header.h"
#include "liberty/library.h"
#include "liberty/writer.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <unistd.h>

namespace {

using namespace apex;
using namespace apex::cell;

const std::string inv_4 = "sky130_fd_sc_hd__inv_4";

std::filesystem::path temporary_folder(const std::string& name) {
    auto folder = std::filesystem::temp_directory_path() / ("apex-drift-" + name + "-" + std::to_string(::getpid()));
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

UnseenEntry entry(const std::string& table, double ratio) {
    UnseenEntry e;
    e.cell = inv_4;
    e.arc = "A negative_unate";
    e.table = table;
    e.ratio = ratio;
    return e;
}

// A small library around one timing group, with table text that a test may garble
std::string small_library(const std::string& fall_values) {
    std::string table_rise = "index_1 (\"0.01, 0.1\"); index_2 (\"0.001, 0.01\"); values (\"0.01, 0.02\", \"0.03, 0.04\");";
    std::string table_fall = "index_1 (\"0.01, 0.1\"); index_2 (\"0.001, 0.01\"); values (" + fall_values + ");";
    return "library (small) {\n"
           "  cell (" + inv_4 + ") {\n"
           "    pin (Y) {\n"
           "      direction : output;\n"
           "      timing () {\n"
           "        related_pin : \"A\";\n"
           "        timing_sense : negative_unate;\n"
           "        cell_rise (t) { " + table_rise + " }\n"
           "        cell_fall (t) {\n          " + table_fall + "\n        }\n"
           "        rise_transition (t) { " + table_rise + " }\n"
           "        fall_transition (t) { " + table_rise + " }\n"
           "      }\n"
           "    }\n"
           "  }\n"
           "}\n";
}

}  // namespace

TEST(UnseenCheck, BoundJustPastAndJustInside) {
    std::printf("5 %% or 2 ps: 1.01 of the bound fails and 0.99 passes, above and below the direct value\n");
    // 5 % of 0.1 ns is 5 ps
    EXPECT_NEAR(error_over_bound(0.10505, 0.1), 1.01, 1e-9);
    EXPECT_NEAR(error_over_bound(0.09495, 0.1), 1.01, 1e-9);
    EXPECT_NEAR(error_over_bound(0.10495, 0.1), 0.99, 1e-9);
    EXPECT_GT(error_over_bound(0.10505, 0.1), 1.0);
    EXPECT_LE(error_over_bound(0.10495, 0.1), 1.0);

    std::printf("at 30 ps 5 %% is 1.5 ps, so the 2 ps floor governs; at 40 ps both are 2 ps\n");
    EXPECT_NEAR(error_over_bound(0.03202, 0.03), 1.01, 1e-9);
    EXPECT_NEAR(error_over_bound(0.02798, 0.03), 1.01, 1e-9);
    EXPECT_NEAR(error_over_bound(0.03198, 0.03), 0.99, 1e-9);
    EXPECT_NEAR(error_over_bound(0.04202, 0.04), 1.01, 1e-9);
    EXPECT_NEAR(error_over_bound(0.04198, 0.04), 0.99, 1e-9);

    EXPECT_THROW(error_over_bound(std::nan(""), 0.03), RunError);
    EXPECT_THROW(error_over_bound(0.03, -INFINITY), RunError);
}

TEST(UnseenCheck, WorstEntryInBothOrders) {
    std::printf("the worst point is picked with unequal errors in both orders, the first of equals\n");
    std::vector<UnseenEntry> entries = {entry("cell_rise", 0.4), entry("cell_fall", 1.3), entry("fall_transition", 0.2)};
    EXPECT_EQ(worst_entry(entries).table, "cell_fall");
    std::swap(entries[0], entries[1]);
    EXPECT_EQ(worst_entry(entries).table, "cell_fall");
    std::reverse(entries.begin(), entries.end());
    EXPECT_EQ(worst_entry(entries).table, "cell_fall");
    EXPECT_EQ(worst_entry({entry("cell_rise", 0.7), entry("cell_fall", 0.7)}).table, "cell_rise");
    EXPECT_THROW(worst_entry({}), RunError);
}

TEST(UnseenCheck, TableValueInTheLastIntervalByHand) {
    std::printf("the check's lookup at (0.4 ns, 8 fF), in the last interval of both axes of a 3 x 3 table\n");
    liberty::Table2 table{{0.1, 0.2, 0.5},
                          {0.001, 0.004, 0.01},
                          {{0.011, 0.017, 0.029}, {0.023, 0.30, 0.45}, {0.061, 0.52, 0.81}}};
    // fractions: (0.4 - 0.2) / 0.3 = 2/3 along index_1, (0.008 - 0.004) / 0.006 = 2/3 along index_2
    // (1/3)(1/3) 0.30 + (1/3)(2/3) 0.45 + (2/3)(1/3) 0.52 + (2/3)(2/3) 0.81 = 5.48 / 9
    EXPECT_NEAR(table_at(table, {0.4, 0.008}), 5.48 / 9, 1e-12);
    // the same point with its axes swapped reads another cell of the table
    EXPECT_GT(std::fabs(table_at(table, {0.008, 0.4}) - 5.48 / 9), 0.1);
}

TEST(UnseenCheck, PointsAvoidTheGridAndTheTestedPoints) {
    std::printf("13 points from a fixed seed, off both axes, one in each log stratum of each axis, the last in the\n"
                "last interval of both\n");
    std::vector<double> slews = {0.01, 0.05, 0.2, 1.5}, loads = {0.0005, 0.005, 0.05, 0.5};
    auto points = unseen_points(slews, loads, 12, 7, {});
    ASSERT_EQ(points.size(), 13u);
    for (const auto& p : points) {
        EXPECT_GT(p.slew_ns, slews.front());
        EXPECT_LT(p.slew_ns, slews.back());
        EXPECT_GT(p.load_pf, loads.front());
        EXPECT_LT(p.load_pf, loads.back());
        for (double s : slews)
            EXPECT_NE(p.slew_ns, s);
        for (double l : loads)
            EXPECT_NE(p.load_pf, l);
    }
    EXPECT_GT(points.back().slew_ns, 0.2);
    EXPECT_GT(points.back().load_pf, 0.05);
    std::vector<int> slew_strata(12, 0), load_strata(12, 0);
    for (std::size_t k = 0; k < 12; ++k) {
        double slew_share = std::log(points[k].slew_ns / slews.front()) / std::log(slews.back() / slews.front());
        double load_share = std::log(points[k].load_pf / loads.front()) / std::log(loads.back() / loads.front());
        ++slew_strata.at(static_cast<std::size_t>(slew_share * 12));
        ++load_strata.at(static_cast<std::size_t>(load_share * 12));
    }
    EXPECT_EQ(slew_strata, std::vector<int>(12, 1));
    EXPECT_EQ(load_strata, std::vector<int>(12, 1));

    std::printf("the same seed draws the same points; another seed others\n");
    auto again = unseen_points(slews, loads, 12, 7, {});
    EXPECT_EQ(again.front().slew_ns, points.front().slew_ns);
    EXPECT_NE(unseen_points(slews, loads, 12, 8, {}).front().slew_ns, points.front().slew_ns);
    EXPECT_NE(arc_seed(7, inv_4, "A", "negative_unate"), arc_seed(7, inv_4, "B", "negative_unate"));

    std::printf("a tested point that the draw would give is skipped\n");
    auto avoided = unseen_points(slews, loads, 12, 7, {points.front()});
    EXPECT_NE(avoided.front().slew_ns, points.front().slew_ns);
    for (const auto& p : avoided)
        EXPECT_FALSE(p.slew_ns == points.front().slew_ns && p.load_pf == points.front().load_pf);

    EXPECT_THROW(unseen_points({0.01}, loads, 12, 7, {}), RunError);
    EXPECT_THROW(unseen_points({0.0, 0.1}, loads, 12, 7, {}), RunError);
}

TEST(UnseenCheck, MissingOrGarbledLibraryFails) {
    std::printf("a missing library, a short row, a word among the values and a missing table each fail\n");
    auto folder = temporary_folder("unseen-lib");
    EXPECT_THROW(liberty::read_library_arcs(folder / "none.lib"), InputError);

    auto file = folder / "small.lib";
    std::ofstream(file) << small_library("\"0.05, 0.06\", \"0.07, 0.08\"");
    auto cells = liberty::read_library_arcs(file);
    ASSERT_EQ(cells.size(), 1u);
    ASSERT_EQ(cells[0].arcs.size(), 1u);
    EXPECT_DOUBLE_EQ(cells[0].arcs[0].tables.at("cell_fall").values[1][0], 0.07);

    std::ofstream(file) << small_library("\"0.05, 0.06\", \"0.07\"");
    try {
        liberty::read_library_arcs(file);
        ADD_FAILURE() << "no InputError";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("small.lib:9"), std::string::npos) << error.what();
    }
    std::ofstream(file) << small_library("\"0.05, 0.06\", \"0.07, fast\"");
    EXPECT_THROW(liberty::read_library_arcs(file), InputError);
    std::string text = small_library("\"0.05, 0.06\", \"0.07, 0.08\"");
    text.replace(text.find("cell_fall"), 9, "cell_fail");
    std::ofstream(file) << text;
    EXPECT_THROW(liberty::read_library_arcs(file), InputError);
    std::filesystem::remove_all(folder);
}

TEST(UnseenCheck, KitAxesMissAndTheWorstIsNamed) {
    std::printf("inv_4 on the kit's 7 x 7 axes: the check finds the cell_fall miss of the repair issue\n");
    Settings settings;
    auto header = liberty::read_kit_header(settings.kit_liberty(), {inv_4});
    auto folder = temporary_folder("unseen-kit-axes");
    spice::Runner runner;

    // Characterize on the kit's axes
    auto records = characterize(settings, header, {inv_4}, runner, "");

    // One truth deck, three table decks of at most 24 of the 49 points, a matching deck for one copy and one for the
    // full load of A's one pin state, and two check decks
    std::printf("  %d decks, against 1 + 3 + 2 + 2 by hand\n", records[0].decks);
    EXPECT_EQ(records[0].decks, 8);
    liberty::LibraryModel library;
    library.header = header;
    library.generator = "unit test";
    library.name = "kit_axes";
    library.cells.push_back(records[0].model);
    liberty::write_liberty_file(folder / "kit_axes.lib", library);

    std::printf("the drawn points alone, with no fixed probe point\n");
    auto drawn = check_unseen(settings, header, folder / "kit_axes.lib", runner, {}, folder / "grids", folder / "none");
    std::printf("  worst %.3f: %s at %.4g ns, %.4g pF\n", drawn.worst.ratio, drawn.worst.table.c_str(),
                drawn.worst.point.slew_ns, drawn.worst.point.load_pf);
    EXPECT_GT(drawn.worst.ratio, 1.0);
    EXPECT_EQ(drawn.groups.at(0).points, 49u);

    std::printf("with the repair issue's three probe points\n");
    auto result = check_unseen(settings, header, folder / "kit_axes.lib", runner, {}, folder / "grids");
    const auto& w = result.worst;
    std::printf("  worst %.3f: %s at %.4g ns, %.4g pF, table %.2f ps, direct %.2f ps\n", w.ratio, w.table.c_str(),
                w.point.slew_ns, w.point.load_pf, w.table_ns * 1e3, w.direct_ns * 1e3);
    EXPECT_GT(w.ratio, 1.0);
    EXPECT_EQ(w.table, "cell_fall");
    EXPECT_EQ(result.groups.size(), 1u);
    EXPECT_EQ(result.groups[0].rounds, 0);
    EXPECT_EQ(result.groups[0].slews, 7u);

    std::printf("the direct run at 0.444 ns and 11.61 fF against the repair issue's own ngspice probe, 68.71 ps\n");
    bool found = false;
    for (const auto& e : result.entries) {
        if (e.table == "cell_fall" && e.point.slew_ns == 0.444 && e.point.load_pf == 0.01161) {
            found = true;
            std::printf("  direct %.2f ps\n", e.direct_ns * 1e3);
            EXPECT_NEAR(e.direct_ns, 0.06871, 0.0005);
        }
    }
    EXPECT_TRUE(found) << "the probe point of tests/cases/unseen was not checked";

    std::printf("the kit-axes library against inv_4's refined grid file is refused\n");
    try {
        check_unseen(settings, header, folder / "kit_axes.lib", runner, {}, "tests/cases/grids");
        ADD_FAILURE() << "no RunError";
    } catch (const RunError& error) {
        EXPECT_NE(std::string(error.what()).find("not on the axes of its grid file"), std::string::npos)
            << error.what();
    }
    std::filesystem::remove_all(folder);
}

TEST(UnseenCheck, ConditionalGroupTakesTheStatesItsWhenAllows) {
    std::printf("a21oi_2 B1: each state's when allows that state alone, a wider when two, a false one none\n");
    ArcGroup b1{"B1", Sense::negative_unate, {{{"A1", 0}, {"A2", 0}}, {{"A1", 1}, {"A2", 0}}, {{"A1", 0}, {"A2", 1}}}};
    EXPECT_EQ(allowed_states(b1, "!A1&!A2"), (std::vector<std::size_t>{0}));
    EXPECT_EQ(allowed_states(b1, "A1&!A2"), (std::vector<std::size_t>{1}));
    EXPECT_EQ(allowed_states(b1, "!A1&A2"), (std::vector<std::size_t>{2}));
    EXPECT_EQ(allowed_states(b1, "!A1"), (std::vector<std::size_t>{0, 2}));
    EXPECT_THROW(allowed_states(b1, "A1&A2"), RunError);
    EXPECT_THROW(allowed_states(b1, "A1&C"), InputError);

    std::printf("a conditional group draws its own points, and the default group keeps its stream\n");
    std::vector<double> slews = {0.01, 0.1, 1.0}, loads = {0.001, 0.01, 0.1};
    auto base = unseen_points(slews, loads, 8, arc_seed(2026, "a21oi_2", "B1", "negative_unate"), {});
    auto again = unseen_points(slews, loads, 8, arc_seed(2026, "a21oi_2", "B1", "negative_unate"), {});
    auto own = unseen_points(slews, loads, 8, arc_seed(2026, "a21oi_2", "B1", "negative_unate when A1&!A2"), {});
    auto other = unseen_points(slews, loads, 8, arc_seed(2026, "a21oi_2", "B1", "negative_unate when !A1&A2"), {});
    EXPECT_EQ(base[0].slew_ns, again[0].slew_ns);
    EXPECT_NE(base[0].slew_ns, own[0].slew_ns);
    EXPECT_NE(own[0].slew_ns, other[0].slew_ns);
}

TEST(UnseenCheck, MissingConditionalGroupMustBeListed) {
    std::printf("a conditional group that the library lacks must start a row of its list, at its own corner\n");
    std::vector<MissingGroup> missing = {{"sky130_fd_sc_hd__mux2i_1", "A0", "negative_unate", "A1&!S"},
                                         {"sky130_fd_sc_hd__a21oi_2", "B1", "negative_unate", "!A1&A2"}};
    std::string rows = "apex-drift:liberty:sky130_fd_sc_hd__xor2_1/tt/present    left out\n"
                       "arc:sky130_fd_sc_hd__mux2i_1/tt/A0/negative_unate/A1&!S    left out of the library\n";
    auto unlisted = unlisted_groups(missing, rows, "tt");
    ASSERT_EQ(unlisted.size(), 1u);
    EXPECT_EQ(unlisted[0].cell, "sky130_fd_sc_hd__a21oi_2");
    EXPECT_EQ(unlisted_groups(missing, rows, "tt_aged").size(), 2u);
    EXPECT_EQ(unlisted_groups(missing, "", "tt").size(), 2u);
    EXPECT_TRUE(unlisted_groups({}, "", "tt").empty());

    std::printf("a key that is only the start of a longer one does not name the group\n");
    EXPECT_EQ(unlisted_groups({{"sky130_fd_sc_hd__mux2i_1", "A0", "negative_unate", "A1"}}, rows, "tt").size(), 1u);
    EXPECT_EQ(conditional_key("c", "tt", "B1", "negative_unate", "!A1&!A2"), "arc:c/tt/B1/negative_unate/!A1&!A2");
}
