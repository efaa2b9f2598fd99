#pragma once

#include <array>
#include <optional>
#include <string>
#include <vector>

#include "fit/mtbf.hpp"

namespace settle::views {

// one loop and data edge as measured, seconds
struct LoopEdge {
    double tau = 0, divergence_tau = 0, t0 = 0;
    double least_time = 0, most_time = 0;  // the fit's window of t_r
    double balance = 0, floor = 0;
};

// one constraint's pass-fail value at the middle slew pair, as the characteriser's .meta file gives it
struct PassFail {
    std::string pin, related, type, edge;
    double value = 0;  // seconds
};

struct DatasheetInput {
    std::string cell, corner, run;
    bool flip_flop = true;
    std::array<LoopEdge, 2> master;
    std::optional<std::array<LoopEdge, 2>> slave;  // empty where it was not measured or misses a check
    std::string slave_misses;                       // the checks a measured slave loop misses, if any
    double envelope_tau = 0, envelope_t0 = 0;
    int envelope_tau_edge = 0, envelope_t0_edge = 0;
    bool in_liberty = false;
    double sweep_load = 0, clock_slew = 0, data_slew = 0;  // of T0, farads and seconds
    double user_load = 0;                  // farads
    // by data edge: the delay to the output that t_r leaves out, at the user's load (a flip-flop's undisturbed
    // clock-to-output delay, a latch's or clock gate's output stage), and the setup time at the middle slews
    std::array<double, 2> output_delay{}, setup{};
    std::vector<PassFail> pass_fail;
    std::vector<fit::Clocking> clocks;
    std::vector<std::string> figures;      // SVG files beside the page
};

// t_r that one stage allows at a clock on one data edge: the period less the output delay and the next stage's
// setup time
double allowed_resolution(const DatasheetInput& input, int edge, const fit::Clocking& clocking);

// MTBF of one data edge through stages, or no value where the slave loop is needed and was not measured
std::optional<double> edge_mtbf(const DatasheetInput& input, int edge, const fit::Clocking& clocking, int stages);

// the page in reStructuredText
std::string datasheet_text(const DatasheetInput& input);

}
