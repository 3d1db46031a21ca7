// Run results and log parsing
#include "spice/result.h"

#include "common/error.h"

#include <algorithm>
#include <cstdlib>
#include <regex>
#include <sstream>

namespace apex::spice {

std::vector<double> Sweep::column(const std::string& name) const {
    for (std::size_t index = 0; index < names.size(); ++index) {
        if (names[index] == name) {
            std::vector<double> out;
            out.reserve(rows.size());
            for (const auto& row : rows)
                out.push_back(row[index]);
            return out;
        }
    }
    throw RunError("sweep has no column " + name);
}

double Result::at(const std::string& measure) const {
    auto found = measures.find(measure);
    if (found == measures.end())
        throw RunError("result has no measure " + measure);
    return found->second;
}

LogReport parse_log(const std::string& log) {
    static const std::regex value_line(
        R"(^\s*([A-Za-z_][A-Za-z0-9_.:\[\]]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s.*)?$)");
    static const std::regex empty_line(R"(^\s*([A-Za-z_][A-Za-z0-9_.:\[\]]*)\s*=\s*$)");
    static const std::regex other_line(R"(^\s*([A-Za-z_][A-Za-z0-9_.:\[\]]*)\s*=\s*\S.*$)");
    static const std::regex failed_measure(R"(^\s*meas\w*\s+\w+\s+(\w+)\s.*failed!\s*$)", std::regex::icase);
    static const std::regex crossing_error(R"(^Error: measure\s+(\w+)\s.*out of interval)", std::regex::icase);
    static const std::regex error_line(R"((^|\s)(error|fatal)\b)", std::regex::icase);
    static const std::regex ignored_line(R"(ignored!\s*$)", std::regex::icase);

    LogReport report;
    std::vector<std::string> failed;
    std::istringstream in(log);
    std::string line;
    std::smatch match;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (std::regex_match(line, match, value_line)) {
            report.measures[match[1]] = std::strtod(match[2].str().c_str(), nullptr);
        } else if (std::regex_match(line, match, empty_line)) {
            report.empty.push_back(match[1]);
        } else if (std::regex_match(line, match, other_line)) {
            report.unparsed[match[1]] = line;
        } else if (std::regex_search(line, match, crossing_error)) {
            report.no_crossing.push_back(match[1]);
        } else if (std::regex_match(line, match, failed_measure)) {
            failed.push_back(match[1]);
        } else if (std::regex_search(line, error_line) || std::regex_search(line, ignored_line)) {
            report.errors.push_back(line);
        }
    }

    // A failed measure is a missed crossing only where ngspice said its trigger or target was out of interval
    for (const auto& name : failed)
        if (std::find(report.no_crossing.begin(), report.no_crossing.end(), name) == report.no_crossing.end())
            report.errors.push_back("measure " + name + " failed");
    return report;
}

Sweep parse_wrdata(const std::string& text, const std::string& source) {
    Sweep sweep;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream fields(line);
        if (sweep.names.empty()) {
            std::string name;
            while (fields >> name)
                sweep.names.push_back(name);
            if (sweep.names.empty())
                throw RunError(source + ":1: wrdata header is empty");
            continue;
        }
        std::vector<double> row;
        std::string word;
        while (fields >> word) {
            char* end = nullptr;
            double value = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end != '\0')
                throw RunError(source + ":" + std::to_string(number) + ": cannot read '" + word + "'");
            row.push_back(value);
        }
        if (row.empty())
            continue;
        if (row.size() != sweep.names.size())
            throw RunError(source + ":" + std::to_string(number) + ": " + std::to_string(row.size()) +
                           " columns where the header has " + std::to_string(sweep.names.size()));
        sweep.rows.push_back(std::move(row));
    }
    if (sweep.rows.empty())
        throw RunError(source + ": wrdata wrote no rows");
    return sweep;
}

}  // namespace apex::spice
