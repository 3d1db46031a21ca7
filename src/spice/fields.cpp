// Deck fields that every simulation shares
#include "spice/fields.h"

namespace apex::spice {

Fields simulation_fields(const Settings& settings) {
    return {
        {"MODEL_LIB", std::filesystem::absolute(settings.model_lib()).string()},
        {"CORNER", settings.corner},
        {"TEMP", number(settings.temp)},
        {"RELTOL", number(settings.reltol)},
        {"GMIN", number(settings.gmin)},
        {"METHOD", settings.method},
        {"VDD", number(settings.vdd)},
    };
}

}  // namespace apex::spice
