#include "measure/arcs.hpp"

#include <algorithm>
#include <optional>

#include "measure/model.hpp"

namespace settle::measure {

namespace {

using recognise::Group;

std::vector<int> levels_of(const Model& model, const std::vector<Levels>& slots, const std::string& related,
                           const std::string& output)
{
    std::vector<int> out;
    int state = model.step(slots.front(), slots.front(), -1);
    out.push_back(model.output(output, slots.front(), state));
    out.push_back(out.back());
    for (std::size_t slot = 1; slot < slots.size(); ++slot) {
        Levels side = merged(slots[slot], {{related, slots[slot - 1].at(related)}});
        state = model.step(slots[slot - 1], side, state);
        out.push_back(model.output(output, side, state));
        state = model.step(side, slots[slot], state);
        out.push_back(model.output(output, slots[slot], state));
    }
    return out;
}

// the output moves to level with the related pin at slot, and neither earlier in that slot nor in the one before
bool switches(const std::vector<int>& levels, int slot, bool level)
{
    std::size_t at = 2 * static_cast<std::size_t>(slot);
    if (slot < 1 || at + 1 >= levels.size())
        return false;
    int from = level ? 0 : 1;
    return levels[at - 1] == from && levels[at] == from && levels[at + 1] == static_cast<int>(level);
}

// the slots where the output rises and falls at the related pin, from the slots where it changes;
// false unless it changes once each way there
bool time_edges(Stimulus& stimulus, const Model& model, const std::string& related, const std::string& output,
                int first, int second)
{
    auto levels = levels_of(model, stimulus.slots, related, output);
    if (switches(levels, first, true) && switches(levels, second, false)) {
        stimulus.rise_slot = first;
        stimulus.fall_slot = second;
        return true;
    }
    if (switches(levels, first, false) && switches(levels, second, true)) {
        stimulus.rise_slot = second;
        stimulus.fall_slot = first;
        return true;
    }
    return false;
}

std::string edge_type(bool rising) { return rising ? "rising_edge" : "falling_edge"; }

// pairs every rising side state with a falling one, so that each is measured at least once
std::vector<std::pair<Levels, Levels>> pair_up(const std::vector<Levels>& ones, const std::vector<Levels>& zeros)
{
    std::vector<std::pair<Levels, Levels>> out;
    std::size_t count = std::max(ones.size(), zeros.size());
    for (std::size_t index = 0; index < count; ++index)
        out.emplace_back(ones[index % ones.size()], zeros[index % zeros.size()]);
    return out;
}

}

bool Arc::rises() const
{
    return std::any_of(stimuli.begin(), stimuli.end(), [](const Stimulus& s) { return s.rise_slot > 0; });
}

bool Arc::falls() const
{
    return std::any_of(stimuli.begin(), stimuli.end(), [](const Stimulus& s) { return s.fall_slot > 0; });
}

Point point_of(const Stimulus& stimulus, Point::Kind kind, const std::string& related, const std::string& output,
               double slew, double load)
{
    Point point;
    point.kind = kind;
    point.related = related;
    point.output = output;
    point.slew = slew;
    point.load = load;
    point.slots = stimulus.slots;
    point.rise_slot = stimulus.rise_slot;
    point.fall_slot = stimulus.fall_slot;
    return point;
}

std::vector<int> expected_levels(const recognise::Function& function, const std::vector<Levels>& slots,
                                 const std::string& related, const std::string& output)
{
    if (slots.empty())
        throw Error(function.cell + ": a stimulus without slots");
    return levels_of(Model(function), slots, related, output);
}

std::vector<Arc> delay_arcs(const recognise::Function& function)
{
    const Model model(function);
    const std::string& clock = model.clock();
    const bool capture = model.capturing_level();
    const Levels& rest = model.rest();
    std::vector<Arc> arcs;

    // side states that store 1 over a 0, and 0 over a 1; each must do so whatever was stored
    std::vector<Levels> ones, zeros;
    for (const auto& data : assignments(model.data())) {
        Levels levels = merged(rest, data);
        int from_zero = model.next(levels, 0);
        int from_one = model.next(levels, 1);
        if (from_zero == 1 && from_one == 0)
            throw Error(function.cell + ": " + describe(data) + " toggles the stored value, which the arcs do not support");
        if (from_zero == 1)
            ones.push_back(data);
        if (from_one == 0)
            zeros.push_back(data);
    }
    if (ones.empty() || zeros.empty())
        throw Error(function.cell + ": next state " + function.next_state + " never stores both values");

    for (const auto& output : function.outputs) {
        auto unswitched = [&](const std::string& related, const std::string& label) {
            return Error(function.cell + ": " + related + " to " + output + " does not switch the output in " + label);
        };

        Arc clocked;
        clocked.pin = output;
        clocked.related_pin = clock;
        if (function.group == Group::ff) {
            // capture the falling state, then the rising one, then the falling one again
            clocked.timing_type = edge_type(capture);
            clocked.timing_sense = "non_unate";
            for (const auto& [up, down] : pair_up(ones, zeros)) {
                Levels low = merged(rest, down), high = merged(rest, up);
                Stimulus s;
                s.slots = {with(low, clock, !capture),  with(low, clock, capture), with(high, clock, !capture),
                           with(high, clock, capture), with(low, clock, !capture), with(low, clock, capture)};
                if (!time_edges(s, model, clock, output, 3, 5))
                    throw unswitched(clock, describe(up) + " / " + describe(down));
                s.rise_state = describe(s.rise_slot == 3 ? up : down);
                s.fall_state = describe(s.fall_slot == 3 ? up : down);
                clocked.stimuli.push_back(s);
            }
        } else if (function.group == Group::latch) {
            // set the latch open, close it, move the data while closed, open it
            clocked.timing_type = edge_type(capture);
            clocked.timing_sense = "non_unate";
            for (const auto& [up, down] : pair_up(ones, zeros)) {
                Levels low = merged(rest, down), high = merged(rest, up);
                Stimulus s;
                s.slots = {with(low, clock, capture), with(low, clock, !capture), with(high, clock, capture),
                           with(high, clock, !capture), with(low, clock, capture)};
                if (!time_edges(s, model, clock, output, 2, 4))
                    throw unswitched(clock, describe(up) + " / " + describe(down));
                s.rise_state = describe(s.rise_slot == 2 ? up : down);
                s.fall_state = describe(s.fall_slot == 2 ? up : down);
                clocked.stimuli.push_back(s);
            }
        } else {
            // the latched enable passes the clock through: open, hold, open again
            clocked.timing_type = "combinational";
            std::string sense;
            for (const auto& data : assignments(model.data())) {
                Levels levels = merged(rest, data);
                Stimulus s;
                s.slots = {with(levels, clock, capture), with(levels, clock, !capture), with(levels, clock, capture)};
                if (!time_edges(s, model, clock, output, 1, 2))
                    continue;
                s.rise_state = s.fall_state = describe(data);
                bool rising_clock = s.slots[s.rise_slot].at(clock);
                std::string this_sense = rising_clock ? "positive_unate" : "negative_unate";
                if (!sense.empty() && sense != this_sense)
                    throw Error(function.cell + ": " + clock + " to " + output + " is not unate, which is not built yet");
                sense = this_sense;
                clocked.stimuli.push_back(s);
            }
            if (clocked.stimuli.empty())
                throw unswitched(clock, "any enabling state");
            clocked.timing_sense = sense;
        }
        arcs.push_back(clocked);

        // transparent latch: data to output
        for (const auto& data : function.group == Group::latch ? model.data() : std::vector<std::string>{}) {
            auto others = model.data();
            others.erase(std::find(others.begin(), others.end(), data));
            Arc through;
            through.pin = output;
            through.related_pin = data;
            through.timing_type = "combinational";
            for (const auto& side : assignments(others)) {
                Levels open = with(merged(rest, side), clock, capture);
                Stimulus s;
                s.slots = {with(open, data, false), with(open, data, true), with(open, data, false)};
                if (!time_edges(s, model, data, output, 1, 2))
                    continue;
                std::string sense = s.rise_slot == 1 ? "positive_unate" : "negative_unate";
                if (!through.timing_sense.empty() && through.timing_sense != sense)
                    throw Error(function.cell + ": " + data + " to " + output + " is not unate, which is not built yet");
                through.timing_sense = sense;
                s.rise_state = s.fall_state = describe(side);
                through.stimuli.push_back(s);
            }
            if (!through.stimuli.empty())
                arcs.push_back(through);
        }

        // clear and preset: store the other value, set the side state, then assert the pin
        for (const auto& [pin, inactive] : rest) {
            Levels asserting = with(with(merged(rest, ones.front()), clock, !capture), pin, !inactive);
            int forced = model.output(output, asserting, model.step(asserting, asserting, -1));
            Arc async;
            async.pin = output;
            async.related_pin = pin;
            std::vector<std::string> sides = model.data();
            sides.push_back(clock);
            for (const auto& side : assignments(sides)) {
                for (const auto& setter : {ones.front(), zeros.front()}) {
                    Levels set = merged(rest, setter);
                    Levels held = merged(rest, side);
                    Stimulus s;
                    if (function.group == Group::ff)
                        s.slots = {with(set, clock, !capture), with(set, clock, capture), held, with(held, pin, !inactive)};
                    else
                        s.slots = {with(set, clock, capture), with(set, clock, !capture), held, with(held, pin, !inactive)};
                    auto levels = levels_of(model, s.slots, pin, output);
                    if (forced < 0 || !switches(levels, 3, forced))
                        continue;
                    (forced ? s.rise_slot : s.fall_slot) = 3;
                    (forced ? s.rise_state : s.fall_state) = describe(side);
                    async.stimuli.push_back(s);
                    break;
                }
            }
            if (async.stimuli.empty())
                continue;
            async.timing_type = forced ? "preset" : "clear";
            async.timing_sense = static_cast<bool>(forced) == !inactive ? "positive_unate" : "negative_unate";
            arcs.push_back(async);
        }
    }
    return arcs;
}

std::vector<PinStimuli> capacitance_stimuli(const recognise::Function& function)
{
    std::vector<PinStimuli> out;
    for (const auto& pin : function.inputs) {
        std::vector<std::string> others;
        for (const auto& input : function.inputs)
            if (input != pin)
                others.push_back(input);
        PinStimuli entry{pin, {}};
        for (const auto& levels : assignments(others)) {
            // one cycle first, so that the stored state is the one this state leaves
            Stimulus s;
            s.slots = {with(levels, pin, false), with(levels, pin, true), with(levels, pin, false),
                       with(levels, pin, true), with(levels, pin, false)};
            s.rise_slot = 3;
            s.fall_slot = 4;
            s.rise_state = s.fall_state = describe(levels);
            entry.stimuli.push_back(s);
        }
        out.push_back(entry);
    }
    return out;
}

}
