#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include <unistd.h>

#include "liberty/ast.hpp"
#include "liberty/merge.hpp"
#include "liberty/template.hpp"
#include "liberty/write_table.hpp"
#include "support.hpp"

namespace lib = settle::liberty;

using support::error_of;
using support::to_text;
using support::temp_path;

namespace {

const std::string cases = "tests/cases/liberty/";

lib::Group header() { return lib::Template::read(cases + "small.lib").header().library; }
lib::Group cell_a() { return lib::read(cases + "merge_a.lib"); }
lib::Group cell_b() { return lib::read(cases + "merge_b.lib"); }

std::vector<std::string> cell_names(const lib::Group& g) {
    std::vector<std::string> out;
    for (const lib::Group* c : g.groups_of("cell")) out.push_back(c->names[0]);
    return out;
}

lib::Attribute* find(lib::Group& g, const std::string& name) {
    for (auto& a : g.attributes)
        if (a.name == name) return &a;
    return nullptr;
}

lib::Group* find_group(lib::Group& g, const std::string& type, const std::string& name) {
    for (auto& c : g.groups)
        if (c.type == type && !c.names.empty() && c.names[0] == name) return &c;
    return nullptr;
}

// merges a with a b changed by change; returns the error message
template <typename F>
std::string merge_error(F change) {
    lib::Group b = cell_b();
    change(b);
    return error_of([&] { lib::merge(header(), {cell_a(), b}, "merged"); });
}

int count(const lib::Group& g, const std::string& attribute) {
    int n = 0;
    for (const auto& a : g.attributes) n += a.name == attribute;
    return n;
}

}  // namespace

// good merges

TEST(Merge, TwoCellsInTheOrderGiven) {
    lib::Group ab = lib::merge(header(), {cell_a(), cell_b()}, "merged_tt");
    EXPECT_EQ(ab.type, "library");
    EXPECT_EQ(ab.names, (std::vector<std::string>{"merged_tt"}));
    EXPECT_EQ(cell_names(ab), (std::vector<std::string>{"small_dff", "small_dlx"}));

    lib::Group ba = lib::merge(header(), {cell_b(), cell_a()}, "merged_tt");
    EXPECT_EQ(cell_names(ba), (std::vector<std::string>{"small_dlx", "small_dff"}));

    // the same input gives the same text
    EXPECT_EQ(to_text(lib::merge(header(), {cell_a(), cell_b()}, "merged_tt")), to_text(ab));

    // the header's values, the cells as they were
    EXPECT_EQ(ab.attribute("time_unit")->text(), "1ns");
    EXPECT_NE(ab.group("operating_conditions", "tt"), nullptr);
    EXPECT_EQ(ab.group("wire_load"), nullptr);
    EXPECT_TRUE(*ab.group("cell", "small_dff") == *cell_a().group("cell", "small_dff"));
    EXPECT_TRUE(*ab.group("cell", "small_dlx") == *cell_b().group("cell", "small_dlx"));
    EXPECT_EQ(ab.group("cell", "small_dff")->attribute("metastability_tau")->number(), 0.061);
    // the header already declares the user attributes: no second declaration
    EXPECT_EQ(count(ab, "define"), 2);

    // the merged library reads back to the same tree
    EXPECT_TRUE(lib::parse(to_text(ab), "merged") == ab);
}

TEST(Merge, CarriesDefinesAndTemplatesTheHeaderLacks) {
    lib::Group h = header();
    h.attributes.erase(std::remove_if(h.attributes.begin(), h.attributes.end(),
                                      [](const lib::Attribute& a) { return a.name == "define"; }),
                       h.attributes.end());
    h.groups.erase(std::remove_if(h.groups.begin(), h.groups.end(),
                                  [](const lib::Group& g) { return g.type == "lu_table_template" && g.names[0] == "vio_2_2"; }),
                   h.groups.end());
    lib::Group m = lib::merge(h, {cell_a(), cell_b()}, "merged");
    EXPECT_EQ(count(m, "define"), 2);  // once each, though both libraries declare them
    EXPECT_NE(m.group("lu_table_template", "vio_2_2"), nullptr);
    EXPECT_EQ(m.groups_of("lu_table_template").size(), 2u);
}

TEST(Merge, EqualUnitsWrittenOtherwise) {
    lib::Group b = cell_b();
    find(b, "time_unit")->values = {"\"1000ps\""};
    find(b, "capacitive_load_unit")->values = {"1000", "\"ff\""};
    find(b, "input_threshold_pct_rise")->values = {"50.000000000"};
    lib::Group m = lib::merge(header(), {cell_a(), b}, "merged");
    EXPECT_EQ(cell_names(m).size(), 2u);
}

TEST(Merge, FilesAndOpenStaReadsTheResult) {
    lib::Group m = lib::merge_files(header(), {cases + "merge_b.lib", cases + "merge_a.lib"}, "merged_tt");
    EXPECT_EQ(cell_names(m), (std::vector<std::string>{"small_dlx", "small_dff"}));
    EXPECT_TRUE(support::sta_reads_cleanly(m, "merged.lib"));
}

// constraint groups on input pins: the setup pair of merge_a.lib and a pulse width table of one variable,
// whose template only the cell's library declares
TEST(Merge, InputPinTimingGroupsComeThrough) {
    lib::Group a = cell_a();
    lib::Group& width = a.add("lu_table_template", "width_2");
    width.set("variable_1", "related_pin_transition");
    width.attributes.push_back({"index_1", {"\"1, 2\""}, true});
    lib::Group* dff = find_group(a, "cell", "small_dff");
    lib::Group& pulse = find_group(*dff, "pin", "CLK")->add("timing");
    pulse.set("related_pin", lib::quote("CLK"));
    pulse.set("timing_type", "min_pulse_width");
    pulse.groups.push_back(lib::table_group("fall_constraint", "width_2", lib::Table{{0.01, 1.5}, {}, {0.19, 0.83}}));

    lib::Group merged = lib::merge(header(), {a, cell_b()}, "merged_tt");
    lib::Group read = lib::parse(to_text(merged), "merged");
    const lib::Group* cell = read.group("cell", "small_dff");
    ASSERT_NE(cell, nullptr);
    for (const char* pin : {"CLK", "D"})
        EXPECT_TRUE(*cell->group("pin", pin) == *dff->group("pin", pin)) << pin;
    const lib::Group* setup = cell->group("pin", "D")->group("timing");
    ASSERT_NE(setup, nullptr);
    EXPECT_EQ(setup->attribute("timing_type")->text(), "setup_rising");
    EXPECT_EQ(lib::table_of(*setup->group("fall_constraint")).at(1, 1), 0.4);
    const lib::Group* clock = cell->group("pin", "CLK")->group("timing");
    ASSERT_NE(clock, nullptr);
    EXPECT_EQ(clock->attribute("timing_type")->text(), "min_pulse_width");
    EXPECT_EQ(lib::table_of(*clock->group("fall_constraint")).values, (std::vector<double>{0.19, 0.83}));
    EXPECT_NE(read.group("lu_table_template", "width_2"), nullptr);
    EXPECT_TRUE(support::sta_reads_cleanly(merged, "merged_constraints.lib"));
}

// the output path of the characteriser: the kit's header, a per-cell library with tables made by
// table_group in the library's units, merged and read by OpenSTA
TEST(Merge, KitHeaderWithBuiltTablesReadsInOpenSta) {
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_TRUE(root && *root) << "PDK_ROOT is not set: the kit's Liberty is needed for this test";
    std::string kit = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    lib::Template t = lib::Template::read(kit);
    lib::CellTemplate c = t.cell("sky130_fd_sc_hd__dfxtp_1");

    lib::Group one = t.header().library;
    one.names = {"sky130_fd_sc_hd__dfxtp_1__tt_025C_1v80"};
    one.attributes.push_back({"define", {"metastability_tau", "cell", "float"}, true});
    one.attributes.push_back({"define", {"metastability_t0", "cell", "float"}, true});
    lib::Group& cell = one.add("cell", c.name);
    cell.set("area", lib::format_number(20.0192));
    cell.set("metastability_tau", lib::format_number(0.061));
    cell.set("metastability_t0", lib::format_number(0.0213));
    lib::Group& ff = cell.add("ff");
    ff.names = {"IQ", "IQ_N"};
    ff.set("clocked_on", lib::quote("CLK"));
    ff.set("next_state", lib::quote("D"));
    lib::Group& clk = cell.add("pin", "CLK");
    clk.set("direction", "input");
    clk.set("clock", "true");
    clk.set("capacitance", "0.0018");
    lib::Group& d = cell.add("pin", "D");
    d.set("direction", "input");
    d.set("capacitance", "0.0017");
    for (const char* type : {"setup_rising", "hold_rising"}) {
        lib::Group& timing = d.add("timing");
        timing.set("related_pin", lib::quote("CLK"));
        timing.set("timing_type", type);
        for (const char* table : {"rise_constraint", "fall_constraint"}) {
            const lib::Grid& grid = c.grid("D", "CLK", type, table);
            lib::Table v{grid.index_1, grid.index_2, {}};
            for (double x : grid.index_1)
                for (double y : grid.index_2) v.values.push_back(0.05 + 0.1 * x - 0.05 * y);
            timing.groups.push_back(lib::table_group(table, grid.template_name, v));
        }
    }
    lib::Group& q = cell.add("pin", "Q");
    q.set("direction", "output");
    q.set("function", lib::quote("IQ"));
    lib::Group& arc = q.add("timing");
    arc.set("related_pin", lib::quote("CLK"));
    arc.set("timing_type", "rising_edge");
    arc.set("timing_sense", "non_unate");
    for (const char* table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        const lib::Grid& grid = c.grid("Q", "CLK", "rising_edge", table);
        lib::Table v{grid.index_1, grid.index_2, {}};
        for (double x : grid.index_1)
            for (double y : grid.index_2) v.values.push_back(0.27 + 0.17 * x + 6.5 * y);
        arc.groups.push_back(lib::table_group(table, grid.template_name, v));
    }

    lib::Group merged = lib::merge(t.header().library, {one}, "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_EQ(count(merged, "define"), 12);  // the kit's ten and the two user attributes
    EXPECT_TRUE(lib::parse(to_text(merged), "written") == merged);
    EXPECT_TRUE(support::sta_reads_cleanly(merged, "kit_merged.lib"));
}

// failures

TEST(MergeErrors, TimeUnitDiffers) {
    std::string m = merge_error([](lib::Group& b) { find(b, "time_unit")->values = {"\"1ps\""}; });
    EXPECT_NE(m.find("time_unit"), std::string::npos) << m;
    EXPECT_NE(m.find("small_dlx_tt"), std::string::npos) << m;  // names the library
}

TEST(MergeErrors, CapacitanceUnitDiffers) {
    std::string m = merge_error([](lib::Group& b) { find(b, "capacitive_load_unit")->values = {"1", "\"ff\""}; });
    EXPECT_NE(m.find("capacitive_load_unit"), std::string::npos) << m;
}

TEST(MergeErrors, ThresholdsDiffer) {
    for (const char* name : {"input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                             "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                             "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
                             "slew_upper_threshold_pct_fall"}) {
        std::string m = merge_error([&](lib::Group& b) { find(b, name)->values = {"30"}; });
        EXPECT_NE(m.find(name), std::string::npos) << name << ": " << m;
    }
    std::string m = merge_error([](lib::Group& b) { find(b, "slew_derate_from_library")->values = {"0.5"}; });
    EXPECT_NE(m.find("slew_derate_from_library"), std::string::npos) << m;
    // a threshold missing altogether
    m = merge_error([](lib::Group& b) {
        b.attributes.erase(std::remove_if(b.attributes.begin(), b.attributes.end(),
                                          [](const lib::Attribute& a) { return a.name == "output_threshold_pct_fall"; }),
                           b.attributes.end());
    });
    EXPECT_NE(m.find("output_threshold_pct_fall"), std::string::npos) << m;
}

TEST(MergeErrors, NominalConditionsDiffer) {
    std::string m = merge_error([](lib::Group& b) { find(b, "nom_voltage")->values = {"1.6"}; });
    EXPECT_NE(m.find("nom_voltage"), std::string::npos) << m;
    m = merge_error([](lib::Group& b) { find(b, "nom_temperature")->values = {"100"}; });
    EXPECT_NE(m.find("nom_temperature"), std::string::npos) << m;
}

TEST(MergeErrors, OperatingConditionsDiffer) {
    std::string m = merge_error([](lib::Group& b) {
        lib::Group* oc = find_group(b, "operating_conditions", "tt");
        for (auto& a : oc->attributes)
            if (a.name == "temperature") a.values = {"100"};
    });
    EXPECT_NE(m.find("temperature of operating_conditions tt"), std::string::npos) << m;
    m = merge_error([](lib::Group& b) {
        find_group(b, "operating_conditions", "tt")->names = {"ss"};
        find(b, "default_operating_conditions")->values = {"\"ss\""};
    });
    EXPECT_NE(m.find("default_operating_conditions"), std::string::npos) << m;
}

TEST(MergeErrors, CellComesTwice) {
    std::string m = error_of([] { lib::merge(header(), {cell_a(), cell_a()}, "merged"); });
    EXPECT_NE(m.find("small_dff comes twice"), std::string::npos) << m;
    // the same cell in two libraries of other names
    m = merge_error([](lib::Group& b) { find_group(b, "cell", "small_dlx")->names = {"small_dff"}; });
    EXPECT_NE(m.find("small_dff comes twice"), std::string::npos) << m;
    // and twice in one library
    m = error_of([] {
        lib::Group a = cell_a();
        a.groups.push_back(*a.group("cell", "small_dff"));
        lib::merge(header(), {a}, "merged");
    });
    EXPECT_NE(m.find("comes twice"), std::string::npos) << m;
}

TEST(MergeErrors, LibraryWithoutCell) {
    std::string m = error_of([] { lib::merge_files(header(), {cases + "merge_a.lib", cases + "merge_empty.lib"}, "m"); });
    EXPECT_NE(m.find("merge_empty.lib"), std::string::npos) << m;
    EXPECT_NE(m.find("holds no cell"), std::string::npos) << m;
    m = error_of([] { lib::merge(header(), {lib::read(cases + "merge_empty.lib")}, "m"); });
    EXPECT_NE(m.find("holds no cell"), std::string::npos) << m;
}

TEST(MergeErrors, FilesNameTheFile) {
    std::string m = error_of([] {
        lib::merge_files(header(), {cases + "merge_a.lib", cases + "wrong_time_unit.lib"}, "m");
    });
    EXPECT_NE(m.find("wrong_time_unit.lib"), std::string::npos) << m;
    m = error_of([] { lib::merge_files(header(), {cases + "merge_a.lib", cases + "no_such_cell.lib"}, "m"); });
    EXPECT_NE(m.find("no_such_cell.lib"), std::string::npos) << m;
    m = error_of([] { lib::merge_files(header(), {cases + "truncated.lib"}, "m"); });
    EXPECT_NE(m.find("truncated.lib"), std::string::npos) << m;
}

TEST(MergeErrors, HeaderWithCellsOrConflictingDeclarations) {
    std::string m = error_of([] { lib::merge(cell_a(), {cell_b()}, "m"); });
    EXPECT_NE(m.find("header holds cells"), std::string::npos) << m;
    m = merge_error([](lib::Group& b) {
        for (auto& a : b.attributes)
            if (a.name == "define" && a.values[0] == "metastability_tau") a.values[2] = "string";
    });
    EXPECT_NE(m.find("define of metastability_tau"), std::string::npos) << m;
    m = merge_error([](lib::Group& b) {
        lib::Group* tpl = find_group(b, "lu_table_template", "del_2_3");
        for (auto& a : tpl->attributes)
            if (a.name == "variable_1") a.values = {"total_output_net_capacitance"};
    });
    EXPECT_NE(m.find("del_2_3"), std::string::npos) << m;
}
