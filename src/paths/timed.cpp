// Timed paths: OpenSTA against ngspice runs of the whole mapped netlist
#include "paths/timed.h"

#include "common/error.h"
#include "common/files.h"
#include "common/text.h"
#include "common/toml_file.h"
#include "spice/fields.h"

#include <boost/process.hpp>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <regex>
#include <set>
#include <sstream>

namespace bp = boost::process;

namespace apex::paths {

Constraints read_constraints(const std::filesystem::path& path) {
    toml::table table = parse_toml_file(path);
    std::string file = path.string();
    Constraints constraints;
    auto top = table["top"].value<std::string>();
    auto netlist = table["netlist"].value<std::string>();
    auto transition = table["input_transition_ns"].value<double>();
    auto load = table["output_load_pf"].value<double>();
    auto count = table["min_paths"].value<int64_t>();
    if (!top || top->empty())
        throw InputError(file + ": 'top' must name the design's module");
    if (!netlist || netlist->empty())
        throw InputError(file + ": 'netlist' must name the mapped netlist");
    if (!transition || !(*transition > 0) || *transition > 10)
        throw InputError(file + ": 'input_transition_ns' must be a number above 0 and at most 10");
    if (!load || !(*load >= 0) || *load > 1)
        throw InputError(file + ": 'output_load_pf' must be a number from 0 to 1");
    if (!count || *count < 1)
        throw InputError(file + ": 'min_paths' must be a whole number of at least 1");
    for (const auto& [key, value] : table)
        if (key != "top" && key != "netlist" && key != "input_transition_ns" && key != "output_load_pf" &&
            key != "min_paths" && key != "port_loads_pf")
            throw InputError(file + ": unknown key '" + std::string(key.str()) + "'");
    if (auto node = table["port_loads_pf"]) {
        const toml::table* ports = node.as_table();
        if (ports == nullptr || ports->empty())
            throw InputError(file + ": 'port_loads_pf' must be a table of output names and loads");
        for (const auto& [port, value] : *ports) {
            auto port_load = value.value<double>();
            if (!port_load || !(*port_load >= 0) || *port_load > 1)
                throw InputError(file + ": the load of output '" + std::string(port.str()) +
                                 "' in 'port_loads_pf' must be a number from 0 to 1");
            constraints.port_loads[std::string(port.str())] = *port_load;
        }
    }
    constraints.top = *top;
    constraints.netlist = *netlist;
    constraints.input_transition = *transition;
    constraints.output_load = *load;
    constraints.min_paths = static_cast<std::size_t>(*count);
    constraints.name = path.stem().string();
    return constraints;
}

double load_of(const Constraints& constraints, const std::string& output) {
    auto found = constraints.port_loads.find(output);
    return found == constraints.port_loads.end() ? constraints.output_load : found->second;
}

std::string design_name(const Constraints& constraints) {
    return constraints.name.empty() ? constraints.top : constraints.name;
}

std::vector<std::filesystem::path> read_bench(const std::filesystem::path& path) {
    toml::table table = parse_toml_file(path);
    std::string file = path.string();
    for (const auto& [key, value] : table)
        if (key != "designs")
            throw InputError(file + ": unknown key '" + std::string(key.str()) + "'");
    const toml::array* list = table["designs"].as_array();
    if (list == nullptr || list->empty())
        throw InputError(file + ": 'designs' must list the constraints file of each design");
    std::vector<std::filesystem::path> designs;
    for (const auto& entry : *list) {
        auto name = entry.value<std::string>();
        if (!name || name->empty())
            throw InputError(file + ": every entry of 'designs' must name a constraints file");
        std::filesystem::path design = *name;
        if (std::find(designs.begin(), designs.end(), design) != designs.end())
            throw InputError(file + ": 'designs' names " + *name + " twice");
        designs.push_back(design);
    }
    return designs;
}

void run_sta(const std::filesystem::path& script, const std::filesystem::path& library, const Constraints& constraints,
             const std::filesystem::path& report, const std::filesystem::path& log) {
    auto sta = bp::search_path("sta");
    if (sta.empty())
        throw RunError("sta is not on PATH");
    for (const auto& input : {script, library, constraints.netlist})
        if (!std::filesystem::exists(input))
            throw InputError(input.string() + " does not exist");
    std::filesystem::create_directories(report.parent_path());
    std::filesystem::remove(report);
    std::filesystem::remove(log);

    auto environment = boost::this_process::environment();
    environment["PATHS_LIBERTY"] = std::filesystem::absolute(library).string();
    environment["PATHS_NETLIST"] = std::filesystem::absolute(constraints.netlist).string();
    environment["PATHS_TOP"] = constraints.top;
    environment["PATHS_INPUT_TRANSITION"] = formatted("%.9g", constraints.input_transition);
    environment["PATHS_OUTPUT_LOAD"] = formatted("%.9g", constraints.output_load);
    std::string port_loads;
    for (const auto& [port, load] : constraints.port_loads)
        port_loads += (port_loads.empty() ? "" : " ") + port + " " + formatted("%.9g", load);
    // An empty variable does not reach the script, so no load of its own is the word none
    environment["PATHS_PORT_LOADS"] = port_loads.empty() ? "none" : port_loads;
    environment["PATHS_REPORT"] = std::filesystem::absolute(report).string();
    environment["PATHS_PATH_COUNT"] = std::to_string(sta_path_count);
    int status = 0;
    try {
        bp::child child(sta, "-no_init", "-exit", std::filesystem::absolute(script).string(), environment,
                        (bp::std_out & bp::std_err) > log.string(), bp::std_in < bp::null);
        child.wait();
        status = child.exit_code();
    } catch (const bp::process_error& error) {
        throw RunError(std::string("cannot start sta: ") + error.what());
    }

    // Any warning or error fails the run, because a dropped arc or an unlinked cell still reports a path
    std::istringstream in(read_file(log));
    static const std::regex message("^(Warning|Error)( [0-9]+)?:.*");
    std::string problems;
    for (std::string line; std::getline(in, line);)
        if (std::regex_match(line, message))
            problems += "\n  " + line;
    if (status != 0 || !problems.empty())
        throw RunError("sta exited with " + std::to_string(status) + " (log " + log.string() + ")" + problems);
    if (!std::filesystem::exists(report))
        throw RunError("sta wrote no report " + report.string() + " (log " + log.string() + ")");
}

double path_error_pct(double sta_ns, double spice_ns) {
    if (!(spice_ns > 0) || !std::isfinite(sta_ns))
        throw RunError("a path error needs a positive ngspice delay, not " + formatted("%g", spice_ns) + " ns");
    return std::fabs(sta_ns - spice_ns) / spice_ns * 100.0;
}

bool within_path_bound(double error_pct) {
    // Judge the figure as it is printed, to 1e-4 %, so that 1.1 ns against 1.0 ns is the 10 % it prints
    return std::round(error_pct * 1e4) / 1e4 <= path_error_limit_pct;
}

namespace {

// ngspice node of a net; constants tie to the rails
std::string node_name(const std::string& net) {
    if (net == constant_low)
        return "vgnd";
    if (net == constant_high)
        return "vpwr";
    std::string node = "n_";
    for (char c : net)
        node += std::isalnum(static_cast<unsigned char>(c)) ? static_cast<char>(std::tolower(c)) : '_';
    return node;
}

std::string level_text(const liberty::Thresholds& thresholds, Edge edge, bool input, double vdd) {
    double percent = input ? (edge == Edge::rise ? thresholds.input_rise : thresholds.input_fall)
                           : (edge == Edge::rise ? thresholds.output_rise : thresholds.output_fall);
    return spice::number(vdd * percent / 100.0);
}

}  // namespace

spice::Job path_job(const Settings& settings, const liberty::Thresholds& thresholds, const Design& design,
                    const std::map<std::string, CellView>& cells, const StaPath& path, unsigned vector,
                    const Constraints& constraints, const std::string& name) {
    auto nets = path_nets(design, path);
    double vdd = settings.vdd;

    // Nodes must stay apart once named for ngspice
    std::map<std::string, std::string> owner;
    auto node = [&](const std::string& net) {
        std::string named = node_name(net);
        auto [found, added] = owner.emplace(named, net);
        if (!added && found->second != net)
            throw InputError("nets " + found->second + " and " + net + " both become node " + named);
        return named;
    };

    spice::Job job;
    job.name = name;
    job.template_name = "path.sp";
    job.fields = spice::simulation_fields(settings);
    job.fields["DESIGN"] = design.name;
    job.fields["PATH"] = name;
    job.fields["START"] = path.startpoint;
    job.fields["END"] = path.endpoint;
    job.fields["START_EDGE"] = edge_name(path.start_edge);
    job.fields["END_EDGE"] = edge_name(path.end_edge);

    // One include a cell, in name order
    std::set<std::string> used;
    for (const auto& instance : design.instances)
        used.insert(instance.cell);
    std::string includes;
    for (const auto& cell : used) {
        auto view = cells.find(cell);
        if (view == cells.end())
            throw InputError("no extracted netlist of " + cell + " for the path decks");
        includes += ".include \"" + std::filesystem::absolute(view->second.path).string() + "\"\n";
    }
    job.fields["INCLUDES"] = includes;

    // Inputs: the start ramps, the others hold
    std::string held;
    bool start_found = false;
    for (std::size_t k = 0; k < design.inputs.size(); ++k) {
        int level = (vector >> k) & 1u;
        const std::string& input = design.inputs[k];
        if (input == path.startpoint) {
            start_found = true;
            int initial = path.start_edge == Edge::rise ? 0 : 1;
            if (level != initial)
                throw InputError("the vector starts " + input + " at " + std::to_string(level) + " for a " +
                                 edge_name(path.start_edge));
            continue;
        }
        held += "Vin_" + node(input) + " " + node(input) + " 0 " + spice::number(level ? vdd : 0.0) + "\n";
    }
    if (!start_found)
        throw InputError("path start " + path.startpoint + " is not an input of " + design.name);
    bool rising = path.start_edge == Edge::rise;
    job.fields["HELD_INPUTS"] = held;
    job.fields["START_NODE"] = node(path.startpoint);
    job.fields["START_FROM"] = spice::number(rising ? 0.0 : vdd);
    job.fields["START_TO"] = spice::number(rising ? vdd : 0.0);
    job.fields["SLEW"] = spice::number(constraints.input_transition * 1e-9);
    job.fields["START_LEVEL"] = level_text(thresholds, path.start_edge, true, vdd);

    std::string loads;
    for (const auto& output : design.outputs)
        loads += "Cload_" + node(output) + " " + node(output) + " 0 " +
                 spice::number(load_of(constraints, output) * 1e-12) + "\n";
    job.fields["LOADS"] = loads;

    // Instances in the subcircuits' port order
    std::string instances;
    std::set<std::string> instance_names;
    for (const auto& instance : design.instances) {
        const CellView& view = cells.at(instance.cell);
        std::string line = "X" + node_name(instance.name).substr(2);
        if (!instance_names.insert(line).second)
            throw InputError("two instances become " + line + " in the path deck");
        for (const auto& port : view.netlist.ports) {
            if (view.netlist.is_supply(port)) {
                line += " " + cell::node_of(port);
                continue;
            }
            auto net = instance.pins.find(port);
            if (net == instance.pins.end())
                throw InputError("instance " + instance.name + " leaves port " + port + " of " + instance.cell +
                                 " open");
            line += " " + node(net->second);
        }
        for (const auto& [pin, net] : instance.pins)
            if (std::find(view.netlist.ports.begin(), view.netlist.ports.end(), pin) == view.netlist.ports.end())
                throw InputError("instance " + instance.name + " connects pin " + pin + ", which the netlist of " +
                                 instance.cell + " lacks");
        instances += line + " " + instance.cell + "\n";
    }
    job.fields["INSTANCES"] = instances;

    // Crossings, slew points and first and last levels of the path nets
    std::string crossings, settles, finals;
    for (std::size_t k = 0; k < path.stages.size(); ++k) {
        const StaStage& stage = path.stages[k];
        std::string index = std::to_string(k + 1);
        std::string net = node(nets[k + 1]);
        std::string edge = std::string(edge_name(stage.output_edge)) + "=last\n";
        bool rise = stage.output_edge == Edge::rise;
        double lower = rise ? thresholds.slew_lower_rise : thresholds.slew_lower_fall;
        double upper = rise ? thresholds.slew_upper_rise : thresholds.slew_upper_fall;
        crossings += "meas tran t_" + index + " when v(" + net + ")=" +
                     level_text(thresholds, stage.output_edge, false, vdd) + " " + edge;
        crossings += "meas tran lo_" + index + " when v(" + net + ")=" + spice::number(vdd * lower / 100) + " " + edge;
        crossings += "meas tran hi_" + index + " when v(" + net + ")=" + spice::number(vdd * upper / 100) + " " + edge;
        settles += "meas tran settled_" + index + " when v(" + net + ")=" +
                   spice::number(rise ? 0.98 * vdd : 0.02 * vdd) + " " + edge;
        finals += "let u_" + index + " = v(" + net + ")[0]\n";
        finals += "let v_" + index + " = v(" + net + ")[length(time) - 1]\n";
        finals += "echo \"u_" + index + " = $&u_" + index + "\"\n";
        finals += "echo \"v_" + index + " = $&v_" + index + "\"\n";
        for (const char* measure : {"t_", "lo_", "hi_", "settled_", "u_", "v_"})
            job.measures.push_back(measure + index);
    }
    job.measures.push_back("t_0");
    job.fields["CROSSINGS"] = crossings;
    job.fields["SETTLES"] = settles;
    job.fields["FINALS"] = finals;

    // Stop after twice STA's arrival and the ramp, with room to settle; a path net that has not settled by then, such
    // as the slow tail of a nor3_1 rising into its largest load, takes the one retry, four times as long
    double ramp = constraints.input_transition * 1e-9 / 0.6;
    double stop = 20e-12 + ramp + 2 * path.arrival * 1e-9 + 200e-12;
    job.fields["STOP_BASE"] = spice::number(stop);
    job.fields["STOP_SCALE"] = "1";
    job.fields["MAX_STEP"] = spice::number(std::min(ramp / 50, 2e-12));
    job.stop_field = "STOP_SCALE";
    job.transients = 1;
    return job;
}

PathDelays path_delays(const spice::Result& result, const StaPath& path, double vdd, const std::string& deck) {
    PathDelays delays;
    double previous = result.at("t_0");
    for (std::size_t k = 0; k < path.stages.size(); ++k) {
        std::string index = std::to_string(k + 1);
        double crossing = result.at("t_" + index);

        // The DC start and the end must hold the levels that the vector gives, or a port is miswired
        double level = path.stages[k].output_edge == Edge::rise ? vdd : 0.0;
        for (auto [name, expected] : {std::pair{"u_", vdd - level}, std::pair{"v_", level}}) {
            double value = result.at(name + index);
            if (std::fabs(value - expected) > 0.02 * vdd)
                throw RunError("deck " + deck + ": the net after " + path.stages[k].instance + " " +
                               (name == std::string("u_") ? "starts" : "ends") + " at " + formatted("%.4g", value) +
                               " V, not within 2 % of " + formatted("%g", expected) + " V");
        }
        delays.stages.push_back((crossing - previous) * 1e9);
        delays.slews.push_back(std::fabs(result.at("hi_" + index) - result.at("lo_" + index)) * 1e9);
        previous = crossing;
    }
    delays.path = (previous - result.at("t_0")) * 1e9;
    if (!(delays.path > 0))
        throw RunError("deck " + deck + ": the endpoint crosses before the start input");
    return delays;
}

std::vector<std::vector<cell::SideState>> table_side_states(const Settings& settings,
                                                            const liberty::KitHeader& header,
                                                            const std::vector<cell::CellRecord>& records,
                                                            const std::vector<StaPath>& paths,
                                                            spice::Runner& runner) {
    // Arc group of every stage
    struct Where {
        std::size_t record, group;
    };
    std::vector<std::vector<Where>> located(paths.size());
    std::map<std::pair<std::size_t, std::size_t>, std::vector<cell::Point>> wanted;
    for (std::size_t p = 0; p < paths.size(); ++p) {
        for (const auto& stage : paths[p].stages) {
            auto record = std::find_if(records.begin(), records.end(),
                                       [&](const cell::CellRecord& r) { return r.netlist.name == stage.cell; });
            if (record == records.end())
                throw InputError("no characterization record of " + stage.cell);
            cell::Sense sense = stage.input_edge == stage.output_edge ? cell::Sense::positive_unate
                                                                      : cell::Sense::negative_unate;
            auto group = std::find_if(record->groups.begin(), record->groups.end(), [&](const cell::ArcGroup& g) {
                return g.related_pin == stage.input_pin && g.sense == sense;
            });
            if (group == record->groups.end())
                throw RunError("STA times " + stage.cell + " from " + stage.input_pin + " " + cell::sense_name(sense) +
                               ", an arc that the cell's truth table lacks");
            Where where{static_cast<std::size_t>(record - records.begin()),
                        static_cast<std::size_t>(group - record->groups.begin())};
            located[p].push_back(where);
            if (group->side_states.size() > 1) {
                auto& points = wanted[{where.record, where.group}];
                cell::Point point{stage.input_slew, stage.load};
                if (std::none_of(points.begin(), points.end(), [&](const cell::Point& q) {
                        return q.slew_ns == point.slew_ns && q.load_pf == point.load_pf;
                    }))
                    points.push_back(point);
            }
        }
    }

    // Every side state at the stages' points, one deck a state
    std::vector<cell::PointRequest> requests;
    std::vector<std::pair<std::size_t, std::size_t>> keys;
    for (const auto& [key, points] : wanted) {
        requests.push_back({key.first, points, static_cast<int>(key.second)});
        keys.push_back(key);
    }
    auto measured = cell::run_points(settings, header, records, requests, runner, 0, "path-states");

    std::vector<std::vector<cell::SideState>> states(paths.size());
    for (std::size_t p = 0; p < paths.size(); ++p) {
        for (std::size_t k = 0; k < paths[p].stages.size(); ++k) {
            const StaStage& stage = paths[p].stages[k];
            const Where& where = located[p][k];
            const cell::ArcGroup& group = records[where.record].groups[where.group];
            if (group.side_states.size() == 1) {
                states[p].push_back(group.side_states.front());
                continue;
            }
            std::size_t request = std::find(keys.begin(), keys.end(), std::make_pair(where.record, where.group)) -
                                  keys.begin();
            const auto& points = requests[request].points;
            std::size_t point = std::find_if(points.begin(), points.end(), [&](const cell::Point& q) {
                                    return q.slew_ns == stage.input_slew && q.load_pf == stage.load;
                                }) - points.begin();
            const auto& values = measured[request][where.group];
            std::size_t kept = 0;
            double slowest = -1;
            for (std::size_t s = 0; s < values.states.size(); ++s) {
                cell::ArcValues edges = cell::output_edges(values.states[s][point], group.sense);
                double delay = stage.output_edge == Edge::rise ? edges.rise.delay : edges.fall.delay;
                if (delay > slowest) {
                    slowest = delay;
                    kept = s;
                }
            }
            states[p].push_back(group.side_states[kept]);
        }
    }
    return states;
}

const TimedPath& worst_path(const std::vector<TimedPath>& paths) {
    const TimedPath* worst = nullptr;
    for (const auto& path : paths)
        if (path.timed && (!worst || path.error_pct > worst->error_pct))
            worst = &path;
    if (!worst)
        throw RunError("no path is timed: every path that STA reported is false");
    return *worst;
}

PathsRun time_paths(const Settings& settings, const liberty::KitHeader& header, const std::filesystem::path& library,
                    const Constraints& constraints, const std::filesystem::path& script,
                    const std::filesystem::path& out, spice::Runner& runner) {
    // Every output that the constraints load on its own must be one of the design's
    PathsRun run;
    run.design = read_design(constraints.netlist, constraints.top);
    for (const auto& [port, load] : constraints.port_loads)
        if (std::find(run.design.outputs.begin(), run.design.outputs.end(), port) == run.design.outputs.end())
            throw InputError("the constraints of " + design_name(constraints) + " load '" + port + "', which is no "
                             "output of " + run.design.name);

    // STA's paths, longest first for each endpoint and edge
    run_sta(script, library, constraints, out / "sta_paths.txt", out / "sta.log");
    auto all_reported = read_sta_report(out / "sta_paths.txt");
    auto reported = distinct_paths(all_reported);
    run.repeated = all_reported.size() - reported.size();

    // A query that reached OpenSTA's count may have cut a path that no repeat stands in for
    std::string capped = capped_end(all_reported, sta_path_count);
    if (!capped.empty())
        throw RunError("OpenSTA reported " + std::to_string(sta_path_count) + " paths to " + capped +
                       ", its count for one query, so distinct paths may be missing");

    // Cell logic from the written library
    Logic logic = logic_of(liberty::read_library_arcs(library));
    std::vector<std::string> used;
    for (const auto& instance : run.design.instances)
        if (std::find(used.begin(), used.end(), instance.cell) == used.end())
            used.push_back(instance.cell);
    auto records = cell::prepare_cells(settings, used, runner);

    // The library's function must be the one the cell's own netlist computes
    std::map<std::string, CellView> views;
    for (const auto& record : records) {
        const cell::TruthTable& table = logic.at(record.netlist.name);
        for (unsigned vector = 0; vector < record.truth.values.size(); ++vector) {
            unsigned row = 0;
            for (std::size_t k = 0; k < table.inputs.size(); ++k) {
                auto at = std::find(record.truth.inputs.begin(), record.truth.inputs.end(), table.inputs[k]);
                if (at == record.truth.inputs.end())
                    throw RunError("library pin " + table.inputs[k] + " of " + record.netlist.name +
                                   " is no input of its netlist");
                row |= ((vector >> (at - record.truth.inputs.begin())) & 1u) << k;
            }
            if (table.at(row) != record.truth.at(vector))
                throw RunError("the library's function of " + record.netlist.name +
                               " differs from its netlist's truth table");
        }
        views[record.netlist.name] = {record.netlist, record.netlist_path};
    }

    // The longest path of each endpoint and edge that a vector sensitizes; longer ones are false
    std::vector<std::pair<std::string, Edge>> ends;
    std::map<std::pair<std::string, Edge>, std::vector<std::size_t>> by_end;
    for (std::size_t p = 0; p < reported.size(); ++p) {
        auto end = std::make_pair(reported[p].endpoint, reported[p].end_edge);
        if (!by_end.count(end))
            ends.push_back(end);
        by_end[end].push_back(p);
    }
    std::vector<StaPath> chosen;
    for (const auto& end : ends) {
        for (std::size_t p : by_end[end]) {
            const StaPath& path = reported[p];
            std::vector<cell::SideState> free(path.stages.size());
            if (choose_vector(run.design, logic, path, free).rule != Rule::false_path) {
                chosen.push_back(path);
                break;
            }
            run.false_paths.push_back(path);
        }
    }
    if (chosen.size() < constraints.min_paths)
        throw RunError("a vector sensitizes " + std::to_string(chosen.size()) + " of the endpoints and edges that STA "
                       "reports, fewer than the " + std::to_string(constraints.min_paths) +
                       " paths that the constraints ask for");

    // Vector of each path in its tables' side states, then one deck a path
    auto states = table_side_states(settings, header, records, chosen, runner);
    std::vector<spice::Job> jobs;
    for (std::size_t p = 0; p < chosen.size(); ++p) {
        TimedPath timed;
        timed.path = chosen[p];
        timed.sta = chosen[p].arrival;
        timed.table_states = states[p];
        timed.choice = choose_vector(run.design, logic, chosen[p], states[p]);
        std::string name = design_name(constraints) + ".path." + std::to_string(p + 1);
        jobs.push_back(path_job(settings, header.thresholds, run.design, views, chosen[p], timed.choice.vector,
                                constraints, name));
        timed.deck = name + ".sp";
        run.paths.push_back(timed);
    }
    auto results = runner.run(jobs);
    for (std::size_t k = 0; k < jobs.size(); ++k) {
        TimedPath& timed = run.paths[k];
        PathDelays delays = path_delays(results[k], timed.path, settings.vdd, jobs[k].name);
        timed.timed = true;
        timed.spice = delays.path;
        timed.spice_stages = delays.stages;
        timed.spice_slews = delays.slews;
        timed.error_pct = path_error_pct(timed.sta, timed.spice);
    }
    return run;
}

namespace {

std::string vector_text(const Design& design, unsigned vector) {
    std::string out;
    for (std::size_t k = 0; k < design.inputs.size(); ++k)
        out += (out.empty() ? "" : " ") + design.inputs[k] + "=" + std::to_string((vector >> k) & 1u);
    return out;
}

std::string state_text(const cell::SideState& state) {
    std::string out;
    for (const auto& [pin, level] : state)
        out += (out.empty() ? "" : " ") + pin + "=" + std::to_string(level);
    return out.empty() ? "none" : out;
}

// The outputs' loads in words: the ones of their own by name, then every other output's
std::string loads_text(const Constraints& constraints) {
    std::map<double, std::vector<std::string>> by_load;
    for (const auto& [port, load] : constraints.port_loads)
        by_load[load].push_back(port);
    std::string text;
    for (const auto& [load, ports] : by_load) {
        text += formatted("%g", load) + " pF on ";
        for (std::size_t p = 0; p < ports.size(); ++p)
            text += (p == 0 ? "" : p + 1 == ports.size() ? " and " : ", ") + ports[p];
        text += ", ";
    }
    return text + formatted("%g", constraints.output_load) + " pF on every " +
           (constraints.port_loads.empty() ? "" : "other ") + "output";
}

std::string edges_text(const StaPath& path) {
    return std::string(edge_name(path.start_edge)) + " to " + edge_name(path.end_edge);
}

}  // namespace

std::string paths_section(const PathsRun& run, const Constraints& constraints, const std::string& command,
                          const std::string& commit, const std::string& heading) {
    const std::vector<TimedPath>& paths = run.paths;
    const Design& design = run.design;
    std::ostringstream out;
    out << heading << "\n\n";
    out << "Generated by `" << command << "` at commit " << commit << ". OpenSTA timed `" << design.name << "`"
        << (design_name(constraints) == design.name ? "" : " under the constraints of " + design_name(constraints))
        << " with a straight-ramp input "
        << "transition of " << formatted("%g", constraints.input_transition) << " ns on every input and "
        << loads_text(constraints) << ", and reported every path to each "
        << "output with each edge. The longest of them that an input vector sensitizes was simulated once with "
        << "every cell at transistor level, its start input driven by the same ramp, from its 50 % point to the "
        << "endpoint's. The error is |STA - ngspice| / ngspice.\n\n";
    out << "| Path | Start | End | Edges | Stages | STA (ns) | ngspice (ns) | Error (%) | Vector chosen by |\n";
    out << "|---|---|---|---|---:|---:|---:|---:|---|\n";
    for (std::size_t p = 0; p < paths.size(); ++p) {
        const TimedPath& timed = paths[p];
        out << "| " << p + 1 << " | " << timed.path.startpoint << " | " << timed.path.endpoint << " | "
            << edges_text(timed.path) << " | " << timed.path.stages.size() << " | "
            << formatted("%.4f", timed.sta) << " | ";
        if (timed.timed)
            out << formatted("%.4f", timed.spice) << " | " << formatted("%.2f", timed.error_pct) << " | ";
        else
            out << "not timed | | ";
        out << rule_name(timed.choice.rule);
        if (timed.choice.rule == Rule::most_stages)
            out << " (" << timed.choice.matching << " of " << timed.path.stages.size() << ")";
        out << " |\n";
    }
    bool any_timed = std::any_of(paths.begin(), paths.end(), [](const TimedPath& p) { return p.timed; });
    if (any_timed) {
        const TimedPath& worst = worst_path(paths);
        out << "\nThe worst timed path runs from " << worst.path.startpoint << " to " << worst.path.endpoint << " ("
            << edges_text(worst.path) << ") with an error of " << formatted("%.2f", worst.error_pct)
            << " %, against the bound of " << formatted("%g", path_error_limit_pct) << " %.\n";
    }

    // Timed stages whose cell has a pin on a constant, and those entered through a pin tied to another input
    std::size_t stages = 0, constant = 0, tied = 0;
    for (const auto& timed : paths) {
        if (!timed.timed)
            continue;
        for (const auto& stage : timed.path.stages) {
            ++stages;
            constant += constant_pins(design, stage).empty() ? 0 : 1;
            tied += tied_pins(design, stage).empty() ? 0 : 1;
        }
    }
    out << "\n" << constant << " of the " << stages << " timed stages are cells with an input tied to a constant, and "
        << tied << " are entered through a pin tied to another input of their cell.\n";

    // Longer paths that no vector sensitizes
    if (run.repeated > 0)
        out << "\nOpenSTA reported " << run.repeated << " further paths that repeat an earlier path's pins and edges "
            << "through another timing group of a stage (a conditional group), so they are set aside.\n";
    if (!run.false_paths.empty()) {
        out << "\nThese " << run.false_paths.size() << " paths are longer than the timed path of their endpoint and "
            << "edge, and no input vector sensitizes them, so they are false and not timed.\n\n";
        out << "| Start | End | Edges | STA (ns) | Through |\n";
        out << "|---|---|---|---:|---|\n";
        for (const auto& path : run.false_paths) {
            std::string through;
            for (const auto& stage : path.stages)
                through += (through.empty() ? "" : " ") + stage.instance + "/" + stage.input_pin;
            out << "| " << path.startpoint << " | " << path.endpoint << " | " << edges_text(path) << " | "
                << formatted("%.4f", path.arrival) << " | " << through << " |\n";
        }
    }

    // Stages of each path
    for (std::size_t p = 0; p < paths.size(); ++p) {
        const TimedPath& timed = paths[p];
        if (!timed.timed)
            continue;
        out << "\n### Path " << p + 1 << ": " << timed.path.startpoint << " to " << timed.path.endpoint << " ("
            << edges_text(timed.path) << ")\n\n";
        out << "Vector: " << vector_text(design, timed.choice.vector) << " (" << timed.choice.sensitizing
            << " sensitizing vectors). Deck: `" << timed.deck << "`.\n\n";
        out << "| Stage | Cell | Pins | Edges | Load (pF) | Table side state | Delay, STA (ns) | Delay, ngspice (ns) "
               "| Slew out, STA (ns) | Slew out, ngspice (ns) |\n";
        out << "|---|---|---|---|---:|---|---:|---:|---:|---:|\n";
        for (std::size_t k = 0; k < timed.path.stages.size(); ++k) {
            const StaStage& stage = timed.path.stages[k];
            std::string pins = stage.input_pin;
            for (const auto& pin : tied_pins(design, stage))
                pins += "=" + pin;
            pins += " to " + stage.output_pin;
            for (const auto& [pin, level] : constant_pins(design, stage))
                pins += ", " + pin + "=" + std::to_string(level);
            out << "| " << stage.instance << " | " << stage.cell << " | " << pins << " | " << edge_name(stage.input_edge)
                << " to " << edge_name(stage.output_edge) << " | "
                << formatted("%.5f", stage.load) << " | " << state_text(timed.table_states[k]) << " | "
                << formatted("%.4f", stage.delay) << " | " << formatted("%.4f", timed.spice_stages[k]) << " | "
                << formatted("%.4f", stage.output_slew) << " | " << formatted("%.4f", timed.spice_slews[k]) << " |\n";
        }
    }
    return out.str();
}

std::string paths_csv(const std::vector<TimedPath>& paths, const Design& design, const std::string& command) {
    std::ostringstream out;
    out << "# generated by " << command << "\n";
    out << "path,start,end,start_edge,end_edge,stages,sta_ns,spice_ns,error_pct,rule,vector\n";
    for (std::size_t p = 0; p < paths.size(); ++p) {
        const TimedPath& timed = paths[p];
        out << p + 1 << "," << timed.path.startpoint << "," << timed.path.endpoint << ","
            << edge_name(timed.path.start_edge) << "," << edge_name(timed.path.end_edge) << ","
            << timed.path.stages.size() << "," << formatted("%.6g", timed.sta) << ","
            << (timed.timed ? formatted("%.6g", timed.spice) : "") << ","
            << (timed.timed ? formatted("%.6g", timed.error_pct) : "") << "," << rule_name(timed.choice.rule) << ","
            << vector_text(design, timed.choice.vector) << "\n";
    }
    return out.str();
}

}  // namespace apex::paths
