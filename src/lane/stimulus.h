#pragma once
#include <string>
#include <vector>

namespace lane {

// A piecewise-linear source as (time, value) corners.
using Pwl = std::vector<std::pair<double, double>>;

// NRZ levels of one leg: bit k holds common + sign * swing from start + k ui, with linear
// edges of the given width centred on each bit boundary. sign is +1 for the P leg and -1 for
// the N leg. Before start the leg sits at the common mode (idle -1) or at the level of the
// idle bit (0 or 1).
Pwl nrz_leg(const std::vector<int>& bits, double start, double ui, double edge, double common,
            double swing, int sign, int idle = -1);

// ngspice PWL text, one corner a pair.
std::string pwl_text(const Pwl& corners);

// The same corners as the value of a B source. A PWL source stops the time step at each of its
// corners, and a long NRZ leg then costs about a seventh of a lane deck's time points. Inside a
// B source they set no breakpoint, and the step control follows the edges alone.
std::string pwl_function(const Pwl& corners);

// INTERPOLATOR DECODE
struct PiLines {
    int units[16];  // u0..u15, thermometer: the first n lines high give the Q pair n units
    int sign_i;     // 1 inverts the I contribution
    int sign_q;
};

// Code 0..63, 16 codes a quadrant, phase rising with code. Each one-code step changes one
// unit line; a polarity changes only where its pair's weight is zero.
PiLines pi_decode(int code);

}
