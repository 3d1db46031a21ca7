// Cell characterization
#include "cell/characterize.h"

#include "cell/truth.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/lef.h"
#include "spice/fields.h"

#include "common/toml_file.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <tuple>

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

// The default group of the arc group that a conditional group belongs to, or null
const liberty::TimingArc* default_of(const liberty::OutputPin& pin, const liberty::TimingArc& conditional) {
    const liberty::TimingArc* found = nullptr;
    for (const auto& arc : pin.timing)
        if (arc.when.empty() && arc.related_pin == conditional.related_pin &&
            arc.timing_sense == conditional.timing_sense)
            found = &arc;
    return found;
}

// Largest amount by which a table lies above another on the same axes
double excess(const liberty::Table2& own, const liberty::Table2& slowest) {
    double largest = 0;
    for (std::size_t i = 0; i < own.values.size(); ++i)
        for (std::size_t j = 0; j < own.values[i].size(); ++j)
            largest = std::max(largest, own.values[i][j] - slowest.values.at(i).at(j));
    return largest;
}

// (largest - smallest) / largest in %
double spread(const std::vector<double>& values) {
    auto [low, high] = std::minmax_element(values.begin(), values.end());
    return (*high - *low) / *high * 100;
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

std::vector<TimingGroup> timing_groups(const std::vector<ArcGroup>& groups) {
    std::vector<TimingGroup> timings;
    for (std::size_t g = 0; g < groups.size(); ++g) {
        timings.push_back({g, -1});
        if (groups[g].side_states.size() > 1)
            for (std::size_t s = 0; s < groups[g].side_states.size(); ++s)
                timings.push_back({g, static_cast<int>(s)});
    }
    return timings;
}

std::string timing_group_name(const std::vector<ArcGroup>& groups, const TimingGroup& timing) {
    const ArcGroup& group = groups.at(timing.group);
    std::string name = group.related_pin + " " + sense_name(group.sense);
    if (timing.state >= 0)
        name += " when " + when_text(group.side_states.at(static_cast<std::size_t>(timing.state)));
    return name;
}

ArcValues timing_values(const GroupPoints& values, const ArcGroup& group, int state, std::size_t p) {
    if (state < 0)
        return values.slowest.at(p);
    const auto& own = values.states.at(static_cast<std::size_t>(state));
    if (own.empty())
        throw RunError("side state " + std::to_string(state) + " of " + group.related_pin + " was not simulated");
    return output_edges(own.at(p), group.sense);
}

void check_default_groups(const liberty::CellModel& cell) {
    for (const auto& pin : cell.outputs)
        for (const auto& conditional : pin.timing) {
            if (conditional.when.empty())
                continue;
            std::string name = cell.name + " " + conditional.related_pin + " " + conditional.timing_sense;
            const liberty::TimingArc* found = default_of(pin, conditional);
            if (!found)
                throw RunError(name + " when " + conditional.when + " has no default timing group");
            for (const auto& [table, slow, own] :
                 {std::tuple{"cell_rise", &found->cell_rise, &conditional.cell_rise},
                  std::tuple{"cell_fall", &found->cell_fall, &conditional.cell_fall}}) {
                if (!*slow || !*own)
                    throw RunError(name + ": a default or conditional timing group lacks " + table);
                const liberty::Table2& a = (*slow)->table;
                const liberty::Table2& b = (*own)->table;
                if (a.index_1 != b.index_1 || a.index_2 != b.index_2)
                    throw RunError(name + " when " + conditional.when + ": " + table + " lies on other axes");
                for (std::size_t i = 0; i < a.values.size(); ++i)
                    for (std::size_t j = 0; j < a.values[i].size(); ++j)
                        if (a.values[i][j] < b.values.at(i).at(j))
                            throw RunError(name + ": default " + table + " " + liberty::format_number(a.values[i][j]) +
                                           " ns at " + liberty::format_number(a.index_1[i]) + " ns, " +
                                           liberty::format_number(a.index_2[j]) + " pF is below " +
                                           liberty::format_number(b.values[i][j]) + " ns when " + conditional.when);
            }
        }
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
        if (!request.states.empty() && request.group < 0)
            throw RunError("a point request names side states of no one arc group of " + record.netlist.name);
        for (std::size_t g = 0; g < record.groups.size(); ++g) {
            if (request.group >= 0 && static_cast<std::size_t>(request.group) != g)
                continue;
            const ArcGroup& group = record.groups[g];
            bool positive = group.sense == Sense::positive_unate;
            for (std::size_t state : request.states)
                if (state >= group.side_states.size())
                    throw RunError("a point request names side state " + std::to_string(state) + " of " +
                                   record.netlist.name + " " + group.related_pin + ", which has " +
                                   std::to_string(group.side_states.size()));
            for (std::size_t s = 0; s < group.side_states.size(); ++s) {
                if (!request.states.empty() &&
                    std::find(request.states.begin(), request.states.end(), s) == request.states.end())
                    continue;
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
            GroupPoints values{std::vector<std::vector<StateValues>>(states), {}};
            for (std::size_t s = 0; s < states; ++s) {
                const auto& only = requests[r].states;
                if (only.empty() || std::find(only.begin(), only.end(), s) != only.end())
                    values.states[s].resize(count);
            }
            out[r].push_back(values);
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
                    if (state.empty())
                        continue;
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

std::string conditional_section(const std::vector<CellRecord>& records, const liberty::KitHeader& header) {
    std::ostringstream out;
    out << "## Conditional timing groups\n\n"
        << "An arc group that more than one side state sensitizes has, besides its default group (the slowest state "
        << "at every point), one timing group per side state under `when` and `sdf_cond`, from the same table runs. "
        << "Delays are interpolated from the characterized tables at the kit's middle point, the middle value of each "
        << "of the kit's axes. The spread is (slowest - fastest) / slowest over the states of one arc group. The "
        << "default group carries the slowest state's own transition, so a faster state's transition can lie above "
        << "it, and OpenSTA without case analysis hands on the largest transition of every group of an arc. The last "
        << "two columns give the largest such excess over the grid's points.\n\n"
        << "| Cell | Arc | when | sdf_cond | Middle point | cell_rise (ps) | cell_fall (ps) "
        << "| Rise transition over the default's (ps) | Fall transition over the default's (ps) |\n"
        << "| --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
    std::ostringstream spreads;
    spreads << "| Cell | Arc | States | cell_rise spread (%) | cell_fall spread (%) |\n"
            << "| --- | --- | --- | --- | --- |\n";
    bool any = false;
    for (const auto& record : records) {
        const liberty::CellAxes* axes = header.find_cell(record.netlist.name);
        if (axes == nullptr || axes->index_1.empty() || axes->index_2.empty())
            throw RunError("kit header has no axes for " + record.netlist.name);
        Point middle{axes->index_1[axes->index_1.size() / 2], axes->index_2[axes->index_2.size() / 2]};
        std::string where = formatted("%.4g", middle.slew_ns) + " ns, " + formatted("%.4g", middle.load_pf) + " pF";
        for (const auto& pin : record.model.outputs)
            for (const auto& group : record.groups) {
                std::string arc = group.related_pin + " " + sense_name(group.sense);
                std::vector<double> rises, falls;
                for (const auto& timing : pin.timing) {
                    if (timing.when.empty() || timing.related_pin != group.related_pin ||
                        timing.timing_sense != sense_name(group.sense))
                        continue;
                    double rise = timing.cell_rise->table.lookup(middle.slew_ns, middle.load_pf);
                    double fall = timing.cell_fall->table.lookup(middle.slew_ns, middle.load_pf);
                    rises.push_back(rise);
                    falls.push_back(fall);

                    // Largest transition above the default group's
                    const liberty::TimingArc* base = default_of(pin, timing);
                    if (!base)
                        throw RunError(record.netlist.name + " " + arc + " has no default timing group");
                    out << "| " << record.netlist.name << " | " << arc << " | `" << timing.when << "` | `"
                        << timing.sdf_cond << "` | " << where << " | " << formatted("%.2f", rise * 1e3) << " | "
                        << formatted("%.2f", fall * 1e3) << " | "
                        << formatted("%.2f", excess(timing.rise_transition->table, base->rise_transition->table) * 1e3)
                        << " | "
                        << formatted("%.2f", excess(timing.fall_transition->table, base->fall_transition->table) * 1e3)
                        << " |\n";
                }
                if (rises.empty())
                    continue;
                any = true;
                spreads << "| " << record.netlist.name << " | " << arc << " | " << rises.size() << " | "
                        << formatted("%.1f", spread(rises)) << " | " << formatted("%.1f", spread(falls)) << " |\n";
            }
    }
    if (!any)
        return "## Conditional timing groups\n\nNo arc group of these cells is sensitized by more than one side "
               "state.\n";
    out << "\n" << spreads.str();
    return out.str();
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

        // Default groups hold the slowest side state; an arc that several states sensitize adds one group each
        for (const TimingGroup& timing : timing_groups(record.groups)) {
            const ArcGroup& group = record.groups[timing.group];
            const GroupPoints& values = measured[c][timing.group];
            liberty::Table2 empty{grid.slews_ns, grid.loads_pf,
                                  std::vector<std::vector<double>>(rows, std::vector<double>(columns, 0.0))};
            liberty::Table2 rise_delay = empty, fall_delay = empty, rise_transition = empty, fall_transition = empty;
            for (std::size_t i = 0; i < rows; ++i) {
                for (std::size_t j = 0; j < columns; ++j) {
                    ArcValues kept = timing_values(values, group, timing.state, i * columns + j);
                    rise_delay.values[i][j] = kept.rise.delay;
                    fall_delay.values[i][j] = kept.fall.delay;
                    rise_transition.values[i][j] = kept.rise.transition;
                    fall_transition.values[i][j] = kept.fall.transition;
                }
            }

            liberty::TimingArc arc;
            arc.related_pin = group.related_pin;
            arc.timing_sense = sense_name(group.sense);
            if (timing.state >= 0) {
                const SideState& state = group.side_states[static_cast<std::size_t>(timing.state)];
                arc.when = when_text(state);
                arc.sdf_cond = sdf_cond_text(state);
            }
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
        check_default_groups(model);
    }
    return records;
}

}  // namespace apex::cell
