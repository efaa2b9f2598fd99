#pragma once

#include <array>
#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "measure/metastability.hpp"
#include "spice/pool.hpp"

namespace settle::measure {

// every digit of a double, for offsets that differ in their fifteenth digit
std::string precise(double value);
std::string precise_vector(const std::string& name, const std::vector<double>& values);

inline std::string edge_word(int edge) { return edge == fit::rising ? "rise" : "fall"; }
inline std::string side_word(int side) { return side == fit::early ? "early" : "late"; }

inline std::string stage_title(const Bench& bench, const std::string& stage)
{
    return bench.cell + " " + bench.corner.name + " " + stage;
}

// values of each data edge
using ByEdge = std::array<std::vector<double>, 2>;

inline double middle_of(const Bench& bench) { return 0.5 * bench.corner.vdd; }

struct Timeline {
    double clock_ramp = 0, data_ramp = 0;
    double clock_fraction = 0, data_fraction = 0;  // of the ramp, where it crosses the input threshold
    double opening_fraction = 0;                   // of the opening clock edge, which a slave's runs move
    double capture = 0, release = 0;               // preceding capture of a flip-flop, ramp starts
    double data_start = 0;                         // a slave's data ramp, fixed ahead of every opening edge
    double close = 0;                              // threshold crossing of the closing edge
    double far = 0;                                // offset of the undisturbed run
    double stop = 0;
};

struct Edge {
    const Bench& bench;
    const LoopStimulus& stimulus;
    const LoopConditions& conditions;
    int edge;
    Timeline time;
};

// each data edge on the characteriser's netlist, on the reference netlist, and on the reference at the largest load
struct LoopEdges {
    std::vector<Edge> edges, replays, heavy;
};

LoopEdges loop_edges(const Bench& bench, const Bench& reference, const LoopStimulus& stimulus,
                     const LoopConditions& conditions);

std::string deck_of(const Edge& e, const std::string& control_name, const std::map<std::string, std::string>& control,
                    const std::string& vectors, double largest, const std::string& title, bool write,
                    double level = -1);

// the keys of decks/balance.sp: a bracket, how far it may widen, and when the bisection stops
std::map<std::string, std::string> balance_control(const Edge& e, const std::string& low, const std::string& high,
                                                   int doublings, int steps, double resolution, double relative,
                                                   const std::string& origin);

// the starting bracket of the first balance and of the one at the largest load
std::map<std::string, std::string> starting_bracket(const Edge& e, const MetastabilityLimits& limits);

// a job of decks/balance.sp with its floor pairs; a repeat runs none and is given a lone zero as deltas
spice::Job balance_job(const Edge& e, const std::string& stage, const std::map<std::string, std::string>& control,
                       double load, std::size_t pairs, const std::vector<double>& deltas, double largest,
                       double level = -1);

// the level at which the runs of a loop are timed when it is fixed ahead: half the supply for a latch and a clock
// gate, whose storage-node difference no load moves, and -1 for a flip-flop, whose pair nearest the window sets it
double fixed_level(const Edge& e);

// a latch's or clock gate's storage nodes must end at least the level apart in a settled run, or no run can be
// timed at it; an Error names the nodes, the difference and the deck
void require_level_reached(const Edge& e, double difference, double level, const std::string& deck);

// a job of decks/resolution.sp: pairs at balance plus and minus each delta, timed at the level
spice::Job pairs_job(const Edge& e, const std::string& stage, double balance, const std::vector<double>& deltas,
                     double load, double level, double largest);

// the output side's delay, and the other side's on the storage nodes, less the undisturbed delay
struct PairTimes {
    fit::Pair pair;
    double level = 0;  // storage-node difference at which the pair is timed
    // by side, early then late: the output's crossing after the closing edge (-1 where it does not cross back)
    // and the storage-node difference at that crossing
    std::array<double, 2> out{-1, -1}, difference{-1, -1};
};

std::vector<PairTimes> read_pairs(const spice::Results& results, const Edge& e, const std::vector<double>& deltas,
                                  double undisturbed);

// one single run of the playback deck
struct Single {
    double offset = 0;
    double load = 0;
    double level = -1;  // storage-node difference to time, -1 to time the output
    int write = 0;
};

struct SingleResult {
    double final = 0, out = -1, level = -1;
};

std::vector<SingleResult> read_singles(const spice::Results& results, std::size_t count);
std::string singles_vectors(const std::vector<Single>& runs, double load);

// a task of the secant search for one window edge
struct EdgeSearch {
    int edge = 0, side = 0;
    double target = 0;   // t_r
    double load = 0;
    double undisturbed = 0;
    double balance = 0;
    double level = -1;   // storage-node difference at which the runs are timed
    std::vector<double> distances, times;
    bool done = false, failed = false;
    std::string reason;
    double found = 0;
};

EdgeSearch search_of(int edge, int side, double target, double load, double undisturbed, double balance, double level);

// balance, undisturbed delay and floor pairs of both data edges
void balance_edges(MetastabilityResult& result, const std::vector<Edge>& edges, const MetastabilityLimits& limits);

// the balance checks: the repeat's balance with a perturbed step, three sweep distances from it with that step,
// and a second bisection on the reference netlist with the playback's step
void repeat_balance(MetastabilityResult& result, const std::vector<Edge>& edges, const MetastabilityLimits& limits);
spice::Job repeat_points_job(MetastabilityResult& result, const Edge& e, const MetastabilityLimits& limits);
void read_repeat_points(MetastabilityResult& result, const std::vector<Edge>& edges, int edge,
                        const spice::Outcome& outcome);
spice::Job second_balance_job(const MetastabilityResult& result, const Edge& replay, const MetastabilityLimits& limits);
void read_second_balance(MetastabilityResult& result, int edge, const spice::Outcome& outcome);

// the floor pairs inside the validity window, as sweep points
void sweep_window(MetastabilityResult& result, int edge, double after_crossing);

// the edge's sweep points again from its pairs inside its window
void sweep_points(MetastabilityResult& result, int edge);

// a flip-flop's window pairs timed again at the median storage-node difference at the output's crossing over
// them, the level at which every later run is timed
void retime_window(MetastabilityResult& result, const std::vector<Edge>& edges,
                   const std::array<std::vector<PairTimes>, 2>& pairs, const MetastabilityLimits& limits);

// the fit's resolution times of each edge into the result, and the unseen ones returned
ByEdge resolution_times(MetastabilityResult& result);

// one tau over both edges and sides, then T0 of each edge from the sweep's widths at the resolution times
// shown to the fit
void fit_sweep(MetastabilityResult& result);

// playback on the reference netlist: undisturbed delay, divergence pair and unseen offsets of each edge
std::vector<spice::Job> playback_jobs(const MetastabilityResult& result, const std::vector<Edge>& replays,
                                      const MetastabilityLimits& limits, ByEdge& unseen_deltas);
bool read_playback(MetastabilityResult& result, const Bench& reference, const std::vector<Edge>& replays,
                   const ByEdge& unseen_deltas, const std::vector<spice::Outcome>& outcomes);

// the load check: the balance at the largest load, and the window's width at one time on both loads
spice::Job largest_load_job(const Edge& heavy, const LoopConditions& conditions, const MetastabilityLimits& limits);
void read_largest_load(MetastabilityResult& result, const Edge& heavy, const spice::Outcome& outcome);
void add_load_searches(MetastabilityResult& result, std::vector<EdgeSearch>& searches);
void load_widths(MetastabilityResult& result, const std::vector<EdgeSearch>& searches, std::size_t first);

// window edges by secant search, with the widths they give at the unseen resolution times
std::vector<EdgeSearch> unseen_searches(const MetastabilityResult& result,
                                        const ByEdge& unseen_times);
void search_windows(MetastabilityResult& result, const Bench& reference, const LoopEdges& loop,
                    std::vector<EdgeSearch>& searches, const MetastabilityLimits& limits);
void unseen_widths(MetastabilityResult& result, const std::vector<EdgeSearch>& searches, std::size_t count);
void search_notes(MetastabilityResult& result, const std::vector<EdgeSearch>& searches);

}
