// MCF cases: the true defect laws of every device and sensing bias, and the trace settings
#pragma once

#include "defect/laws.h"

#include <cstdint>
#include <filesystem>
#include <string>
#include <vector>

namespace apex::defect {

struct McfCase {
    std::string device, bias;  // full device name; near_threshold, midpoint or nominal
    ShiftLaw shift;            // of the threshold shift in volts, nMOS scale applied
    CountLaw count;
    double noise_share = 0.2;  // noise sigma over the current step of the median lower-mode shift
};

struct McfSettings {
    std::size_t devices = 500;
    std::vector<double> windows_s;
    double sampling_s = 1e-3;
    std::uint64_t seed = 0;
    std::vector<McfCase> cases;

    // Sample index of each window's end
    std::vector<std::size_t> window_ends() const;
};

// The default shift law: K = 0.8, a lower mode at 1.5 mV, an upper mode 10^0.75 higher, sigmas 0.1 and 0.25,
// and nMOS shifts scaled by 1.1/3.2
ShiftLaw default_shift_law(bool pmos);

// Read a case file; a missing file, an unknown key, device or bias, a bad value or a repeated case is an
// InputError naming the file and line
McfSettings read_mcf_cases(const std::filesystem::path& path);

}  // namespace apex::defect
