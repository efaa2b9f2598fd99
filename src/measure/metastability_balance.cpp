#include "measure/metastability_steps.hpp"

#include <cmath>

namespace settle::measure {

namespace {

std::vector<double> decades(double first, int count)
{
    std::vector<double> out;
    for (int k = 0; k < count; ++k)
        out.push_back(first * std::pow(10.0, -k));
    return out;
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
                                   deltas.size(), deltas, limits.largest_step));
    auto outcomes = spice::run(jobs, bench.pool);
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
        er.balance = r.get("balance_coarse") + r.get("balance_resid");
        er.bracket = r.get("bracket");
        er.steps = static_cast<int>(r.get("steps"));
        for (const auto& times : read_pairs(r, edges[edge], deltas, er.undisturbed)) {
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
    }
}

// from a thousand floors either side
void repeat_balance(MetastabilityResult& result, const std::vector<Edge>& edges, const MetastabilityLimits& limits)
{
    const Bench& bench = edges.front().bench;
    const auto& conditions = result.conditions;
    std::vector<spice::Job> jobs;
    for (const auto& e : edges) {
        const auto& er = result.edges[e.edge];
        double span = limits.repeat_span * er.floor.floor;
        auto control = balance_control(e, precise(er.balance - span), precise(er.balance + span), limits.doublings, 60,
                                       er.floor.floor / 4, 0.01, precise(er.balance));
        jobs.push_back(balance_job(e, "repeat_" + edge_word(e.edge), control, conditions.load, 0, {0},
                                   limits.perturbed_step));
    }
    auto outcomes = spice::run(jobs, bench.pool);
    for (int edge = 0; edge < 2; ++edge) {
        const auto& r = outcomes[edge].results;
        auto& er = result.edges[edge];
        er.repeat_found = r.get("ends_agree") == 0;
        er.repeat = r.get("balance_coarse") + r.get("balance_resid");
        result.runs += 3 + static_cast<int>(r.get("steps") + r.get("doublings"));
    }
}

}
