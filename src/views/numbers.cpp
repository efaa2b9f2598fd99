#include "views/numbers.hpp"

#include <cmath>
#include <sstream>

#include "views/accuracy.hpp"

namespace settle::views {

std::string nanoseconds(double value, double time_unit)
{
    double scaled = std::round(value * time_unit / 1e-9 * 1e6) / 1e6;
    if (!std::isfinite(scaled))
        throw Error("a time that is not finite");
    std::ostringstream out;
    out.precision(6);
    out << std::fixed << scaled;
    std::string text = out.str();
    while (text.size() > 1 && text.back() == '0' && text[text.size() - 2] != '.')
        text.pop_back();
    return text;
}

}
