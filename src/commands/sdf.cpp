#include "commands/commands.hpp"

#include <filesystem>
#include <iostream>

#include "liberty/template.hpp"
#include "netlist/gate_verilog.hpp"
#include "views/sdf.hpp"

namespace fs = std::filesystem;

namespace settle::commands {

int sdf_command(const std::vector<std::string>& args)
{
    po::options_description options("settle sdf");
    options.add_options()("help", "this text")
        ("netlist", po::value<std::string>()->required(), "the gate-level Verilog netlist of the design")
        ("liberty", po::value<std::string>()->required(), "the merged Liberty of the corner")
        ("template", po::value<std::string>()->required(), "template Liberty (the kit's, for the corner), whose "
                                                           "middle input slew is the ports' default")
        ("conditions", po::value<std::string>(), "input_slew and wire_cap lines, in library units")
        ("output", po::value<std::string>()->required(), "the SDF file to write");
    auto values = parse(args, options);

    std::string netlist_path = values["netlist"].as<std::string>();
    std::string liberty_path = values["liberty"].as<std::string>();
    auto design = netlist::read_gate_verilog(read_text(netlist_path), netlist_path);
    auto library = liberty::parse(read_text(liberty_path), liberty_path);
    views::SdfConditions conditions;
    std::string conditions_name = "no conditions file";
    if (values.count("conditions")) {
        std::string path = values["conditions"].as<std::string>();
        conditions = views::read_conditions(read_text(path), path);
        conditions_name = fs::path(path).filename().string();
    }

    // the kit template's middle input slew of the first delay table of the first instance's cell
    if (design.instances.empty())
        throw std::runtime_error(netlist_path + ": no instance");
    auto kit = liberty::Template::read(values["template"].as<std::string>());
    auto cell = kit.cell(design.instances.front().cell);
    for (const auto& timing : cell.timings) {
        auto found = timing.tables.find("cell_rise");
        if (found != timing.tables.end() && !found->second.index_1.empty()) {
            conditions.default_slew = found->second.index_1[found->second.index_1.size() / 2];
            break;
        }
    }

    auto timing = views::time_design(design, library, conditions);
    std::string origin = "from " + fs::path(netlist_path).filename().string() + ", "
                         + fs::path(liberty_path).filename().string() + " and " + conditions_name;
    std::string output = values["output"].as<std::string>();
    write_atomically(output, views::sdf_text(timing, origin));
    std::size_t paths = 0, checks = 0;
    for (const auto& instance : timing.instances) {
        paths += instance.paths.size();
        checks += instance.checks.size();
    }
    std::cout << design.name << ": " << paths << " paths and " << checks << " checks of " << timing.instances.size()
              << " instances written to " << output << "\n";
    return 0;
}

}
