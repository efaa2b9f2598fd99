#include <gtest/gtest.h>

#include <chrono>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

#include "measure/constraints.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"
#include "spice/results.hpp"
#include "constraint_support.hpp"
#include "support.hpp"

using namespace settle;
using namespace settle::measure;
using namespace constraint_support;

namespace {

// one task of the search run on a step: a trial passes when sense times the offset reaches sense times the edge
struct Step {
    Task::Kind kind = Task::Kind::bisect;
    double edge = 0;
    double sense = 1;
    double seed = 0;
    bool chained = false;
    double far = 1e-9, xmin = -1e-9, xmax = 1e-9;
    bool floor = false;
    double plus = 0, minus = 0;
    double half = 0;
    bool confirm = false;
    bool upper = true, lower = true;
};

std::string step_deck(const std::vector<Step>& steps)
{
    std::map<std::string, std::vector<double>> vectors;
    for (const auto& step : steps) {
        vectors["kinds"].push_back(step.kind == Task::Kind::bisect ? 0 : 1);
        vectors["edges"].push_back(step.edge);
        vectors["senses"].push_back(step.sense);
        vectors["seeds"].push_back(step.seed);
        vectors["chains"].push_back(step.chained ? 1 : 0);
        vectors["fars"].push_back(step.far);
        vectors["xmins"].push_back(step.xmin);
        vectors["xmaxs"].push_back(step.xmax);
        vectors["floors"].push_back(step.floor ? 1 : 0);
        vectors["pluses"].push_back(step.plus);
        vectors["minuses"].push_back(step.minus);
        vectors["halves"].push_back(step.half > 0 ? step.half : ConstraintLimits{}.first_half_width);
        vectors["confirms"].push_back(step.confirm ? 1 : 0);
        vectors["uppers"].push_back(step.upper ? 1 : 0);
        vectors["lowers"].push_back(step.lower ? 1 : 0);
    }
    std::string lines = "let count = " + std::to_string(steps.size()) + "\n";
    for (const auto& [name, values] : vectors)
        lines += spice::vector_lines(name, values);

    // in a let, > would redirect the output, so the comparison is written ge
    ConstraintLimits limits;
    std::string search = spice::fill(spice::deck_template("search.sp"),
                                     {{"PREFACE", ""}, {"LOAD", "    let edge = edges[task]\n    let sense = senses[task]\n"},
                                      {"TRIAL", "  let pass = (sense*x) ge (sense*edge)\n"},
                                      {"DOUBLINGS", std::to_string(limits.doublings)},
                                      {"RESOLUTION", spice::number(limits.resolution)},
                                      {"STEPS", std::to_string(limits.steps)}},
                                     "decks/search.sp");
    std::ifstream in(SETTLE_SOURCE_DIR "/tests/cases/spice/search_step.sp");
    std::ostringstream text;
    text << in.rdbuf();
    if (text.str().empty())
        throw std::runtime_error("tests/cases/spice/search_step.sp cannot be read");
    return spice::fill(text.str(), {{"VECTORS", lines}, {"SEARCH", search}}, "tests/cases/spice/search_step.sp");
}

std::vector<Task> tasks_of(const std::vector<Step>& steps)
{
    std::vector<Task> out;
    for (const auto& step : steps) {
        Task task;
        task.kind = step.kind;
        task.seed = step.seed;
        task.chained = step.chained;
        task.confirm = step.confirm;
        task.upper = step.upper;
        task.lower = step.lower;
        task.plus = step.plus;
        task.minus = step.minus;
        out.push_back(task);
    }
    return out;
}

// every deck run once, two ngspice processes at a time
std::map<std::string, spice::Results> run_steps(const std::map<std::string, std::vector<Step>>& decks,
                                                const std::string& folder)
{
    spice::PoolOptions pool;
    pool.run_root = support::temp_path(folder);
    std::filesystem::remove_all(pool.run_root);
    pool.workers = 2;
    pool.spiceinit = "set num_threads=1\nset noaskquit\n";
    std::vector<spice::Job> jobs;
    for (const auto& [name, steps] : decks)
        jobs.push_back({name, step_deck(steps)});
    auto outcomes = spice::run(jobs, pool);
    std::map<std::string, spice::Results> out;
    for (const auto& outcome : outcomes)
        out.emplace(outcome.name, outcome.results);
    std::filesystem::remove_all(pool.run_root);
    return out;
}

// the decks of the search tests, run once for all of them
class ConstraintSearch : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        Step t2;
        t2.edge = 250 * ps;

        Step high_inside, high_past, low_inside, low_past;
        for (auto* step : {&high_inside, &high_past, &low_inside, &low_past}) {
            step->far = 100e-9;
            step->xmin = -100e-9;
            step->xmax = 100e-9;
        }
        // from a seed of 0 and a half width of 50 ps, 8 doublings reach 50 + 100 * (2^8 - 1) ps either way
        high_inside.edge = 25549.7 * ps;
        high_past.edge = 25550.3 * ps;
        low_inside.edge = -25549.7 * ps;
        low_past.edge = -25550.3 * ps;

        Step beyond;
        beyond.edge = 1.5e-9;

        Step pulse_below, pulse_above, setup_below, setup_above;
        pulse_below.floor = pulse_above.floor = true;
        pulse_below.xmin = pulse_above.xmin = 100 * ps;
        pulse_below.edge = 40 * ps;
        pulse_above.edge = 100.3 * ps;
        setup_below.edge = -1.5e-9;
        setup_above.edge = -1e-9 + 0.3 * ps;

        Step first, chained;
        first.edge = 300 * ps;
        first.seed = 300 * ps;
        chained.edge = 320 * ps;
        chained.seed = -5e-9;
        chained.chained = true;

        Step inside, reverse, below_range;
        inside.kind = reverse.kind = below_range.kind = Task::Kind::check;
        inside.edge = 205 * ps;
        inside.plus = 210 * ps;
        inside.minus = 190 * ps;
        reverse = inside;
        reverse.sense = -1;
        reverse.edge = 195 * ps;
        reverse.far = -1e-9;
        below_range.floor = true;
        below_range.xmin = 100 * ps;
        below_range.edge = 90 * ps;
        below_range.plus = 104 * ps;
        below_range.minus = 96 * ps;

        // confirmations of an earlier 200 ps: unchanged, below it, and moved up by 10 ps
        Step same, lower, higher;
        for (auto* step : {&same, &lower, &higher}) {
            step->confirm = true;
            step->seed = 199.75 * ps;
            step->half = 0.25 * ps;
        }
        same.edge = 199.8 * ps;
        lower.edge = 150 * ps;
        higher.edge = 210 * ps;

        // a confirmation of a pulse held at the narrowest width stays there
        Step floored = pulse_below;
        floored.confirm = true;
        floored.seed = 100 * ps - 0.25 * ps;
        floored.half = 0.25 * ps;

        // checks after the one at 8: upper trial alone, then lower trial alone
        Step upper_only = inside, lower_only = inside;
        upper_only.lower = false;
        lower_only.upper = false;

        values_ = {t2, high_inside, low_inside, pulse_below, pulse_above, setup_above, first, chained,
                   inside, reverse, below_range, same, lower, higher, floored, upper_only, lower_only};
        failing_ = {{"high_past", high_past}, {"low_past", low_past}, {"beyond", beyond}, {"setup_below", setup_below}};

        std::map<std::string, std::vector<Step>> decks{{"values", values_}};
        for (const auto& [name, step] : failing_)
            decks[name] = {step};
        auto started = std::chrono::steady_clock::now();
        try {
            results_ = new std::map<std::string, spice::Results>(run_steps(decks, "constraint_search"));
        } catch (const std::exception& error) {
            problem_ = error.what();
            return;
        }
        seconds_ = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
        std::cout << "search decks: " << decks.size() << " ngspice runs in " << seconds_ << " s\n";
    }

    void SetUp() override { ASSERT_TRUE(problem_.empty()) << problem_; }

    static void TearDownTestSuite()
    {
        delete results_;
        results_ = nullptr;
    }

    static const spice::Results& results(const std::string& deck) { return results_->at(deck); }

    static std::vector<TaskResult> values()
    {
        static const auto constraints = one_constraint();
        return task_results(results("values"), tasks_of(values_), constraints);
    }

    static double printed(const std::string& name) { return results("values").get(name); }

    static std::vector<Step> values_;
    static std::map<std::string, Step> failing_;
    static std::map<std::string, spice::Results>* results_;
    static double seconds_;
    static std::string problem_;
};

std::vector<Step> ConstraintSearch::values_;
std::map<std::string, Step> ConstraintSearch::failing_;
std::map<std::string, spice::Results>* ConstraintSearch::results_ = nullptr;
double ConstraintSearch::seconds_ = 0;
std::string ConstraintSearch::problem_;

// the passing end lies on the step or at most one resolution above it, and the failing end not above it
::testing::AssertionResult on_step(const TaskResult& result, double edge)
{
    if (!(result.value >= edge && result.value - edge <= 0.5 * ps && result.low <= edge))
        return ::testing::AssertionFailure() << "edge " << edge / ps << " ps, bracket " << result.low / ps << " to "
                                             << result.value / ps << " ps";
    return ::testing::AssertionSuccess();
}

}

// a confirmation settles an unchanged value in three trials, stops at a low end that passes, and follows a rise
TEST_F(ConstraintSearch, ConfirmationOfAnEarlierValue)
{
    auto found = values();
    EXPECT_TRUE(on_step(found[11], 199.8 * ps));
    EXPECT_EQ(found[11].value, 200 * ps);
    EXPECT_EQ(found[11].trials, 3);
    EXPECT_FALSE(found[11].below);
    EXPECT_TRUE(found[12].below);
    EXPECT_EQ(found[12].trials, 2);
    EXPECT_DOUBLE_EQ(found[12].value, 199.5 * ps);
    EXPECT_TRUE(on_step(found[13], 210 * ps));
    EXPECT_FALSE(found[13].below);
    EXPECT_TRUE(found[14].clamped);
    EXPECT_FALSE(found[14].below);
    EXPECT_DOUBLE_EQ(found[14].value, 100 * ps);
}

// T2: a step 250 ps from a seed of 0 is found after two doublings of the bracket's upper side
TEST_F(ConstraintSearch, StepOf250PicosecondsFromZero)
{
    auto found = values();
    EXPECT_TRUE(on_step(found[0], 250 * ps));
    EXPECT_FALSE(found[0].clamped);
    EXPECT_EQ(printed("doublings[0]"), 2);
    std::cout << "250 ps step: " << found[0].value / ps << " ps after " << found[0].trials << " trials\n";
}

// a step just inside the reach of 8 doublings is found on either side of the seed
TEST_F(ConstraintSearch, StepJustInsideTheLastDoubling)
{
    auto found = values();
    EXPECT_TRUE(on_step(found[1], 25549.7 * ps));
    EXPECT_TRUE(on_step(found[2], -25549.7 * ps));
    EXPECT_EQ(printed("doublings[1]"), 8);
    EXPECT_EQ(printed("doublings[2]"), 8);
}

// 0.3 ps past the reach of 8 doublings, on either side, is a bracket error that voids the task's table
TEST_F(ConstraintSearch, StepJustPastTheLastDoublingFails)
{
    for (const std::string name : {"high_past", "low_past"}) {
        const auto& output = results(name);
        EXPECT_TRUE(output.has("bracket_error[0]")) << name;
        EXPECT_FALSE(output.has("value[0]")) << name;
        auto found = task_results(output, tasks_of({failing_.at(name)}), one_constraint());
        EXPECT_NE(found[0].error.find("bracket"), std::string::npos) << name << ": " << found[0].error;
    }
}

// a step beyond the largest offset fails the far run, which voids the task's table
TEST_F(ConstraintSearch, StepBeyondTheFarRunFails)
{
    const auto& output = results("beyond");
    EXPECT_TRUE(output.has("far_error[0]"));
    EXPECT_FALSE(output.has("value[0]"));
    auto found = task_results(output, tasks_of({failing_.at("beyond")}), one_constraint());
    EXPECT_NE(found[0].error.find("far run"), std::string::npos) << found[0].error;
}

// below the range a pulse is clamped to the narrowest full-swing width, a setup is an error
TEST_F(ConstraintSearch, StepBelowTheRange)
{
    auto found = values();
    EXPECT_TRUE(found[3].clamped);
    EXPECT_NEAR(found[3].value, 100 * ps, 1e-18);

    const auto& output = results("setup_below");
    EXPECT_TRUE(output.has("bracket_error[0]"));
    auto failed = task_results(output, tasks_of({failing_.at("setup_below")}), one_constraint());
    EXPECT_NE(failed[0].error.find("bracket"), std::string::npos) << failed[0].error;
}

// 0.3 ps above the bottom of the range is found, not clamped, with and without the floor
TEST_F(ConstraintSearch, StepJustAboveTheRange)
{
    auto found = values();
    EXPECT_FALSE(found[4].clamped);
    EXPECT_TRUE(on_step(found[4], 100.3 * ps));
    EXPECT_FALSE(found[5].clamped);
    EXPECT_TRUE(on_step(found[5], -1e-9 + 0.3 * ps));
}

// a chained task starts from the value before it, so its own far seed costs no doubling
TEST_F(ConstraintSearch, ChainedTaskStartsFromThePreviousValue)
{
    auto found = values();
    EXPECT_TRUE(on_step(found[6], 300 * ps));
    EXPECT_TRUE(on_step(found[7], 320 * ps));
    EXPECT_EQ(printed("doublings[7]"), 0);
}

// a check reports each of its two trials as it went, passing above and failing below and the reverse
TEST_F(ConstraintSearch, CheckReportsBothTrials)
{
    auto found = values();
    EXPECT_TRUE(found[8].plus_passes);
    EXPECT_FALSE(found[8].minus_passes);
    EXPECT_FALSE(found[9].plus_passes);
    EXPECT_TRUE(found[9].minus_passes);
    EXPECT_EQ(found[8].trials, 3);
    EXPECT_EQ(found[9].trials, 3);
    EXPECT_FALSE(results("values").has("value[8]"));
}

// a check runs its far run and only the trials it is asked for
TEST_F(ConstraintSearch, CheckRunsTheTrialsAskedFor)
{
    auto found = values();
    EXPECT_TRUE(found[15].plus_passes);
    EXPECT_FALSE(results("values").has("minus[15]"));
    EXPECT_EQ(found[15].trials, 2);
    EXPECT_FALSE(found[16].minus_passes);
    EXPECT_FALSE(results("values").has("plus[16]"));
    EXPECT_EQ(found[16].trials, 2);
}

// a check whose lower offset lies below the narrowest pulse counts it as failing without a run
TEST_F(ConstraintSearch, CheckBelowTheNarrowestPulse)
{
    auto found = values();
    EXPECT_TRUE(found[10].plus_passes);
    EXPECT_FALSE(found[10].minus_passes);
    EXPECT_EQ(printed("minus_below_range[10]"), 1);
    EXPECT_EQ(found[10].trials, 2);
}
