#include "recognise/storage.hpp"

#include <algorithm>
#include <optional>

#include "recognise/circuit.hpp"

namespace settle::recognise {

Player::Player(const netlist::Subckt& cell) : circuit_(std::make_shared<Circuit>(analyse(cell))) {}

std::map<std::string, int> Player::levels_after(const std::vector<InputLevels>& steps,
                                                const std::vector<std::string>& nets) const
{
    const Circuit& circuit = *circuit_;
    Simulator simulator(circuit);
    for (const auto& step : steps) {
        std::map<int, Value> drive;
        for (const auto& [name, high] : step) {
            int net = circuit.net(name);
            if (std::find(circuit.inputs.begin(), circuit.inputs.end(), net) == circuit.inputs.end())
                throw Error(circuit.name + ": " + name + " is not an input");
            drive[net] = level(high);
        }
        simulator.apply(drive);
    }

    std::map<std::string, int> out;
    for (const auto& name : nets) {
        Value value = simulator.value(circuit.net(name));
        out[name] = value == Value::x ? -1 : value == Value::one ? 1 : 0;
    }
    return out;
}

std::map<std::string, int> Player::levels_holding(const InputLevels& inputs, const std::map<std::string, int>& outputs,
                                                  const std::vector<std::vector<std::string>>& loops,
                                                  const std::vector<std::string>& nets, bool either) const
{
    const Circuit& circuit = *circuit_;
    std::map<int, Value> drive;
    for (const auto& [name, high] : inputs) {
        int net = circuit.net(name);
        if (std::find(circuit.inputs.begin(), circuit.inputs.end(), net) == circuit.inputs.end())
            throw Error(circuit.name + ": " + name + " is not an input");
        drive[net] = level(high);
    }
    auto known = [&](const Simulator& simulator, const std::vector<std::string>& names) {
        return std::all_of(names.begin(), names.end(),
                           [&](const std::string& name) { return simulator.value(circuit.net(name)) != Value::x; });
    };
    auto fits = [&](const Simulator& simulator) {
        for (const auto& [name, expected] : outputs)
            if (expected >= 0 && simulator.value(circuit.net(name)) != level(expected == 1))
                return false;
        return true;
    };

    std::optional<Simulator> simulator;
    simulator.emplace(circuit);
    simulator->apply(drive);
    for (const auto& loop : loops) {
        if (loop.empty() || known(*simulator, loop))
            continue;
        std::optional<Simulator> chosen;
        int fitting = 0;
        for (bool high : {false, true}) {
            Simulator trial = *simulator;
            auto forced = drive;
            forced[circuit.net(loop.front())] = level(high);
            trial.apply(forced);
            trial.apply(drive);
            if (known(trial, loop) && fits(trial)) {
                ++fitting;
                if (!chosen)
                    chosen.emplace(trial);
            }
        }
        if (fitting == 1 || (fitting == 2 && either)) {
            simulator.reset();
            simulator.emplace(*chosen);
        }
    }

    std::map<std::string, int> out;
    for (const auto& name : nets) {
        Value value = simulator->value(circuit.net(name));
        out[name] = value == Value::x ? -1 : value == Value::one ? 1 : 0;
    }
    return out;
}

}
