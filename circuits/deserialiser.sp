.subckt deserialiser din ck8 ck2 q0 q1 q2 q3 vdd vss

* SHIFT REGISTER ON CK8 RISE
XS0 vss vdd ck8 din s0 DFFHQNx1_ASAP7_75t_L
XS1 vss vdd ck8 s0 s1 DFFHQNx1_ASAP7_75t_L
XS2 vss vdd ck8 s1 s2 DFFHQNx1_ASAP7_75t_L
XS3 vss vdd ck8 s2 s3 DFFHQNx1_ASAP7_75t_L

* WORD REGISTER ON CK2 FALL
XP0 vss vdd ck2 s3 p0 DFFLQNx1_ASAP7_75t_L
XP1 vss vdd ck2 s2 p1 DFFLQNx1_ASAP7_75t_L
XP2 vss vdd ck2 s1 p2 DFFLQNx1_ASAP7_75t_L
XP3 vss vdd ck2 s0 p3 DFFLQNx1_ASAP7_75t_L

* Each flip-flop inverts, so bits alternate in polarity along the chain.
XO0 vss vdd p0 q0 INVx2_ASAP7_75t_L
XO1 vss vdd p1 q1 BUFx2_ASAP7_75t_L
XO2 vss vdd p2 q2 INVx2_ASAP7_75t_L
XO3 vss vdd p3 q3 BUFx2_ASAP7_75t_L

Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
.ends deserialiser
