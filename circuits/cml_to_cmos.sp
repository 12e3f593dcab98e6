.subckt cml_to_cmos inp inn out vbn_cs vdd vss

* INPUT PAIR WITH MIRROR LOAD
* The mirror load keeps the converter DC-coupled, so a long run of equal bits holds its level.
N1 tail vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ one bias unit
N2 mirror inp tail vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.5 J_pfT
N3 stage inn tail vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.5 J_pfT
* N5 is one fin short of N4, so a balanced input leaves out low with 10 to 26 mV to spare.
* At zero offset the clock output rests mid-rail at ff_cold and the flip-flops it drives
* keep the operating point from converging.
N4 mirror mirror vdd vdd pmos_lvt l=20n nfin=10 delvtrand={mmsig*agauss(0,1,1)} $ Vsg near inverter trip
N5 stage mirror vdd vdd pmos_lvt l=20n nfin=9 delvtrand={mmsig*agauss(0,1,1)} $ built-in offset

* INVERTER CHAIN
N6 mid stage vss vss nmos_lvt l=20n nfin=4 delvtrand={mmsig*agauss(0,1,1)} $ light load on stage
N7 mid stage vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mmsig*agauss(0,1,1)} $ light load on stage
N8 out mid vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ drives 38 clock pins
N9 out mid vdd vdd pmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ drives 38 clock pins

Cw_tail tail vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_stage stage vss {cwire}
Cw_mid mid vss {cwire}
.ends cml_to_cmos
