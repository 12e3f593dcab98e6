#pragma once
#include <cstddef>
#include <cstdint>
#include <vector>

namespace meas {

// Fibonacci generator for x^order + x^tap + 1, so b[n] = b[n - order] ^ b[n - tap].
// Bit 0 of the state holds b[n - 1] and bit (order - 1) holds b[n - order].
class Prbs {
public:
    Prbs(int order, int tap, uint32_t seed);

    int next();
    std::vector<int> bits(std::size_t count);
    uint32_t state() const { return state_; }

private:
    int order_;
    int tap_;
    uint32_t mask_;
    uint32_t state_;
};

Prbs prbs7(uint32_t seed = 0x7f);         // x^7 + x^6 + 1
Prbs prbs31(uint32_t seed = 0x7fffffff);  // x^31 + x^28 + 1

}
