// Kit error of the written tables and the cells that the library keeps
#include "cell/kit_error.h"
#include "common/error.h"
#include "common/files.h"
#include "liberty/library.h"
#include "liberty_support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sys/wait.h>

namespace {

using namespace apex;
using namespace apex::cell;

const char* table_names[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

liberty::Table2 kit_table(double scale = 1.0) {
    liberty::Table2 table;
    table.index_1 = {0.01, 0.05, 0.2};
    table.index_2 = {0.001, 0.005, 0.02};
    table.values = {{0.020, 0.030, 0.060}, {0.025, 0.037, 0.071}, {0.040, 0.055, 0.100}};
    for (auto& row : table.values)
        for (double& value : row)
            value *= scale;
    return table;
}

liberty::LibraryArc arc_of(const std::string& sense, const liberty::Table2& table) {
    liberty::LibraryArc arc{"Y", "A", sense, {}, "", "", 0, {}};
    for (const char* name : table_names)
        arc.tables[name] = table;
    return arc;
}

liberty::LibraryCell cell_of(const std::string& name, std::vector<liberty::LibraryArc> arcs) {
    liberty::LibraryCell cell;
    cell.name = name;
    cell.arcs = std::move(arcs);
    return cell;
}

// Own tables equal to the kit's at its own points, times 1 + error
liberty::LibraryCell scaled_cell(const std::string& name, double error_pct) {
    return cell_of(name, {arc_of("negative_unate", kit_table(1.0 + error_pct / 100.0))});
}

UnseenResult unseen_of(const std::vector<std::pair<std::string, double>>& ratios) {
    UnseenResult result;
    for (const auto& [cell, ratio] : ratios) {
        UnseenEntry entry;
        entry.cell = cell;
        entry.ratio = ratio;
        result.entries.push_back(entry);
    }
    return result;
}

}  // namespace

TEST(KitError, KitTableInterpolatedOffGridAndInTheLastInterval) {
    std::printf("own points between the kit's in both axes, and in the last interval of both\n");
    liberty::Table2 own;
    own.index_1 = {0.03, 0.1};
    own.index_2 = {0.003, 0.01};
    own.values = {{0.0294, 0.0400}, {0.0438, 0.0500}};
    auto entries = kit_entries(cell_of("test_cell", {arc_of("negative_unate", own)}),
                               cell_of("test_cell", {arc_of("negative_unate", kit_table())}));
    ASSERT_EQ(entries.size(), 16u);

    // Kit values worked out bilinearly from kit_table():
    // (0.03, 0.003): halfway in both first intervals, (0.020 + 0.030 + 0.025 + 0.037) / 4 = 0.028
    // (0.03, 0.01): t = 1/2 and 1/3, (0.030 + 0.037) / 3 + (0.060 + 0.071) / 6 = 0.0441667
    // (0.1, 0.003): t = 1/3 and 1/2, (0.025 + 0.037) / 3 + (0.040 + 0.055) / 6 = 0.0365
    // (0.1, 0.01): t = 1/3 in both last intervals, (4 * 0.037 + 2 * 0.071 + 2 * 0.055 + 0.100) / 9 = 0.0555556
    const double kit[2][2] = {{0.028, 0.0441666667}, {0.0365, 0.0555555556}};
    for (const auto& entry : entries) {
        EXPECT_NEAR(entry.kit_ns, kit[entry.row][entry.column], 1e-9) << entry.table << entry.row << entry.column;
        double ratio = own.values[entry.row][entry.column] / kit[entry.row][entry.column];
        EXPECT_NEAR(entry.error_pct, std::fabs(ratio - 1) * 100, 1e-6);
        EXPECT_EQ(entry.arc, "A negative_unate");
    }

    std::printf("0.0294 against 0.028 is 5 %%, 0.0438 against 0.0365 is 20 %%\n");
    EXPECT_NEAR(entries[0].error_pct, 5.0, 1e-9);
    EXPECT_NEAR(entries[2].error_pct, 20.0, 1e-9);
}

TEST(KitError, ArcOfTheSameSenseInBothOrders) {
    std::printf("a two-sense pin compares each sense with the kit's arc of that sense, whichever comes first\n");
    auto own = cell_of("test_cell",
                       {arc_of("negative_unate", kit_table(1.04)), arc_of("positive_unate", kit_table(2.0))});
    std::vector<liberty::LibraryArc> kit_arcs = {arc_of("positive_unate", kit_table(2.0)),
                                                 arc_of("negative_unate", kit_table())};
    for (int order = 0; order < 2; ++order) {
        if (order == 1)
            std::swap(kit_arcs[0], kit_arcs[1]);
        for (const auto& entry : kit_entries(own, cell_of("test_cell", kit_arcs))) {
            double expected = entry.arc == "A negative_unate" ? 4.0 : 0.0;
            EXPECT_NEAR(entry.error_pct, expected, 1e-9) << entry.arc;
        }
    }

    std::printf("a kit with two arcs of one sense is refused\n");
    EXPECT_THROW(kit_entries(own, cell_of("test_cell", {arc_of("negative_unate", kit_table()),
                                                        arc_of("negative_unate", kit_table(1.1)),
                                                        arc_of("positive_unate", kit_table())})),
                 InputError);

    std::printf("an own arc that the kit lacks is refused\n");
    EXPECT_THROW(kit_entries(own, cell_of("test_cell", {arc_of("negative_unate", kit_table())})), InputError);
    auto no_fall = arc_of("negative_unate", kit_table());
    no_fall.tables.erase("cell_fall");
    EXPECT_THROW(kit_entries(scaled_cell("test_cell", 0), cell_of("test_cell", {no_fall})), InputError);
}

TEST(KitError, MedianOfOddAndEvenCountsInAnyOrder) {
    std::printf("median of 3, 9, 1 is 3; of 4, 10, 1, 7 it is 5.5; no value fails\n");
    EXPECT_DOUBLE_EQ(median({3, 9, 1}), 3);
    EXPECT_DOUBLE_EQ(median({1, 9, 3}), 3);
    EXPECT_DOUBLE_EQ(median({4, 10, 1, 7}), 5.5);
    EXPECT_DOUBLE_EQ(median({10, 7, 4, 1}), 5.5);
    EXPECT_THROW(median({}), RunError);
}

TEST(KitError, KitMedianOfExactlyTheBoundIsWritten) {
    std::printf("own 11, 22, 33, 44 against the kit's 10, 20, 30, 40: exactly 10 %%, which is written\n");
    liberty::Table2 kit = kit_table(), own = kit_table();
    kit.index_1 = own.index_1 = {0.01, 0.05};
    kit.index_2 = own.index_2 = {0.001, 0.005};
    kit.values = {{10, 20}, {30, 40}};
    own.values = {{11, 22}, {33, 44}};
    auto verdicts = judge_cells({cell_of("cell_a", {arc_of("negative_unate", own)})},
                                {cell_of("cell_a", {arc_of("negative_unate", kit)})}, unseen_of({{"cell_a", 0.5}}));
    EXPECT_EQ(verdicts[0].kit_median_pct, 10.0);
    EXPECT_TRUE(verdicts[0].written);
}

TEST(KitError, CellsJustInsideAndJustPastEitherBound) {
    std::printf("kit median 9.99 %% is written, 10.01 %% is left out; unseen ratio 1 is written, 1.001 is left out\n");
    std::vector<liberty::LibraryCell> own = {scaled_cell("cell_a", 9.99), scaled_cell("cell_b", 10.01),
                                             scaled_cell("cell_c", 2.0), scaled_cell("cell_d", 2.0)};
    std::vector<liberty::LibraryCell> kit = {scaled_cell("cell_a", 0), scaled_cell("cell_b", 0),
                                             scaled_cell("cell_c", 0), scaled_cell("cell_d", 0)};
    auto verdicts = judge_cells(own, kit,
                                unseen_of({{"cell_a", 0.5}, {"cell_b", 0.5}, {"cell_c", 1.0}, {"cell_d", 1.001}}));
    ASSERT_EQ(verdicts.size(), 4u);
    EXPECT_NEAR(verdicts[0].kit_median_pct, 9.99, 1e-9);
    EXPECT_TRUE(verdicts[0].written);
    EXPECT_FALSE(verdicts[1].written);
    EXPECT_TRUE(verdicts[2].written);
    EXPECT_FALSE(verdicts[3].written);
    EXPECT_EQ(verdicts[0].kit_points, 36u);

    std::printf("the worst unseen ratio of a cell, whichever order its entries come in\n");
    for (auto ratios : {std::vector<std::pair<std::string, double>>{{"cell_c", 0.2}, {"cell_c", 1.3}},
                        std::vector<std::pair<std::string, double>>{{"cell_c", 1.3}, {"cell_c", 0.2}}}) {
        auto judged = judge_cells({own[2]}, {kit[2]}, unseen_of(ratios));
        EXPECT_DOUBLE_EQ(judged[0].unseen_worst, 1.3);
        EXPECT_FALSE(judged[0].written);
        EXPECT_EQ(judged[0].unseen_points, 2u);
    }

    std::printf("pending rows name only the cells left out, with their errors\n");
    std::string rows = left_out_rows(verdicts, "tt");
    EXPECT_EQ(rows.find("cell_a"), std::string::npos);
    EXPECT_NE(rows.find("apex-drift:liberty:cell_b/tt/present    left out of the library: kit median 10.01 %"),
              std::string::npos) << rows;
    EXPECT_NE(rows.find("apex-drift:liberty:cell_d/tt/present"), std::string::npos);
    EXPECT_NE(rows.find("1.001 times the bound"), std::string::npos);
    EXPECT_EQ(left_out_rows({verdicts[0], verdicts[2]}, "tt"), "");

    std::printf("a cell missing from the kit or from the unseen check is refused\n");
    EXPECT_THROW(judge_cells({own[0]}, {kit[1]}, unseen_of({{"cell_a", 0.5}})), InputError);
    EXPECT_THROW(judge_cells({own[0]}, {kit[0]}, unseen_of({{"cell_b", 0.5}})), InputError);
}

TEST(KitError, KitLibraryReadForNamedCellsAlone) {
    std::printf("the kit's library read for xor2_1 alone: two senses per input\n");
    auto cells = liberty::read_library_arcs(liberty::testing::kit_liberty(), {"sky130_fd_sc_hd__xor2_1"});
    ASSERT_EQ(cells.size(), 1u);
    EXPECT_EQ(cells[0].arcs.size(), 4u);

    std::printf("a cell the library lacks, a missing file and a garbled one are refused\n");
    EXPECT_THROW(liberty::read_library_arcs(liberty::testing::kit_liberty(), {"sky130_fd_sc_hd__nand9_9"}),
                 InputError);
    liberty::testing::ScratchFolder folder("kit-error");
    EXPECT_THROW(liberty::read_library_arcs(folder.path / "none.lib", {"cell_a"}), InputError);
    std::ofstream(folder.path / "garbled.lib") << "library (x) {\n  cell (cell_a) {\n    pin (Y) {\n";
    EXPECT_THROW(liberty::read_library_arcs(folder.path / "garbled.lib", {"cell_a"}), InputError);
}

TEST(KitError, RecordsOfTheCellsWrittenInOrder) {
    std::printf("the records kept are those of the written verdicts, in order; a mismatched list is refused\n");
    std::vector<CellRecord> records(3);
    records[0].netlist.name = "cell_a";
    records[1].netlist.name = "cell_b";
    records[2].netlist.name = "cell_c";
    std::vector<CellVerdict> verdicts(3);
    verdicts[0].cell = "cell_a";
    verdicts[1].cell = "cell_b";
    verdicts[1].written = false;
    verdicts[2].cell = "cell_c";
    auto written = written_records(records, verdicts);
    ASSERT_EQ(written.size(), 2u);
    EXPECT_EQ(written[0].netlist.name, "cell_a");
    EXPECT_EQ(written[1].netlist.name, "cell_c");

    std::swap(verdicts[0], verdicts[2]);
    EXPECT_THROW(written_records(records, verdicts), RunError);
    verdicts.pop_back();
    EXPECT_THROW(written_records(records, verdicts), RunError);
}

TEST(KitError, CellThatMissesIsLeftOutOfTheLibrary) {
    std::printf("characterize on the kit's axes: inv_4 misses the unseen-point bound and is left out, "
                "xor2_1 is written\n");
    liberty::testing::ScratchFolder folder("left-out");
    std::string command = "build/bin/apex-drift characterize --cells inv_4,xor2_1 --kit-axes --out '" +
                          (folder.path / "kit_axes.lib").string() + "' > '" + (folder.path / "out.txt").string() +
                          "' 2>&1";
    int raw = std::system(command.c_str());
    std::string output = read_file(folder.path / "out.txt");
    std::printf("%s", output.c_str());
    ASSERT_TRUE(WIFEXITED(raw) && WEXITSTATUS(raw) == 0) << output;

    auto cells = liberty::read_library_arcs(folder.path / "kit_axes.lib");
    ASSERT_EQ(cells.size(), 1u);
    EXPECT_EQ(cells[0].name, "sky130_fd_sc_hd__xor2_1");

    std::string rows = read_file(folder.path / "kit_axes.left_out");
    EXPECT_EQ(rows.rfind("apex-drift:liberty:sky130_fd_sc_hd__inv_4/tt/present    left out of the library", 0), 0u)
        << rows;
    EXPECT_EQ(rows.find("xor2_1"), std::string::npos) << rows;
    EXPECT_NE(read_file(folder.path / "report.md").find("| sky130_fd_sc_hd__inv_4 | 2.14 |"), std::string::npos);

    std::printf("inv_4 alone misses: exit 1, the last run's library gone, the miss listed\n");
    command = "build/bin/apex-drift characterize --cells inv_4 --kit-axes --out '" +
              (folder.path / "kit_axes.lib").string() + "' > '" + (folder.path / "out.txt").string() + "' 2>&1";
    raw = std::system(command.c_str());
    output = read_file(folder.path / "out.txt");
    std::printf("%s", output.c_str());
    EXPECT_TRUE(WIFEXITED(raw) && WEXITSTATUS(raw) == 1) << output;
    EXPECT_NE(output.find("no library is written"), std::string::npos);
    EXPECT_FALSE(std::filesystem::exists(folder.path / "kit_axes.lib"));
    rows = read_file(folder.path / "kit_axes.left_out");
    EXPECT_EQ(rows.rfind("apex-drift:liberty:sky130_fd_sc_hd__inv_4/tt/present", 0), 0u) << rows;
    EXPECT_EQ(std::count(rows.begin(), rows.end(), '\n'), 1);

    std::printf("--keep-all writes every cell and no list of cells left out, so the pending check fails on it\n");
    command = "build/bin/apex-drift characterize --cells inv_4 --kit-axes --keep-all --out '" +
              (folder.path / "kit_axes.lib").string() + "' > '" + (folder.path / "out.txt").string() + "' 2>&1";
    raw = std::system(command.c_str());
    EXPECT_TRUE(WIFEXITED(raw) && WEXITSTATUS(raw) == 0) << read_file(folder.path / "out.txt");
    EXPECT_TRUE(std::filesystem::exists(folder.path / "kit_axes.lib"));
    EXPECT_FALSE(std::filesystem::exists(folder.path / "kit_axes.left_out"));
}

namespace {

// A cell with two senses from A: positive tables in ns, negative ones twice as slow
std::vector<liberty::LibraryCell> two_sense_library() {
    liberty::Table2 table;
    table.index_1 = {0.01, 0.1};
    table.index_2 = {0.001, 0.01};
    table.values = {{0.020, 0.030}, {0.040, 0.050}};
    liberty::LibraryArc positive{"X", "A", "positive_unate", {}, "", "", 0, {}},
        negative{"X", "A", "negative_unate", {}, "", "", 0, {}};
    for (const char* name : table_names) {
        positive.tables[name] = table;
        negative.tables[name] = table;
        for (auto& row : negative.tables[name].values)
            for (double& value : row)
                value *= 2;
    }
    return {cell_of("cell_x", {positive, negative})};
}

std::filesystem::path write_csv(const liberty::testing::ScratchFolder& folder, const std::string& rows) {
    auto path = folder.path / "reference.tt.csv";
    std::ofstream(path) << "cell,arc,timing_type,table,index,own_ps,kit_ps\r\n" << rows;
    return path;
}

}  // namespace

TEST(KitReport, EntriesTakeTheSenseOfTheirTimingGroup) {
    std::printf("the first entry of a pin pair and point is the first timing group, the second the second\n");
    liberty::testing::ScratchFolder folder("kit-report");
    auto library = two_sense_library();
    auto entries = read_reference_csv(write_csv(folder, "cell_x,A-X,combinational,cell_rise,1 0,40,50\r\n"
                                                        "cell_x,A-X,combinational,cell_rise,1 0,80,64\r\n"),
                                      library);
    ASSERT_EQ(entries.size(), 2u);
    EXPECT_EQ(entries[0].sense, "positive_unate");
    EXPECT_EQ(entries[1].sense, "negative_unate");
    EXPECT_DOUBLE_EQ(entries[0].slew_ns, 0.1);
    EXPECT_DOUBLE_EQ(entries[0].load_pf, 0.001);

    std::printf("40 ps against 50 ps is -20 %%, 80 ps against 64 ps is +25 %%\n");
    EXPECT_NEAR(entries[0].signed_error_pct(), -20.0, 1e-12);
    EXPECT_NEAR(entries[0].error_pct(), 20.0, 1e-12);
    EXPECT_NEAR(entries[1].signed_error_pct(), 25.0, 1e-12);

    std::printf("an own value unlike the written table's, a third group, a point off the grid are refused\n");
    EXPECT_THROW(read_reference_csv(write_csv(folder, "cell_x,A-X,combinational,cell_rise,1 0,80,64\r\n"), library),
                 InputError);
    EXPECT_THROW(read_reference_csv(write_csv(folder, "cell_x,A-X,combinational,cell_rise,0 0,20,20\n"
                                                      "cell_x,A-X,combinational,cell_rise,0 0,40,20\n"
                                                      "cell_x,A-X,combinational,cell_rise,0 0,40,20\n"),
                                    library),
                 InputError);
    EXPECT_THROW(read_reference_csv(write_csv(folder, "cell_x,A-X,combinational,cell_rise,2 0,20,20\n"), library),
                 InputError);

    std::printf("missing, empty or garbled files are refused\n");
    EXPECT_THROW(read_reference_csv(folder.path / "none.csv", library), InputError);
    EXPECT_THROW(read_reference_csv(write_csv(folder, ""), library), InputError);
    for (const char* garbled : {"cell_x,A-X,combinational,cell_rise,0 0,20\n",
                                "cell_x,AX,combinational,cell_rise,0 0,20,20\n",
                                "cell_x,A-X,combinational,cell_rise,0,20,20\n",
                                "cell_x,A-X,combinational,cell_rise,0 0,twenty,20\n",
                                "cell_x,A-X,combinational,cell_rise,0 0,20,0\n",
                                "cell_y,A-X,combinational,cell_rise,0 0,20,20\n",
                                "cell_x,A-X,combinational,cell_slope,0 0,20,20\n"})
        EXPECT_THROW(read_reference_csv(write_csv(folder, garbled), library), InputError) << garbled;
    std::ofstream(folder.path / "other.csv") << "cell,arc,table,own_ps,kit_ps\n";
    EXPECT_THROW(read_reference_csv(folder.path / "other.csv", library), InputError);
}

TEST(KitReport, WorstAndHalvesOfAnArcClassInBothOrders) {
    std::printf("one entry a quadrant: each half's median is its own entry, the worst is the largest |error|\n");
    liberty::testing::ScratchFolder folder("kit-report-classes");
    auto library = two_sense_library();
    std::vector<std::string> rows = {"cell_x,A-X,combinational,cell_rise,0 0,20,25\n",   // -20 %
                                     "cell_x,A-X,combinational,cell_rise,0 1,30,24\n",   // +25 %
                                     "cell_x,A-X,combinational,cell_rise,1 0,40,40\n",   // 0 %
                                     "cell_x,A-X,combinational,cell_rise,1 1,50,40\n"};  // +25 %, later
    for (int order = 0; order < 2; ++order) {
        std::string text;
        for (const auto& row : rows)
            text += row;
        auto entries = read_reference_csv(write_csv(folder, text), library);
        auto classes = class_errors(entries);
        ASSERT_EQ(classes.size(), 1u);
        const auto& error = classes[0];
        EXPECT_EQ(error.arc, "A positive_unate");
        EXPECT_EQ(error.count, 4u);
        EXPECT_NEAR(error.quadrant_pct[0][0], -20.0, 1e-12);
        EXPECT_NEAR(error.quadrant_pct[0][1], 25.0, 1e-12);
        EXPECT_NEAR(error.quadrant_pct[1][0], 0.0, 1e-12);
        EXPECT_NEAR(error.quadrant_pct[1][1], 25.0, 1e-12);

        // |errors| 20, 25, 0, 25: median 22.5; signed -20, 25, 0, 25: median 12.5
        EXPECT_NEAR(error.median_pct, 22.5, 1e-12);
        EXPECT_NEAR(error.signed_median_pct, 12.5, 1e-12);
        EXPECT_NEAR(error.worst.error_pct(), 25.0, 1e-12);
        auto cells = cell_errors(entries);
        ASSERT_EQ(cells.size(), 1u);
        EXPECT_NEAR(cells[0].median_pct, 22.5, 1e-12);
        EXPECT_NEAR(cells[0].worst.error_pct(), 25.0, 1e-12);

        // Equal worst errors keep the first met
        std::size_t first = order == 0 ? 0 : 1;
        EXPECT_EQ(error.worst.row, first) << order;
        std::reverse(rows.begin(), rows.end());
    }
}

TEST(KitReport, CellsOverTheBoundInBothOrders) {
    std::printf("a cell at 10 %% passes the kit gate, one at 10.01 %% fails it, whichever comes first\n");
    std::vector<CellError> cells(2);
    cells[0].cell = "cell_a";
    cells[0].median_pct = 10.0;
    cells[1].cell = "cell_b";
    cells[1].median_pct = 10.01;
    for (int order = 0; order < 2; ++order) {
        auto over = cells_over_bound(cells);
        ASSERT_EQ(over.size(), 1u);
        EXPECT_EQ(over[0].cell, "cell_b");
        std::swap(cells[0], cells[1]);
    }
    EXPECT_TRUE(cells_over_bound({}).empty());
}

namespace {

// cell_c with A's default group and two conditional groups, the second twice as slow as the kit
liberty::LibraryCell conditional_cell() {
    auto cell = scaled_cell("cell_c", 2.0);
    for (const auto& [when, scale] : {std::pair{"B", 1.02}, std::pair{"!B", 2.0}}) {
        auto arc = arc_of("negative_unate", kit_table(scale));
        arc.when = when;
        cell.arcs.push_back(arc);
    }
    return cell;
}

UnseenEntry unseen_entry(const std::string& arc, const std::string& when, double ratio) {
    UnseenEntry entry;
    entry.cell = "cell_c";
    entry.arc = arc;
    entry.when = when;
    entry.ratio = ratio;
    entry.table = "cell_fall";
    entry.point = {0.07, 0.004};
    entry.table_ns = 0.05;
    entry.direct_ns = 0.06;
    return entry;
}

}  // namespace

TEST(KitError, ConditionalGroupJustPastItsBoundIsLeftOutAlone) {
    std::printf("a conditional group at 1.001 is left out and its cell and default group kept; at 1 it is written\n");
    auto own = conditional_cell();
    auto kit = scaled_cell("cell_c", 0);
    for (double ratio : {1.0, 1.001}) {
        UnseenResult unseen;
        unseen.entries = {unseen_entry("A negative_unate", "", 0.4),
                          unseen_entry("A negative_unate when B", "B", 0.3),
                          unseen_entry("A negative_unate when !B", "!B", ratio)};
        auto verdicts = judge_cells({own}, {kit}, unseen);
        ASSERT_EQ(verdicts.size(), 1u);
        EXPECT_TRUE(verdicts[0].written);
        EXPECT_DOUBLE_EQ(verdicts[0].unseen_worst, 0.4);
        ASSERT_EQ(verdicts[0].conditional.size(), 2u);
        EXPECT_TRUE(verdicts[0].conditional[0].written);
        EXPECT_EQ(verdicts[0].conditional[1].written, ratio <= 1.0);

        std::printf("  ratio %.3f: the written record keeps %s\n", ratio, ratio <= 1.0 ? "three groups" : "two");
        CellRecord record;
        record.netlist.name = "cell_c";
        liberty::OutputPin pin;
        pin.name = "Y";
        for (const char* when : {"", "B", "!B"}) {
            liberty::TimingArc arc;
            arc.related_pin = "A";
            arc.timing_sense = "negative_unate";
            arc.when = when;
            pin.timing.push_back(arc);
        }
        record.model.outputs.push_back(pin);
        auto written = written_records({record}, verdicts);
        ASSERT_EQ(written.size(), 1u);
        const auto& timing = written[0].model.outputs[0].timing;
        EXPECT_EQ(timing.size(), ratio <= 1.0 ? 3u : 2u);
        EXPECT_EQ(timing.back().when, ratio <= 1.0 ? "!B" : "B");

        std::string rows = left_out_rows(verdicts, "tt");
        if (ratio <= 1.0) {
            EXPECT_EQ(rows, "");
        } else {
            std::printf("  %s", rows.c_str());
            EXPECT_EQ(rows.rfind("arc:cell_c/tt/A/negative_unate/!B    left out of the library, its default group "
                                 "kept: worst unseen-point error 1.001 times the bound, cell_fall at 0.07 ns and "
                                 "0.004 pF, table 50.00 ps against 60.00 ps direct\n",
                                 0),
                      0u)
                << rows;
        }
    }

    std::printf("the worst of a conditional group in both orders, and a default miss still leaves the cell out\n");
    for (bool swapped : {false, true}) {
        UnseenResult unseen;
        unseen.entries = {unseen_entry("A negative_unate", "", 1.2), unseen_entry("A negative_unate when B", "B", 0.3),
                          unseen_entry("A negative_unate when B", "B", 0.9),
                          unseen_entry("A negative_unate when !B", "!B", 0.1)};
        if (swapped)
            std::swap(unseen.entries[1], unseen.entries[2]);
        auto verdicts = judge_cells({own}, {kit}, unseen);
        EXPECT_FALSE(verdicts[0].written);
        EXPECT_DOUBLE_EQ(verdicts[0].conditional[0].worst.ratio, 0.9);
        EXPECT_EQ(left_out_rows(verdicts, "tt").find("arc:"), std::string::npos);
    }

    std::printf("a conditional miss where the default group's table gives the same value leaves the cell out\n");
    for (bool shared : {false, true}) {
        UnseenResult unseen;
        unseen.entries = {unseen_entry("A negative_unate", "", 0.4), unseen_entry("A negative_unate when B", "B", 0.3),
                          unseen_entry("A negative_unate when !B", "!B", 1.001)};
        unseen.entries[2].default_table = shared;
        auto verdicts = judge_cells({own}, {kit}, unseen);
        EXPECT_EQ(verdicts[0].written, !shared);
        EXPECT_DOUBLE_EQ(verdicts[0].unseen_worst, shared ? 1.001 : 0.4);
    }

    std::printf("a conditional group that the unseen check lacks is refused\n");
    UnseenResult partial;
    partial.entries = {unseen_entry("A negative_unate", "", 0.4), unseen_entry("A negative_unate when B", "B", 0.3)};
    EXPECT_THROW(judge_cells({own}, {kit}, partial), InputError);
}

TEST(KitError, ConditionalGroupComparedWithTheKitsDefault) {
    std::printf("a conditional group against a kit with no when takes the kit's default group of its sense\n");
    auto own = conditional_cell();
    auto kit = scaled_cell("cell_c", 0);
    auto entries = kit_entries(own, kit);
    ASSERT_EQ(entries.size(), 3u * 36u);
    EXPECT_EQ(entries[36].arc, "A negative_unate when B");
    EXPECT_NEAR(entries[36].error_pct, 2.0, 1e-9);
    EXPECT_NEAR(entries[72].error_pct, 100.0, 1e-9);

    std::printf("a kit group of the same condition is taken before the default\n");
    auto kit_conditional = arc_of("negative_unate", kit_table(2.0));
    kit_conditional.when = "!B";
    kit.arcs.push_back(kit_conditional);
    entries = kit_entries(own, kit);
    EXPECT_NEAR(entries[72].error_pct, 0.0, 1e-9);
    EXPECT_NEAR(entries[36].error_pct, 2.0, 1e-9);
}

TEST(KitReport, ConditionalEntriesTakeTheGroupOfTheirCondition) {
    std::printf("A-X@B reads the group under when B, and A-X stays the first default group\n");
    liberty::testing::ScratchFolder folder("kit-report-conditional");
    auto library = two_sense_library();
    library[0].inputs = {"A", "B"};
    auto conditional = library[0].arcs[1];
    conditional.when = "B";
    for (auto& [name, table] : conditional.tables)
        for (auto& row : table.values)
            for (double& value : row)
                value *= 1.5;
    library[0].arcs.push_back(conditional);
    auto entries = read_reference_csv(write_csv(folder, "cell_x,A-X@B,combinational,cell_rise,1 0,120,100\n"
                                                        "cell_x,A-X,combinational,cell_rise,1 0,40,50\n"),
                                      library);
    ASSERT_EQ(entries.size(), 2u);
    EXPECT_EQ(entries[0].when, "B");
    EXPECT_EQ(entries[0].sense, "negative_unate");
    EXPECT_EQ(entries[1].when, "");
    EXPECT_EQ(entries[1].sense, "positive_unate");

    std::printf("a condition spelt otherwise, as signoff strips spaces, reads the same group\n");
    library[0].arcs[2].when = "B & 1";
    auto spelt = read_reference_csv(write_csv(folder, "cell_x,A-X@B,combinational,cell_rise,1 0,120,100\n"), library);
    EXPECT_EQ(spelt[0].when, "B & 1");
    library[0].arcs[2].when = "B";

    std::printf("its class is its own, apart from the default group of the same sense\n");
    auto classes = class_errors(entries);
    ASSERT_EQ(classes.size(), 2u);
    EXPECT_EQ(classes[0].arc, "A negative_unate when B");

    std::printf("a condition that the library lacks, an empty one or a second group of one condition is refused\n");
    EXPECT_THROW(read_reference_csv(write_csv(folder, "cell_x,A-X@!B,combinational,cell_rise,1 0,120,100\n"), library),
                 InputError);
    EXPECT_THROW(read_reference_csv(write_csv(folder, "cell_x,A-X@,combinational,cell_rise,1 0,120,100\n"), library),
                 InputError);
    EXPECT_THROW(read_reference_csv(write_csv(folder, "cell_x,A-X@B,combinational,cell_rise,1 0,120,100\n"
                                                      "cell_x,A-X@B,combinational,cell_rise,1 0,120,100\n"),
                                    library),
                 InputError);
}
