#pragma once
#include <cstddef>
#include <vector>

namespace meas {

// SAMPLED EYE
// Least sample of a 1 minus greatest sample of a 0, in mV, negative when closed.
double eye_height_mv(const std::vector<double>& time, const std::vector<double>& volts,
                     const std::vector<int>& bits, const std::vector<double>& instants,
                     double offset = 0.0);

struct Eye {
    double height_mv;  // at the nominal instants
    double width_ui;   // open window around offset 0, 0 when closed there
    double left_ui;    // window edges relative to the nominal instants
    double right_ui;
};

// Offsets step by ui/64 over +-ui/2. The window edges are interpolated linearly between
// the last open step and the first closed one, and are held at +-0.5 UI when the eye
// is still open at the end of the sweep.
Eye sampled_eye(const std::vector<double>& time, const std::vector<double>& volts,
                const std::vector<int>& bits, const std::vector<double>& instants,
                double ui = 62.5e-12);

// PULSE-RESPONSE EYE
// Worst-case height 2 (h0 - sum of |h_i| for i != main) in mVppd from cursors in mV.
double pulse_eye_mvppd(const std::vector<double>& cursors_mv, std::size_t main);

}
