// The six sky130_fd_pr devices of the bench
#include "device/devices.h"

#include "common/error.h"

namespace apex::device {

const std::vector<Device>& devices() {
    static const std::vector<Device> list = {
        {"sky130_fd_pr__nfet_01v8", 0.65, 0.15, 1.8, false},
        {"sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15, 1.8, false},
        {"sky130_fd_pr__pfet_01v8", 0.42, 0.15, 1.8, true},
        {"sky130_fd_pr__pfet_01v8_hvt", 1.00, 0.15, 1.8, true},
        {"sky130_fd_pr__pfet_01v8_lvt", 0.42, 0.35, 1.8, true},
        {"sky130_fd_pr__nfet_g5v0d10v5", 0.42, 0.50, 5.0, false},
    };
    return list;
}

const Device& find_device(const std::string& name) {
    std::string known;
    for (const auto& device : devices()) {
        if (device.name == name)
            return device;
        known += (known.empty() ? "" : ", ") + device.name;
    }
    throw InputError("unknown device '" + name + "'; the known devices are " + known);
}

}  // namespace apex::device
