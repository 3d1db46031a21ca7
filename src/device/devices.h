// The six sky130_fd_pr devices of the bench
#pragma once

#include <string>
#include <vector>

namespace apex::device {

struct Device {
    std::string name;
    double width_um, length_um;
    double nominal_vgs;   // magnitude, V
    bool pmos;
};

const std::vector<Device>& devices();

// Device by name; an unknown name is an InputError listing the known ones
const Device& find_device(const std::string& name);

}  // namespace apex::device
