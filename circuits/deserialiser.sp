.subckt deserialiser din ck8 ck2 q0 q1 q2 q3 vdd vss

* SHIFT REGISTER ON CK8 RISE
XS0 vss vdd ck8 din s0 DFFHQNx1_ASAP7_75t_L $ x1, two pins of load
XS1 vss vdd ck8 s0 s1 DFFHQNx1_ASAP7_75t_L $ x1, two pins of load
XS2 vss vdd ck8 s1 s2 DFFHQNx1_ASAP7_75t_L $ x1, two pins of load
XS3 vss vdd ck8 s2 s3 DFFHQNx1_ASAP7_75t_L $ x1, one pin of load

* WORD REGISTER ON CK2 FALL
* Both ck2 edges trail a ck8 rise by a flip-flop and a buffer delay, so the capture
* lands after the shift register has settled and well before its next update.
XP0 vss vdd ck2 s3 p0 DFFLQNx1_ASAP7_75t_L $ x1, 2 GHz only
XP1 vss vdd ck2 s2 p1 DFFLQNx1_ASAP7_75t_L $ x1, 2 GHz only
XP2 vss vdd ck2 s1 p2 DFFLQNx1_ASAP7_75t_L $ x1, 2 GHz only
XP3 vss vdd ck2 s0 p3 DFFLQNx1_ASAP7_75t_L $ x1, 2 GHz only

* OUTPUT DRIVERS
* Every flip-flop inverts, so the bits alternate in polarity along the chain.
XO0 vss vdd p0 q0 INVx2_ASAP7_75t_L $ drives the logic input
XO1 vss vdd p1 q1 BUFx2_ASAP7_75t_L $ drives the logic input
XO2 vss vdd p2 q2 INVx2_ASAP7_75t_L $ drives the logic input
XO3 vss vdd p3 q3 BUFx2_ASAP7_75t_L $ drives the logic input

Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
.ends deserialiser
