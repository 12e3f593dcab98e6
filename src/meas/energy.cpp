#include "energy.h"

#include "signal.h"

#include <stdexcept>

namespace meas {

Energy supply_energy(const std::vector<double>& time, const std::vector<double>& current,
                     double vdd, double start, double stop, double bit_rate) {
    require_finite(vdd, "energy vdd");
    require_finite(bit_rate, "energy bit rate");
    if (!(vdd > 0) || !(bit_rate > 0)) throw std::runtime_error("energy: vdd and bit rate must be positive");

    Energy energy;
    energy.current_a = -window_mean(time, current, start, stop);
    if (!(energy.current_a > 0))
        throw std::runtime_error("energy: supply absorbs current over the window");
    energy.power_w = vdd * energy.current_a;
    energy.pj_per_bit = 1e12 * energy.power_w / bit_rate;
    return energy;
}

}
