#pragma once

#include <map>
#include <string>
#include <vector>

#include "liberty/ast.hpp"

namespace settle::liberty {

// fractions of the swing, from the header
struct Thresholds {
    double input_rise = 0.5, input_fall = 0.5;
    double output_rise = 0.5, output_fall = 0.5;
    double slew_lower_rise = 0.2, slew_upper_rise = 0.8;
    double slew_lower_fall = 0.2, slew_upper_fall = 0.8;
    double slew_derate = 1.0;
};

struct Header {
    Group library;             // the library group without cells, wire loads or driver waveforms
    std::string name;
    double time_unit = 1e-9;   // seconds
    double capacitance_unit = 1e-12;  // farads
    double voltage = 0;        // nominal, volts
    double temperature = 0;    // nominal, C
    std::string operating_conditions;
    Thresholds thresholds;
};

struct Grid {
    std::string template_name;
    std::vector<double> index_1;  // in the library's units
    std::vector<double> index_2;
};

struct TimingTemplate {
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string when;
    std::map<std::string, Grid> tables;  // "cell_rise" -> its grid
};

struct PinTemplate {
    std::string name;
    std::string direction;
    bool clock = false;
};

struct CellTemplate {
    std::string name;
    std::vector<PinTemplate> pins;
    std::vector<TimingTemplate> timings;

    // the grid of table `table` in the timing group of pin and related_pin with timing_type;
    // throws Error naming the cell when there is none
    const Grid& grid(const std::string& pin, const std::string& related_pin,
                     const std::string& timing_type, const std::string& table) const;
};

class Template {
public:
    static Template read(const std::string& path);
    static Template parse(const std::string& text, const std::string& source);

    const Header& header() const { return header_; }
    const std::string& source() const { return source_; }
    bool has_cell(const std::string& name) const;
    CellTemplate cell(const std::string& name) const;     // throws Error naming the file
    const Group& cell_group(const std::string& name) const;  // raw group, for function checks only

private:
    std::string source_;
    Header header_;
    Group library_;
};

// the header of a library group: copies it without cells, wire_load groups, default_wire_load* attributes,
// normalized_driver_waveform groups and the driver waveform templates, and reads its units, thresholds and
// nominal conditions; throws Error naming source when time_unit, capacitive_load_unit or a threshold is
// missing or unreadable
Header header_of(const Group& library, const std::string& source);

// "1ns" -> 1e-9, "10ps" -> 1e-11 (seconds); throws Error
double parse_time_unit(const std::string& text);
// capacitive_load_unit (1, "pf") -> 1e-12, (1000, "ff") -> 1e-12 (farads); throws Error
double parse_capacitance_unit(const Attribute& attribute);

// SIZE w BY h of the macro, in um2; throws Error naming the file
double lef_area(const std::string& lef_path, const std::string& cell);

}
