// Commands of the devices
#include "cli/commands.h"

#include "cli/common.h"
#include "common/error.h"
#include "common/files.h"
#include "device/idvg.h"
#include "spice/runner.h"

#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

namespace apex::cli {

namespace {

std::vector<const device::Device*> device_list(const Arguments& arguments) {
    std::vector<const device::Device*> list;
    auto found = arguments.options.find("--devices");
    if (found == arguments.options.end()) {
        for (const auto& known : device::devices())
            list.push_back(&known);
        return list;
    }
    std::istringstream in(found->second);
    for (std::string name; std::getline(in, name, ',');) {
        if (name.rfind("sky130_fd_pr__", 0) != 0)
            name = "sky130_fd_pr__" + name;
        list.push_back(&device::find_device(name));
    }
    if (list.empty())
        throw InputError("--devices names no device");
    return list;
}

}  // namespace

int command_idvg(const Arguments& arguments) {
    Settings settings = settings_from(arguments);
    auto list = device_list(arguments);
    settings.model_lib();

    std::vector<spice::Job> jobs;
    for (const auto* known : list)
        jobs.push_back(device::idvg_job(settings, *known));
    spice::Runner runner(runner_options(settings));
    auto results = runner.run(jobs);

    auto folder = device::idvg_folder(settings);
    std::string version = spice::ngspice_version();
    version.erase(0, version.find_first_not_of("* "));
    version = version.substr(0, version.find(" :"));
    std::ostringstream report;
    report << "# Id-Vg tables at " << settings.corner << ", " << spice::number(settings.temp) << " C\n\n"
           << "Written by `" << arguments.line << "` at commit " << source_commit() << " with " << version
           << ". Each table sweeps |Vg| from 0 to the nominal |Vgs| in " << spice::number(device::idvg_step * 1e3)
           << " mV steps at |Vds| = " << spice::number(device::idvg_vds) << " V. Vth is "
           << "extrapolated to zero current along the tangent at the point of maximum gm. Currents are in uA "
           << "and gm in uS.\n\n"
           << "| Device | W/L (um) | Vth (V) | Bias | Vg (V) | Id | gm | gm at Vdd |\n"
           << "| --- | --- | --- | --- | --- | --- | --- | --- |\n";
    for (std::size_t k = 0; k < list.size(); ++k) {
        const auto& known = *list[k];
        auto table = device::idvg_table(results[k], known);
        write_atomic(folder / (known.name + ".csv"),
                     device::idvg_csv(table, arguments.line, device::idvg_conditions(settings, known)));
        device::IdvgCurve curve(table);
        auto threshold = device::extract_threshold(table);
        double gm_vdd = curve.gm(known.nominal_vgs);
        for (const auto& bias : device::sensing_biases(threshold, known)) {
            char row[400];
            std::snprintf(row, sizeof row, "| %s | %g/%g | %.4f | %s | %.4f | %.4f | %.3f | %.3f |\n",
                          known.name.c_str(), known.width_um, known.length_um, threshold.vth, bias.name.c_str(),
                          bias.vg, curve.current(bias.vg) * 1e6, curve.gm(bias.vg) * 1e6, gm_vdd * 1e6);
            report << row;
        }
        std::printf("idvg: %s Vth %.4f V, gm max %.3f uS at %.3f V\n", known.name.c_str(), threshold.vth,
                    threshold.max_gm * 1e6, threshold.vg_at_max_gm);
    }
    // A partial run leaves the report of the last full one alone
    if (list.size() == device::devices().size()) {
        write_atomic("build/idvg/report.md", report.str());
        std::printf("idvg: %zu tables in %s, report build/idvg/report.md\n", list.size(), folder.string().c_str());
    } else {
        std::printf("idvg: %zu of %zu tables in %s; the report is written by a run of all six\n", list.size(),
                    device::devices().size(), folder.string().c_str());
    }
    return 0;
}

int command_delta_id(const Arguments& arguments) {
    Settings settings = settings_from(arguments);
    if (arguments.positional.size() != 1)
        throw InputError("delta-id takes one device name");
    std::string name = arguments.positional[0];
    if (name.rfind("sky130_fd_pr__", 0) != 0)
        name = "sky130_fd_pr__" + name;
    const auto& known = device::find_device(name);
    auto bias = arguments.options.find("--bias");
    auto shift = arguments.options.find("--shift");
    if (bias == arguments.options.end() || shift == arguments.options.end())
        throw InputError("delta-id needs --bias V and --shift V");
    double vs = number_option("--bias", bias->second);
    double dv = number_option("--shift", shift->second);
    if (vs > known.nominal_vgs)
        throw InputError("sensing bias " + bias->second + " V of " + known.name + " lies above its nominal " +
                         spice::number(known.nominal_vgs) + " V");
    auto table = device::read_idvg_csv(device::idvg_folder(settings) / (known.name + ".csv"), known, settings);
    device::IdvgCurve curve(table);
    std::printf("%s at %g V: Id %.6g A, gm %.6g S, a shift of %g V takes %.6g A\n", known.name.c_str(), vs,
                curve.current(vs), curve.gm(vs), dv, device::delta_id(curve, known, vs, dv));
    return 0;
}

}  // namespace apex::cli
