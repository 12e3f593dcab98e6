#include "flow/reports.h"

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace flow {

namespace {

std::string trim(const std::string& text) {
    size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) return "";
    size_t last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

bool starts_with(const std::string& text, const std::string& prefix) {
    return text.compare(0, prefix.size(), prefix) == 0;
}

double parse_number(const std::string& text, const std::string& what, const std::string& name) {
    std::string value = trim(text);
    char* end = nullptr;
    double number = std::strtod(value.c_str(), &end);
    if (value.empty() || end != value.c_str() + value.size() || !std::isfinite(number))
        throw std::runtime_error(name + ": " + what + " is not a number: '" + value + "'");
    return number;
}

std::ifstream open(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("missing flow report " + path);
    return in;
}

}  // namespace

// ROUTING DRC
// Every violation opens with its type and closes with its box, so a cut report shows as a type
// without a box.
long count_drc(std::istream& in, const std::string& name) {
    long types = 0;
    long boxes = 0;
    std::string line;
    while (std::getline(in, line)) {
        std::string text = trim(line);
        if (starts_with(text, "violation type:")) ++types;
        if (starts_with(text, "bbox")) ++boxes;
    }
    if (types != boxes)
        throw std::runtime_error(name + ": " + std::to_string(types) + " violation types against " + std::to_string(boxes) + " boxes");
    return types;
}

// METRICS
// 6_report.json is one flat object. Values are kept as text and parsed when asked for.
std::map<std::string, std::string> read_metrics(std::istream& in, const std::string& name) {
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    size_t open_brace = text.find('{');
    size_t close_brace = text.rfind('}');
    if (open_brace == std::string::npos || close_brace == std::string::npos || close_brace < open_brace)
        throw std::runtime_error(name + ": no JSON object");

    std::map<std::string, std::string> metrics;
    size_t at = open_brace + 1;
    while (at < close_brace) {
        size_t key_start = text.find('"', at);
        if (key_start == std::string::npos || key_start > close_brace) break;
        size_t key_end = text.find('"', key_start + 1);
        size_t colon = text.find(':', key_end);
        if (key_end == std::string::npos || colon == std::string::npos || colon > close_brace)
            throw std::runtime_error(name + ": unparsed entry near offset " + std::to_string(key_start));
        std::string key = text.substr(key_start + 1, key_end - key_start - 1);

        size_t value_start = colon + 1;
        while (value_start < close_brace && std::isspace(static_cast<unsigned char>(text[value_start]))) ++value_start;
        size_t value_end = value_start;
        if (text[value_start] == '"') {
            value_end = text.find('"', value_start + 1);
            if (value_end == std::string::npos) throw std::runtime_error(name + ": unterminated string for " + key);
            metrics[key] = text.substr(value_start + 1, value_end - value_start - 1);
            ++value_end;
        } else {
            value_end = text.find_first_of(",}", value_start);
            metrics[key] = trim(text.substr(value_start, value_end - value_start));
        }
        at = text.find_first_of(",}", value_end);
        if (at == std::string::npos) break;
        ++at;
    }
    if (metrics.empty()) throw std::runtime_error(name + ": no metrics");
    return metrics;
}

double metric(const std::map<std::string, std::string>& metrics, const std::string& key, const std::string& name) {
    auto found = metrics.find(key);
    if (found == metrics.end()) throw std::runtime_error(name + ": no " + key);
    return parse_number(found->second, key, name);
}

// SLACK AT ONE CORNER
// The section is the one that the flow's final report hook appends for each corner.
CornerSlack corner_slack(std::istream& in, const std::string& corner, const std::string& name) {
    const std::string heading = "finish report_worst_slack corner " + corner;
    std::string line;
    bool inside = false;
    bool found = false;
    double unit_ns = 0;
    bool have_setup = false, have_hold = false;
    CornerSlack slack;

    while (std::getline(in, line)) {
        std::string text = trim(line);
        if (!inside) {
            if (text == heading) inside = found = true;
            continue;
        }
        if (starts_with(text, "=====")) break;

        if (starts_with(text, "time_unit_s ")) {
            double unit_s = parse_number(text.substr(12), "time unit at " + corner, name);
            if (unit_s <= 0) throw std::runtime_error(name + ": time unit at " + corner + " is not positive");
            unit_ns = unit_s * 1e9;
        } else if (starts_with(text, "worst slack max ")) {
            slack.setup_ns = parse_number(text.substr(16), "setup slack at " + corner, name);
            have_setup = true;
        } else if (starts_with(text, "worst slack min ")) {
            slack.hold_ns = parse_number(text.substr(16), "hold slack at " + corner, name);
            have_hold = true;
        }
    }

    if (!found) throw std::runtime_error(name + ": no section '" + heading + "'");
    if (unit_ns == 0) throw std::runtime_error(name + ": no time unit at corner " + corner);
    if (!have_setup) throw std::runtime_error(name + ": no setup slack at corner " + corner);
    if (!have_hold) throw std::runtime_error(name + ": no hold slack at corner " + corner);
    slack.setup_ns *= unit_ns;
    slack.hold_ns *= unit_ns;
    slack.unit_ns = unit_ns;
    return slack;
}

// DERATE
// Only derates on the whole design count. A line without -early or -late sets both, and one
// without a delay type sets cell and net delays. A combination of edge and path kind that no line
// sets is not derated, and the smallest spread from 1 is returned. A derate on objects may only
// widen the spread, because a narrower one would time those objects below the figure returned.
double derate_pct(std::istream& sdc, const std::string& name) {
    enum { early, late };
    enum { cell, net };
    std::array<double, 16> factor;
    factor.fill(NAN);
    auto slot = [](int timing, int type, int edge, int path) { return ((timing * 2 + type) * 2 + edge) * 2 + path; };

    std::vector<std::pair<std::vector<int>, double>> scoped;

    std::string line, command;
    while (std::getline(sdc, line)) {
        command += line;
        if (!command.empty() && command.back() == '\\') {
            command.pop_back();
            command += ' ';
            continue;
        }
        std::istringstream words(command);
        command.clear();
        std::string word;
        if (!(words >> word) || word != "set_timing_derate") continue;

        std::vector<int> timings, types, edges, paths;
        bool check_only = false;
        std::string value;
        std::string objects;
        while (words >> word) {
            if (word == "-early") timings.push_back(early);
            else if (word == "-late") timings.push_back(late);
            else if (word == "-cell_delay") types.push_back(cell);
            else if (word == "-net_delay") types.push_back(net);
            else if (word == "-cell_check") check_only = true;
            else if (word == "-rise") edges.push_back(0);
            else if (word == "-fall") edges.push_back(1);
            else if (word == "-data") paths.push_back(0);
            else if (word == "-clock") paths.push_back(1);
            else if (value.empty()) value = word;
            else objects += word;
        }
        if (value.empty()) throw std::runtime_error(name + ": set_timing_derate without a factor");
        double number = parse_number(value, "derate factor", name);
        if (check_only && types.empty()) continue;

        if (timings.empty()) timings = {early, late};
        if (types.empty()) types = {cell, net};
        if (edges.empty()) edges = {0, 1};
        if (paths.empty()) paths = {0, 1};
        std::vector<int> slots;
        for (int timing : timings)
            for (int type : types)
                for (int edge : edges)
                    for (int path : paths) slots.push_back(slot(timing, type, edge, path));
        if (!objects.empty()) {
            scoped.emplace_back(slots, number);
            continue;
        }
        for (int index : slots) factor[index] = number;
    }

    auto spread = [&](int index, double number) {
        if (std::isnan(number)) number = 1;
        bool is_early = index / 8 == early;
        return 100 * (is_early ? 1 - number : number - 1);
    };
    for (const auto& [slots, number] : scoped)
        for (int index : slots)
            if (spread(index, number) < spread(index, factor[index]))
                throw std::runtime_error(name + ": a derate on objects is below the global one");

    double smallest = INFINITY;
    for (int index = 0; index < 16; ++index) smallest = std::min(smallest, spread(index, factor[index]));
    return smallest;
}

// CLOCK LATENCY
// The line that the corner's section carries for each clock, in the section's time unit.
Latency clock_latency(std::istream& in, const std::string& corner, const std::string& clock, const std::string& name) {
    const std::string heading = "finish report_worst_slack corner " + corner;
    const std::string prefix = "latency " + clock + " ";
    std::string line;
    bool inside = false;
    bool found = false;
    bool have_latency = false;
    double unit_ns = 0;
    Latency latency;

    while (std::getline(in, line)) {
        std::string text = trim(line);
        if (!inside) {
            if (text == heading) inside = found = true;
            continue;
        }
        if (starts_with(text, "=====")) break;

        if (starts_with(text, "time_unit_s ")) {
            double unit_s = parse_number(text.substr(12), "time unit at " + corner, name);
            if (unit_s <= 0) throw std::runtime_error(name + ": time unit at " + corner + " is not positive");
            unit_ns = unit_s * 1e9;
        } else if (starts_with(text, prefix)) {
            std::istringstream words(text.substr(prefix.size()));
            std::string max_word, late, min_word, early, extra;
            if (!(words >> max_word >> late >> min_word >> early) || (words >> extra) || max_word != "max" || min_word != "min")
                throw std::runtime_error(name + ": unparsed latency line '" + text + "'");
            latency.late_ns = parse_number(late, clock + " latency at " + corner, name);
            latency.early_ns = parse_number(early, clock + " latency at " + corner, name);
            have_latency = true;
        }
    }

    if (!found) throw std::runtime_error(name + ": no section '" + heading + "'");
    if (unit_ns == 0) throw std::runtime_error(name + ": no time unit at corner " + corner);
    if (!have_latency) throw std::runtime_error(name + ": no latency of " + clock + " at corner " + corner);
    if (latency.early_ns > latency.late_ns)
        throw std::runtime_error(name + ": earliest " + clock + " edge after its latest at corner " + corner);
    latency.late_ns *= unit_ns;
    latency.early_ns *= unit_ns;
    return latency;
}

// CELLS OF THE FINAL NETLIST
// Every instance line of the netlist opens with its master.
CellCounts count_cells(std::istream& netlist, const std::string& name) {
    CellCounts counts;
    bool module = false, end = false;
    std::string line;
    while (std::getline(netlist, line)) {
        std::istringstream words(line);
        std::string master;
        if (!(words >> master)) continue;
        if (master == "module") module = true;
        if (master == "endmodule") end = true;
        if (master.find("_ASAP7_") == std::string::npos) continue;

        ++counts.instances;
        if (starts_with(master, "DFFASRHQN")) ++counts.async_flops;
        else if (starts_with(master, "DFF")) ++counts.plain_flops;
        else if (starts_with(master, "TIEHI") || starts_with(master, "TIELO")) ++counts.ties;
    }
    if (!module || !end) throw std::runtime_error(name + ": not a whole netlist");
    if (counts.instances == 0) throw std::runtime_error(name + ": no kit cells");
    return counts;
}

// CPU OF ONE FLOW STEP
// The flow closes every step's log with its elapsed and CPU time.
double step_cpu_s(std::istream& log, const std::string& name) {
    const std::string marker = "CPU time: user ";
    std::string line, last;
    while (std::getline(log, line))
        if (line.find(marker) != std::string::npos) last = line;
    if (last.empty()) throw std::runtime_error(name + ": no CPU time");

    std::istringstream words(last.substr(last.find(marker) + marker.size()));
    std::string user, sys_word, sys;
    if (!(words >> user >> sys_word >> sys) || sys_word != "sys")
        throw std::runtime_error(name + ": unparsed CPU time '" + trim(last) + "'");
    return parse_number(user, "user CPU", name) + parse_number(sys, "system CPU", name);
}

// DETAILED ROUTER'S FIRST PASS
long first_pass_violations(std::istream& log, const std::string& name) {
    const std::string marker = "Number of violations = ";
    std::string line;
    bool first_pass = false;
    while (std::getline(log, line)) {
        if (line.find("Start 0th optimization iteration") != std::string::npos) first_pass = true;
        size_t at = line.find(marker);
        if (!first_pass || at == std::string::npos) continue;

        std::string value = trim(line.substr(at + marker.size()));
        if (!value.empty() && value.back() == '.') value.pop_back();
        double number = parse_number(value, "first-pass violations", name);
        if (number < 0 || number != std::floor(number)) throw std::runtime_error(name + ": first-pass violations are not a count");
        return static_cast<long>(number);
    }
    throw std::runtime_error(name + (first_pass ? ": no violation count after the first pass" : ": no first pass"));
}

// ONE RUN
namespace {

long count_metric(const std::map<std::string, std::string>& metrics, const std::string& key, const std::string& name) {
    double number = metric(metrics, key, name);
    if (number < 0 || number != std::floor(number)) throw std::runtime_error(name + ": " + key + " is not a count");
    return static_cast<long>(number);
}

}  // namespace

RunFolders run_folders(const std::string& work_home) {
    const std::string design = "/asap7/lane_logic/base";
    return {work_home + "/reports" + design, work_home + "/logs" + design, work_home + "/results" + design};
}

Figures read_run(const RunFolders& folders) {
    Figures figures;

    std::string drc_path = folders.reports + "/5_route_drc.rpt";
    std::ifstream drc = open(drc_path);
    figures.drc = count_drc(drc, drc_path);

    std::string json_path = folders.logs + "/6_report.json";
    std::ifstream json = open(json_path);
    auto metrics = read_metrics(json, json_path);
    for (const char* key : {"finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout"})
        figures.design_rules += count_metric(metrics, key, json_path);
    figures.violations = figures.drc + figures.design_rules;
    figures.instances = count_metric(metrics, "finish__design__instance__count", json_path);
    figures.instance_area_um2 = metric(metrics, "finish__design__instance__area", json_path);

    // SLACK AND LATENCY
    // The rows of each corner come from the flow's own session at the slow corner and from the
    // fast corner's session of its own. Each corner's session gives that corner's clock latency.
    std::string finish_path = folders.reports + "/6_finish.rpt";
    auto read_slack = [](const std::string& path, const std::string& corner) {
        std::ifstream in = open(path);
        return corner_slack(in, corner, path);
    };
    auto read_latency = [](const std::string& path, const std::string& corner, const std::string& clock) {
        std::ifstream in = open(path);
        return clock_latency(in, corner, clock, path);
    };
    figures.slow = read_slack(finish_path, "slow");
    figures.fast_joint = read_slack(finish_path, "fast");

    std::string fast_path = folders.reports + "/6_session_fast.rpt";
    std::string slow_path = folders.reports + "/6_session_slow.rpt";
    figures.fast = read_slack(fast_path, "fast");
    figures.slow_alone = read_slack(slow_path, "slow");
    figures.word_fast = read_latency(fast_path, "fast", "clk_word");
    figures.clock_fast = read_latency(fast_path, "fast", "clk_2g");
    figures.word_slow = read_latency(slow_path, "slow", "clk_word");
    figures.clock_slow = read_latency(slow_path, "slow", "clk_2g");

    // The metrics are in the time unit of the corner sections, and the worse corner of the
    // flow's own session must match their worst slack to within one unit.
    for (double unit_ns : {figures.fast_joint.unit_ns, figures.fast.unit_ns, figures.slow_alone.unit_ns})
        if (unit_ns != figures.slow.unit_ns) throw std::runtime_error(finish_path + ": sessions in different time units");
    figures.setup_ws_ns = figures.slow.unit_ns * metric(metrics, "finish__timing__setup__ws", json_path);
    figures.hold_ws_ns = figures.slow.unit_ns * metric(metrics, "finish__timing__hold__ws", json_path);
    const double agreement_ns = figures.slow.unit_ns;
    if (std::fabs(std::min(figures.slow.setup_ns, figures.fast_joint.setup_ns) - figures.setup_ws_ns) > agreement_ns ||
        std::fabs(std::min(figures.slow.hold_ns, figures.fast_joint.hold_ns) - figures.hold_ws_ns) > agreement_ns)
        throw std::runtime_error(finish_path + ": corner slacks disagree with " + json_path);

    // CELLS AND ROUTER
    std::string netlist_path = folders.results + "/6_final.v";
    std::ifstream netlist = open(netlist_path);
    figures.cells = count_cells(netlist, netlist_path);

    std::string route_path = folders.logs + "/5_2_route.log";
    {
        std::ifstream route = open(route_path);
        figures.route_cpu_s = step_cpu_s(route, route_path);
    }
    {
        std::ifstream route = open(route_path);
        figures.route_first_violations = first_pass_violations(route, route_path);
    }

    std::string sdc_path = folders.results + "/6_final.sdc";
    std::ifstream sdc = open(sdc_path);
    figures.derate_pct = derate_pct(sdc, sdc_path);
    return figures;
}

double planned_derate_pct(const RunFolders& folders) {
    std::string sdc_path = folders.results + "/2_floorplan.sdc";
    std::ifstream sdc = open(sdc_path);
    return derate_pct(sdc, sdc_path);
}

}  // namespace flow
