#pragma once
#include <string>
#include <vector>

namespace meas {

struct Wave {
    std::vector<std::string> names;        // column names after the scale
    std::vector<double> scale;             // time or frequency
    std::vector<std::vector<double>> cols; // one vector a name

    const std::vector<double>& col(const std::string& name) const;
    bool has(const std::string& name) const;
};

// Throws std::runtime_error on a missing file, a missing header, a short row or a bad number.
Wave read_wrdata(const std::string& path);

// Linear interpolation of column y at x; throws outside the scale.
double at(const std::vector<double>& scale, const std::vector<double>& y, double x);

}
