#include <gtest/gtest.h>
#include "flow/reports.h"

#include <cmath>
#include <fstream>
#include <sstream>
#include <string>

namespace {

const std::string cases = "tests/cases/flow/";

std::ifstream open_case(const std::string& name) {
    std::ifstream in(cases + name);
    if (!in) ADD_FAILURE() << "missing test case " << name;
    return in;
}

bool near(double value, double expected) { return std::fabs(value - expected) < 1e-9; }

flow::RunFolders run_case(const std::string& folder) {
    std::string root = cases + folder;
    return {root + "/reports", root + "/logs", root + "/results"};
}

}  // namespace

// ROUTING DRC
TEST(flow, drc_known_count) {
    std::ifstream three = open_case("route_drc_three.rpt");
    ASSERT_EQ(flow::count_drc(three, "three"), 3) << "three violations";
    std::ifstream clean = open_case("route_drc_clean.rpt");
    ASSERT_EQ(flow::count_drc(clean, "clean"), 0) << "an empty report is a clean route";
}

TEST(flow, drc_cut_report) {
    std::ifstream cut = open_case("route_drc_cut.rpt");
    ASSERT_ANY_THROW(flow::count_drc(cut, "cut")) << "a violation without its box";
}

// SLACK AT EACH CORNER
TEST(flow, corner_slack_slow_first) {
    std::ifstream slow_in = open_case("finish_slow_first.rpt");
    flow::CornerSlack slow = flow::corner_slack(slow_in, "slow", "slow first");
    std::ifstream fast_in = open_case("finish_slow_first.rpt");
    flow::CornerSlack fast = flow::corner_slack(fast_in, "fast", "slow first");
    ASSERT_TRUE(near(slow.setup_ns, 0.0125)) << "slow setup in ns, not the stock line above it";
    ASSERT_TRUE(near(slow.hold_ns, 0.00325)) << "slow hold";
    ASSERT_TRUE(near(fast.setup_ns, 0.140)) << "fast setup";
    ASSERT_TRUE(near(fast.hold_ns, 0.00775)) << "fast hold";
}

TEST(flow, corner_slack_fast_first) {
    std::ifstream slow_in = open_case("finish_fast_first.rpt");
    flow::CornerSlack slow = flow::corner_slack(slow_in, "slow", "fast first");
    std::ifstream fast_in = open_case("finish_fast_first.rpt");
    flow::CornerSlack fast = flow::corner_slack(fast_in, "fast", "fast first");
    ASSERT_TRUE(near(slow.setup_ns, 0.140)) << "slow setup from the second section";
    ASSERT_TRUE(near(slow.hold_ns, 0.00775)) << "slow hold";
    ASSERT_TRUE(near(fast.setup_ns, 0.0125)) << "fast setup from the first section";
    ASSERT_TRUE(near(fast.hold_ns, 0.00325)) << "fast hold";
}

TEST(flow, corner_slack_nanoseconds) {
    std::istringstream in(
        "finish report_worst_slack corner slow\n"
        "--------------------------------------------------------------------------\n"
        "time_unit_s 1e-09\n"
        "worst slack max -0.0420\n"
        "worst slack min 0.0150\n");
    flow::CornerSlack slow = flow::corner_slack(in, "slow", "ns");
    ASSERT_TRUE(near(slow.setup_ns, -0.042)) << "a negative slack keeps its sign";
    ASSERT_TRUE(near(slow.hold_ns, 0.015)) << "a report already in ns is not scaled";
}

TEST(flow, corner_slack_missing) {
    std::ifstream no_fast = open_case("finish_no_fast.rpt");
    ASSERT_ANY_THROW(flow::corner_slack(no_fast, "fast", "no fast")) << "no section for the fast corner";
    std::ifstream no_hold = open_case("finish_no_hold.rpt");
    ASSERT_ANY_THROW(flow::corner_slack(no_hold, "slow", "no hold")) << "no hold line at the slow corner";
    std::istringstream no_unit("finish report_worst_slack corner slow\nworst slack max 1.0\nworst slack min 1.0\n");
    ASSERT_ANY_THROW(flow::corner_slack(no_unit, "slow", "no unit")) << "no time unit";
    std::istringstream empty("");
    ASSERT_ANY_THROW(flow::corner_slack(empty, "slow", "empty")) << "empty report";
}

TEST(flow, corner_slack_garbled) {
    std::ifstream garbled = open_case("finish_garbled.rpt");
    ASSERT_ANY_THROW(flow::corner_slack(garbled, "slow", "garbled")) << "slack 12.5.00";
    std::istringstream infinite("finish report_worst_slack corner slow\ntime_unit_s 1e-12\nworst slack max INF\nworst slack min 1.0\n");
    ASSERT_ANY_THROW(flow::corner_slack(infinite, "slow", "infinite")) << "no constrained path";
}

// DERATE
TEST(flow, derate_known_answer) {
    std::ifstream split = open_case("derate_split.sdc");
    ASSERT_TRUE(near(flow::derate_pct(split, "split"), 3.0)) << "the least of 3, 6, 6 and 8 %";
    std::ifstream joined = open_case("derate_joined.sdc");
    ASSERT_TRUE(near(flow::derate_pct(joined, "joined"), 5.0)) << "one line for cells and nets, the instance line ignored";
}

TEST(flow, derate_missing) {
    std::ifstream no_net = open_case("derate_no_net.sdc");
    ASSERT_TRUE(near(flow::derate_pct(no_net, "no net"), 0)) << "nets not derated";
    std::ifstream late_only = open_case("derate_late_only.sdc");
    ASSERT_TRUE(near(flow::derate_pct(late_only, "late only"), 0)) << "no early derate";
    std::istringstream none("current_design lane_logic\n");
    ASSERT_TRUE(near(flow::derate_pct(none, "none"), 0)) << "no derate at all";
    std::istringstream no_factor("set_timing_derate -early\n");
    ASSERT_ANY_THROW(flow::derate_pct(no_factor, "no factor")) << "a derate line without its factor";
}

TEST(flow, derate_garbled) {
    std::ifstream garbled = open_case("derate_garbled.sdc");
    ASSERT_ANY_THROW(flow::derate_pct(garbled, "garbled")) << "factor 0.95x";
}

// METRICS
TEST(flow, metrics_garbled) {
    std::istringstream good("{\n  \"finish__timing__setup__ws\": 12.5,\n  \"finish__design__instance__area\": 1013.42\n}\n");
    auto metrics = flow::read_metrics(good, "good");
    ASSERT_TRUE(near(flow::metric(metrics, "finish__timing__setup__ws", "good"), 12.5)) << "known value";
    ASSERT_ANY_THROW(flow::metric(metrics, "finish__timing__hold__ws", "good")) << "missing key";

    std::istringstream garbled("{\n  \"finish__timing__setup__ws\": 12.5e,\n  \"finish__design__instance__area\": 1013.42\n}\n");
    auto bad = flow::read_metrics(garbled, "garbled");
    ASSERT_ANY_THROW(flow::metric(bad, "finish__timing__setup__ws", "garbled")) << "number 12.5e";
    std::istringstream not_json("worst slack max 12.5\n");
    ASSERT_ANY_THROW(flow::read_metrics(not_json, "not json")) << "no object";
}

// ONE RUN
TEST(flow, run_known_answer) {
    flow::Figures figures = flow::read_run(run_case("run"));
    ASSERT_EQ(figures.drc, 1) << "one routing violation";
    ASSERT_EQ(figures.design_rules, 3) << "two slew and one capacitance violation";
    ASSERT_EQ(figures.violations, 4) << "router and design rules together";
    ASSERT_TRUE(near(figures.derate_pct, 3.0)) << "derate from the final SDC";
    ASSERT_TRUE(near(figures.slow.setup_ns, 0.0125) && near(figures.slow.hold_ns, 0.00325)) << "slow corner from the flow's session";
    ASSERT_TRUE(near(figures.fast.setup_ns, 0.15125) && near(figures.fast.hold_ns, 0.0215)) << "fast corner from its own session";
    ASSERT_TRUE(near(figures.fast_joint.setup_ns, 0.140) && near(figures.fast_joint.hold_ns, 0.00775)) << "fast corner in the flow's session";
    ASSERT_TRUE(near(figures.slow_alone.setup_ns, 0.014) && near(figures.slow_alone.hold_ns, 0.045)) << "slow corner alone";
    ASSERT_TRUE(near(figures.word_fast.late_ns, 0.3125) && near(figures.word_slow.late_ns, 0.4375)) << "clk_word at each corner";
    ASSERT_TRUE(near(figures.clock_fast.late_ns, 0.068) && near(figures.clock_slow.late_ns, 0.150)) << "clk_2g at each corner";
    ASSERT_EQ(figures.cells.async_flops, 2) << "flops with set and reset";
    ASSERT_EQ(figures.cells.ties, 1) << "ties";
    ASSERT_TRUE(near(figures.route_cpu_s, 832.75)) << "detailed router CPU";
    ASSERT_EQ(figures.route_first_violations, 1630) << "first pass";
    ASSERT_EQ(figures.instances, 9127) << "cell count";
}

TEST(flow, run_missing_report) {
    flow::RunFolders folders = run_case("run");
    folders.results = cases + "run/no_results";
    ASSERT_ANY_THROW(flow::read_run(folders)) << "no final SDC";
    folders = run_case("run");
    folders.logs = cases + "run/no_logs";
    ASSERT_ANY_THROW(flow::read_run(folders)) << "no 6_report.json";
    folders = run_case("run");
    folders.reports = cases + "run/reports_no_session";
    ASSERT_ANY_THROW(flow::read_run(folders)) << "no fast-corner session";
}

TEST(flow, run_corners_disagree) {
    flow::RunFolders folders = run_case("run");
    folders.logs = cases + "run/logs_disagree";
    ASSERT_ANY_THROW(flow::read_run(folders)) << "worst setup in the metrics differs from both corners";
}

// DERATE BEFORE PLACEMENT
TEST(flow, planned_derate_known_answer) {
    ASSERT_TRUE(near(flow::planned_derate_pct(run_case("run")), 3.0)) << "derate from the floorplan SDC";
    ASSERT_TRUE(near(flow::planned_derate_pct(run_case("run_no_net")), 0)) << "nets not derated";
}

TEST(flow, planned_derate_missing) {
    flow::RunFolders folders = run_case("run");
    folders.results = cases + "run/no_results";
    ASSERT_ANY_THROW(flow::planned_derate_pct(folders)) << "no floorplan SDC";
}

// DERATE ON OBJECTS
TEST(flow, derate_scoped_below_global) {
    std::ifstream below = open_case("derate_scoped_below.sdc");
    ASSERT_ANY_THROW(flow::derate_pct(below, "scoped below")) << "a net derate of 2% under a global 5%";
    std::istringstream above(
        "set_timing_derate -early 0.9500\n"
        "set_timing_derate -late 1.0500\n"
        "set_timing_derate -early -net_delay 0.9000 [get_nets {clk_word}]\n");
    ASSERT_TRUE(near(flow::derate_pct(above, "scoped above"), 5.0)) << "a wider derate on objects leaves the global 5%";
    std::istringstream late_below(
        "set_timing_derate -early 0.9500\n"
        "set_timing_derate -late 1.0500\n"
        "set_timing_derate -late -cell_delay 1.0100 [get_cells {u_slow}]\n");
    ASSERT_ANY_THROW(flow::derate_pct(late_below, "late below")) << "a late cell derate of 1% under 5%";
}

// CLOCK LATENCY
TEST(flow, latency_known_answer) {
    std::ifstream fast_in = open_case("session_fast.rpt");
    flow::Latency word = flow::clock_latency(fast_in, "fast", "clk_word", "fast");
    ASSERT_TRUE(near(word.late_ns, 0.3125)) << "clk_word latest edge in ns, not the line after the section";
    ASSERT_TRUE(near(word.early_ns, 0.250)) << "clk_word earliest edge";
    std::ifstream clock_in = open_case("session_fast.rpt");
    flow::Latency clock = flow::clock_latency(clock_in, "fast", "clk_2g", "fast");
    ASSERT_TRUE(near(clock.late_ns, 0.068) && near(clock.early_ns, 0.061)) << "clk_2g, the other clock of the section";

    std::ifstream slack_in = open_case("session_fast.rpt");
    flow::CornerSlack slack = flow::corner_slack(slack_in, "fast", "fast");
    ASSERT_TRUE(near(slack.setup_ns, 0.15125) && near(slack.hold_ns, 0.0215)) << "the session's slacks";
}

TEST(flow, latency_word_first) {
    std::ifstream word_in = open_case("session_word_first.rpt");
    flow::Latency word = flow::clock_latency(word_in, "slow", "clk_word", "word first");
    ASSERT_TRUE(near(word.late_ns, 0.4375) && near(word.early_ns, 0.3125)) << "report in ns, clk_word line first";
    std::ifstream clock_in = open_case("session_word_first.rpt");
    flow::Latency clock = flow::clock_latency(clock_in, "slow", "clk_2g", "word first");
    ASSERT_TRUE(near(clock.late_ns, 0.150) && near(clock.early_ns, 0.125)) << "clk_2g line second";
}

TEST(flow, latency_missing_or_garbled) {
    std::ifstream no_word = open_case("session_no_word.rpt");
    ASSERT_ANY_THROW(flow::clock_latency(no_word, "fast", "clk_word", "no word")) << "clk_word only after the section";
    std::ifstream garbled = open_case("session_garbled.rpt");
    ASSERT_ANY_THROW(flow::clock_latency(garbled, "fast", "clk_word", "garbled")) << "latency line without its earliest edge";
    std::ifstream other_corner = open_case("session_fast.rpt");
    ASSERT_ANY_THROW(flow::clock_latency(other_corner, "slow", "clk_word", "other corner")) << "no slow section";
    std::istringstream swapped(
        "finish report_worst_slack corner fast\ntime_unit_s 1e-12\nlatency clk_word max 250.0 min 312.5\n");
    ASSERT_ANY_THROW(flow::clock_latency(swapped, "fast", "clk_word", "swapped")) << "earliest edge after the latest";
}

// CELLS
TEST(flow, cells_known_count) {
    std::ifstream netlist = open_case("netlist_small.v");
    flow::CellCounts counts = flow::count_cells(netlist, "small");
    ASSERT_EQ(counts.async_flops, 2) << "flops with set and reset";
    ASSERT_EQ(counts.plain_flops, 3) << "plain flops of two masters";
    ASSERT_EQ(counts.ties, 1) << "one tie";
    ASSERT_EQ(counts.instances, 8) << "every kit instance";
}

TEST(flow, cells_cut_netlist) {
    std::ifstream cut = open_case("netlist_cut.v");
    ASSERT_ANY_THROW(flow::count_cells(cut, "cut")) << "netlist without endmodule";
    std::istringstream no_cells("module lane_logic (clk_2g);\n input clk_2g;\nendmodule\n");
    ASSERT_ANY_THROW(flow::count_cells(no_cells, "no cells")) << "no kit cell";
}

// DETAILED ROUTER
TEST(flow, route_known_answer) {
    std::ifstream cpu_in = open_case("route_small.log");
    ASSERT_TRUE(near(flow::step_cpu_s(cpu_in, "route"), 812.5 + 20.25)) << "user and system CPU of the step";
    std::ifstream pass_in = open_case("route_small.log");
    ASSERT_EQ(flow::first_pass_violations(pass_in, "route"), 1630) << "the first pass, not the larger or smaller later ones";
}

TEST(flow, route_missing_or_garbled) {
    std::ifstream no_cpu = open_case("route_no_cpu.log");
    ASSERT_ANY_THROW(flow::step_cpu_s(no_cpu, "no cpu")) << "log of a step that did not end";
    std::ifstream no_pass = open_case("route_no_cpu.log");
    ASSERT_ANY_THROW(flow::first_pass_violations(no_pass, "no pass")) << "first pass without its count";
    std::istringstream garbled("Elapsed time: 0:13.24[h:]min:sec. CPU time: user 9.8x sys 0.42 (77%).\n");
    ASSERT_ANY_THROW(flow::step_cpu_s(garbled, "garbled")) << "user CPU 9.8x";
}
