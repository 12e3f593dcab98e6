# ligature-rx datasheet

ligature-rx receives 16 Gb/s NRZ at the pad and delivers 8-bit data and error words at 2 GHz to its training logic, which forms 32-bit words at 500 MHz. Every circuit figure below comes from schematic simulation in ngspice 45 on the ASAP7 models, with ideal resistors and capacitors scaled by the corner and 0.15 fF of wire on every local net. Nothing has been drawn or extracted. Model figures come from the bit-level model around the Verilated logic, with parameters measured on the transistors at the same corner in the same run. Each figure names its bench and corner. Unless a figure says otherwise, it comes from one `signoff run signoff/lane.toml` of this tree (the run of the sign-off that `.ci/run` makes).

## Operating conditions

| Corner | Process | vdd | Temperature | rscale, cscale |
|---|---|---|---|---|
| tt | TT | 0.70 V | 25 C | 1.00 |
| ss_hot | SS | 0.665 V | 85 C | 1.15 |
| ss_cold | SS | 0.665 V | -5 C | 1.15 |
| ff_cold | FF | 0.735 V | -5 C | 0.85 |

## Lane

The lane and lane_load benches measure the blocks at their corner, write the model's parameter file, let the logic train on the model on the lane deck's own stimulus (0 ppm, no jitter or noise), and run the whole transistor lane at the codes the logic handed over. The driver sends 184 bits of PRBS7 (600 mVppd open circuit behind 50 ohm a side, 15 ps edges) through the channel, the package (50 mohm and 0.25 nH with 10 ohm of damping) and every block, and 127 bits after a 14-bit lead-in are compared at the deserialiser outputs, aligned by delay alone. lane_load adds the 2 GHz step load of 0 to 20 mA, with the logic in mission mode. The eye is taken at the data-latch input at the latch clock crossings less the latch's decision lead measured in the same run, and the model's eye is its replay of the same bits at the same instants. A 127-bit run proves no error rate.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| errors in compared bits, no step load | 0 | | | | 0, tt |
| compared bits, no step load | 127 | | | | at least 127, tt |
| errors with the step load, mission mode | 0 | 0 | 0 | 0 | 0 |
| compared bits with the step load | 127 | 127 | 127 | 127 | at least 127 |
| eye height at the data-latch input, step load (mVppd) | 146.23 | 125.24 | 184.03 | 143.68 | at least 50, slow corners |
| eye width at the data-latch input, step load (UI) | 0.8396 | 0.8598 | 0.8696 | 0.8091 | at least 0.5, slow corners |
| eye height with every wire load doubled, step load (mVppd) | | 122.03 | 184.08 | | at least 40, slow corners (stretch) |
| eye height, no step load (mVppd) | 146.63 | | | | |
| model's replay eye height (mVppd) | 149.51 | 132.10 | 188.63 | 142.90 | |
| model against transistors with the step load, eye height (%) | 2.24 | 5.47 | 2.50 | 0.54 | at most 20 |
| model against transistors without the step load, eye height (%) | 1.96 | | | | |
| energy, no step load (pJ/bit) | 1.3882 | | | | at most 2.5, tt |
| supply current, no step load (mA) | 31.73 | | | | |
| least die supply with the step load (V) | 0.6775 | 0.6452 | 0.6448 | 0.7089 | |
| CTLE and interpolator codes from the logic | 5, 51 | 5, 53 | 4, 52 | 6, 49 | |
| delay from the clk_2g fall to a data or err change, least (ps) | 79.38 | 109.37 | 104.31 | 60.30 | |
| delay from the clk_2g fall to a data or err change, greatest (ps) | 84.75 | 119.12 | 112.52 | 63.24 | |
| bench CPU seconds, lane | 391.2 | | | | |
| bench CPU seconds, lane_load | 396.4 | 345.8 | 347.4 | 514.8 | |
| bench CPU seconds, lane_load with every wire load doubled | | 408.3 | 403.3 | | |

The bench fails its own run if the mean differential at the termination is more than 5 mV from the PRBS7 mean, if the latch clock crossings are not 62.5 +-1 ps apart, or if the transistor sampling instant of the handed code is more than 2 codes (3.9 ps) from the model's. The figures come from the clean-clone sign-off run of commit dc7e153 held to two cores (Sign-off run). Against the run of commit 79e7055, before the front-end units, the transistor eyes moved by 0.01 mV or less and the model's replay eye by up to 0.17 mV (at ss_cold), and at ss_hot with the wire load doubled the logic chose interpolator code 52 where it chose 53, which took that eye from 126.81 to 122.03 mVppd. The lane bench now runs at tt alone, because model_agreement is read from the step-load lane at every corner, the model against the transistor lane in mission mode with the load on. Without the load the same comparison read 1.97, 5.46, 2.78 and 0.73% at tt, ss_hot, ss_cold and ff_cold in the run of commit b7d410c. The transistor figures agree with that run within 0.02 ps, and the model's replay eye moved by up to 0.16 mV (at ss_cold), as the merged block decks measure the same parameters to within their last printed digits (doc/blocks.md, Benches).

The deserialisers' shift registers are kit latch pairs on ck8. With kit flip-flops there the lane made 27 errors in 127 bits at ss_hot with an open eye, because a flip-flop's clock to output stretched past a short ck8 high phase (doc/failures.md, Deserialiser at ss_hot). The whole-lane deck runs with a 3 ps maximum step at ff_cold and 4 ps elsewhere, on 184 driven bits, with the driver legs as B sources whose corners set no time-step breakpoints.

## Training on the model

The model bench trains from reset from each of 64 start phases at +200 and -200 ppm with 0.3 UIpp of sinusoidal jitter at 1 MHz and 1 mV rms of noise, the jitter phase spread over its period. Every run then enters mission mode, which freezes the CTLE code, fe_trim and the four latch trims while the phase and dlev keep tracking, and counts at least 1e6 bits of PRBS31 there. Two more runs a corner ramp the front-end gain after the freeze, to 0.85 of its trained value at +200 ppm and to 1.15 at -200 ppm, over 10,000 words with the jitter on, and count PRBS31 in mission mode (drift_errors, a row of our own). The margin is an estimate at 1e-12 from the statistical eye, assuming 0.01 UI rms random jitter and 1 mV rms noise, and it includes the loop's own phase dither, the spread of the data latches' sampling phase in mission mode in these runs (Bit-level model, Phase dither). The margin without the dither is listed beside it for comparison.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| lock, worst of 128 runs (word clocks) | 1348 | 1533 | 1362 | 1569 | at most 4000 |
| start phases at each offset | 64 | 64 | 64 | 64 | 64 |
| PRBS31 errors in mission mode, all runs | 0 | 0 | 0 | 0 | 0 |
| PRBS31 bits in mission mode, shortest run | 1000003 | 1000003 | 1000003 | 1000003 | at least 1e6 |
| PRBS31 errors with the gain ramped to 0.85 and 1.15 after the freeze | 0 | 0 | 0 | 0 | 0 (own row) |
| PRBS31 bits of the shorter drift run | 1000003 | 1000003 | 1000003 | 1000003 | at least 1e6 (own row) |
| margin at 1e-12 with the phase dither, estimate (UI) | 0.1983 | 0.1810 | 0.2170 | 0.1262 | at least 0.15 (stretch) |
| margin at 1e-12 without the phase dither, estimate (UI) | 0.2699 | 0.2852 | 0.2954 | 0.2115 |  |
| phase dither, worst latch and offset, rms (UI) | 0.0215 | 0.0268 | 0.0213 | 0.0231 |  |
| nonzero votes in a 32-word window after lock, least | 12 | 14 | 8 | 8 | above the floor of 3 |
| nonzero votes in a 32-word window after lock, 1st percentile | 62 | 76 | 54 | 45 |  |
| CTLE code from the channel sweep | 5 | 5 | 4 | 6 |  |
| bench CPU seconds | 148.9 | 155.8 | 166.9 | 172.0 |  |

Every row comes from the clean-clone sign-off run of commit dc7e153 held to two cores (model on block parameters from the schematic). Against the run of commit 79e7055, before the front-end units, the block parameters moved the model's replay eye by 0.17 mV or less, and the lock time moved from 1287, 1473, 1477 and 1811 words and the margin with the dither from 0.1919, 0.1867, 0.2215 and 0.1293 UI, because any change of the parameters changes the trajectories of the noisy runs. In the run of commit 79e7055, against that of commit b7d410c, the lock time rose at ss_hot (1473 against 1346 words) and ff_cold (1811 against 1642) and fell at ss_cold (1477 against 1493), with the vote floor at 3 in place of 16 and the merged block decks, and the margins moved by about 0.003 UI. Mission-mode loop gains of half the lock gains, tried on commit 37ec966, gave 0.2038, 0.1883, 0.2304 and 0.1284 UI with the dither, within the estimate's spread at ff_cold, and moved the trained dlev at tt from 43 to 44, where the cosim bench's logic counted no vote, so they were taken out again. The margin with the dither misses the stretch row at ff_cold (Design failures, Margin with the phase dither).

doc/plots/training_tt.png shows one training from reset at tt and +200 ppm with the jitter (`make plots-training`), and doc/plots/bathtub_tt.png the bathtub of the even data latch at tt with random jitter only (`make plots-bathtub`), both from the model on the tt parameters of a model bench run.

## Channel

| Figure | Value | Source |
|---|---|---|
| Differential insertion loss at 8 GHz, 50 ohm ports, without pad and ESD | 14.30 dB (limit 14.0 to 14.6) | channel bench (benches/channel.sp), tt |
| Pulse peak for a 600 mVppd open-circuit bit into 100 ohm | 125.7 mV | `make channel-pulse` |
| Pre-cursor, first and second post-cursors over the peak | 0.119, 0.443, 0.182 | `make channel-pulse` |
| Transient pulse against the S21 prediction, worst sample from -2 to +8 UI | 0.026% of the peak | tests/test_channel.cpp |

## CTLE and front end

Peaking is the gain of the two CTLE stages at 8 GHz over their DC gain. The front-end gain runs from the pad to the data-latch input on the top code, with both demultiplexers as the load and the real bias block. The largest degeneration capacitor is 600 fF a side (doc/crossed_corners.md).

| Corner | Least peaking | Most peaking | Front-end gain at 8 GHz | Source |
|---|---|---|---|---|
| ss_hot | -0.11 dB | 13.38 dB | 2.38 | ctle bench |
| ss_cold | -0.14 dB | 14.92 dB | 3.95 | ctle bench |
| tt | -0.12 dB | 13.94 dB | 3.16 | ctle bench (signoff sim) |

The limits are at most 2 dB and at least 10 dB at the slow corners, and a gain of at least 1.5 at ss_hot.

## Training logic

The logic (rtl/, doc/logic.md) runs on clk_2g and on clk_word, clk_2g divided by four. It lints clean in Verilator with -Wall and no waivers, and synthesises in Yosys (5,761 cells and 1,022 flip-flops before mapping to the kit, `make rtl-synth`, which reads the kit buffer on clk_word as a black box from its Liberty). Its layout through the stock OpenROAD flow is in Logic layout below.

| Figure | Value | Source |
|---|---|---|
| outputs unknown after reset, of output bits checked | 0 of 121 | reset bench (Icarus) |
| logic bench cases, failures, listed misses | 25, 0, 1 | logic bench: Verilated logic around the model on tests/cases/tt.params |
| cal_fail with a latch beyond its trim range | raised | logic bench, case trim_end_raises_cal_fail |
| cal_fail with a front-end offset 20 mV beyond fe_trim, at either sign | not raised, lock, 0 PRBS31 errors | logic bench, case front_end_beyond_fe_trim_taken_by_data_trims |
| functional testbench checks | 25 passed, 0 failed | tests/rtl/logic_test.sh (Icarus), part of `make check` |

The logic bench's cases are training from reset, a start at code 60 at +200 and -200 ppm with the jitter started at 16 phases, error decisions held low (time-out, never lock), a latch beyond its working range (cal_fail), mission mode holding every code while the interpolator moves, one interpolator line an update, a 5 mV offset with two words of latency, an error path whose zero lies near dlev code 17 (tests/cases/tt_error_offset.params), an interpolator whose phase falls with code, which must never lock (tests/cases/tt_reversed_pi.params), one error latch 100 mV off, which the error path's zero and both trims must absorb without cal_fail, a start 5,000 words after reset, which must lock with LOCK_WORDS counted from its start, the front-end gain ramped to 0.85 and to 1.15 in mission mode, where PRBS31 must stay error-free with lock held and the frozen codes unmoved, the gain stepped to 1.3 at the freeze, which must keep lock, a detector blinded in mission mode, which must raise LOCK_LOSS, the front-end gain at 0 for 2,000 words in mission mode at +200 and at -200 ppm, which must raise LOCK_LOSS, re-acquire and end with PRBS31 error-free, a detector blinded in the PRBS step, after whose time-out LOCK_LOSS must still read set, the windows after lock at tt, none of which may fall under the vote floor, an error path whose zero lies beyond dlev code 63, which must raise cal_fail (tests/cases/tt_error_zero_high.params), a front-end offset 20 mV beyond fe_trim at either end, which the data-latch trims must take without cal_fail before the lane locks, an offset 20 mV beyond fe_trim and the data trims together, which must raise cal_fail, the tt responses scaled to a 50 mVppd data-latch eye with the error path at 0.6 of the data path, which must lock (tests/cases/tt_eye_50mv.params), and the reversed interpolator again from 16 start offsets. That last case runs twice. With 1 mV of noise the odd error trim ends one code short of its flip (2.66 mV against a 2.45 mV step), and that run is a listed miss that the bench prints but does not count. Without noise it passes. tests/cases/tt.params is synthetic, so these cases test the logic and not the circuit.

## Offset and thresholds

The offset bench draws 12 mV sigma on every device of its deck (front end, buffers, DACs, demultiplexers, and also the bias block and clock buffers, whose mismatch the review's plan did not ask for), with 20 fixed seeds (1001 to 1020). Each seed's tables come from one operating point and one transient that steps the trims, the Verilated logic calibrates on them, and the residual is measured on transistors after cal is released.

Each weight of every current DAC is built from unit devices with a draw each on 0.15 V of source degeneration (doc/blocks.md, Current DACs), and so is each side of the front end's pairs and CTLE tails (doc/blocks.md, Front-end units). The session draws in deck order. It places the front end last and spends the 230 draws that a front end of single devices took in their old place, so each seed keeps the latch and clock draws it had before the front-end units. The residual is the midpoint of the rising and falling flips on a slow pad ramp, read as pad levels and taken to the latch input with the pad gain at DC.

The figures come from the clean-clone sign-off run of commit dc7e153 (schematic).

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| residual after calibration, worst, kept draws (mV) | **10.76** | 6.71 | 8.70 | 6.55 | at most 10 |
| seeds | 20 | 20 | 20 | 20 | at least 20 |
| trim range without mismatch, smaller side, codes 8 to 56 (mV) | 85.53 | 96.54 | 73.63 | 70.18 | at least 60 |
| error threshold at full code from zero input, without mismatch (mV) | 143.60 | 138.83 | 141.13 | 145.16 | at least 120 |
| the same two over the seeds, least (mV) | 50.28, 113.90 | 50.40, 113.71 | 44.49, 110.68 | 37.78, 113.27 | |
| raw latch offset, worst (mV) | 51.67 | 56.53 | 47.88 | 52.52 | reported |
| widest band between rising and falling flips (mV) | 9.00 | 14.58 | 12.69 | 11.14 | |
| front-end draws, beyond the fe_trim reach | 200, 0 | 200, 0 | 200, 0 | 200, 0 | at least 200, at most 0 (own rows) |
| front-end sigma at the data-latch input, fe_trim 32 (mV) | 12.74 | 10.71 | 13.93 | 14.40 | |
| least margin to the fe_trim reach (mV) | 43.76 | 43.79 | 38.64 | 40.78 | |
| case beyond the reach, data-latch input at fe_trim 32 (mV) | 125.75 | 126.73 | 126.74 | 125.73 | at least 120 (own row) |
| case cal_fail | 0 | 0 | 0 | 0 | 0 (own row) |
| case fe_trim, data trims | 0; 22, 22 | 0; 22, 22 | 0; 20, 19 | 0; 19, 19 | |
| case residuals predicted by its tables, data latches (mV) | 1.48, 1.46 | 2.11, 2.10 | 0.01, 2.49 | 2.38, 2.38 | |
| CPU seconds | 427.7 | 437.5 | 497.8 | 517.6 | |

The calibration finds the error path's own zero on dlev before the error-latch trims (doc/logic.md, Offset calibration), and a draw's error-latch tables are taken next to that code. No trim of the 320 ended at a bound (codes 20 to 46), and fe_trim lay between 23 and 41. At tt one residual of 80 exceeds 10 mV: seed 1017's do keeps +10.76 mV at trim code 38, with its flips on the pad ramp at -7.76 and -13.76 mV. On the same seeds drawn in deck order it read 20 mV (the ramp's reach) at tt, ss_hot and ss_cold and 15.05 mV at ff_cold (offset bench, schematic, an uncommitted tree with the front-end units drawn in place). The other 79 of the kept draws lie within 7.74 mV. With the front end of single devices the same latch kept +10.33 mV at trim 37 (clean-clone sign-off run of commit 54e02bc). The front-end units moved that die's fe_trim from 33 to 32 and the latch's input at zero pad from -10.43 to -7.50 mV, and both its flips lie below zero at either code. The latches' hysteresis is the suspected cause, and the row stands in signoff/pending after five attempts (doc/failures.md, Offset bench).

A data latch's raw offset is its input with cal on at fe_trim 32 less its own threshold at trim 32, so it carries the front end's offset. The front-end units brought the worst raw offset from 81 to 104 mV (clean-clone run of commit 79e7055) down to 48 to 57 mV.

### Front end against the fe_trim reach

200 further draws (seeds 2001 to 2200) of the bias block and the front end alone are solved at the operating point with cal on and CTLE code 6. A draw's reach is where its own fe_trim bit currents, taken through the nominal slope, move the data-latch input at codes 0 and 63, and a draw lies beyond it when its input at fe_trim 32 does. At tt fe_trim moves the input by at least 48.47 mV from code 32 in every draw, and by 95.64 and 92.65 mV without mismatch.

The case beyond the reach is the die without draws, with the 24 devices on the negative inputs of both CTLE stages and the data buffer shifted by one threshold (+52.4 to +68.3 mV, found by a secant search at each corner) until the data-latch input reads 127.5 to 128.5 mV at fe_trim 32 at the operating point. The logic calibrates it on transistors and the session ends at its codes. fe_trim runs to code 0, which leaves 29 to 34 mV on the data-latch inputs, and the data trims take that without cal_fail. With the data buffer that far off balance its pad gain falls to 0.083 to 0.129 against 0.30 to 0.42, so the case's residual on a pad ramp is not measured, and the table above gives the residuals its own threshold tables predict at the codes found.

## Worst offset seed on the lane

`make worst-seed` runs the step-load lane at ss_cold with the mismatch of the offset bench's seed of largest raw offset. It is not part of CI. The target takes the offset run at ss_cold (a kept one, or a new `signoff sim signoff/lane.toml offset --corner ss_cold`) and runs `signoff sim signoff/lane.toml lane_load --corner ss_cold` with LANE_OFFSET_RUN naming that run. The lane_load bench then does the following:

- It picks from the offset bench's printed lines the seed whose sampling latch has the largest raw offset in magnitude.
- It lists the seed's offset-session deck as ngspice expands it, and gives each of that deck's 692 devices (bias block, front end, both demultiplexers and the two latch clock buffers) the same delvtrand in the lane deck, set by alter ahead of the transient. The interpolator, the input and converter clock buffers, the converters, the divider and the deserialisers keep no mismatch, because the offset session draws none for them.
- It writes the model's parameter file with the seed's fe_trim, dlev and threshold tables and its levels with cal on. Both buffer transfers move by the seed's offset with cal on against that of the nominal session, so the model's mission mode carries the offset that calibration trims. The responses, instants and buffer gains stay those of the lane without mismatch.
- The logic trains on that file (offset calibration, CDR, dlev adaptation and lock probe) and hands its codes to the transistor lane.

We checked the transfer of the draws once. The operating point of seed 1011's session deck with mmsig at 0 and the alter lines matched that of the seeded deck to 1 nV at both latch inputs.

The figures below come from `make worst-seed` on this tree at ss_cold (schematic), on the offset run at ss_cold of the same tree. A second run of the target, and a third on commit 488ba4d after the run cache (bench_cpu_s 723.2), gave the same figures. Raw and residual offsets are the offset bench's.

| Figure | Value |
|---|---|
| seed of largest raw offset at ss_cold | 1011 (do, +90.59 mV) |
| codes handed over | ctle 5, pi 50, fe_trim 57, trims de 25, do 39, ee 25, eo 41, dlev 53 |
| errors in compared bits, step load | 0 of 127 |
| eye height at the data-latch input, step load (mVppd) | 201.49 |
| eye width at the data-latch input, step load (UI) | 0.7995 |
| model's replay eye height and width | 183.95 mVppd, 0.7919 UI |
| the same lane with every wire load doubled | 0 of 127, 201.31 mVppd, 0.7992 UI |
| latch clock crossings, worst gap from 62.5 ps | 1.23 ps (the bench allows 1 ps) |
| bench CPU seconds, first and second run | 656.9 and 715.4, with doubled wire load 686.2 and 704.7 |

| Latch | Raw offset (mV) | Residual (mV) | Trim |
|---|---|---|---|
| de | +55.64 | +1.46 | 25 |
| do | +90.59 | +2.96 | 39 |
| ee | -9.74 | -1.84 | 25 |
| eo | +34.01 | -0.93 | 41 |

The seed's front end puts +65.84 mV on the data-latch input with cal on, and fe_trim 57 takes it back. The logic on the model set the same trims as the offset bench's calibration. The lane made no error. Its eye is taller and a little narrower than that of the lane without mismatch (184.29 mVppd and 0.8227 UI in the sign-off run), which we have not traced. The bench still exits with a failure, because the data latches' clock crossings lie 1.23 ps from 62.5 ps against its limit of 1 ps, so the sign-off tool lists the lane_load rows of this run as not measured. The seed's draws on the latch clock buffers cause it (doc/failures.md, Worst-seed lane).

The run bears on two open findings of the training logic (doc/failures.md, Lane logic):

- Lock probe level. Calibration held dlev at code 38, so the probe drives code 43, five codes up, which with this seed's dlev table is 20.5 mV above code 38 at the error-latch input. dlev adapted to 53, 66.7 mV above code 38, so the ones cleared the probe level about three times over. The probe ran on the model only, and on an eye far above the specification's least eye, so the finding stays open.
- dlev reach above a high zero. This seed's error-path zero lies at dlev 36.1, 119.31 mV below the threshold at code 63, and dlev ended 10 codes (44.0 mV) short of 63. The least reach at ss_cold belongs to seed 1006 (zero at 44.5, 78.74 mV), which this run does not cover, so that finding stays open too.

## Interpolator

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| monotonic over 64 codes | yes | yes | yes | yes | yes |
| codes in one period | 64 | 64 | 64 | 64 | 64 |
| INL at the latch clock (degrees) | 2.11 | 2.14 | 1.78 | 4.38 | at most 15 |
| divider edges gained or lost in the skewed code walk | 0 | 0 | 0 | 0 | 0 |
| latch decision lead (ps) | 8.01 | 10.21 | 8.33 | 7.41 | |
| bench CPU seconds | 71.7 | 67.8 | 64.8 | 76.8 | |

The pi bench walks all 64 codes in one transient and measures each latch's decision lead in the same run with an 8 GHz data sine, then walks the code across 63/0 and every quadrant boundary in both directions with 20 ps of skew on the lines. Before the divider was rebuilt from kit latches it lost 6 edges at ss_hot (doc/failures.md, Clock divider at ss_hot).

## Operating point

The op bench runs the lane with the 2 GHz step load on, CTLE code 7, dlev 63 and a 7-bit run at the input. A pair's density is its mean current over its own half period over one device's fins (doc/blocks.md, Latch pair density).

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| least pair density (of J_pfT) | 0.4082 | 0.3632 | 0.4293 | 0.4537 | at least 0.35 |
| greatest pair density (of J_pfT) | 0.5651 | 0.5049 | 0.5752 | 0.6354 | at most 0.65 |
| least Vds - Vdsat of the CML tails (CTLE, buffers, clock buffers, interpolator) (mV) | 62.1 | 7.0 | 10.5 | 110.5 | |
| least Vds - Vdsat of the latch clock devices (mV) | 105.3 | 56.9 | 46.8 | 147.8 | |
| least Vds - Vdsat of the DAC units (mV) | -57.2 | -71.8 | -80.6 | -37.2 | |
| least Vds - Vdsat with the closed DAC switches (mV) | -168.0 | -142.1 | -149.4 | -192.5 | |
| error-latch output swing at full dlev (mV) | 334.1 | 302.0 | 341.7 | 343.3 | |
| vbn_cs, vbn_dac, vck_cm (V) | 0.362, 0.511, 0.362 | 0.373, 0.514, 0.373 | 0.384, 0.530, 0.384 | 0.354, 0.505, 0.354 | |
| vcm_rx (V) | 0.559 | 0.531 | 0.531 | 0.587 | |
| bench CPU seconds | 23.5 | 19.3 | 22.8 | 20.0 | |

The DAC units sit on 0.15 V of source degeneration, and every unit of a latch trim falls below saturation at some instant while its latch output holds its low level (doc/failures.md, Offset bench). A trim sets the threshold while its latch tracks near a balanced output. The op bench's headroom_min_mv, which counts the DAC units, is therefore negative at every corner. A closed DAC switch has its gate at vdd and sits in triode when its latch output is low, while the unit under it still sets the current, so the switches are printed apart. The CML-to-CMOS tails fall up to 107 to 130 mV below saturation, depending on the corner, while their output is low. They are logged by the bench and not counted. The closest tails at the slow corners are the interpolator's and the input clock buffers'.

## Logic on the transistor lane

The cosim bench at tt runs the lane deck with its data and error words driving the logic's own reset synchronisers, gearbox, detector and PRBS7 checker under d_cosim (Icarus). It places its two interpolator codes, and the words it counts at each, where the model gives at least 16 nonzero vote pairs at every word boundary. It takes dlev at each code from the lane's own error decisions in a short deck of its own (the split deck), and then runs one deck that holds the first code, walks to the second and holds it there (Block interfaces, Logic under d_cosim). CI does not run the bench. `make cosim` runs it from a study configuration of its own, where `signoff run` judges its four rows, all of them the project's own.

The last run is `make cosim` on commit 53c8084 at tt (schematic, RTL and model), run as one process. It ended SIGNOFF FAIL with no value for any row, because the bench aligned the counted words one PRBS7 period late and threw before printing its figures (Design failures, Cosimulation bench). The logic's figures below were read afterwards from that run's word record at the correct alignment (first sent bit 60), with the bench's own word and vote functions, and the model's from the bench's model code on the run's parameters and bits. signoff judged none of them.

| Figure (cosim bench, tt, commit 53c8084) | Code 48 (trained - 3) | Code 56 (trained + 5) | Limit |
|---|---|---|---|
| dlev of the transistor lane (from its inputs, of the model) | 41 (42, 43) | 42 (43, 43) | |
| ones of 64 that set err in the split deck at dlev 40, 41, 42 | 50, 34, 30 | 64, 64, 43 | |
| ones of 64 above the threshold from the error-latch inputs at dlev 40, 41, 42 | 63, 54, 38 | 64, 64, 57 | |
| errors counted by the logic's checker | 0 | 0 | 0, summed (cosim_errors) |
| bits counted by the logic's checker | 128 | 128 | at least 127 each (cosim_bits) |
| counted words against the sent PRBS7 (bits that differ) | 0 | 0 | |
| logic's vote sum, nonzero pairs | +14, 14 | -8, 8 | at least 16 pairs each (cosim_vote_pairs, not met) |
| model's vote sum, nonzero pairs on the same bits at its dlev | +9, 21 | -14, 16 | same sign as the logic's (cosim_vote_signs) |

| Run figure | Value |
|---|---|
| trained codes | interpolator 51, dlev 43 |
| split deck | 57.5 ns, 2311.7 CPU s |
| cosim deck | 34.75 ns, 553 driven bits, walk from 13.625 ns |
| words counted during the walk | 3, no checker error |
| bench CPU | blocks 169.1 s, tables 23.1 s, split deck 2311.7 s; the total was not printed |
| wall time of the spec check | 4586 s |

The split deck shows that the error latches need about one dlev code more input than their analog inputs suggest, at both codes. At code 56 no code splits the lane's ones, because one step (4.56 mV at the error-latch input) takes the share from 43 of 64 at dlev 42 to 6 of 82 at dlev 43 (the run of commit 5f8798a), and at code 48 an even split (34 of 64) still gave only 14 pairs. The row stands in signoff/pending.

The run before, `make cosim` on commit 5f8798a, took dlev from the analog median of the lane's ones (41 and 43 at codes 46 and 56), and signoff judged 0 errors in 160 bits at each code, +22 from 22 pairs and -5 from 5 against +19 from 21 and -20 from 22 from the model, so cosim_vote_signs was met and cosim_vote_pairs read 5 (bench CPU 3406.9 s, spec check 3549 s of wall time).

## Logic layout

The logic goes through the stock OpenROAD flow for asap7 with flow/run.sh, from synthesis against the slow library to a routed layout timed at the slow and fast corners with a 5% derate on cells and nets (doc/flow.md). The data and err input delays are the lane_load bench's delays from the clk_2g fall, 60 to 124 ps (doc/blocks.md, Timing at the logic input). The figures come from the flow bench in the clean-clone sign-off run of commit dc7e153 on a two-core machine, on the flow's routed layout of the logic. LVS is not run, because neither the kit nor the flow's platform has an LVS deck for ASAP7 (doc/flow.md, Checks on the layout). doc/plots/layout_logic.png shows the routed logic (`make plots-layout`).

| Figure | Value | Limit |
|---|---|---|
| routing DRC and slew, capacitance and fanout violations | 0 | 0 |
| derate on cells and nets, early and late | 5% | at least 5% |
| worst setup slack, slow and fast corner (ns) | 0.0467, 0.1221 | at least 0 |
| worst hold slack, slow and fast corner (ns) | 0.0615, 0.0187 | at least 0 |
| the fast corner timed beside the slow one, setup and hold (ns) | 0.1206, 0.0192 | |
| clk_word latency, latest and earliest register, slow and fast (ns) | 0.512 and 0.420, 0.266 and 0.216 | |
| cells, area | 7752, 1033.3 um2 | |
| flops with set or reset, plain flops, tie cells | 752, 270, 97 | |
| detailed router's first-pass violations, router CPU seconds | 1628, 1141.3 | |
| bench CPU seconds | 1627.7 | |

The tie cells of the flops' unused set and reset pins are merged by placement square after global placement, and the detailed router reuses global routing's pin access (doc/flow.md, Settings). In the tree of commit 64a7a85 the registers that only carry data have no reset (270 plain flops of 1008), the fast-corner rows come from a timing session of the fast library alone, and the crossing exceptions cover only the registers that the logic testbench checks (doc/flow.md). The flow bench of that commit gave 0 violations, setup 0.0439 and 0.1241 ns and hold 0.0603 and 0.0207 ns at the slow and fast corners, and was stopped at its time-out in the KLayout deck, which has since been taken out of the bench. The plain flops moved the router's first pass from 1630 to 1544 violations only, and the flow still spends most of its CPU in the detailed router, against the 10 to 15 minutes planned for it (doc/failures.md, Logic flow). Its planted fault stops after the floorplan, where the bench reads the derate (55.6 CPU s in this run).

## Wire-load margins

doc/margins.md gives every margin at the corners' own wire load (0.15 fF on every local net) and with it doubled (0.30 fF), at every corner, from `make margins` (56 runs on one commit, schematic and model), and doc/plots/margins_wire2x.png shows the moves. Every binding row met at 1x is still met at 2x. Only the step-load eye at the slow corners moved by more than 0.1%: 125.65 to 122.31 mVppd and 0.8605 to 0.8401 UI at ss_hot, and 184.29 to 177.16 mVppd and 0.8227 to 0.7885 UI at ss_cold, where the logic also chose an interpolator code one step lower. The offset residual at tt, not met at 1x (10.293 mV), reads 10.295 mV at 2x.

## Crossed corners

doc/crossed_corners.md gives the ctle, op, pi and lane benches at slow devices with the high supply, fast devices at 85 C with the low supply, and the passives against the devices, run once outside CI. The CTLE capacitor was enlarged for one of them, and the lane makes no error at the four crossed corners where it ran. Four findings stand in signoff/pending: the clock-buffer and interpolator tails below saturation at slow devices, 85 C and fast passives, the reading-pair density under 0.35 at fast devices, 85 C and the low supply, no lock of the model's replay training there, and no operating point for the pi bench's skewed walk at fast devices, -5 C and slow passives.

## Sign-off run

The figures above come from one `.ci/run` on a clean clone of commit dc7e153 under /tmp/CiRun_1556/Lane, a folder with capitals in its path, with ../shared copied beside it, an empty HOME and CI=true, started with `taskset -c 0,1 bash .ci/run` on a machine of two cores, on which nothing else ran but the reading and editing of documents. It ended with exit status 0 after 72 min 22 s, inside the 105 minutes aimed at for two cores. The package install, the build and `make check` took about 2.4 minutes of it, the spec items 63.1 minutes and the fault reruns 6.9 minutes. The lock compared equal, 41 of 42 spec items passed, the one open item being offset_residual at tt, which stands in signoff/pending, and all five faults were caught (faults 5 of 5), so signoff ended SIGNOFF OPEN. `make check` gave 375 passed and 0 failed. Its bench runs took 134.2 CPU minutes, 122.6 in clean runs and 11.6 in fault reruns.

| Bench runs | CPU minutes, dc7e153 | CPU minutes, 0c0685f |
|---|---|---|
| lane_load, 6 runs | 40.3 | 38.8 |
| offset, 4 runs | 31.3 | 27.9 |
| flow, 1 run | 27.1 | 25.2 |
| model, 4 runs | 10.7 | 7.7 |
| lane, 1 run | 6.5 | 6.6 |
| pi, 4 runs | 4.7 | 3.4 |
| op, 4 runs | 1.4 | 1.1 |
| ctle, 2 runs | 0.5 | 0.5 |
| logic, reset, channel | 0.0 | 0.1 |
| fault fe_trim_crossed, model at 4 corners | 6.2 | 6.6 |
| fault pi_polarity_swap, pi at 4 corners | 3.7 | 3.7 |
| fault flow_derate_cells_only, flow to the floorplan | 0.9 | 1.1 |
| fault ctle_branch_polarity, ctle at 2 corners | 0.8 | 0.4 |
| fault cal_settle_short, logic | 0.0 | 0.1 |
| total | 134.2 | 123.1 |

A second clean-clone run, of commit ff38ccc, which changes only documents, device comments and a fault patch's header after dc7e153, ended the same way (exit status 0, SIGNOFF OPEN with offset_residual at tt open, faults 5 of 5, `make check` 375 passed) after 66 min 12 s on the same machine, with 121.6 CPU minutes of bench runs, 109.0 in clean runs and 12.7 in fault reruns.

A third, of commit 0c0685f, which changes only documents and signoff/pending after ee93f24, ended the same way (exit status 0, SIGNOFF OPEN with offset_residual at tt open, faults 5 of 5, `make check` 375 passed) after 66 min 42 s on the same two-core machine, in a mktemp folder under /tmp with capitals in its name, with 123.1 CPU minutes of bench runs, 111.2 in clean runs and 11.9 in fault reruns; the table above gives them by bench beside the run of dc7e153.

The same benches took 269.2 CPU minutes in the run of commit 79e7055, held to two cores of an 8-core machine with `make cosim` on another core, which had not finished at 105 minutes and was let onto all eight cores to end after 143.6 minutes. The flow alone took 62.7 CPU minutes there against 27.1 here, so most of the difference lies in the machine and its load, not in the tree (doc/failures.md, CI time).

The earlier runs were on 8 cores. The clean-clone run of commit b7d410c ended SIGNOFF OPEN with 40 of 41 spec items passed, all four faults caught and 321 tests passed, in 53 min 15 s, with 277.0 CPU minutes of bench runs (flow 35.9 and 1.6, lane at four corners 51.1, lane_load 73.3, model 24.1, offset 38.6, cosim 28.6, pi 11.3 and 8.9).

A second clean-clone `.ci/run`, of commit 8af8342 in the same folder, which differs from b7d410c in its documents, a comment of the SDC and .ci/run without LANE_JOBS=1, ended the same way (SIGNOFF OPEN, 40 of 41, faults 4 of 4, 321 tests passed) with every figure above the same. It took 47 min 41 s and printed 246.2 CPU minutes, 237.0 in clean runs and 9.3 in fault reruns (lane_load 67.0, lane 43.8, offset 34.8, flow 34.5, cosim 26.4, model 17.3, pi 10.5 and its fault 7.2). The 31 minutes between the two runs of the same benches show how far the table moves with the machine's load.

A clean-clone `.ci/run` of commit 97fb9ea in the same folder, which adds the model-row fault, the margin with the phase dither, the mission-mode loop gains and the held divider state of the skewed walk, ended SIGNOFF FAIL after 75 min 1 s with `make check` at 338 passed. The fault fe_trim_crossed was not caught, because the model exited on an empty phase record when no run locked (mended in commit 0b6187a, not yet rerun through signoff), and cosim_vote_signs missed with no vote from the logic at either code, most likely because the mission-mode loop gains moved the trained dlev at tt from 43 to 44. The gains were taken out again, and neither fix has been rerun through signoff. Its other rows read as above, and its CPU table 363.2 minutes on a day when the same flow took twice its quiet CPU (doc/failures.md, CI time).

## Not met yet

signoff/pending lists every row and part that is not met, with its best figure: the offset residual at tt, the findings at the crossed corners, the stretch margin at ff_cold, the cosim bench's vote pairs and the KLayout DRC count of the routed logic.
