#include <gtest/gtest.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <string>

#include "liberty/ast.hpp"
#include "liberty/template.hpp"
#include "support.hpp"

namespace lib = settle::liberty;

using support::error_of;

namespace {

const std::string cases = "tests/cases/liberty/";

const lib::PinTemplate* pin(const lib::CellTemplate& c, const std::string& name) {
    for (const auto& p : c.pins)
        if (p.name == name) return &p;
    return nullptr;
}

// true when no group below g has a `values` attribute or a power or leakage group
bool holds_no_values(const lib::Group& g) {
    if (g.attribute("values") || g.attribute("cell_leakage_power")) return false;
    for (const auto& c : g.groups) {
        if (c.type == "internal_power" || c.type == "leakage_power") return false;
        if (!holds_no_values(c)) return false;
    }
    return true;
}

}  // namespace

// units

TEST(TemplateUnits, TimeUnit) {
    EXPECT_DOUBLE_EQ(lib::parse_time_unit("\"1ns\""), 1e-9);
    EXPECT_DOUBLE_EQ(lib::parse_time_unit("1ns"), 1e-9);
    EXPECT_DOUBLE_EQ(lib::parse_time_unit("10ps"), 1e-11);
    EXPECT_DOUBLE_EQ(lib::parse_time_unit("1ps"), 1e-12);
    EXPECT_DOUBLE_EQ(lib::parse_time_unit("100ps"), 1e-10);
    EXPECT_DOUBLE_EQ(lib::parse_time_unit("1us"), 1e-6);
    EXPECT_DOUBLE_EQ(lib::parse_time_unit("1 ns"), 1e-9);
    EXPECT_DOUBLE_EQ(lib::parse_time_unit("1NS"), 1e-9);
    EXPECT_NE(error_of([] { lib::parse_time_unit("1furlong"); }).find("furlong"), std::string::npos);
    EXPECT_FALSE(error_of([] { lib::parse_time_unit("ns"); }).empty());
    EXPECT_FALSE(error_of([] { lib::parse_time_unit("-1ns"); }).empty());
    EXPECT_FALSE(error_of([] { lib::parse_time_unit(""); }).empty());
}

TEST(TemplateUnits, CapacitanceUnit) {
    lib::Attribute a{"capacitive_load_unit", {"1", "\"pf\""}, true};
    EXPECT_DOUBLE_EQ(lib::parse_capacitance_unit(a), 1e-12);
    a.values = {"1000", "\"ff\""};
    EXPECT_DOUBLE_EQ(lib::parse_capacitance_unit(a), 1e-12);
    a.values = {"1.0000000000", "pf"};
    EXPECT_DOUBLE_EQ(lib::parse_capacitance_unit(a), 1e-12);
    a.values = {"1", "\"ff\""};
    EXPECT_DOUBLE_EQ(lib::parse_capacitance_unit(a), 1e-15);
    a.values = {"1", "\"parsec\""};
    EXPECT_NE(error_of([&] { lib::parse_capacitance_unit(a); }).find("parsec"), std::string::npos);
    a.values = {"x", "\"pf\""};
    EXPECT_FALSE(error_of([&] { lib::parse_capacitance_unit(a); }).empty());
    a.values = {"1"};
    EXPECT_FALSE(error_of([&] { lib::parse_capacitance_unit(a); }).empty());
}

TEST(TemplateErrors, WrongTimeUnitNamesFile) {
    std::string m = error_of([] { lib::Template::read(cases + "wrong_time_unit.lib"); });
    EXPECT_NE(m.find("wrong_time_unit.lib"), std::string::npos) << m;
    EXPECT_NE(m.find("furlong"), std::string::npos) << m;
}

TEST(TemplateErrors, WrongCapacitanceUnitNamesFile) {
    std::string m = error_of([] { lib::Template::read(cases + "wrong_cap_unit.lib"); });
    EXPECT_NE(m.find("wrong_cap_unit.lib"), std::string::npos) << m;
    EXPECT_NE(m.find("parsec"), std::string::npos) << m;
}

TEST(TemplateErrors, MissingTimeUnit) {
    std::string m = error_of([] { lib::Template::read(cases + "no_time_unit.lib"); });
    EXPECT_NE(m.find("no_time_unit.lib"), std::string::npos) << m;
    EXPECT_NE(m.find("no time_unit"), std::string::npos) << m;
}

TEST(TemplateErrors, MissingThreshold) {
    std::string m = error_of([] { lib::Template::read(cases + "no_threshold.lib"); });
    EXPECT_NE(m.find("no_threshold.lib"), std::string::npos) << m;
    EXPECT_NE(m.find("slew_upper_threshold_pct_fall"), std::string::npos) << m;
}

TEST(TemplateErrors, BadHeaderValues) {
    const std::string base =
        "library (x) {\n time_unit : \"1ns\" ;\n capacitive_load_unit (1, \"pf\") ;\n"
        " input_threshold_pct_rise : 50 ;\n input_threshold_pct_fall : 50 ;\n"
        " output_threshold_pct_rise : 50 ;\n output_threshold_pct_fall : 50 ;\n"
        " slew_lower_threshold_pct_rise : 20 ;\n slew_lower_threshold_pct_fall : 20 ;\n"
        " slew_upper_threshold_pct_rise : 80 ;\n slew_upper_threshold_pct_fall : 80 ;\n";
    const std::string nominal = " nom_voltage : 1.8 ;\n nom_temperature : 25 ;\n";
    // the base is good
    EXPECT_EQ(error_of([&] { lib::Template::parse(base + nominal + "}\n", "good"); }), "");
    // a threshold that is not a percentage, the thresholds in the wrong order, a bad derate
    std::string garbled = base;
    garbled.replace(garbled.find("input_threshold_pct_rise : 50"), 29, "input_threshold_pct_rise : 5x");
    EXPECT_NE(error_of([&] { lib::Template::parse(garbled + nominal + "}\n", "garbled"); }).find("input_threshold_pct_rise"),
              std::string::npos);
    std::string percent = base;
    percent.replace(percent.find("output_threshold_pct_fall : 50"), 30, "output_threshold_pct_fall : 150");
    EXPECT_NE(error_of([&] { lib::Template::parse(percent + nominal + "}\n", "percent"); }).find("not between 0 and 100"),
              std::string::npos);
    std::string swapped = base;
    swapped.replace(swapped.find("slew_lower_threshold_pct_rise : 20"), 34, "slew_lower_threshold_pct_rise : 90");
    EXPECT_NE(error_of([&] { lib::Template::parse(swapped + nominal + "}\n", "swapped"); }).find("swapped"),
              std::string::npos);
    EXPECT_NE(error_of([&] {
                  lib::Template::parse(base + nominal + " slew_derate_from_library : 0 ;\n}\n", "derate");
              }).find("slew_derate_from_library"),
              std::string::npos);
    // no nominal voltage and no operating conditions
    EXPECT_NE(error_of([&] { lib::Template::parse(base + " nom_temperature : 25 ;\n}\n", "nv"); }).find("nom_voltage"),
              std::string::npos);
    // default_operating_conditions naming a group that is not there
    EXPECT_NE(error_of([&] {
                  lib::Template::parse(base + nominal + " default_operating_conditions : ff ;\n}\n", "oc");
              }).find("ff"),
              std::string::npos);
    // not a library at all
    EXPECT_NE(error_of([&] { lib::Template::parse("cell (x) {\n}\n", "cell"); }).find("not library"),
              std::string::npos);
    // nominal conditions from the default operating conditions
    lib::Template t = lib::Template::parse(
        base + " default_operating_conditions : ss ;\n operating_conditions (ss) {\n voltage : 1.6 ;\n"
               " temperature : 100 ;\n }\n}\n",
        "ss");
    EXPECT_DOUBLE_EQ(t.header().voltage, 1.6);
    EXPECT_DOUBLE_EQ(t.header().temperature, 100);
    EXPECT_EQ(t.header().operating_conditions, "ss");
}

TEST(TemplateErrors, MissingFileNamesFile) {
    std::string m = error_of([] { lib::Template::read(cases + "no_such_template.lib"); });
    EXPECT_NE(m.find("no_such_template.lib"), std::string::npos) << m;
}

TEST(TemplateErrors, GarbledTemplateNamesFileAndLine) {
    std::string m = error_of([] { lib::Template::read(cases + "garbled.lib"); });
    EXPECT_NE(m.find("garbled.lib:6:"), std::string::npos) << m;
}

// the small template

TEST(TemplateSmall, Header) {
    lib::Template t = lib::Template::read(cases + "small.lib");
    const lib::Header& h = t.header();
    EXPECT_EQ(t.source(), cases + "small.lib");
    EXPECT_EQ(h.name, "small_tt");
    EXPECT_DOUBLE_EQ(h.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(h.capacitance_unit, 1e-12);
    EXPECT_DOUBLE_EQ(h.voltage, 1.8);
    EXPECT_DOUBLE_EQ(h.temperature, 25);
    EXPECT_EQ(h.operating_conditions, "tt");
    EXPECT_DOUBLE_EQ(h.thresholds.input_rise, 0.5);
    EXPECT_DOUBLE_EQ(h.thresholds.output_fall, 0.5);
    EXPECT_DOUBLE_EQ(h.thresholds.slew_lower_rise, 0.2);
    EXPECT_DOUBLE_EQ(h.thresholds.slew_upper_fall, 0.8);
    EXPECT_DOUBLE_EQ(h.thresholds.slew_derate, 1.0);

    const lib::Group& g = h.library;
    EXPECT_EQ(g.type, "library");
    EXPECT_EQ(g.names[0], "small_tt");
    EXPECT_EQ(g.group("cell"), nullptr);
    EXPECT_EQ(g.group("wire_load"), nullptr);
    EXPECT_EQ(g.attribute("default_wire_load"), nullptr);
    EXPECT_EQ(g.attribute("default_wire_load_mode"), nullptr);
    EXPECT_EQ(g.group("normalized_driver_waveform"), nullptr);
    EXPECT_EQ(g.group("lu_table_template", "driver_waveform_template"), nullptr);
    EXPECT_NE(g.group("lu_table_template", "del_2_3"), nullptr);
    EXPECT_NE(g.group("lu_table_template", "vio_2_2"), nullptr);
    EXPECT_NE(g.group("operating_conditions", "tt"), nullptr);
    EXPECT_NE(g.attribute("voltage_map"), nullptr);
    EXPECT_NE(g.attribute("define"), nullptr);
    EXPECT_NE(g.attribute("delay_model"), nullptr);
    EXPECT_NE(g.attribute("slew_derate_from_library"), nullptr);
}

TEST(TemplateSmall, ThresholdsAreFractions) {
    lib::Template t = lib::Template::parse(
        "library (x) {\n time_unit : \"1ps\" ;\n capacitive_load_unit (1000, \"ff\") ;\n"
        " input_threshold_pct_rise : 40 ;\n input_threshold_pct_fall : 60 ;\n"
        " output_threshold_pct_rise : 45 ;\n output_threshold_pct_fall : 55 ;\n"
        " slew_lower_threshold_pct_rise : 10 ;\n slew_lower_threshold_pct_fall : 30 ;\n"
        " slew_upper_threshold_pct_rise : 90 ;\n slew_upper_threshold_pct_fall : 70 ;\n"
        " slew_derate_from_library : 0.5 ;\n nom_voltage : 1.2 ;\n nom_temperature : -40 ;\n}\n",
        "fractions");
    const lib::Thresholds& th = t.header().thresholds;
    EXPECT_DOUBLE_EQ(th.input_rise, 0.4);
    EXPECT_DOUBLE_EQ(th.input_fall, 0.6);
    EXPECT_DOUBLE_EQ(th.output_rise, 0.45);
    EXPECT_DOUBLE_EQ(th.output_fall, 0.55);
    EXPECT_DOUBLE_EQ(th.slew_lower_rise, 0.1);
    EXPECT_DOUBLE_EQ(th.slew_lower_fall, 0.3);
    EXPECT_DOUBLE_EQ(th.slew_upper_rise, 0.9);
    EXPECT_DOUBLE_EQ(th.slew_upper_fall, 0.7);
    EXPECT_DOUBLE_EQ(th.slew_derate, 0.5);
    EXPECT_DOUBLE_EQ(t.header().time_unit, 1e-12);
    EXPECT_DOUBLE_EQ(t.header().capacitance_unit, 1e-12);
    EXPECT_DOUBLE_EQ(t.header().temperature, -40);
    EXPECT_EQ(t.header().operating_conditions, "");
}

TEST(TemplateSmall, CellPinsAndGrids) {
    lib::Template t = lib::Template::read(cases + "small.lib");
    ASSERT_TRUE(t.has_cell("small_dff"));
    EXPECT_FALSE(t.has_cell("small_nothing"));
    lib::CellTemplate c = t.cell("small_dff");
    EXPECT_EQ(c.name, "small_dff");
    ASSERT_EQ(c.pins.size(), 3u);  // the pg_pin is not a pin
    EXPECT_EQ(c.pins[0].name, "CLK");
    EXPECT_EQ(c.pins[0].direction, "input");
    EXPECT_TRUE(c.pins[0].clock);
    EXPECT_EQ(c.pins[1].name, "D");
    EXPECT_FALSE(c.pins[1].clock);
    EXPECT_EQ(c.pins[2].name, "Q");
    EXPECT_EQ(c.pins[2].direction, "output");
    EXPECT_EQ(pin(c, "VPWR"), nullptr);

    ASSERT_EQ(c.timings.size(), 2u);
    const lib::Grid& setup = c.grid("D", "CLK", "setup_rising", "rise_constraint");
    EXPECT_EQ(setup.template_name, "vio_2_2");
    EXPECT_EQ(setup.index_1, (std::vector<double>{0.01, 1.5}));
    EXPECT_EQ(setup.index_2, (std::vector<double>{0.01, 1.5}));
    const lib::Grid& rise = c.grid("Q", "CLK", "rising_edge", "cell_rise");
    EXPECT_EQ(rise.template_name, "del_2_3");
    EXPECT_EQ(rise.index_2, (std::vector<double>{0.0005, 0.01, 0.16}));
    EXPECT_EQ(c.timings[1].tables.count("cell_fall"), 1u);
    EXPECT_EQ(c.timings[1].tables.count("rise_transition"), 0u);

    // no timing_type means combinational
    lib::CellTemplate l = t.cell("small_dlx");
    ASSERT_EQ(l.timings.size(), 1u);
    EXPECT_EQ(l.timings[0].timing_type, "combinational");
    EXPECT_EQ(l.grid("Q", "D", "combinational", "cell_rise").index_1, (std::vector<double>{0.01, 1.5}));
}

TEST(TemplateSmall, MissingGridNamesCell) {
    lib::Template t = lib::Template::read(cases + "small.lib");
    lib::CellTemplate c = t.cell("small_dff");
    std::string m = error_of([&] { c.grid("D", "CLK", "hold_rising", "rise_constraint"); });
    EXPECT_NE(m.find("small_dff"), std::string::npos) << m;
    m = error_of([&] { c.grid("Q", "CLK", "rising_edge", "rise_transition"); });
    EXPECT_NE(m.find("small_dff"), std::string::npos) << m;
}

TEST(TemplateSmall, MissingCellNamesFile) {
    lib::Template t = lib::Template::read(cases + "small.lib");
    std::string m = error_of([&] { t.cell("small_nothing"); });
    EXPECT_NE(m.find("small.lib"), std::string::npos) << m;
    EXPECT_NE(m.find("small_nothing"), std::string::npos) << m;
    m = error_of([&] { t.cell_group("small_nothing"); });
    EXPECT_NE(m.find("small.lib"), std::string::npos) << m;
}

TEST(TemplateSmall, ValuesPowerAndLeakageAreNotKept) {
    lib::Template t = lib::Template::read(cases + "small.lib");
    const lib::Group& g = t.cell_group("small_dff");
    EXPECT_TRUE(holds_no_values(g));
    // what a function check needs is still there
    ASSERT_NE(g.group("ff"), nullptr);
    EXPECT_EQ(g.group("ff")->attribute("next_state")->text(), "D");
    EXPECT_EQ(g.group("pin", "Q")->attribute("function")->text(), "IQ");
}

TEST(TemplateSmall, TableWithoutItsOwnIndexIsAnError) {
    lib::Template t = lib::Template::parse(
        "library (x) {\n time_unit : \"1ns\" ;\n capacitive_load_unit (1, \"pf\") ;\n"
        " input_threshold_pct_rise : 50 ;\n input_threshold_pct_fall : 50 ;\n"
        " output_threshold_pct_rise : 50 ;\n output_threshold_pct_fall : 50 ;\n"
        " slew_lower_threshold_pct_rise : 20 ;\n slew_lower_threshold_pct_fall : 20 ;\n"
        " slew_upper_threshold_pct_rise : 80 ;\n slew_upper_threshold_pct_fall : 80 ;\n"
        " nom_voltage : 1.8 ;\n nom_temperature : 25 ;\n"
        " cell (c) {\n  pin (Z) {\n   direction : output ;\n   timing () {\n    related_pin : A ;\n"
        "    cell_rise (del) {\n     values (\"1, 2\") ;\n    }\n"
        "   }\n  }\n }\n"
        " cell (d) {\n  pin (Z) {\n   direction : output ;\n   timing () {\n    related_pin : A ;\n"
        "    cell_fall (del) {\n     index_1 (\"0.1, 0.05\") ;\n    }\n   }\n  }\n }\n}\n",
        "noindex");
    // a table with values but no index of its own: the header's templates hold only placeholders
    lib::CellTemplate c = t.cell("c");
    std::string m = error_of([&] { c.grid("Z", "A", "combinational", "cell_rise"); });
    EXPECT_NE(m.find("no index_1 of its own"), std::string::npos) << m;
    // a decreasing index_1 makes the cell unreadable
    m = error_of([&] { t.cell("d"); });
    EXPECT_NE(m.find("noindex"), std::string::npos) << m;
    EXPECT_NE(m.find("not strictly increasing"), std::string::npos) << m;
}

// LEF

TEST(TemplateLef, SmallLef) {
    EXPECT_NEAR(lib::lef_area(cases + "small.lef", "small_dff"), 7.36 * 2.72, 1e-9);
    std::string m = error_of([] { lib::lef_area(cases + "small.lef", "small_missing"); });
    EXPECT_NE(m.find("small.lef"), std::string::npos) << m;
    EXPECT_NE(m.find("small_missing"), std::string::npos) << m;
    m = error_of([] { lib::lef_area(cases + "small.lef", "small_nosize"); });
    EXPECT_NE(m.find("no SIZE"), std::string::npos) << m;
    m = error_of([] { lib::lef_area(cases + "small.lef", "small_badsize"); });
    EXPECT_NE(m.find("small.lef"), std::string::npos) << m;
    m = error_of([] { lib::lef_area(cases + "no_such.lef", "small_dff"); });
    EXPECT_NE(m.find("no_such.lef"), std::string::npos) << m;
}

TEST(TemplateLef, KitAreaOfDfxtp1) {
    REQUIRE_KIT(lef, support::kit_lef);
    EXPECT_NEAR(lib::lef_area(lef, "sky130_fd_sc_hd__dfxtp_1"), 20.0192, 1e-9);  // 7.36 x 2.72
    EXPECT_NEAR(lib::lef_area(lef, "sky130_fd_sc_hd__dlxtp_1"), 15.0144, 1e-9);  // as the kit's Liberty area
    std::string m = error_of([&] { lib::lef_area(lef, "sky130_fd_sc_hd__nothing_1"); });
    EXPECT_NE(m.find(lef), std::string::npos) << m;
}

// the kit's template

TEST(TemplateKit, Header) {
    REQUIRE_KIT(path, support::kit_liberty);
    auto t0 = std::chrono::steady_clock::now();
    lib::Template t = lib::Template::read(path);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    std::cout << "template read in " << seconds << " s\n";
    const lib::Header& h = t.header();
    EXPECT_EQ(h.name, "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_DOUBLE_EQ(h.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(h.capacitance_unit, 1e-12);
    EXPECT_DOUBLE_EQ(h.voltage, 1.8);
    EXPECT_DOUBLE_EQ(h.temperature, 25);
    EXPECT_EQ(h.operating_conditions, "tt_025C_1v80");
    const lib::Thresholds& th = h.thresholds;
    for (double v : {th.input_rise, th.input_fall, th.output_rise, th.output_fall}) EXPECT_DOUBLE_EQ(v, 0.5);
    EXPECT_DOUBLE_EQ(th.slew_lower_rise, 0.2);
    EXPECT_DOUBLE_EQ(th.slew_lower_fall, 0.2);
    EXPECT_DOUBLE_EQ(th.slew_upper_rise, 0.8);
    EXPECT_DOUBLE_EQ(th.slew_upper_fall, 0.8);
    EXPECT_DOUBLE_EQ(th.slew_derate, 1.0);

    const lib::Group& g = h.library;
    EXPECT_EQ(g.group("cell"), nullptr);
    EXPECT_EQ(g.group("wire_load"), nullptr);
    EXPECT_EQ(g.attribute("default_wire_load"), nullptr);
    EXPECT_EQ(g.attribute("default_wire_load_mode"), nullptr);
    EXPECT_EQ(g.group("normalized_driver_waveform"), nullptr);
    EXPECT_EQ(g.group("lu_table_template", "driver_waveform_template"), nullptr);
    EXPECT_NE(g.group("lu_table_template", "del_1_7_7"), nullptr);
    EXPECT_NE(g.group("lu_table_template", "vio_3_3_1"), nullptr);
    EXPECT_NE(g.group("lu_table_template", "constraint_3_0_1"), nullptr);
    EXPECT_NE(g.group("operating_conditions", "tt_025C_1v80"), nullptr);
    int voltage_maps = 0, defines = 0;
    for (const auto& a : g.attributes) {
        voltage_maps += a.name == "voltage_map";
        defines += a.name == "define";
    }
    EXPECT_EQ(voltage_maps, 8);
    EXPECT_EQ(defines, 10);
    EXPECT_EQ(g.attribute("nom_voltage")->number(), 1.8);
}

TEST(TemplateKit, Dfxtp1) {
    REQUIRE_KIT(path, support::kit_liberty);
    lib::Template t = lib::Template::read(path);
    lib::CellTemplate c = t.cell("sky130_fd_sc_hd__dfxtp_1");
    ASSERT_EQ(c.pins.size(), 3u);  // CLK, D, Q; VGND, VNB, VPB, VPWR are pg_pins
    ASSERT_NE(pin(c, "CLK"), nullptr);
    EXPECT_TRUE(pin(c, "CLK")->clock);
    EXPECT_EQ(pin(c, "CLK")->direction, "input");
    ASSERT_NE(pin(c, "D"), nullptr);
    EXPECT_FALSE(pin(c, "D")->clock);
    EXPECT_EQ(pin(c, "D")->direction, "input");
    ASSERT_NE(pin(c, "Q"), nullptr);
    EXPECT_EQ(pin(c, "Q")->direction, "output");
    EXPECT_EQ(pin(c, "VPWR"), nullptr);

    const lib::Grid& rise = c.grid("Q", "CLK", "rising_edge", "cell_rise");
    EXPECT_EQ(rise.template_name, "del_1_7_7");
    ASSERT_EQ(rise.index_1.size(), 7u);
    ASSERT_EQ(rise.index_2.size(), 7u);
    EXPECT_DOUBLE_EQ(rise.index_1.front(), 0.01);
    EXPECT_DOUBLE_EQ(rise.index_1[1], 0.0230506);
    EXPECT_DOUBLE_EQ(rise.index_1.back(), 1.5);
    EXPECT_DOUBLE_EQ(rise.index_2.front(), 0.0005);
    EXPECT_NEAR(rise.index_2.back(), 0.162, 1e-4);
    EXPECT_DOUBLE_EQ(rise.index_2.back(), 0.162058);
    for (const char* table : {"cell_fall", "rise_transition", "fall_transition"})
        EXPECT_EQ(c.grid("Q", "CLK", "rising_edge", table).index_1.size(), 7u) << table;

    for (const char* type : {"setup_rising", "hold_rising"})
        for (const char* table : {"rise_constraint", "fall_constraint"}) {
            const lib::Grid& g = c.grid("D", "CLK", type, table);
            EXPECT_EQ(g.template_name, "vio_3_3_1");
            EXPECT_EQ(g.index_1, (std::vector<double>{0.01, 0.5, 1.5})) << type << " " << table;
            EXPECT_EQ(g.index_2, (std::vector<double>{0.01, 0.5, 1.5})) << type << " " << table;
        }

    const lib::Grid& pulse = c.grid("CLK", "CLK", "min_pulse_width", "rise_constraint");
    EXPECT_EQ(pulse.template_name, "constraint_3_0_1");
    EXPECT_EQ(pulse.index_1, (std::vector<double>{0.01, 0.5, 1.5}));
    EXPECT_TRUE(pulse.index_2.empty());

    EXPECT_TRUE(holds_no_values(t.cell_group("sky130_fd_sc_hd__dfxtp_1")));
    EXPECT_EQ(t.cell_group("sky130_fd_sc_hd__dfxtp_1").group("ff")->attribute("clocked_on")->text(), "CLK");
}

TEST(TemplateKit, Dlxtp1) {
    REQUIRE_KIT(path, support::kit_liberty);
    lib::Template t = lib::Template::read(path);
    lib::CellTemplate c = t.cell("sky130_fd_sc_hd__dlxtp_1");
    ASSERT_EQ(c.pins.size(), 3u);
    EXPECT_TRUE(pin(c, "GATE")->clock);
    EXPECT_FALSE(pin(c, "D")->clock);
    EXPECT_EQ(pin(c, "Q")->direction, "output");

    const lib::Grid& gate = c.grid("Q", "GATE", "rising_edge", "cell_rise");
    EXPECT_EQ(gate.index_1.size(), 7u);
    EXPECT_EQ(gate.index_2.size(), 7u);
    EXPECT_DOUBLE_EQ(gate.index_2.back(), 0.160227);
    const lib::Grid& data = c.grid("Q", "D", "combinational", "cell_fall");
    EXPECT_EQ(data.index_1.size(), 7u);
    EXPECT_DOUBLE_EQ(data.index_1.back(), 1.5);
    for (const char* type : {"setup_falling", "hold_falling"}) {
        const lib::Grid& g = c.grid("D", "GATE", type, "rise_constraint");
        EXPECT_EQ(g.index_1, (std::vector<double>{0.01, 0.5, 1.5})) << type;
        EXPECT_EQ(g.index_2, (std::vector<double>{0.01, 0.5, 1.5})) << type;
    }
    std::string m = error_of([&] { c.grid("D", "GATE", "setup_rising", "rise_constraint"); });
    EXPECT_NE(m.find("sky130_fd_sc_hd__dlxtp_1"), std::string::npos) << m;
    EXPECT_TRUE(holds_no_values(t.cell_group("sky130_fd_sc_hd__dlxtp_1")));
}

TEST(TemplateKit, MissingCellNamesFile) {
    REQUIRE_KIT(path, support::kit_liberty);
    lib::Template t = lib::Template::read(path);
    EXPECT_FALSE(t.has_cell("sky130_fd_sc_hd__nothing_1"));
    std::string m = error_of([&] { t.cell("sky130_fd_sc_hd__nothing_1"); });
    EXPECT_NE(m.find(path), std::string::npos) << m;
    EXPECT_NE(m.find("sky130_fd_sc_hd__nothing_1"), std::string::npos) << m;
}
