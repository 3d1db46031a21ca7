// Cell characterization
#include "cell/characterize.h"

#include "cell/truth.h"
#include "common/error.h"
#include "liberty/lef.h"
#include "spice/fields.h"

#include "common/toml_file.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace apex::cell {

namespace {

std::string axis_text(const std::vector<double>& values, double scale) {
    std::string out;
    for (double value : values)
        out += (out.empty() ? "" : " ") + spice::number(value * scale);
    return out;
}

// Side input sources for one side state
std::string side_sources(const SideState& state, double vdd) {
    std::string out;
    for (const auto& [pin, level] : state)
        out += "Vside_" + node_of(pin) + " " + node_of(pin) + " 0 " + spice::number(level ? vdd : 0.0) + "\n";
    return out;
}

std::string point(const std::string& name, std::size_t k) {
    return name + "_" + std::to_string(k);
}

}  // namespace

std::vector<Point> grid_points(const Grid& grid) {
    std::vector<Point> points;
    for (double slew : grid.slews_ns)
        for (double load : grid.loads_pf)
            points.push_back({slew, load});
    return points;
}

Edge slowest(const std::vector<Edge>& states) {
    if (states.empty())
        throw RunError("an arc group has no side state to take its values from");
    Edge kept = states.front();
    for (std::size_t s = 1; s < states.size(); ++s)
        if (states[s].delay > kept.delay)
            kept = states[s];
    return kept;
}

const std::vector<std::string>& table_names() {
    static const std::vector<std::string> names = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
    return names;
}

double table_value(const ArcValues& values, const std::string& table) {
    if (table == "cell_rise")
        return values.rise.delay;
    if (table == "cell_fall")
        return values.fall.delay;
    if (table == "rise_transition")
        return values.rise.transition;
    if (table == "fall_transition")
        return values.fall.transition;
    throw RunError("no table named " + table);
}

ArcValues output_edges(const StateValues& values, Sense sense) {
    Edge first{values.delay1 * 1e9, values.transition1 * 1e9};
    Edge second{values.delay2 * 1e9, values.transition2 * 1e9};
    if (sense == Sense::positive_unate)
        return {first, second};
    if (sense == Sense::negative_unate)
        return {second, first};
    throw RunError("an arc group must be positive or negative unate");
}

Settle settle_allowance(double output_resistance) {
    if (!(output_resistance > 0))
        throw RunError("settling allowance needs a positive output resistance");

    // 24 small-signal time constants cover the 2 % settle with room for the slower large-signal swing;
    // 5 fF stands for the cell's own output capacitance
    constexpr double time_constants = 24;
    constexpr double own_capacitance = 5e-15;
    return {100e-12 + time_constants * output_resistance * own_capacitance, time_constants * output_resistance};
}

spice::Job table_job(const Settings& settings, const liberty::KitHeader& header, const CellRecord& record,
                     const std::vector<Point>& points, const ArcGroup& group, const SideState& state,
                     const std::string& name) {
    if (points.empty())
        throw RunError("a table deck of " + record.netlist.name + " has no point");
    double vdd = settings.vdd;
    bool positive = group.sense == Sense::positive_unate;
    const liberty::Thresholds& thresholds = header.thresholds;
    std::string when = when_text(state);
    std::string ports;
    for (const auto& port : record.netlist.ports)
        ports += (ports.empty() ? "" : " ") + node_of(port);

    spice::Job job;
    job.name = name;
    job.template_name = "arc_table.sp";
    job.fields = spice::simulation_fields(settings);
    job.fields["CELL"] = record.netlist.name;
    job.fields["ARC"] = group.related_pin + " to " + record.netlist.outputs[0] + " " + sense_name(group.sense) +
                        (when.empty() ? "" : " when " + when);
    job.fields["NETLIST"] = std::filesystem::absolute(record.netlist_path).string();
    job.fields["PORTS"] = ports;
    job.fields["SIDE_SOURCES"] = side_sources(state, vdd);
    job.fields["PIN"] = node_of(group.related_pin);
    job.fields["OUT"] = node_of(record.netlist.outputs[0]);
    std::vector<double> slews, loads;
    for (const Point& p : points) {
        slews.push_back(p.slew_ns);
        loads.push_back(p.load_pf);
    }
    job.fields["SLEWS"] = axis_text(slews, 1e-9);
    job.fields["LOADS"] = axis_text(loads, 1e-12);

    // Settling allowance from the weaker of the side state's two output levels
    double resistance = std::max(record.output_resistance.at(vector_of(record.truth, state, group.related_pin, 0)),
                                 record.output_resistance.at(vector_of(record.truth, state, group.related_pin, 1)));
    Settle settle = settle_allowance(resistance);
    job.fields["STOP_SCALE"] = "1";
    job.fields["SETTLE_BASE"] = spice::number(settle.base);
    job.fields["SETTLE_PER_FARAD"] = spice::number(settle.per_farad);
    job.stop_field = "STOP_SCALE";
    job.transients = static_cast<int>(2 * points.size());

    // Thresholds of each edge: edge 1 follows the input's rise, edge 2 its fall
    auto level = [&](double percent) { return spice::number(vdd * percent / 100.0); };
    bool rise1 = positive;
    job.fields["IN1"] = level(thresholds.input_rise);
    job.fields["IN2"] = level(thresholds.input_fall);
    job.fields["EDGE1"] = rise1 ? "rise" : "fall";
    job.fields["EDGE2"] = rise1 ? "fall" : "rise";
    job.fields["OUT1"] = level(rise1 ? thresholds.output_rise : thresholds.output_fall);
    job.fields["OUT2"] = level(rise1 ? thresholds.output_fall : thresholds.output_rise);
    job.fields["LO1"] = level(rise1 ? thresholds.slew_lower_rise : thresholds.slew_lower_fall);
    job.fields["HI1"] = level(rise1 ? thresholds.slew_upper_rise : thresholds.slew_upper_fall);
    job.fields["LO2"] = level(rise1 ? thresholds.slew_lower_fall : thresholds.slew_lower_rise);
    job.fields["HI2"] = level(rise1 ? thresholds.slew_upper_fall : thresholds.slew_upper_rise);
    job.fields["SETTLE1"] = spice::number(rise1 ? 0.98 * vdd : 0.02 * vdd);
    job.fields["SETTLE2"] = spice::number(rise1 ? 0.02 * vdd : 0.98 * vdd);
    job.fields["HALF"] = spice::number(vdd / 2);

    for (std::size_t k = 0; k < points.size(); ++k)
        for (const char* measure : {"delay1", "delay2", "transition1", "transition2", "charge1", "charge2", "window1",
                                    "window2"})
            job.measures.push_back(point(measure, k));
    return job;
}

std::string sized_template_name(const std::string& base, std::size_t rows, std::size_t columns) {
    // del_1_7_7 becomes del_1_13_15; a name without two trailing sizes gets them appended
    std::string stem = base;
    for (int part = 0; part < 2; ++part) {
        auto cut = stem.find_last_of('_');
        if (cut == std::string::npos || cut + 1 == stem.size() ||
            stem.find_first_not_of("0123456789", cut + 1) != std::string::npos) {
            stem = base;
            break;
        }
        stem.erase(cut);
    }
    return stem + "_" + std::to_string(rows) + "_" + std::to_string(columns);
}

void add_sized_templates(liberty::KitHeader& header, const std::vector<CellRecord>& records) {
    for (const auto& record : records) {
        const std::string& name = record.grid.template_name;
        bool known = false;
        for (const auto& shape : header.templates)
            known |= shape.name == name;
        if (known)
            continue;
        const liberty::CellAxes* axes = header.find_cell(record.netlist.name);
        const liberty::TableTemplate* base = nullptr;
        for (const auto& shape : header.templates)
            if (axes != nullptr && shape.name == axes->template_name)
                base = &shape;
        if (base == nullptr || base->variables.size() != 2)
            throw RunError("no two-variable kit template to size for " + record.netlist.name);
        liberty::TableTemplate sized = *base;
        sized.name = name;
        sized.indexes = {{}, {}};
        for (std::size_t i = 1; i <= record.grid.slews_ns.size(); ++i)
            sized.indexes[0].push_back(static_cast<double>(i));
        for (std::size_t j = 1; j <= record.grid.loads_pf.size(); ++j)
            sized.indexes[1].push_back(static_cast<double>(j));
        header.templates.push_back(sized);
    }
}

Grid cell_grid(const liberty::KitHeader& header, const std::string& cell, const std::filesystem::path& folder) {
    const liberty::CellAxes* axes = header.find_cell(cell);
    if (axes == nullptr)
        throw InputError("kit header has no axes for " + cell);
    Grid grid{axes->template_name, axes->index_1, axes->index_2};
    if (grid.slews_ns.size() < 2 || grid.loads_pf.size() < 2)
        throw InputError("kit axes of " + cell + " hold fewer than two points");

    if (folder.empty())
        return grid;

    // Refined grid that apex-drift grid wrote
    std::filesystem::path file = folder / (cell + ".toml");
    if (!std::filesystem::exists(file))
        throw InputError("no refined grid " + file.string() + " for " + cell + "; `apex-drift grid " + cell +
                         "` writes it");
    toml::table table = parse_toml_file(file);
    auto named = table["cell"].value<std::string>();
    if (!named || *named != cell)
        throw InputError(file.string() + ": 'cell' must name " + cell);
    grid.slews_ns = read_rising_list(table, "input_transition_ns", file.string());
    grid.loads_pf = read_rising_list(table, "output_load_pf", file.string());

    // A refined grid takes a template of its own size, named as the kit names its own, because ABC refuses a
    // table whose index length differs from its template's
    if (grid.slews_ns.size() != axes->index_1.size() || grid.loads_pf.size() != axes->index_2.size())
        grid.template_name = sized_template_name(axes->template_name, grid.slews_ns.size(), grid.loads_pf.size());
    return grid;
}

std::vector<CellRecord> prepare_cells(const Settings& settings, const std::vector<std::string>& cells,
                                      spice::Runner& runner) {
    std::vector<CellRecord> records;
    for (const auto& cell : cells) {
        records.push_back({});
        records.back().netlist_path = settings.netlist(cell);
        records.back().netlist = read_netlist(records.back().netlist_path, cell);
    }

    // Truth tables and leakage, one DC deck a cell
    std::vector<spice::Job> truth_jobs;
    for (const auto& record : records)
        truth_jobs.push_back(truth_job(settings, record.netlist, record.netlist_path));
    auto truth_results = runner.run(truth_jobs);
    for (std::size_t c = 0; c < cells.size(); ++c) {
        auto& record = records[c];
        auto truth = read_truth(record.netlist, truth_results[c], settings.vdd);
        record.truth = truth.table;
        record.leakage_nw = truth.leakage_nw;
        record.output_resistance = truth.output_resistance;
        record.function = liberty_function(record.truth);
        record.groups = arc_groups(record.truth);
        record.decks = 1;
        if (record.groups.empty())
            throw RunError("cell " + cells[c] + " has no input that switches its output");
    }
    return records;
}

std::vector<std::vector<GroupPoints>> run_points(const Settings& settings, const liberty::KitHeader& header,
                                                 const std::vector<CellRecord>& records,
                                                 const std::vector<PointRequest>& requests, spice::Runner& runner,
                                                 std::size_t chunk, const std::string& tag) {
    // One deck per arc group, side state and chunk of points
    struct Owner {
        std::size_t request, group, state, first;
    };
    std::vector<spice::Job> jobs;
    std::vector<Owner> owners;
    for (std::size_t r = 0; r < requests.size(); ++r) {
        const PointRequest& request = requests[r];
        const CellRecord& record = records.at(request.cell);
        std::size_t size = chunk == 0 ? request.points.size() : chunk;
        if (request.group >= static_cast<int>(record.groups.size()))
            throw RunError("a point request names arc group " + std::to_string(request.group) + " of " +
                           record.netlist.name + ", which has " + std::to_string(record.groups.size()));
        for (std::size_t g = 0; g < record.groups.size(); ++g) {
            if (request.group >= 0 && static_cast<std::size_t>(request.group) != g)
                continue;
            const ArcGroup& group = record.groups[g];
            bool positive = group.sense == Sense::positive_unate;
            for (std::size_t s = 0; s < group.side_states.size(); ++s) {
                for (std::size_t first = 0; first < request.points.size(); first += size) {
                    std::size_t last = std::min(first + size, request.points.size());
                    std::vector<Point> part(request.points.begin() + first, request.points.begin() + last);
                    std::string name = record.netlist.name + "." + tag + "." + std::to_string(r) + "." +
                                       group.related_pin + "." + (positive ? "pos" : "neg") + "." +
                                       std::to_string(s) + "." + std::to_string(first);
                    jobs.push_back(table_job(settings, header, record, part, group, group.side_states[s], name));
                    owners.push_back({r, g, s, first});
                }
            }
        }
    }
    auto results = runner.run(jobs);

    std::vector<std::vector<GroupPoints>> out(requests.size());
    for (std::size_t r = 0; r < requests.size(); ++r) {
        const CellRecord& record = records.at(requests[r].cell);
        std::size_t count = requests[r].points.size();
        for (std::size_t g = 0; g < record.groups.size(); ++g) {
            bool wanted = requests[r].group < 0 || static_cast<std::size_t>(requests[r].group) == g;
            std::size_t states = wanted ? record.groups[g].side_states.size() : 0;
            out[r].push_back({std::vector<std::vector<StateValues>>(states, std::vector<StateValues>(count)), {}});
        }
    }
    for (std::size_t k = 0; k < jobs.size(); ++k) {
        const Owner& owner = owners[k];
        auto& states = out[owner.request][owner.group].states[owner.state];
        std::size_t size = requests[owner.request].points.size();
        std::size_t last = chunk == 0 ? size : std::min(owner.first + chunk, size);
        for (std::size_t p = owner.first; p < last; ++p) {
            std::size_t local = p - owner.first;
            StateValues& values = states[p];
            values.delay1 = results[k].at(point("delay1", local));
            values.delay2 = results[k].at(point("delay2", local));
            values.transition1 = results[k].at(point("transition1", local));
            values.transition2 = results[k].at(point("transition2", local));
            values.charge1 = results[k].at(point("charge1", local));
            values.charge2 = results[k].at(point("charge2", local));
            values.window1 = results[k].at(point("window1", local));
            values.window2 = results[k].at(point("window2", local));
        }
    }

    // Slowest side state per point and output edge
    for (std::size_t r = 0; r < requests.size(); ++r) {
        const CellRecord& record = records.at(requests[r].cell);
        for (std::size_t g = 0; g < record.groups.size(); ++g) {
            GroupPoints& group = out[r][g];
            if (group.states.empty())
                continue;
            for (std::size_t p = 0; p < requests[r].points.size(); ++p) {
                std::vector<Edge> rises, falls;
                for (const auto& state : group.states) {
                    ArcValues edges = output_edges(state[p], record.groups[g].sense);
                    rises.push_back(edges.rise);
                    falls.push_back(edges.fall);
                }
                group.slowest.push_back({slowest(rises), slowest(falls)});
            }
        }
    }
    return out;
}

std::vector<CellRecord> characterize(const Settings& settings, const liberty::KitHeader& header,
                                     const std::vector<std::string>& cells, spice::Runner& runner,
                                     const std::filesystem::path& grids) {
    auto records = prepare_cells(settings, cells, runner);

    // Table decks per arc group and side state over the cell's grid, 24 points a deck so that a refined grid
    // spreads over the workers; each deck still loads the models once for 48 transients
    constexpr std::size_t chunk = 24;
    std::vector<PointRequest> requests;
    for (std::size_t c = 0; c < cells.size(); ++c) {
        records[c].grid = cell_grid(header, cells[c], grids);
        requests.push_back({c, grid_points(records[c].grid)});
        std::size_t parts = (requests.back().points.size() + chunk - 1) / chunk;
        for (const auto& group : records[c].groups)
            records[c].decks += static_cast<int>(group.side_states.size() * parts);
    }
    auto measured = run_points(settings, header, records, requests, runner, chunk, "table");
    measure_pins(settings, header, records, measured, runner);

    // Assemble each cell's model
    for (std::size_t c = 0; c < cells.size(); ++c) {
        auto& record = records[c];
        const Grid& grid = record.grid;
        std::size_t rows = grid.slews_ns.size(), columns = grid.loads_pf.size();
        liberty::CellModel& model = record.model;
        model.name = cells[c];
        model.area = liberty::lef_area(settings.kit_lef(), cells[c]);
        model.pg_pins = liberty::sky130_hd_pg_pins();

        // Leakage per input vector
        double total = 0;
        for (unsigned vector = 0; vector < record.leakage_nw.size(); ++vector) {
            SideState state;
            for (std::size_t k = 0; k < record.truth.inputs.size(); ++k)
                state[record.truth.inputs[k]] = (vector >> k) & 1u;
            model.leakage_power.push_back({record.leakage_nw[vector], when_text(state)});
            total += record.leakage_nw[vector];
        }
        model.cell_leakage_power = total / record.leakage_nw.size();

        liberty::OutputPin output;
        output.name = record.netlist.outputs[0];
        output.function = record.function;
        output.max_capacitance = grid.loads_pf.back();

        for (std::size_t g = 0; g < record.groups.size(); ++g) {
            const ArcGroup& group = record.groups[g];
            const GroupPoints& values = measured[c][g];
            liberty::Table2 empty{grid.slews_ns, grid.loads_pf,
                                  std::vector<std::vector<double>>(rows, std::vector<double>(columns, 0.0))};
            liberty::Table2 rise_delay = empty, fall_delay = empty, rise_transition = empty, fall_transition = empty;
            for (std::size_t i = 0; i < rows; ++i) {
                for (std::size_t j = 0; j < columns; ++j) {
                    const ArcValues& kept = values.slowest[i * columns + j];
                    rise_delay.values[i][j] = kept.rise.delay;
                    fall_delay.values[i][j] = kept.fall.delay;
                    rise_transition.values[i][j] = kept.rise.transition;
                    fall_transition.values[i][j] = kept.fall.transition;
                }
            }

            liberty::TimingArc arc;
            arc.related_pin = group.related_pin;
            arc.timing_sense = sense_name(group.sense);
            arc.cell_rise = liberty::TimingTable{grid.template_name, rise_delay};
            arc.cell_fall = liberty::TimingTable{grid.template_name, fall_delay};
            arc.rise_transition = liberty::TimingTable{grid.template_name, rise_transition};
            arc.fall_transition = liberty::TimingTable{grid.template_name, fall_transition};
            output.timing.push_back(arc);
        }

        for (const auto& input : record.netlist.inputs) {
            auto found = std::find_if(record.pins.begin(), record.pins.end(),
                                      [&](const PinMethods& pin) { return pin.pin == input; });
            if (found == record.pins.end())
                throw RunError("cell " + cells[c] + " input " + input + " switches no arc");
            const PinCapacitance& capacitance = found->methods.at(static_cast<std::size_t>(written_method));
            liberty::InputPin pin;
            pin.name = input;
            pin.rise_capacitance = capacitance.rise;
            pin.fall_capacitance = capacitance.fall;
            pin.capacitance = capacitance.mean;
            pin.max_transition = grid.slews_ns.back();
            model.inputs.push_back(pin);
        }
        model.outputs.push_back(output);
    }
    return records;
}

}  // namespace apex::cell
