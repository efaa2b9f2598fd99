#include "commands/commands.hpp"

#include <filesystem>
#include <iostream>

#include "liberty/template.hpp"
#include "views/verilog.hpp"

namespace fs = std::filesystem;

namespace settle::commands {

int verilog_command(const std::vector<std::string>& args)
{
    po::options_description options("settle verilog");
    options.add_options()("help", "this text")
        ("liberty", po::value<std::string>()->required(), "the written Liberty that holds the cell")
        ("template", po::value<std::string>()->required(), "template Liberty (the kit's, for the corner)")
        ("kit-verilog", po::value<std::string>()->required(), "the kit's Verilog models, for the port order")
        ("cell", po::value<std::string>()->required(), "cell name")
        ("function", po::value<std::string>()->required(), "the .function file from settle recognise")
        ("load", po::value<double>(), "output load of the path delays in library units, else the middle of the "
                                      "delay table's load index")
        ("output", po::value<std::string>()->required(), "the Verilog file to write");
    auto values = parse(args, options);

    std::string cell = values["cell"].as<std::string>();
    std::string liberty_path = values["liberty"].as<std::string>();
    std::string function_path = values["function"].as<std::string>();
    auto function = read_function(function_path, cell);
    auto library = liberty::parse(read_text(liberty_path), liberty_path);
    auto kit = liberty::Template::read(values["template"].as<std::string>());
    double load = -1;
    if (values.count("load")) {
        load = values["load"].as<double>();
        if (!(load > 0))
            throw Usage("--load must be positive");
    }
    std::string kit_verilog = values["kit-verilog"].as<std::string>();

    auto specify = views::specify_of(library, kit, function, load);
    auto ports = views::kit_ports(read_text(kit_verilog), function, kit_verilog);
    std::string origin = fs::path(liberty_path).filename().string() + " and " + fs::path(function_path).filename().string()
                         + ", delays at a " + liberty::format_number(specify.slew) + " input slew and a "
                         + liberty::format_number(specify.load) + " load in library units";
    write_atomically(values["output"].as<std::string>(), views::verilog_model(function, ports, specify, origin));
    std::cout << cell << ": " << specify.paths.size() << " paths and " << specify.checks.size()
              << " timing checks written to " << values["output"].as<std::string>() << "\n";
    return 0;
}

}
