#include "views/sdf.hpp"

#include <algorithm>
#include <set>

#include "liberty/template.hpp"
#include "liberty/write_table.hpp"
#include "views/accuracy.hpp"

namespace settle::views {

namespace {

constexpr int rise = 0, fall = 1;

std::string text_of(const liberty::Group& group, const std::string& name)
{
    const auto* attribute = group.attribute(name);
    return attribute ? attribute->text() : "";
}

struct Sink {
    const netlist::GateInstance* instance = nullptr;
    std::string pin;
};

struct Net {
    const netlist::GateInstance* driver = nullptr;
    std::string driver_pin;
    bool port = false;
    std::vector<Sink> sinks;
};

class Timer {
public:
    Timer(const netlist::GateDesign& design, const liberty::Group& library, const SdfConditions& conditions)
        : design_(design), library_(library), conditions_(conditions)
    {
    }

    DesignTiming run()
    {
        DesignTiming out;
        out.design = design_.name;
        const auto* unit = library_.attribute("time_unit");
        if (!unit)
            throw Error("the written library has no time_unit");
        out.time_unit = liberty::parse_time_unit(unit->text());

        connect();
        for (auto& [name, net] : nets_)
            out.nets[name].load = load_of(name, net);
        ports(out);
        propagate(out);
        for (const auto& instance : design_.instances)
            checks(instance, out);
        return out;
    }

private:
    const liberty::Group& cell(const std::string& name) const
    {
        for (const auto& group : library_.groups)
            if (group.type == "cell" && !group.names.empty() && group.names.front() == name)
                return group;
        throw Error(design_.name + ": the written library holds no cell " + name);
    }

    static const liberty::Group* pin_of(const liberty::Group& cell, const std::string& name)
    {
        return cell.group("pin", name);
    }

    // every pin of every instance on its net, with each input connected
    void connect()
    {
        for (const auto& port : design_.inputs)
            nets_[port].port = true;
        for (const auto& port : design_.outputs)
            nets_[port];
        for (const auto& instance : design_.instances) {
            const auto& c = cell(instance.cell);
            std::set<std::string> connected;
            for (const auto& [pin, net] : instance.pins) {
                const auto* p = pin_of(c, pin);
                if (!p)
                    throw Error(instance.name + ": cell " + instance.cell + " has no pin " + pin);
                if (net.empty())
                    continue;
                connected.insert(pin);
                std::string direction = text_of(*p, "direction");
                if (direction == "output") {
                    auto& n = nets_[net];
                    if (n.driver || n.port)
                        throw Error(design_.name + ": net " + net + " has a second driver, " + instance.name + "/" + pin);
                    n.driver = &instance;
                    n.driver_pin = pin;
                } else {
                    nets_[net].sinks.push_back({&instance, pin});
                }
            }
            for (const auto* p : c.groups_of("pin"))
                if (text_of(*p, "direction") == "input" && !connected.count(p->names.front()))
                    throw Error(instance.name + ": input " + p->names.front() + " of " + instance.cell
                                + " is not connected");
        }
        for (const auto& [name, net] : nets_)
            if (!net.driver && !net.port && !net.sinks.empty())
                throw Error(design_.name + ": net " + name + " has no driver");
    }

    RiseFall load_of(const std::string& name, const Net& net) const
    {
        RiseFall load{0, 0};
        auto wire = conditions_.wire_caps.find(name);
        if (wire != conditions_.wire_caps.end())
            load = {wire->second, wire->second};
        for (const auto& sink : net.sinks) {
            const auto* p = pin_of(cell(sink.instance->cell), sink.pin);
            const auto* both = p->attribute("capacitance");
            const auto* rising = p->attribute("rise_capacitance");
            const auto* falling = p->attribute("fall_capacitance");
            if (!both && !(rising && falling))
                throw Error(sink.instance->name + "/" + sink.pin + ": no capacitance in the written library");
            load[rise] += rising ? rising->number() : both->number();
            load[fall] += falling ? falling->number() : both->number();
        }
        return load;
    }

    void ports(DesignTiming& out) const
    {
        for (const auto& name : conditions_.wire_caps)
            if (!nets_.count(name.first))
                throw Error(design_.name + ": a wire capacitance for " + name.first + ", which is no net");
        for (const auto& port : design_.inputs) {
            double slew = conditions_.default_slew;
            if (!conditions_.input_slews.empty()) {
                auto found = conditions_.input_slews.find(port);
                if (found == conditions_.input_slews.end())
                    throw Error(design_.name + ": no input slew for port " + port);
                slew = found->second;
            }
            if (!(slew > 0))
                throw Error(design_.name + ": no input slew for port " + port);
            out.nets[port].slew = {slew, slew};
        }
        for (const auto& [name, slew] : conditions_.input_slews)
            if (std::find(design_.inputs.begin(), design_.inputs.end(), name) == design_.inputs.end())
                throw Error(design_.name + ": an input slew for " + name + ", which is no input port");
    }

    std::string net_of(const netlist::GateInstance& instance, const std::string& pin) const
    {
        for (const auto& [p, net] : instance.pins)
            if (p == pin)
                return net;
        return "";
    }

    // one table of a timing group at the values of its template's variables
    double table_value(const liberty::Group& timing, const std::string& table,
                       const std::map<std::string, double>& point, const std::string& where) const
    {
        const auto* group = timing.group(table);
        if (!group)
            throw Error(where + ": no " + table + " in the written library");
        try {
            return liberty::lookup(library_, *group, point);
        } catch (const liberty::Error& e) {
            throw Error(where + ": " + e.what());
        }
    }

    double value(const liberty::Group& timing, const std::string& table, double slew, double load,
                 const std::string& where) const
    {
        return table_value(timing, table, {{"input_net_transition", slew}, {"total_output_net_capacitance", load},
                                           {"related_pin_transition", slew}},
                           where);
    }

    // instances in an order where every arc's input slew is known, each output net's slew the worst of its arcs
    void propagate(DesignTiming& out)
    {
        std::vector<const netlist::GateInstance*> waiting;
        for (const auto& instance : design_.instances)
            waiting.push_back(&instance);
        while (!waiting.empty()) {
            bool moved = false;
            for (auto it = waiting.begin(); it != waiting.end();) {
                if (!ready(**it, out)) {
                    ++it;
                    continue;
                }
                out.instances.push_back(arcs(**it, out));
                it = waiting.erase(it);
                moved = true;
            }
            if (!moved)
                throw Error(design_.name + ": a loop through the arcs of " + waiting.front()->name);
        }
    }

    bool ready(const netlist::GateInstance& instance, const DesignTiming& out) const
    {
        const auto& c = cell(instance.cell);
        for (const auto* p : c.groups_of("pin"))
            for (const auto* timing : p->groups_of("timing")) {
                std::string type = text_of(*timing, "timing_type");
                if (type != "rising_edge" && type != "falling_edge" && type != "combinational" && type != "clear"
                    && type != "preset")
                    continue;
                std::string net = net_of(instance, text_of(*timing, "related_pin"));
                auto found = out.nets.find(net);
                if (found == out.nets.end() || found->second.slew[rise] < 0)
                    return false;
            }
        return true;
    }

    InstanceTiming arcs(const netlist::GateInstance& instance, DesignTiming& out) const
    {
        InstanceTiming timing{instance.name, instance.cell, {}, {}};
        const auto& c = cell(instance.cell);
        for (const auto* p : c.groups_of("pin")) {
            if (text_of(*p, "direction") != "output")
                continue;
            std::string pin = p->names.front();
            std::string net = net_of(instance, pin);
            RiseFall load = net.empty() ? RiseFall{0, 0} : out.nets[net].load;
            RiseFall slew{-1, -1};
            for (const auto* t : p->groups_of("timing")) {
                std::string type = text_of(*t, "timing_type");
                std::string related = text_of(*t, "related_pin");
                std::string sense = text_of(*t, "timing_sense");
                std::string where = instance.name + " " + related + " to " + pin;
                const auto& in = out.nets.at(net_of(instance, related)).slew;
                IoPath path;
                path.from = related;
                path.to = pin;
                // the input transition that starts each output transition
                RiseFall from{0, 0};
                if (type == "rising_edge" || type == "falling_edge") {
                    path.edge = type == "rising_edge" ? "posedge" : "negedge";
                    double clock = in[type == "rising_edge" ? rise : fall];
                    from = {clock, clock};
                } else if (type == "combinational") {
                    if (sense == "positive_unate")
                        from = {in[rise], in[fall]};
                    else if (sense == "negative_unate")
                        from = {in[fall], in[rise]};
                    else
                        from = {std::max(in[rise], in[fall]), std::max(in[rise], in[fall])};
                } else if (type == "clear" || type == "preset") {
                    int output = type == "clear" ? fall : rise;
                    bool positive = sense != "negative_unate";
                    int input = positive ? output : 1 - output;
                    path.edge = input == rise ? "posedge" : "negedge";
                    path.has = {output == rise, output == fall};
                    from = {in[input], in[input]};
                } else {
                    continue;
                }
                for (int edge : {rise, fall}) {
                    if (!path.has[edge])
                        continue;
                    path.delay[edge] = value(*t, edge == rise ? "cell_rise" : "cell_fall", from[edge], load[edge], where);
                    double transition =
                        value(*t, edge == rise ? "rise_transition" : "fall_transition", from[edge], load[edge], where);
                    slew[edge] = std::max(slew[edge], transition);
                }
                timing.paths.push_back(path);
            }
            if (!net.empty()) {
                auto& n = out.nets[net];
                for (int edge : {rise, fall})
                    if (slew[edge] < 0)
                        throw Error(instance.name + "/" + pin + ": no arc gives the " + (edge ? "fall" : "rise")
                                    + " slew");
                n.slew = slew;
            }
        }
        return timing;
    }

    // the checks of one instance at its related and constrained pins' slews
    void checks(const netlist::GateInstance& instance, DesignTiming& out) const
    {
        auto found = std::find_if(out.instances.begin(), out.instances.end(),
                                  [&](const InstanceTiming& t) { return t.name == instance.name; });
        auto& timing = *found;
        const auto& c = cell(instance.cell);
        std::vector<std::pair<std::string, const liberty::Group*>> arcs;
        for (const auto* p : c.groups_of("pin"))
            for (const auto* t : p->groups_of("timing"))
                arcs.push_back({p->names.front(), t});
        for (const auto& [pin, t] : arcs) {
            std::string type = text_of(*t, "timing_type");
            std::string related = text_of(*t, "related_pin");
            std::string kind = type.substr(0, type.find('_'));
            bool falling = type.size() > 8 && type.compare(type.size() - 8, 8, "_falling") == 0;
            std::string where = instance.name + " " + type + " of " + pin + " to " + related;
            const auto& constrained = out.nets.at(net_of(instance, pin)).slew;
            const auto& reference = out.nets.at(net_of(instance, related)).slew;
            double reference_slew = reference[falling ? fall : rise];
            if (kind == "setup" || kind == "recovery") {
                std::string partner = (kind == "setup" ? "hold_" : "removal_") + std::string(falling ? "falling" : "rising");
                const liberty::Group* second = nullptr;
                for (const auto& [other_pin, other] : arcs)
                    if (other_pin == pin && text_of(*other, "related_pin") == related
                        && text_of(*other, "timing_type") == partner)
                        second = other;
                if (!second)
                    throw Error(where + ": no " + partner + " in the written library");
                for (int edge : {rise, fall}) {
                    std::string table = edge == rise ? "rise_constraint" : "fall_constraint";
                    if (!t->group(table) && !second->group(table))
                        continue;
                    Check check;
                    check.kind = kind == "setup" ? "SETUPHOLD" : "RECREM";
                    check.data_edge = edge == rise ? "posedge" : "negedge";
                    check.data = pin;
                    check.reference_edge = falling ? "negedge" : "posedge";
                    check.reference = related;
                    check.first = constraint(*t, table, reference_slew, constrained[edge], where);
                    check.second = constraint(*second, table, reference_slew, constrained[edge], where);
                    timing.checks.push_back(check);
                }
            } else if (type == "min_pulse_width") {
                for (int edge : {rise, fall}) {
                    std::string table = edge == rise ? "rise_constraint" : "fall_constraint";
                    if (!t->group(table))
                        continue;
                    Check check;
                    check.kind = "WIDTH";
                    check.reference_edge = edge == rise ? "posedge" : "negedge";
                    check.reference = pin;
                    check.first = constraint(*t, table, constrained[edge], constrained[edge], where);
                    timing.checks.push_back(check);
                }
            } else if (kind != "hold" && kind != "removal" && type != "rising_edge" && type != "falling_edge"
                       && type != "combinational" && type != "clear" && type != "preset") {
                throw Error(where + ": the writer does not know timing_type " + type);
            }
        }
    }

    double constraint(const liberty::Group& timing, const std::string& table, double related, double constrained,
                      const std::string& where) const
    {
        return table_value(timing, table,
                           {{"related_pin_transition", related}, {"constrained_pin_transition", constrained}}, where);
    }

    const netlist::GateDesign& design_;
    const liberty::Group& library_;
    const SdfConditions& conditions_;
    std::map<std::string, Net> nets_;
};

}

DesignTiming time_design(const netlist::GateDesign& design, const liberty::Group& library,
                         const SdfConditions& conditions)
{
    return Timer(design, library, conditions).run();
}

}
