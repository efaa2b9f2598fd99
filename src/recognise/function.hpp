#pragma once

#include <iosfwd>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "netlist/netlist.hpp"

namespace settle::recognise {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Group { ff, latch, clock_gate };

struct Loop {
    std::vector<std::string> nets;     // storage nets, sorted
    std::vector<std::string> devices;  // devices with a channel terminal on a storage net, sorted
    bool holds_when_clock_high = false;
};

struct Function {
    std::string cell;
    Group group = Group::ff;
    std::string clock;                 // clocked_on (ff, clock_gate) or enable (latch)
    bool clock_active_high = true;     // ff: samples on the rising edge; latch: transparent while high
    std::string next_state;            // ff next_state or latch data_in, sum of products over inputs
    std::string clear;                 // forces IQ to 0 whatever the clock ("!RESET_B"), or empty
    std::string preset;                // forces IQ to 1, or empty
    std::vector<std::string> inputs;   // signal inputs, in port order
    std::vector<std::string> outputs;  // signal outputs, in port order
    std::map<std::string, std::string> output_function;  // "Q" -> "IQ", "GCLK" -> "CLK&IQ"
    std::vector<std::string> power;    // ports tied high (VPWR VPB)
    std::vector<std::string> ground;   // ports tied low (VGND VNB)
    std::vector<Loop> loops;           // master first, on the netlist that is simulated
    std::vector<Loop> schematic_loops; // the same loops in the kit's CDL, for reports
};

// throws Error naming the cell when no supported structure is found
Function recognise(const netlist::Subckt& cell);

// recognises both netlists of a cell, fails with compare()'s reason when they disagree, and
// returns the simulated netlist's function with the schematic's loops as schematic_loops
Function recognise_pair(const netlist::Subckt& simulated, const netlist::Subckt& schematic);

// the .function file: one "key value..." line each, see write()
void write(const Function& function, std::ostream& out);
Function read(std::istream& in, const std::string& source);

// empty when both describe the same cell behaviour (loop net names may differ);
// otherwise a one-line reason
std::string compare(const Function& a, const Function& b);

std::string group_name(Group group);

}
