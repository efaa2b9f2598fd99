#include <gtest/gtest.h>

#include <fstream>
#include <sstream>

#include "netlist/netlist.hpp"
#include "recognise/circuit.hpp"
#include "recognise/function.hpp"
#include "recognise/logic.hpp"
#include "support.hpp"

using namespace settle;
using recognise::Function;
using recognise::Group;

namespace {

using Nets = std::vector<std::string>;

const std::string cdl = "tests/fixtures/cdl/";
const std::string extracted = "tests/fixtures/extracted/";

Function recognise_file(const std::string& path, const std::string& cell)
{
    return recognise::recognise(netlist::read(path).cell(cell));
}

Function schematic(const std::string& cell)
{
    return recognise_file(cdl + cell + ".cdl", cell);
}

Function layout(const std::string& cell)
{
    return recognise_file(extracted + cell + ".spice", cell);
}

bool same_function(const std::string& a, const std::string& b)
{
    return logic::equivalent(logic::Expression::parse(a), logic::Expression::parse(b));
}

std::string error_of(const std::function<void()>& body)
{
    return support::error_of<recognise::Error>(body);
}

void expect_flip_flop(const Function& function, const Nets& inputs, const std::string& next)
{
    EXPECT_EQ(function.group, Group::ff);
    EXPECT_EQ(function.clock, "CLK");
    EXPECT_TRUE(function.clock_active_high);
    EXPECT_TRUE(same_function(function.next_state, next)) << function.next_state;
    EXPECT_EQ(function.inputs, inputs);
    EXPECT_EQ(function.outputs, Nets{"Q"});
    EXPECT_EQ(function.output_function.at("Q"), "IQ");
    EXPECT_EQ(function.power, (Nets{"VPWR", "VPB"}));
    EXPECT_EQ(function.ground, (Nets{"VGND", "VNB"}));
    ASSERT_EQ(function.loops.size(), 2u);
    EXPECT_TRUE(function.loops[0].holds_when_clock_high);
    EXPECT_FALSE(function.loops[1].holds_when_clock_high);
}

void expect_loops(const Function& function, const std::vector<Nets>& loops)
{
    ASSERT_EQ(function.loops.size(), loops.size());
    for (std::size_t k = 0; k < loops.size(); ++k)
        EXPECT_EQ(function.loops[k].nets, loops[k]) << "loop " << k;
}

}

// flip-flops

TEST(Recognise, Dfxtp1Schematic)
{
    const Function function = schematic("sky130_fd_sc_hd__dfxtp_1");
    expect_flip_flop(function, {"CLK", "D"}, "D");
    EXPECT_EQ(function.next_state, "D");
    expect_loops(function, {{"M0", "M1"}, {"S0", "S1"}});
    EXPECT_EQ(function.loops[0].devices, (Nets{"MI634", "MI639", "MI648", "MI651", "MI652",
                                               "MI653", "MI657", "MI659"}));
    EXPECT_EQ(function.loops[1].devices,
              (Nets{"MI642", "MI644", "MI649", "MI650", "MI652", "MI653"}));
    EXPECT_TRUE(function.clear.empty());
    EXPECT_TRUE(function.preset.empty());
}

TEST(Recognise, Dfxtp1Extracted)
{
    const Function function = layout("sky130_fd_sc_hd__dfxtp_1");
    expect_flip_flop(function, {"CLK", "D"}, "D");
    EXPECT_EQ(function.next_state, "D");
    // X10 and X11 are the M0 to M1 inverter, X7 and X21 the S0 to S1 inverter
    expect_loops(function, {{"a_466_413", "a_634_159"}, {"a_891_413", "a_1059_315"}});
    EXPECT_EQ(function.loops[0].devices,
              (Nets{"X1", "X2", "X8", "X10", "X11", "X15", "X16", "X20"}));
    EXPECT_EQ(compare(function, schematic("sky130_fd_sc_hd__dfxtp_1")), "");
}

TEST(Recognise, Dfrtp4Schematic)
{
    const Function function = schematic("sky130_fd_sc_hd__dfrtp_4");
    expect_flip_flop(function, {"CLK", "D", "RESET_B"}, "D");
    EXPECT_EQ(function.clear, "!RESET_B");
    EXPECT_TRUE(function.preset.empty());
    // the slave loop of this cell is named s0 and net82 in the kit's CDL
    expect_loops(function, {{"M0", "M1"}, {"net82", "s0"}});
}

TEST(Recognise, Dfrtp4Extracted)
{
    const Function function = layout("sky130_fd_sc_hd__dfrtp_4");
    expect_flip_flop(function, {"CLK", "D", "RESET_B"}, "D");
    EXPECT_EQ(function.clear, "!RESET_B");
    expect_loops(function, {{"a_543_47", "a_761_289"}, {"a_1108_47", "a_1283_21"}});
    EXPECT_EQ(compare(function, schematic("sky130_fd_sc_hd__dfrtp_4")), "");
}

TEST(Recognise, Sdfxtp1Schematic)
{
    const Function function = schematic("sky130_fd_sc_hd__sdfxtp_1");
    expect_flip_flop(function, {"CLK", "D", "SCD", "SCE"}, "(D&!SCE) | (SCD&SCE)");
    expect_loops(function, {{"M0", "M1"}, {"S0", "S1"}});
}

TEST(Recognise, Sdfxtp1Extracted)
{
    const Function function = layout("sky130_fd_sc_hd__sdfxtp_1");
    expect_flip_flop(function, {"CLK", "D", "SCD", "SCE"}, "(D&!SCE) | (SCD&SCE)");
    expect_loops(function, {{"a_933_413", "a_1092_183"}, {"a_1349_413", "a_1520_315"}});
    EXPECT_EQ(compare(function, schematic("sky130_fd_sc_hd__sdfxtp_1")), "");
}

TEST(Recognise, Edfxtp1Schematic)
{
    const Function function = schematic("sky130_fd_sc_hd__edfxtp_1");
    expect_flip_flop(function, {"CLK", "D", "DE"}, "(D&DE) | (IQ&!DE)");
    expect_loops(function, {{"M0", "M1"}, {"S0", "S1"}});
}

TEST(Recognise, Edfxtp1Extracted)
{
    const Function function = layout("sky130_fd_sc_hd__edfxtp_1");
    expect_flip_flop(function, {"CLK", "D", "DE"}, "(D&DE) | (IQ&!DE)");
    expect_loops(function, {{"a_986_413", "a_1150_159"}, {"a_791_264", "a_1591_413"}});
    EXPECT_EQ(compare(function, schematic("sky130_fd_sc_hd__edfxtp_1")), "");
}

// latch and clock gate

TEST(Recognise, Dlxtp1Schematic)
{
    const Function function = schematic("sky130_fd_sc_hd__dlxtp_1");
    EXPECT_EQ(function.group, Group::latch);
    EXPECT_EQ(function.clock, "GATE");
    EXPECT_TRUE(function.clock_active_high);
    EXPECT_EQ(function.next_state, "D");
    EXPECT_EQ(function.inputs, (Nets{"D", "GATE"}));
    EXPECT_EQ(function.output_function.at("Q"), "IQ");
    expect_loops(function, {{"M0", "m1"}});
    EXPECT_FALSE(function.loops[0].holds_when_clock_high);
}

TEST(Recognise, Dlxtp1Extracted)
{
    const Function function = layout("sky130_fd_sc_hd__dlxtp_1");
    EXPECT_EQ(function.group, Group::latch);
    EXPECT_EQ(function.clock, "GATE");
    EXPECT_TRUE(function.clock_active_high);
    EXPECT_EQ(function.next_state, "D");
    // X7 and X10 are the M0 to m1 inverter
    expect_loops(function, {{"a_560_47", "a_713_21"}});
    EXPECT_EQ(compare(function, schematic("sky130_fd_sc_hd__dlxtp_1")), "");
}

TEST(Recognise, Dlclkp1Schematic)
{
    const Function function = schematic("sky130_fd_sc_hd__dlclkp_1");
    EXPECT_EQ(function.group, Group::clock_gate);
    EXPECT_EQ(function.clock, "CLK");
    EXPECT_TRUE(function.clock_active_high);
    EXPECT_EQ(function.next_state, "GATE");
    EXPECT_EQ(function.outputs, Nets{"GCLK"});
    EXPECT_TRUE(same_function(function.output_function.at("GCLK"), "CLK&IQ"));
    expect_loops(function, {{"M0", "m1"}});
    EXPECT_TRUE(function.loops[0].holds_when_clock_high);
}

TEST(Recognise, Dlclkp1Extracted)
{
    const Function function = layout("sky130_fd_sc_hd__dlclkp_1");
    EXPECT_EQ(function.group, Group::clock_gate);
    EXPECT_EQ(function.next_state, "GATE");
    expect_loops(function, {{"a_476_413", "a_642_307"}});
    EXPECT_EQ(compare(function, schematic("sky130_fd_sc_hd__dlclkp_1")), "");
}

TEST(Recognise, WholeNetlistSearchMergesStages)
{
    // with the clock at X the slave pass gate joins both stages into one loop of four nets,
    // so loops are only looked for with the clock held
    const std::string cell = "sky130_fd_sc_hd__dfxtp_1";
    const netlist::Netlist kit = netlist::read(cdl + cell + ".cdl");
    const recognise::Circuit circuit = recognise::analyse(kit.cell(cell));
    const int data = circuit.net("D");
    const auto merged = recognise::loops_of(circuit, recognise::phase(circuit, data, true), true);
    ASSERT_EQ(merged.size(), 1u);
    EXPECT_EQ(merged[0].nets, (Nets{"M0", "M1", "S0", "S1"}));

    const int clock = circuit.net("CLK");
    const auto high = recognise::loops_of(circuit, recognise::phase(circuit, clock, true), true);
    const auto low = recognise::loops_of(circuit, recognise::phase(circuit, clock, false), false);
    ASSERT_EQ(high.size(), 1u);
    ASSERT_EQ(low.size(), 1u);
    EXPECT_EQ(high[0].nets, (Nets{"M0", "M1"}));
    EXPECT_EQ(low[0].nets, (Nets{"S0", "S1"}));
}

TEST(Recognise, FallingEdgeWithInvertedOutput)
{
    // dfxtp_1 with an inverter in front of the clock and an added Q_N output
    std::ifstream in(cdl + "sky130_fd_sc_hd__dfxtp_1.cdl");
    std::stringstream buffer;
    buffer << in.rdbuf();
    std::string text = buffer.str();
    const auto replace = [&](const std::string& from, const std::string& to) {
        const std::size_t at = text.find(from);
        ASSERT_NE(at, std::string::npos) << from;
        text.replace(at, from.size(), to);
    };
    replace("VPWR Q\n", "VPWR Q Q_N\n");
    replace("Q:O", "Q:O Q_N:O");
    replace("MI635 clkneg CLK", "MI635 clkneg clkb");
    replace("MI638 clkneg CLK", "MI638 clkneg clkb");
    replace(".ENDS", "MX0 clkb CLK VGND VNB nfet_01v8 w=0.42 l=0.15\n"
                     "MX1 clkb CLK VPWR VPB pfet_01v8_hvt w=0.64 l=0.15\n"
                     "MX2 Q_N Q VGND VNB nfet_01v8 w=0.42 l=0.15\n"
                     "MX3 Q_N Q VPWR VPB pfet_01v8_hvt w=0.64 l=0.15\n.ENDS");

    const netlist::Netlist netlist = netlist::parse(text, "falling.cdl");
    const Function function = recognise::recognise(netlist.cell("sky130_fd_sc_hd__dfxtp_1"));
    EXPECT_EQ(function.group, Group::ff);
    EXPECT_EQ(function.clock, "CLK");
    EXPECT_FALSE(function.clock_active_high);
    EXPECT_EQ(function.next_state, "D");
    EXPECT_EQ(function.outputs, (Nets{"Q", "Q_N"}));
    EXPECT_EQ(function.output_function.at("Q"), "IQ");
    EXPECT_EQ(function.output_function.at("Q_N"), "IQ_N");
    expect_loops(function, {{"M0", "M1"}, {"S0", "S1"}});
    EXPECT_FALSE(function.loops[0].holds_when_clock_high);
    EXPECT_TRUE(function.loops[1].holds_when_clock_high);
}

// comparison, pairing and the .function file

TEST(Recognise, CompareCatchesChangedNextState)
{
    const Function function = schematic("sky130_fd_sc_hd__dfxtp_1");
    Function changed = function;
    changed.next_state = "!D";
    const std::string reason = compare(function, changed);
    EXPECT_NE(reason.find("next_state"), std::string::npos) << reason;

    // the same function written another way is no change
    changed.next_state = "D | D&D";
    EXPECT_EQ(compare(function, changed), "");
}

TEST(Recognise, CompareCatchesMissingLoop)
{
    const Function function = schematic("sky130_fd_sc_hd__dfxtp_1");
    Function missing = function;
    missing.loops.pop_back();
    const std::string reason = compare(function, missing);
    EXPECT_NE(reason.find("loops"), std::string::npos) << reason;
    EXPECT_EQ(reason.find('\n'), std::string::npos);
}

TEST(Recognise, CompareCatchesOtherDifferences)
{
    const Function function = schematic("sky130_fd_sc_hd__dfrtp_4");
    Function changed = function;
    changed.clock_active_high = false;
    EXPECT_NE(compare(function, changed), "");
    changed = function;
    changed.clear.clear();
    EXPECT_NE(compare(function, changed), "");
    changed = function;
    changed.output_function["Q"] = "IQ_N";
    EXPECT_NE(compare(function, changed), "");
    changed = function;
    changed.loops[0].nets.push_back("net93");
    EXPECT_NE(compare(function, changed), "");
}

TEST(Recognise, PairKeepsSchematicLoops)
{
    const std::string cell = "sky130_fd_sc_hd__dfxtp_1";
    const netlist::Netlist simulated = netlist::read(extracted + cell + ".spice");
    const netlist::Netlist kit = netlist::read(cdl + cell + ".cdl");
    const Function function = recognise::recognise_pair(simulated.cell(cell), kit.cell(cell));
    expect_loops(function, {{"a_466_413", "a_634_159"}, {"a_891_413", "a_1059_315"}});
    ASSERT_EQ(function.schematic_loops.size(), 2u);
    EXPECT_EQ(function.schematic_loops[0].nets, (Nets{"M0", "M1"}));
    EXPECT_EQ(function.schematic_loops[1].nets, (Nets{"S0", "S1"}));

    // a latch's schematic against a flip-flop's layout
    const netlist::Netlist latch = netlist::read(cdl + "sky130_fd_sc_hd__dlxtp_1.cdl");
    const std::string message = error_of([&] {
        recognise::recognise_pair(simulated.cell(cell), latch.cell("sky130_fd_sc_hd__dlxtp_1"));
    });
    EXPECT_NE(message.find("disagree"), std::string::npos) << message;
}

TEST(Recognise, FunctionFileRoundTrip)
{
    const std::string cell = "sky130_fd_sc_hd__dfrtp_4";
    Function function = layout(cell);
    function.schematic_loops = schematic(cell).loops;

    std::stringstream text;
    write(function, text);
    EXPECT_NE(text.str().find("next_state D\n"), std::string::npos) << text.str();
    EXPECT_NE(text.str().find("clear !RESET_B\n"), std::string::npos) << text.str();
    EXPECT_NE(text.str().find("power VPWR VPB\n"), std::string::npos) << text.str();
    EXPECT_NE(text.str().find("loop hold_high 1 nets a_543_47 a_761_289 devices X3 "),
              std::string::npos)
        << text.str();

    const Function back = recognise::read(text, "round.function");
    EXPECT_EQ(compare(function, back), "");
    EXPECT_EQ(back.cell, function.cell);
    EXPECT_EQ(back.clear, function.clear);
    EXPECT_EQ(back.power, function.power);
    EXPECT_EQ(back.ground, function.ground);
    ASSERT_EQ(back.loops.size(), 2u);
    EXPECT_EQ(back.loops[1].nets, function.loops[1].nets);
    EXPECT_EQ(back.loops[1].devices, function.loops[1].devices);
    ASSERT_EQ(back.schematic_loops.size(), 2u);
    EXPECT_EQ(back.schematic_loops[0].nets, (Nets{"M0", "M1"}));

    // the multi-term function and the clock gate's output survive too
    for (const char* other : {"sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__dlclkp_1"}) {
        const Function original = schematic(other);
        std::stringstream copy;
        write(original, copy);
        const Function read_back = recognise::read(copy, "copy.function");
        EXPECT_EQ(read_back.next_state, original.next_state);
        EXPECT_EQ(read_back.output_function, original.output_function);
        EXPECT_EQ(compare(original, read_back), "");
    }
}

TEST(Recognise, GarbledFunctionFileFails)
{
    std::stringstream good;
    write(schematic("sky130_fd_sc_hd__dlxtp_1"), good);
    const std::string text = good.str();

    const auto failure = [](const std::string& content) {
        std::istringstream in(content);
        return error_of([&] { recognise::read(in, "cells/bad.function"); });
    };
    const auto replace = [&](const std::string& from, const std::string& to) {
        std::string copy = text;
        const std::size_t at = copy.find(from);
        EXPECT_NE(at, std::string::npos) << from;
        return copy.replace(at, from.size(), to);
    };

    for (const std::string& bad :
         {replace("next_state D", "next_state (D&"), replace("group latch", "group flop"),
          replace("clock_active_high 1", "clock_active_high yes"),
          replace("next_state D", "next_state D\nnext_state D"),
          replace("loop hold_high 0 nets", "loop hold_high 0 net"), replace("cell ", "cel "),
          replace("clock GATE\n", ""), text.substr(0, text.find("power"))}) {
        const std::string message = failure(bad);
        EXPECT_NE(message.find("cells/bad.function"), std::string::npos)
            << "accepted:\n" << bad;
    }
    EXPECT_EQ(failure(text), "");
}

// cells that recognition must refuse

TEST(Recognise, NoStorageLoopFails)
{
    const std::string message = error_of([] {
        recognise_file("tests/cases/netlist/two_inverters.cdl", "two_inverters");
    });
    EXPECT_NE(message.find("two_inverters"), std::string::npos) << message;
    EXPECT_NE(message.find("no storage loop"), std::string::npos) << message;
}

TEST(Recognise, PinInfoDisagreementFails)
{
    const std::string message = error_of([] {
        recognise_file("tests/cases/netlist/wrong_pininfo.cdl", "wrong_pininfo");
    });
    EXPECT_NE(message.find("pin info"), std::string::npos) << message;
}

TEST(Recognise, HierarchicalCellFails)
{
    const std::string text = ".subckt inv A Y VGND VPWR\n"
                             "M0 Y A VGND VGND nfet_01v8\nM1 Y A VPWR VPWR pfet_01v8\n.ends\n"
                             ".subckt buf A Y VGND VPWR\n"
                             "X0 A mid VGND VPWR inv\nX1 mid Y VGND VPWR inv\n.ends\n";
    const netlist::Netlist netlist = netlist::parse(text, "hier.spice");
    const std::string message = error_of([&] { recognise::recognise(netlist.cell("buf")); });
    EXPECT_NE(message.find("flat"), std::string::npos) << message;
}
