#pragma once

#include <cmath>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/table.hpp"
#include "liberty/template.hpp"
#include "measure/circuit.hpp"
#include "measure/constraints.hpp"
#include "netlist/netlist.hpp"
#include "recognise/function.hpp"

namespace constraint_support {

using namespace settle;
using namespace settle::measure;

inline constexpr double ps = 1e-12;

inline const std::string fixtures = SETTLE_SOURCE_DIR "/tests/fixtures/";
inline const std::string prefix = "sky130_fd_sc_hd__";

inline const Constraint& find(const std::vector<Constraint>& constraints, const std::string& name)
{
    for (const auto& constraint : constraints)
        if (constraint.name() == name)
            return constraint;
    throw std::runtime_error("no constraint " + name);
}

// the smallest load of the kit's delay grids, at which the constraint decks run
inline double smallest_load(const liberty::Template& kit)
{
    return kit.cell(prefix + "dfxtp_1").grid("Q", "CLK", "rising_edge", "cell_rise").index_2.front()
           * kit.header().capacitance_unit;
}

// the position of a constraint in its list, by name
inline std::size_t index_of(const std::vector<Constraint>& constraints, const std::string& name)
{
    return static_cast<std::size_t>(&find(constraints, name) - constraints.data());
}

inline const ConstraintState& state_of(const Constraint& constraint, Criterion criterion)
{
    for (const auto& state : constraint.states)
        if (state.criterion == criterion)
            return state;
    throw std::runtime_error(constraint.name() + " has no " + criterion_name(criterion) + " state");
}

// one constraint of one state, enough for task_results to name a task
// a cell of the extracted fixtures at tt, with its constraints and their stored levels
struct KitCell {
    recognise::Function function;
    Bench bench;
    std::vector<Constraint> constraints;
    std::vector<Task> tasks;
    std::string deck;
};

inline KitCell kit_cell(const std::string& cell, const liberty::Template& kit, const std::string& folder)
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

inline std::vector<Constraint> one_constraint()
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

// the driver with a known constraint surface

using Surface = std::function<double(double related, double constrained)>;  // picoseconds, of slews in picoseconds

// a bisection ends on the passing side within 0.5 ps
inline double bisected(double seconds) { return std::ceil(seconds / (0.5 * ps) - 1e-6) * (0.5 * ps); }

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

inline Constraint synthetic_constraint(std::size_t states, bool pulse = false)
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

inline const ConstraintAxes grid{{10 * ps, 50 * ps, 90 * ps}, {10 * ps, 50 * ps, 90 * ps}};

inline std::vector<ConstraintTable> drive(Synthetic& synthetic, const ConstraintLimits& limits = {},
                                          const ConstraintAxes& axes = grid, const std::vector<liberty::Table>& seeds = {})
{
    return measure_constraints("synthetic", {synthetic_constraint(synthetic.states.size(), axes.constrained.empty())},
                               {axes}, limits, synthetic.runner(), seeds);
}
}
