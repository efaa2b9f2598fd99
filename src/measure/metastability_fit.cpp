#include "measure/metastability_steps.hpp"

#include <cmath>

namespace settle::measure {

bool MetastabilityResult::gates_pass() const
{
    return offsets_check.pass && widths_check.pass && taus_pass && load_pass;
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
}

}
