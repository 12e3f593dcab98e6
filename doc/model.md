# Bit-level model

The model runs the lane one bit at a time around the Verilated logic (rtl/lane_logic.sv). The analog part is linear up to the CTLE output and static after it, so each decision costs one sum of pulse responses, one table look-up for the buffer and one comparison. Every number in it comes from the parameter file that the model bench writes at its corner. The logic receives its words with the lane's latency, on a clock that follows the interpolator as the lane's divided clock does.

## Equations

The driver sends levels a_n of +1 or -1 (0 while it idles at its common mode). Bit n starts at the centre of its first edge,

    t_n = t_offset + n ui / (1 + ppm 1e-6) + A_sj sin(2 pi f_sj t + phi_sj) + rj_n

with A_sj = 0.15 UI for 0.3 UIpp at f_sj = 1 MHz and rj_n a seeded Gaussian draw. A positive ppm makes the data faster than the bench clocks.

The CTLE output is the superposition of unit-bit responses of the CTLE code in use,

    y(t) = y_rest + sum_n a_n p_code(t - t_n)

Jitter moves each bit's whole pulse, which is exact for the sinusoidal jitter (it changes the bit width by about 1e-4 UI) and a close approximation for the random jitter. Without random jitter the model evaluates the sum from a table of cursors on a grid of 256 phases a UI, which moves every bit in the response span with the sampled bit's jitter. At 0.3 UIpp and 1 MHz that differs from the full sum by under 0.05 mV.

The latch inputs follow from the buffer transfers, held at their end values beyond the swept range:

    x_data  = buffer_data(y) + fe_trim_mv[fe_trim]
    x_error = buffer_error(y) - dlev_mv[dlev]

With cal on, buffer_data(y) and buffer_error(y) are replaced by cal_data_mv and cal_error_mv. Noise of the set rms is added to each latch input. A latch decides 1 when its input exceeds threshold_mv[trim] of that latch.

The sampling instant of a latch in clock period k is

    t_sample = k T + U_latch(code) + T floor(position / 64)

where T is the 125 ps clock period and U is the instant table unwrapped over one turn, so that neighbouring codes differ by less than T/2 and one turn of 64 codes adds exactly T. The model keeps an interpolator position that counts codes without wrapping. Each new code from the logic moves it by the shorter way round, so the phase stays continuous when the code wraps from 63 to 0. The odd data latch is placed half a period after the even one, and each error latch beside its data latch.

The buffers are static, so their delay is taken out of every sampling instant: the model samples the CTLE output buffer_delay_ps before the latch's own instant. The model bench takes that delay as the lag at which the data buffer's static table best reproduces the data-latch input of its transient pulse run (below).

Each clk_2g cycle holds four clock periods and so eight data and eight error decisions. data[0] is the even latch's decision in the first period. The word sampled in cycle m is presented to the logic at the clk_2g rise that ends cycle m + latency_words - 1, so a latency of one cycle means capture at the end of the sampling cycle. The logic's codes take effect for the samples of the next cycle. The interpolator code is decoded back from pi_unit, pi_sign_i and pi_sign_q with the decode of the interpolator note (Interpolator control decode, section Decode), and a line pattern that no code drives stops the run with an error.

## Statistical eye and margin

At a sampling phase tau after a bit's edge the cursors are h_k = p(tau + k ui), and the intersymbol term is the sum of +-h_k over k != 0 with equal odds. Its distribution is built on a 0.01 mV grid and mapped through buffer_data. The eye height at an error rate is the level that a 1 falls below with that probability less the level that a 0 rises above it, with Gaussian noise after the buffer. Without noise every pattern of a finite response has a nonzero probability, so the eye is the peak-distortion eye, which through a linear buffer is 2 (h0 - sum |h_k|).

The channel sweep takes, for each CTLE code, the largest noiseless eye over phases within one UI of the pulse peak. The best code is written into the logic's CTLE register before training starts.

The timing margin is estimated at 1e-12 with 1 mV rms noise, 0.01 UI rms random jitter and the loop's own phase dither. We compute the bit error rate BER(x) of each data latch at its trained threshold (its threshold table at the trained trim less the fe_trim shift) on a grid of 1/256 UI over one UI either side of the sampling phase. The sampling phase is the mean phase of the data latches against the sampled bit's edge over the PRBS31 part of every run. The rate is then averaged over where the latch really samples,

    BER_j(x) = sum_m w_m sum_i g_i BER(x + (m + i) / 256 UI)

with g the Gaussian of the random jitter on the same grid, cut at 7 sigma, and w the dither, the distribution of the latch's sampling phase about the mean phase (below). The two sums form one kernel, the dither convolved with the Gaussian (jitter_kernel in src/model/eye.cpp). The margin is the distance from x = 0 to the nearer point where BER_j reaches 1e-12, and the smallest over the two data latches at the two offsets is printed as margin_ui. margin_no_dither_ui is the same estimate with w a single point at the mean phase for both latches, as the margin was taken before the dither was added, and is printed for comparison. All three figures are estimates that hold only for the jitter and noise they assume.

### Phase dither

The dither is taken from the very samples that give the mean phase: every data decision of the PRBS31 check in mission mode, from 64 words after the freeze, in each of the 128 training runs (at least 1e6 bits a run). Each decision's sampling phase against the edge of the bit it samples is counted in a histogram of 1/256 UI bins, one histogram for each data latch at each offset, so each holds about 3.2e7 samples from 64 runs. This choice, and the statistic below, were fixed before any dithered margin was computed. These runs are the ones the model already makes, in the mode the lane ships in, with the bench's +-200 ppm, 0.3 UIpp at 1 MHz and 1 mV of noise, and their start phases spread the jitter phase over its period, so each histogram is a time average over the jitter cycle.

We take the phase against the data and not the interpolator code itself. At 200 ppm the code turns through all 64 codes in about 0.6 us and follows 9.6 codes of sinusoidal jitter, so the code's spread about its mean measures what the loop follows, not its error. The phase against the bit edge is what the eye sees: the loop's limit cycle of a code or two either side, its lag on the jitter, the integral path's ripple and the nonlinearity of the instant table.

The whole histogram is used, not only its rms added in quadrature. The loop steps whole codes, so its dither is bounded and far from Gaussian, and a Gaussian of the same rms would put tails at 1e-12 that no run shows. Each bin's centre is shared linearly between the two grid points beside it, which keeps the mean. Each latch at each offset is judged on its own histogram about the common mean phase, so a phase step between the latches or between +200 and -200 ppm shifts that histogram and is not averaged away.

The estimate assumes that:

- the dither is independent of the random jitter and of the data pattern, so the statistical eye's rate at each phase holds for every sample,
- random jitter, which the runs leave out, would not change the loop's dither,
- the histogram has nothing beyond its outermost counts. It is known only to about one sample in 3e7, and a rarer excursion of the loop would count at 1e-12.

phase_dither_rms_ui is the largest of the four histograms' rms about their own means. A test with a known answer is in tests/test_model.cpp: a two-point dither of +-d shrinks the margin by d less 0.1 sigma of the random jitter, because each side carries half the samples.

## Running it

`make build/bin/model` verilates rtl/*.sv into build/verilated and links the program. `make build/bin/test_model` builds the unit tests.

    build/bin/model PARAMS
    build/bin/model replay PARAMS STIMULUS

The first form is the model bench's part. It runs the channel sweep, then training from reset at +200 and -200 ppm from 64 start phases each, the data offset by 1/64 of a clock period from one phase to the next. The sinusoidal jitter is on in every run, with its phase stepped by 27/64 of a turn from one start phase to the next (13/64 further at -200 ppm), so each offset meets every jitter phase once. Noise of 1 mV rms is on at every latch input, with a fixed seed per run. Random jitter is left out of these runs and enters only the margin estimate, because the per-edge sum it needs doubles the CPU time with responses 35 UI long. A run that never locks within 8000 words reports 8000 as its lock time.

Each run counts PRBS31 in mission mode, the mode the lane ships in. After lock the model waits for prbs_ok, sets mission_request, and once mission_mode is asserted (the freeze) waits 64 words and checks at least 1e6 bits of PRBS31 itself. It seeds a PRBS31 generator from the received bits, confirms the next 62 and then never seeds again, so a slip counts as errors. A run that never reaches mission mode counts no bits, which fails prbs31_bits.

### Gain drift

Two more runs a corner check that the lane stays locked while its eye drifts after the freeze, as it does with temperature. The front-end gain is ramped linearly from its trained value over 10,000 words from the freeze and then held. The model applies it to the CTLE output's swing about its rest level (y_rest + g (y - y_rest)), ahead of both buffers, so both latch inputs follow it through their static transfers.

| Run | Offset | Gain at the end of the ramp | Start phase | Noise seed |
|---|---|---|---|---|
| 1 | +200 ppm | 0.85 | 0 | 6000 |
| 2 | -200 ppm | 1.15 | 0 | 6001 |

Both runs have the 0.3 UIpp jitter at 1 MHz and 1 mV of noise, and count PRBS31 from 64 words after the freeze, at least 1e6 bits (31,250 words), so the count covers the whole ramp. drift_errors is the sum of their errors and drift_bits the fewer of their bit counts. A run that never reaches mission mode counts no bits. The model also prints each run's dlev range in mission mode, whether the trims, fe_trim and ctle_code held, and whether LOCK_LOSS was raised.

The whole program took 47 to 58 CPU seconds on the parameter files of the four corners in the model bench runs of commits 5a39982 (tt) and 3ab8f04 (ss_hot, ss_cold, ff_cold), which differ only in notes.

| Figure | Meaning |
|---|---|
| lock_words | word clocks from reset release to lock, worst run |
| start_phases | start phases run at each offset |
| prbs31_errors | PRBS31 errors in mission mode, summed over all runs |
| prbs31_bits | PRBS31 bits checked in mission mode in the shortest run |
| margin_ui | estimated timing margin at 1e-12 with the phase dither, worst latch and offset |
| margin_no_dither_ui | the same estimate without the phase dither |
| phase_dither_rms_ui | rms of a data latch's sampling phase about its mean in mission mode, worst latch and offset |
| ctle_code | code chosen by the channel sweep |
| sampling_phase_ps | mean sampling phase after the bit edge |
| unlocked_runs | runs that never locked |
| interpolator_step_violations | updates that changed more interpolator lines than allowed, summed |
| runs_outside_mission | runs that never reached mission mode |
| drift_errors | PRBS31 errors in mission mode over the two gain-drift runs, summed |
| drift_bits | PRBS31 bits checked in mission mode in the shorter gain-drift run |
| drift_lock_lost | gain-drift runs that raised LOCK_LOSS or ended unlocked |
| vote_windows | lock windows that ended after lock, over the 128 runs |
| vote_window_least, vote_window_p1 | least and 1st-percentile (nearest rank) nonzero-vote count of those windows |
| vote_windows_starved | those windows that the logic counted as starved |
| dlev_above_zero_least | least adapted dlev after lock, in codes above the error path's zero, over the 128 runs |
| cpu_seconds | CPU time of the whole program |

Other benches call the library in src/model directly. train() runs one training from reset on a parameter set and a logic, and with calibration_only set it stops when offset calibration is over and returns the codes it left. Its settings also delay the start from reset, move the PRBS check into mission mode, ramp the front-end gain after the freeze, drop it to 0 for an outage and blind the error decisions there.

The replay form serves the lane bench. It trains at 0 ppm with no jitter or noise on the stimulus, repeated with its period after its last bit, and stops in mission mode. It prints the codes it hands to the transistor lane (ctle_code, pi_code, fe_trim, trim_de, trim_do, trim_ee, trim_eo, dlev) and the data latches' instants at that pi_code, then replays the stimulus alone with those codes and prints eye_height_mv and eye_width_ui. The eye is meas::sampled_eye over the compared bits, on the data-latch input computed every 0.25 ps and sampled at the data latches' instants for the handed code. A sampling instant belongs to the bit whose pulse peak lies within half a UI of it.

## Pulse responses

The model bench takes the eight responses from one .ac deck (ac.sp). It holds one copy of driver, channel and front end with the four sampling latches as loads, drives the driver's open-circuit differential with 1 V, and sweeps 31.25 MHz to 50 GHz in 1600 linear steps at each CTLE code, each at its own operating point with the driver at its common mode. Each response is the sweep times the spectrum of the unit bit (a 0.3 V trapezoid one UI wide between its half-height crossings, with 15 ps edges), transformed back with FFTW onto the parameter file's 1 ps grid. The transform repeats every 32 ns, far beyond the 3 ns that a response lasts. The coupling capacitors' corner (about 16 kHz) lies far below the first point, so that point stands in for DC.

The sweep is linear, and the CTLE compresses by a few percent at the stream's real amplitude. With a swing five times smaller the transient pulse at ss_cold came within 0.33% of the sweep's main cursor, so the gap is compression and not the transform (doc/failures.md, Pulse responses from an AC sweep). We measure it with transient pulses. Two copies of the bench run 58 bits of PRBS7 at one code with one bit flipped in one copy, and half their difference is the transient response on the same window. Such a pulse is run at the chosen code (the widest pulse eye) and at its reference code (the next code up, or code 6 when code 7 is chosen). The ratio of transient to swept main cursor at the reference code scales all eight responses, so the responses keep their meaning of a unit bit at the real amplitude.

The scaled response of the chosen code is then checked against its own transient pulse, and the bench stops with an error unless all of these hold:

- the main cursors agree within 5% of the transient one,
- every sample agrees within 10% of the transient main cursor,
- the pulse eyes agree within 10%.

These limits were fixed before the first comparison. The chosen code's pulse run also gives the buffer delay. The lane bench runs of commit 8214514 (schematic) gave:

| Corner | Chosen code | Reference code | Compression ratio | Main cursor (%) | Worst sample (%) | Pulse eye (%) |
|---|---|---|---|---|---|---|
| tt | 5 | 6 | 0.9643 | 0.18 | 3.58 | 1.37 |
| ss_hot | 5 | 6 | 0.9575 | 0.14 | 3.18 | 0.16 |
| ss_cold | 4 | 5 | 0.9496 | 0.28 | 3.98 | 2.95 |
| ff_cold | 6 | 7 | 0.9771 | 0.06 | 3.27 | 0.78 |

The worst sample lies on the rising edge about 35 ps ahead of the peak (2.67 mV at tt), and the cursors a UI apart agree within 0.4 mV at tt. The bench prints linear_h0_mv (the chosen code before scaling), transient_h0_mv, compression_code, compression_ratio and the three errors as ac_pulse_main_error_pct, ac_pulse_worst_sample_pct and ac_pulse_eye_error_pct.

## Parameter file

Plain text, one item a line, `KEY value value ...`. A '#' starts a comment, and numbers are plain decimal (an exponent is accepted, hex, inf and nan are not). An unknown, repeated or missing key, a wrong count of values and anything that is not a number stop the reader with the file name and line.

| Key | Values | Meaning |
|---|---|---|
| corner | name | corner of the run |
| vdd_v | 1 | supply |
| ui_ps | 1 | 62.5 |
| response_step_ps | 1 | time step of every response line |
| response | code t0_ps v... | one line for each CTLE code 0 to 7, each code exactly once, at least 2 samples. Differential voltage at the CTLE output (second stage, mp-mn) in mV per unit bit, the linear response to half the difference between a driver bit of 1 and of 0, against time from the centre of the driver edge that starts that bit, first sample at t0_ps (see Pulse responses). Zero outside the sampled span |
| ctle_rest_mv | 8 values | y_rest for each code, the DC differential at the CTLE output with the driver at its common mode |
| buffer_data | n x1..xn y1..yn | static DC transfer of the data buffer from CTLE output mV to data-latch input mV at fe_trim 32, n at least 2, x strictly rising |
| buffer_error | n x1..xn y1..yn | the same for the error buffer to the error-latch input, dlev at code 0 |
| fe_trim_mv | 64 values | shift of the data-latch input at each fe_trim code against code 32. A higher code raises the threshold seen from the CTLE, so the shift falls with code |
| dlev_mv | 64 values | error threshold that each dlev code sets at the error-latch input against code 0, rising with code |
| threshold_de_mv, threshold_do_mv, threshold_ee_mv, threshold_eo_mv | 64 values each | the latch's input-referred decision threshold at each of its trim codes, absolute (it includes the latch's own offset), through the overpowered end codes |
| cal_data_mv, cal_error_mv | 1 each | data-latch and error-latch input with cal on (CTLE inputs shorted), fe_trim 32, dlev 0 |
| instant_de_ps, instant_do_ps, instant_ee_ps, instant_eo_ps | 64 values each | absolute sampling instant of the latch at each interpolator code, in [0, 125) ps from t=0 of the bench clocks (I clock rising zero crossing at t=0). Driver bit edges lie at whole multiples of ui_ps. The instant is the latch clock crossing less the latch's measured decision lead. Over 64 codes the instants must advance by exactly one clock period |
| latch_lead_ps | 1 | the measured decision lead used |
| buffer_delay_ps | 1 | delay of the buffers from the CTLE output to the latch inputs, not negative |
| latency_words | 1 | whole clk_2g cycles, at least 1, from the cycle in which a bit is sampled to the clk_2g rise at which the logic captures it |

## Stimulus file

The stimulus describes the lane deck's driver in the same line format.

| Key | Values | Meaning |
|---|---|---|
| ui_ps | 1 | must equal the parameter file's |
| start_ps | 1 | centre of the edge that starts the first driven bit. The driver idles at its common mode before it |
| period_bits | 1 | period with which the training stream repeats the bits (127 for PRBS7) |
| bits | 0 or 1 each | every driven bit in order, at least one period |
| compare_first | 1 | index in bits of the first compared bit |
| compare_count | 1 | compared bits, all inside bits |

tests/cases/lane_prbs7.stimulus holds the driver of the lane deck in src/lane/lane_bench.cpp, 184 bits of PRBS7 from its default seed starting at 125 ps, and the 127 bits from index 14 that its eye uses.

## Logic bench

build/bin/logic_bench closes the Verilated logic's loops around the model on tests/cases/tt.params and prints `failures`, `cases` and `cal_fail_flagged`. Names given after the parameter file run those cases alone, in that order, and an unknown name fails the bench. A case that fails is listed by name with each check it missed. All cases run with 1 mV rms noise unless stated, and the whole bench takes about 7 CPU seconds.

| Case | Stimulus | Passes when |
|---|---|---|
| training_from_reset | 0 ppm, no jitter | lock within 4000 words, PRBS check passed, no error in 1e5 bits of PRBS31, ctle_code as written, every trim within 1 LSB of its latch's cal input at the dlev code that calibration held, the lock probe passed with at most 8 of 256 samples disagreeing, dlev within 30% of the mean level of a 1 at the error latch |
| start_code_60_with_offset_and_jitter | code 60 loaded before the start, +200 and -200 ppm, jitter started at 16 phases each | every run locks within 4000 words after the code has crossed 63 to 0, with no error in 1e5 bits. The slowest jitter phase is printed |
| errors_held_low_never_lock | error decisions held at 0 once cal is off | calibration passes, lock is never reported, and training ends in its time-out |
| trim_end_raises_cal_fail | even error latch 150 mV high, so that each error latch is 75 mV from its trim at code 32 once the error path's zero has taken half | cal_fail is raised, both error latches are flagged in CAL_RESULT, and lock never comes |
| mission_holds_trained_codes | +200 ppm with jitter, mission requested after the PRBS check, 3000 words | trims, fe_trim and ctle_code unchanged, and the interpolator still moves at least 300 times |
| start_5000_words_after_reset_locks | start written 5000 words after reset, 0 ppm | no calibration or training failure, lock within 4000 words of the start, no error in 1e5 bits of PRBS31, LOCK_WORDS and WORD_COUNT within 4 words of the words counted from the start |
| mission_gain_drift_to_0p85, mission_gain_drift_to_1p15 | +200 ppm with jitter, front-end gain ramped after the freeze to 0.85 or 1.15 over 10,000 words | mission mode, no PRBS31 error in 400,000 bits counted from the freeze, locked and LOCK_LOSS clear at the end, trims, fe_trim and ctle_code unchanged |
| mission_gain_step_to_1p30 | -200 ppm with jitter, front-end gain stepped to 1.3 at the freeze | no PRBS31 error in 1e5 bits counted from the freeze, locked in mission mode at the end, LOCK_LOSS clear with no re-acquisition, trims, fe_trim and ctle_code unchanged |
| mission_blind_detector_flags_loss_of_lock | +200 ppm with jitter, error decisions held at 0 from the freeze, 1000 words | mission mode entered, LOCK_LOSS raised with its starvation bit, a re-acquisition counted with lock no longer reported, trims, fe_trim and ctle_code unchanged |
| mission_outage_2000_words_reacquires_plus_200ppm, mission_outage_2000_words_reacquires_minus_200ppm | +200 or -200 ppm with jitter, front-end gain 0 from 500 to 2,500 words after the freeze | mission mode left during the outage with LOCK_LOSS set at its end, a re-acquisition counted, back in mission mode with lock, trims, fe_trim and ctle_code unchanged, and no PRBS31 error in 1e5 bits counted from 64 words after the return |
| prbs_timeout_keeps_loss_of_lock | +200 ppm with jitter, error decisions held at 0 from lock | the PRBS step times out, and LOCK_LOSS still reads starvation afterwards |
| lock_windows_clear_vote_floor | +200 and -200 ppm with jitter, 3000 words of mission mode | at least 200 lock windows end after lock, at most 2% of them starved |
| one_interpolator_line_an_update | -200 ppm with jitter, codes rising through several turns | no update changes more than one line, except a unit line with the polarity line on the four axis steps, and every axis step is crossed |
| offset_5mv_latency_2_words | every latch 5 mV high, latency 8 clk_2g cycles, no noise | calibration passes and every trim lands within 1 LSB |
| error_path_zero_away_from_32 | tests/cases/tt_error_offset.params, 0 ppm, no jitter | the tables put both error latches beyond their working range at dlev 32, the zero found on each error latch (ZERO_SPLIT) is within one code of where the tables put it, dlev is held at their rounded-up mean, every trim lands within 1 LSB, both error-latch trims stay clear of their bounds by more than one code, and the lane locks within 4000 words with no error in 1e5 bits |
| error_latch_100mv_absorbed_with_noise | even error latch 100 mV high, 0 ppm, 1 mV of noise | listed miss, printed and not counted: no cal_fail, lock, and every trim within 1 LSB. The odd error trim ends one code short (2.66 mV against a 2.45 mV step) |
| error_latch_100mv_absorbed | the same without noise | no cal_fail, lock, and every trim within 1 LSB |
| error_path_zero_beyond_63_raises_cal_fail | tests/cases/tt_error_zero_high.params | the tables leave both error latches deciding 1 at dlev 63 with cal on, cal_fail is raised, both error latches are flagged, and lock never comes |
| front_end_beyond_fe_trim_taken_by_data_trims | front-end offset on both data latches, with cal on and in the data path, that leaves each data latch at least 20 mV beyond fe_trim at code 63 (+95.5 mV) and then at code 0 (-101.2 mV), no noise | no cal_fail, fe_trim and FE_SPLIT at the end code, each data trim moved from 32 toward the offset, every trim within 1 LSB, lock within 4000 words and no error in 1e5 bits of PRBS31 |
| front_end_beyond_data_path_reach_raises_cal_fail | front-end offset that leaves each data latch at least 20 mV beyond fe_trim at its end code with its trim at the working-range bound (+154.3 and -160.0 mV) | cal_fail is raised, both data latches are flagged in CAL_RESULT, and lock never comes |
| eye_50mv_locks | tests/cases/tt_eye_50mv.params, +200 and -200 ppm with jitter | the tables give a 50 mVppd eye within 1 mV, no cal_fail, lock within 4000 words, no error in 1e5 bits of PRBS31 |
| reversed_interpolator_never_locks | tests/cases/tt_reversed_pi.params, +200 and -200 ppm with jitter | calibration passes, at least one lock probe runs and every probe counts more than 8 ones outside its levels, lock is never reported, and the lock step times out |
| reversed_interpolator_never_locks_from_16_starts | tests/cases/tt_reversed_pi.params, 16 runs alternating +200 and -200 ppm, jitter phase 0.7 rad apart, data offset 37 ps apart, noise seeds 900 to 915 | lock is never reported in any run |

tests/cases/tt.params is synthetic. `make model-cases` remakes it and its four variants from closed-form shapes in src/model/synthetic_params.cpp: a Gaussian edge of 30 - 2.2 code ps sigma with a slow tail that droops below code 4 and overshoots above it, a tanh buffer, linear DACs of 2.4 mV (fe_trim) and 4.6 mV (dlev) a code, with the error buffer held about 143 mV high at dlev 0 so that the threshold passes zero at code 32 as in the lane, latch trims of 2.45 mV a code that overpower the latch beyond codes 8 and 56, latch offsets of +3.1, -2.4, +1.7 and -4.2 mV, and instants of 1.953 ps a code with 0.6 ps of periodic nonlinearity. Code 6 wins its channel sweep with h0 near 73 mV. In tests/cases/tt_error_offset.params the error buffer sits 65 mV lower, with its input shorted and in use, which puts the error path's zero near dlev code 17. The zero is put below 32 because from a zero near 47, as in the worst seed of the offset bench, the dlev codes left reach only about 60 mV, under the level of a 1 in these tables. In tests/cases/tt_reversed_pi.params every instant falls with code as it rises elsewhere, as with the interpolator's I clock inverted. In tests/cases/tt_error_zero_high.params the error buffer sits 130 mV high, which puts the error path's zero beyond dlev code 63 while each error-latch trim could still absorb what is left at code 63. In tests/cases/tt_eye_50mv.params every response is scaled by the factor, found by bisection, that leaves the channel sweep's best eye at 50 mVppd, the specification's least eye at the data-latch input, and the error buffer has 0.6 of its usual gain, as the lane's error buffer has against its data buffer (0.798 against 1.316 at tt in the model bench).
