#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>

#include <unistd.h>

#include "liberty/ast.hpp"
#include "support.hpp"

namespace lib = settle::liberty;

using support::error_of;
using support::to_text;
using support::temp_path;
using support::sta_read;

namespace {

const std::string cases = "tests/cases/liberty/";

}  // namespace

// reading

TEST(LibertyParse, SmallLibraryStructure) {
    lib::Group g = lib::read(cases + "small.lib");
    EXPECT_EQ(g.type, "library");
    ASSERT_EQ(g.names.size(), 1u);
    EXPECT_EQ(g.names[0], "small_tt");

    // define statements are complex attributes, bare values kept as written
    const lib::Attribute* define = g.attribute("define");
    ASSERT_NE(define, nullptr);
    EXPECT_TRUE(define->complex);
    EXPECT_EQ(define->values, (std::vector<std::string>{"metastability_tau", "cell", "float"}));
    int defines = 0;
    for (const auto& a : g.attributes) defines += a.name == "define";
    EXPECT_EQ(defines, 2);

    // quotes are kept in values, removed by text()
    ASSERT_NE(g.attribute("time_unit"), nullptr);
    EXPECT_EQ(g.attribute("time_unit")->values[0], "\"1ns\"");
    EXPECT_EQ(g.attribute("time_unit")->text(), "1ns");
    EXPECT_FALSE(g.attribute("time_unit")->complex);
    EXPECT_EQ(g.attribute("delay_model")->values[0], "table_lookup");

    // attributes without a semicolon at the line end
    ASSERT_NE(g.attribute("nom_voltage"), nullptr);
    EXPECT_EQ(g.attribute("nom_voltage")->values[0], "1.8");
    EXPECT_DOUBLE_EQ(g.attribute("nom_voltage")->number(), 1.8);
    EXPECT_DOUBLE_EQ(g.attribute("nom_temperature")->number(), 25.0);
    EXPECT_DOUBLE_EQ(g.attribute("nom_process")->number(), 1.0);

    // complex attribute with a number and a string
    const lib::Attribute* cap = g.attribute("capacitive_load_unit");
    ASSERT_NE(cap, nullptr);
    EXPECT_EQ(cap->values, (std::vector<std::string>{"1", "\"pf\""}));

    // group names lose their quotes, bare or quoted
    EXPECT_NE(g.group("lu_table_template", "del_2_3"), nullptr);
    EXPECT_NE(g.group("lu_table_template", "vio_2_2"), nullptr);
    EXPECT_EQ(g.groups_of("cell").size(), 2u);
    const lib::Group* dff = g.group("cell", "small_dff");
    ASSERT_NE(dff, nullptr);
    const lib::Group* ff = dff->group("ff");
    ASSERT_NE(ff, nullptr);
    EXPECT_EQ(ff->names, (std::vector<std::string>{"IQ", "IQ_N"}));
    EXPECT_EQ(dff->group("pin", "CLK")->attribute("clock")->text(), "true");
    // a missing semicolon before the next attribute
    EXPECT_EQ(dff->group("pin", "D")->attribute("clock")->text(), "false");
    EXPECT_EQ(dff->group("pin", "D")->attribute("capacitance")->number(), 0.0017);
    // an empty name list
    const lib::Group* leakage = dff->group("leakage_power");
    ASSERT_NE(leakage, nullptr);
    EXPECT_TRUE(leakage->names.empty());

    // a backslash-newline continuation between the rows of values
    const lib::Group* rise = dff->group("pin", "D")->group("timing")->group("rise_constraint");
    ASSERT_NE(rise, nullptr);
    EXPECT_EQ(rise->names[0], "vio_2_2");
    const lib::Attribute* values = rise->attribute("values");
    ASSERT_NE(values, nullptr);
    EXPECT_EQ(values->values, (std::vector<std::string>{"\"0.05, 0.24\"", "\"-0.04, 0.11\""}));
    EXPECT_EQ(values->numbers(), (std::vector<double>{0.05, 0.24, -0.04, 0.11}));

    // two attributes on one line
    const lib::Group* fall = dff->group("pin", "D")->group("timing")->group("fall_constraint");
    ASSERT_NE(fall, nullptr);
    EXPECT_NE(fall->attribute("index_1"), nullptr);
    EXPECT_NE(fall->attribute("index_2"), nullptr);

    // one-line groups
    const lib::Group* dlx = g.group("cell", "small_dlx");
    ASSERT_NE(dlx, nullptr);
    EXPECT_EQ(dlx->group("pin", "GATE")->attribute("direction")->text(), "input");
    EXPECT_EQ(dlx->group("pin", "GATE")->attribute("clock")->text(), "true");
}

TEST(LibertyParse, CommentsAndContinuations) {
    lib::Group g = lib::parse(
        "// leading comment\n"
        "library (x) { /* inline */ a : 1 ; // trailing\n"
        "  b : \"two \\\nlines\" ;\n"
        "  c (1, \\\n 2, /* in the list */ 3) ;\n"
        "  d : some words here\n"
        "  e : 5 /* comment after the value */ ;\n"
        "  f (\"q\") ; g : 2\n"
        "}\n",
        "inline");
    EXPECT_EQ(g.attribute("a")->values[0], "1");
    EXPECT_EQ(g.attribute("b")->values[0], "\"two lines\"");
    EXPECT_EQ(g.attribute("c")->values, (std::vector<std::string>{"1", "2", "3"}));
    EXPECT_EQ(g.attribute("d")->values[0], "some words here");
    EXPECT_EQ(g.attribute("e")->values[0], "5");
    EXPECT_EQ(g.attribute("f")->values[0], "\"q\"");
    EXPECT_EQ(g.attribute("g")->values[0], "2");
}

TEST(LibertyParse, AttributeNumbers) {
    lib::Attribute a;
    a.name = "x";
    a.values = {"\"1.5\""};
    EXPECT_DOUBLE_EQ(a.number(), 1.5);
    a.values = {"\"0.01, 0.5,1.5\"", "2e-3"};
    EXPECT_EQ(a.numbers(), (std::vector<double>{0.01, 0.5, 1.5, 2e-3}));
    a.values = {"\"abc\""};
    EXPECT_NE(error_of([&] { a.number(); }).find("not a number"), std::string::npos);
    a.values = {"\"1, 2x, 3\""};
    EXPECT_NE(error_of([&] { a.numbers(); }).find("2x"), std::string::npos);
    a.values = {};
    EXPECT_FALSE(error_of([&] { a.number(); }).empty());
}

TEST(LibertyParse, GroupHelpers) {
    lib::Group g;
    g.type = "cell";
    g.names = {"c"};
    g.set("area", "1");
    g.set("area", "2");  // replaced, not added
    ASSERT_EQ(g.attributes.size(), 1u);
    EXPECT_EQ(g.attribute("area")->values[0], "2");
    g.add("pin", "A");
    g.add("pin", "B").set("direction", "input");
    g.add("ff");
    EXPECT_EQ(g.groups_of("pin").size(), 2u);
    EXPECT_EQ(g.group("pin")->names[0], "A");
    EXPECT_EQ(g.group("pin", "B")->attribute("direction")->text(), "input");
    EXPECT_EQ(g.group("pin", "C"), nullptr);
    EXPECT_TRUE(g.group("ff")->names.empty());
    EXPECT_EQ(g.attribute("nothing"), nullptr);
}

// errors

TEST(LibertyErrors, TruncatedFileNamesFileAndGroup) {
    std::string m = error_of([] { lib::read(cases + "truncated.lib"); });
    ASSERT_FALSE(m.empty()) << "a truncated file was read without error";
    EXPECT_NE(m.find("truncated.lib:"), std::string::npos) << m;
    EXPECT_NE(m.find("not closed"), std::string::npos) << m;
    // the innermost group left open: timing (line 9), as cell_rise closes on line 14
    EXPECT_NE(m.find("group timing opened at line 9 is not closed"), std::string::npos) << m;
    EXPECT_NE(m.find("truncated.lib:15:"), std::string::npos) << m;  // the end of the file
}

TEST(LibertyErrors, GarbledStatementGivesLine) {
    std::string m = error_of([] { lib::read(cases + "garbled.lib"); });
    ASSERT_FALSE(m.empty());
    EXPECT_NE(m.find("garbled.lib:6:"), std::string::npos) << m;
    EXPECT_NE(m.find("direction"), std::string::npos) << m;
}

TEST(LibertyErrors, GarbledCharacterGivesLine) {
    std::string m = error_of([] { lib::read(cases + "garbled_char.lib"); });
    ASSERT_FALSE(m.empty());
    EXPECT_NE(m.find("garbled_char.lib:5:"), std::string::npos) << m;
    EXPECT_NE(m.find("'@'"), std::string::npos) << m;
}

TEST(LibertyErrors, UnterminatedStringGivesLine) {
    std::string m = error_of([] { lib::read(cases + "unterminated_string.lib"); });
    ASSERT_FALSE(m.empty());
    EXPECT_NE(m.find("unterminated_string.lib:6:"), std::string::npos) << m;
    EXPECT_NE(m.find("unterminated string"), std::string::npos) << m;
}

TEST(LibertyErrors, MissingFileNamesFile) {
    std::string m = error_of([] { lib::read(cases + "no_such_file.lib"); });
    ASSERT_FALSE(m.empty());
    EXPECT_NE(m.find("no_such_file.lib"), std::string::npos) << m;
}

TEST(LibertyErrors, OtherMalformedText) {
    struct Case {
        const char* text;
        const char* expect;
    };
    const Case bad[] = {
        {"", "no library group"},
        {"library (x) {\n a : 1 ;\n/* never closed\n}\n", "s:3: unterminated comment"},
        {"library (x) {\n}\nlibrary (y) {\n}\n", "s:3: unexpected text after"},
        {"library (x) {\n a ( 1, 2 ;\n}\n", "s:2: unexpected ';'"},
        {"library (x) {\n a : ;\n}\n", "s:2: missing value of a"},
        {"library (x) {\n a : \"v\" b ;\n}\n", "s:2: unexpected 'b'"},
        {"library (x) {\n a ( \"1\", \"2\"", "s:2: unexpected end of file in the arguments of a"},
        {"library (x)\n", "expected '{'"},
        {"library (x) {\n a : 1 }}\n", "s:2: unexpected text after"},
        {"library (x) {\n a : b : c ;\n}\n", "s:2: unexpected ':'"},
    };
    for (const auto& c : bad) {
        std::string m = error_of([&] { lib::parse(c.text, "s"); });
        EXPECT_NE(m.find(c.expect), std::string::npos) << "text: " << c.text << "\nmessage: " << m;
    }
}

// writing

TEST(LibertyWrite, FormatNumber) {
    EXPECT_EQ(lib::format_number(0), "0");
    EXPECT_EQ(lib::format_number(-0.0), "0");
    EXPECT_EQ(lib::format_number(1), "1");
    EXPECT_EQ(lib::format_number(100), "100");
    EXPECT_EQ(lib::format_number(1.5), "1.5");
    EXPECT_EQ(lib::format_number(0.1 + 0.2), "0.3");           // 0.30000000000000004 at 10 digits
    EXPECT_EQ(lib::format_number(1.23456789012), "1.23456789");  // 10 significant digits: 1.234567890
    EXPECT_EQ(lib::format_number(1.234567891), "1.234567891");
    EXPECT_EQ(lib::format_number(-0.0181335), "-0.0181335");
    EXPECT_EQ(lib::format_number(0.0005), "0.0005");
    EXPECT_EQ(lib::format_number(2.5e-5), "2.5e-5");
    EXPECT_EQ(lib::format_number(1e-12), "1e-12");
    EXPECT_EQ(lib::format_number(1234567890), "1234567890");
    EXPECT_EQ(lib::format_number(12345678901.0), "1.23456789e10");
    EXPECT_EQ(lib::format_number(0.16205830000), "0.1620583");
    EXPECT_FALSE(error_of([] { lib::format_number(std::nan("")); }).empty());
    EXPECT_FALSE(error_of([] { lib::format_number(std::numeric_limits<double>::infinity()); }).empty());
    // every written number reads back to within 10 significant digits
    for (double v : {3.14159265358979, -2.718281828459e-13, 6.02214076e23, 0.1620583}) {
        double back = std::strtod(lib::format_number(v).c_str(), nullptr);
        EXPECT_NEAR(back, v, std::fabs(v) * 1e-9) << v;
    }
}

TEST(LibertyWrite, QuoteAndUnquote) {
    EXPECT_EQ(lib::quote("a b"), "\"a b\"");
    EXPECT_EQ(lib::unquote("\"a b\""), "a b");
    EXPECT_EQ(lib::unquote("ab"), "ab");
    EXPECT_EQ(lib::unquote("\""), "\"");
}

TEST(LibertyWrite, RoundTripSmallLibrary) {
    lib::Group g = lib::read(cases + "small.lib");
    std::string text = to_text(g);
    lib::Group back = lib::parse(text, "written");
    EXPECT_TRUE(back == g) << text;
    // writing what was read back gives the same text
    EXPECT_EQ(to_text(back), text);
    // rows of values are written one a line, with continuations
    EXPECT_NE(text.find("values (\"0.27, 0.33, 1.31\", \\\n"), std::string::npos) << text;
}

TEST(LibertyWrite, RoundTripBuiltGroup) {
    lib::Group g;
    g.type = "library";
    g.names = {"built"};
    g.attributes.push_back({"define", {"metastability_tau", "cell", "float"}, true});
    g.set("time_unit", lib::quote("1ns"));
    lib::Group& cell = g.add("cell", "c");
    cell.set("area", lib::format_number(20.0192));
    lib::Group& pin = cell.add("pin", "Q");
    pin.set("direction", "output");
    lib::Group& table = pin.add("timing").add("cell_rise", "del");
    table.attributes.push_back({"values", {"\"1, 2\"", "\"3, 4\""}, true});
    lib::Group back = lib::parse(to_text(g), "built");
    EXPECT_TRUE(back == g) << to_text(g);
    EXPECT_TRUE(back.group("cell", "c")->groups[0].groups[0].groups[0].names.size() == 1);
}

TEST(LibertyWrite, WriteFileAndErrors) {
    lib::Group g = lib::read(cases + "small.lib");
    std::string path = temp_path("small.lib");
    lib::write_file(g, path);
    EXPECT_TRUE(lib::read(path) == g);
    std::remove(path.c_str());
    std::string m = error_of([&] { lib::write_file(g, "/nonexistent_dir/x.lib"); });
    EXPECT_NE(m.find("/nonexistent_dir/x.lib"), std::string::npos) << m;
}

TEST(LibertyWrite, OpenStaReadsWrittenMergeSample) {
    lib::Group g = lib::read(cases + "merge_a.lib");
    EXPECT_TRUE(support::sta_reads_cleanly(g, "merge_a.lib"));
}

// the kit's Liberty

TEST(LibertyKit, ParsesWholeFileFast) {
    REQUIRE_KIT(path, support::kit_liberty);
    auto t0 = std::chrono::steady_clock::now();
    lib::Group g = lib::read(path);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    std::cout << "parsed " << path << " in " << seconds << " s\n";
    EXPECT_EQ(g.names[0], "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_EQ(g.groups_of("cell").size(), 428u);
    EXPECT_NE(g.group("cell", "sky130_fd_sc_hd__dfxtp_1"), nullptr);
    EXPECT_NE(g.group("cell", "sky130_fd_sc_hd__dlxtp_1"), nullptr);
#ifdef NDEBUG
    EXPECT_LT(seconds, 2.0) << "the kit's Liberty must parse within two seconds in a Release build";
#endif
}

TEST(LibertyKit, RoundTripAndOpenStaReadsIt) {
    REQUIRE_KIT(path, support::kit_liberty);
    lib::Group g = lib::read(path);
    std::string written = temp_path("kit.lib");
    lib::write_file(g, written);
    lib::Group back = lib::read(written);
    EXPECT_TRUE(back == g) << "the written kit Liberty does not read back to the same tree";
    bool ran = false;
    int status = 0;
    std::string out = sta_read(written, ran, status);
    std::remove(written.c_str());
    ASSERT_TRUE(ran) << "OpenSTA (sta) could not be run";
    EXPECT_EQ(status, 0) << out;
    EXPECT_EQ(out.find("Warning"), std::string::npos) << out;
    EXPECT_EQ(out.find("Error"), std::string::npos) << out;
}
