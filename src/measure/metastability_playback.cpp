#include "measure/metastability_steps.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

#include "spice/deck.hpp"

namespace settle::measure {

namespace {

fit::Waveform read_wave(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": no waveform written");
    fit::Waveform wave;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        double time = 0, value = 0;
        if (!(fields >> time >> value))
            throw Error(path + ": garbled line \"" + line + "\"");
        wave.time.push_back(time);
        wave.value.push_back(value);
    }
    if (wave.time.size() < 10)
        throw Error(path + ": too short");
    return wave;
}

// the unseen offsets of one edge, a pair that settled alike timed as NaN
void read_unseen(MetastabilityResult& result, int edge, const spice::Outcome& pairs, const Edge& replay,
                 const std::vector<double>& unseen_deltas)
{
    auto times = read_pairs(pairs.results, replay, unseen_deltas, result.edges[edge].reference_undisturbed);
    for (const auto& t : times) {
        double nan = std::nan("");
        result.unseen.push_back({edge, fit::early, t.pair.delta, t.pair.opposite ? t.pair.early : nan});
        result.unseen.push_back({edge, fit::late, t.pair.delta, t.pair.opposite ? t.pair.late : nan});
        for (int side : {0, 1}) {
            OutputPoint point;
            point.edge = edge;
            point.side = side == 0 ? fit::early : fit::late;
            point.distance = t.pair.delta;
            point.crossing = t.out[side];
            point.difference = t.difference[side];
            result.outputs.push_back(point);
        }
    }
    result.runs += 3 + 2 * static_cast<int>(unseen_deltas.size());
}

}

std::vector<spice::Job> playback_jobs(const MetastabilityResult& result, const std::vector<Edge>& replays,
                                      const MetastabilityLimits& limits, ByEdge& unseen_deltas)
{
    const Bench& reference = replays.front().bench;
    const auto& s = result.stimulus;
    const auto& conditions = result.conditions;
    std::vector<spice::Job> jobs;
    for (const auto& e : replays) {
        const auto& er = result.edges[e.edge];
        for (std::size_t k = 0; k + 1 < er.window.size(); ++k)
            unseen_deltas[e.edge].push_back(std::sqrt(er.window[k] * er.window[k + 1]));
        double divergence = er.window.back();
        std::vector<Single> singles{{s.output_sign[e.edge] * e.time.far, conditions.load, -1, 0},
                                    {er.balance + divergence, conditions.load, -1, 1},
                                    {er.balance - divergence, conditions.load, -1, 2}};
        std::string stage = "playback_" + edge_word(e.edge);
        jobs.push_back({stage, deck_of(e, "playback.sp", {}, singles_vectors(singles, conditions.load),
                                       limits.largest_step, stage_title(reference, stage), true)});

        jobs.push_back(pairs_job(e, "unseen_" + edge_word(e.edge), er.balance, unseen_deltas[e.edge], conditions.load,
                                 er.level, limits.largest_step));
    }
    return jobs;
}

bool read_playback(MetastabilityResult& result, const Bench& reference, const std::vector<Edge>& replays,
                   const ByEdge& unseen_deltas, const std::vector<spice::Outcome>& outcomes)
{
    const auto& s = result.stimulus;
    bool divergence_straddles = true;
    std::vector<fit::Waveform> waves;
    for (int edge = 0; edge < 2; ++edge) {
        const auto& singles = outcomes[2 * edge];
        auto runs = read_singles(singles.results, 3);
        for (const auto* deck : {&outcomes[2 * edge], &outcomes[2 * edge + 1]})
            if (deck->results.get("unresolved") != 0)
                throw Error(reference.cell + ": a run ended between the rails, in " + deck->results.deck());
        result.edges[edge].reference_undisturbed = s.output_delay ? runs[0].out : 0;
        if (s.output_delay && runs[0].out <= 0)
            throw Error(reference.cell + ": the undisturbed run shows no output edge, in " + singles.results.deck());

        // the divergence pair, with the waves of the edge with the larger T0
        double middle = middle_of(reference);
        if ((runs[1].final > middle) == (runs[2].final > middle))
            divergence_straddles = false;
        if (edge == result.envelope.t0_edge) {
            waves.push_back(read_wave(singles.folder + "/divergence_1.txt"));
            waves.push_back(read_wave(singles.folder + "/divergence_2.txt"));
        }

        read_unseen(result, edge, outcomes[2 * edge + 1], replays[edge], unseen_deltas[edge]);
    }
    result.divergence_tau = divergence_straddles ? fit::divergence_tau(waves[0], waves[1]) : std::nan("");
    return divergence_straddles;
}

}
