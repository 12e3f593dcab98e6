.subckt trim_return oddp oddn evenp evenn vbn_dac vdd vss

* REFERENCE
Nref pg vbn_dac sref vss nmos_lvt l=20n nfin=8 delvtrand={mmsig*agauss(0,1,1)} $ 8 DAC units
Rref sref vss {3000*rscale} $ DAC degeneration, 0.15 V at 8 units
Npd pg pg vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mmsig*agauss(0,1,1)} $ mirror diode, 6.25 uA/fin
Cpg pg vdd {100f*cscale} $ steadies the mirror gate

* RETURN DEVICES
* Each trim sinks 126 DAC units at every code, and each device here sources half of that
* back into one sampling-latch output.
Npo1p oddp pg vdd vdd pmos_lvt l=20n nfin=63 delvtrand={mmsig*agauss(0,1,1)} $ half a trim
Npo1n oddn pg vdd vdd pmos_lvt l=20n nfin=63 delvtrand={mmsig*agauss(0,1,1)} $ half a trim
Npe1p evenp pg vdd vdd pmos_lvt l=20n nfin=63 delvtrand={mmsig*agauss(0,1,1)} $ half a trim
Npe1n evenn pg vdd vdd pmos_lvt l=20n nfin=63 delvtrand={mmsig*agauss(0,1,1)} $ half a trim

* WIRE LOAD
Cw_pg pg vss {cwire}
Cw_sref sref vss {cwire}
.ends trim_return
