# Lane logic

The lane logic in rtl/ takes the 8-bit data and error words from the deserialisers, forms the 32-bit word, recovers the clock with a baud-rate Mueller-Muller loop, and trains the lane from reset to mission mode. Two clocks are used. clk_2g runs the byte capture, the gearbox and the register port. clk_word, clk_2g divided by 4, runs everything that works once a word, so the loop, calibration and training logic get a whole 2 ns period. Reset is asserted asynchronously in both clock domains. Registers that only carry data have no reset: the gearbox's partial words and err_word, the code values written for a load and their copies, and the word logic's input registers of the lane words and code values. Each is written before anything reads it. The clk_2g logic leaves reset on the second clk_2g rise after rst_n rises, and the clk_word logic two clk_word rises later through its own synchroniser, so each reset tree has a whole period of its own clock.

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
| 0x10 | LOCK_WORDS | read | 12:0 | 0 | words from the start to the first lock after it |
| 0x11 | WORD_COUNT | read | 12:0 | 0 | words from the start, or from reset before the first start, held at 8191 |
| 0x12 | FE_SPLIT | read | 5:0, 13:8 | 32 | fe_trim found on the even and on the odd data latch |
| 0x13 | LOCK_NONZERO | read | 10:0 | 0 | nonzero votes in the last lock window |
| | | | 13:11 | 0 | lock windows ended, counted modulo 8 |
| | | | 14 | 0 | the last lock window was starved (Mission mode) |
| | | | 15 | 0 | the last lock window passed |
| 0x14 | LOCK_VOTES | read | 15:0 | 0 | vote sum of the last lock window, signed |
| 0x15 | PRBS_RUN | read | 10:0 | 0 | error-free words in a row, held at 1024 |
| | | | 15 | 0 | the last checked word had an error |
| 0x16 | LOCK_TRAVEL | read | 15:0 | 0 | integral travel over the last lock window, in 2^-12 code a word |
| 0x17 | DLEV_ZERO | write, read | 5:0 | 32 | dlev code driven from the start of offset calibration until the error path's zero is searched |
| 0x18 | DLEV_FOUND | read | 5:0 | 32 | error path's zero found by offset calibration, the rounded-up mean of ZERO_SPLIT. dlev is held there through the latch trim searches and adapts from it |
| 0x19 | ZERO_SPLIT | read | 5:0, 13:8 | 32 | dlev code of zero threshold found on the even and on the odd error latch |
| 0x1a | LOCK_PROBE | read | 8:0 | 0 | ones under the lower probe level or above the upper one in the last lock probe, 256 samples at each level |
| | | | 15 | 0 | the last lock probe passed |
| 0x1b | LOCK_LOSS | read | 0 | 0 | vote starvation since the start |
| | | | 1 | 0 | integral at its clamp since the start |
| | | | 11:4 | 0 | re-acquisitions since the start, held at 255 |
| | | | 15 | 0 | lock_lost, either of the two |

## Training

Training starts when 1 is written to the start bit. A start written while training runs or after it has ended begins again at step 1. Each step has a two-bit status in STATUS: 0 not run, 1 running, 2 passed, 3 failed. A failed step sends train_step to 7 and raises train_fail, and the trims, dlev and the phase then hold.

| train_step | Step | Action | Done when | Time-out |
|---|---|---|---|---|
| 0 | idle | codes hold their reset or written values | start written | none |
| 1 | offset calibration | cal on, ctle_code loaded, fe_trim, the error path's zero and the latch trims searched | all eight searches ended and no latch raised cal_fail | 2048 words from the step's start |
| 2 | threshold and phase | dlev adapts, loop on at the acquisition gain | dlev within +-1 code of one value for 256 words | 4000 words from the start, shared with step 3 |
| 3 | lock | loop at full gain, lock windows run | two lock windows in a row pass, then the lock probe passes | as step 2 |
| 4 | PRBS check | checker runs, error count cleared at entry | 1024 error-free words in a row (prbs_ok) | 4096 words from the step's start |
| 5 | mission | trims, fe_trim and ctle_code frozen, loop and dlev keep tracking | | none, a loss of lock returns to step 2 |
| 7 | failed | codes hold | | |

The lane stays in step 4 after prbs_ok until mission_request is set, and moves to step 5 on the next clock once both hold.

Every start clears the step counter, a counter of words since the start and the lock-time counter (WORD_COUNT), and the shared time-out of steps 2 and 3 is taken from the second. A host may therefore start training at any time after reset, and LOCK_WORDS always counts from the start (DR16, DR30). Before the first start WORD_COUNT counts from reset. The benches write the start a few words after reset, so the lock figures of the model bench, which count from reset, are unchanged. Both counters hold at 8191.

A loss of lock in mission mode starts a re-acquisition (Mission mode).

## Offset calibration

With cal on, the first CTLE's inputs are shorted, so a latch that decides 1 has its threshold below its input and its code must rise. Eight searches run in this order:

1. fe_trim on the even data latch, then on the odd data latch,
2. dlev on the even error latch, then on the odd error latch,
3. trim_de, trim_do, trim_ee and trim_eo.

The latch trims start at 32. fe_trim is set to the rounded-up mean of its two results before the latch searches, and dlev to the rounded-up mean of its two.

The error buffer has no front-end trim, and its own offset moves the dlev code of zero threshold well away from 32 (codes 19.7 to 47.0 over the 20 seeds of the offset bench at tt, on the schematic). The dlev searches find that zero with the error-latch trims at 32. The error-latch input with cal on is the shorted error buffer's output less the dlev threshold, and dlev_mv rises with code, so an error latch that decides 1 needs a higher dlev code, which is the same rule as for the trims. The mean of the two results is the error path's zero (DLEV_FOUND). dlev is held there while the latch trims are searched, so each error-latch trim takes out only what is left of its own latch's offset, and the threshold adaptation of step 2 starts from it. DLEV_ZERO is driven from the start of the step until the dlev searches begin. It no longer bears on the result, and it stays as the code the error path sits at while the data latches are searched.

dlev sits in dlev_adapt. offset_cal writes it on the same clk_word edge as a trim register, so a dlev trial has the same settling wait as a trim trial (DR9).

Each search is a six-bit successive approximation. A trial code is written and the count waits 6 words, which covers 4 words of sampler-to-logic latency and the 2 words that the gearbox and the clk_word input registers add. Only then are 64 decisions of that latch counted, 16 a word over 4 words. More than 32 ones keep the trial bit. The latch trims are clamped to the TRIM_RANGE bounds before every write, because beyond them a trim overpowers the reading pair. fe_trim and dlev search all 64 codes.

After the last bit the result is written and counted once more. If a dlev or latch trim result sits at its high bound and the latch still gives more than 32 ones, or at its low bound with fewer than 32, cal_fail is raised and the latch is flagged in CAL_RESULT. The bounds are those of TRIM_RANGE for the latch trims and codes 0 and 63 for dlev. An error path's zero beyond the dlev DAC flags the error latch it was searched on.

The fe_trim searches never raise cal_fail. A front-end offset beyond the fe_trim DAC leaves fe_trim at code 0 or 63, and the data-latch trims take what is left within their working range. cal_fail comes only when fe_trim and a data-latch trim together cannot reach the offset, and then that data latch is flagged. On the logic bench a front-end offset of +95.5 mV, which leaves both data latches at least 20 mV beyond fe_trim at code 63, ends with trim_de at 40 and trim_do at 42, and the lane locks.

An offset that one latch of a pair cannot reach is shared by both through the mean, so a latch 130 mV off in the testbench flags both latches of its pair. A search costs 7 measurements of 10 words and a decision word, so the whole step takes about 620 words.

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

- at least 3 pairs gave a nonzero vote (VOTE_FLOOR),
- the vote sum is within 1/8 of the number of nonzero votes,
- the integral moved by at most LOCK_BOUND integral steps between the window's ends,
- dlev stayed within +-1 code of its value at the window's start.

When two windows in a row pass in step 3, the lock probe runs, and lock is declared if it passes. A failed probe clears the count of passing windows. A detector that sees every e equal gives no nonzero vote, so a blind loop never locks (DR1).

The integral bound follows from the jitter and the loop gains (DR13). Over a 32-word window, following 0.3 UIpp at 1 MHz moves the integral by up to 7.6e-4 x 32 = 0.024 codes a word, which is 6.2 integral steps. The bang-bang limit cycle has a period of about 2D words, so within a window the integral also swings by about D = 6 steps. We set the bound to 16 steps (256 LSB, 0.0625 codes a word), which covers both with some margin. While the loop is still pulling in frequency the integral moves up to 32 steps a window, so the bound rejects any window in which the integral still ramps at more than half its full rate.

### Vote floor

A window must hold at least VOTE_FLOOR nonzero votes to pass, and after lock a window under it counts toward starvation. Acquisition and the starvation check share the floor, so it must stand below the windows of a true lock at every corner. Beyond that, it only has to catch a detector that cannot vote, and a detector that sees every e equal gives exactly 0.

A pair of ones votes only when its two ones fall on opposite sides of dlev. The sign-sign LMS holds dlev at the median of the ones on average, but the driven code is whole and dithers between the codes either side of the median, so the count depends on how the ones spread across those codes. Were every one between the same two codes, no pair would vote.

The first derivation for the 32-word window took the least eye that the specification allows (50 mVppd at the data-latch input) as the eye with the fewest votes, estimated about 46 there, and set the floor to 16. That was wrong. A large clean eye whose ones bunch at a few levels gives fewer votes than a small eye whose ones spread over several dlev codes. Over 16 runs each on the logic bench's parameters, 6 of 5548 windows after lock held under 16 votes at the least eye (tests/cases/tt_eye_50mv.params) against 30 of 5549 on the larger eye of tests/cases/tt.params, where the least held 4 (DR31).

The floor is therefore set from the windows of the lane itself. The model bench counts the nonzero votes of every window that ends after lock in its 128 runs (64 start phases at +200 and -200 ppm with 0.3 UIpp at 1 MHz and 1 mV of noise, 1010 windows a run) and prints the least and the 1st percentile (nearest rank). These are the figures of the model bench at each corner on commit f2224f8 (`signoff sim signoff/lane.toml model --corner CORNER`, model on block parameters from the schematic):

| Corner | Windows after lock | Least | 1st percentile | Counted as starved | Least dlev above the zero | lock_words |
|---|---|---|---|---|---|---|
| tt | 129,280 | 11 | 62 | 0 | 11 codes | 1287 |
| ss_hot | 129,280 | 12 | 76 | 0 | 11 codes | 1346 |
| ss_cold | 129,280 | 10 | 54 | 0 | 14 codes | 1493 |
| ff_cold | 129,280 | 5 | 46 | 0 | 9 codes | 1642 |

The same runs on commit b33689e, with the floor still at 16, gave the same least and 1st-percentile counts and lock times, and 11, 2, 36 and 39 windows under 16. The dlev rule of the starvation check (Mission mode) stands 7 codes under the least dlev of any corner.

We set the floor to 3. It stands 2 votes under the least window of any corner (5 at ff_cold) and under a fifteenth of every corner's 1st percentile. A floor of 16 would have left up to 39 windows a corner under it. A blind detector's windows hold 0 votes, and starvation needs four windows in a row under the floor, so one that votes now and then is still caught. The reversed-interpolator false lock gives 110 to 229 votes, more than a true lock, so no floor separates it. The lock probe does.

### Lock probe

The Mueller-Muller characteristic has a second zero crossing half a UI from the lock point, where the data latches sample the transitions. A loop whose interpolator turns the wrong way (the I clock inverted) is stable there. We traced it on the model with tests/cases/tt_reversed_pi.params at +-200 ppm with 0.3 UIpp at 1 MHz and at 0 ppm. The loop does not run away. The data latches settle 13.6 ps (median) after the bit edge against 46 ps in a true lock, the integral holds the frequency offset (0.15 to 0.27 codes a word) and the phase accumulator moves by it, exactly as in a true lock. The vote sums balance, the windows hold 110 to 220 nonzero votes against 68 to 90 in a true lock, and the integral moves 0 to 208 LSB a window, so the windows pass as often as in a true lock. dlev settles 3 to 5 codes above the error path's zero against 18 to 19 in a true lock. At the transitions half of the ones lie near zero and half near the full level, and the LMS leaves dlev between the two groups. No bound on the loop state can reject this point.

What differs is the eye. The probe holds the loop's votes and the threshold adaptation and drives dlev at two levels in turn, each set from the adapted dlev (dlev_trained) and the error path's zero (DLEV_FOUND):

| Level | Code | Ones counted |
|---|---|---|
| lower | halfway from the zero to the adapted dlev, rounded up | ones under the level (d = 1, e = 0) |
| upper | half again as far above the zero as the adapted dlev, at most 63 | ones above the level (d = 1, e = 1) |

At each level the probe waits the 6 words of latency that calibration waits and counts over 8 words (256 samples). Then dlev goes back to its adapted code, and the hold stays on for another 6 words so that no vote or LMS step is taken on decisions made at a probe level. The probe passes when at most 8 ones were counted at both levels together. The loop coasts on its integral for the 34 words, which at the jitter's peak slope of 0.060 codes a word moves the phase by at most 2 codes.

In a true lock the ones gather around the adapted dlev, and few lie under half of it or over one and a half times it. Both counts are tails of the same spread, so the probe scales with the eye, and the specification's least eye passes (tests/cases/tt_eye_50mv.params: 0 ones counted, with dlev 4 to 5 codes above the zero). At the second zero crossing dlev sits low, between the two groups of ones, and the full-level group clears the upper level. A loop that slips cycles, with the phase turning through the eye while dlev still sits at the level of a true lock, samples many transitions, whose ones fall under the lower level.

Each level alone missed one of these. With the lower level alone the reversed interpolator locked in the logic bench, because its low dlev puts the lower level only 2 codes above the zero. With the upper level alone a loop on the same tables locked in 5 of 16 runs while slipping cycles, at dlev 46 to 49. With both, the reversed interpolator counted at least 81 ones in every probe of the logic bench and never locked in 32 runs, while the true locks counted 0. An earlier probe at a fixed 5 codes above the zero rejected a true lock at the least eye with 69 and 72 ones under it.

### Window statistics

The vote balance is the test that fails most often under jitter. About 110 nonzero votes a window have a random spread of about 10 against a bound of 14, and following the jitter biases the votes further. In the testbench about half the windows fail after lock, yet two passing windows in a row still come soon enough for lock well within 4000 words. The windows keep running after lock, and LOCK_NONZERO, LOCK_VOTES and LOCK_TRAVEL show their state, but bit 15 of LOCK_NONZERO is not a dependable live lock flag. LOCK_LOSS is the flag to watch (Mission mode).

## PRBS check

The checker predicts each bit of the word from the bits 7 and 6 (PRBS7, x^7 + x^6 + 1) or 31 and 28 (PRBS31, x^31 + x^28 + 1) before it, taking them from the previous word where needed. It needs no seed, finds its own alignment after one word, and does not care where the word boundary falls. One wrong bit raises three flags. A word of all zeros satisfies both recurrences, so it is counted as an error, because a dead input would otherwise pass. The first word after the checker is enabled only fills its history. The recurrences are those of src/meas/prbs.h.

## Mission mode

In mission mode the latch trims, fe_trim and ctle_code hold their trained values. Writes to CTLE still change the register but not the output until training is started again. The loop keeps tracking at the lock gain, the PRBS checker keeps counting, and the lock windows keep running.

dlev keeps adapting at its LMS rate, because it is the reference of the phase detector. The detector votes only on pairs of ones that straddle dlev, so a frozen dlev starves it as soon as the eye moves. With dlev frozen, the logic bench's case mission_gain_drift_to_0p85 (front-end gain ramped to 0.85 over 10,000 words after the freeze, +200 ppm with the jitter) gave 103,294 PRBS31 errors in 400,003 bits on tests/cases/tt.params, and 0 once dlev tracked. At 2^-7 code a sample dlev can move about one code in 8 words, so it follows the eye's drift with temperature and supply, and it is far too slow to follow the 2 GHz step load.

LOCK_LOSS is raised in steps 4 and 5 by either cause below. It is cleared only by a start, so it stays set through a failed step and through a re-acquisition (DR29).

- Vote starvation: four starved windows in a row. A window is starved when it holds fewer nonzero votes than the floor of 3, or when the adapted dlev ends it within 2 codes of the error path's zero (DLEV_FOUND) or below it. A single starved window is no proof of a lost lock, and four in a row leave room for an occasional window of a true lock that falls under the floor at a corner not run.
- Integral at its clamp: the integral register at +4 or -4 codes a word, which a loop that tracks +-200 ppm never reaches.

The dlev rule catches a lost signal. With the front-end gain at 0 the latches see only noise, which gives plenty of random votes, so the windows keep their floor, and the LMS walks dlev down to the error path's zero within about 150 words. Before this rule a 2,000-word outage on the logic bench left LOCK_LOSS at 0 while dlev sat at the zero (DR28). The least eye leaves dlev 4 to 5 codes above the zero (tests/cases/tt_eye_50mv.params), and the model bench prints the least distance after lock at each corner (Vote floor).

In step 4 the flag is only raised, and the PRBS check goes on to pass or to time out. In step 5 a loss starts a re-acquisition:

- the sequencer returns to step 2, with the trims, fe_trim and ctle_code held as in mission mode,
- dlev and the phase accumulator go on from where they stand, and the integral is kept unless it sits at its clamp, where it is cleared,
- locked falls, and steps 2 and 3 run again with their shared 4000-word time-out counted from the re-acquisition,
- lock leads straight back to step 5 without a PRBS check, because mission traffic need not be PRBS.

Each re-acquisition counts in LOCK_LOSS[11:4], and LOCK_WORDS keeps the time of the first lock. A re-acquisition that times out ends in step 7 as a training step does, so a signal lost for longer than about 4000 words after the flag needs a start. On the logic bench of commit f2224f8 a 2,000-word outage 500 words after the freeze left mission mode 634 words after the freeze, and the lane was back in mission mode 474 words (+200 ppm) and 410 words (-200 ppm) after the signal returned, with no PRBS31 error in the 100,003 bits that followed.

## Verification

These runs were made on the RTL as it stands:

| Run | Command | Result |
|---|---|---|
| lint | `make rtl-lint` (Verilator 5.046, -Wall) | no warning, no waiver |
| synthesis | `make rtl-synth` (Yosys 0.69 with read_slang, generic synth) | no latch, check passes, 5761 cells and 1022 flops (kit buffer on clk_word read from its Liberty as a black box) |
| reset | `signoff sim signoff/lane.toml reset --corner tt` (Icarus 13) | unknown_outputs = 0, outputs_checked = 121 |
| functional | `make rtl-test` (Icarus 13, about 50 s) | 25 passed, 0 failed |
| training sweep | `make rtl-sweep` (Icarus 13, about 6 minutes) | see below |
| logic bench | `build/bin/logic_bench tests/cases/tt.params` (Verilator 5.046) | failures = 0, cases = 25 with one listed miss (error_latch_100mv_absorbed_with_noise), cal_fail_flagged = 1, bench_cpu_s = 4.8 |
| planted logic bugs | `make check` (tests/logic_faults_test.sh) | tests/faults/vote_floor_64.patch fails lock_windows_clear_vote_floor, tests/faults/dlev_frozen_in_mission.patch fails mission_gain_step_to_1p30, and tests/faults/fe_bound_fails.patch fails front_end_beyond_fe_trim_taken_by_data_trims, each on a copy of the tree |
| model bench | `signoff sim signoff/lane.toml model --corner tt` (blocks from the schematic, commit f2224f8) | lock_words = 1287, prbs31_errors = 0 and prbs31_bits = 1000003 counted in mission mode, margin_ui = 0.1920, drift_errors = 0, drift_bits = 1000003, vote_window_least = 11, vote_window_p1 = 62; the other corners under Vote floor |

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
| plus | lock at 1243 words from reset, 0 ones outside the probe levels, 0 PRBS errors in 3000 words of mission mode, worst integral travel 160 LSB (10 steps) in a window, 51 of 93 mission windows failed the lock test |
| minus | lock at 1527 words from reset, 0 ones outside the probe levels, 0 PRBS errors in 3000 words of mission mode, worst integral travel 160 LSB (10 steps), 56 of 93 mission windows failed the lock test |

The mission windows are not judged by the testbench, and the vote balance is what fails in them. Before dlev tracked in mission mode, some of these runs failed all 93 windows, because dlev froze between two of the few discrete levels of the testbench's ones and the windows held 0 to 22 nonzero votes.

`make rtl-sweep` trains the logic at both frequency offsets, each at four jitter phases and from spread start codes, with PRBS31 and the other settings of the plus case. Every point reached mission mode with no PRBS error in 3000 words, and every lock probe counted 0 ones outside its levels.

| Offset | Jitter phase | Start code | Lock | Worst integral travel | Mission windows failed |
|---|---|---|---|---|---|
| +200 ppm | 0 | 5 | 1592 words | 176 LSB | 56 of 93 |
| +200 ppm | pi/2 | 28 | 1197 words | 176 LSB | 53 of 93 |
| +200 ppm | pi | 51 | 1298 words | 160 LSB | 60 of 93 |
| +200 ppm | 3 pi/2 | 10 | 1226 words | 144 LSB | 57 of 93 |
| -200 ppm | 0 | 33 | 1179 words | 176 LSB | 50 of 93 |
| -200 ppm | pi/2 | 56 | 1211 words | 176 LSB | 49 of 93 |
| -200 ppm | pi | 15 | 1234 words | 176 LSB | 53 of 93 |
| -200 ppm | 3 pi/2 | 38 | 1232 words | 240 LSB | 44 of 93 |
