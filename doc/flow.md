# Logic flow

The training logic (top lane_logic) goes through the stock OpenROAD flow for asap7, from synthesis to a routed GDS, with the platform's own scripts and one hook of ours that only adds to the final report. flow/run.sh runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow` from the project root, and any make target of the flow can be passed on (`flow/run.sh synth`). The flow bench runs the same script in an empty folder of its own run and reads the flow's final reports. Every figure below comes from the flow's routed layout of the logic, never from a simulation.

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
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 40 ps, 20 ps | routed parasitics cost the longest word-clock path about 30 ps after the repair before routing |
| POST_FINAL_REPORT_TCL | flow/final_slack.tcl | appends the worst setup and hold slack of each corner to 6_finish.rpt |

The flow's `make lvs` is not run, because the asap7 platform has no CDL_FILE and the target fails as installed. The layout is therefore checked by the router's own DRC only.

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

The figures below come from one `signoff sim signoff/lane.toml flow` of commit db5b64b, on the flow's routed layout of the logic. A second run of the same flow a commit earlier, with only the final report made again by hand, gave the same figures to the last digit, so the flow is repeatable on this machine.

| Figure | Value | Limit |
|---|---|---|
| violations (routing DRC, slew, capacitance, fanout) | 0 | 0 |
| derate_pct | 5.00 | at least 5 |
| setup_slack_slow_ns | 0.0415 | at least 0 |
| hold_slack_slow_ns | 0.0608 | at least 0 |
| setup_slack_fast_ns | 0.1458 | at least 0 |
| hold_slack_fast_ns | 0.0194 | at least 0 |

| Design figure | Value |
|---|---|
| cells after synthesis | 6867 (969.4 um2, 978 flops) |
| cells after routing, without fill | 8387 (1062.3 um2), of which 981 tie cells, 412 repair buffers and 78 clock buffers |
| die | 48.4 um square, 50% utilisation |
| worst setup path | clk_2g, slow corner |
| worst hold path | clk_2g, fast corner |

The tie cells are the unused set inputs of the kit's only flop with an asynchronous reset (DFFASRHQNx1), one for each flop. The hold repair pads the register-port inputs, whose least input delay of 20 ps arrives ahead of the clk_2g tree.

The bench took 1835 CPU s (bench_cpu_s) on two threads of a shared machine, of which the tools took 1809 s:

| Step | CPU s |
|---|---|
| synthesis | 34 |
| floorplan and power grid | 74 |
| placement | 112 |
| clock trees and their repair | 78 |
| global routing and its repair | 195 |
| detailed routing | 1236 |
| fill, merge and final report | 79 |

Detailed routing takes two thirds of the run. The step logs of the fault run of db5b64b (Fault, below), which routes the same logic with the net derate removed, split it as follows:

| Detailed routing | Violations after it | CPU s |
|---|---|---|
| pin access | | 165 |
| first pass | 1608 | 470 |
| second pass | 119 | 417 |
| third pass | 33 | 129 |
| three short passes | 0 | 105 |

The second pass costs as much as the first, however few violations the first leaves. Global routing runs a pin access of its own (135 of its 220 CPU s). Most first-pass violations lie on M2.

The flow is therefore about 2.5 times the 12 CPU minutes aimed at for it. A sparser core, cell padding, derated M2 and M3 in global routing and one thread outside the routers were tried (doc/failures.md, Logic flow), and none cut the run, so the settings above are those of db5b64b.

## Fault

tests/faults/flow_derate_cells_only.patch sets the derate on cell delays only, a slip that times net delays without the derate at both corners. It is entered in signoff/lane.toml as flow_derate_cells_only and must fail flow_derate. In a copy of commit db5b64b with the patch applied, in a folder with capital letters, the flow bench completed the flow with 0 violations and every slack positive (setup 0.0436 and 0.1462 ns, hold 0.0614 and 0.0193 ns at the slow and fast corners), and derate_pct read back 0, so flow_derate missed and the other five rows were met. That run took 1891.5 CPU s.

The bench now stops such a run after the floorplan. With the patch on a clone of commit 6080a93, the bench printed derate_pct = 0.00 and bench_cpu_s = 95.9 (user and system time of the whole run 96 s), so the fault rerun costs a twentieth of a full flow.

## Layout

![Routed logic, metals M1 to M6](plots/layout_logic.png)

`make plots-layout` draws the routing layers of the flow bench's 6_final.gds with KLayout (headless, through `$PYTHON_EXE`) into doc/plots/layout_logic.png, and runs the bench first if its GDS is missing. The picture above is from the run of db5b64b.
