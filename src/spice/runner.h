// ngspice runner
#pragma once

#include "spice/deck.h"
#include "spice/result.h"

#include <atomic>
#include <filesystem>
#include <string>
#include <vector>

namespace apex::spice {

struct Job {
    std::string name;                      // deck file name in the run folder, unique in a batch
    std::string template_name;             // file in decks/
    Fields fields;                         // values of the template's {{NAME}} fields
    std::vector<std::string> measures;     // names that the run must print with a value
    std::vector<std::string> sweeps;       // wrdata files that the run must write
    std::string stop_field;                // multiplied by 4 on the one retry after a missed crossing
    int transients = 0;                    // transient analyses that one run of the deck makes
};

struct RunnerOptions {
    int jobs = 0;                          // 0: nproc
    std::filesystem::path runs_root = "build/runs";
    std::filesystem::path cache_dir;       // empty: $APEX_DRIFT_CACHE or build/cache
    bool use_cache = true;
    std::vector<std::string> spiceinit = {"set ngbehavior=hsa", "set ng_nomodcheck"};
};

class Runner {
public:
    explicit Runner(RunnerOptions options = {});

    // Appends the transients it simulated to $APEX_DRIFT_TRANSIENT_LOG, when that is set, so that a test run
    // can count those of its child processes too
    ~Runner();
    Runner(const Runner&) = delete;
    Runner& operator=(const Runner&) = delete;

    // Run every job on the pool; the first failure is thrown after the pool drains
    std::vector<Result> run(const std::vector<Job>& jobs);

    int simulations() const { return simulations_; }
    int cache_hits() const { return cache_hits_; }
    int retries() const { return retries_; }
    int transients() const { return transients_; }  // simulated, retries included, cache hits not
    int workers() const { return workers_; }

    // The .spiceinit text that every run folder holds
    std::string spiceinit_text() const;

    // SHA-256 key of a filled deck as it would run in folder
    std::string key(const std::string& deck, const std::filesystem::path& folder) const;

    // Cache key of a job's filled deck: the deck's key with the job's retry rule
    std::string cache_key(const Job& job, const std::string& deck, const std::filesystem::path& folder) const;

private:
    Result run_job(const Job& job, const std::filesystem::path& folder);
    Result simulate(const Job& job, const std::string& deck, const std::filesystem::path& folder,
                    std::vector<std::string>& missed);

    RunnerOptions options_;
    int workers_ = 1;
    int first_worker_ = 0;
    std::atomic<int> simulations_{0};
    std::atomic<int> cache_hits_{0};
    std::atomic<int> retries_{0};
    std::atomic<int> transients_{0};
};

// The version line that `ngspice --version` prints
const std::string& ngspice_version();

}  // namespace apex::spice
