// Liberty functions and SDF conditions
#include "liberty/condition.h"

#include "common/error.h"

#include <cctype>
#include <string>

namespace apex::liberty {

namespace {

// Text, pin values and position shared by both condition parsers
class Scanner {
protected:
    Scanner(const std::string& text, const std::map<std::string, int>& values, const char* what)
        : text_(text), values_(values), what_(what) {}

    bool finish(bool value) {
        skip();
        if (position_ != text_.size())
            fail("unexpected '" + std::string(1, text_[position_]) + "'");
        return value;
    }
    void skip() {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }
    bool at_name() const {
        return position_ < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_');
    }
    [[noreturn]] void fail(const std::string& what) {
        throw InputError(std::string(what_) + " \"" + text_ + "\": " + what);
    }

    virtual ~Scanner() = default;
    virtual bool parse_or() = 0;

    // Read a parenthesized expression where one opens here, or return false
    bool parenthesized(bool& value) {
        skip();
        if (position_ >= text_.size())
            fail("ends early");
        if (text_[position_] != '(')
            return false;
        ++position_;
        value = parse_or();
        skip();
        if (position_ >= text_.size() || text_[position_] != ')')
            fail("missing ')'");
        ++position_;
        return true;
    }

    // Read a pin name and return its value
    bool pin() {
        std::string name;
        while (at_name())
            name += text_[position_++];
        if (name.empty())
            fail("expected a pin name at " + std::to_string(position_));
        if (name == "0" || name == "1")
            return name == "1";
        auto found = values_.find(name);
        if (found == values_.end())
            fail("unknown pin " + name);
        return found->second != 0;
    }

    const std::string& text_;
    const std::map<std::string, int>& values_;
    const char* what_;
    std::size_t position_ = 0;
};

// Recursive-descent parser of Liberty functions
class FunctionParser : Scanner {
public:
    FunctionParser(const std::string& text, const std::map<std::string, int>& values)
        : Scanner(text, values, "function") {}

    bool parse() { return finish(parse_or()); }

private:
    bool peek(char c) {
        skip();
        return position_ < text_.size() && text_[position_] == c;
    }

    bool parse_or() override {
        bool value = parse_xor();
        while (peek('|') || peek('+')) {
            ++position_;
            value = parse_xor() || value;
        }
        return value;
    }
    bool parse_xor() {
        bool value = parse_and();
        while (peek('^')) {
            ++position_;
            value = parse_and() != value;
        }
        return value;
    }
    bool parse_and() {
        bool value = parse_unary();
        while (true) {
            if (peek('&') || peek('*')) {
                ++position_;
                value = parse_unary() && value;
                continue;
            }
            // Juxtaposition is an AND
            skip();
            if (position_ < text_.size() &&
                (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '(' ||
                 text_[position_] == '!' || text_[position_] == '_')) {
                value = parse_unary() && value;
                continue;
            }
            return value;
        }
    }
    bool parse_unary() {
        if (peek('!')) {
            ++position_;
            return !parse_unary();
        }
        bool value = parse_primary();
        while (position_ < text_.size() && text_[position_] == '\'') {
            ++position_;
            value = !value;
        }
        return value;
    }
    bool parse_primary() {
        bool value;
        if (parenthesized(value))
            return value;
        return pin();
    }

};

// Recursive-descent parser of SDF conditions, one bit a value
class SdfParser : Scanner {
public:
    SdfParser(const std::string& text, const std::map<std::string, int>& values) : Scanner(text, values, "sdf_cond") {}

    bool parse() { return finish(parse_or()); }

private:
    bool take(const char* token) {
        skip();
        std::size_t length = std::char_traits<char>::length(token);
        if (text_.compare(position_, length, token) != 0)
            return false;
        position_ += length;
        return true;
    }

    bool parse_or() override {
        bool value = parse_xor();
        while (true) {
            if (take("||")) {
                value = parse_xor() || value;
                continue;
            }
            skip();
            if (position_ < text_.size() && text_[position_] == '|') {
                ++position_;
                value = parse_xor() || value;
                continue;
            }
            return value;
        }
    }
    bool parse_xor() {
        bool value = parse_and();
        while (take("^"))
            value = parse_and() != value;
        return value;
    }
    bool parse_and() {
        bool value = parse_equality();
        while (true) {
            if (take("&&")) {
                value = parse_equality() && value;
                continue;
            }
            skip();
            if (position_ < text_.size() && text_[position_] == '&') {
                ++position_;
                value = parse_equality() && value;
                continue;
            }
            return value;
        }
    }
    bool parse_equality() {
        bool value = parse_unary();
        for (const char* equal : {"===", "=="})
            if (take(equal))
                return value == parse_unary();
        for (const char* unequal : {"!==", "!="})
            if (take(unequal))
                return value != parse_unary();
        return value;
    }
    bool parse_unary() {
        skip();
        if (position_ < text_.size() && (text_[position_] == '!' || text_[position_] == '~') &&
            text_.compare(position_, 2, "!=") != 0) {
            ++position_;
            return !parse_unary();
        }
        return parse_primary();
    }
    bool parse_primary() {
        bool value;
        if (parenthesized(value))
            return value;

        // Read a one-bit constant: 0, 1, 1'b0, 1'B1, 'b1
        std::size_t start = position_;
        if (std::isdigit(static_cast<unsigned char>(text_[position_])) || text_[position_] == '\'') {
            std::string width;
            while (position_ < text_.size() && std::isdigit(static_cast<unsigned char>(text_[position_])))
                width += text_[position_++];
            if (position_ < text_.size() && text_[position_] == '\'') {
                ++position_;
                if (position_ >= text_.size() || (text_[position_] != 'b' && text_[position_] != 'B'))
                    fail("expected a binary constant at " + std::to_string(start));
                ++position_;
                if (!width.empty() && width != "1")
                    fail("a condition compares one bit, not " + width);
                if (position_ >= text_.size() || (text_[position_] != '0' && text_[position_] != '1'))
                    fail("expected 0 or 1 at " + std::to_string(position_));
                return text_[position_++] == '1';
            }
            if (width == "0" || width == "1")
                return width == "1";
            fail("expected a one-bit constant at " + std::to_string(start));
        }
        return pin();
    }
};

template <typename Evaluate>
std::vector<bool> vectors_of(const std::vector<std::string>& pins, Evaluate evaluate) {
    if (pins.size() > 16)
        throw InputError("a condition over " + std::to_string(pins.size()) + " pins is too wide to enumerate");
    std::vector<bool> holds(std::size_t{1} << pins.size());
    std::map<std::string, int> values;
    for (std::size_t vector = 0; vector < holds.size(); ++vector) {
        for (std::size_t k = 0; k < pins.size(); ++k)
            values[pins[k]] = (vector >> k) & 1u;
        holds[vector] = evaluate(values);
    }
    return holds;
}

}  // namespace

bool evaluate_function(const std::string& function, const std::map<std::string, int>& values) {
    return FunctionParser(function, values).parse();
}

bool evaluate_sdf_condition(const std::string& condition, const std::map<std::string, int>& values) {
    return SdfParser(condition, values).parse();
}

std::vector<bool> function_vectors(const std::string& function, const std::vector<std::string>& pins) {
    return vectors_of(pins,
                      [&](const std::map<std::string, int>& values) { return evaluate_function(function, values); });
}

std::vector<bool> sdf_condition_vectors(const std::string& condition, const std::vector<std::string>& pins) {
    return vectors_of(pins,
                      [&](const std::map<std::string, int>& values) {
                          return evaluate_sdf_condition(condition, values);
                      });
}

}  // namespace apex::liberty
