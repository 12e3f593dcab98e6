.subckt ctle inp inn outp outn c0 c1 c2 vbn_cs vdd vss
X1 inp inn midp midn c0 c1 c2 vbn_cs vdd vss ctle_stage $ first stage at vcm_rx
X2 midp midn outp outn c0 c1 c2 vbn_cs vdd vss ctle_stage $ second stage at the first stage's output

* WIRE LOAD
Cw_midp midp vss {cwire}
Cw_midn midn vss {cwire}
.ends ctle
