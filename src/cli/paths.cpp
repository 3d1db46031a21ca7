// Commands of the timed paths
#include "cli/commands.h"

#include "cli/common.h"
#include "common/error.h"
#include "common/files.h"
#include "liberty/header.h"
#include "paths/timed.h"
#include "spice/runner.h"

#include <chrono>
#include <cstdio>

namespace apex::cli {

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

}  // namespace apex::cli
