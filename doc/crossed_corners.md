# Crossed corners

The locked corners pair each process with one supply and temperature, and move the passives with the process. We ran the shortest block benches once, outside CI, at corners that the specification's ranges also allow: slow devices at -5 C with the high supply, fast devices at 85 C with the low supply, and the passives (rscale, cscale) moved against the devices. `tools/crossed_corners.sh OUT BENCH...` writes a configuration with these corners and the rows of the named benches, and runs each bench at each corner. The op bench takes J_pfT from the table corner nearest in process and temperature (named in the script), because tables/ holds the locked corners only.

| Corner | Process | vdd | Temperature | rscale, cscale |
|---|---|---|---|---|
| ss_cold_high | SS | 0.735 V | -5 C | 1.15 |
| ff_hot_low | FF | 0.665 V | 85 C | 0.85 |
| ss_hot_fast_passives | SS | 0.665 V | 85 C | 0.85 |
| ff_cold_slow_passives | FF | 0.735 V | -5 C | 1.15 |
| ff_hot_low_slow_passives | FF | 0.665 V | 85 C | 1.15 |

## Results

All figures are from the schematic.

| Corner | ctle peaking, least and most (dB) | front-end gain at 8 GHz, top code | pair density, least and greatest (J_pfT) | least Vds - Vdsat of tails, clock devices and DAC units (mV) |
|---|---|---|---|---|
| ss_cold_high | -0.13, 15.33 | 4.26 | 0.472, 0.642 | 61.3 |
| ff_hot_low | -0.09, 11.67 | 1.82 | not run: the op bench's operating point gave NaN | |
| ss_hot_fast_passives | -0.06, 10.58 | 1.31 | 0.382, 0.559 | **-23.8** |
| ff_cold_slow_passives | -0.20, 16.80 | 6.43 | 0.425, 0.581 | 79.4 |
| ff_hot_low_slow_passives | -0.14, 14.62 | 3.29 | not run: the op bench's operating point gave NaN | |

The ctle figures are after the fix below. The pi, offset and lane benches were not run at these corners.

## What failed

- **CTLE peaking at slow devices and fast passives.** The first run gave 9.63 dB of peaking on the top code against at least 10, and a front-end gain of 1.18 at 8 GHz. The largest degeneration capacitor went from 400 fF to 600 fF a side, which gives 10.58 dB there (doc/failures.md, Crossed corners). The gain of 1.31 at this corner stays below the 1.5 budgeted at ss_hot.
- **Tail headroom at slow devices and fast passives.** With resistors 15% low, the constant-swing replica raises every tail current by 15% to keep the 0.15 V drops, and the slow devices need more Vgs for it. The least Vds - Vdsat falls to -23.8 mV, against 6.9 mV at ss_hot, on the tails that were already the closest there (the interpolator and clock-buffer tails). It is listed in signoff/pending as crossed-tail-headroom.
- **Op bench at fast devices, 85 C and 0.665 V.** The bench's own operating point returned NaN at both fast-hot corners, so no figure exists there. Whether a circuit or the solver is at fault is not known yet. It is listed as crossed-op-fast-hot.
