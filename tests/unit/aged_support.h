// Laws, folders and errors shared by the derate tests
#pragma once

#include "cell/aged.h"
#include "common/error.h"
#include "defect/laws.h"
#include "device/devices.h"

#include <filesystem>
#include <map>
#include <string>
#include <unistd.h>

namespace apex::cell::testing {

// log10 modes at 1 mV and 10 mV, the second law of the check by hand
inline defect::ShiftLaw hand_law() {
    defect::ShiftLaw law;
    law.k = 0.8;
    law.mu_lower = -3;
    law.sigma_lower = 0.1;
    law.mu_upper = -2;
    law.sigma_upper = 0.2;
    return law;
}

// The hand law with count n0 for both device types of the five cells
inline std::map<std::string, DeviceLaw> pair_laws(double n0) {
    std::map<std::string, DeviceLaw> laws;
    for (const char* name : {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}) {
        const auto& device = device::find_device(name);
        laws[name] = {name, hand_law(), n0, device.width_um, device.length_um, device.pmos};
    }
    return laws;
}

// An empty folder of this process under the temporary folder
inline std::filesystem::path fresh_folder(const std::string& prefix, const std::string& name) {
    auto folder = std::filesystem::temp_directory_path() /
                  ("apex-drift-" + prefix + "-" + std::to_string(::getpid()) + "-" + name);
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

// The message of the InputError that a call throws, or "no InputError"
template <typename Call>
std::string input_error(Call call) {
    try {
        call();
    } catch (const InputError& error) {
        return error.what();
    }
    return "no InputError";
}

}  // namespace apex::cell::testing
