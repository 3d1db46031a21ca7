// Defect laws: the shift law of equation 5, the active count of equation 6 and Poisson counts
#pragma once

#include <boost/random/mersenne_twister.hpp>

#include <cstdint>
#include <string>
#include <vector>

namespace apex::defect {

using Engine = boost::random::mt19937_64;

// Engine of one random stream, from the base seed and the stream's name (stage, device, bias, instance)
Engine stream(std::uint64_t base, const std::string& name);

// Equation 5 on log10 of the threshold shift in volts: a lower and an upper lognormal mode with weights K, 1 - K
struct ShiftLaw {
    double k = 0.8;
    double mu_lower = 0, sigma_lower = 0.1;
    double mu_upper = 0, sigma_upper = 0.25;

    // K outside 0 to 1 or a sigma of 0 or less is an InputError naming where
    void validate(const std::string& where) const;
    double cdf(double shift_v) const;
    double sample(Engine& engine) const;

    // E[dVth] and E[dVth^2] in V and V^2, from the lognormal moments of each mode
    double mean() const;
    double mean_square() const;
};

// Equation 6: mean active count N0 / 2 [1 + erf((log10 t - mu_N) / (sigma_N sqrt 2))], t in seconds
struct CountLaw {
    double n0 = 10, mu_n = 0, sigma_n = 1;

    // A negative N0 or a sigma of 0 or less is an InputError naming where
    void validate(const std::string& where) const;
    double mean_active(double t) const;

    // Activation time 10^(mu_N + sigma_N z), so that the count active by t is Poisson with mean_active(t)
    double activation_time(Engine& engine) const;
};

// Threshold shift of one transistor of s times the fitted device's area: a Poisson count of mean N0 s, each shift
// of the law scaled by 1/s, so mean = N0 E[dVth] and variance = N0 E[dVth^2] / s (V, V^2). An area ratio of 0 or
// less is an InputError.
struct TransistorShift {
    double mean = 0, variance = 0;
};
TransistorShift transistor_shift(const ShiftLaw& law, double n0, double area_ratio);

// Poisson count of a mean; a negative or non-finite mean is an InputError
unsigned poisson(Engine& engine, double mean);

// Kolmogorov-Smirnov distance of samples from a cdf, and its critical value at level alpha for n samples
// (the asymptotic Kolmogorov law); no sample or an alpha outside 0 to 1 is a RunError
double ks_distance(std::vector<double> samples, const ShiftLaw& law);
double ks_critical(std::size_t n, double alpha);

// Standard normal and uniform draws of the bench's streams
double normal(Engine& engine);
double uniform(Engine& engine);

}  // namespace apex::defect
