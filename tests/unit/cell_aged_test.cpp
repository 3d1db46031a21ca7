// Aged netlists, transistor shifts, shift ratios and fresh-to-aged changes
#include "cell/aged.h"
#include "common/error.h"
#include "common/files.h"
#include "defect/fitted.h"
#include "defect/laws.h"
#include "device/devices.h"
#include "device/idvg.h"
#include "liberty/library.h"
#include "spice/deck.h"
#include "spice/runner.h"

#include "aged_support.h"

#include <gtest/gtest.h>
#include <toml++/toml.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <unistd.h>

namespace {

using namespace apex;
using namespace apex::cell;
namespace fs = std::filesystem;

using apex::cell::testing::hand_law;
using apex::cell::testing::input_error;
using apex::cell::testing::pair_laws;

fs::path fresh_folder(const std::string& name) {
    return apex::cell::testing::fresh_folder("aged", name);
}

}  // namespace

TEST(CellAged, MomentsOfOneLawByHand) {
    std::printf("E[dVth] and E[dVth^2] of K = 0.8, modes at 1 mV and 10 mV (log10 sigmas 0.1, 0.2), by hand\n");
    auto law = hand_law();
    // 0.8 * 1e-3 * exp((0.1 ln 10)^2 / 2) + 0.2 * 1e-2 * exp((0.2 ln 10)^2 / 2)
    EXPECT_NEAR(law.mean(), 3.04521936e-3, 1e-11);
    // 0.8 * 1e-6 * exp(2 (0.1 ln 10)^2) + 0.2 * 1e-4 * exp(2 (0.2 ln 10)^2)
    EXPECT_NEAR(law.mean_square(), 3.14553642e-5, 1e-13);

    // The case file's pfet law: 0.8 * 10^-2.823909 * exp((0.1 ln 10)^2 / 2) + 0.2 * 10^-2.073909 * exp((0.25 ln 10)^2 / 2)
    defect::ShiftLaw pfet{0.8, -2.823909, 0.1, -2.073909, 0.25};
    EXPECT_NEAR(pfet.mean(), 3.22326136e-3, 3.22326136e-3 * 1e-8);
    EXPECT_NEAR(pfet.mean_square(), 2.96093648e-5, 2.96093648e-5 * 1e-8);

    auto shift = defect::transistor_shift(law, 10, 1);
    std::printf("  N0 = 10: m %.6f mV, v %.6g V^2, sigma %.4f mV\n", shift.mean * 1e3, shift.variance,
                std::sqrt(shift.variance) * 1e3);
    EXPECT_NEAR(shift.mean, 3.04521936e-2, 1e-10);
    EXPECT_NEAR(shift.variance, 3.14553642e-4, 1e-12);
}

TEST(CellAged, AreaScalingAtTwiceTheArea) {
    std::printf("s = 2: the mean stays N0 E[dVth] and the variance halves, by hand and through the writer\n");
    auto shift = defect::transistor_shift(hand_law(), 10, 2);
    EXPECT_NEAR(shift.mean, 3.04521936e-2, 1e-10);
    EXPECT_NEAR(shift.variance, 1.57276821e-4, 1e-12);
    EXPECT_NE(input_error([] { defect::transistor_shift(hand_law(), 10, 0); }).find("area ratio"), std::string::npos);

    auto aged = aged_netlist(read_file("tests/cases/cells/aged_pair.spice"), "aged_pair.spice", pair_laws(10), "test");
    ASSERT_EQ(aged.transistors.size(), 3u);
    EXPECT_NEAR(aged.transistors[0].area_ratio, 1.0, 1e-12);
    EXPECT_NEAR(aged.transistors[1].area_ratio, 1.0, 1e-12);
    EXPECT_NEAR(aged.transistors[2].area_ratio, 2.0, 1e-12);
    EXPECT_NEAR(aged.transistors[2].mean_v, 3.04521936e-2, 1e-10);
    EXPECT_NEAR(aged.transistors[2].sigma_v, std::sqrt(1.57276821e-4), 1e-9);
    EXPECT_NEAR(aged.transistors[0].sigma_v, std::sqrt(3.14553642e-4), 1e-9);
}

TEST(CellAged, SourceEqualsTheGateMovedInALiteralDeck) {
    std::printf("aged_pair's written sources against the fresh transistors with the gate moved by m, Id within 1e-6\n");
    const double n0 = 10, vg = 1.2;
    auto aged = aged_netlist(read_file("tests/cases/cells/aged_pair.spice"), "aged_pair.spice", pair_laws(n0), "test");
    double m = aged.transistors[0].mean_v;
    ASSERT_GT(m, 0.02);

    // The aged cell at the nominal gate voltage, and literal transistors with the gate moved toward less drive
    Settings settings;
    auto job = device::device_bias_job(settings, "aged_sense", "aged cell against literal gate voltages");
    job.fields["DEVICES"] =
        aged.text + "Vgn gn 0 " + spice::number(vg) + "\nVdn dn 0 0.1\nVgp gp 0 " + spice::number(-vg) +
        "\nVdp dp 0 -0.1\nVgw gw 0 0\nVdw dw 0 0\nXcell gn dn gp dp gw dw 0 0 aged_pair\n"
        "Vgln gln 0 " + spice::number(vg - m) + "\nVdln dln 0 0.1\n"
        "Xln dln gln 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
        "Vglp glp 0 " + spice::number(-vg + m) + "\nVdlp dlp 0 -0.1\n"
        "Xlp dlp glp 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
        "Vgfn gfn 0 " + spice::number(vg) + "\nVdfn dfn 0 0.1\n"
        "Xfn dfn gfn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
    job.fields["POINTS"] = "op\n";
    for (const char* source : {"vdn", "vdp", "vdln", "vdlp", "vdfn"}) {
        job.fields["POINTS"] += std::string("let id_") + source + " = abs(i(" + source + "))\nprint id_" + source + "\n";
        job.measures.push_back(std::string("id_") + source);
    }
    spice::Runner runner;
    auto result = runner.run({job})[0];
    std::printf("  m = %.4f mV: nfet %.9g A against %.9g A (unshifted %.9g A), pfet %.9g A against %.9g A\n", m * 1e3,
                result.at("id_vdn"), result.at("id_vdln"), result.at("id_vdfn"), result.at("id_vdp"),
                result.at("id_vdlp"));
    EXPECT_NEAR(result.at("id_vdn"), result.at("id_vdln"), 1e-6 * result.at("id_vdln"));
    EXPECT_NEAR(result.at("id_vdp"), result.at("id_vdlp"), 1e-6 * result.at("id_vdlp"));

    // The shift must show in the current
    EXPECT_LT(result.at("id_vdn"), 0.97 * result.at("id_vdfn"));
}

TEST(CellAged, ShiftsReadBackFromTheWrittenNetlist) {
    std::printf("read back against the extracted netlist: each source's shift in the sense of its type, and 0 for a\n"
                "dropped transistor, a source from another net, a pfet source of the wrong sign, a gate without a\n"
                "source, a changed size, a shared gate node and a transistor that only the aged netlist holds\n");
    auto folder = fresh_folder("read-back");
    fs::path fresh = "tests/cases/cells/aged_pair.spice";
    auto aged = aged_netlist(read_file(fresh), "aged_pair.spice", pair_laws(10), "test");
    std::ofstream(folder / "aged.spice") << aged.text;
    auto shifts = read_applied_shifts(folder / "aged.spice", fresh);
    ASSERT_EQ(shifts.size(), 3u);
    for (std::size_t k = 0; k < shifts.size(); ++k) {
        EXPECT_NEAR(shifts[k].shift_v, aged.transistors[k].mean_v, 1e-12) << shifts[k].transistor;
        EXPECT_EQ(shifts[k].problem, "") << shifts[k].transistor;
    }

    // One edit of the written text a case, and the transistor that it breaks
    auto edited = [&](const std::string& from, const std::string& to) {
        std::string text = aged.text;
        auto at = text.find(from);
        EXPECT_NE(at, std::string::npos) << from;
        if (at != std::string::npos)
            text.replace(at, from.size(), to);
        std::ofstream(folder / "edited.spice", std::ios::trunc) << text;
        return read_applied_shifts(folder / "edited.spice", fresh);
    };
    std::string pfet_value = spice::number(-aged.transistors[1].mean_v);
    struct Case {
        std::string from, to, transistor, problem;
    };
    std::vector<Case> cases = {
        {"X0 DN aged_gate_X0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n", "", "X0", "lacks it"},
        {"Vaged_X0 GN", "Vaged_X0 VGND", "X0", "hangs from VGND"},
        {"Vaged_X1 GP aged_gate_X1 dc " + pfet_value, "Vaged_X1 GP aged_gate_X1 dc " + pfet_value.substr(1), "X1", ""},
        {"Vaged_X1 GP aged_gate_X1", "Vaged_X1 GP aged_gate_X9", "X1", "no source drives"},
        {"X2 DW aged_gate_X2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.3",
         "X2 DW aged_gate_X2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "X2", "sizes differ"},
        {"X2 DW aged_gate_X2", "X2 DW aged_gate_X0", "X0", "not its own"},
        {"Cw0 GN VGND 1e-16", "X7 DN GN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "X7", "extracted netlist lacks"},
    };
    for (const auto& entry : cases) {
        auto read = edited(entry.from, entry.to);
        auto found = std::find_if(read.begin(), read.end(),
                                  [&](const AppliedShift& shift) { return shift.transistor == entry.transistor; });
        ASSERT_NE(found, read.end()) << entry.to;
        if (entry.transistor == "X1" && entry.problem.empty())
            EXPECT_LT(found->shift_v, 0) << "a pfet source of +m reads as a negative shift";
        else
            EXPECT_EQ(found->shift_v, 0.0) << entry.to;
        EXPECT_NE(found->problem.find(entry.problem), std::string::npos) << found->problem;
    }

    // A second source on one gate
    auto twice = edited("Vaged_X0 GN aged_gate_X0", "Vaged_X5 GN aged_gate_X0 dc 0.01\nVaged_X0 GN aged_gate_X0");
    EXPECT_EQ(twice[0].shift_v, 0.0);
    EXPECT_NE(twice[0].problem.find("more than one source"), std::string::npos) << twice[0].problem;

    // A garbled source, a missing file
    std::ofstream(folder / "garbled.spice") << ".subckt c A\nX0 Y g A A sky130_fd_pr__nfet_01v8 w=1 l=1\nV1 A g dc x1\n.ends\n";
    EXPECT_NE(input_error([&] { read_applied_shifts(folder / "garbled.spice", fresh); }).find("garbled.spice:3"),
              std::string::npos);
    EXPECT_NE(input_error([&] { read_applied_shifts(folder / "none.spice", fresh); }).find("missing"),
              std::string::npos);
    fs::remove_all(folder);
}

TEST(CellAged, LawOfTheRecoveredNominalRow) {
    std::printf("the recovered law at the nominal bias is taken from six rows whose N0 differ\n");
    auto folder = fresh_folder("law-rows");
    std::ofstream out(folder / "fit_laws.csv");
    out << "device,bias,which,K,mu_l,sigma_l,mu_u,sigma_u,N0,mu_N,sigma_N,noise_a,distance\n";
    int n0 = 1;
    for (const char* bias : {"near_threshold", "nominal", "midpoint"})
        for (const char* which : {"true", "recovered"})
            out << "sky130_fd_pr__nfet_01v8," << bias << "," << which << ",0.8,-3.2,0.1,-2.5,0.2," << n0++
                << ",0.5,1.7,4e-09,0.3\n";
    out.close();
    auto laws = device_laws(defect::read_fitted_laws(folder / "fit_laws.csv"), {"sky130_fd_pr__nfet_01v8"},
                            folder / "fit_laws.csv");
    EXPECT_EQ(laws.at("sky130_fd_pr__nfet_01v8").n0, 4.0);
    fs::remove_all(folder);
}

TEST(CellAged, BadInputsFailWithTheirPlace) {
    std::printf("missing fit file, a device without a fit, garbled netlist and law lines fail naming where\n");
    auto folder = fresh_folder("bad-inputs");
    EXPECT_NE(input_error([&] { defect::read_fitted_laws(folder / "fit_laws.csv"); }).find("is missing"),
              std::string::npos);

    // A device that the fit does not hold
    std::string header = "device,bias,which,K,mu_l,sigma_l,mu_u,sigma_u,N0,mu_N,sigma_N,noise_a,distance\n";
    std::string nfet = "sky130_fd_pr__nfet_01v8,nominal,recovered,0.8,-3.2,0.1,-2.5,0.2,9,0.5,1.7,4e-09,0.3\n";
    std::ofstream(folder / "fit_laws.csv") << "# test\n" << header << nfet;
    auto laws = defect::read_fitted_laws(folder / "fit_laws.csv");
    ASSERT_EQ(laws.size(), 1u);
    EXPECT_NE(input_error([&] {
                  device_laws(laws, {"sky130_fd_pr__pfet_01v8_hvt"}, folder / "fit_laws.csv");
              }).find("no recovered law of sky130_fd_pr__pfet_01v8_hvt at the nominal bias"),
              std::string::npos);
    EXPECT_NE(input_error([&] { device_laws(laws, {"sky130_fd_pr__nfet_01v8_lvt"}, "f"); }).find("no recovered law"),
              std::string::npos);

    // Garbled law rows
    std::ofstream(folder / "short.csv") << header << "sky130_fd_pr__nfet_01v8,nominal,recovered,0.8\n";
    EXPECT_NE(input_error([&] { defect::read_fitted_laws(folder / "short.csv"); }).find("short.csv:2: expected 13"),
              std::string::npos);
    std::ofstream(folder / "word.csv") << header
                                       << "sky130_fd_pr__nfet_01v8,nominal,recovered,abc,-3.2,0.1,-2.5,0.2,9,0.5,1.7,4e-09,0.3\n";
    EXPECT_NE(input_error([&] { defect::read_fitted_laws(folder / "word.csv"); }).find("word.csv:2: K"),
              std::string::npos);
    std::ofstream(folder / "header.csv") << "device,bias\n" << nfet;
    EXPECT_NE(input_error([&] { defect::read_fitted_laws(folder / "header.csv"); }).find("header.csv:1"),
              std::string::npos);
    std::ofstream(folder / "empty.csv") << header;
    EXPECT_NE(input_error([&] { defect::read_fitted_laws(folder / "empty.csv"); }).find("holds no law"),
              std::string::npos);

    // Garbled netlist lines
    auto pair = pair_laws(10);
    std::string cell = ".subckt c A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
    EXPECT_NE(input_error([&] { aged_netlist(cell + "R1 A Y 10\n.ends\n", "c.spice", pair, "t"); }).find("c.spice:3"),
              std::string::npos);
    EXPECT_NE(input_error([&] { aged_netlist(cell + "X1 Y A VGND\n.ends\n", "c.spice", pair, "t"); }).find("c.spice:3"),
              std::string::npos);
    EXPECT_NE(input_error([&] {
                  aged_netlist(cell + "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n.ends\n", "c.spice",
                               pair, "t");
              }).find("c.spice:3: no fitted law of sky130_fd_pr__nfet_01v8_lvt"),
              std::string::npos);
    EXPECT_NE(input_error([&] {
                  aged_netlist(cell + "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65\n.ends\n", "c.spice", pair, "t");
              }).find("c.spice:3: the transistor has no l="),
              std::string::npos);
    EXPECT_NE(input_error([&] { aged_netlist("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n", "c.spice", pair, "t"); })
                  .find("c.spice:1"),
              std::string::npos);
    fs::remove_all(folder);
}

TEST(CellAged, FurthestRatioInBothOrders) {
    std::printf("the ratio furthest from 1 is picked whatever the order, and one just past each bound is the one\n");
    auto furthest = [](std::vector<double> ratios) {
        std::vector<ShiftRatio> list;
        for (double ratio : ratios)
            list.push_back({"r" + std::to_string(list.size()), ratio * 0.01, 0.01});
        return furthest_ratio(list).ratio();
    };
    EXPECT_NEAR(furthest({1.005, 0.989}), 0.989, 1e-12);
    EXPECT_NEAR(furthest({0.989, 1.005}), 0.989, 1e-12);
    EXPECT_NEAR(furthest({1.011, 0.995}), 1.011, 1e-12);
    EXPECT_NEAR(furthest({0.995, 1.011}), 1.011, 1e-12);
    EXPECT_NEAR(furthest({0.991, 1.009}), 0.991, 1e-12);
    EXPECT_NEAR(furthest({0.68, 1.49}), 1.49, 1e-12);
    EXPECT_NEAR(furthest({1.49, 0.68}), 1.49, 1e-12);
    EXPECT_NEAR(furthest({1.49, 0.66}), 0.66, 1e-12);
    EXPECT_NEAR(furthest({1.51, 0.8}), 1.51, 1e-12);
    EXPECT_NEAR(furthest({0.8, 1.51}), 1.51, 1e-12);

    // No source, or one of the wrong sense, reads as 0 and is the furthest
    EXPECT_EQ(furthest({1.0, 0.0, 1.2}), 0.0);
    EXPECT_EQ(furthest({1.0, -1.0}), 0.0);
    EXPECT_THROW(furthest_ratio({}), RunError);
    EXPECT_THROW((ShiftRatio{"zero", 0.01, 0}.ratio()), RunError);
}

TEST(CellAged, LargestChangeInBothOrders) {
    std::printf("the change of largest magnitude keeps its sign, whatever the order\n");
    EXPECT_EQ(largest_change({3.0, -5.0, 1.0}), -5.0);
    EXPECT_EQ(largest_change({-5.0, 3.0, 1.0}), -5.0);
    EXPECT_EQ(largest_change({1.0, 4.0, -2.0}), 4.0);
    EXPECT_EQ(largest_change({-2.0, 1.0, 4.0}), 4.0);
    EXPECT_THROW(largest_change({}), RunError);

    // One arc of a fresh and an aged cell, every point 10 % slower but one 20 % faster
    liberty::Table2 table{{0.1, 0.2}, {0.01, 0.02}, {{0.05, 0.06}, {0.07, 0.08}}};
    liberty::LibraryArc arc{"Y", "A", "negative_unate", {}, "", "", 0, {}};
    for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
        arc.tables[name] = table;
    liberty::LibraryCell fresh{"c", {arc}, {"A"}, {}, {}};
    liberty::LibraryCell aged = fresh;
    for (auto& [name, values] : aged.arcs[0].tables)
        for (auto& row : values.values)
            for (auto& value : row)
                value *= 1.1;
    aged.arcs[0].tables["cell_fall"].values[1][1] = 0.064;
    auto changes = arc_changes({fresh}, {aged});
    ASSERT_EQ(changes.size(), 2u);
    EXPECT_EQ(changes[0].edge, "rise");
    EXPECT_NEAR(changes[0].delay_median_pct, 10, 1e-9);
    EXPECT_NEAR(changes[0].delay_worst_ps, 8, 1e-9);
    EXPECT_NEAR(changes[1].delay_worst_pct, -20, 1e-9);
    EXPECT_NEAR(changes[1].delay_worst_ps, -16, 1e-9);
    EXPECT_NEAR(changes[1].delay_median_pct, 10, 1e-9);
    EXPECT_NEAR(changes[1].slew_worst_pct, 10, 1e-9);

    // A fresh delay under 40 ps changes by % only in the median and by ps in the worst
    aged.arcs[0].tables["cell_fall"].values[1][1] = 0.088;
    aged.arcs[0].tables["cell_fall"].values[0][0] = 0.001;
    fresh.arcs[0].tables["cell_fall"].values[0][0] = 0.0005;
    changes = arc_changes({fresh}, {aged});
    EXPECT_NEAR(changes[1].delay_worst_pct, 10, 1e-9);
    EXPECT_NEAR(changes[1].delay_worst_ps, 8, 1e-9);
    EXPECT_NEAR(changes[1].delay_median_pct, 10, 1e-9);

    // Two arcs of one pin and sense are matched in order, and an arc that the aged cell lacks fails
    liberty::LibraryArc positive = arc;
    positive.timing_sense = "positive_unate";
    liberty::LibraryCell two{"d", {arc, positive}, {"A"}, {}, {}};
    liberty::LibraryCell two_aged{"d", {positive, arc}, {"A"}, {}, {}};
    for (auto& [name, values] : two_aged.arcs[0].tables)
        values.values[0][0] *= 2;
    changes = arc_changes({two}, {two_aged});
    ASSERT_EQ(changes.size(), 4u);
    EXPECT_EQ(changes[2].sense, "positive_unate");
    EXPECT_NEAR(changes[2].delay_worst_pct, 100, 1e-9);
    EXPECT_NEAR(changes[0].delay_worst_pct, 0, 1e-9);
    two_aged.arcs.pop_back();
    EXPECT_THROW(arc_changes({two}, {two_aged}), RunError);
    fresh.arcs[0].tables["cell_fall"].values[0][0] = 0.05;

    // Other axes cannot be compared
    aged.arcs[0].tables["rise_transition"].index_2 = {0.01, 0.03};
    EXPECT_THROW(arc_changes({fresh}, {aged}), RunError);
}

namespace {

struct CommandOutput {
    int status = -1;
    std::string out, errors;
};

CommandOutput run_binary(const fs::path& folder, const std::string& arguments) {
    fs::path binary = fs::absolute("build/bin/apex-drift");
    std::string command = "cd '" + folder.string() + "' && '" + binary.string() + "' " + arguments +
                          " > stdout.txt 2> stderr.txt";
    int raw = std::system(command.c_str());
    CommandOutput output;
    output.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    output.out = read_file(folder / "stdout.txt");
    output.errors = read_file(folder / "stderr.txt");
    return output;
}

int count_of(const std::string& text, const std::string& line) {
    int count = 0;
    for (auto at = text.find(line); at != std::string::npos; at = text.find(line, at + 1))
        ++count;
    return count;
}

}  // namespace

TEST(CellAged, FiguresPrintEveryRatioUnderItsRow) {
    std::printf("derate-figures prints every transistor's and every law's ratio, so one past a bound reaches the row\n");
    auto folder = fresh_folder("figures");
    fs::create_directories(folder / "build/netlist/tt");
    fs::create_directories(folder / "build/mcf/tt");
    fs::create_directories(folder / "tests/cases/mcf");
    fs::copy_file("tests/cases/mcf/default.toml", folder / "tests/cases/mcf/default.toml");
    ASSERT_TRUE(fs::exists("build/netlist/tt/sky130_fd_sc_hd__inv_4.spice")) << "make netlists writes it";
    fs::copy_file("build/netlist/tt/sky130_fd_sc_hd__inv_4.spice",
                  folder / "build/netlist/tt/sky130_fd_sc_hd__inv_4.spice");

    // The true laws of the case file with N0 scaled to 0.66 and 1.51 of the true one
    std::ofstream(folder / "build/mcf/tt/fit_laws.csv")
        << "device,bias,which,K,mu_l,sigma_l,mu_u,sigma_u,N0,mu_N,sigma_N,noise_a,distance\n"
        << "sky130_fd_pr__nfet_01v8,nominal,recovered,0.8,-3.287666,0.1,-2.537666,0.25,6.8442,0.78,1.84,4e-09,0.3\n"
        << "sky130_fd_pr__pfet_01v8_hvt,nominal,recovered,0.8,-2.823909,0.1,-2.073909,0.25,15.6587,0.78,1.84,4e-09,0.3\n";
    auto written = run_binary(folder, "derate --corner tt --cells inv_4 --netlists-only");
    ASSERT_EQ(written.status, 0) << written.errors;
    auto figures = run_binary(folder, "derate-figures --corner tt --cells inv_4");
    ASSERT_EQ(figures.status, 0) << figures.errors;
    EXPECT_EQ(count_of(figures.out, "\nnetlist_shift_ratio = 1.000000\n"), 8) << figures.out;
    EXPECT_EQ(count_of(figures.out, "\nfitted_shift_ratio = 0.660000\n"), 1) << figures.out;
    EXPECT_EQ(count_of(figures.out, "\nfitted_shift_ratio = 1.510000\n"), 1) << figures.out;

    // Two sources moved just past the bounds, each printed as it is
    auto aged_path = folder / "build/netlist/tt_aged/sky130_fd_sc_hd__inv_4.spice";
    auto laws = defect::read_fitted_laws(folder / "build/mcf/tt/fit_laws.csv");
    std::string text = read_file(aged_path);
    for (const auto& [name, model, ratio, sign] :
         {std::tuple{"Vaged_X2 ", "sky130_fd_pr__nfet_01v8", 0.989, 1.0},
          std::tuple{"Vaged_X0 ", "sky130_fd_pr__pfet_01v8_hvt", 1.011, -1.0}}) {
        const auto& law = defect::recovered_law(laws, model, "nominal", "fit_laws.csv");
        auto at = text.find(name);
        ASSERT_NE(at, std::string::npos);
        auto value = text.rfind(' ', text.find('\n', at)) + 1;
        text.replace(value, text.find('\n', at) - value, spice::number(sign * ratio * law.count.n0 * law.shift.mean()));
    }
    std::ofstream(aged_path) << text;
    figures = run_binary(folder, "derate-figures --corner tt --cells inv_4");
    ASSERT_EQ(figures.status, 0) << figures.errors;
    EXPECT_EQ(count_of(figures.out, "\nnetlist_shift_ratio = 0.989000\n"), 1) << figures.out;
    EXPECT_EQ(count_of(figures.out, "\nnetlist_shift_ratio = 1.011000\n"), 1) << figures.out;
    EXPECT_EQ(count_of(figures.out, "\nnetlist_shift_ratio = 1.000000\n"), 6) << figures.out;

    // No aged netlist, then no fit file
    fs::remove(aged_path);
    figures = run_binary(folder, "derate-figures --corner tt --cells inv_4");
    EXPECT_EQ(figures.status, 2);
    EXPECT_NE(figures.errors.find("sky130_fd_sc_hd__inv_4.spice is missing"), std::string::npos) << figures.errors;
    fs::remove(folder / "build/mcf/tt/fit_laws.csv");
    written = run_binary(folder, "derate --corner tt --cells inv_4 --netlists-only");
    EXPECT_EQ(written.status, 2);
    EXPECT_NE(written.errors.find("build/mcf/tt/fit_laws.csv is missing"), std::string::npos) << written.errors;
    fs::remove_all(folder);
}

namespace {

// A library's text without one cell's group, by brace count
std::string without_cell(const std::string& text, const std::string& cell) {
    auto at = text.find("cell (\"" + cell + "\")");
    if (at == std::string::npos)
        return text;
    auto open = text.find('{', at);
    int depth = 0;
    std::size_t end = open;
    for (; end < text.size(); ++end) {
        depth += text[end] == '{' ? 1 : text[end] == '}' ? -1 : 0;
        if (depth == 0)
            break;
    }
    return text.substr(0, at) + text.substr(end + 1);
}

}  // namespace

TEST(CellAged, LibraryMustComeFromTheNetlistsNow) {
    std::printf("an aged library names the SHA-256 of its netlists; another netlist, none named or a missing one fails\n");
    auto folder = fresh_folder("sources");
    fs::create_directories(folder / "tt_aged");
    std::ofstream(folder / "tt_aged/a.spice") << "* a\n";
    std::ofstream(folder / "tt_aged/b.spice") << "* b\n";
    std::string note = aged_sources_note({folder / "tt_aged/a.spice", folder / "tt_aged/b.spice"});
    std::ofstream(folder / "aged.lib") << "/* Generated by test; " << note << " */\nlibrary (x) {\n}\n";
    EXPECT_NO_THROW(check_aged_sources(folder / "aged.lib", folder / "tt_aged"));

    std::ofstream(folder / "tt_aged/b.spice") << "* b, written again\n";
    EXPECT_NE(input_error([&] { check_aged_sources(folder / "aged.lib", folder / "tt_aged"); })
                  .find("characterized from another " + (folder / "tt_aged/b.spice").string()),
              std::string::npos);
    fs::remove(folder / "tt_aged/a.spice");
    EXPECT_NE(input_error([&] { check_aged_sources(folder / "aged.lib", folder / "tt_aged"); }).find("missing"),
              std::string::npos);
    std::ofstream(folder / "plain.lib") << "/* Generated by test */\nlibrary (x) {\n}\n";
    EXPECT_NE(input_error([&] { check_aged_sources(folder / "plain.lib", folder / "tt_aged"); }).find("plain.lib:1"),
              std::string::npos);
    EXPECT_NE(input_error([&] { check_aged_sources(folder / "none.lib", folder / "tt_aged"); }).find("missing"),
              std::string::npos);
    fs::remove_all(folder);
}

TEST(CellAged, PathsNameACellThatTheAgedLibraryLacks) {
    std::printf("paths --with-aged on an aged library without xor2_1: exit 1 naming it, before any timing\n");
    auto folder = fresh_folder("paths");
    ASSERT_TRUE(fs::exists("build/netlist/tt/sky130_fd_sc_hd__xor2_1.spice")) << "make netlists writes it";
    for (const char* sub : {"build/lib", "build/netlist/tt_aged", "tests/cases/paths"})
        fs::create_directories(folder / sub);
    fs::copy_file("lib/tt_025C_1v80.lib", folder / "build/lib/tt_025C_1v80.lib");
    fs::copy_file("tests/cases/paths/three_gates.v", folder / "tests/cases/paths/three_gates.v");
    fs::copy_file("tests/cases/paths/three_gates.toml", folder / "tests/cases/paths/three_gates.toml");
    std::vector<fs::path> netlists;
    for (const char* cell : {"sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__xor2_1"}) {
        auto path = folder / "build/netlist/tt_aged" / (std::string(cell) + ".spice");
        fs::copy_file(fs::path("build/netlist/tt") / (std::string(cell) + ".spice"), path);
        netlists.push_back(path);
    }
    std::string text = read_file("lib/tt_025C_1v80.lib");
    text = text.substr(text.find('\n') + 1);
    std::ofstream(folder / "build/lib/tt_025C_1v80_aged.lib")
        << "/* test copy; " << aged_sources_note(netlists) << " */\n"
        << without_cell(text, "sky130_fd_sc_hd__xor2_1");
    auto outcome = run_binary(folder, "paths --corner tt --with-aged --design tests/cases/paths/three_gates.toml");
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.errors.find("tt_025C_1v80_aged.lib lacks sky130_fd_sc_hd__xor2_1"), std::string::npos)
        << outcome.errors;
    EXPECT_EQ(outcome.out.find("paths: "), std::string::npos) << outcome.out;
    fs::remove_all(folder);
}

TEST(CellAged, ShiftRowsOfTheConfigurationSeparateTheCases) {
    std::printf("the two shift rows, locked in signoff/apex-drift.limits.toml, put 0.989 and 1.011 outside and 0.991\n"
                "and 1.009 inside, and 0.66 and 1.51 outside and 0.68 and 1.49 inside\n");
    auto config = toml::parse_file("signoff/apex-drift.limits.toml");
    auto bounds = [&](const std::string& row) {
        std::pair<double, double> found{std::nan(""), std::nan("")};
        if (auto specs = config["spec"].as_array())
            for (const auto& node : *specs) {
                const auto* spec = node.as_table();
                if (spec && (*spec)["name"].value_or(std::string()) == row)
                    found = {(*spec)["min"].value_or(std::nan("")), (*spec)["max"].value_or(std::nan(""))};
            }
        return found;
    };
    auto within = [](const std::pair<double, double>& row, double value) {
        return value >= row.first && value <= row.second;
    };
    auto netlist = bounds("derate_netlist_shift_ratio");
    auto fitted = bounds("derate_fitted_shift_ratio");
    std::printf("  netlist row %g to %g, fitted row %g to %g\n", netlist.first, netlist.second, fitted.first,
                fitted.second);
    for (double value : {0.989, 1.011})
        EXPECT_FALSE(within(netlist, value)) << value;
    for (double value : {0.991, 1.009, 1.0})
        EXPECT_TRUE(within(netlist, value)) << value;
    for (double value : {0.66, 1.51})
        EXPECT_FALSE(within(fitted, value)) << value;
    for (double value : {0.68, 1.49, 1.0})
        EXPECT_TRUE(within(fitted, value)) << value;
}

TEST(CellAged, ChangeRatiosAtSharedPoints) {
    std::printf("table change over direct change at the points that both checks drew; a table that did not move reads 0\n");
    auto entry = [](const char* table, double slew, double table_ns, double direct_ns) {
        UnseenEntry e;
        e.cell = "c";
        e.arc = "A negative_unate";
        e.table = table;
        e.point = {slew, 0.01};
        e.table_ns = table_ns;
        e.direct_ns = direct_ns;
        return e;
    };
    UnseenResult fresh, aged;
    fresh.entries = {entry("cell_rise", 0.1, 0.100, 0.101), entry("cell_rise", 0.2, 0.200, 0.200),
                     entry("rise_transition", 0.1, 0.050, 0.050)};
    aged.entries = {entry("rise_transition", 0.1, 0.050, 0.054), entry("cell_rise", 0.2, 0.2005, 0.2009),
                    entry("cell_rise", 0.1, 0.110, 0.111)};
    auto ratios = change_ratios(fresh, aged, 0.002);
    ASSERT_EQ(ratios.size(), 2u);
    ASSERT_EQ(ratios["cell_rise"].size(), 1u);
    EXPECT_NEAR(ratios["cell_rise"][0], 1.0, 1e-9);
    ASSERT_EQ(ratios["rise_transition"].size(), 1u);
    EXPECT_NEAR(ratios["rise_transition"][0], 0.0, 1e-9);

    // A cell that only the fresh check holds is left out
    fresh.entries.push_back(entry("cell_rise", 0.1, 0.100, 0.101));
    fresh.entries.back().cell = "left_out";
    EXPECT_EQ(change_ratios(fresh, aged, 0.002).at("cell_rise").size(), 1u);
    fresh.entries.pop_back();

    // Points of one check that the other lacks, and no change over the floor
    aged.entries[0].point.slew_ns = 0.15;
    EXPECT_THROW(change_ratios(fresh, aged, 0.002), RunError);
    aged.entries[0].point.slew_ns = 0.1;
    EXPECT_THROW(change_ratios(fresh, aged, 0.02), RunError);
    aged.entries.pop_back();
    EXPECT_THROW(change_ratios(fresh, aged, 0.002), RunError);
}

TEST(CellAged, GapInfersTheShiftAtEachBiasAndAtVdd) {
    std::printf("dId/gm by hand at a sensing bias and at Vdd; no point at Vdd, or a gm of 0, fails\n");
    auto point = [](const char* bias, double vs, double delta, double gm) {
        device::GuardPoint p;
        p.device = "sky130_fd_pr__nfet_01v8";
        p.bias = bias;
        p.vs = vs;
        p.has_gm = true;
        p.direct_delta = delta;
        p.direct_gm = gm;
        return p;
    };
    std::vector<device::GuardPoint> points = {point("near_threshold", 0.9, 1e-6, 1e-4),
                                              point("nominal", 1.8, 4e-7, 2e-5)};
    auto rows = gap_rows(points, 0.010, 1.8);
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_NEAR(rows[0].inferred_vs, 0.010, 1e-12);
    EXPECT_NEAR(rows[0].inferred_vdd, 0.020, 1e-12);
    EXPECT_NEAR(rows[1].inferred_vs, 0.020, 1e-12);
    EXPECT_EQ(rows[0].applied_v, 0.010);

    EXPECT_THROW(gap_rows({points[0]}, 0.010, 1.8), RunError);
    points[0].direct_gm = 0;
    EXPECT_THROW(gap_rows(points, 0.010, 1.8), RunError);
}

TEST(CellAged, ConditionalGroupsPairByTheirCondition) {
    std::printf("fresh and aged conditional groups pair by when, whatever their order; one held by a single library "
                "is named and has no row\n");
    liberty::Table2 table{{0.1, 0.2}, {0.01, 0.02}, {{0.05, 0.06}, {0.07, 0.08}}};
    auto group = [&](const std::string& when, double scale) {
        liberty::LibraryArc arc{"Y", "B1", "negative_unate", {}, when, "", 0, {}};
        for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
            arc.tables[name] = table;
            for (auto& row : arc.tables[name].values)
                for (auto& value : row)
                    value *= scale;
        }
        return arc;
    };
    liberty::LibraryCell fresh{"c", {group("", 1.0), group("!A1", 0.8), group("A1", 0.9)}, {"A1", "B1"}, {}, {}};
    liberty::LibraryCell aged{"c", {group("", 1.1), group("A1", 0.99), group("!A1", 0.84)}, {"A1", "B1"}, {}, {}};
    auto changes = arc_changes({fresh}, {aged});
    ASSERT_EQ(changes.size(), 6u);
    EXPECT_EQ(changes[2].when, "!A1");
    EXPECT_NEAR(changes[2].delay_median_pct, 5, 1e-9);
    EXPECT_EQ(changes[4].when, "A1");
    EXPECT_NEAR(changes[4].delay_median_pct, 10, 1e-9);
    EXPECT_TRUE(one_sided_groups({fresh}, {aged}).empty());

    aged.arcs.erase(aged.arcs.begin() + 2);
    changes = arc_changes({fresh}, {aged});
    ASSERT_EQ(changes.size(), 4u);
    EXPECT_EQ(changes[2].when, "A1");
    auto lonely = one_sided_groups({fresh}, {aged});
    ASSERT_EQ(lonely.size(), 1u);
    EXPECT_EQ(lonely[0], "c B1 negative_unate when !A1 (fresh only)");
    EXPECT_EQ(one_sided_groups({aged}, {fresh})[0], "c B1 negative_unate when !A1 (aged only)");

    std::printf("a default group that the aged library lacks is still an error\n");
    aged.arcs.erase(aged.arcs.begin());
    EXPECT_THROW(arc_changes({fresh}, {aged}), RunError);

    std::printf("an unseen point of a conditional group that one check lacks is passed over, a default one is not\n");
    auto entry = [](const std::string& when, double table_ns, double direct_ns) {
        UnseenEntry e;
        e.cell = "c";
        e.arc = "B1 negative_unate" + (when.empty() ? "" : " when " + when);
        e.when = when;
        e.table = "cell_rise";
        e.point = {0.1, 0.01};
        e.table_ns = table_ns;
        e.direct_ns = direct_ns;
        return e;
    };
    UnseenResult before, after;
    before.entries = {entry("", 0.100, 0.101)};
    after.entries = {entry("", 0.110, 0.111), entry("!A1", 0.09, 0.09)};
    EXPECT_EQ(change_ratios(before, after, 0.002).at("cell_rise").size(), 1u);
    after.entries.erase(after.entries.begin());
    EXPECT_THROW(change_ratios(before, after, 0.002), RunError);
}
