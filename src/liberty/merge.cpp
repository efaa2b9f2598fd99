#include "liberty/merge.hpp"

#include <cmath>
#include <map>
#include <set>

#include "liberty/template.hpp"

namespace settle::liberty {

namespace {

bool same(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); }

void compare(const std::string& label, const std::string& what, double header, double library) {
    if (!same(header, library))
        throw Error(label + ": " + what + " is " + format_number(library) + ", the header's is " +
                    format_number(header));
}

std::string number_or_text(const Attribute* a) {
    if (!a) return "(none)";
    try {
        return format_number(a->number());
    } catch (const Error&) {
        return a->text();
    }
}

void compare_conditions(const std::string& label, const Group& header, const Group& library) {
    std::map<std::string, const Group*> h, l;
    for (const Group* g : header.groups_of("operating_conditions")) h[g->names.empty() ? "" : g->names.front()] = g;
    for (const Group* g : library.groups_of("operating_conditions")) l[g->names.empty() ? "" : g->names.front()] = g;
    for (const auto& [name, g] : l)
        if (!h.count(name)) throw Error(label + ": operating_conditions " + name + " is not in the header");
    for (const auto& [name, g] : h) {
        auto it = l.find(name);
        if (it == l.end()) throw Error(label + ": operating_conditions " + name + " of the header is missing");
        for (const char* attribute : {"process", "voltage", "temperature", "tree_type"}) {
            std::string a = number_or_text(g->attribute(attribute));
            std::string b = number_or_text(it->second->attribute(attribute));
            if (a != b)
                throw Error(label + ": " + attribute + " of operating_conditions " + name + " is " + b +
                            ", the header's is " + a);
        }
    }
}

std::vector<std::string> unquoted(const Attribute& a) {
    std::vector<std::string> out;
    for (const auto& v : a.values) out.push_back(unquote(v));
    return out;
}

bool is_template(const Group& g) { return g.type == "lu_table_template" || g.type == "power_lut_template"; }

// the variables of a table template; its indices are placeholders and are not compared
std::vector<std::string> variables(const Group& g) {
    std::vector<std::string> out;
    for (const char* v : {"variable_1", "variable_2", "variable_3"}) {
        const Attribute* a = g.attribute(v);
        out.push_back(a ? a->text() : "");
    }
    return out;
}

Group merge_labelled(const Group& header, const std::vector<std::pair<std::string, const Group*>>& libraries,
                     const std::string& name) {
    if (header.group("cell")) throw Error("merge: the header holds cells");
    Header h = header_of(header, "merge header");

    Group out = header;
    out.names = {name};

    // defines by (name, group), table templates by type and name
    std::map<std::pair<std::string, std::string>, std::vector<std::string>> defines;
    for (const auto& a : header.attributes)
        if (a.name == "define" && a.values.size() >= 2) defines[{unquote(a.values[0]), unquote(a.values[1])}] = unquoted(a);
    std::map<std::pair<std::string, std::string>, std::vector<std::string>> templates;
    for (const auto& g : header.groups)
        if (is_template(g) && !g.names.empty()) templates[{g.type, g.names.front()}] = variables(g);

    std::map<std::string, std::string> cells;  // name -> label of the library that holds it
    std::vector<const Group*> order;
    for (const auto& [label, library] : libraries) {
        Header l = header_of(*library, label);
        compare(label, "time_unit (s)", h.time_unit, l.time_unit);
        compare(label, "capacitive_load_unit (F)", h.capacitance_unit, l.capacitance_unit);
        const Thresholds &a = h.thresholds, &b = l.thresholds;
        compare(label, "input_threshold_pct_rise", a.input_rise * 100, b.input_rise * 100);
        compare(label, "input_threshold_pct_fall", a.input_fall * 100, b.input_fall * 100);
        compare(label, "output_threshold_pct_rise", a.output_rise * 100, b.output_rise * 100);
        compare(label, "output_threshold_pct_fall", a.output_fall * 100, b.output_fall * 100);
        compare(label, "slew_lower_threshold_pct_rise", a.slew_lower_rise * 100, b.slew_lower_rise * 100);
        compare(label, "slew_upper_threshold_pct_rise", a.slew_upper_rise * 100, b.slew_upper_rise * 100);
        compare(label, "slew_lower_threshold_pct_fall", a.slew_lower_fall * 100, b.slew_lower_fall * 100);
        compare(label, "slew_upper_threshold_pct_fall", a.slew_upper_fall * 100, b.slew_upper_fall * 100);
        compare(label, "slew_derate_from_library", a.slew_derate, b.slew_derate);
        compare(label, "nom_voltage", h.voltage, l.voltage);
        compare(label, "nom_temperature", h.temperature, l.temperature);
        if (h.operating_conditions != l.operating_conditions)
            throw Error(label + ": default_operating_conditions is '" + l.operating_conditions +
                        "', the header's is '" + h.operating_conditions + "'");
        compare_conditions(label, header, *library);

        for (const auto& attribute : library->attributes) {
            if (attribute.name != "define" || attribute.values.size() < 2) continue;
            auto key = std::make_pair(unquote(attribute.values[0]), unquote(attribute.values[1]));
            auto values = unquoted(attribute);
            auto it = defines.find(key);
            if (it == defines.end()) {
                defines[key] = values;
                out.attributes.push_back(attribute);
            } else if (it->second != values) {
                throw Error(label + ": define of " + key.first + " for " + key.second +
                            " differs from an earlier one");
            }
        }
        for (const auto& g : library->groups) {
            if (!is_template(g) || g.names.empty()) continue;
            auto key = std::make_pair(g.type, g.names.front());
            auto it = templates.find(key);
            if (it == templates.end()) {
                templates[key] = variables(g);
                out.groups.push_back(g);
            } else if (it->second != variables(g)) {
                throw Error(label + ": " + g.type + " " + g.names.front() + " has other variables than the header's");
            }
        }

        auto held = library->groups_of("cell");
        if (held.empty()) throw Error(label + ": holds no cell");
        for (const Group* cell : held) {
            std::string cell_name = cell->names.empty() ? std::string() : cell->names.front();
            auto [it, fresh] = cells.emplace(cell_name, label);
            if (!fresh) throw Error(label + ": cell " + cell_name + " comes twice (also in " + it->second + ")");
            order.push_back(cell);
        }
    }
    for (const Group* cell : order) out.groups.push_back(*cell);
    return out;
}

}  // namespace

Group merge(const Group& header, const std::vector<Group>& libraries, const std::string& name) {
    std::vector<std::pair<std::string, const Group*>> labelled;
    for (std::size_t i = 0; i < libraries.size(); ++i) {
        const Group& l = libraries[i];
        std::string label = "library " + (l.names.empty() ? std::string("(unnamed)") : l.names.front()) +
                            " (input " + std::to_string(i + 1) + ")";
        labelled.emplace_back(label, &l);
    }
    return merge_labelled(header, labelled, name);
}

Group merge_files(const Group& header, const std::vector<std::string>& paths, const std::string& name) {
    std::vector<Group> libraries;
    libraries.reserve(paths.size());
    for (const auto& path : paths) libraries.push_back(read(path));
    std::vector<std::pair<std::string, const Group*>> labelled;
    for (std::size_t i = 0; i < paths.size(); ++i) labelled.emplace_back(paths[i], &libraries[i]);
    return merge_labelled(header, labelled, name);
}

}  // namespace settle::liberty
