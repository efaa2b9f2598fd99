#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <limits>
#include <sstream>

#include "liberty/ast.hpp"
#include "liberty/template.hpp"
#include "measure/arcs.hpp"
#include "measure/bench.hpp"
#include "measure/nldm.hpp"
#include "measure/pin_rc.hpp"
#include "measure/sessions.hpp"
#include "measure/points.hpp"
#include "netlist/netlist.hpp"
#include "recognise/function.hpp"
#include "spice/deck.hpp"
#include "support.hpp"

using namespace settle;
using namespace settle::measure;

namespace fs = std::filesystem;

namespace {

const std::string source = SETTLE_SOURCE_DIR;
const std::string corner_name = "tt_025C_1v80";
const std::string flop = "sky130_fd_sc_hd__dfxtp_1";

struct Setting {
    recognise::Function function;
    Bench bench;
    double slew = 0, load = 0;  // the smallest of the template's delay grids, as characterise takes them
};

Setting setting_of(const std::string& cell, const std::string& runs)
{
    std::string path = source + "/tests/fixtures/extracted/" + cell + ".spice";
    auto netlist = netlist::read(path);
    auto kit = liberty::Template::read(support::kit(support::kit_liberty));
    Setting out;
    out.function = recognise::recognise(netlist.cell(cell));
    out.bench = cell_bench(out.function, netlist.cell(cell), path, parse_corner(corner_name),
                           kit_models("sky130hd", "tt"), kit.header().thresholds);
    out.bench.pool.workers = 2;
    out.bench.pool.run_root = runs;
    open_sessions(out.bench, netlist.cell(cell), out.function);

    auto cell_template = kit.cell(cell);
    const auto& header = kit.header();
    for (const auto& arc : delay_arcs(out.function)) {
        const auto& grid = cell_template.grid(arc.pin, arc.related_pin, arc.timing_type,
                                              arc.rises() ? "cell_rise" : "cell_fall");
        out.slew = *std::min_element(grid.index_1.begin(), grid.index_1.end()) * header.time_unit;
        out.load = *std::min_element(grid.index_2.begin(), grid.index_2.end()) * header.capacitance_unit;
    }
    return out;
}

std::vector<PinStimuli> only(std::vector<PinStimuli> pins, const std::string& pin)
{
    pins.erase(std::remove_if(pins.begin(), pins.end(), [&](const PinStimuli& p) { return p.pin != pin; }),
               pins.end());
    return pins;
}

std::string library_text(const std::string& pin, double rise, double fall)
{
    return "library (trial) {\n  capacitive_load_unit (1, \"pf\") ;\n  cell (\"" + flop + "\") {\n    pin (\"" + pin
           + "\") {\n      rise_capacitance : " + liberty::format_number(rise * 1e12)
           + " ;\n      fall_capacitance : " + liberty::format_number(fall * 1e12) + " ;\n    }\n  }\n}\n";
}

CapacitanceCheck edge(const std::string& pin, const std::string& name, double written, double second)
{
    return {pin, name, written, second, written / second, true};
}

// one pin's rise and fall, written and second values in fF
std::vector<CapacitanceCheck> pin_checks(double written_rise, double written_fall, double second_rise,
                                         double second_fall)
{
    return {edge("CLK", "rise", written_rise * 1e-15, second_rise * 1e-15),
            edge("CLK", "fall", written_fall * 1e-15, second_fall * 1e-15)};
}

}

// a charge point integrates over its ramp alone, a delay point keeps its half slot
TEST(CapacitanceByEdge, ChargeWindowIsTheRamp)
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
    bench.corner = parse_corner(corner_name);

    const double slew = 10e-12, load = 0.5e-15;
    const auto& t = bench.thresholds;
    double ramp = full_ramp(slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate);
    double slot = slot_length(bench, slew, load);
    auto stimulus = capacitance_stimuli(function).front().stimuli.front();
    auto charge = point_of(stimulus, Point::Kind::charge, "CLK", "", slew, load);
    std::string deck = points_deck(bench, {charge}, "charge deck");
    EXPECT_NE(deck.find("let rise_ends[0] = " + spice::number(stimulus.rise_slot * slot + ramp) + "\n"),
              std::string::npos);
    EXPECT_NE(deck.find("let fall_ends[0] = " + spice::number(stimulus.fall_slot * slot + ramp) + "\n"),
              std::string::npos);

    auto arc = delay_arcs(function).front().stimuli.front();
    auto delay = point_of(arc, Point::Kind::delay, "CLK", "Q", slew, load);
    deck = points_deck(bench, {delay}, "delay deck");
    EXPECT_NE(deck.find("let rise_ends[0] = " + spice::number((arc.rise_slot + 0.5) * slot) + "\n"),
              std::string::npos);
}

// dfxtp_1 CLK, each edge on its own ramp, against the step through 20 kOhm; both simulations run here
TEST(CapacitanceByEdge, ClockOfDfxtp1AgreesWithSecondSimulation)
{
    REQUIRE_KIT(kit_liberty, support::kit_liberty);
    std::string runs = support::temp_path("capacitance_by_edge");
    fs::remove_all(runs);
    auto setting = setting_of(flop, runs);
    auto pins = only(capacitance_stimuli(setting.function), "CLK");
    ASSERT_EQ(pins.size(), 1u);

    auto written = measure_capacitance(setting.bench, pins, setting.slew, setting.load);
    auto second = measure_pin_rc(setting.bench, pins, PinRcSetup{});
    fs::remove_all(runs);
    ASSERT_EQ(written.size(), 1u);
    ASSERT_EQ(second.size(), 1u);
    std::printf("CLK rise %.4f fF fall %.4f fF, second rise %.4f fF fall %.4f fF\n", written[0].rise * 1e15,
                written[0].fall * 1e15, second[0].rise * 1e15, second[0].fall * 1e15);

    // without edges further apart than the threshold, a swap could not be seen
    ASSERT_GT(second[0].rise / second[0].fall, sense_threshold);

    auto library = liberty::parse(library_text("CLK", written[0].rise, written[0].fall), "measured.lib");
    auto checks = compare_capacitance(library, flop, second, capacitance_bound, "measured.lib");
    ASSERT_EQ(checks.size(), 2u);
    for (const auto& check : checks)
        EXPECT_TRUE(check.passed) << check.edge << " ratio " << check.ratio;
    auto senses = compare_sense(checks, sense_threshold);
    ASSERT_EQ(senses.size(), 1u);
    EXPECT_TRUE(senses[0].judged);
    EXPECT_TRUE(senses[0].passed) << "written rise/fall " << senses[0].written;
}

// the committed dfxtp_1 Liberty with rise and fall swapped on every pin; only the sense of CLK misses
TEST(CapacitanceByEdge, SwappedCopyFailsTheCheck)
{
    REQUIRE_KIT(kit_liberty, support::kit_liberty);
    fs::path folder = support::temp_path("capacitance_swapped");
    fs::remove_all(folder);
    fs::create_directories(folder);

    auto library = liberty::read(source + "/liberty/" + corner_name + "/" + flop + ".lib");
    liberty::Group* cell = nullptr;
    for (auto& group : library.groups)
        if (group.type == "cell" && !group.names.empty() && group.names[0] == flop)
            cell = &group;
    ASSERT_NE(cell, nullptr);
    int swapped = 0;
    for (auto& pin : cell->groups) {
        if (pin.type != "pin")
            continue;
        liberty::Attribute* rise = nullptr;
        liberty::Attribute* fall = nullptr;
        for (auto& attribute : pin.attributes) {
            if (attribute.name == "rise_capacitance")
                rise = &attribute;
            if (attribute.name == "fall_capacitance")
                fall = &attribute;
        }
        if (!rise || !fall)
            continue;
        if (pin.names[0] == "CLK") {
            ASSERT_GT(rise->number(), fall->number()) << "the committed file's CLK edges are not written apart";
        }
        std::swap(rise->values, fall->values);
        ++swapped;
    }
    ASSERT_EQ(swapped, 2);
    std::string copy = (folder / (flop + ".lib")).string();
    liberty::write_file(library, copy);

    std::string report = (folder / "report.txt").string();
    auto outcome = support::run(std::string(SETTLE_BINARY) + " check-capacitance --liberty " + copy + " --template "
                                + kit_liberty + " --spice " + source + "/tests/fixtures/extracted/" + flop
                                + ".spice --function " + source + "/tests/cases/metastability/" + flop
                                + ".function --cell " + flop + " --corner " + corner_name + " --jobs 2 --runs "
                                + (folder / "runs").string() + " --report " + report);
    fs::remove_all(folder);
    EXPECT_EQ(outcome.status, 3) << outcome.output;

    std::istringstream lines(outcome.output);
    std::string line;
    int ratios = 0, senses = 0;
    while (std::getline(lines, line)) {
        if (line.find(" ratio ") != std::string::npos) {
            ++ratios;
            EXPECT_NE(line.find(" pass"), std::string::npos) << line;
        }
        if (line.find(" sense written ") != std::string::npos) {
            ++senses;
            bool clock = line.rfind("CLK ", 0) == 0;
            EXPECT_NE(line.find(clock ? " miss" : " not judged"), std::string::npos) << line;
        }
    }
    EXPECT_EQ(ratios, 4) << outcome.output;
    EXPECT_EQ(senses, 2) << outcome.output;
    EXPECT_NE(outcome.output.find("\nMISS 1 of 6\n"), std::string::npos) << outcome.output;
}

TEST(Sense, JustPastTheThreshold)
{
    double past = sense_threshold * 1.001, short_of = sense_threshold * 0.999;

    // second rises above its fall
    auto senses = compare_sense(pin_checks(1.0, 1.1, past, 1.0), sense_threshold);
    ASSERT_EQ(senses.size(), 1u);
    EXPECT_TRUE(senses[0].judged);
    EXPECT_FALSE(senses[0].passed);
    senses = compare_sense(pin_checks(1.0, 1.1, short_of, 1.0), sense_threshold);
    EXPECT_FALSE(senses[0].judged);
    EXPECT_TRUE(senses[0].passed);

    // second falls above its rise
    senses = compare_sense(pin_checks(1.1, 1.0, 1.0, past), sense_threshold);
    EXPECT_TRUE(senses[0].judged);
    EXPECT_FALSE(senses[0].passed);
    senses = compare_sense(pin_checks(1.1, 1.0, 1.0, short_of), sense_threshold);
    EXPECT_FALSE(senses[0].judged);
    EXPECT_TRUE(senses[0].passed);
}

TEST(Sense, BothOrdersOfUnequalEdges)
{
    struct Case {
        double written_rise, written_fall, second_rise, second_fall;
        bool passed;
    };
    const Case cases[] = {{1.60, 1.55, 1.68, 1.54, true},  {1.55, 1.60, 1.68, 1.54, false},
                          {1.55, 1.60, 1.54, 1.68, true},  {1.60, 1.55, 1.54, 1.68, false},
                          {1.60, 1.60, 1.68, 1.54, false}, {1.60, 1.60, 1.54, 1.68, false}};
    for (const auto& c : cases) {
        auto senses = compare_sense(pin_checks(c.written_rise, c.written_fall, c.second_rise, c.second_fall),
                                    sense_threshold);
        ASSERT_EQ(senses.size(), 1u);
        EXPECT_TRUE(senses[0].judged);
        EXPECT_EQ(senses[0].passed, c.passed) << c.written_rise << " " << c.written_fall << " against "
                                               << c.second_rise << " " << c.second_fall;
        EXPECT_NEAR(senses[0].written, c.written_rise / c.written_fall, 1e-12);
        EXPECT_NEAR(senses[0].second, c.second_rise / c.second_fall, 1e-12);
    }

    // fall listed before rise, and pins kept in the order of the checks
    std::vector<CapacitanceCheck> checks{edge("D", "fall", 1.5e-15, 1.5e-15), edge("D", "rise", 1.6e-15, 1.6e-15),
                                         edge("CLK", "rise", 1.5e-15, 1.68e-15),
                                         edge("CLK", "fall", 1.6e-15, 1.54e-15)};
    auto senses = compare_sense(checks, sense_threshold);
    ASSERT_EQ(senses.size(), 2u);
    EXPECT_EQ(senses[0].pin, "D");
    EXPECT_TRUE(senses[0].judged && senses[0].passed);
    EXPECT_EQ(senses[1].pin, "CLK");
    EXPECT_TRUE(senses[1].judged && !senses[1].passed);
}

TEST(Sense, MissingOrGarbledInputFails)
{
    auto checks = pin_checks(1.6, 1.55, 1.68, 1.54);
    EXPECT_THROW(compare_sense({checks[0]}, sense_threshold), Error);
    EXPECT_THROW(compare_sense({checks[1]}, sense_threshold), Error);
    EXPECT_THROW(compare_sense({checks[0], checks[0], checks[1]}, sense_threshold), Error);
    auto unknown = checks;
    unknown[1].edge = "both";
    EXPECT_THROW(compare_sense(unknown, sense_threshold), Error);

    const double garbled[] = {0, -1.6e-15, std::numeric_limits<double>::quiet_NaN(),
                              std::numeric_limits<double>::infinity()};
    for (double value : garbled)
        for (std::size_t index = 0; index < 2; ++index) {
            auto written = checks;
            written[index].written = value;
            EXPECT_THROW(compare_sense(written, sense_threshold), Error) << "written " << value;
            auto second = checks;
            second[index].second = value;
            EXPECT_THROW(compare_sense(second, sense_threshold), Error) << "second " << value;
        }

    EXPECT_THROW(compare_sense(checks, 0.99), Error);
    EXPECT_THROW(compare_sense(checks, std::numeric_limits<double>::quiet_NaN()), Error);
}
