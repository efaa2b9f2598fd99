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
#include <sstream>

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
    else
        return false;
    return true;
}

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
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

std::string tables_of(Kind kind)
{
    return kind == Kind::delay ? "cell_rise, cell_fall" : "rise_transition, fall_transition";
}

std::string read_text(const fs::path& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}

std::string kind_name(Kind kind)
{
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
            throw Error(place + "table \"" + entry.table + "\" is neither a delay nor a slew table");
        if (entry.index.empty() || !index_valid(entry.index))
            throw Error(place + "index \"" + entry.index + "\" is not one or two grid positions");
        entry.own_ps = number(fields[5], "own_ps", place);
        entry.kit_ps = number(fields[6], "kit_ps", place);
        if (entry.kit_ps <= 0)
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
    std::map<std::pair<std::string, Kind>, ArcClass> classes;
    for (const auto& entry : entries) {
        Kind kind;
        if (!kind_of(entry.table, kind))
            throw Error("line " + std::to_string(entry.line) + ": table \"" + entry.table
                        + "\" is neither a delay nor a slew table");
        std::string name = entry.arc + " " + entry.timing_type;
        auto& arc_class = classes[{name, kind}];
        arc_class.name = name;
        arc_class.kind = kind;
        arc_class.entries.push_back(entry);
    }
    std::vector<ArcClass> out;
    for (auto& [key, arc_class] : classes)
        out.push_back(std::move(arc_class));
    return out;
}

double median(std::vector<double> values)
{
    if (values.empty())
        throw Error("median of no values");
    std::sort(values.begin(), values.end());
    std::size_t middle = values.size() / 2;
    if (values.size() % 2)
        return values[middle];
    return (values[middle - 1] + values[middle]) / 2;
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
    std::vector<double> signed_errors, absolute_errors;
    for (const auto& entry : arc_class.entries) {
        signed_errors.push_back(entry.error_pct());
        absolute_errors.push_back(std::fabs(entry.error_pct()));
    }
    Summary summary;
    summary.count = arc_class.entries.size();
    summary.median_pct = median(absolute_errors);
    summary.percentile_90_pct = percentile(absolute_errors, 90);
    summary.worst = arc_class.entries.at(worst(signed_errors));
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
    std::ostringstream out;
    out << "# " << arc_class.name << ", " << kind_name(arc_class.kind) << " tables\n";
    out << "# error_pct own_ps kit_ps cell table index\n";
    std::vector<double> errors;
    for (const auto& entry : arc_class.entries) {
        errors.push_back(entry.error_pct());
        out << format("%.6g", entry.error_pct()) << " " << format("%.6g", entry.own_ps) << " "
            << format("%.6g", entry.kit_ps) << " " << entry.cell << " " << entry.table << " \"" << entry.index
            << "\"\n";
    }

    // second block, plotted as index 1
    out << "\n\n# low_pct high_pct count\n";
    for (const auto& bin : histogram(errors))
        out << format("%.6g", bin.low) << " " << format("%.6g", bin.high) << " " << bin.count << "\n";
    return out.str();
}

std::string script_text(const ArcClass& arc_class, const Summary& summary, const std::string& run)
{
    std::string stem = file_stem(arc_class);
    std::string title = arc_class.name + ", " + kind_name(arc_class.kind) + " tables (" + tables_of(arc_class.kind)
                        + "), " + std::to_string(summary.count) + (summary.count == 1 ? " entry" : " entries");
    std::string figures = "median |error| " + format("%.2f", summary.median_pct) + " %, 90th percentile "
                          + format("%.2f", summary.percentile_90_pct) + " %, worst "
                          + format("%+.2f", summary.worst.error_pct()) + " %";

    std::vector<double> errors;
    for (const auto& entry : arc_class.entries)
        errors.push_back(entry.error_pct());
    auto bins = histogram(errors);
    double width = bins.front().high - bins.front().low;
    int tallest = 0;
    for (const auto& bin : bins)
        tallest = std::max(tallest, bin.count);

    std::ostringstream out;
    out << "set terminal svg size 720,440 font 'sans,11' noenhanced\n";
    out << "set output " << gnuplot_string(stem + ".svg") << "\n";
    out << "set title " << gnuplot_string(title) << " . \"\\n\" . " << gnuplot_string("run: " + run) << "\n";
    out << "set xlabel 'error (own - kit) / kit (%)'\n";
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
        << file_stem(classes.front()) << ".svg).\n\n";

    out << ".. list-table:: Error against the kit's tables (" << run << ")\n";
    out << "   :header-rows: 1\n\n";
    out << "   * - Class\n     - Kind\n     - Entries\n     - Median (%)\n     - 90th percentile (%)\n"
           "     - Worst (%)\n     - Worst entry\n";
    for (std::size_t i = 0; i < classes.size(); ++i) {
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
