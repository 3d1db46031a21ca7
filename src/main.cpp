// apex-drift command line
#include "cell/characterize.h"
#include "cell/truth.h"
#include "common/error.h"
#include "common/files.h"
#include "common/settings.h"
#include "liberty/header.h"
#include "liberty/writer.h"
#include "spice/runner.h"

#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

using namespace apex;

const char* usage =
    "usage: apex-drift COMMAND [options]\n"
    "\n"
    "commands:\n"
    "  characterize   write the Liberty library of the chosen cells at one corner\n"
    "  truth          print a cell's function and arc groups\n"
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
    "  --out FILE            library to write\n"
    "  --lib FILE            Liberty file for header\n";

struct Arguments {
    std::string command;
    std::map<std::string, std::string> options;
    std::vector<std::string> positional;
    std::string line;
};

Arguments parse_arguments(int argc, char** argv) {
    static const std::vector<std::string> with_value = {"--settings", "--kit", "--corner", "--temp", "--model-entry",
                                                        "--cells",    "--jobs", "--out",   "--lib"};
    Arguments arguments;
    arguments.line = "apex-drift";
    for (int i = 1; i < argc; ++i)
        arguments.line += std::string(" ") + argv[i];
    if (argc < 2)
        throw InputError(std::string("no command given\n") + usage);
    arguments.command = argv[1];
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word == "--no-cache") {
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

    spice::Runner runner(runner_options(settings));
    auto records = cell::characterize(settings, header, cells, runner);

    liberty::LibraryModel library;
    library.header = header;
    library.generator = "Generated by `" + arguments.line + "`; do not edit";
    library.name = "apex_drift_" + settings.corner_name();
    for (const auto& record : records)
        library.cells.push_back(record.model);
    liberty::write_liberty_file(out, library);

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
        report << "| " << record.netlist.name << " | " << record.function << " | " << groups << " | "
               << record.decks << " |\n";
    }
    report << "\n| Run | Value |\n| --- | --- |\n"
           << "| ngspice runs | " << runner.simulations() << " |\n"
           << "| cache hits | " << runner.cache_hits() << " |\n"
           << "| retries after a missed crossing | " << runner.retries() << " |\n"
           << "| workers | " << runner.workers() << " |\n";
    char wall[32];
    std::snprintf(wall, sizeof wall, "%.1f", seconds);
    report << "| wall time (s) | " << wall << " |\n";
    auto report_path = out.parent_path() / "report.md";
    write_atomic(report_path, report.str());

    std::printf("characterize: %d ngspice runs, %d cache hits, %d retries, %.1f s\n", runner.simulations(),
                runner.cache_hits(), runner.retries(), seconds);
    std::printf("characterize: library %s, report %s\n", out.string().c_str(), report_path.string().c_str());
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
        if (arguments.command == "truth")
            return command_truth(arguments);
        if (arguments.command == "header")
            return command_header(arguments);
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
