#include <cmath>
#include "check.h"
#include "lane/lane_run.h"
#include "lane/spice.h"
#include "lane/stimulus.h"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <unistd.h>

static std::string scratch_file(const std::string& name, const std::string& text) {
    std::string path = "/tmp/test_lane_" + std::to_string(getpid()) + "_" + name;
    std::ofstream out(path);
    out << text;
    return path;
}

// TEMPERATURE WALK
CHECK_CASE(deck_temperature_from_header) {
    std::string hot = scratch_file("header_hot.spice", "* ff_hot_low\n.param vdd=0.665\n.temp 85\n");
    check::near(lane::deck_temperature("* deck\n.include " + hot + "\nR1 a 0 1k\n"), 85, 1e-12, "85 C from the header");
    check::near(lane::deck_temperature("* deck\n.temp -5\n.include /tmp/test_lane_no_such_file\n"), -5, 1e-12,
                "-5 C in the deck itself, ahead of any include");
    std::string bare = scratch_file("header_bare.spice", "* tt\n.param vdd=0.7\n");
    check::throws([&] { lane::deck_temperature("* deck\n.include " + bare + "\n"); }, "no .temp line");
    check::throws([] { lane::deck_temperature("* deck\n.include /tmp/test_lane_no_such_file\n"); }, "missing include");
    check::throws([] { lane::deck_temperature("* deck\n.temp hot\n"); }, "garbled .temp");
    std::remove(hot.c_str());
    std::remove(bare.c_str());
}

CHECK_CASE(temperature_walk_deck) {
    std::string deck = "* lane\nR1 a 0 1k\n.control\ntran 1p 1n\necho ANALYSIS DONE\n.endc\n.end\n";
    std::string hot = lane::temperature_walk(deck, 25, 85, "w.txt");
    check::require(hot.find("R1 a 0 1k\n.control\ndc temp 25 85 5\n") != std::string::npos, "rising walk in 5 C steps");
    check::require(hot.find("tran") == std::string::npos, "the deck's own analysis is left out");
    check::require(hot.find("wrdata w.txt all\n") != std::string::npos, "every vector written");
    std::string cold = lane::temperature_walk(deck, 25, -5, "w.txt");
    check::require(cold.find("dc temp 25 -5 -5\n") != std::string::npos, "falling walk");
    std::string from_cold = lane::temperature_walk(deck, -5, 85, "w.txt");
    check::require(from_cold.find("dc temp -5 85 5\n") != std::string::npos, "walk from -5 C");
    std::string odd = lane::temperature_walk(deck, 25, 27, "w.txt");
    check::require(odd.find("dc temp 25 27 2\n") != std::string::npos, "one short step");
    check::throws([&] { lane::temperature_walk(deck, 25, 25, "w.txt"); }, "nowhere to walk");
    check::throws([] { lane::temperature_walk("* lane\nR1 a 0 1k\n.end\n", 25, 85, "w.txt"); }, "no control block");
}

CHECK_CASE(walk_end_takes_last_point) {
    // ngspice repeats the sweep column before each group of vectors.
    std::string rising = scratch_file("walk_rising.txt",
                                      " temp-sweep  c0  xlane.vbn_cs  temp-sweep  vsup#branch  n.xlane.xbias.ncs_tail#di\n"
                                      "25  0.665  0.350  25  -3.0e-02  0.1\n"
                                      "55  0.665  0.343  55  -3.1e-02  0.2\n"
                                      "85  0.665  0.336  85  -3.2e-02  0.3\n");
    auto nodes = lane::walk_end(rising, 85);
    check::require(nodes.size() == 2, "two node voltages, got " + std::to_string(nodes.size()));
    check::near(nodes.at("xlane.vbn_cs"), 0.336, 1e-12, "last point, not the first");
    std::string falling = scratch_file("walk_falling.txt", " temp-sweep  xlane.vbn_cs\n25  0.336\n10  0.343\n-5  0.350\n");
    check::near(lane::walk_end(falling, -5).at("xlane.vbn_cs"), 0.350, 1e-12, "last point of a falling walk");
    check::near(lane::walk_end(rising, 25).at("xlane.vbn_cs"), 0.350, 1e-12, "first row when it holds the temperature");
    check::throws([&] { lane::walk_end(rising, 65); }, "walk never at the corner");
    std::string branches = scratch_file("walk_branches.txt", " temp-sweep  vsup#branch\n25  1e-3\n85  1e-3\n");
    check::throws([&] { lane::walk_end(branches, 85); }, "no node voltage");
    std::string broken = scratch_file("walk_nan.txt", " temp-sweep  xlane.vbn_cs\n25  0.35\n85  nan\n");
    check::throws([&] { lane::walk_end(broken, 85); }, "NaN at the end");
    check::throws([] { lane::walk_end("/tmp/test_lane_no_such_walk.txt", 85); }, "missing walk");
    for (const auto& path : {rising, falling, branches, broken}) std::remove(path.c_str());
}

CHECK_CASE(shunts_replaced_on_option_lines) {
    std::string deck = "* lane\n.option klu rshunt=1e10 itl4=100\n.option cshunt=1e-17\nRrshunt=1 a 0 1k\n.control\n";
    check::require(lane::with_shunts(deck, 1e8) ==
                       "* lane\n.option klu rshunt=1e+08 itl4=100\n.option cshunt=1e-17\nRrshunt=1 a 0 1k\n.control\n",
                   "rshunt changed on the option line only");
    check::require(lane::with_shunts("* lane\n.option rshunt=1e12\n", 1e8) == "* lane\n.option rshunt=1e+08\n",
                   "rshunt at the end of its line");
    check::throws([] { lane::with_shunts("* lane\n.option klu\n.control\n", 1e8); }, "no rshunt");
}

CHECK_CASE(nodesets_ahead_of_control) {
    std::string deck = "* lane\nR1 a 0 1k\n.control\nop\n.endc\n.end\n";
    std::string seeded = lane::with_nodesets(deck, {{"xlane.vbn_cs", 0.336}, {"a", 0.5}});
    check::require(seeded == "* lane\nR1 a 0 1k\n.nodeset v(a)=5.000000000e-01\n"
                             ".nodeset v(xlane.vbn_cs)=3.360000000e-01\n.control\nop\n.endc\n.end\n",
                   "nodesets between circuit and control block");
    check::throws([] { lane::with_nodesets("* lane\nR1 a 0 1k\n.end\n", {{"a", 0.5}}); }, "no control block");
}

// NRZ LEGS
CHECK_CASE(leg_levels_and_edges) {
    auto corners = lane::nrz_leg({1, 0, 0, 1}, 100e-12, 62.5e-12, 15e-12, 0.35, 0.15, 1);
    // hold, rise into the first 1, fall at the 1-0 boundary, rise at 0-1
    check::require(corners.size() == 7, "corner count " + std::to_string(corners.size()));
    check::near(corners[0].second, 0.35, 1e-12, "common mode before start");
    check::near(corners[1].first, 92.5e-12, 1e-15, "first edge begins half an edge early");
    check::near(corners[2].first, 107.5e-12, 1e-15, "first edge ends half an edge late");
    check::near(corners[2].second, 0.50, 1e-12, "one on the P leg");
    check::near(corners[3].first, 162.5e-12 - 7.5e-12, 1e-15, "falling edge at the second boundary");
    check::near(corners[4].second, 0.20, 1e-12, "zero on the P leg");
    check::near(corners[5].first, 287.5e-12 - 7.5e-12, 1e-15, "rising edge at the fourth boundary");
}

CHECK_CASE(leg_sign_mirrors) {
    auto p = lane::nrz_leg({1, 0}, 50e-12, 62.5e-12, 15e-12, 0.35, 0.15, 1);
    auto n = lane::nrz_leg({1, 0}, 50e-12, 62.5e-12, 15e-12, 0.35, 0.15, -1);
    check::require(p.size() == n.size(), "same corners");
    for (size_t i = 0; i < p.size(); ++i) {
        check::near(p[i].first, n[i].first, 1e-18, "same times");
        check::near(p[i].second + n[i].second, 0.70, 1e-12, "legs mirror about the common mode");
    }
}

CHECK_CASE(leg_idle_level) {
    // Idling at a zero puts the operating point at the zeros' level, so a leading zero adds no edge.
    auto p = lane::nrz_leg({0, 1}, 50e-12, 62.5e-12, 15e-12, 0.35, 0.15, 1, 0);
    check::require(p.size() == 3, "no edge into a leading zero, corners " + std::to_string(p.size()));
    check::near(p[0].second, 0.20, 1e-12, "P leg idles at a zero");
    check::near(p[1].first, 112.5e-12 - 7.5e-12, 1e-15, "rising edge at the second boundary");
    auto n = lane::nrz_leg({0, 1}, 50e-12, 62.5e-12, 15e-12, 0.35, 0.15, -1, 1);
    check::near(n[0].second, 0.20, 1e-12, "N leg idles at a one");
    check::require(n.size() == 5, "edges into the zero and back into the one");
    check::near(n[1].first, 50e-12 - 7.5e-12, 1e-15, "edge at the first boundary");
    check::throws([] { lane::nrz_leg({1}, 50e-12, 62.5e-12, 15e-12, 0.35, 0.15, 1, 2); }, "idle 2");
}

CHECK_CASE(leg_bad_input) {
    check::throws([] { lane::nrz_leg({}, 50e-12, 62.5e-12, 15e-12, 0.35, 0.15, 1); }, "no bits");
    check::throws([] { lane::nrz_leg({1, 2}, 50e-12, 62.5e-12, 15e-12, 0.35, 0.15, 1); }, "bit 2");
    check::throws([] { lane::nrz_leg({1}, 5e-12, 62.5e-12, 15e-12, 0.35, 0.15, 1); }, "start before edge");
    check::throws([] { lane::nrz_leg({1}, 50e-12, 62.5e-12, 70e-12, 0.35, 0.15, 1); }, "edge longer than ui");
    check::throws([] { lane::nrz_leg({1}, 50e-12, 62.5e-12, 15e-12, 0.35, 0.15, 0); }, "sign 0");
}

CHECK_CASE(pwl_text_format) {
    std::string text = lane::pwl_text({{0.0, 0.35}, {1e-12, 0.5}});
    check::require(text == "PWL( 0.000000e+00 0.350000 1.000000e-12 0.500000 )", text);
}

// INTERPOLATOR DECODE
static int ones(const lane::PiLines& lines) {
    int count = 0;
    for (int j = 0; j < 16; ++j) count += lines.units[j];
    return count;
}

CHECK_CASE(pi_decode_quadrants) {
    check::require(ones(lane::pi_decode(0)) == 0 && !lane::pi_decode(0).sign_i && !lane::pi_decode(0).sign_q,
                   "code 0 is all I, positive");
    check::require(ones(lane::pi_decode(16)) == 16 && lane::pi_decode(16).sign_i, "code 16 is all Q, I inverted");
    check::require(ones(lane::pi_decode(32)) == 0 && lane::pi_decode(32).sign_q, "code 32 is all -I");
    check::require(ones(lane::pi_decode(48)) == 16 && !lane::pi_decode(48).sign_i && lane::pi_decode(48).sign_q,
                   "code 48 is all -Q");
    check::require(ones(lane::pi_decode(5)) == 5, "code 5 has five Q units");
    check::require(ones(lane::pi_decode(21)) == 11, "code 21 has eleven Q units");
}

CHECK_CASE(pi_decode_one_line_a_step) {
    for (int code = 0; code < 64; ++code) {
        auto now = lane::pi_decode(code);
        auto next = lane::pi_decode((code + 1) % 64);
        int unit_changes = 0;
        for (int j = 0; j < 16; ++j) unit_changes += now.units[j] != next.units[j];
        check::require(unit_changes == 1, "one unit line from code " + std::to_string(code));
        int q_weight = ones(next), i_weight = 16 - q_weight;
        if (now.sign_i != next.sign_i) check::require(i_weight == 0, "I polarity moves at zero weight");
        if (now.sign_q != next.sign_q) check::require(q_weight == 0, "Q polarity moves at zero weight");
    }
}

CHECK_CASE(pi_decode_range) {
    check::throws([] { lane::pi_decode(-1); }, "code -1");
    check::throws([] { lane::pi_decode(64); }, "code 64");
}

// LANE RUN
CHECK_CASE(mean_instant_takes_the_lead_off) {
    double got = lane::mean_instant({50e-12, 175e-12, 300e-12}, 5e-12, 125e-12);
    check::near(got, 45e-12, 1e-18, "crossings at 50 ps less a 5 ps lead");
    check::near(lane::mean_instant({50e-12}, -5e-12, 125e-12), 55e-12, 1e-18, "a negative lead adds");
}

CHECK_CASE(mean_instant_across_the_period) {
    double got = lane::mean_instant({124e-12, 126e-12, 249e-12, 251e-12}, 0, 125e-12);
    double distance = std::fabs(std::remainder(got, 125e-12));
    check::near(distance, 0, 1e-15, "crossings either side of the period average to 0");
    check::require(got >= 0 && got < 125e-12, "inside one period");
}

CHECK_CASE(mean_instant_rejects_bad_input) {
    check::throws([] { lane::mean_instant({}, 0, 125e-12); }, "no crossing");
    check::throws([] { lane::mean_instant({0, 62.5e-12}, 0, 125e-12); }, "crossings half a period apart");
    check::throws([] { lane::mean_instant({1e-12}, 0, 0); }, "zero period");
}

CHECK_CASE(lane_stimulus_layout) {
    lane::LaneStimulus stimulus = lane::lane_stimulus();
    check::require(stimulus.bits.size() == 197, "197 driven bits, got " + std::to_string(stimulus.bits.size()));
    check::near(stimulus.start, 125e-12, 1e-18, "first driven edge after two held bits");
    check::require(stimulus.compare_first == 14 && stimulus.compare_count == 127, "compared window");
    int ones = 0;
    for (int k = 0; k < 127; ++k) ones += stimulus.bits[stimulus.compare_first + k];
    check::require(ones == 64, "a PRBS7 period holds 64 ones");
}

CHECK_CASE(stimulus_text_lines) {
    lane::LaneStimulus stimulus;
    stimulus.bits = {1, 0, 1};
    stimulus.start = 125e-12;
    stimulus.compare_first = 1;
    stimulus.compare_count = 2;
    stimulus.period = 3;
    std::string text = lane::stimulus_text(stimulus);
    check::require(text.find("ui_ps 62.5000\n") != std::string::npos, "ui");
    check::require(text.find("start_ps 125.0000\n") != std::string::npos, "start");
    check::require(text.find("bits 1 0 1\n") != std::string::npos, "bits in order");
    check::require(text.find("compare_first 1\ncompare_count 2\n") != std::string::npos, "window");
}

int main() { return check::run("lane"); }
