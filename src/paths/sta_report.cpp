// OpenSTA path reports
#include "paths/sta_report.h"

#include "common/error.h"
#include "common/files.h"

#include <cmath>
#include <cstdlib>
#include <map>
#include <optional>
#include <set>
#include <sstream>

namespace apex::paths {

const char* edge_name(Edge edge) {
    return edge == Edge::rise ? "rise" : "fall";
}

namespace {

// A data line: leading numbers, an optional edge mark, then the description
struct DataLine {
    std::vector<double> numbers;
    std::vector<int> decimals;
    std::optional<Edge> edge;
    std::string description;
};

std::optional<double> number_token(const std::string& token, int& decimals) {
    char* end = nullptr;
    double value = std::strtod(token.c_str(), &end);
    if (token.empty() || end != token.c_str() + token.size() || !std::isfinite(value))
        return std::nullopt;
    if (token.find_first_not_of("+-0123456789.") != std::string::npos)
        return std::nullopt;
    auto dot = token.find('.');
    decimals = dot == std::string::npos ? 0 : static_cast<int>(token.size() - dot - 1);
    return value;
}

DataLine split_data(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> tokens;
    for (std::string token; in >> token;)
        tokens.push_back(token);
    DataLine data;
    std::size_t k = 0;
    for (; k < tokens.size(); ++k) {
        int decimals = 0;
        auto value = number_token(tokens[k], decimals);
        if (!value)
            break;
        data.numbers.push_back(*value);
        data.decimals.push_back(decimals);
    }
    if (k < tokens.size() && (tokens[k] == "^" || tokens[k] == "v")) {
        data.edge = tokens[k] == "^" ? Edge::rise : Edge::fall;
        ++k;
    }
    for (; k < tokens.size(); ++k)
        data.description += (data.description.empty() ? "" : " ") + tokens[k];
    return data;
}

std::string trimmed(const std::string& line) {
    auto first = line.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    auto last = line.find_last_not_of(" \t\r");
    return line.substr(first, last - first + 1);
}

bool starts_with(const std::string& text, const std::string& prefix) {
    return text.compare(0, prefix.size(), prefix) == 0;
}

bool ends_with(const std::string& text, const std::string& suffix) {
    return text.size() >= suffix.size() && text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

// "NAME (what ...)" to NAME, with what checked
std::string point_name(const std::string& rest, const std::string& what, const std::string& where) {
    auto open = rest.find(" (");
    if (open == std::string::npos || rest.back() != ')' || !starts_with(rest.substr(open + 2), what))
        throw InputError(where + ": expected 'NAME (" + what + " ...)', not '" + rest + "'");
    return rest.substr(0, open);
}

enum class State { between, header, data, summary };

class Reader {
public:
    Reader(const std::string& file) : file_(file) {}

    std::vector<StaPath> read(const std::string& text) {
        std::istringstream in(text);
        std::string raw;
        while (std::getline(in, raw)) {
            ++line_;
            take(trimmed(raw));
        }
        if (state_ != State::between)
            fail("the report ends inside the path that starts at line " + std::to_string(path_.line));
        if (paths_.empty() && !empty_query_)
            throw InputError(file_ + ": the report holds no path");
        return paths_;
    }

private:
    [[noreturn]] void fail(const std::string& what) const {
        throw InputError(file_ + ":" + std::to_string(line_) + ": " + what);
    }

    std::string where() const { return file_ + ":" + std::to_string(line_); }

    void expect_numbers(const DataLine& data, std::size_t count, bool edge) const {
        if (data.numbers.size() != count || data.edge.has_value() != edge)
            fail("'" + data.description + "' needs " + std::to_string(count) + " numbers" +
                 (edge ? " and an edge" : " and no edge"));
    }

    // Each line's time is the previous time plus its delay, to the report's rounding
    void check_time(double delay, double time, int decimals) {
        double tolerance = 2 * std::pow(10.0, -decimals);
        if (std::fabs(last_time_ + delay - time) > tolerance)
            fail("time " + std::to_string(time) + " is not the previous time " + std::to_string(last_time_) +
                 " plus the delay " + std::to_string(delay));
        last_time_ = time;
    }

    void take(const std::string& text) {
        if (text.empty())
            return;
        if (state_ == State::between) {
            if (text == "No paths found.") {
                empty_query_ = true;
                return;
            }
            if (!starts_with(text, "Startpoint: "))
                fail("expected a Startpoint line, not '" + text + "'");
            path_ = StaPath{};
            path_.line = line_;
            path_.startpoint = point_name(text.substr(12), "input port", where());
            state_ = State::header;
            has_endpoint_ = has_columns_ = has_input_ = false;
            open_stage_ = false;
            last_time_ = 0;
            return;
        }
        if (state_ == State::header) {
            if (starts_with(text, "Endpoint: ")) {
                path_.endpoint = point_name(text.substr(10), "output port", where());
                has_endpoint_ = true;
            } else if (starts_with(text, "Path Group: ")) {
            } else if (text == "Path Type: max") {
            } else if (split_data(text).description == "Fanout Cap Slew Delay Time Description" &&
                       split_data(text).numbers.empty()) {
                has_columns_ = true;
            } else if (text.find_first_not_of('-') == std::string::npos) {
                if (!has_endpoint_ || !has_columns_)
                    fail("the path's columns start before its Endpoint and column names");
                state_ = State::data;
            } else {
                fail("unexpected line in a path header: '" + text + "'");
            }
            return;
        }
        DataLine data = split_data(text);
        if (state_ == State::data)
            take_data(data, text);
        else
            take_summary(data, text);
    }

    void take_data(const DataLine& data, const std::string& text) {
        const std::string& what = data.description;
        if (starts_with(what, "clock ") && (ends_with(what, "(rise edge)") || ends_with(what, "(fall edge)"))) {
            expect_numbers(data, 3, false);
            last_time_ = data.numbers[2];
        } else if (what == "clock network delay (ideal)") {
            expect_numbers(data, 2, false);
            check_time(data.numbers[0], data.numbers[1], data.decimals[1]);
        } else if (what == "input external delay") {
            expect_numbers(data, 2, true);
            check_time(data.numbers[0], data.numbers[1], data.decimals[1]);
        } else if (ends_with(what, " (in)")) {
            expect_numbers(data, 5, true);
            if (what.substr(0, what.size() - 5) != path_.startpoint)
                fail("the input port '" + what + "' is not the Startpoint " + path_.startpoint);
            path_.start_edge = *data.edge;
            path_.start_load = data.numbers[1];
            path_.input_slew = data.numbers[2];
            check_time(data.numbers[3], data.numbers[4], data.decimals[4]);
            has_input_ = true;
        } else if (ends_with(what, " (out)")) {
            expect_numbers(data, 3, true);
            if (what.substr(0, what.size() - 6) != path_.endpoint)
                fail("the output port '" + what + "' is not the Endpoint " + path_.endpoint);
            if (!has_input_ || open_stage_)
                fail("the output port is reached before the path's input port or inside a cell");
            path_.end_edge = *data.edge;
            check_time(data.numbers[1], data.numbers[2], data.decimals[2]);
        } else if (what == "data arrival time") {
            expect_numbers(data, 1, false);
            if (!has_input_ || open_stage_)
                fail("the data arrival time comes before the path is complete");
            if (std::fabs(data.numbers[0] - last_time_) > 2 * std::pow(10.0, -data.decimals[0]))
                fail("the data arrival time is not the time of the output port");
            path_.arrival = data.numbers[0];
            state_ = State::summary;
        } else if (ends_with(what, ")") && what.find('/') != std::string::npos) {
            take_pin(data, text);
        } else {
            fail("unexpected line in a path: '" + text + "'");
        }
    }

    // "INSTANCE/PIN (CELL)": an input pin (slew, delay, time), then the same cell's output pin
    // (fanout, cap, slew, delay, time)
    void take_pin(const DataLine& data, const std::string& text) {
        const std::string& what = data.description;
        auto open = what.rfind(" (");
        auto slash = open == std::string::npos ? std::string::npos : what.rfind('/', open);
        if (open == std::string::npos || slash == std::string::npos || slash == 0 || slash + 1 == open)
            fail("expected 'INSTANCE/PIN (CELL)', not '" + text + "'");
        std::string instance = what.substr(0, slash);
        std::string pin = what.substr(slash + 1, open - slash - 1);
        std::string cell = what.substr(open + 2, what.size() - open - 3);
        if (!has_input_)
            fail("a cell pin comes before the path's input port");
        if (!open_stage_) {
            expect_numbers(data, 3, true);
            StaStage stage;
            stage.instance = instance;
            stage.cell = cell;
            stage.input_pin = pin;
            stage.input_edge = *data.edge;
            stage.input_slew = data.numbers[0];
            stage.line = line_;
            Edge previous = path_.stages.empty() ? path_.start_edge : path_.stages.back().output_edge;
            if (stage.input_edge != previous)
                fail("the edge at " + instance + "/" + pin + " is not the edge that reaches it");
            check_time(data.numbers[1], data.numbers[2], data.decimals[2]);
            path_.stages.push_back(stage);
            open_stage_ = true;
            return;
        }
        expect_numbers(data, 5, true);
        StaStage& stage = path_.stages.back();
        if (instance != stage.instance || cell != stage.cell)
            fail("the cell leaves by " + instance + " (" + cell + ") but was entered by " + stage.instance + " (" +
                 stage.cell + ")");
        stage.output_pin = pin;
        stage.output_edge = *data.edge;
        stage.fanout = static_cast<int>(data.numbers[0]);
        stage.load = data.numbers[1];
        stage.output_slew = data.numbers[2];
        stage.delay = data.numbers[3];
        check_time(data.numbers[3], data.numbers[4], data.decimals[4]);
        stage.arrival = data.numbers[4];
        open_stage_ = false;
    }

    void take_summary(const DataLine& data, const std::string& text) {
        const std::string& what = data.description;
        if (text.find_first_not_of('-') == std::string::npos)
            return;
        if (starts_with(what, "clock ") && (ends_with(what, "(rise edge)") || ends_with(what, "(fall edge)"))) {
            expect_numbers(data, 3, false);
        } else if (what == "clock network delay (ideal)" || what == "clock reconvergence pessimism" ||
                   what == "output external delay") {
            expect_numbers(data, 2, false);
        } else if (what == "data required time" || what == "data arrival time") {
            expect_numbers(data, 1, false);
        } else if (what == "slack (MET)" || what == "slack (VIOLATED)") {
            expect_numbers(data, 1, false);
            paths_.push_back(path_);
            state_ = State::between;
        } else {
            fail("unexpected line after a path's arrival time: '" + text + "'");
        }
    }

    std::string file_;
    int line_ = 0;
    State state_ = State::between;
    StaPath path_;
    std::vector<StaPath> paths_;
    bool has_endpoint_ = false, has_columns_ = false, has_input_ = false, open_stage_ = false;
    bool empty_query_ = false;
    double last_time_ = 0;
};

}  // namespace

std::vector<StaPath> parse_sta_report(const std::string& text, const std::string& file) {
    return Reader(file).read(text);
}

std::vector<StaPath> read_sta_report(const std::filesystem::path& path) {
    if (!std::filesystem::exists(path))
        throw InputError("STA report " + path.string() + " does not exist");
    std::string text = read_file(path);
    if (text.find_first_not_of(" \t\r\n") == std::string::npos)
        throw InputError("STA report " + path.string() + " is empty");
    return parse_sta_report(text, path.string());
}

std::vector<StaPath> distinct_paths(const std::vector<StaPath>& paths) {
    std::set<std::string> seen;
    std::vector<StaPath> distinct;
    for (const auto& path : paths) {
        std::string key = path.startpoint + " " + edge_name(path.start_edge);
        for (const auto& stage : path.stages)
            key += " " + stage.instance + "/" + stage.input_pin + " " + edge_name(stage.input_edge) + " " +
                   stage.instance + "/" + stage.output_pin + " " + edge_name(stage.output_edge);
        key += " " + path.endpoint + " " + edge_name(path.end_edge);
        if (seen.insert(key).second)
            distinct.push_back(path);
    }
    return distinct;
}

std::string capped_end(const std::vector<StaPath>& paths, std::size_t count) {
    std::map<std::pair<std::string, Edge>, std::size_t> per_end;
    for (const auto& path : paths)
        if (++per_end[{path.endpoint, path.end_edge}] >= count)
            return path.endpoint + " " + edge_name(path.end_edge);
    return "";
}

}  // namespace apex::paths
