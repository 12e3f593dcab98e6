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

The lane and lane_load benches measure the blocks at their corner, write the model's parameter file, let the logic train on the model on the lane deck's own stimulus (0 ppm, no jitter or noise), and run the whole transistor lane at the codes the logic handed over. The driver sends 197 bits of PRBS7 (600 mVppd open circuit behind 50 ohm a side, 15 ps edges) through the channel, the package (50 mohm and 0.25 nH with 10 ohm of damping) and every block, and 127 bits after a 14-bit lead-in are compared at the deserialiser outputs, aligned by delay alone. lane_load adds the 2 GHz step load of 0 to 20 mA, with the logic in mission mode. The eye is taken at the data-latch input at the latch clock crossings less the latch's decision lead measured in the same run, and the model's eye is its replay of the same bits at the same instants. A 127-bit run proves no error rate.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| errors in compared bits, no step load | 0 | 26 | 0 | 0 | 0, tt |
| compared bits, no step load | 127 | 127 | 127 | 127 | at least 127, tt |
| errors with the step load, mission mode | 0 | 27 | 0 | 0 | 0 |
| compared bits with the step load | 127 | 127 | 127 | 127 | at least 127 |
| eye height at the data-latch input, step load (mVppd) | 146.59 | 127.52 | 177.29 | 143.96 | at least 50, slow corners |
| eye width at the data-latch input, step load (UI) | 0.8399 | 0.8605 | 0.7888 | 0.8108 | at least 0.5, slow corners |
| eye height, no step load (mVppd) | 147.06 | 127.82 | 178.14 | 144.18 |  |
| model's replay eye height, no step load (mVppd) | 150.03 | 133.66 | 183.97 | 144.65 |  |
| model against transistors, eye height (%) | 2.02 | 4.57 | 3.27 | 0.33 | at most 20 |
| energy, no step load (pJ/bit) | 1.3796 | 1.1198 | 1.1400 | 1.7450 | at most 2.5, tt |
| supply current, no step load (mA) | 31.53 | 26.94 | 27.43 | 37.99 |  |
| least die supply with the step load (V) | 0.6777 | 0.6453 | 0.6448 | 0.7091 |  |
| CTLE and interpolator codes from the logic | 5, 51 | 5, 53 | 5, 50 | 6, 49 |  |
| bench CPU seconds, lane | 881.5 | 781.7 | 779.0 | 1123.5 |  |

With the unit DACs, one lane run at tt (`signoff sim signoff/lane.toml lane --corner tt`) compared 127 bits with 0 errors, at 1.3732 pJ/bit and 31.39 mA, with a 147.12 mVppd, 0.8402 UI eye at the data-latch input and codes 5 and 51. The table above is from the run before them.

The bench fails its own run if the mean differential at the termination is more than 5 mV from the PRBS7 mean, if the latch clock crossings are not 62.5 +-1 ps apart, or if the transistor sampling instant of the handed code is more than 2 codes (3.9 ps) from the model's. The instant gap was 0.07 to 0.15 ps at every corner.

At ss_hot the lane made 27 errors in 127 bits with the step load although its eye is open. The deserialisers' first shift-register flip-flop takes the data converter's output on the same ck8 rise on which that output changes, and at ss_hot it is caught mid-switch in about one cycle in five (doc/failures.md, Clock divider at ss_hot). This row stands in signoff/pending.

## Training on the model

The model bench trains from reset from each of 64 start phases at +200 and -200 ppm with 0.3 UIpp of sinusoidal jitter at 1 MHz and 1 mV rms of noise, the jitter phase spread over its period, and then checks at least 1e6 bits of PRBS31 in every run. The margin is an estimate at 1e-12 from the statistical eye, assuming 0.01 UI rms random jitter and 1 mV rms noise.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| lock, worst of 128 runs (word clocks) | 1186 | 1314 | 1328 | 1698 | at most 4000 |
| start phases at each offset | 64 | 64 | 64 | 64 | 64 |
| PRBS31 errors, all runs | 0 | 0 | 0 | 0 | 0 |
| PRBS31 bits, shortest run | 1000003 | 1000003 | 1000003 | 1000003 | at least 1e6 |
| margin at 1e-12, estimate (UI) | 0.2450 | 0.2680 | 0.2135 | 0.1933 | at least 0.15 (stretch) |
| CTLE code from the channel sweep | 5 | 5 | 5 | 6 |  |
| bench CPU seconds | 290.1 | 317.8 | 341.3 | 363.2 |  |

doc/plots/training_tt.png shows one training from reset at tt and +200 ppm with the jitter (`make plots-training`), and doc/plots/bathtub_tt.png the bathtub of the even data latch at tt (`make plots-bathtub`), both from the model on the tt parameters of a model bench run.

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

The logic (rtl/, doc/logic.md) runs on clk_2g and on clk_word, clk_2g divided by four. It lints clean in Verilator with -Wall and no waivers, and synthesises in Yosys (5,533 cells and 978 flip-flops before mapping to the kit, `make rtl-synth`). It has not been through the OpenROAD flow yet.

| Figure | Value | Source |
|---|---|---|
| outputs unknown after reset, of output bits checked | 0 of 121 | reset bench (Icarus) |
| logic bench cases, failures | 9, 0 | logic bench: Verilated logic around the model on tests/cases/tt.params |
| cal_fail with a latch beyond its trim range | raised | logic bench, case trim_end_raises_cal_fail |
| functional testbench checks | 24 passed, 0 failed | tests/rtl/logic_test.sh (Icarus), part of `make check` |

The logic bench's cases are training from reset, a start at code 60 at +200 and -200 ppm with the jitter started at 16 phases, error decisions held low (time-out, never lock), a latch beyond its working range (cal_fail), mission mode holding every code while the interpolator moves, one interpolator line an update, a 5 mV offset with two words of latency, an error path whose zero lies near dlev code 17 (tests/cases/tt_error_offset.params), and an interpolator whose phase falls with code, which must never lock (tests/cases/tt_reversed_pi.params). tests/cases/tt.params is synthetic, so these cases test the logic and not the circuit.

## Offset and thresholds

The offset bench draws 12 mV sigma on every device of its deck (front end, buffers, DACs, demultiplexers, and also the bias block and clock buffers, whose mismatch the review's plan did not ask for), with 20 fixed seeds (1001 to 1020). Each seed's tables come from one operating point and one transient that steps the trims, the Verilated logic calibrates on them, and the residual is measured on transistors after cal is released.

Each weight of every current DAC is built from unit devices with a draw each on 0.15 V of source degeneration (doc/blocks.md, Current DACs). The residual is the midpoint of the rising and falling flips on a slow pad ramp, read as pad levels and taken to the latch input with the pad gain at DC.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| residual after calibration, worst (mV) | **11.67** | 7.85 | not run | **20.0 (floor)** | at most 10 |
| residuals measured, of 80 | 80 | 80 | | 78 | |
| seeds | 20 | 20 | | 20 | at least 20 |
| trim range without mismatch, smaller side, codes 8 to 56 (mV) | 85.53 | 96.54 | | 70.18 | at least 60 |
| error threshold at full code from zero input, without mismatch (mV) | 143.60 | 138.83 | | 145.16 | at least 120 |
| the same two over the seeds, least (mV) | 34.42, 85.67 | 52.08, 90.70 | | 35.04, 77.12 | |
| raw latch offset, worst (mV) | 93.01 | 81.37 | | 103.95 | reported |
| CPU seconds | 573.5 | 537.4 | | 553.6 | |

These columns come from single offset runs of this tree (`signoff sim signoff/lane.toml offset --corner tt`, and ss_hot and ff_cold) on a machine shared with other runs, where the same tt run took 417.6 to 573.5 CPU s. ss_cold has not been run with the unit DACs. Over the 20 seeds at tt a bit's current lies between 0.76 and 1.22 of nominal, mostly the draw's common DAC scale, and the carry at code 32 steps by -0.01 to +2.04 LSB. One of the 80 trim tables steps down anywhere, by 0.04 mV.

At tt two residuals exceed 10 mV. Seed 1006's ee ends at code 56 with cal_fail raised and keeps +11.67 mV, because with dlev held at code 32 during calibration its error path sits 51.4 mV off zero and the trim must cancel that too. Seed 1017's do keeps +10.24 mV with its two flips 3 mV apart, one code from where a run with slightly different tables left it at +3.97 mV. At ff_cold the ee latches of seeds 1006 and 1019 end at a bound with cal_fail raised, against 63 and 70 mV of error-path offset, and lie beyond the ramp's 20 mV reach, which the bench prints as its floor. Every error latch would need less than its working range at the dlev code of its own path's zero, which the logic does not search yet. doc/failures.md (Offset bench) gives the figures.

## Interpolator

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| monotonic over 64 codes | yes | yes | yes | yes | yes |
| codes in one period | 64 | 64 | 64 | 64 | 64 |
| INL at the latch clock (degrees) | 2.32 | 2.17 | 2.01 | 4.38 | at most 15 |
| divider edges gained or lost in the skewed code walk | 0 | 0 | 0 | 0 | 0 |
| latch decision lead (ps) | 8.03 | 9.32 | 8.35 | 7.41 | |

The pi bench walks all 64 codes in one transient and measures each latch's decision lead in the same run with an 8 GHz data sine, then walks the code across 63/0 and every quadrant boundary in both directions with 20 ps of skew on the lines. Before the divider was rebuilt from kit latches it lost 6 edges at ss_hot (doc/failures.md, Clock divider at ss_hot).

## Operating point

The op bench runs the lane with the 2 GHz step load on, CTLE code 7, dlev 63 and a 7-bit run at the input. A pair's density is its mean current over its own half period over one device's fins (doc/blocks.md, Latch pair density).

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| least pair density (of J_pfT) | 0.408 | 0.3632 | 0.429 | 0.4537 | at least 0.35 |
| greatest pair density (of J_pfT) | 0.564 | 0.5048 | 0.575 | 0.6353 | at most 0.65 |
| least Vds - Vdsat of tails, clock devices and DAC units (mV) | 62.2 | -71.8 | 10.5 | -37.2 | |
| least Vds - Vdsat with the closed DAC switches (mV) | -169.2 | -142.1 | -150.9 | -192.5 | |
| error-latch output swing at full dlev (mV) | 335 | 302 | 344 | 343.3 | |
| vbn_cs, vbn_dac, vck_cm (V) | 0.362, 0.355, 0.362 | 0.373, 0.514, 0.373 | 0.384, 0.374, 0.384 | 0.354, 0.505, 0.354 | |
| vcm_rx (V) | 0.559 | 0.531 | 0.531 | 0.587 | |

The ss_hot and ff_cold columns come from single op runs of this tree with the unit DACs (`signoff sim signoff/lane.toml op --corner ss_hot`, and ff_cold), and the tt and ss_cold columns from the sign-off run before them. The units' 0.15 V of degeneration puts the latch-trim units below saturation while their latch output holds its low level, which sets the least Vds - Vdsat at both corners (doc/failures.md, Offset bench). A closed DAC switch has its gate at vdd and sits in triode when its latch output is low, while the unit under it still sets the current, so the switches are printed apart. The CML-to-CMOS tails sit 106 to 129 mV below saturation whenever their output is low. They are logged by the bench and not counted. The closest devices at the slow corners are the clock-buffer and interpolator tails.

## Crossed corners

doc/crossed_corners.md gives the ctle, op, pi and lane benches at slow devices with the high supply, fast devices at 85 C with the low supply, and the passives against the devices, run once outside CI. The CTLE capacitor was enlarged for one of them, and the lane makes no error at the four crossed corners where it ran. Four findings stand in signoff/pending: the clock-buffer and interpolator tails below saturation at slow devices, 85 C and fast passives, the reading-pair density under 0.35 at fast devices, 85 C and the low supply, no lock of the model's replay training there, and no operating point for the pi bench's skewed walk at fast devices, -5 C and slow passives.

## Not met yet

signoff/pending lists every row and part that is not met, with its best figure: PRBS7 with the step load at ss_hot, the offset residual, the trim range at ff_cold, the logic's flow and its rows, the flow fault, the error path's own zero search, the d_cosim bit-order run, the lane-to-logic timing and the two crossed-corner items. The flow and d_cosim are not built yet.
