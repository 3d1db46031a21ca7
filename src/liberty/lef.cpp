// LEF cell area
#include "liberty/lef.h"

#include "common/error.h"
#include "common/files.h"

#include <cerrno>
#include <cstdlib>
#include <cctype>
#include <vector>

namespace apex::liberty {

namespace {

struct Word {
    std::string text;
    int line = 0;
};

// Split into words, dropping # comments
std::vector<Word> words_of(const std::string& text) {
    std::vector<Word> words;
    int line = 1;
    size_t position = 0;
    while (position < text.size()) {
        char c = text[position];
        if (c == '\n') {
            ++line;
            ++position;
        } else if (c == ' ' || c == '\t' || c == '\r') {
            ++position;
        } else if (c == '#') {
            while (position < text.size() && text[position] != '\n')
                ++position;
        } else {
            size_t start = position;
            while (position < text.size() && !std::isspace(static_cast<unsigned char>(text[position])))
                ++position;
            words.push_back({text.substr(start, position - start), line});
        }
    }
    return words;
}

}  // namespace

double lef_area(const std::filesystem::path& lef, const std::string& cell) {
    const std::string file = lef.string();
    std::vector<Word> words = words_of(read_file(lef));

    // Find the macro
    size_t k = 0;
    while (k + 1 < words.size() && !(words[k].text == "MACRO" && words[k + 1].text == cell))
        ++k;
    if (k + 1 >= words.size())
        throw InputError(file + " has no MACRO " + cell);
    int macro_line = words[k].line;

    // Read SIZE W BY H before the macro ends
    for (k += 2; k < words.size(); ++k) {
        if (words[k].text == "END" && k + 1 < words.size() && words[k + 1].text == cell)
            break;
        if (words[k].text != "SIZE")
            continue;
        std::string where = file + ":" + std::to_string(words[k].line);
        if (k + 3 >= words.size() || words[k + 2].text != "BY")
            throw InputError(where + ": SIZE of " + cell + " is not 'SIZE W BY H ;'");
        auto number = [&](const std::string& text) {
            char* end = nullptr;
            errno = 0;
            double value = std::strtod(text.c_str(), &end);
            if (text.empty() || end != text.c_str() + text.size() || errno == ERANGE || !(value > 0))
                throw InputError(where + ": SIZE of " + cell + " has a bad dimension '" + text + "'");
            return value;
        };
        std::string height = words[k + 3].text;
        if (height.size() > 1 && height.back() == ';')
            height.pop_back();
        return number(words[k + 1].text) * number(height);
    }
    throw InputError(file + ":" + std::to_string(macro_line) + ": MACRO " + cell + " has no SIZE line");
}

}  // namespace apex::liberty
