// Confidence width of a mean from a limited number of devices, by resampling
#pragma once

#include <cstddef>
#include <cstdint>

namespace apex::defect {

// The third document's width: the 95th percentile over m tests of |mean / true mean - 1| for x devices, each with
// a Poisson count of mean nt and exponential shifts; a mean count of 0 or less, no device or fewer than 20 tests
// is a RunError
double resampled_width(double nt, std::size_t x, std::size_t m, std::uint64_t seed);

}  // namespace apex::defect
