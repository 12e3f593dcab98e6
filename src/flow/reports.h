#pragma once
#include <istream>
#include <map>
#include <string>

namespace flow {

struct CornerSlack {
    double setup_ns = 0;
    double hold_ns = 0;
    double unit_ns = 0;  // time unit of the flow's reports
};

struct Latency {
    double late_ns = 0;   // latest rising edge at a register clock pin
    double early_ns = 0;  // earliest
};

struct CellCounts {
    long async_flops = 0;  // DFFASRHQNx1, with set and reset
    long plain_flops = 0;
    long ties = 0;
    long instances = 0;
};

struct Figures {
    long drc = 0;            // 5_route_drc.rpt
    long design_rules = 0;   // slew, capacitance and fanout violations in 6_report.json
    long violations = 0;
    double derate_pct = 0;
    CornerSlack slow;        // the flow's own session, both corners
    CornerSlack fast;        // a session of the fast corner alone
    CornerSlack fast_joint;  // the fast corner in the flow's own session
    CornerSlack slow_alone;  // a session of the slow corner alone
    Latency word_slow, word_fast;  // clk_word, each from its own corner's session
    Latency clock_slow, clock_fast;  // clk_2g, likewise
    CellCounts cells;
    double route_cpu_s = 0;          // detailed routing, 5_2_route.log
    long route_first_violations = 0; // after the detailed router's first pass
    double setup_ws_ns = 0;  // both corners, from 6_report.json
    double hold_ws_ns = 0;
    long instances = 0;
    double instance_area_um2 = 0;
};

// Each reader throws std::runtime_error naming the report when a section or figure is missing
// or a number does not parse.
long count_drc(std::istream& in, const std::string& name);
std::map<std::string, std::string> read_metrics(std::istream& in, const std::string& name);
double metric(const std::map<std::string, std::string>& metrics, const std::string& key, const std::string& name);
CornerSlack corner_slack(std::istream& in, const std::string& corner, const std::string& name);
double derate_pct(std::istream& sdc, const std::string& name);
Latency clock_latency(std::istream& in, const std::string& corner, const std::string& clock, const std::string& name);
CellCounts count_cells(std::istream& netlist, const std::string& name);
double step_cpu_s(std::istream& log, const std::string& name);
long first_pass_violations(std::istream& log, const std::string& name);

struct RunFolders {
    std::string reports;
    std::string logs;
    std::string results;
};

RunFolders run_folders(const std::string& work_home);
Figures read_run(const RunFolders& folders);

// Derate of the SDC that the floorplan step writes, before any placement or routing.
double planned_derate_pct(const RunFolders& folders);

}  // namespace flow
