#pragma once

#include <string>
#include <vector>

#include "measure/points.hpp"
#include "recognise/function.hpp"

namespace settle::measure {

// input levels over time, with the slots where the timed output rises and falls
struct Stimulus {
    std::vector<Levels> slots;
    int rise_slot = 0;
    int fall_slot = 0;
    std::string label;  // the side state, e.g. "D=1 / D=0"
};

struct Arc {
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string timing_sense;
    std::vector<Stimulus> stimuli;  // every side state that makes pin switch; the slowest is kept
};

// one transient of the stimulus; output is the timed and loaded pin, empty for a charge point
Point point_of(const Stimulus& stimulus, Point::Kind kind, const std::string& related, const std::string& output,
               double slew, double load);

// the delay arcs that the recognised function gives
std::vector<Arc> delay_arcs(const recognise::Function& function);

// for each input, the stimuli that raise and lower it once in every state of the other inputs
struct PinStimuli {
    std::string pin;
    std::vector<Stimulus> stimuli;
};
std::vector<PinStimuli> capacitance_stimuli(const recognise::Function& function);

}
