// TOML input files
#include "common/toml_file.h"

#include "common/error.h"

namespace apex {

namespace {

std::string at_line(const std::string& file, const toml::node& node) {
    return file + ":" + std::to_string(node.source().begin.line);
}

}  // namespace

toml::table parse_toml_file(const std::filesystem::path& path) {
    // toml++ reads a folder as an empty table
    if (std::filesystem::exists(path) && !std::filesystem::is_regular_file(path))
        throw InputError(path.string() + " is not a file");
    try {
        return toml::parse_file(path.string());
    } catch (const toml::parse_error& error) {
        throw InputError(path.string() + ":" + std::to_string(error.source().begin.line) + ": " +
                         std::string(error.description()));
    } catch (const std::exception& error) {
        throw InputError("cannot read " + path.string() + ": " + error.what());
    }
}

std::vector<double> read_rising_list(const toml::table& table, const char* key, const std::string& file) {
    auto array = table[key].as_array();
    if (array == nullptr || array->size() < 2)
        throw InputError(file + ": '" + key + "' must be a list of at least two numbers");
    std::vector<double> values;
    for (const auto& node : *array) {
        auto value = node.value<double>();
        if (!value)
            throw InputError(at_line(file, node) + ": '" + key + "' holds a value that is not a number");
        if (!values.empty() && *value <= values.back())
            throw InputError(at_line(file, node) + ": '" + key + "' must rise strictly");
        values.push_back(*value);
    }
    return values;
}

std::vector<std::pair<double, double>> read_positive_pairs(const toml::table& table, const char* key,
                                                           const std::string& file, const std::string& what) {
    std::vector<std::pair<double, double>> pairs;
    auto node = table[key];
    if (!node)
        return pairs;
    auto array = node.as_array();
    if (array == nullptr)
        throw InputError(file + ": '" + key + "' must be a list of " + what + " pairs");
    for (const auto& item : *array) {
        auto pair = item.as_array();
        if (pair == nullptr || pair->size() != 2)
            throw InputError(at_line(file, item) + ": '" + key + "' holds an entry that is not a " + what + " pair");
        auto first = (*pair)[0].value<double>();
        auto second = (*pair)[1].value<double>();
        if (!first || !second || !(*first > 0) || !(*second > 0))
            throw InputError(at_line(file, item) + ": '" + key + "' holds a pair that is not two positive numbers");
        pairs.push_back({*first, *second});
    }
    return pairs;
}

}  // namespace apex
