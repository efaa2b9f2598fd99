#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "support.hpp"

namespace fs = std::filesystem;

namespace {

using support::Outcome;

const std::string settle_binary = SETTLE_BINARY;
const std::string cases = std::string(SETTLE_SOURCE_DIR) + "/tests/cases/constraints/";

std::string meta_options(const std::vector<std::string>& names)
{
    std::string options = " --meta";
    for (const auto& name : names)
        options += " " + (name.find('/') == std::string::npos ? cases + name + ".meta" : name);
    return options;
}

Outcome check(const std::vector<std::string>& names, const std::string& extra = "")
{
    return support::run(settle_binary + " check-constraints" + meta_options(names) + extra);
}

// standard error alone
Outcome errors_of(const std::vector<std::string>& names)
{
    return support::run("{ " + settle_binary + " check-constraints" + meta_options(names) + " 2>&1 1>/dev/null; }");
}

// the words of the report's row of a timing type
std::vector<std::string> row(const std::string& output, const std::string& type)
{
    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream split(line);
        std::vector<std::string> words;
        for (std::string word; split >> word;)
            words.push_back(word);
        if (!words.empty() && words[0] == type)
            return words;
    }
    return {};
}

std::string file_text(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

void expect_failure(const Outcome& result, const std::string& names)
{
    EXPECT_NE(result.status, 0) << result.output;
    EXPECT_NE(result.output.find(names), std::string::npos) << "message does not name " << names << ":\n"
                                                             << result.output;
    EXPECT_NE(result.output.find("FAIL"), std::string::npos) << result.output;
}

}

TEST(CheckConstraints, PassingFile)
{
    auto result = check({"pass"});
    ASSERT_EQ(result.status, 0) << result.output;
    EXPECT_NE(result.output.find("PASS, 6 tables from 1 file"), std::string::npos) << result.output;
    EXPECT_NE(result.output.find("exact errors are not measured, because two trials settle each point"),
              std::string::npos)
        << result.output;

    std::vector<std::string> setup{"setup_rising", "2", "2", "39", "1", "+3.812", "ps", "+11.5%",
                                   "sky130_fd_sc_hd__dfxtp_1", "D", "CLK", "setup_rising", "rise", "round", "0"};
    auto words = row(result.output, "setup_rising");
    ASSERT_GE(words.size(), setup.size()) << result.output;
    EXPECT_EQ(std::vector<std::string>(words.begin(), words.begin() + setup.size()), setup);
    EXPECT_EQ(row(result.output, "hold_rising"), (std::vector<std::string>{"hold_rising", "2", "2", "32", "0", "-"}));
    EXPECT_EQ(row(result.output, "recovery_rising"),
              (std::vector<std::string>{"recovery_rising", "0", "0", "0", "0", "-"}));

    // checked 1, one past the limit, passes
    EXPECT_EQ(row(result.output, "min_pulse_width"),
              (std::vector<std::string>{"min_pulse_width", "2", "2", "3", "0", "-"}));
}

TEST(CheckConstraints, ReportFileHoldsTheTable)
{
    std::string report = support::temp_path("check_constraints.txt");
    auto result = check({"pass"}, " --report " + report);
    ASSERT_EQ(result.status, 0) << result.output;
    EXPECT_EQ(file_text(report), result.output);
    std::remove(report.c_str());

    auto failed = check({"miss"}, " --report " + report);
    EXPECT_NE(failed.status, 0) << failed.output;
    std::string text = file_text(report);
    EXPECT_NE(text.find("miss.meta:8: RESET_B CLK recovery_rising rise"), std::string::npos) << text;
    EXPECT_NE(text.find("FAIL"), std::string::npos) << text;
    EXPECT_FALSE(row(text, "recovery_rising").empty()) << text;
    std::remove(report.c_str());
}

TEST(CheckConstraints, TableEndingMissFailsNamed)
{
    auto result = check({"pass", "miss"});
    expect_failure(result, "miss.meta:8: RESET_B CLK recovery_rising rise of sky130_fd_sc_hd__dfrtp_4 ends miss");

    // the last round's errors, and only those, are listed with the failure
    auto errors = errors_of({"pass", "miss"});
    EXPECT_NE(errors.output.find("table 212.5 ps, direct 201.25 ps, error +11.250 ps (+5.6%)"), std::string::npos)
        << errors.output;
    EXPECT_NE(errors.output.find("table 230 ps, direct 242.875 ps, error -12.875 ps (-5.3%)"), std::string::npos)
        << errors.output;
    EXPECT_EQ(errors.output.find("+30.500"), std::string::npos) << errors.output;
    EXPECT_EQ(errors.output.find("pass.meta"), std::string::npos) << errors.output;

    auto words = row(result.output, "recovery_rising");
    ASSERT_GE(words.size(), 8u) << result.output;
    EXPECT_EQ(words[1], "1");
    EXPECT_EQ(words[2], "0");
    EXPECT_EQ(words[4], "5");
    EXPECT_EQ(words[5], "+30.500");
}

TEST(CheckConstraints, GarbledNumberInCheckMissFails)
{
    expect_failure(check({"garbled_number"}), "garbled_number.meta:4: a slew, table or direct value");
}

// strtod reads "nan", which must not pass as a number
TEST(CheckConstraints, NanInCheckMissFails)
{
    expect_failure(check({"nan_direct"}), "nan_direct.meta:4: a slew, table or direct value");
}

TEST(CheckConstraints, CheckMissShortOfAWordFails)
{
    expect_failure(check({"short_check_miss"}), "short_check_miss.meta:4: a check_miss line has 19 words");
}

TEST(CheckConstraints, MisspeltWordFails)
{
    expect_failure(check({"misspelt_word"}), "misspelt_word.meta:4: a check_miss line not of the form");
}

TEST(CheckConstraints, ConstraintShortOfAWordFails)
{
    expect_failure(check({"short_constraint"}), "short_constraint.meta:3: a constraint line has 13 words");
}

TEST(CheckConstraints, GarbledNumberInConstraintFails)
{
    expect_failure(check({"garbled_checked"}), "garbled_checked.meta:3: rounds, runs or checked");
}

TEST(CheckConstraints, StatusNeitherPassNorMissFails)
{
    expect_failure(check({"unknown_status"}), "unknown_status.meta:3: status \"passed\"");
}

TEST(CheckConstraints, VoidTableFails)
{
    expect_failure(check({"void"}), "void.meta:3: D CLK setup_rising rise is void");
}

TEST(CheckConstraints, UnknownTimingTypeFails)
{
    expect_failure(check({"unknown_type"}), "unknown_type.meta:3: unknown timing type \"setup_rise\"");
}

TEST(CheckConstraints, CheckedAtNoPointFails)
{
    auto result = check({"checked_zero"});
    expect_failure(result, "checked_zero.meta:3: D CLK hold_rising rise was checked at no point");
    EXPECT_EQ(row(result.output, "hold_rising"), (std::vector<std::string>{"hold_rising", "1", "0", "0", "0", "-"}));
}

TEST(CheckConstraints, MissingFileFails)
{
    std::string missing = (fs::temp_directory_path() / "settle_no_such_file.meta").string();
    expect_failure(check({"pass", missing}), missing + ": cannot be read");
}

TEST(CheckConstraints, FolderInPlaceOfFileFails)
{
    std::string folder = cases.substr(0, cases.size() - 1);
    expect_failure(check({folder}), folder + ": cannot be read");
}

TEST(CheckConstraints, FileWithoutConstraintLineFails)
{
    expect_failure(check({"pass", "no_constraint"}), "no_constraint.meta: no constraint line");
}

TEST(CheckConstraints, CheckMissWithoutItsTableFails)
{
    expect_failure(check({"orphan_miss"}),
                   "orphan_miss.meta:5: check_miss of D CLK hold_rising rise with no constraint line");
}

TEST(CheckConstraints, SecondLineOfOneTableFails)
{
    expect_failure(check({"duplicate"}), "duplicate.meta:5: a second constraint line of D CLK setup_rising rise");
}

// a passed table's misses stop one round before its last, which pass.meta keeps to
TEST(CheckConstraints, MissInLastRoundOfPassedTableFails)
{
    expect_failure(check({"pass_last_round"}),
                   "pass_last_round.meta:4: check_miss of D CLK setup_rising rise in its last round");
}

TEST(CheckConstraints, MissPastTheTablesRoundsFails)
{
    expect_failure(check({"round_past"}), "round_past.meta:4: check_miss of D CLK setup_rising rise in round 4, past");
}

TEST(CheckConstraints, LargerMissNamedInEitherOrder)
{
    for (const auto& order : {std::vector<std::string>{"largest_a", "largest_b"},
                              std::vector<std::string>{"largest_b", "largest_a"}}) {
        auto result = check(order);
        ASSERT_EQ(result.status, 0) << result.output;
        std::vector<std::string> expected{"setup_rising", "2", "2", "46", "3", "+3.400", "ps", "+2.9%",
                                          "sky130_fd_sc_hd__dfrtp_4", "D", "CLK", "setup_rising", "rise",
                                          "round", "0", "at", "related", "10", "ps,", "constrained", "1500", "ps"};
        EXPECT_EQ(row(result.output, "setup_rising"), expected) << result.output;
    }

    // alone, the smaller file's largest is its negative miss
    auto alone = check({"largest_a"});
    auto words = row(alone.output, "setup_rising");
    ASSERT_GE(words.size(), 9u) << alone.output;
    EXPECT_EQ(words[5], "-3.100");
    EXPECT_EQ(words[7], "-9.3%");
}

TEST(CheckConstraints, LargestMissInItsOwnTimingType)
{
    auto result = check({"two_types"});
    ASSERT_EQ(result.status, 0) << result.output;
    std::vector<std::string> setup{"setup_rising", "2", "2", "46", "2", "-6.250", "ps", "-25.3%",
                                   "sky130_fd_sc_hd__sdfxtp_1", "D", "CLK", "setup_rising", "fall",
                                   "round", "0", "at", "related", "255", "ps,", "constrained", "1500", "ps"};
    std::vector<std::string> hold{"hold_rising", "1", "1", "23", "2", "+4.750", "ps", "+19.0%",
                                  "sky130_fd_sc_hd__sdfxtp_1", "D", "CLK", "hold_rising", "rise",
                                  "round", "0", "at", "related", "10", "ps,", "constrained", "255", "ps"};
    EXPECT_EQ(row(result.output, "setup_rising"), setup) << result.output;
    EXPECT_EQ(row(result.output, "hold_rising"), hold) << result.output;
    EXPECT_EQ(row(result.output, "setup_falling"),
              (std::vector<std::string>{"setup_falling", "0", "0", "0", "0", "-"}));

    // no percentage of a direct value of zero
    auto words = row(result.output, "hold_falling");
    ASSERT_GE(words.size(), 9u) << result.output;
    EXPECT_EQ(words[5], "+1.250");
    EXPECT_EQ(words[7], "-");
    EXPECT_EQ(words[8], "sky130_fd_sc_hd__sdfxtp_1");
}

TEST(CheckConstraints, NoMetaIsAUsageError)
{
    auto result = support::run(settle_binary + " check-constraints");
    EXPECT_EQ(result.status, 2) << result.output;
}

// a file must say how many tables the cell has, and list that many: a table lost on the way fails the gate
TEST(CheckConstraints, MissingOrShortCountFails)
{
    expect_failure(check({"no_count"}), "no_count.meta: no constraints line");
    expect_failure(check({"count_short"}), "count_short.meta: the constraints line counts 7 tables, and 6 are listed");
}
