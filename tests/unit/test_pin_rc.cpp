#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>

#include "liberty/ast.hpp"
#include "measure/arcs.hpp"
#include "measure/bench.hpp"
#include "measure/pin_rc.hpp"
#include "netlist/netlist.hpp"
#include "spice/deck.hpp"
#include "spice/results.hpp"
#include "support.hpp"

using namespace settle;
using namespace settle::measure;

namespace fs = std::filesystem;

namespace {

const std::string source = SETTLE_SOURCE_DIR;

std::string library_text(const std::string& pins)
{
    return "library (trial) {\n  capacitive_load_unit (1, \"pf\") ;\n  cell (\"sky130_fd_sc_hd__dfxtp_1\") {\n" + pins
           + "  }\n}\n";
}

std::string pin_text(const std::string& name, const std::string& rise, const std::string& fall)
{
    std::string text = "    pin (\"" + name + "\") {\n      direction : input ;\n";
    if (!rise.empty())
        text += "      rise_capacitance : " + rise + " ;\n";
    if (!fall.empty())
        text += "      fall_capacitance : " + fall + " ;\n";
    return text + "    }\n";
}

std::string picofarads(double farads)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.12g", farads * 1e12);
    return text;
}

PinRc second_value(const std::string& pin, double rise, double fall)
{
    PinRc value;
    value.pin = pin;
    value.rise = rise;
    value.fall = fall;
    return value;
}

}

// two linear capacitors stand in for the cell; ngspice runs without models, so the deck is short
TEST(PinRc, LinearCapacitorsByHand)
{
    auto function = support::flip_flop();
    function.cell = "settle_pin_rc_capacitors";
    std::string path = source + "/tests/cases/spice/pin_rc_capacitors.spice";
    auto netlist = netlist::read(path);
    auto bench = cell_bench(function, netlist.cell(function.cell), path, parse_corner("tt_025C_1v80"), "",
                            liberty::Thresholds{});
    bench.pool.run_root = support::temp_path("pin_rc_hand");
    bench.pool.workers = 1;
    fs::remove_all(bench.pool.run_root);

    PinRcSetup setup;
    std::vector<PinStimuli> pins = capacitance_stimuli(function);
    for (auto& pin : pins)
        pin.stimuli.resize(1);
    std::vector<RcPoint> points{{"CLK", pins[0].stimuli[0]}, {"D", pins[1].stimuli[0]}};
    auto outcome = spice::run({{"hand", pin_rc_deck(bench, points, setup, "hand")}}, bench.pool).front();
    auto delays = pin_rc_results(outcome.results, points.size());
    fs::remove_all(bench.pool.run_root);

    // 50 % of a step through R into C is reached after R C ln 2
    const double capacitance[] = {3e-15, 1.5e-15};
    for (std::size_t k = 0; k < 2; ++k) {
        double hand = setup.resistor * capacitance[k] * std::log(2.0);
        EXPECT_NEAR(delays[k].pin_rise, hand, 0.01 * hand) << points[k].pin;
        EXPECT_NEAR(delays[k].pin_fall, hand, 0.01 * hand) << points[k].pin;
        double calibration = setup.resistor * setup.calibration * std::log(2.0);
        EXPECT_NEAR(delays[k].calibration_rise, calibration, 0.01 * calibration);
        EXPECT_NEAR(delays[k].calibration_fall, calibration, 0.01 * calibration);
        EXPECT_NEAR(equivalent_capacitance(delays[k].pin_rise, delays[k].calibration_rise, setup.calibration),
                    capacitance[k], 0.01 * capacitance[k])
            << points[k].pin << " rise";
        EXPECT_NEAR(equivalent_capacitance(delays[k].pin_fall, delays[k].calibration_fall, setup.calibration),
                    capacitance[k], 0.01 * capacitance[k])
            << points[k].pin << " fall";
    }
}

TEST(PinRc, LargestStateInEitherOrder)
{
    auto pins = capacitance_stimuli(support::flip_flop());
    for (int order = 0; order < 2; ++order) {
        RcRunner runner = [&](const std::vector<RcPoint>& points) {
            std::vector<RcDelays> out;
            for (const auto& point : points) {
                std::string other = point.pin == "CLK" ? "D" : "CLK";
                bool large = point.stimulus.slots[0].at(other) == static_cast<bool>(order);
                RcDelays delays;
                delays.calibration_rise = delays.calibration_fall = 20e-12;
                delays.pin_rise = large ? 30e-12 : 20e-12;  // 3 fF or 2 fF
                delays.pin_fall = large ? 15e-12 : 25e-12;  // 1.5 fF or 2.5 fF
                out.push_back(delays);
            }
            return out;
        };
        auto values = measure_pin_rc("cell", pins, 2e-15, runner);
        ASSERT_EQ(values.size(), 2u);
        EXPECT_NEAR(values[0].rise, 3e-15, 1e-21);
        EXPECT_NEAR(values[0].fall, 2.5e-15, 1e-21);
        EXPECT_EQ(values[0].rise_state, order ? "D=1" : "D=0");
        EXPECT_EQ(values[0].fall_state, order ? "D=0" : "D=1");
        EXPECT_EQ(values[0].runs, 2);
    }

    RcRunner short_runner = [](const std::vector<RcPoint>& points) {
        return std::vector<RcDelays>(points.size() - 1, RcDelays{20e-12, 20e-12, 20e-12, 20e-12});
    };
    EXPECT_THROW(measure_pin_rc("cell", pins, 2e-15, short_runner), Error);
    RcRunner zero_runner = [](const std::vector<RcPoint>& points) { return std::vector<RcDelays>(points.size()); };
    EXPECT_THROW(measure_pin_rc("cell", pins, 2e-15, zero_runner), Error);
}

TEST(PinRc, RatioJustInsideAndPastTheBound)
{
    const double second = 2e-15;
    struct Case {
        double ratio;
        bool passes;
    };
    const Case cases[] = {{capacitance_bound * 0.999, true},
                          {capacitance_bound * 1.001, false},
                          {1 / capacitance_bound * 1.001, true},
                          {1 / capacitance_bound * 0.999, false}};
    for (const auto& c : cases) {
        std::string written = picofarads(second * c.ratio);
        auto library = liberty::parse(library_text(pin_text("CLK", written, written)), "trial.lib");
        auto checks = compare_capacitance(library, "sky130_fd_sc_hd__dfxtp_1", {second_value("CLK", second, second)},
                                          capacitance_bound, "trial.lib");
        ASSERT_EQ(checks.size(), 2u);
        for (const auto& check : checks) {
            EXPECT_NEAR(check.ratio, c.ratio, 1e-9);
            EXPECT_EQ(check.passed, c.passes) << check.edge << " at ratio " << c.ratio;
        }
    }

    // one edge doubled fails on that edge only
    auto library = liberty::parse(library_text(pin_text("CLK", "0.004", "0.002")), "trial.lib");
    auto checks = compare_capacitance(library, "sky130_fd_sc_hd__dfxtp_1", {second_value("CLK", 2e-15, 2e-15)},
                                      capacitance_bound, "trial.lib");
    EXPECT_EQ(checks[0].edge, "rise");
    EXPECT_FALSE(checks[0].passed);
    EXPECT_TRUE(checks[1].passed);
}

TEST(PinRc, MissingOrGarbledResultFails)
{
    auto good = spice::Results::parse("settle points = 1\nsettle pin_rise[0] = 2.3e-11\n"
                                      "settle calibration_rise[0] = 2.77e-11\nsettle pin_fall[0] = 2.1e-11\n"
                                      "settle calibration_fall[0] = 2.77e-11\n",
                                      "d.sp");
    auto delays = pin_rc_results(good, 1);
    EXPECT_DOUBLE_EQ(delays[0].pin_fall, 2.1e-11);
    EXPECT_DOUBLE_EQ(delays[0].calibration_rise, 2.77e-11);

    auto missing = spice::Results::parse("settle points = 1\nsettle pin_rise[0] = 2.3e-11\n"
                                         "settle calibration_rise[0] = 2.77e-11\nsettle pin_fall[0] = 2.1e-11\n",
                                         "d.sp");
    EXPECT_NE(support::error_of<spice::Error>([&] { pin_rc_results(missing, 1); }).find("calibration_fall[0]"),
              std::string::npos);
    auto short_run = spice::Results::parse("settle points = 0\n", "d.sp");
    EXPECT_THROW(pin_rc_results(short_run, 1), spice::Error);
    auto negative = spice::Results::parse("settle points = 1\nsettle pin_rise[0] = -2.3e-11\n"
                                          "settle calibration_rise[0] = 2.77e-11\nsettle pin_fall[0] = 2.1e-11\n"
                                          "settle calibration_fall[0] = 2.77e-11\n",
                                          "d.sp");
    EXPECT_THROW(pin_rc_results(negative, 1), spice::Error);
    EXPECT_THROW(spice::Results::parse("settle points = 1\nsettle pin_rise[0] = 2.3e-11ps\n", "d.sp"), spice::Error);
}

TEST(PinRc, LibertyWithoutCapacitanceFails)
{
    const std::string cell = "sky130_fd_sc_hd__dfxtp_1";
    std::vector<PinRc> second{second_value("CLK", 2e-15, 2e-15), second_value("D", 2e-15, 2e-15)};
    auto check = [&](const std::string& pins) {
        auto library = liberty::parse(library_text(pins), "trial.lib");
        return support::error_of<Error>([&] { compare_capacitance(library, cell, second, capacitance_bound, "trial.lib"); });
    };
    EXPECT_EQ(check(pin_text("CLK", "0.002", "0.002") + pin_text("D", "0.002", "0.002")), "");
    EXPECT_NE(check(pin_text("CLK", "0.002", "0.002") + pin_text("D", "", "0.002")).find("rise_capacitance"),
              std::string::npos);
    EXPECT_NE(check(pin_text("CLK", "0.002", "") + pin_text("D", "0.002", "0.002")).find("fall_capacitance"),
              std::string::npos);
    EXPECT_NE(check(pin_text("CLK", "0.002", "0.002")).find("no pin D"), std::string::npos);
    EXPECT_NE(check(pin_text("CLK", "0.002", "0.002") + pin_text("D", "0.002", "\"two\"")), "");
    EXPECT_NE(check(pin_text("CLK", "0.002", "0.002") + pin_text("D", "0.002", "0")), "");

    auto other = liberty::parse(library_text(pin_text("CLK", "0.002", "0.002")), "trial.lib");
    EXPECT_THROW(compare_capacitance(other, "sky130_fd_sc_hd__dlxtp_1", second, capacitance_bound, "trial.lib"), Error);
}

TEST(PinRc, DeckHasEveryPointAndRejectsBadStimuli)
{
    auto function = support::flip_flop();
    Bench bench;
    bench.cell = function.cell;
    bench.netlist = "cell.spice";
    bench.ports = {"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"};
    bench.inputs = function.inputs;
    bench.outputs = function.outputs;
    bench.power = function.power;
    bench.ground = function.ground;
    bench.corner = parse_corner("tt_025C_1v80");
    auto pins = capacitance_stimuli(function);
    std::vector<RcPoint> points{{"CLK", pins[0].stimuli[0]}, {"D", pins[1].stimuli[1]}};
    std::string deck = pin_rc_deck(bench, points, PinRcSetup{}, "rc deck");
    EXPECT_EQ(deck.rfind("* rc deck", 0), 0u);
    EXPECT_NE(deck.find("let count = 2\n"), std::string::npos);
    EXPECT_NE(deck.find("let driven_CLK_all[0] = 1.000000000e+00"), std::string::npos);
    EXPECT_NE(deck.find("let driven_CLK_all[1] = 0.000000000e+00"), std::string::npos);
    EXPECT_NE(deck.find("c_calibration calibration 0 2.000000000e-15"), std::string::npos);

    auto wrong = points;
    wrong[0].pin = "SCE";
    EXPECT_THROW(pin_rc_deck(bench, wrong, PinRcSetup{}, "t"), Error);
    wrong = points;
    wrong[0].stimulus.slots[wrong[0].stimulus.rise_slot]["CLK"] = false;
    EXPECT_THROW(pin_rc_deck(bench, wrong, PinRcSetup{}, "t"), Error);
    wrong = points;
    wrong[0].stimulus.fall_slot = 9;
    EXPECT_THROW(pin_rc_deck(bench, wrong, PinRcSetup{}, "t"), Error);
    PinRcSetup short_slot;
    short_slot.slot = 100e-12;
    EXPECT_THROW(pin_rc_deck(bench, points, short_slot, "t"), Error);
}

// a simulator that prints no result line fails the command and leaves no report
TEST(PinRc, CommandFailsWithoutResults)
{
    REQUIRE_KIT(kit_liberty, support::kit_liberty);
    const std::string cell = "sky130_fd_sc_hd__dfxtp_1";
    fs::path folder = support::temp_path("check_capacitance");
    fs::remove_all(folder);
    fs::create_directories(folder);
    std::string function = (folder / (cell + ".function")).string();
    std::string report = (folder / "report.txt").string();
    auto made = support::run(std::string(SETTLE_BINARY) + " recognise --cdl " + source + "/tests/fixtures/cdl/" + cell
                             + ".cdl --spice " + source + "/tests/fixtures/extracted/" + cell + ".spice --cell " + cell
                             + " --output " + function);
    ASSERT_EQ(made.status, 0) << made.output;
    auto missing = support::run("SETTLE_FAKE_MODE=missing " + std::string(SETTLE_BINARY) + " check-capacitance --liberty "
                                + source + "/liberty/tt_025C_1v80/" + cell + ".lib --template " + kit_liberty
                                + " --spice " + source + "/tests/fixtures/extracted/" + cell + ".spice --function "
                                + function + " --cell " + cell + " --corner tt_025C_1v80 --jobs 1 --runs "
                                + (folder / "runs").string() + " --ngspice " + source
                                + "/tests/cases/spice/fake_ngspice_mode.sh --report " + report);
    EXPECT_EQ(missing.status, 1) << missing.output;
    EXPECT_NE(missing.output.find("no result line"), std::string::npos) << missing.output;
    EXPECT_FALSE(fs::exists(report));

    // a garbled written library stops the check before any simulation
    auto garbled = support::run(std::string(SETTLE_BINARY) + " check-capacitance --liberty " + source
                            + "/tests/cases/liberty/garbled.lib --template " + kit_liberty + " --spice " + source
                            + "/tests/fixtures/extracted/" + cell + ".spice --function " + function + " --cell " + cell
                            + " --corner tt_025C_1v80 --jobs 1 --runs " + (folder / "runs").string() + " --ngspice "
                            + source + "/tests/cases/spice/fake_ngspice_mode.sh --report " + report);
    EXPECT_EQ(garbled.status, 1) << garbled.output;
    EXPECT_NE(garbled.output.find("garbled.lib"), std::string::npos) << garbled.output;
    EXPECT_FALSE(fs::exists(report));
    fs::remove_all(folder);
}
