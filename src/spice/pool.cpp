#include "spice/pool.hpp"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <cstring>
#include <fcntl.h>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <sstream>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

#include "spice/deck.hpp"

namespace settle::spice {

namespace fs = std::filesystem;

namespace {

void write_file(const fs::path& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    if (!out)
        throw Error(path.string() + ": cannot write");
}

std::string read_file(const fs::path& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::vector<std::string> words_of(const std::string& name)
{
    std::vector<std::string> words;
    std::istringstream in(name);
    std::string word;
    while (std::getline(in, word, '_'))
        words.push_back(word);
    return words;
}

std::string joined(const std::vector<std::string>& words, const std::string& between)
{
    std::string text;
    for (const auto& word : words)
        text += (text.empty() ? "" : between) + word;
    return text;
}

bool is_number(const std::string& word)
{
    return !word.empty() && std::all_of(word.begin(), word.end(), [](unsigned char c) { return std::isdigit(c); });
}

}

std::string stage_of(const std::vector<Job>& jobs)
{
    if (jobs.empty())
        return "";
    auto shared = words_of(jobs.front().name);
    for (const auto& job : jobs) {
        auto words = words_of(job.name);
        std::size_t k = 0;
        while (k < shared.size() && k < words.size() && shared[k] == words[k])
            ++k;
        shared.resize(k);
    }
    if (jobs.size() == 1 && shared.size() > 1 && is_number(shared.back()))
        shared.pop_back();
    if (!shared.empty())
        return joined(shared, "_");

    // nothing shared
    std::vector<std::string> firsts;
    for (const auto& job : jobs) {
        auto words = words_of(job.name);
        std::string first = words.empty() ? "" : words.front();
        if (std::find(firsts.begin(), firsts.end(), first) == firsts.end())
            firsts.push_back(first);
    }
    return joined(firsts, ", ");
}

int run_program(const std::vector<std::string>& command, const std::string& folder, const std::string& log)
{
    if (command.empty())
        throw Error("run_program: no program");
    std::vector<char*> arguments;
    for (const auto& word : command)
        arguments.push_back(const_cast<char*>(word.c_str()));
    arguments.push_back(nullptr);

    pid_t child = fork();
    if (child < 0)
        throw Error(std::string("fork failed: ") + std::strerror(errno));
    if (child == 0) {
        if (chdir(folder.c_str()) != 0)
            _exit(126);
        int out = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (out < 0)
            _exit(126);
        dup2(out, 1);
        dup2(out, 2);
        close(out);
        int null = open("/dev/null", O_RDONLY);
        if (null >= 0) {
            dup2(null, 0);
            close(null);
        }
        setenv("OMP_NUM_THREADS", "1", 1);
        execvp(arguments[0], arguments.data());
        _exit(127);
    }
    int status = 0;
    while (waitpid(child, &status, 0) < 0)
        if (errno != EINTR)
            throw Error(std::string("waitpid failed: ") + std::strerror(errno));
    if (WIFEXITED(status))
        return WEXITSTATUS(status);
    return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

int default_workers()
{
    unsigned cores = std::thread::hardware_concurrency();
    return cores ? static_cast<int>(cores) : 1;
}

std::vector<Outcome> run(const std::vector<Job>& jobs, const PoolOptions& options, const std::string& stage)
{
    int workers = options.workers > 0 ? options.workers : default_workers();
    if (workers > static_cast<int>(jobs.size()))
        workers = static_cast<int>(jobs.size());

    // a stage that the caller opened keeps the line
    Progress* progress = options.progress;
    if (progress && (jobs.empty() || progress->open()))
        progress = nullptr;
    if (progress)
        progress->begin(stage.empty() ? stage_of(jobs) : stage, static_cast<long>(jobs.size()), "decks");

    std::vector<Outcome> outcomes(jobs.size());
    std::atomic<std::size_t> next{0};
    std::atomic<bool> failed{false};
    std::mutex guard;
    std::string first_error;

    auto work = [&](int index) {
        char name[16];
        std::snprintf(name, sizeof name, "%03d", index + 1);
        fs::path folder = fs::path(options.run_root) / name;
        try {
            fs::create_directories(folder);
            write_file(folder / ".spiceinit", options.spiceinit);
        } catch (const std::exception& error) {
            std::lock_guard<std::mutex> lock(guard);
            if (!failed.exchange(true))
                first_error = error.what();
            return;
        }
        while (!failed) {
            std::size_t job = next++;
            if (job >= jobs.size())
                return;
            std::string deck = jobs[job].name + ".sp";
            std::string log = jobs[job].name + ".log";
            try {
                write_file(folder / deck, jobs[job].deck);
                int status = run_program({options.ngspice, "-b", deck}, folder.string(), log);
                std::string where = (folder / deck).string();
                std::string output = read_file(folder / log);
                if (status == 127)
                    throw Error(where + ": cannot start " + options.ngspice);
                // the log's own message says more than the exit status
                auto results = Results::parse(output, where);
                if (status != 0)
                    throw Error(where + ": ngspice exited with status " + std::to_string(status)
                                + ", log in " + (folder / log).string());
                outcomes[job] = Outcome{jobs[job].name, folder.string(), results};
                if (progress)
                    progress->add();
            } catch (const std::exception& error) {
                std::lock_guard<std::mutex> lock(guard);
                if (!failed.exchange(true))
                    first_error = error.what();
                return;
            }
        }
    };

    std::vector<std::thread> threads;
    for (int index = 0; index < workers; ++index)
        threads.emplace_back(work, index);
    for (auto& thread : threads)
        thread.join();
    if (progress)
        progress->end();
    if (failed)
        throw Error(first_error);
    return outcomes;
}

}
