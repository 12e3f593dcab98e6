#pragma once
#include <vector>

namespace pi {

struct Linearity {
    bool monotonic;        // every step positive and one turn over the codes
    int codes;             // positive steps, 0 when the codes do not make one turn
    int turns;             // sum of the wrapped steps in clock periods
    double inl_deg;        // of the 8 GHz clock
    int inl_code;          // code farthest from the mean deviation
    double least_step_ps;
    double greatest_step_ps;
};

// Phases in ps, one a code, each in [0, period_ps). Every step is wrapped into half a period
// either way. The line has a slope of one period over all the codes, and its offset sets the
// worst deviation as low as it goes, so the INL is half the spread of the deviations.
Linearity phase_linearity(const std::vector<double>& phases_ps, double period_ps = 125.0);

}
