#include "clock.h"

#include "signal.h"

#include <cmath>
#include <stdexcept>

namespace meas {

std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& volts,
                                double level, double start, double stop) {
    require_wave(time, volts, "crossings");
    require_finite(level, "crossings level");
    require_window(time, start, stop, "crossings");

    std::vector<Crossing> edges;
    for (size_t i = 1; i < time.size(); ++i) {
        bool was_above = volts[i - 1] >= level;
        bool is_above = volts[i] >= level;
        if (was_above == is_above) continue;

        double t = time[i - 1];
        if (time[i] > time[i - 1])
            t += (level - volts[i - 1]) * (time[i] - time[i - 1]) / (volts[i] - volts[i - 1]);
        if (t >= start && t <= stop) edges.push_back({t, is_above});
    }
    return edges;
}

Spacing crossing_spacing(const std::vector<Crossing>& edges, double nominal) {
    require_finite(nominal, "spacing nominal");
    if (!(nominal > 0)) throw std::runtime_error("spacing: nominal must be positive");
    if (edges.size() < 2) throw std::runtime_error("spacing: fewer than two crossings");

    Spacing spacing{0.0, -1, INFINITY, -INFINITY, long(edges.size()) - 1};
    for (size_t i = 1; i < edges.size(); ++i) {
        require_finite(edges[i].time, "spacing crossing");
        require_finite(edges[i - 1].time, "spacing crossing");
        if (edges[i].rising == edges[i - 1].rising)
            throw std::runtime_error("spacing: two crossings in the same direction");
        double gap = edges[i].time - edges[i - 1].time;
        if (gap < 0) throw std::runtime_error("spacing: crossings out of time order");

        spacing.least = std::fmin(spacing.least, gap);
        spacing.greatest = std::fmax(spacing.greatest, gap);
        double deviation = gap - nominal;
        if (spacing.worst_index < 0 || std::fabs(deviation) > std::fabs(spacing.worst_deviation)) {
            spacing.worst_deviation = deviation;
            spacing.worst_index = long(i) - 1;
        }
    }
    return spacing;
}

}
