#include "recognise/circuit.hpp"

namespace settle::recognise {

namespace {

Value widen(Value a, Value b)
{
    return a == b ? a : Value::x;
}

}

Value level(bool high)
{
    return high ? Value::one : Value::zero;
}

char symbol(Value value)
{
    switch (value) {
    case Value::zero: return '0';
    case Value::one: return '1';
    case Value::x: return 'X';
    }
    return '?';
}

Simulator::Simulator(const Circuit& circuit)
    : circuit_(circuit), value_(circuit.nets.size(), Value::x), driven_(circuit.nets.size(), false)
{
    for (int net : circuit.power) {
        value_[net] = Value::one;
        driven_[net] = true;
    }
    for (int net : circuit.ground) {
        value_[net] = Value::zero;
        driven_[net] = true;
    }
}

Simulator::Conduction Simulator::conduction(const Transistor& transistor) const
{
    if (transistor.wire)
        return Conduction::on;
    const Value gate = value_[transistor.gate];
    if (gate == Value::x)
        return Conduction::maybe;
    return (gate == Value::one) != transistor.pmos ? Conduction::on : Conduction::off;
}

// the driven nets reached from start through devices that are on (surely) or not off
void Simulator::walk(int start, bool surely, bool reached[3]) const
{
    std::vector<bool> seen(value_.size(), false);
    std::vector<int> stack{start};
    seen[start] = true;
    while (!stack.empty()) {
        const int net = stack.back();
        stack.pop_back();
        for (int index : circuit_.on_channel[net]) {
            const Transistor& transistor = circuit_.transistors[index];
            const Conduction state = conduction(transistor);
            if (state == Conduction::off || (surely && state != Conduction::on))
                continue;
            const int other = transistor.drain == net ? transistor.source : transistor.drain;
            if (seen[other])
                continue;
            seen[other] = true;
            if (driven_[other])
                reached[static_cast<int>(value_[other])] = true;
            else
                stack.push_back(other);
        }
    }
}

Value Simulator::evaluate(int net) const
{
    bool possible[3] = {false, false, false};
    bool sure[3] = {false, false, false};
    walk(net, false, possible);

    // no path to any driver: the net keeps its charge
    if (!possible[0] && !possible[1] && !possible[2])
        return value_[net];

    walk(net, true, sure);
    const Value old = value_[net];
    for (Value candidate : {Value::zero, Value::one}) {
        const int own = static_cast<int>(candidate);
        const int other = 1 - own;
        if (possible[own] && !possible[other] && !possible[2] && (sure[own] || old == candidate))
            return candidate;
    }
    return Value::x;
}

// two phases after Bryant: every net that may change goes to X first, then the values resolve.
// each phase moves one way only, so it settles within about a pass per net.
void Simulator::settle(bool widen_only)
{
    const std::size_t limit = 2 * value_.size() + 8;
    for (std::size_t pass = 0;; ++pass) {
        if (pass > limit)
            throw Error(circuit_.name + ": switch-level evaluation did not settle within " +
                        std::to_string(limit) + " passes");
        bool changed = false;
        for (std::size_t net = 0; net < value_.size(); ++net) {
            if (driven_[net])
                continue;
            Value next = evaluate(static_cast<int>(net));
            if (widen_only)
                next = widen(value_[net], next);
            if (next != value_[net]) {
                value_[net] = next;
                changed = true;
            }
        }
        if (!changed)
            return;
    }
}

void Simulator::apply(const std::map<int, Value>& drive, const std::vector<int>& hold)
{
    std::vector<bool> driven(value_.size(), false);
    for (int net : circuit_.power)
        driven[net] = true;
    for (int net : circuit_.ground)
        driven[net] = true;
    for (const auto& [net, value] : drive) {
        if (circuit_.is_supply(net))
            throw Error(circuit_.name + ": supply " + circuit_.nets[net] + " cannot be driven");
        driven[net] = true;
        value_[net] = widen(value_[net], value);
    }
    for (int net : hold)
        driven[net] = true;
    driven_ = driven;
    settle(true);

    for (const auto& [net, value] : drive)
        value_[net] = value;
    settle(false);
    if (hold.empty())
        return;

    for (int net : hold)
        driven_[net] = drive.count(net) > 0;
    settle(true);
    settle(false);
}
}
