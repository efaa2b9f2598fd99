#pragma once

#include <boost/program_options.hpp>

#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/ast.hpp"
#include "measure/bench.hpp"
#include "recognise/function.hpp"

namespace settle::commands {

namespace po = boost::program_options;

// a bad command line: exit status 2
struct Usage : std::runtime_error {
    using std::runtime_error::runtime_error;
};

po::variables_map parse(const std::vector<std::string>& args, const po::options_description& options,
                        const po::positional_options_description* positional = nullptr);

// "0.01, 0.05 0.1" -> numbers, each positive
std::vector<double> number_list(const std::string& text, const std::string& option);

// the whole file; one that cannot be read is an error
std::string read_text(const std::string& path);

// through a .partial file, so that a failed run leaves no file behind
void write_atomically(const std::string& path, const std::string& text);

std::string liberty_text(const liberty::Group& group);

// what (a template or a written library) must be for the corner's supply and temperature
void require_corner(double voltage, double temperature, const measure::Corner& corner, const std::string& what);

// the .function file of cell
recognise::Function read_function(const std::string& path, const std::string& cell);

// the worker pool of --runs, --jobs and --ngspice, its run folder emptied
void set_pool(measure::Bench& bench, const po::variables_map& values);

int recognise_command(const std::vector<std::string>& args);
int characterise_command(const std::vector<std::string>& args);
int merge_command(const std::vector<std::string>& args);
int accuracy_command(const std::vector<std::string>& args);
int check_capacitance_command(const std::vector<std::string>& args);
int check_constraints_command(const std::vector<std::string>& args);
int metastability_command(const std::vector<std::string>& args);
int check_metastability_command(const std::vector<std::string>& args);
int check_paths_command(const std::vector<std::string>& args);
int verilog_command(const std::vector<std::string>& args);
int sdf_command(const std::vector<std::string>& args);
int datasheet_command(const std::vector<std::string>& args);
int plot_command(const std::vector<std::string>& args);

}
