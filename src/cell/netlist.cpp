// Extracted cell netlists
#include "cell/netlist.h"

#include "common/error.h"
#include "common/files.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>

namespace apex::cell {

namespace {

const std::set<std::string> supplies = {"VPWR", "VGND", "VPB", "VNB"};

std::string upper(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::toupper(c); });
    return text;
}

}  // namespace

bool CellNetlist::is_supply(const std::string& port) const {
    return supplies.count(upper(port)) > 0;
}

std::string node_of(const std::string& port) {
    std::string node = port;
    std::transform(node.begin(), node.end(), node.begin(), [](unsigned char c) { return std::tolower(c); });
    return node;
}

// Size in um; a bare number is already in um (the kit's scale is 1e-6), a suffixed one is in metres
double size_um(const std::vector<std::string>& words, const std::string& key) {
    static const std::map<std::string, double> suffixes = {
        {"", 1.0}, {"m", 1e3}, {"u", 1.0}, {"n", 1e-3}, {"p", 1e-6}, {"f", 1e-9}};
    for (const auto& word : words) {
        if (word.rfind(key + "=", 0) != 0)
            continue;
        const char* start = word.c_str() + key.size() + 1;
        char* end = nullptr;
        double value = std::strtod(start, &end);
        std::string suffix(end);
        std::transform(suffix.begin(), suffix.end(), suffix.begin(), [](unsigned char c) { return std::tolower(c); });
        auto found = suffixes.find(suffix);
        if (end == start || found == suffixes.end())
            throw InputError("cannot read size " + word);
        return value * found->second;
    }
    return 0;
}

CellNetlist read_netlist(const std::filesystem::path& path, const std::string& cell) {
    if (!std::filesystem::exists(path))
        throw InputError("netlist " + path.string() + " is missing");
    std::istringstream in(read_file(path));
    CellNetlist netlist;
    netlist.name = cell;
    std::string line;
    bool inside = false;
    int number = 0;
    std::set<std::string> on_diffusion;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;)
            words.push_back(word);
        if (words.empty() || words[0][0] == '*')
            continue;
        std::string head = upper(words[0]);
        if (head == ".SUBCKT" && words.size() >= 2 && words[1] == cell) {
            inside = true;
            netlist.ports.assign(words.begin() + 2, words.end());
            continue;
        }
        if (!inside)
            continue;
        if (head == ".ENDS")
            break;
        if (head[0] == 'X' || head[0] == 'M') {
            if (words.size() < 6)
                throw InputError(path.string() + ":" + std::to_string(number) + ": transistor line is short");
            Transistor device{words[0], words[1], words[2], words[3], words[4], words[5],
                              size_um(words, "w"), size_um(words, "l")};
            on_diffusion.insert(device.drain);
            on_diffusion.insert(device.source);
            netlist.transistors.push_back(device);
        }
    }
    if (!inside)
        throw InputError("netlist " + path.string() + " has no subcircuit " + cell);
    if (netlist.transistors.empty())
        throw InputError("netlist " + path.string() + " has no transistor in " + cell);

    for (const auto& port : netlist.ports) {
        if (netlist.is_supply(port))
            continue;
        (on_diffusion.count(port) ? netlist.outputs : netlist.inputs).push_back(port);
    }
    if (netlist.outputs.size() != 1)
        throw InputError("cell " + cell + " has " + std::to_string(netlist.outputs.size()) +
                         " outputs; the bench handles cells with one");
    return netlist;
}

}  // namespace apex::cell
