// Input pin capacitance
#include "cell/capacitance.h"

#include "cell/characterize.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/header.h"
#include "liberty/library.h"
#include "spice/fields.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace apex::cell {

namespace {

std::string named(const std::string& base, int edge, std::size_t index) {
    return base + std::to_string(edge) + "_" + std::to_string(index);
}

// Subcircuit line with the load's pin on node, side inputs tied to the rails and the output on out
std::string instance(const std::string& name, const CellNetlist& netlist, const std::string& pin,
                     const SideState& state, const std::string& node, const std::string& out) {
    std::string line = name;
    for (const auto& port : netlist.ports) {
        if (port == pin) {
            line += " " + node;
        } else if (auto found = state.find(port); found != state.end()) {
            line += found->second ? " vpwr" : " vgnd";
        } else if (netlist.is_supply(port)) {
            line += " " + node_of(port);
        } else if (std::find(netlist.outputs.begin(), netlist.outputs.end(), port) != netlist.outputs.end()) {
            line += " " + out;
        } else {
            throw RunError(netlist.name + " port " + port + " is neither the pin, a side input, a supply nor an "
                           "output");
        }
    }
    return line + " " + netlist.name + "\n";
}

std::string femto(double pf) {
    return formatted("%.3f", pf * 1e3);
}

std::string percent(double value) {
    return formatted("%+.1f", value);
}

std::string state_text(const SideState& state) {
    std::string text = when_text(state);
    return text.empty() ? "no side input" : text;
}

// Driver input levels that take its output, and so the pin, up in edge 1
std::pair<std::string, std::string> rising_input(const Driver& driver, double vdd) {
    bool positive = driver.sense == Sense::positive_unate;
    return {spice::number(positive ? 0.0 : vdd), spice::number(positive ? vdd : 0.0)};
}

// Time after the input ramp for a driver to take a capacitor (pF) past its 50 % point
// The truth deck's resistance is a small-signal one at the rail, which a stack of series devices exceeds on the
// way down, so the allowance is 6 time constants and 100 ps; a missed crossing still gets the runner's retry.
double stop_allowance(double output_resistance, double capacitance_pf) {
    return 100e-12 + 6 * output_resistance * capacitance_pf * 1e-12;
}

void check_pins(const std::vector<PinState>& pins, const CellRecord& receiver) {
    if (pins.empty())
        throw RunError(receiver.netlist.name + " has no pin state to load a driver with");
}

// One check: driver number driver_index into a pin state on node p_pin_node, and into its pin's capacitors
CheckRow check_row(const spice::Result& result, const CellRecord& receiver, const PinState& state,
                   const Driver& driver, const std::vector<PinMethods>& written, const CheckSettings& check,
                   std::size_t slew, std::size_t load, int edge, const std::string& prefix, std::size_t pin_node,
                   std::size_t driver_index) {
    auto found = std::find_if(written.begin(), written.end(),
                              [&](const PinMethods& entry) { return entry.pin == state.pin; });
    if (found == written.end())
        throw RunError(receiver.netlist.name + " pin " + state.pin + " has no written capacitance");
    std::string capacitor = std::to_string(driver_index * written.size() + (found - written.begin()));

    CheckRow row;
    row.cell = receiver.netlist.name;
    row.pin = state.pin;
    row.state = when_text(state.state);
    row.driver = driver.cell;
    row.slew_ns = check.slews_ns.at(slew);
    row.receiver_load_pf = check.receiver_loads_pf.at(load);
    row.rise = edge == 1;
    row.pin_ps = result.at("delay_p" + prefix + std::to_string(pin_node)) * 1e12;
    for (std::size_t m = 0; m < all_methods.size(); ++m)
        row.capacitor_ps[m] = result.at("delay_" + std::string(1, "abc"[m]) + prefix + capacitor) * 1e12;

    // A delay that is not positive means a crossing before the driver's own input crossed
    for (double delay : {row.pin_ps, row.capacitor_ps[0], row.capacitor_ps[1], row.capacitor_ps[2]})
        if (!(delay > 0))
            throw RunError("single-stage check of " + row.cell + " pin " + row.pin + " by " + row.driver +
                           " measured a delay of " + spice::number(delay) + " ps");
    for (std::size_t m = 0; m < all_methods.size(); ++m)
        row.error_pct[m] = 100 * (row.capacitor_ps[m] - row.pin_ps) / row.pin_ps;
    return row;
}

}  // namespace

PinCapacitance largest_over_states(const std::vector<EdgePair>& states) {
    if (states.empty())
        throw RunError("a pin has no side state measured");
    PinCapacitance capacitance;
    for (const EdgePair& state : states) {
        if (!(state.rise > 0) || !(state.fall > 0))
            throw RunError("a pin capacitance must be positive");
        capacitance.rise = std::max(capacitance.rise, state.rise);
        capacitance.fall = std::max(capacitance.fall, state.fall);
    }
    capacitance.mean = 0.5 * (capacitance.rise + capacitance.fall);
    return capacitance;
}

EdgePair charge_capacitance(double rise_charge, double fall_charge, double swing) {
    if (!(swing > 0))
        throw RunError("pin capacitance needs a positive swing");

    // The source delivers the rising charge and takes back the falling one
    return {std::fabs(rise_charge) / swing * 1e12, std::fabs(fall_charge) / swing * 1e12};
}

std::array<EdgePair, 2> state_capacitance(const StateValues& values, double vdd) {
    return {charge_capacitance(values.charge1, values.charge2, vdd),
            charge_capacitance(values.window1, values.window2, vdd / 2)};
}

const char* method_name(Method method) {
    switch (method) {
    case Method::whole_swing:
        return "whole swing";
    case Method::window:
        return "window to the input's 50 % point";
    case Method::matched:
        return "delay matching";
    }
    return "";
}

std::vector<PinState> pin_states(const CellRecord& record) {
    std::vector<PinState> pins;
    for (const auto& input : record.netlist.inputs)
        for (const auto& group : record.groups)
            if (group.related_pin == input)
                for (const auto& state : group.side_states)
                    pins.push_back({input, state});
    return pins;
}

Driver driver_of(const CellRecord& record, const std::string& pin) {
    for (const auto& group : record.groups) {
        if (group.related_pin != pin || group.side_states.empty())
            continue;
        Driver driver;
        driver.cell = record.netlist.name;
        driver.pin = pin;
        driver.state = group.side_states.front();
        driver.sense = group.sense;
        driver.netlist = record.netlist;
        driver.netlist_path = record.netlist_path;
        driver.output_resistance =
            std::max(record.output_resistance.at(vector_of(record.truth, driver.state, pin, 0)),
                     record.output_resistance.at(vector_of(record.truth, driver.state, pin, 1)));
        return driver;
    }
    throw RunError(record.netlist.name + " has no arc from " + pin + " to drive a load with");
}

spice::Job match_job(const Settings& settings, const CellRecord& receiver, const std::vector<PinState>& pins,
                     const std::vector<EdgePair>& guesses, const Driver& driver, const MatchSettings& match,
                     const std::string& name) {
    check_pins(pins, receiver);
    if (guesses.size() != pins.size())
        throw RunError("delay matching of " + receiver.netlist.name + " needs one first guess a pin state");
    if (!(match.factor > 1) || match.steps < 1)
        throw RunError("delay matching needs a bracket factor over 1 and at least one step");

    spice::Job job;
    job.name = name;
    job.template_name = "pin_match.sp";
    job.fields = spice::simulation_fields(settings);
    job.fields["CELL"] = receiver.netlist.name;
    job.fields["DRIVER"] = driver.cell + " " + driver.pin;
    job.fields["NETLIST"] = std::filesystem::absolute(receiver.netlist_path).string();
    job.fields["DRIVER_INCLUDE"] =
        driver.netlist_path == receiver.netlist_path
            ? ""
            : ".include \"" + std::filesystem::absolute(driver.netlist_path).string() + "\"\n";
    job.fields["SLEW"] = spice::number(match.slew_ns * 1e-9);
    job.fields["HALF"] = spice::number(settings.vdd / 2);
    job.fields["STEPS"] = std::to_string(match.steps);
    job.fields["COUNT"] = std::to_string(pins.size());
    auto [start, end] = rising_input(driver, settings.vdd);
    job.fields["START1"] = start;
    job.fields["END1"] = end;

    std::string params, circuits, brackets[2];
    double largest = 0;
    for (std::size_t k = 0; k < pins.size(); ++k) {
        std::string index = std::to_string(k);
        for (int edge = 0; edge < 2; ++edge) {
            double guess = edge == 0 ? guesses[k].rise : guesses[k].fall;
            if (!(guess > 0))
                throw RunError("delay matching of " + receiver.netlist.name + " pin " + pins[k].pin +
                               " needs a positive first guess");
            brackets[edge] += "        let low[" + index + "] = " + spice::number(guess / match.factor * 1e-12) +
                              "\n        let high[" + index + "] = " + spice::number(guess * match.factor * 1e-12) +
                              "\n";
            largest = std::max(largest, guess * match.factor);
        }
        params += ".param cap_" + index + "=1f\n";
        circuits += "* " + pins[k].pin + " with " + state_text(pins[k].state) + "\n" +
                    instance("Xdrive_p" + index, driver.netlist, driver.pin, driver.state, "in", "p_" + index) +
                    instance("Xload_" + index, receiver.netlist, pins[k].pin, pins[k].state, "p_" + index,
                             "y_" + index) +
                    "Cy_" + index + " y_" + index + " 0 " + spice::number(match.receiver_load_pf * 1e-12) + "\n" +
                    instance("Xdrive_c" + index, driver.netlist, driver.pin, driver.state, "in", "c_" + index) +
                    "Cm_" + index + " c_" + index + " 0 'cap_" + index + "'\n";
    }
    brackets[0].pop_back();
    brackets[1].pop_back();
    job.fields["CAPACITOR_PARAMS"] = params;
    job.fields["CIRCUITS"] = circuits;
    job.fields["BRACKETS1"] = brackets[0];
    job.fields["BRACKETS2"] = brackets[1];

    // Stop once the driver has taken the largest bracket end past its 50 % point
    job.fields["SETTLE"] = spice::number(stop_allowance(driver.output_resistance, largest));
    job.fields["STOP_SCALE"] = "1";
    job.stop_field = "STOP_SCALE";
    job.transients = 2 * (2 + match.steps);

    for (int edge = 1; edge <= 2; ++edge) {
        for (std::size_t k = 0; k < pins.size(); ++k)
            for (const char* measure :
                 {"target", "first_low", "first_high", "low", "high", "delay_low", "delay_high"})
                job.measures.push_back(named(measure, edge, k));
        job.measures.push_back("steps" + std::to_string(edge));
    }
    return job;
}

std::vector<EdgePair> read_match(const spice::Result& result, const CellRecord& receiver,
                                 const std::vector<PinState>& pins, const Driver& driver,
                                 const MatchSettings& match) {
    std::vector<EdgePair> matched(pins.size());
    for (int edge = 1; edge <= 2; ++edge) {
        double steps = result.at("steps" + std::to_string(edge));
        if (steps != match.steps)
            throw RunError("delay matching of " + receiver.netlist.name + " stopped after " +
                           spice::number(steps) + " of " + std::to_string(match.steps) + " steps");
        for (std::size_t k = 0; k < pins.size(); ++k) {
            std::string where = receiver.netlist.name + " pin " + pins[k].pin + " with " +
                                state_text(pins[k].state) + " " + (edge == 1 ? "rising" : "falling");
            double target = result.at(named("target", edge, k));
            double first_low = result.at(named("first_low", edge, k));
            double first_high = result.at(named("first_high", edge, k));

            // Outside the bracket, the bisection would settle on one of its ends
            if (!(target >= first_low && target <= first_high))
                throw RunError(where + ": " + driver.cell + "'s delay into it, " + spice::number(target * 1e12) +
                               " ps, lies outside its delays into the bracket's ends, " +
                               spice::number(first_low * 1e12) + " to " + spice::number(first_high * 1e12) +
                               " ps");

            // The last bracket must be the first one halved steps times, with the pin's delay inside it
            double low = result.at(named("low", edge, k)), high = result.at(named("high", edge, k));
            double delay_low = result.at(named("delay_low", edge, k));
            double delay_high = result.at(named("delay_high", edge, k));
            double ratio = std::pow(match.factor * match.factor, 1.0 / std::pow(2.0, match.steps));
            if (!(low > 0) || !(std::fabs(high / low / ratio - 1) < 1e-4))
                throw RunError(where + ": delay matching ended on a bracket of " + spice::number(low * 1e15) +
                               " to " + spice::number(high * 1e15) + " fF, not the first one halved " +
                               std::to_string(match.steps) + " times");
            if (!(delay_high > delay_low) || !(target >= delay_low && target <= delay_high))
                throw RunError(where + ": the delay into the pin, " + spice::number(target * 1e12) +
                               " ps, lies outside the last bracket's " + spice::number(delay_low * 1e12) + " to " +
                               spice::number(delay_high * 1e12) + " ps, so the delay does not rise with the "
                               "capacitor");

            // Log capacitance interpolated in delay between the last bracket's ends
            double share = (target - delay_low) / (delay_high - delay_low);
            double value = low * std::pow(high / low, share) * 1e12;
            (edge == 1 ? matched[k].rise : matched[k].fall) = value;
        }
    }
    return matched;
}

spice::Job check_job(const Settings& settings, const CellRecord& receiver, const std::vector<PinState>& pins,
                     const std::vector<Driver>& drivers, const std::vector<PinMethods>& written,
                     const CheckSettings& check, const std::string& name) {
    check_pins(pins, receiver);
    if (drivers.empty() || check.slews_ns.empty() || check.receiver_loads_pf.empty())
        throw RunError("single-stage checks need a driver, an input transition and a receiver load");
    for (const auto& state : pins)
        if (std::find_if(written.begin(), written.end(), [&](const PinMethods& pin) { return pin.pin == state.pin; }) ==
            written.end())
            throw RunError(receiver.netlist.name + " pin " + state.pin + " has no written capacitance to check");

    spice::Job job;
    job.name = name;
    job.template_name = "pin_check.sp";
    job.fields = spice::simulation_fields(settings);
    job.fields["CELL"] = receiver.netlist.name;
    job.fields["NETLIST"] = std::filesystem::absolute(receiver.netlist_path).string();
    job.fields["HALF"] = spice::number(settings.vdd / 2);
    job.fields["DRIVERS"] = std::to_string(drivers.size());
    job.fields["LOADS"] = std::to_string(check.receiver_loads_pf.size());
    job.fields["STATES"] = std::to_string(pins.size());
    job.fields["PINS"] = std::to_string(written.size());
    std::string slews;
    for (double slew : check.slews_ns)
        slews += (slews.empty() ? "" : " ") + spice::number(slew * 1e-9);
    job.fields["SLEWS"] = slews;

    std::string netlists, inputs, params, circuits, edge1, edge2;
    double resistance = 0, largest = 0;
    for (std::size_t d = 0; d < drivers.size(); ++d) {
        const Driver& driver = drivers[d];
        std::string index = std::to_string(d);
        bool seen = driver.netlist_path == receiver.netlist_path;
        for (std::size_t other = 0; other < d; ++other)
            seen |= drivers[other].netlist_path == driver.netlist_path;
        if (!seen)
            netlists += ".include \"" + std::filesystem::absolute(driver.netlist_path).string() + "\"\n";
        params += ".param start_" + index + "=0 end_" + index + "=0\n";
        inputs += "Vin_" + index + " in_" + index + " 0 pwl(0 'start_" + index + "' 20p 'start_" + index +
                  "' '20p+tramp' 'end_" + index + "')\n";
        auto [start, end] = rising_input(driver, settings.vdd);
        edge1 += "            alterparam start_" + index + " = " + start + "\n            alterparam end_" + index +
                 " = " + end + "\n";
        edge2 += "            alterparam start_" + index + " = " + end + "\n            alterparam end_" + index +
                 " = " + start + "\n";
        resistance = std::max(resistance, driver.output_resistance);

        for (std::size_t l = 0; l < check.receiver_loads_pf.size(); ++l) {
            for (std::size_t k = 0; k < pins.size(); ++k) {
                std::string j = std::to_string((d * check.receiver_loads_pf.size() + l) * pins.size() + k);
                double load = check.receiver_loads_pf[l];
                circuits += "* " + driver.cell + " into " + pins[k].pin + " with " + state_text(pins[k].state) +
                            ", output on " + spice::number(load) + " pF\n" +
                            instance("Xdrive_p" + j, driver.netlist, driver.pin, driver.state, "in_" + index,
                                     "p_" + j) +
                            instance("Xload_" + j, receiver.netlist, pins[k].pin, pins[k].state, "p_" + j,
                                     "y_" + j) +
                            "Cy_" + j + " y_" + j + " 0 " + spice::number(load * 1e-12) + "\n";
            }
        }
        for (std::size_t q = 0; q < written.size(); ++q) {
            std::string i = std::to_string(d * written.size() + q);
            circuits += "* " + driver.cell + " into the capacitors of " + written[q].pin + "\n";
            for (std::size_t m = 0; m < all_methods.size(); ++m) {
                std::string node = std::string(1, "abc"[m]) + "_" + i;
                std::string param = "cap_" + node;
                circuits += instance("Xdrive_" + node, driver.netlist, driver.pin, driver.state, "in_" + index, node) +
                            "C_" + node + " " + node + " 0 '" + param + "'\n";
                params += ".param " + param + "=1f\n";
                const PinCapacitance& value = written[q].methods[m];
                edge1 += "            alterparam " + param + " = " + spice::number(value.rise * 1e-12) + "\n";
                edge2 += "            alterparam " + param + " = " + spice::number(value.fall * 1e-12) + "\n";
                largest = std::max({largest, value.rise, value.fall});
            }
        }
    }
    edge1.pop_back();
    edge2.pop_back();
    job.fields["DRIVER_NETLISTS"] = netlists;
    job.fields["PARAMS"] = params;
    job.fields["INPUTS"] = inputs;
    job.fields["CIRCUITS"] = circuits;
    job.fields["EDGE1"] = edge1;
    job.fields["EDGE2"] = edge2;

    // Stop once the weakest driver has taken the largest capacitor past its 50 % point
    job.fields["SETTLE"] = spice::number(stop_allowance(resistance, largest));
    job.fields["STOP_SCALE"] = "1";
    job.stop_field = "STOP_SCALE";
    job.transients = static_cast<int>(2 * check.slews_ns.size());

    for (std::size_t s = 0; s < check.slews_ns.size(); ++s) {
        for (int edge = 1; edge <= 2; ++edge) {
            std::string prefix = std::to_string(edge) + "_" + std::to_string(s) + "_";
            for (std::size_t j = 0; j < drivers.size() * check.receiver_loads_pf.size() * pins.size(); ++j)
                job.measures.push_back("delay_p" + prefix + std::to_string(j));
            for (std::size_t i = 0; i < drivers.size() * written.size(); ++i)
                for (const char* node : {"a", "b", "c"})
                    job.measures.push_back("delay_" + std::string(node) + prefix + std::to_string(i));
        }
    }
    return job;
}

std::vector<CheckRow> read_check(const spice::Result& result, const CellRecord& receiver,
                                 const std::vector<PinState>& pins, const std::vector<Driver>& drivers,
                                 const std::vector<PinMethods>& written, const CheckSettings& check) {
    std::vector<CheckRow> rows;
    for (std::size_t s = 0; s < check.slews_ns.size(); ++s) {
        for (int edge = 1; edge <= 2; ++edge) {
            std::string prefix = std::to_string(edge) + "_" + std::to_string(s) + "_";
            for (std::size_t d = 0; d < drivers.size(); ++d) {
                for (std::size_t l = 0; l < check.receiver_loads_pf.size(); ++l) {
                    for (std::size_t k = 0; k < pins.size(); ++k)
                        rows.push_back(check_row(result, receiver, pins[k], drivers[d], written, check, s, l, edge,
                                                 prefix, (d * check.receiver_loads_pf.size() + l) * pins.size() + k,
                                                 d));
                }
            }
        }
    }
    return rows;
}

const CheckRow& worst_check(const std::vector<CheckRow>& rows, Method method) {
    if (rows.empty())
        throw RunError("no single-stage check to take the worst of");
    std::size_t m = static_cast<std::size_t>(method);
    const CheckRow* worst = &rows.front();
    for (const auto& row : rows)
        if (std::fabs(row.error_pct[m]) > std::fabs(worst->error_pct[m]))
            worst = &row;
    return *worst;
}

PinPoints pin_points(const liberty::KitHeader& header, const CellRecord& record) {
    const liberty::CellAxes* kit = header.find_cell(record.netlist.name);
    if (kit == nullptr || kit->index_1.size() < 5 || kit->index_2.empty())
        throw RunError("kit header has no input transition axis of five or more points for " +
                       record.netlist.name);
    const Grid& grid = record.grid;
    if (grid.slews_ns.empty() || grid.loads_pf.empty())
        throw RunError(record.netlist.name + " has no grid to take its pin charge from");

    // The grid row nearest a kit transition, which a refined grid keeps
    auto row_of = [&](double slew) {
        std::size_t row = 0;
        for (std::size_t i = 1; i < grid.slews_ns.size(); ++i)
            if (std::fabs(grid.slews_ns[i] - slew) < std::fabs(grid.slews_ns[row] - slew))
                row = i;
        return row;
    };
    std::size_t middle = row_of(kit->index_1.at(kit->index_1.size() / 2));

    PinPoints points;
    points.charge_point = middle * grid.loads_pf.size();
    for (double slew : {kit->index_1.front(), kit->index_1.at(kit->index_1.size() / 2), kit->index_1.back()})
        points.sweep_points.push_back(row_of(slew) * grid.loads_pf.size());
    points.match.slew_ns = grid.slews_ns[middle];
    points.match.receiver_load_pf = grid.loads_pf.front();
    points.check.slews_ns = {kit->index_1.at(2), kit->index_1.at(4)};
    points.check.receiver_loads_pf = {grid.loads_pf.front(), kit->index_2.at(kit->index_2.size() / 2)};
    return points;
}

void measure_pins(const Settings& settings, const liberty::KitHeader& header, std::vector<CellRecord>& records,
                  const std::vector<std::vector<GroupPoints>>& measured, spice::Runner& runner) {
    if (measured.size() != records.size())
        throw RunError("pin capacitance needs the table points of every cell");

    // Drivers from the records already prepared, and the truth decks of those that are not
    std::vector<DriverPin> wanted = check_drivers;
    wanted.push_back(match_driver);
    std::vector<std::string> missing;
    auto prepared = [&](const std::string& cell) {
        return std::any_of(records.begin(), records.end(),
                           [&](const CellRecord& record) { return record.netlist.name == cell; });
    };
    for (const auto& driver : wanted)
        if (!prepared(driver.cell) && std::find(missing.begin(), missing.end(), driver.cell) == missing.end())
            missing.push_back(driver.cell);
    auto driver_records = missing.empty() ? std::vector<CellRecord>{} : prepare_cells(settings, missing, runner);
    auto driver_named = [&](const DriverPin& driver) {
        for (const auto* list : {&records, &driver_records})
            for (const auto& record : *list)
                if (record.netlist.name == driver.cell)
                    return driver_of(record, driver.pin);
        throw RunError("no driver record of " + driver.cell);
    };
    std::vector<Driver> checkers;
    for (const auto& driver : check_drivers)
        checkers.push_back(driver_named(driver));
    Driver matcher = driver_named(match_driver);

    // Whole swing and window of every pin state at the charge point, and the window at the sweep's points
    double vdd = settings.vdd;
    std::vector<std::vector<PinState>> pins(records.size());
    std::vector<std::vector<std::array<EdgePair, 3>>> values(records.size());
    std::vector<std::vector<std::vector<EdgePair>>> sweeps(records.size());  // [cell][pin state][sweep point]
    std::vector<PinPoints> points;
    std::vector<spice::Job> jobs;
    for (std::size_t c = 0; c < records.size(); ++c) {
        const CellRecord& record = records[c];
        points.push_back(pin_points(header, record));
        for (const auto& input : record.netlist.inputs) {
            for (std::size_t g = 0; g < record.groups.size(); ++g) {
                const ArcGroup& group = record.groups[g];
                if (group.related_pin != input)
                    continue;
                if (measured[c].at(g).states.size() != group.side_states.size())
                    throw RunError(record.netlist.name + " arc group " + input + " has no charge of every side state");
                for (std::size_t s = 0; s < group.side_states.size(); ++s) {
                    const auto& state = measured[c][g].states[s];
                    auto [whole, window] = state_capacitance(state.at(points.back().charge_point), vdd);
                    pins[c].push_back({input, group.side_states[s]});
                    values[c].push_back({whole, window, EdgePair{}});
                    sweeps[c].emplace_back();
                    for (std::size_t point : points.back().sweep_points)
                        sweeps[c].back().push_back(state_capacitance(state.at(point), vdd)[1]);
                }
            }
        }
        std::vector<EdgePair> guesses;
        for (const auto& value : values[c])
            guesses.push_back(value[1]);
        jobs.push_back(match_job(settings, record, pins[c], guesses, matcher, points.back().match,
                                 record.netlist.name + ".match"));
    }

    // Delay matching, one deck a cell
    auto matched = runner.run(jobs);
    for (std::size_t c = 0; c < records.size(); ++c) {
        auto capacitors = read_match(matched[c], records[c], pins[c], matcher, points[c].match);
        for (std::size_t k = 0; k < pins[c].size(); ++k)
            values[c][k][2] = capacitors[k];
    }

    // Each method's written value, the largest over a pin's side states
    jobs.clear();
    for (std::size_t c = 0; c < records.size(); ++c) {
        CellRecord& record = records[c];
        const Grid& grid = record.grid;
        record.pins.clear();
        for (const auto& input : record.netlist.inputs) {
            PinMethods pin{input, {}, {}};
            auto largest = [&](auto&& value_of) {
                std::vector<EdgePair> states;
                for (std::size_t k = 0; k < pins[c].size(); ++k)
                    if (pins[c][k].pin == input)
                        states.push_back(value_of(k));
                if (states.empty())
                    throw RunError("cell " + record.netlist.name + " input " + input + " switches no arc");
                return largest_over_states(states);
            };
            for (std::size_t m = 0; m < all_methods.size(); ++m)
                pin.methods[m] = largest([&](std::size_t k) { return values[c][k][m]; });
            for (std::size_t p = 0; p < points[c].sweep_points.size(); ++p)
                pin.window_by_slew.push_back({grid.slews_ns.at(points[c].sweep_points[p] / grid.loads_pf.size()),
                                              largest([&](std::size_t k) { return sweeps[c][k][p]; })});
            record.pins.push_back(pin);
        }
        jobs.push_back(check_job(settings, record, pins[c], checkers, record.pins, points[c].check,
                                 record.netlist.name + ".check"));
        record.decks += 2;
    }

    // Single-stage checks, one deck a cell
    auto checked = runner.run(jobs);
    for (std::size_t c = 0; c < records.size(); ++c)
        records[c].checks = read_check(checked[c], records[c], pins[c], checkers, records[c].pins, points[c].check);
}

std::string capacitance_section(const std::vector<CellRecord>& records, const std::vector<liberty::LibraryCell>& kit) {
    std::ostringstream out;
    std::size_t written = static_cast<std::size_t>(written_method);
    out << "## Pin capacitance\n\n"
        << "`rise_capacitance` and `fall_capacitance` are written by the " << method_name(written_method)
        << ", the largest over the pin's side states, and `capacitance` is their mean. Each value is in fF as "
        << "rise / fall. The whole swing is the charge from DC to DC over the supply. The window is the charge "
        << "from the start of the input ramp to its 50 % point over half the supply. Both are taken at the kit's "
        << "middle input transition with the output on the grid's lightest load. Delay matching is the capacitor "
        << "that gives " << match_driver.cell << " (through " << match_driver.pin << ") at the same transition "
        << "the same 50 % delay as the pin. The kit's shipped values are shown for comparison only.\n\n"
        << "| Cell | Pin | Whole swing | Window | Delay matching | Written | Shipped |\n"
        << "| --- | --- | --- | --- | --- | --- | --- |\n";
    for (const auto& record : records) {
        const std::map<std::string, liberty::InputCapacitance>* shipped = nullptr;
        for (const auto& cell : kit)
            if (cell.name == record.netlist.name)
                shipped = &cell.capacitance;
        for (const auto& pin : record.pins) {
            out << "| " << record.netlist.name << " | " << pin.pin;
            for (const auto& value : pin.methods)
                out << " | " << femto(value.rise) << " / " << femto(value.fall);
            out << " | " << femto(pin.methods[written].rise) << " / " << femto(pin.methods[written].fall);
            if (shipped && shipped->count(pin.pin))
                out << " | " << femto(shipped->at(pin.pin).rise) << " / " << femto(shipped->at(pin.pin).fall) << " |\n";
            else
                out << " | not in the kit's library |\n";
        }
    }

    // Window at the kit's first, middle and last transitions
    if (!records.empty() && !records.front().pins.empty() && !records.front().pins.front().window_by_slew.empty()) {
        out << "\nThe window depends on the input transition, because a slower edge lets more Miller charge in "
            << "before its 50 % point. The table gives it at the kit's first, middle and last transitions, with "
            << "the output on the lightest load.\n\n| Cell | Pin";
        const auto& slews = records.front().pins.front().window_by_slew;
        for (const auto& [slew, value] : slews)
            out << " | " << spice::number(slew) << " ns";
        out << " |\n| --- | ---";
        for (std::size_t k = 0; k < slews.size(); ++k)
            out << " | ---";
        out << " |\n";
        for (const auto& record : records) {
            for (const auto& pin : record.pins) {
                out << "| " << record.netlist.name << " | " << pin.pin;
                for (const auto& [slew, value] : pin.window_by_slew)
                    out << " | " << femto(value.rise) << " / " << femto(value.fall);
                out << " |\n";
            }
        }
    }

    // Worst check of each method on every pin
    std::vector<CheckRow> all;
    for (const auto& record : records)
        all.insert(all.end(), record.checks.begin(), record.checks.end());
    if (all.empty())
        return out.str();
    std::vector<double> slews, loads;
    for (const auto& row : all) {
        if (std::find(slews.begin(), slews.end(), row.slew_ns) == slews.end())
            slews.push_back(row.slew_ns);
        if (std::find(loads.begin(), loads.end(), row.receiver_load_pf) == loads.end())
            loads.push_back(row.receiver_load_pf);
    }
    auto listed = [](const std::vector<double>& values, const std::string& unit) {
        std::string text;
        for (std::size_t k = 0; k < values.size(); ++k)
            text += (k == 0 ? "" : k + 1 == values.size() ? " and " : ", ") + spice::number(values[k]) + " " + unit;
        return text;
    };
    out << "\n### Single-stage checks\n\nEvery pin in every side state is driven by ";
    for (std::size_t d = 0; d < check_drivers.size(); ++d)
        out << (d == 0 ? "" : " and ") << check_drivers[d].cell << " (through " << check_drivers[d].pin << ")";
    out << " at input transitions of " << listed(slews, "ns") << ", rising and falling, with the pin's own output "
        << "on " << listed(loads, "pF") << ". Error is the driver's delay into the written capacitor against its "
        << "delay into the pin, so a negative error makes STA fast. A row gives the largest error in size over "
        << "drivers, transitions, loads, edges and side states.\n\n"
        << "| Cell | Pin | Whole swing (%) | Window (%) | Delay matching (%) | Worst case of the written method |\n"
        << "| --- | --- | --- | --- | --- | --- |\n";
    auto where = [](const CheckRow& row, std::size_t m) {
        return row.driver + " at " + spice::number(row.slew_ns) + " ns, " + (row.rise ? "rising" : "falling") +
               (row.state.empty() ? "" : ", " + row.state) + ", output on " + spice::number(row.receiver_load_pf) +
               " pF: " + spice::number(row.capacitor_ps[m]) + " ps against " + spice::number(row.pin_ps) + " ps";
    };
    for (const auto& record : records) {
        for (const auto& pin : record.pins) {
            std::vector<CheckRow> rows;
            for (const auto& row : record.checks)
                if (row.pin == pin.pin)
                    rows.push_back(row);
            if (rows.empty())
                continue;
            out << "| " << record.netlist.name << " | " << pin.pin;
            for (Method method : all_methods)
                out << " | " << percent(worst_check(rows, method).error_pct[static_cast<std::size_t>(method)]);
            out << " | " << where(worst_check(rows, written_method), written) << " |\n";
        }
    }
    out << "\n| Method | Worst error (%) | Where |\n| --- | --- | --- |\n";
    for (Method method : all_methods) {
        const CheckRow& worst = worst_check(all, method);
        std::size_t m = static_cast<std::size_t>(method);
        out << "| " << method_name(method) << " | " << percent(worst.error_pct[m]) << " | " << worst.pin << " of "
            << worst.cell << ", " << where(worst, m) << " |\n";
    }
    return out.str();
}

}  // namespace apex::cell
