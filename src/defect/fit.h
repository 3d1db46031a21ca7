// Fit of the MCF distributions: mean active counts per window and one shift law, then equation 6
#pragma once

#include "defect/cases.h"
#include "defect/traces.h"
#include "device/idvg.h"

#include <cstdint>
#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace apex::defect {

// Empirical cdf of sorted data at each of its points, (i + 0.5) / n, where tied points share the mean of their
// block, so that an atom of the data compares with the middle of the model's atom; unsorted or no data is a RunError
std::vector<double> empirical_cdf(const std::vector<double>& sorted_data);

// Cramér–von Mises distance of sorted data from a model cdf given at its points:
// 1/(12n) + sum over i of (F(x_i) - empirical_cdf_i)^2
double cramer_von_mises(const std::vector<double>& model_cdf_at_sorted_data, const std::vector<double>& sorted_data);

// Empirical cdf of sorted model values at x, linear between order statistics so that it moves smoothly; at a value
// that model draws hold, the middle of their block, as for the data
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
    int max_replans = 2;               // rounds repeated after a count outgrew its planned slots
    int evaluations = 150;             // model evaluations a Levenberg-Marquardt run may take
    double xtol = 1e-4;                // its relative step at which it stops
    bool stratified_counts = true;     // each draw's count from its own slice of (0, 1)
    int scatter_replicates = 2;        // refits with other model seeds that give each count's scatter; 0: none

    // Tried and measured in doc/fit_study.rst, and not taken: fitting the noise sigma (started from the case
    // estimate) and comparing the shift law, cut at 5 noise sigma, with the two-level shifts
    bool fit_noise = false;
    bool two_level_term = false;

    // Controlled runs of `apex-drift fit-study` only: a noise sigma in place of the case estimate, an activation
    // law held in every round in place of equation 6 of the round before, a shift law held so that only the counts
    // are fitted, and a seed of the model's draws in place of the case's
    std::optional<double> noise_a;
    std::optional<CountLaw> activation;
    std::optional<ShiftLaw> shift_law;
    std::optional<std::uint64_t> model_seed;
};

struct FitResult {
    std::vector<double> counts;     // recovered mean active count a window
    std::vector<double> count_scatter;  // standard deviation of each count over the fit and its refits
    ShiftLaw shift;                 // recovered equation 5 law
    CountLaw count;                 // equation 6 fitted to the counts
    double noise_a = 0;             // noise sigma of the case estimate, or the one given
    double fitted_noise_a = 0;      // noise sigma at the end: fitted, or noise_a when held
    ShiftLaw start_shift;           // start values of the shift law
    std::vector<double> start_counts;
    std::size_t two_level_traces = 0;
    std::size_t two_level_term = 0; // two-level shifts compared with the shift law; 0: no such term
    double distance = 0;            // summed Cramér–von Mises distance at the end
    int evaluations = 0;
    std::vector<std::vector<double>> model_mcf_a;  // [window] sorted model draws at the end
    std::vector<std::string> notes;                // optimizer status, replans and bounds reached
};

// Fit one case. The model of a window's MCF is the range, over its sampling instants, of the current of its
// active defects plus noise: a Poisson count, shifts from equation 5 through the Id-Vg table, activation times of
// the fitted equation 6 below the window's end and the generator's own changes of state.
FitResult fit_case(const FitInput& input, const FitOptions& options = {});

// A set of occupied slots of a model draw (bit d for slot d) with the standardized largest and smallest noise of
// its instants; single precision is ample for standardized values and halves the model's memory
struct MaskNoise {
    std::uint64_t mask = 0;
    float high = 0, low = 0;
};
struct MaskExtreme {
    std::uint64_t mask = 0;
    float value = 0;
};

// The masks of a draw that can set its range. A level is minus the summed steps of the mask's active slots, so
// for every choice of steps of 0 or more, active prefix and noise sigma of 0 or more, a mask within another (no
// slot occupied that the other does not hold) lies at least as high. A high is therefore left out when a mask
// within its own has a high as large, and a low when a mask that holds its own has a low as small.
struct DrawExtremes {
    std::vector<MaskExtreme> tops, bottoms;
};
DrawExtremes prune_masks(const std::vector<MaskNoise>& masks);

// The same by searching the kept masks, highest high and lowest low first, which prune_masks uses above 16 slots
// and where the masks are fewer than half the sets of their slots
DrawExtremes prune_masks_by_search(const std::vector<MaskNoise>& masks);

// Range of a draw whose first `included` slots are active, with slot d's step steps[d] and noise sigma; no mask or
// a negative sigma is a RunError
double range_of_extremes(const DrawExtremes& extremes, const std::vector<double>& steps, unsigned included,
                         double sigma);

// One model draw of a window: the range over `instants` sampling instants of the defects' occupancy current
// (their changes by the generator's own rules, from engines one a defect) plus noise of sigma
double model_range(const std::vector<Defect>& defects, double dt, std::size_t instants, double sigma,
                   std::vector<Engine>& engines, std::uint64_t noise_key);

// The fit's model of every window, sorted, at given counts, shift law, activation law and noise
std::vector<std::vector<double>> model_mcf(const FitInput& input, const std::vector<double>& counts,
                                           const ShiftLaw& law, const CountLaw& activation, double sigma,
                                           const FitOptions& options = {});

// Notes of each bound of equation 6's fit that a law reached: sigma_N 0.3 or 5, mu_N three decades below the first
// window or above the last, N0 at the largest count or 100 times it; no window or count is a RunError
std::vector<std::string> count_law_bounds(const CountLaw& law, const std::vector<double>& windows_s,
                                          const std::vector<double>& counts);

// Equation 6 fitted to mean active counts at the window ends
CountLaw fit_count_law(const std::vector<double>& windows_s, const std::vector<double>& counts);

}  // namespace apex::defect
