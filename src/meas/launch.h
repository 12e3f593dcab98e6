#pragma once
#include <vector>

namespace meas {

struct LaunchTiming {
    double delay_min;   // s, clock fall to a line crossing
    double delay_max;
    int line_min;       // line that set delay_min
    int line_max;
    long changes;
    std::vector<long> line_changes;
    double period_min;  // s, fall to fall and rise to rise
    double period_max;
    double high_min;    // s, rise to the next fall
    double high_max;
};

// The lines change on the clock fall and are read on the rise. Every crossing of a line
// inside [start, stop] is timed from the clock fall before it, lines and clock alike at half
// the supply at that instant. A crossing more than half the local period after its fall
// throws, because it may then reach the capturing rise.
LaunchTiming launch_timing(const std::vector<double>& time, const std::vector<double>& clock,
                           const std::vector<double>& supply, const std::vector<std::vector<double>>& lines,
                           double start, double stop);

}
