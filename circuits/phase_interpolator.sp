.subckt phase_interpolator ip in qp qn outp outn u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 si sq vbn_cs vdd vss

* POLARITY CROSSBAR
* The pair inputs are swapped rather than its outputs, so the crossbar adds no
* device to the tail stack. The logic flips a polarity only as its pair's weight
* goes to zero, so the swap needs no make-before-break.
Ninv_si_p sib si vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv_si_n sib si vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv_sq_p sqb sq vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv_sq_n sqb sq vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Nxi1 gip si ip vdd pmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ low series resistance
Nxi2 gin si in vdd pmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ low series resistance
Nxi3 gip sib in vdd pmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ low series resistance
Nxi4 gin sib ip vdd pmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ low series resistance
Nxq1 gqp sq qp vdd pmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ low series resistance
Nxq2 gqn sq qn vdd pmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ low series resistance
Nxq3 gqp sqb qn vdd pmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ low series resistance
Nxq4 gqn sqb qp vdd pmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ low series resistance

* INTERPOLATING PAIRS
* The outputs carry no shaping capacitor. The three clock buffers behind them put
* about 1200 fins of gate on each side, which slows the summed edges to a time
* constant near 10 ps and keeps the phase steps even. Sharper outputs bunch the
* codes near the I and Q axes.
Npair_ip outn gip taili vss nmos_lvt l=20n nfin=160 delvtrand={mmsig*agauss(0,1,1)} $ up to 10 uA/fin, 0.81 J_pfT
Npair_in outp gin taili vss nmos_lvt l=20n nfin=160 delvtrand={mmsig*agauss(0,1,1)} $ up to 10 uA/fin, 0.81 J_pfT
Npair_qp outn gqp tailq vss nmos_lvt l=20n nfin=160 delvtrand={mmsig*agauss(0,1,1)} $ up to 10 uA/fin, 0.81 J_pfT
Npair_qn outp gqn tailq vss nmos_lvt l=20n nfin=160 delvtrand={mmsig*agauss(0,1,1)} $ up to 10 uA/fin, 0.81 J_pfT
Rp vdd outp {187.5*rscale} $ 0.15 V at balance
Rn vdd outn {187.5*rscale} $ 0.15 V at balance

* STEERED UNITS
* A high line sends its unit to the Q pair.
Ninv0_p ub0 u0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv0_n ub0 u0 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ntail0 t0 vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ one bias unit
Nsw_q0 tailq u0 t0 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Nsw_i0 taili ub0 t0 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Ninv1_p ub1 u1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv1_n ub1 u1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ntail1 t1 vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ one bias unit
Nsw_q1 tailq u1 t1 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Nsw_i1 taili ub1 t1 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Ninv2_p ub2 u2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv2_n ub2 u2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ntail2 t2 vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ one bias unit
Nsw_q2 tailq u2 t2 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Nsw_i2 taili ub2 t2 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Ninv3_p ub3 u3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv3_n ub3 u3 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ntail3 t3 vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ one bias unit
Nsw_q3 tailq u3 t3 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Nsw_i3 taili ub3 t3 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Ninv4_p ub4 u4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv4_n ub4 u4 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ntail4 t4 vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ one bias unit
Nsw_q4 tailq u4 t4 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Nsw_i4 taili ub4 t4 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Ninv5_p ub5 u5 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv5_n ub5 u5 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ntail5 t5 vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ one bias unit
Nsw_q5 tailq u5 t5 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Nsw_i5 taili ub5 t5 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Ninv6_p ub6 u6 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv6_n ub6 u6 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ntail6 t6 vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ one bias unit
Nsw_q6 tailq u6 t6 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Nsw_i6 taili ub6 t6 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Ninv7_p ub7 u7 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv7_n ub7 u7 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ntail7 t7 vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ one bias unit
Nsw_q7 tailq u7 t7 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Nsw_i7 taili ub7 t7 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Ninv8_p ub8 u8 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv8_n ub8 u8 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ntail8 t8 vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ one bias unit
Nsw_q8 tailq u8 t8 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Nsw_i8 taili ub8 t8 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Ninv9_p ub9 u9 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv9_n ub9 u9 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ntail9 t9 vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ one bias unit
Nsw_q9 tailq u9 t9 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Nsw_i9 taili ub9 t9 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Ninv10_p ub10 u10 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv10_n ub10 u10 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ntail10 t10 vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ one bias unit
Nsw_q10 tailq u10 t10 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Nsw_i10 taili ub10 t10 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Ninv11_p ub11 u11 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv11_n ub11 u11 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ntail11 t11 vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ one bias unit
Nsw_q11 tailq u11 t11 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Nsw_i11 taili ub11 t11 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Ninv12_p ub12 u12 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv12_n ub12 u12 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ntail12 t12 vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ one bias unit
Nsw_q12 tailq u12 t12 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Nsw_i12 taili ub12 t12 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Ninv13_p ub13 u13 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv13_n ub13 u13 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ntail13 t13 vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ one bias unit
Nsw_q13 tailq u13 t13 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Nsw_i13 taili ub13 t13 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Ninv14_p ub14 u14 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv14_n ub14 u14 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ntail14 t14 vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ one bias unit
Nsw_q14 tailq u14 t14 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Nsw_i14 taili ub14 t14 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Ninv15_p ub15 u15 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ninv15_n ub15 u15 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Ntail15 t15 vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ one bias unit
Nsw_q15 tailq u15 t15 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT
Nsw_i15 taili ub15 t15 vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.51 J_pfT

* WIRE LOAD
Cw_sib sib vss {cwire}
Cw_sqb sqb vss {cwire}
Cw_gip gip vss {cwire}
Cw_gin gin vss {cwire}
Cw_gqp gqp vss {cwire}
Cw_gqn gqn vss {cwire}
Cw_taili taili vss {cwire}
Cw_tailq tailq vss {cwire}
Cw_ub0 ub0 vss {cwire}
Cw_ub1 ub1 vss {cwire}
Cw_ub2 ub2 vss {cwire}
Cw_ub3 ub3 vss {cwire}
Cw_ub4 ub4 vss {cwire}
Cw_ub5 ub5 vss {cwire}
Cw_ub6 ub6 vss {cwire}
Cw_ub7 ub7 vss {cwire}
Cw_ub8 ub8 vss {cwire}
Cw_ub9 ub9 vss {cwire}
Cw_ub10 ub10 vss {cwire}
Cw_ub11 ub11 vss {cwire}
Cw_ub12 ub12 vss {cwire}
Cw_ub13 ub13 vss {cwire}
Cw_ub14 ub14 vss {cwire}
Cw_ub15 ub15 vss {cwire}
Cw_t0 t0 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_t8 t8 vss {cwire}
Cw_t9 t9 vss {cwire}
Cw_t10 t10 vss {cwire}
Cw_t11 t11 vss {cwire}
Cw_t12 t12 vss {cwire}
Cw_t13 t13 vss {cwire}
Cw_t14 t14 vss {cwire}
Cw_t15 t15 vss {cwire}
.ends phase_interpolator
