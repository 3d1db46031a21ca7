// Id-Vg tables, threshold, sensing biases and the shift-to-current mapping
#pragma once

#include "common/settings.h"
#include "device/devices.h"
#include "spice/runner.h"

#include <boost/math/interpolators/pchip.hpp>

#include <filesystem>
#include <string>
#include <vector>

namespace apex::device {

// Sweep of every table: |Vds| and the |Vg| step, in volts
constexpr double idvg_vds = 0.1;
constexpr double idvg_step = 1e-3;

// Gate voltage and drain current magnitudes, gate rising in equal steps from 0
struct IdvgTable {
    std::string device;
    std::vector<double> vg, id;
};

// Monotone cubic (PCHIP) through a table, with its slope; a point outside the table is an InputError
class IdvgCurve {
public:
    explicit IdvgCurve(const IdvgTable& table);
    double current(double vg) const;
    double gm(double vg) const;
    double low() const { return low_; }
    double high() const { return high_; }

private:
    void check(double vg) const;
    std::string device_;
    double low_ = 0, high_ = 0;
    boost::math::interpolators::pchip<std::vector<double>> curve_;
};

// Threshold from the tangent at the point of maximum gm, gm by central differences on the table
struct Threshold {
    double vth = 0, vg_at_max_gm = 0, max_gm = 0;
};
Threshold extract_threshold(const IdvgTable& table);

// The three sensing biases of a device
struct SensingBias {
    std::string name;  // near_threshold, midpoint, nominal
    double vg = 0;
};
std::vector<SensingBias> sensing_biases(const Threshold& threshold, const Device& device);

// Current step of a threshold shift dv at sensing bias vs: |Id|(vs) - |Id|(vs - dv). A bias above the device's
// nominal |Vgs|, or one whose shifted bias leaves the table, is an InputError.
double delta_id(const IdvgCurve& curve, const Device& device, double vs, double dv);

// SPICE source in series with a gate that shifts the threshold by dv: it lowers an nfet's gate drive and raises a
// pfet's gate voltage, so |Id| falls for both
std::string gate_series_source(const std::string& name, const std::string& outer, const std::string& inner,
                               const Device& device, double dv);

// Deck of one device's sweep, and the table that it gives
spice::Job idvg_job(const Settings& settings, const Device& device);
IdvgTable idvg_table(const spice::Result& result, const Device& device);

// What a table depends on besides its deck: corner, temperature, model entry, options, bias and size
std::string idvg_conditions(const Settings& settings, const Device& device);

// CSV of a table (vg_v,id_a), headed by comments naming its generator and its conditions. A missing or garbled
// file, one made under other conditions than these settings give, or one that is not the full 1 mV sweep is an
// InputError.
std::string idvg_csv(const IdvgTable& table, const std::string& command, const std::string& conditions);
IdvgTable read_idvg_csv(const std::filesystem::path& path, const Device& device, const Settings& settings);

// Folder of a corner's tables: build/idvg/CORNER
std::filesystem::path idvg_folder(const Settings& settings);

}  // namespace apex::device

namespace apex::device {

// Direct runs that check the table and the mapping: per device and bias, |Id| with and without a gate-series
// source of dv, and where has_gm is set |Id| a millivolt either side
struct GuardPoint {
    std::string device, bias;
    double vs = 0;
    double table_id = 0, direct_id = 0;          // A
    double table_delta = 0, direct_delta = 0;    // A
    bool has_gm = false;
    double table_gm = 0, direct_gm = 0;          // S
};

spice::Job guard_job(const Settings& settings, const std::vector<GuardPoint>& points, double dv);

// A device_bias.sp job with the settings' simulation fields and a title; the caller adds DEVICES and the measures
spice::Job device_bias_job(const Settings& settings, const std::string& name, const std::string& title);
void read_guard_result(const spice::Result& result, std::vector<GuardPoint>& points);

// |a - b| / |b| in percent; b of zero or a value that is not finite is a RunError
double percent_error(double value, double reference);

}  // namespace apex::device
