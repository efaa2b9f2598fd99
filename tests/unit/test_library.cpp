#include <gtest/gtest.h>

#include <cstdlib>
#include <sstream>

#include "liberty/ast.hpp"
#include "liberty/template.hpp"
#include "liberty/write_table.hpp"
#include "measure/library.hpp"
#include "support.hpp"

using namespace settle;

namespace {

liberty::Template kit_template()
{
    std::string path = support::kit(support::kit_liberty);
    if (path.empty())
        throw std::runtime_error("PDK_ROOT is not set");
    return liberty::Template::read(path);
}

measure::CellResult dfxtp()
{
    measure::CellResult result;
    result.cell = "sky130_fd_sc_hd__dfxtp_1";
    result.area = 20.0192;
    result.pg_pins = {{"VPWR", "primary_power"}, {"VGND", "primary_ground"}, {"VPB", "nwell"}, {"VNB", "pwell"}};
    result.function = support::flip_flop();
    measure::ArcTables tables;
    tables.arc.pin = "Q";
    tables.arc.related_pin = "CLK";
    tables.arc.timing_type = "rising_edge";
    tables.arc.timing_sense = "non_unate";
    liberty::Table table;
    table.index_1 = {10e-12, 100e-12};
    table.index_2 = {1e-15, 10e-15, 100e-15};
    table.values = {300e-12, 310e-12, 400e-12, 320e-12, 330e-12, 420e-12};
    tables.cell_rise = tables.cell_fall = tables.rise_transition = tables.fall_transition = table;
    tables.cell_fall.values[0] = 250e-12;
    result.arcs = {tables};
    result.capacitance = {{"CLK", 2e-15, 1.6e-15, 2}, {"D", 1.8e-15, 1.8e-15, 2}};
    result.templates = {{"Q/CLK/rising_edge", "del_1_7_7"}};
    return result;
}

}

TEST(Library, CellIsWrittenInLibraryUnits)
{
    auto kit = kit_template();
    auto library = measure::cell_library(kit.header(), dfxtp(), "settle_test");
    std::ostringstream text;
    liberty::write(library, text);
    auto read = liberty::parse(text.str(), "written");

    ASSERT_EQ(read.names.front(), "settle_test");
    const auto* cell = read.group("cell", "sky130_fd_sc_hd__dfxtp_1");
    ASSERT_TRUE(cell);
    EXPECT_DOUBLE_EQ(cell->attribute("area")->number(), 20.0192);
    const auto* ff = cell->group("ff");
    ASSERT_TRUE(ff);
    EXPECT_EQ(ff->attribute("clocked_on")->text(), "CLK");
    EXPECT_EQ(ff->attribute("next_state")->text(), "D");

    // farads to pF, the capacitance the mean of rise and fall
    const auto* clock = cell->group("pin", "CLK");
    ASSERT_TRUE(clock);
    EXPECT_EQ(clock->attribute("clock")->text(), "true");
    EXPECT_DOUBLE_EQ(clock->attribute("rise_capacitance")->number(), 0.002);
    EXPECT_DOUBLE_EQ(clock->attribute("fall_capacitance")->number(), 0.0016);
    EXPECT_DOUBLE_EQ(clock->attribute("capacitance")->number(), 0.0018);

    // seconds to ns, loads to pF, each table where it belongs
    const auto* q = cell->group("pin", "Q");
    ASSERT_TRUE(q);
    EXPECT_EQ(q->attribute("function")->text(), "IQ");
    const auto* timing = q->group("timing");
    ASSERT_TRUE(timing);
    EXPECT_EQ(timing->attribute("related_pin")->text(), "CLK");
    EXPECT_EQ(timing->attribute("timing_type")->text(), "rising_edge");
    EXPECT_EQ(timing->attribute("timing_sense")->text(), "non_unate");
    auto rise = liberty::table_of(*timing->group("cell_rise"));
    auto fall = liberty::table_of(*timing->group("cell_fall"));
    EXPECT_DOUBLE_EQ(rise.index_1[1], 0.1);
    EXPECT_DOUBLE_EQ(rise.index_2[2], 0.1);
    EXPECT_DOUBLE_EQ(rise.at(1, 2), 0.42);
    EXPECT_DOUBLE_EQ(rise.at(0, 0), 0.3);
    EXPECT_DOUBLE_EQ(fall.at(0, 0), 0.25);
    EXPECT_EQ(timing->group("cell_rise")->names.front(), "del_1_7_7");
    EXPECT_EQ(cell->groups_of("pg_pin").size(), 4u);
}

TEST(Library, FunctionAgreesWithTemplate)
{
    auto kit = kit_template();
    auto result = dfxtp();
    EXPECT_EQ(measure::compare_with_template(result.function, kit.cell_group("sky130_fd_sc_hd__dfxtp_1")), "");

    auto wrong = result.function;
    wrong.next_state = "!D";
    EXPECT_NE(measure::compare_with_template(wrong, kit.cell_group("sky130_fd_sc_hd__dfxtp_1")), "");
    wrong = result.function;
    wrong.clock_active_high = false;
    EXPECT_NE(measure::compare_with_template(wrong, kit.cell_group("sky130_fd_sc_hd__dfxtp_1")), "");
    // a flip-flop against the latch's template
    EXPECT_NE(measure::compare_with_template(result.function, kit.cell_group("sky130_fd_sc_hd__dlxtp_1")), "");
}

namespace {

measure::CellResult dlclkp()
{
    measure::CellResult result = dfxtp();
    result.cell = "sky130_fd_sc_hd__dlclkp_1";
    auto& f = result.function;
    f.cell = result.cell;
    f.group = recognise::Group::clock_gate;
    f.inputs = {"CLK", "GATE"};
    f.outputs = {"GCLK"};
    f.next_state = "GATE";
    f.output_function = {{"GCLK", "CLK&IQ"}};
    result.arcs.front().arc.pin = "GCLK";
    result.arcs.front().arc.timing_type = "combinational";
    result.arcs.front().arc.timing_sense = "positive_unate";
    result.capacitance = {{"CLK", 4e-15, 4e-15, 2}, {"GATE", 1.8e-15, 1.8e-15, 2}};
    result.templates = {{"GCLK/CLK/combinational", "del_1_7_7"}};
    result.internal_node = "M0";
    return result;
}

measure::CellResult dfrtp()
{
    measure::CellResult result = dfxtp();
    result.cell = "sky130_fd_sc_hd__dfrtp_4";
    result.function.cell = result.cell;
    result.function.inputs = {"CLK", "D", "RESET_B"};
    result.function.clear = "!RESET_B";
    measure::ArcTables clear = result.arcs.front();
    clear.arc.related_pin = "RESET_B";
    clear.arc.timing_type = "clear";
    clear.arc.timing_sense = "positive_unate";
    clear.cell_rise = clear.rise_transition = liberty::Table{};
    result.arcs.push_back(clear);
    result.capacitance.push_back({"RESET_B", 3.5e-15, 3.5e-15, 2});
    result.templates["Q/RESET_B/clear"] = "del_1_7_7";
    return result;
}

}

TEST(Library, ClockGateHasItsStatetable)
{
    auto kit = kit_template();
    auto result = dlclkp();
    EXPECT_EQ(measure::gate_statetable(result.function), "L L : - : L, L H : - : H, H - : - : N");
    EXPECT_EQ(measure::compare_with_template(result.function, kit.cell_group(result.cell)), "");
    EXPECT_EQ(measure::internal_node(kit.cell_group(result.cell)), "M0");

    auto library = measure::cell_library(kit.header(), result, "settle_test");
    const auto* cell = library.group("cell", result.cell);
    ASSERT_TRUE(cell);
    EXPECT_EQ(cell->attribute("clock_gating_integrated_cell")->text(), "latch_posedge");
    EXPECT_FALSE(cell->group("latch"));
    EXPECT_EQ(cell->group("pin", "CLK")->attribute("clock_gate_clock_pin")->text(), "true");
    EXPECT_EQ(cell->group("pin", "GATE")->attribute("clock_gate_enable_pin")->text(), "true");
    const auto* out = cell->group("pin", "GCLK");
    ASSERT_TRUE(out);
    EXPECT_EQ(out->attribute("clock_gate_out_pin")->text(), "true");
    EXPECT_EQ(out->attribute("state_function")->text(), "CLK&M0");
    EXPECT_FALSE(out->attribute("function"));
    const auto* node = cell->group("pin", "M0");
    ASSERT_TRUE(node);
    EXPECT_EQ(node->attribute("direction")->text(), "internal");
    const auto* table = cell->group("statetable");
    ASSERT_TRUE(table);
    EXPECT_EQ(table->names, (std::vector<std::string>{"CLK GATE", "M0"}));
    EXPECT_TRUE(support::sta_reads_cleanly(library, "dlclkp.lib"));

    // a negative gate holds while its clock is low
    auto negative = result.function;
    negative.clock_active_high = false;
    EXPECT_EQ(measure::clock_gating_type(negative), "latch_negedge");
    EXPECT_EQ(measure::gate_statetable(negative), "H L : - : L, H H : - : H, L - : - : N");
}

TEST(Library, ClearArcHasOnlyFallTables)
{
    auto kit = kit_template();
    auto result = dfrtp();
    EXPECT_EQ(measure::compare_with_template(result.function, kit.cell_group(result.cell)), "");
    auto library = measure::cell_library(kit.header(), result, "settle_test");
    const auto* cell = library.group("cell", result.cell);
    ASSERT_TRUE(cell);
    EXPECT_EQ(cell->group("ff")->attribute("clear")->text(), "!RESET_B");
    const liberty::Group* clear = nullptr;
    for (const auto* timing : cell->group("pin", "Q")->groups_of("timing"))
        if (timing->attribute("related_pin")->text() == "RESET_B")
            clear = timing;
    ASSERT_TRUE(clear);
    EXPECT_EQ(clear->attribute("timing_type")->text(), "clear");
    EXPECT_TRUE(clear->group("cell_fall"));
    EXPECT_TRUE(clear->group("fall_transition"));
    EXPECT_FALSE(clear->group("cell_rise"));
    EXPECT_FALSE(clear->group("rise_transition"));
    EXPECT_TRUE(support::sta_reads_cleanly(library, "dfrtp.lib"));
}

TEST(Library, TemplateDisagreementsAreNamed)
{
    auto kit = kit_template();

    // the clear that the template has and recognition did not find, and the other way round
    auto result = dfrtp();
    auto missing = result.function;
    missing.clear.clear();
    EXPECT_NE(measure::compare_with_template(missing, kit.cell_group(result.cell)).find("clear"), std::string::npos);
    EXPECT_NE(measure::compare_with_template(result.function, kit.cell_group("sky130_fd_sc_hd__dfxtp_1")).find("RESET_B"),
              std::string::npos);

    // a pin that is an output here and an input in the template
    auto turned = dfxtp().function;
    turned.inputs = {"CLK", "Q"};
    turned.outputs = {"D"};
    turned.next_state = "Q";
    turned.output_function = {{"D", "IQ"}};
    EXPECT_NE(measure::compare_with_template(turned, kit.cell_group("sky130_fd_sc_hd__dfxtp_1")).find("pin"),
              std::string::npos);

    // a clock gate whose template cell is not one
    auto gate = dlclkp().function;
    auto reason = measure::compare_with_template(gate, kit.cell_group("sky130_fd_sc_hd__dlxtp_1"));
    EXPECT_NE(reason, "");
}
