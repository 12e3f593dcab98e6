.subckt deserialiser din ck8 ck2 q0 q1 q2 q3 vdd vss

* SHIFT REGISTER ON CK8 RISE
* Kit latches in master and slave pairs, with no flip-flop. At ss_hot a DFFHQNx1 on ck8 took
* 77 to 93 ps from clock to output, and the next stage was pushed out on high phases of 65 ps.
* Every latch D here settles at least 46 ps before its closing edge at ss_hot. The converter
* output changes 52 to 64 ps after the ck8 rise at every corner, so M0 closes mid-bit.
XM0 vss vdd ck8 din m0 DLLx1_ASAP7_75t_L $ x1, one pin of load
XS0 vss vdd ck8 m0 s0 DHLx1_ASAP7_75t_L $ x1, two pins of load
XM1 vss vdd ck8 s0 m1 DLLx1_ASAP7_75t_L $ x1, one pin of load
XS1 vss vdd ck8 m1 s1 DHLx1_ASAP7_75t_L $ x1, two pins of load
XM2 vss vdd ck8 s1 m2 DLLx1_ASAP7_75t_L $ x1, one pin of load
XS2 vss vdd ck8 m2 s2 DHLx1_ASAP7_75t_L $ x1, two pins of load
XM3 vss vdd ck8 s2 m3 DLLx1_ASAP7_75t_L $ x1, one pin of load
XS3 vss vdd ck8 m3 s3 DHLx1_ASAP7_75t_L $ x1, one pin of load

* HOLD DELAY
* The ck2 fall comes 45 ps (ff_cold) to 83 ps (ss_hot) after a slave update, because the
* divider's inverter and loaded buffer slow down more than a latch. At ss_hot the next slave
* update would then come 33 ps after the ck2 fall, against 27.5 ps of hold needed there. The
* buffers add 15 to 28 ps.
XB0 vss vdd s0 b0 BUFx2_ASAP7_75t_L $ smallest kit buffer
XB1 vss vdd s1 b1 BUFx2_ASAP7_75t_L $ smallest kit buffer
XB2 vss vdd s2 b2 BUFx2_ASAP7_75t_L $ smallest kit buffer
XB3 vss vdd s3 b3 BUFx2_ASAP7_75t_L $ smallest kit buffer

* WORD REGISTER ON CK2 FALL
XP0 vss vdd ck2 b3 p0 DFFLQNx1_ASAP7_75t_L $ x1, 2 GHz only
XP1 vss vdd ck2 b2 p1 DFFLQNx1_ASAP7_75t_L $ x1, 2 GHz only
XP2 vss vdd ck2 b1 p2 DFFLQNx1_ASAP7_75t_L $ x1, 2 GHz only
XP3 vss vdd ck2 b0 p3 DFFLQNx1_ASAP7_75t_L $ x1, 2 GHz only

* OUTPUT DRIVERS
* The latches and buffers keep the polarity and the word register inverts every bit.
XO0 vss vdd p0 q0 INVx2_ASAP7_75t_L $ drives the logic input
XO1 vss vdd p1 q1 INVx2_ASAP7_75t_L $ drives the logic input
XO2 vss vdd p2 q2 INVx2_ASAP7_75t_L $ drives the logic input
XO3 vss vdd p3 q3 INVx2_ASAP7_75t_L $ drives the logic input

Cw_m0 m0 vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
.ends deserialiser
