// Input pin capacitance
#pragma once

#include "cell/logic.h"
#include "cell/netlist.h"
#include "common/settings.h"
#include "spice/runner.h"

#include <array>
#include <filesystem>
#include <string>
#include <vector>

namespace apex::liberty {
struct KitHeader;
struct LibraryCell;
}

namespace apex::cell {

struct CellRecord;
struct GroupPoints;
struct StateValues;

// One value for each edge of an input pin (pF); rise is the pin's own rising edge
struct EdgePair {
    double rise = 0, fall = 0;
};

// What Liberty writes for a pin (pF): each edge's largest value over the side states, and their mean
struct PinCapacitance {
    double rise = 0, fall = 0, mean = 0;
};
PinCapacitance largest_over_states(const std::vector<EdgePair>& states);

// Capacitance (pF) of the charge (C) that each edge moved over a swing (V)
EdgePair charge_capacitance(double rise_charge, double fall_charge, double swing);

// The whole swing and the window of one side state's table point; edge 1 of the deck is the pin's rise
std::array<EdgePair, 2> state_capacitance(const StateValues& values, double vdd);

// The ways of turning a pin's load into one capacitor: the charge over the whole swing, the window to the input's
// 50 % point, the capacitor matched on one pin, and the capacitor balanced over every side state, fanout and
// receiver load matched
enum class Method { whole_swing, window, matched, balanced };
constexpr std::array<Method, 4> all_methods = {Method::whole_swing, Method::window, Method::matched,
                                               Method::balanced};
const char* method_name(Method method);

// The method written into rise_capacitance and fall_capacitance, the one with the smallest worst single-stage check
constexpr Method written_method = Method::balanced;

// An input pin held in one side state, in which it switches the output
struct PinState {
    std::string pin;
    SideState state;
};

// Every input pin in every side state of its arc groups, in pin order
std::vector<PinState> pin_states(const CellRecord& record);

// A library cell that drives a load through one input, its other inputs held in one side state
struct Driver {
    std::string cell, pin;
    SideState state;
    Sense sense = Sense::negative_unate;
    CellNetlist netlist;
    std::filesystem::path netlist_path;
    double output_resistance = 0;  // the larger of its two output levels, ohm
};

// The driver of a prepared cell through pin, in the first side state of the pin's first arc group
Driver driver_of(const CellRecord& record, const std::string& pin);

// Delay matching: a driver at one input transition into copies of a pin and into a sweep of capacitors from low to
// high times each pin's first guess in equal steps of log capacitance. One copy, the one that a path goes on
// through, and each capacitor of the sweep through a unit-gain buffer, drive a further copy's output load, so that a
// capacitor is matched both on the driver's own delay and on the delay through that copy to its output. A match is
// interpolated in log capacitance between the two capacitors whose delays hold the pin's.
struct MatchSettings {
    double slew_ns = 0;
    double receiver_load_pf = 0;        // the lightest output load of a copy
    double heavy_receiver_load_pf = 0;  // the receiver's largest table load, or 0 for the lightest load alone
    double low = 0.7, high = 1.6;
    int points = 9;
};

// The output loads of one matching net (pF): copy i carries next[i], the copy that a path goes on through with that
// load, and every other copy carries copies
struct MatchNet {
    double copies = 0;
    std::vector<double> next;
};

// The nets of one fanout. Without a heavy load: every copy on the lightest. With one, on one copy: the copy on the
// lightest, and on the heavy. On more: every copy on the lightest but copy 0 on the heavy, and every copy on the heavy
// but copy 0 on the lightest, each net going on through copy 0 and through copy 1, so that the four mixes of the
// copies' load and the next one's are matched on two nets.
std::vector<MatchNet> match_nets(const MatchSettings& match, int fanout);

// Copies of a pin on one net at the most: matching, and the heavy single-stage checks
constexpr int max_match_fanout = 64;
constexpr int max_check_fanout = 16;

// Copies of a pin of capacitance pin_pf that load a driver up to max_load_pf, from 1 to most
int heavy_fanout(double max_load_pf, double pin_pf, int most);

// One deck that matches every pin state of a cell at once, both edges. Guesses (pF) are one per pin state, and so
// are fanouts, the copies of the pin on the driver's net (every state one copy when fanouts is empty); the
// capacitor that a copy is matched with is its share of the net's.
spice::Job match_job(const Settings& settings, const CellRecord& receiver, const std::vector<PinState>& pins,
                     const std::vector<EdgePair>& guesses, const Driver& driver, const MatchSettings& match,
                     const std::string& name, const std::vector<int>& fanouts = {});

// A pin's matched capacitor (pF), the elasticity of the matched delay in the capacitor there, d ln(delay) / d ln(C),
// between the two capacitors of the sweep that hold it, and the matched delay over the driver's own delay into the
// copies, which turns a relative error of the matched delay into one of the driver's stage
struct MatchPoint {
    double capacitance = 0, elasticity = 0, scale = 1;
};

// One pin state's matches on each edge: by the driver's own delay into copies on the lightest load, and every match
// of the deck's nets, by the driver's own delay and through the copy that the path goes on through
struct MatchedState {
    MatchPoint rise, fall;
    std::vector<MatchPoint> rise_points, fall_points;
};

// The matched capacitors of each pin state. A sweep whose delays do not rise with the capacitor, a delay into the pin
// outside the sweep's, or a measure that is missing or not a number is a RunError.
std::vector<MatchedState> read_matched(const spice::Result& result, const CellRecord& receiver,
                                       const std::vector<PinState>& pins, const Driver& driver,
                                       const MatchSettings& match);
std::vector<EdgePair> read_match(const spice::Result& result, const CellRecord& receiver,
                                 const std::vector<PinState>& pins, const Driver& driver,
                                 const MatchSettings& match);

// The capacitor whose worst error in the driver's stage delay over the matched points is the least, each point's
// error taken as its scale times ((C / matched C) to the power of its elasticity, less 1). No point, or one whose
// capacitor, elasticity or scale is not a positive number, is a RunError.
double balanced_capacitance(const std::vector<MatchPoint>& points);

// A pin's written capacitance by each method, in all_methods order, and its window at other input transitions
struct PinMethods {
    std::string pin;
    std::array<PinCapacitance, all_methods.size()> methods;
    std::vector<std::pair<double, PinCapacitance>> window_by_slew;  // input transition (ns), window
};

// Single-stage checks: each driver at each input transition into one copy of every pin state with its output on
// each receiver load, or (heavy) into as many copies as load the driver to its largest table load with their
// outputs on the first receiver load, and into the capacitors that each method writes for those copies
struct CheckSettings {
    std::vector<double> slews_ns;
    std::vector<double> receiver_loads_pf;
    std::vector<double> driver_max_loads_pf;  // one per driver, for heavy checks
    bool heavy = false;
};

spice::Job check_job(const Settings& settings, const CellRecord& receiver, const std::vector<PinState>& pins,
                     const std::vector<Driver>& drivers, const std::vector<PinMethods>& written,
                     const CheckSettings& check, const std::string& name);

// One driver, input transition and edge into one pin state: the delay into the pin and into each method's
// capacitor (ps), and each method's error against the pin (%)
struct CheckRow {
    std::string cell, pin, state, driver;
    double slew_ns = 0, receiver_load_pf = 0;
    int fanout = 1;
    bool rise = true;
    double pin_ps = 0;
    std::array<double, all_methods.size()> capacitor_ps{}, error_pct{};
};

std::vector<CheckRow> read_check(const spice::Result& result, const CellRecord& receiver,
                                 const std::vector<PinState>& pins, const std::vector<Driver>& drivers,
                                 const std::vector<PinMethods>& written, const CheckSettings& check);

// The row whose error by method is largest in size; rows must not be empty
const CheckRow& worst_check(const std::vector<CheckRow>& rows, Method method);

// A library cell and the input through which it drives
struct DriverPin {
    std::string cell, pin;
};

// The driver of delay matching is none of the checks' drivers, so that no check repeats the matching
inline const DriverPin match_driver = {"sky130_fd_sc_hd__a21oi_2", "A1"};
inline const std::vector<DriverPin> check_drivers = {{"sky130_fd_sc_hd__inv_4", "A"},
                                                     {"sky130_fd_sc_hd__nor3_1", "A"}};

// Where a cell's pins are measured: the kit's middle input transition and the grid's lightest load for the window
// and for matching, the window also at the kit's first and last transitions, and the checks at the kit's third and
// fifth transitions with the receiving output on the lightest and on the kit's middle load. Matching also loads the
// receivers' outputs with the cell's largest table load, and it and the heavy checks load each driver up to its
// largest table load.
struct PinPoints {
    std::size_t charge_point = 0;            // index into the cell's grid points
    std::vector<std::size_t> sweep_points;   // the kit's first, middle and last transitions
    MatchSettings match;
    CheckSettings check;
};
PinPoints pin_points(const liberty::KitHeader& header, const CellRecord& record);

// A driver cell's largest table load (pF), which the library writes as its max_capacitance
double driver_max_load(const liberty::KitHeader& header, const std::string& cell);

// Every input pin of the records by each method, from the table decks' charges and one matching deck a cell,
// then the single-stage checks of each, one deck a cell; measured is [record][arc group] at the grid's points
void measure_pins(const Settings& settings, const liberty::KitHeader& header, std::vector<CellRecord>& records,
                  const std::vector<std::vector<GroupPoints>>& measured, spice::Runner& runner);

// Report section: every pin by each method, the written values beside the kit's shipped ones, and the worst
// single-stage check of each method
std::string capacitance_section(const std::vector<CellRecord>& records, const std::vector<liberty::LibraryCell>& kit);

}  // namespace apex::cell
