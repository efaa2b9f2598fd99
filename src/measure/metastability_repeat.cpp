#include "measure/metastability_steps.hpp"

#include <algorithm>
#include <cmath>

namespace settle::measure {

namespace {

// the nearest, the middle and the farthest distance of the validity window
std::vector<double> repeat_distances(const std::vector<double>& window)
{
    std::vector<double> out;
    for (std::size_t index : {std::size_t{0}, window.size() / 2, window.size() - 1})
        if (index < window.size() && std::find(out.begin(), out.end(), window[index]) == out.end())
            out.push_back(window[index]);
    return out;
}

// a bracket a thousand floors either side of the first balance, widened while its ends agree and bisected to a
// quarter of the floor
std::map<std::string, std::string> around_balance(const Edge& e, const EdgeResult& er, const MetastabilityLimits& limits)
{
    double span = limits.repeat_span * er.floor.floor;
    return balance_control(e, precise(er.balance - span), precise(er.balance + span), limits.doublings, 60,
                           er.floor.floor / 4, 0, precise(er.balance));
}

double sweep_time(const MetastabilityResult& result, int edge, int side, double distance)
{
    for (const auto& point : result.sweep)
        if (point.edge == edge && point.side == side && point.distance == distance)
            return point.time;
    throw Error(result.cell + ": the repeat's distance " + precise(distance) + " is not a sweep point");
}

}

// bisected to a quarter of the floor, since the repeat's sweep distances are taken from it; the step's truncation
// error moves it by far more than a thousand floors, so the bracket widens
void repeat_balance(MetastabilityResult& result, const std::vector<Edge>& edges, const MetastabilityLimits& limits)
{
    const Bench& bench = edges.front().bench;
    const auto& conditions = result.conditions;
    std::vector<spice::Job> jobs;
    for (const auto& e : edges) {
        const auto& er = result.edges[e.edge];
        jobs.push_back(balance_job(e, "repeat_" + edge_word(e.edge), around_balance(e, er, limits), conditions.load,
                                   0, {0}, limits.perturbed_step));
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

// an undisturbed run, then both sides of three sweep distances from the repeat's balance, with the perturbed step
// on the characteriser's netlist
spice::Job repeat_points_job(MetastabilityResult& result, const Edge& e, const MetastabilityLimits& limits)
{
    const auto& er = result.edges[e.edge];
    const auto& conditions = result.conditions;
    std::vector<Single> singles{{e.stimulus.output_sign[e.edge] * e.time.far, conditions.load, -1, 0}};
    for (double distance : repeat_distances(er.window))
        for (int side : {fit::early, fit::late}) {
            singles.push_back({er.repeat + side * distance, conditions.load, er.level, 0});
            result.repeats.push_back({e.edge, side, distance, sweep_time(result, e.edge, side, distance), 0});
        }
    std::string stage = "repeat_points_" + edge_word(e.edge);
    return {stage, deck_of(e, "playback.sp", {}, singles_vectors(singles, conditions.load), limits.perturbed_step,
                           stage_title(e.bench, stage), false)};
}

void read_repeat_points(MetastabilityResult& result, const std::vector<Edge>& edges, int edge,
                        const spice::Outcome& outcome)
{
    const auto& s = result.stimulus;
    std::vector<RepeatPoint*> points;
    for (auto& point : result.repeats)
        if (point.edge == edge)
            points.push_back(&point);
    auto runs = read_singles(outcome.results, points.size() + 1);
    if (outcome.results.get("unresolved") != 0)
        throw Error(result.cell + ": a run ended between the rails, in " + outcome.results.deck());
    double undisturbed = s.output_delay ? runs[0].out : 0;
    if (s.output_delay && undisturbed <= 0)
        throw Error(result.cell + ": the undisturbed run shows no output edge, in " + outcome.results.deck());
    for (std::size_t k = 0; k < points.size(); ++k) {
        const auto& run = runs[k + 1];
        bool early = (run.final > middle_of(edges[edge].bench)) == s.early_high[edge];
        bool timed = early == (points[k]->side == fit::early) && run.level > 0;
        points[k]->repeat = timed ? run.level - undisturbed : std::nan("");
    }
    result.runs += static_cast<int>(runs.size());
}

// on the reference netlist with the playback's step
spice::Job second_balance_job(const MetastabilityResult& result, const Edge& replay, const MetastabilityLimits& limits)
{
    return balance_job(replay, "second_balance_" + edge_word(replay.edge),
                       around_balance(replay, result.edges[replay.edge], limits), result.conditions.load, 0, {0},
                       limits.largest_step);
}

void read_second_balance(MetastabilityResult& result, int edge, const spice::Outcome& outcome)
{
    const auto& r = outcome.results;
    auto& er = result.edges[edge];
    if (r.get("unresolved") != 0)
        throw Error(result.cell + ": a run ended between the rails, in " + r.deck());
    er.second_found = r.get("ends_agree") == 0;
    er.second_balance = r.get("balance_coarse") + r.get("balance_resid");
    result.runs += 3 + static_cast<int>(r.get("steps") + r.get("doublings"));
}

}
