// Include expansion for the cache key
#include "spice/expand.h"

#include "common/error.h"
#include "common/files.h"
#include "common/text.h"

#include <algorithm>
#include <cctype>
#include <map>
#include <mutex>
#include <optional>
#include <sstream>
#include <vector>

#include <sys/stat.h>

namespace apex::spice {

namespace {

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

// A file or .lib section: the hash of its own lines, and what it loads in order
struct Node {
    std::string local_hash;
    std::vector<std::pair<std::string, std::string>> children;   // name as written, section or empty
};

// Signature that changes on any write: size, modification and status-change times, inode
std::string signature(const std::filesystem::path& path) {
    struct stat status {};
    if (::stat(path.c_str(), &status) != 0)
        throw InputError("cannot read " + path.string());
    std::ostringstream out;
    out << status.st_dev << ":" << status.st_ino << ":" << status.st_size << ":" << status.st_mtim.tv_sec << "."
        << status.st_mtim.tv_nsec << ":" << status.st_ctim.tv_sec << "." << status.st_ctim.tv_nsec;
    return out.str();
}

class Expander {
public:
    explicit Expander(std::filesystem::path run_folder) : run_folder_(std::move(run_folder)) {}

    // Text of the deck with each load replaced by the hash of what it loads
    std::string expand_deck(const std::string& deck) {
        std::string out;
        std::istringstream in(deck);
        std::string line;
        while (std::getline(in, line)) {
            if (auto load = load_of(line)) {
                out += "* " + std::string(load->second.empty() ? "include " : "lib ") +
                       composite(resolve(load->first, run_folder_, run_folder_), load->second) + "\n";
                continue;
            }
            out += line + "\n";
        }
        return out;
    }

private:
    // Name and section of an .include or .lib line that loads a file
    static std::optional<std::pair<std::string, std::string>> load_of(const std::string& line) {
        std::string trimmed = line;
        trimmed.erase(0, trimmed.find_first_not_of(" \t"));
        std::string head = lowercase(trimmed.substr(0, trimmed.find_first_of(" \t")));
        if (head != ".include" && head != ".inc" && head != ".lib")
            return std::nullopt;
        auto parts = words(trimmed);
        if (head == ".lib") {
            if (parts.size() < 3)
                return std::nullopt;
            return std::make_pair(parts[1], lowercase(parts[2]));
        }
        if (parts.size() < 2)
            throw InputError("an .include without a file: " + line);
        return std::make_pair(parts[1], std::string());
    }

    static Node parse(const std::string& text) {
        Node node;
        std::string own;
        std::istringstream in(text);
        std::string line;
        while (std::getline(in, line)) {
            if (auto load = load_of(line)) {
                node.children.push_back(*load);
                own += "* load\n";
                continue;
            }
            own += line + "\n";
        }
        node.local_hash = sha256_hex(own);
        return node;
    }

    // Hash of a file or section with everything it loads, recomputed from memoized nodes
    std::string composite(const std::filesystem::path& path, const std::string& section) {
        Node node = node_of(path, section);
        std::string text = node.local_hash;
        for (const auto& [name, child_section] : node.children)
            text += "\n" + composite(resolve(name, path.parent_path(), run_folder_), child_section);
        return sha256_hex(text);
    }

    // Nodes are memoized by a signature that any write changes
    static Node node_of(const std::filesystem::path& path, const std::string& section) {
        std::string key = std::filesystem::weakly_canonical(path).string() + "\n" + section + "\n" + signature(path);
        {
            std::lock_guard<std::mutex> lock(memo_mutex());
            auto found = memo().find(key);
            if (found != memo().end())
                return found->second;
        }
        std::string text = read_file(path);
        if (!section.empty())
            text = lib_section(text, section, path);
        Node node = parse(text);
        std::lock_guard<std::mutex> lock(memo_mutex());
        memo()[key] = node;
        return node;
    }

    static std::string lib_section(const std::string& text, const std::string& section,
                                   const std::filesystem::path& path) {
        std::istringstream in(text);
        std::string line;
        std::string out;
        bool inside = false;
        while (std::getline(in, line)) {
            auto parts = words(line);
            std::string head = parts.empty() ? "" : lowercase(parts[0]);
            if (!inside && head == ".lib" && parts.size() == 2 && lowercase(parts[1]) == section) {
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

    static std::map<std::string, Node>& memo() {
        static std::map<std::string, Node> table;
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
    return expander.expand_deck(deck);
}

}  // namespace apex::spice
