#include "spice/progress.hpp"

#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <unistd.h>
#include <utility>

#include "spice/deck.hpp"

namespace settle::spice {

namespace {

constexpr double redraw_interval = 0.25;
constexpr double line_interval = 60;

double steady_seconds()
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now().time_since_epoch()).count();
}

}

Progress::Progress(std::ostream& out, bool terminal, std::string cell, Clock clock, double tick_seconds)
    : out_(out), terminal_(terminal), cell_(std::move(cell)), clock_(clock ? std::move(clock) : Clock(steady_seconds)),
      tick_seconds_(tick_seconds)
{
    start_ = clock_();
}

Progress::~Progress()
{
    end();
    std::lock_guard<std::mutex> lock(guard_);
    if (terminal_ && !drawn_.empty())
        out_ << "\n" << std::flush;
}

void Progress::begin(const std::string& stage, long planned, const std::string& unit)
{
    end();
    std::lock_guard<std::mutex> lock(guard_);
    open_ = true;
    stage_ = stage;
    unit_ = unit;
    planned_ = planned;
    done_ = 0;
    double now = clock_();

    // a stage whose count is planned later is first drawn then, so that no line reads 0 of 0
    if (planned_ > 0)
        draw(now);
    next_line_ = now + line_interval;

    stopping_ = false;
    ticker_ = std::thread([this] {
        std::unique_lock<std::mutex> lock(guard_);
        auto wait = std::chrono::duration<double>(tick_seconds_);
        while (!wake_.wait_for(lock, wait, [this] { return stopping_; }))
            step();
    });
}

void Progress::add(long count)
{
    std::lock_guard<std::mutex> lock(guard_);
    if (!open_)
        return;
    done_ += count;
    if (terminal_)
        step();
}

void Progress::plan(long more)
{
    std::lock_guard<std::mutex> lock(guard_);
    if (!open_)
        return;
    bool first = planned_ == 0 && more > 0;
    planned_ += more;
    if (first)
        draw(clock_());
    else if (terminal_)
        step();
}

void Progress::end()
{
    stop_ticker();
    std::lock_guard<std::mutex> lock(guard_);
    if (!open_)
        return;
    draw(clock_());
    open_ = false;
}

bool Progress::open() const
{
    std::lock_guard<std::mutex> lock(guard_);
    return open_;
}

void Progress::tick()
{
    std::lock_guard<std::mutex> lock(guard_);
    step();
}

// with guard_ held
void Progress::step()
{
    if (!open_)
        return;
    double now = clock_();
    if (terminal_) {
        if (now - last_draw_ >= redraw_interval)
            draw(now);
        return;
    }
    if (now >= next_line_) {
        draw(now);
        while (next_line_ <= now)
            next_line_ += line_interval;
    }
}

// with guard_ held
void Progress::draw(double now)
{
    char minutes[32];
    std::snprintf(minutes, sizeof minutes, "%.1f", (now - start_) / 60);
    std::string text = cell_ + " " + stage_ + ": " + std::to_string(done_) + " of " + std::to_string(planned_) + " "
                       + unit_ + ", " + minutes + " min";
    last_draw_ = now;
    if (!terminal_) {
        out_ << text + "\n" << std::flush;
        return;
    }
    if (text == drawn_)
        return;

    // a shorter line is padded with blanks to cover the longer one before it
    std::string blanks(text.size() < drawn_.size() ? drawn_.size() - text.size() : 0, ' ');
    out_ << "\r" + text + blanks << std::flush;
    drawn_ = text;
}

void Progress::stop_ticker()
{
    {
        std::lock_guard<std::mutex> lock(guard_);
        stopping_ = true;
    }
    wake_.notify_all();
    if (ticker_.joinable())
        ticker_.join();
}

std::unique_ptr<Progress> progress_on_stderr(const std::string& cell)
{
    const char* setting = std::getenv("SETTLE_PROGRESS");
    std::string value = setting ? setting : "";
    if (value == "0")
        return nullptr;
    if (!value.empty() && value != "1")
        throw Error("SETTLE_PROGRESS is '" + value + "', which is neither 0 nor 1");
    return std::make_unique<Progress>(std::cerr, isatty(STDERR_FILENO) == 1, cell);
}

}
