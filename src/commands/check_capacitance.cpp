#include "commands/commands.hpp"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "liberty/template.hpp"
#include "measure/arcs.hpp"
#include "measure/bench.hpp"
#include "measure/pin_rc.hpp"
#include "netlist/netlist.hpp"
#include "recognise/function.hpp"
#include "spice/progress.hpp"

namespace fs = std::filesystem;

namespace settle::commands {

int check_capacitance_command(const std::vector<std::string>& args)
{
    po::options_description options("settle check-capacitance");
    options.add_options()("help", "this text")
        ("liberty", po::value<std::string>()->required(), "the written Liberty of the cell")
        ("template", po::value<std::string>()->required(), "template Liberty (the kit's, for the corner)")
        ("spice", po::value<std::string>()->required(), "the cell's netlist, simulated as it is")
        ("cell", po::value<std::string>()->required(), "cell name")
        ("function", po::value<std::string>()->required(), "the .function file from settle recognise")
        ("corner", po::value<std::string>()->required(), "corner name, e.g. tt_025C_1v80")
        ("kit", po::value<std::string>()->default_value("sky130hd"), "process kit")
        ("report", po::value<std::string>()->required(), "the report file to write")
        ("runs", po::value<std::string>()->default_value("build/runs/check_capacitance"), "run folders go below this")
        ("jobs", po::value<int>()->default_value(0), "ngspice workers, 0 for one a core")
        ("ngspice", po::value<std::string>()->default_value("ngspice"), "the simulator command");
    auto values = parse(args, options);
    auto started = std::chrono::steady_clock::now();

    std::string cell = values["cell"].as<std::string>();
    auto progress = spice::progress_on_stderr(cell);
    auto corner = measure::parse_corner(values["corner"].as<std::string>());
    std::string models = measure::kit_models(values["kit"].as<std::string>(), corner.process);

    // template, written library, function, netlist
    std::string template_path = values["template"].as<std::string>();
    auto kit = liberty::Template::read(template_path);
    const auto& header = kit.header();
    require_corner(header.voltage, header.temperature, corner, template_path + ": the template");
    std::string liberty_path = values["liberty"].as<std::string>();
    auto written = liberty::read(liberty_path);
    auto written_header = liberty::header_of(written, liberty_path);
    require_corner(written_header.voltage, written_header.temperature, corner, liberty_path + ": the written library");

    std::string function_path = values["function"].as<std::string>();
    auto function = read_function(function_path, cell);

    std::string spice_path = fs::absolute(values["spice"].as<std::string>()).string();
    auto netlist = netlist::read(spice_path);
    auto bench = measure::cell_bench(function, netlist.cell(cell), spice_path, corner, models, header.thresholds);
    set_pool(bench, values);
    bench.pool.progress = progress.get();

    // second simulation
    measure::PinRcSetup setup;
    auto second = measure::measure_pin_rc(bench, measure::capacitance_stimuli(function), setup);
    progress.reset();
    std::ostringstream report;
    char line[200];
    report << "cell " << cell << "\ncorner " << corner.name << "\nliberty " << liberty_path << "\nnetlist "
           << values["spice"].as<std::string>() << "\n";
    std::snprintf(line, sizeof line, "resistor %g ohm, calibration %g fF, step %g ps, bound %g, sense threshold %g\n",
                  setup.resistor, setup.calibration * 1e15, setup.step * 1e12, measure::capacitance_bound,
                  measure::sense_threshold);
    report << line;
    int runs = 0;
    for (const auto& pin : second) {
        std::snprintf(line, sizeof line, "second %-8s rise %.6f fF (%s) fall %.6f fF (%s)\n", pin.pin.c_str(),
                      pin.rise * 1e15, pin.rise_state.c_str(), pin.fall * 1e15, pin.fall_state.c_str());
        report << line;
        runs += pin.runs;
    }

    // the second values are shown before a missing written value stops the check
    std::cout << report.str() << std::flush;
    auto checks = measure::compare_capacitance(written, cell, second, measure::capacitance_bound, liberty_path);
    std::ostringstream verdicts;
    int misses = 0;
    for (const auto& check : checks) {
        std::snprintf(line, sizeof line, "%-8s %-4s written %.6f fF second %.6f fF ratio %.4f %s\n", check.pin.c_str(),
                      check.edge.c_str(), check.written * 1e15, check.second * 1e15, check.ratio,
                      check.passed ? "pass" : "miss");
        verdicts << line;
        misses += check.passed ? 0 : 1;
    }

    // rise against fall
    auto senses = measure::compare_sense(checks, measure::sense_threshold);
    for (const auto& sense : senses) {
        std::snprintf(line, sizeof line, "%-8s sense written rise/fall %.4f second rise/fall %.4f %s\n",
                      sense.pin.c_str(), sense.written, sense.second,
                      !sense.judged ? "not judged" : sense.passed ? "pass" : "miss");
        verdicts << line;
        misses += sense.passed ? 0 : 1;
    }
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    verdicts << "runs " << runs << "\nwall_seconds " << liberty::format_number(std::round(seconds)) << "\n"
             << (misses ? "MISS " + std::to_string(misses) + " of " + std::to_string(checks.size() + senses.size())
                    : std::string("PASS"))
             << "\n";
    report << verdicts.str();

    write_atomically(values["report"].as<std::string>(), report.str());
    std::cout << verdicts.str();
    return misses ? 3 : 0;
}

}
