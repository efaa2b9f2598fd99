#pragma once

#include <array>
#include <string>
#include <vector>

#include "fit/metastability.hpp"
#include "measure/bench.hpp"
#include "measure/points.hpp"
#include "recognise/function.hpp"

namespace settle::measure {

// which loop of a flip-flop is measured: the master closes on the sampling edge, the slave on the clock's
// other edge
enum class LoopRole { master, slave };

// how the closing loop of a cell is driven and watched
struct LoopStimulus {
    std::string data;                   // the pin whose edge is moved
    std::string output;                 // the output that shows the captured value
    std::array<std::string, 2> nodes;   // the loop's storage nodes, as the instance sees them
    Levels side;                        // every other input, at levels that pass the data to the loop
    bool open_level = false;            // clock level at which the loop follows the data
    bool flip_flop = false;             // a preceding capture sets the old value at the output
    bool output_delay = true;           // false for a latch or a slave, whose output follows its input while open
    bool slave = false;                 // the opening clock edge moves, with the data far ahead of it
    std::array<bool, 2> early_high{};   // by data edge: the early side leaves the output high
    std::array<int, 2> output_sign{};   // by data edge: +1 when the output crosses on the early side
};

// the stimulus of a flip-flop's master or slave loop, or of the one loop of a latch or clock gate; an input or
// output that cannot show it, or a slave asked of a cell with one loop, is an Error
LoopStimulus loop_stimulus(const recognise::Function& function, LoopRole role = LoopRole::master);

// the limits of the search, with the plan's counts
struct MetastabilityLimits {
    int steps = 40;                      // bisection steps from the starting bracket
    // starting bracket of the offset, 400 ps; no bisection step lands on zero, where the data and clock
    // ramps of equal slew would put two breakpoints a rounding error apart and stall the time step
    double low = -99.7e-12;
    double high = 300.3e-12;
    int first_doublings = 3;             // of the starting bracket, whose ends must then settle apart
    int doublings = 24;                  // doublings outwards of the repeat's bracket while its ends agree
    double largest_step = 5e-12;
    double perturbed_step = 4.5e-12;     // the repeat's largest step
    double first_delta = 1e-12;          // the floor pairs, by decades
    int decades = 14;
    double repeat_span = 1000;           // the repeat starts this many floors either side
    int secant_rounds = 10;
    double secant_tolerance = 0.3e-12;   // a window edge is found when t_r is this close
    double stall_tolerance = 1e-12;      // or this close once the search no longer moves
};

// the slews, loads and times of one loop's runs
struct LoopConditions {
    double related_slew = 0;             // the clock's, seconds
    double constrained_slew = 0;         // the data's
    double load = 0;                     // farads, the sweep's
    double largest_load = 0;             // the load check's
};

struct EdgeResult {
    double balance = 0;                  // offset of the data edge (a slave's opening clock edge)
                                         // before the closing edge, seconds
    double bracket = 0;
    int steps = 0;
    double undisturbed = 0;              // clock-to-output delay with the data far ahead, 0 for a latch or a slave
    std::vector<fit::Pair> pairs;        // floor pairs, by decades
    std::vector<double> levels;          // storage-node difference at the output threshold, by pair
    double level = 0;                    // the level at which every run is timed
    fit::Floor floor;
    double repeat = 0;                   // balance of the repeat with the perturbed step
    bool repeat_found = false;
    std::vector<double> window;          // distances inside the validity window
    double reference_undisturbed = 0;
    // a latch's or clock gate's delay from the storage-node level to the output's crossing at the sweep's load,
    // on the output side of the pair nearest the window; 0 for a flip-flop, whose level is its output's
    double output_stage = 0;
    double second_balance = 0;           // bisected again on the reference netlist with the playback's step
    bool second_found = false;
};

// a sweep point run again with the perturbed step, from that step's own balance
struct RepeatPoint {
    int edge = fit::rising, side = fit::early;
    double distance = 0;
    double first = 0, repeat = 0;        // t_r of the sweep and of the repeat, NaN where it settled otherwise
};

// the output's crossing at an unseen offset in the playback, from the closing edge, with the storage-node
// difference at that moment; -1 where the output does not cross after the closing edge
struct OutputPoint {
    int edge = fit::rising, side = fit::early;
    double distance = 0;
    double crossing = -1, difference = -1;
    double time = 0;                     // t_r at the output, set by judge: less the undisturbed delay or the output stage
    bool grows = false;                  // set by judge: the crossing still grows with the logarithm
};

struct MetastabilityResult {
    std::string cell;
    LoopStimulus stimulus;
    LoopConditions conditions;
    std::array<EdgeResult, 2> edges;
    std::array<fit::TauFit, 2> fits;         // each data edge's own fit, by edge
    std::array<double, 2> t0{};              // each edge's T0 with its own tau
    fit::Envelope envelope;                  // the larger tau with the larger T0, which the Liberty carries
    std::vector<fit::Resolution> sweep;      // the points shown to the fit
    std::vector<fit::Resolution> unseen;     // direct runs at the unseen offsets, reference netlist
    std::vector<std::pair<int, double>> fit_times;  // (edge, t_r) of the T0 fit
    std::vector<std::array<double, 4>> widths;  // edge, t_r, predicted, direct
    fit::Worst offsets_check, widths_check;
    double divergence_tau = 0;
    bool taus_pass = false;
    bool residuals_pass = false;
    std::vector<RepeatPoint> repeats;        // three of the sweep's distances, both sides, each edge
    std::vector<OutputPoint> outputs;        // each unseen offset, timed at the output
    fit::Worst repeat_check, second_check, output_check;
    double load_time = 0;                    // the load check's t_r, on the edge with the larger T0
    double large_load_balance = 0;
    double large_load_undisturbed = 0;       // a flip-flop's undisturbed delay at the largest load, 0 for a latch
    double large_load_level = 0;             // the level at the largest load, taken afresh for a flip-flop
    double small_load_width = 0, large_load_width = 0;
    bool load_pass = false;
    int runs = 0;
    std::vector<std::string> notes;          // playback points that could not be measured, and why
    bool gates_pass() const;                 // unseen offsets, widths, divergence tau, load, the repeat,
                                             // the second balance and the output's timing
    bool passed() const;                     // and the fit residuals
};

// fit, T0 and the gates again from the measured points alone
void judge(MetastabilityResult& result);

// the result as .meta lines, and back; a garbled or missing line is an Error
std::string metastability_lines(const MetastabilityResult& result);
MetastabilityResult read_metastability(const std::string& text, const std::string& source);

// balance, floor, sweep and fit on the characteriser's netlist, then playback on the reference netlist
MetastabilityResult measure_metastability(const Bench& bench, const Bench& reference,
                                          const recognise::Function& function, const LoopConditions& conditions,
                                          const MetastabilityLimits& limits = {}, LoopRole role = LoopRole::master);

}
