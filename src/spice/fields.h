// Deck fields that every simulation shares
#pragma once

#include "common/settings.h"
#include "spice/deck.h"

namespace apex::spice {

// Model entry, corner, temperature, options and supply from the settings
Fields simulation_fields(const Settings& settings);

}  // namespace apex::spice
