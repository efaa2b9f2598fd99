#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "netlist/netlist.hpp"
#include "recognise/function.hpp"

namespace settle::recognise {

enum class Value : std::uint8_t { zero, one, x };

Value level(bool high);
char symbol(Value value);

// a resistor is kept as a wire that always conducts, with no gate
struct Transistor {
    std::string name;
    bool pmos = false;
    bool wire = false;
    int drain = 0;
    int gate = -1;
    int source = 0;
};

bool natural_less(const std::string& a, const std::string& b);

// the cell as switches between nets, with its ports sorted into supplies, inputs and outputs
struct Circuit {
    std::string name;
    std::vector<std::string> nets;
    std::map<std::string, int> net_index;
    std::vector<Transistor> transistors;
    std::vector<std::vector<int>> on_channel;  // net -> transistors with drain or source on it
    std::vector<std::vector<int>> on_gate;     // net -> transistors it gates

    std::vector<int> power;
    std::vector<int> ground;
    std::vector<int> inputs;
    std::vector<int> outputs;

    int net(const std::string& name) const;
    bool is_supply(int net) const;
};

Circuit analyse(const netlist::Subckt& cell);

// three-valued switch-level simulation with charge kept on undriven nets
class Simulator {
public:
    explicit Simulator(const Circuit& circuit);

    // drives the listed nets and releases the others, which keep their charge; nets in hold
    // keep their present values while the change settles and are released afterwards
    void apply(const std::map<int, Value>& drive, const std::vector<int>& hold = {});

    Value value(int net) const { return value_[net]; }
    const std::vector<Value>& values() const { return value_; }

    // a device is off, surely on or possibly on under the present values
    enum class Conduction { off, on, maybe };
    Conduction conduction(const Transistor& transistor) const;

private:
    Value evaluate(int net) const;
    void walk(int start, bool surely, bool reached[3]) const;
    void settle(bool widen);

    const Circuit& circuit_;
    std::vector<Value> value_;
    std::vector<bool> driven_;
};

// the cell with one input held and the others at X: constants propagated, devices held off
// removed, nets joined into components through what still conducts, and an edge from each net
// to every net of each component that it gates
struct Phase {
    std::vector<Value> values;
    std::vector<bool> vertex;             // undriven and not constant
    std::vector<int> component;           // -1 for nets that are no vertex
    std::vector<std::vector<int>> edges;  // sorted, unique
};

Phase phase(const Circuit& circuit, int held, bool high);

// storage loops of a phase: strongly connected sets of more than one net
std::vector<Loop> loops_of(const Circuit& circuit, const Phase& phase, bool held_high);

// true when a change on any of the starting nets can reach one of the targets in the phase
bool reaches(const Phase& phase, const std::vector<int>& from, const std::vector<int>& targets);

}
