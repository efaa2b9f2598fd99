#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "measure/arcs.hpp"
#include "measure/bench.hpp"
#include "measure/points.hpp"
#include "measure/sessions.hpp"
#include "netlist/netlist.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"
#include "support.hpp"

using namespace settle;

// settle's deck and a fixed deck written apart from it time the same clock edges of dfxtp_1 at one point
TEST(SecondSimulation, ClockToQAgreesWithHandDeck)
{
    const char* pdk = std::getenv("PDK_ROOT");
    ASSERT_TRUE(pdk && *pdk) << "PDK_ROOT is not set";
    std::string netlist = SETTLE_SOURCE_DIR "/tests/fixtures/extracted/sky130_fd_sc_hd__dfxtp_1.spice";
    auto root = std::filesystem::temp_directory_path() / "settle_second_simulation";
    std::filesystem::remove_all(root);

    // the hand deck
    std::ifstream in(SETTLE_SOURCE_DIR "/tests/cases/spice/dfxtp_1_clk_to_q.sp");
    ASSERT_TRUE(in);
    std::ostringstream text;
    text << in.rdbuf();
    spice::PoolOptions pool;
    pool.run_root = (root / "hand").string();
    pool.workers = 1;
    pool.spiceinit = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n";
    auto hand = spice::run({{"hand", spice::fill(text.str(), {{"PDK_ROOT", pdk}, {"NETLIST", netlist}}, "hand deck")}},
                           pool)
                    .front()
                    .results;

    // settle's deck
    auto f = support::flip_flop();
    measure::Bench bench;
    bench.cell = f.cell;
    bench.netlist = netlist;
    bench.ports = {"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"};
    bench.inputs = f.inputs;
    bench.outputs = f.outputs;
    bench.power = f.power;
    bench.ground = f.ground;
    bench.models = measure::kit_models("sky130hd", "tt");
    bench.corner = measure::parse_corner("tt_025C_1v80");
    bench.pool = pool;
    bench.pool.run_root = (root / "settle").string();
    auto cells = netlist::read(netlist);
    measure::open_sessions(bench, cells.cell(f.cell), f);
    auto point = measure::point_of(measure::delay_arcs(f).front().stimuli.front(), measure::Point::Kind::delay, "CLK",
                                   "Q", 53.1329e-12, 23.5923e-15);
    auto ours = measure::run_points(bench, {point}, "point").front();

    // rise and fall differ by more than 10 % here, so 1 % catches a swapped edge
    EXPECT_GT(std::fabs(hand.get("cell_rise") - hand.get("cell_fall")), 0.1 * hand.get("cell_fall"));
    EXPECT_NEAR(ours.cell_rise, hand.get("cell_rise"), 0.01 * hand.get("cell_rise"));
    EXPECT_NEAR(ours.cell_fall, hand.get("cell_fall"), 0.01 * hand.get("cell_fall"));
    EXPECT_NEAR(ours.rise_transition, hand.get("rise_transition"), 0.01 * hand.get("rise_transition"));
    EXPECT_NEAR(ours.fall_transition, hand.get("fall_transition"), 0.01 * hand.get("fall_transition"));
    std::cout << "hand deck: rise " << hand.get("cell_rise") * 1e12 << " ps, fall " << hand.get("cell_fall") * 1e12
              << " ps; settle: rise " << ours.cell_rise * 1e12 << " ps, fall " << ours.cell_fall * 1e12 << " ps\n";
}
