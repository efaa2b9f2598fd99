#include "measure/constraint_driver.hpp"

#include <cmath>

#include "measure/axis.hpp"

namespace settle::measure {

namespace {

// the grid pairs, row after row with every other row reversed, so that each pair neighbours the one before
std::vector<std::pair<double, double>> snake(const std::vector<double>& related, const std::vector<double>& constrained,
                                             bool pulse)
{
    std::vector<std::pair<double, double>> out;
    for (std::size_t i = 0; i < related.size(); ++i) {
        if (pulse) {
            out.emplace_back(related[i], related[i]);
            continue;
        }
        for (std::size_t k = 0; k < constrained.size(); ++k) {
            std::size_t j = i % 2 == 0 ? k : constrained.size() - 1 - k;
            out.emplace_back(related[i], constrained[j]);
        }
    }
    return out;
}

}

ConstraintDriver::ConstraintDriver(const std::string& cell, const std::vector<Constraint>& constraints,
                                   const std::vector<ConstraintAxes>& axes, const ConstraintLimits& limits,
                                   const TaskRunner& runner, const std::vector<liberty::Table>& seeds)
    : cell_(cell), constraints_(constraints), axes_(axes), limits_(limits), runner_(runner), seeds_(seeds),
      grids_(constraints.size()), out_(constraints.size()), done_(constraints.size(), false)
{
    if (!seeds.empty() && seeds.size() != constraints.size())
        throw Error(cell + ": " + std::to_string(seeds.size()) + " seed tables for " + std::to_string(constraints.size())
                    + " constraints");
    if (axes.size() != constraints.size())
        throw Error(cell + ": " + std::to_string(axes.size()) + " grids for " + std::to_string(constraints.size())
                    + " constraints");
    for (std::size_t c = 0; c < constraints.size(); ++c) {
        if (constraints[c].states.empty())
            throw Error(cell + ": " + constraints[c].name() + " has no state");
        if (axes[c].related.empty() || (constraints[c].pulse != axes[c].constrained.empty()))
            throw Error(cell + ": the grid of " + constraints[c].name() + " has the wrong axes");
        for (double slew : axes[c].related)
            insert_sorted(grids_[c].related, round6(slew));
        for (double slew : axes[c].constrained)
            insert_sorted(grids_[c].constrained, round6(slew));
        if (seeded(c)) {
            seeds[c].validate();
            if (constraints[c].pulse != seeds[c].index_2.empty())
                throw Error(cell + ": the seed table of " + constraints[c].name() + " has the wrong axes");
            for (double slew : seeds[c].index_1)
                insert_sorted(grids_[c].related, round6(slew));
            for (double slew : seeds[c].index_2)
                insert_sorted(grids_[c].constrained, round6(slew));
        }
        out_[c].constraint = constraints[c];
    }
}

std::vector<ConstraintTable> ConstraintDriver::measure()
{
    for (int round = 0;; ++round) {
        bisect_grid(round);
        assemble();
        auto missed = check(round);
        bisect_misses(missed, round);
        if (!refine(missed, round))
            break;
    }
    return out_;
}

// a task whose table is void takes the table out of every later step, with its first error
std::vector<TaskResult> ConstraintDriver::run(const std::vector<Task>& tasks, const std::string& stage)
{
    if (tasks.empty())
        return {};
    auto results = runner_(tasks, stage);
    if (results.size() != tasks.size())
        throw Error(cell_ + ": " + std::to_string(results.size()) + " results for " + std::to_string(tasks.size())
                    + " tasks");
    for (std::size_t k = 0; k < tasks.size(); ++k) {
        auto& table = out_[tasks[k].constraint];
        table.runs += results[k].trials;
        if (results[k].error.empty())
            continue;
        if (table.error.empty())
            table.error = results[k].error;
        table.passed = false;
        done_[tasks[k].constraint] = true;
    }
    return results;
}

void ConstraintDriver::store(const std::vector<Task>& tasks, const std::vector<TaskResult>& results)
{
    for (std::size_t k = 0; k < tasks.size(); ++k)
        if (tasks[k].kind == Task::Kind::bisect && !tasks[k].pass_fail && results[k].error.empty())
            measured_[key_of(tasks[k])] = results[k];
}

Task ConstraintDriver::bisect(std::size_t c, std::size_t s, double related, double constrained, double seed,
                              bool chained) const
{
    Task task;
    task.constraint = c;
    task.state = s;
    task.related_slew = related;
    task.constrained_slew = constraints_[c].pulse ? related : constrained;
    task.seed = seed;
    task.chained = chained;
    return task;
}

ConstraintDriver::Key ConstraintDriver::key_of(const Task& task) const
{
    return Key{task.constraint, task.state, task.related_slew, second(task.constraint, task.constrained_slew)};
}

// the table's value at a point: the largest over states, and the state that set it
std::pair<double, std::size_t> ConstraintDriver::largest(std::size_t c, double related, double constrained) const
{
    std::vector<double> values;
    for (std::size_t s = 0; s < constraints_[c].states.size(); ++s)
        values.push_back(measured_.at(Key{c, s, related, constrained}).value);
    std::size_t state = largest_of(values);
    return {values[state], state};
}

// grid points not yet bisected, and in the first round the pass-fail value at the middle pair
void ConstraintDriver::bisect_grid(int round)
{
    std::vector<Task> tasks;
    for (std::size_t c = 0; c < constraints_.size(); ++c) {
        if (done_[c])
            continue;
        const auto& grid = grids_[c];
        bool pulse = constraints_[c].pulse;
        for (std::size_t s = 0; s < constraints_[c].states.size(); ++s) {
            bool first = true;
            for (const auto& [related, constrained] : snake(grid.related, grid.constrained, pulse)) {
                double other = second(c, constrained);
                if (measured_.count(Key{c, s, related, other}))
                    continue;
                if (round == 0 && seeded(c)) {
                    // the earlier value passed and a point one resolution below it failed, so a bracket of
                    // exactly those two ends settles at once when nothing has changed
                    double earlier = seeds_[c].interpolate(related, other);
                    Task task = bisect(c, s, related, constrained, earlier - limits_.resolution / 2, false);
                    task.half_width = limits_.resolution / 2;
                    task.confirm = true;
                    tasks.push_back(task);
                    continue;
                }
                double seed = round == 0 ? 0 : out_[c].values.interpolate(related, other);
                tasks.push_back(bisect(c, s, related, constrained, seed, round == 0 && !first));
                first = false;
            }
            if (round == 0) {
                double related = axes_[c].related[axes_[c].related.size() / 2];
                double constrained = pulse ? related : axes_[c].constrained[axes_[c].constrained.size() / 2];
                Task task = bisect(c, s, round6(related), round6(constrained), 0, false);
                task.pass_fail = true;
                tasks.push_back(task);
            }
        }
    }
    std::string suffix = std::to_string(round);
    auto results = run(tasks, "constraint" + suffix);
    store(tasks, results);
    bisect_moved(tasks, round);
    keep_pass_fail(tasks, results);
}

// a confirmed pair whose every state lies below its earlier value has moved, and is bisected in full
void ConstraintDriver::bisect_moved(const std::vector<Task>& confirmed, int round)
{
    std::vector<Task> again;
    for (const auto& task : confirmed) {
        if (!task.confirm || task.state != 0 || done_[task.constraint])
            continue;
        double other = second(task.constraint, task.constrained_slew);
        bool moved = true;
        for (std::size_t s = 0; s < constraints_[task.constraint].states.size(); ++s)
            moved = moved && measured_.at(Key{task.constraint, s, task.related_slew, other}).below;
        if (!moved)
            continue;
        for (std::size_t s = 0; s < constraints_[task.constraint].states.size(); ++s)
            again.push_back(bisect(task.constraint, s, task.related_slew, task.constrained_slew, task.seed, false));
    }
    store(again, run(again, "again" + std::to_string(round)));
}

void ConstraintDriver::keep_pass_fail(const std::vector<Task>& tasks, const std::vector<TaskResult>& results)
{
    for (std::size_t k = 0; k < tasks.size(); ++k) {
        if (!tasks[k].pass_fail || !results[k].error.empty())
            continue;
        auto& table = out_[tasks[k].constraint];
        if (std::isnan(table.pass_fail) || results[k].value > table.pass_fail) {
            table.pass_fail = results[k].value;
            table.pass_fail_state = tasks[k].state;
            table.pass_fail_related = tasks[k].related_slew;
            table.pass_fail_constrained = tasks[k].constrained_slew;
        }
    }
}

// tables from the largest state of each pair
void ConstraintDriver::assemble()
{
    for (std::size_t c = 0; c < constraints_.size(); ++c) {
        if (done_[c])
            continue;
        auto& table = out_[c];
        table.values = liberty::Table{};
        table.values.index_1 = grids_[c].related;
        table.values.index_2 = grids_[c].constrained;
        table.states.clear();
        table.clamped.clear();
        for (double related : grids_[c].related) {
            std::vector<double> row = constraints_[c].pulse ? std::vector<double>{0} : grids_[c].constrained;
            for (double constrained : row) {
                auto [value, state] = largest(c, related, constrained);
                table.values.values.push_back(value);
                table.states.push_back(state);
                table.clamped.push_back(measured_.at(Key{c, state, related, constrained}).clamped);
            }
        }
    }
}

std::vector<ConstraintTable> measure_constraints(const std::string& cell, const std::vector<Constraint>& constraints,
                                                 const std::vector<ConstraintAxes>& axes, const ConstraintLimits& limits,
                                                 const TaskRunner& runner, const std::vector<liberty::Table>& seeds)
{
    return ConstraintDriver(cell, constraints, axes, limits, runner, seeds).measure();
}

}
