// Bad input at the command line
#include "common/files.h"

#include <gtest/gtest.h>

#include <cctype>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sys/wait.h>
#include <unistd.h>
#include <utility>
#include <vector>

namespace {

namespace fs = std::filesystem;

struct Outcome {
    int status = -1;
    std::string errors;
    std::string output;
};

fs::path binary() {
    fs::path path = fs::absolute("build/bin/apex-drift");
    if (!fs::exists(path))
        ADD_FAILURE() << "build/bin/apex-drift is missing; run the tests from the project root after make";
    return path;
}

// A fresh empty folder to run in, so that anything written shows
fs::path fresh_folder(const std::string& name) {
    fs::path folder = fs::temp_directory_path() / ("apex-drift-cli-" + std::to_string(::getpid()) + "-" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

Outcome run(const fs::path& folder, const std::string& environment, const std::string& arguments) {
    std::string command = "cd '" + folder.string() + "' && env " + environment + " '" + binary().string() + "' " +
                          arguments + " > stdout.txt 2> stderr.txt";
    int raw = std::system(command.c_str());
    Outcome outcome;
    outcome.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    outcome.errors = apex::read_file(folder / "stderr.txt");
    outcome.output = apex::read_file(folder / "stdout.txt");
    fs::remove(folder / "stdout.txt");
    fs::remove(folder / "stderr.txt");
    return outcome;
}

// Only the files that the test put there
void expect_nothing_written(const fs::path& folder, std::size_t placed) {
    std::size_t count = 0;
    for (auto it = fs::recursive_directory_iterator(folder); it != fs::recursive_directory_iterator(); ++it)
        ++count;
    EXPECT_EQ(count, placed) << "something was written in " << folder;
}

// A case file of one pfet_01v8 case, five devices and two windows
void write_one_case(const fs::path& path) {
    std::ofstream(path) << "devices = 5\nwindows_s = [0.01, 0.1]\nsampling_s = 0.001\nseed = 1\n[[case]]\n"
                           "device = \"sky130_fd_pr__pfet_01v8\"\nbias = \"nominal\"\nK = 0.8\nmu_l = -2.8\n"
                           "sigma_l = 0.1\nmu_u = -2.1\nsigma_u = 0.25\nN0 = 10\nmu_N = 0.78\nsigma_N = 1.84\n"
                           "noise_share = 0.2\n";
}

// The case file, one MCF sample file and the widths that mcf-figures reads beside a fit
void write_fit_inputs(const fs::path& folder) {
    write_one_case(folder / "cases.toml");
    fs::create_directories(folder / "build/mcf/tt");
    std::ofstream(folder / "build/mcf/tt/sky130_fd_pr__pfet_01v8.nominal.csv") << "samples\n";
    std::ofstream(folder / "build/mcf/tt/width.csv")
        << "case,window_s,true_count,devices,width\nreference,0,10,40,0.139\n"
           "sky130_fd_pr__pfet_01v8/nominal,0.01,0.678,5,0.5\nsky130_fd_pr__pfet_01v8/nominal,0.1,1.728,5,0.4\n";
}

std::string pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0')
        ADD_FAILURE() << "PDK_ROOT is not set for the tests";
    return root == nullptr ? "" : root;
}

}  // namespace

TEST(CliBadInput, PdkRootUnset) {
    std::printf("PDK_ROOT unset: exit 2 naming it\n");
    auto folder = fresh_folder("pdk");
    auto outcome = run(folder, "-u PDK_ROOT", "characterize --cells inv_4 --out lib.lib");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("PDK_ROOT"), std::string::npos) << outcome.errors;
    expect_nothing_written(folder, 0);
}

TEST(CliBadInput, MissingModelFile) {
    std::printf("model entry missing: exit 2 naming the file\n");
    auto folder = fresh_folder("model");
    auto outcome = run(folder, "PDK_ROOT=" + folder.string(), "characterize --cells inv_4 --out lib.lib");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("continuous/sky130.lib.spice is missing"), std::string::npos) << outcome.errors;
    expect_nothing_written(folder, 0);
}

TEST(CliBadInput, MissingNetlist) {
    std::printf("cell netlist missing: exit 2 naming the file\n");
    auto folder = fresh_folder("netlist");
    auto outcome = run(folder, "PDK_ROOT=" + pdk_root(), "characterize --cells inv_4 --out lib.lib");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("build/netlist/tt/sky130_fd_sc_hd__inv_4.spice is missing"), std::string::npos)
        << outcome.errors;
    expect_nothing_written(folder, 0);
}

TEST(CliBadInput, NoOrUnknownCommandPrintsTheTable) {
    std::printf("no command, an unknown command and an unknown option: exit 2 with the table of commands\n");
    auto folder = fresh_folder("command");
    for (const char* arguments : {"", "characterise", "characterize --cell inv_4"}) {
        auto outcome = run(folder, "PDK_ROOT=" + pdk_root(), arguments);
        EXPECT_EQ(outcome.status, 2) << arguments;
        for (const char* line : {"usage: apex-drift COMMAND [options]", "  characterize   write the Liberty library",
                                 "  paths          time the worst paths of the bench's designs", "  --design FILE "})
            EXPECT_NE(outcome.errors.find(line), std::string::npos) << arguments << ": " << outcome.errors;
    }
    EXPECT_NE(run(folder, "", "").errors.find("no command given"), std::string::npos);
    EXPECT_NE(run(folder, "", "characterise").errors.find("unknown command 'characterise'"), std::string::npos);
    expect_nothing_written(folder, 0);
}

TEST(CliBadInput, CommandArgumentsMustBeWhole) {
    std::printf("an option without its value, an empty list, and a command short of its names each exit 2\n");
    auto folder = fresh_folder("arguments");
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"characterize --cells", "option --cells needs a value"},
        {"characterize --cells ''", "--cells names no cell"},
        {"truth", "truth takes one cell name"},
        {"idvg --devices ''", "--devices names no device"},
        {"delta-id", "delta-id takes one device name"},
        {"delta-id nfet_01v8 --bias 0.9", "delta-id needs --bias V and --shift V"},
    };
    for (const auto& [arguments, part] : cases) {
        auto outcome = run(folder, "PDK_ROOT=" + pdk_root(), arguments);
        std::printf("  %s: %s", arguments.c_str(), outcome.errors.c_str());
        EXPECT_EQ(outcome.status, 2) << arguments;
        EXPECT_NE(outcome.errors.find(part), std::string::npos) << arguments << ": " << outcome.errors;
    }
    expect_nothing_written(folder, 0);
}

TEST(CliBadInput, UnknownCell) {
    std::printf("unknown cell: exit 2 listing the known cells\n");
    auto folder = fresh_folder("cell");
    auto outcome = run(folder, "PDK_ROOT=" + pdk_root(), "characterize --cells nand9_9 --out lib.lib");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("unknown cell 'sky130_fd_sc_hd__nand9_9'"), std::string::npos) << outcome.errors;
    EXPECT_NE(outcome.errors.find("sky130_fd_sc_hd__xor2_1"), std::string::npos) << outcome.errors;
    expect_nothing_written(folder, 0);
}

TEST(CliBadInput, UnknownKit) {
    std::printf("made-up kit nokit: exit 2 listing the known kits\n");
    auto folder = fresh_folder("kit");
    auto outcome = run(folder, "PDK_ROOT=" + pdk_root(), "characterize --kit nokit --out lib.lib");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("unknown kit 'nokit'; the known kits are sky130hd"), std::string::npos)
        << outcome.errors;
    expect_nothing_written(folder, 0);
}

TEST(CliBadInput, TemperatureOutOfRange) {
    std::printf("temperature 126 C and -41 C: exit 2\n");
    auto folder = fresh_folder("temp");
    for (const char* temp : {"126", "-41"}) {
        auto outcome = run(folder, "PDK_ROOT=" + pdk_root(), std::string("characterize --temp ") + temp);
        EXPECT_EQ(outcome.status, 2) << temp;
        EXPECT_NE(outcome.errors.find("outside -40 C to 125 C"), std::string::npos) << outcome.errors;
    }
    expect_nothing_written(folder, 0);
}

TEST(CliBadInput, GarbledSettingsGiveTheLine) {
    std::printf("garbled settings file: exit 2 with its line\n");
    auto folder = fresh_folder("settings");
    std::ofstream(folder / "bad.toml") << "corner = \"tt\"\ntemp = = 25\n";
    auto outcome = run(folder, "PDK_ROOT=" + pdk_root(), "characterize --settings bad.toml");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("bad.toml:2:"), std::string::npos) << outcome.errors;
    std::ofstream(folder / "bad.toml") << "corner = \"tt\"\nspeed = 3\n";
    outcome = run(folder, "PDK_ROOT=" + pdk_root(), "characterize --settings bad.toml");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("bad.toml:2: unknown key 'speed'"), std::string::npos) << outcome.errors;
    expect_nothing_written(folder, 1);
}

TEST(CliBadInput, GarbledLibertyHeaderGivesTheLine) {
    std::printf("garbled Liberty header: exit 2 with its line\n");
    auto folder = fresh_folder("liberty");
    std::ofstream(folder / "bad.lib") << "library (x) {\n  time_unit : \"1ns\";\n  delay_model : ) ;\n}\n";
    auto outcome = run(folder, "PDK_ROOT=" + pdk_root(), "header --lib bad.lib");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("bad.lib:3:"), std::string::npos) << outcome.errors;
    std::ofstream(folder / "bad.lib") << "library (x) {\n  time_unit : \"1ns\";\n";
    outcome = run(folder, "PDK_ROOT=" + pdk_root(), "header --lib bad.lib");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("bad.lib:2:"), std::string::npos) << outcome.errors;
    expect_nothing_written(folder, 1);
}

TEST(CliBadInput, GridAndUnseenRefuseBadInput) {
    std::printf("grid with no cell or an unknown one, and unseen with no library: exit 2, nothing written\n");
    auto folder = fresh_folder("grid");
    auto outcome = run(folder, "PDK_ROOT=" + pdk_root(), "grid");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("grid takes one cell name"), std::string::npos) << outcome.errors;
    outcome = run(folder, "PDK_ROOT=" + pdk_root(), "grid nand9_9");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("unknown cell"), std::string::npos) << outcome.errors;
    outcome = run(folder, "PDK_ROOT=" + pdk_root(), "unseen --lib none.lib");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("library none.lib does not exist"), std::string::npos) << outcome.errors;
    outcome = run(folder, "PDK_ROOT=" + pdk_root(), "paths --lib none.lib");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("library none.lib does not exist"), std::string::npos) << outcome.errors;
    std::string sample = fs::absolute("lib/tt_025C_1v80.lib").string();
    outcome = run(folder, "PDK_ROOT=" + pdk_root(), "paths --lib " + sample + " --design none.toml");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("none.toml"), std::string::npos) << outcome.errors;
    std::string design = fs::absolute("tests/cases/paths/adder4_parity.toml").string();
    outcome = run(folder, "PDK_ROOT=" + pdk_root(), "paths --lib " + sample + " --design " + design);
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("mapped netlist build/paths/adder4_parity.v does not exist"), std::string::npos)
        << outcome.errors;
    expect_nothing_written(folder, 0);
}

TEST(CliBadInput, AccuracyGateMayNotStandPending) {
    std::printf("pending list: an unseen-point, timed-path or reference row fails, a todo row passes, a missing list "
                "fails\n");
    auto folder = fresh_folder("pending");
    auto script = fs::absolute("tests/check_pending.sh").string();
    auto status_of = [&](const std::string& rows) {
        std::ofstream(folder / "pending") << rows;
        int raw = std::system(("bash '" + script + "' '" + (folder / "pending").string() + "' > /dev/null").c_str());
        return WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    };
    EXPECT_EQ(status_of("todo:paths     timed paths are not built\n"), 0);
    EXPECT_EQ(status_of("todo:paths     not built\napex-drift:spec:fresh_unseen_error   1.2 times\n"), 1);
    EXPECT_EQ(status_of("apex-drift:reference:tt   median 11 %\n"), 1);
    EXPECT_EQ(status_of("*:spec:paths_error   4 %\n"), 1);
    EXPECT_EQ(status_of("todo:regress   not built\napex-drift:spec:timed_path_error   10.01 %\n"), 1);
    EXPECT_EQ(status_of("apex-drift:spec:aged_unseen_error   1.02 times\n"), 1);
    fs::remove(folder / "pending");
    int raw = std::system(("bash '" + script + "' '" + (folder / "pending").string() + "' > /dev/null").c_str());
    EXPECT_EQ(WIFEXITED(raw) ? WEXITSTATUS(raw) : -1, 1);

    std::printf("the fit's misses must stand by name, no more and no fewer\n");
    auto with_misses = [&](const std::string& rows, const std::string& misses) {
        std::ofstream(folder / "pending") << rows;
        std::ofstream(folder / "misses") << misses;
        int status = std::system(("bash '" + script + "' '" + (folder / "pending").string() + "' '" +
                                  (folder / "misses").string() + "' > /dev/null")
                                     .c_str());
        return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    };
    std::string a = "mcf:n:nfet_01v8/nominal/1s    recovered 3.9, true 3.5\n";
    std::string b = "mcf:n:pfet_01v8/nominal/50s    recovered 6.5, true 7.2\n";
    EXPECT_EQ(with_misses("todo:paths  not built\n" + a + b, b + a), 0);
    EXPECT_EQ(with_misses("todo:paths  not built\n" + a, a + b), 1);
    EXPECT_EQ(with_misses("todo:paths  not built\n" + a + b, a), 1);
    std::ofstream(folder / "pending") << a;
    fs::remove(folder / "misses");
    raw = std::system(("bash '" + script + "' '" + (folder / "pending").string() + "' '" +
                       (folder / "misses").string() + "' > /dev/null").c_str());
    EXPECT_EQ(WIFEXITED(raw) ? WEXITSTATUS(raw) : -1, 1);

    std::printf("the cells left out of the library must stand by name, no more and no fewer\n");
    auto with_left_out = [&](const std::string& rows, const std::string& left_out) {
        std::ofstream(folder / "pending") << rows;
        std::ofstream(folder / "misses") << a;
        std::ofstream(folder / "left_out") << left_out;
        int status = std::system(("bash '" + script + "' '" + (folder / "pending").string() + "' '" +
                                  (folder / "misses").string() + "' '" + (folder / "left_out").string() +
                                  "' > /dev/null")
                                     .c_str());
        return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    };
    std::string xor2 = "apex-drift:liberty:sky130_fd_sc_hd__xor2_1/tt/present    left out: kit median 10.4 %\n";
    std::string nor3 = "apex-drift:liberty:sky130_fd_sc_hd__nor3_1/tt/present    left out: kit median 11.0 %\n";
    EXPECT_EQ(with_left_out(a + nor3 + xor2, xor2 + nor3), 0);
    EXPECT_EQ(with_left_out(a, ""), 0);
    EXPECT_EQ(with_left_out(a + xor2, xor2 + nor3), 1);
    EXPECT_EQ(with_left_out(a + xor2 + nor3, nor3), 1);
    EXPECT_EQ(with_left_out(a + xor2, ""), 1);

    std::printf("a left-out row with other figures, or a garbled list of cells left out, fails\n");
    std::string xor2_later = "apex-drift:liberty:sky130_fd_sc_hd__xor2_1/tt/present    left out: kit median 14.0 %\n";
    EXPECT_EQ(with_left_out(a + xor2, xor2_later), 1);
    EXPECT_EQ(with_left_out(a + "apex-drift:liberty:sky130_fd_sc_hd__xor2_1/tt/present   left   out: kit median 10.4 %\n",
                            xor2), 0);
    EXPECT_EQ(with_left_out(a, "apex-drift:liberty:sky130_fd_sc_hd__xor2_1/tt/present: left out\n"), 1);
    EXPECT_EQ(with_left_out(a, std::string("left out\0\0", 10)), 1);
    std::ofstream(folder / "pending") << a;
    fs::remove(folder / "left_out");
    raw = std::system(("bash '" + script + "' '" + (folder / "pending").string() + "' '" +
                       (folder / "misses").string() + "' '" + (folder / "left_out").string() + "' > /dev/null")
                          .c_str());
    EXPECT_EQ(WIFEXITED(raw) ? WEXITSTATUS(raw) : -1, 1);

    std::printf("the fresh and the aged list together: each row once, from either, and a missing second list fails\n");
    std::string aged_xor2 = "apex-drift:liberty:sky130_fd_sc_hd__xor2_1/tt_aged/present    left out: unseen 1.2\n";
    auto with_both = [&](const std::string& rows, const std::string& fresh, const std::string* aged) {
        std::ofstream(folder / "pending") << rows;
        std::ofstream(folder / "left_out") << fresh;
        fs::remove(folder / "aged_left_out");
        if (aged)
            std::ofstream(folder / "aged_left_out") << *aged;
        int status = std::system(("bash '" + script + "' '" + (folder / "pending").string() + "' '" +
                                  (folder / "misses").string() + "' '" + (folder / "left_out").string() + "' '" +
                                  (folder / "aged_left_out").string() + "' > /dev/null")
                                     .c_str());
        return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    };
    std::string none;
    EXPECT_EQ(with_both(a + xor2 + aged_xor2, xor2, &aged_xor2), 0);
    EXPECT_EQ(with_both(a + aged_xor2, none, &aged_xor2), 0);
    EXPECT_EQ(with_both(a + xor2, xor2, &aged_xor2), 1);
    EXPECT_EQ(with_both(a + xor2 + aged_xor2, xor2, &none), 1);
    EXPECT_EQ(with_both(a, none, nullptr), 1);
    fs::remove_all(folder);
}

TEST(CliBadInput, ConditionalGroupLeftOutMustStandPending) {
    std::printf("a conditional group left out of either library stands pending by name with its figures, and no "
                "other\n");
    auto folder = fresh_folder("pending-conditional");
    auto script = fs::absolute("tests/check_pending.sh").string();
    std::string miss = "mcf:n:nfet_01v8/nominal/1s    recovered 3.9, true 3.5\n";
    std::ofstream(folder / "misses") << miss;
    auto status_of = [&](const std::string& rows, const std::string& fresh, const std::string& aged) {
        std::ofstream(folder / "pending") << miss << rows;
        std::ofstream(folder / "left_out") << fresh;
        std::ofstream(folder / "aged_left_out") << aged;
        int raw = std::system(("bash '" + script + "' '" + (folder / "pending").string() + "' '" +
                               (folder / "misses").string() + "' '" + (folder / "left_out").string() + "' '" +
                               (folder / "aged_left_out").string() + "' > /dev/null")
                                  .c_str());
        return WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    };
    std::string fresh = "arc:sky130_fd_sc_hd__mux2i_1/tt/A0/negative_unate/A1&!S    left out of the library, its "
                        "default group kept: worst unseen-point error 1.042 times the bound\n";
    std::string aged = "arc:sky130_fd_sc_hd__a21oi_2/tt_aged/B1/negative_unate/!A1&A2    left out of the library, "
                       "its default group kept: worst unseen-point error 1.101 times the bound\n";
    std::string cell = "apex-drift:liberty:sky130_fd_sc_hd__xor2_1/tt/present    left out: kit median 10.4 %\n";
    EXPECT_EQ(status_of(fresh + aged, fresh, aged), 0);
    EXPECT_EQ(status_of(aged + cell + fresh, fresh + cell, aged), 0);
    EXPECT_EQ(status_of(fresh, fresh, aged), 1);
    EXPECT_EQ(status_of(fresh + aged, fresh, ""), 1);
    EXPECT_EQ(status_of(fresh + aged, "", ""), 1);

    std::printf("a row with other figures, or one whose key is cut short, fails\n");
    std::string later = "arc:sky130_fd_sc_hd__mux2i_1/tt/A0/negative_unate/A1&!S    left out of the library, its "
                        "default group kept: worst unseen-point error 1.090 times the bound\n";
    EXPECT_EQ(status_of(later + aged, fresh, aged), 1);
    EXPECT_EQ(status_of(fresh + aged, fresh, "arc:sky130_fd_sc_hd__a21oi_2/tt_aged/B1    left out\n"), 1);
}

TEST(CliBadInput, UnseenGateExitsOneOnAMiss) {
    std::printf("unseen --gate on the committed sample with cell_fall 6 %% high: exit 1, the figure and point printed\n");
    auto folder = fresh_folder("gate");
    std::string text = apex::read_file("lib/tt_025C_1v80.lib");

    // Scale every value of the cell_fall table by 1.06
    auto table = text.find("cell_fall (");
    ASSERT_NE(table, std::string::npos);
    auto start = text.find("values (", table);
    auto end = text.find(");", start);
    ASSERT_NE(end, std::string::npos);
    std::string scaled;
    for (std::size_t k = start; k < end;) {
        char c = text[k];
        if (std::isdigit(static_cast<unsigned char>(c))) {
            std::size_t used = 0;
            double value = std::stod(text.substr(k, 32), &used);
            char number[32];
            std::snprintf(number, sizeof number, "%.9g", value * 1.06);
            scaled += number;
            k += used;
        } else {
            scaled += c;
            ++k;
        }
    }
    text.replace(start, end - start, scaled);
    std::ofstream(folder / "scaled.lib") << text;

    std::string command = "'" + binary().string() + "' unseen --gate --lib '" + (folder / "scaled.lib").string() +
                          "' > '" + (folder / "out.txt").string() + "' 2> '" + (folder / "err.txt").string() + "'";
    int raw = std::system(command.c_str());
    EXPECT_EQ(WIFEXITED(raw) ? WEXITSTATUS(raw) : -1, 1);
    std::string out = apex::read_file(folder / "out.txt");
    std::string errors = apex::read_file(folder / "err.txt");
    EXPECT_NE(out.find("table cell_fall"), std::string::npos) << out;
    EXPECT_NE(out.find("error_over_bound = "), std::string::npos) << out;
    EXPECT_NE(errors.find("miss the bound"), std::string::npos) << errors;
    fs::remove_all(folder);
}

TEST(CliBadInput, UnknownDeviceAndBiasAboveNominal) {
    std::printf("idvg with an unknown device lists the six; delta-id above the nominal bias exits 2\n");
    auto folder = fresh_folder("device");
    auto outcome = run(folder, "PDK_ROOT=" + pdk_root(), "idvg --devices nofet_01v8");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("unknown device 'sky130_fd_pr__nofet_01v8'"), std::string::npos) << outcome.errors;
    EXPECT_NE(outcome.errors.find("sky130_fd_pr__nfet_g5v0d10v5"), std::string::npos) << outcome.errors;
    outcome = run(folder, "PDK_ROOT=" + pdk_root(), "delta-id nfet_01v8 --bias 1.801 --shift 0.01");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("lies above its nominal 1.8 V"), std::string::npos) << outcome.errors;

    std::printf("exactly 1.8 V passes the bias check and stops only at the missing table\n");
    outcome = run(folder, "PDK_ROOT=" + pdk_root(), "delta-id nfet_01v8 --bias 1.8 --shift 0.01");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_EQ(outcome.errors.find("lies above"), std::string::npos) << outcome.errors;
    EXPECT_NE(outcome.errors.find("is missing"), std::string::npos) << outcome.errors;

    std::printf("temperatures just past -40 C and 125 C exit 2\n");
    for (const char* temp : {"-40.001", "125.001"}) {
        outcome = run(folder, "PDK_ROOT=" + pdk_root(), std::string("idvg --temp ") + temp);
        EXPECT_EQ(outcome.status, 2) << temp;
        EXPECT_NE(outcome.errors.find("temp"), std::string::npos) << outcome.errors;
    }
    expect_nothing_written(folder, 0);

    std::printf("-40 C and 125 C run\n");
    auto decks = fs::absolute("decks").string();
    for (const char* temp : {"-40", "125"}) {
        outcome = run(folder, "PDK_ROOT=" + pdk_root() + " APEX_DRIFT_DECKS=" + decks,
                      std::string("idvg --devices nfet_01v8 --no-cache --temp ") + temp);
        EXPECT_EQ(outcome.status, 0) << temp << ": " << outcome.errors;
    }
    std::printf("a run of one device writes its table and leaves the report alone\n");
    EXPECT_TRUE(fs::exists(folder / "build/idvg/tt/sky130_fd_pr__nfet_01v8.csv"));
    EXPECT_FALSE(fs::exists(folder / "build/idvg/report.md"));
    fs::remove_all(folder);
}

TEST(CliBadInput, McfFiguresNeedTheirFile) {
    std::printf("mcf-figures with no width file, and with a garbled one: exit 2 naming it\n");
    auto folder = fresh_folder("mcf-figures");
    fs::create_directories(folder / "tests/cases/mcf");
    fs::copy_file("tests/cases/mcf/default.toml", folder / "tests/cases/mcf/default.toml");
    auto outcome = run(folder, "PDK_ROOT=" + pdk_root(), "mcf-figures");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("build/mcf/tt/width.csv is missing"), std::string::npos) << outcome.errors;
    fs::create_directories(folder / "build/mcf/tt");
    std::ofstream(folder / "build/mcf/tt/width.csv") << "case,window_s,true_count,devices,width\nreference,0,10,40,abc\n";
    outcome = run(folder, "PDK_ROOT=" + pdk_root(), "mcf-figures");
    EXPECT_EQ(outcome.status, 2);
    std::ofstream(folder / "build/mcf/tt/width.csv") << "case,window_s,true_count,devices,width\nreference,0,10,40,0.139\n";
    outcome = run(folder, "PDK_ROOT=" + pdk_root(), "mcf-figures");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("0 case rows"), std::string::npos) << outcome.errors;
    fs::remove_all(folder);
}

TEST(CliBadInput, FitStudyRefusesBadRunsAndSeeds) {
    std::printf("fit-study: seeds of 0, 101 or 1.5, an unknown case or change, and a bad draw count exit 2\n");
    auto folder = fresh_folder("fit-study");
    fs::create_directories(folder / "tests/cases/mcf");
    fs::copy_file("tests/cases/mcf/default.toml", folder / "tests/cases/mcf/default.toml");
    auto expect_refused = [&](const std::string& arguments, const std::string& text) {
        auto outcome = run(folder, "PDK_ROOT=" + pdk_root(), "fit-study " + arguments);
        EXPECT_EQ(outcome.status, 2) << arguments;
        EXPECT_NE(outcome.errors.find(text), std::string::npos) << arguments << ": " << outcome.errors;
    };
    for (const char* seeds : {"0", "101", "1.5"})
        expect_refused(std::string("nfet_01v8/nominal --seeds ") + seeds, "--seeds takes a whole number from 1 to 100");

    // Seeds of 1 and 100 pass on to the runs, which name the bad change
    for (const char* seeds : {"1", "100"})
        expect_refused(std::string("nfet_01v8/nominal --runs as_is+bogus --seeds ") + seeds, "unknown change bogus");
    expect_refused("nfet_01v8/sideways", "no case sky130_fd_pr__nfet_01v8 sideways");
    expect_refused("nfet_01v8", "is not DEVICE/BIAS");
    expect_refused("nfet_01v8/nominal --runs draws_2k", "draws_2k needs a whole number");
    expect_refused("nfet_01v8/nominal --runs draws_0", "draws_0 leaves the model no draw");
    expect_refused("nfet_01v8/nominal --runs draws_1+bogus", "unknown change bogus");
    expect_refused("nfet_01v8/nominal --runs seed_", "seed_ needs a whole number");
    expect_nothing_written(folder, 4);
    fs::remove_all(folder);
}

TEST(CliBadInput, CaseFileWithUnknownDeviceOrNegativeWindow) {
    std::printf("a case file with an unknown device or a negative window exits 2 for mcf and fit\n");
    auto folder = fresh_folder("cases");
    std::string head = "devices = 5\nwindows_s = [0.01, 0.1]\nsampling_s = 0.001\nseed = 1\n";
    std::string entry = "[[case]]\ndevice = \"sky130_fd_pr__pfet_01v8\"\nbias = \"nominal\"\nK = 0.8\nmu_l = -2.8\n"
                        "sigma_l = 0.1\nmu_u = -2.1\nsigma_u = 0.25\nN0 = 10\nmu_N = 0.78\nsigma_N = 1.84\n"
                        "noise_share = 0.2\n";
    std::string unknown = entry;
    unknown.replace(unknown.find("pfet_01v8"), 9, "nofet_01v8");
    std::string negative = head;
    negative.replace(negative.find("[0.01, 0.1]"), 11, "[-0.01, 0.1]");
    for (const auto& [name, text] : {std::pair{"unknown.toml", head + unknown}, std::pair{"negative.toml", negative + entry}}) {
        std::ofstream(folder / name) << text;
        for (const char* command : {"mcf", "fit"}) {
            auto outcome = run(folder, "PDK_ROOT=" + pdk_root(), std::string(command) + " --cases " + name);
            EXPECT_EQ(outcome.status, 2) << command << " " << name << ": " << outcome.errors;
        }
        fs::remove(folder / name);
    }
    expect_nothing_written(folder, 0);
    fs::remove_all(folder);
}

TEST(CliBadInput, McfFiguresMatchTheFitToTheCaseFile) {
    std::printf("mcf-figures: a fit with every case and window passes; a repeated row or an older fit exits 2\n");
    auto folder = fresh_folder("mcf-fit");
    write_fit_inputs(folder);
    std::string head = "device,bias,window_s,true_count,recovered_count,width,n_error_over_width\n";
    std::string first = "sky130_fd_pr__pfet_01v8,nominal,0.01,0.678,0.7,0.5,0.06\n";
    std::string second = "sky130_fd_pr__pfet_01v8,nominal,0.1,1.728,1.8,0.4,0.1\n";

    std::ofstream(folder / "build/mcf/tt/fit.csv") << head << second << first;
    auto outcome = run(folder, "PDK_ROOT=" + pdk_root(), "mcf-figures --cases cases.toml");
    EXPECT_EQ(outcome.status, 0) << outcome.errors;

    std::ofstream(folder / "build/mcf/tt/fit.csv") << head << first << first;
    outcome = run(folder, "PDK_ROOT=" + pdk_root(), "mcf-figures --cases cases.toml");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("comes twice"), std::string::npos) << outcome.errors;

    std::ofstream(folder / "build/mcf/tt/fit.csv") << head << first << second;
    fs::last_write_time(folder / "build/mcf/tt/fit.csv",
                        fs::last_write_time(folder / "build/mcf/tt/sky130_fd_pr__pfet_01v8.nominal.csv") -
                            std::chrono::hours(1));
    outcome = run(folder, "PDK_ROOT=" + pdk_root(), "mcf-figures --cases cases.toml");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_NE(outcome.errors.find("is older than"), std::string::npos) << outcome.errors;
    fs::remove_all(folder);
}

TEST(CliBadInput, McfFiguresPrintEachFieldOfTheFitRow) {
    std::printf("mcf-figures: a fit row prints its device, bias, window, recovered count, true count and W in place\n");
    auto folder = fresh_folder("mcf-row");
    write_fit_inputs(folder);
    // Every field differs from every other, so a field printed in another's place shows
    std::ofstream(folder / "build/mcf/tt/fit.csv")
        << "device,bias,window_s,true_count,recovered_count,width,n_error_over_width\n"
           "sky130_fd_pr__pfet_01v8,nominal,0.01,0.678,0.7,0.5,0.06\n"
           "sky130_fd_pr__pfet_01v8,nominal,0.1,1.728,1.8,0.4,0.1\n";
    auto outcome = run(folder, "PDK_ROOT=" + pdk_root(), "mcf-figures --cases cases.toml");
    EXPECT_EQ(outcome.status, 0) << outcome.errors;
    std::string line = "mcf: sky130_fd_pr__pfet_01v8 nominal window 0.01 s: recovered count 0.7, true count 0.678, "
                       "W 0.5\n";
    std::printf("  %s", line.c_str());
    EXPECT_NE(outcome.output.find(line), std::string::npos) << outcome.output;
    fs::remove_all(folder);
}

TEST(CliBadInput, McfFiguresRefuseGarbledWidthAndFitFiles) {
    std::printf("mcf-figures: a wrong header or field count in either file, a missing fit or sample file, and a fit "
                "short of a window each exit 2 naming the file and line\n");
    auto folder = fresh_folder("mcf-garbled");
    write_one_case(folder / "cases.toml");
    fs::create_directories(folder / "build/mcf/tt");
    std::string width_head = "case,window_s,true_count,devices,width\n";
    std::string widths = "reference,0,10,40,0.139\nsky130_fd_pr__pfet_01v8/nominal,0.01,0.678,5,0.5\n"
                         "sky130_fd_pr__pfet_01v8/nominal,0.1,1.728,5,0.4\n";
    std::string fit_head = "device,bias,window_s,true_count,recovered_count,width,n_error_over_width\n";
    std::string first = "sky130_fd_pr__pfet_01v8,nominal,0.01,0.678,0.7,0.5,0.06\n";
    std::string second = "sky130_fd_pr__pfet_01v8,nominal,0.1,1.728,1.8,0.4,0.1\n";
    auto figures = [&](const std::string& width, const std::string& fit, bool samples, const std::string& part) {
        std::ofstream(folder / "build/mcf/tt/width.csv", std::ios::trunc) << width;
        fs::remove(folder / "build/mcf/tt/fit.csv");
        fs::remove(folder / "build/mcf/tt/sky130_fd_pr__pfet_01v8.nominal.csv");
        if (samples)
            std::ofstream(folder / "build/mcf/tt/sky130_fd_pr__pfet_01v8.nominal.csv") << "samples\n";
        if (!fit.empty())
            std::ofstream(folder / "build/mcf/tt/fit.csv") << fit;
        auto outcome = run(folder, "PDK_ROOT=" + pdk_root(), "mcf-figures --cases cases.toml");
        std::printf("  %s", outcome.errors.c_str());
        EXPECT_EQ(outcome.status, part.empty() ? 0 : 2) << outcome.errors;
        if (!part.empty()) {
            EXPECT_NE(outcome.errors.find(part), std::string::npos) << outcome.errors;
        }
    };
    figures(width_head + widths, fit_head + first + second, true, "");
    figures("case,window,true_count,devices,width\n" + widths, fit_head + first + second, true,
            "build/mcf/tt/width.csv:1: expected the header case,window_s,true_count,devices,width");
    figures(width_head + "reference,0,10,40\n", fit_head + first + second, true, "build/mcf/tt/width.csv:2: expected five "
                                                                                "fields");
    figures(width_head + widths, "", true, "build/mcf/tt/fit.csv is missing");
    figures(width_head + widths, fit_head + first + second, false, "sky130_fd_pr__pfet_01v8.nominal.csv is missing");
    figures(width_head + widths, "device,bias,window_s\n" + first + second, true,
            "build/mcf/tt/fit.csv:1: expected the header device,bias,window_s,true_count,recovered_count,width,"
            "n_error_over_width");
    figures(width_head + widths, fit_head + "sky130_fd_pr__pfet_01v8,nominal,0.01,0.678,0.7,0.5\n" + second, true,
            "build/mcf/tt/fit.csv:2: expected seven fields");
    figures(width_head + widths, fit_head + second, true, "1 recovered counts where the case file needs 2");
    fs::remove_all(folder);
}

TEST(CliBadInput, EveryPlantedFaultStillApplies) {
    std::printf("every patch in tests/faults/ is marked a deliberate test bug and applies to the tree as it stands\n");
    std::size_t patches = 0;
    for (const auto& entry : fs::directory_iterator("tests/faults")) {
        if (entry.path().extension() != ".patch")
            continue;
        ++patches;
        std::string text = apex::read_file(entry.path());
        EXPECT_EQ(text.rfind("Deliberate test bug", 0), 0u) << entry.path();
        std::string command = "patch --dry-run --batch --silent -p1 < '" + entry.path().string() + "' > /dev/null 2>&1";
        int raw = std::system(command.c_str());
        EXPECT_TRUE(WIFEXITED(raw) && WEXITSTATUS(raw) == 0) << entry.path() << " no longer applies";
        std::printf("  %s applies\n", entry.path().filename().c_str());
    }
    EXPECT_GE(patches, 3u);
}
