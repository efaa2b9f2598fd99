#include "measure/metastability.hpp"

#include "measure/metastability_steps.hpp"
#include "measure/model.hpp"

namespace settle::measure {

LoopStimulus loop_stimulus(const recognise::Function& function, LoopRole role)
{
    Model model(function);
    LoopStimulus out;
    out.flip_flop = function.group == recognise::Group::ff;
    out.slave = role == LoopRole::slave;
    if (out.slave && !out.flip_flop)
        throw Error(function.cell + ": a " + (function.group == recognise::Group::latch ? "latch" : "clock gate")
                    + " has one storage loop and no slave loop to measure");
    std::size_t index = out.slave ? 1 : 0;
    if (function.loops.size() <= index || function.loops[index].nets.size() < 2)
        throw Error(function.cell + ": no " + (out.slave ? "slave" : "closing") + " loop with two storage nodes");
    const auto& loop = function.loops[index];

    // A latch, a clock gate and a slave are timed at half the supply, with no undisturbed clock-to-output delay.
    // A slave's output follows the master while the clock is high, and on dfxtp_1 after a rising D it crosses
    // about 342 ps after the closing edge at every offset from 1e-15 s inwards, with the nodes 0.015 V apart.
    out.output_delay = out.flip_flop && !out.slave;
    out.open_level = out.output_delay ? !model.capturing_level() : model.capturing_level();
    if (out.slave && loop.holds_when_clock_high == out.open_level)
        throw Error(function.cell + ": the second loop holds while " + function.clock + " is "
                    + (out.open_level ? "high" : "low") + ", where the slave must pass the master's value");
    out.nodes = {"x0." + loop.nets[0], "x0." + loop.nets[1]};

    // the data pin, with the other data pins at levels that pass it to the loop
    bool found = false;
    for (const auto& pin : model.data()) {
        std::vector<std::string> others;
        for (const auto& other : model.data())
            if (other != pin)
                others.push_back(other);
        for (const auto& levels : assignments(others)) {
            Levels all = merged(model.rest(), levels);
            bool passes = true;
            for (int value = 0; value < 2 && passes; ++value)
                for (int state = 0; state < 2 && passes; ++state)
                    passes = model.next(with(all, pin, value), state) == value;
            if (passes) {
                out.data = pin;
                out.side = all;
                found = true;
                break;
            }
        }
        if (found)
            break;
    }
    if (!found)
        throw Error(function.cell + ": no data input passes straight to the loop");

    // the output that shows the captured value, and the side on which it crosses after the edge
    Levels closed = with(with(out.side, function.clock, !out.open_level), out.data, 0);
    for (const auto& pin : function.outputs)
        if (model.output(pin, closed, 0) != model.output(pin, closed, 1)) {
            out.output = pin;
            break;
        }
    if (out.output.empty())
        throw Error(function.cell + ": no output shows the stored value");
    for (int edge = 0; edge < 2; ++edge) {
        int old_value = edge == fit::falling, new_value = !old_value;
        Levels after = with(with(out.side, function.clock, !out.open_level), out.data, new_value);
        Levels before = with(with(out.side, function.clock, out.open_level), out.data, new_value);
        int early = model.output(out.output, after, new_value);
        int late = model.output(out.output, after, old_value);
        int ahead = model.output(out.output, before, out.flip_flop ? old_value : new_value);
        if (early < 0 || late < 0 || ahead < 0 || early == late)
            throw Error(function.cell + ": " + out.output + " does not tell the captured value apart");
        out.early_high[edge] = early == 1;
        out.output_sign[edge] = early != ahead ? +1 : -1;
    }
    return out;
}

MetastabilityResult measure_metastability(const Bench& bench, const Bench& reference,
                                          const recognise::Function& function, const LoopConditions& conditions,
                                          const MetastabilityLimits& limits, LoopRole role)
{
    MetastabilityResult result;
    result.cell = bench.cell;
    result.stimulus = loop_stimulus(function, role);
    result.conditions = conditions;
    LoopEdges loop = loop_edges(bench, reference, result.stimulus, conditions);

    // balance, floor pairs and the sweep inside the validity window on the characteriser's netlist
    balance_edges(result, loop.edges, limits);
    repeat_balance(result, loop.edges, limits);

    // fit at two of every three resolution times
    auto unseen_times = resolution_times(result);
    fit_sweep(result);

    // playback on the reference netlist, with the balance of the edge with the larger T0 at the largest load;
    // the repeat's points on the characteriser's netlist and the second balance on the reference netlist run in
    // the same batch
    ByEdge unseen_deltas;
    auto jobs = playback_jobs(result, loop.replays, limits, unseen_deltas);
    std::size_t checks = jobs.size();
    for (const auto& e : loop.edges)
        jobs.push_back(repeat_points_job(result, e, limits));
    for (const auto& replay : loop.replays)
        jobs.push_back(second_balance_job(result, replay, limits));
    const Edge& heavy = loop.heavy[result.envelope.t0_edge];
    jobs.push_back(largest_load_job(heavy, conditions, limits));
    auto outcomes = spice::run(jobs, reference.pool);
    bool divergence_straddles = read_playback(result, reference, loop.replays, unseen_deltas, outcomes);
    for (int edge = 0; edge < 2; ++edge) {
        read_repeat_points(result, loop.edges, edge, outcomes[checks + edge]);
        read_second_balance(result, edge, outcomes[checks + 2 + edge]);
    }
    read_largest_load(result, heavy, outcomes.back());

    // window edges at the unseen resolution times, and at the load check's time on both loads
    auto searches = unseen_searches(result, unseen_times);
    std::size_t unseen_count = searches.size();
    add_load_searches(result, searches);
    search_windows(result, reference, loop, searches, limits);
    unseen_widths(result, searches, unseen_count);
    load_widths(result, searches, unseen_count);
    search_notes(result, searches);
    if (!divergence_straddles)
        result.notes.push_back("the divergence pair settled alike on the reference netlist");
    judge(result);
    return result;
}

}
