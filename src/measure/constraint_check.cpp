#include "measure/constraint_driver.hpp"

#include <cmath>

#include "measure/axis.hpp"

namespace settle::measure {

double check_bound(double value, const ConstraintLimits& limits)
{
    return std::max(std::fabs(value) * limits.percent / 100, limits.seconds);
}

std::pair<double, double> check_offsets(double value, const ConstraintLimits& limits)
{
    // b is a share of the true constraint c, so |v - c| <= b solves to these two offsets about v
    double share = limits.percent / 100;
    double up = value / (value >= 0 ? 1 - share : 1 + share);
    double down = value / (value >= 0 ? 1 + share : 1 - share);
    return {std::max(up, value + limits.seconds), std::min(down, value - limits.seconds)};
}

std::size_t largest_of(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("no state to pick the largest constraint from");
    std::size_t found = 0;
    for (std::size_t index = 0; index < values.size(); ++index) {
        if (std::isnan(values[index]))
            throw Error("a constraint state has no value");
        if (values[index] > values[found])
            found = index;
    }
    return found;
}

std::vector<CheckPoint> constraint_check_points(const liberty::Table& table)
{
    table.validate();
    const auto& related = table.index_1;
    const auto& constrained = table.index_2;
    std::vector<CheckPoint> out;
    if (constrained.empty()) {
        for (std::size_t i = 0; i + 1 < related.size(); ++i)
            out.push_back({middle(related, i), middle(related, i), 1, i, 0});
        return out;
    }
    for (std::size_t j = 0; j < constrained.size(); ++j)
        for (std::size_t i = 0; i + 1 < related.size(); ++i)
            out.push_back({middle(related, i), constrained[j], 1, i, j});
    for (std::size_t i = 0; i < related.size(); ++i)
        for (std::size_t j = 0; j + 1 < constrained.size(); ++j)
            out.push_back({related[i], middle(constrained, j), 2, i, j});
    for (std::size_t i = 0; i + 1 < related.size(); ++i)
        for (std::size_t j = 0; j + 1 < constrained.size(); ++j)
            out.push_back({middle(related, i), middle(constrained, j), 0, i, j});
    return out;
}

ConstraintDriver::CheckVerdict& ConstraintDriver::verdict_of(const Pending& p, std::size_t s)
{
    return checked_[CheckKey{p.c, s, p.point.related, p.point.constrained, p.plus, p.minus}];
}

// the own check: v + b passes in every state, v - b fails in at least one; the points that miss, by table
std::map<std::size_t, std::vector<CheckPoint>> ConstraintDriver::check(int round)
{
    std::vector<Pending> pending;
    for (std::size_t c = 0; c < constraints_.size(); ++c) {
        if (done_[c])
            continue;
        auto points = constraint_check_points(out_[c].values);
        out_[c].checked = static_cast<int>(points.size());
        std::size_t columns = std::max<std::size_t>(1, grids_[c].constrained.size());
        for (const auto& point : points) {
            double value = out_[c].values.interpolate(point.related, point.constrained);
            auto [plus, minus] = check_offsets(value, limits_);
            // the lower trial goes first to the state that set the table's entry at the point's lower corner
            std::size_t lead = out_[c].states.at(point.i * columns + (constraints_[c].pulse ? 0 : point.j));
            pending.push_back({c, point, plus, minus, lead});
        }
    }
    std::string suffix = std::to_string(round);
    run_checks(pending, false, "check" + suffix);

    // where the lead state's lower trial passed, the other states try theirs
    std::vector<Pending> open_points;
    for (const auto& p : pending) {
        bool plus_passes, minus_fails, open;
        judge(p, plus_passes, minus_fails, open);
        if (!minus_fails && open && !done_[p.c])
            open_points.push_back(p);
    }
    run_checks(open_points, true, "lower" + suffix);

    std::map<std::size_t, std::vector<CheckPoint>> missed;
    for (const auto& p : pending) {
        if (done_[p.c])
            continue;
        bool plus_passes, minus_fails, open;
        judge(p, plus_passes, minus_fails, open);
        if (!plus_passes || !minus_fails)
            missed[p.c].push_back(p.point);
    }
    return missed;
}

// every check keeps a far run of its own: shared within a state and related slew, the far run of another
// constrained slew moved the recovery checks of dfrtp_4 by up to 2 ps against their bisections
void ConstraintDriver::run_checks(const std::vector<Pending>& points, bool lower_stage, const std::string& stage)
{
    std::vector<Task> tasks;
    for (const auto& p : points)
        for (std::size_t s = 0; s < constraints_[p.c].states.size(); ++s) {
            CheckVerdict& verdict = verdict_of(p, s);
            bool upper = verdict.plus < 0 && !lower_stage;
            bool lower = verdict.minus < 0 && (lower_stage || s == p.lead);
            if (!upper && !lower)
                continue;
            Task task = bisect(p.c, s, p.point.related, p.point.constrained, 0, false);
            task.kind = Task::Kind::check;
            task.plus = p.plus;
            task.minus = p.minus;
            task.upper = upper;
            task.lower = lower;
            tasks.push_back(task);
        }
    auto results = run(tasks, stage);
    for (std::size_t k = 0; k < tasks.size(); ++k) {
        const auto& task = tasks[k];
        if (!results[k].error.empty())
            continue;
        CheckVerdict& verdict =
            checked_[CheckKey{task.constraint, task.state, task.related_slew, task.constrained_slew, task.plus, task.minus}];
        if (task.upper)
            verdict.plus = results[k].plus_passes;
        if (task.lower)
            verdict.minus = results[k].minus_passes;
    }
}

void ConstraintDriver::judge(const Pending& p, bool& plus_passes, bool& minus_fails, bool& open)
{
    plus_passes = true;
    minus_fails = false;
    open = false;
    for (std::size_t s = 0; s < constraints_[p.c].states.size(); ++s) {
        const CheckVerdict& verdict = verdict_of(p, s);
        plus_passes = plus_passes && verdict.plus == 1;
        minus_fails = minus_fails || verdict.minus == 0;
        open = open || verdict.minus < 0;
    }
}

}
