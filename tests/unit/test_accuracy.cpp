#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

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
    EXPECT_DOUBLE_EQ(views::median({7}), 7);
    EXPECT_DOUBLE_EQ(views::median({3, 1, 2}), 2);
    EXPECT_DOUBLE_EQ(views::median({4, 1, 3, 2}), 2.5);
    EXPECT_DOUBLE_EQ(views::median({10, 30, 3, 5, 12}), 10);
    EXPECT_FALSE(error_of<views::Error>([] { views::median({}); }).empty());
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
    expect_bad("unknown_table.csv", 3, "rise_constraint");
    expect_bad("bad_index.csv", 2, "index");
    expect_bad("repeated.csv", 4, "line 2");
    expect_bad("blank_line.csv", 3, "fields");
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
