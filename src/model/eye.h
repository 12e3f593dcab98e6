#pragma once
#include <array>
#include <cstddef>
#include <vector>

#include "model/params.h"

namespace model {

// CURSORS
// h_k = p(phase + k ui) for every k that reaches the sampled span, main at k = 0.
struct Cursors {
    std::vector<double> mv;
    std::size_t main = 0;
};
Cursors cursors_at(const Response& response, double phase_ps, double ui_ps);

// Time after a bit's edge at which its pulse peaks.
double peak_phase_ps(const Response& response);

// STATISTICAL EYE
// Eye height in mVppd after the buffer: the lowest level a 1 reaches at the error rate less
// the highest level a 0 reaches, with Gaussian noise of noise_mv rms after the buffer. With
// noise off it is the peak-distortion eye, which through a linear buffer is
// 2 (h0 - sum |h_k|) over k != 0.
double statistical_eye_mv(const Cursors& cursors, double rest_mv, const Transfer& buffer, double noise_mv,
                          double error_rate);

// Bit error rate of a slicer at threshold_mv after the buffer, ones and zeros equally likely.
double slicer_error_rate(const Cursors& cursors, double rest_mv, const Transfer& buffer, double noise_mv,
                         double threshold_mv);

// CHANNEL SWEEP
struct Sweep {
    std::array<double, ctle_codes> eye_mv{};    // best peak-distortion eye of each code
    std::array<double, ctle_codes> phase_ps{};  // phase after the bit edge where it is found
    int best = 0;
};
Sweep channel_sweep(const Params& params);

// TIMING MARGIN
// Distance in UI from the sampling phase to the nearer phase where the error rate, with random
// jitter of rj_ui rms on the instant, reaches error_rate. 0 when the phase itself fails.
struct Margin {
    double margin_ui;
    double left_ui;   // contour edges against the sampling phase
    double right_ui;
    std::vector<double> offset_ui;      // bathtub, offsets from the sampling phase
    std::vector<double> rate;           // error rate without random jitter
    std::vector<double> jittered_rate;  // with it
};
Margin timing_margin(const Params& params, int ctle_code, double phase_ps, double threshold_mv, double rj_ui,
                     double noise_mv, double error_rate);

}
