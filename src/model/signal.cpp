#include "model/signal.h"

#include <algorithm>
#include <cmath>

namespace model {

double ctle_output_mv(double rest_mv, const Response& response, const Bit* bits, std::size_t count, double t_ps) {
    // Inlined response_at with the division taken out of the loop, because this sum is most of
    // the model's run time.
    const double scale = 1.0 / response.step_ps;
    const double origin = t_ps - response.t0_ps;
    const double* samples = response.mv.data();
    const double last = (double)response.mv.size() - 1;
    double sum = rest_mv;
    for (size_t n = 0; n < count; ++n) {
        double position = (origin - bits[n].edge_ps) * scale;
        if (!(position >= 0 && position < last)) {
            if (position == last) sum += bits[n].level * samples[response.mv.size() - 1];
            continue;
        }
        size_t index = (size_t)position;
        double fraction = position - index;
        sum += bits[n].level * (samples[index] + fraction * (samples[index + 1] - samples[index]));
    }
    return sum;
}

CursorTable cursor_table(const Response& response, double data_ui_ps) {
    constexpr int phases = 256;
    CursorTable table;
    table.ui_ps = data_ui_ps;
    table.step_ps = data_ui_ps / phases;
    table.phases = phases;
    table.k_first = (int)std::floor(response.t0_ps / data_ui_ps) - 1;
    table.k_last = (int)std::ceil(response.end_ps() / data_ui_ps) + 1;
    int count = table.k_last - table.k_first + 1;

    // One row past the UI, because jitter can stretch a bit by a fraction of a step.
    table.rows.resize((size_t)(phases + 2) * count);
    for (int j = 0; j <= phases + 1; ++j)
        for (int i = 0; i < count; ++i) {
            int k = table.k_last - i;
            table.rows[(size_t)j * count + i] = response_at(response, j * table.step_ps + k * data_ui_ps);
        }
    return table;
}

double ctle_output_mv(double rest_mv, const CursorTable& table, const double* levels, double phase_ps) {
    double position = std::clamp(phase_ps / table.step_ps, 0.0, (double)table.phases + 1);
    int j = std::min((int)position, table.phases);
    double fraction = position - j;
    int count = table.k_last - table.k_first + 1;
    const double* low = &table.rows[(size_t)j * count];
    const double* high = low + count;
    double sum_low = 0, sum_high = 0;
    for (int i = 0; i < count; ++i) {
        sum_low += levels[i] * low[i];
        sum_high += levels[i] * high[i];
    }
    return rest_mv + sum_low + fraction * (sum_high - sum_low);
}

double transfer_at(const Transfer& transfer, double x_mv) {
    const auto& x = transfer.x_mv;
    const auto& y = transfer.y_mv;
    if (x_mv <= x.front()) return y.front();
    if (x_mv >= x.back()) return y.back();
    size_t upper = std::upper_bound(x.begin(), x.end(), x_mv) - x.begin();
    size_t lower = upper - 1;
    return y[lower] + (y[upper] - y[lower]) * (x_mv - x[lower]) / (x[upper] - x[lower]);
}

}
