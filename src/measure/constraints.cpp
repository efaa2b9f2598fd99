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

Layout layout_of(const Bench& bench, const Constraint& constraint, const ConstraintState& state, const Task& task)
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
    out.largest = round6(std::max(shortest / 10, 5e-12));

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
        Layout layout = layout_of(bench, constraint, state, task);
        add("kinds", task.kind == Task::Kind::bisect ? 0 : 1);
        add("seeds", round6(task.seed));
        add("chains", task.chained ? 1 : 0);
        add("fars", layout.xmax);
        add("xmins", layout.xmin);
        add("xmaxs", layout.xmax);
        add("floors", constraint.pulse ? 1 : 0);
        add("pluses", round6(task.plus));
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

    // a watched node is disturbed by how far it leaves the span between its level at the timed edge and its
    // final level, so that a node still settling towards its new level is not counted
    std::vector<std::string> watched{"vout"};
    for (const auto& node : nodes)
        watched.push_back("v(" + node + ")");
    std::string band = spice::number(0.1 * bench.corner.vdd);
    compare << "      if const.pass_fail = 0\n";
    for (std::size_t k = 0; k < watched.size(); ++k) {
        std::string n = std::to_string(k);
        std::string high = "((start_" + n + " + end_" + n + " + abs(start_" + n + " - end_" + n + "))/2)";
        std::string low = "((start_" + n + " + end_" + n + " - abs(start_" + n + " - end_" + n + "))/2)";
        extremes << "    meas tran top_" << n << " max " << watched[k] << " from=$&const.t_fix to=$&const.stop\n"
                 << "    meas tran bottom_" << n << " min " << watched[k] << " from=$&const.t_fix to=$&const.stop\n"
                 << "    meas tran start_" << n << " find " << watched[k] << " at=$&const.t_fix\n"
                 << "    let end_" << n << " = " << (k == 0 ? "vout[last]" : watched[k] + "[last]") << "\n"
                 << "    let above_" << n << " = top_" << n << " - " << high << "\n"
                 << "    let below_" << n << " = " << low << " - bottom_" << n << "\n"
                 << "    let away_" << n << " = (above_" << n << " + below_" << n << " + abs(above_" << n << " - below_"
                 << n << "))/2\n"
                 << "    set away_" << n << " = \"$&away_" << n << "\"\n"
                 << "    set end_" << n << " = \"$&end_" << n << "\"\n";
        compare << "        let verdict = verdict*(away_" << n << " le const.far_away_" << n << " + " << band << ")\n";
        keep << "      let far_away_" << n << " = $away_" << n << "\n"
             << "      let far_end_" << n << " = $end_" << n << "\n";
    }
    compare << "      end\n";
    for (std::size_t k = 0; k < watched.size(); ++k)
        compare << "      let verdict = verdict*(abs(end_" << k << " - const.far_end_" << k << ") lt " << band << ")\n";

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
        {"HALF", spice::number(limits.first_half_width)},
        {"DOUBLINGS", std::to_string(limits.doublings)},
        {"RESOLUTION", spice::number(limits.resolution)},
        {"STEPS", std::to_string(limits.steps)},
    };
    std::string search = spice::fill(spice::deck_template("search.sp"), search_values, "decks/search.sp");

    std::map<std::string, std::string> values{
        {"TITLE", title},
        {"MODELS", bench.models + [&] {
             std::string text;
             for (const auto& include : bench.includes)
                 text += ".include \"" + include + "\"\n";
             return text;
         }()},
        {"NETLIST", bench.netlist},
        {"TEMPERATURE", spice::number(bench.corner.temperature)},
        {"RELTOL", "1e-4"},
        {"VDD", spice::number(vdd)},
        {"PARAMS", params.str()},
        {"SUPPLIES", supply_lines(bench)},
        {"SOURCES", sources.str()},
        {"PORTS", port_list(bench)},
        {"CELL", bench.cell},
        {"LOADS", loads.str()},
        {"VECTORS", vectors.str()},
        {"SEARCH", search},
    };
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
            if (!(result.low <= result.value))
                throw spice::Error(results.deck() + ": the bracket of " + describe_task(constraint, task)
                                   + " ends below its start");
        } else {
            result.plus_passes = results.get("plus" + suffix) != 0;
            result.minus_passes = results.get("minus" + suffix) != 0;
        }
    }
    return out;
}

}
