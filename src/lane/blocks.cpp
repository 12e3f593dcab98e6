#include "lane/blocks.h"

#include <array>
#include <cstdio>

#include "lane/deck.h"
#include "lane/responses.h"
#include "lane/thresholds.h"
#include "meas/cpu.h"
#include "meas/wave.h"

namespace lane {

namespace {

// The data buffer's delay is a few picoseconds, so a search to 20 ps has room on both sides.
constexpr int max_buffer_lag_ps = 20;

template <size_t N>
std::vector<double> as_vector(const std::array<double, N>& values) {
    return std::vector<double>(values.begin(), values.end());
}

}  // namespace

BlockRun measure_blocks(const Corner& corner) {
    BlockRun run;
    double start = meas::cpu_seconds();

    // BLOCK DECKS
    // The code walk, the AC sweeps and the buffer sweeps do not depend on each other.
    std::vector<std::string> names{"walk", "ac", "buffers"};
    std::vector<std::string> decks{walk_deck(corner), ac_deck(corner), buffer_deck(corner)};
    run_ngspice_batch(corner.dir, names, decks, search_jobs());
    run.blocks_cpu_s = meas::cpu_seconds() - start;

    BlockParams& params = run.params;
    params.corner = corner.name;
    params.vdd_v = corner.vdd;
    params.ui_ps = ui * 1e12;
    params.response_step_ps = response_step * 1e12;

    // RESPONSES FROM THE AC SWEEPS
    for (int code = 0; code < ctle_code_count; ++code) {
        meas::Wave sweep = meas::read_wrdata(corner.dir + "/ac" + std::to_string(code) + ".txt");
        params.responses.push_back(response_from_ac(code, frequency_response(sweep, ac_step), ac_step));
    }
    std::vector<double> linear_eyes_mv;
    for (const auto& response : params.responses) linear_eyes_mv.push_back(pulse_eye_mv(response, params.ui_ps));
    run.best_code = widest_eye_code(linear_eyes_mv);

    // BUFFERS
    FrontEndStatics statics = measure_statics(corner.dir, corner.vdd);
    params.ctle_rest_mv = statics.rest_mv;
    params.buffer_data = statics.data;
    params.buffer_error = statics.error;

    // SAMPLING INSTANTS
    run.instants = measure_instants(corner.dir);
    const Instants& instants = run.instants;
    params.instant_ps = {instants.data_even, instants.data_odd, instants.error_even, instants.error_odd};
    params.latch_lead_ps = instants.lead_ps;

    // TRANSIENT PULSES AND LATENCY
    double second_start = meas::cpu_seconds();
    PulsePlan plan = pulse_plan(run.best_code);
    PulsePlan reference = pulse_plan(reference_code(run.best_code));
    run_ngspice_batch(corner.dir, {"pulse", "pulse_reference", "latency"},
                      {pulse_deck(corner, plan, "pulse"), pulse_deck(corner, reference, "pulse_reference"),
                       latency_deck(corner, latency_code(instants.data_even, instants.data_odd))},
                      search_jobs());
    run.blocks_cpu_s += meas::cpu_seconds() - second_start;

    // COMPRESSION AND CHECK
    meas::Wave pulse = meas::read_wrdata(corner.dir + "/pulse.txt");
    run.transient_pulse = measure_pulse(pulse, plan);
    run.reference_code = reference.code;
    run.linear_h0_mv = main_cursor_mv(params.responses[run.best_code]);
    Response reference_pulse = measure_pulse(meas::read_wrdata(corner.dir + "/pulse_reference.txt"), reference);
    run.compression = compression_ratio(params.responses[reference.code], reference_pulse);
    for (auto& response : params.responses) scale_response(response, run.compression);
    run.agreement = compare_responses(params.responses[run.best_code], run.transient_pulse, params.ui_ps);
    if (!run.agreement.met)
        throw std::runtime_error(fmt("the AC response of the chosen code is %.2f%% off the transient main cursor, ",
                                     run.agreement.main_error_pct) +
                                 fmt("%.2f%% off in its worst sample and ", run.agreement.worst_sample_pct) +
                                 fmt("%.2f%% off in its pulse eye", run.agreement.eye_error_pct));
    run.buffer_check = check_static_transfer(pulse, statics.data, edge_time(plan, 0) + channel_delay, plan.stop - 1e-12,
                                             max_buffer_lag_ps);
    params.buffer_delay_ps = run.buffer_check.lag_ps;
    run.latency = measure_latency(meas::read_wrdata(corner.dir + "/latency.txt"), instants.lead_ps * 1e-12, corner.vdd);
    params.latency_words = run.latency.words;
    for (const auto& response : params.responses) run.pulse_eyes_mv.push_back(pulse_eye_mv(response, params.ui_ps));

    // THRESHOLD TABLES
    // They are taken with cal on at the code that the responses favour.
    SessionSettings settings;
    settings.ctle_code = run.best_code;
    double tables_start = meas::cpu_seconds();
    Tables tables = measure_tables(corner, settings);
    run.tables_cpu_s = meas::cpu_seconds() - tables_start;
    params.fe_trim_mv = as_vector(tables.fe_trim_mv);
    params.dlev_mv = as_vector(tables.dlev_mv);
    for (int latch = 0; latch < 4; ++latch) params.threshold_mv[latch] = as_vector(tables.threshold_mv[latch]);
    params.cal_data_mv = tables.cal_data_mv;
    params.cal_error_mv = tables.cal_error_mv;

    write_params(corner.dir + "/params.txt", params);
    return run;
}

void print_blocks(const BlockRun& run) {
    const BlockParams& params = run.params;
    for (int code = 0; code < ctle_code_count; ++code)
        std::printf("blocks: ctle_code %d h0 %.2f mV, pulse eye %.2f mVppd, rest %.3f mV\n", code,
                    main_cursor_mv(params.responses[code]), run.pulse_eyes_mv[code], params.ctle_rest_mv[code]);
    std::printf("blocks: latency step at even position %d, %.1f ps from a sampling instant\n", run.latency.position,
                run.latency.margin_ps);
    std::printf("h0_mv = %.3f\n", main_cursor_mv(params.responses[run.best_code]));
    std::printf("linear_h0_mv = %.3f\ntransient_h0_mv = %.3f\n", run.linear_h0_mv, main_cursor_mv(run.transient_pulse));
    std::printf("compression_code = %d\ncompression_ratio = %.4f\n", run.reference_code, run.compression);
    std::printf("ac_pulse_main_error_pct = %.2f\nac_pulse_worst_sample_pct = %.2f\nac_pulse_eye_error_pct = %.2f\n",
                run.agreement.main_error_pct, run.agreement.worst_sample_pct, run.agreement.eye_error_pct);
    std::printf("data_buffer_gain = %.4f\n", gain_at_zero(params.buffer_data));
    std::printf("error_buffer_gain = %.4f\n", gain_at_zero(params.buffer_error));
    std::printf("data_buffer_static_error_mv = %.3f\n", run.buffer_check.rms_mv);
    std::printf("buffer_delay_ps = %.0f\n", params.buffer_delay_ps);
    std::printf("latch_lead_ps = %.2f\n", params.latch_lead_ps);
    std::printf("latency_words = %d\n", params.latency_words);
    std::printf("blocks_cpu_s = %.1f\ntables_cpu_s = %.1f\n", run.blocks_cpu_s, run.tables_cpu_s);
}

}
