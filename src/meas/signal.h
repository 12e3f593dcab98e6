#pragma once
#include <string>
#include <vector>

namespace meas {

// INPUT CHECKS
void require_finite(double value, const std::string& what);
void require_wave(const std::vector<double>& time, const std::vector<double>& values,
                  const std::string& what);
void require_window(const std::vector<double>& time, double start, double stop,
                    const std::string& what);

// WAVE OPERATIONS
std::vector<double> difference(const std::vector<double>& plus, const std::vector<double>& minus);
double integral(const std::vector<double>& time, const std::vector<double>& values, double start,
                double stop);
double window_mean(const std::vector<double>& time, const std::vector<double>& values,
                   double start, double stop);

// PRBS MEAN CHECK
struct MeanCheck {
    double mean_mv;       // time average of the waveform over the window
    double expected_mv;   // A (ones - zeros) / N
    double deviation_mv;  // mean_mv - expected_mv
};

MeanCheck prbs_mean_check(const std::vector<double>& time, const std::vector<double>& volts,
                          double start, double stop, const std::vector<int>& bits,
                          double amplitude);

}
