#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "netlist/netlist.hpp"
#include "support.hpp"

using namespace settle::netlist;

const auto error_of = [](auto body) { return support::error_of<Error>(body); };

namespace {

const Device& device(const Subckt& cell, const std::string& name)
{
    for (const Device& candidate : cell.devices)
        if (candidate.name == name)
            return candidate;
    throw std::runtime_error("no device " + name);
}

}

TEST(Netlist, ReadsKitCdl)
{
    const Netlist netlist = read("tests/fixtures/cdl/sky130_fd_sc_hd__dfxtp_1.cdl");
    ASSERT_EQ(netlist.subckts.size(), 1u);
    const Subckt& cell = netlist.cell("sky130_fd_sc_hd__dfxtp_1");
    EXPECT_EQ(cell.ports,
              (std::vector<std::string>{"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"}));
    EXPECT_EQ(cell.pin_info.at("CLK"), "I");
    EXPECT_EQ(cell.pin_info.at("Q"), "O");
    EXPECT_EQ(cell.devices.size(), 24u);

    const Device& pass = device(cell, "MI657");
    EXPECT_EQ(pass.kind, Kind::nmos);
    EXPECT_EQ(pass.model, "special_nfet_01v8");
    EXPECT_EQ(pass.nodes, (std::vector<std::string>{"M0", "clkpos", "net79", "VNB"}));
    EXPECT_DOUBLE_EQ(pass.params.at("w"), 0.36);
    EXPECT_DOUBLE_EQ(pass.params.at("l"), 0.15);
    // from the continuation line, with the non-numeric topography dropped
    EXPECT_DOUBLE_EQ(pass.params.at("perim"), 1.14);
    EXPECT_EQ(pass.params.count("topography"), 0u);

    EXPECT_EQ(device(cell, "MI659").kind, Kind::pmos);
}

TEST(Netlist, ReadsExtractedTransistorsFromInstances)
{
    const Netlist netlist = read("tests/fixtures/extracted/sky130_fd_sc_hd__dfxtp_1.spice");
    const Subckt& cell = netlist.cell("sky130_fd_sc_hd__dfxtp_1");
    int nmos = 0;
    int pmos = 0;
    int capacitors = 0;
    for (const Device& part : cell.devices) {
        nmos += part.kind == Kind::nmos;
        pmos += part.kind == Kind::pmos;
        capacitors += part.kind == Kind::capacitor;
    }
    EXPECT_EQ(nmos, 12);
    EXPECT_EQ(pmos, 12);
    EXPECT_EQ(capacitors, 80);

    const Device& x10 = device(cell, "X10");
    EXPECT_EQ(x10.kind, Kind::nmos);
    EXPECT_EQ(x10.model, "sky130_fd_pr__nfet_01v8");
    EXPECT_EQ(x10.nodes, (std::vector<std::string>{"a_634_159", "a_466_413", "VGND", "VNB"}));
    EXPECT_DOUBLE_EQ(x10.params.at("w"), 0.64);

    const Device& wire = device(cell, "Cw0");
    EXPECT_EQ(wire.nodes, (std::vector<std::string>{"CLK", "VGND"}));
    EXPECT_DOUBLE_EQ(wire.params.at("c"), 1.946e-17);
}

TEST(Netlist, SuffixTable)
{
    EXPECT_DOUBLE_EQ(parse_value("0.15"), 0.15);
    EXPECT_DOUBLE_EQ(parse_value("2f"), 2e-15);
    EXPECT_DOUBLE_EQ(parse_value("2p"), 2e-12);
    EXPECT_DOUBLE_EQ(parse_value("2n"), 2e-9);
    EXPECT_DOUBLE_EQ(parse_value("2u"), 2e-6);
    EXPECT_DOUBLE_EQ(parse_value("2m"), 2e-3);
    EXPECT_DOUBLE_EQ(parse_value("2k"), 2e3);
    EXPECT_DOUBLE_EQ(parse_value("2.5meg"), 2.5e6);
    EXPECT_DOUBLE_EQ(parse_value("2g"), 2e9);
    EXPECT_DOUBLE_EQ(parse_value("2t"), 2e12);

    // case, units and exponents
    EXPECT_DOUBLE_EQ(parse_value("2MEG"), 2e6);
    EXPECT_DOUBLE_EQ(parse_value("2M"), 2e-3);
    EXPECT_DOUBLE_EQ(parse_value("1.5pF"), 1.5e-12);
    EXPECT_DOUBLE_EQ(parse_value("10mV"), 10e-3);
    EXPECT_DOUBLE_EQ(parse_value("5V"), 5);
    EXPECT_DOUBLE_EQ(parse_value("420000u"), 0.42);
    EXPECT_DOUBLE_EQ(parse_value("1e+06u"), 1);
    EXPECT_DOUBLE_EQ(parse_value("-3.3e-1"), -0.33);
    EXPECT_DOUBLE_EQ(parse_value(".5"), 0.5);
}

TEST(Netlist, GarbledNumbersFail)
{
    for (const char* token : {"0.4x2", "x", "", "1.2.3", "u2", "3k4", "1..2"})
        EXPECT_THROW(parse_value(token), Error) << token;
}

TEST(Netlist, ContinuationAndComments)
{
    const std::string text = "* title\n"
                             ".SubCkt inv A Y VGND VPWR $ ports\n"
                             "MN0 Y A VGND VGND\n"
                             "* a comment between a statement and its continuation\n"
                             "+ nfet_01v8 w = 0.65 ; inline comment\n"
                             "+ l=150n\n"
                             "XP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                             "C0 Y VGND 1.5f;no space before this comment\n"
                             "R0 A A2 10k\n"
                             ".EnDs\n";
    const Netlist netlist = parse(text, "inline.spice");
    const Subckt& cell = netlist.cell("INV");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "Y", "VGND", "VPWR"}));
    ASSERT_EQ(cell.devices.size(), 4u);
    const Device& nmos = device(cell, "MN0");
    EXPECT_EQ(nmos.kind, Kind::nmos);
    EXPECT_EQ(nmos.model, "nfet_01v8");
    EXPECT_DOUBLE_EQ(nmos.params.at("w"), 0.65);
    EXPECT_DOUBLE_EQ(nmos.params.at("l"), 150e-9);
    EXPECT_EQ(device(cell, "XP0").kind, Kind::pmos);
    EXPECT_DOUBLE_EQ(device(cell, "C0").params.at("c"), 1.5e-15);
    EXPECT_EQ(device(cell, "R0").kind, Kind::resistor);
    EXPECT_DOUBLE_EQ(device(cell, "R0").params.at("r"), 10e3);
}

TEST(Netlist, InstanceOfOwnSubcircuitStaysInstance)
{
    const std::string text = ".subckt nfet_pair a b g\n"
                             "M0 a g b b nfet_01v8\n"
                             ".ends\n"
                             ".subckt top x y z\n"
                             "X0 x y z nfet_pair\n"
                             ".ends\n";
    const Netlist netlist = parse(text, "hier.spice");
    EXPECT_EQ(netlist.cell("top").devices.at(0).kind, Kind::instance);
}

TEST(Netlist, TransistorInstanceNeedsFourNodes)
{
    const std::string text = ".subckt top a b\nX0 a b sky130_fd_pr__nfet_01v8 w=1\n.ends\n";
    EXPECT_NE(error_of([&] { parse(text, "three.spice"); }).find("three.spice"),
              std::string::npos);
}

TEST(Netlist, TruncatedFileFails)
{
    const std::string message = error_of([] { read("tests/cases/netlist/truncated.cdl"); });
    EXPECT_NE(message.find("tests/cases/netlist/truncated.cdl:2:"), std::string::npos) << message;
    EXPECT_NE(message.find(".ends"), std::string::npos) << message;
}

TEST(Netlist, ShortMosLineFails)
{
    const std::string message = error_of([] { read("tests/cases/netlist/short_mos.cdl"); });
    EXPECT_NE(message.find("tests/cases/netlist/short_mos.cdl:5:"), std::string::npos) << message;
    EXPECT_NE(message.find("MI1"), std::string::npos) << message;
}

TEST(Netlist, GarbledWidthFails)
{
    const std::string message = error_of([] { read("tests/cases/netlist/garbled_width.cdl"); });
    EXPECT_NE(message.find("tests/cases/netlist/garbled_width.cdl:5:"), std::string::npos)
        << message;
    EXPECT_NE(message.find("0.4x2"), std::string::npos) << message;
}

TEST(Netlist, IncludeIsNotFollowed)
{
    const std::string message = error_of([] { read("tests/cases/netlist/include.spice"); });
    EXPECT_NE(message.find("tests/cases/netlist/include.spice:2:"), std::string::npos) << message;
}

TEST(Netlist, MissingCellFails)
{
    const Netlist netlist = read("tests/fixtures/cdl/sky130_fd_sc_hd__dlxtp_1.cdl");
    const std::string message = error_of([&] { netlist.cell("sky130_fd_sc_hd__dfxtp_1"); });
    EXPECT_NE(message.find("tests/fixtures/cdl/sky130_fd_sc_hd__dlxtp_1.cdl"), std::string::npos);
    EXPECT_NE(message.find("sky130_fd_sc_hd__dfxtp_1"), std::string::npos);
}

TEST(Netlist, MissingFileFails)
{
    EXPECT_THROW(read("tests/cases/netlist/no_such_file.cdl"), Error);
}
