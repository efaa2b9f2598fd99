#include "fit/metastability.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include <Eigen/Dense>

#include "fit/median.hpp"

namespace settle::fit {

namespace {

const double ln10 = std::log(10.0);

std::string quantity(double value, const char* unit)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.6g %s", value, unit);
    return text;
}

std::string seconds(double value)
{
    return quantity(value, "s");
}

std::string edge_name(int edge)
{
    return edge == rising ? "rising" : "falling";
}

std::string side_name(int side)
{
    return side == early ? "early" : "late";
}

std::string group_name(int edge, int side)
{
    return edge_name(edge) + " data, " + side_name(side) + " side";
}

bool positive(double value)
{
    return std::isfinite(value) && value > 0;
}

void require_sane(const Resolution& point)
{
    if (point.edge != rising && point.edge != falling)
        throw Error("resolution run with an unknown data edge " + std::to_string(point.edge));
    if (point.side != early && point.side != late)
        throw Error("resolution run with an unknown side " + std::to_string(point.side));
    if (!positive(point.distance))
        throw Error("resolution run on the " + group_name(point.edge, point.side) + " at a distance of "
                    + seconds(point.distance) + " from the balance");
    if (!std::isfinite(point.time))
        throw Error("resolution run on the " + group_name(point.edge, point.side) + " at "
                    + seconds(point.distance) + " has no finite resolution time");
}

// one side of one edge, distance falling
std::vector<Resolution> side_of(const std::vector<Resolution>& points, int edge, int side)
{
    std::vector<Resolution> out;
    for (const auto& point : points) {
        require_sane(point);
        if (point.edge == edge && point.side == side)
            out.push_back(point);
    }
    std::sort(out.begin(), out.end(),
              [](const Resolution& a, const Resolution& b) { return a.distance > b.distance; });
    return out;
}

double mean_time(const Pair& pair)
{
    return (pair.early + pair.late) / 2;
}

}

Floor floor_of(const std::vector<Pair>& pairs)
{
    // input
    if (pairs.empty())
        throw Error("floor search without pairs");
    for (std::size_t i = 0; i < pairs.size(); ++i) {
        const Pair& pair = pairs[i];
        if (!positive(pair.delta))
            throw Error("floor pair at delta " + seconds(pair.delta));
        if (pair.opposite && (!std::isfinite(pair.early) || !std::isfinite(pair.late)))
            throw Error("floor pair at delta " + seconds(pair.delta) + " has no finite resolution time");
        if (i > 0 && std::abs(pairs[i - 1].delta / pair.delta / 10 - 1) > 1e-6)
            throw Error("floor pairs at " + seconds(pairs[i - 1].delta) + " and " + seconds(pair.delta)
                        + " are not a decade apart");
    }

    // first pair that fails
    // the growth of each decade is judged by the pairs ahead of it alone, so the estimate at the floor is exactly
    // the published one. Each side is judged on its own and in both directions, because an error in the balance
    // slows one side's growth and speeds the other's while their mean stays near tau ln 10.
    std::vector<double> growths;
    for (std::size_t i = 0; i < pairs.size(); ++i) {
        bool failed = !pairs[i].opposite;
        if (!failed && i > 0) {
            double growth = mean_time(pairs[i]) - mean_time(pairs[i - 1]);
            if (!growths.empty()) {
                double estimate = median(growths);
                if (estimate <= 0)
                    throw Error("resolution time does not grow ahead of delta " + seconds(pairs[i].delta));
                for (double side : {pairs[i].early - pairs[i - 1].early, pairs[i].late - pairs[i - 1].late})
                    failed = failed || std::abs(side - estimate) > estimate / 2;
            }
            if (!failed)
                growths.push_back(growth);
        }
        if (!failed)
            continue;

        if (i < 3)
            throw Error("floor at delta " + seconds(pairs[i].delta) + " with " + std::to_string(i)
                        + " opposite pairs ahead of it, three are needed");
        Floor floor;
        floor.floor = pairs[i].delta;
        floor.tau_estimate = median(growths) / ln10;
        return floor;
    }
    throw Error("floor search reached delta " + seconds(pairs.back().delta) + " without a floor");
}

std::vector<double> validity_window(const std::vector<Pair>& pairs, const Floor& floor, double settle)
{
    if (!positive(floor.floor) || !positive(floor.tau_estimate))
        throw Error("validity window without a floor and a tau estimate");

    // deltas made by repeated division land a rounding error either side of a whole number of floors
    double smallest = 1000 * floor.floor * (1 - 1e-9);
    std::vector<double> out;
    for (const auto& pair : pairs) {
        if (!positive(pair.delta))
            throw Error("validity window pair at delta " + seconds(pair.delta));
        if (!pair.opposite)
            continue;
        if (!std::isfinite(pair.early) || !std::isfinite(pair.late))
            throw Error("validity window pair at delta " + seconds(pair.delta) + " has no finite resolution time");
        double least = settle + 2 * floor.tau_estimate;
        if (pair.delta >= smallest && pair.early > least && pair.late > least)
            out.push_back(pair.delta);
    }
    return out;
}

TauFit fit_tau(const std::vector<Resolution>& points)
{
    // groups
    std::map<std::pair<int, int>, Eigen::Index> columns;
    for (const auto& point : points) {
        require_sane(point);
        columns.emplace(std::make_pair(point.edge, point.side), 0);
    }
    Eigen::Index unknowns = 1;
    for (auto& entry : columns)
        entry.second = unknowns++;
    if (static_cast<Eigen::Index>(points.size()) <= unknowns)
        throw Error("tau fit with " + std::to_string(points.size()) + " points for " + std::to_string(unknowns)
                    + " unknowns");

    // t = tau (-ln d) + b(edge, side)
    Eigen::MatrixXd design = Eigen::MatrixXd::Zero(static_cast<Eigen::Index>(points.size()), unknowns);
    Eigen::VectorXd times(static_cast<Eigen::Index>(points.size()));
    for (std::size_t i = 0; i < points.size(); ++i) {
        auto row = static_cast<Eigen::Index>(i);
        design(row, 0) = -std::log(points[i].distance);
        design(row, columns.at({points[i].edge, points[i].side})) = 1;
        times(row) = points[i].time;
    }
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(design);
    if (qr.rank() < unknowns)
        throw Error("tau fit is singular, the distances of the sweep do not vary");
    Eigen::VectorXd solution = qr.solve(times);

    TauFit fit;
    fit.tau = solution(0);
    for (const auto& [group, column] : columns)
        fit.intercept[group] = solution(column);
    fit.points = points.size();
    Eigen::VectorXd residuals = design * solution - times;
    fit.worst_residual = residuals.cwiseAbs().maxCoeff();
    if (!std::isfinite(fit.tau) || !std::isfinite(fit.worst_residual))
        throw Error("tau fit gave no finite result");
    return fit;
}

std::array<TauFit, 2> fit_edges(const std::vector<Resolution>& points)
{
    std::array<TauFit, 2> out;
    for (int edge : {rising, falling}) {
        std::vector<Resolution> own;
        for (const auto& point : points)
            if (point.edge == edge)
                own.push_back(point);
        for (int side : {early, late})
            if (side_of(own, edge, side).empty())
                throw Error("tau fit of one edge without points on the " + group_name(edge, side));
        out[edge] = fit_tau(own);
    }
    return out;
}

double predicted_time(const TauFit& fit, int edge, int side, double distance)
{
    auto found = fit.intercept.find({edge, side});
    if (found == fit.intercept.end())
        throw Error("tau fit has no intercept for the " + group_name(edge, side));
    if (!positive(distance))
        throw Error("prediction at a distance of " + seconds(distance));
    return found->second - fit.tau * std::log(distance);
}

void require_monotonic(const std::vector<Resolution>& points)
{
    for (int edge : {rising, falling}) {
        for (int side : {early, late}) {
            auto sweep = side_of(points, edge, side);
            for (std::size_t i = 1; i < sweep.size(); ++i) {
                if (sweep[i].distance == sweep[i - 1].distance)
                    throw Error("two resolution runs on the " + group_name(edge, side) + " at "
                                + seconds(sweep[i].distance));
                if (sweep[i].time <= sweep[i - 1].time)
                    throw Error("resolution time on the " + group_name(edge, side) + " does not grow at "
                                + seconds(sweep[i].distance));
            }
        }
    }
}

double distance_at(const std::vector<Resolution>& points, int edge, int side, double time)
{
    auto sweep = side_of(points, edge, side);
    require_monotonic(sweep);
    if (sweep.size() < 2)
        throw Error("the " + group_name(edge, side) + " has fewer than two resolution runs");
    if (!std::isfinite(time) || time < sweep.front().time || time > sweep.back().time)
        throw Error("resolution time " + seconds(time) + " lies outside the sweep of the " + group_name(edge, side));

    std::size_t upper = 1;
    while (sweep[upper].time < time)
        ++upper;
    const Resolution& a = sweep[upper - 1];
    const Resolution& b = sweep[upper];
    double fraction = (time - a.time) / (b.time - a.time);
    double log_distance = std::log(a.distance) + fraction * (std::log(b.distance) - std::log(a.distance));
    return std::exp(log_distance);
}

double fit_t0(const std::vector<std::pair<double, double>>& widths, double tau)
{
    if (widths.empty())
        throw Error("T0 fit without window widths");
    if (!positive(tau))
        throw Error("T0 fit with tau " + seconds(tau));
    double sum = 0;
    for (const auto& [time, width] : widths) {
        if (!std::isfinite(time) || !positive(width))
            throw Error("window width " + seconds(width) + " at resolution time " + seconds(time));
        sum += std::log(width) + time / tau;
    }
    return std::exp(sum / static_cast<double>(widths.size()));
}

std::pair<int, double> published_edge(const std::array<double, 2>& t0)
{
    if (!positive(t0[rising]) || !positive(t0[falling]))
        throw Error("T0 of " + seconds(t0[rising]) + " rising and " + seconds(t0[falling]) + " falling");
    if (t0[falling] > t0[rising])
        return {falling, t0[falling]};
    return {rising, t0[rising]};
}

Envelope envelope_of(const std::array<TauFit, 2>& fits, const std::array<double, 2>& t0)
{
    for (int edge : {rising, falling})
        if (!positive(fits[edge].tau))
            throw Error("envelope with tau " + seconds(fits[edge].tau) + " on the " + edge_name(edge) + " edge");
    Envelope out;
    out.t0_edge = published_edge(t0).first;
    out.t0 = t0[out.t0_edge];
    out.tau_edge = fits[falling].tau > fits[rising].tau ? falling : rising;
    out.tau = fits[out.tau_edge].tau;
    return out;
}

double predicted_width(double t0, double tau, double time)
{
    if (!positive(t0) || !positive(tau) || !std::isfinite(time))
        throw Error("window width with T0 " + seconds(t0) + " and tau " + seconds(tau));
    return t0 * std::exp(-time / tau);
}

Worst check_unseen_offsets(const TauFit& fit, const std::vector<Resolution>& direct)
{
    return check_unseen_offsets(std::array<TauFit, 2>{fit, fit}, direct);
}

Worst check_unseen_offsets(const std::array<TauFit, 2>& fits, const std::vector<Resolution>& direct)
{
    if (direct.empty())
        throw Error("no unseen offsets to check");
    Worst worst;
    for (std::size_t i = 0; i < direct.size(); ++i) {
        require_sane(direct[i]);
        if (direct[i].edge != rising && direct[i].edge != falling)
            throw Error("unseen offset on an edge numbered " + std::to_string(direct[i].edge));
        double predicted = predicted_time(fits[direct[i].edge], direct[i].edge, direct[i].side, direct[i].distance);
        double bound = std::max(0.05 * std::abs(direct[i].time), 2e-12);
        double value = std::abs(predicted - direct[i].time) / bound;
        if (!std::isfinite(value))
            throw Error("unseen offset at " + seconds(direct[i].distance) + " gives no finite error");
        if (i == 0 || value > worst.value) {
            worst.value = value;
            worst.index = i;
        }
    }
    worst.pass = worst.value <= 1;
    return worst;
}

Worst check_width_ratios(const std::vector<std::pair<double, double>>& predicted_and_direct)
{
    if (predicted_and_direct.empty())
        throw Error("no window widths to check");
    Worst worst;
    for (std::size_t i = 0; i < predicted_and_direct.size(); ++i) {
        auto [predicted, direct] = predicted_and_direct[i];
        if (!positive(predicted) || !positive(direct))
            throw Error("window width " + seconds(predicted) + " predicted against " + seconds(direct) + " direct");
        double ratio = std::max(predicted / direct, direct / predicted);
        if (i == 0 || ratio > worst.value) {
            worst.value = ratio;
            worst.index = i;
        }
    }
    worst.pass = worst.value <= 1.05;
    return worst;
}

Worst check_repeat(const std::vector<std::pair<double, double>>& first_and_repeat)
{
    if (first_and_repeat.empty())
        throw Error("no repeated sweep points to check");
    Worst worst;
    bool settled = true, any = false;
    for (std::size_t i = 0; i < first_and_repeat.size(); ++i) {
        auto [first, repeat] = first_and_repeat[i];
        if (!std::isfinite(first))
            throw Error("repeated sweep point " + std::to_string(i) + " without its first resolution time");
        if (!std::isfinite(repeat)) {
            settled = false;
            continue;
        }
        double difference = std::abs(repeat - first);
        if (!any || difference > worst.value) {
            worst.value = difference;
            worst.index = i;
            any = true;
        }
    }
    worst.pass = settled && worst.value <= 2e-12;
    return worst;
}

Worst check_second_balance(double first, double second, double floor)
{
    if (!std::isfinite(first) || !std::isfinite(second) || !positive(floor))
        throw Error("second balance " + seconds(second) + " against " + seconds(first) + " with a floor of "
                    + seconds(floor));
    Worst worst;
    worst.value = std::abs(second - first) / floor;
    worst.pass = worst.value <= 1000;
    return worst;
}

std::vector<bool> growing_crossings(const std::vector<std::pair<double, double>>& points, double tau)
{
    if (!positive(tau))
        throw Error("output crossings judged with a tau of " + seconds(tau));
    std::vector<std::size_t> order(points.size());
    for (std::size_t k = 0; k < points.size(); ++k) {
        if (!positive(points[k].first))
            throw Error("output crossing at a distance of " + seconds(points[k].first));
        order[k] = k;
    }
    std::sort(order.begin(), order.end(),
              [&](std::size_t a, std::size_t b) { return points[a].first > points[b].first; });
    std::vector<int> steps(points.size(), 0), stalls(points.size(), 0);
    for (std::size_t k = 0; k + 1 < order.size(); ++k) {
        const auto& far = points[order[k]];
        const auto& near = points[order[k + 1]];
        if (!std::isfinite(far.second) || !std::isfinite(near.second))
            continue;
        bool stalled = near.second - far.second < 0.5 * tau * std::log(far.first / near.first);
        for (std::size_t index : {order[k], order[k + 1]}) {
            ++steps[index];
            stalls[index] += stalled;
        }
    }
    std::vector<bool> grows(points.size(), false);
    for (std::size_t k = 0; k < points.size(); ++k)
        grows[k] = std::isfinite(points[k].second) && !(steps[k] > 0 && stalls[k] == steps[k]);
    return grows;
}

bool residuals_pass(const TauFit& fit)
{
    if (fit.points == 0 || !std::isfinite(fit.worst_residual) || fit.worst_residual < 0)
        throw Error("tau fit without residuals");
    return fit.worst_residual < 1.5e-12;
}

bool residuals_pass(const std::array<TauFit, 2>& fits)
{
    bool rising_passes = residuals_pass(fits[rising]);
    return residuals_pass(fits[falling]) && rising_passes;
}

double divergence_tau(const Waveform& a, const Waveform& b, double low, double high)
{
    // input
    for (const Waveform* wave : {&a, &b}) {
        if (wave->time.size() != wave->value.size() || wave->time.size() < 2)
            throw Error("divergence waveform with " + std::to_string(wave->time.size()) + " times and "
                        + std::to_string(wave->value.size()) + " values");
        for (std::size_t i = 0; i < wave->time.size(); ++i) {
            if (!std::isfinite(wave->time[i]) || !std::isfinite(wave->value[i]))
                throw Error("divergence waveform with a value that is not finite at point " + std::to_string(i));
            if (i > 0 && wave->time[i] <= wave->time[i - 1])
                throw Error("divergence waveform whose time does not rise at " + seconds(wave->time[i]));
        }
    }
    if (!positive(low) || !positive(high) || low >= high)
        throw Error("divergence span from " + quantity(low, "V") + " to " + quantity(high, "V"));

    // difference on a's times, b interpolated
    std::vector<double> times, differences;
    std::size_t upper = 1;
    for (std::size_t i = 0; i < a.time.size(); ++i) {
        double t = a.time[i];
        if (t < b.time.front() || t > b.time.back())
            continue;
        while (b.time[upper] < t)
            ++upper;
        double fraction = (t - b.time[upper - 1]) / (b.time[upper] - b.time[upper - 1]);
        double value = b.value[upper - 1] + fraction * (b.value[upper] - b.value[upper - 1]);
        times.push_back(t);
        differences.push_back(std::abs(a.value[i] - value));
    }

    // span between low and high
    auto crossing = std::find_if(differences.begin(), differences.end(), [&](double d) { return d > high; });
    if (crossing == differences.end())
        throw Error("the two runs never diverge beyond " + quantity(high, "V"));
    std::size_t last = static_cast<std::size_t>(crossing - differences.begin());
    std::size_t first = last;
    while (first > 0 && differences[first - 1] >= low)
        --first;
    if (first == 0)
        throw Error("the two runs differ by more than " + quantity(low, "V") + " from the start");
    if (last - first < 5)
        throw Error("the divergence span holds " + std::to_string(last - first) + " points, five are needed");

    // ln|D| against time
    double count = static_cast<double>(last - first);
    double mean_t = 0, mean_y = 0;
    for (std::size_t i = first; i < last; ++i) {
        mean_t += times[i] / count;
        mean_y += std::log(differences[i]) / count;
    }
    double covariance = 0, variance = 0;
    for (std::size_t i = first; i < last; ++i) {
        covariance += (times[i] - mean_t) * (std::log(differences[i]) - mean_y);
        variance += (times[i] - mean_t) * (times[i] - mean_t);
    }
    double slope = covariance / variance;
    if (!positive(slope))
        throw Error("the difference of the two runs does not grow between " + quantity(low, "V") + " and "
                    + quantity(high, "V"));
    return 1 / slope;
}

bool taus_agree(double fitted, double divergence)
{
    if (!positive(fitted) || !positive(divergence))
        throw Error("tau comparison of " + seconds(fitted) + " fitted and " + seconds(divergence) + " by divergence");
    return std::abs(divergence - fitted) <= 0.15 * fitted;
}

}
