#include "lane/stimulus.h"

#include <cstdio>
#include <stdexcept>

namespace lane {

Pwl nrz_leg(const std::vector<int>& bits, double start, double ui, double edge, double common,
            double swing, int sign, int idle) {
    if (bits.empty()) throw std::runtime_error("nrz_leg: no bits");
    if (!(ui > 0) || !(edge > 0) || edge >= ui) throw std::runtime_error("nrz_leg: bad timing");
    if (start < edge) throw std::runtime_error("nrz_leg: start before the first edge");
    if (sign != 1 && sign != -1) throw std::runtime_error("nrz_leg: sign must be +1 or -1");
    if (idle < -1 || idle > 1) throw std::runtime_error("nrz_leg: idle must be -1, 0 or 1");

    Pwl corners;
    double level = idle < 0 ? common : common + sign * swing * (idle ? 1.0 : -1.0);
    corners.push_back({0.0, level});
    for (size_t k = 0; k < bits.size(); ++k) {
        if (bits[k] != 0 && bits[k] != 1) throw std::runtime_error("nrz_leg: bit not 0 or 1");
        double next = common + sign * swing * (bits[k] ? 1.0 : -1.0);
        if (next == level) continue;
        double boundary = start + k * ui;
        corners.push_back({boundary - edge / 2, level});
        corners.push_back({boundary + edge / 2, next});
        level = next;
    }
    return corners;
}

static std::string corner_list(const Pwl& corners, const char* format) {
    std::string text;
    char item[64];
    for (const auto& corner : corners) {
        std::snprintf(item, sizeof item, format, corner.first, corner.second);
        text += item;
    }
    return text;
}

std::string pwl_text(const Pwl& corners) { return "PWL(" + corner_list(corners, " %.6e %.6f") + " )"; }

std::string pwl_function(const Pwl& corners) {
    if (corners.empty()) throw std::runtime_error("pwl_function: no corners");
    return "V = pwl(time" + corner_list(corners, ", %.6e, %.6f") + ")";
}

PiLines pi_decode(int code) {
    if (code < 0 || code > 63) throw std::runtime_error("pi_decode: code outside 0..63");
    int quadrant = code / 16;
    int step = code % 16;

    // Q weight n; I weight 16 - n
    int q_units = 0;
    PiLines lines{};
    switch (quadrant) {
    case 0: q_units = step;      lines.sign_i = 0; lines.sign_q = 0; break;
    case 1: q_units = 16 - step; lines.sign_i = 1; lines.sign_q = 0; break;
    case 2: q_units = step;      lines.sign_i = 1; lines.sign_q = 1; break;
    default: q_units = 16 - step; lines.sign_i = 0; lines.sign_q = 1; break;
    }
    for (int j = 0; j < 16; ++j) lines.units[j] = j < q_units ? 1 : 0;
    return lines;
}

}
