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
#include <limits>
#include <unordered_map>

namespace apex::defect {

namespace {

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
    // Every slot's changes, merged in time
    std::vector<std::pair<std::size_t, unsigned>> events;
    std::uint64_t mask = 0;
    for (unsigned d = 0; d < defects.size(); ++d) {
        if (defects[d].occupied)
            mask |= std::uint64_t{1} << d;
        for (std::size_t change : changes(defects[d], dt, instants, engines[d]))
            events.push_back({change, d});
    }
    std::sort(events.begin(), events.end());

    // Instants between changes belong to the mask in force
    std::unordered_map<std::uint64_t, std::size_t> held;
    std::size_t from = 0;
    for (std::size_t e = 0; e < events.size();) {
        std::size_t at = events[e].first;
        if (at > from)
            held[mask] += at - from;
        for (; e < events.size() && events[e].first == at; ++e)
            mask ^= std::uint64_t{1} << events[e].second;
        from = at;
    }
    if (instants > from)
        held[mask] += instants - from;
    MaskCounts counts(held.begin(), held.end());
    std::sort(counts.begin(), counts.end());
    return counts;
}

// Standardized noise extremes of every occupancy mask of a draw: the largest and smallest of the normals at the
// mask's instants. Instants of the same mask within the active slots merge by taking the larger largest and the
// smaller smallest, so a model evaluation needs no new draw.
struct MaskNoise {
    std::uint64_t mask = 0;
    float high = 0, low = 0;  // standardized, so single precision is ample and halves the model's memory
};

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

// MCF of a draw whose first `included` slots are active
double range_of_masks(const std::vector<MaskNoise>& masks, const std::vector<double>& steps, unsigned included,
                      double sigma) {
    std::uint64_t prefix = included >= 64 ? ~std::uint64_t{0} : (std::uint64_t{1} << included) - 1;
    double top = -std::numeric_limits<double>::infinity(), bottom = std::numeric_limits<double>::infinity();
    for (const auto& entry : masks) {
        double level = 0;
        for (std::uint64_t bits = entry.mask & prefix; bits != 0; bits &= bits - 1)
            level -= steps[static_cast<unsigned>(__builtin_ctzll(bits))];
        top = std::max(top, level + sigma * entry.high);
        bottom = std::min(bottom, level + sigma * entry.low);
    }
    return top - bottom;
}

// Fixed random numbers of one model draw of a window
struct Draw {
    double u_count = 0;
    std::vector<double> z_shift, u_mode, u_activation, u_start;
    std::uint64_t noise_key = 0;
    unsigned slots = 0;  // slots whose changes the masks hold
    std::vector<MaskNoise> masks;
};

struct Model {
    const FitInput* input = nullptr;
    const device::Device* device = nullptr;
    device::IdvgCurve* curve = nullptr;
    double vs = 0, sigma = 0;
    unsigned max_defects = 32;
    std::vector<std::vector<Draw>> draws;        // [window][draw]
    std::vector<std::vector<double>> data;       // [window] sorted MCF of the devices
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
                    engines.push_back(stream(input->seed, "fit/changes/" + input->device + "/" + input->bias + "/" +
                                                              std::to_string(w) + "/" + std::to_string(m) + "/" +
                                                              std::to_string(d)));
                }
                draw.masks = mask_noise(occupancy_masks(defects, dt, instants, engines), draw.noise_key);
            }
        }
    }

    // Sorted model MCF of every window for counts and a shift law
    std::vector<std::vector<double>> sample(const std::vector<double>& counts, const ShiftLaw& law) {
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
                }
                out[w].push_back(range_of_masks(draw.masks, steps, included, sigma));
            }
            std::sort(out[w].begin(), out[w].end());
        }
        return out;
    }
};

// Model of a case with its fixed random numbers and the devices' sorted samples
void prepare_model(Model& model, const FitInput& input, const FitOptions& options, const device::Device& device,
                   device::IdvgCurve& curve, double vs, double sigma) {
    std::size_t windows = input.windows_s.size();
    model.input = &input;
    model.device = &device;
    model.curve = &curve;
    model.vs = vs;
    model.sigma = sigma;
    model.max_defects = options.max_defects;
    model.draws.resize(windows);
    for (std::size_t w = 0; w < windows; ++w) {
        model.data.push_back(input.mcf_a[w]);
        std::sort(model.data.back().begin(), model.data.back().end());
        Engine engine = stream(input.seed, "fit/draws/" + input.device + "/" + input.bias + "/" + std::to_string(w));
        for (std::size_t m = 0; m < options.model_samples; ++m) {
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
    }
}

// Sensing bias of a case's device from its table
double sensing_bias(const FitInput& input, const device::Device& device) {
    for (const auto& bias : device::sensing_biases(device::extract_threshold(input.table), device))
        if (bias.name == input.bias)
            return bias.vg;
    throw InputError("no sensing bias named " + input.bias);
}

// Parameters of the fit: log counts, logit K, mu_l, log sigma_l, mu_u, log sigma_u
struct Unpacked {
    std::vector<double> counts;
    ShiftLaw law;
};

Unpacked unpack(const Eigen::VectorXd& x, std::size_t windows) {
    Unpacked out;
    for (std::size_t w = 0; w < windows; ++w)
        out.counts.push_back(std::exp(std::min(x[w], 6.0)));
    double k = 1 / (1 + std::exp(-x[windows]));
    out.law = ShiftLaw{k, x[windows + 1], std::exp(x[windows + 2]), x[windows + 3], std::exp(x[windows + 4])};
    return out;
}

Eigen::VectorXd pack(const std::vector<double>& counts, const ShiftLaw& law) {
    std::size_t windows = counts.size();
    Eigen::VectorXd x(windows + 5);
    for (std::size_t w = 0; w < windows; ++w)
        x[w] = std::log(std::max(counts[w], 1e-3));
    double k = std::min(std::max(law.k, 0.02), 0.98);
    x[windows] = std::log(k / (1 - k));
    x[windows + 1] = law.mu_lower;
    x[windows + 2] = std::log(law.sigma_lower);
    x[windows + 3] = law.mu_upper;
    x[windows + 4] = std::log(law.sigma_upper);
    return x;
}

struct CdfResiduals {
    using Scalar = double;
    using InputType = Eigen::VectorXd;
    using ValueType = Eigen::VectorXd;
    using JacobianType = Eigen::MatrixXd;
    enum { InputsAtCompileTime = Eigen::Dynamic, ValuesAtCompileTime = Eigen::Dynamic };

    Model* model = nullptr;
    int parameters = 0, residuals = 0;

    int inputs() const { return parameters; }
    int values() const { return residuals; }

    // Forward differences with fixed steps: the model moves in jumps of single draws, so a step relative to a
    // parameter near zero would see none
    int df(const Eigen::VectorXd& x, Eigen::MatrixXd& jacobian) const {
        Eigen::VectorXd base(residuals), moved(residuals);
        (*this)(x, base);
        std::size_t windows = model->data.size();
        for (int p = 0; p < parameters; ++p) {
            double step = static_cast<std::size_t>(p) < windows ? 0.05 : static_cast<std::size_t>(p) == windows ? 0.2 : 0.03;
            Eigen::VectorXd shifted = x;
            shifted[p] += step;
            (*this)(shifted, moved);
            jacobian.col(p) = (moved - base) / step;
        }
        return 0;
    }

    int operator()(const Eigen::VectorXd& x, Eigen::VectorXd& out) const {
        auto unpacked = unpack(x, model->data.size());
        auto sampled = model->sample(unpacked.counts, unpacked.law);
        int r = 0;
        for (std::size_t w = 0; w < model->data.size(); ++w) {
            const auto& data = model->data[w];
            double n = static_cast<double>(data.size());
            for (std::size_t i = 0; i < data.size(); ++i)
                out[r++] = model_cdf(sampled[w], data[i]) - (static_cast<double>(i) + 0.5) / n;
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
        double n0 = std::min(std::max(std::exp(x[0]), largest), 100 * largest);
        double mu = std::min(std::max(x[1], std::log10(windows.front()) - 3), std::log10(windows.back()) + 3);
        double sigma = std::min(std::max(std::exp(x[2]), 0.3), 5.0);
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

double cramer_von_mises(const std::vector<double>& model_cdf_at_sorted_data) {
    if (model_cdf_at_sorted_data.empty())
        throw RunError("a Cramér-von Mises distance needs data");
    double n = static_cast<double>(model_cdf_at_sorted_data.size());
    double sum = 1 / (12 * n);
    for (std::size_t i = 0; i < model_cdf_at_sorted_data.size(); ++i) {
        double gap = model_cdf_at_sorted_data[i] - (2 * static_cast<double>(i) + 1) / (2 * n);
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
    if (x >= sorted_model.back())
        return 1;
    std::size_t hi = static_cast<std::size_t>(std::upper_bound(sorted_model.begin(), sorted_model.end(), x) -
                                              sorted_model.begin());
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

double model_range(const std::vector<Defect>& defects, double dt, std::size_t instants, double sigma,
                   std::vector<Engine>& engines, std::uint64_t noise_key) {
    if (defects.size() > 64 || engines.size() != defects.size())
        throw RunError("a model draw holds up to 64 defects, each with its own engine");
    std::vector<double> steps;
    for (const auto& defect : defects)
        steps.push_back(defect.step_a);
    auto masks = mask_noise(occupancy_masks(defects, dt, instants, engines), noise_key);
    return range_of_masks(masks, steps, static_cast<unsigned>(defects.size()), sigma);
}

std::vector<std::vector<double>> model_mcf(const FitInput& input, const std::vector<double>& counts,
                                           const ShiftLaw& law, const CountLaw& activation, double sigma,
                                           const FitOptions& options) {
    const device::Device& device = device::find_device(input.device);
    device::IdvgCurve curve(input.table);
    Model model;
    prepare_model(model, input, options, device, curve, sensing_bias(input, device), sigma);
    model.plan(activation, counts);
    return model.sample(counts, law);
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
    result.noise_a = case_noise_sigma(input.noise_a);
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
    prepare_model(model, input, options, device, curve, vs, result.noise_a);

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
    ShiftLaw law = start;
    CountLaw activation = fit_count_law(input.windows_s, counts);
    CdfResiduals residuals;
    residuals.model = &model;
    residuals.parameters = static_cast<int>(windows + 5);
    for (const auto& sample : input.mcf_a)
        residuals.residuals += static_cast<int>(sample.size());
    for (int round = 0, replans = 0; round < options.outer_rounds; ++round) {
        model.plan(activation, counts);
        std::vector<double> planned = counts;
        Eigen::VectorXd x = pack(counts, law);
        Eigen::LevenbergMarquardt<CdfResiduals> solver(residuals);
        solver.parameters.maxfev = 150;
        solver.parameters.xtol = 1e-4;
        solver.parameters.ftol = 1e-6;
        int status = solver.minimize(x);
        auto unpacked = unpack(x, windows);
        counts = unpacked.counts;
        law = unpacked.law;
        activation = fit_count_law(input.windows_s, counts);
        result.notes.push_back("round " + std::to_string(round + 1) + ": Levenberg-Marquardt status " +
                               std::to_string(status) + " after " + std::to_string(solver.nfev) + " evaluations");

        // A count that outgrew the slots of its plan is planned again and the round repeated, twice at most
        bool outgrown = false;
        for (std::size_t w = 0; w < windows; ++w)
            outgrown |= counts[w] > 1.5 * planned[w] + 1;
        if (outgrown && replans < 2) {
            ++replans;
            --round;
            result.notes.push_back("a count outgrew its planned slots; the round was planned again");
        }
    }
    const double lowest_mu = std::log10(input.windows_s.front()) - 3, highest_mu = std::log10(input.windows_s.back()) + 3;
    if (activation.sigma_n <= 0.3 || activation.sigma_n >= 5 || activation.mu_n <= lowest_mu ||
        activation.mu_n >= highest_mu)
        result.notes.push_back("equation 6 stopped at a bound of sigma_N or mu_N");

    // Name the lower mode the one with the smaller mu
    if (law.mu_lower > law.mu_upper) {
        std::swap(law.mu_lower, law.mu_upper);
        std::swap(law.sigma_lower, law.sigma_upper);
        law.k = 1 - law.k;
    }
    result.counts = counts;
    result.shift = law;
    result.count = activation;
    result.model_mcf_a = model.sample(counts, law);
    result.evaluations = model.evaluations;
    for (std::size_t w = 0; w < windows; ++w) {
        std::vector<double> cdf;
        for (double value : model.data[w])
            cdf.push_back(model_cdf(result.model_mcf_a[w], value));
        result.distance += cramer_von_mises(cdf);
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
