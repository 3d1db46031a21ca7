// Run cache
#include "spice/cache.h"

#include "common/files.h"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace apex::spice {

namespace {

std::string exact(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

}  // namespace

Cache::Cache(std::filesystem::path folder) : folder_(std::move(folder)) {
    if (folder_.empty()) {
        const char* env = std::getenv("APEX_DRIFT_CACHE");
        folder_ = (env != nullptr && *env != '\0') ? std::filesystem::path(env) : std::filesystem::path("build/cache");
    }
}

std::filesystem::path Cache::entry(const std::string& key) const {
    return folder_ / key.substr(0, 2) / (key + ".txt");
}

std::optional<Result> Cache::get(const std::string& key) const {
    std::ifstream in(entry(key));
    if (!in)
        return std::nullopt;

    // An entry that does not read back whole counts as a miss
    Result result;
    std::string kind;
    bool complete = false;
    while (in >> kind) {
        if (kind == "measure") {
            std::string name;
            double value;
            if (!(in >> name >> value))
                return std::nullopt;
            result.measures[name] = value;
        } else if (kind == "sweep") {
            std::string name;
            std::size_t columns = 0, rows = 0;
            if (!(in >> name >> columns >> rows))
                return std::nullopt;
            Sweep sweep;
            sweep.names.resize(columns);
            for (auto& column : sweep.names)
                if (!(in >> column))
                    return std::nullopt;
            sweep.rows.assign(rows, std::vector<double>(columns));
            for (auto& row : sweep.rows)
                for (auto& value : row)
                    if (!(in >> value))
                        return std::nullopt;
            result.sweeps[name] = std::move(sweep);
        } else if (kind == "retries") {
            if (!(in >> result.retries))
                return std::nullopt;
        } else if (kind == "end") {
            complete = true;
            break;
        } else {
            return std::nullopt;
        }
    }
    if (!complete)
        return std::nullopt;
    result.from_cache = true;
    return result;
}

void Cache::put(const std::string& key, const Result& result) const {
    std::ostringstream out;
    out << "retries " << result.retries << "\n";
    for (const auto& [name, value] : result.measures)
        out << "measure " << name << " " << exact(value) << "\n";
    for (const auto& [name, sweep] : result.sweeps) {
        out << "sweep " << name << " " << sweep.names.size() << " " << sweep.rows.size() << "\n";
        for (const auto& column : sweep.names)
            out << column << " ";
        out << "\n";
        for (const auto& row : sweep.rows) {
            for (double value : row)
                out << exact(value) << " ";
            out << "\n";
        }
    }
    out << "end\n";
    write_atomic(entry(key), out.str());
}

}  // namespace apex::spice
