.subckt current_dac outp outn b0 b1 b2 b3 b4 b5 vbn_dac vdd vss m=1

* BIT COMPLEMENTS
Npi0 bb0 b0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Nni0 bb0 b0 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Npi1 bb1 b1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Nni1 bb1 b1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Npi2 bb2 b2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Nni2 bb2 b2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Npi3 bb3 b3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Nni3 bb3 b3 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Npi4 bb4 b4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Nni4 bb4 b4 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Npi5 bb5 b5 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
Nni5 bb5 b5 vss vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ static inverter

* BINARY SOURCES
Ns0 s0 vbn_dac vss vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ m units
Ns1 s1 vbn_dac vss vss nmos_lvt l=20n nfin={2*m} delvtrand={mmsig*agauss(0,1,1)} $ 2m units
Ns2 s2 vbn_dac vss vss nmos_lvt l=20n nfin={4*m} delvtrand={mmsig*agauss(0,1,1)} $ 4m units
Ns3 s3 vbn_dac vss vss nmos_lvt l=20n nfin={8*m} delvtrand={mmsig*agauss(0,1,1)} $ 8m units
Ns4 s4 vbn_dac vss vss nmos_lvt l=20n nfin={16*m} delvtrand={mmsig*agauss(0,1,1)} $ 16m units
Ns5 s5 vbn_dac vss vss nmos_lvt l=20n nfin={32*m} delvtrand={mmsig*agauss(0,1,1)} $ 32m units

* STEERING PAIRS
* Switches run at the density of their sources. Their Vgs keeps each source
* saturated, and a bit loses about 1% of its current when its output falls
* from vdd - 0.15 V to vdd - 0.3 V at 0.645 V.
Nwp0 outp b0 s0 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ switch pair, 6.25 uA/fin, 0.51 J_pfT
Nwn0 outn bb0 s0 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ switch pair, 6.25 uA/fin, 0.51 J_pfT
Nwp1 outp b1 s1 vss nmos_lvt l=20n nfin={2*m} delvtrand={mmsig*agauss(0,1,1)} $ switch pair, 6.25 uA/fin, 0.51 J_pfT
Nwn1 outn bb1 s1 vss nmos_lvt l=20n nfin={2*m} delvtrand={mmsig*agauss(0,1,1)} $ switch pair, 6.25 uA/fin, 0.51 J_pfT
Nwp2 outp b2 s2 vss nmos_lvt l=20n nfin={4*m} delvtrand={mmsig*agauss(0,1,1)} $ switch pair, 6.25 uA/fin, 0.51 J_pfT
Nwn2 outn bb2 s2 vss nmos_lvt l=20n nfin={4*m} delvtrand={mmsig*agauss(0,1,1)} $ switch pair, 6.25 uA/fin, 0.51 J_pfT
Nwp3 outp b3 s3 vss nmos_lvt l=20n nfin={8*m} delvtrand={mmsig*agauss(0,1,1)} $ switch pair, 6.25 uA/fin, 0.51 J_pfT
Nwn3 outn bb3 s3 vss nmos_lvt l=20n nfin={8*m} delvtrand={mmsig*agauss(0,1,1)} $ switch pair, 6.25 uA/fin, 0.51 J_pfT
Nwp4 outp b4 s4 vss nmos_lvt l=20n nfin={16*m} delvtrand={mmsig*agauss(0,1,1)} $ switch pair, 6.25 uA/fin, 0.51 J_pfT
Nwn4 outn bb4 s4 vss nmos_lvt l=20n nfin={16*m} delvtrand={mmsig*agauss(0,1,1)} $ switch pair, 6.25 uA/fin, 0.51 J_pfT
Nwp5 outp b5 s5 vss nmos_lvt l=20n nfin={32*m} delvtrand={mmsig*agauss(0,1,1)} $ switch pair, 6.25 uA/fin, 0.51 J_pfT
Nwn5 outn bb5 s5 vss nmos_lvt l=20n nfin={32*m} delvtrand={mmsig*agauss(0,1,1)} $ switch pair, 6.25 uA/fin, 0.51 J_pfT

* WIRE LOAD
Cw_bb0 bb0 vss {cwire}
Cw_bb1 bb1 vss {cwire}
Cw_bb2 bb2 vss {cwire}
Cw_bb3 bb3 vss {cwire}
Cw_bb4 bb4 vss {cwire}
Cw_bb5 bb5 vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_s5 s5 vss {cwire}
.ends current_dac
