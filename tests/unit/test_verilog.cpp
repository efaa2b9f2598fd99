#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "liberty/ast.hpp"
#include "liberty/template.hpp"
#include "recognise/function.hpp"
#include "support.hpp"
#include "views/accuracy.hpp"
#include "views/verilog.hpp"

using namespace settle;

namespace {

const std::string cases = SETTLE_SOURCE_DIR "/tests/cases/";
const std::string prefix = "sky130_fd_sc_hd__";

recognise::Function function_of(const std::string& cell)
{
    std::ifstream in(cases + "metastability/" + prefix + cell + ".function");
    return recognise::read(in, cell + ".function");
}

liberty::Group library_of(const std::string& cell)
{
    return liberty::read(cases + "verilog/" + prefix + cell + ".lib");
}

const views::SpecifyPath& path_from(const views::Specify& specify, const std::string& from)
{
    for (const auto& path : specify.paths)
        if (path.from == from)
            return path;
    throw std::runtime_error("no path from " + from);
}

// the timing group of one arc, for planting a missing table
liberty::Group* timing_of(liberty::Group& library, const std::string& cell, const std::string& pin,
                          const std::string& type)
{
    for (auto& c : library.groups)
        if (c.type == "cell" && c.names.front() == prefix + cell)
            for (auto& p : c.groups)
                if (p.type == "pin" && p.names.front() == pin)
                    for (auto& t : p.groups)
                        if (t.type == "timing" && t.attribute("timing_type")->text() == type)
                            return &t;
    return nullptr;
}

}

// Worked out from the copy of dfxtp_1's committed table in tests/cases/verilog: the template's middle input
// slew, 0.122474 ns, is index_1[3], and a 0.03 pF load lies between index_2[4] = 0.0235923 and index_2[5] =
// 0.0618331 at a fraction of 0.167562. cell_rise: 0.48872 + 0.167562 (0.77097 - 0.48872) = 0.536014 ns;
// cell_fall: 0.41598 + 0.167562 (0.53927 - 0.41598) = 0.436639 ns. Read with the axes swapped, the rise would be
// extrapolated past a 0.162 pF load to far over 1 ns, and the two are 99 ps apart.
TEST(Verilog, PathDelayAtAnOffGridLoadByHand)
{
    REQUIRE_KIT(kit_path, support::kit_liberty);
    auto kit = liberty::Template::read(kit_path);
    auto specify = views::specify_of(library_of("dfxtp_1"), kit, function_of("dfxtp_1"), 0.03);
    const auto& path = path_from(specify, "CLK");
    EXPECT_EQ(path.edge, "posedge");
    EXPECT_NEAR(path.rise, 0.536014, 1e-6);
    EXPECT_NEAR(path.fall, 0.436639, 1e-6);
    EXPECT_NEAR(specify.slew, 0.122474, 1e-9);

    // the default load is the middle of the load index, 0.00900162 pF, where the table holds 0.379982 and 0.36633
    auto middle = views::specify_of(library_of("dfxtp_1"), kit, function_of("dfxtp_1"));
    EXPECT_NEAR(middle.load, 0.00900162, 1e-12);
    EXPECT_NEAR(path_from(middle, "CLK").rise, 0.379982, 1e-9);
    EXPECT_NEAR(path_from(middle, "CLK").fall, 0.36633, 1e-9);
}

// the template's middle related and constrained slews of dfrtp_4 are both 0.5 ns, which lie on the written
// grids, so the checks are the entries there: setup rise 0.104297 ns (row 7 of 10, column 5 of 7), hold rise
// -0.0753906 ns (row 6 of 9, column 6 of 8), recovery -0.211328 ns (row 6 of 11, column 3 of 6) and removal
// 0.545312 ns (row 2 of 3, column 2 of 3)
TEST(Verilog, TimingChecksAtTheTemplatesMiddleSlews)
{
    REQUIRE_KIT(kit_path, support::kit_liberty);
    auto kit = liberty::Template::read(kit_path);
    auto specify = views::specify_of(library_of("dfrtp_4"), kit, function_of("dfrtp_4"));
    bool setup = false, recovery = false;
    for (const auto& check : specify.checks) {
        if (check.kind == "$setuphold" && check.data == "D" && check.data_edge == "posedge") {
            EXPECT_EQ(check.reference_edge, "posedge");
            EXPECT_NEAR(check.first, 0.104297, 1e-6);
            EXPECT_NEAR(check.second, -0.0753906, 1e-6);
            setup = true;
        }
        if (check.kind == "$recrem") {
            EXPECT_EQ(check.data, "RESET_B");
            EXPECT_EQ(check.data_edge, "posedge");
            EXPECT_NEAR(check.first, -0.211328, 1e-6);
            EXPECT_NEAR(check.second, 0.545312, 1e-6);
            recovery = true;
        }
    }
    EXPECT_TRUE(setup);
    EXPECT_TRUE(recovery);
    const auto& clear = path_from(specify, "RESET_B");
    EXPECT_EQ(clear.edge, "negedge");
    EXPECT_TRUE(clear.one_value);
}

// a Liberty without the hold table that a $setuphold needs, or without a delay table, fails with a message
TEST(Verilog, MissingTableFails)
{
    REQUIRE_KIT(kit_path, support::kit_liberty);
    auto kit = liberty::Template::read(kit_path);
    auto function = function_of("dfxtp_1");

    auto no_hold = library_of("dfxtp_1");
    for (auto& c : no_hold.groups)
        for (auto& p : c.groups)
            if (p.type == "pin" && p.names.front() == "D")
                p.groups.erase(std::remove_if(p.groups.begin(), p.groups.end(),
                                              [](const liberty::Group& t) {
                                                  return t.type == "timing"
                                                         && t.attribute("timing_type")->text() == "hold_rising";
                                              }),
                               p.groups.end());
    std::string message = support::error_of<views::Error>([&] { views::specify_of(no_hold, kit, function); });
    EXPECT_NE(message.find("has no hold_rising"), std::string::npos) << message;

    auto no_fall = library_of("dfxtp_1");
    auto* timing = timing_of(no_fall, "dfxtp_1", "Q", "rising_edge");
    ASSERT_NE(timing, nullptr);
    timing->groups.erase(std::remove_if(timing->groups.begin(), timing->groups.end(),
                                        [](const liberty::Group& t) { return t.type == "cell_fall"; }),
                         timing->groups.end());
    message = support::error_of<views::Error>([&] { views::specify_of(no_fall, kit, function); });
    EXPECT_NE(message.find("cell_fall"), std::string::npos) << message;

    message = support::error_of<views::Error>([&] { views::specify_of(liberty::Group{"library", {"x"}, {}, {}}, kit, function); });
    EXPECT_NE(message.find("no cell"), std::string::npos) << message;
}

// a function that the writer does not know fails with a message naming what it does not know
TEST(Verilog, UnknownFunctionFails)
{
    views::Specify specify;
    auto function = function_of("dfxtp_1");
    std::vector<std::string> ports{"Q", "CLK", "D"};
    EXPECT_NE(views::verilog_model(function, ports, specify, "test").find("IQ <= D;"), std::string::npos);

    auto unknown_name = function;
    unknown_name.next_state = "D&SCE";
    std::string message = support::error_of<views::Error>([&] { views::verilog_model(unknown_name, ports, specify, "test"); });
    EXPECT_NE(message.find("\"SCE\""), std::string::npos) << message;

    auto unknown_operator = function;
    unknown_operator.next_state = "D+CLK";
    message = support::error_of<views::Error>([&] { views::verilog_model(unknown_operator, ports, specify, "test"); });
    EXPECT_NE(message.find("\"+\""), std::string::npos) << message;

    auto cleared_latch = function_of("dlxtp_1");
    cleared_latch.clear = "!D";
    message = support::error_of<views::Error>(
        [&] { views::verilog_model(cleared_latch, {"Q", "D", "GATE"}, specify, "test"); });
    EXPECT_NE(message.find("latch with a clear"), std::string::npos) << message;

    auto odd_clear = function_of("dfrtp_4");
    odd_clear.clear = "!RESET_B&D";
    message = support::error_of<views::Error>(
        [&] { views::verilog_model(odd_clear, {"Q", "CLK", "D", "RESET_B"}, specify, "test"); });
    EXPECT_NE(message.find("clear or preset of one pin"), std::string::npos) << message;
}

// the kit's port order without supplies, and a module that is missing or has other ports
TEST(Verilog, KitPortOrder)
{
    REQUIRE_KIT(verilog_path, "verilog/sky130_fd_sc_hd.v");
    std::ifstream in(verilog_path);
    std::stringstream text;
    text << in.rdbuf();
    EXPECT_EQ(views::kit_ports(text.str(), function_of("dlclkp_1"), "kit"),
              (std::vector<std::string>{"GCLK", "GATE", "CLK"}));
    EXPECT_EQ(views::kit_ports(text.str(), function_of("dfrtp_4"), "kit"),
              (std::vector<std::string>{"Q", "CLK", "D", "RESET_B"}));

    auto missing = function_of("dfxtp_1");
    missing.cell = "sky130_fd_sc_hd__nokit_1";
    std::string message = support::error_of<views::Error>([&] { views::kit_ports(text.str(), missing, "kit"); });
    EXPECT_NE(message.find("no module"), std::string::npos) << message;

    auto other = function_of("dfxtp_1");
    other.inputs.push_back("SCE");
    message = support::error_of<views::Error>([&] { views::kit_ports(text.str(), other, "kit"); });
    EXPECT_NE(message.find("differ"), std::string::npos) << message;
}

// check_models.sh: the committed model of dfxtp_1 passes its testbench; a copy with rise and fall swapped, with a
// next state inverted, without its timescale (a further warning), cut short, or that never moves Q
// fails, and so does a missing model or testbench
TEST(Verilog, CheckModelsCatchesPlantedFaults)
{
    std::string script = SETTLE_SOURCE_DIR "/verilog/check_models.sh";
    std::string benches = cases + "verilog";
    std::string cell = prefix + "dfxtp_1";
    std::ifstream in(SETTLE_SOURCE_DIR "/verilog/tt_025C_1v80/" + cell + ".v");
    std::stringstream text;
    text << in.rdbuf();
    std::string model = text.str();
    ASSERT_NE(model.find("(0.379982, 0.36633)"), std::string::npos);

    auto check = [&](const std::string& body, const std::string& environment = "") {
        std::string folder = support::temp_path("verilog_models");
        std::filesystem::create_directories(folder);
        std::ofstream(folder + "/" + cell + ".v") << body;
        auto outcome = support::run(environment + " " + script + " " + folder + " " + benches + " " + cell);
        std::filesystem::remove_all(folder);
        return outcome;
    };
    auto replaced = [&](const std::string& from, const std::string& to) {
        std::string copy = model;
        auto at = copy.find(from);
        EXPECT_NE(at, std::string::npos) << from;
        return at == std::string::npos ? copy : copy.replace(at, from.size(), to);
    };

    auto good = check(model);
    EXPECT_EQ(good.status, 0) << good.output;
    for (const auto& [name, body] : std::vector<std::pair<std::string, std::string>>{
             {"swapped", replaced("(0.379982, 0.36633)", "(0.36633, 0.379982)")},
             {"inverted", replaced("IQ <= D;", "IQ <= ~D;")},
             {"no timescale", replaced("`timescale 1ns/1ps\n", "")},
             {"cut short", model.substr(0, model.size() / 2)},
             {"stuck", replaced("IQ <= D;", "IQ <= IQ;")}}) {
        SCOPED_TRACE(name);
        auto outcome = check(body, "VERILOG_TIMEOUT=5");
        EXPECT_NE(outcome.status, 0) << outcome.output;
        EXPECT_NE(outcome.output.find("check_models:"), std::string::npos) << outcome.output;
    }

    auto missing = support::run(script + " " + support::temp_path("no_models") + " " + benches + " " + cell);
    EXPECT_NE(missing.status, 0);
    EXPECT_NE(missing.output.find("model not found"), std::string::npos) << missing.output;
    auto no_bench = support::run(script + " " + SETTLE_SOURCE_DIR "/verilog/tt_025C_1v80 " + support::temp_path("none")
                                 + " " + cell);
    EXPECT_NE(no_bench.status, 0);
    EXPECT_NE(no_bench.output.find("testbench not found"), std::string::npos) << no_bench.output;
}
