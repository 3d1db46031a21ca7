// Include expansion for the cache key
#pragma once

#include <filesystem>
#include <string>

namespace apex::spice {

// Deck text with every .include and .lib line replaced by the SHA-256 of its expansion.
// Paths resolve as ngspice resolves them: absolute, then beside the including file, then
// in the run folder. A .lib takes only its named section, expanded recursively.
std::string expand_for_key(const std::string& deck, const std::filesystem::path& run_folder);

}  // namespace apex::spice
