#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <iostream>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "liberty/template.hpp"
#include "measure/axis.hpp"
#include "measure/bench.hpp"
#include "measure/arcs.hpp"
#include "measure/circuit.hpp"
#include "measure/constraints.hpp"
#include "netlist/netlist.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"
#include "spice/session.hpp"
#include "constraint_support.hpp"
#include "support.hpp"

using namespace settle;
using namespace settle::measure;
using namespace constraint_support;

// Early-ended trials from the operating point give the same table values as full runs with the preceding cycles,
// within the bisection's resolution, at the fast related and slow constrained corner of each grid.
TEST(EarlyTrials, AgreeWithFullRunsAtTheSlowConstrainedCorner)
{
    REQUIRE_KIT(path, support::kit_liberty);
    auto kit = liberty::Template::read(path);
    std::string folder = support::temp_path("early_trials");
    std::filesystem::remove_all(folder);

    struct Case {
        std::string cell, constraint;
    };
    const std::vector<Case> cases{
        {"dfxtp_1", "D CLK setup_rising rise"},  {"dfxtp_1", "D CLK setup_rising fall"},
        {"dlxtp_1", "D GATE hold_falling rise"}, {"dlxtp_1", "D GATE hold_falling fall"},
        {"dlclkp_1", "GATE CLK hold_rising rise"}, {"dlclkp_1", "GATE CLK hold_rising fall"},
        {"dfrtp_4", "RESET_B CLK removal_rising rise"}};

    std::map<std::string, KitCell> cells;
    std::vector<spice::Job> jobs;
    std::map<std::string, std::vector<Task>> tasks;
    double load = smallest_load(kit);
    for (const auto& c : cases) {
        if (!cells.count(c.cell))
            cells.emplace(c.cell, kit_cell(c.cell, kit, folder));
        const auto& cell = cells.at(c.cell);
        std::size_t k = index_of(cell.constraints, c.constraint);
        const auto& constraint = cell.constraints[k];
        auto cell_template = kit.cell(prefix + c.cell);
        auto grid = cell_template.grid(constraint.pin, constraint.related_pin, constraint.timing_type,
                                       constraint.rise ? "rise_constraint" : "fall_constraint");
        double time = kit.header().time_unit;
        for (std::size_t s = 0; s < constraint.states.size(); ++s) {
            Task task;
            task.constraint = k;
            task.state = s;
            task.related_slew = round6(*std::min_element(grid.index_1.begin(), grid.index_1.end()) * time);
            task.constrained_slew = round6(*std::max_element(grid.index_2.begin(), grid.index_2.end()) * time);
            tasks[c.cell].push_back(task);
        }
    }
    for (const auto& [name, list] : tasks)
        for (bool early : {true, false}) {
            ConstraintLimits limits;
            limits.operating_point = early;
            limits.early_end = early;
            jobs.push_back({name + (early ? "_early" : "_full"),
                            constraint_deck(cells.at(name).bench, cells.at(name).function, cells.at(name).constraints,
                                            list, load, limits, name + (early ? " early" : " full"))});
        }
    spice::PoolOptions pool = cells.begin()->second.bench.pool;
    pool.run_root = folder;
    auto outcomes = spice::run(jobs, pool);

    std::map<std::string, std::vector<TaskResult>> found;
    for (std::size_t k = 0; k < jobs.size(); ++k) {
        std::string name = jobs[k].name.substr(0, jobs[k].name.rfind('_'));
        found[jobs[k].name] = task_results(outcomes[k].results, tasks[name], cells.at(name).constraints,
                                           cells.at(name).bench.shape.storage);
    }
    for (const auto& c : cases) {
        const auto& list = tasks[c.cell];
        const auto& early = found.at(c.cell + "_early");
        const auto& full = found.at(c.cell + "_full");
        std::size_t k = index_of(cells.at(c.cell).constraints, c.constraint);
        double early_value = -1, full_value = -1;
        int early_trials = 0, full_trials = 0;
        for (std::size_t t = 0; t < list.size(); ++t) {
            if (list[t].constraint != k)
                continue;
            ASSERT_TRUE(early[t].error.empty()) << early[t].error;
            ASSERT_TRUE(full[t].error.empty()) << full[t].error;
            const auto& state = cells.at(c.cell).constraints[k].states[list[t].state];
            std::cout << prefix << c.cell << " " << c.constraint << " " << state.state << " at "
                      << list[t].related_slew / ps << "/" << list[t].constrained_slew / ps << " ps: early "
                      << early[t].value / ps << " ps, full " << full[t].value / ps << " ps\n";
            early_value = early_value == -1 ? early[t].value : std::max(early_value, early[t].value);
            full_value = full_value == -1 ? full[t].value : std::max(full_value, full[t].value);
            early_trials += early[t].trials;
            full_trials += full[t].trials;
        }
        std::cout << "  table value: early " << early_value / ps << " ps in " << early_trials << " trials, full "
                  << full_value / ps << " ps in " << full_trials << " trials\n";
        EXPECT_LE(std::fabs(early_value - full_value), ConstraintLimits{}.resolution + 1e-16) << c.cell << " " << c.constraint;
    }
}

namespace {

// the entries of one vector of a control block, as spice::vector_lines writes them
std::vector<double> vector_of(const std::string& control, const std::string& name)
{
    std::vector<double> out;
    std::string prefix = "let " + name + "[";
    std::istringstream lines(control);
    for (std::string line; std::getline(lines, line);)
        if (line.compare(0, prefix.size(), prefix) == 0)
            out.push_back(std::stod(line.substr(line.find('=') + 1)));
    return out;
}

// the trials of the operating-point start with the early end
ConstraintLimits early_limits()
{
    ConstraintLimits limits;
    limits.operating_point = true;
    limits.early_end = true;
    return limits;
}

Task task_at(std::size_t constraint, std::size_t state, double related, double constrained)
{
    Task task;
    task.constraint = constraint;
    task.state = state;
    task.related_slew = related;
    task.constrained_slew = constrained;
    return task;
}

}

// At the fast constrained corner the operating-point start alone gives the value of full runs, and the early end
// does not: a trial near the boundary disturbs the storage nodes for longer than the far run settles, so it is
// judged while they recover. The early end is a listed miss (signoff/pending, settle:constraints:early_end),
// and this test fails once it agrees, so that the row is taken off.
TEST(EarlyTrials, EndCountedFromTheFarRunCutsTrialsNearTheBoundary)
{
    REQUIRE_KIT(path, support::kit_liberty);
    auto kit = liberty::Template::read(path);
    std::string folder = support::temp_path("fast_corner");
    std::filesystem::remove_all(folder);
    double load = smallest_load(kit);
    auto cell = kit_cell("dlclkp_1", kit, folder);
    std::size_t k = index_of(cell.constraints, "GATE CLK hold_rising rise");
    std::vector<Task> tasks;
    for (std::size_t s = 0; s < cell.constraints[k].states.size(); ++s)
        tasks.push_back(task_at(k, s, 10 * ps, 10 * ps));

    std::map<std::string, ConstraintLimits> modes;
    modes["full"] = ConstraintLimits{};
    modes["start"].operating_point = true;
    modes["early"] = early_limits();
    std::vector<spice::Job> jobs;
    for (const auto& [name, limits] : modes)
        jobs.push_back({name, constraint_deck(cell.bench, cell.function, cell.constraints, tasks, load, limits,
                                              "dlclkp_1 " + name)});
    spice::PoolOptions pool = cell.bench.pool;
    pool.run_root = folder;
    auto outcomes = spice::run(jobs, pool);
    std::map<std::string, double> value;
    for (std::size_t j = 0; j < jobs.size(); ++j) {
        auto results = task_results(outcomes[j].results, tasks, cell.constraints, cell.bench.shape.storage);
        double largest = -1;
        for (std::size_t t = 0; t < tasks.size(); ++t) {
            ASSERT_EQ(results[t].error, "") << jobs[j].name;
            largest = t == 0 ? results[t].value : std::max(largest, results[t].value);
        }
        value[jobs[j].name] = largest;
        std::cout << "dlclkp_1 GATE CLK hold_rising rise at 10/10 ps, " << jobs[j].name << ": " << largest / ps
                  << " ps\n";
    }
    double resolution = ConstraintLimits{}.resolution + 1e-16;
    EXPECT_LE(std::fabs(value["start"] - value["full"]), resolution);

    double miss = value["early"] - value["full"];
    if (std::fabs(miss) > resolution) {
        std::cout << "listed miss: the early end is " << miss / ps << " ps from full runs\n";
        EXPECT_TRUE(support::pending_lists("settle:constraints:early_end"))
            << "the early end misses by " << miss / ps << " ps and is not on signoff/pending";
    } else {
        ADD_FAILURE() << "the early end now agrees with full runs: take settle:constraints:early_end off the list";
    }
}

// At the widening limit the constrained ramp still lies inside the run: it starts no earlier than time zero and
// ends before the far run's stop, for every constraint of the six cells at the slowest slews of their grids.
// Trials at exactly the limits of dfxtp_1 setup and hold, at the slowest and the fastest data slew, then run
// with their storage nodes at the expected rails.
TEST(EarlyTrials, BracketAtTheWideningLimitKeepsTheRampInside)
{
    REQUIRE_KIT(path, support::kit_liberty);
    auto kit = liberty::Template::read(path);
    std::string folder = support::temp_path("widening_limit");
    std::filesystem::remove_all(folder);
    double load = smallest_load(kit);

    for (const std::string name : {"dfxtp_1", "dfrtp_4", "sdfxtp_1", "edfxtp_1", "dlxtp_1", "dlclkp_1"}) {
        auto cell = kit_cell(name, kit, folder);
        std::vector<Task> tasks;
        for (std::size_t k = 0; k < cell.constraints.size(); ++k)
            for (std::size_t s = 0; s < cell.constraints[k].states.size(); ++s)
                tasks.push_back(task_at(k, s, 1.5e-9, 1.5e-9));
        auto control = constraint_deck(cell.bench, cell.function, cell.constraints, tasks, load, early_limits(),
                                       name);
        auto moving = vector_of(control, "moving_ats"), ramps = vector_of(control, "moving_ramps");
        auto lows = vector_of(control, "xmins"), highs = vector_of(control, "xmaxs");
        auto directions = vector_of(control, "directions"), stops = vector_of(control, "far_stops");
        ASSERT_EQ(moving.size(), tasks.size());
        for (std::size_t k = 0; k < tasks.size(); ++k) {
            const auto& constraint = cell.constraints[tasks[k].constraint];
            double earliest = std::min(moving[k] + directions[k] * highs[k], moving[k] + directions[k] * lows[k]);
            double latest = std::max(moving[k] + directions[k] * highs[k], moving[k] + directions[k] * lows[k]);
            EXPECT_GE(earliest, 0) << name << " " << constraint.name();
            EXPECT_LE(latest + ramps[k], stops[k]) << name << " " << constraint.name();
        }
    }

    // dfxtp_1: every trial at the limits passes its rail check, and the far side passes while the near one fails
    // at the slowest and the fastest data slew, where the earliest ramp starts closest to time zero; the first
    // task ends on its widest setup, which must not reach into the next task's preface
    auto cell = kit_cell("dfxtp_1", kit, folder);
    std::vector<Task> tasks;
    {
        std::size_t k = index_of(cell.constraints, "D CLK setup_rising rise");
        auto probe = constraint_deck(cell.bench, cell.function, cell.constraints, {task_at(k, 1, 10 * ps, 1.5e-9)},
                                     load, early_limits(), "probe");
        Task widest = task_at(k, 1, 10 * ps, 1.5e-9);
        widest.kind = Task::Kind::check;
        widest.plus = vector_of(probe, "xmaxs").at(0);
        widest.lower = false;
        tasks.push_back(widest);
        auto fast = constraint_deck(cell.bench, cell.function, cell.constraints, {task_at(k, 1, 10 * ps, 10 * ps)},
                                    load, early_limits(), "probe");
        Task next = task_at(k, 1, 10 * ps, 10 * ps);
        next.kind = Task::Kind::check;
        next.plus = vector_of(fast, "xmaxs").at(0);
        next.minus = -next.plus;
        tasks.push_back(next);
    }
    for (const std::string constraint : {"D CLK setup_rising rise", "D CLK hold_rising fall", "D CLK setup_rising fall"})
        for (double slew : {1.5e-9, 10 * ps})
            for (std::size_t state = 0; state < 2; ++state) {
                std::size_t k = index_of(cell.constraints, constraint);
                auto probe = constraint_deck(cell.bench, cell.function, cell.constraints,
                                             {task_at(k, state, 10 * ps, slew)}, load, early_limits(), "probe");
                double limit = vector_of(probe, "xmaxs").at(0);
                Task task = task_at(k, state, 10 * ps, slew);
                task.kind = Task::Kind::check;
                task.plus = limit;
                task.minus = -limit;
                tasks.push_back(task);
            }
    spice::PoolOptions pool = cell.bench.pool;
    pool.workers = 1;
    auto outcomes = spice::run({{"limits", constraint_deck(cell.bench, cell.function, cell.constraints, tasks, load,
                                                            early_limits(), "dfxtp_1 at the widening limit")}},
                               pool);
    auto results = task_results(outcomes.at(0).results, tasks, cell.constraints, cell.bench.shape.storage);
    // every related slew is 10 ps, so each side state of each constraint runs one preface, the last at task 11
    ASSERT_GE(tasks.size(), 12u);
    std::set<std::pair<std::size_t, std::size_t>> states;
    std::size_t prefaces = 0;
    for (std::size_t k = 0; k < tasks.size(); ++k) {
        states.insert({tasks[k].constraint, tasks[k].state});
        prefaces += outcomes.at(0).results.has("preface[" + std::to_string(k) + "]") ? 1 : 0;
    }
    EXPECT_EQ(prefaces, states.size());
    EXPECT_TRUE(outcomes.at(0).results.has("preface[11]"));
    for (std::size_t k = 0; k < tasks.size(); ++k) {
        const auto& name = cell.constraints[tasks[k].constraint].name() + " at " +
                           std::to_string(tasks[k].constrained_slew / ps) + " ps in state " +
                           std::to_string(tasks[k].state);
        EXPECT_EQ(results[k].error, "") << name;
        EXPECT_TRUE(results[k].plus_passes) << name;
        if (tasks[k].lower) {
            EXPECT_FALSE(results[k].minus_passes) << name;
        }
    }
}

// A pulse's storage nodes are judged before its first edge, where the loop that holds them is still closed; the
// clock pulses of dfxtp_1 are found in both stored states at the fastest and a middle slew
TEST(EarlyTrials, PulseIsJudgedBeforeItsFirstEdge)
{
    REQUIRE_KIT(path, support::kit_liberty);
    auto kit = liberty::Template::read(path);
    std::string folder = support::temp_path("pulse_rail");
    std::filesystem::remove_all(folder);
    double load = smallest_load(kit);
    auto cell = kit_cell("dfxtp_1", kit, folder);
    std::vector<Task> tasks;
    for (const std::string constraint : {"CLK CLK min_pulse_width rise", "CLK CLK min_pulse_width fall"}) {
        std::size_t k = index_of(cell.constraints, constraint);
        for (std::size_t state = 0; state < cell.constraints[k].states.size(); ++state)
            for (double slew : {10 * ps, 500 * ps})
                tasks.push_back(task_at(k, state, slew, slew));
    }
    spice::PoolOptions pool = cell.bench.pool;
    pool.workers = 1;
    auto outcomes = spice::run({{"pulses", constraint_deck(cell.bench, cell.function, cell.constraints, tasks, load,
                                                            early_limits(), "dfxtp_1 clock pulses")}},
                               pool);
    auto results = task_results(outcomes.at(0).results, tasks, cell.constraints, cell.bench.shape.storage);
    for (std::size_t k = 0; k < tasks.size(); ++k) {
        EXPECT_EQ(results[k].error, "") << cell.constraints[tasks[k].constraint].name() << " task " << k;
        EXPECT_TRUE(std::isfinite(results[k].value)) << "task " << k;
    }
}

// A storage node away from the rail that the function expects voids the table that finds it, by name, and the
// other tables of the same session stand.
TEST(SessionTables, StorageAtTheWrongRailVoidsItsTableAlone)
{
    REQUIRE_KIT(path, support::kit_liberty);
    auto kit = liberty::Template::read(path);
    std::string folder = support::temp_path("wrong_rail");
    std::filesystem::remove_all(folder);
    double load = smallest_load(kit);
    auto cell = kit_cell("dfxtp_1", kit, folder);
    cell.bench.pool.workers = 1;
    std::size_t setup = index_of(cell.constraints, "D CLK setup_rising rise");
    std::size_t hold = index_of(cell.constraints, "D CLK hold_rising rise");

    // the setup table is told the opposite of every stored level
    auto wrong = cell.constraints;
    for (auto& state : wrong[setup].states)
        for (auto& entry : state.storage)
            entry.second = 1 - entry.second;
    Task setup_task = task_at(setup, 0, 10 * ps, 10 * ps), hold_task = task_at(hold, 0, 10 * ps, 10 * ps);
    setup_task.pass_fail = hold_task.pass_fail = true;

    ConstraintLimits limits = early_limits();
    cell.bench.shape.boundaries = constraint_boundaries(cell.constraints, limits);
    cell.bench.sessions = std::make_shared<spice::Sessions>(cell.bench.pool,
                                                            cell_circuit(cell.bench, cell.bench.shape, "wrong rail"));
    std::vector<spice::Table> tables{
        {"setup_told_wrong", constraint_control(cell.bench, cell.function, wrong, {setup_task}, load, limits, "setup")},
        {"hold_told_right", constraint_control(cell.bench, cell.function, cell.constraints, {hold_task}, load, limits,
                                               "hold")}};
    auto outcomes = run_tables(cell.bench, tables, {"constraints", "tasks", "settle trials[", 2});
    ASSERT_EQ(outcomes.size(), 2u);
    ASSERT_EQ(outcomes[0].error, "");
    ASSERT_EQ(outcomes[1].error, "");
    EXPECT_EQ(cell.bench.sessions->loads(), 1);

    auto told_wrong = task_results(outcomes[0].results, {setup_task}, wrong, cell.bench.shape.storage);
    EXPECT_NE(told_wrong[0].error.find("setup_told_wrong"), std::string::npos) << told_wrong[0].error;
    EXPECT_NE(told_wrong[0].error.find("storage node a_"), std::string::npos) << told_wrong[0].error;
    auto told_right = task_results(outcomes[1].results, {hold_task}, cell.constraints, cell.bench.shape.storage);
    EXPECT_EQ(told_right[0].error, "");
    EXPECT_TRUE(std::isfinite(told_right[0].value));
}

// the delay and capacitance tables of a session let go of the nodes that a constraint table held before them
TEST(SessionTables, PointsLetGoOfTheHeldNodes)
{
    REQUIRE_KIT(path, support::kit_liberty);
    auto kit = liberty::Template::read(path);
    auto cell = kit_cell("dfxtp_1", kit, support::temp_path("held_nodes"));
    ASSERT_FALSE(cell.bench.shape.held.empty());
    auto point = point_of(delay_arcs(cell.function).front().stimuli.front(), Point::Kind::delay, "CLK", "Q", 10 * ps,
                          1e-15);
    cell.bench.shape.boundaries = 8;
    auto control = points_control(cell.bench, {point}, "points");
    EXPECT_NE(control.find("alterparam hold = 0"), std::string::npos);
}

// ngspice reads some whole numbers a little off, so the preface of a task is chosen by a rounded index; the
// whole numbers from 1 to 160, written as the decks write them, are each found by the same comparison
TEST(SessionTables, PrefaceIndexIsReadWhole)
{
    std::vector<double> indices;
    for (int k = 0; k <= 160; ++k)
        indices.push_back(k);
    std::string control = spice::vector_lines("prefaces", indices) + "let task = 1\nlet found = 0\n"
                          "while task le 160\n  if floor(prefaces[task] + 0.5) = task\n    let found = found + 1\n"
                          "  end\n  let task = task + 1\nend\necho settle found = $&found\n";
    spice::PoolOptions pool;
    pool.run_root = support::temp_path("preface_index");
    pool.workers = 1;
    auto outcomes = spice::run({{"index", "preface index\nr1 a 0 1\n.control\nop\n" + control + ".endc\n.end\n"}}, pool);
    EXPECT_EQ(outcomes.at(0).results.get("found"), 160);
}
