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
| unit tail device | nmos_lvt, nfin=16, gate at vbn_cs (0.36 V at tt), Vds 0.13 to 0.19 V in the replica |
| unit current I_u | 100 uA (held at 0.15 V over R_u) |
| unit load R_u | 1500 ohm x rscale |
| a stage with k units | tail nfin=16k, load R_u/k, drop 0.15 V at balance |
| DAC unit device | nmos_lvt, nfin=1, gate at vbn_dac (0.51 V at tt), source on 0.15 V of degeneration, 6.25 uA (I_u/16) |
| latch clock unit | nmos_lvt, nfin=16, gate at vck_cm, 100 uA at the clock crossing with the reading pair above it |

Because the replica holds I_u times R_u at 0.15 V, a load drop keeps its tt value when rscale moves.

## Current DACs

Every trim and threshold is a six-bit current_dac, which steers its whole current between its two outputs at every code. Bit b is built from 2^b unit devices of m fins each, 63 units in all, and every unit is its own instance with its own mismatch draw. The kit's mismatch does not shrink with width. A single wide device would carry the full 12 mV threshold sigma, while a weight of 2^b units averages 2^b draws. The units of a bit share one source resistor of 24 kohm/(m 2^b) x rscale, which holds 0.15 V at the unit current. The degeneration ties each bit's current to its resistor, which carries no mismatch in this kit, and a unit's draw then moves its current by about 5% instead of about a third. Each bit has a steering pair at the density of its units and a static inverter for its complement.

The bias block's DAC replica copies one bit of four units, each a single-fin device with its own draw, on the same 0.15 V of degeneration, and its amplifier holds the replica current at 0.15 V over 4 R_u. The amplifier's input pair and mirror are split into single-fin devices for the same reason as the units, because its offset scales every DAC of the die. The trim return's reference device in each demultiplexer sits on the same degeneration to keep tracking the DAC current.

| Instance | Block | m | Unit current at tt |
|---|---|---|---|
| fe_trim | frontend | 2 | 12.5 uA |
| dlev | frontend | 3 | 18.75 uA |
| four latch trims | demux | 2 | 12.5 uA |

The offset bench reads each bit's current at the operating point from the current of its source resistor, which is the sum of its units. In its run at tt (`signoff sim signoff/lane.toml offset --corner tt`, 20 seeds at 12 mV a device) a bit deviates from its DAC's mean unit by 3.9 to 5.2% of a unit over the square root of its unit count, the 31/32 carry steps by -0.01 to +2.04 LSB, and one of 80 latch-trim tables steps down, by 0.04 mV. A draw's DAC currents share a common scale of 0.83 to 1.17, set mostly by the replica amplifier's offset over the 0.15 V drop.

While a sampling latch holds its low level, the trim units on that side leave saturation (by up to 72 mV at ss_hot in the op bench). With the latch outputs balanced at vdd - 0.15 V, as when the latch decides near its threshold, the units keep 0.157 V from drain to source at ss_hot (offset run at ss_hot, nominal operating point). The offset bench holds the sampling latches there while it solves the operating point and reads the bit currents.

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

## Logic under d_cosim

The cosim bench checks the order of bits and words between the lane and the logic. It runs the lane bench's PRBS7 deck at tt and feeds clk_2g, data[7:0] and err[7:0] through adc_bridges into the logic under d_cosim, with Icarus (ivlng) running benches/cosim_top.sv. That testbench wrapper holds the logic's own reset synchronisers, gearbox, clk_word input registers, Mueller-Muller detector and PRBS checker, connected as in lane_logic. The whole lane_logic top cannot be used, because its checker runs only in training steps 4 and 5 and its vote windows only in steps 3 to 5. The register port cannot reach those steps while the deck's codes are fixed, since training needs the cal switch, trims and interpolator fed back into the lane and about 1100 words of lane.

The codes are those the logic trained on the model, as in the lane bench, with two exceptions. The interpolator is held 3 codes either side of the trained code, one ngspice run each, so that the expected vote has a clear sign. dlev is held one code below the trained code, because at the trained code no sampled one reached the error threshold (doc/failures.md, Cosimulation bench).

| Item | Setting |
|---|---|
| adc_bridge | threshold at vdd/2 (in_low = in_high), rise and fall delay 1 ps |
| d_cosim | simulation = "ivlng", delay 1 ps, one output (clk_word) |
| bus order | every bus listed from its top bit (d7 first), because d_cosim gives the first node of a vector port to its most significant bit |
| rst_n | rises at 0.5 ns, after the first clk_2g rise (the bench checks this) |
| check | rises when the first compared bit can reach the outputs, taken at the next clk_word rise |

The word clock's phase against the data is left to the logic's own reset and divider. The checker primes on the first word after check is taken and counts from the next. The deck runs until at least four words are counted at any clk_word phase, 19.75 ns at tt (313 driven bits against 184 in the lane bench). The wrapper writes each counted word, its error word, the detector's vote sum and the checker's count. The bench sums the votes and compares them with the same vote rule applied to the bit-level model's decisions at the same codes, over the same sent bits.

| Figure (cosim bench at tt, schematic and RTL) | Code 48 (trained - 3) | Code 54 (trained + 3) |
|---|---|---|
| errors counted by the logic's checker | 0 in 128 bits | 0 in 128 bits |
| counted words against the sent PRBS7 | 0 bits differ | 0 bits differ |
| err bits set on a data zero | 0 | 0 |
| logic's vote sum (nonzero pairs) | +3 (7) | -1 (1) |
| model's vote sum | +9 | -11 |
| lane's eye at the data-latch input | 125.11 mVppd | 151.58 mVppd |

The cosim bench gave these figures twice, the second time from this tree, with bench_cpu_s of 1883.4 and 2060.8 on a shared machine, about three times the lane bench. Both signs agree, and the signs follow the detector's rule (an early phase votes up). Few ones clear the error threshold even one code below the trained dlev, so the logic formed only 8 votes over both codes, and the code-54 sign rests on a single vote.

## Deserialiser

Each deserialiser shifts its converter's bits through kit latches on ck8 and loads four of them into a word register on the ck2 fall. The shift register is four master and slave pairs (DLLx1, then DHLx1), so every stage takes a bit on the ck8 rise. The word register (DFFLQNx1) reads the slaves through BUFx2 buffers, and its inversion is undone by the INVx2 output drivers. q0 comes from the last slave and holds the earliest bit of the word.

We use latches and no flip-flop on ck8. At ss_hot a DFFHQNx1 took 77 to 93 ps from the ck8 rise to its output, because its slave had not finished switching when ck8 fell 65 ps after the rise, and the next stage was then pushed out past its own rise. In a latch chain each D settles long before its closing edge, and a latch holds a settled state on a short phase.

The converter output changes 52 to 64 ps after the ck8 rise at every corner, close to the ck8 fall, so the first master, which closes on the rise, takes it in the middle of the bit. The ck2 fall trails a ck8 rise through the divider's last latch, an inverter and the loaded BUFx4, and that path stretches more over the corners than a latch does (the fall comes 31 ps after a ck8 rise at ss_hot and 87 ps after it at ff_cold). Read directly, the slaves would change 33 ps after the ck2 fall at ss_hot, against the 27.5 ps of hold the word register needs there. The buffers add 15 to 28 ps, which centres the word register's inputs between ck2 falls at every corner.

The deserialisers put 32 latch clock pins on ck8, and the divider six more. The margins below come from a deck of our own, made outside the project's benches and not kept in the repository: the lane deck of the lane bench cut to 70 bits, step load on, CTLE code 5, interpolator code 29 (schematic), with the crossings taken at half of vdd over both data deserialisers. No bench of the project measures these margins, so they cannot be remade from this tree by a command. The lane and lane_load benches give 0 errors at every corner with this register.

| Corner | ck8 high phase | Converter change after ck8 rise | Least latch setup, hold | Word register setup, hold |
|---|---|---|---|---|
| ss_hot | 61.9 to 63.9 ps | 52.4 to 56.8 ps | 46.7, 52.4 ps | 54.9, 58.3 ps |
| ss_cold | 62.7 to 64.4 ps | 55.1 to 58.7 ps | 51.2, 51.6 ps | 50.1, 63.4 ps |
| tt | 65.8 to 67.3 ps | 56.5 to 61.4 ps | 63.8, 40.1 ps | 39.7, 76.1 ps |
| ff_cold | 66.9 to 68.2 ps | 58.8 to 63.6 ps | 61.4, 30.3 ps | 29.9, 87.6 ps |

At ss_hot the latches need 17.5 ps (DLLx1) and 20 ps (DHLx1) of setup, and the word register 7.5 ps of setup and 27.5 ps of hold (12.5 ps at ff_cold), from our divider deck.

An interpolator code step shortens the ck8 high phase. With the code walked from 62 across the 63/0 step to 1 and back twice in the same deck, with the polarity line 20 ps before and after its unit line, the high phase fell to 56.8 ps at ss_hot and 58.9 ps at ss_cold, and every latch kept at least 42.8 ps of setup.

## Benches

The model, lane, step-load lane and cosim benches each measure the whole block set at their corner in their own run folder before the logic trains on the model. No bench or run takes a result from another, and nothing is kept between runs. The interpolator bench runs its own code walk and skewed walk side by side, with only the cells those two decks hold.

The block set runs in three steps:

- The code walk (walk.sp), the AC sweeps of the front end at the eight CTLE codes (ac.sp) and the DC sweeps of the buffers and CTLE rest levels (buffers.sp) run side by side.
- The transient pulses at the chosen CTLE code and at its reference code (pulse.sp, pulse_reference.sp) and the latency deck (latency.sp) run side by side. The pulses give the compression and the check of the AC responses (doc/model.md, Pulse responses) and the buffer delay.
- The threshold tables run in the bench's own process through ngspice's shared library.

The AC sweeps and two short pulses replace a transient walk of both copies through all eight codes, which took 76 CPU s at tt on its own (model bench, commit 37afa31). Every bench prints blocks_cpu_s (the decks of the first two steps), tables_cpu_s and bench_cpu_s. The model bench of commit 8214514 spent these CPU seconds on its block set (schematic):

| Deck | tt | ff_cold |
|---|---|---|
| walk | 135.5 | 96.6 |
| ac | 6.4 | 7.9 |
| buffers | 7.6 | 6.5 |
| pulse, pulse_reference | 12.0, 12.0 | 8.7, 8.7 |
| latency | 40.4 | 21.5 |
| threshold tables | 27.9 | 19.6 |
| blocks_cpu_s, tables_cpu_s | 218.3, 27.9 | 152.8, 19.6 |

On the shared machine the same deck varies by about a third from run to run (the walk at tt took 126 to 156 s in the benches of that commit). A deck whose operating point fails runs again from a temperature walk, which at ss_cold cost the AC deck 53 s before its 8 s run.
