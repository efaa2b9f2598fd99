#include <gtest/gtest.h>

#include <cmath>
#include <set>

#include "measure/arcs.hpp"
#include "measure/bench.hpp"
#include "measure/nldm.hpp"
#include "measure/points.hpp"
#include "spice/deck.hpp"
#include "spice/results.hpp"
#include "support.hpp"

using namespace settle;
using namespace settle::measure;
using support::flip_flop;

namespace {

recognise::Function latch()
{
    recognise::Function f = flip_flop();
    f.cell = "sky130_fd_sc_hd__dlxtp_1";
    f.group = recognise::Group::latch;
    f.clock = "GATE";
    f.inputs = {"D", "GATE"};
    return f;
}

Bench bench_for(const recognise::Function& f)
{
    Bench bench;
    bench.cell = f.cell;
    bench.netlist = "cell.spice";
    bench.ports = {"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"};
    bench.inputs = f.inputs;
    bench.outputs = f.outputs;
    bench.power = f.power;
    bench.ground = f.ground;
    bench.models = ".lib \"models.spice\" tt\n";
    bench.corner = parse_corner("tt_025C_1v80");
    return bench;
}

Arc one_arc()
{
    Arc arc;
    arc.pin = "Q";
    arc.related_pin = "CLK";
    arc.timing_type = "rising_edge";
    arc.timing_sense = "non_unate";
    arc.stimuli = delay_arcs(flip_flop()).front().stimuli;
    return arc;
}

}

TEST(Ramp, FullSwingFromSlew)
{
    // 20 to 80 % in 60 ps with derate 1: the rail-to-rail ramp takes 100 ps
    EXPECT_NEAR(full_ramp(60e-12, 0.2, 0.8, 1.0), 100e-12, 1e-18);
    // a derate of 0.5 halves it; 10 to 90 % gives 0.8 of the swing
    EXPECT_NEAR(full_ramp(60e-12, 0.2, 0.8, 0.5), 50e-12, 1e-18);
    EXPECT_NEAR(full_ramp(80e-12, 0.1, 0.9, 1.0), 100e-12, 1e-18);
    EXPECT_THROW(full_ramp(60e-12, 0.8, 0.2, 1.0), Error);
    EXPECT_THROW(full_ramp(0, 0.2, 0.8, 1.0), Error);
}

TEST(Corner, NamesAreRead)
{
    auto tt = parse_corner("tt_025C_1v80");
    EXPECT_EQ(tt.process, "tt");
    EXPECT_DOUBLE_EQ(tt.vdd, 1.8);
    EXPECT_DOUBLE_EQ(tt.temperature, 25);
    auto ff = parse_corner("ff_n40C_1v95");
    EXPECT_EQ(ff.process, "ff");
    EXPECT_DOUBLE_EQ(ff.vdd, 1.95);
    EXPECT_DOUBLE_EQ(ff.temperature, -40);
    EXPECT_THROW(parse_corner("typical"), Error);
    EXPECT_THROW(parse_corner("tt_025C"), Error);
}

TEST(Kit, UnknownKitFails)
{
    EXPECT_THROW(kit_models("nokit", "tt"), Error);
    EXPECT_NE(kit_models("sky130hd", "tt").find("sky130.lib.spice\" tt"), std::string::npos);
}

TEST(Arcs, FlipFlopClockToQ)
{
    auto arcs = delay_arcs(flip_flop());
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].related_pin, "CLK");
    EXPECT_EQ(arcs[0].timing_type, "rising_edge");
    ASSERT_EQ(arcs[0].stimuli.size(), 1u);
    const auto& s = arcs[0].stimuli[0];
    // Q rises at the clock edge that captures D=1 and falls at the one that captures D=0
    EXPECT_TRUE(s.slots[s.rise_slot].at("CLK"));
    EXPECT_FALSE(s.slots[s.rise_slot - 1].at("CLK"));
    EXPECT_TRUE(s.slots[s.rise_slot].at("D"));
    EXPECT_FALSE(s.slots[s.fall_slot].at("D"));
    EXPECT_FALSE(s.slots[s.rise_slot - 2].at("D"));
}

TEST(Arcs, InvertedOutputSwapsEdges)
{
    auto f = flip_flop();
    f.output_function["Q"] = "IQ_N";
    const auto s = delay_arcs(f)[0].stimuli[0];
    EXPECT_FALSE(s.slots[s.rise_slot].at("D"));
    EXPECT_TRUE(s.slots[s.fall_slot].at("D"));
}

TEST(Arcs, LatchHasGateAndDataArcs)
{
    auto arcs = delay_arcs(latch());
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arcs[0].related_pin, "GATE");
    EXPECT_EQ(arcs[0].timing_type, "rising_edge");
    EXPECT_EQ(arcs[1].related_pin, "D");
    EXPECT_EQ(arcs[1].timing_type, "combinational");
    EXPECT_EQ(arcs[1].timing_sense, "positive_unate");
    const auto& s = arcs[1].stimuli[0];
    for (const auto& levels : s.slots)
        EXPECT_TRUE(levels.at("GATE"));

    auto negative = latch();
    negative.next_state = "!D";
    EXPECT_EQ(delay_arcs(negative)[1].timing_sense, "negative_unate");
}

TEST(Arcs, EverySideStateIsMeasured)
{
    auto f = flip_flop();
    f.inputs = {"CLK", "D", "SCD", "SCE"};
    f.next_state = "(D&!SCE) | (SCD&SCE)";
    auto arcs = delay_arcs(f);
    // four states store 1 and four store 0
    EXPECT_EQ(arcs[0].stimuli.size(), 4u);
}

TEST(Capacitance, EveryStateOfTheOtherInputs)
{
    auto pins = capacitance_stimuli(flip_flop());
    ASSERT_EQ(pins.size(), 2u);
    EXPECT_EQ(pins[0].stimuli.size(), 2u);
    const auto& s = pins[0].stimuli[1];
    EXPECT_TRUE(s.slots[s.rise_slot].at("CLK"));
    EXPECT_FALSE(s.slots[s.fall_slot].at("CLK"));
}

TEST(Points, DeckHasEveryPoint)
{
    auto f = flip_flop();
    auto bench = bench_for(f);
    auto point = point_of(delay_arcs(f)[0].stimuli[0], Point::Kind::delay, "CLK", "Q", 100e-12, 5e-15);
    std::string deck = points_deck(bench, {point, point}, "test deck");
    EXPECT_EQ(deck.rfind("* test deck", 0), 0u);
    EXPECT_NE(deck.find("let count = 2\n"), std::string::npos);
    EXPECT_NE(deck.find("let kinds = vector(3)"), std::string::npos);
    EXPECT_NE(deck.find("x0 CLK D VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfxtp_1"), std::string::npos);

    Point wrong = point;
    wrong.related = "SCE";
    EXPECT_THROW(points_deck(bench, {wrong}, "t"), Error);
    wrong = point;
    wrong.rise_slot = 9;
    EXPECT_THROW(points_deck(bench, {wrong}, "t"), Error);
    wrong = point;
    wrong.slots[wrong.rise_slot]["CLK"] = false;
    EXPECT_THROW(points_deck(bench, {wrong}, "t"), Error);
}

TEST(Points, ResultsNeedEveryLine)
{
    Point point;
    point.rise_slot = 1;
    point.fall_slot = 2;
    auto good = spice::Results::parse("settle points = 1\nsettle cell_rise[0] = 1e-10\nsettle cell_fall[0] = 2e-10\n"
                                      "settle rise_transition[0] = 3e-11\nsettle fall_transition[0] = 4e-11\n",
                                      "d.sp");
    auto results = point_results(good, {point});
    EXPECT_DOUBLE_EQ(results[0].cell_fall, 2e-10);
    EXPECT_DOUBLE_EQ(results[0].fall_transition, 4e-11);

    auto short_run = spice::Results::parse("settle points = 0\n", "d.sp");
    EXPECT_THROW(point_results(short_run, {point}), spice::Error);
    auto missing = spice::Results::parse("settle points = 1\nsettle cell_rise[0] = 1e-10\n", "d.sp");
    EXPECT_THROW(point_results(missing, {point}), spice::Error);

    // a point that times only the falling output reads only its lines
    Point fall_only = point;
    fall_only.rise_slot = 0;
    auto falling = spice::Results::parse("settle points = 1\nsettle cell_fall[0] = 2e-10\n"
                                         "settle fall_transition[0] = 4e-11\n", "d.sp");
    auto fall_results = point_results(falling, {fall_only});
    EXPECT_DOUBLE_EQ(fall_results[0].cell_fall, 2e-10);
    EXPECT_TRUE(std::isnan(fall_results[0].cell_rise));
    EXPECT_THROW(point_results(falling, {point}), spice::Error);
    auto rising = spice::Results::parse("settle points = 1\nsettle cell_rise[0] = 1e-10\n"
                                        "settle rise_transition[0] = 3e-11\n", "d.sp");
    EXPECT_THROW(point_results(rising, {fall_only}), spice::Error);
}

TEST(Refine, MissRatioJustPastTheBound)
{
    RefineLimits limits;
    // 2.5 % of 400 ps is 10 ps
    EXPECT_LT(miss_ratio(409.9e-12, 400e-12, limits), 1);
    EXPECT_GT(miss_ratio(410.1e-12, 400e-12, limits), 1);
    EXPECT_GT(miss_ratio(389.9e-12, 400e-12, limits), 1);
    // below 40 ps the 1 ps floor governs
    EXPECT_LT(miss_ratio(20.9e-12, 20e-12, limits), 1);
    EXPECT_GT(miss_ratio(21.1e-12, 20e-12, limits), 1);
}

TEST(Refine, Round6KeepsSixDigits)
{
    EXPECT_DOUBLE_EQ(round6(1.2345678e-11), 1.23457e-11);
    EXPECT_DOUBLE_EQ(round6(0.5e-15), 0.5e-15);
}

namespace {

// a delay that is bilinear in slew and load passes at once; one with a bend in load gains points there
Runner analytic(std::function<double(double, double)> delay, int& calls)
{
    return [delay, &calls](const std::vector<Point>& points, const std::string&) {
        ++calls;
        std::vector<PointResult> out;
        for (const auto& point : points) {
            PointResult result;
            result.cell_rise = delay(point.slew, point.load);
            result.cell_fall = 0.9 * result.cell_rise;
            result.rise_transition = 0.5 * result.cell_rise;
            result.fall_transition = 0.4 * result.cell_rise;
            out.push_back(result);
        }
        return out;
    };
}

}

TEST(Refine, BilinearTablePassesWithoutPoints)
{
    int calls = 0;
    auto runner = analytic([](double s, double c) { return 100e-12 + 0.3 * s + 5e3 * c + 1e13 * s * c; }, calls);
    Axes axes{{10e-12, 100e-12, 1e-9}, {1e-15, 10e-15, 100e-15}};
    auto tables = measure_tables("cell", {one_arc()}, {axes}, RefineLimits{}, runner);
    EXPECT_TRUE(tables[0].passed);
    EXPECT_EQ(tables[0].rounds, 0);
    EXPECT_EQ(calls, 1);
    EXPECT_EQ(tables[0].cell_rise.index_1.size(), 3u);
    // 9 grid points, 6 + 6 interval centres, 4 cell centres
    EXPECT_EQ(tables[0].runs, 25);
}

TEST(Refine, CurvedLoadAxisGainsPoints)
{
    int calls = 0;
    auto runner = analytic([](double s, double c) { return 100e-12 + 0.3 * s + 1e-10 * std::sqrt(c / 1e-15); }, calls);
    Axes axes{{10e-12, 100e-12, 1e-9}, {1e-15, 10e-15, 100e-15}};
    auto tables = measure_tables("cell", {one_arc()}, {axes}, RefineLimits{}, runner);
    EXPECT_GT(tables[0].cell_rise.index_2.size(), 3u);
    EXPECT_EQ(tables[0].cell_rise.index_1.size(), 3u);
    EXPECT_GT(tables[0].rounds, 0);
}

TEST(Refine, TableThatKeepsMissingFails)
{
    int calls = 0;
    // a step in load that no added point can follow
    auto runner = analytic([](double, double c) { return c > 33e-15 ? 500e-12 : 100e-12; }, calls);
    Axes axes{{10e-12, 100e-12}, {1e-15, 100e-15}};
    auto tables = measure_tables("cell", {one_arc()}, {axes}, RefineLimits{}, runner);
    EXPECT_FALSE(tables[0].passed);
    EXPECT_EQ(tables[0].rounds, 3);
    EXPECT_GT(tables[0].worst_miss, 1);
}

TEST(Refine, SlowestSideStateIsKeptInEitherOrder)
{
    auto f = flip_flop();
    f.inputs = {"CLK", "D", "E"};
    f.next_state = "D";
    Arc arc = delay_arcs(f)[0];
    ASSERT_EQ(arc.stimuli.size(), 2u);
    for (int slow_first = 0; slow_first < 2; ++slow_first) {
        Runner runner = [&](const std::vector<Point>& points, const std::string&) {
            std::vector<PointResult> out;
            for (const auto& point : points) {
                bool e = point.slots[point.rise_slot].at("E");
                bool slow = e == static_cast<bool>(slow_first);
                PointResult result;
                result.cell_rise = slow ? 300e-12 : 200e-12;
                result.cell_fall = slow ? 150e-12 : 250e-12;
                result.rise_transition = slow ? 40e-12 : 30e-12;
                result.fall_transition = slow ? 20e-12 : 35e-12;
                out.push_back(result);
            }
            return out;
        };
        Axes axes{{10e-12, 100e-12}, {1e-15, 10e-15}};
        auto tables = measure_tables("cell", {arc}, {axes}, RefineLimits{}, runner);
        EXPECT_DOUBLE_EQ(tables[0].cell_rise.at(1, 1), 300e-12);
        EXPECT_DOUBLE_EQ(tables[0].cell_fall.at(0, 0), 250e-12);
        EXPECT_DOUBLE_EQ(tables[0].rise_transition.at(0, 1), 40e-12);
        EXPECT_DOUBLE_EQ(tables[0].fall_transition.at(1, 0), 35e-12);

        // the stimulus that set each entry, for the .meta file
        std::size_t slow = static_cast<std::size_t>(slow_first);
        EXPECT_EQ(tables[0].states[0], std::vector<std::size_t>(4, slow));
        EXPECT_EQ(tables[0].states[1], std::vector<std::size_t>(4, 1 - slow));
        EXPECT_EQ(arc.stimuli[slow].rise_state, slow ? "D=1 E=1" : "D=1 E=0");
    }
}

TEST(Capacitance, LargestChargeOfAnyStateInEitherOrder)
{
    auto pins = capacitance_stimuli(flip_flop());
    for (int order = 0; order < 2; ++order) {
        Runner runner = [&](const std::vector<Point>& points, const std::string&) {
            std::vector<PointResult> out;
            for (const auto& point : points) {
                bool other = point.related == "CLK" ? point.slots[0].at("D") : point.slots[0].at("CLK");
                bool large = other == static_cast<bool>(order);
                PointResult result;
                result.rise_charge = (large ? 3.6e-15 : 1.8e-15);  // 2 fF or 1 fF at 1.8 V
                result.fall_charge = (large ? 1.8e-15 : 2.7e-15);  // 1 fF or 1.5 fF
                out.push_back(result);
            }
            return out;
        };
        auto c = measure_capacitance("cell", 1.8, pins, 10e-12, 1e-15, runner);
        EXPECT_NEAR(c[0].rise, 2e-15, 1e-21);
        EXPECT_NEAR(c[0].fall, 1.5e-15, 1e-21);
    }
    Runner nothing = [](const std::vector<Point>& points, const std::string&) {
        return std::vector<PointResult>(points.size());
    };
    EXPECT_THROW(measure_capacitance("cell", 1.8, pins, 10e-12, 1e-15, nothing), Error);
}

namespace {

recognise::Function with_clear()
{
    auto f = flip_flop();
    f.cell = "sky130_fd_sc_hd__dfrtp_4";
    f.inputs = {"CLK", "D", "RESET_B"};
    f.clear = "!RESET_B";
    return f;
}

recognise::Function clock_gate()
{
    recognise::Function f = flip_flop();
    f.cell = "sky130_fd_sc_hd__dlclkp_1";
    f.group = recognise::Group::clock_gate;
    f.inputs = {"CLK", "GATE"};
    f.outputs = {"GCLK"};
    f.next_state = "GATE";
    f.output_function = {{"GCLK", "CLK&IQ"}};
    return f;
}

const Arc& arc_of(const std::vector<Arc>& arcs, const std::string& related)
{
    for (const auto& arc : arcs)
        if (arc.related_pin == related)
            return arc;
    throw std::runtime_error("no arc from " + related);
}

}

TEST(Arcs, ClearHoldsResetInactiveOnTheClockArc)
{
    auto arcs = delay_arcs(with_clear());
    ASSERT_EQ(arcs.size(), 2u);
    const auto& clocked = arc_of(arcs, "CLK");
    ASSERT_EQ(clocked.stimuli.size(), 1u);
    for (const auto& levels : clocked.stimuli[0].slots)
        EXPECT_TRUE(levels.at("RESET_B"));
    EXPECT_EQ(clocked.stimuli[0].rise_state, "D=1");
}

TEST(Arcs, ClearArcFallsInEveryStateOfClockAndData)
{
    auto arcs = delay_arcs(with_clear());
    const auto& clear = arc_of(arcs, "RESET_B");
    EXPECT_EQ(clear.timing_type, "clear");
    EXPECT_EQ(clear.timing_sense, "positive_unate");
    EXPECT_FALSE(clear.rises());
    EXPECT_TRUE(clear.falls());
    ASSERT_EQ(clear.stimuli.size(), 4u);
    std::set<std::string> states;
    for (const auto& s : clear.stimuli) {
        EXPECT_EQ(s.rise_slot, 0);
        ASSERT_EQ(s.fall_slot, 3);
        EXPECT_TRUE(s.slots[2].at("RESET_B"));
        EXPECT_FALSE(s.slots[3].at("RESET_B"));
        // the stored 1 is set by a clock edge with D=1 before the side state moves in
        EXPECT_TRUE(s.slots[1].at("D"));
        EXPECT_TRUE(s.slots[1].at("CLK"));
        states.insert(s.fall_state);
    }
    EXPECT_EQ(states, (std::set<std::string>{"CLK=0 D=0", "CLK=0 D=1", "CLK=1 D=0", "CLK=1 D=1"}));
}

TEST(Arcs, PresetOnAnInvertedOutputFalls)
{
    auto f = flip_flop();
    f.inputs = {"CLK", "D", "SET_B"};
    f.preset = "!SET_B";
    f.output_function["Q"] = "IQ_N";
    auto arcs = delay_arcs(f);
    const auto& preset = arc_of(arcs, "SET_B");
    EXPECT_EQ(preset.timing_type, "clear");
    EXPECT_EQ(preset.timing_sense, "positive_unate");
    EXPECT_TRUE(preset.falls());

    f.output_function["Q"] = "IQ";
    auto direct_arcs = delay_arcs(f);
    const auto& direct = arc_of(direct_arcs, "SET_B");
    EXPECT_EQ(direct.timing_type, "preset");
    EXPECT_EQ(direct.timing_sense, "negative_unate");
    EXPECT_TRUE(direct.rises());
    EXPECT_FALSE(direct.falls());
}

TEST(Arcs, ScanFlopNamesEveryStateThatSwitches)
{
    auto f = flip_flop();
    f.cell = "sky130_fd_sc_hd__sdfxtp_1";
    f.inputs = {"CLK", "D", "SCD", "SCE"};
    f.next_state = "(D&!SCE) | (SCD&SCE)";
    const auto clocked = delay_arcs(f).front();
    std::set<std::string> rising, falling;
    for (const auto& s : clocked.stimuli) {
        rising.insert(s.rise_state);
        falling.insert(s.fall_state);
    }
    EXPECT_EQ(rising, (std::set<std::string>{"D=1 SCD=0 SCE=0", "D=1 SCD=1 SCE=0", "D=0 SCD=1 SCE=1",
                                             "D=1 SCD=1 SCE=1"}));
    EXPECT_EQ(falling, (std::set<std::string>{"D=0 SCD=0 SCE=0", "D=0 SCD=1 SCE=0", "D=0 SCD=0 SCE=1",
                                              "D=1 SCD=0 SCE=1"}));
}

TEST(Arcs, EnableFlopSwitchesOnlyWhenEnabled)
{
    auto f = flip_flop();
    f.cell = "sky130_fd_sc_hd__edfxtp_1";
    f.inputs = {"CLK", "D", "DE"};
    f.next_state = "(D&DE) | (!DE&IQ)";
    const auto clocked = delay_arcs(f).front();
    ASSERT_EQ(clocked.stimuli.size(), 1u);
    EXPECT_EQ(clocked.stimuli[0].rise_state, "D=1 DE=1");
    EXPECT_EQ(clocked.stimuli[0].fall_state, "D=0 DE=1");

    auto toggle = f;
    toggle.next_state = "(D&!IQ) | (!D&IQ)";
    EXPECT_THROW(delay_arcs(toggle), Error);
}

TEST(Arcs, ClockGatePassesTheClockWhenEnabled)
{
    auto arcs = delay_arcs(clock_gate());
    ASSERT_EQ(arcs.size(), 1u);
    const auto& gated = arcs.front();
    EXPECT_EQ(gated.pin, "GCLK");
    EXPECT_EQ(gated.related_pin, "CLK");
    EXPECT_EQ(gated.timing_type, "combinational");
    EXPECT_EQ(gated.timing_sense, "positive_unate");
    ASSERT_EQ(gated.stimuli.size(), 1u);
    const auto& s = gated.stimuli[0];
    EXPECT_EQ(s.rise_state, "GATE=1");
    EXPECT_TRUE(s.slots[s.rise_slot].at("CLK"));
    EXPECT_FALSE(s.slots[s.fall_slot].at("CLK"));
    for (const auto& levels : s.slots)
        EXPECT_TRUE(levels.at("GATE"));
}

TEST(Arcs, ExpectedLevelsFollowTheFunction)
{
    // the enable latch is closed while CLK is high, so a GATE raised then reaches GCLK only a cycle later
    std::vector<Levels> slots = {{{"CLK", false}, {"GATE", false}}, {{"CLK", true}, {"GATE", false}},
                                 {{"CLK", true}, {"GATE", true}},   {{"CLK", false}, {"GATE", true}},
                                 {{"CLK", true}, {"GATE", true}}};
    EXPECT_EQ(expected_levels(clock_gate(), slots, "CLK", "GCLK"),
              (std::vector<int>{0, 0, 0, 0, 0, 0, 0, 0, 0, 1}));

    // a flip-flop's state is unknown until its first edge
    std::vector<Levels> flop = {{{"CLK", false}, {"D", true}}, {{"CLK", true}, {"D", true}}};
    EXPECT_EQ(expected_levels(flip_flop(), flop, "CLK", "Q"), (std::vector<int>{-1, -1, -1, 1}));

    // data moving with the capturing edge has no defined outcome
    std::vector<Levels> racing = {{{"CLK", false}, {"D", false}, {"RESET_B", true}},
                                  {{"CLK", true}, {"D", true}, {"RESET_B", false}}};
    EXPECT_THROW(expected_levels(with_clear(), racing, "RESET_B", "Q"), Error);
}

TEST(Refine, SlowestOfPicksTheLargestInEitherOrder)
{
    const double none = std::nan("");
    EXPECT_EQ(slowest_of({300e-12, 200e-12}), 0u);
    EXPECT_EQ(slowest_of({200e-12, 300e-12}), 1u);
    EXPECT_EQ(slowest_of({none, 200e-12, 300e-12}), 2u);
    EXPECT_EQ(slowest_of({300e-12, none, 200e-12}), 0u);
    EXPECT_THROW(slowest_of({none, none}), Error);
    EXPECT_THROW(slowest_of({}), Error);
}

TEST(Refine, FallOnlyArcHasNoRiseTables)
{
    int calls = 0;
    auto runner = analytic([](double s, double c) { return 100e-12 + 0.3 * s + 5e3 * c; }, calls);
    Arc clear = arc_of(delay_arcs(with_clear()), "RESET_B");
    Axes axes{{10e-12, 100e-12}, {1e-15, 10e-15}};
    auto tables = measure_tables("cell", {clear}, {axes}, RefineLimits{}, runner);
    EXPECT_TRUE(tables[0].passed);
    EXPECT_TRUE(tables[0].cell_rise.values.empty());
    EXPECT_TRUE(tables[0].rise_transition.values.empty());
    EXPECT_EQ(tables[0].cell_fall.values.size(), 4u);
    EXPECT_TRUE(tables[0].states[0].empty());
    EXPECT_EQ(tables[0].states[1].size(), 4u);
}

TEST(Points, ClearPointTimesOnlyItsFall)
{
    auto f = with_clear();
    auto bench = bench_for(f);
    bench.ports = {"CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"};
    auto arcs = delay_arcs(f);
    auto point = point_of(arc_of(arcs, "RESET_B").stimuli[0], Point::Kind::delay, "RESET_B", "Q", 100e-12, 5e-15);
    std::string deck = points_deck(bench, {point}, "clear deck");
    EXPECT_NE(deck.find("let rise_timed[0] = 0.000000000e+00"), std::string::npos);
    EXPECT_NE(deck.find("let fall_timed[0] = 1.000000000e+00"), std::string::npos);

    Point none = point;
    none.fall_slot = 0;
    EXPECT_THROW(points_deck(bench, {none}, "t"), Error);
    Point charge = point;
    charge.kind = Point::Kind::charge;
    EXPECT_THROW(points_deck(bench, {charge}, "t"), Error);
}
