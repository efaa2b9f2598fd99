#pragma once

#include <array>
#include <string>
#include <vector>

#include "fit/metastability.hpp"
#include "liberty/ast.hpp"

namespace settle::views {

// a resolution point of a plot of the fit: t_r against the distance from the balance, by edge and side
struct FitPoint {
    int edge = fit::rising, side = fit::early;
    double distance = 0, time = 0;
    bool unseen = false;
};

// what a plot of the metastability fit needs: the points, and each edge's fit by its tau and two intercepts
struct FitPlot {
    std::string title;
    std::vector<FitPoint> points;
    std::array<fit::TauFit, 2> fits;
};

// one SVG a table of the cell in the written library (delay, slew and constraint tables, one line a value of
// index_2 against index_1), named CELL.PIN.RELATED.TYPE.TABLE.svg; returns the file names
std::vector<std::string> plot_tables(const liberty::Group& library, const std::string& cell, const std::string& folder,
                                     const std::string& run, const std::string& gnuplot = "gnuplot");

// the fit as an SVG: t_r against the distance on a log axis, both sides of both edges, the fitted lines, and the
// unseen points apart; a plot without points is an Error
std::string plot_fit(const FitPlot& plot, const std::string& folder, const std::string& name, const std::string& run,
                     const std::string& gnuplot = "gnuplot");

}
