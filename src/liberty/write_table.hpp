#pragma once

#include <map>
#include <string>

#include "liberty/ast.hpp"
#include "liberty/table.hpp"

namespace settle::liberty {

// a table group `type (template_name) { index_1 (...); index_2 (...); values (...); }`, the numbers
// already in the library's units; a table of one variable gets no index_2 and one row of values;
// throws Error when the table is not valid (Table::validate)
Group table_group(const std::string& type, const std::string& template_name, const Table& table);

// the table of a table group (its own index_1, index_2 and values), the inverse of table_group;
// throws Error when one is missing or the table is not valid
Table table_of(const Group& group);

// a table group of library read at the values of its template's variables (input_net_transition,
// total_output_net_capacitance, related_pin_transition, constrained_pin_transition), with Table::interpolate;
// a template that library lacks, or a variable with no value given, is an Error naming both
double lookup(const Group& library, const Group& table, const std::map<std::string, double>& values);

}
