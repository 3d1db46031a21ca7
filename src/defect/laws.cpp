// Defect laws: the shift law of equation 5, the active count of equation 6 and Poisson counts
#include "defect/laws.h"

#include "common/error.h"

#include <boost/random/normal_distribution.hpp>
#include <boost/random/poisson_distribution.hpp>
#include <boost/random/uniform_01.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace apex::defect {

namespace {

// E[x^n] of a mode whose log10 x is normal (mu, sigma): 10^(n mu) exp((n sigma ln 10)^2 / 2)
double lognormal_moment(double mu, double sigma, double n) {
    double spread = n * sigma * std::log(10.0);
    return std::pow(10.0, n * mu) * std::exp(spread * spread / 2);
}

std::string format(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

void require_sigma(double sigma, const std::string& name, const std::string& where) {
    if (!(sigma > 0) || !std::isfinite(sigma))
        throw InputError(where + ": " + name + " must be above 0, not " + format(sigma));
}

void require_finite(double value, const std::string& name, const std::string& where) {
    if (!std::isfinite(value))
        throw InputError(where + ": " + name + " must be a finite number");
}

double normal_cdf(double x, double mu, double sigma) {
    return 0.5 * (1 + std::erf((x - mu) / (sigma * std::sqrt(2.0))));
}

}  // namespace

Engine stream(std::uint64_t base, const std::string& name) {
    // FNV-1a of the name, mixed with the base by SplitMix64
    std::uint64_t hash = 0xcbf29ce484222325ULL;
    for (char c : name) {
        hash ^= static_cast<unsigned char>(c);
        hash *= 0x100000001b3ULL;
    }
    std::uint64_t z = base ^ hash;
    z += 0x9e3779b97f4a7c15ULL;
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return Engine(z ^ (z >> 31));
}

void ShiftLaw::validate(const std::string& where) const {
    if (!(k >= 0 && k <= 1))
        throw InputError(where + ": K must lie from 0 to 1, not " + format(k));
    require_finite(mu_lower, "mu_l", where);
    require_finite(mu_upper, "mu_u", where);
    require_sigma(sigma_lower, "sigma_l", where);
    require_sigma(sigma_upper, "sigma_u", where);
}

double ShiftLaw::cdf(double shift_v) const {
    if (!(shift_v > 0))
        return 0;
    double x = std::log10(shift_v);
    return k * normal_cdf(x, mu_lower, sigma_lower) + (1 - k) * normal_cdf(x, mu_upper, sigma_upper);
}

double ShiftLaw::sample(Engine& engine) const {
    // Mode first, then its lognormal; one uniform and one normal a draw
    bool lower = uniform(engine) < k;
    double z = normal(engine);
    return std::pow(10.0, lower ? mu_lower + sigma_lower * z : mu_upper + sigma_upper * z);
}

double ShiftLaw::mean() const {
    return k * lognormal_moment(mu_lower, sigma_lower, 1) + (1 - k) * lognormal_moment(mu_upper, sigma_upper, 1);
}

double ShiftLaw::mean_square() const {
    return k * lognormal_moment(mu_lower, sigma_lower, 2) + (1 - k) * lognormal_moment(mu_upper, sigma_upper, 2);
}

TransistorShift transistor_shift(const ShiftLaw& law, double n0, double area_ratio) {
    if (!(area_ratio > 0) || !std::isfinite(area_ratio))
        throw InputError("the area ratio of a transistor must be above 0, not " + format(area_ratio));
    TransistorShift shift;
    shift.mean = n0 * law.mean();
    shift.variance = n0 * law.mean_square() / area_ratio;
    return shift;
}

void CountLaw::validate(const std::string& where) const {
    if (!(n0 >= 0) || !std::isfinite(n0))
        throw InputError(where + ": N0 must not be negative, not " + format(n0));
    require_finite(mu_n, "mu_N", where);
    require_sigma(sigma_n, "sigma_N", where);
}

double CountLaw::mean_active(double t) const {
    if (!(t > 0))
        return 0;
    return n0 * normal_cdf(std::log10(t), mu_n, sigma_n);
}

double CountLaw::activation_time(Engine& engine) const {
    return std::pow(10.0, mu_n + sigma_n * normal(engine));
}

unsigned poisson(Engine& engine, double mean) {
    if (!(mean >= 0) || !std::isfinite(mean))
        throw InputError("a Poisson count needs a mean of 0 or more, not " + format(mean));
    if (mean == 0)
        return 0;
    boost::random::poisson_distribution<unsigned, double> law(mean);
    return law(engine);
}

double ks_distance(std::vector<double> samples, const ShiftLaw& law) {
    if (samples.empty())
        throw RunError("a Kolmogorov-Smirnov distance needs samples");
    std::sort(samples.begin(), samples.end());
    double n = static_cast<double>(samples.size());
    double distance = 0;
    for (std::size_t i = 0; i < samples.size(); ++i) {
        double f = law.cdf(samples[i]);
        distance = std::max({distance, (static_cast<double>(i) + 1) / n - f, f - static_cast<double>(i) / n});
    }
    return distance;
}

double ks_critical(std::size_t n, double alpha) {
    if (n == 0 || !(alpha > 0 && alpha < 1))
        throw RunError("a Kolmogorov-Smirnov critical value needs samples and a level between 0 and 1");
    return std::sqrt(-0.5 * std::log(alpha / 2)) / std::sqrt(static_cast<double>(n));
}

double normal(Engine& engine) {
    boost::random::normal_distribution<double> law;
    return law(engine);
}

double uniform(Engine& engine) {
    boost::random::uniform_01<double> law;
    return law(engine);
}

}  // namespace apex::defect
