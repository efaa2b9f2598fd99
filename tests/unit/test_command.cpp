#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <string>

#include "support.hpp"

namespace fs = std::filesystem;

namespace {

using support::Outcome;
using support::run;

const std::string settle_binary = SETTLE_BINARY;
const std::string source = SETTLE_SOURCE_DIR;
const std::string cell = "sky130_fd_sc_hd__dfxtp_1";

class Command : public ::testing::Test {
protected:
    fs::path folder;
    std::string function;
    std::string output;

    void SetUp() override
    {
        ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set";
        folder = fs::temp_directory_path() / ("settle_command_" + std::string(
            ::testing::UnitTest::GetInstance()->current_test_info()->name()));
        fs::remove_all(folder);
        fs::create_directories(folder);
        function = (folder / (cell + ".function")).string();
        output = (folder / (cell + ".lib")).string();
        auto made = run(settle_binary + " recognise --cdl " + source + "/tests/fixtures/cdl/" + cell + ".cdl --spice " + source
                        + "/tests/fixtures/extracted/" + cell + ".spice --cell " + cell + " --output " + function);
        ASSERT_EQ(made.status, 0) << made.output;
    }

    // settle characterise with options replaced or added
    Outcome characterise(const std::map<std::string, std::string>& changes, const std::string& environment = "")
    {
        std::map<std::string, std::string> options{
            {"liberty", support::kit(support::kit_liberty)},
            {"lef", support::kit(support::kit_lef)},
            {"spice", source + "/tests/fixtures/extracted/" + cell + ".spice"},
            {"cell", cell},
            {"function", function},
            {"corner", "tt_025C_1v80"},
            {"jobs", "1"},
            {"runs", (folder / "runs").string()},
            {"output", output},
            {"ngspice", source + "/tests/cases/spice/fake_ngspice_mode.sh"},
        };
        for (const auto& [name, value] : changes)
            options[name] = value;
        std::string command = environment + " " + settle_binary + " characterise";
        for (const auto& [name, value] : options)
            command += " --" + name + " " + value;
        return run(command);
    }

    void expect_failure(const Outcome& result, const std::string& names)
    {
        EXPECT_NE(result.status, 0) << result.output;
        EXPECT_NE(result.output.find(names), std::string::npos) << "message does not name " << names << ":\n"
                                                                 << result.output;
        EXPECT_FALSE(fs::exists(output)) << "a Liberty file was written";
        EXPECT_FALSE(fs::exists(output + ".partial"));
    }
};

}

TEST_F(Command, GarbledNetlistFails)
{
    std::string bad = source + "/tests/cases/netlist/garbled_width.cdl";
    expect_failure(characterise({{"spice", bad}}), "garbled_width.cdl");
    auto recognised = run(settle_binary + " recognise --cdl " + bad + " --spice " + bad + " --cell x --output "
                          + (folder / "x.function").string());
    EXPECT_NE(recognised.status, 0);
    EXPECT_NE(recognised.output.find("garbled_width.cdl"), std::string::npos) << recognised.output;
    EXPECT_FALSE(fs::exists(folder / "x.function"));
}

TEST_F(Command, TruncatedNetlistFails)
{
    expect_failure(characterise({{"spice", source + "/tests/cases/netlist/truncated.cdl"}}), "truncated.cdl");
}

TEST_F(Command, CellNotInNetlistFails)
{
    expect_failure(characterise({{"spice", source + "/tests/fixtures/extracted/sky130_fd_sc_hd__dlxtp_1.spice"}}),
                   "sky130_fd_sc_hd__dlxtp_1.spice");
}

TEST_F(Command, TemplateWithoutCellFails)
{
    std::string other = (folder / "template.lib").string();
    // the kit's header with no cell of that name
    auto copied = run("sed -n '1,/^    cell (/p' " + support::kit(support::kit_liberty) + " | head -n -1 > "
                      + other + " && echo '}' >> " + other);
    ASSERT_EQ(copied.status, 0) << copied.output;
    expect_failure(characterise({{"liberty", other}}), "template.lib");
}

TEST_F(Command, MissingModelFileFails)
{
    expect_failure(characterise({{"include", (folder / "no_such_models.spice").string()}}), "no_such_models.spice");
    expect_failure(characterise({}, "PDK_ROOT=" + (folder / "nopdk").string()), "nopdk");
}

TEST_F(Command, UnknownCornerOrKitFails)
{
    expect_failure(characterise({{"corner", "tt_025C"}}), "tt_025C");
    expect_failure(characterise({{"kit", "nokit"}}), "nokit");
    expect_failure(characterise({{"corner", "ss_100C_1v60"}}), "sky130_fd_sc_hd__tt_025C_1v80.lib");
}

TEST_F(Command, NgspiceErrorFails)
{
    expect_failure(characterise({}, "SETTLE_FAKE_MODE=error"), ".sp");
    expect_failure(characterise({}, "SETTLE_FAKE_MODE=error"), "unknown subckt");
    expect_failure(characterise({}, "SETTLE_FAKE_MODE=exit"), "status 1");
}

TEST_F(Command, FailedMeasureFails)
{
    expect_failure(characterise({}, "SETTLE_FAKE_MODE=meas"), "failed!");
}

TEST_F(Command, MissingResultLineFails)
{
    expect_failure(characterise({}, "SETTLE_FAKE_MODE=missing"), "no result line for points");
}

namespace {

// a copy of a fixture netlist with sed's edits, in the test's folder
std::string edited(const fs::path& folder, const std::string& fixture, const std::string& script)
{
    std::string copy = (folder / fs::path(fixture).filename()).string();
    auto made = run("sed -e '" + script + "' " + source + "/tests/fixtures/" + fixture + " > " + copy);
    EXPECT_EQ(made.status, 0) << made.output;
    return copy;
}

}

TEST_F(Command, SchematicAndLayoutThatDisagreeGiveNoFunction)
{
    // Q driven from the other slave node, so that the layout's Q is the complement of the schematic's
    std::string inverted = edited(folder, "extracted/" + cell + ".spice",
                                  "s/^X0 Q a_1059_315/X0 Q a_891_413/; s/^X4 Q a_1059_315/X4 Q a_891_413/");
    std::string written = (folder / "inverted.function").string();
    auto result = run(settle_binary + " recognise --cdl " + source + "/tests/fixtures/cdl/" + cell + ".cdl --spice "
                      + inverted + " --cell " + cell + " --output " + written);
    EXPECT_NE(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("disagree: next_state \"!D\" against \"D\""), std::string::npos) << result.output;
    EXPECT_FALSE(fs::exists(written));
}

TEST_F(Command, PortOrderUnlikeTheSchematicGivesNoFunction)
{
    std::string swapped = edited(folder, "extracted/" + cell + ".spice",
                                 "s/^.subckt " + cell + " CLK D /.subckt " + cell + " D CLK /");
    std::string written = (folder / "swapped.function").string();
    auto result = run(settle_binary + " recognise --cdl " + source + "/tests/fixtures/cdl/" + cell + ".cdl --spice "
                      + swapped + " --cell " + cell + " --output " + written);
    EXPECT_NE(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("port order D CLK VGND VNB VPB VPWR Q against CLK D VGND VNB VPB VPWR Q"),
              std::string::npos)
        << result.output;
    EXPECT_FALSE(fs::exists(written));
}

TEST_F(Command, PinsUnlikeTheTemplateGiveNoLiberty)
{
    // D renamed everywhere: the cell is whole, but its pins are not the template's
    std::string renamed = edited(folder, "extracted/" + cell + ".spice", "s/ D / DATA /g");
    std::string function_file = (folder / "renamed.function").string();
    std::string cdl = edited(folder, "cdl/" + cell + ".cdl", "s/ D / DATA /g; s/ D:I / DATA:I /");
    auto made = run(settle_binary + " recognise --cdl " + cdl + " --spice " + renamed + " --cell " + cell + " --output "
                    + function_file);
    ASSERT_EQ(made.status, 0) << made.output;
    expect_failure(characterise({{"spice", renamed}, {"function", function_file}}),
                   "pin DATA is an input here and not a pin of the template");
}

TEST_F(Command, NetlistThatIsNotTheRecognisedOneGivesNoLiberty)
{
    std::string inverted = edited(folder, "extracted/" + cell + ".spice",
                                  "s/^X0 Q a_1059_315/X0 Q a_891_413/; s/^X4 Q a_1059_315/X4 Q a_891_413/");
    expect_failure(characterise({{"spice", inverted}}), "disagrees with");
}

TEST_F(Command, ClockGateTemplateWithoutGatingGivesNoLiberty)
{
    const std::string gate = "sky130_fd_sc_hd__dlclkp_1";
    std::string function_file = (folder / (gate + ".function")).string();
    auto made = run(settle_binary + " recognise --cdl " + source + "/tests/fixtures/cdl/" + gate + ".cdl --spice "
                    + source + "/tests/fixtures/extracted/" + gate + ".spice --cell " + gate + " --output " + function_file);
    ASSERT_EQ(made.status, 0) << made.output;

    // the kit's template with the cell's clock_gating_integrated_cell line taken out
    std::string no_gating = (folder / "no_gating.lib").string();
    auto copied = run("sed '/clock_gating_integrated_cell : \"latch_posedge\"/d' " + support::kit(support::kit_liberty)
                      + " > " + no_gating);
    ASSERT_EQ(copied.status, 0) << copied.output;
    expect_failure(characterise({{"liberty", no_gating},
                                 {"cell", gate},
                                 {"function", function_file},
                                 {"spice", source + "/tests/fixtures/extracted/" + gate + ".spice"}}),
                   "no clock_gating_integrated_cell");
}
