// Defect laws, traces and MCF
#include "common/csv.h"
#include "common/error.h"
#include "common/files.h"
#include "common/settings.h"
#include "defect/cases.h"
#include "defect/fit.h"
#include "defect/laws.h"
#include "defect/mcf.h"
#include "defect/measure.h"
#include "defect/traces.h"
#include "defect/width.h"
#include "idvg_support.h"

#include <gtest/gtest.h>

#include <boost/random/exponential_distribution.hpp>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <unistd.h>

namespace {

using namespace apex;
using namespace apex::defect;

std::filesystem::path temporary_folder(const std::string& name) {
    auto folder = std::filesystem::temp_directory_path() / ("apex-drift-" + name + "-" + std::to_string(::getpid()));
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

using device::testing::synthetic_table;

// What the fit reads of a case drawn in memory, as the MCF stage would have written it
FitInput fit_input_of(const McfSettings& settings, const McfCase& entry, const device::IdvgTable& table,
                      const CaseResult& drawn) {
    FitInput input = fit_input_frame(settings, entry, table);
    for (const auto& instance : drawn.instances)
        for (std::size_t w = 0; w < instance.size(); ++w)
            input.mcf_a[w].push_back(instance[w].mcf_a);
    for (const auto& reading : drawn.readings) {
        input.noise_a.push_back(reading.noise_a);
        if (reading.two_level_step_a > 0)
            input.two_level_steps_a.push_back(reading.two_level_step_a);
    }
    return input;
}

std::vector<double> mcf_values(const std::vector<double>& trace) {
    std::vector<std::size_t> ends;
    for (std::size_t k = 0; k < trace.size(); ++k)
        ends.push_back(k);
    std::vector<double> out;
    for (const auto& extremes : mcf_at(trace, ends))
        out.push_back(extremes.mcf);
    return out;
}

}  // namespace

TEST(DefectMcf, EquationsOneToThreeOnHandTraces) {
    std::printf("CMAXC, CMINC and MCF after every sample of short traces, equal and unequal extremes both ways\n");
    auto extremes = mcf_at({2, 5, 1, 5, 3}, {0, 1, 2, 3, 4});
    EXPECT_EQ(extremes[4].cmaxc, 5);
    EXPECT_EQ(extremes[4].cminc, 1);
    EXPECT_EQ(extremes[4].mcf, 4);
    EXPECT_EQ(mcf_values({2, 5, 1, 5, 3}), (std::vector<double>{0, 3, 4, 4, 4}));

    // unequal extremes, the maximum first and then the minimum first
    EXPECT_EQ(mcf_values({3, 7, 4, 0.5}), (std::vector<double>{0, 4, 4, 6.5}));
    EXPECT_EQ(mcf_values({3, 0.5, 4, 7}), (std::vector<double>{0, 2.5, 3.5, 6.5}));
    // equal minima in both places
    EXPECT_EQ(mcf_values({1, 4, 1, 2}), (std::vector<double>{0, 3, 3, 3}));
    EXPECT_EQ(mcf_values({4, 1, 4, 1}), (std::vector<double>{0, 3, 3, 3}));

    std::printf("MCF is not the last sample less the first\n");
    EXPECT_EQ(mcf_at({3, 7, 4, 3.5}, {3})[0].mcf, 4);

    EXPECT_THROW(mcf_at({}, {0}), RunError);
    EXPECT_THROW(mcf_at({1, 2}, {2}), RunError);
    EXPECT_THROW(mcf_at({1, 2, 3}, {2, 1}), RunError);
}

TEST(DefectMcf, HandTraceFile) {
    std::printf("the committed hand trace gives 9.25 nA; a missing or garbled trace is refused\n");
    auto hand = read_hand_trace("tests/cases/mcf/hand_trace.csv");
    ASSERT_EQ(hand.i_na.size(), 11u);
    EXPECT_NEAR(mcf_at(hand.i_na, {10})[0].mcf, 9.25, 1e-12);

    auto folder = temporary_folder("hand-trace");
    EXPECT_THROW(read_hand_trace(folder / "none.csv"), InputError);
    std::ofstream(folder / "bad.csv") << "t_s,i_na\n0,1\n0.001,one\n";
    try {
        read_hand_trace(folder / "bad.csv");
        ADD_FAILURE() << "no InputError";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("bad.csv:3"), std::string::npos) << error.what();
    }
    std::ofstream(folder / "bad.csv") << "t_s,i_na\n0.001,1\n0.001,2\n";
    EXPECT_THROW(read_hand_trace(folder / "bad.csv"), InputError);
    std::ofstream(folder / "bad.csv") << "time,current\n0,1\n";
    EXPECT_THROW(read_hand_trace(folder / "bad.csv"), InputError);
    std::filesystem::remove_all(folder);
}

TEST(DefectLaws, ShiftAndCountLawsByHand) {
    std::printf("equation 5 at the lower mode's median and equation 6 at 10^mu_N, by hand\n");
    ShiftLaw law{0.8, -2.823909, 0.1, -2.073909, 0.25};
    // 0.8 * 0.5 + 0.2 * Phi(-3) = 0.4 + 0.2 * 0.0013499
    EXPECT_NEAR(law.cdf(std::pow(10.0, -2.823909)), 0.40027, 1e-5);
    EXPECT_EQ(law.cdf(0.0), 0.0);
    CountLaw count{10.37, 0.78, 1.84};
    EXPECT_NEAR(count.mean_active(std::pow(10.0, 0.78)), 10.37 / 2, 1e-12);
    // log10(50) = 1.69897, (1.69897 - 0.78) / 1.84 = 0.49944, Phi = 0.69128
    EXPECT_NEAR(count.mean_active(50), 10.37 * 0.69128, 1e-3);

    std::printf("K = 0 and K = 1 are legal and draw from one mode only\n");
    auto engine = stream(1, "test");
    ShiftLaw lower_only{1.0, -3, 0.1, -1, 0.1}, upper_only{0.0, -3, 0.1, -1, 0.1};
    lower_only.validate("test");
    upper_only.validate("test");
    for (int k = 0; k < 1000; ++k) {
        EXPECT_LT(lower_only.sample(engine), 1e-2);
        EXPECT_GT(upper_only.sample(engine), 1e-2);
    }

    std::printf("K past 0 to 1, a sigma of 0 or less and a negative count are refused\n");
    EXPECT_THROW((ShiftLaw{1.01, -3, 0.1, -2, 0.2}.validate("test")), InputError);
    EXPECT_THROW((ShiftLaw{-0.01, -3, 0.1, -2, 0.2}.validate("test")), InputError);
    EXPECT_THROW((ShiftLaw{0.5, -3, 0.0, -2, 0.2}.validate("test")), InputError);
    EXPECT_THROW((ShiftLaw{0.5, -3, 0.1, -2, -0.2}.validate("test")), InputError);
    EXPECT_THROW((CountLaw{-0.1, 1, 1}.validate("test")), InputError);
    EXPECT_THROW((CountLaw{10, 1, 0}.validate("test")), InputError);
    EXPECT_THROW(poisson(engine, -1.0), InputError);
    EXPECT_EQ(poisson(engine, 0.0), 0u);
}

TEST(DefectLaws, KolmogorovSmirnovByHand) {
    std::printf("KS distance of hand samples in both orders, and the critical value at 0.001 for 100,000\n");
    ShiftLaw law{1.0, -3, 0.1, -1, 0.1};
    EXPECT_NEAR(ks_distance({1e-3}, law), 0.5, 1e-12);
    // cdf values Phi(-1) = 0.158655 and Phi(1) = 0.841345; the largest gap is 0.841345 - 0.5
    double low = std::pow(10.0, -3.1), high = std::pow(10.0, -2.9);
    EXPECT_NEAR(ks_distance({low, high}, law), 0.341345, 1e-6);
    EXPECT_NEAR(ks_distance({high, low}, law), 0.341345, 1e-6);
    // sqrt(-ln(0.0005) / 2) / sqrt(100000)
    EXPECT_NEAR(ks_critical(100000, 0.001), 0.0061648, 1e-7);
    EXPECT_THROW(ks_distance({}, law), RunError);
    EXPECT_THROW(ks_critical(0, 0.001), RunError);
    EXPECT_THROW(ks_critical(10, 1.0), RunError);

    std::printf("draws of the law pass; draws with K forced to 0 fail by far\n");
    ShiftLaw real{0.8, -2.823909, 0.1, -2.073909, 0.25}, upper{0.0, -2.823909, 0.1, -2.073909, 0.25};
    auto engine = stream(20211, "guards/amplitude");
    std::vector<double> good(100000), bad(100000);
    for (auto& x : good)
        x = real.sample(engine);
    for (auto& x : bad)
        x = upper.sample(engine);
    EXPECT_LT(ks_distance(good, real) / ks_critical(good.size(), 0.001), 1.0);
    EXPECT_GT(ks_distance(bad, real) / ks_critical(bad.size(), 0.001), 10.0);
}

TEST(DefectTraces, FlipLawAgainstAnEventSimulation) {
    std::printf("one defect, tau = 3 samples: sampled changes against exponential dwells between the same instants\n");
    const double dt = 1e-3, tau = 3e-3;
    const std::size_t samples = 200001;
    Defect defect{1e-3, 1e-8, 0.4e-3, tau, false};

    // generator: changes per step after activation, and two steps apart
    auto engine = stream(5, "flip-law");
    auto states = occupancy(defect, dt, samples, engine);
    double differ = 0, differ_two = 0;
    for (std::size_t k = 2; k < samples; ++k) {
        differ += states[k] != states[k - 1];
        differ_two += states[k] != states[k - 2];
    }
    differ /= samples - 2;
    differ_two /= samples - 2;

    // event simulation: exponential dwells of mean tau from the change at activation
    auto events = stream(6, "flip-law-events");
    boost::random::exponential_distribution<double> dwell(1 / tau);
    std::vector<std::uint8_t> exact(samples, 0);
    bool state = !defect.occupied;
    double next = defect.activation_s + dwell(events);
    for (std::size_t k = 1; k < samples; ++k) {
        double t = k * dt;
        while (next <= t) {
            state = !state;
            next += dwell(events);
        }
        exact[k] = state;
    }
    double exact_differ = 0, exact_two = 0;
    for (std::size_t k = 2; k < samples; ++k) {
        exact_differ += exact[k] != exact[k - 1];
        exact_two += exact[k] != exact[k - 2];
    }
    exact_differ /= samples - 2;
    exact_two /= samples - 2;

    double p = flip_probability(dt, tau), p_two = flip_probability(2 * dt, tau);
    double sigma = std::sqrt(p * (1 - p) / samples);
    std::printf("  one step: law %.5f, generator %.5f, events %.5f; two steps: law %.5f, generator %.5f, events %.5f\n",
                p, differ, exact_differ, p_two, differ_two, exact_two);
    EXPECT_NEAR(p, 0.5 * (1 - std::exp(-2.0 / 3.0)), 1e-12);
    EXPECT_NEAR(differ, p, 5 * sigma);
    EXPECT_NEAR(exact_differ, p, 5 * sigma);
    EXPECT_NEAR(differ_two, p_two, 5 * sigma);
    EXPECT_NEAR(exact_two, p_two, 5 * sigma);

    std::printf("the first sample after activation, 0.6 ms after it, over 20,000 defects\n");
    double first_changed = 0, first_exact = 0;
    for (int d = 0; d < 20000; ++d) {
        auto own = stream(7, "first/" + std::to_string(d));
        auto list = changes(defect, dt, 3, own);
        first_changed += !list.empty() && list.front() == 1;

        // the sample shows the change at activation when an even count of dwells ends before it
        int count = 0;
        for (double t = defect.activation_s + dwell(events); t <= dt; t += dwell(events))
            ++count;
        first_exact += count % 2 == 0;
    }
    double expected = 1 - flip_probability(0.6e-3, tau);
    double spread = std::sqrt(expected * (1 - expected) / 20000);
    std::printf("  law %.4f, generator %.4f, events %.4f\n", expected, first_changed / 20000, first_exact / 20000);
    EXPECT_NEAR(first_changed / 20000, expected, 5 * spread);
    EXPECT_NEAR(first_exact / 20000, expected, 5 * spread);
    EXPECT_THROW(flip_probability(dt, 0.0), RunError);
}

TEST(DefectTraces, InstanceAloneEqualsItselfWithinItsCase) {
    std::printf("instance 2 drawn alone equals instance 2 of a 3-device and of a 5-device case\n");
    auto settings = read_mcf_cases("tests/cases/mcf/default.toml");
    settings.windows_s = {0.01, 0.1, 1};
    const McfCase* found = nullptr;
    for (const auto& entry : settings.cases)
        if (entry.device == "sky130_fd_pr__nfet_01v8" && entry.bias == "nominal")
            found = &entry;
    ASSERT_NE(found, nullptr);
    const McfCase entry = *found;
    auto table = synthetic_table();
    device::IdvgCurve curve(table);
    auto sensing = sensing_of(entry, table, curve);
    auto alone = window_results(settings, draw_instance(settings, entry, curve, sensing, 2));
    for (std::size_t devices : {3u, 5u}) {
        settings.devices = devices;
        auto whole = run_case(settings, entry, table);
        ASSERT_EQ(whole.instances.size(), devices);
        for (std::size_t w = 0; w < alone.size(); ++w) {
            EXPECT_EQ(whole.instances[2][w].mcf_a, alone[w].mcf_a);
            EXPECT_EQ(whole.instances[2][w].active, alone[w].active);
        }
    }
    std::printf("another seed gives another trace\n");
    settings.seed += 1;
    auto other = window_results(settings, draw_instance(settings, entry, curve, sensing, 2));
    EXPECT_NE(other.back().mcf_a, alone.back().mcf_a);
}

TEST(DefectCases, MissingOrGarbledCaseFileFails) {
    std::printf("the default case file reads 18 cases; missing, garbled and out-of-range files are refused\n");
    auto settings = read_mcf_cases("tests/cases/mcf/default.toml");
    EXPECT_EQ(settings.cases.size(), 18u);
    EXPECT_EQ(settings.window_ends(), (std::vector<std::size_t>{10, 100, 1000, 10000, 50000}));

    auto folder = temporary_folder("mcf-cases");
    EXPECT_THROW(read_mcf_cases(folder / "none.toml"), InputError);
    std::string head = "devices = 5\nwindows_s = [0.01, 0.1]\nsampling_s = 0.001\nseed = 1\n";
    std::string entry = "[[case]]\ndevice = \"sky130_fd_pr__pfet_01v8\"\nbias = \"nominal\"\nK = 0.8\nmu_l = -2.8\n"
                        "sigma_l = 0.1\nmu_u = -2.1\nsigma_u = 0.25\nN0 = 10\nmu_N = 0.78\nsigma_N = 1.84\n"
                        "noise_share = 0.2\n";
    auto file = folder / "cases.toml";
    auto refused = [&](const std::string& text, const std::string& part) {
        std::ofstream(file, std::ios::trunc) << text;
        try {
            read_mcf_cases(file);
            ADD_FAILURE() << "no InputError for " << part;
        } catch (const InputError& error) {
            EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
        }
    };
    std::ofstream(file, std::ios::trunc) << head << entry;
    EXPECT_EQ(read_mcf_cases(file).cases.size(), 1u);

    auto with = [&](const std::string& from, const std::string& to) {
        std::string text = head + entry;
        text.replace(text.find(from), from.size(), to);
        return text;
    };
    refused(with("K = 0.8", "K = 1.2"), "K must lie from 0 to 1");
    refused(with("sigma_l = 0.1", "sigma_l = 0"), "sigma_l must be above 0");
    refused(with("N0 = 10", "N0 = -1"), "N0 must not be negative");
    refused(with("bias = \"nominal\"", "bias = \"high\""), "bias 'high'");
    refused(with("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nofet"), "unknown device");
    refused(with("mu_N = 0.78", "mu_n = 0.78"), "unknown key 'mu_n'");
    refused(with("windows_s = [0.01, 0.1]", "windows_s = [0.0105]"), "whole number of sampling periods");
    refused(with("windows_s = [0.01, 0.1]", "windows_s = [0.1, 0.01]"), "windows must rise");
    refused(head + entry + entry, "a second case");
    refused(with("K = 0.8", "K = = 0.8"), "cases.toml:");
    std::filesystem::remove_all(folder);
}

TEST(DefectCases, DevicesMayBeOneButNotZero) {
    std::printf("a case file of one device is read; one of no devices is refused\n");
    auto folder = temporary_folder("mcf-devices");
    auto file = folder / "cases.toml";
    auto write = [&](int devices) {
        std::ofstream(file, std::ios::trunc)
            << "devices = " << devices << "\nwindows_s = [0.01, 0.1]\nsampling_s = 0.001\nseed = 1\n[[case]]\n"
            << "device = \"sky130_fd_pr__pfet_01v8\"\nbias = \"nominal\"\nK = 0.8\nmu_l = -2.8\nsigma_l = 0.1\n"
            << "mu_u = -2.1\nsigma_u = 0.25\nN0 = 10\nmu_N = 0.78\nsigma_N = 1.84\nnoise_share = 0.2\n";
    };
    write(1);
    try {
        EXPECT_EQ(read_mcf_cases(file).devices, 1u);
    } catch (const InputError& error) {
        ADD_FAILURE() << "one device refused: " << error.what();
    }
    write(0);
    EXPECT_THROW(read_mcf_cases(file), InputError);
    std::filesystem::remove_all(folder);
}

TEST(DefectCases, DefaultsHoldTableOneAndTheDefaultLaw) {
    std::printf("the 18 default cases: Table I rows by bias, the default shift law by polarity, 500 devices\n");
    auto settings = read_mcf_cases("tests/cases/mcf/default.toml");
    EXPECT_EQ(settings.devices, 500u);
    EXPECT_EQ(settings.seed, 20211u);
    EXPECT_EQ(settings.sampling_s, 0.001);
    EXPECT_EQ(settings.windows_s, (std::vector<double>{0.01, 0.1, 1, 10, 50}));
    struct Row {
        const char* bias;
        double n0, mu, sigma;
    };
    const Row rows[] = {{"near_threshold", 9.77, 4.14, 2.93}, {"midpoint", 9.85, 1.59, 2.14}, {"nominal", 10.37, 0.78, 1.84}};
    // pMOS lower mode log10(1.5e-3) = -2.823909; nMOS lower by log10(3.2/1.1) = 0.463757
    EXPECT_NEAR(default_shift_law(true).mu_lower, -2.823909, 1e-6);
    EXPECT_NEAR(default_shift_law(false).mu_lower, -3.287666, 1e-6);
    EXPECT_NEAR(default_shift_law(false).mu_upper, -2.537666, 1e-6);
    for (const auto& entry : settings.cases) {
        bool pmos = device::find_device(entry.device).pmos;
        auto law = default_shift_law(pmos);
        EXPECT_EQ(entry.shift.k, 0.8) << entry.device;
        EXPECT_NEAR(entry.shift.mu_lower, law.mu_lower, 1e-6) << entry.device;
        EXPECT_NEAR(entry.shift.mu_upper, law.mu_upper, 1e-6) << entry.device;
        EXPECT_EQ(entry.shift.sigma_lower, 0.1);
        EXPECT_EQ(entry.shift.sigma_upper, 0.25);
        EXPECT_EQ(entry.noise_share, 0.2);
        int found = 0;
        for (const auto& row : rows) {
            if (entry.bias == row.bias) {
                ++found;
                EXPECT_EQ(entry.count.n0, row.n0);
                EXPECT_EQ(entry.count.mu_n, row.mu);
                EXPECT_EQ(entry.count.sigma_n, row.sigma);
            }
        }
        EXPECT_EQ(found, 1) << entry.bias;
    }
}

TEST(DefectTraces, NoiseActiveCountAndGapByHand) {
    auto settings = read_mcf_cases("tests/cases/mcf/default.toml");
    settings.windows_s = {0.01, 0.1, 1};
    McfCase entry = settings.cases[2];  // nfet_01v8 at nominal
    ASSERT_EQ(entry.device, "sky130_fd_pr__nfet_01v8");
    ASSERT_EQ(entry.bias, "nominal");
    auto table = synthetic_table();
    device::IdvgCurve curve(table);

    std::printf("noise sigma is 0.2 gm 10^mu_l at the sensing bias, within 1 %%\n");
    auto sensing = sensing_of(entry, table, curve);
    EXPECT_NEAR(sensing.noise_a, 0.2 * curve.gm(sensing.vs) * std::pow(10.0, entry.shift.mu_lower),
                0.01 * sensing.noise_a);

    std::printf("with N0 = 0, the mean MCF of 11 samples is 3.173 sigma, the mean range of 11 normals\n");
    McfCase quiet = entry;
    quiet.count.n0 = 0;
    double range = 0;
    for (std::size_t i = 0; i < 4000; ++i)
        range += window_results(settings, draw_instance(settings, quiet, curve, sensing, i))[0].mcf_a;
    EXPECT_NEAR(range / 4000 / sensing.noise_a, 3.173, 0.05);

    std::printf("over 4000 devices the drawn active count of each window is within 5 sigma of equation 6\n");
    std::vector<double> active(settings.windows_s.size(), 0.0);
    for (std::size_t i = 0; i < 4000; ++i) {
        auto results = window_results(settings, draw_instance(settings, entry, curve, sensing, i));
        for (std::size_t w = 0; w < results.size(); ++w)
            active[w] += results[w].active;
    }
    for (std::size_t w = 0; w < active.size(); ++w) {
        double mean = entry.count.mean_active(settings.windows_s[w]);
        EXPECT_NEAR(active[w] / 4000, mean, 5 * std::sqrt(mean / 4000)) << settings.windows_s[w];
    }

    std::printf("one fast defect with no noise: its step is the MCF once active, and it counts only once active\n");
    McfCase single = entry;
    single.noise_share = 0;
    single.count = CountLaw{1.0, -2.0, 0.3};  // active near 10 ms, dwell near 1 ms
    sensing = sensing_of(single, table, curve);
    int checked = 0;
    for (std::size_t i = 0; i < 200 && checked < 5; ++i) {
        auto instance = draw_instance(settings, single, curve, sensing, i);
        if (instance.defects.size() != 1)
            continue;
        const Defect& defect = instance.defects[0];
        auto results = window_results(settings, instance);
        for (std::size_t w = 0; w < results.size(); ++w) {
            if (defect.activation_s > settings.windows_s[w]) {
                EXPECT_EQ(results[w].active, 0u);
                EXPECT_EQ(results[w].step_sum_a, 0.0);
            } else {
                EXPECT_EQ(results[w].active, 1u);
                EXPECT_EQ(results[w].step_sum_a, defect.step_a);
            }
        }
        // at 1 s the fast defect has shown both states
        EXPECT_NEAR(results.back().step_sum_a - results.back().mcf_a, 0.0, 1e-6 * defect.step_a);
        double lowest = *std::min_element(instance.trace_a.begin(), instance.trace_a.end());
        EXPECT_NEAR(lowest, sensing.current_a - defect.step_a, 1e-6 * defect.step_a);
        ++checked;
    }
    EXPECT_EQ(checked, 5);
}

TEST(DefectTraces, FlipLawAtTheEdgesOfActivation) {
    std::printf("activation before the first sample, on a sample, past the trace, and a dwell far below a sample\n");
    const double dt = 1e-3;
    auto share_changed_at = [&](const Defect& defect, std::size_t index, std::size_t samples) {
        int changed = 0;
        for (int d = 0; d < 20000; ++d) {
            auto engine = stream(9, "edges/" + std::to_string(d));
            auto list = changes(defect, dt, samples, engine);
            changed += !list.empty() && list.front() == index;
        }
        return changed / 20000.0;
    };
    double spread = 5 * std::sqrt(0.25 / 20000);

    // a on a sample: the change at that very sample always shows
    EXPECT_NEAR(share_changed_at(Defect{1e-3, 1e-8, 2e-3, 2e-4, false}, 2, 5), 1.0, 1e-12);
    // dwell of 0.1 us: the first sample after activation shows the change half the time
    EXPECT_NEAR(share_changed_at(Defect{1e-3, 1e-8, 0.5e-3, 1e-7, false}, 1, 5), 0.5, spread);

    std::printf("past the trace there is no change; far below a sample every step flips half the time\n");
    auto engine = stream(9, "edges/late");
    EXPECT_TRUE(changes(Defect{1e-3, 1e-8, 100.0, 10.0, true}, dt, 1000, engine).empty());
    auto states = occupancy(Defect{1e-3, 1e-8, 1e-6, 1e-7, false}, dt, 100001, engine);
    double differ = 0;
    for (std::size_t k = 2; k < states.size(); ++k)
        differ += states[k] != states[k - 1];
    EXPECT_NEAR(differ / (states.size() - 2), 0.5, 5 * std::sqrt(0.25 / 100000));
}

TEST(DefectTraces, DefectsDoNotDependOnTheWindows) {
    std::printf("an instance drawn for a 10 ms trace has the defects and first samples of the 50 s one\n");
    auto settings = read_mcf_cases("tests/cases/mcf/default.toml");
    McfCase entry = settings.cases[2];
    auto table = synthetic_table();
    device::IdvgCurve curve(table);
    auto sensing = sensing_of(entry, table, curve);
    settings.windows_s = {0.01, 1};
    auto longer = draw_instance(settings, entry, curve, sensing, 7);
    settings.windows_s = {0.01};
    auto shorter = draw_instance(settings, entry, curve, sensing, 7);
    ASSERT_EQ(longer.defects.size(), shorter.defects.size());
    ASSERT_GT(longer.defects.size(), 2u);
    for (std::size_t d = 0; d < longer.defects.size(); ++d) {
        EXPECT_EQ(longer.defects[d].shift_v, shorter.defects[d].shift_v);
        EXPECT_EQ(longer.defects[d].activation_s, shorter.defects[d].activation_s);
    }
    for (std::size_t k = 0; k < shorter.trace_a.size(); ++k)
        EXPECT_EQ(longer.trace_a[k], shorter.trace_a[k]) << k;
}

TEST(DefectFit, NoiseSigmaOfEveryDefaultLaw) {
    std::printf("the noise read from 60 whole traces of every default case, within 5 %% of the drawn sigma\n");
    auto settings = read_mcf_cases("tests/cases/mcf/default.toml");
    for (const auto& entry : settings.cases) {
        const auto& known = device::find_device(entry.device);
        auto table = synthetic_table(known.name, known.nominal_vgs);
        device::IdvgCurve curve(table);
        auto sensing = sensing_of(entry, table, curve);
        std::vector<double> estimates;
        for (std::size_t i = 0; i < 60; ++i)
            estimates.push_back(read_trace(draw_instance(settings, entry, curve, sensing, i)).noise_a);
        double estimate = case_noise_sigma(estimates);
        std::printf("  %s %s: drawn %.4g A, read %.4g A\n", entry.device.c_str(), entry.bias.c_str(), sensing.noise_a,
                    estimate);
        EXPECT_NEAR(estimate, sensing.noise_a, 0.05 * sensing.noise_a) << entry.device << " " << entry.bias;
    }
    EXPECT_THROW(noise_sigma({1.0, 2.0}), RunError);
    EXPECT_THROW(case_noise_sigma({}), RunError);
}

TEST(DefectFit, ResampledWidthAgainstTheClosedForm) {
    std::printf("the resampled width against 1.96 sqrt(2 / (Nt X)) at Nt = 10 for 40 and 1000 devices\n");
    for (std::size_t devices : {40u, 1000u}) {
        double width = resampled_width(10, devices, 1000, 20211);
        double closed = 1.96 * std::sqrt(2.0 / (10.0 * static_cast<double>(devices)));
        std::printf("  %zu devices: resampled %.2f %%, closed form %.2f %%\n", devices, width * 100, closed * 100);
        EXPECT_NEAR(width, closed, 0.01);
    }
    EXPECT_THROW(resampled_width(0, 40, 1000, 1), RunError);
    EXPECT_THROW(resampled_width(10, 0, 1000, 1), RunError);
    EXPECT_THROW(resampled_width(10, 40, 10, 1), RunError);
}

TEST(DefectFit, DistanceCdfAndQuantilesByHand) {
    std::printf("Cramer-von Mises on four points by hand: 1/48 + 0.0075 = 0.0283333\n");
    EXPECT_NEAR(cramer_von_mises({0.1, 0.3, 0.6, 0.9}, {1, 2, 3, 4}), 1.0 / 48 + 0.0075, 1e-12);
    EXPECT_THROW(cramer_von_mises({}, {}), RunError);
    EXPECT_THROW(cramer_von_mises({0.5}, {1, 2}), RunError);

    std::printf("three tied points share the mean of 1/8, 3/8 and 5/8; the fourth keeps 7/8\n");
    auto tied = empirical_cdf({0, 0, 0, 1});
    EXPECT_EQ(tied, (std::vector<double>{0.375, 0.375, 0.375, 0.875}));
    EXPECT_NEAR(cramer_von_mises({0.375, 0.375, 0.375, 0.875}, {0, 0, 0, 1}), 1.0 / 48, 1e-12);
    EXPECT_THROW(empirical_cdf({}), RunError);
    EXPECT_THROW(empirical_cdf({1, 0}), RunError);

    std::printf("model cdf between order statistics, at a block of equal draws, and at and past both ends\n");
    std::vector<double> model = {1, 2, 3, 4};
    EXPECT_NEAR(model_cdf(model, 2.5), 0.5, 1e-12);
    EXPECT_NEAR(model_cdf(model, 1.0), 0.125, 1e-12);
    EXPECT_EQ(model_cdf(model, 0.5), 0.0);
    EXPECT_NEAR(model_cdf(model, 4.0), 0.875, 1e-12);
    EXPECT_EQ(model_cdf(model, 4.5), 1.0);
    EXPECT_NEAR(model_cdf({0, 0, 1, 2}, 0.0), 0.25, 1e-12);
    EXPECT_NEAR(model_cdf({0, 0, 0, 0}, 0.0), 0.5, 1e-12);
    EXPECT_THROW(model_cdf({}, 1.0), RunError);

    std::printf("Poisson quantiles at a mean of 1: cdf 0.3679 at 0 and 0.7358 at 1\n");
    EXPECT_EQ(poisson_quantile(0.30, 1.0), 0u);
    EXPECT_EQ(poisson_quantile(0.50, 1.0), 1u);
    EXPECT_EQ(poisson_quantile(0.80, 1.0), 2u);
    EXPECT_EQ(poisson_quantile(0.99, 0.0), 0u);

    std::printf("window range: one instant of one level is no range; two single instants 3 apart are 3\n");
    EXPECT_EQ(window_range({0.0}, {1}, {0.7}, {0.2}, 1.0), 0.0);
    EXPECT_NEAR(window_range({0.0, -3.0}, {1, 1}, {0.5, 0.5}, {0.5, 0.5}, 1.0), 3.0, 1e-12);
    EXPECT_THROW(window_range({}, {}, {}, {}, 1.0), RunError);
}

TEST(DefectFit, ThreeFastEqualDefectsInTenSamples) {
    std::printf("model range of three fast equal defects over 10 samples with no noise: 2.47 steps\n");
    double sum = 0;
    const int draws = 20000;
    for (int m = 0; m < draws; ++m) {
        std::vector<Defect> defects(3, Defect{1e-3, 1.0, 1e-9, 1e-10, false});
        std::vector<Engine> engines;
        for (int d = 0; d < 3; ++d) {
            auto start = stream(3, "three/" + std::to_string(m) + "/" + std::to_string(d));
            defects[d].occupied = uniform(start) < 0.5;
            engines.push_back(stream(4, "three/" + std::to_string(m) + "/" + std::to_string(d)));
        }
        sum += model_range(defects, 1e-3, 10, 0.0, engines, static_cast<std::uint64_t>(m));
    }
    std::printf("  mean %.4f steps\n", sum / draws);
    EXPECT_NEAR(sum / draws, 2.47, 0.05);
}

TEST(DefectFit, RecoversASmallCaseDrawnByTheGenerator) {
    std::printf("200 devices drawn by the generator, fitted back: counts within 15 %%, for K = 0.8 and K = 0\n");
    auto settings = read_mcf_cases("tests/cases/mcf/default.toml");
    settings.devices = 200;
    settings.windows_s = {0.1, 1, 10};
    for (double k : {0.8, 0.0}) {
        McfCase entry = settings.cases[8];  // pfet_01v8 at nominal
        ASSERT_EQ(entry.device, "sky130_fd_pr__pfet_01v8");
        entry.shift.k = k;
        entry.count = CountLaw{6.0, 0.0, 1.5};
        auto table = synthetic_table(entry.device, 1.8);
        auto drawn = run_case(settings, entry, table);

        auto input = fit_input_of(settings, entry, table, drawn);
        FitOptions options;
        options.model_samples = 500;
        options.outer_rounds = 2;
        auto result = fit_case(input, options);
        for (std::size_t w = 0; w < settings.windows_s.size(); ++w) {
            double truth = entry.count.mean_active(settings.windows_s[w]);
            std::printf("  K %.1f window %g s: true %.3f, recovered %.3f\n", k, settings.windows_s[w], truth,
                        result.counts[w]);
            EXPECT_NEAR(result.counts[w], truth, 0.15 * truth) << "K " << k << " window " << settings.windows_s[w];
        }
        EXPECT_GE(result.shift.k, 0.0);
        EXPECT_LE(result.shift.k, 1.0);
    }
}

TEST(DefectFit, PlannedModelMatchesTheGenerator) {
    std::printf("the fit's model at the true laws against 1000 generator devices, two-sample KS at 0.001, per window\n");
    auto settings = read_mcf_cases("tests/cases/mcf/default.toml");
    settings.devices = 1000;
    settings.windows_s = {0.01, 0.1, 1};
    McfCase entry = settings.cases[8];  // pfet_01v8 at nominal
    auto table = synthetic_table(entry.device, 1.8);
    auto drawn = run_case(settings, entry, table);

    auto input = fit_input_of(settings, entry, table, drawn);
    std::vector<double> counts;
    for (double window : settings.windows_s)
        counts.push_back(entry.count.mean_active(window));

    auto two_sample = [](std::vector<double> a, const std::vector<double>& b) {
        std::sort(a.begin(), a.end());
        double distance = 0;
        for (double x : a) {
            double fa = static_cast<double>(std::upper_bound(a.begin(), a.end(), x) - a.begin()) / a.size();
            double fb = static_cast<double>(std::upper_bound(b.begin(), b.end(), x) - b.begin()) / b.size();
            distance = std::max(distance, std::fabs(fa - fb));
        }
        double n = static_cast<double>(a.size()), m = static_cast<double>(b.size());
        return distance / (std::sqrt(-0.5 * std::log(0.0005)) * std::sqrt((n + m) / (n * m)));
    };
    auto model = model_mcf(input, counts, entry.shift, entry.count, drawn.sensing.noise_a);
    for (std::size_t w = 0; w < settings.windows_s.size(); ++w) {
        double ratio = two_sample(input.mcf_a[w], model[w]);
        std::printf("  window %g s: KS over critical %.3f\n", settings.windows_s[w], ratio);
        EXPECT_LT(ratio, 1.0) << settings.windows_s[w];
    }

    std::printf("the same model with 30 %% more defects fails at the longest window\n");
    for (auto& count : counts)
        count *= 1.3;
    auto more = model_mcf(input, counts, entry.shift, entry.count, drawn.sensing.noise_a);
    EXPECT_GT(two_sample(input.mcf_a.back(), more.back()), 1.0);
}

TEST(DefectFit, StartLawSpreadsCloseModesByAFifthOfADecade) {
    std::printf("40 two-level shifts from 1.5 mV: start mu_u raised to mu_l + 0.2 over 0.1 decade, kept over 0.6\n");
    auto settings = read_mcf_cases("tests/cases/mcf/default.toml");
    settings.windows_s = {0.01, 0.1, 1};
    McfCase entry = settings.cases[8];  // pfet_01v8 at nominal
    ASSERT_EQ(entry.device, "sky130_fd_pr__pfet_01v8");
    const auto& known = device::find_device(entry.device);
    auto table = synthetic_table(entry.device, known.nominal_vgs);
    device::IdvgCurve curve(table);

    // Find the sensing bias the fit uses
    double vs = 0;
    for (const auto& bias : device::sensing_biases(device::extract_threshold(table), known))
        if (bias.name == entry.bias)
            vs = bias.vg;
    ASSERT_GT(vs, 0.0);
    double step = device::delta_id(curve, known, vs, 1.5e-3);

    // Fit only the start values
    FitOptions options;
    options.model_samples = 20;
    options.outer_rounds = 0;
    auto start_of = [&](double decades) {
        FitInput input = fit_input_frame(settings, entry, table);
        for (std::size_t w = 0; w < input.mcf_a.size(); ++w)
            for (int d = 0; d < 10; ++d)
                input.mcf_a[w].push_back(step * (static_cast<double>(w) + 1 + 0.1 * d));
        input.noise_a.assign(10, 0.2 * step);
        for (int k = 0; k < 40; ++k)
            input.two_level_steps_a.push_back(
                device::delta_id(curve, known, vs, 1.5e-3 * std::pow(10.0, decades * k / 39)));
        return fit_case(input, options).start_shift;
    };

    // Check both sides of the 0.2 decade limit
    const double lowest = std::log10(1.5e-3);
    auto close = start_of(0.1);
    std::printf("  0.1 decade: mu_l %.6f, mu_u %.6f\n", close.mu_lower, close.mu_upper);
    EXPECT_NEAR(close.mu_lower, lowest + 0.1 * 8 / 39, 1e-9);
    EXPECT_EQ(close.mu_upper, close.mu_lower + 0.2);

    auto wide = start_of(0.6);
    std::printf("  0.6 decade: mu_l %.6f, mu_u %.6f\n", wide.mu_lower, wide.mu_upper);
    EXPECT_NEAR(wide.mu_lower, lowest + 0.6 * 8 / 39, 1e-9);
    EXPECT_NEAR(wide.mu_upper, lowest + 0.6 * 36 / 39, 1e-9);
    EXPECT_GT(wide.mu_upper, wide.mu_lower + 0.2);
}

namespace {

// Two devices of the first default case in two windows, and the stem of their files in a fresh folder
struct ReaderCase {
    McfSettings settings;
    McfCase entry;
    device::IdvgTable table;
    std::filesystem::path folder;
    std::string stem;
};

ReaderCase reader_case(const std::string& name) {
    ReaderCase out;
    out.settings = read_mcf_cases("tests/cases/mcf/default.toml");
    out.settings.devices = 2;
    out.settings.windows_s = {0.1, 1};
    out.entry = out.settings.cases.at(0);
    out.table = synthetic_table(out.entry.device, 1.8);
    out.folder = temporary_folder(name);
    out.stem = (out.folder / (out.entry.device + "." + out.entry.bias)).string();
    return out;
}

}  // namespace

TEST(DefectFit, SampleRowOfAnUnknownWindowIsRefused) {
    std::printf("a sample row whose window is none of the case file's is refused, just past the last window too\n");
    auto reader = reader_case("fit-window");
    const auto& settings = reader.settings;
    const auto& entry = reader.entry;
    const auto& table = reader.table;
    const auto& folder = reader.folder;
    const auto& stem = reader.stem;
    std::ofstream(stem + ".traces.csv") << "instance,noise_a,two_level_step_a\n0,1e-9,0\n1,1e-9,0\n";

    // Rows of the two windows read back; a third window, above and below the list, names its line
    auto samples = [&](const std::string& rows) {
        std::ofstream(stem + ".csv") << "instance,window_s,mcf_a,active,step_sum_a\n" << rows;
    };
    samples("0,0.1,1e-8,1,0\n1,0.1,2e-8,1,0\n0,1,3e-8,1,0\n1,1,4e-8,1,0\n");
    auto input = read_fit_input(folder, settings, entry, table);
    ASSERT_EQ(input.mcf_a.size(), 2u);
    EXPECT_EQ(input.mcf_a[1], (std::vector<double>{3e-8, 4e-8}));
    for (const char* window : {"10", "0.01"}) {
        samples(std::string("0,0.1,1e-8,1,0\n1,0.1,2e-8,1,0\n0,1,3e-8,1,0\n1,") + window + ",4e-8,1,0\n");
        try {
            read_fit_input(folder, settings, entry, table);
            ADD_FAILURE() << "window " << window << " was read";
        } catch (const InputError& error) {
            std::printf("  %s\n", error.what());
            EXPECT_NE(std::string(error.what()).find(".csv:5: window"), std::string::npos) << error.what();
            EXPECT_NE(std::string(error.what()).find("is not one of the case file's"), std::string::npos);
        }
    }
}

TEST(DefectFit, PrunedMasksGiveTheRangeOfAllMasks) {
    std::printf("pruned masks against every mask: the same range for 2000 draws of steps, active slots and sigma\n");
    Engine engine = stream(7, "prune");
    std::size_t kept = 0, all = 0;
    for (int trial = 0; trial < 200; ++trial) {
        // Masks of 10 slots with noise extremes; some share a high or a low, so that ties are met. Every other trial
        // holds enough masks for the table of all sets, and the others are searched.
        std::vector<MaskNoise> masks;
        double share = trial % 2 ? 0.3 : 0.6;
        for (std::uint64_t mask = 0; mask < 1024; ++mask) {
            if (uniform(engine) >= share)
                continue;
            float high = static_cast<float>(std::round(4 * normal(engine)) / 4);
            float low = std::min(high, static_cast<float>(std::round(-4 * std::fabs(normal(engine))) / 4));
            masks.push_back({mask, high, low});
        }
        auto pruned = prune_masks(masks);
        kept += pruned.tops.size() + pruned.bottoms.size();

        // The table of all sets keeps exactly what the search keeps
        auto searched = prune_masks_by_search(masks);
        auto sorted_masks = [](std::vector<MaskExtreme> list) {
            std::vector<std::pair<std::uint64_t, float>> out;
            for (const auto& entry : list)
                out.push_back({entry.mask, entry.value});
            std::sort(out.begin(), out.end());
            return out;
        };
        ASSERT_EQ(sorted_masks(pruned.tops), sorted_masks(searched.tops)) << "trial " << trial;
        ASSERT_EQ(sorted_masks(pruned.bottoms), sorted_masks(searched.bottoms)) << "trial " << trial;
        all += 2 * masks.size();
        for (int draw = 0; draw < 10; ++draw) {
            std::vector<double> steps(10);
            for (auto& step : steps)
                step = uniform(engine) < 0.2 ? 0.0 : uniform(engine);
            unsigned included = static_cast<unsigned>(11 * uniform(engine));
            double sigma = draw == 0 ? 0.0 : 2 * uniform(engine);
            std::uint64_t prefix = (std::uint64_t{1} << included) - 1;
            double top = -1e300, bottom = 1e300;
            for (const auto& entry : masks) {
                double level = 0;
                for (unsigned d = 0; d < 10; ++d)
                    if ((entry.mask & prefix) >> d & 1)
                        level -= steps[d];
                top = std::max(top, level + sigma * entry.high);
                bottom = std::min(bottom, level + sigma * entry.low);
            }
            ASSERT_NEAR(range_of_extremes(pruned, steps, included, sigma), top - bottom, 1e-12)
                << "trial " << trial << " draw " << draw;
        }
    }
    std::printf("  %zu of %zu extremes kept\n", kept, all);
    EXPECT_LT(kept, all / 2);

    std::printf("a mask within another and as high leaves out the other's high, whichever comes first, and in 17 "
                "slots as in 2\n");
    for (bool reversed : {false, true}) {
        for (std::uint64_t high_bit : {0ull, 1ull << 16}) {
            std::vector<MaskNoise> masks = {{0b01 | high_bit, 1.0f, -1.0f}, {0b11 | high_bit, 1.0f, -2.0f}};
            if (reversed)
                std::swap(masks[0], masks[1]);
            auto pruned = prune_masks(masks);
            ASSERT_EQ(pruned.tops.size(), 1u);
            EXPECT_EQ(pruned.tops[0].mask, 0b01 | high_bit);
            ASSERT_EQ(pruned.bottoms.size(), 1u);
            EXPECT_EQ(pruned.bottoms[0].mask, 0b11 | high_bit);
        }
    }
    std::printf("just higher, the larger mask's high stays\n");
    auto both = prune_masks({{0b01, 1.0f, -1.0f}, {0b11, std::nextafter(1.0f, 2.0f), -2.0f}});
    EXPECT_EQ(both.tops.size(), 2u);

    std::printf("no mask, or a sigma below 0, is refused\n");
    EXPECT_THROW(range_of_extremes({}, {1.0}, 1, 1.0), RunError);
    EXPECT_THROW(range_of_extremes(both, {1.0, 1.0}, 2, -1e-12), RunError);
}

namespace {

// A small case drawn by the generator: pfet_01v8 at nominal, 200 devices, three windows, and its fit's input
struct SmallCase {
    McfSettings settings;
    McfCase entry;
    device::IdvgTable table;
    CaseResult drawn;
    FitInput input;
};

SmallCase small_case() {
    SmallCase out;
    out.settings = read_mcf_cases("tests/cases/mcf/default.toml");
    out.settings.devices = 200;
    out.settings.windows_s = {0.1, 1, 10};
    out.entry = out.settings.cases[8];  // pfet_01v8 at nominal
    out.entry.count = CountLaw{6.0, 0.0, 1.5};
    out.table = synthetic_table(out.entry.device, 1.8);
    out.drawn = run_case(out.settings, out.entry, out.table);
    out.input = fit_input_of(out.settings, out.entry, out.table, out.drawn);
    return out;
}

}  // namespace

TEST(DefectFit, SeedScatterAgainstTheSpreadOfSeparateRuns) {
    std::printf("the seed scatter of a small case against the spread of ten fits with other model seeds, each window "
                "within a factor of 2\n");
    auto small = small_case();
    FitOptions options;
    options.model_samples = 500;
    options.outer_rounds = 2;
    std::vector<FitResult> runs;
    for (std::uint64_t seed = 1; seed <= 10; ++seed) {
        options.model_seed = seed;
        runs.push_back(fit_case(small.input, options));
        ASSERT_EQ(runs.back().count_scatter.size(), small.settings.windows_s.size());
    }
    for (std::size_t w = 0; w < small.settings.windows_s.size(); ++w) {
        double mean = 0, square = 0, scatter = 0, n = static_cast<double>(runs.size());
        for (const auto& run : runs) {
            mean += run.counts[w] / n;
            scatter += run.count_scatter[w] * run.count_scatter[w] / n;
        }
        for (const auto& run : runs)
            square += (run.counts[w] - mean) * (run.counts[w] - mean) / (n - 1);
        double ratio = std::sqrt(scatter / square);
        std::printf("  window %g s: spread of the fits %.4f, printed scatter %.4f (root mean square), ratio %.3f\n",
                    small.settings.windows_s[w], std::sqrt(square), std::sqrt(scatter), ratio);
        EXPECT_GT(ratio, 0.5) << small.settings.windows_s[w];
        EXPECT_LT(ratio, 2.0) << small.settings.windows_s[w];
    }

    std::printf("no refit gives no scatter\n");
    options.scatter_replicates = 0;
    EXPECT_TRUE(fit_case(small.input, options).count_scatter.empty());
}

TEST(DefectFit, FittedNoiseSigmaOnTheGenerator) {
    std::printf("the noise sigma fitted on a small case drawn by the generator, within 5 %% of the drawn one\n");
    auto small = small_case();
    FitOptions options;
    options.model_samples = 500;
    options.outer_rounds = 2;
    options.scatter_replicates = 0;
    options.fit_noise = true;
    auto result = fit_case(small.input, options);
    std::printf("  drawn %.5g A, case estimate %.5g A, fitted %.5g A\n", small.drawn.sensing.noise_a, result.noise_a,
                result.fitted_noise_a);
    EXPECT_NEAR(result.fitted_noise_a, small.drawn.sensing.noise_a, 0.05 * small.drawn.sensing.noise_a);

    // A fit of the noise should also land nearer the drawn sigma than the estimate it starts from; while it does
    // not, the miss stands in signoff/pending as test:fit:fitted_noise, and the row must go once it does
    double drawn = small.drawn.sensing.noise_a;
    bool nearer = std::fabs(result.fitted_noise_a - drawn) < std::fabs(result.noise_a - drawn);
    std::ifstream pending("signoff/pending");
    ASSERT_TRUE(pending) << "signoff/pending is missing";
    bool listed = false;
    for (std::string line; std::getline(pending, line);)
        listed |= line.rfind("test:fit:fitted_noise ", 0) == 0;
    std::printf("  fitted sigma %s the drawn one than the estimate; %s in signoff/pending\n",
                nearer ? "nearer" : "no nearer", listed ? "listed" : "not listed");
    EXPECT_NE(nearer, listed) << (nearer ? "the miss is gone; drop test:fit:fitted_noise from signoff/pending"
                                         : "the fitted sigma lies no nearer the drawn one than the estimate, and "
                                           "test:fit:fitted_noise does not stand in signoff/pending");

    std::printf("a noise sigma given is held, and one below 0 is refused\n");
    options.noise_a = 0.9 * small.drawn.sensing.noise_a;
    EXPECT_EQ(fit_case(small.input, options).fitted_noise_a, *options.noise_a);
    options.noise_a = -1e-15;
    EXPECT_THROW(fit_case(small.input, options), RunError);
}

TEST(DefectFit, BoundsOfEquationSixAreNoted) {
    std::printf("each bound of equation 6 is noted at the bound and not just inside it\n");
    const std::vector<double> windows = {0.01, 1, 50}, counts = {1, 3, 4};
    const CountLaw inside{10, 0, 1};
    EXPECT_TRUE(count_law_bounds(inside, windows, counts).empty());
    struct Bound {
        double CountLaw::*field;
        double at, just_inside;
        const char* text;
    };
    const double low_mu = std::log10(0.01) - 3, high_mu = std::log10(50.0) + 3;
    for (const Bound& bound : {Bound{&CountLaw::sigma_n, 0.3, 0.30001, "sigma_N 0.3 at its lower bound 0.3"},
                               Bound{&CountLaw::sigma_n, 5.0, 4.9999, "sigma_N 5 at its upper bound 5"},
                               Bound{&CountLaw::mu_n, low_mu, low_mu + 1e-4, "mu_N -5 at its lower bound -5"},
                               Bound{&CountLaw::mu_n, high_mu, high_mu - 1e-4, "at its upper bound 4.69897"},
                               Bound{&CountLaw::n0, 4.0, 4.0001, "N0 4 at its lower bound 4"},
                               Bound{&CountLaw::n0, 400.0, 399.99, "N0 400 at its upper bound 400"}}) {
        CountLaw law = inside;
        law.*bound.field = bound.at;
        auto notes = count_law_bounds(law, windows, counts);
        ASSERT_EQ(notes.size(), 1u) << bound.text;
        EXPECT_NE(notes[0].find(bound.text), std::string::npos) << notes[0];
        law.*bound.field = bound.just_inside;
        EXPECT_TRUE(count_law_bounds(law, windows, counts).empty()) << bound.text;
    }
    EXPECT_THROW(count_law_bounds(inside, {}, counts), RunError);

    std::printf("counts that fall with the window force a bound, and the fit's notes hold it\n");
    auto small = small_case();
    FitInput falling = small.input;
    std::reverse(falling.mcf_a.begin(), falling.mcf_a.end());
    FitOptions options;
    options.model_samples = 300;
    options.outer_rounds = 1;
    options.scatter_replicates = 0;
    auto result = fit_case(falling, options);
    bool noted = false;
    for (const auto& note : result.notes) {
        std::printf("  note: %s\n", note.c_str());
        noted |= note.rfind("equation 6 stopped at a bound", 0) == 0;
    }
    EXPECT_TRUE(noted);
}

TEST(DefectFit, MissingOrGarbledFitInputFails) {
    std::printf("a missing sample or trace file, a garbled number or a short trace file stops the fit's reader\n");
    auto reader = reader_case("fit-input");
    const auto& settings = reader.settings;
    const auto& entry = reader.entry;
    const auto& table = reader.table;
    const auto& folder = reader.folder;
    const auto& stem = reader.stem;
    const std::string samples = "instance,window_s,mcf_a,active,step_sum_a\n0,0.1,1e-8,1,0\n1,0.1,2e-8,1,0\n"
                                "0,1,3e-8,1,0\n1,1,4e-8,1,0\n";
    const std::string traces = "instance,noise_a,two_level_step_a\n0,1e-9,0\n1,1e-9,0\n";
    auto expect_refused = [&](const std::string& sample_text, const std::string& trace_text, const std::string& text) {
        std::filesystem::remove(stem + ".csv");
        std::filesystem::remove(stem + ".traces.csv");
        if (!sample_text.empty())
            std::ofstream(stem + ".csv") << sample_text;
        if (!trace_text.empty())
            std::ofstream(stem + ".traces.csv") << trace_text;
        try {
            read_fit_input(folder, settings, entry, table);
            ADD_FAILURE() << "read: " << text;
        } catch (const InputError& error) {
            std::printf("  %s\n", error.what());
            EXPECT_NE(std::string(error.what()).find(text), std::string::npos) << error.what();
        }
    };
    std::ofstream(stem + ".csv") << samples;
    std::ofstream(stem + ".traces.csv") << traces;
    EXPECT_EQ(read_fit_input(folder, settings, entry, table).noise_a.size(), 2u);
    expect_refused("", traces, ".csv is missing");
    expect_refused(samples, "", ".traces.csv is missing");
    expect_refused("instance,window_s,mcf_a,active,step_sum_a\n0,0.1,1e-8,1,0\n1,0.1,two,1,0\n0,1,3e-8,1,0\n"
                   "1,1,4e-8,1,0\n",
                   traces, ".csv:3");
    expect_refused(samples, "instance,noise_a,two_level_step_a\n0,1e-9,0\n", "hold 1 devices, not 2");
    expect_refused(samples, "instance,noise_a\n0,1e-9\n1,1e-9\n", "traces.csv");
}

TEST(DefectFit, ForcedBoundStandsInTheReport) {
    std::printf("apex-drift fit on a small case whose counts fall with the window: the report's notes name the bound\n");
    auto small = small_case();
    auto folder = temporary_folder("fit-bound");
    const auto& known = device::find_device(small.entry.device);
    ASSERT_EQ(small.table.vg.back(), known.nominal_vgs);
    std::filesystem::create_directories(folder / "build/idvg/tt");
    std::filesystem::create_directories(folder / "build/mcf/tt");
    std::ofstream(folder / "build/idvg/tt" / (known.name + ".csv"))
        << device::idvg_csv(small.table, "a test", device::idvg_conditions(Settings{}, known));

    // The case file of the small case, and its samples with the windows' MCF lists reversed
    std::ofstream(folder / "cases.toml")
        << "devices = 200\nwindows_s = [0.1, 1, 10]\nsampling_s = 0.001\nseed = 20211\n\n[[case]]\ndevice = \""
        << small.entry.device << "\"\nbias = \"" << small.entry.bias
        << "\"\nK = 0.8\nmu_l = -2.823909\nsigma_l = 0.1\nmu_u = -2.073909\nsigma_u = 0.25\nN0 = 6\nmu_N = 0\n"
           "sigma_N = 1.5\nnoise_share = 0.2\n";
    std::string stem = (folder / "build/mcf/tt" / (small.entry.device + "." + small.entry.bias)).string();
    std::ofstream samples(stem + ".csv");
    samples << "instance,window_s,mcf_a,active,step_sum_a\n";
    for (std::size_t w = 0; w < 3; ++w)
        for (std::size_t i = 0; i < 200; ++i)
            samples << i << "," << small.settings.windows_s[w] << "," << small.input.mcf_a[2 - w][i] << ",0,0\n";
    samples.close();
    std::ofstream traces(stem + ".traces.csv");
    traces << "instance,noise_a,two_level_step_a\n";
    for (std::size_t i = 0; i < 200; ++i)
        traces << i << "," << small.drawn.readings[i].noise_a << "," << small.drawn.readings[i].two_level_step_a << "\n";
    traces.close();

    std::string command = "cd '" + folder.string() + "' && '" +
                          std::filesystem::absolute("build/bin/apex-drift").string() +
                          "' fit --cases cases.toml --jobs 1 > fit.txt 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0) << read_file(folder / "fit.txt");
    std::string report = read_file(folder / "build/mcf/tt/report.md");
    auto at = report.find("equation 6 stopped at a bound");
    ASSERT_NE(at, std::string::npos) << report;
    std::printf("  %s\n", report.substr(at, report.find(';', at) - at).c_str());
    EXPECT_NE(report.find("| Seed scatter |"), std::string::npos);
}

TEST(DefectFit, LimitsOfTheModelJustPastThem) {
    std::printf("20 slots in the flat table and 21 in the hash map give the same range without noise\n");
    Engine start = stream(11, "slots");
    std::vector<Defect> defects;
    for (int d = 0; d < 20; ++d) {
        double activation = 1e-3 * (1 + 40 * uniform(start));
        defects.push_back(Defect{1e-3, 1e-9 * (1 + uniform(start)), activation, activation / 10, uniform(start) < 0.5});
    }
    auto engines_of = [](std::size_t count) {
        std::vector<Engine> engines;
        for (std::size_t d = 0; d < count; ++d)
            engines.push_back(stream(12, "slots/" + std::to_string(d)));
        return engines;
    };
    auto engines = engines_of(20);
    double flat = model_range(defects, 1e-3, 50, 0.0, engines, 5);
    auto more = defects;
    more.push_back(Defect{1e-3, 0.0, 1.0, 0.1, true});  // no step, and active only after the 50 samples
    engines = engines_of(21);
    double hashed = model_range(more, 1e-3, 50, 0.0, engines, 5);
    std::printf("  20 slots %.6g A, 21 slots %.6g A\n", flat, hashed);
    EXPECT_GT(flat, 0.0);
    EXPECT_EQ(flat, hashed);

    std::printf("a current step below 0 stops the fit: a table whose current falls above 1.75 V\n");
    auto small = small_case();
    FitInput falling = small.input;
    for (std::size_t k = 0; k < falling.table.vg.size(); ++k)
        if (falling.table.vg[k] > 1.75)
            falling.table.id[k] = falling.table.id[k] - 0.5 * (falling.table.vg[k] - 1.75) * 1e-4;
    FitOptions options;
    options.model_samples = 50;
    options.outer_rounds = 1;
    options.scatter_replicates = 0;
    try {
        fit_case(falling, options);
        ADD_FAILURE() << "a falling table was fitted";
    } catch (const RunError& error) {
        std::printf("  %s\n", error.what());
        EXPECT_NE(std::string(error.what()).find("current step below 0"), std::string::npos) << error.what();
    }

    std::printf("the two-level term takes 10 shifts at or above 5 noise sigma, and none from 9\n");
    options.two_level_term = true;
    options.outer_rounds = 0;
    FitInput few = small.input;
    double sigma = case_noise_sigma(few.noise_a);
    for (std::size_t keep : {9u, 10u}) {
        few.two_level_steps_a.assign(keep, 8 * sigma);
        few.two_level_steps_a.push_back(4.9 * sigma);  // below the cut, never counted
        EXPECT_EQ(fit_case(few, options).two_level_term, keep == 10 ? 10u : 0u) << keep;
    }

    std::printf("a fitted noise sigma whose estimate is 0 is held at 0\n");
    options.two_level_term = false;
    options.fit_noise = true;
    FitInput quiet = small.input;
    quiet.noise_a.assign(quiet.noise_a.size(), 0.0);
    EXPECT_EQ(fit_case(quiet, options).fitted_noise_a, 0.0);
}

TEST(DefectFit, SmallCaseMatchesTheStoredFit) {
    std::printf("a small case fitted now against the counts and seed scatter that the fit of 57b96a8 stored, to 0.1 %%\n");
    auto small = small_case();
    FitOptions options;
    options.model_samples = 500;
    options.outer_rounds = 2;
    auto result = fit_case(small.input, options);
    const std::filesystem::path stored = "tests/cases/mcf/fit_small_case.csv";

    // The stored file is written by this test with APEX_DRIFT_WRITE_FIT_REFERENCE=1, on the fit that it records
    if (std::getenv("APEX_DRIFT_WRITE_FIT_REFERENCE")) {
        std::ofstream out(stored);
        out << "# Generated by DefectFit.SmallCaseMatchesTheStoredFit with APEX_DRIFT_WRITE_FIT_REFERENCE=1: counts and\n"
               "# seed scatter of the small case (pfet_01v8 at nominal, 200 devices, 500 draws, two rounds)\n"
               "window_s,count,scatter\n";
        out.precision(12);
        for (std::size_t w = 0; w < result.counts.size(); ++w)
            out << small.settings.windows_s[w] << "," << result.counts[w] << "," << result.count_scatter[w] << "\n";
        std::printf("  wrote %s\n", stored.string().c_str());
    }
    auto rows = read_number_rows(stored, "window_s,count,scatter");
    ASSERT_EQ(rows.rows.size(), result.counts.size());
    for (std::size_t w = 0; w < result.counts.size(); ++w) {
        std::printf("  window %g s: count %.9g against %.9g stored, scatter %.6g against %.6g\n", rows.rows[w][0],
                    result.counts[w], rows.rows[w][1], result.count_scatter[w], rows.rows[w][2]);
        EXPECT_EQ(rows.rows[w][0], small.settings.windows_s[w]);
        EXPECT_NEAR(result.counts[w], rows.rows[w][1], 1e-3 * rows.rows[w][1]) << small.settings.windows_s[w];
        EXPECT_NEAR(result.count_scatter[w], rows.rows[w][2], 1e-3 * rows.rows[w][2] + 1e-12);
    }
}

TEST(DefectFit, StoppingRulesJustPastTheirLimits) {
    std::printf("a round that needs N evaluations stops on its own with N allowed, and on the limit with N - 1\n");
    auto small = small_case();
    FitOptions options;
    options.model_samples = 300;
    options.outer_rounds = 1;
    options.scatter_replicates = 0;
    auto round_note = [](const FitResult& result) {
        for (const auto& note : result.notes)
            if (note.rfind("round 1:", 0) == 0)
                return note;
        return std::string();
    };
    auto free = fit_case(small.input, options);
    std::string note = round_note(free);
    std::printf("  free: %s\n", note.c_str());
    auto at = note.find(" after ");
    ASSERT_NE(at, std::string::npos);
    int needed = std::stoi(note.substr(at + 7));
    ASSERT_EQ(note.find("status 5 "), std::string::npos) << note;
    options.evaluations = needed;
    EXPECT_EQ(round_note(fit_case(small.input, options)), note);
    options.evaluations = needed - 1;
    std::string stopped = round_note(fit_case(small.input, options));
    std::printf("  with %d allowed: %s\n", needed - 1, stopped.c_str());
    EXPECT_NE(stopped.find("status 5 "), std::string::npos) << stopped;

    std::printf("counts that fall with the window outgrow their slots once: replanned with one allowed, not with 0\n");
    FitInput falling = small.input;
    std::reverse(falling.mcf_a.begin(), falling.mcf_a.end());
    options.evaluations = 150;
    auto replans_of = [&](int allowed) {
        options.max_replans = allowed;
        int count = 0;
        for (const auto& line : fit_case(falling, options).notes)
            count += line.find("planned again") != std::string::npos;
        return count;
    };
    EXPECT_EQ(replans_of(2), 1);
    EXPECT_EQ(replans_of(1), 1);
    EXPECT_EQ(replans_of(0), 0);
}

TEST(DefectFit, ThreadsFollowTheAffinityAndLeaveTheCountsAlone) {
    std::printf("apex-drift fit on two small cases: one thread a core of the affinity mask, and the same counts on "
                "one thread and on eight\n");
    auto small = small_case();
    auto folder = temporary_folder("fit-threads");
    const auto& known = device::find_device(small.entry.device);
    std::filesystem::create_directories(folder / "build/idvg/tt");
    std::ofstream(folder / "build/idvg/tt" / (known.name + ".csv"))
        << device::idvg_csv(small.table, "a test", device::idvg_conditions(Settings{}, known));
    std::ofstream cases(folder / "cases.toml");
    cases << "devices = 100\nwindows_s = [0.01, 0.1, 1]\nsampling_s = 0.001\nseed = 20211\n";
    for (const char* bias : {"midpoint", "nominal"})
        cases << "\n[[case]]\ndevice = \"" << known.name << "\"\nbias = \"" << bias
              << "\"\nK = 0.8\nmu_l = -2.823909\nsigma_l = 0.1\nmu_u = -2.073909\nsigma_u = 0.25\nN0 = 6\n"
                 "mu_N = 0\nsigma_N = 1.5\nnoise_share = 0.2\n";
    cases.close();
    std::string binary = std::filesystem::absolute("build/bin/apex-drift").string();
    auto run = [&](const std::string& prefix, const std::string& arguments) {
        std::string command = "cd '" + folder.string() + "' && " + prefix + " '" + binary + "' " + arguments +
                              " --cases cases.toml > run.txt 2>&1";
        EXPECT_EQ(std::system(command.c_str()), 0) << read_file(folder / "run.txt");
        return read_file(folder / "run.txt");
    };
    run("", "mcf");

    // Rows of fit.csv, without the header line that names the command
    auto rows = [&]() {
        std::string text = read_file(folder / "build/mcf/tt/fit.csv");
        return text.substr(text.find('\n') + 1);
    };
    std::string one = run("taskset -c 0", "fit");
    std::printf("  %s", one.substr(one.find("fit: 2 cases")).c_str());
    EXPECT_NE(one.find("on 1 thread(s)"), std::string::npos) << one;
    std::string alone = rows();
    std::string two = run("taskset -c 0,1", "fit");
    EXPECT_NE(two.find("on 2 thread(s)"), std::string::npos) << two;
    std::string eight = run("", "fit --jobs 8");
    EXPECT_NE(eight.find("on 8 thread(s)"), std::string::npos) << eight;
    EXPECT_EQ(rows(), alone);
}
