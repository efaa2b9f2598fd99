#pragma once

#include <string>
#include <utility>
#include <vector>

namespace settle::netlist {

// one cell instance, its pins connected by name
struct GateInstance {
    std::string cell, name;
    std::vector<std::pair<std::string, std::string>> pins;  // pin, net
};

// a flat gate-level module of scalar nets
struct GateDesign {
    std::string name;
    std::vector<std::string> inputs, outputs, wires;
    std::vector<GateInstance> instances;
};

// the one module of a structural Verilog file: port, wire and instance statements with named connections;
// anything else (a bus, an assign, a positional connection, a second module) is an Error naming source and line
GateDesign read_gate_verilog(const std::string& text, const std::string& source);

}
