.subckt cml_latch dp dn qp qn ckp ckn vdd vss k=6

* LOADS
Rlp vdd qp {1500/k*rscale} $ R_u/k, 0.15 V drop
Rln vdd qn {1500/k*rscale} $ R_u/k, 0.15 V drop

* READING PAIR
* Pair densities are the latch current at the clock crossing (200 uA a unit)
* over one device's fins, as for a tail of that size.
Nrp qn dp sr vss nmos_lvt l=20n nfin={32*k} delvtrand={mmsig*agauss(0,1,1)} $ reading pair, 6.25 uA/fin, 0.51 J_pfT
Nrn qp dn sr vss nmos_lvt l=20n nfin={32*k} delvtrand={mmsig*agauss(0,1,1)} $ reading pair, 6.25 uA/fin, 0.51 J_pfT

* HOLDING PAIR
Nhp qn qp sh vss nmos_lvt l=20n nfin={36*k} delvtrand={mmsig*agauss(0,1,1)} $ holding pair, 5.6 uA/fin, 0.45 J_pfT
Nhn qp qn sh vss nmos_lvt l=20n nfin={36*k} delvtrand={mmsig*agauss(0,1,1)} $ holding pair, 5.6 uA/fin, 0.45 J_pfT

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
