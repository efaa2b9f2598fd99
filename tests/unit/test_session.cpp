#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "spice/deck.hpp"
#include "spice/session.hpp"
#include "support.hpp"

using namespace settle::spice;

namespace fs = std::filesystem;

namespace {

const std::string fake_circuit = "fake circuit\nr1 a 0 1k\n.end\n";

PoolOptions fake_options(const std::string& name, int workers)
{
    PoolOptions options;
    options.run_root = support::temp_path("session_" + name);
    fs::remove_all(options.run_root);
    options.workers = workers;
    options.ngspice = SETTLE_SOURCE_DIR "/tests/cases/spice/fake_ngspice_session.sh";
    options.spiceinit = "set num_threads=1\n";
    return options;
}

std::string read_text(const fs::path& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

}

// fake simulator

TEST(Session, RunsTablesInOrder)
{
    auto options = fake_options("order", 1);
    Sessions sessions(options, fake_circuit);
    auto outcomes = sessions.run({{"first", "echo settle a = 1\necho settle b = 2\n"},
                                  {"second", "let x = 1\necho settle a = 3"},
                                  {"third", "echo settle c = 4\n"}});

    ASSERT_EQ(outcomes.size(), 3u);
    EXPECT_EQ(outcomes[0].name, "first");
    EXPECT_EQ(outcomes[1].name, "second");
    EXPECT_EQ(outcomes[2].name, "third");
    for (const auto& outcome : outcomes) {
        EXPECT_EQ(outcome.error, "") << outcome.name;
        EXPECT_EQ(outcome.folder, options.run_root + "/001");
    }
    EXPECT_EQ(outcomes[0].results.values(), (std::map<std::string, double>{{"a", 1}, {"b", 2}}));
    EXPECT_EQ(outcomes[1].results.values(), (std::map<std::string, double>{{"a", 3}}));
    EXPECT_EQ(outcomes[2].results.values(), (std::map<std::string, double>{{"c", 4}}));
    EXPECT_EQ(sessions.loads(), 1);

    fs::path folder = options.run_root + "/001";
    EXPECT_EQ(read_text(folder / "second.cmd"), "echo settle begin second\nlet x = 1\necho settle a = 3\n"
                                                 "echo settle end second\n");
    EXPECT_EQ(read_text(folder / "session.sp"), fake_circuit);
    EXPECT_EQ(read_text(folder / ".spiceinit"), "set num_threads=1\n");
    EXPECT_TRUE(contains(read_text(folder / "session.log"), "Circuit: fake circuit"));
    EXPECT_FALSE(contains(read_text(folder / "session.log"), "\nsettle ready"));
    std::string log = read_text(folder / "first.log");
    EXPECT_TRUE(contains(log, "settle b = 2"));
    EXPECT_FALSE(contains(log, "\nsettle begin"));
    EXPECT_FALSE(contains(log, "\nsettle end first"));
}

TEST(Session, SpreadsTablesOverWorkers)
{
    auto options = fake_options("spread", 2);
    Sessions sessions(options, fake_circuit);
    std::vector<Table> tables;
    for (int k = 0; k < 6; ++k)
        tables.push_back({"t" + std::to_string(k), "echo settle k = " + std::to_string(k) + "\n"});
    auto outcomes = sessions.run(tables);

    ASSERT_EQ(outcomes.size(), 6u);
    for (int k = 0; k < 6; ++k) {
        EXPECT_EQ(outcomes[k].name, "t" + std::to_string(k));
        EXPECT_EQ(outcomes[k].error, "");
        EXPECT_EQ(outcomes[k].results.values(), (std::map<std::string, double>{{"k", k}}));
        EXPECT_TRUE(fs::exists(fs::path(outcomes[k].folder) / (outcomes[k].name + ".log")));
    }
    EXPECT_EQ(sessions.workers(), 2);
    EXPECT_EQ(sessions.loads(), 2);
    EXPECT_TRUE(fs::exists(options.run_root + "/002/session.log"));
    EXPECT_FALSE(fs::exists(options.run_root + "/003"));
}

TEST(Session, ErrorVoidsOnlyItsTable)
{
    auto options = fake_options("error", 1);
    Sessions sessions(options, fake_circuit);
    auto outcomes = sessions.run({{"before", "echo settle a = 1\n"},
                                  {"broken", "echo settle a = 2\nfake_error measure t1 when(WHEN) : out of interval\n"},
                                  {"after", "echo settle a = 3\n"}});

    ASSERT_EQ(outcomes.size(), 3u);
    EXPECT_EQ(outcomes[0].error, "");
    EXPECT_DOUBLE_EQ(outcomes[0].results.get("a"), 1);
    EXPECT_EQ(outcomes[2].error, "");
    EXPECT_DOUBLE_EQ(outcomes[2].results.get("a"), 3);

    const std::string& error = outcomes[1].error;
    EXPECT_TRUE(contains(error, "table broken")) << error;
    EXPECT_TRUE(contains(error, options.run_root + "/001/broken.cmd")) << error;
    EXPECT_TRUE(contains(error, options.run_root + "/001/broken.log")) << error;
    EXPECT_TRUE(contains(error, "out of interval")) << error;
    EXPECT_TRUE(outcomes[1].results.values().empty());
    EXPECT_EQ(sessions.loads(), 1);
}

TEST(Session, ErrorOnStandardErrorVoidsTheTable)
{
    Sessions sessions(fake_options("stderr", 1), fake_circuit);
    auto outcomes = sessions.run({{"noisy", "echo settle a = 1\nfake_stderr Error: no such vector v(q)\n"}});
    EXPECT_TRUE(contains(outcomes[0].error, "no such vector")) << outcomes[0].error;
}

TEST(Session, GarbledOrRepeatedLineVoidsTheTable)
{
    Sessions sessions(fake_options("garbled", 1), fake_circuit);
    auto outcomes = sessions.run({{"garbled", "echo settle a = 1.2.3\n"},
                                  {"unnamed", "echo settle end\n"},
                                  {"repeated", "echo settle a = 1\necho settle a = 1\n"},
                                  {"good", "echo settle a = 1\n"}});
    EXPECT_TRUE(contains(outcomes[0].error, "not a number")) << outcomes[0].error;
    EXPECT_TRUE(contains(outcomes[1].error, "no '='")) << outcomes[1].error;
    EXPECT_TRUE(contains(outcomes[2].error, "printed twice")) << outcomes[2].error;
    EXPECT_EQ(outcomes[3].error, "");
}

TEST(Session, MessagesThatParseLetThroughVoidTheTable)
{
    Sessions sessions(fake_options("unreported", 1), fake_circuit);
    auto outcomes = sessions.run({{"unknown", "echo settle a = 1\necho alterparm: no such command available in ngspice\n"},
                                  {"interrupted", "fake_interrupted\n"},
                                  {"quoted", "echo the note says: no such command available in ngspice\n"}});
    EXPECT_TRUE(contains(outcomes[0].error, "alterparm")) << outcomes[0].error;
    EXPECT_TRUE(contains(outcomes[1].error, "Command 'source' failed")) << outcomes[1].error;
    EXPECT_EQ(outcomes[2].error, "");
}

TEST(Session, ProcessEndVoidsTheTableAndNextTableStartsAfresh)
{
    auto options = fake_options("exit", 1);
    Sessions sessions(options, fake_circuit);
    auto outcomes = sessions.run({{"before", "echo settle a = 1\n"},
                                  {"crash", "echo settle a = 2\nfake_exit 3\necho settle b = 2\n"},
                                  {"after", "echo settle a = 3\n"}});

    EXPECT_EQ(outcomes[0].error, "");
    const std::string& error = outcomes[1].error;
    EXPECT_TRUE(contains(error, "table crash")) << error;
    EXPECT_TRUE(contains(error, "status 3")) << error;
    EXPECT_TRUE(contains(error, options.run_root + "/001/crash.log")) << error;
    EXPECT_TRUE(contains(read_text(options.run_root + "/001/crash.log"), "settle a = 2"));
    EXPECT_EQ(outcomes[2].error, "");
    EXPECT_DOUBLE_EQ(outcomes[2].results.get("a"), 3);
    EXPECT_EQ(sessions.loads(), 2);

    // both sessions stay in the log
    std::string log = read_text(options.run_root + "/001/session.log");
    std::size_t first = log.find("Circuit: fake circuit");
    ASSERT_NE(first, std::string::npos) << log;
    EXPECT_NE(log.find("Circuit: fake circuit", first + 1), std::string::npos) << log;
}

TEST(Session, ProcessEndAsLastTableLeavesNoSessionOpen)
{
    auto options = fake_options("exit_last", 1);
    Sessions sessions(options, fake_circuit);
    auto outcomes = sessions.run({{"crash", "fake_exit 0\n"}});
    EXPECT_TRUE(contains(outcomes[0].error, "status 0")) << outcomes[0].error;

    outcomes = sessions.run({{"again", "echo settle a = 1\n"}});
    EXPECT_EQ(outcomes[0].error, "");
    EXPECT_EQ(sessions.loads(), 2);
}

TEST(Session, LoadErrorThrows)
{
    auto options = fake_options("load_error", 2);
    Sessions sessions(options, "fake circuit\n*fake load error\n.end\n");
    std::string error = support::error_of<Error>([&] { sessions.run({{"a", "echo settle a = 1\n"}}); });
    EXPECT_TRUE(contains(error, "unknown subckt")) << error;
    EXPECT_TRUE(contains(error, "session.log")) << error;
}

TEST(Session, LoadExitThrows)
{
    Sessions sessions(fake_options("load_exit", 1), "fake circuit\n*fake load exit\n.end\n");
    std::string error = support::error_of<Error>([&] { sessions.run({{"a", "echo settle a = 1\n"}}); });
    EXPECT_TRUE(contains(error, "status 1")) << error;
}

TEST(Session, MissingSimulatorThrows)
{
    auto options = fake_options("missing", 1);
    options.ngspice = "no-such-simulator-here";
    Sessions sessions(options, fake_circuit);
    std::string error = support::error_of<Error>([&] { sessions.run({{"a", "echo settle a = 1\n"}}); });
    EXPECT_TRUE(contains(error, "cannot start no-such-simulator-here")) << error;

    options.ngspice = SETTLE_SOURCE_DIR "/tests/cases/spice/no_such_simulator.sh";
    Sessions by_path(options, fake_circuit);
    EXPECT_THROW(by_path.run({{"a", "echo settle a = 1\n"}}), Error);
}

TEST(Session, BadTableNamesThrow)
{
    Sessions sessions(fake_options("names", 1), fake_circuit);
    EXPECT_THROW(sessions.run({{"a", "echo settle a = 1\n"}, {"a", "echo settle a = 2\n"}}), Error);
    EXPECT_THROW(sessions.run({{"a b", "echo settle a = 1\n"}}), Error);
    EXPECT_THROW(sessions.run({{"", "echo settle a = 1\n"}}), Error);
    EXPECT_THROW(sessions.run({{"a/b", "echo settle a = 1\n"}}), Error);
    EXPECT_EQ(sessions.loads(), 0);
}

TEST(Session, LaterRunReusesOpenSessions)
{
    auto options = fake_options("reuse", 2);
    Sessions sessions(options, fake_circuit);
    std::vector<Table> first, second;
    for (int k = 0; k < 4; ++k) {
        first.push_back({"first" + std::to_string(k), "echo settle k = " + std::to_string(k) + "\n"});
        second.push_back({"second" + std::to_string(k), "echo settle k = " + std::to_string(10 + k) + "\n"});
    }
    sessions.run(first);
    EXPECT_EQ(sessions.loads(), 2);

    auto outcomes = sessions.run(second);
    EXPECT_EQ(sessions.loads(), 2);
    for (int k = 0; k < 4; ++k)
        EXPECT_DOUBLE_EQ(outcomes[k].results.get("k"), 10 + k);
}

TEST(Session, HookSeesEachSettleLineOnce)
{
    Sessions sessions(fake_options("hook", 2), fake_circuit);
    std::vector<Table> tables;
    std::multiset<std::pair<std::string, std::string>> expected;
    for (int k = 0; k < 5; ++k) {
        std::string name = "t" + std::to_string(k), commands;
        for (int j = 0; j < 3; ++j) {
            std::string line = "settle v" + std::to_string(j) + " = " + std::to_string(k * 10 + j);
            commands += "echo " + line + "\nlet x = 1\n";
            expected.insert({name, line});
        }
        tables.push_back({name, commands});
    }

    std::multiset<std::pair<std::string, std::string>> seen;
    sessions.run(tables, [&](const std::string& table, const std::string& line) { seen.insert({table, line}); });
    EXPECT_EQ(seen, expected);
}

TEST(Session, HookErrorThrowsAndEndsTheSession)
{
    Sessions sessions(fake_options("hook_error", 1), fake_circuit);
    auto hook = [](const std::string&, const std::string& line) {
        if (line == "settle stop = 1")
            throw Error("hook refused");
    };
    std::string error = support::error_of<Error>(
        [&] { sessions.run({{"a", "echo settle a = 1\n"}, {"b", "echo settle stop = 1\n"}}, hook); });
    EXPECT_EQ(error, "hook refused");

    auto outcomes = sessions.run({{"c", "echo settle a = 1\n"}});
    EXPECT_EQ(outcomes[0].error, "");
    EXPECT_EQ(sessions.loads(), 2);
}

TEST(Session, LongTableDoesNotDeadlock)
{
    auto options = fake_options("long", 1);
    Sessions sessions(options, fake_circuit);
    std::string commands;
    for (int k = 0; k < 20000; ++k)
        commands += "let filler = " + std::to_string(k) + " + 1000000000\n";
    commands += "echo settle last = 20000\n";
    auto outcomes = sessions.run({{"long", commands}, {"short", "echo settle a = 1\n"}});

    EXPECT_EQ(outcomes[0].error, "");
    EXPECT_DOUBLE_EQ(outcomes[0].results.get("last"), 20000);
    EXPECT_EQ(outcomes[1].error, "");
    EXPECT_GT(fs::file_size(options.run_root + "/001/long.log"), 4u * 65536u);
}

TEST(Session, PromptsWithoutNewlineAreRead)
{
    Sessions sessions(fake_options("joined", 1), fake_circuit);
    auto outcomes = sessions.run({{"switch", "fake_joined\necho settle a = 1\n"},
                                  {"quiet", "let x = 1\nlet y = 2\necho settle b = 2\n"},
                                  {"failing", "fake_error no such vector\n"},
                                  {"after", "echo settle c = 3\n"}});
    EXPECT_EQ(outcomes[0].error, "");
    EXPECT_DOUBLE_EQ(outcomes[0].results.get("a"), 1);
    EXPECT_EQ(outcomes[1].error, "");
    EXPECT_DOUBLE_EQ(outcomes[1].results.get("b"), 2);
    EXPECT_TRUE(contains(outcomes[2].error, "no such vector")) << outcomes[2].error;
    EXPECT_EQ(outcomes[3].error, "");
    EXPECT_DOUBLE_EQ(outcomes[3].results.get("c"), 3);
}

TEST(Session, OpenBlockIsNotSent)
{
    auto options = fake_options("block", 1);
    Sessions sessions(options, fake_circuit);
    auto outcomes = sessions.run({{"open", "let x = 0\nwhile x < 3\nif x > 1\necho settle x = $&x\nend\n"},
                                  {"closed", "repeat 2\nlet x = 1\nend\nforeach v 1 2\nend\necho settle a = 1\n"},
                                  {"stray", "end\ndowhile 0\nlet x = 1\n"}});
    EXPECT_TRUE(contains(outcomes[0].error, "table open")) << outcomes[0].error;
    EXPECT_TRUE(contains(outcomes[0].error, "1 block(s)")) << outcomes[0].error;
    EXPECT_EQ(outcomes[1].error, "");
    EXPECT_TRUE(contains(outcomes[2].error, "1 block(s)")) << outcomes[2].error;
    EXPECT_FALSE(fs::exists(options.run_root + "/001/open.log"));
    EXPECT_EQ(sessions.loads(), 1);
}

TEST(Session, TabsAreSentAsSpaces)
{
    auto options = fake_options("tabs", 1);
    Sessions sessions(options, fake_circuit);
    auto outcomes = sessions.run({{"tabs", "echo settle a\t= 1"}});
    EXPECT_EQ(outcomes[0].error, "");
    EXPECT_EQ(read_text(options.run_root + "/001/tabs.cmd"), "echo settle begin tabs\necho settle a = 1\n"
                                                             "echo settle end tabs\n");
}

TEST(Session, NoTablesStartNoSession)
{
    auto options = fake_options("empty", 2);
    Sessions sessions(options, fake_circuit);
    EXPECT_TRUE(sessions.run({}).empty());
    EXPECT_EQ(sessions.loads(), 0);
    EXPECT_FALSE(fs::exists(options.run_root));
}

// ngspice

namespace {

// a pulse through R into 1 pF, so the 50% crossing lies R C ln 2 after the 1 ns step
const std::string rc_circuit = "rc session\n"
                               ".param rval=1k\n"
                               "vin in 0 pulse(0 1 1n 1p 1p 20n 40n)\n"
                               "r1 in out {rval}\n"
                               "c1 out 0 1p\n"
                               ".end\n";

std::string rc_table(const std::string& resistance)
{
    return "alterparam rval=" + resistance + "\n"
           "reset\n"
           "tran 1p 8n\n"
           "meas tran crossing when v(out)=0.5 rise=1\n"
           "let delay = crossing - 1n\n"
           "echo settle delay = $&delay\n";
}

}

TEST(Session, NgspiceRunsTablesInOneSession)
{
    auto options = fake_options("ngspice", 1);
    options.ngspice = "ngspice";
    Sessions sessions(options, rc_circuit);
    auto outcomes = sessions.run({{"one_k", rc_table("1k")}, {"two_k", rc_table("2k")}});

    ASSERT_EQ(outcomes.size(), 2u);
    ASSERT_EQ(outcomes[0].error, "");
    ASSERT_EQ(outcomes[1].error, "");
    EXPECT_NEAR(outcomes[0].results.get("delay"), 1e3 * 1e-12 * std::log(2.0), 0.01e-9);
    EXPECT_NEAR(outcomes[1].results.get("delay"), 2e3 * 1e-12 * std::log(2.0), 0.01e-9);
    EXPECT_EQ(sessions.loads(), 1);

    outcomes = sessions.run({{"four_k", rc_table("4k")},
                             {"out_of_range", "meas tran never when v(out)=2 rise=1\necho settle never = $&never\n"}});
    EXPECT_EQ(outcomes[0].error, "");
    EXPECT_NEAR(outcomes[0].results.get("delay"), 4e3 * 1e-12 * std::log(2.0), 0.01e-9);
    EXPECT_TRUE(contains(outcomes[1].error, "out of interval")) << outcomes[1].error;
    EXPECT_EQ(sessions.loads(), 1);
}

// a failed source interrupts ngspice, which then prints its prompts in front of the next output
TEST(Session, NgspiceGoesOnAfterAnInterruptedCommand)
{
    auto options = fake_options("ngspice_interrupted", 1);
    options.ngspice = "ngspice";
    Sessions sessions(options, rc_circuit);
    auto outcomes = sessions.run({{"interrupted", "source no_such_file.sp\n"},
                                  {"after", rc_table("2k")},
                                  {"unknown", "alterparm rval=3k\n"}});

    EXPECT_TRUE(contains(outcomes[0].error, "Command 'source' failed")) << outcomes[0].error;
    ASSERT_EQ(outcomes[1].error, "");
    EXPECT_NEAR(outcomes[1].results.get("delay"), 2e3 * 1e-12 * std::log(2.0), 0.01e-9);
    EXPECT_TRUE(contains(outcomes[2].error, "alterparm")) << outcomes[2].error;
    EXPECT_EQ(sessions.loads(), 1);
}

TEST(Session, NgspiceLoadErrorThrows)
{
    auto options = fake_options("ngspice_load", 1);
    options.ngspice = "ngspice";
    Sessions sessions(options, "bad session\nr1 a 0 1k\nx1 a b no_such_subcircuit\n.end\n");
    std::string error = support::error_of<Error>([&] { sessions.run({{"a", "echo settle a = 1\n"}}); });
    EXPECT_TRUE(contains(error, "no_such_subcircuit")) << error;
}
