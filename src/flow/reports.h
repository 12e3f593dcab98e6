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

struct Figures {
    long drc = 0;            // 5_route_drc.rpt
    long design_rules = 0;   // slew, capacitance and fanout violations in 6_report.json
    long violations = 0;
    double derate_pct = 0;
    CornerSlack slow;
    CornerSlack fast;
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
