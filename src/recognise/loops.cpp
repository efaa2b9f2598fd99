#include "recognise/circuit.hpp"

#include <algorithm>
#include <set>

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/strong_components.hpp>

namespace settle::recognise {

std::vector<Loop> loops_of(const Circuit& circuit, const Phase& phase, bool held_high)
{
    using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::directedS>;
    const std::size_t count = circuit.nets.size();
    Graph graph(count);
    for (std::size_t net = 0; net < count; ++net)
        for (int next : phase.edges[net])
            boost::add_edge(net, static_cast<std::size_t>(next), graph);

    std::vector<int> strong(count);
    const int groups = boost::strong_components(
        graph, boost::make_iterator_property_map(strong.begin(),
                                                 boost::get(boost::vertex_index, graph)));

    std::vector<std::vector<int>> members(groups);
    for (std::size_t net = 0; net < count; ++net)
        if (phase.vertex[net])
            members[strong[net]].push_back(static_cast<int>(net));

    std::vector<Loop> loops;
    for (const std::vector<int>& group : members) {
        if (group.size() < 2)
            continue;

        // storage nets: those on the cycle that gate something in it
        std::set<int> inside(group.begin(), group.end());
        Loop loop;
        loop.holds_when_clock_high = held_high;
        std::set<std::string> devices;
        for (int net : group) {
            const auto& out = phase.edges[net];
            const bool gates_inside = std::any_of(out.begin(), out.end(), [&](int next) {
                return next != net && inside.count(next);
            });
            if (!gates_inside)
                continue;
            loop.nets.push_back(circuit.nets[net]);
            for (int index : circuit.on_channel[net])
                devices.insert(circuit.transistors[index].name);
        }
        std::sort(loop.nets.begin(), loop.nets.end(), natural_less);
        loop.devices.assign(devices.begin(), devices.end());
        std::sort(loop.devices.begin(), loop.devices.end(), natural_less);
        loops.push_back(std::move(loop));
    }
    std::sort(loops.begin(), loops.end(), [](const Loop& a, const Loop& b) {
        return natural_less(a.nets.front(), b.nets.front());
    });
    return loops;
}

}
