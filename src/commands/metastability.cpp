#include "commands/commands.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <sstream>

#include "liberty/annotate.hpp"
#include "liberty/template.hpp"
#include "measure/arcs.hpp"
#include "measure/metastability.hpp"
#include "netlist/netlist.hpp"
#include "spice/progress.hpp"

namespace fs = std::filesystem;

namespace settle::commands {

namespace {

// the .meta text without earlier metastability lines
std::string without_metastability(const std::string& text)
{
    std::istringstream in(text);
    std::ostringstream out;
    std::string line;
    while (std::getline(in, line))
        if (line.rfind("metastability_", 0) != 0)
            out << line << "\n";
    return out.str();
}

measure::Bench bench_of(const std::string& path, const std::string& cell, const recognise::Function& function,
                        const measure::Corner& corner, const std::string& models, const liberty::Thresholds& thresholds,
                        const po::variables_map& values, const std::string& folder)
{
    std::string spice_path = fs::absolute(path).string();
    auto netlist = netlist::read(spice_path);
    const auto& subckt = netlist.cell(cell);
    std::string reason = recognise::compare(recognise::recognise(subckt), function);
    if (!reason.empty())
        throw std::runtime_error(spice_path + ": the netlist's own function disagrees with the .function file: "
                                 + reason);
    auto bench = measure::cell_bench(function, subckt, spice_path, corner, models, thresholds);
    bench.pool.run_root =
        (fs::path(values["runs"].as<std::string>()) / corner.name / cell / folder).string();
    bench.pool.workers = values["jobs"].as<int>();
    bench.pool.ngspice = values["ngspice"].as<std::string>();
    fs::remove_all(bench.pool.run_root);
    return bench;
}

}

int metastability_command(const std::vector<std::string>& args)
{
    po::options_description options("settle metastability");
    options.add_options()("help", "this text")
        ("liberty", po::value<std::string>()->required(), "template Liberty (the kit's, for the corner)")
        ("spice", po::value<std::string>()->required(), "the characteriser's netlist of the cell")
        ("reference", po::value<std::string>()->required(), "a netlist extracted afresh, for the playback")
        ("cell", po::value<std::string>()->required(), "cell name")
        ("function", po::value<std::string>()->required(), "the .function file from settle recognise")
        ("corner", po::value<std::string>()->required(), "corner name, e.g. tt_025C_1v80")
        ("kit", po::value<std::string>()->default_value("sky130hd"), "process kit")
        ("meta", po::value<std::string>()->required(), "the cell's .meta file, whose metastability lines are replaced")
        ("loop", po::value<std::string>()->default_value("master"),
         "master, the loop that closes on the sampling edge, or slave, a flip-flop's loop that closes on the other")
        ("annotate", po::value<std::string>(), "the cell's Liberty, given the master's tau and T0 when every gate passes")
        ("slews", po::value<std::string>(), "clock and data slews in library time units, replacing the template's middle ones")
        ("runs", po::value<std::string>()->default_value("build/runs"), "run folders go below this")
        ("jobs", po::value<int>()->default_value(0), "ngspice workers, 0 for one a core")
        ("ngspice", po::value<std::string>()->default_value("ngspice"), "the simulator command");
    auto values = parse(args, options);

    std::string loop = values["loop"].as<std::string>();
    if (loop != "master" && loop != "slave")
        throw Usage("--loop takes master or slave, not " + loop);
    auto role = loop == "slave" ? measure::LoopRole::slave : measure::LoopRole::master;
    if (role == measure::LoopRole::slave && values.count("annotate"))
        throw Usage("--annotate takes the master loop alone, because the Liberty carries the master's envelope");

    std::string cell = values["cell"].as<std::string>();
    auto progress = spice::progress_on_stderr(cell);
    auto corner = measure::parse_corner(values["corner"].as<std::string>());
    std::string models = measure::kit_models(values["kit"].as<std::string>(), corner.process);
    std::string template_path = values["liberty"].as<std::string>();
    auto kit = liberty::Template::read(template_path);
    const auto& header = kit.header();
    require_corner(header.voltage, header.temperature, corner, template_path + ": the template");
    auto cell_template = kit.cell(cell);
    auto function = read_function(values["function"].as<std::string>(), cell);
    // a slave asked of a latch or a clock gate fails here, before any netlist is read
    measure::loop_stimulus(function, role);

    // the slave's lines go to a file of their own, which the first run creates
    std::string meta_path = values["meta"].as<std::string>();
    bool fresh = role == measure::LoopRole::slave && !fs::exists(meta_path);
    std::string meta = fresh ? std::string() : read_text(meta_path);

    std::string suffix = role == measure::LoopRole::slave ? "_slave" : "";
    auto bench = bench_of(values["spice"].as<std::string>(), cell, function, corner, models, header.thresholds, values,
                          "metastability" + suffix);
    auto reference = bench_of(values["reference"].as<std::string>(), cell, function, corner, models,
                              header.thresholds, values, "playback" + suffix);

    // the template's middle slews of the data's setup table at the sampling edge, for either loop, and the smallest
    // and largest loads of the output
    auto stimulus = measure::loop_stimulus(function);
    bool closes_rising = !stimulus.open_level;
    std::string setup = closes_rising ? "setup_rising" : "setup_falling";
    const auto& constraint = cell_template.grid(stimulus.data, function.clock, setup, "rise_constraint");
    if (constraint.index_1.empty() || constraint.index_2.empty())
        throw std::runtime_error(template_path + ": the " + setup + " table of " + stimulus.data + " in " + cell
                                 + " has no two axes");
    measure::LoopConditions conditions;
    conditions.related_slew = constraint.index_1[constraint.index_1.size() / 2] * header.time_unit;
    conditions.constrained_slew = constraint.index_2[constraint.index_2.size() / 2] * header.time_unit;
    if (values.count("slews")) {
        auto slews = number_list(values["slews"].as<std::string>(), "--slews");
        if (slews.size() != 2)
            throw Usage("--slews takes the clock's and the data's slew");
        conditions.related_slew = slews[0] * header.time_unit;
        conditions.constrained_slew = slews[1] * header.time_unit;
    }
    const liberty::Grid* delay = nullptr;
    for (const auto& arc : measure::delay_arcs(function))
        if (arc.pin == stimulus.output && arc.related_pin == function.clock) {
            delay = &cell_template.grid(arc.pin, arc.related_pin, arc.timing_type, arc.rises() ? "cell_rise" : "cell_fall");
            break;
        }
    if (!delay || delay->index_2.empty())
        throw std::runtime_error(template_path + ": no delay table of " + stimulus.output + " from " + function.clock
                                 + " in " + cell);
    conditions.load = *std::min_element(delay->index_2.begin(), delay->index_2.end()) * header.capacitance_unit;
    conditions.largest_load = *std::max_element(delay->index_2.begin(), delay->index_2.end()) * header.capacitance_unit;

    bench.pool.progress = progress.get();
    reference.pool.progress = progress.get();
    auto result = measure::measure_metastability(bench, reference, function, conditions, {}, role);
    progress.reset();
    write_atomically(meta_path, without_metastability(meta) + measure::metastability_lines(result));

    auto ps = [](double seconds) {
        return std::isfinite(seconds) ? liberty::format_number(seconds * 1e12) + " ps" : std::string("none");
    };
    std::cout << cell << " metastability of the " << loop << " loop: tau " << ps(result.fits[fit::rising].tau)
              << " rising and " << ps(result.fits[fit::falling].tau) << " falling, divergence " << ps(result.divergence_tau) << ", T0 "
              << ps(result.t0[fit::rising]) << " rising and " << ps(result.t0[fit::falling]) << " falling, "
              << result.runs << " runs, "
              << (result.gates_pass() ? "every gate passes" : "a gate misses")
              << (result.residuals_pass ? "" : ", the fit's residuals exceed 1.5 ps") << "\n";
    if (!values.count("annotate"))
        return 0;
    std::string lib_path = values["annotate"].as<std::string>();
    if (!result.passed()) {
        std::cerr << cell << ": the metastability of its loop misses a check and is left out of " << lib_path << ", see "
                  << meta_path << "\n";
        write_atomically(lib_path, liberty::withdraw_metastability(read_text(lib_path), cell, lib_path));
        return 0;
    }
    write_atomically(lib_path, liberty::annotate_metastability(read_text(lib_path), cell, result.envelope.tau,
                                                               result.envelope.t0, lib_path));
    return 0;
}

}
