#include "commands/commands.hpp"

#include <iostream>
#include <sstream>

#include "netlist/netlist.hpp"
#include "recognise/function.hpp"

namespace settle::commands {

int recognise_command(const std::vector<std::string>& args)
{
    po::options_description options("settle recognise");
    options.add_options()("help", "this text")
        ("cdl", po::value<std::string>()->required(), "the kit's CDL netlist")
        ("spice", po::value<std::string>()->required(), "the netlist that is simulated (extracted)")
        ("cell", po::value<std::string>()->required(), "cell name")
        ("output", po::value<std::string>()->required(), "the .function file to write");
    auto values = parse(args, options);
    std::string cell = values["cell"].as<std::string>();

    auto schematic = netlist::read(values["cdl"].as<std::string>());
    auto layout = netlist::read(values["spice"].as<std::string>());
    auto simulated = recognise::recognise_pair(layout.cell(cell), schematic.cell(cell));

    std::ostringstream text;
    recognise::write(simulated, text);
    write_atomically(values["output"].as<std::string>(), text.str());
    std::cout << cell << ": " << recognise::group_name(simulated.group) << " on " << simulated.clock << ", "
              << simulated.loops.size() << " storage loops\n";
    return 0;
}

}
