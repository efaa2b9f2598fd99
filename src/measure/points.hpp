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
    std::string table;                // the table the point belongs to, which a failure voids
};

// an edge that the point does not time stays NaN
struct PointResult {
    double cell_rise = std::nan(""), cell_fall = std::nan("");              // seconds
    double rise_transition = std::nan(""), fall_transition = std::nan("");  // seconds, after the derate
    double rise_charge = 0, fall_charge = 0;         // coulombs drawn from the related pin's source
    std::string error;                               // why the point's table is void, or empty
};

// the control lines for these points on the bench's circuit, filled into decks/points.sp
std::string points_control(const Bench& bench, const std::vector<Point>& points, const std::string& title);

// the same points as one deck for ngspice in batch mode, on a circuit just wide enough for them
std::string points_deck(const Bench& bench, const std::vector<Point>& points, const std::string& title);

// the edges a circuit needs for these slots
std::size_t boundaries_of(const std::vector<Levels>& slots);

// reads what points_deck printed
std::vector<PointResult> point_results(const spice::Results& results, const std::vector<Point>& points);

// runs the points on the bench's sessions, each table's points shared over at most `shares` session tables
// (0: one a worker); a failure voids the points of its session table, whose results then hold the error
std::vector<PointResult> run_points(const Bench& bench, const std::vector<Point>& points, const std::string& stage,
                                    std::size_t shares = 0);

// the slot length for a slew and load
double slot_length(const Bench& bench, double slew, double load);

}
