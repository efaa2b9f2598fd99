#include <gtest/gtest.h>

#include <map>
#include <set>

#include "liberty/template.hpp"
#include "measure/constraints.hpp"
#include "netlist/netlist.hpp"
#include "recognise/function.hpp"
#include "recognise/logic.hpp"
#include "constraint_support.hpp"
#include "support.hpp"

using namespace settle;
using namespace settle::measure;
using namespace constraint_support;

namespace {

recognise::Function schematic(const std::string& cell)
{
    std::string name = prefix + cell;
    return recognise::recognise(netlist::read(fixtures + "cdl/" + name + ".cdl").cell(name));
}

std::set<std::string> names(const std::vector<Constraint>& constraints)
{
    std::set<std::string> out;
    for (const auto& constraint : constraints)
        out.insert(constraint.name());
    return out;
}

std::set<Criterion> criteria(const Constraint& constraint)
{
    std::set<Criterion> out;
    for (const auto& state : constraint.states)
        out.insert(state.criterion);
    return out;
}

std::set<std::string> labels(const Constraint& constraint)
{
    std::set<std::string> out;
    for (const auto& state : constraint.states)
        out.insert(state.state);
    return out;
}

}

// every cell gets the timing types and edges of the kit's template for it
TEST(ConstraintStates, TimingTypesOfEveryCell)
{
    std::map<std::string, std::set<std::string>> expected{
        {"dfxtp_1",
         {"D CLK setup_rising rise", "D CLK setup_rising fall", "D CLK hold_rising rise", "D CLK hold_rising fall",
          "CLK CLK min_pulse_width rise", "CLK CLK min_pulse_width fall"}},
        {"dfrtp_4",
         {"D CLK setup_rising rise", "D CLK setup_rising fall", "D CLK hold_rising rise", "D CLK hold_rising fall",
          "CLK CLK min_pulse_width rise", "CLK CLK min_pulse_width fall", "RESET_B CLK recovery_rising rise",
          "RESET_B CLK removal_rising rise", "RESET_B RESET_B min_pulse_width fall"}},
        {"sdfxtp_1",
         {"D CLK setup_rising rise", "D CLK setup_rising fall", "D CLK hold_rising rise", "D CLK hold_rising fall",
          "SCD CLK setup_rising rise", "SCD CLK setup_rising fall", "SCD CLK hold_rising rise",
          "SCD CLK hold_rising fall", "SCE CLK setup_rising rise", "SCE CLK setup_rising fall",
          "SCE CLK hold_rising rise", "SCE CLK hold_rising fall", "CLK CLK min_pulse_width rise",
          "CLK CLK min_pulse_width fall"}},
        {"edfxtp_1",
         {"D CLK setup_rising rise", "D CLK setup_rising fall", "D CLK hold_rising rise", "D CLK hold_rising fall",
          "DE CLK setup_rising rise", "DE CLK setup_rising fall", "DE CLK hold_rising rise",
          "DE CLK hold_rising fall", "CLK CLK min_pulse_width rise", "CLK CLK min_pulse_width fall"}},
        {"dlxtp_1",
         {"D GATE setup_falling rise", "D GATE setup_falling fall", "D GATE hold_falling rise",
          "D GATE hold_falling fall", "GATE GATE min_pulse_width rise"}},
        {"dlclkp_1",
         {"GATE CLK setup_rising rise", "GATE CLK setup_rising fall", "GATE CLK hold_rising rise",
          "GATE CLK hold_rising fall", "CLK CLK min_pulse_width fall"}},
    };
    for (const auto& [cell, wanted] : expected) {
        auto constraints = constraints_of(schematic(cell));
        EXPECT_EQ(names(constraints), wanted) << cell;
        EXPECT_EQ(constraints.size(), wanted.size()) << cell << " repeats a constraint";
        for (const auto& constraint : constraints) {
            EXPECT_EQ(constraint.pulse, constraint.timing_type == "min_pulse_width") << cell << " " << constraint.name();
            EXPECT_FALSE(constraint.states.empty()) << cell << " " << constraint.name();
        }
    }
}

// the same list, read from the kit's own tt template rather than written out
TEST(ConstraintStates, TimingTypesMatchTheKitTemplate)
{
    REQUIRE_KIT(path, support::kit_liberty);
    auto kit = liberty::Template::read(path);
    const std::set<std::string> kinds{"setup_rising", "setup_falling", "hold_rising", "hold_falling",
                                      "recovery_rising", "removal_rising", "min_pulse_width"};
    for (const std::string cell : {"dfxtp_1", "dfrtp_4", "sdfxtp_1", "edfxtp_1", "dlxtp_1", "dlclkp_1"}) {
        std::set<std::string> from_kit;
        for (const auto& timing : kit.cell(prefix + cell).timings) {
            if (!kinds.count(timing.timing_type))
                continue;
            for (const auto& [table, grid] : timing.tables)
                from_kit.insert(timing.pin + " " + timing.related_pin + " " + timing.timing_type + " "
                                + (table == "rise_constraint" ? "rise" : "fall"));
        }
        EXPECT_EQ(names(constraints_of(schematic(cell))), from_kit) << cell;
    }
}

// dlxtp_1: setup follows the data through the open latch, hold leaves the output still
TEST(ConstraintStates, LatchSetupIsDataPushoutAndHoldIsStill)
{
    auto constraints = constraints_of(schematic("dlxtp_1"));
    for (const std::string edge : {"rise", "fall"}) {
        EXPECT_EQ(criteria(find(constraints, "D GATE setup_falling " + edge)), std::set<Criterion>{Criterion::data_pushout});
        EXPECT_EQ(criteria(find(constraints, "D GATE hold_falling " + edge)), std::set<Criterion>{Criterion::still});
    }
}

// dfrtp_4: removal leaves the output cleared, recovery lets the clock switch it
TEST(ConstraintStates, RemovalIsStillAndRecoveryIsClockPushout)
{
    auto constraints = constraints_of(schematic("dfrtp_4"));
    EXPECT_EQ(criteria(find(constraints, "RESET_B CLK removal_rising rise")), std::set<Criterion>{Criterion::still});
    EXPECT_EQ(criteria(find(constraints, "RESET_B CLK recovery_rising rise")),
              std::set<Criterion>{Criterion::clock_pushout});
}

// dfrtp_4: recovery and removal are each bisected with the clock stopped under the clear and after one full
// clock cycle under it (CLK rises and falls with RESET_B low), the timed slot being the same in both
TEST(ConstraintStates, ClearIsBisectedWithTheClockStoppedAndCycled)
{
    auto constraints = constraints_of(schematic("dfrtp_4"));
    for (const std::string name : {"RESET_B CLK recovery_rising rise", "RESET_B CLK removal_rising rise"}) {
        const auto& constraint = find(constraints, name);
        EXPECT_EQ(labels(constraint), (std::set<std::string>{"D=1 CLK stopped", "D=1 CLK cycled"})) << name;
        ASSERT_EQ(constraint.states.size(), 2u) << name;
        const auto& stopped = constraint.states[0].state == "D=1 CLK stopped" ? constraint.states[0]
                                                                              : constraint.states[1];
        const auto& cycled = &stopped == &constraint.states[0] ? constraint.states[1] : constraint.states[0];
        ASSERT_EQ(stopped.slots.size(), 3u) << name;
        ASSERT_EQ(cycled.slots.size(), 4u) << name;
        EXPECT_EQ(cycled.timed, 3) << name;
        EXPECT_EQ(cycled.moved, 3) << name;
        EXPECT_EQ(cycled.direction, stopped.direction) << name;
        EXPECT_EQ(cycled.criterion, stopped.criterion) << name;
        EXPECT_EQ(cycled.expected, stopped.expected) << name;
        EXPECT_EQ(cycled.slots.back(), stopped.slots.back()) << name;
        std::vector<int> clock, clear;
        for (const auto& levels : cycled.slots) {
            clock.push_back(levels.at("CLK"));
            clear.push_back(levels.at("RESET_B"));
            EXPECT_EQ(levels.at("D"), 1) << name;
        }
        EXPECT_EQ(clock, (std::vector<int>{0, 1, 0, 1})) << name;
        EXPECT_EQ(clear, (std::vector<int>{0, 0, 0, 1})) << name;
        for (const auto& levels : stopped.slots)
            EXPECT_EQ(levels.at("RESET_B") == 0, levels.at("CLK") == 0) << name;
    }
}

// dlclkp_1: GATE falling keeps GCLK low, GATE rising lets the clock through
TEST(ConstraintStates, ClockGateSetupByGateEdge)
{
    auto constraints = constraints_of(schematic("dlclkp_1"));
    const auto& falling = find(constraints, "GATE CLK setup_rising fall");
    const auto& rising = find(constraints, "GATE CLK setup_rising rise");
    EXPECT_EQ(criteria(falling), std::set<Criterion>{Criterion::still});
    EXPECT_EQ(criteria(rising), std::set<Criterion>{Criterion::clock_pushout});
    for (const auto& state : falling.states)
        EXPECT_EQ(state.expected, 0);
    for (const auto& state : rising.states)
        EXPECT_EQ(state.expected, 1);
    for (const auto& constraint : constraints)
        EXPECT_EQ(constraint.output, "GCLK");
}

// dfxtp_1: the state whose Q switches at the clock is timed on clock-to-Q, the other on a still output
TEST(ConstraintStates, FlipFlopSetupHasBothStoredValues)
{
    auto constraints = constraints_of(schematic("dfxtp_1"));
    const auto& setup = find(constraints, "D CLK setup_rising rise");
    EXPECT_EQ(labels(setup), (std::set<std::string>{"IQ=0", "IQ=1"}));
    EXPECT_EQ(criteria(setup), (std::set<Criterion>{Criterion::clock_pushout, Criterion::still}));
    const auto& pushout = state_of(setup, Criterion::clock_pushout);
    EXPECT_EQ(pushout.state, "IQ=0");
    EXPECT_EQ(pushout.expected, 1);
    EXPECT_EQ(pushout.direction, -1);
    EXPECT_EQ(find(constraints, "D CLK hold_rising rise").states.front().direction, 1);
}

// sdfxtp_1: SCE rising before CLK is bisected with D=1 SCD=0 and with D=0 SCD=1, each from both stored values
TEST(ConstraintStates, ScanEnableHasBothDataStates)
{
    auto constraints = constraints_of(schematic("sdfxtp_1"));
    for (const std::string name : {"SCE CLK setup_rising rise", "SCE CLK setup_rising fall", "SCE CLK hold_rising rise",
                                   "SCE CLK hold_rising fall"}) {
        EXPECT_EQ(labels(find(constraints, name)),
                  (std::set<std::string>{"D=1 SCD=0 IQ=0", "D=1 SCD=0 IQ=1", "D=0 SCD=1 IQ=0", "D=0 SCD=1 IQ=1"}))
            << name;
    }
    const auto& setup = find(constraints, "SCE CLK setup_rising rise");
    for (const auto& state : setup.states) {
        const auto& timed = state.slots[state.timed];
        EXPECT_TRUE(timed.at("SCE"));
        EXPECT_NE(timed.at("D"), timed.at("SCD")) << state.state;
    }
}

// edfxtp_1: DE is bisected from both stored values, so that a wrong capture can be seen either way
TEST(ConstraintStates, DataEnableHasBothStoredValues)
{
    auto constraints = constraints_of(schematic("edfxtp_1"));
    for (const std::string name : {"DE CLK setup_rising rise", "DE CLK setup_rising fall", "DE CLK hold_rising rise",
                                   "DE CLK hold_rising fall"}) {
        std::set<std::string> stored;
        for (const auto& label : labels(find(constraints, name)))
            stored.insert(label.substr(label.rfind("IQ=")));
        EXPECT_EQ(stored, (std::set<std::string>{"IQ=0", "IQ=1"})) << name;
    }
}

// a function with no output or with a garbled next state gives no constraints
TEST(ConstraintStates, MissingOrGarbledFunctionFails)
{
    auto no_output = support::flip_flop();
    no_output.outputs.clear();
    no_output.output_function.clear();
    EXPECT_THROW(constraints_of(no_output), Error);

    auto garbled = support::flip_flop();
    garbled.next_state = "D &";
    EXPECT_THROW(constraints_of(garbled), logic::Error);
}
