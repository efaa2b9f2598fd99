#include "commands/commands.hpp"

#include <cctype>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <set>

#include "views/accuracy.hpp"

namespace fs = std::filesystem;

namespace settle::commands {

int accuracy_command(const std::vector<std::string>& args)
{
    po::options_description options("settle accuracy");
    options.add_options()("help", "this text")
        ("reference", po::value<std::string>()->required(), "the sign-off's comparison with the kit's tables (CSV)")
        ("output", po::value<std::string>()->required(), "folder for the histograms and accuracy.rst")
        ("run", po::value<std::string>()->required(), "the run that made the figures, named in every figure")
        ("gnuplot", po::value<std::string>()->default_value("gnuplot"), "gnuplot program");
    auto values = parse(args, options);

    std::string run = values["run"].as<std::string>();
    if (run.find_first_not_of(" \t") == std::string::npos)
        throw Usage("--run: the text naming the run is empty");
    for (char c : run)
        if (std::iscntrl(static_cast<unsigned char>(c)))
            throw Usage("--run: the text must be one line without control characters");
    std::string reference = values["reference"].as<std::string>();
    std::string folder = values["output"].as<std::string>();
    std::string gnuplot = values["gnuplot"].as<std::string>();

    auto classes = views::arc_classes(views::read_reference(reference));

    // a failed run must not leave an old table behind
    fs::create_directories(folder);
    fs::path table = fs::path(folder) / "accuracy.rst";
    fs::remove(table);

    std::set<std::string> stems;
    for (const auto& arc_class : classes)
        if (!stems.insert(views::file_stem(arc_class)).second)
            throw views::Error(reference + ": two classes share the file name " + views::file_stem(arc_class));

    std::vector<views::Summary> summaries;
    for (const auto& arc_class : classes) {
        auto summary = views::summarise(arc_class);
        summaries.push_back(summary);

        std::string stem = views::file_stem(arc_class);
        write_atomically((fs::path(folder) / (stem + ".dat")).string(), views::data_text(arc_class));
        write_atomically((fs::path(folder) / (stem + ".gp")).string(), views::script_text(arc_class, summary, run));
        views::run_gnuplot(folder, stem + ".gp", stem + ".svg", gnuplot);

        const auto& worst = summary.worst;
        if (arc_class.kind == views::Kind::constraint) {
            char percent[32] = "none";
            if (summary.percent_count)
                std::snprintf(percent, sizeof percent, "%.2f %%", summary.median_pct);
            std::printf("%-28s %-10s count %4zu  median %7.2f ps  90th percentile %7.2f ps  worst %+8.2f ps "
                        "(%s %s %s %s, line %d)  median %s over %zu with |kit| of %g ps or more\n",
                        arc_class.name.c_str(), views::kind_name(arc_class.kind).c_str(), summary.count,
                        summary.median_ps, summary.percentile_90_ps, worst.error_ps(), worst.cell.c_str(),
                        worst.arc.c_str(), worst.table.c_str(), worst.index.c_str(), worst.line, percent,
                        summary.percent_count, views::percent_floor_ps);
            continue;
        }
        std::printf("%-28s %-5s count %4zu  median %6.2f %%  90th percentile %6.2f %%  worst %+7.2f %% "
                    "(%s %s %s, line %d)\n",
                    arc_class.name.c_str(), views::kind_name(arc_class.kind).c_str(), summary.count,
                    summary.median_pct, summary.percentile_90_pct, worst.error_pct(), worst.cell.c_str(),
                    worst.table.c_str(), worst.index.c_str(), worst.line);
    }

    write_atomically(table.string(), views::table_text(classes, summaries, reference, run));
    std::cout << "wrote " << classes.size() << " histograms and " << table.string() << "\n";
    return 0;
}

}
