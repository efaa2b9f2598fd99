#include <gtest/gtest.h>

#include <cstdlib>
#include <sstream>

#include "liberty/ast.hpp"
#include "liberty/merge.hpp"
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
    result.capacitance = {{"CLK", 2e-15, 1.6e-15, 2, ""}, {"D", 1.8e-15, 1.8e-15, 2, ""}};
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
    result.capacitance = {{"CLK", 4e-15, 4e-15, 2, ""}, {"GATE", 1.8e-15, 1.8e-15, 2, ""}};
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
    result.capacitance.push_back({"RESET_B", 3.5e-15, 3.5e-15, 2, ""});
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

namespace {

const std::vector<double> related_slews = {10e-12, 500e-12};
const std::vector<double> constrained_slews = {10e-12, 200e-12, 1500e-12};

measure::ConstraintTable constraint(const std::string& pin, const std::string& related_pin, const std::string& timing_type,
                                    bool rise, const std::vector<double>& values, bool passed = true)
{
    measure::ConstraintTable table;
    table.constraint.pin = pin;
    table.constraint.related_pin = related_pin;
    table.constraint.timing_type = timing_type;
    table.constraint.rise = rise;
    table.constraint.pulse = timing_type == "min_pulse_width";
    table.values.index_1 = related_slews;
    if (!table.constraint.pulse)
        table.values.index_2 = constrained_slews;
    table.values.values = values;
    table.passed = passed;
    return table;
}

const std::vector<double> setup_rise = {62e-12, 176e-12, 254e-12, -21e-12, 108e-12, 207e-12};
const std::vector<double> setup_fall = {120e-12, 330e-12, -15e-12, 95e-12, 270e-12, -40e-12};
const std::vector<double> hold_rise = {-33e-12, -135e-12, -190e-12, -12e-12, -95e-12, -160e-12};
const std::vector<double> recovery_rise = {-218e-12, -58e-12, 364e-12, -190e-12, -31e-12, 402e-12};
const std::vector<double> reset_pulse = {321e-12, 833e-12};

// dfrtp_4 with every case of the writer: a pair given fall first, a pair whose fall missed the own check,
// a pulse width with only a fall table, and a pulse width whose two tables both missed
measure::CellResult constrained()
{
    auto result = dfrtp();
    double nan = std::nan("");
    result.constraints = {
        constraint("D", "CLK", "setup_rising", false, setup_fall),
        constraint("D", "CLK", "setup_rising", true, setup_rise),
        constraint("D", "CLK", "hold_rising", true, hold_rise),
        constraint("D", "CLK", "hold_rising", false, {nan, nan, nan, nan, nan, nan}, false),
        constraint("RESET_B", "CLK", "recovery_rising", true, recovery_rise),
        constraint("RESET_B", "RESET_B", "min_pulse_width", false, reset_pulse),
        constraint("CLK", "CLK", "min_pulse_width", true, {190e-12, 830e-12}, false),
        constraint("CLK", "CLK", "min_pulse_width", false, {410e-12, 830e-12}, false),
    };
    for (const char* key : {"D/CLK/setup_rising", "D/CLK/hold_rising", "RESET_B/CLK/recovery_rising"})
        result.templates[key] = "vio_3_3_1";
    for (const char* key : {"RESET_B/RESET_B/min_pulse_width", "CLK/CLK/min_pulse_width"})
        result.templates[key] = "constraint_3_0_1";
    return result;
}

liberty::Group written(const liberty::Header& header, const measure::CellResult& result)
{
    return liberty::parse(support::to_text(measure::cell_library(header, result, "settle_test")), "written");
}

std::vector<std::string> types_of(const liberty::Group& group)
{
    std::vector<std::string> types;
    for (const auto& child : group.groups)
        types.push_back(child.type);
    return types;
}

// the table's values against the seconds given, in a time unit of `unit` seconds
void expect_values(const liberty::Table& table, const std::vector<double>& seconds, double unit)
{
    ASSERT_EQ(table.values.size(), seconds.size());
    for (std::size_t k = 0; k < seconds.size(); ++k)
        EXPECT_DOUBLE_EQ(table.values[k], seconds[k] / unit) << "entry " << k;
}

}

TEST(LibraryConstraints, GroupsOnTheirInputPins)
{
    auto kit = kit_template();
    auto read = written(kit.header(), constrained());
    const auto* cell = read.group("cell", "sky130_fd_sc_hd__dfrtp_4");
    ASSERT_TRUE(cell);

    // setup in ns, the rise before the fall though the fall came first
    const auto* d = cell->group("pin", "D");
    ASSERT_TRUE(d);
    EXPECT_EQ(d->attribute("related_power_pin")->text(), "VPWR");
    EXPECT_DOUBLE_EQ(d->attribute("capacitance")->number(), 0.0018);
    auto timings = d->groups_of("timing");
    ASSERT_EQ(timings.size(), 2u);
    const auto* setup = timings[0];
    EXPECT_EQ(setup->attribute("related_pin")->text(), "CLK");
    EXPECT_EQ(setup->attribute("timing_type")->text(), "setup_rising");
    EXPECT_FALSE(setup->attribute("timing_sense"));
    EXPECT_EQ(types_of(*setup), (std::vector<std::string>{"rise_constraint", "fall_constraint"}));
    EXPECT_EQ(setup->group("rise_constraint")->names.front(), "vio_3_3_1");
    EXPECT_EQ(setup->group("fall_constraint")->names.front(), "vio_3_3_1");
    auto rise = liberty::table_of(*setup->group("rise_constraint"));
    auto fall = liberty::table_of(*setup->group("fall_constraint"));
    EXPECT_EQ(rise.index_1, (std::vector<double>{0.01, 0.5}));
    EXPECT_EQ(rise.index_2, (std::vector<double>{0.01, 0.2, 1.5}));
    EXPECT_EQ(fall.index_2, rise.index_2);
    EXPECT_DOUBLE_EQ(rise.at(0, 0), 0.062);
    EXPECT_DOUBLE_EQ(rise.at(0, 2), 0.254);
    EXPECT_DOUBLE_EQ(rise.at(1, 0), -0.021);
    EXPECT_DOUBLE_EQ(rise.at(1, 2), 0.207);
    EXPECT_DOUBLE_EQ(fall.at(0, 0), 0.12);
    EXPECT_DOUBLE_EQ(fall.at(0, 2), -0.015);
    EXPECT_DOUBLE_EQ(fall.at(1, 0), 0.095);
    EXPECT_DOUBLE_EQ(fall.at(1, 2), -0.04);
    expect_values(rise, setup_rise, 1e-9);
    expect_values(fall, setup_fall, 1e-9);

    // the hold's fall table missed, so only its rise is written
    const auto* hold = timings[1];
    EXPECT_EQ(hold->attribute("related_pin")->text(), "CLK");
    EXPECT_EQ(hold->attribute("timing_type")->text(), "hold_rising");
    EXPECT_EQ(types_of(*hold), (std::vector<std::string>{"rise_constraint"}));
    expect_values(liberty::table_of(*hold->group("rise_constraint")), hold_rise, 1e-9);

    // recovery against the clock, then the reset's own pulse width of one variable
    const auto* reset = cell->group("pin", "RESET_B");
    ASSERT_TRUE(reset);
    timings = reset->groups_of("timing");
    ASSERT_EQ(timings.size(), 2u);
    EXPECT_EQ(timings[0]->attribute("timing_type")->text(), "recovery_rising");
    EXPECT_EQ(timings[0]->attribute("related_pin")->text(), "CLK");
    EXPECT_EQ(types_of(*timings[0]), (std::vector<std::string>{"rise_constraint"}));
    expect_values(liberty::table_of(*timings[0]->group("rise_constraint")), recovery_rise, 1e-9);
    const auto* pulse = timings[1];
    EXPECT_EQ(pulse->attribute("timing_type")->text(), "min_pulse_width");
    EXPECT_EQ(pulse->attribute("related_pin")->text(), "RESET_B");
    EXPECT_EQ(types_of(*pulse), (std::vector<std::string>{"fall_constraint"}));
    const auto* width = pulse->group("fall_constraint");
    EXPECT_EQ(width->names.front(), "constraint_3_0_1");
    EXPECT_FALSE(width->attribute("index_2"));
    EXPECT_EQ(width->attribute("values")->values.size(), 1u);
    auto widths = liberty::table_of(*width);
    EXPECT_EQ(widths.index_1, (std::vector<double>{0.01, 0.5}));
    EXPECT_TRUE(widths.index_2.empty());
    EXPECT_DOUBLE_EQ(widths.values[0], 0.321);
    EXPECT_DOUBLE_EQ(widths.values[1], 0.833);

    // no timing group on the clock, whose pulse tables both missed, and the output keeps its arcs
    const auto* clock = cell->group("pin", "CLK");
    ASSERT_TRUE(clock);
    EXPECT_EQ(clock->attribute("clock")->text(), "true");
    EXPECT_TRUE(clock->groups_of("timing").empty());
    EXPECT_EQ(cell->group("pin", "Q")->groups_of("timing").size(), 2u);
}

TEST(LibraryConstraints, ScaledToTheTimeUnitAsDelaysAre)
{
    auto kit = kit_template();
    liberty::Header header = kit.header();
    header.time_unit = 1e-12;
    header.library.set("time_unit", liberty::quote("1ps"));
    auto read = written(header, constrained());
    const auto* cell = read.group("cell", "sky130_fd_sc_hd__dfrtp_4");
    ASSERT_TRUE(cell);

    const auto* setup = cell->group("pin", "D")->group("timing");
    auto rise = liberty::table_of(*setup->group("rise_constraint"));
    EXPECT_EQ(rise.index_1, (std::vector<double>{10, 500}));
    EXPECT_EQ(rise.index_2, (std::vector<double>{10, 200, 1500}));
    EXPECT_DOUBLE_EQ(rise.at(0, 0), 62);
    EXPECT_DOUBLE_EQ(rise.at(1, 2), 207);
    expect_values(liberty::table_of(*setup->group("fall_constraint")), setup_fall, 1e-12);
    auto widths = liberty::table_of(*cell->group("pin", "RESET_B")->groups_of("timing")[1]->group("fall_constraint"));
    EXPECT_EQ(widths.index_1, (std::vector<double>{10, 500}));
    expect_values(widths, reset_pulse, 1e-12);

    // the delay tables in the same unit
    auto delay = liberty::table_of(*cell->group("pin", "Q")->group("timing")->group("cell_rise"));
    EXPECT_DOUBLE_EQ(delay.at(0, 0), 300);
    EXPECT_DOUBLE_EQ(delay.index_1[1], 100);
}

TEST(LibraryConstraints, TemplateFallsBackAsForDelays)
{
    auto kit = kit_template();
    auto result = constrained();
    result.templates.erase("D/CLK/hold_rising");
    result.templates.erase("Q/CLK/rising_edge");
    auto read = written(kit.header(), result);
    const auto* cell = read.group("cell", "sky130_fd_sc_hd__dfrtp_4");
    ASSERT_TRUE(cell);
    auto timings = cell->group("pin", "D")->groups_of("timing");
    ASSERT_EQ(timings.size(), 2u);
    EXPECT_EQ(timings[0]->group("rise_constraint")->names.front(), "vio_3_3_1");
    const std::string fallback = cell->group("pin", "Q")->group("timing")->group("cell_rise")->names.front();
    EXPECT_EQ(fallback, "scalar");
    EXPECT_EQ(timings[1]->group("rise_constraint")->names.front(), fallback);
}

TEST(LibraryConstraints, BadConstraintsAreErrorsNamingTheCell)
{
    auto kit = kit_template();
    auto error = [&](const measure::ConstraintTable& table) {
        auto result = constrained();
        result.constraints.push_back(table);
        return support::error_of<measure::Error>([&] { measure::cell_library(kit.header(), result, "settle_test"); });
    };
    double nan = std::nan("");

    // pins that are not inputs of the function, on either side and failed or not
    for (bool passed : {true, false}) {
        auto message = error(constraint("Q", "CLK", "setup_rising", true, setup_rise, passed));
        EXPECT_NE(message.find("sky130_fd_sc_hd__dfrtp_4"), std::string::npos) << message;
        EXPECT_NE(message.find("on Q, which is not an input"), std::string::npos) << message;
    }
    auto message = error(constraint("D", "GATE", "setup_rising", true, setup_rise));
    EXPECT_NE(message.find("sky130_fd_sc_hd__dfrtp_4"), std::string::npos) << message;
    EXPECT_NE(message.find("related to GATE"), std::string::npos) << message;
    message = error(constraint("nokit", "CLK", "hold_rising", true, hold_rise));
    EXPECT_NE(message.find("nokit"), std::string::npos) << message;

    // a pulse width across two pins, and a table given twice
    message = error(constraint("RESET_B", "CLK", "min_pulse_width", true, reset_pulse));
    EXPECT_NE(message.find("sky130_fd_sc_hd__dfrtp_4: constraint RESET_B CLK min_pulse_width rise"), std::string::npos)
        << message;
    message = error(constraint("D", "CLK", "setup_rising", true, setup_rise));
    EXPECT_NE(message.find("D CLK setup_rising rise comes twice"), std::string::npos) << message;
    message = error(constraint("CLK", "CLK", "min_pulse_width", false, reset_pulse, false));
    EXPECT_NE(message.find("comes twice"), std::string::npos) << message;

    // a written table that is garbled: a NaN, one value short, or the wrong number of variables
    message = error(constraint("D", "CLK", "setup_falling", true, {62e-12, nan, 254e-12, -21e-12, 108e-12, 207e-12}));
    EXPECT_NE(message.find("sky130_fd_sc_hd__dfrtp_4: constraint D CLK setup_falling rise"), std::string::npos)
        << message;
    message = error(constraint("D", "CLK", "setup_falling", false, {62e-12, 176e-12, 254e-12, -21e-12, 108e-12}));
    EXPECT_NE(message.find("sky130_fd_sc_hd__dfrtp_4"), std::string::npos) << message;
    auto two_variables = constraint("D", "D", "min_pulse_width", true, setup_rise);
    two_variables.values.index_2 = constrained_slews;
    message = error(two_variables);
    EXPECT_NE(message.find("has a second index"), std::string::npos) << message;
    auto one_variable = constraint("D", "CLK", "hold_falling", true, reset_pulse);
    one_variable.values.index_2.clear();
    message = error(one_variable);
    EXPECT_NE(message.find("has no constrained pin slews"), std::string::npos) << message;

    // the same garbled tables are no error once they missed the own check, since they are not written
    one_variable.passed = false;
    EXPECT_EQ(error(one_variable), "");
    EXPECT_EQ(error(constraint("D", "CLK", "setup_falling", true, {nan, nan, nan, nan, nan, nan}, false)), "");
}

TEST(LibraryConstraints, OpenStaReadsThemAfterTheMerge)
{
    auto kit = kit_template();
    auto library = measure::cell_library(kit.header(), constrained(), "sky130_fd_sc_hd__dfrtp_4__tt_025C_1v80");
    EXPECT_TRUE(support::sta_reads_cleanly(library, "constraints.lib"));

    // the merge carries the input pins' timing groups with the cell
    auto merged = liberty::merge(kit.header().library, {library}, "sky130_fd_sc_hd__tt_025C_1v80");
    auto read = liberty::parse(support::to_text(merged), "merged");
    const auto* cell = read.group("cell", "sky130_fd_sc_hd__dfrtp_4");
    ASSERT_TRUE(cell);
    const auto* before = library.group("cell", "sky130_fd_sc_hd__dfrtp_4");
    for (const char* pin : {"CLK", "D", "RESET_B"})
        EXPECT_TRUE(*cell->group("pin", pin) == *before->group("pin", pin)) << pin;
    EXPECT_EQ(cell->group("pin", "D")->groups_of("timing").size(), 2u);
    EXPECT_TRUE(support::sta_reads_cleanly(merged, "constraints_merged.lib"));
}
