// Run settings
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace apex {

struct Settings {
    std::string kit = "sky130hd";
    std::string model_entry = "continuous";   // or "combined"
    std::string corner = "tt";
    double temp = 25.0;
    double vdd = 1.8;
    double reltol = 1e-4;
    double gmin = 1e-15;
    std::string method = "trap";
    int jobs = 0;                              // 0: nproc
    std::filesystem::path cache_dir;           // empty: $APEX_DRIFT_CACHE or build/cache
    bool use_cache = true;
    bool aged = false;                         // the aged netlists and library of the corner

    // Resolved from the environment and the kit
    std::filesystem::path pdk_root() const;
    std::filesystem::path model_lib() const;
    std::filesystem::path kit_liberty() const;
    std::filesystem::path kit_lef() const;
    std::filesystem::path netlist(const std::string& cell) const;
    std::string corner_name() const;           // tt_025C_1v80, or tt_025C_1v80_aged
    std::string corner_folder() const;         // tt, or tt_aged
};

const std::vector<std::string>& known_kits();
const std::vector<std::string>& known_corners();
const std::vector<std::string>& known_cells();

// Load a TOML settings file over the defaults; a garbled file is an InputError with its line
Settings load_settings(const std::filesystem::path& file);

// Check names and ranges; an InputError names the problem
void validate(const Settings& settings);

}  // namespace apex
