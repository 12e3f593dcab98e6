#include "model/logic.h"

#include <algorithm>
#include <cstdio>
#include <stdexcept>
#include <string>

#include "lane/stimulus.h"

namespace model {

PiLines pi_lines(int code) {
    lane::PiLines decoded = lane::pi_decode(code);
    PiLines lines;
    for (int j = 0; j < 16; ++j)
        if (decoded.units[j]) lines.unit |= (uint16_t)(1u << j);
    lines.sign_i = decoded.sign_i;
    lines.sign_q = decoded.sign_q;
    return lines;
}

int pi_code_from_lines(const PiLines& lines) {
    static PiLines table[pi_codes];
    static bool ready = false;
    if (!ready) {
        for (int code = 0; code < pi_codes; ++code) table[code] = pi_lines(code);
        ready = true;
    }
    for (int code = 0; code < pi_codes; ++code)
        if (table[code] == lines) return code;
    char text[96];
    std::snprintf(text, sizeof text, "illegal interpolator lines: units 0x%04x si %d sq %d", lines.unit, lines.sign_i,
                  lines.sign_q);
    throw std::runtime_error(text);
}

bool pi_step_allowed(const PiLines& before, const PiLines& after) {
    int units = __builtin_popcount((unsigned)(before.unit ^ after.unit));
    int signs = (before.sign_i != after.sign_i) + (before.sign_q != after.sign_q);
    if (units + signs <= 1) return true;
    if (units != 1 || signs != 1) return false;
    int from = pi_code_from_lines(before), to = pi_code_from_lines(after);
    int low = std::min(from, to), high = std::max(from, to);
    bool axis_step = (high - low == 1 && (high == 16 || high == 32 || high == 48)) || (low == 0 && high == 63);
    return axis_step;
}

}
