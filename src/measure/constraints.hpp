#pragma once

#include <cmath>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "liberty/table.hpp"
#include "measure/bench.hpp"
#include "measure/points.hpp"
#include "recognise/function.hpp"

namespace settle::measure {

// what a trial asks of the watched output once the timed edge has passed
enum class Criterion {
    clock_pushout,  // switches, no later than 10% past its delay from the timed edge with the data far away
    data_pushout,   // follows the moving data edge through the open latch, within 10% of its far delay
    still,          // stands still: output and storage nodes stay within 10% of the swing of their far run
};

std::string criterion_name(Criterion criterion);

// One side state of a constraint. The related pin's timed edge is at the start of slot `timed`; the moving
// edge is the constrained pin's change at the start of slot `moved`, placed `direction` times the offset from
// the timed edge's threshold crossing. Every other input switches half a slot early, as in the delay points.
struct ConstraintState {
    std::vector<Levels> slots;
    int timed = 0;
    int moved = 0;
    int direction = -1;           // -1: the moving edge precedes the timed edge, +1: it follows
    std::string state;            // e.g. "D=1 SCD=0 IQ=0", the other inputs and the stored value
    Criterion criterion = Criterion::still;
    int expected = 0;             // the output's level once the event is over
    std::map<std::string, int> storage;  // each storage net's level before the first edge, by the netlist
    std::vector<std::string> holding;    // the storage nets whose loops hold their level there, not the inputs
};

struct Constraint {
    std::string pin;              // constrained pin
    std::string related_pin;
    std::string timing_type;      // setup_rising, hold_falling, recovery_rising, removal_rising, min_pulse_width
    bool rise = true;             // rise_constraint: the constrained pin rises; min_pulse_width: a high pulse
    bool pulse = false;           // the related pin against itself: the offset is the pulse width
    std::string output;           // the output watched
    std::vector<ConstraintState> states;

    std::string name() const;     // "D CLK setup_rising rise"
};

// every setup, hold, recovery, removal and pulse width that the recognised function implies
std::vector<Constraint> constraints_of(const recognise::Function& function);

// A trial starts from the operating point with the inputs at their levels before the first of its two edges,
// so the stored value that the earlier slots leave is given to it: each state's storage levels at switch level
// on the bench's netlist, with every holding loop set to give the outputs that the function expects. A storage
// net left unknown is an Error.
void expect_storage(const Bench& bench, const recognise::Function& function, std::vector<Constraint>& constraints);


// one deck task: a bisection of one slew pair in one state, or the two trials of a check
struct Task {
    enum class Kind { bisect, check };
    Kind kind = Kind::bisect;
    std::size_t constraint = 0;
    std::size_t state = 0;
    double related_slew = 0;      // seconds
    double constrained_slew = 0;  // seconds; equal to related_slew for a pulse
    double seed = 0;              // bisect: centre of the first bracket
    double half_width = 0;        // bisect: half the first bracket, 0 for the limits' own
    bool confirm = false;         // bisect: a bracket about an earlier value; a low end that passes ends the task
    bool chained = false;         // bisect: seeded from the result of the task before it in its sequence
    bool pass_fail = false;       // bisect: the criterion without its 10% pushout or disturbance bound
    double plus = 0, minus = 0;   // check: offsets that must pass and fail
    bool upper = true, lower = true;  // check: whether the trial at plus, and at minus, is run
};

struct TaskResult {
    double value = std::nan("");  // bisect: the passing end of the last bracket, seconds
    double low = std::nan("");    // bisect: the failing end
    bool clamped = false;         // bisect: the narrowest full-swing pulse already passes
    bool below = false;           // bisect, confirm: the state lies below the bracket, and value is only a bound
    bool plus_passes = false;     // check
    bool minus_passes = false;
    int trials = 0;               // transients, the far run included
    std::string error;            // why the task's table is void, or empty
};

using TaskRunner = std::function<std::vector<TaskResult>(const std::vector<Task>&, const std::string& stage)>;

struct ConstraintLimits {
    double percent = 5;           // the own check's bound, b = max(percent of v, seconds)
    double seconds = 2e-12;
    int rounds = 3;
    double first_half_width = 50e-12;
    int doublings = 8;
    double resolution = 0.5e-12;
    double step_limit = 100e-12;  // the largest time step between edges
    int steps = 24;
    // The operating-point start saves only a quarter to a third of a flip-flop's constraint work and the early
    // end judges trials near the boundary before they settle, so full runs stay the default.
    bool operating_point = false;  // trials start from the operating point; false: from the preceding cycles
    bool early_end = false;        // trials end once decided; false: each runs its whole slot, as the far run does
    bool preface = true;          // with operating_point, every node starts where a run with preceding cycles left it
    double lead = 1e-9;           // from the start of a run to the earliest start of the constrained ramp
    double settle_band = 0.02;    // share of the supply within which a far run has settled
    double rail_band = 0.1;       // share of the supply within which a storage node starts at its rail
};

// the edges a circuit needs for the constraints' trials
std::size_t constraint_boundaries(const std::vector<Constraint>& constraints, const ConstraintLimits& limits);

// a check point of the own check that missed, with its bisected value
struct CheckMiss {
    double related_slew = 0, constrained_slew = 0;  // seconds
    double table = 0, direct = 0;                    // seconds
    int round = 0;
};

struct ConstraintTable {
    Constraint constraint;
    liberty::Table values;                 // seconds; index_1 related slews, index_2 constrained slews (none for a pulse)
    std::vector<std::size_t> states;       // the state that set each entry
    std::vector<bool> clamped;             // entries that are the narrowest full-swing pulse
    double pass_fail = std::nan("");       // at the middle slew pair, largest over states
    std::size_t pass_fail_state = 0;
    double pass_fail_related = 0, pass_fail_constrained = 0;
    int checked = 0;                       // check points, each in every state
    std::vector<CheckMiss> misses;         // every miss, in every round
    int rounds = 0;                        // rounds that added points
    int runs = 0;                          // transients
    bool passed = false;                   // every check point of the last round within its bound
    std::string error;                     // why the table is void, or empty
};

// the table's index: related slews by constrained slews (seconds), a pulse table's second axis empty
struct ConstraintAxes {
    std::vector<double> related, constrained;
};

// seeds, where given, hold each constraint's table from an earlier run (seconds, an empty table for none): its
// grid is taken over and its values centre the first brackets
std::vector<ConstraintTable> measure_constraints(const std::string& cell, const std::vector<Constraint>& constraints,
                                                 const std::vector<ConstraintAxes>& axes, const ConstraintLimits& limits,
                                                 const TaskRunner& runner,
                                                 const std::vector<liberty::Table>& seeds = {});
std::vector<ConstraintTable> measure_constraints(const Bench& bench, const recognise::Function& function,
                                                 const std::vector<Constraint>& constraints,
                                                 const std::vector<ConstraintAxes>& axes, double load,
                                                 const ConstraintLimits& limits,
                                                 const std::vector<liberty::Table>& seeds = {});

// the own check's bound at a constraint value
double check_bound(double value, const ConstraintLimits& limits);

// the offsets that must pass and fail for the table value to lie within the bound of the true constraint
std::pair<double, double> check_offsets(double value, const ConstraintLimits& limits);

// a point of the own check: the middle of an interval on a grid line, or the centre of a cell
struct CheckPoint {
    double related = 0, constrained = 0;
    int axis = 0;               // 1: the middle of a related interval, 2: of a constrained interval, 0: a cell's centre
    std::size_t i = 0, j = 0;   // the interval or cell, by its lower index on each axis
};

// every interval's middle on every grid line, and every cell's centre (sixteen in a 3 by 3 table); a table of one
// variable has its intervals' middles only
std::vector<CheckPoint> constraint_check_points(const liberty::Table& table);

// the index of the largest value; Error when the list is empty or holds a NaN
std::size_t largest_of(const std::vector<double>& values);

// the control lines of these tasks on the bench's circuit, filled into decks/constraint.sp
std::string constraint_control(const Bench& bench, const recognise::Function& function,
                               const std::vector<Constraint>& constraints, const std::vector<Task>& tasks, double load,
                               const ConstraintLimits& limits, const std::string& title);

// the same tasks as one deck for ngspice in batch mode, on a circuit just wide enough for them
std::string constraint_deck(const Bench& bench, const recognise::Function& function,
                            const std::vector<Constraint>& constraints, const std::vector<Task>& tasks, double load,
                            const ConstraintLimits& limits, const std::string& title);

// what the tasks printed; a task whose far run, bracket or starting levels failed carries the error, which
// voids its table (storage: the circuit's storage nets, to name the one at the wrong rail)
std::vector<TaskResult> task_results(const spice::Results& results, const std::vector<Task>& tasks,
                                     const std::vector<Constraint>& constraints,
                                     const std::vector<std::string>& storage = {});

}
