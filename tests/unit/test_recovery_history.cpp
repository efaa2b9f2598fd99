#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "liberty/ast.hpp"
#include "liberty/template.hpp"
#include "liberty/write_table.hpp"
#include "measure/circuit.hpp"
#include "measure/constraints.hpp"
#include "measure/model.hpp"
#include "spice/pool.hpp"
#include "constraint_support.hpp"
#include "support.hpp"

using namespace settle;
using namespace settle::measure;
using namespace constraint_support;

namespace {

// the state whose clock stands still from the start of the run to the timed edge
std::size_t stopped_clock(const Constraint& constraint)
{
    for (std::size_t s = 0; s < constraint.states.size(); ++s) {
        const auto& state = constraint.states[s];
        bool still = true;
        for (int slot = 1; slot < state.timed; ++slot)
            still = still && state.slots[slot].at("CLK") == state.slots[0].at("CLK");
        if (still)
            return s;
    }
    throw std::runtime_error(constraint.name() + " has no state with the clock stopped under the clear");
}

// the committed recovery table of dfrtp_4, in seconds
liberty::Table committed_recovery()
{
    auto library = liberty::read(SETTLE_SOURCE_DIR "/liberty/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4.lib");
    const auto* cell = library.group("cell", "sky130_fd_sc_hd__dfrtp_4");
    if (!cell)
        throw std::runtime_error("no dfrtp_4 in its committed Liberty");
    const auto* pin = cell->group("pin", "RESET_B");
    for (const auto* timing : pin ? pin->groups_of("timing") : std::vector<const liberty::Group*>{}) {
        const auto* type = timing->attribute("timing_type");
        if (!type || type->text() != "recovery_rising")
            continue;
        auto table = liberty::table_of(*timing->group("rise_constraint"));
        for (auto* list : {&table.values, &table.index_1, &table.index_2})
            for (double& value : *list)
                value *= 1e-9;
        return table;
    }
    throw std::runtime_error("no recovery_rising table of RESET_B in dfrtp_4's committed Liberty");
}

}

// dfrtp_4's recovery after one full clock cycle under the clear (CLK rises and falls with RESET_B low and D = 1,
// then RESET_B is released about the next rising CLK), bisected on the extracted fixture at the smallest load of
// the kit's grids, against the committed table at 0.01/0.01 ns and 0.5/0.01 ns (CLK slew / RESET_B slew) and at
// three more points, two of them off the grid. The history is built here from the state with the clock stopped,
// not taken from constraints_of. A table value outside the own check's bound (5% or 2 ps) is a miss that must
// stand on signoff/pending as settle:constraints:recovery_history, and the row must go once the table holds.
TEST(RecoveryHistory, ClockCycleUnderTheClearAgainstTheCommittedTable)
{
    REQUIRE_KIT(path, support::kit_liberty);
    auto kit = liberty::Template::read(path);
    std::string folder = support::temp_path("recovery_history");
    std::filesystem::remove_all(folder);
    double load = smallest_load(kit);
    auto cell = kit_cell("dfrtp_4", kit, folder);
    std::size_t k = index_of(cell.constraints, "RESET_B CLK recovery_rising rise");
    const auto& stopped = cell.constraints[k].states[stopped_clock(cell.constraints[k])];
    ASSERT_EQ(stopped.slots.front().at("RESET_B"), 0);
    ASSERT_EQ(stopped.slots.front().at("CLK"), 0);
    ASSERT_EQ(stopped.slots.front().at("D"), 1);

    // one rising and one falling CLK edge with the clear held, then the timed slot as before
    ConstraintState cycled = stopped;
    const Levels held = stopped.slots[stopped.timed - 1];
    cycled.slots = {held, with(held, "CLK", 1), held, stopped.slots[stopped.timed]};
    cycled.timed = cycled.moved = 3;
    cycled.state = stopped.state + " CLK cycled in the test";
    std::vector<Constraint> constraints{cell.constraints[k]};
    constraints[0].states = {cycled};

    auto table = committed_recovery();
    struct Point {
        double related, constrained;
    };
    // the two slew pairs of the failing case, then points between grid rows (0.05/0.01 ns) and columns
    // (0.5/0.1325 ns) and the slowest clock slew
    const std::vector<Point> points{
        {10 * ps, 10 * ps}, {500 * ps, 10 * ps}, {50 * ps, 10 * ps}, {500 * ps, 132.5 * ps}, {1500 * ps, 10 * ps}};
    std::vector<Task> tasks;
    std::vector<spice::Job> jobs;
    for (const auto& point : points) {
        Task task;
        task.constraint = 0;
        task.state = 0;
        task.related_slew = point.related;
        task.constrained_slew = point.constrained;
        task.seed = table.interpolate(point.related, point.constrained);
        tasks.push_back(task);
        jobs.push_back({"cycled_" + std::to_string(jobs.size()),
                        constraint_deck(cell.bench, cell.function, constraints, {task}, load, ConstraintLimits{},
                                        "dfrtp_4 recovery after a clock cycle")});
    }
    spice::PoolOptions pool = cell.bench.pool;
    pool.run_root = folder;
    auto outcomes = spice::run(jobs, pool);

    double worst = 0;
    std::string where;
    for (std::size_t j = 0; j < jobs.size(); ++j) {
        auto results = task_results(outcomes[j].results, {tasks[j]}, constraints, cell.bench.shape.storage);
        ASSERT_EQ(results.size(), 1u);
        ASSERT_EQ(results[0].error, "") << jobs[j].name;
        double direct = results[0].value;
        double written = table.interpolate(points[j].related, points[j].constrained);
        double over = std::fabs(written - direct) / check_bound(direct, ConstraintLimits{});
        std::cout << "dfrtp_4 recovery_rising at " << points[j].related / ps << "/" << points[j].constrained / ps
                  << " ps after a clock cycle under the clear: bisected " << direct / ps << " ps, table "
                  << written / ps << " ps, " << over << " of the bound\n";
        EXPECT_LT(direct, 0.0) << "the recovery of dfrtp_4 is negative at these slews";
        if (over > worst) {
            worst = over;
            where = std::to_string(points[j].related / ps) + "/" + std::to_string(points[j].constrained / ps);
        }
    }

    bool listed = support::pending_lists("settle:constraints:recovery_history");
    if (worst > 1)
        EXPECT_TRUE(listed) << "the committed recovery table misses by " << worst << " of the bound at " << where
                            << " ps after a clock cycle under the clear, and is not on signoff/pending";
    else
        EXPECT_FALSE(listed) << "the committed recovery table holds after a clock cycle under the clear: take "
                                "settle:constraints:recovery_history off signoff/pending";
}
