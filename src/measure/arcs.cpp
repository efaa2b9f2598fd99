#include "measure/arcs.hpp"

#include <algorithm>

#include "recognise/logic.hpp"

namespace settle::measure {

namespace {

// every assignment of pins, in counting order with the first pin as the lowest bit
std::vector<Levels> assignments(const std::vector<std::string>& pins)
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

Levels with(Levels levels, const std::string& pin, bool level)
{
    levels[pin] = level;
    return levels;
}

std::string describe(const Levels& levels)
{
    std::string text;
    for (const auto& [pin, level] : levels)
        text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    return text.empty() ? "-" : text;
}

std::vector<std::string> others(const recognise::Function& function, const std::string& pin)
{
    std::vector<std::string> out;
    for (const auto& input : function.inputs)
        if (input != pin)
            out.push_back(input);
    return out;
}

// the output is the stored value, or its complement
bool inverted(const recognise::Function& function, const std::string& output)
{
    const std::string& state = function.output_function.at(output);
    if (state == "IQ")
        return false;
    if (state == "IQ_N")
        return true;
    throw Error(function.cell + ": output " + output + " has function " + state + ", which the arcs do not support");
}

// pairs every rising side state with a falling one, so that each is measured at least once
template <typename Make>
std::vector<Stimulus> pair_up(const std::vector<Levels>& rising, const std::vector<Levels>& falling, Make make)
{
    std::vector<Stimulus> out;
    std::size_t count = std::max(rising.size(), falling.size());
    for (std::size_t index = 0; index < count; ++index)
        out.push_back(make(rising[index % rising.size()], falling[index % falling.size()]));
    return out;
}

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

std::vector<Arc> delay_arcs(const recognise::Function& function)
{
    auto state = logic::Expression::parse(function.next_state);
    auto side_pins = others(function, function.clock);
    bool high = function.clock_active_high;
    std::vector<Arc> arcs;

    // stored value 1 and 0
    std::vector<Levels> ones, zeros;
    for (const auto& levels : assignments(side_pins))
        (state.eval(levels) ? ones : zeros).push_back(levels);
    if (ones.empty() || zeros.empty())
        throw Error(function.cell + ": next state " + function.next_state + " is constant");

    for (const auto& output : function.outputs) {
        bool invert = inverted(function, output);
        const auto& rising = invert ? zeros : ones;
        const auto& falling = invert ? ones : zeros;

        Arc clocked;
        clocked.pin = output;
        clocked.related_pin = function.clock;
        clocked.timing_type = high ? "rising_edge" : "falling_edge";
        clocked.timing_sense = "non_unate";
        const std::string& clock = function.clock;
        if (function.group == recognise::Group::ff) {
            // capture the falling state, then the rising one, then the falling one again
            clocked.stimuli = pair_up(rising, falling, [&](const Levels& up, const Levels& down) {
                Stimulus s;
                s.slots = {with(down, clock, !high), with(down, clock, high), with(up, clock, !high),
                           with(up, clock, high),    with(down, clock, !high), with(down, clock, high)};
                s.rise_slot = 3;
                s.fall_slot = 5;
                s.label = describe(up) + " / " + describe(down);
                return s;
            });
        } else if (function.group == recognise::Group::latch) {
            // set the latch open, close it, move the data while closed, open it
            clocked.stimuli = pair_up(rising, falling, [&](const Levels& up, const Levels& down) {
                Stimulus s;
                s.slots = {with(down, clock, high), with(down, clock, !high), with(up, clock, high),
                           with(up, clock, !high),  with(down, clock, high)};
                s.rise_slot = 2;
                s.fall_slot = 4;
                s.label = describe(up) + " / " + describe(down);
                return s;
            });
        } else {
            throw Error(function.cell + ": the clock gate's arcs are not built yet");
        }
        arcs.push_back(clocked);

        if (function.group != recognise::Group::latch)
            continue;

        // transparent latch: data to output
        for (const auto& data : side_pins) {
            auto rest = others(function, function.clock);
            rest.erase(std::find(rest.begin(), rest.end(), data));
            bool positive = false, negative = false;
            std::vector<Levels> sensitive;
            for (auto levels : assignments(rest)) {
                bool low = state.eval(with(levels, data, false));
                bool hi = state.eval(with(levels, data, true));
                if (low == hi)
                    continue;
                (hi ? positive : negative) = true;
                sensitive.push_back(levels);
            }
            if (sensitive.empty())
                continue;
            Arc through;
            through.pin = output;
            through.related_pin = data;
            through.timing_type = "combinational";
            if (positive && negative)
                throw Error(function.cell + ": " + data + " to " + output + " is not unate, which is not built yet");
            bool rises_with_data = positive != invert;
            through.timing_sense = positive != invert ? "positive_unate" : "negative_unate";
            for (const auto& levels : sensitive) {
                Levels open = with(levels, clock, high);
                Stimulus s;
                s.slots = {with(open, data, !rises_with_data), with(open, data, rises_with_data),
                           with(open, data, !rises_with_data)};
                s.rise_slot = 1;
                s.fall_slot = 2;
                s.label = describe(levels);
                through.stimuli.push_back(s);
            }
            arcs.push_back(through);
        }
    }
    return arcs;
}

std::vector<PinStimuli> capacitance_stimuli(const recognise::Function& function)
{
    std::vector<PinStimuli> out;
    for (const auto& pin : function.inputs) {
        PinStimuli entry{pin, {}};
        for (const auto& levels : assignments(others(function, pin))) {
            // one cycle first, so that the stored state is the one this state leaves
            Stimulus s;
            s.slots = {with(levels, pin, false), with(levels, pin, true), with(levels, pin, false),
                       with(levels, pin, true), with(levels, pin, false)};
            s.rise_slot = 3;
            s.fall_slot = 4;
            s.label = describe(levels);
            entry.stimuli.push_back(s);
        }
        out.push_back(entry);
    }
    return out;
}

}
