// Mapped gate-level netlists
#include "paths/design.h"

#include "common/error.h"
#include "common/files.h"

#include <algorithm>
#include <cctype>
#include <functional>
#include <set>

namespace apex::paths {

const Instance* Design::find(const std::string& instance) const {
    for (const auto& candidate : instances)
        if (candidate.name == instance)
            return &candidate;
    return nullptr;
}

namespace {

struct Statement {
    std::string text;
    int line = 0;
};

// Split into statements at semicolons, comments dropped; endmodule ends a statement of its own
std::vector<Statement> statements(const std::string& text) {
    std::vector<Statement> out;
    Statement current;
    int line = 1;
    for (std::size_t k = 0; k < text.size(); ++k) {
        char c = text[k];
        if (c == '/' && k + 1 < text.size() && text[k + 1] == '/') {
            while (k < text.size() && text[k] != '\n')
                ++k;
            --k;
            continue;
        }
        if (c == '/' && k + 1 < text.size() && text[k + 1] == '*') {
            k += 2;
            while (k + 1 < text.size() && !(text[k] == '*' && text[k + 1] == '/')) {
                line += text[k] == '\n';
                ++k;
            }
            ++k;
            continue;
        }
        if (c == '\n')
            ++line;
        if (c == ';') {
            out.push_back(current);
            current = Statement{};
            continue;
        }
        if (current.text.empty() && std::isspace(static_cast<unsigned char>(c)))
            continue;
        if (current.text.empty())
            current.line = line;
        current.text += c == '\n' || c == '\t' || c == '\r' ? ' ' : c;

        // endmodule carries no semicolon
        static const std::string end = "endmodule";
        if (current.text == end &&
            (k + 1 == text.size() || !(std::isalnum(static_cast<unsigned char>(text[k + 1])) || text[k + 1] == '_'))) {
            out.push_back(current);
            current = Statement{};
        }
    }
    if (current.text.find_first_not_of(' ') != std::string::npos)
        out.push_back(current);
    return out;
}

class Scanner {
public:
    Scanner(const std::string& text, std::string where) : text_(text), where_(std::move(where)) {}

    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }
    bool done() {
        skip();
        return at_ >= text_.size();
    }
    bool peek(char c) {
        skip();
        return at_ < text_.size() && text_[at_] == c;
    }
    void expect(char c) {
        if (!peek(c))
            fail(std::string("expected '") + c + "'");
        ++at_;
    }
    bool take(char c) {
        if (!peek(c))
            return false;
        ++at_;
        return true;
    }
    std::string word() {
        skip();
        std::size_t start = at_;
        if (at_ < text_.size() && text_[at_] == '\\') {
            while (at_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[at_])))
                ++at_;
            return text_.substr(start, at_ - start);
        }
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_' ||
                                      text_[at_] == '$' || text_[at_] == '\''))
            ++at_;
        if (start == at_)
            fail("expected a name");
        return text_.substr(start, at_ - start);
    }
    int integer() {
        std::string digits = word();
        if (digits.find_first_not_of("0123456789") != std::string::npos)
            fail("expected a number, not '" + digits + "'");
        return std::stoi(digits);
    }
    [[noreturn]] void fail(const std::string& what) const {
        throw InputError(where_ + ": " + what + " in '" + text_ + "'");
    }

private:
    const std::string& text_;
    std::string where_;
    std::size_t at_ = 0;
};

struct Range {
    int msb = 0, lsb = 0;
    bool bus = false;
};

class Reader {
public:
    Reader(std::string file) : file_(std::move(file)) {}

    Design read(const std::string& text, const std::string& top) {
        bool inside = false, found = false;
        for (const auto& statement : statements(text)) {
            where_ = file_ + ":" + std::to_string(statement.line);
            Scanner scan(statement.text, where_);
            std::string first = scan.word();
            if (!inside) {
                if (first != "module")
                    scan.fail("expected a module");
                std::string name = scan.word();
                inside = true;
                reading_ = name == top;
                if (reading_) {
                    if (found)
                        scan.fail("module " + top + " is given twice");
                    found = true;
                    design_.name = name;
                }
                continue;
            }
            if (first == "endmodule") {
                inside = false;
                reading_ = false;
                continue;
            }
            if (!reading_)
                continue;
            if (first == "input" || first == "output" || first == "wire")
                declare(scan, first);
            else if (first == "assign")
                assign(scan);
            else
                instance(scan, first, statement.line);
        }
        if (!found)
            throw InputError(file_ + ": no module " + top);
        if (inside)
            throw InputError(file_ + ": module " + top + " has no endmodule");
        resolve();
        return design_;
    }

private:
    void declare(Scanner& scan, const std::string& kind) {
        Range range;
        std::string name = scan.peek('[') ? "" : scan.word();
        if (kind != "wire" && name == "wire")
            name = scan.peek('[') ? "" : scan.word();
        if (name == "wire" || name == "reg")
            scan.fail(kind + " " + name + " is not a gate-level declaration");
        if (name.empty()) {
            scan.expect('[');
            range.msb = scan.integer();
            scan.expect(':');
            range.lsb = scan.integer();
            scan.expect(']');
            range.bus = true;
            name = scan.word();
        }
        std::vector<std::string> names = {name};
        while (scan.take(','))
            names.push_back(scan.word());
        if (!scan.done())
            scan.fail("unexpected text after the declaration");
        for (const auto& declared : names) {
            auto known = ranges_.find(declared);
            if (known != ranges_.end() && (known->second.bus != range.bus || known->second.msb != range.msb ||
                                           known->second.lsb != range.lsb))
                scan.fail(declared + " is declared with two widths");
            ranges_[declared] = range;
            if (kind == "wire")
                continue;
            auto& list = kind == "input" ? design_.inputs : design_.outputs;
            for (const auto& bit : bits(declared, range, true))
                list.push_back(bit);
        }
    }

    std::vector<std::string> bits(const std::string& name, const Range& range, bool low_first) const {
        if (!range.bus)
            return {name};
        std::vector<std::string> out;
        int step = range.msb >= range.lsb ? 1 : -1;
        for (int index = range.lsb;; index += step) {
            out.push_back(name + "[" + std::to_string(index) + "]");
            if (index == range.msb)
                break;
        }
        if (!low_first)
            std::reverse(out.begin(), out.end());
        return out;
    }

    // A net expression as bits, most significant first: name, name[index], a constant or a concatenation
    std::vector<std::string> expression(Scanner& scan) {
        if (scan.take('{')) {
            std::vector<std::string> out;
            do {
                auto part = expression(scan);
                out.insert(out.end(), part.begin(), part.end());
            } while (scan.take(','));
            scan.expect('}');
            return out;
        }
        std::string name = scan.word();
        if (name == "1'b0" || name == "1'h0")
            return {constant_low};
        if (name == "1'b1" || name == "1'h1")
            return {constant_high};
        if (name.find('\'') != std::string::npos)
            scan.fail("constant " + name + " is not a one-bit 0 or 1");
        auto range = ranges_.find(name);
        if (range == ranges_.end())
            scan.fail(name + " is not declared");
        if (scan.take('[')) {
            int index = scan.integer();
            scan.expect(']');
            int low = std::min(range->second.msb, range->second.lsb);
            int high = std::max(range->second.msb, range->second.lsb);
            if (!range->second.bus || index < low || index > high)
                scan.fail(name + "[" + std::to_string(index) + "] is outside its declaration");
            return {name + "[" + std::to_string(index) + "]"};
        }
        return bits(name, range->second, false);
    }

    void assign(Scanner& scan) {
        auto left = expression(scan);
        scan.expect('=');
        auto right = expression(scan);
        if (!scan.done())
            scan.fail("unexpected text after the assignment");
        if (left.size() != right.size())
            scan.fail("the two sides of the assignment differ in width");
        for (std::size_t k = 0; k < left.size(); ++k) {
            if (left[k] == constant_low || left[k] == constant_high)
                scan.fail("a constant is assigned to");
            aliases_.push_back({left[k], right[k], where_});
        }
    }

    void instance(Scanner& scan, const std::string& cell, int line) {
        Instance placed;
        placed.cell = cell;
        placed.name = scan.word();
        placed.line = line;
        scan.expect('(');
        if (!scan.take(')')) {
            do {
                scan.expect('.');
                std::string pin = scan.word();
                scan.expect('(');
                auto net = expression(scan);
                scan.expect(')');
                if (net.size() != 1)
                    scan.fail("pin " + pin + " of " + placed.name + " takes " + std::to_string(net.size()) +
                              " bits");
                if (!placed.pins.emplace(pin, net.front()).second)
                    scan.fail("pin " + pin + " of " + placed.name + " is connected twice");
            } while (scan.take(','));
            scan.expect(')');
        }
        if (!scan.done())
            scan.fail("unexpected text after the instance");
        if (design_.find(placed.name))
            scan.fail("instance " + placed.name + " is placed twice");
        design_.instances.push_back(placed);
    }

    // Replace every aliased net by one name: a port, a constant, or the first name met
    void resolve() {
        std::map<std::string, std::string> parent;
        std::function<std::string(const std::string&)> root = [&](const std::string& net) -> std::string {
            auto found = parent.find(net);
            if (found == parent.end() || found->second == net)
                return net;
            return found->second = root(found->second);
        };
        std::set<std::string> ports(design_.inputs.begin(), design_.inputs.end());
        ports.insert(design_.outputs.begin(), design_.outputs.end());
        auto rank = [&](const std::string& net) {
            if (net == constant_low || net == constant_high)
                return 0;
            return ports.count(net) ? 1 : 2;
        };
        for (const auto& alias : aliases_) {
            std::string a = root(alias.left), b = root(alias.right);
            if (a == b)
                continue;
            if (rank(a) == 0 && rank(b) == 0)
                throw InputError(alias.where + ": the assignment ties 0 to 1");
            if (rank(a) == 1 && rank(b) == 1)
                throw InputError(alias.where + ": the assignment joins ports " + a + " and " + b);
            if (rank(b) < rank(a))
                std::swap(a, b);
            parent[b] = a;
        }
        for (auto& placed : design_.instances)
            for (auto& [pin, net] : placed.pins)
                net = root(net);
        for (const auto& output : design_.outputs)
            if (root(output) != output)
                throw InputError(file_ + ": output " + output + " is assigned from " + root(output) +
                                 ", which the path decks cannot load apart");
    }

    struct Alias {
        std::string left, right, where;
    };

    std::string file_, where_;
    bool reading_ = false;
    Design design_;
    std::map<std::string, Range> ranges_;
    std::vector<Alias> aliases_;
};

}  // namespace

Design parse_design(const std::string& text, const std::string& top, const std::string& file) {
    return Reader(file).read(text, top);
}

Design read_design(const std::filesystem::path& path, const std::string& top) {
    if (!std::filesystem::exists(path))
        throw InputError("netlist " + path.string() + " does not exist");
    return parse_design(read_file(path), top, path.string());
}

}  // namespace apex::paths
