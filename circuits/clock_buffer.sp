.subckt clock_buffer inp inn outp outn vcm_out vbn_cs vdd vss k=16 load=2 fins=32

* STAGE
* The defaults drive the five latch clock pairs of a demultiplexer, and the
* converter clock uses k=6. The interpolator inputs use load=1 fins=8 (12.5 uA/fin,
* 1.0 J_pfT), a low-gain stage that keeps the bench sine nearly sinusoidal,
* because a square drive bunches the interpolator codes near the axes.
Ntail tail vbn_cs vss vss nmos_lvt l=20n nfin={16*k} delvtrand={mmsig*agauss(0,1,1)} $ k bias units
Ninp drainn inp tail vss nmos_lvt l=20n nfin={fins*k} delvtrand={mmsig*agauss(0,1,1)} $ 3.1 uA/fin, 0.25 J_pfT
Ninn drainp inn tail vss nmos_lvt l=20n nfin={fins*k} delvtrand={mmsig*agauss(0,1,1)} $ 3.1 uA/fin, 0.25 J_pfT
Rp vdd drainp {load*1500/k*rscale} $ load x 75 mV at balance
Rn vdd drainn {load*1500/k*rscale} $ load x 75 mV at balance

* AC COUPLING
* 1 kohm against 250 fF and the load gives about 0.3 ns, so a supply step moves
* the output common mode for only a few hundred picoseconds.
Cp drainp outp {250f*cscale} $ 0.9 of swing into latches
Cn drainn outn {250f*cscale} $ 0.9 of swing into latches
Rbp outp vcm_out {1000*rscale} $ bias time constant 0.3 ns
Rbn outn vcm_out {1000*rscale} $ bias time constant 0.3 ns

* WIRE LOAD
Cw_tail tail vss {cwire}
Cw_drainp drainp vss {cwire}
Cw_drainn drainn vss {cwire}
.ends clock_buffer
