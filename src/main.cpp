// apex-drift command line
#include "cell/characterize.h"
#include "cell/grid.h"
#include "cell/kit_error.h"
#include "cell/truth.h"
#include "cell/unseen.h"
#include "common/cores.h"
#include "common/error.h"
#include "common/files.h"
#include "common/settings.h"
#include "common/text.h"
#include "defect/cases.h"
#include "defect/fit.h"
#include "defect/measure.h"
#include "defect/traces.h"
#include "defect/width.h"
#include "device/idvg.h"
#include "liberty/header.h"
#include "liberty/library.h"
#include "liberty/writer.h"
#include "paths/timed.h"
#include "spice/deck.h"
#include "spice/runner.h"

#include <atomic>
#include <chrono>
#include <thread>
#include <sys/resource.h>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <mutex>
#include <sstream>
#include <tuple>
#include <string>
#include <vector>

namespace {

using namespace apex;

const char* usage =
    "usage: apex-drift COMMAND [options]\n"
    "\n"
    "commands:\n"
    "  characterize   write the Liberty library of the chosen cells at one corner\n"
    "  grid CELL      refine a cell's table grid and write tests/cases/grids/CELL.toml\n"
    "  unseen         check the written tables at unseen points against direct runs\n"
    "  kit-report     break signoff's comparison with the kit down by cell and arc class\n"
    "  truth          print a cell's function and arc groups\n"
    "  idvg           sweep the six devices' Id-Vg tables into build/idvg/CORNER/\n"
    "  delta-id DEV   print the current step of a threshold shift (--bias V, --shift V)\n"
    "  mcf            draw the defect traces of every case and their MCF per window into build/mcf/\n"
    "  fit            fit the counts and the shift law back from the MCF samples of every case\n"
    "  mcf-figures    print the MCF stage's figures from what mcf and fit wrote\n"
    "  mcf-guards     check the MCF step's parts: hand trace, shift law, mapping against direct runs\n"
    "  paths          time the mapped design's worst paths with OpenSTA and with ngspice\n"
    "  header         print what is read from the kit's tt Liberty header\n"
    "\n"
    "options:\n"
    "  --settings FILE       TOML settings over the defaults\n"
    "  --kit NAME            process kit (sky130hd)\n"
    "  --corner NAME         tt, ss, ff, sf or fs\n"
    "  --temp C              temperature, -40 to 125\n"
    "  --model-entry NAME    continuous or combined\n"
    "  --cells LIST          comma-separated cell names, or all\n"
    "  --jobs N              ngspice workers (default nproc)\n"
    "  --no-cache            simulate every deck again\n"
    "  --kit-axes            characterize on the kit's axes, not the refined grids\n"
    "  --keep-all            characterize: write every cell unjudged, and no list of cells left out\n"
    "  --gate                unseen, kit-report, paths: exit 1 when a figure is over its bound\n"
    "  --out FILE            library to write (paths: the folder of its report and decks' results)\n"
    "  --lib FILE            Liberty file for header, unseen and kit-report\n"
    "  --csv FILE            kit-report: signoff's reference CSV of the corner\n"
    "  --devices LIST        idvg: comma-separated device names (default: all six)\n"
    "  --bias V, --shift V   delta-id: sensing |Vgs| and threshold shift\n"
    "  --cases FILE          mcf: case file (default tests/cases/mcf/default.toml)\n"
    "  --design FILE         paths: the design's constraints (default tests/cases/paths/adder4_parity.toml)\n";

struct Arguments {
    std::string command;
    std::map<std::string, std::string> options;
    std::vector<std::string> positional;
    std::string line;
};

Arguments parse_arguments(int argc, char** argv) {
    static const std::vector<std::string> with_value = {"--settings", "--kit",  "--corner", "--temp",
                                                        "--model-entry", "--cells", "--jobs", "--out",
                                                        "--lib", "--devices", "--bias", "--shift", "--cases",
                                                        "--csv", "--design"};
    Arguments arguments;
    arguments.line = "apex-drift";
    for (int i = 1; i < argc; ++i)
        arguments.line += std::string(" ") + argv[i];
    if (argc < 2)
        throw InputError(std::string("no command given\n") + usage);
    arguments.command = argv[1];
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word == "--no-cache" || word == "--kit-axes" || word == "--gate" || word == "--keep-all") {
            arguments.options[word] = "1";
        } else if (word.rfind("--", 0) == 0) {
            bool known = false;
            for (const auto& option : with_value)
                known |= option == word;
            if (!known)
                throw InputError("unknown option " + word + "\n" + usage);
            if (i + 1 >= argc)
                throw InputError("option " + word + " needs a value");
            arguments.options[word] = argv[++i];
        } else {
            arguments.positional.push_back(word);
        }
    }
    return arguments;
}

double number_option(const std::string& name, const std::string& text) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0')
        throw InputError("option " + name + " takes a number, not '" + text + "'");
    return value;
}

Settings settings_from(const Arguments& arguments) {
    Settings settings;
    auto option = [&](const char* name) -> const std::string* {
        auto found = arguments.options.find(name);
        return found == arguments.options.end() ? nullptr : &found->second;
    };
    if (auto file = option("--settings"))
        settings = load_settings(*file);
    if (auto kit = option("--kit"))
        settings.kit = *kit;
    if (auto corner = option("--corner"))
        settings.corner = *corner;
    if (auto temp = option("--temp"))
        settings.temp = number_option("--temp", *temp);
    if (auto entry = option("--model-entry"))
        settings.model_entry = *entry;
    if (auto jobs = option("--jobs"))
        settings.jobs = static_cast<int>(number_option("--jobs", *jobs));
    if (option("--no-cache"))
        settings.use_cache = false;
    validate(settings);
    return settings;
}

std::vector<std::string> cell_list(const Arguments& arguments) {
    auto found = arguments.options.find("--cells");
    if (found == arguments.options.end())
        return {known_cells().front()};
    if (found->second == "all")
        return known_cells();
    std::vector<std::string> cells;
    std::istringstream in(found->second);
    for (std::string cell; std::getline(in, cell, ',');) {
        if (cell.rfind("sky130_fd_sc_hd__", 0) != 0)
            cell = "sky130_fd_sc_hd__" + cell;
        bool known = false;
        for (const auto& name : known_cells())
            known |= name == cell;
        if (!known) {
            std::string names;
            for (const auto& name : known_cells())
                names += (names.empty() ? "" : ", ") + name;
            throw InputError("unknown cell '" + cell + "'; the known cells are " + names);
        }
        cells.push_back(cell);
    }
    if (cells.empty())
        throw InputError("--cells names no cell");
    return cells;
}

spice::RunnerOptions runner_options(const Settings& settings) {
    spice::RunnerOptions options;
    options.jobs = settings.jobs;
    options.cache_dir = settings.cache_dir;
    options.use_cache = settings.use_cache;
    return options;
}

int command_characterize(const Arguments& arguments) {
    auto start = std::chrono::steady_clock::now();
    Settings settings = settings_from(arguments);
    auto cells = cell_list(arguments);

    // Check every input before anything is written
    settings.model_lib();
    auto kit_lib = settings.kit_liberty();
    settings.kit_lef();
    for (const auto& cell : cells)
        settings.netlist(cell);
    std::filesystem::path out = "build/lib/" + settings.corner_name() + ".lib";
    if (auto found = arguments.options.find("--out"); found != arguments.options.end())
        out = found->second;

    auto header = liberty::read_kit_header(kit_lib, cells);
    std::printf("characterize: %zu cell(s) at %s, model entry %s\n", cells.size(), settings.corner_name().c_str(),
                settings.model_entry.c_str());

    // Remove the last run's outputs, so that a failed run leaves none to be judged
    auto left_out_path = std::filesystem::path(out).replace_extension(".left_out");
    auto candidate = out.parent_path() / "candidate" / out.filename();
    for (const auto& stale : {out, left_out_path, candidate})
        std::filesystem::remove(stale);

    spice::Runner runner(runner_options(settings));
    std::filesystem::path grids = arguments.options.count("--kit-axes") ? "" : "tests/cases/grids";
    for (const auto& cell : cells)
        cell::cell_grid(header, cell, grids);
    auto records = cell::characterize(settings, header, cells, runner, grids);

    auto write_library = [&](const std::filesystem::path& path, const std::vector<cell::CellRecord>& written) {
        liberty::LibraryModel library;
        library.header = header;
        cell::add_sized_templates(library.header, written);
        library.generator = "Generated by `" + arguments.line + "`; do not edit";
        library.name = "apex_drift_" + settings.corner_name();
        for (const auto& record : written)
            library.cells.push_back(record.model);
        liberty::write_liberty_file(path, library);
    };

    // Judge every cell against the kit and at unseen points, on a candidate library that holds them all
    std::vector<cell::CellVerdict> verdicts;
    std::vector<cell::CellRecord> kept = records;
    int characterize_transients = runner.transients();
    if (!arguments.options.count("--keep-all")) {
        write_library(candidate, records);
        auto own = liberty::read_library_arcs(candidate);
        auto kit = liberty::read_library_arcs(kit_lib, std::set<std::string>(cells.begin(), cells.end()));
        auto unseen = cell::check_unseen(settings, header, candidate, runner, {}, grids);
        verdicts = cell::judge_cells(own, kit, unseen);
        for (const auto& verdict : verdicts)
            std::printf("characterize: %s kit median %.2f %%, worst unseen-point error %.3f, %s\n",
                        verdict.cell.c_str(), verdict.kit_median_pct, verdict.unseen_worst,
                        verdict.written ? "written" : "LEFT OUT");
        kept = cell::written_records(records, verdicts);
        write_atomic(left_out_path, cell::left_out_rows(verdicts, settings.corner));
        if (kept.empty())
            throw RunError("every cell misses the kit median or the unseen-point bound; no library is written, and "
                           "the misses stand in " + left_out_path.string());
    }
    write_library(out, kept);

    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    // Short report beside the library
    std::string version = spice::ngspice_version();
    version.erase(0, version.find_first_not_of("* "));
    std::ostringstream report;
    report << "# Characterization at " << settings.corner_name() << "\n\n"
           << "Written by `" << arguments.line << "` with " << version << ".\n\n"
           << "| Cell | Function | Arc groups | Decks |\n| --- | --- | --- | --- |\n";
    for (const auto& record : records) {
        std::string groups;
        for (const auto& group : record.groups)
            groups += (groups.empty() ? "" : ", ") + group.related_pin + " " + cell::sense_name(group.sense) + " (" +
                      std::to_string(group.side_states.size()) + " side state" +
                      (group.side_states.size() == 1 ? "" : "s") + ")";

        // Escape the function's ORs, which would split a Markdown table cell
        std::string function;
        for (char c : record.function)
            function += c == '|' ? std::string("\\|") : std::string(1, c);
        report << "| " << record.netlist.name << " | " << function << " | " << groups << " | "
               << record.decks << " |\n";
    }
    report << "\n| Run | Value |\n| --- | --- |\n"
           << "| ngspice runs | " << runner.simulations() << " |\n"
           << "| transients simulated for the tables | " << characterize_transients << " |\n"
           << "| transients simulated to judge the cells | " << runner.transients() - characterize_transients
           << " |\n"
           << "| cache hits | " << runner.cache_hits() << " |\n"
           << "| retries after a missed crossing | " << runner.retries() << " |\n"
           << "| workers | " << runner.workers() << " |\n";
    char wall[32];
    std::snprintf(wall, sizeof wall, "%.1f", seconds);
    report << "| wall time (s) | " << wall << " |\n\n";
    if (!verdicts.empty())
        report << cell::verdict_section(verdicts) << "\n";
    report << cell::capacitance_section(
                  records, liberty::read_library_arcs(kit_lib, std::set<std::string>(cells.begin(), cells.end())))
           << "\n";
    report << "## Unseen points\n\n`apex-drift unseen` writes this section for the written library.\n";
    auto report_path = out.parent_path() / "report.md";
    write_atomic(report_path, report.str());

    std::printf("characterize: %d ngspice runs, %d transients simulated for the tables and %d to judge the cells, "
                "%d cache hits, %d retries, %.1f s\n",
                runner.simulations(), characterize_transients, runner.transients() - characterize_transients,
                runner.cache_hits(), runner.retries(), seconds);
    std::printf("characterize: library %s with %zu of %zu cells, report %s\n", out.string().c_str(), kept.size(),
                records.size(), report_path.string().c_str());
    if (!verdicts.empty())
        std::printf("characterize: cells left out in %s\n", left_out_path.string().c_str());
    return 0;
}

int command_kit_report(const Arguments& arguments) {
    Settings settings = settings_from(arguments);
    std::filesystem::path lib = "build/lib/" + settings.corner_name() + ".lib";
    if (auto found = arguments.options.find("--lib"); found != arguments.options.end())
        lib = found->second;
    std::filesystem::path csv = "build/signoff/apex-drift/models/reference." + settings.corner + ".csv";
    if (auto found = arguments.options.find("--csv"); found != arguments.options.end())
        csv = found->second;
    std::filesystem::path out = lib.parent_path() / "kit_error.md";
    if (auto found = arguments.options.find("--out"); found != arguments.options.end())
        out = found->second;

    auto entries = cell::read_reference_csv(csv, liberty::read_library_arcs(lib));
    write_atomic(out, cell::kit_error_report(entries, csv.string(), lib.string(), arguments.line));
    auto cells = cell::cell_errors(entries);
    for (const auto& cell : cells)
        std::printf("kit-report: %s median %.2f %% over %zu entries, worst %.1f %%\n", cell.cell.c_str(),
                    cell.median_pct, cell.count, cell.worst.error_pct());
    std::printf("kit-report: wrote %s\n", out.string().c_str());

    // A written cell over the bound means that characterize's own judgement let it through
    auto over = cell::cells_over_bound(cells);
    if (arguments.options.count("--gate") && !over.empty()) {
        for (const auto& cell : over)
            std::fprintf(stderr, "apex-drift: %s is written with a kit median of %.2f %%, over %g %%\n",
                         cell.cell.c_str(), cell.median_pct, cell::kit_median_bound_pct);
        return 1;
    }
    return 0;
}

int command_grid(const Arguments& arguments) {
    auto start = std::chrono::steady_clock::now();
    Settings settings = settings_from(arguments);
    if (arguments.positional.size() != 1)
        throw InputError("grid takes one cell name");
    Arguments named = arguments;
    named.options["--cells"] = arguments.positional[0];
    auto cells = cell_list(named);
    settings.model_lib();
    settings.netlist(cells[0]);
    auto header = liberty::read_kit_header(settings.kit_liberty(), cells);
    std::filesystem::path out = "tests/cases/grids/" + cells[0] + ".toml";
    if (auto found = arguments.options.find("--out"); found != arguments.options.end())
        out = found->second;

    spice::Runner runner(runner_options(settings));
    auto records = cell::prepare_cells(settings, cells, runner);
    auto refined = cell::refine_grid(settings, header, records, 0, runner);

    std::string version = spice::ngspice_version();
    version.erase(0, version.find_first_not_of("* "));
    version = version.substr(0, version.find(" :"));
    std::string conditions = version + ", corner " + settings.corner + ", " + spice::number(settings.temp) +
                             " C, model entry " + settings.model_entry + ", reltol " +
                             spice::number(settings.reltol) + ", gmin " + spice::number(settings.gmin) +
                             ", method " + settings.method;
    write_atomic(out, cell::grid_file_text(cells[0], refined, arguments.line, conditions));

    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    for (std::size_t r = 0; r < refined.rounds.size(); ++r) {
        const auto& round = refined.rounds[r];
        std::printf("grid: round %zu: %zu x %zu, %zu test points, %zu simulated, %zu misses, worst %.3g\n", r + 1,
                    round.slews, round.loads, round.tests, round.simulated, round.misses, round.worst);
    }
    std::printf("grid: %s %zu x %zu after %zu rounds, %d transients, %d ngspice runs, %d cache hits, %.1f s\n",
                cells[0].c_str(), refined.grid.slews_ns.size(), refined.grid.loads_pf.size(), refined.rounds.size(),
                refined.transients, runner.simulations(), runner.cache_hits(), seconds);
    std::printf("grid: wrote %s\n", out.string().c_str());
    return 0;
}

// Replace the report's section under heading, or add it
void write_report_section(const std::filesystem::path& report, const std::string& heading,
                          const std::string& section) {
    std::string text;
    if (std::filesystem::exists(report))
        text = read_file(report);
    auto at = text.find(heading);
    if (at != std::string::npos)
        text.erase(at);
    if (!text.empty() && text.back() != '\n')
        text += "\n";
    write_atomic(report, text + section);
}

// The written library of the corner, or --lib; it must exist
std::filesystem::path written_library(const Arguments& arguments, const Settings& settings) {
    std::filesystem::path lib = "build/lib/" + settings.corner_name() + ".lib";
    if (auto found = arguments.options.find("--lib"); found != arguments.options.end())
        lib = found->second;
    if (!std::filesystem::exists(lib))
        throw InputError("library " + lib.string() + " does not exist; make library writes it");
    return lib;
}

int command_unseen(const Arguments& arguments) {
    auto start = std::chrono::steady_clock::now();
    Settings settings = settings_from(arguments);
    settings.model_lib();
    auto lib = written_library(arguments, settings);
    auto header = liberty::read_kit_header(settings.kit_liberty(), known_cells());

    spice::Runner runner(runner_options(settings));
    auto result = cell::check_unseen(settings, header, lib, runner);
    auto folder = lib.parent_path();
    write_atomic(folder / "unseen.csv", cell::unseen_csv(result, arguments.line));
    write_report_section(folder / "report.md", "## Unseen points", cell::unseen_section(result, arguments.line));

    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    const auto& w = result.worst;
    std::printf("unseen: %zu comparisons in %zu arc groups, %d transients (%d simulated), %d ngspice runs, "
                "%d cache hits, %.1f s\n",
                result.entries.size(), result.groups.size(), result.transients, runner.transients(),
                runner.simulations(), runner.cache_hits(), seconds);
    std::printf("unseen: worst point: cell %s, arc %s, table %s, transition %.4g ns, load %.4g pF, table %.2f ps, "
                "direct %.2f ps\n",
                w.cell.c_str(), w.arc.c_str(), w.table.c_str(), w.point.slew_ns, w.point.load_pf, w.table_ns * 1e3,
                w.direct_ns * 1e3);
    std::printf("error_over_bound = %.4f\n", w.ratio);
    if (arguments.options.count("--gate") && w.ratio > 1) {
        std::fprintf(stderr, "apex-drift: unseen points miss the bound of 5 %% or 2 ps by %.4f times\n", w.ratio);
        return 1;
    }
    return 0;
}

std::string source_commit() {
    FILE* pipe = ::popen("git describe --always --dirty --abbrev=12 2>/dev/null", "r");
    if (pipe == nullptr)
        return "unknown";
    char line[128] = {0};
    std::string text = std::fgets(line, sizeof line, pipe) ? line : "";
    ::pclose(pipe);
    while (!text.empty() && (text.back() == '\n' || text.back() == ' '))
        text.pop_back();
    return text.empty() ? "unknown" : text;
}

int command_paths(const Arguments& arguments) {
    auto start = std::chrono::steady_clock::now();
    Settings settings = settings_from(arguments);
    settings.model_lib();
    auto lib = written_library(arguments, settings);
    std::filesystem::path design = "tests/cases/paths/adder4_parity.toml";
    if (auto found = arguments.options.find("--design"); found != arguments.options.end())
        design = found->second;
    std::filesystem::path out = "build/paths/" + settings.corner;
    if (auto found = arguments.options.find("--out"); found != arguments.options.end())
        out = found->second;
    auto constraints = paths::read_constraints(design);
    if (!std::filesystem::exists(constraints.netlist))
        throw InputError("mapped netlist " + constraints.netlist.string() + " does not exist; make paths writes it");
    auto header = liberty::read_kit_header(settings.kit_liberty(), known_cells());

    spice::Runner runner(runner_options(settings));
    auto run = paths::time_paths(settings, header, lib, constraints, "sta/paths.tcl", out, runner);
    write_atomic(out / "paths.csv", paths::paths_csv(run.paths, run.design, arguments.line));
    write_report_section(constraints.netlist.parent_path() / "report.md", "## Timed paths against ngspice",
                         paths::paths_section(run, constraints, arguments.line, source_commit()));

    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    for (std::size_t p = 0; p < run.paths.size(); ++p) {
        const auto& timed = run.paths[p];
        if (timed.timed)
            std::printf("paths: %2zu %s %s to %s %s, %zu stages, STA %.4f ns, ngspice %.4f ns, error %.2f %%, %s\n",
                        p + 1, timed.path.startpoint.c_str(), paths::edge_name(timed.path.start_edge),
                        timed.path.endpoint.c_str(), paths::edge_name(timed.path.end_edge),
                        timed.path.stages.size(), timed.sta, timed.spice, timed.error_pct,
                        paths::rule_name(timed.choice.rule));
        else
            std::printf("paths: %2zu %s %s to %s %s is false: no vector sensitizes it\n", p + 1,
                        timed.path.startpoint.c_str(), paths::edge_name(timed.path.start_edge),
                        timed.path.endpoint.c_str(), paths::edge_name(timed.path.end_edge));
    }
    std::printf("paths: %zu longer paths are false\n", run.false_paths.size());
    std::printf("paths: %d ngspice runs, %d cache hits, %d transients simulated, %.1f s\n", runner.simulations(),
                runner.cache_hits(), runner.transients(), seconds);
    const auto& worst = paths::worst_path(run.paths);
    std::printf("error_pct = %.4f\n", worst.error_pct);
    if (arguments.options.count("--gate") && !paths::within_path_bound(worst.error_pct)) {
        std::fprintf(stderr, "apex-drift: the path from %s to %s misses the bound of %g %% at %.4f %%\n",
                     worst.path.startpoint.c_str(), worst.path.endpoint.c_str(), paths::path_error_limit_pct,
                     worst.error_pct);
        return 1;
    }
    return 0;
}

std::vector<const device::Device*> device_list(const Arguments& arguments) {
    std::vector<const device::Device*> list;
    auto found = arguments.options.find("--devices");
    if (found == arguments.options.end()) {
        for (const auto& known : device::devices())
            list.push_back(&known);
        return list;
    }
    std::istringstream in(found->second);
    for (std::string name; std::getline(in, name, ',');) {
        if (name.rfind("sky130_fd_pr__", 0) != 0)
            name = "sky130_fd_pr__" + name;
        list.push_back(&device::find_device(name));
    }
    if (list.empty())
        throw InputError("--devices names no device");
    return list;
}

// The commit that a report comes from, or "unknown" outside a git checkout

int command_idvg(const Arguments& arguments) {
    Settings settings = settings_from(arguments);
    auto list = device_list(arguments);
    settings.model_lib();

    std::vector<spice::Job> jobs;
    for (const auto* known : list)
        jobs.push_back(device::idvg_job(settings, *known));
    spice::Runner runner(runner_options(settings));
    auto results = runner.run(jobs);

    auto folder = device::idvg_folder(settings);
    std::string version = spice::ngspice_version();
    version.erase(0, version.find_first_not_of("* "));
    version = version.substr(0, version.find(" :"));
    std::ostringstream report;
    report << "# Id-Vg tables at " << settings.corner << ", " << spice::number(settings.temp) << " C\n\n"
           << "Written by `" << arguments.line << "` at commit " << source_commit() << " with " << version
           << ". Each table sweeps |Vg| from 0 to the nominal |Vgs| in " << spice::number(device::idvg_step * 1e3)
           << " mV steps at |Vds| = " << spice::number(device::idvg_vds) << " V. Vth is "
           << "extrapolated to zero current along the tangent at the point of maximum gm. Currents are in uA "
           << "and gm in uS.\n\n"
           << "| Device | W/L (um) | Vth (V) | Bias | Vg (V) | Id | gm | gm at Vdd |\n"
           << "| --- | --- | --- | --- | --- | --- | --- | --- |\n";
    for (std::size_t k = 0; k < list.size(); ++k) {
        const auto& known = *list[k];
        auto table = device::idvg_table(results[k], known);
        write_atomic(folder / (known.name + ".csv"),
                     device::idvg_csv(table, arguments.line, device::idvg_conditions(settings, known)));
        device::IdvgCurve curve(table);
        auto threshold = device::extract_threshold(table);
        double gm_vdd = curve.gm(known.nominal_vgs);
        for (const auto& bias : device::sensing_biases(threshold, known)) {
            char row[400];
            std::snprintf(row, sizeof row, "| %s | %g/%g | %.4f | %s | %.4f | %.4f | %.3f | %.3f |\n",
                          known.name.c_str(), known.width_um, known.length_um, threshold.vth, bias.name.c_str(),
                          bias.vg, curve.current(bias.vg) * 1e6, curve.gm(bias.vg) * 1e6, gm_vdd * 1e6);
            report << row;
        }
        std::printf("idvg: %s Vth %.4f V, gm max %.3f uS at %.3f V\n", known.name.c_str(), threshold.vth,
                    threshold.max_gm * 1e6, threshold.vg_at_max_gm);
    }
    // A partial run leaves the report of the last full one alone
    if (list.size() == device::devices().size()) {
        write_atomic("build/idvg/report.md", report.str());
        std::printf("idvg: %zu tables in %s, report build/idvg/report.md\n", list.size(), folder.string().c_str());
    } else {
        std::printf("idvg: %zu of %zu tables in %s; the report is written by a run of all six\n", list.size(),
                    device::devices().size(), folder.string().c_str());
    }
    return 0;
}

int command_delta_id(const Arguments& arguments) {
    Settings settings = settings_from(arguments);
    if (arguments.positional.size() != 1)
        throw InputError("delta-id takes one device name");
    std::string name = arguments.positional[0];
    if (name.rfind("sky130_fd_pr__", 0) != 0)
        name = "sky130_fd_pr__" + name;
    const auto& known = device::find_device(name);
    auto bias = arguments.options.find("--bias");
    auto shift = arguments.options.find("--shift");
    if (bias == arguments.options.end() || shift == arguments.options.end())
        throw InputError("delta-id needs --bias V and --shift V");
    double vs = number_option("--bias", bias->second);
    double dv = number_option("--shift", shift->second);
    if (vs > known.nominal_vgs)
        throw InputError("sensing bias " + bias->second + " V of " + known.name + " lies above its nominal " +
                         spice::number(known.nominal_vgs) + " V");
    auto table = device::read_idvg_csv(device::idvg_folder(settings) / (known.name + ".csv"), known, settings);
    device::IdvgCurve curve(table);
    std::printf("%s at %g V: Id %.6g A, gm %.6g S, a shift of %g V takes %.6g A\n", known.name.c_str(), vs,
                curve.current(vs), curve.gm(vs), dv, device::delta_id(curve, known, vs, dv));
    return 0;
}

std::filesystem::path cases_file(const Arguments& arguments) {
    auto found = arguments.options.find("--cases");
    return found == arguments.options.end() ? std::filesystem::path("tests/cases/mcf/default.toml")
                                            : std::filesystem::path(found->second);
}

// Run work(k) for k below count on a pool of threads; the first failure is thrown once all have stopped, an
// input error as such
void run_pool(std::size_t count, int jobs, const std::function<void(std::size_t)>& work,
              const std::function<std::string(std::size_t)>& name_of) {
    std::atomic<std::size_t> next{0};
    std::string failure;
    bool input_failure = false;
    std::mutex failure_mutex;
    int workers = worker_count(jobs);
    std::vector<std::thread> pool;
    for (int w = 0; w < std::max(1, workers); ++w) {
        pool.emplace_back([&] {
            for (std::size_t k = next++; k < count; k = next++) {
                try {
                    work(k);
                } catch (const std::exception& error) {
                    std::lock_guard<std::mutex> lock(failure_mutex);
                    if (failure.empty()) {
                        failure = name_of(k) + ": " + error.what();
                        input_failure = dynamic_cast<const InputError*>(&error) != nullptr;
                    }
                }
            }
        });
    }
    for (auto& thread : pool)
        thread.join();
    if (!failure.empty() && input_failure)
        throw InputError(failure);
    if (!failure.empty())
        throw RunError(failure);
}

int command_mcf(const Arguments& arguments) {
    auto start = std::chrono::steady_clock::now();
    Settings settings = settings_from(arguments);
    auto mcf = defect::read_mcf_cases(cases_file(arguments));

    // Read every table before any trace is drawn
    std::vector<device::IdvgTable> tables;
    for (const auto& entry : mcf.cases) {
        const auto& known = device::find_device(entry.device);
        tables.push_back(device::read_idvg_csv(device::idvg_folder(settings) / (known.name + ".csv"), known, settings));
    }

    // Cases on a pool of threads; each case's streams are its own, so the order does not matter
    std::vector<defect::CaseResult> results(mcf.cases.size());
    int workers = worker_count(settings.jobs);
    run_pool(
        mcf.cases.size(), settings.jobs,
        [&](std::size_t c) {
            results[c] = defect::run_case(mcf, mcf.cases[c], tables[c]);

            // Width of the recovered count at the case's devices and true mean count of each window
            for (double window : mcf.windows_s)
                results[c].widths.push_back(
                    defect::resampled_width(mcf.cases[c].count.mean_active(window), mcf.devices, 1000, mcf.seed));
        },
        [&](std::size_t c) { return mcf.cases[c].device + " " + mcf.cases[c].bias; });
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    // Samples per case, and the report with the equation 4 gap
    auto folder = std::filesystem::path("build/mcf") / settings.corner;
    std::ostringstream report;
    report << "# MCF traces at " << settings.corner << "\n\n"
           << "Written by `" << arguments.line << "` at commit " << source_commit() << ". Each case draws "
           << mcf.devices << " devices sampled every " << spice::number(mcf.sampling_s * 1e3)
           << " ms, so a window of w seconds spans w / dt + 1 samples. The gap is the mean over devices of the "
           << "summed steps of the defects active by the window's end (equation 4 of the first document without its "
           << "noise term) less the MCF. It splits into a defect part, the summed steps less the MCF of the same "
           << "trace without noise, and a noise part, that MCF less the MCF with noise. Currents are in nA.\n\n"
           << "| Device | Bias | Vs (V) | Window (s) | Mean active, equation 6 | Mean active, drawn | Mean step sum "
              "| Mean MCF | Gap | Defect part | Noise part |\n"
           << "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
    for (const auto& result : results) {
        const auto& entry = result.entry;
        std::ostringstream csv;
        csv << "# Generated by `" << arguments.line << "`: " << entry.device << " at " << entry.bias
            << ", MCF samples per device and window\ninstance,window_s,mcf_a,active,step_sum_a\n";
        for (std::size_t w = 0; w < mcf.windows_s.size(); ++w) {
            double active = 0, steps = 0, mcf_sum = 0, clean_sum = 0;
            for (std::size_t i = 0; i < result.instances.size(); ++i) {
                const auto& window = result.instances[i][w];
                active += window.active;
                steps += window.step_sum_a;
                mcf_sum += window.mcf_a;
                clean_sum += window.clean_mcf_a;
            }
            double n = static_cast<double>(result.instances.size());
            char row[512];
            std::snprintf(row, sizeof row,
                          "| %s | %s | %.4f | %g | %.3f | %.3f | %.4f | %.4f | %.4f | %.4f | %.4f |\n",
                          entry.device.c_str(), entry.bias.c_str(), result.sensing.vs, mcf.windows_s[w],
                          entry.count.mean_active(mcf.windows_s[w]), active / n, steps / n * 1e9,
                          mcf_sum / n * 1e9, (steps - mcf_sum) / n * 1e9, (steps - clean_sum) / n * 1e9,
                          (clean_sum - mcf_sum) / n * 1e9);
            report << row;
            std::printf("mcf: %s %s window %g s: mean active %.3f, step sum %.4f nA, MCF %.4f nA, gap %.4f nA\n",
                        entry.device.c_str(), entry.bias.c_str(), mcf.windows_s[w], active / n, steps / n * 1e9,
                        mcf_sum / n * 1e9, (steps - mcf_sum) / n * 1e9);
        }
        for (std::size_t i = 0; i < result.instances.size(); ++i) {
            for (std::size_t w = 0; w < mcf.windows_s.size(); ++w) {
                const auto& window = result.instances[i][w];
                char row[160];
                std::snprintf(row, sizeof row, "%zu,%g,%.9e,%u,%.9e\n", i, mcf.windows_s[w], window.mcf_a,
                              window.active, window.step_sum_a);
                csv << row;
            }
        }
        write_atomic(folder / (entry.device + "." + entry.bias + ".csv"), csv.str());

        // What the fit reads from each whole trace
        std::ostringstream readings;
        readings << "# Generated by `" << arguments.line << "`: " << entry.device << " at " << entry.bias
                 << ", noise sigma and two-level step of each device's whole trace (0: not two levels)\n"
                 << "instance,noise_a,two_level_step_a\n";
        for (std::size_t i = 0; i < result.readings.size(); ++i) {
            char row[120];
            std::snprintf(row, sizeof row, "%zu,%.9e,%.9e\n", i, result.readings[i].noise_a,
                          result.readings[i].two_level_step_a);
            readings << row;
        }
        write_atomic(folder / (entry.device + "." + entry.bias + ".traces.csv"), readings.str());
        std::vector<double> noise;
        for (const auto& reading : result.readings)
            noise.push_back(reading.noise_a);
        std::printf("mcf: %s %s noise sigma %.4f nA drawn, %.4f nA read from the traces\n", entry.device.c_str(),
                    entry.bias.c_str(), result.sensing.noise_a * 1e9, defect::case_noise_sigma(noise) * 1e9);
    }
    write_atomic("build/mcf/report.md", report.str());

    // Widths: the third document's reference point, then every case and window
    std::ostringstream widths;
    widths << "# Generated by `" << arguments.line << "`: the third document's resampled width, the 95th "
           << "percentile of |mean / true mean - 1| over 1000 tests\ncase,window_s,true_count,devices,width\n";
    char line[256];
    std::snprintf(line, sizeof line, "reference,0,10,40,%.9g\n", defect::resampled_width(10, 40, 1000, mcf.seed));
    widths << line;
    for (const auto& result : results) {
        for (std::size_t w = 0; w < mcf.windows_s.size(); ++w) {
            std::snprintf(line, sizeof line, "%s/%s,%g,%.9g,%zu,%.9g\n", result.entry.device.c_str(),
                          result.entry.bias.c_str(), mcf.windows_s[w],
                          result.entry.count.mean_active(mcf.windows_s[w]), mcf.devices, result.widths[w]);
            widths << line;
        }
    }
    write_atomic("build/mcf/width.csv", widths.str());

    struct rusage usage {};
    ::getrusage(RUSAGE_SELF, &usage);
    std::printf("mcf: %zu cases of %zu devices in %.2f s on %d thread(s), peak memory %.1f MB\n", mcf.cases.size(),
                mcf.devices, seconds, std::max(1, workers), usage.ru_maxrss / 1024.0);
    std::printf("mcf: samples in %s, report build/mcf/report.md\n", folder.string().c_str());
    return 0;
}

// Plot of one case: the devices' MCF cdf and the fitted model's, every window
void write_plot(const std::filesystem::path& folder, const std::string& name, const defect::FitInput& input,
                const defect::FitResult& result) {
    std::ostringstream data, script;
    for (std::size_t w = 0; w < input.windows_s.size(); ++w) {
        auto measured = input.mcf_a[w];
        std::sort(measured.begin(), measured.end());
        data << "# window " << input.windows_s[w] << " s: MCF (nA) and cdf of the devices\n";
        for (std::size_t i = 0; i < measured.size(); ++i)
            data << measured[i] * 1e9 << " " << (i + 0.5) / measured.size() << "\n";
        data << "\n\n# window " << input.windows_s[w] << " s: MCF (nA) and cdf of the fitted model\n";
        const auto& model = result.model_mcf_a[w];
        for (std::size_t i = 0; i < model.size(); i += std::max<std::size_t>(1, model.size() / 400))
            data << model[i] * 1e9 << " " << (i + 0.5) / model.size() << "\n";
        data << "\n\n";
    }
    write_atomic(folder / (name + ".dat"), data.str());
    script << "# Generated by apex-drift fit: MCF cdfs of " << name << " and the fitted model\n"
           << "set terminal pngcairo size 900,600 noenhanced\nset output '" << (folder / (name + ".png")).string() << "'\n"
           << "set logscale x\nset xlabel 'MCF (nA)'\nset ylabel 'cdf'\nset key left top\n"
           << "set title '" << name << ": devices (points) and fitted model (lines)'\nplot ";
    for (std::size_t w = 0; w < input.windows_s.size(); ++w) {
        script << (w ? ", " : "") << "'" << (folder / (name + ".dat")).string() << "' index " << 2 * w
               << " with points pt 7 ps 0.3 lc " << w + 1 << " title '" << input.windows_s[w] << " s', '"
               << (folder / (name + ".dat")).string() << "' index " << 2 * w + 1 << " with lines lc " << w + 1
               << " notitle";
    }
    script << "\n";
    write_atomic(folder / (name + ".gp"), script.str());
    int status = std::system(("gnuplot '" + (folder / (name + ".gp")).string() + "'").c_str());
    if (status != 0)
        throw RunError("gnuplot failed on " + (folder / (name + ".gp")).string() + " (exit " +
                       std::to_string(status) + ")");
}

int command_fit(const Arguments& arguments) {
    auto start = std::chrono::steady_clock::now();
    Settings settings = settings_from(arguments);
    auto mcf = defect::read_mcf_cases(cases_file(arguments));
    auto folder = std::filesystem::path("build/mcf") / settings.corner;

    // Read every case's samples before any fit starts
    std::vector<defect::FitInput> inputs;
    for (const auto& entry : mcf.cases) {
        const auto& known = device::find_device(entry.device);
        auto table = device::read_idvg_csv(device::idvg_folder(settings) / (known.name + ".csv"), known, settings);
        inputs.push_back(defect::read_fit_input(folder, mcf, entry, table));
    }

    // Cases on a pool of threads
    std::vector<defect::FitResult> results(inputs.size());
    int workers = worker_count(settings.jobs);
    run_pool(
        inputs.size(), settings.jobs, [&](std::size_t c) { results[c] = defect::fit_case(inputs[c]); },
        [&](std::size_t c) { return inputs[c].device + " " + inputs[c].bias; });

    // Acceptance: every recovered count against the true one, over the resampled width at the case's devices
    std::ostringstream csv, laws, report, pending;
    csv << "# Generated by `" << arguments.line << "`: recovered and true mean active counts\n"
        << "device,bias,window_s,true_count,recovered_count,width,n_error_over_width\n";
    laws << "# Generated by `" << arguments.line << "`: true and recovered laws\n"
         << "device,bias,which,K,mu_l,sigma_l,mu_u,sigma_u,N0,mu_N,sigma_N,noise_a,distance\n";
    report << "\n## Fit\n\nWritten by `" << arguments.line << "` at commit " << source_commit()
           << ". Each case is fitted from its devices' MCF samples and trace readings alone; the true laws are read "
           << "only for this comparison. The recovered count of a window must lie within the resampled width W "
           << "(" << mcf.devices << " devices, the true mean count) of the true count.\n\n"
           << "The shift-law parameters have no bound yet. No width has been measured for them, as the third "
           << "document gives one for the mean only, so they are reported beside the true ones and not judged.\n\n"
           << "| Device | Bias | Law | K | mu_l | sigma_l | mu_u | sigma_u | N0 | mu_N | sigma_N |\n"
           << "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
    std::ostringstream counts;
    counts << "\n| Device | Bias | Window (s) | True count | Recovered count | W (%) | Error over W |\n"
           << "| --- | --- | --- | --- | --- | --- | --- |\n";
    std::size_t misses = 0, values = 0;
    char line[512];
    for (std::size_t c = 0; c < inputs.size(); ++c) {
        const auto& entry = mcf.cases[c];
        const auto& result = results[c];
        for (const auto& [which, shift, count] :
             {std::tuple{"true", entry.shift, entry.count}, std::tuple{"recovered", result.shift, result.count}}) {
            std::snprintf(line, sizeof line, "| %s | %s | %s | %.3f | %.3f | %.3f | %.3f | %.3f | %.2f | %.2f | %.2f |\n",
                          entry.device.c_str(), entry.bias.c_str(), which, shift.k, shift.mu_lower,
                          shift.sigma_lower, shift.mu_upper, shift.sigma_upper, count.n0, count.mu_n, count.sigma_n);
            report << line;
            std::snprintf(line, sizeof line, "%s,%s,%s,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g\n",
                          entry.device.c_str(), entry.bias.c_str(), which, shift.k, shift.mu_lower,
                          shift.sigma_lower, shift.mu_upper, shift.sigma_upper, count.n0, count.mu_n, count.sigma_n,
                          result.noise_a, result.distance);
            laws << line;
        }
        for (std::size_t w = 0; w < mcf.windows_s.size(); ++w) {
            double truth = entry.count.mean_active(mcf.windows_s[w]);
            double width = defect::resampled_width(truth, mcf.devices, 1000, mcf.seed);
            double ratio = std::fabs(result.counts[w] / truth - 1) / width;
            ++values;
            std::snprintf(line, sizeof line, "%s,%s,%g,%.9g,%.9g,%.9g,%.9g\n", entry.device.c_str(),
                          entry.bias.c_str(), mcf.windows_s[w], truth, result.counts[w], width, ratio);
            csv << line;
            std::snprintf(line, sizeof line, "| %s | %s | %g | %.3f | %.3f | %.2f | %.2f |\n", entry.device.c_str(),
                          entry.bias.c_str(), mcf.windows_s[w], truth, result.counts[w], width * 100, ratio);
            counts << line;
            if (ratio > 1) {
                ++misses;
                std::string device = entry.device.substr(std::string("sky130_fd_pr__").size());
                std::snprintf(line, sizeof line,
                              "mcf:n:%s/%s/%gs    recovered count %.3f, true count %.3f, W %.2f %% (%.2f times W)\n",
                              device.c_str(), entry.bias.c_str(), mcf.windows_s[w], result.counts[w], truth,
                              width * 100, ratio);
                pending << line;
            }
        }
    }
    report << counts.str() << "\n### Notes of the fit\n\n";
    for (std::size_t c = 0; c < inputs.size(); ++c) {
        report << "- " << inputs[c].device << " " << inputs[c].bias << ": noise " << results[c].noise_a * 1e9
               << " nA, " << results[c].two_level_traces << " two-level traces, Cramér–von Mises distance "
               << results[c].distance << ";";
        for (const auto& note : results[c].notes)
            report << " " << note << ";";
        report << "\n";
    }
    write_atomic("build/mcf/fit.csv", csv.str());
    write_atomic("build/mcf/fit_laws.csv", laws.str());
    write_atomic("build/mcf/fit_pending", pending.str());
    std::string text = std::filesystem::exists("build/mcf/report.md") ? read_file("build/mcf/report.md") : "";
    auto at = text.find("\n## Fit");
    if (at != std::string::npos)
        text.erase(at);
    write_atomic("build/mcf/report.md", text + report.str());

    // Plots of every device at the nominal bias
    auto plots = std::filesystem::path("build/mcf/plots");
    std::filesystem::create_directories(plots);
    for (std::size_t c = 0; c < inputs.size(); ++c)
        if (inputs[c].bias == "nominal")
            write_plot(plots, inputs[c].device.substr(std::string("sky130_fd_pr__").size()), inputs[c], results[c]);

    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    struct rusage usage {};
    ::getrusage(RUSAGE_SELF, &usage);
    std::printf("fit: %zu cases in %.2f s on %d thread(s), peak memory %.1f MB\n", inputs.size(), seconds,
                std::max(1, workers), usage.ru_maxrss / 1024.0);
    std::printf("fit: %zu of %zu recovered counts lie within W; the misses are in build/mcf/fit_pending\n",
                values - misses, values);
    return 0;
}

int command_mcf_figures(const Arguments& arguments) {
    Settings settings = settings_from(arguments);
    auto mcf = defect::read_mcf_cases(cases_file(arguments));
    std::filesystem::path file = "build/mcf/width.csv";
    if (!std::filesystem::exists(file))
        throw InputError(file.string() + " is missing; `apex-drift mcf` writes it");

    // Every row the case file asks for, once
    std::istringstream in(read_file(file));
    std::string row;
    int number = 0;
    bool header = false, reference = false;
    std::size_t rows = 0;
    while (std::getline(in, row)) {
        ++number;
        std::string where = file.string() + ":" + std::to_string(number);
        if (row.empty() || row[0] == '#')
            continue;
        if (!header) {
            if (row != "case,window_s,true_count,devices,width")
                throw InputError(where + ": expected the header case,window_s,true_count,devices,width");
            header = true;
            continue;
        }
        std::istringstream fields(row);
        std::string name, window, count, devices, width;
        if (!std::getline(fields, name, ',') || !std::getline(fields, window, ',') ||
            !std::getline(fields, count, ',') || !std::getline(fields, devices, ',') || !std::getline(fields, width))
            throw InputError(where + ": expected five fields");
        double value = number_option("width", width) * 100;
        if (name == "reference") {
            std::printf("mcf: resampled width at 40 devices and a mean count of 10\n");
            std::printf("width_40dut_nt10_pct = %.4f\n", value);
            reference = true;
        } else {
            std::printf("mcf: %s window %s s: W = %.3f %% at %s devices and a true mean count of %s\n", name.c_str(),
                        window.c_str(), value, devices.c_str(), count.c_str());
            ++rows;
        }
    }
    if (!reference || rows != mcf.cases.size() * mcf.windows_s.size())
        throw InputError(file.string() + ": " + std::to_string(rows) + " case rows" +
                         (reference ? "" : " and no reference row") + " where the case file needs " +
                         std::to_string(mcf.cases.size() * mcf.windows_s.size()));

    // Acceptance of every recovered count
    std::filesystem::path fit = "build/mcf/fit.csv";
    if (!std::filesystem::exists(fit))
        throw InputError(fit.string() + " is missing; `apex-drift fit` writes it");
    // The fit must be newer than the samples that it read
    auto samples = std::filesystem::path("build/mcf") / settings.corner;
    for (const auto& entry : mcf.cases) {
        auto file = samples / (entry.device + "." + entry.bias + ".csv");
        if (!std::filesystem::exists(file))
            throw InputError(file.string() + " is missing; `apex-drift mcf` writes it");
        if (std::filesystem::last_write_time(file) > std::filesystem::last_write_time(fit))
            throw InputError(fit.string() + " is older than " + file.string() + "; run `apex-drift fit` again");
    }

    // One row for every case and window of the case file
    std::set<std::string> wanted;
    for (const auto& entry : mcf.cases)
        for (double window : mcf.windows_s)
            wanted.insert(entry.device + "," + entry.bias + "," + spice::number(window));
    std::istringstream fit_in(read_file(fit));
    number = 0;
    header = false;
    std::size_t values = 0;
    while (std::getline(fit_in, row)) {
        ++number;
        std::string where = fit.string() + ":" + std::to_string(number);
        if (row.empty() || row[0] == '#')
            continue;
        if (!header) {
            if (row != "device,bias,window_s,true_count,recovered_count,width,n_error_over_width")
                throw InputError(where + ": expected the header "
                                         "device,bias,window_s,true_count,recovered_count,width,n_error_over_width");
            header = true;
            continue;
        }
        std::vector<std::string> fields = split_fields(row);
        if (fields.size() != 7)
            throw InputError(where + ": expected seven fields");
        std::string key = fields[0] + "," + fields[1] + "," + spice::number(number_option("window", fields[2]));
        if (wanted.erase(key) == 0)
            throw InputError(where + ": " + fields[0] + " " + fields[1] + " window " + fields[2] +
                             " s is not a case and window of the case file, or comes twice");
        double ratio = number_option("n_error_over_width", fields[6]);
        std::printf("mcf: %s %s window %s s: recovered count %s, true count %s, W %s\n", fields[0].c_str(),
                    fields[1].c_str(), fields[2].c_str(), fields[4].c_str(), fields[3].c_str(), fields[5].c_str());
        std::printf("n_error_over_width = %.4f\n", ratio);
        ++values;
    }
    if (!wanted.empty())
        throw InputError(fit.string() + ": " + std::to_string(values) + " recovered counts where the case file needs " +
                         std::to_string(mcf.cases.size() * mcf.windows_s.size()) + "; missing " + *wanted.begin());
    return 0;
}

int command_mcf_guards(const Arguments& arguments) {
    Settings settings = settings_from(arguments);
    settings.model_lib();
    constexpr double shift = 0.010;

    // Hand trace: MCF over the whole trace, in nA
    auto hand = defect::read_hand_trace("tests/cases/mcf/hand_trace.csv");
    auto hand_mcf = defect::mcf_at(hand.i_na, {hand.i_na.size() - 1}).front();
    std::printf("mcf-guards: hand trace CMAXC %.4f nA, CMINC %.4f nA\n", hand_mcf.cmaxc, hand_mcf.cminc);
    std::printf("hand_trace_mcf_na = %.6f\n", hand_mcf.mcf);

    // Shift law: 100,000 draws of the first case's law against equation 5 with the default law's constants, so
    // that a wrong value in the case file shows as well as a wrong sampler
    auto mcf = defect::read_mcf_cases(cases_file(arguments));
    const auto& law = mcf.cases.front().shift;
    auto reference = defect::default_shift_law(device::find_device(mcf.cases.front().device).pmos);
    auto engine = defect::stream(mcf.seed, "guards/amplitude");
    std::vector<double> draws(100000);
    for (auto& draw : draws)
        draw = law.sample(engine);
    double distance = defect::ks_distance(draws, reference);
    double critical = defect::ks_critical(draws.size(), 0.001);
    std::printf("mcf-guards: shift law of %s at %s: Kolmogorov-Smirnov distance %.6f, critical %.6f at 0.001\n",
                mcf.cases.front().device.c_str(), mcf.cases.front().bias.c_str(), distance, critical);
    std::printf("amplitude_ks_over_critical = %.6f\n", distance / critical);

    // Table side: biases and steps from the tables that make wrote
    std::vector<device::GuardPoint> points;
    std::vector<device::IdvgCurve> curves;
    for (const auto& known : device::devices()) {
        auto table = device::read_idvg_csv(device::idvg_folder(settings) / (known.name + ".csv"), known, settings);
        device::IdvgCurve curve(table);
        for (const auto& bias : device::sensing_biases(device::extract_threshold(table), known)) {
            device::GuardPoint point;
            point.device = known.name;
            point.bias = bias.name;
            point.vs = bias.vg;
            point.table_id = curve.current(bias.vg);
            point.table_delta = device::delta_id(curve, known, bias.vg, shift);
            point.has_gm = bias.name != "near_threshold";
            if (point.has_gm)
                point.table_gm = curve.gm(bias.vg);
            points.push_back(point);
        }
    }

    // Direct side: one operating point of every circuit
    spice::Runner runner(runner_options(settings));
    auto results = runner.run({device::guard_job(settings, points, shift)});
    device::read_guard_result(results[0], points);

    for (const auto& point : points) {
        std::printf("mcf-guards: %s %s at %.4f V: a 10 mV shift takes %.6g A from the table, %.6g A direct\n",
                    point.device.c_str(), point.bias.c_str(), point.vs, point.table_delta, point.direct_delta);
        std::printf("delta_id_vs_direct_pct = %.6g\n", device::percent_error(point.table_delta, point.direct_delta));
        std::printf("mcf-guards: %s %s |Id| %.6g A from the table, %.6g A direct\n", point.device.c_str(),
                    point.bias.c_str(), point.table_id, point.direct_id);
        std::printf("id_vs_direct_pct = %.6g\n", device::percent_error(point.table_id, point.direct_id));
        if (point.has_gm) {
            std::printf("mcf-guards: %s %s gm %.6g S from the table, %.6g S direct\n", point.device.c_str(),
                        point.bias.c_str(), point.table_gm, point.direct_gm);
            std::printf("gm_vs_direct_pct = %.6g\n", device::percent_error(point.table_gm, point.direct_gm));
        }
    }
    return 0;
}

int command_truth(const Arguments& arguments) {
    Settings settings = settings_from(arguments);
    if (arguments.positional.size() != 1)
        throw InputError("truth takes one cell name");
    Arguments named = arguments;
    named.options["--cells"] = arguments.positional[0];
    auto cells = cell_list(named);
    auto path = settings.netlist(cells[0]);
    settings.model_lib();
    auto netlist = cell::read_netlist(path, cells[0]);
    spice::Runner runner(runner_options(settings));
    auto results = runner.run({cell::truth_job(settings, netlist, path)});
    auto truth = cell::read_truth(netlist, results[0], settings.vdd);
    std::printf("%s: %s = %s\n", cells[0].c_str(), truth.table.output.c_str(),
                cell::liberty_function(truth.table).c_str());
    for (const auto& group : cell::arc_groups(truth.table)) {
        std::printf("  %s %s:", group.related_pin.c_str(), cell::sense_name(group.sense));
        for (const auto& state : group.side_states) {
            std::string when = cell::when_text(state);
            std::printf(" [%s]", when.empty() ? "-" : when.c_str());
        }
        std::printf("\n");
    }
    return 0;
}

int command_header(const Arguments& arguments) {
    Settings settings = settings_from(arguments);
    std::filesystem::path lib;
    if (auto found = arguments.options.find("--lib"); found != arguments.options.end())
        lib = found->second;
    else
        lib = settings.kit_liberty();
    auto header = liberty::read_kit_header(lib, known_cells());
    const auto& thresholds = header.thresholds;
    std::printf("library %s, delay model %s\n", header.library_name.c_str(), header.delay_model.c_str());
    std::printf("operating conditions %s: %g V, %g C\n", header.operating_conditions.name.c_str(),
                header.operating_conditions.voltage, header.operating_conditions.temperature);
    std::printf("thresholds: input %g/%g, output %g/%g, slew %g-%g %%\n", thresholds.input_rise, thresholds.input_fall,
                thresholds.output_rise, thresholds.output_fall, thresholds.slew_lower_rise, thresholds.slew_upper_rise);
    for (const auto& templ : header.templates)
        std::printf("template %s %s\n", templ.kind.c_str(), templ.name.c_str());
    for (const auto& axes : header.cells)
        std::printf("cell %s: %zu x %zu under %s\n", axes.cell.c_str(), axes.index_1.size(), axes.index_2.size(),
                    axes.template_name.c_str());
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Arguments arguments = parse_arguments(argc, argv);
        if (arguments.command == "characterize")
            return command_characterize(arguments);
        if (arguments.command == "kit-report")
            return command_kit_report(arguments);
        if (arguments.command == "grid")
            return command_grid(arguments);
        if (arguments.command == "unseen")
            return command_unseen(arguments);
        if (arguments.command == "idvg")
            return command_idvg(arguments);
        if (arguments.command == "delta-id")
            return command_delta_id(arguments);
        if (arguments.command == "mcf")
            return command_mcf(arguments);
        if (arguments.command == "fit")
            return command_fit(arguments);
        if (arguments.command == "mcf-figures")
            return command_mcf_figures(arguments);
        if (arguments.command == "mcf-guards")
            return command_mcf_guards(arguments);
        if (arguments.command == "truth")
            return command_truth(arguments);
        if (arguments.command == "header")
            return command_header(arguments);
        if (arguments.command == "paths")
            return command_paths(arguments);
        if (arguments.command == "help" || arguments.command == "--help") {
            std::fputs(usage, stdout);
            return 0;
        }
        throw InputError("unknown command '" + arguments.command + "'\n" + usage);
    } catch (const InputError& error) {
        std::fprintf(stderr, "apex-drift: %s\n", error.what());
        return 2;
    } catch (const RunError& error) {
        std::fprintf(stderr, "apex-drift: %s\n", error.what());
        return 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "apex-drift: %s\n", error.what());
        return 1;
    }
}
