// Id-Vg test helpers
#pragma once

#include "device/idvg.h"

#include <cmath>
#include <string>

namespace apex::device::testing {

// A smooth Id-Vg table in the shape of a short-channel nfet, in 1 mV steps from 0 to nominal: square law with
// mobility loss above threshold
inline IdvgTable synthetic_table(const std::string& name = "sky130_fd_pr__nfet_01v8", double nominal = 1.8) {
    IdvgTable table{name, {}, {}};
    int points = static_cast<int>(std::lround(nominal / 1e-3));
    for (int k = 0; k <= points; ++k) {
        double vg = k * 1e-3;
        double overdrive = 0.05 * std::log1p(std::exp((vg - 0.6) / 0.05));
        table.vg.push_back(vg);
        table.id.push_back(1e-4 * overdrive * overdrive / (1 + 2 * overdrive) + 1e-12);
    }
    return table;
}

}  // namespace apex::device::testing
