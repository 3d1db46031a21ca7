// Liberty test helpers
#pragma once

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <string>
#include <sys/wait.h>
#include <unistd.h>

namespace apex::liberty::testing {

// Kit files under $PDK_ROOT; empty when PDK_ROOT is unset
inline std::filesystem::path kit_path(const std::string& relative) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        return {};
    return std::filesystem::path(root) / "sky130A/libs.ref/sky130_fd_sc_hd" / relative;
}

inline std::filesystem::path kit_liberty() {
    return kit_path("lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
}

inline std::filesystem::path kit_lef() {
    return kit_path("lef/sky130_fd_sc_hd.lef");
}

// Temporary folder removed with its contents at the end of the test
struct ScratchFolder {
    std::filesystem::path path;

    explicit ScratchFolder(const std::string& name) {
        path = std::filesystem::temp_directory_path() /
               ("apex-liberty-" + name + "-" + std::to_string(::getpid()));
        std::filesystem::remove_all(path);
        std::filesystem::create_directories(path);
    }

    ~ScratchFolder() {
        std::error_code ignored;
        std::filesystem::remove_all(path, ignored);
    }
};

struct CommandResult {
    int status = -1;
    std::string output;
};

// Run through the shell with stderr folded into the output
inline CommandResult run_command(const std::string& command) {
    CommandResult result;
    FILE* pipe = ::popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        return result;
    char buffer[4096];
    size_t count;
    while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0)
        result.output.append(buffer, count);
    int status = ::pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

inline bool on_path(const std::string& tool) {
    return run_command("command -v " + tool).status == 0;
}

inline void report(const std::string& text) {
    std::cout << "[ liberty  ] " << text << std::endl;
}

}  // namespace apex::liberty::testing
