#include "commands/commands.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

namespace fs = std::filesystem;

namespace settle::commands {

po::variables_map parse(const std::vector<std::string>& args, const po::options_description& options,
                        const po::positional_options_description* positional)
{
    po::variables_map values;
    auto parser = po::command_line_parser(args).options(options);
    if (positional)
        parser.positional(*positional);
    po::store(parser.run(), values);
    if (values.count("help")) {
        std::cout << options;
        std::exit(0);
    }
    po::notify(values);
    return values;
}

std::vector<double> number_list(const std::string& text, const std::string& option)
{
    std::vector<double> out;
    std::string token;
    std::istringstream in(text);
    while (std::getline(in, token, ',')) {
        std::istringstream words(token);
        std::string word;
        while (words >> word) {
            char* end = nullptr;
            double value = std::strtod(word.c_str(), &end);
            if (end != word.c_str() + word.size() || !std::isfinite(value) || value <= 0)
                throw Usage(option + ": \"" + word + "\" is not a positive number");
            out.push_back(value);
        }
    }
    if (out.empty())
        throw Usage(option + ": no numbers given");
    return out;
}

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot be read");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_atomically(const std::string& path, const std::string& text)
{
    fs::path target(path);
    if (target.has_parent_path())
        fs::create_directories(target.parent_path());
    fs::path temporary = target;
    temporary += ".partial";
    {
        std::ofstream out(temporary);
        out << text;
        out.close();
        if (!out)
            throw std::runtime_error(temporary.string() + ": cannot write");
    }
    fs::rename(temporary, target);
}

std::string liberty_text(const liberty::Group& group)
{
    std::ostringstream out;
    liberty::write(group, out);
    return out.str();
}

void require_corner(double voltage, double temperature, const measure::Corner& corner, const std::string& what)
{
    if (std::fabs(voltage - corner.vdd) > 1e-6 || std::fabs(temperature - corner.temperature) > 1e-6)
        throw std::runtime_error(what + " is for " + liberty::format_number(voltage) + " V and "
                                 + liberty::format_number(temperature) + " C, corner " + corner.name + " is not");
}

recognise::Function read_function(const std::string& path, const std::string& cell)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot read");
    auto function = recognise::read(file, path);
    if (function.cell != cell)
        throw std::runtime_error(path + ": is for " + function.cell + ", not " + cell);
    return function;
}

void set_pool(measure::Bench& bench, const po::variables_map& values)
{
    bench.pool.run_root = (fs::path(values["runs"].as<std::string>()) / bench.corner.name / bench.cell).string();
    bench.pool.workers = values["jobs"].as<int>();
    bench.pool.ngspice = values["ngspice"].as<std::string>();
    fs::remove_all(bench.pool.run_root);
}

}
