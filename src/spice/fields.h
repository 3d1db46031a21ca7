// Deck fields that every simulation shares
#pragma once

#include "common/settings.h"
#include "spice/deck.h"

namespace apex::spice {

// Model entry, corner, temperature, options and supply from the settings
Fields simulation_fields(const Settings& settings);

// The settings' entry section for its corner, copied alone to folder with every file made absolute and named by
// its text. ngspice opens the includes of every section of an entry that it reads, so the copy loads in a tenth
// of the time. An entry without the corner's section is an InputError.
std::filesystem::path corner_section(const Settings& settings, const std::filesystem::path& folder = "build/models");

// The shared fields with the corner's section alone as the model entry
Fields section_simulation_fields(const Settings& settings);

}  // namespace apex::spice
