#include "lane/deck.h"
#include "lane/instants.h"
#include "pi/linearity.h"
#include "pi/slips.h"

#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

namespace {

const double period_ps = 125.0;

std::vector<double> ideal_table(double start_ps) {
    std::vector<double> phases;
    for (int c = 0; c < 64; ++c) phases.push_back(std::fmod(start_ps + c * period_ps / 64, period_ps));
    return phases;
}

// SYNTHETIC WALK
// Clock crossings of code c at base + c * 125/64 ps, optionally moved by a table, and a
// 16 Gb/s data sine with zero crossings on whole UIs.
struct Walk {
    std::vector<double> time, clock, data, out_even, out_odd;
};

double code_phase(int code, double base, const std::vector<double>& moved) {
    return base + code * lane::clock_period / 64 + (moved.empty() ? 0.0 : moved[code]);
}

int code_at(double t) {
    int index = t < lane::walk_start ? 0 : (int)std::floor((t - lane::walk_start) / lane::walk_hold);
    return std::min(index, 64) % 64;
}

// The latch keeps the sign that the data had lead before its last crossing.
Walk make_walk(double base, double lead, const std::vector<double>& moved = {}) {
    Walk walk;
    const double stop = lane::walk_start + 65 * lane::walk_hold + lane::decision_delay + 1e-12;
    const double w = 2 * M_PI / lane::clock_period;
    for (double t = 0; t <= stop; t += 0.5e-12) {
        double phase = code_phase(code_at(t), base, moved);
        walk.time.push_back(t);
        walk.clock.push_back(0.25 * std::sin(w * (t - phase)));
        walk.data.push_back(0.08 * std::sin(w * t));

        // Last rising and falling crossings at or before t
        double rise = phase + std::floor((t - phase) / lane::clock_period) * lane::clock_period;
        double fall = rise + lane::clock_period / 2;
        if (fall > t) fall -= lane::clock_period;
        walk.out_even.push_back(0.3 * (std::sin(w * (rise - lead)) > 0 ? 1 : -1));
        walk.out_odd.push_back(0.3 * (std::sin(w * (fall - lead)) > 0 ? 1 : -1));
    }
    return walk;
}

}  // namespace

// LINEARITY
TEST(pi, linearity_ideal) {
    auto result = pi::phase_linearity(ideal_table(19.0));
    ASSERT_TRUE(result.monotonic) << "ideal table is monotonic";
    ASSERT_TRUE(result.codes == 64) << "codes " + std::to_string(result.codes);
    ASSERT_TRUE(result.turns == 1) << "one turn";
    ASSERT_NEAR(result.inl_deg, 0.0, 1e-9) << "no INL";
    ASSERT_NEAR(result.least_step_ps, 125.0 / 64, 1e-9) << "least step";
}

TEST(pi, linearity_known_inl) {
    // 5 ps of sine deviation is 14.4 degrees of the 8 GHz clock.
    std::vector<double> phases = ideal_table(60.0);
    for (int c = 0; c < 64; ++c)
        phases[c] = std::fmod(phases[c] + 5.0 * std::sin(2 * M_PI * c / 64) + period_ps, period_ps);
    auto result = pi::phase_linearity(phases);
    ASSERT_NEAR(result.inl_deg, 14.4, 1e-6) << "sine INL";
    ASSERT_TRUE(result.inl_code == 16 || result.inl_code == 48) << "worst code " + std::to_string(result.inl_code);
    ASSERT_TRUE(result.monotonic) << "still monotonic";
}

TEST(pi, linearity_worst_in_both_orders) {
    std::vector<double> first = ideal_table(10.0), second = ideal_table(10.0);
    first[10] += 4.0;
    first[40] += 2.0;
    second[10] += 2.0;
    second[40] += 4.0;
    auto one = pi::phase_linearity(first);
    auto two = pi::phase_linearity(second);
    ASSERT_NEAR(one.inl_deg, 2.0 * 360 / period_ps, 1e-9) << "half the spread, larger bump first";
    ASSERT_NEAR(two.inl_deg, 2.0 * 360 / period_ps, 1e-9) << "half the spread, larger bump second";
    ASSERT_TRUE(one.inl_code == 10) << "worst code 10, got " + std::to_string(one.inl_code);
    ASSERT_TRUE(two.inl_code == 40) << "worst code 40, got " + std::to_string(two.inl_code);
}

TEST(pi, linearity_swapped_step) {
    std::vector<double> phases = ideal_table(19.0);
    std::swap(phases[20], phases[21]);
    auto result = pi::phase_linearity(phases);
    ASSERT_TRUE(!result.monotonic) << "swapped codes are not monotonic";
    ASSERT_TRUE(result.codes == 63) << "one backward step, codes " + std::to_string(result.codes);
    ASSERT_NEAR(result.least_step_ps, -125.0 / 64, 1e-9) << "backward step";
    ASSERT_NEAR(result.greatest_step_ps, 2 * 125.0 / 64, 1e-9) << "double step";
}

TEST(pi, linearity_no_turn) {
    // Phases that rise over half the codes and fall back make no turn at all.
    std::vector<double> phases;
    for (int c = 0; c < 64; ++c) phases.push_back(10.0 + (c < 32 ? c : 64 - c));
    auto result = pi::phase_linearity(phases);
    ASSERT_TRUE(result.turns == 0) << "no turn";
    ASSERT_TRUE(result.codes == 0 && !result.monotonic) << "no codes in a period";
}

TEST(pi, linearity_bad_input) {
    ASSERT_ANY_THROW(pi::phase_linearity({1.0, 2.0, 3.0})) << "three codes";
    ASSERT_ANY_THROW({
        auto phases = ideal_table(0.0);
        phases[5] = 125.0;
        pi::phase_linearity(phases);
    }) << "phase outside the period";
    ASSERT_ANY_THROW({
        auto phases = ideal_table(0.0);
        phases[5] = NAN;
        pi::phase_linearity(phases);
    }) << "missing phase";
}

// CODE WALK
TEST(pi, walk_recovers_phases) {
    std::vector<double> moved(64, 0.0);
    moved[7] = 0.6e-12;
    Walk walk = make_walk(19e-12, 8e-12, moved);
    double settle = 0, closure = 0;
    auto rising = lane::walk_crossings(walk.time, walk.clock, true, settle, closure);
    auto falling = lane::walk_crossings(walk.time, walk.clock, false, settle, closure);
    ASSERT_TRUE(rising.size() == 64 && falling.size() == 64) << "64 codes";
    ASSERT_NEAR(rising[0], 19e-12, 0.02e-12) << "code 0 rising";
    ASSERT_NEAR(rising[33], std::fmod(19e-12 + 33 * 125e-12 / 64, 125e-12), 0.02e-12) << "code 33 rising";
    ASSERT_NEAR(rising[7], 19e-12 + 7 * 125e-12 / 64 + 0.6e-12, 0.02e-12) << "moved code 7";
    ASSERT_NEAR(falling[0], 19e-12 + 62.5e-12, 0.02e-12) << "falling half a period later";
    ASSERT_NEAR(closure, 0.0, 0.02e-12) << "closed walk";
}

TEST(pi, walk_missing_crossing_fails) {
    Walk walk = make_walk(19e-12, 8e-12);
    double begin = lane::walk_start + 12 * lane::walk_hold;
    for (size_t i = 0; i < walk.time.size(); ++i)
        if (walk.time[i] > begin && walk.time[i] < begin + lane::walk_hold) walk.clock[i] = 0.1;
    double settle = 0, closure = 0;
    ASSERT_ANY_THROW(lane::walk_crossings(walk.time, walk.clock, true, settle, closure)) << "flat clock";
}

TEST(pi, walk_unsettled_code_fails) {
    // A clock running 1 ps a period slow never settles.
    Walk walk = make_walk(19e-12, 8e-12);
    const double w = 2 * M_PI / 126e-12;
    for (size_t i = 0; i < walk.time.size(); ++i) walk.clock[i] = 0.25 * std::sin(w * walk.time[i]);
    double settle = 0, closure = 0;
    ASSERT_ANY_THROW(lane::walk_crossings(walk.time, walk.clock, true, settle, closure)) << "drifting clock";
}

TEST(pi, walk_open_closure_fails) {
    std::vector<double> moved(64, 0.0);
    moved[0] = 0.0;
    Walk walk = make_walk(19e-12, 8e-12, moved);
    // Move only the repeated code 0 at the end.
    double begin = lane::walk_start + 64 * lane::walk_hold;
    const double w = 2 * M_PI / lane::clock_period;
    for (size_t i = 0; i < walk.time.size(); ++i)
        if (walk.time[i] >= begin) walk.clock[i] = 0.25 * std::sin(w * (walk.time[i] - 20e-12));
    double settle = 0, closure = 0;
    ASSERT_ANY_THROW(lane::walk_crossings(walk.time, walk.clock, true, settle, closure)) << "1 ps closure";
}

TEST(pi, walk_short_wave_fails) {
    Walk walk = make_walk(19e-12, 8e-12);
    walk.time.resize(walk.time.size() / 2);
    walk.clock.resize(walk.time.size());
    double settle = 0, closure = 0;
    ASSERT_ANY_THROW(lane::walk_crossings(walk.time, walk.clock, true, settle, closure)) << "half a walk";
    ASSERT_ANY_THROW(lane::walk_crossings({}, {}, true, settle, closure)) << "empty walk";
}

// DECISION LEAD
TEST(pi, lead_midpoint_either_order) {
    std::vector<lane::LeadTrial> trials{{2e-12, false}, {6e-12, false}, {10e-12, true}, {14e-12, true}};
    ASSERT_NEAR(lane::decision_lead(trials), 8e-12, 1e-18) << "between 6 and 10 ps";
    std::vector<lane::LeadTrial> reversed(trials.rbegin(), trials.rend());
    ASSERT_NEAR(lane::decision_lead(reversed), 8e-12, 1e-18) << "reversed order";
}

TEST(pi, lead_bad_trials_fail) {
    ASSERT_ANY_THROW(lane::decision_lead({{2e-12, true}, {6e-12, true}})) << "no old bit";
    ASSERT_ANY_THROW(lane::decision_lead({{2e-12, false}, {6e-12, false}})) << "no new bit";
    ASSERT_ANY_THROW(lane::decision_lead({})) << "no trials";
    ASSERT_ANY_THROW(lane::decision_lead({{2e-12, true}, {6e-12, false}})) << "new bit with less lead";
    ASSERT_ANY_THROW(lane::decision_lead({{2e-12, false}, {NAN, true}})) << "garbled lead";
}

TEST(pi, lead_from_walk) {
    // The 1.95 ps code step sets the resolution.
    for (double lead : {8e-12, 16e-12}) {
        Walk walk = make_walk(19e-12, lead);
        auto even = lane::walk_lead_trials(walk.time, walk.data, walk.clock, walk.out_even, true);
        auto odd = lane::walk_lead_trials(walk.time, walk.data, walk.clock, walk.out_odd, false);
        ASSERT_TRUE(!even.rising.empty() && !even.falling.empty()) << "both edge directions";
        auto result = lane::latch_lead(even, odd);
        ASSERT_NEAR(result.used, lead, 1.0e-12) << "lead " + std::to_string(lead * 1e12);
        ASSERT_NEAR(result.even, result.odd, 0.5e-12) << "even and odd agree";
    }
}

TEST(pi, lead_inverted_output_fails) {
    // An output of the wrong sign takes the new bit only with little lead.
    Walk walk = make_walk(19e-12, 8e-12);
    for (auto& value : walk.out_even) value = -value;
    auto even = lane::walk_lead_trials(walk.time, walk.data, walk.clock, walk.out_even, true);
    ASSERT_ANY_THROW(lane::decision_lead(even.rising)) << "inverted latch";
}

// SAMPLING INSTANTS
TEST(pi, instants_wrap) {
    std::vector<double> crossings(64, 5e-12);
    crossings[1] = 30e-12;
    auto instants = lane::instants_ps(crossings, 8e-12);
    ASSERT_NEAR(instants[0], 122.0, 1e-9) << "wrapped below zero";
    ASSERT_NEAR(instants[1], 22.0, 1e-9) << "crossing less lead";
    ASSERT_ANY_THROW(lane::instants_ps(std::vector<double>(63, 5e-12), 8e-12)) << "63 codes";
    ASSERT_ANY_THROW(lane::instants_ps(crossings, NAN)) << "garbled lead";
}

// CONTROL LINES
static double edge_start(const std::string& text, const std::string& line, double after) {
    std::istringstream in(text);
    std::string row;
    while (std::getline(in, row)) {
        if (row.rfind("Vc_" + line + " ", 0) != 0) continue;
        std::string values = row.substr(row.find("PWL(") + 4);
        std::istringstream numbers(values);
        double t, v, previous = NAN;
        while (numbers >> t >> v) {
            if (t > after && !std::isnan(previous) && v != previous) return t;
            previous = v;
        }
    }
    return NAN;
}

TEST(pi, controls_skew_order) {
    double step = 2e-9;
    std::string early = lane::pi_walk_controls(15, {{step, 16, 20e-12, 0.0}}, 0.7);
    std::string late = lane::pi_walk_controls(15, {{step, 16, 0.0, 20e-12}}, 0.7);
    // An edge starts half an edge early; the first corner of a change holds the old level.
    double si_early = edge_start(early, "si", 0), u15_early = edge_start(early, "u15", 0);
    double si_late = edge_start(late, "si", 0), u15_late = edge_start(late, "u15", 0);
    ASSERT_NEAR(u15_early - si_early, 20e-12, 1e-15) << "polarity line first";
    ASSERT_NEAR(si_late - u15_late, 20e-12, 1e-15) << "polarity line last";
    ASSERT_TRUE(std::isnan(edge_start(early, "u14", 0))) << "u14 stays";
    ASSERT_ANY_THROW(lane::pi_walk_controls(0, {{1e-9, 1, 0, 0}, {1.005e-9, 0, 0, 0}}, 0.7))
            << "steps closer than an edge";
}

// DIVIDER SLIPS
namespace {

struct Dividers {
    std::vector<double> time, ck8, ck4, clk_2g;
};

// ck8 from 0.1 ns, ck4 and clk_2g toggling 30 ps after ck8 rises, with extra pulses in ck4
// at the times listed. After skip the ring behind clk_2g misses one ck8 rise.
Dividers make_dividers(const std::vector<double>& extra_pulses, double skip = 1.0) {
    Dividers d;
    const double vdd = 0.7, p = 125e-12;
    for (double t = 0; t <= 4e-9; t += 1e-12) {
        double since = t - 0.1e-9 - 30e-12;
        d.time.push_back(t);
        d.ck8.push_back(std::fmod(t - 0.1e-9 + 10 * p, p) < p / 2 ? vdd : 0.0);
        long rises = since < 0 ? -1 : (long)std::floor(since / p);
        long skipped = (long)std::floor((skip - 0.1e-9 - 30e-12) / p);
        long ring = rises - (rises > skipped ? 1 : 0);
        d.ck4.push_back(rises >= 0 && rises % 2 == 0 ? vdd : 0.0);
        d.clk_2g.push_back(ring >= 0 && ring % 4 < 2 ? vdd : 0.0);
        for (double pulse : extra_pulses)
            if (t >= pulse && t < pulse + 20e-12) d.ck4.back() = vdd - d.ck4.back();
    }
    return d;
}

}  // namespace

TEST(pi, slips_none) {
    Dividers d = make_dividers({});
    auto windows = pi::count_windows(d.time, d.ck8, d.ck4, d.clk_2g, 0.7, {1.0e-9, 2.0e-9});
    ASSERT_TRUE(windows.size() == 2) << "two windows";
    ASSERT_TRUE(windows[0].ck4.edges == 4 && windows[0].clk_2g.edges == 2) << "four ck4 and two clk_2g edges";
    ASSERT_TRUE(windows[0].ck4.expected == 4 && windows[0].clk_2g.expected == 2) << "expected counts";
    ASSERT_NEAR(windows[1].clk_2g.longest_gap, 4.0, 0.01) << "clk_2g every four ck8 periods";
    ASSERT_TRUE(pi::divider_slips(windows) == 0) << "no slip";
}

TEST(pi, slips_extra_edge) {
    // A runt in a low phase of ck4 is one edge gained, in the second window only.
    Dividers d = make_dividers({2.30e-9});
    auto windows = pi::count_windows(d.time, d.ck8, d.ck4, d.clk_2g, 0.7, {1.0e-9, 2.0e-9});
    ASSERT_TRUE(windows[0].ck4.edges == 4) << "first window clean";
    ASSERT_TRUE(windows[1].ck4.edges == 5) << "second window gains one, got " + std::to_string(windows[1].ck4.edges);
    ASSERT_TRUE(pi::divider_slips(windows) == 1) << "one slip";
}

TEST(pi, slips_skipped_ring_edge) {
    // The ring misses one ck8 rise inside the second window, which still holds two clk_2g edges.
    Dividers d = make_dividers({}, 2.2e-9);
    auto windows = pi::count_windows(d.time, d.ck8, d.ck4, d.clk_2g, 0.7, {1.0e-9, 2.0e-9});
    ASSERT_TRUE(windows[1].clk_2g.edges == 2)
            << "count alone misses it, got " + std::to_string(windows[1].clk_2g.edges);
    ASSERT_NEAR(windows[1].clk_2g.longest_gap, 5.0, 0.01) << "one gap of five ck8 periods";
    ASSERT_TRUE(pi::divider_slips(windows) == 1) << "one slip, got " + std::to_string(pi::divider_slips(windows));
}

TEST(pi, slips_hysteresis) {
    std::vector<double> time{0, 1, 2, 3, 4, 5, 6}, volts{0, 0.7, 0.4, 0.6, 0.1, 0.7, 0.0};
    auto edges = pi::rising_edges(time, volts, 0.21, 0.49, 0, 6);
    ASSERT_TRUE(edges.size() == 2) << "a dip to 0.4 V is no edge";
    ASSERT_NEAR(edges[1], 4 + (0.49 - 0.1) / 0.6, 1e-12) << "edge where the level passes high";
    ASSERT_ANY_THROW(pi::rising_edges(time, volts, 0.5, 0.4, 0, 6)) << "levels swapped";
}

TEST(pi, slips_edge_on_window_start) {
    // A 1 s clock rising from 0 to 0.7 V over its first 0.1 s passes 0.49 V at k + 0.07.
    std::vector<double> time, volts;
    for (int i = 0; i <= 8000; ++i) {
        double t = i * 1e-3, phase = t - std::floor(t);
        time.push_back(t);
        volts.push_back(phase < 0.1 ? 7 * phase : phase < 0.5 ? 0.7 : phase < 0.6 ? 0.7 - 7 * (phase - 0.5) : 0.0);
    }
    // The window opens on the rise at 2 s, where the level is 0.35 V, halfway up.
    auto opening = pi::rising_edges(time, volts, 0.21, 0.49, 2.05, 4.05);
    ASSERT_TRUE(opening.size() == 2)
            << "edge rising through the window start counts, got " + std::to_string(opening.size());
    ASSERT_NEAR(opening.front(), 2.07, 1e-9) << "first edge";
    auto before = pi::rising_edges(time, volts, 0.21, 0.49, 0.05, 2.05);
    ASSERT_TRUE(before.size() == 2 && before.back() < 2.0) << "and not in the window before";
    auto after = pi::rising_edges(time, volts, 0.21, 0.49, 2.08, 4.08);
    ASSERT_TRUE(after.size() == 2 && after.front() > 3.0) << "edge high before the start is left out";
}

TEST(pi, slips_bad_input) {
    Dividers d = make_dividers({});
    ASSERT_ANY_THROW(pi::count_windows(d.time, d.ck8, d.ck4, d.clk_2g, 0.7, {3.5e-9})) << "window past the end";
    ASSERT_ANY_THROW(pi::count_windows(d.time, d.ck8, d.ck4, {}, 0.7, {1e-9})) << "missing clk_2g";
    ASSERT_ANY_THROW(pi::count_windows(d.time, d.ck8, d.ck4, d.clk_2g, 0.7, {})) << "no segments";
    ASSERT_ANY_THROW(pi::divider_slips({})) << "no windows";
}

TEST(pi, slip_deck_holds_divider_state) {
    lane::Corner corner{"tt", "/header.spice", "/cells.spice", "/run", "/root", 0.7, "/run/cells_merged.spice"};
    std::string deck = pi::slip_deck(corner, pi::slip_plan());
    std::string state = lane::divider_reset_state("Xdivider", 0.7);
    size_t hold = deck.find("\n" + state + ".control\ntran 1p ");
    ASSERT_TRUE(hold != std::string::npos) << "divider state held just ahead of the control block";
    ASSERT_TRUE(deck.find(".ic ") > hold) << "no other holds";
    ASSERT_TRUE(deck.find("Xdivider ck8 ck4 clk_2g ") < hold) << "the instance held is the divider on ck8";
    ASSERT_TRUE(deck.find(".nodeset") == std::string::npos) << "no nodesets, so the runners' retries stay open";
}

TEST(pi, slip_plan_crosses_every_boundary) {
    auto plan = pi::slip_plan();
    ASSERT_TRUE(plan.segments.size() == 8) << "two orders at four boundaries";
    int crossings[4] = {0, 0, 0, 0};
    int previous = plan.first_code;
    for (const auto& step : plan.steps) {
        for (int b = 0; b < 4; ++b) {
            int below = 16 * b + 15, above = (below + 1) % 64;
            if ((previous == below && step.code == above) || (previous == above && step.code == below))
                ++crossings[b];
        }
        previous = step.code;
    }
    for (int b = 0; b < 4; ++b)
        ASSERT_TRUE(crossings[b] == 4) << "boundary " + std::to_string(b) + " crossed " + std::to_string(crossings[b]);
}
