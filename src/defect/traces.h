// Simulated drain-current traces of defect-laden devices, and their MCF per window
#pragma once

#include "defect/cases.h"
#include "defect/mcf.h"
#include "device/idvg.h"

#include <cstdint>
#include <string>
#include <vector>

namespace apex::defect {

struct Defect {
    double shift_v = 0, step_a = 0;     // threshold shift and its current step at the sensing bias
    double activation_s = 0, tau_s = 0; // first change of state, and the mean dwell after it
    bool occupied = false;              // state before activation
};

// Probability that a defect's state differs between two samples dt apart, for mean dwell tau
double flip_probability(double dt, double tau);

// Samples at which a defect's state differs from the sample before, at instants k * dt (k = 0 to samples - 1).
// The start state holds up to activation, the state changes at activation, and then it changes between two
// samples with the exact flip law. Geometric gaps between changes give the same law as one draw a sample.
std::vector<std::size_t> changes(const Defect& defect, double dt, std::size_t samples, Engine& engine);

// Occupancy at every sampling instant, from the same changes
std::vector<std::uint8_t> occupancy(const Defect& defect, double dt, std::size_t samples, Engine& engine);

// What the traces of one case need from its Id-Vg table
struct Sensing {
    double vs = 0;          // sensing |Vgs|
    double current_a = 0;   // |Id| at vs
    double noise_a = 0;     // noise sigma
};
Sensing sensing_of(const McfCase& entry, const device::IdvgTable& table, const device::IdvgCurve& curve);

// One device instance: its defects, its trace and the same trace without noise
struct Instance {
    std::vector<Defect> defects;
    std::vector<double> trace_a, clean_a;
};

// Streams are named traces/defects, traces/changes (one a defect) and traces/noise with the device, bias and
// instance, so an instance is the same whether it is drawn alone or within its case
Instance draw_instance(const McfSettings& settings, const McfCase& entry, const device::IdvgCurve& curve,
                       const Sensing& sensing, std::size_t instance);

// Per window of one instance: MCF, the MCF of the trace without noise, the count of defects active by the
// window's end and the sum of their steps
struct WindowResult {
    double mcf_a = 0, clean_mcf_a = 0, step_sum_a = 0;
    unsigned active = 0;
};
std::vector<WindowResult> window_results(const McfSettings& settings, const Instance& instance);

// What the fit may read from an instance's trace: its noise over the whole trace and, when its first second shows
// exactly two levels, their step
struct TraceReading {
    double noise_a = 0;
    double two_level_step_a = 0;  // 0: not a two-level trace
};
TraceReading read_trace(const Instance& instance);

// Every instance of a case
struct CaseResult {
    McfCase entry;
    Sensing sensing;
    std::vector<std::vector<WindowResult>> instances;  // [instance][window]
    std::vector<TraceReading> readings;               // [instance]
    std::vector<double> widths;                       // [window] resampled width at the case's devices
};
CaseResult run_case(const McfSettings& settings, const McfCase& entry, const device::IdvgTable& table);

}  // namespace apex::defect
