// Id-Vg tables, threshold, sensing biases and the shift-to-current mapping
#include "device/idvg.h"

#include "common/error.h"
#include "common/csv.h"
#include "common/files.h"
#include "common/text.h"
#include "spice/fields.h"

#include <cmath>
#include <cstdio>
#include <sstream>

namespace apex::device {

namespace {

constexpr double sweep_step = idvg_step;
constexpr double drain_bias = idvg_vds;

// Check a table before it is used: equal rising steps from 0, finite non-negative currents
void check_table(const IdvgTable& table, const std::string& where) {
    if (table.vg.size() != table.id.size())
        throw InputError(where + ": " + std::to_string(table.vg.size()) + " gate voltages for " +
                         std::to_string(table.id.size()) + " currents");
    if (table.vg.size() < 4)
        throw InputError(where + ": an Id-Vg table needs at least four points");
    for (std::size_t k = 0; k < table.vg.size(); ++k) {
        if (!std::isfinite(table.vg[k]) || !std::isfinite(table.id[k]) || table.id[k] < 0)
            throw InputError(where + ": point " + std::to_string(k) + " is not a finite voltage and current");
        if (k > 0 && !(table.vg[k] > table.vg[k - 1]))
            throw InputError(where + ": gate voltage must rise, and does not at point " + std::to_string(k));
    }
}

// End slope from the three end points, kept shape-preserving as MATLAB's pchip keeps it; the one-sided secant
// that the interpolator would take is off by half a step of curvature, which shows in gm at Vdd
double end_slope(double h1, double h2, double d1, double d2) {
    double slope = ((2 * h1 + h2) * d1 - h1 * d2) / (h1 + h2);
    if ((slope > 0) != (d1 > 0) || d1 == 0)
        return 0;
    if ((d1 > 0) != (d2 > 0) && std::fabs(slope) > std::fabs(3 * d1))
        return 3 * d1;
    return slope;
}

const IdvgTable& checked(const IdvgTable& table) {
    check_table(table, "Id-Vg table of " + table.device);
    return table;
}

double left_slope(const IdvgTable& table) {
    const auto& x = table.vg;
    const auto& y = table.id;
    return end_slope(x[1] - x[0], x[2] - x[1], (y[1] - y[0]) / (x[1] - x[0]), (y[2] - y[1]) / (x[2] - x[1]));
}

double right_slope(const IdvgTable& table) {
    const auto& x = table.vg;
    const auto& y = table.id;
    std::size_t n = x.size() - 1;
    return end_slope(x[n] - x[n - 1], x[n - 1] - x[n - 2], (y[n] - y[n - 1]) / (x[n] - x[n - 1]),
                     (y[n - 1] - y[n - 2]) / (x[n - 1] - x[n - 2]));
}

}  // namespace

IdvgCurve::IdvgCurve(const IdvgTable& table)
    : device_(table.device),
      low_(checked(table).vg.front()),
      high_(table.vg.back()),
      curve_(std::vector<double>(table.vg), std::vector<double>(table.id), left_slope(table), right_slope(table)) {}

void IdvgCurve::check(double vg) const {
    if (!(vg >= low_ && vg <= high_))
        throw InputError("gate voltage " + formatted("%g", vg) + " V lies outside the Id-Vg table of " + device_ +
                         " (" + formatted("%g", low_) + " to " + formatted("%g", high_) + " V)");
}

double IdvgCurve::current(double vg) const {
    check(vg);
    return curve_(vg);
}

double IdvgCurve::gm(double vg) const {
    check(vg);
    return curve_.prime(vg);
}

Threshold extract_threshold(const IdvgTable& table) {
    check_table(table, "Id-Vg table of " + table.device);

    // Largest central-difference gm; the first of equal maxima
    Threshold threshold;
    std::size_t best = 0;
    for (std::size_t k = 1; k + 1 < table.vg.size(); ++k) {
        double gm = (table.id[k + 1] - table.id[k - 1]) / (table.vg[k + 1] - table.vg[k - 1]);
        if (gm > threshold.max_gm) {
            threshold.max_gm = gm;
            best = k;
        }
    }
    if (!(threshold.max_gm > 0))
        throw RunError("Id-Vg table of " + table.device + " has no point of positive gm");

    // Tangent at the maximum down to zero current
    threshold.vg_at_max_gm = table.vg[best];
    threshold.vth = table.vg[best] - table.id[best] / threshold.max_gm;
    return threshold;
}

std::vector<SensingBias> sensing_biases(const Threshold& threshold, const Device& device) {
    double near = threshold.vth + 0.1;
    if (!(near > 0) || !(near < device.nominal_vgs))
        throw RunError(device.name + ": Vth + 0.1 V = " + formatted("%.4g", near) + " V is not between 0 and " +
                       formatted("%g", device.nominal_vgs) + " V");
    return {{"near_threshold", near},
            {"midpoint", 0.5 * (near + device.nominal_vgs)},
            {"nominal", device.nominal_vgs}};
}

double delta_id(const IdvgCurve& curve, const Device& device, double vs, double dv) {
    if (vs > device.nominal_vgs + 1e-12)
        throw InputError("sensing bias " + formatted("%g", vs) + " V of " + device.name + " lies above its nominal " +
                         formatted("%g", device.nominal_vgs) + " V");
    if (!(dv >= 0))
        throw InputError("threshold shift " + formatted("%g", dv) + " V must not be negative");
    return curve.current(vs) - curve.current(vs - dv);
}

std::string gate_series_source(const std::string& name, const std::string& outer, const std::string& inner,
                               const Device& device, double dv) {
    // V(outer) - V(inner) = dv puts an nfet's gate dv lower; the opposite sign puts a pfet's gate dv higher
    double value = device.pmos ? -dv : dv;
    return "V" + name + " " + outer + " " + inner + " dc " + spice::number(value) + "\n";
}

spice::Job idvg_job(const Settings& settings, const Device& device) {
    double sign = device.pmos ? -1.0 : 1.0;
    spice::Job job;
    job.name = "idvg." + device.name;
    job.template_name = "idvg.sp";
    job.fields = spice::simulation_fields(settings);
    job.fields.erase("VDD");
    job.fields["DEVICE"] = device.name;
    job.fields["W"] = spice::number(device.width_um);
    job.fields["L"] = spice::number(device.length_um);
    job.fields["VD"] = spice::number(sign * drain_bias);
    job.fields["VDS"] = spice::number(drain_bias);
    job.fields["VG_STOP"] = spice::number(device.nominal_vgs);
    job.fields["VG_STEP"] = spice::number(sweep_step);
    job.fields["VG_END"] = spice::number(sign * device.nominal_vgs);
    job.fields["VG_INCREMENT"] = spice::number(sign * sweep_step);
    job.sweeps = {"idvg.txt"};
    return job;
}

IdvgTable idvg_table(const spice::Result& result, const Device& device) {
    auto found = result.sweeps.find("idvg.txt");
    if (found == result.sweeps.end())
        throw RunError("Id-Vg run of " + device.name + " wrote no idvg.txt");
    IdvgTable table{device.name, found->second.column("vgate"), found->second.column("idrain")};
    std::size_t expected = static_cast<std::size_t>(std::lround(device.nominal_vgs / sweep_step)) + 1;
    if (table.vg.size() != expected)
        throw RunError("Id-Vg run of " + device.name + " gave " + std::to_string(table.vg.size()) +
                       " points where the sweep has " + std::to_string(expected));
    check_table(table, "Id-Vg run of " + device.name);
    return table;
}

std::string idvg_conditions(const Settings& settings, const Device& device) {
    return "corner=" + settings.corner + " temp=" + spice::number(settings.temp) + " model_entry=" +
           settings.model_entry + " reltol=" + spice::number(settings.reltol) + " gmin=" +
           spice::number(settings.gmin) + " method=" + settings.method + " vds=" + spice::number(drain_bias) +
           " step=" + spice::number(sweep_step) + " w=" + spice::number(device.width_um) +
           " l=" + spice::number(device.length_um);
}

std::string idvg_csv(const IdvgTable& table, const std::string& command, const std::string& conditions) {
    std::ostringstream out;
    out << "# Generated by `" << command << "`: " << table.device << "\n# conditions: " << conditions
        << "\nvg_v,id_a\n";
    for (std::size_t k = 0; k < table.vg.size(); ++k)
        out << formatted("%.6f", table.vg[k]) << "," << formatted("%.12e", table.id[k]) << "\n";
    return out.str();
}

IdvgTable read_idvg_csv(const std::filesystem::path& path, const Device& device, const Settings& settings) {
    if (!std::filesystem::exists(path))
        throw InputError("Id-Vg table " + path.string() + " is missing; `apex-drift idvg` writes it");
    auto columns = read_number_rows(path, "vg_v,id_a");
    IdvgTable table{device.name, columns.column(0), columns.column(1)};
    std::string conditions;
    const std::string prefix = "# conditions: ";
    for (const auto& comment : columns.comments)
        if (comment.rfind(prefix, 0) == 0)
            conditions = comment.substr(prefix.size());

    // A table made under other settings would map shifts at the wrong currents
    std::string wanted = idvg_conditions(settings, device);
    if (conditions != wanted)
        throw InputError(path.string() + " was made under '" + conditions + "', and these settings need '" + wanted +
                         "'; run apex-drift idvg again");
    check_table(table, path.string());

    // The full sweep in equal steps
    std::size_t expected = static_cast<std::size_t>(std::lround(device.nominal_vgs / sweep_step)) + 1;
    if (table.vg.size() != expected)
        throw InputError(path.string() + ": " + std::to_string(table.vg.size()) + " points where the sweep from 0 to " +
                         formatted("%g", device.nominal_vgs) + " V has " + std::to_string(expected));
    for (std::size_t k = 0; k < table.vg.size(); ++k)
        if (std::fabs(table.vg[k] - static_cast<double>(k) * sweep_step) > 1e-9)
            throw InputError(path.string() + ": point " + std::to_string(k) + " is not at " +
                             formatted("%g", static_cast<double>(k) * sweep_step) + " V");
    return table;
}

std::filesystem::path idvg_folder(const Settings& settings) {
    return std::filesystem::path("build/idvg") / settings.corner;
}

}  // namespace apex::device

namespace apex::device {

namespace {

constexpr double gm_step = 1e-3;

std::string circuit(const std::string& tag, const Device& device, double vg, const std::string& series) {
    double sign = device.pmos ? -1.0 : 1.0;
    std::string gate = series.empty() ? "g" + tag : "gi" + tag;
    std::string out = "Vd" + tag + " d" + tag + " 0 " + spice::number(sign * drain_bias) + "\n" + "Vg" + tag + " g" +
                      tag + " 0 " + spice::number(sign * vg) + "\n" + series;
    out += "X" + tag + " d" + tag + " " + gate + " 0 0 " + device.name + " w=" + spice::number(device.width_um) +
           " l=" + spice::number(device.length_um) + "\n";
    return out;
}

}  // namespace

double percent_error(double value, double reference) {
    if (!std::isfinite(value) || !std::isfinite(reference) || reference == 0)
        throw RunError("a percent error needs finite values and a reference other than zero");
    return std::fabs(value - reference) / std::fabs(reference) * 100;
}

spice::Job device_bias_job(const Settings& settings, const std::string& name, const std::string& title) {
    spice::Job job;
    job.name = name;
    job.template_name = "device_bias.sp";
    job.fields = spice::simulation_fields(settings);
    job.fields.erase("VDD");
    job.fields["TITLE"] = title;
    return job;
}

spice::Job guard_job(const Settings& settings, const std::vector<GuardPoint>& points, double dv) {
    spice::Job job = device_bias_job(settings, "mcf_guards", "Id-Vg mapping against direct runs");

    // One isolated circuit per current: plain, shifted by a gate-series source, and a millivolt either side
    std::string circuits, prints;
    auto add = [&](const std::string& tag, const std::string& text) {
        circuits += text;
        prints += "let id" + tag + " = abs(i(vd" + tag + "))\nprint id" + tag + "\n";
        job.measures.push_back("id" + tag);
    };
    for (std::size_t k = 0; k < points.size(); ++k) {
        const GuardPoint& point = points[k];
        const Device& device = find_device(point.device);
        std::string tag = "_" + std::to_string(k);
        add(tag + "_plain", circuit(tag + "_plain", device, point.vs, ""));
        add(tag + "_shift", circuit(tag + "_shift", device, point.vs,
                                    gate_series_source("shift" + tag, "g" + tag + "_shift", "gi" + tag + "_shift",
                                                       device, dv)));
        if (point.has_gm) {
            add(tag + "_up", circuit(tag + "_up", device, point.vs + gm_step, ""));
            add(tag + "_down", circuit(tag + "_down", device, point.vs - gm_step, ""));
        }
    }
    job.fields["DEVICES"] = circuits;
    job.fields["POINTS"] = "op\n" + prints;
    return job;
}

void read_guard_result(const spice::Result& result, std::vector<GuardPoint>& points) {
    for (std::size_t k = 0; k < points.size(); ++k) {
        std::string tag = "id_" + std::to_string(k);
        GuardPoint& point = points[k];
        point.direct_id = result.at(tag + "_plain");
        point.direct_delta = result.at(tag + "_plain") - result.at(tag + "_shift");
        if (point.has_gm)
            point.direct_gm = (result.at(tag + "_up") - result.at(tag + "_down")) / (2 * gm_step);
    }
}

}  // namespace apex::device
