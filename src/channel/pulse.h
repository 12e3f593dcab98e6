#pragma once
#include <string>
#include <vector>

#include "channel/spectrum.h"

namespace channel {

// Largest allowed difference between the transient pulse and its prediction, over the peak.
constexpr double agreement = 0.03;

struct Stimulus {
    double height = 0.6;     // open-circuit differential, V
    double unit = 62.5e-12;  // one bit at 16 Gb/s
    double edge = 15e-12;
    double start = 100e-12;
};

struct Sweep {
    double step = 50e6;        // spacing of the AC points, also 1 / the IDFT period
    int points = 800;          // up to 40 GHz
    double dc_point = 1e6;     // stands in for the DC bin, well above the coupling corner
    double stop = 4e-9;        // transient length
    double max_step = 1e-12;   // as in the lane
};

struct Comparison {
    double peak = 0.0;
    double peak_time = 0.0;
    double worst_error = 0.0;  // signed, transient minus prediction
    double worst_time = 0.0;
};

struct Cursors {
    double main = 0.0;
    double pre = 0.0;    // one bit before the peak, over the main cursor
    double post1 = 0.0;
    double post2 = 0.0;
};

// Peak of the first waveform and the largest difference between the two over [from, to].
Comparison compare(const std::vector<double>& times, const std::vector<double>& measured,
                   const std::vector<double>& predicted, double from, double to);

// Index of the largest value; throws on an empty or non-finite input.
size_t peak_index(const std::vector<double>& values);

Cursors cursors(const std::vector<double>& times, const std::vector<double>& pulse, double peak_time,
                double unit);

// Runs ngspice on dir/name.sp and throws unless the log shows the closing echo and no error.
void run_ngspice(const std::string& dir, const std::string& name, const std::string& deck);

// Differential loss between 50 ohm ports at each frequency, from an AC run of the channel.
struct LossCurve {
    std::vector<double> freqs;
    std::vector<double> loss_db;
    double loss_8g_db = 0.0;
};
LossCurve loss_curve(const std::string& include, const std::string& dir, double start, double stop,
                     int per_decade);

struct PulseRun {
    std::vector<double> times;      // 1 ps grid over the transient
    std::vector<double> transient;  // differential at the receiver pads
    std::vector<double> predicted;  // from S21 and the stimulus spectrum
    double loss_8g_db = 0.0;
};
PulseRun pulse_run(const std::string& include, const std::string& dir, const Stimulus& stimulus,
                   const Sweep& sweep);

}
