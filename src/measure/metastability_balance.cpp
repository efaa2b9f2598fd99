#include "measure/metastability_steps.hpp"

#include <algorithm>
#include <cmath>

#include "fit/median.hpp"
#include "spice/deck.hpp"

namespace settle::measure {

namespace {

std::vector<double> decades(double first, int count)
{
    std::vector<double> out;
    for (int k = 0; k < count; ++k)
        out.push_back(first * std::pow(10.0, -k));
    return out;
}

// from the level to the output's crossing on the side of the pair where the output crosses after the closing
// edge, which must be one side alone and show the level as well; the pair is the sweep's nearest to the balance,
// whose output crosses once the loop resolves and not while the closing clock edge still drives it, as
// dlclkp_1's GCLK does after a falling GATE at 1 ps from the balance (409 ps, at a difference of 0.23 V)
double output_stage(const PairTimes& pair, const Edge& e, const std::string& deck)
{
    std::string where = e.bench.cell + ": the pair at " + spice::number(pair.pair.delta) + " s on the "
                        + edge_word(e.edge) + " data edge";
    bool early_crosses = pair.out[0] > 0, late_crosses = pair.out[1] > 0;
    if (early_crosses == late_crosses)
        throw Error(where + (early_crosses ? " shows an output crossing on both sides" : " shows no output crossing")
                    + ", so the output stage cannot be timed, in " + deck);
    int side = early_crosses ? 0 : 1;
    double level_time = side == 0 ? pair.pair.early : pair.pair.late;
    if (!pair.pair.opposite || !(level_time > 0))
        throw Error(where + " does not reach the storage-node level on its " + side_word(side ? fit::late : fit::early)
                    + " side, so the output stage cannot be timed, in " + deck);
    return pair.out[side] - level_time;
}

}

void balance_edges(MetastabilityResult& result, const std::vector<Edge>& edges, const MetastabilityLimits& limits)
{
    const Bench& bench = edges.front().bench;
    const auto& s = result.stimulus;
    const auto& conditions = result.conditions;
    std::vector<double> deltas = decades(limits.first_delta, limits.decades);
    std::vector<spice::Job> jobs;
    for (const auto& e : edges)
        jobs.push_back(balance_job(e, "balance_" + edge_word(e.edge), starting_bracket(e, limits), conditions.load,
                                   deltas.size(), deltas, limits.largest_step, fixed_level(e)));
    auto outcomes = spice::run(jobs, bench.pool);
    std::array<std::vector<PairTimes>, 2> all_pairs;
    for (int edge = 0; edge < 2; ++edge) {
        const auto& r = outcomes[edge].results;
        auto& er = result.edges[edge];
        if (r.get("ends_agree") != 0)
            throw Error(bench.cell + ": the ends of the starting bracket settle alike on the " + edge_word(edge)
                        + " data edge, in " + r.deck());
        if (r.get("unresolved") != 0)
            throw Error(bench.cell + ": a run ended between the rails, in " + r.deck());
        er.undisturbed = s.output_delay ? r.get("undisturbed") : 0;
        if (s.output_delay && er.undisturbed <= 0)
            throw Error(bench.cell + ": the undisturbed run shows no output edge, in " + r.deck());
        if (!s.output_delay)
            require_level_reached(edges[edge], r.get("undisturbed_difference"), fixed_level(edges[edge]), r.deck());
        er.balance = r.get("balance_coarse") + r.get("balance_resid");
        er.bracket = r.get("bracket");
        er.steps = static_cast<int>(r.get("steps"));
        auto pairs = read_pairs(r, edges[edge], deltas, er.undisturbed);
        for (const auto& times : pairs) {
            er.pairs.push_back(times.pair);
            er.levels.push_back(times.level);
        }
        er.level = er.levels.empty() ? -1 : er.levels.front();
        if (!(er.level > 0))
            throw Error(bench.cell + ": no output crossing sets the storage-node level, in " + r.deck());
        if (er.pairs.size() != deltas.size())
            throw Error(bench.cell + ": the floor pairs are incomplete, in " + r.deck());
        er.floor = fit::floor_of(er.pairs);
        result.runs += 3 + er.steps + 2 * static_cast<int>(deltas.size());
        sweep_window(result, edge, (1 - edges[edge].time.clock_fraction) * edges[edge].time.clock_ramp);
        if (!s.output_delay)
            for (const auto& times : pairs)
                if (times.pair.delta == er.window.back())
                    er.output_stage = output_stage(times, edges[edge], r.deck());
        all_pairs[edge] = pairs;
    }
    if (s.output_delay)
        retime_window(result, edges, all_pairs, limits);
}

void retime_window(MetastabilityResult& result, const std::vector<Edge>& edges,
                   const std::array<std::vector<PairTimes>, 2>& pairs, const MetastabilityLimits& limits)
{
    const Bench& bench = edges.front().bench;
    std::vector<spice::Job> jobs;
    for (int edge = 0; edge < 2; ++edge) {
        auto& er = result.edges[edge];
        std::vector<double> differences;
        for (const auto& times : pairs[edge])
            if (std::find(er.window.begin(), er.window.end(), times.pair.delta) != er.window.end())
                for (int side : {0, 1})
                    if (times.out[side] > 0 && times.difference[side] > 0)
                        differences.push_back(times.difference[side]);
        if (differences.empty())
            throw Error(bench.cell + ": the output does not cross in the validity window of the " + edge_word(edge)
                        + " data edge, so no level can be taken there");
        er.level = fit::median(differences);
        jobs.push_back(pairs_job(edges[edge], "retime_" + edge_word(edge), er.balance, er.window,
                                 result.conditions.load, er.level, limits.largest_step));
    }
    auto outcomes = spice::run(jobs, bench.pool);
    for (int edge = 0; edge < 2; ++edge) {
        const auto& r = outcomes[edge].results;
        auto& er = result.edges[edge];
        if (r.get("unresolved") != 0)
            throw Error(bench.cell + ": a run ended between the rails, in " + r.deck());
        auto again = read_pairs(r, edges[edge], er.window, er.undisturbed);
        if (again.size() != er.window.size())
            throw Error(bench.cell + ": the window's pairs timed again are incomplete, in " + r.deck());
        for (const auto& times : again) {
            if (!times.pair.opposite)
                throw Error(bench.cell + ": a window pair timed again at " + precise(times.pair.delta)
                            + " s settles alike or does not reach the level, in " + r.deck());
            for (std::size_t k = 0; k < er.pairs.size(); ++k)
                if (er.pairs[k].delta == times.pair.delta) {
                    er.pairs[k] = times.pair;
                    er.levels[k] = times.level;
                }
        }
        result.runs += 2 * static_cast<int>(er.window.size());

        // the window's own rule on the times at the new level, within the decades already timed at it
        const Edge& e = edges[edge];
        auto kept = fit::validity_window(er.pairs, er.floor, (1 - e.time.clock_fraction) * e.time.clock_ramp);
        std::vector<double> window;
        for (double delta : er.window)
            if (std::find(kept.begin(), kept.end(), delta) != kept.end())
                window.push_back(delta);
        er.window = window;
        sweep_points(result, edge);
    }
}

}
