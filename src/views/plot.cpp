#include "views/plot.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "liberty/template.hpp"
#include "liberty/write_table.hpp"
#include "views/accuracy.hpp"

namespace fs = std::filesystem;

namespace settle::views {

namespace {

// a double-quoted gnuplot string, in which \n breaks the line
std::string titled(const std::string& first, const std::string& second)
{
    std::string out = "\"";
    const std::string* parts[2] = {&first, &second};
    for (int k = 0; k < 2; ++k) {
        for (char c : *parts[k]) {
            if (c == '"' || c == '\\')
                out += '\\';
            out += c;
        }
        if (k == 0)
            out += "\\n";
    }
    return out + "\"";
}

std::string text_of(const liberty::Group& group, const std::string& name)
{
    const auto* attribute = group.attribute(name);
    return attribute ? attribute->text() : "";
}

std::string variable(const liberty::Group& library, const std::string& table, const std::string& key)
{
    const auto* group = library.group("lu_table_template", table);
    return group ? text_of(*group, key) : "";
}

void write_file(const fs::path& path, const std::string& text)
{
    std::ofstream out(path);
    if (!(out << text))
        throw Error(path.string() + ": cannot be written");
}

const char* const terminal = "set terminal svg size 800,600 dynamic font 'sans,11'\n";

}

std::vector<std::string> plot_tables(const liberty::Group& library, const std::string& cell, const std::string& folder,
                                     const std::string& run, const std::string& gnuplot)
{
    const liberty::Group* group = nullptr;
    for (const auto& g : library.groups)
        if (g.type == "cell" && !g.names.empty() && g.names.front() == cell)
            group = &g;
    if (!group)
        throw Error("the written library holds no cell " + cell);
    fs::create_directories(folder);
    double unit = liberty::parse_time_unit(text_of(library, "time_unit")) / 1e-9;

    std::vector<std::string> out;
    for (const auto* pin : group->groups_of("pin"))
        for (const auto* timing : pin->groups_of("timing"))
            for (const auto& table : timing->groups) {
                if (table.attribute("values") == nullptr)
                    continue;
                auto values = liberty::table_of(table);
                std::string template_name = table.names.empty() ? "" : table.names.front();
                std::string base = cell + "." + pin->names.front() + "." + text_of(*timing, "related_pin") + "."
                                   + text_of(*timing, "timing_type") + "." + table.type;

                // one data block a value of index_2
                std::ostringstream data;
                std::size_t columns = std::max<std::size_t>(1, values.index_2.size());
                for (std::size_t j = 0; j < columns; ++j) {
                    for (std::size_t i = 0; i < values.index_1.size(); ++i)
                        data << values.index_1[i] << " " << values.values[i * columns + j] * unit << "\n";
                    data << "\n\n";
                }
                write_file(fs::path(folder) / (base + ".dat"), data.str());

                std::ostringstream script;
                script << terminal << "set output " << gnuplot_string(base + ".svg") << "\n"
                       << "set title " << titled(cell + " " + pin->names.front() + " from " + text_of(*timing, "related_pin")
                                                     + ", " + text_of(*timing, "timing_type") + " " + table.type, run)
                       << " noenhanced\n"
                       << "set xlabel " << gnuplot_string(variable(library, template_name, "variable_1") + " (ns)") << " noenhanced\n"
                       << "set ylabel 'ns'\nset grid\nset key below noenhanced\n"
                       << "plot ";
                for (std::size_t j = 0; j < columns; ++j) {
                    std::string label = values.index_2.empty()
                                            ? "value"
                                            : variable(library, template_name, "variable_2") + " "
                                                  + liberty::format_number(values.index_2[j]);
                    script << (j ? ", " : "") << gnuplot_string(base + ".dat") << " index " << j
                           << " with linespoints title " << gnuplot_string(label);
                }
                script << "\n";
                write_file(fs::path(folder) / (base + ".gp"), script.str());
                run_gnuplot(folder, base + ".gp", base + ".svg", gnuplot);
                fs::remove(fs::path(folder) / (base + ".gp"));
                fs::remove(fs::path(folder) / (base + ".dat"));
                out.push_back(base + ".svg");
            }
    if (out.empty())
        throw Error("cell " + cell + " has no table to plot");
    return out;
}

std::string plot_fit(const FitPlot& plot, const std::string& folder, const std::string& name, const std::string& run,
                     const std::string& gnuplot)
{
    if (plot.points.empty())
        throw Error(name + ": no resolution points to plot");
    fs::create_directories(folder);

    // one block a set: edge, side and whether the fit saw it, then the fitted lines
    std::ostringstream data;
    std::vector<std::string> titles;
    double least = 1, most = 0;
    for (const auto& point : plot.points) {
        least = std::min(least, point.distance);
        most = std::max(most, point.distance);
    }
    for (int edge : {fit::rising, fit::falling})
        for (int side : {fit::early, fit::late})
            for (bool unseen : {false, true}) {
                data << "# " << (edge ? "falling" : "rising") << " " << (side > 0 ? "early" : "late")
                     << (unseen ? " unseen" : " fitted") << "\n";
                for (const auto& point : plot.points)
                    if (point.edge == edge && point.side == side && point.unseen == unseen)
                        data << point.distance << " " << point.time * 1e9 << "\n";
                data << "\n\n";
                titles.push_back(std::string(edge ? "falling D" : "rising D") + ", " + (side > 0 ? "early" : "late")
                                 + (unseen ? ", unseen" : ""));
            }
    for (int edge : {fit::rising, fit::falling})
        for (int side : {fit::early, fit::late}) {
            for (int k = 0; k <= 20; ++k) {
                double distance = most * std::pow(least / most, k / 20.0);
                data << distance << " " << fit::predicted_time(plot.fits[edge], edge, side, distance) * 1e9 << "\n";
            }
            data << "\n\n";
            titles.push_back(std::string(edge ? "falling D" : "rising D") + ", " + (side > 0 ? "early" : "late")
                             + ", fit");
        }
    write_file(fs::path(folder) / (name + ".dat"), data.str());

    std::ostringstream script;
    script << terminal << "set output " << gnuplot_string(name + ".svg") << "\n"
           << "set title " << titled(plot.title, run) << " noenhanced\n"
           << "set logscale x\nset format x '%.0e'\nset xtics rotate by -30\nset xlabel 'distance from the balance (s)'\n"
           << "set ylabel 'resolution time (ns)'\nset grid\nset key below noenhanced\nplot ";
    for (std::size_t k = 0; k < titles.size(); ++k) {
        bool line = k >= 8;
        bool unseen = !line && k % 2 == 1;
        script << (k ? ", " : "") << gnuplot_string(name + ".dat") << " index " << k << " with "
               << (line ? "lines" : "points") << " " << (unseen ? "pointtype 6" : line ? "" : "pointtype 7")
               << " title " << gnuplot_string(titles[k]);
    }
    script << "\n";
    write_file(fs::path(folder) / (name + ".gp"), script.str());
    run_gnuplot(folder, name + ".gp", name + ".svg", gnuplot);
    fs::remove(fs::path(folder) / (name + ".gp"));
    fs::remove(fs::path(folder) / (name + ".dat"));
    return name + ".svg";
}

}
