#include "measure/metastability_steps.hpp"

#include <algorithm>

namespace settle::measure {

void sweep_window(MetastabilityResult& result, int edge, double after_crossing)
{
    auto& er = result.edges[edge];
    er.window = fit::validity_window(er.pairs, er.floor, after_crossing);
    sweep_points(result, edge);
}

void sweep_points(MetastabilityResult& result, int edge)
{
    const auto& er = result.edges[edge];
    result.sweep.erase(std::remove_if(result.sweep.begin(), result.sweep.end(),
                                      [&](const fit::Resolution& point) { return point.edge == edge; }),
                       result.sweep.end());
    for (const auto& pair : er.pairs)
        if (std::find(er.window.begin(), er.window.end(), pair.delta) != er.window.end()) {
            result.sweep.push_back({edge, fit::early, pair.delta, pair.early});
            result.sweep.push_back({edge, fit::late, pair.delta, pair.late});
        }
    if (er.window.size() < 2)
        throw Error(result.cell + ": fewer than two decades inside the validity window on the " + edge_word(edge)
                    + " data edge");
}

// nine resolution times an edge over the range both sides cover, every third left for the playback
ByEdge resolution_times(MetastabilityResult& result)
{
    ByEdge unseen_times;
    for (int edge = 0; edge < 2; ++edge) {
        double low = -1e9, high = 1e9;
        for (int side : {fit::early, fit::late}) {
            double least = 1e9, most = -1e9;
            for (const auto& point : result.sweep)
                if (point.edge == edge && point.side == side) {
                    least = std::min(least, point.time);
                    most = std::max(most, point.time);
                }
            low = std::max(low, least);
            high = std::min(high, most);
        }
        const int count = 9;
        for (int k = 0; k < count; ++k) {
            double time = low + (high - low) * (0.05 + 0.9 * k / (count - 1));
            if (k % 3 == 2)
                unseen_times[edge].push_back(time);
            else
                result.fit_times.push_back({edge, time});
        }
    }
    return unseen_times;
}

}
