// Aged netlists: gate-series sources of each transistor's mean threshold shift
#include "cell/aged.h"

#include "cell/netlist.h"
#include "common/error.h"
#include "common/files.h"
#include "common/text.h"
#include "device/devices.h"
#include "device/idvg.h"
#include "liberty/library.h"
#include "spice/deck.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <limits>
#include <map>
#include <set>
#include <sstream>

namespace apex::cell {

namespace {

char head_of(const std::string& word) {
    return static_cast<char>(std::toupper(static_cast<unsigned char>(word[0])));
}

// A transistor's size in um, which must be there and above 0
double transistor_size(const std::vector<std::string>& words, const std::string& key, const std::string& where) {
    double value = 0;
    try {
        value = size_um(words, key);
    } catch (const InputError& error) {
        throw InputError(where + ": " + error.what());
    }
    if (value == 0)
        throw InputError(where + ": the transistor has no " + key + "=");
    if (!(value > 0))
        throw InputError(where + ": the size " + key + " must be above 0");
    return value;
}

// Inner gate node of a transistor, which no net of the cell may already use
std::string inner_node(const std::string& transistor) {
    return "aged_gate_" + transistor;
}

double distance(double ratio) {
    return ratio > 0 ? std::fabs(std::log(ratio)) : std::numeric_limits<double>::infinity();
}

}  // namespace

std::map<std::string, DeviceLaw> device_laws(const std::vector<defect::FittedLaw>& laws,
                                             const std::set<std::string>& devices,
                                             const std::filesystem::path& source) {
    std::map<std::string, DeviceLaw> out;
    for (const auto& name : devices) {
        const auto& known = device::find_device(name);
        const auto& fitted = defect::recovered_law(laws, name, "nominal", source);
        DeviceLaw law;
        law.device = name;
        law.shift = fitted.shift;
        law.n0 = fitted.count.n0;
        law.width_um = known.width_um;
        law.length_um = known.length_um;
        law.pmos = known.pmos;
        out[name] = law;
    }
    return out;
}

std::string shift_parameter(const std::string& transistor) {
    return "sh_" + transistor;
}

AgedNetlist aged_netlist(const std::string& text, const std::string& where,
                         const std::map<std::string, DeviceLaw>& laws, const std::string& generator,
                         bool parametric) {
    std::istringstream in(text);
    std::ostringstream out;
    AgedNetlist aged;
    std::set<std::string> words_seen;
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);) {
        lines.push_back(line);
        for (const auto& word : words_of(line))
            words_seen.insert(word);
    }

    // Title first, then the generator's note
    const std::string note = std::string("* aged: every gate behind a source of its transistor's ") +
                             (parametric ? "threshold shift parameter, " : "mean threshold shift, ") + generator +
                             "\n";
    bool titled = false;
    bool inside = false;
    for (std::size_t n = 0; n < lines.size(); ++n) {
        const std::string& line = lines[n];
        std::string place = where + ":" + std::to_string(n + 1);
        auto words = words_of(line);
        if (words.empty() || words[0][0] == '*') {
            out << line << "\n";
            if (!titled && !words.empty()) {
                out << note;
                titled = true;
            }
            continue;
        }
        std::string head = lowercase(words[0]);
        if (head == ".subckt" || head == ".ends") {
            if (!titled) {
                out << note;
                titled = true;
            }
            inside = head == ".subckt";
            out << line << "\n";
            continue;
        }
        if (!inside)
            throw InputError(place + ": '" + line + "' stands outside the subcircuit");
        char kind = head_of(words[0]);
        if (kind == 'C') {
            out << line << "\n";
            continue;
        }
        if (kind != 'X' && kind != 'M')
            throw InputError(place + ": cannot place '" + line + "'; an extracted cell holds transistors and capacitors");
        if (words.size() < 6)
            throw InputError(place + ": the transistor line '" + line + "' is short");
        auto law = laws.find(words[5]);
        if (law == laws.end())
            throw InputError(place + ": no fitted law of " + words[5] + " for " + words[0]);
        std::string node = inner_node(words[0]);
        if (words_seen.count(node))
            throw InputError(place + ": the node " + node + " is already in the netlist");

        // Shift of the transistor's area
        AgedTransistor transistor;
        transistor.name = words[0];
        transistor.model = words[5];
        double area = transistor_size(words, "w", place) * transistor_size(words, "l", place);
        transistor.area_ratio = area / (law->second.width_um * law->second.length_um);
        auto shift = defect::transistor_shift(law->second.shift, law->second.n0, transistor.area_ratio);
        transistor.mean_v = shift.mean;
        transistor.sigma_v = std::sqrt(shift.variance);
        aged.transistors.push_back(transistor);

        // Gate behind its source
        std::string gate = words[2];
        words[2] = node;
        std::string moved;
        for (const auto& word : words)
            moved += (moved.empty() ? "" : " ") + word;
        device::Device device{law->second.device, law->second.width_um, law->second.length_um, 0, law->second.pmos};
        out << moved << "\n";
        if (parametric)
            out << "Vaged_" << words[0] << " " << gate << " " << node << " dc {" << (device.pmos ? "-" : "")
                << shift_parameter(words[0]) << "}\n";
        else
            out << device::gate_series_source("aged_" + words[0], gate, node, device, shift.mean);
    }
    if (aged.transistors.empty())
        throw InputError(where + " holds no transistor");
    aged.text = out.str();
    return aged;
}

namespace {

// Transistors and sources of a netlist, and how often each node appears
struct NetlistLines {
    std::vector<std::vector<std::string>> transistors;
    struct Source {
        std::string outer;
        double value = 0;
        int count = 0;
    };
    std::map<std::string, Source> sources;   // by the node that each drives
    std::map<std::string, int> uses;         // node to its terminal count
};

NetlistLines read_lines(const std::filesystem::path& path, const std::string& what) {
    if (!std::filesystem::is_regular_file(path))
        throw InputError(what + " " + path.string() + " is missing");
    std::istringstream in(read_file(path));
    NetlistLines lines;
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        std::string place = path.string() + ":" + std::to_string(number);
        auto words = words_of(line);
        if (words.empty() || words[0][0] == '*' || words[0][0] == '.')
            continue;
        char kind = head_of(words[0]);
        if (kind == 'V') {
            // Vname outer inner dc value
            if (words.size() != 5 || lowercase(words[3]) != "dc")
                throw InputError(place + ": expected 'Vname net gate dc value', not '" + line + "'");
            const char* start = words[4].c_str();
            char* end = nullptr;
            double value = std::strtod(start, &end);
            if (end == start || *end != '\0' || !std::isfinite(value))
                throw InputError(place + ": the source value '" + words[4] + "' is no number");
            auto& source = lines.sources[words[2]];
            source.outer = words[1];
            source.value = value;
            ++source.count;
            ++lines.uses[words[1]];
            ++lines.uses[words[2]];
        } else if (kind == 'X' || kind == 'M') {
            if (words.size() < 6)
                throw InputError(place + ": the transistor line '" + line + "' is short");
            lines.transistors.push_back(words);
            for (std::size_t w = 1; w <= 4; ++w)
                ++lines.uses[words[w]];
        } else if (kind == 'C') {
            if (words.size() < 4)
                throw InputError(place + ": the capacitor line '" + line + "' is short");
            ++lines.uses[words[1]];
            ++lines.uses[words[2]];
        } else {
            throw InputError(place + ": cannot read '" + line + "'");
        }
    }
    if (lines.transistors.empty())
        throw InputError(what + " " + path.string() + " holds no transistor");
    return lines;
}

}  // namespace

std::vector<AppliedShift> read_applied_shifts(const std::filesystem::path& aged, const std::filesystem::path& fresh) {
    auto written = read_lines(aged, "aged netlist");
    auto extracted = read_lines(fresh, "extracted netlist");
    std::map<std::string, const std::vector<std::string>*> by_name;
    for (const auto& words : written.transistors)
        by_name[words[0]] = &words;

    std::vector<AppliedShift> shifts;
    std::set<std::string> matched;
    for (const auto& words : extracted.transistors) {
        AppliedShift shift{words[0], words[5], 0, ""};
        auto found = by_name.find(words[0]);
        if (found == by_name.end()) {
            shift.problem = "the aged netlist lacks it";
            shifts.push_back(shift);
            continue;
        }
        matched.insert(words[0]);
        const auto& aged_words = *found->second;

        // Same terminals but the gate, same model and parameters
        bool same = aged_words.size() == words.size();
        for (std::size_t w = 0; same && w < words.size(); ++w)
            if (w != 2 && aged_words[w] != words[w])
                same = false;
        const std::string& node = aged_words[2];
        auto source = written.sources.find(node);
        if (!same)
            shift.problem = "its terminals, model or sizes differ from the extracted line";
        else if (source == written.sources.end())
            shift.problem = "no source drives its gate";
        else if (source->second.count != 1)
            shift.problem = "more than one source drives its gate";
        else if (source->second.outer != words[2])
            shift.problem = "its source hangs from " + source->second.outer + ", not from " + words[2];
        else if (written.uses.at(node) != 2 || extracted.uses.count(node))
            shift.problem = "its gate node " + node + " is not its own";
        else {
            // V(outer) - V(inner) is the shift of an nfet and minus the shift of a pfet
            bool pmos = device::find_device(words[5]).pmos;
            shift.shift_v = pmos ? -source->second.value : source->second.value;
        }
        shifts.push_back(shift);
    }
    for (const auto& words : written.transistors)
        if (!matched.count(words[0]))
            shifts.push_back({words[0], words[5], 0, "the extracted netlist lacks it"});
    return shifts;
}

std::string aged_sources_note(const std::vector<std::filesystem::path>& netlists) {
    std::string note = "aged netlists";
    for (const auto& path : netlists)
        note += " " + path.filename().string() + " sha256 " + sha256_hex(read_file(path));
    return note;
}

void check_aged_sources(const std::filesystem::path& library, const std::filesystem::path& folder) {
    if (!std::filesystem::is_regular_file(library))
        throw InputError("library " + library.string() + " is missing; make derate writes it");
    std::istringstream in(read_file(library));
    std::string first;
    std::getline(in, first);
    auto at = first.find("aged netlists ");
    if (first.rfind("/*", 0) != 0 || at == std::string::npos)
        throw InputError(library.string() + ":1: the header names no aged netlist that the library comes from");
    auto words = words_of(first.substr(at + std::string("aged netlists ").size()));
    std::size_t checked = 0;
    for (std::size_t w = 0; w + 2 < words.size() && words[w + 1] == "sha256"; w += 3) {
        auto path = folder / words[w];
        if (!std::filesystem::is_regular_file(path))
            throw InputError(library.string() + " comes from " + path.string() + ", which is missing");
        if (sha256_hex(read_file(path)) != words[w + 2])
            throw InputError(library.string() + " was characterized from another " + path.string() +
                             "; run make derate again");
        ++checked;
    }
    if (checked == 0)
        throw InputError(library.string() + ":1: the header names no aged netlist that the library comes from");
}

double ShiftRatio::ratio() const {
    if (!(expected_v > 0))
        throw RunError(what + ": the expected shift must be above 0, not " + spice::number(expected_v));
    return applied_v > 0 ? applied_v / expected_v : 0.0;
}

const ShiftRatio& furthest_ratio(const std::vector<ShiftRatio>& ratios) {
    if (ratios.empty())
        throw RunError("no shift to compare");
    const ShiftRatio* worst = &ratios.front();
    for (const auto& entry : ratios)
        if (distance(entry.ratio()) > distance(worst->ratio()))
            worst = &entry;
    return *worst;
}

std::map<std::string, std::vector<double>> change_ratios(const UnseenResult& fresh, const UnseenResult& aged,
                                                        double floor_ns) {
    auto key = [](const UnseenEntry& entry) {
        return entry.cell + "|" + entry.arc + "|" + entry.table + "|" + spice::number(entry.point.slew_ns) + "|" +
               spice::number(entry.point.load_pf);
    };
    // Cells left out of the aged library have no aged points
    std::set<std::string> aged_cells;
    for (const auto& entry : aged.entries)
        aged_cells.insert(entry.cell);
    std::map<std::string, const UnseenEntry*> before;
    std::size_t defaults = 0;
    for (const auto& entry : fresh.entries)
        if (aged_cells.count(entry.cell)) {
            before[key(entry)] = &entry;
            defaults += entry.when.empty();
        }
    std::size_t aged_defaults = std::count_if(aged.entries.begin(), aged.entries.end(),
                                              [](const UnseenEntry& entry) { return entry.when.empty(); });
    if (defaults != aged_defaults)
        throw RunError("the fresh check holds " + std::to_string(defaults) + " points of the aged cells' default "
                       "groups and the aged one " + std::to_string(aged_defaults));

    // A conditional group left out of one library has no points to pair in the other
    std::map<std::string, std::vector<double>> ratios;
    std::size_t counted = 0;
    for (const auto& entry : aged.entries) {
        auto found = before.find(key(entry));
        if (found == before.end() && !entry.when.empty())
            continue;
        if (found == before.end())
            throw RunError("the fresh check lacks the aged point " + entry.cell + " " + entry.arc + " " + entry.table +
                           " at " + spice::number(entry.point.slew_ns) + " ns and " +
                           spice::number(entry.point.load_pf) + " pF");
        double direct = entry.direct_ns - found->second->direct_ns;
        if (std::fabs(direct) < floor_ns)
            continue;
        ratios[entry.table].push_back((entry.table_ns - found->second->table_ns) / direct);
        ++counted;
    }
    if (counted == 0)
        throw RunError("no unseen point changes by " + spice::number(floor_ns * 1e3) + " ps from fresh to aged");
    return ratios;
}

std::vector<GapRow> gap_rows(const std::vector<device::GuardPoint>& points, double applied_v, double vdd) {
    const device::GuardPoint* at_vdd = nullptr;
    for (const auto& point : points) {
        if (!point.has_gm || !(point.direct_gm > 0))
            throw RunError(point.device + " at " + point.bias + ": the gap needs a gm above 0 at every bias");
        if (std::fabs(point.vs - vdd) < 1e-9)
            at_vdd = &point;
    }
    if (!at_vdd)
        throw RunError("the gap needs a point at Vdd = " + spice::number(vdd) + " V");

    std::vector<GapRow> rows;
    for (const auto& point : points) {
        GapRow row;
        row.device = point.device;
        row.bias = point.bias;
        row.vs = point.vs;
        row.applied_v = applied_v;
        row.delta_id = point.direct_delta;
        row.gm = point.direct_gm;
        row.inferred_vs = point.direct_delta / point.direct_gm;
        row.inferred_vdd = at_vdd->direct_delta / at_vdd->direct_gm;
        rows.push_back(row);
    }
    return rows;
}

double largest_change(const std::vector<double>& changes) {
    if (changes.empty())
        throw RunError("no change to rank");
    double worst = changes.front();
    for (double change : changes)
        if (std::fabs(change) > std::fabs(worst))
            worst = change;
    return worst;
}

std::vector<std::string> one_sided_groups(const std::vector<liberty::LibraryCell>& fresh,
                                          const std::vector<liberty::LibraryCell>& aged) {
    auto named = [](const std::vector<liberty::LibraryCell>& cells) {
        std::map<std::string, std::set<std::string>> groups;
        for (const auto& cell : cells)
            for (const auto& arc : cell.arcs)
                if (!arc.when.empty())
                    groups[cell.name].insert(arc.related_pin + " " + arc.timing_sense + " when " + arc.when);
                else
                    groups[cell.name];
        return groups;
    };
    auto before = named(fresh), after = named(aged);
    std::vector<std::string> lonely;
    for (const auto& [cell, groups] : before) {
        auto other = after.find(cell);
        if (other == after.end())
            continue;
        for (const auto& group : groups)
            if (!other->second.count(group))
                lonely.push_back(cell + " " + group + " (fresh only)");
        for (const auto& group : other->second)
            if (!groups.count(group))
                lonely.push_back(cell + " " + group + " (aged only)");
    }
    return lonely;
}

std::vector<ArcChange> arc_changes(const std::vector<liberty::LibraryCell>& fresh,
                                   const std::vector<liberty::LibraryCell>& aged) {
    const double percent_floor_ns = 0.040;
    auto median = [](std::vector<double> values) {
        std::sort(values.begin(), values.end());
        std::size_t n = values.size();
        return n % 2 ? values[n / 2] : (values[n / 2 - 1] + values[n / 2]) / 2;
    };
    auto same_kind = [](const liberty::LibraryArc& a, const liberty::LibraryArc& b) {
        return a.output == b.output && a.related_pin == b.related_pin && a.timing_sense == b.timing_sense &&
               a.when == b.when;
    };

    std::vector<ArcChange> changes;
    for (const auto& cell : fresh) {
        auto aged_cell = std::find_if(aged.begin(), aged.end(),
                                      [&](const liberty::LibraryCell& other) { return other.name == cell.name; });
        if (aged_cell == aged.end())
            continue;
        for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
            const auto& arc = cell.arcs[a];

            // The aged arc of the same kind and the same place among its kind
            auto order = std::count_if(cell.arcs.begin(), cell.arcs.begin() + a,
                                       [&](const liberty::LibraryArc& other) { return same_kind(arc, other); });
            const liberty::LibraryArc* aged_arc = nullptr;
            for (const auto& other : aged_cell->arcs)
                if (same_kind(arc, other) && order-- == 0) {
                    aged_arc = &other;
                    break;
                }
            // A conditional group may be left out of either library on its own
            if (!aged_arc && !arc.when.empty())
                continue;
            if (!aged_arc)
                throw RunError("the aged library's " + cell.name + " has no " + arc.timing_sense + " arc from " +
                               arc.related_pin);

            // Each output edge from its delay and slew tables
            for (const auto& [edge, delay, slew] : {std::tuple{"rise", "cell_rise", "rise_transition"},
                                                    std::tuple{"fall", "cell_fall", "fall_transition"}}) {
                ArcChange change;
                change.cell = cell.name;
                change.related_pin = arc.related_pin;
                change.sense = arc.timing_sense;
                change.when = arc.when;
                change.edge = edge;
                for (bool is_delay : {true, false}) {
                    const char* table = is_delay ? delay : slew;
                    auto before = arc.tables.find(table);
                    auto after = aged_arc->tables.find(table);
                    if (before == arc.tables.end() || after == aged_arc->tables.end())
                        throw RunError(cell.name + " " + arc.related_pin + ": " + table + " is missing in a library");
                    if (before->second.index_1 != after->second.index_1 ||
                        before->second.index_2 != after->second.index_2)
                        throw RunError(cell.name + " " + arc.related_pin + ": " + table +
                                       " lies on other axes in the aged library");
                    std::vector<double> relative, over_floor, absolute;
                    for (std::size_t i = 0; i < before->second.values.size(); ++i)
                        for (std::size_t j = 0; j < before->second.values[i].size(); ++j) {
                            double was = before->second.values[i][j];
                            double now = after->second.values[i][j];
                            if (was == 0)
                                throw RunError(cell.name + " " + arc.related_pin + ": " + table + " holds 0");
                            relative.push_back((now - was) / std::fabs(was) * 100);
                            absolute.push_back((now - was) * 1e3);
                            if (std::fabs(was) >= percent_floor_ns)
                                over_floor.push_back(relative.back());
                        }
                    double worst_pct = over_floor.empty() ? std::nan("") : largest_change(over_floor);
                    if (is_delay) {
                        change.delay_median_pct = median(relative);
                        change.delay_worst_pct = worst_pct;
                        change.delay_worst_ps = largest_change(absolute);
                        change.points = relative.size();
                    } else {
                        change.slew_median_pct = median(relative);
                        change.slew_worst_pct = worst_pct;
                        change.slew_worst_ps = largest_change(absolute);
                    }
                }
                changes.push_back(change);
            }
        }
    }
    return changes;
}

}  // namespace apex::cell
