#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <string>

#include "fit/metastability.hpp"
#include "liberty/ast.hpp"
#include "support.hpp"
#include "views/accuracy.hpp"
#include "views/datasheet.hpp"
#include "views/plot.hpp"

using namespace settle;

namespace {

// a flip-flop whose rising edge has tau 72 ps and T0 27 ps and whose falling edge has tau 70 ps and T0 5 ps; its
// clock-to-output delays are 380 and 366 ps and its setup times 100 and 220 ps
views::DatasheetInput flip_flop()
{
    views::DatasheetInput input;
    input.cell = "sky130_fd_sc_hd__dfxtp_1";
    input.corner = "tt_025C_1v80";
    input.run = "a test";
    input.master[fit::rising] = {72e-12, 71e-12, 27e-12, 0.6e-9, 1.7e-9, 76e-12, 1e-24};
    input.master[fit::falling] = {70e-12, 71e-12, 5e-12, 0.7e-9, 1.1e-9, 211e-12, 1e-21};
    input.output_delay = {380e-12, 366e-12};
    input.setup = {100e-12, 220e-12};
    input.clocks = {{200e6, 0.5, 20e6}};
    return input;
}

}

// Two stages of the rising edge at 200 MHz and 50% duty, worked out step by step: t_r = 5 - 0.380 - 0.100 = 4.520 ns,
// t_h = 2.5 ns; with a slave tau of 50 ps a stage's exponent is 2.5 / 0.072 + 2.02 / 0.050 = 34.7222 + 40.4 =
// 75.1222, and MTBF = exp(2 x 75.1222) / (27e-12 x 2e8 x 2e7) = exp(150.2444) / 1.08e5.
TEST(Datasheet, TwoStagesByHand)
{
    auto input = flip_flop();
    input.slave = std::array<views::LoopEdge, 2>{};
    (*input.slave)[fit::rising].tau = 50e-12;
    (*input.slave)[fit::falling].tau = 60e-12;
    EXPECT_NEAR(views::allowed_resolution(input, fit::rising, input.clocks[0]), 4.52e-9, 1e-15);
    auto value = views::edge_mtbf(input, fit::rising, input.clocks[0], 2);
    ASSERT_TRUE(value.has_value());
    EXPECT_NEAR(std::log(*value), 150.2444 - std::log(1.08e5), 1e-3);

    // the falling edge: t_r = 5 - 0.366 - 0.220 = 4.414 ns, exponent 2.5 / 0.070 + 1.914 / 0.060 = 35.7143 + 31.9
    // = 67.6143 a stage, and T0 5 ps
    auto falling = views::edge_mtbf(input, fit::falling, input.clocks[0], 2);
    ASSERT_TRUE(falling.has_value());
    EXPECT_NEAR(std::log(*falling), 2 * 67.6143 - std::log(5e-12 * 2e8 * 2e7), 1e-3);

    // the page takes the edge that fails more often, here the falling one
    std::string page = views::datasheet_text(input);
    EXPECT_NE(page.find("     - falling\n     - "), std::string::npos) << page;
}

// without the slave loop, a clock whose high time covers t_r still gives a figure, and one that does not says so
// and gives no number
TEST(Datasheet, NoSlaveLoopGivesNoNumber)
{
    auto input = flip_flop();
    input.clocks = {{200e6, 0.5, 20e6}, {100e6, 0.95, 10e6}};
    EXPECT_FALSE(views::edge_mtbf(input, fit::rising, input.clocks[0], 1).has_value());
    // 100 MHz at 95% duty: t_h = 9.5 ns falls 20 ps short of t_r = 10 - 0.38 - 0.10 = 9.52 ns, and at 96% it
    // covers it
    EXPECT_FALSE(views::edge_mtbf(input, fit::rising, input.clocks[1], 1).has_value());
    fit::Clocking wide{100e6, 0.96, 10e6};
    auto covered = views::edge_mtbf(input, fit::rising, wide, 1);
    ASSERT_TRUE(covered.has_value());
    EXPECT_NEAR(std::log(*covered), 9.52e-9 / 72e-12 - std::log(27e-12 * 1e8 * 1e7), 1e-6);

    std::string page = views::datasheet_text(input);
    EXPECT_NE(page.find("needs the slave loop, not measured"), std::string::npos);
    EXPECT_NE(page.find("   * - slave\n     - rising\n     - not measured"), std::string::npos) << page;
}

// a resolution time past the fit's window is marked outside the model's range
TEST(Datasheet, OutsideTheFitsWindow)
{
    auto input = flip_flop();
    input.slave = std::array<views::LoopEdge, 2>{};
    (*input.slave)[fit::rising].tau = 50e-12;
    (*input.slave)[fit::falling].tau = 60e-12;
    std::string page = views::datasheet_text(input);
    EXPECT_NE(page.find("outside the model's range"), std::string::npos) << page;
}

// the plots: every table of the copy of dfxtp_1 drawn, and a plot without points, a missing cell or a gnuplot that
// cannot start each fail
TEST(Plot, TablesAndFaults)
{
    auto library = liberty::read(SETTLE_SOURCE_DIR "/tests/cases/verilog/sky130_fd_sc_hd__dfxtp_1.lib");
    std::string folder = support::temp_path("plots");
    auto figures = views::plot_tables(library, "sky130_fd_sc_hd__dfxtp_1", folder, "a test");
    EXPECT_EQ(figures.size(), 10u);
    for (const auto& figure : figures)
        EXPECT_GT(std::filesystem::file_size(folder + "/" + figure), 1000u) << figure;

    EXPECT_NE(support::error_of<views::Error>([&] { views::plot_fit({}, folder, "empty", "a test"); }), "");
    EXPECT_NE(support::error_of<views::Error>(
                  [&] { views::plot_tables(library, "sky130_fd_sc_hd__nokit_1", folder, "a test"); }),
              "");
    EXPECT_NE(support::error_of<views::Error>(
                  [&] { views::plot_tables(library, "sky130_fd_sc_hd__dfxtp_1", folder, "a test", "no_gnuplot_here"); }),
              "");
    std::filesystem::remove_all(folder);
}

// a slave loop that was measured but misses a check lends no figure: the page names the misses and gives no
// number where the slave is needed
TEST(Datasheet, SlaveLoopThatMissesGivesNoNumber)
{
    auto input = flip_flop();
    input.slave_misses = "the load check and the repeat";
    std::string page = views::datasheet_text(input);
    EXPECT_NE(page.find("misses the load check and the repeat, so none of its figures is used"), std::string::npos)
        << page;
    EXPECT_NE(page.find("needs the slave loop, which misses its checks"), std::string::npos);
    EXPECT_EQ(page.find("needs the slave loop, not measured"), std::string::npos);
}
