#pragma once

#include <algorithm>
#include <map>
#include <memory>

#include <string>
#include <vector>

#include "liberty/template.hpp"
#include "netlist/netlist.hpp"
#include "recognise/function.hpp"
#include "spice/pool.hpp"

namespace settle::spice {
class Sessions;
}

namespace settle::recognise {
class Player;
}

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

// What the cell's one circuit holds, so that every table of the cell runs on it in one session: each input is a
// piecewise-linear source with `boundaries` edges whose times, ramps and levels are parameters, each output a
// load of its own, and each storage net a .nodeset whose level is a parameter.
struct CircuitShape {
    std::size_t boundaries = 1;
    std::vector<std::string> storage;  // storage nets of every loop, as the simulated netlist names them
    std::vector<std::vector<std::string>> loops;  // the same nets loop by loop, master first
    std::vector<std::string> held;     // every node of the cell that is not an input or a supply, as the circuit names it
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
    CircuitShape shape;
    std::shared_ptr<spice::Sessions> sessions;  // the cell's open sessions, one a worker
    std::shared_ptr<const recognise::Player> player;  // the netlist at switch level, for the stored levels
};

// the bench of a recognised cell on its simulated netlist, with one ngspice thread a worker;
// a function input that the subcircuit lacks is an Error naming the netlist
Bench cell_bench(const recognise::Function& function, const netlist::Subckt& subckt, const std::string& netlist_path,
                 const Corner& corner, const std::string& models, const liberty::Thresholds& thresholds);

// side inputs move with the ramp of this slew, whatever the table's slew
constexpr double side_slew = 50e-12;

// the deck's supply sources, v_PORT to vdd or 0
std::string supply_lines(const Bench& bench);

// the subcircuit's ports in order, for the instance line
std::string port_list(const Bench& bench);

// the template keys that every cell deck fills alike: TITLE, MODELS, NETLIST, TEMPERATURE, RELTOL, VDD,
// SUPPLIES, PORTS and CELL
std::map<std::string, std::string> deck_values(const Bench& bench, const std::string& title);

// shares points out over the bench's workers, point k to deck k mod decks so that slow and fast points mix,
// in at most `most` decks (0: no limit), runs the decks and returns the results in point order
template <typename Point, typename Result, typename Deck, typename Read>
std::vector<Result> run_shared(const Bench& bench, const std::vector<Point>& points, const std::string& stage,
                               std::size_t most, Deck deck, Read read)
{
    int workers = bench.pool.workers > 0 ? bench.pool.workers : spice::default_workers();
    std::size_t decks = std::min<std::size_t>(static_cast<std::size_t>(workers), points.size());
    if (most > 0)
        decks = std::min(decks, most);
    if (decks == 0)
        return {};

    std::vector<std::vector<Point>> shares(decks);
    std::vector<std::vector<std::size_t>> where(decks);
    for (std::size_t index = 0; index < points.size(); ++index) {
        shares[index % decks].push_back(points[index]);
        where[index % decks].push_back(index);
    }
    std::vector<spice::Job> jobs;
    for (std::size_t share = 0; share < decks; ++share) {
        std::string name = stage + "_" + std::to_string(share + 1);
        jobs.push_back({name, deck(shares[share], bench.cell + " " + bench.corner.name + " " + name)});
    }
    auto outcomes = spice::run(jobs, bench.pool);

    std::vector<Result> out(points.size());
    for (std::size_t share = 0; share < decks; ++share) {
        std::vector<Result> results = read(outcomes[share].results, shares[share]);
        for (std::size_t k = 0; k < results.size(); ++k)
            out[where[share][k]] = results[k];
    }
    return out;
}

// the straight input ramp, rail to rail, whose time between the slew thresholds divided by the derate is slew
double full_ramp(double slew, double lower, double upper, double derate);

}
