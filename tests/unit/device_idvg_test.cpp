// Id-Vg tables: threshold, interpolation, mapping, gate-series sources and table files
#include "common/error.h"
#include "common/files.h"
#include "device/idvg.h"
#include "spice/fields.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <unistd.h>

namespace {

using namespace apex;
using namespace apex::device;

IdvgTable table_of(const std::vector<double>& vg, const std::vector<double>& id_ua) {
    IdvgTable table{"sky130_fd_pr__nfet_01v8", vg, {}};
    for (double value : id_ua)
        table.id.push_back(value * 1e-6);
    return table;
}

std::filesystem::path temporary_folder(const std::string& name) {
    auto folder = std::filesystem::temp_directory_path() / ("apex-drift-" + name + "-" + std::to_string(::getpid()));
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

}  // namespace

TEST(DeviceIdvg, ThresholdFromTheLargerOfTwoGmMaximaInBothOrders) {
    std::printf("Vth from the tangent at the larger of two gm maxima, the larger one last and then first\n");
    std::vector<double> vg = {0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8};

    // central-difference gm (uS): 10, 20, 15, 7.5, 12.5, 30, 22.5; the maximum 30 at 0.6 V, 7.5 uA
    // Vth = 0.6 - 7.5 / 30 = 0.35 V
    auto later = extract_threshold(table_of(vg, {0, 0, 2, 4, 5, 5.5, 7.5, 11.5, 12}));
    EXPECT_NEAR(later.max_gm, 30e-6, 1e-15);
    EXPECT_NEAR(later.vg_at_max_gm, 0.6, 1e-15);
    EXPECT_NEAR(later.vth, 0.35, 1e-12);

    // gm (uS): 22.5, 30, 12.5, 7.5, 15, 20, 10; the maximum 30 at 0.2 V, 4.5 uA
    // Vth = 0.2 - 4.5 / 30 = 0.05 V
    auto earlier = extract_threshold(table_of(vg, {0, 0.5, 4.5, 6.5, 7, 8, 10, 12, 12}));
    EXPECT_NEAR(earlier.max_gm, 30e-6, 1e-15);
    EXPECT_NEAR(earlier.vg_at_max_gm, 0.2, 1e-15);
    EXPECT_NEAR(earlier.vth, 0.05, 1e-12);

    std::printf("a flat table has no threshold; a falling gate voltage or a short table is refused\n");
    EXPECT_THROW(extract_threshold(table_of({0, 0.1, 0.2, 0.3}, {1, 1, 1, 1})), RunError);
    EXPECT_THROW(extract_threshold(table_of({0, 0.2, 0.1, 0.3}, {0, 1, 2, 3})), InputError);
    EXPECT_THROW(extract_threshold(table_of({0, 0.1, 0.2}, {0, 1, 2})), InputError);
}

TEST(DeviceIdvg, CurveOffTheGridAndInTheLastInterval) {
    std::printf("PCHIP through a straight line is that line, off the grid and in the last interval\n");
    // id = 2 + 30 vg (uA), gm 30 uS
    IdvgCurve line(table_of({0, 0.1, 0.2, 0.3, 0.4}, {2, 5, 8, 11, 14}));
    EXPECT_NEAR(line.current(0.137), 6.11e-6, 1e-15);
    EXPECT_NEAR(line.current(0.371), 13.13e-6, 1e-15);
    EXPECT_NEAR(line.gm(0.371), 30e-6, 1e-12);
    EXPECT_NEAR(line.current(0.4), 14e-6, 1e-15);

    std::printf("on a quadratic at 1 mV steps the current is within 1e-6 and gm within 1e-5 relative, at the last\n"
                "point too\n");
    std::vector<double> vg, id;
    for (int k = 0; k <= 1000; ++k) {
        vg.push_back(k * 1e-3);
        id.push_back(40.0 * vg.back() * vg.back() + 1.0);
    }
    IdvgCurve square(table_of(vg, id));
    for (double x : {0.2345, 0.9995, 1.0}) {
        EXPECT_NEAR(square.current(x), (40.0 * x * x + 1.0) * 1e-6, 1e-6 * (40.0 * x * x + 1.0) * 1e-6) << x;
        EXPECT_NEAR(square.gm(x), 80.0 * x * 1e-6, 1e-5 * 80.0 * x * 1e-6) << x;
    }

    std::printf("a gate voltage outside the table is refused\n");
    EXPECT_THROW(line.current(0.41), InputError);
    EXPECT_THROW(line.gm(-0.01), InputError);
}

TEST(DeviceIdvg, DeltaIdAndItsLimits) {
    std::printf("a 10 mV shift at 0.3 V on id = 2 + 30 vg takes 0.3 uA; a bias above nominal is refused\n");
    const Device& device = find_device("sky130_fd_pr__nfet_01v8");
    IdvgCurve line(table_of({0, 0.5, 1.0, 1.5, 1.8}, {2, 17, 32, 47, 56}));
    EXPECT_NEAR(delta_id(line, device, 0.3, 0.010), 0.3e-6, 1e-15);
    EXPECT_NEAR(delta_id(line, device, 1.8, 0.010), 0.3e-6, 1e-15);
    EXPECT_THROW(delta_id(line, device, 1.81, 0.010), InputError);
    EXPECT_THROW(delta_id(line, device, 0.3, -0.010), InputError);
    EXPECT_THROW(delta_id(line, device, 0.005, 0.010), InputError);

    std::printf("percent error: 1.01 against 1 is 1 %%; a zero reference is refused\n");
    EXPECT_NEAR(percent_error(1.01, 1.0), 1.0, 1e-9);
    EXPECT_NEAR(percent_error(0.99, 1.0), 1.0, 1e-9);
    EXPECT_THROW(percent_error(1.0, 0.0), RunError);
    EXPECT_THROW(percent_error(std::nan(""), 1.0), RunError);
}

TEST(DeviceIdvg, GateSeriesSourceSenseOnAnNfetAndAPfet) {
    std::printf("a 50 mV gate-series source equals the gate moved by 50 mV: lower for the nfet, higher for the pfet\n");
    Settings settings;
    const double shift = 0.050, vg = 1.2;
    spice::Job job = device_bias_job(settings, "gate_series", "gate-series source sense");
    std::string circuits, prints;
    int index = 0;
    for (const char* name : {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}) {
        const Device& device = find_device(name);
        double sign = device.pmos ? -1.0 : 1.0;
        std::string size = " w=" + spice::number(device.width_um) + " l=" + spice::number(device.length_um) + "\n";
        std::string k = std::to_string(index++);

        // with the source, at the nominal gate voltage
        circuits += "Vda" + k + " da" + k + " 0 " + spice::number(0.1 * sign) + "\nVga" + k + " ga" + k + " 0 " +
                    spice::number(sign * vg) + "\n" + gate_series_source("s" + k, "ga" + k, "gi" + k, device, shift) +
                    "Xa" + k + " da" + k + " gi" + k + " 0 0 " + name + size;
        // without it, the gate moved by the shift toward less drive
        circuits += "Vdb" + k + " db" + k + " 0 " + spice::number(0.1 * sign) + "\nVgb" + k + " gb" + k + " 0 " +
                    spice::number(sign * (vg - shift)) + "\nXb" + k + " db" + k + " gb" + k + " 0 0 " + name + size;
        // and without it at the nominal gate voltage
        circuits += "Vdc" + k + " dc" + k + " 0 " + spice::number(0.1 * sign) + "\nVgc" + k + " gc" + k + " 0 " +
                    spice::number(sign * vg) + "\nXc" + k + " dc" + k + " gc" + k + " 0 0 " + name + size;
        for (const char* copy : {"a", "b", "c"}) {
            std::string measure = std::string("id") + copy + k;
            prints += "let " + measure + " = abs(i(vd" + copy + k + "))\nprint " + measure + "\n";
            job.measures.push_back(measure);
        }
    }
    job.fields["DEVICES"] = circuits;
    job.fields["POINTS"] = "op\n" + prints;

    spice::RunnerOptions options;
    options.use_cache = false;
    spice::Runner runner(options);
    auto result = runner.run({job})[0];
    for (const char* k : {"0", "1"}) {
        double shifted = result.at(std::string("ida") + k), moved = result.at(std::string("idb") + k);
        double plain = result.at(std::string("idc") + k);
        std::printf("  device %s: source %.6g A, moved gate %.6g A, plain %.6g A\n", k, shifted, moved, plain);
        EXPECT_NEAR(shifted, moved, 1e-6 * moved) << "device " << k;
        EXPECT_LT(shifted, 0.99 * plain) << "device " << k;
    }
}

TEST(DeviceIdvg, SixDevicesAndTheirSweeps) {
    std::printf("the six devices with their sizes and nominal |Vgs|, and the sweep fields of their decks\n");
    struct Expected {
        const char* name;
        double width, length, nominal;
        bool pmos;
    };
    const Expected expected[] = {
        {"sky130_fd_pr__nfet_01v8", 0.65, 0.15, 1.8, false},   {"sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15, 1.8, false},
        {"sky130_fd_pr__pfet_01v8", 0.42, 0.15, 1.8, true},    {"sky130_fd_pr__pfet_01v8_hvt", 1.00, 0.15, 1.8, true},
        {"sky130_fd_pr__pfet_01v8_lvt", 0.42, 0.35, 1.8, true}, {"sky130_fd_pr__nfet_g5v0d10v5", 0.42, 0.50, 5.0, false},
    };
    ASSERT_EQ(devices().size(), 6u);
    Settings settings;
    for (std::size_t k = 0; k < 6; ++k) {
        const Device& device = devices()[k];
        EXPECT_EQ(device.name, expected[k].name);
        EXPECT_EQ(device.width_um, expected[k].width);
        EXPECT_EQ(device.length_um, expected[k].length);
        EXPECT_EQ(device.nominal_vgs, expected[k].nominal);
        EXPECT_EQ(device.pmos, expected[k].pmos);
        auto job = idvg_job(settings, device);
        std::string sign = expected[k].pmos ? "-" : "";
        EXPECT_EQ(job.fields.at("VD"), sign + "0.1") << device.name;
        EXPECT_EQ(job.fields.at("VG_INCREMENT"), sign + "0.001") << device.name;
        EXPECT_EQ(job.fields.at("VG_END"), sign + (expected[k].nominal == 5.0 ? "5" : "1.8")) << device.name;
        EXPECT_EQ(job.fields.at("W"), expected[k].width == 1.0 ? "1" : spice::number(expected[k].width));
        EXPECT_EQ(job.fields.at("L"), spice::number(expected[k].length));
    }
}

TEST(DeviceIdvg, TablePointAgainstALiteralDeck) {
    std::printf("nfet_01v8 and pfet_01v8_hvt at |Vg| = 1 V: the swept table against an operating point of a deck with literal sizes\n");
    Settings settings;
    spice::RunnerOptions options;
    options.use_cache = false;
    spice::Runner runner(options);
    std::vector<spice::Job> jobs = {idvg_job(settings, find_device("sky130_fd_pr__nfet_01v8")),
                                    idvg_job(settings, find_device("sky130_fd_pr__pfet_01v8_hvt"))};
    spice::Job literal = device_bias_job(settings, "literal_point", "two devices with literal sizes");
    literal.fields["DEVICES"] = "Vdn dn 0 0.1\nVgn gn 0 1.0\nXn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                             "Vdp dp 0 -0.1\nVgp gp 0 -1.0\nXp dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15\n";
    literal.fields["POINTS"] = "op\nlet idn = abs(i(vdn))\nprint idn\nlet idp = abs(i(vdp))\nprint idp\n";
    literal.measures = {"idn", "idp"};
    jobs.push_back(literal);
    auto results = runner.run(jobs);
    auto nfet = idvg_table(results[0], find_device("sky130_fd_pr__nfet_01v8"));
    auto pfet = idvg_table(results[1], find_device("sky130_fd_pr__pfet_01v8_hvt"));
    ASSERT_EQ(nfet.vg[1000], 1.0);
    std::printf("  nfet %.6g A and %.6g A, pfet %.6g A and %.6g A\n", nfet.id[1000], results[2].at("idn"),
                pfet.id[1000], results[2].at("idp"));
    EXPECT_NEAR(nfet.id[1000], results[2].at("idn"), 1e-6 * results[2].at("idn"));
    EXPECT_NEAR(pfet.id[1000], results[2].at("idp"), 1e-6 * results[2].at("idp"));
}

TEST(DeviceIdvg, MissingOrGarbledTableFileFails) {
    std::printf("table files: a good one reads back; missing, headless, garbled and short ones are refused\n");
    const Device& device = find_device("sky130_fd_pr__nfet_01v8");
    Settings settings;
    auto folder = temporary_folder("idvg-csv");
    auto file = folder / "t.csv";
    EXPECT_THROW(read_idvg_csv(file, device, settings), InputError);

    IdvgTable table{device.name, {}, {}};
    for (int k = 0; k <= 1800; ++k) {
        table.vg.push_back(k * 1e-3);
        table.id.push_back(1e-9 + 1e-5 * table.vg.back() * table.vg.back());
    }
    write_atomic(file, idvg_csv(table, "unit test", idvg_conditions(settings, device)));
    auto back = read_idvg_csv(file, device, settings);
    ASSERT_EQ(back.vg.size(), 1801u);
    EXPECT_NEAR(back.id[900], table.id[900], 1e-12 * table.id[900]);

    std::string good = read_file(file);
    auto write = [&](const std::string& text) { std::ofstream(file, std::ios::trunc) << text; };
    write(good.substr(good.find("0.000000")));
    EXPECT_THROW(read_idvg_csv(file, device, settings), InputError);
    std::string garbled = good;
    garbled.replace(garbled.find("0.500000,"), 9, "0.5OOOOO,");
    write(garbled);
    try {
        read_idvg_csv(file, device, settings);
        ADD_FAILURE() << "no InputError";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("t.csv:504"), std::string::npos) << error.what();
    }
    write(good.substr(0, good.find("1.000000,")));
    EXPECT_THROW(read_idvg_csv(file, device, settings), InputError);
    std::string extra = good;
    extra.replace(extra.find("0.500000,"), 9, "0.500000,1,");
    write(extra);
    EXPECT_THROW(read_idvg_csv(file, device, settings), InputError);

    std::printf("a dropped row, a 20 mV table and a table of another temperature or size are refused\n");
    std::string dropped = good;
    auto row = dropped.find("0.500000,");
    dropped.erase(row, dropped.find('\n', row) + 1 - row);
    write(dropped);
    EXPECT_THROW(read_idvg_csv(file, device, settings), InputError);
    IdvgTable coarse{device.name, {}, {}};
    for (int k = 0; k <= 90; ++k) {
        coarse.vg.push_back(k * 0.02);
        coarse.id.push_back(1e-9 + 1e-5 * coarse.vg.back() * coarse.vg.back());
    }
    write_atomic(file, idvg_csv(coarse, "unit test", idvg_conditions(settings, device)));
    EXPECT_THROW(read_idvg_csv(file, device, settings), InputError);
    Settings warmer = settings;
    warmer.temp = 27;
    write_atomic(file, idvg_csv(table, "unit test", idvg_conditions(warmer, device)));
    try {
        read_idvg_csv(file, device, settings);
        ADD_FAILURE() << "no InputError";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("temp=27"), std::string::npos) << error.what();
    }
    write_atomic(file, idvg_csv(table, "unit test", idvg_conditions(settings, find_device("sky130_fd_pr__nfet_01v8_lvt"))));
    EXPECT_THROW(read_idvg_csv(file, device, settings), InputError);
    std::filesystem::remove_all(folder);
}
