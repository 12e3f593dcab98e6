.subckt cml_buffer inp inn outp outn vbn_cs vdd vss k=10 m=2

* LOADS
* The loads carry the tail and the current DAC of multiple m hung on the
* outputs. Both are counted, so the outputs sit near vdd - 0.15 V at tt.
Rlp vdd outp {2200/(k+3.9375*m)*rscale} $ tail and DAC share the drop
Rln vdd outn {2200/(k+3.9375*m)*rscale} $ tail and DAC share the drop

* PAIR
* Eight units a side, each with its own draw, for the same reason as the
* CTLE pair. The tail's offset is common mode and stays one device.
Nip0 outn inp s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin, J_pfT/4.5
Nip1 outn inp s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin, J_pfT/4.5
Nip2 outn inp s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin, J_pfT/4.5
Nip3 outn inp s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin, J_pfT/4.5
Nip4 outn inp s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin, J_pfT/4.5
Nip5 outn inp s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin, J_pfT/4.5
Nip6 outn inp s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin, J_pfT/4.5
Nip7 outn inp s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin, J_pfT/4.5
Nin0 outp inn s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin, J_pfT/4.5
Nin1 outp inn s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin, J_pfT/4.5
Nin2 outp inn s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin, J_pfT/4.5
Nin3 outp inn s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin, J_pfT/4.5
Nin4 outp inn s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin, J_pfT/4.5
Nin5 outp inn s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin, J_pfT/4.5
Nin6 outp inn s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin, J_pfT/4.5
Nin7 outp inn s vss nmos_lvt l=20n nfin={3*k} delvtrand={mmsig*agauss(0,1,1)} $ 24*k fins a side, 2.7 uA/fin, J_pfT/4.5

* TAIL
N3 s vbn_cs vss vss nmos_lvt l=20n nfin={16*k} delvtrand={mmsig*agauss(0,1,1)} $ k units

* WIRE LOAD
Cw_s s vss {cwire}
.ends cml_buffer
