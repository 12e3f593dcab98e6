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

A draw of the offset bench is one transient at a 4 ps maximum step, driven through ngspice's shared library, which stops at the end of each latch hold to read the decisions and change codes.

| Step of a draw | Time |
|---|---|
| bit currents read | first stop, 2 ps |
| cal on | 50 ps |
| clock phase read | 135 ps |
| first trim search | first even stop from 150 ps |
| trim searches | 6 bits over 7 clock periods, then 4 bits over 5 around the predicted flip |
| final codes, cal released | the stop after the last trial |
| zero-pad window | one clock period, from one period after the release |
| ramp | 1.5 mV a half period at the latch input of the path with the larger pad gain, down, up and down |
| end | 30 ps after the last ramp stop |

The nominal session steps the pad by 20 mV from 250 to 500 ps to measure the pad gains, turns cal on at 500 ps and starts its five levels 200 ps later, after the front end's step response.

The hysteresis bench (`make hysteresis`, with HYSTERESIS_CORNERS for corners other than tt) runs the offset bench's nominal session and then one more session on the same deck without mismatch, with cal off. Both data-sampler trims are set to codes 32, 8 and 56 in turn, and at each code fe_trim is set to the code whose nominal shift brings the data-latch input nearest the mean of the two flips that the nominal tables predict, so that the pad moves only a few mV about zero, where the front end keeps its small-signal gain. The pad starts 6 mV (at the data-latch input) below the lower flip that the nominal tables predict and moves one step a clock period, 0.8 mV at the data-latch input, down until both data samplers decide 0, up until both decide 1, and down again until both decide 0. The level changes at the stop after the odd sampler's decision, so each sampler decides once on every level. The rising flip is read on the up leg and the falling flip on the down leg, at the pad, and the band between them is taken to the latch input with the nominal pad gain, to one step. A leg ends after at most 79 steps (twice a 30 mV reach, and four to turn), and a sampler with a flip missing fails the bench. It prints band_mid_mv, band_low_code_mv and band_high_code_mv, the wider of the two samplers at each code, and took 124.9 CPU s at tt, 208.1 s at ss_hot, 99.6 s at ss_cold and 136.4 s at ff_cold (commit e83cde1). It has no rows, so it stays out of the sign-off configuration and CI. tools/study_bench.sh gives it a configuration of its own under build/study with the lane's corners and cells.

The offset bench prints the band of every calibrated latch from its residual ramp (rising less falling flip, to one ramp step) as band_widest_mv, and the band of the latches at the least and at the greatest trim code used over the 20 seeds (band_least_code_mv, band_greatest_code_mv, the wider where several latches share the code).

## Front-end units

Each side of the input pair of both CTLE stages and of both buffers, and each tail side of the CTLE stages, is eight parallel units of an eighth of the fins, each its own instance with its own draw (Nip0 to Nip7 and Nin0 to Nin7 for a pair, Ntp and Ntn for the CTLE tails). The nominal circuit is the same as with one device a side. As with the DAC units, a single wide device would carry the whole 12 mV threshold sigma.

| Stage | Pair unit | Tail |
|---|---|---|
| ctle_stage (x2) | nfin=48, 8 a side (384) | nfin=16, 8 a side (128) |
| cml_buffer, data (k=10) | nfin=30, 8 a side (240) | one device, nfin=160 |
| cml_buffer, error (k=6) | nfin=18, 8 a side (144) | one device, nfin=96 |

The buffer's tail is shared by both sides, so its draw changes only the gain. With single devices the front end put 34 mV sigma on the data-latch input at fe_trim 32 at tt (offset bench on the tree of commit 89a74c3, schematic), while fe_trim moves it by about 95 mV from code 32 without mismatch. With the units the sigma is 12.74 mV and no draw of 200 lies beyond the reach at any corner (doc/datasheet.md, Offset and thresholds).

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

The codes are those the logic trained on the model, as in the lane bench, except the interpolator and dlev. One ngspice run holds two interpolator codes. It starts at least 3 codes below the trained code and walks to at least 3 codes above it, so that the expected vote has a clear sign at each. The detector votes only on a pair of ones that fall on either side of the error threshold, and at the trained dlev the lane's ones can sit almost all below it (doc/failures.md, Cosimulation bench). Each lane therefore sets dlev at each held code to the code at which about half of its own sent ones set err there.

For the transistor lane, the count comes from its own error decisions in a short deck of its own (the split deck). It holds the first code and steps dlev through three codes, one to three below the model's, each over one whole PRBS7 period (127 bits), walks as the cosim deck does, and steps dlev through three codes again at the last code. The bench reads the deserialiser's data and err outputs on the clk_2g rises, aligns the data to the sent PRBS7, and counts at each tried code the sent ones whose err is set. It takes the code whose share lies nearest half. The tried codes lie below the model's, because at the model's own code the lane's error latches set err on almost none of the ones in the run of commit 5f8798a (Design failures, Cosimulation bench, attempt 6). The error latches decide in this count, so their offset and hysteresis are inside it, and a window of a whole period holds every pattern position that the cosim deck counts over its 128 bits or more. The bench also reads the error-latch input at the latches' own sampling instants and prints, beside each count, how many of the same ones lie above the threshold from those analog values, and the code that would split them evenly. For the model, the count comes from its decisions at every dlev code within 16 of the trained one, over one PRBS7 period at each held code. The cosim deck then steps dlev from the first code's value to the last code's at the first step of the walk.

The bench chooses the two codes and the words it counts at each from the model before any transistor run. Among offsets of 3 to 6 codes either side and 4 to 10 counted words at each code, it takes the deck with the fewest driven bits in which the model, at its own dlev, gives at least 16 nonzero vote pairs at each code wherever the word boundary falls. The row cosim_vote_pairs asks the same 16 of the logic's detector on the transistor lane's words.

| Item | Setting |
|---|---|
| adc_bridge | threshold at vdd/2 (in_low = in_high), rise and fall delay 1 ps |
| d_cosim | simulation = "ivlng", delay 1 ps, one output (clk_word) |
| compiled wrapper | copied into the run folder and named in sim_args by its bare name (cosim_top.vvp) |
| bus order | every bus listed from its top bit (d7 first), because d_cosim gives the first node of a vector port to its most significant bit |
| rst_n | rises at 0.5 ns, after the first clk_2g rise (the bench checks this) |
| check | rises when the first compared bit can reach the outputs, taken at the next clk_word rise |
| walk | one code every 500 ps, every line of a step changed together with a 10 ps edge |
| dlev | the first code's value until the first step of the walk, then the last code's, with a 10 ps edge |
| split deck | dlev changed with a 10 ps edge after each window, the next window counted from a clk_2g period (500 ps) later, every window starting half a bit from a sampling instant |
| settling allowance | 250 ps after the last step |

ngspice lowercases every netlist line, sim_args included. A wrapper named by its path would be missing in a clone under a folder with capitals, and Icarus would then print "Unable to open input file" while ngspice hangs or ends with exit 0. The bench therefore passes only the bare name, which the deck refuses to take with a folder or a capital, and it fails on that line in the ngspice log.

The word clock's phase against the data is left to the logic's own reset and divider. The checker primes on the first word after check is taken and counts from the next, and it counts on through the walk. The wrapper writes each counted word with its record time, its error word, the detector's vote sum and the checker's running count. The bench aligns the counted words to the sent PRBS7 and places each sent bit at its sampling time, taken from the front end's delay to within one UI. A word counts at the first code when all its bits were sampled before the first step, and at the last code when all its bits, and the bit ahead of it that the detector pairs with its first bit, were sampled after the settling allowance. Words in between count at neither code. The checker's errors of a code are the rise of its running count over that code's words. The bench sums the votes and nonzero pairs of each code and compares them with the same vote rule applied to the bit-level model's decisions at that code and its own dlev, held from the start, over the same sent bits.

The logic's bank moves one code a word (2 ns). The deck steps four times as often, which leaves each step four latch clock periods where the pi bench reads its crossings from 100 ps after a step, and keeps the walk 7.5 ns shorter. The settling allowance covers the 10 ps line edges behind 1 kohm, the clock path's delay and the same 100 ps.

Every time of the deck is a bound over the clk_word phase. The wrapper records a word 6 ns after the gearbox takes its last byte, and the gearbox takes a byte within the latency deck's count of clk_2g periods after its last bit is sampled, which we allow one period either way. The walk starts once the words chosen for the first code are sampled at any phase, and the deck runs until the whole words chosen for the last code, sampled after the allowance, are recorded. With four words at the first code, they are recorded by 19.5 ns at the latest.

The figures of the last run, and its CPU, are in doc/datasheet.md (Logic on the transistor lane).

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

## Timing at the logic input

The deserialisers change data[7:0] and err[7:0] on the clk_2g fall, and the logic captures them on the next rise, about 250 ps later. The logic's flow checks that capture against input delays measured on the transistor lane. The lane_load bench measures them on every compared word, with the step load on and the logic in mission mode.

In the lane decks every data and err output carries the load of one logic input.

| Net | Load |
|---|---|
| d0..d7, e0..e7 | 0.6 fF for one flip-flop D pin (DFFHQNx1 is 0.52 to 0.69 fF over the kit's libraries) and {cwire} of wire |
| clk_2g | 20 fF |

We take the delays from the lane deck's own waveforms:

- Every crossing of clk_2g and of the sixteen lines is taken at half the die supply (vdd_die) at that instant. The step load pulls the die supply down to 0.645 V at the slow corners (0.665 V at the source), and the output inverters sit on that rail, so half the corner's vdd would misplace the slower edges.
- The window runs from the clk_2g rise before the first compared word to the rise that reads the last one.
- Each line change is timed from the last clk_2g fall before it. A change more than half the local fall-to-fall period after its fall stops the bench with a message, because it could then reach the capturing rise. A change just ahead of its own fall reads as almost a period late and is stopped by the same rule.
- The clk_2g period is taken from rise to rise and from fall to fall, and the high time from a rise to the next fall.

| Corner | clk_to_data_min_ps | clk_to_data_max_ps | Data changes | Err changes | clk_2g period (ps) | clk_2g high (ps) |
|---|---|---|---|---|---|---|
| tt | 79.39 | 84.78 | 69 | 0 | 499.69 to 500.20 | 251.53 to 251.90 |
| ss_hot | 109.34 | 119.08 | 69 | 25 | 499.70 to 500.30 | 250.86 to 251.19 |
| ss_cold | 104.35 | 112.55 | 69 | 4 | 499.68 to 500.47 | 251.15 to 251.50 |
| ff_cold | 60.30 | 63.27 | 69 | 0 | 499.72 to 500.16 | 251.85 to 252.26 |

The figures come from the lane_load bench on the schematic (`signoff sim -j 1 signoff/lane.toml lane_load --corner C` at commit 25efd2b), at the nominal wire load. The same runs repeat the lane with every wire load doubled (cwire 0.30 fF), which makes the delays 0.9 to 2.2 ps longer.

| Corner, wire loads doubled | clk_to_data_min_ps | clk_to_data_max_ps | Err changes |
|---|---|---|---|
| tt | 80.72 | 86.17 | 4 |
| ss_hot | 111.36 | 121.25 | 25 |
| ss_cold | 106.21 | 114.56 | 6 |
| ff_cold | 61.19 | 64.25 | 0 |

On the merged tree, whose codes moved at ss_hot, ss_cold and ff_cold, the clean-clone sign-off run of commit 54e02bc gave 60.15 to 63.12 ps at ff_cold, 79.39 to 84.78 ps at tt and 104.31 to 112.55 ps at ss_cold (106.30 to 114.64 ps with the wire doubled), and the ss_hot runs of commit 6fa63ba gave 109.31 to 119.07 ps (111.36 to 121.25 ps with the wire doubled), all inside the constraints below. The clean-clone run of commit b7d410c, whose interpolator code at ss_hot is one step higher, gave 60.30 to 63.24 ps at ff_cold, 79.38 to 84.75 ps at tt, 104.31 to 112.53 ps at ss_cold (106.33 to 114.63 ps doubled) and 109.37 to 119.12 ps at ss_hot (111.41 to 121.33 ps doubled), still inside them.

The bench also prints clk_to_data_min_line and clk_to_data_max_line, the line of each extreme numbered 0 to 7 for d0..d7 and 8 to 15 for e0..e7. Both extremes fall on data lines at every corner.

The trained dlev leaves few ones above the error threshold, so the err lines change rarely, and not at all inside the window at ff_cold and at tt with the nominal wire load. In those runs only the data lines set the figures. The err deserialisers are the same subcircuit on the same ck8 and clk_2g nets, with the same load, so their word registers launch as the data ones do. In the waveforms of the nominal runs, read with a script outside the tree, a rising output comes 3 ps (ff_cold) to 9 ps (ss_hot) after a falling one, and the lines of one direction lie within 1 ps of each other.

The logic's flow takes the least minimum over the corners and both wire loads as the -min input delay and the greatest maximum as the -max input delay, both on data and err and relative to the clk_2g fall:

```
set_input_delay -clock clk_2g -clock_fall -min 60 [get_ports {data[*] err[*]}]
set_input_delay -clock clk_2g -clock_fall -max 124 [get_ports {data[*] err[*]}]
```

The SDC's clock falls at 250 ps, while the lane's clk_2g stays high for up to 252.26 ps, so the greatest delay carries the 2.26 ps of difference (121.25 + 2.26, rounded up), and the least delay is rounded down. The delays are measured from clk_2g at the logic's clock input, so the clock's source latency is zero in these constraints. At ss_hot with the wire loads doubled the last change comes 129.21 ps before the capturing rise (121.25 ps against a high time of at least 250.46 ps).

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

Since then the block set and the lane decks are cheaper in three ways, none of which changes what a deck holds:

- The walk takes a 6 ps largest step, and 4 ps at ff_cold, where a 6 ps walk collapsed with the wire load doubled. The latency deck keeps 3 ps, because at 6 ps it collapsed at ss_cold with the wire load doubled.
- Every batch deck switches off ngspice's transient operating point (optran), the last of its fallbacks. On the AC deck at ss_cold the failing first try took 58.8 CPU s with it and 15.8 s without, and the temperature walk that follows took 2.8 s.
- The driver legs of the lane decks are B sources, whose corners set no time-step breakpoints. In the first 3 ns of the lane deck at tt this gave 760 time points against 894 and 100.8 CPU s against 117.6, and the latch input moved by 0.97 mV at most.
- Every block deck without draws (the block set and the threshold tables of the model, lane and step-load lane benches, and the interpolator walks) takes the served cells with each group of identical devices in parallel written as one device with the group's count as its multiplier (`merge_parallel_devices` in src/lane/spice.cpp, into cells_merged.spice of the run folder). Such groups are the 2^b unit sources of each DAC bit, so a DAC holds 30 devices in place of 87, and the eight units of each front-end pair side and CTLE tail side. With every draw at zero the units share every node and every parameter, and the merged device carries exactly their current. The offset bench, the seed lane of `make worst-seed` and the op bench take the cells as served, because they draw or alter each unit or probe units by name. On the step-load lane at tt, run one after the other on the shared machine (`signoff sim signoff/lane.toml lane_load --corner tt`, schematic), the merged cells cut blocks_cpu_s from 288.5 to 149.6, tables_cpu_s from 54.3 to 20.4 and bench_cpu_s from 912.6 to 659.9. Every figure of params.txt agreed to its last printed digit (0.0001 mV or ps) but one sample of one CTLE response (0.036 mV), the sampling instants within 0.0005 ps, and the lane printed the same codes, errors, bits, eye, supply current and clock-to-data delays. The whole-lane deck gained least, about 8% in a 3 ns piece at tt, because its 23,387 equations are mostly the kit cells' parasitic networks, and at ff_cold its first 3 ns had not finished after 263 CPU s merged against 233 s served, so the lane decks keep the served cells. At ff_cold the merged code walk took 35.7 CPU s for its first 6 ns against 66.7 s, and the latency deck 49.4 s against 53.8 s (ngspice alone on one core each, decks of a sign-off run of commit d2f3a65).

The model bench at ss_cold gave blocks_cpu_s 143.5 and bench_cpu_s 226.3, and at ss_hot 160.3 and 223.9, against 328.3 and 416.7, and 274.1 and 362.1, in the clean-clone run of commit 54e02bc (`signoff sim signoff/lane.toml model`, commit d0536c1, schematic). The lock, margin and drift rows came out the same except the lock time at ss_hot (1346 words against 1396).
