# Block interfaces

Every block is one subcircuit in circuits/, named as its file. Ports are listed in the order of the `.subckt` line. Levels are at tt (0.70 V, 25 C) unless a corner is named. The lane is budgeted at 0.645 V on the die (ss_cold, step load on) with resistors 15% high.

## Conventions

- Devices are `nmos_lvt` and `pmos_lvt` with `l=20n` and a fin count. Instance names start with N.
- Every device carries `delvtrand={mmsig*agauss(0,1,1)}`. Decks set `.param mmsig=0`; the offset bench sets 12 mV.
- Every resistor is `{R*rscale}` and every capacitor `{C*cscale}`.
- Every local net of a subcircuit carries a `{cwire}` capacitor to vss (named `Cw_<net>`), ports excluded because the parent owns them.
- CMOS control inputs are full-swing levels of vdd and vss, driven by the bench through 1 kohm.

## Bias units

All current-mode-logic tails are built from one unit so that one constant-swing replica biases them all. The tables in tables/ put J_pfT of nmos_lvt at 12.4 uA/fin at tt (10.4 at the slow corners, 14.2 at ff_cold), so J_pfT/2 is 6.2 uA/fin and J_pfT/5 is 2.5 uA/fin at tt.

| Item | Value at tt |
|---|---|
| unit tail device | nmos_lvt, nfin=32, gate at vbn_cs (0.31 V at tt), Vds 0.13 to 0.19 V in the replica |
| unit current I_u | 100 uA (held at 0.15 V over R_u) |
| unit load R_u | 1500 ohm x rscale |
| a stage with k units | tail nfin=32k, load R_u/k, drop 0.15 V at balance |
| DAC unit device | nmos_lvt, nfin=1, gate at vbn_dac, 6.25 uA (I_u/16) |
| latch clock unit | nmos_lvt, nfin=16, gate at vck_cm, 100 uA at the clock crossing with the reading pair above it |

Because the replica holds I_u times R_u at 0.15 V, a load drop keeps its tt value when rscale moves. The unit tail has 32 fins, at about 3.1 uA/fin, so that its Vdsat stays low where the replica raises the current. With slow devices at 85 C and resistors 15% low, 16-fin tails under the interpolator and the input clock buffers fell 20 to 24 mV below saturation, and 32 fins gain about 30 mV there (doc/crossed_corners.md).

## Latch pair density

The latch has no tail, so the density of its reading and holding pairs needs its own definition. We take a pair's current as the sum of its two drain currents, which is the current of the clock device under it. A pair conducts only in the half period in which its own clock device is driven above the other (the reading pair while ckp is above ckn, the holding pair in the other half), and its current rises from the crossing to the clock peak and falls back. The density of a pair is the mean of that current over one such half period, divided by the fins of one device of the pair. This is the constant tail current that would move the same charge in the same time, so it compares directly with the tail current over one device's fins of a tailed CML stage. The current at the crossing is not used because it is split between the two pairs, and the peak is not used because it lasts only an instant.

The op bench measures every whole half period of all twenty pairs (ten latches in both demultiplexers) in a transient of the running lane with the step load on, and the density rows take the least and the greatest over them, as a share of that corner's J_pfT of nmos_lvt from tables/summary.csv.

## Ports

| Block | Ports |
|---|---|
| termination | rxp rxn vcm_rx vss |
| cal_switch | tp tn cp cn vcm_rx cal vdd vss |
| ctle_stage | inp inn outp outn c0 c1 c2 vbn_cs vdd vss |
| cml_buffer | inp inn outp outn vbn_cs vdd vss, parameters k (tail units) and m (the multiple of its DAC) |
| current_dac | outp outn b0 b1 b2 b3 b4 b5 vbn_dac vdd vss, parameter m (unit multiple) |
| cml_latch | dp dn qp qn ckp ckn vdd vss, parameter k (units) |
| phase_interpolator | ip in qp qn outp outn u0 .. u15 si sq vbn_cs vdd vss |
| clock_buffer | inp inn outp outn vcm_out vbn_cs vdd vss, parameters k, load, fins (outputs AC-coupled, biased at vcm_out) |
| cml_to_cmos | inp inn out vbn_cs vdd vss |
| clock_divider | ck8 ck4 ck2 vdd vss |
| deserialiser | din ck8 ck2 q0 q1 q2 q3 vdd vss |
| bias | ibias vcm_rx vcm_cml vbn_cs vbn_dac vck_cm vdd vss |
| decap | vdd vss |
| trim_return | oddp oddn evenp evenn vbn_dac vdd vss |

Parents include their children by `.include` in the decks only.

| Parent | Ports | Holds |
|---|---|---|
| ctle | inp inn outp outn c0 c1 c2 vbn_cs vdd vss | two ctle_stage |
| demux | dp dn ckp ckn evp evn odp odn te0..te5 to0..to5 vbn_dac vdd vss | five cml_latch, two current_dac (trims at the L3 and L1 outputs) and one trim_return |
| lane | see Lane ports below | every block |

## Lane ports

The lane subcircuit (circuits/lane.sp) takes its ports in this order.

| Port | Direction | Meaning |
|---|---|---|
| rxp, rxn | in | pad inputs after the channel |
| vdd, vss | supply | die supply, behind the package network in the benches |
| cki_p, cki_n, ckq_p, ckq_n | in | quadrature 8 GHz clocks, Q a quarter period after I |
| ibias | in | 50 uA reference current into the bias block |
| c0..c2 | in | ctle_code, shared by both CTLE stages |
| fe0..fe5 | in | fe_trim, front-end offset trim in the data buffer |
| tde0..tde5, tdo0..tdo5, tee0..tee5, teo0..teo5 | in | offset trims of the even and odd data latches and the even and odd error latches |
| dl0..dl5 | in | dlev, error threshold in the error buffer |
| u0..u15, si, sq | in | interpolator unit and polarity lines (doc/pi_decode.md) |
| cal | in | opens the path from the termination and shorts the first CTLE's inputs |
| d0..d7, e0..e7 | out | data and error words, CMOS, updated on the clk_2g fall, bit 0 earliest |
| clk_2g | out | CMOS 2 GHz clock for the logic |

Every control input is a CMOS level, bit 0 the least significant.

## Signal levels

| Net | Common mode | Swing |
|---|---|---|
| pad, termination | vcm_rx = 0.56 V (0.8 vdd) | 300 mVppd after the channel, 75 mVppd at 8 GHz |
| CTLE and buffer outputs | vdd - 0.15 V | |
| latch data and outputs | vdd - 0.15 V | 0.3 V single-ended full swing |
| latch clock pairs | vck_cm, from the replica (0.36 V at tt) | 0.43 to 0.50 Vppd at 8 GHz |
| bench clocks | vdd - 0.15 V | 400 mVppd open circuit behind 50 ohm a side |
| CMOS outputs | rail to rail | |

## Bit order

data[0] and err[0] are the earliest bits of a clk_2g cycle and come from the even latches. data[2i] is the i-th even bit and data[2i+1] the i-th odd bit. In the demux the even sampler is L3, which holds its bit from the rising crossing of ckp, and the odd sampler is L1, which holds from the falling crossing half a clock period later. L2 and L5 update evp and odp together, so the even bit of every output cycle precedes the odd one.

A sampling latch decides 8.0 ps before the clock crossing that starts its hold phase at tt (9.3 ps at ss_hot, 8.3 ps at ss_cold, 7.4 ps at ff_cold). The pi bench measures this lead in the same run as the code walk, with an 8 GHz data sine of the eye's amplitude and slope at the latch input, as the mean of the rising and falling boundaries. A sharper data step gives a shorter lead, so the lead is only meaningful for the slope it was taken at.
