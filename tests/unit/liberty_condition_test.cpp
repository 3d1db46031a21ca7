// Conditional timing groups in the writer and the reader
#include "common/error.h"
#include "common/files.h"
#include "liberty/condition.h"
#include "liberty/header.h"
#include "liberty/library.h"
#include "liberty/writer.h"
#include "liberty_support.h"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using namespace apex::liberty;
using namespace apex::liberty::testing;

namespace {

// 2 x 3 table whose values all differ, scaled per group
Table2 table_of(double scale) {
    Table2 table{{0.01, 0.2}, {0.001, 0.01, 0.05}, {{0.021, 0.034, 0.077}, {0.046, 0.061, 0.118}}};
    for (auto& row : table.values)
        for (double& value : row)
            value *= scale;
    return table;
}

TimingArc group_of(const std::string& when, const std::string& sdf_cond, double scale) {
    TimingArc arc;
    arc.related_pin = "B1";
    arc.timing_sense = "negative_unate";
    arc.when = when;
    arc.sdf_cond = sdf_cond;
    arc.cell_rise = TimingTable{"tiny", table_of(scale)};
    arc.cell_fall = TimingTable{"tiny", table_of(scale * 0.9)};
    arc.rise_transition = TimingTable{"tiny", table_of(scale * 1.3)};
    arc.fall_transition = TimingTable{"tiny", table_of(scale * 1.1)};
    return arc;
}

// An and-or-invert cell with B1's default group and its three states' groups
LibraryModel aoi_library() {
    LibraryModel library;
    library.header.templates.push_back(
        {"lu_table_template", "tiny", {"input_net_transition", "total_output_net_capacitance"}, {}});
    library.generator = "apex-drift condition test";
    library.name = "apex_condition_test";
    CellModel cell;
    cell.name = "aoi";
    cell.area = 7.5;
    for (const char* name : {"A1", "A2", "B1"}) {
        InputPin pin;
        pin.name = name;
        pin.capacitance = pin.rise_capacitance = pin.fall_capacitance = 0.002;
        cell.inputs.push_back(pin);
    }
    OutputPin output;
    output.name = "Y";
    output.function = "(!A1&!B1) | (!A2&!B1)";
    output.timing = {group_of("", "", 1.0), group_of("!A1&!A2", "A1 == 1'b0 && A2 == 1'b0", 0.71),
                     group_of("A1&!A2", "A1 == 1'b1 && A2 == 1'b0", 0.94),
                     group_of("!A1&A2", "A1 == 1'b0 && A2 == 1'b1", 0.83)};
    cell.outputs.push_back(output);
    library.cells.push_back(cell);
    return library;
}

using Changes = std::vector<std::pair<std::string, std::string>>;

// Write the text, replace the first occurrence of each piece, and read it back
std::vector<LibraryCell> read_changed(const ScratchFolder& folder, const Changes& changes) {
    std::string text = write_liberty(aoi_library());
    for (const auto& [from, to] : changes) {
        auto at = text.find(from);
        if (at == std::string::npos)
            throw std::runtime_error("the written library holds no '" + from + "'");
        text.replace(at, from.size(), to);
    }
    auto path = folder.path / "changed.lib";
    apex::write_atomic(path, text);
    return read_library_arcs(path);
}

// The line of the n-th occurrence of a piece of text, counted from 1
int line_of(const std::string& text, const std::string& piece, int occurrence = 1) {
    std::size_t at = std::string::npos;
    for (int k = 0; k < occurrence; ++k)
        at = text.find(piece, at == std::string::npos ? 0 : at + 1);
    return at == std::string::npos ? -1 : 1 + static_cast<int>(std::count(text.begin(), text.begin() + at, '\n'));
}

// The message of the InputError that reading the changed text throws, or empty
std::string refusal(const ScratchFolder& folder, const Changes& changes) {
    try {
        read_changed(folder, changes);
    } catch (const apex::InputError& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(LibertyCondition, SdfConditionSyntax) {
    report("sdf_cond: == != ! ~ && || & | and one-bit constants");
    std::map<std::string, int> values = {{"A1", 1}, {"A2", 0}, {"S", 1}};
    EXPECT_TRUE(evaluate_sdf_condition("A1 == 1'b1 && A2 == 1'b0", values));
    EXPECT_FALSE(evaluate_sdf_condition("A1 == 1'b0 && A2 == 1'b0", values));
    EXPECT_TRUE(evaluate_sdf_condition("A1 === 1'B1", values));
    EXPECT_TRUE(evaluate_sdf_condition("A2 != 1'b1", values));
    EXPECT_TRUE(evaluate_sdf_condition("!A2 & ~A2", values));
    EXPECT_TRUE(evaluate_sdf_condition("(A2 == 1) || (S == 'b1)", values));
    EXPECT_FALSE(evaluate_sdf_condition("A1 ^ S", values));
    EXPECT_THROW(evaluate_sdf_condition("A1 == 1'b2", values), apex::InputError);
    EXPECT_THROW(evaluate_sdf_condition("A1 == 2'b01", values), apex::InputError);
    EXPECT_THROW(evaluate_sdf_condition("A1 == 1'b0 &&", values), apex::InputError);
    EXPECT_THROW(evaluate_sdf_condition("A3 == 1'b0", values), apex::InputError);
    EXPECT_THROW(evaluate_sdf_condition("(A1 == 1'b0", values), apex::InputError);

    report("the same condition in Liberty and SDF syntax holds for the same vectors");
    std::vector<std::string> pins = {"A1", "A2", "B1"};
    EXPECT_EQ(function_vectors("A1&!A2", pins), sdf_condition_vectors("A1 == 1'b1 && A2 == 1'b0", pins));
    EXPECT_NE(function_vectors("A1&!A2", pins), sdf_condition_vectors("A1 == 1'b0 && A2 == 1'b1", pins));
}

TEST(LibertyCondition, RoundTripKeepsEveryConditionalGroup) {
    report("write B1's default group and three conditional groups, and read them back apart by when");
    ScratchFolder folder("condition-round-trip");
    auto path = folder.path / "aoi.lib";
    write_liberty_file(path, aoi_library());
    auto cells = read_library_arcs(path);
    ASSERT_EQ(cells.size(), 1u);
    LibraryModel library = aoi_library();
    const auto& written = library.cells[0].outputs[0].timing;
    ASSERT_EQ(cells[0].arcs.size(), written.size());
    for (std::size_t k = 0; k < written.size(); ++k) {
        const LibraryArc& arc = cells[0].arcs[k];
        report("  group " + std::to_string(k) + ": when \"" + arc.when + "\", sdf_cond \"" + arc.sdf_cond + "\"");
        EXPECT_EQ(arc.related_pin, "B1");
        EXPECT_EQ(arc.when, written[k].when);
        EXPECT_EQ(arc.sdf_cond, written[k].sdf_cond);
        for (const auto& [name, table] : {std::pair{"cell_rise", &written[k].cell_rise},
                                          std::pair{"fall_transition", &written[k].fall_transition}}) {
            const auto& back = arc.tables.at(name).values;
            const auto& sent = (*table)->table.values;
            ASSERT_EQ(back.size(), sent.size());
            for (std::size_t i = 0; i < sent.size(); ++i)
                for (std::size_t j = 0; j < sent[i].size(); ++j)
                    EXPECT_NEAR(back[i][j], sent[i][j], 1e-9 * sent[i][j]) << name;
        }
    }
}

TEST(LibertyCondition, GarbledOrRepeatedConditionFailsWithItsLine) {
    ScratchFolder folder("condition-refused");
    std::string text = write_liberty(aoi_library());
    int second = line_of(text, "timing ()", 2);
    int third = line_of(text, "timing ()", 3);
    ASSERT_GT(second, 0);
    auto expect_line = [](const std::string& message, int line, const std::string& words) {
        EXPECT_NE(message.find("changed.lib:" + std::to_string(line) + ":"), std::string::npos) << message;
        EXPECT_NE(message.find(words), std::string::npos) << message;
    };

    report("a when that does not parse");
    expect_line(refusal(folder, {{"when : \"!A1&!A2\"", "when : \"!A1&&!A2(\""}}), second, "when");

    report("a when that names a pin the cell lacks, or the related pin");
    expect_line(refusal(folder, {{"when : \"!A1&!A2\"", "when : \"!A1&!A3\""}}), second, "unknown pin A3");
    expect_line(refusal(folder, {{"when : \"!A1&!A2\"", "when : \"!A1&!A2&B1\""}}), second, "related pin");

    report("an sdf_cond that names a pin the cell lacks, differs from its when, or stands alone");
    expect_line(refusal(folder, {{"A1 == 1'b0 && A2 == 1'b0", "A1 == 1'b0 && A9 == 1'b0"}}), second, "unknown pin A9");
    expect_line(refusal(folder, {{"A1 == 1'b0 && A2 == 1'b0", "A1 == 1'b1 && A2 == 1'b0"}}), second,
                "is not the condition");
    expect_line(refusal(folder, {{"when : \"!A1&!A2\";", ""}}), second, "without a when");

    report("two groups under the same condition, spelt alike or not, name the first one's line");
    expect_line(refusal(folder, {{"when : \"A1&!A2\"", "when : \"!A1&!A2\""},
                                 {"sdf_cond : \"A1 == 1'b1 && A2 == 1'b0\"", "sdf_cond : \"A1 == 1'b0 && A2 == 1'b0\""}}),
                third, "line " + std::to_string(second));
    expect_line(refusal(folder, {{"when : \"A1&!A2\"", "when : \"!A2&!A1\""},
                                 {"sdf_cond : \"A1 == 1'b1 && A2 == 1'b0\"", "sdf_cond : \"A2 == 1'b0 && A1 == 1'b0\""}}),
                third, "line " + std::to_string(second));

    report("a when that overlaps another group's condition");
    expect_line(refusal(folder, {{"when : \"A1&!A2\"", "when : \"!A2\""},
                                 {"sdf_cond : \"A1 == 1'b1 && A2 == 1'b0\"", "sdf_cond : \"A2 == 1'b0\""}}),
                third, "overlaps the condition of the timing group on line " + std::to_string(second));

    report("a when that never holds");
    expect_line(refusal(folder, {{"when : \"!A1&!A2\"", "when : \"A1&!A1\""}}), second, "no input vector");
}
