Design review
=============

The plan was reviewed once before design work by reviewers who had no part in it. They
worked concrete cases by hand, and each fault below came with its failing case. A second
reading of the plan added the cases R2-1 to R2-5. The last column says whether the covering
test exists in this tree, and if not, which part brings it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Test exists
   * - DR1
     - At +-200 ppm the loop walks the interpolator 0.2 codes a word, so a lock test on
       "code within +-2 codes over 256 words" never passes, and 1 MHz jitter and the code
       wrap make it worse. A detector blinded by a pinned dlev freezes the code and reads
       as locked.
     - Lock and PRBS31 rows fail
     - Lock is judged on the loop state: votes balanced within 1/8 of the nonzero votes, at
       least 64 nonzero votes, integral register within 4 LSB over 256 words, dlev steady.
       The phase accumulator wraps modulo 64 and is never clamped.
     - Logic bench cases at +-200 ppm with jitter, a start at code 60, and a case with err
       held low that must time out. Model rows cdr_lock, cdr_start_phases, prbs31_*.
     - Yes: logic bench (start_code_60_with_offset_and_jitter, errors_held_low_never_lock, and
       reversed_interpolator_never_locks for a loop settled half a UI off, which the lock probe
       rejects) and model bench (cdr_lock, prbs31_*)
   * - DR2
     - A current injected at a latch output is worth I/gm at its input, so 0.2 mA trims
       reach 33 to 50 mV against +-60 mV, and a 120 mV threshold at a latch output would
       take 0.7 mA out of a 0.3 V latch.
     - Trim and threshold rows fail
     - Every DAC is steered with a constant total, sized from the ff_cold gm with 25%
       margin. dlev sits in the error buffer and fe_trim in the data buffer.
     - Offset bench rows trim_range and threshold_range; an op check of the error-latch
       swing at full dlev.
     - Yes: offset bench (trim_range, threshold_range) and op bench (error_swing_full_dlev_mv)
   * - DR3
     - Shorting the buffer output left the front end's 25 mV sigma outside calibration.
     - Slow-corner eye lost on a mismatched lane
     - The calibration switch opens the path from the termination and shorts the first
       CTLE's inputs with transmission gates. fe_trim is set first, then each latch trim.
     - Offset bench with mismatch on every device from the first CTLE to the latches; one
       step-load lane run at ss_cold with the worst seed.
     - Offset bench yes (20 seeds, every device of its deck). ``make worst-seed`` runs
       lane_load at ss_cold with seed 1011 (0 errors in 127 bits, 201.49 mVppd), and the
       bench fails its latch clock spacing check at 1.23 ps
   * - DR4
     - At 0.645 V the second CTLE inherits 0.47 V and its tails keep 0.05 to 0.08 V; a
       latch fed from a latch has no room for a clock pair and a tail; rscale 1.15 adds 15%
       to every drop.
     - prbs7_load and eye rows at ss_cold
     - Stacks budgeted at 0.645 V with rscale 1.15. CML tails from a constant-swing
       replica. The latch has no tail, and its clock common mode comes from a replica.
     - An op run at ss_cold with the step load and a 7-bit run, printing the least
       Vds - Vdsat of every tail and clock device; then prbs7_load and the eye rows.
     - Yes: op bench (headroom_min_mv with the step load and a 7-bit run), then prbs7_load and
       the eye rows
   * - DR5
     - Binary interpolator codes change five or six lines at quadrant boundaries. With
       20 ps of skew the clock visits a far phase and the first divider can toggle twice.
     - PRBS31 on silicon
     - The interpolator takes 16 thermometer unit lines and two polarity lines, a polarity
       moves only at zero weight, and an update moves one code.
     - Row pi_slips in the pi bench; a logic bench check of one line an update. The lane
       bench's decode is unit-tested for one line a step (tests/test_lane.cpp).
     - Yes: pi bench (divider_slips) and logic bench (one_interpolator_line_an_update)
   * - DR6
     - ngspice solves the operating point at the PWL's first value, so a leading 1 charges
       the bench coupling capacitors for the whole run. A Q clock written as a phase starts
       unbalanced.
     - prbs7_tt
     - Both driver legs sit at the common mode for the operating point and the first bits;
       Q is a delayed sine.
     - The lane bench fails its run when the mean differential at the termination is more
       than 5 mV from the PRBS7 mean, or when latch clock crossings are not 62.5 +-1 ps
       apart.
     - Yes: lane bench
   * - DR7
     - The model knew only relative phase per code, and the clock path adds 10 to 15 ps.
     - prbs7_tt margin and model_agreement
     - The absolute sampling instant per code is measured on transistors, and the lane's
       codes come from a model pass that replays the lane deck.
     - The lane bench fails when the transistor sampling instant of the handed code is
       more than 2 codes from the model's; model_agreement.
     - Yes: lane and lane_load benches (instant_gap_ps), model_agreement
   * - DR8
     - The model's eye came from its noisy PRBS31 run, 20 to 30% below a 127-bit PRBS7 eye.
     - model_agreement
     - The agreement eye is the model's noiseless replay of the transistor run.
     - Eye-function unit test (h0 40 mV, h1 10 mV, h-1 5 mV gives 50 mVppd); model_agreement.
     - Yes: tests/test_meas.cpp and tests/test_model.cpp; model_agreement in the lane bench
   * - DR9
     - A decision reaches the logic 1.5 to 2 words after it is made, so a trim step counts
       decisions of the previous code and lands about 30 mV off.
     - offset_residual
     - After each trim write the count waits 4 words. The model carries the measured
       latency.
     - Logic bench case with a +5 mV offset and 2 words of latency, every trim within 1 LSB.
     - Yes: logic bench (offset_5mv_latency_2_words, whose error-latch trims are judged at
       the dlev code that calibration found and held); the cal_settle_short fault
   * - DR10
     - Pairs at J_pfT/2 with 0.17 V drops give about unity front-end gain at 8 GHz and a
       33 mVppd eye at ss_hot.
     - eye_height at ss_hot
     - CTLE and buffer pairs near J_pfT/5, front end budgeted for a gain of 1.5 at 8 GHz at
       ss_hot on the top code.
     - The ctle bench prints gain_8g_top; eye_height and eye_width at ss_hot and ss_cold.
     - Yes: ctle bench and lane_load (eye_height, eye_width)

Second reading
--------------

A second reading of the plan, also by hand, gave five more cases. A case stays a row of
signoff/pending until the part that covers it exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 22 8

   * - Case
     - Failing case
     - Fix or rule
     - Covered by
     - Status
   * - R2-1
     - The error path has no front-end trim, so each error-latch trim must also cancel the
       front end's offset: 33 mV sigma against a 75 mV range, so about one latch in 40
       runs out of range and raises cal_fail on a correctable lane.
     - The calibration searches the error path's own zero on dlev, on each error latch with
       its trim at mid code, loads the mean and holds it while the error-latch trims are
       searched (rtl/offset_cal.sv, doc/logic.md).
     - Logic bench (error_path_zero_away_from_32) and the offset bench
     - Yes: in the offset runs at tt and ff_cold after the change no error latch of the 20
       seeds ended at a bound or raised cal_fail, against 9 of 40 at or next to a bound at
       tt before
   * - R2-2
     - The order of bits between the lane and the logic was undefined, so a reversed word
       would invert the Mueller-Muller votes while every bench passed.
     - data[0] and err[0] are the earliest bits and come from the even latches
       (doc/blocks.md). The demux paths were renamed after the latch bench showed the
       first-named path carried the later bit. The lane bench reads words in that order.
     - The cosim bench: the transistor lane's words drive the logic's own gearbox,
       detector and checker under d_cosim (rows cosim_errors, cosim_bits and
       cosim_vote_signs)
     - Yes at tt: 0 errors in 128 bits at each of two held interpolator codes, the counted
       words equal to the sent PRBS7, and the vote signs of logic and model agree, on few
       votes (doc/blocks.md, Logic under d_cosim)
   * - R2-3
     - The lane-to-logic timing at 2 GHz was undefined, so a hold failure at the logic's
       input flops would pass sign-off.
     - The deserialiser updates its outputs on the falling edge of clk_2g, and the logic
       captures on the rising edge. The output delays are to be measured on the loaded
       lane at each corner and applied as input delays in the flow.
     - Flow script (pending row review-interface-timing)
     - Edge fixed; delays not built
   * - R2-4
     - With cal on, the series gates cut the CTLE inputs from their only DC path, so the
       inputs float during calibration.
     - The calibration switch holds each CTLE input at vcm_rx through its own transmission
       gate while cal is high (circuits/cal_switch.sp). The front-end block bench (schematic, ss_hot) saw both
       inputs at vcm_rx within 17 uV of each other with cal high.
     - Offset bench, which starts with cal off, switches it in transient and measures after
       release
     - Yes: offset bench
   * - R2-5
     - fe_trim set against two data latches that disagree ends at one edge, leaving the
       whole even-odd difference to one latch trim.
     - The calibration nulls fe_trim on each data latch separately and loads the mean of
       the two codes.
     - Logic bench (training_from_reset, unequal data-latch offsets, every trim within 1 LSB)
     - Yes: rtl/offset_cal.sv and the logic bench

Review of the training plan
---------------------------

The plan of the logic, the model and the corner work was read once more by a reviewer who had
no part in it, against the lane as it stood after its first landing. Five faults came with
their cases, and the plan was fixed before the work began.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Test exists
   * - DR11
     - An isolated pulse swings the latch input to about 2h0, where the buffers compress it,
       so a model built on it reads the eye 10 to 15% low (81 against 137 mVppd at tt).
     - model_agreement at every corner
     - The model takes a linear response at the CTLE output from an .ac sweep, scaled by
       the compression of a transient pulse at a neighbouring code and checked against the
       chosen code's own pulse, and each buffer's static DC transfer, with the buffers'
       delay taken out of the sampling instants.
     - The lane bench's replay eye against the transistor eye at tt first, then
       model_agreement at every corner.
     - Yes: lane bench (eye_height_error_pct)
   * - DR12
     - Benches that share nothing repeat the block runs, and the plan came to 210 to 300
       CPU minutes against 200.
     - Nothing lands on two cores
     - One transient walks all 64 interpolator codes, one transient a seed steps the trims,
       the lane decks keep the least bit count, and every bench prints its CPU time.
     - .ci/run prints each bench's CPU time and the total.
     - Yes: .ci/run. The run cache of commit 7cf69a3 is gone (DR24), and every bench
       measures its own block set, with the CTLE responses from an .ac sweep in place of
       the transient walk and lane decks of 184 driven bits. doc/failures.md (CI time)
       gives the CPU time of each bench and corner.
   * - DR13
     - A 256-word lock window is half the 1 MHz jitter period, so a fixed 4 LSB integral
       test fails over most jitter phases.
     - cdr_lock and the PRBS31 rows
     - The integral bound comes from the loop gains (doc/logic.md), windows restart every
       32 words, and the model's 64 runs spread the jitter phase as well as the start phase.
     - cdr_lock over 64 start phases; the logic bench starts +200 ppm at 16 jitter phases
       and reports the slowest.
     - Yes: model and logic benches
   * - DR14
     - Each binary DAC bit is one device, so the 32-unit bit is about 2.3 LSB off and logic
       working from nominal steps lands 8 to 9 mV off near the carry.
     - offset_residual
     - Each weight is built from unit devices with a draw each on 0.15 V of source
       degeneration (circuits/current_dac.sp). Each seed's bit currents are still read from
       one operating point and give the calibration that seed's own transfer, and the
       residual is measured on transistors at the final codes.
     - The offset bench prints each seed's residual beside its DAC transfer.
     - Yes: offset bench (1 of 80 trim tables steps down at tt, by 0.04 mV, against 69)
   * - DR15
     - Beyond codes 8 and 56 a trim overpowers its latch, so the search never ends at 0 or
       63 and cal_fail is never raised.
     - Uncalibrated latch with no flag
     - Each latch-trim search is bounded to its working range, held in registers, and
       cal_fail is raised when a result sits at a bound while its latch still decides toward it.
     - The logic bench's cal_fail case on tables that hold the overpowered codes.
     - Yes: logic bench (trim_end_raises_cal_fail, now 150 mV on one error latch, because the
       error path's zero takes half and both error latches are flagged)

Review of the trained lane
--------------------------

The lane as it stood after the wire-load study was read again in three passes, on the circuits
with the slow-corner waveforms, on the training logic with the model, and on CI with the
benches. Each case was worked on the tree by reading, by short single-block runs at tt or by
runs of a copy of the Verilated model. DR20 to DR23 concern the latch and the clock path, whose
circuits are unchanged in this tree. Their tries are in doc/failures.md (Offset bench, Clock
path).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Test exists
   * - DR16
     - The 4000-word time-out of the threshold and lock steps counts from reset, and a start
       from idle does not clear it, so a start 3,600 words after reset fails the threshold
       step one word after calibration.
     - A host that waits about 5 us never trains
     - Every start clears the step counters, and each time-out counts from the start. The
       lock row still counts from reset, because the benches start at reset.
     - A logic-bench case started 5,000 words after reset, which must lock.
     - Yes: logic bench (start_5000_words_after_reset_locks)
   * - DR17
     - With dlev frozen in mission mode the detector votes only where ones straddle it, so a
       gain drift after the freeze starves the loop and the integral runs to its clamp with
       lock still reported.
     - Lock lost in mission mode
     - Mission mode freezes the CTLE code, fe_trim and the latch trims. dlev keeps tracking at
       its LMS rate. LOCK_LOSS flags vote starvation or an integral at its clamp.
     - A model run at every corner that ramps the front-end gain to 0.85 and to 1.15 after
       the freeze and counts PRBS31 in mission mode.
     - Yes: model bench (drift_errors, drift_bits) and logic bench
       (mission_gain_drift_to_0p85, mission_gain_drift_to_1p15,
       mission_blind_detector_flags_loss_of_lock)
   * - DR18
     - The lock window became 32 words but kept its floor of 64 nonzero votes, which a true
       lock at dlev 50 on the tt parameters reaches in under half its windows.
     - cdr_lock, and the replay that hands codes to the transistor lane
     - A floor of 16 derived for the 32-word window at the least eye (doc/logic.md, Vote
       floor).
     - The crossed-corner replay at ff, 85 C, 0.665 V locks, and the blind and
       reversed-interpolator cases still never lock.
     - Yes: logic bench (errors_held_low_never_lock, reversed_interpolator_never_locks and
       reversed_interpolator_never_locks_from_16_starts) and the crossed-corner run
       (doc/crossed_corners.md)
   * - DR19
     - The lock probe sits a fixed 5 codes above the error path's zero, and at a 50 mVppd eye
       with the error path at 0.6 of the data path most ones fall under it.
     - cdr_lock on a lane near its eye limit
     - The probe takes two levels set from the adapted dlev, halfway up to it and half again
       above it, and counts the ones outside them.
     - A logic-bench case at a 50 mVppd data-latch eye that must lock, and the
       reversed-interpolator cases that must not.
     - Yes: logic bench (eye_50mv_locks, reversed_interpolator_never_locks,
       reversed_interpolator_never_locks_from_16_starts)
   * - DR20
     - A nominal data DEMUX ramped slowly up and down at tt flips 5.7 mV apart, through
       kickback at the samplers' shared input node and at the retiming latch, and with
       mismatch the band reaches 13.9 mV, which sets seed 1017's residual.
     - offset_residual at tt
     - Neutralise the reading pairs' gate-drain coupling or isolate the samplers, then search
       each trim from both histories and take the mean.
     - The offset bench prints the widest band at each corner; offset_residual at every
       corner.
     - Partly: the hysteresis bench (``make hysteresis``) and the offset bench's band
       figures are built. Neutralising dummies, alone and with unit clock devices, cut the
       nominal band at trim 32 to 0 mV but were not landed, because on their new draws
       offset_residual missed at tt and ss_hot (doc/failures.md, Offset bench, attempts 4 and
       5). offset_residual stays in signoff/pending
   * - DR21
     - At trim code 56 the band grows to 11 to 12 mV, because the latch runs with about
       0.6 mA of differential current at its outputs.
     - offset_residual for latches with a large raw offset
     - A trim on the input side, or a latch that keeps its band at the ends of the range.
     - The offset bench prints the band at the least and greatest trim codes used.
     - Partly: the offset bench prints band_least_code_mv and band_greatest_code_mv, and the
       hysteresis bench gives 9.6 to 18.4 mV at trims 8 and 56 without mismatch; the trim is
       unchanged
   * - DR22
     - The latch clock buffer's input pair is one device a side, and the half-rate spacing
       moves 0.19 ps a mV of its offset, so seed 1011 misses 62.5 +-1 ps.
     - Timing margin of one half-rate phase; the bench's spacing check
     - Build the pair from unit devices, or add a duty-cycle trim.
     - ``make worst-seed`` passes its spacing check.
     - No: a pair of sixteen unit devices a side was built and not landed. ``make
       worst-seed`` stopped in the logic's offset calibration for seed 1011 on its new draws,
       so its spacing check did not run (doc/failures.md, Clock path)
   * - DR23
     - At ss, 85 C, 0.665 V with the passives 15% low the clock-path tails sit 22 to 24 mV
       below saturation.
     - Interpolator weights and clock swing follow the supply under the step load
     - A bias line of its own for the clock path, from a replica with wider tail units.
     - The op bench's tail headroom at that crossed corner.
     - No: a bias line of its own met the crossed corner (tails 60.4 and 30.9 mV into
       saturation, commit a208d88) but was not landed, because the cosim bench's detector then
       counted no vote at either code (doc/failures.md, Clock path). crossed-tail-headroom
       stays in signoff/pending
   * - DR24
     - An ngspice deck that matched an earlier run was given that run's log and waveforms,
       so a bench's figure could come from another bench's run.
     - Sign-off rules broken; a fault on an unkeyed file served the clean result
     - No cache. The CTLE responses come from one .ac sweep and an FFTW transform, checked at
       the chosen code against a transient pulse; the lane decks drive 184 bits; the cosim
       bench runs one deck; the offset draws settle for shorter times; the driver legs are B
       sources; the walk takes 6 ps off the fast corner; no deck runs ngspice's transient
       operating point; the flow fault stops after the floorplan.
     - .ci/run prints each bench's CPU time, clean runs and fault reruns apart, and the total,
       with the flow included, at most 190 CPU minutes.
     - Cache gone: yes. Budget: not met, 246.2 CPU minutes in the clean-clone run of commit 8af8342 (277.0 in that of b7d410c) (doc/datasheet.md, Sign-off run), listed in signoff/pending
   * - DR25
     - ngspice lowercases the d_cosim sim_args path, so in a clone under a folder with capitals
       the cosim bench cannot open the compiled logic.
     - The first sign-off run of a newcomer fails
     - The compiled wrapper is copied into the run folder and named by its bare name, and an
       ngspice log line "Unable to open input file" fails the run.
     - A unit test that runs a small d_cosim deck from a folder with capitals.
     - Yes: tests/test_cosim.cpp (a run from build/tests/CosimCaps, and a missing wrapper that
       must fail), and the clean-clone sign-off run under a folder with capitals
   * - DR26
     - No circuit fault reaches a row of the model, because the interpolator fault was aimed at
       pi_monotonic.
     - The model could ignore a circuit change unseen
     - A circuit slip whose fault fails a model row, aimed at the model bench: the fe_trim
       DAC with its output pair crossed at its instance. The model's fe_trim table is a line
       through the data-latch input measured at five codes, so it takes the reversed slope,
       and the calibration runs fe_trim to an end code and raises cal_fail.
     - The faults group of the sign-off run.
     - Yes: fault fe_trim_crossed (cdr_lock). The model bench on commit 3f61b41 with the
       patch left all 128 runs unlocked at each of the four corners, at the 8000-word
       time-out (model on block parameters from the schematic)
   * - Also noted
     - cal_fail was raised for the latch trims only, so a fe_trim or error-path zero at the end
       of its range ended in an unflagged lock time-out.
     - An uncalibrated lane with no flag
     - cal_fail is also raised when fe_trim or the error path's zero ends at a bound while the
       latch still decides toward it.
     - A logic-bench case with the error path's zero beyond code 63.
     - Yes: logic bench (error_path_zero_beyond_63_raises_cal_fail)
   * - Also noted
     - The deserialiser changes data and err on the clk_2g fall and the logic captures on the
       rise, and the logic's timing was never checked against what the transistors do.
     - Setup or hold of the 2 GHz capture unseen
     - The lane_load bench prints the least and greatest delay from the clk_2g fall to every
       data and err bit at every corner, and the flow's SDC takes the worst as input delays.
     - lane_load at every corner; the flow bench's slack rows.
     - Yes: lane_load bench (clk_to_data_min_ps, clk_to_data_max_ps) and flow bench

Review of the repaired logic and the flow
-----------------------------------------

The tree after the logic repairs and the flow was read in two passes side by side, the training
logic with its bench and the flow with its constraints, and its clean-clone sign-off run was read
with the circuits' failure notes. The logic cases were worked on runs of the Verilated logic, on
the repaired RTL and on the RTL before the repairs, and the flow pass read sources and the flow's
reports. DR27 to DR31 concern the training logic, and their runs are in doc/failures.md
(Loss-of-lock repairs of the logic).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Test exists
   * - DR27
     - Two repairs have no failing case. On the RTL with dlev frozen in mission mode,
       mission_gain_drift_to_1p15 passes, and with the vote floor back at 64 every lock case
       passes and only the two drift cases fail, through the starvation check.
     - DR17's rise half and DR18 can come back unseen
     - A case that counts the windows after lock at tt against the floor that acquisition
       uses, and a case that steps the front-end gain to 1.3 at the freeze.
     - Both cases fail on a copy of the tree with the floor at 64 or with dlev frozen in
       mission mode, applied as a patch by a test.
     - Yes: logic bench (lock_windows_clear_vote_floor, mission_gain_step_to_1p30) and
       tests/logic_faults_test.sh in ``make check`` with tests/faults/vote_floor_64.patch
       (54 of 250 windows starved) and tests/faults/dlev_frozen_in_mission.patch (LOCK_LOSS
       raised)
   * - DR28
     - With the front-end gain at 0 for 2,000 words in mission mode, dlev walks to the error
       path's zero, noise gives plenty of random votes, LOCK_LOSS reads 0 with lock still
       reported, and nothing re-acquires.
     - Lock reported on a dead input; a real loss needs the host to restart
     - A window also starves when the adapted dlev lies within 2 codes of the error path's
       zero. A loss in mission mode returns to step 2 with the trims and CTLE code held, dlev
       and the phase go on from where they stand, lock leads back to mission mode, and
       LOCK_LOSS[11:4] counts the re-acquisitions.
     - A logic-bench case with the gain at 0 for 2,000 words in mission mode at +200 and
       -200 ppm, which must flag the loss during the outage, re-acquire and end with PRBS31
       error-free.
     - Yes: logic bench (mission_outage_2000_words_reacquires_plus_200ppm and
       _minus_200ppm). Both failed on the RTL of commit 4a36a92 with LOCK_LOSS at 0000
   * - DR29
     - After lock, a blinded detector in the PRBS step raises LOCK_LOSS, the step times out,
       and the flag reads 0 two words later, because it was cleared whenever watch_enable
       fell.
     - The host loses the cause of a failed training
     - LOCK_LOSS is cleared by a start alone; watch_enable only gates its setting.
     - A logic-bench case that reads LOCK_LOSS after the PRBS step has timed out.
     - Yes: logic bench (prbs_timeout_keeps_loss_of_lock). It read 0000 on the RTL of commit
       4a36a92 and reads 8001 now
   * - DR30
     - A first start long after reset leaves LOCK_WORDS and WORD_COUNT counting from reset,
       so a start 9,000 words late reads 8191 for both.
     - A host that starts late reads a meaningless lock time
     - Every start clears the lock-time counter. The benches start at reset, so cdr_lock is
       unchanged.
     - The late-start case checks LOCK_WORDS and WORD_COUNT against the words counted from
       its start.
     - Yes: logic bench (start_5000_words_after_reset_locks). LOCK_WORDS read 6162 against
       1165 on the RTL of commit 4a36a92 and reads 1161 now. cdr_lock read 1287 to 1642
       words at the four corners before and after (model bench)
   * - DR31
     - The floor of 16 was derived at the least eye, but a large clean eye whose ones bunch at
       a few levels gives fewer votes, and the model bench's windows after lock fell under 16
       at every corner, down to 5 at ff_cold.
     - A false starvation or a lost lock on a clean channel
     - The model bench prints the least and 1st-percentile vote counts of the windows after
       lock, and the floor is set below the least of every corner, at 3, with the derivation
       corrected (doc/logic.md, Vote floor).
     - The model bench at every corner (vote_window_least, vote_window_p1).
     - Yes: model bench, commit f2224f8, at tt, ss_hot, ss_cold and ff_cold (model on block
       parameters from the schematic)
   * - DR32
     - The cosim vote row rested on one to eight votes: at codes 48 and 54 about the trained
       51 the logic counted +3 from 7 nonzero pairs and -1 from 1, and no vote when the
       trained dlev moved one code.
     - A real circuit repair blocked by a row too thin to tell a fault from noise
     - The two codes and the words counted at each are placed where the model gives at least
       16 nonzero pairs at every word boundary, and dlev at each code splits the lane's own
       ones by its error latches' own decisions in a short deck of its own. The bench leaves
       CI for make cosim.
     - cosim_vote_pairs beside cosim_vote_signs, judged by signoff in the study configuration.
     - Yes, not met: make cosim on commit 5f8798a (dlev from the analog median) gave 22 pairs
       at code 46 and 5 at code 56 (signs equal to the model's, 0 errors in 160 bits at each),
       so cosim_vote_pairs read 5. On commit 53c8084 (dlev from the latches' decisions) the
       bench aligned its words a PRBS7 period late and gave no value; its word record, read
       afterwards, holds 14 pairs at code 48 and 8 at code 56, with 0 errors in 128 bits at
       each and the signs equal to the model's (schematic, RTL and model)
   * - DR33
     - With both corners in one session, clk_word's network delay in a fast-corner hold path
       is 514 ps, near its slow value, against 68 ps for clk_2g. The crossing multicycles give
       every clk_2g-to-clk_word path 1000 ps of setup and hold by a rule of the RTL that
       nothing checks, and the only DRC counted is the router's.
     - flow_setup_fast and flow_hold_fast are not fast-corner figures for the crossings, and a
       later RTL change inside the multicycles' scope goes untimed
     - The routed design is timed at each corner in an OpenROAD session of its own, and the
       fast rows come from the fast one. The multicycles are scoped to the word registers, the
       register file's copies and the word reset's release, and the logic testbench asserts
       that these change only at the divider's wrap. The kit's KLayout DRC deck on the routed
       GDS, counted in flow_violations. clk_2g has an input transition. A derate on objects
       below the global one stops the flow bench.
     - flow_setup_fast and flow_hold_fast from the fast session, flow_violations with the
       KLayout count, the crossing check of the logic testbench, tests/test_flow.cpp.
     - Partly. Yes: the fast rows from the fast session (0.1265 and 0.0182 ns against 0.1247
       and 0.0174 in the two-corner session, flow bench in the clean-clone run of commit
       79e7055), clk_word at 0.530 ns (slow) and 0.279 ns (fast), the crossing check in the
       logic testbench (make check, and a copy that breaks the rule fails it), the derate
       and report readers in tests/test_flow.cpp. No: the KLayout count, because the
       platform's ASAP7 deck did not finish on the layout (doc/failures.md, Logic flow)
   * - DR34
     - The clean-clone run of commit 08cbca0 took 69 minutes on 8 cores with 314.2 CPU minutes
       of bench runs, and held to two cores it had finished 27 of its 35 clean command runs at
       120 minutes, with the flow at clock-tree synthesis and the cosim bench and the fault
       reruns not started.
     - A session on a two-core machine cannot land
     - model_agreement is read from the step-load lane at every corner, so the lane bench runs
       at tt alone. The cosim bench moves to a study configuration run by make cosim. Every
       block deck without draws takes the served cells with each DAC bit's identical units
       merged into one device, and the flow maps data-only registers onto plain flops.
     - A clean-clone run held to two cores inside 105 minutes, recorded in doc/datasheet.md
       (Sign-off run).
     - Yes: the clean-clone run of commit dc7e153 on a two-core machine ended in 72 min 22 s
       (doc/datasheet.md, Sign-off run)
   * - DR35
     - Single-device front-end pairs and tails left dies beyond the fe_trim reach, and an
       fe_trim end code raised cal_fail.
     - No training
     - Eight drawn units a side, and the latch trims take what fe_trim leaves.
     - offset_fe_beyond_reach, offset_fe_case_cal_fail
     - Yes: offset bench
