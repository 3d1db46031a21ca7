// LEF cell area
#pragma once

#include <filesystem>
#include <string>

namespace apex::liberty {

// W*H in um2 from "SIZE W BY H ;" of MACRO cell
double lef_area(const std::filesystem::path& lef, const std::string& cell);

}  // namespace apex::liberty
