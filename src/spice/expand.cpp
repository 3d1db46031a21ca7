// Include expansion for the cache key
#include "spice/expand.h"

#include "common/error.h"
#include "common/files.h"

#include <algorithm>
#include <cctype>
#include <map>
#include <mutex>
#include <sstream>
#include <vector>

namespace apex::spice {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> words(const std::string& line) {
    std::vector<std::string> out;
    std::size_t i = 0;
    while (i < line.size()) {
        while (i < line.size() && std::isspace(static_cast<unsigned char>(line[i])))
            ++i;
        if (i >= line.size())
            break;
        std::string word;
        if (line[i] == '"' || line[i] == '\'') {
            char quote = line[i++];
            while (i < line.size() && line[i] != quote)
                word += line[i++];
            ++i;
        } else {
            while (i < line.size() && !std::isspace(static_cast<unsigned char>(line[i])))
                word += line[i++];
        }
        out.push_back(word);
    }
    return out;
}

std::filesystem::path resolve(const std::string& name, const std::filesystem::path& including_dir,
                              const std::filesystem::path& run_folder) {
    std::filesystem::path path(name);
    if (path.is_absolute()) {
        if (std::filesystem::exists(path))
            return path;
    } else {
        if (std::filesystem::exists(including_dir / path))
            return including_dir / path;
        if (std::filesystem::exists(run_folder / path))
            return run_folder / path;
    }
    throw InputError("model or netlist file " + name + " is missing (included from " + including_dir.string() + ")");
}

class Expander {
public:
    explicit Expander(std::filesystem::path run_folder) : run_folder_(std::move(run_folder)) {}

    // Expand text that came from a file in folder dir
    std::string expand(const std::string& text, const std::filesystem::path& dir) {
        std::istringstream in(text);
        std::string line;
        std::string out;
        while (std::getline(in, line)) {
            std::string trimmed = line;
            trimmed.erase(0, trimmed.find_first_not_of(" \t"));
            std::string head = lower(trimmed.substr(0, trimmed.find_first_of(" \t")));
            if (head == ".include" || head == ".inc") {
                auto parts = words(trimmed);
                if (parts.size() < 2)
                    throw InputError("an .include without a file in " + dir.string());
                auto path = resolve(parts[1], dir, run_folder_);
                out += "* include " + file_hash(path, "") + "\n";
                continue;
            }
            if (head == ".lib") {
                auto parts = words(trimmed);
                if (parts.size() >= 3) {
                    auto path = resolve(parts[1], dir, run_folder_);
                    out += "* lib " + file_hash(path, lower(parts[2])) + "\n";
                    continue;
                }
            }
            out += line;
            out += '\n';
        }
        return out;
    }

private:
    // SHA-256 of a file's expansion (whole file, or one .lib section)
    std::string file_hash(const std::filesystem::path& path, const std::string& section) {
        // Key on size and write time too, so a file edited within this process is read again
        std::string key = std::filesystem::weakly_canonical(path).string() + "\n" + section + "\n" +
                          std::to_string(std::filesystem::file_size(path)) + "\n" +
                          std::to_string(std::filesystem::last_write_time(path).time_since_epoch().count());
        {
            std::lock_guard<std::mutex> lock(memo_mutex());
            auto found = memo().find(key);
            if (found != memo().end())
                return found->second;
        }
        std::string text = read_file(path);
        if (!section.empty())
            text = lib_section(text, section, path);
        std::string hash = sha256_hex(expand(text, path.parent_path()));
        std::lock_guard<std::mutex> lock(memo_mutex());
        memo()[key] = hash;
        return hash;
    }

    static std::string lib_section(const std::string& text, const std::string& section,
                                   const std::filesystem::path& path) {
        std::istringstream in(text);
        std::string line;
        std::string out;
        bool inside = false;
        while (std::getline(in, line)) {
            auto parts = words(line);
            std::string head = parts.empty() ? "" : lower(parts[0]);
            if (!inside && head == ".lib" && parts.size() == 2 && lower(parts[1]) == section) {
                inside = true;
                continue;
            }
            if (inside && head == ".endl")
                return out;
            if (inside)
                out += line + "\n";
        }
        throw InputError("section " + section + " is missing from " + path.string());
    }

    static std::map<std::string, std::string>& memo() {
        static std::map<std::string, std::string> table;
        return table;
    }
    static std::mutex& memo_mutex() {
        static std::mutex mutex;
        return mutex;
    }

    std::filesystem::path run_folder_;
};

}  // namespace

std::string expand_for_key(const std::string& deck, const std::filesystem::path& run_folder) {
    Expander expander(run_folder);
    return expander.expand(deck, run_folder);
}

}  // namespace apex::spice
