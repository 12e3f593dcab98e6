.subckt clock_divider ck8 ck4 ck2 vdd vss

* DIVIDE BY TWO
XT4 vss vdd ck8 ck4 ck4 DFFHQNx1_ASAP7_75t_L $ toggle flop, x1 is enough

* DIVIDE BY FOUR
* A two-bit twisted ring has no illegal state, so any start state divides.
XJ1 vss vdd ck8 j2b j1 DFFHQNx1_ASAP7_75t_L $ ring stage, x1 is enough
XJ2 vss vdd ck8 j1 j2 DFFHQNx1_ASAP7_75t_L $ ring stage, x1 is enough
XR vss vdd j2 j2b INVx1_ASAP7_75t_L $ ring twist

* OUTPUT BUFFERS
* ck4 is the toggle node itself. A kit buffer driving the bare ck4 net of the lane gave an
* edge so fast that ngspice's time step collapsed.
* ck2 is taken after the ring twist on purpose. The extra inverter delay moves the word
* register's capture further behind the shift-register update, which is tightest at ff_cold.
XB2 vss vdd j2b ck2 BUFx4_ASAP7_75t_L $ drives 16 word-register pins

Cw_j1 j1 vss {cwire}
Cw_j2 j2 vss {cwire}
Cw_j2b j2b vss {cwire}
.ends clock_divider
