// Deck templates
#include "spice/deck.h"

#include "common/error.h"
#include "common/files.h"

#include <cstdio>
#include <cstdlib>
#include <set>

namespace apex::spice {

std::filesystem::path decks_dir() {
    if (const char* dir = std::getenv("APEX_DRIFT_DECKS"); dir != nullptr && *dir != '\0')
        return dir;
    return "decks";
}

std::string load_template(const std::string& name) {
    std::string text = read_file(decks_dir() / name);
    if (text.empty() || text[0] != '*')
        throw InputError("deck template " + (decks_dir() / name).string() + " has no title line");
    return text;
}

std::string fill_template(const std::string& text, const Fields& fields, const std::string& name) {
    std::string out;
    out.reserve(text.size() + 256);
    std::set<std::string> used;
    std::size_t position = 0;
    while (true) {
        std::size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            out.append(text, position, std::string::npos);
            break;
        }
        std::size_t close = text.find("}}", open + 2);
        if (close == std::string::npos)
            throw InputError("deck template " + name + " has an unclosed field");
        out.append(text, position, open - position);
        std::string field = text.substr(open + 2, close - open - 2);
        auto found = fields.find(field);
        if (found == fields.end())
            throw InputError("deck template " + name + " needs field " + field);
        out += found->second;
        used.insert(field);
        position = close + 2;
    }
    for (const auto& [field, value] : fields)
        if (!used.count(field))
            throw InputError("deck template " + name + " has no field " + field);
    return out;
}

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

}  // namespace apex::spice
