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

// The ways of turning a pin's load into one capacitor
enum class Method { whole_swing, window, matched };
constexpr std::array<Method, 3> all_methods = {Method::whole_swing, Method::window, Method::matched};
const char* method_name(Method method);

// The method written into rise_capacitance and fall_capacitance, the one whose worst single-stage check is the
// smaller of the window's and matching's
constexpr Method written_method = Method::matched;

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

// Delay matching: a driver at one input transition, the receiving cell's output loaded, and each pin's
// bracket from its first guess divided and multiplied by factor, halved in log capacitance a fixed number of
// times and then interpolated between its ends
struct MatchSettings {
    double slew_ns = 0;
    double receiver_load_pf = 0;
    double factor = 2;
    int steps = 6;
};

// One deck that matches every pin state of a cell at once, both edges; guesses (pF) are one per pin state
spice::Job match_job(const Settings& settings, const CellRecord& receiver, const std::vector<PinState>& pins,
                     const std::vector<EdgePair>& guesses, const Driver& driver, const MatchSettings& match,
                     const std::string& name);

// The matched capacitor of each pin state (pF). A delay into the pin that lies outside the delays into its
// bracket's first ends, or a run that stopped after another number of steps, is a RunError.
std::vector<EdgePair> read_match(const spice::Result& result, const CellRecord& receiver,
                                 const std::vector<PinState>& pins, const Driver& driver,
                                 const MatchSettings& match);

// A pin's written capacitance by each method, in all_methods order, and its window at other input transitions
struct PinMethods {
    std::string pin;
    std::array<PinCapacitance, 3> methods;
    std::vector<std::pair<double, PinCapacitance>> window_by_slew;  // input transition (ns), window
};

// Single-stage checks: each driver at each input transition into every pin state, and into the capacitors that
// each method writes for that pin
struct CheckSettings {
    std::vector<double> slews_ns;
    std::vector<double> receiver_loads_pf;
};

spice::Job check_job(const Settings& settings, const CellRecord& receiver, const std::vector<PinState>& pins,
                     const std::vector<Driver>& drivers, const std::vector<PinMethods>& written,
                     const CheckSettings& check, const std::string& name);

// One driver, input transition and edge into one pin state: the delay into the pin and into each method's
// capacitor (ps), and each method's error against the pin (%)
struct CheckRow {
    std::string cell, pin, state, driver;
    double slew_ns = 0, receiver_load_pf = 0;
    bool rise = true;
    double pin_ps = 0;
    std::array<double, 3> capacitor_ps{}, error_pct{};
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
// fifth transitions with the receiving output on the lightest and on the kit's middle load
struct PinPoints {
    std::size_t charge_point = 0;            // index into the cell's grid points
    std::vector<std::size_t> sweep_points;   // the kit's first, middle and last transitions
    MatchSettings match;
    CheckSettings check;
};
PinPoints pin_points(const liberty::KitHeader& header, const CellRecord& record);

// Every input pin of the records by each method, from the table decks' charges and one matching deck a cell,
// then the single-stage checks of each, one deck a cell; measured is [record][arc group] at the grid's points
void measure_pins(const Settings& settings, const liberty::KitHeader& header, std::vector<CellRecord>& records,
                  const std::vector<std::vector<GroupPoints>>& measured, spice::Runner& runner);

// Report section: every pin by each method, the written values beside the kit's shipped ones, and the worst
// single-stage check of each method
std::string capacitance_section(const std::vector<CellRecord>& records, const std::vector<liberty::LibraryCell>& kit);

}  // namespace apex::cell
