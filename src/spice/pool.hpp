#pragma once

#include <string>
#include <vector>

#include "spice/deck.hpp"
#include "spice/progress.hpp"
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
    Progress* progress = nullptr;      // decks done of decks planned, a stage a call; none when null
};

// runs every job once, one ngspice process with one thread a worker; the first failure is thrown
// as Error naming the deck and its log, after the running decks have finished. The call is a stage of
// options.progress, named stage or else stage_of(jobs), unless a stage of the caller is open on it.
std::vector<Outcome> run(const std::vector<Job>& jobs, const PoolOptions& options, const std::string& stage = "");

// the words of the job names, split at '_', that every name shares, or else their distinct first words;
// a lone job's trailing share number is dropped
std::string stage_of(const std::vector<Job>& jobs);

int default_workers();

// runs command in folder with one thread, stdout and stderr to log (relative to folder) and no stdin;
// returns the exit status, 127 when the program cannot be started, 128 + N when signal N ended it
int run_program(const std::vector<std::string>& command, const std::string& folder, const std::string& log);

}
