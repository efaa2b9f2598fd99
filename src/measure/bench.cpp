#include "measure/bench.hpp"

#include "spice/deck.hpp"

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <regex>

namespace settle::measure {

Corner parse_corner(const std::string& name)
{
    static const std::regex pattern("(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]+)");
    std::smatch match;
    if (!std::regex_match(name, match, pattern))
        throw Error("unknown corner " + name + " (expected a name such as tt_025C_1v80)");
    Corner corner;
    corner.name = name;
    corner.process = match[1];
    corner.temperature = std::stod(match[3].str()) * (match[2].length() ? -1 : 1);
    corner.vdd = std::stod(match[4].str() + "." + match[5].str());
    return corner;
}

std::string kit_models(const std::string& kit, const std::string& process)
{
    if (kit != "sky130hd")
        throw Error("unknown kit " + kit + " (this tool knows sky130hd)");
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw Error("PDK_ROOT is not set, so the sky130hd models cannot be found");
    std::string path = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
    if (!std::filesystem::exists(path))
        throw Error(path + ": model file not found");
    return ".lib \"" + path + "\" " + process + "\n";
}

Bench cell_bench(const recognise::Function& function, const netlist::Subckt& subckt, const std::string& netlist_path,
                 const Corner& corner, const std::string& models, const liberty::Thresholds& thresholds)
{
    for (const auto& pin : function.inputs)
        if (std::find(subckt.ports.begin(), subckt.ports.end(), pin) == subckt.ports.end())
            throw Error(netlist_path + ": " + function.cell + " has no port " + pin);
    Bench bench;
    bench.cell = function.cell;
    bench.netlist = netlist_path;
    bench.ports = subckt.ports;
    bench.inputs = function.inputs;
    bench.outputs = function.outputs;
    bench.power = function.power;
    bench.ground = function.ground;
    bench.models = models;
    bench.corner = corner;
    bench.thresholds = thresholds;
    bench.pool.spiceinit = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset noaskquit\n";
    return bench;
}

std::string supply_lines(const Bench& bench)
{
    std::string text;
    for (const auto& port : bench.power)
        text += "v_" + port + " " + port + " 0 {vdd}\n";
    for (const auto& port : bench.ground)
        text += "v_" + port + " " + port + " 0 0\n";
    return text;
}

std::string port_list(const Bench& bench)
{
    std::string text;
    for (const auto& port : bench.ports)
        text += (text.empty() ? "" : " ") + port;
    return text;
}

double full_ramp(double slew, double lower, double upper, double derate)
{
    if (!(upper > lower) || !(derate > 0) || !(slew > 0))
        throw Error("bad ramp: slew " + std::to_string(slew) + ", thresholds " + std::to_string(lower) + " to "
                    + std::to_string(upper) + ", derate " + std::to_string(derate));
    return slew * derate / (upper - lower);
}

std::map<std::string, std::string> deck_values(const Bench& bench, const std::string& title)
{
    std::string models = bench.models;
    for (const auto& include : bench.includes)
        models += ".include \"" + include + "\"\n";
    return {
        {"TITLE", title},
        {"MODELS", models},
        {"NETLIST", bench.netlist},
        {"TEMPERATURE", spice::number(bench.corner.temperature)},
        {"RELTOL", "1e-4"},
        {"VDD", spice::number(bench.corner.vdd)},
        {"SUPPLIES", supply_lines(bench)},
        {"PORTS", port_list(bench)},
        {"CELL", bench.cell},
    };
}

}
