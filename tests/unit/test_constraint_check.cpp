#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <set>
#include <tuple>

#include "liberty/ast.hpp"
#include "liberty/table.hpp"
#include "measure/constraints.hpp"
#include "constraint_support.hpp"

using namespace settle;
using namespace settle::measure;
using namespace constraint_support;

namespace {

liberty::Table table_of(std::vector<double> related, std::vector<double> constrained, std::vector<double> values)
{
    liberty::Table table;
    table.index_1 = std::move(related);
    table.index_2 = std::move(constrained);
    table.values = std::move(values);
    return table;
}

}

// largest_of

// the larger of two unequal values wins in either order, negative values included
TEST(ConstraintPick, LargerOfTwoInEitherOrder)
{
    EXPECT_EQ(largest_of({120 * ps, 180 * ps}), 1u);
    EXPECT_EQ(largest_of({180 * ps, 120 * ps}), 0u);
    EXPECT_EQ(largest_of({-40 * ps, -15 * ps}), 1u);
    EXPECT_EQ(largest_of({-15 * ps, -40 * ps}), 0u);
    EXPECT_EQ(largest_of({5 * ps, 9 * ps, 7 * ps}), 1u);
}

// an empty list and a state without a value are errors, wherever the NaN stands
TEST(ConstraintPick, EmptyOrNanFails)
{
    const double none = std::nan("");
    EXPECT_THROW(largest_of({}), Error);
    EXPECT_THROW(largest_of({none}), Error);
    EXPECT_THROW(largest_of({100 * ps, none}), Error);
    EXPECT_THROW(largest_of({none, 100 * ps}), Error);
}

// check points

// a 3 by 3 table gives 12 grid-line middles and 4 cell centres, each with its axis and indices
TEST(ConstraintPoints, SixteenOnAThreeByThreeTable)
{
    auto table = table_of({10 * ps, 50 * ps, 150 * ps}, {20 * ps, 40 * ps, 100 * ps},
                          {1 * ps, 2 * ps, 3 * ps, 4 * ps, 5 * ps, 6 * ps, 7 * ps, 8 * ps, 9 * ps});
    auto points = constraint_check_points(table);
    ASSERT_EQ(points.size(), 16u);

    const std::vector<double> related{10 * ps, 50 * ps, 150 * ps}, constrained{20 * ps, 40 * ps, 100 * ps};
    const std::vector<double> related_middles{30 * ps, 100 * ps}, constrained_middles{30 * ps, 70 * ps};
    using Expected = std::tuple<int, std::size_t, std::size_t>;
    std::map<Expected, std::pair<double, double>> expected;
    for (std::size_t i = 0; i < 2; ++i)
        for (std::size_t j = 0; j < 3; ++j)
            expected[{1, i, j}] = {related_middles[i], constrained[j]};
    for (std::size_t i = 0; i < 3; ++i)
        for (std::size_t j = 0; j < 2; ++j)
            expected[{2, i, j}] = {related[i], constrained_middles[j]};
    for (std::size_t i = 0; i < 2; ++i)
        for (std::size_t j = 0; j < 2; ++j)
            expected[{0, i, j}] = {related_middles[i], constrained_middles[j]};
    ASSERT_EQ(expected.size(), 16u);

    std::set<Expected> seen;
    for (const auto& point : points) {
        Expected key{point.axis, point.i, point.j};
        ASSERT_TRUE(expected.count(key)) << "axis " << point.axis << " i " << point.i << " j " << point.j;
        EXPECT_TRUE(seen.insert(key).second) << "axis " << point.axis << " i " << point.i << " j " << point.j
                                             << " twice";
        EXPECT_NEAR(point.related, expected[key].first, 1e-18);
        EXPECT_NEAR(point.constrained, expected[key].second, 1e-18);
    }
    EXPECT_EQ(std::count_if(points.begin(), points.end(), [](const CheckPoint& p) { return p.axis == 0; }), 4);
}

// a pulse table of three slews has the middles of its two intervals only
TEST(ConstraintPoints, TwoOnAPulseTable)
{
    auto points = constraint_check_points(table_of({10 * ps, 500 * ps, 1500 * ps}, {}, {200 * ps, 250 * ps, 400 * ps}));
    ASSERT_EQ(points.size(), 2u);
    EXPECT_EQ(points[0].axis, 1);
    EXPECT_EQ(points[1].axis, 1);
    EXPECT_EQ(points[0].i, 0u);
    EXPECT_EQ(points[1].i, 1u);
    EXPECT_NEAR(points[0].related, 255 * ps, 1e-18);
    EXPECT_NEAR(points[1].related, 1000 * ps, 1e-18);
}

// a NaN in the values or an index, an unsorted index and an empty one are errors
TEST(ConstraintPoints, GarbledTableFails)
{
    const double none = std::nan("");
    std::vector<double> nine(9, 100 * ps);
    auto nan_value = nine;
    nan_value[4] = none;
    EXPECT_THROW(constraint_check_points(table_of({10 * ps, 50 * ps, 90 * ps}, {10 * ps, 50 * ps, 90 * ps}, nan_value)),
                 liberty::Error);
    EXPECT_THROW(constraint_check_points(table_of({10 * ps, none, 90 * ps}, {10 * ps, 50 * ps, 90 * ps}, nine)),
                 liberty::Error);
    EXPECT_THROW(constraint_check_points(table_of({10 * ps, 90 * ps, 50 * ps}, {10 * ps, 50 * ps, 90 * ps}, nine)),
                 liberty::Error);
    EXPECT_THROW(constraint_check_points(table_of({10 * ps, 50 * ps, 90 * ps}, {50 * ps, 10 * ps, 90 * ps}, nine)),
                 liberty::Error);
    EXPECT_THROW(constraint_check_points(table_of({10 * ps, 50 * ps, 90 * ps}, {}, {1 * ps, none, 3 * ps})),
                 liberty::Error);
    EXPECT_THROW(constraint_check_points(table_of({}, {}, {})), liberty::Error);
}

// check bound

// 5% of the magnitude above 40 ps, 2 ps below it, for negative values too
TEST(ConstraintBound, FivePercentOrTwoPicoseconds)
{
    ConstraintLimits limits;
    EXPECT_NEAR(check_bound(40 * ps, limits), 2 * ps, 1e-18);
    EXPECT_NEAR(check_bound(40.2 * ps, limits), 2.01 * ps, 1e-18);
    EXPECT_NEAR(check_bound(39.8 * ps, limits), 2 * ps, 1e-18);
    EXPECT_NEAR(check_bound(300 * ps, limits), 15 * ps, 1e-18);
    EXPECT_NEAR(check_bound(0, limits), 2 * ps, 1e-18);
    EXPECT_NEAR(check_bound(-40.2 * ps, limits), 2.01 * ps, 1e-18);
    EXPECT_NEAR(check_bound(-39.8 * ps, limits), 2 * ps, 1e-18);
    EXPECT_NEAR(check_bound(-300 * ps, limits), 15 * ps, 1e-18);
}

// check trials


// The lower trial of a check point runs first in the state that set the table's entry at the point's lower
// corner. Only where it passes there do the other states run theirs, in either order of the two states.
TEST(ConstraintDriver, LowerTrialInTheLeadStateFirst)
{
    for (int lead : {0, 1}) {
        Synthetic synthetic;
        Surface high = [](double r, double c) { return 80 + 0.5 * r + 0.25 * c; };
        Surface low = [](double r, double c) { return 60 + 0.5 * r + 0.25 * c; };
        synthetic.states = lead == 0 ? std::vector<Surface>{high, low} : std::vector<Surface>{low, high};
        auto table = drive(synthetic).front();
        EXPECT_TRUE(table.passed);
        std::size_t lower_in_lead = 0, lower_elsewhere = 0, upper = 0;
        for (const auto& task : synthetic.seen) {
            if (task.kind != Task::Kind::check)
                continue;
            upper += task.upper;
            if (task.lower)
                (static_cast<int>(task.state) == lead ? lower_in_lead : lower_elsewhere) += 1;
        }
        EXPECT_EQ(upper, 32u) << lead;           // 16 points, 2 states
        EXPECT_EQ(lower_in_lead, 16u) << lead;
        EXPECT_EQ(lower_elsewhere, 0u) << lead;  // the lead state's lower trial always fails here
    }
}

// where two states cross inside an interval, the lead state's lower trial passes at its middle, so the other
// state's lower trial is run there too before the point is called a miss
TEST(ConstraintDriver, LowerTrialMovesToTheOtherStateWhereTheLeadPasses)
{
    Synthetic synthetic;
    synthetic.states = {[](double r, double) { return 100 + 2 * (r - 40); },
                        [](double r, double) { return 100 - 2 * (r - 40); }};
    ConstraintLimits one_round;
    one_round.rounds = 0;
    auto table = drive(synthetic, one_round).front();
    std::size_t lower_elsewhere = 0;
    for (const auto& task : synthetic.seen)
        if (task.kind == Task::Kind::check && !task.upper && task.lower) {
            ++lower_elsewhere;
            EXPECT_EQ(task.state, 0u);  // the related middle 30 ps, whose lower corner state 1 sets
        }
    EXPECT_EQ(lower_elsewhere, 5u);     // three grid-line middles and two centres at related 30 ps
    EXPECT_FALSE(table.passed);
    for (const auto& miss : table.misses)
        std::cout << "miss at " << miss.related_slew / ps << "/" << miss.constrained_slew / ps << " ps: table "
                  << miss.table / ps << ", direct " << miss.direct / ps << " ps\n";
}

// every check keeps a far run of its own, whatever its criterion
TEST(ConstraintDriver, ChecksKeepTheirOwnFarRuns)
{
    for (auto criterion : {Criterion::clock_pushout, Criterion::data_pushout, Criterion::still}) {
        Synthetic synthetic;
        synthetic.states = {[](double r, double c) { return 80 + 0.5 * r + 0.25 * c; }};
        Constraint constraint = synthetic_constraint(1);
        constraint.states[0].criterion = criterion;
        measure_constraints("synthetic", {constraint}, {grid}, {}, synthetic.runner());
        std::size_t checks = 0;
        for (const auto& task : synthetic.seen)
            if (task.kind == Task::Kind::check) {
                ++checks;
                EXPECT_FALSE(task.chained) << criterion_name(criterion);
            }
        EXPECT_EQ(checks, 16u);
    }
}
