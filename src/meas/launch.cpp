#include "launch.h"

#include "clock.h"
#include "signal.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

namespace meas {

namespace {

std::vector<double> above_half_supply(const std::vector<double>& time, const std::vector<double>& volts,
                                      const std::vector<double>& supply, const std::string& what) {
    require_wave(time, volts, what);
    std::vector<double> offset(volts.size());
    for (size_t i = 0; i < volts.size(); ++i) offset[i] = volts[i] - supply[i] / 2;
    return offset;
}

std::string picoseconds(double seconds) {
    char text[32];
    std::snprintf(text, sizeof text, "%.2f ps", seconds * 1e12);
    return text;
}

std::string nanoseconds(double seconds) {
    char text[32];
    std::snprintf(text, sizeof text, "%.4f ns", seconds * 1e9);
    return text;
}

}  // namespace

LaunchTiming launch_timing(const std::vector<double>& time, const std::vector<double>& clock,
                           const std::vector<double>& supply, const std::vector<std::vector<double>>& lines,
                           double start, double stop) {
    // INPUT CHECKS
    require_wave(time, supply, "launch supply");
    for (double level : supply)
        if (!(level > 0)) throw std::runtime_error("launch: supply not positive");
    require_window(time, start, stop, "launch");
    if (lines.empty()) throw std::runtime_error("launch: no lines");

    // CLOCK EDGES
    auto clock_offset = above_half_supply(time, clock, supply, "launch clock");
    std::vector<double> falls;
    for (const auto& edge : crossings(time, clock_offset, 0.0, time.front(), time.back()))
        if (!edge.rising) falls.push_back(edge.time);

    LaunchTiming timing{INFINITY, -INFINITY, -1, -1, 0, std::vector<long>(lines.size(), 0),
                        INFINITY, -INFINITY, INFINITY, -INFINITY};
    auto window_edges = crossings(time, clock_offset, 0.0, start, stop);
    for (size_t i = 0; i < window_edges.size(); ++i) {
        if (i >= 2) {
            double period = window_edges[i].time - window_edges[i - 2].time;
            timing.period_min = std::min(timing.period_min, period);
            timing.period_max = std::max(timing.period_max, period);
        }
        if (i >= 1 && window_edges[i - 1].rising && !window_edges[i].rising) {
            double high = window_edges[i].time - window_edges[i - 1].time;
            timing.high_min = std::min(timing.high_min, high);
            timing.high_max = std::max(timing.high_max, high);
        }
    }
    if (!std::isfinite(timing.period_min) || !std::isfinite(timing.high_min))
        throw std::runtime_error("launch: fewer than one whole clock cycle in the window");

    // LINE CHANGES
    for (size_t line = 0; line < lines.size(); ++line) {
        std::string name = "launch line " + std::to_string(line);
        auto offset = above_half_supply(time, lines[line], supply, name);
        for (const auto& change : crossings(time, offset, 0.0, start, stop)) {
            auto next = std::upper_bound(falls.begin(), falls.end(), change.time);
            if (next == falls.begin())
                throw std::runtime_error(name + ": change at " + nanoseconds(change.time) + " has no clock fall before it");
            double fall = *(next - 1);
            double delay = change.time - fall;

            // The last words of a deck can change after the last fall that the deck holds. Their
            // half period is then taken from the fall-to-fall period before them.
            double period;
            if (next != falls.end())
                period = *next - fall;
            else if (next - 1 != falls.begin())
                period = fall - *(next - 2);
            else
                throw std::runtime_error(name + ": change at " + nanoseconds(change.time) +
                                         " has no whole clock period around it");
            double half_period = period / 2;
            if (delay > half_period)
                throw std::runtime_error(name + ": change at " + nanoseconds(change.time) + " comes " +
                                         picoseconds(delay) + " after its clock fall, beyond half the period");

            if (delay < timing.delay_min) {
                timing.delay_min = delay;
                timing.line_min = (int)line;
            }
            if (delay > timing.delay_max) {
                timing.delay_max = delay;
                timing.line_max = (int)line;
            }
            ++timing.line_changes[line];
            ++timing.changes;
        }
    }
    if (timing.changes == 0) throw std::runtime_error("launch: no line changes in the window");
    return timing;
}

}
