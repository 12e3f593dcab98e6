# Crossed corners

The locked corners pair each process with one supply and temperature, and move the passives with the process. We ran the block benches once, outside CI, at corners that the specification's ranges also allow: slow devices at -5 C with the high supply, fast devices at 85 C with the low supply, and the passives (rscale, cscale) moved against the devices. `tools/crossed_corners.sh OUT BENCH...` writes a configuration with these corners and the rows of the named benches, and runs each bench at each corner (`CORNERS="..."` picks some of them). The op bench takes J_pfT from the table of the corner's process, temperature and supply. tables/ holds ff_hot_low for this besides the locked corners, and ss_cold_high takes the ss_cold table (0.665 V against 0.735 V).

| Corner | Process | vdd | Temperature | rscale, cscale |
|---|---|---|---|---|
| ss_cold_high | SS | 0.735 V | -5 C | 1.15 |
| ff_hot_low | FF | 0.665 V | 85 C | 0.85 |
| ss_hot_fast_passives | SS | 0.665 V | 85 C | 0.85 |
| ff_cold_slow_passives | FF | 0.735 V | -5 C | 1.15 |
| ff_hot_low_slow_passives | FF | 0.665 V | 85 C | 1.15 |

## Results

All figures are from the schematic, with the 32-fin bias unit and the ngspice runners' retries described below, from the last run of `tools/crossed_corners.sh` at each corner. The offset bench was not run at these corners.

| Corner | ctle peaking, least and most (dB) | front-end gain at 8 GHz, top code | pair density, least and greatest (J_pfT) | least Vds - Vdsat of tails, clock devices and DAC units (mV) |
|---|---|---|---|---|
| ss_cold_high | -0.13, 15.30 | 4.24 | 0.472, 0.641 | 78.7 |
| ff_hot_low | -0.08, 11.67 | 1.83 | **0.3497**, 0.502 | 79.1 |
| ss_hot_fast_passives | -0.06, 10.61 | 1.26 | 0.382, 0.557 | 12.8 |
| ff_cold_slow_passives | -0.19, 16.77 | 6.48 | 0.426, 0.583 | 78.7 |
| ff_hot_low_slow_passives | -0.14, 14.61 | 3.30 | **0.334**, 0.461 | 67.7 |

| Corner | pi monotonic, codes | INL (deg) | divider slips | latch decision lead (ps) | pi bench CPU s |
|---|---|---|---|---|---|
| ss_cold_high | yes, 64 | 2.33 | 0 | 7.72 | 84 |
| ff_hot_low | yes, 64 | 1.46 | 0 | 7.69 | 105 |
| ss_hot_fast_passives | yes, 64 | 3.95 | 0 | 8.14 | 68 |
| ff_cold_slow_passives | yes, 64 | 6.39 | 0 | 7.69 | 64 |
| ff_hot_low_slow_passives | yes, 64 | 3.31 | 0 | 8.36 | 81 |

| Corner | PRBS7 errors in compared bits, no step load | eye height (mVppd) and width (UI) at the data-latch input | model against transistors, eye height (%) | energy (pJ/bit) | lane bench CPU s |
|---|---|---|---|---|---|
| ss_cold_high | 0 of 127 | 190.0, 0.836 | 3.69 | 1.359 | 523 |
| ff_hot_low | not run: the training on the model did not lock | | | | |
| ss_hot_fast_passives | **27 of 127** | 67.1, 0.881 | 4.51 | 1.376 | 628 |
| ff_cold_slow_passives | not run: the threshold tables' deck found no operating point | | | | |
| ff_hot_low_slow_passives | 0 of 127 | 152.7, 0.799 | 4.89 | 1.168 | 664 |

The ss_cold_high density row takes J_pfT from the ss_cold table, and the ff_hot_low_slow_passives row from the ff_hot_low one. The limits are those of the locked rows: pair density 0.35 to 0.65, peaking at most 2 dB and at least 10 dB, INL at most 15 degrees, no slips and no errors.

## What failed and how it was mended

- **CTLE peaking at slow devices and fast passives (mended).** The first run gave 9.63 dB of peaking on the top code against at least 10, and a front-end gain of 1.18 at 8 GHz. The largest degeneration capacitor went from 400 fF to 600 fF a side, which now gives 10.61 dB there. The gain of 1.26 at this corner stays below the 1.5 budgeted at ss_hot.
- **Tail headroom at slow devices and fast passives (mended).** With resistors 15% low, the constant-swing replica raises every tail current by 15% to keep the 0.15 V drops, and the slow devices need a larger Vdsat for it. The interpolator tails fell to 22.3 mV and the input clock-buffer tails to 23.8 mV below saturation (6.9 mV above at ss_hot). The bias unit now has 32 fins instead of 16, in the replica and in every tail on vbn_cs, so each tail carries the same current with about 30 mV less Vdsat. The least margin there is now 12.8 mV above saturation.
- **No operating point with fast devices at 85 C and 0.665 V (mended in the runners).** The op bench's .op, and later the pi and lane decks, failed at ff_hot_low with every node NaN after ngspice's transient fallback. Cutting the deck apart found no single node at fault, while a DC sweep of temperature at the same supply followed one smooth solution, so the solver's start from zero was at fault and not the circuit. A deck whose operating point fails, and which sets no nodesets of its own, now runs once more from the last point of a temperature walk started at 25 C, -5 C or 85 C, whichever converges first, and failing those from a point found with larger node shunts (below). The op bench's .op at ff_hot_low and the pi bench's skewed walk were walked from -5 C, the pi code walk from 25 C, and the op bench's .op at ss_cold_high from 25 C.
- **Reading-pair density below 0.35 at fast devices, 85 C and 0.665 V (open).** The reading pairs run at 0.3497 of J_pfT at ff_hot_low and 0.334 with the slow passives. The latch current is set through resistors by the clock common-mode replica, while J_pfT follows the devices, so fast devices with high resistors sit lowest. Fewer reading fins would raise every corner's density, but the holding pair already runs at 0.636 at ff_cold and the trim range at ff_cold is short, so the latch needs a change of its own.
- **Slip counted at a window edge at fast devices, 85 C, slow passives (mended in the bench).** The first pi run counted one clk_2g edge missing in its last window, with clk_2g rising every 0.494 to 0.531 ns over the whole walk. The window opened 2 ps before a clk_2g edge passed mid-level, and the edge counter armed itself from the window's first sample, so that edge counted in neither window. Edges are now found over the whole waveform and kept by time in each window, and the same corner gives 0 slips.
- **PRBS7 errors at slow devices, 85 C and fast passives (open).** The lane made 27 errors in 127 bits with an open eye (67.1 mVppd, 0.88 UI), as at ss_hot (26 without the step load, 27 with it). We take it to be the same deserialiser retiming fault that signoff/pending lists for ss_hot. It was not checked at the flip-flop here, and a fix of that fault needs this corner too.
- **Training on the model did not lock at ff_hot_low (open).** With the parameters measured at ff_hot_low, the logic passed the offset and threshold steps and then stayed in its lock step for 3200 words at 0 ppm on the lane's repeated PRBS7, with the interpolator code held at 51 to 53. Its lock windows held 0 to 45 nonzero Mueller-Muller votes against the 64 the lock detector needs (101 at ss_cold_high). The start offset of the stimulus made no difference (110 to 150 ps), and the model bench's own training (PRBS31, +200 ppm, jitter) locked in 994 words on the same parameters. The lane deck itself was not reached.
- **No operating point for the lane bench's latency and threshold decks at ff_cold_slow_passives (latency mended, thresholds open).** The latency deck, which carries the back end's kit flip-flops, failed its operating point by every stepping method, with 16-fin units as well, and the temperature walks from 25 C and 85 C failed at their first points. With 10 nS on every node in place of the deck's own 100 pS, dynamic gmin stepping reached the point at -5 C, and the deck with its own shunts then ran from it as nodesets. The runners now try that when every walk fails. The bench then stopped at the threshold tables' deck ("Transient op failed, timestep too small"), which drives ngspice through its shared library and has no such retry, so the lane deck was not reached.

## Locked corners after the bias unit change

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| least pair density, before and after (J_pfT) | 0.408, 0.408 | 0.363, 0.361 | 0.429, 0.425 | 0.454, 0.455 |
| greatest pair density, before and after (J_pfT) | 0.564, 0.564 | 0.505, 0.503 | 0.575, 0.572 | 0.635, 0.636 |
| least Vds - Vdsat of tails, clock devices and DAC units, before and after (mV) | 62.2, 83.1 | 6.9, 36.4 | 10.5, 38.7 | 108.6, 108.2 |
| vbn_cs, before and after (V) | 0.362, 0.313 | 0.373, 0.314 | 0.384, 0.333 | 0.354, 0.310 |
| interpolator INL, before and after (deg) | 2.32, 2.38 | 2.17, 1.86 | | 4.38, 4.36 |
| latch decision lead, before and after (ps) | 8.03, 8.04 | 9.32, 10.22 | | 7.41, 7.41 |
| CTLE peaking of the top code, before and after (dB) | 13.94, 13.92 | 13.38, 13.36 | 14.92, 14.90 | |
| front-end gain at 8 GHz, before and after | 3.16, 3.15 | 2.38, 2.31 | 3.95, 3.85 | |

The "before" figures are those of the datasheet. The interpolator stayed monotonic over 64 codes with no slips at tt, ss_hot and ff_cold. The lane bench at tt still makes no error in 127 bits, with an eye of 146.5 mVppd and 0.839 UI (147.1 and 0.840 before), 1.380 pJ/bit and 2.27% between model and transistors. The lane_load bench at ss_cold makes no error in 127 bits, with an eye of 171.7 mVppd and 0.830 UI (177.3 and 0.789 before).

The lane_load bench at ff_cold did not finish in the 40 minutes the configuration allows it, with its two wire-load runs side by side. The first 3 ns of its lane deck took 168 CPU seconds with 16-fin units and did not finish in 1200 seconds with 32-fin units, so the change slows the ff_cold transient at least sevenfold. The cause is not known yet, and the change must not land before it is found (doc/failures.md, Crossed corners).
