// Command-line helpers that every stage's commands share
#include "cli/common.h"

#include "common/cores.h"
#include "common/files.h"
#include "spice/deck.h"

#include <atomic>
#include <cstdio>
#include <cstdlib>
#include <mutex>
#include <sstream>
#include <thread>

namespace apex::cli {

Arguments parse_arguments(int argc, char** argv) {
    static const std::vector<std::string> with_value = {"--settings", "--kit",  "--corner", "--temp",
                                                        "--model-entry", "--cells", "--jobs", "--out",
                                                        "--lib", "--devices", "--bias", "--shift", "--cases",
                                                        "--csv", "--design", "--samples", "--seed", "--rounds",
                                                        "--runs", "--seeds"};
    Arguments arguments;
    arguments.line = "apex-drift";
    for (int i = 1; i < argc; ++i)
        arguments.line += std::string(" ") + argv[i];
    if (argc < 2)
        throw UsageError("no command given");
    arguments.command = argv[1];
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word == "--no-cache" || word == "--kit-axes" || word == "--gate" || word == "--keep-all" ||
            word == "--aged" || word == "--with-aged" || word == "--netlists-only" || word == "--check") {
            arguments.options[word] = "1";
        } else if (word.rfind("--", 0) == 0) {
            bool known = false;
            for (const auto& option : with_value)
                known |= option == word;
            if (!known)
                throw UsageError("unknown option " + word);
            if (i + 1 >= argc)
                throw InputError("option " + word + " needs a value");
            arguments.options[word] = argv[++i];
        } else {
            arguments.positional.push_back(word);
        }
    }
    return arguments;
}

const char* option_help() {
    return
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
    "  --gate                unseen, kit-report, paths, grid --check, sigma-figures: exit 1 when a figure is over\n"
    "                        its bound\n"
    "  --aged                characterize, unseen, paths, grid: the aged netlists and library of the corner\n"
    "  --with-aged           paths: time the aged library on the aged netlists too\n"
    "  --netlists-only       derate: write the aged netlists and nothing else\n"
    "  --check               grid, sigma-grid: compare the committed grid's test points with the rule, with no\n"
    "                        refinement\n"
    "  --out FILE            library to write (paths: the folder of its report and decks' results)\n"
    "  --lib FILE            Liberty file for header, unseen and kit-report\n"
    "  --csv FILE            kit-report: signoff's reference CSV of the corner\n"
    "  --devices LIST        idvg: comma-separated device names (default: all six)\n"
    "  --bias V, --shift V   delta-id: sensing |Vgs| and threshold shift\n"
    "  --cases FILE          mcf: case file (default tests/cases/mcf/default.toml)\n"
    "  --design FILE         paths: one design's constraints (default: every design of\n"
    "                        tests/cases/paths/bench.toml)\n"
    "  --samples N           sigma-figures: Monte Carlo samples a point, the first N of 200 (default 50)\n"
    "  --seed N              sigma-figures: seed of the validation points (default 2027)\n"
    "  --rounds N            sigma-grid: stop after N rounds and write the grid with the misses that stand\n"
    "  --runs LIST           fit-study: runs, comma-separated; a run joins changes with + (as_is, method,\n"
    "                        drawn_sigma, no_noise, held_sigma, fitted_sigma, true_activation, true_shift_law, strata,\n"
    "                        no_strata, scatter, no_scatter, two_level, no_two_level, fine_steps, draws_N,\n"
    "                        seed_N, data_seed_N)\n"
    "  --seeds N             fit-study: model seeds a run (default 1)\n";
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
    if (option("--aged"))
        settings.aged = true;
    validate(settings);
    return settings;
}

std::filesystem::path cases_file(const Arguments& arguments) {
    auto found = arguments.options.find("--cases");
    return found == arguments.options.end() ? std::filesystem::path("tests/cases/mcf/default.toml")
                                            : std::filesystem::path(found->second);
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

std::string one_cell(const Arguments& arguments, const std::string& command) {
    if (arguments.positional.size() != 1)
        throw InputError(command + " takes one cell name");
    Arguments named = arguments;
    named.options["--cells"] = arguments.positional[0];
    return cell_list(named).front();
}

spice::RunnerOptions runner_options(const Settings& settings) {
    spice::RunnerOptions options;
    options.jobs = settings.jobs;
    options.cache_dir = settings.cache_dir;
    options.use_cache = settings.use_cache;
    return options;
}

std::filesystem::path written_library(const Arguments& arguments, const Settings& settings) {
    std::filesystem::path lib = "build/lib/" + settings.corner_name() + ".lib";
    if (auto found = arguments.options.find("--lib"); found != arguments.options.end())
        lib = found->second;
    if (!std::filesystem::exists(lib))
        throw InputError("library " + lib.string() + " does not exist; make library writes it");
    return lib;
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

std::string simulation_conditions(const Settings& settings) {
    std::string version = spice::ngspice_version();
    version.erase(0, version.find_first_not_of("* "));
    version = version.substr(0, version.find(" :"));
    return version + ", corner " + settings.corner + ", " + spice::number(settings.temp) + " C, " +
           (settings.aged ? "aged netlists, " : "") + "model entry " + settings.model_entry + ", reltol " +
           spice::number(settings.reltol) + ", gmin " + spice::number(settings.gmin) + ", method " + settings.method;
}

}  // namespace apex::cli
