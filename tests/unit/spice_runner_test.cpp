// ngspice runner and cache tests
#include "common/cores.h"
#include "common/error.h"
#include "common/files.h"
#include "spice/cache.h"
#include "spice/deck.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <sched.h>
#include <set>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

using namespace apex;
using namespace apex::spice;
namespace fs = std::filesystem;

namespace {

const fs::path cases = "tests/cases/spice";

void report(const std::string& text) {
    std::cout << "[ spice    ] " << text << std::endl;
}

void write_text(const fs::path& path, const std::string& text) {
    fs::create_directories(path.parent_path());
    std::ofstream(path, std::ios::binary) << text;
}

// Replace the one occurrence of from; a missing one fails the test
void edit_file(const fs::path& path, const std::string& from, const std::string& to) {
    std::string text = read_file(path);
    auto at = text.find(from);
    ASSERT_NE(at, std::string::npos) << path << " lacks " << from;
    text.replace(at, from.size(), to);
    write_text(path, text);
}

std::vector<fs::path> files_under(const fs::path& folder) {
    std::vector<fs::path> out;
    if (!fs::exists(folder))
        return out;
    for (const auto& entry : fs::recursive_directory_iterator(folder))
        if (entry.is_regular_file())
            out.push_back(entry.path());
    return out;
}

bool contains(const std::string& text, const std::string& part) {
    return text.find(part) != std::string::npos;
}

// Scratch folder with decks, models, runs and cache for one test
class SpiceScratch : public ::testing::Test {
protected:
    void SetUp() override {
        const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
        root_ = fs::temp_directory_path() /
                ("apex-spice-" + std::string(info->name()) + "-" + std::to_string(::getpid()));
        fs::remove_all(root_);
        fs::create_directories(root_);

        // Copy the test decks and the corner library
        for (const char* name : {"rc_step.sp", "bad_syntax.sp", "unknown_cell.sp", "garbled_value.sp", "echo_values.sp"})
            write_text(root_ / "decks" / name, read_file(cases / name));
        for (const char* name : {"models.lib", "parts.inc"})
            write_text(root_ / "models" / name, read_file(cases / name));

        // Point both folders away from the project
        save_and_set("APEX_DRIFT_DECKS", root_ / "decks");
        save_and_set("APEX_DRIFT_CACHE", root_ / "cache");
    }

    void TearDown() override {
        for (const auto& [name, value] : saved_) {
            if (value)
                ::setenv(name.c_str(), value->c_str(), 1);
            else
                ::unsetenv(name.c_str());
        }
        std::error_code ignored;
        fs::remove_all(root_, ignored);
    }

    RunnerOptions options(int jobs = 1) const {
        RunnerOptions out;
        out.jobs = jobs;
        out.runs_root = root_ / "runs";
        out.cache_dir = root_ / "cache";
        return out;
    }

    fs::path models() const { return root_ / "models" / "models.lib"; }
    fs::path parts() const { return root_ / "models" / "parts.inc"; }

    Job rc_job(const std::string& name, const std::string& level, const std::string& stop = "3e-9",
               const std::string& corner = "tt") const {
        Job job;
        job.name = name;
        job.template_name = "rc_step.sp";
        job.fields = {{"MODELS", models().string()}, {"CORNER", corner}, {"STOP", stop}, {"LEVEL", level}};
        job.measures = {"tcross", "tend"};
        job.stop_field = "STOP";
        job.transients = 1;
        return job;
    }

    Job plain_job(const std::string& name, const std::string& template_name) const {
        Job job;
        job.name = name;
        job.template_name = template_name;
        job.measures = {"tcross"};
        return job;
    }

    std::string rc_deck(const std::string& corner = "tt") const {
        return fill_template(read_file(root_ / "decks" / "rc_step.sp"),
                             {{"MODELS", models().string()}, {"CORNER", corner}, {"STOP", "3e-9"}, {"LEVEL", "0.5"}},
                             "rc_step.sp");
    }

    std::size_t cache_files() const { return files_under(root_ / "cache").size(); }

    // Run folder that holds the named deck
    fs::path run_folder_of(const std::string& deck) const {
        for (const auto& path : files_under(root_ / "runs"))
            if (path.filename() == deck)
                return path.parent_path();
        return {};
    }

    void save_and_set(const std::string& name, const fs::path& value) {
        const char* old = std::getenv(name.c_str());
        saved_[name] = old ? std::optional<std::string>(old) : std::nullopt;
        ::setenv(name.c_str(), value.c_str(), 1);
    }

    fs::path root_;
    std::map<std::string, std::optional<std::string>> saved_;
};

class SpiceCache : public SpiceScratch {};
class SpiceRunner : public SpiceScratch {};

}  // namespace

// Cache key

TEST_F(SpiceCache, ChangedModelFileMisses) {
    Runner runner(options());
    fs::path folder = root_ / "runs" / "key";
    fs::create_directories(folder);
    std::string before = runner.key(rc_deck(), folder);
    EXPECT_EQ(runner.key(rc_deck(), folder), before);

    report("editing the file that the tt section includes changes the key");
    edit_file(parts(), "cload=1p", "cload=1.5p");
    EXPECT_NE(runner.key(rc_deck(), folder), before);

    report("a fresh runner in the same process sees the edit too");
    Runner fresh(options());
    EXPECT_NE(fresh.key(rc_deck(), folder), before);
}

TEST_F(SpiceCache, ChangedLibSectionMisses) {
    Runner runner(options());
    fs::path folder = root_ / "runs" / "key";
    fs::create_directories(folder);
    std::string before = runner.key(rc_deck(), folder);

    report("editing the tt section that the deck loads changes the key");
    edit_file(models(), "rload=1k", "rload=1.5k");
    EXPECT_NE(runner.key(rc_deck(), folder), before);
}

TEST_F(SpiceCache, OtherLibSectionKeepsKey) {
    Runner runner(options());
    fs::path folder = root_ / "runs" / "key";
    fs::create_directories(folder);
    std::string tt = runner.key(rc_deck("tt"), folder);
    std::string ss = runner.key(rc_deck("ss"), folder);
    EXPECT_NE(tt, ss);

    report("editing only the ss section keeps the key of a tt deck and changes that of an ss deck");
    edit_file(models(), "rload=2k", "rload=2.5k");
    EXPECT_EQ(runner.key(rc_deck("tt"), folder), tt);
    EXPECT_NE(runner.key(rc_deck("ss"), folder), ss);
}

TEST_F(SpiceCache, SameSizeEditMisses) {
    Runner runner(options());
    fs::path folder = root_ / "runs" / "key";
    fs::create_directories(folder);
    std::string before = runner.key(rc_deck(), folder);

    // Put the old write time back, as an edit within one file system timestamp tick leaves it
    report("a same-size edit of the tt section that keeps the write time changes the key");
    auto stamp = fs::last_write_time(models());
    edit_file(models(), "rload=1k", "rload=3k");
    fs::last_write_time(models(), stamp);
    EXPECT_NE(runner.key(rc_deck(), folder), before);
}

TEST_F(SpiceCache, ChangedSpiceinitMisses) {
    fs::path folder = root_ / "runs" / "key";
    fs::create_directories(folder);
    std::string deck = rc_deck();

    report("changing the .spiceinit option lines changes the key");
    RunnerOptions first = options();
    RunnerOptions second = options();
    second.spiceinit = {"set ngbehavior=hs", "set ng_nomodcheck"};
    std::string first_key = Runner(first).key(deck, folder);
    EXPECT_EQ(Runner(first).key(deck, folder), first_key);
    EXPECT_NE(Runner(second).key(deck, folder), first_key);

    report("changing a file that .spiceinit loads with source changes the key");
    fs::path script = root_ / "init" / "extra.cir";
    write_text(script, "* extra settings\n.param guard=1\n");
    RunnerOptions sourcing = options();
    sourcing.spiceinit.push_back("source " + script.string());
    Runner runner(sourcing);
    EXPECT_NE(runner.key(deck, folder), first_key);
    std::string sourced = runner.key(deck, folder);
    write_text(script, "* extra settings\n.param guard=2\n");
    EXPECT_NE(runner.key(deck, folder), sourced);

    report("a relative source file is read from the run folder");
    RunnerOptions relative = options();
    relative.spiceinit.push_back("source local.cir");
    write_text(folder / "local.cir", "* local\n");
    std::string local = Runner(relative).key(deck, folder);
    write_text(folder / "local.cir", "* local, edited\n");
    EXPECT_NE(Runner(relative).key(deck, folder), local);
}

TEST_F(SpiceCache, RunnerHitsThenMissesAfterModelEdit) {
    Runner runner(options());
    std::vector<Job> jobs = {rc_job("step", "0.5")};

    report("first run simulates");
    auto first = runner.run(jobs);
    EXPECT_EQ(runner.simulations(), 1);
    EXPECT_EQ(runner.cache_hits(), 0);
    EXPECT_FALSE(first[0].from_cache);
    EXPECT_NEAR(first[0].at("tcross"), 1e-9 + 1e-9 * std::log(2.0), 0.02e-9);

    report("second run is a cache hit with the same measures");
    auto second = runner.run(jobs);
    EXPECT_EQ(runner.simulations(), 1);
    EXPECT_EQ(runner.cache_hits(), 1);
    EXPECT_EQ(runner.transients(), 1);
    EXPECT_TRUE(second[0].from_cache);
    EXPECT_EQ(second[0].measures, first[0].measures);

    report("after the tt section is edited the run simulates again");
    edit_file(models(), "rload=1k", "rload=1.5k");
    auto third = runner.run(jobs);
    EXPECT_EQ(runner.simulations(), 2);
    EXPECT_EQ(runner.cache_hits(), 1);
    EXPECT_FALSE(third[0].from_cache);
    EXPECT_NEAR(third[0].at("tcross"), 1e-9 + 1.5e-9 * std::log(2.0), 0.02e-9);

    report("after the included parts file is edited the run simulates again");
    edit_file(parts(), "cload=1p", "cload=1.5p");
    auto fourth = runner.run(jobs);
    EXPECT_EQ(runner.simulations(), 3);
    EXPECT_EQ(runner.cache_hits(), 1);
    EXPECT_FALSE(fourth[0].from_cache);
    EXPECT_NEAR(fourth[0].at("tcross"), 1e-9 + 2.25e-9 * std::log(2.0), 0.02e-9);
}

// Cache entries

TEST_F(SpiceCache, EntryRoundTrip) {
    report("an entry reads back with exact values and is marked as from the cache");
    Cache cache(root_ / "cache");
    Result result;
    result.measures = {{"delay1_0_0", 1.0 / 3.0}, {"charge1_0_0", -2.5e-15}};
    Sweep sweep;
    sweep.names = {"time", "v(out)"};
    sweep.rows = {{0.0, 0.0}, {1e-9, 0.1 + 0.2}};
    result.sweeps["step.txt"] = sweep;
    std::string key = sha256_hex("round trip");
    cache.put(key, result);

    auto back = cache.get(key);
    ASSERT_TRUE(back.has_value());
    EXPECT_TRUE(back->from_cache);
    EXPECT_EQ(back->measures, result.measures);
    ASSERT_EQ(back->sweeps.count("step.txt"), 1u);
    EXPECT_EQ(back->sweeps.at("step.txt").names, sweep.names);
    EXPECT_EQ(back->sweeps.at("step.txt").rows, sweep.rows);
    EXPECT_FALSE(cache.get(sha256_hex("absent")).has_value());
}

TEST_F(SpiceCache, FolderFromEnvironment) {
    report("an empty cache folder means $APEX_DRIFT_CACHE, an explicit one wins");
    EXPECT_EQ(Cache().folder(), root_ / "cache");
    EXPECT_EQ(Cache(root_ / "other").folder(), root_ / "other");
}

TEST_F(SpiceCache, WriteAtomicLeavesNoTemporary) {
    report("write_atomic leaves only the final file, holding the last text");
    fs::path target = root_ / "atomic" / "entry.txt";
    for (int round = 0; round < 3; ++round)
        write_atomic(target, "round " + std::to_string(round) + "\n");
    auto files = files_under(root_ / "atomic");
    ASSERT_EQ(files.size(), 1u);
    EXPECT_EQ(files[0], target);
    EXPECT_EQ(read_file(target), "round 2\n");

    report("a cached run leaves no temporary file in the run or cache folders");
    Runner runner(options(2));
    runner.run({rc_job("low", "0.3"), rc_job("high", "0.7")});
    EXPECT_EQ(cache_files(), 2u);
    for (const auto& path : files_under(root_))
        EXPECT_FALSE(contains(path.filename().string(), ".tmp.")) << path;
}

TEST_F(SpiceCache, TruncatedEntryIsMiss) {
    Cache cache(root_ / "cache");
    Result result;
    result.measures = {{"tcross", 1.698e-9}, {"tend", 3e-9}};
    std::string key = sha256_hex("truncated");
    cache.put(key, result);
    auto files = files_under(root_ / "cache");
    ASSERT_EQ(files.size(), 1u);
    fs::path entry = files[0];
    std::string whole = read_file(entry);
    auto end = whole.find("end");
    ASSERT_NE(end, std::string::npos);

    report("every cut of an entry short of its end line reads as a miss");
    for (std::size_t length = 0; length < end + 3; ++length) {
        write_text(entry, whole.substr(0, length));
        EXPECT_FALSE(cache.get(key).has_value()) << "cut at " << length << ": '" << whole.substr(0, length) << "'";
    }

    report("a run whose entry was cut short simulates and writes the entry whole");
    Runner runner(options());
    Job job = rc_job("step", "0.5");
    std::string deck = fill_template(load_template(job.template_name), job.fields, job.template_name);
    std::string run_key = runner.cache_key(job, deck, root_ / "runs");
    cache.put(run_key, result);
    fs::path run_entry;
    for (const auto& path : files_under(root_ / "cache"))
        if (contains(path.filename().string(), run_key))
            run_entry = path;
    ASSERT_FALSE(run_entry.empty());
    write_text(run_entry, "measure tcross 1.698e-09\nmeasure te");

    auto results = runner.run({job});
    EXPECT_EQ(runner.simulations(), 1);
    EXPECT_EQ(runner.cache_hits(), 0);
    EXPECT_FALSE(results[0].from_cache);
    EXPECT_DOUBLE_EQ(results[0].at("tend"), 3e-9);
    auto rewritten = cache.get(run_key);
    ASSERT_TRUE(rewritten.has_value());
    EXPECT_EQ(rewritten->measures, results[0].measures);
}

// Failures

TEST_F(SpiceRunner, SyntaxErrorNamesDeckAndLog) {
    report("a deck with an unclosed brace throws RunError naming the deck and its log");
    Runner runner(options());
    try {
        runner.run({plain_job("broken", "bad_syntax.sp")});
        ADD_FAILURE() << "no RunError";
    } catch (const RunError& error) {
        fs::path folder = run_folder_of("broken.sp");
        ASSERT_FALSE(folder.empty());
        std::string message = error.what();
        EXPECT_TRUE(contains(message, (folder / "broken.sp").string())) << message;
        EXPECT_TRUE(contains(message, (folder / "broken.log").string())) << message;
    }
    EXPECT_EQ(cache_files(), 0u);
}

TEST_F(SpiceRunner, UnknownElementNamesDeckAndLog) {
    report("a deck with an instance of an unknown cell throws RunError naming the deck and its log");
    Runner runner(options());
    try {
        runner.run({plain_job("unknown", "unknown_cell.sp")});
        ADD_FAILURE() << "no RunError";
    } catch (const RunError& error) {
        fs::path folder = run_folder_of("unknown.sp");
        ASSERT_FALSE(folder.empty());
        std::string message = error.what();
        EXPECT_TRUE(contains(message, (folder / "unknown.sp").string())) << message;
        EXPECT_TRUE(contains(message, (folder / "unknown.log").string())) << message;
        EXPECT_TRUE(contains(message, "nosuchcell")) << message;
    }
    EXPECT_EQ(cache_files(), 0u);
}

TEST_F(SpiceRunner, NeverCrossingThrowsAfterRetry) {
    report("a level above the supply never crosses: RunError after one retry, nothing cached");
    Runner runner(options());
    std::size_t before = cache_files();
    try {
        runner.run({rc_job("never", "2")});
        ADD_FAILURE() << "no RunError";
    } catch (const RunError& error) {
        fs::path folder = run_folder_of("never.sp");
        ASSERT_FALSE(folder.empty());
        std::string message = error.what();
        EXPECT_TRUE(contains(message, (folder / "never.sp").string())) << message;
        EXPECT_TRUE(contains(message, (folder / "never.log").string())) << message;
        EXPECT_TRUE(contains(message, "retry")) << message;

        report("the retried deck ran with four times the stop time");
        EXPECT_TRUE(contains(read_file(folder / "never.sp"), ".param tstop=1.2e-08"));
    }
    EXPECT_EQ(runner.simulations(), 2);
    EXPECT_EQ(runner.retries(), 1);
    EXPECT_EQ(cache_files(), before);
}

TEST_F(SpiceRunner, LateCrossingSucceedsOnRetry) {
    report("a crossing at 1.69 ns with a 1.5 ns stop time is found on the retry");
    Runner runner(options());
    auto results = runner.run({rc_job("late", "0.5", "1.5e-9")});
    EXPECT_EQ(runner.retries(), 1);
    EXPECT_EQ(runner.simulations(), 2);
    EXPECT_EQ(runner.transients(), 2);
    EXPECT_EQ(results[0].retries, 1);
    EXPECT_FALSE(results[0].from_cache);
    EXPECT_DOUBLE_EQ(results[0].at("tend"), 6e-9);
    EXPECT_NEAR(results[0].at("tcross"), 1e-9 + 1e-9 * std::log(2.0), 0.02e-9);

    report("the retried result is cached under the retried deck and the first one");
    EXPECT_EQ(cache_files(), 2u);

    report("a second run takes the retried result from the cache without simulating, and still counts the retry");
    Runner again(options());
    auto cached = again.run({rc_job("late", "0.5", "1.5e-9")});
    EXPECT_EQ(again.cache_hits(), 1);
    EXPECT_EQ(again.simulations(), 0);
    EXPECT_EQ(again.transients(), 0);
    EXPECT_EQ(again.retries(), 1);
    EXPECT_EQ(cached[0].retries, 1);
    EXPECT_TRUE(cached[0].from_cache);
    EXPECT_EQ(cached[0].measures, results[0].measures);

    report("with only the retried deck cached, the retry is counted once");
    Job late = rc_job("late", "0.5", "1.5e-9");
    std::string first_deck = fill_template(load_template(late.template_name), late.fields, late.template_name);
    std::string first_key = again.cache_key(late, first_deck, root_ / "runs");
    std::size_t removed = 0;
    for (const auto& path : files_under(root_ / "cache"))
        if (contains(path.filename().string(), first_key))
            removed += fs::remove(path) ? 1 : 0;
    ASSERT_EQ(removed, 1u);
    Runner third(options());
    auto retried = third.run({late});
    EXPECT_EQ(third.cache_hits(), 1);
    EXPECT_EQ(third.simulations(), 1);
    EXPECT_EQ(third.retries(), 1);
    EXPECT_EQ(retried[0].retries, 1);
}

TEST_F(SpiceRunner, RetryKeepsStopUnits) {
    report("a stop time written as 1.5n is retried as 6n, or refused as input");
    Runner runner(options());
    try {
        auto results = runner.run({rc_job("suffix", "0.5", "1.5n")});
        EXPECT_EQ(results[0].retries, 1);
        EXPECT_DOUBLE_EQ(results[0].at("tend"), 6e-9) << "the retry ran with STOP="
                                                      << read_file(run_folder_of("suffix.sp") / "suffix.sp");
    } catch (const InputError& error) {
        EXPECT_TRUE(contains(error.what(), "STOP")) << error.what();
    }
}

TEST_F(SpiceRunner, UnprintedMeasureIsNamed) {
    report("a job measure that the deck never prints throws RunError naming it");
    Runner runner(options());
    Job job = rc_job("step", "0.5");
    job.measures.push_back("tsettle");
    try {
        runner.run({job});
        ADD_FAILURE() << "no RunError";
    } catch (const RunError& error) {
        std::string message = error.what();
        EXPECT_TRUE(contains(message, "tsettle")) << message;
        EXPECT_FALSE(contains(message, "tcross")) << message;
        EXPECT_TRUE(contains(message, (run_folder_of("step.sp") / "step.log").string())) << message;
    }
    EXPECT_EQ(cache_files(), 0u);
}

TEST_F(SpiceRunner, UnparsedValueLineIsNamed) {
    report("a measure printed with a value that is not a number throws RunError quoting the line");
    Runner runner(options());
    try {
        runner.run({plain_job("garbled", "garbled_value.sp")});
        ADD_FAILURE() << "no RunError";
    } catch (const RunError& error) {
        std::string message = error.what();
        EXPECT_TRUE(contains(message, "tcross printed as 'tcross = 1.2.3x', which is not a number")) << message;
    }
    EXPECT_EQ(cache_files(), 0u);
}

TEST_F(SpiceRunner, ShorterLogLeavesNoStaleLines) {
    report("a deck rerun under the same name with a shorter log reads none of the old log's lines");
    auto opts = options();
    opts.use_cache = false;
    Runner runner(opts);
    Job long_job = plain_job("same", "echo_values.sp");
    std::string lines = "echo \"tcross = 1\"\n";
    for (int k = 0; k < 40; ++k)
        lines += "echo \"padding_" + std::to_string(k) + " = " + std::to_string(k) + "\"\n";
    long_job.fields["LINES"] = lines + "echo \"tlate = 7\"\n";
    long_job.measures = {"tcross", "tlate"};
    EXPECT_EQ(runner.run({long_job})[0].at("tlate"), 7.0);

    Job short_job = plain_job("same", "echo_values.sp");
    short_job.fields["LINES"] = "echo \"tcross = 2\"\n";
    short_job.measures = {"tcross"};
    auto result = runner.run({short_job})[0];
    EXPECT_EQ(result.at("tcross"), 2.0);
    short_job.measures = {"tcross", "tlate"};
    EXPECT_THROW(runner.run({short_job}), RunError);
}

TEST_F(SpiceRunner, UnwritableRunsRootThrows) {
    // Run in a child so that a terminate ends only the child
    report("a runs root that cannot be made throws instead of ending the process");
    write_text(root_ / "blocker", "a file where the runs root should go\n");
    RunnerOptions blocked = options();
    blocked.runs_root = root_ / "blocker" / "runs";
    std::cout.flush();
    pid_t child = ::fork();
    ASSERT_GE(child, 0);
    if (child == 0) {
        ::alarm(30);
        int code = 3;
        try {
            Runner(blocked).run({rc_job("step", "0.5")});
        } catch (const std::exception&) {
            code = 0;
        }
        std::_Exit(code);
    }
    int status = 0;
    ASSERT_EQ(::waitpid(child, &status, 0), child);
    EXPECT_TRUE(WIFEXITED(status)) << "child ended by signal " << (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
    if (WIFEXITED(status)) {
        EXPECT_EQ(WEXITSTATUS(status), 0) << "run returned without an error";
    }
}

// Two processes

TEST_F(SpiceRunner, TwoProcessesSideBySide) {
    std::vector<Job> jobs;
    for (int index = 0; index < 6; ++index)
        jobs.push_back(rc_job("step" + std::to_string(index), number(0.2 + 0.1 * index), "8e-9",
                              index % 2 ? "ss" : "tt"));
    fs::path child_results = root_ / "child.txt";

    // Fork before any runner thread exists, then start both runs on one signal
    report("parent and child run the same 6 jobs on 2 workers each, sharing runs root and cache");
    int go[2];
    ASSERT_EQ(::pipe(go), 0);
    std::cout.flush();
    pid_t child = ::fork();
    ASSERT_GE(child, 0);
    if (child == 0) {
        ::alarm(60);
        ::close(go[1]);
        char signal = 0;
        int code = 0;
        std::ostringstream out;
        if (::read(go[0], &signal, 1) != 1) {
            out << "error no start signal\n";
            code = 1;
        } else {
            try {
                Runner runner(options(2));
                auto results = runner.run(jobs);
                out << "simulations " << runner.simulations() << "\n";
                char text[40];
                for (std::size_t index = 0; index < jobs.size(); ++index) {
                    std::snprintf(text, sizeof text, "%.17g", results[index].at("tcross"));
                    out << jobs[index].name << " " << text << "\n";
                }
            } catch (const std::exception& error) {
                out << "error " << error.what() << "\n";
                code = 1;
            }
        }
        std::ofstream(child_results) << out.str();
        std::_Exit(code);
    }
    ::close(go[0]);
    ASSERT_EQ(::write(go[1], "g", 1), 1);
    ::close(go[1]);

    Runner runner(options(2));
    std::vector<Result> results;
    std::string parent_error;
    try {
        results = runner.run(jobs);
    } catch (const std::exception& error) {
        parent_error = error.what();
    }
    int status = 0;
    ASSERT_EQ(::waitpid(child, &status, 0), child);

    report("both runs succeeded");
    EXPECT_EQ(parent_error, "");
    std::string child_text = fs::exists(child_results) ? read_file(child_results) : "";
    ASSERT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 0) << "child status " << status << ": " << child_text;
    ASSERT_EQ(results.size(), jobs.size());

    report("child and parent measures are equal");
    std::istringstream lines(child_text);
    std::string word;
    int child_simulations = -1;
    lines >> word >> child_simulations;
    ASSERT_EQ(word, "simulations");
    for (std::size_t index = 0; index < jobs.size(); ++index) {
        std::string name;
        double value = 0;
        ASSERT_TRUE(lines >> name >> value);
        EXPECT_EQ(name, jobs[index].name);
        EXPECT_EQ(value, results[index].at("tcross")) << name;
    }
    EXPECT_EQ(runner.simulations() + runner.cache_hits(), 6);
    EXPECT_GE(runner.simulations() + child_simulations, 6);

    report("each process ran in its own run folders and put its decks only there");
    std::string parent_prefix = std::to_string(::getpid()) + "-";
    std::string child_prefix = std::to_string(child) + "-";
    int parent_folders = 0, child_folders = 0, parent_decks = 0, child_decks = 0;
    for (const auto& entry : fs::directory_iterator(root_ / "runs")) {
        std::string name = entry.path().filename().string();
        bool is_parent = name.rfind(parent_prefix, 0) == 0;
        bool is_child = name.rfind(child_prefix, 0) == 0;
        EXPECT_TRUE(is_parent != is_child) << "folder " << name << " belongs to neither or both";
        EXPECT_TRUE(fs::exists(entry.path() / ".spiceinit")) << name;
        int decks = 0;
        for (const auto& file : fs::directory_iterator(entry.path()))
            if (file.path().extension() == ".sp")
                ++decks;
        (is_parent ? parent_folders : child_folders) += 1;
        (is_parent ? parent_decks : child_decks) += decks;
    }
    EXPECT_EQ(parent_folders, 2);
    EXPECT_EQ(child_folders, 2);
    EXPECT_EQ(parent_decks, runner.simulations());
    EXPECT_EQ(child_decks, child_simulations);

    report("the shared cache holds one whole entry per job");
    EXPECT_EQ(cache_files(), 6u);
    for (const auto& path : files_under(root_ / "cache"))
        EXPECT_FALSE(contains(path.filename().string(), ".tmp.")) << path;
}

TEST(SpiceWorkers, DefaultCountFollowsTheAffinityMask) {
    std::printf("the default worker count is what nproc prints, and 1 with the process pinned to one core\n");
    std::string text;
    FILE* pipe = ::popen("nproc", "r");
    ASSERT_NE(pipe, nullptr);
    char buffer[64];
    while (std::fgets(buffer, sizeof buffer, pipe))
        text += buffer;
    ::pclose(pipe);
    EXPECT_EQ(apex::usable_cores(), std::stoi(text));
    EXPECT_EQ(Runner(RunnerOptions{}).workers(), apex::usable_cores());

    // Pin to the first allowed core, then restore the mask
    cpu_set_t saved, one;
    ASSERT_EQ(sched_getaffinity(0, sizeof saved, &saved), 0);
    CPU_ZERO(&one);
    for (int cpu = 0; cpu < CPU_SETSIZE; ++cpu)
        if (CPU_ISSET(cpu, &saved)) {
            CPU_SET(cpu, &one);
            break;
        }
    ASSERT_EQ(sched_setaffinity(0, sizeof one, &one), 0);
    int pinned = apex::usable_cores();
    int workers = Runner(RunnerOptions{}).workers();
    ASSERT_EQ(sched_setaffinity(0, sizeof saved, &saved), 0);
    EXPECT_EQ(pinned, 1);
    EXPECT_EQ(workers, 1);
}

TEST_F(SpiceCache, TransientLogCountsWhatRunnersSimulated) {
    report("each runner appends what it simulated to $APEX_DRIFT_TRANSIENT_LOG; a cache hit adds nothing");
    fs::path log = root_ / "transients.log";
    ::setenv("APEX_DRIFT_TRANSIENT_LOG", log.c_str(), 1);
    {
        Runner runner(options());
        runner.run({rc_job("step", "0.5")});
    }
    {
        Runner runner(options());
        runner.run({rc_job("step", "0.5")});
    }
    {
        Runner runner(options());
        runner.run({rc_job("late", "0.5", "1.5e-9")});
    }
    ::unsetenv("APEX_DRIFT_TRANSIENT_LOG");
    EXPECT_EQ(read_file(log), "transients 1\ntransients 2\n");
}
