#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "model/eye.h"
#include "model/params.h"

namespace {

using model::Params;

constexpr double ui = 62.5;
constexpr double delay = 200;   // channel and front end, ps
constexpr double first = 100;   // first response sample, ps
constexpr double last = 1300;

// Step response of the channel and CTLE at a code, per unit of driver level.
double step(int code, double t) {
    double sigma = 30.0 - 2.2 * code;  // edge rate improves with peaking
    double tail = 0.28 - 0.065 * code;  // droop below the best code, overshoot above it
    double gain = 88.0 - 2.0 * code;
    double x = t - delay;
    double edge = 0.5 * std::erfc(-x / (sigma * M_SQRT2));
    double slow = x > 0 ? tail * (1 - std::exp(-x / 180.0)) : 0.0;
    return gain * (edge - slow);
}

double overpowered(double linear_edge, int distance, int direction) {
    return linear_edge + direction * (250.0 + 20.0 * distance);
}

// A trim beyond codes 8 and 56 overpowers the reading pair, so the latch then decides the
// trim's way whatever its input.
std::array<double, model::trim_codes> threshold_table(double offset_mv) {
    std::array<double, model::trim_codes> table{};
    for (int code = 0; code < model::trim_codes; ++code) {
        double linear = offset_mv + 2.45 * (code - 32);
        if (code < 8) table[code] = overpowered(offset_mv + 2.45 * (8 - 32), 8 - code, -1);
        else if (code > 56) table[code] = overpowered(offset_mv + 2.45 * (56 - 32), code - 56, +1);
        else table[code] = linear;
    }
    return table;
}

struct Variant {
    double error_offset_mv = 0;  // error buffer output with its input shorted
    bool reversed = false;       // instants fall with code, as with the I clock inverted
    double error_gain = 1.0;     // small-signal gain of the error buffer against the data buffer
    double eye_mv = 0;           // eye of the best code at the data-latch input, 0 keeps the full swing
    double swing = 1.0;          // scale of every response
};

// Typical-corner values for the logic bench, from closed-form shapes so the file can be remade.
Params typical(const Variant& variant) {
    Params params;
    params.corner = "tt";
    params.vdd_v = 0.7;
    params.ui_ps = ui;
    params.response_step_ps = 1.0;

    // RESPONSES
    for (int code = 0; code < model::ctle_codes; ++code) {
        auto& response = params.response[code];
        response.t0_ps = first;
        response.step_ps = 1.0;
        for (double t = first; t <= last; t += 1.0)
            response.mv.push_back(variant.swing * (step(code, t) - step(code, t - ui)));
        params.ctle_rest_mv[code] = 1.2 + 0.1 * code;
    }

    // DACS
    for (int code = 0; code < model::trim_codes; ++code) {
        params.fe_trim_mv[code] = -2.40 * (code - 32);
        params.dlev_mv[code] = 4.60 * code - 0.008 * code * code;
    }

    // BUFFERS
    // The dlev DAC steers a constant total, so at code 0 it holds the error-latch input about
    // half its range high, and the threshold passes zero near code 32.
    double dlev_zero = params.dlev_mv[32];
    for (int i = -30; i <= 30; ++i) {
        double x = 10.0 * i;
        params.buffer_data.x_mv.push_back(x);
        params.buffer_data.y_mv.push_back(170.0 * std::tanh(x / 160.0) + 0.6);
        params.buffer_error.x_mv.push_back(x);
        params.buffer_error.y_mv.push_back(160.0 * variant.error_gain * std::tanh(x / 150.0) - 0.4 + dlev_zero +
                                           variant.error_offset_mv);
    }

    // LATCHES
    const double offsets[model::latches] = {3.1, -2.4, 1.7, -4.2};
    for (int latch = 0; latch < model::latches; ++latch) params.threshold_mv[latch] = threshold_table(offsets[latch]);
    params.cal_data_mv = params.ctle_rest_mv[0] + 0.8;
    params.cal_error_mv = params.ctle_rest_mv[0] - 1.5 + dlev_zero + variant.error_offset_mv;

    // INSTANTS
    // 1.95 ps a code with a small periodic nonlinearity, odd latches half a period later and the
    // error latches 0.8 ps behind their data latches.
    const double skew[model::latches] = {0.0, ui, 0.8, ui + 0.8};
    double direction = variant.reversed ? -1.0 : 1.0;
    for (int latch = 0; latch < model::latches; ++latch)
        for (int code = 0; code < model::pi_codes; ++code) {
            double phase = 17.0 + skew[latch] + direction * (code * 125.0 / 64 + 0.6 * std::sin(2 * M_PI * code / 16));
            params.instant_ps[latch][code] = std::fmod(variant.reversed ? phase + 250.0 : phase, 125.0);
        }
    params.latch_lead_ps = 17.5;
    params.buffer_delay_ps = 3;
    params.latency_words = 2;
    return params;
}

}

// The eye grows with the swing, so the swing that gives the asked eye is found by bisection.
Params with_eye(Variant variant) {
    double low = 0.0, high = 1.0;
    for (int i = 0; i < 40; ++i) {
        variant.swing = 0.5 * (low + high);
        model::Sweep sweep = model::channel_sweep(typical(variant));
        (sweep.eye_mv[sweep.best] < variant.eye_mv ? low : high) = variant.swing;
    }
    variant.swing = high;
    return typical(variant);
}

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    Variant variant;
    std::string output, options;
    for (size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--error-offset-mv" && i + 1 < args.size()) {
            try {
                variant.error_offset_mv = std::stod(args[++i]);
            } catch (const std::exception&) {
                output.clear();
                break;
            }
            options += " --error-offset-mv " + args[i];
        } else if (args[i] == "--error-gain" && i + 1 < args.size()) {
            try {
                variant.error_gain = std::stod(args[++i]);
            } catch (const std::exception&) {
                output.clear();
                break;
            }
            if (!(variant.error_gain > 0)) {
                output.clear();
                break;
            }
            options += " --error-gain " + args[i];
        } else if (args[i] == "--eye-mv" && i + 1 < args.size()) {
            try {
                variant.eye_mv = std::stod(args[++i]);
            } catch (const std::exception&) {
                output.clear();
                break;
            }
            if (!(variant.eye_mv > 0)) {
                output.clear();
                break;
            }
            options += " --eye-mv " + args[i];
        } else if (args[i] == "--reversed-interpolator") {
            variant.reversed = true;
            options += " --reversed-interpolator";
        } else if (output.empty() && args[i].rfind("--", 0) != 0) {
            output = args[i];
        } else {
            output.clear();
            break;
        }
    }
    if (output.empty()) {
        std::fprintf(stderr, "usage: synthetic_params [--error-offset-mv MV] [--error-gain G] [--eye-mv MV] [--reversed-interpolator] OUTPUT\n");
        return 2;
    }
    std::ofstream out(output);
    if (!out) {
        std::fprintf(stderr, "synthetic_params: cannot write %s\n", output.c_str());
        return 1;
    }
    out << "# Synthetic typical-corner parameters for the logic bench (build/bin/synthetic_params" << options << ")\n";
    model::write_params(out, variant.eye_mv > 0 ? with_eye(variant) : typical(variant));
    return out ? 0 : 1;
}
