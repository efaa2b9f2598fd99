#include "measure/metastability_steps.hpp"

#include <algorithm>
#include <cmath>

namespace settle::measure {

spice::Job largest_load_job(const Edge& heavy, const LoopConditions& conditions, const MetastabilityLimits& limits)
{
    return balance_job(heavy, "balance_largest_load_" + edge_word(heavy.edge), starting_bracket(heavy, limits),
                       conditions.largest_load, 0, {0}, limits.largest_step);
}

void read_largest_load(MetastabilityResult& result, const Bench& reference, const spice::Outcome& outcome)
{
    const auto& large = outcome.results;
    if (large.get("ends_agree") != 0 || large.get("unresolved") != 0)
        throw Error(reference.cell + ": the balance at the largest load cannot be bisected, in " + large.deck());
    result.large_load_balance = large.get("balance_coarse") + large.get("balance_resid");
    result.runs += 3 + static_cast<int>(large.get("steps"));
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
