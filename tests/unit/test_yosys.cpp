#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "liberty/ast.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using settle::liberty::Group;

namespace {

using support::Outcome;
using support::run;

const std::string source = SETTLE_SOURCE_DIR;
const std::string script = source + "/yosys/check_mapping.sh";
const std::string cases = source + "/tests/cases/yosys/";
const std::string test_library = cases + "cells.lib";
const std::vector<std::string> expected = {"sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4",
                                           "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtp_1"};

std::string text_of(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

Group* cell_of(Group& library, const std::string& name)
{
    for (auto& group : library.groups)
        if (group.type == "cell" && !group.names.empty() && group.names.front() == name)
            return &group;
    return nullptr;
}

class Mapping : public ::testing::Test {
protected:
    fs::path folder;

    void SetUp() override
    {
        folder = fs::temp_directory_path()
                 / ("settle_yosys_" + std::string(::testing::UnitTest::GetInstance()->current_test_info()->name()));
        fs::remove_all(folder);
        fs::create_directories(folder);
    }

    void TearDown() override { fs::remove_all(folder); }

    Outcome check(const std::string& library, const std::vector<std::string>& cells = expected,
                  const std::string& options = "", const std::string& environment = "")
    {
        std::string command = environment + " " + script + " --output " + (folder / "run").string() + " " + options
                              + " " + library;
        for (const auto& cell : cells)
            command += " " + cell;
        return run(command);
    }

    std::string write(const Group& library, const std::string& name)
    {
        std::string path = (folder / name).string();
        settle::liberty::write_file(library, path);
        return path;
    }

    std::string without(const std::string& cell)
    {
        Group library = settle::liberty::read(test_library);
        auto& groups = library.groups;
        auto before = groups.size();
        groups.erase(std::remove_if(groups.begin(), groups.end(),
                                    [&](const Group& group) {
                                        return group.type == "cell" && !group.names.empty()
                                               && group.names.front() == cell;
                                    }),
                     groups.end());
        EXPECT_EQ(groups.size(), before - 1) << cell << " is not in the test library";
        return write(library, "without_" + cell + ".lib");
    }

    void expect_failure(const Outcome& result, const std::vector<std::string>& names)
    {
        EXPECT_NE(result.status, 0) << result.output;
        for (const auto& name : names)
            EXPECT_NE(result.output.find(name), std::string::npos) << "message does not name " << name << ":\n"
                                                                    << result.output;
    }
};

}

TEST_F(Mapping, TestLibraryPasses)
{
    auto result = check(test_library);
    ASSERT_EQ(result.status, 0) << result.output;

    // dlxtp_1 is placed exactly once, the least that passes
    EXPECT_NE(result.output.find("1   sky130_fd_sc_hd__dlxtp_1"), std::string::npos) << result.output;

    std::string netlist = text_of((folder / "run" / "mapped.v").string());
    for (const auto& cell : expected)
        EXPECT_NE(netlist.find(cell + " "), std::string::npos) << cell << " is not in the mapped netlist";
}

TEST_F(Mapping, WrittenLibraryPasses)
{
    // the copies of the other cases go through the project's writer, so an unchanged copy must pass
    auto result = check(write(settle::liberty::read(test_library), "rewritten.lib"));
    EXPECT_EQ(result.status, 0) << result.output;
}

TEST_F(Mapping, WithoutAsyncResetFlipFlopFails)
{
    expect_failure(check(without("sky130_fd_sc_hd__dfrtp_4")), {"$_DFF_PN0_", "async set or reset"});
}

TEST_F(Mapping, WithoutLatchFails)
{
    expect_failure(check(without("sky130_fd_sc_hd__dlxtp_1")), {"$_DLATCH_P_", "D latches are not supported"});
}

TEST_F(Mapping, WithoutEnableFlipFlopFails)
{
    // the enable register then maps onto dfxtp_1 with a multiplexer, which only the expected list can see
    expect_failure(check(without("sky130_fd_sc_hd__edfxtp_1")),
                   {"at least one sky130_fd_sc_hd__edfxtp_1", "less than the minimum number 1"});
}

TEST_F(Mapping, ExpectedCellNotPlacedFails)
{
    auto cells = expected;
    cells.push_back("sky130_fd_sc_hd__sdfxtp_1");
    expect_failure(check(test_library, cells), {"t:sky130_fd_sc_hd__sdfxtp_1", "less than the minimum number 1"});
}

TEST_F(Mapping, UnmappedFlipFlopFails)
{
    // dfflibmap leaves the async-load flip-flop in place and exits with status 0
    expect_failure(check(test_library, {"sky130_fd_sc_hd__dfxtp_1"}, "--design " + cases + "async_load.il"),
                   {"no unmapped flip-flop", "selection is not empty", "mapping_top/stored"});
}

TEST_F(Mapping, LibraryThatMakesYosysWarnFails)
{
    // D of the latch as an output: dfflibmap still takes the cell, and check warns once about the net latch_d
    Group library = settle::liberty::read(test_library);
    Group* latch = cell_of(library, "sky130_fd_sc_hd__dlxtp_1");
    ASSERT_NE(latch, nullptr);
    bool changed = false;
    for (auto& group : latch->groups)
        if (group.type == "pin" && group.names == std::vector<std::string>{"D"}) {
            group.set("direction", "output");
            changed = true;
        }
    ASSERT_TRUE(changed);
    auto result = check(write(library, "latch_d_output.lib"));
    expect_failure(result, {"multiple conflicting drivers", "latch_d", "every warning counts as an error"});
}

TEST_F(Mapping, WrongPolarityFails)
{
    // each cell still maps, with an inverter that only the polarity check sees
    const std::vector<std::array<std::string, 4>> changes = {
        {"sky130_fd_sc_hd__dfxtp_1", "ff", "clocked_on", "!CLK"},
        {"sky130_fd_sc_hd__dfrtp_4", "ff", "clear", "RESET_B"},
        {"sky130_fd_sc_hd__edfxtp_1", "ff", "next_state", "(D&!DE) | (IQ&DE)"},
        {"sky130_fd_sc_hd__dlxtp_1", "latch", "enable", "!GATE"},
    };
    for (const auto& [cell, storage, attribute, value] : changes) {
        Group library = settle::liberty::read(test_library);
        Group* changed = cell_of(library, cell);
        ASSERT_NE(changed, nullptr) << cell;
        bool found = false;
        for (auto& group : changed->groups)
            if (group.type == storage) {
                group.set(attribute, settle::liberty::quote(value));
                found = true;
            }
        ASSERT_TRUE(found) << cell;
        expect_failure(check(write(library, cell + "_" + attribute + ".lib")),
                       {"no inverter added by the mapping", "selection is not empty"});
    }
}

TEST_F(Mapping, CellDefinedTwiceFails)
{
    Group library = settle::liberty::read(test_library);
    Group* cell = cell_of(library, "sky130_fd_sc_hd__dfxtp_1");
    ASSERT_NE(cell, nullptr);
    Group copy = *cell;
    library.groups.push_back(copy);
    expect_failure(check(write(library, "twice.lib")),
                   {"Replacing existing blackbox module sky130_fd_sc_hd__dfxtp_1", "defined twice"});
}

TEST_F(Mapping, MissingLibraryFails)
{
    std::string missing = (folder / "no_such_library.lib").string();
    expect_failure(check(missing), {"library not found", missing});
    EXPECT_FALSE(fs::exists(folder / "run" / "mapped.v"));
}

TEST_F(Mapping, GarbledLibraryFails)
{
    std::string text = text_of(test_library);
    ASSERT_GT(text.size(), 2000u);

    std::string truncated = (folder / "truncated.lib").string();
    std::ofstream(truncated) << text.substr(0, text.size() / 2);
    expect_failure(check(truncated), {"Syntax error in liberty file", truncated});

    std::string stray = (folder / "stray_token.lib").string();
    std::string broken = text;
    auto at = broken.find("next_state : \"D\" ;");
    ASSERT_NE(at, std::string::npos);
    broken.replace(at, 18, "next_state \"D\" ; {");
    std::ofstream(stray) << broken;
    expect_failure(check(stray), {"Syntax error in liberty file", stray});

    std::string empty = (folder / "empty.lib").string();
    std::ofstream(empty).flush();
    expect_failure(check(empty), {"No entries found in liberty file", empty});
}

TEST_F(Mapping, MissingYosysFails)
{
    std::string missing = (folder / "no_yosys").string();
    expect_failure(check(test_library, expected, "", "YOSYS=" + missing), {"yosys not found", missing});
}

TEST_F(Mapping, YosysTimeOutFails)
{
    expect_failure(check(test_library, expected, "",
                         "SETTLE_FAKE_MODE=sleep YOSYS_TIMEOUT=1 YOSYS=" + cases + "fake_yosys.sh"),
                   {"timed out after 1 s"});
}

TEST_F(Mapping, YosysCrashFails)
{
    expect_failure(check(test_library, expected, "", "SETTLE_FAKE_MODE=crash YOSYS=" + cases + "fake_yosys.sh"),
                   {"status 139"});
}

TEST_F(Mapping, YosysThatRunsNothingFails)
{
    expect_failure(check(test_library, expected, "", "YOSYS=" + cases + "fake_yosys.sh"), {"yosys wrote no log"});
}

TEST_F(Mapping, WarningOutsideTheFilterFails)
{
    expect_failure(check(test_library, expected, "", "SETTLE_FAKE_MODE=warn YOSYS=" + cases + "fake_yosys.sh"),
                   {"ABC: Warning", "yosys printed a warning"});
}

TEST_F(Mapping, UnfinishedScriptFails)
{
    expect_failure(check(test_library, expected, "", "SETTLE_FAKE_MODE=unfinished YOSYS=" + cases + "fake_yosys.sh"),
                   {"ended before the end of the script"});
    expect_failure(check(test_library, expected, "", "SETTLE_FAKE_MODE=nonetlist YOSYS=" + cases + "fake_yosys.sh"),
                   {"no mapped netlist"});
}

TEST_F(Mapping, NoExpectedCellIsRefused)
{
    auto result = check(test_library, {});
    EXPECT_EQ(result.status, 2) << result.output;
    EXPECT_NE(result.output.find("usage:"), std::string::npos) << result.output;
}
