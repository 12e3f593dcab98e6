#include "signal.h"

#include "wave.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace meas {

void require_finite(double value, const std::string& what) {
    if (!std::isfinite(value)) throw std::runtime_error(what + ": not a finite number");
}

void require_wave(const std::vector<double>& time, const std::vector<double>& values,
                  const std::string& what) {
    if (time.size() < 2) throw std::runtime_error(what + ": fewer than two points");
    if (time.size() != values.size()) throw std::runtime_error(what + ": time and values differ in length");
    for (size_t i = 0; i < time.size(); ++i) {
        require_finite(time[i], what + " time");
        require_finite(values[i], what + " value");
        if (i > 0 && time[i] < time[i - 1]) throw std::runtime_error(what + ": time goes backwards");
    }
    if (!(time.back() > time.front())) throw std::runtime_error(what + ": zero time span");
}

void require_window(const std::vector<double>& time, double start, double stop,
                    const std::string& what) {
    require_finite(start, what + " start");
    require_finite(stop, what + " stop");
    if (!(stop > start)) throw std::runtime_error(what + ": window stop not after start");
    if (start < time.front() || stop > time.back())
        throw std::runtime_error(what + ": window outside the waveform");
}

std::vector<double> difference(const std::vector<double>& plus, const std::vector<double>& minus) {
    if (plus.empty() || plus.size() != minus.size())
        throw std::runtime_error("difference: empty or unequal vectors");
    std::vector<double> result(plus.size());
    for (size_t i = 0; i < plus.size(); ++i) {
        require_finite(plus[i], "difference");
        require_finite(minus[i], "difference");
        result[i] = plus[i] - minus[i];
    }
    return result;
}

// Trapezoids over the samples inside the window, with interpolated end points.
double integral(const std::vector<double>& time, const std::vector<double>& values, double start,
                double stop) {
    require_wave(time, values, "integral");
    require_window(time, start, stop, "integral");

    double sum = 0.0;
    double t_prev = start;
    double v_prev = at(time, values, start);
    auto first = std::upper_bound(time.begin(), time.end(), start);
    for (size_t i = first - time.begin(); i < time.size() && time[i] <= stop; ++i) {
        sum += 0.5 * (v_prev + values[i]) * (time[i] - t_prev);
        t_prev = time[i];
        v_prev = values[i];
    }
    sum += 0.5 * (v_prev + at(time, values, stop)) * (stop - t_prev);
    return sum;
}

double window_mean(const std::vector<double>& time, const std::vector<double>& values,
                   double start, double stop) {
    return integral(time, values, start, stop) / (stop - start);
}

MeanCheck prbs_mean_check(const std::vector<double>& time, const std::vector<double>& volts,
                          double start, double stop, const std::vector<int>& bits,
                          double amplitude) {
    if (bits.empty()) throw std::runtime_error("prbs mean: no bits");
    require_finite(amplitude, "prbs mean amplitude");
    if (!(amplitude > 0)) throw std::runtime_error("prbs mean: amplitude must be positive");

    long ones = 0, zeros = 0;
    for (int bit : bits) {
        if (bit == 1) ++ones;
        else if (bit == 0) ++zeros;
        else throw std::runtime_error("prbs mean: bit not 0 or 1");
    }

    MeanCheck check;
    check.mean_mv = 1e3 * window_mean(time, volts, start, stop);
    check.expected_mv = 1e3 * amplitude * double(ones - zeros) / double(bits.size());
    check.deviation_mv = check.mean_mv - check.expected_mv;
    return check;
}

}
