#pragma once

#include <vector>

namespace settle::fit {

// the middle value, or the mean of the two middle ones; no values is an Error
double median(std::vector<double> values);

}
