#include "spice/results.hpp"

#include <cmath>
#include <cstdlib>
#include <sstream>

#include "spice/deck.hpp"

namespace settle::spice {

bool starts_with(const std::string& text, const std::string& prefix)
{
    return text.compare(0, prefix.size(), prefix) == 0;
}

std::string trim(const std::string& text)
{
    std::size_t begin = text.find_first_not_of(" \t\r");
    if (begin == std::string::npos)
        return "";
    std::size_t end = text.find_last_not_of(" \t\r");
    return text.substr(begin, end - begin + 1);
}

Results Results::parse(const std::string& output, const std::string& deck)
{
    Results results;
    results.deck_ = deck;
    std::istringstream lines(output);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::string text = trim(line);
        std::string where = deck + ": line " + std::to_string(number) + " of the ngspice output: ";

        // ngspice goes on after most errors and exits 0, so its messages are read here
        if (starts_with(text, "Error") || starts_with(text, "error") || text.find(" failed!") != std::string::npos
            || starts_with(text, "Warning from checkvalid") || text.find("Timestep too small") != std::string::npos
            || text.find("timestep too small") != std::string::npos || starts_with(text, "Fatal"))
            throw Error(where + text);

        if (!starts_with(text, "settle "))
            continue;
        std::size_t equals = text.find('=');
        if (equals == std::string::npos)
            throw Error(where + "no '=' in \"" + text + "\"");
        std::string name = trim(text.substr(7, equals - 7));
        std::string value = trim(text.substr(equals + 1));
        if (name.empty() || name.find(' ') != std::string::npos)
            throw Error(where + "garbled name in \"" + text + "\"");
        char* end = nullptr;
        double parsed = std::strtod(value.c_str(), &end);
        if (value.empty() || end != value.c_str() + value.size() || !std::isfinite(parsed))
            throw Error(where + "value of " + name + " is not a number: \"" + value + "\"");
        if (!results.values_.emplace(name, parsed).second)
            throw Error(where + name + " is printed twice");
    }
    return results;
}

double Results::get(const std::string& name) const
{
    auto found = values_.find(name);
    if (found == values_.end())
        throw Error(deck_ + ": no result line for " + name);
    return found->second;
}

}
