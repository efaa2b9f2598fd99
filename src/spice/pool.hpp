#pragma once

#include <string>
#include <vector>

#include "spice/results.hpp"

namespace settle::spice {

struct Job {
    std::string name;  // file stem of the deck in the worker's folder
    std::string deck;  // whole deck text
};

struct Outcome {
    std::string name;
    std::string folder;
    Results results;
};

struct PoolOptions {
    std::string run_root;              // worker folders NNN are made below it
    int workers = 0;                   // 0: one per core
    std::string ngspice = "ngspice";
    std::string spiceinit;             // written as .spiceinit into each worker folder
};

// runs every job once, one ngspice process with one thread a worker; the first failure is thrown
// as Error naming the deck and its log, after the running decks have finished
std::vector<Outcome> run(const std::vector<Job>& jobs, const PoolOptions& options);

int default_workers();

}
