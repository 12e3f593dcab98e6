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
    ASSERT_EQ(figures.violations, 4) << "routing and design rules together";
    ASSERT_TRUE(near(figures.derate_pct, 3.0)) << "derate from the final SDC";
    ASSERT_TRUE(near(figures.slow.setup_ns, 0.0125) && near(figures.fast.setup_ns, 0.140)) << "setup at each corner";
    ASSERT_TRUE(near(figures.slow.hold_ns, 0.00325) && near(figures.fast.hold_ns, 0.00775)) << "hold at each corner";
    ASSERT_EQ(figures.instances, 9127) << "cell count";
}

TEST(flow, run_missing_report) {
    flow::RunFolders folders = run_case("run");
    folders.results = cases + "run/no_results";
    ASSERT_ANY_THROW(flow::read_run(folders)) << "no final SDC";
    folders = run_case("run");
    folders.logs = cases + "run/no_logs";
    ASSERT_ANY_THROW(flow::read_run(folders)) << "no 6_report.json";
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
