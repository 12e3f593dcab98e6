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

// PHASE RECORD
// Histogram of a data latch's sampling phase against the sampled bit's edge, bins of bin_ps
// from origin_ps.
struct PhaseRecord {
    double origin_ps = 0;
    double bin_ps = 0;
    std::vector<long> counts;

    PhaseRecord() = default;
    PhaseRecord(double origin_ps, double bin_ps, int bins);
    void add(double phase_ps);                // throws outside the bins
    void merge(const PhaseRecord& other);     // an empty record takes the other's bins
    long samples() const;
};

// PHASE DITHER
// Distribution of the sampling phase about phase_ps on the margin's grid of ui/256. Each bin
// centre is shared linearly between the two grid points beside it, which keeps the mean.
struct Dither {
    std::vector<double> weight;  // probability of an offset of (i - centre) grid steps
    int centre = 0;
    double mean_ui = 0;          // against phase_ps
    double rms_ui = 0;           // about its own mean
    double earliest_ui = 0;      // outermost bin centres counted, against phase_ps
    double latest_ui = 0;
};
Dither no_dither();
Dither phase_dither(const PhaseRecord& record, double phase_ps, double ui_ps);

// TIMING MARGIN
// Distance in UI from the sampling phase to the nearer phase where the error rate, averaged
// over the phase dither and random jitter of rj_ui rms on the instant, reaches error_rate.
// 0 when the phase itself fails.
struct Margin {
    double margin_ui;
    double left_ui;   // contour edges against the sampling phase
    double right_ui;
    std::vector<double> offset_ui;      // bathtub, offsets from the sampling phase
    std::vector<double> rate;           // error rate at a fixed instant
    std::vector<double> jittered_rate;  // averaged over dither and random jitter
};
Margin timing_margin(const Params& params, int ctle_code, double phase_ps, double threshold_mv, double rj_ui,
                     double noise_mv, double error_rate, const Dither& dither = no_dither());

// Jitter kernel on the grid: the dither convolved with the Gaussian of sigma_steps rms.
// kernel[i] weighs an offset of (i - centre) steps, unnormalised.
std::vector<double> jitter_kernel(const Dither& dither, double sigma_steps, int& centre);

// Index of the narrowest margin, the first of equals. Throws on an empty list.
std::size_t narrowest(const std::vector<Margin>& margins);

}
