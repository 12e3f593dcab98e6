#include "op/measure.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <stdexcept>

#include "meas/clock.h"
#include "meas/signal.h"
#include "meas/wave.h"
#include "tables.h"

namespace op {

// PEAK-FT DENSITY
double summary_j_pft(const std::string& summary_path, const std::string& corner, const std::string& device) {
    std::ifstream in(summary_path);
    if (!in) throw std::runtime_error("cannot open " + summary_path);
    std::vector<std::string> names;
    std::string line;
    double found = std::numeric_limits<double>::quiet_NaN();
    int matches = 0;
    while (std::getline(in, line)) {
        if (line.find_first_not_of(" \t\r") == std::string::npos || line[0] == '#') continue;
        auto fields = tables::split_csv(line);
        if (names.empty()) {
            names = fields;
            continue;
        }
        if (fields.size() != names.size())
            throw std::runtime_error(summary_path + ": row of " + std::to_string(fields.size()) + " fields");
        size_t corner_col = names.size(), device_col = names.size(), j_col = names.size();
        for (size_t i = 0; i < names.size(); ++i) {
            if (names[i] == "corner") corner_col = i;
            if (names[i] == "device") device_col = i;
            if (names[i] == "J_pfT_uA_per_fin") j_col = i;
        }
        if (corner_col == names.size() || device_col == names.size() || j_col == names.size())
            throw std::runtime_error(summary_path + ": no corner, device or J_pfT_uA_per_fin column");
        if (fields[corner_col] != corner || fields[device_col] != device) continue;
        char* end = nullptr;
        double value = std::strtod(fields[j_col].c_str(), &end);
        if (fields[j_col].empty() || *end != '\0' || !std::isfinite(value) || !(value > 0))
            throw std::runtime_error(summary_path + ": bad J_pfT '" + fields[j_col] + "'");
        found = value * 1e-6;
        ++matches;
    }
    if (matches != 1)
        throw std::runtime_error(summary_path + ": " + std::to_string(matches) + " rows for " + corner + " " + device);
    return found;
}

double table_j_pft(const std::string& table_path, double vds) {
    std::ifstream in(table_path);
    if (!in) throw std::runtime_error("cannot open " + table_path);
    tables::Table table = tables::parse_table(in);
    size_t vds_col = table.index("vds_V"), vgs_col = table.index("vgs_V"), j_col = table.index("J_uA_per_fin");
    size_t gmid_col = table.index("gm_id_per_V"), ft_col = table.index("ft_GHz");
    std::vector<double> vgs, j, gmid, ft;
    for (const auto& row : table.rows) {
        if (std::fabs(row[vds_col] - vds) > 1e-6) continue;
        vgs.push_back(row[vgs_col]);
        j.push_back(row[j_col]);
        gmid.push_back(row[gmid_col]);
        ft.push_back(row[ft_col]);
    }
    if (vgs.size() < 3) throw std::runtime_error(table_path + ": no sweep at Vds " + std::to_string(vds));
    return tables::summarize(vgs, j, gmid, ft).j_pft * 1e-6;
}

// OPERATING POINT
std::map<std::string, double> read_operating_point(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::map<std::string, double> nodes;
    std::string line;
    size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        size_t equal = line.find(" = ");
        std::string where = path + ":" + std::to_string(number);
        if (equal == std::string::npos) throw std::runtime_error(where + ": no ' = ' in '" + line + "'");
        std::string name = line.substr(0, line.find_first_of(" \t"));
        std::string text = line.substr(equal + 3);
        while (!text.empty() && std::isspace((unsigned char)text.back())) text.pop_back();
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (name.empty() || text.empty() || *end != '\0' || !std::isfinite(value))
            throw std::runtime_error(where + ": cannot read '" + line + "'");
        if (name.find_first_of("#@()") != std::string::npos) continue;
        nodes[name] = value;
    }
    if (nodes.empty()) throw std::runtime_error(path + ": no node voltages");
    return nodes;
}

// PHASES
std::vector<Phase> active_phases(const std::vector<double>& time, const std::vector<double>& drive, double start,
                                 double stop) {
    auto edges = meas::crossings(time, drive, 0.0, start, stop);
    std::vector<Phase> phases;
    for (size_t i = 0; i + 1 < edges.size(); ++i)
        if (edges[i].rising && !edges[i + 1].rising) phases.push_back({edges[i].time, edges[i + 1].time});
    return phases;
}

// PAIR DENSITY
Density pair_density(const std::vector<double>& time, const std::vector<double>& current,
                     const std::vector<double>& clock_drive, double fins, double start, double stop) {
    meas::require_wave(time, current, "pair current");
    meas::require_wave(time, clock_drive, "pair clock");
    if (!(fins > 0)) throw std::runtime_error("pair density: fin count must be positive");
    auto phases = active_phases(time, clock_drive, start, stop);
    if (phases.empty()) throw std::runtime_error("pair density: no whole clock phase in the window");

    Density density{INFINITY, -INFINITY, -INFINITY, (long)phases.size()};
    for (const auto& phase : phases) {
        double value = meas::window_mean(time, current, phase.begin, phase.end) / fins;
        density.least = std::min(density.least, value);
        density.greatest = std::max(density.greatest, value);
    }
    for (size_t i = 0; i < time.size(); ++i)
        if (time[i] >= start && time[i] <= stop) density.peak = std::max(density.peak, current[i] / fins);
    return density;
}

// HEADROOM
std::vector<double> saturation_margin(const std::vector<double>& drain, const std::vector<double>& source,
                                      const std::vector<double>& vdsat, bool pmos) {
    if (drain.empty() || drain.size() != source.size() || drain.size() != vdsat.size())
        throw std::runtime_error("saturation margin: empty or unequal vectors");
    std::vector<double> margin(drain.size());
    for (size_t i = 0; i < drain.size(); ++i) {
        meas::require_finite(drain[i], "drain");
        meas::require_finite(source[i], "source");
        meas::require_finite(vdsat[i], "vdsat");
        double vds = pmos ? source[i] - drain[i] : drain[i] - source[i];
        margin[i] = vds - std::fabs(vdsat[i]);
    }
    return margin;
}

Least least_in_window(const std::vector<double>& time, const std::vector<double>& values, double start,
                      double stop) {
    meas::require_wave(time, values, "least");
    meas::require_window(time, start, stop, "least");
    Least least{meas::at(time, values, start), start};
    double end_value = meas::at(time, values, stop);
    if (end_value < least.value) least = {end_value, stop};
    for (size_t i = 0; i < time.size(); ++i)
        if (time[i] >= start && time[i] <= stop && values[i] < least.value) least = {values[i], time[i]};
    return least;
}

Least least_at(const std::vector<double>& time, const std::vector<double>& values,
               const std::vector<double>& instants) {
    meas::require_wave(time, values, "least");
    if (instants.empty()) throw std::runtime_error("least: no instants");
    Least least{INFINITY, 0};
    for (double instant : instants) {
        double value = meas::at(time, values, instant);
        if (value < least.value) least = {value, instant};
    }
    return least;
}

std::vector<double> clock_crossings(const std::vector<double>& time, const std::vector<double>& clock, double start,
                                    double stop) {
    std::vector<double> instants;
    for (const auto& edge : meas::crossings(time, clock, 0.0, start, stop)) instants.push_back(edge.time);
    return instants;
}

// LATCH OUTPUT SWING
Swing held_swing(const std::vector<double>& time, const std::vector<double>& output, const std::vector<double>& hold_drive,
                 double start, double stop) {
    meas::require_wave(time, output, "latch output");
    auto phases = active_phases(time, hold_drive, start, stop);
    if (phases.empty()) throw std::runtime_error("swing: no whole hold phase in the window");
    Swing swing{INFINITY, INFINITY, 0, 0};
    for (const auto& phase : phases) {
        double value = meas::at(time, output, 0.5 * (phase.begin + phase.end));
        if (value >= 0) {
            swing.least_high = std::min(swing.least_high, value);
            ++swing.high_count;
        } else {
            swing.least_low = std::min(swing.least_low, -value);
            ++swing.low_count;
        }
    }
    return swing;
}

// WORST OF A SET
Named least_of(const std::vector<Named>& items) {
    if (items.empty()) throw std::runtime_error("least of an empty set");
    Named best = items.front();
    for (const auto& item : items) {
        meas::require_finite(item.value, item.name);
        if (item.value < best.value) best = item;
    }
    return best;
}

Named greatest_of(const std::vector<Named>& items) {
    if (items.empty()) throw std::runtime_error("greatest of an empty set");
    Named best = items.front();
    for (const auto& item : items) {
        meas::require_finite(item.value, item.name);
        if (item.value > best.value) best = item;
    }
    return best;
}

}
