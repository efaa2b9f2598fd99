#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include "liberty/ast.hpp"
#include "netlist/gate_verilog.hpp"

namespace settle::views {

// the conditions of a design: input slews of its ports and a wire capacitance per net, library units
struct SdfConditions {
    std::map<std::string, double> input_slews;  // empty: every input port takes default_slew
    double default_slew = -1;
    std::map<std::string, double> wire_caps;
};

// "input_slew PORT VALUE" and "wire_cap NET VALUE" lines, # comments; a garbled line or a name given twice is an
// Error naming source and line
SdfConditions read_conditions(const std::string& text, const std::string& source);

// by transition: rise then fall
using RiseFall = std::array<double, 2>;

struct NetTiming {
    RiseFall load{0, 0};    // sink pin capacitance by the driving edge, plus the wire
    RiseFall slew{-1, -1};  // at the sinks, from the driver's tables or the port's slew
};

struct IoPath {
    std::string edge;       // "posedge", "negedge" or empty
    std::string from, to;
    RiseFall delay{0, 0};
    std::array<bool, 2> has{true, true};  // a clear arc has a fall alone
};

struct Check {
    std::string kind;       // SETUPHOLD, RECREM or WIDTH
    std::string data_edge, data, reference_edge, reference;
    double first = 0, second = 0;
};

struct InstanceTiming {
    std::string name, cell;
    std::vector<IoPath> paths;
    std::vector<Check> checks;
};

struct DesignTiming {
    std::string design;
    double time_unit = 1e-9;
    std::map<std::string, NetTiming> nets;
    std::vector<InstanceTiming> instances;
};

// loads, slews propagated forward from the ports, and every arc and check of every instance at its own slews
// and loads, from the written library's tables (Table::interpolate). A cell the library lacks, an input pin
// left unconnected, an input port without a slew while others have one, or a loop through the arcs is an Error.
DesignTiming time_design(const netlist::GateDesign& design, const liberty::Group& library,
                         const SdfConditions& conditions);

// SDF 3.0 with TIMESCALE 1ns: an IOPATH for every arc, and SETUPHOLD, RECREM and WIDTH checks
std::string sdf_text(const DesignTiming& timing, const std::string& origin);

}
