.subckt demux dp dn ckp ckn evp evn odp odn te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 vbn_dac vdd vss

* EVEN PATH
XL1 dp dn e1p e1n ckp ckn vdd vss cml_latch k=6 $ samples at the falling crossing of ckp
XL2 e1p e1n evp evn ckn ckp vdd vss cml_latch k=4 $ retimes on ckn

* ODD PATH
* L3 samples one UI after L1, and L4 delays its bit by half a clock period
* so that L5 launches both outputs on the same edge as L2.
XL3 dp dn o1p o1n ckn ckp vdd vss cml_latch k=6 $ samples at the rising crossing of ckp
XL4 o1p o1n o2p o2n ckp ckn vdd vss cml_latch k=4 $ half-period delay
XL5 o2p o2n odp odn ckn ckp vdd vss cml_latch k=4 $ retimes on ckn

* OFFSET TRIMS
* Raising a code steers current into the positive output of its sampling
* latch, which moves the decision threshold up at the data input.
XTE e1p e1n te0 te1 te2 te3 te4 te5 vbn_dac vdd vss current_dac m=2 $ +-75 mV at ff_cold
XTO o1p o1n to0 to1 to2 to3 to4 to5 vbn_dac vdd vss current_dac m=2 $ +-75 mV at ff_cold

* TRIM COMMON-MODE RETURN
* Each trim sinks 126 DAC units in all. Half of that is sourced back into every
* sampling-latch output, so the trims leave the output common mode of L1 and
* L3 where L2 and L4 need it for reading-pair headroom.
Nref pg vbn_dac vss vss nmos_lvt l=20n nfin=8 delvtrand={mmsig*agauss(0,1,1)} $ 8 DAC units
Npd pg pg vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mmsig*agauss(0,1,1)} $ mirror diode, 6.25 uA/fin
Npe1p e1p pg vdd vdd pmos_lvt l=20n nfin=63 delvtrand={mmsig*agauss(0,1,1)} $ 63 units, half a trim
Npe1n e1n pg vdd vdd pmos_lvt l=20n nfin=63 delvtrand={mmsig*agauss(0,1,1)} $ 63 units, half a trim
Npo1p o1p pg vdd vdd pmos_lvt l=20n nfin=63 delvtrand={mmsig*agauss(0,1,1)} $ 63 units, half a trim
Npo1n o1n pg vdd vdd pmos_lvt l=20n nfin=63 delvtrand={mmsig*agauss(0,1,1)} $ 63 units, half a trim
Cpg pg vdd {100f*cscale} $ holds the gate against output kicks

* WIRE LOAD
Cw_pg pg vss {cwire}
Cw_e1p e1p vss {cwire}
Cw_e1n e1n vss {cwire}
Cw_o1p o1p vss {cwire}
Cw_o1n o1n vss {cwire}
Cw_o2p o2p vss {cwire}
Cw_o2n o2n vss {cwire}
.ends demux
