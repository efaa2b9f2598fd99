#pragma once

#include <condition_variable>
#include <functional>
#include <memory>
#include <mutex>
#include <ostream>
#include <string>
#include <thread>

namespace settle::spice {

// one line of the form "CELL STAGE: DONE of PLANNED UNIT, M.M min", with the minutes counted from the
// reporter's making; on a terminal the line is rewritten in place at most four times a second, otherwise
// a whole line is written when a stage begins and ends and every 60 s in between
class Progress {
public:
    using Clock = std::function<double()>;  // seconds, monotonic; steady_clock when empty

    // tick_seconds is the ticker's real wait between steps
    Progress(std::ostream& out, bool terminal, std::string cell, Clock clock = {}, double tick_seconds = 1);
    ~Progress();
    Progress(const Progress&) = delete;
    Progress& operator=(const Progress&) = delete;

    // a stage still open is ended first
    void begin(const std::string& stage, long planned, const std::string& unit);
    void add(long count = 1);  // from any thread
    void plan(long more);      // from any thread
    void end();
    bool open() const;

    // the ticker's step, which its own thread calls every tick_seconds while a stage is open
    void tick();

private:
    void step();
    void draw(double now);
    void stop_ticker();

    std::ostream& out_;
    bool terminal_;
    std::string cell_;
    Clock clock_;
    double tick_seconds_;
    double start_;

    mutable std::mutex guard_;
    std::condition_variable wake_;
    std::thread ticker_;
    bool stopping_ = false;

    bool open_ = false;
    std::string stage_;
    std::string unit_;
    long planned_ = 0;
    long done_ = 0;
    double last_draw_ = 0;
    double next_line_ = 0;
    std::string drawn_;
};

// a reporter on stderr, rewriting its line when stderr is a terminal; none when SETTLE_PROGRESS is 0, and
// an Error when it is anything but unset, empty, 0 or 1
std::unique_ptr<Progress> progress_on_stderr(const std::string& cell);

}
