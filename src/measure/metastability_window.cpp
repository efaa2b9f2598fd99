#include "measure/metastability_steps.hpp"

#include <cmath>

namespace settle::measure {

namespace {

// the run closest to the search's resolution time, kept when it lies within tolerance
bool keep_closest(EdgeSearch& search, double tolerance)
{
    std::size_t best = 0;
    for (std::size_t k = 1; k < search.times.size(); ++k)
        if (std::abs(search.times[k] - search.target) < std::abs(search.times[best] - search.target))
            best = k;
    if (std::abs(search.times[best] - search.target) >= tolerance)
        return false;
    search.done = true;
    search.found = search.distances[best];
    return true;
}

// one run of every open search, a deck for each edge and load; false when no search is open
bool run_round(MetastabilityResult& result, const Bench& reference, const LoopEdges& loop,
               std::vector<EdgeSearch>& searches, const MetastabilityLimits& limits, int round)
{
    const auto& s = result.stimulus;
    const auto& conditions = result.conditions;
    std::array<std::vector<Single>, 4> runs;
    std::array<std::vector<std::size_t>, 4> owners;
    for (std::size_t k = 0; k < searches.size(); ++k) {
        auto& search = searches[k];
        if (search.done || search.failed)
            continue;
        int sign = search.side == fit::early ? +1 : -1;
        double offset = search.balance + sign * search.distances.back();
        int group = 2 * search.edge + (search.load > conditions.load ? 1 : 0);
        runs[group].push_back({offset, search.load, search.level, 0});
        owners[group].push_back(k);
    }
    std::vector<spice::Job> jobs;
    std::vector<int> job_groups;
    for (int group = 0; group < 4; ++group) {
        if (runs[group].empty())
            continue;
        int edge = group / 2;
        const Edge& e = group % 2 ? loop.heavy[edge] : loop.replays[edge];
        std::string stage = "window_" + edge_word(edge) + (group % 2 ? "_largest_load_" : "_") + std::to_string(round);
        jobs.push_back({stage, deck_of(e, "playback.sp", {}, singles_vectors(runs[group], conditions.load),
                                       limits.largest_step, stage_title(reference, stage), false)});
        job_groups.push_back(group);
    }
    if (jobs.empty())
        return false;
    auto done = spice::run(jobs, reference.pool);
    for (std::size_t j = 0; j < jobs.size(); ++j) {
        int group = job_groups[j];
        int edge = group / 2;
        auto singles = read_singles(done[j].results, runs[group].size());
        if (done[j].results.get("unresolved") != 0)
            throw Error(reference.cell + ": a run ended between the rails, in " + done[j].results.deck());
        result.runs += static_cast<int>(singles.size());
        for (std::size_t i = 0; i < singles.size(); ++i) {
            auto& search = searches[owners[group][i]];
            bool early = (singles[i].final > middle_of(reference)) == s.early_high[edge];
            double crossing = singles[i].level;
            if (early != (search.side == fit::early)) {
                search.failed = true;
                search.reason = "the run at the window edge settled on the other side of the balance";
            } else if (crossing < 0) {
                search.failed = true;
                search.reason = "the run at the window edge shows no crossing to time";
            } else {
                search.times.push_back(crossing - search.undisturbed);
            }
        }
    }
    return true;
}

// in ln distance, the first from the fitted slope
void secant_step(EdgeSearch& search, double tau, const MetastabilityLimits& limits)
{
    if (search.done || search.failed || search.times.size() != search.distances.size())
        return;
    double t = search.times.back();
    double x = std::log(search.distances.back());
    double slope = -tau;
    if (search.times.size() >= 2) {
        double dt = t - search.times[search.times.size() - 2];
        double dx = x - std::log(search.distances[search.distances.size() - 2]);
        if (dx != 0 && dt / dx < 0)
            slope = dt / dx;
    }
    double next = std::exp(x + (search.target - t) / slope);
    if (std::abs(t - search.target) < limits.secant_tolerance) {
        search.done = true;
        search.found = next;
        return;
    }

    // near the floor the step falls below what the runs resolve: the closest run within the stall
    // tolerance is kept
    if (std::abs(next / search.distances.back() - 1) < 1e-4) {
        if (!keep_closest(search, limits.stall_tolerance)) {
            search.failed = true;
            search.reason = "the search stalled more than 1 ps from its resolution time";
        }
        return;
    }
    search.distances.push_back(next);
}

}

// both sides of each edge at its unseen resolution times
std::vector<EdgeSearch> unseen_searches(const MetastabilityResult& result,
                                        const ByEdge& unseen_times)
{
    std::vector<EdgeSearch> searches;
    for (int edge = 0; edge < 2; ++edge)
        for (double target : unseen_times[edge])
            for (int side : {fit::early, fit::late})
                searches.push_back(search_of(edge, side, target, result.conditions.load,
                                             result.edges[edge].reference_undisturbed, result.edges[edge].balance,
                                             result.edges[edge].level));
    return searches;
}

void search_windows(MetastabilityResult& result, const Bench& reference, const LoopEdges& loop,
                    std::vector<EdgeSearch>& searches, const MetastabilityLimits& limits)
{
    for (auto& search : searches)
        search.distances.push_back(fit::distance_at(result.sweep, search.edge, search.side, search.target));

    for (int round = 0; round < limits.secant_rounds; ++round) {
        if (!run_round(result, reference, loop, searches, limits, round))
            break;
        for (auto& search : searches)
            secant_step(search, result.fits[search.edge].tau, limits);
    }

    // near the floor the runs jump by picoseconds between neighbouring offsets, and the search may circle: the
    // closest run is kept when it lies within the stall tolerance
    for (auto& search : searches)
        if (!search.done && !search.failed && !search.times.empty())
            keep_closest(search, limits.stall_tolerance);
}

// from the edges found by the first searches, in pairs of early and late side
void unseen_widths(MetastabilityResult& result, const std::vector<EdgeSearch>& searches, std::size_t count)
{
    for (std::size_t k = 0; k + 1 < count; k += 2) {
        const auto& early = searches[k];
        const auto& late = searches[k + 1];
        double direct = early.done && late.done ? early.found + late.found : std::nan("");
        result.widths.push_back({static_cast<double>(early.edge), early.target, 0, direct});
    }
}

void search_notes(MetastabilityResult& result, const std::vector<EdgeSearch>& searches)
{
    for (const auto& search : searches)
        if (search.failed || !search.done)
            result.notes.push_back("window edge at " + std::to_string(search.target * 1e12) + " ps on the "
                                   + edge_word(search.edge) + " edge, " + side_word(search.side)
                                   + " side: " + (search.failed ? search.reason : "not found within the rounds"));
}

}
