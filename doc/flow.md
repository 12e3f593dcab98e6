# Logic flow

The training logic (top lane_logic) goes through the stock OpenROAD flow for asap7, from synthesis to a routed GDS, with the platform's own scripts and two hooks of ours, one that merges tie cells after global placement and one that only adds to the final report. flow/run.sh runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow` from the project root, and any make target of the flow can be passed on (`flow/run.sh synth`). The flow bench runs the same script in an empty folder of its own run and reads the flow's final reports. Every figure below comes from the flow's routed layout of the logic, never from a simulation.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNER | WC | synthesis maps against the slow library (the platform's default is the fast one) |
| CORNERS | slow fast, from the WC and BC NLDM lists | every step after synthesis times and repairs both corners |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| ABC_CLOCK_PERIOD_IN_PS | 500 | clk_2g |
| ADDER_MAP_FILE | empty | the kit's full-adder cells made the PRBS error count a ripple chain that missed setup |
| CORE_UTILIZATION, PLACE_DENSITY | 45%, 0.50 | at 50% and 0.60 the detailed router took about 4 minutes a pass |
| BUFFER_PORTS_ARGS | -inputs | a buffer on the clk_word output sits on the word clock's net, and the tree builder then skips that clock |
| POST_GLOBAL_PLACE_TCL | flow/tie_merge.tcl | merges the tie cells of each 5 um square onto one, at most 16 loads a tie (Tie cells, below) |
| DETAILED_ROUTE_ARGS | the flow's own arguments (-droute_end_iter 64 -verbose 1 -drc_report_iter_step 5) and -no_pin_access | the detailed router takes the pin access points that global routing has already made, which saves its own pin access of about 2 CPU minutes |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 40 ps, 20 ps | routed parasitics cost the longest word-clock path about 30 ps after the repair before routing |
| POST_FINAL_REPORT_TCL | flow/final_slack.tcl | appends the worst setup and hold slack of each corner to 6_finish.rpt |

The flow's `make lvs` is not run, because the asap7 platform has no CDL_FILE and the target fails as installed. The layout is therefore checked by the router's own DRC only.

## Tie cells

The kit's only flop with an asynchronous reset (DFFASRHQNx1) has both a set and a reset input, so each of the 1008 flops has one of them tied high. Synthesis leaves a single TIEHIx1 on all 1011 constant pins, and the floorplan's stock repair gives each pin a tie of its own. Global placement then puts every tie beside its load.

After global placement, flow/tie_merge.tcl groups the ties by master and by 5 um square of the core, keeps in each group of at most 16 the tie nearest the group's centre, moves the other loads onto it and removes the other ties. Detailed placement fills the gaps. In the bench run below this left 104 ties of 1011, and the repairs after it added none back. The final report shows no slew, capacitance or fanout violation on the tie nets.

A first version split the single tie of synthesis at the floorplan into ties of 16 loads grouped by instance name. Global routing then needed about 2200 um more wire and the detailed router met more violations than with a tie per load (doc/failures.md, Logic flow), so the grouping is taken from placement instead.

## Word clock

clk_word is clk_2g divided by 4 in the gearbox. A generated clock declared at a flop's own output pin crashes OpenROAD's tree builder on this machine, so under synthesis (the SYNTHESIS define of the flow's slang frontend) rtl/gearbox.sv places a kit buffer, u_gearbox.u_word_clock, after the divider's upper flop, and the SDC declares clk_word at its output. Simulation keeps the plain assignment. This is the only RTL change made for the flow.

After the trees are built, clk_word reaches its registers about 430 ps after clk_2g reaches its own at the slow corner, because its path holds the divider flop, an inverter, the buffer and a tree of its own. The RTL expects this. Every clk_2g register that the word logic reads changes only on the clk_word fall, a whole nanosecond from the rise that takes it, and the only word-clock signal that clk_2g registers use (word_running) is used only on that fall. The SDC gives the crossings exactly that budget.

Note that with both corners in one session, the generated clock's latency at the fast corner is not a clean fast-corner figure. In a trial run clk_word's network delay in a fast-corner hold path was 514 ps, close to its slow-corner value, against 68 ps for clk_2g. The crossing exceptions leave those hold checks about 650 ps to spare, so they draw no hold repair either way.

## Constraints

flow/constraint.sdc is in ps and fF. Delays of the ports are taken from the clock edge at the logic's own port.

| Ports or clocks | Constraint | Reason |
|---|---|---|
| clk_2g | 500 ps, source latency 0, uncertainty 10 ps | the lane's delays are measured from the clk_2g edge at this port |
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
| clk_2g | clk_word | 2 cycles of clk_2g (-start) | launch 1 ns after the capture edge (-start 3) |
| clk_word | clk_2g | 2 cycles of clk_2g (-end) | same edge (-end 1) |

The host must take reg_rdata on the second clk_2g rise after it sets reg_addr. A read of a clk_word register that meets a change can take bits of two words.

## Bench

The flow bench (`signoff sim signoff/lane.toml flow`, no corners) removes its flow folder, runs flow/run.sh with WORK_HOME in its run folder and reads the reports with src/flow/reports.cpp. A missing report, a missing corner section or a number that does not parse stops the bench with a message.

The bench runs the flow in two makes. The first ends at the floorplan, whose SDC (2_floorplan.sdc) every later step times with. When a delay kind there carries no derate, the bench prints derate_pct from it and stops, because the slacks of a layout routed without the derate would mean nothing and the route takes half an hour. The other rows then read not measured. Otherwise the second make runs the rest of the flow, and the final SDC must give the same derate as the floorplan's.

| Figure | Source |
|---|---|
| violations | violations in 5_route_drc.rpt, plus the max slew, max capacitance and max fanout counts in 6_report.json |
| derate_pct | the least derate of set_timing_derate in 6_final.sdc over early and late, cells and nets (2_floorplan.sdc when the run stops there) |
| setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | the corner sections that flow/final_slack.tcl appends to 6_finish.rpt, whose worst must match the worst slack in 6_report.json |
| cells, area_um2 | instance count and area in 6_report.json |
| bench_cpu_s | CPU of the bench and the whole flow |

## Results

The figures below come from one `signoff sim signoff/lane.toml flow` of commit 6d16df3, on the flow's routed layout of the logic. Trial flows of the same settings outside the bench gave the same figures to the last digit, so the flow is repeatable on this machine.

| Figure | Value | Limit |
|---|---|---|
| violations (routing DRC, slew, capacitance, fanout) | 0 | 0 |
| derate_pct | 5.00 | at least 5 |
| setup_slack_slow_ns | 0.0371 | at least 0 |
| hold_slack_slow_ns | 0.0599 | at least 0 |
| setup_slack_fast_ns | 0.1183 | at least 0 |
| hold_slack_fast_ns | 0.0197 | at least 0 |

| Design figure | Value |
|---|---|
| cells after synthesis | 7147 (1000.7 um2, 1008 flops) |
| cells after routing, without fill | 7822 (1058.1 um2), of which 104 tie cells |
| die | 49.2 um square, 48% of the core taken by cells |
| global-routing wire | 40414 um |
| worst setup path | clk_2g, slow corner |
| worst hold path | clk_2g, fast corner |

The hold repair pads the register-port inputs, whose least input delay of 20 ps arrives ahead of the clk_2g tree.

The bench took 1682.8 CPU s (bench_cpu_s) on two threads of a shared machine, of which the tools took 1659 s:

| Step | CPU s |
|---|---|
| synthesis | 24 |
| floorplan and power grid | 53 |
| placement, with the tie merge | 110 |
| clock trees and their repair | 114 |
| global routing and its repair | 269 |
| detailed routing | 1023 |
| fill, merge and final report | 66 |

Global routing runs the only pin access of the flow (174 of its 269 CPU s). Detailed routing split as follows:

| Detailed routing | Violations after it | CPU s |
|---|---|---|
| first pass | 1630 | 405 |
| second pass | 106 | 425 |
| third pass | 65 | 126 |
| guides-tile pass | 0 | 40 |

The second pass still costs as much as the first. Most first-pass violations lie on M2.

CPU on this machine moves with the load from other jobs, by up to about 20% between these trials and by 28% in the clean-clone sign-off run of commit b7d410c, where the same layout took 2151.2 CPU s with all eight cores busy. The same settings in a trial flow outside the bench (trial C of doc/failures.md, Logic flow) took 1787 CPU s against the bench's 1683, for the same layout, and the pin access of global routing alone took 141 s there against 174 s in the bench. The settings were therefore compared on what does not depend on load. The detailed router's own pin access is no longer run (124 to 144 CPU s in the trials of commit a37fb81), and with the ties merged detailed routing ends after its first guides-tile pass, without the guides-tile and stubborn-tile passes that took 123 and 154 CPU s in the two trials with a tie per load. The flow is still about 2.3 times the 12 CPU minutes aimed at for it, because the first two detailed-routing passes take about 14 CPU minutes between them.

## Fault

tests/faults/flow_derate_cells_only.patch sets the derate on cell delays only, a slip that times net delays without the derate at both corners. It is entered in signoff/lane.toml as flow_derate_cells_only and must fail flow_derate. In a copy of commit db5b64b with the patch applied (a tie per load and the router's own pin access), in a folder with capital letters, the flow bench completed the flow with 0 violations and every slack positive (setup 0.0436 and 0.1462 ns, hold 0.0614 and 0.0193 ns at the slow and fast corners), and derate_pct read back 0, so flow_derate missed and the other five rows were met. That run took 1891.5 CPU s.

The bench now stops such a run after the floorplan. With the patch on a clone of commit 6080a93, the bench printed derate_pct = 0.00 and bench_cpu_s = 95.9 (user and system time of the whole run 96 s), so the fault rerun costs a twentieth of a full flow.

## Layout

![Routed logic, metals M1 to M6](plots/layout_logic.png)

`make plots-layout` draws the routing layers of the flow bench's 6_final.gds with KLayout (headless, through `$PYTHON_EXE`) into doc/plots/layout_logic.png, and runs the bench first if its GDS is missing. The picture above is from the flow bench of commit d3819a8, with the ties merged (`signoff sim signoff/lane.toml flow`, the flow's own routed layout). That run met the six rows with the same figures as the bench run of 6d16df3 and took 2007 CPU s, with the first two detailed-routing passes at 550 and 603 s against 405 and 425 s there, on a busier machine.
