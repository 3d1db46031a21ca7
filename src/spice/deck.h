// Deck templates
#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace apex::spice {

using Fields = std::map<std::string, std::string>;

// Folder of the deck templates: $APEX_DRIFT_DECKS or decks/ under the project root
std::filesystem::path decks_dir();

// Read decks/NAME; the first line must be a title (a comment line)
std::string load_template(const std::string& name);

// Replace every {{NAME}}; a field without a value, or a value that no field takes, is an error
std::string fill_template(const std::string& text, const Fields& fields, const std::string& name);

// Format a number for a deck with 12 significant digits
std::string number(double value);

}  // namespace apex::spice
