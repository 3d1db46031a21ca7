// Liberty parser
#pragma once

#include <filesystem>
#include <functional>
#include <set>
#include <string>
#include <vector>

namespace apex::liberty {

struct Value {
    std::string text;
    bool quoted = false;
    int line = 0;
};

// A simple attribute (name : value ;) has one value and complex == false
struct Attribute {
    std::string name;
    std::vector<Value> values;
    bool complex = false;
    bool skipped = false;  // arguments were read past and not stored
    int line = 0;

    const std::string& text() const;  // first value, empty when there is none
    double number(const std::string& file) const;
};

struct Group {
    std::string name;
    std::vector<Value> arguments;
    int line = 0;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;

    const std::string& argument() const;  // first argument, empty when none
    const Attribute* attribute(const std::string& name) const;
    const Group* group(const std::string& name, const std::string& argument) const;
    std::vector<const Group*> groups_named(const std::string& name) const;
};

struct ParseOptions {
    // Complex attributes whose arguments are checked for syntax but not stored
    std::set<std::string> skip_arguments = {"values"};
    // Called once a group header is read. A refused group is checked but not stored.
    std::function<bool(const Group& parent, const Group& header)> keep_group;
};

// Parse Liberty text, throwing InputError "FILE:LINE: what is wrong" on bad input
Group parse_liberty(const std::string& text, const std::string& file, const ParseOptions& options = {});
Group parse_liberty_file(const std::filesystem::path& path, const ParseOptions& options = {});

// Split a quoted list such as "0.01, 0.023, 0.053" into numbers
std::vector<double> parse_number_list(const std::string& text, const std::string& where);

}  // namespace apex::liberty
