// Liberty parser tests
#include "liberty/header.h"
#include "liberty/parser.h"
#include "liberty_support.h"

#include "common/error.h"
#include "common/files.h"

#include <gtest/gtest.h>

#include <chrono>
#include <functional>
#include <sstream>
#include <vector>

using namespace apex::liberty;
using namespace apex::liberty::testing;

namespace {

// Message of the InputError thrown by action, or empty when none is thrown
std::string input_error(const std::function<void()>& action) {
    try {
        action();
    } catch (const apex::InputError& error) {
        return error.what();
    }
    return "";
}

std::string parse_error(const std::string& text) {
    return input_error([&] { parse_liberty(text, "test.lib"); });
}

std::vector<std::string> split_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    return lines;
}

std::string join_lines(const std::vector<std::string>& lines) {
    std::string text;
    for (const std::string& line : lines)
        text += line + "\n";
    return text;
}

size_t line_index_of(const std::vector<std::string>& lines, const std::string& wanted) {
    for (size_t k = 0; k < lines.size(); ++k)
        if (lines[k].find(wanted) != std::string::npos)
            return k;
    return lines.size();
}

const char* sample =
    "/* header comment\n"
    "   on two lines */\n"
    "library (demo) {\n"
    "    time_unit : \"1ns\" ;  // trailing comment\n"
    "    capacitive_load_unit (1, pf);\n"
    "    lu_table_template (del) {\n"
    "        variable_1 : input_net_transition;\n"
    "        index_1 (\"1, 2, \\\n"
    "                 3\");\n"
    "    }\n"
    "    cell (\"inv\") {\n"
    "        area : 1.5\n"
    "        pin (A) { direction : input; }\n"
    "        values (\"1, 2\", \\\n"
    "                \"3, 4\");\n"
    "    }\n"
    "}\n";

}  // namespace

TEST(LibertyParser, ReadsGroupsAttributesAndLines) {
    report("groups, simple and complex attributes, comments, continuations and line numbers");
    Group library = parse_liberty(sample, "sample.lib");
    EXPECT_EQ(library.name, "library");
    EXPECT_EQ(library.argument(), "demo");
    EXPECT_EQ(library.line, 3);

    const Attribute* time_unit = library.attribute("time_unit");
    ASSERT_NE(time_unit, nullptr);
    EXPECT_EQ(time_unit->text(), "1ns");
    EXPECT_TRUE(time_unit->values.front().quoted);
    EXPECT_EQ(time_unit->line, 4);

    const Attribute* load = library.attribute("capacitive_load_unit");
    ASSERT_NE(load, nullptr);
    EXPECT_TRUE(load->complex);
    ASSERT_EQ(load->values.size(), 2u);
    EXPECT_EQ(load->values[1].text, "pf");

    const Group* shape = library.group("lu_table_template", "del");
    ASSERT_NE(shape, nullptr);
    const Attribute* index = shape->attribute("index_1");
    ASSERT_NE(index, nullptr);
    EXPECT_EQ(parse_number_list(index->text(), "sample.lib"), (std::vector<double>{1, 2, 3}));

    report("a missing semicolon at the end of a line is accepted; values are not stored");
    const Group* cell = library.group("cell", "inv");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(cell->line, 11);
    ASSERT_NE(cell->attribute("area"), nullptr);
    EXPECT_DOUBLE_EQ(cell->attribute("area")->number("sample.lib"), 1.5);
    ASSERT_NE(cell->group("pin", "A"), nullptr);
    EXPECT_EQ(cell->group("pin", "A")->line, 13);
    const Attribute* values = cell->attribute("values");
    ASSERT_NE(values, nullptr);
    EXPECT_TRUE(values->skipped);
    EXPECT_TRUE(values->values.empty());
    EXPECT_EQ(values->line, 14);

    report("values are stored when the caller asks for them");
    ParseOptions keep_all;
    keep_all.skip_arguments.clear();
    Group full = parse_liberty(sample, "sample.lib", keep_all);
    ASSERT_EQ(full.group("cell", "inv")->attribute("values")->values.size(), 2u);
    EXPECT_EQ(full.group("cell", "inv")->attribute("values")->values[1].text, "3, 4");
}

TEST(LibertyParser, SmallGarbledTextsReportTheirLine) {
    report("unterminated string on line 3");
    std::string message = parse_error("library (x) {\n  a : 1;\n  b : \"open\n  c : 2;\n}\n");
    EXPECT_EQ(message.rfind("test.lib:3: unterminated string", 0), 0u) << message;

    report("unterminated comment starting on line 2");
    message = parse_error("library (x) {\n  /* never closed\n  a : 1;\n}\n");
    EXPECT_EQ(message.rfind("test.lib:2: unterminated comment", 0), 0u) << message;

    report("unbalanced parenthesis on line 3");
    message = parse_error("library (x) {\n  a : 1;\n  index_1 (\"1, 2\" ;\n}\n");
    EXPECT_EQ(message.rfind("test.lib:3: ", 0), 0u) << message;

    report("stray closing brace after the library on line 4");
    message = parse_error("library (x) {\n  a : 1;\n}\n}\n");
    EXPECT_EQ(message.rfind("test.lib:4: ", 0), 0u) << message;

    report("second value in a simple attribute on line 2");
    message = parse_error("library (x) {\n  a : 1 2;\n}\n");
    EXPECT_EQ(message.rfind("test.lib:2: expected ';'", 0), 0u) << message;

    report("end of file inside a group, seen on the last line (3)");
    message = parse_error("library (x) {\n  cell (y) {\n    a : 1;\n");
    EXPECT_EQ(message.rfind("test.lib:3: unexpected end of file", 0), 0u) << message;

    report("empty file");
    EXPECT_FALSE(parse_error("").empty());
}

TEST(LibertyParser, KitFileParsesQuicklyWithoutTableValues) {
    std::filesystem::path lib = kit_liberty();
    ASSERT_FALSE(lib.empty()) << "PDK_ROOT is not set";
    ASSERT_TRUE(std::filesystem::exists(lib)) << lib;

    report("parse " + lib.string());
    auto start = std::chrono::steady_clock::now();
    Group library = parse_liberty_file(lib);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    report("parsed in " + std::to_string(seconds) + " s");
    EXPECT_LT(seconds, 1.0);

    report("every values attribute is skipped and stores nothing");
    size_t skipped = 0;
    size_t stored = 0;
    std::function<void(const Group&)> walk = [&](const Group& group) {
        for (const Attribute& attribute : group.attributes)
            if (attribute.name == "values") {
                skipped += attribute.skipped;
                stored += attribute.values.size();
            }
        for (const Group& child : group.groups)
            walk(child);
    };
    walk(library);
    report(std::to_string(skipped) + " values attributes skipped");
    EXPECT_GT(skipped, 1000u);
    EXPECT_EQ(stored, 0u);
}

TEST(LibertyParser, TruncatedAndGarbledKitCopiesReportTheirLine) {
    std::filesystem::path lib = kit_liberty();
    ASSERT_FALSE(lib.empty()) << "PDK_ROOT is not set";
    std::vector<std::string> lines = split_lines(apex::read_file(lib));
    size_t cell = line_index_of(lines, "cell (\"sky130_fd_sc_hd__inv_4\")");
    ASSERT_LT(cell + 60, lines.size()) << "inv_4 not found in " << lib;
    ScratchFolder scratch("parser");
    std::vector<std::string> request = {"sky130_fd_sc_hd__inv_4"};

    // Cut 40 lines into the inv_4 group, so the error is seen on the last line kept
    {
        std::vector<std::string> kept(lines.begin(), lines.begin() + cell + 40);
        std::filesystem::path copy = scratch.path / "truncated.lib";
        apex::write_atomic(copy, join_lines(kept));
        std::string expected = copy.string() + ":" + std::to_string(kept.size()) + ": ";
        report("truncated copy, expecting " + expected);
        std::string message = input_error([&] { read_kit_header(copy, request); });
        EXPECT_EQ(message.rfind(expected, 0), 0u) << message;
        EXPECT_NE(message.find("end of file"), std::string::npos) << message;
    }

    // Insert a line at index cell + 6, which becomes line cell + 7
    auto garbled = [&](const std::string& name, const std::string& inserted) {
        std::vector<std::string> changed = lines;
        changed.insert(changed.begin() + cell + 6, inserted);
        std::filesystem::path copy = scratch.path / (name + ".lib");
        apex::write_atomic(copy, join_lines(changed));
        std::string expected = copy.string() + ":" + std::to_string(cell + 7) + ": ";
        report(name + " copy, expecting " + expected);
        std::string message = input_error([&] { read_kit_header(copy, request); });
        EXPECT_EQ(message.rfind(expected, 0), 0u) << message;
    };
    garbled("stray-brace", "        {");
    garbled("stray-parenthesis", "        )");
    garbled("stray-token", "        area : 1.0 extra ;");
}
