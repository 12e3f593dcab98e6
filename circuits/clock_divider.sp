.subckt clock_divider ck8 ck4 ck2 vdd vss
XT4 vss vdd ck8 t4 t4 DFFHQNx1_ASAP7_75t_L $ toggles on every ck8 rise
XT2 vss vdd t4 t2 t2 DFFHQNx1_ASAP7_75t_L $ clocked ahead of the ck4 buffer
XB4 vss vdd t4 ck4 BUFx2_ASAP7_75t_L $ isolates the toggle loop
XB2 vss vdd t2 ck2 BUFx4_ASAP7_75t_L $ drives 16 clock pins
Cw_t4 t4 vss {cwire}
Cw_t2 t2 vss {cwire}
.ends clock_divider
