#pragma once

#include <string>

namespace settle::views {

// a time in ns with femtosecond digits and no trailing zeros, from a value in the library's time unit; a value
// that is not finite is an Error
std::string nanoseconds(double value, double time_unit);

}
