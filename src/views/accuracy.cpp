#include "views/accuracy.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "fit/median.hpp"
#include "spice/pool.hpp"

namespace fs = std::filesystem;

namespace settle::views {

namespace {

const char* const header = "cell,arc,timing_type,table,index,own_ps,kit_ps";
const std::size_t columns = 7;

std::string where(const std::string& path, int line)
{
    return path + ":" + std::to_string(line) + ": ";
}

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::string field;
    std::istringstream in(line);
    while (std::getline(in, field, ','))
        fields.push_back(field);
    if (!line.empty() && line.back() == ',')
        fields.emplace_back();
    return fields;
}

double number(const std::string& text, const std::string& column, const std::string& place)
{
    char* end = nullptr;
    double value = text.empty() || std::isspace(static_cast<unsigned char>(text.front()))
                       ? NAN
                       : std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || !std::isfinite(value))
        throw Error(place + column + " \"" + text + "\" is not a number");
    return value;
}

// "3" or "0 3": one or two grid positions
bool index_valid(const std::string& text)
{
    std::istringstream in(text);
    std::string word;
    int count = 0;
    while (in >> word) {
        if (word.find_first_not_of("0123456789") != std::string::npos)
            return false;
        ++count;
    }
    return (count == 1 || count == 2) && text.front() != ' ' && text.back() != ' '
           && text.find("  ") == std::string::npos;
}

bool kind_of(const std::string& table, Kind& kind)
{
    if (table == "cell_rise" || table == "cell_fall")
        kind = Kind::delay;
    else if (table == "rise_transition" || table == "fall_transition")
        kind = Kind::slew;
    else if (table == "rise_constraint" || table == "fall_constraint")
        kind = Kind::constraint;
    else
        return false;
    return true;
}

const std::string unknown_table = "\" is neither a delay, a slew nor a constraint table";

// the timing types that Liberty gives to timing checks
bool constraint_type(const std::string& timing_type)
{
    static const std::set<std::string> types{
        "setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising", "recovery_falling",
        "removal_rising", "removal_falling", "min_pulse_width", "minimum_period", "skew_rising", "skew_falling",
        "non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising", "non_seq_hold_falling",
        "nochange_high_high", "nochange_high_low", "nochange_low_high", "nochange_low_low"};
    return types.count(timing_type) != 0;
}

// "reference.tt_025C_1v80.csv" gives tt_025C_1v80
std::string corner_of(const std::string& reference)
{
    std::string name = fs::path(reference).filename().string();
    const std::string prefix = "reference.", suffix = ".csv";
    if (name.size() <= prefix.size() + suffix.size() || name.compare(0, prefix.size(), prefix) != 0
        || name.compare(name.size() - suffix.size(), suffix.size(), suffix) != 0)
        return "CORNER";
    return name.substr(prefix.size(), name.size() - prefix.size() - suffix.size());
}

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string tables_of(Kind kind)
{
    if (kind == Kind::constraint)
        return "rise_constraint, fall_constraint";
    return kind == Kind::delay ? "cell_rise, cell_fall" : "rise_transition, fall_transition";
}

// signed, in percent for delays and slews and in ps for constraints
std::vector<double> errors_of(const ArcClass& arc_class)
{
    std::vector<double> errors;
    for (const auto& entry : arc_class.entries)
        errors.push_back(arc_class.kind == Kind::constraint ? entry.error_ps() : entry.error_pct());
    return errors;
}

std::string entries_text(std::size_t count)
{
    return std::to_string(count) + (count == 1 ? " entry" : " entries");
}

std::string read_text(const fs::path& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}

// single-quoted gnuplot string, in which a quote is doubled
std::string gnuplot_string(const std::string& text)
{
    std::string out = "'";
    for (char c : text) {
        out += c;
        if (c == '\'')
            out += '\'';
    }
    return out + "'";
}

std::string kind_name(Kind kind)
{
    if (kind == Kind::constraint)
        return "constraint";
    return kind == Kind::delay ? "delay" : "slew";
}

std::vector<Entry> read_reference(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error(path + ": cannot be read");
    std::ostringstream whole;
    whole << in.rdbuf();
    std::string text = whole.str();
    if (text.empty())
        throw Error(where(path, 1) + "empty file, the header line is missing");

    std::vector<Entry> entries;
    std::map<std::string, int> seen;
    std::istringstream lines(text);
    std::string line;
    int line_number = 0;
    while (std::getline(lines, line)) {
        ++line_number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::string place = where(path, line_number);

        if (line_number == 1) {
            if (line != header)
                throw Error(place + "header \"" + line + "\" is not \"" + header + "\"");
            continue;
        }

        if (line.find('"') != std::string::npos)
            throw Error(place + "quoted fields are not read");
        auto fields = split(line);
        if (fields.size() != columns)
            throw Error(place + std::to_string(fields.size()) + " fields, " + std::to_string(columns) + " expected");

        Entry entry{fields[0], fields[1], fields[2], fields[3], fields[4], 0, 0, line_number};
        if (entry.cell.empty())
            throw Error(place + "the cell is empty");
        if (entry.arc.empty() || entry.timing_type.empty())
            throw Error(place + "no arc class, the arc or the timing type is empty");
        Kind kind;
        if (!kind_of(entry.table, kind))
            throw Error(place + "table \"" + entry.table + unknown_table);
        if ((kind == Kind::constraint) != constraint_type(entry.timing_type))
            throw Error(place + "timing type \"" + entry.timing_type + "\" does not go with table \"" + entry.table
                        + "\"");
        if (entry.index.empty() || !index_valid(entry.index))
            throw Error(place + "index \"" + entry.index + "\" is not one or two grid positions");
        entry.own_ps = number(fields[5], "own_ps", place);
        entry.kit_ps = number(fields[6], "kit_ps", place);

        // a setup or hold may be negative, a delay or slew may not
        if (kind != Kind::constraint && entry.kit_ps <= 0)
            throw Error(place + "kit_ps " + fields[6] + " is not positive");

        std::string key = entry.cell + "," + entry.arc + "," + entry.timing_type + "," + entry.table + "," + entry.index;
        auto [first, fresh] = seen.emplace(key, line_number);
        if (!fresh)
            throw Error(place + "repeats the entry of line " + std::to_string(first->second));
        entries.push_back(entry);
    }

    if (entries.empty())
        throw Error(where(path, line_number + 1) + "no entries after the header");
    return entries;
}

std::vector<ArcClass> arc_classes(const std::vector<Entry>& entries)
{
    std::map<std::tuple<bool, std::string, Kind>, ArcClass> classes;
    for (const auto& entry : entries) {
        Kind kind;
        if (!kind_of(entry.table, kind))
            throw Error("line " + std::to_string(entry.line) + ": table \"" + entry.table + unknown_table);
        bool constraint = kind == Kind::constraint;
        std::string name = constraint ? entry.timing_type : entry.arc + " " + entry.timing_type;
        auto& arc_class = classes[{constraint, name, kind}];
        arc_class.name = name;
        arc_class.kind = kind;
        arc_class.entries.push_back(entry);
    }
    std::vector<ArcClass> out;
    for (auto& [key, arc_class] : classes)
        out.push_back(std::move(arc_class));
    return out;
}

double percentile(std::vector<double> values, int percent)
{
    if (values.empty())
        throw Error("percentile of no values");
    if (percent <= 0 || percent > 100)
        throw Error("percentile " + std::to_string(percent) + " is outside 1 to 100");
    std::sort(values.begin(), values.end());
    std::size_t rank = (static_cast<std::size_t>(percent) * values.size() + 99) / 100;
    return values[std::max<std::size_t>(rank, 1) - 1];
}

std::size_t worst(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("worst of no values");
    std::size_t found = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (std::fabs(values[i]) > std::fabs(values[found]))
            found = i;
    return found;
}

Summary summarise(const ArcClass& arc_class)
{
    std::vector<double> signed_errors = errors_of(arc_class), absolute_errors;
    for (double error : signed_errors)
        absolute_errors.push_back(std::fabs(error));
    Summary summary;
    summary.count = arc_class.entries.size();
    summary.worst = arc_class.entries.at(worst(signed_errors));
    if (arc_class.kind != Kind::constraint) {
        summary.median_pct = fit::median(absolute_errors);
        summary.percentile_90_pct = percentile(absolute_errors, 90);
        return summary;
    }

    summary.median_ps = fit::median(absolute_errors);
    summary.percentile_90_ps = percentile(absolute_errors, 90);
    std::vector<double> percent;
    for (const auto& entry : arc_class.entries)
        if (std::fabs(entry.kit_ps) >= percent_floor_ps)
            percent.push_back(std::fabs(entry.error_pct()));
    summary.percent_count = percent.size();
    summary.median_pct = percent.empty() ? NAN : fit::median(percent);
    return summary;
}

double bin_width(double low, double high)
{
    double raw = std::max((high - low) / 20, 0.1);
    double decade = std::pow(10.0, std::floor(std::log10(raw)));
    double fraction = raw / decade;
    double step = fraction <= 1 + 1e-9 ? 1 : fraction <= 2 + 1e-9 ? 2 : fraction <= 5 + 1e-9 ? 5 : 10;
    return step * decade;
}

std::vector<Bin> histogram(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("histogram of no values");
    auto [low, high] = std::minmax_element(values.begin(), values.end());
    double width = bin_width(*low, *high);

    // a value on an edge goes to the bin above it; the small offset keeps 0.3 / 0.1 there
    auto slot = [width](double value) { return static_cast<long>(std::floor(value / width + 1e-9)); };
    long first = slot(*low), last = slot(*high);

    std::vector<Bin> bins;
    for (long k = first; k <= last; ++k)
        bins.push_back(Bin{k * width, (k + 1) * width, 0});
    for (double value : values)
        ++bins[slot(value) - first].count;
    return bins;
}

std::string file_stem(const ArcClass& arc_class)
{
    std::string stem;
    for (char c : arc_class.name)
        stem += std::isalnum(static_cast<unsigned char>(c)) || c == '-' || c == '_' ? c : '_';
    return stem + "." + kind_name(arc_class.kind);
}

std::string data_text(const ArcClass& arc_class)
{
    bool constraint = arc_class.kind == Kind::constraint;
    std::string unit = constraint ? "ps" : "pct";
    std::ostringstream out;
    out << "# " << arc_class.name << ", " << kind_name(arc_class.kind) << " tables\n";
    out << "# error_" << unit << " own_ps kit_ps cell " << (constraint ? "arc " : "") << "table index\n";
    std::vector<double> errors = errors_of(arc_class);
    for (std::size_t i = 0; i < errors.size(); ++i) {
        const auto& entry = arc_class.entries[i];
        out << format("%.6g", errors[i]) << " " << format("%.6g", entry.own_ps) << " "
            << format("%.6g", entry.kit_ps) << " " << entry.cell << " " << (constraint ? entry.arc + " " : "")
            << entry.table << " \"" << entry.index << "\"\n";
    }

    // second block, plotted as index 1
    out << "\n\n# low_" << unit << " high_" << unit << " count\n";
    for (const auto& bin : histogram(errors))
        out << format("%.6g", bin.low) << " " << format("%.6g", bin.high) << " " << bin.count << "\n";
    return out.str();
}

std::string script_text(const ArcClass& arc_class, const Summary& summary, const std::string& run)
{
    std::string stem = file_stem(arc_class);
    std::string title = arc_class.name + ", " + kind_name(arc_class.kind) + " tables (" + tables_of(arc_class.kind)
                        + "), " + entries_text(summary.count);
    bool constraint = arc_class.kind == Kind::constraint;
    std::string figures = constraint
                              ? "median |error| " + format("%.2f", summary.median_ps) + " ps, 90th percentile "
                                    + format("%.2f", summary.percentile_90_ps) + " ps, worst "
                                    + format("%+.2f", summary.worst.error_ps()) + " ps"
                              : "median |error| " + format("%.2f", summary.median_pct) + " %, 90th percentile "
                                    + format("%.2f", summary.percentile_90_pct) + " %, worst "
                                    + format("%+.2f", summary.worst.error_pct()) + " %";

    auto bins = histogram(errors_of(arc_class));
    double width = bins.front().high - bins.front().low;
    int tallest = 0;
    for (const auto& bin : bins)
        tallest = std::max(tallest, bin.count);

    std::ostringstream out;
    out << "set terminal svg size 720,440 font 'sans,11' noenhanced\n";
    out << "set output " << gnuplot_string(stem + ".svg") << "\n";
    out << "set title " << gnuplot_string(title) << " . \"\\n\" . " << gnuplot_string("run: " + run) << "\n";
    out << (constraint ? "set xlabel 'error own - kit (ps)'\n" : "set xlabel 'error (own - kit) / kit (%)'\n");
    out << "set ylabel 'entries'\n";
    out << "set xrange [" << format("%.6g", bins.front().low - width) << ":" << format("%.6g", bins.back().high + width)
        << "]\n";
    out << "set yrange [0:" << tallest + 1 << "]\n";
    if (tallest < 10)
        out << "set ytics 1\n";
    out << "set style fill solid 0.5 border -1\n";
    out << "set grid ytics\n";
    out << "set key below\n";
    out << "plot " << gnuplot_string(stem + ".dat") << " index 1 using (($1 + $2) / 2):3:($2 - $1) with boxes title "
        << gnuplot_string(figures) << "\n";
    return out.str();
}

std::string table_text(const std::vector<ArcClass>& classes, const std::vector<Summary>& summaries,
                       const std::string& reference, const std::string& run)
{
    if (classes.size() != summaries.size())
        throw Error("table_text: " + std::to_string(classes.size()) + " classes but "
                    + std::to_string(summaries.size()) + " summaries");
    std::vector<std::size_t> timed, checks;
    for (std::size_t i = 0; i < classes.size(); ++i)
        (classes[i].kind == Kind::constraint ? checks : timed).push_back(i);
    if (timed.empty())
        throw Error(reference + ": no delay or slew entries, only constraints");

    std::ostringstream out;
    out << "Accuracy against the kit's tables\n";
    out << "=================================\n\n";
    out << "Every delay and slew entry of the written Liberty is compared with the same entry of the kit's table "
           "at the same corner, as listed by the sign-off in "
        << fs::path(reference).filename().string() << ". The error of an entry is (own - kit) / kit in percent. "
           "Entries are grouped into arc classes by arc and timing type, and delay tables (cell_rise, cell_fall) "
           "are kept apart from slew tables (rise_transition, fall_transition).\n\n";
    out << "The median and the 90th percentile are taken over the absolute error of the class. The 90th percentile "
           "is the nearest-rank value, the smallest absolute error that at least 90% of the entries do not exceed. "
           "The worst error is the entry of largest absolute error, given with its sign.\n\n";
    out << "This page and its figures were written by settle accuracy. The figures come from this run: " << run
        << ". A histogram of the signed error of each row is written "
           "with this table, named after the class and kind (for example "
        << file_stem(classes[timed.front()]) << ".svg).\n\n";

    out << ".. list-table:: Error against the kit's tables (" << run << ")\n";
    out << "   :header-rows: 1\n\n";
    out << "   * - Class\n     - Kind\n     - Entries\n     - Median (%)\n     - 90th percentile (%)\n"
           "     - Worst (%)\n     - Worst entry\n";
    for (std::size_t i : timed) {
        const auto& worst_entry = summaries[i].worst;
        out << "   * - ``" << classes[i].name << "``\n";
        out << "     - " << kind_name(classes[i].kind) << "\n";
        out << "     - " << summaries[i].count << "\n";
        out << "     - " << format("%.2f", summaries[i].median_pct) << "\n";
        out << "     - " << format("%.2f", summaries[i].percentile_90_pct) << "\n";
        out << "     - " << format("%+.2f", worst_entry.error_pct()) << "\n";
        out << "     - ``" << worst_entry.cell << "`` ``" << worst_entry.table << "`` (" << worst_entry.index
            << ")\n";
    }
    if (checks.empty())
        return out.str();

    std::size_t total = 0, small = 0;
    for (std::size_t i : checks) {
        total += summaries[i].count;
        small += summaries[i].count - summaries[i].percent_count;
    }
    std::string floor = format("%g", percent_floor_ps);

    out << "\nConstraints\n";
    out << "-----------\n\n";
    out << "Setup, hold, recovery, removal and pulse-width entries (rise_constraint, fall_constraint) are compared "
           "in the same way, but their error is own - kit in picoseconds, because a constraint can be negative or "
           "cross zero, where an error in percent means nothing. They are grouped by timing type alone, over every "
           "cell and pin, with the rise and fall tables together. The median, the 90th percentile and the worst "
           "error are taken as for the delays, in picoseconds, and the worst entry is named with its arc. Their "
           "histograms are named after the timing type (for example "
        << file_stem(classes[checks.front()]) << ".svg).\n\n";
    out << "The median in percent is that of the absolute error divided by the magnitude of the kit value, taken "
           "only over the entries whose kit value is at least "
        << floor << " ps in magnitude. " << small << " of the " << total
        << " constraint entries lie below that and are left out of it (column Under " << floor
        << " ps), but they are kept in the figures in picoseconds.\n\n";
    out << "The sign-off compares constraints with the kit only roughly and records the median of their error as "
           "kit_median_error_"
        << corner_of(reference)
        << "_constraints_pct. The project's own definitions differ from the kit's in places. A hold whose output "
           "stands still is judged by where the output and the storage nodes settle, and a pulse width is never "
           "narrower than the two full ramps of its slew, so a difference there is not by itself an error. Every "
           "constraint table is checked against direct bisection by settle check-constraints, which is a separate "
           "gate. The constraint figures on this page are a record and gate nothing.\n\n";

    out << ".. list-table:: Constraint error against the kit's tables (" << run << ")\n";
    out << "   :header-rows: 1\n\n";
    out << "   * - Timing type\n     - Entries\n     - Median (ps)\n     - 90th percentile (ps)\n"
           "     - Worst (ps)\n     - Worst entry\n     - Median (%)\n     - Under "
        << floor << " ps\n";
    for (std::size_t i : checks) {
        const auto& summary = summaries[i];
        const auto& worst_entry = summary.worst;
        out << "   * - ``" << classes[i].name << "``\n";
        out << "     - " << summary.count << "\n";
        out << "     - " << format("%.2f", summary.median_ps) << "\n";
        out << "     - " << format("%.2f", summary.percentile_90_ps) << "\n";
        out << "     - " << format("%+.2f", worst_entry.error_ps()) << "\n";
        out << "     - ``" << worst_entry.cell << "`` ``" << worst_entry.arc << "`` ``" << worst_entry.table << "`` ("
            << worst_entry.index << ")\n";
        out << "     - " << (summary.percent_count ? format("%.2f", summary.median_pct) : std::string("none")) << "\n";
        out << "     - " << summary.count - summary.percent_count << "\n";
    }
    return out.str();
}

void run_gnuplot(const std::string& folder, const std::string& script, const std::string& svg,
                 const std::string& gnuplot)
{
    fs::path log = fs::path(folder) / (fs::path(script).stem().string() + ".log");
    fs::remove(fs::path(folder) / svg);

    int code = 0;
    try {
        code = spice::run_program({gnuplot, script}, folder, log.filename().string());
    } catch (const spice::Error& error) {
        throw Error(error.what());
    }

    std::string place = (fs::path(folder) / script).string() + ": ";
    std::string said = read_text(log);
    if (code == 127)
        throw Error(place + "cannot start " + gnuplot);
    if (code != 0)
        throw Error(place + gnuplot + " exited with status " + std::to_string(code) + ", log in " + log.string()
                    + (said.empty() ? "" : ":\n" + said));

    // a warning from gnuplot usually means a wrong figure, so it fails as well
    if (!said.empty())
        throw Error(place + gnuplot + " printed messages, log in " + log.string() + ":\n" + said);
    fs::path drawn = fs::path(folder) / svg;
    if (!fs::exists(drawn) || fs::file_size(drawn) == 0)
        throw Error(place + gnuplot + " wrote no " + drawn.string());
    fs::remove(log);
}

}
