.subckt cml_buffer inp inn outp outn vbn_cs vdd vss k=10 m=2

* LOADS
* The loads carry the tail and the current DAC of multiple m hung on the
* outputs. Both are counted, so the outputs sit near vdd - 0.15 V at tt.
Rlp vdd outp {2200/(k+3.9375*m)*rscale} $ tail and DAC share the drop
Rln vdd outn {2200/(k+3.9375*m)*rscale} $ tail and DAC share the drop

* PAIR
N1 outn inp s vss nmos_lvt l=20n nfin={24*k} delvtrand={mmsig*agauss(0,1,1)} $ buffer pair, 2.7 uA/fin, J_pfT/4.5
N2 outp inn s vss nmos_lvt l=20n nfin={24*k} delvtrand={mmsig*agauss(0,1,1)} $ buffer pair, 2.7 uA/fin, J_pfT/4.5

* TAIL
N3 s vbn_cs vss vss nmos_lvt l=20n nfin={32*k} delvtrand={mmsig*agauss(0,1,1)} $ k units of 32 fins

* WIRE LOAD
Cw_s s vss {cwire}
.ends cml_buffer
