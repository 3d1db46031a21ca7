// ngspice runner
#include "spice/runner.h"

#include "common/cores.h"
#include "common/error.h"
#include "common/files.h"
#include "spice/cache.h"
#include "spice/expand.h"

#include <boost/process.hpp>

#include <cstdio>
#include <cstdlib>
#include <fcntl.h>
#include <mutex>
#include <sstream>
#include <thread>
#include <unistd.h>

namespace bp = boost::process;

namespace apex::spice {

namespace {

std::atomic<int> next_worker{0};

constexpr double retry_factor = 4.0;

std::filesystem::path ngspice_path() {
    auto path = bp::search_path("ngspice");
    if (path.empty())
        throw InputError("ngspice is not on PATH");
    return std::filesystem::path(path.string());
}

std::string join_lines(const std::vector<std::string>& lines, std::size_t most) {
    std::string out;
    for (std::size_t i = 0; i < lines.size() && i < most; ++i)
        out += "\n  " + lines[i];
    if (lines.size() > most)
        out += "\n  (" + std::to_string(lines.size() - most) + " more)";
    return out;
}

// A SPICE number times factor, keeping its scale suffix ("2n" gives "8n")
std::string scaled(const std::string& text, double factor, const std::string& job) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str())
        throw InputError("job " + job + " has a stop field '" + text + "' that is not a number");
    return number(value * factor) + std::string(end);
}

}  // namespace

const std::string& ngspice_version() {
    static const std::string version = [] {
        bp::ipstream out;
        bp::child child(ngspice_path().string(), "--version", bp::std_out > out, bp::std_err > bp::null,
                        bp::std_in < bp::null);
        std::string line, found;
        while (std::getline(out, line))
            if (found.empty() && line.find("ngspice-") != std::string::npos)
                found = line;
        child.wait();
        if (found.empty())
            throw RunError("ngspice --version printed no version line");
        return found;
    }();
    return version;
}

Runner::Runner(RunnerOptions options) : options_(std::move(options)) {
    workers_ = worker_count(options_.jobs);

    // Worker numbers are unique in the process, so two runners never share a folder
    first_worker_ = next_worker.fetch_add(workers_);
}

Runner::~Runner() {
    const char* log = std::getenv("APEX_DRIFT_TRANSIENT_LOG");
    if (!log || !*log || transients_ == 0)
        return;

    // One short append per runner, which O_APPEND keeps whole when processes share the file
    std::string line = "transients " + std::to_string(transients_.load()) + "\n";
    int file = ::open(log, O_WRONLY | O_APPEND | O_CREAT, 0644);
    bool whole = file >= 0 && ::write(file, line.data(), line.size()) == static_cast<ssize_t>(line.size());
    if (file >= 0)
        ::close(file);
    if (!whole)
        std::fprintf(stderr, "apex-drift: cannot append %d transients to %s\n", transients_.load(), log);
}

std::string Runner::spiceinit_text() const {
    std::string text = "* run folder settings\nset num_threads=1\n";
    for (const auto& line : options_.spiceinit)
        text += line + "\n";
    return text;
}

std::string Runner::key(const std::string& deck, const std::filesystem::path& folder) const {
    std::string text = expand_for_key(deck, folder);
    std::string init = spiceinit_text();
    text += "\n* spiceinit\n" + init;

    // Hash every file that .spiceinit loads
    std::istringstream lines(init);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string command, file;
        words >> command >> file;
        if ((command == "osdi" || command == "pre_osdi" || command == "source" || command == "codemodel") &&
            !file.empty()) {
            std::filesystem::path path(file);
            if (path.is_relative())
                path = folder / path;
            text += "* loads " + file + " " + sha256_hex(read_file(path)) + "\n";
        }
    }
    text += "* " + ngspice_version() + "\n";
    return sha256_hex(text);
}

std::string Runner::cache_key(const Job& job, const std::string& deck, const std::filesystem::path& folder) const {
    // The retry rule is part of what a cached result stands for
    if (job.stop_field.empty())
        return key(deck, folder);
    return key(deck + "\n* retry " + job.stop_field + " x" + number(retry_factor) + "\n", folder);
}

std::vector<Result> Runner::run(const std::vector<Job>& jobs) {
    std::vector<Result> results(jobs.size());
    std::atomic<std::size_t> next{0};
    std::mutex failure_mutex;
    std::string failure;
    bool input_failure = false;
    int count = std::min<int>(workers_, static_cast<int>(jobs.size()));

    auto work = [&](int worker) {
        auto folder = options_.runs_root / (std::to_string(::getpid()) + "-" + std::to_string(worker));
        try {
            std::filesystem::create_directories(folder);
            write_atomic(folder / ".spiceinit", spiceinit_text());
        } catch (const std::exception& error) {
            std::lock_guard<std::mutex> lock(failure_mutex);
            if (failure.empty())
                failure = "cannot prepare run folder " + folder.string() + ": " + error.what();
            return;
        }
        while (true) {
            std::size_t index = next++;
            if (index >= jobs.size())
                return;
            {
                std::lock_guard<std::mutex> lock(failure_mutex);
                if (!failure.empty())
                    return;
            }
            try {
                results[index] = run_job(jobs[index], std::filesystem::absolute(folder));
            } catch (const InputError& error) {
                std::lock_guard<std::mutex> lock(failure_mutex);
                if (failure.empty()) {
                    failure = error.what();
                    input_failure = true;
                }
            } catch (const std::exception& error) {
                std::lock_guard<std::mutex> lock(failure_mutex);
                if (failure.empty())
                    failure = error.what();
            }
        }
    };

    std::vector<std::thread> threads;
    for (int i = 0; i < count; ++i)
        threads.emplace_back(work, first_worker_ + i);
    for (auto& thread : threads)
        thread.join();
    if (!failure.empty()) {
        if (input_failure)
            throw InputError(failure);
        throw RunError(failure);
    }
    return results;
}

Result Runner::run_job(const Job& job, const std::filesystem::path& folder) {
    Cache cache(options_.cache_dir);
    std::string text = load_template(job.template_name);
    Fields fields = job.fields;
    std::string first_key;
    std::vector<std::string> missed;

    for (int attempt = 0; attempt < 2; ++attempt) {
        std::string deck = fill_template(text, fields, job.template_name);
        std::string deck_key = cache_key(job, deck, folder);
        if (attempt == 0)
            first_key = deck_key;
        if (options_.use_cache) {
            if (auto hit = cache.get(deck_key)) {
                ++cache_hits_;

                // A first-deck hit brings the retry it stands for; a retried-deck hit was counted above
                if (attempt == 0)
                    retries_ += hit->retries;
                else
                    hit->retries = attempt;
                return *hit;
            }
        }

        missed.clear();
        Result result = simulate(job, deck, folder, missed);
        if (missed.empty()) {
            result.retries = attempt;

            // A retried result stands for the first deck too, so the next run skips the short attempt
            if (options_.use_cache) {
                cache.put(deck_key, result);
                if (attempt > 0)
                    cache.put(first_key, result);
            }
            return result;
        }

        // Retry once with a four times longer stop time
        if (attempt == 0 && !job.stop_field.empty()) {
            auto found = fields.find(job.stop_field);
            if (found == fields.end())
                throw InputError("job " + job.name + " names stop field " + job.stop_field + " that it does not set");
            fields[job.stop_field] = scaled(found->second, retry_factor, job.name);
            ++retries_;
            continue;
        }
        break;
    }
    throw RunError("deck " + (folder / (job.name + ".sp")).string() + " found no crossing after " +
                   (job.stop_field.empty() ? "its only run" : "its retry") + "; log " +
                   (folder / (job.name + ".log")).string() + join_lines(missed, 5));
}

Result Runner::simulate(const Job& job, const std::string& deck, const std::filesystem::path& folder,
                        std::vector<std::string>& missed) {
    auto deck_path = folder / (job.name + ".sp");
    auto log_path = folder / (job.name + ".log");
    for (const auto& sweep : job.sweeps)
        std::filesystem::remove(folder / sweep);

    // Remove the old log first: the redirect opens it without truncation, so a shorter log would keep the old
    // one's tail, and its stale measures would be read as this run's
    std::filesystem::remove(log_path);
    write_atomic(deck_path, deck);

    ++simulations_;
    transients_ += job.transients;
    int status = 0;
    try {
        bp::child child(ngspice_path().string(), "-b", deck_path.filename().string(), bp::start_dir(folder.string()),
                        (bp::std_out & bp::std_err) > log_path.string(), bp::std_in < bp::null);
        child.wait();
        status = child.exit_code();
    } catch (const bp::process_error& error) {
        throw RunError("cannot start ngspice for " + deck_path.string() + ": " + error.what());
    }

    std::string where = "deck " + deck_path.string() + ", log " + log_path.string();
    std::string log = read_file(log_path);
    LogReport report = parse_log(log);

    if (!report.no_crossing.empty()) {
        missed = report.no_crossing;
        return {};
    }
    if (status != 0)
        throw RunError("ngspice exited with " + std::to_string(status) + " (" + where + ")" +
                       join_lines(report.errors, 5));
    if (!report.errors.empty())
        throw RunError("ngspice reported errors (" + where + ")" + join_lines(report.errors, 5));

    Result result;
    std::vector<std::string> missing;
    for (const auto& name : job.measures) {
        auto found = report.measures.find(name);
        auto unparsed = report.unparsed.find(name);
        if (found == report.measures.end() && unparsed != report.unparsed.end())
            missing.push_back(name + " printed as '" + unparsed->second + "', which is not a number");
        else if (found == report.measures.end())
            missing.push_back(name);
        else
            result.measures[name] = found->second;
    }
    if (!missing.empty())
        throw RunError("measures missing or failed (" + where + ")" + join_lines(missing, 5));
    for (const auto& name : job.sweeps) {
        auto path = folder / name;
        if (!std::filesystem::exists(path))
            throw RunError("wrdata file " + name + " was not written (" + where + ")");
        result.sweeps[name] = parse_wrdata(read_file(path), path.string());
    }
    return result;
}

}  // namespace apex::spice
