#pragma once

#include <optional>
#include <string>
#include <vector>

#include "measure/bench.hpp"
#include "measure/points.hpp"
#include "recognise/function.hpp"
#include "recognise/logic.hpp"

namespace settle::measure {

// every assignment of pins, in counting order with the first pin as the lowest bit
inline std::vector<Levels> assignments(const std::vector<std::string>& pins)
{
    std::vector<Levels> out;
    for (unsigned long code = 0; code < (1ul << pins.size()); ++code) {
        Levels levels;
        for (std::size_t bit = 0; bit < pins.size(); ++bit)
            levels[pins[bit]] = (code >> bit) & 1;
        out.push_back(levels);
    }
    return out;
}

inline Levels with(Levels levels, const std::string& pin, bool level)
{
    levels[pin] = level;
    return levels;
}

inline Levels merged(Levels levels, const Levels& more)
{
    for (const auto& [pin, level] : more)
        levels[pin] = level;
    return levels;
}

inline std::string describe(const Levels& levels)
{
    std::string text;
    for (const auto& [pin, level] : levels)
        text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    return text.empty() ? "-" : text;
}

// the recognised function as a state machine over input levels
class Model {
public:
    explicit Model(const recognise::Function& function)
        : function_(function), next_(logic::Expression::parse(function.next_state))
    {
        if (!function.clear.empty())
            clear_ = logic::Expression::parse(function.clear);
        if (!function.preset.empty())
            preset_ = logic::Expression::parse(function.preset);
        for (const auto& [pin, text] : function.output_function)
            outputs_.emplace(pin, logic::Expression::parse(text));

        // asynchronous pins, and a level of each at which neither clear nor preset acts
        std::vector<std::string> async;
        for (const auto* condition : {&clear_, &preset_})
            if (*condition)
                for (const auto& name : (*condition)->variables())
                    if (std::find(async.begin(), async.end(), name) == async.end())
                        async.push_back(name);
        for (const auto& name : async)
            if (std::find(function.inputs.begin(), function.inputs.end(), name) == function.inputs.end())
                fail("clear or preset names " + name + ", which is not an input");
        bool found = async.empty();
        for (const auto& levels : assignments(async))
            if (!found && !asserted(clear_, levels) && !asserted(preset_, levels)) {
                rest_ = levels;
                found = true;
            }
        if (!found)
            fail("no input levels leave clear and preset inactive");
        for (const auto& input : function.inputs)
            if (input != function.clock && !rest_.count(input))
                data_.push_back(input);
    }

    const Levels& rest() const { return rest_; }
    const std::vector<std::string>& data() const { return data_; }
    const std::string& clock() const { return function_.clock; }

    // the clock level at which the storage loop captures: the edge of a flip-flop, the open level of a latch
    bool capturing_level() const
    {
        return function_.group == recognise::Group::clock_gate ? !function_.clock_active_high : function_.clock_active_high;
    }

    // the stored value that the data capture from state, -1 when it depends on an unknown state
    int next(const Levels& levels, int state) const { return evaluate(next_, levels, state); }

    int output(const std::string& pin, const Levels& levels, int state) const
    {
        auto found = outputs_.find(pin);
        if (found == outputs_.end())
            fail("output " + pin + " has no function");
        return evaluate(found->second, levels, state);
    }

    // the stored value after the inputs move from before to after
    int step(const Levels& before, const Levels& after, int state) const
    {
        bool cleared = asserted(clear_, after);
        bool preset = asserted(preset_, after);
        if (cleared || preset)
            return cleared && preset ? -1 : preset;

        const std::string& clock = function_.clock;
        bool data_moved = std::any_of(data_.begin(), data_.end(), [&](const std::string& pin) {
            return before.at(pin) != after.at(pin);
        });
        if (function_.group == recognise::Group::ff) {
            bool edge = before.at(clock) != after.at(clock) && after.at(clock) == capturing_level();
            if (!edge)
                return state;
            if (data_moved)
                fail("data move with the capturing clock edge in one stimulus step");
            return next(after, state);
        }
        bool was_open = before.at(clock) == capturing_level();
        bool open = after.at(clock) == capturing_level();
        if (was_open && !open && data_moved)
            fail("data move with the closing clock edge in one stimulus step");
        return open ? next(after, state) : state;
    }

private:
    [[noreturn]] void fail(const std::string& message) const { throw Error(function_.cell + ": " + message); }

    static bool asserted(const std::optional<logic::Expression>& condition, const Levels& levels)
    {
        return condition && condition->eval(levels);
    }

    static int evaluate(const logic::Expression& expression, Levels levels, int state)
    {
        if (state >= 0) {
            levels["IQ"] = state;
            levels["IQ_N"] = !state;
            return expression.eval(levels);
        }
        int low = evaluate(expression, levels, 0);
        int high = evaluate(expression, levels, 1);
        return low == high ? low : -1;
    }

    const recognise::Function& function_;
    logic::Expression next_;
    std::optional<logic::Expression> clear_, preset_;
    std::map<std::string, logic::Expression> outputs_;
    Levels rest_;
    std::vector<std::string> data_;
};

// the stored value after slots[0] to slots[last], each slot's side inputs moving ahead of the related pin
inline int stored_after(const Model& model, const std::vector<Levels>& slots, const std::string& related,
                        std::size_t last)
{
    int state = model.step(slots.front(), slots.front(), -1);
    for (std::size_t slot = 1; slot <= last && slot < slots.size(); ++slot) {
        Levels side = merged(slots[slot], {{related, slots[slot - 1].at(related)}});
        state = model.step(slots[slot - 1], side, state);
        state = model.step(side, slots[slot], state);
    }
    return state;
}

}
