#include "measure/metastability_steps.hpp"

#include <algorithm>
#include <cmath>

namespace settle::measure {

// with its undisturbed run and the pair nearest the window, which set a flip-flop's level afresh at this load
spice::Job largest_load_job(const Edge& heavy, const LoopConditions& conditions, const MetastabilityLimits& limits)
{
    return balance_job(heavy, "balance_largest_load_" + edge_word(heavy.edge), starting_bracket(heavy, limits),
                       conditions.largest_load, 1, {limits.first_delta}, limits.largest_step, fixed_level(heavy));
}

void read_largest_load(MetastabilityResult& result, const Edge& heavy, const spice::Outcome& outcome)
{
    const auto& large = outcome.results;
    const auto& cell = heavy.bench.cell;
    if (large.get("ends_agree") != 0 || large.get("unresolved") != 0)
        throw Error(cell + ": the balance at the largest load cannot be bisected, in " + large.deck());
    result.large_load_balance = large.get("balance_coarse") + large.get("balance_resid");
    if (heavy.stimulus.output_delay) {
        result.large_load_undisturbed = large.get("undisturbed");
        if (!(result.large_load_undisturbed > 0))
            throw Error(cell + ": the undisturbed run at the largest load shows no output edge, in " + large.deck());
    } else {
        require_level_reached(heavy, large.get("undisturbed_difference"), fixed_level(heavy), large.deck());
    }
    result.large_load_level = large.get("pair_level[0]");
    if (!(result.large_load_level > 0))
        throw Error(cell + ": no output crossing sets the storage-node level at the largest load, in " + large.deck());
    result.runs += 5 + static_cast<int>(large.get("steps"));
}

// both sides of the edge with the larger T0 at the middle of its fit's resolution times, on both loads
void add_load_searches(MetastabilityResult& result, std::vector<EdgeSearch>& searches)
{
    const auto& conditions = result.conditions;
    int edge = result.envelope.t0_edge;
    double least = 1e9, most = -1e9;
    for (const auto& [time_edge, time] : result.fit_times)
        if (time_edge == edge) {
            least = std::min(least, time);
            most = std::max(most, time);
        }
    result.load_time = (least + most) / 2;

    // A flip-flop's level taken afresh at the largest load lies at the rail (1.79991 V of 1.8 V on dfxtp_1 at tt),
    // because its output crosses long after the storage nodes have settled, so no run can be timed there: both
    // loads are timed at the sweep's level less the sweep's undisturbed delay, and the level afresh is kept in the
    // .meta file. A latch and a clock gate are timed at half the supply on both loads.
    const auto& published = result.edges[edge];
    for (int load = 0; load < 2; ++load)
        for (int side : {fit::early, fit::late})
            searches.push_back(search_of(edge, side, result.load_time,
                                         load ? conditions.largest_load : conditions.load,
                                         published.reference_undisturbed,
                                         load ? result.large_load_balance : published.balance, published.level));
}

void load_widths(MetastabilityResult& result, const std::vector<EdgeSearch>& searches, std::size_t first)
{
    const auto& small_early = searches[first];
    const auto& small_late = searches[first + 1];
    const auto& large_early = searches[first + 2];
    const auto& large_late = searches[first + 3];
    result.small_load_width = small_early.done && small_late.done ? small_early.found + small_late.found : std::nan("");
    result.large_load_width = large_early.done && large_late.done ? large_early.found + large_late.found : std::nan("");
}

}
