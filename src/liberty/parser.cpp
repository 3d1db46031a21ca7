// Liberty parser
#include "liberty/parser.h"

#include "common/error.h"
#include "common/files.h"

#include <cerrno>
#include <cstdlib>
#include <string_view>

namespace apex::liberty {

namespace {

enum class Kind { Word, String, LeftParen, RightParen, LeftBrace, RightBrace, Colon, Semicolon, Comma, End };

struct Token {
    Kind kind = Kind::End;
    std::string_view text;
    int line = 0;
};

bool is_space(char c) {
    return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v';
}

bool is_word_char(char c) {
    switch (c) {
    case '(': case ')': case '{': case '}': case ':': case ';': case ',': case '"':
        return false;
    default:
        return !is_space(c);
    }
}

std::string describe(const Token& token) {
    switch (token.kind) {
    case Kind::String: {
        std::string shown(token.text.substr(0, 40));
        return "string \"" + shown + (token.text.size() > 40 ? "...\"" : "\"");
    }
    case Kind::End:
        return "end of file";
    default:
        return "'" + std::string(token.text) + "'";
    }
}

class Lexer {
public:
    Lexer(const std::string& text, const std::string& file)
        : position_(text.data()), end_(text.data() + text.size()), file_(file) {
        for (char c : text)
            if (c == '\n')
                ++last_line_;
        if (text.empty() || text.back() != '\n')
            ++last_line_;
    }

    [[noreturn]] void fail(int line, const std::string& what) const {
        throw InputError(file_ + ":" + std::to_string(line) + ": " + what);
    }

    int last_line() const { return last_line_; }

    const Token& peek() {
        if (!has_peeked_) {
            peeked_ = scan();
            has_peeked_ = true;
        }
        return peeked_;
    }

    Token next() {
        if (has_peeked_) {
            has_peeked_ = false;
            return peeked_;
        }
        return scan();
    }

private:
    // Skip a backslash that ends a line, allowing spaces or CR before the newline
    bool skip_continuation() {
        const char* look = position_ + 1;
        while (look < end_ && (*look == ' ' || *look == '\t' || *look == '\r'))
            ++look;
        if (look < end_ && *look == '\n') {
            position_ = look + 1;
            ++line_;
            return true;
        }
        if (look == end_) {
            position_ = look;
            return true;
        }
        return false;
    }

    void skip_blank() {
        while (position_ < end_) {
            char c = *position_;
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (is_space(c)) {
                ++position_;
            } else if (c == '\\') {
                if (!skip_continuation())
                    return;
            } else if (c == '/' && position_ + 1 < end_ && position_[1] == '*') {
                int start = line_;
                position_ += 2;
                while (true) {
                    if (position_ + 1 >= end_)
                        fail(start, "unterminated comment");
                    if (position_[0] == '*' && position_[1] == '/') {
                        position_ += 2;
                        break;
                    }
                    if (*position_ == '\n')
                        ++line_;
                    ++position_;
                }
            } else if (c == '/' && position_ + 1 < end_ && position_[1] == '/') {
                while (position_ < end_ && *position_ != '\n')
                    ++position_;
            } else {
                return;
            }
        }
    }

    Token scan() {
        skip_blank();
        Token token;
        token.line = line_;
        if (position_ >= end_) {
            token.kind = Kind::End;
            token.line = last_line_;
            return token;
        }

        const char* start = position_;
        char c = *position_;
        Kind single = Kind::End;
        switch (c) {
        case '(': single = Kind::LeftParen; break;
        case ')': single = Kind::RightParen; break;
        case '{': single = Kind::LeftBrace; break;
        case '}': single = Kind::RightBrace; break;
        case ':': single = Kind::Colon; break;
        case ';': single = Kind::Semicolon; break;
        case ',': single = Kind::Comma; break;
        default: break;
        }
        if (single != Kind::End) {
            ++position_;
            token.kind = single;
            token.text = std::string_view(start, 1);
            return token;
        }

        // Read a quoted string. A raw newline inside it is an error, so the report points at the opening line.
        if (c == '"') {
            ++position_;
            const char* body = position_;
            while (true) {
                if (position_ >= end_ || *position_ == '\n')
                    fail(token.line, "unterminated string");
                if (*position_ == '"')
                    break;
                if (*position_ == '\\' && position_ + 1 < end_) {
                    const char* look = position_ + 1;
                    while (look < end_ && (*look == ' ' || *look == '\t' || *look == '\r'))
                        ++look;
                    if (look < end_ && *look == '\n') {
                        ++line_;
                        position_ = look + 1;
                        continue;
                    }
                }
                ++position_;
            }
            token.kind = Kind::String;
            token.text = std::string_view(body, position_ - body);
            ++position_;
            return token;
        }

        while (position_ < end_ && is_word_char(*position_)) {
            if (*position_ == '/' && position_ + 1 < end_ && (position_[1] == '*' || position_[1] == '/'))
                break;
            ++position_;
        }
        token.kind = Kind::Word;
        token.text = std::string_view(start, position_ - start);
        return token;
    }

    const char* position_;
    const char* end_;
    std::string file_;
    int line_ = 1;
    int last_line_ = 0;
    Token peeked_;
    bool has_peeked_ = false;
};

// Drop backslash-newline continuations from a quoted string
std::string string_value(std::string_view text) {
    if (text.find('\\') == std::string_view::npos)
        return std::string(text);
    std::string out;
    out.reserve(text.size());
    for (size_t i = 0; i < text.size(); ++i) {
        if (text[i] == '\\') {
            size_t look = i + 1;
            while (look < text.size() && (text[look] == ' ' || text[look] == '\t' || text[look] == '\r'))
                ++look;
            if (look < text.size() && text[look] == '\n') {
                i = look;
                continue;
            }
        }
        out += text[i];
    }
    return out;
}

Value make_value(const Token& token) {
    Value value;
    value.quoted = token.kind == Kind::String;
    value.text = value.quoted ? string_value(token.text) : std::string(token.text);
    value.line = token.line;
    return value;
}

bool is_value(const Token& token) {
    return token.kind == Kind::Word || token.kind == Kind::String;
}

class Parser {
public:
    Parser(const std::string& text, const std::string& file, const ParseOptions& options)
        : lexer_(text, file), options_(options) {}

    Group parse() {
        Token name = lexer_.next();
        if (name.kind == Kind::End)
            lexer_.fail(name.line, "empty file, no library group");
        if (name.kind != Kind::Word)
            lexer_.fail(name.line, "expected a group name, found " + describe(name));

        Group library;
        library.name = std::string(name.text);
        library.line = name.line;
        Token open = lexer_.next();
        if (open.kind != Kind::LeftParen)
            unexpected(open, "expected '(' after '" + library.name + "'", library.name, library.line);
        read_arguments(&library.arguments, library.name, name.line);
        Token brace = lexer_.next();
        if (brace.kind != Kind::LeftBrace)
            unexpected(brace, "expected '{' to open group '" + library.name + "'", library.name, library.line);
        read_body(&library, library.name, library.line);

        Token after = lexer_.next();
        if (after.kind != Kind::End)
            lexer_.fail(after.line, "unexpected " + describe(after) + " after the end of group '" + library.name +
                                        "' opened on line " + std::to_string(library.line));
        return library;
    }

private:
    [[noreturn]] void truncated(const std::string& inside, int opened) {
        lexer_.fail(lexer_.last_line(), "unexpected end of file inside " + inside + " opened on line " +
                                            std::to_string(opened));
    }

    [[noreturn]] void unexpected(const Token& token, const std::string& what, const std::string& group, int opened) {
        if (token.kind == Kind::End)
            truncated("group '" + group + "'", opened);
        lexer_.fail(token.line, what + ", found " + describe(token));
    }

    // Read up to the closing parenthesis and return its line; a null target reads past the arguments
    int read_arguments(std::vector<Value>* target, const std::string& owner, int opened) {
        while (true) {
            Token token = lexer_.next();
            if (token.kind == Kind::RightParen)
                return token.line;
            if (token.kind == Kind::Comma)
                continue;
            if (is_value(token)) {
                if (target)
                    target->push_back(make_value(token));
                continue;
            }
            if (token.kind == Kind::End)
                truncated("'" + owner + " (...)'", opened);
            lexer_.fail(token.line, "unexpected " + describe(token) + " in the arguments of '" + owner +
                                        "' opened on line " + std::to_string(opened));
        }
    }

    // Accept a missing semicolon only at the end of a line or before a closing brace
    void end_statement(int line, const std::string& what) {
        const Token& token = lexer_.peek();
        if (token.kind == Kind::Semicolon) {
            lexer_.next();
            return;
        }
        if (token.kind == Kind::End || token.kind == Kind::RightBrace || token.line != line)
            return;
        lexer_.fail(token.line, "expected ';' after " + what + ", found " + describe(token));
    }

    // Read items up to the closing brace; a null group reads past them
    void read_body(Group* group, const std::string& name, int opened) {
        while (true) {
            Token token = lexer_.next();
            if (token.kind == Kind::RightBrace)
                return;
            if (token.kind == Kind::End)
                truncated("group '" + name + "'", opened);
            if (token.kind != Kind::Word)
                lexer_.fail(token.line, "unexpected " + describe(token) + " in group '" + name + "' opened on line " +
                                            std::to_string(opened));

            std::string item(token.text);
            Token after = lexer_.next();

            // Read a simple attribute
            if (after.kind == Kind::Colon) {
                Token value = lexer_.next();
                if (!is_value(value))
                    unexpected(value, "expected a value for '" + item + "'", name, opened);
                if (group) {
                    Attribute attribute;
                    attribute.name = item;
                    attribute.line = token.line;
                    attribute.values.push_back(make_value(value));
                    group->attributes.push_back(std::move(attribute));
                }
                end_statement(value.line, "'" + item + " : " + std::string(value.text) + "'");
                continue;
            }

            if (after.kind != Kind::LeftParen)
                unexpected(after, "expected ':' or '(' after '" + item + "'", name, opened);

            // Read a complex attribute or a group
            bool skip = options_.skip_arguments.count(item) > 0;
            std::vector<Value> arguments;
            int close_line = read_arguments(group && !skip ? &arguments : nullptr, item, token.line);
            if (lexer_.peek().kind == Kind::LeftBrace) {
                lexer_.next();
                Group child;
                child.name = item;
                child.line = token.line;
                child.arguments = std::move(arguments);
                bool keep = group && (!options_.keep_group || options_.keep_group(*group, child));
                read_body(keep ? &child : nullptr, item, token.line);
                if (keep)
                    group->groups.push_back(std::move(child));
                continue;
            }

            if (group) {
                Attribute attribute;
                attribute.name = item;
                attribute.line = token.line;
                attribute.complex = true;
                attribute.skipped = skip;
                attribute.values = std::move(arguments);
                group->attributes.push_back(std::move(attribute));
            }
            end_statement(close_line, "'" + item + " (...)'");
        }
    }

    Lexer lexer_;
    const ParseOptions& options_;
};

}  // namespace

const std::string& Attribute::text() const {
    static const std::string empty;
    return values.empty() ? empty : values.front().text;
}

double Attribute::number(const std::string& file) const {
    const std::string& value = text();
    const char* start = value.c_str();
    char* end = nullptr;
    errno = 0;
    double result = std::strtod(start, &end);
    if (value.empty() || end != start + value.size() || errno == ERANGE)
        throw InputError(file + ":" + std::to_string(line) + ": attribute '" + name + "' needs a number, found '" +
                         value + "'");
    return result;
}

const std::string& Group::argument() const {
    static const std::string empty;
    return arguments.empty() ? empty : arguments.front().text;
}

const Attribute* Group::attribute(const std::string& wanted) const {
    for (const Attribute& item : attributes)
        if (item.name == wanted)
            return &item;
    return nullptr;
}

const Group* Group::group(const std::string& wanted, const std::string& wanted_argument) const {
    for (const Group& item : groups)
        if (item.name == wanted && item.argument() == wanted_argument)
            return &item;
    return nullptr;
}

std::vector<const Group*> Group::groups_named(const std::string& wanted) const {
    std::vector<const Group*> found;
    for (const Group& item : groups)
        if (item.name == wanted)
            found.push_back(&item);
    return found;
}

Group parse_liberty(const std::string& text, const std::string& file, const ParseOptions& options) {
    Parser parser(text, file, options);
    return parser.parse();
}

Group parse_liberty_file(const std::filesystem::path& path, const ParseOptions& options) {
    return parse_liberty(read_file(path), path.string(), options);
}

std::vector<double> parse_number_list(const std::string& text, const std::string& where) {
    std::vector<double> numbers;
    size_t position = 0;
    while (position < text.size()) {
        while (position < text.size() && (text[position] == ',' || is_space(text[position])))
            ++position;
        if (position >= text.size())
            break;
        size_t stop = position;
        while (stop < text.size() && text[stop] != ',' && !is_space(text[stop]))
            ++stop;
        std::string item = text.substr(position, stop - position);
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(item.c_str(), &end);
        if (end != item.c_str() + item.size() || errno == ERANGE)
            throw InputError(where + ": bad number '" + item + "' in \"" + text + "\"");
        numbers.push_back(value);
        position = stop;
    }
    return numbers;
}

}  // namespace apex::liberty
