#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace settle::netlist {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Kind { nmos, pmos, capacitor, resistor, instance };

struct Device {
    std::string name;
    Kind kind = Kind::instance;
    std::string model;
    // mos: drain gate source bulk; two-terminal parts: both ends
    std::vector<std::string> nodes;
    // numbers as the netlist gives them (w and l in um on sky130)
    std::map<std::string, double> params;
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    // from *.PININFO: "I", "O" or "B"
    std::map<std::string, std::string> pin_info;
    std::vector<Device> devices;
};

struct Netlist {
    std::string source;
    std::vector<Subckt> subckts;

    // throws Error naming the source when the cell is missing
    const Subckt& cell(const std::string& name) const;
};

// SPICE or CDL text: continuation lines, comments, .subckt/.ends, M, X, C, R
Netlist parse(const std::string& text, const std::string& source);
Netlist read(const std::string& path);

// a number with SPICE scale suffix and optional unit letters (420000u, 1e+06u, 2.5meg, 0.15)
double parse_value(const std::string& token);

}
