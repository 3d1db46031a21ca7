// Pin capacitance: the methods on a plain capacitor, the window by hand, matching, balance and checks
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
#include <limits>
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
    MatchSettings loaded{middle_slew_ns, lightest_load_pf, 0.05};
    auto three = match_job(settings, record, pins, {{1.5e-3, 1.5e-3}}, inv_4_driver(), loaded, "capacitor_cell.loaded",
                           {3});
    auto results = runner().run({table, matching, three});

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

    std::printf("three copies on 0.5 fF and 50 fF outputs, going on through a copy on each: every match on the "
                "driver's delay and through a copy is 2 fF a copy within 1 %%\n");
    auto state = read_matched(results[2], record, pins, inv_4_driver(), loaded).at(0);
    ASSERT_EQ(state.rise_points.size(), 6u);
    ASSERT_EQ(state.fall_points.size(), 6u);
    for (const auto* points : {&state.rise_points, &state.fall_points})
        for (std::size_t p = 0; p < points->size(); ++p) {
            const MatchPoint& point = (*points)[p];
            report(std::string(points == &state.rise_points ? "rise" : "fall") + " point " + std::to_string(p) + ": " +
                   spice::number(point.capacitance * 1e3) + " fF, scale " + spice::number(point.scale));
            EXPECT_NEAR(point.capacitance, 0.002, 0.002 * 0.01) << p;
        }
}

TEST(PinCapacitance, MatchNetsOfEachFanout) {
    std::printf("the lightest load alone without a heavy one; with one, both ends on one copy, and on more two nets "
                "that go on through a copy on each load\n");
    MatchSettings match{middle_slew_ns, 0.0005, 0};
    auto light = match_nets(match, 5);
    ASSERT_EQ(light.size(), 1u);
    EXPECT_DOUBLE_EQ(light[0].copies, 0.0005);
    EXPECT_EQ(light[0].next, std::vector<double>{0.0005});
    match.heavy_receiver_load_pf = 0.5;
    auto one = match_nets(match, 1);
    ASSERT_EQ(one.size(), 2u);
    EXPECT_DOUBLE_EQ(one[0].copies, 0.0005);
    EXPECT_EQ(one[0].next, std::vector<double>{0.0005});
    EXPECT_DOUBLE_EQ(one[1].copies, 0.5);
    EXPECT_EQ(one[1].next, std::vector<double>{0.5});
    auto many = match_nets(match, 2);
    ASSERT_EQ(many.size(), 2u);
    EXPECT_DOUBLE_EQ(many[0].copies, 0.0005);
    EXPECT_EQ(many[0].next, (std::vector<double>{0.5, 0.0005}));
    EXPECT_DOUBLE_EQ(many[1].copies, 0.5);
    EXPECT_EQ(many[1].next, (std::vector<double>{0.0005, 0.5}));

    std::printf("no copy, no lightest load, or a heavy load at or below the lightest is refused\n");
    EXPECT_THROW(match_nets(match, 0), RunError);
    for (auto [light_pf, heavy_pf] : {std::pair{0.0, 0.5}, std::pair{0.0005, 0.0005}, std::pair{0.0005, 0.0004},
                                      std::pair{0.0005, -0.1}})
        EXPECT_THROW(match_nets(MatchSettings{middle_slew_ns, light_pf, heavy_pf}, 2), RunError)
            << light_pf << " " << heavy_pf;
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

TEST(PinCapacitance, SampleWritesTheBalancedCapacitorOfEachEdge) {
    std::printf("inv_4 A in the committed sample against a second matching run into 1 and 14 copies on the lightest "
                "and largest loads, balanced by hand from its points\n");
    Settings settings;
    auto header = liberty::read_kit_header(settings.kit_liberty(), {inv_4, match_driver.cell});
    auto records = prepare_cells(settings, {inv_4, match_driver.cell}, runner());
    CellRecord& record = records.at(0);
    record.grid = cell_grid(header, inv_4);
    PinPoints points = pin_points(header, record);
    Driver driver = driver_of(records.at(1), match_driver.pin);
    auto pins = pin_states(record);
    int heavy = heavy_fanout(driver_max_load(header, match_driver.cell), 0.0088, max_match_fanout);
    ASSERT_EQ(heavy, 14);
    std::vector<spice::Job> jobs;
    for (int fanout : {1, heavy})
        jobs.push_back(match_job(settings, record, pins, {{0.0088, 0.0075}}, driver, points.match,
                                 "inv_4.second_match_" + std::to_string(fanout), {fanout}));
    auto results = runner().run(jobs);

    // Balance each edge by hand: the worst of the largest and the smallest error, bisected
    ASSERT_DOUBLE_EQ(points.match.heavy_receiver_load_pf, header.find_cell(inv_4)->index_2.back());
    std::vector<MatchPoint> rise, fall, light_rise;
    for (const auto& result : results) {
        auto state = read_matched(result, record, pins, driver, points.match).at(0);
        rise.insert(rise.end(), state.rise_points.begin(), state.rise_points.end());
        fall.insert(fall.end(), state.fall_points.begin(), state.fall_points.end());
        light_rise.push_back(state.rise);
        for (std::size_t p = 0; p < state.rise_points.size(); ++p)
            report("rise point " + std::to_string(p) + ": " + spice::number(state.rise_points[p].capacitance * 1e3) +
                   " fF (elasticity " + spice::number(state.rise_points[p].elasticity) + ", scale " +
                   spice::number(state.rise_points[p].scale) + "); fall " +
                   spice::number(state.fall_points[p].capacitance * 1e3) + " fF");
    }
    ASSERT_EQ(rise.size(), 2u * 2 + 2u * 3);
    auto by_hand = [](const std::vector<MatchPoint>& matched) {
        double low = 1e-6, high = 1;
        for (int step = 0; step < 200; ++step) {
            double middle = std::sqrt(low * high), most = -1e9, least = 1e9;
            for (const auto& point : matched) {
                double error = point.scale * (std::pow(middle / point.capacitance, point.elasticity) - 1);
                most = std::max(most, error);
                least = std::min(least, error);
            }
            (most + least > 0 ? high : low) = middle;
        }
        return low;
    };
    EdgePair second{by_hand(rise), by_hand(fall)};

    auto sample = liberty::read_library_arcs("lib/tt_025C_1v80.lib", {inv_4}).at(0).capacitance.at("A");
    report("sample: rise " + spice::number(sample.rise * 1e3) + " fF, fall " + spice::number(sample.fall * 1e3) +
           " fF; second run: rise " + spice::number(second.rise * 1e3) + " fF, fall " +
           spice::number(second.fall * 1e3) + " fF");
    ASSERT_EQ(written_method, Method::balanced);
    EXPECT_NEAR(sample.rise, second.rise, 0.01 * second.rise);
    EXPECT_NEAR(sample.fall, second.fall, 0.01 * second.fall);
    EXPECT_GT(std::fabs(second.rise - second.fall), 0.05 * second.fall);

    std::printf("the heavy match on the lightest load alone misses the sample's rise by more than 5 %%, and the points "
                "without their scales by more than the 1 %% that the second run is held to\n");
    EXPECT_GT(std::fabs(light_rise.back().capacitance - sample.rise), 0.05 * sample.rise);
    std::vector<MatchPoint> unscaled = rise;
    for (auto& point : unscaled)
        point.scale = 1;
    report("without the scale: rise " + spice::number(by_hand(unscaled) * 1e3) + " fF");
    EXPECT_GT(std::fabs(by_hand(unscaled) - sample.rise), 0.01 * sample.rise);
}

TEST(PinCapacitance, MatchingScalesTheCapacitorByTheCopies) {
    std::printf("delay matching into 3 copies of the 2 fF cell: 2 fF a copy on both edges, and a sweep that misses "
                "the pin fails\n");
    Settings settings;
    CellRecord record = capacitor_cell();
    auto pins = pin_states(record);
    MatchSettings match{middle_slew_ns, lightest_load_pf};

    // 0.4 fF times 0.7 to 1.6 cannot reach 2 fF
    auto three = match_job(settings, record, pins, {{2.5e-3, 1.5e-3}}, inv_4_driver(), match, "capacitor_cell.three",
                           {3});
    auto outside = match_job(settings, record, pins, {{0.4e-3, 2.5e-3}}, inv_4_driver(), match, "capacitor_cell.low");
    auto results = runner().run({three, outside});

    auto matched = read_matched(results[0], record, pins, inv_4_driver(), match).at(0);
    for (const auto& [name, point] : {std::pair{"rise", matched.rise}, std::pair{"fall", matched.fall}}) {
        report(std::string(name) + ": " + spice::number(point.capacitance * 1e3) + " fF a copy, elasticity " +
               spice::number(point.elasticity));
        EXPECT_NEAR(point.capacitance, 0.002, 0.002 * 0.01) << name;
        EXPECT_GT(point.elasticity, 0.1) << name;
        EXPECT_LT(point.elasticity, 1.0) << name;
    }

    try {
        read_match(results[1], record, pins, inv_4_driver(), match);
        ADD_FAILURE() << "a pin outside its sweep was matched";
    } catch (const RunError& error) {
        report(std::string("refused: ") + error.what());
        EXPECT_NE(std::string(error.what()).find("outside"), std::string::npos);
        EXPECT_NE(std::string(error.what()).find("capacitor_cell pin A"), std::string::npos);
    }

    std::printf("a fanout of 0 or past the most copies is refused\n");
    for (int fanout : {0, max_match_fanout + 1})
        EXPECT_THROW(match_job(settings, record, pins, {{2e-3, 2e-3}}, inv_4_driver(), match, "capacitor_cell.bad",
                               {fanout}),
                     RunError)
            << fanout;
    EXPECT_NO_THROW(match_job(settings, record, pins, {{2e-3, 2e-3}}, inv_4_driver(), match, "capacitor_cell.most",
                              {max_match_fanout}));
}

TEST(PinCapacitance, CopiesAreMeasuredAtTheirLastCrossing) {
    std::printf("the matching deck measures the driver's nets at their first 50 %% crossing and every copy's output at "
                "its last, as the path decks measure an endpoint\n");
    Settings settings;
    CellRecord record = capacitor_cell();
    auto pins = pin_states(record);
    MatchSettings match{middle_slew_ns, lightest_load_pf, 0.05};
    auto job = match_job(settings, record, pins, {{2e-3, 2e-3}}, inv_4_driver(), match, "capacitor_cell.crossings",
                         {3});
    const std::string& measures = job.fields.at("MEASURES");
    std::string half = spice::number(settings.vdd / 2);
    for (const std::string node : {"p_0_0", "p_0_1", "c_0_0", "c_0_8"})
        EXPECT_NE(measures.find("when v(" + node + ")=" + half + " cross=1\n"), std::string::npos) << node;
    for (const std::string node : {"y_0_0_0", "y_0_0_1", "y_0_1_0", "y_0_1_1", "z_0_0_0", "z_0_8_1"})
        EXPECT_NE(measures.find("when v(" + node + ")=" + half + " cross=last\n"), std::string::npos) << node;
    EXPECT_EQ(measures.find("v(y_0_0_2)"), std::string::npos);
}

TEST(PinCapacitance, ACrossingThatFailsIsRefusedAndNeverTakesAnEarlierValue) {
    std::printf("delay matching on the 2 fF cell with the pin's crossing put out of reach: a RunError, not the "
                "delay of the node measured before it\n");
    Settings settings;
    CellRecord record = capacitor_cell();
    auto pins = pin_states(record);
    MatchSettings match{middle_slew_ns, lightest_load_pf};
    auto job = match_job(settings, record, pins, {{2e-3, 2e-3}}, inv_4_driver(), match, "capacitor_cell.stuck");
    std::string& measures = job.fields.at("MEASURES");
    std::string reach = "v(p_0_0)=" + spice::number(settings.vdd / 2);
    ASSERT_NE(measures.find(reach), std::string::npos) << measures;
    measures.replace(measures.find(reach), reach.size(), "v(p_0_0)=" + spice::number(3 * settings.vdd));
    try {
        auto result = runner().run({job}).at(0);
        read_match(result, record, pins, inv_4_driver(), match);
        ADD_FAILURE() << "a pin whose crossing failed was matched";
    } catch (const RunError& error) {
        report(std::string("refused: ") + error.what());
    }
}

namespace {

// A made-up sweep of 4 capacitors (fF for all copies) and delays (ps) on both edges, the pin's delay at target; the
// delays through the next copy are the same plus after_ps, into the pin and into each capacitor
spice::Result sweep_result(const std::vector<double>& sizes_ff, const std::vector<double>& delays_ps,
                           double target_ps, double copies, double after_ps = 5) {
    spice::Result result;
    for (const char* edge : {"1", "2"}) {
        std::string suffix = std::string(edge) + "_0";
        result.measures["target" + suffix + "_0"] = target_ps * 1e-12;
        result.measures["after" + suffix + "_0_0"] = (target_ps + after_ps) * 1e-12;
        result.measures["copies" + suffix] = copies;
        for (std::size_t r = 0; r < sizes_ff.size(); ++r) {
            result.measures["cap" + suffix + "_" + std::to_string(r)] = sizes_ff[r] * 1e-15;
            result.measures["delay" + suffix + "_" + std::to_string(r)] = delays_ps[r] * 1e-12;
            result.measures["through" + suffix + "_" + std::to_string(r) + "_0"] = (delays_ps[r] + after_ps) * 1e-12;
        }
    }
    return result;
}

}  // namespace

TEST(PinCapacitance, MatchingInterpolatesInLogCapacitance) {
    std::printf("delay matching: a target a quarter of the way up an interval's delays reads a quarter of its log "
                "capacitance, in the first and in the last interval, over 2 copies\n");
    CellRecord record = capacitor_cell();
    auto pins = pin_states(record);
    MatchSettings match;
    match.receiver_load_pf = lightest_load_pf;
    match.points = 4;
    std::vector<double> sizes = {2, 3, 5, 8}, delays = {10, 14, 20, 30};
    for (auto [r, target] : {std::pair{1, 11.0}, std::pair{3, 22.5}}) {
        auto matched = read_matched(sweep_result(sizes, delays, target, 2), record, pins, inv_4_driver(), match).at(0);
        double expected = sizes[r - 1] * std::pow(sizes[r] / sizes[r - 1], 0.25) / 2 * 1e-3;
        double elasticity = std::log(delays[r] / delays[r - 1]) / std::log(sizes[r] / sizes[r - 1]);
        report("target " + spice::number(target) + " ps: " + spice::number(matched.rise.capacitance * 1e3) +
               " fF a copy, elasticity " + spice::number(matched.rise.elasticity));
        EXPECT_NEAR(matched.rise.capacitance, expected, 1e-12);
        EXPECT_NEAR(matched.fall.capacitance, expected, 1e-12);
        EXPECT_NEAR(matched.rise.elasticity, elasticity, 1e-9);

        // The delays through the next copy sit 5 ps later, so they read the same capacitor, at a lower elasticity,
        // and a scale of the delay through over the driver's own
        ASSERT_EQ(matched.rise_points.size(), 2u);
        const MatchPoint& through = matched.rise_points[1];
        double through_elasticity = std::log((delays[r] + 5) / (delays[r - 1] + 5)) / std::log(sizes[r] / sizes[r - 1]);
        report("  through the next copy: " + spice::number(through.capacitance * 1e3) + " fF, elasticity " +
               spice::number(through.elasticity) + ", scale " + spice::number(through.scale));
        EXPECT_NEAR(through.capacitance, expected, 1e-12);
        EXPECT_NEAR(through.elasticity, through_elasticity, 1e-9);
        EXPECT_NEAR(through.scale, (target + 5) / target, 1e-9);
        EXPECT_NEAR(matched.rise_points[0].capacitance, expected, 1e-12);
        EXPECT_DOUBLE_EQ(matched.rise_points[0].scale, 1.0);
    }

    std::printf("a delay through the next copy 3 ps short of the driver's own is read at a scale under 1\n");
    auto shorter = read_matched(sweep_result(sizes, delays, 22.5, 2, -3), record, pins, inv_4_driver(), match).at(0);
    double quarter = sizes[2] * std::pow(sizes[3] / sizes[2], 0.25) / 2 * 1e-3;
    EXPECT_NEAR(shorter.rise_points[1].capacitance, quarter, 1e-12);
    EXPECT_NEAR(shorter.rise_points[1].scale, 19.5 / 22.5, 1e-9);

    std::printf("a later delay through the next copy reads a larger capacitor: 1 ps later in the first interval is "
                "half of the way up instead of a quarter\n");
    auto later = read_matched(sweep_result(sizes, delays, 11, 2, 5), record, pins, inv_4_driver(), match).at(0);
    spice::Result shifted = sweep_result(sizes, delays, 11, 2, 5);
    shifted.measures["after1_0_0_0"] = (11 + 5 + 1) * 1e-12;
    auto more = read_matched(shifted, record, pins, inv_4_driver(), match).at(0);
    EXPECT_NEAR(more.rise_points[1].capacitance, sizes[0] * std::pow(sizes[1] / sizes[0], 0.5) / 2 * 1e-3, 1e-12);
    EXPECT_NEAR(more.rise_points[0].capacitance, later.rise_points[0].capacitance, 1e-15);

    std::printf("a target just past either end of the sweep is refused, and one at either end is read\n");
    for (double target : {10 * (1 - 1e-6), 30 * (1 + 1e-6)})
        EXPECT_THROW(read_match(sweep_result(sizes, delays, target, 2), record, pins, inv_4_driver(), match),
                     RunError)
            << target;
    EXPECT_NEAR(read_match(sweep_result(sizes, delays, 10, 2), record, pins, inv_4_driver(), match).at(0).rise,
                1e-3, 1e-12);
    EXPECT_NEAR(read_match(sweep_result(sizes, delays, 30, 2), record, pins, inv_4_driver(), match).at(0).rise,
                4e-3, 1e-12);

    std::printf("delays that do not rise with the capacitor, a garbled count of copies or a missing measure are "
                "refused\n");
    EXPECT_THROW(read_match(sweep_result(sizes, {10, 14, 14, 30}, 12, 2), record, pins, inv_4_driver(), match),
                 RunError);
    EXPECT_THROW(read_match(sweep_result({2, 3, 3, 8}, delays, 12, 2), record, pins, inv_4_driver(), match),
                 RunError);
    for (double copies : {0.0, 2.5, max_match_fanout + 1.0})
        EXPECT_THROW(read_match(sweep_result(sizes, delays, 12, copies), record, pins, inv_4_driver(), match),
                     RunError)
            << copies;
    spice::Result missing = sweep_result(sizes, delays, 12, 2);
    missing.measures.erase("delay2_0_3");
    EXPECT_THROW(read_match(missing, record, pins, inv_4_driver(), match), RunError);
    spice::Result garbled = sweep_result(sizes, delays, 12, 2);
    garbled.measures["cap1_0_0"] = -1e-15;
    EXPECT_THROW(read_match(garbled, record, pins, inv_4_driver(), match), RunError);

    std::printf("a missing or falling delay through the next copy, or one into the pin outside its sweep, is refused\n");
    spice::Result no_through = sweep_result(sizes, delays, 12, 2);
    no_through.measures.erase("through2_0_2_0");
    EXPECT_THROW(read_match(no_through, record, pins, inv_4_driver(), match), RunError);
    spice::Result falling = sweep_result(sizes, delays, 12, 2);
    falling.measures["through1_0_2_0"] = 18e-12;
    EXPECT_THROW(read_match(falling, record, pins, inv_4_driver(), match), RunError);
    spice::Result past = sweep_result(sizes, delays, 12, 2);
    past.measures["after2_0_0_0"] = 36e-12;
    EXPECT_THROW(read_match(past, record, pins, inv_4_driver(), match), RunError);
    spice::Result negative = sweep_result(sizes, delays, 12, 2);
    negative.measures["after1_0_0_0"] = -1e-12;
    EXPECT_THROW(read_match(negative, record, pins, inv_4_driver(), match), RunError);
}

TEST(PinCapacitance, BalancedCapacitorAgainstAHandCalculation) {
    std::printf("two points of elasticity 1 at 1 and 3 fF balance at their harmonic mean, 1.5 fF, in both orders\n");
    std::vector<MatchPoint> points = {{0.001, 1.0}, {0.003, 1.0}};
    for (int order = 0; order < 2; ++order) {
        if (order == 1)
            std::swap(points[0], points[1]);
        EXPECT_NEAR(balanced_capacitance(points), 0.0015, 1e-12);
    }

    std::printf("1 fF at elasticity 0.5 and 4 fF at 1: sqrt(C) + C / 4 = 2 gives (2 sqrt(3) - 2)^2 fF\n");
    double hand = std::pow(2 * std::sqrt(3.0) - 2, 2) * 1e-3;
    points = {{0.001, 0.5}, {0.004, 1.0}};
    for (int order = 0; order < 2; ++order) {
        if (order == 1)
            std::swap(points[0], points[1]);
        double balanced = balanced_capacitance(points);
        report("balanced " + spice::number(balanced * 1e3) + " fF, by hand " + spice::number(hand * 1e3) + " fF");
        EXPECT_NEAR(balanced, hand, 1e-9 * hand);
    }

    std::printf("1 fF at scale 1 and 3 fF at scale 3, both of elasticity 1: C - 1 = 3 - C gives 2 fF, in both "
                "orders, where no scale gives 1.5 fF\n");
    points = {{0.001, 1.0, 1.0}, {0.003, 1.0, 3.0}};
    for (int order = 0; order < 2; ++order) {
        if (order == 1)
            std::swap(points[0], points[1]);
        EXPECT_NEAR(balanced_capacitance(points), 0.002, 1e-12);
    }

    std::printf("a point inside the others' range changes nothing; one point is its own value\n");
    EXPECT_NEAR(balanced_capacitance({{0.001, 1.0}, {0.0015, 0.2}, {0.003, 1.0}}), 0.0015, 1e-12);
    EXPECT_DOUBLE_EQ(balanced_capacitance({{0.002, 0.4}}), 0.002);

    std::printf("no point, a capacitor or elasticity of 0, below 0 or not a number is refused; a small one is read\n");
    EXPECT_THROW(balanced_capacitance({}), RunError);
    for (MatchPoint bad : {MatchPoint{0, 1}, MatchPoint{-0.001, 1}, MatchPoint{0.001, 0}, MatchPoint{0.001, -0.1},
                           MatchPoint{std::nan(""), 1}, MatchPoint{0.001, std::nan("")}})
        EXPECT_THROW(balanced_capacitance({{0.002, 1.0}, bad}), RunError);
    EXPECT_NO_THROW(balanced_capacitance({{0.002, 1.0}, {0.001, 1e-6}}));
    for (double scale : {0.0, -1.0, std::nan(""), std::numeric_limits<double>::infinity()})
        EXPECT_THROW(balanced_capacitance({{0.002, 1.0}, {0.001, 1.0, scale}}), RunError) << scale;
}

TEST(PinCapacitance, HeavyFanoutFillsTheDriversLargestLoad) {
    std::printf("copies that load a driver to its largest load: 0.128 pF over 9 fF is 14, clamped to 1 and to the "
                "most, and refused for a load, pin or count that is not positive\n");
    EXPECT_EQ(heavy_fanout(0.128, 0.009, max_match_fanout), 14);
    EXPECT_EQ(heavy_fanout(0.5, 0.03125, 64), 16);
    EXPECT_EQ(heavy_fanout(0.5 * (1 - 1e-9), 0.03125, 64), 15);
    EXPECT_EQ(heavy_fanout(0.005, 0.009, 16), 1);
    EXPECT_EQ(heavy_fanout(0.563, 0.002, max_check_fanout), max_check_fanout);
    EXPECT_THROW(heavy_fanout(0, 0.009, 16), RunError);
    EXPECT_THROW(heavy_fanout(0.128, 0, 16), RunError);
    EXPECT_THROW(heavy_fanout(0.128, 0.009, 0), RunError);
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
                "does not, on one copy and on the 4 copies that fill an 8 fF driver\n");
    Settings settings;
    CellRecord record = capacitor_cell();
    auto pins = pin_states(record);

    // Whole swing right on the rise only, window on the fall only, both matchings on both
    PinMethods written{"A", {PinCapacitance{0.002, 0.006, 0.004}, PinCapacitance{0.006, 0.002, 0.004},
                             PinCapacitance{0.002, 0.002, 0.002}, PinCapacitance{0.002, 0.002, 0.002}}, {}};
    CheckSettings check{{0.0531329}, {lightest_load_pf}, {0.008}};
    CheckSettings heavy = check;
    heavy.heavy = true;
    auto one = check_job(settings, record, pins, {inv_4_driver()}, {written}, check, "capacitor_cell.check");
    auto four = check_job(settings, record, pins, {inv_4_driver()}, {written}, heavy, "capacitor_cell.heavy");
    auto results = runner().run({one, four});
    auto rows = read_check(results[0], record, pins, {inv_4_driver()}, {written}, check);
    auto heavy_rows = read_check(results[1], record, pins, {inv_4_driver()}, {written}, heavy);
    ASSERT_EQ(rows.size(), 2u);
    ASSERT_EQ(heavy_rows.size(), 2u);
    rows.insert(rows.end(), heavy_rows.begin(), heavy_rows.end());
    for (const auto& row : rows) {
        report(std::string(row.rise ? "rising" : "falling") + " into " + std::to_string(row.fanout) + ": pin " +
               spice::number(row.pin_ps) + " ps, errors " + spice::number(row.error_pct[0]) + " %, " +
               spice::number(row.error_pct[1]) + " %, " + spice::number(row.error_pct[2]) + " %, " +
               spice::number(row.error_pct[3]) + " %");
        EXPECT_LT(std::fabs(row.error_pct[row.rise ? 0 : 1]), 1.0);
        EXPECT_GT(row.error_pct[row.rise ? 1 : 0], 10.0);
        EXPECT_LT(std::fabs(row.error_pct[2]), 1.0);
        EXPECT_LT(std::fabs(row.error_pct[3]), 1.0);
    }
    EXPECT_EQ(rows[0].fanout, 1);
    EXPECT_EQ(rows[2].fanout, 4);
    EXPECT_GT(rows[2].pin_ps, 1.2 * rows[0].pin_ps);

    std::printf("a pin with no written capacitance, or heavy checks with no largest load, are refused\n");
    EXPECT_THROW(check_job(settings, record, pins, {inv_4_driver()}, {}, check, "capacitor_cell.none"), RunError);
    heavy.driver_max_loads_pf.clear();
    EXPECT_THROW(check_job(settings, record, pins, {inv_4_driver()}, {written}, heavy, "capacitor_cell.no_load"),
                 RunError);
}

TEST(PinCapacitance, WorstCheckInBothOrders) {
    std::printf("the worst check is the largest error in size, whichever row comes first\n");
    CheckRow small, large;
    small.pin = "A";
    small.error_pct = {3.0, -2.0, 0.5, -0.7};
    large.pin = "B";
    large.error_pct = {-5.0, 1.0, -0.6, 0.2};
    std::vector<CheckRow> rows = {small, large};
    for (int order = 0; order < 2; ++order) {
        if (order == 1)
            std::swap(rows[0], rows[1]);
        EXPECT_EQ(worst_check(rows, Method::whole_swing).pin, "B");
        EXPECT_EQ(worst_check(rows, Method::window).pin, "A");
        EXPECT_EQ(worst_check(rows, Method::matched).pin, "B");
        EXPECT_EQ(worst_check(rows, Method::balanced).pin, "A");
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
    std::printf("report: the written column is the balanced matching's, and its worst check is named\n");
    CellRecord record = capacitor_cell();
    record.pins = {{"A", {PinCapacitance{0.003, 0.0031, 0.00305}, PinCapacitance{0.002, 0.0019, 0.00195},
                          PinCapacitance{0.0021, 0.0018, 0.00195}, PinCapacitance{0.0024, 0.0017, 0.00205}}, {}}};
    CheckRow mild, worst;
    mild.cell = worst.cell = "capacitor_cell";
    mild.pin = worst.pin = "A";
    mild.driver = "driver_a";
    worst.driver = "driver_b";
    mild.slew_ns = worst.slew_ns = 0.05;
    mild.error_pct = {5, 1, 2, 0.5};
    worst.error_pct = {4, -3, 1, -1.5};
    worst.rise = false;
    worst.fanout = 7;
    record.checks = {mild, worst};
    std::string text = capacitance_section({record}, {});
    report(text.substr(text.find("| capacitor_cell")));
    EXPECT_NE(text.find("| capacitor_cell | A | 3.000 / 3.100 | 2.000 / 1.900 | 2.100 / 1.800 | 2.400 / 1.700 | "
                        "2.400 / 1.700 | not in the kit's library |"),
              std::string::npos);
    EXPECT_NE(text.find("| +5.0 | -3.0 | +2.0 | -1.5 | driver_b at 0.05 ns into 7 copies, falling"),
              std::string::npos);
}
