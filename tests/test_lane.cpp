#include <cmath>
#include "lane/deck.h"
#include "lane/lane_run.h"
#include "lane/spice.h"
#include "lane/stimulus.h"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <unistd.h>

#include <gtest/gtest.h>

static std::string scratch_file(const std::string& name, const std::string& text) {
    std::string path = "/tmp/test_lane_" + std::to_string(getpid()) + "_" + name;
    std::ofstream out(path);
    out << text;
    return path;
}

// PARALLEL DEVICES
TEST(lane, merge_known_answer) {
    std::string netlist =
            "* cells\n.subckt dac o b vb vss m=1\n"
            "Nsw o b s0 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)}\n"
            "Nu0 s0 vb d0 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 0\n"
            "Nu1 s1 vb d1 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 1\n"
            "Rd0 d0 vss 24k\n"
            "Nu2 s1 vb d1 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 1\n"
            "Nu3 s2 vb d2 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)}\n"
            "Nu4 s2 vb d2 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)}\n"
            "Nu5 s2 vb d2 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)}\n"
            "Nu6 s2 vb d2 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)}\n"
            ".ends dac\n";
    std::string merged = lane::merge_parallel_devices(netlist);
    std::string expected =
            "* cells\n.subckt dac o b vb vss m=1\n"
            "Nsw o b s0 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)}\n"
            "Nu0 s0 vb d0 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 0\n"
            "Nu1 s1 vb d1 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} m=2\n"
            "Rd0 d0 vss 24k\n"
            "Nu3 s2 vb d2 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} m=4\n"
            ".ends dac\n";
    ASSERT_EQ(merged, expected) << "bits of 1, 2 and 4 units, the switch and resistor kept";
}

TEST(lane, merge_keeps_unequal_devices) {
    std::string a = "Na x g s vss nmos_lvt l=20n nfin=2\n", b = "Nb x g s vss nmos_lvt l=20n nfin=3\n";
    std::string c = "Nc x g t vss nmos_lvt l=20n nfin=2\n";
    for (int order = 0; order < 2; ++order) {
        std::string body = order ? b + a + c : a + c + b;
        std::string netlist = ".subckt one x g s t vss\n" + body + ".ends\n";
        ASSERT_EQ(lane::merge_parallel_devices(netlist), netlist) << "another nfin or node, order " << order;
    }
    std::string own = ".subckt one x g s vss\nNa x g s vss nmos_lvt nfin=2 m=2\nNb x g s vss nmos_lvt nfin=2 m=2\n.ends\n";
    ASSERT_EQ(lane::merge_parallel_devices(own), own) << "a multiplier of its own";
    std::string cut = ".subckt one x g s vss\nNa x g s vss nmos_lvt nfin=2\n+ l=20n\nNb x g s vss nmos_lvt nfin=2\n.ends\n";
    ASSERT_EQ(lane::merge_parallel_devices(cut), cut) << "a continued line";
    std::string two = ".subckt p x g s vss\nNa x g s vss nmos_lvt nfin=2\n.ends\n"
                      ".subckt q x g s vss\nNa x g s vss nmos_lvt nfin=2\n.ends\n";
    ASSERT_EQ(lane::merge_parallel_devices(two), two) << "devices of two subcircuits";
    std::string top = "Na x g s 0 nmos_lvt nfin=2\nNb x g s 0 nmos_lvt nfin=2\n";
    ASSERT_EQ(lane::merge_parallel_devices(top), top) << "devices outside a subcircuit";
}

TEST(lane, merge_bad_netlists) {
    ASSERT_ANY_THROW(lane::merge_parallel_devices(".subckt p x\nNa x x x x nmos_lvt nfin=1\n")) << "left open";
    ASSERT_ANY_THROW(lane::merge_parallel_devices("Na x x x x nmos_lvt nfin=1\n.ends\n")) << "stray .ends";
    ASSERT_ANY_THROW(lane::merge_parallel_devices(".subckt p x\n.subckt q y\n.ends\n.ends\n")) << "nested";
}

// TEMPERATURE WALK
TEST(lane, deck_temperature_from_header) {
    std::string hot = scratch_file("header_hot.spice", "* ff_hot_low\n.param vdd=0.665\n.temp 85\n");
    ASSERT_NEAR(lane::deck_temperature("* deck\n.include " + hot + "\nR1 a 0 1k\n"), 85, 1e-12)
            << "85 C from the header";
    ASSERT_NEAR(lane::deck_temperature("* deck\n.temp -5\n.include /tmp/test_lane_no_such_file\n"), -5, 1e-12)
            << "-5 C in the deck itself, ahead of any include";
    std::string bare = scratch_file("header_bare.spice", "* tt\n.param vdd=0.7\n");
    ASSERT_ANY_THROW(lane::deck_temperature("* deck\n.include " + bare + "\n")) << "no .temp line";
    ASSERT_ANY_THROW(lane::deck_temperature("* deck\n.include /tmp/test_lane_no_such_file\n")) << "missing include";
    ASSERT_ANY_THROW(lane::deck_temperature("* deck\n.temp hot\n")) << "garbled .temp";
    std::remove(hot.c_str());
    std::remove(bare.c_str());
}

TEST(lane, temperature_walk_deck) {
    std::string deck = "* lane\nR1 a 0 1k\n.control\ntran 1p 1n\necho ANALYSIS DONE\n.endc\n.end\n";
    std::string hot = lane::temperature_walk(deck, 25, 85, "w.txt");
    ASSERT_TRUE(hot.find("R1 a 0 1k\n.control\ndc temp 25 85 5\n") != std::string::npos) << "rising walk in 5 C steps";
    ASSERT_TRUE(hot.find("tran") == std::string::npos) << "the deck's own analysis is left out";
    ASSERT_TRUE(hot.find("wrdata w.txt all\n") != std::string::npos) << "every vector written";
    std::string cold = lane::temperature_walk(deck, 25, -5, "w.txt");
    ASSERT_TRUE(cold.find("dc temp 25 -5 -5\n") != std::string::npos) << "falling walk";
    std::string from_cold = lane::temperature_walk(deck, -5, 85, "w.txt");
    ASSERT_TRUE(from_cold.find("dc temp -5 85 5\n") != std::string::npos) << "walk from -5 C";
    std::string odd = lane::temperature_walk(deck, 25, 27, "w.txt");
    ASSERT_TRUE(odd.find("dc temp 25 27 2\n") != std::string::npos) << "one short step";
    ASSERT_ANY_THROW(lane::temperature_walk(deck, 25, 25, "w.txt")) << "nowhere to walk";
    ASSERT_ANY_THROW(lane::temperature_walk("* lane\nR1 a 0 1k\n.end\n", 25, 85, "w.txt")) << "no control block";
}

TEST(lane, walk_end_takes_last_point) {
    // ngspice repeats the sweep column before each group of vectors.
    std::string rising = scratch_file("walk_rising.txt",
                                      " temp-sweep  c0  xlane.vbn_cs  temp-sweep  vsup#branch  n.xlane.xbias.ncs_tail#di\n"
                                      "25  0.665  0.350  25  -3.0e-02  0.1\n"
                                      "55  0.665  0.343  55  -3.1e-02  0.2\n"
                                      "85  0.665  0.336  85  -3.2e-02  0.3\n");
    auto nodes = lane::walk_end(rising, 85);
    ASSERT_TRUE(nodes.size() == 2) << "two node voltages, got " + std::to_string(nodes.size());
    ASSERT_NEAR(nodes.at("xlane.vbn_cs"), 0.336, 1e-12) << "last point, not the first";
    std::string falling = scratch_file("walk_falling.txt", " temp-sweep  xlane.vbn_cs\n25  0.336\n10  0.343\n-5  0.350\n");
    ASSERT_NEAR(lane::walk_end(falling, -5).at("xlane.vbn_cs"), 0.350, 1e-12) << "last point of a falling walk";
    ASSERT_NEAR(lane::walk_end(rising, 25).at("xlane.vbn_cs"), 0.350, 1e-12)
            << "first row when it holds the temperature";
    ASSERT_ANY_THROW(lane::walk_end(rising, 65)) << "walk never at the corner";
    std::string branches = scratch_file("walk_branches.txt", " temp-sweep  vsup#branch\n25  1e-3\n85  1e-3\n");
    ASSERT_ANY_THROW(lane::walk_end(branches, 85)) << "no node voltage";
    std::string broken = scratch_file("walk_nan.txt", " temp-sweep  xlane.vbn_cs\n25  0.35\n85  nan\n");
    ASSERT_ANY_THROW(lane::walk_end(broken, 85)) << "NaN at the end";
    ASSERT_ANY_THROW(lane::walk_end("/tmp/test_lane_no_such_walk.txt", 85)) << "missing walk";
    for (const auto& path : {rising, falling, branches, broken}) std::remove(path.c_str());
}

TEST(lane, shunts_replaced_on_option_lines) {
    std::string deck = "* lane\n.option klu rshunt=1e10 itl4=100\n.option cshunt=1e-17\nRrshunt=1 a 0 1k\n.control\n";
    ASSERT_TRUE(lane::with_shunts(deck, 1e8) ==
                "* lane\n.option klu rshunt=1e+08 itl4=100\n.option cshunt=1e-17\nRrshunt=1 a 0 1k\n.control\n")
            << "rshunt changed on the option line only";
    ASSERT_TRUE(lane::with_shunts("* lane\n.option rshunt=1e12\n", 1e8) == "* lane\n.option rshunt=1e+08\n")
            << "rshunt at the end of its line";
    ASSERT_ANY_THROW(lane::with_shunts("* lane\n.option klu\n.control\n", 1e8)) << "no rshunt";
}

TEST(lane, divider_reset_state_lines) {
    ASSERT_TRUE(lane::divider_reset_state("Xdivider", 0.7) ==
                "* RESET STATE\n"
                ".ic v(ck8)=0\n.ic v(ck4)=0.7000\n"
                ".ic v(xdivider.t4b)=0\n.ic v(xdivider.t4a)=0\n"
                ".ic v(xdivider.r1)=0\n.ic v(xdivider.r2)=0.7000\n.ic v(xdivider.r3)=0.7000\n"
                ".ic v(xdivider.r4)=0.7000\n.ic v(xdivider.r4b)=0\n.ic v(xdivider.ck2b)=0\n"
                ".ic v(clk_2g)=0\n")
            << "ck8 low, ck4 high, clk_2g low and both ring slaves high";
    ASSERT_TRUE(lane::divider_reset_state("Xdiv", 0.735).find(".ic v(xdiv.r4)=0.7350\n") != std::string::npos)
            << "instance name and supply followed";
    ASSERT_ANY_THROW(lane::divider_reset_state("", 0.7)) << "no instance";
    ASSERT_ANY_THROW(lane::divider_reset_state("Xdivider ck8", 0.7)) << "garbled instance";
    ASSERT_ANY_THROW(lane::divider_reset_state("Xdivider", 0.0)) << "no supply";
    ASSERT_ANY_THROW(lane::divider_reset_state("Xdivider", NAN)) << "supply not a number";
}

TEST(lane, log_lines_that_fail) {
    ASSERT_TRUE(lane::log_line_fails("Warning : IC on non-existent node - nosuch, ignored")) << "hold dropped";
    ASSERT_TRUE(lane::log_line_fails("Error: The operating point could not be simulated successfully.")) << "error";
    ASSERT_TRUE(lane::log_line_fails("tran simulation(s) aborted")) << "abort";
    ASSERT_TRUE(lane::log_line_fails("doAnalyses: Timestep too small; time = 2.78e-09")) << "collapsed step";
    ASSERT_TRUE(lane::log_line_fails("Warning: r1 a 0 is not a valid resistor instance line, ignored")) << "dropped line";
    ASSERT_FALSE(lane::log_line_fails("Note: Dynamic gmin stepping completed")) << "ordinary note";
    ASSERT_FALSE(lane::log_line_fails("Warning : Nodeset on non-existent node - nosuch, ignored")) << "walk nodeset";
    ASSERT_FALSE(lane::log_line_fails("Warning: singular matrix:  check node xdivider.xl4.n_4_25")) << "stepping warning";
    ASSERT_FALSE(lane::log_line_fails("")) << "blank line";
}

TEST(lane, nodesets_ahead_of_control) {
    std::string deck = "* lane\nR1 a 0 1k\n.control\nop\n.endc\n.end\n";
    std::string seeded = lane::with_nodesets(deck, {{"xlane.vbn_cs", 0.336}, {"a", 0.5}});
    ASSERT_TRUE(seeded == "* lane\nR1 a 0 1k\n.nodeset v(a)=5.000000000e-01\n"
                          ".nodeset v(xlane.vbn_cs)=3.360000000e-01\n.control\nop\n.endc\n.end\n")
            << "nodesets between circuit and control block";
    ASSERT_ANY_THROW(lane::with_nodesets("* lane\nR1 a 0 1k\n.end\n", {{"a", 0.5}})) << "no control block";
}

TEST(lane, transient_op_off_first_in_control) {
    std::string deck = "* lane\nR1 a 0 1k\n.control\nop\n.endc\n.end\n";
    ASSERT_TRUE(lane::without_transient_op(deck) == "* lane\nR1 a 0 1k\n.control\noptran 1 1 1 0 1e-6 0\nop\n.endc\n.end\n")
            << "optran ahead of the first analysis";
    ASSERT_ANY_THROW(lane::without_transient_op("* lane\nR1 a 0 1k\n.end\n")) << "no control block";
}

// NRZ LEGS
TEST(lane, leg_levels_and_edges) {
    auto corners = lane::nrz_leg({1, 0, 0, 1}, 100e-12, 62.5e-12, 15e-12, 0.35, 0.15, 1);
    // hold, rise into the first 1, fall at the 1-0 boundary, rise at 0-1
    ASSERT_TRUE(corners.size() == 7) << "corner count " + std::to_string(corners.size());
    ASSERT_NEAR(corners[0].second, 0.35, 1e-12) << "common mode before start";
    ASSERT_NEAR(corners[1].first, 92.5e-12, 1e-15) << "first edge begins half an edge early";
    ASSERT_NEAR(corners[2].first, 107.5e-12, 1e-15) << "first edge ends half an edge late";
    ASSERT_NEAR(corners[2].second, 0.50, 1e-12) << "one on the P leg";
    ASSERT_NEAR(corners[3].first, 162.5e-12 - 7.5e-12, 1e-15) << "falling edge at the second boundary";
    ASSERT_NEAR(corners[4].second, 0.20, 1e-12) << "zero on the P leg";
    ASSERT_NEAR(corners[5].first, 287.5e-12 - 7.5e-12, 1e-15) << "rising edge at the fourth boundary";
}

TEST(lane, leg_sign_mirrors) {
    auto p = lane::nrz_leg({1, 0}, 50e-12, 62.5e-12, 15e-12, 0.35, 0.15, 1);
    auto n = lane::nrz_leg({1, 0}, 50e-12, 62.5e-12, 15e-12, 0.35, 0.15, -1);
    ASSERT_TRUE(p.size() == n.size()) << "same corners";
    for (size_t i = 0; i < p.size(); ++i) {
        ASSERT_NEAR(p[i].first, n[i].first, 1e-18) << "same times";
        ASSERT_NEAR(p[i].second + n[i].second, 0.70, 1e-12) << "legs mirror about the common mode";
    }
}

TEST(lane, leg_idle_level) {
    // Idling at a zero puts the operating point at the zeros' level, so a leading zero adds no edge.
    auto p = lane::nrz_leg({0, 1}, 50e-12, 62.5e-12, 15e-12, 0.35, 0.15, 1, 0);
    ASSERT_TRUE(p.size() == 3) << "no edge into a leading zero, corners " + std::to_string(p.size());
    ASSERT_NEAR(p[0].second, 0.20, 1e-12) << "P leg idles at a zero";
    ASSERT_NEAR(p[1].first, 112.5e-12 - 7.5e-12, 1e-15) << "rising edge at the second boundary";
    auto n = lane::nrz_leg({0, 1}, 50e-12, 62.5e-12, 15e-12, 0.35, 0.15, -1, 1);
    ASSERT_NEAR(n[0].second, 0.20, 1e-12) << "N leg idles at a one";
    ASSERT_TRUE(n.size() == 5) << "edges into the zero and back into the one";
    ASSERT_NEAR(n[1].first, 50e-12 - 7.5e-12, 1e-15) << "edge at the first boundary";
    ASSERT_ANY_THROW(lane::nrz_leg({1}, 50e-12, 62.5e-12, 15e-12, 0.35, 0.15, 1, 2)) << "idle 2";
}

TEST(lane, leg_bad_input) {
    ASSERT_ANY_THROW(lane::nrz_leg({}, 50e-12, 62.5e-12, 15e-12, 0.35, 0.15, 1)) << "no bits";
    ASSERT_ANY_THROW(lane::nrz_leg({1, 2}, 50e-12, 62.5e-12, 15e-12, 0.35, 0.15, 1)) << "bit 2";
    ASSERT_ANY_THROW(lane::nrz_leg({1}, 5e-12, 62.5e-12, 15e-12, 0.35, 0.15, 1)) << "start before edge";
    ASSERT_ANY_THROW(lane::nrz_leg({1}, 50e-12, 62.5e-12, 70e-12, 0.35, 0.15, 1)) << "edge longer than ui";
    ASSERT_ANY_THROW(lane::nrz_leg({1}, 50e-12, 62.5e-12, 15e-12, 0.35, 0.15, 0)) << "sign 0";
}

TEST(lane, pwl_text_format) {
    std::string text = lane::pwl_text({{0.0, 0.35}, {1e-12, 0.5}});
    ASSERT_TRUE(text == "PWL( 0.000000e+00 0.350000 1.000000e-12 0.500000 )") << text;
}

TEST(lane, pwl_function_format) {
    std::string text = lane::pwl_function({{0.0, 0.35}, {1e-12, 0.5}});
    ASSERT_TRUE(text == "V = pwl(time, 0.000000e+00, 0.350000, 1.000000e-12, 0.500000)") << text;
    ASSERT_ANY_THROW(lane::pwl_function({})) << "no corners";
}

// INTERPOLATOR DECODE
static int ones(const lane::PiLines& lines) {
    int count = 0;
    for (int j = 0; j < 16; ++j) count += lines.units[j];
    return count;
}

TEST(lane, pi_decode_quadrants) {
    ASSERT_TRUE(ones(lane::pi_decode(0)) == 0 && !lane::pi_decode(0).sign_i && !lane::pi_decode(0).sign_q)
            << "code 0 is all I, positive";
    ASSERT_TRUE(ones(lane::pi_decode(16)) == 16 && lane::pi_decode(16).sign_i) << "code 16 is all Q, I inverted";
    ASSERT_TRUE(ones(lane::pi_decode(32)) == 0 && lane::pi_decode(32).sign_q) << "code 32 is all -I";
    ASSERT_TRUE(ones(lane::pi_decode(48)) == 16 && !lane::pi_decode(48).sign_i && lane::pi_decode(48).sign_q)
            << "code 48 is all -Q";
    ASSERT_TRUE(ones(lane::pi_decode(5)) == 5) << "code 5 has five Q units";
    ASSERT_TRUE(ones(lane::pi_decode(21)) == 11) << "code 21 has eleven Q units";
}

TEST(lane, pi_decode_one_line_a_step) {
    for (int code = 0; code < 64; ++code) {
        auto now = lane::pi_decode(code);
        auto next = lane::pi_decode((code + 1) % 64);
        int unit_changes = 0;
        for (int j = 0; j < 16; ++j) unit_changes += now.units[j] != next.units[j];
        ASSERT_TRUE(unit_changes == 1) << "one unit line from code " + std::to_string(code);
        int q_weight = ones(next), i_weight = 16 - q_weight;
        if (now.sign_i != next.sign_i) {
            ASSERT_TRUE(i_weight == 0) << "I polarity moves at zero weight";
        }
        if (now.sign_q != next.sign_q) {
            ASSERT_TRUE(q_weight == 0) << "Q polarity moves at zero weight";
        }
    }
}

TEST(lane, pi_decode_range) {
    ASSERT_ANY_THROW(lane::pi_decode(-1)) << "code -1";
    ASSERT_ANY_THROW(lane::pi_decode(64)) << "code 64";
}

// LANE RUN
TEST(lane, mean_instant_takes_the_lead_off) {
    double got = lane::mean_instant({50e-12, 175e-12, 300e-12}, 5e-12, 125e-12);
    ASSERT_NEAR(got, 45e-12, 1e-18) << "crossings at 50 ps less a 5 ps lead";
    ASSERT_NEAR(lane::mean_instant({50e-12}, -5e-12, 125e-12), 55e-12, 1e-18) << "a negative lead adds";
}

TEST(lane, mean_instant_across_the_period) {
    double got = lane::mean_instant({124e-12, 126e-12, 249e-12, 251e-12}, 0, 125e-12);
    double distance = std::fabs(std::remainder(got, 125e-12));
    ASSERT_NEAR(distance, 0, 1e-15) << "crossings either side of the period average to 0";
    ASSERT_TRUE(got >= 0 && got < 125e-12) << "inside one period";
}

TEST(lane, mean_instant_rejects_bad_input) {
    ASSERT_ANY_THROW(lane::mean_instant({}, 0, 125e-12)) << "no crossing";
    ASSERT_ANY_THROW(lane::mean_instant({0, 62.5e-12}, 0, 125e-12)) << "crossings half a period apart";
    ASSERT_ANY_THROW(lane::mean_instant({1e-12}, 0, 0)) << "zero period";
}

TEST(lane, lane_stimulus_layout) {
    lane::LaneStimulus stimulus = lane::lane_stimulus();
    ASSERT_TRUE(stimulus.bits.size() == 184) << "184 driven bits, got " + std::to_string(stimulus.bits.size());
    ASSERT_NEAR(stimulus.start, 125e-12, 1e-18) << "first driven edge after two held bits";
    ASSERT_TRUE(stimulus.compare_first == 14 && stimulus.compare_count == 127) << "compared window";
    int ones = 0;
    for (int k = 0; k < 127; ++k) ones += stimulus.bits[stimulus.compare_first + k];
    ASSERT_TRUE(ones == 64) << "a PRBS7 period holds 64 ones";
}

TEST(lane, stimulus_text_lines) {
    lane::LaneStimulus stimulus;
    stimulus.bits = {1, 0, 1};
    stimulus.start = 125e-12;
    stimulus.compare_first = 1;
    stimulus.compare_count = 2;
    stimulus.period = 3;
    std::string text = lane::stimulus_text(stimulus);
    ASSERT_TRUE(text.find("ui_ps 62.5000\n") != std::string::npos) << "ui";
    ASSERT_TRUE(text.find("start_ps 125.0000\n") != std::string::npos) << "start";
    ASSERT_TRUE(text.find("bits 1 0 1\n") != std::string::npos) << "bits in order";
    ASSERT_TRUE(text.find("compare_first 1\ncompare_count 2\n") != std::string::npos) << "window";
}
