// Fit of the MCF distributions: mean active counts per window and one shift law, then equation 6
#pragma once

#include "defect/cases.h"
#include "defect/traces.h"
#include "device/idvg.h"

#include <cstdint>
#include <filesystem>
#include <string>
#include <vector>

namespace apex::defect {

// Cramér–von Mises distance of a sorted sample from a model cdf given at the sample's points:
// 1/(12n) + sum over i of (F(x_i) - (2i - 1)/(2n))^2
double cramer_von_mises(const std::vector<double>& model_cdf_at_sorted_data);

// Empirical cdf of sorted model values at x, linear between order statistics so that it moves smoothly
double model_cdf(const std::vector<double>& sorted_model, double x);

// Smallest count whose Poisson cdf reaches u
unsigned poisson_quantile(double u, double mean);

// Range of (level + noise) over a window when count[k] instants sit at level[k]: the largest and smallest noise
// of each level's instants are drawn from u_high and u_low, so a level of one instant has one noise value
double window_range(const std::vector<double>& levels, const std::vector<std::size_t>& counts,
                    const std::vector<double>& u_high, const std::vector<double>& u_low, double sigma);

// What the fit may use of a case: its traces' MCF samples, noise and two-level steps, and its Id-Vg table
struct FitInput {
    std::string device, bias;
    std::vector<double> windows_s;
    double sampling_s = 1e-3;
    std::uint64_t seed = 0;
    device::IdvgTable table;
    std::vector<std::vector<double>> mcf_a;   // [window] one value a device
    std::vector<double> noise_a;              // a device's noise estimate
    std::vector<double> two_level_steps_a;    // steps of the two-level traces
};

// A case's input with its names, windows, sampling, seed and table, and one empty MCF list a window
FitInput fit_input_frame(const McfSettings& settings, const McfCase& entry, const device::IdvgTable& table);

// Read what the MCF stage wrote for a case: its MCF samples (only those columns) and its trace readings; a missing
// or garbled file, or a window or device count that differs from the settings, is an InputError
FitInput read_fit_input(const std::filesystem::path& folder, const McfSettings& settings, const McfCase& entry,
                        const device::IdvgTable& table);

struct FitOptions {
    std::size_t model_samples = 2000;  // model draws a window
    unsigned max_defects = 24;         // defects a model draw can hold
    int outer_rounds = 3;              // refits of equation 6 that set the activation times
};

struct FitResult {
    std::vector<double> counts;     // recovered mean active count a window
    ShiftLaw shift;                 // recovered equation 5 law
    CountLaw count;                 // equation 6 fitted to the counts
    double noise_a = 0;             // noise sigma used
    ShiftLaw start_shift;           // start values of the shift law
    std::vector<double> start_counts;
    std::size_t two_level_traces = 0;
    double distance = 0;            // summed Cramér–von Mises distance at the end
    int evaluations = 0;
    std::vector<std::vector<double>> model_mcf_a;  // [window] sorted model draws at the end
    std::vector<std::string> notes;                // optimizer status, replans and bounds reached
};

// Fit one case. The model of a window's MCF is the range, over its sampling instants, of the current of its
// active defects plus noise: a Poisson count, shifts from equation 5 through the Id-Vg table, activation times of
// the fitted equation 6 below the window's end and the generator's own changes of state.
FitResult fit_case(const FitInput& input, const FitOptions& options = {});

// One model draw of a window: the range over `instants` sampling instants of the defects' occupancy current
// (their changes by the generator's own rules, from engines one a defect) plus noise of sigma
double model_range(const std::vector<Defect>& defects, double dt, std::size_t instants, double sigma,
                   std::vector<Engine>& engines, std::uint64_t noise_key);

// The fit's model of every window, sorted, at given counts, shift law, activation law and noise
std::vector<std::vector<double>> model_mcf(const FitInput& input, const std::vector<double>& counts,
                                           const ShiftLaw& law, const CountLaw& activation, double sigma,
                                           const FitOptions& options = {});

// Equation 6 fitted to mean active counts at the window ends
CountLaw fit_count_law(const std::vector<double>& windows_s, const std::vector<double>& counts);

}  // namespace apex::defect
