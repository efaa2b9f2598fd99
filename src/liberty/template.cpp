#include "liberty/template.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <set>
#include <sstream>

namespace settle::liberty {

namespace {

const char* const table_types[] = {"cell_rise",       "cell_fall",       "rise_transition",
                                   "fall_transition", "rise_constraint", "fall_constraint"};

std::string lower(std::string s) {
    for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

bool parse_number(const std::string& text, double& value, std::string& rest) {
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    if (end == begin || errno == ERANGE || !std::isfinite(value)) return false;
    rest = end;
    // blanks between number and unit are allowed
    rest.erase(0, rest.find_first_not_of(" \t"));
    return true;
}

bool starts_with(const std::string& s, const std::string& prefix) { return s.compare(0, prefix.size(), prefix) == 0; }

// the required attribute as a number, or an Error naming source
double required_number(const Group& library, const std::string& name, const std::string& source) {
    const Attribute* a = library.attribute(name);
    if (!a) throw Error(source + ": library header has no " + name);
    try {
        return a->number();
    } catch (const Error& e) {
        throw Error(source + ": " + e.what());
    }
}

double threshold(const Group& library, const std::string& name, const std::string& source) {
    double pct = required_number(library, name, source);
    if (!(pct > 0 && pct < 100)) throw Error(source + ": " + name + " is " + format_number(pct) + ", not between 0 and 100");
    return pct / 100;
}

// the operating_conditions group's attribute, or nullptr
const Attribute* condition(const Group& library, const std::string& conditions, const std::string& name) {
    if (conditions.empty()) return nullptr;
    const Group* g = library.group("operating_conditions", conditions);
    return g ? g->attribute(name) : nullptr;
}

void check_increasing(const std::vector<double>& index, const std::string& what) {
    for (std::size_t i = 1; i < index.size(); ++i)
        if (!(index[i] > index[i - 1])) throw Error(what + " is not strictly increasing");
}

// removes table values, power and leakage from a cell, so that nothing of them can be read from the template
void strip(Group& group) {
    group.attributes.erase(std::remove_if(group.attributes.begin(), group.attributes.end(),
                                          [](const Attribute& a) {
                                              return a.name == "values" || a.name == "cell_leakage_power";
                                          }),
                           group.attributes.end());
    group.groups.erase(std::remove_if(group.groups.begin(), group.groups.end(),
                                      [](const Group& g) {
                                          return g.type == "leakage_power" || g.type == "internal_power" ||
                                                 g.type == "dynamic_current" || g.type == "leakage_current";
                                      }),
                       group.groups.end());
    for (auto& g : group.groups) strip(g);
}

void collect_pins(const Group& group, CellTemplate& cell) {
    for (const auto& g : group.groups) {
        if (g.type == "bus" || g.type == "bundle") {
            collect_pins(g, cell);
            continue;
        }
        if (g.type != "pin") continue;  // pg_pin groups are not pins
        for (const auto& name : g.names) {
            PinTemplate pin;
            pin.name = name;
            if (const Attribute* a = g.attribute("direction")) pin.direction = a->text();
            if (const Attribute* a = g.attribute("clock")) pin.clock = lower(a->text()) == "true";
            cell.pins.push_back(pin);
            for (const Group* t : g.groups_of("timing")) {
                TimingTemplate timing;
                timing.pin = name;
                if (const Attribute* a = t->attribute("related_pin")) timing.related_pin = a->text();
                if (const Attribute* a = t->attribute("timing_type")) timing.timing_type = a->text();
                if (timing.timing_type.empty()) timing.timing_type = "combinational";  // the Liberty default
                if (const Attribute* a = t->attribute("when")) timing.when = a->text();
                for (const char* type : table_types) {
                    const Group* table = t->group(type);
                    if (!table) continue;
                    Grid grid;
                    if (!table->names.empty()) grid.template_name = table->names.front();
                    std::string what = "cell " + cell.name + " pin " + name + " " + timing.timing_type + " " + type;
                    try {
                        if (const Attribute* a = table->attribute("index_1")) grid.index_1 = a->numbers();
                        if (const Attribute* a = table->attribute("index_2")) grid.index_2 = a->numbers();
                    } catch (const Error& e) {
                        throw Error(what + ": " + e.what());
                    }
                    check_increasing(grid.index_1, what + " index_1");
                    check_increasing(grid.index_2, what + " index_2");
                    timing.tables.emplace(type, std::move(grid));
                }
                cell.timings.push_back(std::move(timing));
            }
        }
    }
}

std::string read_text(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(path + ": cannot open: " + std::strerror(errno));
    std::ostringstream s;
    s << in.rdbuf();
    return s.str();
}

}  // namespace

double parse_time_unit(const std::string& text) {
    std::string s = unquote(text);
    double factor = 0;
    std::string unit;
    if (!parse_number(s, factor, unit) || !(factor > 0)) throw Error("time_unit '" + s + "' is not a number and a unit");
    unit = lower(unit);
    double scale = 0;
    if (unit == "s") scale = 1;
    else if (unit == "ms") scale = 1e-3;
    else if (unit == "us") scale = 1e-6;
    else if (unit == "ns") scale = 1e-9;
    else if (unit == "ps") scale = 1e-12;
    else if (unit == "fs") scale = 1e-15;
    else throw Error("time_unit '" + s + "' has an unknown unit '" + unit + "'");
    return factor * scale;
}

double parse_capacitance_unit(const Attribute& attribute) {
    if (!attribute.complex || attribute.values.size() != 2)
        throw Error("capacitive_load_unit must be (number, unit)");
    double factor = 0;
    std::string rest;
    if (!parse_number(unquote(attribute.values[0]), factor, rest) || !rest.empty() || !(factor > 0))
        throw Error("capacitive_load_unit factor '" + attribute.values[0] + "' is not a positive number");
    std::string unit = lower(unquote(attribute.values[1]));
    double scale = 0;
    if (unit == "ff") scale = 1e-15;
    else if (unit == "pf") scale = 1e-12;
    else if (unit == "nf") scale = 1e-9;
    else throw Error("capacitive_load_unit has an unknown unit '" + unit + "'");
    return factor * scale;
}

Header header_of(const Group& library, const std::string& source) {
    Header h;
    if (library.type != "library") throw Error(source + ": the top group is " + library.type + ", not library");
    h.name = library.names.empty() ? std::string() : library.names.front();

    // the driver waveform templates: the one named so, and those that normalized_driver_waveform groups use
    std::set<std::string> waveform_templates = {"driver_waveform_template"};
    for (const Group* g : library.groups_of("normalized_driver_waveform"))
        if (!g->names.empty()) waveform_templates.insert(g->names.front());

    h.library.type = library.type;
    h.library.names = library.names;
    for (const auto& a : library.attributes)
        if (!starts_with(a.name, "default_wire_load")) h.library.attributes.push_back(a);
    for (const auto& g : library.groups) {
        if (g.type == "cell" || g.type == "scaled_cell" || starts_with(g.type, "wire_load") ||
            g.type == "normalized_driver_waveform" || g.type == "driver_waveform_template")
            continue;
        if (g.type == "lu_table_template" && !g.names.empty() && waveform_templates.count(g.names.front())) continue;
        h.library.groups.push_back(g);
    }

    const Attribute* time = library.attribute("time_unit");
    if (!time) throw Error(source + ": library header has no time_unit");
    const Attribute* cap = library.attribute("capacitive_load_unit");
    if (!cap) throw Error(source + ": library header has no capacitive_load_unit");
    try {
        h.time_unit = parse_time_unit(time->text());
        h.capacitance_unit = parse_capacitance_unit(*cap);
    } catch (const Error& e) {
        throw Error(source + ": " + e.what());
    }

    Thresholds& t = h.thresholds;
    t.input_rise = threshold(library, "input_threshold_pct_rise", source);
    t.input_fall = threshold(library, "input_threshold_pct_fall", source);
    t.output_rise = threshold(library, "output_threshold_pct_rise", source);
    t.output_fall = threshold(library, "output_threshold_pct_fall", source);
    t.slew_lower_rise = threshold(library, "slew_lower_threshold_pct_rise", source);
    t.slew_upper_rise = threshold(library, "slew_upper_threshold_pct_rise", source);
    t.slew_lower_fall = threshold(library, "slew_lower_threshold_pct_fall", source);
    t.slew_upper_fall = threshold(library, "slew_upper_threshold_pct_fall", source);
    if (!(t.slew_lower_rise < t.slew_upper_rise) || !(t.slew_lower_fall < t.slew_upper_fall))
        throw Error(source + ": a lower slew threshold is not below the upper one");
    t.slew_derate = 1.0;  // the Liberty default
    if (library.attribute("slew_derate_from_library")) {
        t.slew_derate = required_number(library, "slew_derate_from_library", source);
        if (!(t.slew_derate > 0 && t.slew_derate <= 1))
            throw Error(source + ": slew_derate_from_library is " + format_number(t.slew_derate) +
                        ", not in (0, 1]");
    }

    if (const Attribute* a = library.attribute("default_operating_conditions")) {
        h.operating_conditions = a->text();
        if (!library.group("operating_conditions", h.operating_conditions))
            throw Error(source + ": default_operating_conditions names " + h.operating_conditions +
                        ", which has no operating_conditions group");
    } else {
        auto all = library.groups_of("operating_conditions");
        if (all.size() == 1 && !all.front()->names.empty()) h.operating_conditions = all.front()->names.front();
    }

    auto nominal = [&](const std::string& nom, const std::string& of_conditions) {
        if (library.attribute(nom)) return required_number(library, nom, source);
        if (const Attribute* a = condition(library, h.operating_conditions, of_conditions)) {
            try {
                return a->number();
            } catch (const Error& e) {
                throw Error(source + ": " + e.what());
            }
        }
        throw Error(source + ": library header has no " + nom + " and no operating conditions with " + of_conditions);
    };
    h.voltage = nominal("nom_voltage", "voltage");
    h.temperature = nominal("nom_temperature", "temperature");
    return h;
}

const Grid& CellTemplate::grid(const std::string& pin, const std::string& related_pin,
                               const std::string& timing_type, const std::string& table) const {
    for (const auto& t : timings) {
        if (t.pin != pin || t.related_pin != related_pin || t.timing_type != timing_type) continue;
        auto it = t.tables.find(table);
        if (it == t.tables.end()) continue;
        if (it->second.index_1.empty())
            throw Error("cell " + name + ": " + table + " of " + related_pin + " to " + pin + " " + timing_type +
                        " has no index_1 of its own (the header's templates hold only placeholders)");
        return it->second;
    }
    throw Error("cell " + name + " has no " + table + " table from " + related_pin + " to " + pin + " of type " +
                timing_type);
}

Template Template::read(const std::string& path) { return parse(read_text(path), path); }

Template Template::parse(const std::string& text, const std::string& source) {
    Template t;
    t.source_ = source;
    Group library = liberty::parse(text, source);
    t.header_ = header_of(library, source);
    // keep only the cells, without table values, power or leakage
    t.library_.type = library.type;
    t.library_.names = library.names;
    for (auto& g : library.groups)
        if (g.type == "cell") {
            strip(g);
            t.library_.groups.push_back(std::move(g));
        }
    return t;
}

bool Template::has_cell(const std::string& name) const { return library_.group("cell", name) != nullptr; }

const Group& Template::cell_group(const std::string& name) const {
    const Group* g = library_.group("cell", name);
    if (!g) throw Error(source_ + ": no cell " + name);
    return *g;
}

CellTemplate Template::cell(const std::string& name) const {
    const Group& g = cell_group(name);
    CellTemplate cell;
    cell.name = name;
    try {
        collect_pins(g, cell);
    } catch (const Error& e) {
        throw Error(source_ + ": " + e.what());
    }
    return cell;
}

double lef_area(const std::string& lef_path, const std::string& cell) {
    std::string text = read_text(lef_path);
    // LEF tokens are separated by blanks; '#' starts a comment to the line end
    std::vector<std::string> tokens;
    std::size_t i = 0, n = text.size();
    while (i < n) {
        char c = text[i];
        if (c == '#') {
            while (i < n && text[i] != '\n') ++i;
            continue;
        }
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
            continue;
        }
        std::size_t j = i;
        while (j < n && !std::isspace(static_cast<unsigned char>(text[j])) && text[j] != '#') ++j;
        tokens.emplace_back(text, i, j - i);
        i = j;
    }
    for (std::size_t k = 0; k + 1 < tokens.size(); ++k) {
        if (tokens[k] != "MACRO" || tokens[k + 1] != cell) continue;
        for (std::size_t m = k + 2; m < tokens.size(); ++m) {
            if (tokens[m] == "END" && m + 1 < tokens.size() && tokens[m + 1] == cell) break;
            if (tokens[m] != "SIZE") continue;
            if (m + 3 >= tokens.size() || tokens[m + 2] != "BY")
                throw Error(lef_path + ": macro " + cell + " has a SIZE that is not 'w BY h'");
            double w = 0, h = 0;
            std::string rest_w, rest_h;
            if (!parse_number(tokens[m + 1], w, rest_w) || !rest_w.empty() || !parse_number(tokens[m + 3], h, rest_h) ||
                !rest_h.empty() || !(w > 0) || !(h > 0))
                throw Error(lef_path + ": macro " + cell + " has a SIZE that is not two positive numbers");
            return w * h;
        }
        throw Error(lef_path + ": macro " + cell + " has no SIZE");
    }
    throw Error(lef_path + ": no macro " + cell);
}

}  // namespace settle::liberty
