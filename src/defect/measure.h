// What a measurement reads from a trace before the fit: noise and two-level steps
#pragma once

#include <optional>
#include <vector>

namespace apex::defect {

// Noise sigma from the Gaussian core of the successive differences: their sigma is taken again over the
// differences within three sigmas, corrected for the clipped tails, until it settles; a trace of fewer than
// three samples is a RunError
double noise_sigma(const std::vector<double>& trace);

// Noise sigma of a case: the tenth percentile of its devices' estimates. A device with a defect faster than the
// sampling period has steps in most differences, which no clipping removes, and every device shares the noise.
double case_noise_sigma(std::vector<double> per_device);

// Step between the two levels of a trace that shows exactly two, at least five noise sigmas apart: the peaks of
// a histogram of its values smoothed by one sigma. Any other trace gives nothing.
std::optional<double> two_level_step(const std::vector<double>& trace, double sigma);

}  // namespace apex::defect
