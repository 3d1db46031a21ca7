// Aged delay sigma
#include "cell/sigma.h"

#include "cell/unseen.h"
#include "common/error.h"
#include "common/files.h"
#include "common/text.h"
#include "defect/laws.h"
#include "device/devices.h"
#include "spice/deck.h"
#include "spice/fields.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>
#include <sstream>

namespace apex::cell {

namespace {

const char* vectors_header = "cell,sample,transistor,mean_v,sigma_v,shift_v";
const char* sensitivities_header =
    "cell,related_pin,sense,when,slew_ns,load_pf,table,group,in_tables,base_ns,per_member_ns_per_v";

std::string joined(const std::vector<std::string>& words, const std::string& separator) {
    std::string out;
    for (const auto& word : words)
        out += (out.empty() ? "" : separator) + word;
    return out;
}

std::vector<std::string> words_between(const std::string& text, char separator) {
    std::vector<std::string> words;
    for (const auto& word : split_fields(text, separator))
        if (!word.empty())
            words.push_back(word);
    return words;
}

// A finite number filling the whole field
double field_number(const std::string& text, const std::string& where) {
    const char* start = text.c_str();
    char* end = nullptr;
    double value = std::strtod(start, &end);
    if (text.empty() || end == start || *end != '\0' || !std::isfinite(value))
        throw InputError(where + ": '" + text + "' is not a finite number");
    return value;
}

std::size_t table_index(const std::string& table, const std::string& where) {
    const auto& names = table_names();
    auto found = std::find(names.begin(), names.end(), table);
    if (found == names.end())
        throw InputError(where + ": no table named '" + table + "'");
    return static_cast<std::size_t>(found - names.begin());
}

// Lines of a CSV file after its comments, with the header checked
struct CsvLines {
    std::vector<std::vector<std::string>> rows;
    std::vector<std::string> places;
};

CsvLines read_csv_lines(const std::filesystem::path& path, const std::string& header, std::size_t fields) {
    if (!std::filesystem::is_regular_file(path))
        throw InputError(path.string() + " is missing");
    std::istringstream in(read_file(path));
    CsvLines lines;
    bool headed = false;
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        std::string place = path.string() + ":" + std::to_string(number);
        if (line.empty() || line[0] == '#')
            continue;
        if (!headed) {
            if (line != header)
                throw InputError(place + ": expected the header '" + header + "'");
            headed = true;
            continue;
        }
        auto row = split_fields(line);
        if (row.size() != fields)
            throw InputError(place + ": expected " + std::to_string(fields) + " fields, not " +
                             std::to_string(row.size()));
        lines.rows.push_back(row);
        lines.places.push_back(place);
    }
    if (lines.rows.empty())
        throw InputError(path.string() + " holds no row");
    return lines;
}

std::size_t axis_index(const std::vector<double>& axis, double value) {
    for (std::size_t k = 0; k < axis.size(); ++k)
        if (std::fabs(axis[k] - value) <= 1e-9 * std::max(std::fabs(value), 1e-30))
            return k;
    return axis.size();
}

}  // namespace

std::string SymmetryGroup::name() const {
    return joined(members, "+");
}

std::vector<SymmetryGroup> symmetry_groups(const CellNetlist& netlist) {
    std::vector<SymmetryGroup> groups;
    for (const auto& transistor : netlist.transistors) {
        std::string low = std::min(transistor.drain, transistor.source);
        std::string high = std::max(transistor.drain, transistor.source);
        auto same = [&](const SymmetryGroup& group) {
            return group.model == transistor.model && group.gate == transistor.gate && group.channel_low == low &&
                   group.channel_high == high && group.width == transistor.width && group.length == transistor.length;
        };
        auto found = std::find_if(groups.begin(), groups.end(), same);
        if (found != groups.end()) {
            found->members.push_back(transistor.name);
            continue;
        }
        SymmetryGroup group;
        group.model = transistor.model;
        group.gate = transistor.gate;
        group.channel_low = low;
        group.channel_high = high;
        group.width = transistor.width;
        group.length = transistor.length;
        group.pmos = device::find_device(transistor.model).pmos;
        group.members = {transistor.name};
        groups.push_back(group);
    }
    return groups;
}

bool conducts(const SymmetryGroup& group, const SideState& state) {
    for (const auto& [pin, level] : state)
        if (node_of(pin) == node_of(group.gate))
            return group.pmos ? level == 0 : level == 1;
    return true;
}

std::size_t ShiftVectors::index(const std::string& transistor) const {
    auto found = std::find(transistors.begin(), transistors.end(), transistor);
    if (found == transistors.end())
        throw RunError("the shift vectors of " + cell + " have no transistor " + transistor);
    return static_cast<std::size_t>(found - transistors.begin());
}

ShiftVectors draw_vectors(const std::string& cell, const std::vector<AgedTransistor>& transistors,
                          const std::map<std::string, DeviceLaw>& laws, std::size_t count, std::uint64_t seed) {
    ShiftVectors vectors;
    vectors.cell = cell;
    for (const auto& transistor : transistors) {
        vectors.transistors.push_back(transistor.name);
        vectors.means.push_back(transistor.mean_v);
        vectors.sigmas.push_back(transistor.sigma_v);
    }
    vectors.shifts.assign(count, std::vector<double>(transistors.size()));
    for (std::size_t k = 0; k < transistors.size(); ++k) {
        const AgedTransistor& transistor = transistors[k];
        auto law = laws.find(transistor.model);
        if (law == laws.end())
            throw RunError("no law of " + transistor.model + " for " + cell + " " + transistor.name);
        double scale = transistor.area_ratio;
        for (std::size_t sample = 0; sample < count; ++sample) {
            auto engine = defect::stream(seed, "sigma/" + cell + "/" + transistor.name + "/" + std::to_string(sample));
            unsigned defects = defect::poisson(engine, law->second.n0 * scale);
            double shift = 0;
            for (unsigned d = 0; d < defects; ++d)
                shift += law->second.shift.sample(engine) / scale;
            vectors.shifts[sample][k] = shift;
        }
    }
    return vectors;
}

void check_same_laws(const ShiftVectors& stored, const ShiftVectors& fresh, const std::string& where) {
    if (stored.cell != fresh.cell || stored.transistors != fresh.transistors ||
        stored.means.size() != stored.transistors.size() || fresh.means.size() != fresh.transistors.size() ||
        stored.sigmas.size() != stored.transistors.size() || fresh.sigmas.size() != fresh.transistors.size())
        throw InputError(where + ": " + stored.cell + " and " + fresh.cell + " hold other transistors");
    auto differ = [](double a, double b) { return std::fabs(a - b) > 1e-9 * std::max(std::fabs(a), std::fabs(b)); };
    for (std::size_t k = 0; k < stored.transistors.size(); ++k)
        if (differ(stored.means[k], fresh.means[k]) || differ(stored.sigmas[k], fresh.sigmas[k]))
            throw InputError(where + ": " + stored.cell + " " + stored.transistors[k] + " has another mean or sigma; "
                             "make aged-library writes the vectors again");
}

std::string vectors_csv(const std::vector<ShiftVectors>& vectors, const std::string& generator) {
    std::ostringstream out;
    out << "# " << generator << "\n" << vectors_header << "\n";
    for (const auto& cell : vectors)
        for (std::size_t sample = 0; sample < cell.shifts.size(); ++sample)
            for (std::size_t k = 0; k < cell.transistors.size(); ++k)
                out << cell.cell << "," << sample << "," << cell.transistors[k] << ","
                    << spice::number(cell.means[k]) << "," << spice::number(cell.sigmas.at(k)) << ","
                    << spice::number(cell.shifts[sample][k]) << "\n";
    return out.str();
}

std::vector<ShiftVectors> read_vectors_csv(const std::filesystem::path& path) {
    auto lines = read_csv_lines(path, vectors_header, 6);
    std::vector<ShiftVectors> cells;
    std::map<std::string, std::map<std::size_t, std::map<std::string, double>>> shifts;
    std::map<std::string, std::map<std::string, std::pair<double, double>>> laws;  // mean and sigma
    for (std::size_t r = 0; r < lines.rows.size(); ++r) {
        const auto& row = lines.rows[r];
        const std::string& place = lines.places[r];
        if (row[0].empty() || row[2].empty())
            throw InputError(place + ": a row needs its cell and transistor");
        double sample = field_number(row[1], place);
        if (sample < 0 || sample != std::floor(sample))
            throw InputError(place + ": the sample '" + row[1] + "' is not a count");
        double mean = field_number(row[3], place);
        double sigma = field_number(row[4], place);
        double shift = field_number(row[5], place);
        if (sigma < 0)
            throw InputError(place + ": the sigma '" + row[4] + "' is below 0");
        if (std::none_of(cells.begin(), cells.end(), [&](const ShiftVectors& cell) { return cell.cell == row[0]; }))
            cells.push_back({row[0], {}, {}, {}, {}});
        ShiftVectors& cell = *std::find_if(cells.begin(), cells.end(),
                                           [&](const ShiftVectors& entry) { return entry.cell == row[0]; });
        if (!laws[row[0]].count(row[2])) {
            cell.transistors.push_back(row[2]);
            cell.means.push_back(mean);
            cell.sigmas.push_back(sigma);
            laws[row[0]][row[2]] = {mean, sigma};
        } else if (laws[row[0]][row[2]] != std::make_pair(mean, sigma)) {
            throw InputError(place + ": " + row[2] + " of " + row[0] + " has another mean or sigma than on an "
                             "earlier line");
        }
        auto& slot = shifts[row[0]][static_cast<std::size_t>(sample)];
        if (slot.count(row[2]))
            throw InputError(place + ": sample " + row[1] + " of " + row[0] + " " + row[2] + " is given twice");
        slot[row[2]] = shift;
    }

    // Every sample of a cell holds every transistor, samples counted from 0
    for (auto& cell : cells) {
        const auto& samples = shifts[cell.cell];
        for (std::size_t sample = 0; sample < samples.size(); ++sample) {
            auto found = samples.find(sample);
            if (found == samples.end())
                throw InputError(path.string() + ": " + cell.cell + " lacks sample " + std::to_string(sample));
            std::vector<double> row;
            for (const auto& transistor : cell.transistors) {
                auto value = found->second.find(transistor);
                if (value == found->second.end())
                    throw InputError(path.string() + ": sample " + std::to_string(sample) + " of " + cell.cell +
                                     " lacks " + transistor);
                row.push_back(value->second);
            }
            cell.shifts.push_back(row);
        }
    }
    return cells;
}

const ShiftVectors& cell_vectors(const std::vector<ShiftVectors>& vectors, const std::string& cell) {
    for (const auto& entry : vectors)
        if (entry.cell == cell)
            return entry;
    throw InputError("the shift vectors hold no cell " + cell);
}

std::string sensitivities_csv(const std::vector<StateSensitivity>& states, const std::string& generator) {
    std::ostringstream out;
    out << "# " << generator << "\n" << sensitivities_header << "\n";
    for (const auto& state : states)
        for (std::size_t i = 0; i < state.slews_ns.size(); ++i)
            for (std::size_t j = 0; j < state.loads_pf.size(); ++j) {
                std::size_t p = i * state.loads_pf.size() + j;
                for (std::size_t t = 0; t < 4; ++t)
                    for (std::size_t g = 0; g < state.groups.size(); ++g)
                        out << state.cell << "," << state.related_pin << "," << state.sense << "," << state.when
                            << "," << spice::number(state.slews_ns[i]) << "," << spice::number(state.loads_pf[j])
                            << "," << table_names()[t] << "," << state.groups[g].name() << ","
                            << (state.in_tables[g] ? 1 : 0) << "," << spice::number(state.base[t][p]) << ","
                            << spice::number(state.per_member[t][p][g]) << "\n";
            }
    return out.str();
}

std::vector<StateSensitivity> read_sensitivities_csv(const std::filesystem::path& path) {
    auto lines = read_csv_lines(path, sensitivities_header, 11);

    // Gather each state's rows in file order
    struct Row {
        double slew = 0, load = 0, base = 0, value = 0;
        std::size_t table = 0;
        std::string group, place;
        bool in_tables = true;
    };
    std::vector<std::pair<std::vector<std::string>, std::vector<Row>>> keyed;
    for (std::size_t r = 0; r < lines.rows.size(); ++r) {
        const auto& row = lines.rows[r];
        const std::string& place = lines.places[r];
        if (row[0].empty() || row[1].empty() || row[2].empty() || row[7].empty())
            throw InputError(place + ": a row needs its cell, related pin, sense and group");
        if (row[8] != "0" && row[8] != "1")
            throw InputError(place + ": in_tables must be 0 or 1, not '" + row[8] + "'");
        Row entry{field_number(row[4], place), field_number(row[5], place), field_number(row[9], place),
                  field_number(row[10], place), table_index(row[6], place), row[7], place, row[8] == "1"};
        std::vector<std::string> key(row.begin(), row.begin() + 4);
        auto found = std::find_if(keyed.begin(), keyed.end(), [&](const auto& item) { return item.first == key; });
        if (found == keyed.end()) {
            keyed.push_back({key, {}});
            found = keyed.end() - 1;
        }
        found->second.push_back(entry);
    }

    std::vector<StateSensitivity> states;
    for (const auto& [key, rows] : keyed) {
        const auto& parts = key;
        StateSensitivity state;
        state.cell = parts[0];
        state.related_pin = parts[1];
        state.sense = parts[2];
        state.when = parts[3];
        for (const auto& row : rows) {
            if (axis_index(state.slews_ns, row.slew) == state.slews_ns.size())
                state.slews_ns.push_back(row.slew);
            if (axis_index(state.loads_pf, row.load) == state.loads_pf.size())
                state.loads_pf.push_back(row.load);
            if (std::none_of(state.groups.begin(), state.groups.end(),
                             [&](const SymmetryGroup& group) { return group.name() == row.group; })) {
                SymmetryGroup group;
                group.members = words_between(row.group, '+');
                state.groups.push_back(group);
                state.in_tables.push_back(row.in_tables);
            }
        }
        std::size_t points = state.points(), groups = state.groups.size();
        std::string what = path.string() + ": " + state.cell + " " + state.related_pin + " " + state.sense + " when " +
                           state.when;
        if (state.slews_ns.size() < 2 || state.loads_pf.size() < 2)
            throw InputError(what + " needs two points on each axis");
        for (std::size_t t = 0; t < 4; ++t) {
            state.base[t].assign(points, std::numeric_limits<double>::quiet_NaN());
            state.per_member[t].assign(points, std::vector<double>(groups, std::numeric_limits<double>::quiet_NaN()));
        }
        for (const auto& row : rows) {
            std::size_t p = axis_index(state.slews_ns, row.slew) * state.loads_pf.size() +
                            axis_index(state.loads_pf, row.load);
            std::size_t g = 0;
            while (state.groups[g].name() != row.group)
                ++g;
            if (state.in_tables[g] != row.in_tables)
                throw InputError(row.place + ": group " + row.group + " is counted in the tables on one line and not "
                                 "on another");
            if (!std::isnan(state.per_member[row.table][p][g]))
                throw InputError(row.place + ": this point, table and group are given twice");
            if (!std::isnan(state.base[row.table][p]) && state.base[row.table][p] != row.base)
                throw InputError(row.place + ": another base value than on an earlier line of the same point");
            state.base[row.table][p] = row.base;
            state.per_member[row.table][p][g] = row.value;
        }
        for (std::size_t t = 0; t < 4; ++t)
            for (std::size_t p = 0; p < points; ++p)
                for (std::size_t g = 0; g < groups; ++g)
                    if (std::isnan(state.per_member[t][p][g]))
                        throw InputError(what + " lacks " + table_names()[t] + " of group " +
                                         state.groups[g].name() + " at point " + std::to_string(p));
        states.push_back(state);
    }
    return states;
}

double sample_sigma(const std::vector<double>& values) {
    if (values.size() < 2)
        throw RunError("a sample sigma needs two values or more");
    double mean = 0;
    for (double value : values)
        mean += value;
    mean /= static_cast<double>(values.size());
    double sum = 0;
    for (double value : values)
        sum += (value - mean) * (value - mean);
    return std::sqrt(sum / static_cast<double>(values.size() - 1));
}

double linear_sigma(const StateSensitivity& state, std::size_t table, std::size_t point, const ShiftVectors& vectors,
                    std::size_t samples, bool every_group) {
    // Each counted group's sensitivity and the indices of its members
    std::vector<double> slopes;
    std::vector<std::vector<std::size_t>> members;
    for (std::size_t g = 0; g < state.groups.size(); ++g) {
        if (!every_group && !state.in_tables[g])
            continue;
        slopes.push_back(state.per_member[table].at(point).at(g));
        members.emplace_back();
        for (const auto& member : state.groups[g].members)
            members.back().push_back(vectors.index(member));
    }

    // The law's variance through the sensitivities, every transistor independent
    if (samples == law_samples) {
        if (vectors.sigmas.size() != vectors.transistors.size())
            throw RunError("the shift vectors of " + vectors.cell + " hold no law sigma of every transistor");
        double variance = 0;
        for (std::size_t g = 0; g < slopes.size(); ++g)
            for (std::size_t k : members[g])
                variance += slopes[g] * slopes[g] * vectors.sigmas[k] * vectors.sigmas[k];
        return std::sqrt(variance);
    }

    if (samples > vectors.shifts.size())
        throw RunError("sigma of " + state.cell + " asks for " + std::to_string(samples) + " vectors of " +
                       std::to_string(vectors.shifts.size()));
    std::vector<double> values(samples);
    for (std::size_t sample = 0; sample < samples; ++sample) {
        const auto& shifts = vectors.shifts[sample];
        double value = 0;
        for (std::size_t g = 0; g < slopes.size(); ++g) {
            double deviation = 0;
            for (std::size_t k : members[g])
                deviation += shifts[k] - vectors.means[k];
            value += slopes[g] * deviation;
        }
        values[sample] = value;
    }
    return sample_sigma(values);
}

double group_sigma(const std::vector<const StateSensitivity*>& states, int state, const ShiftVectors& vectors,
                   std::size_t samples, std::size_t table, std::size_t point) {
    std::size_t delay = table % 2;
    std::size_t chosen = state < 0 ? 0 : static_cast<std::size_t>(state);
    if (state < 0)
        for (std::size_t s = 1; s < states.size(); ++s)
            if (states[s]->base[delay].at(point) > states[chosen]->base[delay].at(point))
                chosen = s;
    return linear_sigma(*states.at(chosen), table, point, vectors, samples);
}

std::array<liberty::Table2, 4> sigma_tables(const std::vector<const StateSensitivity*>& states, int state,
                                            const ShiftVectors& vectors, std::size_t samples) {
    if (states.empty())
        throw RunError("sigma tables need a side state");
    if (state >= static_cast<int>(states.size()))
        throw RunError("sigma tables of side state " + std::to_string(state) + " of " +
                       std::to_string(states.size()));
    const StateSensitivity& first = *states.front();
    for (const auto* other : states)
        if (other->slews_ns != first.slews_ns || other->loads_pf != first.loads_pf)
            throw RunError("the side states of " + first.cell + " " + first.related_pin + " lie on other axes");

    std::array<liberty::Table2, 4> tables;
    for (auto& table : tables) {
        table.index_1 = first.slews_ns;
        table.index_2 = first.loads_pf;
        table.values.assign(first.slews_ns.size(), std::vector<double>(first.loads_pf.size()));
    }
    for (std::size_t p = 0; p < first.points(); ++p) {
        std::size_t i = p / first.loads_pf.size(), j = p % first.loads_pf.size();
        for (std::size_t t = 0; t < 4; ++t)
            tables[t].values[i][j] = group_sigma(states, state, vectors, samples, t, p);
    }
    return tables;
}

double left_out_change(const StateSensitivity& state, const ShiftVectors& vectors, std::size_t samples,
                       double floor_ns) {
    double largest = 0;
    for (std::size_t t = 0; t < 4; ++t)
        for (std::size_t p = 0; p < state.points(); ++p) {
            double every = linear_sigma(state, t, p, vectors, samples, true);
            if (every < floor_ns)
                continue;
            double counted = linear_sigma(state, t, p, vectors, samples);
            largest = std::max(largest, std::fabs(every - counted) / every);
        }
    return largest;
}

Grid sigma_grid(const liberty::KitHeader& header, const std::string& cell, const std::filesystem::path& folder) {
    if (!folder.empty() && std::filesystem::exists(folder / (cell + ".toml")))
        return cell_grid(header, cell, folder);
    return cell_grid(header, cell, "");
}

std::vector<StateSensitivity> run_sensitivities(const Settings& settings, const liberty::KitHeader& header,
                                                const std::vector<CellRecord>& records,
                                                const std::vector<ShiftVectors>& vectors,
                                                const std::filesystem::path& folder, spice::Runner& runner,
                                                const SigmaLimits& limits,
                                                const std::map<std::string, Grid>& grids,
                                                const std::map<std::string, std::vector<Point>>& extra) {
    auto grid_of = [&](const std::string& cell) {
        auto found = grids.find(cell);
        if (found == grids.end())
            throw RunError("no sigma grid of " + cell);
        return found->second;
    };
    Settings fresh = settings;
    fresh.aged = false;

    // Each side state's groups: those that conduct, or every one in the state of each cell that leaves most out
    struct Planned {
        std::size_t record = 0, group = 0, state = 0;
        std::vector<std::size_t> groups;  // into the cell's symmetry groups
        std::vector<bool> in_tables;
    };
    std::vector<Planned> planned;
    std::vector<std::vector<SymmetryGroup>> cell_groups;
    for (std::size_t r = 0; r < records.size(); ++r) {
        const CellRecord& record = records[r];
        const std::string& cell = record.netlist.name;
        cell_groups.push_back(symmetry_groups(read_netlist(fresh.netlist(cell), cell)));
        const auto& groups = cell_groups.back();
        std::size_t most = 0;
        std::pair<std::size_t, std::size_t> full{record.groups.size(), 0};
        for (std::size_t g = 0; g < record.groups.size(); ++g)
            for (std::size_t s = 0; s < record.groups[g].side_states.size(); ++s) {
                std::size_t left = 0;
                for (const auto& group : groups)
                    left += conducts(group, record.groups[g].side_states[s]) ? 0 : 1;
                if (left > most) {
                    most = left;
                    full = {g, s};
                }
            }
        for (std::size_t g = 0; g < record.groups.size(); ++g)
            for (std::size_t s = 0; s < record.groups[g].side_states.size(); ++s) {
                Planned plan{r, g, s, {}, {}};
                bool every = full.first == g && full.second == s;
                for (std::size_t k = 0; k < groups.size(); ++k) {
                    bool counted = conducts(groups[k], record.groups[g].side_states[s]);
                    if (counted || every) {
                        plan.groups.push_back(k);
                        plan.in_tables.push_back(counted);
                    }
                }
                planned.push_back(plan);
            }
    }

    // One deck a cell and step (the means, then one group stepped) over the grid's points of every side state that
    // the step concerns
    struct Deck {
        std::size_t record = 0, step = 0;  // step 0 is the means, k + 1 the cell's group k
        std::vector<SampleRun> runs;
        std::vector<std::size_t> plans;    // the plan of each run
    };
    std::vector<Deck> decks;
    std::vector<spice::Job> jobs;
    std::vector<std::vector<std::vector<Point>>> points(records.size());
    for (std::size_t r = 0; r < records.size(); ++r) {
        const CellRecord& record = records[r];
        const std::string& cell = record.netlist.name;
        const ShiftVectors& cell_shifts = cell_vectors(vectors, cell);
        auto cell_points = grid_points(grid_of(cell));
        if (auto more = extra.find(cell); more != extra.end())
            cell_points.insert(cell_points.end(), more->second.begin(), more->second.end());
        points[r].assign(record.groups.size(), cell_points);
        for (std::size_t step = 0; step <= cell_groups[r].size(); ++step) {
            Deck deck{r, step, {}, {}};
            for (std::size_t n = 0; n < planned.size(); ++n) {
                const Planned& plan = planned[n];
                bool stepped =
                    step == 0 || std::find(plan.groups.begin(), plan.groups.end(), step - 1) != plan.groups.end();
                if (plan.record != r || !stepped)
                    continue;
                for (std::size_t p = 0; p < cell_points.size(); ++p) {
                    deck.runs.push_back({plan.group, plan.state, p});
                    deck.plans.push_back(n);
                }
            }
            if (deck.runs.empty())
                continue;
            std::vector<double> shifts = cell_shifts.means;
            std::string title = "shifts at their means";
            if (step > 0) {
                const SymmetryGroup& group = cell_groups[r][step - 1];
                for (const auto& member : group.members)
                    shifts[cell_shifts.index(member)] += limits.step_v;
                title = group.name() + " stepped by " + formatted("%g", limits.step_v * 1e3) + " mV";
            }
            jobs.push_back(shift_job(settings, header, record, deck.runs, points[r], cell_shifts.transistors, shifts,
                                     folder / (cell + ".spice"),
                                     cell + ".sensitivity." + (step == 0 ? "means" : "step" + std::to_string(step)),
                                     title, sensitivity_steps_per_span));
            decks.push_back(deck);
        }
    }

    // Longest decks first, so that the pool ends together
    std::vector<std::size_t> order(jobs.size());
    for (std::size_t k = 0; k < order.size(); ++k)
        order[k] = k;
    std::stable_sort(order.begin(), order.end(),
                     [&](std::size_t a, std::size_t b) { return decks[a].runs.size() > decks[b].runs.size(); });
    std::vector<spice::Job> sorted;
    for (std::size_t k : order)
        sorted.push_back(jobs[k]);
    auto sorted_results = runner.run(sorted);
    std::vector<spice::Result> results(jobs.size());
    for (std::size_t k = 0; k < order.size(); ++k)
        results[order[k]] = sorted_results[k];

    // Values of each plan's points at each step
    std::map<std::pair<std::size_t, std::size_t>, std::vector<ArcValues>> values;  // (plan, step) to [point]
    for (std::size_t d = 0; d < decks.size(); ++d)
        for (std::size_t n = 0; n < decks[d].runs.size(); ++n) {
            const auto& run = decks[d].runs[n];
            auto& list = values[{decks[d].plans[n], decks[d].step}];
            list.resize(points[decks[d].record][run.group].size());
            list[run.point] = sample_run_values(results[d], n, records[decks[d].record].groups[run.group].sense);
        }

    // Sensitivity per member from each step's change
    std::vector<StateSensitivity> states;
    for (std::size_t n = 0; n < planned.size(); ++n) {
        const Planned& plan = planned[n];
        const CellRecord& record = records[plan.record];
        const ArcGroup& group = record.groups[plan.group];
        StateSensitivity state;
        state.cell = record.netlist.name;
        state.related_pin = group.related_pin;
        state.sense = sense_name(group.sense);
        state.when = when_text(group.side_states[plan.state]);
        Grid grid = grid_of(state.cell);
        state.slews_ns = grid.slews_ns;
        state.loads_pf = grid.loads_pf;
        for (std::size_t k : plan.groups)
            state.groups.push_back(cell_groups[plan.record][k]);
        state.in_tables = plan.in_tables;
        const auto& base = values.at({n, 0});
        for (std::size_t t = 0; t < 4; ++t) {
            state.base[t].resize(base.size());
            state.per_member[t].assign(base.size(), std::vector<double>(plan.groups.size()));
            for (std::size_t p = 0; p < base.size(); ++p) {
                double at_means = table_value(base[p], table_names()[t]);
                state.base[t][p] = at_means;
                for (std::size_t k = 0; k < plan.groups.size(); ++k) {
                    const auto& stepped = values.at({n, plan.groups[k] + 1});
                    double members = static_cast<double>(state.groups[k].members.size());
                    state.per_member[t][p][k] =
                        (table_value(stepped[p], table_names()[t]) - at_means) / (limits.step_v * members);
                }
            }
        }
        states.push_back(state);
    }
    return states;
}

void add_sigma_tables(std::vector<CellRecord>& records, liberty::KitHeader& header,
                      const std::vector<StateSensitivity>& states, const std::vector<ShiftVectors>& vectors) {
    for (auto& record : records) {
        const std::string& cell = record.netlist.name;
        const ShiftVectors& cell_shifts = cell_vectors(vectors, cell);
        const liberty::CellAxes* axes = header.find_cell(cell);
        if (axes == nullptr)
            throw RunError("kit header has no axes for " + cell);

        // Template of the sigma grid's size, named for the sigma tables alone
        auto first = std::find_if(states.begin(), states.end(),
                                  [&](const StateSensitivity& state) { return state.cell == cell; });
        if (first == states.end())
            throw RunError("no sensitivities of " + cell);
        std::size_t rows = first->slews_ns.size(), columns = first->loads_pf.size();
        std::string name = "sigma_1_" + std::to_string(rows) + "_" + std::to_string(columns);
        if (!header.find_template(name)) {
            const liberty::TableTemplate* base = header.find_template(axes->template_name);
            if (base == nullptr || base->variables.size() != 2)
                throw RunError("no two-variable kit template for the sigma tables of " + cell);
            liberty::TableTemplate shape = *base;
            shape.name = name;
            shape.indexes = {{}, {}};
            for (std::size_t i = 1; i <= rows; ++i)
                shape.indexes[0].push_back(static_cast<double>(i));
            for (std::size_t j = 1; j <= columns; ++j)
                shape.indexes[1].push_back(static_cast<double>(j));
            header.templates.push_back(shape);
        }

        for (auto& pin : record.model.outputs)
            for (auto& arc : pin.timing) {
                auto group = std::find_if(record.groups.begin(), record.groups.end(), [&](const ArcGroup& entry) {
                    return entry.related_pin == arc.related_pin && sense_name(entry.sense) == arc.timing_sense;
                });
                if (group == record.groups.end())
                    throw RunError(cell + " has no arc group of " + arc.related_pin + " " + arc.timing_sense);
                std::vector<const StateSensitivity*> own;
                int state = -1;
                for (std::size_t s = 0; s < group->side_states.size(); ++s) {
                    std::string when = when_text(group->side_states[s]);
                    auto found = std::find_if(states.begin(), states.end(), [&](const StateSensitivity& entry) {
                        return entry.cell == cell && entry.related_pin == arc.related_pin &&
                               entry.sense == arc.timing_sense && entry.when == when;
                    });
                    if (found == states.end())
                        throw RunError("no sensitivities of " + cell + " " + arc.related_pin + " " + arc.timing_sense +
                                       " when " + when);
                    own.push_back(&*found);
                    if (!arc.when.empty() && arc.when == when)
                        state = static_cast<int>(s);
                }
                if (!arc.when.empty() && state < 0)
                    throw RunError(cell + " " + arc.related_pin + " when " + arc.when + " is no side state");
                auto tables = sigma_tables(own, state, cell_shifts, law_samples);
                arc.sigma_cell_rise = liberty::TimingTable{name, tables[0]};
                arc.sigma_cell_fall = liberty::TimingTable{name, tables[1]};
                arc.sigma_rise_transition = liberty::TimingTable{name, tables[2]};
                arc.sigma_fall_transition = liberty::TimingTable{name, tables[3]};
            }
    }
}

double sigma_grid_error(double interpolated, double simulated, std::size_t table, const SigmaRefineLimits& refine) {
    bool delay = table < 2;
    double bound = std::max((delay ? refine.delay_fraction : refine.transition_fraction) * std::fabs(simulated),
                            delay ? refine.delay_floor_ns : refine.transition_floor_ns);
    double error = std::fabs(interpolated - simulated) / bound;
    if (!std::isfinite(error))
        throw RunError("a sigma grid comparison is not a finite number");
    return error;
}

SigmaGridResult refine_sigma_grid(const Settings& settings, const liberty::KitHeader& header, const CellRecord& record,
                                  const std::vector<ShiftVectors>& vectors, const std::filesystem::path& folder,
                                  spice::Runner& runner, Grid grid, bool check_only,
                                  const SigmaRefineLimits& refine, const SigmaLimits& limits) {
    const std::string& cell = record.netlist.name;
    const ShiftVectors& cell_shifts = cell_vectors(vectors, cell);
    SigmaGridResult result;
    int before = runner.transients();
    for (int round = 1;; ++round) {
        auto tests = test_points(grid);
        std::vector<Point> extra;
        for (const auto& test : tests)
            extra.push_back(test.point);
        auto states = run_sensitivities(settings, header, {record}, vectors, folder, runner, limits, {{cell, grid}},
                                        {{cell, extra}});
        std::size_t on_grid = grid.slews_ns.size() * grid.loads_pf.size();

        // Every timing group's four tables against the sigma simulated at each test point
        std::vector<double> errors(tests.size(), 0);
        std::string worst;
        double largest = -1;
        for (const auto& group : record.groups) {
            std::vector<const StateSensitivity*> own;
            for (const auto& state : group.side_states)
                for (const auto& entry : states)
                    if (entry.related_pin == group.related_pin && entry.sense == sense_name(group.sense) &&
                        entry.when == when_text(state))
                        own.push_back(&entry);
            std::vector<int> timings = {-1};
            for (std::size_t s = 0; group.side_states.size() > 1 && s < group.side_states.size(); ++s)
                timings.push_back(static_cast<int>(s));
            for (int timing : timings)
                for (std::size_t t = 0; t < 4; ++t) {
                    liberty::Table2 table;
                    table.index_1 = grid.slews_ns;
                    table.index_2 = grid.loads_pf;
                    table.values.assign(grid.slews_ns.size(), std::vector<double>(grid.loads_pf.size()));
                    for (std::size_t p = 0; p < on_grid; ++p)
                        table.values[p / grid.loads_pf.size()][p % grid.loads_pf.size()] =
                            group_sigma(own, timing, cell_shifts, law_samples, t, p);
                    for (std::size_t k = 0; k < tests.size(); ++k) {
                        double simulated = group_sigma(own, timing, cell_shifts, law_samples, t, on_grid + k);
                        double interpolated = table.lookup(tests[k].point.slew_ns, tests[k].point.load_pf);
                        double error = sigma_grid_error(interpolated, simulated, t, refine);
                        errors[k] = std::max(errors[k], error);
                        if (error > largest) {
                            largest = error;
                            worst = group.related_pin + " " + sense_name(group.sense) +
                                    (timing < 0 ? "" : " when " + when_text(group.side_states[timing])) + " " +
                                    table_names()[t] + " at " + formatted("%.4g", tests[k].point.slew_ns) + " ns, " +
                                    formatted("%.4g", tests[k].point.load_pf) + " pF: interpolated " +
                                    formatted("%.4f", interpolated * 1e3) + " ps, simulated " +
                                    formatted("%.4f", simulated * 1e3) + " ps, " + formatted("%.3g", error) +
                                    " times the bound";
                        }
                    }
                }
        }
        RefineRound summary;
        summary.slews = grid.slews_ns.size();
        summary.loads = grid.loads_pf.size();
        summary.tests = tests.size();
        summary.simulated = on_grid + tests.size();
        summary.misses = static_cast<std::size_t>(std::count_if(errors.begin(), errors.end(), [](double e) { return e > 1; }));
        summary.worst = largest;
        result.rounds.push_back(summary);
        result.worst.push_back(worst);
        result.grid = grid;
        if (summary.misses == 0 || check_only || round == refine.rounds)
            break;

        // Split the missed intervals
        auto splits = choose_splits(grid, tests, errors);
        Grid next = grid;
        for (std::size_t i : splits.slew_intervals)
            next.slews_ns.push_back(midpoint(grid.slews_ns[i], grid.slews_ns[i + 1]));
        for (std::size_t j : splits.load_intervals)
            next.loads_pf.push_back(midpoint(grid.loads_pf[j], grid.loads_pf[j + 1]));
        std::sort(next.slews_ns.begin(), next.slews_ns.end());
        std::sort(next.loads_pf.begin(), next.loads_pf.end());
        if (next.slews_ns.size() > refine.points_per_axis || next.loads_pf.size() > refine.points_per_axis)
            break;
        grid = next;
    }
    result.transients = runner.transients() - before;
    return result;
}

std::string sigma_grid_text(const std::string& cell, const SigmaGridResult& result, const std::string& command,
                            const std::string& conditions) {
    std::ostringstream out;
    out << "# Generated by `" << command << "` (src/cell/sigma.cpp); do not edit.\n"
        << "# Sigma grid refinement from the kit's axes by the rule that bilinear interpolation of every timing\n"
        << "# group's delay sigma come within 6 % or 0.15 ps, and of its transition sigma within 3 % or 1.5 ps, of\n"
        << "# the sigma simulated at every interval midpoint and cell centre. The last round below gives the misses\n"
        << "# that stand on this grid.\n"
        << "# " << conditions << "\n";
    for (std::size_t r = 0; r < result.rounds.size(); ++r) {
        const RefineRound& round = result.rounds[r];
        out << "# round " << r + 1 << ": " << round.slews << " x " << round.loads << " grid, " << round.tests
            << " test points, " << round.misses << " misses, worst " << result.worst[r] << "\n";
    }
    out << "cell = \"" << cell << "\"\n"
        << "rounds = " << result.rounds.size() << "\n"
        << "transients = " << result.transients << "\n";
    out << axis_line("input_transition_ns", result.grid.slews_ns) << axis_line("output_load_pf", result.grid.loads_pf);
    return out.str();
}

double sigma_error_over_bound(double table_ns, double direct_ns, const SigmaLimits& limits) {
    return std::fabs(table_ns - direct_ns) / std::max(limits.fraction * std::fabs(direct_ns), limits.floor_ns);
}

double sigma_ratio_error(double table_ns, double direct_ns) {
    if (!(direct_ns > 0))
        throw RunError("a sigma ratio needs a direct sigma above 0");
    return std::fabs(table_ns / direct_ns - 1);
}

namespace {


// The .control block of one run, both edges
std::string run_block(const CellRecord& record, const liberty::KitHeader& header, const Settings& settings,
                      const SampleRun& run, const Point& point, std::size_t index, int steps_per_span) {
    const ArcGroup& group = record.groups[run.group];
    const SideState& state = group.side_states[run.state];
    const liberty::Thresholds& thresholds = header.thresholds;
    double vdd = settings.vdd;
    auto level = [&](double percent) { return spice::number(vdd * percent / 100.0); };
    std::string pin = node_of(group.related_pin), out = node_of(record.netlist.outputs[0]);
    double resistance = std::max(record.output_resistance.at(vector_of(record.truth, state, group.related_pin, 0)),
                                 record.output_resistance.at(vector_of(record.truth, state, group.related_pin, 1)));
    Settle settle = settle_allowance(resistance);
    double slew = point.slew_ns * 1e-9, load = point.load_pf * 1e-12;
    std::string tag = std::to_string(index);
    bool positive = group.sense == Sense::positive_unate;

    std::ostringstream text;
    text << "* run " << tag << ": " << group.related_pin << " " << sense_name(group.sense) << " when "
         << when_text(state) << " at " << formatted("%.6g", point.slew_ns) << " ns, "
         << formatted("%.6g", point.load_pf) << " pF\n"
         << "alterparam slew = " << spice::number(slew) << "\n"
         << "alterparam load = " << spice::number(load) << "\n";
    for (const auto& [side, value] : state)
        text << "alterparam start_" << node_of(side) << " = " << spice::number(value ? vdd : 0.0) << "\n"
             << "alterparam end_" << node_of(side) << " = " << spice::number(value ? vdd : 0.0) << "\n";
    text << "let span = " << spice::number(2 * slew / 0.6) << " + " << spice::number(settle.base) << " + "
         << spice::number(settle.per_farad * load) << "\n"
         << "let tstop = 20e-12 + stop_scale * span\n"
         << "let tmax = span/" << steps_per_span << "\n";
    for (int edge = 1; edge <= 2; ++edge) {
        bool input_rises = edge == 1;
        bool output_rises = input_rises == positive;
        std::string e = std::to_string(edge);
        std::string crossing = output_rises ? "rise" : "fall";
        std::string settled = spice::number(output_rises ? 0.98 * vdd : 0.02 * vdd);
        text << "alterparam start_" << pin << " = " << spice::number(input_rises ? 0.0 : vdd) << "\n"
             << "alterparam end_" << pin << " = " << spice::number(input_rises ? vdd : 0.0) << "\n"
             << "reset\n"
             << "stop when v(" << out << ") " << (output_rises ? ">" : "<") << " " << settled << "\n"
             << "tran $&tmax $&tstop 0 $&tmax\n"
             << "meas tran in" << e << " when v(" << pin << ")="
             << level(input_rises ? thresholds.input_rise : thresholds.input_fall) << " "
             << (input_rises ? "rise" : "fall") << "=1\n"
             << "meas tran out" << e << " when v(" << out << ")="
             << level(output_rises ? thresholds.output_rise : thresholds.output_fall) << " " << crossing << "=1\n"
             << "meas tran lo" << e << " when v(" << out << ")="
             << level(output_rises ? thresholds.slew_lower_rise : thresholds.slew_lower_fall) << " " << crossing
             << "=1\n"
             << "meas tran hi" << e << " when v(" << out << ")="
             << level(output_rises ? thresholds.slew_upper_rise : thresholds.slew_upper_fall) << " " << crossing
             << "=1\n"
             << "meas tran settled" << e << " when v(" << out << ")=" << settled << " " << crossing << "=1\n"
             << "let delay" << e << "_" << tag << " = out" << e << " - in" << e << "\n"
             << "let transition" << e << "_" << tag << " = abs(hi" << e << " - lo" << e << ")\n"
             << "print delay" << e << "_" << tag << "\n"
             << "print transition" << e << "_" << tag << "\n"
             << "delete all\n"
             << "destroy all\n";
    }
    return text.str();
}

}  // namespace

spice::Job shift_job(const Settings& settings, const liberty::KitHeader& header, const CellRecord& record,
                     const std::vector<SampleRun>& runs, const std::vector<std::vector<Point>>& points,
                     const std::vector<std::string>& transistors, const std::vector<double>& shifts_v,
                     const std::filesystem::path& netlist, const std::string& name, const std::string& title,
                     int steps_per_span) {
    if (transistors.size() != shifts_v.size())
        throw RunError(name + ": " + std::to_string(shifts_v.size()) + " shifts for " +
                       std::to_string(transistors.size()) + " transistors");
    if (runs.empty())
        throw RunError(name + " has no run");
    spice::Job job;
    job.name = name;
    job.template_name = "shift_runs.sp";
    job.fields = spice::section_simulation_fields(settings);
    job.fields["CELL"] = record.netlist.name;
    job.fields["TITLE"] = title;
    job.fields["NETLIST"] = std::filesystem::absolute(netlist).string();
    job.fields["OUT"] = node_of(record.netlist.outputs[0]);
    std::string ports, sources, shifts = ".param";
    for (const auto& port : record.netlist.ports)
        ports += (ports.empty() ? "" : " ") + node_of(port);
    for (const auto& input : record.netlist.inputs) {
        std::string node = node_of(input);
        sources += ".param start_" + node + "=0 end_" + node + "=0\nVin_" + node + " " + node + " 0 pwl(0 'start_" +
                   node + "' 't1' 'start_" + node + "' 't1+tramp' 'end_" + node + "')\n";
    }
    for (std::size_t k = 0; k < transistors.size(); ++k)
        shifts += " " + shift_parameter(transistors[k]) + "=" + spice::number(shifts_v[k]);
    job.fields["PORTS"] = ports;
    job.fields["INPUT_SOURCES"] = sources;
    job.fields["SHIFTS"] = shifts;
    std::string blocks;
    for (std::size_t r = 0; r < runs.size(); ++r) {
        blocks += run_block(record, header, settings, runs[r], points[runs[r].group][runs[r].point], r, steps_per_span);
        for (const char* measure : {"delay1", "delay2", "transition1", "transition2"})
            job.measures.push_back(std::string(measure) + "_" + std::to_string(r));
    }
    job.fields["RUNS"] = "set numdgt=12\n" + blocks;
    job.fields["STOP_SCALE"] = "1";
    job.stop_field = "STOP_SCALE";
    job.transients = static_cast<int>(2 * runs.size());
    return job;
}

spice::Job sample_job(const Settings& settings, const liberty::KitHeader& header, const CellRecord& record,
                      const std::vector<SampleRun>& runs, const std::vector<std::vector<Point>>& points,
                      const ShiftVectors& vectors, int sample, const std::filesystem::path& netlist) {
    const auto& shifts = sample < 0 ? vectors.means : vectors.shifts.at(static_cast<std::size_t>(sample));
    return shift_job(settings, header, record, runs, points, vectors.transistors, shifts, netlist,
                     record.netlist.name + ".sigma." + (sample < 0 ? std::string("mean") : std::to_string(sample)),
                     sample < 0 ? "shifts at their means" : "shift sample " + std::to_string(sample),
                     direct_steps_per_span);
}

ArcValues sample_run_values(const spice::Result& result, std::size_t run, Sense sense) {
    StateValues values;
    std::string tag = "_" + std::to_string(run);
    values.delay1 = result.at("delay1" + tag);
    values.delay2 = result.at("delay2" + tag);
    values.transition1 = result.at("transition1" + tag);
    values.transition2 = result.at("transition2" + tag);
    return output_edges(values, sense);
}

SigmaResult check_sigma(const Settings& settings, const liberty::KitHeader& header,
                        const std::filesystem::path& library, const std::vector<StateSensitivity>& states,
                        const std::vector<ShiftVectors>& vectors, const std::filesystem::path& folder,
                        std::size_t samples, spice::Runner& runner, const SigmaLimits& limits,
                        const std::vector<ShiftVectors>& drawn) {
    auto cells = liberty::read_library_arcs(library);
    std::vector<std::string> names;
    for (const auto& cell : cells)
        names.push_back(cell.name);
    auto records = prepare_cells(settings, names, runner);

    // Two points an arc group and every side state at each, one deck a sample and cell
    std::vector<std::vector<std::vector<Point>>> points(records.size());
    std::vector<std::vector<SampleRun>> runs(records.size());
    std::vector<spice::Job> jobs;
    std::vector<std::pair<std::size_t, int>> owners;
    for (std::size_t r = 0; r < records.size(); ++r) {
        const CellRecord& record = records[r];
        const ShiftVectors& cell_shifts = cell_vectors(vectors, record.netlist.name);
        if (samples > cell_shifts.shifts.size())
            throw InputError("the shift vectors hold " + std::to_string(cell_shifts.shifts.size()) + " samples of " +
                             record.netlist.name + ", fewer than " + std::to_string(samples));
        Grid kit = cell_grid(header, record.netlist.name, "");
        for (std::size_t g = 0; g < record.groups.size(); ++g) {
            const ArcGroup& group = record.groups[g];
            points[r].push_back(unseen_points(kit.slews_ns, kit.loads_pf, 1,
                                              arc_seed(limits.point_seed, record.netlist.name, group.related_pin,
                                                       sense_name(group.sense)),
                                              {}));
            for (std::size_t s = 0; s < group.side_states.size(); ++s)
                for (std::size_t p = 0; p < points[r][g].size(); ++p)
                    runs[r].push_back({g, s, p});
        }
        auto netlist = folder / (record.netlist.name + ".spice");
        for (int sample = -1; sample < static_cast<int>(samples); ++sample) {
            jobs.push_back(sample_job(settings, header, record, runs[r], points[r], cell_shifts, sample, netlist));
            owners.push_back({r, sample});
        }
    }
    int before = runner.transients();
    auto results = runner.run(jobs);

    // Each run's values at the means and in every sample
    SigmaResult result;
    result.samples = samples;
    result.transients = runner.transients() - before;
    std::vector<std::vector<ArcValues>> mean(records.size());
    std::vector<std::vector<std::vector<ArcValues>>> sampled(records.size());
    for (std::size_t k = 0; k < jobs.size(); ++k) {
        auto [r, sample] = owners[k];
        std::vector<ArcValues> values;
        for (std::size_t n = 0; n < runs[r].size(); ++n)
            values.push_back(sample_run_values(results[k], n, records[r].groups[runs[r][n].group].sense));
        if (sample < 0)
            mean[r] = values;
        else
            sampled[r].push_back(values);
    }

    // Every timing group of the library, at both points of its arc group
    std::map<std::string, double> largest_direct;  // arc class to its largest direct delay sigma
    for (std::size_t r = 0; r < records.size(); ++r) {
        const CellRecord& record = records[r];
        const auto& library_cell = cells[r];
        const ShiftVectors& cell_shifts = cell_vectors(vectors, record.netlist.name);
        for (const auto& arc : library_cell.arcs) {
            auto found = std::find_if(record.groups.begin(), record.groups.end(), [&](const ArcGroup& entry) {
                return entry.related_pin == arc.related_pin && sense_name(entry.sense) == arc.timing_sense;
            });
            if (found == record.groups.end())
                throw RunError(library.string() + ": " + record.netlist.name + " " + arc.related_pin + " " +
                               arc.timing_sense + " is no arc group of the cell's truth table");
            std::size_t g = static_cast<std::size_t>(found - record.groups.begin());
            const ArcGroup& group = *found;
            auto allowed = arc.when.empty() ? std::vector<std::size_t>{} : allowed_states(group, arc.when);

            // Stored sensitivities of the arc group's states, and the group's own state among them
            std::vector<const StateSensitivity*> own;
            for (std::size_t s = 0; s < group.side_states.size(); ++s) {
                std::string when = when_text(group.side_states[s]);
                auto stored = std::find_if(states.begin(), states.end(), [&](const StateSensitivity& entry) {
                    return entry.cell == record.netlist.name && entry.related_pin == group.related_pin &&
                           entry.sense == arc.timing_sense && entry.when == when;
                });
                if (stored == states.end())
                    throw InputError("the sensitivities hold no " + record.netlist.name + " " + group.related_pin +
                                     " " + arc.timing_sense + " when " + when);
                own.push_back(&*stored);
            }
            int state = allowed.size() == 1 ? static_cast<int>(allowed[0]) : -1;
            if (!arc.when.empty() && allowed.size() != 1)
                throw RunError(record.netlist.name + " when " + arc.when + " allows " + std::to_string(allowed.size()) +
                               " side states; a sigma table takes one");
            auto tables_samples = sigma_tables(own, state, cell_shifts, samples);
            auto tables_law = sigma_tables(own, state, cell_shifts, law_samples);

            // Every node of every written table against the whole fresh draw
            std::string group_name = record.netlist.name + " " + arc.related_pin + " " + arc.timing_sense +
                                     (arc.when.empty() ? "" : " when " + arc.when);
            std::array<liberty::Table2, 4> drawn_tables;
            if (!drawn.empty()) {
                const ShiftVectors& fresh = cell_vectors(drawn, record.netlist.name);
                drawn_tables = sigma_tables(own, state, fresh, fresh.shifts.size());
                for (std::size_t t = 0; t < 4; ++t) {
                    auto written = arc.sigma.find("ocv_sigma_" + table_names()[t]);
                    if (written == arc.sigma.end() || written->second.index_1 != drawn_tables[t].index_1 ||
                        written->second.index_2 != drawn_tables[t].index_2)
                        throw RunError(group_name + " ocv_sigma_" + table_names()[t] + " is missing or lies on other "
                                       "axes than its sigma grid, so it cannot be held to the fresh draw");
                    for (std::size_t i = 0; i < written->second.index_1.size(); ++i)
                        for (std::size_t j = 0; j < written->second.index_2.size(); ++j) {
                            PopulationEntry entry{record.netlist.name, arc.related_pin, arc.timing_sense, arc.when,
                                                  table_names()[t],
                                                  {written->second.index_1[i], written->second.index_2[j]},
                                                  written->second.values[i][j], drawn_tables[t].values[i][j], 0};
                            entry.error_over_bound = sigma_error_over_bound(entry.written_ns, entry.drawn_ns, limits);
                            result.population.push_back(entry);
                        }
                }
            }

            // Every written value against the same sigma from the stored files
            for (std::size_t t = 0; t < 4; ++t) {
                auto written = arc.sigma.find("ocv_sigma_" + table_names()[t]);
                if (written == arc.sigma.end())
                    continue;
                const auto& expected = tables_law[t];
                if (written->second.index_1 != expected.index_1 || written->second.index_2 != expected.index_2) {
                    result.written_mismatches.push_back(group_name + " ocv_sigma_" + table_names()[t] +
                                                        " lies on other axes than its sigma grid");
                    continue;
                }
                double largest = 0;
                for (std::size_t i = 0; i < expected.values.size(); ++i)
                    for (std::size_t j = 0; j < expected.values[i].size(); ++j)
                        largest = std::max(largest, std::fabs(written->second.values[i][j] - expected.values[i][j]) /
                                                        std::max(expected.values[i][j], 1e-9));
                if (largest > 1e-6)
                    result.written_mismatches.push_back(group_name + " ocv_sigma_" + table_names()[t] + " is up to " +
                                                        formatted("%.4g", largest * 100) +
                                                        " % off the law's sigma through the stored sensitivities");
            }

            for (std::size_t p = 0; p < points[r][g].size(); ++p) {
                const Point& point = points[r][g][p];
                for (std::size_t t = 0; t < 4; ++t) {
                    const std::string& table = table_names()[t];

                    // The run of the state that the group takes at this point and edge
                    std::size_t chosen_state = state < 0 ? 0 : static_cast<std::size_t>(state);
                    std::size_t delay = t % 2 == 0 ? 0 : 1;
                    auto run_of = [&](std::size_t s) {
                        for (std::size_t n = 0; n < runs[r].size(); ++n)
                            if (runs[r][n].group == g && runs[r][n].state == s && runs[r][n].point == p)
                                return n;
                        throw RunError("no validation run of side state " + std::to_string(s));
                    };
                    if (state < 0)
                        for (std::size_t s = 1; s < group.side_states.size(); ++s)
                            if (table_value(mean[r][run_of(s)], table_names()[delay]) >
                                table_value(mean[r][run_of(chosen_state)], table_names()[delay]))
                                chosen_state = s;
                    std::size_t n = run_of(chosen_state);
                    std::vector<double> values;
                    for (const auto& sample : sampled[r])
                        values.push_back(table_value(sample[n], table));

                    auto sigma = arc.sigma.find("ocv_sigma_" + table);
                    if (sigma == arc.sigma.end())
                        throw InputError(library.string() + ":" + std::to_string(arc.line) + ": " +
                                         record.netlist.name + " " + arc.related_pin + " " + arc.timing_sense +
                                         (arc.when.empty() ? "" : " when " + arc.when) + " has no ocv_sigma_" + table);
                    SigmaEntry entry;
                    entry.cell = record.netlist.name;
                    entry.related_pin = arc.related_pin;
                    entry.sense = arc.timing_sense;
                    entry.when = arc.when;
                    entry.table = table;
                    entry.point = point;
                    entry.read_ns = table_at(sigma->second, point);
                    entry.sigma_samples_ns = table_at(tables_samples[t], point);
                    // Scale by the fresh draw where there is one, so that a common error of the written law
                    // sigma shows here as well
                    entry.sigma_law_ns = table_at(drawn.empty() ? tables_law[t] : drawn_tables[t], point);
                    entry.table_ns = entry.sigma_law_ns > 0 ? entry.read_ns * entry.sigma_samples_ns / entry.sigma_law_ns
                                                            : entry.read_ns;
                    entry.direct_ns = sample_sigma(values);
                    double sum = 0;
                    for (double value : values)
                        sum += value;
                    entry.mean_ns = sum / static_cast<double>(values.size());
                    entry.aged_ns = table_at(arc.tables.at(table), point);
                    entry.error_over_bound = sigma_error_over_bound(entry.table_ns, entry.direct_ns, limits);
                    entry.ratio_error = entry.direct_ns >= limits.ratio_floor_ns
                                            ? sigma_ratio_error(entry.table_ns, entry.direct_ns)
                                            : std::numeric_limits<double>::quiet_NaN();
                    result.entries.push_back(entry);

                    if (t < 2) {
                        std::string key = entry.cell + " " + entry.related_pin + " " + (t == 0 ? "rise" : "fall");
                        largest_direct[key] = std::max(largest_direct[key], entry.direct_ns);
                    }
                }
            }
        }
    }
    for (const auto& [key, largest] : largest_direct)
        if (largest < limits.floor_ns)
            result.loose_classes.push_back(key);
    return result;
}

bool ratio_judged(const SigmaEntry& entry) {
    return !std::isnan(entry.ratio_error) && (entry.table == "cell_rise" || entry.table == "cell_fall");
}

std::vector<SigmaEntry> sigma_misses(const std::vector<SigmaEntry>& entries, const SigmaLimits& limits) {
    std::vector<SigmaEntry> misses;
    for (const auto& entry : entries)
        if (entry.error_over_bound > 1 || (ratio_judged(entry) && entry.ratio_error > limits.ratio_bound))
            misses.push_back(entry);
    return misses;
}

const PopulationEntry& worst_population_entry(const std::vector<PopulationEntry>& entries) {
    if (entries.empty())
        throw RunError("the comparison with the fresh draw has no entry");
    const PopulationEntry* worst = &entries.front();
    for (const auto& entry : entries)
        if (entry.error_over_bound > worst->error_over_bound)
            worst = &entry;
    return *worst;
}

const SigmaEntry& worst_sigma_entry(const std::vector<SigmaEntry>& entries) {
    if (entries.empty())
        throw RunError("the sigma check has no entry");
    const SigmaEntry* worst = &entries.front();
    for (const auto& entry : entries)
        if (entry.error_over_bound > worst->error_over_bound)
            worst = &entry;
    return *worst;
}

const SigmaEntry& worst_ratio_entry(const std::vector<SigmaEntry>& entries) {
    const SigmaEntry* worst = nullptr;
    for (const auto& entry : entries)
        if (ratio_judged(entry) && (worst == nullptr || entry.ratio_error > worst->ratio_error))
            worst = &entry;
    if (worst == nullptr)
        throw RunError("the sigma check has no delay entry whose direct sigma reaches the ratio floor");
    return *worst;
}

namespace {

// The written tables against the fresh draw: the worst node of each timing group and table kind
std::string population_section(const std::vector<PopulationEntry>& entries) {
    if (entries.empty())
        return "";
    std::ostringstream out;
    std::map<std::string, std::vector<const PopulationEntry*>> by_group;
    std::vector<std::string> order;
    std::size_t over = 0;
    for (const auto& entry : entries) {
        std::string group = entry.cell + " | " + entry.related_pin + " " + entry.sense +
                            (entry.when.empty() ? "" : " when `" + entry.when + "`");
        if (!by_group.count(group))
            order.push_back(group);
        by_group[group].push_back(&entry);
        over += entry.error_over_bound > 1 ? 1 : 0;
    }
    const auto& worst = worst_population_entry(entries);
    out << "\n## Against the law\n\nEvery node of every written sigma table is compared with the sigma of a fresh "
           "draw of the fitted law through the same sensitivities, with a seed of its own and many more vectors than "
           "the stored ones. Error is |written - drawn| / max(5 % of drawn, 2 ps). "
        << over << " of " << entries.size() << " nodes lie over the bound, and the worst is "
        << formatted("%.3f", worst.error_over_bound) << " (" << worst.cell << " " << worst.related_pin << " "
        << worst.sense << (worst.when.empty() ? "" : " when " + worst.when) << " " << worst.table << " at "
        << formatted("%.4g", worst.point.slew_ns) << " ns and " << formatted("%.4g", worst.point.load_pf)
        << " pF, written " << formatted("%.3f", worst.written_ns * 1e3) << " ps, drawn "
        << formatted("%.3f", worst.drawn_ns * 1e3) << " ps). The table gives each timing group's worst node.\n\n"
        << "| Cell | Arc | Table | Transition (ns) | Load (pF) | Written (ps) | Drawn (ps) | Error |\n"
        << "| --- | --- | --- | --- | --- | --- | --- | --- |\n";
    for (const auto& group : order) {
        const PopulationEntry* most = by_group[group].front();
        for (const auto* entry : by_group[group])
            if (entry->error_over_bound > most->error_over_bound)
                most = entry;
        out << "| " << group << " | " << most->table << " | " << formatted("%.4g", most->point.slew_ns) << " | "
            << formatted("%.4g", most->point.load_pf) << " | " << formatted("%.3f", most->written_ns * 1e3) << " | "
            << formatted("%.3f", most->drawn_ns * 1e3) << " | " << formatted("%.3f", most->error_over_bound)
            << " |\n";
    }
    return out.str();
}

}  // namespace

std::string sigma_report(const SigmaResult& result, const std::string& command) {
    std::ostringstream out;
    out << "Written by `" << command << "` with " << result.samples
        << " Monte Carlo samples a point, one deck a sample and cell, " << result.transients
        << " transients simulated (the rest from the cache). The table sigma is read back from the library at the "
           "point and scaled by sigma_S / sigma_drawn, the sample sigma of the same S vectors over that of the fresh "
           "draw below, both through the stored sensitivities, so that it compares with the same vectors as the "
           "direct runs. The validation therefore judges the linearization and the interpolation of the written "
           "tables, and their values up to the draw's own noise, and the section against the law judges every node "
           "of them. Error is |table - direct| / max(5 % of direct, 2 ps), and the ratio "
           "|table / direct - 1| is given where the direct sigma is at least 0.2 ps. The mean of the runs is set "
           "beside the aged table, with its standard error (direct sigma over the square root of the sample count).\n\n"
        << "| Cell | Arc | Table | Transition (ns) | Load (pF) | Read (ps) | Table (ps) | Direct (ps) | Error | Ratio "
           "error | Run mean (ns) | Aged table (ns) | Mean off (%) | Standard error (%) |\n"
        << "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
    for (const auto& entry : result.entries)
        out << "| " << entry.cell << " | " << entry.related_pin << " " << entry.sense
            << (entry.when.empty() ? "" : " when `" + entry.when + "`") << " | " << entry.table << " | "
            << formatted("%.4g", entry.point.slew_ns) << " | " << formatted("%.4g", entry.point.load_pf) << " | "
            << formatted("%.3f", entry.read_ns * 1e3) << " | " << formatted("%.3f", entry.table_ns * 1e3) << " | "
            << formatted("%.3f", entry.direct_ns * 1e3) << " | " << formatted("%.3f", entry.error_over_bound) << " | "
            << (std::isnan(entry.ratio_error) ? std::string("under 0.2 ps") : formatted("%.3f", entry.ratio_error))
            << " | " << formatted("%.5f", entry.mean_ns) << " | " << formatted("%.5f", entry.aged_ns) << " | "
            << formatted("%+.2f", (entry.mean_ns / entry.aged_ns - 1) * 100) << " | "
            << formatted("%.2f", entry.direct_ns / std::sqrt(static_cast<double>(result.samples)) / entry.aged_ns * 100)
            << " |\n";
    const auto& worst = worst_sigma_entry(result.entries);
    out << "\nWorst error " << formatted("%.3f", worst.error_over_bound) << " (" << worst.cell << " "
        << worst.related_pin << " " << worst.table << ").";
    if (std::any_of(result.entries.begin(), result.entries.end(), ratio_judged)) {
        const auto& ratio = worst_ratio_entry(result.entries);
        out << " Worst delay ratio error " << formatted("%.4f", ratio.ratio_error) << " (" << ratio.cell << " "
            << ratio.related_pin << " " << ratio.table << ").";
    }
    const SigmaEntry* transition = nullptr;
    for (const auto& entry : result.entries)
        if (!std::isnan(entry.ratio_error) && !ratio_judged(entry) &&
            (transition == nullptr || entry.ratio_error > transition->ratio_error))
            transition = &entry;
    if (transition)
        out << " The transition sigma's ratio error, which no row bounds, reaches "
            << formatted("%.4f", transition->ratio_error) << " (" << transition->cell << " " << transition->related_pin
            << (transition->when.empty() ? "" : " when " + transition->when) << " " << transition->table << " at "
            << formatted("%.3f", transition->direct_ns * 1e3) << " ps).";
    out << "\n";
    if (result.written_mismatches.empty())
        out << "\nEvery written sigma value equals the law's sigma through the stored sensitivities to 1e-6.\n";
    else {
        out << "\nThese written tables differ from the law's sigma through the stored sensitivities:\n\n";
        for (const auto& mismatch : result.written_mismatches)
            out << "- " << mismatch << "\n";
    }
    out << population_section(result.population);
    if (result.loose_classes.empty())
        out << "\nEvery arc class (cell, related pin and output edge) reaches a direct delay sigma of 2 ps at one "
               "validation point or more.\n";
    else {
        out << "\nThe direct delay sigma of these arc classes stays under 2 ps at every validation point, so the 2 ps "
               "floor of the error bound is loose there and the ratio error alone judges them:\n\n";
        for (const auto& name : result.loose_classes)
            out << "- " << name << "\n";
    }
    return out.str();
}

}  // namespace apex::cell
