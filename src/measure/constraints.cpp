#include "measure/constraints.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "measure/model.hpp"
#include "measure/nldm.hpp"
#include "spice/deck.hpp"

namespace settle::measure {

using recognise::Group;

std::string criterion_name(Criterion criterion)
{
    switch (criterion) {
    case Criterion::clock_pushout: return "clock_pushout";
    case Criterion::data_pushout: return "data_pushout";
    default: return "still";
    }
}

std::string Constraint::name() const
{
    return pin + " " + related_pin + " " + timing_type + " " + (rise ? "rise" : "fall");
}

namespace {

// the output around the timed slot, played in the order that the moving edge takes; a pulse slot by slot
struct Played {
    int held = -1;     // before either edge
    int moving = -1;   // just after the first edge
    int before = -1;   // just before the timed edge
    int after = -1;    // once both edges have passed
};

// the stored value after slots[0] to slots[last], each slot's side inputs moving ahead of the related pin
int stored_after(const Model& model, const std::vector<Levels>& slots, const std::string& related, std::size_t last)
{
    int state = model.step(slots.front(), slots.front(), -1);
    for (std::size_t slot = 1; slot <= last && slot < slots.size(); ++slot) {
        Levels side = merged(slots[slot], {{related, slots[slot - 1].at(related)}});
        state = model.step(slots[slot - 1], side, state);
        state = model.step(side, slots[slot], state);
    }
    return state;
}

Played play(const Model& model, const std::vector<Levels>& slots, const std::string& related, const std::string& pin,
            const std::string& output, int timed, int moved, int direction)
{
    int first = std::min(timed, moved);
    int state = stored_after(model, slots, related, static_cast<std::size_t>(first - 1));
    const Levels& previous = slots[first - 1];
    Played out;
    out.held = model.output(output, previous, state);
    auto apply = [&](const Levels& before, const Levels& after) {
        state = model.step(before, after, state);
        return model.output(output, after, state);
    };

    if (pin == related) {
        // a pulse: its two edges come one slot apart
        out.moving = apply(previous, slots[first]);
        out.before = timed == first ? out.held : out.moving;
        out.after = apply(slots[first], slots[first + 1]);
        return out;
    }
    const Levels& next = slots[timed];
    Levels held = merged(next, {{related, previous.at(related)}, {pin, previous.at(pin)}});
    out.held = apply(previous, held);
    Levels middle = direction < 0 ? with(held, pin, next.at(pin)) : with(held, related, next.at(related));
    out.moving = apply(held, middle);
    out.before = direction < 0 ? out.moving : out.held;
    out.after = apply(middle, next);
    return out;
}

std::string edge_name(bool rising) { return rising ? "rising" : "falling"; }

// a data assignment that stores level whatever was stored
Levels setter(const Model& model, bool level, const std::string& cell)
{
    for (const auto& data : assignments(model.data())) {
        Levels levels = merged(model.rest(), data);
        if (model.next(levels, 0) == level && model.next(levels, 1) == level)
            return data;
    }
    throw Error(cell + ": no data levels store " + (level ? "1" : "0"));
}

struct Builder {
    const recognise::Function& function;
    Model model;
    std::string output;
    bool capture;

    explicit Builder(const recognise::Function& f) : function(f), model(f), output(f.outputs.front())
    {
        capture = model.capturing_level();
    }

    const std::string& clock() const { return model.clock(); }

    // the clock levels that store level, for a flip-flop an edge and for a latch an open then closed slot
    std::vector<Levels> store(bool level) const
    {
        Levels data = merged(model.rest(), setter(model, level, function.cell));
        if (function.group == Group::ff)
            return {with(data, clock(), !capture), with(data, clock(), capture)};
        return {with(data, clock(), capture), with(data, clock(), !capture)};
    }

    // keeps the state when the visible outcome of the right order differs from the wrong one
    void keep(Constraint& constraint, ConstraintState state, const std::string& pin, const std::string& related,
              const std::string& label)
    {
        Played right = play(model, state.slots, related, pin, output, state.timed, state.moved, state.direction);
        int wrong = -1;
        if (pin == related) {
            // a pulse that is too short is as if it never came
            std::size_t outside = static_cast<std::size_t>(std::min(state.timed, state.moved) - 1);
            wrong = model.output(output, state.slots[outside], stored_after(model, state.slots, related, outside));
        } else {
            wrong = play(model, state.slots, related, pin, output, state.timed, state.moved, -state.direction).after;
        }
        if (right.after < 0 || wrong < 0 || right.after == wrong)
            return;
        state.expected = right.after;
        state.state = label;
        if (function.group == Group::latch && pin != related && state.direction < 0 && right.moving != right.held
            && right.moving == right.after)
            state.criterion = Criterion::data_pushout;
        else if (right.before != right.after)
            state.criterion = Criterion::clock_pushout;
        else
            state.criterion = Criterion::still;
        constraint.states.push_back(state);
    }

    // setup and hold of a data pin, or recovery and removal of an asynchronous one, against the closing edge
    void against_clock(std::vector<Constraint>& out, const std::string& pin, bool asynchronous)
    {
        bool closing = function.group == Group::ff ? capture : !capture;
        bool inactive = asynchronous ? model.rest().at(pin) : false;
        for (int direction : {-1, 1}) {
            std::string kind = asynchronous ? (direction < 0 ? "recovery_" : "removal_")
                                            : (direction < 0 ? "setup_" : "hold_");
            for (bool rise : {true, false}) {
                if (asynchronous && rise != inactive)
                    continue;
                Constraint constraint;
                constraint.pin = pin;
                constraint.related_pin = clock();
                constraint.timing_type = kind + edge_name(closing);
                constraint.rise = rise;
                constraint.output = output;

                std::vector<std::string> others;
                for (const auto& data : model.data())
                    if (data != pin)
                        others.push_back(data);
                std::vector<int> stored = function.group == Group::ff && !asynchronous ? std::vector<int>{0, 1}
                                                                                          : std::vector<int>{-1};
                for (const auto& side : assignments(others))
                    for (int value : stored) {
                        Levels levels = merged(model.rest(), side);
                        levels[pin] = !rise;
                        ConstraintState state;
                        state.direction = direction;
                        std::string label = describe(side);
                        if (asynchronous) {
                            // asserted while the clock is away from its closing edge
                            Levels held = with(levels, clock(), !closing);
                            state.slots = {held, held, with(with(held, clock(), closing), pin, rise)};
                        } else if (function.group == Group::ff) {
                            state.slots = store(value);
                            Levels held = with(levels, clock(), !closing);
                            state.slots.push_back(held);
                            state.slots.push_back(with(with(held, clock(), closing), pin, rise));
                            label = (label == "-" ? "" : label + " ") + "IQ=" + std::to_string(value);
                        } else {
                            Levels open = with(levels, clock(), !closing);
                            state.slots = {open, open, with(with(open, clock(), closing), pin, rise)};
                        }
                        state.timed = state.moved = static_cast<int>(state.slots.size()) - 1;
                        keep(constraint, state, pin, clock(), label);
                    }
                if (constraint.states.empty())
                    throw Error(function.cell + ": no state shows a wrong capture for " + constraint.name());
                out.push_back(constraint);
            }
        }
    }

    // a pulse of pin at level, after the stored value and the side state are set
    void pulse(std::vector<Constraint>& out, const std::string& pin, bool level)
    {
        Constraint constraint;
        constraint.pin = constraint.related_pin = pin;
        constraint.timing_type = "min_pulse_width";
        constraint.rise = level;
        constraint.pulse = true;
        constraint.output = output;

        std::vector<std::string> sides;
        for (const auto& input : function.inputs)
            if (input != pin && !model.rest().count(input))
                sides.push_back(input);
        for (const auto& side : assignments(sides))
            for (int value : {0, 1}) {
                std::vector<Levels> slots = store(value);
                Levels outside = merged(merged(model.rest(), side), {{pin, !level}});
                slots.push_back(outside);
                slots.push_back(with(outside, pin, level));
                slots.push_back(outside);
                int start = static_cast<int>(slots.size()) - 2, end = start + 1;

                // timed at the edge after which the output has its final level
                Played played = play(model, slots, pin, pin, output, start, end, 1);
                ConstraintState state;
                state.slots = slots;
                if (played.moving == played.after) {
                    state.timed = start;
                    state.moved = end;
                    state.direction = 1;
                } else {
                    state.timed = end;
                    state.moved = start;
                    state.direction = -1;
                }
                std::string label = describe(side);
                label = (label == "-" ? "" : label + " ") + "IQ=" + std::to_string(value);
                keep(constraint, state, pin, pin, label);
            }
        if (constraint.states.empty())
            throw Error(function.cell + ": no state shows a short pulse for " + constraint.name());
        out.push_back(constraint);
    }
};

}

std::vector<Constraint> constraints_of(const recognise::Function& function)
{
    if (function.outputs.empty())
        throw Error(function.cell + ": no output to watch");
    Builder builder(function);
    std::vector<Constraint> out;
    for (const auto& data : builder.model.data())
        builder.against_clock(out, data, false);
    for (const auto& [pin, inactive] : builder.model.rest())
        builder.against_clock(out, pin, true);

    // pulses: both levels of a flip-flop's clock, the open level of a latch, the asserting level of clear and preset
    if (function.group == Group::ff) {
        builder.pulse(out, builder.clock(), true);
        builder.pulse(out, builder.clock(), false);
    } else {
        builder.pulse(out, builder.clock(), builder.capture);
    }
    for (const auto& [pin, inactive] : builder.model.rest())
        builder.pulse(out, pin, !inactive);
    return out;
}

}

namespace settle::measure {

namespace {

// the fraction of a full ramp at which an edge crosses its input threshold
double crossing(bool rising, const liberty::Thresholds& t) { return rising ? t.input_rise : 1 - t.input_fall; }

double ramp_of(const Bench& bench, double slew)
{
    const auto& t = bench.thresholds;
    return round6(full_ramp(slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate));
}

// the geometry of one task's transient
struct Layout {
    double slot = 0, stop = 0, step = 0, largest = 0;
    double t_fix = 0;               // threshold crossing of the timed edge
    double xmin = 0, xmax = 0;      // offsets the bracket may reach
    std::map<std::string, std::vector<double>> at, move, ramp;  // per input, per slot boundary (index 0 unused)
};

Layout layout_of(const Bench& bench, const Constraint& constraint, const ConstraintState& state, const Task& task,
                 const ConstraintLimits& limits)
{
    const auto& t = bench.thresholds;
    double related_ramp = ramp_of(bench, task.related_slew);
    double moving_ramp = ramp_of(bench, task.constrained_slew);
    double side_ramp = ramp_of(bench, side_slew);

    Layout out;
    out.slot = round6(2 * (related_ramp + moving_ramp) + 2e-9);
    std::size_t slots = state.slots.size();
    out.stop = round6((state.timed + 1) * out.slot);
    double shortest = std::min(related_ramp, moving_ramp);
    out.step = round6(std::max(shortest / 50, 0.5e-12));
    out.largest = round6(std::max(shortest / 10, limits.step_limit));

    const Levels& before = state.slots[state.timed - 1];
    const Levels& after = state.slots[state.timed];
    const std::string& related = constraint.related_pin;
    bool related_rises = after.at(related) && !before.at(related);
    if (after.at(related) == before.at(related))
        throw Error(constraint.name() + ": the related pin does not switch at the timed slot");
    out.t_fix = round6(state.timed * out.slot) + related_ramp * crossing(related_rises, t);

    bool moving_rises = state.slots[state.moved].at(constraint.pin) && !state.slots[state.moved - 1].at(constraint.pin);
    if (state.slots[state.moved].at(constraint.pin) == state.slots[state.moved - 1].at(constraint.pin))
        throw Error(constraint.name() + ": the constrained pin does not switch at the moved slot");
    out.xmax = round6(out.slot / 2);
    out.xmin = -out.xmax;
    if (constraint.pulse) {
        // the narrowest pulse whose two ramps still reach the rail, 1 ps more so that no two corners coincide
        double first = state.direction < 0 ? crossing(moving_rises, t) : crossing(related_rises, t);
        double second = state.direction < 0 ? crossing(related_rises, t) : crossing(moving_rises, t);
        out.xmin = round6(related_ramp * (1 - first + second) + 1e-12);
    }

    for (const auto& input : bench.inputs) {
        auto& at = out.at[input];
        auto& move = out.move[input];
        auto& ramp = out.ramp[input];
        at.assign(slots, 0);
        move.assign(slots, 0);
        ramp.assign(slots, side_ramp);
        for (std::size_t boundary = 1; boundary < slots; ++boundary) {
            int index = static_cast<int>(boundary);
            if (input == constraint.pin && index == state.moved) {
                at[boundary] = round6(out.t_fix - moving_ramp * crossing(moving_rises, t));
                move[boundary] = state.direction;
                ramp[boundary] = moving_ramp;
            } else if (input == related) {
                at[boundary] = round6(index * out.slot);
                ramp[boundary] = related_ramp;
            } else {
                at[boundary] = round6(index * out.slot - out.slot / 2);
            }
        }
    }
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

}

std::string constraint_deck(const Bench& bench, const recognise::Function& function,
                            const std::vector<Constraint>& constraints, const std::vector<Task>& tasks, double load,
                            const ConstraintLimits& limits, const std::string& title)
{
    if (tasks.empty())
        throw Error(title + ": no tasks");
    const auto& t = bench.thresholds;
    if (t.slew_lower_rise != t.slew_lower_fall || t.slew_upper_rise != t.slew_upper_fall)
        throw Error(bench.cell + ": rise and fall slew thresholds differ, which the decks do not support");

    std::size_t slots = 0;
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
        slots = std::max(slots, state.slots.size());
    }

    // storage nodes of every loop, as the instance sees them
    std::vector<std::string> nodes;
    for (const auto& loop : function.loops)
        for (const auto& net : loop.nets)
            nodes.push_back("x0." + net);
    if (nodes.empty())
        throw Error(bench.cell + ": no storage nodes to watch");

    // a vector a quantity, one entry a task
    std::map<std::string, std::vector<double>> per_task;
    auto add = [&](const std::string& name, double value) { per_task[name].push_back(value); };
    for (const auto& task : tasks) {
        const auto& constraint = constraints[task.constraint];
        const auto& state = constraint.states[task.state];
        Layout layout = layout_of(bench, constraint, state, task, limits);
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
        add("stops", layout.stop);
        add("time_steps", layout.step);
        add("largest_steps", layout.largest);
        add("pass_fails", task.pass_fail ? 1 : 0);
        for (const auto& output : bench.outputs)
            add("watch_" + output + "_all", output == constraint.output ? 1 : 0);
        for (const auto& input : bench.inputs) {
            for (std::size_t slot = 0; slot < slots; ++slot) {
                const auto& levels = state.slots[std::min(slot, state.slots.size() - 1)];
                add("level_" + input + "_" + std::to_string(slot) + "_all", levels.at(input) ? 1 : 0);
            }
            for (std::size_t boundary = 1; boundary < slots; ++boundary) {
                // boundaries past the stimulus repeat its last level long after the stop
                bool inside = boundary < state.slots.size();
                std::string suffix = "_" + input + "_" + std::to_string(boundary) + "_all";
                add("at" + suffix, inside ? layout.at[input][boundary] : round6(layout.stop + boundary * 1e-9));
                add("move" + suffix, inside ? layout.move[input][boundary] : 0);
                add("ramp" + suffix, inside ? layout.ramp[input][boundary] : layout.ramp[input][1]);
            }
        }
    }

    std::ostringstream params, sources, loads, vectors, load_block, select, save, extremes, compare, keep;
    for (const auto& input : bench.inputs) {
        params << ".param";
        for (std::size_t slot = 0; slot < slots; ++slot)
            params << " level_" << input << "_" << slot << "=0";
        for (std::size_t boundary = 1; boundary < slots; ++boundary)
            params << " at_" << input << "_" << boundary << "=" << boundary << "e-9 move_" << input << "_" << boundary
                   << "=0 ramp_" << input << "_" << boundary << "=1e-10";
        params << "\n";

        sources << "v_" << input << " " << input << " 0 pwl(0 'level_" << input << "_0*vdd'\n";
        for (std::size_t boundary = 1; boundary < slots; ++boundary) {
            std::string b = input + "_" + std::to_string(boundary);
            std::string start = "at_" + b + " + move_" + b + "*offset";
            sources << "+ '" << start << "' 'level_" << input << "_" << boundary - 1 << "*vdd'\n"
                    << "+ '" << start << " + ramp_" << b << "' 'level_" << input << "_" << boundary << "*vdd'\n";
        }
        sources << "+ )\n";
    }
    for (const auto& output : bench.outputs)
        loads << "c_" << output << " " << output << " 0 " << spice::number(std::max(load, 1e-18)) << "\n";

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
    for (const auto& [name, values] : per_task)
        vectors << spice::vector_lines(name, values);

    for (const auto& [scalar, vector] : std::vector<std::pair<std::string, std::string>>{
             {"mode", "modes"}, {"expect", "expects"}, {"direction", "directions"}, {"t_fix", "t_fixes"},
             {"stop", "stops"}, {"step", "time_steps"}, {"largest", "largest_steps"}, {"pass_fail", "pass_fails"}})
        load_block << "    let " << scalar << " = " << vector << "[task]\n";
    for (const auto& output : bench.outputs)
        load_block << "    let watch_" << output << " = watch_" << output << "_all[task]\n";
    for (const auto& [name, values] : per_task) {
        if (name.size() < 5 || name.compare(name.size() - 4, 4, "_all") != 0 || name.rfind("watch_", 0) == 0)
            continue;
        std::string parameter = name.substr(0, name.size() - 4);
        load_block << "    let value = " << name << "[task]\n    alterparam " << parameter << " = $&value\n";
    }

    select << "  let vout = 0";
    for (const auto& output : bench.outputs)
        select << " + const.watch_" << output << "*v(" << output << ")";
    select << "\n";
    for (const auto& output : bench.outputs)
        save << "v(" << output << ") ";
    for (const auto& node : nodes)
        save << "v(" << node << ") ";

    // The output is disturbed by how far it leaves the span between its level at the timed edge and its final
    // level. The storage nodes are judged only where they settle: a node that the closing pass gate still couples
    // to the data can bump by more than a tenth of the swing and recover, which does not corrupt the stored value.
    std::vector<std::string> watched{"vout"};
    for (const auto& node : nodes)
        watched.push_back("v(" + node + ")");
    std::string band = spice::number(0.1 * bench.corner.vdd);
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
    for (std::size_t k = 0; k < watched.size(); ++k) {
        std::string n = std::to_string(k);
        extremes << "    let end_" << n << " = " << (k == 0 ? "vout[last]" : watched[k] + "[last]") << "\n"
                 << "    set end_" << n << " = \"$&end_" << n << "\"\n";
        keep << "      let far_end_" << n << " = $end_" << n << "\n";
        compare << "      let verdict = verdict*(abs(end_" << n << " - const.far_end_" << n << ") lt " << band << ")\n";
    }

    double vdd = bench.corner.vdd;
    std::map<std::string, std::string> trial_values{
        {"SAVE", save.str()},
        {"OUTPUT", select.str()},
        {"OUT_RISE", spice::number(t.output_rise * vdd)},
        {"OUT_FALL", spice::number(t.output_fall * vdd)},
        {"HIGH", spice::number(0.9 * vdd)},
        {"LOW", spice::number(0.1 * vdd)},
        {"PUSHOUT", "1.1"},
        {"EXTREMES", extremes.str()},
        {"COMPARE", compare.str()},
        {"KEEP", keep.str()},
    };
    std::string trial = spice::fill(spice::deck_template("trial.sp"), trial_values, "decks/trial.sp");
    std::map<std::string, std::string> search_values{
        {"LOAD", load_block.str()},
        {"TRIAL", trial},
        {"DOUBLINGS", std::to_string(limits.doublings)},
        {"RESOLUTION", spice::number(limits.resolution)},
        {"STEPS", std::to_string(limits.steps)},
    };
    std::string search = spice::fill(spice::deck_template("search.sp"), search_values, "decks/search.sp");

    auto values = deck_values(bench, title);
    values.insert({
        {"PARAMS", params.str()},
        {"SOURCES", sources.str()},
        {"LOADS", loads.str()},
        {"VECTORS", vectors.str()},
        {"SEARCH", search},
    });
    return spice::fill(spice::deck_template("constraint.sp"), values, "decks/constraint.sp");
}

std::vector<TaskResult> task_results(const spice::Results& results, const std::vector<Task>& tasks,
                                     const std::vector<Constraint>& constraints)
{
    if (results.get("tasks") != static_cast<double>(tasks.size()))
        throw spice::Error(results.deck() + ": the deck ran " + std::to_string(results.get("tasks")) + " of "
                           + std::to_string(tasks.size()) + " tasks");
    std::vector<TaskResult> out(tasks.size());
    for (std::size_t index = 0; index < tasks.size(); ++index) {
        std::string suffix = "[" + std::to_string(index) + "]";
        const auto& task = tasks[index];
        const auto& constraint = constraints.at(task.constraint);
        if (results.has("far_error" + suffix))
            throw Error(results.deck() + ": the far run of " + describe_task(constraint, task)
                        + " does not show the expected event");
        if (results.has("bracket_error" + suffix))
            throw Error(results.deck() + ": the bracket of " + describe_task(constraint, task)
                        + " still has ends with the same verdict at the edge of its range or after its last doubling");
        auto& result = out[index];
        result.trials = static_cast<int>(results.get("trials" + suffix));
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

namespace settle::measure {

namespace {

using Key = std::tuple<std::size_t, std::size_t, double, double>;  // constraint, state, related, constrained slew
using CheckKey = std::tuple<std::size_t, std::size_t, double, double, double, double>;  // and the two offsets

// the two trials of a check point in one state, 1 pass, 0 fail, -1 not run yet
struct CheckVerdict {
    int plus = -1, minus = -1;
};

void insert_sorted(std::vector<double>& axis, double value)
{
    auto at = std::lower_bound(axis.begin(), axis.end(), value);
    if (at == axis.end() || *at != value)
        axis.insert(at, value);
}

double middle(const std::vector<double>& axis, std::size_t i) { return round6((axis[i] + axis[i + 1]) / 2); }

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

// Where a pulse interval joins a width of its own to one held at the narrowest full-swing pulse, the table has a
// kink that halving approaches only slowly, so the split goes where the line of the held widths reaches the
// unheld width. The line runs through two held entries, or through one and the origin.
double pulse_split(const ConstraintTable& table, std::size_t i)
{
    const auto& slews = table.values.index_1;
    const auto& widths = table.values.values;
    double half = middle(slews, i);
    if (table.clamped.size() != widths.size() || table.clamped[i] || !table.clamped[i + 1])
        return half;
    double slope = widths[i + 1] / slews[i + 1];
    double intercept = 0;
    if (i + 2 < slews.size() && table.clamped[i + 2]) {
        slope = (widths[i + 2] - widths[i + 1]) / (slews[i + 2] - slews[i + 1]);
        intercept = widths[i + 1] - slope * slews[i + 1];
    }
    if (!(slope > 0))
        return half;
    double meeting = round6((widths[i] - intercept) / slope);
    return meeting > slews[i] && meeting < slews[i + 1] ? meeting : half;
}

}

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

std::vector<ConstraintTable> measure_constraints(const std::string& cell, const std::vector<Constraint>& constraints,
                                                 const std::vector<ConstraintAxes>& axes, const ConstraintLimits& limits,
                                                 const TaskRunner& runner, const std::vector<liberty::Table>& seeds)
{
    if (!seeds.empty() && seeds.size() != constraints.size())
        throw Error(cell + ": " + std::to_string(seeds.size()) + " seed tables for " + std::to_string(constraints.size())
                    + " constraints");
    auto seeded = [&](std::size_t c) { return !seeds.empty() && !seeds[c].values.empty(); };
    if (axes.size() != constraints.size())
        throw Error(cell + ": " + std::to_string(axes.size()) + " grids for " + std::to_string(constraints.size())
                    + " constraints");
    std::vector<ConstraintAxes> grids(constraints.size());
    for (std::size_t c = 0; c < constraints.size(); ++c) {
        if (constraints[c].states.empty())
            throw Error(cell + ": " + constraints[c].name() + " has no state");
        if (axes[c].related.empty() || (constraints[c].pulse != axes[c].constrained.empty()))
            throw Error(cell + ": the grid of " + constraints[c].name() + " has the wrong axes");
        for (double slew : axes[c].related)
            insert_sorted(grids[c].related, round6(slew));
        for (double slew : axes[c].constrained)
            insert_sorted(grids[c].constrained, round6(slew));
        if (seeded(c)) {
            seeds[c].validate();
            if (constraints[c].pulse != seeds[c].index_2.empty())
                throw Error(cell + ": the seed table of " + constraints[c].name() + " has the wrong axes");
            for (double slew : seeds[c].index_1)
                insert_sorted(grids[c].related, round6(slew));
            for (double slew : seeds[c].index_2)
                insert_sorted(grids[c].constrained, round6(slew));
        }
    }

    std::map<Key, TaskResult> measured;
    std::map<CheckKey, CheckVerdict> checked;
    std::vector<ConstraintTable> out(constraints.size());
    std::vector<bool> done(constraints.size(), false);
    auto run = [&](const std::vector<Task>& tasks, const std::string& stage) {
        if (tasks.empty())
            return std::vector<TaskResult>{};
        auto results = runner(tasks, stage);
        if (results.size() != tasks.size())
            throw Error(cell + ": " + std::to_string(results.size()) + " results for " + std::to_string(tasks.size())
                        + " tasks");
        for (std::size_t k = 0; k < tasks.size(); ++k)
            out[tasks[k].constraint].runs += results[k].trials;
        return results;
    };
    auto bisect = [&](std::size_t c, std::size_t s, double related, double constrained, double seed, bool chained) {
        Task task;
        task.constraint = c;
        task.state = s;
        task.related_slew = related;
        task.constrained_slew = constraints[c].pulse ? related : constrained;
        task.seed = seed;
        task.chained = chained;
        return task;
    };
    auto key_of = [&](const Task& task) {
        double constrained = constraints[task.constraint].pulse ? 0 : task.constrained_slew;
        return Key{task.constraint, task.state, task.related_slew, constrained};
    };
    auto store = [&](const std::vector<Task>& tasks, const std::vector<TaskResult>& results) {
        for (std::size_t k = 0; k < tasks.size(); ++k)
            if (tasks[k].kind == Task::Kind::bisect && !tasks[k].pass_fail)
                measured[key_of(tasks[k])] = results[k];
    };
    // the table's value at a point: the largest over states, and the state that set it
    auto largest = [&](std::size_t c, double related, double constrained) {
        std::vector<double> values;
        for (std::size_t s = 0; s < constraints[c].states.size(); ++s)
            values.push_back(measured.at(Key{c, s, related, constrained}).value);
        std::size_t state = largest_of(values);
        return std::make_pair(values[state], state);
    };

    for (int round = 0;; ++round) {
        // grid points not yet bisected, and in the first round the pass-fail value at the middle pair
        std::vector<Task> tasks;
        for (std::size_t c = 0; c < constraints.size(); ++c) {
            if (done[c])
                continue;
            const auto& grid = grids[c];
            bool pulse = constraints[c].pulse;
            for (std::size_t s = 0; s < constraints[c].states.size(); ++s) {
                bool first = true;
                for (const auto& [related, constrained] : snake(grid.related, grid.constrained, pulse)) {
                    double second = pulse ? 0 : constrained;
                    if (measured.count(Key{c, s, related, second}))
                        continue;
                    if (round == 0 && seeded(c)) {
                        // the earlier value passed and a point one resolution below it failed, so a bracket of
                        // exactly those two ends settles at once when nothing has changed
                        double earlier = seeds[c].interpolate(related, second);
                        Task task = bisect(c, s, related, constrained, earlier - limits.resolution / 2, false);
                        task.half_width = limits.resolution / 2;
                        task.confirm = true;
                        tasks.push_back(task);
                        continue;
                    }
                    double seed = round == 0 ? 0 : out[c].values.interpolate(related, second);
                    tasks.push_back(bisect(c, s, related, constrained, seed, round == 0 && !first));
                    first = false;
                }
                if (round == 0) {
                    double related = axes[c].related[axes[c].related.size() / 2];
                    double constrained = pulse ? related : axes[c].constrained[axes[c].constrained.size() / 2];
                    Task task = bisect(c, s, round6(related), round6(constrained), 0, false);
                    task.pass_fail = true;
                    tasks.push_back(task);
                }
            }
        }
        std::string suffix = std::to_string(round);
        auto results = run(tasks, "constraint" + suffix);
        store(tasks, results);

        // a confirmed pair whose every state lies below its earlier value has moved, and is bisected in full
        std::vector<Task> again;
        for (std::size_t k = 0; k < tasks.size(); ++k) {
            const auto& task = tasks[k];
            if (!task.confirm || task.state != 0)
                continue;
            double second = constraints[task.constraint].pulse ? 0 : task.constrained_slew;
            bool moved = true;
            for (std::size_t s = 0; s < constraints[task.constraint].states.size(); ++s)
                moved = moved && measured.at(Key{task.constraint, s, task.related_slew, second}).below;
            if (!moved)
                continue;
            for (std::size_t s = 0; s < constraints[task.constraint].states.size(); ++s)
                again.push_back(bisect(task.constraint, s, task.related_slew, task.constrained_slew, task.seed, false));
        }
        store(again, run(again, "again" + suffix));
        for (std::size_t k = 0; k < tasks.size(); ++k) {
            if (!tasks[k].pass_fail)
                continue;
            auto& table = out[tasks[k].constraint];
            if (std::isnan(table.pass_fail) || results[k].value > table.pass_fail) {
                table.pass_fail = results[k].value;
                table.pass_fail_state = tasks[k].state;
                table.pass_fail_related = tasks[k].related_slew;
                table.pass_fail_constrained = tasks[k].constrained_slew;
            }
        }

        // tables from the largest state of each pair
        for (std::size_t c = 0; c < constraints.size(); ++c) {
            if (done[c])
                continue;
            auto& table = out[c];
            table.constraint = constraints[c];
            table.values = liberty::Table{};
            table.values.index_1 = grids[c].related;
            table.values.index_2 = grids[c].constrained;
            table.states.clear();
            table.clamped.clear();
            for (double related : grids[c].related) {
                std::vector<double> row = constraints[c].pulse ? std::vector<double>{0} : grids[c].constrained;
                for (double constrained : row) {
                    auto [value, state] = largest(c, related, constrained);
                    table.values.values.push_back(value);
                    table.states.push_back(state);
                    table.clamped.push_back(measured.at(Key{c, state, related, constrained}).clamped);
                }
            }
        }

        // the own check: v + b passes in every state, v - b fails in at least one
        struct Pending {
            std::size_t c;
            CheckPoint point;
            double plus, minus;
            std::size_t lead;
        };
        std::vector<Pending> pending;
        for (std::size_t c = 0; c < constraints.size(); ++c) {
            if (done[c])
                continue;
            auto points = constraint_check_points(out[c].values);
            out[c].checked = static_cast<int>(points.size());
            std::size_t columns = std::max<std::size_t>(1, grids[c].constrained.size());
            for (const auto& point : points) {
                double value = out[c].values.interpolate(point.related, point.constrained);
                auto [plus, minus] = check_offsets(value, limits);
                // the lower trial goes first to the state that set the table's entry at the point's lower corner
                std::size_t lead = out[c].states.at(point.i * columns + (constraints[c].pulse ? 0 : point.j));
                pending.push_back({c, point, plus, minus, lead});
            }
        }
        auto verdict_of = [&](const Pending& p, std::size_t s) -> CheckVerdict& {
            return checked[CheckKey{p.c, s, p.point.related, p.point.constrained, p.plus, p.minus}];
        };

        // every check keeps a far run of its own: shared within a state and related slew, the far run of
        // another constrained slew moved the recovery checks of dfrtp_4 by up to 2 ps against their bisections
        auto run_checks = [&](const std::vector<Pending>& points, bool lower_stage, const std::string& stage) {
            std::vector<Task> tasks;
            for (const auto& p : points)
                for (std::size_t s = 0; s < constraints[p.c].states.size(); ++s) {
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
                CheckVerdict& verdict = checked[CheckKey{task.constraint, task.state, task.related_slew,
                                                         task.constrained_slew, task.plus, task.minus}];
                if (task.upper)
                    verdict.plus = results[k].plus_passes;
                if (task.lower)
                    verdict.minus = results[k].minus_passes;
            }
        };
        auto judge = [&](const Pending& p, bool& plus_passes, bool& minus_fails, bool& open) {
            plus_passes = true;
            minus_fails = false;
            open = false;
            for (std::size_t s = 0; s < constraints[p.c].states.size(); ++s) {
                const CheckVerdict& verdict = verdict_of(p, s);
                plus_passes = plus_passes && verdict.plus == 1;
                minus_fails = minus_fails || verdict.minus == 0;
                open = open || verdict.minus < 0;
            }
        };
        run_checks(pending, false, "check" + suffix);

        // where the lead state's lower trial passed, the other states try theirs
        std::vector<Pending> open_points;
        for (const auto& p : pending) {
            bool plus_passes, minus_fails, open;
            judge(p, plus_passes, minus_fails, open);
            if (!minus_fails && open)
                open_points.push_back(p);
        }
        run_checks(open_points, true, "lower" + suffix);

        std::map<std::size_t, std::vector<CheckPoint>> missed;
        for (const auto& p : pending) {
            bool plus_passes, minus_fails, open;
            judge(p, plus_passes, minus_fails, open);
            if (!plus_passes || !minus_fails)
                missed[p.c].push_back(p.point);
        }

        // a point that missed is bisected for its error, with the cell's edge middles where only a centre missed
        std::vector<Task> direct;
        for (const auto& [c, points] : missed) {
            std::set<std::pair<double, double>> wanted;
            const auto& grid = grids[c];
            for (const auto& point : points) {
                wanted.insert({point.related, point.constrained});
                if (point.axis == 0) {
                    wanted.insert({point.related, grid.constrained[point.j]});
                    wanted.insert({point.related, grid.constrained[point.j + 1]});
                    wanted.insert({grid.related[point.i], point.constrained});
                    wanted.insert({grid.related[point.i + 1], point.constrained});
                }
            }
            for (const auto& [related, constrained] : wanted)
                for (std::size_t s = 0; s < constraints[c].states.size(); ++s) {
                    double second = constraints[c].pulse ? 0 : constrained;
                    if (!measured.count(Key{c, s, related, second}))
                        direct.push_back(bisect(c, s, related, constrained,
                                                out[c].values.interpolate(related, second), false));
                }
        }
        store(direct, run(direct, "direct" + suffix));

        bool any_left = false;
        for (std::size_t c = 0; c < constraints.size(); ++c) {
            if (done[c])
                continue;
            auto& table = out[c];
            auto found = missed.find(c);
            if (found == missed.end()) {
                table.passed = true;
                done[c] = true;
                continue;
            }
            auto error = [&](double related, double constrained) {
                double second = constraints[c].pulse ? 0 : constrained;
                return std::fabs(table.values.interpolate(related, second) - largest(c, related, second).first);
            };
            // Each missed interval is cut into k equal parts, because a curved table's error falls with the
            // square of the interval: k is the square root of twice the miss over its bound, from 2 to 6. The
            // factor of two keeps a miss just past its bound from being cut into parts that miss again.
            std::map<std::size_t, int> parts_related, parts_constrained;
            auto parts = [&](double related, double constrained) {
                double second = constraints[c].pulse ? 0 : constrained;
                double direct = largest(c, related, second).first;
                double ratio = error(related, constrained) / check_bound(direct, limits);
                return std::clamp(static_cast<int>(std::ceil(std::sqrt(2 * ratio))), 2, 6);
            };
            auto cut = [](std::map<std::size_t, int>& into, std::size_t interval, int k) {
                into[interval] = std::max(into[interval], k);
            };
            std::set<double> kinks;
            for (const auto& point : found->second) {
                double second = constraints[c].pulse ? 0 : point.constrained;
                table.misses.push_back({point.related, point.constrained, table.values.interpolate(point.related, second),
                                        largest(c, point.related, second).first, round});
                if (point.axis == 1 && constraints[c].pulse && pulse_split(table, point.i) != point.related)
                    kinks.insert(pulse_split(table, point.i));
                else if (point.axis == 1)
                    cut(parts_related, point.i, parts(point.related, point.constrained));
                if (point.axis == 2)
                    cut(parts_constrained, point.j, parts(point.related, point.constrained));
            }
            for (const auto& point : found->second) {
                if (point.axis != 0 || parts_related.count(point.i) || parts_constrained.count(point.j))
                    continue;
                const auto& grid = grids[c];
                double along_related = std::max(error(point.related, grid.constrained[point.j]),
                                                error(point.related, grid.constrained[point.j + 1]));
                double along_constrained = std::max(error(grid.related[point.i], point.constrained),
                                                    error(grid.related[point.i + 1], point.constrained));
                if (along_related >= along_constrained)
                    cut(parts_related, point.i, parts(point.related, point.constrained));
                else
                    cut(parts_constrained, point.j, parts(point.related, point.constrained));
            }
            if (round == limits.rounds) {
                table.passed = false;
                done[c] = true;
                continue;
            }
            auto split = [](std::vector<double>& axis, const std::map<std::size_t, int>& cuts) {
                std::vector<double> added;
                for (const auto& [interval, k] : cuts)
                    for (int m = 1; m < k; ++m)
                        added.push_back(round6(axis[interval] + (axis[interval + 1] - axis[interval]) * m / k));
                for (double value : added)
                    insert_sorted(axis, value);
            };
            split(grids[c].related, parts_related);
            split(grids[c].constrained, parts_constrained);
            for (double kink : kinks)
                insert_sorted(grids[c].related, kink);
            table.rounds = round + 1;
            any_left = true;
        }
        if (!any_left)
            break;
    }
    return out;
}

}

namespace settle::measure {

std::vector<ConstraintTable> measure_constraints(const Bench& bench, const recognise::Function& function,
                                                 const std::vector<Constraint>& constraints,
                                                 const std::vector<ConstraintAxes>& axes, double load,
                                                 const ConstraintLimits& limits, const std::vector<liberty::Table>& seeds)
{
    return measure_constraints(bench.cell, constraints, axes, limits, [&](const std::vector<Task>& tasks,
                                                                          const std::string& stage) {
        // a task seeded from the one before it stays behind it in the same deck
        std::vector<std::vector<std::size_t>> chains;
        for (std::size_t k = 0; k < tasks.size(); ++k) {
            if (tasks[k].chained) {
                if (chains.empty() || tasks[chains.back().back()].constraint != tasks[k].constraint
                    || tasks[chains.back().back()].state != tasks[k].state)
                    throw Error(bench.cell + ": a chained task without its predecessor");
                chains.back().push_back(k);
            } else {
                chains.push_back({k});
            }
        }
        int workers = bench.pool.workers > 0 ? bench.pool.workers : spice::default_workers();
        std::size_t decks = std::min<std::size_t>(static_cast<std::size_t>(workers), chains.size());

        // longest chains first, each to the deck with the fewest tasks
        std::vector<std::size_t> order(chains.size());
        for (std::size_t k = 0; k < order.size(); ++k)
            order[k] = k;
        std::stable_sort(order.begin(), order.end(),
                         [&](std::size_t a, std::size_t b) { return chains[a].size() > chains[b].size(); });
        std::vector<std::vector<std::size_t>> shares(decks);
        for (std::size_t chain : order) {
            auto lightest = std::min_element(shares.begin(), shares.end(), [](const auto& a, const auto& b) {
                return a.size() < b.size();
            });
            lightest->insert(lightest->end(), chains[chain].begin(), chains[chain].end());
        }

        std::vector<spice::Job> jobs;
        std::vector<std::vector<Task>> deck_tasks(decks);
        for (std::size_t share = 0; share < decks; ++share) {
            for (std::size_t k : shares[share])
                deck_tasks[share].push_back(tasks[k]);
            std::string name = stage + "_" + std::to_string(share + 1);
            jobs.push_back({name, constraint_deck(bench, function, constraints, deck_tasks[share], load, limits,
                                                  bench.cell + " " + bench.corner.name + " " + name)});
        }
        auto outcomes = spice::run(jobs, bench.pool);

        std::vector<TaskResult> out(tasks.size());
        for (std::size_t share = 0; share < decks; ++share) {
            auto results = task_results(outcomes[share].results, deck_tasks[share], constraints);
            for (std::size_t k = 0; k < results.size(); ++k)
                out[shares[share][k]] = results[k];
        }
        return out;
    }, seeds);
}

}
