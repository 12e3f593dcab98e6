#include "pi/linearity.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace pi {

Linearity phase_linearity(const std::vector<double>& phases_ps, double period_ps) {
    if (!(period_ps > 0)) throw std::runtime_error("linearity: period must be positive");
    if (phases_ps.size() < 4) throw std::runtime_error("linearity: fewer than four codes");
    for (size_t c = 0; c < phases_ps.size(); ++c)
        if (!std::isfinite(phases_ps[c]) || phases_ps[c] < 0 || phases_ps[c] >= period_ps)
            throw std::runtime_error("linearity: phase of code " + std::to_string(c) + " outside one period");

    int count = (int)phases_ps.size();
    Linearity result{};
    result.least_step_ps = INFINITY;
    result.greatest_step_ps = -INFINITY;

    // STEPS
    std::vector<double> unwrapped{phases_ps[0]};
    double total = 0;
    int positive = 0;
    for (int c = 0; c < count; ++c) {
        double step = std::remainder(phases_ps[(c + 1) % count] - phases_ps[c], period_ps);
        total += step;
        positive += step > 0;
        result.least_step_ps = std::min(result.least_step_ps, step);
        result.greatest_step_ps = std::max(result.greatest_step_ps, step);
        if (c + 1 < count) unwrapped.push_back(unwrapped.back() + step);
    }
    result.turns = (int)std::lround(total / period_ps);
    result.codes = result.turns == 1 ? positive : 0;
    result.monotonic = result.turns == 1 && positive == count;

    // INL
    double ideal = period_ps / count;
    double low = INFINITY, high = -INFINITY;
    std::vector<double> deviation(count);
    for (int c = 0; c < count; ++c) {
        deviation[c] = unwrapped[c] - c * ideal;
        low = std::min(low, deviation[c]);
        high = std::max(high, deviation[c]);
    }
    result.inl_deg = (high - low) / 2 * 360.0 / period_ps;

    // Both ends of the spread are equally far from that line, so the code named is the one
    // farthest from the mean.
    double mean = 0;
    for (double value : deviation) mean += value / count;
    double farthest = -1;
    for (int c = 0; c < count; ++c)
        if (std::fabs(deviation[c] - mean) > farthest) {
            farthest = std::fabs(deviation[c] - mean);
            result.inl_code = c;
        }
    return result;
}

}
