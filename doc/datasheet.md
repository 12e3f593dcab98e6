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

LANE_TABLE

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
