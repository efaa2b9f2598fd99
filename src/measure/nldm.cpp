#include "measure/nldm.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <tuple>

namespace settle::measure {

namespace {

using Key = std::tuple<std::size_t, std::size_t, double, double>;  // arc, stimulus, slew, load

struct Grid {
    std::vector<double> slews, loads;
};

std::vector<std::pair<double, double>> check_points(const Grid& grid)
{
    std::vector<std::pair<double, double>> out;
    for (std::size_t i = 0; i < grid.slews.size(); ++i)
        for (std::size_t j = 0; j < grid.loads.size(); ++j) {
            out.emplace_back(grid.slews[i], grid.loads[j]);
            if (i + 1 < grid.slews.size())
                out.emplace_back(round6((grid.slews[i] + grid.slews[i + 1]) / 2), grid.loads[j]);
            if (j + 1 < grid.loads.size())
                out.emplace_back(grid.slews[i], round6((grid.loads[j] + grid.loads[j + 1]) / 2));
            if (i + 1 < grid.slews.size() && j + 1 < grid.loads.size())
                out.emplace_back(round6((grid.slews[i] + grid.slews[i + 1]) / 2),
                                 round6((grid.loads[j] + grid.loads[j + 1]) / 2));
        }
    return out;
}

double pick(const PointResult& result, int table)
{
    switch (table) {
    case 0: return result.cell_rise;
    case 1: return result.cell_fall;
    case 2: return result.rise_transition;
    default: return result.fall_transition;
    }
}

liberty::Table& table_of(ArcTables& tables, int table)
{
    switch (table) {
    case 0: return tables.cell_rise;
    case 1: return tables.cell_fall;
    case 2: return tables.rise_transition;
    default: return tables.fall_transition;
    }
}

std::string format_point(double slew, double load)
{
    char text[96];
    std::snprintf(text, sizeof text, "slew %.4g ps, load %.4g fF", slew * 1e12, load * 1e15);
    return text;
}

}

std::size_t slowest_of(const std::vector<double>& values)
{
    std::size_t found = values.size();
    for (std::size_t index = 0; index < values.size(); ++index)
        if (!std::isnan(values[index]) && (found == values.size() || values[index] > values[found]))
            found = index;
    if (found == values.size())
        throw Error("no side state times this edge");
    return found;
}

double round6(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.5e", value);
    return std::strtod(text, nullptr);
}

double miss_ratio(double table, double direct, const RefineLimits& limits)
{
    double bound = std::max(std::fabs(direct) * limits.percent / 100, limits.seconds);
    return std::fabs(table - direct) / bound;
}

std::vector<ArcTables> measure_tables(const Bench& bench, const std::vector<Arc>& arcs, const std::vector<Axes>& axes,
                                      const RefineLimits& limits)
{
    return measure_tables(bench.cell, arcs, axes, limits, [&](const std::vector<Point>& points, const std::string& stage) {
        return run_points(bench, points, stage);
    });
}

std::vector<ArcTables> measure_tables(const std::string& cell, const std::vector<Arc>& arcs, const std::vector<Axes>& axes,
                                      const RefineLimits& limits, const Runner& runner)
{
    if (axes.size() != arcs.size())
        throw Error(cell + ": " + std::to_string(axes.size()) + " grids for " + std::to_string(arcs.size()) + " arcs");
    std::vector<Grid> grids(arcs.size());
    for (std::size_t a = 0; a < arcs.size(); ++a) {
        const auto& slews = axes[a].slews;
        const auto& loads = axes[a].loads;
        if (slews.empty() || loads.empty())
            throw Error(cell + ": empty slew or load list");
        if (arcs[a].stimuli.empty())
            throw Error(cell + ": arc " + arcs[a].related_pin + " to " + arcs[a].pin + " has no stimulus");
        for (double slew : slews)
            insert_sorted(grids[a].slews, round6(slew));
        for (double load : loads)
            insert_sorted(grids[a].loads, round6(load));
    }

    std::map<Key, PointResult> measured;
    std::vector<ArcTables> out(arcs.size());
    std::vector<bool> done(arcs.size(), false);
    std::vector<int> runs(arcs.size(), 0);

    for (int round = 0;; ++round) {
        // every point that this round's grids need and that is not yet measured
        std::vector<Point> points;
        std::vector<Key> keys;
        for (std::size_t a = 0; a < arcs.size(); ++a) {
            if (done[a])
                continue;
            for (const auto& [slew, load] : check_points(grids[a]))
                for (std::size_t s = 0; s < arcs[a].stimuli.size(); ++s) {
                    Key key{a, s, slew, load};
                    if (measured.count(key))
                        continue;
                    const auto& stimulus = arcs[a].stimuli[s];
                    points.push_back(point_of(stimulus, Point::Kind::delay, arcs[a].related_pin, arcs[a].pin,
                                              slew, load));
                    points.back().table = arcs[a].related_pin + "_" + arcs[a].pin + "_" + arcs[a].timing_type;
                    keys.push_back(key);
                }
        }
        if (!points.empty()) {
            auto results = runner(points, "nldm" + std::to_string(round));
            if (results.size() != points.size())
                throw Error(cell + ": " + std::to_string(results.size()) + " results for " + std::to_string(points.size())
                            + " points");
            for (std::size_t k = 0; k < keys.size(); ++k) {
                std::size_t a = std::get<0>(keys[k]);
                ++runs[a];
                if (!results[k].error.empty()) {
                    // a failure inside an arc's points voids that arc alone
                    if (out[a].error.empty()) {
                        out[a].arc = arcs[a];
                        out[a].error = results[k].error;
                    }
                    done[a] = true;
                    continue;
                }
                measured[keys[k]] = results[k];
            }
        }

        bool any_left = false;
        for (std::size_t a = 0; a < arcs.size(); ++a) {
            if (done[a])
                continue;
            const Grid& grid = grids[a];
            const Arc& arc = arcs[a];

            // slowest side state of each point, among the stimuli that time the table's edge
            auto slowest = [&](int table, double slew, double load) {
                std::vector<double> values;
                for (std::size_t s = 0; s < arc.stimuli.size(); ++s)
                    values.push_back(pick(measured.at(Key{a, s, slew, load}), table));
                return slowest_of(values);
            };
            auto value = [&](int table, double slew, double load) {
                return pick(measured.at(Key{a, slowest(table, slew, load), slew, load}), table);
            };
            const bool timed[4] = {arc.rises(), arc.falls(), arc.rises(), arc.falls()};

            ArcTables tables;
            tables.arc = arc;
            for (int table = 0; table < 4; ++table) {
                if (!timed[table])
                    continue;
                auto& t = table_of(tables, table);
                t.index_1 = grid.slews;
                t.index_2 = grid.loads;
                for (double slew : grid.slews)
                    for (double load : grid.loads) {
                        std::size_t state = slowest(table, slew, load);
                        tables.states[table].push_back(state);
                        t.values.push_back(pick(measured.at(Key{a, state, slew, load}), table));
                    }
            }

            // checks between grid points: each interval's centre on every grid line, and each cell's centre
            std::size_t n_slews = grid.slews.size(), n_loads = grid.loads.size();
            std::vector<double> slew_error(n_slews, 0), load_error(n_loads, 0);
            std::set<double> split_slews, split_loads;
            double worst = 0;
            std::string where;
            auto check = [&](double slew, double load) {
                double largest = 0;
                for (int table = 0; table < 4; ++table) {
                    if (!timed[table])
                        continue;
                    double direct = value(table, slew, load);
                    double ratio = miss_ratio(table_of(tables, table).interpolate(slew, load), direct, limits);
                    if (ratio > worst) {
                        worst = ratio;
                        where = std::string(table_names[table]) + " at " + format_point(slew, load);
                    }
                    largest = std::max(largest, ratio);
                }
                return largest;
            };
            auto middle = [](const std::vector<double>& axis, std::size_t i) {
                return round6((axis[i] + axis[i + 1]) / 2);
            };
            for (std::size_t i = 0; i + 1 < n_slews; ++i)
                for (std::size_t j = 0; j < n_loads; ++j)
                    slew_error[i] = std::max(slew_error[i], check(middle(grid.slews, i), grid.loads[j]));
            for (std::size_t i = 0; i < n_slews; ++i)
                for (std::size_t j = 0; j + 1 < n_loads; ++j)
                    load_error[j] = std::max(load_error[j], check(grid.slews[i], middle(grid.loads, j)));
            for (std::size_t i = 0; i + 1 < n_slews; ++i)
                if (slew_error[i] > 1)
                    split_slews.insert(middle(grid.slews, i));
            for (std::size_t j = 0; j + 1 < n_loads; ++j)
                if (load_error[j] > 1)
                    split_loads.insert(middle(grid.loads, j));
            for (std::size_t i = 0; i + 1 < n_slews; ++i)
                for (std::size_t j = 0; j + 1 < n_loads; ++j) {
                    if (check(middle(grid.slews, i), middle(grid.loads, j)) <= 1)
                        continue;
                    if (slew_error[i] > 1 || load_error[j] > 1)
                        continue;
                    if (slew_error[i] >= load_error[j])
                        split_slews.insert(middle(grid.slews, i));
                    else
                        split_loads.insert(middle(grid.loads, j));
                }

            tables.worst_miss = worst;
            tables.worst_where = where;
            tables.rounds = round;
            bool clean = split_slews.empty() && split_loads.empty();
            if (clean || round == limits.rounds) {
                tables.passed = clean;
                out[a] = tables;
                done[a] = true;
                continue;
            }
            for (double slew : split_slews)
                insert_sorted(grids[a].slews, slew);
            for (double load : split_loads)
                insert_sorted(grids[a].loads, load);
            any_left = true;
        }
        if (!any_left)
            break;
    }
    for (std::size_t a = 0; a < arcs.size(); ++a)
        out[a].runs = runs[a];
    return out;
}

std::vector<PinCapacitance> measure_capacitance(const Bench& bench, const std::vector<PinStimuli>& pins,
                                                double slew, double load)
{
    // a handful of points a pin, so one session table a pin
    return measure_capacitance(bench.cell, bench.corner.vdd, pins, slew, load,
                               [&](const std::vector<Point>& points, const std::string& stage) {
                                   return run_points(bench, points, stage, 1);
                               });
}

std::vector<PinCapacitance> measure_capacitance(const std::string& cell, double vdd, const std::vector<PinStimuli>& pins,
                                                double slew, double load, const Runner& runner)
{
    std::vector<Point> points;
    std::vector<std::size_t> owner;
    for (std::size_t p = 0; p < pins.size(); ++p)
        for (const auto& stimulus : pins[p].stimuli) {
            points.push_back(point_of(stimulus, Point::Kind::charge, pins[p].pin, "", round6(slew), round6(load)));
            points.back().table = "capacitance_" + pins[p].pin;
            owner.push_back(p);
        }
    auto results = runner(points, "capacitance");
    if (results.size() != points.size())
        throw Error(cell + ": " + std::to_string(results.size()) + " results for " + std::to_string(points.size())
                    + " points");

    std::vector<PinCapacitance> out;
    for (const auto& pin : pins)
        out.push_back({pin.pin, 0, 0, 0, ""});
    for (std::size_t k = 0; k < points.size(); ++k) {
        auto& pin = out[owner[k]];
        ++pin.runs;
        if (!results[k].error.empty() || !pin.error.empty()) {
            if (pin.error.empty())
                pin.error = results[k].error;
            continue;
        }
        double rise = results[k].rise_charge / vdd;
        double fall = results[k].fall_charge / vdd;
        if (!(rise > 0) || !(fall > 0))
            throw Error(cell + ": pin " + pin.pin + " draws no charge over its swing");
        pin.rise = std::max(pin.rise, rise);
        pin.fall = std::max(pin.fall, fall);
    }
    return out;
}

}
