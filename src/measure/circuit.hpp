#pragma once

#include <map>
#include <string>
#include <vector>

#include "measure/bench.hpp"
#include "spice/session.hpp"

namespace settle::measure {

// the storage nets of the recognised loops, master first
std::vector<std::string> storage_nets(const recognise::Function& function);

// gives the bench the netlist at switch level and the storage nets of the function, for the stored levels
void attach_netlist(Bench& bench, const netlist::Subckt& subckt, const recognise::Function& function);

// the circuit, filled into decks/cell.sp, with no control block
std::string cell_circuit(const Bench& bench, const CircuitShape& shape, const std::string& title);

// the circuit with a control block, for ngspice in batch mode
std::string batch_deck(const std::string& circuit, const std::string& control);

// the edges of one input in one run: entry b of each list is boundary b (entry 0 holds only the first level)
struct InputEdges {
    std::vector<double> level, at, move, ramp;
};

// every parameter of the circuit for one run
struct RunParameters {
    std::map<std::string, InputEdges> inputs;
    std::map<std::string, double> loads;   // farads, by output
    std::map<std::string, int> storage;    // by storage net, the .nodeset level 0 or 1
};

// the vectors of every parameter over the runs (NAME_all) and the lines that set them for run `index`,
// indented by two spaces a level; a run that misses a parameter of the shape is an Error
struct ParameterLines {
    std::string vectors;
    std::string load;
};
ParameterLines parameter_lines(const Bench& bench, const CircuitShape& shape, const std::vector<RunParameters>& runs,
                               const std::string& index, int indent, const std::string& prefix = "");

// what the progress line counts in one run of tables: a unit done for each line that starts with marker
struct StageCount {
    std::string stage, unit, marker;
    long planned = 0;
};

// runs the tables on the bench's sessions; every line that starts with "settle " inside a table reaches hook.
// With a progress reporter on the bench, the count opens its own stage, or adds to one that the caller opened.
std::vector<spice::TableOutcome> run_tables(const Bench& bench, const std::vector<spice::Table>& tables,
                                            const StageCount& count, const spice::LineHook& hook = {});

// each storage net's level with the inputs at `inputs`, every holding loop set so that each output has its level
// in `outputs` (-1: any), by the bench's switch-level player; -1 where that leaves a net unknown. With `either`, a
// loop that no output decides takes one level of its own choosing. An Error when the bench has no player.
std::map<std::string, int> storage_holding(const Bench& bench, const std::map<std::string, bool>& inputs,
                                           const std::map<std::string, int>& outputs, bool either = false);

// a table name from words: letters, digits and '_' only
std::string table_name(const std::string& text);

}
