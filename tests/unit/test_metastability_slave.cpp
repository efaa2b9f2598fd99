#include <gtest/gtest.h>

#include <array>
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "liberty/template.hpp"
#include "measure/bench.hpp"
#include "measure/metastability.hpp"
#include "measure/metastability_steps.hpp"
#include "netlist/netlist.hpp"
#include "recognise/function.hpp"
#include "support.hpp"

using namespace settle;
using namespace settle::measure;

namespace {

const std::string cases = SETTLE_SOURCE_DIR "/tests/cases/metastability/";
const std::string fixtures = SETTLE_SOURCE_DIR "/tests/fixtures/";
const std::string settle_binary = SETTLE_BINARY;
const std::string prefix = "sky130_fd_sc_hd__";

std::string file_text(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot be read");
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

recognise::Function case_function(const std::string& cell)
{
    std::string name = prefix + cell;
    std::ifstream in(cases + name + ".function");
    if (!in)
        throw std::runtime_error(name + ".function: cannot be read");
    return recognise::read(in, name + ".function");
}

// the bench of a cell on its committed extracted netlist, two workers, runs below a temporary folder
Bench fixture_bench(const std::string& cell, const std::string& runs, recognise::Function& function)
{
    auto kit = liberty::Template::read(support::kit(support::kit_liberty));
    std::string name = prefix + cell;
    std::string path = fixtures + "extracted/" + name + ".spice";
    auto netlist = netlist::read(path);
    const auto& subckt = netlist.cell(name);
    function = recognise::recognise(subckt);
    auto bench = cell_bench(function, subckt, path, parse_corner("tt_025C_1v80"), kit_models("sky130hd", "tt"),
                            kit.header().thresholds);
    bench.pool.run_root = support::temp_path(runs);
    bench.pool.workers = 2;
    std::filesystem::remove_all(bench.pool.run_root);
    return bench;
}

LoopConditions middle_conditions()
{
    LoopConditions conditions;
    conditions.related_slew = 0.5e-9;
    conditions.constrained_slew = 0.5e-9;
    conditions.load = 0.5e-15;
    conditions.largest_load = 0.162058e-12;
    return conditions;
}

}

// Expected stimulus of the slave loop, worked out from each .function file. The second loop holds while CLK is
// low, so it is open while CLK is high and closes on CLK falling. The data pin and its side levels are the
// master's, because the data reaches the slave through the master. A preceding cycle shows the old value at Q.
// Q still shows the old value at the falling edge near the balance, so it crosses on the early side of either
// data edge (sign +1), as the runs of all four cells show. The slave is timed at half the supply with no
// undisturbed delay.
TEST(Metastability, SlaveLoopStimulusOfTheFourFlipFlops)
{
    struct Expected {
        std::string cell;
        Levels side;
    };
    std::vector<Expected> expected{
        {"dfxtp_1", {}},
        {"dfrtp_4", {{"RESET_B", true}}},
        {"sdfxtp_1", {{"SCD", false}, {"SCE", false}}},
        {"edfxtp_1", {{"DE", true}}},
    };
    for (const auto& want : expected) {
        SCOPED_TRACE(want.cell);
        auto function = case_function(want.cell);
        ASSERT_EQ(function.loops.size(), 2u);
        EXPECT_FALSE(function.loops[1].holds_when_clock_high);

        auto master = loop_stimulus(function);
        auto slave = loop_stimulus(function, LoopRole::slave);
        EXPECT_FALSE(master.slave);
        EXPECT_TRUE(slave.slave);
        EXPECT_EQ(slave.data, "D");
        EXPECT_EQ(slave.output, "Q");
        EXPECT_EQ(slave.side, want.side);
        EXPECT_EQ(slave.side, master.side);
        EXPECT_TRUE(slave.open_level) << "the slave closes on CLK falling";
        EXPECT_FALSE(master.open_level) << "the master closes on CLK rising";
        EXPECT_TRUE(slave.flip_flop);
        EXPECT_FALSE(slave.output_delay);
        EXPECT_EQ(slave.early_high, (std::array<bool, 2>{true, false}));
        EXPECT_EQ(slave.output_sign, (std::array<int, 2>{+1, +1}));
        const auto& nets = function.loops[1].nets;
        EXPECT_EQ(slave.nodes[0], "x0." + nets.at(0));
        EXPECT_EQ(slave.nodes[1], "x0." + nets.at(1));
        EXPECT_NE(slave.nodes, master.nodes);
    }
}

// a latch and a clock gate have one loop; a flip-flop with one loop, or whose second loop holds in the wrong
// phase, has no slave to drive
TEST(Metastability, SlaveLoopOfACellWithoutOneFails)
{
    for (const auto& [cell, word] : std::vector<std::pair<std::string, std::string>>{{"dlxtp_1", "a latch"},
                                                                                   {"dlclkp_1", "a clock gate"}}) {
        SCOPED_TRACE(cell);
        auto function = case_function(cell);
        EXPECT_EQ(loop_stimulus(function).slave, false);
        std::string message = support::error_of<Error>([&] { loop_stimulus(function, LoopRole::slave); });
        EXPECT_NE(message.find(prefix + cell + ": " + word + " has one storage loop and no slave loop"),
                  std::string::npos)
            << message;
    }

    auto function = case_function("dfxtp_1");
    auto one_loop = function;
    one_loop.loops.pop_back();
    EXPECT_EQ(loop_stimulus(one_loop).data, "D");
    EXPECT_NE(support::error_of<Error>([&] { loop_stimulus(one_loop, LoopRole::slave); }).find("no slave loop"),
              std::string::npos);

    auto one_net = function;
    one_net.loops[1].nets.resize(1);
    EXPECT_NE(support::error_of<Error>([&] { loop_stimulus(one_net, LoopRole::slave); }), "");

    auto same_phase = function;
    same_phase.loops[1].holds_when_clock_high = true;
    std::string message = support::error_of<Error>([&] { loop_stimulus(same_phase, LoopRole::slave); });
    EXPECT_NE(message.find("the second loop holds while CLK is high"), std::string::npos) << message;
}

// the command refuses a slave of a latch before any netlist is read, an unknown loop, and a slave with --annotate
TEST(Metastability, SlaveCommandRefusals)
{
    REQUIRE_KIT(liberty_path, support::kit_liberty);
    std::string meta = support::temp_path("slave_refused.meta");
    std::remove(meta.c_str());
    auto command = [&](const std::string& cell, const std::string& more) {
        std::string name = prefix + cell;
        return support::run(settle_binary + " metastability --liberty " + liberty_path + " --spice " + fixtures
                            + "extracted/" + name + ".spice --reference " + fixtures + "extracted/" + name
                            + ".spice --cell " + name + " --function " + cases + name
                            + ".function --corner tt_025C_1v80 --meta " + meta + " --jobs 1 " + more);
    };
    struct Refusal {
        std::string cell, options, message;
    };
    for (const auto& refusal : std::vector<Refusal>{
             {"dlxtp_1", "--loop slave", "a latch has one storage loop and no slave loop"},
             {"dlclkp_1", "--loop slave", "a clock gate has one storage loop and no slave loop"},
             {"dfxtp_1", "--loop sideways", "--loop takes master or slave"},
             {"dfxtp_1", "--loop slave --annotate " + meta, "--annotate takes the master loop alone"}}) {
        SCOPED_TRACE(refusal.cell + " " + refusal.options);
        auto start = std::chrono::steady_clock::now();
        auto result = command(refusal.cell, refusal.options);
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        EXPECT_NE(result.status, 0) << result.output;
        EXPECT_NE(result.output.find(refusal.message), std::string::npos) << result.output;
        EXPECT_FALSE(std::filesystem::exists(meta));
        EXPECT_LT(seconds, 30) << "no ngspice run before the refusal";
    }
}

// the slave's deck moves the opening clock edge in a behavioural source and holds the data in a fixed ramp that
// ends 0.3 ns ahead of the far run's opening ramp; the master's deck moves the data edge
TEST(Metastability, SlaveDeckMovesTheOpeningEdge)
{
    REQUIRE_KIT(liberty_path, support::kit_liberty);
    recognise::Function function;
    auto bench = fixture_bench("dfxtp_1", "slave_deck", function);
    auto conditions = middle_conditions();
    auto master = loop_stimulus(function);
    auto slave = loop_stimulus(function, LoopRole::slave);
    auto master_edges = loop_edges(bench, bench, master, conditions);
    auto slave_edges = loop_edges(bench, bench, slave, conditions);

    const auto& time = slave_edges.edges[fit::rising].time;
    EXPECT_DOUBLE_EQ(time.clock_fraction, 1 - bench.thresholds.input_fall);
    EXPECT_DOUBLE_EQ(time.opening_fraction, bench.thresholds.input_rise);
    double far_opening = time.close - time.far - time.opening_fraction * time.clock_ramp;
    EXPECT_NEAR(far_opening - (time.data_start + time.data_ramp), 0.3e-9, 1e-15);
    EXPECT_GT(time.data_start, time.release + time.clock_ramp);

    std::string slave_deck = deck_of(slave_edges.edges[fit::rising], "playback.sp", {}, "let runs = 0\n", 5e-12,
                                     "slave", false);
    std::string master_deck = deck_of(master_edges.edges[fit::rising], "playback.sp", {}, "let runs = 0\n", 5e-12,
                                      "master", false);
    auto line_of = [](const std::string& deck, const std::string& start) {
        std::istringstream in(deck);
        for (std::string line; std::getline(in, line);)
            if (line.rfind(start, 0) == 0)
                return line;
        return std::string();
    };
    std::string clock = line_of(slave_deck, "b_CLK ");
    EXPECT_NE(clock.find("+ coarse + resid"), std::string::npos) << clock;
    EXPECT_NE(clock.find("min(min(max("), std::string::npos) << clock;
    EXPECT_EQ(line_of(slave_deck, "v_CLK "), "");
    std::string data = line_of(slave_deck, "v_D ");
    EXPECT_NE(data.find("pwl("), std::string::npos) << data;
    EXPECT_EQ(data.find("coarse"), std::string::npos) << data;

    EXPECT_NE(line_of(master_deck, "v_CLK ").find("pwl("), std::string::npos);
    EXPECT_NE(line_of(master_deck, "b_D ").find("+ coarse + resid"), std::string::npos);
    std::filesystem::remove_all(bench.pool.run_root);
}

// with ngspice

// A starting bracket wholly on one side of both slave balances (281 ps rising, 249 ps falling), not widened, must
// stop at its ends before any bisection: high times of 330 and 380 ps keep the new value, and runts that stay
// under the threshold (offsets of -99.7 and -50 ps) keep the old one.
TEST(Metastability, SlaveBracketOnOneSideFails)
{
    REQUIRE_KIT(liberty_path, support::kit_liberty);
    recognise::Function function;
    auto bench = fixture_bench("dfxtp_1", "slave_bracket", function);
    for (const auto& [low, high] : std::vector<std::pair<double, double>>{{330e-12, 380e-12}, {-99.7e-12, -50e-12}}) {
        SCOPED_TRACE(low);
        MetastabilityLimits limits;
        limits.low = low;
        limits.high = high;
        limits.first_doublings = 0;
        limits.doublings = 0;

        std::string message = support::error_of<Error>([&] {
            measure_metastability(bench, bench, function, middle_conditions(), limits, LoopRole::slave);
        });
        std::cout << "slave bracket on one side: \"" << message << "\"\n";
        EXPECT_NE(message.find("settle alike"), std::string::npos) << message;

        // the deck stopped at its ends: no bisection step and no doubling, counted in its own log
        auto at = message.rfind(" in ");
        ASSERT_NE(at, std::string::npos) << message;
        std::string deck = message.substr(at + 4);
        std::ifstream in(deck.substr(0, deck.size() - 3) + ".log");
        std::stringstream log;
        log << in.rdbuf();
        EXPECT_NE(log.str().find("settle steps = 0\n"), std::string::npos) << log.str();
        EXPECT_NE(log.str().find("settle doublings = 0\n"), std::string::npos) << log.str();
    }
    std::filesystem::remove_all(bench.pool.run_root);
}

// the recorded slave run of dfxtp_1, judged as a master's file is: tau by the fit and by divergence agree, and
// the load check, the repeat and the output timing miss with the errors that the run measured
TEST(Metastability, SlaveRunJudged)
{
    std::string text = file_text(cases + "dfxtp_1.slave.meta");
    EXPECT_EQ(text.rfind("# metastability lines of a settle metastability --loop slave run of " + prefix + "dfxtp_1", 0),
              0u);
    auto result = read_metastability(text, "dfxtp_1.slave.meta");
    judge(result);
    EXPECT_EQ(result.stimulus.nodes, (std::array<std::string, 2>{"x0.a_891_413", "x0.a_1059_315"}));
    EXPECT_FALSE(result.stimulus.output_delay);
    for (int edge : {fit::rising, fit::falling}) {
        EXPECT_EQ(result.edges[edge].undisturbed, 0);
        EXPECT_EQ(result.edges[edge].level, 0.9);
        EXPECT_NEAR(result.fits[edge].tau, 70.3e-12, 0.1e-12);
    }
    EXPECT_NEAR(result.divergence_tau, 70.41e-12, 0.01e-12);
    EXPECT_TRUE(result.taus_pass);
    EXPECT_TRUE(result.offsets_check.pass);
    EXPECT_TRUE(result.widths_check.pass);
    EXPECT_TRUE(result.second_check.pass);
    EXPECT_FALSE(result.load_pass);
    EXPECT_NEAR(result.large_load_width / result.small_load_width, 0.427, 0.001);
    EXPECT_FALSE(result.repeat_check.pass);
    EXPECT_NEAR(result.repeat_check.value, 2.34e-12, 0.01e-12);
    EXPECT_FALSE(result.output_check.pass);
    EXPECT_NEAR(result.output_check.value, 1.19, 0.01);
    EXPECT_FALSE(result.gates_pass());

    std::string report = support::temp_path("slave_check.txt");
    std::remove(report.c_str());
    auto run = support::run(settle_binary + " check-metastability --meta " + cases + "dfxtp_1.meta " + cases
                            + "dfxtp_1.slave.meta --report " + report);
    EXPECT_EQ(run.status, 1) << run.output;
    EXPECT_NE(run.output.find("a gate misses"), std::string::npos) << run.output;
    std::remove(report.c_str());
}
