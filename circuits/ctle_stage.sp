.subckt ctle_stage inp inn outp outn c0 c1 c2 vbn_cs vdd vss

* LOADS
* The loads are well below R_u/k. The tails sit near Vds 0.2 V, where a unit
* carries about 130 uA, and the next stage's gates must stay above 0.50 V on
* a 0.645 V die with resistors 15% high.
Rlp vdd outp {110*rscale} $ 0.11 V drop at tt
Rln vdd outn {110*rscale} $ 0.11 V drop at tt

* INPUT PAIR
* Each side is eight units with a draw of their own, so the pair offset is
* 12 mV/sqrt(8) a device and the front end stays inside the fe_trim reach.
Nip0 outn inp sp vss nmos_lvt l=20n nfin=48 delvtrand={mmsig*agauss(0,1,1)} $ 384 fins a side, 2.7 uA/fin, J_pfT/4.6
Nip1 outn inp sp vss nmos_lvt l=20n nfin=48 delvtrand={mmsig*agauss(0,1,1)} $ 384 fins a side, 2.7 uA/fin, J_pfT/4.6
Nip2 outn inp sp vss nmos_lvt l=20n nfin=48 delvtrand={mmsig*agauss(0,1,1)} $ 384 fins a side, 2.7 uA/fin, J_pfT/4.6
Nip3 outn inp sp vss nmos_lvt l=20n nfin=48 delvtrand={mmsig*agauss(0,1,1)} $ 384 fins a side, 2.7 uA/fin, J_pfT/4.6
Nip4 outn inp sp vss nmos_lvt l=20n nfin=48 delvtrand={mmsig*agauss(0,1,1)} $ 384 fins a side, 2.7 uA/fin, J_pfT/4.6
Nip5 outn inp sp vss nmos_lvt l=20n nfin=48 delvtrand={mmsig*agauss(0,1,1)} $ 384 fins a side, 2.7 uA/fin, J_pfT/4.6
Nip6 outn inp sp vss nmos_lvt l=20n nfin=48 delvtrand={mmsig*agauss(0,1,1)} $ 384 fins a side, 2.7 uA/fin, J_pfT/4.6
Nip7 outn inp sp vss nmos_lvt l=20n nfin=48 delvtrand={mmsig*agauss(0,1,1)} $ 384 fins a side, 2.7 uA/fin, J_pfT/4.6
Nin0 outp inn sn vss nmos_lvt l=20n nfin=48 delvtrand={mmsig*agauss(0,1,1)} $ 384 fins a side, 2.7 uA/fin, J_pfT/4.6
Nin1 outp inn sn vss nmos_lvt l=20n nfin=48 delvtrand={mmsig*agauss(0,1,1)} $ 384 fins a side, 2.7 uA/fin, J_pfT/4.6
Nin2 outp inn sn vss nmos_lvt l=20n nfin=48 delvtrand={mmsig*agauss(0,1,1)} $ 384 fins a side, 2.7 uA/fin, J_pfT/4.6
Nin3 outp inn sn vss nmos_lvt l=20n nfin=48 delvtrand={mmsig*agauss(0,1,1)} $ 384 fins a side, 2.7 uA/fin, J_pfT/4.6
Nin4 outp inn sn vss nmos_lvt l=20n nfin=48 delvtrand={mmsig*agauss(0,1,1)} $ 384 fins a side, 2.7 uA/fin, J_pfT/4.6
Nin5 outp inn sn vss nmos_lvt l=20n nfin=48 delvtrand={mmsig*agauss(0,1,1)} $ 384 fins a side, 2.7 uA/fin, J_pfT/4.6
Nin6 outp inn sn vss nmos_lvt l=20n nfin=48 delvtrand={mmsig*agauss(0,1,1)} $ 384 fins a side, 2.7 uA/fin, J_pfT/4.6
Nin7 outp inn sn vss nmos_lvt l=20n nfin=48 delvtrand={mmsig*agauss(0,1,1)} $ 384 fins a side, 2.7 uA/fin, J_pfT/4.6

* TAILS
Ntp0 sp vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 8 units a side
Ntp1 sp vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 8 units a side
Ntp2 sp vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 8 units a side
Ntp3 sp vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 8 units a side
Ntp4 sp vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 8 units a side
Ntp5 sp vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 8 units a side
Ntp6 sp vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 8 units a side
Ntp7 sp vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 8 units a side
Ntn0 sn vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 8 units a side
Ntn1 sn vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 8 units a side
Ntn2 sn vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 8 units a side
Ntn3 sn vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 8 units a side
Ntn4 sn vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 8 units a side
Ntn5 sn vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 8 units a side
Ntn6 sn vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 8 units a side
Ntn7 sn vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ 8 units a side

* CODE COMPLEMENTS
N5 c0b c0 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
N6 c0b c0 vss vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
N7 c1b c1 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
N8 c1b c1 vss vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
N9 c2b c2 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mmsig*agauss(0,1,1)} $ static inverter
N10 c2b c2 vss vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ static inverter

* RESISTIVE DEGENERATION
* A branch conducts while its code bit is low, so code 0 has the least
* resistance between the sources and the least peaking.
Rs sp sn {200*rscale} $ sets the peaking of code 7
R0p sp r0p {800*rscale}
R0n sn r0n {800*rscale}
N11 r0p c0b r0n vss nmos_lvt l=20n nfin=80 delvtrand={mmsig*agauss(0,1,1)} $ under 10% of its branch
R1p sp r1p {400*rscale}
R1n sn r1n {400*rscale}
N12 r1p c1b r1n vss nmos_lvt l=20n nfin=160 delvtrand={mmsig*agauss(0,1,1)} $ under 10% of its branch
R2p sp r2p {200*rscale}
R2n sn r2n {200*rscale}
N13 r2p c2b r2n vss nmos_lvt l=20n nfin=320 delvtrand={mmsig*agauss(0,1,1)} $ under 10% of its branch

* CAPACITIVE DEGENERATION
Cfp sp vss {16f*cscale}
Cfn sn vss {16f*cscale}
C0p sp k0p {100f*cscale}
C0n sn k0n {100f*cscale}
N14 k0p c0 vss vss nmos_lvt l=20n nfin=192 delvtrand={mmsig*agauss(0,1,1)} $ switch RC corner near 40 GHz
N15 k0n c0 vss vss nmos_lvt l=20n nfin=192 delvtrand={mmsig*agauss(0,1,1)} $ switch RC corner near 40 GHz
C1p sp k1p {200f*cscale}
C1n sn k1n {200f*cscale}
N16 k1p c1 vss vss nmos_lvt l=20n nfin=384 delvtrand={mmsig*agauss(0,1,1)} $ switch RC corner near 40 GHz
N17 k1n c1 vss vss nmos_lvt l=20n nfin=384 delvtrand={mmsig*agauss(0,1,1)} $ switch RC corner near 40 GHz
C2p sp k2p {600f*cscale} $ keeps 10 dB at code 7 with slow devices and fast passives
C2n sn k2n {600f*cscale} $ keeps 10 dB at code 7 with slow devices and fast passives
N18 k2p c2 vss vss nmos_lvt l=20n nfin=768 delvtrand={mmsig*agauss(0,1,1)} $ switch RC corner near 40 GHz
N19 k2n c2 vss vss nmos_lvt l=20n nfin=768 delvtrand={mmsig*agauss(0,1,1)} $ switch RC corner near 40 GHz

* WIRE LOAD
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_c0b c0b vss {cwire}
Cw_c1b c1b vss {cwire}
Cw_c2b c2b vss {cwire}
Cw_r0p r0p vss {cwire}
Cw_r0n r0n vss {cwire}
Cw_r1p r1p vss {cwire}
Cw_r1n r1n vss {cwire}
Cw_r2p r2p vss {cwire}
Cw_r2n r2n vss {cwire}
Cw_k0p k0p vss {cwire}
Cw_k0n k0n vss {cwire}
Cw_k1p k1p vss {cwire}
Cw_k1n k1n vss {cwire}
Cw_k2p k2p vss {cwire}
Cw_k2n k2n vss {cwire}
.ends ctle_stage
