#include "eye.h"

#include "signal.h"
#include "wave.h"

#include <cmath>
#include <stdexcept>

namespace meas {

static void require_eye_inputs(const std::vector<double>& time, const std::vector<double>& volts,
                               const std::vector<int>& bits, const std::vector<double>& instants) {
    require_wave(time, volts, "eye");
    if (bits.empty() || bits.size() != instants.size())
        throw std::runtime_error("eye: bits and instants empty or unequal");
    bool one = false, zero = false;
    for (size_t i = 0; i < bits.size(); ++i) {
        if (bits[i] == 1) one = true;
        else if (bits[i] == 0) zero = true;
        else throw std::runtime_error("eye: bit not 0 or 1");
        require_finite(instants[i], "eye instant");
    }
    if (!one || !zero) throw std::runtime_error("eye: needs both ones and zeros");
}

static double height_at(const std::vector<double>& time, const std::vector<double>& volts,
                        const std::vector<int>& bits, const std::vector<double>& instants,
                        double offset) {
    double least_one = INFINITY, greatest_zero = -INFINITY;
    for (size_t i = 0; i < bits.size(); ++i) {
        double v = at(time, volts, instants[i] + offset);
        if (bits[i] == 1) least_one = std::fmin(least_one, v);
        else greatest_zero = std::fmax(greatest_zero, v);
    }
    return 1e3 * (least_one - greatest_zero);
}

double eye_height_mv(const std::vector<double>& time, const std::vector<double>& volts,
                     const std::vector<int>& bits, const std::vector<double>& instants,
                     double offset) {
    require_eye_inputs(time, volts, bits, instants);
    require_finite(offset, "eye offset");
    return height_at(time, volts, bits, instants, offset);
}

Eye sampled_eye(const std::vector<double>& time, const std::vector<double>& volts,
                const std::vector<int>& bits, const std::vector<double>& instants, double ui) {
    require_eye_inputs(time, volts, bits, instants);
    require_finite(ui, "eye ui");
    if (!(ui > 0)) throw std::runtime_error("eye: ui must be positive");

    // SWEEP
    constexpr int steps = 64;
    std::vector<double> height(steps + 1);
    for (int j = -steps / 2; j <= steps / 2; ++j)
        height[j + steps / 2] = height_at(time, volts, bits, instants, ui * j / steps);

    Eye eye{height[steps / 2], 0.0, 0.0, 0.0};
    if (!(eye.height_mv > 0)) return eye;

    // WINDOW EDGES
    int right = steps / 2;
    while (right < steps && height[right + 1] > 0) ++right;
    double right_step = right;
    if (right < steps) right_step += height[right] / (height[right] - height[right + 1]);

    int left = steps / 2;
    while (left > 0 && height[left - 1] > 0) --left;
    double left_step = left;
    if (left > 0) left_step -= height[left] / (height[left] - height[left - 1]);

    eye.left_ui = (left_step - steps / 2) / steps;
    eye.right_ui = (right_step - steps / 2) / steps;
    eye.width_ui = eye.right_ui - eye.left_ui;
    return eye;
}

double pulse_eye_mvppd(const std::vector<double>& cursors_mv, std::size_t main) {
    if (cursors_mv.empty()) throw std::runtime_error("pulse eye: no cursors");
    if (main >= cursors_mv.size()) throw std::runtime_error("pulse eye: main cursor out of range");

    double isi = 0.0;
    for (size_t i = 0; i < cursors_mv.size(); ++i) {
        require_finite(cursors_mv[i], "pulse eye cursor");
        if (i != main) isi += std::fabs(cursors_mv[i]);
    }
    return 2.0 * (cursors_mv[main] - isi);
}

}
