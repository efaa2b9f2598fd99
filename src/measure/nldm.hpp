#pragma once

#include <array>
#include <functional>
#include <string>
#include <vector>

#include "liberty/table.hpp"
#include "measure/arcs.hpp"
#include "measure/axis.hpp"

namespace settle::measure {

inline constexpr const char* table_names[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

// the four tables of an arc, in seconds, on one grid of slews (s) and loads (F)
struct ArcTables {
    Arc arc;
    liberty::Table cell_rise, cell_fall, rise_transition, fall_transition;  // empty for an edge the arc lacks
    std::array<std::vector<std::size_t>, 4> states;  // stimulus that set each entry, in the order above
    int rounds = 0;              // refinement rounds that added points
    int runs = 0;                // transients
    double worst_miss = 0;       // largest miss between grid points, as a share of its bound
    std::string worst_where;     // table and point of that miss
    bool passed = false;         // every check between grid points within half the arc bound
    std::string error;           // why the arc's tables are void, or empty
};

struct RefineLimits {
    double percent = 2.5;        // half of the arc bound
    double seconds = 1e-12;
    int rounds = 3;
};

// misses a between-point check: |table - direct| over the bound; above 1 is a miss
double miss_ratio(double table, double direct, const RefineLimits& limits);

// measures the arcs on the grid, checks each interval's centre in each axis and each cell's centre
// against a direct run, and adds midpoints where the table misses
// slews in seconds, loads in farads, one grid an arc
struct Axes {
    std::vector<double> slews, loads;
};
using Runner = std::function<std::vector<PointResult>(const std::vector<Point>&, const std::string& stage)>;
std::vector<ArcTables> measure_tables(const Bench& bench, const std::vector<Arc>& arcs, const std::vector<Axes>& axes,
                                      const RefineLimits& limits);
std::vector<ArcTables> measure_tables(const std::string& cell, const std::vector<Arc>& arcs, const std::vector<Axes>& axes,
                                      const RefineLimits& limits, const Runner& runner);

// the input capacitance of every input, farads: the most charge over swing of any state
struct PinCapacitance {
    std::string pin;
    double rise = 0, fall = 0;
    int runs = 0;
    std::string error;           // why the pin's values are void, or empty
};
std::vector<PinCapacitance> measure_capacitance(const Bench& bench, const std::vector<PinStimuli>& pins,
                                                double slew, double load);
std::vector<PinCapacitance> measure_capacitance(const std::string& cell, double vdd, const std::vector<PinStimuli>& pins,
                                                double slew, double load, const Runner& runner);

// the index of the largest value, NaN meaning a state that does not time the edge; Error when all are NaN
std::size_t slowest_of(const std::vector<double>& values);


}
