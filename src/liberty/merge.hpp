#pragma once

#include <string>
#include <vector>

#include "liberty/ast.hpp"

namespace settle::liberty {

// joins the cells of per-cell libraries under header (a library group without cells), renamed to name;
// throws Error when a library's units, thresholds or operating conditions differ from the header's,
// or when a cell comes twice
// Cells come out in the order of the libraries given, and within a library in its own order.
// Also throws when a library holds no cell, when the header holds a cell, and when a library declares a
// define or a table template that conflicts with the header's; defines and table templates that the
// header lacks are carried over from the libraries (e.g. define (metastability_tau, cell, float)).
Group merge(const Group& header, const std::vector<Group>& libraries, const std::string& name);

// as merge, reading the libraries from files; errors name the file
Group merge_files(const Group& header, const std::vector<std::string>& paths, const std::string& name);

}
