// Pin capacitance: the three methods on a plain capacitor, the window by hand, matching and checks
#include "cell/capacitance.h"
#include "cell/characterize.h"
#include "cell/truth.h"
#include "common/error.h"
#include "common/files.h"
#include "liberty/header.h"
#include "liberty/library.h"
#include "liberty_support.h"
#include "spice/deck.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <unistd.h>

namespace {

using namespace apex;
using namespace apex::cell;

const std::string inv_4 = "sky130_fd_sc_hd__inv_4";
constexpr double middle_slew_ns = 0.122474;
constexpr double lightest_load_pf = 0.0005;

void report(const std::string& text) {
    std::printf("  %s\n", text.c_str());
}

spice::Runner& runner() {
    static spice::RunnerOptions options = [] {
        spice::RunnerOptions made;
        made.use_cache = false;
        return made;
    }();
    static spice::Runner shared(options);
    return shared;
}

// The made-up cell of tests/cases/cells: A is 2 fF, Y = VPWR - A through 1 kohm
CellRecord capacitor_cell() {
    CellRecord record;
    record.netlist.name = "capacitor_cell";
    record.netlist.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    record.netlist.inputs = {"A"};
    record.netlist.outputs = {"Y"};
    record.netlist_path = "tests/cases/cells/capacitor_cell.spice";
    record.truth = {{"A"}, "Y", {1, 0}};
    record.output_resistance = {1000, 1000};
    record.groups = arc_groups(record.truth);
    return record;
}

const Driver& inv_4_driver() {
    static Driver driver = [] {
        Settings settings;
        auto records = prepare_cells(settings, {inv_4}, runner());
        return driver_of(records.at(0), "A");
    }();
    return driver;
}

// Trapezoidal charge of a printed current from start to the time at which the printed voltage first crosses level
double charge_to_crossing(const spice::Sweep& sweep, double start, double level) {
    auto time = sweep.column("time");
    auto voltage = sweep.column("v(a)");
    auto current = sweep.column("i(vpin)");
    double charge = 0;
    for (std::size_t k = 1; k < time.size(); ++k) {
        double from = std::max(time[k - 1], start), to = time[k];
        if (to <= from)
            continue;
        bool crosses = (voltage[k - 1] - level) * (voltage[k] - level) <= 0 && voltage[k] != voltage[k - 1];
        double share = crosses ? (level - voltage[k - 1]) / (voltage[k] - voltage[k - 1]) : 1.0;
        double end = crosses ? time[k - 1] + share * (time[k] - time[k - 1]) : to;
        auto at = [&](double t) {
            return current[k - 1] + (current[k] - current[k - 1]) * (t - time[k - 1]) / (time[k] - time[k - 1]);
        };
        charge += 0.5 * (at(from) + at(end)) * (end - from);
        if (crosses)
            return charge;
    }
    throw RunError("the printed pin voltage never crosses " + spice::number(level));
}

// Trapezoidal charge of a printed current between two times
double charge_between(const spice::Sweep& sweep, double start, double stop) {
    auto time = sweep.column("time");
    auto current = sweep.column("i(vpin)");
    double charge = 0;
    for (std::size_t k = 1; k < time.size(); ++k) {
        double from = std::max(time[k - 1], start), to = std::min(time[k], stop);
        if (to <= from)
            continue;
        auto at = [&](double t) {
            return current[k - 1] + (current[k] - current[k - 1]) * (t - time[k - 1]) / (time[k] - time[k - 1]);
        };
        charge += 0.5 * (at(from) + at(to)) * (to - from);
    }
    return charge;
}

// Temporary decks folder named by $APEX_DRIFT_DECKS for the length of a test
class DecksFolder {
public:
    explicit DecksFolder(const std::string& name)
        : root_(std::filesystem::temp_directory_path() / ("apex-capacitance-" + name + "-" + std::to_string(::getpid()))) {
        std::filesystem::remove_all(root_);
        std::filesystem::create_directories(root_);
        if (const char* old = std::getenv("APEX_DRIFT_DECKS"))
            saved_ = old;
        ::setenv("APEX_DRIFT_DECKS", root_.c_str(), 1);
    }
    ~DecksFolder() {
        if (saved_.empty())
            ::unsetenv("APEX_DRIFT_DECKS");
        else
            ::setenv("APEX_DRIFT_DECKS", saved_.c_str(), 1);
        std::filesystem::remove_all(root_);
    }
    const std::filesystem::path& root() const { return root_; }

private:
    std::filesystem::path root_;
    std::string saved_;
};

}  // namespace

TEST(PinCapacitance, PlainCapacitorGivesTwoFemtofaradsByEachMethod) {
    std::printf("a made-up cell whose input is 2 fF: whole swing, window and matching within 1 %%, both edges\n");
    Settings settings;
    auto header = liberty::read_kit_header(settings.kit_liberty(), {inv_4});
    CellRecord record = capacitor_cell();
    const ArcGroup& group = record.groups.at(0);

    auto table = table_job(settings, header, record, {{middle_slew_ns, lightest_load_pf}}, group,
                           group.side_states.at(0), "capacitor_cell.table");
    auto pins = pin_states(record);
    MatchSettings match{middle_slew_ns, lightest_load_pf};
    auto matching = match_job(settings, record, pins, {{1.5e-3, 1.5e-3}}, inv_4_driver(), match, "capacitor_cell.match");
    auto results = runner().run({table, matching});

    EdgePair whole = charge_capacitance(results[0].at("charge1_0"), results[0].at("charge2_0"), settings.vdd);
    EdgePair window = charge_capacitance(results[0].at("window1_0"), results[0].at("window2_0"), settings.vdd / 2);
    EdgePair matched = read_match(results[1], record, pins, inv_4_driver(), match).at(0);
    for (auto [name, value] : {std::pair{"whole swing", whole}, std::pair{"window", window},
                               std::pair{"delay matching", matched}}) {
        report(std::string(name) + ": rise " + spice::number(value.rise * 1e3) + " fF, fall " +
               spice::number(value.fall * 1e3) + " fF");
        EXPECT_NEAR(value.rise, 0.002, 0.002 * 0.01) << name;
        EXPECT_NEAR(value.fall, 0.002, 0.002 * 0.01) << name;
    }
}

TEST(PinCapacitance, WindowOfInv4MatchesAHandIntegration) {
    std::printf("inv_4 window capacitance against the trapezoid of the deck's own printed pin current\n");
    Settings settings;
    auto header = liberty::read_kit_header(settings.kit_liberty(), {inv_4});
    auto records = prepare_cells(settings, {inv_4}, runner());
    const CellRecord& record = records.at(0);
    const ArcGroup& group = record.groups.at(0);

    // The table deck as it stands, with its pin's voltage and current printed after each edge's transient
    std::string text = read_file(spice::decks_dir() / "arc_table.sp");
    DecksFolder decks("window");
    for (const char* edge : {"1", "2"}) {
        std::string anchor = "    meas tran in" + std::string(edge) + " when";
        auto at = text.find(anchor);
        ASSERT_NE(at, std::string::npos) << "arc_table.sp has no " << anchor;
        text.insert(at, "    set wr_vecnames\n    set wr_singlescale\n    wrdata edge" + std::string(edge) +
                            ".txt v(a) i(vpin)\n");
    }
    write_atomic(decks.root() / "arc_table.sp", text);

    auto job = table_job(settings, header, record, {{middle_slew_ns, lightest_load_pf}}, group,
                         group.side_states.at(0), "inv_4.window");
    job.sweeps = {"edge1.txt", "edge2.txt"};
    auto result = runner().run({job}).at(0);
    double half = settings.vdd / 2, start = 20e-12;
    double tramp = middle_slew_ns * 1e-9 / 0.6;

    EdgePair deck = charge_capacitance(result.at("window1_0"), result.at("window2_0"), half);
    EdgePair hand = charge_capacitance(charge_to_crossing(result.sweeps.at("edge1.txt"), start, half),
                                       charge_to_crossing(result.sweeps.at("edge2.txt"), start, half), half);
    EdgePair to_ramp_end = charge_capacitance(charge_between(result.sweeps.at("edge1.txt"), start, start + tramp),
                                              charge_between(result.sweeps.at("edge2.txt"), start, start + tramp),
                                              settings.vdd);
    report("deck: rise " + spice::number(deck.rise * 1e3) + " fF, fall " + spice::number(deck.fall * 1e3) + " fF");
    report("by hand: rise " + spice::number(hand.rise * 1e3) + " fF, fall " + spice::number(hand.fall * 1e3) + " fF");
    report("to the ramp's end: rise " + spice::number(to_ramp_end.rise * 1e3) + " fF, fall " +
           spice::number(to_ramp_end.fall * 1e3) + " fF");
    EXPECT_NEAR(deck.rise, hand.rise, 0.01 * hand.rise);
    EXPECT_NEAR(deck.fall, hand.fall, 0.01 * hand.fall);

    // A swapped window, or one that runs to the end of the ramp, must miss
    EXPECT_GT(std::fabs(deck.rise - hand.fall), 0.01 * hand.fall);
    EXPECT_GT(std::fabs(deck.fall - hand.rise), 0.01 * hand.rise);
    EXPECT_GT(std::fabs(deck.rise - to_ramp_end.rise), 0.01 * to_ramp_end.rise);
    EXPECT_GT(std::fabs(deck.fall - to_ramp_end.fall), 0.01 * to_ramp_end.fall);
}

TEST(PinCapacitance, SampleWritesTheMatchedCapacitorOfEachEdge) {
    std::printf("inv_4 A in the committed sample against a second matching run at the characterization's point\n");
    Settings settings;
    auto header = liberty::read_kit_header(settings.kit_liberty(), {inv_4});
    auto records = prepare_cells(settings, {inv_4, match_driver.cell}, runner());
    CellRecord& record = records.at(0);
    record.grid = cell_grid(header, inv_4);
    PinPoints points = pin_points(header, record);
    Driver driver = driver_of(records.at(1), match_driver.pin);
    auto pins = pin_states(record);
    auto job = match_job(settings, record, pins, {{0.009, 0.0075}}, driver, points.match, "inv_4.second_match");
    EdgePair second = read_match(runner().run({job}).at(0), record, pins, driver, points.match).at(0);

    auto sample = liberty::read_library_arcs("lib/tt_025C_1v80.lib", {inv_4}).at(0).capacitance.at("A");
    report("sample: rise " + spice::number(sample.rise * 1e3) + " fF, fall " + spice::number(sample.fall * 1e3) +
           " fF; second run: rise " + spice::number(second.rise * 1e3) + " fF, fall " +
           spice::number(second.fall * 1e3) + " fF");
    ASSERT_EQ(written_method, Method::matched);
    EXPECT_NEAR(sample.rise, second.rise, 0.01 * second.rise);
    EXPECT_NEAR(sample.fall, second.fall, 0.01 * second.fall);
    EXPECT_GT(std::fabs(second.rise - second.fall), 0.05 * second.fall);
}

TEST(PinCapacitance, MatchingStopsByCountAndRefusesAPinOutsideItsBracket) {
    std::printf("delay matching: exactly the set number of halvings, and a bracket that misses the pin fails\n");
    Settings settings;
    CellRecord record = capacitor_cell();
    auto pins = pin_states(record);
    MatchSettings match{middle_slew_ns, lightest_load_pf};
    match.steps = 5;

    // 0.4 fF times and over 2 cannot reach 2 fF
    auto inside = match_job(settings, record, pins, {{2.5e-3, 1.5e-3}}, inv_4_driver(), match, "capacitor_cell.five");
    auto outside = match_job(settings, record, pins, {{0.4e-3, 2.5e-3}}, inv_4_driver(), match, "capacitor_cell.low");
    auto results = runner().run({inside, outside});

    for (int edge = 1; edge <= 2; ++edge) {
        std::string suffix = std::to_string(edge) + "_0";
        double ratio = results[0].at("high" + suffix) / results[0].at("low" + suffix);
        report("edge " + std::to_string(edge) + ": last bracket ratio " + spice::number(ratio) + ", " +
               spice::number(results[0].at("steps" + std::to_string(edge))) + " steps");
        EXPECT_NEAR(ratio, std::pow(4.0, 1.0 / 32), 1e-4);
        EXPECT_EQ(results[0].at("steps" + std::to_string(edge)), 5);
    }
    EXPECT_NO_THROW(read_match(results[0], record, pins, inv_4_driver(), match));

    try {
        read_match(results[1], record, pins, inv_4_driver(), match);
        ADD_FAILURE() << "a pin outside its bracket was matched";
    } catch (const RunError& error) {
        report(std::string("refused: ") + error.what());
        EXPECT_NE(std::string(error.what()).find("outside"), std::string::npos);
        EXPECT_NE(std::string(error.what()).find("capacitor_cell pin A"), std::string::npos);
    }

    // A run that stopped after another count is refused
    spice::Result short_run = results[0];
    short_run.measures["steps2"] = 4;
    EXPECT_THROW(read_match(short_run, record, pins, inv_4_driver(), match), RunError);
}

TEST(PinCapacitance, MatchingInterpolatesInLogCapacitance) {
    std::printf("delay matching: a target a quarter of the way up the last bracket's delays reads a quarter of its "
                "log capacitance\n");
    CellRecord record = capacitor_cell();
    auto pins = pin_states(record);
    MatchSettings match;
    match.steps = 3;
    double ratio = std::pow(4.0, 1.0 / 8);
    spice::Result result;
    for (const char* edge : {"1", "2"}) {
        std::string suffix = std::string(edge) + "_0";
        result.measures["steps" + std::string(edge)] = 3;
        result.measures["first_low" + suffix] = 5e-12;
        result.measures["first_high" + suffix] = 40e-12;
        result.measures["low" + suffix] = 1e-15;
        result.measures["high" + suffix] = 1e-15 * ratio;
        result.measures["delay_low" + suffix] = 10e-12;
        result.measures["delay_high" + suffix] = 20e-12;
        result.measures["target" + suffix] = 12.5e-12;
    }
    auto matched = read_match(result, record, pins, inv_4_driver(), match).at(0);
    EXPECT_NEAR(matched.rise, 1e-3 * std::pow(ratio, 0.25), 1e-12);
    EXPECT_NEAR(matched.fall, 1e-3 * std::pow(ratio, 0.25), 1e-12);

    std::printf("a target just past either first end, or either end of the last bracket, is refused\n");
    for (auto [name, value] : {std::pair{"target1_0", 5e-12 * (1 - 1e-6)}, std::pair{"target1_0", 40e-12 * (1 + 1e-6)},
                               std::pair{"delay_low2_0", 12.5e-12 * (1 + 1e-6)},
                               std::pair{"delay_high2_0", 12.5e-12 * (1 - 1e-6)}}) {
        spice::Result past = result;
        past.measures[name] = value;
        EXPECT_THROW(read_match(past, record, pins, inv_4_driver(), match), RunError) << name;
    }

    std::printf("a last bracket that is not the first one halved three times is refused\n");
    for (double factor : {1 + 2e-4, 1 - 2e-4}) {
        spice::Result off = result;
        off.measures["high1_0"] *= factor;
        EXPECT_THROW(read_match(off, record, pins, inv_4_driver(), match), RunError) << factor;
    }

    std::printf("a missing or garbled measure is refused\n");
    spice::Result missing = result;
    missing.measures.erase("delay_high2_0");
    EXPECT_THROW(read_match(missing, record, pins, inv_4_driver(), match), RunError);
    spice::Result garbled = result;
    garbled.measures["low1_0"] = -1e-15;
    EXPECT_THROW(read_match(garbled, record, pins, inv_4_driver(), match), RunError);
}

TEST(PinCapacitance, EachEdgeTakesItsOwnCharge) {
    std::printf("a table point's edge 1 is the pin's rise: unequal charges land in their own edge\n");
    StateValues values;
    values.charge1 = 18e-15;
    values.charge2 = -9e-15;
    values.window1 = 8e-15;
    values.window2 = -6e-15;
    auto [whole, window] = state_capacitance(values, 1.8);
    EXPECT_NEAR(whole.rise, 0.010, 1e-12);
    EXPECT_NEAR(whole.fall, 0.005, 1e-12);
    EXPECT_NEAR(window.rise, 8e-3 / 0.9, 1e-12);
    EXPECT_NEAR(window.fall, 6e-3 / 0.9, 1e-12);
}

TEST(PinCapacitance, ChecksKeepEachEdgeAndMethodInItsColumn) {
    std::printf("single-stage checks on the 2 fF cell: the 2 fF capacitor of each edge and method matches, 6 fF "
                "does not\n");
    Settings settings;
    CellRecord record = capacitor_cell();
    auto pins = pin_states(record);

    // Whole swing right on the rise only, window on the fall only, matching on both
    PinMethods written{"A", {PinCapacitance{0.002, 0.006, 0.004}, PinCapacitance{0.006, 0.002, 0.004},
                             PinCapacitance{0.002, 0.002, 0.002}}, {}};
    CheckSettings check{{0.0531329}, {lightest_load_pf}};
    auto job = check_job(settings, record, pins, {inv_4_driver()}, {written}, check, "capacitor_cell.check");
    auto rows = read_check(runner().run({job}).at(0), record, pins, {inv_4_driver()}, {written}, check);
    ASSERT_EQ(rows.size(), 2u);
    for (const auto& row : rows) {
        report(std::string(row.rise ? "rising" : "falling") + ": pin " + spice::number(row.pin_ps) +
               " ps, errors " + spice::number(row.error_pct[0]) + " %, " + spice::number(row.error_pct[1]) + " %, " +
               spice::number(row.error_pct[2]) + " %");
        EXPECT_LT(std::fabs(row.error_pct[row.rise ? 0 : 1]), 1.0);
        EXPECT_GT(row.error_pct[row.rise ? 1 : 0], 10.0);
        EXPECT_LT(std::fabs(row.error_pct[2]), 1.0);
    }

    std::printf("a pin with no written capacitance is refused\n");
    EXPECT_THROW(check_job(settings, record, pins, {inv_4_driver()}, {}, check, "capacitor_cell.none"), RunError);
}

TEST(PinCapacitance, WorstCheckInBothOrders) {
    std::printf("the worst check is the largest error in size, whichever row comes first\n");
    CheckRow small, large;
    small.pin = "A";
    small.error_pct = {3.0, -2.0, 0.5};
    large.pin = "B";
    large.error_pct = {-5.0, 1.0, -0.6};
    std::vector<CheckRow> rows = {small, large};
    for (int order = 0; order < 2; ++order) {
        if (order == 1)
            std::swap(rows[0], rows[1]);
        EXPECT_EQ(worst_check(rows, Method::whole_swing).pin, "B");
        EXPECT_EQ(worst_check(rows, Method::window).pin, "A");
        EXPECT_EQ(worst_check(rows, Method::matched).pin, "B");
    }
    EXPECT_THROW(worst_check({}, Method::window), RunError);
}

TEST(PinCapacitance, LibraryReadsBackEachEdge) {
    std::printf("the committed sample and the kit's library read back per edge; a garbled value is refused\n");
    auto sample = liberty::read_library_arcs("lib/tt_025C_1v80.lib", {inv_4});
    const auto& written = sample.at(0).capacitance.at("A");
    report("sample inv_4 A: rise " + spice::number(written.rise) + " pF, fall " + spice::number(written.fall) + " pF");
    EXPECT_GT(std::fabs(written.rise - written.fall), 0.01 * written.fall);
    EXPECT_NEAR(written.capacitance, 0.5 * (written.rise + written.fall), 1e-9);

    auto kit = liberty::read_library_arcs(liberty::testing::kit_liberty(), {inv_4});
    EXPECT_DOUBLE_EQ(kit.at(0).capacitance.at("A").rise, 0.009408);
    EXPECT_DOUBLE_EQ(kit.at(0).capacitance.at("A").fall, 0.0086);

    liberty::testing::ScratchFolder folder("capacitance");
    std::ofstream(folder.path / "garbled.lib")
        << "library (x) {\n  cell (cell_a) {\n    pin (A) {\n      direction : input;\n"
           "      rise_capacitance : 0.00x2;\n    }\n  }\n}\n";
    EXPECT_THROW(liberty::read_library_arcs(folder.path / "garbled.lib"), InputError);
}

TEST(PinCapacitance, ReportWritesTheChosenMethodAndNamesItsWorstCheck) {
    std::printf("report: the written column is delay matching's, and its worst check is named\n");
    CellRecord record = capacitor_cell();
    record.pins = {{"A", {PinCapacitance{0.003, 0.0031, 0.00305}, PinCapacitance{0.002, 0.0019, 0.00195},
                          PinCapacitance{0.0021, 0.0018, 0.00195}}, {}}};
    CheckRow mild, worst;
    mild.cell = worst.cell = "capacitor_cell";
    mild.pin = worst.pin = "A";
    mild.driver = "driver_a";
    worst.driver = "driver_b";
    mild.slew_ns = worst.slew_ns = 0.05;
    mild.error_pct = {5, 1, 2};
    worst.error_pct = {4, -3, 1};
    worst.rise = false;
    record.checks = {mild, worst};
    std::string text = capacitance_section({record}, {});
    report(text.substr(text.find("| capacitor_cell")));
    EXPECT_NE(text.find("| capacitor_cell | A | 3.000 / 3.100 | 2.000 / 1.900 | 2.100 / 1.800 | 2.100 / 1.800 | "
                        "not in the kit's library |"),
              std::string::npos);
    EXPECT_NE(text.find("| +5.0 | -3.0 | +2.0 | driver_a at 0.05 ns, rising"), std::string::npos);
}
