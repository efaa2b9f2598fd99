#include "measure/points.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include "measure/circuit.hpp"
#include "spice/deck.hpp"
#include "spice/session.hpp"

namespace settle::measure {

using spice::vector_lines;

namespace {

// slot length: twice the ramp, plus 1 ns, plus 20 ns for each pF of load, twice over
constexpr double slot_base = 1e-9;
constexpr double slot_per_farad = 20e-9 / 1e-12;

std::string ramp_of(const Bench& bench, double slew)
{
    const auto& t = bench.thresholds;
    return spice::number(full_ramp(slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate));
}

}

double slot_length(const Bench& bench, double slew, double load)
{
    const auto& t = bench.thresholds;
    double ramp = full_ramp(slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate);
    return 2 * (ramp + slot_base + load * slot_per_farad);
}

std::size_t boundaries_of(const std::vector<Levels>& slots)
{
    return slots.empty() ? 0 : slots.size() - 1;
}

namespace {

void validate(const Bench& bench, const std::vector<Point>& points, const std::string& title)
{
    if (points.empty())
        throw Error(title + ": no points");
    const auto& t = bench.thresholds;
    if (t.slew_lower_rise != t.slew_lower_fall || t.slew_upper_rise != t.slew_upper_fall)
        throw Error(bench.cell + ": rise and fall slew thresholds differ, which the decks do not support");
    for (const auto& point : points) {
        if (point.slots.empty())
            throw Error(title + ": a point without slots");
        for (const auto& levels : point.slots)
            for (const auto& input : bench.inputs)
                if (!levels.count(input))
                    throw Error(title + ": no level for input " + input);
        if (std::find(bench.inputs.begin(), bench.inputs.end(), point.related) == bench.inputs.end())
            throw Error(title + ": related pin " + point.related + " is not an input");
        if (point.kind == Point::Kind::delay
            && std::find(bench.outputs.begin(), bench.outputs.end(), point.output) == bench.outputs.end())
            throw Error(title + ": timed pin " + point.output + " is not an output");
        int last = static_cast<int>(point.slots.size()) - 1;
        if (point.rise_slot < 0 || point.rise_slot > last || point.fall_slot < 0 || point.fall_slot > last)
            throw Error(title + ": timed slot outside the stimulus");
        if (point.rise_slot == 0 && point.fall_slot == 0)
            throw Error(title + ": a point that times no edge");
        if (point.kind == Point::Kind::charge && (point.rise_slot == 0 || point.fall_slot == 0))
            throw Error(title + ": a charge point needs both edges");
    }
}

// the related pin switches at slot starts, the others half a slot earlier; edges past the stimulus come after
// the stop and repeat its last level
RunParameters parameters_of(const Bench& bench, const CircuitShape& shape, const Point& point, const std::string& title)
{
    if (boundaries_of(point.slots) > shape.boundaries)
        throw Error(title + ": a point of " + std::to_string(point.slots.size()) + " slots on a circuit of "
                    + std::to_string(shape.boundaries) + " edges an input");
    double slot = slot_length(bench, point.slew, point.load);
    double ramp = std::stod(ramp_of(bench, point.slew));
    double side_ramp = std::stod(ramp_of(bench, side_slew));
    double stop = slot * static_cast<double>(point.slots.size());

    RunParameters run;
    for (const auto& input : bench.inputs) {
        bool related = input == point.related;
        InputEdges edges;
        edges.level.assign(shape.boundaries + 1, point.slots.front().at(input) ? 1 : 0);
        edges.at.assign(shape.boundaries + 1, 0);
        edges.move.assign(shape.boundaries + 1, 0);
        edges.ramp.assign(shape.boundaries + 1, side_ramp);
        for (std::size_t b = 1; b <= shape.boundaries; ++b) {
            if (b < point.slots.size()) {
                edges.level[b] = point.slots[b].at(input) ? 1 : 0;
                edges.at[b] = static_cast<double>(b) * slot - (related ? 0 : slot / 2);
                edges.ramp[b] = related ? ramp : side_ramp;
            } else {
                edges.level[b] = edges.level[b - 1];
                edges.at[b] = stop + static_cast<double>(b) * 1e-9;
            }
        }
        run.inputs[input] = edges;
    }
    if (point.kind == Point::Kind::delay)
        run.loads[point.output] = point.load;

    // a consistent first guess for the operating point: the point's own first cycles set the value that it times
    if (bench.player && !shape.storage.empty())
        for (const auto& [net, level] : storage_holding(bench, point.slots.front(), {}, true))
            run.storage[net] = level > 0 ? 1 : 0;
    return run;
}

CircuitShape shape_for(const Bench& bench, const std::vector<Point>& points)
{
    CircuitShape shape = bench.shape;
    for (const auto& point : points)
        shape.boundaries = std::max(shape.boundaries, boundaries_of(point.slots));
    return shape;
}

std::string control_on(const Bench& bench, const CircuitShape& shape, const std::vector<Point>& points,
                       const std::string& title)
{
    validate(bench, points, title);
    const auto& t = bench.thresholds;

    // a vector a quantity, one entry a point
    std::vector<RunParameters> runs;
    std::vector<double> kinds, stops, steps, largests;
    std::vector<double> rise_starts, rise_ends, fall_starts, fall_ends, rise_inputs, fall_inputs, rise_timed, fall_timed;
    std::map<std::string, std::vector<double>> per_pin;
    for (const auto& point : points) {
        runs.push_back(parameters_of(bench, shape, point, title));
        double slot = slot_length(bench, point.slew, point.load);
        double ramp = full_ramp(point.slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate);
        kinds.push_back(point.kind == Point::Kind::delay ? 0 : 1);
        stops.push_back(slot * static_cast<double>(point.slots.size()));
        steps.push_back(std::max(ramp / 50, 0.5e-12));
        largests.push_back(std::max(ramp / 10, 100e-12));
        rise_starts.push_back(point.rise_slot * slot);
        rise_ends.push_back((point.rise_slot + 0.5) * slot);
        fall_starts.push_back(point.fall_slot * slot);
        fall_ends.push_back((point.fall_slot + 0.5) * slot);

        // charge is taken over the ramp alone. A window that lets the cell settle takes the charge between
        // two settled states, which is the same on both edges.
        if (point.kind == Point::Kind::charge) {
            rise_ends.back() = rise_starts.back() + ramp;
            fall_ends.back() = fall_starts.back() + ramp;
        }

        // an edge that is not timed gets slot 0's window and no meas
        auto related_at = [&](int timed) {
            if (timed == 0)
                return 0.0;
            if (point.slots[timed - 1].at(point.related) == point.slots[timed].at(point.related))
                throw Error(title + ": related pin " + point.related + " does not switch at a timed slot");
            return point.slots[timed].at(point.related) ? 1.0 : 0.0;
        };
        rise_inputs.push_back(related_at(point.rise_slot));
        fall_inputs.push_back(related_at(point.fall_slot));
        rise_timed.push_back(point.rise_slot > 0 ? 1 : 0);
        fall_timed.push_back(point.fall_slot > 0 ? 1 : 0);
        if (point.kind == Point::Kind::charge && (rise_inputs.back() != 1 || fall_inputs.back() != 0))
            throw Error(title + ": a charge point must raise its pin at rise_slot and lower it at fall_slot");
        for (const auto& input : bench.inputs)
            per_pin["related_" + input].push_back(input == point.related ? 1 : 0);
        for (const auto& output : bench.outputs)
            per_pin["timed_" + output].push_back(output == point.output ? 1 : 0);
    }
    auto parameters = parameter_lines(bench, shape, runs, "point", 2);

    std::ostringstream vectors;
    vectors << "* " << title << "\n";
    vectors << "let count = " << points.size() << "\n";
    vectors << vector_lines("kinds", kinds) << vector_lines("stops", stops) << vector_lines("steps", steps)
            << vector_lines("largests", largests) << vector_lines("rise_starts", rise_starts)
            << vector_lines("rise_ends", rise_ends) << vector_lines("fall_starts", fall_starts)
            << vector_lines("fall_ends", fall_ends) << vector_lines("rise_inputs", rise_inputs)
            << vector_lines("fall_inputs", fall_inputs) << vector_lines("rise_timed", rise_timed)
            << vector_lines("fall_timed", fall_timed);
    for (const auto& [name, values] : per_pin)
        vectors << vector_lines(name + "_all", values);
    vectors << parameters.vectors;

    std::ostringstream select;
    for (const auto& input : bench.inputs)
        select << "  let select_" << input << " = related_" << input << "_all[point]\n";
    for (const auto& output : bench.outputs)
        select << "  let timed_" << output << " = timed_" << output << "_all[point]\n";

    std::ostringstream input, output, current;
    input << "  let vin = 0";
    for (const auto& pin : bench.inputs)
        input << " + const.select_" << pin << "*v(" << pin << ")";
    input << "\n";
    output << "    let vout = 0";
    for (const auto& pin : bench.outputs)
        output << " + const.timed_" << pin << "*v(" << pin << ")";
    output << "\n";
    current << "    let iin = 0";
    for (const auto& pin : bench.inputs)
        current << " - const.select_" << pin << "*i(v_" << pin << ")";
    current << "\n";

    double vdd = bench.corner.vdd;
    std::map<std::string, std::string> values{
        {"VECTORS", vectors.str()},
        {"SELECT", select.str()},
        {"LOAD", parameters.load + (shape.held.empty() ? "" : "  alterparam hold = 0\n")},
        {"INPUT", input.str()},
        {"OUTPUT", output.str()},
        {"CURRENT", current.str()},
        {"VDD", spice::number(vdd)},
        {"IN_RISE", spice::number(t.input_rise * vdd)},
        {"IN_FALL", spice::number((1 - t.input_fall) * vdd)},
        {"OUT_RISE", spice::number(t.output_rise * vdd)},
        {"OUT_FALL", spice::number(t.output_fall * vdd)},
        {"LOW_RISE", spice::number(t.slew_lower_rise * vdd)},
        {"HIGH_RISE", spice::number(t.slew_upper_rise * vdd)},
        {"LOW_FALL", spice::number(t.slew_lower_fall * vdd)},
        {"HIGH_FALL", spice::number(t.slew_upper_fall * vdd)},
        {"DERATE", spice::number(t.slew_derate)},
    };
    return spice::fill(spice::deck_template("points.sp"), values, "decks/points.sp");
}

}

std::string points_control(const Bench& bench, const std::vector<Point>& points, const std::string& title)
{
    return control_on(bench, bench.shape, points, title);
}

std::string points_deck(const Bench& bench, const std::vector<Point>& points, const std::string& title)
{
    CircuitShape shape = shape_for(bench, points);
    return batch_deck(cell_circuit(bench, shape, title), control_on(bench, shape, points, title));
}

std::vector<PointResult> point_results(const spice::Results& results, const std::vector<Point>& points)
{
    if (results.get("points") != static_cast<double>(points.size()))
        throw spice::Error(results.deck() + ": the deck ran " + std::to_string(results.get("points")) + " of "
                           + std::to_string(points.size()) + " points");
    std::vector<PointResult> out(points.size());
    for (std::size_t index = 0; index < points.size(); ++index) {
        std::string suffix = "[" + std::to_string(index) + "]";
        auto& result = out[index];
        if (points[index].kind == Point::Kind::delay) {
            if (points[index].rise_slot > 0) {
                result.cell_rise = results.get("cell_rise" + suffix);
                result.rise_transition = results.get("rise_transition" + suffix);
            }
            if (points[index].fall_slot > 0) {
                result.cell_fall = results.get("cell_fall" + suffix);
                result.fall_transition = results.get("fall_transition" + suffix);
            }
            if (result.rise_transition <= 0 || result.fall_transition <= 0)
                throw spice::Error(results.deck() + ": point " + std::to_string(index)
                                   + " has a transition of zero or less");
        } else {
            result.rise_charge = results.get("rise_charge" + suffix);
            result.fall_charge = -results.get("fall_charge" + suffix);
        }
    }
    return out;
}

std::vector<PointResult> run_points(const Bench& bench, const std::vector<Point>& points, const std::string& stage,
                                    std::size_t shares)
{
    if (points.empty())
        return {};
    int workers = bench.sessions ? bench.sessions->workers() : 1;
    std::size_t most = shares > 0 ? shares : static_cast<std::size_t>(std::max(workers, 1));

    // each table's points dealt out in turn, k to share k mod n, so that slow and fast points mix
    std::map<std::string, std::vector<std::size_t>> by_table;
    std::vector<std::string> order;
    for (std::size_t k = 0; k < points.size(); ++k) {
        if (!by_table.count(points[k].table))
            order.push_back(points[k].table);
        by_table[points[k].table].push_back(k);
    }
    std::vector<spice::Table> tables;
    std::vector<std::vector<std::size_t>> owners;
    for (const auto& table : order) {
        const auto& members = by_table[table];
        std::size_t count = std::min(most, members.size());
        for (std::size_t share = 0; share < count; ++share) {
            std::vector<std::size_t> mine;
            for (std::size_t k = share; k < members.size(); k += count)
                mine.push_back(members[k]);
            std::vector<Point> chosen;
            for (std::size_t k : mine)
                chosen.push_back(points[k]);
            std::string name = table_name(stage + "_" + (table.empty() ? "points" : table) + "_" + std::to_string(share + 1));
            tables.push_back({name, points_control(bench, chosen, bench.cell + " " + bench.corner.name + " " + name)});
            owners.push_back(mine);
        }
    }

    auto outcomes = run_tables(bench, tables, {stage, "points", "settle finished[", static_cast<long>(points.size())});
    std::vector<PointResult> out(points.size());
    for (std::size_t t = 0; t < tables.size(); ++t) {
        std::vector<Point> chosen;
        for (std::size_t k : owners[t])
            chosen.push_back(points[k]);
        std::vector<PointResult> results;
        std::string error = outcomes[t].error;
        if (error.empty()) {
            try {
                results = point_results(outcomes[t].results, chosen);
            } catch (const std::exception& failure) {
                error = failure.what();
            }
        }
        for (std::size_t i = 0; i < owners[t].size(); ++i) {
            if (error.empty())
                out[owners[t][i]] = results[i];
            else
                out[owners[t][i]].error = error;
        }
    }
    return out;
}

}
