#pragma once
#include <complex>
#include <string>
#include <vector>

#include "lane/deck.h"
#include "lane/spice.h"
#include "meas/wave.h"

namespace lane {

constexpr int ctle_code_count = 8;

// RESPONSE WINDOW
// A response is the CTLE output (second stage, mp-mn) for a unit bit, half the difference
// between a driver bit of 1 and of 0, against time from the centre of the edge that starts
// the bit. Its window opens two bits ahead of the channel delay and holds 31 UI.
constexpr double channel_delay = 1e-9;    // flat delay of the channel model
constexpr double response_step = 1e-12;
constexpr double response_t0 = 875e-12;
constexpr int response_count = 1937;
constexpr double bit_volts = 2 * driver_swing;   // half of a flipped bit, open circuit

// At dlev 0 the error buffer rests 145 mV off balance, and the operating point of the error
// latches with their clocks resting fails. Near mid code they rest close to balance.
constexpr int front_dlev = 32;

// AC SWEEP
// One deck sweeps the linear front end from the driver to the CTLE output at every code,
// each code at its own operating point. 1/ac_step is 32 ns, far longer than the response,
// so the periodic inverse transform does not fold it onto itself.
constexpr double ac_step = 31.25e6;
constexpr int ac_points = 1600;           // up to 50 GHz, where the front end is 110 dB down at tt

std::string ac_deck(const Corner& corner);

// CTLE output against the driver's open-circuit differential voltage at step, 2 step ...
// (columns ctle_re and ctle_im). Throws on a missing column, a frequency off that grid, a
// value that is not finite or fewer than ac_points rows.
std::vector<std::complex<double>> frequency_response(const meas::Wave& wave, double step);

// Response of a trapezoid of the given height (V) and edge, with its half-height crossings at
// 0 and width, through the transfer given at step, 2 step ..., sampled count times from t0
// every sample_step, in mV. The value at step stands in for DC.
std::vector<double> pulse_through(const std::vector<std::complex<double>>& transfer, double step, double height,
                                  double width, double edge_width, double t0, double sample_step, int count);

// TRANSIENT PULSE
// Two copies of driver, channel and front end run the same PRBS7 pattern at one CTLE code.
// One bit is 1 in copy "one" and 0 in copy "zero", so half their difference is the code's
// response to a unit bit with the stream at its real amplitude around it.
constexpr int lead_bits = 2;              // driver at common mode
constexpr int history_bits = 12;          // pattern ahead of the flipped bit
constexpr double pulse_time_step = 5e-12;

struct PulsePlan {
    int code;
    std::vector<int> bits;   // pattern of copy "zero"
    int flipped;
    double start;            // centre of the first bit's edge
    double stop;
};

PulsePlan pulse_plan(int code);

// Centre of the edge that starts a bit of the plan.
double edge_time(const PulsePlan& plan, int bit);

// Writes output.txt with columns ctle_one, ctle_zero and data_one.
std::string pulse_deck(const Corner& corner, const PulsePlan& plan, const std::string& output);

struct Response {
    int code;
    double t0_ps;             // first sample after the flipped bit's edge centre
    std::vector<double> mv;   // one sample a response_step
};

// Half of one minus zero, sampled count times from edge + t0 every step, in mV.
std::vector<double> half_difference_mv(const std::vector<double>& time, const std::vector<double>& one,
                                       const std::vector<double>& zero, double edge, double t0,
                                       double step, int count);

// The pulse run's response (columns ctle_one and ctle_zero).
Response measure_pulse(const meas::Wave& wave, const PulsePlan& plan);

// The same code's response from its frequency response.
Response response_from_ac(int code, const std::vector<std::complex<double>>& transfer, double step);

// COMPRESSION
// The sweep is linear, while the CTLE compresses a few percent at the stream's real
// amplitude. Every code's response is scaled by the ratio of transient to AC main cursor
// at a neighbouring code, so that the check at the chosen code stays independent.
int reference_code(int chosen);

// Transient main cursor over derived main cursor; throws unless both are positive.
double compression_ratio(const Response& derived, const Response& transient);

void scale_response(Response& response, double ratio);

// AC AGAINST TRANSIENT
// Limits fixed ahead of the first comparison: the main cursor within 5%, every sample
// within 10% of the transient main cursor and the pulse eye within 10%.
constexpr double agreement_main_pct = 5;
constexpr double agreement_sample_pct = 10;
constexpr double agreement_eye_pct = 10;

struct ResponseAgreement {
    double main_error_pct;
    double worst_sample_pct;
    double eye_error_pct;
    bool met;
};

// Throws when the two responses differ in window or length.
ResponseAgreement compare_responses(const Response& derived, const Response& transient, double ui_ps);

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

// How well the static data-buffer table, applied to the pulse run's CTLE output, reproduces
// that run's own data-latch input (columns ctle_one and data_one), over [start, stop] on a 1 ps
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
