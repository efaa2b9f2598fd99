#pragma once

#include <atomic>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "spice/pool.hpp"
#include "spice/results.hpp"

namespace settle::spice {

// one table: control-language lines, run between "settle begin NAME" and "settle end NAME"
struct Table {
    std::string name;      // unique within one run(); letters, digits and '_'
    std::string commands;  // control-language lines, without .control and .endc
};

struct TableOutcome {
    std::string name;
    std::string folder;    // the worker folder that ran it
    Results results;       // the settle lines printed between its begin and end lines
    std::string error;     // empty, or why the table is void
};

// called for every line that starts with "settle " inside a table, from the worker threads but never two at once
using LineHook = std::function<void(const std::string& table, const std::string& line)>;

// one "ngspice -p" process a worker, fed through its standard input; the circuit is loaded once a session
class Sessions {
public:
    // circuit: a whole netlist with no .control block, written as session.sp into each worker folder
    Sessions(const PoolOptions& options, std::string circuit);
    ~Sessions();
    Sessions(const Sessions&) = delete;
    Sessions& operator=(const Sessions&) = delete;

    // runs every table once, in table order from one queue, and returns the outcomes in table order; a void
    // table has its error set and the others go on, while a session that cannot load the circuit throws Error
    std::vector<TableOutcome> run(const std::vector<Table>& tables, const LineHook& hook = {});

    int workers() const;
    int loads() const { return loads_; }

    // processor seconds of every session so far, the ones still open included
    double cpu_seconds() const;

    struct Worker;

private:
    PoolOptions options_;
    std::string circuit_;
    std::vector<std::unique_ptr<Worker>> workers_;
    std::atomic<int> loads_{0};
};

}
