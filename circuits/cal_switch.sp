.subckt cal_switch tp tn cp cn vcm_rx cal vdd vss

* CAL COMPLEMENT
N1 calb cal vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
N2 calb cal vss vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter

* SERIES GATES, ON WHILE CAL IS LOW
N3 tp cal cp vdd pmos_lvt l=20n nfin=128 delvtrand={mmsig*agauss(0,1,1)} $ 110 ohm at vcm_rx, ss_hot
N4 tp calb cp vss nmos_lvt l=20n nfin=8 delvtrand={mmsig*agauss(0,1,1)} $ little Vgs at vcm_rx
N5 tn cal cn vdd pmos_lvt l=20n nfin=128 delvtrand={mmsig*agauss(0,1,1)} $ 110 ohm at vcm_rx, ss_hot
N6 tn calb cn vss nmos_lvt l=20n nfin=8 delvtrand={mmsig*agauss(0,1,1)} $ little Vgs at vcm_rx

* INPUT SHORT, ON WHILE CAL IS HIGH
N7 cp calb cn vdd pmos_lvt l=20n nfin=4 delvtrand={mmsig*agauss(0,1,1)} $ DC short only
N8 cp cal cn vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ DC short only
N9 cp calb vcm_rx vdd pmos_lvt l=20n nfin=4 delvtrand={mmsig*agauss(0,1,1)} $ holds common mode
N10 cp cal vcm_rx vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ holds common mode
N11 cn calb vcm_rx vdd pmos_lvt l=20n nfin=4 delvtrand={mmsig*agauss(0,1,1)} $ holds common mode
N12 cn cal vcm_rx vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ holds common mode

* WIRE LOAD
Cw_calb calb vss {cwire}
.ends cal_switch
