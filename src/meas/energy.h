#pragma once
#include <vector>

namespace meas {

struct Energy {
    double current_a;  // mean current delivered by the supply
    double power_w;
    double pj_per_bit;
};

// current is the branch current of the supply's voltage source as ngspice reports it,
// negative while the source delivers. A window in which the source absorbs on average
// throws rather than giving a negative energy.
Energy supply_energy(const std::vector<double>& time, const std::vector<double>& current,
                     double vdd, double start, double stop, double bit_rate = 16e9);

}
