// Fitted laws that the fit writes
#pragma once

#include "defect/laws.h"

#include <filesystem>
#include <string>
#include <vector>

namespace apex::defect {

// One row of fit_laws.csv: a case's true or recovered laws
struct FittedLaw {
    std::string device, bias, which;
    ShiftLaw shift;
    CountLaw count;
};

// Every row of a fit_laws.csv. A missing file, another header, a short row, a field that is not a finite number, a
// law that fails its own checks or a file with no row is an InputError naming the file and line.
std::vector<FittedLaw> read_fitted_laws(const std::filesystem::path& path);

// The recovered law of a device at a bias; none is an InputError naming the file
const FittedLaw& recovered_law(const std::vector<FittedLaw>& laws, const std::string& device, const std::string& bias,
                               const std::filesystem::path& path);

// Folder of a corner's fit: build/mcf/CORNER, with fit_laws.csv in it
std::filesystem::path fit_folder(const std::string& corner);

}  // namespace apex::defect
