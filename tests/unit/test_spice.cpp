#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>

#include "spice/deck.hpp"
#include "spice/pool.hpp"
#include "spice/results.hpp"

using namespace settle::spice;

TEST(Deck, FillsEveryKey)
{
    EXPECT_EQ(fill("a {{X}} b {{Y}} {{X}}", {{"X", "1"}, {"Y", "2"}}, "t"), "a 1 b 2 1");
}

TEST(Deck, MissingValueFails)
{
    EXPECT_THROW(fill("a {{X}} {{Z}}", {{"X", "1"}}, "t"), Error);
}

TEST(Deck, UnusedValueFails)
{
    EXPECT_THROW(fill("a {{X}}", {{"X", "1"}, {"Y", "2"}}, "t"), Error);
}

TEST(Deck, UnclosedKeyFails)
{
    EXPECT_THROW(fill("a {{X", {{"X", "1"}}, "t"), Error);
}

TEST(Deck, TemplatesExist)
{
    EXPECT_NE(deck_template("cell.sp").find(".end"), std::string::npos);
    EXPECT_NE(deck_template("constraint.sp").find("{{SEARCH}}"), std::string::npos);
    EXPECT_THROW(deck_template("no_such_deck.sp"), Error);
}

TEST(Results, ReadsSettleLines)
{
    auto results = Results::parse("noise\nsettle a = 1.5e-10\n  settle b[2] = -3\n", "d.sp");
    EXPECT_DOUBLE_EQ(results.get("a"), 1.5e-10);
    EXPECT_DOUBLE_EQ(results.get("b[2]"), -3);
    EXPECT_EQ(results.values().size(), 2u);
}

TEST(Results, MissingLineFails)
{
    auto results = Results::parse("settle a = 1\n", "d.sp");
    EXPECT_THROW(results.get("b"), Error);
}

TEST(Results, DuplicatedLineFails)
{
    EXPECT_THROW(Results::parse("settle a = 1\nsettle a = 2\n", "d.sp"), Error);
}

TEST(Results, GarbledValueFails)
{
    EXPECT_THROW(Results::parse("settle a = 1.2.3\n", "d.sp"), Error);
    EXPECT_THROW(Results::parse("settle a =\n", "d.sp"), Error);
    EXPECT_THROW(Results::parse("settle a = nan\n", "d.sp"), Error);
    EXPECT_THROW(Results::parse("settle a b = 1\n", "d.sp"), Error);
    EXPECT_THROW(Results::parse("settle a 1\n", "d.sp"), Error);
}

TEST(Results, NgspiceErrorsVoidTheRun)
{
    EXPECT_THROW(Results::parse("settle a = 1\nError: measure  tq  when(WHEN) : out of interval\n", "d.sp"), Error);
    EXPECT_THROW(Results::parse(" meas tran tq when v(q)=0.9 rise=1 failed!\n", "d.sp"), Error);
    EXPECT_THROW(Results::parse("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "d.sp"), Error);
    EXPECT_THROW(Results::parse("Warning from checkvalid: vector bogus is not available\n", "d.sp"), Error);
}

namespace {

PoolOptions fake_pool(const std::string& name, int workers)
{
    PoolOptions options;
    options.run_root = (std::filesystem::temp_directory_path() / ("settle_pool_" + name)).string();
    std::filesystem::remove_all(options.run_root);
    options.workers = workers;
    options.ngspice = SETTLE_SOURCE_DIR "/tests/cases/spice/fake_ngspice.sh";
    options.spiceinit = "set num_threads=1\n";
    return options;
}

}

TEST(Pool, RunsEveryJobInItsOwnFolder)
{
    std::vector<Job> jobs;
    for (int k = 0; k < 5; ++k)
        jobs.push_back({"job" + std::to_string(k), "*out settle k = " + std::to_string(k) + "\n"});
    auto options = fake_pool("good", 2);
    auto outcomes = run(jobs, options);
    ASSERT_EQ(outcomes.size(), 5u);
    for (int k = 0; k < 5; ++k) {
        EXPECT_EQ(outcomes[k].name, "job" + std::to_string(k));
        EXPECT_DOUBLE_EQ(outcomes[k].results.get("k"), k);
    }
    EXPECT_TRUE(std::filesystem::exists(options.run_root + "/001/.spiceinit"));
    EXPECT_TRUE(std::filesystem::exists(options.run_root + "/002/.spiceinit"));
    EXPECT_FALSE(std::filesystem::exists(options.run_root + "/003"));
}

TEST(Pool, FailedExitFails)
{
    std::vector<Job> jobs{{"a", "*out settle k = 1\n"}, {"b", "*out settle k = 1\n*exit 3\n"}};
    EXPECT_THROW(run(jobs, fake_pool("exit", 1)), Error);
}

TEST(Pool, ErrorInOutputFails)
{
    std::vector<Job> jobs{{"a", "*out Error: no such vector\n"}};
    try {
        run(jobs, fake_pool("error", 1));
        FAIL() << "no error";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("a.sp"), std::string::npos);
        EXPECT_NE(std::string(error.what()).find("no such vector"), std::string::npos);
    }
}

TEST(Pool, MissingSimulatorFails)
{
    auto options = fake_pool("missing", 1);
    options.ngspice = "no-such-simulator-here";
    EXPECT_THROW(run({{"a", "*out settle k = 1\n"}}, options), Error);
}

TEST(Pool, ReportsDecksDone)
{
    std::ostringstream out;
    Progress progress(out, false, "cell");
    auto options = fake_pool("progress", 2);
    options.progress = &progress;
    std::vector<Job> jobs;
    for (int k = 1; k <= 5; ++k)
        jobs.push_back({"nldm1_" + std::to_string(k), "*out settle k = 1\n"});
    run(jobs, options);
    EXPECT_FALSE(progress.open());
    EXPECT_EQ(out.str().find("cell nldm1: 0 of 5 decks, "), 0u);
    EXPECT_NE(out.str().find("\ncell nldm1: 5 of 5 decks, "), std::string::npos);

    run(jobs, options, "check0");
    EXPECT_NE(out.str().find("\ncell check0: 5 of 5 decks, "), std::string::npos);
}

TEST(Pool, FailureEndsTheStage)
{
    std::ostringstream out;
    Progress progress(out, false, "cell");
    auto options = fake_pool("progress_failed", 1);
    options.progress = &progress;
    std::vector<Job> jobs{{"a_1", "*out settle k = 1\n"}, {"a_2", "*exit 3\n"}, {"a_3", "*out settle k = 1\n"}};
    EXPECT_THROW(run(jobs, options), Error);
    EXPECT_FALSE(progress.open());
    EXPECT_NE(out.str().find("\ncell a: 1 of 3 decks, "), std::string::npos);
}

TEST(Pool, StageOfTheCallerKeepsTheLine)
{
    std::ostringstream out;
    Progress progress(out, false, "cell");
    auto options = fake_pool("progress_open", 1);
    options.progress = &progress;
    progress.begin("constraint check0", 40, "trials");
    run({{"constraint0_1", "*out settle k = 1\n"}}, options);
    EXPECT_TRUE(progress.open());
    progress.end();
    EXPECT_EQ(out.str().find("decks"), std::string::npos);
}

TEST(Pool, NoReporterNoLine)
{
    auto options = fake_pool("progress_none", 1);
    EXPECT_EQ(options.progress, nullptr);
    EXPECT_EQ(run({{"a_1", "*out settle k = 1\n"}}, options).size(), 1u);
}

TEST(Pool, StageOfJobNames)
{
    auto jobs_of = [](std::vector<std::string> names) {
        std::vector<Job> jobs;
        for (const auto& name : names)
            jobs.push_back({name, ""});
        return jobs;
    };
    EXPECT_EQ(stage_of(jobs_of({"constraint0_1", "constraint0_2", "constraint0_12"})), "constraint0");
    EXPECT_EQ(stage_of(jobs_of({"constraint0_1"})), "constraint0");
    EXPECT_EQ(stage_of(jobs_of({"pin_rc_1", "pin_rc_2"})), "pin_rc");
    EXPECT_EQ(stage_of(jobs_of({"pin_rc_1"})), "pin_rc");
    EXPECT_EQ(stage_of(jobs_of({"balance_rise", "balance_fall"})), "balance");
    EXPECT_EQ(stage_of(jobs_of({"balance_fall", "balance_rise"})), "balance");
    EXPECT_EQ(stage_of(jobs_of({"balance_rise"})), "balance_rise");
    EXPECT_EQ(stage_of(jobs_of({"window_rise_0", "window_rise_largest_load_0"})), "window_rise");
    EXPECT_EQ(stage_of(jobs_of({"playback_rise", "unseen_rise", "playback_fall", "unseen_fall", "balance_largest_load_fall"})),
              "playback, unseen, balance");
    EXPECT_EQ(stage_of(jobs_of({"abc_1", "abd_1"})), "abc, abd");
    EXPECT_EQ(stage_of({}), "");
}
