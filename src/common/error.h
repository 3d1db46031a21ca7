// Error kinds and exit codes
#pragma once

#include <stdexcept>
#include <string>

namespace apex {

// Bad input: exits 2
struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A simulation or tool run that failed: exits 1
struct RunError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

}  // namespace apex
