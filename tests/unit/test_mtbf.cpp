#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <string>

#include "fit/metastability.hpp"
#include "fit/mtbf.hpp"

using namespace settle::fit;

namespace {

std::string error_of(const std::function<void()>& body)
{
    try {
        body();
    } catch (const Error& e) {
        return e.what();
    }
    return "";
}

}

// Worked out step by step: 200 MHz at 30% duty, so t_h = 1.5 ns and the clock period 5 ns; data at 20 MHz; tau 72 ps
// of the master and 50 ps of the slave, T0 27 ps, one stage that allows t_r = 2 ns.
// exponent = 1.5 / 0.072 + 0.5 / 0.050 = 20.8333 + 10 = 30.8333; exp = 2.4589e13;
// MTBF = 2.4589e13 / (27e-12 * 2e8 * 2e7) = 2.4589e13 / 1.08e5 = 2.2768e8 s.
TEST(Mtbf, OneStageByHand)
{
    Clocking clocking{200e6, 0.3, 20e6};
    double exponent = 1.5e-9 / 72e-12 + 0.5e-9 / 50e-12;
    double hand = std::exp(exponent) / (27e-12 * 200e6 * 20e6);
    EXPECT_NEAR(hand, 2.2768e8, 0.0001e8);
    double value = mtbf(2e-9, 1, clocking, 72e-12, 50e-12, 27e-12);
    EXPECT_NEAR(value / hand, 1, 1e-12);

    // the taus in the other order give another figure: the slave's 72 ps over 0.5 ns, the master's 50 ps over
    // 1.5 ns, exponent 6.9444 + 30 = 36.9444, larger by a factor of exp(6.11) = 451
    double swapped = mtbf(2e-9, 1, clocking, 50e-12, 72e-12, 27e-12);
    EXPECT_NEAR(std::log(swapped / value), 36.9444 - 30.8333, 1e-3);

    // high and low time swapped (70% duty) move 2 ns of the 2 ns to the master: 2 / 0.072 = 27.7778
    double low_first = mtbf(2e-9, 1, Clocking{200e6, 0.7, 20e6}, 72e-12, 50e-12, 27e-12);
    EXPECT_NEAR(std::log(low_first / value), 27.7778 - 30.8333, 1e-3);

    // a factor of 2 in the figure is ln 2 = 0.69 in the exponent, and ln 10 in place of ln moves it by a factor
    // of 10^30.8 against e^30.8; both lie far outside the tolerance above
    EXPECT_GT(std::fabs(std::log(2 * value / hand)), 0.5);
}

// two and three stages add the exponent of each stage
TEST(Mtbf, StagesAddTheirExponents)
{
    Clocking clocking{200e6, 0.3, 20e6};
    double one = mtbf(2e-9, 1, clocking, 72e-12, 50e-12, 27e-12);
    double two = mtbf(2e-9, 2, clocking, 72e-12, 50e-12, 27e-12);
    double three = mtbf(2e-9, 3, clocking, 72e-12, 50e-12, 27e-12);
    EXPECT_NEAR(std::log(two / one), 30.8333, 1e-3);
    EXPECT_NEAR(std::log(three / two), 30.8333, 1e-3);
}

// a high time longer than the whole resolution time leaves the slave out; just below it, the slave takes the rest
TEST(Mtbf, HighTimeAgainstTheResolutionTime)
{
    EXPECT_NEAR(stage_exponent(1e-9, 1.2e-9, 72e-12, 50e-12), 1e-9 / 72e-12, 1e-9);
    EXPECT_NEAR(stage_exponent(1e-9, 1e-9, 72e-12, 50e-12), 1e-9 / 72e-12, 1e-9);
    double below = stage_exponent(1e-9, 0.99e-9, 72e-12, 50e-12);
    EXPECT_NEAR(below, 0.99e-9 / 72e-12 + 0.01e-9 / 50e-12, 1e-9);
    EXPECT_GT(below, stage_exponent(1e-9, 1e-9, 72e-12, 50e-12));
}

// a rate that is zero or negative, a duty cycle outside 0 to 100%, and a T0, tau or stage count out of range each
// fail with a message
TEST(Mtbf, FaultyInputsFail)
{
    EXPECT_NE(error_of([] { high_time({0, 0.5, 1e6}); }).find("clock rate"), std::string::npos);
    EXPECT_NE(error_of([] { high_time({1e8, 0.5, -1e6}); }).find("data rate"), std::string::npos);
    EXPECT_NE(error_of([] { high_time({1e8, 0, 1e6}); }).find("duty cycle"), std::string::npos);
    EXPECT_NE(error_of([] { high_time({1e8, 1.0, 1e6}); }).find("duty cycle"), std::string::npos);
    EXPECT_NE(error_of([] { high_time({1e8, 1.2, 1e6}); }).find("duty cycle"), std::string::npos);
    EXPECT_NE(error_of([] { mtbf(1e-9, 1, {1e8, 0.5, 1e7}, 72e-12, 50e-12, 0); }).find("T0"), std::string::npos);
    EXPECT_NE(error_of([] { mtbf(1e-9, 0, {1e8, 0.5, 1e7}, 72e-12, 50e-12, 1e-11); }).find("stages"), std::string::npos);
    EXPECT_NE(error_of([] { mtbf(1e-9, 1, {1e8, 0.5, 1e7}, -72e-12, 50e-12, 1e-11); }).find("tau"), std::string::npos);
    EXPECT_NE(error_of([] { mtbf(-1e-9, 1, {1e8, 0.5, 1e7}, 72e-12, 50e-12, 1e-11); }).find("resolution"),
              std::string::npos);
    EXPECT_NE(error_of([] { mtbf(1e-9, 1, {1e8, 0.5, 1e7}, 72e-12, std::nan(""), 1e-11); }), "");
}
