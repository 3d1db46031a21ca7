// Commands of the timed paths
#include "cli/commands.h"

#include "cell/aged.h"
#include "cli/common.h"
#include "common/error.h"
#include "common/files.h"
#include "liberty/header.h"
#include "liberty/library.h"
#include "paths/design.h"
#include "paths/timed.h"
#include "spice/runner.h"

#include <chrono>
#include <cstdio>
#include <set>

namespace apex::cli {

int command_paths(const Arguments& arguments) {
    auto start = std::chrono::steady_clock::now();
    Settings settings = settings_from(arguments);
    settings.model_lib();
    // The corner's library, then the aged one on the aged netlists where asked
    std::vector<Settings> runs = {settings};
    if (arguments.options.count("--with-aged")) {
        if (settings.aged)
            throw InputError("--with-aged times the fresh and the aged library; --aged alone times the aged one");
        runs.push_back(settings);
        runs.back().aged = true;
    }

    // Every library before any timing; --lib names the first
    std::vector<std::filesystem::path> libraries;
    for (const auto& run_settings : runs) {
        std::filesystem::path lib = "build/lib/" + run_settings.corner_name() + ".lib";
        if (libraries.empty())
            lib = written_library(arguments, run_settings);
        else if (!std::filesystem::exists(lib))
            throw InputError("library " + lib.string() + " does not exist; make derate writes it");
        libraries.push_back(lib);
    }

    // The bench's designs, or the one that --design names
    std::vector<std::filesystem::path> designs;
    if (auto found = arguments.options.find("--design"); found != arguments.options.end())
        designs = {found->second};
    else
        designs = paths::read_bench(paths::bench_designs);
    std::vector<paths::Constraints> constraints;
    for (const auto& design : designs) {
        constraints.push_back(paths::read_constraints(design));
        if (!std::filesystem::exists(constraints.back().netlist))
            throw InputError("mapped netlist " + constraints.back().netlist.string() + " does not exist; " +
                             (constraints.back().netlist.string().rfind("build/", 0) == 0
                                  ? "make paths writes it"
                                  : "the design's constraints " + design.string() + " name it"));
    }
    auto header = liberty::read_kit_header(settings.kit_liberty(), known_cells());

    // The aged library must come from the aged netlists and hold every cell of every design
    for (std::size_t r = 0; r < runs.size(); ++r) {
        if (!runs[r].aged)
            continue;
        cell::check_aged_sources(libraries[r], std::filesystem::path("build/netlist") / runs[r].corner_folder());
        std::set<std::string> held;
        for (const auto& cell : liberty::read_library_arcs(libraries[r]))
            held.insert(cell.name);
        for (const auto& design : constraints)
            for (const auto& instance : paths::read_design(design.netlist, design.top).instances)
                if (!held.count(instance.cell))
                    throw RunError(libraries[r].string() + " lacks " + instance.cell + ", which " +
                                   design.netlist.string() + " uses; the cell is left out of the aged library, so "
                                   "the design cannot be timed with it until the cell passes");
    }

    // Each design's results in a folder of its own under the report's
    std::filesystem::path root = "build/paths";
    if (auto found = arguments.options.find("--out"); found != arguments.options.end())
        root = found->second;
    spice::Runner runner(runner_options(settings));
    std::vector<paths::TimedPath> worst;
    std::vector<std::string> worst_design;
    for (const auto& design : constraints) {
        for (std::size_t r = 0; r < runs.size(); ++r) {
            const auto& run_settings = runs[r];
            const auto& lib = libraries[r];
            std::string name = paths::design_name(design);
            std::filesystem::path out = root / name / run_settings.corner_folder();
            auto run = paths::time_paths(run_settings, header, lib, design, "sta/paths.tcl", out, runner);
            write_atomic(out / "paths.csv", paths::paths_csv(run.paths, run.design, arguments.line));
            std::string heading = "## Timed paths of " + name + " against ngspice";
            if (run_settings.aged)
                heading += ", aged library on the aged netlists";
            write_report_section(root / "report.md", heading,
                                 paths::paths_section(run, design, arguments.line, source_commit(), heading));

            std::string label = name + (run_settings.aged ? " aged" : "");
            for (std::size_t p = 0; p < run.paths.size(); ++p) {
                const auto& timed = run.paths[p];
                if (timed.timed)
                    std::printf("paths: %s %2zu %s %s to %s %s, %zu stages, STA %.4f ns, ngspice %.4f ns, error "
                                "%.2f %%, %s\n",
                                label.c_str(), p + 1, timed.path.startpoint.c_str(),
                                paths::edge_name(timed.path.start_edge), timed.path.endpoint.c_str(),
                                paths::edge_name(timed.path.end_edge), timed.path.stages.size(), timed.sta,
                                timed.spice, timed.error_pct, paths::rule_name(timed.choice.rule));
                else
                    std::printf("paths: %s %2zu %s %s to %s %s is false: no vector sensitizes it\n", label.c_str(),
                                p + 1, timed.path.startpoint.c_str(), paths::edge_name(timed.path.start_edge),
                                timed.path.endpoint.c_str(), paths::edge_name(timed.path.end_edge));
            }
            std::printf("paths: %s %zu longer paths are false\n", label.c_str(), run.false_paths.size());
            const auto& local = paths::worst_path(run.paths);
            std::printf("paths: %s on library %s, worst error %.4f %%\n", label.c_str(), lib.string().c_str(),
                        local.error_pct);
            worst.push_back(local);
            worst_design.push_back(label);
        }
    }

    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::printf("paths: %d ngspice runs, %d cache hits, %d transients simulated, %.1f s\n", runner.simulations(),
                runner.cache_hits(), runner.transients(), seconds);
    const auto& overall = paths::worst_path(worst);
    std::string overall_design = worst_design.at(&overall - worst.data());
    std::printf("paths: worst error over %zu designs, %s, %.4f %%\n", constraints.size(), overall_design.c_str(),
                overall.error_pct);
    std::printf("error_pct = %.4f\n", overall.error_pct);
    if (arguments.options.count("--gate") && !paths::within_path_bound(overall.error_pct)) {
        std::fprintf(stderr, "apex-drift: the path of %s from %s to %s misses the bound of %g %% at %.4f %%\n",
                     overall_design.c_str(), overall.path.startpoint.c_str(), overall.path.endpoint.c_str(),
                     paths::path_error_limit_pct, overall.error_pct);
        return 1;
    }
    return 0;
}

}  // namespace apex::cli
