#include "measure/constraints.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "measure/circuit.hpp"
#include "measure/model.hpp"
#include "recognise/storage.hpp"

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
                            // asserted while the clock is away from its closing edge, in two histories: the clock
                            // stopped there, and one full clock cycle under the clear or preset, which leaves
                            // internal nodes at other levels before the release and so gives another value
                            Levels held = with(levels, clock(), !closing);
                            Levels timed = with(with(held, clock(), closing), pin, rise);
                            std::string prefix = label == "-" ? "" : label + " ";
                            state.slots = {held, held, timed};
                            state.timed = state.moved = 2;
                            keep(constraint, state, pin, clock(), prefix + clock() + " stopped");
                            state.slots = {held, with(held, clock(), closing), held, timed};
                            state.timed = state.moved = 3;
                            keep(constraint, state, pin, clock(), prefix + clock() + " cycled");
                            continue;
                        }
                        if (function.group == Group::ff) {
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

void expect_storage(const Bench& bench, const recognise::Function& function, std::vector<Constraint>& constraints)
{
    Model model(function);
    for (auto& constraint : constraints)
        for (auto& state : constraint.states) {
            auto last = static_cast<std::size_t>(std::min(state.timed, state.moved) - 1);
            const auto& inputs = state.slots[last];
            int stored = stored_after(model, state.slots, constraint.related_pin, last);
            std::map<std::string, int> outputs;
            for (const auto& output : function.outputs)
                outputs[output] = model.output(output, inputs, stored);
            auto levels = storage_holding(bench, inputs, outputs);
            for (const auto& [net, level] : levels)
                if (level < 0)
                    throw Error(bench.cell + ": switch-level evaluation leaves storage net " + net
                                + " unknown before the first edge of " + constraint.name() + " in state "
                                + state.state);
            state.storage = levels;

            // a loop that the inputs do not set holds what the earlier slots left
            state.holding.clear();
            for (const auto& [net, level] : bench.player->levels_after({inputs}, storage_nets(function)))
                if (level < 0)
                    state.holding.push_back(net);
        }
}

}
