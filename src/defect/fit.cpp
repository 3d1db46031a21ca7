// Fit of the MCF distributions: mean active counts per window and one shift law, then equation 6
#include "defect/fit.h"

#include "common/error.h"
#include "common/csv.h"
#include "defect/measure.h"

#include <Eigen/Dense>
#include <unsupported/Eigen/NonLinearOptimization>
#include <unsupported/Eigen/NumericalDiff>

#include <boost/math/special_functions/erf.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <unordered_map>

namespace apex::defect {

namespace {

// Bounds of the fit of equation 6: sigma_N, mu_N within decades of the windows, N0 up to a share of the largest count
constexpr double lowest_sigma_n = 0.3, highest_sigma_n = 5, mu_decades = 3, highest_n0_share = 100;

double normal_quantile(double p) {
    p = std::min(std::max(p, 1e-300), 1.0 - 1e-16);
    return -std::sqrt(2.0) * boost::math::erfc_inv(2 * p);
}

double normal_cdf(double x) {
    return 0.5 * std::erfc(-x / std::sqrt(2.0));
}

// Two uniforms from a key, the same for the same key in every evaluation
std::pair<double, double> keyed_uniforms(std::uint64_t key) {
    auto next = [&key]() {
        std::uint64_t z = (key += 0x9e3779b97f4a7c15ULL);
        z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
        z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
        z ^= z >> 31;
        return (static_cast<double>(z >> 11) + 0.5) * 0x1.0p-53;
    };
    double first = next();
    return {first, next()};
}

// Occupancy masks of a model draw: how many of the window's instants each set of occupied slots holds
using MaskCounts = std::vector<std::pair<std::uint64_t, std::size_t>>;

MaskCounts occupancy_masks(const std::vector<Defect>& defects, double dt, std::size_t instants,
                           std::vector<Engine>& engines) {
    // The slots whose state changes at each instant; a slot's changes fall on distinct instants
    thread_local std::vector<std::uint64_t> toggles;
    toggles.assign(instants, 0);
    std::uint64_t mask = 0;
    for (unsigned d = 0; d < defects.size(); ++d) {
        if (defects[d].occupied)
            mask |= std::uint64_t{1} << d;
        for (std::size_t change : changes(defects[d], dt, instants, engines[d]))
            toggles[change] ^= std::uint64_t{1} << d;
    }

    // Each instant belongs to the mask in force after its changes. Up to 20 slots, the counts are kept in a flat
    // table indexed by the mask, with the masks met listed in order to read it back; above, in a hash map.
    MaskCounts counts;
    if (defects.size() <= 20) {
        thread_local std::vector<std::uint32_t> held;
        thread_local std::vector<std::uint64_t> met;
        held.assign(std::size_t{1} << defects.size(), 0);
        met.clear();
        for (std::size_t k = 0; k < instants; ++k) {
            mask ^= toggles[k];
            if (held[mask]++ == 0)
                met.push_back(mask);
        }
        std::sort(met.begin(), met.end());
        for (std::uint64_t entry : met)
            counts.push_back({entry, held[entry]});
    } else {
        std::unordered_map<std::uint64_t, std::size_t> held;
        for (std::size_t k = 0; k < instants; ++k) {
            mask ^= toggles[k];
            ++held[mask];
        }
        counts.assign(held.begin(), held.end());
        std::sort(counts.begin(), counts.end());
    }
    return counts;
}

// Standardized noise extremes of every occupancy mask of a draw: the largest and smallest of the normals at the
// mask's instants. Instants of the same mask within the active slots merge by taking the larger largest and the
// smaller smallest, so a model evaluation needs no new draw.
std::vector<MaskNoise> mask_noise(const MaskCounts& masks, std::uint64_t noise_key) {
    std::vector<MaskNoise> out;
    for (const auto& [mask, count] : masks) {
        auto [u_high, u_low] = keyed_uniforms(noise_key ^ (mask * 0xff51afd7ed558ccdULL));
        double c = static_cast<double>(count);
        double high = normal_quantile(std::pow(u_high, 1 / c));
        double low = count > 1 ? normal_quantile(normal_cdf(high) * -std::expm1(std::log1p(-u_low) / (c - 1))) : high;
        out.push_back({mask, static_cast<float>(high), static_cast<float>(low)});
    }
    return out;
}

// Fixed random numbers of one model draw of a window
struct Draw {
    double u_count = 0;
    std::vector<double> z_shift, u_mode, u_activation, u_start;
    std::uint64_t noise_key = 0;
    unsigned slots = 0;  // slots whose changes the masks hold
    DrawExtremes extremes;
};

struct Model {
    const FitInput* input = nullptr;
    const device::Device* device = nullptr;
    device::IdvgCurve* curve = nullptr;
    double vs = 0;
    std::uint64_t seed = 0;  // of the model's draws and changes
    unsigned max_defects = 32;
    std::vector<std::vector<Draw>> draws;        // [window][draw]
    std::vector<std::vector<double>> data;       // [window] sorted MCF of the devices
    std::vector<std::vector<double>> empirical;  // [window] their empirical cdf, ties sharing their block's mean
    int evaluations = 0;

    // Activation times below each window's end from a count law, then every draw's occupancy masks
    void plan(const CountLaw& law, const std::vector<double>& counts) {
        double dt = input->sampling_s;
        for (std::size_t w = 0; w < draws.size(); ++w) {
            double window = input->windows_s[w];
            std::size_t instants = static_cast<std::size_t>(std::llround(window / dt)) + 1;
            double below = normal_cdf((std::log10(window) - law.mu_n) / law.sigma_n);
            for (std::size_t m = 0; m < draws[w].size(); ++m) {
                Draw& draw = draws[w][m];

                // Slots that half again this round's count could include; the rest would only add masks
                draw.slots = std::min(max_defects, poisson_quantile(draw.u_count, 1.5 * counts[w] + 1));
                std::vector<Defect> defects(draw.slots);
                std::vector<Engine> engines;
                for (unsigned d = 0; d < draw.slots; ++d) {
                    double z = normal_quantile(std::max(draw.u_activation[d] * below, 1e-300));
                    defects[d].activation_s = std::min(std::pow(10.0, law.mu_n + law.sigma_n * z), window);
                    defects[d].tau_s = defects[d].activation_s / 10;
                    defects[d].occupied = draw.u_start[d] < 0.5;
                    engines.push_back(stream(seed, "fit/changes/" + input->device + "/" + input->bias + "/" +
                                                              std::to_string(w) + "/" + std::to_string(m) + "/" +
                                                              std::to_string(d)));
                }
                draw.extremes = prune_masks(mask_noise(occupancy_masks(defects, dt, instants, engines), draw.noise_key));
            }
        }
    }

    // Sorted model MCF of every window for counts, a shift law and a noise sigma
    std::vector<std::vector<double>> sample(const std::vector<double>& counts, const ShiftLaw& law, double sigma) {
        ++evaluations;
        std::vector<std::vector<double>> out(draws.size());
        std::vector<double> steps(max_defects);
        for (std::size_t w = 0; w < draws.size(); ++w) {
            for (const Draw& draw : draws[w]) {
                unsigned included = std::min(draw.slots, poisson_quantile(draw.u_count, counts[w]));
                for (unsigned d = 0; d < included; ++d) {
                    bool lower = draw.u_mode[d] < law.k;
                    double log_shift = lower ? law.mu_lower + law.sigma_lower * draw.z_shift[d]
                                             : law.mu_upper + law.sigma_upper * draw.z_shift[d];
                    double shift = std::min(std::pow(10.0, log_shift), vs - curve->low());
                    steps[d] = device::delta_id(*curve, *device, vs, shift);
                    if (!(steps[d] >= 0))
                        throw RunError(input->device + " " + input->bias + ": a shift of " + std::to_string(shift) +
                                       " V gives a current step below 0, which the pruned masks cannot hold");
                }
                out[w].push_back(range_of_extremes(draw.extremes, steps, included, sigma));
            }
            std::sort(out[w].begin(), out[w].end());
        }
        return out;
    }
};

// Model of a case with its fixed random numbers and the devices' sorted samples
void prepare_model(Model& model, const FitInput& input, const FitOptions& options, const device::Device& device,
                   device::IdvgCurve& curve, double vs) {
    std::size_t windows = input.windows_s.size();
    model.input = &input;
    model.device = &device;
    model.curve = &curve;
    model.vs = vs;
    model.seed = options.model_seed.value_or(input.seed);
    model.max_defects = options.max_defects;
    model.draws.resize(windows);
    for (std::size_t w = 0; w < windows; ++w) {
        model.data.push_back(input.mcf_a[w]);
        std::sort(model.data.back().begin(), model.data.back().end());
        model.empirical.push_back(empirical_cdf(model.data.back()));
        Engine engine = stream(model.seed, "fit/draws/" + input.device + "/" + input.bias + "/" + std::to_string(w));
        std::size_t samples = options.model_samples;
        for (std::size_t m = 0; m < samples; ++m) {
            Draw draw;
            draw.u_count = uniform(engine);
            for (unsigned d = 0; d < options.max_defects; ++d) {
                draw.z_shift.push_back(normal(engine));
                draw.u_mode.push_back(uniform(engine));
                draw.u_activation.push_back(uniform(engine));
                draw.u_start.push_back(uniform(engine));
            }
            draw.noise_key = engine();
            model.draws[w].push_back(std::move(draw));
        }

        // Count strata: draw m takes its count from the m-th of as many equal slices of (0, 1) in an order of a
        // stream of its own, so that the counts of a window's draws follow the Poisson law to one draw in M
        if (options.stratified_counts) {
            Engine order = stream(model.seed, "fit/strata/" + input.device + "/" + input.bias + "/" + std::to_string(w));
            std::vector<std::size_t> slice(samples);
            for (std::size_t m = 0; m < slice.size(); ++m)
                slice[m] = m;
            for (std::size_t m = slice.size(); m > 1; --m)
                std::swap(slice[m - 1], slice[std::min(m - 1, static_cast<std::size_t>(uniform(order) * m))]);
            double slices = static_cast<double>(slice.size());
            for (std::size_t m = 0; m < slice.size(); ++m)
                model.draws[w][m].u_count = (static_cast<double>(slice[m]) + model.draws[w][m].u_count) / slices;
        }
    }
}

// Sensing bias of a case's device from its table
double sensing_bias(const FitInput& input, const device::Device& device) {
    for (const auto& bias : device::sensing_biases(device::extract_threshold(input.table), device))
        if (bias.name == input.bias)
            return bias.vg;
    throw InputError("no sensing bias named " + input.bias);
}

// Parameters of the fit: log counts, then logit K, mu_l, log sigma_l, mu_u, log sigma_u unless the shift law is
// held, then log noise sigma unless the noise is held
struct Layout {
    std::size_t windows = 0;
    std::optional<ShiftLaw> held_law;
    std::optional<double> held_noise;

    int size() const { return static_cast<int>(windows + (held_law ? 0 : 5) + (held_noise ? 0 : 1)); }
    std::size_t noise_index() const { return windows + (held_law ? 0 : 5); }
};

struct Unpacked {
    std::vector<double> counts;
    ShiftLaw law;
    double noise_a = 0;
};

Unpacked unpack(const Eigen::VectorXd& x, const Layout& layout) {
    Unpacked out;
    std::size_t windows = layout.windows;
    for (std::size_t w = 0; w < windows; ++w)
        out.counts.push_back(std::exp(std::min(x[w], 6.0)));
    if (layout.held_law) {
        out.law = *layout.held_law;
    } else {
        double k = 1 / (1 + std::exp(-x[windows]));
        out.law = ShiftLaw{k, x[windows + 1], std::exp(x[windows + 2]), x[windows + 3], std::exp(x[windows + 4])};
    }
    out.noise_a = layout.held_noise ? *layout.held_noise : std::exp(x[layout.noise_index()]);
    return out;
}

Eigen::VectorXd pack(const std::vector<double>& counts, const ShiftLaw& law, double noise_a, const Layout& layout) {
    std::size_t windows = counts.size();
    Eigen::VectorXd x(layout.size());
    for (std::size_t w = 0; w < windows; ++w)
        x[w] = std::log(std::max(counts[w], 1e-3));
    if (!layout.held_law) {
        double k = std::min(std::max(law.k, 0.02), 0.98);
        x[windows] = std::log(k / (1 - k));
        x[windows + 1] = law.mu_lower;
        x[windows + 2] = std::log(law.sigma_lower);
        x[windows + 3] = law.mu_upper;
        x[windows + 4] = std::log(law.sigma_upper);
    }
    if (!layout.held_noise)
        x[layout.noise_index()] = std::log(noise_a);
    return x;
}

struct CdfResiduals {
    using Scalar = double;
    using InputType = Eigen::VectorXd;
    using ValueType = Eigen::VectorXd;
    using JacobianType = Eigen::MatrixXd;
    enum { InputsAtCompileTime = Eigen::Dynamic, ValuesAtCompileTime = Eigen::Dynamic };

    Model* model = nullptr;
    Layout layout;
    int parameters = 0, residuals = 0;

    // Shifts of the two-level traces at or above the reader's 5 sigma, sorted, with their empirical cdf: compared
    // with the shift law cut at the same shift, as the traces' reading cuts it
    std::vector<double> two_level_shifts, two_level_empirical;
    double cut_shift = 0;

    int inputs() const { return parameters; }
    int values() const { return residuals; }

    // Forward differences with fixed steps: the model moves in jumps of single draws, so a step relative to a
    // parameter near zero would see none
    int df(const Eigen::VectorXd& x, Eigen::MatrixXd& jacobian) const {
        Eigen::VectorXd base(residuals), moved(residuals);
        (*this)(x, base);
        std::size_t windows = model->data.size();
        for (int p = 0; p < parameters; ++p) {
            std::size_t at = static_cast<std::size_t>(p);
            double step = at < windows ? 0.05 : at == windows && !layout.held_law ? 0.2 : 0.03;
            Eigen::VectorXd shifted = x;
            shifted[p] += step;
            (*this)(shifted, moved);
            jacobian.col(p) = (moved - base) / step;
        }
        return 0;
    }

    int operator()(const Eigen::VectorXd& x, Eigen::VectorXd& out) const {
        auto unpacked = unpack(x, layout);
        auto sampled = model->sample(unpacked.counts, unpacked.law, unpacked.noise_a);
        int r = 0;
        for (std::size_t w = 0; w < model->data.size(); ++w) {
            const auto& data = model->data[w];
            for (std::size_t i = 0; i < data.size(); ++i)
                out[r++] = model_cdf(sampled[w], data[i]) - model->empirical[w][i];
        }
        if (!two_level_shifts.empty()) {
            double below = unpacked.law.cdf(cut_shift);
            double above = std::max(1 - below, 1e-12);
            for (std::size_t i = 0; i < two_level_shifts.size(); ++i)
                out[r++] = (unpacked.law.cdf(two_level_shifts[i]) - below) / above - two_level_empirical[i];
        }
        return 0;
    }
};

struct CountResiduals {
    using Scalar = double;
    using InputType = Eigen::VectorXd;
    using ValueType = Eigen::VectorXd;
    using JacobianType = Eigen::MatrixXd;
    enum { InputsAtCompileTime = Eigen::Dynamic, ValuesAtCompileTime = Eigen::Dynamic };

    std::vector<double> windows, counts;

    // N0 from the largest count to 100 times it, mu_N within three decades of the windows, sigma_N 0.3 to 5
    CountLaw bounded(const Eigen::VectorXd& x) const {
        double largest = *std::max_element(counts.begin(), counts.end());
        double n0 = std::min(std::max(std::exp(x[0]), largest), highest_n0_share * largest);
        double mu = std::min(std::max(x[1], std::log10(windows.front()) - mu_decades),
                             std::log10(windows.back()) + mu_decades);
        double sigma = std::min(std::max(std::exp(x[2]), lowest_sigma_n), highest_sigma_n);
        return CountLaw{n0, mu, sigma};
    }

    int inputs() const { return 3; }
    int values() const { return static_cast<int>(counts.size()); }

    int operator()(const Eigen::VectorXd& x, Eigen::VectorXd& out) const {
        CountLaw law = bounded(x);
        for (std::size_t w = 0; w < counts.size(); ++w)
            out[w] = (law.mean_active(windows[w]) - counts[w]) / std::sqrt(counts[w] + 0.1);
        return 0;
    }
};

// Shift whose current step at vs is step, by bisection on the monotone table
double shift_of_step(const device::IdvgCurve& curve, const device::Device& device, double vs, double step) {
    double low = 1e-7, high = vs - curve.low();
    if (device::delta_id(curve, device, vs, high) < step)
        return high;
    for (int round = 0; round < 100; ++round) {
        double middle = std::sqrt(low * high);
        if (device::delta_id(curve, device, vs, middle) < step)
            low = middle;
        else
            high = middle;
    }
    return std::sqrt(low * high);
}

}  // namespace

std::vector<double> empirical_cdf(const std::vector<double>& sorted_data) {
    if (sorted_data.empty())
        throw RunError("an empirical cdf needs data");
    double n = static_cast<double>(sorted_data.size());
    std::vector<double> out(sorted_data.size());
    for (std::size_t from = 0; from < sorted_data.size();) {
        if (from > 0 && sorted_data[from] < sorted_data[from - 1])
            throw RunError("an empirical cdf needs sorted data");
        std::size_t to = from;
        while (to < sorted_data.size() && sorted_data[to] == sorted_data[from])
            ++to;
        for (std::size_t i = from; i < to; ++i)
            out[i] = 0.5 * static_cast<double>(from + to) / n;
        from = to;
    }
    return out;
}

double cramer_von_mises(const std::vector<double>& model_cdf_at_sorted_data, const std::vector<double>& sorted_data) {
    if (model_cdf_at_sorted_data.empty() || model_cdf_at_sorted_data.size() != sorted_data.size())
        throw RunError("a Cramér-von Mises distance needs a model cdf at every data point");
    auto empirical = empirical_cdf(sorted_data);
    double n = static_cast<double>(sorted_data.size());
    double sum = 1 / (12 * n);
    for (std::size_t i = 0; i < sorted_data.size(); ++i) {
        double gap = model_cdf_at_sorted_data[i] - empirical[i];
        sum += gap * gap;
    }
    return sum;
}

double model_cdf(const std::vector<double>& sorted_model, double x) {
    if (sorted_model.empty())
        throw RunError("a model cdf needs model draws");
    double m = static_cast<double>(sorted_model.size());
    if (x < sorted_model.front())
        return 0;
    if (x > sorted_model.back())
        return 1;
    auto lower = std::lower_bound(sorted_model.begin(), sorted_model.end(), x);
    auto upper = std::upper_bound(lower, sorted_model.end(), x);
    if (upper != lower)
        return 0.5 * static_cast<double>((lower - sorted_model.begin()) + (upper - sorted_model.begin())) / m;
    std::size_t hi = static_cast<std::size_t>(upper - sorted_model.begin());
    std::size_t lo = hi - 1;
    double share = (x - sorted_model[lo]) / (sorted_model[hi] - sorted_model[lo]);
    return (static_cast<double>(lo) + 0.5 + share) / m;
}

unsigned poisson_quantile(double u, double mean) {
    if (!(mean >= 0) || !std::isfinite(mean))
        throw RunError("a Poisson quantile needs a mean of 0 or more");
    double p = std::exp(-mean), cdf = p;
    unsigned k = 0;
    while (cdf < u && k < 10000) {
        ++k;
        p *= mean / k;
        cdf += p;
        if (p == 0 && k > mean)
            break;
    }
    return k;
}

double window_range(const std::vector<double>& levels, const std::vector<std::size_t>& counts,
                    const std::vector<double>& u_high, const std::vector<double>& u_low, double sigma) {
    if (levels.empty() || levels.size() != counts.size() || u_high.size() != levels.size() ||
        u_low.size() != levels.size())
        throw RunError("a window range needs a count and two uniforms for every level");
    double top = -std::numeric_limits<double>::infinity(), bottom = std::numeric_limits<double>::infinity();
    for (std::size_t k = 0; k < levels.size(); ++k) {
        if (counts[k] == 0)
            continue;
        double c = static_cast<double>(counts[k]);

        // Largest of c normals, then the smallest of the other c - 1 below it
        double high = normal_quantile(std::pow(u_high[k], 1 / c));
        double low = high;
        if (counts[k] > 1)
            low = normal_quantile(normal_cdf(high) * -std::expm1(std::log1p(-u_low[k]) / (c - 1)));
        top = std::max(top, levels[k] + sigma * high);
        bottom = std::min(bottom, levels[k] + sigma * low);
    }
    return top - bottom;
}

namespace {

// Masks of up to 16 slots: the largest high over every mask within each set of slots, and the smallest low over
// every mask that holds it, by one pass a slot over a table of all sets (a sum over subsets); a mask is left out
// when a mask strictly within it is as high, or one that strictly holds it is as low, as the search decides
DrawExtremes prune_small_masks(const std::vector<MaskNoise>& masks, int slots) {
    std::size_t sets = std::size_t{1} << slots;
    thread_local std::vector<float> highest, lowest;
    highest.assign(sets, -std::numeric_limits<float>::infinity());
    lowest.assign(sets, std::numeric_limits<float>::infinity());
    for (const auto& entry : masks) {
        highest[entry.mask] = entry.high;
        lowest[entry.mask] = entry.low;
    }
    for (int bit = 0; bit < slots; ++bit) {
        std::size_t one = std::size_t{1} << bit;
        for (std::size_t set = 0; set < sets; ++set) {
            if (set & one)
                highest[set] = std::max(highest[set], highest[set ^ one]);
            else
                lowest[set] = std::min(lowest[set], lowest[set | one]);
        }
    }
    DrawExtremes out;
    for (const auto& entry : masks) {
        float within = -std::numeric_limits<float>::infinity(), holding = std::numeric_limits<float>::infinity();
        for (int bit = 0; bit < slots; ++bit) {
            std::size_t one = std::size_t{1} << bit;
            if (entry.mask & one)
                within = std::max(within, highest[entry.mask ^ one]);
            else
                holding = std::min(holding, lowest[entry.mask | one]);
        }
        if (!(within >= entry.high))
            out.tops.push_back({entry.mask, entry.high});
        if (!(holding <= entry.low))
            out.bottoms.push_back({entry.mask, entry.low});
    }
    return out;
}

}  // namespace

DrawExtremes prune_masks_by_search(const std::vector<MaskNoise>& masks) {
    // Sort keys: the extreme, then the slot count, then the mask, so that ties fall the same way in every order
    struct Key {
        float value;
        int bits;
        std::uint64_t mask;
    };
    std::vector<Key> keys(masks.size());
    auto by_key = [](const Key& a, const Key& b) {
        if (a.value != b.value)
            return a.value < b.value;
        if (a.bits != b.bits)
            return a.bits < b.bits;
        return a.mask < b.mask;
    };

    // Kept masks by slot count, so that only counts below a mask's own are searched for one within it
    std::vector<std::vector<std::uint64_t>> kept(65);
    DrawExtremes out;

    // Tops from the highest down: a mask is left out when a kept mask within it is as high; of equal highs the
    // mask with fewer slots comes first, so that it is the one kept
    for (std::size_t m = 0; m < masks.size(); ++m) {
        int bits = __builtin_popcountll(masks[m].mask);
        keys[m] = {-masks[m].high, bits, masks[m].mask};
    }
    std::sort(keys.begin(), keys.end(), by_key);
    for (const Key& key : keys) {
        bool within = false;
        for (int bits = 0; bits < key.bits && !within; ++bits)
            for (std::uint64_t other : kept[bits])
                if ((other & ~key.mask) == 0) {
                    within = true;
                    break;
                }
        if (!within) {
            kept[key.bits].push_back(key.mask);
            out.tops.push_back({key.mask, -key.value});
        }
    }

    // Bottoms from the lowest up: a mask is left out when a kept mask that holds it is as low; of equal lows the
    // mask with more slots comes first
    for (auto& list : kept)
        list.clear();
    for (std::size_t m = 0; m < masks.size(); ++m) {
        int bits = __builtin_popcountll(masks[m].mask);
        keys[m] = {masks[m].low, 64 - bits, masks[m].mask};
    }
    std::sort(keys.begin(), keys.end(), by_key);
    for (const Key& key : keys) {
        int bits = 64 - key.bits;
        bool held = false;
        for (int more = bits + 1; more <= 64 && !held; ++more)
            for (std::uint64_t other : kept[more])
                if ((key.mask & ~other) == 0) {
                    held = true;
                    break;
                }
        if (!held) {
            kept[bits].push_back(key.mask);
            out.bottoms.push_back({key.mask, key.value});
        }
    }
    return out;
}

DrawExtremes prune_masks(const std::vector<MaskNoise>& masks) {
    std::uint64_t all = 0;
    for (const auto& entry : masks)
        all |= entry.mask;
    int slots = all == 0 ? 0 : 64 - __builtin_clzll(all);

    // The table costs a pass a slot over every set, which pays only when the masks are about as many as the sets
    if (slots <= 16 && (std::size_t{1} << slots) <= 2 * masks.size())
        return prune_small_masks(masks, slots);
    return prune_masks_by_search(masks);
}

double range_of_extremes(const DrawExtremes& extremes, const std::vector<double>& steps, unsigned included,
                         double sigma) {
    if (extremes.tops.empty() || extremes.bottoms.empty())
        throw RunError("a model draw's range needs at least one mask");
    if (!(sigma >= 0))
        throw RunError("a model draw's noise sigma must be 0 or more");
    std::uint64_t prefix = included >= 64 ? ~std::uint64_t{0} : (std::uint64_t{1} << included) - 1;
    auto level = [&](std::uint64_t mask) {
        double sum = 0;
        for (std::uint64_t bits = mask & prefix; bits != 0; bits &= bits - 1)
            sum -= steps[static_cast<unsigned>(__builtin_ctzll(bits))];
        return sum;
    };
    double top = -std::numeric_limits<double>::infinity(), bottom = std::numeric_limits<double>::infinity();
    for (const auto& entry : extremes.tops)
        top = std::max(top, level(entry.mask) + sigma * entry.value);
    for (const auto& entry : extremes.bottoms)
        bottom = std::min(bottom, level(entry.mask) + sigma * entry.value);
    return top - bottom;
}

double model_range(const std::vector<Defect>& defects, double dt, std::size_t instants, double sigma,
                   std::vector<Engine>& engines, std::uint64_t noise_key) {
    if (defects.size() > 64 || engines.size() != defects.size())
        throw RunError("a model draw holds up to 64 defects, each with its own engine");
    std::vector<double> steps;
    for (const auto& defect : defects)
        steps.push_back(defect.step_a);
    auto extremes = prune_masks(mask_noise(occupancy_masks(defects, dt, instants, engines), noise_key));
    return range_of_extremes(extremes, steps, static_cast<unsigned>(defects.size()), sigma);
}

std::vector<std::vector<double>> model_mcf(const FitInput& input, const std::vector<double>& counts,
                                           const ShiftLaw& law, const CountLaw& activation, double sigma,
                                           const FitOptions& options) {
    const device::Device& device = device::find_device(input.device);
    device::IdvgCurve curve(input.table);
    Model model;
    prepare_model(model, input, options, device, curve, sensing_bias(input, device));
    model.plan(activation, counts);
    return model.sample(counts, law, sigma);
}

std::vector<std::string> count_law_bounds(const CountLaw& law, const std::vector<double>& windows_s,
                                          const std::vector<double>& counts) {
    if (windows_s.empty() || counts.empty())
        throw RunError("the bounds of equation 6 need its windows and counts");
    double largest = *std::max_element(counts.begin(), counts.end());
    double lowest_mu = std::log10(windows_s.front()) - mu_decades;
    double highest_mu = std::log10(windows_s.back()) + mu_decades;
    std::vector<std::string> out;
    auto note = [&](const char* name, double value, const char* side, double bound) {
        char line[160];
        std::snprintf(line, sizeof line, "equation 6 stopped at a bound: %s %.6g at its %s bound %.6g", name, value,
                      side, bound);
        out.push_back(line);
    };
    if (law.sigma_n <= lowest_sigma_n)
        note("sigma_N", law.sigma_n, "lower", lowest_sigma_n);
    if (law.sigma_n >= highest_sigma_n)
        note("sigma_N", law.sigma_n, "upper", highest_sigma_n);
    if (law.mu_n <= lowest_mu)
        note("mu_N", law.mu_n, "lower", lowest_mu);
    if (law.mu_n >= highest_mu)
        note("mu_N", law.mu_n, "upper", highest_mu);
    if (law.n0 <= largest)
        note("N0", law.n0, "lower", largest);
    if (law.n0 >= highest_n0_share * largest)
        note("N0", law.n0, "upper", highest_n0_share * largest);
    return out;
}

CountLaw fit_count_law(const std::vector<double>& windows_s, const std::vector<double>& counts) {
    if (windows_s.size() != counts.size() || windows_s.size() < 3)
        throw RunError("equation 6 needs a count at three windows or more");
    double largest = *std::max_element(counts.begin(), counts.end());
    if (!(largest > 0))
        throw RunError("equation 6 needs a count above 0");

    // Start: N0 above the largest count, mu_N where the counts pass half of it
    CountResiduals residuals;
    residuals.windows = windows_s;
    residuals.counts = counts;
    double n0 = 1.3 * largest, mu = std::log10(windows_s.back());
    for (std::size_t w = 0; w < counts.size(); ++w) {
        if (counts[w] >= n0 / 2) {
            mu = std::log10(windows_s[w]);
            break;
        }
    }
    Eigen::VectorXd x(3);
    x << std::log(n0), mu, std::log(1.5);
    Eigen::NumericalDiff<CountResiduals> functor(residuals);
    Eigen::LevenbergMarquardt<Eigen::NumericalDiff<CountResiduals>> solver(functor);
    solver.parameters.maxfev = 2000;
    solver.minimize(x);
    return residuals.bounded(x);
}

FitResult fit_case(const FitInput& input, const FitOptions& options) {
    std::size_t windows = input.windows_s.size();
    if (windows == 0 || input.mcf_a.size() != windows)
        throw InputError(input.device + " " + input.bias + ": the fit needs MCF samples for every window");
    for (const auto& sample : input.mcf_a)
        if (sample.size() < 10)
            throw InputError(input.device + " " + input.bias + ": a window holds fewer than 10 MCF samples");
    if (input.noise_a.empty())
        throw InputError(input.device + " " + input.bias + ": no noise estimate");
    if (options.max_defects > 64 || options.model_samples == 0)
        throw RunError("the fit's model holds 1 to 64 defects and at least one draw");

    const device::Device& device = device::find_device(input.device);
    device::IdvgCurve curve(input.table);
    double vs = sensing_bias(input, device);

    FitResult result;
    result.noise_a = options.noise_a ? *options.noise_a : case_noise_sigma(input.noise_a);
    if (!(result.noise_a >= 0) || !std::isfinite(result.noise_a))
        throw RunError(input.device + " " + input.bias + ": a noise sigma must be 0 or more");
    result.two_level_traces = input.two_level_steps_a.size();

    // Start shift law from the two-level traces, split at the middle of their log shifts
    std::vector<double> logs;
    for (double step : input.two_level_steps_a)
        logs.push_back(std::log10(shift_of_step(curve, device, vs, step)));
    std::sort(logs.begin(), logs.end());
    ShiftLaw start{0.5, -3.0, 0.15, -2.3, 0.3};
    if (logs.size() >= 10) {
        start.mu_lower = logs[logs.size() / 5];
        start.mu_upper = logs[logs.size() * 9 / 10];
        if (start.mu_upper < start.mu_lower + 0.2)
            start.mu_upper = start.mu_lower + 0.2;
        double split = 0.5 * (start.mu_lower + start.mu_upper);
        double below = static_cast<double>(std::lower_bound(logs.begin(), logs.end(), split) - logs.begin());
        start.k = std::min(std::max(below / static_cast<double>(logs.size()), 0.02), 0.98);
    }
    result.start_shift = start;

    // Model with fixed random numbers
    Model model;
    prepare_model(model, input, options, device, curve, vs);

    // Start counts from the mean MCF less the mean noise range, over the step of the start law's median shift
    double typical_step = device::delta_id(curve, device, vs, std::pow(10.0, start.mu_lower));
    if (!input.two_level_steps_a.empty()) {
        std::vector<double> steps = input.two_level_steps_a;
        std::nth_element(steps.begin(), steps.begin() + steps.size() / 2, steps.end());
        typical_step = steps[steps.size() / 2];
    }
    for (std::size_t w = 0; w < windows; ++w) {
        std::size_t instants = static_cast<std::size_t>(std::llround(input.windows_s[w] / input.sampling_s)) + 1;
        double noise_range = 0;
        for (int k = 0; k < 200; ++k) {
            auto [high, low] = keyed_uniforms(static_cast<std::uint64_t>(k) * 7919 + w);
            noise_range += window_range({0.0}, {instants}, {high}, {low}, result.noise_a);
        }
        noise_range /= 200;
        double mean = 0;
        for (double value : input.mcf_a[w])
            mean += value;
        mean /= static_cast<double>(input.mcf_a[w].size());
        result.start_counts.push_back(std::max(0.05, (mean - noise_range) / typical_step));
    }
    for (std::size_t w = 1; w < windows; ++w)
        result.start_counts[w] = std::max(result.start_counts[w], result.start_counts[w - 1]);

    // Rounds: activation times from equation 6, then the counts and the shift law
    std::vector<double> counts = result.start_counts;
    ShiftLaw law = options.shift_law.value_or(start);
    CountLaw activation = options.activation ? *options.activation : fit_count_law(input.windows_s, counts);
    double noise_a = result.noise_a;
    CdfResiduals residuals;
    residuals.model = &model;
    residuals.layout.windows = windows;
    residuals.layout.held_law = options.shift_law;
    if (options.noise_a || !options.fit_noise || !(noise_a > 0))
        residuals.layout.held_noise = noise_a;
    residuals.parameters = residuals.layout.size();
    for (const auto& sample : input.mcf_a)
        residuals.residuals += static_cast<int>(sample.size());
    if (options.two_level_term && !residuals.layout.held_law) {
        double cut_step = 5 * result.noise_a;
        residuals.cut_shift = shift_of_step(curve, device, vs, cut_step);
        for (double step : input.two_level_steps_a)
            if (step >= cut_step)
                residuals.two_level_shifts.push_back(shift_of_step(curve, device, vs, step));
        std::sort(residuals.two_level_shifts.begin(), residuals.two_level_shifts.end());
        if (residuals.two_level_shifts.size() >= 10) {
            residuals.two_level_empirical = empirical_cdf(residuals.two_level_shifts);
            residuals.residuals += static_cast<int>(residuals.two_level_shifts.size());
        } else {
            residuals.two_level_shifts.clear();
        }
        result.two_level_term = residuals.two_level_shifts.size();
    }
    for (int round = 0, replans = 0; round < options.outer_rounds; ++round) {
        model.plan(activation, counts);
        std::vector<double> planned = counts;
        Eigen::VectorXd x = pack(counts, law, noise_a, residuals.layout);
        Eigen::LevenbergMarquardt<CdfResiduals> solver(residuals);
        solver.parameters.maxfev = options.evaluations;
        solver.parameters.xtol = options.xtol;
        solver.parameters.ftol = 1e-6;
        int status = solver.minimize(x);
        auto unpacked = unpack(x, residuals.layout);
        counts = unpacked.counts;
        law = unpacked.law;
        noise_a = unpacked.noise_a;
        if (!options.activation)
            activation = fit_count_law(input.windows_s, counts);
        result.notes.push_back("round " + std::to_string(round + 1) + ": Levenberg-Marquardt status " +
                               std::to_string(status) + " after " + std::to_string(solver.nfev) + " evaluations");

        // A count that outgrew the slots of its plan is planned again and the round repeated, up to max_replans times
        bool outgrown = false;
        for (std::size_t w = 0; w < windows; ++w)
            outgrown |= counts[w] > 1.5 * planned[w] + 1;
        if (outgrown && replans < options.max_replans) {
            ++replans;
            --round;
            result.notes.push_back("a count outgrew its planned slots; the round was planned again");
        }
    }
    if (options.outer_rounds <= 0)
        model.plan(activation, counts);  // no round planned the model: the start values are the result

    // Seed scatter: the last round refitted from its end with models of other seeds, each planned anew, and the
    // standard deviation of each count over these fits and the fit itself
    if (options.scatter_replicates > 0) {
        std::vector<std::vector<double>> fits = {counts};
        for (int replicate = 1; replicate <= options.scatter_replicates; ++replicate) {
            FitOptions other_options = options;
            other_options.model_seed = model.seed + 0x9e3779b97f4a7c15ULL * static_cast<std::uint64_t>(replicate);
            Model other;
            prepare_model(other, input, other_options, device, curve, vs);
            other.plan(activation, counts);
            CdfResiduals other_residuals = residuals;
            other_residuals.model = &other;
            Eigen::VectorXd x = pack(counts, law, noise_a, residuals.layout);
            Eigen::LevenbergMarquardt<CdfResiduals> solver(other_residuals);
            solver.parameters.maxfev = options.evaluations;
            solver.parameters.xtol = options.xtol;
            solver.parameters.ftol = 1e-6;
            solver.minimize(x);
            fits.push_back(unpack(x, residuals.layout).counts);
            result.evaluations += other.evaluations;
        }
        for (std::size_t w = 0; w < windows; ++w) {
            double mean = 0, square = 0, n = static_cast<double>(fits.size());
            for (const auto& values : fits)
                mean += values[w] / n;
            for (const auto& values : fits)
                square += (values[w] - mean) * (values[w] - mean);
            result.count_scatter.push_back(std::sqrt(square / (n - 1)));
        }
    }

    if (!options.activation)
        for (const auto& note : count_law_bounds(activation, input.windows_s, counts))
            result.notes.push_back(note);

    // Name the lower mode the one with the smaller mu
    if (law.mu_lower > law.mu_upper) {
        std::swap(law.mu_lower, law.mu_upper);
        std::swap(law.sigma_lower, law.sigma_upper);
        law.k = 1 - law.k;
    }
    result.counts = counts;
    result.shift = law;
    result.count = activation;
    result.fitted_noise_a = noise_a;
    result.model_mcf_a = model.sample(counts, law, noise_a);
    result.evaluations += model.evaluations;
    for (std::size_t w = 0; w < windows; ++w) {
        std::vector<double> cdf;
        for (double value : model.data[w])
            cdf.push_back(model_cdf(result.model_mcf_a[w], value));
        result.distance += cramer_von_mises(cdf, model.data[w]);
    }
    return result;
}

FitInput fit_input_frame(const McfSettings& settings, const McfCase& entry, const device::IdvgTable& table) {
    FitInput input;
    input.device = entry.device;
    input.bias = entry.bias;
    input.windows_s = settings.windows_s;
    input.sampling_s = settings.sampling_s;
    input.seed = settings.seed;
    input.table = table;
    input.mcf_a.assign(settings.windows_s.size(), {});
    return input;
}

FitInput read_fit_input(const std::filesystem::path& folder, const McfSettings& settings, const McfCase& entry,
                        const device::IdvgTable& table) {
    FitInput input = fit_input_frame(settings, entry, table);

    // MCF samples: instance, window, MCF; the drawn truth in the other columns is not read
    auto samples = folder / (entry.device + "." + entry.bias + ".csv");
    if (!std::filesystem::exists(samples))
        throw InputError(samples.string() + " is missing; `apex-drift mcf` writes it");
    auto sample_rows = read_number_rows(samples, "instance,window_s,mcf_a,active,step_sum_a");
    for (std::size_t r = 0; r < sample_rows.rows.size(); ++r) {
        double window_s = sample_rows.rows[r][1], value = sample_rows.rows[r][2];
        std::string where = samples.string() + ":" + std::to_string(sample_rows.lines[r]);
        if (value < 0)
            throw InputError(where + ": an MCF below 0");
        std::size_t w = 0;
        while (w < settings.windows_s.size() && std::fabs(settings.windows_s[w] - window_s) > 1e-9 * window_s)
            ++w;
        if (w == settings.windows_s.size())
            throw InputError(where + ": window " + std::to_string(window_s) + " s is not one of the case file's");
        input.mcf_a[w].push_back(value);
    }
    for (std::size_t w = 0; w < settings.windows_s.size(); ++w)
        if (input.mcf_a[w].size() != settings.devices)
            throw InputError(samples.string() + ": " + std::to_string(input.mcf_a[w].size()) + " samples of window " +
                             std::to_string(settings.windows_s[w]) + " s where the case file has " +
                             std::to_string(settings.devices) + " devices");

    // Noise and two-level steps of every trace, one row a device in order
    auto traces = folder / (entry.device + "." + entry.bias + ".traces.csv");
    if (!std::filesystem::exists(traces))
        throw InputError(traces.string() + " is missing; `apex-drift mcf` writes it");
    auto readings = read_number_rows(traces, "instance,noise_a,two_level_step_a");
    if (readings.rows.size() != settings.devices)
        throw InputError("trace readings of " + entry.device + " " + entry.bias + " hold " +
                         std::to_string(readings.rows.size()) + " devices, not " + std::to_string(settings.devices));
    for (std::size_t r = 0; r < readings.rows.size(); ++r) {
        if (readings.rows[r][0] != static_cast<double>(r))
            throw InputError(traces.string() + ":" + std::to_string(readings.lines[r]) + ": expected device " +
                             std::to_string(r));
        input.noise_a.push_back(readings.rows[r][1]);
        if (readings.rows[r][2] > 0)
            input.two_level_steps_a.push_back(readings.rows[r][2]);
    }
    return input;
}

}  // namespace apex::defect
