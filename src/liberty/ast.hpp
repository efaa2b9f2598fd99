#pragma once

#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

namespace settle::liberty {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// a value keeps its quotes when it had them, so that writing gives back what was read
struct Attribute {
    std::string name;
    std::vector<std::string> values;
    bool complex = false;  // name (a, b); rather than name : a;

    std::string text() const;    // first value with quotes removed
    double number() const;       // first value as a number, throws Error
    // every number in every value, values split at commas and blanks ("0.01, 0.5" -> 0.01, 0.5); throws Error
    std::vector<double> numbers() const;
};

bool operator==(const Attribute& a, const Attribute& b);
inline bool operator!=(const Attribute& a, const Attribute& b) { return !(a == b); }

struct Group {
    std::string type;
    std::vector<std::string> names;  // without quotes
    std::vector<Attribute> attributes;
    std::vector<Group> groups;

    const Attribute* attribute(const std::string& name) const;
    Attribute& set(const std::string& name, const std::string& value);  // simple attribute, replaced or added
    const Group* group(const std::string& type, const std::string& name = "") const;
    std::vector<const Group*> groups_of(const std::string& type) const;
    Group& add(const std::string& type, const std::string& name = "");
};

// the same type, names, attributes and groups, in the same order
bool operator==(const Group& a, const Group& b);
inline bool operator!=(const Group& a, const Group& b) { return !(a == b); }

// the whole file as one library group; comments and line continuations are accepted, and so is a missing
// semicolon at a line end; errors are "source:line: what" (unclosed group, garbled token, unterminated string)
Group parse(const std::string& text, const std::string& source);
Group read(const std::string& path);

// each group's attributes before its groups, names quoted, the rows of `values` one a line with continuations
void write(const Group& group, std::ostream& out, int indent = 0);
// writes the group to a file; throws Error naming the file when it cannot be written
void write_file(const Group& group, const std::string& path);

std::string quote(const std::string& text);
std::string format_number(double value);  // up to 10 significant digits, no trailing zeros; throws Error on NaN or infinity
std::string unquote(const std::string& text);  // removes one pair of surrounding quotes, if any

}
