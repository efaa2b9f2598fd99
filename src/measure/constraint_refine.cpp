#include "measure/constraint_driver.hpp"

#include <cmath>

#include "measure/axis.hpp"

namespace settle::measure {

namespace {

// Where a pulse interval joins a width of its own to one held at the narrowest full-swing pulse, the table has a
// kink that halving approaches only slowly, so the split goes where the line of the held widths reaches the
// unheld width. The line runs through two held entries, or through one and the origin.
double pulse_split(const ConstraintTable& table, std::size_t i)
{
    const auto& slews = table.values.index_1;
    const auto& widths = table.values.values;
    double half = middle(slews, i);
    if (table.clamped.size() != widths.size() || table.clamped[i] || !table.clamped[i + 1])
        return half;
    double slope = widths[i + 1] / slews[i + 1];
    double intercept = 0;
    if (i + 2 < slews.size() && table.clamped[i + 2]) {
        slope = (widths[i + 2] - widths[i + 1]) / (slews[i + 2] - slews[i + 1]);
        intercept = widths[i + 1] - slope * slews[i + 1];
    }
    if (!(slope > 0))
        return half;
    double meeting = round6((widths[i] - intercept) / slope);
    return meeting > slews[i] && meeting < slews[i + 1] ? meeting : half;
}

void split(std::vector<double>& axis, const std::map<std::size_t, int>& cuts)
{
    std::vector<double> added;
    for (const auto& [interval, k] : cuts)
        for (int m = 1; m < k; ++m)
            added.push_back(round6(axis[interval] + (axis[interval + 1] - axis[interval]) * m / k));
    for (double value : added)
        insert_sorted(axis, value);
}

}

// a point that missed is bisected for its error, with the cell's edge middles where only a centre missed
void ConstraintDriver::bisect_misses(const std::map<std::size_t, std::vector<CheckPoint>>& missed, int round)
{
    std::vector<Task> direct;
    for (const auto& [c, points] : missed) {
        if (done_[c])
            continue;
        std::set<std::pair<double, double>> wanted;
        const auto& grid = grids_[c];
        for (const auto& point : points) {
            wanted.insert({point.related, point.constrained});
            if (point.axis == 0) {
                wanted.insert({point.related, grid.constrained[point.j]});
                wanted.insert({point.related, grid.constrained[point.j + 1]});
                wanted.insert({grid.related[point.i], point.constrained});
                wanted.insert({grid.related[point.i + 1], point.constrained});
            }
        }
        for (const auto& [related, constrained] : wanted)
            for (std::size_t s = 0; s < constraints_[c].states.size(); ++s) {
                double other = second(c, constrained);
                if (!measured_.count(Key{c, s, related, other}))
                    direct.push_back(bisect(c, s, related, constrained, out_[c].values.interpolate(related, other),
                                            false));
            }
    }
    store(direct, run(direct, "direct" + std::to_string(round)));
}

// each table that missed gains grid points where it missed, until its rounds run out; true while any is left
bool ConstraintDriver::refine(const std::map<std::size_t, std::vector<CheckPoint>>& missed, int round)
{
    bool any_left = false;
    for (std::size_t c = 0; c < constraints_.size(); ++c) {
        if (done_[c])
            continue;
        auto& table = out_[c];
        auto found = missed.find(c);
        if (found == missed.end()) {
            table.passed = true;
            done_[c] = true;
            continue;
        }
        auto error = [&](double related, double constrained) {
            double other = second(c, constrained);
            return std::fabs(table.values.interpolate(related, other) - largest(c, related, other).first);
        };
        // Each missed interval is cut into k equal parts, because a curved table's error falls with the square
        // of the interval: k is the square root of twice the miss over its bound, from 2 to 6. The factor of two
        // keeps a miss just past its bound from being cut into parts that miss again.
        std::map<std::size_t, int> parts_related, parts_constrained;
        auto parts = [&](double related, double constrained) {
            double direct = largest(c, related, second(c, constrained)).first;
            double ratio = error(related, constrained) / check_bound(direct, limits_);
            return std::clamp(static_cast<int>(std::ceil(std::sqrt(2 * ratio))), 2, 6);
        };
        auto cut = [](std::map<std::size_t, int>& into, std::size_t interval, int k) {
            into[interval] = std::max(into[interval], k);
        };
        std::set<double> kinks;
        for (const auto& point : found->second) {
            double other = second(c, point.constrained);
            table.misses.push_back({point.related, point.constrained, table.values.interpolate(point.related, other),
                                    largest(c, point.related, other).first, round});
            if (point.axis == 1 && constraints_[c].pulse && pulse_split(table, point.i) != point.related)
                kinks.insert(pulse_split(table, point.i));
            else if (point.axis == 1)
                cut(parts_related, point.i, parts(point.related, point.constrained));
            if (point.axis == 2)
                cut(parts_constrained, point.j, parts(point.related, point.constrained));
        }
        for (const auto& point : found->second) {
            if (point.axis != 0 || parts_related.count(point.i) || parts_constrained.count(point.j))
                continue;
            const auto& grid = grids_[c];
            double along_related = std::max(error(point.related, grid.constrained[point.j]),
                                            error(point.related, grid.constrained[point.j + 1]));
            double along_constrained = std::max(error(grid.related[point.i], point.constrained),
                                                error(grid.related[point.i + 1], point.constrained));
            if (along_related >= along_constrained)
                cut(parts_related, point.i, parts(point.related, point.constrained));
            else
                cut(parts_constrained, point.j, parts(point.related, point.constrained));
        }
        if (round == limits_.rounds) {
            table.passed = false;
            done_[c] = true;
            continue;
        }
        split(grids_[c].related, parts_related);
        split(grids_[c].constrained, parts_constrained);
        for (double kink : kinks)
            insert_sorted(grids_[c].related, kink);
        table.rounds = round + 1;
        any_left = true;
    }
    return any_left;
}

}
