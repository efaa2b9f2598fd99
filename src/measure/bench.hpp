#pragma once

#include <string>
#include <vector>

#include "liberty/template.hpp"
#include "netlist/netlist.hpp"
#include "recognise/function.hpp"
#include "spice/pool.hpp"

namespace settle::measure {

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temperature = 0;
};

// tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 and names of that form; anything else is an Error
Corner parse_corner(const std::string& name);

// the model lines of a deck for the kit and process; an unknown kit or a missing file is an Error
std::string kit_models(const std::string& kit, const std::string& process);

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// what every deck of one cell at one corner shares
struct Bench {
    std::string cell;
    std::string netlist;                // path of the subcircuit file that is simulated
    std::vector<std::string> ports;     // subcircuit port order
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<std::string> power;     // ports tied to vdd
    std::vector<std::string> ground;    // ports tied to 0
    std::string models;                 // model lines for the deck
    std::vector<std::string> includes;  // more files to include
    Corner corner;
    liberty::Thresholds thresholds;
    spice::PoolOptions pool;
};

// the bench of a recognised cell on its simulated netlist, with one ngspice thread a worker;
// a function input that the subcircuit lacks is an Error naming the netlist
Bench cell_bench(const recognise::Function& function, const netlist::Subckt& subckt, const std::string& netlist_path,
                 const Corner& corner, const std::string& models, const liberty::Thresholds& thresholds);

// the straight input ramp, rail to rail, whose time between the slew thresholds divided by the derate is slew
double full_ramp(double slew, double lower, double upper, double derate);

}
