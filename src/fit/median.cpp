#include "fit/median.hpp"

#include <algorithm>

#include "fit/metastability.hpp"

namespace settle::fit {

double median(std::vector<double> values)
{
    if (values.empty())
        throw Error("median of no values");
    std::sort(values.begin(), values.end());
    std::size_t middle = values.size() / 2;
    if (values.size() % 2)
        return values[middle];
    return (values[middle - 1] + values[middle]) / 2;
}

}
