#pragma once
#include <array>

#include "model/params.h"

namespace model {

// Sampling instants over one turn of the interpolator, unwrapped so that neighbouring codes
// differ by less than half a period. The odd latches are placed after the even data latch and
// each error latch beside its data latch.
struct InstantTable {
    double period_ps = 0;
    double turn_ps = 0;  // delay added by one turn of 64 codes, minus a period if the phase falls with code
    std::array<std::array<double, pi_codes>, latches> unwrapped_ps{};
};

// Throws when the instants do not move by exactly one period over the 64 codes, or when the
// latches turn in different directions. An interpolator whose phase falls with code is taken
// as it is, so the logic meets it as the lane would.
InstantTable unwrap_instants(const Params& params);

// Wrapped into (-period/2, period/2].
double wrap_phase(double delta_ps, double period_ps);

// An interpolator position counts codes without wrapping, so code = position mod 64 and
// every 64 codes add one turn of delay.
long follow_code(long position, int code);
int code_of(long position);
long turn_of(long position);

// SAMPLING INSTANT
// Absolute instant of a latch in clock period k at the given position.
double sampling_instant_ps(const InstantTable& table, int latch, long period, long position);

}
