#include <cmath>
#include <complex>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "lane/deck.h"
#include "lane/latency.h"
#include "lane/params.h"
#include "lane/responses.h"
#include "meas/wave.h"
#include "model/params.h"

namespace {

constexpr double ps = 1e-12;

// Triangle of height amplitude (V) starting at begin, 20 ps up and 40 ps down.
double triangle(double t, double begin, double amplitude) {
    double x = t - begin;
    if (x <= 0 || x >= 60 * ps) return 0;
    return x < 20 * ps ? amplitude * x / (20 * ps) : amplitude * (60 * ps - x) / (40 * ps);
}

std::vector<double> grid(double stop, double step) {
    std::vector<double> time;
    for (double t = 0; t <= stop + step / 2; t += step) time.push_back(t);
    return time;
}

}  // namespace

// HALF DIFFERENCE
TEST(blocks, half_difference_recovers_unit_response) {
    auto time = grid(400 * ps, 0.5 * ps);
    std::vector<double> one, zero;
    for (double t : time) {
        double rest = 0.003, pattern = 0.02 * std::sin(t / (30 * ps));
        one.push_back(rest + pattern + triangle(t, 100 * ps, 0.06));
        zero.push_back(rest + pattern - triangle(t, 100 * ps, 0.06));
    }
    // Edge at 50 ps, window from 40 ps after it: sample 30 is the peak at 120 ps.
    auto mv = lane::half_difference_mv(time, one, zero, 50 * ps, 40 * ps, 1 * ps, 100);
    ASSERT_TRUE(mv.size() == 100) << "count";
    ASSERT_NEAR(mv[0], 0.0, 1e-9) << "before the pulse";
    ASSERT_NEAR(mv[30], 60.0, 1e-6) << "peak is the unit response, not twice it";
    ASSERT_NEAR(mv[50], 30.0, 1e-6) << "falling side";
    auto swapped = lane::half_difference_mv(time, zero, one, 50 * ps, 40 * ps, 1 * ps, 100);
    ASSERT_NEAR(swapped[30], -60.0, 1e-6) << "swapped copies give the opposite sign";
}

TEST(blocks, half_difference_bad_input) {
    auto time = grid(100 * ps, 1 * ps);
    std::vector<double> flat(time.size(), 0.0);
    std::vector<double> short_wave(time.size() - 1, 0.0);
    ASSERT_ANY_THROW(lane::half_difference_mv(time, flat, short_wave, 0, 0, 1 * ps, 10)) << "unequal lengths";
    ASSERT_ANY_THROW(lane::half_difference_mv(time, flat, flat, 50 * ps, 40 * ps, 1 * ps, 20)) << "window past the end";
    ASSERT_ANY_THROW(lane::half_difference_mv(time, flat, flat, 0, 0, 0, 10)) << "zero step";
    std::vector<double> bad = flat;
    bad[20] = std::numeric_limits<double>::quiet_NaN();
    ASSERT_ANY_THROW(lane::half_difference_mv(time, bad, flat, 0, 10 * ps, 1 * ps, 20)) << "NaN sample";
}

// TRANSIENT PULSE
TEST(blocks, pulse_plan_holds_the_window) {
    lane::PulsePlan plan = lane::pulse_plan(5);
    ASSERT_TRUE(plan.code == 5) << "code";
    ASSERT_TRUE(plan.bits[plan.flipped] == 0) << "copy zero holds 0 at the flipped bit";
    double window_end = lane::edge_time(plan, plan.flipped) + lane::response_t0 + lane::response_count * lane::response_step;
    ASSERT_TRUE(plan.stop >= window_end) << "run covers the window";
    ASSERT_TRUE(lane::edge_time(plan, (int)plan.bits.size()) >= plan.stop) << "driver covers the run";
    ASSERT_ANY_THROW(lane::pulse_plan(8)) << "no code 8";
    ASSERT_ANY_THROW(lane::pulse_plan(-1)) << "no code -1";
}

TEST(blocks, pulse_response_from_the_copies) {
    lane::PulsePlan plan = lane::pulse_plan(3);
    meas::Wave wave;
    wave.names = {"ctle_one", "ctle_zero"};
    wave.scale = grid(plan.stop, 1 * ps);
    wave.cols.assign(2, std::vector<double>(wave.scale.size(), 0.0));
    double begin = lane::edge_time(plan, plan.flipped) + lane::channel_delay + 100 * ps;
    for (size_t i = 0; i < wave.scale.size(); ++i) {
        double pattern = 0.02 * std::sin(wave.scale[i] / (45 * ps));
        wave.cols[0][i] = pattern + triangle(wave.scale[i], begin, 0.04);
        wave.cols[1][i] = pattern - triangle(wave.scale[i], begin, 0.04);
    }
    lane::Response response = lane::measure_pulse(wave, plan);
    ASSERT_TRUE(response.code == 3) << "code";
    ASSERT_NEAR(response.t0_ps, 875.0, 1e-9) << "window opens two bits ahead of the channel delay";
    ASSERT_TRUE((int)response.mv.size() == lane::response_count) << "length";
    ASSERT_NEAR(lane::main_cursor_mv(response), 40.0, 1e-6) << "unit response, not twice it";
    ASSERT_NEAR(lane::peak_time_ps(response), 1000 + 100 + 20, 1e-6) << "peak time";
    meas::Wave missing = wave;
    missing.names = {"ctle_one", "ctle"};
    ASSERT_ANY_THROW(lane::measure_pulse(missing, plan)) << "missing column";
}

// AC RESPONSES
namespace {

// Trapezoid of height amplitude with half-height crossings at 0 and width through a single
// pole of time constant tau, in closed form: each corner of the trapezoid starts a ramp, and
// a ramp of unit slope through the pole is x - tau (1 - exp(-x / tau)).
double pole_pulse(double t, double amplitude, double width, double edge_width, double tau) {
    auto ramp = [&](double x) { return x <= 0 ? 0.0 : x - tau * (1 - std::exp(-x / tau)); };
    double start = t + edge_width / 2;
    return amplitude / edge_width *
           (ramp(start) - ramp(start - edge_width) - ramp(start - width) + ramp(start - width - edge_width));
}

std::vector<std::complex<double>> pole_transfer(double corner_hz, double delay, int points, double step) {
    std::vector<std::complex<double>> transfer;
    for (int k = 1; k <= points; ++k) {
        double f = k * step;
        transfer.push_back(std::polar(1.0, -2 * M_PI * f * delay) / std::complex<double>(1, f / corner_hz));
    }
    return transfer;
}

meas::Wave ac_wave(const std::vector<std::complex<double>>& transfer, double step) {
    meas::Wave wave;
    wave.names = {"ctle_re", "ctle_im"};
    wave.cols.assign(2, {});
    for (size_t k = 0; k < transfer.size(); ++k) {
        wave.scale.push_back((k + 1) * step);
        wave.cols[0].push_back(transfer[k].real());
        wave.cols[1].push_back(transfer[k].imag());
    }
    return wave;
}

}  // namespace

TEST(blocks, pulse_through_single_pole) {
    // 10 GHz pole, a 0.3 V bit of 62.5 ps with 15 ps edges: the closed form peaks near 290 mV
    // where the falling edge begins.
    double tau = 1 / (2 * M_PI * 10e9);
    auto transfer = pole_transfer(10e9, 0, 3200, lane::ac_step);
    auto mv = lane::pulse_through(transfer, lane::ac_step, 0.3, 62.5 * ps, 15 * ps, -100 * ps, 1 * ps, 600);
    double peak = 0, worst = 0;
    for (int i = 0; i < 600; ++i) {
        double expected = 1e3 * pole_pulse(-100 * ps + i * ps, 0.3, 62.5 * ps, 15 * ps, tau);
        peak = std::max(peak, expected);
        worst = std::max(worst, std::fabs(mv[i] - expected));
    }
    ASSERT_TRUE(peak > 280 && peak < 300) << "closed form peak " << peak;
    ASSERT_TRUE(worst < 0.005 * peak) << "worst error " << worst << " mV";
    ASSERT_NEAR(mv[100], 1e3 * pole_pulse(0, 0.3, 62.5 * ps, 15 * ps, tau), 0.005 * peak) << "at the edge centre";

    auto negative = lane::pulse_through(transfer, lane::ac_step, -0.3, 62.5 * ps, 15 * ps, -100 * ps, 1 * ps, 600);
    ASSERT_NEAR(negative[180], -mv[180], 1e-9) << "a falling bit gives the opposite sign";
}

TEST(blocks, pulse_through_delay_moves_it_later) {
    double tau = 1 / (2 * M_PI * 10e9);
    auto transfer = pole_transfer(10e9, 1e-9, 3200, lane::ac_step);
    auto mv = lane::pulse_through(transfer, lane::ac_step, 0.3, 62.5 * ps, 15 * ps, 875 * ps, 1 * ps, 400);
    double worst = 0;
    for (int i = 0; i < 400; ++i)
        worst = std::max(worst, std::fabs(mv[i] - 1e3 * pole_pulse(875 * ps + i * ps - 1e-9, 0.3, 62.5 * ps, 15 * ps, tau)));
    ASSERT_TRUE(worst < 1.0) << "1 ns delay shows as 1 ns later, worst error " << worst << " mV";
    ASSERT_NEAR(mv[0], 0, 1.0) << "nothing before the delay";
}

TEST(blocks, pulse_through_bad_input) {
    ASSERT_ANY_THROW(lane::pulse_through({}, lane::ac_step, 0.3, 62.5 * ps, 15 * ps, 0, 1 * ps, 10)) << "no transfer";
    auto transfer = pole_transfer(10e9, 0, 100, lane::ac_step);
    ASSERT_ANY_THROW(lane::pulse_through(transfer, lane::ac_step, 0.3, 62.5 * ps, 15 * ps, 0, 1 * ps, 0)) << "no samples";
    ASSERT_ANY_THROW(lane::pulse_through(transfer, lane::ac_step, 0.3, 62.5 * ps, 15 * ps, 0, 0.7 * ps, 10))
            << "period not a whole number of samples";
    transfer[7] = {std::nan(""), 0};
    ASSERT_ANY_THROW(lane::pulse_through(transfer, lane::ac_step, 0.3, 62.5 * ps, 15 * ps, 0, 1 * ps, 10)) << "NaN";
}

TEST(blocks, frequency_response_read) {
    auto transfer = pole_transfer(10e9, 1e-9, lane::ac_points, lane::ac_step);
    auto read = lane::frequency_response(ac_wave(transfer, lane::ac_step), lane::ac_step);
    ASSERT_TRUE(read.size() == transfer.size()) << "every point";
    ASSERT_NEAR(read[20].imag(), transfer[20].imag(), 1e-15) << "imaginary part kept";
    ASSERT_NEAR(read[20].real(), transfer[20].real(), 1e-15) << "real part kept";
}

TEST(blocks, frequency_response_bad_input) {
    auto transfer = pole_transfer(10e9, 0, lane::ac_points, lane::ac_step);
    meas::Wave good = ac_wave(transfer, lane::ac_step);

    meas::Wave missing = good;
    missing.names = {"ctle_re", "ctle"};
    ASSERT_ANY_THROW(lane::frequency_response(missing, lane::ac_step)) << "missing column";

    meas::Wave off_grid = good;
    off_grid.scale[40] *= 1.01;
    ASSERT_ANY_THROW(lane::frequency_response(off_grid, lane::ac_step)) << "frequency off the grid";

    meas::Wave other_step = good;
    ASSERT_ANY_THROW(lane::frequency_response(other_step, 2 * lane::ac_step)) << "another step";

    meas::Wave short_sweep = ac_wave(pole_transfer(10e9, 0, lane::ac_points - 1, lane::ac_step), lane::ac_step);
    ASSERT_ANY_THROW(lane::frequency_response(short_sweep, lane::ac_step)) << "sweep cut short";

    meas::Wave not_finite = good;
    not_finite.cols[1][12] = std::numeric_limits<double>::infinity();
    ASSERT_ANY_THROW(lane::frequency_response(not_finite, lane::ac_step)) << "value not finite";
}

TEST(blocks, response_from_ac_keeps_the_window) {
    auto response = lane::response_from_ac(2, pole_transfer(10e9, 1e-9, lane::ac_points, lane::ac_step), lane::ac_step);
    ASSERT_TRUE(response.code == 2) << "code";
    ASSERT_NEAR(response.t0_ps, 875.0, 1e-9) << "same window as the transient pulse";
    ASSERT_TRUE((int)response.mv.size() == lane::response_count) << "length";
    ASSERT_NEAR(lane::peak_time_ps(response), 1000 + 62.5 - 7.5, 2) << "peak where the falling edge begins, after the delay";
}

TEST(blocks, compression_from_a_neighbour) {
    ASSERT_TRUE(lane::reference_code(4) == 5) << "the next code up";
    ASSERT_TRUE(lane::reference_code(0) == 1) << "from code 0";
    ASSERT_TRUE(lane::reference_code(7) == 6) << "the top code looks down";
    ASSERT_ANY_THROW(lane::reference_code(8)) << "no code 8";

    lane::Response linear{5, 875, {0, 20, 80, 10}};
    lane::Response transient{5, 875, {0, 19, 76, 9}};
    ASSERT_NEAR(lane::compression_ratio(linear, transient), 0.95, 1e-12) << "transient over linear";
    ASSERT_NEAR(lane::compression_ratio(transient, linear), 80.0 / 76, 1e-12) << "the other way round";
    lane::scale_response(linear, 0.95);
    ASSERT_NEAR(linear.mv[2], 76, 1e-12) << "main cursor scaled";
    ASSERT_NEAR(linear.mv[3], 9.5, 1e-12) << "every sample scaled";

    lane::Response negative{5, 875, {0, -20, -80}};
    ASSERT_ANY_THROW(lane::compression_ratio(negative, transient)) << "an inverted response";
    ASSERT_ANY_THROW(lane::compression_ratio(transient, lane::Response{5, 875, {}})) << "an empty response";
    ASSERT_ANY_THROW(lane::scale_response(linear, 0)) << "zero ratio";
    ASSERT_ANY_THROW(lane::scale_response(linear, std::nan(""))) << "NaN ratio";
}

TEST(blocks, response_agreement) {
    lane::Response transient{4, 875, std::vector<double>(400, 0.0)};
    transient.mv[100] = 60;
    transient.mv[162] = 10;
    transient.mv[225] = -5;
    auto same = lane::compare_responses(transient, transient, 62.5);
    ASSERT_TRUE(same.met && same.main_error_pct == 0 && same.worst_sample_pct == 0) << "equal responses";

    lane::Response high = transient;
    for (double& value : high.mv) value *= 1.06;
    auto scaled = lane::compare_responses(high, transient, 62.5);
    ASSERT_NEAR(scaled.main_error_pct, 6, 1e-9) << "main cursor 6% high";
    ASSERT_TRUE(!scaled.met) << "6% on the main cursor fails";

    // One sample 3 mV off and another 7 mV off, in both orders along the window.
    lane::Response bumped = transient;
    bumped.mv[50] += 3;
    bumped.mv[300] -= 7;
    ASSERT_NEAR(lane::compare_responses(bumped, transient, 62.5).worst_sample_pct, 100 * 7 / 60.0, 1e-9) << "worst late";
    bumped = transient;
    bumped.mv[50] -= 7;
    bumped.mv[300] += 3;
    ASSERT_NEAR(lane::compare_responses(bumped, transient, 62.5).worst_sample_pct, 100 * 7 / 60.0, 1e-9) << "worst early";

    lane::Response shorter{4, 875, std::vector<double>(399, 0.0)};
    ASSERT_ANY_THROW(lane::compare_responses(shorter, transient, 62.5)) << "windows of unequal length";
    lane::Response later = transient;
    later.t0_ps = 876;
    ASSERT_ANY_THROW(lane::compare_responses(later, transient, 62.5)) << "windows that start apart";
    lane::Response flat{4, 875, std::vector<double>(400, 0.0)};
    ASSERT_ANY_THROW(lane::compare_responses(transient, flat, 62.5)) << "a transient pulse with no cursor";
}

TEST(blocks, main_cursor_either_side) {
    lane::Response early{0, 0, {1, 9, 4, 2}};
    lane::Response late{0, 0, {1, 4, 2, 9}};
    ASSERT_NEAR(lane::main_cursor_mv(early), 9, 0) << "peak first";
    ASSERT_NEAR(lane::main_cursor_mv(late), 9, 0) << "peak last";
    ASSERT_ANY_THROW(lane::main_cursor_mv(lane::Response{0, 0, {}})) << "empty response";
}

TEST(blocks, peak_time_from_the_first_sample) {
    lane::Response early{0, 875, {1, 9, 4, 2}};
    lane::Response late{0, 875, {1, 4, 2, 9}};
    ASSERT_NEAR(lane::peak_time_ps(early), 876, 1e-9) << "peak one sample after t0";
    ASSERT_NEAR(lane::peak_time_ps(late), 878, 1e-9) << "peak three samples after t0";
    ASSERT_ANY_THROW(lane::peak_time_ps(lane::Response{0, 0, {}})) << "empty response";
}

TEST(blocks, pulse_eye_from_cursors) {
    // Cursors of 60, 10 and -5 mV a UI apart at 1 ps: 2 (60 - 10 - 5) = 90 mVppd.
    lane::Response response{6, 875, std::vector<double>(400, 0.0)};
    response.mv[100] = 60;
    response.mv[162] = response.mv[163] = 10;
    response.mv[225] = -5;
    response.mv[130] = 40;  // between cursors, ignored
    ASSERT_NEAR(lane::pulse_eye_mv(response, 62.5), 90.0, 1e-9) << "eye";
    response.mv[37] = response.mv[38] = -12;  // a precursor
    ASSERT_NEAR(lane::pulse_eye_mv(response, 62.5), 66.0, 1e-9) << "eye with a precursor";
}

TEST(blocks, widest_eye_either_order) {
    ASSERT_TRUE(lane::widest_eye_code({10, 93, 82, -4}) == 1) << "widest second";
    ASSERT_TRUE(lane::widest_eye_code({-4, 82, 93, 10}) == 2) << "widest third";
    ASSERT_TRUE(lane::widest_eye_code({50, 50}) == 0) << "tie to the lower code";
    ASSERT_ANY_THROW(lane::widest_eye_code({})) << "no eyes";
}

// BUFFER TRANSFERS
TEST(blocks, transfer_sorted_and_thinned) {
    // A saturating stage: the flat ends crowd x, which must stay strictly rising.
    std::vector<double> x{-200, -199.9, -199.8, -100, -50, 0, 50, 100, 199.8, 199.9, 200};
    std::vector<double> y;
    for (double value : x) y.push_back(130 * std::tanh(value / 100));
    auto table = lane::static_transfer(x, y, 0.5);
    ASSERT_TRUE(table.x_mv.size() == 7) << "crowded ends thinned, points " + std::to_string(table.x_mv.size());
    for (size_t i = 1; i < table.x_mv.size(); ++i) ASSERT_TRUE(table.x_mv[i] > table.x_mv[i - 1]) << "rising";

    std::vector<double> x_reversed(x.rbegin(), x.rend()), y_reversed(y.rbegin(), y.rend());
    auto reversed = lane::static_transfer(x_reversed, y_reversed, 0.5);
    ASSERT_TRUE(reversed.x_mv.size() == table.x_mv.size()) << "either sweep direction";
    ASSERT_NEAR(reversed.y_mv[3], table.y_mv[3], 1e-12) << "same middle point";
}

TEST(blocks, transfer_gain) {
    std::vector<double> x, y;
    for (int i = -10; i <= 10; ++i) {
        x.push_back(10.0 * i);
        y.push_back(1.3 * 10.0 * i - 2.0);
    }
    ASSERT_NEAR(lane::gain_at_zero(lane::static_transfer(x, y, 0.5)), 1.3, 1e-9) << "linear gain";
    std::vector<double> inverted;
    for (double value : y) inverted.push_back(-value);
    ASSERT_NEAR(lane::gain_at_zero(lane::static_transfer(x, inverted, 0.5)), -1.3, 1e-9) << "inverting gain";
    std::vector<double> positive{10, 20, 30, 40};
    ASSERT_ANY_THROW(lane::gain_at_zero(lane::static_transfer(positive, positive, 0.5))) << "0 outside the table";
}

TEST(blocks, transfer_bad_input) {
    ASSERT_ANY_THROW(lane::static_transfer({1, 2, 3}, {1, 2}, 0.5)) << "unequal lengths";
    ASSERT_ANY_THROW(lane::static_transfer({1, 1.1, 1.2, 1.3}, {1, 2, 3, 4}, 0.5)) << "too few distinct points";
    ASSERT_ANY_THROW(lane::static_transfer({1, 2, std::nan(""), 4}, {1, 2, 3, 4}, 0.5)) << "NaN";
}

TEST(blocks, transfer_lookup_clamps) {
    lane::Transfer table{{-100, 0, 100}, {-50, 10, 40}};
    ASSERT_NEAR(lane::transfer_at(table, -50), -20, 1e-12) << "between the first two points";
    ASSERT_NEAR(lane::transfer_at(table, 50), 25, 1e-12) << "between the last two points";
    ASSERT_NEAR(lane::transfer_at(table, -300), -50, 0) << "held below";
    ASSERT_NEAR(lane::transfer_at(table, 300), 40, 0) << "held above";
}

TEST(blocks, static_check_finds_delay) {
    // The latch input is the table applied to the CTLE output 4 ps earlier.
    lane::Transfer table{{-200, -50, 0, 50, 200}, {-120, -60, 0, 60, 120}};
    meas::Wave wave;
    wave.names = {"ctle_one", "data_one"};
    wave.scale = grid(2000 * ps, 1 * ps);
    wave.cols.assign(2, {});
    auto ctle = [](double t) { return 0.08 * std::sin(t / (40 * ps)) + 0.05 * std::sin(t / (13 * ps)); };
    for (double t : wave.scale) {
        wave.cols[0].push_back(ctle(t));
        wave.cols[1].push_back(1e-3 * lane::transfer_at(table, 1e3 * ctle(t - 4 * ps)));
    }
    auto result = lane::check_static_transfer(wave, table, 200 * ps, 1800 * ps, 10);
    ASSERT_NEAR(result.lag_ps, 4, 0) << "lag";
    ASSERT_NEAR(result.rms_mv, 0, 1e-6) << "no error at the lag";
    auto short_search = lane::check_static_transfer(wave, table, 200 * ps, 1800 * ps, 2);
    ASSERT_TRUE(short_search.lag_ps == 2 && short_search.rms_mv > 1) << "the edge of a short search is not exact";
    ASSERT_ANY_THROW(lane::check_static_transfer(wave, table, 5 * ps, 1800 * ps, 10)) << "window before the run";
}

// REST LEVELS
namespace {

meas::Wave code_sweep(int high, double vdd) {
    meas::Wave sweep;
    sweep.names = {"ctle", "line0", "line1", "line2"};
    sweep.cols.assign(4, {});
    for (int step1 = 0; step1 <= 4; ++step1)
        for (int step0 = 0; step0 <= 4; ++step0) {
            int code = (step0 == 4) | (step1 == 4) << 1 | high << 2;
            sweep.scale.push_back(step0 * vdd / 4);
            sweep.cols[0].push_back(1e-3 * (code + 1) + (step0 % 4 ? 0.5 : 0.0));
            sweep.cols[1].push_back(step0 * vdd / 4);
            sweep.cols[2].push_back(step1 * vdd / 4);
            sweep.cols[3].push_back(high * vdd);
        }
    return sweep;
}

}

TEST(blocks, rest_levels_by_code) {
    auto rest = lane::rest_levels({code_sweep(0, 0.7), code_sweep(1, 0.7)}, 0.7);
    for (int code = 0; code < 8; ++code) ASSERT_NEAR(rest[code], code + 1.0, 1e-9) << "code " + std::to_string(code);
    auto reversed = lane::rest_levels({code_sweep(1, 0.7), code_sweep(0, 0.7)}, 0.7);
    ASSERT_NEAR(reversed[5], 6.0, 1e-9) << "sweeps in either order";
}

TEST(blocks, rest_levels_bad_input) {
    ASSERT_ANY_THROW(lane::rest_levels({code_sweep(0, 0.7)}, 0.7)) << "codes 4 to 7 missing";
    ASSERT_ANY_THROW(lane::rest_levels({code_sweep(0, 0.7), code_sweep(0, 0.7)}, 0.7)) << "codes repeated";
    ASSERT_ANY_THROW(lane::rest_levels({code_sweep(0, 0.7), code_sweep(1, 0.7)}, 0.665)) << "wrong supply";
}

// LATENCY
namespace {

// Even instants at 100 + 125 n ps (crossings 17.5 ps later), clk_2g rises at 250 + 500 k ps.
// The word captured at rise k holds even samples 4 (k - offset) .. 4 (k - offset) + 3.
meas::Wave latency_wave(double step, int offset, double vdd, bool undecided = false) {
    meas::Wave wave;
    wave.names = {"clock", "data", "clk_2g", "d0", "d2", "d4", "d6"};
    wave.scale = grid(3000 * ps, 1 * ps);
    wave.cols.assign(7, {});
    const double pi = std::acos(-1.0);
    for (double t : wave.scale) {
        wave.cols[0].push_back(0.2 * std::sin(2 * pi * (t - 117.5 * ps) / (125 * ps)));
        wave.cols[1].push_back(t < step ? -0.1 : 0.1);
        double phase = std::fmod(t - 250 * ps + 1000 * ps, 500 * ps);
        wave.cols[2].push_back(phase < 250 * ps ? vdd : 0.0);
        // Word k is valid from 250 ps before rise k to 250 ps after it.
        long word = std::lround((t - 250 * ps) / (500 * ps));
        for (int bit = 0; bit < 4; ++bit) {
            long sample = 4 * (word - offset) + bit;
            double instant = 100 * ps + sample * 125 * ps;
            double level = sample >= 0 && instant > step ? vdd : 0.0;
            if (undecided && word == 5 && bit == 1) level = vdd / 2;
            wave.cols[3 + bit].push_back(level);
        }
    }
    return wave;
}

}

TEST(blocks, latency_code_keeps_the_step_off_the_instants) {
    // The step lies at 690 ps, 65 ps into a clock period.
    std::vector<double> even, odd;
    for (int code = 0; code < 64; ++code) {
        even.push_back(std::fmod(code * 125.0 / 64, 125.0));
        odd.push_back(std::fmod(code * 125.0 / 64 + 62.5, 125.0));
    }
    int code = lane::latency_code(even, odd);
    ASSERT_TRUE(code == 17 || code == 49) << "a code a quarter period from the step, got " + std::to_string(code);
    std::vector<double> late(even), late_odd(odd);
    for (double& value : late) value = std::fmod(value + 20, 125.0);
    for (double& value : late_odd) value = std::fmod(value + 20, 125.0);
    int moved = lane::latency_code(late, late_odd);
    ASSERT_TRUE(moved == 7 || moved == 39) << "instants 20 ps later move the code back, got " + std::to_string(moved);
    ASSERT_ANY_THROW(lane::latency_code(even, std::vector<double>(63, 0.0))) << "tables of unequal length";
}

TEST(blocks, latency_counts_rises) {
    // Step at 1030 ps: first sample 8 at 1100 ps, word 5 (rise 2750) position 0. data[0] at
    // 1100 ps sees rises 1250, 1750, 2250 and 2750; data[7] at 1537.5 ps sees the last three.
    auto latency = lane::measure_latency(latency_wave(1030 * ps, 3, 0.7), 17.5 * ps, 0.7);
    ASSERT_TRUE(latency.position == 0) << "position " + std::to_string(latency.position);
    ASSERT_TRUE(latency.words == 4) << "words " + std::to_string(latency.words);
    ASSERT_TRUE(latency.words_latest == 3) << "latest " + std::to_string(latency.words_latest);
    ASSERT_NEAR(latency.margin_ps, 55.0, 0.5) << "margin";

    // Step at 1280 ps: first sample 10 at 1350 ps, word 5 position 2. data[0] is sample 8.
    auto later = lane::measure_latency(latency_wave(1280 * ps, 3, 0.7), 17.5 * ps, 0.7);
    ASSERT_TRUE(later.position == 2) << "later position " + std::to_string(later.position);
    ASSERT_TRUE(later.words == 4) << "later words " + std::to_string(later.words);

    // One word less of pipeline gives one rise less.
    auto shorter = lane::measure_latency(latency_wave(1030 * ps, 2, 0.7), 17.5 * ps, 0.7);
    ASSERT_TRUE(shorter.words == 3) << "shorter words " + std::to_string(shorter.words);
}

TEST(blocks, latency_bad_input) {
    ASSERT_ANY_THROW(lane::measure_latency(latency_wave(1097 * ps, 3, 0.7), 17.5 * ps, 0.7))
            << "step next to an instant";
    ASSERT_ANY_THROW(lane::measure_latency(latency_wave(5000 * ps, 3, 0.7), 17.5 * ps, 0.7)) << "no step";
    ASSERT_ANY_THROW(lane::measure_latency(latency_wave(1030 * ps, 3, 0.7, true), 17.5 * ps, 0.7)) << "undecided bit";
    ASSERT_ANY_THROW(lane::measure_latency(latency_wave(1030 * ps, -2, 0.7), 17.5 * ps, 0.7))
            << "first word already holds the step";
}

// PARAMETER FILE
namespace {

lane::BlockParams complete_params() {
    lane::BlockParams params;
    params.corner = "tt";
    params.vdd_v = 0.7;
    params.ui_ps = 62.5;
    params.response_step_ps = 1;
    for (int code = 0; code < 8; ++code)
        params.responses.push_back({code, 875, {0.0, 1.5 * code, 60.0 + code, -4.0, 1.25}});
    params.ctle_rest_mv = {0.1, -0.2, 0.3, 0, 0, 0, 0, 0.05};
    params.buffer_data = {{-150, -50, 0, 50, 150}, {-130, -60, -1.5, 58, 129}};
    params.buffer_error = {{-150, 0, 150}, {68, 145, 226}};
    for (int code = 0; code < 64; ++code) {
        params.fe_trim_mv.push_back(2.5 * (code - 32));
        params.dlev_mv.push_back(2.0 * code);
        for (int latch = 0; latch < 4; ++latch) {
            params.threshold_mv[latch].push_back(2.5 * (code - 32) + latch);
            params.instant_ps[latch].push_back(std::fmod(20.0 + latch * 62.5 + code * 1.953125, 125.0));
        }
    }
    params.cal_data_mv = -1.25;
    params.cal_error_mv = 3.5;
    params.latch_lead_ps = 17.5;
    params.buffer_delay_ps = 3;
    params.latency_words = 2;
    params.notes = {"placeholder: thresholds"};
    return params;
}

}

TEST(blocks, params_round_trip) {
    lane::BlockParams params = complete_params();
    std::string text = lane::params_text(params);
    ASSERT_TRUE(text.rfind("# placeholder: thresholds\ncorner tt\n", 0) == 0) << "note first, then the corner";
    std::istringstream in(text);
    model::Params read = model::parse_params(in, "round trip");
    ASSERT_TRUE(read.corner == "tt") << "corner";
    ASSERT_NEAR(read.vdd_v, 0.7, 1e-9) << "vdd";
    ASSERT_NEAR(read.response[5].t0_ps, 875, 1e-9) << "t0";
    ASSERT_TRUE(read.response[5].mv.size() == 5) << "response length";
    ASSERT_NEAR(read.response[5].mv[2], 65.0, 1e-9) << "response of code 5";
    ASSERT_NEAR(read.response[0].mv[1], 0.0, 1e-9) << "response of code 0";
    ASSERT_NEAR(read.ctle_rest_mv[2], 0.3, 1e-9) << "rest of code 2";
    ASSERT_NEAR(read.buffer_data.y_mv[0], -130, 1e-9) << "buffer table";
    ASSERT_NEAR(read.buffer_error.x_mv[2], 150, 1e-9) << "error table";
    ASSERT_NEAR(read.fe_trim_mv[0], -80, 1e-9) << "fe_trim";
    ASSERT_NEAR(read.dlev_mv[63], 126, 1e-9) << "dlev";
    ASSERT_NEAR(read.threshold_mv[3][32], 3, 1e-9) << "threshold of eo";
    ASSERT_NEAR(read.instant_ps[1][0], 82.5, 1e-4) << "instant of do";
    ASSERT_NEAR(read.cal_error_mv, 3.5, 1e-9) << "cal";
    ASSERT_NEAR(read.latch_lead_ps, 17.5, 1e-9) << "lead";
    ASSERT_NEAR(read.buffer_delay_ps, 3, 1e-9) << "buffer delay";
    ASSERT_TRUE(read.latency_words == 2) << "latency";
}

TEST(blocks, params_instant_at_period_wraps) {
    lane::BlockParams params = complete_params();
    params.instant_ps[0][7] = 124.99999;
    std::istringstream in(lane::params_text(params));
    model::Params read = model::parse_params(in, "wrap");
    ASSERT_NEAR(read.instant_ps[0][7], 0.0, 1e-9) << "printed as 125 would be rejected, so it wraps to 0";
}

TEST(blocks, params_bad_input) {
    auto broken = [](auto change) {
        lane::BlockParams params = complete_params();
        change(params);
        return params;
    };
    ASSERT_ANY_THROW(lane::params_text(broken([](lane::BlockParams& p) { p.responses.pop_back(); })))
            << "seven responses";
    ASSERT_ANY_THROW(lane::params_text(broken([](lane::BlockParams& p) { std::swap(p.responses[1], p.responses[2]); })))
            << "codes out of order";
    ASSERT_ANY_THROW(lane::params_text(broken([](lane::BlockParams& p) { p.dlev_mv.pop_back(); }))) << "63 dlev values";
    ASSERT_ANY_THROW(lane::params_text(broken([](lane::BlockParams& p) { p.threshold_mv[2].push_back(0); })))
            << "65 thresholds";
    ASSERT_ANY_THROW(lane::params_text(broken([](lane::BlockParams& p) { p.cal_data_mv = std::nan(""); }))) << "NaN";
    ASSERT_ANY_THROW(lane::params_text(broken([](lane::BlockParams& p) { p.instant_ps[1][3] = 125.0; })))
            << "instant of a whole period";
    ASSERT_ANY_THROW(lane::params_text(broken([](lane::BlockParams& p) { p.instant_ps[2][3] = -0.5; })))
            << "negative instant";
    ASSERT_ANY_THROW(lane::params_text(broken([](lane::BlockParams& p) { p.buffer_data.x_mv[2] = -50; })))
            << "table not rising";
    ASSERT_ANY_THROW(lane::params_text(broken([](lane::BlockParams& p) { p.latency_words = 0; }))) << "latency 0";
    ASSERT_ANY_THROW(lane::params_text(broken([](lane::BlockParams& p) { p.corner = "t t"; })))
            << "corner with a space";
    ASSERT_ANY_THROW(lane::params_text(broken([](lane::BlockParams& p) { p.notes.push_back("two\nlines"); })))
            << "note of two lines";
    ASSERT_ANY_THROW(lane::write_params("/nonexistent/folder/params.txt", complete_params())) << "unwritable path";
}
