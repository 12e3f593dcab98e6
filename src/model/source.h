#pragma once
#include <cstdint>
#include <functional>
#include <vector>

#include "model/random.h"
#include "model/signal.h"

namespace model {

struct SourceSettings {
    double ui_ps = 62.5;
    double ppm = 0;              // data rate against the clock
    double offset_ps = 0;        // edge of bit 0
    double sj_ui_pp = 0;         // sinusoidal jitter on the data edges
    double sj_hz = 1e6;
    double sj_phase_rad = 0;     // at bit 0
    double rj_ui_rms = 0;        // random jitter on the data edges
    uint64_t seed = 1;
};

// The bench driver: bit n starts at t_n = offset + n ui / (1 + ppm 1e-6) + sj(t_n) + rj_n.
class Source {
public:
    // pattern gives the level of each bit in turn: +1, -1, or 0 for the idle common mode.
    Source(const SourceSettings& settings, std::function<int()> pattern);

    // The bits whose edges can lie in [from_ps, to_ps], generated as needed. Bits ending before
    // from_ps may be dropped afterwards, so times must not go back by more than a response span.
    const Bit* window(double from_ps, double to_ps, std::size_t& count);

    // Index of the bit whose edge plus lag lies nearest below t.
    long bit_at(double t_ps, double lag_ps) const;

    // The same for lag 0, generating bits as needed, and -1 before the first bit.
    long bit_before(double t_ps);

    // Levels a_first .. a_(first + count - 1) in order, generated as needed.
    const double* levels(long first, long count);
    bool jittered_edges() const { return settings_.rj_ui_rms > 0; }
    const Bit& bit(long index) const { return bits_[index - first_]; }
    double nominal_ui_ps() const { return data_ui_; }

private:
    void extend(long index);
    void drop_before(long index);
    double edge(long index);

    SourceSettings settings_;
    std::function<int()> pattern_;
    Gaussian jitter_;
    double data_ui_;
    double sj_amplitude_ps_;
    double margin_ps_;
    long first_ = 0;  // index of bits_[0]
    std::vector<Bit> bits_;
    std::vector<double> levels_;  // bits_[i].level, contiguous
};

}
