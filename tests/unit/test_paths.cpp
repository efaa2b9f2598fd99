#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "support.hpp"
#include "views/accuracy.hpp"
#include "views/paths.hpp"

using namespace settle;
using views::TimedPath;

namespace fs = std::filesystem;

namespace {

const std::string source = SETTLE_SOURCE_DIR;
const std::string settle_binary = SETTLE_BINARY;
const std::string cases = source + "/tests/cases/synchroniser/";
const std::string committed = source + "/liberty/tt_025C_1v80/sky130_fd_sc_hd__";

const std::vector<TimedPath> two_paths = {{"first", "clk", "rise", "a/Q", "rise"},
                                          {"second", "clk", "rise", "b/Q", "fall"}};

std::map<std::string, double> arrivals(double first, double second)
{
    return {{"first", first}, {"second", second}};
}

std::string text_of(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no \"" + from + "\" in the text");
    return text.replace(at, from.size(), to);
}

const std::string synchroniser_paths = text_of(cases + "synchroniser.paths");
const std::string synchroniser_log = text_of(cases + "synchroniser.sta.txt");

std::string path_error(const std::string& text)
{
    return support::error_of<views::Error>([&] { views::read_path_list(text, "test.paths"); });
}

std::string log_error(const std::string& text)
{
    return support::error_of<views::Error>([&] { views::read_sta_arrivals(text, "test.log"); });
}

}

// comparison

TEST(Paths, WorstIsTheLargestErrorInBothOrders)
{
    // first +3%, second -5%
    auto comparison = views::compare_paths(two_paths, arrivals(103e-12, 95e-12), arrivals(100e-12, 100e-12),
                                           views::path_bound, "test");
    auto worst = views::worst_path({comparison});
    ASSERT_TRUE(worst.found);
    EXPECT_EQ(comparison.rows[worst.row].path.name, "second");
    EXPECT_NEAR(comparison.rows[worst.row].error, -0.05, 1e-12);
    EXPECT_TRUE(comparison.passed());

    std::vector<TimedPath> reversed = {two_paths[1], two_paths[0]};
    comparison = views::compare_paths(reversed, arrivals(103e-12, 95e-12), arrivals(100e-12, 100e-12),
                                      views::path_bound, "test");
    worst = views::worst_path({comparison});
    EXPECT_EQ(comparison.rows[worst.row].path.name, "second");

    // and over two circuits, either one first
    auto small = views::compare_paths(two_paths, arrivals(101e-12, 102e-12), arrivals(100e-12, 100e-12),
                                      views::path_bound, "small");
    auto large = views::compare_paths(two_paths, arrivals(100e-12, 107e-12), arrivals(100e-12, 100e-12),
                                      views::path_bound, "large");
    worst = views::worst_path({small, large});
    EXPECT_EQ(worst.comparison, 1u);
    EXPECT_EQ(worst.row, 1u);
    worst = views::worst_path({large, small});
    EXPECT_EQ(worst.comparison, 0u);
    EXPECT_EQ(worst.row, 1u);
}

TEST(Paths, JustPastTheBoundFailsAndJustInsidePasses)
{
    for (double sta : {110.001e-12, 89.999e-12}) {
        auto comparison = views::compare_paths(two_paths, arrivals(100e-12, sta), arrivals(100e-12, 100e-12),
                                               views::path_bound, "test");
        EXPECT_FALSE(comparison.rows[1].passed) << sta;
        EXPECT_TRUE(comparison.rows[0].passed);
        EXPECT_EQ(comparison.misses, 1);
        EXPECT_FALSE(comparison.passed());
        EXPECT_NE(views::path_rows(comparison).find("miss"), std::string::npos);
    }
    for (double sta : {109.999e-12, 90.001e-12}) {
        auto comparison = views::compare_paths(two_paths, arrivals(100e-12, sta), arrivals(100e-12, 100e-12),
                                               views::path_bound, "test");
        EXPECT_TRUE(comparison.passed()) << sta;
    }
}

TEST(Paths, AMissingArrivalFails)
{
    auto comparison = views::compare_paths(two_paths, {{"first", 100e-12}}, arrivals(100e-12, 100e-12),
                                           views::path_bound, "test");
    EXPECT_FALSE(comparison.rows[1].timed);
    EXPECT_FALSE(comparison.rows[1].passed);
    EXPECT_FALSE(comparison.passed());
    EXPECT_NE(views::path_rows(comparison).find("no OpenSTA arrival"), std::string::npos);

    comparison = views::compare_paths(two_paths, arrivals(100e-12, 100e-12), {{"second", 100e-12}},
                                      views::path_bound, "test");
    EXPECT_FALSE(comparison.rows[0].simulated);
    EXPECT_FALSE(comparison.passed());
    EXPECT_NE(views::path_rows(comparison).find("no ngspice arrival"), std::string::npos);

    comparison = views::compare_paths(two_paths, {}, {}, views::path_bound, "test");
    EXPECT_EQ(comparison.misses, 2);
    EXPECT_FALSE(views::worst_path({comparison}).found);
    EXPECT_FALSE(views::compare_paths({}, {}, {}, views::path_bound, "test").passed());
}

TEST(Paths, AnUnlistedOrNonPositiveArrivalIsAnError)
{
    auto extra = arrivals(100e-12, 100e-12);
    extra["third"] = 100e-12;
    auto message = support::error_of<views::Error>([&] {
        views::compare_paths(two_paths, extra, arrivals(100e-12, 100e-12), views::path_bound, "test");
    });
    EXPECT_NE(message.find("OpenSTA gives an arrival of third"), std::string::npos) << message;
    message = support::error_of<views::Error>([&] {
        views::compare_paths(two_paths, arrivals(100e-12, 100e-12), extra, views::path_bound, "test");
    });
    EXPECT_NE(message.find("ngspice gives an arrival of third"), std::string::npos) << message;
    message = support::error_of<views::Error>([&] {
        views::compare_paths(two_paths, arrivals(100e-12, 100e-12), arrivals(100e-12, -1e-12), views::path_bound,
                             "test");
    });
    EXPECT_NE(message.find("transistor-level arrival"), std::string::npos) << message;
}

// path list

TEST(Paths, ListOfTheSynchroniser)
{
    auto list = views::read_path_list(synchroniser_paths, "synchroniser.paths");
    EXPECT_EQ(list.clock, "clk");
    EXPECT_DOUBLE_EQ(list.period, 2.0);
    EXPECT_EQ(list.setup, "sync_second/D");
    ASSERT_EQ(list.paths.size(), 6u);
    EXPECT_EQ(list.paths[3].name, "second_d_fall");
    EXPECT_EQ(list.paths[3].pin, "sync_second/D");
    EXPECT_EQ(list.paths[3].pin_edge, "fall");
}

TEST(Paths, GarbledListFails)
{
    const std::string good = "clock clk 2.0\nsetup b/D\npath one clk rise a/Q rise\n";
    EXPECT_EQ(path_error(good), "");
    EXPECT_NE(path_error("clock clk two\nsetup b/D\npath one clk rise a/Q rise\n").find("not a number"),
              std::string::npos);
    EXPECT_NE(path_error("clock clk -2\nsetup b/D\npath one clk rise a/Q rise\n").find("positive"), std::string::npos);
    EXPECT_NE(path_error(good + "clock clk 3\n").find(":4: one line of clock"), std::string::npos);
    EXPECT_NE(path_error(good + "path two clk rise a/Q\n").find(":4: path, a name"), std::string::npos);
    EXPECT_NE(path_error(good + "path two clk up a/Q rise\n").find(":4: path, a name"), std::string::npos);
    EXPECT_NE(path_error(good + "path Two clk rise a/Q rise\n").find("not lower-case"), std::string::npos);
    EXPECT_NE(path_error(good + "path one clk rise a/Q fall\n").find("given twice"), std::string::npos);
    EXPECT_NE(path_error(good + "hold b/D\n").find(":4: a line of clock, setup or path"), std::string::npos);
    EXPECT_NE(path_error("setup b/D\npath one clk rise a/Q rise\n").find("a clock, a setup pin"), std::string::npos);
    EXPECT_NE(path_error("clock clk 2\nsetup b/D\n").find("at least one path"), std::string::npos);
    EXPECT_NE(path_error("").find("at least one path"), std::string::npos);
}

// OpenSTA log

TEST(Paths, LogOfTheSynchroniser)
{
    auto read = views::read_sta_arrivals(synchroniser_log, "synchroniser.sta.txt");
    EXPECT_EQ(read.arrivals.size(), 6u);
    EXPECT_DOUBLE_EQ(read.arrivals.at("first_q_rise"), 0.345457);
    EXPECT_DOUBLE_EQ(read.arrivals.at("second_q_fall"), 0.346107);
    EXPECT_EQ(read.setup_pin, "sync_second/D");
    EXPECT_DOUBLE_EQ(read.setup_slack, 1.555881);
}

TEST(Paths, GarbledLogFails)
{
    const std::string arrival = "arrival first_q_rise 0.345457\n";
    EXPECT_NE(log_error(replaced(synchroniser_log, arrival, "arrival first_q_rise 0.34x\n")).find("not a number"),
              std::string::npos);
    EXPECT_NE(log_error(replaced(synchroniser_log, arrival, "arrival first_q_rise\n")).find("arrival, a path name"),
              std::string::npos);
    EXPECT_NE(log_error(replaced(synchroniser_log, arrival, arrival + arrival)).find("a second arrival"),
              std::string::npos);
    EXPECT_NE(log_error(replaced(synchroniser_log, "setup_slack sync_second/D 1.555881\n", "")).find("no arrival or"),
              std::string::npos);
    std::string cut = synchroniser_log.substr(0, synchroniser_log.find("PASS:"));
    EXPECT_NE(log_error(cut).find("PASS line"), std::string::npos);
    EXPECT_NE(log_error("").find("PASS line"), std::string::npos);
}

// settle check-paths on the synchroniser's files, with ngspice replaced by a script that prints a stored output

class CheckPaths : public ::testing::Test {
protected:
    fs::path folder;
    std::string merged, log, output, report;

    void SetUp() override
    {
        folder = fs::temp_directory_path()
                 / ("settle_paths_" + std::string(::testing::UnitTest::GetInstance()->current_test_info()->name()));
        fs::remove_all(folder);
        fs::create_directories(folder);
        REQUIRE_KIT(kit_liberty, support::kit_liberty);
        merged = (folder / "merged.lib").string();
        auto made = support::run(settle_binary + " merge --liberty " + kit_liberty
                                 + " --name settle_sky130_fd_sc_hd__tt_025C_1v80 --output " + merged + " "
                                 + committed + "dfxtp_1.lib");
        ASSERT_EQ(made.status, 0) << made.output;
        for (const char* ending : {".v", ".conditions", ".paths", ".sp"})
            fs::copy_file(cases + "synchroniser" + ending, folder / (std::string("synchroniser") + ending));
        log = plant("synchroniser.sta.txt", synchroniser_log);
        output = (folder / "ngspice.txt").string();
        report = (folder / "paths.txt").string();
    }

    void TearDown() override { fs::remove_all(folder); }

    std::string plant(const std::string& name, const std::string& text)
    {
        std::string path = (folder / name).string();
        std::ofstream(path) << text;
        return path;
    }

    // ngspice's lines with the arrivals of the OpenSTA log, each in seconds, one of them scaled
    std::string simulated(const std::string& scaled = "", double factor = 1) const
    {
        std::string text = "Circuit: * settle check-paths settle_synchroniser tt_025c_1v80\n";
        for (const auto& [name, value] : views::read_sta_arrivals(synchroniser_log, "log").arrivals) {
            char line[100];
            std::snprintf(line, sizeof line, "settle %s = %.6E\n", name.c_str(),
                          value * 1e-9 * (name == scaled ? factor : 1));
            text += line;
        }
        return text + "Note: Simulation executed from .control section\n";
    }

    support::Outcome check(const std::string& ngspice_output)
    {
        std::ofstream(output) << ngspice_output;
        return support::run("SETTLE_FAKE_OUTPUT=" + output + " " + settle_binary + " check-paths --liberty " + merged
                            + " --corner tt_025C_1v80 --netlists " + source + "/tests/fixtures/extracted --case "
                            + (folder / "synchroniser").string() + " --sta " + log + " --report " + report
                            + " --runs " + (folder / "runs").string() + " --jobs 1 --ngspice " + cases
                            + "fake_ngspice.sh");
    }
};

TEST_F(CheckPaths, EqualArrivalsPass)
{
    auto result = check(simulated());
    EXPECT_EQ(result.status, 0) << result.output;
    EXPECT_NE(text_of(report).find("PASS 6 paths within 10%"), std::string::npos) << text_of(report);

    // the deck as it was run: every key filled, the library's thresholds and the ramps of its slew definition
    auto deck = text_of((folder / "runs/tt_025C_1v80/001/synchroniser.sp").string());
    EXPECT_EQ(deck.find("{{"), std::string::npos);
    EXPECT_NE(deck.find("when v(clk)=9.000000000e-01 rise=3"), std::string::npos);
    EXPECT_NE(deck.find("rise_clk=1.666666667e-10"), std::string::npos);  // 0.1 ns over 20 to 80%
    EXPECT_NE(deck.find("c_meta meta 0 4.000000000e-15"), std::string::npos);
    EXPECT_NE(deck.find("tests/fixtures/extracted/sky130_fd_sc_hd__dfxtp_1.spice"), std::string::npos);
}

TEST_F(CheckPaths, APathPastTheBoundFails)
{
    auto result = check(simulated("second_q_fall", 1 / 1.1001));
    EXPECT_EQ(result.status, 3) << result.output;
    EXPECT_NE(text_of(report).find("MISS 1 of 6 paths"), std::string::npos) << text_of(report);
    EXPECT_NE(text_of(report).find("worst second_q_fall of settle_synchroniser, +10.010%"), std::string::npos)
        << text_of(report);
}

TEST_F(CheckPaths, AnNgspiceRunWithoutItsMeasureFails)
{
    // ngspice 45's lines for a measure that finds no crossing
    std::string failed = replaced(simulated(), "settle second_q_fall = 3.461070E-10\n",
                                  "Error: measure  q_fall  when(WHEN) : out of interval\n"
                                  "Warning from checkvalid: vector q_fall is not available or has zero length.\n"
                                  "Error: RHS \"q_fall - clock_4\" invalid\n"
                                  "Error: &second_q_fall: no such variable.\n"
                                  " meas tran q_fall when v(q)=0.9 fall=1 from=9.5e-09 to=1e-08 failed!\n"
                                  "settle second_q_fall =\n");
    auto result = check(failed);
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_NE(result.output.find("out of interval"), std::string::npos) << result.output;
    EXPECT_FALSE(fs::exists(report));

    // a line that is simply not there
    result = check(replaced(simulated(), "settle second_q_fall = 3.461070E-10\n", ""));
    EXPECT_EQ(result.status, 3) << result.output;
    EXPECT_NE(text_of(report).find("no ngspice arrival"), std::string::npos) << text_of(report);
}

TEST_F(CheckPaths, ALogWithoutAPathFails)
{
    log = plant("synchroniser.sta.txt", replaced(synchroniser_log, "arrival second_d_rise 0.345457\n", ""));
    auto result = check(simulated());
    EXPECT_EQ(result.status, 3) << result.output;
    EXPECT_NE(text_of(report).find("no OpenSTA arrival"), std::string::npos) << text_of(report);
}

TEST_F(CheckPaths, AnArrivalThatNoPathListsFails)
{
    std::string list = (folder / "synchroniser.paths").string();
    plant("synchroniser.paths", replaced(text_of(list), "path second_d_rise clk rise sync_second/D rise\n", ""));
    auto result = check(simulated());
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_NE(result.output.find("OpenSTA gives an arrival of second_d_rise, which no path lists"), std::string::npos)
        << result.output;
}

TEST_F(CheckPaths, ADeckThatPlacesTheCellsOtherwiseFails)
{
    std::string deck = (folder / "synchroniser.sp").string();
    plant("synchroniser.sp", replaced(text_of(deck), "xsync_second clk meta vgnd vgnd vpwr vpwr q",
                                      "xsync_second clk meta vgnd vpwr vgnd vpwr q"));
    auto result = check(simulated());
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_NE(result.output.find("xsync_second is not placed as the netlist connects it"), std::string::npos)
        << result.output;

    plant("synchroniser.sp", replaced(text_of(cases + "synchroniser.sp"), "c_meta meta 0 {{CAP_meta}}\n", ""));
    result = check(simulated());
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_NE(result.output.find("CAP_meta is not used"), std::string::npos) << result.output;
}

// sta/synchroniser.tcl on each circuit's own SDF

class StaPaths : public ::testing::Test {
protected:
    fs::path folder;
    std::string merged;

    void SetUp() override
    {
        folder = fs::temp_directory_path()
                 / ("settle_sta_paths_" + std::string(::testing::UnitTest::GetInstance()->current_test_info()->name()));
        fs::remove_all(folder);
        fs::create_directories(folder);
        REQUIRE_KIT(kit_liberty, support::kit_liberty);
        merged = (folder / "merged.lib").string();
        auto made = support::run(settle_binary + " merge --liberty " + kit_liberty
                                 + " --name settle_sky130_fd_sc_hd__tt_025C_1v80 --output " + merged + " "
                                 + committed + "dfxtp_1.lib " + committed + "dfrtp_4.lib");
        ASSERT_EQ(made.status, 0) << made.output;
        for (const char* name : {"synchroniser", "cleared"}) {
            made = support::run(settle_binary + " sdf --netlist " + cases + name + ".v --liberty " + merged
                                + " --template " + kit_liberty + " --conditions " + cases + name
                                + ".conditions --output " + (folder / (std::string(name) + ".sdf")).string());
            ASSERT_EQ(made.status, 0) << made.output;
        }
    }

    void TearDown() override { fs::remove_all(folder); }

    support::Outcome sta(const std::string& name, const std::string& list)
    {
        return support::run("env -u STA -u STA_TIMEOUT STA_LIBERTY=" + merged + " STA_NETLIST=" + cases + name
                            + ".v STA_DESIGN=settle_" + name + " STA_SDF=" + (folder / (name + ".sdf")).string()
                            + " STA_CONDITIONS=" + cases + name + ".conditions STA_PATHS=" + list + " " + source
                            + "/sta/run.sh " + source + "/sta/synchroniser.tcl " + (folder / (name + ".log")).string());
    }

    std::string planted_list(const std::string& name, const std::string& text)
    {
        std::string path = (folder / (name + ".paths")).string();
        std::ofstream(path) << text;
        return path;
    }

    // the rise and fall values of an instance's IOPATH, 0 where the entry gives none
    std::pair<double, double> iopath(const std::string& name, const std::string& instance, const std::string& entry)
    {
        auto text = text_of((folder / (name + ".sdf")).string());
        auto at = text.find(entry, text.find("(INSTANCE " + instance + ")"));
        std::istringstream line(text.substr(at + entry.size(), text.find('\n', at) - at - entry.size()));
        std::vector<double> values;
        for (std::string word; std::getline(line, word, ')');) {
            auto open = word.find('(');
            if (open != std::string::npos)
                values.push_back(open + 1 < word.size() ? std::stod(word.substr(open + 1)) : 0);
        }
        if (values.size() != 2)
            throw std::runtime_error(name + ": no rise and fall value in " + entry + " of " + instance);
        return {values[0], values[1]};
    }
};

// each arrival is the SDF's own IOPATH value, on the edge that the path names
TEST_F(StaPaths, ArrivalsAreTheSdfValues)
{
    auto result = sta("synchroniser", cases + "synchroniser.paths");
    ASSERT_EQ(result.status, 0) << result.output;
    auto read = views::read_sta_arrivals(result.output, "synchroniser");
    auto [first_rise, first_fall] = iopath("synchroniser", "sync_first", "(IOPATH (posedge CLK) Q");
    auto [second_rise, second_fall] = iopath("synchroniser", "sync_second", "(IOPATH (posedge CLK) Q");
    EXPECT_NEAR(read.arrivals.at("first_q_rise"), first_rise, 1e-9);
    EXPECT_NEAR(read.arrivals.at("first_q_fall"), first_fall, 1e-9);
    EXPECT_NEAR(read.arrivals.at("second_q_rise"), second_rise, 1e-9);
    EXPECT_NEAR(read.arrivals.at("second_q_fall"), second_fall, 1e-9);
    EXPECT_DOUBLE_EQ(read.arrivals.at("second_d_rise"), read.arrivals.at("first_q_rise"));
    EXPECT_DOUBLE_EQ(read.arrivals.at("second_d_fall"), read.arrivals.at("first_q_fall"));

    result = sta("cleared", cases + "cleared.paths");
    ASSERT_EQ(result.status, 0) << result.output;
    read = views::read_sta_arrivals(result.output, "cleared");
    auto [clock_rise, clock_fall] = iopath("cleared", "cleared", "(IOPATH (posedge CLK) Q");
    auto clear = iopath("cleared", "cleared", "(IOPATH (negedge RESET_B) Q").second;
    EXPECT_NEAR(read.arrivals.at("cleared_q_rise"), clock_rise, 1e-9);
    EXPECT_NEAR(read.arrivals.at("cleared_q_fall"), clock_fall, 1e-9);
    EXPECT_NEAR(read.arrivals.at("clear_q_fall"), clear, 1e-9);
    EXPECT_DOUBLE_EQ(read.arrivals.at("clear_d_fall"), read.arrivals.at("clear_q_fall"));
}

TEST_F(StaPaths, APathThatCannotBeTimedFails)
{
    const std::string head = "clock clk 2.0\nsetup capture/D\n";
    struct Case {
        std::string path, message;
    };
    for (const auto& test : std::vector<Case>{
             {"path clear_q_rise rst_n rise cleared/Q fall\n", "0 arrivals at cleared/Q fall from rst_n rise"},
             {"path clear_q_rise rst_n fall cleared/Q rise\n", "0 arrivals at cleared/Q rise from rst_n fall"},
             {"path late clk fall cleared/Q rise\n", "starts at the clock's falling edge"},
             {"path nowhere clk rise cleared/QN rise\n", "which is no pin"},
             {"path nowhere clock rise cleared/Q rise\n", "which is no port"},
             {"path short clk rise\n", "path, a name"},
         }) {
        auto result = sta("cleared", planted_list("cleared", head + test.path));
        EXPECT_NE(result.status, 0) << result.output;
        EXPECT_NE(result.output.find(test.message), std::string::npos) << test.path << result.output;
    }
    auto result = sta("cleared", planted_list("cleared", "clock clk 2.0\nsetup capture/Q\npath a clk rise capture/Q rise\n"));
    EXPECT_NE(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("capture/Q: no one setup check"), std::string::npos) << result.output;
}
