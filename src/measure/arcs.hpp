#pragma once

#include <string>
#include <vector>

#include "measure/points.hpp"
#include "recognise/function.hpp"

namespace settle::measure {

// input levels over time, with the slots where the timed output rises and falls (0: it does not)
struct Stimulus {
    std::vector<Levels> slots;
    int rise_slot = 0;
    int fall_slot = 0;
    std::string rise_state;  // side state of the rising output, e.g. "D=1 SCD=0 SCE=0"
    std::string fall_state;
};

struct Arc {
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string timing_sense;
    std::vector<Stimulus> stimuli;  // every side state that makes pin switch; the slowest is kept

    bool rises() const;  // some stimulus times a rising output
    bool falls() const;
};

// one transient of the stimulus; output is the timed and loaded pin, empty for a charge point
Point point_of(const Stimulus& stimulus, Point::Kind kind, const std::string& related, const std::string& output,
               double slew, double load);

// the delay arcs that the recognised function gives
std::vector<Arc> delay_arcs(const recognise::Function& function);

// the output's level by the recognised function after each half of every slot: entry 2k once the side inputs
// of slot k have moved, entry 2k + 1 once the related pin has; -1 where the stored value is not yet known.
// A clock edge in the same half as a data change is an Error, because its outcome depends on the order.
std::vector<int> expected_levels(const recognise::Function& function, const std::vector<Levels>& slots,
                                 const std::string& related, const std::string& output);

// for each input, the stimuli that raise and lower it once in every state of the other inputs
struct PinStimuli {
    std::string pin;
    std::vector<Stimulus> stimuli;
};
std::vector<PinStimuli> capacitance_stimuli(const recognise::Function& function);

}
