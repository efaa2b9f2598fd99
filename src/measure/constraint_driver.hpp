#pragma once

#include <map>
#include <set>
#include <string>
#include <tuple>
#include <vector>

#include "measure/constraints.hpp"

namespace settle::measure {

// The rounds of measure_constraints, one step a member: the grid's bracket and bisection, the tables, the own
// check, the direct bisection of its misses and the refinement of the grid. A task whose table is void takes its
// table out of every later step.
class ConstraintDriver {
public:
    ConstraintDriver(const std::string& cell, const std::vector<Constraint>& constraints,
                     const std::vector<ConstraintAxes>& axes, const ConstraintLimits& limits, const TaskRunner& runner,
                     const std::vector<liberty::Table>& seeds);

    std::vector<ConstraintTable> measure();

private:
    using Key = std::tuple<std::size_t, std::size_t, double, double>;  // constraint, state, related, constrained
    using CheckKey = std::tuple<std::size_t, std::size_t, double, double, double, double>;  // and the two offsets

    // the two trials of a check point in one state, 1 pass, 0 fail, -1 not run yet
    struct CheckVerdict {
        int plus = -1, minus = -1;
    };

    // a check point of one table, with its two offsets and the state whose lower trial runs first
    struct Pending {
        std::size_t c;
        CheckPoint point;
        double plus, minus;
        std::size_t lead;
    };

    // bracket and bisection
    void bisect_grid(int round);
    void bisect_moved(const std::vector<Task>& confirmed, int round);
    void keep_pass_fail(const std::vector<Task>& tasks, const std::vector<TaskResult>& results);

    // tables and check
    void assemble();
    std::map<std::size_t, std::vector<CheckPoint>> check(int round);
    void run_checks(const std::vector<Pending>& points, bool lower_stage, const std::string& stage);
    void judge(const Pending& p, bool& plus_passes, bool& minus_fails, bool& open);

    // refinement
    void bisect_misses(const std::map<std::size_t, std::vector<CheckPoint>>& missed, int round);
    bool refine(const std::map<std::size_t, std::vector<CheckPoint>>& missed, int round);

    std::vector<TaskResult> run(const std::vector<Task>& tasks, const std::string& stage);
    void store(const std::vector<Task>& tasks, const std::vector<TaskResult>& results);
    Task bisect(std::size_t c, std::size_t s, double related, double constrained, double seed, bool chained) const;
    Key key_of(const Task& task) const;
    std::pair<double, std::size_t> largest(std::size_t c, double related, double constrained) const;
    bool seeded(std::size_t c) const { return !seeds_.empty() && !seeds_[c].values.empty(); }
    double second(std::size_t c, double constrained) const { return constraints_[c].pulse ? 0 : constrained; }
    CheckVerdict& verdict_of(const Pending& p, std::size_t s);

    const std::string& cell_;
    const std::vector<Constraint>& constraints_;
    const std::vector<ConstraintAxes>& axes_;
    const ConstraintLimits& limits_;
    const TaskRunner& runner_;
    const std::vector<liberty::Table>& seeds_;

    std::vector<ConstraintAxes> grids_;
    std::map<Key, TaskResult> measured_;
    std::map<CheckKey, CheckVerdict> checked_;
    std::vector<ConstraintTable> out_;
    std::vector<bool> done_;
};

}
