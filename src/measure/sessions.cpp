#include "measure/sessions.hpp"

#include <algorithm>
#include <memory>

#include "measure/arcs.hpp"
#include "measure/circuit.hpp"
#include "measure/nldm.hpp"
#include "spice/session.hpp"

namespace settle::measure {

void open_sessions(Bench& bench, const netlist::Subckt& subckt, const recognise::Function& function,
                   std::vector<Constraint>& constraints)
{
    attach_netlist(bench, subckt, function);
    expect_storage(bench, function, constraints);

    bench.shape.boundaries = constraint_boundaries(constraints, ConstraintLimits{});
    for (const auto& arc : delay_arcs(function))
        for (const auto& stimulus : arc.stimuli)
            bench.shape.boundaries = std::max(bench.shape.boundaries, boundaries_of(stimulus.slots));
    for (const auto& pin : capacitance_stimuli(function))
        for (const auto& stimulus : pin.stimuli)
            bench.shape.boundaries = std::max(bench.shape.boundaries, boundaries_of(stimulus.slots));
    bench.sessions = std::make_shared<spice::Sessions>(
        bench.pool, cell_circuit(bench, bench.shape, bench.cell + " " + bench.corner.name));
}

void open_sessions(Bench& bench, const netlist::Subckt& subckt, const recognise::Function& function)
{
    auto constraints = constraints_of(function);
    open_sessions(bench, subckt, function, constraints);
}

}
