#include "commands/commands.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>

#include "liberty/template.hpp"
#include "liberty/write_table.hpp"
#include "measure/arcs.hpp"
#include "measure/bench.hpp"
#include "measure/constraints.hpp"
#include "measure/library.hpp"
#include "measure/nldm.hpp"
#include "measure/sessions.hpp"
#include "measure/circuit.hpp"
#include "netlist/netlist.hpp"
#include "recognise/function.hpp"
#include "recognise/storage.hpp"
#include "spice/pool.hpp"
#include "spice/progress.hpp"
#include "spice/session.hpp"

#include <sys/resource.h>

namespace fs = std::filesystem;

namespace settle::commands {

namespace {

// primary supplies are on device channels, wells only on bulks
std::vector<measure::PgPin> pg_pins(const netlist::Subckt& cell, const recognise::Function& function)
{
    std::set<std::string> channel;
    for (const auto& device : cell.devices)
        if ((device.kind == netlist::Kind::nmos || device.kind == netlist::Kind::pmos) && device.nodes.size() >= 3) {
            channel.insert(device.nodes[0]);
            channel.insert(device.nodes[2]);
        }
    std::vector<measure::PgPin> out;
    for (const auto& port : cell.ports) {
        bool high = std::count(function.power.begin(), function.power.end(), port) > 0;
        bool low = std::count(function.ground.begin(), function.ground.end(), port) > 0;
        if (!high && !low)
            continue;
        bool primary = channel.count(port) > 0;
        out.push_back({port, high ? (primary ? "primary_power" : "nwell") : (primary ? "primary_ground" : "pwell")});
    }
    return out;
}

// processor seconds of every finished ngspice run so far
double child_seconds()
{
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec)
           + 1e-6 * static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

// the constraint tables of cell in an earlier Liberty, in seconds, in the order of constraints; a constraint the
// file lacks gets an empty table
std::vector<liberty::Table> seed_tables(const std::string& path, const std::string& cell,
                                        const std::vector<measure::Constraint>& constraints)
{
    auto library = liberty::read(path);
    const liberty::Group* group = library.group("cell", cell);
    if (!group)
        throw std::runtime_error(path + ": no cell " + cell + " to seed the constraints from");
    const liberty::Attribute* unit = library.attribute("time_unit");
    if (!unit)
        throw std::runtime_error(path + ": no time_unit");
    double time = liberty::parse_time_unit(unit->text());

    std::vector<liberty::Table> out(constraints.size());
    for (std::size_t c = 0; c < constraints.size(); ++c) {
        const auto& constraint = constraints[c];
        const liberty::Group* pin = group->group("pin", constraint.pin);
        if (!pin)
            continue;
        for (const auto* timing : pin->groups_of("timing")) {
            const liberty::Attribute* related = timing->attribute("related_pin");
            const liberty::Attribute* type = timing->attribute("timing_type");
            if (!related || !type || related->text() != constraint.related_pin || type->text() != constraint.timing_type)
                continue;
            const liberty::Group* table = timing->group(constraint.rise ? "rise_constraint" : "fall_constraint");
            if (!table)
                continue;
            out[c] = liberty::table_of(*table);
            for (auto* axis : {&out[c].index_1, &out[c].index_2, &out[c].values})
                for (auto& value : *axis)
                    value *= time;
        }
        // a table left out of the earlier file has nothing to seed it, and a run that quietly went unseeded
        // would cost what the seeding is there to save
        if (out[c].values.empty())
            throw std::runtime_error(path + ": " + cell + " has no " + constraint.name() + " table to seed from");
    }
    return out;
}

std::string picoseconds(double seconds) { return liberty::format_number(std::round(seconds * 1e15) / 1e3); }

}

int characterise_command(const std::vector<std::string>& args)
{
    po::options_description options("settle characterise");
    options.add_options()("help", "this text")
        ("liberty", po::value<std::string>()->required(), "template Liberty (the kit's, for the corner)")
        ("spice", po::value<std::string>()->required(), "the cell's netlist, simulated as it is")
        ("cell", po::value<std::string>()->required(), "cell name")
        ("function", po::value<std::string>()->required(), "the .function file from settle recognise")
        ("corner", po::value<std::string>()->required(), "corner name, e.g. tt_025C_1v80")
        ("kit", po::value<std::string>()->default_value("sky130hd"), "process kit")
        ("include", po::value<std::vector<std::string>>()->default_value({}, ""), "more SPICE files to include")
        ("lef", po::value<std::string>()->required(), "LEF with the cell's SIZE")
        ("slew-times", po::value<std::string>(), "input slews in library time units, replacing the template's")
        ("output-loads", po::value<std::string>(), "loads in library capacitance units, replacing the template's")
        ("output", po::value<std::string>()->required(), "the Liberty file to write")
        ("meta", po::value<std::string>(), "the .meta file to write (default: beside the output)")
        ("runs", po::value<std::string>()->default_value("build/runs"), "run folders go below this")
        ("jobs", po::value<int>()->default_value(0), "ngspice workers, 0 for one a core")
        ("ngspice", po::value<std::string>()->default_value("ngspice"), "the simulator command")
        ("library-name", po::value<std::string>(), "name of the written library")
        ("seed-liberty", po::value<std::string>(),
         "an earlier Liberty of the cell whose constraint tables give the grids and centre the first brackets");
    auto values = parse(args, options);
    auto started = std::chrono::steady_clock::now();

    std::string cell = values["cell"].as<std::string>();
    std::string output = values["output"].as<std::string>();
    auto corner = measure::parse_corner(values["corner"].as<std::string>());
    std::string models = measure::kit_models(values["kit"].as<std::string>(), corner.process);
    for (const auto& include : values["include"].as<std::vector<std::string>>())
        if (!fs::exists(include))
            throw std::runtime_error(include + ": file to include not found");

    // template, function, netlist
    std::string template_path = values["liberty"].as<std::string>();
    auto kit = liberty::Template::read(template_path);
    const auto& header = kit.header();
    require_corner(header.voltage, header.temperature, corner, template_path + ": the template");
    auto cell_template = kit.cell(cell);

    std::string function_path = values["function"].as<std::string>();
    auto function = read_function(function_path, cell);
    std::string reason = measure::compare_with_template(function, kit.cell_group(cell));
    if (!reason.empty())
        throw std::runtime_error(cell + ": the recognised function disagrees with " + template_path + ": " + reason);

    std::string spice_path = fs::absolute(values["spice"].as<std::string>()).string();
    auto netlist = netlist::read(spice_path);
    const auto& subckt = netlist.cell(cell);
    reason = recognise::compare(recognise::recognise(subckt), function);
    if (!reason.empty())
        throw std::runtime_error(spice_path + ": the netlist's own function disagrees with " + function_path + ": "
                                 + reason);
    auto bench = measure::cell_bench(function, subckt, spice_path, corner, models, header.thresholds);
    for (const auto& include : values["include"].as<std::vector<std::string>>())
        bench.includes.push_back(fs::absolute(include).string());
    set_pool(bench, values);

    // one circuit for every table, loaded once a worker
    auto arcs = measure::delay_arcs(function);
    auto pins = measure::capacitance_stimuli(function);
    auto constraints = measure::constraints_of(function);
    measure::open_sessions(bench, subckt, function, constraints);

    // arcs on the template's grids
    measure::CellResult result;
    result.cell = cell;
    result.area = liberty::lef_area(values["lef"].as<std::string>(), cell);
    result.pg_pins = pg_pins(subckt, function);
    result.function = function;
    result.internal_node = measure::internal_node(kit.cell_group(cell));

    double time = header.time_unit, capacitance = header.capacitance_unit;
    std::vector<measure::Axes> axes;
    double first_slew = 0, first_load = 0;
    for (const auto& arc : arcs) {
        const auto& grid = cell_template.grid(arc.pin, arc.related_pin, arc.timing_type,
                                              arc.rises() ? "cell_rise" : "cell_fall");
        std::vector<double> slews = grid.index_1, loads = grid.index_2;
        if (values.count("slew-times"))
            slews = number_list(values["slew-times"].as<std::string>(), "--slew-times");
        if (values.count("output-loads"))
            loads = number_list(values["output-loads"].as<std::string>(), "--output-loads");
        for (auto& slew : slews)
            slew *= time;
        for (auto& load : loads)
            load *= capacitance;
        result.templates[arc.pin + "/" + arc.related_pin + "/" + arc.timing_type] = grid.template_name;
        first_slew = *std::min_element(slews.begin(), slews.end());
        first_load = *std::min_element(loads.begin(), loads.end());
        axes.push_back({slews, loads});
    }
    auto progress = spice::progress_on_stderr(cell);
    bench.pool.progress = progress.get();
    auto processor = [&] { return child_seconds() + bench.sessions->cpu_seconds(); };
    double cpu = processor();
    std::map<std::string, double> cpu_seconds;
    if (progress)
        progress->begin("delay tables", 0, "points");
    auto measured = measure::measure_tables(bench, arcs, axes, measure::RefineLimits{});
    result.arcs = measured;
    cpu_seconds["tables"] = processor() - cpu;
    cpu = processor();
    if (progress)
        progress->begin("capacitance", 0, "points");
    result.capacitance = measure::measure_capacitance(bench, pins, first_slew, first_load);
    cpu_seconds["capacitance"] = processor() - cpu;

    // constraints on the template's grids, at the smallest load
    std::vector<measure::ConstraintAxes> constraint_axes;
    for (const auto& constraint : constraints) {
        const auto& grid = cell_template.grid(constraint.pin, constraint.related_pin, constraint.timing_type,
                                              constraint.rise ? "rise_constraint" : "fall_constraint");
        measure::ConstraintAxes axis;
        for (double slew : grid.index_1)
            axis.related.push_back(slew * time);
        for (double slew : grid.index_2)
            axis.constrained.push_back(slew * time);
        if (constraint.pulse != axis.constrained.empty())
            throw std::runtime_error(template_path + ": the " + constraint.name() + " table of " + cell
                                     + (constraint.pulse ? " has two variables" : " has one variable"));
        result.templates[constraint.pin + "/" + constraint.related_pin + "/" + constraint.timing_type] =
            grid.template_name;
        constraint_axes.push_back(axis);
    }
    cpu = processor();
    std::vector<liberty::Table> seeds;
    if (values.count("seed-liberty"))
        seeds = seed_tables(values["seed-liberty"].as<std::string>(), cell, constraints);
    if (progress)
        progress->begin("constraints", 0, "tasks");
    result.constraints = measure::measure_constraints(bench, function, constraints, constraint_axes, first_load,
                                                      measure::ConstraintLimits{}, seeds);
    cpu_seconds["constraints"] = processor() - cpu;
    progress.reset();

    // report
    std::ostringstream meta;
    meta << "cell " << cell << "\ncorner " << corner.name << "\nnetlist " << values["spice"].as<std::string>() << "\n";
    int runs = 0;
    bool passed = true;
    for (const auto& tables : measured) {
        const auto& arc = tables.arc;
        std::string name = arc.related_pin + " " + arc.pin + " " + arc.timing_type;
        const auto& grid = arc.rises() ? tables.cell_rise : tables.cell_fall;
        meta << "arc " << name << " grid " << grid.index_1.size() << "x" << grid.index_2.size() << " rounds "
             << tables.rounds << " runs " << tables.runs << " worst_between " << liberty::format_number(tables.worst_miss)
             << " " << (tables.passed ? "pass" : "miss") << " (" << tables.worst_where << ")\n";

        // the side state that set each entry, row by row
        for (std::size_t k = 0; k < arc.stimuli.size(); ++k)
            meta << "state " << name << " " << k << " rise " << (arc.stimuli[k].rise_slot ? arc.stimuli[k].rise_state : "-")
                 << " fall " << (arc.stimuli[k].fall_slot ? arc.stimuli[k].fall_state : "-") << "\n";
        for (int table = 0; table < 4; ++table) {
            if (tables.states[table].empty())
                continue;
            meta << "slowest " << name << " " << measure::table_names[table];
            for (std::size_t state : tables.states[table])
                meta << " " << state;
            meta << "\n";
        }
        if (!tables.error.empty())
            meta << "arc_error " << name << ": " << tables.error << "\n";
        runs += tables.runs;
        passed = passed && tables.passed;
    }
    for (const auto& c : result.capacitance) {
        if (!c.error.empty()) {
            meta << "capacitance_error " << c.pin << ": " << c.error << "\n";
            passed = false;
        } else {
            meta << "capacitance " << c.pin << " rise " << liberty::format_number(c.rise / capacitance) << " fall "
                 << liberty::format_number(c.fall / capacitance) << "\n";
        }
        runs += c.runs;
    }
    meta << "constraints " << result.constraints.size() << "\n";
    for (const auto& table : result.constraints) {
        const auto& constraint = table.constraint;
        std::string name = constraint.name();
        meta << "constraint " << name << " grid " << table.values.index_1.size() << "x"
             << std::max<std::size_t>(1, table.values.index_2.size()) << " rounds " << table.rounds << " runs "
             << table.runs << " checked " << table.checked << " "
             << (!table.error.empty() ? "void" : table.passed ? "pass" : "miss") << "\n";
        if (!table.error.empty())
            meta << "constraint_error " << name << ": " << table.error << "\n";
        for (std::size_t k = 0; k < constraint.states.size(); ++k)
            meta << "constraint_state " << name << " " << k << " " << constraint.states[k].state << " "
                 << measure::criterion_name(constraint.states[k].criterion) << "\n";
        if (!table.error.empty()) {
            runs += table.runs;
            continue;
        }
        meta << "largest " << name;
        for (std::size_t state : table.states)
            meta << " " << state;
        meta << "\n";
        if (std::count(table.clamped.begin(), table.clamped.end(), true) > 0) {
            meta << "narrowest_pulse " << name;
            for (bool clamped : table.clamped)
                meta << " " << (clamped ? 1 : 0);
            meta << "\n";
        }
        meta << "pass_fail " << name << " " << picoseconds(table.pass_fail) << " ps in state "
             << table.pass_fail_state << " at related " << picoseconds(table.pass_fail_related) << " ps, constrained "
             << picoseconds(table.pass_fail_constrained) << " ps\n";
        for (const auto& miss : table.misses)
            meta << "check_miss " << name << " round " << miss.round << " at related "
                 << picoseconds(miss.related_slew) << " ps, constrained " << picoseconds(miss.constrained_slew)
                 << " ps: table " << picoseconds(miss.table) << " ps, direct " << picoseconds(miss.direct) << " ps\n";
        runs += table.runs;
    }
    for (const auto& [stage, value] : cpu_seconds)
        meta << "cpu_seconds " << stage << " " << liberty::format_number(std::round(value)) << "\n";
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    meta << "runs " << runs << "\nwall_seconds " << liberty::format_number(std::round(seconds)) << "\n";
    std::string meta_path = values.count("meta") ? values["meta"].as<std::string>()
                                                 : fs::path(output).replace_extension(".meta").string();
    write_atomically(meta_path, meta.str());

    if (!passed) {
        for (const auto& tables : measured)
            if (!tables.error.empty())
                std::cerr << cell << ": the tables of " << tables.arc.related_pin << " to " << tables.arc.pin
                          << " are void: " << tables.error << "\n";
            else if (!tables.passed)
                std::cerr << cell << ": " << tables.arc.related_pin << " to " << tables.arc.pin
                          << " still misses between grid points after " << tables.rounds << " rounds, worst "
                          << liberty::format_number(tables.worst_miss) << " of the bound at " << tables.worst_where
                          << "\n";
        for (const auto& c : result.capacitance)
            if (!c.error.empty())
                std::cerr << cell << ": the capacitance of " << c.pin << " is void: " << c.error << "\n";
        std::cerr << cell << ": no Liberty written, see " << meta_path << "\n";
        return 3;
    }

    std::string name = values.count("library-name") ? values["library-name"].as<std::string>()
                                                    : "settle_" + header.name;
    for (const auto& table : result.constraints)
        if (!table.error.empty())
            std::cerr << cell << ": " << table.constraint.name() << " is void and left out of the library: "
                      << table.error << "\n";
        else if (!table.passed)
            std::cerr << cell << ": " << table.constraint.name() << " still misses the own check after " << table.rounds
                      << " rounds and is left out of the library, see " << meta_path << "\n";
    write_atomically(output, liberty_text(measure::cell_library(header, result, name)));
    std::cout << cell << " at " << corner.name << ": " << runs << " runs, " << liberty::format_number(std::round(seconds))
              << " s, written to " << output << "\n";
    return 0;
}

}
