#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "fit/median.hpp"
#include "fit/metastability.hpp"
#include "support.hpp"
#include "views/accuracy.hpp"

namespace fs = std::filesystem;
namespace views = settle::views;

using support::error_of;

namespace {

using support::Outcome;
using support::run;

const std::string cases = std::string(SETTLE_SOURCE_DIR) + "/tests/cases/accuracy/";
const double eps = 1e-9;

views::Entry entry(const std::string& cell, const std::string& table, double own, double kit, int line)
{
    return views::Entry{cell, "CLK-Q", "rising_edge", table, "0 0", own, kit, line};
}

const views::ArcClass& find(const std::vector<views::ArcClass>& classes, const std::string& name, views::Kind kind)
{
    for (const auto& arc_class : classes)
        if (arc_class.name == name && arc_class.kind == kind)
            return arc_class;
    throw std::runtime_error("no class " + name + " " + views::kind_name(kind));
}

// the message of a failed read, which must name the file and the line
void expect_bad(const std::string& name, int line, const std::string& words)
{
    std::string path = cases + name;
    std::string message = error_of<views::Error>([&] { views::read_reference(path); });
    EXPECT_NE(message.find(path + ":" + std::to_string(line) + ":"), std::string::npos)
        << name << " gave \"" << message << "\"";
    EXPECT_NE(message.find(words), std::string::npos) << name << " gave \"" << message << "\"";
}

std::string read_text(const fs::path& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

}

// statistics

TEST(Accuracy, MedianOfOddAndEvenCounts)
{
    EXPECT_DOUBLE_EQ(settle::fit::median({7}), 7);
    EXPECT_DOUBLE_EQ(settle::fit::median({3, 1, 2}), 2);
    EXPECT_DOUBLE_EQ(settle::fit::median({4, 1, 3, 2}), 2.5);
    EXPECT_DOUBLE_EQ(settle::fit::median({10, 30, 3, 5, 12}), 10);
    EXPECT_FALSE(error_of<settle::fit::Error>([] { settle::fit::median({}); }).empty());
}

TEST(Accuracy, NearestRankPercentile)
{
    // rank ceil(0.9 n): the 9th of 10 and the 10th of 11
    std::vector<double> ten{4, 9, 1, 7, 10, 2, 8, 3, 6, 5};
    EXPECT_DOUBLE_EQ(views::percentile(ten, 90), 9);
    std::vector<double> eleven = ten;
    eleven.push_back(11);
    EXPECT_DOUBLE_EQ(views::percentile(eleven, 90), 10);
    EXPECT_DOUBLE_EQ(views::percentile({2.5}, 90), 2.5);
    EXPECT_DOUBLE_EQ(views::percentile({3, 1}, 50), 1);
    EXPECT_DOUBLE_EQ(views::percentile({3, 1}, 51), 3);
    EXPECT_DOUBLE_EQ(views::percentile(ten, 100), 10);
    EXPECT_FALSE(error_of<views::Error>([] { views::percentile({}, 90); }).empty());
    EXPECT_FALSE(error_of<views::Error>([] { views::percentile({1, 2}, 0); }).empty());
    EXPECT_FALSE(error_of<views::Error>([] { views::percentile({1, 2}, 101); }).empty());
}

TEST(Accuracy, WorstPicksLargestMagnitudeInBothOrders)
{
    EXPECT_EQ(views::worst({5, -3}), 0u);
    EXPECT_EQ(views::worst({-3, 5}), 1u);
    EXPECT_EQ(views::worst({-5, 3}), 0u);
    EXPECT_EQ(views::worst({3, -5}), 1u);
    EXPECT_EQ(views::worst({5, 5.001}), 1u);
    EXPECT_EQ(views::worst({-5.001, -5}), 0u);
    EXPECT_EQ(views::worst({5, -5}), 0u);
    EXPECT_EQ(views::worst({-5, 5}), 0u);
    EXPECT_EQ(views::worst({1, 2, 3, -4}), 3u);
    EXPECT_FALSE(error_of<views::Error>([] { views::worst({}); }).empty());
}

TEST(Accuracy, SummaryKeepsTheSignOfTheWorst)
{
    views::ArcClass positive_first{"CLK-Q rising_edge", views::Kind::delay,
                                   {entry("a", "cell_rise", 108, 100, 2), entry("b", "cell_fall", 94, 100, 3)}};
    auto summary = views::summarise(positive_first);
    EXPECT_NEAR(summary.worst.error_pct(), 8, eps);
    EXPECT_EQ(summary.worst.cell, "a");

    views::ArcClass negative_first{"CLK-Q rising_edge", views::Kind::delay,
                                   {entry("a", "cell_rise", 92, 100, 2), entry("b", "cell_fall", 106, 100, 3)}};
    summary = views::summarise(negative_first);
    EXPECT_NEAR(summary.worst.error_pct(), -8, eps);
    EXPECT_EQ(summary.worst.cell, "a");
    EXPECT_NEAR(summary.median_pct, 7, eps);
    EXPECT_NEAR(summary.percentile_90_pct, 8, eps);
}

TEST(Accuracy, BinWidthSteps)
{
    EXPECT_NEAR(views::bin_width(0, 20), 1, eps);
    EXPECT_NEAR(views::bin_width(0, 20.2), 2, eps);
    EXPECT_NEAR(views::bin_width(-20, 20), 2, eps);
    EXPECT_NEAR(views::bin_width(0, 40.2), 5, eps);
    EXPECT_NEAR(views::bin_width(0, 100.2), 10, eps);
    EXPECT_NEAR(views::bin_width(3, 3), 0.1, eps);
}

TEST(Accuracy, HistogramByHand)
{
    // width 5 for a span of 42: bins from -15 to 35
    auto bins = views::histogram({10, -5, 3, -12, 30});
    ASSERT_EQ(bins.size(), 10u);
    EXPECT_NEAR(bins.front().low, -15, eps);
    EXPECT_NEAR(bins.back().high, 35, eps);
    std::vector<int> counts;
    for (const auto& bin : bins)
        counts.push_back(bin.count);
    EXPECT_EQ(counts, (std::vector<int>{1, 0, 1, 1, 0, 1, 0, 0, 0, 1}));

    // a value on an edge goes to the bin above it
    bins = views::histogram({0, 0.3});
    ASSERT_EQ(bins.size(), 4u);
    EXPECT_NEAR(bins.back().low, 0.3, eps);
    EXPECT_EQ(bins.back().count, 1);
    EXPECT_EQ(bins.front().count, 1);
}

// reading and grouping

TEST(Accuracy, SmallCaseByHand)
{
    auto classes = views::arc_classes(views::read_reference(cases + "small.csv"));
    ASSERT_EQ(classes.size(), 6u);
    EXPECT_EQ(classes[0].name, "CLK-GCLK combinational");
    EXPECT_EQ(classes[1].name, "CLK-Q rising_edge");
    EXPECT_EQ(classes[1].kind, views::Kind::delay);
    EXPECT_EQ(classes[2].name, "CLK-Q rising_edge");
    EXPECT_EQ(classes[2].kind, views::Kind::slew);
    EXPECT_EQ(classes[5].name, "RESET_B-Q clear");

    // +10, -5, +3, -12 (dfrtp_4) and +30 in the last row
    auto delay = views::summarise(find(classes, "CLK-Q rising_edge", views::Kind::delay));
    EXPECT_EQ(delay.count, 5u);
    EXPECT_NEAR(delay.median_pct, 10, eps);
    EXPECT_NEAR(delay.percentile_90_pct, 30, eps);
    EXPECT_NEAR(delay.worst.error_pct(), 30, eps);
    EXPECT_EQ(delay.worst.line, 12);
    EXPECT_EQ(delay.worst.cell, "sky130_fd_sc_hd__dfxtp_1");
    EXPECT_EQ(delay.worst.table, "cell_rise");
    EXPECT_EQ(delay.worst.index, "1 0");

    // +25 and -10
    auto slew = views::summarise(find(classes, "CLK-Q rising_edge", views::Kind::slew));
    EXPECT_EQ(slew.count, 2u);
    EXPECT_NEAR(slew.median_pct, 17.5, eps);
    EXPECT_NEAR(slew.percentile_90_pct, 25, eps);
    EXPECT_NEAR(slew.worst.error_pct(), 25, eps);
    EXPECT_EQ(slew.worst.table, "rise_transition");

    EXPECT_NEAR(views::summarise(find(classes, "GATE-Q rising_edge", views::Kind::delay)).worst.error_pct(), -20, eps);
    EXPECT_NEAR(views::summarise(find(classes, "CLK-GCLK combinational", views::Kind::delay)).worst.error_pct(), -1,
                eps);
    EXPECT_NEAR(views::summarise(find(classes, "RESET_B-Q clear", views::Kind::delay)).worst.error_pct(), 0, eps);
}

TEST(Accuracy, ClassesKeptApart)
{
    std::vector<views::Entry> entries{entry("a", "cell_rise", 110, 100, 2), entry("a", "rise_transition", 90, 100, 3),
                                      entry("b", "cell_fall", 120, 100, 4), entry("a", "cell_fall", 70, 100, 5)};
    entries[3].timing_type = "falling_edge";
    auto classes = views::arc_classes(entries);
    ASSERT_EQ(classes.size(), 3u);
    EXPECT_EQ(classes[0].name, "CLK-Q falling_edge");
    EXPECT_EQ(classes[0].entries.size(), 1u);
    EXPECT_EQ(classes[1].name, "CLK-Q rising_edge");
    EXPECT_EQ(classes[1].kind, views::Kind::delay);
    ASSERT_EQ(classes[1].entries.size(), 2u);
    EXPECT_EQ(classes[1].entries[1].cell, "b");
    EXPECT_EQ(classes[2].kind, views::Kind::slew);
    EXPECT_EQ(classes[2].entries.size(), 1u);
    EXPECT_NE(views::file_stem(classes[1]), views::file_stem(classes[2]));
}

TEST(Accuracy, SmallestPositiveKitValueIsRead)
{
    auto entries = views::read_reference(cases + "tiny_kit.csv");
    ASSERT_EQ(entries.size(), 1u);
    EXPECT_NEAR(entries[0].error_pct(), 100, eps);
}

TEST(Accuracy, BadInputsNameFileAndLine)
{
    std::string absent = cases + "absent.csv";
    std::string message = error_of<views::Error>([&] { views::read_reference(absent); });
    EXPECT_NE(message.find(absent), std::string::npos) << message;

    expect_bad("empty.csv", 1, "empty file");
    expect_bad("header_only.csv", 2, "no entries");
    expect_bad("wrong_header.csv", 1, "header");
    expect_bad("missing_column.csv", 1, "header");
    expect_bad("short_row.csv", 3, "6 fields");
    expect_bad("text_kit.csv", 3, "kit_ps \"n/a\"");
    expect_bad("text_own.csv", 2, "own_ps \"287.0x\"");
    expect_bad("zero_kit.csv", 4, "not positive");
    expect_bad("negative_kit.csv", 2, "not positive");
    expect_bad("no_timing_type.csv", 3, "no arc class");
    expect_bad("no_arc.csv", 2, "no arc class");
    expect_bad("unknown_table.csv", 3, "\"rise_power\" is neither a delay, a slew nor a constraint table");
    expect_bad("misspelt_constraint.csv", 2, "\"rise_constraints\" is neither");
    expect_bad("bad_index.csv", 2, "index");
    expect_bad("repeated.csv", 4, "line 2");
    expect_bad("blank_line.csv", 3, "fields");
}

// constraints

namespace {

views::Entry check(const std::string& cell, const std::string& arc, const std::string& type, double own, double kit,
                   int line)
{
    return views::Entry{cell, arc, type, "rise_constraint", "0 0", own, kit, line};
}

}

TEST(Accuracy, ConstraintsGroupedByTimingTypeAlone)
{
    std::vector<views::Entry> entries{
        entry("a", "cell_rise", 110, 100, 2),
        check("a", "CLK-D", "setup_rising", 60, 50, 3),
        check("b", "CLK-SCD", "setup_rising", 40, 45, 4),
        check("a", "CLK-D", "hold_rising", -10, -5, 5),
        check("b", "CLK-DE", "hold_rising", 3, 1, 6),
        check("a", "CLK-CLK", "min_pulse_width", 200, 190, 7),
    };
    entries[2].table = "fall_constraint";
    entries[4].table = "fall_constraint";
    auto classes = views::arc_classes(entries);
    ASSERT_EQ(classes.size(), 4u);
    EXPECT_EQ(classes[0].name, "CLK-Q rising_edge");
    EXPECT_EQ(classes[0].kind, views::Kind::delay);
    EXPECT_EQ(classes[1].name, "hold_rising");
    EXPECT_EQ(classes[2].name, "min_pulse_width");
    EXPECT_EQ(classes[3].name, "setup_rising");
    for (std::size_t i = 1; i < 4; ++i)
        EXPECT_EQ(classes[i].kind, views::Kind::constraint) << classes[i].name;
    ASSERT_EQ(classes[3].entries.size(), 2u);
    EXPECT_EQ(classes[3].entries[0].cell, "a");
    EXPECT_EQ(classes[3].entries[1].arc, "CLK-SCD");
    EXPECT_EQ(views::file_stem(classes[1]), "hold_rising.constraint");
    EXPECT_EQ(views::kind_name(views::Kind::constraint), "constraint");
}

TEST(Accuracy, ConstraintErrorInPicoseconds)
{
    // -1 ps against -5 ps: +4 ps, and 80 % of |kit| where a percentage would be taken
    views::ArcClass hold{"hold_rising", views::Kind::constraint, {check("a", "CLK-D", "hold_rising", -1, -5, 2)}};
    auto summary = views::summarise(hold);
    EXPECT_NEAR(summary.worst.error_ps(), 4, eps);
    EXPECT_NEAR(summary.median_ps, 4, eps);
    EXPECT_NEAR(summary.percentile_90_ps, 4, eps);
    EXPECT_EQ(summary.percent_count, 0u);
    EXPECT_TRUE(std::isnan(summary.median_pct));
    EXPECT_NEAR(hold.entries[0].error_pct(), 80, eps);
}

TEST(Accuracy, ConstraintWorstInBothOrders)
{
    views::ArcClass positive_first{"setup_rising", views::Kind::constraint,
                                   {check("a", "CLK-D", "setup_rising", 58, 50, 2),
                                    check("b", "CLK-D", "setup_rising", -12, -5, 3)}};
    auto summary = views::summarise(positive_first);
    EXPECT_NEAR(summary.worst.error_ps(), 8, eps);
    EXPECT_EQ(summary.worst.cell, "a");

    views::ArcClass negative_first{"setup_rising", views::Kind::constraint,
                                   {check("a", "CLK-D", "setup_rising", -13, -5, 2),
                                    check("b", "CLK-D", "setup_rising", 57, 50, 3)}};
    summary = views::summarise(negative_first);
    EXPECT_NEAR(summary.worst.error_ps(), -8, eps);
    EXPECT_EQ(summary.worst.cell, "a");

    views::ArcClass larger_last{"hold_rising", views::Kind::constraint,
                                {check("a", "CLK-D", "hold_rising", 7, 0, 2),
                                 check("b", "CLK-DE", "hold_rising", -30, -21, 3)}};
    summary = views::summarise(larger_last);
    EXPECT_NEAR(summary.worst.error_ps(), -9, eps);
    EXPECT_EQ(summary.worst.arc, "CLK-DE");
    EXPECT_NEAR(summary.median_ps, 8, eps);

    // a large percentage on a small kit value does not make an entry the worst
    views::ArcClass small_kit{"hold_rising", views::Kind::constraint,
                              {check("a", "CLK-D", "hold_rising", 3, 1, 2),
                               check("b", "CLK-D", "hold_rising", 215, 200, 3)}};
    EXPECT_EQ(views::summarise(small_kit).worst.cell, "b");
}

TEST(Accuracy, PercentMedianLeavesOutSmallKitValues)
{
    // 20 ps and -20 ps are in; 19.999 ps, -19.999 ps and 0 are out
    views::ArcClass setup{"setup_rising", views::Kind::constraint,
                          {check("a", "CLK-D", "setup_rising", 22, 20, 2),
                           check("a", "CLK-D", "setup_rising", -23, -20, 3),
                           check("a", "CLK-D", "setup_rising", 29.999, 19.999, 4),
                           check("a", "CLK-D", "setup_rising", -49.999, -19.999, 5),
                           check("a", "CLK-D", "setup_rising", 5, 0, 6)}};
    auto summary = views::summarise(setup);
    EXPECT_EQ(summary.count, 5u);
    EXPECT_EQ(summary.percent_count, 2u);
    EXPECT_NEAR(summary.median_pct, 12.5, eps);

    // 2, 3, 10, 30 and 5 ps
    EXPECT_NEAR(summary.median_ps, 5, eps);
    EXPECT_NEAR(summary.percentile_90_ps, 30, eps);
    EXPECT_NEAR(summary.worst.error_ps(), -30, eps);
    EXPECT_EQ(summary.worst.line, 5);
}

TEST(Accuracy, ConstraintCaseByHand)
{
    // rows copied from a sign-off comparison of dfxtp_1, constraint rows reversed in the second file
    for (std::string name : {"constraints.csv", "constraints_reversed.csv"}) {
        SCOPED_TRACE(name);
        bool reversed = name == "constraints_reversed.csv";
        auto classes = views::arc_classes(views::read_reference(cases + name));
        ASSERT_EQ(classes.size(), 5u);
        EXPECT_EQ(classes[0].kind, views::Kind::delay);
        EXPECT_EQ(classes[1].kind, views::Kind::slew);

        // -44.26483, +21.4578 (kit -19.2117), +21.715 and -17.763 ps
        const auto& hold = find(classes, "hold_rising", views::Kind::constraint);
        auto summary = views::summarise(hold);
        EXPECT_EQ(summary.count, 4u);
        EXPECT_NEAR(summary.median_ps, (21.4578 + 21.715) / 2, 1e-6);
        EXPECT_NEAR(summary.percentile_90_ps, 9.66793 + 34.5969, 1e-6);
        EXPECT_NEAR(summary.worst.error_ps(), -9.66793 - 34.5969, 1e-6);
        EXPECT_EQ(summary.worst.line, reversed ? 9 : 7);
        EXPECT_EQ(summary.worst.arc, "CLK-D");
        EXPECT_EQ(summary.worst.table, "rise_constraint");
        EXPECT_EQ(summary.worst.index, "7 2");
        EXPECT_EQ(summary.percent_count, 3u);
        EXPECT_NEAR(summary.median_pct, 100 * 21.715 / 185.777, 1e-6);

        // -12.599, +11.135, +30.7342 (kit 0.1496) and -16.087 ps
        const auto& setup = find(classes, "setup_rising", views::Kind::constraint);
        summary = views::summarise(setup);
        EXPECT_EQ(summary.count, 4u);
        EXPECT_NEAR(summary.median_ps, (12.599 + 16.087) / 2, 1e-6);
        EXPECT_NEAR(summary.percentile_90_ps, 30.7342, 1e-6);
        EXPECT_NEAR(summary.worst.error_ps(), 30.7342, 1e-6);
        EXPECT_EQ(summary.worst.line, reversed ? 10 : 6);
        EXPECT_EQ(summary.worst.index, "5 1");
        EXPECT_EQ(summary.percent_count, 3u);
        EXPECT_NEAR(summary.median_pct, 100 * 16.087 / 195.579, 1e-6);

        const auto& pulse = find(classes, "min_pulse_width", views::Kind::constraint);
        summary = views::summarise(pulse);
        EXPECT_NEAR(summary.worst.error_ps(), 176.567 - 285.996, 1e-6);
        EXPECT_EQ(summary.worst.index, "1");
        EXPECT_NEAR(summary.median_pct, 100 * (285.996 - 176.567) / 285.996, 1e-6);
    }
}

TEST(Accuracy, ConstraintFilesForGnuplot)
{
    auto classes = views::arc_classes(views::read_reference(cases + "constraints.csv"));
    const auto& setup = find(classes, "setup_rising", views::Kind::constraint);
    std::string data = views::data_text(setup);
    EXPECT_NE(data.find("# error_ps own_ps kit_ps cell arc table index\n"), std::string::npos) << data;
    EXPECT_NE(data.find("\n30.7342 30.8838 0.1496 sky130_fd_sc_hd__dfxtp_1 CLK-D rise_constraint \"5 1\"\n"),
              std::string::npos)
        << data;

    // width 5 for a span of 46.8: bins from -20 to 35
    EXPECT_NE(data.find("# low_ps high_ps count\n-20 -15 1\n-15 -10 1\n-10 -5 0\n"), std::string::npos) << data;
    EXPECT_NE(data.find("\n30 35 1\n"), std::string::npos) << data;

    std::string script = views::script_text(setup, views::summarise(setup), "a run");
    EXPECT_NE(script.find("set xlabel 'error own - kit (ps)'"), std::string::npos) << script;
    EXPECT_NE(script.find("setup_rising, constraint tables (rise_constraint, fall_constraint), 4 entries"),
              std::string::npos)
        << script;
    EXPECT_NE(script.find("median |error| 14.34 ps, 90th percentile 30.73 ps, worst +30.73 ps"), std::string::npos)
        << script;
    EXPECT_NE(script.find("set xrange [-25:40]"), std::string::npos) << script;

    // the delay files keep their percent
    EXPECT_NE(views::data_text(classes[0]).find("# error_pct own_ps kit_ps cell table index\n"), std::string::npos);
}

TEST(Accuracy, ConstraintTableAfterTheDelays)
{
    auto classes = views::arc_classes(views::read_reference(cases + "constraints.csv"));
    std::vector<views::Summary> summaries;
    for (const auto& arc_class : classes)
        summaries.push_back(views::summarise(arc_class));
    std::string table = views::table_text(classes, summaries, "somewhere/reference.tt_025C_1v80.csv", "a run");

    std::size_t delays = table.find(".. list-table:: Error against the kit's tables (a run)");
    std::size_t heading = table.find("\nConstraints\n-----------\n");
    std::size_t checks = table.find(".. list-table:: Constraint error against the kit's tables (a run)");
    ASSERT_NE(delays, std::string::npos) << table;
    ASSERT_NE(heading, std::string::npos) << table;
    ASSERT_NE(checks, std::string::npos) << table;
    EXPECT_LT(delays, heading);
    EXPECT_LT(heading, checks);
    EXPECT_EQ(table.find("``hold_rising``"), table.find("``hold_rising``", checks));

    EXPECT_NE(table.find("2 of the 9 constraint entries lie below that"), std::string::npos) << table;
    EXPECT_NE(table.find("kit_median_error_tt_025C_1v80_constraints_pct"), std::string::npos) << table;
    EXPECT_NE(table.find("settle check-constraints"), std::string::npos) << table;
    EXPECT_NE(table.find("   * - ``hold_rising``\n     - 4\n     - 21.59\n     - 44.26\n     - -44.26\n"
                         "     - ``sky130_fd_sc_hd__dfxtp_1`` ``CLK-D`` ``rise_constraint`` (7 2)\n"
                         "     - 11.69\n     - 1\n"),
              std::string::npos)
        << table;
    EXPECT_NE(table.find("   * - ``setup_rising``\n     - 4\n     - 14.34\n     - 30.73\n     - +30.73\n"
                         "     - ``sky130_fd_sc_hd__dfxtp_1`` ``CLK-D`` ``rise_constraint`` (5 1)\n"
                         "     - 8.23\n     - 1\n"),
              std::string::npos)
        << table;

    // a reference not named after its corner
    table = views::table_text(classes, summaries, "constraints.csv", "a run");
    EXPECT_NE(table.find("kit_median_error_CORNER_constraints_pct"), std::string::npos) << table;
}

TEST(Accuracy, ConstraintTableWithoutPercentEntries)
{
    std::vector<views::ArcClass> classes{
        {"CLK-Q rising_edge", views::Kind::delay, {entry("a", "cell_rise", 110, 100, 2)}},
        {"hold_rising", views::Kind::constraint, {check("a", "CLK-D", "hold_rising", -1, -5, 3)}}};
    std::vector<views::Summary> summaries{views::summarise(classes[0]), views::summarise(classes[1])};
    std::string table = views::table_text(classes, summaries, "reference.csv", "a run");
    EXPECT_NE(table.find("     - +4.00\n     - ``a`` ``CLK-D`` ``rise_constraint`` (0 0)\n     - none\n     - 1\n"),
              std::string::npos)
        << table;

    // a page of constraints alone has no delays to show
    classes.erase(classes.begin());
    summaries.erase(summaries.begin());
    EXPECT_NE(error_of<views::Error>([&] { views::table_text(classes, summaries, "reference.csv", "a run"); })
                  .find("no delay or slew entries"),
              std::string::npos);
}

TEST(Accuracy, DelayPageHasNoConstraintSection)
{
    auto classes = views::arc_classes(views::read_reference(cases + "small.csv"));
    std::vector<views::Summary> summaries;
    for (const auto& arc_class : classes)
        summaries.push_back(views::summarise(arc_class));
    std::string table = views::table_text(classes, summaries, "small.csv", "a run");
    EXPECT_EQ(table.find("Constraints"), std::string::npos);
    EXPECT_EQ(table.find("constraint"), std::string::npos);
    std::string last = "   * - ``RESET_B-Q clear``\n     - delay\n     - 1\n     - 0.00\n     - 0.00\n     - +0.00\n"
                       "     - ``sky130_fd_sc_hd__dfrtp_4`` ``cell_fall`` (0 0)\n";
    ASSERT_GT(table.size(), last.size());
    EXPECT_EQ(table.substr(table.size() - last.size()), last) << table;
}

TEST(Accuracy, BadConstraintRowsFail)
{
    expect_bad("garbled_constraint.csv", 3, "kit_ps \"-19.21l7\"");
    expect_bad("garbled_constraint_own.csv", 4, "own_ps \"--206.934\"");
    expect_bad("constraint_as_delay.csv", 3, "timing type \"rising_edge\" does not go with table \"rise_constraint\"");
    expect_bad("delay_as_constraint.csv", 3, "timing type \"hold_rising\" does not go with table \"cell_fall\"");

    // a negative or zero kit value is a constraint's own
    EXPECT_EQ(views::read_reference(cases + "constraints_only.csv").size(), 9u);
}

// the command

class AccuracyCommand : public ::testing::Test {
protected:
    fs::path folder;
    const std::string run_text = "unit test run on the small case";

    void SetUp() override
    {
        folder = fs::temp_directory_path() / ("settle_accuracy_" + std::string(
            ::testing::UnitTest::GetInstance()->current_test_info()->name()));
        fs::remove_all(folder);
    }

    void TearDown() override { fs::remove_all(folder); }

    Outcome accuracy(const std::string& extra, const std::string& environment = "",
                     const std::string& reference = "small.csv")
    {
        return run(environment + " " + SETTLE_BINARY + " accuracy --reference " + cases + reference + " --output "
                   + folder.string() + " --run '" + run_text + "' " + extra);
    }
};

TEST_F(AccuracyCommand, WritesFiguresAndTable)
{
    auto result = accuracy("");
    ASSERT_EQ(result.status, 0) << result.output;

    for (std::string stem : {"CLK-GCLK_combinational.delay", "CLK-Q_rising_edge.delay", "CLK-Q_rising_edge.slew",
                             "D-Q_combinational.delay", "GATE-Q_rising_edge.delay", "RESET_B-Q_clear.delay"}) {
        fs::path svg = folder / (stem + ".svg");
        ASSERT_TRUE(fs::exists(svg)) << svg;
        EXPECT_NE(read_text(svg).find("run: " + run_text), std::string::npos) << svg << " does not name the run";
        EXPECT_TRUE(fs::exists(folder / (stem + ".dat")));
        EXPECT_TRUE(fs::exists(folder / (stem + ".gp")));
        EXPECT_FALSE(fs::exists(folder / (stem + ".log")));
    }

    std::string table = read_text(folder / "accuracy.rst");
    EXPECT_NE(table.find(run_text), std::string::npos);
    EXPECT_NE(table.find("nearest-rank"), std::string::npos);
    EXPECT_NE(table.find("   * - ``CLK-Q rising_edge``\n     - delay\n     - 5\n     - 10.00\n     - 30.00\n"
                         "     - +30.00\n     - ``sky130_fd_sc_hd__dfxtp_1`` ``cell_rise`` (1 0)\n"),
              std::string::npos)
        << table;
    EXPECT_NE(table.find("     - -20.00\n"), std::string::npos) << table;
}

TEST_F(AccuracyCommand, WritesConstraintFiguresAndTable)
{
    auto result = accuracy("", "", "constraints.csv");
    ASSERT_EQ(result.status, 0) << result.output;
    for (std::string stem : {"CLK-Q_rising_edge.delay", "CLK-Q_rising_edge.slew", "hold_rising.constraint",
                             "min_pulse_width.constraint", "setup_rising.constraint"}) {
        fs::path svg = folder / (stem + ".svg");
        ASSERT_TRUE(fs::exists(svg)) << svg;
        EXPECT_NE(read_text(svg).find("run: " + run_text), std::string::npos) << svg << " does not name the run";
        EXPECT_FALSE(fs::exists(folder / (stem + ".log")));
    }
    EXPECT_NE(read_text(folder / "hold_rising.constraint.svg").find("error own - kit (ps)"), std::string::npos);
    EXPECT_NE(result.output.find("worst   -44.26 ps (sky130_fd_sc_hd__dfxtp_1 CLK-D rise_constraint 7 2, line 7)"),
              std::string::npos)
        << result.output;
    EXPECT_NE(result.output.find("wrote 5 histograms"), std::string::npos) << result.output;

    std::string table = read_text(folder / "accuracy.rst");
    EXPECT_NE(table.find("   * - ``min_pulse_width``\n     - 1\n     - 109.43\n     - 109.43\n     - -109.43\n"
                         "     - ``sky130_fd_sc_hd__dfxtp_1`` ``CLK-CLK`` ``rise_constraint`` (1)\n     - 38.26\n"
                         "     - 0\n"),
              std::string::npos)
        << table;
}

TEST_F(AccuracyCommand, ConstraintsAloneFail)
{
    auto result = accuracy("", "", "constraints_only.csv");
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_NE(result.output.find("no delay or slew entries"), std::string::npos) << result.output;
    EXPECT_FALSE(fs::exists(folder / "accuracy.rst"));

    result = accuracy("", "", "garbled_constraint.csv");
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_NE(result.output.find("garbled_constraint.csv:3:"), std::string::npos) << result.output;
}

TEST_F(AccuracyCommand, MissingGnuplotFails)
{
    auto result = accuracy("--gnuplot " + (folder / "nokit_gnuplot").string());
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_NE(result.output.find("cannot start"), std::string::npos) << result.output;
    EXPECT_FALSE(fs::exists(folder / "accuracy.rst"));
}

TEST_F(AccuracyCommand, FailingGnuplotFails)
{
    ASSERT_EQ(accuracy("").status, 0);
    ASSERT_TRUE(fs::exists(folder / "accuracy.rst"));
    std::string fake = "--gnuplot " + cases + "fake_gnuplot.sh";

    auto result = accuracy(fake, "SETTLE_FAKE_MODE=error");
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_NE(result.output.find("exited with status 1"), std::string::npos) << result.output;
    EXPECT_NE(result.output.find("undefined variable"), std::string::npos) << result.output;
    EXPECT_FALSE(fs::exists(folder / "accuracy.rst"));

    result = accuracy(fake, "SETTLE_FAKE_MODE=warning");
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_NE(result.output.find("Skipping data file"), std::string::npos) << result.output;

    result = accuracy(fake);
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_NE(result.output.find("wrote no"), std::string::npos) << result.output;
}

TEST_F(AccuracyCommand, BadReferenceOrRunFails)
{
    auto result = accuracy("", "", "text_kit.csv");
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_NE(result.output.find("text_kit.csv:3:"), std::string::npos) << result.output;
    EXPECT_FALSE(fs::exists(folder));

    result = run(std::string(SETTLE_BINARY) + " accuracy --reference " + cases + "small.csv --output "
                 + folder.string());
    EXPECT_EQ(result.status, 2) << result.output;

    result = run(std::string(SETTLE_BINARY) + " accuracy --reference " + cases + "small.csv --output "
                 + folder.string() + " --run ' '");
    EXPECT_EQ(result.status, 2) << result.output;
}
