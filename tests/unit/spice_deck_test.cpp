// Deck template and log tests
#include "common/error.h"
#include "spice/deck.h"
#include "spice/result.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <initializer_list>
#include <iostream>
#include <optional>
#include <string>
#include <unistd.h>

using namespace apex;
using namespace apex::spice;

namespace {

void report(const std::string& text) {
    std::cout << "[ spice    ] " << text << std::endl;
}

// Expect an exception of type E whose message holds every one of the parts
template <typename E, typename F>
void expect_throw_naming(F&& action, std::initializer_list<std::string> parts) {
    try {
        action();
        ADD_FAILURE() << "no exception";
    } catch (const E& error) {
        std::string message = error.what();
        for (const auto& part : parts)
            EXPECT_NE(message.find(part), std::string::npos) << "message '" << message << "' lacks '" << part << "'";
    }
}

// Temporary decks folder named by $APEX_DRIFT_DECKS for the length of a test
class SpiceTemplate : public ::testing::Test {
protected:
    void SetUp() override {
        const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
        root_ = std::filesystem::temp_directory_path() /
                ("apex-spice-" + std::string(info->name()) + "-" + std::to_string(::getpid()));
        std::filesystem::remove_all(root_);
        std::filesystem::create_directories(root_ / "decks");
        if (const char* old = std::getenv("APEX_DRIFT_DECKS"))
            saved_ = old;
        ::setenv("APEX_DRIFT_DECKS", (root_ / "decks").c_str(), 1);
    }

    void TearDown() override {
        if (saved_)
            ::setenv("APEX_DRIFT_DECKS", saved_->c_str(), 1);
        else
            ::unsetenv("APEX_DRIFT_DECKS");
        std::error_code ignored;
        std::filesystem::remove_all(root_, ignored);
    }

    void write_deck(const std::string& name, const std::string& text) {
        std::ofstream(root_ / "decks" / name, std::ios::binary) << text;
    }

    std::filesystem::path root_;
    std::optional<std::string> saved_;
};

}  // namespace

// Templates

TEST_F(SpiceTemplate, FieldsAreFilled) {
    report("every {{NAME}} takes its value, a field used twice takes it twice");
    std::string text = "* rc {{CORNER}}\nR1 in out {{R}}\nC1 out 0 {{C}}\n.tran 10p {{STOP}}\n.measure tran t when v(out)=0.5 td={{STOP}}\n";
    Fields fields = {{"CORNER", "tt"}, {"R", "1k"}, {"C", "1p"}, {"STOP", "3n"}};
    EXPECT_EQ(fill_template(text, fields, "rc.sp"),
              "* rc tt\nR1 in out 1k\nC1 out 0 1p\n.tran 10p 3n\n.measure tran t when v(out)=0.5 td=3n\n");

    report("single braces of SPICE expressions pass through untouched");
    EXPECT_EQ(fill_template("* t\nR1 a b {rload}\n", {}, "t.sp"), "* t\nR1 a b {rload}\n");
}

TEST_F(SpiceTemplate, MissingFieldNamesIt) {
    report("a field without a value is an InputError naming the field and the template");
    expect_throw_naming<InputError>(
        [] { fill_template("* t\nR1 a b {{RLOAD}}\nC1 b 0 {{CLOAD}}\n", {{"RLOAD", "1k"}}, "rc.sp"); },
        {"CLOAD", "rc.sp"});
}

TEST_F(SpiceTemplate, UnusedValueNamesIt) {
    report("a value that no field takes is an InputError naming the field and the template");
    expect_throw_naming<InputError>(
        [] { fill_template("* t\nR1 a b {{RLOAD}}\n", {{"RLOAD", "1k"}, {"SLEW", "10p"}}, "rc.sp"); },
        {"SLEW", "rc.sp"});
}

TEST_F(SpiceTemplate, UnclosedFieldThrows) {
    report("a field opened with {{ and never closed is an InputError");
    EXPECT_THROW(fill_template("* t\nR1 a b {{RLOAD\n", {{"RLOAD", "1k"}}, "rc.sp"), InputError);
}

TEST_F(SpiceTemplate, LoadTemplateReadsDecksFolder) {
    report("load_template reads the file from $APEX_DRIFT_DECKS");
    EXPECT_EQ(decks_dir(), root_ / "decks");
    write_deck("rc.sp", "* rc step\nR1 in out {{R}}\n.end\n");
    EXPECT_EQ(load_template("rc.sp"), "* rc step\nR1 in out {{R}}\n.end\n");

    report("a template that is not there is an InputError naming it");
    expect_throw_naming<InputError>([] { load_template("absent.sp"); }, {"absent.sp"});
}

TEST_F(SpiceTemplate, TemplateWithoutTitleThrows) {
    report("a template whose first line is not a title is an InputError naming it");
    write_deck("untitled.sp", "R1 in out 1k\nC1 out 0 1p\n.end\n");
    expect_throw_naming<InputError>([] { load_template("untitled.sp"); }, {"untitled.sp", "title"});

    report("an empty template is an InputError too");
    write_deck("empty.sp", "");
    expect_throw_naming<InputError>([] { load_template("empty.sp"); }, {"empty.sp"});
}

// Log parsing

TEST(SpiceLog, MeasureLines) {
    report("measure lines with targ and trig, plain measure lines and echo lines give values");
    std::string log =
        "Circuit: * rc step\n"
        "\n"
        "  Measurements for Transient Analysis\n"
        "\n"
        "dfall               =  1.105343e-11 targ=  1.210534e-10 trig=  1.100000e-10\n"
        "tcross              =   1.69811e-09\n"
        "delay1_0_3 = 1.2E-11\n"
        "charge2_1_0 = -3.5e-15\n"
        "Total analysis time (seconds) = 0.00576059\n";
    LogReport result = parse_log(log);
    ASSERT_EQ(result.measures.count("dfall"), 1u);
    EXPECT_DOUBLE_EQ(result.measures.at("dfall"), 1.105343e-11);
    ASSERT_EQ(result.measures.count("tcross"), 1u);
    EXPECT_DOUBLE_EQ(result.measures.at("tcross"), 1.69811e-09);
    ASSERT_EQ(result.measures.count("delay1_0_3"), 1u);
    EXPECT_DOUBLE_EQ(result.measures.at("delay1_0_3"), 1.2e-11);
    ASSERT_EQ(result.measures.count("charge2_1_0"), 1u);
    EXPECT_DOUBLE_EQ(result.measures.at("charge2_1_0"), -3.5e-15);
    EXPECT_TRUE(result.errors.empty());
    EXPECT_TRUE(result.no_crossing.empty());
    EXPECT_TRUE(result.empty.empty());
}

TEST(SpiceLog, OutOfIntervalIsNoCrossing) {
    report("the out of interval and failed! pair of a .measure card is a missed crossing, not an error");
    std::string log =
        "Error: measure  tnever  when(WHEN) : out of interval\n"
        " .measure tran tnever when v(out)=2 rise=1 failed!\n"
        "\n"
        "tcross              =   1.69811e-09\n";
    LogReport result = parse_log(log);
    ASSERT_FALSE(result.no_crossing.empty());
    for (const auto& name : result.no_crossing)
        EXPECT_EQ(name, "tnever");
    EXPECT_TRUE(result.errors.empty()) << result.errors.front();
    EXPECT_EQ(result.measures.count("tnever"), 0u);
    EXPECT_EQ(result.measures.count("tcross"), 1u);

    report("the same pair from a control block meas command is a missed crossing too");
    log = "Error: measure  out1  when(WHEN) : out of interval\n"
          " meas tran out1 when v(y)=0.9 fall=1 failed!\n";
    result = parse_log(log);
    ASSERT_FALSE(result.no_crossing.empty());
    for (const auto& name : result.no_crossing)
        EXPECT_EQ(name, "out1");
    EXPECT_TRUE(result.errors.empty());
}

TEST(SpiceLog, FailedMeasureOnMissingVectorIsAnError) {
    // ngspice 45 prints this pair for a meas on a node the deck does not have
    report("a meas that failed on a missing vector is an error, not a missed crossing");
    std::string log =
        "Error: no such vector as v(nosuch).\n"
        " meas tran tbad find v(nosuch) at=1n failed!\n";
    LogReport result = parse_log(log);
    EXPECT_FALSE(result.errors.empty());
    EXPECT_TRUE(result.no_crossing.empty()) << "classified as no crossing: " << result.no_crossing.front();
}

TEST(SpiceLog, ErrorLines) {
    report("Error lines from the parser and the netlist check are errors");
    std::string log =
        "Circuit: * unknown element\n"
        "Error on line 4 or its substitute:\n"
        "  q9 out 0 1p\n"
        "could not find a valid modelname\n"
        "    Simulation interrupted due to error!\n"
        "Error: unknown subckt: xdut out 0 nosuchcell\n"
        "ERROR: fatal error in ngspice, exit(1)\n";
    LogReport result = parse_log(log);
    ASSERT_EQ(result.errors.size(), 4u);
    EXPECT_EQ(result.errors[0], "Error on line 4 or its substitute:");
    EXPECT_EQ(result.errors[2], "Error: unknown subckt: xdut out 0 nosuchcell");
    EXPECT_TRUE(result.no_crossing.empty());
    EXPECT_TRUE(result.measures.empty());
}

TEST(SpiceLog, EmptyValueLine) {
    report("a name printed with no value goes to the empty list and gives no measure");
    LogReport result = parse_log("delay1_0_0 = \ntransition1_0_0 = 2.5e-11\r\n");
    ASSERT_EQ(result.empty.size(), 1u);
    EXPECT_EQ(result.empty[0], "delay1_0_0");
    EXPECT_EQ(result.measures.count("delay1_0_0"), 0u);
    ASSERT_EQ(result.measures.count("transition1_0_0"), 1u);
    EXPECT_DOUBLE_EQ(result.measures.at("transition1_0_0"), 2.5e-11);
}

// wrdata files

TEST(SpiceWrdata, GoodFile) {
    report("a wrdata file with wr_vecnames and wr_singlescale reads into named columns");
    std::string text =
        " time            v(out)          v(in)          \n"
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
        " 1.00000000e-09  1.25000000e-01  1.00000000e+00 \n"
        " 2.00000000e-09  6.32120000e-01  1.00000000e+00 \n";
    Sweep sweep = parse_wrdata(text, "step.txt");
    ASSERT_EQ(sweep.names, (std::vector<std::string>{"time", "v(out)", "v(in)"}));
    ASSERT_EQ(sweep.rows.size(), 3u);
    EXPECT_EQ(sweep.column("time"), (std::vector<double>{0.0, 1e-9, 2e-9}));
    EXPECT_EQ(sweep.column("v(out)"), (std::vector<double>{0.0, 0.125, 0.63212}));
    EXPECT_THROW(sweep.column("v(x)"), RunError);
}

TEST(SpiceWrdata, GarbledNumberNamesLine) {
    report("a garbled number is a RunError with the file and line number");
    std::string text =
        " time v(out)\n"
        " 0 0\n"
        " 1e-9 0.1x5\n";
    expect_throw_naming<RunError>([&] { parse_wrdata(text, "step.txt"); }, {"step.txt:3", "0.1x5"});
}

TEST(SpiceWrdata, WrongColumnCountNamesLine) {
    report("a row with the wrong column count is a RunError with the file and line number");
    std::string text =
        " time v(out) v(in)\n"
        " 0 0 0\n"
        " 1e-9 0.1 1\n"
        " 2e-9 0.6\n";
    expect_throw_naming<RunError>([&] { parse_wrdata(text, "step.txt"); }, {"step.txt:4"});
}

TEST(SpiceWrdata, HeaderOnlyThrows) {
    report("a file with only a header line is a RunError");
    expect_throw_naming<RunError>([] { parse_wrdata(" time v(out)\n", "step.txt"); }, {"step.txt"});

    report("an empty file is a RunError too");
    EXPECT_THROW(parse_wrdata("", "step.txt"), RunError);
}

TEST(SpiceLog, IgnoredInstanceLineIsAnError) {
    report("an instance line that ngspice ignores with a warning is an error");
    std::string log = "Warning: r1 in out is not a valid resistor instance line, ignored!\n";
    LogReport result = apex::spice::parse_log(log);
    ASSERT_EQ(result.errors.size(), 1u);
    EXPECT_TRUE(result.no_crossing.empty());
}
