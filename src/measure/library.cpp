#include "measure/library.hpp"

#include <algorithm>
#include <set>

#include "liberty/write_table.hpp"
#include "recognise/logic.hpp"

namespace settle::measure {

namespace {

liberty::Table scaled(const liberty::Table& table, double slew_unit, double load_unit, double value_unit)
{
    liberty::Table out = table;
    for (auto& x : out.index_1)
        x /= slew_unit;
    for (auto& x : out.index_2)
        x /= load_unit;
    for (auto& x : out.values)
        x /= value_unit;
    return out;
}

// the gate's output function over its internal pin, where recognition names the state IQ
std::string with_node(std::string function, const std::string& node)
{
    for (auto at = function.find("IQ"); at != std::string::npos; at = function.find("IQ", at + node.size()))
        function.replace(at, 2, node);
    return function;
}

std::string clock_expression(const recognise::Function& function)
{
    return function.clock_active_high ? function.clock : "!" + function.clock;
}

bool is_pulse(const Constraint& constraint)
{
    return constraint.timing_type == "min_pulse_width";
}

void check_constraints(const CellResult& result)
{
    const auto& inputs = result.function.inputs;
    auto input = [&](const std::string& pin) { return std::find(inputs.begin(), inputs.end(), pin) != inputs.end(); };
    std::set<std::string> seen;
    for (const auto& table : result.constraints) {
        const Constraint& constraint = table.constraint;
        std::string what = result.cell + ": constraint " + constraint.name();
        if (!input(constraint.pin))
            throw Error(what + " is on " + constraint.pin + ", which is not an input of the cell");
        if (!input(constraint.related_pin))
            throw Error(what + " is related to " + constraint.related_pin + ", which is not an input of the cell");
        if (is_pulse(constraint) && constraint.pin != constraint.related_pin)
            throw Error(what + " is a pulse width across two pins");
        if (!seen.insert(constraint.name()).second)
            throw Error(what + " comes twice");
        if (table.passed && is_pulse(constraint) != table.values.index_2.empty())
            throw Error(what + (is_pulse(constraint) ? " has a second index" : " has no constrained pin slews"));
    }
}

// Tables that missed the own check are left out, and so is a timing group left with neither edge.
void add_constraints(liberty::Group& pin, const std::string& input, const CellResult& result, double time)
{
    std::vector<std::pair<std::string, std::string>> kinds;
    for (const auto& table : result.constraints) {
        std::pair<std::string, std::string> kind{table.constraint.related_pin, table.constraint.timing_type};
        if (table.constraint.pin == input && std::find(kinds.begin(), kinds.end(), kind) == kinds.end())
            kinds.push_back(kind);
    }

    for (const auto& [related_pin, timing_type] : kinds) {
        std::string key = input + "/" + related_pin + "/" + timing_type;
        std::string name = result.templates.count(key) ? result.templates.at(key) : "scalar";
        liberty::Group timing;
        timing.type = "timing";
        timing.set("related_pin", liberty::quote(related_pin));
        timing.set("timing_type", timing_type);
        for (bool rise : {true, false})
            for (const auto& table : result.constraints) {
                const Constraint& constraint = table.constraint;
                if (constraint.pin != input || constraint.related_pin != related_pin
                    || constraint.timing_type != timing_type || constraint.rise != rise || !table.passed)
                    continue;
                try {
                    timing.groups.push_back(liberty::table_group(rise ? "rise_constraint" : "fall_constraint", name,
                                                                 scaled(table.values, time, time, time)));
                } catch (const liberty::Error& error) {
                    throw Error(result.cell + ": constraint " + constraint.name() + ": " + error.what());
                }
            }
        if (!timing.groups.empty())
            pin.groups.push_back(std::move(timing));
    }
}

}

std::string liberty_group_type(const recognise::Function& function)
{
    switch (function.group) {
    case recognise::Group::ff: return "ff";
    case recognise::Group::latch: return "latch";
    default: return "clock_gating_integrated_cell";
    }
}

std::string clock_gating_type(const recognise::Function& function)
{
    if (function.group != recognise::Group::clock_gate)
        return "";
    return function.clock_active_high ? "latch_posedge" : "latch_negedge";
}

std::string gate_statetable(const recognise::Function& function)
{
    auto next = logic::Expression::parse(function.next_state);
    std::vector<std::string> data;
    for (const auto& input : function.inputs)
        if (input != function.clock)
            data.push_back(input);
    auto level = [](bool high) { return high ? std::string("H") : std::string("L"); };
    bool open = !function.clock_active_high;

    // the latch follows its enable while the clock is at the open level, and holds otherwise
    std::string rows;
    for (unsigned long code = 0; code < (1ul << data.size()); ++code) {
        std::map<std::string, bool> levels;
        std::string row = level(open);
        for (std::size_t k = 0; k < data.size(); ++k) {
            levels[data[k]] = (code >> (data.size() - 1 - k)) & 1;
            row += " " + level(levels[data[k]]);
        }
        levels["IQ"] = false;
        levels["IQ_N"] = true;
        bool stored = next.eval(levels);
        levels["IQ"] = true;
        levels["IQ_N"] = false;
        if (next.eval(levels) != stored)
            throw Error(function.cell + ": the clock gate's enable depends on its own state");
        rows += (rows.empty() ? "" : ", ") + row + " : - : " + level(stored);
    }
    std::string held = level(!open);
    for (std::size_t k = 0; k < data.size(); ++k)
        held += " -";
    return rows + ", " + held + " : - : N";
}

std::string internal_node(const liberty::Group& cell)
{
    for (const auto* pin : cell.groups_of("pin")) {
        const liberty::Attribute* direction = pin->attribute("direction");
        if (direction && direction->text() == "internal" && !pin->names.empty())
            return pin->names.front();
    }
    return "IQ";
}

std::string compare_with_template(const recognise::Function& function, const liberty::Group& cell)
{
    // signal pins and directions
    std::map<std::string, std::string> theirs;
    for (const auto* pin : cell.groups_of("pin")) {
        const liberty::Attribute* direction = pin->attribute("direction");
        for (const auto& name : pin->names)
            if (direction && direction->text() != "internal")
                theirs[name] = direction->text();
    }
    std::map<std::string, std::string> ours;
    for (const auto& input : function.inputs)
        ours[input] = "input";
    for (const auto& output : function.outputs)
        ours[output] = "output";
    for (const auto& [pin, direction] : ours) {
        auto found = theirs.find(pin);
        if (found == theirs.end())
            return "pin " + pin + " is an " + direction + " here and not a pin of the template";
        if (found->second != direction)
            return "pin " + pin + " is an " + direction + " here and an " + found->second + " in the template";
    }
    for (const auto& [pin, direction] : theirs)
        if (!ours.count(pin))
            return "the template's " + direction + " " + pin + " is not a pin here";

    auto same = [](const std::string& a, const std::string& b) {
        return logic::equivalent(logic::Expression::parse(a), logic::Expression::parse(b));
    };
    if (function.group == recognise::Group::clock_gate) {
        const liberty::Attribute* gating = cell.attribute("clock_gating_integrated_cell");
        if (!gating)
            return "the template cell has no clock_gating_integrated_cell, so it is not a clock gate there";
        if (gating->text() != clock_gating_type(function))
            return "clock_gating_integrated_cell is \"" + clock_gating_type(function) + "\" here and \"" + gating->text()
                   + "\" in the template";
        std::string node = internal_node(cell);
        for (const auto& [output, state] : function.output_function) {
            const liberty::Group* pin = cell.group("pin", output);
            const liberty::Attribute* text = pin ? pin->attribute("state_function") : nullptr;
            if (!text)
                return "the template has no state_function for pin " + output;
            std::string ours_text = with_node(state, node);
            if (!same(text->text(), ours_text))
                return "pin " + output + " is " + ours_text + " here and " + text->text() + " in the template";
        }
        return "";
    }

    std::string type = liberty_group_type(function);
    const liberty::Group* group = cell.group(type);
    if (!group)
        return "the template cell has no " + type + " group";
    auto agree = [&](const char* attribute, const std::string& ours_text) -> std::string {
        const liberty::Attribute* text = group->attribute(attribute);
        if (!text && ours_text.empty())
            return "";
        if (!text)
            return std::string("the template's ") + type + " group has no " + attribute;
        if (ours_text.empty())
            return std::string("the template's ") + type + " group has " + attribute + " \"" + text->text()
                   + "\", which is not found here";
        if (!same(text->text(), ours_text))
            return std::string(attribute) + " is \"" + ours_text + "\" here and \"" + text->text() + "\" in the template";
        return "";
    };
    bool flop = function.group == recognise::Group::ff;
    for (const auto& [attribute, ours_text] :
         std::vector<std::pair<const char*, std::string>>{{flop ? "clocked_on" : "enable", clock_expression(function)},
                                                           {flop ? "next_state" : "data_in", function.next_state},
                                                           {"clear", function.clear},
                                                           {"preset", function.preset}}) {
        std::string reason = agree(attribute, ours_text);
        if (!reason.empty())
            return reason;
    }
    for (const auto& [output, state] : function.output_function) {
        const liberty::Group* pin = cell.group("pin", output);
        const liberty::Attribute* text = pin ? pin->attribute("function") : nullptr;
        if (!text)
            return "the template has no function for pin " + output;
        if (text->text() != state)
            return "pin " + output + " is " + state + " here and " + text->text() + " in the template";
    }
    return "";
}

liberty::Group cell_library(const liberty::Header& header, const CellResult& result, const std::string& name)
{
    liberty::Group library = header.library;
    library.names = {name};
    library.set("comment", liberty::quote("generated by settle from ngspice runs"));

    double time = header.time_unit;
    double capacitance = header.capacitance_unit;
    const auto& function = result.function;
    check_constraints(result);

    liberty::Group& cell = library.add("cell", result.cell);
    cell.set("area", liberty::format_number(result.area));

    for (const auto& pg : result.pg_pins) {
        liberty::Group& pin = cell.add("pg_pin", pg.name);
        pin.set("pg_type", pg.type);
        pin.set("voltage_name", liberty::quote(pg.name));
    }
    std::string primary_power, primary_ground;
    for (const auto& pg : result.pg_pins) {
        if (pg.type == "primary_power" && primary_power.empty())
            primary_power = pg.name;
        if (pg.type == "primary_ground" && primary_ground.empty())
            primary_ground = pg.name;
    }

    const bool gate = function.group == recognise::Group::clock_gate;
    if (gate) {
        cell.set("clock_gating_integrated_cell", liberty::quote(clock_gating_type(function)));
    } else {
        liberty::Group& storage = cell.add(liberty_group_type(function));
        storage.names = {"IQ", "IQ_N"};
        bool flop = function.group == recognise::Group::ff;
        storage.set(flop ? "clocked_on" : "enable", liberty::quote(clock_expression(function)));
        storage.set(flop ? "next_state" : "data_in", liberty::quote(function.next_state));
        if (!function.clear.empty())
            storage.set("clear", liberty::quote(function.clear));
        if (!function.preset.empty())
            storage.set("preset", liberty::quote(function.preset));
    }

    for (const auto& input : function.inputs) {
        liberty::Group& pin = cell.add("pin", input);
        pin.set("direction", "input");
        if (input == function.clock)
            pin.set("clock", "true");
        if (gate)
            pin.set(input == function.clock ? "clock_gate_clock_pin" : "clock_gate_enable_pin", "true");
        for (const auto& c : result.capacitance)
            if (c.pin == input) {
                pin.set("capacitance", liberty::format_number((c.rise + c.fall) / 2 / capacitance));
                pin.set("rise_capacitance", liberty::format_number(c.rise / capacitance));
                pin.set("fall_capacitance", liberty::format_number(c.fall / capacitance));
            }
        if (!primary_power.empty())
            pin.set("related_power_pin", liberty::quote(primary_power));
        if (!primary_ground.empty())
            pin.set("related_ground_pin", liberty::quote(primary_ground));
        add_constraints(pin, input, result, time);
    }

    for (const auto& output : function.outputs) {
        liberty::Group& pin = cell.add("pin", output);
        pin.set("direction", "output");
        if (gate) {
            pin.set("clock_gate_out_pin", "true");
            pin.set("state_function", liberty::quote(with_node(function.output_function.at(output), result.internal_node)));
        } else {
            pin.set("function", liberty::quote(function.output_function.at(output)));
        }
        if (!primary_power.empty())
            pin.set("related_power_pin", liberty::quote(primary_power));
        if (!primary_ground.empty())
            pin.set("related_ground_pin", liberty::quote(primary_ground));
        for (const auto& tables : result.arcs) {
            if (tables.arc.pin != output)
                continue;
            liberty::Group& timing = pin.add("timing");
            timing.set("related_pin", liberty::quote(tables.arc.related_pin));
            timing.set("timing_type", tables.arc.timing_type);
            timing.set("timing_sense", tables.arc.timing_sense);
            std::string key = output + "/" + tables.arc.related_pin + "/" + tables.arc.timing_type;
            std::string name = result.templates.count(key) ? result.templates.at(key) : "scalar";
            const liberty::Table* tables_in_order[] = {&tables.cell_rise, &tables.cell_fall, &tables.rise_transition,
                                                       &tables.fall_transition};
            for (int table = 0; table < 4; ++table)
                if (!tables_in_order[table]->values.empty())
                    timing.groups.push_back(liberty::table_group(
                        table_names[table], name, scaled(*tables_in_order[table], time, capacitance, time)));
        }
    }

    // the gate's latch as an internal pin with its statetable
    if (gate) {
        liberty::Group& pin = cell.add("pin", result.internal_node);
        pin.set("direction", "internal");
        pin.set("internal_node", liberty::quote(result.internal_node));
        std::string inputs = function.clock;
        for (const auto& input : function.inputs)
            if (input != function.clock)
                inputs += " " + input;
        liberty::Group& table = cell.add("statetable");
        table.names = {inputs, result.internal_node};
        table.set("table", liberty::quote(gate_statetable(function)));
    }
    return library;
}

}
