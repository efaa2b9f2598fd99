#include "liberty/annotate.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <vector>

#include "liberty/ast.hpp"
#include "liberty/template.hpp"

namespace settle::liberty {

namespace {

void check_value(const std::string& source, const std::string& name, double seconds) {
    if (!std::isfinite(seconds) || !(seconds > 0)) {
        std::ostringstream value;
        value << seconds;
        throw Error(source + ": " + name + " must be finite and positive, not " + value.str() + " s");
    }
}

// true when the library already declares name as a float of cells
bool declared(const Group& library, const std::string& name, const std::string& source) {
    bool found = false;
    for (const auto& a : library.attributes) {
        if (a.name != "define" || a.values.empty() || unquote(a.values[0]) != name) continue;
        std::vector<std::string> values;
        for (const auto& v : a.values) values.push_back(unquote(v));
        if (values != std::vector<std::string>{name, "cell", "float"}) {
            std::string declaration;
            for (const auto& v : values) declaration += (declaration.empty() ? "" : ", ") + v;
            throw Error(source + ": define (" + declaration + ") conflicts with define (" + name + ", cell, float)");
        }
        found = true;
    }
    return found;
}

void put(Group& cell, const std::string& name, const std::string& value) {
    auto first = cell.attributes.end();
    for (auto it = cell.attributes.begin(); it != cell.attributes.end();) {
        if (it->name != name) {
            ++it;
        } else if (first == cell.attributes.end()) {
            it->values = {value};
            it->complex = false;
            first = it++;
        } else {
            it = cell.attributes.erase(it);
        }
    }
    if (first == cell.attributes.end()) cell.set(name, value);
}

Group& cell_of(Group& library, const std::string& cell, const std::string& source) {
    if (library.type != "library") throw Error(source + ": the top group is " + library.type + ", not library");
    Group* target = nullptr;
    for (auto& g : library.groups)
        if (g.type == "cell" && !g.names.empty() && g.names.front() == cell) target = &g;
    if (!target) throw Error(source + ": the library holds no cell " + cell);
    return *target;
}

bool metastability_name(const std::string& name) { return name == "metastability_tau" || name == "metastability_t0"; }

}  // namespace

std::string withdraw_metastability(const std::string& text, const std::string& cell, const std::string& source) {
    Group library = parse(text, source);
    Group& target = cell_of(library, cell, source);
    auto& attributes = target.attributes;
    attributes.erase(std::remove_if(attributes.begin(), attributes.end(),
                                    [](const Attribute& a) { return metastability_name(a.name); }),
                     attributes.end());

    // declarations that no cell uses any more
    bool used = false;
    for (const auto& g : library.groups)
        if (g.type == "cell")
            for (const auto& a : g.attributes) used = used || metastability_name(a.name);
    if (!used)
        library.attributes.erase(
            std::remove_if(library.attributes.begin(), library.attributes.end(),
                           [](const Attribute& a) {
                               return a.name == "define" && !a.values.empty() && metastability_name(unquote(a.values[0]));
                           }),
            library.attributes.end());

    std::ostringstream out;
    write(library, out);
    return out.str();
}

std::string annotate_metastability(const std::string& text, const std::string& cell, double tau, double t0,
                                   const std::string& source) {
    check_value(source, "metastability_tau", tau);
    check_value(source, "metastability_t0", t0);

    Group library = parse(text, source);
    Group* target = &cell_of(library, cell, source);

    // time unit
    const Attribute* unit = library.attribute("time_unit");
    if (!unit) throw Error(source + ": the library has no time_unit");
    double seconds = 0;
    try {
        seconds = parse_time_unit(unit->text());
    } catch (const Error& e) {
        throw Error(source + ": " + e.what());
    }

    // declarations
    for (const char* name : {"metastability_tau", "metastability_t0"})
        if (!declared(library, name, source)) library.attributes.push_back({"define", {name, "cell", "float"}, true});

    put(*target, "metastability_tau", format_number(tau / seconds));
    put(*target, "metastability_t0", format_number(t0 / seconds));

    std::ostringstream out;
    write(library, out);
    return out.str();
}

}
