// Command-line helpers that every stage's commands share
#pragma once

#include "common/error.h"
#include "common/settings.h"
#include "spice/runner.h"

#include <cstddef>
#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace apex::cli {

// One command line: the command, its options by name and the words that are no option
struct Arguments {
    std::string command;
    std::map<std::string, std::string> options;
    std::vector<std::string> positional;
    std::string line;
};

// A missing command or an unknown option; the table of commands is printed after it
struct UsageError : InputError {
    using InputError::InputError;
};

Arguments parse_arguments(int argc, char** argv);

// The options part of the usage text
const char* option_help();

// A number option's value; text that is not a number is an InputError naming the option
double number_option(const std::string& name, const std::string& text);

// ngspice version, corner, temperature, netlists, model entry and options, as a grid file records them
std::string simulation_conditions(const Settings& settings);

Settings settings_from(const Arguments& arguments);
std::vector<std::string> cell_list(const Arguments& arguments);

// The MCF case file, tests/cases/mcf/default.toml unless --cases names another
std::filesystem::path cases_file(const Arguments& arguments);

// The one cell that a command names as its word, by the rules of --cells; another count is an InputError
std::string one_cell(const Arguments& arguments, const std::string& command);
spice::RunnerOptions runner_options(const Settings& settings);

// The written library of the corner, or --lib; it must exist
std::filesystem::path written_library(const Arguments& arguments, const Settings& settings);

// The commit that a report comes from, or "unknown" outside a git checkout
std::string source_commit();

// Replace the report's section under heading, or add it
void write_report_section(const std::filesystem::path& report, const std::string& heading,
                          const std::string& section);

// Run work(k) for k below count on a pool of threads; the first failure is thrown once all have stopped, an
// input error as such
void run_pool(std::size_t count, int jobs, const std::function<void(std::size_t)>& work,
              const std::function<std::string(std::size_t)>& name_of);

}  // namespace apex::cli
