#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>

#include "liberty/template.hpp"
#include "measure/bench.hpp"
#include "measure/circuit.hpp"
#include "measure/constraints.hpp"
#include "netlist/netlist.hpp"
#include "recognise/function.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"
#include "spice/results.hpp"
#include "constraint_support.hpp"
#include "support.hpp"

using namespace settle;
using namespace settle::measure;
using namespace constraint_support;

// garbled results

namespace {

spice::Results parsed(const std::string& text) { return spice::Results::parse(text, "written.sp"); }

const std::string two_tasks = "settle value[0] = 1.2e-10\nsettle low[0] = 1.19e-10\nsettle clamped[0] = 0\n"
                              "settle trials[0] = 12\n"
                              "settle value[1] = 2.2e-10\nsettle low[1] = 2.19e-10\nsettle clamped[1] = 0\n"
                              "settle trials[1] = 11\n";

std::vector<Task> two_bisections() { return std::vector<Task>(2); }

}

// the lines of two whole tasks are read back
TEST(ConstraintResults, WholeOutputIsRead)
{
    auto results = task_results(parsed(two_tasks + "settle tasks = 2\n"), two_bisections(), one_constraint());
    ASSERT_EQ(results.size(), 2u);
    EXPECT_DOUBLE_EQ(results[1].value, 2.2e-10);
    EXPECT_DOUBLE_EQ(results[1].low, 2.19e-10);
    EXPECT_EQ(results[0].trials, 12);
}

// a missing value of one task fails
TEST(ConstraintResults, MissingValueFails)
{
    std::string text = two_tasks + "settle tasks = 2\n";
    text.erase(text.find("settle value[1]"), std::string("settle value[1] = 2.2e-10\n").size());
    EXPECT_THROW(task_results(parsed(text), two_bisections(), one_constraint()), spice::Error);
}

// a task count short by one, or none at all, fails
TEST(ConstraintResults, ShortTaskCountFails)
{
    EXPECT_THROW(task_results(parsed(two_tasks + "settle tasks = 1\n"), two_bisections(), one_constraint()),
                 spice::Error);
    EXPECT_THROW(task_results(parsed(two_tasks), two_bisections(), one_constraint()), spice::Error);
}

// a trials line that is not a number voids the output
TEST(ConstraintResults, GarbledTrialsFails)
{
    std::string text = two_tasks + "settle tasks = 2\n";
    text.replace(text.find("settle trials[1] = 11"), std::string("settle trials[1] = 11").size(),
                 "settle trials[1] = eleven");
    EXPECT_THROW(parsed(text), spice::Error);
}

// a bracket whose passing end lies below its failing end fails
TEST(ConstraintResults, InvertedBracketFails)
{
    std::string text = two_tasks + "settle tasks = 2\n";
    text.replace(text.find("settle low[1] = 2.19e-10"), std::string("settle low[1] = 2.19e-10").size(),
                 "settle low[1] = 2.21e-10");
    EXPECT_THROW(task_results(parsed(text), two_bisections(), one_constraint()), spice::Error);
}

// a check without its lower trial fails
TEST(ConstraintResults, CheckWithoutMinusFails)
{
    std::vector<Task> tasks(1);
    tasks[0].kind = Task::Kind::check;
    EXPECT_NO_THROW(task_results(parsed("settle plus[0] = 1\nsettle minus[0] = 0\nsettle trials[0] = 3\nsettle tasks = 1\n"),
                                 tasks, one_constraint()));
    EXPECT_THROW(task_results(parsed("settle plus[0] = 1\nsettle trials[0] = 3\nsettle tasks = 1\n"), tasks,
                              one_constraint()),
                 spice::Error);
}

// decks with the kit's models

namespace {

Task at_ten_picoseconds(std::size_t constraint, std::size_t state)
{
    Task task;
    task.constraint = constraint;
    task.state = state;
    task.related_slew = 10 * ps;
    task.constrained_slew = 10 * ps;
    return task;
}

std::size_t state_index(const Constraint& constraint, Criterion criterion)
{
    return static_cast<std::size_t>(&state_of(constraint, criterion) - constraint.states.data());
}

// one deck a cell, for the cells whose tests are to run, side by side in one pool of two workers
class ConstraintDeck : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        std::set<std::string> wanted;
        const auto* suite = ::testing::UnitTest::GetInstance()->current_test_suite();
        for (int k = 0; suite && k < suite->total_test_count(); ++k) {
            std::string name = suite->GetTestInfo(k)->name();
            if (suite->GetTestInfo(k)->should_run())
                wanted.insert(name.find("FlipFlop") != std::string::npos ? "dfxtp_1" : "dlxtp_1");
        }

        const std::string liberty = support::kit(support::kit_liberty);
        if (liberty.empty() || !std::filesystem::exists(liberty)) {
            problem_ = "PDK_ROOT is not set or the kit's tt Liberty is missing";
            return;
        }
        try {
            auto kit = liberty::Template::read(liberty);
            double load = smallest_load(kit);
            folder_ = support::temp_path("constraint_decks");
            std::filesystem::remove_all(folder_);

            std::vector<KitCell> cells;
            if (wanted.count("dfxtp_1")) {
                KitCell flop = kit_cell("dfxtp_1", kit, folder_);
                std::size_t setup = index_of(flop.constraints, "D CLK setup_rising rise");
                Task pushout = at_ten_picoseconds(setup, state_index(flop.constraints[setup], Criterion::clock_pushout));
                Task pass_fail = pushout;
                pass_fail.pass_fail = true;
                flop.tasks = {pushout, pass_fail};
                cells.push_back(flop);
            }
            if (wanted.count("dlxtp_1")) {
                KitCell latch = kit_cell("dlxtp_1", kit, folder_);
                std::size_t setup = index_of(latch.constraints, "D GATE setup_falling rise");
                std::size_t hold = index_of(latch.constraints, "D GATE hold_falling rise");
                latch.tasks = {
                    at_ten_picoseconds(setup, state_index(latch.constraints[setup], Criterion::data_pushout)),
                    at_ten_picoseconds(hold, state_index(latch.constraints[hold], Criterion::still))};
                cells.push_back(latch);
            }

            std::vector<spice::Job> jobs;
            for (const auto& cell : cells)
                jobs.push_back({cell.function.cell, constraint_deck(cell.bench, cell.function, cell.constraints,
                                                                    cell.tasks, load, ConstraintLimits{},
                                                                    cell.function.cell + " constraint test")});
            auto started = std::chrono::steady_clock::now();
            auto outcomes = spice::run(jobs, cells.front().bench.pool);
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
            for (std::size_t k = 0; k < cells.size(); ++k) {
                std::string cell = cells[k].function.cell.substr(prefix.size());
                results_[cell] = task_results(outcomes[k].results, cells[k].tasks, cells[k].constraints);
                std::cout << cell << " deck of " << cells[k].tasks.size() << " tasks\n";
            }
            std::cout << "decks run side by side in " << seconds << " s\n";
        } catch (const std::exception& error) {
            problem_ = error.what();
        }
    }

    static void TearDownTestSuite()
    {
        results_.clear();
        if (problem_.empty())
            std::filesystem::remove_all(folder_);
    }

    void SetUp() override { ASSERT_TRUE(problem_.empty()) << problem_; }

    static const TaskResult& result(const std::string& cell, std::size_t task) { return results_.at(cell).at(task); }

    static std::string problem_, folder_;
    static std::map<std::string, std::vector<TaskResult>> results_;
};

std::string ConstraintDeck::problem_, ConstraintDeck::folder_;
std::map<std::string, std::vector<TaskResult>> ConstraintDeck::results_;

::testing::AssertionResult bracketed(const TaskResult& result)
{
    if (!std::isfinite(result.value) || !std::isfinite(result.low) || result.value - result.low > 0.5 * ps + 1e-18
        || result.clamped)
        return ::testing::AssertionFailure() << "bracket " << result.low / ps << " to " << result.value / ps
                                             << " ps, clamped " << result.clamped;
    return ::testing::AssertionSuccess();
}

}

// dfxtp_1 D setup rise where Q switches at the clock, at slews of 10 ps
TEST_F(ConstraintDeck, FlipFlopSetupOnClockPushout)
{
    const auto& found = result("dfxtp_1", 0);
    EXPECT_TRUE(bracketed(found));
    std::cout << "dfxtp_1 D setup_rising rise, clock_pushout, 10 ps / 10 ps: " << found.value / ps << " ps in "
              << found.trials << " trials\n";
}

// the 10% pushout bound makes the setup larger than the pass-fail value at the same slews
TEST_F(ConstraintDeck, PushoutBoundBitesOnTheFlipFlop)
{
    const auto& pushout = result("dfxtp_1", 0);
    const auto& pass_fail = result("dfxtp_1", 1);
    EXPECT_TRUE(bracketed(pass_fail));
    EXPECT_GT(pushout.low, pass_fail.value);
    std::cout << "dfxtp_1 D setup_rising rise, pass-fail, 10 ps / 10 ps: " << pass_fail.value / ps << " ps in "
              << pass_fail.trials << " trials\n";
}

// dlxtp_1 D setup rise, where Q follows D through the open latch, at slews of 10 ps
TEST_F(ConstraintDeck, LatchSetupOnDataPushout)
{
    const auto& found = result("dlxtp_1", 0);
    EXPECT_TRUE(bracketed(found));
    std::cout << "dlxtp_1 D setup_falling rise, data_pushout, 10 ps / 10 ps: " << found.value / ps << " ps in "
              << found.trials << " trials\n";
}

// dlxtp_1 D hold rise, where Q stands still, at slews of 10 ps
TEST_F(ConstraintDeck, LatchHoldOnStillOutput)
{
    const auto& found = result("dlxtp_1", 1);
    EXPECT_TRUE(bracketed(found));
    std::cout << "dlxtp_1 D hold_falling rise, still, 10 ps / 10 ps: " << found.value / ps << " ps in "
              << found.trials << " trials\n";
}


// The trials let the time step grow to 100 ps between edges. One bisection of each criterion at the slew
// corners must come out within one resolution of the same bisection with steps of at most 5 ps.
TEST(ConstraintStepLimit, MovesNoValueBeyondTheResolution)
{
    const char* pdk = std::getenv("PDK_ROOT");
    ASSERT_TRUE(pdk && *pdk) << "PDK_ROOT is not set";
    auto bench_of = [&](const recognise::Function& function, const std::string& cell) {
        std::string path = SETTLE_SOURCE_DIR "/tests/fixtures/extracted/" + cell + ".spice";
        auto netlist = netlist::read(path);
        auto kit = liberty::Template::read(support::kit(support::kit_liberty));
        auto bench = measure::cell_bench(function, netlist.cell(cell), path, measure::parse_corner("tt_025C_1v80"),
                                         measure::kit_models("sky130hd", "tt"), kit.header().thresholds);
        bench.pool.workers = 2;
        bench.pool.spiceinit = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n";
        return bench;
    };
    struct Case {
        std::string cell, timing_type;
        double related, constrained;
    };
    // the flip-flop's setup in its switching and its still state, the latch's setup on data pushout
    const std::vector<Case> cases{{"sky130_fd_sc_hd__dfxtp_1", "setup_rising", 1500 * ps, 10 * ps},
                                  {"sky130_fd_sc_hd__dlxtp_1", "setup_falling", 10 * ps, 10 * ps}};

    std::vector<spice::Job> jobs;
    std::map<std::string, std::vector<Task>> tasks;
    std::map<std::string, std::vector<Constraint>> constraints;
    std::map<std::string, recognise::Function> functions;
    std::map<std::string, Bench> benches;
    for (const std::string cell : {"sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1"}) {
        auto cdl = netlist::read(SETTLE_SOURCE_DIR "/tests/fixtures/extracted/" + cell + ".spice");
        functions[cell] = recognise::recognise(cdl.cell(cell));
        constraints[cell] = constraints_of(functions[cell]);
        benches.emplace(cell, bench_of(functions[cell], cell));
        attach_netlist(benches.at(cell), cdl.cell(cell), functions[cell]);
        expect_storage(benches.at(cell), functions[cell], constraints[cell]);
        for (const auto& c : cases) {
            if (c.cell != cell)
                continue;
            for (std::size_t k = 0; k < constraints[cell].size(); ++k) {
                const auto& constraint = constraints[cell][k];
                if (constraint.timing_type != c.timing_type || !constraint.rise)
                    continue;
                for (std::size_t state = 0; state < constraint.states.size(); ++state) {
                    Task task;
                    task.constraint = k;
                    task.state = state;
                    task.related_slew = c.related;
                    task.constrained_slew = c.constrained;
                    tasks[cell].push_back(task);
                }
            }
        }
    }
    const std::vector<double> limits_in_test{100e-12, 5e-12};
    for (double step : limits_in_test)
        for (const auto& [cell, list] : tasks) {
            ConstraintLimits limits;
            limits.step_limit = step;
            jobs.push_back({cell.substr(17) + "_" + std::to_string(static_cast<int>(step * 1e12)),
                            constraint_deck(benches.at(cell), functions[cell], constraints[cell], list, 0.5e-15,
                                            limits, "step limit " + cell)});
        }
    spice::PoolOptions pool;
    pool.run_root = support::temp_path("constraint_step_limit");
    std::filesystem::remove_all(pool.run_root);
    pool.workers = 2;
    pool.spiceinit = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n";
    auto outcomes = spice::run(jobs, pool);

    std::map<std::string, std::vector<TaskResult>> found;
    for (std::size_t k = 0; k < outcomes.size(); ++k) {
        std::string cell = "sky130_fd_sc_hd__" + jobs[k].name.substr(0, jobs[k].name.rfind('_'));
        found[jobs[k].name] = task_results(outcomes[k].results, tasks[cell], constraints[cell]);
    }
    for (const auto& [cell, list] : tasks) {
        std::string short_name = cell.substr(17);
        const auto& wide = found.at(short_name + "_100");
        const auto& narrow = found.at(short_name + "_5");
        for (std::size_t k = 0; k < list.size(); ++k) {
            const auto& constraint = constraints[cell][list[k].constraint];
            std::cout << cell << " " << constraint.name() << " " << constraint.states[list[k].state].state << " at "
                      << list[k].related_slew / ps << "/" << list[k].constrained_slew / ps << " ps: "
                      << wide[k].value / ps << " ps against " << narrow[k].value / ps << " ps\n";
            EXPECT_LE(std::fabs(wide[k].value - narrow[k].value), 0.5 * ps + 1e-16) << constraint.name();
        }
    }
    std::filesystem::remove_all(pool.run_root);
}
