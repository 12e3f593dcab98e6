#pragma once
#include <cmath>
#include <cstdlib>
#include <istream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "meas/wave.h"

namespace tables {

// CORNERS
struct Corner {
    std::string name;
    std::string models;  // file under models/ngspice of the kit
    double vdd;          // V
    double temp;         // C
};

inline const std::vector<Corner>& corners() {
    static const std::vector<Corner> list = {
        {"tt", "7nm_TT.pm", 0.700, 25.0},
        {"ss_hot", "7nm_SS.pm", 0.665, 85.0},
        {"ss_cold", "7nm_SS.pm", 0.665, -5.0},
        {"ff_cold", "7nm_FF.pm", 0.735, -5.0},
        {"ff_hot_low", "7nm_FF.pm", 0.665, 85.0},  // crossed-corner study only
    };
    return list;
}

inline const Corner& corner(const std::string& name) {
    for (const auto& c : corners())
        if (c.name == name) return c;
    throw std::invalid_argument("unknown corner '" + name + "'");
}

// FIGURES
constexpr double pi = 3.14159265358979323846;

inline double transit_frequency(double gm, double cgg) {
    if (!(cgg > 0.0) || !std::isfinite(gm)) throw std::domain_error("fT needs a finite gm and a positive Cgg");
    return gm / (2.0 * pi * cgg);
}

// Intrinsic delay: the time the device's own current takes to swing its own gate charge over vdd.
inline double gate_delay(double cgg, double vdd, double id) {
    if (!(id > 0.0) || !(cgg > 0.0)) throw std::domain_error("delay needs a positive Id and Cgg");
    return cgg * vdd / id;
}

// PEAK FINDER
struct Peak {
    double x;
    double y;
    size_t index;  // grid point nearest the peak
};

// Largest y, refined by a parabola through its neighbours. A maximum on either end of the grid
// is refused, because the true peak may lie outside the sweep.
inline Peak find_peak(const std::vector<double>& x, const std::vector<double>& y) {
    if (x.size() != y.size() || x.size() < 3) throw std::invalid_argument("peak: need three or more matched points");
    size_t best = 0;
    for (size_t i = 0; i < y.size(); ++i) {
        if (!std::isfinite(x[i]) || !std::isfinite(y[i])) throw std::invalid_argument("peak: non-finite point");
        if (y[i] > y[best]) best = i;
    }
    if (best == 0 || best == y.size() - 1) throw std::runtime_error("peak: maximum at the end of the sweep");

    double x0 = x[best - 1], x1 = x[best], x2 = x[best + 1];
    double y0 = y[best - 1], y1 = y[best], y2 = y[best + 1];
    double d01 = (y1 - y0) / (x1 - x0), d12 = (y2 - y1) / (x2 - x1);
    double curvature = (d12 - d01) / (x2 - x0);
    if (!(curvature < 0.0)) return {x1, y1, best};
    double vertex = 0.5 * (x0 + x1) - d01 / (2.0 * curvature);
    double height = y1 + d01 * (vertex - x1) + curvature * (vertex - x0) * (vertex - x1);
    return {vertex, height, best};
}

// Linear interpolation of y at x0, with x strictly ascending.
inline double interpolate(const std::vector<double>& x, const std::vector<double>& y, double x0) {
    for (size_t i = 1; i < x.size(); ++i)
        if (!(x[i] > x[i - 1])) throw std::invalid_argument("interpolate: abscissa not ascending");
    return meas::at(x, y, x0);
}

// CSV
inline std::vector<std::string> split_csv(const std::string& line) {
    std::vector<std::string> fields;
    std::string field;
    std::istringstream in(line);
    while (std::getline(in, field, ',')) {
        size_t first = field.find_first_not_of(" \t\r");
        size_t last = field.find_last_not_of(" \t\r");
        fields.push_back(first == std::string::npos ? "" : field.substr(first, last - first + 1));
    }
    if (!line.empty() && line.back() == ',') fields.push_back("");
    return fields;
}

inline std::vector<double> parse_row(const std::string& line, size_t columns) {
    auto fields = split_csv(line);
    if (fields.size() != columns)
        throw std::runtime_error("csv: expected " + std::to_string(columns) + " fields, got " +
                                 std::to_string(fields.size()));
    std::vector<double> values;
    for (const auto& field : fields) {
        char* end = nullptr;
        double value = std::strtod(field.c_str(), &end);
        if (field.empty() || *end != '\0' || !std::isfinite(value))
            throw std::runtime_error("csv: bad number '" + field + "'");
        values.push_back(value);
    }
    return values;
}

struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> rows;

    size_t index(const std::string& name) const {
        for (size_t i = 0; i < names.size(); ++i)
            if (names[i] == name) return i;
        throw std::runtime_error("csv: no column " + name);
    }
};

// Comment lines start with '#'. The first other line names the columns.
inline Table parse_table(std::istream& in) {
    Table table;
    std::string line;
    while (std::getline(in, line)) {
        if (line.find_first_not_of(" \t\r") == std::string::npos || line[0] == '#') continue;
        if (table.names.empty()) {
            table.names = split_csv(line);
            continue;
        }
        table.rows.push_back(parse_row(line, table.names.size()));
    }
    if (table.names.empty() || table.rows.empty()) throw std::runtime_error("csv: no header or no rows");
    return table;
}

// DENSITY SUMMARY
struct Summary {
    double j_pft;       // uA/fin
    double ft_peak;     // GHz
    double vgs_pft;     // V
    double vgs_half;    // V at J_pfT/2
    double gmid_half;   // 1/V
    double vgs_fifth;   // V at J_pfT/5
    double gmid_fifth;  // 1/V
};

// One Vds curve, with vgs ascending and j rising with it.
inline Summary summarize(const std::vector<double>& vgs, const std::vector<double>& j,
                         const std::vector<double>& gmid, const std::vector<double>& ft) {
    if (j.size() != vgs.size() || gmid.size() != vgs.size() || ft.size() != vgs.size())
        throw std::invalid_argument("summary: columns of unequal length");
    Peak peak = find_peak(vgs, ft);
    Summary s;
    s.vgs_pft = peak.x;
    s.ft_peak = peak.y;
    s.j_pft = interpolate(vgs, j, peak.x);
    s.vgs_half = interpolate(j, vgs, s.j_pft / 2.0);
    s.gmid_half = interpolate(j, gmid, s.j_pft / 2.0);
    s.vgs_fifth = interpolate(j, vgs, s.j_pft / 5.0);
    s.gmid_fifth = interpolate(j, gmid, s.j_pft / 5.0);
    return s;
}

}
