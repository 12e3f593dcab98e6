#include "meas/bits.h"
#include "meas/clock.h"
#include "meas/cpu.h"
#include "meas/energy.h"
#include "meas/eye.h"
#include "meas/prbs.h"
#include "meas/signal.h"

#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <ctime>
#include <limits>
#include <vector>

#include <gtest/gtest.h>

using namespace meas;

namespace {

const double nan_value = std::numeric_limits<double>::quiet_NaN();
const double pi = std::acos(-1.0);
const double ui = 62.5e-12;

// Piecewise-linear NRZ, bit i flat at levels[i] over [i ui + delay, (i + 1) ui + delay] apart
// from linear edges of width rise centred on every boundary. Linear interpolation of this
// waveform is exact, so eye edges on a ramp come out exactly.
struct Trace {
    std::vector<double> time, volts;
};

Trace nrz(const std::vector<double>& levels, double delay, double rise) {
    Trace trace;
    trace.time.push_back(delay - ui);
    trace.volts.push_back(levels.front());
    for (size_t i = 1; i < levels.size(); ++i) {
        double boundary = i * ui + delay;
        trace.time.push_back(boundary - rise / 2);
        trace.volts.push_back(levels[i - 1]);
        trace.time.push_back(boundary + rise / 2);
        trace.volts.push_back(levels[i]);
    }
    trace.time.push_back(levels.size() * ui + delay + ui);
    trace.volts.push_back(levels.back());
    return trace;
}

std::vector<double> levels_of(const std::vector<int>& bits, double amplitude) {
    std::vector<double> levels;
    for (int bit : bits) levels.push_back(bit ? amplitude : -amplitude);
    return levels;
}

std::vector<double> centres(size_t first, size_t count) {
    std::vector<double> instants;
    for (size_t i = first; i < first + count; ++i) instants.push_back((i + 0.5) * ui);
    return instants;
}

std::vector<int> slice(const std::vector<int>& bits, size_t first, size_t count) {
    return std::vector<int>(bits.begin() + first, bits.begin() + first + count);
}

Trace sampled(double (*shape)(double), double stop, double step) {
    Trace trace;
    for (long i = 0; i * step <= stop + 1e-18; ++i) {
        trace.time.push_back(i * step);
        trace.volts.push_back(shape(i * step));
    }
    return trace;
}

}

// PRBS
TEST(meas, prbs7_start_from_all_ones) {
    // b[n] = b[n-7] ^ b[n-6] with b[-7..-1] = 1
    std::vector<int> want = {0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1};
    ASSERT_TRUE(prbs7(0x7f).bits(want.size()) == want) << "first 14 bits";

    std::vector<int> history(7, 1);
    for (int n = 0; n < 500; ++n) history.push_back(history[n] ^ history[n + 1]);
    std::vector<int> recurrence(history.begin() + 7, history.end());
    ASSERT_TRUE(prbs7(0x7f).bits(500) == recurrence) << "500 bits against the recurrence";
}

TEST(meas, prbs7_period) {
    Prbs generator = prbs7(0x7f);
    int ones = 0;
    for (int n = 1; n <= 127; ++n) {
        ones += generator.next();
        if (n < 127) {
            ASSERT_TRUE(generator.state() != 0x7f) << "state repeats early";
        }
    }
    ASSERT_TRUE(generator.state() == 0x7f) << "state back after 127";
    ASSERT_TRUE(ones == 64) << "64 ones a period";

    std::vector<int> two = prbs7(0x35).bits(254);
    for (int n = 0; n < 127; ++n) ASSERT_TRUE(two[n] == two[n + 127]) << "period 127 from another seed";
}

TEST(meas, prbs31_start_from_all_ones) {
    // b[n] = b[n-31] ^ b[n-28]: 28 zeros, then 1 1 1 0
    std::vector<int> start = prbs31(0x7fffffff).bits(32);
    for (int n = 0; n < 28; ++n) ASSERT_TRUE(start[n] == 0) << "leading zeros";
    ASSERT_TRUE(start[28] == 1 && start[29] == 1 && start[30] == 1 && start[31] == 0) << "bits 28 to 31";

    std::vector<int> history(31, 1);
    for (int n = 0; n < 3000; ++n) history.push_back(history[n] ^ history[n + 3]);
    std::vector<int> recurrence(history.begin() + 31, history.end());
    ASSERT_TRUE(prbs31().bits(3000) == recurrence) << "3000 bits against the recurrence";
}

TEST(meas, prbs_bad_seed) {
    ASSERT_ANY_THROW(prbs7(0)) << "zero seed";
    ASSERT_ANY_THROW(prbs7(0x80)) << "seed wider than PRBS7";
    ASSERT_ANY_THROW(prbs31(0x80000000u)) << "seed wider than PRBS31";
    ASSERT_ANY_THROW(Prbs(7, 7, 1)) << "tap at the order";
}

// ALIGNMENT
namespace {
std::vector<int> delayed(const std::vector<int>& sent, int delay, size_t length) {
    std::vector<int> received(length, undecided);
    for (size_t k = 0; k < length; ++k)
        if (long(k) - delay >= 0 && long(k) - delay < long(sent.size())) received[k] = sent[k - delay];
    return received;
}
}

TEST(meas, align_delayed_copy) {
    std::vector<int> sent = prbs7().bits(254);
    Alignment result = align_by_delay(sent, delayed(sent, 5, 200), 0, 20, 127);
    ASSERT_TRUE(result.delay == 5) << "delay 5";
    ASSERT_TRUE(result.errors == 0) << "no errors";
    ASSERT_TRUE(result.first == 20 && result.compared == 180) << "compared bits 20 to 199";
    ASSERT_TRUE(result.next_errors > 0) << "other delays disagree";

    Alignment early = align_by_delay(sent, delayed(sent, -3, 200), -10, 10, 127);
    ASSERT_TRUE(early.delay == -3 && early.errors == 0) << "negative delay";
}

TEST(meas, align_flipped_and_undecided_bits) {
    std::vector<int> sent = prbs7().bits(254);
    std::vector<int> received = delayed(sent, 9, 200);
    for (int k : {30, 77, 150}) received[k] ^= 1;
    Alignment result = align_by_delay(sent, received, 0, 20, 127);
    ASSERT_TRUE(result.delay == 9) << "delay 9";
    ASSERT_TRUE(result.errors == 3) << "three errors";

    received[100] = undecided;
    ASSERT_TRUE(align_by_delay(sent, received, 0, 20, 127).errors == 4) << "undecided is an error";
}

TEST(meas, align_inverse_is_not_a_match) {
    std::vector<int> sent = prbs7().bits(300);
    std::vector<int> received = delayed(sent, 5, 147);
    for (int& bit : received) bit = bit == undecided ? undecided : 1 - bit;

    Alignment only = align_by_delay(sent, received, 5, 5, 127);
    ASSERT_TRUE(only.errors == only.compared) << "every bit wrong at the true delay";

    // Over one period a shifted PRBS7 agrees with the inverse on 64 bits, so 63 errors
    Alignment best = align_by_delay(sent, received, 0, 20, 127);
    ASSERT_TRUE(best.compared == 127) << "one period compared";
    ASSERT_TRUE(best.errors == 63) << "best is 63 errors, never 0";
}

TEST(meas, align_bad_input) {
    std::vector<int> sent = prbs7().bits(254);
    std::vector<int> received = delayed(sent, 5, 200);
    ASSERT_ANY_THROW(align_by_delay(std::vector<int>(10, 1), received, 0, 20, 127)) << "short sent";
    ASSERT_ANY_THROW(align_by_delay(sent, slice(received, 0, 100), 0, 20, 127)) << "short received";
    ASSERT_ANY_THROW(align_by_delay(sent, {}, 0, 20, 1)) << "empty received";
    ASSERT_ANY_THROW(align_by_delay({}, received, 0, 20, 1)) << "empty sent";
    ASSERT_ANY_THROW(align_by_delay(sent, received, 20, 0, 127)) << "reversed range";
    ASSERT_ANY_THROW(align_by_delay(sent, received, 0, 20, 0)) << "zero min_compared";
    std::vector<int> garbled = received;
    garbled[50] = 2;
    ASSERT_ANY_THROW(align_by_delay(sent, garbled, 0, 20, 127)) << "received bit 2";
    std::vector<int> bad_sent = sent;
    bad_sent[3] = undecided;
    ASSERT_ANY_THROW(align_by_delay(bad_sent, received, 0, 20, 127)) << "undecided sent bit";
}

// DESERIALISER
TEST(meas, words_in_bit_order) {
    std::vector<int> serial = {1, 1, 0, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 1, 1, 1};
    ASSERT_TRUE(bits_from_words({0x0b, 0xe4}) == serial) << "data[0] first, then data[1]";

    std::vector<int> reversed, swapped;
    for (int cycle = 0; cycle < 2; ++cycle)
        for (int i = 0; i < 8; ++i) {
            reversed.push_back(serial[cycle * 8 + 7 - i]);
            swapped.push_back(serial[cycle * 8 + (i ^ 1)]);
        }
    ASSERT_TRUE(reversed != serial && swapped != serial) << "pattern tells the orders apart";
    ASSERT_TRUE(bits_from_words({0xd0, 0x27}) == reversed) << "reversed word reads reversed";

    std::vector<std::vector<int>> lines(8);
    for (int i = 0; i < 8; ++i) lines[i] = {serial[i], serial[8 + i]};
    ASSERT_TRUE(bits_from_lines(lines) == serial) << "lines in bit order";

    lines[5][1] = undecided;
    ASSERT_TRUE(bits_from_lines(lines)[13] == undecided) << "undecided passes through";
}

TEST(meas, words_bad_input) {
    ASSERT_ANY_THROW(bits_from_words({})) << "no words";
    ASSERT_ANY_THROW(bits_from_words({0x100})) << "word wider than 8 bits";
    ASSERT_ANY_THROW(bits_from_words({1}, 7)) << "odd width";
    ASSERT_ANY_THROW(bits_from_lines({})) << "no lines";
    ASSERT_ANY_THROW(bits_from_lines(std::vector<std::vector<int>>(7, {0}))) << "seven lines";
    ASSERT_ANY_THROW(bits_from_lines({{0, 1}, {1}})) << "unequal lines";
    ASSERT_ANY_THROW(bits_from_lines({{0, 3}, {1, 0}})) << "bit 3";
}

// SAMPLER
TEST(meas, sampler_thresholds) {
    // ramp 0 to 0.7 V over 1 ns, then flat steps
    std::vector<double> time = {0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9};
    std::vector<double> volts = {0, 0.7, 0.43, 0.41, 0.29, 0.27, 0.0};
    std::vector<double> instants = {0.3e-9, 0.5e-9, 0.7e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9};
    std::vector<int> want = {0, undecided, 1, 1, undecided, undecided, 0, 0};
    ASSERT_TRUE(sample_cmos(time, volts, instants, 0.7) == want) << "decisions at vdd 0.7";

    ASSERT_TRUE(sample_cmos(time, volts, instants, 0.35) != want) << "vdd matters";
    ASSERT_TRUE(sample_cmos(time, volts, {2.5e-9}, 0.7)[0] == undecided) << "0.42 V is undecided";
}

TEST(meas, sampler_bad_input) {
    std::vector<double> time = {0, 1e-9, 2e-9};
    std::vector<double> volts = {0, 0.7, 0.7};
    ASSERT_ANY_THROW(sample_cmos(time, volts, {3e-9}, 0.7)) << "instant after the data";
    ASSERT_ANY_THROW(sample_cmos(time, volts, {}, 0.7)) << "no instants";
    ASSERT_ANY_THROW(sample_cmos(time, {0, 0.7}, {0.5e-9}, 0.7)) << "unequal lengths";
    ASSERT_ANY_THROW(sample_cmos({0, 2e-9, 1e-9}, volts, {0.5e-9}, 0.7)) << "time backwards";
    ASSERT_ANY_THROW(sample_cmos(time, {0, nan_value, 0.7}, {0.5e-9}, 0.7)) << "NaN volts";
    ASSERT_ANY_THROW(sample_cmos(time, volts, {nan_value}, 0.7)) << "NaN instant";
    ASSERT_ANY_THROW(sample_cmos(time, volts, {0.5e-9}, 0.0)) << "zero vdd";
}

// SAMPLED EYE
TEST(meas, eye_clean_square_wave) {
    std::vector<int> bits = prbs7().bits(40);
    Trace trace = nrz(levels_of(bits, 0.1), 0.0, 0.25 * ui);
    std::vector<int> compared = slice(bits, 2, 36);
    std::vector<double> instants = centres(2, 36);

    ASSERT_NEAR(eye_height_mv(trace.time, trace.volts, compared, instants), 200.0, 1e-9) << "height 2A";
    Eye eye = sampled_eye(trace.time, trace.volts, compared, instants);
    ASSERT_NEAR(eye.height_mv, 200.0, 1e-9) << "eye height";
    ASSERT_NEAR(eye.width_ui, 1.0, 1e-9) << "open over the whole sweep";

    // on the ramp, 1/8 UI from the boundary, the eye is half open
    ASSERT_NEAR(eye_height_mv(trace.time, trace.volts, compared, instants, 0.4375 * ui), 100.0, 1e-6)
            << "half open on the ramp";
}

TEST(meas, eye_shifted_waveform) {
    std::vector<int> bits = prbs7().bits(40);
    std::vector<int> compared = slice(bits, 2, 36);
    std::vector<double> instants = centres(2, 36);

    Trace late = nrz(levels_of(bits, 0.1), 0.2 * ui, 0.25 * ui);
    Eye eye = sampled_eye(late.time, late.volts, compared, instants);
    ASSERT_NEAR(eye.height_mv, 200.0, 1e-9) << "flat at the nominal instant";
    ASSERT_NEAR(eye.left_ui, -0.3, 1e-9) << "left edge at the late boundary";
    ASSERT_NEAR(eye.right_ui, 0.5, 1e-9) << "right edge held at the sweep end";
    ASSERT_NEAR(eye.width_ui, 0.8, 1e-9) << "width 0.8 UI";

    Trace early = nrz(levels_of(bits, 0.1), -0.2 * ui, 0.25 * ui);
    Eye mirror = sampled_eye(early.time, early.volts, compared, instants);
    ASSERT_NEAR(mirror.left_ui, -0.5, 1e-9) << "left edge held at the sweep end";
    ASSERT_NEAR(mirror.right_ui, 0.3, 1e-9) << "right edge at the early boundary";

    // 0.6 UI late puts the nominal instant on the previous bit
    Trace wrong = nrz(levels_of(bits, 0.1), 0.6 * ui, 0.25 * ui);
    Eye closed = sampled_eye(wrong.time, wrong.volts, compared, instants);
    ASSERT_TRUE(closed.height_mv < 0) << "closed eye is negative";
    ASSERT_TRUE(closed.width_ui == 0.0) << "closed eye has no width";
}

TEST(meas, eye_unequal_levels_both_orders) {
    std::vector<int> bits = {0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 1};
    std::vector<double> levels = levels_of(bits, 0.1);
    std::vector<int> compared = slice(bits, 1, 10);
    std::vector<double> instants = centres(1, 10);

    std::vector<double> low_one_first = levels, low_one_last = levels;
    low_one_first[1] = 0.06;   // weakest 1 early
    low_one_first[10] = -0.08; // strongest 0 late
    low_one_last[9] = 0.06;
    low_one_last[2] = -0.08;
    for (const auto& variant : {low_one_first, low_one_last}) {
        Trace trace = nrz(variant, 0.0, 0.1 * ui);
        ASSERT_NEAR(eye_height_mv(trace.time, trace.volts, compared, instants), 140.0, 1e-9)
                << "60 mV one over -80 mV zero";
    }

    std::vector<double> crossed = levels;
    crossed[3] = -0.12;
    Trace trace = nrz(crossed, 0.0, 0.1 * ui);
    ASSERT_NEAR(eye_height_mv(trace.time, trace.volts, compared, instants), -20.0, 1e-9) << "closed by one bit";
    ASSERT_TRUE(sampled_eye(trace.time, trace.volts, compared, instants).width_ui == 0.0) << "no width";
}

TEST(meas, eye_bad_input) {
    std::vector<int> bits = prbs7().bits(40);
    Trace trace = nrz(levels_of(bits, 0.1), 0.0, 0.25 * ui);
    std::vector<int> compared = slice(bits, 2, 36);
    std::vector<double> instants = centres(2, 36);

    ASSERT_ANY_THROW(sampled_eye(trace.time, trace.volts, {}, {})) << "no bits";
    ASSERT_ANY_THROW(sampled_eye(trace.time, trace.volts, compared, centres(2, 35))) << "unequal";
    ASSERT_ANY_THROW(sampled_eye(trace.time, trace.volts, std::vector<int>(36, 1), instants)) << "no zeros";
    std::vector<double> too_early = instants;
    too_early[0] = -0.7 * ui;
    eye_height_mv(trace.time, trace.volts, compared, too_early);
    ASSERT_ANY_THROW(sampled_eye(trace.time, trace.volts, compared, too_early)) << "sweep leaves the data";
    ASSERT_ANY_THROW(sampled_eye(trace.time, trace.volts, compared, instants, 0.0)) << "zero ui";
    std::vector<int> garbled = compared;
    garbled[4] = 2;
    ASSERT_ANY_THROW(sampled_eye(trace.time, trace.volts, garbled, instants)) << "bit 2";
    std::vector<double> bad = trace.volts;
    bad[10] = nan_value;
    ASSERT_ANY_THROW(sampled_eye(trace.time, bad, compared, instants)) << "NaN volts";
    std::vector<double> backwards = trace.time;
    std::swap(backwards[5], backwards[6]);
    ASSERT_ANY_THROW(eye_height_mv(backwards, trace.volts, compared, instants)) << "time backwards";
}

// PULSE-RESPONSE EYE
TEST(meas, pulse_eye_cursors) {
    ASSERT_TRUE(pulse_eye_mvppd({5, 40, 10}, 1) == 50.0) << "h0 40, h1 10, h-1 5 gives 50";
    ASSERT_NEAR(pulse_eye_mvppd({10, 80, 20}, 1), 100.0, 1e-12) << "double every cursor";
    ASSERT_NEAR(pulse_eye_mvppd({5, 40, -10}, 1), 50.0, 1e-12) << "h1 sign flip";
    ASSERT_NEAR(pulse_eye_mvppd({10, 40, 5}, 1), 50.0, 1e-12) << "pre and post swapped";
    ASSERT_NEAR(pulse_eye_mvppd({2, -3, 40, 10, 1}, 2), 48.0, 1e-12) << "two on each side";
    ASSERT_NEAR(pulse_eye_mvppd({40, 15, 10}, 0), 30.0, 1e-12) << "post cursors only";
    ASSERT_NEAR(pulse_eye_mvppd({10, 12, 30}, 2), 16.0, 1e-12) << "pre cursors only";
    ASSERT_NEAR(pulse_eye_mvppd({5, 10, 10}, 1), -10.0, 1e-12) << "closed is negative";
}

TEST(meas, pulse_eye_bad_input) {
    ASSERT_ANY_THROW(pulse_eye_mvppd({}, 0)) << "no cursors";
    ASSERT_ANY_THROW(pulse_eye_mvppd({5, 40, 10}, 3)) << "main out of range";
    ASSERT_ANY_THROW(pulse_eye_mvppd({5, 40, nan_value}, 1)) << "NaN cursor";
}

// ENERGY
TEST(meas, energy_constant_current) {
    std::vector<double> time = {0, 10e-9};
    std::vector<double> current = {-38.7e-3, -38.7e-3};
    Energy energy = supply_energy(time, current, 0.7, 2e-9, 8e-9);
    ASSERT_NEAR(energy.current_a, 38.7e-3, 1e-12) << "mean current";
    ASSERT_NEAR(energy.power_w, 27.09e-3, 1e-12) << "power";
    ASSERT_NEAR(energy.pj_per_bit, 1.693125, 1e-9) << "pJ a bit at 16 Gb/s";
    ASSERT_NEAR(supply_energy(time, current, 0.7, 2e-9, 8e-9, 8e9).pj_per_bit, 3.38625, 1e-9) << "at 8 Gb/s";
}

TEST(meas, energy_square_wave) {
    // 10 mA and 30 mA alternating every 1 ns with vertical steps
    std::vector<double> time, current;
    for (int n = 0; n < 8; ++n) {
        double level = n % 2 ? -30e-3 : -10e-3;
        time.insert(time.end(), {n * 1e-9, (n + 1) * 1e-9});
        current.insert(current.end(), {level, level});
    }
    ASSERT_NEAR(supply_energy(time, current, 0.7, 0, 8e-9).current_a, 20e-3, 1e-12) << "mean of whole periods";
    ASSERT_NEAR(supply_energy(time, current, 0.7, 0, 8e-9).pj_per_bit, 0.875, 1e-9) << "energy a bit";
    ASSERT_NEAR(supply_energy(time, current, 0.7, 0, 1.5e-9).current_a, 50e-3 / 3, 1e-12) << "part period";
    ASSERT_NEAR(supply_energy(time, current, 0.7, 1e-9, 2.5e-9).current_a, 70e-3 / 3, 1e-12) << "start on a step";
    ASSERT_NEAR(supply_energy(time, current, 0.7, 0, 1e-9).current_a, 10e-3, 1e-12) << "stop on a step";
    ASSERT_NEAR(supply_energy(time, current, 0.7, 1e-9, 2e-9).current_a, 30e-3, 1e-12) << "both ends on steps";
}

TEST(meas, energy_sign_and_window) {
    std::vector<double> time = {0, 10e-9};
    ASSERT_ANY_THROW(supply_energy(time, {20e-3, 20e-3}, 0.7, 0, 10e-9)) << "source absorbing";
    ASSERT_ANY_THROW(supply_energy(time, {-20e-3, -20e-3}, 0.7, 5e-9, 12e-9)) << "window past the end";
    ASSERT_ANY_THROW(supply_energy(time, {-20e-3, -20e-3}, 0.7, -1e-9, 5e-9)) << "window before the start";
    ASSERT_ANY_THROW(supply_energy(time, {-20e-3, -20e-3}, 0.7, 6e-9, 5e-9)) << "reversed window";
    ASSERT_ANY_THROW(supply_energy(time, {-20e-3}, 0.7, 0, 5e-9)) << "unequal lengths";
    ASSERT_ANY_THROW(supply_energy({}, {}, 0.7, 0, 5e-9)) << "empty";
    ASSERT_ANY_THROW(supply_energy(time, {-20e-3, nan_value}, 0.7, 0, 5e-9)) << "NaN current";
    ASSERT_ANY_THROW(supply_energy(time, {-20e-3, -20e-3}, 0.0, 0, 5e-9)) << "zero vdd";
}

// PRBS MEAN
TEST(meas, mean_of_prbs7_period) {
    std::vector<int> bits = prbs7().bits(131);
    std::vector<double> levels = levels_of(bits, 0.15);
    Trace trace = nrz(levels, 0.0, 0.0);
    std::vector<int> period = slice(bits, 2, 127);

    MeanCheck clean = prbs_mean_check(trace.time, trace.volts, 2 * ui, 129 * ui, period, 0.15);
    ASSERT_NEAR(clean.expected_mv, 150.0 / 127, 1e-9) << "64 ones and 63 zeros";
    ASSERT_NEAR(clean.mean_mv, 150.0 / 127, 1e-9) << "waveform mean";
    ASSERT_NEAR(clean.deviation_mv, 0.0, 1e-9) << "no deviation";

    std::vector<double> offset = trace.volts;
    for (double& v : offset) v += 3e-3;
    MeanCheck shifted = prbs_mean_check(trace.time, offset, 2 * ui, 129 * ui, period, 0.15);
    ASSERT_NEAR(shifted.deviation_mv, 3.0, 1e-9) << "3 mV high reads +3";

    ASSERT_NEAR(prbs_mean_check(trace.time, trace.volts, 2 * ui, 129 * ui, period, 0.3).deviation_mv, -150.0 / 127, 1e-9)
            << "amplitude doubled";
}

TEST(meas, mean_of_offset_sine) {
    Trace trace = sampled([](double t) { return 0.2 * std::sin(2 * pi * 8e9 * t) - 0.004; }, 1.25e-9, 0.1e-12);
    MeanCheck check_result = prbs_mean_check(trace.time, trace.volts, 0, 1.25e-9, {1, 0, 0, 1}, 0.15);
    ASSERT_NEAR(check_result.expected_mv, 0.0, 1e-12) << "balanced bits";
    ASSERT_NEAR(check_result.mean_mv, -4.0, 1e-3) << "sine mean is its offset";
    ASSERT_NEAR(check_result.deviation_mv, -4.0, 1e-3) << "deviation -4 mV";
}

TEST(meas, mean_bad_input) {
    Trace trace = nrz({0.1, -0.1, 0.1}, 0.0, 0.0);
    ASSERT_ANY_THROW(prbs_mean_check(trace.time, trace.volts, 0, ui, {}, 0.1)) << "no bits";
    ASSERT_ANY_THROW(prbs_mean_check(trace.time, trace.volts, 0, ui, {1, 2}, 0.1)) << "bit 2";
    ASSERT_ANY_THROW(prbs_mean_check(trace.time, trace.volts, 0, ui, {1, 0}, 0.0)) << "zero amplitude";
    ASSERT_ANY_THROW(prbs_mean_check(trace.time, trace.volts, 0, 10 * ui, {1, 0}, 0.1)) << "window past the end";
    ASSERT_ANY_THROW(difference({1, 2}, {1})) << "difference of unequal vectors";
}

// CLOCK CROSSINGS
TEST(meas, crossings_of_sine) {
    Trace clock = sampled([](double t) { return 0.2 * std::sin(2 * pi * 8e9 * t); }, 500e-12, 0.5e-12);
    std::vector<Crossing> edges = crossings(clock.time, clock.volts, 0.0, 10e-12, 400e-12);
    ASSERT_TRUE(edges.size() == 6) << "six crossings";
    for (size_t i = 0; i < edges.size(); ++i) {
        ASSERT_NEAR(edges[i].time, (i + 1) * 62.5e-12, 1e-15) << "crossing time";
        ASSERT_TRUE(edges[i].rising == (i % 2 == 1)) << "falling first, then alternate";
    }

    std::vector<double> swapped = clock.volts;
    for (double& v : swapped) v = -v;
    std::vector<Crossing> inverse = crossings(clock.time, swapped, 0.0, 10e-12, 400e-12);
    ASSERT_TRUE(inverse.size() == 6 && inverse[0].rising && !inverse[1].rising) << "swapped legs rise first";

    Trace cmos = sampled([](double t) { return 0.35 + 0.35 * std::sin(2 * pi * 8e9 * (t - 10e-12)); }, 500e-12, 0.5e-12);
    std::vector<Crossing> late = crossings(cmos.time, cmos.volts, 0.35, 20e-12, 400e-12);
    ASSERT_NEAR(late[0].time, 72.5e-12, 1e-15) << "10 ps later at vdd/2";

    Spacing spacing = crossing_spacing(edges);
    ASSERT_NEAR(spacing.worst_deviation, 0.0, 1e-15) << "even spacing";
    ASSERT_TRUE(spacing.gaps == 5) << "five gaps";
}

TEST(meas, crossings_of_offset_sine) {
    // sin + 0.1 crosses at asin(-0.1), so the halves differ by 4 asin(0.1) / w
    Trace clock = sampled([](double t) { return std::sin(2 * pi * 8e9 * t) + 0.1; }, 500e-12, 0.5e-12);
    Spacing spacing = crossing_spacing(crossings(clock.time, clock.volts, 0.0, 10e-12, 490e-12));
    double skew = 2 * std::asin(0.1) / (2 * pi * 8e9);
    ASSERT_NEAR(std::fabs(spacing.worst_deviation), skew, 1e-15) << "duty cycle error";
    ASSERT_NEAR(spacing.greatest - spacing.least, 2 * skew, 1e-15) << "long and short halves";
}

TEST(meas, spacing_unequal_both_orders) {
    auto edges_from = [](std::vector<double> gaps) {
        std::vector<Crossing> edges = {{0.0, true}};
        for (double gap : gaps) edges.push_back({edges.back().time + gap, !edges.back().rising});
        return edges;
    };
    Spacing first = crossing_spacing(edges_from({61e-12, 64.5e-12}));
    ASSERT_NEAR(first.worst_deviation, 2e-12, 1e-18) << "long gap wins";
    ASSERT_TRUE(first.worst_index == 1) << "second gap";
    Spacing second = crossing_spacing(edges_from({64.5e-12, 61e-12}));
    ASSERT_NEAR(second.worst_deviation, 2e-12, 1e-18) << "long gap wins, reversed";
    ASSERT_TRUE(second.worst_index == 0) << "first gap";

    Spacing short_first = crossing_spacing(edges_from({60e-12, 64e-12}));
    ASSERT_NEAR(short_first.worst_deviation, -2.5e-12, 1e-18) << "short gap wins";
    ASSERT_TRUE(short_first.worst_index == 0) << "first gap";
    Spacing short_last = crossing_spacing(edges_from({64e-12, 60e-12}));
    ASSERT_NEAR(short_last.worst_deviation, -2.5e-12, 1e-18) << "short gap wins, reversed";
    ASSERT_TRUE(short_last.worst_index == 1) << "second gap";
    ASSERT_NEAR(short_last.least, 60e-12, 1e-18) << "least gap";
    ASSERT_NEAR(short_last.greatest, 64e-12, 1e-18) << "greatest gap";
}

TEST(meas, clock_bad_input) {
    Trace clock = sampled([](double t) { return 0.2 * std::sin(2 * pi * 8e9 * t); }, 500e-12, 0.5e-12);
    ASSERT_ANY_THROW(crossings(clock.time, clock.volts, 0.0, 10e-12, 600e-12)) << "window past the end";
    ASSERT_ANY_THROW(crossings({}, {}, 0.0, 0, 1e-12)) << "empty";
    std::vector<double> bad = clock.volts;
    bad[100] = nan_value;
    ASSERT_ANY_THROW(crossings(clock.time, bad, 0.0, 10e-12, 400e-12)) << "NaN volts";
    std::vector<double> backwards = clock.time;
    std::swap(backwards[50], backwards[51]);
    ASSERT_ANY_THROW(crossings(backwards, clock.volts, 0.0, 10e-12, 400e-12)) << "time backwards";

    ASSERT_ANY_THROW(crossing_spacing({{0, true}, {62.5e-12, true}})) << "two rising edges";
    ASSERT_ANY_THROW(crossing_spacing({{62.5e-12, true}, {0, false}})) << "out of time order";
    ASSERT_ANY_THROW(crossing_spacing({{0, true}})) << "one crossing";
    ASSERT_ANY_THROW(crossing_spacing({{0, true}, {62.5e-12, false}}, 0.0)) << "zero nominal";
}

// CPU TIME
namespace {

// Spins until this process has used the given CPU seconds more than at the call.
void burn(double seconds) {
    std::clock_t start = std::clock();
    volatile double sink = 0;
    while ((double)(std::clock() - start) / CLOCKS_PER_SEC < seconds) sink = sink + 1;
}

}  // namespace

TEST(meas, cpu_counts_own_time_once) {
    double start = meas::cpu_seconds();
    burn(0.2);
    double used = meas::cpu_seconds() - start;
    EXPECT_GE(used, 0.19);
    EXPECT_LT(used, 0.35);
}

TEST(meas, cpu_counts_a_finished_child) {
    double start = meas::cpu_seconds();
    pid_t child = fork();
    ASSERT_GE(child, 0);
    if (child == 0) {
        burn(0.2);
        _exit(0);
    }
    int status = 0;
    ASSERT_EQ(waitpid(child, &status, 0), child);
    double used = meas::cpu_seconds() - start;
    EXPECT_GE(used, 0.19);
    EXPECT_LT(used, 0.35);
}
