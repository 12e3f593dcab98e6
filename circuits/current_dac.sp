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

* UNIT SOURCES
* Each weight is built from units with a mismatch draw each, because a single
* device of any width carries the full 12 mV threshold sigma. Bit b averages
* 2^b draws.
Nu0 s0 vbn_dac d0 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 0, 6.25 uA/fin
Nu1 s1 vbn_dac d1 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 1, 6.25 uA/fin
Nu2 s1 vbn_dac d1 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 1, 6.25 uA/fin
Nu3 s2 vbn_dac d2 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 2, 6.25 uA/fin
Nu4 s2 vbn_dac d2 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 2, 6.25 uA/fin
Nu5 s2 vbn_dac d2 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 2, 6.25 uA/fin
Nu6 s2 vbn_dac d2 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 2, 6.25 uA/fin
Nu7 s3 vbn_dac d3 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 3, 6.25 uA/fin
Nu8 s3 vbn_dac d3 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 3, 6.25 uA/fin
Nu9 s3 vbn_dac d3 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 3, 6.25 uA/fin
Nu10 s3 vbn_dac d3 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 3, 6.25 uA/fin
Nu11 s3 vbn_dac d3 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 3, 6.25 uA/fin
Nu12 s3 vbn_dac d3 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 3, 6.25 uA/fin
Nu13 s3 vbn_dac d3 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 3, 6.25 uA/fin
Nu14 s3 vbn_dac d3 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 3, 6.25 uA/fin
Nu15 s4 vbn_dac d4 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 4, 6.25 uA/fin
Nu16 s4 vbn_dac d4 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 4, 6.25 uA/fin
Nu17 s4 vbn_dac d4 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 4, 6.25 uA/fin
Nu18 s4 vbn_dac d4 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 4, 6.25 uA/fin
Nu19 s4 vbn_dac d4 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 4, 6.25 uA/fin
Nu20 s4 vbn_dac d4 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 4, 6.25 uA/fin
Nu21 s4 vbn_dac d4 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 4, 6.25 uA/fin
Nu22 s4 vbn_dac d4 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 4, 6.25 uA/fin
Nu23 s4 vbn_dac d4 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 4, 6.25 uA/fin
Nu24 s4 vbn_dac d4 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 4, 6.25 uA/fin
Nu25 s4 vbn_dac d4 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 4, 6.25 uA/fin
Nu26 s4 vbn_dac d4 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 4, 6.25 uA/fin
Nu27 s4 vbn_dac d4 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 4, 6.25 uA/fin
Nu28 s4 vbn_dac d4 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 4, 6.25 uA/fin
Nu29 s4 vbn_dac d4 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 4, 6.25 uA/fin
Nu30 s4 vbn_dac d4 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 4, 6.25 uA/fin
Nu31 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu32 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu33 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu34 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu35 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu36 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu37 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu38 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu39 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu40 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu41 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu42 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu43 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu44 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu45 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu46 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu47 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu48 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu49 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu50 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu51 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu52 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu53 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu54 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu55 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu56 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu57 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu58 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu59 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu60 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu61 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin
Nu62 s5 vbn_dac d5 vss nmos_lvt l=20n nfin={m} delvtrand={mmsig*agauss(0,1,1)} $ unit of bit 5, 6.25 uA/fin

* DEGENERATION
* The units of a bit share a source resistor with 0.15 V across it, which ties
* the bit current to the resistor. A unit's draw then moves its current by
* about 5% rather than a third. The kit's resistors carry no mismatch here.
Rd0 d0 vss {24000/m*rscale} $ 0.15 V at 1 unit
Rd1 d1 vss {12000/m*rscale} $ 0.15 V at 2 units
Rd2 d2 vss {6000/m*rscale} $ 0.15 V at 4 units
Rd3 d3 vss {3000/m*rscale} $ 0.15 V at 8 units
Rd4 d4 vss {1500/m*rscale} $ 0.15 V at 16 units
Rd5 d5 vss {750/m*rscale} $ 0.15 V at 32 units

* STEERING PAIRS
* Switches run at the density of their sources. Their Vgs keeps each source
* saturated at the decision, when the latch outputs sit near vdd - 0.15 V.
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
Cw_d0 d0 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_d5 d5 vss {cwire}
.ends current_dac
