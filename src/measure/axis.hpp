#pragma once

#include <algorithm>
#include <vector>

namespace settle::measure {

// to six significant digits, the precision at which ngspice passes a parameter
double round6(double value);

// adds value to a sorted axis unless it is there already
inline void insert_sorted(std::vector<double>& axis, double value)
{
    auto at = std::lower_bound(axis.begin(), axis.end(), value);
    if (at == axis.end() || *at != value)
        axis.insert(at, value);
}

// the middle of interval i, as ngspice will see it
inline double middle(const std::vector<double>& axis, std::size_t i) { return round6((axis[i] + axis[i + 1]) / 2); }

}
