#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "support.hpp"

namespace fs = std::filesystem;

namespace {

using support::Outcome;
using support::run;

const std::string source = SETTLE_SOURCE_DIR;
const std::string script = source + "/yosys/simulate_mapping.sh";
const std::string cases = source + "/tests/cases/yosys/";
const std::string fake = cases + "fake_icarus.sh";
const std::vector<std::string> behavioural = {
    cases + "models/sky130_fd_sc_hd__dfxtp_1.v", cases + "models/sky130_fd_sc_hd__dfrtp_4.v",
    cases + "models/sky130_fd_sc_hd__edfxtp_1.v", cases + "models/sky130_fd_sc_hd__dlxtp_1.v"};

std::string text_of(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

class Simulation : public ::testing::Test {
protected:
    // the design mapped once onto the test library, as check-yosys maps it onto the merged one
    static inline fs::path mapped;
    static inline std::string mapping_output;

    fs::path folder;
    std::string primitives, cells;

    static void SetUpTestSuite()
    {
        mapped = fs::temp_directory_path() / ("settle_simulation_netlist_" + std::to_string(::getpid()));
        fs::remove_all(mapped);
        auto result = run(source + "/yosys/check_mapping.sh --output " + mapped.string() + " " + cases
                          + "cells.lib sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__edfxtp_1"
                            " sky130_fd_sc_hd__dlxtp_1");
        mapping_output = result.output;
    }

    static void TearDownTestSuite() { fs::remove_all(mapped); }

    void SetUp() override
    {
        ASSERT_TRUE(fs::exists(netlist())) << "the design could not be mapped:\n" << mapping_output;
        primitives = support::kit("verilog/primitives.v");
        cells = support::kit("verilog/sky130_fd_sc_hd.v");
        ASSERT_FALSE(primitives.empty()) << "PDK_ROOT is not set: the kit's models are needed for this test";
        ASSERT_TRUE(fs::exists(primitives) && fs::exists(cells)) << "a kit model is missing: " << cells;

        std::string test = ::testing::UnitTest::GetInstance()->current_test_info()->name();
        folder = fs::temp_directory_path() / ("settle_simulation_" + test);
        fs::remove_all(folder);
        fs::create_directories(folder);
    }

    void TearDown() override { fs::remove_all(folder); }

    static std::string netlist() { return (mapped / "mapped.v").string(); }

    Outcome simulate(const std::vector<std::string>& models, const std::string& environment = "",
                     const std::string& design = netlist(), const std::string& options = "")
    {
        std::string command = environment + " " + script + " --output " + (folder / "run").string() + " " + options
                              + " " + design;
        for (const auto& model : models)
            command += " " + model;
        return run(command + " --kit " + primitives + " " + cells);
    }

    // the kit's cells as a set of project models: the defines of the functional models are set in the file
    std::string functional(const std::string& kit_cells, const std::string& name)
    {
        std::string path = (folder / name).string();
        std::ofstream(path) << "`define FUNCTIONAL\n`define UNIT_DELAY #1\n`include \"" << primitives
                            << "\"\n`include \"" << kit_cells << "\"\n";
        return path;
    }

    // a copy of the kit's cells where the functional model of cell drives Q through an inverter
    std::string inverted(const std::string& cell)
    {
        std::string text = text_of(cells);
        std::string guard = "SKY130_FD_SC_HD__" + cell + "_FUNCTIONAL_V";
        std::transform(guard.begin(), guard.end(), guard.begin(), [](unsigned char c) { return std::toupper(c); });
        auto begin = text.find("`define " + guard);
        auto end = text.find("`endif  // " + guard, begin);
        auto buffer = text.find("\n    buf ", begin);
        EXPECT_NE(begin, std::string::npos) << cell;
        EXPECT_LT(buffer, end) << cell << " has no output buffer";
        EXPECT_NE(text.find("buf0", buffer), std::string::npos);
        if (begin == std::string::npos || buffer >= end)
            return "";
        text.replace(buffer + 5, 3, "not");
        std::string path = (folder / ("inverted_" + cell + ".v")).string();
        std::ofstream(path) << text;
        return path;
    }

    // the behavioural models, with the dlxtp_1 model's text changed
    std::vector<std::string> with_latch(const std::string& from, const std::string& to, const std::string& name)
    {
        std::string text = text_of(behavioural.back());
        auto at = text.find(from);
        EXPECT_NE(at, std::string::npos) << from;
        if (at != std::string::npos)
            text.replace(at, from.size(), to);
        std::string path = (folder / name).string();
        std::ofstream(path) << text;
        std::vector<std::string> models(behavioural.begin(), behavioural.end() - 1);
        models.push_back(path);
        return models;
    }

    void expect_failure(const Outcome& result, const std::vector<std::string>& texts)
    {
        EXPECT_EQ(result.status, 1) << result.output;
        for (const auto& text : texts)
            EXPECT_NE(result.output.find(text), std::string::npos) << "message does not hold " << text << ":\n"
                                                                   << result.output;
    }
};

}

TEST_F(Simulation, KitAgainstItselfPasses)
{
    auto result = simulate({functional(cells, "kit.v")});
    ASSERT_EQ(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("the same 256 cycles"), std::string::npos) << result.output;

    std::string trace = text_of((folder / "run" / "project.trace").string());
    EXPECT_EQ(std::count(trace.begin(), trace.end(), '\n'), 257);
    EXPECT_EQ(trace.find_first_of("xXzZ"), std::string::npos);
    EXPECT_EQ(trace, text_of((folder / "run" / "kit.trace").string()));
}

TEST_F(Simulation, InvertedCellFails)
{
    // the first synchroniser stage is in the trace, because an inverted dfxtp_1 leaves sync_out unchanged
    const std::vector<std::pair<std::string, std::string>> changes = {
        {"dfxtp_1", "stages.meta"}, {"dfrtp_4", "count"}, {"edfxtp_1", "q"}, {"dlxtp_1", "latch_q"}};
    for (const auto& [cell, signal] : changes) {
        std::string copy = inverted(cell);
        ASSERT_FALSE(copy.empty());
        expect_failure(simulate({functional(copy, "inverted_" + cell + "_functional.v")}),
                       {"first difference at cycle 0 in " + signal + ":"});
    }
}

TEST_F(Simulation, BehaviouralModelsPass)
{
    auto result = simulate(behavioural);
    EXPECT_EQ(result.status, 0) << result.output;
}

TEST_F(Simulation, PathDelayLimit)
{
    // latch_d changes 40 ns before the trace is written, so a longer delay from D reaches Q too late
    auto inside = simulate(with_latch("(D => Q) = (2.0, 2.2);", "(D => Q) = (39.9, 39.9);", "latch_39.9.v"));
    EXPECT_EQ(inside.status, 0) << inside.output;
    expect_failure(simulate(with_latch("(D => Q) = (2.0, 2.2);", "(D => Q) = (40.1, 40.1);", "latch_40.1.v")),
                   {"first difference at cycle 2 in latch_q: 1 with the project models, 0 with the kit models"});
}

TEST_F(Simulation, CompileWarningFails)
{
    // a net used without a declaration is only a warning
    auto models = with_latch("assign Q = state;", "assign Q = state;\n    buf (spare, state);", "spare.v");
    expect_failure(simulate(models), {"implicit definition of wire 'spare'", "counts as an error"});
}

// a timing check in a specify block draws Icarus's one warning that it is ignored, which passes alone; beside
// another warning the run still fails
TEST_F(Simulation, IgnoredTimingCheckPasses)
{
    auto checked = simulate(with_latch("(D => Q) = (2.0, 2.2);",
                                       "(D => Q) = (2.0, 2.2);\n        $width(posedge GATE, 0.5);", "checked.v"));
    EXPECT_EQ(checked.status, 0) << checked.output;

    std::string text = text_of(behavioural.back());
    for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
             {"(D => Q) = (2.0, 2.2);", "(D => Q) = (2.0, 2.2);\n        $width(posedge GATE, 0.5);"},
             {"assign Q = state;", "assign Q = state;\n    buf (spare, state);"}}) {
        auto at = text.find(from);
        ASSERT_NE(at, std::string::npos) << from;
        text.replace(at, from.size(), to);
    }
    std::string path = (folder / "checked_spare.v").string();
    std::ofstream(path) << text;
    std::vector<std::string> models(behavioural.begin(), behavioural.end() - 1);
    models.push_back(path);
    expect_failure(simulate(models), {"implicit definition of wire 'spare'", "counts as an error"});
}

TEST_F(Simulation, MissingCellModelFails)
{
    std::vector<std::string> models(behavioural.begin(), behavioural.end() - 1);
    expect_failure(simulate(models), {"Unknown module type: sky130_fd_sc_hd__dlxtp_1", "project models"});
}

TEST_F(Simulation, MissingInputFails)
{
    std::string missing = (folder / "no_such_file.v").string();
    expect_failure(simulate(behavioural, "", missing), {"netlist not found", missing});
    expect_failure(simulate(behavioural, "", netlist(), "--testbench " + missing), {"testbench not found", missing});
    expect_failure(simulate({behavioural.front(), missing}), {"cell model not found", missing});
    EXPECT_FALSE(fs::exists(folder / "run" / "project.trace"));
}

TEST_F(Simulation, MissingToolFails)
{
    std::string missing = (folder / "no_icarus").string();
    expect_failure(simulate(behavioural, "IVERILOG=" + missing), {missing + " not found"});
    expect_failure(simulate(behavioural, "VVP=" + missing), {missing + " not found"});
}

TEST_F(Simulation, TimeOutFails)
{
    expect_failure(simulate(behavioural, "SETTLE_FAKE_MODE=sleep SIMULATION_TIMEOUT=1 IVERILOG=" + fake),
                   {"iverilog timed out after 1 s with the project models"});
    expect_failure(simulate(behavioural, "SETTLE_FAKE_MODE=sleep SIMULATION_TIMEOUT=1 VVP=" + fake),
                   {"vvp timed out after 1 s with the project models"});
}

TEST_F(Simulation, SimulatorThatComplainsFails)
{
    expect_failure(simulate(behavioural, "SETTLE_FAKE_MODE=message VVP=" + fake),
                   {"VCD warning", "vvp gave status 0", "any message counts as an error"});
    expect_failure(simulate(behavioural, "SETTLE_FAKE_MODE=status VVP=" + fake), {"vvp gave status 3"});
}

TEST_F(Simulation, EmptyTraceFails)
{
    expect_failure(simulate(behavioural, "VVP=" + fake), {"the project models wrote no trace"});
    expect_failure(simulate(behavioural, "SETTLE_FAKE_MODE=headeronly VVP=" + fake), {"the traces hold no cycle"});
}

TEST_F(Simulation, UnknownValueFails)
{
    // both traces agree, and the X or Z is still a failure
    expect_failure(simulate(behavioural, "SETTLE_FAKE_MODE=unknown VVP=" + fake),
                   {"first difference at cycle 1 in q: 01x1 with both sets, X or Z after reset"});
    expect_failure(simulate(behavioural, "SETTLE_FAKE_MODE=floating VVP=" + fake),
                   {"first difference at cycle 0 in latch_q: z with both sets"});
}

TEST_F(Simulation, GarbledTraceFails)
{
    expect_failure(simulate(behavioural, "SETTLE_FAKE_MODE=garbled VVP=" + fake),
                   {"unparsed line 3 of", "project.trace: 1 0101"});
    expect_failure(simulate(behavioural, "SETTLE_FAKE_MODE=badvalue VVP=" + fake), {"unparsed line 3", "0121"});
    expect_failure(simulate(behavioural, "SETTLE_FAKE_MODE=renamed VVP=" + fake), {"headers of", "differ"});
    expect_failure(simulate(behavioural, "SETTLE_FAKE_MODE=renumbered VVP=" + fake),
                   {"line 3 holds cycle 1 in", "kit.trace"});
}

TEST_F(Simulation, ShortTraceFails)
{
    expect_failure(simulate(behavioural, "SETTLE_FAKE_MODE=short SETTLE_FAKE_SIDE=project VVP=" + fake),
                   {"project.trace ends at line 3, before", "kit.trace"});
    expect_failure(simulate(behavioural, "SETTLE_FAKE_MODE=short SETTLE_FAKE_SIDE=kit VVP=" + fake),
                   {"kit.trace ends at line 3, before", "project.trace"});
}

TEST_F(Simulation, UsageIsRefused)
{
    auto without_kit = run(script + " " + netlist() + " " + behavioural.front());
    EXPECT_EQ(without_kit.status, 2) << without_kit.output;
    EXPECT_NE(without_kit.output.find("usage:"), std::string::npos) << without_kit.output;

    auto without_models = run(script + " " + netlist() + " --kit " + primitives);
    EXPECT_EQ(without_models.status, 2) << without_models.output;
}
