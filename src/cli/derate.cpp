// Commands of the ageing derate
#include "cli/commands.h"

#include "cell/aged.h"
#include "cell/netlist.h"
#include "cell/sigma.h"
#include "cli/common.h"
#include "common/error.h"
#include "common/files.h"
#include "common/text.h"
#include "defect/cases.h"
#include "defect/fitted.h"
#include "device/devices.h"
#include "device/idvg.h"
#include "liberty/header.h"
#include "liberty/library.h"
#include "spice/deck.h"
#include "spice/runner.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

namespace apex::cli {

namespace {

// Every cell unless --cells names some
std::vector<std::string> derate_cells(const Arguments& arguments) {
    return arguments.options.count("--cells") ? cell_list(arguments) : known_cells();
}

std::string short_device(const std::string& device) {
    const std::string prefix = "sky130_fd_pr__";
    return device.rfind(prefix, 0) == 0 ? device.substr(prefix.size()) : device;
}

// Fitted law of every device type in the cells' extracted netlists
std::map<std::string, cell::DeviceLaw> cell_laws(const Settings& fresh, const std::vector<std::string>& cells,
                                                 const std::filesystem::path& law_file) {
    std::set<std::string> devices;
    for (const auto& cell : cells)
        for (const auto& transistor : cell::read_netlist(fresh.netlist(cell), cell).transistors)
            devices.insert(transistor.model);
    return cell::device_laws(defect::read_fitted_laws(law_file), devices, law_file);
}

// Shift figures: every transistor's source against its fitted law, and each cell device's fitted law against the
// true one of the case file
struct ShiftFigures {
    std::vector<cell::ShiftRatio> netlist, fitted;
    std::map<std::string, cell::DeviceLaw> laws;
    std::map<std::string, defect::McfCase> truth;
};

ShiftFigures shift_figures(const Settings& settings, const std::vector<std::string>& cells,
                           const std::filesystem::path& law_file, const std::filesystem::path& cases) {
    Settings fresh = settings;
    fresh.aged = false;
    Settings aged = settings;
    aged.aged = true;

    ShiftFigures figures;
    figures.laws = cell_laws(fresh, cells, law_file);

    // Netlist sources read back
    for (const auto& cell : cells) {
        auto path = std::filesystem::path("build/netlist") / aged.corner_folder() / (cell + ".spice");
        for (const auto& applied : cell::read_applied_shifts(path, fresh.netlist(cell))) {
            auto law = figures.laws.find(applied.model);
            if (law == figures.laws.end())
                throw InputError(path.string() + ": " + applied.transistor + " is a " + applied.model +
                                 ", which the extracted netlists do not hold");
            std::string what = cell + " " + applied.transistor;
            if (!applied.problem.empty())
                what += " (" + applied.problem + ")";
            figures.netlist.push_back({what, applied.shift_v, law->second.n0 * law->second.shift.mean()});
        }
    }

    // Fitted law against the case file's true law at the nominal bias
    auto mcf = defect::read_mcf_cases(cases);
    for (const auto& [device, law] : figures.laws) {
        const defect::McfCase* truth = nullptr;
        for (const auto& entry : mcf.cases)
            if (entry.device == device && entry.bias == "nominal")
                truth = &entry;
        if (!truth)
            throw InputError(cases.string() + " has no case of " + device + " at the nominal bias");
        figures.truth[device] = *truth;
        figures.fitted.push_back({device, law.n0 * law.shift.mean(), truth->count.n0 * truth->shift.mean()});
    }
    return figures;
}

// The second document's gap: each cell device's mean shift applied at its three sensing biases, and the shift that
// dId/gm infers, from direct operating points
std::string gap_section(const Settings& settings, const std::map<std::string, cell::DeviceLaw>& laws) {
    std::ostringstream out;
    out << "\n## Shift inferred from the current step\n\nEach device's mean aged shift m is applied by a gate-series "
        << "source at |Vds| = 0.1 V, and the shift is inferred back as dId/gm, with the current step and gm of direct "
        << "operating points (gm from a millivolt either side) at the sensing bias Vs and at Vdd. The second "
        << "document (section III.A) finds on measured devices that dId/gm(Vdd) is on average twice the shift "
        << "measured at Vth. A gate-series source moves the whole channel by the same amount, so it can show only "
        << "the part of that gap that comes from the curvature of Id-Vg, not the localized current paths under a "
        << "trap or the mobility loss from its charge that the document gives as the causes.\n\n"
        << "| Device | Bias | Vs (V) | m (mV) | dId (A) | gm at Vs (S) | dId/gm at Vs (mV) | dId/gm at Vdd (mV) |\n"
        << "| --- | --- | --- | --- | --- | --- | --- | --- |\n";
    spice::Runner runner(runner_options(settings));
    std::string check;
    for (const auto& [name, law] : laws) {
        const auto& known = device::find_device(name);
        auto table = device::read_idvg_csv(device::idvg_folder(settings) / (name + ".csv"), known, settings);
        device::IdvgCurve curve(table);
        std::vector<device::GuardPoint> points;
        for (const auto& bias : device::sensing_biases(device::extract_threshold(table), known)) {
            device::GuardPoint point;
            point.device = name;
            point.bias = bias.name;
            point.vs = bias.vg;
            point.has_gm = true;
            point.table_gm = curve.gm(bias.vg);
            points.push_back(point);
        }
        double m = law.n0 * law.shift.mean();
        auto result = runner.run({device::guard_job(settings, points, m)});
        device::read_guard_result(result[0], points);
        for (const auto& row : cell::gap_rows(points, m, known.nominal_vgs))
            out << "| " << short_device(row.device) << " | " << row.bias << " | " << formatted("%.4f", row.vs) << " | "
                << formatted("%.3f", row.applied_v * 1e3) << " | " << formatted("%.4g", row.delta_id) << " | "
                << formatted("%.4g", row.gm) << " | " << formatted("%.3f", row.inferred_vs * 1e3) << " | "
                << formatted("%.3f", row.inferred_vdd * 1e3) << " |\n";

        // gm of the direct points against the Id-Vg table at the midpoint bias
        for (const auto& point : points)
            if (point.bias == "midpoint")
                check += "- " + short_device(name) + " at the midpoint bias (" + formatted("%.4f", point.vs) +
                         " V): gm " + formatted("%.6g", point.direct_gm) + " S direct, " +
                         formatted("%.6g", point.table_gm) + " S from the Id-Vg table, " +
                         formatted("%.3g", device::percent_error(point.table_gm, point.direct_gm)) + " % apart\n";
    }
    out << "\nThe gm of the direct points is checked against the Id-Vg table at one bias of each device:\n\n" << check;
    return out.str();
}

const std::filesystem::path sigma_folder = "build/derate/sigma";

// Sigma with every group stepped against the groups counted, for the side state of each cell that leaves most out
std::string sigma_left_out_section(const std::vector<cell::StateSensitivity>& states,
                                   const std::vector<cell::ShiftVectors>& vectors, const cell::SigmaLimits& limits) {
    std::ostringstream out;
    out << "\n## Groups left out of the sigma tables\n\nA symmetry group whose gate is a side input held at its off "
        << "level is not stepped. For the side state of each cell that leaves the most groups out, every group was "
        << "stepped, and the table gives the largest change of sigma over the kit's points and the four tables when "
        << "the left-out groups count too, where that sigma is at least 0.2 ps. It must stay under "
        << formatted("%g", limits.left_out_bound * 100) << " %.\n\n"
        << "| Cell | Arc | Groups left out | Largest change (%) |\n| --- | --- | --- | --- |\n";
    std::set<std::string> shown;
    for (const auto& state : states) {
        std::string left;
        for (std::size_t g = 0; g < state.groups.size(); ++g)
            if (!state.in_tables[g])
                left += (left.empty() ? "" : ", ") + state.groups[g].name();
        if (left.empty())
            continue;
        shown.insert(state.cell);
        double change = cell::left_out_change(state, cell::cell_vectors(vectors, state.cell), cell::law_samples,
                                              limits.ratio_floor_ns);
        out << "| " << state.cell << " | " << state.related_pin << " " << state.sense << " when `" << state.when
            << "` | " << left << " | " << formatted("%.3f", change * 100) << " |\n";
    }
    for (const auto& entry : vectors)
        if (!shown.count(entry.cell))
            out << "| " << entry.cell << " | every side state | none | 0 |\n";
    return out.str();
}

std::string pct(double value) {
    return formatted("%+.2f", value);
}

}  // namespace

int command_derate(const Arguments& arguments) {
    auto start = std::chrono::steady_clock::now();
    Settings settings = settings_from(arguments);
    settings.aged = false;
    Settings aged = settings;
    aged.aged = true;
    auto cells = derate_cells(arguments);
    auto law_file = defect::fit_folder(settings.corner) / "fit_laws.csv";

    // Laws of the cells' device types
    auto laws = cell_laws(settings, cells, law_file);
    for (const auto& [device, law] : laws) {
        auto shift = defect::transistor_shift(law.shift, law.n0, 1.0);
        std::printf("derate: %s N0 %.3f, mean shift %.3f mV, sigma %.3f mV at the fitted size\n", device.c_str(),
                    law.n0, shift.mean * 1e3, std::sqrt(shift.variance) * 1e3);
    }

    // Aged netlists, and the parametric copies that the sigma decks set
    auto netlists = std::filesystem::path("build/netlist") / aged.corner_folder();
    std::filesystem::create_directories(netlists);
    std::filesystem::create_directories(sigma_folder);
    cell::SigmaLimits limits;
    std::vector<cell::ShiftVectors> vectors;
    for (const auto& cell : cells) {
        auto source = settings.netlist(cell);
        // The note names no option, because the netlist's text is part of every deck's cache key
        std::string generator = "written by apex-drift derate from " + law_file.string();
        auto written = cell::aged_netlist(read_file(source), source.string(), laws, generator);
        write_atomic(netlists / (cell + ".spice"), written.text);
        write_atomic(sigma_folder / (cell + ".spice"),
                     cell::aged_netlist(read_file(source), source.string(), laws, generator, true).text);
        vectors.push_back(cell::draw_vectors(cell, written.transistors, laws, limits.vectors, limits.vector_seed));
        std::printf("derate: %s, %zu transistors\n", (netlists / (cell + ".spice")).string().c_str(),
                    written.transistors.size());
    }
    if (arguments.options.count("--netlists-only"))
        return 0;
    write_atomic(sigma_folder / "vectors.csv",
                 cell::vectors_csv(vectors, "shift vectors written by `" + arguments.line + "` at commit " +
                                                source_commit() + " from " + law_file.string()));

    // Aged library on the fresh grids, judged at unseen points, with the sigma tables of the cells kept
    auto fresh_lib = written_library(arguments, settings);
    auto aged_lib = std::filesystem::path("build/lib") / (aged.corner_name() + ".lib");
    std::vector<cell::StateSensitivity> sensitivities;
    std::string left_out_section;
    auto add_sigma = [&](std::vector<cell::CellRecord>& kept, liberty::KitHeader& header, spice::Runner& runner) {
        auto sigma_start = std::chrono::steady_clock::now();
        int before = runner.transients();
        std::map<std::string, cell::Grid> grids;
        for (const auto& record : kept)
            grids[record.netlist.name] = cell::sigma_grid(header, record.netlist.name);
        sensitivities = cell::run_sensitivities(aged, header, kept, vectors, sigma_folder, runner, limits, grids);
        write_atomic(sigma_folder / "sensitivities.csv",
                     cell::sensitivities_csv(sensitivities, "sensitivities written by `" + arguments.line +
                                                                "` at commit " + source_commit()));
        cell::add_sigma_tables(kept, header, sensitivities, vectors);
        left_out_section = sigma_left_out_section(sensitivities, vectors, limits);
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - sigma_start).count();
        std::printf("derate: sensitivities of %zu side states, %d transients, %.1f s\n", sensitivities.size(),
                    runner.transients() - before, seconds);
    };
    auto verdicts = characterize_library(arguments, aged, cells, aged_lib, add_sigma);

    // Report: shifts, then the change of every arc class
    auto figures = shift_figures(settings, cells, law_file, cases_file(arguments));
    std::ostringstream report;
    report << "# Ageing derate at " << aged.corner_name() << "\n\n"
           << "Written by `" << arguments.line << "` at commit " << source_commit() << " from " << law_file.string()
           << ". Every defect of equation 6 is taken as charged, so a transistor's count is the fitted N0 of its "
           << "device type at the nominal bias. The mean shift m = N0 E[dVth] is applied as a gate-series source in "
           << "`build/netlist/" << aged.corner_folder() << "/`, and sigma = sqrt(N0 E[dVth^2] / s) is given for a "
           << "transistor of the fitted size (s = 1), which every transistor of the five cells has.\n\n"
           << "| Device | Fitted N0 | True N0 | Fitted m (mV) | True m (mV) | Fitted over true | Fitted sigma (mV) |\n"
           << "| --- | --- | --- | --- | --- | --- | --- |\n";
    for (const auto& [device, law] : figures.laws) {
        const auto& truth = figures.truth.at(device);
        auto fitted = defect::transistor_shift(law.shift, law.n0, 1.0);
        auto real = defect::transistor_shift(truth.shift, truth.count.n0, 1.0);
        report << "| " << short_device(device) << " | " << formatted("%.3f", law.n0) << " | "
               << formatted("%.3f", truth.count.n0) << " | " << formatted("%.3f", fitted.mean * 1e3) << " | "
               << formatted("%.3f", real.mean * 1e3) << " | " << formatted("%.4f", fitted.mean / real.mean) << " | "
               << formatted("%.3f", std::sqrt(fitted.variance) * 1e3) << " |\n";
    }
    const auto& netlist_worst = cell::furthest_ratio(figures.netlist);
    report << "\nOver the " << figures.netlist.size() << " transistors, the source value read back from the aged "
           << "netlists over N0 E[dVth] of its law is furthest from 1 at " << formatted("%.6f", netlist_worst.ratio())
           << " (" << netlist_worst.what << ").\n\n";

    auto fresh_cells = liberty::read_library_arcs(fresh_lib);
    auto aged_cells = liberty::read_library_arcs(aged_lib);
    report << "## Fresh to aged\n\nChange of every point of each arc class's tables from `" << fresh_lib.string()
           << "` to `" << aged_lib.string() << "`. The median is in % of the fresh value over every point. The "
           << "worst is the change of largest magnitude, in ps over every point and in % over the points whose fresh "
           << "value is at least 40 ps, because a delay of a few ps at a slow input and a light load changes by "
           << "hundreds of % for a shift of a few ps.\n\n"
           << "| Cell | Related pin | Sense | Output edge | Points | Delay median (%) | Delay worst (%) "
           << "| Delay worst (ps) | Slew median (%) | Slew worst (%) | Slew worst (ps) |\n"
           << "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
    auto percent = [](double value) { return std::isnan(value) ? std::string("none over 40 ps") : pct(value); };
    for (const auto& change : cell::arc_changes(fresh_cells, aged_cells))
        report << "| " << change.cell << " | " << change.related_pin << " | " << change.sense
               << (change.when.empty() ? "" : " when `" + change.when + "`") << " | " << change.edge
               << " | " << change.points << " | " << pct(change.delay_median_pct) << " | "
               << percent(change.delay_worst_pct) << " | " << pct(change.delay_worst_ps) << " | "
               << pct(change.slew_median_pct) << " | " << percent(change.slew_worst_pct) << " | "
               << pct(change.slew_worst_ps) << " |\n";
    for (const auto& verdict : verdicts)
        if (!verdict.written)
            report << "\n" << verdict.cell << " is left out of the aged library, so it has no row.\n";
    for (const auto& group : cell::one_sided_groups(fresh_cells, aged_cells))
        report << "\nThe conditional group " << group << " is held by one library alone, so it has no row.\n";

    // Change of the tables against the change of direct runs at the unseen points of both libraries
    auto header = liberty::read_kit_header(settings.kit_liberty(), known_cells());
    spice::Runner runner(runner_options(settings));
    auto fresh_unseen = cell::check_unseen(settings, header, fresh_lib, runner);
    auto aged_unseen = cell::check_unseen(aged, header, aged_lib, runner);
    auto ratios = cell::change_ratios(fresh_unseen, aged_unseen, 0.002);
    report << "\n## Change at unseen points\n\nAt the unseen points that the fresh and the aged check both draw, "
           << "the change of the aged table from the fresh one over the change of the direct runs, where the direct "
           << "change is at least 2 ps. A ratio of 1 means that the aged table moved as the cell did. No row of the "
           << "specification bounds it, so it is reported and not judged. The direct runs came from "
           << runner.simulations() << " ngspice runs and " << runner.cache_hits() << " cache hits.\n\n"
           << "| Table | Points | Least | 5th percentile | Median | 95th percentile | Greatest |\n"
           << "| --- | --- | --- | --- | --- | --- | --- |\n";
    for (auto& [table, values] : ratios) {
        std::sort(values.begin(), values.end());
        auto at = [&](double share) { return values[static_cast<std::size_t>(share * (values.size() - 1) + 0.5)]; };
        report << "| " << table << " | " << values.size() << " | " << formatted("%.3f", values.front()) << " | "
               << formatted("%.3f", at(0.05)) << " | " << formatted("%.4f", at(0.5)) << " | "
               << formatted("%.3f", at(0.95)) << " | " << formatted("%.3f", values.back()) << " |\n";
    }
    report << left_out_section << gap_section(settings, laws);
    std::filesystem::create_directories("build/derate");
    write_atomic("build/derate/report.md", report.str());

    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::printf("derate: aged library %s, report build/derate/report.md, %.1f s\n", aged_lib.string().c_str(), seconds);
    return 0;
}

int command_derate_figures(const Arguments& arguments) {
    Settings settings = settings_from(arguments);
    auto law_file = defect::fit_folder(settings.corner) / "fit_laws.csv";

    auto figures = shift_figures(settings, derate_cells(arguments), law_file, cases_file(arguments));

    // Every value under its row's name, because signoff judges each one
    for (const auto& entry : figures.fitted) {
        std::printf("derate: %s N0 E[dVth] fitted %.4f mV, true %.4f mV\n", entry.what.c_str(), entry.applied_v * 1e3,
                    entry.expected_v * 1e3);
        std::printf("fitted_shift_ratio = %.6f\n", entry.ratio());
    }
    for (const auto& entry : figures.netlist) {
        std::printf("derate: %s source %.6f mV, N0 E[dVth] %.6f mV\n", entry.what.c_str(), entry.applied_v * 1e3,
                    entry.expected_v * 1e3);
        std::printf("netlist_shift_ratio = %.6f\n", entry.ratio());
    }
    const auto& netlist = cell::furthest_ratio(figures.netlist);
    const auto& fitted = cell::furthest_ratio(figures.fitted);
    std::printf("derate: furthest from 1: source of %s at %.6f, fitted law of %s at %.6f\n", netlist.what.c_str(),
                netlist.ratio(), fitted.what.c_str(), fitted.ratio());
    return 0;
}

int command_sigma_figures(const Arguments& arguments) {
    auto start = std::chrono::steady_clock::now();
    Settings settings = settings_from(arguments);
    settings.aged = true;
    cell::SigmaLimits limits;
    std::size_t samples = 50;
    if (auto found = arguments.options.find("--samples"); found != arguments.options.end()) {
        double value = number_option("--samples", found->second);
        if (value < 2 || value > static_cast<double>(limits.vectors) || value != std::floor(value))
            throw UsageError("--samples must be a whole number from 2 to " + std::to_string(limits.vectors));
        samples = static_cast<std::size_t>(value);
    }
    if (auto found = arguments.options.find("--seed"); found != arguments.options.end()) {
        double value = number_option("--seed", found->second);
        if (value < 0 || value != std::floor(value))
            throw UsageError("--seed must be a whole number of 0 or more");
        limits.point_seed = static_cast<std::uint64_t>(value);
    }

    // The written library, its netlists and the stored sensitivities and vectors
    auto library = std::filesystem::path("build/lib") / (settings.corner_name() + ".lib");
    cell::check_aged_sources(library, std::filesystem::path("build/netlist") / settings.corner_folder());
    auto vectors = cell::read_vectors_csv(sigma_folder / "vectors.csv");
    auto states = cell::read_sensitivities_csv(sigma_folder / "sensitivities.csv");
    auto header = liberty::read_kit_header(settings.kit_liberty(), known_cells());

    // A fresh draw of the fitted laws, with a seed of its own, for every cell of the stored vectors
    Settings fresh = settings;
    fresh.aged = false;
    auto law_file = defect::fit_folder(settings.corner) / "fit_laws.csv";
    std::vector<std::string> cells;
    for (const auto& entry : vectors)
        cells.push_back(entry.cell);
    auto laws = cell_laws(fresh, cells, law_file);
    std::vector<cell::ShiftVectors> drawn;
    for (const auto& cell : cells) {
        auto source = fresh.netlist(cell);
        auto transistors = cell::aged_netlist(read_file(source), source.string(), laws, "").transistors;
        drawn.push_back(cell::draw_vectors(cell, transistors, laws, limits.population_vectors,
                                           limits.population_seed));

        // The stored vectors must come from these laws, or the draw judges another fit
        cell::check_same_laws(cell::cell_vectors(vectors, cell), drawn.back(),
                              (sigma_folder / "vectors.csv").string() + " against " + law_file.string());
    }

    spice::Runner runner(runner_options(settings));
    auto result = cell::check_sigma(settings, header, library, states, vectors, sigma_folder, samples, runner, limits,
                                    drawn);

    // Every value under its row's name, because signoff judges each one
    for (const auto& entry : result.entries) {
        std::printf("sigma: %s %s %s%s %s at %.5g ns, %.5g pF: table %.4f ps (read %.4f ps), direct %.4f ps over %zu "
                    "samples, run mean %.5f ns against the aged table %.5f ns\n",
                    entry.cell.c_str(), entry.related_pin.c_str(), entry.sense.c_str(),
                    entry.when.empty() ? "" : (" when " + entry.when).c_str(), entry.table.c_str(),
                    entry.point.slew_ns, entry.point.load_pf, entry.table_ns * 1e3, entry.read_ns * 1e3,
                    entry.direct_ns * 1e3, samples, entry.mean_ns, entry.aged_ns);
        std::printf("error_over_bound = %.6f\n", entry.error_over_bound);
        if (cell::ratio_judged(entry))
            std::printf("ratio_error = %.6f\n", entry.ratio_error);
        else if (!std::isnan(entry.ratio_error))
            std::printf("transition_ratio_error = %.6f\n", entry.ratio_error);
    }
    for (const auto& mismatch : result.written_mismatches)
        std::printf("sigma: %s\n", mismatch.c_str());
    const auto& population = cell::worst_population_entry(result.population);
    std::size_t over = std::count_if(result.population.begin(), result.population.end(),
                                     [](const cell::PopulationEntry& entry) { return entry.error_over_bound > 1; });
    std::printf("sigma: against a fresh draw of %zu vectors, %zu of %zu table nodes over the bound, worst %s %s %s%s %s "
                "at %.5g ns, %.5g pF: written %.4f ps, drawn %.4f ps\n",
                limits.population_vectors, over, result.population.size(), population.cell.c_str(),
                population.related_pin.c_str(), population.sense.c_str(),
                population.when.empty() ? "" : (" when " + population.when).c_str(), population.table.c_str(),
                population.point.slew_ns, population.point.load_pf, population.written_ns * 1e3,
                population.drawn_ns * 1e3);
    std::printf("population_sigma_error = %.6f\n", population.error_over_bound);
    for (const auto& name : result.loose_classes)
        std::printf("sigma: %s stays under 2 ps at every validation point, so its error bound is loose\n",
                    name.c_str());

    std::filesystem::create_directories("build/derate");
    write_atomic("build/derate/sigma.md", "# Aged delay sigma at " + settings.corner_name() + "\n\n" +
                                              cell::sigma_report(result, arguments.line + "` at commit `" +
                                                                             source_commit()));
    const auto& worst = cell::worst_sigma_entry(result.entries);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::printf("sigma: %zu entries, worst error %.3f (%s %s %s), %d ngspice runs, %d cache hits, %d transients, "
                "report build/derate/sigma.md, %.1f s\n",
                result.entries.size(), worst.error_over_bound, worst.cell.c_str(), worst.related_pin.c_str(),
                worst.table.c_str(), runner.simulations(), runner.cache_hits(), result.transients, seconds);

    // Every failure of the gate is printed before it fails
    if (!arguments.options.count("--gate"))
        return 0;
    auto misses = cell::sigma_misses(result.entries, limits);
    if (population.error_over_bound > 1)
        std::fprintf(stderr, "apex-drift: %zu written sigma table nodes lie over the bound from a fresh draw of the "
                     "fitted laws, worst %.3f\n", over, population.error_over_bound);
    if (!result.written_mismatches.empty())
        std::fprintf(stderr, "apex-drift: %zu sigma tables of %s differ from the stored sensitivities\n",
                     result.written_mismatches.size(), library.string().c_str());
    for (const auto& miss : misses)
        std::fprintf(stderr, "apex-drift: %s %s %s%s %s at %.5g ns, %.5g pF: error %.3f, ratio error %.4f\n",
                     miss.cell.c_str(), miss.related_pin.c_str(), miss.sense.c_str(),
                     miss.when.empty() ? "" : (" when " + miss.when).c_str(), miss.table.c_str(),
                     miss.point.slew_ns, miss.point.load_pf, miss.error_over_bound, miss.ratio_error);
    return population.error_over_bound > 1 || !result.written_mismatches.empty() || !misses.empty() ? 1 : 0;
}

int command_sigma_grid(const Arguments& arguments) {
    auto start = std::chrono::steady_clock::now();
    Settings settings = settings_from(arguments);
    settings.aged = true;
    std::string cell = one_cell(arguments, "sigma-grid");
    auto header = liberty::read_kit_header(settings.kit_liberty(), {cell});
    std::filesystem::path out = std::filesystem::path("tests/cases/grids/sigma") / (cell + ".toml");
    if (auto found = arguments.options.find("--out"); found != arguments.options.end())
        out = found->second;
    auto vectors = cell::read_vectors_csv(sigma_folder / "vectors.csv");
    spice::Runner runner(runner_options(settings));
    auto records = cell::prepare_cells(settings, {cell}, runner);

    // The committed grid alone, or a refinement from the kit's axes
    bool check = arguments.options.count("--check") > 0;
    auto grid = check ? cell::sigma_grid(header, cell) : cell::cell_grid(header, cell, "");
    cell::SigmaRefineLimits refine;
    bool capped = false;
    if (auto found = arguments.options.find("--rounds"); found != arguments.options.end()) {
        double value = number_option("--rounds", found->second);
        if (value < 1 || value > refine.rounds || value != std::floor(value))
            throw UsageError("--rounds must be a whole number from 1 to " + std::to_string(refine.rounds));
        refine.rounds = static_cast<int>(value);
        capped = true;
    }
    auto result = cell::refine_sigma_grid(settings, header, records[0], vectors, sigma_folder, runner, grid, check,
                                          refine);
    for (std::size_t r = 0; r < result.rounds.size(); ++r) {
        const auto& round = result.rounds[r];
        std::printf("sigma-grid: round %zu: %zu x %zu, %zu test points, %zu misses, worst %s\n", r + 1, round.slews,
                    round.loads, round.tests, round.misses, result.worst[r].c_str());
    }
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::printf("sigma-grid: %s %zu x %zu, %d transients, %d ngspice runs, %d cache hits, %.1f s\n", cell.c_str(),
                result.grid.slews_ns.size(), result.grid.loads_pf.size(), result.transients, runner.simulations(),
                runner.cache_hits(), seconds);
    if (check)
        return arguments.options.count("--gate") && result.rounds.back().misses > 0 ? 1 : 0;
    if (result.rounds.back().misses > 0 && !capped)
        throw RunError(cell + " sigma " + result.worst.back() + ", still after the rounds or points allowed");

    std::filesystem::create_directories(out.parent_path());
    write_atomic(out, cell::sigma_grid_text(cell, result, arguments.line, simulation_conditions(settings)));
    std::printf("sigma-grid: wrote %s\n", out.string().c_str());
    return 0;
}

}  // namespace apex::cli
