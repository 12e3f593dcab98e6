#pragma once
#include <vector>

namespace meas {

struct Crossing {
    double time;
    bool rising;
};

// Every crossing of level inside [start, stop], linearly interpolated. A sample exactly at
// the level belongs to the side above it.
std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& volts,
                                double level, double start, double stop);

struct Spacing {
    double worst_deviation;  // signed, the largest |gap - nominal|
    long worst_index;        // the gap between crossings worst_index and worst_index + 1
    double least;
    double greatest;
    long gaps;
};

// Crossings must be in time order and alternate in direction.
Spacing crossing_spacing(const std::vector<Crossing>& edges, double nominal = 62.5e-12);

}
