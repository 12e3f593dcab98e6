#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <stdexcept>
#include <string>
#include <vector>

#include "model/eye.h"
#include "model/logic.h"
#include "model/params.h"
#include "model/replay.h"
#include "model/runs.h"

namespace {

using namespace model;

constexpr int start_phases = 64;
constexpr double offsets_ppm[] = {+200, -200};
constexpr double sj_ui_pp = 0.3;
constexpr double sj_hz = 1e6;
constexpr double rj_ui = 0.01;
constexpr double noise_mv = 1.0;
constexpr double target_rate = 1e-12;
constexpr long check_bits = 1000000;
constexpr long timeout_words = 8000;  // twice the lock limit, so a run that never locks fails the row
constexpr double drift_gains[] = {0.85, 1.15};
constexpr long drift_ramp_words = 10000;

double cpu_seconds() { return (double)std::clock() / CLOCKS_PER_SEC; }

Sweep sweep_and_print(const Params& params) {
    Sweep sweep = channel_sweep(params);
    for (int code = 0; code < ctle_codes; ++code)
        std::printf("sweep: ctle_code %d eye %.1f mVppd at %.1f ps\n", code, sweep.eye_mv[code], sweep.phase_ps[code]);
    return sweep;
}

int bench(const std::string& path) {
    Params params = read_params(path);
    Sweep sweep = sweep_and_print(params);
    int ctle = sweep.best;

    // TRAINING RUNS
    // Random jitter enters the margin estimate only, so the runs take the cursor-table sum.
    // The jitter phase steps by 27/64 of a turn from one start phase to the next, so each offset
    // meets every jitter phase once, in an order unrelated to the start phase.
    Tally tally;
    std::array<std::array<PhaseRecord, 2>, 2> records;  // by offset, then even and odd data latch
    Codes trained;
    long violations = 0;
    long outside_mission = 0;
    VoteWindows windows;          // lock windows after lock, every run
    int dlev_above_zero = 99;     // least adapted dlev after lock, in codes above the error path's zero
    int index = 0;
    for (int offset = 0; offset < 2; ++offset) {
        double ppm = offsets_ppm[offset];
        for (int phase = 0; phase < start_phases; ++phase, ++index) {
            TrainingSettings settings;
            SourceSettings& source = settings.lane.source;
            source.ui_ps = params.ui_ps;
            source.ppm = ppm;
            source.offset_ps = phase * params.period_ps() / start_phases;
            source.sj_ui_pp = sj_ui_pp;
            source.sj_hz = sj_hz;
            source.sj_phase_rad = 2 * M_PI * ((phase * 27 + (ppm > 0 ? 0 : 13)) % start_phases) / start_phases;
            settings.lane.noise_mv = noise_mv;
            settings.lane.noise_seed = 5000 + index;
            settings.ctle_code = ctle;
            settings.prbs31 = true;
            settings.timeout_words = timeout_words;
            settings.check_bits = check_bits;
            settings.check_in_mission = true;

            auto logic = verilated_logic();
            Logic* handle = logic.get();
            VoteWindows run;
            int zero = -1;
            TrainingResult result = train(params, *logic, settings, prbs31_levels(), [&](Lane& lane, const CycleRecord& record) {
                if (lane.cycles() % 4 != 0) return;
                run.word(*handle, record.outputs.locked);
                if (!record.outputs.locked) return;
                if (zero < 0) zero = handle->read(reg::dlev_found) & 63;
                dlev_above_zero = std::min(dlev_above_zero, record.outputs.codes.dlev - zero);
            });
            windows.merge(run);
            tally.add(result);
            for (int latch : {even_data, odd_data}) records[offset][latch].merge(result.phase_records[latch]);
            if (!result.mission_mode) ++outside_mission;
            violations += result.pi_violations;
            if (index == 0) trained = result.codes_at_lock;
            if (!result.locked || !result.mission_mode || result.errors || result.pi_violations)
                std::printf("run: %+.0f ppm phase %d: locked %d at %ld words, step %d, mission %d, %ld errors in %ld bits, "
                            "%d interpolator step violations\n",
                            ppm, phase, result.locked, result.lock_words, result.last_step, result.mission_mode,
                            result.errors, result.checked_bits, result.pi_violations);
        }
    }

    // GAIN DRIFT
    // One run at each offset from start phase 0, the gain ramped after the freeze to 0.85 at
    // +200 ppm and to 1.15 at -200 ppm.
    DriftTally drift;
    for (int i = 0; i < 2; ++i) {
        TrainingSettings settings;
        SourceSettings& source = settings.lane.source;
        source.ui_ps = params.ui_ps;
        source.ppm = offsets_ppm[i];
        source.sj_ui_pp = sj_ui_pp;
        source.sj_hz = sj_hz;
        settings.lane.noise_mv = noise_mv;
        settings.lane.noise_seed = 6000 + i;
        settings.ctle_code = ctle;
        settings.prbs31 = true;
        settings.timeout_words = timeout_words;
        settings.check_bits = check_bits;
        settings.check_in_mission = true;
        settings.mission_gain = drift_gains[i];
        settings.gain_ramp_words = drift_ramp_words;

        auto logic = verilated_logic();
        TrainingResult result = train(params, *logic, settings, prbs31_levels());
        drift.add(result);
        std::printf("drift: gain %.2f at %+.0f ppm: locked %d at %ld words, mission %d, %ld errors in %ld bits, "
                    "dlev %d to %d, trims and ctle_code held %d, lock lost %d\n",
                    drift_gains[i], offsets_ppm[i], result.locked, result.lock_words, result.mission_mode, result.errors,
                    result.checked_bits, result.dlev_low, result.dlev_high, result.codes_held, result.lock_lost);
    }

    double phase = tally.mean_phase_ps();
    std::printf("ctle_code = %d\n", ctle);
    std::printf("lock_words = %ld\n", tally.worst_lock_words);
    std::printf("start_phases = %d\n", start_phases);
    std::printf("prbs31_errors = %ld\n", tally.total_errors);
    std::printf("prbs31_bits = %ld\n", tally.shortest_bits);
    std::printf("sampling_phase_ps = %.2f\n", phase);
    std::printf("unlocked_runs = %ld\n", tally.unlocked);
    std::printf("interpolator_step_violations = %ld\n", violations);
    std::printf("runs_outside_mission = %ld\n", outside_mission);
    std::printf("drift_errors = %ld\n", drift.errors);
    std::printf("drift_bits = %ld\n", drift.fewest_bits);
    std::printf("drift_lock_lost = %ld\n", drift.lock_lost);

    // VOTE WINDOWS
    // The lock window's vote floor must stand below the least of these at every corner.
    if (windows.windows() > 0) {
        std::printf("vote_windows = %ld\n", windows.windows());
        std::printf("vote_window_least = %d\n", windows.least());
        std::printf("vote_window_p1 = %d\n", windows.percentile(1.0));
        std::printf("vote_windows_starved = %ld\n", windows.starved());
        std::printf("dlev_above_zero_least = %d\n", dlev_above_zero);
    } else {
        std::printf("vote windows: no window after lock in any run\n");
    }

    // MARGIN
    // Each data latch slices at its own threshold less the front-end trim of the first run. With
    // dither, each latch is judged at each offset on its own phase record about the mean phase.
    // When no run reached mission mode there is no dither to take, and the lock row above carries
    // the failure, so the margin figures are left out and the margin row reads as not measured.
    long mission_samples = 0;
    for (const auto& offset_records : records)
        for (int latch : {even_data, odd_data}) mission_samples += offset_records[latch].samples();
    if (mission_samples == 0) {
        std::printf("margin: no run reached mission mode, so no margin is estimated\n");
        std::printf("cpu_seconds = %.1f\n", cpu_seconds());
        return 0;
    }
    double without_dither = 1e9;
    double dither_rms = 0;
    std::vector<Margin> margins;
    for (int latch : {even_data, odd_data}) {
        double threshold = params.threshold_mv[latch][trained.trim[latch]] - params.fe_trim_mv[trained.fe_trim];
        Margin contour = timing_margin(params, ctle, phase, threshold, rj_ui, noise_mv, target_rate);
        std::printf("margin: latch %s threshold %.2f mV, contour without dither %+.3f to %+.3f UI\n",
                    latch_names[latch], threshold, contour.left_ui, contour.right_ui);
        without_dither = std::min(without_dither, contour.margin_ui);
        for (int offset = 0; offset < 2; ++offset) {
            Dither dither = phase_dither(records[offset][latch], phase, params.ui_ps);
            margins.push_back(timing_margin(params, ctle, phase, threshold, rj_ui, noise_mv, target_rate, dither));
            dither_rms = std::max(dither_rms, dither.rms_ui);
            std::printf("margin: latch %s at %+.0f ppm, phase %+.4f UI from the mean, %.4f UI rms, %+.4f to %+.4f UI "
                        "over %ld samples, contour %+.3f to %+.3f UI\n",
                        latch_names[latch], offsets_ppm[offset], dither.mean_ui, dither.rms_ui, dither.earliest_ui,
                        dither.latest_ui, records[offset][latch].samples(), margins.back().left_ui,
                        margins.back().right_ui);
        }
    }
    std::printf("margin_ui = %.4f\n", margins[narrowest(margins)].margin_ui);
    std::printf("margin_no_dither_ui = %.4f\n", without_dither);
    std::printf("phase_dither_rms_ui = %.4f\n", dither_rms);
    std::printf("cpu_seconds = %.1f\n", cpu_seconds());
    std::printf("note: margin_ui is an estimate at 1e-12 from the statistical eye with the loop's own phase dither "
                "from the runs above, assuming %.2f UI rms random jitter and %.1f mV rms noise\n", rj_ui, noise_mv);
    std::printf("note: margin_no_dither_ui is the same estimate without the dither, for comparison\n");
    std::printf("note: phase_dither_rms_ui is an estimate, the largest rms of one data latch's sampling phase about "
                "its mean over the PRBS31 part of the runs at one offset, with %.1f UIpp at 1 MHz, %.1f mV rms noise "
                "and no random jitter\n", sj_ui_pp, noise_mv);
    return 0;
}

// TRAINING TRACE
// One run from reset at +200 ppm with the jitter, the code, dlev and the training step at
// every word clock.
int trace_mode(const std::string& params_path, const std::string& out_path) {
    Params params = read_params(params_path);
    Sweep sweep = sweep_and_print(params);
    FILE* out = std::fopen(out_path.c_str(), "w");
    if (!out) throw std::runtime_error("cannot write " + out_path);
    std::fprintf(out, "# word pi_code dlev train_step locked\n");
    TrainingSettings settings;
    settings.lane.source.ui_ps = params.ui_ps;
    settings.lane.source.ppm = offsets_ppm[0];
    settings.lane.source.sj_ui_pp = sj_ui_pp;
    settings.lane.source.sj_hz = sj_hz;
    settings.lane.noise_mv = noise_mv;
    settings.lane.noise_seed = 5000;
    settings.ctle_code = sweep.best;
    settings.prbs31 = true;
    settings.timeout_words = timeout_words;
    settings.mission_words = 2000;
    long cycle = 0;
    auto logic = verilated_logic();
    TrainingResult result = train(params, *logic, settings, prbs31_levels(), [&](Lane&, const CycleRecord& record) {
        if (cycle++ % 4) return;
        const LogicOutputs& outputs = record.outputs;
        std::fprintf(out, "%ld %d %d %d %d\n", cycle / 4, outputs.pi_code, outputs.codes.dlev, outputs.train_step,
                     outputs.locked ? 1 : 0);
    });
    std::fclose(out);
    std::printf("lock_words = %ld\nmission_mode = %d\n", result.lock_words, result.mission_mode);
    return result.locked ? 0 : 1;
}

// BATHTUB
// One run at 0 ppm without jitter sets the sampling phase and the trims, then the error rate of
// the even data latch against the sampling offset.
int bathtub_mode(const std::string& params_path, const std::string& out_path) {
    Params params = read_params(params_path);
    Sweep sweep = sweep_and_print(params);
    TrainingSettings settings;
    settings.lane.source.ui_ps = params.ui_ps;
    settings.lane.noise_mv = noise_mv;
    settings.lane.noise_seed = 5000;
    settings.ctle_code = sweep.best;
    settings.prbs31 = true;
    settings.timeout_words = timeout_words;
    settings.check_bits = 100000;
    auto logic = verilated_logic();
    TrainingResult result = train(params, *logic, settings, prbs31_levels());
    if (!result.locked) throw std::runtime_error("bathtub: the training did not lock");
    const Codes& trained = result.codes_at_lock;
    double threshold = params.threshold_mv[even_data][trained.trim[even_data]] - params.fe_trim_mv[trained.fe_trim];
    Margin margin = timing_margin(params, sweep.best, result.mean_phase_ps, threshold, rj_ui, noise_mv, target_rate);
    FILE* out = std::fopen(out_path.c_str(), "w");
    if (!out) throw std::runtime_error("cannot write " + out_path);
    std::fprintf(out, "# offset_ui rate rate_with_%.2f_ui_rms_jitter\n", rj_ui);
    for (size_t i = 0; i < margin.offset_ui.size(); ++i)
        std::fprintf(out, "%.5f %.4e %.4e\n", margin.offset_ui[i], std::max(margin.rate[i], 1e-30),
                     std::max(margin.jittered_rate[i], 1e-30));
    std::fclose(out);
    std::printf("margin_ui = %.4f\nnote: an estimate at 1e-12 with %.2f UI rms random jitter and %.1f mV rms noise\n",
                margin.margin_ui, rj_ui, noise_mv);
    return 0;
}

int replay_mode(const std::string& params_path, const std::string& stimulus_path) {
    Params params = read_params(params_path);
    Stimulus stimulus = read_stimulus(stimulus_path);
    Sweep sweep = sweep_and_print(params);
    auto logic = verilated_logic();
    Replay result = replay(params, *logic, stimulus, sweep.best);

    std::printf("ctle_code = %d\npi_code = %d\nfe_trim = %d\n", result.codes.ctle, result.pi_code, result.codes.fe_trim);
    for (int latch = 0; latch < latches; ++latch) std::printf("trim_%s = %d\n", latch_names[latch], result.codes.trim[latch]);
    std::printf("dlev = %d\n", result.codes.dlev);
    std::printf("instant_de_ps = %.2f\ninstant_do_ps = %.2f\n", params.instant_ps[even_data][result.pi_code],
                params.instant_ps[odd_data][result.pi_code]);
    std::printf("locked = %d\nmission_mode = %d\nlock_words = %ld\n", result.locked, result.mission_mode, result.lock_words);
    std::printf("eye_height_mv = %.2f\neye_width_ui = %.4f\neye_bits = %ld\n", result.eye.height_mv,
                result.eye.width_ui, result.eye_bits);
    std::printf("cpu_seconds = %.1f\n", cpu_seconds());
    if (!result.locked || !result.mission_mode) {
        std::fprintf(stderr, "model: replay training did not reach mission mode\n");
        return 1;
    }
    return 0;
}

}

int main(int argc, char** argv) {
    try {
        if (argc == 2) return bench(argv[1]);
        if (argc == 4 && std::string(argv[1]) == "replay") return replay_mode(argv[2], argv[3]);
        if (argc == 4 && std::string(argv[1]) == "trace") return trace_mode(argv[2], argv[3]);
        if (argc == 4 && std::string(argv[1]) == "bathtub") return bathtub_mode(argv[2], argv[3]);
        std::fprintf(stderr, "usage: model PARAMS\n       model replay PARAMS STIMULUS\n       model trace PARAMS OUT\n"
                             "       model bathtub PARAMS OUT\n");
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model: %s\n", error.what());
        return 1;
    }
}
