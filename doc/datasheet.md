# ligature-rx datasheet

ligature-rx receives 16 Gb/s NRZ at the pad and delivers 8-bit data and error words at 2 GHz. Every figure below comes from schematic simulation in ngspice 45 on the ASAP7 models, with ideal resistors and capacitors scaled by the corner and 0.15 fF of wire on every local net. Nothing has been drawn or extracted. Each figure names the bench or deck that made it and the corner.

## Operating conditions

| Corner | Process | vdd | Temperature | rscale, cscale |
|---|---|---|---|---|
| tt | TT | 0.70 V | 25 C | 1.00 |
| ss_hot | SS | 0.665 V | 85 C | 1.15 |
| ss_cold | SS | 0.665 V | -5 C | 1.15 |
| ff_cold | FF | 0.735 V | -5 C | 0.85 |

## Lane at tt

The lane bench (`signoff sim signoff/lane.toml lane --corner tt`, or `make lane`) drives 223 bits of PRBS7 (600 mVppd open circuit behind 50 ohm a side, 15 ps edges) through the channel, the package (50 mohm and 0.25 nH with 10 ohm of damping) and the whole transistor lane, with the step load off. It compares the deserialiser words with the bits sent after a 16-bit lead-in, aligned by delay alone.

| Figure | Value | Limit |
|---|---|---|
| errors | 0 in 127 compared bits | 0, at least 127 bits |
| energy, the whole lane from its supply | 1.37 pJ/bit (31.3 mA at 0.70 V) | at most 2.5 pJ/bit |
| eye height at the data-latch input | 137 mVppd | |
| eye width at the data-latch input | 0.91 UI | |
| mean differential at the termination against the PRBS7 mean | -0.34 mV | within 5 mV (the bench's own check) |
| latch clock crossing spacing, worst error against 62.5 ps | 0.14 ps | within 1 ps (the bench's own check) |
| CTLE code chosen by the pulse search | 6 (pulse eye 81 mVppd) | |
| interpolator code chosen by the crossing sweep | 25 | |
| latency from the compared stream to the words | 37 bits | |

The eye is taken at the latch clock crossings less the latch's 17.5 ps lead, over the 127 compared bits (doc/plots/eye_tt.png). The codes come from the bench's own search on the transistor front end. The CTLE code maximises the eye of one isolated bit's response at the data-latch input, and the interpolator code puts the latch clock crossings nearest the pulse peak. Trims and fe_trim sit at code 32 and dlev at code 48. A 127-bit run proves no error rate. The same deck does not yet simulate at the other corners (doc/failures.md), so no corner figure of the whole lane exists.

## Channel

| Figure | Value | Source |
|---|---|---|
| Differential insertion loss at 8 GHz, 50 ohm ports, without pad and ESD | 14.30 dB (limit 14.0 to 14.6) | channel bench (benches/channel.sp), tt |
| Pulse peak for a 600 mVppd open-circuit bit into 100 ohm | 125.7 mV | `make channel-pulse` |
| Pre-cursor, first and second post-cursors over the peak | 0.119, 0.443, 0.182 | `make channel-pulse` |
| Transient pulse against the S21 prediction, worst sample from -2 to +8 UI | 0.026% of the peak | tests/test_channel.cpp |

## CTLE and front end

Peaking is the gain of the two CTLE stages at 8 GHz over their DC gain. The front-end gain runs from the pad to the data-latch input on the top code, with both demultiplexers as the load and the real bias block.

| Corner | Least peaking | Most peaking | Front-end gain at 8 GHz | Source |
|---|---|---|---|---|
| ss_hot | -0.12 dB | 12.89 dB | 2.22 | ctle bench (benches/ctle.sp) |
| ss_cold | -0.14 dB | 14.31 dB | 3.67 | ctle bench |
| tt | -0.13 dB | 13.05 dB | 2.84 | ctle bench |

The limits are at most 2 dB and at least 10 dB at the slow corners, and a gain of at least 1.5 at ss_hot.

## Bias

| Figure | tt | ss_hot | ss_cold at 0.645 V | ff_cold | Source |
|---|---|---|---|---|---|
| unit current x R_u (target 0.15 V) | 0.1516 V | 0.1499 V | 0.1464 V | 0.1526 V | bias block bench, scratch |
| vbn_cs = vck_cm | 0.361 V | 0.372 V | 0.384 V | 0.354 V | same |
| vcm_rx | 0.560 V | 0.532 V | 0.516 V | 0.588 V | same |
| replica loop phase margin | at least 81 degrees at every corner | | | | same |

These figures come from block benches that are not in the tree.

## Latch and demultiplexer

| Figure | Value | Source |
|---|---|---|
| sampling instant before the clock crossing | 17.5 ps (tt), 17.1 ps (ss_hot), 17.6 ps (ff_cold) | latch block bench, scratch |
| smallest input with no errors, 0.3 Vppd clock | 6 mV (tt), 12 mV (ss_hot, ss_cold) | same |
| offset trim per code near mid-scale | 3.4 mV (tt), 3.1 mV (ff_cold) | same |
| trim at codes 8 and 56 | -99.6 and +111.3 mV (tt), -84.8 and +92.6 mV (ff_cold) | same |

## Clock path

| Figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| interpolator monotonic over 64 codes | yes | yes | yes | interpolator block bench, scratch |
| interpolator INL at the latch clock | 2.36 degrees | 1.92 degrees | 4.55 degrees | same |
| latch clock amplitude | 0.50 Vppd | 0.43 Vppd | 0.50 Vppd | same |

The signed-off pi bench (rows pi_monotonic, pi_codes, pi_slips, pi_inl) is not built yet, so these rows stand in signoff/pending.

## Not yet measured

The offset, op, pi, model, logic and step-load benches are not built. Their rows, with the reason, are listed in signoff/pending, which `.ci/run` prints.
