#pragma once

#include <array>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/wait.h>
#include <unistd.h>

#include <gtest/gtest.h>

#include "liberty/ast.hpp"
#include "recognise/function.hpp"

namespace support {

// the message of the exception of type E that body throws, or "" when it throws none
template <typename E = settle::liberty::Error, typename F>
std::string error_of(F body)
{
    try {
        body();
    } catch (const E& error) {
        return error.what();
    }
    return "";
}

inline std::string to_text(const settle::liberty::Group& group)
{
    std::ostringstream text;
    settle::liberty::write(group, text);
    return text.str();
}

struct Outcome {
    int status = -1;  // exit status, -1 when the command could not be run or was killed
    std::string output;  // stdout and stderr together
};

inline Outcome run(const std::string& command)
{
    Outcome result;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        return result;
    std::array<char, 4096> buffer{};
    std::size_t count;
    while ((count = fread(buffer.data(), 1, buffer.size(), pipe)) > 0)
        result.output.append(buffer.data(), count);
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

inline std::string temp_path(const std::string& name)
{
    return (std::filesystem::temp_directory_path() / ("settle_" + std::to_string(::getpid()) + "_" + name)).string();
}

// a file of the kit's sky130_fd_sc_hd, or "" when PDK_ROOT is not set
inline std::string kit(const std::string& relative)
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        return "";
    return std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/" + relative;
}

inline const char* const kit_liberty = "lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
inline const char* const kit_lef = "lef/sky130_fd_sc_hd.lef";

// OpenSTA reading one Liberty file; ran is false when sta cannot be started
inline std::string sta_read(const std::string& path, bool& ran, int& status)
{
    ran = std::system("command -v sta > /dev/null 2>&1") == 0;
    if (!ran)
        return "";
    std::string tcl = temp_path("read.tcl"), log = temp_path("read.log");
    std::ofstream(tcl) << "read_liberty " << path << "\n";
    status = std::system(("sta -no_init -no_splash -exit " + tcl + " > " + log + " 2>&1").c_str());
    std::ifstream in(log);
    std::stringstream text;
    text << in.rdbuf();
    std::remove(tcl.c_str());
    std::remove(log.c_str());
    return text.str();
}

// OpenSTA reads the group, written to a file, with no warning or error
inline ::testing::AssertionResult sta_reads_cleanly(const settle::liberty::Group& group, const std::string& name)
{
    std::string path = temp_path(name);
    settle::liberty::write_file(group, path);
    bool ran = false;
    int status = 0;
    std::string out = sta_read(path, ran, status);
    std::remove(path.c_str());
    if (!ran)
        return ::testing::AssertionFailure() << "OpenSTA (sta) could not be run";
    if (status != 0 || out.find("Warning") != std::string::npos || out.find("Error") != std::string::npos)
        return ::testing::AssertionFailure() << "OpenSTA on " << name << " gave status " << status << ":\n" << out;
    return ::testing::AssertionSuccess();
}

// whether signoff/pending holds a row with this key; a list that cannot be read throws, so that a test of a listed
// miss fails rather than finding the row absent
inline bool pending_lists(const std::string& key)
{
    std::ifstream in(SETTLE_SOURCE_DIR "/signoff/pending");
    if (!in)
        throw std::runtime_error("signoff/pending cannot be read");
    std::stringstream text;
    text << in.rdbuf();
    return ("\n" + text.str()).find("\n" + key + " ") != std::string::npos;
}

// the recognised function of dfxtp_1, as the arcs and the writer see it
inline settle::recognise::Function flip_flop()
{
    settle::recognise::Function f;
    f.cell = "sky130_fd_sc_hd__dfxtp_1";
    f.group = settle::recognise::Group::ff;
    f.clock = "CLK";
    f.next_state = "D";
    f.inputs = {"CLK", "D"};
    f.outputs = {"Q"};
    f.output_function = {{"Q", "IQ"}};
    f.power = {"VPWR", "VPB"};
    f.ground = {"VGND", "VNB"};
    return f;
}

}

#define REQUIRE_KIT(var, relative)                                                                        \
    const std::string var = support::kit(relative);                                                       \
    ASSERT_FALSE(var.empty()) << "PDK_ROOT is not set: the kit's files are needed for this test";          \
    ASSERT_TRUE(std::filesystem::exists(var)) << "a kit file is missing: " << var
