#pragma once

#include <vector>

#include "measure/bench.hpp"
#include "measure/constraints.hpp"
#include "netlist/netlist.hpp"
#include "recognise/function.hpp"

namespace settle::measure {

// Gives the bench the netlist at switch level and one ngspice session a worker, on a circuit with as many edges
// an input as the cell's delay, capacitance and constraint stimuli need. The constraints get their stored levels.
void open_sessions(Bench& bench, const netlist::Subckt& subckt, const recognise::Function& function,
                   std::vector<Constraint>& constraints);
void open_sessions(Bench& bench, const netlist::Subckt& subckt, const recognise::Function& function);

}
