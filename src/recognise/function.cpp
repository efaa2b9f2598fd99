#include "recognise/function.hpp"

#include <algorithm>
#include <array>
#include <istream>
#include <ostream>
#include <set>
#include <sstream>

#include "recognise/circuit.hpp"
#include "recognise/logic.hpp"

namespace settle::recognise {

namespace {

std::string describe(const std::vector<Loop>& loops)
{
    if (loops.empty())
        return "none";
    std::string text;
    for (const Loop& loop : loops) {
        if (!text.empty())
            text += ", ";
        text += "{";
        for (std::size_t k = 0; k < loop.nets.size(); ++k)
            text += (k ? " " : "") + loop.nets[k];
        text += "}";
    }
    return text;
}

bool same_nets(const std::vector<Loop>& a, const std::vector<Loop>& b)
{
    return a.size() == b.size() &&
           std::equal(a.begin(), a.end(), b.begin(),
                      [](const Loop& x, const Loop& y) { return x.nets == y.nets; });
}

bool disjoint(const Loop& a, const Loop& b)
{
    return std::none_of(a.nets.begin(), a.nets.end(), [&](const std::string& net) {
        return std::find(b.nets.begin(), b.nets.end(), net) != b.nets.end();
    });
}

bool inverted_name(const std::string& name)
{
    return name.size() > 2 && (name.compare(name.size() - 2, 2, "_N") == 0 ||
                               name.compare(name.size() - 2, 2, "_n") == 0);
}

// loops of one input held at each level, the others at X
struct Held {
    int input = 0;
    Phase low;
    Phase high;
    std::vector<Loop> loops_low;
    std::vector<Loop> loops_high;
};

class Recogniser {
public:
    explicit Recogniser(const netlist::Subckt& cell) : circuit_(analyse(cell)) {}

    Function run()
    {
        Function function;
        function.cell = circuit_.name;
        for (int net : circuit_.inputs)
            function.inputs.push_back(circuit_.nets[net]);
        for (int net : circuit_.outputs)
            function.outputs.push_back(circuit_.nets[net]);
        for (int net : circuit_.power)
            function.power.push_back(circuit_.nets[net]);
        for (int net : circuit_.ground)
            function.ground.push_back(circuit_.nets[net]);
        choose_reference();

        const Held held = find_clock();
        clock_ = held.input;
        function.clock = circuit_.nets[clock_];

        find_async(function);
        for (int input : circuit_.inputs)
            if (input != clock_ && !async_.count(input))
                data_.push_back(input);
        if (data_.size() > 8)
            throw Error(circuit_.name + ": " + std::to_string(data_.size()) +
                        " data inputs are more than recognition enumerates");

        if (!held.loops_low.empty() && !held.loops_high.empty())
            flip_flop(held, function);
        else
            latch(held, function);
        return function;
    }

private:
    [[noreturn]] void fail(const std::string& message) const
    {
        throw Error(circuit_.name + ": " + message);
    }

    void choose_reference()
    {
        reference_ = circuit_.outputs.front();
        reference_inverted_ = true;
        for (int net : circuit_.outputs) {
            if (!inverted_name(circuit_.nets[net])) {
                reference_ = net;
                reference_inverted_ = false;
                break;
            }
        }
    }

    Held hold(int input) const
    {
        Held held;
        held.input = input;
        held.low = phase(circuit_, input, false);
        held.high = phase(circuit_, input, true);
        held.loops_low = loops_of(circuit_, held.low, false);
        held.loops_high = loops_of(circuit_, held.high, true);
        return held;
    }

    // the clock is the input whose level changes the loops: one loop in each phase, disjoint,
    // makes a flip-flop, and one loop that opens on one level makes a latch
    Held find_clock() const
    {
        std::vector<Held> flops;
        std::vector<Held> latches;
        bool any_loop = false;
        std::string seen;
        for (int input : circuit_.inputs) {
            Held held = hold(input);
            any_loop = any_loop || !held.loops_low.empty() || !held.loops_high.empty();
            seen += " " + circuit_.nets[input] + "=0: " + describe(held.loops_low) + "; " +
                    circuit_.nets[input] + "=1: " + describe(held.loops_high) + ";";
            if (same_nets(held.loops_low, held.loops_high))
                continue;
            if (held.loops_low.size() == 1 && held.loops_high.size() == 1 &&
                disjoint(held.loops_low.front(), held.loops_high.front()))
                flops.push_back(std::move(held));
            else if (held.loops_low.size() + held.loops_high.size() == 1)
                latches.push_back(std::move(held));
        }
        if (!any_loop)
            fail("no storage loop found");

        const auto names = [&](const std::vector<Held>& list) {
            std::string text;
            for (const Held& held : list)
                text += " " + circuit_.nets[held.input];
            return text;
        };
        if (flops.size() > 1)
            fail("more than one input clocks two latch stages:" + names(flops));
        if (flops.size() == 1)
            return std::move(flops.front());
        if (latches.size() > 1)
            fail("more than one input opens a latch:" + names(latches));
        if (latches.size() == 1)
            return std::move(latches.front());
        fail("no input clocks the storage loops (" + seen.substr(1) + ")");
    }

    Value state(const Simulator& simulator) const
    {
        const Value value = simulator.value(reference_);
        if (!reference_inverted_ || value == Value::x)
            return value;
        return value == Value::one ? Value::zero : Value::one;
    }

    // an input that forces the output with the clock and every other input at X
    void find_async(Function& function)
    {
        for (int input : circuit_.inputs) {
            if (input == clock_)
                continue;
            for (bool high : {false, true}) {
                Simulator simulator(circuit_);
                std::map<int, Value> drive;
                for (int other : circuit_.inputs)
                    drive[other] = other == input ? level(high) : Value::x;
                simulator.apply(drive);
                const Value forced = state(simulator);
                if (forced == Value::x)
                    continue;
                if (async_.count(input))
                    fail(circuit_.nets[input] + " forces the output at both levels");
                async_[input] = high;
                const std::string condition = (high ? "" : "!") + circuit_.nets[input];
                std::string& target = forced == Value::one ? function.preset : function.clear;
                target += (target.empty() ? "" : " | ") + condition;
            }
        }
    }

    std::map<int, Value> drive(const std::vector<bool>& data, bool clock_high) const
    {
        std::map<int, Value> values;
        for (std::size_t k = 0; k < data_.size(); ++k)
            values[data_[k]] = level(data[k]);
        for (const auto& [input, active_high] : async_)
            values[input] = level(!active_high);
        values[clock_] = level(clock_high);
        return values;
    }

    std::string assignment(const std::vector<bool>& data) const
    {
        std::string text;
        for (std::size_t k = 0; k < data_.size(); ++k)
            text += " " + circuit_.nets[data_[k]] + "=" + (data[k] ? "1" : "0");
        return text.empty() ? "" : " with" + text;
    }

    // sets the stored state through one storage net, with the clock at the loop's holding level
    Simulator seeded(const std::vector<bool>& data, bool clock_high, int net, bool value) const
    {
        Simulator simulator(circuit_);
        std::map<int, Value> values = drive(data, clock_high);
        values[net] = level(value);
        simulator.apply(values);
        simulator.apply(drive(data, clock_high));
        return simulator;
    }

    std::vector<int> nets_of(const Loop& loop) const
    {
        std::vector<int> nets;
        for (const std::string& name : loop.nets)
            nets.push_back(circuit_.net(name));
        return nets;
    }

    std::vector<std::string> variables(bool with_state) const
    {
        std::vector<std::string> names;
        for (int input : data_)
            names.push_back(circuit_.nets[input]);
        if (with_state)
            names.push_back("IQ");
        return names;
    }

    // next[data][state] as a sum of products, with IQ only when the state matters
    std::string table_function(const std::vector<std::array<bool, 2>>& next) const
    {
        const bool with_state = std::any_of(next.begin(), next.end(),
                                            [](const auto& row) { return row[0] != row[1]; });
        const std::size_t count = data_.size();
        return logic::sum_of_products(variables(with_state), [&](const std::vector<bool>& bits) {
            std::size_t row = 0;
            for (std::size_t k = 0; k < count; ++k)
                row |= static_cast<std::size_t>(bits[k]) << k;
            return next[row][with_state ? bits[count] : 0];
        });
    }

    std::vector<bool> unpack(std::size_t row) const
    {
        std::vector<bool> data(data_.size());
        for (std::size_t k = 0; k < data_.size(); ++k)
            data[k] = (row >> k) & 1u;
        return data;
    }

    // every output against IQ: the same, the complement, or an error
    class Polarity {
    public:
        explicit Polarity(std::size_t outputs) : same_(outputs, true), complement_(outputs, true) {}

        void see(std::size_t output, Value value, Value state)
        {
            if (value == Value::x || state == Value::x) {
                same_[output] = complement_[output] = false;
                return;
            }
            if (value != state)
                same_[output] = false;
            else
                complement_[output] = false;
        }

        std::string name(std::size_t output) const
        {
            if (same_[output])
                return "IQ";
            if (complement_[output])
                return "IQ_N";
            return "";
        }

    private:
        std::vector<bool> same_;
        std::vector<bool> complement_;
    };

    void flip_flop(const Held& held, Function& function)
    {
        // the master holds while the slave is transparent, and only the slave reaches the outputs
        const Loop& holds_high = held.loops_high.front();
        const Loop& holds_low = held.loops_low.front();
        const bool high_reaches = reaches(held.low, nets_of(holds_high), circuit_.outputs);
        const bool low_reaches = reaches(held.high, nets_of(holds_low), circuit_.outputs);
        if (high_reaches == low_reaches)
            fail("cannot tell master from slave: loops " + describe({holds_high}) + " and " +
                 describe({holds_low}) + (high_reaches ? " both" : " neither") +
                 " reach the outputs while the other holds");
        const bool master_high = !high_reaches;
        const Loop& master = master_high ? holds_high : holds_low;
        const Loop& slave = master_high ? holds_low : holds_high;
        function.group = Group::ff;
        function.clock_active_high = master_high;
        function.loops = {master, slave};

        // before the edge the slave holds the seeded state and the master follows the data
        const int seed = circuit_.net(slave.nets.front());
        const std::vector<int> closing = nets_of(master);
        const bool before = !master_high;
        const std::size_t rows = std::size_t{1} << data_.size();
        std::vector<std::array<bool, 2>> next(rows);
        Polarity polarity(circuit_.outputs.size());
        for (std::size_t row = 0; row < rows; ++row) {
            const std::vector<bool> data = unpack(row);
            std::array<Value, 2> seeded_state{};
            for (bool value : {false, true}) {
                Simulator simulator = seeded(data, before, seed, value);
                const Value old_state = state(simulator);
                if (old_state == Value::x)
                    fail("the output is X after setting the slave loop" + assignment(data));
                seeded_state[value] = old_state;
                for (std::size_t k = 0; k < circuit_.outputs.size(); ++k)
                    polarity.see(k, simulator.value(circuit_.outputs[k]), old_state);

                // the master is held through the edge. With no device strengths, the slave's
                // feedback fights the master through the pass gate while the clock is X and
                // would otherwise wipe out the master's value.
                simulator.apply(drive(data, master_high), closing);
                const Value new_state = state(simulator);
                if (new_state == Value::x)
                    fail("the output is X after the clock edge" + assignment(data));
                for (std::size_t k = 0; k < circuit_.outputs.size(); ++k)
                    polarity.see(k, simulator.value(circuit_.outputs[k]), new_state);
                next[row][old_state == Value::one] = new_state == Value::one;
            }
            if (seeded_state[0] == seeded_state[1])
                fail("the slave loop does not set the output" + assignment(data));
        }
        function.next_state = table_function(next);
        for (std::size_t k = 0; k < circuit_.outputs.size(); ++k) {
            const std::string name = polarity.name(k);
            if (name.empty())
                fail("output " + circuit_.nets[circuit_.outputs[k]] +
                     " follows neither IQ nor its complement");
            function.output_function[circuit_.nets[circuit_.outputs[k]]] = name;
        }
    }

    // one loop: a latch when the outputs follow the state while open, a clock gate when the
    // clock forces them instead
    void latch(const Held& held, Function& function)
    {
        const bool hold_high = !held.loops_high.empty();
        const Loop& loop = hold_high ? held.loops_high.front() : held.loops_low.front();
        function.loops = {loop};
        const int seed = circuit_.net(loop.nets.front());
        const std::vector<int> closing = nets_of(loop);

        const std::size_t outputs = circuit_.outputs.size();
        const std::size_t rows = std::size_t{1} << data_.size();
        std::vector<std::array<bool, 2>> next(rows);
        Polarity holding(outputs);
        Polarity open(outputs);
        std::vector<std::set<Value>> open_values(outputs);
        for (std::size_t row = 0; row < rows; ++row) {
            const std::vector<bool> data = unpack(row);
            std::array<Value, 2> seeded_state{};
            for (bool value : {false, true}) {
                Simulator simulator = seeded(data, hold_high, seed, value);
                const Value old_state = state(simulator);
                if (old_state == Value::x)
                    fail("the output is X after setting the loop" + assignment(data));
                seeded_state[value] = old_state;
                for (std::size_t k = 0; k < outputs; ++k)
                    holding.see(k, simulator.value(circuit_.outputs[k]), old_state);

                simulator.apply(drive(data, !hold_high));
                std::vector<Value> while_open(outputs);
                for (std::size_t k = 0; k < outputs; ++k) {
                    while_open[k] = simulator.value(circuit_.outputs[k]);
                    open_values[k].insert(while_open[k]);
                }

                simulator.apply(drive(data, hold_high), closing);
                const Value new_state = state(simulator);
                if (new_state == Value::x)
                    fail("the output is X after the loop closes" + assignment(data));
                for (std::size_t k = 0; k < outputs; ++k) {
                    holding.see(k, simulator.value(circuit_.outputs[k]), new_state);
                    open.see(k, while_open[k], new_state);
                }
                next[row][old_state == Value::one] = new_state == Value::one;
            }
            if (seeded_state[0] == seeded_state[1])
                fail("the loop does not set the output" + assignment(data));
        }
        function.next_state = table_function(next);

        const std::string clock = circuit_.nets[clock_];
        bool gated = false;
        for (std::size_t k = 0; k < outputs; ++k)
            gated = gated || open.name(k) != holding.name(k);
        for (std::size_t k = 0; k < outputs; ++k) {
            const std::string& name = circuit_.nets[circuit_.outputs[k]];
            const std::string stored = holding.name(k);
            if (stored.empty())
                fail("output " + name + " follows neither IQ nor its complement");
            if (!gated) {
                function.output_function[name] = stored;
                continue;
            }
            if (open_values[k].size() != 1 || *open_values[k].begin() == Value::x)
                fail("output " + name + " follows neither the state nor the clock while " +
                     clock + " is " + (hold_high ? "0" : "1"));
            const bool forced = *open_values[k].begin() == Value::one;
            function.output_function[name] = logic::sum_of_products(
                {clock, "IQ"}, [&](const std::vector<bool>& bits) {
                    if (bits[0] != hold_high)
                        return forced;
                    return stored == "IQ" ? bits[1] : !bits[1];
                });
        }
        function.group = gated ? Group::clock_gate : Group::latch;
        function.clock_active_high = gated ? hold_high : !hold_high;
    }

    Circuit circuit_;
    int clock_ = -1;
    int reference_ = -1;
    bool reference_inverted_ = false;
    std::map<int, bool> async_;  // input -> level that forces the state
    std::vector<int> data_;
};

std::string join(const std::vector<std::string>& words)
{
    std::string text;
    for (const std::string& word : words)
        text += " " + word;
    return text;
}

void write_loop(std::ostream& out, const std::string& key, const Loop& loop)
{
    out << key << " hold_high " << (loop.holds_when_clock_high ? 1 : 0) << " nets"
        << join(loop.nets) << " devices" << join(loop.devices) << "\n";
}

std::string sizes(const std::vector<Loop>& loops)
{
    std::string text;
    for (const Loop& loop : loops)
        text += (text.empty() ? "" : ",") + std::to_string(loop.nets.size());
    return "[" + text + "]";
}

bool same_condition(const std::string& a, const std::string& b)
{
    if (a.empty() || b.empty())
        return a.empty() && b.empty();
    return logic::equivalent(logic::Expression::parse(a), logic::Expression::parse(b));
}

}

std::string group_name(Group group)
{
    switch (group) {
    case Group::ff: return "ff";
    case Group::latch: return "latch";
    case Group::clock_gate: return "clock_gate";
    }
    return "?";
}

Function recognise(const netlist::Subckt& cell)
{
    try {
        return Recogniser(cell).run();
    } catch (const logic::Error& error) {
        throw Error(cell.name + ": " + error.what());
    }
}

Function recognise_pair(const netlist::Subckt& simulated, const netlist::Subckt& schematic)
{
    // a netlist placed by the schematic's port order would be wired wrongly
    if (simulated.ports != schematic.ports)
        throw Error(simulated.name + ": netlist and schematic disagree: port order" + join(simulated.ports) +
                    " against" + join(schematic.ports));
    Function function = recognise(simulated);
    const Function reference = recognise(schematic);
    const std::string reason = compare(function, reference);
    if (!reason.empty())
        throw Error(simulated.name + ": netlist and schematic disagree: " + reason);
    function.schematic_loops = reference.loops;
    return function;
}

void write(const Function& function, std::ostream& out)
{
    out << "cell " << function.cell << "\n";
    out << "group " << group_name(function.group) << "\n";
    out << "clock " << function.clock << "\n";
    out << "clock_active_high " << (function.clock_active_high ? 1 : 0) << "\n";
    out << "next_state " << function.next_state << "\n";
    if (!function.clear.empty())
        out << "clear " << function.clear << "\n";
    if (!function.preset.empty())
        out << "preset " << function.preset << "\n";
    out << "input" << join(function.inputs) << "\n";
    for (const std::string& output : function.outputs) {
        const auto found = function.output_function.find(output);
        out << "output " << output << " "
            << (found == function.output_function.end() ? "" : found->second) << "\n";
    }
    out << "power" << join(function.power) << "\n";
    out << "ground" << join(function.ground) << "\n";
    for (const Loop& loop : function.loops)
        write_loop(out, "loop", loop);
    for (const Loop& loop : function.schematic_loops)
        write_loop(out, "schematic_loop", loop);
}

Function read(std::istream& in, const std::string& source)
{
    Function function;
    std::set<std::string> seen;
    int number = 0;
    const auto fail = [&](const std::string& message) {
        throw Error(source + ":" + std::to_string(number) + ": " + message);
    };

    for (std::string line; std::getline(in, line);) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::istringstream words(line);
        std::string key;
        if (!(words >> key))
            continue;
        std::vector<std::string> values;
        for (std::string word; words >> word;)
            values.push_back(word);
        std::string rest;
        for (const std::string& value : values)
            rest += (rest.empty() ? "" : " ") + value;

        const bool repeatable = key == "output" || key == "loop" || key == "schematic_loop";
        if (!repeatable && !seen.insert(key).second)
            fail("key " + key + " given twice");
        seen.insert(key);

        const auto single = [&]() {
            if (values.size() != 1)
                fail(key + " needs exactly one value");
            return values.front();
        };
        if (key == "cell") {
            function.cell = single();
        } else if (key == "group") {
            const std::string group = single();
            if (group == "ff")
                function.group = Group::ff;
            else if (group == "latch")
                function.group = Group::latch;
            else if (group == "clock_gate")
                function.group = Group::clock_gate;
            else
                fail("unknown group " + group);
        } else if (key == "clock") {
            function.clock = single();
        } else if (key == "clock_active_high") {
            const std::string flag = single();
            if (flag != "0" && flag != "1")
                fail("clock_active_high must be 0 or 1, not " + flag);
            function.clock_active_high = flag == "1";
        } else if (key == "next_state" || key == "clear" || key == "preset") {
            if (rest.empty())
                fail(key + " needs a function");
            try {
                logic::Expression::parse(rest);
            } catch (const logic::Error& error) {
                fail(error.what());
            }
            (key == "next_state" ? function.next_state
                                 : key == "clear" ? function.clear : function.preset) = rest;
        } else if (key == "input") {
            function.inputs = values;
        } else if (key == "output") {
            if (values.size() < 2)
                fail("output needs a pin and its function");
            const std::string pin = values.front();
            const std::string text = rest.substr(pin.size() + 1);
            try {
                logic::Expression::parse(text);
            } catch (const logic::Error& error) {
                fail(error.what());
            }
            if (function.output_function.count(pin))
                fail("output " + pin + " given twice");
            function.outputs.push_back(pin);
            function.output_function[pin] = text;
        } else if (key == "power") {
            function.power = values;
        } else if (key == "ground") {
            function.ground = values;
        } else if (key == "loop" || key == "schematic_loop") {
            Loop loop;
            if (values.size() < 5 || values[0] != "hold_high" ||
                (values[1] != "0" && values[1] != "1") || values[2] != "nets")
                fail(key + " must read \"hold_high 0|1 nets ... devices ...\"");
            loop.holds_when_clock_high = values[1] == "1";
            std::size_t at = 3;
            for (; at < values.size() && values[at] != "devices"; ++at)
                loop.nets.push_back(values[at]);
            if (at == values.size())
                fail(key + " has no devices list");
            if (loop.nets.empty())
                fail(key + " has no nets");
            loop.devices.assign(values.begin() + static_cast<std::ptrdiff_t>(at) + 1,
                                values.end());
            (key == "loop" ? function.loops : function.schematic_loops).push_back(loop);
        } else {
            fail("unknown key " + key);
        }
    }

    for (const char* key : {"cell", "group", "clock", "clock_active_high", "next_state", "input",
                            "output", "power", "ground", "loop"})
        if (!seen.count(key))
            throw Error(source + ": missing key " + key);
    return function;
}

std::string compare(const Function& a, const Function& b)
{
    if (a.group != b.group)
        return "group " + group_name(a.group) + " against " + group_name(b.group);
    if (a.clock != b.clock)
        return "clock " + a.clock + " against " + b.clock;
    if (a.clock_active_high != b.clock_active_high)
        return "clock " + a.clock + " active " + (a.clock_active_high ? "high" : "low") +
               " against " + (b.clock_active_high ? "high" : "low");
    try {
        if (!logic::equivalent(logic::Expression::parse(a.next_state),
                               logic::Expression::parse(b.next_state)))
            return "next_state \"" + a.next_state + "\" against \"" + b.next_state + "\"";
        if (!same_condition(a.clear, b.clear))
            return "clear \"" + a.clear + "\" against \"" + b.clear + "\"";
        if (!same_condition(a.preset, b.preset))
            return "preset \"" + a.preset + "\" against \"" + b.preset + "\"";
    } catch (const logic::Error& error) {
        return error.what();
    }
    if (a.inputs != b.inputs)
        return "inputs" + join(a.inputs) + " against" + join(b.inputs);
    if (a.outputs != b.outputs)
        return "outputs" + join(a.outputs) + " against" + join(b.outputs);
    for (const std::string& output : a.outputs) {
        const auto left = a.output_function.find(output);
        const auto right = b.output_function.find(output);
        const std::string x = left == a.output_function.end() ? "" : left->second;
        const std::string y = right == b.output_function.end() ? "" : right->second;
        if (!same_condition(x, y))
            return "output " + output + " \"" + x + "\" against \"" + y + "\"";
    }
    if (a.loops.size() != b.loops.size())
        return std::to_string(a.loops.size()) + " loops against " +
               std::to_string(b.loops.size());
    for (std::size_t k = 0; k < a.loops.size(); ++k) {
        if (a.loops[k].nets.size() != b.loops[k].nets.size())
            return "loop sizes " + sizes(a.loops) + " against " + sizes(b.loops);
        if (a.loops[k].holds_when_clock_high != b.loops[k].holds_when_clock_high)
            return "loop " + std::to_string(k + 1) + " holds in opposite clock phases";
    }
    return "";
}

}
