#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "liberty/ast.hpp"
#include "liberty/table.hpp"
#include "liberty/template.hpp"
#include "measure/bench.hpp"
#include "measure/circuit.hpp"
#include "measure/constraints.hpp"
#include "netlist/netlist.hpp"
#include "recognise/logic.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"
#include "spice/results.hpp"
#include "support.hpp"

using namespace settle;
using namespace settle::measure;

namespace {

constexpr double ps = 1e-12;

const std::string fixtures = SETTLE_SOURCE_DIR "/tests/fixtures/";
const std::string prefix = "sky130_fd_sc_hd__";

recognise::Function schematic(const std::string& cell)
{
    std::string name = prefix + cell;
    return recognise::recognise(netlist::read(fixtures + "cdl/" + name + ".cdl").cell(name));
}

const Constraint& find(const std::vector<Constraint>& constraints, const std::string& name)
{
    for (const auto& constraint : constraints)
        if (constraint.name() == name)
            return constraint;
    throw std::runtime_error("no constraint " + name);
}

std::size_t index_of(const std::vector<Constraint>& constraints, const std::string& name)
{
    return static_cast<std::size_t>(&find(constraints, name) - constraints.data());
}

std::set<std::string> names(const std::vector<Constraint>& constraints)
{
    std::set<std::string> out;
    for (const auto& constraint : constraints)
        out.insert(constraint.name());
    return out;
}

std::set<Criterion> criteria(const Constraint& constraint)
{
    std::set<Criterion> out;
    for (const auto& state : constraint.states)
        out.insert(state.criterion);
    return out;
}

std::set<std::string> labels(const Constraint& constraint)
{
    std::set<std::string> out;
    for (const auto& state : constraint.states)
        out.insert(state.state);
    return out;
}

const ConstraintState& state_of(const Constraint& constraint, Criterion criterion)
{
    for (const auto& state : constraint.states)
        if (state.criterion == criterion)
            return state;
    throw std::runtime_error(constraint.name() + " has no " + criterion_name(criterion) + " state");
}

liberty::Table table_of(std::vector<double> related, std::vector<double> constrained, std::vector<double> values)
{
    liberty::Table table;
    table.index_1 = std::move(related);
    table.index_2 = std::move(constrained);
    table.values = std::move(values);
    return table;
}

// one constraint of one state, enough for task_results to name a task
std::vector<Constraint> one_constraint()
{
    Constraint constraint;
    constraint.pin = "D";
    constraint.related_pin = "CLK";
    constraint.timing_type = "setup_rising";
    constraint.output = "Q";
    constraint.states.resize(1);
    constraint.states[0].state = "-";
    return {constraint};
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

// constraint states

// every cell gets the timing types and edges of the kit's template for it
TEST(ConstraintStates, TimingTypesOfEveryCell)
{
    std::map<std::string, std::set<std::string>> expected{
        {"dfxtp_1",
         {"D CLK setup_rising rise", "D CLK setup_rising fall", "D CLK hold_rising rise", "D CLK hold_rising fall",
          "CLK CLK min_pulse_width rise", "CLK CLK min_pulse_width fall"}},
        {"dfrtp_4",
         {"D CLK setup_rising rise", "D CLK setup_rising fall", "D CLK hold_rising rise", "D CLK hold_rising fall",
          "CLK CLK min_pulse_width rise", "CLK CLK min_pulse_width fall", "RESET_B CLK recovery_rising rise",
          "RESET_B CLK removal_rising rise", "RESET_B RESET_B min_pulse_width fall"}},
        {"sdfxtp_1",
         {"D CLK setup_rising rise", "D CLK setup_rising fall", "D CLK hold_rising rise", "D CLK hold_rising fall",
          "SCD CLK setup_rising rise", "SCD CLK setup_rising fall", "SCD CLK hold_rising rise",
          "SCD CLK hold_rising fall", "SCE CLK setup_rising rise", "SCE CLK setup_rising fall",
          "SCE CLK hold_rising rise", "SCE CLK hold_rising fall", "CLK CLK min_pulse_width rise",
          "CLK CLK min_pulse_width fall"}},
        {"edfxtp_1",
         {"D CLK setup_rising rise", "D CLK setup_rising fall", "D CLK hold_rising rise", "D CLK hold_rising fall",
          "DE CLK setup_rising rise", "DE CLK setup_rising fall", "DE CLK hold_rising rise",
          "DE CLK hold_rising fall", "CLK CLK min_pulse_width rise", "CLK CLK min_pulse_width fall"}},
        {"dlxtp_1",
         {"D GATE setup_falling rise", "D GATE setup_falling fall", "D GATE hold_falling rise",
          "D GATE hold_falling fall", "GATE GATE min_pulse_width rise"}},
        {"dlclkp_1",
         {"GATE CLK setup_rising rise", "GATE CLK setup_rising fall", "GATE CLK hold_rising rise",
          "GATE CLK hold_rising fall", "CLK CLK min_pulse_width fall"}},
    };
    for (const auto& [cell, wanted] : expected) {
        auto constraints = constraints_of(schematic(cell));
        EXPECT_EQ(names(constraints), wanted) << cell;
        EXPECT_EQ(constraints.size(), wanted.size()) << cell << " repeats a constraint";
        for (const auto& constraint : constraints) {
            EXPECT_EQ(constraint.pulse, constraint.timing_type == "min_pulse_width") << cell << " " << constraint.name();
            EXPECT_FALSE(constraint.states.empty()) << cell << " " << constraint.name();
        }
    }
}

// the same list, read from the kit's own tt template rather than written out
TEST(ConstraintStates, TimingTypesMatchTheKitTemplate)
{
    REQUIRE_KIT(path, support::kit_liberty);
    auto kit = liberty::Template::read(path);
    const std::set<std::string> kinds{"setup_rising", "setup_falling", "hold_rising", "hold_falling",
                                      "recovery_rising", "removal_rising", "min_pulse_width"};
    for (const std::string cell : {"dfxtp_1", "dfrtp_4", "sdfxtp_1", "edfxtp_1", "dlxtp_1", "dlclkp_1"}) {
        std::set<std::string> from_kit;
        for (const auto& timing : kit.cell(prefix + cell).timings) {
            if (!kinds.count(timing.timing_type))
                continue;
            for (const auto& [table, grid] : timing.tables)
                from_kit.insert(timing.pin + " " + timing.related_pin + " " + timing.timing_type + " "
                                + (table == "rise_constraint" ? "rise" : "fall"));
        }
        EXPECT_EQ(names(constraints_of(schematic(cell))), from_kit) << cell;
    }
}

// dlxtp_1: setup follows the data through the open latch, hold leaves the output still
TEST(ConstraintStates, LatchSetupIsDataPushoutAndHoldIsStill)
{
    auto constraints = constraints_of(schematic("dlxtp_1"));
    for (const std::string edge : {"rise", "fall"}) {
        EXPECT_EQ(criteria(find(constraints, "D GATE setup_falling " + edge)), std::set<Criterion>{Criterion::data_pushout});
        EXPECT_EQ(criteria(find(constraints, "D GATE hold_falling " + edge)), std::set<Criterion>{Criterion::still});
    }
}

// dfrtp_4: removal leaves the output cleared, recovery lets the clock switch it
TEST(ConstraintStates, RemovalIsStillAndRecoveryIsClockPushout)
{
    auto constraints = constraints_of(schematic("dfrtp_4"));
    EXPECT_EQ(criteria(find(constraints, "RESET_B CLK removal_rising rise")), std::set<Criterion>{Criterion::still});
    EXPECT_EQ(criteria(find(constraints, "RESET_B CLK recovery_rising rise")),
              std::set<Criterion>{Criterion::clock_pushout});
}

// dlclkp_1: GATE falling keeps GCLK low, GATE rising lets the clock through
TEST(ConstraintStates, ClockGateSetupByGateEdge)
{
    auto constraints = constraints_of(schematic("dlclkp_1"));
    const auto& falling = find(constraints, "GATE CLK setup_rising fall");
    const auto& rising = find(constraints, "GATE CLK setup_rising rise");
    EXPECT_EQ(criteria(falling), std::set<Criterion>{Criterion::still});
    EXPECT_EQ(criteria(rising), std::set<Criterion>{Criterion::clock_pushout});
    for (const auto& state : falling.states)
        EXPECT_EQ(state.expected, 0);
    for (const auto& state : rising.states)
        EXPECT_EQ(state.expected, 1);
    for (const auto& constraint : constraints)
        EXPECT_EQ(constraint.output, "GCLK");
}

// dfxtp_1: the state whose Q switches at the clock is timed on clock-to-Q, the other on a still output
TEST(ConstraintStates, FlipFlopSetupHasBothStoredValues)
{
    auto constraints = constraints_of(schematic("dfxtp_1"));
    const auto& setup = find(constraints, "D CLK setup_rising rise");
    EXPECT_EQ(labels(setup), (std::set<std::string>{"IQ=0", "IQ=1"}));
    EXPECT_EQ(criteria(setup), (std::set<Criterion>{Criterion::clock_pushout, Criterion::still}));
    const auto& pushout = state_of(setup, Criterion::clock_pushout);
    EXPECT_EQ(pushout.state, "IQ=0");
    EXPECT_EQ(pushout.expected, 1);
    EXPECT_EQ(pushout.direction, -1);
    EXPECT_EQ(find(constraints, "D CLK hold_rising rise").states.front().direction, 1);
}

// sdfxtp_1: SCE rising before CLK is bisected with D=1 SCD=0 and with D=0 SCD=1, each from both stored values
TEST(ConstraintStates, ScanEnableHasBothDataStates)
{
    auto constraints = constraints_of(schematic("sdfxtp_1"));
    for (const std::string name : {"SCE CLK setup_rising rise", "SCE CLK setup_rising fall", "SCE CLK hold_rising rise",
                                   "SCE CLK hold_rising fall"}) {
        EXPECT_EQ(labels(find(constraints, name)),
                  (std::set<std::string>{"D=1 SCD=0 IQ=0", "D=1 SCD=0 IQ=1", "D=0 SCD=1 IQ=0", "D=0 SCD=1 IQ=1"}))
            << name;
    }
    const auto& setup = find(constraints, "SCE CLK setup_rising rise");
    for (const auto& state : setup.states) {
        const auto& timed = state.slots[state.timed];
        EXPECT_TRUE(timed.at("SCE"));
        EXPECT_NE(timed.at("D"), timed.at("SCD")) << state.state;
    }
}

// edfxtp_1: DE is bisected from both stored values, so that a wrong capture can be seen either way
TEST(ConstraintStates, DataEnableHasBothStoredValues)
{
    auto constraints = constraints_of(schematic("edfxtp_1"));
    for (const std::string name : {"DE CLK setup_rising rise", "DE CLK setup_rising fall", "DE CLK hold_rising rise",
                                   "DE CLK hold_rising fall"}) {
        std::set<std::string> stored;
        for (const auto& label : labels(find(constraints, name)))
            stored.insert(label.substr(label.rfind("IQ=")));
        EXPECT_EQ(stored, (std::set<std::string>{"IQ=0", "IQ=1"})) << name;
    }
}

// a function with no output or with a garbled next state gives no constraints
TEST(ConstraintStates, MissingOrGarbledFunctionFails)
{
    auto no_output = support::flip_flop();
    no_output.outputs.clear();
    no_output.output_function.clear();
    EXPECT_THROW(constraints_of(no_output), Error);

    auto garbled = support::flip_flop();
    garbled.next_state = "D &";
    EXPECT_THROW(constraints_of(garbled), logic::Error);
}

// the search deck on a step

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

// the driver with a known constraint surface

namespace {

using Surface = std::function<double(double related, double constrained)>;  // picoseconds, of slews in picoseconds

// a bisection ends on the passing side within 0.5 ps
double bisected(double seconds) { return std::ceil(seconds / (0.5 * ps) - 1e-6) * (0.5 * ps); }

// answers every task from the surfaces of each state, and keeps the tasks it was given
struct Synthetic {
    std::vector<Surface> states;
    double pass_fail_offset = 20;  // ps below the criterion's value
    std::vector<Task> seen;

    double truth(const Task& task) const
    {
        return states.at(task.state)(task.related_slew / ps, task.constrained_slew / ps) * ps;
    }

    TaskRunner runner()
    {
        return [this](const std::vector<Task>& tasks, const std::string&) {
            std::vector<TaskResult> out;
            for (const auto& task : tasks) {
                seen.push_back(task);
                TaskResult result;
                double value = truth(task) - (task.pass_fail ? pass_fail_offset * ps : 0);
                if (task.kind == Task::Kind::bisect && task.confirm && task.seed - task.half_width >= value) {
                    result.value = result.low = task.seed - task.half_width;
                    result.below = true;
                    result.trials = 2;
                } else if (task.kind == Task::Kind::bisect) {
                    result.value = bisected(value);
                    result.low = result.value - 0.5 * ps;
                    result.trials = task.confirm ? 3 : 12;
                } else {
                    result.plus_passes = task.upper && task.plus >= value;
                    result.minus_passes = task.lower && task.minus >= value;
                    result.trials = (task.chained ? 0 : 1) + task.upper + task.lower;
                }
                out.push_back(result);
            }
            return out;
        };
    }
};

Constraint synthetic_constraint(std::size_t states, bool pulse = false)
{
    Constraint constraint = one_constraint().front();
    constraint.pulse = pulse;
    if (pulse) {
        constraint.pin = "CLK";
        constraint.timing_type = "min_pulse_width";
    }
    constraint.states.resize(states);
    for (std::size_t s = 0; s < states; ++s)
        constraint.states[s].state = "S" + std::to_string(s);
    return constraint;
}

const ConstraintAxes grid{{10 * ps, 50 * ps, 90 * ps}, {10 * ps, 50 * ps, 90 * ps}};

std::vector<ConstraintTable> drive(Synthetic& synthetic, const ConstraintLimits& limits = {},
                                   const ConstraintAxes& axes = grid, const std::vector<liberty::Table>& seeds = {})
{
    return measure_constraints("synthetic", {synthetic_constraint(synthetic.states.size(), axes.constrained.empty())},
                               {axes}, limits, synthetic.runner(), seeds);
}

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

// decks with the kit's models

namespace {

struct KitCell {
    recognise::Function function;
    Bench bench;
    std::vector<Constraint> constraints;
    std::vector<Task> tasks;
    std::string deck;
};

KitCell kit_cell(const std::string& cell, const liberty::Template& kit, const std::string& folder)
{
    KitCell out;
    std::string name = prefix + cell;
    std::string path = fixtures + "extracted/" + name + ".spice";
    auto netlist = netlist::read(path);
    const auto& subckt = netlist.cell(name);
    out.function = recognise::recognise(subckt);
    out.bench = cell_bench(out.function, subckt, path, parse_corner("tt_025C_1v80"), kit_models("sky130hd", "tt"),
                           kit.header().thresholds);
    out.bench.pool.run_root = folder;
    out.bench.pool.workers = 2;
    attach_netlist(out.bench, subckt, out.function);
    out.constraints = constraints_of(out.function);
    expect_storage(out.bench, out.function, out.constraints);
    return out;
}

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
            double load = kit.cell(prefix + "dfxtp_1").grid("Q", "CLK", "rising_edge", "cell_rise").index_2.front()
                          * kit.header().capacitance_unit;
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
