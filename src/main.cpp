// apex-drift command line
#include "cli/commands.h"
#include "cli/common.h"
#include "common/error.h"

#include <cstdio>
#include <exception>
#include <string>

namespace {

using namespace apex;

// One command: its name, how the usage shows it, what it does and its body
struct Command {
    const char* name;
    const char* shown;
    const char* help;
    int (*run)(const cli::Arguments&);
};

const Command commands[] = {
    {"characterize", "characterize", "write the Liberty library of the chosen cells at one corner",
     cli::command_characterize},
    {"grid", "grid CELL", "refine a cell's table grid and write tests/cases/grids/CELL.toml", cli::command_grid},
    {"unseen", "unseen", "check the written tables at unseen points against direct runs", cli::command_unseen},
    {"kit-report", "kit-report", "break signoff's comparison with the kit down by cell and arc class",
     cli::command_kit_report},
    {"truth", "truth", "print a cell's function and arc groups", cli::command_truth},
    {"idvg", "idvg", "sweep the six devices' Id-Vg tables into build/idvg/CORNER/", cli::command_idvg},
    {"delta-id", "delta-id DEV", "print the current step of a threshold shift (--bias V, --shift V)",
     cli::command_delta_id},
    {"mcf", "mcf", "draw the defect traces of every case and their MCF per window into build/mcf/",
     cli::command_mcf},
    {"fit", "fit", "fit the counts and the shift law back from the MCF samples of every case", cli::command_fit},
    {"fit-study", "fit-study DEV/BIAS", "refit one case under controlled changes (--runs) against its true counts",
     cli::command_fit_study},
    {"mcf-figures", "mcf-figures", "print the MCF stage's figures from what mcf and fit wrote",
     cli::command_mcf_figures},
    {"mcf-guards", "mcf-guards", "check the MCF step's parts: hand trace, shift law, mapping against direct runs",
     cli::command_mcf_guards},
    {"derate", "derate", "write the aged netlists from the fitted laws, and the aged library and its report",
     cli::command_derate},
    {"derate-figures", "derate-figures", "print the shift ratios of the aged netlists and the fitted laws",
     cli::command_derate_figures},
    {"sigma-figures", "sigma-figures", "check the aged library's sigma tables against one deck per Monte Carlo sample",
     cli::command_sigma_figures},
    {"sigma-grid", "sigma-grid CELL", "refine a cell's sigma grid and write tests/cases/grids/sigma/CELL.toml",
     cli::command_sigma_grid},
    {"paths", "paths", "time the worst paths of the bench's designs with OpenSTA and with ngspice", cli::command_paths},
    {"header", "header", "print what is read from the kit's tt Liberty header", cli::command_header},
};

void print_usage(std::FILE* out) {
    std::fputs("usage: apex-drift COMMAND [options]\n\ncommands:\n", out);
    for (const Command& command : commands)
        std::fprintf(out, "  %-14s %s\n", command.shown, command.help);
    std::fprintf(out, "\n%s", cli::option_help());
}

}  // namespace

int main(int argc, char** argv) {
    try {
        cli::Arguments arguments = cli::parse_arguments(argc, argv);
        for (const Command& command : commands)
            if (arguments.command == command.name)
                return command.run(arguments);
        if (arguments.command == "help" || arguments.command == "--help") {
            print_usage(stdout);
            return 0;
        }
        throw cli::UsageError("unknown command '" + arguments.command + "'");
    } catch (const cli::UsageError& error) {
        std::fprintf(stderr, "apex-drift: %s\n", error.what());
        print_usage(stderr);
        return 2;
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
