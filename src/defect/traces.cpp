// Simulated drain-current traces of defect-laden devices, and their MCF per window
#include "defect/traces.h"

#include "common/error.h"
#include "defect/measure.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace apex::defect {

namespace {

// Samples until the next change, at least 1, for a change probability p a sample whose log1p(-p) is log_stay; the
// largest size_t where the state never changes
std::size_t geometric_gap(Engine& engine, double p, double log_stay) {
    double u = 1.0 - uniform(engine);
    if (!(p > 0))
        return std::numeric_limits<std::size_t>::max();
    double gap = 1.0 + std::floor(std::log(u) / log_stay);
    if (!(gap < 1e18))
        return std::numeric_limits<std::size_t>::max();
    return static_cast<std::size_t>(gap);
}

std::string stream_name(const char* part, const McfCase& entry, std::size_t instance) {
    return std::string("traces/") + part + "/" + entry.device + "/" + entry.bias + "/" + std::to_string(instance);
}

}  // namespace

double flip_probability(double dt, double tau) {
    if (!(tau > 0))
        throw RunError("a defect's mean dwell time must be above 0");
    return -0.5 * std::expm1(-2.0 * dt / tau);
}

std::vector<std::size_t> changes(const Defect& defect, double dt, std::size_t samples, Engine& engine) {
    std::vector<std::size_t> out;
    if (samples == 0)
        return out;

    // First sample at or after activation takes the change there, then the flip law for the time since
    double first = std::ceil(defect.activation_s / dt);
    if (!(first < static_cast<double>(samples)))
        return out;
    std::size_t k = static_cast<std::size_t>(std::max(first, 0.0));
    double since = static_cast<double>(k) * dt - defect.activation_s;
    if (uniform(engine) >= flip_probability(std::max(since, 0.0), defect.tau_s))
        out.push_back(k);

    // Geometric gaps between later changes
    double p = flip_probability(dt, defect.tau_s), log_stay = std::log1p(-p);
    while (true) {
        std::size_t gap = geometric_gap(engine, p, log_stay);
        if (gap >= samples - k)
            break;
        k += gap;
        out.push_back(k);
    }
    return out;
}

std::vector<std::uint8_t> occupancy(const Defect& defect, double dt, std::size_t samples, Engine& engine) {
    std::vector<std::uint8_t> out(samples, defect.occupied ? 1 : 0);
    bool state = defect.occupied;
    std::size_t from = 0;
    for (std::size_t change : changes(defect, dt, samples, engine)) {
        std::fill(out.begin() + from, out.begin() + change, state ? 1 : 0);
        state = !state;
        from = change;
    }
    std::fill(out.begin() + from, out.end(), state ? 1 : 0);
    return out;
}

Sensing sensing_of(const McfCase& entry, const device::IdvgTable& table, const device::IdvgCurve& curve) {
    const device::Device& known = device::find_device(entry.device);
    Sensing sensing;
    bool found = false;
    for (const auto& bias : device::sensing_biases(device::extract_threshold(table), known)) {
        if (bias.name == entry.bias) {
            sensing.vs = bias.vg;
            found = true;
        }
    }
    if (!found)
        throw InputError("no sensing bias named " + entry.bias);
    sensing.current_a = curve.current(sensing.vs);

    // Noise from the step of the lower mode's median shift
    double median_step = device::delta_id(curve, known, sensing.vs, std::pow(10.0, entry.shift.mu_lower));
    sensing.noise_a = entry.noise_share * median_step;
    return sensing;
}

Instance draw_instance(const McfSettings& settings, const McfCase& entry, const device::IdvgCurve& curve,
                       const Sensing& sensing, std::size_t instance) {
    const device::Device& known = device::find_device(entry.device);
    std::size_t samples = settings.window_ends().back() + 1;
    double dt = settings.sampling_s;

    // Defects: count, shift, activation, dwell and start state, then their changes of state
    Engine engine = stream(settings.seed, stream_name("defects", entry, instance));
    Instance out;
    unsigned count = poisson(engine, entry.count.n0);
    std::vector<double> delta(samples + 1, 0.0);
    double trapped = 0;
    for (unsigned d = 0; d < count; ++d) {
        Defect defect;
        defect.shift_v = entry.shift.sample(engine);
        defect.step_a = device::delta_id(curve, known, sensing.vs, defect.shift_v);
        defect.activation_s = entry.count.activation_time(engine);
        defect.tau_s = defect.activation_s / 10;
        defect.occupied = uniform(engine) < 0.5;

        // An occupied defect lowers |Id| by its step; record where that starts and stops. Its changes come from
        // a stream of its own, so that a longer or shorter trace leaves the later defects as they are.
        bool state = defect.occupied;
        if (state)
            trapped += defect.step_a;
        Engine own = stream(settings.seed, stream_name("changes", entry, instance) + "/" + std::to_string(d));
        for (std::size_t change : changes(defect, dt, samples, own)) {
            delta[change] += state ? defect.step_a : -defect.step_a;
            state = !state;
        }
        out.defects.push_back(defect);
    }

    // Trace: |Id| less the trapped steps, plus noise from its own stream; the trace without noise beside it
    Engine noise = stream(settings.seed, stream_name("noise", entry, instance));
    out.trace_a.resize(samples);
    out.clean_a.resize(samples);
    for (std::size_t k = 0; k < samples; ++k) {
        trapped -= delta[k];
        out.clean_a[k] = sensing.current_a - trapped;
        out.trace_a[k] = out.clean_a[k] + sensing.noise_a * normal(noise);
    }
    return out;
}

std::vector<WindowResult> window_results(const McfSettings& settings, const Instance& instance) {
    auto extremes = mcf_at(instance.trace_a, settings.window_ends());
    auto clean = mcf_at(instance.clean_a, settings.window_ends());
    std::vector<WindowResult> out;
    for (std::size_t w = 0; w < settings.windows_s.size(); ++w) {
        WindowResult result;
        result.mcf_a = extremes[w].mcf;
        result.clean_mcf_a = clean[w].mcf;
        for (const auto& defect : instance.defects) {
            if (defect.activation_s <= settings.windows_s[w]) {
                ++result.active;
                result.step_sum_a += defect.step_a;
            }
        }
        out.push_back(result);
    }
    return out;
}

TraceReading read_trace(const Instance& instance) {
    TraceReading reading;
    reading.noise_a = noise_sigma(instance.trace_a);
    // Two levels are read from the first second, before most defects are active and their levels merge
    std::size_t early = std::min<std::size_t>(instance.trace_a.size(), 1001);
    std::vector<double> start(instance.trace_a.begin(), instance.trace_a.begin() + early);
    reading.two_level_step_a = two_level_step(start, reading.noise_a).value_or(0.0);
    return reading;
}

CaseResult run_case(const McfSettings& settings, const McfCase& entry, const device::IdvgTable& table) {
    device::IdvgCurve curve(table);
    CaseResult result;
    result.entry = entry;
    result.sensing = sensing_of(entry, table, curve);
    for (std::size_t instance = 0; instance < settings.devices; ++instance) {
        auto drawn = draw_instance(settings, entry, curve, result.sensing, instance);
        result.instances.push_back(window_results(settings, drawn));
        result.readings.push_back(read_trace(drawn));
    }
    return result;
}

}  // namespace apex::defect
