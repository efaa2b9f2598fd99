#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace settle::views {

// the specification's bound on a whole timed path against its transistor-level run
constexpr double path_bound = 0.10;

struct TimedPath {
    std::string name;  // lower case, because ngspice lowers a deck's text
    std::string start, start_edge;
    std::string pin, pin_edge;
};

struct PathList {
    std::string clock;
    double period = 0;  // library time units
    std::string setup;  // the data pin whose setup slack OpenSTA reports
    std::vector<TimedPath> paths;
};

// "clock PORT PERIOD", "setup PIN" and "path NAME START EDGE PIN EDGE" lines with # comments, as
// sta/synchroniser.tcl reads them; a garbled line, a repeated name or a missing clock, setup or path is an Error
PathList read_path_list(const std::string& text, const std::string& source);

struct StaArrivals {
    std::map<std::string, double> arrivals;  // library time units
    std::string setup_pin;
    double setup_slack = 0;
};

// the "arrival NAME VALUE" lines and the one "setup_slack PIN VALUE" line of a log of sta/synchroniser.tcl,
// whose last line must be its PASS line
StaArrivals read_sta_arrivals(const std::string& text, const std::string& source);

struct PathRow {
    TimedPath path;
    bool timed = false, simulated = false;  // OpenSTA's and ngspice's arrival are there
    double sta = 0, spice = 0;  // seconds
    double error = 0;  // (sta - spice) / spice
    bool passed = false;
};

struct PathComparison {
    std::vector<PathRow> rows;
    int misses = 0;  // paths missing or past the bound
    bool passed() const { return misses == 0 && !rows.empty(); }
};

struct Worst {
    std::size_t comparison = 0, row = 0;
    bool found = false;
};

// the row of the largest |error| over every comparison, the first of equals
Worst worst_path(const std::vector<PathComparison>& comparisons);

// every listed path's arrivals, in seconds, against the bound; an arrival that no path lists is an Error
PathComparison compare_paths(const std::vector<TimedPath>& paths, const std::map<std::string, double>& sta,
                             const std::map<std::string, double>& spice, double bound, const std::string& where);

// the rows of one circuit for the report
std::string path_rows(const PathComparison& comparison);

}
