#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <limits>

#include "fit/metastability.hpp"
#include "support.hpp"

using namespace settle;
using namespace settle::fit;

namespace {

const double tau = 65e-12;
const double ps = 1e-12;

std::string error_of_fit(const std::function<void()>& body)
{
    return support::error_of<fit::Error>(body);
}

// 1e-13 to 1e-16 s, two a decade
std::vector<double> sweep_distances(double first = -13, double last = -16)
{
    std::vector<double> out;
    for (double exponent = first; exponent >= last - 1e-9; exponent -= 0.5)
        out.push_back(std::pow(10.0, exponent));
    return out;
}

void add_side(std::vector<Resolution>& points, int edge, int side, double intercept, double slope,
              const std::vector<double>& distances)
{
    for (double distance : distances) {
        Resolution point;
        point.edge = edge;
        point.side = side;
        point.distance = distance;
        point.time = intercept - slope * std::log(distance);
        points.push_back(point);
    }
}

const std::map<std::pair<int, int>, double> intercepts = {
    {{rising, early}, -1.745e-9},
    {{rising, late}, -1.760e-9},
    {{falling, early}, -1.738e-9},
    {{falling, late}, -1.752e-9},
};

std::vector<Resolution> exact_sweep()
{
    std::vector<Resolution> points;
    for (const auto& [group, intercept] : intercepts)
        add_side(points, group.first, group.second, intercept, tau, sweep_distances());
    return points;
}

// a side whose distance at time t is scale exp(-t / tau)
double intercept_for(double scale, double slope = tau)
{
    return slope * std::log(scale);
}

// an edge whose sides lie at early_scale and late_scale exp(-t / slope), so T0 is their sum
void add_edge(std::vector<Resolution>& points, int edge, double slope, double early_scale, double late_scale)
{
    auto distances = sweep_distances(-13, -18);
    add_side(points, edge, early, intercept_for(early_scale, slope), slope, distances);
    add_side(points, edge, late, intercept_for(late_scale, slope), slope, distances);
}

double t0_of(const std::vector<Resolution>& points, int edge, double slope)
{
    std::vector<std::pair<double, double>> widths;
    for (double t : {250 * ps, 300 * ps, 350 * ps})
        widths.push_back({t, distance_at(points, edge, early, t) + distance_at(points, edge, late, t)});
    return fit_t0(widths, slope);
}

Pair pair_at(double delta, bool opposite, double mean)
{
    Pair pair;
    pair.delta = delta;
    pair.opposite = opposite;
    pair.early = mean + 1 * ps;
    pair.late = mean - 1 * ps;
    return pair;
}

// decades from 1e-12 s with t_r growing by tau ln 10 each decade, then a short growth and a pair that agrees
std::vector<Pair> floor_pairs(double last_growth)
{
    std::vector<Pair> pairs;
    double mean = 100 * ps;
    double delta = 1e-12;
    for (int i = 0; i < 7; ++i) {
        pairs.push_back(pair_at(delta, true, mean));
        mean += tau * std::log(10.0);
        delta /= 10;
    }
    mean += last_growth - tau * std::log(10.0);
    pairs.push_back(pair_at(delta, true, mean));
    pairs.push_back(pair_at(delta / 10, false, 0));
    return pairs;
}

Waveform diverging(double step, double end, double sign, double stop = 1)
{
    Waveform wave;
    for (double t = 0; t <= end + 1e-18; t += step) {
        double difference = 1e-6 * std::exp(std::min(t, stop) / 60e-12);
        wave.time.push_back(t);
        wave.value.push_back(0.4 + 2e8 * t + sign * difference / 2);
    }
    return wave;
}

}

TEST(Fit, RecoversTauAndIntercepts)
{
    auto fit = fit_tau(exact_sweep());

    EXPECT_NEAR(fit.tau, tau, tau * 1e-6);
    EXPECT_EQ(fit.points, 28u);
    ASSERT_EQ(fit.intercept.size(), 4u);
    for (const auto& [group, intercept] : intercepts)
        EXPECT_NEAR(fit.intercept.at(group), intercept, std::abs(intercept) * 1e-6);
    EXPECT_LT(fit.worst_residual, 1e-18);
    EXPECT_TRUE(residuals_pass(fit));
    EXPECT_NEAR(predicted_time(fit, falling, late, 1e-15), -1.752e-9 - tau * std::log(1e-15), 1e-18);
}

TEST(Fit, FloorAndValidityWindow)
{
    auto floor = floor_of(floor_pairs(10 * ps));
    EXPECT_NEAR(floor.floor, 1e-19, 1e-31);
    EXPECT_NEAR(floor.tau_estimate, tau, tau * 1e-9);

    // 1e-12 s is under two tau, 1e-17 s under a thousand floors
    auto window = validity_window(floor_pairs(10 * ps), floor);
    ASSERT_EQ(window.size(), 4u);
    EXPECT_NEAR(window.front(), 1e-13, 1e-25);
    EXPECT_NEAR(window.back(), 1e-16, 1e-28);

    Floor given;
    given.floor = 1e-20;
    given.tau_estimate = tau;
    std::vector<Pair> edges = {
        pair_at(0.9999e-17, true, 500 * ps),
        pair_at(1.0001e-17, true, 500 * ps),
        pair_at(1e-13, true, 500 * ps),
        pair_at(2e-13, true, 500 * ps),
        pair_at(3e-13, true, 500 * ps),
        pair_at(4e-13, true, 500 * ps),
        pair_at(5e-13, false, 500 * ps),
    };
    edges[2].late = 2 * tau * (1 - 1e-4);
    edges[3].late = 2 * tau * (1 + 1e-4);
    edges[4].early = 2 * tau * (1 - 1e-4);
    edges[5].early = 2 * tau * (1 + 1e-4);
    window = validity_window(edges, given);
    EXPECT_EQ(window, (std::vector<double>{1.0001e-17, 2e-13, 4e-13}));

    // the same edges counted after a closing clock edge that takes 400 ps past its threshold
    for (auto& pair : edges)
        for (double* time : {&pair.early, &pair.late})
            *time += 400 * ps;
    EXPECT_EQ(validity_window(edges, given, 400 * ps), (std::vector<double>{1.0001e-17, 2e-13, 4e-13}));
    EXPECT_EQ(validity_window(edges, given, 401 * ps), (std::vector<double>{1.0001e-17}));
}

TEST(Fit, FloorOnGrowthLimit)
{
    double half = tau * std::log(10.0) / 2;
    auto floor = floor_of(floor_pairs(half * (1 - 1e-3)));
    EXPECT_NEAR(floor.floor, 1e-19, 1e-31);

    floor = floor_of(floor_pairs(half * (1 + 1e-3)));
    EXPECT_NEAR(floor.floor, 1e-20, 1e-32);
}

TEST(Fit, FloorOnOneSideGrowingApart)
{
    // the mean growth stays at tau ln 10 while one side grows 0.1% past one and a half times it
    double decade = tau * std::log(10.0);
    for (bool early : {true, false}) {
        auto pairs = floor_pairs(decade);
        double shift = (decade / 2) * (1 + 1e-3);
        Pair& last = pairs[pairs.size() - 2];
        (early ? last.early : last.late) += shift;
        (early ? last.late : last.early) -= shift;
        EXPECT_NEAR(floor_of(pairs).floor, 1e-19, 1e-31);

        pairs = floor_pairs(decade);
        shift = (decade / 2) * (1 - 1e-3);
        Pair& inside = pairs[pairs.size() - 2];
        (early ? inside.early : inside.late) += shift;
        (early ? inside.late : inside.early) -= shift;
        EXPECT_NEAR(floor_of(pairs).floor, 1e-20, 1e-32);
    }
}

TEST(Fit, FloorEstimateIsTheMedian)
{
    for (auto order : {std::vector<double>{150, 140, 165}, std::vector<double>{165, 150, 140}}) {
        std::vector<Pair> pairs;
        double mean = 100 * ps;
        double delta = 1e-12;
        pairs.push_back(pair_at(delta, true, mean));
        for (double growth : order) {
            mean += growth * ps;
            delta /= 10;
            pairs.push_back(pair_at(delta, true, mean));
        }
        pairs.push_back(pair_at(delta / 10, false, 0));
        EXPECT_NEAR(floor_of(pairs).tau_estimate, 150 * ps / std::log(10.0), 1e-20);
    }
}

TEST(Fit, FloorSearchFailures)
{
    // never reaches a floor
    auto pairs = floor_pairs(tau * std::log(10.0));
    pairs.back().opposite = true;
    pairs.back().early = pairs[pairs.size() - 2].early + tau * std::log(10.0);
    pairs.back().late = pairs[pairs.size() - 2].late + tau * std::log(10.0);
    EXPECT_NE(error_of_fit([&] { floor_of(pairs); }).find("without a floor"), std::string::npos);

    // three opposite pairs ahead of the floor are enough, two are not
    std::vector<Pair> short_pairs = {pair_at(1e-12, true, 100 * ps), pair_at(1e-13, true, 250 * ps),
                                     pair_at(1e-14, true, 400 * ps), pair_at(1e-15, false, 0)};
    EXPECT_NEAR(floor_of(short_pairs).floor, 1e-15, 1e-27);
    short_pairs.erase(short_pairs.begin());
    EXPECT_NE(error_of_fit([&] { floor_of(short_pairs); }), "");

    // garbled
    EXPECT_NE(error_of_fit([] { floor_of({}); }), "");
    pairs = floor_pairs(10 * ps);
    pairs[3].delta = pairs[3].delta * 2;
    EXPECT_NE(error_of_fit([&] { floor_of(pairs); }).find("decade"), std::string::npos);
    pairs = floor_pairs(10 * ps);
    pairs[2].late = std::numeric_limits<double>::quiet_NaN();
    EXPECT_NE(error_of_fit([&] { floor_of(pairs); }), "");
}

// sides of one edge at 3e-13 and 1e-13 exp(-t / tau) s, so T0 = 4e-13 s and at t_r = 300 ps the width is
// 4e-13 exp(-300 / 65) = 4e-13 * 0.00989837560720391 = 3.959350242881564e-15 s
TEST(Fit, T0AndWidthByHand)
{
    std::vector<Resolution> points;
    auto distances = sweep_distances(-13, -18);
    add_side(points, rising, early, intercept_for(3e-13), tau, distances);
    add_side(points, rising, late, intercept_for(1e-13), tau, distances);
    auto fit = fit_tau(points);
    ASSERT_NEAR(fit.tau, tau, tau * 1e-9);

    double width = distance_at(points, rising, early, 300 * ps) + distance_at(points, rising, late, 300 * ps);
    EXPECT_NEAR(width, 3.959350242881564e-15, 3.96e-15 * 1e-9);

    std::vector<std::pair<double, double>> widths;
    for (double t : {250 * ps, 300 * ps, 350 * ps, 400 * ps})
        widths.push_back({t, distance_at(points, rising, early, t) + distance_at(points, rising, late, t)});
    double t0 = fit_t0(widths, fit.tau);
    EXPECT_NEAR(t0, 4e-13, 4e-13 * 1e-9);
    EXPECT_NEAR(predicted_width(t0, fit.tau, 300 * ps), 3.959350242881564e-15, 3.96e-15 * 1e-9);
}

TEST(Fit, DistanceOutsideTheSweep)
{
    auto points = exact_sweep();
    double first = -1.745e-9 - tau * std::log(1e-13);
    double last = -1.745e-9 - tau * std::log(1e-16);
    EXPECT_NEAR(distance_at(points, rising, early, first), 1e-13, 1e-22);
    EXPECT_NEAR(distance_at(points, rising, early, last), 1e-16, 1e-25);
    EXPECT_NE(error_of_fit([&] { distance_at(points, rising, early, first - 0.01 * ps); }), "");
    EXPECT_NE(error_of_fit([&] { distance_at(points, rising, early, last + 0.01 * ps); }), "");
}

TEST(Fit, DistanceBetweenUnevenPoints)
{
    // three points of one side whose times do not follow one slope, so each interval has its own; the time
    // asked lies off the points and in the last interval, where straight interpolation in ln distance gives
    // ln d = ln 1e-15 + (520 - 470) / (640 - 470) * (ln 1e-17 - ln 1e-15)
    std::vector<Resolution> points{{rising, early, 1e-13, 300 * ps},
                                   {rising, early, 1e-15, 470 * ps},
                                   {rising, early, 1e-17, 640 * ps},
                                   {rising, late, 1e-13, 310 * ps}};
    double expected = std::exp(std::log(1e-15) + (50.0 / 170.0) * (std::log(1e-17) - std::log(1e-15)));
    EXPECT_NEAR(distance_at(points, rising, early, 520 * ps), expected, expected * 1e-12);

    // and in the first interval, whose slope differs
    expected = std::exp(std::log(1e-13) + (100.0 / 170.0) * (std::log(1e-15) - std::log(1e-13)));
    EXPECT_NEAR(distance_at(points, rising, early, 400 * ps), expected, expected * 1e-12);
}

TEST(Fit, PublishedEdgeFollowsT0)
{
    auto choose = [](double rising_early, double falling_early) {
        std::vector<Resolution> points;
        auto distances = sweep_distances(-13, -18);
        add_side(points, rising, early, intercept_for(rising_early), tau, distances);
        add_side(points, rising, late, intercept_for(1e-13), tau, distances);
        add_side(points, falling, early, intercept_for(falling_early), tau, distances);
        add_side(points, falling, late, intercept_for(1e-13), tau, distances);
        auto fit = fit_tau(points);
        std::array<double, 2> t0{};
        for (int edge : {rising, falling}) {
            std::vector<std::pair<double, double>> widths;
            for (double t : {250 * ps, 300 * ps, 350 * ps})
                widths.push_back({t, distance_at(points, edge, early, t) + distance_at(points, edge, late, t)});
            t0[edge] = fit_t0(widths, fit.tau);
        }
        return published_edge(t0);
    };

    auto chosen = choose(3e-13, 2e-13);
    EXPECT_EQ(chosen.first, rising);
    EXPECT_NEAR(chosen.second, 4e-13, 4e-13 * 1e-9);

    chosen = choose(2e-13, 3e-13);
    EXPECT_EQ(chosen.first, falling);
    EXPECT_NEAR(chosen.second, 4e-13, 4e-13 * 1e-9);

    EXPECT_EQ(published_edge({3e-13, 2e-13}).first, rising);
    EXPECT_EQ(published_edge({2e-13, 3e-13}).first, falling);
    EXPECT_NE(error_of_fit([] { published_edge({0, 2e-13}); }), "");
}

TEST(Fit, WidthRatios)
{
    EXPECT_FALSE(check_width_ratios({{1.0501e-15, 1e-15}}).pass);
    EXPECT_FALSE(check_width_ratios({{1e-15, 1.0501e-15}}).pass);
    EXPECT_TRUE(check_width_ratios({{1.0499e-15, 1e-15}}).pass);
    EXPECT_TRUE(check_width_ratios({{1e-15, 1.0499e-15}}).pass);

    auto worst = check_width_ratios({{1.02e-15, 1e-15}, {1e-15, 1.04e-15}});
    EXPECT_EQ(worst.index, 1u);
    EXPECT_NEAR(worst.value, 1.04, 1e-12);
    worst = check_width_ratios({{1e-15, 1.04e-15}, {1.02e-15, 1e-15}});
    EXPECT_EQ(worst.index, 0u);
    EXPECT_NEAR(worst.value, 1.04, 1e-12);

    EXPECT_NE(error_of_fit([] { check_width_ratios({{0, 1e-15}}); }), "");
    EXPECT_NE(error_of_fit([] { check_width_ratios({{1e-15, -1e-15}}); }), "");
    EXPECT_NE(error_of_fit([] { check_width_ratios({{std::nan(""), 1e-15}}); }), "");
    EXPECT_NE(error_of_fit([] { check_width_ratios({}); }), "");
}

TEST(Fit, ResidualLimit)
{
    // residuals are linear in the move of one point, so a 1 ps move gives the scale
    auto moved = [](double shift) {
        auto points = exact_sweep();
        points[10].time += shift;
        return fit_tau(points);
    };
    double scale = moved(1 * ps).worst_residual / (1 * ps);
    ASSERT_GT(scale, 0.5);

    auto fit = moved(1.51 * ps / scale);
    EXPECT_NEAR(fit.worst_residual, 1.51 * ps, 1e-4 * ps);
    EXPECT_FALSE(residuals_pass(fit));

    fit = moved(1.49 * ps / scale);
    EXPECT_NEAR(fit.worst_residual, 1.49 * ps, 1e-4 * ps);
    EXPECT_TRUE(residuals_pass(fit));

    EXPECT_NE(error_of_fit([] { residuals_pass(TauFit{}); }), "");
}

TEST(Fit, UnseenOffsets)
{
    auto fit = fit_tau(exact_sweep());
    auto direct_at = [&](double predicted, double direct_time) {
        Resolution point;
        point.edge = rising;
        point.side = early;
        point.distance = std::exp((fit.intercept.at({rising, early}) - predicted) / fit.tau);
        point.time = direct_time;
        return point;
    };

    // 5% rules at 500 ps, in both directions
    double large = 500 * ps;
    EXPECT_FALSE(check_unseen_offsets(fit, {direct_at(large, large / (1 + 0.05 * 1.001))}).pass);
    EXPECT_TRUE(check_unseen_offsets(fit, {direct_at(large, large / (1 + 0.05 * 0.999))}).pass);
    EXPECT_FALSE(check_unseen_offsets(fit, {direct_at(large, large / (1 - 0.05 * 1.001))}).pass);
    EXPECT_TRUE(check_unseen_offsets(fit, {direct_at(large, large / (1 - 0.05 * 0.999))}).pass);
    EXPECT_NEAR(check_unseen_offsets(fit, {direct_at(large, large / (1 + 0.05 * 1.001))}).value, 1.001, 1e-6);

    // 2 ps rules at 20 ps
    double small = 20 * ps;
    auto worst = check_unseen_offsets(fit, {direct_at(small, small - 2.002 * ps)});
    EXPECT_FALSE(worst.pass);
    EXPECT_NEAR(worst.value, 1.001, 1e-6);
    EXPECT_TRUE(check_unseen_offsets(fit, {direct_at(small, small - 1.998 * ps)}).pass);
    EXPECT_FALSE(check_unseen_offsets(fit, {direct_at(small, small + 2.002 * ps)}).pass);
    EXPECT_TRUE(check_unseen_offsets(fit, {direct_at(small, small + 1.998 * ps)}).pass);

    // worst of two, both orders
    auto smaller = direct_at(small, small + 1.0 * ps);
    auto larger = direct_at(small, small - 1.6 * ps);
    worst = check_unseen_offsets(fit, {smaller, larger});
    EXPECT_EQ(worst.index, 1u);
    EXPECT_NEAR(worst.value, 0.8, 1e-6);
    worst = check_unseen_offsets(fit, {larger, smaller});
    EXPECT_EQ(worst.index, 0u);
    EXPECT_NEAR(worst.value, 0.8, 1e-6);
    EXPECT_TRUE(worst.pass);

    // no offsets, or one on a side the fit never saw
    EXPECT_NE(error_of_fit([&] { check_unseen_offsets(fit, {}); }), "");
    std::vector<Resolution> alone;
    add_side(alone, rising, early, -1.745e-9, tau, sweep_distances());
    auto one_side = fit_tau(alone);
    auto late_point = direct_at(large, large);
    late_point.side = late;
    EXPECT_NE(error_of_fit([&] { check_unseen_offsets(one_side, {late_point}); }), "");
}

TEST(Fit, NonMonotonicSweep)
{
    auto points = exact_sweep();
    EXPECT_NO_THROW(require_monotonic(points));

    // the fifth falling late run comes back below the fourth
    std::size_t base = 0;
    while (points[base].edge != falling || points[base].side != late)
        ++base;
    points[base + 4].time = points[base + 3].time - 0.1 * ps;
    auto message = error_of_fit([&] { require_monotonic(points); });
    EXPECT_NE(message.find("falling data, late side"), std::string::npos) << message;
    EXPECT_NE(message.find("1e-15 s"), std::string::npos) << message;

    points = exact_sweep();
    points[base + 4].time = points[base + 3].time;
    EXPECT_NE(error_of_fit([&] { require_monotonic(points); }), "");
}

TEST(Fit, DivergenceTau)
{
    auto a = diverging(1 * ps, 600 * ps, +1);
    auto b = diverging(0.7 * ps, 600 * ps, -1);
    double measured = divergence_tau(a, b);
    EXPECT_NEAR(measured, 60 * ps, 60 * ps * 0.005);

    // five points between 10 uV and 1 mV are enough, four are not
    EXPECT_NEAR(divergence_tau(diverging(55 * ps, 600 * ps, +1), b), 60 * ps, 60 * ps * 0.005);
    EXPECT_NE(error_of_fit([&] { divergence_tau(diverging(70 * ps, 600 * ps, +1), b); }), "");

    // stops at 148 uV
    auto flat_a = diverging(1 * ps, 600 * ps, +1, 300 * ps);
    auto flat_b = diverging(0.7 * ps, 600 * ps, -1, 300 * ps);
    EXPECT_NE(error_of_fit([&] { divergence_tau(flat_a, flat_b); }).find("never diverge"), std::string::npos);

    auto garbled = a;
    garbled.value[200] = std::nan("");
    EXPECT_NE(error_of_fit([&] { divergence_tau(garbled, b); }), "");
    garbled = a;
    garbled.time.pop_back();
    EXPECT_NE(error_of_fit([&] { divergence_tau(garbled, b); }), "");
}

TEST(Fit, TausAgree)
{
    double fitted = 60 * ps;
    EXPECT_FALSE(taus_agree(fitted, fitted * 1.1501));
    EXPECT_TRUE(taus_agree(fitted, fitted * 1.1499));
    EXPECT_FALSE(taus_agree(fitted, fitted * 0.8499));
    EXPECT_TRUE(taus_agree(fitted, fitted * 0.8501));
    EXPECT_NE(error_of_fit([&] { taus_agree(fitted, 0); }), "");
}

TEST(Fit, GarbledSweep)
{
    auto points = exact_sweep();
    points[5].time = std::nan("");
    EXPECT_NE(error_of_fit([&] { fit_tau(points); }), "");
    EXPECT_NE(error_of_fit([&] { require_monotonic(points); }), "");

    points = exact_sweep();
    points[5].distance = 0;
    EXPECT_NE(error_of_fit([&] { fit_tau(points); }), "");
    EXPECT_NE(error_of_fit([&] { distance_at(points, rising, early, 300 * ps); }), "");

    // one more point than unknowns fits, as many as the unknowns do not
    std::vector<Resolution> few;
    add_side(few, rising, early, -1.745e-9, tau, {1e-13, 1e-14, 1e-15});
    EXPECT_NEAR(fit_tau(few).tau, tau, tau * 1e-6);
    few.pop_back();
    EXPECT_NE(error_of_fit([&] { fit_tau(few); }), "");

    // one distance only
    few.clear();
    add_side(few, rising, early, -1.745e-9, tau, {1e-14, 1e-14, 1e-14});
    EXPECT_NE(error_of_fit([&] { fit_tau(few); }), "");
    EXPECT_NE(error_of_fit([] { fit_tau({}); }), "");
}

// Each edge is fitted over its own sides with its own tau. With 65 ps on a rising and 72 ps on a falling edge, one
// tau over both leaves residuals of several picoseconds, and each edge's own fit none.
TEST(Fit, EachEdgeHasItsOwnTau)
{
    std::vector<Resolution> points;
    add_edge(points, rising, 65 * ps, 3e-13, 1e-13);
    add_edge(points, falling, 72 * ps, 2e-13, 2e-13);

    auto fits = fit_edges(points);
    EXPECT_NEAR(fits[rising].tau, 65 * ps, 1e-20);
    EXPECT_NEAR(fits[falling].tau, 72 * ps, 1e-20);
    EXPECT_EQ(fits[rising].intercept.size(), 2u);
    EXPECT_NEAR(fits[falling].intercept.at({falling, late}), intercept_for(2e-13, 72 * ps), 1e-20);
    EXPECT_LT(fits[rising].worst_residual, 1e-18);
    EXPECT_TRUE(residuals_pass(fits));
    EXPECT_GT(fit_tau(points).worst_residual, 5 * ps);

    // a residual just past the bound on one edge alone fails both orders of the edges
    for (int edge : {rising, falling}) {
        auto bent = fits;
        bent[edge].worst_residual = 1.5 * ps + 1e-16;
        EXPECT_FALSE(residuals_pass(bent)) << edge;
        bent[edge].worst_residual = 1.5 * ps - 1e-16;
        EXPECT_TRUE(residuals_pass(bent)) << edge;
    }

    // an edge with one side only, or none, cannot be fitted
    std::vector<Resolution> one_side;
    for (const auto& point : points)
        if (!(point.edge == falling && point.side == late))
            one_side.push_back(point);
    EXPECT_NE(error_of_fit([&] { fit_edges(one_side); }), "");
    std::vector<Resolution> one_edge;
    for (const auto& point : points)
        if (point.edge == rising)
            one_edge.push_back(point);
    EXPECT_NE(error_of_fit([&] { fit_edges(one_edge); }), "");
}

// Worked out for the rising edge of the sweep above: its sides at 3e-13 and 1e-13 exp(-t / 65 ps) give T0 = 4e-13 s
// and at t_r = 300 ps a width of 4e-13 exp(-300 / 65) = 3.959350242881564e-15 s. The falling edge's 72 ps must not
// enter it: with 72 ps the same widths would give T0 = 4e-13 exp(300 / 65 - 300 / 72) at 300 ps alone.
TEST(Fit, EdgeT0AndWidthByHand)
{
    std::vector<Resolution> points;
    add_edge(points, rising, 65 * ps, 3e-13, 1e-13);
    add_edge(points, falling, 72 * ps, 2e-13, 2e-13);
    auto fits = fit_edges(points);

    double t0 = t0_of(points, rising, fits[rising].tau);
    EXPECT_NEAR(t0, 4e-13, 4e-13 * 1e-9);
    EXPECT_NEAR(predicted_width(t0, fits[rising].tau, 300 * ps), 3.959350242881564e-15, 3.96e-15 * 1e-9);
    EXPECT_NEAR(t0_of(points, falling, fits[falling].tau), 4e-13, 4e-13 * 1e-9);
}

// The envelope takes the larger tau and the larger T0, from whichever edge holds each, in both orders; where one
// edge holds both it is that edge's own fit. Its window is at least as wide as either edge's at every time.
TEST(Fit, EnvelopeOfTheTwoEdges)
{
    auto envelope = [](double rising_tau, double rising_t0, double falling_tau, double falling_t0) {
        std::array<TauFit, 2> fits;
        fits[rising].tau = rising_tau;
        fits[falling].tau = falling_tau;
        return envelope_of(fits, {rising_t0, falling_t0});
    };

    auto split = envelope(72 * ps, 3e-13, 65 * ps, 5e-13);
    EXPECT_EQ(split.tau_edge, rising);
    EXPECT_EQ(split.t0_edge, falling);
    EXPECT_DOUBLE_EQ(split.tau, 72 * ps);
    EXPECT_DOUBLE_EQ(split.t0, 5e-13);
    EXPECT_FALSE(split.own_fit());
    for (double t : {0.0, 300 * ps, 1e-9, 10e-9}) {
        EXPECT_GE(predicted_width(split.t0, split.tau, t), predicted_width(3e-13, 72 * ps, t)) << t;
        EXPECT_GE(predicted_width(split.t0, split.tau, t), predicted_width(5e-13, 65 * ps, t)) << t;
    }

    auto swapped = envelope(65 * ps, 5e-13, 72 * ps, 3e-13);
    EXPECT_EQ(swapped.tau_edge, falling);
    EXPECT_EQ(swapped.t0_edge, rising);
    EXPECT_DOUBLE_EQ(swapped.tau, 72 * ps);
    EXPECT_DOUBLE_EQ(swapped.t0, 5e-13);

    auto own = envelope(65 * ps, 3e-13, 72 * ps, 5e-13);
    EXPECT_TRUE(own.own_fit());
    EXPECT_EQ(own.tau_edge, falling);
    EXPECT_DOUBLE_EQ(own.t0, 5e-13);
    own = envelope(72 * ps, 5e-13, 65 * ps, 3e-13);
    EXPECT_TRUE(own.own_fit());
    EXPECT_EQ(own.tau_edge, rising);

    EXPECT_NE(error_of_fit([&] { envelope(0, 3e-13, 65 * ps, 5e-13); }), "");
    EXPECT_NE(error_of_fit([&] { envelope(72 * ps, 3e-13, std::nan(""), 5e-13); }), "");
    EXPECT_NE(error_of_fit([&] { envelope(72 * ps, -1, 65 * ps, 5e-13); }), "");
}

// the repeat's t_r just past 2 ps from the sweep's, later or earlier, misses; just inside passes; the worst is
// the larger difference in either order; a repeat that settled otherwise misses, and a sweep time that is not a
// number is garbled
TEST(Fit, RepeatWithinTwoPicoseconds)
{
    const double first = 800e-12;
    for (double shift : {2.01e-12, -2.01e-12, 1.99e-12, -1.99e-12}) {
        SCOPED_TRACE(shift);
        auto worst = check_repeat({{first, first + shift}, {900e-12, 900.5e-12}});
        EXPECT_EQ(worst.pass, std::abs(shift) < 2e-12);
        EXPECT_NEAR(worst.value, std::abs(shift), 1e-18);
        EXPECT_EQ(worst.index, 0u);
    }
    auto worst = check_repeat({{first, first + 0.5e-12}, {900e-12, 901.5e-12}});
    EXPECT_EQ(worst.index, 1u);
    EXPECT_NEAR(worst.value, 1.5e-12, 1e-18);
    worst = check_repeat({{900e-12, 901.5e-12}, {first, first + 0.5e-12}});
    EXPECT_EQ(worst.index, 0u);
    EXPECT_NEAR(worst.value, 1.5e-12, 1e-18);
    EXPECT_TRUE(worst.pass);

    EXPECT_FALSE(check_repeat({{first, std::nan("")}, {900e-12, 900e-12}}).pass);
    EXPECT_FALSE(check_repeat({{900e-12, 900e-12}, {first, std::nan("")}}).pass);
    EXPECT_NE(error_of_fit([] { check_repeat({{std::nan(""), 800e-12}}); }), "");
    EXPECT_NE(error_of_fit([] { check_repeat({}); }), "");
}

// the second balance just past a thousand floors from the first, on either side, misses; just inside passes;
// a missing floor or a balance that is not a number is garbled
TEST(Fit, SecondBalanceWithinAThousandFloors)
{
    const double first = 76.16e-12, floor = 1e-21;
    for (double floors : {1000.5, -1000.5, 999.5, -999.5}) {
        SCOPED_TRACE(floors);
        auto check = check_second_balance(first, first + floors * floor, floor);
        EXPECT_EQ(check.pass, std::abs(floors) < 1000);
        EXPECT_NEAR(check.value, std::abs(floors), 1e-3 * std::abs(floors));
    }
    // a factor of ten in the floor moves the verdict
    EXPECT_FALSE(check_second_balance(first, first + 999.5 * floor, floor / 10).pass);
    EXPECT_NE(error_of_fit([&] { check_second_balance(first, first, 0); }), "");
    EXPECT_NE(error_of_fit([&] { check_second_balance(first, std::nan(""), floor); }), "");
    EXPECT_NE(error_of_fit([&] { check_second_balance(std::nan(""), first, floor); }), "");
}

// a step between two neighbouring decades just under half of tau ln 10 stalls both crossings, just over half
// grows, and so does a step past one and a half; the flags follow the points in either order; a crossing
// whose only neighbour does not cross, or an outlier in the middle of a side, is gated; a distance or tau that
// is not positive is garbled
TEST(Fit, OutputCrossingsThatGrowWithTheLogarithm)
{
    const double tau = 70e-12, decade = tau * std::log(10.0);
    for (double share : {0.49, 0.51, 1.49, 1.51}) {
        SCOPED_TRACE(share);
        bool grows = share > 0.5;
        std::vector<std::pair<double, double>> far_first{{1e-16, 800e-12}, {1e-17, 800e-12 + share * decade}};
        EXPECT_EQ(growing_crossings(far_first, tau), std::vector<bool>(2, grows));
        std::vector<std::pair<double, double>> near_first{far_first[1], far_first[0]};
        EXPECT_EQ(growing_crossings(near_first, tau), std::vector<bool>(2, grows));
    }

    // a flat run of crossings, then a jump, then growth at tau ln 10: the flat ones stall, but the last of them
    // steps up to the jump and is gated
    std::vector<std::pair<double, double>> flat{{1e-15, 409e-12}, {1e-16, 409e-12}, {1e-17, 409e-12},
                                                 {1e-18, 1420e-12}, {1e-19, 1420e-12 + decade}};
    EXPECT_EQ(growing_crossings(flat, tau), (std::vector<bool>{false, false, true, true, true}));

    // a middle point that does not cross leaves its neighbours without a step, and is not gated itself
    std::vector<std::pair<double, double>> gap{{1e-15, 600e-12}, {1e-16, std::nan("")}, {1e-17, 600e-12 + 2 * decade}};
    EXPECT_EQ(growing_crossings(gap, tau), (std::vector<bool>{true, false, true}));

    // a crossing 100 ps late in the middle of a side is gated, since it steps far up to it; the nearest one then
    // steps too little from it and stalls
    std::vector<std::pair<double, double>> outlier{{1e-15, 600e-12}, {1e-16, 600e-12 + decade + 100e-12},
                                                    {1e-17, 600e-12 + 2 * decade}};
    EXPECT_EQ(growing_crossings(outlier, tau), (std::vector<bool>{true, true, false}));

    // 0.99 tau ln 10 over a distance ratio of 100 is just under half of tau ln 100: stalled
    std::vector<std::pair<double, double>> wide{{1e-15, 600e-12}, {1e-17, 600e-12 + 0.99 * decade}};
    EXPECT_EQ(growing_crossings(wide, tau), std::vector<bool>(2, false));

    EXPECT_NE(error_of_fit([&] { growing_crossings(flat, 0); }), "");
    EXPECT_NE(error_of_fit([&] { growing_crossings({{0, 600e-12}, {1e-16, 700e-12}}, tau); }), "");
    EXPECT_NE(error_of_fit([&] { growing_crossings({{1e-15, 600e-12}}, std::nan("")); }), "");
}
