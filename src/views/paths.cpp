#include "views/paths.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <regex>
#include <set>
#include <sstream>

#include "views/accuracy.hpp"

namespace settle::views {

namespace {

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream in(line.substr(0, line.find('#')));
    std::vector<std::string> words;
    std::string word;
    while (in >> word)
        words.push_back(word);
    return words;
}

double number_of(const std::string& word, const std::string& where)
{
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || end != word.c_str() + word.size() || !std::isfinite(value))
        throw Error(where + ": \"" + word + "\" is not a number");
    return value;
}

bool is_edge(const std::string& word)
{
    return word == "rise" || word == "fall";
}

}

PathList read_path_list(const std::string& text, const std::string& source)
{
    static const std::regex name_pattern("[a-z][a-z0-9_]*");
    PathList list;
    std::set<std::string> names;
    std::istringstream lines(text);
    std::string line;
    for (int number = 1; std::getline(lines, line); ++number) {
        auto words = words_of(line);
        if (words.empty())
            continue;
        std::string where = source + ":" + std::to_string(number);
        if (words[0] == "clock") {
            if (words.size() != 3 || !list.clock.empty())
                throw Error(where + ": one line of clock, its port and its period in ns is expected");
            list.clock = words[1];
            list.period = number_of(words[2], where);
            if (!(list.period > 0))
                throw Error(where + ": the period must be positive");
        } else if (words[0] == "setup") {
            if (words.size() != 2 || !list.setup.empty())
                throw Error(where + ": one line of setup and a data pin is expected");
            list.setup = words[1];
        } else if (words[0] == "path") {
            if (words.size() != 6 || !is_edge(words[3]) || !is_edge(words[5]))
                throw Error(where + ": path, a name, the launching port and rise or fall, the pin and rise or fall "
                                    "is expected");
            if (!std::regex_match(words[1], name_pattern))
                throw Error(where + ": the path name " + words[1] + " is not lower-case letters, digits and _");
            if (!names.insert(words[1]).second)
                throw Error(where + ": path " + words[1] + " is given twice");
            list.paths.push_back({words[1], words[2], words[3], words[4], words[5]});
        } else {
            throw Error(where + ": a line of clock, setup or path is expected");
        }
    }
    if (list.clock.empty() || list.setup.empty() || list.paths.empty())
        throw Error(source + ": a clock, a setup pin and at least one path are needed");
    return list;
}

StaArrivals read_sta_arrivals(const std::string& text, const std::string& source)
{
    StaArrivals out;
    std::istringstream lines(text);
    std::string line, last;
    for (int number = 1; std::getline(lines, line); ++number) {
        std::istringstream in(line);
        std::vector<std::string> words;
        for (std::string word; in >> word;)
            words.push_back(word);
        if (words.empty())
            continue;
        last = line;
        std::string where = source + ":" + std::to_string(number);
        if (words[0] == "arrival") {
            if (words.size() != 3)
                throw Error(where + ": arrival, a path name and a value is expected");
            if (!out.arrivals.emplace(words[1], number_of(words[2], where)).second)
                throw Error(where + ": path " + words[1] + " has a second arrival");
        } else if (words[0] == "setup_slack") {
            if (words.size() != 3 || !out.setup_pin.empty())
                throw Error(where + ": one line of setup_slack, a pin and a value is expected");
            out.setup_pin = words[1];
            out.setup_slack = number_of(words[2], where);
        }
    }
    if (last.compare(0, 5, "PASS:") != 0)
        throw Error(source + ": the log does not end with the script's PASS line");
    if (out.arrivals.empty() || out.setup_pin.empty())
        throw Error(source + ": no arrival or no setup slack in the log");
    return out;
}

PathComparison compare_paths(const std::vector<TimedPath>& paths, const std::map<std::string, double>& sta,
                             const std::map<std::string, double>& spice, double bound, const std::string& where)
{
    std::set<std::string> listed;
    for (const auto& path : paths)
        listed.insert(path.name);
    for (const auto* arrivals : {&sta, &spice})
        for (const auto& [name, value] : *arrivals)
            if (!listed.count(name))
                throw Error(where + ": " + (arrivals == &sta ? "OpenSTA" : "ngspice") + " gives an arrival of "
                            + name + ", which no path lists");

    PathComparison out;
    for (const auto& path : paths) {
        PathRow row;
        row.path = path;
        auto timed = sta.find(path.name);
        auto simulated = spice.find(path.name);
        row.timed = timed != sta.end();
        row.simulated = simulated != spice.end();
        row.sta = row.timed ? timed->second : 0;
        row.spice = row.simulated ? simulated->second : 0;
        if (row.simulated && !(row.spice > 0))
            throw Error(where + ": path " + path.name + " has a transistor-level arrival of "
                        + std::to_string(row.spice) + " s");
        if (row.timed && row.simulated) {
            row.error = (row.sta - row.spice) / row.spice;
            row.passed = std::fabs(row.error) <= bound;
        }
        out.misses += row.passed ? 0 : 1;
        out.rows.push_back(row);
    }
    return out;
}

Worst worst_path(const std::vector<PathComparison>& comparisons)
{
    Worst worst;
    double largest = -1;
    for (std::size_t comparison = 0; comparison < comparisons.size(); ++comparison)
        for (std::size_t row = 0; row < comparisons[comparison].rows.size(); ++row) {
            const auto& found = comparisons[comparison].rows[row];
            if (found.timed && found.simulated && std::fabs(found.error) > largest) {
                largest = std::fabs(found.error);
                worst = {comparison, row, true};
            }
        }
    return worst;
}

std::string path_rows(const PathComparison& comparison)
{
    std::string text;
    char line[240];
    std::snprintf(line, sizeof line, "  %-16s %-12s %-20s %13s %13s %9s\n", "path", "from", "to", "OpenSTA (ps)",
                  "ngspice (ps)", "error");
    text += line;
    for (const auto& row : comparison.rows) {
        std::string from = row.path.start + " " + row.path.start_edge;
        std::string to = row.path.pin + " " + row.path.pin_edge;
        char timed[32] = "-", simulated[32] = "-", error[32] = "-";
        if (row.timed)
            std::snprintf(timed, sizeof timed, "%.3f", row.sta * 1e12);
        if (row.simulated)
            std::snprintf(simulated, sizeof simulated, "%.3f", row.spice * 1e12);
        if (row.timed && row.simulated)
            std::snprintf(error, sizeof error, "%+.3f%%", 100 * row.error);
        std::string verdict = !row.timed ? "no OpenSTA arrival" : !row.simulated ? "no ngspice arrival"
                              : row.passed ? "pass" : "miss";
        std::snprintf(line, sizeof line, "  %-16s %-12s %-20s %13s %13s %9s  %s\n", row.path.name.c_str(),
                      from.c_str(), to.c_str(), timed, simulated, error, verdict.c_str());
        text += line;
    }
    return text;
}

}
