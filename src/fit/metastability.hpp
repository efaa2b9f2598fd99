#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace settle::fit {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// data edges and sides of the balance
constexpr int rising = 0, falling = 1;
constexpr int early = +1, late = -1;  // data edge before or after the balance offset

// one resolution run: t_r at distance |d - d_b| from the balance, both in seconds
struct Resolution {
    int edge = rising;
    int side = early;
    double distance = 0;
    double time = 0;
};

// a pair of runs at d_b + delta and d_b - delta
struct Pair {
    double delta = 0;
    bool opposite = false;  // the two runs settled to opposite values
    double early = 0;       // t_r at d_b + delta, seconds
    double late = 0;        // t_r at d_b - delta
};

struct Floor {
    double floor = 0;         // the first delta that no longer resolves
    double tau_estimate = 0;  // median decade growth over ln 10, before the floor
};

// pairs with delta falling by decades; the floor is the first delta whose pair is not opposite, or on either of
// whose sides the resolution time grew by less than half, or more than one and a half, of tau ln 10 over its
// decade. Pairs that never reach a floor, or fewer than three opposite pairs ahead of it, are an Error.
Floor floor_of(const std::vector<Pair>& pairs);

// the distances of the validity window: t_r on both sides above settle plus two tau, and a thousand floors or
// more; settle is the time the closing clock edge takes past its threshold, during which the loop's gain is
// still rising
std::vector<double> validity_window(const std::vector<Pair>& pairs, const Floor& floor, double settle = 0);

// one tau over every edge and side, t = b(edge, side) - tau ln(distance / 1 s), least squares
struct TauFit {
    double tau = 0;
    std::map<std::pair<int, int>, double> intercept;  // by (edge, side)
    double worst_residual = 0;                        // seconds, absolute
    std::size_t points = 0;
};
TauFit fit_tau(const std::vector<Resolution>& points);

// each data edge's own fit over both of its sides, with an intercept for each side; an edge without points of
// both sides is an Error
std::array<TauFit, 2> fit_edges(const std::vector<Resolution>& points);

// t_r that the fit predicts at a distance on one side of one edge
double predicted_time(const TauFit& fit, int edge, int side, double distance);

// resolution time must grow as the distance shrinks on every edge and side; an Error names the first that does not
void require_monotonic(const std::vector<Resolution>& points);

// the distance on one side of one edge at which the sweep reaches time, interpolated straight in ln distance
// between the neighbouring points; a time outside the side's sweep is an Error
double distance_at(const std::vector<Resolution>& points, int edge, int side, double time);

// T0 of one edge from window widths (t_r, width) with tau held: ln T0 = mean of ln w + t / tau
double fit_t0(const std::vector<std::pair<double, double>>& widths, double tau);

// the edge whose T0 is larger, with its T0
std::pair<int, double> published_edge(const std::array<double, 2>& t0);

// The envelope of the two edges: the larger tau with the larger T0, whose window T0 exp(-t / tau) is at least as
// wide as either edge's at every resolution time. Where one edge holds both, it is that edge's own fit.
struct Envelope {
    double tau = 0, t0 = 0;
    int tau_edge = rising, t0_edge = rising;
    bool own_fit() const { return tau_edge == t0_edge; }
};
Envelope envelope_of(const std::array<TauFit, 2>& fits, const std::array<double, 2>& t0);

// the window width T0 exp(-t / tau)
double predicted_width(double t0, double tau, double time);

// worst of a set of comparisons, with the index of the worst point
struct Worst {
    double value = 0;
    std::size_t index = 0;
    bool pass = false;
};

// predicted against direct t_r at unseen points, each within 5% of the direct value or 2 ps, whichever is larger;
// value is the worst error as a fraction of its own bound
Worst check_unseen_offsets(const TauFit& fit, const std::vector<Resolution>& direct);
Worst check_unseen_offsets(const std::array<TauFit, 2>& fits, const std::vector<Resolution>& direct);

// width ratios, larger over smaller, each within 1.05; value is the worst ratio
Worst check_width_ratios(const std::vector<std::pair<double, double>>& predicted_and_direct);

// the sweep's t_r against the repeat's with the perturbed step from its own balance, each within 2 ps; value is
// the worst difference in seconds, and a repeat that settled otherwise (NaN) misses
Worst check_repeat(const std::vector<std::pair<double, double>>& first_and_repeat);

// the second balance within a thousand floors of the first; value is the distance in floors
Worst check_second_balance(double first, double second, double floor);

// Which of one side's output crossings, (distance, t_r) with NaN where the output does not cross, still grow with
// the logarithm. A crossing has stopped growing when it has a neighbouring distance that crosses as well and
// every such step grows by less than half of tau ln(ratio of the distances), the floor's lower bound; a step
// above the band still grows, so a crossing far off the model in the middle of a side stays gated. The flags
// are in the order of the points, which may come in any order.
std::vector<bool> growing_crossings(const std::vector<std::pair<double, double>>& points, double tau);

// fit residuals must stay under 1.5 ps before any playback, on every edge's own fit
bool residuals_pass(const TauFit& fit);
bool residuals_pass(const std::array<TauFit, 2>& fits);

// a waveform as time and value columns
struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

// tau from the divergence of two runs straddling the balance: the slope of ln|a - b| against time while the
// difference lies between low and high, by least squares; too few points in that span is an Error
double divergence_tau(const Waveform& a, const Waveform& b, double low = 10e-6, double high = 1e-3);

// the fitted and the divergence tau within 15% of the fitted one
bool taus_agree(double fitted, double divergence);

}
