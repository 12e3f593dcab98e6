.subckt cml_latch dp dn qp qn ckp ckn vdd vss k=6

* LOADS
Rlp vdd qp {1500/k*rscale} $ R_u/k, 0.15 V at balance
Rln vdd qn {1500/k*rscale} $ R_u/k, 0.15 V at balance

* READING PAIR
Nrp qn dp sr vss nmos_lvt l=20n nfin={32*k} delvtrand={mmsig*agauss(0,1,1)} $ reading pair, 6.25 uA/fin, 0.51 J_pfT
Nrn qp dn sr vss nmos_lvt l=20n nfin={32*k} delvtrand={mmsig*agauss(0,1,1)} $ reading pair, 6.25 uA/fin, 0.51 J_pfT

* HOLDING PAIR
Nhp qn qp sh vss nmos_lvt l=20n nfin={36*k} delvtrand={mmsig*agauss(0,1,1)} $ holding pair, 5.6 uA/fin, 0.45 J_pfT
Nhn qp qn sh vss nmos_lvt l=20n nfin={36*k} delvtrand={mmsig*agauss(0,1,1)} $ holding pair, 5.6 uA/fin, 0.45 J_pfT

* CLOCK SWITCH
* There is no tail below the clock pair. Its gates sit at vck_cm, so the
* bias replica sets 100 uA a unit per device at the clock crossing.
Nckp sr ckp vss vss nmos_lvt l=20n nfin={16*k} delvtrand={mmsig*agauss(0,1,1)} $ k clock units, track
Nckn sh ckn vss vss nmos_lvt l=20n nfin={16*k} delvtrand={mmsig*agauss(0,1,1)} $ k clock units, hold

* WIRE LOAD
Cw_sr sr vss {cwire}
Cw_sh sh vss {cwire}
.ends cml_latch
