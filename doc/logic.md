# Lane logic

The lane logic in rtl/ takes the 8-bit data and error words from the deserialisers, forms the 32-bit word, recovers the clock with a baud-rate Mueller-Muller loop, and trains the lane from reset to mission mode. Two clocks are used. clk_2g runs the byte capture, the gearbox and the register port. clk_word, clk_2g divided by 4, runs everything that works once a word, so the loop, calibration and training logic get a whole 2 ns period. Reset is asserted asynchronously in both clock domains. The clk_2g logic leaves reset on the second clk_2g rise after rst_n rises, and the clk_word logic two clk_word rises later through its own synchroniser, so each reset tree has a whole period of its own clock.

| Module | File | Clock | Function |
|---|---|---|---|
| lane_logic | rtl/lane_logic.sv | both | top level, and the registers that take words and controls onto clk_word |
| reset_sync | rtl/reset_sync.sv | both | reset release, one for each clock |
| gearbox | rtl/gearbox.sv | clk_2g | 8:32 gearbox and the divider of clk_word |
| lane_regs | rtl/lane_regs.sv | clk_2g | register file |
| mm_detector | rtl/mm_detector.sv | clk_word | phase votes and dlev signs of a word |
| cdr_loop | rtl/cdr_loop.sv | clk_word | second-order loop filter and phase accumulator |
| pi_bank | rtl/pi_bank.sv | clk_word | one-code walk and interpolator decode, one register bank |
| offset_cal | rtl/offset_cal.sv | clk_word | fe_trim, error-path zero and latch trim searches, cal_fail |
| dlev_adapt | rtl/dlev_adapt.sv | clk_word | sign-sign LMS of the error threshold, the level of the lock probe |
| lock_detect | rtl/lock_detect.sv | clk_word | lock windows, lock probe and dlev steadiness |
| prbs_check | rtl/prbs_check.sv | clk_word | self-synchronising PRBS7 and PRBS31 checker |
| train_seq | rtl/train_seq.sv | clk_word | training steps, time-outs and status |

## Clocking

The gearbox writes four bytes into data_word and err_word, which change on the clk_word fall. clk_word rises two clk_2g cycles later, so the word is stable for 1 ns either side of the edge that takes it. The register file keeps a copy of every control field and of every pending request, and these copies also change only on the clk_word fall. A clk_word register therefore never samples a clk_2g register on the edge where it changes, which keeps zero-delay simulation free of races between the two clocks.

clk_word comes from its own two-bit divider in the gearbox, which counts in step with the gearbox's beat counter. The two are kept apart so that synthesis does not merge them and put a clock net into data logic. The flow must declare clk_word as a clock generated from clk_2g divided by 4 at the output of that divider's upper bit.

Every path that starts on clk_2g and ends on clk_word is a register-to-register transfer. Timing tools see these with one clk_2g period, and all arithmetic starts from clk_word registers. Because clk_word lags clk_2g by the divider's clock-to-output delay, hold fixing may add delay on these transfers, which their one-period budget allows.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_2g | in | 1 | 2 GHz clock from the lane |
| rst_n | in | 1 | reset, active low |
| data | in | 8 | data decisions, data[0] earliest, captured on the clk_2g rise |
| err | in | 8 | error decisions, same order |
| reg_write | in | 1 | register write strobe |
| reg_addr | in | 5 | register address |
| reg_wdata | in | 16 | write data |
| reg_rdata | out | 16 | combinational read of reg_addr |
| cal | out | 1 | calibration switch of the lane |
| ctle_code | out | 3 | code of both CTLE stages |
| fe_trim | out | 6 | front-end trim in the data buffer |
| trim_de, trim_do, trim_ee, trim_eo | out | 6 each | latch trims |
| dlev | out | 6 | error threshold |
| pi_unit | out | 16 | interpolator unit lines |
| pi_sign_i, pi_sign_q | out | 1 each | interpolator polarity lines |
| pi_code | out | 6 | code that the lines encode |
| clk_word | out | 1 | clk_2g divided by 4 |
| word | out | 32 | data word, word[0] earliest |
| train_step | out | 3 | current training step |
| cal_fail, locked, prbs_ok, mission_mode, train_fail | out | 1 each | training flags |

Every output comes from a flop or from a decode of flops, except reg_rdata, which the host must take on the second clk_2g rise after it sets reg_addr (doc/flow.md, Constraints). word[7:0] is the first byte captured, and word[0] its earliest bit. The training outputs and the codes change on the clk_word rise.

The first register write after reset is taken at the third clk_2g rise after rst_n rises. Writes before that are lost. A write to a control register reads back at once, and reaches the word logic at the second clk_word rise after it at the latest. A start or a code load reaches it in the same time and acts exactly once. Writes may follow each other on consecutive clk_2g cycles. Requests written while the clk_word logic is still in reset wait for it, which takes up to 14 clk_2g cycles after rst_n rises.

## Registers

Addresses not listed read as zero. Code registers marked "idle" are loaded into the code that the block drives, and only while train_step is 0 or 7. A load at any other time is dropped.

| Address | Name | Access | Bits | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | write, read | 0 | 0 | start: writing 1 starts training, reads 0 |
| | | | 1 | 0 | prbs31: 0 checks PRBS7, 1 checks PRBS31 |
| | | | 2 | 0 | mission_request |
| 0x01 | CTLE | write, read | 2:0 | 4 | ctle_setting, driven on ctle_code except in mission mode |
| 0x02 | TRIM_RANGE | write, read | 5:0 | 8 | low bound of the latch trim search |
| | | | 13:8 | 56 | high bound of the latch trim search |
| 0x03 | LOOP_GAIN | write, read | 3:0 | 2 | kp_lock_shift, proportional step 2^-n code in steps 3 to 5 |
| | | | 7:4 | 3 | kp_acquire_shift, proportional step 2^-n code in step 2 |
| | | | 11:8 | 8 | ki_shift, integral step 2^-n code a word |
| | | | 15:12 | 7 | dlev_shift, dlev step 2^-n code a sample |
| 0x04 | LOCK_BOUND | write, read | 7:0 | 16 | integral travel allowed in a lock window, in integral steps |
| 0x05 | STATUS | read | 7:0 | 0 | step status, two bits a step (offset, threshold, lock, PRBS from bit 0) |
| | | | 10:8 | 0 | train_step |
| | | | 15:11 | 0 | train_fail, mission_mode, prbs_ok, locked, cal_fail (from bit 15) |
| 0x06 | CAL_RESULT | read | 3:0 | 0 | latches that raised cal_fail (de, do, ee, eo from bit 0) |
| | | | 15 | 0 | calibration busy |
| 0x07 | ERROR_COUNT | read | 15:0 | 0 | PRBS error flags since the PRBS step began, saturating |
| 0x08 | FE_TRIM | read, write idle | 5:0 | 32 | fe_trim |
| 0x09 to 0x0c | TRIM_DE, TRIM_DO, TRIM_EE, TRIM_EO | read, write idle | 5:0 | 32 | latch trims |
| 0x0d | DLEV | read, write idle | 5:0 | 32 | dlev |
| 0x0e | PI_CODE | read, write idle | 5:0 | 0 | pi_code on read. A write places the accumulator on that code and the lines walk to it one code a word |
| | | | 13:8 | 0 | whole code of the phase accumulator |
| 0x0f | INTEGRAL | read | 15:0 | 0 | integral register, signed, 2^-12 code a word |
| 0x10 | LOCK_WORDS | read | 12:0 | 0 | words from reset to lock |
| 0x11 | WORD_COUNT | read | 12:0 | 0 | words from reset, held at 8191 |
| 0x12 | FE_SPLIT | read | 5:0, 13:8 | 32 | fe_trim found on the even and on the odd data latch |
| 0x13 | LOCK_NONZERO | read | 10:0 | 0 | nonzero votes in the last lock window |
| | | | 15 | 0 | the last lock window passed |
| 0x14 | LOCK_VOTES | read | 15:0 | 0 | vote sum of the last lock window, signed |
| 0x15 | PRBS_RUN | read | 10:0 | 0 | error-free words in a row, held at 1024 |
| | | | 15 | 0 | the last checked word had an error |
| 0x16 | LOCK_TRAVEL | read | 15:0 | 0 | integral travel over the last lock window, in 2^-12 code a word |
| 0x17 | DLEV_ZERO | write, read | 5:0 | 32 | dlev code driven from the start of offset calibration until the error path's zero is searched |
| 0x18 | DLEV_FOUND | read | 5:0 | 32 | error path's zero found by offset calibration, the rounded-up mean of ZERO_SPLIT. dlev is held there through the latch trim searches and adapts from it |
| 0x19 | ZERO_SPLIT | read | 5:0, 13:8 | 32 | dlev code of zero threshold found on the even and on the odd error latch |
| 0x1a | LOCK_PROBE | read | 8:0 | 0 | samples whose d and e differed in the last lock probe, of 256 |
| | | | 15 | 0 | the last lock probe passed |

## Training

Training starts when 1 is written to the start bit. A start written while training runs or after it has ended begins again at step 1. Each step has a two-bit status in STATUS: 0 not run, 1 running, 2 passed, 3 failed. A failed step sends train_step to 7 and raises train_fail, and the trims, dlev and the phase then hold.

| train_step | Step | Action | Done when | Time-out |
|---|---|---|---|---|
| 0 | idle | codes hold their reset or written values | start written | none |
| 1 | offset calibration | cal on, ctle_code loaded, fe_trim, the error path's zero and the latch trims searched | all eight searches ended and no latch raised cal_fail | 2048 words from the step's start |
| 2 | threshold and phase | dlev adapts, loop on at the acquisition gain | dlev within +-1 code of one value for 256 words | 4000 words from reset, shared with step 3 |
| 3 | lock | loop at full gain, lock windows run | two lock windows in a row pass, then the lock probe passes | as step 2 |
| 4 | PRBS check | checker runs, error count cleared at entry | 1024 error-free words in a row (prbs_ok) | 4096 words from the step's start |
| 5 | mission | trims, dlev and ctle_code frozen, loop keeps tracking | | none |
| 7 | failed | codes hold | | |

The lane stays in step 4 after prbs_ok until mission_request is set, and moves to step 5 on the next clock once both hold. Lock time is counted in words from reset. A restart clears the count, so a second run is timed from its own start.

## Offset calibration

With cal on, the first CTLE's inputs are shorted, so a latch that decides 1 has its threshold below its input and its code must rise. Eight searches run in this order:

1. fe_trim on the even data latch, then on the odd data latch,
2. dlev on the even error latch, then on the odd error latch,
3. trim_de, trim_do, trim_ee and trim_eo.

The latch trims start at 32. fe_trim is set to the rounded-up mean of its two results before the latch searches, and dlev to the rounded-up mean of its two.

The error buffer has no front-end trim, and its own offset moves the dlev code of zero threshold well away from 32 (codes 19.7 to 47.0 over the 20 seeds of the offset bench at tt, on the schematic). The dlev searches find that zero with the error-latch trims at 32. The error-latch input with cal on is the shorted error buffer's output less the dlev threshold, and dlev_mv rises with code, so an error latch that decides 1 needs a higher dlev code, which is the same rule as for the trims. The mean of the two results is the error path's zero (DLEV_FOUND). dlev is held there while the latch trims are searched, so each error-latch trim takes out only what is left of its own latch's offset, and the threshold adaptation of step 2 starts from it. DLEV_ZERO is driven from the start of the step until the dlev searches begin. It no longer bears on the result, and it stays as the code the error path sits at while the data latches are searched.

dlev sits in dlev_adapt. offset_cal writes it on the same clk_word edge as a trim register, so a dlev trial has the same settling wait as a trim trial (DR9).

Each search is a six-bit successive approximation. A trial code is written and the count waits 6 words, which covers 4 words of sampler-to-logic latency and the 2 words that the gearbox and the clk_word input registers add. Only then are 64 decisions of that latch counted, 16 a word over 4 words. More than 32 ones keep the trial bit. The latch trims are clamped to the TRIM_RANGE bounds before every write, because beyond them a trim overpowers the reading pair. fe_trim and dlev search all 64 codes.

After the last bit the result is written and counted once more. If a latch trim sits at its high bound and still gives more than 32 ones, or at its low bound with fewer than 32, cal_fail is raised and the latch is flagged in CAL_RESULT. An offset that one latch of a pair cannot reach is shared by both through the mean, so a latch 130 mV off in the testbench flags both latches of its pair. A search costs 7 measurements of 10 words and a decision word, so the whole step takes about 620 words.

## Phase detector

For each pair of adjacent samples with both data decisions at 1, the vote is e(k) - e(k-1), where k is the later sample. This is d(k-1)e(k) - d(k)e(k-1) restricted to the pairs where the single +dlev error slicer gives the sign of the error. The expected vote is h1 - h-1, so a positive vote means the sampling is early and the code must rise. The first pair of a word uses the last sample of the previous word. The votes of a word are summed and registered, and the loop uses only the sign of the sum.

The error threshold adapts on every sample with d = 1, starting from the error path's zero found in offset calibration. e = 1 adds 2^-7 code to dlev and e = 0 subtracts it (dlev_shift at its reset value), so dlev settles on the median of the data-latch input for ones, which is h0 when the phase is right. The dlev DAC steers a constant total, so its zero threshold lies near code 32 without mismatch and lower codes give negative thresholds. The LMS may use every code from 0 to 63. With about 16 ones a word, dlev can move one code in 8 words, so it reaches h0 from its zero code within a few hundred words. A step of 2^-6 code locked the testbench sweep below as fast in most cases but let dlev wander by two codes where the levels of the ones leave a gap around h0, which stretched step 2 of one run to 1400 words and its lock to 2767 words. At 2^-7 the same eight points locked within 1369 words, before the error path's zero was searched and the lock probe was added.

## Loop

The loop updates once a word with v = -1, 0 or +1, the sign of the word's vote sum. Both registers carry 12 fractional bits of a code.

| Register | Update | Width | Range |
|---|---|---|---|
| integral I | I += Ki v, saturating | 15 bits signed | +-4 codes a word |
| phase P | P += I + Kp v, wrapping | 18 bits | modulo 64 codes, never clamped |

The phase takes the integral of the previous word, so the two adders work side by side within one clk_word period. The step sizes are registered from LOOP_GAIN, which keeps the shifters off the loop path.

pi_bank compares the whole code of P with pi_code after each update and moves pi_code one code toward it by the shorter way round. The lines are decoded from the new code and registered with it in one bank, so each update changes one unit line, plus the polarity line on the four steps into an axis code.

We chose the gains from these figures:

- A code is 1.953 ps and a word is 32 UI (2000 ps).
- 200 ppm of frequency offset moves the phase 0.2048 codes a word.
- 0.3 UIpp of jitter at 1 MHz is 9.6 codes peak to peak with a period of 500 words. Its peak slope is 4.8 x 2 pi / 500 = 0.060 codes a word, and its peak rate of change of frequency is 4.8 x (2 pi / 500)^2 = 7.6e-4 codes a word per word.
- The loop delay D is about 6 words: 2 words from the sampler to the logic, about one word in the gearbox and the clk_word input register, and one word each in the vote register, the loop registers and the interpolator bank.

The integral carries the frequency offset. With Ki = 2^-8 code a word (16 LSB), it reaches 0.2048 codes a word after 52 votes of one sign, and it can change by 3.9e-3 codes a word per word, five times the 7.6e-4 that the jitter asks of it. The proportional step Kp = 2^-2 code covers the jitter slope four times over, so the phase follows the jitter while the integral lags it.

The proportional path must dominate the integral over the loop delay, or a bang-bang loop of second order oscillates. Over D the integral moves at most Ki D = 0.023 codes a word, 9% of Kp, so the loop behaves as a first-order bang-bang loop with a slow frequency estimate. Its phase dithers by about Kp D = 1.5 codes either way (2.9 ps, 0.05 UI). The proportional step stays below one code, as DR5 requires.

In step 2 the proportional step is 2^-3 code, which keeps the phase quieter while dlev settles. The integral does the frequency pull-in alone at this gain, and the phase slips by at most a few codes while it charges.

## Lock detection

Lock is judged on the loop state over a window of 32 words that restarts at every window end. A window passes when all of the following hold:

- at least 64 pairs gave a nonzero vote,
- the vote sum is within 1/8 of the number of nonzero votes,
- the integral moved by at most LOCK_BOUND integral steps between the window's ends,
- dlev stayed within +-1 code of its value at the window's start.

When two windows in a row pass in step 3, the lock probe runs, and lock is declared if it passes. A failed probe clears the count of passing windows. A detector that sees every e equal gives no nonzero vote, so a blind loop never locks (DR1).

The integral bound follows from the jitter and the loop gains (DR13). Over a 32-word window, following 0.3 UIpp at 1 MHz moves the integral by up to 7.6e-4 x 32 = 0.024 codes a word, which is 6.2 integral steps. The bang-bang limit cycle has a period of about 2D words, so within a window the integral also swings by about D = 6 steps. We set the bound to 16 steps (256 LSB, 0.0625 codes a word), which covers both with some margin. While the loop is still pulling in frequency the integral moves up to 32 steps a window, so the bound rejects any window in which the integral still ramps at more than half its full rate.

### Lock probe

The Mueller-Muller characteristic has a second zero crossing half a UI from the lock point, where the data latches sample the transitions. A loop whose interpolator turns the wrong way (the I clock inverted) is stable there. We traced it on the model with tests/cases/tt_reversed_pi.params at +-200 ppm with 0.3 UIpp at 1 MHz and at 0 ppm. The loop does not run away. The data latches settle 13.6 ps (median) after the bit edge against 46 ps in a true lock, the integral holds the frequency offset (0.15 to 0.27 codes a word) and the phase accumulator moves by it, exactly as in a true lock. The vote sums balance, the windows hold 110 to 220 nonzero votes against 68 to 90 in a true lock, and the integral moves 0 to 208 LSB a window, so the windows pass as often as in a true lock, and the logic without the probe declared lock at 1043 to 2982 words. dlev settled 3 to 5 codes above the error path's zero against 18 to 19 in a true lock, but at the transitions half of the ones lie near zero and half near the full level, so their median has no fixed place. Every figure of the loop state, the integral drift included, is the same as a true lock's, and no bound on them can reject this point.

What differs is the eye. The probe drives dlev PROBE_STEP = 5 codes (about 23 mV) above the error path's zero, holds the loop's votes and the threshold adaptation, waits the 6 words of latency that calibration waits, and counts over 8 words the samples whose d and e differ (256 samples). Then dlev goes back to its adapted code, the hold stays on for another 6 words so that no vote or LMS step is taken on decisions made at the probe level, and the windows start again. The loop coasts on its integral for the 20 words, which at the jitter's peak slope of 0.060 codes a word moves the phase by at most 1.2 codes.

In an open eye no 1 lies below 23 mV, because the specification's least eye of 50 mVppd puts a 1 at least 25 mV above zero, and d and e then agree. At the transitions a 1 decided near zero stays below the probe level, so about half the ones disagree. The probe passes with at most 8 disagreements. In the model runs a true lock gave 0 in every probe, and the reversed interpolator gave 38 to 107 over 152 probes in eight runs (+-200 ppm, four jitter phases each) and never fewer than 17 in the logic bench. With the interpolator's I clock inverted in the schematic, the model bench at tt left all 128 of its runs unlocked. The probe adds about 20 words to the lock time.

### Window statistics

The vote balance is the test that fails most often under jitter. About 110 nonzero votes a window have a random spread of about 10 against a bound of 14, and following the jitter biases the votes further. In the testbench about half the windows fail after lock, yet two passing windows in a row still come soon enough for lock well within 4000 words. The windows keep running after lock, and LOCK_NONZERO, LOCK_VOTES and LOCK_TRAVEL show their state, but bit 15 of LOCK_NONZERO is not a dependable live lock flag.

## PRBS check

The checker predicts each bit of the word from the bits 7 and 6 (PRBS7, x^7 + x^6 + 1) or 31 and 28 (PRBS31, x^31 + x^28 + 1) before it, taking them from the previous word where needed. It needs no seed, finds its own alignment after one word, and does not care where the word boundary falls. One wrong bit raises three flags. A word of all zeros satisfies both recurrences, so it is counted as an error, because a dead input would otherwise pass. The first word after the checker is enabled only fills its history. The recurrences are those of src/meas/prbs.h.

## Mission mode

In mission mode the trims, dlev and ctle_code hold their trained values. Writes to CTLE still change the register but not the output until training is started again. The loop keeps tracking at the lock gain, the PRBS checker keeps counting, and the lock windows keep running as a live indicator. With dlev frozen, the phase detector only votes on pairs of ones that straddle it, so its gain depends on how widely the data-latch levels spread around the frozen dlev.

## Verification

These runs were made on the RTL as it stands:

| Run | Command | Result |
|---|---|---|
| lint | `make rtl-lint` (Verilator 5.046, -Wall) | no warning, no waiver |
| synthesis | `make rtl-synth` (Yosys 0.69 with read_slang, generic synth) | no latch, check passes, 5533 cells and 978 flops |
| reset | `signoff sim signoff/lane.toml reset --corner tt` (Icarus 13) | unknown_outputs = 0, outputs_checked = 121 |
| functional | `make rtl-test` (Icarus 13, about 50 s) | 24 passed, 0 failed |
| training sweep | `make rtl-sweep` (Icarus 13, about 6 minutes) | see below |
| logic bench | `signoff sim signoff/lane.toml logic` (Verilator 5.046) | failures = 0, cases = 11 with one listed miss (error_latch_100mv_absorbed_with_noise), cal_fail_flagged = 1 |
| model bench | `signoff sim signoff/lane.toml model --corner tt` (blocks from the schematic) | lock_words = 1352 against 1186 before the error path's zero and the lock probe, prbs31_errors = 0, margin_ui = 0.2448 |

The reset testbench (tests/rtl/reset_tb.sv) asserts rst_n with no clock running, runs 20 clocks in reset and 64 after release with changing data and err, and reads every register address. An output bit counts as unknown if it is X or Z at any of these checks.

The functional testbench (tests/rtl/logic_tb.sv) drives the logic from a behavioural lane. The pulse is 80 mV high and asymmetric (35 ps ahead of its peak, 50 ps behind), every trim step is 1.9 mV, a dlev step is 4.6 mV with a zero threshold at code 32, each latch has its own offset and 1 mV rms of noise, trims beyond codes 8 and 56 overpower their latch, and decisions reach the logic 8 clk_2g cycles (2 words) after they are made. Its cases are listed below.

| Case | Checks |
|---|---|
| gearbox | byte order in the word |
| pi | walks across the wrap both ways and through every axis code, each update against the decode table with one line changed |
| offset | offsets of 20 mV (front end), 40 mV (error buffer, which puts the error path's zero near dlev code 40), 5, -12, 30 and -25 mV: every residual within 1 LSB at the dlev code held, the zero found on each error latch within one code of the testbench's, dlev held at their rounded-up mean, time under 2048 words |
| cal_fail | an error latch 130 mV high raises cal_fail and flags both error latches, which share the error path's zero |
| plus, minus | +200 ppm with PRBS31 from code 60, -200 ppm with PRBS7 from code 10, both with 0.3 UIpp at 1 MHz: mission mode reached, lock within 4000 words, the lock probe passed, no PRBS error over 3000 words of mission mode |
| blind | err held low after calibration: lock never reported, the lock step times out |

The figures of the last `make rtl-test`:

| Case | Figure |
|---|---|
| offset | step 1 ended 622 words after the start write, zeros found at dlev 34 and 46 against 34.2 and 46.1, dlev held at 40, residuals -1.60, -1.50, -1.70 and -1.60 mV against 1.9 mV a code |
| plus | lock at 1229 words from reset, lock probe 0 of 256 disagreeing, 0 PRBS errors in 3000 words of mission mode, worst integral travel 192 LSB (12 steps) in a window, 22 of 93 mission windows failed the lock test |
| minus | lock at 1360 words from reset, lock probe 0 of 256 disagreeing, 0 PRBS errors in 3000 words of mission mode, worst integral travel 192 LSB (12 steps), 44 of 93 mission windows failed the lock test |

The mission windows are not judged by the testbench. Where about half of them fail, the vote balance is the cause. Where all of them fail, dlev froze at code 48 and the windows held far fewer than 64 nonzero votes (0 to 22 in a traced PRBS7 run). The testbench pulse has little ISI and only 1 mV of noise, so the ones sit at a few discrete levels, and a frozen dlev (4.6 mV a code) that falls between two of them leaves almost no pair of ones straddling it. Before mission mode the adapting dlev dithers across a level, which is how the same runs gathered enough votes to lock. The loop still tracked with the few votes left and made no error in 3000 words, but its phase gain in mission mode depends on where dlev froze. A real channel with more ISI, or more noise, spreads the levels, and the lane model is where this must be judged.

`make rtl-sweep` trains the logic at both frequency offsets, each at four jitter phases and from spread start codes, with PRBS31 and the other settings of the plus case. Every point reached mission mode with no PRBS error in 3000 words, and every lock probe found 0 of 256 samples disagreeing.

| Offset | Jitter phase | Start code | Lock | Worst integral travel | Mission windows failed |
|---|---|---|---|---|---|
| +200 ppm | 0 | 5 | 1578 words | 192 LSB | 30 of 93 |
| +200 ppm | pi/2 | 28 | 1183 words | 224 LSB | 26 of 93 |
| +200 ppm | pi | 51 | 1284 words | 128 LSB | 93 of 93 |
| +200 ppm | 3 pi/2 | 10 | 1212 words | 208 LSB | 33 of 93 |
| -200 ppm | 0 | 33 | 1229 words | 128 LSB | 93 of 93 |
| -200 ppm | pi/2 | 56 | 1197 words | 176 LSB | 34 of 93 |
| -200 ppm | pi | 15 | 1220 words | 192 LSB | 29 of 93 |
| -200 ppm | 3 pi/2 | 38 | 1218 words | 144 LSB | 93 of 93 |
