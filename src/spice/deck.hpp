#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace settle::spice {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// replaces each {{KEY}} of text; a key with no value, or a value that is never used, is an Error
std::string fill(const std::string& text, const std::map<std::string, std::string>& values,
                 const std::string& source);

// decks/NAME from $SETTLE_DECKS, else from the source tree
std::string deck_template(const std::string& name);

// a number for a deck, in exponent form with 9 significant digits
std::string number(double value);

// a control-language vector, one value a line because ngspice reads a long compose line badly; a vector of
// one is a scalar that cannot be indexed, so every vector gets one unused entry at its end
std::string vector_lines(const std::string& name, const std::vector<double>& values);

}
