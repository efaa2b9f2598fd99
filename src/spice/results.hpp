#pragma once

#include <map>
#include <string>

namespace settle::spice {

// the text without its leading and trailing spaces, tabs and carriage returns
std::string trim(const std::string& text);
bool starts_with(const std::string& text, const std::string& prefix);

// the "settle NAME = VALUE" lines of one ngspice run
class Results {
public:
    // an ngspice error, a failed measure, a garbled or repeated line voids the run: Error naming the deck
    static Results parse(const std::string& output, const std::string& deck);

    double get(const std::string& name) const;  // Error naming the deck when missing
    bool has(const std::string& name) const { return values_.count(name) > 0; }
    const std::map<std::string, double>& values() const { return values_; }
    const std::string& deck() const { return deck_; }

private:
    std::string deck_;
    std::map<std::string, double> values_;
};

}
