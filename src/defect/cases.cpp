// MCF cases: the true defect laws of every device and sensing bias, and the trace settings
#include "defect/cases.h"

#include "common/error.h"
#include "device/devices.h"

#include "common/toml_file.h"

#include <cmath>
#include <set>

namespace apex::defect {

namespace {

std::string at_line(const std::string& file, const toml::node& node) {
    return file + ":" + std::to_string(node.source().begin.line);
}

// Refuse keys that the reader does not know, so a misspelt law is not silently dropped
void known_keys(const toml::table& table, const std::set<std::string>& keys, const std::string& file) {
    for (const auto& [key, node] : table)
        if (!keys.count(std::string(key.str())))
            throw InputError(at_line(file, node) + ": unknown key '" + std::string(key.str()) + "'");
}

double number(const toml::table& table, const char* key, const std::string& file, const std::string& where) {
    auto node = table.get(key);
    if (node == nullptr)
        throw InputError(where + ": '" + key + "' is missing");
    auto value = node->value<double>();
    if (!value || !std::isfinite(*value))
        throw InputError(at_line(file, *node) + ": '" + key + "' must be a number");
    return *value;
}

}  // namespace

ShiftLaw default_shift_law(bool pmos) {
    double lower = std::log10(1.5e-3) + (pmos ? 0.0 : std::log10(1.1 / 3.2));
    return ShiftLaw{0.8, lower, 0.1, lower + 0.75, 0.25};
}

std::vector<std::size_t> McfSettings::window_ends() const {
    std::vector<std::size_t> ends;
    for (double window : windows_s)
        ends.push_back(static_cast<std::size_t>(std::llround(window / sampling_s)));
    return ends;
}

McfSettings read_mcf_cases(const std::filesystem::path& path) {
    std::string file = path.string();
    if (!std::filesystem::exists(path))
        throw InputError("case file " + file + " is missing");
    toml::table root = parse_toml_file(path);
    known_keys(root, {"devices", "windows_s", "sampling_s", "seed", "case"}, file);

    McfSettings settings;
    double devices = number(root, "devices", file, file);
    if (!(devices >= 1) || devices != std::floor(devices))
        throw InputError(at_line(file, *root.get("devices")) + ": 'devices' must be a whole number of at least 1");
    settings.devices = static_cast<std::size_t>(devices);
    settings.sampling_s = number(root, "sampling_s", file, file);
    if (!(settings.sampling_s > 0))
        throw InputError(at_line(file, *root.get("sampling_s")) + ": 'sampling_s' must be above 0");
    auto seed = root["seed"].value<int64_t>();
    if (!seed || *seed < 0)
        throw InputError(file + ": 'seed' must be a whole number of 0 or more");
    settings.seed = static_cast<std::uint64_t>(*seed);

    // Windows rise and end on a sampling instant
    auto windows = root["windows_s"].as_array();
    if (windows == nullptr || windows->empty())
        throw InputError(file + ": 'windows_s' must be a list of window lengths in seconds");
    for (const auto& node : *windows) {
        auto value = node.value<double>();
        if (!value || !(*value > 0))
            throw InputError(at_line(file, node) + ": a window must be a number above 0");
        double steps = *value / settings.sampling_s;
        if (std::fabs(steps - std::round(steps)) > 1e-6 * steps)
            throw InputError(at_line(file, node) + ": a window must be a whole number of sampling periods");
        if (!settings.windows_s.empty() && !(*value > settings.windows_s.back()))
            throw InputError(at_line(file, node) + ": windows must rise");
        settings.windows_s.push_back(*value);
    }

    // One case per device and bias
    auto cases = root["case"].as_array();
    if (cases == nullptr || cases->empty())
        throw InputError(file + ": no [[case]] entry");
    std::set<std::string> seen;
    for (const auto& node : *cases) {
        auto table = node.as_table();
        std::string where = at_line(file, node);
        if (table == nullptr)
            throw InputError(where + ": a case must be a table");
        known_keys(*table,
                   {"device", "bias", "K", "mu_l", "sigma_l", "mu_u", "sigma_u", "N0", "mu_N", "sigma_N",
                    "noise_share"},
                   file);
        McfCase entry;
        auto device = (*table)["device"].value<std::string>();
        auto bias = (*table)["bias"].value<std::string>();
        if (!device || !bias)
            throw InputError(where + ": a case needs 'device' and 'bias'");
        entry.device = device::find_device(*device).name;
        if (*bias != "near_threshold" && *bias != "midpoint" && *bias != "nominal")
            throw InputError(where + ": bias '" + *bias + "' is not near_threshold, midpoint or nominal");
        entry.bias = *bias;
        if (!seen.insert(entry.device + "/" + entry.bias).second)
            throw InputError(where + ": a second case for " + entry.device + " at " + entry.bias);

        entry.shift.k = number(*table, "K", file, where);
        entry.shift.mu_lower = number(*table, "mu_l", file, where);
        entry.shift.sigma_lower = number(*table, "sigma_l", file, where);
        entry.shift.mu_upper = number(*table, "mu_u", file, where);
        entry.shift.sigma_upper = number(*table, "sigma_u", file, where);
        entry.count.n0 = number(*table, "N0", file, where);
        entry.count.mu_n = number(*table, "mu_N", file, where);
        entry.count.sigma_n = number(*table, "sigma_N", file, where);
        entry.noise_share = number(*table, "noise_share", file, where);
        entry.shift.validate(where);
        entry.count.validate(where);
        if (!(entry.noise_share >= 0))
            throw InputError(where + ": 'noise_share' must not be negative");
        settings.cases.push_back(entry);
    }
    return settings;
}

}  // namespace apex::defect
