#pragma once

#include <string>
#include <vector>

#include "liberty/ast.hpp"
#include "liberty/template.hpp"
#include "measure/constraints.hpp"
#include "measure/nldm.hpp"
#include "recognise/function.hpp"

namespace settle::measure {

struct PgPin {
    std::string name;
    std::string type;  // primary_power, primary_ground, nwell, pwell
};

struct CellResult {
    std::string cell;
    double area = 0;  // um2
    std::vector<PgPin> pg_pins;
    recognise::Function function;
    std::vector<ArcTables> arcs;
    std::vector<PinCapacitance> capacitance;
    std::vector<ConstraintTable> constraints;      // only those that passed the own check are written
    std::map<std::string, std::string> templates;  // "Q/CLK/rising_edge", "D/CLK/setup_rising" -> kit template name
    std::string internal_node = "IQ";               // the clock gate's latch, as the template names its pin
};

// the library group of one cell: the template's header, renamed, and the measured cell
// A constraint on a pin that is not an input, a pulse width across two pins or a table given twice is an Error
// naming the cell.
liberty::Group cell_library(const liberty::Header& header, const CellResult& result, const std::string& name);

// the Liberty function strings of the recognised storage group
std::string liberty_group_type(const recognise::Function& function);

// "latch_posedge" or "latch_negedge" for a clock gate, else empty
std::string clock_gating_type(const recognise::Function& function);

// the clock gate's statetable rows, "L L : - : L, L H : - : H, H - : - : N" for sky130_fd_sc_hd__dlclkp_1
std::string gate_statetable(const recognise::Function& function);

// empty when the function agrees with the template cell (its signal pins and their directions, and its ff or
// latch group or clock gating type and state function), else the reason
std::string compare_with_template(const recognise::Function& function, const liberty::Group& cell);

// the name of the template cell's internal pin, or "IQ" when it has none
std::string internal_node(const liberty::Group& cell);

}
