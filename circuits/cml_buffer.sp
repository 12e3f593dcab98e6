.subckt cml_buffer inp inn outp outn vbn_cs vdd vss k=10 m=2

* LOADS
* The loads carry the tail and the current DAC of multiple m hung on the
* outputs. Both are counted, so the outputs sit near vdd - 0.15 V at tt.
Rlp vdd outp {2200/(k+3.9375*m)*rscale} $ tail and DAC share the drop
Rln vdd outn {2200/(k+3.9375*m)*rscale} $ tail and DAC share the drop

* PAIR
* Eight units a side, each with its own draw, for the same reason as the
* CTLE pair. The tail's offset is common mode and stays one device.
Nip0 outn inp s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin
Nip1 outn inp s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin
Nip2 outn inp s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin
Nip3 outn inp s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin
Nip4 outn inp s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin
Nip5 outn inp s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin
Nip6 outn inp s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin
Nip7 outn inp s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin
Nin0 outp inn s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin
Nin1 outp inn s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin
Nin2 outp inn s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin
Nin3 outp inn s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin
Nin4 outp inn s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin
Nin5 outp inn s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin
Nin6 outp inn s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin
Nin7 outp inn s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin

* TAIL
N3 s vbn_cs vss vss nmos_lvt l=20n nfin={16*k} delvtrand={mmsig*agauss(0,1,1)} $ k units

* WIRE LOAD
Cw_s s vss {cwire}
.ends cml_buffer
