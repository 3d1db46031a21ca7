// Deck fields that every simulation shares
#include "spice/fields.h"

#include "common/error.h"
#include "common/files.h"
#include "common/text.h"

#include <algorithm>
#include <cctype>
#include <sstream>

namespace apex::spice {

Fields simulation_fields(const Settings& settings) {
    return {
        {"MODEL_LIB", std::filesystem::absolute(settings.model_lib()).string()},
        {"CORNER", settings.corner},
        {"TEMP", number(settings.temp)},
        {"RELTOL", number(settings.reltol)},
        {"GMIN", number(settings.gmin)},
        {"METHOD", settings.method},
        {"VDD", number(settings.vdd)},
    };
}

std::filesystem::path corner_section(const Settings& settings, const std::filesystem::path& folder) {
    auto entry = std::filesystem::absolute(settings.model_lib());
    auto base = entry.parent_path();
    std::istringstream in(read_file(entry));
    std::ostringstream out;
    out << "* section " << settings.corner << " of " << entry.string() << ", copied by apex-drift\n";
    bool inside = false, found = false;
    for (std::string line; std::getline(in, line);) {
        auto words = words_of(line);
        std::string head = words.empty() ? "" : lowercase(words[0]);
        if (!inside) {
            if (head == ".lib" && words.size() == 2 && lowercase(words[1]) == lowercase(settings.corner)) {
                inside = found = true;
                out << line << "\n";
            }
            continue;
        }
        if (head == ".endl") {
            out << line << "\n";
            inside = false;
            continue;
        }

        // Files relative to the entry become absolute
        if ((head == ".include" || head == ".inc" || head == ".lib") && words.size() >= 2) {
            std::string file = words[1];
            if (file.size() >= 2 && (file.front() == '"' || file.front() == '\''))
                file = file.substr(1, file.size() - 2);
            std::filesystem::path path =
                std::filesystem::path(file).is_absolute() ? std::filesystem::path(file) : base / file;
            out << words[0] << " \"" << path.lexically_normal().string() << "\"";
            for (std::size_t k = 2; k < words.size(); ++k)
                out << " " << words[k];
            out << "\n";
            continue;
        }
        out << line << "\n";
    }
    if (!found)
        throw InputError("model entry " + entry.string() + " has no section " + settings.corner);

    // Named by its text, so that two kits or entries never share a copy
    std::string text = out.str();
    auto path = std::filesystem::absolute(folder / (settings.corner + "." + sha256_hex(text).substr(0, 16) + ".lib.spice"));
    if (!std::filesystem::exists(path) || read_file(path) != text) {
        std::filesystem::create_directories(folder);
        write_atomic(path, text);
    }
    return path;
}

Fields section_simulation_fields(const Settings& settings) {
    Fields fields = simulation_fields(settings);
    fields["MODEL_LIB"] = corner_section(settings).string();
    return fields;
}

}  // namespace apex::spice
