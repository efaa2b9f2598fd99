#include "commands/commands.hpp"

#include <cmath>
#include <iostream>

#include "measure/metastability.hpp"
#include "views/plot.hpp"

namespace settle::commands {

int plot_command(const std::vector<std::string>& args)
{
    po::options_description options("settle plot");
    options.add_options()("help", "this text")
        ("liberty", po::value<std::string>()->required(), "the written Liberty that holds the cell")
        ("cell", po::value<std::string>()->required(), "cell name")
        ("meta", po::value<std::string>(), "the cell's .meta file, for a plot of the metastability fit")
        ("run", po::value<std::string>()->required(), "the run that made the figures, for the titles")
        ("gnuplot", po::value<std::string>()->default_value("gnuplot"), "the gnuplot command")
        ("output", po::value<std::string>()->required(), "the folder of the SVG files");
    auto values = parse(args, options);

    std::string cell = values["cell"].as<std::string>();
    std::string liberty_path = values["liberty"].as<std::string>();
    std::string folder = values["output"].as<std::string>();
    std::string run = values["run"].as<std::string>();
    std::string gnuplot = values["gnuplot"].as<std::string>();
    auto library = liberty::parse(read_text(liberty_path), liberty_path);
    auto figures = views::plot_tables(library, cell, folder, run, gnuplot);
    if (values.count("meta")) {
        std::string path = values["meta"].as<std::string>();
        auto result = measure::read_metastability(read_text(path), path);
        measure::judge(result);
        views::FitPlot plot;
        plot.title = cell + ", resolution time of the closing loop";
        plot.fits = result.fits;
        for (const auto& point : result.sweep)
            plot.points.push_back({point.edge, point.side, point.distance, point.time, false});
        for (const auto& point : result.unseen)
            if (std::isfinite(point.time))
                plot.points.push_back({point.edge, point.side, point.distance, point.time, true});
        figures.push_back(views::plot_fit(plot, folder, cell + ".fit", run, gnuplot));
    }
    std::cout << cell << ": " << figures.size() << " figures in " << folder << "\n";
    return 0;
}

}
