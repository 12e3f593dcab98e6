#pragma once
#include <cmath>
#include <cstdint>

namespace model {

// Seeded Gaussian draws (splitmix64 and Box-Muller), the same on every host and library.
class Gaussian {
public:
    explicit Gaussian(uint64_t seed) : state_(seed) {}

    double uniform() {
        uint64_t z = (state_ += 0x9e3779b97f4a7c15ull);
        z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
        z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
        z ^= z >> 31;
        return ((z >> 11) + 0.5) * (1.0 / 9007199254740992.0);
    }

    double next() {
        if (spare_ready_) {
            spare_ready_ = false;
            return spare_;
        }
        double radius = std::sqrt(-2.0 * std::log(uniform()));
        double angle = 2.0 * M_PI * uniform();
        spare_ = radius * std::sin(angle);
        spare_ready_ = true;
        return radius * std::cos(angle);
    }

private:
    uint64_t state_;
    double spare_ = 0;
    bool spare_ready_ = false;
};

}
