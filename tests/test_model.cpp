#include <cmath>
#include <sstream>
#include <string>

#include <gtest/gtest.h>

#include "meas/prbs.h"
#include "model/eye.h"
#include "model/lane.h"
#include "model/logic.h"
#include "model/params.h"
#include "model/replay.h"
#include "model/runs.h"
#include "model/sampling.h"
#include "model/signal.h"
#include "model/slicer.h"
#include "model/source.h"

using namespace model;

namespace {

Transfer identity() {
    Transfer transfer;
    transfer.x_mv = {-1000, 1000};
    transfer.y_mv = {-1000, 1000};
    return transfer;
}

// A small complete parameter set: triangular responses, linear trims, 1.953125 ps a code.
Params small_params() {
    Params params;
    params.corner = "tt";
    params.vdd_v = 0.7;
    params.ui_ps = 62.5;
    params.response_step_ps = 1;
    for (int code = 0; code < ctle_codes; ++code) {
        params.response[code].t0_ps = 0;
        params.response[code].step_ps = 1;
        params.response[code].mv = {0, 10, 20, 10, 0};
        params.ctle_rest_mv[code] = 0.5 * code;
    }
    params.buffer_data = identity();
    params.buffer_error = identity();
    for (int code = 0; code < trim_codes; ++code) {
        params.fe_trim_mv[code] = -2.0 * (code - 32);
        params.dlev_mv[code] = 2.0 * code;
        for (int latch = 0; latch < latches; ++latch) params.threshold_mv[latch][code] = 2.5 * (code - 32) + latch;
        for (int latch = 0; latch < latches; ++latch)
            params.instant_ps[latch][code] = std::fmod(100.0 + (latch % 2) * 62.5 + code * 125.0 / 64, 125.0);
    }
    params.cal_data_mv = 1.5;
    params.cal_error_mv = -0.5;
    params.latch_lead_ps = 17.5;
    params.buffer_delay_ps = 0;
    params.latency_words = 2;
    return params;
}

std::string text_of(const Params& params) {
    std::ostringstream out;
    write_params(out, params);
    return out.str();
}

Params parse_text(const std::string& text) {
    std::istringstream in(text);
    return parse_params(in, "test");
}

// Replaces the whole line that starts with key. A key that is not there fails the test even
// inside ASSERT_ANY_THROW, which would take an exception for the expected one.
std::string with_line(const std::string& text, const std::string& key, const std::string& line) {
    size_t start = text.find(key + " ");
    if (start == std::string::npos) {
        ADD_FAILURE() << "no line " << key;
        return text;
    }
    size_t end = text.find('\n', start);
    return text.substr(0, start) + line + text.substr(end);
}

}

// STATISTICAL EYE

TEST(model, eye_noise_off_is_peak_distortion) {
    Cursors cursors{{5, 40, 10}, 1};
    ASSERT_NEAR(statistical_eye_mv(cursors, 0, identity(), 0, 1e-12), 50.0, 1e-9) << "h0 40, h1 10, h-1 5";
    Cursors negative{{-5, 40, -10}, 1};
    ASSERT_NEAR(statistical_eye_mv(negative, 3, identity(), 0, 1e-12), 50.0, 1e-9) << "negative cursors, offset rest";
}

TEST(model, eye_with_noise_at_1e12) {
    Cursors cursors{{5, 40, 10}, 1};
    ASSERT_NEAR(statistical_eye_mv(cursors, 0, identity(), 1.0, 1e-12), 36.32, 0.05) << "1 mV rms";
}

TEST(model, eye_through_compressing_buffer) {
    Transfer clip;
    clip.x_mv = {-100, -20, 20, 100};
    clip.y_mv = {-20, -20, 20, 20};
    Cursors cursors{{5, 40, 10}, 1};
    ASSERT_NEAR(statistical_eye_mv(cursors, 0, clip, 0, 1e-12), 40.0, 1e-9) << "worst levels clipped at 20 mV";
}

TEST(model, slicer_error_rate_known) {
    Cursors cursors{{0, 40, 0}, 1};
    ASSERT_NEAR(slicer_error_rate(cursors, 0, identity(), 10.0, 0.0), 3.167e-5, 0.01e-5) << "Q(4)";
}

TEST(model, timing_margin_of_one_ui_pulse) {
    Params params = small_params();
    for (auto& response : params.response) {
        response.step_ps = 0.5;
        response.mv.assign(126, 40.0);
        response.mv.push_back(0.0);
    }
    Margin margin = timing_margin(params, 0, 31.25, params.ctle_rest_mv[0], 0.01, 1.0, 1e-12);
    ASSERT_NEAR(margin.margin_ui, 0.431, 0.006) << "half a UI less 6.94 sigma of 0.01 UI";
}

// SUPERPOSITION

TEST(model, superposition_known_sum) {
    Response response;
    response.t0_ps = 0;
    response.step_ps = 1;
    for (int i = 0; i <= 10; ++i) response.mv.push_back(i);
    Bit bits[] = {{+1, 0.0}, {-1, 5.0}};
    ASSERT_NEAR(ctle_output_mv(2.0, response, bits, 2, 7.0), 2 + 7 - 2, 1e-12) << "t = 7";
    ASSERT_NEAR(ctle_output_mv(2.0, response, bits, 2, 12.0), 2 - 7, 1e-12) << "first bit's response over";
    ASSERT_NEAR(ctle_output_mv(0.0, response, bits, 2, 6.5), 6.5 - 1.5, 1e-12) << "between samples";
    Bit idle[] = {{0, 0.0}};
    ASSERT_NEAR(ctle_output_mv(2.0, response, idle, 1, 7.0), 2.0, 1e-12) << "common mode adds nothing";
}

TEST(model, buffer_transfer_interpolates_and_holds) {
    Transfer transfer;
    transfer.x_mv = {-10, 0, 10};
    transfer.y_mv = {-30, 2, 12};
    ASSERT_NEAR(transfer_at(transfer, 5), 7, 1e-12) << "inside";
    ASSERT_NEAR(transfer_at(transfer, -5), -14, 1e-12) << "inside, negative side";
    ASSERT_NEAR(transfer_at(transfer, 50), 12, 1e-12) << "held above";
    ASSERT_NEAR(transfer_at(transfer, -50), -30, 1e-12) << "held below";
}

TEST(model, cursor_table_matches_superposition) {
    Params params = read_params("tests/cases/tt.params");
    const Response& response = params.response[6];
    SourceSettings settings;
    settings.ppm = 200;
    settings.sj_ui_pp = 0.3;
    settings.sj_phase_rad = 0.7;
    settings.offset_ps = 3;
    Source exact(settings, prbs31_levels()), fast(settings, prbs31_levels());
    CursorTable table = cursor_table(response, fast.nominal_ui_ps());
    double worst = 0;
    for (int i = 0; i < 2000; ++i) {
        double t = 3000 + i * 7.31;
        size_t count;
        const Bit* bits = exact.window(t - response.end_ps(), t - response.t0_ps, count);
        double want = ctle_output_mv(1.0, response, bits, count, t);
        long n = fast.bit_before(t);
        const double* levels = fast.levels(n - table.k_last, table.k_last - table.k_first + 1);
        double got = ctle_output_mv(1.0, table, levels, t - fast.bit(n).edge_ps);
        worst = std::max(worst, std::fabs(got - want));
    }
    ASSERT_NEAR(worst, 0.0, 0.06) << "largest difference in mV, sinusoidal jitter taken as a common shift";
}

// SAMPLING INSTANTS

TEST(model, unwrap_is_continuous_across_the_wrap) {
    Params params = small_params();
    InstantTable table = unwrap_instants(params);
    double step = 125.0 / 64;
    ASSERT_NEAR(sampling_instant_ps(table, even_data, 0, 63), 100 + 63 * step, 1e-9) << "code 63";
    ASSERT_NEAR(sampling_instant_ps(table, even_data, 0, 64), 100 + 64 * step, 1e-9) << "code 0 a turn on";
    ASSERT_NEAR(sampling_instant_ps(table, even_data, 0, -1), 100 - step, 1e-9) << "code 63 a turn back";
    ASSERT_NEAR(sampling_instant_ps(table, even_data, 2, 0), 100 + 250, 1e-9) << "two periods on";
    ASSERT_NEAR(sampling_instant_ps(table, odd_data, 0, 0), 162.5, 1e-9) << "odd latch after the even one";
    ASSERT_TRUE(follow_code(63, 0) == 64) << "63 to 0 steps forward";
    ASSERT_TRUE(follow_code(64, 63) == 63) << "0 to 63 steps back";
    ASSERT_TRUE(follow_code(-1, 62) == -2) << "negative positions";
    ASSERT_TRUE(turn_of(-1) == -1 && turn_of(63) == 0 && turn_of(64) == 1) << "turns";
}

TEST(model, buffer_delay_moves_instants_onto_the_ctle_output) {
    Params params = small_params();
    params.buffer_delay_ps = 3;
    InstantTable table = unwrap_instants(params);
    ASSERT_NEAR(sampling_instant_ps(table, even_data, 0, 0), 97, 1e-9) << "even latch 3 ps earlier";
    ASSERT_NEAR(sampling_instant_ps(table, odd_data, 0, 0), 159.5, 1e-9) << "odd latch 3 ps earlier";
    ASSERT_NEAR(sampling_instant_ps(table, even_data, 0, 64), 97 + 125, 1e-9) << "a turn on";
}

TEST(model, unwrap_rejects_a_table_that_does_not_turn) {
    Params params = small_params();
    for (double& value : params.instant_ps[odd_error]) value = 40.0;
    ASSERT_ANY_THROW(unwrap_instants(params)) << "flat instants";
    Params mixed = small_params();
    for (int code = 0; code < pi_codes; ++code) mixed.instant_ps[even_data][code] = small_params().instant_ps[even_data][63 - code];
    ASSERT_ANY_THROW(unwrap_instants(mixed)) << "one latch turning against the others";
}

TEST(model, reversed_interpolator_turns_back) {
    Params params = small_params();
    for (int latch = 0; latch < latches; ++latch)
        for (int code = 0; code < pi_codes; ++code)
            params.instant_ps[latch][code] = small_params().instant_ps[latch][(pi_codes - code) % pi_codes];
    InstantTable table = unwrap_instants(params);
    double step = 125.0 / 64;
    ASSERT_NEAR(table.turn_ps, -125, 1e-9) << "a turn takes a period off";
    ASSERT_NEAR(sampling_instant_ps(table, even_data, 0, 1), 100 - step, 1e-9) << "code 1 a step earlier";
    ASSERT_NEAR(sampling_instant_ps(table, even_data, 0, 64), 100 - 125, 1e-9) << "code 0 a turn on";
    ASSERT_NEAR(sampling_instant_ps(table, even_data, 0, 65) - sampling_instant_ps(table, even_data, 0, 64), -step, 1e-9)
            << "still falling after the wrap";
}

// SLICER

TEST(model, slicer_uses_trim_and_threshold_signs) {
    Params params = small_params();
    Codes codes;
    codes.fe_trim = 34;  // -4 mV at the data-latch input
    ASSERT_NEAR(data_input_mv(params, codes, 10.0), 6.0, 1e-12) << "fe_trim shift";
    codes.cal = true;
    ASSERT_NEAR(data_input_mv(params, codes, 10.0), 1.5 - 4.0, 1e-12) << "cal input";
    codes.cal = false;
    codes.dlev = 5;
    ASSERT_NEAR(error_input_mv(params, codes, 30.0), 20.0, 1e-12) << "dlev raises the error threshold";
    codes.trim[even_data] = 33;  // threshold 2.5 mV
    ASSERT_TRUE(decide(params, codes, even_data, 2.6) == 1) << "above threshold";
    ASSERT_TRUE(decide(params, codes, even_data, 2.4) == 0) << "below threshold";
    codes.trim[even_data] = 64;
    ASSERT_ANY_THROW(check_codes(codes)) << "trim out of range";
}

// DRIVER

TEST(model, source_frequency_offset_and_jitter) {
    SourceSettings settings;
    settings.ppm = 200;
    settings.offset_ps = 10;
    Source fast(settings, [] { return 1; });
    size_t count;
    fast.window(0, 62.5 * 10001, count);
    ASSERT_NEAR(fast.bit(10000).edge_ps, 10 + 10000 * 62.5 / 1.0002, 1e-6) << "+200 ppm is faster";

    settings.ppm = 0;
    settings.sj_ui_pp = 0.3;
    settings.sj_phase_rad = M_PI / 2;
    Source jittered(settings, [] { return -1; });
    jittered.window(0, 100, count);
    ASSERT_NEAR(jittered.bit(0).edge_ps, 10 + 0.15 * 62.5, 1e-6) << "peak of 0.3 UIpp";
}

// PARAMETER FILE

TEST(model, params_round_trip) {
    Params params = parse_text(text_of(small_params()));
    ASSERT_NEAR(params.threshold_mv[odd_error][40], 2.5 * 8 + 3, 1e-6) << "threshold_eo";
    ASSERT_NEAR(params.response[3].mv[2], 20, 1e-9) << "response";
    ASSERT_TRUE(params.latency_words == 2) << "latency";
    ASSERT_TRUE(params.buffer_data.x_mv.size() == 2) << "buffer points";
}

TEST(model, params_missing_key_fails) {
    std::string text = text_of(small_params());
    ASSERT_ANY_THROW(parse_text(with_line(text, "cal_error_mv", ""))) << "cal_error_mv removed";
    ASSERT_ANY_THROW(parse_text(with_line(text, "response 5", ""))) << "one response removed";
    ASSERT_ANY_THROW(parse_text("")) << "empty file";
}

TEST(model, params_wrong_count_fails) {
    std::string text = text_of(small_params());
    std::string short_line = "fe_trim_mv";
    for (int i = 0; i < 63; ++i) short_line += " 1.0";
    ASSERT_ANY_THROW(parse_text(with_line(text, "fe_trim_mv", short_line))) << "63 trim values";
    ASSERT_ANY_THROW(parse_text(with_line(text, "buffer_data", "buffer_data 3 -1 0 1 -1 0"))) << "short transfer";
    ASSERT_ANY_THROW(parse_text(with_line(text, "ui_ps", "ui_ps 62.5 62.5"))) << "two values for ui";
}

TEST(model, params_garbled_number_fails) {
    std::string text = text_of(small_params());
    ASSERT_ANY_THROW(parse_text(with_line(text, "cal_data_mv", "cal_data_mv 1.5x"))) << "1.5x";
    ASSERT_ANY_THROW(parse_text(with_line(text, "cal_data_mv", "cal_data_mv nan"))) << "nan";
    ASSERT_ANY_THROW(parse_text(with_line(text, "latency_words", "latency_words 2.5"))) << "fractional latency";
    ASSERT_ANY_THROW(parse_text(with_line(text, "latch_lead_ps", "latch_lead 17.5"))) << "unknown key";
    ASSERT_ANY_THROW(parse_text(text + "cal_data_mv 1.0\n")) << "repeated key";
}

TEST(model, committed_case_reads) {
    Params params = read_params("tests/cases/tt.params");
    Sweep sweep = channel_sweep(params);
    ASSERT_TRUE(sweep.best >= 3 && sweep.best <= 7) << "best CTLE code of the typical case";
    double h0 = cursors_at(params.response[sweep.best], sweep.phase_ps[sweep.best], params.ui_ps).mv[0];
    ASSERT_TRUE(h0 != 0) << "response sampled";
}

// WORST OVER RUNS

TEST(model, tally_picks_worst_in_both_orders) {
    TrainingResult fast, slow;
    fast.locked = slow.locked = true;
    fast.lock_words = 900;
    slow.lock_words = 3100;
    fast.checked_bits = 1200000;
    slow.checked_bits = 1000100;
    fast.errors = 2;
    slow.errors = 1;
    Tally forward, backward;
    forward.add(fast);
    forward.add(slow);
    backward.add(slow);
    backward.add(fast);
    for (const Tally* tally : {&forward, &backward}) {
        ASSERT_TRUE(tally->worst_lock_words == 3100) << "worst lock";
        ASSERT_TRUE(tally->shortest_bits == 1000100) << "shortest run";
        ASSERT_TRUE(tally->total_errors == 3) << "errors summed";
    }
}

TEST(model, drift_tally_sums_errors_and_takes_fewest_bits_in_both_orders) {
    TrainingResult low, high;
    low.locked = high.locked = low.locked_at_end = high.locked_at_end = true;
    low.mission_mode = high.mission_mode = true;
    low.checked_bits = 1000040;
    high.checked_bits = 2000000;
    low.errors = 3;
    high.errors = 0;
    high.lock_lost = true;
    DriftTally forward, backward;
    forward.add(low);
    forward.add(high);
    backward.add(high);
    backward.add(low);
    for (const DriftTally* tally : {&forward, &backward}) {
        ASSERT_TRUE(tally->errors == 3) << "errors summed";
        ASSERT_TRUE(tally->fewest_bits == 1000040) << "fewest bits";
        ASSERT_TRUE(tally->lock_lost == 1) << "one run lost lock";
    }
}

TEST(model, drift_run_outside_mission_counts_no_bits) {
    TrainingResult trained, stuck;
    trained.locked = trained.locked_at_end = trained.mission_mode = true;
    trained.checked_bits = 1200000;
    stuck.locked = stuck.locked_at_end = true;
    stuck.checked_bits = 1200000;  // counted before a freeze that never came
    DriftTally tally;
    tally.add(trained);
    tally.add(stuck);
    ASSERT_TRUE(tally.fewest_bits == 0) << "a run outside mission mode counts nothing";
    DriftTally none;
    ASSERT_TRUE(none.fewest_bits < 0) << "no run fails the bits row";
}

TEST(model, gain_ramp_reaches_its_end_and_holds) {
    TrainingSettings settings;
    settings.gain_ramp_words = 10000;
    settings.mission_gain = 0.85;
    ASSERT_NEAR(ramped_gain(settings, 0), 1.0, 1e-12) << "trained gain at the freeze";
    ASSERT_NEAR(ramped_gain(settings, 4 * 5000), 0.925, 1e-12) << "halfway";
    ASSERT_NEAR(ramped_gain(settings, 4 * 10000), 0.85, 1e-12) << "end of the ramp";
    ASSERT_NEAR(ramped_gain(settings, 4 * 30000), 0.85, 1e-12) << "held";
    settings.mission_gain = 1.15;
    ASSERT_NEAR(ramped_gain(settings, 4 * 2500), 1.0375, 1e-12) << "rising ramp";
}

TEST(model, outage_holds_the_gain_at_zero_for_its_length) {
    TrainingSettings settings;
    settings.gain_ramp_words = 0;
    settings.mission_gain = 1.0;
    settings.outage_from_words = 500;
    settings.outage_words = 2000;
    ASSERT_NEAR(ramped_gain(settings, 4 * 500 - 1), 1.0, 1e-12) << "before the outage";
    ASSERT_NEAR(ramped_gain(settings, 4 * 500), 0.0, 1e-12) << "first cycle of the outage";
    ASSERT_NEAR(ramped_gain(settings, 4 * 2500 - 1), 0.0, 1e-12) << "last cycle of the outage";
    ASSERT_NEAR(ramped_gain(settings, 4 * 2500), 1.0, 1e-12) << "signal back";
}

// LOCK_NONZERO as a lock window leaves it: count in [10:0], window count in [13:11], starved in 14.
class WindowRegister : public Logic {
public:
    LogicOutputs reset(int) override { return LogicOutputs{}; }
    LogicOutputs cycle(const LogicInputs&) override { return LogicOutputs{}; }
    uint16_t read(int address) override { return address == reg::lock_nonzero ? value : 0; }
    void window(int count, bool starved = false) {
        sequence = (sequence + 1) & 7;
        value = (uint16_t)((starved ? 1 << 14 : 0) | (sequence << 11) | count);
    }
    uint16_t value = 0;
    int sequence = 0;
};

VoteWindows windows_of(const std::vector<int>& counts) {
    WindowRegister logic;
    VoteWindows windows;
    windows.word(logic, true);
    for (int count : counts) {
        logic.window(count, count < 16);
        for (int word = 0; word < 32; ++word) windows.word(logic, true);
    }
    return windows;
}

TEST(model, vote_windows_least_and_percentile_in_both_orders) {
    std::vector<int> counts;
    for (int i = 0; i < 200; ++i) counts.push_back(100 + i);
    counts[17] = 9;
    counts[150] = 40;
    VoteWindows rising = windows_of(counts);
    std::vector<int> reversed(counts.rbegin(), counts.rend());
    VoteWindows falling = windows_of(reversed);
    for (const VoteWindows* windows : {&rising, &falling}) {
        ASSERT_TRUE(windows->windows() == 200) << "one count a window, got " << windows->windows();
        ASSERT_TRUE(windows->least() == 9) << "least, got " << windows->least();
        ASSERT_TRUE(windows->percentile(1.0) == 40) << "2nd of 200 is the 1st percentile, got " << windows->percentile(1.0);
        ASSERT_TRUE(windows->starved() == 1) << "one starved window";
    }
}

TEST(model, vote_windows_count_only_while_locked) {
    WindowRegister logic;
    VoteWindows windows;
    logic.window(5);
    windows.word(logic, false);
    logic.window(6);
    windows.word(logic, false);
    windows.word(logic, true);
    logic.window(70);
    windows.word(logic, true);
    ASSERT_TRUE(windows.windows() == 1 && windows.least() == 70) << "the window ended before lock is left out";
}

TEST(model, vote_windows_missed_or_empty_fail) {
    WindowRegister logic;
    VoteWindows windows;
    windows.word(logic, true);
    logic.window(50);
    logic.window(60);
    ASSERT_THROW(windows.word(logic, true), std::runtime_error) << "two windows between reads";
    VoteWindows none;
    ASSERT_THROW(none.least(), std::runtime_error) << "no window";
    ASSERT_THROW(none.percentile(1.0), std::runtime_error) << "no window";
}

TEST(model, sweep_picks_best_code_in_both_orders) {
    Params params = small_params();
    params.response[2].mv = {0, 5, 30, 5, 0};
    Sweep first = channel_sweep(params);
    ASSERT_TRUE(first.best == 2) << "widest eye at code 2";
    std::swap(params.response[2], params.response[6]);
    Sweep second = channel_sweep(params);
    ASSERT_TRUE(second.best == 6) << "widest eye moved to code 6";
}

TEST(model, margin_takes_nearer_edge) {
    Params params = small_params();
    for (auto& response : params.response) {
        response.step_ps = 0.5;
        response.mv.assign(126, 40.0);
        response.mv.push_back(0.0);
    }
    Margin early = timing_margin(params, 0, 20.0, params.ctle_rest_mv[0], 0.01, 1.0, 1e-12);
    Margin late = timing_margin(params, 0, 42.5, params.ctle_rest_mv[0], 0.01, 1.0, 1e-12);
    ASSERT_NEAR(early.margin_ui, 20.0 / 62.5 - 0.069, 0.006) << "left edge nearer";
    ASSERT_NEAR(late.margin_ui, 20.25 / 62.5 - 0.069, 0.006) << "right edge nearer";
}

// PHASE DITHER
// The one-UI pulse sampled at its centre, whose margin without dither is 0.431 UI.
Params flat_pulse_params() {
    Params params = small_params();
    for (auto& response : params.response) {
        response.step_ps = 0.5;
        response.mv.assign(126, 40.0);
        response.mv.push_back(0.0);
    }
    return params;
}

// A record with counts at whole grid steps from the phase, one bin a step.
PhaseRecord record_at_steps(double phase_ps, const std::vector<std::pair<int, long>>& points) {
    double step = 62.5 / 256;
    PhaseRecord record(phase_ps - 64.5 * step, step, 129);
    for (const auto& [offset, count] : points) record.counts[64 + offset] += count;
    return record;
}

TEST(model, dither_moments_and_grid) {
    Dither two = phase_dither(record_at_steps(31.25, {{-16, 500}, {16, 500}}), 31.25, 62.5);
    ASSERT_NEAR(two.mean_ui, 0.0, 1e-12) << "symmetric";
    ASSERT_NEAR(two.rms_ui, 0.0625, 1e-12) << "+-16 steps of 1/256 UI";
    ASSERT_NEAR(two.weight[two.centre - 16], 0.5, 1e-9) << "half at -16 steps";
    ASSERT_NEAR(two.weight[two.centre + 16], 0.5, 1e-9) << "half at +16 steps";
    ASSERT_NEAR(two.earliest_ui, -0.0625, 1e-12) << "earliest sample";
    ASSERT_NEAR(two.latest_ui, 0.0625, 1e-12) << "latest sample";

    Dither late = phase_dither(record_at_steps(31.25, {{8, 10}}), 31.25, 62.5);
    ASSERT_NEAR(late.mean_ui, 8.0 / 256, 1e-12) << "8 steps late";
    ASSERT_NEAR(late.rms_ui, 0.0, 1e-12) << "one point";

    // A bin centre between grid points is shared so that the mean is kept.
    Dither between = phase_dither(record_at_steps(31.25 - 0.25 * 62.5 / 256, {{4, 10}}), 31.25, 62.5);
    ASSERT_NEAR(between.mean_ui, 3.75 / 256, 1e-12) << "3.75 steps";
    ASSERT_NEAR(between.weight[between.centre + 3], 0.25, 1e-9) << "a quarter at 3 steps";
    ASSERT_NEAR(between.weight[between.centre + 4], 0.75, 1e-9) << "three quarters at 4 steps";
}

TEST(model, two_point_dither_shrinks_margin_by_its_half_width) {
    Params params = flat_pulse_params();
    Margin plain = timing_margin(params, 0, 31.25, params.ctle_rest_mv[0], 0.01, 1.0, 1e-12);
    Dither dither = phase_dither(record_at_steps(31.25, {{-16, 500}, {16, 500}}), 31.25, 62.5);
    Margin dithered = timing_margin(params, 0, 31.25, params.ctle_rest_mv[0], 0.01, 1.0, 1e-12, dither);
    // Half the samples sit on each side, so one side alone must reach 2e-12, 0.1 sigma (0.001 UI) further out.
    ASSERT_NEAR(plain.margin_ui - dithered.margin_ui, 0.0625 - 0.001, 0.0005) << "shrinks by d = 0.0625 UI";
    ASSERT_NEAR(plain.right_ui - dithered.right_ui, 0.0625 - 0.001, 0.0005) << "right edge";
    ASSERT_NEAR(dithered.left_ui - plain.left_ui, 0.0625 - 0.001, 0.0005) << "left edge";
}

TEST(model, no_dither_leaves_margin_unchanged) {
    Params params = flat_pulse_params();
    Margin plain = timing_margin(params, 0, 31.25, params.ctle_rest_mv[0], 0.01, 1.0, 1e-12);
    Dither still = phase_dither(record_at_steps(31.25, {{0, 1000}}), 31.25, 62.5);
    Margin same = timing_margin(params, 0, 31.25, params.ctle_rest_mv[0], 0.01, 1.0, 1e-12, still);
    ASSERT_NEAR(same.margin_ui, plain.margin_ui, 1e-12) << "a record at the phase itself";
    ASSERT_NEAR(plain.margin_ui, 0.431, 0.006) << "half a UI less 6.94 sigma of 0.01 UI";
}

TEST(model, dither_sign_follows_the_phase) {
    Params params = flat_pulse_params();
    Margin plain = timing_margin(params, 0, 31.25, params.ctle_rest_mv[0], 0.01, 1.0, 1e-12);

    // Every sample 8 steps late moves the whole contour 8 steps early against the phase.
    Dither late = phase_dither(record_at_steps(31.25, {{8, 10}}), 31.25, 62.5);
    Margin moved = timing_margin(params, 0, 31.25, params.ctle_rest_mv[0], 0.01, 1.0, 1e-12, late);
    ASSERT_NEAR(plain.right_ui - moved.right_ui, 8.0 / 256, 1e-9) << "right edge nearer by 8 steps";
    ASSERT_NEAR(moved.left_ui - plain.left_ui, -8.0 / 256, 1e-9) << "left edge further by 8 steps";

    // Two thirds 8 steps early and one third 16 steps late, mean zero.
    Dither skewed = phase_dither(record_at_steps(31.25, {{-8, 200}, {16, 100}}), 31.25, 62.5);
    ASSERT_NEAR(skewed.mean_ui, 0.0, 1e-12) << "zero mean";
    ASSERT_NEAR(skewed.rms_ui, std::sqrt(128.0) / 256, 1e-12) << "rms of 8 and 16 steps at 2:1";
    Margin uneven = timing_margin(params, 0, 31.25, params.ctle_rest_mv[0], 0.01, 1.0, 1e-12, skewed);
    ASSERT_NEAR(plain.right_ui - uneven.right_ui, 0.0625 - 0.0015, 0.0008) << "the late third sets the right edge";
    ASSERT_NEAR(uneven.left_ui - plain.left_ui, 0.03125 - 0.0006, 0.0008) << "the early two thirds set the left edge";
}

TEST(model, bad_phase_record_fails) {
    ASSERT_ANY_THROW(phase_dither(PhaseRecord{}, 31.25, 62.5)) << "no bins";
    ASSERT_ANY_THROW(phase_dither(record_at_steps(31.25, {}), 31.25, 62.5)) << "no samples";
    ASSERT_ANY_THROW(phase_dither(record_at_steps(31.25, {{0, 10}, {3, -1}}), 31.25, 62.5)) << "negative count";
    PhaseRecord garbled = record_at_steps(31.25, {{0, 10}});
    garbled.bin_ps = 0;
    ASSERT_ANY_THROW(phase_dither(garbled, 31.25, 62.5)) << "zero bin width";
    garbled.bin_ps = std::nan("");
    ASSERT_ANY_THROW(phase_dither(garbled, 31.25, 62.5)) << "bin width not a number";
    garbled = record_at_steps(31.25, {{0, 10}});
    garbled.origin_ps = std::nan("");
    ASSERT_ANY_THROW(phase_dither(garbled, 31.25, 62.5)) << "origin not a number";
    ASSERT_ANY_THROW(phase_dither(record_at_steps(31.25, {{0, 10}}), std::nan(""), 62.5)) << "phase not a number";

    PhaseRecord record(0.0, 0.25, 8);
    ASSERT_ANY_THROW(record.add(2.0)) << "beyond the last bin";
    ASSERT_ANY_THROW(record.add(-0.01)) << "before the first bin";
    ASSERT_ANY_THROW(record.add(std::nan(""))) << "not a number";
    ASSERT_ANY_THROW(record.merge(PhaseRecord(0.0, 0.5, 8))) << "other bins";
    ASSERT_ANY_THROW(PhaseRecord(0.0, -0.25, 8)) << "negative bin width";
}

TEST(model, phase_records_merge) {
    PhaseRecord total;
    PhaseRecord first(0.0, 0.25, 8), second(0.0, 0.25, 8);
    first.add(0.1);
    second.add(0.3);
    second.add(1.9);
    total.merge(first);
    total.merge(second);
    total.merge(PhaseRecord{});
    ASSERT_TRUE(total.samples() == 3) << "three samples";
    ASSERT_TRUE(total.counts[0] == 1 && total.counts[1] == 1 && total.counts[7] == 1) << "bins kept";
}

TEST(model, narrowest_margin_in_both_orders) {
    Margin wide{0.20, -0.20, 0.25, {}, {}, {}};
    Margin narrow{0.15, -0.30, 0.15, {}, {}, {}};
    ASSERT_TRUE(narrowest({wide, narrow}) == 1) << "narrow second";
    ASSERT_TRUE(narrowest({narrow, wide}) == 0) << "narrow first";
    ASSERT_ANY_THROW(narrowest({})) << "no margins";
}

// TRAINING LOOP
// A stand-in logic that keeps code 0 and reports lock after a set number of cycles.
class StandIn : public Logic {
public:
    explicit StandIn(long lock_cycle) : lock_cycle_(lock_cycle) {}
    LogicOutputs reset(int) override {
        cycles_ = 0;
        return outputs();
    }
    LogicOutputs cycle(const LogicInputs& inputs) override {
        if (inputs.reg_write && inputs.reg_addr == reg::ctle) ctle_ = inputs.reg_wdata & 7;
        ++cycles_;
        return outputs();
    }
    uint16_t read(int address) override { return address == reg::ctle ? (uint16_t)ctle_ : 0; }

private:
    LogicOutputs outputs() const {
        LogicOutputs out;
        out.codes.ctle = ctle_;
        out.pi = pi_lines(0);
        out.locked = lock_cycle_ >= 0 && cycles_ >= lock_cycle_;
        return out;
    }
    long lock_cycle_;
    long cycles_ = 0;
    int ctle_ = 4;
};

TEST(model, lock_time_counts_from_reset) {
    Params params = small_params();
    TrainingSettings settings;
    settings.ctle_code = 2;
    settings.timeout_words = 8000;
    StandIn locks(4000);
    TrainingResult result = train(params, locks, settings, prbs31_levels());
    ASSERT_TRUE(result.locked) << "locked";
    ASSERT_TRUE(result.lock_words == 1000) << "4000 cycles are 1000 words, got " + std::to_string(result.lock_words);
    ASSERT_TRUE(result.codes_at_lock.ctle == 2) << "ctle code written";
}

TEST(model, run_without_lock_reports_the_time_out) {
    Params params = small_params();
    TrainingSettings settings;
    settings.timeout_words = 8000;
    StandIn never(-1);
    TrainingResult result = train(params, never, settings, prbs31_levels());
    ASSERT_TRUE(!result.locked) << "not locked";
    ASSERT_TRUE(result.lock_words == 8000) << "time-out reported";
    Tally tally;
    tally.add(result);
    ASSERT_TRUE(tally.worst_lock_words > 4000 && tally.unlocked == 1) << "fails the 4000-word limit";
}

TEST(model, phase_records_hold_the_samples_of_the_mean) {
    Params params = small_params();
    TrainingSettings settings;
    settings.timeout_words = 8000;
    settings.check_bits = 2000;
    StandIn locks(400);
    TrainingResult result = train(params, locks, settings, prbs31_levels());
    ASSERT_TRUE(result.locked) << "locked";
    const auto& records = result.phase_records;
    ASSERT_TRUE(records[0].samples() > 0 && records[0].samples() == records[1].samples()) << "both latches recorded";
    ASSERT_TRUE(records[0].samples() + records[1].samples() == result.phase_samples) << "same samples as the mean";
    for (const PhaseRecord& record : records) {
        Dither dither = phase_dither(record, result.mean_phase_ps, params.ui_ps);
        ASSERT_NEAR(dither.mean_ui * params.ui_ps, 0.0, record.bin_ps / 2) << "record centred on the mean";
        ASSERT_TRUE(dither.rms_ui * params.ui_ps < 1e-9) << "a held code samples one phase";
    }
}

TEST(model, replay_eye_of_triangular_pulse) {
    // A 40 mV triangle one UI wide, sampled 37.5 ps after each edge at code 0, gives exactly
    // 2 x 32 mVppd, and a bit taken one place off would close the eye.
    Params params = small_params();
    for (auto& response : params.response) {
        response.step_ps = 0.5;
        response.mv.clear();
        for (int i = 0; i <= 125; ++i) response.mv.push_back(40.0 * (1 - std::fabs(i * 0.5 - 31.25) / 31.25));
    }
    for (double& rest : params.ctle_rest_mv) rest = 0;
    Stimulus stimulus;
    stimulus.ui_ps = 62.5;
    stimulus.start_ps = 125;
    stimulus.period_bits = 127;
    meas::Prbs generator = meas::prbs7();
    stimulus.bits = generator.bits(200);
    stimulus.compare_first = 14;
    stimulus.compare_count = 127;
    StandIn logic(100);
    Replay result = replay(params, logic, stimulus, 0);
    ASSERT_TRUE(result.eye_bits == 127) << "every compared bit sampled once";
    ASSERT_NEAR(result.eye.height_mv, 64.0, 1e-6) << "height";
    ASSERT_NEAR(result.eye.width_ui, 0.9, 0.02) << "width, held at -0.5 UI on the left";
}

// INTERPOLATOR LINES

TEST(model, pi_lines_decode_and_steps) {
    for (int code = 0; code < pi_codes; ++code)
        ASSERT_TRUE(pi_code_from_lines(pi_lines(code)) == code) << "round trip " + std::to_string(code);
    PiLines broken = pi_lines(5);
    broken.unit = 0x0005;
    ASSERT_ANY_THROW(pi_code_from_lines(broken)) << "not a thermometer";
    PiLines wrong_sign = pi_lines(16);
    wrong_sign.sign_q = true;
    ASSERT_ANY_THROW(pi_code_from_lines(wrong_sign)) << "all units high with both signs";
    ASSERT_TRUE(pi_step_allowed(pi_lines(15), pi_lines(16))) << "15 to 16 with si";
    ASSERT_TRUE(pi_step_allowed(pi_lines(0), pi_lines(63))) << "0 to 63 with sq";
    ASSERT_TRUE(pi_step_allowed(pi_lines(20), pi_lines(21))) << "inside a quadrant";
    ASSERT_TRUE(!pi_step_allowed(pi_lines(20), pi_lines(22))) << "two codes at once";
    ASSERT_TRUE(!pi_step_allowed(pi_lines(14), pi_lines(16))) << "two codes into the axis";
}

// PRBS CHECKER

TEST(model, prbs_checker_counts_flips_and_slips) {
    meas::Prbs generator = meas::prbs31();
    PrbsChecker clean(31, 28), flipped(31, 28), slipped(31, 28);
    for (int i = 0; i < 20000; ++i) {
        int bit = generator.next();
        clean.feed(bit);
        flipped.feed(i == 5000 ? !bit : bit);
        if (i != 5000) slipped.feed(bit);
    }
    ASSERT_TRUE(clean.counting() && clean.errors() == 0) << "clean stream";
    ASSERT_TRUE(clean.bits() == 20000 - 31 - 62) << "bits after seeding and confirming";
    ASSERT_TRUE(flipped.errors() == 1) << "one flipped bit is one error";
    ASSERT_TRUE(slipped.errors() > 1000) << "a dropped bit shows as a slip";
}

// STIMULUS FILE

TEST(model, stimulus_reader) {
    std::string good = "ui_ps 62.5\nstart_ps 125\nperiod_bits 4\nbits 1 0 1 1 0 0\ncompare_first 1\ncompare_count 4\n";
    std::istringstream in(good);
    Stimulus stimulus = parse_stimulus(in, "good");
    ASSERT_TRUE(stimulus.bits.size() == 6 && stimulus.bits[2] == 1) << "bits";
    auto bad = [](const std::string& text) {
        std::istringstream stream(text);
        parse_stimulus(stream, "bad");
    };
    ASSERT_ANY_THROW(bad("ui_ps 62.5\nstart_ps 125\nperiod_bits 4\nbits 1 0 1 1\ncompare_first 1\n"))
            << "missing count";
    ASSERT_ANY_THROW(bad(good + "bits 1\n")) << "repeated bits";
    ASSERT_ANY_THROW(bad("ui_ps 62.5\nstart_ps 12x\nperiod_bits 4\nbits 1 0 1 1\ncompare_first 0\ncompare_count 4\n"))
            << "garbled start";
    ASSERT_ANY_THROW(bad("ui_ps 62.5\nstart_ps 125\nperiod_bits 4\nbits 1 0 2 1\ncompare_first 0\ncompare_count 4\n"))
            << "bit 2";
    ASSERT_ANY_THROW(bad("ui_ps 62.5\nstart_ps 125\nperiod_bits 4\nbits 1 0 1 1\ncompare_first 2\ncompare_count 4\n"))
            << "past the end";
}
