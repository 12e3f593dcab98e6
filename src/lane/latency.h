#pragma once
#include <string>

#include "lane/spice.h"
#include "meas/wave.h"

namespace lane {

// DATA STEP
// One step up reaches the data demultiplexer from a source of about the data buffer's output
// resistance. It is timed half a clock period from the even sampling instants of code 0 at tt,
// which leaves room for the clock path delay of the other corners.
constexpr double latency_settle = 0.5e-9;      // clock path running, pipeline flushed
constexpr double step_time = 0.69e-9;
constexpr double latency_stop = 2.3e-9;        // three clk_2g cycles after the step
constexpr double step_swing = 0.05;            // a leg, 100 mV differential
constexpr double step_source = 120;            // ohm
// At 4 ps the time step collapsed at the package node at ff_cold, 0.16 ns after the data step,
// and at 6 ps at ss_cold with the wire load doubled.
constexpr double latency_max_step = 3e-12;
constexpr double clear_margin = 10e-12;        // least distance of the step from an instant

std::string latency_deck(const Corner& corner, int pi_code);

// The interpolator code whose data sampling instants (ps in [0, 125), even and odd latches)
// lie farthest from the step, so the step never meets an instant whatever the clock path's
// delay at the corner.
int latency_code(const std::vector<double>& even_ps, const std::vector<double>& odd_ps);

struct Latency {
    int words;           // clk_2g rises from the sampling of data[0] to the capture of its word
    int words_latest;    // the same for data[7], sampled latest
    int position;        // even position (0..3) of the bit that the step reached first
    double margin_ps;    // the step's distance from the nearest even sampling instant
};

// From the deck's waveforms: the data-latch clock (clock), the latch input (data), clk_2g and
// the even deserialiser outputs d0 d2 d4 d6. lead is the latch's decision lead ahead of its
// clock crossing. Throws when the step is missing or lies within clear_margin of a sampling
// instant, or when a word is undecided.
Latency measure_latency(const meas::Wave& wave, double lead, double vdd);

}
