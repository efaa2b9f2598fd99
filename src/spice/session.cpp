#include "spice/session.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <csignal>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <filesystem>
#include <iterator>
#include <fstream>
#include <mutex>
#include <poll.h>
#include <set>
#include <sstream>
#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

#include "spice/deck.hpp"

extern char** environ;

namespace settle::spice {

namespace fs = std::filesystem;

struct Sessions::Worker {
    fs::path folder;
    pid_t process = -1;
    int input = -1;        // ngspice's standard input
    int output = -1;       // ngspice's standard output and error
    std::string pending;   // output read past the last whole line
    std::ofstream log;     // session.log
    int starts = 0;
    double ended_seconds = 0;  // processor time of the sessions that have ended
};

namespace {

using Worker = Sessions::Worker;

// output kept from a session that is being closed, so that a process which goes on printing cannot hold us
constexpr std::size_t closing_output_limit = 1 << 20;

bool ends_with(const std::string& text, const std::string& suffix)
{
    return text.size() >= suffix.size() && text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

// after a command that interrupts itself ngspice leaves readline and prints its prompts without a newline,
// so they stand in front of the next output ("ngspice 3 -> ngspice 4 -> settle end a")
std::string without_prompts(const std::string& line)
{
    std::string text = trim(line);
    for (;;) {
        if (!starts_with(text, "ngspice "))
            return text;
        std::size_t digits = 8;
        while (digits < text.size() && std::isdigit(static_cast<unsigned char>(text[digits])))
            ++digits;
        if (digits == 8 || text.compare(digits, 4, " -> ") != 0)
            return text;
        text = trim(text.substr(digits + 4));
    }
}

// ngspice messages that Results::parse lets through
bool unreported_error(const std::string& text)
{
    if (text == "Simulation interrupted due to error!")
        return true;
    if (starts_with(text, "Command '") && ends_with(text, "' failed:"))
        return true;
    std::string unknown = ": no such command available in ngspice";
    return ends_with(text, unknown) && text.size() > unknown.size()
           && text.find(' ') == text.size() - unknown.size() + 1;
}

// the settle lines of output, with the same messages and line numbers as Results::parse
Results check_output(const std::string& output, const std::string& deck)
{
    Results results = Results::parse(output, deck);
    std::istringstream lines(output);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        if (unreported_error(trim(line)))
            throw Error(deck + ": line " + std::to_string(number) + " of the ngspice output: " + trim(line));
    }
    return results;
}

void write_file(const fs::path& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    if (!out)
        throw Error(path.string() + ": cannot write");
}

std::string folder_name(int index)
{
    char name[16];
    std::snprintf(name, sizeof name, "%03d", index + 1);
    return name;
}

bool valid_name(const std::string& name)
{
    if (name.empty())
        return false;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            return false;
    return true;
}

// a block left open takes the end line into itself, and ngspice then waits for input that never comes;
// returns the number of blocks that the commands leave open
int open_blocks(const std::string& commands)
{
    static const std::set<std::string> openers{"if", "while", "repeat", "dowhile", "foreach"};
    std::istringstream lines(commands);
    std::string line;
    int depth = 0;
    while (std::getline(lines, line)) {
        std::string text = trim(line);
        std::string word = text.substr(0, text.find_first_of(" \t("));
        if (openers.count(word))
            ++depth;
        else if (word == "end" && depth > 0)
            --depth;
    }
    return depth;
}

// the text sent for one table; readline in "ngspice -p" takes a tab for completion and drops it, so tabs
// are sent as spaces. ngspice lowers the case of a deck, control block included, outside double quotes, but
// takes a typed command as it comes, so the commands are lowered here to read as they would in a deck.
std::string table_text(const Table& table)
{
    // a comment line of a control block is a command that ngspice does not know when typed
    std::string commands;
    std::istringstream lines(table.commands);
    for (std::string line; std::getline(lines, line);) {
        std::size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] != '*')
            commands += line + "\n";
    }
    bool quoted = false;
    for (char& c : commands) {
        if (c == '\t')
            c = ' ';
        if (c == '"')
            quoted = !quoted;
        if (c == '\n')
            quoted = false;
        if (!quoted)
            c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    }
    if (!commands.empty() && commands.back() != '\n')
        commands += '\n';
    return "echo settle begin " + table.name + "\n" + commands + "echo settle end " + table.name + "\n";
}

// the program's path, searched on PATH as execvp would, or "" when it is not there
std::string find_program(const std::string& program)
{
    auto runnable = [](const std::string& path) {
        struct stat status;
        return stat(path.c_str(), &status) == 0 && S_ISREG(status.st_mode) && access(path.c_str(), X_OK) == 0;
    };
    if (program.find('/') != std::string::npos)
        return runnable(program) ? program : "";
    const char* path = std::getenv("PATH");
    std::istringstream folders(path ? path : "/usr/local/bin:/usr/bin:/bin");
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        std::string candidate = (folder.empty() ? std::string(".") : folder) + "/" + program;
        if (runnable(candidate))
            return candidate;
    }
    return "";
}

int exit_code(int status)
{
    if (WIFEXITED(status))
        return WEXITSTATUS(status);
    return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

// starts "ngspice -p" in the worker folder with one thread, stdout and stderr on one pipe
void start_process(Worker& worker, const std::string& ngspice)
{
    std::string program = find_program(ngspice);
    if (program.empty())
        throw Error((worker.folder / "session.sp").string() + ": cannot start " + ngspice + ", not found");

    // everything the child needs is made before fork, because only async-signal-safe calls may follow it
    std::vector<std::string> words{program, "-p"};
    std::vector<char*> arguments;
    for (auto& word : words)
        arguments.push_back(word.data());
    arguments.push_back(nullptr);
    std::vector<std::string> variables{"OMP_NUM_THREADS=1"};
    for (char** entry = environ; *entry; ++entry)
        if (!starts_with(*entry, "OMP_NUM_THREADS="))
            variables.emplace_back(*entry);
    std::vector<char*> environment;
    for (auto& variable : variables)
        environment.push_back(variable.data());
    environment.push_back(nullptr);
    std::string folder = worker.folder.string();

    // close-on-exec keeps another worker's child from holding this session's pipes open
    int to_child[2], from_child[2];
    if (pipe2(to_child, O_CLOEXEC) != 0)
        throw Error(std::string("pipe failed: ") + std::strerror(errno));
    if (pipe2(from_child, O_CLOEXEC) != 0) {
        int saved = errno;
        close(to_child[0]);
        close(to_child[1]);
        throw Error(std::string("pipe failed: ") + std::strerror(saved));
    }

    pid_t child = fork();
    if (child < 0) {
        int saved = errno;
        for (int fd : {to_child[0], to_child[1], from_child[0], from_child[1]})
            close(fd);
        throw Error(std::string("fork failed: ") + std::strerror(saved));
    }
    if (child == 0) {
        sigset_t none;
        sigemptyset(&none);
        sigprocmask(SIG_SETMASK, &none, nullptr);
        if (chdir(folder.c_str()) != 0)
            _exit(126);
        dup2(to_child[0], 0);
        dup2(from_child[1], 1);
        dup2(from_child[1], 2);
        execve(arguments[0], arguments.data(), environment.data());
        _exit(127);
    }

    close(to_child[0]);
    close(from_child[1]);
    worker.process = child;
    worker.input = to_child[1];
    worker.output = from_child[0];
    worker.pending.clear();
    fcntl(worker.input, F_SETFL, fcntl(worker.input, F_GETFL) | O_NONBLOCK);
}

// closes the pipes and waits for the process; returns its exit code, 128 + N for signal N
int end_session(Worker& worker, bool kill_process)
{
    if (worker.process < 0)
        return 0;

    // after an interrupted command ngspice reads its input without readline and never ends at its close,
    // so it is told to quit
    if (!kill_process) {
        static const char quit[] = "quit\n";
        ssize_t written = write(worker.input, quit, sizeof quit - 1);
        (void)written;
    }
    close(worker.input);
    worker.input = -1;
    if (kill_process) {
        ::kill(worker.process, SIGKILL);
    } else {
        char buffer[4096];
        std::size_t kept = 0;
        ssize_t count;
        while (kept < closing_output_limit && ((count = read(worker.output, buffer, sizeof buffer)) > 0
                                               || (count < 0 && errno == EINTR)))
            if (count > 0) {
                worker.log.write(buffer, count);
                kept += static_cast<std::size_t>(count);
            }
        worker.log << worker.pending;
    }
    close(worker.output);
    worker.output = -1;
    worker.pending.clear();
    worker.log.close();

    int status = 0;
    rusage usage{};
    while (wait4(worker.process, &status, 0, &usage) < 0)
        if (errno != EINTR) {
            worker.process = -1;
            throw Error(std::string("waitpid failed: ") + std::strerror(errno));
        }
    worker.ended_seconds += static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec)
                            + 1e-6 * static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
    worker.process = -1;
    return exit_code(status);
}

enum class Reading { done, ended, early };

// hands each whole line of worker.pending to on_line until it returns true
bool take_lines(Worker& worker, const std::function<bool(const std::string&)>& on_line)
{
    std::size_t start = 0, newline;
    while ((newline = worker.pending.find('\n', start)) != std::string::npos) {
        bool last = on_line(worker.pending.substr(start, newline - start));
        start = newline + 1;
        if (last) {
            worker.pending.erase(0, start);
            return true;
        }
    }
    worker.pending.erase(0, start);
    return false;
}

// writes input while reading the output, because ngspice echoes every line and a long table would otherwise
// fill both pipes; ends at the line for which on_line returns true, or when the process closes its output
Reading exchange(Worker& worker, const std::string& input, const std::function<bool(const std::string&)>& on_line)
{
    std::size_t sent = 0;
    bool writing = true;
    if (take_lines(worker, on_line))
        return Reading::early;

    for (;;) {
        pollfd files[2] = {{worker.output, POLLIN, 0}, {worker.input, POLLOUT, 0}};
        bool sending = writing && sent < input.size();
        if (poll(files, sending ? 2 : 1, -1) < 0) {
            if (errno == EINTR)
                continue;
            throw Error(std::string("poll failed: ") + std::strerror(errno));
        }

        // write
        if (sending && files[1].revents) {
            ssize_t count = write(worker.input, input.data() + sent, input.size() - sent);
            if (count > 0)
                sent += static_cast<std::size_t>(count);
            else if (count < 0 && errno == EPIPE)
                writing = false;
            else if (count < 0 && errno != EAGAIN && errno != EINTR)
                throw Error(std::string("write to ngspice failed: ") + std::strerror(errno));
        }

        // read
        if (files[0].revents) {
            char buffer[65536];
            ssize_t count = read(worker.output, buffer, sizeof buffer);
            if (count < 0) {
                if (errno == EINTR || errno == EAGAIN)
                    continue;
                throw Error(std::string("read from ngspice failed: ") + std::strerror(errno));
            }
            if (count == 0) {
                if (!worker.pending.empty()) {
                    on_line(worker.pending);
                    worker.pending.clear();
                }
                return Reading::ended;
            }
            worker.pending.append(buffer, static_cast<std::size_t>(count));
            if (take_lines(worker, on_line))
                return sent == input.size() ? Reading::done : Reading::early;
        }
    }
}

// starts a session and loads the circuit; an error before the ready line ends the session and throws
void load(Worker& worker, const PoolOptions& options, const std::string& circuit, std::atomic<int>& loads)
{
    fs::create_directories(worker.folder);
    write_file(worker.folder / ".spiceinit", options.spiceinit);
    write_file(worker.folder / "session.sp", circuit);
    std::string deck = (worker.folder / "session.sp").string();
    std::string log = (worker.folder / "session.log").string();

    worker.log.open(log, worker.starts == 0 ? std::ios::trunc : std::ios::app);
    if (!worker.log)
        throw Error(log + ": cannot write");
    ++worker.starts;
    start_process(worker, options.ngspice);
    ++loads;

    std::string output;
    Reading reading = exchange(worker, "source session.sp\necho settle ready\n", [&](const std::string& line) {
        std::string text = without_prompts(line);
        if (text == "settle ready")
            return true;
        worker.log << line << '\n';
        output += text + '\n';
        return false;
    });
    worker.log.flush();

    if (reading != Reading::done) {
        int status = end_session(worker, reading == Reading::early);
        if (status == 127)
            throw Error(deck + ": cannot start " + options.ngspice + ", log in " + log);
        throw Error(deck + ": ngspice ended with status " + std::to_string(status)
                    + " before the circuit was loaded, log in " + log);
    }
    try {
        check_output(output, deck);
    } catch (const Error& error) {
        end_session(worker, false);
        throw Error(std::string("the circuit did not load: ") + error.what() + ", log in " + log);
    }
}

TableOutcome run_table(Worker& worker, const Table& table, const PoolOptions& options, const std::string& circuit,
                       std::atomic<int>& loads, const LineHook& hook, std::mutex& hook_guard)
{
    TableOutcome outcome;
    outcome.name = table.name;
    outcome.folder = worker.folder.string();
    std::string deck = (worker.folder / (table.name + ".cmd")).string();
    std::string log = (worker.folder / (table.name + ".log")).string();
    std::string where = "table " + table.name + " in " + outcome.folder + ": ";

    if (worker.process < 0)
        load(worker, options, circuit, loads);
    std::string sent = table_text(table);
    write_file(deck, sent);
    if (int open = open_blocks(table.commands)) {
        outcome.error = where + deck + " leaves " + std::to_string(open)
                        + " block(s) without their end line, so it was not sent";
        return outcome;
    }

    // read
    std::string begin = "settle begin " + table.name, end = "settle end " + table.name;
    bool inside = false;
    std::string kept, output;
    Reading reading = exchange(worker, sent, [&](const std::string& line) {
        std::string text = without_prompts(line);
        if (!inside) {
            inside = text == begin;
            worker.log << line << '\n';
            return false;
        }
        if (text == end)
            return true;
        kept += line + '\n';
        output += text + '\n';
        if (hook && starts_with(text, "settle ")) {
            std::lock_guard<std::mutex> lock(hook_guard);
            hook(table.name, text);
        }
        return false;
    });
    write_file(log, kept);

    // judge
    if (reading == Reading::ended) {
        int status = end_session(worker, false);
        outcome.error = where + "ngspice ended with status " + std::to_string(status) + " before the "
                        + (inside ? "end" : "begin") + " line of " + deck + ", log in " + log;
        return outcome;
    }
    if (reading == Reading::early) {
        end_session(worker, true);
        outcome.error = where + "the end line came before every line of " + deck + " was sent, log in " + log;
        return outcome;
    }
    try {
        outcome.results = check_output(output, deck);
    } catch (const Error& error) {
        outcome.error = where + error.what() + ", log in " + log;
    }
    return outcome;
}

void check_names(const std::vector<Table>& tables)
{
    std::set<std::string> names;
    for (const auto& table : tables) {
        if (!valid_name(table.name))
            throw Error("table name \"" + table.name + "\" is not made of letters, digits and '_'");
        if (!names.insert(table.name).second)
            throw Error("table name " + table.name + " is given twice");
    }
}

}

Sessions::Sessions(const PoolOptions& options, std::string circuit) : options_(options), circuit_(std::move(circuit))
{
    for (int index = 0; index < workers(); ++index) {
        workers_.push_back(std::make_unique<Worker>());
        workers_.back()->folder = fs::path(options_.run_root) / folder_name(index);
    }
}

Sessions::~Sessions()
{
    for (auto& worker : workers_) {
        try {
            end_session(*worker, false);
        } catch (const Error&) {
        }
    }
}

double Sessions::cpu_seconds() const
{
    static const double ticks = static_cast<double>(sysconf(_SC_CLK_TCK));
    double total = 0;
    for (const auto& worker : workers_) {
        total += worker->ended_seconds;
        if (worker->process < 0)
            continue;

        // utime and stime are fields 14 and 15 of /proc/PID/stat, counted after the command's closing parenthesis
        std::ifstream stat("/proc/" + std::to_string(worker->process) + "/stat");
        std::string text((std::istreambuf_iterator<char>(stat)), std::istreambuf_iterator<char>());
        std::size_t close = text.rfind(')');
        if (close == std::string::npos)
            throw Error("cannot read the processor time of ngspice process " + std::to_string(worker->process));
        std::istringstream fields(text.substr(close + 2));
        std::string field;
        double user = -1, system = -1;
        for (int index = 3; fields >> field; ++index) {
            if (index == 14)
                user = std::stod(field);
            if (index == 15) {
                system = std::stod(field);
                break;
            }
        }
        if (user < 0 || system < 0)
            throw Error("cannot read the processor time of ngspice process " + std::to_string(worker->process));
        total += (user + system) / ticks;
    }
    return total;
}

int Sessions::workers() const
{
    return options_.workers > 0 ? options_.workers : default_workers();
}

std::vector<TableOutcome> Sessions::run(const std::vector<Table>& tables, const LineHook& hook)
{
    check_names(tables);
    int count = std::min(workers(), static_cast<int>(tables.size()));

    std::vector<TableOutcome> outcomes(tables.size());
    std::atomic<std::size_t> next{0};
    std::atomic<bool> failed{false};
    std::mutex guard, hook_guard;
    std::string first_error;

    auto work = [&](int index) {
        // a write to a session that has ended must fail with EPIPE instead of ending the program
        sigset_t pipe_signal;
        sigemptyset(&pipe_signal);
        sigaddset(&pipe_signal, SIGPIPE);
        pthread_sigmask(SIG_BLOCK, &pipe_signal, nullptr);

        Worker& worker = *workers_[index];
        try {
            while (!failed) {
                std::size_t table = next++;
                if (table >= tables.size())
                    return;
                outcomes[table] = run_table(worker, tables[table], options_, circuit_, loads_, hook, hook_guard);
            }
        } catch (const std::exception& error) {
            try {
                end_session(worker, true);
            } catch (const Error&) {
            }
            std::lock_guard<std::mutex> lock(guard);
            if (!failed.exchange(true))
                first_error = error.what();
        }
    };

    std::vector<std::thread> threads;
    for (int index = 0; index < count; ++index)
        threads.emplace_back(work, index);
    for (auto& thread : threads)
        thread.join();
    if (failed)
        throw Error(first_error);
    return outcomes;
}

}
