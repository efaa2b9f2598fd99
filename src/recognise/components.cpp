#include "recognise/circuit.hpp"

#include <algorithm>
#include <cctype>
#include <numeric>
#include <set>

namespace settle::recognise {

namespace {

std::string upper(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::toupper(c)); });
    return text;
}

int find(std::vector<int>& parent, int net)
{
    while (parent[net] != net) {
        parent[net] = parent[parent[net]];
        net = parent[net];
    }
    return net;
}

}

bool natural_less(const std::string& a, const std::string& b)
{
    std::size_t i = 0;
    std::size_t j = 0;
    while (i < a.size() && j < b.size()) {
        const bool digit_a = std::isdigit(static_cast<unsigned char>(a[i]));
        const bool digit_b = std::isdigit(static_cast<unsigned char>(b[j]));
        if (digit_a && digit_b) {
            std::size_t end_a = i;
            std::size_t end_b = j;
            while (end_a < a.size() && std::isdigit(static_cast<unsigned char>(a[end_a])))
                ++end_a;
            while (end_b < b.size() && std::isdigit(static_cast<unsigned char>(b[end_b])))
                ++end_b;
            std::string run_a = a.substr(i, end_a - i);
            std::string run_b = b.substr(j, end_b - j);
            run_a.erase(0, std::min(run_a.find_first_not_of('0'), run_a.size() - 1));
            run_b.erase(0, std::min(run_b.find_first_not_of('0'), run_b.size() - 1));
            if (run_a.size() != run_b.size())
                return run_a.size() < run_b.size();
            if (run_a != run_b)
                return run_a < run_b;
            i = end_a;
            j = end_b;
        } else {
            if (a[i] != b[j])
                return a[i] < b[j];
            ++i;
            ++j;
        }
    }
    if ((a.size() - i) != (b.size() - j))
        return (a.size() - i) < (b.size() - j);
    return a < b;
}

int Circuit::net(const std::string& name) const
{
    const auto found = net_index.find(name);
    if (found == net_index.end())
        throw Error(this->name + ": no net " + name);
    return found->second;
}

bool Circuit::is_supply(int net) const
{
    return std::find(power.begin(), power.end(), net) != power.end() ||
           std::find(ground.begin(), ground.end(), net) != ground.end();
}

Circuit analyse(const netlist::Subckt& cell)
{
    Circuit circuit;
    circuit.name = cell.name;
    const auto add_net = [&](const std::string& name) {
        const auto found = circuit.net_index.find(name);
        if (found != circuit.net_index.end())
            return found->second;
        const int index = static_cast<int>(circuit.nets.size());
        circuit.nets.push_back(name);
        circuit.net_index[name] = index;
        return index;
    };
    for (const std::string& port : cell.ports)
        add_net(port);

    // bulk terminals only count towards telling supplies apart
    std::map<int, int> nmos_terminals;
    std::map<int, int> pmos_terminals;
    for (const netlist::Device& device : cell.devices) {
        switch (device.kind) {
        case netlist::Kind::nmos:
        case netlist::Kind::pmos: {
            if (device.nodes.size() != 4)
                throw Error(cell.name + ": transistor " + device.name + " has " +
                            std::to_string(device.nodes.size()) + " nodes");
            Transistor transistor;
            transistor.name = device.name;
            transistor.pmos = device.kind == netlist::Kind::pmos;
            transistor.drain = add_net(device.nodes[0]);
            transistor.gate = add_net(device.nodes[1]);
            transistor.source = add_net(device.nodes[2]);
            const int bulk = add_net(device.nodes[3]);
            auto& terminals = transistor.pmos ? pmos_terminals : nmos_terminals;
            for (int net : {transistor.drain, transistor.source, bulk})
                ++terminals[net];
            circuit.transistors.push_back(transistor);
            break;
        }
        case netlist::Kind::resistor: {
            Transistor wire;
            wire.name = device.name;
            wire.wire = true;
            wire.drain = add_net(device.nodes[0]);
            wire.source = add_net(device.nodes[1]);
            circuit.transistors.push_back(wire);
            break;
        }
        case netlist::Kind::capacitor:
            break;
        case netlist::Kind::instance:
            throw Error(cell.name + ": instance " + device.name + " of " + device.model +
                        " (recognition needs a flat netlist)");
        }
    }

    circuit.on_channel.assign(circuit.nets.size(), {});
    circuit.on_gate.assign(circuit.nets.size(), {});
    for (std::size_t k = 0; k < circuit.transistors.size(); ++k) {
        const Transistor& transistor = circuit.transistors[k];
        const int index = static_cast<int>(k);
        circuit.on_channel[transistor.drain].push_back(index);
        if (transistor.source != transistor.drain)
            circuit.on_channel[transistor.source].push_back(index);
        if (!transistor.wire)
            circuit.on_gate[transistor.gate].push_back(index);
    }

    // supplies: never a gate, only on one polarity's channels and bulks
    for (const std::string& port : cell.ports) {
        const int net = circuit.net(port);
        const int nmos = nmos_terminals[net];
        const int pmos = pmos_terminals[net];
        const bool gates = !circuit.on_gate[net].empty();
        const auto info = cell.pin_info.find(port);
        const std::string direction = info == cell.pin_info.end() ? "" : upper(info->second);

        if (!gates && nmos + pmos >= 2 && (nmos == 0) != (pmos == 0)) {
            if (direction == "O")
                throw Error(cell.name + ": pin info gives " + port +
                            " as an output, but it connects like a supply");
            (pmos ? circuit.power : circuit.ground).push_back(net);
            continue;
        }

        const bool channel = !circuit.on_channel[net].empty();
        if (!gates && !channel)
            throw Error(cell.name + ": port " + port + " connects to no transistor");
        if (direction.empty())
            (channel ? circuit.outputs : circuit.inputs).push_back(net);
        else if (direction == "I") {
            if (!gates)
                throw Error(cell.name + ": pin info gives " + port +
                            " as an input, but it drives no gate");
            circuit.inputs.push_back(net);
        } else if (direction == "O" || direction == "B") {
            if (!channel)
                throw Error(cell.name + ": pin info gives " + port + " as " +
                            (direction == "O" ? "an output" : "bidirectional") +
                            ", but it is on no channel");
            circuit.outputs.push_back(net);
        } else {
            throw Error(cell.name + ": unknown pin info " + direction + " for " + port);
        }
    }

    // supplies on channels ahead of those on bulks only (VPWR before VPB)
    for (std::vector<int>* supplies : {&circuit.power, &circuit.ground})
        std::stable_partition(supplies->begin(), supplies->end(),
                              [&](int net) { return !circuit.on_channel[net].empty(); });

    if (circuit.power.empty() || circuit.ground.empty())
        throw Error(cell.name + ": no " + (circuit.power.empty() ? "power" : "ground") +
                    " supply among the ports");
    if (circuit.outputs.empty())
        throw Error(cell.name + ": no output among the ports");
    return circuit;
}

Phase phase(const Circuit& circuit, int held, bool high)
{
    const std::size_t count = circuit.nets.size();
    Simulator simulator(circuit);
    std::map<int, Value> drive;
    for (int input : circuit.inputs)
        drive[input] = input == held ? level(high) : Value::x;
    simulator.apply(drive);

    Phase result;
    result.values = simulator.values();
    result.vertex.assign(count, false);
    for (std::size_t net = 0; net < count; ++net) {
        const int index = static_cast<int>(net);
        const bool driven = circuit.is_supply(index) ||
                            std::find(circuit.inputs.begin(), circuit.inputs.end(), index) !=
                                circuit.inputs.end();
        result.vertex[net] = !driven && result.values[net] == Value::x;
    }

    // components through devices that still conduct, never through a constant net
    std::vector<int> parent(count);
    std::iota(parent.begin(), parent.end(), 0);
    std::vector<bool> conducts(circuit.transistors.size());
    for (std::size_t k = 0; k < circuit.transistors.size(); ++k) {
        const Transistor& transistor = circuit.transistors[k];
        conducts[k] = simulator.conduction(transistor) != Simulator::Conduction::off;
        if (conducts[k] && result.vertex[transistor.drain] && result.vertex[transistor.source])
            parent[find(parent, transistor.drain)] = find(parent, transistor.source);
    }
    result.component.assign(count, -1);
    std::map<int, std::vector<int>> members;
    for (std::size_t net = 0; net < count; ++net) {
        if (!result.vertex[net])
            continue;
        const int root = find(parent, static_cast<int>(net));
        result.component[net] = root;
        members[root].push_back(static_cast<int>(net));
    }

    std::vector<std::set<int>> edges(count);
    for (std::size_t k = 0; k < circuit.transistors.size(); ++k) {
        const Transistor& transistor = circuit.transistors[k];
        if (transistor.wire || !conducts[k] || !result.vertex[transistor.gate])
            continue;
        for (int terminal : {transistor.drain, transistor.source}) {
            if (!result.vertex[terminal])
                continue;
            for (int member : members[result.component[terminal]])
                edges[transistor.gate].insert(member);
        }
    }
    result.edges.resize(count);
    for (std::size_t net = 0; net < count; ++net)
        result.edges[net].assign(edges[net].begin(), edges[net].end());
    return result;
}

bool reaches(const Phase& phase, const std::vector<int>& from, const std::vector<int>& targets)
{
    std::vector<bool> seen(phase.edges.size(), false);
    std::vector<int> stack;
    for (int net : from) {
        if (!seen[net]) {
            seen[net] = true;
            stack.push_back(net);
        }
    }
    while (!stack.empty()) {
        const int net = stack.back();
        stack.pop_back();
        for (int next : phase.edges[net]) {
            if (!seen[next]) {
                seen[next] = true;
                stack.push_back(next);
            }
        }
    }
    return std::any_of(targets.begin(), targets.end(), [&](int net) {
        return seen[net] && std::find(from.begin(), from.end(), net) == from.end();
    });
}

}
