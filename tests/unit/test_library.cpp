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
