#pragma once
#include <cstddef>
#include <vector>

#include "model/params.h"

namespace model {

// A driven bit: level a_n (+1, -1, or 0 while the driver idles at its common mode) and the
// centre of the edge that starts it.
struct Bit {
    double level;
    double edge_ps;
};

// PULSE RESPONSE
// p(t), linear between samples and zero outside the sampled span.
inline double response_at(const Response& response, double t_ps) {
    double position = (t_ps - response.t0_ps) / response.step_ps;
    if (!(position >= 0)) return 0.0;
    std::size_t index = (std::size_t)position;
    std::size_t size = response.mv.size();
    if (index + 1 >= size) return index + 1 == size && position == (double)index ? response.mv[index] : 0.0;
    double fraction = position - index;
    return response.mv[index] + fraction * (response.mv[index + 1] - response.mv[index]);
}

// SUPERPOSITION
// y(t) = y_rest + sum_n a_n p(t - t_n) over the given bits.
double ctle_output_mv(double rest_mv, const Response& response, const Bit* bits, std::size_t count, double t_ps);

// CURSOR TABLE
// h_k(phi) = p(phi + k ui) on a grid of phases over one data UI, with columns running from
// k_last down to k_first. With the bits on a regular grid of that UI, the superposition at a
// phase phi after the edge of bit n is y_rest + sum_k a_(n-k) h_k(phi).
struct CursorTable {
    double ui_ps = 0;
    double step_ps = 0;
    int k_first = 0;
    int k_last = 0;
    int phases = 0;
    std::vector<double> rows;  // (phases + 1) rows of (k_last - k_first + 1)
};
CursorTable cursor_table(const Response& response, double data_ui_ps);

// levels holds a_(n - k_last) .. a_(n - k_first).
double ctle_output_mv(double rest_mv, const CursorTable& table, const double* levels, double phase_ps);

// BUFFER
// Static transfer, linear between points and held at the end values beyond them.
double transfer_at(const Transfer& transfer, double x_mv);

}
