#include "commands/commands.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

#include "measure/constraints.hpp"

namespace fs = std::filesystem;

namespace settle::commands {

namespace {

const std::vector<std::string> timing_types{"setup_rising",    "hold_rising",    "setup_falling",  "hold_falling",
                                            "recovery_rising", "removal_rising", "min_pulse_width"};

// picoseconds, as characterise writes them
struct Miss {
    int round = 0;
    double related = 0, constrained = 0;
    double table = 0, direct = 0;

    double error() const { return table - direct; }
};

struct Table {
    std::string file, cell, name, type;
    int line = 0;
    int rounds = 0, checked = 0;
    bool passed = false;
    std::vector<Miss> misses;
};

struct Reading {
    std::vector<Table> tables;
    std::vector<std::string> errors;
};

const std::string constraint_form = "constraint PIN RELATED TYPE EDGE grid ROWSxCOLUMNS rounds N runs N checked N STATUS";
const std::string miss_form =
    "check_miss PIN RELATED TYPE EDGE round N at related R ps, constrained C ps: table T ps, direct D ps";

std::vector<std::string> split(const std::string& text)
{
    std::istringstream in(text);
    std::vector<std::string> words;
    for (std::string word; in >> word;)
        words.push_back(word);
    return words;
}

// the lower-case words of form must stand in their places
bool fits(const std::vector<std::string>& words, const std::string& form)
{
    auto expected = split(form);
    for (std::size_t k = 0; k < expected.size(); ++k)
        if (std::islower(static_cast<unsigned char>(expected[k][0])) && words[k] != expected[k])
            return false;
    return true;
}

bool integer(const std::string& word, int& out)
{
    if (word.empty() || word.size() > 9 || word.find_first_not_of("0123456789") != std::string::npos)
        return false;
    out = std::stoi(word);
    return true;
}

// strtod also takes "nan" and "inf", which characterise never writes
bool number(const std::string& word, double& out)
{
    char* end = nullptr;
    out = std::strtod(word.c_str(), &end);
    return !word.empty() && end == word.c_str() + word.size() && std::isfinite(out);
}

bool grid(const std::string& word, int& rows, int& columns)
{
    auto x = word.find('x');
    return x != std::string::npos && integer(word.substr(0, x), rows) && integer(word.substr(x + 1), columns)
           && rows > 0 && columns > 0;
}

std::string picoseconds(double value, bool sign = false)
{
    char text[32];
    std::snprintf(text, sizeof text, sign ? "%+.3f" : "%.3f", value);
    return text;
}

std::string percent_of_direct(const Miss& miss)
{
    if (miss.direct == 0)
        return "-";
    char text[32];
    std::snprintf(text, sizeof text, "%+.1f%%", 100 * miss.error() / std::fabs(miss.direct));
    return text;
}

std::string where(const Table& table, const Miss& miss)
{
    return table.cell + " " + table.name + " round " + std::to_string(miss.round) + " at related "
           + liberty::format_number(miss.related) + " ps, constrained " + liberty::format_number(miss.constrained)
           + " ps";
}

// misses in the table's last round, which decide that it ends miss
std::string last_round(const Table& table)
{
    std::ostringstream out;
    out << table.file << ":" << table.line << ": " << table.name << " of " << table.cell << " ends miss after "
        << table.rounds << " rounds";
    bool any = false;
    for (const auto& miss : table.misses) {
        if (miss.round != table.rounds)
            continue;
        double bound = measure::check_bound(miss.direct * 1e-12, measure::ConstraintLimits{}) * 1e12;
        out << "\n    related " << liberty::format_number(miss.related) << " ps, constrained "
            << liberty::format_number(miss.constrained) << " ps: table " << liberty::format_number(miss.table)
            << " ps, direct " << liberty::format_number(miss.direct) << " ps, error "
            << picoseconds(miss.error(), true) << " ps (" << percent_of_direct(miss) << "), bound "
            << picoseconds(bound) << " ps";
        any = true;
    }
    if (!any)
        out << ", with no check_miss line in round " << table.rounds;
    return out.str();
}

void read_meta(const std::string& path, Reading& reading)
{
    auto fail = [&](int line, const std::string& what) {
        reading.errors.push_back(path + (line > 0 ? ":" + std::to_string(line) : std::string()) + ": " + what);
    };
    std::ifstream in(path);
    if (!fs::is_regular_file(path) || !in) {
        fail(0, "cannot be read");
        return;
    }

    std::vector<Table> tables;
    std::map<std::string, std::size_t> by_name;
    std::string cell = fs::path(path).stem().string();
    bool any_constraint = false;
    int expected = -1;
    std::string text;
    for (int line = 1; std::getline(in, text); ++line) {
        auto words = split(text);
        if (words.empty())
            continue;
        auto at = [&](const std::string& what) { fail(line, what); };

        if (words[0] == "cell") {
            if (words.size() != 2)
                at("a cell line has " + std::to_string(words.size()) + " words, 2 expected");
            else
                cell = words[1];
        } else if (words[0] == "constraints") {
            if (words.size() != 2 || !integer(words[1], expected) || expected < 1)
                at("a constraints line must give the count of the cell's tables");
        } else if (words[0] == "constraint") {
            any_constraint = true;
            if (words.size() != split(constraint_form).size()) {
                at("a constraint line has " + std::to_string(words.size()) + " words, "
                   + std::to_string(split(constraint_form).size()) + " expected");
                continue;
            }
            Table table;
            table.file = path;
            table.line = line;
            table.name = words[1] + " " + words[2] + " " + words[3] + " " + words[4];
            table.type = words[3];
            int rows = 0, columns = 0, runs = 0;
            if (!fits(words, constraint_form))
                at("a constraint line not of the form: " + constraint_form);
            else if (std::find(timing_types.begin(), timing_types.end(), words[3]) == timing_types.end())
                at("unknown timing type \"" + words[3] + "\"");
            else if (words[4] != "rise" && words[4] != "fall")
                at("\"" + words[4] + "\" is neither rise nor fall");
            else if (!grid(words[6], rows, columns))
                at("grid \"" + words[6] + "\" is not ROWSxCOLUMNS");
            else if (!integer(words[8], table.rounds) || !integer(words[10], runs)
                     || !integer(words[12], table.checked))
                at("rounds, runs or checked of " + table.name + " is not a whole number");
            else if (words[13] != "pass" && words[13] != "miss" && words[13] != "void")
                at("status \"" + words[13] + "\" of " + table.name + " is neither pass, miss nor void");
            else if (by_name.count(table.name))
                at("a second constraint line of " + table.name);
            else if (words[13] == "void") {
                at(table.name + " is void, so it has no values to check");
                by_name[table.name] = tables.size();
                tables.push_back(table);
            } else {
                if (table.checked == 0)
                    at(table.name + " was checked at no point (checked 0)");
                table.passed = words[13] == "pass" && table.checked > 0;
                by_name[table.name] = tables.size();
                tables.push_back(table);
            }
        } else if (words[0] == "check_miss") {
            if (words.size() != split(miss_form).size()) {
                at("a check_miss line has " + std::to_string(words.size()) + " words, "
                   + std::to_string(split(miss_form).size()) + " expected");
                continue;
            }
            std::string name = words[1] + " " + words[2] + " " + words[3] + " " + words[4];
            Miss miss;
            auto found = by_name.find(name);
            if (!fits(words, miss_form))
                at("a check_miss line not of the form: " + miss_form);
            else if (!integer(words[6], miss.round))
                at("round \"" + words[6] + "\" is not a whole number");
            else if (!number(words[9], miss.related) || !number(words[12], miss.constrained)
                     || !number(words[15], miss.table) || !number(words[18], miss.direct))
                at("a slew, table or direct value of " + name + " is not a number");
            else if (found == by_name.end())
                at("check_miss of " + name + " with no constraint line of that table before it");
            else {
                auto& table = tables[found->second];
                if (miss.round > table.rounds)
                    at("check_miss of " + name + " in round " + words[6] + ", past the table's "
                       + std::to_string(table.rounds) + " rounds");
                else if (table.passed && miss.round == table.rounds)
                    at("check_miss of " + name + " in its last round, yet the table ends pass");
                else
                    table.misses.push_back(miss);
            }
        }
    }
    if (in.bad()) {
        fail(0, "cannot be read");
        return;
    }

    if (!any_constraint)
        fail(0, "no constraint line");
    else if (expected < 0)
        fail(0, "no constraints line with the count of the cell's tables");
    else if (expected != static_cast<int>(tables.size()))
        fail(0, "the constraints line counts " + std::to_string(expected) + " tables, and " +
                    std::to_string(tables.size()) + " are listed");
    for (auto& table : tables) {
        table.cell = cell;
        if (!table.passed && table.checked > 0)
            reading.errors.push_back(last_round(table));
        reading.tables.push_back(table);
    }
}

std::string report_text(const std::vector<std::string>& files, const Reading& reading, bool with_errors)
{
    std::ostringstream out;
    char line[160];
    out << "constraint tables and their own check, from the cell and constraint and check_miss lines of:\n";
    for (const auto& file : files)
        out << "  " << file << "\n";
    out << "\n";
    std::snprintf(line, sizeof line, "%-16s %6s %6s %7s %6s  %s\n", "timing type", "tables", "passed", "points",
                  "misses", "largest miss, table - direct");
    out << line;

    for (const auto& type : timing_types) {
        int tables = 0, passed = 0, points = 0, misses = 0;
        const Table* worst_table = nullptr;
        const Miss* worst = nullptr;
        for (const auto& table : reading.tables) {
            if (table.type != type)
                continue;
            ++tables;
            passed += table.passed ? 1 : 0;
            points += table.checked;
            for (const auto& miss : table.misses) {
                ++misses;
                if (!worst || std::fabs(miss.error()) > std::fabs(worst->error())) {
                    worst = &miss;
                    worst_table = &table;
                }
            }
        }
        std::string largest = "-";
        if (worst)
            largest = picoseconds(worst->error(), true) + " ps " + percent_of_direct(*worst) + " "
                      + where(*worst_table, *worst);
        std::snprintf(line, sizeof line, "%-16s %6d %6d %7d %6d  ", type.c_str(), tables, passed, points, misses);
        out << line << largest << "\n";
    }

    measure::ConstraintLimits limits;
    out << "\nPoints are check points, each tried in every side state. A passed table's final check points lie "
        << "within max(" << limits.percent << "% of the true constraint, " << limits.seconds * 1e12 << " ps), "
        << "but their exact errors are not measured, because two trials settle each point. Misses are the check "
        << "points that missed in any round, with the error found by bisection.\n";
    if (with_errors && !reading.errors.empty()) {
        out << "\n";
        for (const auto& error : reading.errors)
            out << error << "\n";
    }
    out << (reading.errors.empty() ? "PASS" : "FAIL") << ", " << reading.tables.size()
        << (reading.tables.size() == 1 ? " table" : " tables") << " from " << files.size()
        << (files.size() == 1 ? " file" : " files") << "\n";
    return out.str();
}

}

int check_constraints_command(const std::vector<std::string>& args)
{
    po::options_description options("settle check-constraints");
    options.add_options()("help", "this text")
        ("meta", po::value<std::vector<std::string>>()->multitoken()->required(), "the .meta files of characterise")
        ("report", po::value<std::string>(), "also write the report to this file");
    auto values = parse(args, options);
    auto files = values["meta"].as<std::vector<std::string>>();

    Reading reading;
    for (const auto& file : files)
        read_meta(file, reading);

    if (values.count("report"))
        write_atomically(values["report"].as<std::string>(), report_text(files, reading, true));
    std::cout << report_text(files, reading, false) << std::flush;
    for (const auto& error : reading.errors)
        std::cerr << error << "\n";
    return reading.errors.empty() ? 0 : 1;
}

}
