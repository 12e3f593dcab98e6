.subckt clock_buffer inp inn outp outn vcm_out vbn vdd vss k=16 load=2 fins=32 unit=16

* STAGE
* The defaults drive the five latch clock pairs of a demultiplexer on vbn_cs, and the
* converter clock uses k=6. The interpolator inputs use load=1 fins=16 unit=32 on vbn_ck
* (6.25 uA/fin, 0.5 J_pfT), a low-gain stage that keeps the bench sine nearly sinusoidal,
* because a square drive bunches the interpolator codes near the axes.
Ntail tail vbn vss vss nmos_lvt l=20n nfin={unit*k} delvtrand={mmsig*agauss(0,1,1)} $ k bias units of unit fins

* INPUT PAIR
* Each side is sixteen equal devices with a draw each, as the DAC bits are built, so one
* draw does not set the half-rate spacing. The pair offset falls to a quarter of a single
* pair's (4.2 mV sigma against 17), at 0.19 ps of spacing a mV.
Ninp0 drainn inp tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninp1 drainn inp tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninp2 drainn inp tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninp3 drainn inp tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninp4 drainn inp tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninp5 drainn inp tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninp6 drainn inp tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninp7 drainn inp tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninp8 drainn inp tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninp9 drainn inp tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninp10 drainn inp tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninp11 drainn inp tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninp12 drainn inp tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninp13 drainn inp tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninp14 drainn inp tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninp15 drainn inp tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninn0 drainp inn tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninn1 drainp inn tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninn2 drainp inn tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninn3 drainp inn tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninn4 drainp inn tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninn5 drainp inn tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninn6 drainp inn tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninn7 drainp inn tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninn8 drainp inn tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninn9 drainp inn tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninn10 drainp inn tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninn11 drainp inn tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninn12 drainp inn tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninn13 drainp inn tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninn14 drainp inn tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
Ninn15 drainp inn tail vss nmos_lvt l=20n nfin={fins*k/16} delvtrand={mmsig*agauss(0,1,1)} $ one of 16, fins x k in all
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
