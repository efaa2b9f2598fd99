#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "liberty/annotate.hpp"
#include "liberty/ast.hpp"
#include "liberty/merge.hpp"
#include "liberty/template.hpp"
#include "support.hpp"

namespace lib = settle::liberty;

using support::error_of;
using support::temp_path;
using support::to_text;

namespace {

const std::string cases = "tests/cases/liberty/";
const std::string plain_file = cases + "metastability_plain.lib";
const std::string golden_file = cases + "metastability_annotated.lib";

const double tau = 65e-12;
const double t0 = 123.4e-12;

std::string text_of(const std::string& path) {
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string plain() { return text_of(plain_file); }

std::string annotated(const std::string& text = plain()) {
    return lib::annotate_metastability(text, "meta_dff", tau, t0, "plain");
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    if (at != std::string::npos) text.replace(at, from.size(), to);
    return text;
}

// the golden file without its leading comment
std::string golden() {
    std::string text = text_of(golden_file);
    auto end = text.find("*/\n");
    return end == std::string::npos ? text : text.substr(end + 3);
}

std::string value_of(const std::string& text, const std::string& name) {
    lib::Group g = lib::parse(text, "annotated");
    const lib::Attribute* a = g.group("cell", "meta_dff")->attribute(name);
    return a ? a->values.at(0) : "";
}

int count(const lib::Group& g, const std::string& attribute) {
    int n = 0;
    for (const auto& a : g.attributes) n += a.name == attribute;
    return n;
}

std::vector<std::vector<std::string>> defines(const lib::Group& g) {
    std::vector<std::vector<std::string>> out;
    for (const auto& a : g.attributes)
        if (a.name == "define") out.push_back(a.values);
    return out;
}

const std::vector<std::vector<std::string>> both = {{"metastability_tau", "cell", "float"},
                                                    {"metastability_t0", "cell", "float"}};

void strip(lib::Group& g) {
    auto user = [](const lib::Attribute& a) {
        return a.name == "metastability_tau" || a.name == "metastability_t0" ||
               (a.name == "define" && !a.values.empty() && a.values[0].rfind("metastability_", 0) == 0);
    };
    g.attributes.erase(std::remove_if(g.attributes.begin(), g.attributes.end(), user), g.attributes.end());
    for (auto& child : g.groups) strip(child);
}

lib::Group header() {
    lib::Group h = lib::Template::read(cases + "small.lib").header().library;
    strip(h);
    return h;
}

// the plain file with its cell renamed, so that it can be merged with the annotated one
lib::Group second_cell() {
    lib::Group g = lib::read(plain_file);
    for (auto& c : g.groups)
        if (c.type == "cell") c.names = {"meta_dff_b"};
    return g;
}

bool has_problem(const std::string& output) {
    return output.find("Warning") != std::string::npos || output.find("WARNING") != std::string::npos ||
           output.find("Error") != std::string::npos || output.find("ERROR") != std::string::npos;
}

}  // namespace

// annotation

TEST(Annotate, PlainFileReadsBackUnchanged) {
    // the annotation rests on parse and write keeping a file in the writer's own layout
    EXPECT_EQ(to_text(lib::read(plain_file)), plain());
}

TEST(Annotate, GivesTheGoldenText) {
    EXPECT_EQ(annotated(), golden());
}

TEST(Annotate, ValuesInTheLibraryTimeUnit) {
    std::string ns = annotated();
    EXPECT_EQ(value_of(ns, "metastability_tau"), "0.065");
    EXPECT_EQ(value_of(ns, "metastability_t0"), "0.1234");

    std::string ps = annotated(replaced(plain(), "\"1ns\"", "\"1ps\""));
    EXPECT_EQ(value_of(ps, "metastability_tau"), "65");
    EXPECT_EQ(value_of(ps, "metastability_t0"), "123.4");
    lib::Group a = lib::parse(ns, "ns"), b = lib::parse(ps, "ps");
    for (const char* name : {"metastability_tau", "metastability_t0"}) {
        double in_ns = a.group("cell", "meta_dff")->attribute(name)->number();
        double in_ps = b.group("cell", "meta_dff")->attribute(name)->number();
        EXPECT_NEAR(in_ps / in_ns, 1000, 1e-9) << name;
    }

    std::string ten_ps = annotated(replaced(plain(), "\"1ns\"", "\"10ps\""));
    EXPECT_EQ(value_of(ten_ps, "metastability_tau"), "6.5");
}

TEST(Annotate, TwiceGivesTheTextOfOnce) {
    std::string once = annotated();
    EXPECT_EQ(annotated(once), once);
    EXPECT_EQ(annotated(text_of(golden_file)), once);

    // other values replace the earlier ones in place
    std::string again = lib::annotate_metastability(once, "meta_dff", 70e-12, 200e-12, "once");
    lib::Group g = lib::parse(again, "again");
    const lib::Group* cell = g.group("cell", "meta_dff");
    EXPECT_EQ(count(*cell, "metastability_tau"), 1);
    EXPECT_EQ(count(*cell, "metastability_t0"), 1);
    EXPECT_EQ(cell->attribute("metastability_tau")->values[0], "0.07");
    EXPECT_EQ(cell->attribute("metastability_t0")->values[0], "0.2");
    EXPECT_EQ(defines(g), both);
}

TEST(Annotate, KeepsDefinesAlreadyThere) {
    std::string declared = replaced(plain(), "  technology (\"cmos\") ;\n",
                                    "  define (metastability_t0, cell, float) ;\n  technology (\"cmos\") ;\n");
    lib::Group g = lib::parse(annotated(declared), "declared");
    EXPECT_EQ(count(g, "define"), 2);
    EXPECT_EQ(g.attributes[0].values, both[1]);
}

TEST(Annotate, TablesAndHeaderReadBackUnchanged) {
    std::string path = temp_path("metastability.lib");
    std::ofstream(path) << annotated();
    lib::Group back = lib::read(path);
    std::remove(path.c_str());

    EXPECT_EQ(defines(back), both);
    EXPECT_EQ(back.group("cell", "meta_dff")->attribute("metastability_tau")->number(), 0.065);
    strip(back);
    EXPECT_TRUE(back == lib::read(plain_file));
}

TEST(Annotate, SmallestPositiveValueIsWritten) {
    std::string text = lib::annotate_metastability(plain(), "meta_dff", 1e-30, 1e-30, "plain");
    EXPECT_EQ(value_of(text, "metastability_tau"), "1e-21");
}

// errors

TEST(Annotate, ValuesNotFiniteOrNotPositive) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double infinity = std::numeric_limits<double>::infinity();
    const double tiny = std::numeric_limits<double>::denorm_min();
    for (double bad : {0.0, -0.0, -tiny, -65e-12, nan, infinity, -infinity}) {
        std::string m = error_of([&] { lib::annotate_metastability(plain(), "meta_dff", bad, t0, "plain"); });
        EXPECT_NE(m.find("metastability_tau"), std::string::npos) << bad << ": " << m;
        m = error_of([&] { lib::annotate_metastability(plain(), "meta_dff", tau, bad, "plain"); });
        EXPECT_NE(m.find("metastability_t0"), std::string::npos) << bad << ": " << m;
    }
}

TEST(Annotate, NoTimeUnitOrAnUnknownOne) {
    std::string m = error_of([] { annotated(replaced(plain(), "  time_unit : \"1ns\" ;\n", "")); });
    EXPECT_NE(m.find("no time_unit"), std::string::npos) << m;
    m = error_of([] { annotated(replaced(plain(), "\"1ns\"", "\"1furlong\"")); });
    EXPECT_NE(m.find("furlong"), std::string::npos) << m;
}

TEST(Annotate, NoSuchCell) {
    std::string m = error_of([] { lib::annotate_metastability(plain(), "meta_dfx", tau, t0, "plain"); });
    EXPECT_NE(m.find("no cell meta_dfx"), std::string::npos) << m;
}

TEST(Annotate, DefineOfAnotherType) {
    for (std::string other : {"define (metastability_tau, cell, string)", "define (metastability_t0, pin, float)",
                              "define (metastability_tau, cell, integer)"}) {
        std::string text = replaced(plain(), "  technology (\"cmos\") ;\n", "  " + other + " ;\n  technology (\"cmos\") ;\n");
        std::string m = error_of([&] { annotated(text); });
        EXPECT_NE(m.find("conflicts with"), std::string::npos) << other << ": " << m;
    }
}

TEST(Annotate, GarbledOrEmptyText) {
    std::string text = plain();
    std::string m = error_of([&] { annotated(text.substr(0, text.size() / 2)); });
    EXPECT_NE(m.find("plain"), std::string::npos) << m;
    m = error_of([] { annotated(text_of(cases + "garbled.lib")); });
    EXPECT_NE(m.find("plain"), std::string::npos) << m;
    EXPECT_NE(error_of([] { annotated(""); }), "");
}

// withdrawal

// a loop that misses after an earlier pass leaves no stale figures: withdrawing gives back the plain text, and a
// text without them is unchanged
TEST(Annotate, WithdrawGivesThePlainText) {
    EXPECT_EQ(lib::withdraw_metastability(annotated(), "meta_dff", "annotated"), plain());
    EXPECT_EQ(lib::withdraw_metastability(plain(), "meta_dff", "plain"), plain());
}

// the declarations stay while another cell still carries the figures
TEST(Annotate, WithdrawKeepsDefinesOfAnotherCell) {
    lib::Group two = lib::parse(annotated(), "annotated");
    lib::Group other = *two.group("cell", "meta_dff");
    other.names = {"meta_dff_b"};
    two.groups.push_back(other);
    lib::Group g = lib::parse(lib::withdraw_metastability(to_text(two), "meta_dff", "two"), "withdrawn");
    EXPECT_EQ(g.group("cell", "meta_dff")->attribute("metastability_tau"), nullptr);
    EXPECT_EQ(g.group("cell", "meta_dff")->attribute("metastability_t0"), nullptr);
    EXPECT_NE(g.group("cell", "meta_dff_b")->attribute("metastability_tau"), nullptr);
    EXPECT_EQ(defines(g), both);
}

TEST(Annotate, WithdrawFromNoSuchCellOrAGarbledText) {
    std::string m = error_of([] { lib::withdraw_metastability(annotated(), "meta_dfx", "annotated"); });
    EXPECT_NE(m.find("no cell meta_dfx"), std::string::npos) << m;
    std::string text = annotated();
    m = error_of([&] { lib::withdraw_metastability(text.substr(0, text.size() / 2), "meta_dff", "half"); });
    EXPECT_NE(m.find("half"), std::string::npos) << m;
}

// merge

TEST(Annotate, MergeDefinesOnceAndCellsKeepTheirValues) {
    lib::Group with = lib::parse(annotated(), "annotated");
    lib::Group without = second_cell();
    for (const auto& inputs : {std::vector<lib::Group>{with, without}, std::vector<lib::Group>{without, with}}) {
        lib::Group m = lib::merge(header(), inputs, "merged_tt");
        EXPECT_EQ(defines(m), both);
        EXPECT_EQ(m.group("cell", "meta_dff")->attribute("metastability_tau")->values[0], "0.065");
        EXPECT_EQ(m.group("cell", "meta_dff")->attribute("metastability_t0")->values[0], "0.1234");
        EXPECT_EQ(m.group("cell", "meta_dff_b")->attribute("metastability_tau"), nullptr);

        std::string path = temp_path("merged.lib");
        lib::write_file(m, path);
        lib::Group back = lib::read(path);
        std::remove(path.c_str());
        EXPECT_TRUE(back == m);
        EXPECT_TRUE(*back.group("cell", "meta_dff") == *with.group("cell", "meta_dff"));
        EXPECT_TRUE(support::sta_reads_cleanly(m, "merged_metastability.lib"));
    }
}

TEST(Annotate, MergeSameNameOfAnotherTypeIsAnError) {
    lib::Group first = lib::parse(annotated(), "annotated");
    lib::Group second = lib::parse(lib::annotate_metastability(to_text(second_cell()), "meta_dff_b", tau, t0), "b");
    for (auto& a : second.attributes)
        if (a.name == "define" && a.values[0] == "metastability_t0") a.values[2] = "string";
    std::string m = error_of([&] { lib::merge(header(), {first, second}, "merged_tt"); });
    EXPECT_NE(m.find("define of metastability_t0"), std::string::npos) << m;
    m = error_of([&] { lib::merge(header(), {second, first}, "merged_tt"); });
    EXPECT_NE(m.find("define of metastability_t0"), std::string::npos) << m;
}

// the tools read the annotated file

TEST(Annotate, OpenStaReadsTheGoldenFileWithNoMessage) {
    bool ran = false;
    int status = -1;
    std::string output = support::sta_read(golden_file, ran, status);
    ASSERT_TRUE(ran) << "OpenSTA (sta) could not be run";
    EXPECT_EQ(status, 0) << output;
    EXPECT_FALSE(has_problem(output)) << output;
}

TEST(Annotate, YosysReadsAndMapsTheGoldenFileWithNoMessage) {
    ASSERT_EQ(std::system("command -v yosys > /dev/null 2>&1"), 0) << "yosys could not be run";
    std::string design = temp_path("one_ff.v");
    std::ofstream(design) << "module one_ff(input clk, input d, output reg q);\n"
                             "  always @(posedge clk) q <= d;\n"
                             "endmodule\n";
    support::Outcome read = support::run("yosys -q -p 'read_liberty -lib " + golden_file + "'");
    support::Outcome map = support::run("yosys -p 'read_liberty -lib " + golden_file + "; read_verilog " + design +
                                        "; synth -top one_ff -noabc; dfflibmap -liberty " + golden_file + "'");
    std::remove(design.c_str());

    EXPECT_EQ(read.status, 0) << read.output;
    EXPECT_EQ(read.output, "");
    EXPECT_EQ(map.status, 0) << map.output;
    EXPECT_FALSE(has_problem(map.output)) << map.output;
    EXPECT_NE(map.output.find("mapped 1 $_DFF_P_ cells to \\meta_dff cells"), std::string::npos) << map.output;
}
