# ligature-rx

ligature-rx is a 16 Gb/s NRZ receive lane for the host-side electrical interface of an optical module's retimer. It takes the signal from the pad through a 100 ohm termination, two switched-degeneration CTLE stages and CML buffers into half-rate five-latch demultiplexers for data and error, and brings both to 8-bit CMOS words at 2 GHz. A 64-code CML phase interpolator places the sampling clock, and the training logic (SystemVerilog) forms 32-bit words at 500 MHz, runs the baud-rate Mueller-Muller CDR and trains the lane from reset: offset calibration, error-threshold adaptation, lock and a PRBS check. It is a schematic-only design on the ASAP7 predictive low-threshold FinFET models at 0.7 V, simulated in ngspice, with a bit-level C++ model around the Verilated logic.

The technique that sets the design apart is current-density-centric sizing. Every current-steering pair is sized from the project's own gm/ID, fT and delay tables of the kit's devices at each corner (tables/), and the latch pairs are held inside 0.35 to 0.65 of the peak-fT density at every corner, which the op bench measures on the running lane. The second one is that the codes the transistor lane runs with are never searched on transistors: the real logic finds them on the model, whose every parameter is measured on the transistors at the same corner in the same run.

```
driver ─ channel ─ pad/ESD ─ term ─ cal switch ─ CTLE ─ CTLE ─┬─ data buffer (fe_trim DAC)  ─ data DEMUX  ─ CML2CMOS x2 ─ 1:4 x2 ─ data[7:0] ─┐
                                                               └─ error buffer (dlev DAC)    ─ error DEMUX ─ CML2CMOS x2 ─ 1:4 x2 ─ err[7:0]  ─┤
ck_i, ck_q (8 GHz) ─ clock buffers ─ PI ─ clock buffers ─ both DEMUX clocks                                                                 │
                                              └─ CML2CMOS ─ ÷2 ─ ÷4 ─ deserialiser clocks, clk_2g ──────────────────────────────────────────┤
                  training logic on clk_2g and clk_word: 8:32 gearbox, MM detector, loop, calibration, dlev, lock, PRBS ◄──────────────────┘
```

## Results

Every circuit figure comes from schematic simulation in ngspice (nothing is drawn or extracted), and every model figure from the bit-level model on parameters measured on the transistors at the same corner in the same run. The figures are those of the clean-clone `.ci/run` of commit dc7e153 held to two cores (doc/datasheet.md, Sign-off run), except the rows that name another run: the worst-seed row from `make worst-seed` on an earlier tree, the cosim row from `make cosim` on commit 5f8798a, the re-acquisition row from the logic bench of commit f2224f8 and the hysteresis row. doc/datasheet.md gives every corner, and signoff/pending lists what is not met yet.

| Figure | Value | Limit | Source |
|---|---|---|---|
| PRBS7 errors at 16 Gb/s, tt | 0 in 127 compared bits | 0 in at least 127 | lane bench, tt (schematic) |
| PRBS7 errors with the 2 GHz step load, mission mode | 0 in 127 at every corner | 0 at every corner | lane_load bench (schematic) |
| Eye at the data-latch input with the step load | 125.2 mVppd and 0.86 UI at ss_hot, 184.0 mVppd and 0.87 UI at ss_cold | at least 50 mVppd and 0.5 UI | lane_load bench (schematic) |
| Eye with every wire load doubled (0.30 fF), step load | 122.0 mVppd at ss_hot, 184.1 mVppd at ss_cold | at least 40 (stretch) | lane_load bench at cwire 0.30 fF (schematic) |
| Worst offset seed on the lane, ss_cold, step load | seed 1011 (do +90.6 mV raw): 0 errors in 127 bits, 201.5 mVppd, 0.80 UI; the bench's 62.5 +-1 ps clock-spacing check misses by 0.23 ps | none in the specification | `make worst-seed` (schematic) |
| Lane words into the logic under d_cosim, tt | 0 errors in 160 and 160 bits at interpolator codes 46 and 56 of one deck, vote signs equal to the model's (+22 from 22 votes, -5 from 5); 5 votes at code 56 (not met) | 0, at least 127, equal, at least 16 votes a code (own rows) | `make cosim` on commit 5f8798a, not in CI (schematic, RTL and model); its run on commit 53c8084 printed no value, because the bench aligned its words one PRBS7 period late (all four cosim rows in signoff/pending) |
| Energy of the lane, tt | 1.39 pJ/bit (31.7 mA at 0.70 V) | at most 2.5 | lane bench, tt (schematic) |
| Model eye against the transistor lane with the step load, mission mode | 2.24% at tt, 0.54 to 5.47% at the other corners | at most 20% | lane_load bench (model and schematic) |
| Lock from 64 start phases at +200 and -200 ppm with 0.3 UIpp at 1 MHz | 1348 word clocks at tt, at most 1569 at any corner | at most 4000 | model bench (model) |
| PRBS31 in mission mode after lock | 0 errors, at least 1e6 bits in each of 128 runs a corner | 0 | model bench (model) |
| PRBS31 in mission mode with the front-end gain ramped to 0.85 and 1.15 after the freeze | 0 errors, at least 1e6 bits in each run, at every corner | 0 (own row) | model bench (model) |
| Margin at 1e-12, estimate with 0.01 UI rms random jitter, 1 mV rms noise and the loop's own phase dither | 0.198 UI at tt, 0.126 UI at ff_cold (not met); 0.270 and 0.212 UI without the dither | at least 0.15 (stretch) | model bench (model) |
| CTLE peaking, least and most | -0.11 and 13.38 dB at ss_hot, -0.14 and 14.92 dB at ss_cold | at most 2, at least 10 | ctle bench (schematic) |
| Offset residual after calibration, 20 seeds at 12 mV sigma | 10.76 mV at tt (not met, one latch of 80), 6.5 to 8.7 mV at the other corners on the kept draws; 20 mV (the ramp's reach) at tt, ss_hot and ss_cold and 15.05 mV at ff_cold on the same seeds drawn in deck order (not met; an uncommitted tree with the front-end units drawn in place) | at most 10 | offset bench (schematic) |
| Front end against the fe_trim reach | 0 of 200 draws beyond it at every corner (sigma 10.7 to 14.4 mV at the data-latch input); a die with 126 mV there calibrates without cal_fail at every corner | none in the specification (rows of our own) | offset bench (schematic) |
| Trim range, error threshold at full code | 70.2 to 96.5 mV; 138.8 to 145.2 mV | at least 60; at least 120 | offset bench (schematic) |
| Latch hysteresis band without mismatch, data samplers at trim 32, 8 and 56 | 4.80, 9.60 to 10.40 and 9.60 to 10.40 mV at tt; 4.00, 12.80 to 13.60 and 17.60 to 18.40 mV at ss_hot; 3.20, 6.40 to 7.20 and 7.20 to 8.00 mV at ss_cold; 4.80, 8.00 to 8.80 and 8.80 to 9.60 mV at ff_cold | none in the specification | hysteresis bench (schematic, commit e83cde1) |
| Interpolator INL, monotonic, divider slips | 1.8 to 4.4 degrees, yes, 0 | at most 15 degrees, yes, 0 | pi bench (schematic) |
| Latch pair density | 0.363 to 0.635 of J_pfT | 0.35 to 0.65 | op bench (schematic) |
| Logic bench, reset test | 0 failures in 25 cases (one more a listed miss), cal_fail raised; 0 of 121 outputs unknown | 0; raised; 0 | logic and reset benches (RTL) |
| Re-acquisition after the front-end gain falls to 0 for 2,000 words in mission mode | LOCK_LOSS raised during the outage, mission mode again 474 and 410 words after the signal returns at +200 and -200 ppm, 0 PRBS31 errors in 100,003 bits after each | none in the specification | logic bench, commit f2224f8, cases mission_outage_2000_words_reacquires_plus_200ppm and _minus_200ppm (RTL on the synthetic tests/cases/tt.params) |
| Channel loss at 8 GHz | 14.30 dB | 14.0 to 14.6 | channel bench |
| Clean-clone CI held to two cores (`taskset -c 0,1`) | 72 min 22 s on a two-core machine, SIGNOFF OPEN (offset_residual at tt), faults 5 of 5, 375 tests passed, 134.2 CPU minutes of bench runs | at most 105 minutes | clean-clone `.ci/run` of commit dc7e153 (doc/datasheet.md, Sign-off run) |
| Logic through the stock OpenROAD flow, slow and fast corners | 0 violations of the router's DRC and the final report, 5% derate; setup slack 0.0467 ns (slow) and 0.1221 ns (fast, a session of its own), hold slack 0.0615 ns (slow) and 0.0187 ns (fast); 7752 cells, 1033 um2, 752 flops with set or reset and 270 plain. LVS is not run, because neither the kit nor the flow's platform has an LVS deck for ASAP7, and the kit's KLayout DRC is not counted, because the platform's ASAP7 deck did not finish on the layout (signoff/pending) | 0, at least 5%, at least 0 | flow bench (the flow's routed layout of the logic, doc/flow.md) |
| Delay from the clk_2g fall to a data or err change at the logic input, step load | 60.30 ps least (ff_cold) to 121.23 ps greatest (ss_hot with the wire load doubled), taken as the flow's input delays | none in the specification | lane_load bench (schematic, doc/blocks.md) |

The lane's codes come from the real logic training on the model at each corner, never from a search on transistors. A 127-bit run proves no error rate, and the model's margin is an estimate with the noise and jitter it names. The plots in doc/plots are made by make targets from simulations: the channel loss (`make plots-channel`), the eye at tt and at ss_cold with the step load (`make plots-eye`, `make plots-eye-load`), the training trace and the bathtub at tt from the model (`make plots-training`, `make plots-bathtub`), the margin scan with every wire load doubled (`make margins`, which also writes doc/margins.md), the device tables and the routed logic from the flow bench (`make plots-layout`).

## Getting started

Two commands do all the set-up on a fresh machine of this project's kind (Debian with the ASAP7 kit under `$PDK_ROOT`, ngspice with its shared library, Icarus Verilog, Verilator and `signoff`):

```
make lane     # builds everything and runs the whole lane at the typical corner
make check    # builds everything and passes the tests
```

`make lane` runs `signoff sim signoff/lane.toml lane --corner tt`. It measures the blocks at tt, writes the model's parameter file, lets the logic train on the model, runs the transistor lane at the codes the logic found, and prints the lane's figures and the model's agreement. Every model, lane, lane_load and cosim run measures its own block set in its own run folder, and no bench or run takes another's results. The eight CTLE responses come from one .ac sweep through an FFTW transform, scaled for the CTLE's compression and checked against a transient pulse (doc/model.md, Pulse responses). doc/blocks.md (Benches) lists the block decks. The whole sign-off is `signoff run signoff/lane.toml`, which `.ci/run` calls on a clean clone. Held to two cores, the clean-clone run of commit dc7e153 took 72 min 22 s on a two-core machine, against the 105 minutes aimed at (doc/datasheet.md, Sign-off run). The lane bench runs at tt alone, and model_agreement comes from the step-load lane at every corner. CI does not run the cosim bench. `make cosim` runs it from a study configuration of its own (build/study/cosim.toml, built by tools/study_bench.sh from benches/cosim.toml and the lane's corners and cells), where `signoff run` judges its four rows. It is one long transistor run at tt, and doc/datasheet.md (Logic on the transistor lane) records its last run. `make worst-seed`, which CI does not run either, takes the offset bench's seed of largest raw offset at ss_cold and runs the step-load lane with that seed's mismatch and trained codes (doc/datasheet.md, Worst offset seed on the lane).

`make check` runs every unit-test program (GoogleTest, one for each tests/test_*.cpp) and the functional testbench of the logic, and it ends with the single line `check: N passed, N failed`. A skipped or disabled test counts as failed. A case known to fail stays in as a listed miss. It records the test property `listed_miss` with the reason, and it is printed but not counted.

The chip team's model is a program of its own. `build/bin/model PARAMS` trains from 64 start phases at +200 and -200 ppm with the jitter and checks PRBS31, `build/bin/model replay PARAMS STIMULUS` replays a lane deck, and `model trace` and `model bathtub` write the training trace and the bathtub. Every corner run of the model, lane or lane_load bench writes `params.txt` into its run folder (for example `build/signoff/lane.sim.model/spec/model/tt/params.txt` after `signoff sim signoff/lane.toml model --corner tt`), and doc/model.md gives the format.

## Tools

- `signoff` is the project's sign-off command and is needed to run the benches. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed in `signoff/pending`, which is the one list of what is not met yet.
- Yosys, OpenROAD, the OpenROAD flow scripts under `$FLOW_HOME` and KLayout with its Python module under `$PYTHON_EXE`, as the machine has them, for the logic's flow bench and its layout picture.
- ngspice 45 with the OSDI BSIM-CMG module of the kit and its shared library (the offset and threshold benches drive it in-process), Icarus Verilog 13 and Verilator 5 as the machine has them, g++ (C++17), GNU make, gnuplot, GoogleTest for the unit tests and FFTW 3 for the transforms of the channel and the CTLE responses (Debian's gnuplot-nox, libgtest-dev and libfftw3-dev, installed by `.ci/run`).

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file; leaf blocks are the sign-off cells, and ctle, demux, frontend, clock_path and lane are parents |
| benches/ | ngspice decks (channel, ctle), the channel model and the testbench wrapper that the cosim bench runs under d_cosim |
| rtl/ | the training logic, one module a file (doc/logic.md) |
| flow/ | the script, configuration and constraints that take the logic through the stock OpenROAD flow (doc/flow.md) |
| src/lane/ | the model, lane and lane_load benches: block measurements, the parameter file, the transistor lane |
| src/model/ | the bit-level model around the Verilated logic, and the logic bench (doc/model.md) |
| src/offset/, src/pi/, src/op/ | the offset and hysteresis benches, the interpolator and operating-point benches |
| src/cosim/ | the cosim bench: the transistor lane's words into the logic under d_cosim |
| src/meas/ | measurements: PRBS, alignment, eye, energy, clock crossings |
| src/flow/ | the flow bench and the readers of the flow's reports |
| src/channel/ | channel loss and the pulse-against-S21 check |
| tools/ | the device table generator, the wire-load margin report generator, the crossed-corner script, CI's CPU table and the plot scripts |
| tables/ | gm/ID, fT and delay tables per corner, generated by tools/tables.cpp (`make tables`) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, block interfaces, logic, model, design review, wire-load margins, crossed corners, failures, plots |
| tests/ | unit tests on GoogleTest with their common main (tests/main.cpp), the RTL testbenches (tests/rtl), planted faults (tests/faults); tests/cases holds inputs the project writes |
