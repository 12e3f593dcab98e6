# Logic flow

The training logic (top lane_logic) goes through the stock OpenROAD flow for asap7, from synthesis to a routed GDS, with the platform's own scripts and two hooks of ours, one that merges tie cells after global placement and one that only adds to the final report. flow/run.sh runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow` from the project root, and any make target of the flow can be passed on (`flow/run.sh synth`). After the flow, the routed logic is timed once more at each library corner in an OpenROAD session of its own (flow/corner_session.tcl, run through the flow's `run` target). The flow bench runs all of this in an empty folder of its own run and reads the reports. Every figure below comes from the flow's routed layout of the logic, never from a simulation.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNER | WC | synthesis maps against the slow library (the platform's default is the fast one) |
| CORNERS | slow fast, from the WC and BC NLDM lists | every step after synthesis times and repairs both corners |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| ABC_CLOCK_PERIOD_IN_PS | 500 | clk_2g |
| ADDER_MAP_FILE | empty | the kit's full-adder cells made the PRBS error count a ripple chain that missed setup |
| DONT_USE_CELLS | the platform's list and DFFHQx4 | synthesis maps the registers without reset onto the kit's plain DFFHQNx1, a fifth smaller than DFFHQx4 (Flops, below) |
| CORE_UTILIZATION, PLACE_DENSITY | 45%, 0.50 | at 50% and 0.60 the detailed router took about 4 minutes a pass |
| BUFFER_PORTS_ARGS | -inputs | a buffer on the clk_word output sits on the word clock's net, and the tree builder then skips that clock |
| POST_GLOBAL_PLACE_TCL | flow/tie_merge.tcl | merges the tie cells of each 5 um square onto one, at most 16 loads a tie (Flops and tie cells, below) |
| DETAILED_ROUTE_ARGS | the flow's own arguments (-droute_end_iter 64 -verbose 1 -drc_report_iter_step 5) and -no_pin_access | the detailed router takes the pin access points that global routing has already made, which saves its own pin access of about 2 CPU minutes |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 40 ps, 20 ps | routed parasitics cost the longest word-clock path about 30 ps after the repair before routing |
| POST_FINAL_REPORT_TCL | flow/final_slack.tcl | appends the worst setup and hold slack of each corner to 6_finish.rpt |

## Checks on the layout

The routed layout is checked by the detailed router's own DRC (5_route_drc.rpt), and the violations row counts the router's violations together with the slew, capacitance and fanout violations of the final report.

No KLayout DRC count is made, because the only ASAP7 deck on this machine did not finish on the routed logic in the time a bench has. The kit under $PDK_ROOT has no DRC deck for KLayout. The flow's asap7 platform carries one as its KLAYOUT_DRC_FILE (platforms/asap7/drc/asap7.lydrc under $FLOW_HOME, 272 rule outputs), which sets eight threads and KLayout's hierarchical mode. It was run by hand on the GDS of the bench run of commit 64a7a85 through the flow's `drc` target, with only its thread line set to two. After 43 of its outputs it stayed on the latch-up rule ACTIVE.LUP.1, which sizes every device's active area by 30 um over the whole core, for about 19 CPU minutes at one thread while its memory grew to 5.6 GB, and it was stopped there after 24.7 CPU minutes. The bench run itself had stopped on the same rule at its time-out. A second copy with the hierarchical mode also taken out (the deck's tiles of 1 mm then apply) passed that rule but had reached only 93 of the 272 outputs after 17.3 CPU minutes when it was stopped. Its outputs up to there already held 10, 270, 372 and 738 markers under four rules of the FIN, SDT and GATE layers. 270 and 738 are the numbers of DFFHQNx1 and DFFASRHQNx1 flops in the layout, so these look like markers inside the kit's own flop cells, which the router's DRC does not see. This was not examined further. The bench's whole flow already takes about 40 minutes of its 45 on a loaded machine, so the deck is left out of the bench and the KLayout count of flow_violations stays open.

LVS is not run. Neither the kit nor the flow's platform has an LVS deck for ASAP7: the platform sets no KLAYOUT_LVS_FILE or CDL_FILE, so the flow's `make lvs` only writes "LVS not supported on this platform", and the kit under $PDK_ROOT holds the cells' CDL netlists (netlist/) but no extraction or comparison rules for KLayout. A deck of our own for the kit's FinFET devices would be a new piece of sign-off, which we have not written. The layout is therefore not compared with its netlist. The router's DRC reports shorts between nets, but an open would go unseen.

## Flops and tie cells

Registers of control state keep an asynchronous reset. Registers that only carry data take the kit's plain DFFHQNx1 and no reset, because nothing reads them before a load or a word has given them a value:

| Registers | Flops | Why no reset is needed |
|---|---|---|
| u_gearbox: data_part, err_part, err_word | 80 | each byte and word is written before the word clock takes it; the word logic is held in reset for the first word |
| u_regs: load_live, load_values | 84 | a code value is used only with its own load request, whose flags keep their reset |
| data_q, err_q, values_q (clk_word inputs) | 106 | as above, one word later |

data_word keeps its reset, because it also leaves the logic as word, and the reset test requires every output to be known from the assertion of reset on. The reset test (`signoff sim signoff/lane.toml reset`) reads 0 unknown outputs of 121 with these flops.

The kit's only flop with an asynchronous reset (DFFASRHQNx1) has both a set and a reset input, so each of these flops has one of them tied high. Synthesis leaves a single TIEHIx1 on all constant pins, and the floorplan's stock repair gives each pin a tie of its own. Global placement then puts every tie beside its load.

After global placement, flow/tie_merge.tcl groups the ties by master and by 5 um square of the core, keeps in each group of at most 16 the tie nearest the group's centre, moves the other loads onto it and removes the other ties. Detailed placement fills the gaps. The final report shows no slew, capacitance or fanout violation on the tie nets.

| Figure | Every flop with a reset (commit 6d16df3) | Data-only flops plain (commit 64a7a85) |
|---|---|---|
| DFFASRHQNx1 flops | 1008 | 738 |
| DFFHQNx1 flops | 0 | 270 |
| ties from the floorplan's repair | 1011 | 741 |
| ties after the merge (final netlist) | 104 | 93 |
| cells after synthesis, area | 7147, 1000.7 um2 | 6861, 942.6 um2 |

A first version split the single tie of synthesis at the floorplan into ties of 16 loads grouped by instance name. Global routing then needed about 2200 um more wire and the detailed router met more violations than with a tie per load (doc/failures.md, Logic flow), so the grouping is taken from placement instead.

## Word clock

clk_word is clk_2g divided by 4 in the gearbox. A generated clock declared at a flop's own output pin crashes OpenROAD's tree builder on this machine, so under synthesis (the SYNTHESIS define of the flow's slang frontend) rtl/gearbox.sv places a kit buffer, u_gearbox.u_word_clock, after the divider's upper flop, and the SDC declares clk_word at its output. Simulation keeps the plain assignment. This is the only RTL change made for the flow.

After the trees are built, clk_word reaches its registers 419 to 512 ps after the ideal clk_2g edge at the slow corner, against 107 to 147 ps for clk_2g (Results, below), because its path holds the divider flop, an inverter, the buffer and a tree of its own. The RTL expects this. The word registers (data_word, err_word) and the register file's copies that the word logic reads change only on the clk_2g rise at which the divider wraps from 3 to 0, which is the clk_word fall, a whole nanosecond from the rise that takes them. The only word-clock register that clk_2g logic takes (word_running) is used only on that same rise. The SDC gives exactly these registers that budget, and every other crossing is timed on a single cycle. The logic testbench checks the rule on every clk_2g cycle of its run: the word registers and the copies (161 bits) may change only on the rise after a clk_2g fall that saw the divider at 3. `make check` runs it, and a copy whose load_values follow load_live on every cycle fails it.

The release of the word clock's reset (u_reset.rst_sync_n into u_word_reset) is in the same exception, because the divider leaves reset with it and clk_word first rises two clk_2g cycles later. Without it the recovery check of u_word_reset read -415 ps on the synthesised netlist.

With both corners in one OpenROAD session, a generated clock takes its early arrival from one library and its late arrival from the other, so in the flow's own session clk_word's latency at the fast corner read about as late as at the slow one (514 ps in a fast-corner hold path of an earlier run, against 68 ps for clk_2g). The fast-corner rows are therefore taken from a session that reads the fast library alone. A second session reads the slow library alone, and the bench prints each clock's latency from its own corner's session: the latest and earliest rising edge at the clock's register pins, from the ideal clk_2g edge at the port.

## Constraints

flow/constraint.sdc is in ps and fF. Delays of the ports are taken from the clock edge at the logic's own port.

| Ports or clocks | Constraint | Reason |
|---|---|---|
| clk_2g | 500 ps, source latency 0, uncertainty 10 ps | the lane's delays are measured from the clk_2g edge at this port |
| clk_2g | input transition 66 ps (max) and 31 ps (min) | the lane drives clk_2g from a BUFx4_ASAP7_75t_L with about 20 fF, whose output transition at 20 ps in is 66 ps in the kit's slow library and 31 ps in the fast one |
| clk_word | generated, divide by 4, at u_gearbox.u_word_clock/Y; uncertainty 10 ps | |
| all | derate 0.95 early and 1.05 late on cell and net delays | on-chip variation of 5% at both corners |
| data, err | input delay from the clk_2g fall, 60 ps least and 124 ps greatest | the least and greatest delay from the clk_2g fall to a data or err change in the lane_load bench over every corner and both wire loads, plus the 2.26 ps by which the lane's high phase exceeds 250 ps (doc/blocks.md, Timing at the logic input) |
| reg_write, reg_addr, reg_wdata | input delay from the clk_2g rise, 20 to 150 ps | the host drives the port on clk_2g and keeps 150 ps of the cycle |
| reg_rdata | output delay 0 to 150 ps on clk_2g, two-cycle setup | the read decode of 27 addresses alone takes about 430 ps at the slow corner |
| reg_rdata from clk_word registers | false path | these change once a word at no fixed time from a read |
| rst_n | false path | asynchronous, released through reset_sync |
| cal, ctle_code, fe_trim, trims, dlev, pi_unit, pi_sign_i, pi_sign_q, pi_code | output delay 0 to 1000 ps on clk_word | they move at most once a word and the lane settles on them over the word |
| word | output delay 0 to 500 ps on clk_word | word leaves beside clk_word and is taken on its rise, 1 ns after it changes |
| train_step, cal_fail, locked, prbs_ok, mission_mode, train_fail | output delay 0 to 1000 ps on clk_word | flags of clk_word registers |
| outputs, inputs | 2 fF load, BUFx2 drive | |

The clock crossings carry these exceptions:

| From | To | Setup | Hold |
|---|---|---|---|
| u_gearbox data_word and err_word, the u_regs copies (start, load, load_values, prbs31, mission_request, ctle_setting, range_low, range_high, kp_lock_shift, kp_acquire_shift, ki_shift, dlev_shift, lock_bound, dlev_zero), u_reset.rst_sync_n | clk_word | 2 cycles of clk_2g (-start) | launch 1 ns after the capture edge (-start 3) |
| word_running | clk_2g | 2 cycles of clk_2g (-end) | same edge (-end 1) |

The host must take reg_rdata on the second clk_2g rise after it sets reg_addr. A read of a clk_word register that meets a change can take bits of two words.

## Bench

The flow bench (`signoff sim signoff/lane.toml flow`, no corners) removes its flow folder, runs flow/run.sh with WORK_HOME in its run folder and reads the reports with src/flow/reports.cpp. A missing report, a missing corner section or a number that does not parse stops the bench with a message.

The bench runs the flow in two makes. The first ends at the floorplan, whose SDC (2_floorplan.sdc) every later step times with. When a delay kind there carries no derate, the bench prints derate_pct from it and stops, because the slacks of a layout routed without the derate would mean nothing and the route takes half an hour. The other rows then read not measured. Otherwise the second make runs the rest of the flow, and the final SDC must give the same derate as the floorplan's. A derate on objects (cells, nets or pins) that is narrower than the global one stops the bench too, because those objects would then be timed below the derate it prints. The bench then runs the two corner sessions, each a make of its own.

| Figure | Source |
|---|---|
| violations | violations in 5_route_drc.rpt, plus the max slew, max capacitance and max fanout counts in 6_report.json |
| drc, design_rule_violations | the two parts of violations |
| derate_pct | the least derate of set_timing_derate in 6_final.sdc over early and late, cells and nets (2_floorplan.sdc when the run stops there) |
| setup_slack_slow_ns, hold_slack_slow_ns | the slow section that flow/final_slack.tcl appends to 6_finish.rpt in the flow's own session, whose worse corner must match the worst slack in 6_report.json |
| setup_slack_fast_ns, hold_slack_fast_ns | 6_session_fast.rpt, the fast library alone |
| setup_slack_slow_alone_ns, hold_slack_slow_alone_ns, setup_slack_fast_joint_ns, hold_slack_fast_joint_ns | the slow session alone and the fast section of the flow's own session, for comparison |
| clk_word_latency_slow_ns, clk_word_latency_fast_ns (and _early), clk_2g_latency_slow_ns, clk_2g_latency_fast_ns | the latest (and earliest) rising edge at the clock's register pins, from each corner's own session |
| cells, area_um2 | instance count and area in 6_report.json |
| flops_async_reset, flops_plain, tie_cells | instances by master in 6_final.v |
| route_first_pass_violations, route_cpu_s | the detailed router's count after its first pass and the user and system CPU of the step, in 5_2_route.log |
| bench_cpu_s | CPU of the bench and everything it ran |

## Results

The figures below come from one `signoff sim signoff/lane.toml flow` of commit 64a7a85, on the flow's routed layout of the logic. That run also ran the KLayout deck after the corner sessions, and signoff stopped it at its 45-minute time-out while the deck was running (Checks on the layout, above), so the bench printed nothing. Its flow folder was complete up to the corner sessions, and the figures were read from it with the bench's own readers (src/flow/reports.cpp). The bench of commit c9d668d runs no deck and reads the same files.

| Figure | Value | Limit |
|---|---|---|
| violations: routing DRC, slew, capacitance, fanout (no KLayout DRC) | 0, 0, 0, 0 | 0 |
| derate_pct | 5.00 | at least 5 |
| setup_slack_slow_ns | 0.0439 | at least 0 |
| hold_slack_slow_ns | 0.0603 | at least 0 |
| setup_slack_fast_ns (fast session) | 0.1241 | at least 0 |
| hold_slack_fast_ns (fast session) | 0.0207 | at least 0 |

| Timing figure | Slow corner | Fast corner |
|---|---|---|
| worst setup, hold slack in the flow's own session (ns) | 0.0439, 0.0603 | 0.1228, 0.0195 |
| worst setup, hold slack in the corner's own session (ns) | 0.0439, 0.0603 | 0.1241, 0.0207 |
| clk_word latency, latest and earliest register (ns) | 0.512, 0.419 | 0.266, 0.216 |
| clk_2g latency, latest and earliest register (ns) | 0.147, 0.107 | 0.087, 0.063 |

The slow corner reads the same in both sessions. At the fast corner the session of its own moves the worst setup by +1.3 ps and the worst hold by +1.2 ps. Both worst paths lie in the clk_2g domain, which the mixed latency of the word clock does not reach, so the fast rows stand as they read before the split, and the crossings now carry their own fast-corner latency. Each session took about 14 CPU s.

| Design figure | Value |
|---|---|
| cells after synthesis | 6861 (942.6 um2, 738 DFFASRHQNx1 and 270 DFFHQNx1) |
| cells after routing, without fill | 7530 (1002.2 um2), of which 93 tie cells |
| die | 47.8 um square, 48% of the core taken by cells |
| global-routing wire | 37972 um |

The worst setup path at the fast corner runs from a data input into data_word, and the worst hold path is the divider's own loop (u_gearbox.divider[0]). The hold repair pads the register-port inputs, whose least input delay of 20 ps arrives ahead of the clk_2g tree.

## CPU

The tools took 4112 CPU s for the flow and 28 s for the two sessions. The same flow with every flop reset took 1682.8 CPU s in the bench run of commit 6d16df3 and 3327 CPU s in the clean-clone sign-off run of commit 08cbca0, where all eight cores were busy. Every step of this run took longer than in the run of 6d16df3, also the steps the flop change does not touch, so the CPU figures of the two runs mostly compare the load on the machine (6 to 8 on 8 cores through this run):

| Step | CPU s, 6d16df3 | CPU s, 64a7a85 |
|---|---|---|
| synthesis | 24 | 51 |
| floorplan and power grid | 53 | 102 |
| placement, with the tie merge | 110 | 177 |
| clock trees and their repair | 114 | 137 |
| global routing and its repair | 269 | 478 |
| detailed routing | 1023 | 3025 |
| fill, merge and final report | 66 | 143 |

Global routing runs the only pin access of the flow (174 CPU s before, 324 s here). The detailed router's passes compare better by their counts, which do not depend on load:

| Detailed routing | Violations, 6d16df3 | CPU s | Violations, 64a7a85 | CPU s |
|---|---|---|---|---|
| first pass | 1630 | 405 | 1572 | 1039 |
| second pass | 106 | 425 | 98 | 1086 |
| third pass | 65 | 126 | 52 | 411 |
| guides-tile passes | 0 | 40 | 4, 1, 1 | 80 |
| stubborn-tile pass | | | 0 | 350 |

With 270 flops plain, the ties fell from 1011 to 741 before the merge and from 104 to 93 after it, the routed logic lost 292 cells and 56 um2, and each pass of the router met a few per cent fewer violations. The router still needs two full passes of about the same size, and on this layout it went on to a stubborn-tile pass. The flop change alone therefore does not bring the flow near the 12 CPU minutes aimed at for it. Most first-pass violations still lie on M2 (555 of eolKeepOut, 352 rechecks, 118 shorts).

## Fault

tests/faults/flow_derate_cells_only.patch sets the derate on cell delays only, a slip that times net delays without the derate at both corners. It is entered in signoff/lane.toml as flow_derate_cells_only and must fail flow_derate. In a copy of commit db5b64b with the patch applied (a tie per load and the router's own pin access), in a folder with capital letters, the flow bench completed the flow with 0 violations and every slack positive (setup 0.0436 and 0.1462 ns, hold 0.0614 and 0.0193 ns at the slow and fast corners), and derate_pct read back 0, so flow_derate missed and the other five rows were met. That run took 1891.5 CPU s.

The bench now stops such a run after the floorplan. With the patch on a clone of commit 6080a93, the bench printed derate_pct = 0.00 and bench_cpu_s = 95.9 (user and system time of the whole run 96 s), so the fault rerun costs a twentieth of a full flow. With the patch on a clone of commit 64a7a85, `signoff sim signoff/lane.toml flow --corner tt` printed derate_pct = 0 and bench_cpu_s = 159.6, flow_derate missed and the other rows read not measured, so the fault is still caught after the constraint changes. The patch's hunk was moved to the derate's new line.

## Layout

![Routed logic, metals M1 to M6](plots/layout_logic.png)

`make plots-layout` draws the routing layers of the flow bench's 6_final.gds with KLayout (headless, through `$PYTHON_EXE`) into doc/plots/layout_logic.png, and runs the bench first if its GDS is missing. The picture above is from the flow bench run of commit 64a7a85 (`signoff sim signoff/lane.toml flow`, the flow's own routed layout), the run of Results above.
