#include <gtest/gtest.h>

#include <algorithm>

#include "liberty/table.hpp"
#include "measure/constraints.hpp"
#include "constraint_support.hpp"

using namespace settle;
using namespace settle::measure;
using namespace constraint_support;

// at every pair the table keeps the larger of two states, whichever of them it is there
TEST(ConstraintDriver, LargerStateAtEveryPair)
{
    Synthetic synthetic;
    synthetic.states = {[](double r, double) { return 100 + 0.1 * r; }, [](double, double c) { return 100 + 0.1 * c; }};
    auto tables = drive(synthetic);
    ASSERT_EQ(tables.size(), 1u);
    const auto& table = tables[0];
    ASSERT_EQ(table.values.values.size(), 9u);
    for (std::size_t i = 0; i < 3; ++i)
        for (std::size_t j = 0; j < 3; ++j) {
            double r = table.values.index_1[i] / ps, c = table.values.index_2[j] / ps;
            std::size_t k = i * 3 + j;
            EXPECT_NEAR(table.values.values[k], bisected(std::max(100 + 0.1 * r, 100 + 0.1 * c) * ps), 1e-18);
            if (r != c) {
                EXPECT_EQ(table.states[k], r > c ? 0u : 1u) << r << " " << c;
            }
        }
    EXPECT_TRUE(table.passed);
}

// the pass-fail value at the middle pair is the larger state's, in either order
TEST(ConstraintDriver, PassFailTakesTheLargerState)
{
    for (std::size_t larger : {0u, 1u}) {
        Synthetic synthetic;
        synthetic.states = {[=](double, double) { return larger == 0 ? 130.0 : 110.0; },
                            [=](double, double) { return larger == 1 ? 130.0 : 110.0; }};
        auto table = drive(synthetic).front();
        EXPECT_EQ(table.pass_fail_state, larger);
        EXPECT_NEAR(table.pass_fail, 110 * ps, 1e-18);
        EXPECT_NEAR(table.pass_fail_related, 50 * ps, 1e-18);
        EXPECT_NEAR(table.pass_fail_constrained, 50 * ps, 1e-18);
    }
}

// a runner that drops a result, returns no value, or a grid of the wrong shape is an error
TEST(ConstraintDriver, MissingOrGarbledInputFails)
{
    auto constraint = synthetic_constraint(1);
    auto short_runner = [](const std::vector<Task>& tasks, const std::string&) {
        std::vector<TaskResult> out(tasks.size() - 1);
        for (auto& result : out)
            result.value = result.low = 100 * ps;
        return out;
    };
    EXPECT_THROW(measure_constraints("synthetic", {constraint}, {grid}, {}, short_runner), Error);

    auto empty_runner = [](const std::vector<Task>& tasks, const std::string&) {
        return std::vector<TaskResult>(tasks.size());
    };
    EXPECT_THROW(measure_constraints("synthetic", {constraint}, {grid}, {}, empty_runner), Error);

    Synthetic synthetic;
    synthetic.states = {[](double, double) { return 100.0; }};
    EXPECT_THROW(measure_constraints("synthetic", {constraint}, {}, {}, synthetic.runner()), Error);
    EXPECT_THROW(measure_constraints("synthetic", {constraint}, {{grid.related, {}}}, {}, synthetic.runner()), Error);
    EXPECT_THROW(measure_constraints("synthetic", {synthetic_constraint(1, true)}, {grid}, {}, synthetic.runner()),
                 Error);
    EXPECT_THROW(measure_constraints("synthetic", {synthetic_constraint(0)}, {grid}, {}, synthetic.runner()), Error);
}

// a seeded run takes the earlier grid, confirms each pair in three trials or less, and bisects in full a pair
// whose every state has fallen below its earlier value
TEST(ConstraintDriver, SeededRunConfirmsAndRebisectsWhatMoved)
{
    Synthetic synthetic;
    synthetic.states = {[](double r, double c) { return 80 + 0.5 * r + 0.25 * c; },
                        [](double r, double c) { return 60 + 0.5 * r + 0.25 * c; }};
    auto first = drive(synthetic).front();
    ASSERT_TRUE(first.passed);

    // the earlier table on a finer related axis, with one entry 5 ps too high
    liberty::Table earlier = first.values;
    earlier.index_1 = {10 * ps, 30 * ps, 50 * ps, 90 * ps};
    earlier.values.clear();
    for (double r : earlier.index_1)
        for (double c : earlier.index_2)
            earlier.values.push_back(bisected((80 + 0.5 * r / ps + 0.25 * c / ps) * ps));
    earlier.values[4] += 5 * ps;

    synthetic.seen.clear();
    auto again = drive(synthetic, {}, grid, {earlier}).front();
    EXPECT_TRUE(again.passed);
    EXPECT_EQ(again.values.index_1, earlier.index_1);
    for (std::size_t k = 0; k < earlier.values.size(); ++k)
        EXPECT_NEAR(again.values.values[k], k == 4 ? earlier.values[k] - 5 * ps : earlier.values[k], 1e-15) << k;

    std::size_t confirms = 0, full = 0;
    for (const auto& task : synthetic.seen) {
        if (task.kind != Task::Kind::bisect || task.pass_fail)
            continue;
        (task.confirm ? confirms : full) += 1;
    }
    EXPECT_EQ(confirms, 24u);  // 12 pairs, 2 states
    EXPECT_EQ(full, 2u);       // the moved pair, in both states
    EXPECT_GT(again.runs, 0);
}
