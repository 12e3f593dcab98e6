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

The ctle figures come from the run of `tools/crossed_corners.sh` made when the CTLE capacitor was enlarged (below). The op, pi and lane figures come from single runs of the script on this tree, with 16-fin bias units, the unit-device DACs and the latch shift register. All are from the schematic. The offset bench was not run at these corners.

| Corner | ctle peaking, least and most (dB) | front-end gain at 8 GHz, top code | pair density, least and greatest (J_pfT) | least Vds - Vdsat, clock-buffer and interpolator tails (mV) | least Vds - Vdsat, DAC units (mV) |
|---|---|---|---|---|---|
| ss_cold_high | -0.13, 15.33 | 4.26 | 0.4725, 0.6428 | 77.4, 61.3 | -70.1 |
| ff_hot_low | -0.09, 11.67 | 1.82 | **0.3497**, 0.5024 | 55.2, 58.7 | -38.7 |
| ss_hot_fast_passives | -0.06, 10.58 | 1.31 | 0.384, 0.559 | **-23.8**, **-22.2** | -56.2 |
| ff_cold_slow_passives | -0.20, 16.80 | 6.43 | 0.4247, 0.5819 | 143.3, 127.1 | -70.5 |
| ff_hot_low_slow_passives | -0.14, 14.62 | 3.29 | **0.3333**, 0.4619 | 80.6, 77.6 | -68.2 |

| Corner | pi monotonic, codes | INL (deg) | divider slips | latch decision lead (ps) | pi bench CPU s |
|---|---|---|---|---|---|
| ss_cold_high | yes, 64 | 2.29 | 0 | 7.71 | 163 |
| ff_hot_low | yes, 64 | 1.39 | 0 | 7.67 | 136 |
| ss_hot_fast_passives | yes, 64 | 4.45 | 0 | 9.03 | 169 |
| ff_cold_slow_passives | yes, 64 | 6.43 | 0 | 7.71 | 208 |
| ff_hot_low_slow_passives | yes, 64 | 3.28 | 0 | 8.38 | 175 |

| Corner | PRBS7 errors in compared bits, no step load | eye height (mVppd) and width (UI) at the data-latch input | model against transistors, eye height (%) | energy (pJ/bit) | lane bench CPU s |
|---|---|---|---|---|---|
| ss_cold_high | 0 of 127 | 197.7, 0.873 | 1.40 | 1.366 | 717 |
| ff_hot_low | 0 of 127 | 89.32, 0.880 | 4.23 | 1.411 | 894 |
| ss_hot_fast_passives | 0 of 127 | 69.8, 0.874 | 4.12 | 1.388 | 710 |
| ff_cold_slow_passives | 0 of 127 | 219.6, 0.748 | 6.14 | 1.485 | 885 |
| ff_hot_low_slow_passives | **not completed**: the lane deck ran 26 CPU minutes and was stopped | | | | |

The ff_cold_slow_passives pi row comes from a later run, `CORNERS=ff_cold_slow_passives tools/crossed_corners.sh` with the pi bench at commit 53a6150, with the divider held in its start state while the skewed walk's operating point is solved (below). The other pi rows were run before that hold. The ff_hot_low lane row comes from a later run, `CORNERS=ff_hot_low tools/crossed_corners.sh build/crossed lane` at commit 7400073, with the lock window's vote floor at 16 and the two-level lock probe (doc/logic.md, Lock detection). The other lane rows were not run again on that logic. The ss_cold_high density row takes J_pfT from the ss_cold table, and the ff_hot_low_slow_passives row from the ff_hot_low one. The limits are those of the locked rows: pair density 0.35 to 0.65, peaking at most 2 dB and at least 10 dB, INL at most 15 degrees, no slips and no errors. The machine ran other jobs beside these runs, so their CPU seconds are high.

## What failed

- **CTLE peaking at slow devices and fast passives (mended).** The first run gave 9.63 dB of peaking on the top code against at least 10, and a front-end gain of 1.18 at 8 GHz. The largest degeneration capacitor went from 400 fF to 600 fF a side, which gives 10.58 dB there. The gain of 1.31 at this corner stays below the 1.5 budgeted at ss_hot.
- **Tail headroom at slow devices and fast passives (open).** With resistors 15% low, the constant-swing replica raises every tail current by 15% to keep the 0.15 V drops, and the slow devices need a larger Vdsat for it. The input clock-buffer tails sit 23.8 mV and the interpolator tails 22.2 mV below saturation there (6.9 mV above at ss_hot). A bias unit of 32 fins in place of 16, in the replica and in every tail on vbn_cs, left 12.8 mV to spare, but it slowed the lane transient at ff_cold at least sevenfold (the first 3 ns took more than 1200 CPU s against 168 s), so it did not land. The interpolator stays monotonic with 0 slips there and the lane makes no error, but the tails are listed in signoff/pending.
- **No operating point with fast devices at 85 C and 0.665 V (mended in the runners).** The op bench's .op, and later the pi and lane decks, failed at ff_hot_low with every node NaN after ngspice's transient fallback. Cutting the deck apart found no single node at fault, while a DC sweep of temperature at the same supply followed one smooth solution, so the solver's start from zero was at fault and not the circuit. A deck whose operating point fails, and which sets no nodesets of its own, now runs once more from the last point of a temperature walk started at 25 C, -5 C or 85 C, whichever converges first, and failing those from a point found with 10 nS node shunts.
- **Skewed interpolator walk without an operating point at ff_cold_slow_passives (mended in the deck).** With the deserialisers' 32 shift-register clock pins standing in on ck8, the pi bench's skewed walk failed its operating point at ff, -5 C, 0.735 V and resistors 15% high, and neither the temperature walks nor the shunted start reached it. At the balanced clock start the ck8 converter's first inverter rests near mid-rail there (0.410 V), and the deck without the divider failed the same way. The slip deck now holds ck8 low and the divider in the state that the locked corners reach unheld (ck4 high, clk_2g low), and releases them at the first time step. Dynamic gmin stepping then converges, and the walk gives 0 slips. At the four locked corners every pi figure is as before the hold, apart from the CPU seconds. At ff_hot_low the skewed walk now needs no temperature walk, and a rerun there gave the figures of its row.
- **Reading-pair density below 0.35 at fast devices, 85 C and 0.665 V (open).** The reading pairs run at 0.3497 of J_pfT at ff_hot_low and 0.3333 with the slow passives. The latch current is set through resistors by the clock common-mode replica, while J_pfT follows the devices, so fast devices with high resistors sit lowest. Fewer reading fins would raise every corner's density, but the holding pair already runs at 0.635 at ff_cold, so the latch needs a change of its own.
- **Lane deck slow at fast devices, 85 C, 0.665 V and slow passives (open).** With the latch shift register and the unit DACs, the lane deck at ff_hot_low_slow_passives had run 26 CPU minutes, against about 10 for a whole-lane run elsewhere, when we stopped it to free the machine. An earlier run there, with 32-fin bias units and the flip-flop shift register, compared 127 bits with no error (152.7 mVppd, 0.799 UI) in 664 CPU s. Where the time step shrinks was not looked at.
- **DAC units below saturation (open, every corner).** The unit-device DACs sit on 0.15 V of source degeneration, and at some instant every unit falls below saturation, by up to 70.5 mV at these corners, while its latch holds a low output (doc/failures.md, Offset bench).
- **Slip counted at a window edge at fast devices, 85 C, slow passives (mended in the bench).** The first pi run there counted one clk_2g edge missing in its last window, with clk_2g rising every 0.494 to 0.531 ns over the whole walk. The window opened 2 ps before a clk_2g edge passed mid-level, and the edge counter armed itself from the window's first sample, so that edge counted in neither window. Edges are now found over the whole waveform and kept by time in each window.
- **PRBS7 errors at slow devices, 85 C and fast passives (mended with the deserialiser).** Before the deserialiser's shift register was built from latches, the lane made 27 errors in 127 bits there with an open eye, as at ss_hot. With the latch shift register it makes none.
- **Training on the model did not lock at ff_hot_low (mended).** With the parameters measured at ff_hot_low, the logic passed the offset and threshold steps and then stayed in its lock step to the time-out at 0 ppm on the lane's repeated PRBS7, because its lock windows held 0 to 45 nonzero Mueller-Muller votes against the 64 the lock detector needs (101 at ss_cold_high). The model bench's own training (PRBS31, +200 ppm, jitter) locked in 994 words on the same parameters. The replay's noiseless, repeated 127-bit pattern gives the detector too few votes there, and the lane deck was not reached. The floor is now 16, derived for the 32-word window at the least eye. On the rerun the replay locked at 1148 words and handed ctle_code 6, pi_code 52, fe_trim 31, every latch trim at 32 and dlev 39 to the lane deck, which compared 127 bits with no error (model eye 93.10 mVppd against 89.32 on the transistors, 4.23%). The whole lane bench took 894 CPU s, so the deck did not run long at this corner.
- **Threshold-table deck without an operating point at ff_cold_slow_passives (mended).** The latency deck there needed the runners' shunted start, and the threshold tables' deck, which drives ngspice through its shared library, failed its operating point. That deck now holds its latch outputs while the point is solved and has a third start with 1 nS node shunts (doc/failures.md, Offset bench), and the lane bench runs through at this corner. Which of the two reached the point there was not checked.
