#pragma once
#include <string>
#include <vector>

#include "lane/spice.h"
#include "meas/wave.h"

namespace lane {

constexpr int ctle_code_count = 8;

// RESPONSE WALK
// Two copies of driver, channel and front end run the same PRBS7 pattern while the CTLE code
// steps through 0..7, one segment a code. In each segment one bit is 1 in copy "one" and 0 in
// copy "zero", so half their difference is that code's response to a unit bit, taken with the
// stream at its real amplitude around it.
constexpr double channel_delay = 1e-9;    // flat delay of the channel model
constexpr int lead_bits = 2;              // driver at common mode
constexpr int history_bits = 12;          // pattern ahead of the first flipped bit
constexpr int segment_bits = 32;
constexpr int switch_lead_bits = 3;       // code switch ahead of the flipped bit's arrival
constexpr double response_step = 1e-12;
constexpr double response_time_step = 5e-12;
// At dlev 0 the error buffer rests 145 mV off balance, and the operating point of the error
// latches with their clocks resting fails. Near mid code they rest close to balance.
constexpr int walk_dlev = 32;

struct WalkPlan {
    std::vector<int> bits;       // pattern of copy "zero"
    std::vector<int> flipped;    // bit index a code
    std::vector<double> switches;  // time at which each code takes over
    double start;                // centre of the first bit's edge
    double stop;
};

WalkPlan response_plan();

// Bit edge centre of a bit of the plan.
double edge_time(const WalkPlan& plan, int bit);

std::string response_deck(const Corner& corner, const WalkPlan& plan);

struct Response {
    int code;
    double t0_ps;             // first sample after the flipped bit's edge centre
    std::vector<double> mv;   // one sample a response_step
};

// Half of one minus zero, sampled count times from edge + t0 every step, in mV.
std::vector<double> half_difference_mv(const std::vector<double>& time, const std::vector<double>& one,
                                       const std::vector<double>& zero, double edge, double t0,
                                       double step, int count);

// Every code's response from the walk's waveforms (columns ctle_one and ctle_zero).
std::vector<Response> measure_responses(const meas::Wave& wave, const WalkPlan& plan);

// Main cursor of a response, its greatest sample, in mV.
double main_cursor_mv(const Response& response);

// Time of the greatest sample after the bit's edge centre, in ps.
double peak_time_ps(const Response& response);

// Pulse-response eye from the samples a UI apart around the main cursor, in mVppd.
double pulse_eye_mv(const Response& response, double ui_ps);

// Code of the widest eye, the lower code on a tie.
int widest_eye_code(const std::vector<double>& eyes_mv);

// BUFFER TRANSFERS
// A DC sweep at the pad drives the CTLE output over its whole range, and both buffers are
// read against it. Code 0 has the highest DC gain, so it reaches the widest range.
constexpr int sweep_code = 0;
constexpr double sweep_limit = 0.8;       // V across the floating source, twice the pad swing
constexpr double sweep_step = 0.01;
constexpr double transfer_min_step_mv = 0.5;

struct Transfer {
    std::vector<double> x_mv;   // CTLE output, strictly rising
    std::vector<double> y_mv;   // latch input
};

// Sorted, keeping a point only where x has risen by at least min_step_mv since the last one
// kept, so the table stays strictly rising where the CTLE saturates. Throws on fewer than
// three points kept, on unequal lengths or on a value that is not finite.
Transfer static_transfer(const std::vector<double>& x_mv, const std::vector<double>& y_mv, double min_step_mv);

// Small-signal gain of a transfer at x = 0 from its two nearest points on each side.
double gain_at_zero(const Transfer& transfer);

// Linear interpolation in a table, held at its end values outside it.
double transfer_at(const Transfer& transfer, double x_mv);

// How well the static data-buffer table, applied to the walk's CTLE output, reproduces the
// walk's own data-latch input (columns ctle_one and data_one), over [start, stop] on a 1 ps
// grid. The table is tried with the CTLE output delayed by 0 to max_lag whole picoseconds.
struct StaticCheck {
    double rms_mv;
    double worst_mv;
    double lag_ps;   // delay that gives the least rms error
};
StaticCheck check_static_transfer(const meas::Wave& wave, const Transfer& data, double start, double stop,
                                  int max_lag_ps);

std::string buffer_deck(const Corner& corner);

struct FrontEndStatics {
    Transfer data;
    Transfer error;
    std::vector<double> rest_mv;   // CTLE output a code with the pad at rest
};

// Reads the sweeps that the buffer deck left in dir.
FrontEndStatics measure_statics(const std::string& dir, double vdd);

// Rest level of every code from sweeps of the code lines (columns ctle, line0, line1, line2),
// in mV. Rows where a line sits between the rails are skipped. Throws when a code is missing
// or appears twice.
std::vector<double> rest_levels(const std::vector<meas::Wave>& sweeps, double vdd);

}
