#include "prbs.h"

#include <stdexcept>

namespace meas {

Prbs::Prbs(int order, int tap, uint32_t seed) : order_(order), tap_(tap) {
    if (order < 2 || order > 32 || tap < 1 || tap >= order)
        throw std::runtime_error("prbs: bad polynomial");
    mask_ = order == 32 ? 0xffffffffu : (1u << order) - 1u;
    if (seed == 0 || (seed & ~mask_) != 0)
        throw std::runtime_error("prbs: seed must be nonzero and fit the register");
    state_ = seed;
}

int Prbs::next() {
    uint32_t bit = ((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1u;
    state_ = ((state_ << 1) | bit) & mask_;
    return int(bit);
}

std::vector<int> Prbs::bits(std::size_t count) {
    std::vector<int> sequence(count);
    for (auto& bit : sequence) bit = next();
    return sequence;
}

Prbs prbs7(uint32_t seed) { return Prbs(7, 6, seed); }

Prbs prbs31(uint32_t seed) { return Prbs(31, 28, seed); }

}
