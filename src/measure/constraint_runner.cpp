#include "measure/constraints.hpp"

#include <algorithm>

#include "measure/circuit.hpp"
#include "spice/session.hpp"

namespace settle::measure {

std::vector<ConstraintTable> measure_constraints(const Bench& bench, const recognise::Function& function,
                                                 const std::vector<Constraint>& constraints,
                                                 const std::vector<ConstraintAxes>& axes, double load,
                                                 const ConstraintLimits& limits, const std::vector<liberty::Table>& seeds)
{
    return measure_constraints(bench.cell, constraints, axes, limits, [&](const std::vector<Task>& tasks,
                                                                          const std::string& stage) {
        // a task seeded from the one before it stays behind it in the same session table
        std::map<std::size_t, std::vector<std::vector<std::size_t>>> chains;
        std::vector<std::size_t> order;
        std::size_t previous = tasks.size();
        for (std::size_t k = 0; k < tasks.size(); ++k) {
            std::size_t c = tasks[k].constraint;
            if (!chains.count(c))
                order.push_back(c);
            if (tasks[k].chained) {
                if (previous == tasks.size() || tasks[previous].constraint != c || tasks[previous].state != tasks[k].state)
                    throw Error(bench.cell + ": a chained task without its predecessor");
                chains[c].back().push_back(k);
            } else {
                chains[c].push_back({k});
            }
            previous = k;
        }
        std::size_t workers = static_cast<std::size_t>(std::max(bench.sessions ? bench.sessions->workers() : 1, 1));

        // each table's chains over at most one share a worker, longest chains first to the lightest share
        std::vector<std::vector<std::size_t>> shares;
        std::vector<std::size_t> owner;
        for (std::size_t c : order) {
            auto& mine = chains[c];
            std::size_t count = std::min(workers, mine.size());
            std::stable_sort(mine.begin(), mine.end(), [](const auto& a, const auto& b) { return a.size() > b.size(); });
            std::vector<std::vector<std::size_t>> split(count);
            for (const auto& chain : mine) {
                auto lightest = std::min_element(split.begin(), split.end(),
                                                 [](const auto& a, const auto& b) { return a.size() < b.size(); });
                lightest->insert(lightest->end(), chain.begin(), chain.end());
            }
            for (auto& share : split) {
                shares.push_back(share);
                owner.push_back(c);
            }
        }

        // the largest shares first, so that the workers finish together
        std::vector<std::size_t> queue(shares.size());
        for (std::size_t k = 0; k < queue.size(); ++k)
            queue[k] = k;
        std::stable_sort(queue.begin(), queue.end(),
                         [&](std::size_t a, std::size_t b) { return shares[a].size() > shares[b].size(); });

        std::vector<spice::Table> tables;
        std::vector<std::vector<Task>> table_tasks;
        std::map<std::size_t, int> numbered;
        for (std::size_t k : queue) {
            std::vector<Task> mine;
            for (std::size_t index : shares[k])
                mine.push_back(tasks[index]);
            std::string name = table_name(stage + "_" + constraints[owner[k]].name() + "_"
                                          + std::to_string(++numbered[owner[k]]));
            tables.push_back({name, constraint_control(bench, function, constraints, mine, load, limits,
                                                       bench.cell + " " + bench.corner.name + " " + name)});
            table_tasks.push_back(mine);
        }
        auto outcomes = run_tables(bench, tables, {"constraints", "tasks", "settle trials[", static_cast<long>(tasks.size())});

        std::vector<TaskResult> out(tasks.size());
        for (std::size_t t = 0; t < tables.size(); ++t) {
            const auto& indices = shares[queue[t]];
            std::vector<TaskResult> results;
            std::string error = outcomes[t].error;
            if (error.empty()) {
                try {
                    results = task_results(outcomes[t].results, table_tasks[t], constraints, bench.shape.storage);
                } catch (const std::exception& failure) {
                    error = failure.what();
                }
            }
            for (std::size_t i = 0; i < indices.size(); ++i) {
                if (error.empty()) {
                    out[indices[i]] = results[i];
                } else {
                    out[indices[i]].error = error;
                }
            }
        }
        return out;
    }, seeds);
}

}
