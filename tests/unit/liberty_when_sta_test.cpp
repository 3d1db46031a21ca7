// Conditional timing groups in OpenSTA
#include "liberty/library.h"
#include "liberty_support.h"

#include "common/files.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <regex>
#include <sstream>

using namespace apex::liberty;
using namespace apex::liberty::testing;

namespace {

const std::filesystem::path sample_library = "lib/tt_025C_1v80.lib";
const std::string cell_name = "sky130_fd_sc_hd__a21oi_2";

// B1 input transition (ns) and Y load (pF), each between two grid values past the first interval
constexpr double transition = 0.15;
constexpr double load = 0.011;
constexpr double tolerance = 1e-4;

struct State {
    std::string when, sdf_cond;
};

// B1 to Y states in the order written after the default group
const std::vector<State> states = {
    {"!A1&!A2", "A1 == 1'b0 && A2 == 1'b0"},
    {"A1&!A2", "A1 == 1'b1 && A2 == 1'b0"},
    {"!A1&A2", "A1 == 1'b0 && A2 == 1'b1"},
};

struct CaseValue {
    std::string value, object;
};

struct Setting {
    std::string name;
    std::size_t group;  // place among the B1 groups, 0 for the default group
    bool inverter;      // A2 driven by u_inv
    std::vector<CaseValue> case_analysis;
};

const std::vector<Setting> settings = {
    {"no case analysis", 0, false, {}},
    {"A1=0 A2=0 on the ports", 1, false, {{"0", "[get_ports a1]"}, {"0", "[get_ports a2]"}}},
    {"A1=1 A2=0 on the ports", 2, false, {{"1", "[get_ports a1]"}, {"0", "[get_ports a2]"}}},
    {"A1=0 A2=1 on the ports", 3, false, {{"0", "[get_ports a1]"}, {"1", "[get_ports a2]"}}},
    {"A1=0 on the port, 0 on u_inv/Y", 1, true, {{"0", "[get_ports a1]"}, {"0", "[get_pins u_inv/Y]"}}},
};

struct Edge {
    std::string option, input, output, table;
};

// B1 rising gives Y falling, so that edge reads cell_fall
const std::vector<Edge> edges = {
    {"-rise_from", "^", "v", "cell_fall"},
    {"-fall_from", "v", "^", "cell_rise"},
};

struct Comparison {
    std::string setting, table;
    std::size_t group = 0;
    bool inverter = false;
    double sta = NAN, lookup = NAN, default_lookup = NAN;

    bool matches() const { return std::fabs(sta - lookup) <= tolerance; }
};

const std::string one_cell_design =
    "module top (a1, a2, b1, y);\n"
    "  input a1, a2, b1;\n"
    "  output y;\n"
    "  sky130_fd_sc_hd__a21oi_2 u_cell (.A1(a1), .A2(a2), .B1(b1), .Y(y));\n"
    "endmodule\n";

const std::string inverter_design =
    "module top (a1, a2_in, b1, y);\n"
    "  input a1, a2_in, b1;\n"
    "  output y;\n"
    "  wire a2;\n"
    "  sky130_fd_sc_hd__inv_4 u_inv (.A(a2_in), .Y(a2));\n"
    "  sky130_fd_sc_hd__a21oi_2 u_cell (.A1(a1), .A2(a2), .B1(b1), .Y(y));\n"
    "endmodule\n";

std::string number(double value) {
    std::ostringstream out;
    out << std::fixed << std::setprecision(6) << value;
    return out.str();
}

// Index of the interval that holds x strictly inside it, or 0 for the first interval and for points outside
std::size_t inner_interval(const std::vector<double>& axis, double x) {
    for (std::size_t i = 1; i + 1 < axis.size(); ++i)
        if (axis[i] < x && x < axis[i + 1])
            return i;
    return 0;
}

// Interpolate bilinearly between the four grid values around the point
double hand_lookup(const Table2& table, double x1, double x2) {
    std::size_t i = inner_interval(table.index_1, x1);
    std::size_t j = inner_interval(table.index_2, x2);
    if (i == 0 || j == 0)
        return NAN;
    double t = (x1 - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i]);
    double u = (x2 - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j]);
    const auto& v = table.values;
    return (1 - t) * (1 - u) * v[i][j] + t * (1 - u) * v[i + 1][j] + (1 - t) * u * v[i][j + 1] +
           t * u * v[i + 1][j + 1];
}

// B1 to Y timing groups of the cell in the library's order
std::vector<LibraryArc> b1_groups(const std::filesystem::path& library) {
    std::vector<LibraryArc> found;
    for (const LibraryCell& cell : read_library_arcs(library))
        if (cell.name == cell_name)
            for (const LibraryArc& arc : cell.arcs)
                if (arc.output == "Y" && arc.related_pin == "B1")
                    found.push_back(arc);
    return found;
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    return lines;
}

// Write the Tcl for one design and the settings that use it
std::string sta_script(const std::filesystem::path& library, const std::string& design, bool inverter) {
    std::ostringstream tcl;
    tcl << "read_liberty {" << std::filesystem::absolute(library).string() << "}\n"
        << "puts {apex: library read}\n"
        << "read_verilog " << design << "\n"
        << "link_design top\n"
        << "create_clock -name virtual -period 10\n"
        << "set_input_delay 0 -clock virtual [all_inputs]\n"
        << "set_output_delay 0 -clock virtual [get_ports y]\n"
        << "set_input_transition " << transition << " [get_ports b1]\n"
        << "set_load " << load << " [get_ports y]\n";
    for (std::size_t k = 0; k < settings.size(); ++k) {
        if (settings[k].inverter != inverter)
            continue;
        for (const CaseValue& value : settings[k].case_analysis)
            tcl << "set_case_analysis " << value.value << " " << value.object << "\n";
        for (const Edge& edge : edges)
            tcl << "puts {apex: report " << k << " " << edge.table << "}\n"
                << "report_checks " << edge.option << " [get_ports b1] -to [get_ports y] -format full "
                << "-fields {input_pins} -digits 8\n";
        for (const CaseValue& value : settings[k].case_analysis)
            tcl << "unset_case_analysis " << value.object << "\n";
    }
    tcl << "puts {apex: done}\n";
    return tcl.str();
}

// Read the u_cell/Y delay of one report; NaN when the report lacks the path or holds a pin line that does not parse
double stage_delay(const std::vector<std::string>& report_lines, const Edge& edge, std::string& problem) {
    static const std::regex pin_line(R"(^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+([v^])\s+(u_cell/\w+)\s+\((\w+)\)\s*$)");
    double delay = NAN;
    int inputs = 0, outputs = 0;
    for (const std::string& line : report_lines) {
        if (line.find("u_cell/") == std::string::npos)
            continue;
        std::smatch match;
        if (!std::regex_match(line, match, pin_line) || match[5] != cell_name) {
            problem = "unparsed line \"" + line + "\"";
            return NAN;
        }
        if (match[4] == "u_cell/B1" && match[3] == edge.input)
            ++inputs;
        else if (match[4] == "u_cell/Y" && match[3] == edge.output) {
            ++outputs;
            delay = std::stod(match[1]);
        } else {
            problem = "unexpected pin or edge in \"" + line + "\"";
            return NAN;
        }
    }
    if (inputs != 1 || outputs != 1) {
        problem = "expected one u_cell/B1 " + edge.input + " and one u_cell/Y " + edge.output + " line, found " +
                  std::to_string(inputs) + " and " + std::to_string(outputs);
        return NAN;
    }
    return delay;
}

// Run OpenSTA on the library under every setting and compare each B1 to Y delay with a hand lookup of the group
// that the setting should pick. Each state's group is taken by its place after the default group, not by its
// `when`, so that a `when` written over another state's tables shows up as a mismatch.
void compare_with_opensta(const std::filesystem::path& library, std::vector<Comparison>& compared) {
    compared.clear();
    ASSERT_TRUE(on_path("sta")) << "sta is not on PATH";
    ASSERT_TRUE(std::filesystem::exists(library)) << library << " does not exist";

    // Read the groups back and look each one up
    std::vector<LibraryArc> groups = b1_groups(library);
    ASSERT_EQ(groups.size(), 1 + states.size()) << "B1 to Y timing groups of " << cell_name << " in " << library;
    ASSERT_TRUE(groups[0].when.empty()) << "the first B1 group has when \"" << groups[0].when << "\"";
    std::vector<std::map<std::string, double>> lookups(groups.size());
    for (std::size_t g = 0; g < groups.size(); ++g)
        for (const Edge& edge : edges) {
            auto table = groups[g].tables.find(edge.table);
            ASSERT_NE(table, groups[g].tables.end()) << edge.table << " of the group on line " << groups[g].line;
            double value = hand_lookup(table->second, transition, load);
            ASSERT_FALSE(std::isnan(value)) << "(" << transition << " ns, " << load << " pF) is on the grid or in "
                                            << "its first interval of " << edge.table << " on line "
                                            << groups[g].line;
            lookups[g][edge.table] = value;
        }

    // Run OpenSTA once for each design
    ScratchFolder scratch("when-sta");
    std::map<std::size_t, std::map<std::string, double>> delays;
    for (bool inverter : {false, true}) {
        std::string design = inverter ? "inverter.v" : "one_cell.v";
        apex::write_atomic(scratch.path / design, inverter ? inverter_design : one_cell_design);
        apex::write_atomic(scratch.path / "check.tcl", sta_script(library, design, inverter));
        report("OpenSTA on " + design + " with " + library.string());
        CommandResult sta =
            run_command("cd '" + scratch.path.string() + "' && sta -no_init -no_splash -exit check.tcl");
        EXPECT_EQ(sta.status, 0) << sta.output;

        // Refuse any warning or error while the library is read
        std::vector<std::string> lines = lines_of(sta.output);
        auto read = std::find(lines.begin(), lines.end(), "apex: library read");
        ASSERT_NE(read, lines.end()) << sta.output;
        for (auto line = lines.begin(); line != read; ++line)
            EXPECT_TRUE(line->find("Warning") == std::string::npos && line->find("Error") == std::string::npos)
                << "read_liberty: " << *line;
        for (const std::string& line : lines)
            EXPECT_EQ(line.find("Error"), std::string::npos) << line;
        ASSERT_NE(std::find(lines.begin(), lines.end(), "apex: done"), lines.end()) << sta.output;

        // Split the output at the report markers
        for (std::size_t k = 0; k < settings.size(); ++k) {
            if (settings[k].inverter != inverter)
                continue;
            for (const Edge& edge : edges) {
                std::string marker = "apex: report " + std::to_string(k) + " " + edge.table;
                auto begin = std::find(lines.begin(), lines.end(), marker);
                ASSERT_NE(begin, lines.end()) << marker << " is missing:\n" << sta.output;
                auto end = std::find_if(begin + 1, lines.end(),
                                        [](const std::string& line) { return line.rfind("apex: ", 0) == 0; });
                std::string problem;
                double delay = stage_delay(std::vector<std::string>(begin + 1, end), edge, problem);
                EXPECT_TRUE(problem.empty()) << settings[k].name << ", " << edge.table << ": " << problem << "\n"
                                             << sta.output;
                delays[k][edge.table] = delay;
            }
        }
    }

    // Pair each delay with its group's lookup
    for (std::size_t k = 0; k < settings.size(); ++k)
        for (const Edge& edge : edges) {
            Comparison comparison;
            comparison.setting = settings[k].name;
            comparison.table = edge.table;
            comparison.group = settings[k].group;
            comparison.inverter = settings[k].inverter;
            comparison.sta = delays[k][edge.table];
            comparison.lookup = lookups[settings[k].group][edge.table];
            comparison.default_lookup = lookups[0][edge.table];
            compared.push_back(comparison);
            report(comparison.setting + ", " + edge.table + ": OpenSTA " + number(comparison.sta) + " ns, group " +
                   std::to_string(comparison.group) + " lookup " + number(comparison.lookup) + " ns" +
                   (comparison.matches() ? "" : " (mismatch)"));
        }
}

// Exchange two strings that each occur exactly once in text between begin and end
bool exchange(std::string& text, std::size_t begin, std::size_t end, const std::string& first,
              const std::string& second) {
    auto only = [&](const std::string& word) {
        std::size_t at = text.find(word, begin);
        if (at == std::string::npos || at + word.size() > end)
            return std::string::npos;
        std::size_t again = text.find(word, at + 1);
        return again != std::string::npos && again + word.size() <= end ? std::string::npos : at;
    };
    std::size_t first_at = only(first), second_at = only(second);
    if (first_at == std::string::npos || second_at == std::string::npos)
        return false;
    if (first_at > second_at) {
        text.replace(first_at, first.size(), second);
        text.replace(second_at, second.size(), first);
    } else {
        text.replace(second_at, second.size(), first);
        text.replace(first_at, first.size(), second);
    }
    return true;
}

}  // namespace

TEST(LibertyWhenSta, CaseAnalysisPicksEachStateGroup) {
    report("read the B1 to Y groups of " + cell_name + " from " + sample_library.string());
    ASSERT_TRUE(std::filesystem::exists(sample_library)) << sample_library << " does not exist";
    std::vector<LibraryArc> groups = b1_groups(sample_library);
    ASSERT_EQ(groups.size(), 1 + states.size());
    EXPECT_TRUE(groups[0].when.empty()) << groups[0].when;
    EXPECT_TRUE(groups[0].sdf_cond.empty()) << groups[0].sdf_cond;
    for (std::size_t s = 0; s < states.size(); ++s) {
        EXPECT_EQ(groups[s + 1].when, states[s].when) << "group on line " << groups[s + 1].line;
        EXPECT_EQ(groups[s + 1].sdf_cond, states[s].sdf_cond) << "group on line " << groups[s + 1].line;
    }

    report("OpenSTA delays at (" + number(transition) + " ns, " + number(load) + " pF) against hand lookups");
    std::vector<Comparison> compared;
    ASSERT_NO_FATAL_FAILURE(compare_with_opensta(sample_library, compared));
    EXPECT_EQ(compared.size(), settings.size() * edges.size());
    for (const Comparison& comparison : compared)
        EXPECT_LE(std::fabs(comparison.sta - comparison.lookup), tolerance)
            << comparison.setting << ", " << comparison.table << ": OpenSTA " << comparison.sta << " ns, group "
            << comparison.group << " lookup " << comparison.lookup << " ns";

    // Require the u_inv state to differ from the default group, because otherwise a case analysis on u_inv/Y that
    // took no effect would still match
    double largest = 0;
    for (const Comparison& comparison : compared)
        if (comparison.inverter)
            largest = std::max(largest, std::fabs(comparison.lookup - comparison.default_lookup));
    report("u_inv state against the default group: " + number(largest) + " ns apart at most");
    EXPECT_GT(largest, tolerance) << "the state set through u_inv/Y has the default group's delays";
}

TEST(LibertyWhenSta, SwappedWhenIsCaught) {
    report("copy " + sample_library.string() + " with the when and sdf_cond of " + states[0].when + " and " +
           states[1].when + " exchanged");
    ASSERT_TRUE(std::filesystem::exists(sample_library)) << sample_library << " does not exist";
    std::string text = apex::read_file(sample_library);
    std::size_t begin = text.find("cell (\"" + cell_name + "\")");
    ASSERT_NE(begin, std::string::npos) << cell_name << " is missing";
    std::size_t end = std::min(text.find("\n    cell (", begin), text.size());
    ASSERT_TRUE(exchange(text, begin, end, "when : \"" + states[0].when + "\";", "when : \"" + states[1].when + "\";"));
    ASSERT_TRUE(exchange(text, begin, end, "sdf_cond : \"" + states[0].sdf_cond + "\";",
                         "sdf_cond : \"" + states[1].sdf_cond + "\";"));

    ScratchFolder scratch("when-swap");
    std::filesystem::path swapped = scratch.path / "swapped.lib";
    apex::write_atomic(swapped, text);
    std::vector<LibraryArc> groups = b1_groups(swapped);
    ASSERT_EQ(groups.size(), 1 + states.size());
    ASSERT_EQ(groups[1].when, states[1].when);
    ASSERT_EQ(groups[2].when, states[0].when);

    report("the same check on the swapped copy must report mismatches in the two states alone");
    std::vector<Comparison> compared;
    ASSERT_NO_FATAL_FAILURE(compare_with_opensta(swapped, compared));
    std::size_t mismatches = 0;
    for (const Comparison& comparison : compared)
        if (!comparison.matches()) {
            ++mismatches;
            EXPECT_TRUE(comparison.group == 1 || comparison.group == 2)
                << comparison.setting << ", " << comparison.table << " differs outside the swapped states";
        }
    report(std::to_string(mismatches) + " of " + std::to_string(compared.size()) + " delays differ");
    EXPECT_GT(mismatches, 0u) << "OpenSTA does not see the exchanged when";
}
