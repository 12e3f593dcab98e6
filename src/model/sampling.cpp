#include "model/sampling.h"

#include <cmath>
#include <stdexcept>
#include <string>

namespace model {

double wrap_phase(double delta_ps, double period_ps) {
    double wrapped = std::remainder(delta_ps, period_ps);
    if (wrapped <= -period_ps / 2) wrapped += period_ps;
    return wrapped;
}

InstantTable unwrap_instants(const Params& params) {
    InstantTable table;
    double period = params.period_ps();
    table.period_ps = period;

    for (int latch = 0; latch < latches; ++latch) {
        const auto& raw = params.instant_ps[latch];
        auto& out = table.unwrapped_ps[latch];
        // The buffers are static in the model, so their delay moves the instant back onto the
        // CTLE output that the responses describe.
        out[0] = raw[0] - params.buffer_delay_ps;
        for (int code = 1; code < pi_codes; ++code) out[code] = out[code - 1] + wrap_phase(raw[code] - raw[code - 1], period);
        double turn = out[pi_codes - 1] + wrap_phase(raw[0] - raw[pi_codes - 1], period) - out[0];
        if (std::fabs(std::fabs(turn) - period) > 1e-6)
            throw std::runtime_error(std::string("instant_") + latch_names[latch] +
                                     "_ps: instants do not move one period over 64 codes (" + std::to_string(turn) +
                                     " ps)");
        double direction = turn > 0 ? period : -period;
        if (latch > 0 && direction != table.turn_ps)
            throw std::runtime_error(std::string("instant_") + latch_names[latch] + "_ps: turns against the other latches");
        table.turn_ps = direction;
    }

    // PLACEMENT
    // Odd data follows even data by about half a period, and each error latch sits within half
    // a period of its data latch.
    auto shift_into = [&](int latch, double low) {
        double shift = std::floor((table.unwrapped_ps[latch][0] - low) / period) * period;
        for (double& value : table.unwrapped_ps[latch]) value -= shift;
    };
    double even = table.unwrapped_ps[even_data][0];
    shift_into(odd_data, even);
    shift_into(even_error, even - period / 2);
    shift_into(odd_error, table.unwrapped_ps[odd_data][0] - period / 2);
    return table;
}

int code_of(long position) { return (int)(((position % pi_codes) + pi_codes) % pi_codes); }

long turn_of(long position) { return (position - code_of(position)) / pi_codes; }

long follow_code(long position, int code) {
    if (code < 0 || code >= pi_codes) throw std::runtime_error("follow_code: code outside 0..63");
    int step = (code - code_of(position) + pi_codes) % pi_codes;
    if (step >= pi_codes / 2) step -= pi_codes;
    return position + step;
}

double sampling_instant_ps(const InstantTable& table, int latch, long period, long position) {
    return period * table.period_ps + turn_of(position) * table.turn_ps + table.unwrapped_ps[latch][code_of(position)];
}

}
