#include "measure/points.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include "spice/deck.hpp"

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

std::string points_deck(const Bench& bench, const std::vector<Point>& points, const std::string& title)
{
    if (points.empty())
        throw Error(title + ": no points");
    const auto& t = bench.thresholds;
    if (t.slew_lower_rise != t.slew_lower_fall || t.slew_upper_rise != t.slew_upper_fall)
        throw Error(bench.cell + ": rise and fall slew thresholds differ, which the decks do not support");

    std::size_t slots = 0;
    for (const auto& point : points)
        slots = std::max(slots, point.slots.size());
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

    // parameters
    std::ostringstream params;
    for (const auto& input : bench.inputs) {
        params << ".param related_" << input << "=0";
        for (std::size_t slot = 0; slot < slots; ++slot)
            params << " level_" << input << "_" << slot << "=0";
        params << "\n";
    }
    for (const auto& output : bench.outputs)
        params << ".param loaded_" << output << "=0\n";

    // inputs: the related pin switches at slot starts, the others half a slot earlier
    std::ostringstream sources;
    for (const auto& input : bench.inputs) {
        std::string level = "level_" + input + "_";
        std::string ramp = "(related_" + input + "*ramp + (1 - related_" + input + ")*side_ramp)";
        sources << "v_" << input << " " << input << " 0 pwl(0 '" << level << "0*vdd'\n";
        for (std::size_t slot = 1; slot < slots; ++slot) {
            std::string start = "(" + std::to_string(slot) + "*slot - (1 - related_" + input + ")*slot/2)";
            sources << "+ '" << start << "' '" << level << slot - 1 << "*vdd'\n"
                    << "+ '" << start << " + " << ramp << "' '" << level << slot << "*vdd'\n";
        }
        sources << "+ )\n";
    }

    std::ostringstream loads;
    for (const auto& output : bench.outputs)
        loads << "c_" << output << " " << output << " 0 'max(load*loaded_" << output << ", 1e-18)'\n";

    // a vector a quantity, one entry a point
    std::vector<double> kinds, stops, steps, largests, ramps, slot_lengths, load_values;
    std::vector<double> rise_starts, rise_ends, fall_starts, fall_ends, rise_inputs, fall_inputs, rise_timed, fall_timed;
    std::map<std::string, std::vector<double>> per_pin;
    for (const auto& point : points) {
        double slot = slot_length(bench, point.slew, point.load);
        double ramp = full_ramp(point.slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate);
        kinds.push_back(point.kind == Point::Kind::delay ? 0 : 1);
        slot_lengths.push_back(slot);
        ramps.push_back(ramp);
        load_values.push_back(point.load);
        stops.push_back(slot * static_cast<double>(slots));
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

        for (const auto& input : bench.inputs) {
            per_pin["related_" + input].push_back(input == point.related ? 1 : 0);
            for (std::size_t slot = 0; slot < slots; ++slot) {
                const auto& levels = point.slots[std::min(slot, point.slots.size() - 1)];
                per_pin["level_" + input + "_" + std::to_string(slot)].push_back(levels.at(input) ? 1 : 0);
            }
        }
        for (const auto& output : bench.outputs)
            per_pin["loaded_" + output].push_back(output == point.output ? 1 : 0);
    }

    std::ostringstream vectors;
    vectors << "let count = " << points.size() << "\n";
    vectors << vector_lines("kinds", kinds) << vector_lines("stops", stops) << vector_lines("steps", steps)
            << vector_lines("largests", largests) << vector_lines("rise_starts", rise_starts)
            << vector_lines("rise_ends", rise_ends) << vector_lines("fall_starts", fall_starts)
            << vector_lines("fall_ends", fall_ends) << vector_lines("rise_inputs", rise_inputs)
            << vector_lines("fall_inputs", fall_inputs) << vector_lines("rise_timed", rise_timed)
            << vector_lines("fall_timed", fall_timed) << vector_lines("ramps", ramps)
            << vector_lines("slots", slot_lengths) << vector_lines("loads", load_values);
    for (const auto& [name, values] : per_pin)
        vectors << vector_lines(name + "_all", values);

    std::ostringstream select, alter;
    for (const auto& input : bench.inputs)
        select << "  let select_" << input << " = related_" << input << "_all[point]\n";
    for (const auto& output : bench.outputs)
        select << "  let timed_" << output << " = loaded_" << output << "_all[point]\n";
    auto alter_one = [&](const std::string& parameter, const std::string& vector) {
        alter << "  let value = " << vector << "[point]\n  alterparam " << parameter << " = $&value\n";
    };
    alter_one("ramp", "ramps");
    alter_one("slot", "slots");
    alter_one("load", "loads");
    for (const auto& [name, values] : per_pin)
        alter_one(name, name + "_all");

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
    auto values = deck_values(bench, title);
    values.insert({
        {"SIDE_RAMP", ramp_of(bench, side_slew)},
        {"PARAMS", params.str()},
        {"SOURCES", sources.str()},
        {"LOADS", loads.str()},
        {"VECTORS", vectors.str()},
        {"SELECT", select.str()},
        {"ALTER", alter.str()},
        {"INPUT", input.str()},
        {"OUTPUT", output.str()},
        {"CURRENT", current.str()},
        {"IN_RISE", spice::number(t.input_rise * vdd)},
        {"IN_FALL", spice::number((1 - t.input_fall) * vdd)},
        {"OUT_RISE", spice::number(t.output_rise * vdd)},
        {"OUT_FALL", spice::number(t.output_fall * vdd)},
        {"LOW_RISE", spice::number(t.slew_lower_rise * vdd)},
        {"HIGH_RISE", spice::number(t.slew_upper_rise * vdd)},
        {"LOW_FALL", spice::number(t.slew_lower_fall * vdd)},
        {"HIGH_FALL", spice::number(t.slew_upper_fall * vdd)},
        {"DERATE", spice::number(t.slew_derate)},
    });
    return spice::fill(spice::deck_template("cell.sp"), values, "decks/cell.sp");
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
                                    std::size_t most)
{
    return run_shared<Point, PointResult>(
        bench, points, stage, most,
        [&](const std::vector<Point>& share, const std::string& title) { return points_deck(bench, share, title); },
        point_results);
}

}
