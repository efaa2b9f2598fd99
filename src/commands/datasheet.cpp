#include "commands/commands.hpp"

#include <algorithm>
#include <filesystem>
#include <iostream>
#include <sstream>

#include "liberty/template.hpp"
#include "measure/metastability.hpp"
#include "views/datasheet.hpp"
#include "views/plot.hpp"
#include "views/verilog.hpp"

namespace fs = std::filesystem;

namespace settle::commands {

namespace {

std::array<views::LoopEdge, 2> loop_edges(const measure::MetastabilityResult& result)
{
    std::array<views::LoopEdge, 2> out;
    for (int edge : {fit::rising, fit::falling}) {
        auto& e = out[edge];
        e.tau = result.fits[edge].tau;
        e.divergence_tau = result.divergence_tau;
        e.t0 = result.t0[edge];
        e.balance = result.edges[edge].balance;
        e.floor = result.edges[edge].floor.floor;
        e.least_time = 1;
        e.most_time = 0;
        for (const auto& point : result.sweep)
            if (point.edge == edge) {
                e.least_time = std::min(e.least_time, point.time);
                e.most_time = std::max(e.most_time, point.time);
            }
    }
    return out;
}

// "pass_fail PIN RELATED TYPE EDGE VALUE ps ..." lines of the characteriser
std::vector<views::PassFail> pass_fail_of(const std::string& text, const std::string& source)
{
    std::vector<views::PassFail> out;
    std::istringstream in(text);
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        if (line.rfind("pass_fail ", 0) != 0)
            continue;
        std::istringstream words(line);
        std::string key, unit;
        views::PassFail p;
        if (!(words >> key >> p.pin >> p.related >> p.type >> p.edge >> p.value >> unit) || unit != "ps")
            throw std::runtime_error(source + ":" + std::to_string(number) + ": garbled pass_fail line");
        p.value *= 1e-12;
        out.push_back(p);
    }
    return out;
}

const views::SpecifyPath& path_from(const views::Specify& specify, const std::string& from, const std::string& cell)
{
    for (const auto& path : specify.paths)
        if (path.from == from && !path.one_value)
            return path;
    throw std::runtime_error(cell + ": no delay arc from " + from + " in the written library");
}

}

int datasheet_command(const std::vector<std::string>& args)
{
    po::options_description options("settle datasheet");
    options.add_options()("help", "this text")
        ("meta", po::value<std::string>()->required(), "the cell's .meta file, with its metastability lines")
        ("slave-meta", po::value<std::string>(), "the .meta file of the slave loop of a flip-flop")
        ("liberty", po::value<std::string>()->required(), "the written Liberty that holds the cell")
        ("template", po::value<std::string>()->required(), "template Liberty (the kit's, for the corner)")
        ("function", po::value<std::string>()->required(), "the .function file from settle recognise")
        ("cell", po::value<std::string>()->required(), "cell name")
        ("corner", po::value<std::string>()->required(), "corner name, e.g. tt_025C_1v80")
        ("load", po::value<double>(), "the user's load in library units, else the middle of the delay table's index")
        ("clocks", po::value<std::string>()->default_value("100e6 200e6 500e6"), "clock rates, Hz")
        ("duty", po::value<double>()->default_value(50), "the clock's high time, percent of its period")
        ("data-ratio", po::value<double>()->default_value(0.1), "data rate over clock rate")
        ("run", po::value<std::string>()->required(), "the run that made the figures, for the page and plots")
        ("gnuplot", po::value<std::string>()->default_value("gnuplot"), "the gnuplot command")
        ("output", po::value<std::string>()->required(), "the folder of the page and its figures");
    auto values = parse(args, options);

    std::string cell = values["cell"].as<std::string>();
    std::string meta_path = values["meta"].as<std::string>();
    std::string meta_text = read_text(meta_path);
    auto master = measure::read_metastability(meta_text, meta_path);
    measure::judge(master);
    auto function = read_function(values["function"].as<std::string>(), cell);
    std::string liberty_path = values["liberty"].as<std::string>();
    auto library = liberty::parse(read_text(liberty_path), liberty_path);
    auto kit = liberty::Template::read(values["template"].as<std::string>());
    double time_unit = liberty::parse_time_unit(library.attribute("time_unit")->text());
    double capacitance_unit = liberty::parse_capacitance_unit(*library.attribute("capacitive_load_unit"));

    views::DatasheetInput input;
    input.cell = cell;
    input.corner = values["corner"].as<std::string>();
    input.run = values["run"].as<std::string>();
    input.flip_flop = function.group == recognise::Group::ff;
    input.master = loop_edges(master);
    if (values.count("slave-meta")) {
        if (!input.flip_flop)
            throw Usage("--slave-meta: " + cell + " is no flip-flop and has no slave loop");
        std::string path = values["slave-meta"].as<std::string>();
        auto slave = measure::read_metastability(read_text(path), path);
        measure::judge(slave);
        if (slave.passed()) {
            input.slave = loop_edges(slave);
        } else {
            std::vector<std::string> misses;
            if (!slave.residuals_pass)
                misses.push_back("the fit's residuals");
            if (!slave.offsets_check.pass)
                misses.push_back("the unseen offsets");
            if (!slave.widths_check.pass)
                misses.push_back("the window widths");
            if (!slave.taus_pass)
                misses.push_back("the divergence tau");
            if (!slave.load_pass)
                misses.push_back("the load check");
            if (!slave.repeat_check.pass)
                misses.push_back("the repeat");
            if (!slave.second_check.pass)
                misses.push_back("the second balance");
            if (!slave.output_check.pass)
                misses.push_back("the output timing");
            for (std::size_t k = 0; k < misses.size(); ++k)
                input.slave_misses += (k == 0 ? "" : k + 1 == misses.size() ? " and " : ", ") + misses[k];
        }
    }
    input.in_liberty = master.passed();
    input.envelope_tau = master.envelope.tau;
    input.envelope_t0 = master.envelope.t0;
    input.envelope_tau_edge = master.envelope.tau_edge;
    input.envelope_t0_edge = master.envelope.t0_edge;
    input.sweep_load = master.conditions.load;
    input.clock_slew = master.conditions.related_slew;
    input.data_slew = master.conditions.constrained_slew;
    input.pass_fail = pass_fail_of(meta_text, meta_path);

    // the delays and setup at the template's middle slews and the user's load
    double load = values.count("load") ? values["load"].as<double>() : -1;
    if (values.count("load") && !(load > 0))
        throw Usage("--load must be positive");
    auto specify = views::specify_of(library, kit, function, load);
    input.user_load = specify.load * capacitance_unit;
    const auto& data = master.stimulus.data.empty() ? function.inputs.back() : master.stimulus.data;
    auto stimulus = measure::loop_stimulus(function);
    const auto& path = path_from(specify, function.clock, cell);
    if (input.flip_flop) {
        // a rising D leaves Q rising
        input.output_delay = {path.rise * time_unit, path.fall * time_unit};
    } else {
        // the output stage at the sweep's load, moved by the enable arc's change of delay to the user's load
        auto at_sweep = views::specify_of(library, kit, function, master.conditions.load / capacitance_unit);
        const auto& sweep_path = path_from(at_sweep, function.clock, cell);
        bool rises[2] = {stimulus.early_high[fit::rising], stimulus.early_high[fit::falling]};
        for (int edge : {fit::rising, fit::falling}) {
            double user = rises[edge] ? path.rise : path.fall, sweep = rises[edge] ? sweep_path.rise : sweep_path.fall;
            input.output_delay[edge] = master.edges[edge].output_stage + (user - sweep) * time_unit;
        }
    }
    for (const auto& check : specify.checks)
        if (check.kind == "$setuphold" && check.data == data)
            input.setup[check.data_edge == "posedge" ? fit::rising : fit::falling] = check.first * time_unit;

    // clocks
    std::vector<double> clocks = number_list(values["clocks"].as<std::string>(), "--clocks");
    double duty = values["duty"].as<double>(), ratio = values["data-ratio"].as<double>();
    if (!(duty > 0 && duty < 100))
        throw Usage("--duty must lie between 0 and 100%");
    if (!(ratio > 0))
        throw Usage("--data-ratio must be positive");
    for (double clock : clocks)
        input.clocks.push_back({clock, duty / 100, clock * ratio});

    // figures
    std::string folder = values["output"].as<std::string>();
    std::string gnuplot = values["gnuplot"].as<std::string>();
    views::FitPlot fit_plot;
    fit_plot.title = cell + " at " + input.corner + ", resolution time of the closing loop";
    fit_plot.fits = master.fits;
    for (const auto& point : master.sweep)
        fit_plot.points.push_back({point.edge, point.side, point.distance, point.time, false});
    for (const auto& point : master.unseen)
        if (std::isfinite(point.time))
            fit_plot.points.push_back({point.edge, point.side, point.distance, point.time, true});
    input.figures.push_back(views::plot_fit(fit_plot, folder, cell + "." + input.corner + ".fit", input.run, gnuplot));
    for (const auto& figure : views::plot_tables(library, cell, folder, input.run, gnuplot))
        input.figures.push_back(figure);

    std::string page = (fs::path(folder) / (cell + "." + input.corner + ".rst")).string();
    write_atomically(page, views::datasheet_text(input));
    std::cout << cell << ": datasheet " << page << " with " << input.figures.size() << " figures\n";
    return 0;
}

}
