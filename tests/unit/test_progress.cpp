#include <gtest/gtest.h>

#include <atomic>
#include <chrono>
#include <cstdlib>
#include <memory>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include "spice/deck.hpp"
#include "spice/progress.hpp"

using namespace settle::spice;

namespace {

const std::string cell = "sky130_fd_sc_hd__dfxtp_1";

// a ticker that never wakes by itself within a test, which calls tick() instead
constexpr double idle_ticker = 3600;

struct FakeClock {
    std::atomic<double> seconds{0};
    std::atomic<long> reads{0};

    Progress::Clock clock()
    {
        return [this] {
            ++reads;
            return seconds.load();
        };
    }
};

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line))
        lines.push_back(line);
    return lines;
}

// waits up to ten seconds for test to hold
template <typename Test>
bool eventually(Test test)
{
    for (int k = 0; k < 1000 && !test(); ++k)
        std::this_thread::sleep_for(std::chrono::milliseconds(10));
    return test();
}

}

TEST(Progress, LineAtBeginAndEndOffATerminal)
{
    FakeClock time;
    std::ostringstream out;
    Progress progress(out, false, cell, time.clock(), idle_ticker);
    time.seconds = 180;
    progress.begin("constraint check0", 1245, "trials");
    EXPECT_EQ(out.str(), cell + " constraint check0: 0 of 1245 trials, 3.0 min\n");
    EXPECT_TRUE(progress.open());

    progress.add(400);
    progress.add(12);
    time.seconds = 192;
    progress.end();
    EXPECT_FALSE(progress.open());
    EXPECT_EQ(out.str(), cell + " constraint check0: 0 of 1245 trials, 3.0 min\n" + cell
                             + " constraint check0: 412 of 1245 trials, 3.2 min\n");
}

// a stage begun with nothing planned is first drawn when its count is planned, so no line reads 0 of 0
TEST(Progress, StagePlannedLaterIsDrawnThen)
{
    FakeClock time;
    std::ostringstream out;
    Progress progress(out, false, cell, time.clock(), idle_ticker);
    time.seconds = 60;
    progress.begin("constraints", 0, "tasks");
    EXPECT_EQ(out.str(), "");
    time.seconds = 66;
    progress.plan(414);
    EXPECT_EQ(out.str(), cell + " constraints: 0 of 414 tasks, 1.1 min\n");
    progress.plan(944);
    progress.add(3);
    EXPECT_EQ(out.str(), cell + " constraints: 0 of 414 tasks, 1.1 min\n");
    progress.end();
    EXPECT_EQ(out.str(), cell + " constraints: 0 of 414 tasks, 1.1 min\n" + cell
                             + " constraints: 3 of 1358 tasks, 1.1 min\n");
}

TEST(Progress, OneLineAMinuteOffATerminal)
{
    FakeClock time;
    std::ostringstream out;
    Progress progress(out, false, cell, time.clock(), idle_ticker);
    progress.begin("nldm1", 40, "decks");
    progress.add(3);

    time.seconds = 30;
    progress.tick();
    EXPECT_EQ(lines_of(out.str()).size(), 1u);

    time.seconds = 59.9;
    progress.tick();
    EXPECT_EQ(lines_of(out.str()).size(), 1u);

    time.seconds = 60;
    progress.tick();
    progress.tick();
    ASSERT_EQ(lines_of(out.str()).size(), 2u);
    EXPECT_EQ(lines_of(out.str())[1], cell + " nldm1: 3 of 40 decks, 1.0 min");

    time.seconds = 119;
    progress.add();
    progress.tick();
    EXPECT_EQ(lines_of(out.str()).size(), 2u);

    time.seconds = 121;
    progress.tick();
    ASSERT_EQ(lines_of(out.str()).size(), 3u);
    EXPECT_EQ(lines_of(out.str())[2], cell + " nldm1: 4 of 40 decks, 2.0 min");

    // a long stall gives one line, and the next falls on the minute after it
    time.seconds = 400;
    progress.tick();
    EXPECT_EQ(lines_of(out.str()).size(), 4u);
    time.seconds = 419.9;
    progress.tick();
    EXPECT_EQ(lines_of(out.str()).size(), 4u);
    time.seconds = 420;
    progress.tick();
    EXPECT_EQ(lines_of(out.str()).size(), 5u);
}

TEST(Progress, TickerWritesWhileNothingIsAdded)
{
    FakeClock time;
    std::ostringstream out;
    Progress progress(out, false, cell, time.clock(), 0.01);
    progress.begin("balance", 2, "decks");
    time.seconds = 61;
    long reads = time.reads;
    EXPECT_TRUE(eventually([&] { return time.reads > reads; }));

    // the stream is read only once the ticker has stopped
    progress.end();
    auto lines = lines_of(out.str());
    ASSERT_EQ(lines.size(), 3u);
    EXPECT_EQ(lines[1], cell + " balance: 0 of 2 decks, 1.0 min");
    EXPECT_EQ(lines[2], cell + " balance: 0 of 2 decks, 1.0 min");
}

TEST(Progress, NothingBetweenStages)
{
    FakeClock time;
    std::ostringstream out;
    Progress progress(out, false, cell, time.clock(), idle_ticker);
    progress.add();
    progress.tick();
    progress.begin("repeat", 2, "decks");
    progress.end();
    progress.end();
    time.seconds = 600;
    progress.tick();
    progress.add();
    progress.plan(3);
    EXPECT_EQ(lines_of(out.str()).size(), 2u);
}

TEST(Progress, BeginEndsTheOpenStage)
{
    FakeClock time;
    std::ostringstream out;
    Progress progress(out, false, cell, time.clock(), idle_ticker);
    progress.begin("balance", 2, "decks");
    progress.add(2);
    progress.begin("repeat", 2, "decks");
    auto lines = lines_of(out.str());
    ASSERT_EQ(lines.size(), 3u);
    EXPECT_EQ(lines[1], cell + " balance: 2 of 2 decks, 0.0 min");
    EXPECT_EQ(lines[2], cell + " repeat: 0 of 2 decks, 0.0 min");
}

TEST(Progress, RewritesInPlaceOnATerminal)
{
    FakeClock time;
    std::ostringstream out;
    std::string first = "\r" + cell + " constraint0: 0 of 8 decks, 0.0 min";
    {
        Progress progress(out, true, cell, time.clock(), idle_ticker);
        progress.begin("constraint0", 8, "decks");
        EXPECT_EQ(out.str(), first);

        // at most four redraws a second
        time.seconds = 0.1;
        progress.add();
        progress.tick();
        EXPECT_EQ(out.str(), first);
        time.seconds = 0.3;
        progress.add();
        std::string second = "\r" + cell + " constraint0: 2 of 8 decks, 0.0 min";
        EXPECT_EQ(out.str(), first + second);

        // a line that has not changed is not written again
        time.seconds = 0.6;
        progress.tick();
        EXPECT_EQ(out.str(), first + second);

        time.seconds = 0.7;
        progress.add(6);
        progress.end();
        std::string third = "\r" + cell + " constraint0: 8 of 8 decks, 0.0 min";
        EXPECT_EQ(out.str(), first + second + third);

        // the shorter line of the next stage covers the longer one
        time.seconds = 30;
        progress.begin("nldm1", 1, "decks");
        std::string fourth = "\r" + cell + " nldm1: 0 of 1 decks, 0.5 min";
        EXPECT_EQ(out.str(), first + second + third + fourth + std::string(third.size() - fourth.size(), ' '));
        EXPECT_EQ(out.str().find('\n'), std::string::npos);
    }
    EXPECT_EQ(out.str().back(), '\n');
    EXPECT_EQ(out.str().find('\n'), out.str().size() - 1);
}

TEST(Progress, TerminalLineKeepsTime)
{
    FakeClock time;
    std::ostringstream out;
    Progress progress(out, true, cell, time.clock(), idle_ticker);
    progress.begin("check0", 8, "decks");
    time.seconds = 90;
    progress.tick();
    EXPECT_NE(out.str().find("\r" + cell + " check0: 0 of 8 decks, 1.5 min"), std::string::npos);
}

TEST(Progress, AddsFromSeveralThreads)
{
    FakeClock time;
    std::ostringstream out;
    Progress progress(out, false, cell, time.clock(), idle_ticker);
    progress.begin("constraint0", 8000, "trials");
    std::vector<std::thread> workers;
    for (int k = 0; k < 8; ++k)
        workers.emplace_back([&] {
            for (int n = 0; n < 1000; ++n)
                progress.add();
        });
    for (auto& worker : workers)
        worker.join();
    progress.end();
    EXPECT_EQ(lines_of(out.str()).back(), cell + " constraint0: 8000 of 8000 trials, 0.0 min");
}

TEST(Progress, AddsFromSeveralThreadsOnATerminal)
{
    FakeClock time;
    std::ostringstream out;
    Progress progress(out, true, cell, time.clock(), idle_ticker);
    progress.begin("nldm0", 4000, "decks");
    std::vector<std::thread> workers;
    for (int k = 0; k < 4; ++k)
        workers.emplace_back([&] {
            for (int n = 0; n < 1000; ++n) {
                time.seconds = time.seconds + 0.01;
                progress.add();
            }
        });
    for (auto& worker : workers)
        worker.join();
    progress.end();
    std::string text = out.str();
    EXPECT_EQ(text.substr(text.rfind('\r') + 1).find(cell + " nldm0: 4000 of 4000 decks, "), 0u);
}

TEST(Progress, PlanGrowsTheTotal)
{
    FakeClock time;
    std::ostringstream out;
    Progress progress(out, false, cell, time.clock(), idle_ticker);
    progress.begin("tables", 10, "tables");
    progress.add(4);
    progress.plan(5);
    progress.plan(1);
    progress.end();
    EXPECT_EQ(lines_of(out.str()).back(), cell + " tables: 4 of 16 tables, 0.0 min");
}

TEST(Progress, NothingAfterTheDestructor)
{
    FakeClock time;
    std::ostringstream out;
    {
        Progress progress(out, false, cell, time.clock(), 0.01);
        progress.begin("playback", 5, "decks");
        progress.add(2);
        time.seconds = 6;
    }

    // the open stage was ended, and its ticker stopped
    std::string text = out.str();
    auto lines = lines_of(text);
    ASSERT_EQ(lines.size(), 2u);
    EXPECT_EQ(lines[1], cell + " playback: 2 of 5 decks, 0.1 min");
    time.seconds = 600;
    std::this_thread::sleep_for(std::chrono::milliseconds(100));
    EXPECT_EQ(out.str(), text);
}

TEST(Progress, SwitchedByTheEnvironment)
{
    const char* saved = std::getenv("SETTLE_PROGRESS");
    std::string before = saved ? saved : "";

    unsetenv("SETTLE_PROGRESS");
    EXPECT_NE(progress_on_stderr(cell), nullptr);
    setenv("SETTLE_PROGRESS", "", 1);
    EXPECT_NE(progress_on_stderr(cell), nullptr);
    setenv("SETTLE_PROGRESS", "1", 1);
    EXPECT_NE(progress_on_stderr(cell), nullptr);
    setenv("SETTLE_PROGRESS", "0", 1);
    EXPECT_EQ(progress_on_stderr(cell), nullptr);
    for (const char* garbled : {"off", "00", "no", " 0"}) {
        setenv("SETTLE_PROGRESS", garbled, 1);
        EXPECT_THROW(progress_on_stderr(cell), Error) << garbled;
    }

    if (saved)
        setenv("SETTLE_PROGRESS", before.c_str(), 1);
    else
        unsetenv("SETTLE_PROGRESS");
}
