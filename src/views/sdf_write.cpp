#include "views/sdf.hpp"

#include <cmath>
#include <sstream>

#include "views/accuracy.hpp"
#include "views/numbers.hpp"

namespace settle::views {

namespace {

// one value of a triple
std::string value(double number, double time_unit) { return "(" + nanoseconds(number, time_unit) + ")"; }

std::string port(const std::string& edge, const std::string& name)
{
    return edge.empty() ? name : "(" + edge + " " + name + ")";
}

}

SdfConditions read_conditions(const std::string& text, const std::string& source)
{
    SdfConditions out;
    std::istringstream in(text);
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        std::string where = source + ":" + std::to_string(number);
        auto hash = line.find('#');
        std::istringstream words(line.substr(0, hash));
        std::string key, name, value, extra;
        if (!(words >> key))
            continue;
        if (!(words >> name >> value) || (words >> extra))
            throw Error(where + ": a line of a key, a name and a value is expected");
        std::size_t used = 0;
        double number_value = 0;
        try {
            number_value = std::stod(value, &used);
        } catch (const std::logic_error&) {
            used = 0;
        }
        if (used != value.size() || !std::isfinite(number_value) || number_value < 0)
            throw Error(where + ": not a value: " + value);
        auto& map = key == "input_slew" ? out.input_slews : key == "wire_cap" ? out.wire_caps : out.wire_caps;
        if (key != "input_slew" && key != "wire_cap")
            throw Error(where + ": unknown key " + key);
        if (!map.emplace(name, number_value).second)
            throw Error(where + ": " + name + " is given twice");
    }
    return out;
}

std::string sdf_text(const DesignTiming& timing, const std::string& origin)
{
    std::ostringstream out;
    out << "(DELAYFILE\n"
        << "  (SDFVERSION \"3.0\")\n"
        << "  (DESIGN \"" << timing.design << "\")\n"
        << "  (VENDOR \"settle\")\n"
        << "  (PROGRAM \"settle sdf\")\n"
        << "  (VERSION \"" << origin << "\")\n"
        << "  (DIVIDER /)\n"
        << "  (TIMESCALE 1ns)\n";
    for (const auto& instance : timing.instances) {
        out << "  (CELL\n"
            << "    (CELLTYPE \"" << instance.cell << "\")\n"
            << "    (INSTANCE " << instance.name << ")\n";
        if (!instance.paths.empty()) {
            out << "    (DELAY\n      (ABSOLUTE\n";
            for (const auto& path : instance.paths)
                out << "        (IOPATH " << port(path.edge, path.from) << " " << path.to << " "
                    << (path.has[0] ? value(path.delay[0], timing.time_unit) : "()") << " "
                    << (path.has[1] ? value(path.delay[1], timing.time_unit) : "()") << ")\n";
            out << "      )\n    )\n";
        }
        if (!instance.checks.empty()) {
            out << "    (TIMINGCHECK\n";
            for (const auto& check : instance.checks) {
                out << "      (" << check.kind << " ";
                if (check.kind == "WIDTH")
                    out << port(check.reference_edge, check.reference) << " " << value(check.first, timing.time_unit);
                else
                    out << port(check.data_edge, check.data) << " " << port(check.reference_edge, check.reference)
                        << " " << value(check.first, timing.time_unit) << " " << value(check.second, timing.time_unit);
                out << ")\n";
            }
            out << "    )\n";
        }
        out << "  )\n";
    }
    out << ")\n";
    return out.str();
}

}
