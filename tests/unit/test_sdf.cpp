#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "liberty/ast.hpp"
#include "liberty/write_table.hpp"
#include "netlist/gate_verilog.hpp"
#include "liberty/template.hpp"
#include "netlist/netlist.hpp"
#include "recognise/function.hpp"
#include "support.hpp"
#include "views/accuracy.hpp"
#include "views/sdf.hpp"
#include "views/verilog.hpp"

using namespace settle;

namespace {

const std::string cases = SETTLE_SOURCE_DIR "/tests/cases/";

// the copies of dfxtp_1 and dfrtp_4 in one library group, as a merged library holds them
liberty::Group two_cells()
{
    auto library = liberty::read(cases + "verilog/sky130_fd_sc_hd__dfxtp_1.lib");
    auto other = liberty::read(cases + "verilog/sky130_fd_sc_hd__dfrtp_4.lib");
    for (const auto& group : other.groups)
        if (group.type == "cell")
            library.groups.push_back(group);
    return library;
}

// d drives two data pins over a wire; f1's Q clocks f2, a ripple stage, so f2's delays rest on f1's slew
const std::string ripple = R"(
module ripple (clk, d, rst_n, q1, q2);
    input clk;
    input d;
    input rst_n;
    output q1;
    output q2;
    wire n1;
    sky130_fd_sc_hd__dfxtp_1 f1 (.CLK(clk), .D(d), .Q(n1));
    sky130_fd_sc_hd__dfxtp_1 f2 (.CLK(n1), .D(d), .Q(q1));
    sky130_fd_sc_hd__dfrtp_4 r1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q2));
endmodule
)";

views::SdfConditions conditions()
{
    views::SdfConditions out;
    out.input_slews = {{"clk", 0.1}, {"d", 0.3}, {"rst_n", 0.2}};
    out.wire_caps = {{"d", 0.001}, {"n1", 0.004}, {"q1", 0.002}};
    return out;
}

// one table of a pin's timing group in the copies: bilinear between the four entries around x1, x2, written out
// here apart from Table::interpolate
struct Hand {
    liberty::Table table;
    double at(double x1, double x2) const
    {
        auto bracket = [](const std::vector<double>& index, double x) {
            std::size_t k = 0;
            while (k + 2 < index.size() && x > index[k + 1])
                ++k;
            return k;
        };
        std::size_t i = bracket(table.index_1, x1), j = bracket(table.index_2, x2);
        double u = (x1 - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i]);
        double v = (x2 - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j]);
        std::size_t n = table.index_2.size();
        double a = table.values[i * n + j], b = table.values[i * n + j + 1];
        double c = table.values[(i + 1) * n + j], d = table.values[(i + 1) * n + j + 1];
        return (1 - u) * (1 - v) * a + (1 - u) * v * b + u * (1 - v) * c + u * v * d;
    }
};

Hand hand(const liberty::Group& library, const std::string& cell, const std::string& pin, const std::string& type,
          const std::string& table)
{
    for (const auto* c : library.groups_of("cell"))
        if (c->names.front() == cell)
            for (const auto* t : c->group("pin", pin)->groups_of("timing"))
                if (t->attribute("timing_type")->text() == type)
                    return {liberty::table_of(*t->group(table))};
    throw std::runtime_error("no " + table + " of " + type + " on " + cell + "/" + pin);
}

const views::InstanceTiming& instance(const views::DesignTiming& timing, const std::string& name)
{
    for (const auto& i : timing.instances)
        if (i.name == name)
            return i;
    throw std::runtime_error("no instance " + name);
}

}

// d's load: dfxtp_1 D twice (rise 0.001538811111, fall 0.001500688889 pF), dfrtp_4 D once (0.001815544444,
// 0.001769716667 pF) and the 0.001 pF wire; n1's: one dfxtp_1 CLK (0.001606055556, 0.001557805556) and 0.004
TEST(Sdf, NetLoadsAreTheSumOfTheirPinsAndWire)
{
    auto design = netlist::read_gate_verilog(ripple, "ripple.v");
    auto timing = views::time_design(design, two_cells(), conditions());
    EXPECT_NEAR(timing.nets.at("d").load[0], 2 * 0.001538811111 + 0.001815544444 + 0.001, 1e-12);
    EXPECT_NEAR(timing.nets.at("d").load[1], 2 * 0.001500688889 + 0.001769716667 + 0.001, 1e-12);
    EXPECT_NEAR(timing.nets.at("n1").load[0], 0.001606055556 + 0.004, 1e-12);
    EXPECT_NEAR(timing.nets.at("n1").load[1], 0.001557805556 + 0.004, 1e-12);
    EXPECT_NEAR(timing.nets.at("q1").load[0], 0.002, 1e-12);
}

// f1's Q slew from its rise_transition at clk's 0.1 ns and n1's load, then f2's clock-to-Q rise at that slew
// and q1's load; the fall pair the same way
TEST(Sdf, SlewThroughTwoStagesByHand)
{
    auto library = two_cells();
    auto design = netlist::read_gate_verilog(ripple, "ripple.v");
    auto timing = views::time_design(design, library, conditions());
    const std::string cell = "sky130_fd_sc_hd__dfxtp_1";
    double n1_load_rise = 0.001606055556 + 0.004, n1_load_fall = 0.001557805556 + 0.004;
    double slew_rise = hand(library, cell, "Q", "rising_edge", "rise_transition").at(0.1, n1_load_rise);
    double slew_fall = hand(library, cell, "Q", "rising_edge", "fall_transition").at(0.1, n1_load_fall);
    EXPECT_NEAR(timing.nets.at("n1").slew[0], slew_rise, 1e-9);
    EXPECT_NEAR(timing.nets.at("n1").slew[1], slew_fall, 1e-9);

    // f2 is clocked by n1's rising edge, so both of its delays start from n1's rise slew
    const auto& f2 = instance(timing, "f2").paths.at(0);
    EXPECT_EQ(f2.edge, "posedge");
    EXPECT_NEAR(f2.delay[0], hand(library, cell, "Q", "rising_edge", "cell_rise").at(slew_rise, 0.002), 1e-9);
    EXPECT_NEAR(f2.delay[1], hand(library, cell, "Q", "rising_edge", "cell_fall").at(slew_rise, 0.002), 1e-9);
    EXPECT_GT(std::fabs(f2.delay[0] - f2.delay[1]), 0.005);
}

// f2's setup of a rising D: related slew n1's rise, constrained slew d's 0.3 ns, read with that bilinear sum;
// the same table with its axes swapped, or the fall table, gives a value at least 5 ps away
TEST(Sdf, CheckAtTheInstancesSlewsByHand)
{
    auto library = two_cells();
    auto design = netlist::read_gate_verilog(ripple, "ripple.v");
    auto timing = views::time_design(design, library, conditions());
    const std::string cell = "sky130_fd_sc_hd__dfxtp_1";
    double related = timing.nets.at("n1").slew[0];
    auto setup_rise = hand(library, cell, "D", "setup_rising", "rise_constraint");
    auto setup_fall = hand(library, cell, "D", "setup_rising", "fall_constraint");
    auto hold_rise = hand(library, cell, "D", "hold_rising", "rise_constraint");
    bool found = false;
    for (const auto& check : instance(timing, "f2").checks)
        if (check.kind == "SETUPHOLD" && check.data_edge == "posedge") {
            EXPECT_NEAR(check.first, setup_rise.at(related, 0.3), 1e-9);
            EXPECT_NEAR(check.second, hold_rise.at(related, 0.3), 1e-9);
            EXPECT_GT(std::fabs(check.first - setup_rise.at(0.3, related)), 0.005);
            EXPECT_GT(std::fabs(check.first - setup_fall.at(related, 0.3)), 0.005);
            found = true;
        }
    EXPECT_TRUE(found);
}

// a cell that the library lacks, an unconnected input, a port without a slew and a garbled conditions line each
// fail with a message, and the command then writes no SDF
TEST(Sdf, FaultsOfTheInputFail)
{
    auto library = two_cells();
    auto conditions_ok = conditions();
    auto error = [&](const std::string& text, const views::SdfConditions& c) {
        return support::error_of<std::exception>(
            [&] { views::time_design(netlist::read_gate_verilog(text, "planted.v"), library, c); });
    };
    auto replaced = [](std::string text, const std::string& from, const std::string& to) {
        return text.replace(text.find(from), from.size(), to);
    };

    EXPECT_NE(error(replaced(ripple, "sky130_fd_sc_hd__dfrtp_4 r1", "sky130_fd_sc_hd__nokit_1 r1"), conditions_ok)
                  .find("no cell sky130_fd_sc_hd__nokit_1"),
              std::string::npos);
    EXPECT_NE(error(replaced(ripple, ".RESET_B(rst_n), ", ""), conditions_ok).find("RESET_B of sky130_fd_sc_hd__dfrtp_4 is not connected"),
              std::string::npos);
    EXPECT_NE(error(replaced(ripple, ".D(d), .Q(q1)", ".D(), .Q(q1)"), conditions_ok).find("is not connected"),
              std::string::npos);
    auto no_slew = conditions_ok;
    no_slew.input_slews.erase("rst_n");
    EXPECT_NE(error(ripple, no_slew).find("no input slew for port rst_n"), std::string::npos);

    EXPECT_NE(support::error_of<views::Error>([] { views::read_conditions("input_slew clk\n", "c"); }).find("c:1"),
              std::string::npos);
    EXPECT_NE(support::error_of<views::Error>([] { views::read_conditions("wire_cap n1 0.1pf\n", "c"); }), "");
    EXPECT_NE(support::error_of<views::Error>([] { views::read_conditions("input_slew a 1\ninput_slew a 2\n", "c"); }),
              "");
    EXPECT_NE(support::error_of<views::Error>([] { views::read_conditions("slew a 1\n", "c"); }), "");
    EXPECT_NE(support::error_of<netlist::Error>([] { netlist::read_gate_verilog("module m (a); input [1:0] a; endmodule", "bus.v"); }),
              "");
    EXPECT_NE(support::error_of<netlist::Error>(
                  [] { netlist::read_gate_verilog("module m (a); input a; x y (a); endmodule", "position.v"); }),
              "");

    // the command leaves no SDF behind
    REQUIRE_KIT(kit_path, support::kit_liberty);
    std::string folder = support::temp_path("sdf_faults");
    std::filesystem::create_directories(folder);
    liberty::write_file(library, folder + "/two.lib");
    std::ofstream(folder + "/bad.v") << replaced(ripple, ".RESET_B(rst_n), ", "");
    std::ofstream(folder + "/conditions") << "input_slew clk 0.1\ninput_slew d 0.3\ninput_slew rst_n 0.2\n";
    std::string sdf = folder + "/bad.sdf";
    auto outcome = support::run(std::string(SETTLE_BINARY) + " sdf --netlist " + folder + "/bad.v --liberty " + folder
                                + "/two.lib --template " + kit_path + " --conditions " + folder
                                + "/conditions --output " + sdf);
    EXPECT_NE(outcome.status, 0) << outcome.output;
    EXPECT_NE(outcome.output.find("is not connected"), std::string::npos) << outcome.output;
    EXPECT_FALSE(std::filesystem::exists(sdf));
    std::filesystem::remove_all(folder);
}

// With every port at 0.5 ns, the kit template's middle related and constrained slew, and each cell driven from
// ports, the SDF's checks are the Verilog models' own, so the values that OpenSTA proves in the SDF are those of
// the models' $setuphold, $recrem and $width as well
TEST(Sdf, ChecksAtTheMiddleSlewsAreTheVerilogModels)
{
    REQUIRE_KIT(kit_path, support::kit_liberty);
    auto kit = liberty::Template::read(kit_path);
    auto library = two_cells();
    const std::string design_text = R"(
module middle (clk, d, rst_n, q1, q2);
    input clk;
    input d;
    input rst_n;
    output q1;
    output q2;
    sky130_fd_sc_hd__dfxtp_1 plain (.CLK(clk), .D(d), .Q(q1));
    sky130_fd_sc_hd__dfrtp_4 cleared (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q2));
endmodule
)";
    views::SdfConditions middle;
    middle.input_slews = {{"clk", 0.5}, {"d", 0.5}, {"rst_n", 0.5}};
    auto timing = views::time_design(netlist::read_gate_verilog(design_text, "middle.v"), library, middle);
    for (const auto& [name, cell] : {std::make_pair("plain", "dfxtp_1"), std::make_pair("cleared", "dfrtp_4")}) {
        SCOPED_TRACE(cell);
        std::ifstream in(cases + "metastability/sky130_fd_sc_hd__" + std::string(cell) + ".function");
        auto function = recognise::read(in, cell);
        auto specify = views::specify_of(library, kit, function);
        const auto& sdf = instance(timing, name).checks;
        ASSERT_EQ(sdf.size(), specify.checks.size());
        for (const auto& check : specify.checks) {
            std::string kind = check.kind == "$setuphold" ? "SETUPHOLD" : check.kind == "$recrem" ? "RECREM" : "WIDTH";
            bool matched = false;
            for (const auto& other : sdf)
                if (other.kind == kind && other.reference_edge == check.reference_edge
                    && other.reference == check.reference && other.data_edge == check.data_edge
                    && other.data == check.data) {
                    EXPECT_NEAR(other.first, check.first, 1e-12) << kind << " " << check.data;
                    EXPECT_NEAR(other.second, check.second, 1e-12) << kind << " " << check.data;
                    matched = true;
                }
            EXPECT_TRUE(matched) << kind << " " << check.reference_edge << " " << check.reference << " "
                                 << check.data_edge << " " << check.data;
        }
    }
}
