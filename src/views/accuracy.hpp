#pragma once

#include <cmath>
#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace settle::views {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Kind { delay, slew, constraint };

std::string kind_name(Kind kind);

// one row of the sign-off's comparison with the kit's tables
struct Entry {
    std::string cell;
    std::string arc;          // "CLK-Q"
    std::string timing_type;  // "rising_edge"
    std::string table;        // "cell_fall"
    std::string index;        // "0 3"
    double own_ps = 0;
    double kit_ps = 0;
    int line = 0;

    double error_pct() const { return 100 * (own_ps - kit_ps) / std::fabs(kit_ps); }
    double error_ps() const { return own_ps - kit_ps; }
};

// constraints cross zero, so their error in percent is only taken where |kit| is at least this
constexpr double percent_floor_ps = 20;

struct ArcClass {
    std::string name;  // arc and timing type, "CLK-Q rising_edge"; a constraint's timing type alone
    Kind kind = Kind::delay;
    std::vector<Entry> entries;  // in file order
};

struct Summary {
    std::size_t count = 0;
    double median_pct = 0;         // of the absolute error; constraints: over percent_count entries, NaN for none
    double percentile_90_pct = 0;  // of the absolute error, nearest rank; not for constraints
    Entry worst;                   // largest absolute error, in ps for constraints

    // constraints
    double median_ps = 0;
    double percentile_90_ps = 0;
    std::size_t percent_count = 0;  // entries with |kit| of at least percent_floor_ps
};

struct Bin {
    double low = 0;
    double high = 0;
    int count = 0;
};

// every row must parse; an error names the file and line
std::vector<Entry> read_reference(const std::string& path);

// sorted by name, delay ahead of slew, and the constraints last
std::vector<ArcClass> arc_classes(const std::vector<Entry>& entries);

// nearest rank: the smallest value that at least percent % of the values do not exceed
double percentile(std::vector<double> values, int percent);

// position of the largest absolute value, the first one on a tie
std::size_t worst(const std::vector<double>& values);

Summary summarise(const ArcClass& arc_class);

// a width of 1, 2 or 5 times a power of ten near a twentieth of the span, at least 0.1
double bin_width(double low, double high);
std::vector<Bin> histogram(const std::vector<double>& values);

std::string file_stem(const ArcClass& arc_class);  // "CLK-Q_rising_edge.delay", "hold_rising.constraint"
std::string data_text(const ArcClass& arc_class);
std::string script_text(const ArcClass& arc_class, const Summary& summary, const std::string& run);
std::string table_text(const std::vector<ArcClass>& classes, const std::vector<Summary>& summaries,
                       const std::string& reference, const std::string& run);

// a single-quoted gnuplot string, in which a quote is doubled
std::string gnuplot_string(const std::string& text);

// gnuplot SCRIPT in folder; a failed start, a non-zero status, any message or a missing SVG is an Error
void run_gnuplot(const std::string& folder, const std::string& script, const std::string& svg,
                 const std::string& gnuplot);

}
