// Written tables against the kit's, and which cells the library keeps
#include "cell/kit_error.h"

#include "common/error.h"
#include "common/files.h"
#include "common/text.h"
#include "liberty/condition.h"

#include <algorithm>
#include <cmath>
#include <iterator>
#include <limits>
#include <map>
#include <sstream>

namespace apex::cell {

namespace {

const liberty::LibraryCell* find_cell(const std::vector<liberty::LibraryCell>& cells, const std::string& name) {
    for (const auto& cell : cells)
        if (cell.name == name)
            return &cell;
    return nullptr;
}

}  // namespace

std::vector<KitEntry> kit_entries(const liberty::LibraryCell& own, const liberty::LibraryCell& kit) {
    std::vector<KitEntry> entries;
    for (const auto& arc : own.arcs) {
        std::string name = arc.related_pin + " " + arc.timing_sense;
        auto find = [&](const std::string& when) {
            const liberty::LibraryArc* match = nullptr;
            for (const auto& candidate : kit.arcs)
                if (candidate.output == arc.output && candidate.related_pin == arc.related_pin &&
                    candidate.timing_sense == arc.timing_sense && candidate.when == when) {
                    if (match)
                        throw InputError("the kit's " + kit.name + " has two arcs " + name +
                                         (when.empty() ? "" : " when " + when) + " to " + arc.output);
                    match = &candidate;
                }
            return match;
        };
        const liberty::LibraryArc* match = find(arc.when);
        if (!match && !arc.when.empty())
            match = find("");
        if (!match)
            throw InputError("the kit's " + kit.name + " has no arc " + name + " to " + arc.output);
        if (!arc.when.empty())
            name += " when " + arc.when;

        for (const auto& [table_name, table] : arc.tables) {
            auto found = match->tables.find(table_name);
            if (found == match->tables.end())
                throw InputError("the kit's " + kit.name + " arc " + name + " has no " + table_name);
            for (std::size_t i = 0; i < table.index_1.size(); ++i)
                for (std::size_t j = 0; j < table.index_2.size(); ++j) {
                    KitEntry entry{own.name, name, table_name, i, j};
                    entry.slew_ns = table.index_1[i];
                    entry.load_pf = table.index_2[j];
                    entry.own_ns = table.values[i][j];
                    entry.kit_ns = found->second.lookup(entry.slew_ns, entry.load_pf);
                    entry.error_pct = entry.kit_ns == 0 ? std::numeric_limits<double>::infinity()
                                                        : std::fabs(entry.own_ns - entry.kit_ns) /
                                                              std::fabs(entry.kit_ns) * 100.0;
                    entries.push_back(entry);
                }
        }
    }
    return entries;
}

double median(std::vector<double> values) {
    if (values.empty())
        throw RunError("a median of no values");
    std::size_t middle = values.size() / 2;
    std::nth_element(values.begin(), values.begin() + middle, values.end());
    double upper = values[middle];
    if (values.size() % 2 == 1)
        return upper;
    double lower = *std::max_element(values.begin(), values.begin() + middle);
    return 0.5 * (lower + upper);
}

std::vector<CellVerdict> judge_cells(const std::vector<liberty::LibraryCell>& own,
                                     const std::vector<liberty::LibraryCell>& kit, const UnseenResult& unseen,
                                     bool kit_bound) {
    std::vector<CellVerdict> verdicts;
    for (const auto& cell : own) {
        const liberty::LibraryCell* kit_cell = find_cell(kit, cell.name);
        if (!kit_cell)
            throw InputError("the kit's library has no cell " + cell.name);
        CellVerdict verdict;
        verdict.cell = cell.name;

        // Kit median over every point of every table
        std::vector<double> errors;
        for (const auto& entry : kit_entries(cell, *kit_cell))
            errors.push_back(entry.error_pct);
        verdict.kit_median_pct = median(errors);
        verdict.kit_points = errors.size();

        // Worst unseen-point ratio of the cell's default tables, which a conditional group shares where its state
        // is the slowest
        std::vector<UnseenEntry> mine;
        std::copy_if(unseen.entries.begin(), unseen.entries.end(), std::back_inserter(mine),
                     [&](const UnseenEntry& entry) {
                         return entry.cell == cell.name && (entry.when.empty() || entry.default_table);
                     });
        if (mine.empty())
            throw InputError("the unseen-point check holds no entry of " + cell.name);
        verdict.unseen_worst = worst_entry(mine).ratio;
        verdict.unseen_points = mine.size();

        verdict.kit_judged = kit_bound;
        verdict.written = (!kit_bound || verdict.kit_median_pct <= kit_median_bound_pct) && verdict.unseen_worst <= 1.0;

        // Each conditional group at its own points
        for (const auto& arc : cell.arcs) {
            if (arc.when.empty())
                continue;
            GroupVerdict group{arc.related_pin, arc.timing_sense, arc.when, {}, 0, true};
            std::vector<UnseenEntry> own;
            std::copy_if(unseen.entries.begin(), unseen.entries.end(), std::back_inserter(own),
                         [&](const UnseenEntry& entry) {
                             return entry.cell == cell.name && entry.when == arc.when &&
                                    entry.arc == arc.related_pin + " " + arc.timing_sense + " when " + arc.when;
                         });
            if (own.empty())
                throw InputError("the unseen-point check holds no entry of " + cell.name + " " + arc.related_pin +
                                 " when " + arc.when);
            group.worst = worst_entry(own);
            group.unseen_points = own.size();
            group.written = group.worst.ratio <= 1.0;
            verdict.conditional.push_back(group);
        }
        verdicts.push_back(verdict);
    }
    return verdicts;
}

std::vector<CellRecord> written_records(const std::vector<CellRecord>& records,
                                        const std::vector<CellVerdict>& verdicts) {
    if (verdicts.size() != records.size())
        throw RunError(std::to_string(verdicts.size()) + " verdicts for " + std::to_string(records.size()) +
                       " cells");
    std::vector<CellRecord> written;
    for (std::size_t c = 0; c < records.size(); ++c) {
        if (verdicts[c].cell != records[c].netlist.name)
            throw RunError("the verdict of " + verdicts[c].cell + " stands where " + records[c].netlist.name + " is");
        if (!verdicts[c].written)
            continue;
        CellRecord kept = records[c];
        for (const auto& group : verdicts[c].conditional) {
            if (group.written)
                continue;
            std::size_t removed = 0;
            for (auto& pin : kept.model.outputs) {
                auto& timing = pin.timing;
                auto before = timing.size();
                timing.erase(std::remove_if(timing.begin(), timing.end(),
                                            [&](const liberty::TimingArc& arc) {
                                                return arc.related_pin == group.related_pin &&
                                                       arc.timing_sense == group.sense && arc.when == group.when;
                                            }),
                             timing.end());
                removed += before - timing.size();
            }
            if (removed != 1)
                throw RunError(records[c].netlist.name + " holds " + std::to_string(removed) + " timing groups " +
                               group.related_pin + " " + group.sense + " when " + group.when + ", not one");
        }
        written.push_back(kept);
    }
    return written;
}

std::string left_out_rows(const std::vector<CellVerdict>& verdicts, const std::string& corner) {
    std::ostringstream rows;
    for (const auto& verdict : verdicts) {
        if (verdict.written)
            continue;
        rows << "apex-drift:liberty:" << verdict.cell << "/" << corner << "/present    left out of the library: kit "
             << "median " << formatted("%.2f", verdict.kit_median_pct) << " % ("
             << (verdict.kit_judged ? "bound " + formatted("%g", kit_median_bound_pct) + " %" : "not judged")
             << "), worst unseen-point error " << formatted("%.3f", verdict.unseen_worst) << " times the bound\n";
    }
    for (const auto& verdict : verdicts) {
        if (!verdict.written)
            continue;
        for (const auto& group : verdict.conditional) {
            if (group.written)
                continue;
            const UnseenEntry& w = group.worst;
            rows << conditional_key(verdict.cell, corner, group.related_pin, group.sense, group.when)
                 << "    left out of the library, its default group kept: worst unseen-point error "
                 << formatted("%.3f", w.ratio) << " times the bound, " << w.table << " at "
                 << formatted("%.4g", w.point.slew_ns) << " ns and " << formatted("%.4g", w.point.load_pf)
                 << " pF, table " << formatted("%.2f", w.table_ns * 1e3) << " ps against "
                 << formatted("%.2f", w.direct_ns * 1e3) << " ps direct\n";
        }
    }
    return rows.str();
}

std::string verdict_section(const std::vector<CellVerdict>& verdicts) {
    std::ostringstream out;
    bool kit_judged = !verdicts.empty() && verdicts.front().kit_judged;
    out << "## Cells written\n\n";
    if (kit_judged)
        out << "A cell is written when the median error of its delays and slews against the kit's tables is at most "
            << formatted("%g", kit_median_bound_pct) << " % and its worst unseen-point error is at most the bound.\n\n";
    else
        out << "A cell is written when its worst unseen-point error is at most the bound. The corner is unlike the "
            << "kit's by design, so its median error against the kit's tables is given and not judged.\n\n";
    out << "| Cell | Kit median (%) | Points | Worst unseen-point error over bound | Points | Written |\n"
        << "| --- | --- | --- | --- | --- | --- |\n";
    for (const auto& verdict : verdicts)
        out << "| " << verdict.cell << " | " << formatted("%.2f", verdict.kit_median_pct) << " | " << verdict.kit_points
            << " | " << formatted("%.3f", verdict.unseen_worst) << " | " << verdict.unseen_points << " | "
            << (verdict.written ? "yes" : "no, left out") << " |\n";

    // Conditional groups of the written cells
    bool any = false;
    for (const auto& verdict : verdicts)
        any |= verdict.written && !verdict.conditional.empty();
    if (!any)
        return out.str();
    out << "\nA conditional timing group (one side state under `when`) is judged at its own unseen points. One over "
        << "the bound is left out and its default group, the slowest state, is kept.\n\n"
        << "| Cell | Arc | when | Worst unseen-point error over bound | Points | Written |\n"
        << "| --- | --- | --- | --- | --- | --- |\n";
    for (const auto& verdict : verdicts) {
        if (!verdict.written)
            continue;
        for (const auto& group : verdict.conditional)
            out << "| " << verdict.cell << " | " << group.related_pin << " " << group.sense << " | `" << group.when
                << "` | " << formatted("%.3f", group.worst.ratio) << " | " << group.unseen_points << " | "
                << (group.written ? "yes" : "no, left out") << " |\n";
    }
    return out.str();
}

double ReferenceEntry::error_pct() const {
    return std::fabs(own_ps - kit_ps) / std::fabs(kit_ps) * 100.0;
}

double ReferenceEntry::signed_error_pct() const {
    return (own_ps - kit_ps) / std::fabs(kit_ps) * 100.0;
}

std::vector<ReferenceEntry> read_reference_csv(const std::filesystem::path& csv,
                                               const std::vector<liberty::LibraryCell>& library) {
    if (!std::filesystem::exists(csv))
        throw InputError(csv.string() + " is missing; signoff run writes it");
    std::istringstream in(read_file(csv));
    std::string line;

    // Lines may end in CR LF, as a CSV writer's do
    auto next_line = [&]() {
        if (!std::getline(in, line))
            return false;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        return true;
    };
    next_line();
    const std::string header = "cell,arc,timing_type,table,index,own_ps,kit_ps";
    if (line != header)
        throw InputError(csv.string() + ":1: expected the header '" + header + "'");

    std::map<std::string, std::size_t> occurrences;
    std::vector<ReferenceEntry> entries;
    int number = 1;
    while (next_line()) {
        ++number;
        std::string where = csv.string() + ":" + std::to_string(number);
        if (line.empty())
            continue;

        // Split the seven fields
        std::vector<std::string> fields = split_fields(line);
        if (fields.size() != 7)
            throw InputError(where + ": expected 7 fields, found " + std::to_string(fields.size()));
        ReferenceEntry entry;
        entry.cell = fields[0];
        // A conditional group's arc carries its when after '@'
        std::string pins = fields[1];
        auto at = pins.find('@');
        if (at != std::string::npos) {
            entry.when = pins.substr(at + 1);
            pins.erase(at);
            if (entry.when.empty())
                throw InputError(where + ": arc '" + fields[1] + "' has an empty condition after '@'");
        }
        auto dash = pins.find('-');
        if (dash == std::string::npos || dash == 0 || dash + 1 == pins.size())
            throw InputError(where + ": arc '" + fields[1] + "' is not RELATED-OUTPUT or RELATED-OUTPUT@WHEN");
        entry.related_pin = pins.substr(0, dash);
        entry.output = pins.substr(dash + 1);
        entry.timing_type = fields[2];
        entry.table = fields[3];
        std::istringstream index(fields[4]);
        std::string rest;
        if (!(index >> entry.row >> entry.column) || (index >> rest))
            throw InputError(where + ": index '" + fields[4] + "' is not two whole numbers");
        char* end = nullptr;
        entry.own_ps = std::strtod(fields[5].c_str(), &end);
        bool own_ok = end && *end == '\0' && !fields[5].empty() && std::isfinite(entry.own_ps);
        entry.kit_ps = std::strtod(fields[6].c_str(), &end);
        bool kit_ok = end && *end == '\0' && !fields[6].empty() && std::isfinite(entry.kit_ps);
        if (!own_ok || !kit_ok || entry.kit_ps == 0)
            throw InputError(where + ": own_ps and kit_ps must be finite numbers and kit_ps not zero");

        // The n-th timing group of this pin pair and condition holds the n-th entry of this table and point
        const liberty::LibraryCell* cell = find_cell(library, entry.cell);
        if (!cell)
            throw InputError(where + ": the written library has no cell " + entry.cell);
        // Conditions match by the vectors they hold, because signoff writes a when without its spaces
        std::vector<bool> condition;
        if (!entry.when.empty()) {
            try {
                condition = liberty::function_vectors(entry.when, cell->inputs);
            } catch (const InputError& error) {
                throw InputError(where + ": " + error.what());
            }
        }
        auto same_condition = [&](const liberty::LibraryArc& candidate) {
            if (candidate.when.empty() || entry.when.empty())
                return candidate.when.empty() && entry.when.empty();
            return liberty::function_vectors(candidate.when, cell->inputs) == condition;
        };
        std::size_t wanted = occurrences[fields[0] + "," + fields[1] + "," + fields[3] + "," + fields[4]]++;
        const liberty::LibraryArc* arc = nullptr;
        std::size_t seen = 0;
        for (const auto& candidate : cell->arcs)
            if (candidate.related_pin == entry.related_pin && candidate.output == entry.output &&
                same_condition(candidate) && seen++ == wanted)
                arc = &candidate;
        if (!arc)
            throw InputError(where + ": the written library has no timing group " + std::to_string(wanted + 1) +
                             " from " + entry.related_pin + " to " + entry.output +
                             (entry.when.empty() ? "" : " when " + entry.when) + " in " + entry.cell);
        auto table = arc->tables.find(entry.table);
        if (table == arc->tables.end() || entry.row >= table->second.index_1.size() ||
            entry.column >= table->second.index_2.size())
            throw InputError(where + ": the written library has no " + entry.table + " point " + fields[4]);
        double written_ps = table->second.values[entry.row][entry.column] * 1e3;
        if (std::fabs(written_ps - entry.own_ps) > 0.01)
            throw InputError(where + ": own_ps " + fields[5] + " differs from the written " +
                             formatted("%.4f", written_ps) + " ps");
        entry.sense = arc->timing_sense;
        entry.when = arc->when;
        entry.slew_ns = table->second.index_1[entry.row];
        entry.load_pf = table->second.index_2[entry.column];
        entries.push_back(entry);
    }
    if (entries.empty())
        throw InputError(csv.string() + " holds no entry");
    return entries;
}

std::vector<ClassError> class_errors(const std::vector<ReferenceEntry>& entries) {
    std::vector<std::string> order;
    std::map<std::string, std::vector<const ReferenceEntry*>> groups;
    for (const auto& entry : entries) {
        std::string arc = entry.related_pin + " " + entry.sense + (entry.when.empty() ? "" : " when " + entry.when);
        std::string key = entry.cell + "|" + arc + "|" + entry.table;
        if (!groups.count(key))
            order.push_back(key);
        groups[key].push_back(&entry);
    }

    std::vector<ClassError> classes;
    for (const auto& key : order) {
        const auto& members = groups[key];
        ClassError error;
        error.cell = members.front()->cell;
        error.arc = members.front()->related_pin + " " + members.front()->sense +
                    (members.front()->when.empty() ? "" : " when " + members.front()->when);
        error.table = members.front()->table;
        error.count = members.size();

        std::size_t rows = 0, columns = 0;
        std::vector<double> magnitudes, signs;
        error.worst = *members.front();
        for (const auto* entry : members) {
            magnitudes.push_back(entry->error_pct());
            signs.push_back(entry->signed_error_pct());
            if (entry->error_pct() > error.worst.error_pct())
                error.worst = *entry;
            rows = std::max(rows, entry->row + 1);
            columns = std::max(columns, entry->column + 1);
        }
        error.median_pct = median(magnitudes);
        error.signed_median_pct = median(signs);

        // Signed median of each half of both axes; an odd axis puts its middle point in the upper half
        for (int upper_slew = 0; upper_slew < 2; ++upper_slew)
            for (int upper_load = 0; upper_load < 2; ++upper_load) {
                std::vector<double> quadrant;
                for (const auto* entry : members)
                    if ((entry->row >= rows / 2) == (upper_slew == 1) &&
                        (entry->column >= columns / 2) == (upper_load == 1))
                        quadrant.push_back(entry->signed_error_pct());
                error.quadrant_pct[upper_slew][upper_load] =
                    quadrant.empty() ? std::numeric_limits<double>::quiet_NaN() : median(quadrant);
            }
        classes.push_back(error);
    }
    return classes;
}

std::vector<CellError> cell_errors(const std::vector<ReferenceEntry>& entries) {
    std::vector<CellError> cells;
    std::map<std::string, std::vector<double>> magnitudes;
    for (const auto& entry : entries) {
        auto found = std::find_if(cells.begin(), cells.end(), [&](const CellError& c) { return c.cell == entry.cell; });
        if (found == cells.end()) {
            cells.push_back({entry.cell, 0, 0, entry});
            found = cells.end() - 1;
        }
        ++found->count;
        if (entry.error_pct() > found->worst.error_pct())
            found->worst = entry;
        magnitudes[entry.cell].push_back(entry.error_pct());
    }
    for (auto& cell : cells)
        cell.median_pct = median(magnitudes[cell.cell]);
    return cells;
}

std::vector<CellError> cells_over_bound(const std::vector<CellError>& cells) {
    std::vector<CellError> over;
    for (const auto& cell : cells)
        if (cell.median_pct > kit_median_bound_pct)
            over.push_back(cell);
    return over;
}

std::string kit_error_report(const std::vector<ReferenceEntry>& entries, const std::string& csv,
                             const std::string& library, const std::string& command) {
    std::vector<double> all;
    for (const auto& entry : entries)
        all.push_back(entry.error_pct());
    auto point = [](const ReferenceEntry& entry) {
        return formatted("%.4g", entry.slew_ns) + " ns, " + formatted("%.4g", entry.load_pf * 1e3) + " fF";
    };

    std::ostringstream out;
    out << "# Kit error at tt\n\n"
        << "Generated by `" << command << "` from signoff's per-entry comparison `" << csv
        << "` and the written library `" << library << "`. An entry is one point of the written grid, where the "
        << "kit's table is interpolated. Error is |own - kit| / |kit|, and the signed error (own - kit) / |kit| is "
        << "positive where the written table is slower than the kit's.\n\n"
        << "The median over all " << entries.size() << " entries is " << formatted("%.2f", median(all)) << " %.\n\n"
        << "## Cells\n\n| Cell | Entries | Median (%) | Worst (%) | Worst entry |\n| --- | --- | --- | --- | --- |\n";
    for (const auto& cell : cell_errors(entries))
        out << "| " << cell.cell << " | " << cell.count << " | " << formatted("%.2f", cell.median_pct) << " | "
            << formatted("%.1f", cell.worst.error_pct()) << " | " << cell.worst.related_pin << " " << cell.worst.sense
            << " " << cell.worst.table << " at " << point(cell.worst) << " (own "
            << formatted("%.2f", cell.worst.own_ps) << " ps, kit " << formatted("%.2f", cell.worst.kit_ps)
            << " ps) |\n";

    out << "\n## Arc classes\n\nThe four signed columns are medians over each half of the transition and load "
        << "axes (lower transition and lower load first).\n\n"
        << "| Cell | Arc | Table | Median (%) | Signed median (%) | Worst (%) | Worst at | Low tr, low load | "
        << "High tr, low load | Low tr, high load | High tr, high load |\n"
        << "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
    for (const auto& error : class_errors(entries))
        out << "| " << error.cell << " | " << error.arc << " | " << error.table << " | "
            << formatted("%.2f", error.median_pct) << " | " << formatted("%+.2f", error.signed_median_pct) << " | "
            << formatted("%.1f", error.worst.error_pct()) << " | " << point(error.worst) << " | "
            << formatted("%+.1f", error.quadrant_pct[0][0]) << " | " << formatted("%+.1f", error.quadrant_pct[1][0])
            << " | " << formatted("%+.1f", error.quadrant_pct[0][1]) << " | "
            << formatted("%+.1f", error.quadrant_pct[1][1])
            << " |\n";
    return out.str();
}

}  // namespace apex::cell
