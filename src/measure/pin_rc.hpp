#pragma once

#include <functional>
#include <string>
#include <vector>

#include "liberty/ast.hpp"
#include "measure/arcs.hpp"
#include "measure/bench.hpp"
#include "spice/results.hpp"

namespace settle::measure {

// a fast step through a fixed resistor, timed to the pin's crossing of its input threshold
struct PinRcSetup {
    double resistor = 20e3;        // ohms
    double calibration = 2e-15;    // farads, the linear capacitor timed beside the pin
    double step = 1e-12;           // seconds, rail to rail
    double slot = 2e-9;
    double largest_step = 1e-12;   // the transient's largest time step
};

// one transient: pin raised and lowered after a preset cycle, in one state of the other inputs
struct RcPoint {
    std::string pin;
    Stimulus stimulus;
};

// from the step's crossing to the pin's and to the calibration capacitor's, seconds
struct RcDelays {
    double pin_rise = 0, pin_fall = 0;
    double calibration_rise = 0, calibration_fall = 0;
};

std::string pin_rc_deck(const Bench& bench, const std::vector<RcPoint>& points, const PinRcSetup& setup,
                        const std::string& title);

// reads what pin_rc_deck printed; a missing line or a delay of zero or less is an Error naming the deck
std::vector<RcDelays> pin_rc_results(const spice::Results& results, std::size_t count);

// the linear capacitor that the same resistor charges in the pin's time
double equivalent_capacitance(double pin_delay, double calibration_delay, double calibration);

struct PinRc {
    std::string pin;
    double rise = 0, fall = 0;          // farads, the largest of any state
    std::string rise_state, fall_state; // the state that gave it
    int runs = 0;
};

using RcRunner = std::function<std::vector<RcDelays>(const std::vector<RcPoint>&)>;

// every pin in every state of capacitance_stimuli, the points shared over the bench's workers
std::vector<PinRc> measure_pin_rc(const Bench& bench, const std::vector<PinStimuli>& pins, const PinRcSetup& setup);
std::vector<PinRc> measure_pin_rc(const std::string& cell, const std::vector<PinStimuli>& pins, double calibration,
                                  const RcRunner& runner);

// written over second must lie within [1 / bound, bound]
constexpr double capacitance_bound = 1.4;

bool within_bound(double ratio, double bound);

struct CapacitanceCheck {
    std::string pin;
    std::string edge;               // rise or fall
    double written = 0, second = 0; // farads
    double ratio = 0;               // written / second
    bool passed = false;
};

// the cell's rise_capacitance and fall_capacitance against the second values, pin by pin;
// a cell or pin that is missing, or a capacitance that is missing or garbled, is an Error naming source
std::vector<CapacitanceCheck> compare_capacitance(const liberty::Group& library, const std::string& cell,
                                                  const std::vector<PinRc>& second, double bound,
                                                  const std::string& source);

// the written edges must differ in the second's sense wherever the second's larger edge exceeds its smaller
// one by more than this (dfxtp_1 CLK 1.089, D 1.015)
constexpr double sense_threshold = 1.03;

struct SenseCheck {
    std::string pin;
    double written = 0, second = 0;  // rise over fall
    bool judged = false;             // the second's edges lie further apart than the threshold
    bool passed = false;
};

// rise against fall of each pin, from the checks of compare_capacitance; a pin without exactly one rise and
// one fall, or with a value that is not a positive number, is an Error
std::vector<SenseCheck> compare_sense(const std::vector<CapacitanceCheck>& checks, double threshold);

}
