#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "commands/commands.hpp"

using namespace settle::commands;

int main(int argc, char** argv)
{
    const std::map<std::string, int (*)(const std::vector<std::string>&)> commands{
        {"recognise", recognise_command},
        {"characterise", characterise_command},
        {"merge", merge_command},
        {"accuracy", accuracy_command},
        {"check-capacitance", check_capacitance_command},
        {"check-constraints", check_constraints_command},
        {"metastability", metastability_command},
        {"check-metastability", check_metastability_command},
        {"check-paths", check_paths_command},
        {"verilog", verilog_command},
        {"sdf", sdf_command},
        {"datasheet", datasheet_command},
        {"plot", plot_command},
    };
    std::vector<std::string> args(argv + 1, argv + argc);
    std::string command = args.empty() ? "" : args.front();
    if (!args.empty())
        args.erase(args.begin());
    auto found = commands.find(command);
    if (found == commands.end()) {
        std::cerr << "usage: settle COMMAND [options], --help for each; commands:";
        for (const auto& [name, run] : commands)
            std::cerr << " " << name;
        std::cerr << "\n";
        return 2;
    }
    try {
        return found->second(args);
    } catch (const po::error& error) {
        std::cerr << "settle " << command << ": " << error.what() << "\n";
        return 2;
    } catch (const Usage& error) {
        std::cerr << "settle " << command << ": " << error.what() << "\n";
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "settle " << command << ": " << error.what() << "\n";
        return 1;
    }
}
