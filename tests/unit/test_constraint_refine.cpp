#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <set>
#include <utility>

#include "measure/constraints.hpp"
#include "constraint_support.hpp"

using namespace settle;
using namespace settle::measure;
using namespace constraint_support;

namespace {

// a hat of height 1 at the middle of [10, 50] ps, zero outside it
double hat(double x) { return std::max(0.0, 1 - std::fabs(x - 30) / 20); }

// 1 at 10 ps falling straight to 0 at 50 ps and beyond
double ramp_down(double x) { return std::max(0.0, 1 - (x - 10) / 40); }

bool contains(const std::vector<double>& axis, double value)
{
    return std::any_of(axis.begin(), axis.end(), [&](double x) { return std::fabs(x - value) < 1e-18; });
}

// a surface of base picoseconds with a bump of height at the related middle (30, 10), exact on the grid
Synthetic bumped(double base, double height)
{
    Synthetic synthetic;
    synthetic.states = {[=](double r, double c) { return base + height * hat(r) * ramp_down(c); }};
    return synthetic;
}

}

// a bilinear surface passes the first check, with no point added and no miss
TEST(ConstraintDriver, BilinearPassesUnrefined)
{
    Synthetic synthetic;
    synthetic.states = {[](double r, double c) { return 80 + 0.5 * r + 0.25 * c + 0.002 * r * c; }};
    auto table = drive(synthetic).front();
    EXPECT_TRUE(table.passed);
    EXPECT_EQ(table.rounds, 0);
    EXPECT_TRUE(table.misses.empty());
    EXPECT_EQ(table.checked, 16);
    EXPECT_EQ(table.values.index_1.size(), 3u);
    EXPECT_EQ(table.values.index_2.size(), 3u);
    EXPECT_GT(table.runs, 0);
}

// The bound is 5% of the true constraint or 2 ps, whichever is larger. Each bump below is the true value at the
// middle (30, 10) ps less the table's 100 ps or 10 ps there. Bumps of 5.3, 5.2, -4.8 and -4.7 ps are 5.03, 4.94,
// 5.04 and 4.93% of their true values, and 2.05 and 1.95 ps lie either side of 2 ps.
::testing::AssertionResult refined_once(double base, double height)
{
    Synthetic synthetic = bumped(base, height);
    auto table = drive(synthetic).front();
    auto failure = [&]() {
        return ::testing::AssertionFailure() << "table " << base << " ps, true " << base + height << " ps: passed "
                                             << table.passed << ", rounds " << table.rounds << ", misses "
                                             << table.misses.size() << ", related index "
                                             << table.values.index_1.size();
    };
    if (!table.passed || table.rounds != 1 || table.misses.size() != 1 || table.values.index_1.size() != 4
        || table.values.index_2.size() != 3 || !contains(table.values.index_1, 30 * ps))
        return failure();
    const auto& miss = table.misses[0];
    if (miss.round != 0 || std::fabs(miss.related_slew - 30 * ps) > 1e-18
        || std::fabs(miss.constrained_slew - 10 * ps) > 1e-18 || std::fabs(miss.table - base * ps) > 1e-18
        || std::fabs(miss.direct - bisected((base + height) * ps)) > 1e-18)
        return failure() << ", miss at " << miss.related_slew / ps << " and " << miss.constrained_slew / ps
                         << " ps, table " << miss.table / ps << " ps, direct " << miss.direct / ps << " ps";
    return ::testing::AssertionSuccess();
}

::testing::AssertionResult unrefined(double base, double height)
{
    Synthetic synthetic = bumped(base, height);
    auto table = drive(synthetic).front();
    if (!table.passed || table.rounds != 0 || !table.misses.empty() || table.values.index_1.size() != 3)
        return ::testing::AssertionFailure() << "table " << base << " ps, true " << base + height << " ps: passed "
                                             << table.passed << ", rounds " << table.rounds << ", misses "
                                             << table.misses.size()
                                             << (table.misses.empty() ? ""
                                                                      : ", direct "
                                                                            + std::to_string(table.misses[0].direct / ps)
                                                                            + " ps");
    return ::testing::AssertionSuccess();
}

// a table value just past the bound below the true constraint misses, is added on its axis and then passes
TEST(ConstraintDriver, OptimisticMiddleJustPastTheBoundIsRefined)
{
    EXPECT_TRUE(refined_once(100, 5.3));
    EXPECT_TRUE(refined_once(10, 2.05));
}

// a table value just past the bound above the true constraint misses, is added on its axis and then passes
TEST(ConstraintDriver, PessimisticMiddleJustPastTheBoundIsRefined)
{
    EXPECT_TRUE(refined_once(100, -4.8));
    EXPECT_TRUE(refined_once(10, -2.05));
}

// a table value just inside the bound below the true constraint passes with no point added
TEST(ConstraintDriver, OptimisticMiddleJustInsideTheBoundPasses)
{
    EXPECT_TRUE(unrefined(100, 5.2));
    EXPECT_TRUE(unrefined(10, 1.95));
}

// a table value just inside the bound above the true constraint passes with no point added
TEST(ConstraintDriver, PessimisticMiddleJustInsideTheBoundPasses)
{
    EXPECT_TRUE(unrefined(100, -4.7));
    EXPECT_TRUE(unrefined(10, -1.95));
}

// a cusp that no three rounds resolve leaves the table failed, with every miss and its direct value
TEST(ConstraintDriver, StillMissingAfterThreeRoundsFails)
{
    Synthetic synthetic;
    synthetic.states = {[](double r, double) { return 100 + 2000 * std::sqrt(std::fabs(r - 50) / 40); }};
    ConstraintLimits limits;
    auto table = drive(synthetic, limits).front();
    EXPECT_FALSE(table.passed);
    EXPECT_EQ(table.rounds, 3);
    ASSERT_FALSE(table.misses.empty());
    std::set<int> rounds;
    for (const auto& miss : table.misses) {
        rounds.insert(miss.round);
        double r = miss.related_slew / ps;
        EXPECT_NEAR(miss.direct, bisected((100 + 2000 * std::sqrt(std::fabs(r - 50) / 40)) * ps), 1e-18) << r;
        EXPECT_GT(miss.direct - miss.table, check_bound(miss.table, limits)) << r;
    }
    EXPECT_EQ(rounds, (std::set<int>{0, 1, 2, 3}));
}

// where only a cell's centre misses, the axis whose edge middles have the larger error is split, in either order
TEST(ConstraintDriver, CentreMissSplitsTheWorseAxis)
{
    for (bool related_worse : {true, false}) {
        double along_related = related_worse ? 3 : 1, along_constrained = related_worse ? 1 : 3, centre = 6;
        Synthetic synthetic;
        synthetic.states = {[=](double r, double c) {
            return 100 + along_related * hat(r) + along_constrained * hat(c)
                   + (centre - along_related - along_constrained) * hat(r) * hat(c);
        }};
        auto table = drive(synthetic).front();
        std::string where = related_worse ? "related worse" : "constrained worse";
        EXPECT_TRUE(table.passed) << where;
        EXPECT_EQ(table.rounds, 1) << where;
        ASSERT_EQ(table.misses.size(), 1u) << where;
        EXPECT_NEAR(table.misses[0].related_slew, 30 * ps, 1e-18) << where;
        EXPECT_NEAR(table.misses[0].constrained_slew, 30 * ps, 1e-18) << where;
        EXPECT_EQ(contains(table.values.index_1, 30 * ps), related_worse) << where;
        EXPECT_EQ(contains(table.values.index_2, 30 * ps), !related_worse) << where;
        EXPECT_EQ(table.values.index_1.size() + table.values.index_2.size(), 7u) << where;
    }
}

// a pulse table is checked at its two middles and refined on its one axis
TEST(ConstraintDriver, PulseTableIsRefinedOnItsAxis)
{
    Synthetic synthetic;
    synthetic.states = {[](double r, double) { return 100 + 10 * hat(r); }};
    ConstraintAxes pulse{{10 * ps, 50 * ps, 90 * ps}, {}};
    auto table = drive(synthetic, {}, pulse).front();
    EXPECT_TRUE(table.passed);
    EXPECT_EQ(table.rounds, 1);
    EXPECT_TRUE(table.values.index_2.empty());
    EXPECT_TRUE(contains(table.values.index_1, 30 * ps));
    for (const auto& task : synthetic.seen)
        EXPECT_EQ(task.related_slew, task.constrained_slew);
}

// a miss of r times its bound cuts its interval into ceil(sqrt(2 r)) parts in one round, from 2 to 6
TEST(ConstraintDriver, LargerMissesCutIntoMoreParts)
{
    for (const auto& [height, added] :
         std::vector<std::pair<double, std::size_t>>{{40, 5}, {20, 4}, {14, 3}, {6, 2}, {3.5, 1}}) {
        Synthetic synthetic = bumped(10, height);
        ConstraintLimits one_round;
        one_round.rounds = 1;
        auto table = drive(synthetic, one_round).front();
        ASSERT_FALSE(table.misses.empty()) << height;
        const auto& first = table.misses.front();
        double ratio = std::fabs(first.table - first.direct) / check_bound(first.direct, ConstraintLimits{});
        std::size_t between = 0;
        for (double slew : table.values.index_1)
            between += slew > 10 * ps && slew < 50 * ps;
        EXPECT_EQ(between, added) << "height " << height << " ps, miss " << ratio << " bounds";
        std::cout << "bump of " << height << " ps: miss " << ratio << " bounds, " << between
                  << " related slews added between 10 and 50 ps\n";
    }
}
