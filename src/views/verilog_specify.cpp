#include "views/verilog.hpp"

#include <map>
#include <utility>

#include "liberty/write_table.hpp"
#include "views/accuracy.hpp"

namespace settle::views {

namespace {

const liberty::Group& cell_group(const liberty::Group& library, const std::string& cell)
{
    for (const auto& group : library.groups)
        if (group.type == "cell" && !group.names.empty() && group.names.front() == cell)
            return group;
    throw Error("the written library holds no cell " + cell);
}

std::string text_of(const liberty::Group& group, const std::string& name)
{
    const auto* attribute = group.attribute(name);
    return attribute ? attribute->text() : "";
}

// variable_1 and variable_2 of a table template of the written library
std::pair<std::string, std::string> variables(const liberty::Group& library, const std::string& name)
{
    const auto* group = library.group("lu_table_template", name);
    if (!group)
        throw Error("the written library has no lu_table_template " + name);
    return {text_of(*group, "variable_1"), text_of(*group, "variable_2")};
}

bool is_slew(const std::string& variable)
{
    return variable == "input_net_transition" || variable == "related_pin_transition"
           || variable == "constrained_pin_transition";
}

struct Arc {
    std::string pin, related, type;
    const liberty::Group* timing = nullptr;
};

class Reader {
public:
    Reader(const liberty::Group& library, const liberty::Template& kit, const std::string& cell, double load)
        : library_(library), kit_(kit.cell(cell)), cell_(cell), load_(load)
    {
    }

    // the table of one arc at the kit template's middle slews and the load
    double value(const Arc& arc, const std::string& table) const
    {
        std::string where = cell_ + ": " + table + " of " + arc.type + " from " + arc.related + " to " + arc.pin;
        const auto* group = arc.timing->group(table);
        if (!group)
            throw Error(where + " is not in the written library");
        const auto& grid = kit_.grid(arc.pin, arc.related, arc.type, table);
        auto kit = variables(library_, grid.template_name);
        std::map<std::string, double> point;
        for (const auto& [variable, index] : {std::make_pair(kit.first, &grid.index_1),
                                              std::make_pair(kit.second, &grid.index_2)})
            if (is_slew(variable)) {
                if (index->empty())
                    throw Error(where + ": the template's " + variable + " has no index");
                point[variable] = (*index)[index->size() / 2];
            }
        auto own = variables(library_, group->names.empty() ? "" : group->names.front());
        if (own.first == "total_output_net_capacitance" || own.second == "total_output_net_capacitance")
            point["total_output_net_capacitance"] =
                load_ >= 0 ? load_ : middle_load(liberty::table_of(*group), own.first == "total_output_net_capacitance" ? 0 : 1);
        try {
            return liberty::lookup(library_, *group, point);
        } catch (const liberty::Error& e) {
            throw Error(where + ": " + e.what());
        }
    }

    // the template's middle slew of a delay arc, where the delays were read
    double delay_slew(const Arc& arc, const std::string& table) const
    {
        const auto& grid = kit_.grid(arc.pin, arc.related, arc.type, table);
        auto kit = variables(library_, grid.template_name);
        const auto& index = kit.first == "input_net_transition" ? grid.index_1 : grid.index_2;
        if (index.empty())
            throw Error(cell_ + ": the template's " + table + " from " + arc.related + " to " + arc.pin
                        + " has no slew index");
        return index[index.size() / 2];
    }

    double load_of(const Arc& arc, const std::string& table)
    {
        if (load_ < 0) {
            const auto* group = arc.timing->group(table);
            if (!group)
                throw Error(cell_ + ": " + table + " from " + arc.related + " to " + arc.pin
                            + " is not in the written library");
            auto values = liberty::table_of(*group);
            auto own = variables(library_, group->names.empty() ? "" : group->names.front());
            load_ = middle_load(values, own.first == "total_output_net_capacitance" ? 0 : 1);
        }
        return load_;
    }

private:
    static double middle_load(const liberty::Table& table, int axis)
    {
        const auto& index = axis == 0 ? table.index_1 : table.index_2;
        if (index.empty())
            throw Error("a delay table without a load index");
        return index[index.size() / 2];
    }

    const liberty::Group& library_;
    liberty::CellTemplate kit_;
    std::string cell_;
    double load_;
};

}

Specify specify_of(const liberty::Group& library, const liberty::Template& kit, const recognise::Function& function,
                   double load)
{
    const auto& cell = cell_group(library, function.cell);
    Specify out;
    const auto* unit = library.attribute("time_unit");
    if (!unit)
        throw Error("the written library has no time_unit");
    out.time_unit = liberty::parse_time_unit(unit->text());
    Reader reader(library, kit, function.cell, load);

    // arcs by pin, in the library's order
    std::vector<Arc> arcs;
    for (const auto* pin : cell.groups_of("pin"))
        for (const auto* timing : pin->groups_of("timing"))
            arcs.push_back({pin->names.front(), text_of(*timing, "related_pin"), text_of(*timing, "timing_type"), timing});

    std::string data;
    for (const auto& input : function.inputs)
        if (input != function.clock && data.empty() && function.clear.find(input) == std::string::npos
            && function.preset.find(input) == std::string::npos)
            data = input;

    // module paths
    bool first_delay = true;
    for (const auto& arc : arcs) {
        if (arc.type == "rising_edge" || arc.type == "falling_edge" || arc.type == "combinational") {
            SpecifyPath path;
            path.edge = arc.type == "rising_edge" ? "posedge" : arc.type == "falling_edge" ? "negedge" : "";
            path.from = arc.related;
            path.to = arc.pin;
            path.data = path.edge.empty() ? "" : data;
            if (first_delay) {
                out.load = reader.load_of(arc, "cell_rise");
                out.slew = reader.delay_slew(arc, "cell_rise");
                first_delay = false;
            }
            path.rise = reader.value(arc, "cell_rise");
            path.fall = reader.value(arc, "cell_fall");
            out.paths.push_back(path);
        } else if (arc.type == "clear" || arc.type == "preset") {
            const std::string& expression = arc.type == "clear" ? function.clear : function.preset;
            if (expression != "!" + arc.related && expression != arc.related)
                throw Error(function.cell + ": the " + arc.type + " arc from " + arc.related
                            + " does not match the function's " + arc.type + " \"" + expression + "\"");
            SpecifyPath path;
            path.edge = expression[0] == '!' ? "negedge" : "posedge";
            path.from = arc.related;
            path.to = arc.pin;
            path.data = arc.related;
            path.one_value = true;
            path.rise = path.fall = reader.value(arc, arc.type == "clear" ? "cell_fall" : "cell_rise");
            out.paths.push_back(path);
        }
    }

    // timing checks
    for (const auto& arc : arcs) {
        bool falling = arc.type.size() > 8 && arc.type.compare(arc.type.size() - 8, 8, "_falling") == 0;
        std::string reference_edge = falling ? "negedge" : "posedge";
        std::string kind = arc.type.substr(0, arc.type.find('_'));
        if (kind == "setup" || kind == "recovery") {
            std::string partner = (kind == "setup" ? "hold_" : "removal_") + std::string(falling ? "falling" : "rising");
            const Arc* second = nullptr;
            for (const auto& other : arcs)
                if (other.pin == arc.pin && other.related == arc.related && other.type == partner)
                    second = &other;
            if (!second)
                throw Error(function.cell + ": " + arc.type + " of " + arc.pin + " to " + arc.related + " has no "
                            + partner + " in the written library");
            for (const std::string table : {"rise_constraint", "fall_constraint"}) {
                bool has_first = arc.timing->group(table) != nullptr;
                bool has_second = second->timing->group(table) != nullptr;
                if (!has_first && !has_second)
                    continue;
                TimingCheck check;
                check.kind = kind == "setup" ? "$setuphold" : "$recrem";
                check.reference_edge = reference_edge;
                check.reference = arc.related;
                check.data_edge = table == "rise_constraint" ? "posedge" : "negedge";
                check.data = arc.pin;
                check.first = reader.value(arc, table);
                check.second = reader.value(*second, table);
                out.checks.push_back(check);
            }
        } else if (arc.type == "min_pulse_width") {
            for (const std::string table : {"rise_constraint", "fall_constraint"}) {
                if (!arc.timing->group(table))
                    continue;
                TimingCheck check;
                check.kind = "$width";
                check.reference_edge = table == "rise_constraint" ? "posedge" : "negedge";
                check.reference = arc.pin;
                check.first = reader.value(arc, table);
                out.checks.push_back(check);
            }
        } else if (kind != "hold" && kind != "removal" && arc.type != "rising_edge" && arc.type != "falling_edge"
                   && arc.type != "combinational" && arc.type != "clear" && arc.type != "preset") {
            throw Error(function.cell + ": the writer does not know timing_type " + arc.type + " of " + arc.pin
                        + " to " + arc.related);
        }
    }
    if (out.paths.empty())
        throw Error(function.cell + ": the written library holds no delay arc of the cell");
    return out;
}

}
