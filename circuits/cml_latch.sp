.subckt cml_latch dp dn qp qn ckp ckn vdd vss k=6

* LOADS
Rlp vdd qp {1500/k*rscale} $ R_u/k, 0.15 V drop
Rln vdd qn {1500/k*rscale} $ R_u/k, 0.15 V drop

* READING PAIR
* Densities are the op bench's, the mean pair current over its half period
* over one device's fins (doc/blocks.md), from ss_hot to ff_cold.
Nrp qn dp sr vss nmos_lvt l=20n nfin={32*k} delvtrand={mmsig*agauss(0,1,1)} $ reading pair, 0.36 to 0.45 J_pfT
Nrn qp dn sr vss nmos_lvt l=20n nfin={32*k} delvtrand={mmsig*agauss(0,1,1)} $ reading pair, 0.36 to 0.45 J_pfT

* HOLDING PAIR
Nhp qn qp sh vss nmos_lvt l=20n nfin={40*k} delvtrand={mmsig*agauss(0,1,1)} $ holding pair, 0.50 to 0.64 J_pfT, 40 fins keep ff_cold under 0.65
Nhn qp qn sh vss nmos_lvt l=20n nfin={40*k} delvtrand={mmsig*agauss(0,1,1)} $ holding pair, 0.50 to 0.64 J_pfT, 40 fins keep ff_cold under 0.65

* CLOCK SWITCH
* There is no tail. The gates sit at vck_cm, where the bias replica gives
* 100 uA for every 16 fins, so the latch draws 2k units at the crossing.
* The hold device is the wider one so that a latch keeps its state past the
* crossing while the next latch closes. With an equal split and 0.3 Vppd
* clocks, a large input leaks through a latch in hold at ss_hot.
Nckp sr ckp vss vss nmos_lvt l=20n nfin={12*k} delvtrand={mmsig*agauss(0,1,1)} $ clock switch, 6.25 uA/fin, 0.51 J_pfT
Nckn sh ckn vss vss nmos_lvt l=20n nfin={20*k} delvtrand={mmsig*agauss(0,1,1)} $ clock switch, 6.25 uA/fin, 0.51 J_pfT

* WIRE LOAD
Cw_sr sr vss {cwire}
Cw_sh sh vss {cwire}
.ends cml_latch
