// Run settings
#include "common/settings.h"

#include "common/error.h"
#include "common/toml_file.h"


#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

namespace apex {

namespace {

std::string join(const std::vector<std::string>& names) {
    std::string out;
    for (const auto& name : names)
        out += (out.empty() ? "" : ", ") + name;
    return out;
}

bool contains(const std::vector<std::string>& names, const std::string& name) {
    return std::find(names.begin(), names.end(), name) != names.end();
}

}  // namespace

const std::vector<std::string>& known_kits() {
    static const std::vector<std::string> kits = {"sky130hd"};
    return kits;
}

const std::vector<std::string>& known_corners() {
    static const std::vector<std::string> corners = {"tt", "ss", "ff", "sf", "fs"};
    return corners;
}

const std::vector<std::string>& known_cells() {
    static const std::vector<std::string> cells = {
        "sky130_fd_sc_hd__inv_4",   "sky130_fd_sc_hd__nor3_1", "sky130_fd_sc_hd__a21oi_2",
        "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__xor2_1",
    };
    return cells;
}

std::filesystem::path Settings::pdk_root() const {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0')
        throw InputError("PDK_ROOT is not set; it must name the folder that holds sky130A");
    return root;
}

std::filesystem::path Settings::model_lib() const {
    std::filesystem::path combined = pdk_root() / "sky130A/libs.tech/combined";
    std::filesystem::path entry = model_entry == "combined" ? combined / "sky130.lib.spice"
                                                            : combined / "continuous/sky130.lib.spice";
    if (!std::filesystem::exists(entry))
        throw InputError("model entry " + entry.string() + " is missing");
    return entry;
}

std::filesystem::path Settings::kit_liberty() const {
    auto path = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    if (!std::filesystem::exists(path))
        throw InputError("kit Liberty " + path.string() + " is missing");
    return path;
}

std::filesystem::path Settings::kit_lef() const {
    auto path = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
    if (!std::filesystem::exists(path))
        throw InputError("kit LEF " + path.string() + " is missing");
    return path;
}

std::filesystem::path Settings::netlist(const std::string& cell) const {
    auto path = std::filesystem::path("build/netlist") / corner_folder() / (cell + ".spice");
    if (!std::filesystem::exists(path))
        throw InputError("netlist " + path.string() + " is missing; " +
                         (aged ? "`apex-drift derate` writes it" : "make netlists writes it"));
    return path;
}

std::string Settings::corner_name() const {
    char text[64];
    int millivolts = static_cast<int>(std::lround(vdd * 100));
    std::snprintf(text, sizeof text, "%s_%03dC_%dv%02d", corner.c_str(), static_cast<int>(std::lround(temp)),
                  millivolts / 100, millivolts % 100);
    std::string name = text;
    if (temp < 0) {
        std::snprintf(text, sizeof text, "%s_n%02dC_%dv%02d", corner.c_str(), static_cast<int>(std::lround(-temp)),
                      millivolts / 100, millivolts % 100);
        name = text;
    }
    return aged ? name + "_aged" : name;
}

std::string Settings::corner_folder() const {
    return aged ? corner + "_aged" : corner;
}

Settings load_settings(const std::filesystem::path& file) {
    Settings settings;
    toml::table table = parse_toml_file(file);

    static const std::vector<std::string> keys = {"kit",    "model_entry", "corner", "temp",  "vdd",
                                                  "reltol", "gmin",        "method", "jobs", "cache"};
    for (const auto& [key, node] : table) {
        if (!contains(keys, std::string(key.str()))) {
            std::ostringstream message;
            message << file.string() << ":" << node.source().begin.line << ": unknown key '" << key.str()
                    << "'; the keys are " << join(keys);
            throw InputError(message.str());
        }
    }

    auto text = [&](const char* key, std::string& out) {
        if (auto node = table[key]) {
            auto value = node.value<std::string>();
            if (!value)
                throw InputError(file.string() + ":" + std::to_string(node.node()->source().begin.line) + ": '" +
                                 key + "' must be a string");
            out = *value;
        }
    };
    auto number = [&](const char* key, double& out) {
        if (auto node = table[key]) {
            auto value = node.value<double>();
            if (!value)
                throw InputError(file.string() + ":" + std::to_string(node.node()->source().begin.line) + ": '" +
                                 key + "' must be a number");
            out = *value;
        }
    };
    text("kit", settings.kit);
    text("model_entry", settings.model_entry);
    text("corner", settings.corner);
    text("method", settings.method);
    number("temp", settings.temp);
    number("vdd", settings.vdd);
    number("reltol", settings.reltol);
    number("gmin", settings.gmin);
    double jobs = settings.jobs;
    number("jobs", jobs);
    settings.jobs = static_cast<int>(jobs);
    std::string cache;
    text("cache", cache);
    if (!cache.empty())
        settings.cache_dir = cache;
    validate(settings);
    return settings;
}

void validate(const Settings& settings) {
    if (!contains(known_kits(), settings.kit))
        throw InputError("unknown kit '" + settings.kit + "'; the known kits are " + join(known_kits()));
    if (settings.model_entry != "continuous" && settings.model_entry != "combined")
        throw InputError("unknown model entry '" + settings.model_entry + "'; use continuous or combined");
    if (!contains(known_corners(), settings.corner))
        throw InputError("unknown corner '" + settings.corner + "'; the known corners are " +
                         join(known_corners()));
    if (!(settings.temp >= -40.0 && settings.temp <= 125.0))
        throw InputError("temperature " + std::to_string(settings.temp) + " C lies outside -40 C to 125 C");
    if (settings.method != "trap" && settings.method != "gear")
        throw InputError("unknown method '" + settings.method + "'; use trap or gear");
    if (!(settings.reltol > 0 && settings.reltol < 0.1))
        throw InputError("reltol must lie between 0 and 0.1");
    if (!(settings.gmin > 0 && settings.gmin < 1e-6))
        throw InputError("gmin must lie between 0 and 1e-6");
    if (!(settings.vdd > 0 && settings.vdd <= 5.5))
        throw InputError("vdd must lie between 0 and 5.5 V");
    if (settings.jobs < 0)
        throw InputError("jobs must not be negative");
}

}  // namespace apex
