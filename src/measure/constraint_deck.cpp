#include "measure/constraints.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>

#include "measure/circuit.hpp"
#include "measure/nldm.hpp"
#include "spice/deck.hpp"

namespace settle::measure {

namespace {

// the fraction of a full ramp at which an edge crosses its input threshold
double crossing(bool rising, const liberty::Thresholds& t) { return rising ? t.input_rise : 1 - t.input_fall; }

double ramp_of(const Bench& bench, double slew)
{
    const auto& t = bench.thresholds;
    return round6(full_ramp(slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate));
}

// The geometry of one task's transient. It starts from the operating point with the inputs at their levels
// before the first of the two edges, so slot first - 1 of the state is the run's level 0. The timed edge starts
// late enough that the constrained ramp lies inside the run at the widest offset that the bracket can reach.
struct Layout {
    double slot = 0, far_stop = 0, step = 0, largest = 0;
    double timed_start = 0;          // start of the timed ramp
    double t_fix = 0;                // threshold crossing of the timed edge
    double timed_end = 0;            // end of the timed ramp
    double moving_at = 0;            // start of the constrained ramp at offset 0
    double moving_ramp = 0;
    double settle_to = 0;            // the far run's settling is looked for up to here
    double rail_at = 0;              // the earliest start of the constrained ramp, where the storage nodes are judged
    double preface_zero = 0;         // with the preceding cycles, 1 ns after the end of the last preceding related ramp
    double xmin = 0, xmax = 0;       // offsets the bracket may reach
    RunParameters run;
};

Layout layout_of(const Bench& bench, const CircuitShape& shape, const Constraint& constraint,
                 const ConstraintState& state, const Task& task, const ConstraintLimits& limits,
                 bool as_preface = false)
{
    const auto& t = bench.thresholds;
    double related_ramp = ramp_of(bench, task.related_slew);
    double moving_ramp = ramp_of(bench, task.constrained_slew);
    double side_ramp = ramp_of(bench, side_slew);
    const std::string& related = constraint.related_pin;

    const auto& before = state.slots[state.timed - 1];
    const auto& after = state.slots[state.timed];
    if (after.at(related) == before.at(related))
        throw Error(constraint.name() + ": the related pin does not switch at the timed slot");
    bool related_rises = after.at(related);
    const auto& from = state.slots[state.moved - 1];
    const auto& to = state.slots[state.moved];
    if (to.at(constraint.pin) == from.at(constraint.pin))
        throw Error(constraint.name() + ": the constrained pin does not switch at the moved slot");
    bool moving_rises = to.at(constraint.pin);

    Layout out;
    out.slot = round6(2 * (related_ramp + moving_ramp) + 2e-9);
    out.xmax = round6(out.slot / 2);
    out.xmin = -out.xmax;
    if (constraint.pulse) {
        // the narrowest pulse whose two ramps still reach the rail, 1 ps more so that no two corners coincide
        double first = state.direction < 0 ? crossing(moving_rises, t) : crossing(related_rises, t);
        double second = state.direction < 0 ? crossing(related_rises, t) : crossing(moving_rises, t);
        out.xmin = round6(related_ramp * (1 - first + second) + 1e-12);
    }
    double shortest = std::min(related_ramp, moving_ramp);
    out.step = round6(std::max(shortest / 50, 0.5e-12));
    out.largest = round6(std::max(shortest / 10, limits.step_limit));

    // The slots before the trial's own ones last `preceding`, which leaves out the constrained slew, so that one
    // preface serves every constrained slew of a related slew. From the slot before the trial's own, the slots
    // last one slot each.
    int own = std::min(state.timed, state.moved);
    int first = limits.operating_point ? own : 1;
    double preceding = round6(2 * (related_ramp + side_ramp) + 2e-9);
    // a preface has settled the cell before time zero, so a prefaced trial needs no lead of its own
    double lead = limits.operating_point && limits.preface ? 0 : limits.lead;
    double timed_start = limits.operating_point ? round6(out.xmax + moving_ramp + lead)
                         : as_preface         ? round6((own - 1) * preceding + (state.timed - own + 1) * out.slot)
                                              : round6(state.timed * out.slot);
    // counted from time zero where the preceding cycles are played, so that their edges do not carry the
    // rounding of the timed edge
    auto boundary_of = [&](int slot) {
        if (!as_preface)
            return timed_start + (slot - state.timed) * out.slot;
        if (slot < own)
            return slot * preceding;
        return (own - 1) * preceding + (slot - own + 1) * out.slot;
    };
    out.preface_zero = (own - 1) * preceding + related_ramp + 1e-9;
    out.timed_start = timed_start;
    out.t_fix = timed_start + related_ramp * crossing(related_rises, t);
    out.timed_end = timed_start + related_ramp;
    out.far_stop = round6(timed_start + out.slot);
    out.moving_at = round6(out.t_fix - moving_ramp * crossing(moving_rises, t));
    out.moving_ramp = moving_ramp;
    double reach = state.direction < 0 ? out.xmax : -out.xmin;
    if (out.moving_at - reach < 0 || out.moving_at + reach + moving_ramp > out.far_stop)
        throw Error(constraint.name() + ": the constrained ramp leaves the run at the widest offset");
    // before either edge, which for a pulse is the timed one
    out.rail_at = round6(std::min(out.moving_at - reach, timed_start));
    double far_start = out.moving_at + state.direction * out.xmax;
    out.settle_to = far_start > out.timed_end ? far_start : out.far_stop;

    std::size_t used = state.slots.size() - static_cast<std::size_t>(first);
    if (used > shape.boundaries)
        throw Error(constraint.name() + ": " + std::to_string(used) + " edges an input on a circuit of "
                    + std::to_string(shape.boundaries));
    for (const auto& input : bench.inputs) {
        InputEdges edges;
        edges.level.assign(shape.boundaries + 1, state.slots[first - 1].at(input) ? 1 : 0);
        edges.at.assign(shape.boundaries + 1, 0);
        edges.move.assign(shape.boundaries + 1, 0);
        edges.ramp.assign(shape.boundaries + 1, side_ramp);
        for (std::size_t b = 1; b <= shape.boundaries; ++b) {
            int slot = first - 1 + static_cast<int>(b);
            if (b > used) {
                edges.level[b] = edges.level[b - 1];
                edges.at[b] = round6(out.far_stop + static_cast<double>(b) * 1e-9);
                continue;
            }
            edges.level[b] = state.slots[slot].at(input) ? 1 : 0;
            double boundary = boundary_of(slot);
            if (input == constraint.pin && slot == state.moved) {
                edges.at[b] = out.moving_at;
                edges.move[b] = state.direction;
                edges.ramp[b] = moving_ramp;
            } else if (input == related) {
                edges.at[b] = round6(boundary);
                edges.ramp[b] = related_ramp;
            } else {
                edges.at[b] = round6(boundary - (slot >= own ? out.slot : preceding) / 2);
            }
        }
        out.run.inputs[input] = edges;
    }
    for (const auto& [net, level] : state.storage)
        out.run.storage[net] = level;
    return out;
}

std::string describe_task(const Constraint& constraint, const Task& task)
{
    char text[160];
    std::snprintf(text, sizeof text, "%s in state %s at related slew %.4g ps, constrained slew %.4g ps",
                  constraint.name().c_str(), constraint.states.at(task.state).state.c_str(), task.related_slew * 1e12,
                  task.constrained_slew * 1e12);
    return text;
}

// the edges of one state's trial on the circuit
std::size_t edges_of(const ConstraintState& state, const ConstraintLimits& limits)
{
    bool preceding = !limits.operating_point || limits.preface;
    return state.slots.size() - (preceding ? 1 : static_cast<std::size_t>(std::min(state.timed, state.moved)));
}

bool prefaced(const ConstraintLimits& limits) { return limits.operating_point && limits.preface; }

CircuitShape shape_for(const Bench& bench, const std::vector<Constraint>& constraints, const std::vector<Task>& tasks,
                       const ConstraintLimits& limits)
{
    CircuitShape shape = bench.shape;
    for (const auto& task : tasks)
        shape.boundaries = std::max(shape.boundaries, edges_of(constraints[task.constraint].states[task.state], limits));
    return shape;
}

// the tasks must name states whose stimulus and stored levels the deck can play
void check_tasks(const Bench& bench, const CircuitShape& shape, const std::vector<Constraint>& constraints,
                 const std::vector<Task>& tasks, const std::string& title)
{
    if (tasks.empty())
        throw Error(title + ": no tasks");
    const auto& t = bench.thresholds;
    if (t.slew_lower_rise != t.slew_lower_fall || t.slew_upper_rise != t.slew_upper_fall)
        throw Error(bench.cell + ": rise and fall slew thresholds differ, which the decks do not support");
    for (const auto& task : tasks) {
        if (task.constraint >= constraints.size() || task.state >= constraints[task.constraint].states.size())
            throw Error(title + ": a task names no constraint state");
        const auto& state = constraints[task.constraint].states[task.state];
        if (state.timed < 1 || state.moved < 1 || static_cast<std::size_t>(std::max(state.timed, state.moved)) >= state.slots.size())
            throw Error(title + ": timed or moved slot outside the stimulus of " + constraints[task.constraint].name());
        for (const auto& levels : state.slots)
            for (const auto& input : bench.inputs)
                if (!levels.count(input))
                    throw Error(title + ": no level for input " + input);
        for (const auto& net : shape.storage) {
            auto found = state.storage.find(net);
            if (found == state.storage.end() || (found->second != 0 && found->second != 1))
                throw Error(title + ": no starting level of storage net " + net + " for "
                            + describe_task(constraints[task.constraint], task));
        }
    }

}

// a vector a quantity, one entry a task, with the circuit's parameters of each task's trial and preface
struct TaskVectors {
    std::map<std::string, std::vector<double>> per_task;
    std::vector<RunParameters> runs, preface_runs;
};

TaskVectors task_vectors(const Bench& bench, const CircuitShape& shape, const std::vector<Constraint>& constraints,
                         const std::vector<Task>& tasks, double load, const ConstraintLimits& limits)
{
    TaskVectors out;
    auto& per_task = out.per_task;
    auto& runs = out.runs;
    auto& preface_runs = out.preface_runs;
    std::map<std::string, std::size_t> preface_of;
    auto add = [&](const std::string& name, double value) { per_task[name].push_back(value); };
    ConstraintLimits full = limits;
    full.operating_point = false;
    for (const auto& task : tasks) {
        const auto& constraint = constraints[task.constraint];
        const auto& state = constraint.states[task.state];
        Layout layout = layout_of(bench, shape, constraint, state, task, limits);
        for (const auto& output : bench.outputs)
            layout.run.loads[output] = load;
        runs.push_back(layout.run);

        // the preceding cycles up to the trial's time zero, run once for every task that shares them
        if (prefaced(limits)) {
            Layout preceding = layout_of(bench, shape, constraint, state, task, full, true);
            double shift = round6(preceding.timed_start - layout.timed_start);

            // Where the trial's own slots start at the timed one, time zero lies 1 ns after the end of the last
            // preceding related ramp whatever the constrained slew, which the rounding of the two starts would
            // blur by some tens of femtoseconds from one constrained slew to the next.
            if (std::min(state.timed, state.moved) == state.timed)
                shift = round6(preceding.preface_zero);
            std::ostringstream key;
            key.precision(17);
            // its time steps follow the related and side ramps alone, like its stimulus
            double shortest = std::min(ramp_of(bench, task.related_slew), ramp_of(bench, side_slew));
            double step = round6(std::max(shortest / 50, 0.5e-12));
            double largest = round6(std::max(shortest / 10, limits.step_limit));
            add("preface_steps", step);
            add("preface_largests", largest);
            // times to the femtosecond, since the rounding of the two starts leaves their difference a few
            // femtoseconds apart from one constrained slew to the next
            auto femto = [](double seconds) { return std::llround(seconds * 1e15); };
            key << task.constraint << " " << task.state << " " << femto(shift) << " " << femto(step) << " "
                << femto(largest);
            for (const auto& [input, edges] : preceding.run.inputs) {
                key << " " << input << " " << edges.level[0];
                for (std::size_t b = 1; b < edges.at.size() && edges.move[b] == 0 && edges.at[b] < shift; ++b)
                    key << " " << edges.level[b] << " " << femto(edges.at[b]) << " " << femto(edges.ramp[b]);
            }
            auto found = preface_of.emplace(key.str(), runs.size() - 1).first;
            for (const auto& output : bench.outputs)
                preceding.run.loads[output] = load;
            preface_runs.push_back(preceding.run);
            add("prefaces", static_cast<double>(found->second));
            add("shifts", shift);
        }
        add("kinds", task.kind == Task::Kind::bisect ? 0 : 1);
        add("seeds", round6(task.seed));
        add("halves", round6(task.half_width > 0 ? task.half_width : limits.first_half_width));
        add("confirms", task.confirm ? 1 : 0);
        add("chains", task.chained ? 1 : 0);
        add("fars", layout.xmax);
        add("xmins", layout.xmin);
        add("xmaxs", layout.xmax);
        add("floors", constraint.pulse ? 1 : 0);
        add("pluses", round6(task.plus));
        add("uppers", task.kind == Task::Kind::check && !task.upper ? 0 : 1);
        add("lowers", task.kind == Task::Kind::check && !task.lower ? 0 : 1);
        add("minuses", round6(task.minus));
        add("modes", state.criterion == Criterion::clock_pushout ? 0 : state.criterion == Criterion::data_pushout ? 1 : 2);
        add("expects", state.expected);
        add("directions", state.direction);
        add("t_fixes", layout.t_fix);
        add("far_stops", layout.far_stop);
        add("timed_ends", layout.timed_end);
        add("moving_ats", layout.moving_at);
        add("moving_ramps", layout.moving_ramp);
        add("settle_tos", layout.settle_to);
        add("rail_ats", layout.rail_at);
        add("time_steps", layout.step);
        add("largest_steps", layout.largest);
        add("pass_fails", task.pass_fail ? 1 : 0);
        add("earlies", limits.early_end ? 1 : 0);
        for (const auto& output : bench.outputs)
            add("watch_" + output + "_all", output == constraint.output ? 1 : 0);
        for (std::size_t k = 0; k < shape.storage.size(); ++k) {
            bool holds = std::find(state.holding.begin(), state.holding.end(), shape.storage[k]) != state.holding.end();
            add("rail_" + std::to_string(k) + "_all", holds ? state.storage.at(shape.storage[k]) : -1);
        }
    }
    return out;
}

// The preface: the full stimulus with nothing held, stopped at the trial's time zero, whose node levels every
// trial of the task then holds while its operating point is solved. The lines that hold them go to load. The
// offset is set to the task's own far one, because the last trial of another task can leave one that moves the
// constrained edge before time zero.
std::string preface_block(const Bench& bench, const CircuitShape& shape, const ParameterLines& parameters,
                          std::ostringstream& vectors, std::ostringstream& load_block)
{
    if (shape.held.empty())
        throw Error(bench.cell + ": no nodes to hold");
    std::ostringstream preface;
    for (std::size_t k = 0; k < shape.held.size(); ++k)
        vectors << "let held_" << k << "_values = vector(count + 1)*0\n";
    // ngspice reads some whole numbers a little off (1.150000000e+02 for 115), so the index is rounded first
    preface << "    if floor(prefaces[task] + 0.5) = task\n"
            << parameters.load
            << "      alterparam hold = 0\n"
            << "      let preface_offset = fars[task]\n"
            << "      alterparam offset = $&preface_offset\n"
            << "      let preface_step = preface_steps[task]\n"
            << "      let preface_stop = shifts[task]\n"
            << "      let preface_largest = preface_largests[task]\n"
            << "      reset\n"
            << "      save";
    for (const auto& node : shape.held)
        preface << " v(" << node << ")";
    preface << "\n      tran $&preface_step $&preface_stop 0 $&preface_largest\n";
    for (std::size_t k = 0; k < shape.held.size(); ++k)
        preface << "      let level = v(" << shape.held[k] << ")[length(v(" << shape.held[k] << ")) - 1]\n"
                << "      set held_" << k << " = \"$&level\"\n";
    preface << "      setplot const\n"
            << "      destroy all\n"
            << "      let trials = trials + 1\n"
            << "      echo settle preface[$&task] = 1\n";
    for (std::size_t k = 0; k < shape.held.size(); ++k)
        preface << "      let held_" << k << "_values[task] = $held_" << k << "\n";
    preface << "    end\n";
    load_block << "    alterparam hold = 1\n"
               << "    let source = prefaces[task]\n";
    for (std::size_t k = 0; k < shape.held.size(); ++k)
        load_block << "    let value = held_" << k << "_values[source]\n"
                   << "    alterparam held_" << k << " = $&value\n";
    return preface.str();
}

// the blocks of decks/trial.sp for the bench's outputs and the storage nodes of every loop
std::map<std::string, std::string> trial_blocks(const Bench& bench, const CircuitShape& shape,
                                                const std::vector<std::string>& nodes, const ConstraintLimits& limits)
{
    const auto& t = bench.thresholds;
    std::ostringstream select, save, rails, extremes, compare, keep, settle;
    select << "  let vout = 0";
    for (const auto& output : bench.outputs)
        select << " + const.watch_" << output << "*v(" << output << ")";
    select << "\n";
    for (const auto& output : bench.outputs)
        save << "v(" << output << ") ";
    for (const auto& node : nodes)
        save << "v(" << node << ") ";

    // Each storage node of a loop that holds its level must lie within a tenth of the swing of the rail that the
    // function gives it before the constrained ramp can start. A loop that the inputs set is left out, because
    // 1 ns after the last preceding edge it can still be on its way (the master of dfxtp_1 at 1.56 V at 10 ps slews).
    double vdd = bench.corner.vdd;
    std::string rail_band = spice::number(limits.rail_band * vdd);
    for (std::size_t k = 0; limits.operating_point && k < shape.storage.size(); ++k)
        rails << "  if (bad = 0) & (const.rail_" << k << " gt -1)\n"
              << "    meas tran level0 find v(x0." << shape.storage[k] << ") at=$&const.rail_at\n"
              << "    if abs(level0 - const.rail_" << k << "*" << spice::number(vdd) << ") gt " << rail_band << "\n"
              << "      let bad = " << k + 1 << "\n"
              << "      set bad_level = \"$&level0\"\n"
              << "    end\n"
              << "  end\n";

    // The output is disturbed by how far it leaves the span between its level at the timed edge and its final
    // level. The storage nodes are judged only where they settle: a node that the closing pass gate still couples
    // to the data can bump by more than a tenth of the swing and recover, which does not corrupt the stored value.
    std::vector<std::string> watched{"vout"};
    for (const auto& node : nodes)
        watched.push_back("v(" + node + ")");
    std::string band = spice::number(0.1 * vdd);
    extremes << "    meas tran top max vout from=$&const.t_fix to=$&const.stop\n"
             << "    meas tran bottom min vout from=$&const.t_fix to=$&const.stop\n"
             << "    meas tran start find vout at=$&const.t_fix\n"
             << "    let finish = vout[last]\n"
             << "    let above = top - (start + finish + abs(start - finish))/2\n"
             << "    let below = (start + finish - abs(start - finish))/2 - bottom\n"
             << "    let away = (above + below + abs(above - below))/2\n"
             << "    set away = \"$&away\"\n";
    compare << "      if const.pass_fail = 0\n"
            << "        let verdict = verdict*(away le const.far_away + " << band << ")\n"
            << "      end\n";
    keep << "      let far_away = $away\n";
    std::string settle_band = spice::number(limits.settle_band * vdd);
    settle << "    let window = (time ge const.timed_end)*(time le const.settle_to)*time\n"
           << "    let latest = 0\n";
    for (std::size_t k = 0; k < watched.size(); ++k) {
        std::string n = std::to_string(k);
        extremes << "    let end_" << n << " = " << (k == 0 ? "vout[last]" : watched[k] + "[last]") << "\n"
                 << "    set end_" << n << " = \"$&end_" << n << "\"\n";
        keep << "      let far_end_" << n << " = $end_" << n << "\n";
        compare << "      let verdict = verdict*(abs(end_" << n << " - const.far_end_" << n << ") lt " << band << ")\n";
        settle << "    let late = vecmax((abs(" << watched[k] << " - " << watched[k] << "[last]) gt " << settle_band
               << ")*window)\n"
               << "    let latest = (latest + late + abs(latest - late))/2\n";
    }
    settle << "    let settle = latest - const.timed_end\n"
           << "    let settle = (settle + abs(settle))/2\n"
           << "    set far_settle = \"$&settle\"\n";

    return {
        {"SAVE", save.str()},
        {"OUTPUT", select.str()},
        {"RAILS", rails.str()},
        {"OUT_RISE", spice::number(t.output_rise * vdd)},
        {"OUT_FALL", spice::number(t.output_fall * vdd)},
        {"HIGH", spice::number(0.9 * vdd)},
        {"LOW", spice::number(0.1 * vdd)},
        {"PUSHOUT", "1.1"},
        {"EXTREMES", extremes.str()},
        {"COMPARE", compare.str()},
        {"KEEP", keep.str()},
        {"SETTLE", settle.str()},
    };
}

std::string control_on(const Bench& bench, const CircuitShape& shape, const recognise::Function& function,
                       const std::vector<Constraint>& constraints, const std::vector<Task>& tasks, double load,
                       const ConstraintLimits& limits, const std::string& title)
{
    check_tasks(bench, shape, constraints, tasks, title);

    // storage nodes of every loop, as the instance sees them
    std::vector<std::string> nodes;
    for (const auto& loop : function.loops)
        for (const auto& net : loop.nets)
            nodes.push_back("x0." + net);
    if (nodes.empty())
        throw Error(bench.cell + ": no storage nodes to watch");

    auto found = task_vectors(bench, shape, constraints, tasks, load, limits);
    auto parameters = parameter_lines(bench, shape, found.runs, "task", 4);
    ParameterLines preface_parameters;
    if (prefaced(limits))
        preface_parameters = parameter_lines(bench, shape, found.preface_runs, "task", 6, "preface_");

    std::ostringstream vectors, load_block;
    vectors << "* " << title << "\n";
    vectors << "let count = " << tasks.size() << "\n";
    for (std::size_t k = 0; k < tasks.size(); ++k) {
        const auto& task = tasks[k];
        vectors << "* task " << k << ": " << describe_task(constraints[task.constraint], task);
        if (task.kind == Task::Kind::check)
            vectors << ", check at " << task.minus * 1e12 << " and " << task.plus * 1e12 << " ps";
        else if (task.pass_fail)
            vectors << ", pass-fail only";
        vectors << "\n";
    }
    for (const auto& [name, values] : found.per_task)
        vectors << spice::vector_lines(name, values);
    vectors << parameters.vectors << preface_parameters.vectors;

    for (const auto& [scalar, vector] : std::vector<std::pair<std::string, std::string>>{
             {"mode", "modes"}, {"expect", "expects"}, {"direction", "directions"}, {"t_fix", "t_fixes"},
             {"far_stop", "far_stops"}, {"timed_end", "timed_ends"}, {"moving_at", "moving_ats"},
             {"moving_ramp", "moving_ramps"}, {"settle_to", "settle_tos"}, {"rail_at", "rail_ats"}, {"step", "time_steps"},
             {"largest", "largest_steps"}, {"pass_fail", "pass_fails"}, {"early", "earlies"}})
        load_block << "    let " << scalar << " = " << vector << "[task]\n";
    for (const auto& output : bench.outputs)
        load_block << "    let watch_" << output << " = watch_" << output << "_all[task]\n";
    for (std::size_t k = 0; k < shape.storage.size(); ++k)
        load_block << "    let rail_" << k << " = rail_" << k << "_all[task]\n";
    load_block << parameters.load;

    std::string preface = prefaced(limits) ? preface_block(bench, shape, preface_parameters, vectors, load_block) : "";
    auto trial_values = trial_blocks(bench, shape, nodes, limits);
    std::string trial = spice::fill(spice::deck_template("trial.sp"), trial_values, "decks/trial.sp");
    std::map<std::string, std::string> search_values{
        {"PREFACE", preface},
        {"LOAD", load_block.str()},
        {"TRIAL", trial},
        {"DOUBLINGS", std::to_string(limits.doublings)},
        {"RESOLUTION", spice::number(limits.resolution)},
        {"STEPS", std::to_string(limits.steps)},
    };
    std::string search = spice::fill(spice::deck_template("search.sp"), search_values, "decks/search.sp");
    return spice::fill(spice::deck_template("constraint.sp"), {{"VECTORS", vectors.str()}, {"SEARCH", search}},
                       "decks/constraint.sp");
}

}

std::size_t constraint_boundaries(const std::vector<Constraint>& constraints, const ConstraintLimits& limits)
{
    std::size_t out = 1;
    for (const auto& constraint : constraints)
        for (const auto& state : constraint.states)
            out = std::max(out, edges_of(state, limits));
    return out;
}

std::string constraint_control(const Bench& bench, const recognise::Function& function,
                               const std::vector<Constraint>& constraints, const std::vector<Task>& tasks, double load,
                               const ConstraintLimits& limits, const std::string& title)
{
    return control_on(bench, bench.shape, function, constraints, tasks, load, limits, title);
}

std::string constraint_deck(const Bench& bench, const recognise::Function& function,
                            const std::vector<Constraint>& constraints, const std::vector<Task>& tasks, double load,
                            const ConstraintLimits& limits, const std::string& title)
{
    CircuitShape shape = shape_for(bench, constraints, tasks, limits);
    return batch_deck(cell_circuit(bench, shape, title),
                      control_on(bench, shape, function, constraints, tasks, load, limits, title));
}

std::vector<TaskResult> task_results(const spice::Results& results, const std::vector<Task>& tasks,
                                     const std::vector<Constraint>& constraints, const std::vector<std::string>& storage)
{
    if (results.get("tasks") != static_cast<double>(tasks.size()))
        throw spice::Error(results.deck() + ": the deck ran " + std::to_string(results.get("tasks")) + " of "
                           + std::to_string(tasks.size()) + " tasks");
    std::vector<TaskResult> out(tasks.size());
    for (std::size_t index = 0; index < tasks.size(); ++index) {
        std::string suffix = "[" + std::to_string(index) + "]";
        const auto& task = tasks[index];
        const auto& constraint = constraints.at(task.constraint);
        auto& result = out[index];
        result.trials = static_cast<int>(results.get("trials" + suffix));
        if (results.has("rail_error" + suffix)) {
            double node = results.get("rail_error" + suffix);
            std::size_t k = static_cast<std::size_t>(node);
            std::string net = k >= 1 && k <= storage.size() ? storage[k - 1] : "number " + std::to_string(k);
            char level[32];
            std::snprintf(level, sizeof level, "%.4g V", results.get("rail_level" + suffix));
            result.error = results.deck() + ": the operating point of " + describe_task(constraint, task)
                           + " leaves storage node " + net + " at " + level
                           + ", more than a tenth of the swing from the rail that the netlist gives it";
            continue;
        }
        if (results.has("far_error" + suffix)) {
            result.error = results.deck() + ": the far run of " + describe_task(constraint, task)
                           + " does not show the expected event";
            continue;
        }
        if (results.has("bracket_error" + suffix)) {
            result.error = results.deck() + ": the bracket of " + describe_task(constraint, task)
                           + " still has ends with the same verdict at the edge of its range or after its last doubling";
            continue;
        }
        if (task.kind == Task::Kind::bisect) {
            result.value = results.get("value" + suffix);
            result.low = results.get("low" + suffix);
            result.clamped = results.get("clamped" + suffix) != 0;
            result.below = results.has("below" + suffix);
            if (result.below && !task.confirm)
                throw spice::Error(results.deck() + ": " + describe_task(constraint, task)
                                   + " is reported below a bracket that confirms nothing");
            if (!(result.low <= result.value))
                throw spice::Error(results.deck() + ": the bracket of " + describe_task(constraint, task)
                                   + " ends below its start");
        } else {
            auto verdict = [&](const std::string& name, bool run) {
                if (!run) {
                    if (results.has(name + suffix))
                        throw spice::Error(results.deck() + ": " + name + suffix + " was printed but not asked for");
                    return false;
                }
                double value = results.get(name + suffix);
                if (value != 0 && value != 1)
                    throw spice::Error(results.deck() + ": " + name + suffix + " is neither 0 nor 1");
                return value == 1;
            };
            result.plus_passes = verdict("plus", task.upper);
            result.minus_passes = verdict("minus", task.lower);
        }
    }
    return out;
}

}
