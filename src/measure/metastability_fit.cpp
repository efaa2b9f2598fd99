#include "measure/metastability_steps.hpp"

#include <cmath>

namespace settle::measure {

bool MetastabilityResult::gates_pass() const
{
    return offsets_check.pass && widths_check.pass && taus_pass && load_pass && repeat_check.pass
           && second_check.pass && output_check.pass;
}

bool MetastabilityResult::passed() const { return residuals_pass && gates_pass(); }

void fit_sweep(MetastabilityResult& result)
{
    fit::require_monotonic(result.sweep);
    result.fits = fit::fit_edges(result.sweep);
    result.residuals_pass = fit::residuals_pass(result.fits);
    for (int edge = 0; edge < 2; ++edge) {
        std::vector<std::pair<double, double>> widths;
        for (const auto& [time_edge, time] : result.fit_times)
            if (time_edge == edge)
                widths.push_back({time, fit::distance_at(result.sweep, edge, fit::early, time)
                                            + fit::distance_at(result.sweep, edge, fit::late, time)});
        result.t0[edge] = fit::fit_t0(widths, result.fits[edge].tau);
    }
    result.envelope = fit::envelope_of(result.fits, result.t0);
}

namespace {

// The output's crossing at each unseen offset, less the undisturbed delay of a flip-flop or the output stage of a
// latch, against the fit. An offset whose crossing still grows with the logarithm (fit::growing_crossings) is
// gated within 5% or 2 ps, and every other offset, stalled or without a crossing, is listed. A loop with no offset to gate misses, since its
// output timing is then not checked at all.
void judge_output_timing(MetastabilityResult& result)
{
    for (auto& point : result.outputs) {
        const auto& e = result.edges[point.edge];
        point.time = point.crossing > 0 ? point.crossing - e.reference_undisturbed - e.output_stage : std::nan("");
    }
    for (int edge = 0; edge < 2; ++edge)
        for (int side : {fit::early, fit::late}) {
            std::vector<OutputPoint*> points;
            std::vector<std::pair<double, double>> times;
            for (auto& point : result.outputs)
                if (point.edge == edge && point.side == side) {
                    points.push_back(&point);
                    times.push_back({point.distance, point.time});
                }
            auto grows = fit::growing_crossings(times, result.fits[edge].tau);
            for (std::size_t k = 0; k < points.size(); ++k)
                points[k]->grows = grows[k];
        }
    std::vector<fit::Resolution> gated;
    for (const auto& point : result.outputs)
        if (point.grows)
            gated.push_back({point.edge, point.side, point.distance, point.time});
    if (gated.empty()) {
        result.output_check = fit::Worst{std::nan(""), 0, false};
        return;
    }
    result.output_check = fit::check_unseen_offsets(result.fits, gated);
}

}

void judge(MetastabilityResult& result)
{
    fit_sweep(result);

    // unseen offsets, each pair that settled alike counting as a miss
    std::vector<fit::Resolution> finite;
    for (const auto& point : result.unseen)
        if (std::isfinite(point.time))
            finite.push_back(point);
    result.offsets_check =
        finite.empty() ? fit::Worst{std::nan(""), 0, false} : fit::check_unseen_offsets(result.fits, finite);
    result.offsets_check.pass = result.offsets_check.pass && !finite.empty() && finite.size() == result.unseen.size();

    // widths at the unseen resolution times
    std::vector<std::pair<double, double>> ratios;
    for (auto& width : result.widths) {
        int edge = static_cast<int>(width[0]);
        width[2] = fit::predicted_width(result.t0[edge], result.fits[edge].tau, width[1]);
        if (std::isfinite(width[3]))
            ratios.push_back({width[2], width[3]});
    }
    result.widths_check = ratios.empty() ? fit::Worst{std::nan(""), 0, false} : fit::check_width_ratios(ratios);
    result.widths_check.pass = result.widths_check.pass && !ratios.empty() && ratios.size() == result.widths.size();

    // the divergence tau against each edge's own fit
    result.taus_pass = std::isfinite(result.divergence_tau)
                       && fit::taus_agree(result.fits[fit::rising].tau, result.divergence_tau)
                       && fit::taus_agree(result.fits[fit::falling].tau, result.divergence_tau);
    result.load_pass = std::isfinite(result.small_load_width) && std::isfinite(result.large_load_width)
                       && fit::check_width_ratios({{result.large_load_width, result.small_load_width}}).pass;

    // the balance checks
    std::vector<std::pair<double, double>> repeats;
    for (const auto& point : result.repeats)
        repeats.push_back({point.first, point.repeat});
    result.repeat_check = repeats.empty() ? fit::Worst{std::nan(""), 0, false} : fit::check_repeat(repeats);
    std::array<fit::Worst, 2> second;
    for (int edge = 0; edge < 2; ++edge) {
        const auto& e = result.edges[edge];
        second[edge] = fit::check_second_balance(e.balance, e.second_balance, e.floor.floor);
        second[edge].pass = second[edge].pass && e.second_found;
        second[edge].index = static_cast<std::size_t>(edge);
    }
    result.second_check = second[1].value > second[0].value ? second[1] : second[0];
    result.second_check.pass = second[0].pass && second[1].pass;

    judge_output_timing(result);
}

}
