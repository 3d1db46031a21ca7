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
#include <limits>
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

// Control lines that measure a node's 50 % crossing after the input's and echo it as echoed, its first crossing or
// its last. Each crossing has a measure named after its node and the delay starts at -1 s, so a crossing that fails
// echoes a negative delay, which the readers refuse, and never an earlier node's.
std::string delay_lines(const std::string& node, const std::string& half, const std::string& echoed,
                        const std::string& indent, bool last = false) {
    std::string crossing = "at_" + node;
    return indent + "let delay = -1\n" + indent + "meas tran " + crossing + " when v(" + node + ")=" + half +
           (last ? " cross=last\n" : " cross=1\n") + indent + "let delay = " + crossing + " - input\n" + indent +
           "echo \"" + echoed + " = $&delay\"\n";
}

void check_pins(const std::vector<PinState>& pins, const CellRecord& receiver) {
    if (pins.empty())
        throw RunError(receiver.netlist.name + " has no pin state to load a driver with");
}

// Copies of one pin state on a driver's net, and the capacitors of each method for the copies of one pin
struct CheckNet {
    std::size_t driver = 0, load = 0, state = 0;
    int fanout = 1;
};
struct CheckCapacitors {
    std::size_t driver = 0, pin = 0;
    int fanout = 1;
};
struct CheckLayout {
    std::vector<CheckNet> nets;
    std::vector<CheckCapacitors> capacitors;
};

std::size_t written_index(const std::vector<PinMethods>& written, const std::string& pin, const std::string& cell) {
    auto found = std::find_if(written.begin(), written.end(), [&](const PinMethods& entry) { return entry.pin == pin; });
    if (found == written.end())
        throw RunError(cell + " pin " + pin + " has no written capacitance");
    return static_cast<std::size_t>(found - written.begin());
}

// Every net and capacitor of the checks: one copy on each receiver load, then the heavy copies on the first
CheckLayout check_layout(const CellRecord& receiver, const std::vector<PinState>& pins,
                         const std::vector<Driver>& drivers, const std::vector<PinMethods>& written,
                         const CheckSettings& check) {
    if (!check.driver_max_loads_pf.empty() && check.driver_max_loads_pf.size() != drivers.size())
        throw RunError("single-stage checks need one largest load a driver");
    if (check.heavy && check.driver_max_loads_pf.empty())
        throw RunError("heavy single-stage checks need each driver's largest load");
    CheckLayout layout;
    for (std::size_t d = 0; d < drivers.size(); ++d) {
        if (!check.heavy) {
            for (std::size_t l = 0; l < check.receiver_loads_pf.size(); ++l)
                for (std::size_t k = 0; k < pins.size(); ++k)
                    layout.nets.push_back({d, l, k, 1});
            for (std::size_t q = 0; q < written.size(); ++q)
                layout.capacitors.push_back({d, q, 1});
            continue;
        }

        // Heavy copies by the written value of each pin
        std::vector<int> heavy(written.size());
        for (std::size_t q = 0; q < written.size(); ++q) {
            heavy[q] = heavy_fanout(check.driver_max_loads_pf[d],
                                    written[q].methods[static_cast<std::size_t>(written_method)].rise,
                                    max_check_fanout);
            if (heavy[q] > 1)
                layout.capacitors.push_back({d, q, heavy[q]});
        }
        for (std::size_t k = 0; k < pins.size(); ++k) {
            int fanout = heavy[written_index(written, pins[k].pin, receiver.netlist.name)];
            if (fanout > 1)
                layout.nets.push_back({d, 0, k, fanout});
        }
    }
    if (layout.nets.empty())
        throw RunError("single-stage checks of " + receiver.netlist.name + " hold no net");
    return layout;
}

std::size_t capacitors_of(const CheckLayout& layout, const CheckNet& net, std::size_t pin) {
    for (std::size_t i = 0; i < layout.capacitors.size(); ++i)
        if (layout.capacitors[i].driver == net.driver && layout.capacitors[i].pin == pin &&
            layout.capacitors[i].fanout == net.fanout)
            return i;
    throw RunError("a check net has no capacitors of its fanout");
}

constexpr const char* method_nodes = "abcd";

// One check: a net of copies of a pin state, against its pin's capacitors of each method
CheckRow check_row(const spice::Result& result, const CellRecord& receiver, const std::vector<PinState>& pins,
                   const std::vector<Driver>& drivers, const std::vector<PinMethods>& written,
                   const CheckSettings& check, const CheckLayout& layout, std::size_t slew, int edge,
                   std::size_t net_index) {
    const CheckNet& net = layout.nets.at(net_index);
    const PinState& state = pins.at(net.state);
    std::size_t pin = written_index(written, state.pin, receiver.netlist.name);
    std::string capacitor = std::to_string(capacitors_of(layout, net, pin));
    std::string prefix = std::to_string(edge) + "_" + std::to_string(slew) + "_";

    CheckRow row;
    row.cell = receiver.netlist.name;
    row.pin = state.pin;
    row.state = when_text(state.state);
    row.driver = drivers.at(net.driver).cell;
    row.slew_ns = check.slews_ns.at(slew);
    row.receiver_load_pf = check.receiver_loads_pf.at(net.load);
    row.fanout = net.fanout;
    row.rise = edge == 1;
    row.pin_ps = result.at("delay_p" + prefix + std::to_string(net_index)) * 1e12;
    for (std::size_t m = 0; m < all_methods.size(); ++m)
        row.capacitor_ps[m] = result.at("delay_" + std::string(1, method_nodes[m]) + prefix + capacitor) * 1e12;

    // A delay that is not positive means a crossing before the driver's own input crossed
    std::vector<double> delays(row.capacitor_ps.begin(), row.capacitor_ps.end());
    delays.push_back(row.pin_ps);
    for (double delay : delays)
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
        return "delay matching on one copy";
    case Method::balanced:
        return "delay matching balanced over fanouts and receiver loads";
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

int heavy_fanout(double max_load_pf, double pin_pf, int most) {
    if (!(max_load_pf > 0) || !(pin_pf > 0) || most < 1)
        throw RunError("a fanout needs a positive largest load, pin capacitance and count");
    double copies = std::floor(max_load_pf / pin_pf);
    return static_cast<int>(std::clamp(copies, 1.0, static_cast<double>(most)));
}

namespace {

// Capacitor r of a sweep about a guess (pF)
double sweep_capacitor(const MatchSettings& match, double guess, int r) {
    double share = static_cast<double>(r) / (match.points - 1);
    return guess * match.low * std::pow(match.high / match.low, share);
}

}  // namespace

std::vector<MatchNet> match_nets(const MatchSettings& match, int fanout) {
    if (!(match.receiver_load_pf > 0) || !(match.heavy_receiver_load_pf >= 0) ||
        (match.heavy_receiver_load_pf > 0 && !(match.heavy_receiver_load_pf > match.receiver_load_pf)))
        throw RunError("delay matching needs a positive lightest receiver load and a heavy one of 0 or above it");
    if (fanout < 1)
        throw RunError("delay matching needs at least one copy of the pin");
    double light = match.receiver_load_pf, heavy = match.heavy_receiver_load_pf;
    if (heavy == 0)
        return {{light, {light}}};
    if (fanout == 1)
        return {{light, {light}}, {heavy, {heavy}}};
    return {{light, {heavy, light}}, {heavy, {light, heavy}}};
}

spice::Job match_job(const Settings& settings, const CellRecord& receiver, const std::vector<PinState>& pins,
                     const std::vector<EdgePair>& guesses, const Driver& driver, const MatchSettings& match,
                     const std::string& name, const std::vector<int>& fanouts) {
    check_pins(pins, receiver);
    if (guesses.size() != pins.size())
        throw RunError("delay matching of " + receiver.netlist.name + " needs one first guess a pin state");
    if (!fanouts.empty() && fanouts.size() != pins.size())
        throw RunError("delay matching of " + receiver.netlist.name + " needs one fanout a pin state");
    if (!(match.low > 0) || !(match.high > match.low) || match.points < 2)
        throw RunError("delay matching needs a sweep of at least two capacitors from low to a higher high");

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
    std::string half = spice::number(settings.vdd / 2);
    job.fields["HALF"] = half;
    auto [start, end] = rising_input(driver, settings.vdd);
    job.fields["START1"] = start;
    job.fields["END1"] = end;

    std::string params, circuits, sweeps[2], measures;
    double largest = 0;
    std::vector<std::vector<MatchNet>> nets(pins.size());
    std::vector<std::vector<double>> next_loads(pins.size());
    for (std::size_t k = 0; k < pins.size(); ++k) {
        std::string index = std::to_string(k);
        int fanout = fanouts.empty() ? 1 : fanouts[k];
        if (fanout < 1 || fanout > max_match_fanout)
            throw RunError("delay matching of " + receiver.netlist.name + " pin " + pins[k].pin + " needs a fanout "
                           "from 1 to " + std::to_string(max_match_fanout) + ", not " + std::to_string(fanout));
        nets[k] = match_nets(match, fanout);
        for (const auto& net : nets[k])
            for (double load : net.next)
                if (std::find(next_loads[k].begin(), next_loads[k].end(), load) == next_loads[k].end())
                    next_loads[k].push_back(load);

        // Each net: copies of the pin on one driver, the first ones those that a path goes on through
        for (std::size_t j = 0; j < nets[k].size(); ++j) {
            std::string net = index + "_" + std::to_string(j);
            std::string next;
            for (double load : nets[k][j].next)
                next += (next.empty() ? "" : ", ") + spice::number(load * 1e-12) + " F";
            circuits += "* " + std::to_string(fanout) + " of " + pins[k].pin + " with " + state_text(pins[k].state) +
                        ", outputs on " + spice::number(nets[k][j].copies * 1e-12) + " F but the first on " + next +
                        "\n" + instance("Xdrive_p" + net, driver.netlist, driver.pin, driver.state, "in", "p_" + net);
            for (int copy = 0; copy < fanout; ++copy) {
                std::string load = net + "_" + std::to_string(copy);
                auto at = static_cast<std::size_t>(copy);
                double pf = at < nets[k][j].next.size() ? nets[k][j].next[at] : nets[k][j].copies;
                circuits += instance("Xload_" + load, receiver.netlist, pins[k].pin, pins[k].state, "p_" + net,
                                     "y_" + load) +
                            "Cy_" + load + " y_" + load + " 0 " + spice::number(pf * 1e-12) + "\n";
            }
            measures += delay_lines("p_" + net, half, "target{$&edge}_" + net, "    ");
            for (std::size_t i = 0; i < nets[k][j].next.size(); ++i)
                measures += delay_lines("y_" + net + "_" + std::to_string(i), half,
                                        "after{$&edge}_" + net + "_" + std::to_string(i), "    ", true);
        }
        measures += "    echo \"copies{$&edge}_" + index + " = " + std::to_string(fanout) + "\"\n";

        // The sweep of capacitors about each edge's guess
        for (int edge = 0; edge < 2; ++edge) {
            double guess = edge == 0 ? guesses[k].rise : guesses[k].fall;
            if (!(guess > 0))
                throw RunError("delay matching of " + receiver.netlist.name + " pin " + pins[k].pin +
                               " needs a positive first guess");
            for (int r = 0; r < match.points; ++r) {
                std::string node = index + "_" + std::to_string(r);
                double size = fanout * sweep_capacitor(match, guess, r) * 1e-12;
                sweeps[edge] += "        let size = " + spice::number(size) + "\n        alterparam cap_" + node +
                                " = $&size\n        echo \"cap" + std::to_string(edge + 1) + "_" + node +
                                " = $&size\"\n";
                largest = std::max(largest, size * 1e12);
            }
        }

        // Each capacitor drives, through a unit-gain buffer that draws nothing from it, a copy on each next load
        for (int r = 0; r < match.points; ++r) {
            std::string node = index + "_" + std::to_string(r);
            params += ".param cap_" + node + "=1f\n";
            circuits += instance("Xdrive_c" + node, driver.netlist, driver.pin, driver.state, "in", "c_" + node) +
                        "Cm_" + node + " c_" + node + " 0 'cap_" + node + "'\n";
            measures += delay_lines("c_" + node, half, "delay{$&edge}_" + node, "    ");
            for (std::size_t o = 0; o < next_loads[k].size(); ++o) {
                std::string buffered = node + "_" + std::to_string(o);
                circuits += "E_" + buffered + " b_" + buffered + " 0 c_" + node + " 0 1\n" +
                            instance("Xnext_" + buffered, receiver.netlist, pins[k].pin, pins[k].state,
                                     "b_" + buffered, "z_" + buffered) +
                            "Cz_" + buffered + " z_" + buffered + " 0 " +
                            spice::number(next_loads[k][o] * 1e-12) + "\n";
                measures += delay_lines("z_" + buffered, half, "through{$&edge}_" + buffered, "    ", true);
            }
        }
    }
    sweeps[0].pop_back();
    sweeps[1].pop_back();
    measures.pop_back();
    job.fields["CAPACITOR_PARAMS"] = params;
    job.fields["CIRCUITS"] = circuits;
    job.fields["SWEEP1"] = sweeps[0];
    job.fields["SWEEP2"] = sweeps[1];
    job.fields["MEASURES"] = measures;

    // Stop once the driver has taken the largest capacitor past its 50 % point and a copy has taken the heaviest load
    // past its own, within 3 of its time constants, as a missed crossing still gets the runner's retry
    double copy_resistance = std::max(receiver.output_resistance.empty()
                                          ? 0.0
                                          : *std::max_element(receiver.output_resistance.begin(),
                                                              receiver.output_resistance.end()),
                                      0.0);
    double next_heaviest = 0;
    for (const auto& loads : next_loads)
        for (double load : loads)
            next_heaviest = std::max(next_heaviest, load);
    job.fields["SETTLE"] = spice::number(stop_allowance(driver.output_resistance, largest) +
                                         3 * copy_resistance * next_heaviest * 1e-12);
    job.fields["STOP_SCALE"] = "1";
    job.stop_field = "STOP_SCALE";
    job.transients = 2;

    for (int edge = 1; edge <= 2; ++edge) {
        for (std::size_t k = 0; k < pins.size(); ++k) {
            for (std::size_t j = 0; j < nets[k].size(); ++j) {
                job.measures.push_back(named("target", edge, k) + "_" + std::to_string(j));
                for (std::size_t i = 0; i < nets[k][j].next.size(); ++i)
                    job.measures.push_back(named("after", edge, k) + "_" + std::to_string(j) + "_" + std::to_string(i));
            }
            job.measures.push_back(named("copies", edge, k));
            for (int r = 0; r < match.points; ++r) {
                for (const char* measure : {"cap", "delay"})
                    job.measures.push_back(named(measure, edge, k) + "_" + std::to_string(r));
                for (std::size_t o = 0; o < next_loads[k].size(); ++o)
                    job.measures.push_back(named("through", edge, k) + "_" + std::to_string(r) + "_" +
                                           std::to_string(o));
            }
        }
    }
    return job;
}

namespace {

// The capacitor (pF, for all copies) whose delay in a rising sweep matches target, and the elasticity there. A
// sweep that does not rise, or a target outside it, is a RunError naming where.
MatchPoint match_in_sweep(const std::vector<double>& sizes, const std::vector<double>& delays, double target,
                          const std::string& where, const std::string& what) {
    for (std::size_t r = 0; r < sizes.size(); ++r)
        if (!(sizes[r] > 0) || !(delays[r] > 0) ||
            (r > 0 && (!(sizes[r] > sizes[r - 1]) || !(delays[r] > delays[r - 1]))))
            throw RunError(where + ": " + what + " into the sweep's capacitors do not rise with the capacitor at "
                           "capacitor " + std::to_string(r) + " (" + spice::number(sizes[r] * 1e15) + " fF, " +
                           spice::number(delays[r] * 1e12) + " ps)");
    if (!(target >= delays.front() && target <= delays.back()))
        throw RunError(where + ": " + what + " into the pin, " + spice::number(target * 1e12) + " ps, lies outside " +
                       "those into the sweep's ends, " + spice::number(delays.front() * 1e12) + " to " +
                       spice::number(delays.back() * 1e12) + " ps");

    // Log capacitance interpolated in delay between the two capacitors that hold the pin's delay
    std::size_t r = 1;
    while (r + 1 < delays.size() && target > delays[r])
        ++r;
    double share = (target - delays[r - 1]) / (delays[r] - delays[r - 1]);
    MatchPoint point;
    point.capacitance = sizes[r - 1] * std::pow(sizes[r] / sizes[r - 1], share) * 1e12;
    point.elasticity = std::log(delays[r] / delays[r - 1]) / std::log(sizes[r] / sizes[r - 1]);
    return point;
}

}  // namespace

std::vector<MatchedState> read_matched(const spice::Result& result, const CellRecord& receiver,
                                       const std::vector<PinState>& pins, const Driver& driver,
                                       const MatchSettings& match) {
    std::vector<MatchedState> matched(pins.size());
    for (int edge = 1; edge <= 2; ++edge) {
        for (std::size_t k = 0; k < pins.size(); ++k) {
            std::string where = receiver.netlist.name + " pin " + pins[k].pin + " with " +
                                state_text(pins[k].state) + " " + (edge == 1 ? "rising" : "falling");
            double copies = result.at(named("copies", edge, k));
            if (!(copies >= 1 && copies <= max_match_fanout && copies == std::floor(copies)))
                throw RunError(where + ": the deck names " + spice::number(copies) + " copies of the pin");
            auto nets = match_nets(match, static_cast<int>(copies));
            std::vector<double> next_loads;
            for (const auto& net : nets)
                for (double load : net.next)
                    if (std::find(next_loads.begin(), next_loads.end(), load) == next_loads.end())
                        next_loads.push_back(load);
            std::vector<double> sizes, delays;
            std::vector<std::vector<double>> through_delays(next_loads.size());
            for (int r = 0; r < match.points; ++r) {
                std::string sweep = "_" + std::to_string(r);
                sizes.push_back(result.at(named("cap", edge, k) + sweep));
                delays.push_back(result.at(named("delay", edge, k) + sweep));
                for (std::size_t o = 0; o < next_loads.size(); ++o)
                    through_delays[o].push_back(
                        result.at(named("through", edge, k) + sweep + "_" + std::to_string(o)));
            }

            // Each net by the driver's own delay, then through each copy that a path goes on through, its error
            // scaled to the driver's stage
            std::vector<MatchPoint>& points = edge == 1 ? matched[k].rise_points : matched[k].fall_points;
            for (std::size_t j = 0; j < nets.size(); ++j) {
                std::string net = "_" + std::to_string(j);
                double target = result.at(named("target", edge, k) + net);
                std::string loads = " with copies on " + spice::number(nets[j].copies) + " pF";
                if (!(target > 0))
                    throw RunError(where + loads + ": the driver's delay into the copies, " +
                                   spice::number(target * 1e12) + " ps, is not positive");
                MatchPoint own = match_in_sweep(sizes, delays, target, where + loads, driver.cell + "'s delays");
                own.capacitance /= copies;
                points.push_back(own);
                if (j == 0)
                    (edge == 1 ? matched[k].rise : matched[k].fall) = own;
                for (std::size_t i = 0; i < nets[j].next.size(); ++i) {
                    double after = result.at(named("after", edge, k) + net + "_" + std::to_string(i));
                    std::string next = loads + ", going on through a copy on " + spice::number(nets[j].next[i]) + " pF";
                    if (!(after > 0))
                        throw RunError(where + next + ": the delay through the copy, " + spice::number(after * 1e12) +
                                       " ps, is not positive");
                    std::size_t o = static_cast<std::size_t>(
                        std::find(next_loads.begin(), next_loads.end(), nets[j].next[i]) - next_loads.begin());
                    MatchPoint through = match_in_sweep(sizes, through_delays[o], after, where + next,
                                                        "the delays through");
                    through.capacitance /= copies;
                    through.scale = after / target;
                    points.push_back(through);
                }
            }
        }
    }
    return matched;
}

std::vector<EdgePair> read_match(const spice::Result& result, const CellRecord& receiver,
                                 const std::vector<PinState>& pins, const Driver& driver,
                                 const MatchSettings& match) {
    std::vector<EdgePair> capacitors;
    for (const auto& state : read_matched(result, receiver, pins, driver, match))
        capacitors.push_back({state.rise.capacitance, state.fall.capacitance});
    return capacitors;
}

double balanced_capacitance(const std::vector<MatchPoint>& points) {
    if (points.empty())
        throw RunError("no matched point to balance a capacitor over");
    double least = std::numeric_limits<double>::infinity(), most = 0;
    for (const auto& point : points) {
        if (!(point.capacitance > 0) || !std::isfinite(point.capacitance) || !(point.elasticity > 0) ||
            !std::isfinite(point.elasticity) || !(point.scale > 0) || !std::isfinite(point.scale))
            throw RunError("a matched point needs a positive capacitor, elasticity and scale, not " +
                           spice::number(point.capacitance) + " pF, " + spice::number(point.elasticity) + " and " +
                           spice::number(point.scale));
        least = std::min(least, point.capacitance);
        most = std::max(most, point.capacitance);
    }

    // Each error rises with the capacitor, so the worst is least where the largest and smallest are opposite
    auto balance = [&](double capacitance) {
        double high = -std::numeric_limits<double>::infinity(), low = std::numeric_limits<double>::infinity();
        for (const auto& point : points) {
            double error = point.scale * (std::pow(capacitance / point.capacitance, point.elasticity) - 1);
            high = std::max(high, error);
            low = std::min(low, error);
        }
        return high + low;
    };
    if (most == least)
        return least;
    double low = least, high = most;
    for (int step = 0; step < 100; ++step) {
        double middle = std::sqrt(low * high);
        (balance(middle) > 0 ? high : low) = middle;
    }
    return std::sqrt(low * high);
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
    CheckLayout layout = check_layout(receiver, pins, drivers, written, check);

    spice::Job job;
    job.name = name;
    job.template_name = "pin_check.sp";
    job.fields = spice::simulation_fields(settings);
    job.fields["CELL"] = receiver.netlist.name;
    job.fields["NETLIST"] = std::filesystem::absolute(receiver.netlist_path).string();
    std::string slews;
    for (double slew : check.slews_ns)
        slews += (slews.empty() ? "" : " ") + spice::number(slew * 1e-9);
    job.fields["SLEWS"] = slews;

    // Driver inputs, each driver's ramp set by edge
    std::string netlists, inputs, params, circuits, edge1, edge2, measures;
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
    }

    // Copies of each pin state on a driver's net
    for (std::size_t j = 0; j < layout.nets.size(); ++j) {
        const CheckNet& net = layout.nets[j];
        const Driver& driver = drivers[net.driver];
        const PinState& state = pins[net.state];
        std::string node = "p_" + std::to_string(j);
        double load = check.receiver_loads_pf[net.load];
        circuits += "* " + driver.cell + " into " + std::to_string(net.fanout) + " of " + state.pin + " with " +
                    state_text(state.state) + ", each output on " + spice::number(load) + " pF\n" +
                    instance("Xdrive_" + node, driver.netlist, driver.pin, driver.state,
                             "in_" + std::to_string(net.driver), node);
        for (int copy = 0; copy < net.fanout; ++copy) {
            std::string output = std::to_string(j) + "_" + std::to_string(copy);
            circuits += instance("Xload_" + output, receiver.netlist, state.pin, state.state, node, "y_" + output) +
                        "Cy_" + output + " y_" + output + " 0 " + spice::number(load * 1e-12) + "\n";
        }
    }

    // Each method's capacitor for the copies of each pin
    double settle = 0;
    for (std::size_t i = 0; i < layout.capacitors.size(); ++i) {
        const CheckCapacitors& group = layout.capacitors[i];
        const Driver& driver = drivers[group.driver];
        circuits += "* " + driver.cell + " into the capacitors of " + std::to_string(group.fanout) + " of " +
                    written[group.pin].pin + "\n";
        for (std::size_t m = 0; m < all_methods.size(); ++m) {
            std::string node = std::string(1, method_nodes[m]) + "_" + std::to_string(i);
            std::string param = "cap_" + node;
            circuits += instance("Xdrive_" + node, driver.netlist, driver.pin, driver.state,
                                 "in_" + std::to_string(group.driver), node) +
                        "C_" + node + " " + node + " 0 '" + std::to_string(group.fanout) + " * " + param + "'\n";
            params += ".param " + param + "=1f\n";
            const PinCapacitance& value = written[group.pin].methods[m];
            edge1 += "            alterparam " + param + " = " + spice::number(value.rise * 1e-12) + "\n";
            edge2 += "            alterparam " + param + " = " + spice::number(value.fall * 1e-12) + "\n";
            settle = std::max(settle, stop_allowance(driver.output_resistance,
                                                     group.fanout * std::max(value.rise, value.fall)));
        }
    }

    // Delays of every net and capacitor from its driver's input
    std::string half = spice::number(settings.vdd / 2);
    for (std::size_t d = 0; d < drivers.size(); ++d) {
        measures += "        meas tran input when v(in_" + std::to_string(d) + ")=" + half + " cross=1\n";
        auto delay = [&](const std::string& node, const std::string& measure) {
            measures += delay_lines(node, half, measure + "{$&edge}_{$&s}_" + node.substr(node.find('_') + 1),
                                    "        ");
        };
        for (std::size_t j = 0; j < layout.nets.size(); ++j)
            if (layout.nets[j].driver == d)
                delay("p_" + std::to_string(j), "delay_p");
        for (std::size_t i = 0; i < layout.capacitors.size(); ++i)
            if (layout.capacitors[i].driver == d)
                for (std::size_t m = 0; m < all_methods.size(); ++m)
                    delay(std::string(1, method_nodes[m]) + "_" + std::to_string(i),
                          "delay_" + std::string(1, method_nodes[m]));
    }
    edge1.pop_back();
    edge2.pop_back();
    measures.pop_back();
    job.fields["DRIVER_NETLISTS"] = netlists;
    job.fields["PARAMS"] = params;
    job.fields["INPUTS"] = inputs;
    job.fields["CIRCUITS"] = circuits;
    job.fields["EDGE1"] = edge1;
    job.fields["EDGE2"] = edge2;
    job.fields["MEASURES"] = measures;

    // Stop once every driver has taken its largest capacitor past its 50 % point
    job.fields["SETTLE"] = spice::number(settle);
    job.fields["STOP_SCALE"] = "1";
    job.stop_field = "STOP_SCALE";
    job.transients = static_cast<int>(2 * check.slews_ns.size());
    job.fields["TMAX_DIVISOR"] = check.heavy ? "10" : "40";

    for (std::size_t s = 0; s < check.slews_ns.size(); ++s) {
        for (int edge = 1; edge <= 2; ++edge) {
            std::string prefix = std::to_string(edge) + "_" + std::to_string(s) + "_";
            for (std::size_t j = 0; j < layout.nets.size(); ++j)
                job.measures.push_back("delay_p" + prefix + std::to_string(j));
            for (std::size_t i = 0; i < layout.capacitors.size(); ++i)
                for (std::size_t m = 0; m < all_methods.size(); ++m)
                    job.measures.push_back("delay_" + std::string(1, method_nodes[m]) + prefix + std::to_string(i));
        }
    }
    return job;
}

std::vector<CheckRow> read_check(const spice::Result& result, const CellRecord& receiver,
                                 const std::vector<PinState>& pins, const std::vector<Driver>& drivers,
                                 const std::vector<PinMethods>& written, const CheckSettings& check) {
    CheckLayout layout = check_layout(receiver, pins, drivers, written, check);
    std::vector<CheckRow> rows;
    for (std::size_t s = 0; s < check.slews_ns.size(); ++s)
        for (int edge = 1; edge <= 2; ++edge)
            for (std::size_t j = 0; j < layout.nets.size(); ++j)
                rows.push_back(check_row(result, receiver, pins, drivers, written, check, layout, s, edge, j));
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
    points.match.heavy_receiver_load_pf = kit->index_2.back();
    points.check.slews_ns = {kit->index_1.at(2), kit->index_1.at(4)};
    points.check.receiver_loads_pf = {grid.loads_pf.front(), kit->index_2.at(kit->index_2.size() / 2)};
    return points;
}

double driver_max_load(const liberty::KitHeader& header, const std::string& cell) {
    const liberty::CellAxes* kit = header.find_cell(cell);
    if (kit == nullptr || kit->index_2.empty() || !(kit->index_2.back() > 0))
        throw RunError("kit header has no load axis for the driver " + cell);
    return kit->index_2.back();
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
    constexpr std::size_t matched = static_cast<std::size_t>(Method::matched);
    constexpr std::size_t balanced = static_cast<std::size_t>(Method::balanced);
    std::vector<std::vector<PinState>> pins(records.size());
    std::vector<std::vector<std::array<EdgePair, all_methods.size()>>> values(records.size());
    std::vector<std::vector<std::vector<EdgePair>>> sweeps(records.size());  // [cell][pin state][sweep point]
    std::vector<PinPoints> points;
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
                    values[c].push_back({whole, window, EdgePair{}, EdgePair{}});
                    sweeps[c].emplace_back();
                    for (std::size_t point : points.back().sweep_points)
                        sweeps[c].back().push_back(state_capacitance(state.at(point), vdd)[1]);
                }
            }
        }
    }

    // Delay matching into one copy, a deck a cell, and into the copies that load the driver fully, a deck a pin
    // state, so that no deck grows with a cell's pins and the decks share the cores.
    // The drivers' axes come from the kit's own header, because the caller's holds only the cells it writes.
    std::vector<std::string> driver_cells;
    for (const auto& driver : wanted)
        if (std::find(driver_cells.begin(), driver_cells.end(), driver.cell) == driver_cells.end())
            driver_cells.push_back(driver.cell);
    auto driver_header = liberty::read_kit_header(settings.kit_liberty(), driver_cells);
    double match_load = driver_max_load(driver_header, match_driver.cell);
    std::vector<spice::Job> jobs;
    for (std::size_t c = 0; c < records.size(); ++c) {
        std::vector<EdgePair> guesses;
        for (const auto& value : values[c])
            guesses.push_back(value[1]);
        jobs.push_back(match_job(settings, records[c], pins[c], guesses, matcher, points[c].match,
                                 records[c].netlist.name + ".match"));
        for (std::size_t k = 0; k < pins[c].size(); ++k)
            jobs.push_back(match_job(settings, records[c], {pins[c][k]}, {guesses[k]}, matcher, points[c].match,
                                     records[c].netlist.name + ".match_heavy." + std::to_string(k),
                                     {heavy_fanout(match_load, guesses[k].rise, max_match_fanout)}));
    }
    auto matched_runs = runner.run(jobs);
    std::vector<std::vector<std::vector<MatchedState>>> states(records.size());  // [cell][level][pin state]
    std::size_t run = 0;
    for (std::size_t c = 0; c < records.size(); ++c) {
        states[c].push_back(read_matched(matched_runs[run++], records[c], pins[c], matcher, points[c].match));
        states[c].emplace_back();
        for (std::size_t k = 0; k < pins[c].size(); ++k)
            states[c].back().push_back(
                read_matched(matched_runs[run++], records[c], {pins[c][k]}, matcher, points[c].match).at(0));
        for (std::size_t k = 0; k < pins[c].size(); ++k)
            values[c][k][matched] = {states[c][0][k].rise.capacitance, states[c][0][k].fall.capacitance};
    }

    // Each method's written value: the largest over a pin's side states, or balanced over states, fanouts and loads
    jobs.clear();
    for (std::size_t c = 0; c < records.size(); ++c) {
        CellRecord& record = records[c];
        const Grid& grid = record.grid;
        record.pins.clear();
        for (const auto& input : record.netlist.inputs) {
            PinMethods pin{input, {}, {}};
            auto largest = [&](auto&& value_of) {
                std::vector<EdgePair> found;
                for (std::size_t k = 0; k < pins[c].size(); ++k)
                    if (pins[c][k].pin == input)
                        found.push_back(value_of(k));
                if (found.empty())
                    throw RunError("cell " + record.netlist.name + " input " + input + " switches no arc");
                return largest_over_states(found);
            };
            for (std::size_t m = 0; m < all_methods.size(); ++m)
                if (m != balanced)
                    pin.methods[m] = largest([&](std::size_t k) { return values[c][k][m]; });
            std::vector<MatchPoint> rise, fall;
            for (const auto& level : states[c])
                for (std::size_t k = 0; k < pins[c].size(); ++k)
                    if (pins[c][k].pin == input) {
                        rise.insert(rise.end(), level[k].rise_points.begin(), level[k].rise_points.end());
                        fall.insert(fall.end(), level[k].fall_points.begin(), level[k].fall_points.end());
                    }
            PinCapacitance& written = pin.methods[balanced];
            written.rise = balanced_capacitance(rise);
            written.fall = balanced_capacitance(fall);
            written.mean = 0.5 * (written.rise + written.fall);
            for (std::size_t p = 0; p < points[c].sweep_points.size(); ++p)
                pin.window_by_slew.push_back({grid.slews_ns.at(points[c].sweep_points[p] / grid.loads_pf.size()),
                                              largest([&](std::size_t k) { return sweeps[c][k][p]; })});
            record.pins.push_back(pin);
        }
        for (const auto& driver : check_drivers)
            points[c].check.driver_max_loads_pf.push_back(driver_max_load(driver_header, driver.cell));
        CheckSettings heavy = points[c].check;
        heavy.heavy = true;
        jobs.push_back(check_job(settings, record, pins[c], checkers, record.pins, points[c].check,
                                 record.netlist.name + ".check"));
        jobs.push_back(check_job(settings, record, pins[c], checkers, record.pins, heavy,
                                 record.netlist.name + ".check_heavy"));
        record.decks += 1 + static_cast<int>(pins[c].size()) + 2;
    }

    // Single-stage checks, one copy and heavy copies, a deck each a cell
    auto checked = runner.run(jobs);
    for (std::size_t c = 0; c < records.size(); ++c) {
        CheckSettings heavy = points[c].check;
        heavy.heavy = true;
        records[c].checks = read_check(checked[2 * c], records[c], pins[c], checkers, records[c].pins,
                                       points[c].check);
        auto more = read_check(checked[2 * c + 1], records[c], pins[c], checkers, records[c].pins, heavy);
        records[c].checks.insert(records[c].checks.end(), more.begin(), more.end());
    }
}

std::string capacitance_section(const std::vector<CellRecord>& records, const std::vector<liberty::LibraryCell>& kit) {
    std::ostringstream out;
    std::size_t written = static_cast<std::size_t>(written_method);
    out << "## Pin capacitance\n\n"
        << "`rise_capacitance` and `fall_capacitance` are written by the " << method_name(written_method)
        << ", and `capacitance` is their mean. Each value is in fF as rise / fall. The whole swing is the charge "
        << "from DC to DC over the supply. The window is the charge from the start of the input ramp to its 50 % "
        << "point over half the supply. Both are taken at the kit's middle input transition with the output on the "
        << "grid's lightest load. Delay matching is the capacitor that gives " << match_driver.cell << " (through "
        << match_driver.pin << ") at the same transition the same 50 % delay as copies of the pin. On one copy, "
        << "its output on the lightest load, it is the largest over the pin's side states. Balanced, it is matched "
        << "on one copy and on as many copies as load the driver to its largest table load (at most "
        << max_match_fanout << "), with the copies' outputs on the lightest and on the cell's largest table load "
        << "and the copy that a path goes on through on either. Each net is matched on the driver's own delay, and "
        << "on the delay through that copy to its output, where each capacitor of the sweep drives a copy through a "
        << "unit-gain buffer; the second error is scaled to the driver's stage delay. The written value is the one "
        << "whose worst of these errors over every side state, count and load is the least. The kit's shipped "
        << "values are shown for comparison only.\n\n"
        << "| Cell | Pin | Whole swing | Window | Matched on one copy | Balanced over fanouts and loads | Written | "
           "Shipped |\n"
        << "| --- | --- | --- | --- | --- | --- | --- | --- |\n";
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
    out << " at input transitions of " << listed(slews, "ns") << ", rising and falling, into one copy with the "
        << "pin's own output on " << listed(loads, "pF") << ", and into as many copies as load the driver to its "
        << "largest table load (at most " << max_check_fanout << ") with each output on the first of them. Error is the "
        << "driver's delay into the written capacitors against its delay into the copies, so a negative error makes "
        << "STA fast. A row gives the largest error in size over drivers, transitions, loads, copies, edges and side "
        << "states.\n\n"
        << "| Cell | Pin | Whole swing (%) | Window (%) | Matched on one copy (%) | Balanced over fanouts and loads (%) | "
        << "Worst case of the written method |\n"
        << "| --- | --- | --- | --- | --- | --- | --- |\n";
    auto where = [](const CheckRow& row, std::size_t m) {
        return row.driver + " at " + spice::number(row.slew_ns) + " ns into " + std::to_string(row.fanout) +
               (row.fanout == 1 ? " copy, " : " copies, ") + (row.rise ? "rising" : "falling") +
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
