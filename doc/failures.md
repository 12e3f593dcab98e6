# Design failures

Each entry gives what failed, its cause and its fix. Entries are in the order they were met.

## Device tables

- **Peak-fT density quoted high.** A first single-point sweep put nmos_lvt J_pfT at 15 uA/fin at tt. The sweep had a 50 mV grid on a very flat fT peak. The table generator uses a 2.5 mV grid with a parabolic refinement and finds 12.4 uA/fin, which every density comment now uses.

## Channel

- **Loss figure not printed.** The first channel bench failed with "&loss_db[0]: no such variable". ngspice's echo cannot index a vector. The deck copies the value to a scalar before echoing it.
- **One-row AC sweep.** A single-frequency sweep came back with one row and the waveform reader rejected it. ngspice 45 returns one row for `ac lin 2`. Single points are swept as `ac lin 3` and the first row is used.
- **Dropped element passed silently.** A netlist line with a missing value only gave a wrong S21, because ngspice warns "is not a valid ... instance line, ignored" and goes on. Every ngspice runner in the project treats that warning as an error.

## Bias

- **Replica loop at 10 degrees of phase margin.** The first compensation put 0.5 pF at the amplifier output and 2 pF on vbn_cs, which gave two low-frequency poles inside the loop. The amplifier-output capacitor was removed, so the hold capacitor on the output sets the only dominant pole (at least 81 degrees at every corner).

## Front end

- **ctle bench ran every corner at typical.** The sign-off tool places its `.param` lines before the deck's, and ngspice keeps the last definition, so the deck's own `.param vdd=0.7` overrode the corner. Decks now set only `.param mmsig=0`.
- **False bias point in the ctle bench.** peaking_max came out at 3.4 dB because an unclamped servo on vbn_cs settled at a 2.94 V gate, a second solution where the model's current falls again. The bench now takes its bias from the real bias block.
- **Second CTLE stage gates at 0.475 V on a 0.645 V die.** A unit tail at Vds 0.2 V carries about 125 uA instead of the 100 uA defined at 0.1 V, so the load drops were larger than planned. The loads were cut to 110 ohm, which the gain margin allows.
- **Tail Vds 0.094 V at the bottom of a 7-bit run.** The first stage's low-side source followed its gate at code 7. The pair went from 320 to 384 fins and the code-7 degeneration resistor from 300 to 200 ohm.

## Latch and demultiplexer

- **Trim too weak.** A trim DAC of 63 units (m=1) moved the latch threshold only +-43 to 47 mV at ff_cold, because at the sampling moment the reading pair carries about 600 uA and saturates. Each trim is now m=2 (+-85 mV at code 8 and 56 at ff_cold), which draws about 0.79 mA against the 0.4 mA budgeted.
- **Retiming latches lost headroom to the trim current.** The trim's common-mode current pulled the sampling-latch outputs down, leaving the next latch's reading-pair source at 0.127 V at ss_cold with m=1. A PMOS mirror in the demux returns half of each trim's current into each output, which restored 0.175 V.
- **Retiming race with a soft clock.** With equal clock devices and clocks up to 0.36 Vppd at ss_hot, inputs above 100 mV leaked through a latch in hold and L2 and L5 made errors, because the off clock device of a sine clock still conducts. The hold device is now wider than the track device (20 to 12 fins a unit), at the cost of 3 mV of hysteresis and a sampling instant 17.5 ps ahead of the crossing.
- **Bit order reversed against the port rule.** The path named even (L1, L2) carried the later bit of each output cycle. The paths were renamed so that L3, which samples first, is the even sampler, and data[0] is the earliest bit.

## Clock path

- **Interpolator codes bunched near the axes.** INL was 11 degrees at tt, with steps from 0.8 to 4.6 ps, because the input clock buffers drove the interpolating pairs into hard switching and the summed edges were too square. The input buffers are now low-gain stages (load=1, fins=8, k=6), and the interpolator output carries no shaping capacitor, which brought INL to 2.4 degrees at tt.
- **Latch clock too small at ss_hot.** With the demux clock buffer's pair near J_pfT its gain was about 1 and the latch clock only 0.26 Vppd, because gain is about 0.15 V times gm/ID. The pair moved to 0.25 J_pfT (fins=32) and the output capacitor was removed, giving 0.43 Vppd.
- **Clock path on its own tail line, and pairs from units (built, not landed).** We built the input pairs of every clock buffer from sixteen unit devices a side (DR22) and gave the input buffers and the interpolator tails their own bias line vbn_ck from a replica with a 32-fin tail unit (new cell clock_bias), with the interpolator pairs at 256 fins and the input buffers at 16 fins a unit, near J_pfT/2 (DR23). At the crossed corner ss, 85 C, 0.665 V with the passives 15% low the op bench then put the clock-buffer tails 60.4 mV and the interpolator tails 30.9 mV into saturation, against 23.8 and 22.2 mV below it before, and every tail held at the four sign-off corners (commit a208d88, schematic). The pi bench stayed monotonic with 0 slips, but its INL rose from 2.11 to 6.10 degrees at tt and from 4.38 to 8.70 at ff_cold, because the larger pairs square the summed drive. The lane at tt and ff_cold and the step-load lane at ss_hot made no error. Three findings kept it out:
  - The cosim bench at tt (commit f5f4cc6) trained code 50 and dlev 44, and the logic's detector counted no vote at codes 47 and 53, against +3 and -6 from the model, so cosim_vote_signs missed (2 codes). That row rests on a few votes at dlev one code under the trained level.
  - The unit devices take draws of their own, so every offset seed became another draw. offset_residual read 5.72 mV at tt, 13.60 at ss_hot (seed 1015's do, flips at -9.10 and -18.10 mV), 5.87 at ss_cold and 7.50 at ff_cold (offset bench, commit f5f4cc6, schematic), against 10.33, 7.03, 9.61 and 8.95 on the present draws.
  - `make worst-seed` stopped in the logic's offset calibration for seed 1011 on its new draws, with fe_trim at the end of its range, so the spacing check of DR22 never ran. A walk of that seed's clock-buffer draws alone still gave a worst crossing gap of 1.04 ps over the 64 codes.
  The tree keeps the clock path as before, and crossed-tail-headroom stays in signoff/pending. The next try should keep the interpolator's drive as it was while the tails move to their own line, and give the cosim bench more votes to judge.

## CMOS back end

- **Word register race.** With clk_2g from a ripple divider, and then from a ring clocked on the ck8 fall, the clk_2g edge came 8 ps before the shift-register update at ss_hot and every word was wrong, because clk_2g trailed ck8 by several cell delays that stretch at slow corners. The ring now runs on the ck8 rise and clk_2g is taken after the ring inverter.
- **Operating point failed at ff_cold.** The clock converter's threshold sat 1.5 mV from zero, so at the balanced start its output was mid-rail on 19 clock pins and gmin and source stepping failed. The output mirror device is one fin short (10 to 9), which holds the output low at the start.
- **Words read on the wrong edge.** The lane bench first read the words on the clk_2g fall, which is when the deserialiser updates them. It now reads them on the rise, 164 ps or more after the last change.

## Lane bench

- **Pulse search read a step, not a pulse.** The first pulse decks held the driver at its common mode before the bit, so the zeros after the single one formed a step and every code's pulse eye came out near -1 V. The driver now idles at a zero for the operating point, so the coupling capacitors hold the zeros' level and the response over the resting level is twice the cursor.
- **Operating point of the whole lane took minutes.** With the default sparse solver the lane's operating point needed gmin stepping and then a transient operating point, over three minutes before the first time step. The lane decks use KLU and 1 pS node shunts, which reach the operating point by dynamic gmin stepping in about 20 s.
- **Transient aborted with a collapsed time step.** Whole-lane runs stopped with "Timestep too small" at the package node, at 2.78 ns in one run and 3.78 ns in another, each time on a kit flip-flop edge in the clock divider. Newton's method did not converge within ngspice's default 10 iterations a time step on those edges, and each failure cut the step until it vanished. We first damped the package inductance (10 ohm across it) and took the unused 4 GHz output straight from its toggle flop, which moved the failure but did not remove it. Raising the iteration limit a step to 100 (itl4) and tightening the tolerances only moved it again, as did the sparse solver. Some internal nodes of the kit flip-flop netlists carry no capacitance, and Newton's method chattered on them. 0.01 fF on every node (ngspice's cshunt) removed the failure, and the lane deck now carries it. The search decks, which hold no flip-flops, run without it, because with it one CTLE code's pulse run stalled for over ten minutes.

- **Lane deck fails away from tt (fixed, see Lane deck at the corners).** In the clean-clone CI run the lane deck, which passes at tt, failed at the other corners that signoff runs for the model agreement row: the operating point failed at ss_hot and ss_cold ("Transient op failed, timestep too small", with singular-matrix warnings in the error demux), and at ff_cold the time step collapsed at 1.65 ns as before. The node shunts and iteration limit are not enough there. This must be fixed before the step-load bench runs at every corner.

## Measurements

- **Mean over a window ending on a step read double.** `integral()` stopped before a sample lying exactly at the window's end, so when that end was a step (two samples at one time) a 10 mA window read 20 mA. The sum now takes samples up to and including the end, and two test cases hold it.

## Model

- **CTLE code never reached the logic.** The first model runs trained every phase at CTLE code 4, the register's reset value, while the program printed the sweep's code 6. The CTLE write went out on the first cycle after rst_n rose, when the reset synchroniser still held the register file in reset, and the write was dropped without a sign. The model now waits four cycles after reset before its first write and reads the CTLE register back, stopping the run when the value differs.

## Operating-point bench

- **Lane transient lost its time step at the first driver edge.** With CTLE code 7 and dlev 63 set together, the whole-lane deck stopped at 123.5 ps at tt with "Timestep too small" at the package node, while either code alone ran. The same deck cost about 50 CPU seconds a nanosecond, most of it in the kit flip-flops. The op deck drops the dividers and deserialisers, which hold none of its devices, and hangs on the converter outputs the flip-flop pin capacitance that they carried (the kit's Liberty values at its fast corner). It then runs at about 7 CPU seconds a nanosecond without a time-step failure at any corner.
- **Operating point failed at ff_cold without the back end.** Gmin and source stepping both failed inside the transient, with singular-matrix warnings at the interpolator output. A plain .op of the same circuit with itl1=500 and gminsteps=50 converged by source stepping, so the bench runs that .op first and gives its node voltages to the transient as nodesets.
- **Holding pairs above the density ceiling at ff_cold (fixed, see Latch pair density).** All ten holding pairs run at 0.68 to 0.70 of J_pfT at their worst phase against 0.65, with the reading pairs at 0.45 to 0.52. The hold clock device is 20 fins a unit against 12 for the track device, so in its own half period the holding pair carries about 5/3 of the reading pair's current over only 36/32 of its fins.
- **Closed DAC switches below saturation (accepted).** The headroom figure now counts the DAC units under the switches, and the switches are printed apart. At every corner the closed steering switches of the latch trims fall 140 to 190 mV below saturation when their latch output is at its low level near the clock peak (0.26 V at tt). Their gates are CMOS lines at vdd, so a closed switch has a Vdsat near 0.2 V while its source sits only about 0.05 V under that output. The DAC unit under each switch stays saturated, by 56 mV at least (ss_cold).
- **CTLE tail rules named single devices (fixed).** Once each CTLE tail side became eight units (Ntp0 to Ntp7 and Ntn0 to Ntn7), the op bench stopped before its first figure, because its role rules still named N3 and N4 of ctle_stage and the bench refuses a rule that matches no device. The rules now take every numbered Ntp and Ntn unit, and the op bench at tt gave the same densities as before (0.4082 and 0.5651, schematic).

## Crossed corners

- **CTLE peaking short with slow devices and fast passives.** Run outside CI at ss, 85 C and 0.665 V with resistors and capacitors 15% low (tools/crossed_corners.sh, ctle bench), the top code peaked 9.63 dB against at least 10, and the front end's gain at 8 GHz fell to 1.18. The degeneration zero moves up with the passives while the slow devices keep their gm low. The largest degeneration capacitor went from 400 fF to 600 fF a side, which gives 10.58 dB there and raises the top code's peaking at every locked corner (13.38 dB at ss_hot, 14.92 dB at ss_cold).
- **Tails below saturation with slow devices and fast passives (open).** At ss, 85 C and 0.665 V with resistors 15% low, the op bench put the sixteen interpolator tails 19.9 to 22.3 mV below saturation and the input clock-buffer tails 23.8 mV below, against 6.9 mV above at ss_hot. The replica raises every tail current by 15% to hold its 0.15 V drop on the lower resistors, and slow devices need a larger Vdsat for it, while the tail's drain stays where the pair above it puts it. Attempt 1: the bias unit went from 16 to 32 fins, the replica's unit tail with it, so every tail carries the same current at half the density. The kit model at ss and 85 C gives a Vdsat of 0.163 V for 127 uA on 16 fins and 0.132 V on 32. The least Vds - Vdsat is now 12.8 mV at that corner, and 83.1, 36.4, 38.7 and 108.2 mV at tt, ss_hot, ss_cold and ff_cold. vbn_cs fell from 0.36 V to 0.31 V at tt. The larger tails add drain capacitance at the CTLE sources, which took the front-end gain at 8 GHz from 2.38 to 2.31 at ss_hot and the top code's peaking from 13.38 to 13.36 dB. The 32-fin unit did not land, because it slowed the ff_cold lane transient at least sevenfold (entry below), and the tails stay 16 fins a unit.
- **No operating point with fast devices at 85 C and 0.665 V (fixed in the ngspice runners).** The op bench's .op failed at both fast-hot corners, and ngspice's transient fallback then ended in a collapsed time step in the channel model with every node NaN. We cut the deck apart at ff_hot_low. The lane without the latch clock buffers converged, and so did it with the data clock buffer at k=6, or at k=16 with its output common mode from vcm_cml instead of vck_cm, while the buffer as built failed. No single node was at fault, and the singular-matrix warnings named a different node in every variant. A DC sweep of temperature from -5 C to 85 C at 0.665 V followed one smooth solution (vbn_cs from 0.350 to 0.336 V, 16-fin tails), and its last point given as nodesets let the .op converge without stepping, so the solver's start was at fault and not the circuit. Once the op bench had its figures, the pi and lane decks failed the same way at ff_hot_low, and with the 32-fin tails the op bench's .op also failed at ss, -5 C and 0.735 V. Every deck run through lane::run_ngspice or its batch runner, whose operating point fails and which sets no nodesets of its own, now runs once more from the last point of a temperature walk that starts at 25 C, -5 C or 85 C, whichever converges first. The op bench's .op at ff_hot_low and the pi bench's skewed walk were walked from -5 C, the pi code walk from 25 C. The threshold tables, which drive ngspice through its shared library, do not have this.
- **Reading-pair density below 0.35 with fast devices at 85 C and 0.665 V (open).** The op bench puts the reading pairs at 0.3497 of J_pfT at ff_hot_low and 0.334 with resistors 15% high, against a J_pfT of 13.79 uA/fin from a new ff_hot_low table (14.22 at ff_cold). The clock common-mode replica sets the latch current through resistors while J_pfT follows the devices, so fast devices with high resistors sit lowest. Fewer reading fins would lift every corner, but the holding pair is at 0.636 at ff_cold against 0.65 and the trim range at ff_cold is already short, so the latch needs a change of its own.
- **Divider slip counted at a window edge (fixed).** The pi bench at ff, 85 C, 0.665 V and resistors 15% high counted one clk_2g edge missing in its last count window, while clk_2g rose every 0.494 to 0.531 ns through the whole walk. The window opened 2 ps before a clk_2g edge passed mid-level, and the counter armed itself from the window's first sample, so that edge counted in neither window. Edges are now found over the whole waveform and kept by time in [start, stop), and the same corner gives 0 slips. tt, ss_hot and ff_cold give 0 as before.
- **PRBS7 errors with slow devices at 85 C and fast passives (fixed, see Deserialiser at ss_hot).** The lane bench made 27 errors in 127 bits with an open eye (67.1 mVppd, 0.88 UI), the count seen at ss_hot. We took it to be the deserialiser fault under Clock divider at ss_hot, without checking it at the flip-flop. With the latch shift register the lane makes no error there (0 of 127, 69.8 mVppd).
- **Training on the model did not lock at ff_hot_low (open).** The lane bench stopped before its transistor run because the logic, trained on the model with the parameters measured at ff_hot_low on the lane's repeated PRBS7 at 0 ppm, never left its lock step. The interpolator code held at 51 to 53, but the lock windows held 0 to 45 nonzero Mueller-Muller votes against the 64 the lock detector asks for (101 at ss_cold_high). Start offsets from 110 to 150 ps made no difference, and the model bench's own training (PRBS31, +200 ppm, jitter) locked in 994 words on the same parameters.
- **Latency and threshold decks without an operating point at ff, -5 C and resistors 15% high (fixed).** The lane bench's latency deck, which carries the back end's kit flip-flops, failed its operating point by every stepping method at ff_cold_slow_passives, with the 16-fin units as well, and the temperature walks from 25 C and 85 C failed at their first points. With 1 nS node shunts it still failed, and with 10 nS dynamic gmin stepping reached the point at -5 C. The deck with its own 100 pS shunts then ran its transient from that point as nodesets, so the runners try this after the walks. The bench then stopped at the threshold tables' deck with "Transient op failed, timestep too small". That deck drives ngspice through its shared library, outside the runners. Once it held its latch outputs while its point is solved and gained a start with 1 nS shunts (Offset bench), the lane bench ran through at this corner with no error.
- **Skewed interpolator walk without an operating point at ff, -5 C, 0.735 V and slow passives (mended in the deck).** With the deserialisers' 32 latch clock pins standing in on ck8, the pi bench's skewed walk failed its operating point at ff_cold_slow_passives by gmin and source stepping, the temperature walks and the 10 nS start, so no slip count existed there (tools/crossed_corners.sh, pi). The code walk of the same run was monotonic (6.43 degrees of INL), and the four locked corners run the same deck. The ck8 converter was at fault and not the divider. Without the divider the deck failed the same way. With the divider's latch outputs held, the point was found with the converter's first inverter at 0.349 V in and 0.410 V out on a 0.735 V supply, and ck8 at 30 mV, so at the balanced clock start the converter's built-in offset leaves its inverters near mid-rail and at high gain at this corner. Holding ck8 alone at 0 V reached the point there too, but at tt it moved the solve from dynamic gmin stepping to source stepping, and the ring then started one ck8 rise earlier. The slip deck now holds ck8 low and the whole divider in the state that the locked corners reach unheld (ck4 high, clk_2g low, both ring slaves high) while the operating point is solved, and releases the holds at the first time step. Dynamic gmin stepping then converges at ff_cold_slow_passives, and the walk gives 0 slips, monotonic with 64 codes and 6.43 degrees of INL (tools/crossed_corners.sh, pi bench, commit 53a6150, schematic). The pi bench at all four locked corners on commits d48046e and 53a6150 printed the same walk, linearity and slip lines, and ck8, ck4 and clk_2g agreed within 16 uV after the first 0.3 ns, at the same 3034 time points. Only bench_cpu_s moved, with the machine's load (132.9 and 152.3 s at tt, 191.3 and 211.8 s at ff_cold, 168.8 and 169.6 s at ss_hot, 170.9 and 188.7 s at ss_cold). At ff_hot_low the skewed walk now reaches its point by dynamic gmin stepping without the temperature walk, and prints the figures of its earlier row (1.39 degrees of INL, 0 slips; tools/crossed_corners.sh, commit 53a6150). The two slip decks at tt, run side by side, took 46.5 CPU s unheld and 43.1 s held. ngspice drops a hold on a node the circuit lacks with a warning only, so the runners now fail a deck whose log carries that warning.
- **Lane deck slow at ff, 85 C, 0.665 V and slow passives (open).** With the latch shift register and the unit DACs the lane deck at ff_hot_low_slow_passives had run 26 CPU minutes, against about 10 elsewhere, when it was stopped. Where the time step shrinks was not looked at.
- **Lane transient at ff_cold slowed by the 32-fin unit (open).** After the bias unit went to 32 fins, the lane_load bench at ff_cold did not finish in its 40 minutes, while tt (460 CPU s for the lane bench) and ss_cold (547 s for lane_load) ran as before. The first 3 ns of the ff_cold lane deck took 168 CPU s with the 16-fin cells and did not finish in 1200 s with the 32-fin cells, both from the same operating-point method. Where the time step collapses is not known yet, and the 16-fin unit stays.

## Latch pair density

- **Holding pair above 0.65 of J_pfT at ff_cold.** The op bench put all ten holding pairs at 0.68 to 0.70 of J_pfT at ff_cold, because the wider hold clock device (20 fins a unit against 12) gives the holding pair about 5/3 of the reading pair's current over only 36/32 of its fins. The holding pair went from 36 to 40 fins a unit, which gives 0.635 at ff_cold and 0.505 at ss_hot. The reading pair, the least dense, is unchanged at 0.363 at ss_hot.

## Block parameter benches

- **Resting-clock latches at dlev 0.** The first response deck held the sampling latches' clocks at vck_cm and set dlev to 0. Its operating point failed after gmin and source stepping, as the whole error demultiplexer does in the same state. At code 0 the dlev DAC holds the error buffer about 145 mV off balance, and the error latches have no resting state near it. The response walk now runs the error buffer at dlev 32, close to balance, and the error buffer's table is still taken at dlev 0 in a deck without latches.
- **Buffer sweep stalled on the latch loads.** With the four sampling latches on the buffer outputs and a 20 mV step, the DC sweep stopped with "Timestep too small" at the package node and every later operating point failed, because a resting-clock latch flips inside the sweep. The latches draw no DC current at their inputs, so the sweep deck leaves them off.
- **Rest levels lost at ss_cold.** The code lines were swept in quarters of vdd, printed to four decimals. At 0.665 V the quarter rounded up to 166.3 mV, the last step passed vdd and was dropped, and codes with a line high had no level. The quarter is now rounded down, so the fourth step ends under 1 mV below vdd.
- **Time step above 5 ps collapsed at the package node.** Maximum steps of 7 and 10 ps in the response runs, and 8 ps in the latency deck, ended in "Timestep too small" at vpkg1. The walk runs at 5 ps and the latency deck at 4 ps.
- **Latency step on a sampling instant.** A first latency deck used a step up and a step down 4.5 clock periods apart. The step up crossed zero 0.5 ps after an even sampling instant and was taken by it, so the words held one sample more between the steps than the clock predicted. The deck now uses one step timed half a clock period from the even instants of code 0 and fails when the step lands within 10 ps of an instant.

## Lane logic

- **Word-rate logic on clk_2g had no chance of 500 ps at ss.** The first RTL ran every block on clk_2g with a word enable. A synthesis to the kit's RVT cells at the SS corner, timed with OpenSTA on ideal clocks and no wire load, gave paths of 1.9 ns from the word register through the vote count and the loop adders, against a 500 ps period, because the tools cannot tell that an enabled path has four cycles. The word-rate blocks now run on clk_word from registers of their own, the vote sums are registered, and the phase takes the previous word's integral, which left 330 ps of slack in the same check. The loop delay grew by about two words.
- **Synthesis merged the word clock with data.** Taking clk_word from the gearbox's beat counter, and then from a separate flop fed from beat, left synthesis free to merge the two, so the clock net drove the counter's own logic and timing saw a clock as data. clk_word now comes from its own two-bit divider.
- **Error-latch trims near their bounds (fixed).** With dlev held at DLEV_ZERO (code 32) during calibration, each error-latch trim also had to cancel the error buffer's own offset, and at tt 9 of 40 error latches over the offset bench's 20 seeds ended at or next to a bound of the working range. The error path's zero lies at dlev codes 19.7 to 47.0 over those seeds. Offset calibration now searches dlev against each error latch with its trim at 32, holds dlev at the rounded-up mean of the two through the latch trim searches, and dlev adapts from there. The step takes about 620 words against 470. A large offset on one error latch is now split between the pair by their shared zero, so the testbench's cal_fail case (one error latch 130 mV high) flags both error latches in CAL_RESULT, and the logic bench's case went from 100 to 150 mV, because at 100 mV the shared zero brings both latches inside their range.
- **dlev cannot reach a one above a high zero (open).** A first logic-bench case put the error path's zero near dlev code 48 (error buffer 65 mV high). Calibration found it and every trim landed within 1 LSB, but the lane never locked, because the codes above 48 reach about 60 mV and the level of a 1 there is about 73 mV, so dlev pinned at 63 and the detector went blind. The case now puts the zero near code 17. The offset bench gives the least reach from a seed's zero to code 63 as 48.6 mV at tt, so a lane whose zero sits as high as the worst seed's may not lock either. The worst-seed lane at ss_cold (seed 1011, zero at dlev 36.1) ended with dlev at 53, 44.0 mV short of code 63, and the seed of least reach at ss_cold (1006, 78.74 mV) has not run on the lane.
- **One error latch 100 mV off, with noise (open, a listed miss).** The logic bench case trim_end_raises_cal_fail put 100 mV on the even error latch and expected cal_fail. Once the error path's zero was searched, that offset became correctable, so the case now uses 150 mV, and a case of its own checks that 100 mV is absorbed. With the bench's 1 mV of noise the odd error trim ended at code 53 with 2.66 mV left against a 2.45 mV step, one code short of its flip, because the input lay 0.2 mV past the code boundary and the 64-decision count there is close to an even split. The run with noise stays in the logic bench as a listed miss, and the same case without noise passes (trim 54, 0.21 mV left).
- **Lock declared with the interpolator reversed.** With the interpolator's I clock inverted (the pi_polarity_swap fault), lock_detect declared lock after 1764 words in the model bench and only the PRBS31 rows failed. On the model with instants that fall with code (tests/cases/tt_reversed_pi.params), the loop does not run away. It settles on the detector's second zero crossing, with the data latches 13.6 ps after the bit edge against 46 ps in a true lock, tracks the frequency offset with a steady integral, and passes the windows as often as a true lock, at 1043 to 2982 words, with 20 to 37% of the bits wrong. A bound on the integral's drift, or on the phase travel against the integral, cannot reject this point, because both behave as in a true lock. Lock now also needs a probe of the eye after two passing windows, with dlev a few codes above the error path's zero (doc/logic.md, Lock probe). The model bench at tt on a copy of the lane with the fault applied then left all 128 runs unlocked (cdr_lock 8000 words, the time-out), with no PRBS31 bit checked, so the fault now names cdr_lock, the lock row that the plan meant it to move, in place of prbs31_errors, which reads 0 errors when no run locks.
- **Lock probe level against the least eye (mended in the trained-lane repairs below).** The probe drives dlev 5 codes (about 23 mV) above the error path's zero, and doc/logic.md compares that with the 25 mV a one clears in the specification's least eye of 50 mVppd. That eye is taken at the data-latch input, while dlev acts at the error-latch input, and the error buffer's gain is about 0.6 of the data buffer's in the lane bench (0.703 against 1.162 at ss_hot, 0.798 against 1.316 at tt). At the error latch an eye at the limit would then be about 30 mVppd, its ones would not clear the probe level, and the lane would not declare lock. The lane's eyes are 126 to 184 mVppd with the step load, so no run has shown it. The probe level should follow the error path's gain or the adapted dlev, for example a fraction of the trained dlev above the zero. The worst-seed lane at ss_cold (seed 1011) trained on the model with the probe 20.5 mV above the held code and dlev adapted 66.7 mV above it, on an eye far above the least one, so it does not test this.
- **Lock probe at 3 codes (attempt 1).** With the probe level 3 codes (about 14 mV) above the zero, a true lock gave 0 disagreements in every probe, but the reversed interpolator gave 1 to 98 of 256, because the transitions rise about 4 mV a ps and the false lock point dithers by 2 to 4 ps, and one run at +200 ppm locked at 2263 words. At 5 codes (about 23 mV, attempt 2) the reversed interpolator gave 38 to 107 over eight runs, and the limit of 8 holds.

## Block parameter benches at the corners

- **Latency deck at ff_cold.** After the lane decks moved to 100 pS node shunts and the latch holding pair widened, the latency deck at ff_cold stopped with "Timestep too small" at the package node, 0.16 ns after its data step, with a 4 ps maximum step. The same deck with 1 pS shunts failed the same way, and with a 3 ps maximum step it ran. The deck now runs at 3 ps at every corner, which costs about 20% more than 4 ps.
- **Cost of the 3 ps step.** At tt the three block decks then took 91.7 CPU seconds against 90.6 before the change, well under the 20% that the single ff_cold trial suggested.

## Interpolator bench

- **Code walk over its CPU budget.** The first walk of all 64 codes cost 134 CPU seconds at tt, and a skewed walk that carried the four deserialisers cost 125 s for its first 3 ns. The walk now leaves out the data converters, which load no clock. The skewed walk leaves out the demultiplexers, which load only the latch clock buffers, and stands in for the 32 deserialiser flip-flops by their clock pins (0.49 fF each, the charge of a 20 ps edge at tt). The bench then took 137 to 204 CPU seconds a corner on a busy machine.
- **Decision lead read from a sharp step.** A data step with 15 ps edges and 125 mV at the latch input put the data latches' decision only 4 to 6 ps ahead of the clock crossing, and the two latches read 2.4 ps apart because each saw one edge direction against the offset left at trim code 32. The lead depends on the slope at the latch input. The walk now feeds the data buffer an 8 GHz sine that gives the latch input about the amplitude and slope of the lane's eye, and each latch's lead is the mean of its rising and falling boundaries. That gives 8.0 ps at tt, 8.3 ps at ss_cold, 9.3 ps at ss_hot and 7.4 ps at ff_cold. The lane bench now takes the lead from this walk at its own corner; the offset bench's residual ramp still reads the latch input 17.5 ps ahead of the crossing.
- **Time step collapsed at ff_cold.** The walk stopped with "Timestep too small" at the package node at 2.78 ns, and at 7.31 ns once the die decap was added. The clock converter drove a bare ck8 net, whose edges were too fast for the solver, as the bare ck4 net once was in the divider. ck8 now carries the clock pins of the divider and deserialisers (19 of 0.49 fF), and the decks carry the decap block as the lane does.
- **Lead trials lost at ss_hot.** Latch kickback moves the data crossings at the latch input by up to 1.2 ps, so a search window of exactly 1 UI sometimes held no data edge. A trial now takes the last data edge up to 20 ps after its clock crossing, within 70 ps.
- **Ring divider skips ck8 edges at ss_hot (fixed, see Clock divider at ss_hot).** In the skewed walk at ss_hot, clk_2g rises four or five ck8 periods apart in every count window, with or without a code step. The ring flip-flops switch 81 to 85 ps after the ck8 rise and the twist inverter adds about 17 ps, so the first ring stage sees its input change about 100 ps into the 125 ps period and misses its setup time. pi_slips fails at ss_hot (6 edges) for this reason, and the lane's words would slip there too. The divider needs a shorter ring loop or a divider that does not run a two-gate loop at 8 GHz.

## Offset bench

- **Error latches out of reach with dlev at code 0.** The dlev DAC steers a constant total between the error buffer's outputs, so code 0 puts 145 mV on the error-latch inputs at tt without mismatch, and the error-latch input crosses zero near code 32 (codes 19.7 to 47.0 over the 20 seeds). With dlev at 0 during calibration, every error-latch trim ran to its bound and cal_fail was raised on every seed. The calibration now holds dlev at its zero code (register, reset 32), and dlev_mv stays counted from code 0.
- **Binary DAC weights are single devices (closed by the unit weights below).** Each binary weight of current_dac is one device, so with 12 mV sigma a device and no area scaling, a bit's current lay between 0.32 and 1.72 of its nominal value over the 20 seeds at tt. A trim's step across the 31 to 32 carry ranged from -31.7 to +80.5 mV against 3.7 mV nominal, and 69 of the 80 trim tables are not monotonic somewhere. A latch calibrated next to such a step keeps up to the step as residual (+10.4 mV at code 32 in seed 1007, +8.4 mV at code 31 in seed 1001). Each weight needs building from unit devices, as DR14 allows.
- **DAC current follows the bias replica's draw (reduced by the unit weights below).** vbn_dac ranged from 0.314 to 0.382 V over the 20 seeds against 0.355 V without mismatch, because the DAC units and their replica run at low overdrive and the replica amplifier's offset adds to the unit's own. Every DAC of a draw scales with it: the trims' mean step ranged from 0.9 to 8.2 mV a code, the least trim range over the seeds was 12.7 mV and the least dlev reach from the error path's zero to code 63 was 48.6 mV. Resistor degeneration in the DAC units and the replica would tie the current to the resistors, which carry no mismatch here.
- **Latch hysteresis (open).** On a slow pad ramp some sampling latches flip up and down at inputs up to 14.9 mV apart (seed 1015, de at +4 and -11 mV). The residual is taken midway between the two flips. With the unit DACs the widest gap is 12.2 mV at tt and 16.7 mV at ff_cold. Two runs at tt with slightly different tables put seed 1017's do at codes 38 and 37, its own offset 4.1 mV apart in the two tables, and left it at +3.97 and +10.24 mV, far more than one 3.9 mV code explains. A trim search that decides with alternating history need not find the flip midway between the ramp's two flips, and we suspect that is the cause, which has not been shown.
- **Operating point of mismatched decks.** With the CML-to-CMOS converters in the deck, about one seed in five failed its operating point, because a balanced retiming output can hold a converter at mid-rail. The offset deck leaves the converters out, and each draw starts from the node voltages of the nominal operating point (.nodeset), running once more from scratch if that start fails.
- **Code steps at large time steps.** Codes changed between transient stops ended in "Timestep too small" at a 6 or 8 ps maximum step, so the sessions run at 4 ps. With the unit DACs, 8 ps failed in the nominal session at tt ("trouble with node ibias") with bare steps and with 5 ps RC edges on every code and ramp line, and 6 ps failed too. 5 ps ran through seed 1007 at tt and gave its residuals within 0.1 mV of 4 ps, but cost no less CPU.
- **Offset bench over its CPU budget (open).** With 20 seeds the bench takes 476 to 498 CPU seconds at tt, 531 at ss_hot and 440 to 496 at ff_cold against about 300. The nominal session takes 26 to 33 s and each draw 16 to 30 s, about half in its two trim searches and half in the residual ramp. Larger time steps would halve it but fail on the code steps, as above.
- **Unit DAC weights (offset_residual, attempt 2).** Each binary weight of current_dac is now 2^b unit devices of m fins, each with its own draw, and the units of a bit share one source resistor with 0.15 V across it. The bias block's DAC replica copies four such units on the same degeneration, with its amplifier's pair and mirror split into single-fin devices, and the trim return's reference device sits on the same degeneration. In the offset run at tt (`signoff sim signoff/lane.toml offset --corner tt`, schematic), a bit's current lies between 0.76 and 1.22 of nominal over the 20 seeds, most of it the draw's common DAC scale (0.83 to 1.17, vbn_dac 0.472 to 0.556 V). Against its own DAC's mean unit, a bit deviates by 3.9 to 5.2% of a unit over the square root of its unit count. Steps across the 31/32 carry lie between -0.01 and +2.04 LSB (-14.7 to +17.1 before), the fe_trim step between 2.52 and 3.52 mV a code (1.84 to 4.41 before) and the dlev step between 3.84 and 5.33 mV (2.58 to 7.03 before). One of the 80 latch-trim tables steps down, by 0.04 mV (69 before), and none at ff_cold. All 80 residuals at tt were measured. They lie between -3.85 and +11.67 mV, and three exceed 6 mV: two error latches of the next entry and seed 1017's do at +10.24 mV (hysteresis entry above). The bench prints 11.67 mV at tt against at most 10. At ff_cold 78 residuals lie between -14.84 and +8.60 mV, the two beyond the 20 mV reach are error latches at a working-range bound, and the bench prints its floor of 20 mV. At ss_hot all 80 residuals lie between -7.85 and +7.49 mV, and the bench prints 7.85 mV, within the row.
- **Error latches at a working-range bound with dlev at code 32 (open).** With dlev held at its zero code during calibration, an error-latch trim must also cancel the error path's own offset, which reaches 50 to 70 mV at the error-latch input. In seed 1006 the error path sits 51.4 mV high at dlev 32 at tt (63.1 mV at ff_cold, its zero threshold at dlev 43.7 at tt), and ee ends at code 56 with cal_fail raised, leaving +11.67 mV at tt. At ff_cold the same ee lies beyond the 20 mV reach and eo ends at code 49 with +8.60 mV. In seed 1008 at tt ee ends inside its range at code 15 against -50.7 mV and keeps +7.90 mV, with 12.2 mV between its two flips. At ff_cold seed 1019's error latches both end at code 8 with cal_fail raised, against -69.5 mV (eo -14.84 mV, ee beyond the reach). At the dlev code of each draw's own error-path zero, every error latch of both runs would need less than its working range (worst raw offset 60.2 mV at tt, 60.5 mV at ff_cold). The logic's search of that code is the fix, and the bench already holds dlev at the code the logic returns while it ramps.
- **Residual read at the latch input depended on the read instant.** The bench read the latch input 17.5 ps ahead of the clock crossing that starts the hold, while the pi bench puts the decision 7.4 to 9.3 ps ahead. Near the crossing the input carries the latch's own kickback, and on the waveforms of seed 1007 at tt the residuals moved by up to 1.8 mV (do, +3.57 to +5.35 mV) as the read instant moved from 20 to 5 ps ahead. The flips on the ramp are now read as pad levels and taken to the latch input with the pad gain the nominal session measures at DC. The pad level changes 3 ps ahead of a crossing, after the decision of the latch that holds from it, so any read instant from 3 ps to half a period ahead gives the level that latch decided on. For seed 1007 at tt this gives +2.94 and +4.44 mV on the data latches against +2.93 and +4.60 mV read 8 ps ahead. A draw's own pad gain differs from the nominal one by its mismatch and scales its residual by the ratio, which we have not measured. The tables still read their inputs 17.5 ps ahead, where the reading's offset is common to each anchor and to the input it is matched with.
- **Operating point of seed 1006.** With the unit DACs the draw of seed 1006 at tt reached no operating point with the nominal start or from scratch (gmin and source stepping failed, with singular matrices at latch and DAC nodes), nor with cal on during the operating point. With the ten latch outputs held while the operating point is solved (.ic, released at the first time step), as in the lane deck, it converged with and without the nominal start. We first held every latch at a zero, as the lane deck does. That held each sampling latch's positive output 0.3 V low just as the bit currents are read, took the units of the bits steered there toward triode, and read bit 5 of the latch trims 3.9% low at ss_hot (1.5% at tt), so that 38 of 80 trim tables stepped down at the 31/32 carry in that run. The sampling latches are now held balanced at vdd - 0.15 V, where they decide, and bit 5 reads within 0.5% of 32 times bit 0 at ss_hot in the nominal session. The other latches still hold a zero. A third start with 1 nS node shunts stays behind the two others.
- **Latch clock phase hidden at t=0 (seed 1011 at ff_cold).** A draw looked for the first rising crossing of the latch clock in its first 50 ps. In seed 1011 at ff_cold the clock buffers' draw hid the crossing at t=0, and all three starts failed with "latch clock does not toggle". The crossing is now looked for over a whole clock period.
- **Ramp legs shorter than the reach at ss_hot (seed 1015).** The ramp steps by 1.5 mV at the path with the larger pad gain, and at ss_hot the error path's gain is half the data path's (0.147 against 0.303). A leg limited to 16 periods then turned after about 11 mV at the error-latch input, short of the 20 mV reach, and seed 1015's eo, which held 0 throughout, was reported beyond the reach. Its four legs also ran past the end of the transient in an earlier run. A leg's limit now follows from the reach and the step, the transient's end allows four such legs, and the same eo flips at +14.41 and +1.29 mV from the input at zero pad (-7.85 mV).
- **Error-latch tables extrapolated to the error path's zero (offset_residual, attempt 3).** Once the logic searched the error path's zero on dlev, a draw still measured its error-latch tables at dlev 32 and at a second level aimed from it, and the logic used them up to 18 codes away. In the offset run at tt (`signoff sim signoff/lane.toml offset --corner tt`, schematic) seed 1009 held dlev at 14 with both error-latch trims near code 32 and kept +12.33 and +13.19 mV, and the bench printed 13.19 mV. A draw's first level now nulls the error buffer's output at its operating point with this draw's dlev currents, as the first level nulls the data buffer with fe_trim, so the error latches are searched next to the code the logic will hold. The next run at tt printed 10.29 mV, set by seed 1017's do alone (flips at -7.29 and -13.29 mV, trim 37, hysteresis entry above), with the other 79 residuals within 5.62 mV. The run at ff_cold printed 8.93 mV. The row stays pending at tt after three attempts.
- **DAC units leave saturation while their latch holds (open).** The op bench counts the DAC units in its headroom figure. With 0.15 V of degeneration, the units of a latch trim whose output holds its low level fall below saturation by up to 37.2 mV at ff_cold and 71.8 mV at ss_hot (`signoff sim signoff/lane.toml op`, 190 of 378 units at some instant), where they kept at least 56 mV before. The pair densities stay within their rows (0.454 to 0.635 of J_pfT at ff_cold, 0.363 to 0.505 at ss_hot). A trim sets the threshold while its latch tracks near a balanced output, and whatever the current lost in the hold does to the next decision is inside the residuals above.
- **Offset bench CPU with the unit DACs (open).** The unit DACs add 342 devices to the offset deck and about double the cost of a time step (seed 1007 at tt took 23.0 CPU s against 12.8 s with single-device weights, on the same machine). Three changes shorten a draw. The ramp jumps 6 mV below the lowest flip the tables predict and then runs down, up and down, the second trim search covers 16 codes around the flip the nominal shape predicts, and the final codes go in at the stop after the last trial. With the ramp's reach raised to 20 mV, which lengthens the ramp of a latch that never flips, a draw at tt simulates 4.21 ns on average against 4.51 ns before. On a machine shared with other runs the bench took 417.6 to 573.5 CPU s at tt over three runs with the same figures, 367.6 to 553.6 s at ff_cold and 537.4 s at ss_hot, where the single-device DACs took 281.6 s at tt the same morning. That is 1.5 to 2 times the old cost, where the budget asks for about 0.6 of it. Two-unit devices in bits 4 and 5 would cut the DAC devices by a third and, by our estimate, raise the carry's sigma from the measured 0.44 LSB to about 0.7 LSB. We kept one instance a unit, as DR14 has them drawn.
- **Offset bench CPU by phase (settles shortened).** We read the CPU at every stop of the sessions in the offset run at tt (`signoff sim signoff/lane.toml offset --corner tt`, schematic, commit 22fcd84), which gave bench_cpu_s 637.0. The nominal session took 32.2 s and the 20 draws 604.5 s, 7.5 CPU s a simulated nanosecond over 80.5 ns. Of the draws' time, 1% went to the operating point and the bit currents, which were already read at the transient's first stop, 8% to the wait from cal on to the first trim search, 23% and 16% to the two trim searches, 8% to the release of cal and the zero-pad window, and 44% to the ramp with its closing period. Three time points in four were at the 4 ps maximum step (seed 1001 at ff_cold). A draw now starts its searches 100 ps after cal on instead of 200 ps, because without a gain step the latch inputs move only by the cal switch's charge, which was gone 50 ps later (seed 1001 at ff_cold). The zero-pad window follows one period after the release instead of two, and the transient ends 30 ps after the last ramp stop instead of a period later. The seeds, latches, searches, ramp step and legs are as before. The offset runs before (commit 22fcd84) and after (commit 0658058) gave:

| Figure | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| residual_mv | 10.293 | 10.329 | 8.929 | 8.947 |
| raw_mv | 93.00 | 92.38 | 103.91 | 103.93 |
| trim_range_mv | 85.53 | 85.53 | 70.18 | 70.18 |
| threshold_full_mv | 143.60 | 143.60 | 145.16 | 145.16 |
| simulated time of the draws | 80.5 ns | 73.8 ns | 81.2 ns | 74.3 ns |
| bench_cpu_s | 637.0 | 494.3 | 639.5 | 551.8 |

  The ranges come from the nominal session, whose timing did not change. At ff_cold 2 of 80 trims moved, no residual by more than 0.05 mV and no raw offset by more than 0.09 mV. At tt 4 of 80 trims moved by one or two codes (seeds 1010 and 1012), residuals of seeds 1008, 1009, 1010 and 1012 moved by 0.8 to 1.5 mV, and the worst raw offset (seed 1011's do) by 0.62 mV, while a draw's cal_data moved by 0.07 mV on average with no common sign. Two runs with slightly different tables are known to land a latch on another code (Latch hysteresis, above). The latch inputs read one period after the release lie within 0.13 mV on average of those read two periods after it (72 latches with unchanged codes at tt). bench_cpu_s fell by 22% at tt and 14% at ff_cold on a shared machine, where the CPU a simulated nanosecond also fell, from 7.5 to 6.3 s at tt, so the method accounts for about 8%. offset_residual stays pending at tt, set by seed 1017's do at trim 37 as before (flips at -7.33 and -13.33 mV).
- **Kickback band of the nominal latch (DR20, DR21).** The hysteresis bench ramps the pad with cal off, one step a clock period (0.8 mV at the data-latch input), down until both data samplers decide 0, up until both decide 1 and down again, at trim codes 32, 8 and 56 on the deck of the offset sessions (front end, both demultiplexers, bias and clock buffers, no mismatch). With the latch as it stands (`signoff sim signoff/lane.toml hysteresis --corner tt`, commit e83cde1, schematic) both samplers flip 4.80 mV apart at code 32 and 9.60 to 10.40 mV apart at codes 8 and 56. At ff_cold the bands are 4.80, 8.00 to 8.80 and 8.80 to 9.60 mV, at ss_cold 3.20, 6.40 to 7.20 and 7.20 to 8.00 mV, and at ss_hot 4.00, 12.80 to 13.60 and 17.60 to 18.40 mV, where fe_trim reaches 92.55 mV against flips near 109 mV at code 56 and the pad moves the input the remaining 16 to 36 mV. The offset bench on the latch as it stands prints band_widest_mv 13.90, 14.58, 12.69 and 18.57 mV at tt, ss_hot, ss_cold and ff_cold, and 3.48, 3.00, 3.00 and 7.43 mV at the least trim code used (21 or 22) and 3.48, 0.00, 0.00 and 3.71 mV at the greatest (40 to 45), with residual_mv 10.329, 7.026, 9.614 and 8.947 as before (`signoff sim signoff/lane.toml offset`, commit 3446f55 at tt and 1f30048 elsewhere, schematic). The review's deck of the data demultiplexer alone gave 5.66 mV at code 32. This deck adds the CTLE and the error path, and reads a band to one 0.8 mV step.
- **Bands at the end codes read through a compressed front end (fixed).** The first form of the hysteresis bench (commit 50adfdc) left fe_trim at 32 and moved the data-latch input to the flips from the pad alone, about 90 mV at codes 8 and 56. The front end is then far off balance, where its gain need not be the small-signal pad gain that takes a band to the latch input. It printed 13.60 to 14.40 mV at code 8 and 17.60 to 18.40 mV at code 56 at tt, against 9.60 to 10.40 mV at both once fe_trim brings the input there, and at ss_hot the up leg at code 56 ran to its limit without a flip and the bench stopped on a leg with one sample. fe_trim now brings the input near the flips, the pad moves a few mV about zero, and a leg that ends at its limit reads as a missing flip, which fails the bench.
- **Neutralising dummies on the reading pairs (offset_residual, attempt 4, not landed).** Every latch got a dummy device on each side, gate on one input and source and drain on the opposite output, so that it carries no current and its overlap capacitance cancels the reading device's gate-drain coupling. The hysteresis bench at tt (schematic) gave, with the first form of the bench (pad drive alone) for the sweep and the present form for the last three rows:

| Dummy fins a unit | Band at code 32 | Band at code 8 | Band at code 56 |
|---|---|---|---|
| none, pad drive | 4.80 | 13.60, 14.40 | 17.60, 18.40 |
| 8, pad drive | 1.60 | 4.80, 5.60 | 7.20 |
| 12, pad drive | 0.00 | 2.40 | 3.20, 4.00 |
| 14, pad drive | 0.00 | 0.80, 1.60 | 1.60, 2.40 |
| 16, pad drive | -0.80, one flip missing | 0.00 | 0.80, one flip missing |
| none | 4.80 | 9.60, 10.40 | 9.60, 10.40 |
| 14 | 0.00 | 0.80 | 0.80 |
| 14, at ss_hot | 0.00 (odd), one flip missing (even) | 0.80, 1.60 | 1.60, 2.40 |

  Bands are in mV at the latch input for the two data samplers, one figure where they agree, and a negative band means the latch flips down above the level where it flips up. With 24 mV added to the threshold of every track clock device, to test a latch whose track phase is weak, the pad-drive bands were 0.00 and 0.80 mV with 14 fins and 4.80, 9.60 to 10.40 and 11.20 to 12.00 mV without dummies. Each dummy takes a mismatch draw, so the 20 seeds draw every device anew, and the two offset runs at tt below use the same draws (the control has 1-fin dummies, which change nothing else). Both are `signoff sim signoff/lane.toml offset --corner tt`, schematic, on the tree of commit 5f34e25 and on a copy of it with 1-fin dummies:

| Figure at tt | 1-fin dummies | 14-fin dummies |
|---|---|---|
| mean and median band over the latches that flipped both ways | 4.39, 3.49 mV | -0.11, 0.00 mV |
| widest band | 20.90 mV (seed 1015 ee) | 21.86 mV (seed 1015 ee) |
| residuals beyond 5 mV | 14.49 and 15.31 mV | 5.16, 8.70 and 13.88 mV |
| latches with no flip within the 20 mV reach | 1 | 2 |
| residual_mv | 20 (the reach) | 20 (the reach) |

  The dummies take the band out of most latches, but a few draws keep wide bands whichever latch is used (seed 1002 de 9.0 mV in both, seed 1015 ee 20.9 and 21.9 mV). The row at tt is set by the latches beyond the reach, seed 1015 do in both runs and, with the dummies, seed 1017 ee. That latch flips 3.48 mV apart with 1-fin dummies, and with 14-fin dummies it decides in runs of three or four alike that alternate while its input is held at zero pad, so 14 fins over-neutralise some draws. 12 fins, which left a small positive band without mismatch, have not been run on the draws. At ss_hot the dummies gave residual_mv 20 with a widest band of 45.0 mV (seed 1015 do) and one latch beyond the reach (seed 1015 ee), where the latch as it stands met the row at 7.03 mV on its own draws (clean-clone sign-off run of commit 54e02bc). With 1-fin dummies on the same draws at ss_hot the latch as it stands gave 11.47 mV (seed 1002 de) with every latch measured and the same 45.0 mV band, so on these draws the row misses at ss_hot without the dummies as well. The mean band at ss_hot fell from 3.68 to 0.01 mV with the dummies. The op bench met both density rows at every corner with the dummies (least 0.3559 of J_pfT at ss_hot against 0.3632, greatest 0.6355 at ff_cold), the ctle bench at ss_hot gave 13.38 dB of peaking and a front-end gain of 2.40 at 8 GHz, and the lane at tt made 0 errors in 127 bits with a 144.90 mVppd eye, 1.3927 pJ/bit and the model 0.01% from it. The lane_load bench at ss_hot made 0 errors in 127 bits with a 124.85 mVppd eye, 0.8259 UI and 130.19 mVppd with the wire load doubled. These runs are of the tree of commit 5f34e25, schematic. Because offset_residual would go from met to missed at ss_hot, the dummies are not in the latch. They would need the stuck latch below understood first.
- **A sampling latch that keeps one decision over the whole ramp (open).** In the draws of attempt 4, seed 1015's odd data latch at tt decided 0 at every level of the ramp, which took its input from 27.5 mV below to 20.4 mV above the input at zero pad. Its first trim search with cal on put its flip between codes 46 and 47 at 0 mV, while its second search, at fe_trim 24 and -20.9 mV, decided 0 at every trial down to code 33, so the table rests on one anchor and the logic chose code 40. A batch run of the same draw with the final codes and a triangle at the pad (cal off, 10 ns) shows the latch output at the end of each track phase between -0.12 and -0.19 V for every input from -32 to -6.5 mV, with a gain of about 2.8, which puts its threshold at code 40 near +35 mV against -21 mV in its table. The same latch is unmeasured without the dummies, so it belongs to the draw, and at ss_hot it flips 45.0 mV apart with and without them. The batch run with the latch's trim at 32, 40 and 48 kept it at 1, 0 and 0 over the whole triangle, with its output at the end of track between +0.08 and +0.17 V, -0.12 and -0.19 V, and -0.18 and -0.22 V, so the trim, which acts on the held outputs, sets the decision, and the input barely moves it. The hold clock device is a single device a latch with the whole 12 mV draw. With 30 mV taken off the threshold of every hold clock device, the hysteresis bench at tt without mismatch widened the band at code 32 from 4.80 to 8.00 mV and lost a flip within the reach at codes 8 and 56, where 24 mV added to every track clock device had left the bands as they were. A hold device drawn low keeps the holding pair regenerating through the track phase, which fits a latch that keeps its state. Which device of seed 1015's latch is drawn low was not read. The two seeds with the highest latch clock common mode at tt (1002 at 0.391 V and 1015 at 0.387 V, against 0.362 V without mismatch) hold the widest bands, which has not been shown to be the cause. The largest residual, seed 1010's odd data latch at -13.88 mV, sits at trim 46, where its own offset is -84.8 mV.
- **Unit clock devices with 12-fin dummies (offset_residual, attempt 5, not landed).** Each clock device of the latch was split into four units with a draw each (3 and 5 fins a unit on the track and hold sides), so that one draw moves a side by about 6 mV, and the dummies went to 12 fins a unit. Without mismatch the hysteresis bench at tt gave 0.00 mV at code 32, 0.80 and 1.60 mV at code 8 and 1.60 mV at code 56. In the offset runs (`signoff sim signoff/lane.toml offset`, the latch of commit 8522651 in a copy of commit 1f30048, schematic) 79 of 80 latches at tt lay within 9.12 mV, with a mean band of 0.26 mV and a median of 0.00 mV, and 78 of 80 at ss_hot within 10.35 mV (mean band -0.20 mV). residual_mv was 20, the reach, at both, because seed 1015's even error latch at tt, and both its error latches at ss_hot, flipped no way within the reach, and its data latches at ss_hot kept bands of 24.0 and 21.0 mV (residuals 10.35 and 7.35 mV). Every latch outside 9.12 mV at tt and 8.57 mV at ss_hot belongs to seed 1015, so the latch was not landed and the other rows were not run.
- **Sticky latches follow the seed's tail bias (open).** Seed 1015 holds the worst latches both with 8 and with 14 devices a latch, which draw the latch devices differently, while the bias block's draw, and with it vbn_cs and vck_cm, stays the same in every run. With the 6 devices of the latch as it stands, its latches keep bands of at most 5.21 mV and residuals within 3.69 mV (the offset bench on seed 1015 alone at tt, the latch of commit 3f61b41 in a copy of the tree). Its vbn_cs is 0.334 V at tt and 0.332 V at ss_hot, the second lowest and the lowest of the 20 seeds, against 0.362 and 0.373 V without mismatch. vbn_cs sets the tails of the clock buffers, and a weaker track phase would leave the holding pair regenerating. Seed 1017, whose odd data latch sets the row at tt on the draws of commit 54e02bc, has the third lowest vbn_cs at tt (0.335 V), and seed 1004, the lowest (0.319 V), holds the worst latch outside seed 1015 in attempt 5 at both corners (9.12 mV at tt, 8.57 mV at ss_hot). In the offset run at tt on those draws (commit 3446f55), the latch clocks' differential swing over the run after its first nanosecond follows vbn_cs: 0.25 to 0.50 Vppd for the four seeds of lowest vbn_cs against 0.57 to 0.70 Vppd for the six highest, and seed 1015 has 0.472 Vppd at the data latches and 0.367 Vppd at the error latches with a clock common mode of 0.387 V, the second highest after seed 1002 (0.391 V). A clock path on its own bias line (DR23) or a latch that resets at the least clock swing is where we would look next.
- **Front end beyond the fe_trim reach (fixed).** A die whose front end put more on the data-latch input than fe_trim takes out never trained. The offset bench now holds 200 draws of the bias block and the front end (seeds 2001 to 2200, operating point with cal on, CTLE code 6) against the reach that each draw's own fe_trim bit currents give, and calibrates a case on transistors, the die without draws with the negative-input devices of both CTLE stages and the data buffer shifted until the data-latch input reads 130 mV at fe_trim 32. On the tree before the fix (offset bench at each corner on the tree of commit 89a74c3, schematic, whose clean-clone run on record gave the same 2 to 5 draws and cal_fail at every corner) the front end's sigma at the data-latch input was 34.27 mV at tt, 28.94 at ss_hot, 37.33 at ss_cold and 38.51 at ff_cold, 2, 2, 5 and 4 draws lay beyond the reach, and the least margin was -41.92 mV at tt (seed 2100) and -52.04 mV at ff_cold. The case read 125.7 to 126.7 mV in its calibration transient and ended with cal_fail at every corner, fe_trim at 0 and the data trims at 19 to 22. There were two causes.
  - Each input pair and tail of the front end was one wide device with one 12 mV draw. One device at 12 mV moved the data-latch input by 15.8 mV for a buffer pair device, 11.7 and 11.0 mV for the second CTLE stage's pair and tail and 8.8 and 8.0 mV for the first's (tt, operating point of the bias block and front end with one device shifted at a time, on the tree before the fix, schematic), while fe_trim moves it by about 95 mV from code 32 without mismatch (2.99 mV a code at tt) and less where a draw lowers the DAC bias (at least 48.5 mV over the 200 draws at tt, on the tree after the fix).
  - offset_cal raised cal_fail whenever the fe_trim search ended at code 0 or 63, before the data-latch trims could take what was left.

  The 20 seeds of the residual row held no such die (raw worst 81 to 104 mV), so no row showed the fault. The fix splits each pair side of both CTLE stages and both buffers, and each CTLE tail side, into eight units with a draw each (doc/blocks.md, Front-end units), and lets the data-latch trims take what an fe_trim end code leaves, so cal_fail comes only from a latch trim or dlev at its bound (doc/logic.md, Offset calibration). The logic bench's case front_end_beyond_fe_trim_taken_by_data_trims failed on the old rule with cal_fail and no lock. After the fix the offset bench (clean-clone sign-off run of commit dc7e153) gives 0 draws beyond the reach at every corner, a sigma of 12.74 mV and a least margin of 43.76 mV at tt, and the case ends without cal_fail at every corner with fe_trim at 0, the data trims at 19 to 22 and table residuals within 2.5 mV.
- **Case beyond the reach on a seed's draws (replaced).** The case first took seed 1001's draws and shifted the negative-input devices on top (offset bench of commit 168ff96, schematic). With the old front end its data-latch input went no further than about -108 mV whatever the shift, because the data buffer was near full switch, and at ff_cold the pad gain to the data latches fell to 0.046, under the ramp's floor of 0.05, and the bench stopped. The case is now the die without draws, and it ends at its codes without a pad ramp. Its pad gain is still only 0.083 to 0.129 against 0.30 to 0.42 without the shift, so its residual on the pad is not measured and the bench prints the residuals its tables predict.
- **Latch draws moved by the front-end units (kept apart).** The offset session draws its devices in deck order. With the units drawn in the front end's old place every later device of the deck draws anew, and the offset bench at each corner (schematic, a working tree with the units drawn in place, not committed) gave residual_mv 20 (the ramp's reach) at tt, ss_hot and ss_cold and 15.05 mV at ff_cold, set by latches of those new draws (seed 1010's ee with 85 mV of its own offset, seed 1015's do, seed 1004's ee). This is the open residual fault on another sample, as in attempts 4 and 5 above, and not the front end. The session now places the front end last and spends the 230 draws its single devices took in their old place, so each seed keeps its latch and clock draws.
- **Residual at tt grew with the front-end units (open).** On the kept latch draws the worst residual at tt is 10.76 mV against 10.33 mV before the units, again seed 1017's do. Its front end moved fe_trim from 33 to 32 and its input at zero pad from -10.43 to -7.50 mV, and the logic put its trim at 38 instead of 37. Its flips on the pad ramp moved from -7.33 and -13.33 mV to -7.76 and -13.76 mV, both below zero at either code, as in Latch hysteresis above. The offset bench on commit e142a29, before the units, against the sign-off run of commit dc7e153 on the same latch draws (schematic) shows how far every residual moves with the front end alone:

| Corner | Trims moved of 80 | Mean and largest move of a residual (mV) | Mean residual magnitude, before and after (mV) | Residuals over 5 mV, before and after | Worst, before and after (mV) |
|---|---|---|---|---|---|
| tt | 44 | 1.73, 7.67 (seed 1018 de) | 1.77, 2.16 | 2, 7 | 10.33, 10.76 |
| ss_hot | 36 | 1.99, 6.28 (seed 1003 do) | 2.05, 2.02 | 5, 5 | 7.03, 6.71 |
| ss_cold | 51 | 1.63, 11.17 (seed 1015 eo) | 1.75, 2.02 | 5, 7 | 9.61, 8.70 |
| ff_cold | 54 | 1.87, 10.58 (seed 1005 ee) | 2.11, 1.82 | 8, 7 | 8.95, 6.55 |

  A residual moves by 1.6 to 2.0 mV on average when only the front end's draw changes, and the worst moved up at tt and down at the other three corners. No change was tried for this figure, because any new front-end draw moves it by as much.

## Clock divider at ss_hot

- **Twisted flip-flop ring divided by five.** A deck of our own at ss_hot (interpolator, clock buffers, converter, divider and four deserialisers) showed the ring dividing by five on every cycle. On the converter's ck8 a kit DFFHQNx1 switches 83 to 84 ps after the ck8 rise and needs its D 15 ps ahead of the next rise for under 10% of push-out. With an ideal 10 ps clock edge it switches at 77 ps and needs 22.5 ps, so the ck8 edge is not the cause. That leaves about 26 ps for the twist, and the twist inverter with the output buffer on its node took 17 to 19 ps with a slow edge.
- **A Q-output stage in place of the twist.** With DFFHQx4 as one ring stage the Q and QN outputs give the inversion without an inverter, but the cell's clock to Q is 105 ps at ss_hot and the ring still divided by five.
- **Lighter twist node.** With the output buffer moved to an inverter of its own and an INVx1 or INVx2 twist driving only the next D pin, the ring still divided by five, because the second inverter on the ring node slowed that flip-flop to 90 to 98 ps.
- **Latch ring with flip-flops at its ends.** Four kit latches (DLLx1, DHLx1, DLLx1, DHLx1) with the twist after the last share two periods, and divided by exactly four at tt, ss_hot and ff_cold in the deck above. The toggle flop for ck4 and a DFFHQNx1 retiming ck2 were kept. The pi bench at ss_hot then counted 3 slips, all in the two 63/0 windows. Both flip-flops started to switch on a ck8 rise whose high phase was 60.9 ps, against 63 to 66 ps over the rest of the walk, and fell back to their old state. The latches held their new state on the same phase.
- **Fix: no flip-flop in the divider.** The toggle is now a DLLx1 and DHLx1 pair with an inverter, and ck2 is taken from the ring's last latch through the same inverter and BUFx4 as before. The pi bench gives divider_slips = 0 at tt, ss_hot, ss_cold and ff_cold. In our deck every latch D settles at least 42.9 ps before its closing edge at ss_hot (79.8 ps at ff_cold). The latches need 17.5 ps (DLLx1) and 20 ps (DHLx1) at ss_hot, which leaves 25 ps of setup margin on the twist path and 31 ps or more elsewhere. The ck2 fall comes 63.7 ps after the last shift-register change and 52.8 ps before the next at ss_hot, and 35.5 ps after and 87.9 ps before at ff_cold. The word register (DFFLQNx1 on the loaded ck2 edge) needs 7.5 ps of setup at both corners and 27.5 ps of hold at ss_hot against 12.5 ps at ff_cold, because the loaded ck2 fall is slow at ss_hot. That leaves 56 ps of setup and 25 ps of hold margin at ss_hot, and 28 ps and 75 ps at ff_cold.
- **Shift registers on short ck8 phases (fixed, see Deserialiser at ss_hot).** The deserialisers' shift registers are DFFHQNx1 on the same ck8, so the short high phase that upset the divider's flip-flops at the 63/0 step can also upset them at ss_hot. Neither the pi bench, which stands in for them by their clock pins, nor our deck, which holds the code, exercises this.

## Lane deck at the corners

- **Operating point of the whole lane failed away from tt.** At ss_hot, ss_cold and ff_cold, gmin stepping, source stepping and the transient operating point all failed, and the last Newton iterate was meaningless (22 kA through the supply). We cut the deck apart at ss_cold. The lane without its CMOS back end converged in 3 to 10 CPU s at every corner, and so did the back end with its converter inputs driven from a source. The lane with the divider but no deserialisers also converged, so no single block was at fault. Temperature alone decided it. tt models at -5 C failed, while tt models at 0.665 V, tt with resistors 15% high, and ss models at 25 C all converged.
- **Nodesets did not give the state.** A .nodeset on every demux latch output, converter output, divider ring node and deserialiser output (each latch holding a zero) let ff_cold converge in 52 CPU s but changed nothing at ss_hot or ss_cold. Every node of the tt solution as a nodeset at ss_cold failed too, and reading its 15,700 lines took over a minute.
- **Cause at -5 C.** Two ss_cold solutions, one with 1 nS and one with 100 pS node shunts, differed at 774 nodes whose level the shunt alone sets. They lie between two off PMOS devices in the clocked inverters of the kit flip-flops, which leak far below 1 pA at -5 C, so with 1 pS shunts Newton's method never settled there. With 100 pS shunts the ss_cold operating point converged in 14 s. The shunts draw about 1 uA over the whole lane. They were not enough at ss_hot or ff_cold, and 1 nS shunts did not help at ss_hot.
- **Cause at ss_hot.** With both clock legs at vck_cm every demux latch conducts through its reading and its holding pair, so each latch is bistable at DC, and a sampling latch with its input near zero can sit close to its metastable point (5 mV between its outputs in one ss_cold solution). Gmin stepping has to carry ten such latches, five converters and 35 flip-flops through their folds at once. Without the error-path deserialisers ss_hot converged in 7 s. Holding the latch outputs at a zero while the operating point is solved (.ic without uic) let the whole deck converge in 38 s where nodesets on the same nodes had not.
- **Attempts that failed.** Holds on the latch outputs alone, with 100 pS shunts, stalled in gmin stepping at ss_cold for over five minutes. ngspice's transient operating point with a 1 ns supply ramp over 3 ns reported success but left vbn_cs at 0.03 V and vcm_rx at 0.06 V, and with a 10 ps step it failed.
- **Fix for the operating point.** Every deck with flip-flops carries 100 pS node shunts, and the lane deck holds the outputs of all ten demux latches and the five converters at the reset state (every latch holding a zero, ck8 low) while the operating point is solved. The holds are released at the first time step. The operating point then converged at all four corners, with and without the step load. With a 4 ps step the whole tt run took 557 CPU s against 533 s before.
- **Time step collapsed at 1.6465 ns at ff_cold.** With the operating point found, the ff_cold run stopped as before with "Timestep too small" at vpkg1. At that instant the odd data converter's output rises for the first one of the run while ck8 falls. The converter's 16-fin output inverter drives a single flip-flop D pin, so its edge takes about 4 ps at ff_cold, and the solver had stepped 4 ps straight across it. Gear integration and itl4=500 failed at the same instant, and 0.1 fF node shunts passed it but load every kit flip-flop node. A maximum step of 2 ps passed it, and so did 3 ps, which gave the same 216 word bits as 2 ps at ff_cold with and without the step load and a data-latch input within 0.9 mV, at 636 CPU s against 916 with the step load. The whole-lane deck takes 2 ps at ff_cold. At the other corners 4 ps ran through, and 3 ps gave the same words as 2 ps at tt and at ss_hot with the load. A smaller output inverter in the data converters would allow 4 ps at ff_cold too.
- **PRBS7 cannot be aligned at ss_hot (fixed by the latch divider; the errors that remain are the next entries).** The deck now runs through at ss_hot with and without the step load, but clk_2g rises every 625 ps for the whole run, because the ring divider misses its setup time there (see the interpolator bench entries). The words slip, and the bench stops with "too few bits overlap" and prints no figures. At ss_cold the same divider settles at 500 ps, but its first period varied from 481 to 586 ps between runs, so the word phase there depends on the start.
- **CPU time.** A whole-lane run of 223 bits costs 560 to 920 CPU s, 2.5 to 4 s a bit, against about 1 s a bit planned. The kit flip-flops take most of it.
- **Lane errors at ss_hot (fixed, see Deserialiser at ss_hot).** With the latch divider the whole lane at ss_hot (lane bench, CTLE code 5, interpolator code 53) ran to the end and compared 127 bits with 23 errors, while its eye at the data-latch input was 128 mVppd and 0.86 UI wide. In a rerun of the same deck with the deserialiser nodes recorded, the first shift-register stage of both data deserialisers (DFFHQNx1) was still between 20% and 80% of vdd 118 ps after the ck8 rise in 18 of 95 cycles, and a later stage started to switch and fell back, with a ck8 high phase of 65 ps. The ck2 fall came 23.5 to 26.7 ps after a ck8 rise, as in our divider deck. The errors therefore point at the shift-register flip-flops on ck8 at ss_hot rather than at the divider, which has not been shown by a run that changes only the shift register.
- **Same errors with the step load at ss_hot (fixed, see Deserialiser at ss_hot).** With the bench's own code search at ss_hot (CTLE code 5, interpolator code 29) the lane gave 19 errors in 127 bits without the step load and 29 with it, with eyes of 129.6 and 128.3 mVppd at the data-latch input. Without the load every error fell on d0 to d3, the two bits of each data deserialiser's word that pass through its third and fourth shift-register stages, and with the load some also fell on d4 and d5.

## Trim range at ff_cold

- **Latch trim range 55.8 mV at ff_cold (closed by the next entry).** The offset bench, on the tables without mismatch, gives the smaller side of codes 8 to 56 as 55.8 mV at ff_cold against at least 60 (81.0 to 100.5 mV at the other corners). The holding pair went from 36 to 40 fins a unit to bring its density under 0.65 of J_pfT, which makes the latch harder to move with the same trim current. The working range of 8 to 56 was set where the narrower holding pair was overpowered, so the range the stronger latch allows has not been measured yet.
- **Trim range read from an extrapolated table (trim_range, attempt 2).** At ff_cold the nominal session's error-latch searches at dlev 24 codes above the error path's zero (about -105 mV at the error-latch input) found no flip, because the error latches' threshold at code 1 lies above that input. Their tables below code 15 were then extrapolated with the slope between codes 15 and 31 (2.3 mV a code), while the data latches show the transfer steepening to about 4 mV a code toward both ends. The nominal error levels now lie 20 codes either side (about 90 mV), which every corner reaches. At ff_cold the error latches then flip at codes 3 and 60, and the trim range over codes 8 to 56 is 70.2 mV (offset run at ff_cold, set by the data latches' lower side), with the working range and the trim strength unchanged. With both unchanged, DR15's overpowering check stands as it was. As a check at the weakest corner, a nominal session at ss_hot with the error levels 28 codes either side (about 125 mV, a setting of that session alone) found the error latches still following their input at codes 7 and 55.5, with flips at -125.6 and +121.2 mV and 5.2 mV a code there against 4.4 mV near code 32.

## Deserialiser at ss_hot

- **Shift-register flip-flops stalled on the ck8 high phase.** We recorded the deserialiser nodes in the lane bench's deck cut to 70 bits (step load, CTLE code 5, interpolator code 29, schematic) at ss_hot and ff_cold. The data converters' outputs change 57.6 to 62.0 ps after the ck8 rise at ss_hot (63.1 to 67.7 ps at ff_cold), close to the ck8 fall, so XS0 had 63.3 ps of setup and 57.6 ps of hold and its input was not at fault. The DFFHQNx1 stages reached half of vdd 77 to 93 ps after the ck8 rise, with 20% to 80% edges of 28 to 90 ps, because the slave had not finished switching when ck8 fell after 64.7 to 66.1 ps. That left the next stage 32.4 ps of setup. XS1 switched as late as 123.5 ps after its rise and once started to switch and fell back, and XS2 then saw its input change 1.6 ps before its rise. The short run gave 8 errors in 40 compared bits. At ff_cold the stages switched 44.5 to 51 ps after the rise with at least 57 ps of setup, and the run was clean.
- **Latch shift register read at its masters.** A shift register of DLLx1 and DHLx1 pairs with the word register on the masters left every latch 43.9 ps of setup or more at ss_hot, but the word register had only 11.5 ps of setup at ss_hot, 6.9 ps of hold at tt and 11.0 ps of hold at ff_cold (against 12.5). The ck2 fall comes 31 ps after a ck8 rise at ss_hot, 115 ps at tt and 87 ps at ff_cold, because the divider's inverter and loaded BUFx4 stretch more over the corners than a latch does. The slaves read directly gave 45.5 ps of setup and 73 ps of hold at ff_cold but only 32.8 ps of hold at ss_hot, against 27.5.
- **Fix: latch shift register with buffered taps.** The shift register is now four DLLx1 and DHLx1 pairs, and the word register reads the slaves through BUFx2 buffers. The output drivers are all INVx2, because the latches and buffers do not invert, and the bit order is unchanged. In the same deck every latch D settles at least 46.7 ps before its closing edge at ss_hot, and the word register has 54.9 ps of setup and 58.3 ps of hold there, 29.9 ps and 87.6 ps at ff_cold (Block interfaces, Deserialiser, gives every corner). ck8 now carries 38 clock pins, and its high phase fell from 64.7 to 61.9 ps at ss_hot. With the interpolator walked from code 62 across the 63/0 step to 1 and back twice, with the polarity line 20 ps before and after its unit line, the shortest high phase was 56.8 ps at ss_hot and 58.9 ps at ss_cold. Every latch still had 42.8 ps of setup, the divider still divided by four (clk_2g periods of 497 to 508 ps), and 40 compared bits were clean at both corners.
- **Op deck without the divider's clock pins.** The op bench drops the dividers and deserialisers and hangs their kit pins on the converter outputs, but its pin table held only the flip-flops, so since the latch divider its ck8 carried none of the divider's six clock pins. The table now holds DHLx1 and DLLx1 as well (0.54 fF a clock pin, 0.65 and 0.66 fF a D pin, the kit Liberty at its fast corner).
- **Latency deck operating point at ss_cold.** With the latch shift register the lane_load bench stopped at ss_cold, with and without doubled wire load, in its latency deck. The operating point failed in gmin stepping, source stepping and the transient operating point, and the last iterate was meaningless (9.6e8 A through the supply). The lane deck holds the converter outputs at the reset state while its operating point is solved, but the latency deck held nothing. Holding either the converter outputs (de, do and ck8 at zero) or the deserialiser's latch outputs let it converge by dynamic gmin stepping, and the latency deck now holds the converter outputs as the lane deck does. It then gave 2 words of latency at ss_cold, with the step at even position 3.
- **Attempt 2 at prbs7_load (met).** With the latch shift register and the latency deck's holds, the lane_load bench gave 0 errors in 127 bits at every corner. The eyes at the data-latch input were 127.55 mVppd and 0.861 UI at ss_hot (bench_cpu_s 596.5), 177.37 mVppd and 0.789 UI at ss_cold (600.5), 146.46 mVppd and 0.840 UI at tt (557.5), and 143.90 mVppd and 0.811 UI at ff_cold (876.8), and the runs with doubled wire load were clean too. The lane bench gave 0 errors in 127 bits at ss_hot (127.84 mVppd, 0.860 UI, 1.134 pJ/bit, 603.7 s) and at tt (146.93 mVppd, 0.840 UI, 1.395 pJ/bit, 603.3 s), and the pi bench at ss_hot gave divider_slips = 0 with the 32 deserialiser clock pins on ck8. The sampler-to-logic latency was 2 words at every corner, and every lane run aligned at a delay of 34 bits.

## Worst-seed lane

- **Latch clock crossings 1.23 ps off with seed 1011 (open).** In `make worst-seed` at ss_cold (schematic, lane_load with the draws of offset seed 1011) the lane made no error in 127 bits with a 201.49 mVppd eye, but one gap between the data latches' clock crossings was 63.73 ps. The lane bench allows 62.5 +-1 ps, so it exited with a failure and the lane_load rows read not measured. We reran its deck twice at the same codes and read the gaps from the clock trace with a short script that repeats the bench's measurement and gives 1.23 ps on the original trace. Without any draw the worst gap was 0.19 ps short, and with every draw except the six on the two latch clock buffers it was 0.17 ps short. The data latch clock buffer's input pair carries +5.02 and -2.27 mV of delvtrand, 0.43 sigma of the pair difference. By a linear estimate from these runs (0.19 ps a mV of pair offset), about three draws in four would miss the check by this path alone. The check stays as it is. The clock buffer pair needs more area or a duty-cycle trim, or the lane bench needs a limit of its own for mismatched lanes.

## Cosimulation bench

- **Bus order under d_cosim.** Icarus under d_cosim (ivlng) gives the first node of a vector port to its most significant bit, so a bus listed d0 first reaches the wrapper reversed. With the lane's d0 to d7 listed in that order the checker flagged most bits of every word in a run on ideal PRBS7 sources. The bench lists every bus from its top bit, and tests/test_cosim.cpp runs the compiled wrapper under ngspice on ideal PRBS7 bytes in both orders.
- **Over-long timeline.** The first cosim run bounded the logic's clk_word reset at 7 ns after rst_n, where it ends within 4 ns (two clk_2g rises, two more to the first clk_word rise, and a word). The deck ran to 22.75 ns (361 driven bits, bench_cpu_s 2006.3) where 19.75 ns would have done.
- **Attempt 1 at cosim_vote_signs: no vote at the trained dlev.** With the codes trained on the model at tt (interpolator code 51, dlev 44) and the interpolator held at codes 48 and 54, the logic's checker counted 0 errors in 160 bits at each code, and the counted words matched the sent PRBS7 with no bit wrong, so the data order of bits and words holds. The detector formed no vote at either code (0 nonzero pairs), where the model on the same bits gave +4 at code 48 and -11 at code 54, so vote_sign_mismatches = 2 (cosim bench, schematic). A copy of the code-48 deck cut to 8 ns, with the error-latch input recorded, showed that input at most 5.6 mV above the dlev threshold at any instant and every err output at 0 on every clk_2g rise after the reset state. The model's training leaves dlev at the top of its ones (at code 44 only ones of the CTLE output above about 80 mV, against h0 = 74.9 mV, clear it), and the lane's sampled ones lie a few millivolts below the model's (the lane bench's eye at tt is 146.93 mVppd on the schematic, against 150.06 mVppd from the model's replay in this run), so none reached the threshold. The same frozen dlev would leave the mission-mode loop of this lane without votes, which the model does not show.
- **Attempt 2 at cosim_vote_signs (met, thin).** With dlev held one code below the trained code (43) and the timeline bound corrected (19.75 ns, 313 driven bits), the logic's checker counted 0 errors in 128 bits at codes 48 and 54, the counted words matched the sent PRBS7, and the detector gave +3 (7 nonzero pairs) at code 48 and -1 (1 nonzero pair) at code 54, against +9 and -11 from the model on the same bits, so vote_sign_mismatches = 0 (cosim bench, schematic and RTL, bench_cpu_s 1883.4 on a shared machine, and the same figures again at 2060.8 s with no err bit set on a data zero). Only 5 of the counted ones at code 48 and 3 at code 54 set err, where the threshold adaptation aims at the median of the ones. The lane at dlev 43 gave about as few votes as the model at 44, so the lane's ones sit about one code below the model's. The code-54 sign rests on one vote. A longer count would firm it up at about 100 CPU s a word for each code.
- **Frozen dlev against the lane's ones (mended).** The two attempts above show that the dlev the logic freezes on the model leaves the transistor lane at tt with few or no pairs of ones straddling the threshold, so in mission mode the loop of this lane would get few votes or none. The model's error path and the lane's differ by about one dlev code (4.6 mV) at the ones. Mission mode should keep dlev adapting, or the model's error path should be matched to the lane's before the frozen code is trusted. dlev now keeps adapting in mission mode (Trained-lane repairs of the logic, below), and with the AC-swept responses the model trains dlev one code lower, at the lane's level (attempts 3 and 4).
- **Attempt 3 at cosim_vote_signs: the held dlev one code too low (missed).** On the merged tree, whose model takes the CTLE responses from the AC sweep, the logic trained dlev 43 at tt against 44 before, and the bench still held it one code lower (42). The cosim bench (schematic and RTL, commit 088938b with the detector's new ports) counted 0 errors in 128 and 160 bits, but at code 54 almost every sampled one set err, so the logic formed +2 from 2 nonzero pairs against -2 from the model, and vote_sign_mismatches was 1. The one-code allowance had made up for a model error path one code above the lane's, which the AC-swept responses no longer show.
- **Attempt 4 at cosim_vote_signs (met, thin).** With dlev held at the trained code (43, commit ede47cd) the bench gave 0 errors in 128 and 160 bits, +3 from 7 nonzero pairs at code 48 and -1 from 1 at code 54, against +9 and -13 from the model, so vote_sign_mismatches = 0, with the same figures as attempt 2 at the same dlev code. The code-54 sign still rests on one vote.
- **Attempt 5: dlev from the lane's own ones, codes placed by the model (DR32, pairs not met).** The bench now takes dlev at each held code from that lane's own sampled ones and places the codes and counted words where the model gives at least 16 nonzero pairs at every word boundary (doc/blocks.md, Logic under d_cosim). A first form took, from a 97-bit deck at the trained code 51 only, the least dlev code whose threshold lay at or above the median of the lane's ones. The ones there lay between -9.7 and +1.3 mV about the dlev-43 threshold with their median at -1.91 mV, so that rule kept 43, above which only 6 of 33 ones lay, where 42 would have put 22 of them above (cosim bench stopped after the deck, schematic). The bench now takes the code whose threshold splits the ones most evenly, at each held code, from a median deck that holds and walks as the cosim deck does. `make cosim` on commit 5f8798a placed codes 46 and 56 (trained 51 -5 and +5) with 5 and 4 words, where the model gave at least 18 and 16 pairs at dlev 42 and 43, and the median deck gave the lane dlev 41 and 43. The logic's checker counted 0 errors in 160 bits at each code, and the signs agreed with the model's (+22 from 22 pairs against +19 from 21, and -5 from 5 against -20 from 22), so cosim_vote_signs is met on many more votes at code 46. At code 56 only 6 of 82 counted ones set err, although the median deck had put the lane's ones there 0.08 mV above the dlev-43 threshold, so cosim_vote_pairs read 5 against at least 16. A dlev step is 4.56 mV at the error-latch input, and the ones at that code lie within about a step, so a few millivolts decide the count. Two causes are open and untested: the latch's hysteresis band (4.8 mV at trim 32 at tt for the data samplers, the same cell), which a threshold read from the analog median ignores, and the median deck's 64 bits at that code, which are other PRBS7 bits than the counted ones. A next try should count the ones above each dlev code from the latches' own decisions (a median deck that steps dlev), or pick codes where the model's ones spread over more than a step. The run took 3406.9 CPU s in one process (median deck 721.0 s), against about 1700 s for attempt 4.
- **Attempt 6: dlev from the error latches' own decisions (pairs not met, run without figures).** The bench now takes the lane's dlev at each held code from its own err outputs in a short deck (the split deck) that holds three dlev codes, one to three below the model's, over one PRBS7 period each (Block interfaces, Logic under d_cosim). `make cosim` on commit 53c8084 placed codes 48 and 56 (trained 51 -3 and +5) with 4 words each, where the model at its own dlev 43 gave at least 21 and 16 pairs. The split deck counted, of 64 ones, 50, 34 and 30 setting err at dlev 40, 41 and 42 at code 48, and 64, 64 and 43 at code 56, so the lane took 41 and 42. From the error-latch inputs at the same instants the ones above each threshold were 63, 54 and 38, and 64, 64 and 57, which would have given 42 and 43. The latches therefore need a few millivolts more than the analog reading, about one code, as attempt 5 suspected. The bench then threw ("the logic counted no word sampled at interpolator code 48") before printing its figures, so signoff gave no value for any of the four rows (below). Read afterwards from the run's word record at the correct alignment, the logic's checker counted 0 errors in 128 bits at each code, and the detector gave +14 from 14 nonzero pairs at code 48 and -8 from 8 at code 56, against +9 from 21 and -14 from 16 from the model at dlev 43 on the same bits, so the signs agree but the fewer pairs are 8 against at least 16. At code 56 no code splits the ones, since one step (4.56 mV) takes the share from 43 of 64 at dlev 42 to 6 of 82 counted ones at dlev 43 in attempt 5's cosim deck: the lane's ones there lie within less than a step, which the choice of dlev cannot mend. At code 48 an even split (34 of 64) gave 14 pairs. A next try should place the codes where the lane's own ones spread over more than a step, or count more words at each code. The split deck took 2311.7 CPU s (57.5 ns), and signoff's spec check 4586 s of wall time, against 3549 s for attempt 5.
- **PRBS7 alignment over more than a period.** In the run of attempt 6 the logic's counted words matched the sent PRBS7 at first sent bits 60 and 187, one period apart, because the stimulus left 201 spare bits against 352 counted bits, and the alignment took the later. Every counted word then lay after the walk's start, and the bench threw. The run of attempt 5 had left too few spare bits for a second match. The alignment must search less than one period (127 bits) about the delay that the timeline predicts; this fix is not yet made, and the bench stands as run.
- **Icarus without its wrapper left ngspice hung.** A first test of a deck whose compiled wrapper was missing from its folder ran for 10 minutes without an end. Icarus printed "cosim_top.vvp: Unable to open input file." at the start, and ngspice then hung without using CPU in 6 of 16 runs of two small decks, and otherwise ended with exit 0 and ANALYSIS DONE, which the batch runner takes as a pass. The bench and the tests now read the log for that line (cosim::check_logic_log), and the test of a missing wrapper cuts its run off after 20 s.

## Wire-load margins

- **offset_residual at tt with the wire load doubled (open).** With cwire at 0.30 fF on every local net the offset bench at tt gives a worst residual of 10.295 mV over 20 seeds against at most 10, and 10.293 mV with the corners' own 0.15 fF (`make margins`, runs offset.tt under build/margins/1x and 2x, schematic). The row was already listed as missed at tt (Offset bench, above), and the doubled load moves the residual by 0.01 mV or less at every corner, so the miss does not come from the wire load. No circuit was changed for this study. Every other binding row met at 0.15 fF is met at 0.30 fF. The eye at the data-latch input with the step load on is 122.31 mVppd and 0.8401 UI at ss_hot and 177.16 mVppd and 0.7885 UI at ss_cold.
- **Margin report test after the agreement move (open).** On commit 4a36a92, which takes model_agreement from the step-load lane, `make check` fails margins.study_document_known_answer (349 passed, 1 failed): the test still expects the agreement row to be sourced from the lane bench ("lane at tt, 0.15 and 0.30 fF, 1234567, model against schematic"). The test has not been changed here.

## CI time

- **Clean-clone CI over 30 minutes on 8 cores (open).** The sign-off run on a clean clone took 32 to 35 minutes on 8 cores in the runs before the run cache, with 185.6 to 192.2 CPU minutes of bench runs. The model, lane and step-load lane benches each ran the block decks of their corner, and the interpolator bench ran the same code walk again.
- **Attempt 1: fewer CPU seconds in the lane deck.** The lane deck took a 3 ps step at ff_cold in place of 2 ps and 24 fewer driven bits, and the interpolator fault moved from the model bench to the pi bench. The bench runs fell from 236 to 192.2 CPU minutes, and the clean-clone runs took 34 min 47 s and then 32 min 32 s (185.6 CPU minutes).
- **Attempt 2: run cache and block decks side by side (withdrawn).** Identical decks now run once a corner and wire load (doc/blocks.md, Benches), the code walk runs beside the responses and buffers, and the interpolator bench runs its two walks at once. On the same figures the benches without cosim took 155.7 CPU minutes, and the pi and model benches 31 to 34 s and 70 to 82 s a corner. The cache was taken out again, because benches may share no results and a fault on a file the key did not follow would have been served the clean run (Attempt 4).
- **Run cache keyed a co-simulated deck by a path.** The first form of the cache followed only .include and .lib files, so the cosim deck's key held the path of the compiled logic and not its contents, and a hit would not have restored the logic's own word record (cosim_words.txt, written by the logic and not by wrdata). A second cosim run after an RTL change could have reused the old design's run. Found on reading the change before the sign-off run of 7cf69a3. A deck with d_cosim or sim_args now gets no key and always runs, and tests/test_cache.cpp holds the case.
- **Cosim bench ends the run.** The sign-off tool starts the project's own rows after every locked row, so the cosim bench started 13 minutes into the run of commit 7cf69a3, when the first lane and step-load lane runs freed their slots. Its two transistor runs of 313 driven bits each (19.75 ns, about 880 CPU s each; in a 4 ns trial of the same deck, 162 CPU s with the logic against 140 s without) took 15.7 minutes, and it ended 5.4 minutes after the last locked bench. The fault reruns added 4.4 minutes and the whole script took 34 min 9 s. The deck needs the 313 bits to let the logic's reset, the word clock and the checker's priming word pass at any clk_word phase before four words are counted at each code, so a shorter run would count fewer bits than the row asks for.
- **Two cores at the limit.** The same commit held to two cores took 99 min 18 s against the 100 minutes allowed, with 183.4 CPU minutes of bench runs. The cosim bench started 69 minutes in and ended 90 minutes in, and the fault reruns took 8.6 minutes. Any bench added to CI needs CPU taken out elsewhere first.
- **Attempt 3: the cosim bench in one deck.** The cosim bench ran one lane deck a held interpolator code, each of 19.75 ns (313 driven bits), side by side. One deck now starts at code 48 (trained - 3), walks one code every 500 ps from 13.625 ns to code 54 (trained + 3), and counts a word at a code only when its bits were sampled before the first step or 250 ps after the last (doc/blocks.md, Logic under d_cosim). The run at tt (cosim bench, schematic and RTL, this tree) gave 0 errors in 128 bits at code 48 and in 160 bits at code 54, votes of +3 (7 nonzero pairs) and -1 (1) against +9 and -13 from the model, no checker error in the 2 words counted during the walk, and every counted word equal to the sent PRBS7. The deck is 33.75 ns (537 driven bits), 15% less simulated time than the two decks, and bench_cpu_s was 1894.2 on a shared machine, about what the two-deck bench took (1883.4 and 2060.8). The deck runs as one process for about 25 minutes, where the two decks took 15.7 minutes side by side, so in a sign-off run on 8 cores the cosim bench will end later than before.
- **Cosim bench fails in a folder with capital letters (fixed, see the next entry).** In a clean clone under /work/ci_stop.mVgi the cosim bench stopped with "cannot read cosim_words.txt" at both codes, because ngspice lowercased the d_cosim sim_args path to /work/ci_stop.mvgi/main/build/cosim/cosim_top.vvp and Icarus could not open it. The runs in lowercase folders were unaffected. The fix is to copy the compiled wrapper into each run folder under a lowercase name and pass that relative name, since ngspice runs in the run folder.
- **Cosim bench in a folder with capital letters (fixed).** The bench copies build/cosim/cosim_top.vvp into its run folder and names it in sim_args by its bare name, as ngspice's own Icarus example does, and the deck refuses a name with a folder or a capital. tests/test_cosim.cpp runs the wrapper deck on ideal PRBS7 bytes from build/tests/CosimCaps and counts 128 bits or more with no error. The cosim bench run from a clone of this tree under build/CapsCheck/Lane (`signoff sim signoff/lane.toml cosim --corner tt`, commit cdddbb2) gave the same figures as in a lowercase folder, with bench_cpu_s 1704.4. No whole sign-off run has been made from such a folder.
- **CPU table left out the deck benches.** The table in .ci/run summed the bench_cpu_s lines of every command.log. The ctle and channel benches are decks and print no such line, so they never appeared, a command bench without the line was left out without a word, and fault reruns were summed with the clean runs. The table is now tools/cpu_table.sh. It lists clean runs (spec/BENCH/POINT) apart from fault reruns (faults/FAULT/run/spec/BENCH/POINT), takes a deck bench's CPU from the line "Total analysis time (seconds)" that `rusage time` prints at the end of the deck, and fails on a run without exactly one readable CPU line. tests/cpu_table_test.sh runs it on a fake run tree in tests/cases/cpu_table.
- **Attempt 4: no cache, the block set cheaper by method (open).** The run cache is gone, so every model, lane, lane_load and cosim run measures its own block set again (doc/blocks.md, Benches). With the cache taken out alone, the model bench at tt spent 308.6 of its 389.5 CPU s on the block decks (walk 176, transient responses 76, latency 44, buffers about 8), 28.4 s on the threshold tables and 52.3 s in the model, and at ff_cold 210.6 of 299.8 s (walk 121, responses 50, latency about 33, buffers 6), while the lane bench at tt took 904.6 s with 578 s in its lane deck (commit 37afa31, schematic). The responses now come from an AC sweep and two short pulses (30.4 CPU s at tt against 76), and the lane deck drives 184 bits in place of 197. On commit 8214514 the benches printed these bench_cpu_s, one bench at a time on the shared machine, where one deck's CPU time varied by about a third between runs:

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| model | 289.3 | 224.3 | 380.2 | 210.9 |
| lane | 688.4 | 656.4 | 749.1 | 744.9 |
| lane_load | 770.4 | 640.1 | 606.0 | 787.0 |
| lane_load, wire load doubled | | 609.3 | 611.5 | |
| pi | 196.9 | 174.4 | 141.9 | 145.4 |

These benches and the pi fault's rerun at four corners come to about 155 CPU minutes, so with the offset bench (about 60), cosim (30 or more), the flow and its fault (20 to 30) and the small benches, CI lands near 280 CPU minutes against 190. The walk (84 to 156 s a run, 23 runs in CI with the pi fault) and the lane decks (364 to 525 s, 10 runs) are the largest items left. A 6 ps largest step in the walk cut it from about 176 to 105 CPU s at tt and moved no sampling instant by more than 0.19 ps (settling 0.097 ps against 0.2), but it was not adopted because it was not run at the other corners, where a long step has collapsed the time step before.
- **Attempt 5: a 6 ps largest step in the interpolator walks (not landed).** The code walk at tt took about 105 CPU s with a 6 ps largest step against 176 s with 4 ps, and no instant moved by more than 0.19 ps. On the merged tree with that step (pi bench, schematic, one run a corner) the walks were monotonic with 0 slips and 1.78 to 2.14 degrees of INL at tt, ss_hot and ss_cold, but at ff_cold the skewed slip walk stopped with "Timestep too small" on the package node at 232 ps, so the pi rows read not measured there. The step stays at 4 ps.
- **Attempt 6: cheaper decks by method and a flow fault that stops at the floorplan.** The lane deck takes about 4 Newton iterations a time point, and almost every step is set by the 4 ps largest step or by a corner of the PWL driver. These were tried, each on the decks of the clean-clone run of commit 54e02bc:
  - A 6 ps largest step in the lane deck stopped with "Timestep too small" at the package node at tt (2.2 ns in), and at ff_cold with trapezoidal (0.30 ns) and Gear integration (0.11 ns). Where it ran it took twice the Newton iterations a point, so it saved only about a sixth. Not taken.
  - A 4 ps step at ff_cold in place of 3 ps stopped at 0.185 ns in both lane benches. Adding 100 fF at either package node did not move the failure. The fast corner keeps 3 ps.
  - The driver legs as B sources with a pwl() value set no breakpoints. In the first 3 ns at tt the deck took 760 time points against 894 and 100.8 CPU s against 117.6, and the latch input moved by 0.97 mV at most (rms 0.23 mV). Taken.
  - A 6 ps step in the code walk ran at tt, ss_hot and ss_cold at both wire loads and at ff_cold, but collapsed at ff_cold with the wire load doubled 0.27 ns in. Taken off the fast corner. The walk's control lines as B sources collapsed at tt 19.5 ns in. Not taken.
  - A shorter hold in the walk (2.5 clock periods, crossings from 50 ps after a step) cut the pi bench further, but the settling between the last two periods reached 0.141 ps at ss_cold against the 0.2 ps allowed and the odd latch's decision lead at ff_cold moved by 0.55 ps, so it was not taken.
  - The latency deck ran at 6 ps at tt, ss_hot and ss_cold (27.5 CPU s against 42.9 at tt) and collapsed at ff_cold. Taken off the fast corner at first, it then collapsed in the step-load bench at ss_cold with the wire load doubled (0.41 ns in), so it stays at 3 ps.
  - The pulse decks' driver legs as B sources ran at every corner and took about a sixth less CPU (6.8 against 8.4 s at tt), but moved the CTLE output of the transient pulse by up to 1.1 mV of a 96 mV peak at tt. That pulse is the reference the AC responses are checked against, so its driver stays a PWL source.
  - ngspice's transient operating point, its last fallback, never reached the lane's point. Without it the failing first try of the AC deck at ss_cold took 15.8 CPU s against 58.8, before the temperature walk of 2.8 s. Every batch deck now switches it off (doc/blocks.md, Benches).
  - The flow bench reads the derate from the floorplan's SDC and stops there when a delay kind has none (doc/flow.md, Bench), so the flow fault's rerun took 95.9 CPU s against about 1750.
  - Tie cells merged by placement square and the detailed router on global routing's pin access cut the flow bench from 1876 to 1683 CPU s in runs of their own (Logic flow, attempts 8 to 12).
  - Run one or two at a time, the benches of commit d0536c1 took about a quarter less CPU than in the run of commit 54e02bc: lane at tt 491.1 s against 682.9, at ss_hot 493.8 against 743.0, at ss_cold 499.3 against 808.8 and at ff_cold 583.3 against 809.4; model at ss_cold 226.3 against 416.7 and at ss_hot 223.9 against 362.1; cosim 1319.0 against 1382.4. No row moved beyond its own run-to-run spread, but at ss_hot the logic trained the interpolator one code higher (53 against 52) and the step-load eye there rose from 120.11 to 125.24 mVppd.
  - The clean-clone sign-off run of commit b7d410c, with CI's benches held to one ngspice process each (LANE_JOBS=1), still printed 277.0 CPU minutes: 265.6 in clean runs and 11.3 in fault reruns, against 242.5 and 37.1 (279.6 with the two step-load runs at ss_hot of their own) in the run of commit 54e02bc. The fault reruns fell as expected, but the clean runs did not. The same lane bench at tt took 656.0 CPU s there against 491.1 s alone, the model bench at ss_cold 364.5 against 226.3, and the flow 2151.2 against 1683 and 2007 in quieter runs of the same layout. A bench's CPU seconds on this machine rise by a third or more when all eight cores are busy, which the sign-off run keeps them for most of its 53 minutes, so the savings measured one bench at a time do not carry over to the CI table. One process a bench gave no measurable change in that (the offset bench, run serially, took 548 to 618 s a corner against 420 to 518 s), so CI runs the benches' decks side by side again. A second clean-clone run, of commit 8af8342 with that setting gone, gave the same figures and 246.2 CPU minutes (237.0 clean, 9.3 fault reruns), 31 minutes fewer for the same benches. The budget stays open in signoff/pending. The work left is the real cost of the decks: the lane and lane_load decks at about 300 CPU s each alone, the cosim deck, the offset bench and the two full passes of the detailed router.
- **Attempt 7: DAC bits as one instance of their units (not landed).** Each of the six current DACs holds 63 unit sources, which DR14 wants drawn and which carry their own draws only in the offset bench's sessions. The code walk of the lane bench at tt (commit 014bc5d), run by hand beside its unchanged copy on the same machine, took 81.2 CPU s with each bit as one device of 2^b units' multiplier against 139.4 s with the units, so the units are about 40% of a walk. We wrote the bit sources of circuits/current_dac.sp under an ngspice `.if` on a deck parameter (dac_lumped, set only where no mismatch is drawn), which in a bare ngspice deck gave the same current as the units to all ten printed digits. Through `signoff sim` the cell arrived with `.if`, `.else` and `.endif` moved ahead of the devices, so both the units and the single devices were in the deck, and the run was stopped. A unit with a zero multiplier costs as much as a unit (145.2 CPU s for the same walk), so no form without a conditional helps. The DAC keeps its units, and the change was taken out.
- **Clean-clone run of commit 97fb9ea (failed).** The sign-off run ended SIGNOFF FAIL after 75 min 1 s on 8 cores, for two reasons, with `make check` at 338 passed and 0 failed and every other locked row as before (offset_residual at tt still 10.33 mV and pending).
  - The model-row fault fe_trim_crossed was not caught. With it no training run reaches mission mode, and the model's margin with the phase dither then threw on an empty phase record and exited 1, so the bench printed no lock figure. The fault was chosen on a tree without the dither. The model now leaves the margin figures out when no run reached mission mode (commit 0b6187a), and on that run's fault parameters at tt it printed lock_words 8000 and exited 0, while the clean tt parameters gave the same figures as the sign-off run. The fault has not yet been rerun through signoff.
  - cosim_vote_signs missed. At codes 48 and 54 about the trained code 51, with dlev held at the trained 44, the logic's detector counted no vote at either code, against +3 and -7 from the model, where the sign-off run of commit b7d410c counted +3 from 7 pairs and -1 from 1 against +9 and -13. Neither the cosim bench nor its wrapper's modules changed. The trained dlev did: the lane bench at tt on the tree before the mission-mode loop gains (commit 014bc5d) trained dlev 43, and this run 44, where the first form of the cosim bench also counted no vote (Cosimulation bench, attempt 1). The gains are the likely cause and were taken out again (Margin with the phase dither, attempt 1), after which the model's replay at tt trained dlev 43 once more (lane bench, commit b7e8dfc); the cosim bench has not been rerun without them. The row rested on 8 votes before.
  - The CPU table read 363.2 minutes (348.0 clean, 15.2 in fault reruns, the four failed fault runs without a figure), with the flow at 59.7, lane_load 93.6, lane 63.9, offset 47.9, cosim 34.0 and model 30.3. The flow alone, run on the same machine earlier in the day beside other jobs, took 3568.8 CPU s against 1683 in a quiet run, so the machine itself ran slower that day. The table moves with the host far more than with the tree.
- **Attempt 8: DAC units merged where no draw is made (landed).** Attempt 7's aim without a conditional in the cell: every deck without draws takes the served cells with each group of identical devices in parallel written as one device with the group's count as its multiplier (doc/blocks.md, Benches). In a bare deck the merged DAC gave the same bit and output currents as the units to nine digits at m=1 and m=2. On the step-load lane at tt it cut bench_cpu_s from 912.6 to 659.9 with the same parameters and lane figures. The lane deck gained about 8% only, and in a two-core rehearsal of the sign-off run the merged lane deck at ff_cold ran over 22 CPU minutes. Its first 3 ns alone had not finished after 263 CPU s merged against 233 s with the served cells, so the lane decks take the served cells again, while the code walk at ff_cold still gains (35.7 against 66.7 CPU s for its first 6 ns).
- **Kit cells with their wire resistors shorted (not landed).** The lane deck at tt has 23,387 equations, most of them the nodes of the kit cells' parasitic networks, whose resistors are 0.3 to 20 ohm. A copy of the served cells with each resistor network collapsed into its net and every capacitor kept ran the first 3 ns of the lane deck in 299.5 CPU s and 1,048 time points against 151.2 s and 768 points with the networks, so the flip-flops' internal nodes without their wires made the solve harder, not easier. The kit's netlists stay as served.
- **Cosim bench out of CI.** The cosim bench was one long transistor run of the project's own rows, 26 to 34 CPU minutes and the last bench to end in every sign-off run. It now runs from a study configuration of its own (`make cosim`, benches/cosim.toml), like the hysteresis bench, and CI does not run it. signoff judges its rows there with `signoff run`, which gives every other check of that configuration N/A.
- **Clean-clone run of commit 79e7055 held to two cores (over 105 minutes).** With the lane bench at tt alone, the cosim bench out of CI, the merged DAC units in the block decks and the flow's data registers on plain flops, the run under `taskset -c 0,1` had not finished at 105 minutes. The build took 6 minutes, and every clean bench run but the flow had ended, 181.0 CPU minutes of them (lane_load 80.8 in six runs, offset 51.5, model 21.9, lane 12.0, pi 10.9, op 2.7, ctle 1.1), while the flow was in global routing and the fault reruns and `make check` had not started. Let onto all eight cores then, it ended SIGNOFF OPEN after 143.6 minutes in all, with 269.2 CPU minutes of bench runs (flow 62.7, fault reruns 25.6). Each lane or step-load lane run took 720 to 994 CPU s, about what it took on 8 cores, but the offset bench took 759 to 787 s a corner against about 523 s in the 8-core run of commit 08cbca0. `make cosim` ran on another core for most of the run. A first start of the same run was stopped after 17 minutes, because an affinity change meant for the other jobs on the machine had also moved the run's processes off its two cores. What is left is the lane decks (about two thirds of each lane run, with the kit cells' parasitic networks most of their 23,387 equations), the offset bench's 20 seeds at four corners and the flow. A rehearsal on commit d2f3a65 without the cosim bench, stopped after 70 minutes, had run the merged lane deck at ff_cold for over 22 CPU minutes, which is why the lane decks take the served cells.
- **Clean-clone run of commit dc7e153 on a two-core machine (inside 105 minutes).** With the same benches, the front-end units and the fe_trim rule of the offset calibration, the run under `taskset -c 0,1` on a machine of two cores, with nothing else running, ended with exit status 0 after 72 min 22 s and 134.2 CPU minutes of bench runs (lane_load 40.3, offset 31.3 with its 200 front-end draws a corner, flow 27.1, model 10.7, fault reruns 11.6). Each lane or step-load lane run took 346 to 515 CPU s and the flow 1627.7 s, about half of what they took in the run of commit 79e7055, so the machine and its load made most of the difference. One run on one machine proves no margin, so the time of the next run on a loaded machine can be longer.

## Trained-lane repairs of the logic

Each case below was added to the logic bench and run on the RTL of commit bb2147b before the fix (`build/bin/logic_bench tests/cases/tt.params`, model).

- **Training fails when started late (DR16, mended).** start_5000_words_after_reset_locks failed there: calibration passed, then the threshold step failed on its first word, because the 4000-word time-out of steps 2 and 3 was taken from the word count since reset. A start from idle did not clear that count. A second counter now starts at every start and sets the time-out. LOCK_WORDS still counts from reset for a first run, and the case locks 1165 words after its start.
- **Frozen dlev blinds the detector in mission mode (DR17, mended).** With the front-end gain ramped to 0.85 over 10,000 words after the freeze (+200 ppm, jitter), mission_gain_drift_to_0p85 counted 103,294 PRBS31 errors in 400,003 bits with dlev frozen at 51 and no flag raised. The same ramp to 1.15 gave 0 errors on that RTL, because raising the ones above a frozen dlev still leaves enough of them straddling it on these tables. dlev now keeps adapting in mission mode (48 to 51 over the 0.85 ramp, 0 errors), and LOCK_LOSS flags vote starvation or an integral at its clamp.
- **The model's drift runs against a frozen dlev.** The model program of this tree linked with the RTL of bb2147b (dlev frozen in mission mode) gave drift_errors = 8 at ss_cold (8 errors in 1,000,003 bits at gain 0.85, +200 ppm) and 0 at tt, ss_hot and ff_cold, on the parameter files of this tree's model benches (model, blocks from the schematic). So on today's lane parameters the frozen dlev costs errors at one corner of four, far fewer than the 79,021 of the design review's case at gain 0.92, which was worked on an earlier lane. The repaired logic gives 0 at all four.
- **Loss of lock on one starved window.** The first form of LOCK_LOSS raised starvation on any window under the vote floor after lock, and both gain-drift cases raised it with no error. Over about 5500 windows after lock on tests/cases/tt.params, 30 held under 16 votes, the least 4. Starvation now takes four windows in a row. A detector blinded at the freeze raises it within 1000 words (mission_blind_detector_flags_loss_of_lock).
- **Vote floor of 64 in a 32-word window (DR18, mended).** On tests/cases/tt.params 1756 of 5549 windows after lock (32%) held fewer than 64 nonzero votes, over 16 runs at +-200 ppm with the jitter. The floor is now 16, derived at the least eye (doc/logic.md, Vote floor). The blind and reversed-interpolator cases still never lock.
- **Lock probe against the least eye (DR19, mended).** On tests/cases/tt_eye_50mv.params (50 mVppd at the data-latch input, error buffer at 0.6 of the data buffer's gain) eye_50mv_locks failed at both offsets, with 69 and 72 of 256 probe samples disagreeing at the fixed level 5 codes above the zero. The adapted dlev sits only 4 to 5 codes above the zero there.
- **Probe halfway to the adapted dlev (attempt 1).** The lower level alone passed the 50 mVppd case, but reversed_interpolator_never_locks locked at both offsets, with 1 and 2 of 256 disagreeing, because the false lock's dlev sits 3 to 5 codes above the zero and halfway is only 2 codes.
- **Probe half again above the adapted dlev (attempt 2).** Counting the ones above a level 1.5 times the adapted dlev's height rejected the logic bench's two reversed runs (30 and 36 ones at the least), but over 16 runs of our own on the same tables (seeds 900 to 915, start offsets stepped by 37 ps) 5 locked at dlev 46 to 49. There the loop was slipping cycles with the integral near -0.25 codes a word and dlev still at the level of a true lock, and one of them then counted 61,319 PRBS31 errors in 200,003 bits. The old fixed probe had left all 16 unlocked. The probe now takes both levels in turn and counts the ones outside them together. With both levels none of 32 such runs (the same 16 and 16 more) locked, and the 50 mVppd case counts 0. The 16 runs are now the logic-bench case reversed_interpolator_never_locks_from_16_starts.
- **Error path's zero beyond the dlev DAC raised no cal_fail.** On tests/cases/tt_error_zero_high.params both zero searches ended at code 63 with the error latches still deciding 1, the error-latch trims absorbed the rest, and training ended in the lock step's time-out with cal_fail low. The search bound check now covers fe_trim and the dlev searches, and the case raises cal_fail with both error latches flagged.
- **Crossed-corner script stopped on the project's own rows.** The first run of `CORNERS=ff_hot_low tools/crossed_corners.sh build/crossed lane` stopped before any bench with "there is no corner tt", because the script copied the cosim rows of signoff/lane.toml, whose corner list names tt, into a configuration that holds only the crossed corners. The script now leaves the configuration's own rows out, as it leaves out the faults, and takes only the locked rows of the benches it runs.

## Loss-of-lock repairs of the logic

Each new case below was run once on the RTL of commit 4a36a92, before the repairs, with this tree's logic bench built against it (`build/bin/logic_bench tests/cases/tt.params CASE`, model), and then on the repaired RTL of commit b33689e, where all pass.

- **A 2,000-word outage in mission mode went unflagged (DR28, mended).** mission_outage_2000_words_reacquires_plus_200ppm and its -200 ppm twin failed: LOCK_LOSS read 0000 at the end of the outage, dlev walked from 51 to 32, the error path's zero, and the lane stayed in step 5 with lock reported and nothing re-trained. A window now also counts as starved when the adapted dlev lies within 2 codes of the zero, and a loss in mission mode returns to step 2 with the trims and CTLE code held. Both cases then left mission mode 634 words after the freeze, during the outage, and were back 474 and 410 words after the signal returned, with 0 PRBS31 errors in 100,003 bits.
- **A failed PRBS step wiped LOCK_LOSS (DR29, mended).** prbs_timeout_keeps_loss_of_lock failed: the PRBS step timed out (STATUS 97ea) and LOCK_LOSS then read 0000, because the flags were cleared whenever watch_enable fell. They are now cleared by a start alone, and the case reads 8001.
- **LOCK_WORDS of a late start counted from reset (DR30, mended).** start_5000_words_after_reset_locks, now checking the registers, failed: LOCK_WORDS read 6162 against lock 1165 words after the start, and WORD_COUNT read 8191 against 4356. Every start now clears the counter, and the case reads 1161 and 4354.
- **The blinded-detector case met the re-acquisition.** mission_blind_detector_flags_loss_of_lock checked mission mode at the end of the run, which the repaired lane leaves when it loses lock. It now checks that mission mode was entered, that the starvation bit and a re-acquisition are counted, and that lock is no longer reported. On the RTL before the repairs it fails the re-acquisition check (LOCK_LOSS 8001, step 5).
- **The floor of 64 and the frozen dlev had no failing case (DR27).** On the repaired RTL with tests/faults/vote_floor_64.patch applied, lock_windows_clear_vote_floor counted 54 of 250 windows after lock as starved against 0 of 250 at the floor of 16, and fails on its 2% bound. The ramp to 1.15 keeps enough ones straddling a frozen dlev, so a step was tried instead. With tests/faults/dlev_frozen_in_mission.patch, steps to 1.2, 1.3, 1.5, 1.7 and 2.0 at the freeze (-200 ppm with the jitter) all raised LOCK_LOSS with a re-acquisition, where the tracking dlev moved from 51 to 54, 56, 59, 61 and 63 with no loss. The case steps to 1.3. Both cases run on patched copies in `make check`.
- **The vote floor of 16 stood above windows of a true lock at every corner (DR31, mended).** With the floor at 16, the model bench of commit b33689e counted the nonzero votes of the 129,280 windows after lock at each corner (model on block parameters from the schematic). The least window held 11 votes at tt, 12 at ss_hot, 10 at ss_cold and 5 at ff_cold, and 11, 2, 36 and 39 windows fell under 16, although the 1st percentile was 62, 76, 54 and 46. No run lost lock, because starvation takes four windows in a row. The floor is now 3, under the least of every corner, and the model bench of commit f2224f8 gave the figures in doc/logic.md (Vote floor).

## Logic flow

- **Word clock left without a tree.** The first full run buffered every port, and the buffer on the clk_word output sat on the word clock's own net, so the tree builder skipped clk_word (CTS-0105) and left its 665 sinks on one BUFx4. The repair after the tree stood at -1549 ps of setup when it was stopped. Outputs are no longer buffered (BUFFER_PORTS_ARGS = -inputs), and both trees are built.
- **Crossings timed on one clk_2g cycle.** With both trees built, clk_word reached its registers about 430 ps after clk_2g at the slow corner, through the divider flop, an inverter, the buffer and its own three-level tree. The crossings then missed setup by 309 ps (word_running into the register copies) and hold by 352 ps (the copies into the clk_word input registers), and the repair after the tree inserted 1268 hold buffers without closing hold. The RTL moves every crossing on the clk_word fall, a whole nanosecond from the rise that uses it, so the SDC now gives both directions that budget with multicycle exceptions (doc/flow.md, Constraints).
- **Combinational register read.** reg_addr to reg_rdata took about 430 ps at the slow corner after placement, against 190 ps left by a budget of 150 ps on each side of the port. The read is now a two-cycle path, and reads of clk_word registers are left untimed because they cross clocks at no fixed phase.
- **Detailed routing at the platform's density.** At a placement density of 0.60 and 50% utilisation the detailed router met 1573 violations in its first pass and took about 4 minutes a pass on two threads, and the setup repair after global routing stalled at -23.9 ps on the PRBS error count (u_prbs.error_count[7]). The run was stopped there after 484 CPU s up to global routing. The density went to 0.50 at 45% utilisation, and setup is repaired with 40 ps of margin before routing.
- **PRBS error count at the slow corner.** With the density at 0.50 the repair before routing met the margin everywhere but the PRBS error count, and after global routing that path missed setup by 44.3 ps (u_prbs.error_count[9], slow corner). The platform maps every adder onto the kit's full-adder cells, which ABC cannot restructure, so the 32-flag count and the 16-bit sum became a chain of about twenty full adders. With ADDER_MAP_FILE left empty, ABC maps the adders itself: the synthesised path fell from 1800 to under 1618 ps (slow corner, no wires), at 6867 cells against 6316.
- **Slack of each corner in the final report.** The hook that adds each corner's worst slack to 6_finish.rpt first stopped the final report twice, because this OpenROAD has neither `sta::corners` nor a -corner option on report_worst_slack (its corners are scenes). It now loops over the flow's CORNERS and asks `sta::worst_slack_scene` of each, and the bench checks the worse corner against the worst slack in 6_report.json.
- **Flow CPU over its allowance (open).** The flow bench of db5b64b took 1835 CPU s against the 10 CPU minutes planned for it in CI and the 15 allowed, and detailed routing took 1236 s of it, in two full passes of about 9 and 10 CPU minutes. The lower density cut the first pass only from 1573 to 1422 violations. The fault rerun costs as much again, so the flow and its fault add about an hour of CPU to a CI run that was already at its limit (CI time, above).
- **Attempt 1: where the CPU goes.** The step logs of the fault run of db5b64b (flow bench with the net derate removed, 1891.5 CPU s) split detailed routing into pin access (165 CPU s), a first pass of 470 s (1608 violations), a second of 417 s (119), a third of 129 s (33) and three short passes (105 s) that end at 0. The second pass costs as much as the first whatever the violations left, and global routing runs its own pin access first (135 of its 220 s). Most first-pass violations sit on M2 (eolKeepOut 519, short 146, recheck 369).
- **Attempt 2: sparser core.** A trial flow outside the bench at 35% utilisation and a density of 0.40, on one thread, met 1745 violations in a first pass of 583 CPU s, because the wires grew longer. It was stopped after that pass.
- **Attempt 3: cell padding.** One site of padding on each side in global and detailed placement (trial flow, two threads) cut pin access in the detailed router from 165 to 21 CPU s and the global-routing step from 220 to 106 s. The passes grew instead: 1687 violations in 516 s, 119 in 518 s and 49 in 207 s, and the stubborn-tile pass still held 1 violation when the trial was stopped. The gain in pin access is lost in the passes.
- **Attempt 4: lower layers derated in global routing.** A layer adjustment of 0.65 on M2 and 0.55 on M3, against 0.25 on every layer from the platform, moved global-routing demand on M2 from 20886 to 13588 and onto M4 and M5 (trial flow, two threads). The first pass met 1262 violations in 443 CPU s and the second 76 in 519 s, 962 s for the two against 887 s in the fault run. The trial was stopped there.
- **Attempt 5: shared tie cells.** The repair_tie_fanout of this OpenROAD takes -max_fanout, but on the synthesised netlist with -max_fanout 8 it still placed 981 tie cells, one a load, and TIE_SEPARATION only moves them further out. Sharing would need a script of our own after placement, which has not been written. The reset style of the RTL stays.
- **Attempt 6: one thread outside the routers.** On two threads the floorplan, placement and clock-tree steps ran at 119 to 184% CPU with several times the system time of a one-thread run (floorplan 49 against 28 CPU s, global placement 44 against 28), so flow/run.sh was split to run them and the final report on one thread and routing on two. The flow bench of commit 0766377 met all six rows (0 violations, derate 5%, setup 0.0404 and 0.1514 ns, hold 0.0546 and 0.0187 ns at the slow and fast corners) but took 2183.6 CPU s. The steps before routing fell from 268 to 232 s, but one-thread placement gave a different layout. With the fault's constraints on both, the hold repair after the tree started from -99.9 ps against -83.7 ps on two threads, and the bench run's routed logic had 8745 cells against 8387, and global and detailed routing took 307 and 1559 s. The split was taken out again. The machine was also running another flow at the time, so part of the rise may be load.
- **Attempt 7: pin access done once.** The detailed router run by hand with -no_pin_access on 5_1_grt.odb of the bench run of 0766377 (two threads, trial outside the flow) started routing at once on the access points that global routing had stored, and its first two passes met 1607 and 120 violations in 499 and 453 CPU s, the same counts as the bench's own passes (531 and 518 s) after 178 s of pin access. The trial ended after two passes (-droute_end_iter 1). Whether the later passes reach 0 with access points made before the repairs in global routing has not been run, so the flow does not use it yet (it would go in DETAILED_ROUTE_ARGS, which replaces the flow's default arguments).
- **Attempt 8: ties split by instance name.** Trial flows A to C ran the whole flow outside the bench on commit a37fb81 with the change given to make, two threads each, two at a time beside other jobs. A stock trial of the same commit (base) gave 8730 cells, 39698 um of global-routing wire, 106 CPU s of pin access in global routing and 124 s in the detailed router, and passes of 1602 violations in 470 s, 147 in 449 s, 53 in 163 s and three short passes to 0 in 154 s (steps 22, 43, 83, 79, 172 and 1386 CPU s from synthesis to detailed routing, 1876 CPU s in all). Synthesis leaves one TIEHIx1 on all 1011 constant pins (944 SETN, 64 RESETN and 3 D). Trial A skipped the stock repair and split that net at the floorplan into 64 ties of at most 16 loads, sorted by instance name. It gave 7776 cells, but 41912 um of wire and passes of 1739 violations in 528 s, 203 in 513 s and 73 in 253 s before the short passes (133 and 140 CPU s of pin access, 2262 CPU s in all). The loads that share a name prefix lie far apart after placement, so the name is a poor guide to place. Not kept.
- **Attempt 9: ties merged by placement square.** Trial A2 keeps the stock repair and, after global placement, merges the ties of each 5 um square onto the one nearest their centre, at most 16 loads a tie (flow/tie_merge.tcl). The first run stopped in global placement, because the placement stage clears TIEHI_CELL_AND_PORT from the environment, so the script now finds ties by their LEF class. The run left 104 ties and 7822 cells, 40414 um of wire, 108 and 114 CPU s of pin access, and passes of 1630 violations in 419 s, 106 in 512 s and 65 in 152 s, after which one guides-tile pass of 50 s reached 0 without the stubborn-tile pass (steps 23, 58, 83, 94, 169 and 1274 CPU s, 1798 CPU s in all). No slew, capacitance or fanout violation appeared in 6_report.json, and every slack stayed positive (setup 37.1 and 118.3 ps, hold 59.9 and 19.7 ps at the slow and fast corners). Kept.
- **Attempt 10: pin access done once, whole flow.** Trial B gave DETAILED_ROUTE_ARGS the flow's own arguments (-droute_end_iter 64 -verbose 1 -drc_report_iter_step 5) and -no_pin_access. The detailed router skipped its pin access and then met exactly the counts of the stock trial (1602, 147, 53, 1, 1, 0) on the same layout, ending at 0 violations with every slack as in the stock trial. Its passes took 496, 470, 213 and 197 s because the machine was busier, so its total of 2018 CPU s says less than the pin access saved (124 to 144 CPU s). Kept.
- **Attempt 11: both.** Trial C, with the tie merge and -no_pin_access, gave the layout of A2 and its counts (1630, 106, 65, 0) in 489, 493, 130 and 37 s, with no pin access in the detailed router, 1787 CPU s in all. Both settings are now in flow/config.mk. The flow bench of commit 6d16df3 met all six rows (0 violations, derate 5%, setup 0.0371 and 0.1183 ns, hold 0.0599 and 0.0197 ns at the slow and fast corners) at 7822 cells and took 1682.8 CPU s, with 269 s in global routing and 1023 s in detailed routing.
- **Attempt 12: other tie groups.** Two trials of commit 6d16df3 changed only the tie merge, run side by side. At most 32 loads in 7 um squares left 52 ties and 7787 cells, and the router met 1741, 125, 48, 1, 1 and 0 violations in 608, 499, 164 and 129 CPU s (the last three passes together), so the stubborn-tile pass came back (1988 CPU s in all). At most 8 loads in 3.5 um squares left 211 ties and 7948 cells and met 1666, 99, 85 and 0 in 592, 476, 150 and 44 s (1842 CPU s in all). Every slack stayed positive in both. Neither needed fewer passes or less CPU than 16 loads in 5 um squares (trial C, 1787 CPU s), so that setting stays.
- **Still open.** The first two detailed-routing passes still take 14 to 17 CPU minutes between them in every run, so the flow remains about 2.3 times the 12 CPU minutes aimed at for it. CPU figures on this machine move by up to about 20% with load, as trial C and the bench run show for the same layout, and the same layout took 2151.2 CPU s in the clean-clone sign-off run of commit b7d410c, with all eight cores busy (CI time, attempt 6).
- **Word reset release timed on one cycle.** With the crossing multicycles scoped to the word registers and the register copies, the recovery check of the word clock's reset synchroniser (u_reset.rst_sync_n into u_word_reset) read -415 ps on the synthesised netlist, because clk_word trails clk_2g by its divider. The divider leaves reset with that same release and clk_word first rises two clk_2g cycles later, so the release now shares the exception (doc/flow.md, Word clock).
- **Plain flops mapped onto the x4 flop.** With the data-only registers left without reset, synthesis mapped all 270 of them onto DFFHQx4, whose output needs no inverter: 7009 cells and 985.6 um2 after synthesis. With DFFHQx4 added to the platform's don't-use list they map onto DFFHQNx1, at 6861 cells and 942.6 um2. The global routing of the trial with DFFHQx4 spent 332 CPU s in pin access against 174 s in the bench run of 6d16df3 on a machine at a load of 6 to 8, and the trial was stopped in the detailed router's first pass to leave the machine to the bench.
- **Flow bench past its time-out.** The flow bench of commit 64a7a85 (data-only flops plain, the corner sessions and the kit's KLayout deck) was stopped by signoff at its 45-minute time-out while the KLayout deck was running, after 4112 CPU s in the flow's steps and 28 s in the two corner sessions, on a machine at a load of 6 to 8. Every step of the flow took 1.2 to 3 times its CPU in the bench run of 6d16df3, the floorplan (102 against 53 s) and synthesis (51 against 24 s) among them, and the detailed router took 3025 CPU s against 1023 for about the same violations in each pass. The figures of doc/flow.md (Results) were read from that run's folder with the bench's readers.
- **KLayout deck without end (open).** The platform's ASAP7 deck, run by hand on the same GDS with two threads, stayed on its latch-up rule ACTIVE.LUP.1 (active areas sized by 30 um over the whole core) for about 19 CPU minutes, as the bench's own run had at its time-out, and was stopped after 24.7 CPU minutes at 5.6 GB. With its hierarchical mode also taken out it passed that rule but reached only 93 of 272 outputs in 17.3 CPU minutes, and those already held 10, 270, 372 and 738 markers, the last two equal to the numbers of DFFHQNx1 and DFFASRHQNx1 flops. The deck is left out of the bench (commit c9d668d), so flow_violations counts the router's DRC and the final report's slew, capacitance and fanout only. A count from the kit's rules needs a deck that runs in bounded time and an account of the markers inside the kit's cells, neither of which we have.

## Lane-to-logic timing

- **Last change of the shorter deck after the last clk_2g fall.** In the clean-clone sign-off run of commit 54e02bc (under /work/CapsRun, capitals in the path) lane_load stopped at ss_hot, at both wire loads, with "launch line 0: change at 11.2995 ns has no clock fall on both sides". The delay measurement took each change's half period from the fall before it to the fall after it, and it was written on the 197-bit deck. With the deck cut to 184 bits the last compared word at ss_hot changes 11.30 ns into the run, after the last clk_2g fall that the deck holds, so the rows prbs7_load, eye_height and eye_width read not measured there. The other corners end their last word earlier and passed. A change after the last fall now takes its half period from the fall-to-fall period before it, and a change with no fall before it, or with a single fall and none after, still fails. tests/test_launch.cpp holds both cases.

## Pulse responses from an AC sweep

- **Linear responses 5.01% over the transient pulse at ss_cold.** The first form gave the model the swept responses as the transform returned them and checked the chosen code against one transient pulse, with the limits of doc/model.md (Pulse responses) fixed beforehand. On the bench's own decks run by hand at ss_cold (this tree, schematic), code 4's main cursor was 96.55 mV from the sweep against 91.94 mV from the pulse, 5.01% against at most 5%, with the worst sample 6.95% and the pulse eye 2.21% off. At tt code 5 gave 77.55 against 74.64 mV (3.89%). With the driver's swing cut to a fifth in the same pulse deck the two came within 0.33%, so the transform is right and the gap is the CTLE's compression at the stream's real amplitude, which the transient walk had taken into its responses. Every response is now scaled by the ratio of transient to swept main cursor at the reference code (0.9495 at ss_cold, code 5's 96.70 against 101.84 mV), and the chosen code is still checked against its own pulse with the same limits. On the same hand runs the scaled code 4 came within 0.3% at ss_cold.
- **Code choice and margin moved at ss_cold.** With the scaled sweep the model's channel sweep picks CTLE code 4 at ss_cold where the transient walk gave 5, and the margin estimate rose from 0.2125 UI (sign-off run of commit 7cf69a3) to 0.2959 UI (model bench, commit 8214514, model). In the walk, copy one held every earlier segment's flipped bit, so each code's window also carried the tails of the earlier codes' pulses and a change of code three bits ahead of its own bit. At code 4 a single transient pulse gave a pulse eye of 129.74 mVppd, the scaled sweep 125.9 and the walk's segment 124.84 (the bench's decks run by hand at ss_cold, this tree, schematic). The transistor lane at code 4 met every row at ss_cold, with 0 errors in 127 bits, an eye of 184.18 mVppd and the model 2.33% from it (lane bench, commit 8214514). At tt, where the code stays 5, the margin rose from 0.2451 to 0.2697 UI. With code 5's response replaced by its own transient pulse in the same parameter file the model gave 0.2524 UI, so about 0.017 UI of the rise comes from the sweep's shape, whose rising edge lies up to 2.67 mV from the pulse's, and the rest from the walk. Every model row is still met at every corner.

## Model-row fault

- **Sign bit swapped in the current DAC stopped the model bench.** The first slip tried for a fault on a model row was the bit-5 steering pair of circuits/current_dac.sp driven from the wrong phases (b5 and its complement exchanged), which reaches all six DACs. The model bench at tt on a copy of commit 3f61b41 with that change stopped in its code walk with "lead: no data edge near a latch clock crossing" and measured no row. At code 32 the changed DAC steers all 63 units to one side, so the walk's data step, which passes the data buffer with fe_trim at 32, no longer crosses zero at the latch input. A crash is no catch, so this slip was not kept.
- **Fix: fe_trim DAC with its output pair crossed.** The fault kept (fe_trim_crossed) crosses only the fe_trim DAC's outputs at its instance in the front end. Code 32 stays within one unit of balance, so every block measurement runs, and the model's fe_trim table, a line through the data-latch input at five codes, takes the reversed slope (+2.99 mV a code against -2.99 at tt). In the model's replay at tt the calibration ran fe_trim to code 0, and in its trace at +200 ppm the offset step failed on cal_fail after about 620 words, inside its 2048-word time-out. The model bench left all 128 runs unlocked at every corner, so cdr_lock read 8000 words against 1287 on the clean tree at tt (commit 3f61b41, model on schematic block parameters).
- **fe_trim_crossed trains through at ss_hot (noted).** Since an fe_trim end code no longer raises cal_fail, the data-latch trims take what the crossed fe_trim search leaves wherever they can. In the clean-clone sign-off run of commit dc7e153 (model on schematic block parameters) the fault's model bench locked all 128 runs at ss_hot, worst 1409 words, and left all 128 unlocked at tt, ss_cold and ff_cold, so cdr_lock still fails and the fault is still caught, at three corners of four. We did not weaken the calibration to catch it at ss_hot.

## Margin with the phase dither

- **margin_1e12 at ff_cold with the loop's own dither (open).** With the dither of the model's own runs the margin estimate at ff_cold is 0.1263 UI against the stretch row's 0.15, where it read 0.2121 UI without it (model bench, commit 37ec966, model on parameters from the schematic). The other corners keep 0.1898 to 0.2205 UI. The data latches' sampling phase spreads 0.021 to 0.027 UI rms about its mean at every corner, and its histogram reaches 3 to 4 codes (0.10 to 0.13 UI) either side, so the dither takes 0.075 to 0.096 UI off every corner's margin. At ff_cold the eye without dither is already lopsided (contour -0.212 to +0.514 UI), because the loop locks where the detector balances and not at the eye's centre, so the early side binds.
- The dither is mostly the loop's own limit cycle. A program of our own, outside the repository, ran 16 trainings a case on that run's ff_cold parameter file with the rest of the bench's settings. At 0 ppm with neither sinusoidal jitter nor noise the phase spread 0.0195 UI rms, was 2 codes early for 0.9% of the samples and 2 codes late for 1.7%, and left a margin of 0.154 UI. The +200 ppm offset alone added excursions to 3 and 4 codes on the early side (6.6e-4 and 2.5e-6 of the samples) and brought the margin to 0.128 UI, and the jitter at 0 ppm gave 0.145 UI. The bench's case of +200 ppm with the jitter gave 0.1263 UI, as the bench did.
- At +-200 ppm the code turns through the interpolator's nonlinearity as well. On the ff_cold parameters the sampling instant departs from a straight line by up to +-0.8 code with a period of 16 codes, which at 0.2 codes a word is a phase disturbance of about 80 words whose slope (about 0.06 codes a word) matches the jitter's. The loop must follow both with its proportional step, while its limit cycle grows with the same step times the loop delay (about 6 words). The two pull the proportional step in opposite directions.
- **Attempt 1: mission-mode gains (landed, then taken out).** In the clean-clone run of commit 97fb9ea they moved the trained dlev at tt from 43 to 44, where the cosim bench's logic counted no vote at either code, so cosim_vote_signs missed, and their gain at ff_cold lay within the estimate's spread (CI time). The RTL is back to one loop gain for lock and mission. MISSION_GAIN sets the loop's steps in mission mode, by default Kp = 2^-3 code and Ki = 2^-9 code a word, half the lock gains at the same damping, and lock and training keep LOOP_GAIN. Before choosing the defaults the program above ran ten pairs of Kp from 2^-2 to 2^-4 and Ki from 2^-7 to 2^-10 on the ff_cold parameter file, with every fourth start phase at each offset and without the drift runs. The margin read 0.1231 at the lock gains, 0.1415 and 0.1430 at Kp = 2^-3 with Ki = 2^-8 and 2^-9, at most 0.1338 at Kp = 2^-4, and at most 0.1247 with Ki = 2^-7 or 2^-10 at Kp = 2^-3. The model bench on commit 04a3682 then gave 0.1284 UI at ff_cold (0.2118 without the dither, 0.0261 UI rms), 0.2038 at tt, 0.1883 at ss_hot and 0.2304 at ss_cold, with cdr_lock, the start phases, the PRBS31 rows and the drift rows met at all four corners. Samples more than 3 codes early fell from 8.0e-5 to 6.0e-6 of the total at +200 ppm and rose from 8.4e-7 to 1.1e-5 at -200 ppm, and the spread within 2 codes grew (0.0231 to 0.0261 UI rms), because the smaller step follows the nonlinearity and the jitter less closely. The same gains written to LOOP_GAIN a few words after the freeze, on the RTL before MISSION_GAIN, gave 0.1404 on the same parameters, and the lock gains written to MISSION_GAIN the same way gave 0.1261. The margin is set by a few samples in 3.2e7 at the edge of the histogram, so it moves by about 0.01 UI between runs that differ only in where the gains change, and the ff_cold figure has not moved beyond that.
- **Attempt 2: three-level proportional step (not landed).** In mission mode the proportional step was halved on words whose vote sum is +1 or -1 and kept on larger sums, so the loop would move less near lock and follow larger errors at the full step. With every fourth start phase the ff_cold margin read 0.1218, 0.1387 and 0.1347 at the lock step 2^-2 with Ki = 2^-8, 2^-9 and 2^-10, and 0.0983 at a step of 2^-1 with Ki = 2^-9, no better than attempt 1.
- **Attempt 3: integral dead band (not landed).** In mission mode the integral stepped only on words whose vote sum reached 2 in magnitude, so the votes of a locked loop would not walk the frequency estimate. With Kp = 2^-3 the ff_cold margin read 0.1397 at Ki = 2^-8 and 0.1142 at 2^-7, no better than attempt 1.
- Gains alone do not reach 0.15 at ff_cold. What is left is the loop's lag on the interpolator's nonlinearity and on the jitter, which needs more bandwidth at the same limit cycle, that is a shorter loop delay, or a more linear interpolator at ff_cold. A lock point moved toward the eye's centre would also help, because the eye without the dither is lopsided there (-0.212 to +0.514 UI) and its early side binds. None of these was tried.
