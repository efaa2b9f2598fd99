#pragma once

#include <string>
#include <vector>

namespace settle::liberty {

// an NLDM table; values[i * index_2.size() + j] belongs to index_1[i], index_2[j];
// an empty index_2 makes a table of one variable, values[i] belongs to index_1[i]
struct Table {
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<double> values;

    double at(std::size_t i, std::size_t j) const;  // throws Error out of range
    double& at(std::size_t i, std::size_t j);

    // throws Error unless index_1 is non-empty, both indices strictly increasing and finite,
    // and values holds index_1.size() * max(1, index_2.size()) finite numbers
    void validate() const;

    // bilinear inside the grid, linear from the outer interval beyond it; a one-point axis is constant;
    // x2 is ignored by a table of one variable; validates first
    double interpolate(double x1, double x2 = 0) const;
};

}
