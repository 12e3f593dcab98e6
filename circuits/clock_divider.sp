.subckt clock_divider ck8 ck4 ck2 vdd vss

* The divider uses kit latches and no flip-flop. At ss_hot a DFFHQNx1 needs about 100 ps
* of the 125 ps period for clock to output and setup, and it falls back to its old state
* when an interpolator code step cuts the ck8 high phase below about 63 ps. A latch passes
* its data on as soon as it opens, and the latches held their state on those phases.

* DIVIDE BY TWO
* ck4 is the slave output itself. A kit buffer driving the bare ck4 net of the lane gave an
* edge so fast that ngspice's time step collapsed.
XA vss vdd ck8 t4b t4a DLLx1_ASAP7_75t_L $ toggle master, x1 is enough
XB vss vdd ck8 t4a ck4 DHLx1_ASAP7_75t_L $ toggle slave, x1 is enough
XT vss vdd ck4 t4b INVx1_ASAP7_75t_L $ toggle feedback

* DIVIDE BY FOUR
* Two master-slave pairs with the twist after the second. Every state of the ring lies on
* its cycle, so any start state divides.
XL1 vss vdd ck8 r4b r1 DLLx1_ASAP7_75t_L $ first master, x1 is enough
XL2 vss vdd ck8 r1 r2 DHLx1_ASAP7_75t_L $ first slave, x1 is enough
XL3 vss vdd ck8 r2 r3 DLLx1_ASAP7_75t_L $ second master, x1 is enough
XL4 vss vdd ck8 r3 r4 DHLx1_ASAP7_75t_L $ second slave, x1 is enough
XR vss vdd r4 r4b INVx1_ASAP7_75t_L $ ring twist

* OUTPUT
* r4 switches on the ck8 rise like the shift-register slaves of the deserialisers, and the
* inverter and buffer place the ck2 fall between two slave updates.
XO vss vdd r4 ck2b INVx1_ASAP7_75t_L $ output delay, keeps the twist node light
XB2 vss vdd ck2b ck2 BUFx4_ASAP7_75t_L $ drives 16 word-register pins

Cw_t4a t4a vss {cwire}
Cw_t4b t4b vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_r4b r4b vss {cwire}
Cw_ck2b ck2b vss {cwire}
.ends clock_divider
