#pragma once

#include <cmath>
#include <map>
#include <string>
#include <vector>

#include "measure/bench.hpp"

namespace settle::measure {

// the input levels of one time slot
using Levels = std::map<std::string, bool>;

// One transient. Time is cut into slots of equal length. The related pin switches at slot starts with
// the ramp of slew; the other inputs switch half a slot earlier with a fixed ramp.
struct Point {
    enum class Kind { delay, charge };
    Kind kind = Kind::delay;
    std::string related;
    std::string output;               // delay: the output that is timed and loaded
    double slew = 0;                  // seconds
    double load = 0;                  // farads
    std::vector<Levels> slots;
    int rise_slot = 0;                // delay: output rises at this slot start, 0 for none; charge: related pin rises
    int fall_slot = 0;
};

// an edge that the point does not time stays NaN
struct PointResult {
    double cell_rise = std::nan(""), cell_fall = std::nan("");              // seconds
    double rise_transition = std::nan(""), fall_transition = std::nan("");  // seconds, after the derate
    double rise_charge = 0, fall_charge = 0;         // coulombs drawn from the related pin's source
};

// the deck for these points, filled into decks/points.sp
std::string points_deck(const Bench& bench, const std::vector<Point>& points, const std::string& title);

// reads what points_deck printed
std::vector<PointResult> point_results(const spice::Results& results, const std::vector<Point>& points);

// runs the points over the bench's workers, a share of the points a deck, in at most decks decks
std::vector<PointResult> run_points(const Bench& bench, const std::vector<Point>& points, const std::string& stage,
                                    std::size_t decks = 0);

// the slot length for a slew and load
double slot_length(const Bench& bench, double slew, double load);

}
