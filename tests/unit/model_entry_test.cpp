// Model entry equivalence
#include "common/error.h"
#include "common/files.h"
#include "common/settings.h"
#include "device/devices.h"
#include "spice/fields.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>

namespace {

using namespace apex;

// Gate biases as shares of each device's nominal |Vgs|
const double shares[] = {1.0 / 3.0, 2.0 / 3.0, 1.0};

spice::Job bias_job(const Settings& settings) {
    spice::Job job;
    job.name = "model_entry." + settings.model_entry;
    job.template_name = "device_bias.sp";
    job.fields = spice::simulation_fields(settings);
    job.fields["TITLE"] = "model entry " + settings.model_entry;
    job.fields.erase("VDD");

    // Source and bulk at ground; a pfet sees negative drain and gate
    std::string lines, points;
    for (std::size_t k = 0; k < device::devices().size(); ++k) {
        const auto& device = device::devices()[k];
        std::string index = std::to_string(k);
        double sign = device.pmos ? -1.0 : 1.0;
        lines += "Vd" + index + " d" + index + " 0 " + spice::number(0.1 * sign) + "\n";
        lines += "Vg" + index + " g" + index + " 0 0\n";
        lines += "X" + index + " d" + index + " g" + index + " 0 0 " + device.name + " w=" +
                 spice::number(device.width_um) + " l=" + spice::number(device.length_um) + "\n";
    }
    for (std::size_t b = 0; b < 3; ++b) {
        for (std::size_t k = 0; k < device::devices().size(); ++k) {
            const auto& device = device::devices()[k];
            double sign = device.pmos ? -1.0 : 1.0;
            points += "alter vg" + std::to_string(k) + " dc = " +
                      spice::number(sign * shares[b] * device.nominal_vgs) + "\n";
        }
        points += "op\n";
        for (std::size_t k = 0; k < device::devices().size(); ++k) {
            std::string name = "id_" + std::to_string(k) + "_" + std::to_string(b);
            points += "let " + name + " = abs(i(vd" + std::to_string(k) + "))\nprint " + name + "\n";
            job.measures.push_back(name);
        }
        points += "destroy all\n";
    }
    job.fields["DEVICES"] = lines;
    job.fields["POINTS"] = points;
    return job;
}

}  // namespace

TEST(ModelEntry, ContinuousAndCombinedGiveEqualCurrents) {
    std::printf("model entry: six devices at three biases through both entries\n");
    Settings continuous;
    Settings combined;
    combined.model_entry = "combined";

    // Both runs simulate; neither is taken from the cache
    spice::RunnerOptions options;
    options.jobs = 2;
    options.use_cache = false;
    spice::Runner runner(options);
    auto results = runner.run({bias_job(continuous), bias_job(combined)});
    ASSERT_EQ(runner.simulations(), 2);

    for (std::size_t k = 0; k < device::devices().size(); ++k) {
        for (std::size_t b = 0; b < 3; ++b) {
            std::string name = "id_" + std::to_string(k) + "_" + std::to_string(b);
            double a = results[0].at(name), c = results[1].at(name);
            std::printf("  %-30s %.3f x nominal: %.9e A and %.9e A\n", device::devices()[k].name.c_str(), shares[b],
                        a, c);
            EXPECT_GT(a, 0.0) << name;
            EXPECT_LE(std::fabs(a - c), 1e-9 * std::fabs(a)) << name;
        }
    }
}

TEST(ModelEntry, CornerSectionGivesTheEntrysCurrents) {
    std::printf("model entry: six devices at three biases through each entry and its corner's section alone, every "
                "corner\n");
    spice::RunnerOptions options;
    options.use_cache = false;
    spice::Runner runner(options);
    std::vector<spice::Job> jobs;
    std::vector<std::string> names;
    for (const char* entry : {"continuous", "combined"})
        for (const char* corner : {"tt", "ss", "ff", "sf", "fs"}) {
            Settings settings;
            settings.model_entry = entry;
            settings.corner = corner;
            auto section = spice::corner_section(settings);
            std::string text = read_file(section);
            EXPECT_NE(text.find(".lib " + std::string(corner)), std::string::npos) << section;
            EXPECT_EQ(text.find(".lib " + std::string(std::string(corner) == "tt" ? "ss" : "tt") + "\n"),
                      std::string::npos)
                << section;
            auto whole = bias_job(settings);
            whole.name = std::string("model_entry.") + entry + "." + corner;
            auto alone = whole;
            alone.name += ".section";
            alone.fields["MODEL_LIB"] = section.string();
            jobs.push_back(whole);
            jobs.push_back(alone);
            names.push_back(std::string(entry) + " " + corner);
        }
    auto results = runner.run(jobs);
    for (std::size_t n = 0; n < names.size(); ++n) {
        std::printf("  %s: %s at nominal, %.9e A\n", names[n].c_str(), device::devices()[0].name.c_str(),
                    results[2 * n].at("id_0_2"));
        for (std::size_t k = 0; k < device::devices().size(); ++k)
            for (std::size_t b = 0; b < 3; ++b) {
                std::string name = "id_" + std::to_string(k) + "_" + std::to_string(b);
                EXPECT_EQ(results[2 * n].at(name), results[2 * n + 1].at(name)) << names[n] << " " << name;
            }
    }

    std::printf("two entries never share a copy, and an entry without the corner's section is refused\n");
    Settings continuous, combined;
    combined.model_entry = "combined";
    EXPECT_NE(spice::corner_section(continuous), spice::corner_section(combined));
    continuous.corner = "nokit";
    EXPECT_THROW(spice::corner_section(continuous), InputError);
}
