#include "measure/pin_rc.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>

#include "liberty/template.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"

namespace settle::measure {

using spice::vector_lines;

namespace {

// a series resistor on the undriven inputs keeps one netlist for every point
constexpr double side_resistor = 1;

std::string pwl_source(const std::string& name, const std::string& node, const std::string& level,
                       const std::string& start, const std::string& ramp, std::size_t slots)
{
    std::ostringstream text;
    text << name << " " << node << " 0 pwl(0 '" << level << "0*vdd'\n";
    for (std::size_t slot = 1; slot < slots; ++slot) {
        std::string at = "(" + std::to_string(slot) + "*slot" + start + ")";
        text << "+ '" << at << "' '" << level << slot - 1 << "*vdd'\n"
             << "+ '" << at << " + " << ramp << "' '" << level << slot << "*vdd'\n";
    }
    text << "+ )\n";
    return text.str();
}

// the other inputs at a slot, e.g. "D=1 RESET_B=0"
std::string state_at(const Levels& levels, const std::string& pin)
{
    std::string text;
    for (const auto& [input, level] : levels)
        if (input != pin)
            text += (text.empty() ? "" : " ") + input + "=" + (level ? "1" : "0");
    return text.empty() ? "-" : text;
}

}

std::string pin_rc_deck(const Bench& bench, const std::vector<RcPoint>& points, const PinRcSetup& setup,
                        const std::string& title)
{
    if (points.empty())
        throw Error(title + ": no points");
    if (!(setup.resistor > 0) || !(setup.calibration > 0) || !(setup.step > 0) || !(setup.largest_step > 0)
        || !(setup.slot > 10 * setup.resistor * setup.calibration))
        throw Error(title + ": resistor, calibration capacitor, step and slot must be positive, and the slot "
                            "longer than ten RC");

    std::size_t slots = 0;
    for (const auto& point : points) {
        const auto& s = point.stimulus;
        if (std::find(bench.inputs.begin(), bench.inputs.end(), point.pin) == bench.inputs.end())
            throw Error(title + ": driven pin " + point.pin + " is not an input");
        for (const auto& levels : s.slots)
            for (const auto& input : bench.inputs)
                if (!levels.count(input))
                    throw Error(title + ": no level for input " + input);
        int last = static_cast<int>(s.slots.size()) - 1;
        if (s.rise_slot < 1 || s.rise_slot > last || s.fall_slot < 1 || s.fall_slot > last)
            throw Error(title + ": timed slot outside the stimulus");
        if (s.slots[s.rise_slot - 1].at(point.pin) || !s.slots[s.rise_slot].at(point.pin)
            || !s.slots[s.fall_slot - 1].at(point.pin) || s.slots[s.fall_slot].at(point.pin))
            throw Error(title + ": " + point.pin + " must rise at rise_slot and fall at fall_slot");
        slots = std::max(slots, s.slots.size());
    }

    // parameters
    std::ostringstream params;
    for (const auto& input : bench.inputs) {
        params << ".param driven_" << input << "=0";
        for (std::size_t slot = 0; slot < slots; ++slot)
            params << " level_" << input << "_" << slot << "=0";
        params << "\n";
    }
    params << ".param";
    for (std::size_t slot = 0; slot < slots; ++slot)
        params << " level_step_" << slot << "=0";
    params << "\n";

    // the driven pin steps at slot starts, the others move half a slot earlier
    std::ostringstream sources;
    for (const auto& input : bench.inputs) {
        std::string driven = "driven_" + input;
        sources << pwl_source("v_" + input, "source_" + input, "level_" + input + "_",
                              " - (1 - " + driven + ")*slot/2", "(" + driven + "*step + (1 - " + driven + ")*side_ramp)",
                              slots)
                << "r_" << input << " source_" << input << " " << input << " '" << driven << "*rdrive + (1 - "
                << driven << ")*" << spice::number(side_resistor) << "'\n";
    }

    // a vector a quantity, one entry a point
    std::vector<double> rise_starts, rise_ends, fall_starts, fall_ends;
    std::map<std::string, std::vector<double>> per_point;
    for (const auto& point : points) {
        const auto& s = point.stimulus;
        rise_starts.push_back(s.rise_slot * setup.slot);
        rise_ends.push_back((s.rise_slot + 0.5) * setup.slot);
        fall_starts.push_back(s.fall_slot * setup.slot);
        fall_ends.push_back((s.fall_slot + 0.5) * setup.slot);
        for (std::size_t slot = 0; slot < slots; ++slot) {
            const auto& levels = s.slots[std::min(slot, s.slots.size() - 1)];
            for (const auto& input : bench.inputs)
                per_point["level_" + input + "_" + std::to_string(slot)].push_back(levels.at(input) ? 1 : 0);
            per_point["level_step_" + std::to_string(slot)].push_back(levels.at(point.pin) ? 1 : 0);
        }
        for (const auto& input : bench.inputs)
            per_point["driven_" + input].push_back(input == point.pin ? 1 : 0);
    }

    std::ostringstream vectors, select, alter, pin;
    vectors << "let count = " << points.size() << "\n"
            << vector_lines("rise_starts", rise_starts) << vector_lines("rise_ends", rise_ends)
            << vector_lines("fall_starts", fall_starts) << vector_lines("fall_ends", fall_ends);
    for (const auto& [name, values] : per_point) {
        vectors << vector_lines(name + "_all", values);
        alter << "  let value = " << name << "_all[point]\n  alterparam " << name << " = $&value\n";
    }
    for (const auto& input : bench.inputs)
        select << "  let select_" << input << " = driven_" << input << "_all[point]\n";
    pin << "  let vpin = 0";
    for (const auto& input : bench.inputs)
        pin << " + const.select_" << input << "*v(" << input << ")";
    pin << "\n";

    const auto& t = bench.thresholds;
    double vdd = bench.corner.vdd;
    std::string models = bench.models;
    for (const auto& include : bench.includes)
        models += ".include \"" + include + "\"\n";
    std::map<std::string, std::string> values{
        {"TITLE", title},
        {"MODELS", models},
        {"NETLIST", bench.netlist},
        {"TEMPERATURE", spice::number(bench.corner.temperature)},
        {"RELTOL", "1e-4"},
        {"VDD", spice::number(vdd)},
        {"SLOT", spice::number(setup.slot)},
        {"STEP", spice::number(setup.step)},
        {"SIDE_RAMP", spice::number(full_ramp(side_slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate))},
        {"RESISTOR", spice::number(setup.resistor)},
        {"PARAMS", params.str()},
        {"SUPPLIES", supply_lines(bench)},
        {"SOURCES", sources.str()},
        {"PORTS", port_list(bench)},
        {"CELL", bench.cell},
        {"CALIBRATION_SOURCE", pwl_source("v_step", "step", "level_step_", "", "step", slots)},
        {"CALIBRATION", spice::number(setup.calibration)},
        {"VECTORS", vectors.str()},
        {"SELECT", select.str()},
        {"ALTER", alter.str()},
        {"PRINT_STEP", spice::number(setup.largest_step / 10)},
        {"STOP", spice::number(setup.slot * static_cast<double>(slots))},
        {"LARGEST_STEP", spice::number(setup.largest_step)},
        {"PIN", pin.str()},
        {"RISE_LEVEL", spice::number(t.input_rise * vdd)},
        {"FALL_LEVEL", spice::number(t.input_fall * vdd)},
    };
    return spice::fill(spice::deck_template("pin_rc.sp"), values, "decks/pin_rc.sp");
}

std::vector<RcDelays> pin_rc_results(const spice::Results& results, std::size_t count)
{
    if (results.get("points") != static_cast<double>(count))
        throw spice::Error(results.deck() + ": the deck ran " + std::to_string(results.get("points")) + " of "
                           + std::to_string(count) + " points");
    std::vector<RcDelays> out(count);
    for (std::size_t index = 0; index < count; ++index) {
        std::string suffix = "[" + std::to_string(index) + "]";
        auto& delays = out[index];
        delays.pin_rise = results.get("pin_rise" + suffix);
        delays.pin_fall = results.get("pin_fall" + suffix);
        delays.calibration_rise = results.get("calibration_rise" + suffix);
        delays.calibration_fall = results.get("calibration_fall" + suffix);
        if (!(delays.pin_rise > 0) || !(delays.pin_fall > 0) || !(delays.calibration_rise > 0)
            || !(delays.calibration_fall > 0))
            throw spice::Error(results.deck() + ": point " + std::to_string(index) + " has a delay of zero or less");
    }
    return out;
}

double equivalent_capacitance(double pin_delay, double calibration_delay, double calibration)
{
    if (!(pin_delay > 0) || !(calibration_delay > 0) || !(calibration > 0))
        throw Error("equivalent capacitance needs positive delays and calibration capacitor");
    return calibration * pin_delay / calibration_delay;
}

std::vector<PinRc> measure_pin_rc(const Bench& bench, const std::vector<PinStimuli>& pins, const PinRcSetup& setup)
{
    return measure_pin_rc(bench.cell, pins, setup.calibration, [&](const std::vector<RcPoint>& points) {
        return run_shared<RcPoint, RcDelays>(
            bench, points, "pin_rc", 0,
            [&](const std::vector<RcPoint>& share, const std::string& title) {
                return pin_rc_deck(bench, share, setup, title);
            },
            [](const spice::Results& results, const std::vector<RcPoint>& share) {
                return pin_rc_results(results, share.size());
            });
    });
}

std::vector<PinRc> measure_pin_rc(const std::string& cell, const std::vector<PinStimuli>& pins, double calibration,
                                  const RcRunner& runner)
{
    std::vector<RcPoint> points;
    std::vector<std::size_t> owner;
    for (std::size_t p = 0; p < pins.size(); ++p) {
        if (pins[p].stimuli.empty())
            throw Error(cell + ": pin " + pins[p].pin + " has no stimulus");
        for (const auto& stimulus : pins[p].stimuli) {
            points.push_back({pins[p].pin, stimulus});
            owner.push_back(p);
        }
    }
    if (points.empty())
        throw Error(cell + ": no input pins to measure");
    auto delays = runner(points);
    if (delays.size() != points.size())
        throw Error(cell + ": " + std::to_string(delays.size()) + " results for " + std::to_string(points.size())
                    + " points");

    std::vector<PinRc> out;
    for (const auto& pin : pins)
        out.push_back({pin.pin, 0, 0, "", "", 0});
    for (std::size_t k = 0; k < points.size(); ++k) {
        auto& pin = out[owner[k]];
        double rise = equivalent_capacitance(delays[k].pin_rise, delays[k].calibration_rise, calibration);
        double fall = equivalent_capacitance(delays[k].pin_fall, delays[k].calibration_fall, calibration);
        if (rise > pin.rise) {
            pin.rise = rise;
            pin.rise_state = state_at(points[k].stimulus.slots.at(points[k].stimulus.rise_slot), points[k].pin);
        }
        if (fall > pin.fall) {
            pin.fall = fall;
            pin.fall_state = state_at(points[k].stimulus.slots.at(points[k].stimulus.fall_slot), points[k].pin);
        }
        ++pin.runs;
    }
    return out;
}

bool within_bound(double ratio, double bound)
{
    return ratio >= 1 / bound && ratio <= bound;
}

std::vector<CapacitanceCheck> compare_capacitance(const liberty::Group& library, const std::string& cell,
                                                  const std::vector<PinRc>& second, double bound,
                                                  const std::string& source)
{
    const auto* unit = library.attribute("capacitive_load_unit");
    if (!unit)
        throw Error(source + ": no capacitive_load_unit");
    double farads = liberty::parse_capacitance_unit(*unit);
    const auto* group = library.group("cell", cell);
    if (!group)
        throw Error(source + ": no cell " + cell);

    std::vector<CapacitanceCheck> out;
    for (const auto& pin : second) {
        const auto* written = group->group("pin", pin.pin);
        if (!written)
            throw Error(source + ": " + cell + " has no pin " + pin.pin);
        for (const auto& [edge, value] : {std::pair<std::string, double>{"rise", pin.rise}, {"fall", pin.fall}}) {
            std::string name = edge + "_capacitance";
            const auto* attribute = written->attribute(name);
            if (!attribute)
                throw Error(source + ": pin " + pin.pin + " of " + cell + " has no " + name);
            double number = 0;
            try {
                number = attribute->number() * farads;
            } catch (const liberty::Error& error) {
                throw Error(source + ": " + name + " of pin " + pin.pin + ": " + error.what());
            }
            if (!(number > 0) || !std::isfinite(number))
                throw Error(source + ": " + name + " of pin " + pin.pin + " is not a positive number");
            if (!(value > 0))
                throw Error(cell + ": no second value for " + name + " of pin " + pin.pin);
            CapacitanceCheck check{pin.pin, edge, number, value, number / value, false};
            check.passed = within_bound(check.ratio, bound);
            out.push_back(check);
        }
    }
    return out;
}

std::vector<SenseCheck> compare_sense(const std::vector<CapacitanceCheck>& checks, double threshold)
{
    if (!(threshold >= 1) || !std::isfinite(threshold))
        throw Error("the sense threshold must be a number of 1 or more");

    // rise and fall of each pin, pins in the order of the checks
    std::vector<std::string> order;
    std::map<std::string, std::map<std::string, const CapacitanceCheck*>> edges;
    for (const auto& check : checks) {
        if (check.edge != "rise" && check.edge != "fall")
            throw Error("pin " + check.pin + ": unknown edge " + check.edge);
        for (double value : {check.written, check.second})
            if (!(value > 0) || !std::isfinite(value))
                throw Error("pin " + check.pin + ": " + check.edge + " capacitance is not a positive number");
        if (!edges.count(check.pin))
            order.push_back(check.pin);
        if (!edges[check.pin].emplace(check.edge, &check).second)
            throw Error("pin " + check.pin + ": two " + check.edge + " values");
    }

    std::vector<SenseCheck> out;
    for (const auto& pin : order) {
        const auto& both = edges.at(pin);
        if (both.size() != 2)
            throw Error("pin " + pin + ": no " + (both.count("rise") ? "fall" : "rise") + " value");
        const auto& rise = *both.at("rise");
        const auto& fall = *both.at("fall");
        SenseCheck check{pin, rise.written / fall.written, rise.second / fall.second, false, false};
        check.judged = std::max(check.second, 1 / check.second) > threshold;
        bool same = check.second > 1 ? check.written > 1 : check.written < 1;
        check.passed = !check.judged || same;
        out.push_back(check);
    }
    return out;
}

}
