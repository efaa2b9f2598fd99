#pragma once

#include <string>
#include <vector>

#include "liberty/ast.hpp"
#include "liberty/template.hpp"
#include "recognise/function.hpp"

namespace settle::views {

// a module path of the specify block; edge is "posedge", "negedge" or empty for a plain path
struct SpecifyPath {
    std::string edge, from, to, data;
    double rise = 0, fall = 0;   // library time unit
    bool one_value = false;      // a clear or preset arc, whose one table gives every transition
};

// a timing check: $setuphold (reference, data, setup, hold), $recrem (data, reference, recovery, removal)
// or $width (reference, limit)
struct TimingCheck {
    std::string kind;
    std::string reference_edge, reference, data_edge, data;
    double first = 0, second = 0;
};

// where the values were read: the slew of the delays' middle and the load, library units
struct Specify {
    double time_unit = 1e-9;     // seconds
    double slew = 0, load = 0;
    std::vector<SpecifyPath> paths;
    std::vector<TimingCheck> checks;
};

// every delay and check of the cell in the written library, each interpolated in its own table (Table::
// interpolate) at the middle slews of the kit template's table of the same arc and at load (library units;
// negative for the middle of the delay table's load index). A table that a path or check needs and the
// written library lacks, or an arc whose kind the writer does not know, is an Error naming it.
Specify specify_of(const liberty::Group& library, const liberty::Template& kit, const recognise::Function& function,
                   double load = -1);

// the kit's port order of the cell without its supplies, from the kit's Verilog; a cell the file lacks or whose
// ports differ from the function's is an Error
std::vector<std::string> kit_ports(const std::string& verilog_text, const recognise::Function& function,
                                   const std::string& source);

// the model: ports, the function of the recognised group, the specify block and one notifier; a function the
// writer does not know (an unknown group, a name that is no pin, a latch with a clear) is an Error
std::string verilog_model(const recognise::Function& function, const std::vector<std::string>& ports,
                          const Specify& specify, const std::string& origin);

}
