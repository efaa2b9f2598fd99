#include "commands/commands.hpp"

#include <algorithm>
#include <cctype>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <set>
#include <sstream>

#include "liberty/template.hpp"
#include "measure/bench.hpp"
#include "netlist/gate_verilog.hpp"
#include "netlist/netlist.hpp"
#include "spice/pool.hpp"
#include "views/paths.hpp"
#include "views/sdf.hpp"

namespace fs = std::filesystem;

namespace settle::commands {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// the {{KEY}} names of a deck template
std::set<std::string> template_keys(const std::string& text)
{
    std::set<std::string> keys;
    for (auto open = text.find("{{"); open != std::string::npos; open = text.find("{{", open + 2)) {
        auto close = text.find("}}", open + 2);
        if (close == std::string::npos)
            break;
        keys.insert(text.substr(open + 2, close - open - 2));
    }
    return keys;
}

// the deck's node of a supply port, from the voltage of its pg_pin
std::string supply_node(const liberty::Group& library, const liberty::Group& cell, const std::string& port,
                        double vdd)
{
    const auto* pg = cell.group("pg_pin", port);
    const auto* name = pg ? pg->attribute("voltage_name") : nullptr;
    if (!name)
        throw std::runtime_error(cell.names.front() + ": port " + port + " is neither a pin nor a pg_pin with a "
                                 "voltage_name in the written library");
    for (const auto& attribute : library.attributes)
        if (attribute.name == "voltage_map" && attribute.values.size() == 2
            && liberty::unquote(attribute.values[0]) == name->text()) {
            double voltage = std::strtod(attribute.values[1].c_str(), nullptr);
            if (std::fabs(voltage - vdd) < 1e-9)
                return "vpwr";
            if (std::fabs(voltage) < 1e-9)
                return "vgnd";
        }
    throw std::runtime_error(cell.names.front() + ": supply " + port + " is at neither " + liberty::format_number(vdd)
                             + " V nor 0 V in the written library's voltage_map");
}

// every instance of the netlist is placed once in the deck, its nodes in the subcircuit's port order
void check_instances(const std::string& deck, const std::string& source, const netlist::GateDesign& design,
                     const std::map<std::string, netlist::Subckt>& subckts, const liberty::Group& library, double vdd)
{
    std::map<std::string, std::vector<std::string>> placed;
    std::istringstream lines(deck);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream in(lower(line));
        std::vector<std::string> words;
        for (std::string word; in >> word;)
            words.push_back(word);
        if (words.empty() || words[0][0] != 'x')
            continue;
        if (!placed.emplace(words[0].substr(1), std::vector<std::string>(words.begin() + 1, words.end())).second)
            throw std::runtime_error(source + ": instance " + words[0] + " is placed twice");
    }
    for (const auto& instance : design.instances) {
        const auto& subckt = subckts.at(instance.cell);
        const liberty::Group* cell = library.group("cell", instance.cell);
        if (!cell)
            throw std::runtime_error("the written library holds no cell " + instance.cell);
        std::vector<std::string> expected;
        for (const auto& port : subckt.ports) {
            auto pin = std::find_if(instance.pins.begin(), instance.pins.end(),
                                    [&](const auto& connection) { return connection.first == port; });
            expected.push_back(pin != instance.pins.end() ? lower(pin->second)
                                                          : supply_node(library, *cell, port, vdd));
        }
        expected.push_back(lower(instance.cell));
        auto found = placed.find(lower(instance.name));
        if (found == placed.end())
            throw std::runtime_error(source + ": no instance x" + instance.name);
        if (found->second != expected) {
            std::string nodes;
            for (const auto& node : expected)
                nodes += " " + node;
            throw std::runtime_error(source + ": x" + instance.name + " is not placed as the netlist connects it, x"
                                     + lower(instance.name) + nodes);
        }
        placed.erase(found);
    }
    if (!placed.empty())
        throw std::runtime_error(source + ": instance x" + placed.begin()->first + " is not in the netlist");
}

struct Circuit {
    std::string stem, design, sta_log;
    views::PathList list;
    views::StaArrivals sta;
};

}

int check_paths_command(const std::vector<std::string>& args)
{
    po::options_description options("settle check-paths");
    options.add_options()("help", "this text")
        ("liberty", po::value<std::string>()->required(), "the merged Liberty that the SDF was written from")
        ("corner", po::value<std::string>()->required(), "corner name, e.g. tt_025C_1v80")
        ("kit", po::value<std::string>()->default_value("sky130hd"), "process kit")
        ("netlists", po::value<std::string>()->required(), "folder of the cells' netlists, CELL.spice")
        ("case", po::value<std::vector<std::string>>()->required()->composing(),
         "a circuit's files without their endings: .v, .conditions, .paths and the deck template .sp")
        ("sta", po::value<std::vector<std::string>>()->required()->composing(),
         "the log of sta/synchroniser.tcl for each --case, in the same order")
        ("report", po::value<std::string>()->required(), "the report file to write")
        ("runs", po::value<std::string>()->default_value("build/runs/check_paths"), "run folders go below this")
        ("jobs", po::value<int>()->default_value(0), "ngspice workers, 0 for one a core")
        ("ngspice", po::value<std::string>()->default_value("ngspice"), "the simulator command");
    auto values = parse(args, options);
    auto started = std::chrono::steady_clock::now();

    auto corner = measure::parse_corner(values["corner"].as<std::string>());
    std::string models = measure::kit_models(values["kit"].as<std::string>(), corner.process);
    std::string liberty_path = values["liberty"].as<std::string>();
    auto library = liberty::read(liberty_path);
    auto header = liberty::header_of(library, liberty_path);
    require_corner(header.voltage, header.temperature, corner, liberty_path + ": the written library");
    const auto& thresholds = header.thresholds;
    double vdd = header.voltage;

    auto stems = values["case"].as<std::vector<std::string>>();
    auto logs = values["sta"].as<std::vector<std::string>>();
    if (stems.size() != logs.size())
        throw Usage(std::to_string(stems.size()) + " --case and " + std::to_string(logs.size())
                    + " --sta given, where each case needs its log");

    // decks
    std::vector<Circuit> circuits;
    std::vector<spice::Job> jobs;
    std::set<std::string> job_names;
    for (std::size_t index = 0; index < stems.size(); ++index) {
        Circuit circuit;
        circuit.stem = stems[index];
        circuit.sta_log = logs[index];
        std::string netlist_path = circuit.stem + ".v";
        auto design = netlist::read_gate_verilog(read_text(netlist_path), netlist_path);
        circuit.design = design.name;
        std::string conditions_path = circuit.stem + ".conditions";
        auto conditions = views::read_conditions(read_text(conditions_path), conditions_path);
        circuit.list = views::read_path_list(read_text(circuit.stem + ".paths"), circuit.stem + ".paths");
        circuit.sta = views::read_sta_arrivals(read_text(circuit.sta_log), circuit.sta_log);
        if (circuit.sta.setup_pin != circuit.list.setup)
            throw std::runtime_error(circuit.sta_log + ": the setup slack is of " + circuit.sta.setup_pin + ", and "
                                     + circuit.stem + ".paths names " + circuit.list.setup);
        std::string deck_path = circuit.stem + ".sp";
        std::string text = read_text(deck_path);
        auto keys = template_keys(text);

        std::map<std::string, std::string> fill{
            {"TITLE", "settle check-paths " + design.name + " " + corner.name},
            {"MODELS", models},
            {"TEMPERATURE", spice::number(header.temperature)},
            {"VDD", spice::number(vdd)},
            {"PERIOD", spice::number(circuit.list.period * header.time_unit)},
        };

        // the netlist the library was characterised on, for each cell
        std::map<std::string, netlist::Subckt> subckts;
        std::string includes;
        for (const auto& instance : design.instances) {
            if (subckts.count(instance.cell))
                continue;
            std::string path = fs::absolute(fs::path(values["netlists"].as<std::string>()) / (instance.cell + ".spice"))
                                   .string();
            if (!fs::exists(path))
                throw std::runtime_error(path + ": the netlist of " + instance.cell + " is missing");
            subckts.emplace(instance.cell, netlist::read(path).cell(instance.cell));
            includes += ".include \"" + path + "\"\n";
        }
        fill["NETLISTS"] = includes;
        check_instances(text, deck_path, design, subckts, library, vdd);

        // ramps whose time between the slew thresholds, divided by the derate, is the port's slew
        for (const auto& port : design.inputs) {
            auto slew = conditions.input_slews.find(port);
            if (slew == conditions.input_slews.end())
                throw std::runtime_error(conditions_path + ": no input_slew for port " + port);
            double seconds = slew->second * header.time_unit;
            fill["RISE_" + port] = spice::number(measure::full_ramp(seconds, thresholds.slew_lower_rise,
                                                                    thresholds.slew_upper_rise, thresholds.slew_derate));
            fill["FALL_" + port] = spice::number(measure::full_ramp(seconds, thresholds.slew_lower_fall,
                                                                    thresholds.slew_upper_fall, thresholds.slew_derate));
        }
        for (const auto& [net, capacitance] : conditions.wire_caps)
            fill["CAP_" + net] = spice::number(capacitance * header.capacitance_unit);

        // a deck times only the edges it has, so a threshold that it does not use is left out
        const std::map<std::string, double> levels{{"IN_RISE", thresholds.input_rise},
                                                   {"IN_FALL", thresholds.input_fall},
                                                   {"OUT_RISE", thresholds.output_rise},
                                                   {"OUT_FALL", thresholds.output_fall}};
        for (const auto& [key, fraction] : levels)
            if (keys.count(key))
                fill[key] = spice::number(fraction * vdd);

        std::string name = fs::path(circuit.stem).filename().string();
        if (!job_names.insert(name).second)
            throw Usage("two cases named " + name);
        jobs.push_back({name, spice::fill(text, fill, deck_path)});
        circuits.push_back(circuit);
    }

    // one ngspice thread a deck
    spice::PoolOptions pool;
    pool.run_root = (fs::path(values["runs"].as<std::string>()) / corner.name).string();
    pool.workers = values["jobs"].as<int>();
    pool.ngspice = values["ngspice"].as<std::string>();
    pool.spiceinit = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset noaskquit\n";
    fs::remove_all(pool.run_root);
    auto outcomes = spice::run(jobs, pool);

    // comparison
    std::vector<views::PathComparison> comparisons;
    std::ostringstream report;
    report << "corner " << corner.name << "\nliberty " << liberty_path << "\nnetlists "
           << values["netlists"].as<std::string>() << "\nbound " << liberty::format_number(100 * views::path_bound)
           << "% of each path's transistor-level arrival\n";
    for (std::size_t index = 0; index < circuits.size(); ++index) {
        const auto& circuit = circuits[index];
        std::map<std::string, double> timed;
        for (const auto& [name, value] : circuit.sta.arrivals)
            timed[name] = value * header.time_unit;
        comparisons.push_back(views::compare_paths(circuit.list.paths, timed, outcomes[index].results.values(),
                                                   views::path_bound, circuit.stem));
        char slack[200];
        std::snprintf(slack, sizeof slack, "  setup slack of %s at the %s ns clock, by OpenSTA alone: %.3f ps\n",
                      circuit.list.setup.c_str(), liberty::format_number(circuit.list.period).c_str(),
                      circuit.sta.setup_slack * header.time_unit * 1e12);
        report << "design " << circuit.design << " (" << circuit.stem << ".v, .conditions, .paths and .sp), clock "
               << circuit.list.clock << " at " << liberty::format_number(circuit.list.period) << " ns, OpenSTA log "
               << circuit.sta_log << ", ngspice log " << outcomes[index].folder << "/" << outcomes[index].name
               << ".log\n"
               << views::path_rows(comparisons.back()) << slack;
    }

    int misses = 0;
    std::size_t paths = 0;
    for (const auto& comparison : comparisons) {
        misses += comparison.misses;
        paths += comparison.rows.size();
    }
    auto worst = views::worst_path(comparisons);
    if (worst.found) {
        const auto& row = comparisons[worst.comparison].rows[worst.row];
        char line[200];
        std::snprintf(line, sizeof line, "worst %s of %s, %+.3f%%\n", row.path.name.c_str(),
                      circuits[worst.comparison].design.c_str(), 100 * row.error);
        report << line;
    }
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    report << "runs " << outcomes.size() << "\nwall_seconds " << liberty::format_number(std::round(seconds)) << "\n"
           << (misses ? "MISS " + std::to_string(misses) + " of " + std::to_string(paths) + " paths"
                      : "PASS " + std::to_string(paths) + " paths within "
                            + liberty::format_number(100 * views::path_bound) + "%")
           << "\n";
    write_atomically(values["report"].as<std::string>(), report.str());
    std::cout << report.str();
    return misses ? 3 : 0;
}

}
