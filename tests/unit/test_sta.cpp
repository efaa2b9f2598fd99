#include <gtest/gtest.h>

#include <array>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include "support.hpp"

namespace fs = std::filesystem;

namespace {

using support::Outcome;
using support::run;

const std::string source = SETTLE_SOURCE_DIR;
const std::string settle_binary = SETTLE_BINARY;
const std::string design = "settle_sdf_design";
const std::string netlist = source + "/tests/cases/sdf/design.v";
const std::string conditions = source + "/tests/cases/sdf/design.conditions";
const std::string fake_sta = source + "/tests/cases/sta/fake_sta.sh";
const std::string committed = source + "/liberty/tt_025C_1v80/sky130_fd_sc_hd__";
const std::vector<std::string> cells = {"dfxtp_1", "dfrtp_4", "sdfxtp_1", "edfxtp_1", "dlxtp_1", "dlclkp_1"};

using Inputs = std::map<std::string, std::string>;

std::string text_of(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// the span of the first line after "(INSTANCE name)" that holds entry, within that instance's CELL
std::pair<std::size_t, std::size_t> line_of(const std::string& text, const std::string& instance,
                                            const std::string& entry)
{
    auto cell = text.find("(INSTANCE " + instance + ")");
    if (cell == std::string::npos)
        throw std::runtime_error("no instance " + instance + " in the SDF");
    auto at = text.find(entry, cell);
    auto next = text.find("(INSTANCE ", cell + 1);
    if (at == std::string::npos || (next != std::string::npos && at > next))
        throw std::runtime_error("no " + entry + " in instance " + instance);
    auto begin = text.rfind('\n', at) + 1;
    auto end = text.find('\n', at) + 1;
    return {begin, end};
}

// the SDF with one value changed, counted from 0 among the values in parentheses after entry
std::string with_value(const std::string& text, const std::string& instance, const std::string& entry,
                       std::size_t index, const std::function<double(double)>& change)
{
    auto [begin, end] = line_of(text, instance, entry);
    std::size_t position = text.find(entry, begin) + entry.size();
    for (std::size_t count = 0;; ++count) {
        auto open = text.find('(', position);
        if (open == std::string::npos || open >= end)
            throw std::runtime_error("no value " + std::to_string(index) + " after " + entry);
        auto close = text.find(')', open);
        if (count == index) {
            double value = std::stod(text.substr(open + 1, close - open - 1));
            char number[32];
            std::snprintf(number, sizeof number, "%.6f", change(value));
            return text.substr(0, open + 1) + number + text.substr(close);
        }
        position = close + 1;
    }
}

std::string without_line(const std::string& text, const std::string& instance, const std::string& entry)
{
    auto [begin, end] = line_of(text, instance, entry);
    return text.substr(0, begin) + text.substr(end);
}

std::function<double(double)> plus(double shift)
{
    return [shift](double value) { return value + shift; };
}

std::function<double(double)> times(double factor)
{
    return [factor](double value) { return value * factor; };
}

const std::string clock_to_q = "(IOPATH (posedge CLK) Q";

class Sta : public ::testing::Test {
protected:
    fs::path folder;
    std::string merged, sdf, written;

    // the merged library from the committed files and the design's SDF on it, in a folder of the test's own
    void SetUp() override
    {
        folder = fs::temp_directory_path()
                 / ("settle_sta_" + std::string(::testing::UnitTest::GetInstance()->current_test_info()->name()));
        fs::remove_all(folder);
        fs::create_directories(folder);
        REQUIRE_KIT(kit_liberty, support::kit_liberty);

        merged = (folder / "merged.lib").string();
        std::string command = settle_binary + " merge --liberty " + kit_liberty
                              + " --name settle_sky130_fd_sc_hd__tt_025C_1v80 --output " + merged;
        for (const auto& cell : cells)
            command += " " + committed + cell + ".lib";
        auto made = run(command);
        ASSERT_EQ(made.status, 0) << made.output;

        sdf = (folder / "design.sdf").string();
        made = run(settle_binary + " sdf --netlist " + netlist + " --liberty " + merged + " --template " + kit_liberty
                   + " --conditions " + conditions + " --output " + sdf);
        ASSERT_EQ(made.status, 0) << made.output;
        written = text_of(sdf);
        ASSERT_NE(written.find("(DELAYFILE"), std::string::npos);
    }

    void TearDown() override { fs::remove_all(folder); }

    std::string plant(const std::string& name, const std::string& text)
    {
        std::string path = (folder / name).string();
        std::ofstream(path) << text;
        return path;
    }

    Outcome sta(const std::string& script, const Inputs& inputs)
    {
        std::string command = "env -u STA_LIBERTY -u STA_NETLIST -u STA_DESIGN -u STA_SDF -u STA_HAND_SDF"
                              " -u STA_CONDITIONS -u STA_TIMEOUT -u STA";
        for (const auto& [name, value] : inputs)
            command += " " + name + "='" + value + "'";
        return run(command + " " + source + "/sta/run.sh " + source + "/sta/" + script + " "
                   + (folder / (script + ".log")).string());
    }

    Inputs design_inputs(const std::string& annotated)
    {
        return {{"STA_LIBERTY", merged}, {"STA_NETLIST", netlist}, {"STA_DESIGN", design},
                {"STA_SDF", annotated}, {"STA_CONDITIONS", conditions}};
    }

    // OpenSTA is given the planted SDF and the hand sums are worked from the written one
    Outcome checks_against_written(const std::string& planted)
    {
        auto inputs = design_inputs(planted);
        inputs["STA_HAND_SDF"] = sdf;
        return sta("checks.tcl", inputs);
    }

    static void expect_pass(const Outcome& result)
    {
        EXPECT_EQ(result.status, 0) << result.output;
        EXPECT_NE(result.output.find("\nPASS: "), std::string::npos) << result.output;
    }

    static void expect_failure(const Outcome& result, const std::vector<std::string>& names)
    {
        EXPECT_NE(result.status, 0) << result.output;
        for (const auto& name : names)
            EXPECT_NE(result.output.find(name), std::string::npos) << "the output does not name " << name << ":\n"
                                                                    << result.output;
    }
};

}

// read_all.tcl

TEST_F(Sta, ReadAllPassesOnTheWrittenFiles)
{
    expect_pass(sta("read_all.tcl", {{"STA_LIBERTY", merged}}));
    for (const auto& cell : cells)
        expect_pass(sta("read_all.tcl", {{"STA_LIBERTY", committed + cell + ".lib"}}));

    auto result = sta("read_all.tcl",
                      {{"STA_LIBERTY", merged}, {"STA_NETLIST", netlist}, {"STA_DESIGN", design}, {"STA_SDF", sdf}});
    expect_pass(result);
    EXPECT_NE(result.output.find("annotated on every cell arc and timing check"), std::string::npos) << result.output;
}

// two written files in one run share the corner's library name, which OpenSTA warns about
TEST_F(Sta, ReadAllFailsOnAWarning)
{
    expect_failure(sta("read_all.tcl", {{"STA_LIBERTY", committed + "dfxtp_1.lib " + committed + "dlxtp_1.lib"}}),
                   {"already exists", "printed a warning or an error"});
}

TEST_F(Sta, ReadAllFailsOnAGarbledFile)
{
    Inputs inputs{{"STA_LIBERTY", merged}, {"STA_NETLIST", netlist}, {"STA_DESIGN", design}};

    inputs["STA_SDF"] = plant("truncated.sdf", written.substr(0, written.size() / 2));
    expect_failure(sta("read_all.tcl", inputs), {"parentheses left open"});

    std::string letter = written;
    letter.replace(letter.find("(0.330585)"), 10, "(0.33o585)");
    inputs["STA_SDF"] = plant("letter.sdf", letter);
    expect_failure(sta("read_all.tcl", inputs), {"not a single value: 0.33o585"});

    std::string library = text_of(merged);
    auto truncated = plant("truncated.lib", library.substr(0, library.size() / 2));
    expect_failure(sta("read_all.tcl", {{"STA_LIBERTY", truncated}}), {"truncated.lib"});
}

TEST_F(Sta, ReadAllFailsOnAMissingFile)
{
    std::string missing = (folder / "no_such_file").string();
    expect_failure(sta("read_all.tcl", {{"STA_LIBERTY", missing}}), {"cannot be read", missing});
    expect_failure(sta("read_all.tcl", {}), {"STA_LIBERTY is not set"});
    Inputs inputs{{"STA_LIBERTY", merged}, {"STA_NETLIST", netlist}, {"STA_DESIGN", design}, {"STA_SDF", missing}};
    expect_failure(sta("read_all.tcl", inputs), {"cannot be read", missing});
    expect_failure(sta("read_all.tcl", {{"STA_LIBERTY", merged}, {"STA_NETLIST", netlist}, {"STA_DESIGN", design}}),
                   {"STA_SDF is not set"});
}

// an SDF that OpenSTA reads silently but that leaves an arc or a check without its value
TEST_F(Sta, ReadAllFailsOnAnUnannotatedArc)
{
    Inputs inputs{{"STA_LIBERTY", merged}, {"STA_NETLIST", netlist}, {"STA_DESIGN", design}};

    inputs["STA_SDF"] = plant("no_latch_path.sdf", without_line(written, "latched", "(IOPATH D Q"));
    expect_failure(sta("read_all.tcl", inputs), {"cell arcs: 1 of 9 not annotated"});

    inputs["STA_SDF"] = plant("no_reset_width.sdf", without_line(written, "cleared", "(WIDTH (negedge RESET_B)"));
    expect_failure(sta("read_all.tcl", inputs), {"cell width arcs: 1 of 8 not annotated"});

    std::string other = written;
    std::string name = "(DESIGN \"" + design + "\")";
    other.replace(other.find(name), name.size(), "(DESIGN \"other_design\")");
    inputs["STA_SDF"] = plant("other_design.sdf", other);
    expect_failure(sta("read_all.tcl", inputs), {"DESIGN is other_design"});
}

// sta/run.sh, with a stand-in for OpenSTA
TEST_F(Sta, WrapperFailsOnACrashATimeOutOrNoVerdict)
{
    Inputs inputs{{"STA_LIBERTY", merged}, {"STA", fake_sta}};

    inputs["SETTLE_FAKE_MODE"] = "crash";
    expect_failure(sta("read_all.tcl", inputs), {"status 139"});

    inputs["SETTLE_FAKE_MODE"] = "sleep";
    inputs["STA_TIMEOUT"] = "1";
    expect_failure(sta("read_all.tcl", inputs), {"timed out after 1 s"});
    inputs.erase("STA_TIMEOUT");

    inputs["SETTLE_FAKE_MODE"] = "unfinished";
    expect_failure(sta("read_all.tcl", inputs), {"without its PASS line"});

    inputs["SETTLE_FAKE_MODE"] = "warn";
    expect_failure(sta("read_all.tcl", inputs), {"Warning 1140", "printed a warning or an error"});

    std::string missing = (folder / "no_sta").string();
    expect_failure(sta("read_all.tcl", {{"STA_LIBERTY", merged}, {"STA", missing}}), {"OpenSTA not found", missing});
}

// checks.tcl

TEST_F(Sta, ChecksPassOnTheWrittenSdf)
{
    auto result = sta("checks.tcl", design_inputs(sdf));
    expect_pass(result);
    EXPECT_NE(result.output.find("setup of sync_second/D, worse edge, slack: reported -100.000 ps"),
              std::string::npos)
        << result.output;
    EXPECT_NE(result.output.find("recovery of cleared/RESET_B, slack (period"), std::string::npos) << result.output;
}

// an annotated value 1.1 ps from the hand sums' moves a slack past the 1 ps limit, and 0.9 ps does not
TEST_F(Sta, SlackJustPastTheLimit)
{
    const std::vector<std::array<std::string, 3>> values = {
        {"sync_first", clock_to_q, "1"},
        {"sync_second", "(SETUPHOLD (negedge D) (posedge CLK)", "0"},
        {"cleared", "(RECREM (posedge RESET_B) (posedge CLK)", "0"},
    };
    for (const auto& [instance, entry, index] : values) {
        for (double shift : {0.0011, -0.0011}) {
            auto planted = plant("moved.sdf", with_value(written, instance, entry, std::stoul(index), plus(shift)));
            expect_failure(checks_against_written(planted), {"over the limit of 1.000 ps"});
        }
        for (double shift : {0.0009, -0.0009}) {
            auto planted = plant("moved.sdf", with_value(written, instance, entry, std::stoul(index), plus(shift)));
            expect_pass(checks_against_written(planted));
        }
    }
}

// the period follows the worse data edge: the falling one in the written SDF, the rising one when its
// clock-to-Q is 60 ps longer
TEST_F(Sta, WorseEdgeEitherWay)
{
    auto result = sta("checks.tcl", design_inputs(sdf));
    expect_pass(result);
    EXPECT_NE(result.output.find("clock clk: period 0.337268 ns"), std::string::npos) << result.output;

    auto rising = plant("rising_worse.sdf", with_value(written, "sync_first", clock_to_q, 0, plus(0.06)));
    result = sta("checks.tcl", design_inputs(rising));
    expect_pass(result);
    EXPECT_NE(result.output.find("clock clk: period 0.356728 ns"), std::string::npos) << result.output;
    EXPECT_NE(result.output.find("setup of sync_second/D rise, slack (period 0.356728 - clock-to-Q 0.390585 - "
                                 "setup 0.066143): reported -100.000 ps"),
              std::string::npos)
        << result.output;
}

TEST_F(Sta, ChecksFailOnAGarbledOrMissingInput)
{
    expect_failure(sta("checks.tcl", design_inputs(plant("truncated.sdf", written.substr(0, written.size() / 2)))),
                   {"parentheses left open"});
    expect_failure(sta("checks.tcl", design_inputs((folder / "no_such.sdf").string())), {"cannot be read"});
    auto no_recovery = plant("no_recovery.sdf", without_line(written, "cleared", "(RECREM"));
    expect_failure(sta("checks.tcl", design_inputs(no_recovery)),
                   {"0 RECREM entries of cleared"});

    auto inputs = design_inputs(sdf);
    std::string text = text_of(conditions);
    std::string garbled = text;
    garbled.replace(garbled.find("input_slew clk 0.08"), 19, "input_slew clk fast");
    inputs["STA_CONDITIONS"] = plant("garbled.conditions", garbled);
    expect_failure(sta("checks.tcl", inputs), {"garbled.conditions:2", "a line of input_slew or wire_cap"});

    std::string unslewed = text;
    unslewed.erase(unslewed.find("input_slew clk 0.08\n"), 20);
    inputs["STA_CONDITIONS"] = plant("unslewed.conditions", unslewed);
    expect_failure(sta("checks.tcl", inputs), {"no input_slew for port clk"});

    inputs.erase("STA_CONDITIONS");
    expect_failure(sta("checks.tcl", inputs), {"STA_CONDITIONS is not set"});
}

// dcalc.tcl

TEST_F(Sta, DcalcPassesOnTheWrittenSdf)
{
    auto result = sta("dcalc.tcl", design_inputs(sdf));
    expect_pass(result);
    EXPECT_NE(result.output.find("PASS: 17 arc delays of 7 instances within 0.5% of report_dcalc"), std::string::npos)
        << result.output;
}

TEST_F(Sta, DcalcJustPastTheLimit)
{
    for (double factor : {1.006, 0.994}) {
        auto planted = plant("moved.sdf", with_value(written, "sync_second", clock_to_q, 0, times(factor)));
        expect_failure(sta("dcalc.tcl", design_inputs(planted)),
                       {"sync_second CLK ^ -> Q ^: the SDF's", "over the limit of 0.5%"});
    }
    for (double factor : {1.004, 0.996})
        expect_pass(sta("dcalc.tcl", design_inputs(plant("moved.sdf", with_value(written, "sync_second", clock_to_q, 0,
                                                                                  times(factor))))));
}

TEST_F(Sta, DcalcNamesTheWorstArcEitherWay)
{
    auto planted = with_value(written, "latched", "(IOPATH D Q", 0, times(1.003));
    planted = with_value(planted, "cleared", clock_to_q, 1, times(1.004));
    auto result = sta("dcalc.tcl", design_inputs(plant("cleared_worse.sdf", planted)));
    expect_pass(result);
    EXPECT_NE(result.output.find("worst: cleared CLK ^ -> Q v, "), std::string::npos) << result.output;

    planted = with_value(written, "latched", "(IOPATH D Q", 0, times(1.004));
    planted = with_value(planted, "cleared", clock_to_q, 1, times(1.003));
    result = sta("dcalc.tcl", design_inputs(plant("latched_worse.sdf", planted)));
    expect_pass(result);
    EXPECT_NE(result.output.find("worst: latched D ^ -> Q ^, "), std::string::npos) << result.output;
}

TEST_F(Sta, DcalcFailsOnAMissingSwappedOrExtraArc)
{
    auto no_latch_path = plant("no_latch_path.sdf", without_line(written, "latched", "(IOPATH D Q"));
    expect_failure(sta("dcalc.tcl", design_inputs(no_latch_path)),
                   {"latched D ^ -> Q ^: 0 IOPATH entries"});

    auto [begin, end] = line_of(written, "cleared", clock_to_q);
    std::string swapped = written;
    swapped.replace(begin, end - begin, "        (IOPATH (posedge CLK) Q (0.5111) (0.417576))\n");
    expect_failure(sta("dcalc.tcl", design_inputs(plant("swapped.sdf", swapped))),
                   {"cleared CLK ^ -> Q ^: the SDF's 0.5111 ns", "cleared CLK ^ -> Q v: the SDF's 0.417576 ns"});

    std::string extra = written;
    auto at = line_of(extra, "sync_first", clock_to_q).second;
    extra.insert(at, "        (IOPATH D Q (0.2) (0.2))\n");
    expect_failure(sta("dcalc.tcl", design_inputs(plant("extra.sdf", extra))),
                   {"sync_first IOPATH {} D Q rise: OpenSTA has no such arc"});

    std::string empty = written;
    std::tie(begin, end) = line_of(empty, "cleared", clock_to_q);
    empty.replace(begin, end - begin, "        (IOPATH (posedge CLK) Q () (0.5111))\n");
    expect_failure(sta("dcalc.tcl", design_inputs(plant("empty.sdf", empty))),
                   {"cleared CLK ^ -> Q ^: the IOPATH has no value for this edge"});
}

TEST_F(Sta, DcalcFailsOnAGarbledOrMissingInput)
{
    expect_failure(sta("dcalc.tcl", design_inputs(plant("truncated.sdf", written.substr(0, written.size() / 2)))),
                   {"parentheses left open"});
    std::string increment = written;
    increment.replace(increment.find("(ABSOLUTE"), 9, "(INCREMENT");
    expect_failure(sta("dcalc.tcl", design_inputs(plant("increment.sdf", increment))),
                   {"a DELAY block other than ABSOLUTE: INCREMENT"});
    std::string missing = (folder / "no_such.sdf").string();
    expect_failure(sta("dcalc.tcl", design_inputs(missing)), {"cannot be read", missing});
    auto inputs = design_inputs(sdf);
    inputs["STA_LIBERTY"] = (folder / "no_such.lib").string();
    expect_failure(sta("dcalc.tcl", inputs), {"cannot be read", "no_such.lib"});
}
